import importlib.util
import json
import subprocess
import sys

import pytest

from conftest import ROOT


def tables():
    spec = importlib.util.spec_from_file_location("see_tables", ROOT / "tools" / "see_tables.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def row(members, early, late=None, struck="x", leaked=False):
    """A struck group's record with its charge at both strike times and the lesser chosen, a tie to the early one."""
    late = early if late is None else late
    order = {"early": early, "late": late}
    ranked = {time: float("inf") if charge is None else charge for time, charge in order.items()}
    time = "late" if ranked["late"] < ranked["early"] else "early"
    return {"state": "A=1 B=0 X=0", "members": members, "level": 1, "struck": struck, "charge_fc": order[time],
            "lost": None, "time": time,
            "times": {name: {"charge_fc": charge, "lost": None, "leaked": leaked and name == "late"}
                      for name, charge in order.items()}}


def write(folder, cell, corner, rows):
    module = tables()
    path = folder / module.BENCHES[cell] / corner / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(rows))
    return path


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_picks_the_lower_charge_in_either_order(order):
    rows = [row(["xb"], 4.3), row(["X"], 58.7)]
    assert tables().least([rows[k] for k in order])["members"] == ["xb"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_at_each_strike_time_in_either_order(order):
    # xb is least early and X late; the least of both is xb's late figure.
    rows = [row(["xb"], 4.3, 3.9), row(["X"], 5.0, 3.1)]
    rows = [rows[k] for k in order]
    module = tables()
    assert module.least(rows, "early")["members"] == ["xb"]
    assert module.least(rows, "late")["members"] == ["X"]
    chosen = module.least(rows)
    assert chosen["members"] == ["X"] and chosen["time"] == "late" and chosen["charge_fc"] == 3.1


def test_least_passes_over_groups_above_and_not_sensitive():
    rows = [row(["A"], None), {**row(["ps"], 2.0), "struck": None}, row(["X"], 58.7)]
    assert tables().least(rows)["members"] == ["X"]
    assert tables().least(rows[:2]) is None


def test_below_the_search_is_the_least_and_a_leaked_state_says_so():
    module = tables()
    rows = [row(["xb"], 4.3, 0.0, leaked=True), row(["X"], 58.7)]
    chosen = module.least(rows)
    assert chosen["members"] == ["xb"] and chosen["time"] == "late"
    assert module.row_charge(chosen) == "leaked before the strike"
    assert module.row_charge(row(["xb"], 4.3, 0.0)) == "below 0.5"
    assert module.least_text(chosen) == "leaked before the strike (A=1 B=0 X=0)"
    assert module.least_text(chosen, "early") == "4.30 (xb, A=1 B=0 X=0)"


def test_missing_record_fails(tmp_path):
    with pytest.raises(SystemExit, match="cannot read"):
        tables().read(tmp_path, "hr_cel2_1", "tt")


def test_garbled_record_fails(tmp_path):
    folder = tmp_path / "spacing_hr_cel2_1" / "tt"
    folder.mkdir(parents=True)
    (folder / "hr_cel2_1.spacing.json").write_text("[{")
    module = tables()
    with pytest.raises(SystemExit, match="cannot read"):
        module.read(tmp_path, "hr_cel2_1", "tt", module.SPACING, ".spacing.json")


def without_late(given):
    del given["times"]["late"]
    return given


@pytest.mark.parametrize("garbled", [
    lambda given: without_late(given),
    lambda given: {**given, "time": "noon"},
    lambda given: {**given, "charge_fc": 5.0},
    lambda given: {**given, "charge_fc": float("nan")},
    lambda given: {**given, "charge_fc": 0.3, "times": {**given["times"], "late": {**given["times"]["late"], "charge_fc": 0.3}}},
    lambda given: {**given, "charge_fc": 4.3, "time": "early"},
    lambda given: {key: value for key, value in given.items() if key != "times"},
    lambda given: {**given, "level": 2},
    lambda given: "xb"])
def test_record_without_a_strike_time_or_with_a_garbled_figure_fails(tmp_path, garbled):
    write(tmp_path, "hr_cel2_1", "tt", [row(["X"], 58.7), garbled(row(["xb"], 4.3, 3.9))])
    with pytest.raises(SystemExit, match="cannot read"):
        tables().read(tmp_path, "hr_cel2_1", "tt")


def without(given, *keys):
    """The group without the keys, each a path into it."""
    given = json.loads(json.dumps(given))
    for key in keys:
        inside = given
        for step in key[:-1]:
            inside = inside[step]
        del inside[key[-1]]
    return given


@pytest.mark.parametrize("garbled", [
    lambda given: without(given, ("struck",)),
    lambda given: without(given, ("lost",)),
    lambda given: without(given, ("state",)),
    lambda given: without(given, ("times", "late", "leaked")),
    lambda given: without(given, ("times", "early", "charge_fc")),
    lambda given: {**given, "members": [1]},
    lambda given: {**given, "members": []},
    lambda given: {**given, "struck": 5},
    lambda given: {**given, "times": ["early", "late"]},
    lambda given: {**given, "times": {"early": given["times"]["early"], "late": 3.9}}],
    ids=["no struck", "no lost", "no state", "no late leaked", "no early charge", "a number as member", "no member",
         "a number as struck", "times as a list", "a number as late"])
def test_group_without_a_key_that_the_tables_read_fails(tmp_path, garbled):
    write(tmp_path, "hr_cel2_1", "tt", [row(["X"], 58.7), garbled(row(["xb"], 4.3, 3.9))])
    with pytest.raises(SystemExit, match="group 2 is garbled"):
        tables().read(tmp_path, "hr_cel2_1", "tt")


@pytest.mark.parametrize("rows, message", [([], "no group"), ({}, "not a list of groups"),
                                           ([{**row(["ps"], 2.0), "struck": None}], "no struck group")])
def test_record_of_no_group_or_no_struck_group_fails(tmp_path, rows, message):
    write(tmp_path, "hr_cel2_1", "tt", rows)
    with pytest.raises(SystemExit, match=message):
        tables().read(tmp_path, "hr_cel2_1", "tt")


def test_record_that_is_not_text_fails(tmp_path):
    path = write(tmp_path, "hr_cel2_1", "tt", [])
    path.write_bytes(b"\xff\xfe")
    with pytest.raises(SystemExit, match="cannot read"):
        tables().read(tmp_path, "hr_cel2_1", "tt")


@pytest.mark.parametrize("pairs", [{}, "pairs", 3])
def test_pair_record_that_is_not_a_list_fails(tmp_path, pairs):
    module = tables()
    folder = tmp_path / module.SPACING["hr_cel2_1"] / "tt"
    folder.mkdir(parents=True)
    (folder / "hr_cel2_1.spacing.json").write_text(json.dumps(pairs))
    with pytest.raises(SystemExit, match="not a list of pairs"):
        module.read(tmp_path, "hr_cel2_1", "tt", module.SPACING, ".spacing.json")


@pytest.mark.parametrize("empty", ["[]", "{}"])
def test_command_on_an_empty_record_fails_in_one_line_naming_it(tmp_path, empty):
    # Every record but one holds a group, so that only the empty one can stop the tables.
    module = tables()
    for corner in module.CORNERS:
        for cell in module.BENCHES:
            write(tmp_path, cell, corner, [row(["ns", "xb"], 4.29, 3.86)])
    values(tmp_path, [f"{module.MARGIN},{corner},2.5,fC,layout" for corner in module.CORNERS])
    path = write(tmp_path, "hr_cel2_1", "tt", [])
    path.write_text(empty)
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "see_tables.py"), str(tmp_path)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and result.stdout == ""
    assert result.stderr.startswith(f"cannot read {path} (") and len(result.stderr.splitlines()) == 1


