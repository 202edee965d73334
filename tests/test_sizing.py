import importlib.util
import json
import os
import signal
import subprocess
import sys

import pytest

from blotra import compare, see, sizing
from blotra.sizing import Point, SizingError

from conftest import ROOT, ended, started_pool, survivors


def point_record(name, tt, ss, margin, mismatch=None, stage="both", pmos=(0.15, 0.5), nmos=(0.15, 0.5),
                 high=None, low=None):
    return {"point": name, "stage": stage,
            "pmos": {"width_um": pmos[0], "length_um": pmos[1]}, "nmos": {"width_um": nmos[0], "length_um": nmos[1]},
            "charge_fc": {"tt": tt, "ss": ss},
            "held_high_fc": {"tt": high or tt, "ss": high or ss}, "held_low_fc": {"tt": low or 20.0, "ss": low or 20.0},
            "write_margin_pct": margin, "mismatch_margin_pct": mismatch}


def one_line(error):
    text = str(error.value)
    assert "\n" not in text
    return text


# CHOICE
@pytest.mark.parametrize("order", [1, -1])
def test_the_higher_least_charge_wins_in_either_order(order):
    weaker = point_record("weaker", 7.2, 5.9, 36.0, mismatch=35.0)
    stronger = point_record("stronger", 9.1, 7.4, 22.0, mismatch=21.0)
    chosen, needed = sizing.choose([weaker, stronger][::order])
    assert chosen["point"] == "stronger" and needed is None


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_charge_is_the_lesser_of_both_corners(order):
    # The first is higher at tt but lower at ss, where the rule reads it.
    first = point_record("first", 9.0, 5.0, 30.0, mismatch=30.0)
    second = point_record("second", 8.0, 6.0, 30.0, mismatch=30.0)
    chosen, _ = sizing.choose([first, second][::order])
    assert chosen["point"] == "second"


@pytest.mark.parametrize("order", [1, -1])
def test_a_margin_just_below_fifteen_percent_loses(order):
    below = point_record("below", 11.0, 9.0, 14.99, mismatch=14.5)
    above = point_record("above", 10.0, 8.0, 15.01, mismatch=15.2)
    chosen, needed = sizing.choose([below, above][::order])
    assert chosen["point"] == "above" and needed is None


@pytest.mark.parametrize("order", [1, -1])
def test_a_mismatch_margin_just_below_fifteen_percent_loses(order):
    below = point_record("below", 11.0, 9.0, 18.0, mismatch=14.99)
    above = point_record("above", 10.0, 8.0, 17.0, mismatch=15.01)
    chosen, _ = sizing.choose([below, above][::order])
    assert chosen["point"] == "above"


def test_a_margin_of_exactly_fifteen_percent_keeps_the_rule():
    chosen, _ = sizing.choose([point_record("edge", 9.0, 8.0, 15.0, mismatch=15.0)])
    assert chosen["point"] == "edge"


def test_the_best_point_without_a_mismatch_run_must_run_first():
    best = point_record("best", 11.0, 9.0, 20.0)
    known = point_record("known", 10.0, 8.0, 25.0, mismatch=24.0)
    assert sizing.choose([known, best]) == (None, best)


def test_a_point_below_the_rule_needs_no_mismatch_run():
    strong = point_record("strong", 12.0, 10.0, 9.0)
    kept = point_record("kept", 10.0, 8.0, 25.0, mismatch=24.0)
    chosen, needed = sizing.choose([strong, kept])
    assert chosen["point"] == "kept" and needed is None


def test_no_point_that_keeps_the_rule_chooses_none():
    assert sizing.choose([point_record("strong", 12.0, 10.0, 9.0)]) == (None, None)


@pytest.mark.parametrize("order", [1, -1])
def test_a_tie_of_charge_goes_to_the_higher_margin(order):
    first = point_record("first", 9.0, 8.0, 20.0, mismatch=19.0)
    second = point_record("second", 9.0, 8.0, 30.0, mismatch=29.0)
    chosen, _ = sizing.choose([first, second][::order])
    assert chosen["point"] == "second"


