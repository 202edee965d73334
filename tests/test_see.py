import dataclasses
import json
import math
import os
import pathlib
import subprocess
import sys

import pytest

from blotra import see
from blotra.see import Circuit, Device, Group, Result, SeeError, State

from conftest import CASES, ROOT

VDD = 1.2


def run_alone(tmp_path, lines, name, step_ns):
    deck = "\n".join([f"* {name}", *lines, ".control", "set numdgt=10", f"tran 0.1p 3n 0 {step_ns:g}n",
                      "meas tran found INTEG v(n) from=0 to=3n", "echo result $&found", "quit", ".endc", ".end"]) + "\n"
    output = see.simulate(deck, name, tmp_path)
    return float(next(line.split()[1] for line in output.splitlines() if line.startswith("result ")))


def final(tmp_path, lines, name, step_ns):
    deck = "\n".join([f"* {name}", *lines, ".control", "set numdgt=10", f"tran 1p 3n 0 {step_ns:g}n",
                      "meas tran found FIND v(n) AT=3n", "echo result $&found", "quit", ".endc", ".end"]) + "\n"
    output = see.simulate(deck, name, tmp_path)
    return float(next(line.split()[1] for line in output.splitlines() if line.startswith("result ")))


# STRIKE
def test_charge_of_the_source_is_its_integral(tmp_path):
    charge = 20e-15
    # The source drives 1 ohm, so that the integral of the voltage is the charge.
    lines = [*see.strike_source("0 n", see.peak(charge), 1.0, 3.0), "R1 n 0 1"]
    assert run_alone(tmp_path, lines, "alone", 0.001) == pytest.approx(charge, rel=0.01)


def test_floating_capacitor_steps_by_charge_over_capacitance(tmp_path):
    charge, capacitance = 10e-15, 20e-15
    # The large resistor gives the node a path to ground for the operating point and restores nothing in 2 ns.
    lines = [*see.strike_source("0 n", see.peak(charge), 1.0, 3.0), f"C1 n 0 {capacitance:g}", "R1 n 0 1e15"]
    assert final(tmp_path, lines, "capacitor", see.STEP_NS) == pytest.approx(charge / capacitance, rel=0.03)


def test_strike_is_a_breakpoint(tmp_path):
    lines = [*see.strike_source("0 n", see.peak(10e-15), 1.003, 3.0), "C1 n 0 20f", "R1 n 0 1e15"]
    deck = "\n".join(["* breakpoint", *lines, ".control", "set wr_singlescale", "set numdgt=10",
                      f"tran 1p 1.1n 0 {see.STEP_NS:g}n", "wrdata times.txt v(n)", "quit", ".endc", ".end"])
    see.simulate(deck + "\n", "breakpoint", tmp_path)
    times = [float(line.split()[0]) for line in (tmp_path / "times.txt").read_text().splitlines()]
    assert any(abs(time - 1.003e-9) < 1e-15 for time in times)


def test_strike_pulls_a_group_at_one_down():
    deck = see.strike_deck(*bench_of_inverter(), State((0,), 1, ((0,),)), Group(("Y",), 1, "Y"))
    assert "ISTRIKE y 0 EXP" in deck
    deck = see.strike_deck(*bench_of_inverter(), State((1,), 0, ((1,),)), Group(("Y",), 0, "Y"))
    assert "ISTRIKE 0 y EXP" in deck


def bench_of_inverter():
    """hr_inv_2 with the two fingers of each device that its extracted netlist holds."""
    cell = see.characterise.describe("hr_inv_2")
    devices = [Device("X0", "p", "Y", "A", "VDD"), Device("X1", "n", "VSS", "A", "Y"),
               Device("X2", "p", "VDD", "A", "Y"), Device("X3", "n", "Y", "A", "VSS")]
    inverter = Circuit("hr_inv_2", ["A", "Y", "VDD", "VSS"], devices, {"A", "Y"})
    return cell, inverter, inverter, [], ["cells.spice"], VDD


# GROUPS
def stack():
    """Two NMOS in series from OUT to ground, the upper gated by G, and a PMOS from OUT to VDD gated by H."""
    devices = [Device("X0", "n", "OUT", "G", "mid"), Device("X1", "n", "mid", "IN", "VSS"),
               Device("X2", "p", "OUT", "H", "VDD")]
    return Circuit("stack", ["G", "H", "IN", "OUT", "VDD", "VSS"], devices, {"G", "H", "IN", "OUT", "mid"})


def test_conducting_nmos_joins_its_nets():
    levels = {"G": VDD, "H": VDD, "IN": 0.0, "OUT": VDD, "mid": 0.8}
    found = {group.members: group for group in see.groups(stack(), levels, VDD)}
    assert ("OUT", "mid") in found
    assert found[("OUT", "mid")].level == 1


def test_nmos_that_is_off_keeps_its_nets_apart():
    levels = {"G": 0.0, "H": VDD, "IN": 0.0, "OUT": VDD, "mid": 0.0}
    members = [group.members for group in see.groups(stack(), levels, VDD)]
    assert ("OUT",) in members and ("mid",) in members


def test_conducting_pmos_joins_its_nets():
    circuit = Circuit("pass", ["H", "P", "Q", "VDD", "VSS"], [Device("X0", "p", "P", "H", "Q")], {"H", "P", "Q"})
    levels = {"H": 0.0, "P": 0.0, "Q": 0.1}
    assert ("P", "Q") in [group.members for group in see.groups(circuit, levels, VDD)]


def test_pieces_of_a_wire_join():
    circuit = stack()
    circuit.nets.add("OUT__1")
    circuit.wires.append(("OUT", "OUT__1"))
    levels = {"G": 0.0, "H": VDD, "IN": 0.0, "OUT": VDD, "OUT__1": VDD, "mid": 0.0}
    assert ("OUT", "OUT__1") in [group.members for group in see.groups(circuit, levels, VDD)]


