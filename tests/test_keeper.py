import math
import os
import re
import stat
import subprocess
import sys

import pytest

from blotra import keeper

from conftest import CASES, ROOT


def subcircuit(cell, ports):
    """The stand-in netlist of a cell, with its devices under the port order given."""
    text = (CASES / "standin" / f"{cell}.spice").read_text()
    body = text[text.index("\n", text.index(".subckt")) + 1:]
    return f".subckt {cell} {ports}\n{body}"

VDD = 1.2
EDGE = 20e-9
HOLD = keeper.HOLD_NS * 1e-9


def ramp(level, start, end, count=1001):
    """A held level that moves in a straight line from start to end over the window, sampled at count points."""
    times = [EDGE + HOLD * k / (count - 1) for k in range(count)]
    values = [start + (end - start) * k / (count - 1) for k in range(count)]
    return times, values


# DROOP
@pytest.mark.parametrize("level, rail, toward", [("high", VDD, -1), ("low", 0.0, 1)])
def test_droop_just_past_and_just_inside_ten_percent(level, rail, toward):
    for share, past in ((0.1001, True), (0.0999, False)):
        times, values = ramp(level, rail, rail + toward * share * VDD)
        droop = keeper.droop_pct(times, values, level, EDGE, VDD)
        assert droop == pytest.approx(share * 100)
        assert (droop > 10) is past


@pytest.mark.parametrize("level, rail, toward", [("high", VDD, -1), ("low", 0.0, 1)])
def test_droop_is_the_worst_point_not_the_last(level, rail, toward):
    times, values = ramp(level, rail, rail)
    values[500] = rail + toward * 0.2 * VDD
    assert keeper.droop_pct(times, values, level, EDGE, VDD) == pytest.approx(20)


@pytest.mark.parametrize("level, rail, toward", [("high", VDD, -1), ("low", 0.0, 1)])
def test_overshoot_past_the_rail_is_no_droop(level, rail, toward):
    times, values = ramp(level, rail - toward * 0.1 * VDD, rail - toward * 0.05 * VDD)
    assert keeper.droop_pct(times, values, level, EDGE, VDD) == 0.0


@pytest.mark.parametrize("level, rail, toward", [("high", VDD, -1), ("low", 0.0, 1)])
def test_coupling_of_the_edge_before_the_blind_time_does_not_count(level, rail, toward):
    times, values = ramp(level, rail, rail + toward * 0.02 * VDD)
    times.insert(1, EDGE + 0.5e-9)
    values.insert(1, rail + toward * 0.5 * VDD)
    assert keeper.droop_pct(times, values, level, EDGE, VDD) == pytest.approx(2)


def test_droop_after_the_window_does_not_count():
    times, values = ramp("low", 0.0, 0.01 * VDD)
    times.append(EDGE + HOLD + 10e-9)
    values.append(0.9 * VDD)
    assert keeper.droop_pct(times, values, "low", EDGE, VDD) == pytest.approx(1)


@pytest.mark.parametrize("first, second", [(12.0, 3.0), (3.0, 12.0)])
def test_each_level_takes_the_worse_of_its_holds(first, second):
    holds = {("high", "B"): first, ("high", "A"): second, ("low", "B"): second / 2, ("low", "A"): first / 2}
    assert keeper.worst_holds(holds) == {"high_pct": 12.0, "low_pct": 6.0}


def test_a_level_without_a_hold_fails():
    with pytest.raises(keeper.KeeperError, match="no hold of the low level"):
        keeper.worst_holds({("high", "B"): 1.0, ("high", "A"): 2.0})


