import copy
import json

import pytest

from blotra import characterise as char
from blotra import compare, see


def group(state, output, members, level, struck, charge):
    return {"state": state, "output": output, "members": members, "level": level, "struck": struck,
            "charge_fc": charge, "lost": None if charge is None else False}


def point(rise, fall):
    return {"rise": [rise, 0.02, 0.001], "fall": [fall, 0.02, 0.001], "leak": 1e-9}


def record(name, rows, droop=None, pairs=()):
    return {"name": name, "beside": None, "area_um2": 12.096, "area_source": "GDS boundary", "energy_fj": 11.6,
            "slew_ps": 40.0, "load_ff": 12.0, "point": "1,1", "droop": droop, "see": rows, "pairs": list(pairs)}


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