def test_resistor_is_read_as_a_wire(tmp_path):
    path = tmp_path / "wire.spice"
    path.write_text(GOOD.replace("Cw0 A Y 1e-16", "R0 Y Y__1 12.5\nCw0 A Y__1 1e-16"))
    found = see.circuit(see.read_circuits([path]), "pass")
    assert found.wires == [("Y", "Y__1")]


def test_rails_join_nothing():
    levels = {"G": VDD, "H": VDD, "IN": VDD, "OUT": 0.0, "mid": 0.0}
    members = [group.members for group in see.groups(stack(), levels, VDD)]
    assert ("OUT", "mid") in members
    assert not any("VSS" in group or "VDD" in group for group in members)


def test_group_without_the_right_diffusion_is_not_sensitive():
    # mid touches only NMOS diffusion, so at 0 no strike can pull it up.
    levels = {"G": 0.0, "H": VDD, "IN": VDD, "OUT": VDD, "mid": 0.0}
    found = {group.members: group for group in see.groups(stack(), levels, VDD)}
    assert found[("mid",)].struck is None
    # and at 1 it is struck.
    levels["IN"], levels["mid"] = 0.0, VDD
    found = {group.members: group for group in see.groups(stack(), levels, VDD)}
    assert found[("mid",)].struck == "mid"


def test_gate_only_net_is_sensitive_only_when_driven():
    levels = {"G": VDD, "H": VDD, "IN": 0.0, "OUT": VDD, "mid": VDD}
    found = {group.members: group for group in see.groups(stack(), levels, VDD)}
    assert found[("G",)].struck is None
    found = {group.members: group for group in see.groups(stack(), levels, VDD, driven={"G"})}
    assert found[("G",)].struck == "G"


def test_missing_level_fails():
    with pytest.raises(SeeError, match="no level for mid"):
        see.groups(stack(), {"G": 0.0, "H": 0.0, "IN": 0.0, "OUT": 0.0}, VDD)


# STATES
def test_holding_cell_has_both_held_levels_where_inputs_differ():
    found = see.states(see.characterise.describe("hr_cel2_1"))
    assert sorted((state.vector, state.level) for state in found) == [
        ((0, 0), 0), ((0, 1), 0), ((0, 1), 1), ((1, 0), 0), ((1, 0), 1), ((1, 1), 1)]
    held = next(state for state in found if state.vector == (0, 1) and state.level == 1)
    assert held.path == ((1, 1), (0, 1))


def test_three_state_cell_holds_both_levels_when_off():
    found = see.states(see.characterise.describe("hr_einvn_2"))
    assert sorted((state.vector, state.level) for state in found) == [
        ((0, 0), 1), ((0, 1), 0), ((0, 1), 1), ((1, 0), 0), ((1, 1), 0), ((1, 1), 1)]


# NETLISTS
GOOD = """* cell
.subckt pass A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u
+ l=0.13u
Cw0 A Y 1e-16
.ends pass
"""


def test_netlist_is_read(tmp_path):
    path = tmp_path / "good.spice"
    path.write_text(GOOD)
    found = see.circuit(see.read_circuits([path]), "pass")
    assert found.ports == ["A", "Y", "VDD", "VSS"]
    assert [(device.kind, device.drain, device.gate, device.source) for device in found.devices] == [
        ("n", "Y", "A", "VSS"), ("p", "Y", "A", "VDD")]
    assert found.nets == {"A", "Y"}


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SeeError, match="cannot read"):
        see.read_circuits([tmp_path / "none.spice"])


@pytest.mark.parametrize("garbled, message", [
    (GOOD.replace("X1 Y A VDD VDD sg13_lv_pmos", "Q1 Y A VDD"), "cannot read"),
    (GOOD.replace("sg13_lv_pmos", "sg13_lv_qmos"), "subcircuit call"),
    (GOOD.replace(".ends pass\n", ""), "no .ends"),
    (GOOD.replace("Cw0 A Y 1e-16", "Cw0 A 1e-16"), "cannot read"),
])
def test_garbled_netlist_fails(tmp_path, garbled, message):
    path = tmp_path / "garbled.spice"
    path.write_text(garbled)
    with pytest.raises(SeeError, match=message):
        see.read_circuits([path])


def test_cell_in_two_netlists_fails(tmp_path):
    path = tmp_path / "good.spice"
    path.write_text(GOOD)
    with pytest.raises(SeeError, match="a second .subckt pass"):
        see.read_circuits([path, path])


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "good.spice"
    path.write_text(GOOD)
    with pytest.raises(SeeError, match="no .subckt hr_inv_2"):
        see.circuit(see.read_circuits([path]), "hr_inv_2")


def test_netlist_that_is_not_text_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_bytes(b"\xff\xfe")
    with pytest.raises(SeeError, match="cells.spice: the netlist is not text"):
        see.read_circuits([path])


# DEVICE COUNT
def netlist_of(tmp_path, deleted):
    """hr_einvn_2's stand-in and the case hr_inv_2 in one netlist, as signoff gives its cells to a command bench,
    without the devices that deleted names for each file."""
    text = ""
    for name in ("standin/hr_einvn_2.spice", "extracted/hr_inv_2.spice"):
        for line in (CASES / name).read_text().splitlines():
            if line.split()[:1] and line.split()[0] in deleted.get(name, ()):
                continue
            text += line + "\n"
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_netlist_with_the_device_count_of_each_circuit_is_taken(tmp_path):
    circuits = see.read_circuits([netlist_of(tmp_path, {})])
    for name in ("hr_einvn_2", "hr_inv_2"):
        see.check_devices(see.characterise.describe(name), see.circuit(circuits, name))