def test_a_charge_above_the_search_ranks_at_the_highest():
    above = point_record("above", None, 150.0, 20.0, mismatch=19.0)
    assert sizing.least_charge(above) == 150.0
    assert sizing.least_charge(point_record("both", None, None, 20.0)) == see.HIGHEST_FC


def test_two_records_of_one_point_fail():
    with pytest.raises(SizingError) as error:
        sizing.choose([point_record("same", 9.0, 8.0, 20.0), point_record("same", 8.0, 7.0, 20.0)])
    assert "two records" in one_line(error)


# RECORDS
def test_a_missing_record_fails_with_one_line(tmp_path):
    (tmp_path / "here.json").write_text(json.dumps(point_record("here", 9.0, 8.0, 20.0)))
    with pytest.raises(SizingError) as error:
        sizing.read_records(tmp_path, ["here", "gone"])
    assert "no record of point gone" in one_line(error)


@pytest.mark.parametrize("text, says", [
    ('{"point": "bad", "charge_fc": {"tt": 9.0', "not JSON"),
    ("", "not JSON"),
    ("[]", "not a record"),
    (json.dumps({"point": "bad", "charge_fc": {"tt": 9.0, "ss": 8.0}, "mismatch_margin_pct": None}),
     "no write_margin_pct"),
    (json.dumps(point_record("bad", "9.0", 8.0, 20.0)), "not a charge"),
    (json.dumps(point_record("bad", 9.0, -1.0, 20.0)), "not a charge"),
    (json.dumps(point_record("bad", 9.0, 8.0, None)), "not a margin"),
    (json.dumps(point_record("bad", 9.0, 8.0, float("nan"))), "not a margin"),
    (json.dumps(point_record("bad", 9.0, 8.0, 20.0, mismatch=True)), "not a margin"),
    (json.dumps({**point_record("bad", 9.0, 8.0, 20.0), "charge_fc": {"tt": 9.0}}), "not one at each"),
    (json.dumps(point_record("other", 9.0, 8.0, 20.0)), "the record of 'other'"),
])
def test_a_garbled_record_fails_with_one_line(tmp_path, text, says):
    (tmp_path / "bad.json").write_text(text)
    with pytest.raises(SizingError) as error:
        sizing.read_records(tmp_path, ["bad"])
    assert says in one_line(error)


def test_a_garbled_record_given_to_the_choice_fails():
    garbled = point_record("garbled", 9.0, 8.0, 20.0)
    del garbled["charge_fc"]
    with pytest.raises(SizingError) as error:
        sizing.choose([point_record("fine", 9.0, 8.0, 20.0), garbled])
    assert "no charge_fc" in one_line(error)


# POINTS
def test_each_half_alone_over_the_lengths_and_widths():
    points = sizing.single_points()
    assert points[0] == Point(sizing.BASE, sizing.BASE, "base")
    for half, other in (("pmos", "nmos"), ("nmos", "pmos")):
        alone = [point for point in points if point.stage == half]
        assert all(point.size(other) == sizing.BASE for point in alone)
        lengths = {point.size(half)[1] for point in alone if point.size(half)[0] == 0.15} | {sizing.BASE[1]}
        assert len(lengths) >= 5 and min(lengths) == 0.13 and max(lengths) == 1.0
        assert len({point.size(half)[0] for point in alone if point.size(half)[1] == 0.13} - {0.15}) >= 2
    assert len({point.name for point in points}) == len(points)


def test_combinations_cross_the_best_sizes_that_keep_the_rule():
    records = [point_record("base", 7.0, 6.0, 36.0, stage="base", high=7.0, low=12.0),
               point_record("p1", 9.0, 8.0, 20.0, stage="pmos", pmos=(0.15, 0.25), high=9.0, low=12.0),
               point_record("p2", 11.0, 9.0, 16.0, stage="pmos", pmos=(0.15, 0.13), high=11.0, low=12.0),
               point_record("p3", 13.0, 12.0, 10.0, stage="pmos", pmos=(0.3, 0.13), high=13.0, low=12.0),
               point_record("n1", 7.0, 6.0, 25.0, stage="nmos", nmos=(0.15, 0.25), high=7.0, low=14.0),
               point_record("n2", 7.0, 6.0, 40.0, stage="nmos", nmos=(0.15, 1.0), high=7.0, low=9.0)]
    assert sizing.half_sizes(records, "pmos")[:2] == [(0.15, 0.13), (0.15, 0.25)]
    assert sizing.half_sizes(records, "nmos")[:2] == [(0.15, 0.25), (0.15, 0.5)]
    found = {(point.pmos, point.nmos) for point in sizing.combined_points(records)}
    # The best PMOS with today's NMOS is a point of the PMOS sweep already.
    assert found == {((0.15, 0.13), (0.15, 0.25)), ((0.15, 0.25), (0.15, 0.25))}


