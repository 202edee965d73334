import pytest

from blotra import arcs, characterise as char

from conftest import CASES

CASE = CASES / "tristate" / "hr_tt.lib"
CELL = "hr_einvn_2"


def case_arcs(path=CASE):
    library, pin = arcs.read(path, CELL, "Z")
    return arcs.arcs(pin, ["A", "TE_B"], "Z of the case")


def edited(tmp_path, old, new, count=1):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "hr_tt.lib"
    path.write_text(text.replace(old, new, count))
    return path


def table(rows, slews=(0.01, 0.04, 0.15, 0.5, 1.5), loads=(0.003, 0.008, 0.02, 0.06, 0.15)):
    return arcs.Table(tuple(slews), tuple(loads), tuple(tuple(row) for row in rows))


# LIBERTY
def test_the_case_has_both_data_edges_and_both_enable_edges_with_their_side_levels():
    found = {(arc.related, arc.timing, arc.edge, arc.start, arc.side) for arc in case_arcs()}
    assert found == {("A", "combinational", "rise", 1, (("TE_B", 0),)),
                     ("A", "combinational", "fall", 0, (("TE_B", 0),)),
                     ("TE_B", "three_state_enable", "rise", 1, (("A", 0),)),
                     ("TE_B", "three_state_enable", "fall", 1, (("A", 1),))}


def test_the_thresholds_and_derate_are_read():
    library, _ = arcs.read(CASE, CELL, "Z")
    levels, derate = arcs.thresholds(library, "the case")
    assert levels["input_threshold_pct", "rise"] == 0.5 and levels["slew_upper_threshold_pct", "fall"] == 0.8
    assert derate == 1


def test_a_missing_table_fails(tmp_path):
    text = CASE.read_text()
    start = text.index("rise_transition", text.index("three_state_enable"))
    end = text.index("}", start) + 1
    path = tmp_path / "hr_tt.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(arcs.ArcsError, match="three_state_enable group from TE_B has 0 rise_transition tables"):
        case_arcs(path)


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(arcs.ArcsError, match="cannot read the Liberty"):
        arcs.read(tmp_path / "hr_tt.lib", CELL, "Z")


@pytest.mark.parametrize("old, new, message", [
    ("rise_capacitance", "rise_cap", "has no rise_capacitance"),
    ("three_state : \"TE_B\";", "", "has no three_state"),
    ("cell (hr_einvn_2)", "cell (hr_einvn_3)", "0 cells named hr_einvn_2"),
    ("time_unit : \"1ns\"", "time_unit : \"1ps\"", "the time unit is not 1ns"),
])
def test_a_garbled_pin_or_library_fails(tmp_path, old, new, message):
    with pytest.raises(arcs.ArcsError, match=message):
        arcs.read(edited(tmp_path, old, new), CELL, "Z")


@pytest.mark.parametrize("old, new, message", [
    ("slew_upper_threshold_pct_rise : 80", "slew_upper_threshold_pct_rise : 10", "lower slew threshold of rise"),
    ("input_threshold_pct_fall : 50;\n", "", "has no input_threshold_pct_fall"),
    ("slew_derate_from_library : 1", "slew_derate_from_library : 0", "slew derate is 0"),
])
def test_garbled_thresholds_fail(tmp_path, old, new, message):
    library, _ = arcs.read(edited(tmp_path, old, new), CELL, "Z")
    with pytest.raises(arcs.ArcsError, match=message):
        arcs.thresholds(library, "the case")


def test_a_table_with_a_short_row_fails(tmp_path):
    text = CASE.read_text()
    start = text.index("values", text.index("three_state_enable"))
    row = text.index('"', start)
    path = tmp_path / "hr_tt.lib"
    path.write_text(text[:row + 1] + text[text.index(",", row) + 1:])
    with pytest.raises(arcs.ArcsError, match="rows for 5 slews and 5 loads"):
        case_arcs(path)


def test_an_output_that_no_side_level_enables_fails(tmp_path):
    path = edited(tmp_path, 'three_state : "TE_B";', 'three_state : "TE_B & !TE_B";')
    with pytest.raises(arcs.ArcsError, match="no side levels let TE_B make a three_state_enable rise"):
        case_arcs(path)