@pytest.mark.parametrize("deleted, message", [
    ({"standin/hr_einvn_2.spice": ("X2", "X8")}, "8 devices, the circuit of hr_einvn_2 has 10 fingers"),
    ({"extracted/hr_inv_2.spice": ("X3",)}, "3 devices, the circuit of hr_inv_2 has 4 fingers"),
])
def test_study_refuses_a_netlist_with_devices_deleted_before_any_run(monkeypatch, tmp_path, deleted, message):
    path = netlist_of(tmp_path, deleted)
    monkeypatch.setattr(see, "simulate", lambda *_: pytest.fail("the study ran ngspice"))
    with pytest.raises(SeeError, match=f"cells.spice: {message}"):
        see.study(see.characterise.describe("hr_einvn_2"), see.read_circuits([path]), [], [path], VDD,
                  tmp_path / "run")


def test_command_refuses_a_netlist_with_two_devices_deleted_in_one_line(tmp_path):
    path = netlist_of(tmp_path, {"standin/hr_einvn_2.spice": ("X2", "X8")})
    folder = tmp_path / "spec" / "spacing_hr_einvn_2" / "tt"
    folder.mkdir(parents=True)
    environment = {**os.environ, "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(path),
                   "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD)}
    result = subprocess.run([sys.executable, "-m", "blotra.see", "hr_einvn_2"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and result.stdout == ""
    assert result.stderr == f"see of hr_einvn_2: {path}: 8 devices, the circuit of hr_einvn_2 has 10 fingers\n"


def test_failing_ngspice_run_fails(tmp_path):
    deck = "* broken\nX1 n 0 nothing_of_the_kind\nR1 n 0 1\n.control\ntran 1p 1n\nquit\n.endc\n.end\n"
    with pytest.raises(SeeError, match="ngspice failed"):
        see.simulate(deck, "broken", tmp_path)


# SEARCH
def bisection(critical_fc, steps=see.STEPS):
    trials = [(see.HIGHEST_FC, True, True), (see.LOWEST_FC, False, False)]
    lower, upper = see.LOWEST_FC, see.HIGHEST_FC
    for _ in range(steps):
        charge = math.sqrt(lower * upper)
        upset = charge >= critical_fc
        trials.append((charge, upset, upset))
        lower, upper = (lower, charge) if upset else (charge, upper)
    return trials


def test_bisection_finds_the_critical_charge():
    charge, lost = see.critical(bisection(12.0), "case")
    assert charge == pytest.approx(12.0, rel=0.006)
    assert lost is True


def test_no_upset_at_the_highest_charge_is_above():
    assert see.critical([(see.HIGHEST_FC, False, False)], "case") == (None, None)


def test_critical_charge_just_below_the_highest_is_a_number():
    charge, _ = see.critical(bisection(199.0), "case")
    assert charge == pytest.approx(199.0, rel=0.006)


def test_upset_at_the_lowest_charge_fails():
    trials = bisection(12.0)
    trials[1] = (see.LOWEST_FC, True, True)
    with pytest.raises(SeeError, match="below the search"):
        see.critical(trials, "case")


@pytest.mark.parametrize("cut", [1, 5, 11])
def test_search_cut_short_fails(cut):
    with pytest.raises(SeeError):
        see.critical(bisection(12.0)[:cut], "case")


def test_step_off_the_bisection_fails():
    trials = bisection(12.0)
    trials[5] = (trials[5][0] * 1.01, *trials[5][1:])
    with pytest.raises(SeeError, match="bisection puts"):
        see.critical(trials, "case")


def test_no_trial_fails():
    with pytest.raises(SeeError, match="no trial"):
        see.critical([], "case")


def test_trials_are_read():
    output = "trial 2e-13 1 1\nnoise\ntrial 5E-16 0 0\n"
    assert see.read_trials(output, "case") == [(pytest.approx(200.0), True, True), (pytest.approx(0.5), False, False)]


@pytest.mark.parametrize("line", ["trial 2e-13 1", "trial 2e-13 yes 1", "trial 2e-13 0.5 1", "trial nan 1 1"])
def test_garbled_trial_fails(line):
    with pytest.raises(SeeError, match="cannot read"):
        see.read_trials(line + "\n", "case")


def test_levels_are_read_and_a_missing_one_fails():
    assert see.read_levels("level 0 1.2\nlevel 1 0\n", ["a", "b"], "case") == {"a": 1.2, "b": 0.0}
    with pytest.raises(SeeError, match="levels of 1 nets"):
        see.read_levels("level 0 1.2\n", ["a", "b"], "case")
    with pytest.raises(SeeError, match="cannot read"):
        see.read_levels("level 0 failed\n", ["a", "b"], "case")


# LEAST AND MARGIN
def result(charge, sensitive=True):
    return Result(State((0,), 0, ((0,),)), Group(("n",), 0, "n" if sensitive else None), charge)


@pytest.mark.parametrize("first, second", [(30.0, 12.0), (12.0, 30.0)])
def test_least_picks_the_lesser_in_either_order(first, second):
    assert see.least([result(first), result(second)]).charge_fc == 12.0


def test_least_passes_over_groups_above_and_not_sensitive():
    assert see.least([result(None), result(40.0), result(None, sensitive=False)]).charge_fc == 40.0
    assert see.least([result(None), result(None, sensitive=False)]) is None


def test_least_of_no_sensitive_group_fails():
    with pytest.raises(SeeError, match="no group is sensitive"):
        see.least([result(None, sensitive=False)])


def test_margin_in_both_orders():
    assert see.margin(result(30.0), result(12.0)) == pytest.approx(18.0)
    assert see.margin(result(12.0), result(30.0)) == pytest.approx(-18.0)


def test_margin_with_one_cell_above_keeps_its_sign():
    assert see.margin(None, result(12.0)) > 0
    assert see.margin(result(12.0), None) < 0


def test_margin_with_both_above_fails():
    with pytest.raises(SeeError, match="not decided"):
        see.margin(None, None)


# COMMAND
def held(charge):
    return Result(State((0, 1), 1, ((1, 1), (0, 1))), Group(("ps", "xb"), 0, "ps"), charge, True)


STAND_INS = ("standin/hr_cel2_1.spice", "standin/hr_cel2k_1.spice", "extracted/hr_inv_2.spice")


def signoff_environment(monkeypatch, tmp_path, bench="see_hr_cel2k_1", corner="tt"):
    """The environment of a command bench, with the stand-ins of both C-elements, in a run folder laid out as signoff
    lays it out, STAGE/BENCH/CORNER, so that the store stays inside tmp_path. Returns the run folder."""
    folder = tmp_path / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text("".join((CASES / name).read_text() for name in STAND_INS))
    header = folder / "header.spice"
    header.write_text(f"* {corner}\n.temp 25\n")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", folder),
                        ("SIGNOFF_VDD", VDD), ("SIGNOFF_CORNER", corner)):
        monkeypatch.setenv(name, str(value))
    return folder


def run_command(monkeypatch, tmp_path, capsys, charges):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(see, "study", lambda cell, *_: [held(charges[cell.name])])
    code = see.main(list(charges))
    return code, capsys.readouterr().out


def test_command_prints_the_margin(monkeypatch, tmp_path, capsys):
    code, out = run_command(monkeypatch, tmp_path, capsys, {"hr_cel2k_1": 7.0, "hr_cel2_1": 4.0})
    assert code == 0
    assert out.splitlines() == ["cel2k_least_fC = 7.0000", "cel2_least_fC = 4.0000", "keeper_margin_fC = 3.0000"]


def test_command_prints_no_number_for_a_least_above(monkeypatch, tmp_path, capsys):
    code, out = run_command(monkeypatch, tmp_path, capsys, {"hr_cel2k_1": None, "hr_cel2_1": 4.0})
    assert code == 0
    assert out.splitlines() == ["cel2_least_fC = 4.0000", "keeper_margin_fC = 196.0000"]


def test_command_fails_on_an_undecided_margin(monkeypatch, tmp_path, capsys):
    code, out = run_command(monkeypatch, tmp_path, capsys, {"hr_cel2k_1": None, "hr_cel2_1": None})
    assert code == 1 and out == ""


def test_command_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert see.main(["hr_cel2_1"]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_command_of_one_cell_prints_its_least_and_fails_without_its_netlist(monkeypatch, tmp_path, capsys):
    code, out = run_command(monkeypatch, tmp_path, capsys, {"hr_cel2_1": 4.0})
    assert code == 0 and out == "least_fC = 4.0000\n"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    assert see.main(["hr_cel2_1"]) == 1
    assert "cannot read the netlist" in capsys.readouterr().err


# RECORDS
def test_stopped_run_leaves_no_record_of_an_earlier_run(monkeypatch, tmp_path):
    folder = signoff_environment(monkeypatch, tmp_path)
    for name in ("hr_cel2k_1", "hr_cel2_1"):
        see.record(see.characterise.describe(name), [held(4.0)], folder / f"{name}.json")

    def study(cell, *_):
        if cell.name == "hr_cel2_1":
            raise KeyboardInterrupt
        return [held(7.0)]
    monkeypatch.setattr(see, "study", study)
    with pytest.raises(KeyboardInterrupt):
        see.main(["hr_cel2k_1", "hr_cel2_1"])
    assert json.loads((folder / "hr_cel2k_1.json").read_text())[0]["charge_fc"] == 7.0
    assert not (folder / "hr_cel2_1.json").exists()


def test_record_stopped_while_it_is_written_leaves_no_record(monkeypatch, tmp_path):
    path = tmp_path / "hr_cel2_1.json"
    write_text = pathlib.Path.write_text

    def stopped(self, text, *arguments, **keywords):
        write_text(self, text[:len(text) // 2])
        raise KeyboardInterrupt
    monkeypatch.setattr(pathlib.Path, "write_text", stopped)
    with pytest.raises(KeyboardInterrupt):
        see.record(see.characterise.describe("hr_cel2_1"), [held(4.0)], path)
    monkeypatch.undo()
    assert not path.exists()
    see.record(see.characterise.describe("hr_cel2_1"), [held(4.0)], path)
    assert json.loads(path.read_text())[0]["charge_fc"] == 4.0


@pytest.mark.parametrize("blocked, message", [("hr_cel2_1.json", "cannot remove {} of an earlier run"),
                                              ("hr_cel2_1.json.part", "cannot write {}")])
def test_record_that_cannot_be_removed_or_written_fails_in_one_line(monkeypatch, tmp_path, capsys, blocked, message):
    # A folder at the path stops the removal and the write for root as well.
    folder = signoff_environment(monkeypatch, tmp_path)
    (folder / blocked).mkdir()
    monkeypatch.setattr(see, "study", lambda cell, *_: [held(4.0)])
    assert see.main(["hr_cel2_1"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("see of hr_cel2_1: " + message.format(folder / "hr_cel2_1.json"))
    assert len(captured.err.splitlines()) == 1


# PAIR RULE
def test_pair_just_below_the_share_of_the_linear_charge_is_co_sensitized():
    # Singles of 10 and 40 fC add linearly at 8 fC, and the rule lists the pair below 5.6 fC.
    assert see.linear(10.0, 40.0) == pytest.approx(8.0)
    assert see.co_sensitized(5.59, 10.0, 40.0)
    assert not see.co_sensitized(5.61, 10.0, 40.0)


@pytest.mark.parametrize("first, second", [(10.0, 40.0), (40.0, 10.0)])
def test_pair_rule_in_both_orders_of_unequal_singles(first, second):
    assert see.co_sensitized(5.59, first, second)
    assert not see.co_sensitized(5.61, first, second)


@pytest.mark.parametrize("first, second", [(None, 50.0), (50.0, None)])
def test_single_above_the_search_counts_as_the_highest_charge(first, second):
    # 50 and 200 fC add linearly at 40 fC, and the rule lists the pair below 28 fC.
    assert see.co_sensitized(27.9, first, second)
    assert not see.co_sensitized(28.1, first, second)


def test_pair_that_upsets_where_neither_single_does_is_co_sensitized():
    # The linear charge is 100 fC; the first clause lists the pair well above 0.7 of it.
    assert see.co_sensitized(150.0, None, None)
    assert see.co_sensitized(199.0, None, None)


def test_pair_above_the_search_is_never_co_sensitized():
    assert not see.co_sensitized(None, None, None)
    assert not see.co_sensitized(None, 5.0, 6.0)


@pytest.mark.parametrize("garbled", [0.0, -3.0, float("nan"), 250.0, "12"])
def test_charge_outside_the_search_fails_the_rule(garbled):
    with pytest.raises(SeeError, match="not within the search"):
        see.co_sensitized(5.0, garbled, 10.0)
    with pytest.raises(SeeError, match="not within the search"):
        see.co_sensitized(garbled, 10.0, 10.0)


def test_pair_deck_strikes_both_groups_with_one_charge():
    first, second = Group(("A",), 1, "A"), Group(("Y",), 0, "Y")
    cell, inverter, driver, header, netlists, vdd = bench_of_inverter()
    deck = see.strike_deck(cell, inverter, driver, header, netlists, vdd, State((1,), 0, ((1,),)), (first, second))
    assert "ISTRIKE a 0 EXP" in deck and "ISTRIKE2 0 y EXP" in deck
    # One trial at each end of the search and one inside the bisection loop
    assert deck.count("alter @istrike[exp] = [ 0 $&peak") == deck.count("alter @istrike2[exp] = [ 0 $&peak") == 3


def test_pair_study_strikes_every_two_sensitive_groups_of_a_state(monkeypatch, tmp_path):
    cell, inverter, driver, header, netlists, vdd = bench_of_inverter()
    low, high = State((0,), 1, ((0,),)), State((1,), 0, ((1,),))
    results = [Result(low, Group(("A",), 0, "A"), None), Result(low, Group(("Y",), 1, "Y"), 30.0),
               Result(low, Group(("N",), 1, None)), Result(high, Group(("A",), 1, "A"), None),
               Result(high, Group(("Y",), 0, "Y"), 20.0)]
    # 30 and 200 fC add linearly at 26.09 fC, 20 and 200 at 18.18 fC, so the thresholds are 18.26 and 12.73 fC.
    thresholds = [0.7 * 30 * 200 / 230, 0.7 * 20 * 200 / 220]
    runs = {"hr_inv_2_state0_pair0_1": f"trial {thresholds[0]}e-15 0 0",
            "hr_inv_2_state1_pair0_1": "\n".join([f"trial {thresholds[1]}e-15 1 1", "trial 5e-16 0 0"] +
                                                   [f"trial {c}e-15 {int(c >= 10.0)} 1"
                                                    for c in bisection_steps(10.0, thresholds[1])])}
    decks = {}

    def simulate(deck, name, folder):
        decks[name] = deck
        return runs[name]
    monkeypatch.setattr(see, "simulate", simulate)
    pairs = see.pair_study(cell, {"hr_inv_2": inverter}, header, netlists, vdd, tmp_path, results)
    assert list(decks) == list(runs)
    assert f"let charge = {thresholds[0]:.10g}e-15" in decks["hr_inv_2_state0_pair0_1"]
    assert [pair.threshold_fc for pair in pairs] == pytest.approx(thresholds)
    assert pairs[0].charge_fc is None and not pairs[0].co_sensitized and pairs[0].trials == 1
    assert pairs[1].charge_fc == pytest.approx(10.0, rel=0.01) and pairs[1].co_sensitized and pairs[1].trials == 12


def bisection_steps(charge, highest=see.HIGHEST_FC):
    lower, upper, steps = see.LOWEST_FC, highest, []
    for _ in range(see.STEPS):
        step = math.sqrt(lower * upper)
        steps.append(step)
        if step >= charge:
            upper = step
        else:
            lower = step
    return steps


def test_pair_with_a_threshold_below_the_search_fails(tmp_path):
    cell, inverter, driver, header, netlists, vdd = bench_of_inverter()
    state = State((0,), 1, ((0,),))
    results = [Result(state, Group(("A",), 0, "A"), 0.6), Result(state, Group(("Y",), 1, "Y"), 0.6)]
    with pytest.raises(SeeError, match="below the search"):
        see.pair_study(cell, {"hr_inv_2": inverter}, header, netlists, vdd, tmp_path, results)


def test_pair_of_a_state_the_cell_does_not_have_fails(tmp_path):
    cell, inverter, driver, header, netlists, vdd = bench_of_inverter()
    stray = Result(State((0,), 0, ((0,),)), Group(("Y",), 0, "Y"), 3.0)
    with pytest.raises(SeeError, match="not a state of the cell"):
        see.pair_study(cell, {"hr_inv_2": inverter}, header, netlists, vdd, tmp_path, [stray])


# STRIKE TIMES
def celement():
    """hr_cel2_1's devices as its circuit file names them, with its inner nets."""
    devices = [Device("X0", "p", "ps", "B", "VDD"), Device("X1", "n", "ns", "B", "VSS"), Device("X2", "p", "xb", "A", "ps"),
               Device("X3", "p", "X", "xb", "VDD"), Device("X4", "n", "X", "xb", "VSS"), Device("X5", "n", "xb", "A", "ns")]
    return Circuit("hr_cel2_1", ["A", "B", "X", "VDD", "VSS"], devices, {"A", "B", "X", "ns", "ps", "xb"})


def bench_of_celement():
    cell = see.characterise.describe("hr_cel2_1")
    inverter = bench_of_inverter()[1]
    return cell, celement(), inverter, [".temp 125"], ["cells.spice"], VDD


# A=1 B=0 with X low, reached from A=B=0, so that the last edge is at 1 ns.
FLOATING = State((1, 0), 0, ((0, 0), (1, 0)))
XB = Group(("ns", "xb"), 1, "ns")


def start_of(bench, **changed):
    cell, dut, driver = bench[:3]
    voltages = {node: 0.0 for node in see.bench_nodes(cell, dut, driver)} | {"a": VDD, "xdut.xb": 1.26, "xdut.ns": 1.01}
    return see.Start(voltages | changed, False)


def test_holding_and_three_state_cells_are_struck_early_and_late():
    assert see.strike_times(see.characterise.describe("hr_cel2_1")) == (see.EARLY, see.LATE)
    assert see.strike_times(see.characterise.describe("hr_cel2k_1")) == (see.EARLY, see.LATE)
    assert see.strike_times(see.characterise.describe("hr_einvn_2")) == (see.EARLY, see.LATE)
    assert see.strike_times(see.characterise.describe("hr_inv_2")) == (see.EARLY,)


def test_late_strike_ends_the_droop_bench_s_hold():
    assert see.HOLD_NS == see.keeper.HOLD_NS == 1000.0
    assert see.hold_time(FLOATING) == 1001.0
    assert see.hold_time(State((1, 1), 1, ((1, 1),))) == 1000.0


def test_hold_deck_runs_the_walk_and_the_hold_to_the_lead_at_the_droop_step():
    bench = bench_of_celement()
    deck, nodes = see.hold_deck(*bench, FLOATING)
    assert "VIN_A drive_a 0 PWL(0 1.2 1n 1.2 1.02n 0)" in deck
    assert f"tran 1p 1000n 0 {see.keeper.STEP_NS:g}n" in deck
    assert ".temp 125" in deck
    assert nodes[:7] == ["a", "b", "x", "load1", "load2", "load3", "load4"]
    assert {"xdut.ns", "xdut.ps", "xdut.xb"} <= set(nodes)
    for k, node in enumerate(nodes):
        assert f"meas tran level{k} FIND v({node}) AT=1000n" in deck


def test_early_deck_strikes_two_vectors_after_the_last_edge():
    deck = see.strike_deck(*bench_of_celement(), FLOATING, XB)
    assert "ISTRIKE xdut.ns 0 EXP(0 0 3n 5e-12 3n 1e-10)" in deck
    assert "tran 1p 8n 0 0.01n" in deck
    assert ".ic" not in deck


def test_late_deck_starts_from_the_held_levels_and_strikes_after_the_lead():
    bench = bench_of_celement()
    deck = see.strike_deck(*bench, FLOATING, XB, start=start_of(bench))
    assert deck.startswith("* single-event bench of hr_cel2_1, A=1 B=0 X=0, struck 1000 ns after the last edge\n")
    assert "VIN_A drive_a 0 0\n" in deck and "VIN_B drive_b 0 1.2\n" in deck and "PWL(0 1.2" not in deck
    assert ".ic v(xdut.xb)=1.26\n" in deck and ".ic v(a)=1.2\n" in deck
    assert "ISTRIKE xdut.ns 0 EXP(0 0 1n 5e-12 1n 1e-10)" in deck
    assert "tran 1p 6n 0 0.01n" in deck
    assert "meas tran vmax MAX v(x) from=1n to=6n" in deck


def test_late_deck_without_the_level_of_a_net_fails():
    bench = bench_of_celement()
    start = start_of(bench)
    del start.voltages["xdut.ps"]
    with pytest.raises(SeeError, match="no level for xdut.ps"):
        see.strike_deck(*bench, FLOATING, XB, start=start)


def levels_output(nodes, output, level=0.0):
    return "".join(f"level {k} {output if node == 'x' else level}\n" for k, node in enumerate(nodes))


@pytest.mark.parametrize("state, output, leaked", [
    (FLOATING, 0.59, False), (FLOATING, 0.61, True),
    (State((0, 1), 1, ((1, 1), (0, 1))), 0.61, False), (State((0, 1), 1, ((1, 1), (0, 1))), 0.59, True)])
def test_state_has_leaked_when_its_output_is_past_half_of_vdd(monkeypatch, tmp_path, state, output, leaked):
    bench = bench_of_celement()
    nodes = see.bench_nodes(*bench[:3])
    monkeypatch.setattr(see, "simulate", lambda deck, name, folder: levels_output(nodes, output))
    start = see.hold(*bench, state, "hold", tmp_path)
    assert start.leaked is leaked
    assert start.voltages["x"] == output and set(start.voltages) == set(nodes)


@pytest.mark.parametrize("output", ["level 0 1.2\n", "level 0 1.2\nlevel 1 failed\n"])
def test_hold_with_a_missing_or_garbled_level_fails(monkeypatch, tmp_path, output):
    monkeypatch.setattr(see, "simulate", lambda deck, name, folder: output)
    with pytest.raises(SeeError):
        see.hold(*bench_of_celement(), FLOATING, "hold", tmp_path)


def test_late_search_of_a_leaked_state_needs_no_charge_and_no_run(monkeypatch, tmp_path):
    def simulate(deck, name, folder):
        raise AssertionError("the search ran")
    monkeypatch.setattr(see, "simulate", simulate)
    bench = bench_of_celement()
    found = see.search(*bench, FLOATING, XB, "late", tmp_path, start=see.Start(start_of(bench).voltages, True))
    assert (found.charge_fc, found.lost, found.trials, found.time, found.leaked) == (see.BELOW_FC, True, 0, see.LATE, True)


def test_late_search_that_the_lowest_charge_upsets_is_below_the_search(monkeypatch, tmp_path):
    monkeypatch.setattr(see, "simulate", lambda deck, name, folder: "trial 2e-13 1 1\ntrial 5e-16 1 0\n")
    bench = bench_of_celement()
    found = see.search(*bench, FLOATING, XB, "late", tmp_path, start=start_of(bench))
    assert (found.charge_fc, found.lost, found.trials, found.time) == (see.BELOW_FC, False, 2, see.LATE)
    with pytest.raises(SeeError, match="below the search"):
        see.search(*bench, FLOATING, XB, "early", tmp_path)


def test_trials_after_an_upset_at_the_lowest_charge_fail():
    trials = [(see.HIGHEST_FC, True, True), (see.LOWEST_FC, True, True), (10.0, True, True)]
    with pytest.raises(SeeError, match="1 trials after an upset"):
        see.critical(trials, "case", below=True)
    assert see.critical(trials[:2], "case", below=True) == (see.BELOW_FC, True)


# LESSER OF THE STRIKE TIMES
def struck(charge, time):
    return Result(FLOATING, XB, charge, charge is not None, 12, time)


@pytest.mark.parametrize("early, late, chosen", [
    (4.29, 3.86, see.LATE), (3.86, 4.29, see.EARLY), (4.29, 4.29, see.EARLY), (None, 58.7, see.LATE),
    (58.7, None, see.EARLY), (None, None, see.EARLY), (4.29, see.BELOW_FC, see.LATE), (see.BELOW_FC, 0.51, see.EARLY)])
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_lesser_of_the_strike_times_in_either_order(early, late, chosen, order):
    given = [struck(early, see.EARLY), struck(late, see.LATE)]
    found = see.lesser([given[k] for k in order])
    assert found.time == chosen
    assert found.charge_fc == (early if chosen == see.EARLY else late)
    assert [each.time for each in found.times] == [see.EARLY, see.LATE]
    assert [each.charge_fc for each in found.times] == [early, late]


@pytest.mark.parametrize("garbled", [float("nan"), -1.0, 0.3, 250.0, "4.29", True])
def test_lesser_of_a_garbled_charge_fails(garbled):
    with pytest.raises(SeeError, match="not one that the search gives"):
        see.lesser([struck(4.29, see.EARLY), struck(garbled, see.LATE)])


@pytest.mark.parametrize("times, message", [
    ((see.EARLY, None), "struck at None"), ((see.EARLY, "noon"), "struck at 'noon'"),
    ((see.LATE, see.LATE), "two results of one strike time")])
def test_lesser_of_a_missing_or_doubled_time_fails(times, message):
    with pytest.raises(SeeError, match=message):
        see.lesser([struck(4.29, times[0]), struck(3.86, times[1])])


def test_lesser_of_nothing_or_of_two_groups_fails():
    with pytest.raises(SeeError, match="no strike time"):
        see.lesser([])
    other = Result(FLOATING, Group(("X",), 0, "X"), 58.7, False, 12, see.LATE)
    with pytest.raises(SeeError, match="different groups"):
        see.lesser([struck(4.29, see.EARLY), other])


def study_of(monkeypatch, tmp_path, cell_name, charges):
    """The study of a cell with its runs replaced: each search gives charges[time][members]."""
    bench = bench_of_celement() if cell_name == "hr_cel2_1" else bench_of_inverter()
    cell, dut, driver = bench[:3]
    searched = []

    def levels(cell, dut, driver, header, netlists, vdd, state, name, folder):
        return {net: (VDD if net in ("xb", "ns", "A") else 0.0) for net in dut.nets}

    def hold(cell, dut, driver, header, netlists, vdd, state, name, folder):
        searched.append(name)
        return see.Start({}, False)

    def search(cell, dut, driver, header, netlists, vdd, state, group, name, folder, steps, step_ns, start=None):
        time = see.EARLY if start is None else see.LATE
        searched.append(name)
        return Result(state, group, charges[time].get(group.members), False, 12, time, start=start)
    monkeypatch.setattr(see, "levels", levels)
    monkeypatch.setattr(see, "hold", hold)
    monkeypatch.setattr(see, "search", search)
    circuits = {cell.name.lower(): dut, "hr_inv_2": driver}
    return see.study(cell, circuits, bench[3], bench[4], VDD, tmp_path), searched


def test_study_of_a_holding_cell_strikes_each_group_early_and_late(monkeypatch, tmp_path):
    charges = {see.EARLY: {("ns", "xb"): 4.29, ("X",): 58.7}, see.LATE: {("ns", "xb"): 3.86, ("X",): 61.0}}
    results, searched = study_of(monkeypatch, tmp_path, "hr_cel2_1", charges)
    assert "hr_cel2_1_state0_hold" in searched
    assert "hr_cel2_1_state0_group0" in searched and "hr_cel2_1_state0_group0_late" in searched
    found = {result.group.members: result for result in results if result.state == results[0].state}
    assert (found[("ns", "xb")].charge_fc, found[("ns", "xb")].time) == (3.86, see.LATE)
    assert (found[("X",)].charge_fc, found[("X",)].time) == (58.7, see.EARLY)
    assert all(len(result.times) == 2 for result in results if result.sensitive)


def test_study_of_a_logic_cell_strikes_each_group_once(monkeypatch, tmp_path):
    results, searched = study_of(monkeypatch, tmp_path, "hr_inv_2", {see.EARLY: {("A",): 70.0, ("Y",): 30.0}})
    assert searched and not any(name.endswith(("_late", "_hold")) for name in searched)
    assert all(result.time == see.EARLY and len(result.times) == 1 for result in results if result.sensitive)


def test_record_gives_both_strike_times_and_the_one_that_set_the_charge(tmp_path):
    chosen = see.lesser([struck(4.29, see.EARLY), struck(3.86, see.LATE)])
    path = tmp_path / "record.json"
    see.record(see.characterise.describe("hr_cel2_1"), [chosen, Result(FLOATING, Group(("ps",), 1, None))], path)
    rows = json.loads(path.read_text())
    assert rows[0]["charge_fc"] == 3.86 and rows[0]["time"] == see.LATE
    assert rows[0]["times"] == {see.EARLY: {"charge_fc": 4.29, "lost": True, "leaked": False},
                                see.LATE: {"charge_fc": 3.86, "lost": True, "leaked": False}}
    assert rows[1]["time"] is None and rows[1]["times"] == {}


def test_margin_against_a_least_below_the_search_keeps_its_sign():
    below = Result(FLOATING, XB, see.BELOW_FC, True, 0, see.LATE)
    assert see.margin(result(5.8), below) == pytest.approx(5.3)
    assert see.margin(below, result(3.4)) == pytest.approx(-2.9)
    with pytest.raises(SeeError, match="not decided"):
        see.margin(below, below)


# PAIRS AT BOTH STRIKE TIMES
def test_pair_study_of_a_holding_cell_strikes_each_pair_at_each_time(monkeypatch, tmp_path):
    bench = bench_of_celement()
    cell, dut, driver = bench[:3]
    start = start_of(bench)
    groups = [Group(("A",), 1, "A"), XB, Group(("X",), 0, "X")]
    charges = {see.EARLY: (None, 4.29, 58.7), see.LATE: (None, see.BELOW_FC, 61.0)}
    results = []
    for k, group in enumerate(groups):
        early = Result(FLOATING, group, charges[see.EARLY][k], False, 12, see.EARLY)
        late = Result(FLOATING, group, charges[see.LATE][k], False, 12, see.LATE, start=start)
        results.append(see.lesser([early, late]))
    decks = {}

    def simulate(deck, name, folder):
        # Each pair is struck at its threshold only, and does not upset there.
        decks[name] = deck
        charge = next(line for line in deck.splitlines() if line.startswith("let charge = ")).split()[-1]
        return f"trial {charge} 0 0\n"
    monkeypatch.setattr(see, "simulate", simulate)
    pairs = see.pair_study(cell, {"hr_cel2_1": dut, "hr_inv_2": driver}, *bench[3:], tmp_path, results)
    assert [(pair.time, pair.first.group.members, pair.second.group.members) for pair in pairs] == [
        (see.EARLY, ("A",), ("ns", "xb")), (see.EARLY, ("A",), ("X",)), (see.EARLY, ("ns", "xb"), ("X",)),
        (see.LATE, ("A",), ("ns", "xb")), (see.LATE, ("A",), ("X",)), (see.LATE, ("ns", "xb"), ("X",))]
    # A=1 B=0 X=0 is the fourth state of the walk.
    assert sorted(decks) == ["hr_cel2_1_state3_pair0_1", "hr_cel2_1_state3_pair0_2", "hr_cel2_1_state3_pair0_2_late",
                             "hr_cel2_1_state3_pair1_2"]
    late = decks["hr_cel2_1_state3_pair0_2_late"]
    assert ".ic v(xdut.xb)=1.26" in late and "EXP(0 0 1n" in late
    assert f"let charge = {see.threshold(None, 61.0):.10g}e-15" in late
    skipped = [pair for pair in pairs if pair.time == see.LATE and pair.below]
    assert len(skipped) == 2 and all(pair.trials == 0 and not pair.co_sensitized and pair.threshold_fc is None
                                     for pair in skipped)


def test_pair_study_of_a_holding_cell_without_its_late_results_fails(tmp_path):
    bench = bench_of_celement()
    cell, dut, driver = bench[:3]
    results = [Result(FLOATING, XB, 4.29, True, 12, see.EARLY), Result(FLOATING, Group(("X",), 0, "X"), 58.7, False, 12,
                                                                        see.EARLY)]
    with pytest.raises(SeeError, match="no result of the late strike"):
        see.pair_study(cell, {"hr_cel2_1": dut, "hr_inv_2": driver}, *bench[3:], tmp_path, results)


def test_pair_of_two_strike_times_or_a_late_pair_without_its_start_fails(tmp_path):
    bench = bench_of_celement()
    early = Result(FLOATING, XB, 4.29, True, 12, see.EARLY)
    late = Result(FLOATING, Group(("X",), 0, "X"), 58.7, False, 12, see.LATE)
    with pytest.raises(SeeError, match="different strike times"):
        see.pair_search(*bench, early, late, "pair", tmp_path)
    with pytest.raises(SeeError, match="no common start"):
        see.pair_search(*bench, dataclasses.replace(early, time=see.LATE), late, "pair", tmp_path)


def test_late_pair_that_the_lowest_charge_upsets_is_co_sensitized():
    first, second = struck(4.29, see.LATE), struck(58.7, see.LATE)
    assert see.Pair(FLOATING, first, second, see.BELOW_FC, True, 2, see.LATE).co_sensitized
    assert not see.Pair(FLOATING, first, second, None, None, 1, see.LATE).co_sensitized


def test_command_names_the_strike_time_that_set_the_least(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path)
    chosen = see.lesser([struck(4.29, see.EARLY), struck(see.BELOW_FC, see.LATE)])
    monkeypatch.setattr(see, "study", lambda cell, *_: [chosen])
    assert see.main(["hr_cel2_1"]) == 0
    captured = capsys.readouterr()
    assert captured.out == "least_fC = 0.0000\n"
    assert "least below 0.5 fC, ns xb at A=1 B=0 X=0, struck 1000 ns after the last edge" in captured.err


@pytest.mark.parametrize("output, level, expected", [
    (1.2, 1, True), (1.08, 1, True), (1.07, 1, False), (1.324, 1, True), (2.41, 1, False),
    (0.0, 0, True), (0.12, 0, True), (0.13, 0, False), (-0.124, 0, True), (-1.21, 0, False),
    (0.0, 1, False), (1.2, 0, False)])
def test_a_state_is_reached_at_its_rail_or_past_it(output, level, expected):
    # A kick past the rail toward the level held counts, a tenth of VDD short of it does not.
    assert see.reached(output, level, 1.2) is expected

