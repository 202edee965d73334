import os
import stat
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

# Each command bench and the netlist that it reads, and the path in its run folder that it writes first.
COMMANDS = {
    "droop": (["blotra.keeper", "droop", "hr_cel2k_1"], ["standin/hr_cel2k_1.spice"], "droop.sp"),
    "write": (["blotra.keeper", "write", "hr_cel2k_1"], ["standin/hr_cel2k_1.spice"], "write.sp"),
    "see": (["blotra.see", "hr_cel2_1"], ["standin/hr_cel2_1.spice", "extracted/hr_inv_2.spice"], "hr_cel2_1"),
    "tristate": (["blotra.tristate", "hr_einvn_2", "--liberty", str(CASES / "tristate" / "hr_tt.lib")],
                 ["standin/hr_einvn_2.spice"], "tristate.sp"),
}


@pytest.fixture
def folders(tmp_path):
    """(run folder, a folder for the rest), with the run folder's mode restored afterwards. The run folder lies two
    folders down, as signoff lays it out, so that the store of blotra.see stays inside tmp_path."""
    run = tmp_path / "spec" / "bench" / "run"
    run.parent.mkdir(parents=True)
    other = tmp_path / "other"
    other.mkdir()
    yield run, other
    if run.is_dir():
        run.chmod(0o700)


def stopped(run, first, how):
    """Makes the run folder one that the command cannot write in.

    Root writes in a folder of mode 0o500, so where the mode does not stop writes, a folder stands at the path that
    the command writes first, or a file where that path is the folder of the study."""
    if how == "file":
        run.write_text("")
        return
    run.mkdir()
    run.chmod(0o500)
    if os.access(run, os.W_OK):
        run.chmod(0o700)
        blocked = run / first
        if first.endswith(".sp"):
            blocked.mkdir()
        else:
            blocked.write_text("")


def bench(command, run, other):
    module, netlists, _ = COMMANDS[command]
    netlist = other / "cells.spice"
    netlist.write_text("".join((CASES / name).read_text() for name in netlists))
    header = other / "header.spice"
    header.write_text(".temp 25\n")
    tools = other / "tools"
    tools.mkdir()
    stand_in = tools / "ngspice"
    stand_in.write_text(f"#!{sys.executable}\nimport sys\nsys.exit(0)\n")
    stand_in.chmod(stand_in.stat().st_mode | stat.S_IEXEC)
    environment = {**os.environ, "PATH": f"{tools}:{os.environ['PATH']}", "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(run), "SIGNOFF_VDD": "1.2",
                   "SIGNOFF_CORNER": "tt", "SPICE_USERINIT_DIR": str(other), "PYTHONPATH": str(ROOT)}
    return subprocess.run([sys.executable, "-m", *module], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)


@pytest.mark.parametrize("how", ["read-only", "file"])
@pytest.mark.parametrize("command", list(COMMANDS))
def test_run_folder_that_cannot_be_written_fails_in_one_line_naming_it(folders, command, how):
    run, other = folders
    stopped(run, COMMANDS[command][2], how)
    result = bench(command, run, other)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1, result.stderr
    assert str(run) in result.stderr and "Traceback" not in result.stderr
