import copy
import dataclasses
import json
import os
import pathlib
import shutil
import signal
import subprocess
import sys
import time

import klayout.db
import pytest

from blotra import characterise as char
from blotra import compare, keeper, kit, see

from conftest import ROOT, ended, started_pool, survivors


def group(state, output, members, level, struck, charge):
    inputs = {word.split("=")[0]: int(word.split("=")[1]) for word in state.split()[:-1]}
    return {"state": state, "inputs": inputs, "output": output, "members": members, "level": level, "struck": struck,
            "charge_fc": charge, "lost": None if charge is None else False}


def point(rise, fall):
    return {"rise": [rise, 0.02, 0.001], "fall": [fall, 0.02, 0.001], "leak": 1e-9}


def record(name, rows, droop=None, pairs=(), kind="logic", cells=None):
    return {"name": name, "beside": None, "kind": kind, "function": {"Y": "!A"}, "floating": None, "cells": cells,
            "area_um2": 12.096, "area_source": "GDS boundary", "energy_fj": 11.6, "slew_ps": 40.0, "load_ff": 12.0,
            "point": "1,1", "droop": droop, "see": rows, "pairs": list(pairs)}


def pair(first, second, distance, listed=True, where="the cell's layout"):
    return {"state": "A=1 B=1 X=1", "first": {"members": first, "level": 1}, "second": {"members": second, "level": 1},
            "charge_fc": 76.0 if listed else None, "threshold_fc": 200.0, "co_sensitized": listed,
            **({"distance_um": distance, "where": where} if listed else {})}


def delays(name, rise=0.030, fall=0.025):
    return {name: {"arcs": {f"{name}_A_Y": {"related": "A", "pin": "Y", "sense": "negative_unate", "when": "",
                                             "points": {"1,1": point(rise, fall)}}}}}


ROWS = [group("A=0 Y=1", 1, ["A"], 0, "A", None),
        group("A=0 Y=1", 1, ["Y"], 1, "Y", 30.0),
        group("A=1 Y=0", 0, ["A"], 1, "A", 90.0),
        group("A=1 Y=0", 0, ["Y"], 0, "Y", 20.0)]


# LEAST CHARGE
@pytest.mark.parametrize("first, second", [(5.0, 7.0), (7.0, 5.0)])
def test_least_picks_the_lower_charge_in_either_order(first, second):
    rows = [group("A=1 B=0 X=0", 0, ["ns", "xb"], 1, "ns", first),
            group("A=0 B=1 X=0", 0, ["ps", "xb"], 1, "xb", second)]
    charge, row = compare.least(rows, lambda entry: True)
    assert charge == 5.0
    assert row["charge_fc"] == 5.0


@pytest.mark.parametrize("order", [1, -1])
def test_least_counts_a_number_below_a_group_above_the_highest(order):
    rows = [group("A=0 Y=1", 1, ["A"], 0, "A", None), group("A=0 Y=1", 1, ["Y"], 1, "Y", 199.0)][::order]
    assert compare.least(rows, lambda entry: True)[0] == 199.0


def test_least_of_groups_that_all_withstand_the_highest_is_above_it():
    rows = [group("A=0 Y=1", 1, ["A"], 0, "A", None)]
    assert compare.charge_text(compare.least(rows, lambda entry: True)) == "above 200"


def test_least_of_no_sensitive_group_is_not_sensitive():
    rows = [group("A=0 Y=1", 1, ["ns"], 0, None, None)]
    assert compare.charge_text(compare.least(rows, lambda entry: True)) == "not sensitive"


def test_summary_gives_the_least_of_each_output_level():
    found = compare.row("hr_inv_2", record("hr_inv_2", ROWS), delays("hr_inv_2"), "1,1")
    assert found["least_0"][0] == 20.0
    assert found["least_1"][0] == 30.0


def test_each_node_gives_its_least_at_each_level():
    rows = ROWS + [group("A=1 Y=0", 0, ["Y"], 0, "Y", 25.0), group("A=0 Y=1", 1, ["n1"], 1, None, None)]
    nodes = compare.node_rows(rows)
    assert nodes["Y"][1][0] == 30.0 and nodes["Y"][0][0] == 20.0
    assert nodes["A"][1][0] == 90.0 and nodes["A"][0] == (None, None)
    assert nodes["n1"][1] is None and nodes["n1"][0] == "never"


# DELAY
@pytest.mark.parametrize("rise, fall, edge", [(0.030, 0.025, "rise"), (0.025, 0.030, "fall")])
def test_delay_is_the_slower_edge_in_either_order(rise, fall, edge):
    delay, arc = compare.slowest("hr_inv_2", delays("hr_inv_2", rise, fall)["hr_inv_2"], "1,1")
    assert delay == pytest.approx(30.0)
    assert arc == f"A to Y {edge}"


@pytest.mark.parametrize("order", [1, -1])
def test_delay_is_the_slowest_arc_in_either_order(order):
    figures = {"arcs": {}}
    for tag, delay in (("A_X_B1_rise", 0.05), ("B_X_A1_rise", 0.06))[::order]:
        figures["arcs"][tag] = {"related": tag[0], "pin": "X", "when": tag[4], "edge": "rise",
                                "points": {"1,1": {"rise": [delay, 0.02, 0.001]}}}
    delay, arc = compare.slowest("cel", figures, "1,1")
    assert delay == pytest.approx(60.0)
    assert arc == "B to X rise when A"


