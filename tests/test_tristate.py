import itertools
import os
import re
import shutil
import subprocess
import sys

import pytest

from blotra import characterise as char, datasheet, kit, liberty, tristate, verilog

from conftest import CASES, ROOT

STANDIN = CASES / "standin"
CASE = CASES / "tristate" / "hr_tt.lib"
CELL = "hr_einvn_2"
KIT = ["sg13g2_einvn_2", "sg13g2_ebufn_2"]


@pytest.fixture
def cell():
    return char.describe(CELL)


@pytest.fixture
def tt():
    return char.corners()["tt"]


def arc_named(cell, timing, edge=None):
    return next(arc for arc in char.arcs(cell) if arc.timing == timing and arc.edge == edge)


def with_cell_file(tmp_path, old, new):
    """A copy of hr_einvn_2 whose cell.toml says something else."""
    shutil.copytree(ROOT / "cells" / CELL, tmp_path / CELL)
    path = tmp_path / CELL / "cell.toml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return tmp_path


def other_cell(inputs, function, condition):
    return char.Cell("tbuf", inputs, ["Z"], {"Z": function}, 1.0, "tristate", inputs + ["Z", "VDD", "VSS"], "a test cell",
                     [], 4, {"Z": condition})


# ARCS
def test_inverter_has_a_data_arc_and_an_enable_and_a_disable_arc_for_each_level(cell):
    found = {(arc.related, arc.timing, arc.edge, arc.sense, arc.when, arc.enable) for arc in char.arcs(cell)}
    assert found == {("A", "combinational", None, "negative_unate", "", (("TE_B", 0),)),
                     ("TE_B", "three_state_enable", "rise", "negative_unate", "!A", ()),
                     ("TE_B", "three_state_enable", "fall", "negative_unate", "A", ()),
                     ("TE_B", "three_state_disable", "rise", "positive_unate", "A", ()),
                     ("TE_B", "three_state_disable", "fall", "positive_unate", "!A", ())}


def test_three_state_tags_name_the_kind_and_the_edge(cell):
    tags = [arc.tag for arc in char.arcs(cell)]
    assert tags[0] == "hr_einvn_2_A_Z"
    assert "hr_einvn_2_TE_B_Z_A1_disable_rise" in tags and "hr_einvn_2_TE_B_Z_A0_enable_rise" in tags
    assert len(set(tags)) == 5


def test_active_high_enable_turns_the_senses_over():
    found = {(arc.related, arc.timing, arc.edge, arc.sense, arc.enable) for arc in char.arcs(other_cell(["A", "EN"], "A", "!EN"))}
    assert found == {("A", "combinational", None, "positive_unate", (("EN", 1),)),
                     ("EN", "three_state_enable", "rise", "positive_unate", ()),
                     ("EN", "three_state_enable", "fall", "positive_unate", ()),
                     ("EN", "three_state_disable", "rise", "negative_unate", ()),
                     ("EN", "three_state_disable", "fall", "negative_unate", ())}


def test_two_side_states_with_one_enable_edge_fail():
    with pytest.raises(char.CharacteriseError, match="which one timing table cannot hold"):
        char.arcs(other_cell(["A", "B", "TE_B"], "A & B", "TE_B"))


@pytest.mark.parametrize("old, new, message", [
    ('three_state = { Z = "TE_B" }', 'three_state = { Z = "EN" }', r"three_state of Z names \['EN'\], not inputs"),
    ('function = { Z = "!A" }', 'function = { Z = "!A & !TE_B" }', r"function of Z names \['TE_B'\], which turn it off"),
    ('three_state = { Z = "TE_B" }', 'three_state = { Z = "TE_B | !TE_B" }', "three_state of Z is always true"),
    ('three_state = { Z = "TE_B" }', 'three_state = { Z = "TE_B & !TE_B" }', "three_state of Z is never true"),
    ('three_state = { Z = "TE_B" }', "three_state = {}", "needs an off condition"),
])
def test_garbled_three_state_fails(tmp_path, old, new, message):
    with pytest.raises(char.CharacteriseError, match=message):
        char.describe(CELL, with_cell_file(tmp_path, old, new))


def test_kit_cell_has_the_arcs_of_ours(cell):
    library = kit.read_liberty(kit.kit_file(kit.KIT_LIBERTY), ["sg13g2_einvn_2"])
    beside = kit.describe("sg13g2_einvn_2", cell, kit.kit_file(kit.KIT_CIRCUIT), library["sg13g2_einvn_2"])
    assert beside.three_state == {"Z": "TE_B"}
    assert [arc.tag.removeprefix("sg13g2_einvn_2") for arc in char.arcs(beside)] == \
        [arc.tag.removeprefix(CELL) for arc in char.arcs(cell)]