def test_margins_that_are_not_text_fail(tmp_path):
    (tmp_path / "values.csv").write_bytes(b"\xff\xfe")
    with pytest.raises(SystemExit, match="cannot read"):
        tables().margins(tmp_path)


def test_record_of_a_group_that_is_not_struck_needs_no_strike_time(tmp_path):
    given = {"state": "A=1 B=0 X=0", "members": ["ps"], "level": 1, "struck": None, "charge_fc": None, "lost": None,
             "time": None, "times": {}}
    write(tmp_path, "hr_cel2_1", "tt", [given, row(["X"], 58.7)])
    assert tables().read(tmp_path, "hr_cel2_1", "tt") == [given, row(["X"], 58.7)]


def values(folder, lines):
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))


def test_margins_come_from_the_rows_values_at_every_corner(tmp_path):
    module = tables()
    values(tmp_path, [f"{module.MARGIN},{corner},{k + 2.5},fC,layout" for k, corner in enumerate(module.CORNERS)]
           + ["hr_cel2k_1_write_margin,tt,36.2,% of VDD,layout"])
    assert module.margins(tmp_path) == {corner: k + 2.5 for k, corner in enumerate(module.CORNERS)}


@pytest.mark.parametrize("lines", [None, ["hr_cel2k_1_keeper_margin,tt,2.9,fC,layout"],
                                   [f"hr_cel2k_1_keeper_margin,{corner},failed,fC,layout"
                                    for corner in ("tt", "ss", "ff", "fs", "sf")]])
