import json
import shutil

import klayout.db as db
import pytest

from blotra import layout


def shapes(path, layer):
    drawn = db.Layout()
    drawn.read(str(path))
    index = drawn.find_layer(*layer)
    return db.Region(drawn.top_cell().begin_shapes_rec(index)).merged() if index is not None else db.Region()


def edited(path, target, layer, change):
    """A copy of the layout with one layer changed."""
    drawn = db.Layout()
    drawn.read(str(path))
    cell = drawn.top_cell()
    index = drawn.find_layer(*layer)
    region = change(db.Region(cell.shapes(index)))
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)
    drawn.write(str(target))
    return target


# RING CLOSURE
def test_rings_close_around_devices(drawn):
    assert layout.ring_report(drawn["folder"] / "hr_inv_2.gds") == {"ptap": 1, "ntap": 1}


def test_cut_ptap_ring_fails(drawn, tmp_path):
    cut = db.Region(db.Box(1000, 1600, 1400, 2000))
    target = edited(drawn["folder"] / "hr_inv_2.gds", tmp_path / "hr_inv_2.gds", layout.ACTIV, lambda r: r - cut)
    with pytest.raises(layout.LayoutError, match="ptap ring has 0 holes"):
        layout.ring_report(target)


def test_ring_gap_of_one_grid_step_fails(drawn, tmp_path):
    # The inner ptap segment runs from y 1.66 to 1.91; the gap crosses all of it.
    gap = db.Region(db.Box(1000, 1660, 1005, 1910))
    target = edited(drawn["folder"] / "hr_inv_2.gds", tmp_path / "hr_inv_2.gds", layout.ACTIV, lambda r: r - gap)
    with pytest.raises(layout.LayoutError, match="hr_inv_2: the ptap ring has 0 holes"):
        layout.ring_report(target)


def test_ring_notch_one_grid_step_short_of_a_gap_passes(drawn, tmp_path):
    notch = db.Region(db.Box(1000, 1660, 1005, 1905))
    target = edited(drawn["folder"] / "hr_inv_2.gds", tmp_path / "hr_inv_2.gds", layout.ACTIV, lambda r: r - notch)
    assert layout.ring_report(target) == {"ptap": 1, "ntap": 1}


def test_cut_ntap_ring_fails(drawn, tmp_path):
    cut = db.Region(db.Box(1000, 2300, 1400, 2600))
    target = edited(drawn["folder"] / "hr_inv_2.gds", tmp_path / "hr_inv_2.gds", layout.ACTIV, lambda r: r - cut)
    with pytest.raises(layout.LayoutError, match="ntap ring has 0 holes"):
        layout.ring_report(target)


def test_device_outside_ring_fails(drawn, tmp_path):
    # An NMOS Activ moved into the ring band lies outside the ptap ring.
    def move(region):
        return region + db.Region(db.Box(800, 2000, 1000, 2100))
    target = edited(drawn["folder"] / "hr_inv_2.gds", tmp_path / "hr_inv_2.gds", layout.ACTIV, move)
    poly = db.Region(db.Box(880, 1950, 920, 2150))
    edited(target, target, layout.GATPOLY, lambda region: region + poly)
    with pytest.raises(layout.LayoutError, match="outside the ptap ring"):
        layout.ring_report(target)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(layout.LayoutError, match="no layout"):
        layout.ring_report(tmp_path / "absent.gds")


def test_garbled_layout_fails(tmp_path):
    (tmp_path / "hr_inv_2.gds").write_bytes(b"not a layout")
    with pytest.raises(layout.LayoutError, match="cannot read the layout"):
        layout.ring_report(tmp_path / "hr_inv_2.gds")


def test_layout_without_boundary_fails(drawn, tmp_path):
    target = edited(drawn["folder"] / "hr_inv_2.gds", tmp_path / "hr_inv_2.gds", layout.BOUNDARY,
                    lambda region: db.Region())
    with pytest.raises(layout.LayoutError, match="no cell boundary"):
        layout.ring_report(target)


# DIFFUSION OWNERS
def test_inverter_diffusion_owners(drawn):
    owners = json.loads((drawn["folder"] / "hr_inv_2.diffusion.json").read_text())
    nets = owners["nets"]
    assert sorted(nets) == ["VDD", "VSS", "Y"]
    assert sorted(kind for kind, *_ in nets["Y"]) == ["nmos", "pmos"]
    assert all(kind == "nmos" for kind, *_ in nets["VSS"]) and len(nets["VSS"]) == 2
    # The drain between the two fingers is 0.38 um wide, the gate pitch of 0.51 less one 0.13 gate.
    for kind, x0, y0, x1, y1 in nets["Y"]:
        assert round(x1 - x0, 3) == 0.38
        assert round(y1 - y0, 3) == (0.74 if kind == "nmos" else 1.12)


def test_owner_areas_add_up_to_activ_less_gates(drawn):
    owners = json.loads((drawn["folder"] / "hr_inv_2.diffusion.json").read_text())["nets"]
    owned = sum((x1 - x0) * (y1 - y0) for areas in owners.values() for _, x0, y0, x1, y1 in areas)
    path = drawn["folder"] / "hr_inv_2.gds"
    activ, poly = shapes(path, layout.ACTIV), shapes(path, layout.GATPOLY)
    devices = activ.interacting(poly & activ)
    expected = ((devices - poly).area()) / 1e6
    assert owned == pytest.approx(expected, abs=1e-6)


