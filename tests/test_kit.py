import itertools
import shutil

import pytest
from liberty.boolean_functions import parse_boolean_function

from blotra import characterise as char, kit

from conftest import CASES, ROOT

CASE = CASES / "kit"
PROBES = CASE / "probe.lib"
PAIR = (CASE / "probe_pair.cdl").read_text()
MERGE = (CASE / "probe_merge.cdl").read_text()
LEF = "MACRO probe_inv\n  CLASS CORE ;\n  SIZE 1.92 BY 3.78 ;\nEND probe_inv\nMACRO probe_inv_2\n  SIZE 2.4 BY 3.78 ;\nEND probe_inv_2\n"


@pytest.fixture(scope="module")
def library():
    """The kit's cells that the tests read, parsed once from the kit's typical Liberty."""
    return kit.read_liberty(kit.kit_file(kit.KIT_LIBERTY),
                            ["sg13g2_inv_2", "sg13g2_ebufn_2", "sg13g2_einvn_2", "sg13g2_sighold", "sg13g2_nand2_1"])


@pytest.fixture(scope="module")
def circuit():
    return kit.kit_file(kit.KIT_CIRCUIT)


def garbled(tmp_path, old, new):
    text = PROBES.read_text()
    assert old in text
    path = tmp_path / "probe.lib"
    path.write_text(text.replace(old, new, 1))
    return path


# KIT LIBERTY
@pytest.mark.parametrize("name, functions, three_state", [
    ("sg13g2_inv_2", {"Y": "!A"}, {}),
    ("sg13g2_ebufn_2", {"Z": "A"}, {"Z": "TE_B"}),
    ("sg13g2_einvn_2", {"Z": "!A"}, {"Z": "TE_B"}),
])
def test_kit_functions_from_its_liberty(library, name, functions, three_state):
    read = library[name]
    assert {pin: kit.text(entry.function) for pin, entry in read.items() if entry.function is not None} == functions
    assert {pin: kit.text(entry.three_state) for pin, entry in read.items()
            if entry.three_state is not None} == three_state


def test_kit_holder_has_one_inout_pin_and_no_function(library):
    assert library["sg13g2_sighold"] == {"SH": kit.Pin("INOUT")}


def test_kit_liberty_without_the_cell_fails():
    with pytest.raises(char.CharacteriseError,
                       match="nokit_inv: no such cell in the kit's Liberty sg13g2_stdcell_typ_1p20V_25C.lib"):
        kit.read_liberty(kit.kit_file(kit.KIT_LIBERTY), ["nokit_inv"])


@pytest.mark.parametrize("old, new, message", [
    ('      function : "!(A)";\n', "", "probe_einv: output Z has no function"),
    ('"!(A)"', '"!(A*B)"', "names B, which is not an input"),
    ('"!(A)"', '"!(A+*TE_B)"', "cannot be read"),
    ('"!(A)"', '"!(B*C)"', "names B, C, which are not inputs"),
    ('"TE_B"', '"EN"', "names EN, which is not an input"),
    ("direction : input;", "", "pin A: direction None is not input, output or inout"),
    ("direction : inout;", "direction : bidirectional;", "direction 'bidirectional' is not input"),
    ('three_state : "TE_B";', 'three_state : "TE_B";\n      function : "A";', "gives function 2 times"),
    ("  cell (probe_hold) {", "  cell (probe_hold) ", "liberty-parser cannot read it"),
])
def test_garbled_liberty_fails(tmp_path, old, new, message):
    with pytest.raises(char.CharacteriseError, match=message):
        kit.read_liberty(garbled(tmp_path, old, new), ["probe_einv", "probe_hold"])


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(char.CharacteriseError, match="cannot read the kit's Liberty"):
        kit.read_liberty(tmp_path / "probe.lib", ["probe_einv"])


