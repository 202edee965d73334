import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from blotra import build, layout, magic  # noqa: E402


def load_case(name):
    spec = importlib.util.spec_from_file_location(f"case_{name}", CASES / name / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def drawn(tmp_path_factory):
    """hr_inv_2 from its generator and the stack case, drawn once into a folder of the test run."""
    folder = tmp_path_factory.mktemp("gds")
    devices = folder / "devices"
    build.build(["hr_inv_2"], folder, devices)
    case = load_case("stack")
    magic.draw(case.DEVICES.values(), devices)
    stack = layout.Cell("stack", case.SITES, path=folder / "stack.gds", devices=devices)
    case.draw(stack)
    stack.finish().write()
    return {"folder": folder, "devices": devices, "stack": stack}
