import importlib.util
import json
import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from blotra import block, spacing

from conftest import CASES, ROOT

LANE = CASES / "block" / "lane.def"


def def2gds():
    source = importlib.util.spec_from_file_location("def2gds", ROOT / "block" / "def2gds.py")
    module = importlib.util.module_from_spec(source)
    source.loader.exec_module(module)
    return module


def diffusion_map(folder, name, nets):
    (folder / f"{name}.diffusion.json").write_text(json.dumps({"cell": name, "nets": nets}))


def block_layout(path, placed):
    """A block GDS whose top cell places empty cells, each named in property 1 as def2gds does."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lane")
    for instance, (cell, trans) in placed.items():
        child = layout.cell(cell) or layout.create_cell(cell)
        top.insert(db.CellInstArray(child.cell_index(), trans), layout.properties_id([[1, instance]]))
    layout.write(str(path))
    return path


# DEF
def test_lane_def_reads():
    design = block.read_def(LANE)
    assert design.components == {"lane0_direct": "hr_buf_4", "lane0_delay_last": "hr_inv_2",
                                 "lane0_merge": "hr_cel2_1", "constants": "hr_tie"}
    assert design.nets["direct[0]"] == [("lane0_direct", "X"), ("lane0_merge", "A")]
    assert design.nets["out[0]"] == [("lane0_merge", "X")]


def test_missing_def_fails(tmp_path):
    with pytest.raises(block.BlockError, match="cannot read the DEF"):
        block.read_def(tmp_path / "absent.def")


def test_unplaced_component_fails(tmp_path):
    garbled = tmp_path / "lane.def"
    garbled.write_text(LANE.read_text().replace("+ FIXED ( 10080 0 ) N", "+ UNPLACED"))
    with pytest.raises(block.BlockError, match="component constants is not placed"):
        block.read_def(garbled)


def test_component_count_that_disagrees_fails(tmp_path):
    garbled = tmp_path / "lane.def"
    garbled.write_text(LANE.read_text().replace("COMPONENTS 4 ;", "COMPONENTS 5 ;"))
    with pytest.raises(block.BlockError, match="declares 5 items and holds 4"):
        block.read_def(garbled)


# DEF TO GDS
def test_def2gds_refuses_a_cell_with_no_layout(tmp_path):
    for name in ("hr_buf_4", "hr_inv_2", "hr_cel2_1"):
        (tmp_path / f"{name}.gds").write_bytes(b"")
    with pytest.raises(block.BlockError, match="instance constants is a hr_tie, which has no layout"):
        def2gds().merge(LANE, tmp_path, ROOT / "lef", tmp_path / "lane.gds")
    assert not (tmp_path / "lane.gds").exists()


def test_def2gds_refuses_a_missing_def(tmp_path, capsys):
    assert def2gds().main(["--def", str(tmp_path / "absent.def"), "--out", str(tmp_path / "lane.gds")]) == 1
    assert "cannot read the DEF" in capsys.readouterr().err


def test_def2gds_names_a_cell_layout_that_is_cut_short(tmp_path, capsys):
    for name in ("hr_buf_4", "hr_inv_2", "hr_cel2_1", "hr_tie"):
        layout = db.Layout()
        layout.create_cell(name).shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 1000, 1000))
        layout.write(str(tmp_path / f"{name}.gds"))
    cut = tmp_path / "hr_inv_2.gds"
    cut.write_bytes(cut.read_bytes()[:-40])
    out = tmp_path / "lane.gds"
    out.write_text("left by an earlier merge")
    assert def2gds().main(["--def", str(LANE), "--gds", str(tmp_path), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith(f"error: {cut}: cannot read the layout (")
    assert not out.exists()


# STOPPED FLOW
def test_block_stopped_in_its_flow_leaves_no_old_block_to_measure(tmp_path, capsys):
    old = tmp_path / "build" / "block"
    old.mkdir(parents=True)
    shutil.copy(LANE, old / "6_final.def")
    block_layout(old / "6_final.gds", {"lane0_merge": ("hr_cel2_1", db.Trans())})
    tools = tmp_path / "bin"
    tools.mkdir()
    # An OpenROAD that is stopped by SIGTERM as soon as it starts.
    (tools / "openroad").write_text("#!/bin/sh\nkill -TERM $$\n")
    (tools / "openroad").chmod(0o755)
    # make runs in a folder of its own, so the block that it clears is the one made here, and the cells are not drawn.
    result = subprocess.run(["make", "--no-print-directory", "-f", str(ROOT / "Makefile"), "-o", "gds", "block",
                             f"PYTHON={sys.executable}"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                            env={**os.environ, "PATH": f"{tools}{os.pathsep}{os.environ['PATH']}",
                                 "PYTHONPATH": str(ROOT)})
    assert result.returncode != 0
    assert sorted(path.name for path in old.iterdir()) == ["flow.log", "template.tcl"]
    assert spacing.main(["--def", str(old / "6_final.def"), "--gds", str(old / "6_final.gds")]) == 1
    assert "cannot read the DEF" in capsys.readouterr().err


# DISTANCE
@pytest.mark.parametrize("gap, expected", [(995, 0.995), (1005, 1.005)])
@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_distance_of_two_rectangles(gap, expected, first, second):
    diffusions = {"A": db.Region(db.Box(0, 0, 400, 740)), "B": db.Region(db.Box(400 + gap, 0, 800 + gap, 740))}
    distance = spacing.least_distance(diffusions, first, second)
    assert distance == pytest.approx(expected, abs=1e-9)
    assert (distance < 1.0) == (gap < 1000)


def test_distance_takes_the_nearest_of_several_areas():
    # B's second area lies 0.3 um above and 0.4 um right of A's corner: 0.5 um by Pythagoras.
    diffusions = {"A": db.Region(db.Box(0, 0, 400, 740)),
                  "B": db.Region(db.Box(3000, 0, 3400, 740)) + db.Region(db.Box(800, 1040, 1200, 1500))}
    assert spacing.least_distance(diffusions, "A", "B") == pytest.approx(0.5)
    assert spacing.least_distance(diffusions, "B", "A") == pytest.approx(0.5)


def test_touching_areas_are_zero_apart():
    diffusions = {"A": db.Region(db.Box(0, 0, 400, 740)), "B": db.Region(db.Box(400, 0, 800, 740))}
    assert spacing.least_distance(diffusions, "A", "B") == 0


@pytest.mark.parametrize("nets, message", [({"A": db.Region(db.Box(0, 0, 1, 1))}, "no net B"),
                                           ({"A": db.Region(db.Box(0, 0, 1, 1)), "B": db.Region()},
                                            "net B owns no diffusion")])
def test_distance_without_a_net_fails(nets, message):
    with pytest.raises(spacing.SpacingError, match=message):
        spacing.least_distance(nets, "A", "B")


# LANES IN A BLOCK LAYOUT
def test_lane_distance_with_a_flipped_driver(tmp_path):
    diffusion_map(tmp_path, "hr_buf_4", {"X": [["nmos", 3.0, 0.5, 3.4, 1.2]]})
    diffusion_map(tmp_path, "hr_inv_2", {"Y": [["nmos", 1.0, 0.5, 1.4, 1.2]]})
    diffusion_map(tmp_path, "hr_cel2_1", {"X": [["nmos", 2.0, 0.5, 2.4, 1.2]], "XB": [["nmos", 1.0, 0.5, 1.4, 1.2]]})
    diffusion_map(tmp_path, "hr_tie", {"L_HI": [["pmos", 1.0, 3.0, 1.4, 4.0]]})
    # Flipped about the x axis and placed with its top at 15.12 um: its Y area lies at y 13.92 to 14.62.
    gds = block_layout(tmp_path / "lane.gds", {
        "lane0_direct": ("hr_buf_4", db.Trans(0, False, 0, 0)),
        "lane0_delay_last": ("hr_inv_2", db.Trans(0, True, 5760, 15120)),
        "lane0_merge": ("hr_cel2_1", db.Trans(0, True, 10080, 15120)),
        "constants": ("hr_tie", db.Trans(0, False, 10080, 0))})
    ((merge, first, second, distance),) = spacing.lanes(LANE, gds, tmp_path)
    assert (merge, first, second) == ("lane0_merge", "direct[0]", "delayed[0]")
    # x from 3.4 to 6.76 and y from 1.2 to 13.92
    assert distance == pytest.approx(((6.76 - 3.4) ** 2 + (13.92 - 1.2) ** 2) ** 0.5)


def three_state_lane(folder, enable_driven):
    """The case lane with hr_einvn_2 on the merge stage's output, its TE_B on a block pin or driven by hr_inv_2."""
    text = LANE.read_text().replace("COMPONENTS 4 ;", "COMPONENTS 6 ;").replace(
        "END COMPONENTS", "    - lane0_output hr_einvn_2 + PLACED ( 14400 0 ) N ;\n"
                          "    - lane0_enable hr_inv_2 + PLACED ( 14400 10080 ) FS ;\nEND COMPONENTS").replace(
        "- out[0] ( lane0_merge X ) ( PIN out[0] )", "- merged[0] ( lane0_merge X ) ( lane0_output A )").replace(
        "NETS 4 ;", "NETS 6 ;").replace(
        "END NETS", "    - out[0] ( lane0_output Z ) ( PIN out[0] ) + USE SIGNAL ;\n"
                    + ("    - disabled[0] ( lane0_enable Y ) ( lane0_output TE_B ) + USE SIGNAL ;\n" if enable_driven else
                       "    - enable_b ( lane0_output TE_B ) ( PIN enable_b ) + USE SIGNAL ;\n") + "END NETS")
    path = folder / "three_state.def"
    path.write_text(text)
    diffusion_map(folder, "hr_buf_4", {"X": [["nmos", 3.0, 0.5, 3.4, 1.2]]})
    diffusion_map(folder, "hr_inv_2", {"Y": [["nmos", 1.0, 0.5, 1.4, 1.2]]})
    diffusion_map(folder, "hr_cel2_1", {"X": [["nmos", 2.0, 0.5, 2.4, 1.2]]})
    diffusion_map(folder, "hr_tie", {"L_HI": [["pmos", 1.0, 3.0, 1.4, 4.0]]})
    diffusion_map(folder, "hr_einvn_2", {"Z": [["nmos", 2.0, 0.5, 2.4, 1.2]]})
    gds = block_layout(folder / "lane.gds", {
        "lane0_direct": ("hr_buf_4", db.Trans(0, False, 0, 0)),
        "lane0_delay_last": ("hr_inv_2", db.Trans(0, False, 5760, 0)),
        "lane0_merge": ("hr_cel2_1", db.Trans(0, False, 10080, 0)),
        "constants": ("hr_tie", db.Trans(0, False, 10080, 5040)),
        "lane0_output": ("hr_einvn_2", db.Trans(0, False, 14400, 0)),
        "lane0_enable": ("hr_inv_2", db.Trans(0, False, 20160, 0))})
    return path, gds