@pytest.mark.parametrize("source", ["A^B^C", "!(A^B)", "(A*!B)+C", "A B'", "1", "0"])
def test_written_function_evaluates_as_the_liberty_reads_it(source):
    parsed = parse_boolean_function(source)
    written = kit.text(parsed)
    for levels in itertools.product((0, 1), repeat=3):
        values = dict(zip("ABC", levels))
        assert char.evaluate(written, values) == int(bool(parsed.subs(values)))


# KIT CELLS
def test_kit_inverter_has_its_own_function(library, circuit):
    cell = kit.describe("sg13g2_inv_2", char.describe("hr_inv_2"), circuit, library["sg13g2_inv_2"])
    assert (cell.inputs, cell.outputs, cell.functions, cell.three_state) == (["A"], ["Y"], {"Y": "!A"}, {})
    assert (cell.kind, cell.drive, cell.ports, cell.fingers) == ("logic", 2.0, ["Y", "A", "VDD", "VSS"], 4)


def test_kit_buffer_beside_our_inverter_keeps_its_function(library, circuit):
    cell = kit.describe("sg13g2_ebufn_2", char.describe("hr_einvn_2"), circuit, library["sg13g2_ebufn_2"])
    assert (cell.functions, cell.three_state, cell.kind) == ({"Z": "A"}, {"Z": "TE_B"}, "tristate")
    assert (cell.ports, cell.fingers) == (["Z", "A", "TE_B", "VDD", "VSS"], 12)


def test_kit_cell_that_does_not_exist_fails(library, circuit):
    with pytest.raises(char.CharacteriseError, match="nokit_inv: no such cell in the kit's circuit file"):
        kit.describe("nokit_inv", char.describe("hr_inv_2"), circuit, library["sg13g2_inv_2"])


def test_kit_cell_with_other_pins_fails(library, circuit):
    with pytest.raises(char.CharacteriseError, match="not pins of hr_inv_2"):
        kit.describe("sg13g2_nand2_1", char.describe("hr_inv_2"), circuit, library["sg13g2_nand2_1"])


def test_kit_liberty_with_other_pins_than_the_circuit_fails(library, circuit):
    with pytest.raises(char.CharacteriseError, match="sg13g2_inv_2: the kit's Liberty gives pins"):
        kit.describe("sg13g2_inv_2", char.describe("hr_inv_2"), circuit, library["sg13g2_einvn_2"])


def test_kit_area_from_its_lef():
    assert kit.lef_area(LEF, "probe_inv") == pytest.approx(7.2576)
    assert kit.lef_area(LEF, "probe_inv_2") == pytest.approx(9.072)


def test_kit_area_of_a_missing_macro_fails():
    with pytest.raises(char.CharacteriseError, match="no MACRO probe_buf"):
        kit.lef_area(LEF, "probe_buf")


def test_kit_area_without_size_fails():
    with pytest.raises(char.CharacteriseError, match="no MACRO probe_inv with a SIZE"):
        kit.lef_area("MACRO probe_inv\n  CLASS CORE ;\nEND probe_inv\n", "probe_inv")


# CONFIGURATIONS
def pair(tmp_path, old=None, new=None):
    """The probe configuration, read from its circuit, changed where old and new are given."""
    text = PAIR
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "probe_pair.cdl"
    path.write_text(text)
    return kit.read_configuration(path, "probe_pair", CASE / "probe_kit.cdl")


def probe_cell(tmp_path, old=None, new=None, circuit=PAIR, name="probe_pair"):
    path = tmp_path / f"{name}.cdl"
    text = circuit
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    path.write_text(text)
    ports, instances = kit.read_configuration(path, name, CASE / "probe_kit.cdl")
    library = kit.read_liberty(PROBES, ["probe_einv", "probe_hold", "probe_xor", "probe_nand"])
    return kit.configuration_cell(name, [char.describe("hr_cel2k_1")], ports, instances, library,
                                  CASE / "probe_kit.cdl")


