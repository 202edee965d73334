import json

import klayout.db as db
import pytest

from blotra import block, see, spacing

from conftest import CASES
from test_block import block_layout
from test_shared import studied

PAIRS = CASES / "spacing" / "pairs.json"
LANE = CASES / "block" / "lane.def"


def cell_layout(folder, name, nets):
    """A cell GDS whose Activ holds every area of the map, and the map beside it, in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    activ = layout.layer(1, 0)
    for areas in nets.values():
        for _, x0, y0, x1, y1 in areas:
            cell.shapes(activ).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(folder / f"{name}.gds"))
    (folder / f"{name}.diffusion.json").write_text(json.dumps({"cell": name, "nets": nets}))


def lane(folder, delayed_at=5760):
    """The case lane: the A driver at the origin, the B driver and the merge stage beside it."""
    cell_layout(folder, "hr_buf_4", {"X": [["nmos", 3.0, 0.5, 3.4, 1.2], ["pmos", 3.0, 3.0, 3.4, 4.0]]})
    cell_layout(folder, "hr_inv_2", {"Y": [["nmos", 1.0, 0.5, 1.4, 1.2], ["pmos", 1.0, 3.0, 1.4, 4.0]]})
    cell_layout(folder, "hr_tie", {"L_HI": [["pmos", 1.0, 3.0, 1.4, 4.0]]})
    return block_layout(folder / "lane.gds", {
        "lane0_direct": ("hr_buf_4", db.Trans(0, False, 0, 0)),
        "lane0_delay_last": ("hr_inv_2", db.Trans(0, False, delayed_at, 0)),
        "lane0_merge": ("hr_cel2_1", db.Trans(0, False, 10080, 0)),
        "constants": ("hr_tie", db.Trans(0, False, 14400, 0))})


def merge_stage(folder, gap_nm):
    """hr_cel2_1 with X's p area gap_nm to the right of XB's n area."""
    gap = gap_nm / 1000
    cell_layout(folder, "hr_cel2_1", {"XB": [["nmos", 1.0, 0.5, 1.4, 1.2], ["pmos", 1.0, 3.0, 1.4, 4.0]],
                                      "NS": [["nmos", 0.5, 0.5, 0.8, 1.2]],
                                      "X": [["nmos", 3.0, 0.5, 3.4, 1.2], ["pmos", 1.4 + gap, 0.5, 1.8 + gap, 1.2]]})


def drawn(folder, name="hr_cel2_1"):
    return spacing.cell_diffusions(name, folder)


def in_cell(pairs):
    return [pair for pair in pairs if "X" in pair["second"]["members"] and pair["co_sensitized"]]


# PAIRS IN A CELL
@pytest.mark.parametrize("gap_nm", [995, 1005])
def test_pair_in_the_cell_just_inside_and_just_outside_the_separation(tmp_path, gap_nm):
    merge_stage(tmp_path, gap_nm)
    gds = lane(tmp_path)
    pairs = in_cell(spacing.read_pairs(PAIRS))
    ((pair, apart, where),) = spacing.pair_distances("hr_cel2_1", ["A", "B"], pairs, drawn(tmp_path), tmp_path, LANE, gds)
    assert where == "hr_cel2_1's layout"
    # The ns xb group is at 1 and the X group at 0, so the distance runs from XB's n area to X's p area.
    assert apart == pytest.approx(gap_nm / 1000)
    assert (apart < spacing.separation()) == (gap_nm < 1000)


def test_group_at_one_is_measured_on_its_n_diffusion_only(tmp_path):
    merge_stage(tmp_path, 1005)
    gds = lane(tmp_path)
    pair = in_cell(spacing.read_pairs(PAIRS))[0]
    pair["second"]["level"] = 1
    # X's n area lies 1.6 um right of XB's n area; NS adds nothing on that side.
    ((_, apart, _),) = spacing.pair_distances("hr_cel2_1", ["A", "B"], [pair], drawn(tmp_path), tmp_path, LANE, gds)
    assert apart == pytest.approx(1.6)


def test_group_without_the_struck_diffusion_fails(tmp_path):
    cell_layout(tmp_path, "hr_cel2_1", {"XB": [["pmos", 1.0, 3.0, 1.4, 4.0]], "X": [["pmos", 3.0, 3.0, 3.4, 4.0]]})
    gds = lane(tmp_path)
    with pytest.raises(spacing.SpacingError, match="owns no n diffusion"):
        spacing.pair_distances("hr_cel2_1", ["A", "B"], in_cell(spacing.read_pairs(PAIRS)), drawn(tmp_path), tmp_path, LANE, gds)


# PAIRS OF INPUT DRIVERS
@pytest.mark.parametrize("delayed_at, expected", [(3380, 0.98), (3420, 1.02)])
def test_driver_pair_is_measured_in_the_block(tmp_path, delayed_at, expected):
    merge_stage(tmp_path, 1005)
    gds = lane(tmp_path, delayed_at)
    pairs = [pair for pair in spacing.read_pairs(PAIRS) if pair["first"]["members"] == ["A"]]
    ((pair, apart, where),) = spacing.pair_distances("hr_cel2_1", ["A", "B"], pairs, drawn(tmp_path), tmp_path, LANE, gds)
    # The buffer's X ends at 3.4 um and the inverter's Y starts 1.0 um into it.
    assert apart == pytest.approx(expected)
    assert where == "lane0_merge of the block"


def two_lanes(folder, first_at, second_at):
    """Two merge lanes whose B drivers stand at different distances from their A drivers."""
    text = LANE.read_text()
    second = (text.split("COMPONENTS 4 ;")[1].split("END COMPONENTS")[0]
              .replace("lane0", "lane1").replace("constants hr_tie + FIXED ( 10080 0 ) N", "constants2 hr_tie + FIXED ( 10080 20000 ) N"))
    nets = text.split("NETS 4 ;")[1].split("END NETS")[0]
    extra = "\n".join(line.replace("lane0", "lane1").replace("[0]", "[1]").replace("high", "high2")
                      for line in nets.splitlines())
    text = (text.replace("COMPONENTS 4 ;", "COMPONENTS 8 ;").replace("END COMPONENTS", second + "END COMPONENTS")
            .replace("NETS 4 ;", "NETS 8 ;").replace("END NETS", extra + "\nEND NETS"))
    (folder / "lanes.def").write_text(text)
    lane(folder)
    block_layout(folder / "lanes.gds", {
        "lane0_direct": ("hr_buf_4", db.Trans(0, False, 0, 0)),
        "lane0_delay_last": ("hr_inv_2", db.Trans(0, False, first_at, 0)),
        "lane0_merge": ("hr_cel2_1", db.Trans(0, False, 10080, 0)),
        "constants": ("hr_tie", db.Trans(0, False, 14400, 0)),
        "lane1_direct": ("hr_buf_4", db.Trans(0, False, 0, 20000)),
        "lane1_delay_last": ("hr_inv_2", db.Trans(0, False, second_at, 20000)),
        "lane1_merge": ("hr_cel2_1", db.Trans(0, False, 10080, 20000)),
        "constants2": ("hr_tie", db.Trans(0, False, 14400, 20000))})
    return folder / "lanes.def", folder / "lanes.gds"


@pytest.mark.parametrize("first_at, second_at, lane_name", [(3420, 3900, "lane0_merge"), (3900, 3420, "lane1_merge")])
def test_driver_pair_takes_the_least_over_every_lane(tmp_path, first_at, second_at, lane_name):
    merge_stage(tmp_path, 1005)
    def_path, gds = two_lanes(tmp_path, first_at, second_at)
    pairs = [pair for pair in spacing.read_pairs(PAIRS) if pair["first"]["members"] == ["A"]]
    ((_, apart, where),) = spacing.pair_distances("hr_cel2_1", ["A", "B"], pairs, drawn(tmp_path), tmp_path, def_path, gds)
    assert apart == pytest.approx(1.02)
    assert where == f"{lane_name} of the block"


def test_pair_that_is_not_co_sensitized_is_not_measured(tmp_path):
    merge_stage(tmp_path, 1005)
    gds = lane(tmp_path)
    pairs = [pair for pair in spacing.read_pairs(PAIRS) if not pair["co_sensitized"]]
    assert pairs and spacing.pair_distances("hr_cel2_1", ["A", "B"], pairs, drawn(tmp_path), tmp_path, LANE, gds) == []


# DISTANCE OF SHAPES THAT ARE NOT RECTANGLES
def test_square_inside_the_box_of_an_l_shape_is_measured_from_the_l():
    # The L's box covers the square, so a box distance would be zero; the square lies 0.3 um above the L's foot.
    shape = db.Region(db.Polygon([db.Point(0, 0), db.Point(2000, 0), db.Point(2000, 400), db.Point(400, 400),
                                  db.Point(400, 2000), db.Point(0, 2000)]))
    square = db.Region(db.Box(800, 700, 1200, 1100))
    assert spacing.distance(shape, square) == pytest.approx(0.3)
    assert spacing.distance(square, shape) == pytest.approx(0.3)


def test_diagonal_distance_between_corners():
    assert spacing.distance(db.Region(db.Box(0, 0, 400, 400)), db.Region(db.Box(700, 800, 900, 900))) == pytest.approx(0.5)


# MISSING OR GARBLED INPUTS
def test_missing_pair_list_fails(tmp_path):
    with pytest.raises(spacing.SpacingError, match="no pair list"):
        spacing.read_pairs(tmp_path / "absent.json")


@pytest.mark.parametrize("text", ["{", "{}", '[{"state": "A=1"}]',
                                  '[{"state": "A=1", "co_sensitized": true, "first": {"members": [], "level": 1},'
                                  ' "second": {"members": ["B"], "level": 1}}]'])
def test_garbled_pair_list_fails(tmp_path, text):
    path = tmp_path / "pairs.json"
    path.write_text(text)
    with pytest.raises(spacing.SpacingError):
        spacing.read_pairs(path)


def test_missing_cell_layout_fails(tmp_path):
    with pytest.raises(spacing.SpacingError, match="no layout"):
        spacing.layout_diffusions("sg13g2_inv_2", CASES / "netmap" / "sg13g2_inv_2.spice", tmp_path)


def test_layout_that_does_not_match_its_netlist_fails(tmp_path):
    merge_stage(tmp_path, 1005)
    with pytest.raises(spacing.SpacingError):
        spacing.layout_diffusions("hr_cel2_1", CASES / "netmap" / "sg13g2_inv_2.spice", tmp_path)


def test_missing_block_fails(tmp_path):
    merge_stage(tmp_path, 1005)
    lane(tmp_path)
    with pytest.raises(spacing.SpacingError, match="no block layout"):
        spacing.pair_distances("hr_cel2_1", ["A", "B"], spacing.read_pairs(PAIRS), drawn(tmp_path), tmp_path, LANE,
                               tmp_path / "absent.gds")
    with pytest.raises(block.BlockError, match="cannot read the DEF"):
        spacing.pair_distances("hr_cel2_1", ["A", "B"], spacing.read_pairs(PAIRS), drawn(tmp_path), tmp_path,
                               tmp_path / "absent.def", tmp_path / "lane.gds")


def test_block_without_the_cell_fails(tmp_path):
    merge_stage(tmp_path, 1005)
    cell_layout(tmp_path, "hr_cel2k_1", {"XB": [["nmos", 1.0, 0.5, 1.4, 1.2]]})
    gds = lane(tmp_path)
    with pytest.raises(spacing.SpacingError, match="no lane of the block uses hr_cel2k_1"):
        spacing.pair_distances("hr_cel2k_1", ["A", "B"], spacing.read_pairs(PAIRS), drawn(tmp_path, "hr_cel2k_1"), tmp_path, LANE, gds)


def study_stage(folder, gap_nm):
    """The study cell hr_einvn_2_enable_next, which no lane of the block uses, with the areas of merge_stage."""
    merge_stage(folder, gap_nm)
    nets = json.loads((folder / "hr_cel2_1.diffusion.json").read_text())["nets"]
    cell_layout(folder, "hr_einvn_2_enable_next", nets)


def test_study_cell_leaves_a_pair_with_an_input_to_placement(tmp_path):
    study_stage(tmp_path, 1005)
    gds = lane(tmp_path)
    found = spacing.pair_distances("hr_einvn_2_enable_next", ["A", "TE_B"], spacing.read_pairs(PAIRS),
                                   drawn(tmp_path, "hr_einvn_2_enable_next"), tmp_path, LANE, gds)
    assert [(apart, where) for _, apart, where in found] == [(None, spacing.PLACEMENT),
                                                             (pytest.approx(1.005), "hr_einvn_2_enable_next's layout")]


# BENCH
@pytest.fixture
def drawn_from_the_map(monkeypatch):
    """The bench reads the case cells from their maps, since the case layouts hold no transistors to match."""
    monkeypatch.setattr(spacing, "layout_diffusions", lambda name, netlist, folder: spacing.cell_diffusions(name, folder))


def test_bench_prints_the_count_and_the_least(tmp_path, capsys, drawn_from_the_map):
    merge_stage(tmp_path, 995)
    gds = lane(tmp_path)
    code = spacing.main(["hr_cel2_1", "--pairs", str(PAIRS), "--def", str(LANE), "--gds", str(gds),
                         "--layouts", str(tmp_path), "--netlist", "cells.spice"])
    assert code == 0
    assert capsys.readouterr().out.splitlines() == ["pairs = 2", "least_um = 0.9950"]


def test_bench_without_a_pair_list_fails(tmp_path, capsys, drawn_from_the_map):
    merge_stage(tmp_path, 995)
    gds = lane(tmp_path)
    code = spacing.main(["hr_cel2_1", "--pairs", str(tmp_path / "absent.json"), "--def", str(LANE), "--gds", str(gds),
                         "--layouts", str(tmp_path), "--netlist", "cells.spice"])
    assert code == 1
    assert "no pair list" in capsys.readouterr().err


def test_bench_outside_signoff_fails_before_any_run(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    merge_stage(tmp_path, 995)
    gds = lane(tmp_path)
    assert spacing.main(["hr_cel2_1", "--def", str(LANE), "--gds", str(gds), "--layouts", str(tmp_path)]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_bench_with_no_co_sensitized_pair_prints_no_least(tmp_path, capsys, drawn_from_the_map):
    merge_stage(tmp_path, 995)
    gds = lane(tmp_path)
    none = tmp_path / "none.json"
    none.write_text(json.dumps([pair for pair in spacing.read_pairs(PAIRS) if not pair["co_sensitized"]]))
    assert spacing.main(["hr_cel2_1", "--pairs", str(none), "--def", str(LANE), "--gds", str(gds),
                         "--layouts", str(tmp_path), "--netlist", "cells.spice"]) == 0
    assert capsys.readouterr().out == "pairs = 0\n"


def test_bench_of_a_study_cell_takes_the_least_over_the_pairs_in_its_layout(tmp_path, capsys, drawn_from_the_map):
    study_stage(tmp_path, 995)
    gds = lane(tmp_path)
    code = spacing.main(["hr_einvn_2_enable_next", "--pairs", str(PAIRS), "--def", str(LANE), "--gds", str(gds),
                         "--layouts", str(tmp_path), "--netlist", "cells.spice"])
    assert code == 0
    assert capsys.readouterr().out.splitlines() == ["pairs = 2", "least_um = 0.9950"]


def test_bench_of_a_study_cell_whose_pairs_all_hold_an_input_prints_no_least(tmp_path, capsys, drawn_from_the_map):
    study_stage(tmp_path, 995)
    gds = lane(tmp_path)
    inputs = tmp_path / "inputs.json"
    inputs.write_text(json.dumps([spacing.read_pairs(PAIRS)[0]]))
    assert spacing.main(["hr_einvn_2_enable_next", "--pairs", str(inputs), "--def", str(LANE), "--gds", str(gds),
                         "--layouts", str(tmp_path), "--netlist", "cells.spice"]) == 0
    captured = capsys.readouterr()
    assert captured.out == "pairs = 1\n"
    assert "each co-sensitized pair holds an input, set by placement" in captured.err


def test_pair_list_without_its_netlist_fails(tmp_path, capsys):
    assert spacing.main(["hr_cel2_1", "--pairs", str(PAIRS)]) == 1
    assert "needs its cell and the cell's extracted netlist" in capsys.readouterr().err


# CORNERS OF THE PAIR SEARCH
ROWS = '''
[[spec]]
name = "hr_cel2_1_pair_spacing"
figure = "spacing_hr_cel2_1.least_um"
min = 1.0
corners = ["tt", "ss"]

[[spec]]
name = "hr_einvn_2_pair_spacing"
figure = "spacing_hr_einvn_2.least_um"
min = 1.0
'''


def test_search_corners_are_those_of_the_cell_s_spacing_row(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(ROWS)
    assert spacing.search_corners("hr_cel2_1", limits) == ["tt", "ss"]
    assert spacing.search_corners("hr_einvn_2", limits) is None


def test_study_cell_without_a_row_searches_at_every_corner(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(ROWS)
    assert spacing.search_corners("hr_einvn_2_enable_next", limits) is None


@pytest.mark.parametrize("text, message", [
    (ROWS, "0 rows read spacing_hr_cel2k_1.least_um"),
    (ROWS.replace("hr_einvn_2.least_um", "hr_cel2k_1.least_um") + ROWS.replace("hr_cel2_1.least_um", "hr_cel2k_1.least_um"),
     "2 rows read"),
    (ROWS.replace('["tt", "ss"]', '"tt"').replace("hr_cel2_1.least_um", "hr_cel2k_1.least_um"), "not a list of names"),
    ("[[spec]\n", "cannot read the specification")])
def test_search_corners_of_a_missing_doubled_or_garbled_row_fail(tmp_path, text, message):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(spacing.SpacingError, match=message):
        spacing.search_corners("hr_cel2k_1", limits)


def results(*charges):
    state = see.State((1, 0), 0, ((0, 0), (1, 0)))
    return [see.Result(state, see.Group((f"N{k}",), 1, f"N{k}"), charge) for k, charge in enumerate(charges)]


def run_folder(tmp_path):
    """The bench's run folder, laid out as signoff lays it out, so that the store of the run stays inside tmp_path."""
    return tmp_path / "spec" / "spacing_hr_cel2_1" / "run"