# TOLERANCE
@pytest.mark.parametrize("value, reference, holds", [
    (20 + 1.99, 20, True), (20 + 2.01, 20, False), (20 - 2.01, 20, False),
    (200 * 1.0499, 200, True), (200 * 1.0501, 200, False), (200 * 0.9499, 200, False),
    (-5.36, -5.42, True), (-3.41, -5.42, False),
])
def test_a_table_holds_within_five_percent_or_two_ps(value, reference, holds):
    assert arcs.within(value / 1000, reference / 1000) is holds


# POINTS
BENT_EARLY = [[0.01, 0.05, 0.06, 0.07, 0.08]] * 5
BENT_LATE = [[0.01, 0.02, 0.03, 0.04, 0.20]] * 5


@pytest.mark.parametrize("rows, intervals", [(BENT_EARLY, [(0.003, 0.008), (0.008, 0.02)]), (BENT_LATE, [(0.06, 0.15)])])
def test_the_load_bend_halves_an_interval_beside_the_bend_in_either_order(rows, intervals):
    point = arcs.bend(table(rows), "load")
    assert point.place == "load bend" and point.slew == 0.01
    assert any(point.load == pytest.approx((low + high) / 2) for low, high in intervals)


def test_the_slew_bend_lies_on_the_load_where_the_bend_is_largest_in_either_order():
    rows = [[0.02 + 0.001 * j for j in range(5)] for _ in range(5)]
    rows[2][3] = 0.09
    first = arcs.bend(table(rows), "slew")
    rows[2][3], rows[2][1] = 0.023, 0.09
    second = arcs.bend(table(rows), "slew")
    assert (first.load, second.load) == (0.06, 0.008)
    assert first.place == "slew bend" and 0.04 < first.slew < 0.5


def test_equal_bends_on_every_load_take_the_first_load():
    rows = [[value] * 5 for value in (0.01, 0.02, 0.08, 0.09, 0.10)]
    assert arcs.bend(table(rows), "slew").load == 0.003


def test_the_value_between_grid_indices_is_the_linear_lookup():
    found = table(BENT_LATE)
    assert arcs.value(found, arcs.Point(0.04, 0.105, "load bend")) == pytest.approx(0.12)
    assert arcs.value(found, arcs.Point(0.04, 0.15, "grid")) == 0.20
    with pytest.raises(arcs.ArcsError, match="outside the indices"):
        arcs.value(found, arcs.Point(0.04, 0.2, "grid"))


def test_every_grid_point_and_each_bend_once():
    arc = next(arc for arc in case_arcs() if arc.timing == "combinational" and arc.edge == "rise")
    found = arcs.points(arc)
    assert sum(point.place == "grid" for point in found) == 25
    assert 1 <= sum(point.place != "grid" for point in found) <= 4
    assert len(set(found)) == len(found)


# DECK
def test_the_deck_loads_each_point_with_its_index_less_the_pin_capacitance():
    arc = next(arc for arc in case_arcs() if arc.timing == "three_state_enable" and arc.edge == "rise")
    library, _ = arcs.read(CASE, CELL, "Z")
    chosen = [arcs.Point(0.04, arc.tables["delay"].loads[1], "grid")]
    corner = char.corners()["tt"]
    text = arcs.deck(char.describe(CELL), ["A", "TE_B", "VDD", "VSS", "Z"], "Z", arc, chosen, corner, "cell.spice",
                     0.003, arcs.thresholds(library, "the case"))
    external = arc.tables["delay"].loads[1] - 0.003
    assert f"CL0 out0 0 {external:.6g}p" in text
    # TE_B falls from 1.2 V over the slew over 0.6, and Z is held at 0 V until just before.
    assert "VIN0 in0 0 PWL(0 1.2 0.5n 1.2 0.566667n 0)" in text
    assert "S0 out0 held open 0 hold" in text and "VHOLD held 0 0" in text


