import pytest

from blotra import characterise as char
from blotra import see

from conftest import ROOT

EXTRACTED = ROOT / "build" / "extracted"
# The full transient must not upset the cell this far below the short search's charge and must upset it this far above.
AGREEMENT = 0.02


def full_deck(cell, dut, driver, header, netlists, vdd, state, group, charge_fc):
    """The walk, the whole hold and the strike at its end in one transient at the study's step, at one charge."""
    lines, _ = see.bench(cell, dut, driver, header, netlists, vdd, state)
    strike = see.hold_time(state)
    stop = strike + see.WINDOW_NS
    node = see.top_net(dut, group.struck)
    ends = f"{node} 0" if group.level else f"0 {node}"
    output = f"v({cell.outputs[0].lower()})"
    lines += see.strike_source(ends, see.peak(charge_fc * 1e-15), strike, stop)
    lines += [".control", "set numdgt=10", f"tran 1p {stop:g}n 0 {see.STEP_NS:g}n",
              f"meas tran vmin MIN {output} from={strike:g}n to={stop:g}n",
              f"meas tran vmax MAX {output} from={strike:g}n to={stop:g}n",
              "echo extremes $&vmin $&vmax", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def upsets(output, level, vdd):
    (line,) = [line for line in output.splitlines() if line.startswith("extremes ")]
    low, high = (float(word) for word in line.split()[1:])
    return low < vdd / 2 if level else high > vdd / 2


def test_late_strike_from_the_held_state_agrees_with_a_full_hold(tmp_path):
    """The late search, which starts from each net's level after a hold at the droop bench's step, against one
    transient of the walk and the whole 1 us hold at the study's 10 ps step, on XB of hr_cel2_1 at A=1 B=0 X=0 at tt.

    That group sets the cell's least charge at tt. The full transient runs at 2% below and 2% above the late search's
    charge, so that its own critical charge lies within 2% of it."""
    corner = char.corners()["tt"]
    cell = char.describe("hr_cel2_1")
    netlists = [EXTRACTED / "hr_cel2_1.spice", EXTRACTED / "hr_inv_2.spice"]
    circuits = see.read_circuits(netlists)
    dut, driver = see.circuit(circuits, "hr_cel2_1"), see.circuit(circuits, see.DRIVER)
    header = char.header(corner)
    bench = (cell, dut, driver, header, netlists, corner.vdd)
    state = next(state for state in see.states(cell) if state.vector == (1, 0) and state.level == 0)
    levels = see.levels(*bench, state, "levels", tmp_path)
    group = next(group for group in see.groups(dut, levels, corner.vdd, set(cell.inputs)) if "xb" in group.members)
    start = see.hold(*bench, state, "hold", tmp_path)
    early = see.search(*bench, state, group, "early", tmp_path)
    late = see.search(*bench, state, group, "late", tmp_path, start=start)
    assert not start.leaked and early.charge_fc is not None and late.charge_fc is not None
    assert late.charge_fc < early.charge_fc
    print(f"XB of hr_cel2_1 at tt: early {early.charge_fc:.3f} fC, late {late.charge_fc:.3f} fC, "
          f"{start.voltages['xdut.xb']:.3f} V before the late strike")
    for share, expected in ((1 - AGREEMENT, False), (1 + AGREEMENT, True)):
        name = f"full_{share:g}"
        output = see.simulate(full_deck(*bench, state, group, late.charge_fc * share), name, tmp_path)
        assert upsets(output, state.level, corner.vdd) is expected, f"{name}: {late.charge_fc * share:.3f} fC"
