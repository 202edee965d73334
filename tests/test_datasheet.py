import pytest

from blotra import characterise as char, datasheet


@pytest.fixture
def inverter():
    return char.describe("hr_inv_2")


def figures(arcs):
    point = {"rise": [0.04, 0.03, 0.001], "fall": [0.03, 0.02, 0.002], "leak": 1e-11}
    return {"arcs": {f"arc{k}": {"related": related, "pin": pin, "when": when, "points": {"1,1": point}}
                     for k, (related, pin, when) in enumerate(arcs)},
            "leakage_pw": {"0": 10.0, "1": 30.0}, "capacitance_pf": {"A": [0.006, 0.006]}, "area_um2": 7.2576}


# SHEET
def test_kit_column_matches_the_arc_by_side_state():
    arc = char.Arc("and2", "A", "X", "positive_unate", (("B", 1),))
    found = figures([("A", "X", "!B"), ("A", "X", "B")])
    found["arcs"]["arc1"]["points"]["1,1"] = {"rise": [0.05, 0.03, 0.0], "fall": [0.05, 0.03, 0.0]}
    assert datasheet.kit_point(found, "probe_and2", arc, "1,1")["rise"][0] == 0.05


def test_kit_column_without_the_arc_fails():
    arc = char.Arc("and2", "A", "X", "positive_unate", (("B", 1),))
    with pytest.raises(datasheet.DatasheetError, match="probe_and2 has no arc from A to X when B"):
        datasheet.kit_point(figures([("A", "X", "!B")]), "probe_and2", arc, "1,1")


def test_sheet_without_kit_figures_fails(inverter):
    ours = {"hr_inv_2": figures([("A", "Y", "")])}
    with pytest.raises(datasheet.DatasheetError, match="no figures of sg13g2_inv_2"):
        datasheet.sheet(inverter, ours, {})


def test_mean_leakage():
    assert datasheet.mean_leakage(figures([])) == 20.0


# KIT CONFIGURATION
def merge_figures(arcs, **change):
    """The kit figures of a made-up configuration: each arc (related, when, edge, delay) at the datasheet's point."""
    found = {"beside": ["hr_cel2k_1"], "cells": ["sg13g2_xor2_1", "sg13g2_einvn_2", "sg13g2_inv_1", "sg13g2_sighold"],
             "area_um2": 45.36, "function": {"X": "B | (A & IQ)"}, "floating": {"M": "A ^ B"},
             "held": ["A=0 B=0 X=0", "A=1 B=1 X=1"], "leakage_pw": {"000": 10.0, "111": 30.0}, "capacitance_pf": {},
             "arcs": {f"arc{k}": {"related": related, "pin": "X", "when": when, "edge": edge,
                                  "points": {"1,1": {edge: [delay, 0.03, 0.002], "leak": 1e-11}}}
                      for k, (related, when, edge, delay) in enumerate(arcs)}}
    found.update(change)
    return found


MERGE_ARCS = [("B", "!A", "rise", 0.07), ("B", "A", "rise", 0.17), ("B", "!A", "fall", 0.175)]


@pytest.fixture
def element():
    return char.describe("hr_cel2k_1")


def holding_figures(cell):
    """Figures of a holding cell at the datasheet's grid point, each arc with its one edge."""
    return {"arcs": {arc.tag: {"related": arc.related, "pin": arc.pin, "when": arc.when, "edge": arc.edge,
                               "points": {"1,1": {arc.edge: [0.1 + k / 100, 0.05, 0.01 + k / 1000]}}}
                     for k, arc in enumerate(char.arcs(cell))},
            "leakage_pw": {"000": 100.0, "111": 200.0}, "capacitance_pf": {}}


def kit_figures(merge):
    return {"kit_c_element": merge_figures([("A", "!B", "fall", 0.17), ("A", "B", "rise", 0.095),
                                            ("B", "!A", "fall", 0.164), ("B", "A", "rise", 0.098)],
                                           function={"X": "(A & B) | (A & IQ) | (B & IQ)"},
                                           floating={}, cells=["sg13g2_nand2_1", "sg13g2_o21ai_1", "sg13g2_nand2_1"]),
            "kit_three_state_merge_holder": merge}