@pytest.mark.parametrize("change, message", [
    (lambda times, values: (times[:-300], values[:-300]), "not over the window"),
    (lambda times, values: (times[5:], values[5:]), "not over the window"),
    (lambda times, values: (times, values[:-1]), "times and"),
    (lambda times, values: (times, values[:400] + [math.nan] + values[401:]), "not a finite"),
    (lambda times, values: (times[:400] + [times[100]] + times[401:], values), "backwards"),
    (lambda times, values: (times[::20], values[::20]), "fewer than"),
    (lambda times, values: (times, values[:400] + [5.0] + values[401:]), "leaves the rails"),
    (lambda times, values: ([], []), "fewer than two"),
])
def test_broken_waveform_fails(change, message):
    times, values = ramp("low", 0.0, 0.05 * VDD)
    times[0] = 0.0
    with pytest.raises(keeper.KeeperError, match=message):
        keeper.droop_pct(*change(times, values), "low", EDGE, VDD)


@pytest.mark.parametrize("level, vdd", [("middle", VDD), ("low", 0.0), ("low", math.nan)])
def test_unknown_level_or_supply_fails(level, vdd):
    times, values = ramp("low", 0.0, 0.0)
    with pytest.raises(keeper.KeeperError):
        keeper.droop_pct(times, values, level, EDGE, vdd)


# WRITE MARGIN
def test_margins_of_both_directions():
    found = keeper.margins(0.12, 1.0, 0.6, VDD)
    assert found["low_pct"] == pytest.approx(40)
    assert found["high_pct"] == pytest.approx(100 / 3)
    assert found["margin_pct"] == pytest.approx(100 / 3)


@pytest.mark.parametrize("v_low, v_high, worse", [(0.5, 1.1, "low_pct"), (0.1, 0.7, "high_pct")])
def test_margin_is_the_lesser_direction_in_either_order(v_low, v_high, worse):
    found = keeper.margins(v_low, v_high, 0.6, VDD)
    other = "high_pct" if worse == "low_pct" else "low_pct"
    assert found[worse] < found[other]
    assert found["margin_pct"] == found[worse]


@pytest.mark.parametrize("v_low, passes", [(0.6 - 0.1001 * VDD, True), (0.6 - 0.0999 * VDD, False)])
def test_margin_just_past_and_just_inside_ten_percent(v_low, passes):
    found = keeper.margins(v_low, 1.1, 0.6, VDD)
    assert (found["margin_pct"] >= 10) is passes


def test_a_keeper_that_wins_gives_a_negative_margin():
    assert keeper.margins(0.8, 1.1, 0.6, VDD)["margin_pct"] == pytest.approx(-100 / 6)


@pytest.mark.parametrize("values", [(math.nan, 1.1, 0.6), (0.1, math.inf, 0.6), (0.1, 1.1, 1e30), (0.1, -1.0, 0.6),
                                    (0.1, 1.1, None)])
def test_garbled_dc_values_fail(values):
    with pytest.raises(keeper.KeeperError, match="outside the rails"):
        keeper.margins(*values, VDD)


def test_switching_point_between_sweep_points():
    forced = [0.0, 0.25, 0.5, 0.75, 1.0]
    output = [1.2, 1.2, 0.9, 0.3, 0.0]
    assert keeper.switching_point(forced, output) == pytest.approx(0.5 + 0.25 * 0.4 / 0.85)


@pytest.mark.parametrize("output", [[VDD] * 12, [0.0] * 12, [VDD, 0.0] * 6])
def test_sweep_without_one_crossing_fails(output):
    with pytest.raises(keeper.KeeperError, match="crosses its input"):
        keeper.switching_point([k * 0.1 for k in range(12)], output)


# KEEPER DEVICES
def test_keeper_devices_are_those_that_x_gates_on_xb():
    assert keeper.keeper_devices("hr_cel2k_1") == ["MN3", "MP3"]
    assert keeper.keeper_devices("hr_cel2_1") == []


@pytest.mark.parametrize("text, message", [
    (None, "hr_cel2k_1.cdl: cannot read the circuit"),
    ("* nothing\n", "no complete .SUBCKT hr_cel2k_1"),
    (".SUBCKT hr_cel2k_1 A B X VDD VSS\nMN3 XB X VSS\n.ENDS\n", "MN3 lacks"),
])
def test_missing_or_garbled_circuit_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "hr_cel2k_1").mkdir()
        (tmp_path / "hr_cel2k_1" / "hr_cel2k_1.cdl").write_text(text)
    with pytest.raises(keeper.KeeperError, match=message):
        keeper.keeper_devices("hr_cel2k_1", tmp_path)