def test_an_index_below_the_pin_capacitance_fails():
    arc = next(arc for arc in case_arcs() if arc.timing == "combinational")
    library, _ = arcs.read(CASE, CELL, "Z")
    chosen = [arcs.Point(0.04, 0.002, "grid")]
    with pytest.raises(arcs.ArcsError, match="lies below Z's own 3.0034 fF"):
        arcs.deck(char.describe(CELL), ["A", "TE_B", "VDD", "VSS", "Z"], "Z", arc, chosen, char.corners()["tt"],
                  "cell.spice", 0.0030034, arcs.thresholds(library, "the case"))


# FIGURES
RISE = next(arc for arc in case_arcs() if arc.timing == "three_state_enable" and arc.edge == "rise")
CHOSEN = [arcs.Point(0.04, 0.008, "grid"), arcs.Point(0.15, 0.008, "grid")]
ECHOED = ("point 0 5.3e-10 0.0 5.6e-10 5.5e-10 5.8e-10 1.2\n"
          "point 1 5.9e-10 1e-4 6.4e-10 6.2e-10 6.7e-10 1.19\n")


def test_echoed_points_give_delay_and_slew():
    found = arcs.figures(ECHOED, RISE, CHOSEN, 1.2, 1.0)
    assert found[CHOSEN[0]] == pytest.approx((0.03, 0.03))
    assert found[CHOSEN[1]] == pytest.approx((0.05, 0.05))


@pytest.mark.parametrize("text, message", [
    (ECHOED.replace("6.4e-10", "failed"), "ngspice gave no figure"),
    (ECHOED.replace("6.4e-10", "$&p1mid"), "ngspice gave no figure"),
    (ECHOED.splitlines()[0] + "\n", "no figure of 1 of 2 points"),
    ("", "no figure of 2 of 2 points"),
    (ECHOED + ECHOED.splitlines()[0] + "\n", "cannot read the line"),
    (ECHOED.replace("point 1 5.9e-10", "point 1"), "cannot read the line"),
    (ECHOED.replace("point 1", "point 7"), "cannot read the line"),
    (ECHOED.replace(" 0.0 5.6e-10", " 0.2 5.6e-10"), "not at the opposite rail"),
    (ECHOED.replace(" 1.19\n", " 0.9\n"), "not at the rail of its rise"),
])
def test_a_run_that_gives_no_figure_or_a_garbled_one_fails(text, message):
    with pytest.raises(arcs.ArcsError, match=message):
        arcs.figures(text, RISE, CHOSEN, 1.2, 1.0)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(arcs.ArcsError, match="cannot read the netlist"):
        arcs.check(CELL, ["tt"], extracted=tmp_path, libraries=CASES / "tristate", runs=tmp_path / "runs")


def test_a_cell_without_a_three_state_output_fails(tmp_path):
    with pytest.raises(arcs.ArcsError, match="hr_inv_2 has 0 three-state outputs"):
        arcs.check("hr_inv_2", ["tt"], extracted=tmp_path, runs=tmp_path / "runs")


def test_workers_below_one_fail(capsys):
    assert arcs.main([CELL, "--workers", "0"]) == 1
    assert capsys.readouterr().err == "error: --workers 0 is fewer than one\n"


def test_item_keys_name_the_corner_table_arc_and_point():
    item = arcs.Item("tt", "delay", "TE_B-enable-rise", arcs.Point(1.5, 0.00702432, "grid"), -0.00536, -0.00542)
    assert item.key == "tt/delay/TE_B-enable-rise/1500ps/7.024fF"
    assert item.holds and item.line().endswith("allowed 2.00 ps, holds")
    assert not arcs.Item("tt", "slew", "A-data-fall", arcs.Point(0.095, 0.01686, "slew bend"), 0.05124, 0.04835).holds


def test_tristate_reader_errors_become_arcs_errors(tmp_path):
    path = tmp_path / "hr_tt.lib"
    path.write_text("library (hr_tt) {\n")
    with pytest.raises(arcs.ArcsError, match="ends inside"):
        arcs.read(path, CELL, "Z")
