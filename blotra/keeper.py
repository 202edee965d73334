import argparse
import dataclasses
import math
import os
import pathlib
import re
import sys

from blotra import characterise, ngspice

# DROOP BENCH
# Each hold floats XB at one level by moving one input, so that A and B differ, and keeps it there for HOLD_NS.
# Droop counts from BLIND_NS after the edge, because the edge itself couples a short overshoot past the rail.
EDGE_NS = 0.05
SETTLE_NS = 20.0
HOLD_NS = 1000.0
BLIND_NS = 1.0
# The largest time step of the transient. A tenth of it moved no figure by more than 0.002% of VDD.
STEP_NS = 1.0
# A hold needs this many points inside its window, so that a sparse or cut waveform fails.
LEAST_POINTS = 100
DRIVEN = {"low": (1, 1), "high": (0, 0)}
# The second hold of each level follows the first, which leaves the stack's inner node at the far rail,
# so that the charge it shares with XB when the second input moves is the most it can be.
HOLDS = (("low", "B", (1, 0)), ("low", "A", (0, 1)), ("high", "B", (0, 1)), ("high", "A", (1, 0)))
# A toggled input moves as a 50 MHz square wave through a second copy of each hold, from a quarter period after the
# hold's edge, and ends each hold at its held level.
TOGGLE_PERIOD_NS = 20.0



@dataclasses.dataclass(frozen=True)
class Profile:
    inputs: tuple      # the two inputs that the bench moves, in the order of the levels below
    output: str
    probe: str         # the floating node
    driven: dict       # level: the input levels that drive the node to it
    holds: tuple       # (level, the input that moves, the input levels that float the node)
    load_pf: float     # capacitance on the output
    toggled: str = None    # an input that toggles through a second copy of each hold


# The C-elements' node XB is inside the cell and carries only its own load. hr_einvn_2's node is its output Z, which
# floats under the datasheet's load of 6 fF for each unit of drive. A toggles through a second hold of each level,
# because an edge of A can reach a floating Z through the data devices where they stand next to Z.
CELEMENT = Profile(("A", "B"), "X", "v(xdut.xb)", DRIVEN, HOLDS, 0.0)
TRISTATE = Profile(("A", "TE_B"), "Z", "v(z)", {"low": (1, 0), "high": (0, 0)},
                   (("low", "TE_B", (1, 1)), ("high", "TE_B", (0, 1))), 0.012, "A")
PROFILES = {"hr_cel2_1": CELEMENT, "hr_cel2k_1": CELEMENT, "hr_einvn_2": TRISTATE, "hr_einvn_2_enable_next": TRISTATE}

# WRITE BENCH
# The keeper is every device of the circuit that X gates with its drain or source on XB.
NODE = "XB"
CELLS = characterise.ROOT / "cells"
SWEEP_STEP = 0.001    # fraction of VDD between the points of the forced sweep of XB
HOLD_OHMS = 1.0
OPEN_OHMS = 1e12

PROBE = "v(xdut.xb)"
OUTPUT = "v(x)"
ERROR = re.compile(r"^\s*(error|fatal)\b|error on line|simulation\(s\) aborted|timestep too small|"
                   r"no such vector|unable to open|is not a valid|undefined parameter|too (few|many) parameters",
                   re.I)


class KeeperError(Exception):
    pass


# MEASUREMENTS
def check_waveform(times, values, what):
    if len(times) != len(values):
        raise KeeperError(f"{what}: {len(times)} times and {len(values)} values")
    if len(times) < 2:
        raise KeeperError(f"{what}: fewer than two points")
    if not all(math.isfinite(number) for number in (*times, *values)):
        raise KeeperError(f"{what}: a point is not a finite number")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise KeeperError(f"{what}: time runs backwards")


def interpolate(times, values, when):
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[high]
    return values[low] + (values[high] - values[low]) * (when - times[low]) / span


