import argparse
import json
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from blotra import sizing  # noqa: E402

MARKERS = {"base": ("s", "black"), "pmos": ("o", "tab:red"), "nmos": ("^", "tab:blue"), "both": ("D", "tab:green")}
LABELS = {"base": "today's keeper", "pmos": "PMOS alone", "nmos": "NMOS alone", "both": "both halves"}


def read_run(runs):
    path = pathlib.Path(runs) / "run.json"
    try:
        run = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise sizing.SizingError(f"{path}: cannot read the run ({error})") from None
    if not isinstance(run, dict):
        raise sizing.SizingError(f"{path}: not a record of a run")
    for key in ("commit", "points", "chosen"):
        if key not in run:
            raise sizing.SizingError(f"{path}: no {key}")
    points = run["points"]
    if not isinstance(points, list) or not points or not all(isinstance(name, str) and name for name in points):
        raise sizing.SizingError(f"{path}: the points are {points!r}, not a list of names")
    if run["chosen"] is not None and run["chosen"] not in points:
        raise sizing.SizingError(f"{path}: the chosen point {run['chosen']!r} is not one of the run's points")
    return run


def check_plotted(data, where):
    """The stage and delay of a record, which the plot reads besides the figures of the choice."""
    if data.get("stage") not in MARKERS:
        raise sizing.SizingError(f"{where}: the stage is {data.get('stage')!r}, not one of {', '.join(MARKERS)}")
    if "delay_ps" not in data:
        raise sizing.SizingError(f"{where}: no delay_ps")
    delay = data["delay_ps"]
    if delay == sizing.UNREACHED:
        return
    if isinstance(delay, bool) or not isinstance(delay, (int, float)) or not math.isfinite(delay) or delay <= 0:
        raise sizing.SizingError(f"{where}: the delay is {delay!r}, not a number of ps")


def plot(runs, out):
    run = read_run(runs)
    folder = pathlib.Path(runs) / "records"
    found = sizing.read_records(folder, run["points"])
    for data in found:
        check_plotted(data, folder / f"{data['point']}.json")
    # A point whose stack cannot write XB has no charge to plot, and the figure names it.
    records = [data for data in found if sizing.UNREACHED not in data["charge_fc"].values()]
    unreached = [data["point"] for data in found if data not in records]
    command = f"python3 tools/keeper_plot.py {runs} {out}"
    figure, axes = plt.subplots(figsize=(9, 6), dpi=120)
    for stage, (marker, colour) in MARKERS.items():
        chosen = [data for data in records if data["stage"] == stage]
        if chosen:
            axes.scatter([data["write_margin_pct"] for data in chosen], [sizing.least_charge(data) for data in chosen],
                         marker=marker, color=colour, label=LABELS[stage], zorder=3)
    for data in records:
        delay = data["delay_ps"]
        axes.annotate("no delay" if delay == sizing.UNREACHED else f"{delay:.0f} ps",
                      (data["write_margin_pct"], sizing.least_charge(data)), textcoords="offset points",
                      xytext=(5, 4), fontsize=7)
    picked = [data for data in records if data["point"] == run["chosen"]]
    for data in picked:
        axes.scatter([data["write_margin_pct"]], [sizing.least_charge(data)], s=220, facecolors="none",
                     edgecolors="black", zorder=4, label="chosen")
    axes.axvline(sizing.LEAST_MARGIN_PCT, color="grey", linestyle="--", label=f"{sizing.LEAST_MARGIN_PCT:g}% rule")
    axes.set_xlabel("worst write margin over corners, temperatures and supplies (% of VDD)")
    axes.set_ylabel("least critical charge, the lesser of tt and ss (fC)")
    axes.set_title(f"Keeper of {sizing.CELL} on its circuit, each point labelled with its A to X delay at tt")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    left_out = f"\nNot plotted, since the stack does not write XB: {', '.join(unreached)}." if unreached else ""
    figure.text(0.01, 0.01, f"Written by {command} from the sweep of commit {run['commit']}.{left_out}", fontsize=7,
                color="grey")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    try:
        figure.savefig(out, metadata={"Software": command, "Description": f"sweep of commit {run['commit']}"})
    except OSError as error:
        raise sizing.SizingError(f"cannot write the plot {out} ({error.strerror})") from None
    finally:
        plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the keeper sweep: least critical charge against worst write "
                                                 "margin, each point labelled with its delay.")
    parser.add_argument("runs", help="the sweep's folder, build/keeper after make keeper")
    parser.add_argument("out", help="the PNG to write")
    arguments = parser.parse_args(argv)
    try:
        plot(arguments.runs, arguments.out)
    except sizing.SizingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
