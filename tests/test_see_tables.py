import importlib.util
import json

import pytest

from conftest import ROOT


def tables():
    spec = importlib.util.spec_from_file_location("see_tables", ROOT / "tools" / "see_tables.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def row(members, charge, struck="x"):
    return {"state": "A=1 B=0 X=0", "members": members, "level": 1, "struck": struck, "charge_fc": charge, "lost": None}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_picks_the_lower_charge_in_either_order(order):
    rows = [row(["xb"], 4.3), row(["X"], 58.7)]
    assert tables().least([rows[k] for k in order])["members"] == ["xb"]


def test_least_passes_over_groups_above_and_not_sensitive():
    rows = [row(["A"], None), row(["ps"], 2.0, struck=None), row(["X"], 58.7)]
    assert tables().least(rows)["members"] == ["X"]
    assert tables().least(rows[:2]) is None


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


def test_pair_table_gives_each_listed_pair(tmp_path):
    module = tables()
    pair = {"state": "A=1 B=1 X=1", "first": {"members": ["A"]}, "second": {"members": ["B"]}, "charge_fc": 75.94,
            "threshold_fc": 200.0, "distance_um": 3.82, "where": "lane0_merge of the block"}
    for cell in module.SPACING:
        for corner in module.PAIR_CORNERS:
            folder = tmp_path / module.SPACING[cell] / corner
            folder.mkdir(parents=True)
            (folder / f"{cell}.spacing.json").write_text(json.dumps([pair]))
    lines = module.pair_table(tmp_path)
    assert len(lines) == 2 + len(module.SPACING) * len(module.PAIR_CORNERS)
    assert lines[2] == "| hr_cel2_1 | tt | A=1 B=1 X=1 | A | B | 75.94 | 200.00 | 3.820 | lane0_merge of the block |"