# CIRCUIT
def test_the_netlist_sizes_both_keepers_and_adds_the_wiring():
    point = Point((0.3, 0.13), (0.15, 1.0), "both")
    text = sizing.netlist(point, 1.84e-15)
    lines = {line.split()[0]: line for line in text.splitlines() if line[:1] in "XC"}
    assert "w=0.3u l=0.13u" in lines["XMP3"] and "w=0.15u l=1u" in lines["XMN3"]
    assert "w=0.74u l=0.13u" in lines["XMN1"] and "w=1.12u l=0.13u" in lines["XMP2"]
    assert lines["CWIRE"].split() == ["CWIRE", "XB", "VSS", "1.84e-15"]
    assert text.index("CWIRE") < text.upper().index(".ENDS")


def test_a_circuit_without_one_keeper_device_fails(tmp_path):
    source = tmp_path / "hr_cel2k_1.cdl"
    text = (ROOT / "cells/hr_cel2k_1/hr_cel2k_1.cdl").read_text()
    source.write_text("\n".join(line for line in text.splitlines() if not line.startswith("MN3")) + "\n")
    with pytest.raises(SizingError) as error:
        sizing.netlist(Point(sizing.BASE, sizing.BASE, "base"), 1e-15, source)
    assert "0 lines of MN3" in one_line(error)


def test_the_wiring_is_every_capacitor_on_the_node(tmp_path):
    path = tmp_path / "hr_cel2k_1.spice"
    path.write_text(".subckt hr_cel2k_1 A B X VDD VSS\nX0 xb X VSS VSS sg13_lv_nmos w=0.15u l=0.5u\n"
                    "Cw0 A xb 1e-16\nCw1 xb VSS 2e-16\nCw2 A B 4e-16\nCw3 X xb 3e-16\n.ends hr_cel2k_1\n")
    assert sizing.wiring_capacitance(path) == pytest.approx(6e-16)


@pytest.mark.parametrize("body, says", [
    ("Cw0 A B 4e-16\n", "no capacitor on XB"),
    ("Cw0 A xb 1e-16f\n", "cannot read the value"),
    ("Cw0 A xb\n", "cannot read the capacitor"),
])
def test_wiring_that_cannot_be_read_fails(tmp_path, body, says):
    path = tmp_path / "hr_cel2k_1.spice"
    path.write_text(f".subckt hr_cel2k_1 A B X VDD VSS\n{body}.ends hr_cel2k_1\n")
    with pytest.raises(SizingError) as error:
        sizing.wiring_capacitance(path)
    assert says in one_line(error)


def test_a_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(SizingError) as error:
        sizing.wiring_capacitance(tmp_path / "hr_cel2k_1.spice")
    assert "run make first" in one_line(error)


# MISMATCH
def values(rows):
    return "row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},% of VDD,schematic\n"
                                                       for row, where, value in rows)


def test_the_mismatch_margin_is_the_least_sample(tmp_path):
    rows = [(sizing.MISMATCH_ROW, f"tt temp={temp} sample {k}", 30 + k + (temp > 0)) for temp in (-40, 125)
            for k in range(1, 4)]
    rows.append((sizing.WRITE_ROW, "fs temp=-40 vdd=1.08", 5.0))
    (tmp_path / "values.csv").write_text(values(rows))
    assert sizing.read_mismatch(tmp_path / "values.csv", [-40, 125], samples=3) == (31.0, "tt temp=-40 sample 1")


