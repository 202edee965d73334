import itertools

import pytest

from blotra import characterise as char
from blotra import kit

from conftest import ROOT

EXTRACTED = ROOT / "build" / "extracted"
VDD = 1.2
STEP_NS = 5.0
EDGE_NS = 0.0667

# The next state of each configuration, and the states that it holds, as (A, B, X)
C_ELEMENT = "A & B | (A | B) & IQ"
EXPECTED = {
    "kit_c_element": (C_ELEMENT, {(0, 0, 0), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1), (1, 1, 1)}),
    "kit_three_state_merge": ("B", {(0, 0, 0), (0, 1, 1), (1, 0, 0), (1, 1, 1)}),
    # The holder keeps M low against sg13g2_einvn_2 until sg13g2_xor2_1 turns it off after a fall of B.
    "kit_three_state_merge_holder": ("B | A & IQ", {(0, 0, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1), (1, 1, 1)}),
}
BESIDE = {"kit_c_element": "hr_cel2_1", "kit_three_state_merge": "hr_cel2_1",
          "kit_three_state_merge_holder": "hr_cel2k_1"}


def flat(name, folder):
    """The configuration's flat netlist from the kit cells that the extraction wrote, and its cell before the walk."""
    circuit = kit.kit_file(kit.KIT_CIRCUIT)
    ours = char.describe(BESIDE[name])
    entry = next(entry for entry in ours.kit_configurations if entry["name"] == name)
    ports, instances = kit.read_configuration(kit.configuration_circuit(ours.name, entry), name, circuit)
    for _, cell, _ in instances:
        assert (EXTRACTED / f"{cell}.spice").is_file(), "run the extraction first (make extract)"
    library = kit.read_liberty(kit.kit_file(kit.KIT_LIBERTY), [cell for _, cell, _ in instances])
    (folder / f"{name}.spice").write_text(kit.flatten(name, ports, instances, EXTRACTED))
    return kit.configuration_cell(name, [ours], ports, instances, library, circuit)


def walks(name, folder, runs):
    """{run: [(X, M or None) after each vector]} from one transient of a hand-written bench, one copy for each run."""
    lines = ["* hand walk", *char.header(char.corners()["tt"]), f'.include "{folder / f"{name}.spice"}"',
             f"VDD vdd 0 {VDD}", "VSS vss 0 0"]
    for copy, run in enumerate(runs):
        for k, pin in enumerate("AB"):
            points = [f"0 {run[0][k] * VDD}"]
            for m in range(1, len(run)):
                if run[m][k] != run[m - 1][k]:
                    points += [f"{m * STEP_NS}n {run[m - 1][k] * VDD}", f"{m * STEP_NS + EDGE_NS}n {run[m][k] * VDD}"]
            lines.append(f"V{pin}{copy} {pin.lower()}{copy} 0 PWL({' '.join(points)})")
        lines += [f"X{copy} a{copy} b{copy} x{copy} vdd vss {name}", f"CL{copy} x{copy} 0 6f"]
    lines += [".control", f"tran 5p {max(len(run) for run in runs) * STEP_NS}n"]
    merge = name != "kit_c_element"
    for copy, run in enumerate(runs):
        for m in range(len(run)):
            at = (m + 1) * STEP_NS - 0.05
            lines.append(f"meas tran x{copy}_{m} find v(x{copy}) at={at}n")
            lines.append(f"meas tran m{copy}_{m} find v(x{copy}.m) at={at}n" if merge else f"let m{copy}_{m} = -1")
            lines.append(f'echo "hand {copy} {m} $&x{copy}_{m} $&m{copy}_{m}"')
    lines += ["quit", ".endc", ".end"]
    found = {}
    for line in char.run("\n".join(lines) + "\n", folder / "hand").splitlines():
        if line.startswith("hand "):
            copy, m, x, m_level = line.split()[1:]
            found.setdefault(runs[int(copy)], []).append((float(x), None if float(m_level) < -0.5 else float(m_level)))
    assert all(len(found[run]) == len(run) for run in runs), "a level of the hand walk is missing"
    return found


def level(volts):
    assert min(abs(volts), abs(VDD - volts)) < 0.1 * VDD, f"{volts:.3f} V is no level"
    return int(volts > VDD / 2)


@pytest.fixture(scope="module", params=list(EXPECTED))
def configuration(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    return request.param, folder, flat(request.param, folder)


def test_walk_measures_the_next_state_and_the_held_states(configuration):
    name, folder, cell = configuration
    measured, record = kit.measured(cell, folder, folder / "walk", char.corners()["tt"])
    function, held = EXPECTED[name]
    for vector in itertools.product((0, 1), repeat=3):
        levels = dict(zip(("A", "B", char.STATE), vector))
        assert char.evaluate(measured.functions["X"], levels) == char.evaluate(function, levels), levels
    assert {vector + (level,) for vector, level in char.held_states(measured)} == held
    assert len(record["held"]) == len(held) and measured.kind == "holding"


def test_hand_walk_reaches_every_held_state_at_its_level(configuration):
    """Each held state is walked into from A = B along the characteriser's own path, and every vector on the way
    reads X at the level that the expected next state gives. A floating M stands at the rail opposite X."""
    name, folder, cell = configuration
    function, held = EXPECTED[name]
    expected = char.Cell(name, ["A", "B"], ["X"], {"X": function}, 1, "holding", cell.ports, "", [],
                         floating=cell.floating)
    paths = char.held_states(expected)
    assert {vector + (level,) for vector, level in paths} == held
    runs = list(dict.fromkeys(paths.values()))
    found = walks(name, folder, runs)
    for (vector, held_level), run in paths.items():
        x, m = found[run][-1]
        assert level(x) == held_level, f"{name} at {run}"
        if m is not None:
            assert level(m) == 1 - held_level, f"{name} at {run}: M at {m:.3f} V"


@pytest.mark.parametrize("name, fall_of_b", [("kit_three_state_merge", 0), ("kit_three_state_merge_holder", 1)])
def test_three_state_merge_races(tmp_path, name, fall_of_b):
    """From A = B, an edge of B reaches X before sg13g2_xor2_1 turns sg13g2_einvn_2 off, while an edge of A is
    held, and so is the state that it reaches when B follows later. With the holder, a fall of B is held too."""
    flat(name, tmp_path)
    runs = [((0, 0), (0, 1)), ((0, 0), (1, 0), (1, 1)), ((1, 1), (1, 0)), ((1, 1), (0, 1), (0, 0))]
    found = walks(name, tmp_path, runs)
    read = {run: [level(x) for x, _ in found[run]] for run in runs}
    assert read[runs[0]] == [0, 1], "a rise of B passes at once"
    assert read[runs[1]] == [0, 0, 1], "a rise of A holds, and the later rise of B passes"
    assert read[runs[2]] == [1, fall_of_b]
    assert read[runs[3]] == [1, 1, 0], "a fall of A holds, and the later fall of B passes"
