import importlib.util
import os
import pathlib
import signal
import subprocess
import sys
import time

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from blotra import build, characterise as char, layout, magic  # noqa: E402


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


# STOPPED POOLS
def descendants(pid):
    table = char.processes()
    return {child for child in char.below(table, pid) if table[child][1] != "Z"}


def command(pid):
    try:
        return pathlib.Path(f"/proc/{pid}/comm").read_text().strip()
    except OSError:
        return None


def alive(pids):
    table = char.processes()
    return {pid for pid in pids if pid in table and table[pid][1] not in "ZX"}


def started_pool(tmp_path, text, group=False):
    """The process of a pool script and every process under it once both sleepers run. Its output goes to files, which the
    workers cannot hold open as they would hold a pipe. With group, the script leads a process group of its own, which a
    test may signal as a Ctrl-C at a terminal signals the foreground group."""
    script = tmp_path / "pool.py"
    script.write_text(text)
    with open(tmp_path / "pool.err", "w") as error:
        process = subprocess.Popen([sys.executable, str(script)], cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)},
                                   stdout=subprocess.DEVNULL, stderr=error, start_new_session=group)
    deadline = time.monotonic() + 30
    while time.monotonic() < deadline:
        below = descendants(process.pid)
        table = char.processes()
        sleepers = [pid for pid in below if command(pid) == "sleep"]
        if len(sleepers) == 2 and all(table[pid][0] in below for pid in sleepers):
            return process, below
        time.sleep(0.05)
    process.kill()
    pytest.fail("the pool's sleepers did not start within 30 s")


def survivors(pids):
    """The processes that are still alive 10 s on, each then killed so that a failed case leaves none behind."""
    deadline = time.monotonic() + 10
    while alive(pids) and time.monotonic() < deadline:
        time.sleep(0.05)
    found = alive(pids)
    for pid in found:
        char.send(pid, signal.SIGKILL)
    return found


def ended(process):
    """Whether the process ended within 30 s of a signal. One that did not is killed, and survivors then kills what it
    left, so that a failed case leaves nothing behind."""
    try:
        process.wait(timeout=30)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        return False
    return True