# DECKS
def test_enable_deck_precharges_the_output_to_the_other_rail_and_lets_go_before_the_edge(cell, tt):
    deck, window = char.arc_deck(cell, arc_named(cell, "three_state_enable", "rise"), tt, STANDIN)
    release = char.START_NS - char.RELEASE_NS
    assert f"VPRE pre 0 PWL(0 0.001 {release:g}n 0.001 {release + 0.01:g}n 0)" in deck
    assert "BPRE0_0 out0_0 0 i=v(pre)*(v(out0_0)-0)" in deck
    assert f"VIN0 in0 0 PWL(0 1.2 {char.START_NS}n 1.2 " in deck and "VA side_A 0 0" in deck
    assert f"meas tran p0_0mid when v(out0_0)=0.6 rise=1 td={char.START_NS:g}n" in deck
    assert "RPULL" not in deck
    assert window == pytest.approx(max(char.SLEWS_NS) * char.RAMP_PER_SLEW + char.SETTLE_NS)


@pytest.mark.parametrize("edge, rail, sign", [("rise", "1.2", "+"), ("fall", "0", "-")])
def test_disable_deck_pulls_toward_the_opposite_rail_and_waits_for_a_tenth_of_vdd(cell, tt, edge, rail, sign):
    deck, _ = char.arc_deck(cell, arc_named(cell, "three_state_disable", edge), tt, STANDIN)
    assert f"VPULL pull 0 {rail}\n" in deck and "RPULL0_0 out0_0 pull 10000" in deck
    assert f"VIN0 in0 0 PWL(0 0 {char.START_NS}n 0 " in deck
    assert f"let p0_0target = p0_0held {sign} 0.12" in deck
    assert f"meas tran p0_0moved when v(out0_0)=$&p0_0target {edge}=1 td={char.START_NS:g}n" in deck
    assert "VPRE" not in deck


def test_data_arc_holds_the_output_on(cell, tt):
    deck, *_ = char.arc_deck(cell, arc_named(cell, "combinational"), tt, STANDIN)
    assert "VTE_B side_TE_B 0 0\n" in deck


def test_static_deck_sweeps_the_output_off_at_both_data_levels(cell, tt):
    deck, states = char.static_deck(cell, tt, STANDIN)
    assert states == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert "VOZ0_TE_B oin_Z0_TE_B 0 1.2" in deck and "VOZ0_A oin_Z0_A 0 0" in deck and "VOZ1_A oin_Z1_A 0 1.2" in deck
    assert 'echo "offcap Z 1 $&oZ1r $&oZ1f"' in deck
    # TE_B is measured at both levels of A, and A with the output on.
    assert "VCTE_B_A cside_TE_B_A 0 0" in deck and "VCTE_B_1_A cside_TE_B_1_A 0 1.2" in deck
    assert "VCA_TE_B cside_A_TE_B 0 0" in deck


# READING
def enable_line(i, j, held=0.0, end=1.2):
    return f"point {i} {j} 2.3e-10 2.9e-10 2.8e-10 3.0e-10 -2e-14 {held} {end} -1e-11"


def disable_line(i, j, held=0.1):
    return f"point {i} {j} 2.3e-10 2.8e-10 -1e-15 {held} -1e-11"


def every(line, **change):
    return "\n".join(line(i, j, **change) for i in range(5) for j in range(5))


def test_enable_arc_reads_its_one_edge(cell, tt):
    found = char.read_arc(every(enable_line), arc_named(cell, "three_state_enable", "rise"), tt, cell, [6.7])
    assert set(found[(2, 3)]) == {"rise", "leak"}
    assert found[(2, 3)]["rise"][:2] == pytest.approx((0.06, 0.02))


@pytest.mark.parametrize("change, message", [({"held": 0.025}, "was not at the opposite rail"),
                                             ({"end": 1.17}, "did not settle")])
def test_enable_arc_away_from_its_rails_fails(cell, tt, change, message):
    with pytest.raises(char.CharacteriseError, match=message):
        char.read_arc(every(enable_line, **change), arc_named(cell, "three_state_enable", "rise"), tt, cell, [6.7])


def test_enable_arc_with_missing_points_or_a_failed_measurement_fails(cell, tt):
    arc = arc_named(cell, "three_state_enable", "rise")
    with pytest.raises(char.CharacteriseError, match="1 grid points read"):
        char.read_arc(enable_line(0, 0), arc, tt, cell, [6.7])
    with pytest.raises(char.CharacteriseError, match="a measurement failed"):
        char.read_arc(every(enable_line).replace("2.9e-10", "failed", 1), arc, tt, cell, [6.7])