# SCHEDULE AND DECKS
def test_each_hold_floats_xb_for_the_whole_window():
    steps, windows, stop = keeper.schedule()
    assert [(level, mover, toggled) for level, mover, _, toggled in windows] == [
        ("low", "B", None), ("low", "A", None), ("high", "B", None), ("high", "A", None)]
    for level, mover, edge, _ in windows:
        before = [levels for time, *levels in steps if time < edge][-1]
        during = [levels for time, *levels in steps if time == edge][0]
        assert tuple(before) == keeper.DRIVEN[level]
        assert during[0] != during[1]
        assert [side for side in "AB" if before["AB".index(side)] != during["AB".index(side)]] == [mover]
        assert not any(edge < time < edge + keeper.HOLD_NS for time, *_ in steps)
    assert stop == windows[-1][2] + keeper.HOLD_NS


def test_inputs_move_in_fifty_picoseconds():
    steps, _, _ = keeper.schedule()
    line = keeper.source("B", steps, 1.08)
    times = [float(word.rstrip("n")) for word in line[line.index("(") + 1:-1].split()[::2]]
    changes = sum(before[2] != after[2] for before, after in zip(steps, steps[1:]))
    assert line.startswith("VB b 0 PWL(0 1.08 ")
    assert [later - earlier for earlier, later in zip(times[1::2], times[2::2])] == pytest.approx([0.05] * changes)


def test_ports_of_the_cell_are_read_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(subcircuit("hr_cel2k_1", "VDD VSS A B X"))
    order = keeper.ports(netlist, "hr_cel2k_1")
    assert keeper.instance("hr_cel2k_1", order) == "XDUT vdd vss a b x hr_cel2k_1"
    with pytest.raises(keeper.KeeperError, match="no .subckt hr_cel2_1"):
        keeper.ports(netlist, "hr_cel2_1")
    netlist.write_text(subcircuit("hr_cel2k_1", "A B Y VDD VSS"))
    with pytest.raises(keeper.KeeperError, match="not A B VDD VSS X"):
        keeper.ports(netlist, "hr_cel2k_1")


def test_netlist_with_a_device_deleted_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    lines = subcircuit("hr_cel2k_1", "A B X VDD VSS").splitlines(keepends=True)
    netlist.write_text("".join(line for line in lines if not line.startswith("X6 XB X VSS")))
    with pytest.raises(keeper.KeeperError, match="cells.spice: 7 devices, the circuit of hr_cel2k_1 has 8 fingers"):
        keeper.ports(netlist, "hr_cel2k_1")
    # The droop bench takes it, since its droop is how a lost keeper shows.
    assert keeper.ports(netlist, "hr_cel2k_1", counted=False) == ["A", "B", "X", "VDD", "VSS"]


def test_netlist_that_is_not_text_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_bytes(b"\xff\xfe")
    with pytest.raises(keeper.KeeperError, match="cells.spice: the netlist is not text"):
        keeper.ports(netlist, "hr_cel2k_1")


def test_three_state_output_floats_when_disabled():
    steps, windows, stop = keeper.schedule(keeper.TRISTATE)
    assert [(level, mover, toggled) for level, mover, _, toggled in windows] == [
        ("low", "TE_B", None), ("high", "TE_B", None), ("low", "TE_B", "A"), ("high", "TE_B", "A")]
    for level, _, edge, _ in windows:
        before = [levels for time, *levels in steps if time < edge][-1]
        during = [levels for time, *levels in steps if time == edge][0]
        assert (before[1], during[1]) == (0, 1)
        assert before[0] == during[0] == (1 if level == "low" else 0)
    assert stop == windows[-1][2] + keeper.HOLD_NS


