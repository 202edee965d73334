import pytest

from blotra import characterise as char
from blotra import see

from conftest import ROOT

EXTRACTED = ROOT / "build" / "extracted"


def test_verdict_at_the_threshold_agrees_with_a_full_search(tmp_path):
    """A pair's search from its threshold against the same pair bisected from 200 fC, on hr_cel2_1 at A = B = 1 at tt.

    The driver pair is co-sensitized and both searches find one charge. The pair of X and the merge node is not: the
    full search puts it above the threshold, where the short one stops after one transient."""
    corner = char.corners()["tt"]
    cell = char.describe("hr_cel2_1")
    netlists = [EXTRACTED / "hr_cel2_1.spice", EXTRACTED / "hr_inv_2.spice"]
    circuits = see.read_circuits(netlists)
    dut, driver = see.circuit(circuits, "hr_cel2_1"), see.circuit(circuits, see.DRIVER)
    header = char.header(corner)
    state = next(state for state in see.states(cell) if state.vector == (1, 1))
    levels = see.levels(cell, dut, driver, header, netlists, corner.vdd, state, "levels", tmp_path)
    groups = {group.members: group for group in see.groups(dut, levels, corner.vdd, set(cell.inputs))}
    singles = {members: see.search(cell, dut, driver, header, netlists, corner.vdd, state, groups[members],
                                   f"single_{'_'.join(members)}", tmp_path)
               for members in (("A",), ("B",), ("X",), ("ns", "xb"))}
    for first, second, listed in ((("A",), ("B",), True), (("X",), ("ns", "xb"), False)):
        pair = see.pair_search(cell, dut, driver, header, netlists, corner.vdd, singles[first], singles[second],
                               f"short_{first[0]}", tmp_path)
        deck = see.strike_deck(cell, dut, driver, header, netlists, corner.vdd, state, (groups[first], groups[second]))
        trials = see.read_trials(see.simulate(deck, f"full_{first[0]}", tmp_path), "full")
        full, _ = see.critical(trials, "full")
        assert full is not None
        assert pair.co_sensitized == listed == see.co_sensitized(full, singles[first].charge_fc, singles[second].charge_fc)
        if listed:
            assert pair.charge_fc == pytest.approx(full, rel=0.01)
        else:
            assert pair.charge_fc is None and pair.trials == 1 and full > pair.threshold_fc