def test_disable_transition_is_its_delay_and_never_negative(cell, tt):
    found = char.read_arc(every(disable_line), arc_named(cell, "three_state_disable", "rise"), tt, cell, [6.7])
    assert found[(0, 0)]["rise"][0] == found[(0, 0)]["rise"][1] == pytest.approx(0.05)
    early = every(disable_line, held=1.1).replace("2.3e-10 2.8e-10", "2.3e-10 2.1e-10")
    found = char.read_arc(early, arc_named(cell, "three_state_disable", "fall"), tt, cell, [6.7])
    assert found[(0, 0)]["fall"][:2] == pytest.approx((-0.02, 0.0))


@pytest.mark.parametrize("edge, rail", [("rise", 0.0), ("fall", 1.2)])
def test_disable_from_a_level_just_past_a_third_of_vdd_off_its_rail_fails(cell, tt, edge, rail):
    arc = arc_named(cell, "three_state_disable", edge)
    away = 1 if edge == "rise" else -1
    inside = every(disable_line, held=rail + away * (0.4 - 0.001))
    assert len(char.read_arc(inside, arc, tt, cell, [6.7])) == 25
    with pytest.raises(char.CharacteriseError, match="of VDD off its rail against the pull"):
        char.read_arc(every(disable_line, held=rail + away * (0.4 + 0.001)), arc, tt, cell, [6.7])


def static_text(offcaps=("offcap Z 0 -3.6e-15 3.5e-15", "offcap Z 1 -3.8e-15 3.7e-15")):
    lines = [f"leak {k} 1e-10" for k in range(4)]
    lines += ["cap A -8.4e-15 8.4e-15", "cap TE_B -6.0e-15 6.0e-15", "cap TE_B -4.8e-15 4.8e-15", *offcaps]
    return "\n".join(lines) + "\n"


def test_off_capacitance_and_control_capacitance_are_means_of_their_copies(cell, tt):
    _, capacitance = char.read_static(static_text(), cell, tt, [(0, 0), (0, 1), (1, 0), (1, 1)])
    assert capacitance["Z"] == pytest.approx((3.7e-3 / 1.2, 3.6e-3 / 1.2))
    assert capacitance["TE_B"] == pytest.approx((4.5e-3, 4.5e-3))


def test_static_run_without_every_off_capacitance_fails(cell, tt):
    with pytest.raises(char.CharacteriseError, match="1 off capacitances of Z read, 2 expected"):
        char.read_static(static_text(offcaps=("offcap Z 0 -3.6e-15 3.5e-15",)), cell, tt, [(0, 0), (0, 1), (1, 0), (1, 1)])


# LIBERTY
def grid(edges, delay):
    return {(i, j): {"leak": 1e-10, **{edge: (delay + 0.01 * i + 0.02 * j, 0.04 + 0.01 * j, 0.005) for edge in edges}}
            for i in range(len(char.SLEWS_NS)) for j in range(len(char.LOADS_PF))}


def result(cell):
    return {"arcs": [(arc, grid([arc.edge] if arc.edge else ["rise", "fall"], 0.05 + 0.01 * k))
                     for k, arc in enumerate(char.arcs(cell))],
            "leakage": {state: 100.0 + 10 * k for k, state in enumerate(itertools.product((0, 1), repeat=2))},
            "capacitance": {"A": (0.0071, 0.0070), "TE_B": (0.0047, 0.0047), "Z": (0.0030, 0.0032)}}


@pytest.fixture
def group(cell):
    return "\n".join(liberty.cell_group(cell, result(cell), STANDIN))


def timing_groups(text):
    return re.findall(r"      timing \(\) \{\n(.*?)\n      \}\n", text, re.S)


def test_liberty_output_is_three_state_with_its_off_capacitance(group):
    pin = group[group.index("    pin (Z) {"):group.index("      timing () {")]
    assert '      three_state : "TE_B";\n      capacitance : 0.0031;\n' in pin
    assert "rise_capacitance : 0.003;" in pin and "fall_capacitance : 0.0032;" in pin
    assert 'function : "!A";' in pin and 'direction : "output";' in pin


def test_liberty_tables_of_z_take_the_load_plus_the_capacitance_of_their_edge_as_index(cell, group):
    # OpenSTA adds Z's own capacitance to the net, so each table of Z is indexed by the external load plus the
    # capacitance of its edge, 3.0 fF for rise and 3.2 fF for fall, and keeps the figures of the external load.
    pin = group[group.index("    pin (Z) {"):group.index("    pin (A) {")]
    found = re.findall(r"^        (\w+) \((?:delay|energy)_template\) \{\n.*?index_2 \(\"([^\"]*)\"\);", pin, re.M | re.S)
    assert len(found) == 16
    for kind, index in found:
        own = 0.0030 if "rise" in kind else 0.0032
        assert [float(value) for value in index.split(", ")] == pytest.approx([load + own for load in char.loads(cell)],
                                                                               abs=1e-12), kind
    first = re.search(r"cell_rise \(delay_template\) \{.*?values \( \\\n\s*\"([^\"]*)\"", pin, re.S)[1]
    assert first.split(", ")[:2] == ["0.05", "0.07"]
    assert "      max_capacitance : 0.303;\n" in pin