def test_configuration_cell_takes_its_ports_and_the_sum_of_devices(tmp_path):
    cell = probe_cell(tmp_path)
    assert (cell.inputs, cell.outputs, cell.functions, cell.three_state) == (["A"], ["Z"], {}, {})
    assert (cell.drive, cell.ports, cell.floating) == (1.0, ["A", "Z", "VDD", "VSS"], {})
    assert cell.fingers == 8 + 4
    ports, instances = pair(tmp_path)
    (tmp_path / "probe_pair.spice").write_text(kit.flatten("probe_pair", ports, instances, CASE / "extracted"))
    assert char.netlist(cell, tmp_path)[1] == ["A", "Z", "VDD", "VSS"]


def test_configuration_with_one_finger_more_than_its_netlists_fails(tmp_path):
    circuit = tmp_path / "probe_kit.cdl"
    circuit.write_text((CASE / "probe_kit.cdl").read_text().replace("w=0.3u l=0.7u ng=1", "w=0.3u l=0.7u ng=2", 1))
    (tmp_path / "probe_pair.cdl").write_text(PAIR)
    ports, instances = kit.read_configuration(tmp_path / "probe_pair.cdl", "probe_pair", circuit)
    cell = kit.configuration_cell("probe_pair", [char.describe("hr_cel2k_1")], ports, instances,
                                  kit.read_liberty(PROBES, ["probe_einv", "probe_hold"]), circuit)
    (tmp_path / "probe_pair.spice").write_text(kit.flatten("probe_pair", ports, instances, CASE / "extracted"))
    with pytest.raises(char.CharacteriseError, match="12 devices, the circuit of probe_pair has 13 fingers"):
        char.netlist(cell, tmp_path)


def test_configuration_output_that_only_a_three_state_output_drives_floats(tmp_path):
    cell = probe_cell(tmp_path, "probe_pair A Z VDD VSS\n*.PININFO A:I Z:O VDD:B VSS:B\nXINV Z A VSS",
                      "probe_pair A TE_B Z VDD VSS\n*.PININFO A:I TE_B:I Z:O VDD:B VSS:B\nXINV Z A TE_B")
    assert (cell.inputs, cell.floating, cell.kind) == (["A", "TE_B"], {"Z": "TE_B"}, "holding")


def test_merge_node_floats_where_its_enable_turns_it_off(tmp_path):
    cell = probe_cell(tmp_path, circuit=MERGE, name="probe_merge")
    assert cell.floating == {"X": "A ^ B"}
    assert [vector for vector in itertools.product((0, 1), repeat=2)
            if char.floats(cell, dict(zip("AB", vector)))] == [(0, 1), (1, 0)]


def test_loop_of_always_driven_outputs_floats_nothing(tmp_path):
    assert probe_cell(tmp_path, circuit=MERGE, name="probe_loop").floating == {}


@pytest.mark.parametrize("old, new, message", [
    ("XINV Z A VSS", "XINV Z A TE", "TE is not driven by one kit output that is always on"),
    ("XHOLD Z VDD VSS probe_hold", "XSECOND Z A VSS VDD VSS probe_einv", "2 kit outputs drive Z"),
    ("XINV Z A VSS", "XINV SIDE A VSS", "0 kit outputs drive Z"),
    ("XHOLD Z VDD VSS", "XHOLD Z VSS VDD", "VDD of XHOLD is on VSS"),
])
def test_configuration_that_cannot_be_read_fails(tmp_path, old, new, message):
    with pytest.raises(char.CharacteriseError, match=message):
        probe_cell(tmp_path, old, new)


