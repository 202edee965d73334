import json

import klayout.db as db
import pytest

from blotra import build, layout

from conftest import CASES, ROOT


def one_line(capsys):
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("error: ")
    return error


@pytest.fixture
def cut_ptap(monkeypatch):
    """Every cell drawn while it is in use has its inner ptap segment cut through by a 0.6 um gap."""
    row_shapes = layout.Cell.row_shapes

    def cut(cell):
        shapes = row_shapes(cell)
        t = cell.template
        gap = db.Box(cell.nm(0.9), cell.nm(t.rings.ptap_inner_bottom), cell.nm(1.5), cell.nm(t.rings.ptap_inner_top))
        shapes[layout.ACTIV] -= db.Region(gap)
        return shapes

    monkeypatch.setattr(layout.Cell, "row_shapes", cut)


# RING CHECK IN THE BUILD
def test_open_ring_stops_the_build(drawn, tmp_path, cut_ptap):
    with pytest.raises(layout.LayoutError, match="hr_inv_2: the ptap ring has 0 holes"):
        build.build(["hr_inv_2"], tmp_path, drawn["devices"])
    assert not (tmp_path / "hr_inv_2.gds").exists()
    assert not (tmp_path / "hr_inv_2.diffusion.json").exists()


def test_open_ring_is_one_line(drawn, tmp_path, cut_ptap, capsys):
    assert build.main(["hr_inv_2", "--out", str(tmp_path), "--devices", str(drawn["devices"])]) == 1
    assert "hr_inv_2: the ptap ring has 0 holes" in one_line(capsys)


# FAILED DRAWS
def test_failed_draw_removes_old_outputs(drawn, tmp_path, monkeypatch):
    monkeypatch.setattr(build, "CELLS", CASES)
    for old in ("misspelt.gds", "misspelt.diffusion.json"):
        (tmp_path / old).write_text("left by an earlier draw")
    with pytest.raises(layout.LayoutError):
        build.build(["misspelt"], tmp_path, drawn["devices"])
    assert list(tmp_path.iterdir()) == []


def test_failing_generator_is_one_line(drawn, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(build, "CELLS", CASES)
    assert build.main(["misspelt", "--out", str(tmp_path), "--devices", str(drawn["devices"])]) == 1
    error = one_line(capsys)
    assert "misspelt/layout.py line 10: NameError: name 'riser' is not defined" in error


def test_generator_that_cannot_load_is_one_line(tmp_path, monkeypatch, capsys):
    (tmp_path / "broken").mkdir()
    (tmp_path / "broken" / "layout.py").write_text("SITES = 5\nDEVICES = {\n")
    monkeypatch.setattr(build, "CELLS", tmp_path)
    assert build.main(["broken", "--out", str(tmp_path / "gds"), "--devices", str(tmp_path / "devices")]) == 1
    assert "broken/layout.py: SyntaxError" in one_line(capsys)


def test_template_error_is_one_line(tmp_path, capsys):
    bad = tmp_path / "row.toml"
    bad.write_text((ROOT / "template" / "hr_template.toml").read_text()
                   .replace("height = { value = 5.04,", "height = { value = 5.4,"))
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "hr_inv_2.gds").write_text("left by an earlier draw")
    assert build.main(["hr_inv_2", "--out", str(tmp_path / "gds"), "--devices", str(tmp_path / "devices"),
                       "--template", str(bad)]) == 1
    assert "row.toml: row.height = 5.4 breaks the relation" in one_line(capsys)
    assert not (tmp_path / "gds" / "hr_inv_2.gds").exists()


# FOLDERS THAT CANNOT BE WRITTEN
# A regular file where a folder should stand stops root as well as anyone, where a folder without write permission
# would not.
@pytest.mark.parametrize("file, folder, message", [
    ("gds", "gds", " is not a folder, so the cell layouts cannot be written there"),
    ("gds", "gds/hr", ": cannot write the cell layouts there (Not a directory)"),
    ("devices", "devices", " is not a folder, so the device layouts cannot be written there"),
])
def test_folder_that_cannot_be_written_is_one_line(tmp_path, capsys, file, folder, message):
    (tmp_path / file).write_text("a file where the folder should be\n")
    folders = {"gds": tmp_path / "gds", "devices": tmp_path / "devices", file: tmp_path / folder}
    assert build.main(["hr_inv_2", "--out", str(folders["gds"]), "--devices", str(folders["devices"])]) == 1
    assert one_line(capsys) == f"error: {tmp_path / folder}{message}\n"


# STUDY CELL
def regions(path, *layers):
    drawn = db.Layout()
    drawn.read(str(path))
    cell = drawn.top_cell()
    return [db.Region(cell.begin_shapes_rec(drawn.find_layer(*layer))).merged() for layer in layers]


@pytest.mark.parametrize("cell, sites, strips", [("hr_einvn_2", 8, 2), ("hr_einvn_2_enable_next", 9, 4)])
def test_both_orders_draw_from_the_three_state_generator(drawn, tmp_path, cell, sites, strips):
    # With the data devices next to Z the enable inverter shares one diffusion with the stacks in each ring, which
    # is what saves the ninth site of the first order.
    path, = build.build([cell], tmp_path, drawn["devices"])
    assert layout.ring_report(path) == {"ptap": 1, "ntap": 1}
    activ, poly, boundary = regions(path, layout.ACTIV, layout.GATPOLY, layout.BOUNDARY)
    assert activ.interacting(poly & activ).count() == strips
    assert boundary.bbox().width() == sites * 480
    owners = json.loads(path.with_suffix(".diffusion.json").read_text())["nets"]
    assert sorted(owners) == ["NA1", "NA2", "PA1", "PA2", "TE", "VDD", "VSS", "Z"]