@pytest.mark.parametrize("rows, says", [
    ([(sizing.MISMATCH_ROW, "tt temp=-40 sample 1", 30.0)], "1 values"),
    ([(sizing.MISMATCH_ROW, "tt temp=-40 sample 1", "nan"), (sizing.MISMATCH_ROW, "tt temp=125 sample 1", 30.0)],
     "not finite"),
    ([(sizing.MISMATCH_ROW, "tt temp=-40 sample 1", "failed"), (sizing.MISMATCH_ROW, "tt temp=125 sample 1", 30.0)],
     "cannot read"),
])
def test_a_mismatch_run_short_of_samples_or_garbled_fails(tmp_path, rows, says):
    (tmp_path / "values.csv").write_text(values(rows))
    with pytest.raises(SizingError) as error:
        sizing.read_mismatch(tmp_path / "values.csv", [-40, 125], samples=1)
    assert says in one_line(error)


# RECORD
def test_a_record_takes_the_worst_of_every_corner():
    corners = ["tt", "ss", "ff", "fs", "sf"]
    figures = {("strike", "tt"): {"least_fc": 7.9, "least_at": "NS XB at A=1 B=0 X=0", "high_fc": 7.9, "low_fc": 13.5},
               ("strike", "ss"): {"least_fc": 6.4, "least_at": "NS XB at A=1 B=0 X=0", "high_fc": 6.4, "low_fc": 10.1},
               ("timing", "tt"): {"rise_ps": 110.0, "fall_ps": 149.0, "energy_fj": 15.9}}
    for k, corner in enumerate(corners):
        figures[("write", corner)] = [{"corner": corner, "temp": temp, "vdd": 1.08, "low_pct": 48.0 - k,
                                       "high_pct": 36.0 + k + (temp > 0), "margin_pct": min(48.0 - k, 36.0 + k + (temp > 0))}
                                      for temp in (-40.0, 125.0)]
        figures[("droop", corner)] = [{"corner": corner, "temp": 125.0, "vdd": vdd, "high_pct": 0.2 + k / 100,
                                       "low_pct": 0.1 - k / 100 + vdd / 100} for vdd in (1.08, 1.32)]
    data = sizing.record(Point((0.15, 0.25), sizing.BASE, "pmos"), 1.84e-15, figures)
    assert data["point"] == "p0.15x0.25_n0.15x0.50" and data["stage"] == "pmos"
    assert data["charge_fc"] == {"tt": 7.9, "ss": 6.4} and data["held_low_fc"] == {"tt": 13.5, "ss": 10.1}
    assert data["write_margin_pct"] == 36.0 and data["write_at"] == "tt, -40 C, 1.08 V"
    assert data["write_low_pct"] == 44.0 and data["write_high_pct"] == 36.0
    assert data["droop_high_pct"] == pytest.approx(0.24) and data["droop_high_at"].startswith("sf, 125 C")
    assert data["droop_low_pct"] == pytest.approx(0.1132) and data["droop_low_at"] == "tt, 125 C, 1.32 V"
    assert data["delay_ps"] == 149.0 and data["wiring_ff"] == pytest.approx(1.84)
    assert data["mismatch_margin_pct"] is None
    sizing.check_record(data, "made")


# PLOT
def test_the_plot_writes_a_png_that_names_its_command(tmp_path):
    records = tmp_path / "records"
    records.mkdir()
    points = [("p0.15x0.50_n0.15x0.50", 7.9, 36.0, "base"), ("p0.15x0.25_n0.15x0.50", 9.5, 24.0, "pmos")]
    for name, charge, margin, stage in points:
        data = {**point_record(name, charge, charge - 1, margin, mismatch=margin - 1, stage=stage), "delay_ps": 149.0}
        (records / f"{name}.json").write_text(json.dumps(data))
    (tmp_path / "run.json").write_text(json.dumps({"commit": "abc1234", "points": [name for name, *_ in points],
                                                   "chosen": points[1][0]}))
    out = tmp_path / "keeper.png"
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "keeper_plot.py"), str(tmp_path), str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    data = out.read_bytes()
    assert data.startswith(b"\x89PNG") and b"tools/keeper_plot.py" in data


