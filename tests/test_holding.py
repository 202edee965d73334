import dataclasses
import re
import shutil
import subprocess

import pytest

from blotra import characterise as char, datasheet, liberty, verilog

from conftest import CASES, ROOT

STANDIN = CASES / "standin"
C_ELEMENTS = ["hr_cel2_1", "hr_cel2k_1"]


@pytest.fixture(params=C_ELEMENTS)
def c_element(request):
    return char.describe(request.param)


def with_function(tmp_path, function, name="hr_cel2_1"):
    """A copy of the C-element whose cell.toml states another next state."""
    shutil.copytree(ROOT / "cells" / name, tmp_path / name)
    path = tmp_path / name / "cell.toml"
    text = path.read_text()
    changed = re.sub(r'function = \{ X = "[^"]*" \}', f'function = {{ X = "{function}" }}', text)
    assert changed != text
    path.write_text(changed)
    return tmp_path


def grid(arc, delay=0.09):
    return {(i, j): {"leak": 1e-10, arc.edge: (delay + 0.01 * i + 0.02 * j, 0.04 + 0.01 * j, 0.005)}
            for i in range(len(char.SLEWS_NS)) for j in range(len(char.LOADS_PF))}


def result(cell):
    states = [vector + (held,) for vector, held in sorted(char.held_states(cell))]
    return {"arcs": [(arc, grid(arc, 0.08 + 0.01 * k)) for k, arc in enumerate(char.arcs(cell))],
            "leakage": {state: 100.0 + 10 * k for k, state in enumerate(states)},
            "capacitance": {pin: (0.0038, 0.0037) for pin in cell.inputs}}


def figures(cell):
    """The tt figures of figures.json for the cell, as blotra.verilog reads them."""
    return {"arcs": {arc.tag: {"points": {f"{i},{j}": point for (i, j), point in points.items()}}
                     for arc, points in result(cell)["arcs"]}}


# ARCS
def test_c_element_has_four_one_edge_arcs(c_element):
    found = {(arc.related, arc.when, arc.edge, arc.sense) for arc in char.arcs(c_element)}
    assert found == {("A", "B", "rise", "positive_unate"), ("A", "!B", "fall", "positive_unate"),
                     ("B", "A", "rise", "positive_unate"), ("B", "!A", "fall", "positive_unate")}


def test_arc_starts_from_both_inputs_at_the_old_level_then_moves_the_side(c_element):
    paths = {(arc.related, arc.edge): arc.path for arc in char.arcs(c_element)}
    assert paths[("A", "rise")] == ((("A", 0), ("B", 0)), (("A", 0), ("B", 1)))
    assert paths[("A", "fall")] == ((("A", 1), ("B", 1)), (("A", 1), ("B", 0)))
    assert paths[("B", "rise")] == ((("A", 0), ("B", 0)), (("A", 1), ("B", 0)))
    assert paths[("B", "fall")] == ((("A", 1), ("B", 1)), (("A", 0), ("B", 1)))


def test_holding_tags_name_the_edge(c_element):
    tags = [arc.tag for arc in char.arcs(c_element)]
    assert f"{c_element.name}_A_X_B1_rise" in tags and f"{c_element.name}_A_X_B0_fall" in tags
    assert len(set(tags)) == 4


def test_c_element_reaches_six_held_states(c_element):
    assert set(char.held_states(c_element)) == {((0, 0), 0), ((0, 1), 0), ((0, 1), 1), ((1, 0), 0), ((1, 0), 1), ((1, 1), 1)}


def test_combinational_arcs_have_both_edges():
    (arc,) = char.arcs(char.describe("hr_inv_2"))
    assert (arc.edge, arc.path, arc.tag) == (None, (), "hr_inv_2_A_Y")


@pytest.mark.parametrize("function, message", [
    ("A & B | (A | B) & Q", r"function of X names \['Q'\], not inputs or IQ"),
    ("A & B", "the next state of X does not name IQ"),
    ("A & B | (A | B) & | IQ", "cannot be read"),
    ("A ^ IQ", "X holds no level under A=1 B=0"),
    ("(A | !A) & IQ", "no input vector sets X"),
])
def test_garbled_holding_function_fails(tmp_path, function, message):
    with pytest.raises(char.CharacteriseError, match=message):
        char.describe("hr_cel2_1", with_function(tmp_path, function))