@pytest.mark.parametrize("old, new, message", [
    ("XDIFFER TE_B A B", "XDIFFER TE_B A X", "X is not driven by one kit output that is always on"),
    ("XDIFFER TE_B A B VDD VSS probe_xor\n",
     "XDIFFER TE_B A LOOP_B VDD VSS probe_nand\nXLOOP LOOP_B TE_B B VDD VSS probe_nand\n",
     "TE_B lies on a loop of TE_B, LOOP_B"),
])
def test_enable_that_cannot_be_read_fails(tmp_path, old, new, message):
    with pytest.raises(char.CharacteriseError, match=message):
        probe_cell(tmp_path, old, new, circuit=MERGE, name="probe_merge")


def test_configuration_beside_cells_of_two_drives_fails(tmp_path):
    ports, instances = pair(tmp_path)
    library = kit.read_liberty(PROBES, ["probe_einv", "probe_hold"])
    with pytest.raises(char.CharacteriseError, match="have the drives"):
        kit.configuration_cell("probe_pair", [char.describe("hr_cel2k_1"), char.describe("hr_inv_2")], ports,
                               instances, library, CASE / "probe_kit.cdl")


def test_configuration_kit_cell_without_extracted_netlist_fails(tmp_path):
    (tmp_path / "probe_einv.spice").write_text((CASE / "extracted" / "probe_einv.spice").read_text())
    ports, instances = pair(tmp_path)
    with pytest.raises(char.CharacteriseError, match=r"no extracted netlist .*probe_hold\.spice of probe_hold, "
                                                     "which probe_pair holds"):
        kit.flatten("probe_pair", ports, instances, tmp_path)


def test_configuration_netlist_with_an_unread_line_fails(tmp_path):
    for name in ("probe_einv", "probe_hold"):
        (tmp_path / f"{name}.spice").write_text((CASE / "extracted" / f"{name}.spice").read_text())
    text = (tmp_path / "probe_hold.spice").read_text().replace("Cw0 SH net1 4e-17", "L0 SH net1 1n")
    (tmp_path / "probe_hold.spice").write_text(text)
    ports, instances = pair(tmp_path)
    with pytest.raises(char.CharacteriseError, match="probe_hold.spice: cannot read the line 'L0 SH net1 1n'"):
        kit.flatten("probe_pair", ports, instances, tmp_path)


def test_configuration_inner_net_on_a_wrapper_net_name_fails(tmp_path):
    ports, instances = pair(tmp_path, "XHOLD Z VDD VSS probe_hold\n",
                            "XHOLD Z VDD VSS probe_hold\nXSPARE net1_XHOLD VDD VSS probe_hold\n")
    with pytest.raises(char.CharacteriseError, match="inner net net1 of XHOLD would take the name net1_XHOLD"):
        kit.flatten("probe_pair", ports, instances, CASE / "extracted")


@pytest.mark.parametrize("old, new, message", [
    ("XHOLD Z VDD VSS probe_hold", "MHOLD Z A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1", "may hold only instances"),
    ("XHOLD Z VDD VSS probe_hold", "XHOLD Z VDD VSS nokit_inv", "XHOLD is of nokit_inv, no cell of the kit's"),
    ("XHOLD Z VDD VSS probe_hold", "XHOLD Z VDD probe_hold", "XHOLD connects 2 nets to the 3 ports of probe_hold"),
    ("XHOLD Z VDD VSS probe_hold", "XINV Z VDD VSS probe_hold", "two instances are named XINV"),
    ("XINV Z A VSS VDD VSS probe_einv\nXHOLD Z VDD VSS probe_hold\n", "", "probe_pair holds no kit cell"),
    (".ENDS", "", "no complete .SUBCKT probe_pair"),
])
def test_garbled_configuration_circuit_fails(tmp_path, old, new, message):
    with pytest.raises(char.CharacteriseError, match=message):
        pair(tmp_path, old, new)




# NEXT STATE
def element(floating=None):
    """A made-up two-input configuration before its walk."""
    return char.Cell("probe_merge", ["A", "B"], ["X"], {}, 1, "holding", ["A", "B", "X", "VDD", "VSS"], "", [], 14,
                     floating={} if floating is None else floating)