def test_delay_leaves_out_enable_and_disable_arcs():
    figures = delays("hr_einvn_2")["hr_einvn_2"]
    figures["arcs"]["enable"] = {"related": "TE_B", "pin": "Y", "when": "A", "timing": "three_state_enable",
                                 "edge": "rise", "points": {"1,1": {"rise": [0.5, 0.02, 0.001]}}}
    assert compare.slowest("hr_einvn_2", figures, "1,1")[0] == pytest.approx(30.0)


# MISSING AND GARBLED FIGURES
def test_a_missing_record_file_fails(tmp_path):
    (tmp_path / "hr_inv_2.json").write_text(json.dumps(record("hr_inv_2", ROWS)))
    with pytest.raises(compare.CompareError, match="no record of hr_buf_4"):
        compare.read_records(tmp_path, ["hr_inv_2", "hr_buf_4"])


def test_a_garbled_record_file_fails(tmp_path):
    (tmp_path / "hr_inv_2.json").write_text('{"area_um2": 12.0,')
    with pytest.raises(compare.CompareError, match="cannot read"):
        compare.read_records(tmp_path, ["hr_inv_2"])


def test_a_missing_delay_of_a_cell_fails():
    with pytest.raises(compare.CompareError, match="no sg13g2_inv_2"):
        compare.document({"sg13g2_inv_2": record("sg13g2_inv_2", ROWS)}, delays("hr_inv_2"), "abc1234", 10, 3)


@pytest.mark.parametrize("key", ["area_um2", "energy_fj", "see", "point"])
def test_a_missing_figure_of_a_cell_fails(key):
    broken = record("hr_inv_2", ROWS)
    del broken[key]
    with pytest.raises(compare.CompareError, match=f"no {key}"):
        compare.document({"hr_inv_2": broken}, delays("hr_inv_2"), "abc1234", 10, 3)


def test_a_missing_grid_point_fails():
    with pytest.raises(compare.CompareError, match="no 2,2"):
        compare.row("hr_inv_2", record("hr_inv_2", ROWS), delays("hr_inv_2"), "2,2")


@pytest.mark.parametrize("key, value", [("area_um2", "12.1"), ("energy_fj", float("nan")), ("energy_fj", None),
                                        ("area_um2", True)])
def test_a_garbled_figure_fails(key, value):
    broken = record("hr_inv_2", ROWS)
    broken[key] = value
    with pytest.raises(compare.CompareError, match="not a number"):
        compare.document({"hr_inv_2": broken}, delays("hr_inv_2"), "abc1234", 10, 3)


def test_a_garbled_critical_charge_fails():
    rows = copy.deepcopy(ROWS)
    rows[1]["charge_fc"] = "30"
    with pytest.raises(compare.CompareError, match="not a number"):
        compare.row("hr_inv_2", record("hr_inv_2", rows), delays("hr_inv_2"), "1,1")


def test_a_garbled_delay_fails():
    figures = delays("hr_inv_2")
    figures["hr_inv_2"]["arcs"]["hr_inv_2_A_Y"]["points"]["1,1"]["rise"][0] = "fast"
    with pytest.raises(compare.CompareError, match="not a number"):
        compare.row("hr_inv_2", record("hr_inv_2", ROWS), figures, "1,1")


def test_a_droop_without_a_level_fails():
    with pytest.raises(compare.CompareError, match="no low_pct"):
        compare.row("hr_cel2_1", record("hr_cel2_1", ROWS, {"high_pct": 4.7}), delays("hr_cel2_1"), "1,1")


def test_the_document_names_its_generator_and_commit_first():
    text = compare.document({"hr_inv_2": record("hr_inv_2", ROWS)}, delays("hr_inv_2"), "abc1234", 10, 3)
    assert text.splitlines()[0] == "<!-- Generated by blotra.compare on commit abc1234; do not edit. -->"
    assert "| hr_inv_2 | 12.10 | 11.60 | 30.0 (A to Y rise) | 20.00 (Y, A=1 Y=0) | 30.00 (Y, A=0 Y=1) " \
           "| no floating node | 0 | no pair |" in text


# PAIRS
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_spacing_picks_the_nearer_pair_in_either_order(order):
    pairs = [pair(["A"], ["B"], 3.82), pair(["X"], ["xb"], 1.25)]
    found = compare.row("hr_cel2_1", record("hr_cel2_1", ROWS, pairs=[pairs[k] for k in order]),
                        delays("hr_cel2_1"), "1,1")
    assert compare.spacing_text(found) == "1.250 (X with xb, the cell's layout)"


def test_pairs_that_are_not_listed_are_left_out_and_placement_has_no_distance():
    pairs = [pair(["A"], ["X"], None, listed=False), pair(["A"], ["TE_B"], None, where="a driver of an input, set by placement")]
    found = compare.row("hr_einvn_2", record("hr_einvn_2", ROWS, pairs=pairs), delays("hr_einvn_2"), "1,1")
    assert len(found["pairs"]) == 1 and compare.spacing_text(found) == "set by placement"