def test_liberty_timing_groups_of_each_kind(group):
    found = []
    for body in timing_groups(group):
        kind = re.search(r"timing_type : (\w+);", body)[1]
        found.append((re.search(r'related_pin : "(\w+)"', body)[1], kind, re.search(r"timing_sense : (\w+);", body)[1],
                      re.findall(r"^        (\w+) \(delay_template\)", body, re.M)))
        assert "when :" not in body
    tables = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    assert found == [("A", "combinational", "negative_unate", tables),
                     ("TE_B", "three_state_enable", "negative_unate", tables),
                     ("TE_B", "three_state_disable", "positive_unate", tables)]


def test_liberty_disable_rise_is_the_arc_that_leaves_0(cell, group):
    # The arcs count up from 0.05 ns in the order of char.arcs, and the disable that leaves 0 (A = 1) is the fifth.
    disable = timing_groups(group)[2]
    rise = re.search(r"cell_rise \(delay_template\) \{.*?values \( \\\n\s*\"([^\"]*)\"", disable, re.S)[1]
    assert rise.split(", ")[0] == "0.09"
    assert [arc.tag for arc in char.arcs(cell)][4] == "hr_einvn_2_TE_B_Z_A1_disable_rise"


def test_liberty_energy_only_for_the_data_and_enable_arcs(group):
    powers = re.findall(r'internal_power \(\) \{\n\s*related_pin : "(\w+)";\n(.*?)\n      \}', group, re.S)
    assert [(related, re.findall(r"(\w+_power) \(energy_template\)", body)) for related, body in powers] == \
        [("A", ["rise_power", "fall_power"]), ("TE_B", ["rise_power", "fall_power"])]


def test_liberty_leakage_of_every_input_state(group):
    assert re.findall(r'when : "([^"]*)";\n    \}', group) == ["!A & !TE_B", "!A & TE_B", "A & !TE_B", "A & TE_B"]


@pytest.mark.parametrize("made", [True, False])
def test_library_with_the_three_state_inverter_reads_without_warning(tmp_path, cell, tt, made):
    # The case Liberty of the stand-in has negative disable delays and zero disable transitions at slow edges.
    for tool in ("sta", "yosys"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    path = tmp_path / "hr_tt.lib"
    path.write_text(liberty.library(tt, {CELL: result(cell)}, {CELL: cell}, "tests/cases/standin", STANDIN) if made
                    else CASE.read_text())
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"CELLS [llength [get_lib_cells */*]]\"\nreport_lib_cell hr_tt/{CELL}\nexit\n")
    sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    said = sta.stdout + sta.stderr
    assert sta.returncode == 0 and "CELLS 1" in said, said
    assert not re.search(r"(?im)^\[?(warning|error)", said), said
    # OpenSTA names the enable arcs by the level reached from Z and the disable arcs by the level left.
    assert " Z tristate enable=!TE_B function=!A" in said
    arcs = re.sub(r"\s+", " ", said[said.index("Timing arcs"):])
    assert "TE_B -> Z tristate enable v -> Z1 v -> Z0 TE_B -> Z tristate disable ^ -> 0Z ^ -> 1Z" in arcs, said
    yosys = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=60)
    assert yosys.returncode == 0 and not re.search(r"(?i)warning|error", yosys.stdout + yosys.stderr), yosys.stdout + yosys.stderr


# VERILOG
DELAYS = {"hr_einvn_2_A_Z": {"rise": 0.085, "fall": 0.075},
          "hr_einvn_2_TE_B_Z_A0_enable_rise": {"rise": 0.061}, "hr_einvn_2_TE_B_Z_A1_enable_fall": {"fall": 0.081},
          "hr_einvn_2_TE_B_Z_A1_disable_rise": {"rise": 0.058}, "hr_einvn_2_TE_B_Z_A0_disable_fall": {"fall": 0.022}}


def figures(delays=DELAYS):
    return {"arcs": {tag: {"points": {"1,1": {edge: (delay, delay, 0.01) for edge, delay in edges.items()}}}
                     for tag, edges in delays.items()}}


def test_model_is_a_notif0_with_six_delays_from_te_b(cell):
    text = verilog.module(cell, figures())
    assert "  notif0 drive_Z (Z, A, TE_B);" in text and "assign" not in text
    assert "    (A => Z) = (0.0850, 0.0750);" in text
    # Verilog's order is 01, 10, 0z, z1, 1z, z0.
    assert "    (TE_B => Z) = (0.0610, 0.0810, 0.0580, 0.0610, 0.0220, 0.0810);" in text