def test_three_state_stage_is_measured_between_its_a_and_te_b_drivers(tmp_path):
    path, gds = three_state_lane(tmp_path, enable_driven=True)
    found = {stage: (first, second, apart) for stage, first, second, apart in spacing.lanes(path, gds, tmp_path)}
    # merge X from x 12.08 to 12.48, enable Y from 21.16 to 21.56, both from y 0.5 to 1.2
    assert found["lane0_output"] == ("merged[0]", "disabled[0]", pytest.approx(21.16 - 12.48))


def test_three_state_stage_enabled_from_a_block_pin_fails(tmp_path):
    path, gds = three_state_lane(tmp_path, enable_driven=False)
    with pytest.raises(spacing.SpacingError, match="net enable_b owns no diffusion"):
        spacing.lanes(path, gds, tmp_path)


def test_merge_input_on_no_net_fails(tmp_path):
    garbled = tmp_path / "lane.def"
    garbled.write_text(LANE.read_text().replace("( lane0_merge B ) ", ""))
    with pytest.raises(spacing.SpacingError, match="pin B of lane0_merge is on 0 nets"):
        spacing.lane_pairs(block.read_def(garbled))


def test_block_without_a_merge_stage_fails(tmp_path):
    garbled = tmp_path / "lane.def"
    garbled.write_text(LANE.read_text().replace("lane0_merge hr_cel2_1", "lane0_merge hr_inv_2"))
    with pytest.raises(spacing.SpacingError, match="no merge or three-state stage"):
        spacing.lane_pairs(block.read_def(garbled))


def test_missing_diffusion_map_fails(tmp_path):
    gds = block_layout(tmp_path / "lane.gds", {"lane0_direct": ("hr_buf_4", db.Trans()),
                                               "lane0_delay_last": ("hr_inv_2", db.Trans()),
                                               "lane0_merge": ("hr_cel2_1", db.Trans()),
                                               "constants": ("hr_tie", db.Trans())})
    with pytest.raises(spacing.SpacingError, match="no diffusion map"):
        spacing.lanes(LANE, gds, tmp_path)


def test_missing_block_layout_fails(tmp_path):
    with pytest.raises(spacing.SpacingError, match="no block layout"):
        spacing.lanes(LANE, tmp_path / "absent.gds", tmp_path)


def test_separation_of_the_specification():
    assert spacing.separation() == 1.0


def test_specification_without_one_separation_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "a"\nfigure = "spacing_a.least_um"\nmin = 1.0\n'
                      '[[spec]]\nname = "b"\nfigure = "spacing_b.least_um"\nmin = 0.8\n')
    with pytest.raises(spacing.SpacingError, match="not one separation"):
        spacing.separation(limits)