# Each move of the kit C-element from each of its six states, and of the three-state merge, whose X follows B
C_ELEMENT = {(((0, 0), 0), 0): 0, (((0, 0), 0), 1): 0, (((1, 0), 0), 0): 0, (((1, 0), 0), 1): 1,
             (((0, 1), 0), 0): 1, (((0, 1), 0), 1): 0, (((1, 1), 1), 0): 1, (((1, 1), 1), 1): 1,
             (((0, 1), 1), 0): 1, (((0, 1), 1), 1): 0, (((1, 0), 1), 0): 0, (((1, 0), 1), 1): 1}
FOLLOWER = {(((0, 0), 0), 0): 0, (((0, 0), 0), 1): 1, (((1, 0), 0), 0): 0, (((1, 0), 0), 1): 1,
            (((0, 1), 1), 0): 1, (((0, 1), 1), 1): 0, (((1, 1), 1), 0): 1, (((1, 1), 1), 1): 0}


def test_walk_deck_walks_each_run_and_reads_after_each_vector(tmp_path):
    cell = element()
    devices = [f"X{k} X A VSS VSS sg13_lv_nmos w=1u l=0.13u" for k in range(cell.fingers)]
    (tmp_path / "probe_merge.spice").write_text("\n".join([".subckt probe_merge A B X VDD VSS", *devices, ".ends"]))
    deck, times = kit.walk_deck(cell, [((0, 0),), ((0, 0), (1, 0), (1, 1))], char.corners()["tt"], tmp_path)
    step = kit.step_ns()
    assert times == pytest.approx([char.START_NS - 0.01, char.START_NS + step - 0.01, char.START_NS + 2 * step - 0.01])
    assert "V0_A in0_A 0 0" in deck and "V1_B in1_B 0 PWL(0n 0 " + f"{char.START_NS + step:.6g}n 0" in deck
    assert "X1 in1_A in1_B out1 vdd vss probe_merge" in deck and "CL1 out1 0 0.006p" in deck
    assert sum(line.startswith("meas tran w") for line in deck.splitlines()) == 1 + 3


def walk_output(levels):
    return "".join(f"walk {copy} {m} {value}\n" for copy, run in enumerate(levels) for m, value in enumerate(run))


def test_walk_reads_each_level():
    paths = [((0, 0),), ((0, 0), (1, 0))]
    assert kit.read_walk(walk_output([[1e-6], [0.0, 1.19]]), element(), paths, 1.2) == [[0], [0, 1]]


@pytest.mark.parametrize("output, message", [
    ("walk 0 0 1e-6\nwalk 1 0 0.0\n", "no level of X after A=1 B=0 of run 1"),
    (walk_output([[1e-6], [0.0, 0.6]]), "X stands at 0.600 V after A=0 B=0 then A=1 B=0"),
    (walk_output([[1e-6], [0.0, 1.07]]), "X stands at 1.070 V"),
    (walk_output([[1e-6], [0.0, 1.19]]) + "walk 2 0 0.0\n", "cannot place"),
    (walk_output([[1e-6], [0.0, 1.19]]) + "walk 1 1 1.2\n", "cannot place"),
    ("walk 0 0 failed\nwalk 1 0 0.0\nwalk 1 1 1.2\n", "a measurement failed"),
    ("walk 0 0\n", "cannot read"),
])
def test_walk_with_a_missing_garbled_or_middle_level_fails(output, message):
    with pytest.raises(char.CharacteriseError, match=message):
        kit.read_walk(output, element(), [((0, 0),), ((0, 0), (1, 0))], 1.2)


def test_walk_just_inside_a_rail_reads_its_level():
    assert kit.read_walk(walk_output([[0.119], [0.0, 1.081]]), element(), [((0, 0),), ((0, 0), (1, 0))], 1.2) == \
        [[0], [0, 1]]


