import dataclasses
import os
import pathlib
import shutil
import subprocess
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEVICES = ROOT / "build" / "devices"
KINDS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


class MagicError(Exception):
    pass


@dataclasses.dataclass(frozen=True, order=True)
class Variant:
    kind: str
    w: float
    l: float
    nf: int

    def __post_init__(self):
        if self.kind not in KINDS:
            raise MagicError(f"unknown device kind {self.kind!r}")
        if self.nf < 1:
            raise MagicError(f"{self.kind} needs at least one finger, not {self.nf}")

    @property
    def name(self):
        def text(value):
            return f"{value:.3f}".rstrip("0").rstrip(".").replace(".", "p")
        return f"{self.kind}_w{text(self.w)}_l{text(self.l)}_nf{self.nf}"

    @property
    def model(self):
        return KINDS[self.kind]

    def gds(self, folder=DEVICES):
        return pathlib.Path(folder) / f"{self.name}.gds"


def script(variants):
    """Tcl for one batch Magic run that draws every variant into its own cell and GDS file."""
    lines = []
    for variant in sorted(set(variants)):
        device = f"sg13g2::{variant.model}"
        # Gate contacts, vias and port labels are left to the layout library, which draws its own straps.
        lines += [
            f"set parameters [{device}_defaults]",
            f"dict set parameters w {variant.w}",
            f"dict set parameters l {variant.l}",
            f"dict set parameters nf {variant.nf}",
            "foreach key {topc botc viasrc viadrn viagate doports} { dict set parameters $key 0 }",
            f"load {variant.name} -silent",
            "box 0 0 0 0",
            f"{device}_draw $parameters",
            f"save {variant.name}",
            f"gds write {variant.name}.gds",
        ]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def rcfile():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set")
    path = pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        raise MagicError(f"no Magic rc file at {path}")
    return path


def draw(variants, folder=DEVICES):
    """Draw the variants in one Magic run, in a fresh run folder, and move their GDS into folder."""
    variants = sorted(set(variants))
    if not variants:
        return []
    magic = shutil.which("magic")
    if not magic:
        raise MagicError("magic is not on PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # Magic draws over a .mag it finds in its working folder, so every run starts in an empty one.
    with tempfile.TemporaryDirectory(prefix="magic-", dir=folder) as run:
        run = pathlib.Path(run)
        (run / "devices.tcl").write_text(script(variants))
        result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile()), "devices.tcl"],
                                cwd=run, capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
        log = folder / f"magic.{os.getpid()}.log"
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MagicError(f"magic exited with {result.returncode}, see {log}")
        written = []
        for variant in variants:
            produced = run / f"{variant.name}.gds"
            if not produced.is_file() or produced.stat().st_size == 0:
                raise MagicError(f"magic wrote no GDS for {variant.name}, see {log}")
            target = folder / produced.name
            shutil.move(str(produced), target)
            written.append(target)
    return written