@pytest.mark.parametrize("function, condition, lines", [
    ("A", "!EN", ["  bufif1 drive_Z (Z, A, EN);"]),
    ("!A", "EN", ["  notif0 drive_Z (Z, A, EN);"]),
    ("A & B", "EN | !B", ["  wire Z_data = A & B;", "  wire Z_off = EN | ~B;", "  bufif0 drive_Z (Z, Z_data, Z_off);"]),
])
def test_driver_of_other_three_state_forms(function, condition, lines):
    assert verilog.driver(other_cell(["A", "B", "EN"], function, condition), "Z") == lines


def test_model_without_a_disable_arc_fails(cell):
    partial = figures({tag: edges for tag, edges in DELAYS.items() if "disable_fall" not in tag})
    with pytest.raises(char.CharacteriseError, match="no tt figures for the arc hr_einvn_2_TE_B_Z_A0_disable_fall"):
        verilog.module(cell, partial)


def test_model_of_an_output_that_a_control_cannot_drive_low_fails():
    # Z = 1 when EN = 1: the control turns Z on only to 1 and off only from 1.
    cell = other_cell(["EN"], "1", "!EN")
    delays = {arc.tag: {arc.edge: 0.05} for arc in char.arcs(cell)}
    with pytest.raises(char.CharacteriseError, match="no arc from EN gives the z0, 0z delay of Z"):
        verilog.module(cell, figures(delays))


BENCH = """`timescale 1ns/1ps
module bench;
  reg A, TE_B;
  wire Z;
  hr_einvn_2 driver (.A(A), .TE_B(TE_B), .Z(Z));
  task step(input a, input te_b);
    begin
      A = a; TE_B = te_b;
      #0.04 $display("early %b%b %b", A, TE_B, Z);
      #1 $display("late %b%b %b", A, TE_B, Z);
    end
  endtask
  initial begin
    step(0, 0); step(0, 1); step(1, 1); step(1, 0); step(1, 1); step(0, 1); step(0, 0);
    $finish;
  end
endmodule
"""


def test_model_drives_not_a_when_enabled_and_floats_otherwise(tmp_path, cell):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    (tmp_path / f"{CELL}.v").write_text(verilog.module(cell, figures()))
    (tmp_path / "bench.v").write_text(BENCH)
    built = subprocess.run(["iverilog", "-gspecify", "-o", "bench.vvp", "bench.v", f"{CELL}.v"], cwd=tmp_path,
                           capture_output=True, text=True, timeout=60)
    assert built.returncode == 0 and not built.stderr, built.stderr
    ran = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    late = re.findall(r"^late (\d\d) (\w)$", ran.stdout, re.M)
    assert late == [("00", "1"), ("01", "z"), ("11", "z"), ("10", "0"), ("11", "z"), ("01", "z"), ("00", "1")], ran.stdout
    # 40 ps after each edge: the 1 to z delay of 22 ps has passed and the 0 to z delay of 58 ps has not.
    early = re.findall(r"^early (\d\d) (\w)$", ran.stdout, re.M)
    assert [level for _, level in early] == ["x", "z", "z", "z", "0", "z", "z"], ran.stdout


# DATASHEET
def test_datasheet_lists_each_enable_and_disable_edge(cell):
    ours = {**figures(), "leakage_pw": {"00": 140.0, "11": 120.0},
            "capacitance_pf": {"A": [0.0071, 0.007], "TE_B": [0.0047, 0.0047], "Z": [0.003, 0.003]}}
    for tag, entry in ours["arcs"].items():
        arc = next(arc for arc in char.arcs(cell) if arc.tag == tag)
        entry.update({"related": arc.related, "pin": arc.pin, "when": arc.when, **({"edge": arc.edge} if arc.edge else {}),
                      **({"timing": arc.timing} if arc.timing != "combinational" else {})})
        if not arc.edge:
            entry["points"]["1,1"] = {"rise": (0.085, 0.07, 0.012), "fall": (0.075, 0.05, 0.003)}
    beside = {name: {**ours, "area_um2": 16.33} for name in KIT}
    text = datasheet.sheet(cell, {CELL: ours}, beside, STANDIN)
    assert "| TE_B to Z disable, 0 to z when A, delay (ps) | 58.0 | 58.0 | 58.0 |" in text
    assert "| TE_B to Z disable, 1 to z when !A, delay (ps) | 22.0 | 22.0 | 22.0 |" in text
    assert "| TE_B to Z enable, z to 1 when !A, energy (fJ) | 10.00 | 10.00 | 10.00 |" in text
    assert "disable, 0 to z when A, energy" not in text and "10 kohm pull" in text