def test_the_plot_of_a_run_without_its_records_fails(tmp_path):
    (tmp_path / "run.json").write_text(json.dumps({"commit": "abc1234", "points": ["gone"], "chosen": None}))
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "keeper_plot.py"), str(tmp_path),
                             str(tmp_path / "keeper.png")], capture_output=True, text=True)
    assert result.returncode == 1 and "no record of point gone" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


@pytest.fixture(scope="module")
def keeper_plot():
    spec = importlib.util.spec_from_file_location("keeper_plot", ROOT / "tools" / "keeper_plot.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def plotted(tmp_path, keeper_plot, capsys):
    """Plots two records from a run folder, the first with the changes given, where a key changed to ... is left out.
    Returns the exit code and the lines of error."""
    def plot(changes=(), chosen=None, out=None):
        records = tmp_path / "records"
        records.mkdir()
        names = ["p0.15x0.50_n0.15x0.50", "p0.15x0.25_n0.15x0.50"]
        for k, name in enumerate(names):
            data = {**point_record(name, 7.9 + k, 6.9 + k, 36.0 - k, mismatch=35.0 - k,
                                   stage="base" if k == 0 else "pmos"), "delay_ps": 149.0}
            if k == 0:
                data = {key: value for key, value in {**data, **dict(changes)}.items() if value is not ...}
            (records / f"{name}.json").write_text(json.dumps(data))
        (tmp_path / "run.json").write_text(json.dumps({"commit": "abc1234", "points": names,
                                                       "chosen": names[1] if chosen is None else chosen}))
        code = keeper_plot.main([str(tmp_path), str(out or tmp_path / "keeper.png")])
        return code, capsys.readouterr().err.strip().splitlines()

    return plot


@pytest.mark.parametrize("changes, says", [
    ({"delay_ps": ...}, "p0.15x0.50_n0.15x0.50.json: no delay_ps"),
    ({"delay_ps": "fast"}, "the delay is 'fast', not a number of ps"),
    ({"delay_ps": -149.0}, "the delay is -149.0, not a number of ps"),
    ({"delay_ps": float("nan")}, "the delay is nan, not a number of ps"),
    ({"stage": "half"}, "the stage is 'half', not one of base, pmos, nmos, both"),
    ({"stage": ...}, "the stage is None"),
])
def test_the_plot_of_a_garbled_record_fails_with_one_line(tmp_path, plotted, changes, says):
    code, lines = plotted(changes)
    assert code == 1 and len(lines) == 1 and lines[0].startswith("error: ") and says in lines[0]
    assert not (tmp_path / "keeper.png").exists()


def test_the_plot_of_a_run_that_chose_another_point_fails(plotted):
    code, lines = plotted(chosen="p0.50x0.13_n0.15x0.18")
    assert code == 1 and len(lines) == 1 and "the chosen point 'p0.50x0.13_n0.15x0.18' is not one" in lines[0]


@pytest.mark.parametrize("run, says", [
    ([], "not a record of a run"),
    ({"commit": "abc1234", "points": "p0.15x0.50_n0.15x0.50", "chosen": None}, "not a list of names"),
    ({"commit": "abc1234", "points": [], "chosen": None}, "not a list of names"),
    ({"commit": "abc1234", "points": ["p0.15x0.50_n0.15x0.50", 7], "chosen": None}, "not a list of names"),
])
def test_the_plot_of_a_garbled_run_fails_with_one_line(tmp_path, keeper_plot, capsys, run, says):
    (tmp_path / "run.json").write_text(json.dumps(run))
    assert keeper_plot.main([str(tmp_path), str(tmp_path / "keeper.png")]) == 1
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: ") and says in lines[0]


@pytest.mark.parametrize("unwritable", ["missing", "file"])
def test_a_plot_that_cannot_be_written_fails_with_one_line(tmp_path, plotted, unwritable):
    # A folder that is missing, or a regular file where the folder stands, stops root as well as anyone.
    if unwritable == "file":
        (tmp_path / "doc").write_text("a file where the folder should be\n")
    out = tmp_path / "doc" / "keeper.png"
    code, lines = plotted(out=out)
    assert code == 1 and len(lines) == 1 and lines[0].startswith(f"error: cannot write the plot {out} (")


# UNWRITTEN POINTS
@pytest.mark.parametrize("order", [1, -1])
def test_a_point_that_the_walk_does_not_reach_loses(order):
    unwritten = point_record("unwritten", sizing.UNREACHED, sizing.UNREACHED, -18.9)
    written = point_record("written", 7.2, 5.9, 36.0, mismatch=35.0)
    chosen, needed = sizing.choose([unwritten, written][::order])
    assert chosen["point"] == "written" and needed is None
    assert sizing.charge_text(unwritten["charge_fc"]["tt"]) == "not reached"


def test_an_unreached_walk_where_the_stack_writes_fails():
    record = point_record("broken", sizing.UNREACHED, 5.9, 36.0)
    with pytest.raises(SizingError, match="was not measured, since the walk did not reach every state") as error:
        sizing.choose([record])
    one_line(error)


def test_the_plot_leaves_out_a_point_that_the_walk_does_not_reach(tmp_path):
    records = tmp_path / "records"
    records.mkdir()
    written = {**point_record("p0.15x0.50_n0.15x0.50", 7.9, 6.9, 36.0, mismatch=35.0, stage="base"), "delay_ps": 149.0}
    unwritten = {**point_record("p0.15x0.50_n0.50x0.13", sizing.UNREACHED, sizing.UNREACHED, -35.0, stage="nmos"),
                 "delay_ps": 160.0}
    for data in (written, unwritten):
        (records / f"{data['point']}.json").write_text(json.dumps(data))
    (tmp_path / "run.json").write_text(json.dumps({"commit": "abc1234", "points": [written["point"], unwritten["point"]],
                                                   "chosen": written["point"]}))
    out = tmp_path / "keeper.png"
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "keeper_plot.py"), str(tmp_path), str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert out.read_bytes().startswith(b"\x89PNG")