@pytest.mark.parametrize("transitions, function", [
    (C_ELEMENT, "(A & B) | (A & IQ) | (B & IQ)"),
    (FOLLOWER, "B"),
    ({**FOLLOWER, (((1, 1), 1), 1): 1, (((1, 0), 1), 0): 0, (((1, 0), 1), 1): 1}, "B | (A & IQ)"),
])
def test_next_state_from_the_moves(transitions, function):
    assert kit.function_text(element(), kit.next_state(element(), transitions)) == function


def test_next_state_leaves_a_level_that_no_move_reaches_free():
    # No move reaches A=1 B=1 from a held 0, so the function may set it either way.
    moves = {key: value for key, value in C_ELEMENT.items() if key != (((1, 0), 0), 1) and key != (((0, 1), 0), 0)}
    table = kit.next_state(element(), moves)
    assert ((1, 1), 0) not in table
    function = kit.function_text(element(), table)
    for (vector, held), after in table.items():
        assert char.evaluate(function, {"A": vector[0], "B": vector[1], "IQ": held}) == after


@pytest.mark.parametrize("order", [1, -1])
def test_next_state_that_depends_on_the_input_that_moved_fails(order):
    # Into A=1 B=0 from a held 0: moving A holds 0, and moving B from A=1 B=1 X=0 would end at 1.
    moves = [((((0, 0), 0), 0), 0), ((((1, 1), 0), 1), 1)][::order]
    with pytest.raises(char.CharacteriseError, match="no function of its inputs and the level held"):
        kit.next_state(element(), dict(moves))


def walked(monkeypatch, transitions, floating=None):
    monkeypatch.setattr(kit, "next_state_walk", lambda cell, extracted, runs, corner: transitions)
    return kit.measured(element(floating), None, None, None)


def test_measured_c_element_holds_in_six_states(monkeypatch):
    cell, record = walked(monkeypatch, C_ELEMENT)
    assert (cell.kind, cell.functions) == ("holding", {"X": "(A & B) | (A & IQ) | (B & IQ)"})
    assert len(record["held"]) == 6 and len(record["walk"]) == 12
    assert {"from": "A=1 B=0 X=0", "moved": "B", "to": 1} in record["walk"]


def test_measured_merge_follows_b_in_four_states(monkeypatch):
    cell, record = walked(monkeypatch, FOLLOWER, {"M": "A ^ B"})
    assert (cell.kind, cell.functions, cell.floating) == ("holding", {"X": "B"}, {"M": "A ^ B"})
    assert record["held"] == ["A=0 B=0 X=0", "A=0 B=1 X=1", "A=1 B=0 X=0", "A=1 B=1 X=1"]
    assert set(char.held_states(cell)) == {((0, 0), 0), ((0, 1), 1), ((1, 0), 0), ((1, 1), 1)}


def test_measured_configuration_that_holds_nothing_is_logic(monkeypatch):
    cell, _ = walked(monkeypatch, FOLLOWER)
    assert (cell.kind, cell.functions) == ("logic", {"X": "B"})


def test_measured_function_that_reaches_other_states_than_the_walk_fails(monkeypatch):
    # Without its floating node the walk would have started at A=0 B=1 too, where this next state holds either level.
    moves = {**C_ELEMENT}
    del moves[(((0, 1), 1), 0)], moves[(((0, 1), 1), 1)], moves[(((0, 0), 0), 1)], moves[(((1, 1), 1), 0)]
    with pytest.raises(char.CharacteriseError, match="and the walk reached"):
        walked(monkeypatch, moves, {"M": "A & B"})


def test_walk_with_every_vector_floating_fails():
    with pytest.raises(char.CharacteriseError, match="a node floats at every input vector"):
        kit.next_state_walk(element({"M": "A | !A"}), CASE / "walk", "unused", char.corners()["tt"])