@pytest.mark.parametrize("broken, message", [({"distance_um": "1.2"}, "not a number"), ({"where": None}, None)])
def test_a_garbled_or_missing_pair_distance_fails(broken, message):
    listed = pair(["A"], ["B"], 3.82)
    if message:
        listed.update(broken)
    else:
        del listed["where"]
    with pytest.raises(compare.CompareError, match=message or "no where"):
        compare.row("hr_cel2_1", record("hr_cel2_1", ROWS, pairs=[listed]), delays("hr_cel2_1"), "1,1")


def test_a_record_without_its_pairs_fails():
    broken = record("hr_inv_2", ROWS)
    del broken["pairs"]
    with pytest.raises(compare.CompareError, match="no pairs"):
        compare.row("hr_inv_2", broken, delays("hr_inv_2"), "1,1")


# ENERGY READING
def inverter():
    return char.Cell("inv", ["A"], ["Y"], {"Y": "!A"}, 2, "logic", ["A", "Y", "VDD", "VSS"], "", [])


def test_energy_is_the_charge_less_leakage_per_transition():
    # 20 fC over a 10 ns cycle with 1 uA of leakage in each half: (20 - 10) fC times 1.2 V over two transitions.
    output = "energy -2e-14 -1e-6 -1e-6 0 1.2\n"
    assert compare.read_energy(output, inverter(), 1.2, (0, 5, 10)) == pytest.approx(6.0)


@pytest.mark.parametrize("output", ["", "energy -2e-14 -1e-9 -1e-9 0\n", "energy -2e-14 failed -1e-9 0 1.2\n",
                                    "energy -2e-14 -1e-9 -1e-9 0 1.2\nenergy -2e-14 -1e-9 -1e-9 0 1.2\n"])
def test_a_missing_or_garbled_energy_line_fails(output):
    with pytest.raises(compare.CompareError):
        compare.read_energy(output, inverter(), 1.2, (0, 5, 10))


@pytest.mark.parametrize("high, low", [(0.05, 1.2), (0.0, 1.15)])
def test_an_output_that_does_not_settle_fails(high, low):
    with pytest.raises(compare.CompareError, match="settles"):
        compare.read_energy(f"energy -2e-14 -1e-9 -1e-9 {high} {low}\n", inverter(), 1.2, (0, 5, 10))


def test_inputs_that_do_not_switch_the_output_fail():
    cell = char.Cell("and", ["A", "S"], ["X"], {"X": "A & S"}, 1, "logic", ["A", "S", "X", "VDD", "VSS"], "", [])
    with pytest.raises(compare.CompareError, match="do not switch"):
        compare.stimulus(cell)


def test_held_inputs_that_turn_the_output_off_fail():
    cell = char.Cell("einv", ["A", "TE_B"], ["Z"], {"Z": "!A"}, 2, "tristate", ["A", "TE_B", "Z", "VDD", "VSS"], "",
                     [], three_state={"Z": "!TE_B"})
    with pytest.raises(compare.CompareError, match="off"):
        compare.stimulus(cell)


def test_a_sensitive_group_without_its_search_fails():
    cell = char.Cell("inv", ["A"], ["Y"], {"Y": "!A"}, 2, "logic", ["A", "Y", "VDD", "VSS"], "", [])
    struck = see.Group(("Y",), 1, "Y")
    with pytest.raises(compare.CompareError, match="no search of Y"):
        compare.study_rows(cell, {0: [struck], 1: [see.Group(("Y",), 0, None)]}, {})


# KIT CONFIGURATIONS
def merge(function="B"):
    return char.Cell("kit_three_state_merge", ["A", "B"], ["X"], {"X": function}, 1, "holding",
                     ["A", "B", "X", "VDD", "VSS"], "", [], 22, floating={"M": "A ^ B"})


@pytest.mark.parametrize("function, profile", [("B", compare.MERGE), ("B | (A & IQ)", compare.MERGE),
                                               ("B | (A & IQ)", compare.HOLDER)])
def test_droop_holds_of_a_merge_hold_its_output(function, profile):
    compare.check_droop("kit_three_state_merge", merge(function), profile)


def test_droop_hold_that_moves_the_output_fails():
    # Without the holder, a fall of B from A = B = 1 is driven onto M.
    with pytest.raises(compare.CompareError, match="moving B from A=1 B=1 takes X from 1 to 0, so it is no hold"):
        compare.check_droop("kit_three_state_merge", merge(), compare.HOLDER)


@pytest.mark.parametrize("profile", [None, keeper.CELEMENT])
def test_droop_bench_that_misses_the_floating_node_fails(profile):
    with pytest.raises(compare.CompareError, match="its floating nodes are"):
        compare.check_droop("kit_three_state_merge", merge(), profile)