def droop_pct(times, values, level, edge, vdd, hold=HOLD_NS * 1e-9, blind=BLIND_NS * 1e-9):
    """The worst departure of a held level toward the opposite rail, in % of VDD, from blind after the edge to hold after it.

    The departure is measured from the driven rail. A swing past that rail is no droop and counts as 0."""
    if level not in DRIVEN:
        raise KeeperError(f"level {level!r} is not high or low")
    if not (math.isfinite(vdd) and vdd > 0):
        raise KeeperError(f"VDD {vdd!r} is not a positive number")
    what = f"held {level} from {edge * 1e9:g} ns"
    check_waveform(times, values, what)
    start, end = edge + blind, edge + hold
    if times[0] > start or times[-1] < end - 1e-15:
        raise KeeperError(f"{what}: the waveform runs from {times[0] * 1e9:g} to {times[-1] * 1e9:g} ns, "
                          f"not over the window {start * 1e9:g} to {end * 1e9:g} ns")
    inside = [value for time, value in zip(times, values) if start < time < end]
    if len(inside) < LEAST_POINTS:
        raise KeeperError(f"{what}: {len(inside)} points in the window, fewer than {LEAST_POINTS}")
    window = [interpolate(times, values, start), *inside, interpolate(times, values, end)]
    if any(not -vdd <= value <= 2 * vdd for value in window):
        raise KeeperError(f"{what}: the waveform leaves the rails by more than VDD")
    departures = [vdd - value if level == "high" else value for value in window]
    return max(0.0, max(departures)) / vdd * 100


def worst_holds(holds):
    """{high_pct, low_pct} from the droop of each hold, {(level, ...): droop}, each level the worse of its holds."""
    found = {}
    for level in ("low", "high"):
        values = [value for (held, *_), value in holds.items() if held == level]
        if not values:
            raise KeeperError(f"no hold of the {level} level was measured")
        found[f"{level}_pct"] = max(values)
    return found


def switching_point(forced, output):
    """The level of XB at which the output inverter's output equals its input, from a sweep of XB."""
    check_waveform(forced, output, "sweep of XB")
    differences = [out - into for into, out in zip(forced, output)]
    crossings = [k for k in range(len(differences) - 1) if (differences[k] > 0) != (differences[k + 1] > 0)]
    if len(crossings) != 1:
        raise KeeperError(f"sweep of XB: the output crosses its input {len(crossings)} times, not once")
    k = crossings[0]
    share = differences[k] / (differences[k] - differences[k + 1])
    return forced[k] + share * (forced[k + 1] - forced[k])