# CONFIGURATIONS OF OUR CELLS
def test_kit_c_element_is_one_configuration_beside_both_c_elements(circuit):
    ours = {name: char.describe(name) for name in ("hr_cel2_1", "hr_cel2k_1")}
    found = kit.configurations(ours, circuit)
    assert {name: beside for name, (beside, _, _) in found.items()} == {
        "kit_c_element": ["hr_cel2_1", "hr_cel2k_1"], "kit_three_state_merge": ["hr_cel2_1"],
        "kit_three_state_merge_holder": ["hr_cel2k_1"]}
    assert [(instance, cell) for instance, cell, _ in found["kit_three_state_merge_holder"][2]] == [
        ("XDIFFER", "sg13g2_xor2_1"), ("XDRIVE", "sg13g2_einvn_2"), ("XOUT", "sg13g2_inv_1"), ("XHOLD", "sg13g2_sighold")]


def test_configuration_whose_two_cells_find_two_circuits_fails(tmp_path, circuit):
    for name in ("hr_cel2_1", "hr_cel2k_1"):
        shutil.copytree(ROOT / "cells" / name, tmp_path / name)
    shutil.copy(tmp_path / "hr_cel2_1" / "kit_c_element.cdl", tmp_path / "hr_cel2k_1")
    toml = tmp_path / "hr_cel2k_1" / "cell.toml"
    toml.write_text(toml.read_text().replace('folder = "hr_cel2_1"\n', ""))
    ours = {name: char.describe(name, tmp_path) for name in ("hr_cel2_1", "hr_cel2k_1")}
    with pytest.raises(char.CharacteriseError, match="kit_c_element: hr_cel2_1 finds its circuit in .*, hr_cel2k_1 in"):
        kit.configurations(ours, circuit, tmp_path)


def test_configuration_of_a_folder_without_its_circuit_fails(tmp_path, circuit):
    shutil.copytree(ROOT / "cells" / "hr_cel2k_1", tmp_path / "hr_cel2k_1")
    ours = {"hr_cel2k_1": char.describe("hr_cel2k_1", tmp_path)}
    with pytest.raises(char.CharacteriseError, match="hr_cel2_1/kit_c_element.cdl: cannot read the circuit"):
        kit.configurations(ours, circuit, tmp_path)


# ARGUMENTS
def one_line(capsys):
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("error: ")
    return error


@pytest.mark.parametrize("workers", ["-1", "0"])
def test_fewer_than_one_worker_fails_before_any_run(tmp_path, monkeypatch, capsys, workers):
    monkeypatch.setattr(kit, "measure", lambda *arguments, **options: pytest.fail("the runs started"))
    out = tmp_path / "kit.json"
    assert kit.main(["hr_inv_2", "--out", str(out), "--workers", workers]) == 1
    assert f"--workers {workers} is fewer than one" in one_line(capsys)
    assert not out.exists()


def test_one_worker_is_enough(tmp_path, monkeypatch):
    given = {}
    monkeypatch.setattr(kit, "measure", lambda names, workers: given.update(workers=workers) or {})
    assert kit.main(["hr_inv_2", "--out", str(tmp_path / "kit.json"), "--workers", "1"]) == 0
    assert given == {"workers": 1} and (tmp_path / "kit.json").read_text() == "{}\n"


@pytest.mark.parametrize("unwritable", ["folder", "figures"])
def test_unwritable_figures_fail_before_any_run(tmp_path, monkeypatch, capsys, unwritable):
    # A regular file where the folder stands, or a folder where the figures stand, stops root as well as anyone.
    if unwritable == "folder":
        (tmp_path / "lib").write_text("a file where the folder should be\n")
    else:
        (tmp_path / "lib" / "kit.json").mkdir(parents=True)
    out = tmp_path / "lib" / "kit.json"
    monkeypatch.setattr(kit, "measure", lambda *arguments, **options: pytest.fail("the runs started"))
    assert kit.main(["hr_inv_2", "--out", str(out), "--workers", "1"]) == 1
    assert f"cannot write the kit figures {out}" in one_line(capsys)