def test_droop_bench_of_a_configuration_without_a_floating_node_fails():
    cell = dataclasses.replace(merge("(A & B) | (A & IQ) | (B & IQ)"), floating={})
    with pytest.raises(compare.CompareError, match="its floating nodes are none"):
        compare.check_droop("kit_c_element", cell, compare.MERGE)


@pytest.mark.parametrize("droops, toggling", [(["hr_cel2k_1", "hr_einvn_2"], True),
                                               (["hr_cel2k_1", "kit_three_state_merge"], False)])
def test_droop_bench_names_the_toggling_hold_of_a_three_state_cell(droops, toggling):
    text = compare.droop_bench_text(droops)
    assert ("with A toggling at 50 MHz while Z floats" in text) is toggling


def test_droop_hold_from_a_vector_that_sets_nothing_fails():
    profile = dataclasses.replace(compare.MERGE, driven={"low": (1, 0), "high": (0, 0)})
    with pytest.raises(compare.CompareError, match="A=1 B=0 does not set X"):
        compare.check_droop("kit_three_state_merge", merge("B | (A & IQ)"), profile)


def agreeing(first, second):
    """The study rows of a merge at A = B = 1 with strikes on A's and B's groups of the given charges."""
    return [group("A=1 B=1 X=1", 1, ["A"], 1, "A", first), group("A=1 B=1 X=1", 1, ["B"], 1, "B", second),
            group("A=1 B=0 X=1", 1, ["B"], 0, "B", 5.0), group("A=0 B=0 X=0", 0, ["B"], 0, "B", None)]


@pytest.mark.parametrize("first, second", [(None, 80.0), (70.0, None)])
def test_single_driver_takes_only_the_states_where_the_inputs_agree(first, second):
    # The strike on B at A=1 B=0 upsets at 5 fC and is left out, since the copies differ there.
    found = compare.single_driver("kit_three_state_merge", agreeing(first, second), ["A", "B"])
    assert compare.charge_text(found["A"][1], detail=False) == ("above 200" if first is None else f"{first:.2f}")
    assert compare.charge_text(found["B"][1], detail=False) == ("above 200" if second is None else f"{second:.2f}")
    assert compare.charge_text(found["B"][0]) == "above 200"


@pytest.mark.parametrize("order", [1, -1])
def test_single_driver_picks_the_least_of_the_agreeing_states(order):
    rows = [group("A=1 B=1 X=1", 1, ["B"], 1, "B", 80.0), group("A=1 B=1 X=1", 1, ["B", "n1"], 1, "B", 60.0)][::order]
    assert compare.single_driver("cel", rows, ["B"])["B"][1][0] == 60.0


def test_single_driver_without_the_inputs_of_a_group_fails():
    rows = agreeing(None, 80.0)
    del rows[1]["inputs"]
    with pytest.raises(compare.CompareError, match="no inputs"):
        compare.single_driver("kit_three_state_merge", rows, ["A", "B"])


def test_document_lists_configurations_and_the_single_driver_strike():
    records = {"hr_cel2_1": record("hr_cel2_1", agreeing(None, None), kind="holding"),
               "kit_three_state_merge": {**record("kit_three_state_merge", agreeing(None, 80.0), kind="holding",
                                                  cells=["sg13g2_xor2_1", "sg13g2_einvn_2", "sg13g2_inv_1"]),
                                         "beside": "hr_cel2_1", "function": {"X": "B"}, "floating": {"M": "A ^ B"}}}
    figures = {**delays("hr_cel2_1"), **delays("kit_three_state_merge")}
    text = compare.document(records, figures, "abc1234", 10, 3).splitlines()
    assert "| kit_three_state_merge | hr_cel2_1 | sg13g2_xor2_1, sg13g2_einvn_2, sg13g2_inv_1 | X = B | M when A ^ B |" \
        in text
    assert "| hr_cel2_1 | B | above 200 | above 200 |" in text
    assert "| kit_three_state_merge | B | above 200 | 80.00 |" in text


def test_document_of_no_configuration_has_no_configuration_table():
    text = compare.document({"hr_inv_2": record("hr_inv_2", ROWS)}, delays("hr_inv_2"), "abc1234", 10, 3)
    assert "## Kit configurations" not in text


def pair_of(first, first_level, second, second_level):
    return {"state": "A=1 B=0 X=0", "first": {"members": first, "level": first_level},
            "second": {"members": second, "level": second_level}, "charge_fc": 30.0, "threshold_fc": 40.0,
            "co_sensitized": True}


INSTANCES = [("XDIFFER", "sg13g2_xor2_1", {"X": "TE_B", "A": "A", "B": "B", "VDD": "VDD", "VSS": "VSS"}),
             ("XDRIVE", "sg13g2_einvn_2", {"Z": "M", "A": "B", "TE_B": "TE_B", "VDD": "VDD", "VSS": "VSS"})]
OWNED = {("M", "n"): {"XDRIVE"}, ("M", "p"): {"XDRIVE"}, ("NET1_XDRIVE", "n"): {"XDRIVE"},
         ("TE_XDRIVE", "p"): {"XDRIVE"}, ("TE_B", "n"): {"XDIFFER"}, ("NET1_XDIFFER", "p"): {"XDIFFER"}}


