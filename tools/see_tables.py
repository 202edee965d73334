"""Markdown tables of doc/see.md from the records that blotra.see leaves in a signoff run's folders."""
import argparse
import csv
import json
import math
import pathlib
import sys

# The bench of hr_cel2k_1 studies hr_cel2_1 too, for the keeper margin, and leaves both records.
BENCHES = {"hr_cel2_1": "see_hr_cel2k_1", "hr_cel2k_1": "see_hr_cel2k_1", "hr_einvn_2": "spacing_hr_einvn_2"}
SPACING = {"hr_cel2_1": "spacing_hr_cel2_1", "hr_cel2k_1": "spacing_hr_cel2k_1", "hr_einvn_2": "spacing_hr_einvn_2"}
PAIR_CORNERS = ("tt", "ss")
CORNERS = ("tt", "ss", "ff", "fs", "sf")
# Every cell above holds or turns off, so each of its struck groups carries both strike times.
TIMES = ("early", "late")
MARGIN = "hr_cel2k_1_keeper_margin"
HIGHEST_FC = 200
LOWEST_FC = 0.5


def fail(path, reason):
    sys.exit(f"cannot read {path} ({reason})")


def read(folder, cell, corner, benches=BENCHES, suffix=".json"):
    path = pathlib.Path(folder) / benches[cell] / corner / f"{cell}{suffix}"
    try:
        rows = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        fail(path, error)
    if suffix == ".json":
        check(rows, path)
    elif not isinstance(rows, list):
        fail(path, "not a list of pairs")
    return rows


def known(charge):
    """None above the search, 0 below it, or a number within it."""
    if charge is None:
        return True
    if isinstance(charge, bool) or not isinstance(charge, (int, float)) or not math.isfinite(charge):
        return False
    return charge == 0 or LOWEST_FC <= charge <= HIGHEST_FC


def order(charge):
    return float("inf") if charge is None else charge


def is_text(value):
    return isinstance(value, str) and value != ""


def check(rows, path):
    """Fails on a record that is not a list of groups or has no struck group, on a group without the keys that the
    tables read, or on a struck group without its figure at each strike time or whose chosen figure is not the
    lesser of them."""
    if not isinstance(rows, list):
        fail(path, "not a list of groups")
    if not rows:
        fail(path, "no group")
    for number, row in enumerate(rows, 1):
        try:
            ok = (is_text(row["state"]) and isinstance(row["members"], list) and row["members"]
                  and all(is_text(member) for member in row["members"]) and row["level"] in (0, 1)
                  and (row["struck"] is None or is_text(row["struck"])) and known(row["charge_fc"]))
            if ok and row["struck"]:
                times = row["times"]
                ok = (isinstance(times, dict) and sorted(times) == sorted(TIMES) and row["time"] in TIMES
                      and row["lost"] in (True, False, None)
                      and all(isinstance(times[time], dict) and known(times[time]["charge_fc"])
                              and times[time]["leaked"] in (True, False) for time in TIMES)
                      and row["charge_fc"] == times[row["time"]]["charge_fc"]
                      and order(row["charge_fc"]) == min(order(times[time]["charge_fc"]) for time in TIMES))
        except (KeyError, TypeError):
            ok = False
        if not ok:
            fail(path, f"group {number} is garbled or lacks a strike time")
    if not any(row["struck"] for row in rows):
        fail(path, "no struck group, which blotra.see refuses")


def charge(figure, leaked=False):
    if figure is None:
        return f"above {HIGHEST_FC}"
    if figure == 0:
        return "leaked before the strike" if leaked else f"below {LOWEST_FC:g}"
    return f"{figure:.2f}"


def row_charge(row):
    if not row["struck"]:
        return "not sensitive"
    return charge(row["charge_fc"], row["times"][row["time"]]["leaked"])


def figure(row, time=None):
    """A struck row's charge at one strike time, or the one that the study chose."""
    return row["charge_fc"] if time is None else row["times"][time]["charge_fc"]


def least(rows, time=None):
    """The struck row of least charge at one strike time, or of least chosen charge; None where none upsets."""
    numbers = [row for row in rows if row["struck"] and figure(row, time) is not None]
    return min(numbers, key=lambda row: figure(row, time)) if numbers else None


