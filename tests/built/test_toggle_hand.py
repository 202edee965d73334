"""The step that one A edge puts on a floating Z in the droop bench's toggling hold, against the charge that the
gate overlap and fringe of the devices that A gates on Z couple onto it."""
import re

import pytest

from blotra import characterise as char, keeper

from conftest import ROOT
from test_tristate_hand import EPSILON_OX, defaults, device_capacitance, model, si, value

LOAD_PF = keeper.TRISTATE.load_pf
# Edges of the second half of the hold, where the inner nodes have stopped sharing charge with Z.
LATE = slice(50, None)


def netlist(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert path.is_file(), f"no netlist {path}; run the build first (make extract)"
    return path


def body(path, cell):
    found = re.search(rf"^\.subckt {cell} [^\n]*\n(.*?)^\.ends", path.read_text(), re.M | re.S | re.I)
    assert found, f"{path}: no .subckt {cell}"
    return [line.split() for line in found.group(1).splitlines() if line.strip() and not line.startswith("*")]


def gate_to_z(words):
    """Overlap and outer fringe of one transistor between its gate and one terminal, at zero bias."""
    kind = "nmos" if "sg13_lv_nmos" in words else "pmos"
    parameters, geometry = model(kind), defaults(kind)
    given = dict(re.findall(r"(\w+)=(\S+)", " ".join(words)))
    width = si(given["w"])
    pre_layout = float(given.get("pre_layout", geometry["pre_layout"]))
    overlap = EPSILON_OX / value(parameters, "toxovo") * value(parameters, "lov", pre_layout=pre_layout) * width
    return overlap + value(parameters, "cfrw", ng=1) * width / 1e-6


def hand_step(cell, vdd):
    """The swing of A times the coupling from A to Z, over Z's load and its own capacitance with the driver off.

    A couples through the wiring between A and Z, and through the gate overlap and fringe of each device that A gates
    on Z. The wiring from Z to the inner nodes of the stacks counts too, as if each inner node swung with A."""
    lines = body(netlist(cell), cell)
    inner = {node for words in lines if words[0][0] in "Xx" and words[2] == "A"
             for node in (words[1], words[3])} - {"Z", "VDD", "VSS"}
    coupling, own = 0.0, 0.0
    for words in lines:
        if words[0][0] in "Cc" and "Z" in words[1:3]:
            own += si(words[3])
            other = words[2] if words[1] == "Z" else words[1]
            if other == "A" or other in inner:
                coupling += si(words[3])
        elif words[0][0] in "Xx":
            drain, gate, source = words[1:4]
            kind = "nmos" if "sg13_lv_nmos" in words else "pmos"
            for side, node in (("d", drain), ("s", source)):
                if node == "Z":
                    own += device_capacitance(kind, words, side)
                    if gate == "A":
                        coupling += gate_to_z(words)
    return vdd * coupling / (LOAD_PF * 1e-12 + own)


def bench_steps(cell, folder, vdd):
    """|step| of Z across each late A edge of both toggling holds, from the droop bench at tt."""
    corner = char.corners()["tt"]
    header = folder / "header.spice"
    header.write_text("\n".join(char.header(corner)) + "\n")
    path = netlist(cell)
    deck, windows = keeper.droop_deck(cell, keeper.ports(path, cell, keeper.TRISTATE), header, path, vdd,
                                      keeper.TRISTATE)
    keeper.simulate(deck, "droop", folder)
    columns = keeper.read_columns(folder / "droop.txt")
    times, values = columns[next(iter(columns))], columns["v(z)"]
    steps = []
    for _, _, edge, toggled in windows:
        if toggled:
            for time in keeper.toggles(edge)[LATE]:
                before = keeper.interpolate(times, values, (time - 0.2) * 1e-9)
                after = keeper.interpolate(times, values, (time + 3.0) * 1e-9)
                steps.append(abs(after - before))
    return steps


@pytest.mark.parametrize("cell", ["hr_einvn_2", "hr_einvn_2_enable_next"])
def test_step_of_an_a_edge_on_a_floating_z(cell, tmp_path):
    vdd = char.corners()["tt"].vdd
    hand = hand_step(cell, vdd)
    steps = bench_steps(cell, tmp_path, vdd)
    mean = sum(steps) / len(steps)
    print(f"{cell}: hand {hand * 1000:.1f} mV, bench {mean * 1000:.1f} mV, from {min(steps) * 1000:.1f} to "
          f"{max(steps) * 1000:.1f} mV over {len(steps)} edges")
    assert len(steps) == 100
    assert 1 / 1.5 <= mean / hand <= 1.5
