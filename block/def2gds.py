import argparse
import os
import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from blotra import block  # noqa: E402

# The instance name goes into GDS property 1 of each placement, which blotra.spacing reads back.
INSTANCE_PROPERTY = 1


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise block.BlockError("PDK_ROOT is not set")
    path = pathlib.Path(root) / "ihp-sg13g2" / relative
    if not path.is_file():
        raise block.BlockError(f"no kit file {path}")
    return path


def readable(path):
    """Refuses a cell GDS that klayout cannot read, such as one cut short, naming the file."""
    try:
        db.Layout().read(str(path))
    except RuntimeError as error:
        detail = " ".join(str(error).split(", in file:")[0].split())
        raise block.BlockError(f"{path}: cannot read the layout ({detail})") from None


def merge(def_path, gds_folder, lef_folder, out, top="hr_block"):
    # The old block goes first, so that a merge that fails leaves none for blotra.spacing to measure.
    out = pathlib.Path(out)
    try:
        out.unlink(missing_ok=True)
    except OSError as error:
        raise block.BlockError(f"{out}: cannot remove the old block layout ({error.strerror})") from None
    design = block.read_def(def_path)
    # klayout merges no macro layout that a relative path names, so every path is made absolute.
    cells = block.layouts(design, pathlib.Path(gds_folder).resolve())
    for path in cells.values():
        readable(path)
    lef_folder = pathlib.Path(lef_folder).resolve()
    options = db.LoadLayoutOptions()
    lefdef = options.lefdef_config
    lefdef.lef_files = [str(kit_file("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")), str(lef_folder / "hr_site.lef")]
    lefdef.lef_files += [str(lef_folder / f"{cell}.lef") for cell in sorted(cells)]
    lefdef.map_file = str(kit_file("libs.tech/klayout/tech/sg13g2.map"))
    lefdef.read_lef_with_def = False
    lefdef.instance_property_name = INSTANCE_PROPERTY
    # Cells come from their own GDS, never from their LEF abstracts.
    lefdef.macro_resolution_mode = 2
    lefdef.macro_layout_files = [str(path) for _, path in sorted(cells.items())]
    layout = db.Layout()
    try:
        layout.read(str(design.path), options)
    except RuntimeError as error:
        raise block.BlockError(f"{design.path}: klayout cannot merge the block ({' '.join(str(error).split())})") from None
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != top:
        raise block.BlockError(f"{design.path}: the DEF gave no top cell {top}")
    empty = [name for name in cells if layout.cell(name) is None or layout.cell(name).bbox().empty()]
    if empty:
        raise block.BlockError(f"{design.path}: no layout was merged for {', '.join(sorted(empty))}")
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(out))
    except (OSError, RuntimeError) as error:
        raise block.BlockError(f"{out}: cannot write the block layout ({' '.join(str(error).split())})") from None
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 block/def2gds.py", description="Merge the cell layouts into the block.")
    parser.add_argument("--def", dest="def_path", default=str(block.OUT / "6_final.def"))
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--lef", default=str(ROOT / "lef"))
    parser.add_argument("--out", default=str(block.OUT / "6_final.gds"))
    arguments = parser.parse_args(argv)
    try:
        out = merge(arguments.def_path, arguments.gds, arguments.lef, arguments.out)
    except block.BlockError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