def test_logic_function_that_names_the_state_fails(tmp_path):
    shutil.copytree(CASES / "and2", tmp_path / "and2")
    path = tmp_path / "and2" / "cell.toml"
    path.write_text(path.read_text().replace('"A & B"', '"A & IQ"'))
    with pytest.raises(char.CharacteriseError, match=r"names \['IQ'\], not inputs$"):
        char.describe("and2", tmp_path)


def test_inverting_holding_function_gives_negative_arcs(tmp_path):
    cell = char.describe("hr_cel2_1", with_function(tmp_path, "!A & !B | (!A | !B) & IQ"))
    found = {(arc.related, arc.when, arc.edge, arc.sense) for arc in char.arcs(cell)}
    assert ("A", "B", "fall", "negative_unate") in found and ("A", "!B", "rise", "negative_unate") in found


# DECKS
def test_arc_deck_walks_to_the_start_then_switches_once():
    cell = char.describe("hr_cel2_1")
    arc = next(arc for arc in char.arcs(cell) if (arc.related, arc.edge) == ("A", "rise"))
    deck, window = char.arc_deck(cell, arc, char.corners()["tt"], STANDIN)
    step = char.PREPARE_SLEW_NS * char.RAMP_PER_SLEW + char.SETTLE_NS
    switch = char.START_NS + step
    assert f"VB side_B 0 PWL(0n 0 {char.START_NS:g}n 0 " in deck
    assert f"VIN0 in0 0 PWL(0n 0 {switch:.6g}n 0 {switch + 0.01 * char.RAMP_PER_SLEW:.6g}n 1.2)" in deck
    assert f"meas tran p0_0mid when v(out0_0)=0.6 rise=1 td={switch:.6g}n" in deck
    assert "fall=1" not in deck
    assert window == pytest.approx(max(char.SLEWS_NS) * char.RAMP_PER_SLEW + char.SETTLE_NS)


def test_static_deck_starts_each_state_at_its_held_level():
    cell = char.describe("hr_cel2k_1")
    deck, states = char.static_deck(cell, char.corners()["tt"], STANDIN)
    assert states == [(0, 0, 0), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1), (1, 1, 1)]
    assert re.findall(r"^\.nodeset v\(s(\d)_X\)=(\S+)$", deck, re.M) == [
        ("0", "0"), ("1", "0"), ("2", "1.2"), ("3", "0"), ("4", "1.2"), ("5", "1.2")]
    # The rise of A is measured from A = 0, B = 1, where it switches X.
    assert "VCAr_B cr_A_B 0 PWL(0n 0 " in deck


# READING
def point_line(i, j, held=0.0, end=1.2, rise=True):
    start, middle, low, high = 4.3e-9, 4.39e-9, 4.37e-9, 4.41e-9
    if not rise:
        held, end = 1.2 - held, 1.2 - end
    return f"point {i} {j} {start} {middle} {low} {high} -1e-14 {held} {end} -1e-10"


def every_point(**change):
    return "\n".join(point_line(i, j, **change) for i in range(5) for j in range(5))


@pytest.fixture
def rise_arc():
    cell = char.describe("hr_cel2_1")
    return cell, next(arc for arc in char.arcs(cell) if (arc.related, arc.edge) == ("A", "rise"))


def test_holding_arc_reads_its_one_edge(rise_arc):
    cell, arc = rise_arc
    found = char.read_arc(every_point(held=0.02), arc, char.corners()["tt"], cell, [6.5])
    assert set(found[(1, 1)]) == {"rise", "leak"}
    assert found[(1, 1)]["rise"][0] == pytest.approx(0.09)


@pytest.mark.parametrize("rise", [True, False])
def test_output_away_from_its_held_level_fails(rise_arc, rise):
    cell, rise_arc = rise_arc
    arc = next(other for other in char.arcs(cell) if other.related == "A" and other.edge == ("rise" if rise else "fall"))
    text = every_point(held=0.025 * 1.2 + 0.001, rise=rise)
    with pytest.raises(char.CharacteriseError, match="X was not at its held level when A switched"):
        char.read_arc(text, arc, char.corners()["tt"], cell, [6.5])