def margins(v_low, v_high, switching, vdd):
    """{low_pct, high_pct, margin_pct}: how far the stack pulls XB past the switching point against the keeper, in % of VDD."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise KeeperError(f"VDD {vdd!r} is not a positive number")
    for name, value in (("V_low", v_low), ("V_high", v_high), ("VM", switching)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)) or not -0.1 * vdd <= value <= 1.1 * vdd:
            raise KeeperError(f"{name} = {value!r} V lies outside the rails")
    low = (switching - v_low) / vdd * 100
    high = (v_high - switching) / vdd * 100
    return {"low_pct": low, "high_pct": high, "margin_pct": min(low, high)}


# CIRCUIT
def keeper_devices(cell, cells=CELLS):
    """The names of the keeper devices in the cell's circuit."""
    path = pathlib.Path(cells) / cell / f"{cell}.cdl"
    try:
        text = path.read_text()
    except OSError as error:
        raise KeeperError(f"{path}: cannot read the circuit ({error.strerror})") from None
    except UnicodeDecodeError:
        raise KeeperError(f"{path}: the circuit is not text") from None
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\b[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise KeeperError(f"{path}: no complete .SUBCKT {cell}")
    found = []
    for line in body.group(1).splitlines():
        words = line.split()
        if not words or words[0][0] not in "Mm":
            continue
        if len(words) < 6:
            raise KeeperError(f"{path}: {words[0]} lacks its drain, gate, source, bulk or model")
        drain, gate, source = (word.upper() for word in words[1:4])
        if gate == CELEMENT.output and NODE in (drain, source):
            found.append(words[0])
    return found


def hold_name(level, mover, toggled):
    name = f"{level}_{mover.lower()}"
    return f"{name}_{toggled.lower()}_toggling" if toggled else name


def hold_figures(times, values, windows, vdd):
    """{each hold's droop, high_pct, low_pct}, in % of VDD, each level the worse of its holds."""
    holds = {(level, mover, toggled): droop_pct(times, values, level, edge * 1e-9, vdd)
             for level, mover, edge, toggled in windows}
    return {f"{hold_name(*key)}_pct": value for key, value in holds.items()} | worst_holds(holds)


# DECKS
def schedule(profile=CELEMENT):
    """(steps, windows, stop): the levels of the two inputs from each time on, (level, input, edge, toggled input) of
    each hold, and the end, in ns. The toggled input's edges inside a hold are not steps."""
    holds = [(*hold, None) for hold in profile.holds]
    if profile.toggled:
        holds += [(*hold, profile.toggled) for hold in profile.holds]
    time, state = SETTLE_NS, profile.driven[holds[0][0]]
    steps, windows = [(0.0, *state)], []
    for level, mover, floating, toggled in holds:
        if state != profile.driven[level]:
            state = profile.driven[level]
            steps.append((time, *state))
            time += SETTLE_NS
        state = floating
        steps.append((time, *state))
        windows.append((level, mover, time, toggled))
        time += HOLD_NS
    return steps, windows, time


def toggles(edge):
    """The times of the toggled input's edges in the hold that starts at edge, an even number, in ns."""
    half = TOGGLE_PERIOD_NS / 2
    count = 2 * int(HOLD_NS // TOGGLE_PERIOD_NS)
    return [edge + half / 2 + k * half for k in range(count)]


def source(name, steps, vdd, profile=CELEMENT, windows=()):
    column = profile.inputs.index(name)
    edges = []
    for (_, *before), (time, *after) in zip(steps, steps[1:]):
        if before[column] != after[column]:
            edges.append((time, before[column], after[column]))
    for level, mover, edge, toggled in windows:
        if toggled != name:
            continue
        held = next(levels[column] for time, *levels in steps if time == edge)
        for k, time in enumerate(toggles(edge)):
            edges.append((time, held ^ (k % 2), held ^ (1 - k % 2)))
    points = [f"0 {steps[0][column + 1] * vdd:g}"]
    for time, before, after in sorted(edges):
        points += [f"{time:g}n {before * vdd:g}", f"{time + EDGE_NS:g}n {after * vdd:g}"]
    return f"V{name} {name.lower()} 0 PWL({' '.join(points)})"


def ports(netlist, cell, profile=CELEMENT, cells=CELLS, counted=True):
    try:
        text = pathlib.Path(netlist).read_text()
    except OSError as error:
        raise KeeperError(f"{netlist}: cannot read the netlist ({error.strerror})") from None
    except UnicodeDecodeError:
        raise KeeperError(f"{netlist}: the netlist is not text") from None
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]+)$", text, re.M | re.I)
    if not found:
        raise KeeperError(f"{netlist}: no .subckt {cell}")
    order = [port.upper() for port in found.group(1).split()]
    expected = sorted([*profile.inputs, profile.output, "VDD", "VSS"])
    if sorted(order) != expected:
        raise KeeperError(f"{netlist}: {cell} has ports {order}, not {' '.join(expected)}")
    end = re.search(r"^\.ends\b", text[found.end():], re.M | re.I)
    if not end:
        raise KeeperError(f"{netlist}: no complete .subckt {cell}")
    if not counted:
        return order
    try:
        characterise.check_device_count(characterise.describe(cell, cells),
                                        characterise.count_devices(text[found.end():found.end() + end.start()]), netlist)
    except characterise.CharacteriseError as error:
        raise KeeperError(str(error)) from None
    return order


def instance(cell, order):
    return f"XDUT {' '.join(port.lower() for port in order)} {cell}"


def droop_deck(cell, order, header, netlist, vdd, profile=CELEMENT):
    steps, windows, stop = schedule(profile)
    lines = [f"* droop of {cell}", f'.include "{header}"', f'.include "{netlist}"', f"VDD vdd 0 {vdd:g}", "VSS vss 0 0",
             *(source(name, steps, vdd, profile, windows) for name in profile.inputs), instance(cell, order)]
    if profile.load_pf:
        lines.append(f"CL {profile.output.lower()} 0 {profile.load_pf:g}p")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
              f"tran {STEP_NS:g}n {stop:g}n 0 {STEP_NS:g}n", f"wrdata droop.txt {profile.probe}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", windows


