"""The diffusion map of a kit cell, measured from its layout and named after its extracted netlist.

These tests read the kit's GDS and the netlists of tests/cases/netmap, written here in the form of Magic's extraction
from the kit's circuits, so they need no build. The maps of the extractions that `signoff extract` writes, of our
own cells and of the kit's, are tests/built/test_netmap_cells.py."""
import os
import pathlib
import subprocess
import sys

import pytest

from blotra import netmap

from conftest import CASES, ROOT

CASE = CASES / "netmap"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
CELL = "sg13g2_einvn_2"
NETLIST = CASE / f"{CELL}.spice"


@pytest.fixture(scope="module")
def kit():
    assert KIT.is_file(), f"no kit layout {KIT}; set PDK_ROOT"
    return KIT


def spice_kinds(path):
    """{net: kinds} of the source and drain of each transistor line `Xn d g s b model ...`, read by hand."""
    kinds = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            kind = netmap.MODELS[words[5].lower()]
            for net in (words[1], words[3]):
                kinds.setdefault(net, set()).add(kind)
    return kinds


def test_kit_inner_nets_have_the_kinds_of_their_transistors(kit):
    found = netmap.diffusions(kit, CELL, NETLIST)
    kinds = {net: {kind for kind in netmap.KINDS if not regions[kind].is_empty()} for net, regions in found.items()}
    assert kinds["net1"] == {"n"}
    assert kinds["net2"] == {"p"}
    assert kinds["te"] == {"n", "p"}
    # Every net, the rails as well, since the taps are left out; the gate-only inputs own none.
    expected = spice_kinds(NETLIST)
    assert {net: kind for net, kind in kinds.items() if kind} == expected
    assert set(found) == {"A", "TE_B", "Z", "VDD", "VSS", "net1", "net2", "te"}


def test_kit_areas_are_disjoint_and_on_their_implant(kit):
    found = netmap.diffusions(kit, CELL, NETLIST)
    nets = sorted(found)
    for kind in netmap.KINDS:
        for index, first in enumerate(nets):
            for second in nets[index + 1:]:
                assert (found[first][kind] & found[second][kind]).is_empty(), (first, second, kind)
    # net1 has the three inner columns of the NMOS strip, each a source or drain between two gates.
    assert found["net1"]["n"].count() == 3
    assert all(polygon.bbox().top < 1400 for polygon in found["net1"]["n"].each())
    assert all(polygon.bbox().bottom > 2000 for polygon in found["net2"]["p"].each())


def test_a_garbled_netlist_fails(kit):
    with pytest.raises(netmap.NetmapError, match="not 4"):
        netmap.diffusions(kit, CELL, CASE / "garbled.spice")


def test_a_subckt_without_ends_fails(kit, tmp_path):
    text = NETLIST.read_text()
    (tmp_path / "cut.spice").write_text(text[:text.index(".ends")])
    with pytest.raises(netmap.NetmapError, match="no .ends"):
        netmap.diffusions(kit, CELL, tmp_path / "cut.spice")


@pytest.mark.parametrize("cell", ["sg13g2_nosuch", ""])
def test_a_cell_missing_from_the_layout_or_netlist_fails(kit, cell):
    with pytest.raises(netmap.NetmapError):
        netmap.diffusions(kit, cell, NETLIST)


def test_a_cell_missing_from_the_layout_alone_fails(kit, tmp_path):
    (tmp_path / "other.spice").write_text(NETLIST.read_text().replace(CELL, "sg13g2_nosuch"))
    with pytest.raises(netmap.NetmapError, match="holds no cell sg13g2_nosuch"):
        netmap.diffusions(kit, "sg13g2_nosuch", tmp_path / "other.spice")


def test_missing_files_fail(kit, tmp_path):
    with pytest.raises(netmap.NetmapError, match="no layout"):
        netmap.diffusions(tmp_path / "none.gds", CELL, NETLIST)
    with pytest.raises(netmap.NetmapError, match="cannot read the netlist"):
        netmap.diffusions(kit, CELL, tmp_path / "none.spice")
    with pytest.raises(netmap.NetmapError, match="cannot read the layout"):
        netmap.diffusions(NETLIST, CELL, NETLIST)


def test_another_cells_netlist_fails(kit, tmp_path):
    # The inverter's netlist under the three-state inverter's name: the names agree and the circuits do not.
    (tmp_path / "inv.spice").write_text((CASE / "sg13g2_inv_2.spice").read_text().replace("sg13g2_inv_2", CELL))
    with pytest.raises(netmap.NetmapError, match="does not match"):
        netmap.diffusions(kit, CELL, tmp_path / "inv.spice")
    # And without the renaming the netlist has no such cell.
    with pytest.raises(netmap.NetmapError, match="holds no .subckt"):
        netmap.diffusions(kit, CELL, CASE / "sg13g2_inv_2.spice")


@pytest.mark.parametrize("old, new", [("X8 Z A net2 VDD", "X8 Z TE_B net2 VDD"),          # one gate moved
                                      ("w=0.64u", "w=0.9u"),                               # one width off
                                      ("X0 te TE_B VSS VSS sg13_lv_nmos", "X0 te TE_B VSS VSS sg13_lv_pmos")])
def test_a_netlist_one_change_away_fails(kit, tmp_path, old, new):
    text = NETLIST.read_text()
    assert text.count(old) == 1
    (tmp_path / "changed.spice").write_text(text.replace(old, new))
    with pytest.raises(netmap.NetmapError, match="does not match"):
        netmap.diffusions(kit, CELL, tmp_path / "changed.spice")


def test_a_resistor_in_a_wire_fails(kit, tmp_path):
    text = NETLIST.read_text().replace("X3 Z A net1 VSS", "X3 Z A net1b VSS")
    (tmp_path / "wire.spice").write_text(text.replace(".ends", "R1 net1 net1b 12\n.ends"))
    with pytest.raises(netmap.NetmapError, match="split a wire"):
        netmap.diffusions(kit, CELL, tmp_path / "wire.spice")


def test_a_filler_has_no_source_or_drain(kit, tmp_path):
    # The kit's filler has a diffusion island and floating poly, and Magic ties the poly to ground.
    (tmp_path / "fill.spice").write_text(".subckt sg13g2_fill_2 VDD VSS\nCw0 VDD VSS 7.862e-17\n"
                                         "Rfloat0 net_0_2_1_23 0 1e15\n.ends sg13g2_fill_2\n")
    assert netmap.diffusions(kit, "sg13g2_fill_2", tmp_path / "fill.spice") == {}


def test_point_names():
    assert netmap.point_of("net_2_03_0_48") == netmap.db.Point(2030, 480)
    assert netmap.point_of("net_12_5_0_0") == netmap.db.Point(12500, 0)
    assert netmap.point_of("net1") is None
    assert netmap.point_of("te") is None


def test_command_prints_each_net(kit):
    result = subprocess.run([sys.executable, "-m", "blotra.netmap", str(kit), CELL, str(NETLIST)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(": ", 1) for line in result.stdout.splitlines())
    assert set(lines) == {"A", "TE_B", "Z", "VDD", "VSS", "net1", "net2", "te"}
    assert lines["A"] == "no source or drain"
    assert lines["net1"].count("n (") == 3 and "p (" not in lines["net1"]
    assert lines["te"].count("n (") == 1 and lines["te"].count("p (") == 1


def test_command_fails_with_a_message(kit):
    result = subprocess.run([sys.executable, "-m", "blotra.netmap", str(kit), CELL, str(CASE / "garbled.spice")],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert result.stderr.startswith("error: ") and not result.stdout