def test_missing_or_garbled_margins_fail(tmp_path, lines):
    if lines is not None:
        values(tmp_path, lines)
    with pytest.raises(SystemExit, match="cannot read"):
        tables().margins(tmp_path)


def test_least_table_gives_both_strike_times_of_each_cell(tmp_path):
    module = tables()
    for corner in module.CORNERS:
        for cell in module.BENCHES:
            write(tmp_path, cell, corner, [row(["ns", "xb"], 4.29, 3.86), row(["X"], 58.7, 57.0)])
    lines = module.least_table(tmp_path)
    assert len(lines) == 2 + len(module.CORNERS) * len(module.BENCHES)
    assert lines[2] == ("| tt | hr_cel2_1 | 4.29 (ns xb, A=1 B=0 X=0) | 3.86 (ns xb, A=1 B=0 X=0) | 3.86 "
                        "| late strike |")


def test_group_table_gives_both_strike_times(tmp_path):
    lines = tables().group_table("hr_cel2_1", [row(["ns", "xb"], 4.29, 3.86), row(["A"], None, 70.8)])
    assert lines[4] == "| A=1 B=0 X=0 | ns xb | 1 | x | 4.29 | 3.86 | late |  |"
    assert lines[5] == "| A=1 B=0 X=0 | A | 1 | x | above 200 | 70.80 | late |  |"


def test_pair_table_gives_each_listed_pair_with_its_strike_time(tmp_path):
    module = tables()
    pair = {"state": "A=1 B=1 X=1", "time": "late", "first": {"members": ["A"]}, "second": {"members": ["B"]},
            "charge_fc": 75.94, "threshold_fc": 200.0, "distance_um": 3.82, "where": "lane0_merge of the block"}
    for cell in module.SPACING:
        for corner in module.PAIR_CORNERS:
            folder = tmp_path / module.SPACING[cell] / corner
            folder.mkdir(parents=True)
            (folder / f"{cell}.spacing.json").write_text(json.dumps([pair]))
    lines = module.pair_table(tmp_path)
    assert len(lines) == 2 + len(module.SPACING) * len(module.PAIR_CORNERS)
    assert lines[2] == ("| hr_cel2_1 | tt | late | A=1 B=1 X=1 | A | B | 75.94 | 200.00 | 3.820 "
                        "| lane0_merge of the block |")


def test_pair_without_its_strike_time_fails(tmp_path):
    module = tables()
    folder = tmp_path / module.SPACING["hr_cel2_1"] / "tt"
    folder.mkdir(parents=True)
    (folder / "hr_cel2_1.spacing.json").write_text(json.dumps([{"state": "A=1 B=1 X=1", "first": {"members": ["A"]}}]))
    with pytest.raises(SystemExit, match="a pair is garbled"):
        module.pair_table(tmp_path)