def test_configuration_pair_in_two_kit_cells_is_left_to_placement():
    entry = compare.Entry(merge(), None, 36.3, "LEF SIZE", instances=INSTANCES)
    assert compare.configuration_distance("kit_three_state_merge", entry, pair_of(["M"], 1, ["TE_B"], 1), OWNED,
                                          "unused") == \
        (None, "spans XDIFFER (sg13g2_xor2_1) and XDRIVE (sg13g2_einvn_2), set by their placement")


def test_configuration_pair_in_one_kit_cell_is_measured_in_its_layout(monkeypatch):
    # Two squares of 1 um, 2 um apart, on the kit's own names of the nets: Z for M and te for te_XDRIVE.
    def square(x):
        return klayout.db.Region(klayout.db.Box(x, 0, x + 1000, 1000))
    regions = {"Z": {"n": square(0), "p": klayout.db.Region()}, "TE": {"p": square(3000), "n": klayout.db.Region()}}
    monkeypatch.setattr(compare, "kit_diffusions", lambda cell, extracted: regions if cell == "sg13g2_einvn_2" else {})
    entry = compare.Entry(merge(), None, 36.3, "LEF SIZE", instances=INSTANCES)
    distance, where = compare.configuration_distance("kit_three_state_merge", entry,
                                                     pair_of(["M", "net1_XDRIVE"], 1, ["te_XDRIVE"], 0), OWNED, "unused")
    assert distance == pytest.approx(2.0) and where == "XDRIVE (sg13g2_einvn_2), the kit's layout"


def test_configuration_group_without_the_diffusion_its_strike_needs_fails():
    entry = compare.Entry(merge(), None, 36.3, "LEF SIZE", instances=INSTANCES)
    with pytest.raises(compare.CompareError, match="the group te_XDRIVE owns no n diffusion"):
        compare.configuration_distance("kit_three_state_merge", entry, pair_of(["M"], 1, ["te_XDRIVE"], 1), OWNED,
                                       "unused")


def probe_merge(recorded):
    case = ROOT / "tests" / "cases" / "kit"
    ports, instances = kit.read_configuration(case / "probe_merge.cdl", "probe_merge", case / "probe_kit.cdl")
    library = kit.read_liberty(case / "probe.lib", ["probe_xor", "probe_einv", "probe_hold"])
    return compare.configuration("probe_merge", [char.describe("hr_cel2k_1")], ports, instances, library,
                                 case / "probe_kit.cdl", recorded)


RECORDED = {"function": {"X": "B | (A & IQ)"}, "kind": "holding", "floating": {"X": "A ^ B"}}


def test_configuration_takes_the_next_state_that_its_walk_recorded():
    cell = probe_merge(RECORDED)
    assert (cell.functions, cell.kind, cell.floating) == ({"X": "B | (A & IQ)"}, "holding", {"X": "A ^ B"})


@pytest.mark.parametrize("change, message", [
    ({"kind": None}, "the kit figures of probe_merge have no kind; run make again"),
    ({"function": None}, "have no function"),
    ({"floating": {"X": "A & B"}}, "float {'X': 'A & B'}, its circuit {'X': 'A \\^ B'}"),
    ({"function": {"Y": "B"}}, "give the next state of \\['Y'\\], not of \\['X'\\]"),
])
def test_configuration_with_a_missing_or_stale_record_fails(change, message):
    recorded = {**RECORDED, **change}
    for key, value in change.items():
        if value is None:
            del recorded[key]
    with pytest.raises(compare.CompareError, match=message):
        probe_merge(recorded)


def test_configuration_table_escapes_the_bars_of_a_next_state():
    records = {"kit_c_element": {**record("kit_c_element", agreeing(None, None), kind="holding", cells=["sg13g2_nand2_1"]),
                                 "beside": "hr_cel2_1", "function": {"X": "(A & B) | (A & IQ)"}, "floating": {}}}
    lines = compare.configuration_lines(records)
    assert lines[2] == "| kit_c_element | hr_cel2_1 | sg13g2_nand2_1 | X = (A & B) \\| (A & IQ) | none |"


def owned_netlist(tmp_path, extra=""):
    path = tmp_path / "kit_three_state_merge.spice"
    path.write_text(".subckt kit_three_state_merge A B X VDD VSS\n"
                    "X0_XDRIVE M B net1_XDRIVE VSS sg13_lv_nmos w=1u l=0.13u\n"
                    "X1_XDIFFER TE_B A VDD VDD sg13_lv_pmos w=1u l=0.13u\n" + extra + ".ends\n")
    return compare.Entry(merge(), path, 36.3, "LEF SIZE", instances=INSTANCES)


def test_owners_of_each_diffusion_come_from_the_device_names(tmp_path):
    found = compare.owners(owned_netlist(tmp_path))
    assert found[("M", "n")] == {"XDRIVE"} and found[("NET1_XDRIVE", "n")] == {"XDRIVE"}
    assert found[("TE_B", "p")] == {"XDIFFER"} and ("TE_B", "n") not in found


def test_device_of_no_kit_cell_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="device X2 belongs to 0 kit cells, not one"):
        compare.owners(owned_netlist(tmp_path, "X2 M B VSS VSS sg13_lv_nmos w=1u l=0.13u\n"))


