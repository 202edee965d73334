import pytest

from blotra import characterise as char
from blotra import compare, verilog

from conftest import ROOT
from test_hand import wiring

NETLIST = ROOT / "build" / "extracted" / "hr_inv_2.spice"
VDD = 1.2


@pytest.fixture(scope="module")
def energies(tmp_path_factory):
    """Energy per transition of hr_inv_2 from the comparison's bench at the datasheet load and at five times it."""
    assert NETLIST.is_file(), "run the extraction first (make extract)"
    cell = char.describe("hr_inv_2")
    corner = char.corners()["tt"]
    load = round(verilog.LOAD_PF * cell.drive, 6)
    folder = tmp_path_factory.mktemp("energy")
    return {factor: compare.energy(cell, NETLIST, folder / f"load{factor}", corner, load_pf=load * factor)
            for factor in (1, 5)}


def test_energy_against_half_cv2_of_the_output(energies):
    # Each transition moves the load and Y's wiring through VDD, which takes C V^2 / 2 on average. The cell's
    # junctions, its gate-drain overlap and the crossing current add about a quarter at 12 fF.
    energy, load = energies[1]
    expected = (load + wiring("Y")) * 1e3 * VDD ** 2 / 2
    assert 1.0 <= energy / expected <= 1.4


def test_energy_grows_by_half_cv2_of_the_added_load(energies):
    # The cell's own charge does not change with the load, so the difference is the added load's alone.
    (small, small_load), (large, large_load) = energies[1], energies[5]
    assert large - small == pytest.approx((large_load - small_load) * 1e3 * VDD ** 2 / 2, rel=0.05)
