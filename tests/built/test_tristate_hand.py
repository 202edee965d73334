import os
import pathlib
import re

import pytest

from blotra import characterise as char, tristate

from conftest import ROOT

# The study cell with the enable devices next to Z, where only the drains of the off enable devices touch Z. In
# hr_einvn_2 a data device conducts next to Z at either level of A and joins its inner nodes and its channel to Z,
# which this sum does not hold, so the measurement that blotra.tristate makes of both is checked here on the first.
CELL = "hr_einvn_2_enable_next"
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
EPSILON_OX = 3.9 * 8.854e-12
SWING = 1.2


def netlist():
    path = ROOT / "build" / "extracted" / f"{CELL}.spice"
    assert path.is_file(), f"no netlist {path}; run the build first (make study)"
    return path


def model(kind):
    """The typical parameters of the kit's thin-oxide model, whose corner multipliers are 1 at tt."""
    text = (MODELS / "sg13g2_moslv_parm.lib").read_text()
    block = re.search(rf"^\.model sg13g2_lv_{kind}_psp psp103va\b(.*?)^\.model", text, re.M | re.S)
    assert block, f"no model sg13g2_lv_{kind}_psp in {MODELS}"
    return {name.lower(): value.strip("'") for name, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", block.group(1))}


def value(parameters, name, **known):
    text = re.sub(r"\bsg13g2_lv_\w+", "1", parameters[name])
    return float(eval(text, {"__builtins__": {}}, known))


def defaults(kind):
    """The geometry defaults of the kit's transistor subcircuit, from which it sizes a drain with no ad or pd."""
    text = (MODELS / "sg13g2_moslv_mod.lib").read_text()
    line = re.search(rf"^\.subckt sg13_lv_{kind} d g s b\n\+([^\n]*)", text, re.M)
    assert line, f"no subcircuit sg13_lv_{kind} in {MODELS}"
    return {name: float(number) for name, number in re.findall(r"(\w+)=([-\d.e]+)", line.group(1))}


def averaged(zero_bias, built_in, grading, swing=SWING):
    """The charge over swing of a junction of zero-bias capacitance C0 that a swing of 0 to V reverse-biases:
    C0 Vbi / (V (1 - p)) ((1 + V / Vbi)^(1 - p) - 1)."""
    return zero_bias * built_in / (swing * (1 - grading)) * ((1 + swing / built_in) ** (1 - grading) - 1)


def si(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    found = re.fullmatch(r"([-+\d.e]+)([fpnum]?)", text.lower())
    assert found, f"cannot read the number {text!r}"
    return float(found.group(1)) * scale.get(found.group(2), 1)


def device_capacitance(kind, words, side):
    """Junction, overlap and outer fringe of one transistor's terminal on the net.

    The junction takes the side's area and perimeter, or the kit's defaults for one finger where the line gives
    none, and its gate edge is the width. Each of the bottom, STI-edge and gate-edge parts is averaged over the
    swing with its own built-in voltage and grading. The overlap is oxide over the overlap length at zero bias,
    which leaves out its depletion and so reads high, and the fringe is taken per um of width."""
    parameters, geometry = model(kind), defaults(kind)
    given = dict(re.findall(r"(\w+)=(\S+)", " ".join(words)))
    width = si(given["w"])
    assert int(float(given.get("ng", "1"))) == 1 and "m" not in given, f"{words[0]} is more than one finger"
    pre_layout = float(given.get("pre_layout", geometry["pre_layout"]))
    area = si(given[f"a{side}"]) if si(given.get(f"a{side}", "0")) > 0 else width * geometry["z1"]
    perimeter = si(given[f"p{side}"]) if si(given.get(f"p{side}", "0")) > 0 else 2 * (width + geometry["z1"])
    junction = sum(averaged(value(parameters, f"cjor{part}") * size, value(parameters, f"vbir{part}"),
                            value(parameters, f"p{part}"))
                   for part, size in (("bot", area), ("sti", perimeter), ("gat", width)))
    overlap = EPSILON_OX / value(parameters, "toxovo") * value(parameters, "lov", pre_layout=pre_layout) * width
    fringe = value(parameters, "cfrw", ng=1) * width / 1e-6
    return junction + overlap + fringe


def hand_capacitance(path, net="Z"):
    """Z's capacitance with the driver off: the extracted capacitors on Z and the devices whose drain or source
    is Z. A capacitor to a node that moves with Z would count too, but with the driver off no node follows Z."""
    body = re.search(rf"^\.subckt {CELL} [^\n]*\n(.*?)^\.ends", path.read_text(), re.M | re.S | re.I)
    assert body, f"{path}: no .subckt {CELL}"
    wiring, devices = 0.0, 0.0
    for line in body.group(1).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "Cc":
            if net in words[1:3]:
                wiring += si(words[3])
        elif words[0][0] in "Xx":
            kind = re.search(r"\bsg13_lv_([np]mos)\b", line)
            assert kind, f"{path}: cannot read {line!r}"
            drain, _, source, _ = words[1:5]
            for side, node in (("d", drain), ("s", source)):
                if node == net:
                    devices += device_capacitance(kind.group(1), words, side)
        else:
            raise AssertionError(f"{path}: cannot read {line!r}")
    return wiring, devices


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tristate")
    header = folder / "header.spice"
    header.write_text("\n".join(char.header(char.corners()["tt"])) + "\n")
    _, _, _, figures = tristate.measure(CELL, header, netlist(), folder, SWING)
    return figures


def test_off_capacitance_against_junctions_overlaps_and_wiring(measured):
    # Two NMOS and two PMOS drains on Z, each with its junction, overlap and fringe, and the wiring. The hand figure
    # reads high because it takes the overlap at zero bias, where the kit's model depletes it as Z moves away from
    # the gate.
    wiring, devices = hand_capacitance(netlist())
    hand = (wiring + devices) * 1e15
    assert devices > 0
    assert 0.8 <= hand / measured["capacitance_ff"] <= 1.3, (hand, measured)


def test_junction_average_is_the_zero_bias_value_for_a_small_swing_and_falls_as_it_grows():
    assert averaged(1.0, 0.7, 0.3, swing=1e-6) == pytest.approx(1.0, rel=1e-5)
    assert averaged(1.0, 0.7, 0.3) < averaged(1.0, 0.7, 0.3, swing=0.6) < 1.0