def test_unsettled_holding_arc_fails(rise_arc):
    cell, arc = rise_arc
    with pytest.raises(char.CharacteriseError, match="did not settle"):
        char.read_arc(every_point(end=1.17), arc, char.corners()["tt"], cell, [6.5])


def test_holding_arc_with_missing_points_fails(rise_arc):
    cell, arc = rise_arc
    with pytest.raises(char.CharacteriseError, match="1 grid points read"):
        char.read_arc(point_line(0, 0), arc, char.corners()["tt"], cell, [6.5])


def test_holding_arc_with_a_failed_measurement_fails(rise_arc):
    cell, arc = rise_arc
    with pytest.raises(char.CharacteriseError, match="a measurement failed"):
        char.read_arc(every_point().replace("4.39e-09", "failed", 1), arc, char.corners()["tt"], cell, [6.5])


STATES = [(0, 0, 0), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1), (1, 1, 1)]


def static_text(levels):
    return "".join(f"leak {k} {1e-10 + k * 1e-11} {level}\n" for k, level in enumerate(levels)) + \
        "cap A -4.6e-15 4.5e-15\ncap B -3.7e-15 3.8e-15\n"


def test_keeper_holds_every_state():
    cell = char.describe("hr_cel2k_1")
    leakage, capacitance = char.read_static(static_text([0, 0, 1.2, 0, 1.2, 1.2]), cell, char.corners()["tt"], STATES)
    assert list(leakage) == STATES
    assert capacitance["A"] == pytest.approx((4.6e-3 / 1.2, 4.5e-3 / 1.2))


@pytest.mark.parametrize("levels", [[0, 0, 0, 0, 1.2, 1.2], [0, 1.2, 1.2, 0, 1.2, 1.2]])
def test_state_that_the_operating_point_loses_is_left_out_with_its_twin(levels):
    # Both orders: the held 1 of A = 0, B = 1 is lost in the first, the held 0 in the second.
    cell = char.describe("hr_cel2_1")
    leakage, _ = char.read_static(static_text(levels), cell, char.corners()["tt"], STATES)
    assert list(leakage) == [(0, 0, 0), (1, 0, 0), (1, 0, 1), (1, 1, 1)]


def test_level_just_inside_the_bound_is_held():
    cell = char.describe("hr_cel2_1")
    leakage, _ = char.read_static(static_text([0, 0.023, 1.177, 0, 1.2, 1.2]), cell, char.corners()["tt"], STATES)
    assert len(leakage) == 6
    leakage, _ = char.read_static(static_text([0, 0.025, 1.177, 0, 1.2, 1.2]), cell, char.corners()["tt"], STATES)
    assert len(leakage) == 4


def test_set_state_that_the_operating_point_loses_fails():
    cell = char.describe("hr_cel2_1")
    with pytest.raises(char.CharacteriseError, match="loses the level that A=1 B=1 sets"):
        char.read_static(static_text([0, 0, 1.2, 0, 1.2, 0.6]), cell, char.corners()["tt"], STATES)


def test_holding_leakage_line_without_its_level_fails():
    cell = char.describe("hr_cel2_1")
    with pytest.raises(char.CharacteriseError, match="cannot read"):
        char.read_static("leak 0 1e-10\n", cell, char.corners()["tt"], STATES)


# CONFIGURATIONS
def merge(function="B", floating=None):
    """A kit three-state merge as blotra.kit describes it after its walk, with M floating while A and B differ."""
    return char.Cell("kit_three_state_merge", ["A", "B"], ["X"], {"X": function}, 1, "holding",
                     ["A", "B", "X", "VDD", "VSS"], "", [], 22, floating={"M": "A ^ B"} if floating is None else floating)


def test_walk_into_a_merge_starts_only_where_nothing_floats():
    states = char.held_states(merge())
    assert states == {((0, 0), 0): ((0, 0),), ((1, 1), 1): ((1, 1),), ((1, 0), 0): ((0, 0), (1, 0)),
                      ((0, 1), 1): ((0, 0), (0, 1))}