def test_stack_inner_node_has_no_contact(drawn):
    stack = drawn["stack"]
    path = drawn["folder"] / "stack.gds"
    owners = json.loads((drawn["folder"] / "stack.diffusion.json").read_text())["nets"]
    assert [kind for kind, *_ in owners["NS"]] == ["nmos"]
    assert [kind for kind, *_ in owners["PS"]] == ["pmos"]
    _, x0, y0, x1, y1 = owners["NS"][0]
    inner = db.Region(db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
    assert (shapes(path, layout.CONT) & inner).is_empty()
    assert (shapes(path, layout.METAL1) & inner).is_empty()
    # The shared diffusion is one strip, so the stack's Activ is one piece.
    nmos = stack.strips[0].activ
    assert (shapes(path, layout.ACTIV) & db.Region(nmos)).count() == 1


# GENERATOR ERRORS
def test_finger_over_the_row_limit_fails(drawn):
    cell = layout.Cell("wide", 5, devices=drawn["devices"])
    with pytest.raises(layout.LayoutError, match="over the row's 0.74 um"):
        cell.place(layout.nmos(0.80, nf=2), 0.72, ["VSS", "Y", "VSS"], ["A", "A"])


def test_device_too_close_to_ring_fails(drawn):
    cell = layout.Cell("close", 5, devices=drawn["devices"])
    with pytest.raises(layout.LayoutError, match="closer than 0.21 um to the ring"):
        cell.place(layout.nmos(0.74, nf=2), 0.40, ["VSS", "Y", "VSS"], ["A", "A"])


def test_metal_short_fails(drawn):
    cell = layout.Cell("short", 5, devices=drawn["devices"])
    down = cell.place(layout.nmos(0.74, nf=2), 0.72, ["VSS", "Y", "VSS"], ["A", "A"])
    cell.riser(down, 1, 2.0)
    cell.wire("A", [(0.72, 1.9), (1.23, 1.9)])
    with pytest.raises(layout.LayoutError, match="Metal1 shorts A and Y"):
        cell.finish()


def test_label_off_its_net_fails(drawn):
    cell = layout.Cell("label", 5, devices=drawn["devices"])
    down = cell.place(layout.nmos(0.74, nf=2), 0.72, ["VSS", "Y", "VSS"], ["A", "A"])
    cell.riser(down, 1, 2.0)
    cell.probe("XB", 1.23, 1.8)
    with pytest.raises(layout.LayoutError, match="label XB"):
        cell.finish()


def test_strap_over_two_nets_fails(drawn):
    cell = layout.Cell("strap", 5, devices=drawn["devices"])
    down = cell.place(layout.nmos(0.74, nf=2), 0.72, ["VSS", ("NS", False), "Y"], ["B", "A"])
    with pytest.raises(layout.LayoutError, match="not one net"):
        cell.strap(down, [0, 1], 0.72)


def test_via_pads_enclose_the_cut(drawn):
    cell = layout.Cell("via", 5, path=drawn["folder"] / "via.gds", devices=drawn["devices"])
    down = cell.place(layout.nmos(0.74, nf=2), 0.72, ["VSS", "Y", "VSS"], ["A", "A"])
    cell.riser(down, 1, 2.6)
    cell.via("Y", 1.23, 2.0)
    cell.via("Y", 1.23, 2.6, along="x")
    cell.finish().write()
    cuts = shapes(cell.path, layout.VIA1)
    assert sorted((box.width(), box.height()) for box in (piece.bbox() for piece in cuts.each())) == [(190, 190)] * 2
    assert (cuts - shapes(cell.path, layout.METAL1).sized(-10)).is_empty()
    pads = sorted(piece.bbox() for piece in shapes(cell.path, layout.METAL2).each())
    assert pads == [db.Box(1130, 1855, 1330, 2145), db.Box(1085, 2500, 1375, 2700)]


def test_metal2_short_fails(drawn):
    cell = layout.Cell("short2", 5, devices=drawn["devices"])
    cell.place(layout.nmos(0.74, nf=2), 0.72, ["VSS", "Y", "VSS"], ["A", "A"])
    cell.wire("A", [(0.72, 1.9), (0.72, 2.6)], metal=2)
    cell.wire("Y", [(0.5, 2.3), (1.2, 2.3)], metal=2)
    with pytest.raises(layout.LayoutError, match="Metal2 shorts A and Y"):
        cell.finish()


def test_via_cuts_of_two_nets_at_the_least_space_fail(drawn):
    # The cuts stand 0.22 apart, V1.b's least space, which Magic closes when it reads the layout.
    cell = layout.Cell("cuts", 5, devices=drawn["devices"])
    cell.place(layout.nmos(0.74, nf=2), 0.72, ["VSS", "Y", "VSS"], ["A", "A"])
    cell.via("A", 0.72, 1.9, along="x")
    cell.via("Y", 0.72, 2.31, along="x")
    with pytest.raises(layout.LayoutError, match="Via1 cuts of A .* and Y .* stand within 0.22 um"):
        cell.finish()


def test_via_cuts_of_two_nets_one_grid_step_further_pass(drawn):
    cell = layout.Cell("cuts", 5, path=drawn["folder"] / "cuts.gds", devices=drawn["devices"])
    cell.place(layout.nmos(0.74, nf=2), 0.72, ["VSS", "Y", "VSS"], ["A", "A"])
    cell.via("A", 0.72, 1.9, along="x")
    cell.via("Y", 0.72, 2.315, along="x")
    cell.finish()


def test_wire_on_metal3_fails(drawn):
    cell = layout.Cell("metal3", 5, devices=drawn["devices"])
    with pytest.raises(layout.LayoutError, match="Metal3"):
        cell.wire("A", [(0.72, 1.9), (0.72, 2.6)], metal=3)


def test_missing_device_gds_fails(tmp_path):
    cell = layout.Cell("nodevice", 5, devices=tmp_path)
    with pytest.raises(layout.LayoutError, match="no device GDS"):
        cell.place(layout.nmos(0.74, nf=2), 0.72, ["VSS", "Y", "VSS"], ["A", "A"])
