import json

import pytest

from blotra import characterise as char, liberty

from conftest import CASES, ROOT, started_pool, survivors


@pytest.fixture
def inverter():
    return char.describe("hr_inv_2")


# FUNCTIONS AND ARCS
def test_inverter_has_one_negative_arc(inverter):
    (arc,) = char.arcs(inverter)
    assert (arc.related, arc.pin, arc.sense, arc.side) == ("A", "Y", "negative_unate", ())


def test_and2_arcs_carry_their_side_state():
    cell = char.describe("and2", CASES)
    found = {(arc.related, arc.when, arc.sense) for arc in char.arcs(cell)}
    assert found == {("A", "B", "positive_unate"), ("B", "A", "positive_unate")}


@pytest.mark.parametrize("expression, message", [("A &", "cannot be read"), ("A + B", "unknown term")])
def test_garbled_function_fails(expression, message):
    with pytest.raises(char.CharacteriseError, match=message):
        char.evaluate(expression, {"A": 1, "B": 0})


# GRID POINTS
def test_stated_point_on_the_grid(inverter):
    assert char.point(inverter, 0.04, 0.012) == (1, 1)
    assert char.point(inverter, char.SLEWS_NS[-1], char.loads(inverter)[-1]) == (4, 4)


def test_slew_just_past_the_table_fails(inverter):
    with pytest.raises(char.CharacteriseError, match="slew 1.501 lies outside"):
        char.point(inverter, 1.501, 0.012)


def test_load_just_past_the_table_fails(inverter):
    with pytest.raises(char.CharacteriseError, match="load 0.3001 lies outside"):
        char.point(inverter, 0.04, 0.3001)


def test_point_between_grid_points_fails(inverter):
    with pytest.raises(char.CharacteriseError, match="not a grid point"):
        char.point(inverter, 0.05, 0.012)


@pytest.mark.parametrize("rise, fall, expected", [(0.05, 0.03, ("rise", 0.05)), (0.03, 0.05, ("fall", 0.05))])
def test_worst_edge_in_both_orders(rise, fall, expected):
    assert char.worst({"rise": (rise, 0.02, 0.0), "fall": (fall, 0.02, 0.0)}) == expected


# NETLISTS AND OUTPUT
def test_missing_netlist_fails(inverter, tmp_path):
    with pytest.raises(char.CharacteriseError, match="no extracted netlist"):
        char.netlist(inverter, tmp_path)


def test_garbled_netlist_fails(inverter, tmp_path):
    (tmp_path / "hr_inv_2.spice").write_text(".subckt hr_inv_2 A Y VDD VSS\nX0 Y A VDD VDD sg13_lv_pmos\n")
    with pytest.raises(char.CharacteriseError, match="no complete .subckt"):
        char.netlist(inverter, tmp_path)


def test_netlist_with_other_ports_fails(inverter, tmp_path):
    (tmp_path / "hr_inv_2.spice").write_text(".subckt hr_inv_2 A Z VDD VSS\n.ends\n")
    with pytest.raises(char.CharacteriseError, match="differ from the circuit"):
        char.netlist(inverter, tmp_path)


def good_line(i, j, settle=1.2):
    rise = [2e-10, 2.3e-10, 2.2e-10, 2.4e-10, 1e-15, 0.0]
    fall = [4.2e-9, 4.23e-9, 4.22e-9, 4.24e-9, -1e-14, settle]
    return f"point {i} {j} " + " ".join(f"{v:g}" for v in rise + fall) + " -1e-10"


def test_failed_measurement_fails(inverter):
    (arc,) = char.arcs(inverter)
    corner = char.corners()["tt"]
    text = good_line(0, 0).replace("2.3e-10", "failed")
    with pytest.raises(char.CharacteriseError, match="a measurement failed"):
        char.read_arc(text, arc, corner, inverter, (4.0, 4.0))


def test_missing_points_fail(inverter):
    (arc,) = char.arcs(inverter)
    corner = char.corners()["tt"]
    with pytest.raises(char.CharacteriseError, match="1 grid points read"):
        char.read_arc(good_line(0, 0), arc, corner, inverter, (4.0, 4.0))


def test_unsettled_output_fails(inverter):
    (arc,) = char.arcs(inverter)
    corner = char.corners()["tt"]
    with pytest.raises(char.CharacteriseError, match="did not settle"):
        char.read_arc(good_line(0, 0, settle=0.9), arc, corner, inverter, (4.0, 4.0))


def test_missing_corner_file_fails(tmp_path):
    with pytest.raises(char.CharacteriseError, match="cannot read the corners"):
        char.corners(tmp_path / "absent.toml")


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(char.CharacteriseError, match="ngspice failed"):
        char.run("* broken deck\nX1 a b nosuchcell\n.end\n", tmp_path / "run")


def test_leakage_that_returns_power_fails(inverter):
    corner = char.corners()["tt"]
    text = "leak 0 7.5e-11\nleak 1 -1e-12\ncap A 7.7e-15 -7.7e-15\n"
    with pytest.raises(char.CharacteriseError, match="take in power"):
        char.read_static(text, inverter, corner, [(0,), (1,)])