# STUDY RUNS
def study_of(name):
    entry = compare.Entry(char.describe(name), ROOT / f"{name}.spice", 1.0, "GDS boundary")
    return compare.Study(name, entry, "extracted", "runs", char.corners()["tt"])


def kinds(tasks):
    return sorted((task[0], pathlib.PurePath(task[4]).name) for task in tasks)


def searched(study, task, charge):
    number, index, strike, state, struck, start = task[6]
    return see.Result(state, struck, charge, False, 1, strike, start=None if start is None else see.Start({}, False))


def run_state(study, number, charges, hold_first):
    """Feeds one state's levels and hold in either order and every search, and returns the pair tasks."""
    state = see.states(study.entry.cell)[number]
    groups = [see.Group(("A",), state.vector[0], "A"), see.Group(("XB",), 1, "XB"), see.Group(("VDD",), 1, None)]
    start = see.Start({"xb": 1.2}, False)
    order = [("hold", start), ("levels", groups)] if hold_first else [("levels", groups), ("hold", start)]
    tasks = []
    for kind, value in order:
        tasks += study.take(kind, (number, state), value)
    searches = [task for task in tasks if task[0] == "search"]
    assert kinds(searches) == [("search", f"state{number}_group{k}{suffix}") for k in (0, 1) for suffix in ("", "_late")]
    pairs = []
    for task in searches:
        _, index, strike, *_ = task[6]
        pairs += study.take("search", task[6], searched(study, task, charges[index, strike]))
    return pairs, start


@pytest.mark.parametrize("hold_first", [False, True])
def test_holding_cell_searches_both_times_once_levels_and_hold_are_known(hold_first):
    study = study_of("hr_cel2_1")
    state = see.states(study.entry.cell)[0]
    first = study.take("hold" if hold_first else "levels", (0, state),
                       see.Start({}, False) if hold_first else [see.Group(("XB",), 1, "XB")])
    assert [task[0] for task in first] == ([] if hold_first else ["search"])


@pytest.mark.parametrize("hold_first", [False, True])
@pytest.mark.parametrize("early, late, chosen", [(4.29, 3.86, see.LATE), (3.86, 4.29, see.EARLY)])
def test_holding_cell_keeps_the_lesser_time_and_pairs_each_time(hold_first, early, late, chosen):
    study = study_of("hr_cel2_1")
    charges = {(0, see.EARLY): 150.0, (0, see.LATE): 140.0, (1, see.EARLY): early, (1, see.LATE): late}
    pairs, start = run_state(study, 0, charges, hold_first)
    assert study.results[0, 1].time == chosen and study.results[0, 1].charge_fc == min(early, late)
    assert kinds(pairs) == [("pair", "state0_pair0_1"), ("pair", "state0_pair0_1_late")]
    late_pair = next(task for task in pairs if task[4].endswith("_late"))
    *_, first, second = late_pair[6]
    # Both late results carry the state's one start, which see.pair_search asks for.
    assert first.start is start and second.start is start
    assert (first.charge_fc, second.charge_fc) == (140.0, late)


def test_logic_cell_is_struck_early_only():
    study = study_of("hr_inv_2")
    state = see.states(study.entry.cell)[0]
    assert [task[0] for task in study.first_tasks()].count("hold") == 0
    tasks = study.take("levels", (0, state), [see.Group(("A",), state.vector[0], "A"), see.Group(("Y",), 1, "Y")])
    assert kinds(tasks) == [("search", "state0_group0"), ("search", "state0_group1")]
    assert study.take("search", tasks[0][6], searched(study, tasks[0], 74.0)) == []
    pairs = study.take("search", tasks[1][6], searched(study, tasks[1], 76.0))
    assert kinds(pairs) == [("pair", "state0_pair0_1")]


def test_study_with_a_group_never_searched_fails():
    study = study_of("hr_cel2_1")
    state = see.states(study.entry.cell)[0]
    study.take("levels", (0, state), [see.Group(("XB",), 1, "XB")])
    with pytest.raises(compare.CompareError, match="no search of XB"):
        study.rows()


# LATE FIGURES
@pytest.mark.parametrize("row, text", [
    ({"members": ["XB"], "state": "A=1 B=0 X=0", "time": see.LATE, "leaked": False}, "3.86 (XB, A=1 B=0 X=0, late)"),
    ({"members": ["XB"], "state": "A=1 B=0 X=0", "time": see.EARLY, "leaked": False}, "3.86 (XB, A=1 B=0 X=0)"),
    ({"members": ["XB"], "state": "A=1 B=0 X=0"}, "3.86 (XB, A=1 B=0 X=0)")])
def test_charge_text_marks_a_late_figure(row, text):
    assert compare.charge_text((3.86, row)) == text


def test_charge_text_of_a_leaked_state_and_below_the_search():
    leaked = {"members": ["XB"], "state": "A=0 B=1 X=1", "time": see.LATE, "leaked": True}
    below = {"members": ["XB"], "state": "A=0 B=1 X=1", "time": see.LATE, "leaked": False}
    assert compare.charge_text((see.BELOW_FC, leaked), detail=False) == "leaked (late)"
    assert compare.charge_text((see.BELOW_FC, below), detail=False) == "below 0.5 (late)"