# OWN CHECK
def liberty_text(change=None):
    text = CASE.read_text()
    return change(text) if change else text


def double_capacitance(text):
    found = re.search(r"(    pin \(Z\) \{\n(?:.*\n)*?      capacitance : )(\S+);", text)
    return text[:found.start(2)] + f"{float(found[2]) * 2:g}" + text[found.end(2):]


def swap_disable_edges(text):
    """The values of the disable group's cell_rise and cell_fall swapped, each table keeping its index."""
    start = text.index("timing_type : three_state_disable;")
    end = text.index("\n      }\n", start)
    body = text[start:end]
    # The group holds cell_rise, rise_transition, cell_fall and fall_transition in this order.
    blocks = list(re.finditer(r"values \( \\\n(.*?)\n          \);", body, re.S))
    rise, fall = blocks[0], blocks[2]
    body = body[:rise.start(1)] + fall[1] + body[rise.end(1):fall.start(1)] + rise[1] + body[fall.end(1):]
    return text[:start] + body + text[end:]


def scale_disable_entry(edge, factor):
    """A change of the case Liberty that scales the disable delay of the edge at 40 ps and 12 fF, the second row
    and the second column of its table."""
    def change(text):
        start = text.index(f"cell_{edge} (delay_template)", text.index("timing_type : three_state_disable;"))
        row = list(re.finditer(r'^ *"([^"]*)"', text[start:], re.M))[1]
        values = row[1].split(", ")
        values[1] = liberty.number(float(values[1]) * factor)
        return text[:start + row.start(1)] + ", ".join(values) + text[start + row.end(1):]
    return change


def stated(path=CASE):
    return tristate.stated(path, CELL, "Z", "TE_B", tristate.SLEW_NS, 0.012)


def test_case_liberty_states_the_stand_in_figures():
    figures = stated()
    assert figures["capacitance_ff"] == pytest.approx(3.03, abs=0.01)
    assert figures["disable_rise_ps"] == pytest.approx(58.5, abs=0.1)
    assert figures["disable_fall_ps"] == pytest.approx(21.8, abs=0.1)