def test_three_state_droop_deck_loads_and_probes_z(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(subcircuit("hr_einvn_2", "A TE_B Z VDD VSS"))
    order = keeper.ports(netlist, "hr_einvn_2", keeper.TRISTATE)
    deck, _ = keeper.droop_deck("hr_einvn_2", order, "header.spice", str(netlist), 1.2, keeper.TRISTATE)
    assert "XDUT a te_b z vdd vss hr_einvn_2" in deck
    assert "CL z 0 0.012p" in deck and "wrdata droop.txt v(z)" in deck
    assert deck.count("PWL(") == 2 and "VTE_B te_b 0 PWL(0 0 " in deck


def edges_of(line):
    """(time in ns, level before, level after) of each edge of a PWL source line."""
    words = line[line.index("(") + 1:-1].split()
    points = [(float(time.rstrip("n")), float(level)) for time, level in zip(words[::2], words[1::2])]
    return [(start, before, after) for (start, before), (_, after) in zip(points[1::2], points[2::2])]


def test_a_toggles_through_the_second_hold_of_each_level_and_ends_it_held():
    steps, windows, _ = keeper.schedule(keeper.TRISTATE)
    edges = edges_of(keeper.source("A", steps, 1.2, keeper.TRISTATE, windows))
    for level, _, edge, toggled in windows:
        inside = [(time, before, after) for time, before, after in edges if edge < time < edge + keeper.HOLD_NS]
        held = 1.2 if level == "low" else 0.0
        if toggled is None:
            assert inside == []
            continue
        # 50 MHz: an edge every 10 ns, 100 of them, the first a quarter period after the hold's edge.
        assert len(inside) == 100
        assert inside[0][0] == pytest.approx(edge + 5)
        assert [later - earlier for (earlier, *_), (later, *_) in zip(inside, inside[1:])] == pytest.approx([10] * 99)
        assert inside[0][1] == held and inside[-1][2] == held
        assert all(before != after for _, before, after in inside)
    # TE_B is still through every hold.
    te_b = edges_of(keeper.source("TE_B", steps, 1.2, keeper.TRISTATE, windows))
    assert not any(edge < time < edge + keeper.HOLD_NS for time, *_ in te_b for _, _, edge, _ in windows)


def test_cell_with_no_toggled_input_gets_no_toggling_hold():
    _, windows, _ = keeper.schedule(keeper.CELEMENT)
    assert all(toggled is None for *_, toggled in windows)


def bumped(windows, stop, bump, vdd=1.2):
    """A made-up Z: held 1% of VDD off its rail, and in a toggling hold pushed bump toward the other rail for 3 ns
    after each A edge, as coupling through the data devices would."""
    times, values = [], []
    for k in range(int(stop) * 4 + 1):
        time = k / 4
        value = vdd * 0.99
        for level, _, edge, toggled in windows:
            if edge <= time <= edge + keeper.HOLD_NS:
                value = 0.01 * vdd if level == "low" else 0.99 * vdd
                if toggled and any(start <= time < start + 3 for start in keeper.toggles(edge)):
                    value += bump * vdd if level == "low" else -bump * vdd
        times.append(time * 1e-9)
        values.append(value)
    return times, values


@pytest.mark.parametrize("bump", [0.05, 0.2])
def test_a_toggling_bump_is_read_as_droop(bump):
    steps, windows, stop = keeper.schedule(keeper.TRISTATE)
    times, values = bumped(windows, stop, bump)
    figures = keeper.hold_figures(times, values, windows, 1.2)
    assert figures["low_te_b_pct"] == pytest.approx(1.0)
    assert figures["high_te_b_pct"] == pytest.approx(1.0)
    assert figures["low_te_b_a_toggling_pct"] == pytest.approx(1.0 + bump * 100)
    assert figures["high_te_b_a_toggling_pct"] == pytest.approx(1.0 + bump * 100)
    # Each level's row reads the worse of its two holds.
    assert figures["low_pct"] == pytest.approx(1.0 + bump * 100)
    assert figures["high_pct"] == pytest.approx(1.0 + bump * 100)


def test_a_still_hold_worse_than_the_toggling_one_sets_the_level():
    steps, windows, stop = keeper.schedule(keeper.TRISTATE)
    times, values = bumped(windows, stop, 0.03)
    still_low = windows[0][2]
    values = [value + (0.06 * 1.2 if still_low * 1e-9 + 500e-9 < time < still_low * 1e-9 + 600e-9 else 0)
              for time, value in zip(times, values)]
    figures = keeper.hold_figures(times, values, windows, 1.2)
    assert figures["low_te_b_pct"] == pytest.approx(7.0)
    assert figures["low_pct"] == pytest.approx(7.0)
    assert figures["high_pct"] == pytest.approx(4.0)


def test_droop_of_a_cell_without_a_profile_fails(tmp_path):
    with pytest.raises(keeper.KeeperError, match="no droop bench for hr_inv_2"):
        keeper.droop("hr_inv_2", "header.spice", "cells.spice", tmp_path, 1.2)


def test_write_deck_holds_x_then_forces_xb():
    deck = keeper.write_deck("hr_cel2k_1", ["A", "B", "X", "VDD", "VSS"], "header.spice", "cells.spice", 1.08)
    control = deck[deck.index(".control"):].splitlines()
    assert "RF force xdut.xb 1e+12" in deck and "RX hold x 1" in deck
    assert control.index("alter rx = 1e+12") < control.index("alter rf = 1") < control.index("dc vf 0 1.08 0.00108")
    assert control.index("alter vx dc = 1.08") < [k for k, line in enumerate(control) if line == "op"][1]


# WAVEFORM FILES
def test_columns_are_read_by_name(tmp_path):
    path = tmp_path / "droop.txt"
    path.write_text(" time            v(xdut.xb)      \n 0.0e+00  1.0e-03 \n 1.0e-09  2.0e-03 \n")
    assert keeper.read_columns(path) == {"time": [0.0, 1e-9], "v(xdut.xb)": [1e-3, 2e-3]}
    with pytest.raises(keeper.KeeperError, match="no column v\\(x\\)"):
        keeper.column(keeper.read_columns(path), "v(x)", "droop.txt")


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    (" time v(xdut.xb)\n", "holds no point"),
    (" time v(xdut.xb)\n 0.0 1.0e-03\n 1.0e-09\n", "line 3: 1 numbers"),
    (" time v(xdut.xb)\n 0.0 1.0e-03\n 1.0e-09 1.0e-0x\n", "cannot read"),
    (" time time\n 0.0 0.0\n", "cannot read the names"),
])
def test_garbled_waveform_file_fails(tmp_path, text, message):
    path = tmp_path / "droop.txt"
    path.write_text(text)
    with pytest.raises(keeper.KeeperError, match=message):
        keeper.read_columns(path)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(keeper.KeeperError, match="wrote no droop.txt"):
        keeper.read_columns(tmp_path / "droop.txt")