def test_static_figures_missing_fail(inverter):
    corner = char.corners()["tt"]
    with pytest.raises(char.CharacteriseError, match="static figures missing"):
        char.read_static("leak 0 7.5e-11\n", inverter, corner, [(0,), (1,)])


# DEVICE COUNT
EXTRACTED = CASES / "extracted" / "hr_inv_2.spice"


def test_extracted_inverter_has_its_four_devices(inverter):
    assert inverter.fingers == 4
    path, order = char.netlist(inverter, EXTRACTED.parent)
    assert order == ["A", "Y", "VDD", "VSS"]


def test_netlist_with_two_devices_deleted_fails(inverter, tmp_path):
    lines = EXTRACTED.read_text().splitlines()
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == 4
    (tmp_path / "hr_inv_2.spice").write_text("\n".join(line for line in lines if line not in devices[:2]) + "\n")
    with pytest.raises(char.CharacteriseError, match="2 devices, the circuit of hr_inv_2 has 4 fingers"):
        char.netlist(inverter, tmp_path)


def test_netlist_with_one_device_more_fails(inverter, tmp_path):
    text = EXTRACTED.read_text()
    extra = next(line for line in text.splitlines() if line.startswith("X3 ")).replace("X3 ", "X4 ")
    (tmp_path / "hr_inv_2.spice").write_text(text.replace(".ends", extra + "\n.ends"))
    with pytest.raises(char.CharacteriseError, match="5 devices"):
        char.netlist(inverter, tmp_path)


@pytest.mark.parametrize("old, new", [(" ng=2", ""), ("ng=2", "ng=two"), ("ng=2", "ng=0")])
def test_circuit_without_a_whole_ng_fails(tmp_path, old, new):
    cdl = tmp_path / "hr_inv_2.cdl"
    cdl.write_text((ROOT / "cells" / "hr_inv_2" / "hr_inv_2.cdl").read_text().replace(old, new, 1))
    with pytest.raises(char.CharacteriseError, match="MN0 needs one whole ng of at least 1"):
        char.count_fingers(cdl, "hr_inv_2")


def test_circuit_copies_count_each_finger(tmp_path):
    cdl = tmp_path / "hr_inv_2.cdl"
    cdl.write_text((ROOT / "cells" / "hr_inv_2" / "hr_inv_2.cdl").read_text().replace(" ng=2", " m=2 ng=2", 1))
    assert char.count_fingers(cdl, "hr_inv_2") == 6
    cdl.write_text(cdl.read_text().replace("m=2", "m=0.5"))
    with pytest.raises(char.CharacteriseError, match="MN0 has an m that is not a whole number"):
        char.count_fingers(cdl, "hr_inv_2")


# CORNERS
def test_default_corners_are_those_with_liberty():
    assert [corner.name for corner in char.choose()] == ["tt", "ss", "ff"]


def test_unknown_corner_is_one_line(tmp_path, capsys):
    assert liberty.main(["hr_inv_2", "--corners", "tt", "nokit", "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert error == "error: unknown corner nokit; signoff/hr.limits.toml has tt, ss, ff, fs, sf\n"


def test_garbled_corner_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(char.CharacteriseError, match="a \\[\\[corner\\]\\] is garbled"):
        char.choose(path=limits)


def test_limits_without_a_liberty_corner_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "fs"\nprocess = "fs"\nvdd = 1.08\ntemp = 125\n')
    with pytest.raises(char.CharacteriseError, match="no corner to characterise"):
        char.choose(path=limits)


# The tap has no arcs and no static figures, so these runs start no ngspice.
def test_default_run_writes_the_three_libraries(tmp_path):
    assert liberty.main(["hr_tap", "--out", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.glob("*.lib")) == ["hr_ff.lib", "hr_ss.lib", "hr_tt.lib"]
    assert sorted(json.loads((tmp_path / "figures.json").read_text())) == ["ff", "ss", "tt"]


def test_skewed_corner_runs_without_liberty(tmp_path):
    assert liberty.main(["hr_tap", "--corners", "fs", "--out", str(tmp_path)]) == 0
    assert list(tmp_path.glob("*.lib")) == []
    assert list(json.loads((tmp_path / "figures.json").read_text())) == ["fs"]


# STOPPED POOL
# Two jobs of the characterisation's pool each start a child that sleeps, as an ngspice run would.
POOL = """
import subprocess
from blotra import characterise


def sleeper(task):
    subprocess.run(["sleep", "300"])
    return task


list(characterise.map_jobs(sleeper, [0, 1], 2))
"""


def test_killed_characterisation_takes_its_workers_and_their_runs_with_it(tmp_path):
    process, below = started_pool(tmp_path, POOL)
    process.kill()
    process.wait(timeout=30)
    assert survivors(below) == set()


@pytest.mark.parametrize("workers", ["-1", "0"])
def test_liberty_refuses_fewer_than_one_worker_before_any_run(tmp_path, monkeypatch, capsys, workers):
    monkeypatch.setattr(char, "characterise", lambda *arguments, **options: pytest.fail("the runs started"))
    assert liberty.main(["hr_inv_2", "--out", str(tmp_path), "--workers", workers]) == 1
    error = capsys.readouterr().err
    assert error == f"error: --workers {workers} is fewer than one\n"
    assert not list(tmp_path.iterdir())