def test_a_point_that_the_stack_cannot_write_has_no_droop_or_delay():
    figures = {("strike", "tt"): {"least_fc": 9.1, "least_at": "NS XB at A=1 B=0 X=0", "high_fc": 9.1, "low_fc": 30.0},
               ("strike", "ss"): {"least_fc": sizing.UNREACHED, "least_at": "the walk leaves X at 0.2 V",
                                  "high_fc": sizing.UNREACHED, "low_fc": sizing.UNREACHED}}
    for corner in ["tt", "ss", "ff", "fs", "sf"]:
        figures[("write", corner)] = [{"corner": corner, "temp": -40.0, "vdd": 1.08, "low_pct": 40.0,
                                       "high_pct": -18.9 if corner == "fs" else 12.0,
                                       "margin_pct": -18.9 if corner == "fs" else 12.0}]
    data = sizing.record(Point(sizing.BASE, (0.3, 0.13), "nmos"), 1.84e-15, figures)
    assert data["write_margin_pct"] == -18.9 and data["write_at"] == "fs, -40 C, 1.08 V"
    assert data["delay_ps"] == data["droop_low_pct"] == data["energy_fj"] == sizing.UNREACHED
    sizing.check_record(data, "made")
    assert "| not reached | not reached |" in sizing.table([data])


def test_a_record_that_cannot_be_written_fails_with_one_line(tmp_path):
    with pytest.raises(SizingError, match="cannot write") as error:
        sizing.write_record(tmp_path / "gone" / "p.json", {"point": "p"})
    one_line(error)
    assert not (tmp_path / "gone").exists()


# SIZES
@pytest.mark.parametrize("half, other", [("pmos", "nmos"), ("nmos", "pmos")])
def test_sizes_at_the_kit_least_pass_and_just_below_it_fail(half, other):
    least = (sizing.LEAST_WIDTH, sizing.LEAST_LENGTH)
    assert sizing.check_points([Point(least, least, "both")])
    for size, what in (((0.1499, 0.13), "width 0.1499 um"), ((0.15, 0.1299), "length 0.1299 um")):
        with pytest.raises(SizingError) as error:
            sizing.check_points([Point(**{half: size, other: least}, stage=half)])
        assert f"the {half} keeper of a point of stage {half} has the {what}, below the kit's least" in one_line(error)


