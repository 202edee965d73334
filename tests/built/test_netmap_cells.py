"""The measured diffusion map of our own cells against the map that the layout library writes beside each GDS.

Two measurements of which net owns which source and drain: build/gds/CELL.diffusion.json from the generator's
strips, and blotra.netmap from the drawn GDS and the netlist that `signoff extract` wrote."""
import json
import os
import pathlib
import re

import klayout.db as db
import pytest

from blotra import netmap

from conftest import ROOT

GDS = ROOT / "build" / "gds"
EXTRACTED = ROOT / "build" / "extracted"
KINDS = {"nmos": "n", "pmos": "p"}


def built(cell):
    paths = GDS / f"{cell}.gds", GDS / f"{cell}.diffusion.json", EXTRACTED / f"{cell}.spice"
    for path in paths:
        assert path.is_file(), f"no {path}; run the build first (make extract)"
    return paths


def drawn_map(path):
    """{net: {"n": Region, "p": Region}} of the layout library's map, in nm."""
    found = {}
    for net, areas in json.loads(path.read_text())["nets"].items():
        regions = found.setdefault(net, {"n": db.Region(), "p": db.Region()})
        for kind, x0, y0, x1, y1 in areas:
            regions[KINDS[kind]].insert(db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
    return {net: {kind: region.merged() for kind, region in regions.items()} for net, regions in found.items()}


def same(drawn, measured):
    """The drawn map gives each source or drain area as its box. The measured areas are the diffusion itself, which
    is a box but where a narrow device's active area steps down to its width (the keepers of hr_cel2k_1): each
    measured area must have a drawn area as its box, and lie inside it."""
    boxes = lambda region: sorted((box.left, box.bottom, box.right, box.top)
                                  for box in (polygon.bbox() for polygon in region.each()))
    return all(boxes(drawn[kind]) == boxes(measured[kind]) and (measured[kind] - drawn[kind]).is_empty()
               for kind in netmap.KINDS)


@pytest.mark.parametrize("cell", ["hr_cel2_1", "hr_cel2k_1", "hr_einvn_2"])
def test_measured_map_equals_the_drawn_one(cell):
    gds, owners, spice = built(cell)
    drawn = drawn_map(owners)
    measured = {net: regions for net, regions in netmap.diffusions(gds, cell, spice).items()
                if not all(region.is_empty() for region in regions.values())}
    by_name = {net.upper(): net for net in measured}
    paired = {}
    for net, regions in drawn.items():
        if net.upper() in by_name:
            # The net keeps its name in the netlist (Magic writes the labelled inner nets in lower case).
            other = by_name[net.upper()]
            assert same(regions, measured[other]), f"{cell}: {net} differs"
        else:
            # The extraction did not carry the schematic's name, as for the four like inner nodes of
            # hr_einvn_2, which it names after a point: that net must own exactly these areas.
            others = [other for other in measured if same(regions, measured[other])]
            assert len(others) == 1, f"{cell}: {net} is {others} in the measured map"
            other = others[0]
            assert other.upper() not in {name.upper() for name in drawn}, f"{cell}: {net} is measured as {other}"
            point = netmap.point_of(other)
            assert point is not None, f"{cell}: {net} is {other}, which names no point"
            square = db.Region(db.Box(point, point + db.Vector(1, 1)))
            assert any(not region.overlapping(square).is_empty() for region in regions.values()), \
                f"{cell}: {other} names a point outside {net}"
        assert other not in paired.values(), f"{cell}: {other} is two drawn nets"
        paired[net] = other
    assert set(paired.values()) == set(measured), f"{cell}: {set(measured) - set(paired.values())} are not drawn"


def test_like_stacks_without_a_point_name_fail(tmp_path):
    # hr_einvn_2's inner nodes NA1 and NA2 (and PA1, PA2) are alike in the circuit: only the point in the name
    # that Magic gives each tells them apart. Under plain names the map cannot say which is which.
    gds, _, spice = built("hr_einvn_2")
    text = spice.read_text()
    names = sorted(set(re.findall(r"\bnet_\w+", text)))
    assert len(names) == 4
    for index, name in enumerate(names):
        text = re.sub(rf"\b{name}\b", f"inner{index}", text)
    (tmp_path / "plain.spice").write_text(text)
    with pytest.raises(netmap.NetmapError, match="cannot be told apart"):
        netmap.diffusions(gds, "hr_einvn_2", tmp_path / "plain.spice")


def test_a_label_that_the_netlist_contradicts_fails(tmp_path):
    # X and xb swapped in hr_cel2_1's netlist: the layout's X label lands on the netlist's xb.
    gds, _, spice = built("hr_cel2_1")
    text = re.sub(r"\bX\b", "TEMPORARY", spice.read_text())
    text = re.sub(r"\bxb\b", "X", text)
    (tmp_path / "swapped.spice").write_text(re.sub(r"\bTEMPORARY\b", "xb", text))
    with pytest.raises(netmap.NetmapError, match="labelled"):
        netmap.diffusions(gds, "hr_cel2_1", tmp_path / "swapped.spice")


@pytest.mark.parametrize("cell, other", [("hr_cel2_1", "hr_cel2k_1"), ("hr_cel2k_1", "hr_cel2_1"),
                                         ("hr_einvn_2", "hr_inv_2")])
def test_another_cells_netlist_fails(cell, other, tmp_path):
    gds, _, _ = built(cell)
    _, _, spice = built(other)
    with pytest.raises(netmap.NetmapError, match="holds no .subckt"):
        netmap.diffusions(gds, cell, spice)
    (tmp_path / "renamed.spice").write_text(spice.read_text().replace(other, cell))
    with pytest.raises(netmap.NetmapError, match="does not match"):
        netmap.diffusions(gds, cell, tmp_path / "renamed.spice")


def test_kit_extraction_gives_the_map_of_the_netlist_written_here():
    # The unit tests of blotra.netmap read the kit's sg13g2_einvn_2 with a netlist written from its circuit; the
    # extraction that `signoff extract` wrote of the same layout must give every net the same areas.
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "gds" \
        / "sg13g2_stdcell.gds"
    extracted = EXTRACTED / "sg13g2_einvn_2.spice"
    assert kit.is_file(), f"no kit layout {kit}; set PDK_ROOT"
    assert extracted.is_file(), f"no {extracted}; run the build first (make extract)"
    written = netmap.diffusions(kit, "sg13g2_einvn_2", ROOT / "tests" / "cases" / "netmap" / "sg13g2_einvn_2.spice")
    measured = netmap.diffusions(kit, "sg13g2_einvn_2", extracted)
    assert set(written) == set(measured)
    for net in written:
        for kind in netmap.KINDS:
            assert (written[net][kind] ^ measured[net][kind]).is_empty(), (net, kind)