def test_walk_into_a_merge_with_holder_reaches_the_held_one_by_b():
    states = char.held_states(merge("B | (A & IQ)"))
    assert states[((1, 0), 1)] == ((1, 1), (1, 0)) and len(states) == 5


def test_merge_arcs_are_the_edges_of_b():
    arcs = {(arc.related, arc.when, arc.edge) for arc in char.arcs(merge())}
    assert arcs == {("B", "!A", "rise"), ("B", "A", "rise"), ("B", "A", "fall"), ("B", "!A", "fall")}


MERGE_STATES = [(0, 0, 0), (0, 1, 1), (1, 0, 0), (1, 1, 1)]


def merge_static(levels, nodes):
    return "".join(f"leak {k} {1e-10 + k * 1e-11} {level} {node}\n" for k, (level, node) in enumerate(zip(levels, nodes))) + \
        "cap A -4.6e-15 4.5e-15\ncap B -3.7e-15 3.8e-15\n"


def test_static_deck_reads_the_floating_node_of_each_state():
    cell = merge()
    deck, states = char.static_deck(cell, char.corners()["tt"], CASES / "kit" / "merge")
    assert states == MERGE_STATES
    assert "let node3_0 = v(xs3.m)" in deck and 'echo "leak 3 $&power3 $&level3 $&node3_0"' in deck


def test_merge_state_whose_floating_node_leaves_its_rail_is_left_out():
    leakage, _ = char.read_static(merge_static([0, 1.2, 0, 1.2], [1.2, 0, 0.7, 0]), merge(), char.corners()["tt"],
                                  MERGE_STATES)
    assert list(leakage) == [(0, 0, 0), (0, 1, 1), (1, 1, 1)]


def test_merge_node_just_inside_its_rail_is_held():
    leakage, _ = char.read_static(merge_static([0, 1.2, 0, 1.2], [1.2, 0.023, 1.177, 0]), merge(),
                                  char.corners()["tt"], MERGE_STATES)
    assert len(leakage) == 4
    leakage, _ = char.read_static(merge_static([0, 1.2, 0, 1.2], [1.2, 0.025, 1.177, 0]), merge(),
                                  char.corners()["tt"], MERGE_STATES)
    assert list(leakage) == [(0, 0, 0), (1, 0, 0), (1, 1, 1)]


def test_merge_state_that_loses_its_level_where_it_floats_is_left_out():
    leakage, _ = char.read_static(merge_static([0, 0.6, 0, 1.2], [1.2, 0, 1.2, 0]), merge(), char.corners()["tt"],
                                  MERGE_STATES)
    assert list(leakage) == [(0, 0, 0), (1, 0, 0), (1, 1, 1)]


@pytest.mark.parametrize("levels", [[0.6, 1.2, 0, 1.2], [0, 1.2, 0, 0.6]])
def test_loop_state_that_the_operating_point_loses_fails(levels):
    # Where A = B no node floats, so the loop must show the level at either end of the list.
    with pytest.raises(char.CharacteriseError, match="where no node floats"):
        char.read_static(merge_static(levels, [1.2, 0, 1.2, 0]), merge(), char.corners()["tt"], MERGE_STATES)


def test_configuration_leakage_line_without_its_floating_node_fails():
    with pytest.raises(char.CharacteriseError, match="cannot read"):
        char.read_static(static_text([0, 1.2, 0, 1.2]), merge(), char.corners()["tt"], MERGE_STATES)


def merge_arc(related="B", edge="fall", when=(("A", 1),)):
    return next(arc for arc in char.arcs(merge()) if (arc.related, arc.edge, arc.side) == (related, edge, when))


def test_merge_arc_that_leaves_the_output_off_its_rail_records_it():
    # B falls with A = 1, so M floats after the edge.
    text = every_point(rise=False).replace(f" {1.2 - 1.2} -1e-10", " 0.0286 -1e-10", 1)
    found = char.read_arc(text, merge_arc(), char.corners()["tt"], merge(), [6.5])
    assert found[(0, 0)]["off_rail_v"] == 0.0286 and "off_rail_v" not in found[(0, 1)]