def test_each_configuration_has_its_own_table(element):
    rows = datasheet.configuration_rows(element, holding_figures(element), kit_figures(merge_figures(MERGE_ARCS)),
                                        0.04, 0.006)
    assert [row for row in rows if row.startswith("## ")] == ["## Beside kit_c_element",
                                                              "## Beside kit_three_state_merge_holder"]
    assert rows[3] == element.kit_configurations[0]["description"] + "."
    # The kit C-element has the arcs of hr_cel2k_1, so its table has no "none".
    table = rows[:rows.index("## Beside kit_three_state_merge_holder")]
    assert table[-2] == "Delays and energy are taken at an input slew of 40 ps and a load of 6 fF."


def test_configuration_table_sets_every_arc_of_either_beside_the_other(element):
    rows = datasheet.configuration_rows(element, holding_figures(element), kit_figures(merge_figures(MERGE_ARCS)),
                                        0.04, 0.006)
    table = rows[rows.index("## Beside kit_three_state_merge_holder"):]
    assert "Its next state is X = B | (A & IQ), where IQ is the level held, and no kit output drives its node M " \
           "when A ^ B = 1." in table[4]
    assert "in the states that it holds, A=0 B=0 X=0 and A=1 B=1 X=1." in table[4]
    # hr_cel2k_1's arcs come first in its own order, then those of the configuration that it does not have.
    assert table[6:21] == ["| figure | hr_cel2k_1 | kit_three_state_merge_holder |", "|---|---|---|",
                           "| area (um2) | 24.19 | 45.36 |", "| leakage, mean of states (pW) | 150.0 | 20.0 |",
                           "| A to X fall when !B, delay (ps) | 100.0 | none |",
                           "| A to X fall when !B, energy (fJ) | 10.00 | none |",
                           "| A to X rise when B, delay (ps) | 110.0 | none |",
                           "| A to X rise when B, energy (fJ) | 11.00 | none |",
                           "| B to X fall when !A, delay (ps) | 120.0 | 175.0 |",
                           "| B to X fall when !A, energy (fJ) | 12.00 | 2.00 |",
                           "| B to X rise when A, delay (ps) | 130.0 | 170.0 |",
                           "| B to X rise when A, energy (fJ) | 13.00 | 2.00 |",
                           "| B to X rise when !A, delay (ps) | none | 70.0 |",
                           "| B to X rise when !A, energy (fJ) | none | 2.00 |", ""]
    assert table[21].endswith('"none" marks an input edge that leaves the output where it was.')


def test_configuration_without_a_held_level_names_no_state(element):
    merge = merge_figures(MERGE_ARCS, function={"X": "B"})
    rows = datasheet.configuration_rows(element, holding_figures(element), kit_figures(merge), 0.04, 0.006)
    assert "Its next state is X = B, and no kit output drives" in rows[rows.index("## Beside kit_three_state_merge_holder") + 4]


def test_configuration_output_off_its_rail_is_noted(element):
    merge = merge_figures(MERGE_ARCS)
    merge["arcs"]["arc2"]["points"]["4,4"] = {"fall": [0.5, 0.3, 0.01], "leak": 1e-11, "off_rail_v": 0.0286}
    rows = datasheet.configuration_rows(element, holding_figures(element), kit_figures(merge), 0.04, 0.006)
    assert rows[-1].endswith("At a slew of 1500 ps and a load of 150 fF, B to X fall when !A leaves X at 0.029 V, "
                             "off its rail, since a node floats after the edge.")


def test_configuration_table_without_its_figures_fails(element):
    with pytest.raises(datasheet.DatasheetError, match="no figures of kit_c_element; run blotra.kit first"):
        datasheet.configuration_rows(element, holding_figures(element), {}, 0.04, 0.006)


@pytest.mark.parametrize("key", ["held", "floating", "function"])
def test_configuration_figures_without_their_walk_fail(element, key):
    merge = merge_figures(MERGE_ARCS)
    del merge[key]
    with pytest.raises(datasheet.DatasheetError, match=f"kit_three_state_merge_holder have no {key}"):
        datasheet.configuration_rows(element, holding_figures(element), kit_figures(merge), 0.04, 0.006)


def test_cell_without_configuration_has_no_second_table(inverter):
    assert datasheet.configuration_rows(inverter, figures([("A", "Y", "")]), {}, 0.04, 0.012) == []


def test_configuration_table_without_our_figures_fails(element):
    with pytest.raises(datasheet.DatasheetError, match="hr_cel2k_1: no tt figures of its own"):
        datasheet.configuration_rows(element, None, kit_figures(merge_figures(MERGE_ARCS)), 0.04, 0.006)