@pytest.fixture
def corner_bench(tmp_path, monkeypatch, drawn_from_the_map):
    """The bench of hr_cel2_1 under signoff's environment at a chosen corner, with the study replaced by fixed results
    and a pair search that stops the run."""
    folder = run_folder(tmp_path)
    folder.mkdir(parents=True)
    netlist = folder / "cells.spice"
    netlist.write_text((CASES / "standin" / "hr_cel2_1.spice").read_text()
                       + (CASES / "extracted" / "hr_inv_2.spice").read_text())
    (folder / "header.spice").write_text("* corner\n")
    for name, value in (("SIGNOFF_HEADER", folder / "header.spice"), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_DIR", folder), ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(see, "record", lambda cell, found, path: None)

    def pair_study(*arguments):
        raise see.SeeError("the pair search ran")
    monkeypatch.setattr(see, "pair_study", pair_study)
    merge_stage(tmp_path, 995)
    gds = lane(tmp_path)
    return ["hr_cel2_1", "--def", str(LANE), "--gds", str(gds), "--layouts", str(tmp_path)]


@pytest.mark.parametrize("charges", [(7.5, 4.25), (4.25, 7.5)])
def test_bench_outside_the_row_s_corners_prints_the_least_charge_only(corner_bench, monkeypatch, capsys, charges):
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    monkeypatch.setattr(see, "study", lambda *arguments: results(*charges))
    assert spacing.main(corner_bench) == 0
    captured = capsys.readouterr()
    assert captured.out == "least_fC = 4.2500\n"
    assert "no pair search at ff" in captured.err


def test_bench_at_a_corner_of_the_row_runs_the_pair_search(corner_bench, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setattr(see, "study", lambda *arguments: results(4.25))
    assert spacing.main(corner_bench) == 1
    assert "the pair search ran" in capsys.readouterr().err


def test_bench_takes_the_single_results_that_another_bench_of_the_run_recorded(corner_bench, monkeypatch, tmp_path,
                                                                             capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    cell = see.characterise.describe("hr_cel2_1")
    folder = run_folder(tmp_path)
    other = folder.parent.parent / "see_hr_cel2k_1" / "run"
    other.mkdir(parents=True)
    monkeypatch.setattr(see, "study", lambda *arguments: studied(cell))
    netlist = folder / "cells.spice"
    see.shared_study(cell, see.read_circuits([netlist]), [f'.include "{folder / "header.spice"}"'], [netlist], 1.2, other)

    def study(*arguments):
        raise see.SeeError("the single-group study ran again")
    paired = []

    def pair_study(cell, circuits, header, netlists, vdd, folder, results):
        paired.append(results)
        raise see.SeeError("the pair search ran")
    monkeypatch.setattr(see, "study", study)
    monkeypatch.setattr(see, "pair_study", pair_study)
    assert spacing.main(corner_bench) == 1
    assert "the pair search ran" in capsys.readouterr().err
    assert paired == [studied(cell)]


def test_bench_without_its_corner_fails(corner_bench, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setattr(see, "study", lambda *arguments: results(4.25))
    assert spacing.main(corner_bench) == 1
    assert "SIGNOFF_CORNER is not set" in capsys.readouterr().err


def test_bench_where_no_group_upsets_prints_no_least_charge(corner_bench, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    monkeypatch.setattr(see, "study", lambda *arguments: results(None))
    assert spacing.main(corner_bench) == 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "every sensitive group withstands" in captured.err


def test_bench_stopped_in_its_search_leaves_no_record_of_an_earlier_run(corner_bench, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    folder = run_folder(tmp_path)
    for suffix in (".json", ".pairs.json", ".spacing.json"):
        (folder / f"hr_cel2_1{suffix}").write_text("[]\n")

    def study(*arguments):
        raise KeyboardInterrupt
    monkeypatch.setattr(see, "study", study)
    with pytest.raises(KeyboardInterrupt):
        spacing.main(corner_bench)
    assert not any((folder / f"hr_cel2_1{suffix}").exists() for suffix in (".json", ".pairs.json", ".spacing.json"))


@pytest.mark.parametrize("text, message", [("[]", "not the diffusion map of hr_inv_2"),
                                           ('{"cell": "hr_inv_2", "nets": {"Y": 3}}', "the areas of Y are not a list")])
def test_diffusion_map_that_holds_no_map_is_one_line(tmp_path, capsys, text, message):
    gds = lane(tmp_path)
    merge_stage(tmp_path, 1005)
    path = tmp_path / "hr_inv_2.diffusion.json"
    path.write_text(text)
    assert spacing.main(["--def", str(LANE), "--gds", str(gds), "--layouts", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert error == f"error: {path}: {message}\n"