def test_merge_arc_just_on_its_rail_records_nothing():
    text = every_point(rise=False).replace(f" {1.2 - 1.2} -1e-10", " 0.024 -1e-10", 1)
    assert "off_rail_v" not in char.read_arc(text, merge_arc(), char.corners()["tt"], merge(), [6.5])[(0, 0)]


def test_merge_arc_back_past_half_vdd_fails():
    text = every_point(rise=False).replace(f" {1.2 - 1.2} -1e-10", " 0.61 -1e-10", 1)
    with pytest.raises(char.CharacteriseError, match="did not settle at point 0, 0"):
        char.read_arc(text, merge_arc(), char.corners()["tt"], merge(), [6.5])


def test_configuration_arc_off_its_rail_where_nothing_floats_fails():
    text = every_point(rise=False).replace(f" {1.2 - 1.2} -1e-10", " 0.0286 -1e-10", 1)
    with pytest.raises(char.CharacteriseError, match="did not settle at point 0, 0"):
        char.read_arc(text, merge_arc(), char.corners()["tt"], merge(floating={"M": "A & B & !A"}), [6.5])


# LIBERTY
@pytest.fixture
def group(c_element):
    return "\n".join(liberty.cell_group(c_element, result(c_element), STANDIN))


def timing_groups(text):
    return re.findall(r"      timing \(\) \{\n(.*?)\n      \}\n", text, re.S)


def test_liberty_statetable_and_internal_pin(group):
    assert '''    statetable ("A B", "IQ") {
      table : "L L : - : L, \\
               L H : - : N, \\
               H L : - : N, \\
               H H : - : H";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }''' in group
    assert 'state_function : "IQ";' in group and "function : " not in group.replace("state_function", "")


def test_liberty_leakage_names_the_held_state(group):
    assert re.findall(r'when : "([^"]*)";\n    \}', group) == [
        "!A & !B & !IQ", "!A & B & !IQ", "!A & B & IQ", "A & !B & !IQ", "A & !B & IQ", "A & B & IQ"]


def test_liberty_timing_has_only_the_edge_of_the_arc(group):
    found = {}
    for body in timing_groups(group):
        related = re.search(r'related_pin : "(\w+)"', body)[1]
        when = re.search(r'when : "([^"]*)"', body)[1]
        tables = re.findall(r"^        (\w+) \(delay_template\)", body, re.M)
        assert "timing_sense : positive_unate;" in body
        found[related, when] = tables
    assert found == {("A", "!B"): ["cell_fall", "fall_transition"], ("A", "B"): ["cell_rise", "rise_transition"],
                     ("B", "!A"): ["cell_fall", "fall_transition"], ("B", "A"): ["cell_rise", "rise_transition"]}
    powers = re.findall(r'internal_power \(\) \{\n.*?when : "([^"]*)";\n\s*(\w+)_power', group, re.S)
    assert sorted(powers) == [("!A", "fall"), ("!B", "fall"), ("A", "rise"), ("B", "rise")]


def test_library_with_holding_cells_reads_without_warning(tmp_path):
    for tool in ("sta", "yosys"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    cells = {name: char.describe(name) for name in C_ELEMENTS}
    path = tmp_path / "hr_tt.lib"
    path.write_text(liberty.library(char.corners()["tt"], {name: result(cell) for name, cell in cells.items()},
                                    cells, "tests/cases/standin", STANDIN))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"CELLS [llength [get_lib_cells */*]]\"\nexit\n")
    sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    said = sta.stdout + sta.stderr
    assert sta.returncode == 0 and "CELLS 2" in said, said
    assert not re.search(r"(?im)^\[?(warning|error)", said), said
    yosys = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=60)
    assert yosys.returncode == 0 and not re.search(r"(?i)warning|error", yosys.stdout + yosys.stderr), yosys.stdout + yosys.stderr