@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    """What blotra.tristate prints for the stand-in against the case Liberty, run as signoff runs it."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("tristate")
    header = folder / "header.spice"
    header.write_text("\n".join(char.header(char.corners()["tt"])) + "\n")
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    environment |= {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(STANDIN / f"{CELL}.spice"),
                    "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "tt"}
    ran = subprocess.run([sys.executable, "-m", "blotra.tristate", CELL, "--liberty", str(CASE)], cwd=ROOT,
                         env=environment, capture_output=True, text=True, timeout=300)
    return ran, {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", ran.stdout, re.M)}


def test_check_passes_on_the_liberty_of_the_same_netlist(checked):
    ran, figures = checked
    assert ran.returncode == 0, ran.stderr
    assert figures["capacitance_error_pct"] < 1 and figures["disable_error_pct"] < 1
    assert {"capacitance_ff", "disable_rise_ps", "disable_fall_ps", "disable_rise_liberty_ps"} <= set(figures)


def bench_against(monkeypatch, tmp_path, measured, change):
    """blotra.tristate's exit code on the changed case Liberty, with the given figures in place of its ngspice run."""
    monkeypatch.setattr(tristate, "measure", lambda *arguments: (char.describe(CELL), "Z", "TE_B", measured))
    for name, value in {"SIGNOFF_HEADER": "header", "SIGNOFF_NETLIST": "netlist", "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "tt"}.items():
        monkeypatch.setenv(name, value)
    path = tmp_path / "hr_tt.lib"
    path.write_text(liberty_text(change))
    return tristate.main([CELL, "--liberty", str(path)])


@pytest.mark.parametrize("change, message", [(double_capacitance, "the off capacitance differs by 100"),
                                             (swap_disable_edges, "the disable rise differs by")])
def test_check_fails_on_a_doubled_capacitance_or_swapped_disable_edges(checked, monkeypatch, tmp_path, capsys, change, message):
    _, figures = checked
    measured = {name: figures[name] for name in ("capacitance_ff", "disable_rise_ps", "disable_fall_ps")}
    assert bench_against(monkeypatch, tmp_path, measured, change) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("factor, passes", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_disable_entry_at_the_load_plus_the_capacitance_just_inside_and_just_past_its_tolerance(monkeypatch, tmp_path, capsys,
                                                                                             edge, factor, passes):
    # The figures that the case Liberty states stand for the measurement, and only the entry at 12 fF plus Z's
    # capacitance of the edge moves.
    assert bench_against(monkeypatch, tmp_path, stated(), scale_disable_entry(edge, factor)) == (0 if passes else 1)
    said = capsys.readouterr()
    assert float(re.search(rf"^disable_{edge}_error_pct = (\S+)$", said.out, re.M)[1]) == pytest.approx(
        abs(factor - 1) * 100, abs=0.002)
    assert (f"the disable {edge} differs by" in said.err) is not passes, said.err


MEASURED = {"capacitance_ff": 3.0, "disable_rise_ps": 60.0, "disable_fall_ps": 20.0}


@pytest.mark.parametrize("name", ["capacitance_ff", "disable_rise_ps", "disable_fall_ps"])
@pytest.mark.parametrize("factor, passes", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_each_figure_just_inside_and_just_past_its_tolerance_both_ways(name, factor, passes):
    _, mismatches = tristate.compare({**MEASURED, name: MEASURED[name] * factor}, MEASURED)
    assert (not mismatches) is passes, mismatches


@pytest.mark.parametrize("rise, fall", [(1.03, 1.01), (1.01, 1.03)])
def test_disable_error_is_the_worse_edge_in_either_order(rise, fall):
    figures, _ = tristate.compare({**MEASURED, "disable_rise_ps": 60.0 * rise, "disable_fall_ps": 20.0 * fall}, MEASURED)
    assert figures["disable_error_pct"] == pytest.approx(3.0)


def test_zero_measurement_fails():
    with pytest.raises(tristate.TristateError, match="zero"):
        tristate.compare(MEASURED, {**MEASURED, "disable_fall_ps": 0.0})


def replace_in_case(old, new, count=1):
    def change(text):
        assert old in text
        return text.replace(old, new, count)
    return change


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:text.index("\n", len(text) // 2) + 1], "ends inside"),
    (lambda text: text[:text.index("index_1")] + "index_1", "ends inside"),
    (replace_in_case("delay_model : table_lookup;", "delay_model table_lookup;"), "followed by 'table_lookup'"),
    (lambda text: text + "cell (extra) {\n}\n", "goes on after its library group"),
    (replace_in_case("cell (hr_einvn_2)", "cell (hr_einvn_3)"), "0 cells named hr_einvn_2"),
    (replace_in_case('      three_state : "TE_B";\n', ""), "Z of hr_einvn_2 has no three_state"),
    (lambda text: re.sub(r"(pin \(Z\) \{\n(?:.*\n)*?)      capacitance : \S+;\n", r"\1", text, count=1), "has no capacitance"),
    (lambda text: re.sub(r"(pin \(Z\) \{\n(?:.*\n)*?      capacitance : )\S+;", r"\g<1>3.O3e-3;", text, count=1), "not a number"),
    (replace_in_case("      rise_capacitance : 0.00303388;\n", ""), "Z of hr_einvn_2 has no rise_capacitance"),
    (replace_in_case("      fall_capacitance : 0.00303195;\n", ""), "Z of hr_einvn_2 has no fall_capacitance"),
    (replace_in_case("rise_capacitance : 0.00303388;", "rise_capacitance : 3.O3e-3;"), "rise_capacitance of Z is '3.O3e-3', not a"),
    (replace_in_case("timing_type : three_state_disable;", "timing_type : three_state_enable;"), "0 three_state_disable groups"),
    (lambda text: text[:text.index("timing_type : three_state_disable;")] + text[text.index("timing_type : three_state_disable;"):]
     .replace("cell_fall", "cell_rise", 1), "2 cell_rise tables"),
    (lambda text: re.sub(r'index_2 \("0\.00503(388|195), 0\.01503\1, 0\.04303\1, 0\.12303\1, 0\.30303\1"\)',
                         'index_2 ("0.002, 0.012, 0.04, 0.12, 0.3")', text),
     r"no index_2 of cell_rise of the disable of Z is the load 0.012 plus rise_capacitance 0.00303388, 0.01503388"),
    (lambda text: text.replace('"0.00503388, 0.01503388,', '"0.00503195, 0.01503195,'),
     "no index_2 of cell_rise of the disable of Z is the load 0.012 plus rise_capacitance"),
    (lambda text: text.replace('index_2 ("0.00503388, 0.01503388,', 'index_2 ("0.00503388", "0.01503388,'),
     "2 strings in index_2"),
    (lambda text: text.replace('index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");', "index_1 : 0.01;"), "has no index_1 list"),
    (lambda text: re.sub(r'"0\.15548, 0\.17306, 0\.20924, 0\.2959, 0\.49853" \\\n', "", text), "rows for 5 slews"),
    (replace_in_case('time_unit : "1ns"', 'time_unit : "1ps"'), "the time unit is not 1ns"),
    (replace_in_case("{", "(", 3), "where"),
])
def test_garbled_liberty_fails(tmp_path, change, message):
    path = tmp_path / "hr_tt.lib"
    path.write_text(liberty_text(change))
    with pytest.raises(tristate.TristateError, match=message):
        stated(path)


@pytest.mark.parametrize("offset, passes", [(0.9e-9, True), (-0.9e-9, True), (1.1e-9, False), (-1.1e-9, False)])
def test_index_just_inside_and_just_past_the_load_plus_the_capacitance(tmp_path, offset, passes):
    path = tmp_path / "hr_tt.lib"
    path.write_text(liberty_text(replace_in_case("0.01503388,", f"{0.01503388 + offset:.10g},", count=-1)))
    if passes:
        assert stated(path) == stated()
    else:
        with pytest.raises(tristate.TristateError, match="no index_2 of cell_rise of the disable of Z is the load 0.012"):
            stated(path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(tristate.TristateError, match="cannot read the Liberty"):
        stated(tmp_path / "hr_tt.lib")


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the netlist"),
    ("* nothing here\n", "no complete .subckt hr_einvn_2"),
    (".subckt hr_einvn_2 A TE_B Y VDD VSS\n.ends hr_einvn_2\n", "has ports"),
])
def test_missing_or_garbled_netlist_fails(tmp_path, cell, text, message):
    path = tmp_path / f"{CELL}.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(tristate.TristateError, match=message):
        tristate.ports(path, cell)


def test_files_that_are_not_text_fail(tmp_path, cell):
    path = tmp_path / "binary"
    path.write_bytes(b"\xff\xfe")
    with pytest.raises(tristate.TristateError, match="binary: the netlist is not text"):
        tristate.ports(path, cell)
    with pytest.raises(tristate.TristateError, match="the Liberty .*binary is not text"):
        stated(path)
    with pytest.raises(tristate.TristateError, match="binary: cannot read the corners"):
        tristate.corner_liberty("tt", path)


ECHOED = "sweep 0 -3.6e-15 3.6e-15\nsweep 1 -3.6e-15 3.6e-15\ndisable rise 2.3e-10 0.1 2.9e-10\ndisable fall 2.3e-10 1.0 2.5e-10\n"


def test_echoed_figures_are_read():
    assert tristate.read(ECHOED, 2, 1.2) == pytest.approx({"capacitance_ff": 3.0, "disable_rise_ps": 60.0,
                                                           "disable_fall_ps": 20.0})


@pytest.mark.parametrize("text, message", [
    (ECHOED.replace("sweep 1 -3.6e-15 3.6e-15\n", ""), "printed 1 of 2 sweeps"),
    (ECHOED.replace("disable fall 2.3e-10 1.0 2.5e-10\n", ""), r"the disables \['rise'\]"),
    (ECHOED.replace("2.5e-10", "failed"), "not a number"),
    (ECHOED.replace("disable rise 2.3e-10 0.1 2.9e-10", "disable rise 2.3e-10 0.1"), "cannot read the line"),
    (ECHOED.replace("disable fall 2.3e-10 1.0", "disable fall 2.3e-10 0.79"), "stood at 0.79 V"),
])
def test_garbled_or_missing_echo_fails(text, message):
    with pytest.raises(tristate.TristateError, match=message):
        tristate.read(text, 2, 1.2)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(tristate.TristateError, match="ngspice is not on PATH"):
        tristate.simulate("* empty\n.end\n", tmp_path / "run")


def test_ngspice_error_fails(tmp_path, cell):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    with pytest.raises(tristate.TristateError, match="ngspice failed"):
        tristate.measure(CELL, tmp_path / "no_header.spice", STANDIN / f"{CELL}.spice", tmp_path, 1.2)


def test_command_outside_signoff_fails_in_one_line(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert tristate.main([CELL]) == 1
    assert capsys.readouterr().err == "tristate check of hr_einvn_2: SIGNOFF_HEADER is not set; signoff's command bench sets it\n"


@pytest.mark.parametrize("corner, message", [("fs", "names 0 Liberty files"), ("slow_hot", "0 corners named slow_hot")])
def test_corner_without_one_liberty_fails(corner, message):
    assert tristate.corner_liberty("tt") == ROOT / "build" / "lib" / "hr_tt.lib"
    with pytest.raises(tristate.TristateError, match=message):
        tristate.corner_liberty(corner)


def test_netlist_with_two_devices_deleted_fails(tmp_path, cell):
    lines = (CASES / "standin" / f"{CELL}.spice").read_text().splitlines(keepends=True)
    devices = [line for line in lines if line.startswith("X")]
    path = tmp_path / f"{CELL}.spice"
    path.write_text("".join(line for line in lines if line not in devices[:2]))
    with pytest.raises(tristate.TristateError, match=f"{len(devices) - 2} devices, the circuit of {CELL} has "
                                                     f"{len(devices)} fingers"):
        tristate.ports(path, cell)
    path.write_text("".join(lines))
    assert sorted(tristate.ports(path, cell)) == sorted(cell.ports)