# COMMAND
# A stand-in for ngspice runs the command without the kit. Its good waveform holds the low level at 0.1 V and the
# high level at 1.15 V, so the droops are 8.33% and 4.17% of 1.2 V.
STAND_IN = """#!{python}
import pathlib, sys
{body}
"""
GOOD_DROOP = """
sys.path.insert(0, {root!r})
from blotra import keeper
steps, windows, stop = keeper.schedule()
lines = [" time v(xdut.xb)"]
for k in range(int(stop) + 1):
    low = any(level == "low" and edge <= k <= edge + keeper.HOLD_NS for level, _, edge, _ in windows)
    lines.append(f" {{k * 1e-9:.9e}} {{0.1 if low else 1.15}}")
pathlib.Path("droop.txt").write_text("\\n".join(lines) + "\\n")
"""
# Its good write run holds XB at 0.02 V and 1.1 V, and X meets XB at 0.6 V in the sweep.
GOOD_WRITE = """
for name, value in (("low", 0.02), ("high", 1.1)):
    pathlib.Path(f"{name}.txt").write_text(f" vdd v(xdut.xb)\\n 1.2 {value}\\n")
points = [k * 0.012 for k in range(101)]
lines = [f" {point:.4f} {point:.4f} {1.2 - point:.4f}" for point in points]
pathlib.Path("sweep.txt").write_text("\\n".join([" v-sweep v(xdut.xb) v(x)", *lines]) + "\\n")
"""


