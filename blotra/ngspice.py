import os
import pathlib
import subprocess

from blotra import characterise


class NgspiceError(Exception):
    pass


def write(path, text):
    try:
        path.write_text(text)
    except OSError as error:
        raise NgspiceError(f"cannot write {path} ({error.strerror})") from None


def run(deck, name, folder, errors, timeout=None):
    """Runs NAME.sp in batch in the folder on one thread and returns its standard output. Writes NAME.log.

    errors is the pattern of the log lines that void a run; a run that matches it or exits non-zero fails."""
    folder = pathlib.Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise NgspiceError(f"cannot make the folder {folder} ({error.strerror})") from None
    write(folder / f"{name}.sp", deck)
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    # Outside signoff, the run needs a start-up file that loads the kit's compiled models.
    if "SPICE_USERINIT_DIR" not in environment:
        try:
            write(folder / ".spiceinit", characterise.spiceinit())
        except characterise.CharacteriseError as error:
            raise NgspiceError(str(error)) from None
        environment["SPICE_USERINIT_DIR"] = str(folder)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                env=environment, stdin=subprocess.DEVNULL, timeout=timeout)
    except FileNotFoundError:
        raise NgspiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"ngspice ran past {timeout} s on {name}.sp in {folder}") from None
    log = result.stdout + result.stderr
    write(folder / f"{name}.log", log)
    found = [line.strip()[:200] for line in log.splitlines() if errors.search(line)]
    if result.returncode != 0 or found:
        reason = found[0] if found else f"exit code {result.returncode}"
        raise NgspiceError(f"ngspice failed on {name}.sp ({reason}), see {folder / name}.log")
    return result.stdout