def test_the_sizes_of_the_sweep_keep_the_kit_least():
    assert len(sizing.check_points(sizing.single_points())) == len(sizing.single_points())


# WHOLE SWEEPS
EARLIER = {"records/p_earlier.json": '{"point": "p_earlier"}\n', "points/p_earlier/hr_cel2k_1.cdl": "* earlier\n",
           "table.md": "the table of an earlier sweep\n", "run.json": '{"points": ["p_earlier"]}\n'}


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project root that holds the wiring of XB, an extracted driver and the results of an earlier sweep."""
    monkeypatch.setattr(sizing, "ROOT", tmp_path)
    monkeypatch.setattr(compare, "commit", lambda: "abc1234")
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "hr_cel2k_1.spice").write_text(".subckt hr_cel2k_1 A B X VDD VSS\nCw0 xb VSS 1.84e-15\n.ends\n")
    (extracted / "hr_inv_2.spice").write_text(".subckt hr_inv_2 A Y VDD VSS\n.ends\n")
    for name, text in EARLIER.items():
        path = tmp_path / "keeper" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return tmp_path


def results(runs):
    """{path: text} of every file of the sweep's results, and the names of everything else in the folder."""
    found = {str(path.relative_to(runs)): path.read_text() for name in sizing.RESULTS
             for path in [runs / name, *sorted((runs / name).rglob("*"))] if path.is_file()}
    return found, sorted(path.name for path in runs.iterdir() if path.name not in sizing.RESULTS)


def sweep_arguments(root, runs=None):
    return ["--workers", "1", "--runs", str(runs or root / "keeper"), "--extracted", str(root / "extracted")]


def error_line(capsys):
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("error: ")
    return error


def never(*arguments):
    pytest.fail("the runs started")


@pytest.mark.parametrize("name, value, says", [
    ("LENGTHS", (0.13, "0.18", 1.0), "the pmos keeper of a point of stage pmos has the length '0.18', not a number"),
    ("LENGTHS", (0.13, None), "has the length None, not a number"),
    ("LENGTHS", (0.13, float("nan")), "has the length nan, not a number"),
    ("LENGTHS", (0.1299, 0.5), "has the length 0.1299 um, below the kit's least of 0.13 um"),
    ("LENGTHS", (0.13, -0.5), "has the length -0.5 um, below the kit's least"),
    ("WIDTHS", (0.1499,), "has the width 0.1499 um, below the kit's least of 0.15 um"),
    ("WIDTHS", (-0.3,), "has the width -0.3 um, below"),
    ("WIDTHS", (True,), "has the width True, not a number"),
    ("BASE", (0.15, "0.5"), "the pmos keeper of a point of stage base has the length '0.5'"),
    ("BASE", (0.15,), "has the size (0.15,), not a width and a length"),
    ("LENGTHS", (0.13, 0.131), "two points of the sweep are named p0.15x0.13_n0.15x0.50"),
])
def test_a_bad_size_fails_before_the_earlier_sweep_is_touched(project, monkeypatch, capsys, name, value, says):
    monkeypatch.setattr(sizing, name, value)
    monkeypatch.setattr(sizing, "measure", never)
    before = results(project / "keeper")
    assert sizing.main(sweep_arguments(project)) == 1
    assert says in error_line(capsys)
    assert results(project / "keeper") == before


def test_runs_outside_the_project_fail_before_any_run(project, monkeypatch, capsys, tmp_path_factory):
    monkeypatch.setattr(sizing, "measure", never)
    outside = tmp_path_factory.mktemp("outside")
    assert sizing.main(sweep_arguments(project, outside)) == 1
    assert "lies outside the project" in error_line(capsys)
    assert list(outside.iterdir()) == []