def command(tmp_path, body, bench="droop", cell="hr_cel2k_1"):
    tools = tmp_path / "tools"
    tools.mkdir()
    stand_in = tools / "ngspice"
    stand_in.write_text(STAND_IN.format(python=sys.executable, body=body))
    stand_in.chmod(stand_in.stat().st_mode | stat.S_IEXEC)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(subcircuit(cell, "A B X VDD VSS"))
    header = tmp_path / "header.spice"
    header.write_text(".temp 125\n")
    environment = {**os.environ, "PATH": f"{tools}:{os.environ['PATH']}", "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2",
                   "SPICE_USERINIT_DIR": str(tmp_path), "PYTHONPATH": str(ROOT)}
    return subprocess.run([sys.executable, "-m", "blotra.keeper", bench, cell], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_command_prints_the_figures_of_a_good_run(tmp_path):
    result = command(tmp_path, GOOD_DROOP.format(root=str(ROOT)))
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures == pytest.approx({"low_b_pct": 8.3333, "low_a_pct": 8.3333, "high_b_pct": 4.1667,
                                     "high_a_pct": 4.1667, "low_pct": 8.3333, "high_pct": 4.1667})


@pytest.mark.parametrize("body, message", [
    ("sys.exit(1)", r"exit code 1"),
    ("print('Error: unknown subckt: xdut')", r"Error: unknown subckt"),
    ("", r"ngspice wrote no droop\.txt"),
    ("pathlib.Path('droop.txt').write_text(' time v(xdut.xb)\\n 0.0 garbled\\n')", r"cannot read"),
    ("pathlib.Path('droop.txt').write_text(' time v(x)\\n 0.0 0.0\\n')", r"no column v\(xdut\.xb\)"),
])
def test_command_fails_when_ngspice_fails_or_its_waveform_is_broken(tmp_path, body, message):
    result = command(tmp_path, body)
    assert result.returncode != 0
    assert result.stdout == ""
    assert re.search(message, result.stderr), result.stderr


def test_write_command_fails_without_its_sweep(tmp_path):
    body = "\n".join(f"pathlib.Path('{name}.txt').write_text(' vdd v(xdut.xb)\\n 1.2 {value}\\n')"
                     for name, value in (("low", 0.02), ("high", 1.1)))
    result = command(tmp_path, body, "write")
    assert result.returncode != 0
    assert "ngspice wrote no sweep.txt" in result.stderr


def test_write_command_prints_the_margins_of_a_cell_with_a_keeper(tmp_path):
    result = command(tmp_path, GOOD_WRITE, "write")
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures == pytest.approx({"low_pct": 48.3333, "high_pct": 41.6667, "margin_pct": 41.6667, "vm_pct": 50.0},
                                    abs=1e-3)


def test_write_command_refuses_a_cell_without_keeper_devices(tmp_path):
    # The stand-in's good run would give hr_cel2_1 a margin, which is only its output inverter's switching point.
    result = command(tmp_path, GOOD_WRITE, "write", "hr_cel2_1")
    assert result.returncode != 0 and result.stdout == ""
    assert result.stderr == ("keeper write of hr_cel2_1: hr_cel2_1 has no keeper device in its circuit, "
                             "so it has no write bench\n")


def test_command_fails_outside_signoff():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "blotra.keeper", "droop", "hr_cel2k_1"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr
