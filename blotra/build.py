import argparse
import importlib.util
import pathlib
import sys

from blotra import layout, magic

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"


def generator(name):
    path = CELLS / name / "layout.py"
    if not path.is_file():
        raise layout.LayoutError(f"no layout generator {path}")
    spec = importlib.util.spec_from_file_location(f"cells.{name}.layout", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for attribute in ("SITES", "DEVICES", "draw"):
        if not hasattr(module, attribute):
            raise layout.LayoutError(f"{path} defines no {attribute}")
    return module


def build(names, folder=layout.GDS, devices=magic.DEVICES):
    modules = {name: generator(name) for name in names}
    magic.draw([variant for module in modules.values() for variant in module.DEVICES.values()], devices)
    written = []
    for name, module in modules.items():
        cell = layout.Cell(name, module.SITES, path=pathlib.Path(folder) / f"{name}.gds", devices=devices)
        module.draw(cell)
        written.append(cell.finish().write())
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blotra.build", description="Draw cell layouts into build/gds.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default=str(layout.GDS))
    arguments = parser.parse_args(argv)
    try:
        for path in build(arguments.cells, arguments.out):
            print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    except (layout.LayoutError, magic.MagicError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