def test_runs_that_cannot_be_written_fail_before_any_run(project, monkeypatch, capsys):
    # A regular file where the folder stands stops root as well as anyone.
    (project / "file").write_text("a file where the folder should be\n")
    monkeypatch.setattr(sizing, "measure", never)
    assert sizing.main(sweep_arguments(project, project / "file")) == 1
    assert f"cannot write the sweep in {project / 'file'} (File exists)" in error_line(capsys)


def test_a_sweep_that_fails_leaves_the_earlier_results(project, monkeypatch, capsys):
    def failing(points, capacitance, driver, runs, workers):
        sizing.write_record(runs / "records" / "p_partial.json", {"point": "p_partial"})
        raise compare.CompareError("strike of p_partial at tt: ngspice failed")

    monkeypatch.setattr(sizing, "measure", failing)
    before = results(project / "keeper")
    assert sizing.main(sweep_arguments(project)) == 1
    assert "ngspice failed" in error_line(capsys)
    assert results(project / "keeper") == (before[0], ["new"])


def measured_record(point, charge):
    return {**point_record(point.name, charge, charge - 1, 20.0, stage=point.stage, pmos=point.pmos, nmos=point.nmos),
            "write_at": "tt, -40 C, 1.08 V", "droop_high_pct": 0.1, "droop_low_pct": 0.2, "delay_ps": 150.0,
            "energy_fj": 16.0}


def test_a_whole_sweep_takes_the_place_of_the_earlier_one(project, monkeypatch, capsys):
    def measured(points, capacitance, driver, runs, workers):
        found = [measured_record(point, 10.0 + k) for k, point in enumerate(points)]
        for data in found:
            sizing.write_record(runs / "records" / f"{data['point']}.json", data)
        return found

    monkeypatch.setattr(sizing, "measure", measured)
    monkeypatch.setattr(sizing, "mismatch", lambda point, folder: (19.0, "tt temp=-40 sample 3"))
    assert sizing.main(sweep_arguments(project)) == 0
    found, others = results(project / "keeper")
    assert others == []
    run = json.loads(found["run.json"])
    assert sorted(found) == sorted([f"records/{name}.json" for name in run["points"]] + ["run.json", "table.md"])
    assert found["table.md"].startswith("Written by python3 -m blotra.sizing on commit abc1234.")
    assert json.loads(found[f"records/{run['chosen']}.json"])["mismatch_margin_pct"] == 19.0


def test_a_move_that_fails_keeps_the_earlier_results_and_says_where(project):
    runs = project / "keeper"
    before = results(runs)[0]
    new = sizing.start_folder(runs)
    # The new sweep has no table, so its move cannot be whole.
    (new / "run.json").write_text("{}\n")
    with pytest.raises(SizingError) as error:
        sizing.replace(runs, new)
    assert f"the last sweep's results are in {runs / 'old'}" in one_line(error)
    assert results(runs / "old")[0] == before


# STOPPED SWEEP
# Two jobs of the sweep each start a child that sleeps, as an ngspice run would, and the pool waits on them.
SWEEP = """
import pathlib
import subprocess
import sys
from blotra import compare, sizing


def sleeper(task):
    subprocess.run(["sleep", "300"])
    return task, None


sizing.ROOT = pathlib.Path({root!r})
sizing.job = sleeper
compare.commit = lambda: "abc1234"
sys.exit(sizing.main({arguments!r}))
"""


@pytest.mark.parametrize("name, reach", [("SIGINT", "process"), ("SIGINT", "group"), ("SIGTERM", "process")])
def test_a_stopped_sweep_kills_its_workers_and_their_runs(project, name, reach):
    number = signal.Signals[name]
    arguments = ["--workers", "2", "--runs", str(project / "keeper"), "--extracted", str(project / "extracted")]
    before = results(project / "keeper")
    process, below = started_pool(project, SWEEP.format(root=str(project), arguments=arguments), group=True)
    if reach == "group":
        os.killpg(process.pid, number)
    else:
        process.send_signal(number)
    stopped = ended(process)
    assert survivors(below) == set()
    assert stopped and process.returncode != 0
    error = (project / "pool.err").read_text()
    assert error.count("\n") == 1 and error.startswith(f"error: blotra.sizing stopped by {name}")
    assert results(project / "keeper")[0] == before[0]