def test_missing_standin_folder_fails_in_one_line(tmp_path, capsys):
    assert liberty.main(["hr_cel2_1", "--corners", "tt", "--extracted", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("error: no extracted netlist ")


# VERILOG
def test_primitive_holds_when_the_inputs_differ():
    lines = verilog.primitive(char.describe("hr_cel2_1"))
    rows = lines[lines.index("  table") + 2:lines.index("  endtable")]
    assert [row.strip() for row in rows] == ["0 0 : ? : 0;", "0 1 : ? : -;", "0 x : 0 : -;", "1 0 : ? : -;", "1 1 : ? : 1;",
                                             "1 x : 1 : -;", "x 0 : 0 : -;", "x 1 : 1 : -;"]
    assert lines[:4] == ["primitive hr_cel2_1_state (X, A, B);", "  output X;", "  input A, B;", "  reg X;"]


def test_module_gives_each_arc_its_one_edge():
    cell = char.describe("hr_cel2_1")
    text = verilog.module(cell, figures(cell))
    assert "  hr_cel2_1_state held (X, A, B);" in text
    # The arcs are ordered A when !B, A when B, B when !A, B when A, at delays 0.08 up; the point adds 0.03.
    assert "    if (B == 1'b0) (A => X) = (0.1100, 0.1100);" in text
    assert "    if (B == 1'b1) (A => X) = (0.1200, 0.1200);" in text
    assert "    if (A == 1'b1) (B => X) = (0.1400, 0.1400);" in text


def test_module_without_the_figures_of_an_arc_fails():
    cell = char.describe("hr_cel2_1")
    partial = figures(cell)
    del partial["arcs"]["hr_cel2_1_B_X_A1_rise"]
    with pytest.raises(char.CharacteriseError, match="no tt figures for the arc hr_cel2_1_B_X_A1_rise"):
        verilog.module(cell, partial)


BENCH = """`timescale 1ns/1ps
module bench;
  reg A, B;
  wire X;
  hr_cel2_1 element (.A(A), .B(B), .X(X));
  task step(input a, input b);
    begin
      A = a; B = b;
      #0.05 $display("early %b%b %b", A, B, X);
      #1 $display("late %b%b %b", A, B, X);
    end
  endtask
  initial begin
    step(0, 0); step(1, 0); step(1, 1); step(0, 1); step(0, 0); step(0, 1); step(1, 1); step(1, 0); step(0, 0);
    $finish;
  end
endmodule
"""


def test_model_follows_when_equal_and_holds_otherwise(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    cell = char.describe("hr_cel2_1")
    (tmp_path / "hr_cel2_1.v").write_text(verilog.module(cell, figures(cell)))
    (tmp_path / "bench.v").write_text(BENCH)
    built = subprocess.run(["iverilog", "-gspecify", "-o", "bench.vvp", "bench.v", "hr_cel2_1.v"], cwd=tmp_path,
                           capture_output=True, text=True, timeout=60)
    assert built.returncode == 0 and not built.stderr, built.stderr
    ran = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    late = re.findall(r"^late (\d\d) (\w)$", ran.stdout, re.M)
    assert late == [("00", "0"), ("10", "0"), ("11", "1"), ("01", "1"), ("00", "0"), ("01", "0"), ("11", "1"),
                    ("10", "1"), ("00", "0")]
    # 50 ps after an edge X has not moved yet, since every specify delay is longer.
    early = re.findall(r"^early (\d\d) (\w)$", ran.stdout, re.M)
    assert [level for _, level in early] == ["x", "0", "0", "1", "1", "0", "0", "1", "1"]


# DATASHEET
def test_datasheet_lists_one_edge_for_each_arc():
    # The tables beside the kit's configurations have tests of their own.
    cell = dataclasses.replace(char.describe("hr_cel2_1"), kit_configurations=[])
    data = {"hr_cel2_1": {**figures(cell), "leakage_pw": {"000": 120.0, "111": 100.0},
                          "capacitance_pf": {"A": [0.0038, 0.0037], "B": [0.0031, 0.0031]}}}
    text = datasheet.sheet(cell, data, {}, STANDIN)
    assert "| A to X rise when B, delay (ps) | 120.0 |" in text
    assert "| A to X fall when !B, delay (ps) | 110.0 |" in text
    assert "rise plus fall" not in text and "Next state: X = A & B | (A | B) & IQ, where IQ is the level held." in text
