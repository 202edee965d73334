import argparse
import importlib.util
import pathlib
import sys
import tempfile
import traceback

from blotra import layout, magic, template as templates

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"


def shown(path):
    path = pathlib.Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def failure(path, error):
    """One line for any exception that a cell's generator raised, at the generator's own line."""
    lines = [frame.lineno for frame in traceback.extract_tb(error.__traceback__)
             if pathlib.Path(frame.filename) == path]
    where = f"{shown(path)} line {lines[-1]}" if lines else str(shown(path))
    detail = " ".join(str(error).split())
    return layout.LayoutError(f"{where}: {type(error).__name__}: {detail}" if detail else
                              f"{where}: {type(error).__name__}")


def generator(name):
    path = CELLS / name / "layout.py"
    if not path.is_file():
        raise layout.LayoutError(f"no layout generator {path}")
    spec = importlib.util.spec_from_file_location(f"cells.{name}.layout", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as error:
        raise failure(path, error) from None
    for attribute in ("SITES", "DEVICES", "draw"):
        if not hasattr(module, attribute):
            raise layout.LayoutError(f"{path} defines no {attribute}")
    return module


def outputs(folder, name):
    gds = pathlib.Path(folder) / f"{name}.gds"
    return gds, gds.with_suffix(".diffusion.json")


def remove(folder, name):
    for path in outputs(folder, name):
        try:
            path.unlink(missing_ok=True)
        except OSError as error:
            raise layout.LayoutError(f"{shown(path)}: cannot remove the old output ({error.strerror})") from None


def writable(folder, what):
    """Makes a missing folder, and refuses one that cannot take a new file before any cell is drawn."""
    folder = pathlib.Path(folder)
    if folder.exists() and not folder.is_dir():
        raise layout.LayoutError(f"{shown(folder)} is not a folder, so {what} cannot be written there")
    try:
        folder.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryFile(dir=folder):
            pass
    except OSError as error:
        raise layout.LayoutError(f"{shown(folder)}: cannot write {what} there ({error.strerror})") from None


def build(names, folder=layout.GDS, devices=magic.DEVICES, template=templates.DEFAULT):
    writable(folder, "the cell layouts")
    writable(devices, "the device layouts")
    # Old outputs go first, so that a draw that fails leaves nothing for the LEF writer or extraction to read.
    for name in names:
        remove(folder, name)
    template = templates.load(template)
    modules = {name: generator(name) for name in names}
    magic.draw([variant for module in modules.values() for variant in module.DEVICES.values()], devices)
    written = []
    for name, module in modules.items():
        path, _ = outputs(folder, name)
        cell = layout.Cell(name, module.SITES, path=path, template=template, devices=devices)
        try:
            module.draw(cell)
        except (layout.LayoutError, magic.MagicError, templates.TemplateError):
            raise
        except Exception as error:
            raise failure(CELLS / name / "layout.py", error) from None
        finished = cell.finish()
        try:
            finished.write()
        except (OSError, RuntimeError) as error:
            remove(folder, name)
            raise layout.LayoutError(f"{shown(path)}: cannot write the layout ({error})") from None
        try:
            layout.ring_report(path, name)
        except layout.LayoutError as error:
            remove(folder, name)
            raise layout.LayoutError(f"{error}; {shown(path)} removed") from None
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blotra.build", description="Draw cell layouts into build/gds.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default=str(layout.GDS))
    parser.add_argument("--devices", default=str(magic.DEVICES), help="folder of the device GDS that Magic draws")
    parser.add_argument("--template", default=str(templates.DEFAULT))
    arguments = parser.parse_args(argv)
    try:
        for path in build(arguments.cells, arguments.out, arguments.devices, arguments.template):
            print(f"wrote {shown(path)}")
    except (layout.LayoutError, magic.MagicError, templates.TemplateError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