# BAD INPUT
def one_line(capsys):
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("error: ")
    return error


def test_kit_list_naming_a_cell_that_the_kit_lacks_is_refused(tmp_path, monkeypatch, capsys):
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", cells)
    toml = cells / "hr_inv_2" / "cell.toml"
    toml.write_text(toml.read_text().replace('kit = ["sg13g2_inv_2"]', 'kit = ["sg13g2_inv_2", "nokit_inv"]'))
    monkeypatch.setattr(compare, "CELLS", cells)
    out = tmp_path / "comparison.md"
    out.write_text("the table of an earlier run\n")
    assert compare.main(["--out", str(out), "--runs", str(tmp_path / "runs"), "--workers", "1"]) == 1
    assert "nokit_inv: no such cell in the kit's Liberty sg13g2_stdcell_typ_1p20V_25C.lib" in one_line(capsys)
    assert out.read_text() == "the table of an earlier run\n"


@pytest.mark.parametrize("unwritable", ["folder", "table"])
def test_unwritable_table_fails_before_any_run(tmp_path, monkeypatch, capsys, unwritable):
    # A regular file where the folder stands, or a folder where the table stands, stops root as well as anyone.
    if unwritable == "folder":
        (tmp_path / "doc").write_text("a file where the folder should be\n")
    else:
        (tmp_path / "doc" / "comparison.md").mkdir(parents=True)
    out = tmp_path / "doc" / "comparison.md"
    monkeypatch.setattr(compare, "entries", lambda *arguments: pytest.fail("the runs started"))
    assert compare.main(["--out", str(out), "--runs", str(tmp_path / "runs"), "--workers", "1"]) == 1
    assert f"cannot write the comparison table {out}" in one_line(capsys)


def test_runs_folder_that_cannot_be_written_fails_before_any_run(tmp_path, monkeypatch, capsys):
    (tmp_path / "runs").write_text("a file where the folder should be\n")
    monkeypatch.setattr(compare, "entries", lambda *arguments: pytest.fail("the runs started"))
    assert compare.main(["--out", str(tmp_path / "comparison.md"), "--runs", str(tmp_path / "runs")]) == 1
    assert f"cannot write the runs in {tmp_path / 'runs'}" in one_line(capsys)
    assert not (tmp_path / "comparison.md").exists()


# CHOSEN CELLS
ORDERS = ["hr_einvn_2", "hr_einvn_2_enable_next"]
STILL_AND_TOGGLING = {"low_te_b_pct": 1.0, "high_te_b_pct": 0.5, "low_te_b_a_toggling_pct": 4.0,
                      "high_te_b_a_toggling_pct": 3.0, "low_pct": 4.0, "high_pct": 3.0}


def three_state(name):
    return record(name, [group("A=1 TE_B=1 Z=0", 0, ["Z"], 0, "Z", 18.0)], droop=STILL_AND_TOGGLING, kind="tristate")


def test_unknown_chosen_cell_fails_before_any_run(tmp_path, capsys):
    out = tmp_path / "orders.md"
    assert compare.main(["--cells", "hr_einvn_2", "hr_nonesuch", "--out", str(out), "--runs", str(tmp_path / "runs"),
                         "--workers", "1"]) == 1
    assert "no cell hr_nonesuch in" in one_line(capsys)
    assert not out.exists()


def test_study_cell_without_its_netlist_fails_before_any_run(tmp_path, capsys):
    (tmp_path / "extracted").mkdir()
    out = tmp_path / "orders.md"
    assert compare.main(["--cells", "hr_einvn_2_enable_next", "--out", str(out), "--runs", str(tmp_path / "runs"),
                         "--extracted", str(tmp_path / "extracted"), "--workers", "1"]) == 1
    error = one_line(capsys)
    assert "no extracted netlist" in error
    assert "signoff extract signoff/study.toml hr_einvn_2_enable_next" in error
    assert not out.exists()


def test_chosen_cells_do_not_write_the_whole_comparison(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(compare, "entries", lambda *arguments, **options: pytest.fail("the runs started"))
    before = compare.OUT.read_bytes()
    assert compare.main(["--cells", "hr_einvn_2", "--runs", str(tmp_path / "runs"), "--workers", "1"]) == 1
    assert "--cells writes part of the comparison" in one_line(capsys)
    assert compare.OUT.read_bytes() == before


def test_chosen_cells_stand_beside_the_kit_cells_of_their_kit_lists_only(tmp_path, monkeypatch):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "hr_einvn_2_enable_next.spice").write_text("")
    monkeypatch.setattr(compare, "boundary_area", lambda path: 20.0)
    monkeypatch.setattr(compare, "read_json", lambda path, what: {})
    monkeypatch.setattr(compare.char, "netlist", lambda cell, folder: None)
    found = compare.entries(tmp_path / "extracted", tmp_path / "runs", chosen=ORDERS)
    assert list(found) == [*ORDERS, "sg13g2_einvn_2", "sg13g2_ebufn_2"]
    assert [name for name, entry in found.items() if entry.alone] == ["hr_einvn_2_enable_next"]
    assert [name for name, entry in found.items() if entry.ours] == ORDERS
    assert found["sg13g2_einvn_2"].beside == "hr_einvn_2"
    assert found["hr_einvn_2_enable_next"].droop == keeper.TRISTATE


