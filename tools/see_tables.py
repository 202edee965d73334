"""Markdown tables of doc/see.md from the records that blotra.see leaves in a signoff run's folders."""
import argparse
import json
import pathlib
import sys

# The bench of hr_cel2k_1 studies hr_cel2_1 too, for the keeper margin, and leaves both records.
BENCHES = {"hr_cel2_1": "see_hr_cel2k_1", "hr_cel2k_1": "see_hr_cel2k_1", "hr_einvn_2": "spacing_hr_einvn_2"}
SPACING = {"hr_cel2_1": "spacing_hr_cel2_1", "hr_cel2k_1": "spacing_hr_cel2k_1", "hr_einvn_2": "spacing_hr_einvn_2"}
PAIR_CORNERS = ("tt", "ss")
CORNERS = ("tt", "ss", "ff", "fs", "sf")
HIGHEST_FC = 200


def read(folder, cell, corner, benches=BENCHES, suffix=".json"):
    path = pathlib.Path(folder) / benches[cell] / corner / f"{cell}{suffix}"
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        sys.exit(f"cannot read {path} ({error})")


def charge(row):
    if not row["struck"]:
        return "not sensitive"
    if row["charge_fc"] is None:
        return f"above {HIGHEST_FC}"
    return f"{row['charge_fc']:.2f}"


def least(rows):
    numbers = [row for row in rows if row["struck"] and row["charge_fc"] is not None]
    return min(numbers, key=lambda row: row["charge_fc"]) if numbers else None


def group_table(cell, rows):
    lines = [f"### {cell} at tt", "", "| state | group | level | struck at | critical charge (fC) | held level lost |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        lost = "" if row["lost"] is None else ("yes" if row["lost"] else "no")
        lines.append(f"| {row['state']} | {' '.join(row['members'])} | {row['level']} | {row['struck'] or ''} "
                     f"| {charge(row)} | {lost} |")
    return lines


def least_table(folder):
    lines = ["| corner | " + " | ".join(BENCHES) + " | keeper margin (fC) |", "|---|" + "---|" * (len(BENCHES) + 1)]
    for corner in CORNERS:
        found = {cell: least(read(folder, cell, corner)) for cell in BENCHES}
        cells = [f"{row['charge_fc']:.2f} ({' '.join(row['members'])}, {row['state']})" if row else f"above {HIGHEST_FC}"
                 for row in found.values()]
        keeper, plain = found["hr_cel2k_1"], found["hr_cel2_1"]
        margin = f"{keeper['charge_fc'] - plain['charge_fc']:.2f}" if keeper and plain else "see the bench"
        lines.append(f"| {corner} | " + " | ".join(cells) + f" | {margin} |")
    return lines


def pair_table(folder):
    lines = ["| cell | corner | state | first group | second group | pair charge (fC) | threshold (fC) | distance (um) "
             "| measured in |", "|---|---|---|---|---|---|---|---|---|"]
    for cell in SPACING:
        for corner in PAIR_CORNERS:
            for row in read(folder, cell, corner, SPACING, ".spacing.json"):
                lines.append(f"| {cell} | {corner} | {row['state']} | {' '.join(row['first']['members'])} "
                             f"| {' '.join(row['second']['members'])} | {row['charge_fc']:.2f} "
                             f"| {row['threshold_fc']:.2f} | {row['distance_um']:.3f} | {row['where']} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the spec folder of a signoff run, such as build/signoff/hr/spec")
    args = parser.parse_args()
    lines = [*least_table(args.folder), "", *pair_table(args.folder), ""]
    for cell in BENCHES:
        lines += [*group_table(cell, read(args.folder, cell, "tt")), ""]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