def write_deck(cell, order, header, netlist, vdd):
    """Three analyses of one instance, so that one mismatch sample serves all three.

    X is held through a resistor that the sweep opens, and XB is forced through one that the sweep closes."""
    lines = [f"* write margin of {cell}", f'.include "{header}"', f'.include "{netlist}"',
             f"VDD vdd 0 {vdd:g}", "VSS vss 0 0", f"VA a 0 {vdd:g}", f"VB b 0 {vdd:g}",
             "VX hold 0 0", f"RX hold x {HOLD_OHMS:g}", "VF force 0 0", f"RF force xdut.xb {OPEN_OHMS:g}",
             instance(cell, order),
             ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
             # STACK PULLS LOW
             "op", f"wrdata low.txt {PROBE}",
             # STACK PULLS HIGH
             "alter va dc = 0", "alter vb dc = 0", f"alter vx dc = {vdd:g}",
             "op", f"wrdata high.txt {PROBE}",
             # SWITCHING POINT
             f"alter rx = {OPEN_OHMS:g}", f"alter rf = {HOLD_OHMS:g}", f"alter va dc = {vdd:g}",
             f"dc vf 0 {vdd:g} {SWEEP_STEP * vdd:.6g}", f"wrdata sweep.txt {PROBE} {OUTPUT}",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS
def read_columns(path):
    """{name: [values]} of a file that ngspice's wrdata wrote with one scale and the vectors' names."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise KeeperError(f"ngspice wrote no {path.name}") from None
    except UnicodeDecodeError:
        raise KeeperError(f"{path.name} is not text") from None
    if not lines:
        raise KeeperError(f"{path.name} is empty")
    names = lines[0].split()
    columns = {name: [] for name in names}
    if len(columns) != len(names) or len(names) < 2:
        raise KeeperError(f"{path.name}: cannot read the names {lines[0]!r}")
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise KeeperError(f"{path.name}, line {number}: {len(words)} numbers, {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise KeeperError(f"{path.name}, line {number}: cannot read {line.strip()!r}") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    if not columns[names[0]]:
        raise KeeperError(f"{path.name} holds no point")
    return columns


def column(columns, name, path):
    if name not in columns:
        raise KeeperError(f"{path}: no column {name}, only {', '.join(columns)}")
    return columns[name]


def simulate(deck, name, folder):
    try:
        return ngspice.run(deck, name, folder, ERROR)
    except ngspice.NgspiceError as error:
        raise KeeperError(str(error)) from None


def clear(folder, names):
    """Removes the files of an earlier run, so that a run that writes none of its own fails."""
    for name in names:
        try:
            (folder / name).unlink(missing_ok=True)
        except OSError as error:
            raise KeeperError(f"cannot remove {folder / name} of an earlier run ({error.strerror})") from None


def droop(cell, header, netlist, folder, vdd):
    """{high_pct, low_pct, and each hold's own figure}, each level the worse of its holds."""
    if cell not in PROFILES:
        raise KeeperError(f"no droop bench for {cell}, only for {', '.join(PROFILES)}")
    profile = PROFILES[cell]
    folder = pathlib.Path(folder)
    clear(folder, ("droop.txt", "droop.log"))
    # The droop bench measures the netlist as it stands, so that a cell drawn without its keeper shows as droop.
    deck, windows = droop_deck(cell, ports(netlist, cell, profile, counted=False), header, netlist, vdd, profile)
    simulate(deck, "droop", folder)
    columns = read_columns(folder / "droop.txt")
    times, values = columns[next(iter(columns))], column(columns, profile.probe, "droop.txt")
    return hold_figures(times, values, windows, vdd)


def write(cell, header, netlist, folder, vdd):
    if not keeper_devices(cell):
        raise KeeperError(f"{cell} has no keeper device in its circuit, so it has no write bench")
    folder = pathlib.Path(folder)
    clear(folder, ("low.txt", "high.txt", "sweep.txt", "write.log"))
    simulate(write_deck(cell, ports(netlist, cell), header, netlist, vdd), "write", folder)
    held = {}
    for name in ("low", "high"):
        values = column(read_columns(folder / f"{name}.txt"), PROBE, f"{name}.txt")
        if len(values) != 1:
            raise KeeperError(f"{name}.txt: {len(values)} points, not the one of an operating point")
        held[name] = values[0]
    sweep = read_columns(folder / "sweep.txt")
    switching = switching_point(column(sweep, PROBE, "sweep.txt"), column(sweep, OUTPUT, "sweep.txt"))
    figures = margins(held["low"], held["high"], switching, vdd)
    figures["vm_pct"] = switching / vdd * 100
    return figures


# COMMAND
def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise KeeperError(f"{name} is not set; signoff's command bench sets it")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blotra.keeper",
                                     description="Droop of a floating node and write margin of a keeper, as a signoff command bench.")
    parser.add_argument("bench", choices=("droop", "write"))
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        header = environment_value("SIGNOFF_HEADER")
        netlist = environment_value("SIGNOFF_NETLIST")
        folder = pathlib.Path(environment_value("SIGNOFF_DIR"))
        try:
            vdd = float(environment_value("SIGNOFF_VDD"))
        except ValueError:
            raise KeeperError(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} is not a number") from None
        if not folder.is_dir():
            raise KeeperError(f"SIGNOFF_DIR {folder} is not a folder")
        figures = (droop if args.bench == "droop" else write)(args.cell, header, netlist, folder, vdd)
    except KeeperError as error:
        print(f"keeper {args.bench} of {args.cell}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