def test_study_cell_is_characterised_alone(monkeypatch, tmp_path):
    entries = {name: compare.Entry(dataclasses.replace(merge(), name=name), tmp_path / f"{name}.spice", 20.0,
                                   "GDS boundary", ours=True, alone=name == "hr_einvn_2_enable_next")
               for name in ORDERS}
    asked = []

    def characterise(names, corners, folder, runs, workers, cells):
        asked.append(list(cells))
        return {}, cells, {}, 0
    monkeypatch.setattr(compare.char, "characterise", characterise)
    monkeypatch.setattr(compare.liberty, "results_json", lambda results, corners: {kit.CORNER: "figures"})
    assert compare.characterise_alone(entries, tmp_path, 1) == "figures"
    assert asked == [["hr_einvn_2_enable_next"]]


def test_document_of_chosen_cells_names_its_command_and_each_droop_hold():
    records = {name: three_state(name) for name in ORDERS}
    figures = {**delays("hr_einvn_2"), **delays("hr_einvn_2_enable_next")}
    text = compare.document(records, figures, "abc1234", 10, 3, ORDERS, ["hr_einvn_2_enable_next"]).splitlines()
    assert text[0] == "<!-- Generated by blotra.compare --cells hr_einvn_2 hr_einvn_2_enable_next on commit abc1234; " \
                      "do not edit. -->"
    assert "| hr_einvn_2_enable_next | low | TE_B | A | 4.00 |" in text
    assert "| hr_einvn_2 | high | TE_B | none | 0.50 |" in text
    assert "## Strike on one copy's driver" not in text
    assert any("hr_einvn_2_enable_next is a study cell with no Liberty" in line for line in text)


def test_document_of_a_chosen_merge_keeps_its_strike_rows_above_the_droop_holds():
    droop = {"low_b_pct": 1.0, "low_a_pct": 2.0, "high_b_pct": 3.0, "high_a_pct": 4.0, "low_pct": 2.0, "high_pct": 4.0}
    records = {"hr_cel2_1": record("hr_cel2_1", agreeing(None, 80.0), droop=droop, kind="holding")}
    text = compare.document(records, delays("hr_cel2_1"), "abc1234", 10, 3, ["hr_cel2_1"]).splitlines()
    assert text.index("| hr_cel2_1 | B | above 200 | 80.00 |") < text.index("## Droop of each hold")
    assert "| hr_cel2_1 | high | A | none | 4.00 |" in text


def test_document_of_chosen_cells_without_a_droop_hold_fails():
    records = {name: three_state(name) for name in ORDERS}
    del records["hr_einvn_2_enable_next"]["droop"]["high_te_b_a_toggling_pct"]
    figures = {**delays("hr_einvn_2"), **delays("hr_einvn_2_enable_next")}
    with pytest.raises(compare.CompareError, match="no high_te_b_a_toggling_pct"):
        compare.document(records, figures, "abc1234", 10, 3, ORDERS, ["hr_einvn_2_enable_next"])


# STOPPED POOL
# Two jobs of the pool each start a child that sleeps, as an ngspice run would, and the pool waits on them.
POOL = """
import subprocess
from blotra import compare


def sleeper(task):
    subprocess.run(["sleep", "300"])
    return task, None


with compare.termination_guard():
    compare.run_jobs([0, 1], 2, lambda task, value: [], work=sleeper)
"""


def test_sigterm_to_compare_kills_its_workers_and_their_runs(tmp_path):
    process, below = started_pool(tmp_path, POOL)
    process.send_signal(signal.SIGTERM)
    process.wait(timeout=30)
    assert survivors(below) == set()
    assert process.returncode != 0
    error = (tmp_path / "pool.err").read_text()
    assert error.count("\n") == 1 and error.startswith("error: blotra.compare stopped by SIGTERM")


@pytest.mark.parametrize("reach", ["process", "group"])
def test_sigint_to_compare_kills_its_workers_and_their_runs(tmp_path, reach):
    # A Ctrl-C at a terminal reaches the workers and their runs as well, and they must leave the stop to the pool.
    process, below = started_pool(tmp_path, POOL, group=True)
    if reach == "group":
        os.killpg(process.pid, signal.SIGINT)
    else:
        process.send_signal(signal.SIGINT)
    stopped = ended(process)
    assert survivors(below) == set()
    assert stopped and process.returncode != 0
    error = (tmp_path / "pool.err").read_text()
    assert error.count("\n") == 1 and error.startswith("error: blotra.compare stopped by SIGINT")


def test_killed_compare_takes_its_workers_and_their_runs_with_it(tmp_path):
    process, below = started_pool(tmp_path, POOL)
    process.kill()
    process.wait(timeout=30)
    assert survivors(below) == set()