def least_text(row, time=None):
    if row is None:
        return f"above {HIGHEST_FC}"
    # Every group of a state that has leaked away needs no charge, so the state alone is named.
    if row["times"][time or row["time"]]["leaked"]:
        return f"{charge(figure(row, time), True)} ({row['state']})"
    return f"{charge(figure(row, time))} ({' '.join(row['members'])}, {row['state']})"


def margins(folder):
    """{corner: keeper margin} as the spec row judged it, from the run's values.csv."""
    path = pathlib.Path(folder) / "values.csv"
    try:
        with open(path, newline="") as stream:
            rows = [row for row in csv.DictReader(stream) if row.get("row") == MARGIN]
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        fail(path, error)
    found = {}
    for row in rows:
        try:
            found[row["where"]] = float(row["value"])
        except (TypeError, ValueError):
            fail(path, f"the {MARGIN} value at {row.get('where')} is {row.get('value')!r}")
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        fail(path, f"no {MARGIN} at {', '.join(missing)}")
    return found


def least_table(folder):
    lines = ["| corner | cell | early strike (fC) | late strike (fC) | least (fC) | set by |", "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for cell in BENCHES:
            rows = read(folder, cell, corner)
            chosen = least(rows)
            lines.append(f"| {corner} | {cell} | {least_text(least(rows, 'early'), 'early')} "
                         f"| {least_text(least(rows, 'late'), 'late')} "
                         f"| {row_charge(chosen) if chosen else f'above {HIGHEST_FC}'} "
                         f"| {chosen['time'] + ' strike' if chosen else ''} |")
    return lines


def margin_table(folder):
    found = margins(folder)
    lines = ["| corner | hr_cel2k_1 (fC) | hr_cel2_1 (fC) | keeper margin (fC) |", "|---|---|---|---|"]
    for corner in CORNERS:
        keeper, plain = (least(read(folder, cell, corner)) for cell in ("hr_cel2k_1", "hr_cel2_1"))
        cells = [row_charge(row) if row else f"above {HIGHEST_FC}" for row in (keeper, plain)]
        lines.append(f"| {corner} | {cells[0]} | {cells[1]} | {found[corner]:.2f} |")
    return lines


def group_table(cell, rows, corner="tt"):
    lines = [f"### {cell} at {corner}", "",
             "| state | group | level | struck at | early strike (fC) | late strike (fC) | set by | held level lost |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if row["struck"]:
            early, late = (charge(row["times"][time]["charge_fc"], row["times"][time]["leaked"]) for time in TIMES)
            lost = "" if row["lost"] is None else ("yes" if row["lost"] else "no")
            chosen = row["time"]
        else:
            early, late, lost, chosen = "not sensitive", "", "", ""
        lines.append(f"| {row['state']} | {' '.join(row['members'])} | {row['level']} | {row['struck'] or ''} "
                     f"| {early} | {late} | {chosen} | {lost} |")
    return lines


def pair_charge(value):
    if value == 0:
        return f"below {LOWEST_FC:g}"
    return f"{value:.2f}" if isinstance(value, (int, float)) else ""


def pair_table(folder):
    lines = ["| cell | corner | strike | state | first group | second group | pair charge (fC) | threshold (fC) "
             "| distance (um) | measured in |", "|---|---|---|---|---|---|---|---|---|---|"]
    for cell in SPACING:
        for corner in PAIR_CORNERS:
            for row in read(folder, cell, corner, SPACING, ".spacing.json"):
                try:
                    lines.append(f"| {cell} | {corner} | {row['time']} | {row['state']} "
                                 f"| {' '.join(row['first']['members'])} | {' '.join(row['second']['members'])} "
                                 f"| {pair_charge(row['charge_fc'])} | {pair_charge(row['threshold_fc'])} "
                                 f"| {row['distance_um']:.3f} | {row['where']} |")
                except (KeyError, TypeError, ValueError) as error:
                    fail(pathlib.Path(folder) / SPACING[cell] / corner / f"{cell}.spacing.json",
                         f"a pair is garbled ({error!r})")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the spec folder of a signoff run, such as build/signoff/hr/spec")
    parser.add_argument("--groups", nargs="*", default=["tt"], help="the corners of the tables of every group")
    args = parser.parse_args()
    lines = [*least_table(args.folder), "", *margin_table(args.folder), "", *pair_table(args.folder), ""]
    for corner in args.groups:
        for cell in BENCHES:
            lines += [*group_table(cell, read(args.folder, cell, corner), corner), ""]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
