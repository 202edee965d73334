import argparse
import csv
import dataclasses
import itertools
import json
import math
import os
import pathlib
import re
import shutil
import signal
import subprocess
import sys
import time
import tomllib

from blotra import characterise as char, compare, keeper, see, verilog

ROOT = char.ROOT
CELL = "hr_cel2k_1"
CIRCUIT = ROOT / "cells" / CELL / f"{CELL}.cdl"
RUNS = ROOT / "build" / "keeper"
WIRED = "XB"

# SWEEP
# Each half is swept with the other at today's size, then the best sizes of both halves are crossed.
BASE = (0.15, 0.5)
LENGTHS = (0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0)
WIDTHS = (0.3, 0.5)
HALVES = {"pmos": "MP3", "nmos": "MN3"}
# The PMOS keeper holds XB high and fights the NMOS stack, which pulls it low, and the NMOS keeper the reverse.
HOLDS = {"pmos": 1, "nmos": 0}
FIGHTS = {"pmos": "low_pct", "nmos": "high_pct"}
COMBINED = 2
# The kit's least Activ width and gate length, its rules Act.a and Gat.a, in um
LEAST_WIDTH = 0.15
LEAST_LENGTH = 0.13

# CHOICE
# The plan's rule keeps a third of the margin for the step from the circuit to the extracted layout.
LEAST_MARGIN_PCT = 15.0
SEE_CORNERS = ("tt", "ss")
TIMING_CORNER = "tt"
WRITE_ROW = "hr_cel2k_1_write_margin"
DROOP_ROW = "hr_cel2k_1_droop_high"
MISMATCH_ROW = "hr_cel2k_1_write_margin_mismatch"
MISMATCH_BENCH = "write_hr_cel2k_1"
SAMPLES = 30
# A point whose stack cannot write XB at a corner of the strike has no charge there.
UNREACHED = "not reached"


class SizingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    pmos: tuple    # (width, length) in um
    nmos: tuple
    stage: str     # the half swept alone, base, or both

    @property
    def name(self):
        return "_".join(f"{half[0]}{width:.2f}x{length:.2f}" for half, (width, length) in
                        (("pmos", self.pmos), ("nmos", self.nmos)))

    def size(self, half):
        return getattr(self, half)


def size_text(size):
    return f"{size[0]:g}/{size[1]:g}"


# POINTS
def single_points():
    """Today's keeper, then each half alone over the lengths at the least width and the widths at the least length."""
    sizes = [(BASE[0], length) for length in LENGTHS] + [(width, LENGTHS[0]) for width in WIDTHS]
    found = [Point(BASE, BASE, "base")]
    for half in HALVES:
        for size in sizes:
            if size == BASE:
                continue
            found.append(Point(**{half: size, "pmos" if half == "nmos" else "nmos": BASE}, stage=half))
    return found


def check_points(points):
    """Refuses a keeper width or length that is not a number or is below the kit's least, and two points of one name,
    so that a bad size stops the sweep before any run."""
    names = set()
    for point in points:
        for half in HALVES:
            size = point.size(half)
            keeper = f"the {half} keeper of a point of stage {point.stage}"
            if not isinstance(size, tuple) or len(size) != 2:
                raise SizingError(f"{keeper} has the size {size!r}, not a width and a length")
            for value, least, what in ((size[0], LEAST_WIDTH, "width"), (size[1], LEAST_LENGTH, "length")):
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise SizingError(f"{keeper} has the {what} {value!r}, not a number of um")
                if value < least:
                    raise SizingError(f"{keeper} has the {what} {value:g} um, below the kit's least of {least:g} um")
        if point.name in names:
            raise SizingError(f"two points of the sweep are named {point.name}")
        names.add(point.name)
    return points


def half_sizes(records, half):
    """The sizes of one half, best first, from the points that sweep it alone and today's keeper: those whose worst
    write margin keeps the plan's rule, by the least charge of the level that the half holds."""
    found = {}
    for record in records:
        if record["stage"] not in (half, "base"):
            continue
        if record["write_margin_pct"] < LEAST_MARGIN_PCT:
            continue
        size = (record[half]["width_um"], record[half]["length_um"])
        found[size] = held_charge(record, HOLDS[half])
    return sorted(found, key=lambda size: (-found[size], size))


def combined_points(records):
    """Each of the best COMBINED sizes of one half with each of the other's, but those already measured."""
    measured = {(point_size(record, "pmos"), point_size(record, "nmos")) for record in records}
    found = []
    for pmos, nmos in itertools.product(half_sizes(records, "pmos")[:COMBINED], half_sizes(records, "nmos")[:COMBINED]):
        if (pmos, nmos) not in measured:
            found.append(Point(pmos, nmos, "both"))
    return found


def point_size(record, half):
    return (record[half]["width_um"], record[half]["length_um"])


def point_of(record):
    return Point(point_size(record, "pmos"), point_size(record, "nmos"), record["stage"])


# CIRCUIT
def wiring_capacitance(path=char.EXTRACTED / f"{CELL}.spice", node=WIRED, cell=CELL):
    """The sum of every capacitor with one end on the node in the extracted cell, in F."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise SizingError(f"{path}: cannot read the extracted netlist ({error.strerror}); run make first") from None
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\b[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise SizingError(f"{path}: no complete .subckt {cell}")
    total, count = 0.0, 0
    for line in body.group(1).splitlines():
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) != 4:
            raise SizingError(f"{path}: cannot read the capacitor {line.strip()!r}")
        if node.lower() not in (words[1].lower(), words[2].lower()):
            continue
        try:
            value = float(words[3])
        except ValueError:
            raise SizingError(f"{path}: cannot read the value of {line.strip()!r}") from None
        if not (math.isfinite(value) and value > 0):
            raise SizingError(f"{path}: {words[0]} has the value {value!r}")
        total += value
        count += 1
    if not count:
        raise SizingError(f"{path}: no capacitor on {node}")
    return total


def sized_circuit(point, source=CIRCUIT):
    """The circuit's text with both keeper devices at the point's sizes."""
    try:
        text = pathlib.Path(source).read_text()
    except OSError as error:
        raise SizingError(f"{source}: cannot read the circuit ({error.strerror})") from None
    for half, device in HALVES.items():
        width, length = point.size(half)
        pattern = re.compile(rf"^({re.escape(device)}\s[^\n]*?\bw=)\S+(\s+l=)\S+", re.M | re.I)
        text, count = pattern.subn(rf"\g<1>{width:g}u\g<2>{length:g}u", text)
        if count != 1:
            raise SizingError(f"{source}: {count} lines of {device} with w= and l=, not one")
    return text


def netlist(point, capacitance, source=CIRCUIT):
    """The circuit as ngspice reads it, with the keeper at the point's sizes and XB's wiring as one capacitor to VSS.

    The kit's transistors are subcircuits, so each M line becomes an X line."""
    text = re.sub(r"(?m)^M", "XM", sized_circuit(point, source))
    text, count = re.subn(r"(?mi)^\.ENDS\b", f"CWIRE {WIRED} VSS {capacitance:.6g}\n.ENDS", text, count=1)
    if count != 1:
        raise SizingError(f"{source}: no .ENDS")
    return text


def write_point(point, capacitance, folder):
    """Writes the point's circuit and netlist into its folder and returns the netlist's path."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{CELL}.cdl").write_text(sized_circuit(point))
    path = folder / f"{CELL}.spice"
    path.write_text(netlist(point, capacitance))
    return path


# CONDITIONS
def conditions(row, path=char.LIMITS):
    """[(temp, vdd)] of a row of the specification: each combination of its at, VDD None for the corner's own."""
    try:
        rows = tomllib.loads(pathlib.Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: cannot read the specification ({error})") from None
    found = [entry for entry in rows if entry.get("name") == row]
    if len(found) != 1:
        raise SizingError(f"{path}: {len(found)} rows named {row}, not one")
    at = found[0].get("at", {})

    def listed(key):
        value = at.get(key)
        return [None] if value is None else [float(each) for each in (value if isinstance(value, list) else [value])]

    return list(itertools.product(listed("temp"), listed("vdd")))


def condition_corner(corner, temp, vdd):
    return dataclasses.replace(corner, temp=corner.temp if temp is None else temp, vdd=corner.vdd if vdd is None else vdd)


def header_file(corner, folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text("\n".join(char.header(corner)) + "\n")
    return path


def condition_text(corner):
    return f"{corner.name}, {corner.temp:g} C, {corner.vdd:g} V"


# MEASUREMENTS
def strike(netlist_path, driver, corner, folder):
    """{least_fc, least_at, high_fc, low_fc}: the least critical charge of the cell over its groups, states and strike
    times, and the least of XB's group at each level."""
    cell = char.describe(CELL)
    circuits = see.read_circuits([netlist_path, driver])
    try:
        results = see.study(cell, circuits, char.header(corner), [str(netlist_path), str(driver)], corner.vdd, folder)
    except see.UnreachedError as error:
        return {"least_fc": UNREACHED, "least_at": str(error), "high_fc": UNREACHED, "low_fc": UNREACHED}
    see.record(cell, results, pathlib.Path(folder) / f"{CELL}.json")
    lowest = see.least(results)
    found = {"least_fc": None if lowest is None else lowest.charge_fc,
             "least_at": None if lowest is None else see.where(cell, lowest)}
    for level, key in ((1, "high_fc"), (0, "low_fc")):
        held = [result for result in results if result.sensitive and result.group.level == level
                and WIRED in (member.upper() for member in result.group.members)]
        if not held:
            raise SizingError(f"no struck group of {WIRED} at {level} at {corner.name}")
        chosen = see.least(held)
        found[key] = None if chosen is None else chosen.charge_fc
    return found


def write_margins(netlist_path, corner, folder):
    """[{corner, temp, vdd, low_pct, high_pct, margin_pct}] at each temperature and supply of the write row."""
    found = []
    for temp, vdd in conditions(WRITE_ROW):
        at = condition_corner(corner, temp, vdd)
        where = pathlib.Path(folder) / f"{temp:g}C_{at.vdd:g}V"
        figures = keeper.write(CELL, header_file(at, where), str(netlist_path), where, at.vdd)
        found.append({"corner": corner.name, "temp": at.temp, "vdd": at.vdd,
                      **{key: figures[key] for key in ("low_pct", "high_pct", "margin_pct")}})
    return found


def droops(netlist_path, corner, folder):
    """[{corner, temp, vdd, high_pct, low_pct}] at each temperature and supply of the droop row."""
    found = []
    for temp, vdd in conditions(DROOP_ROW):
        at = condition_corner(corner, temp, vdd)
        where = pathlib.Path(folder) / f"{temp:g}C_{at.vdd:g}V"
        figures = keeper.droop(CELL, header_file(at, where), str(netlist_path), where, at.vdd)
        found.append({"corner": corner.name, "temp": at.temp, "vdd": at.vdd,
                      "high_pct": figures["high_pct"], "low_pct": figures["low_pct"]})
    return found


def timing(netlist_path, corner, folder):
    """{rise_ps, fall_ps, energy_fj}: A to X at the datasheets' slew and load, from the characterisation's decks, and
    the energy per transition from the comparison's bench."""
    cell = char.describe(CELL)
    load = round(verilog.LOAD_PF * cell.drive, 6)
    i, j = char.point(cell, verilog.SLEW_NS, load)
    found = {}
    for arc in char.arcs(cell):
        if arc.related != "A":
            continue
        deck, *windows = char.arc_deck(cell, arc, corner, pathlib.Path(netlist_path).parent)
        points = char.read_arc(char.run(deck, pathlib.Path(folder) / arc.tag), arc, corner, cell, windows)
        key = f"{arc.edge}_ps"
        if key in found:
            raise SizingError(f"two arcs of A make X {arc.edge}")
        found[key] = points[(i, j)][arc.edge][0] * 1000
    if set(found) != {"rise_ps", "fall_ps"}:
        raise SizingError(f"the arcs of A give {sorted(found)}, not a rise and a fall of X")
    energy, _ = compare.energy(cell, netlist_path, pathlib.Path(folder) / "energy", corner, verilog.SLEW_NS, load)
    found["energy_fj"] = energy
    return found


def job(task):
    """One measurement of one point in its own folder. Returns (task, figures)."""
    kind, name, netlist_path, driver, corner, folder = task
    try:
        if kind == "strike":
            return task, strike(netlist_path, driver, corner, folder)
        if kind == "write":
            return task, write_margins(netlist_path, corner, folder)
        if kind == "droop":
            return task, droops(netlist_path, corner, folder)
        return task, timing(netlist_path, corner, folder)
    except (SizingError, char.CharacteriseError, compare.CompareError, see.SeeError, keeper.KeeperError) as error:
        raise compare.CompareError(f"{kind} of {name} at {corner.name} in {folder}: {error}") from None


def tasks(point, netlist_path, driver, folder):
    corners = char.corners()
    found = [("strike", point.name, netlist_path, driver, corners[name], folder / f"strike_{name}")
             for name in SEE_CORNERS]
    for corner in corners.values():
        found.append(("write", point.name, netlist_path, driver, corner, folder / f"write_{corner.name}"))
        found.append(("droop", point.name, netlist_path, driver, corner, folder / f"droop_{corner.name}"))
    found.append(("timing", point.name, netlist_path, driver, corners[TIMING_CORNER], folder / "timing"))
    return found


# RECORDS
def record(point, capacitance, figures):
    """The record of one point from the figures of its jobs, {(kind, corner): figures}."""
    charges = {name: figures[("strike", name)] for name in SEE_CORNERS}
    writes = [entry for corner in char.corners() for entry in figures[("write", corner)]]
    worst_write = min(writes, key=lambda entry: entry["margin_pct"])

    def at(entry):
        return f"{entry['corner']}, {entry['temp']:g} C, {entry['vdd']:g} V"

    if worst_write["margin_pct"] < 0:
        held = dict.fromkeys(("droop_high_pct", "droop_high_at", "droop_low_pct", "droop_low_at"), UNREACHED)
        droop_entries, timed = [], {"rise_ps": UNREACHED, "fall_ps": UNREACHED, "delay_ps": UNREACHED,
                                    "energy_fj": UNREACHED}
    else:
        droop_entries = [entry for corner in char.corners() for entry in figures[("droop", corner)]]
        worst = {level: max(droop_entries, key=lambda entry: entry[f"{level}_pct"]) for level in ("high", "low")}
        held = {"droop_high_pct": worst["high"]["high_pct"], "droop_high_at": at(worst["high"]),
                "droop_low_pct": worst["low"]["low_pct"], "droop_low_at": at(worst["low"])}
        timed = figures[("timing", TIMING_CORNER)]
        timed = {**timed, "delay_ps": max(timed["rise_ps"], timed["fall_ps"])}

    return {"point": point.name, "stage": point.stage,
            "pmos": {"width_um": point.pmos[0], "length_um": point.pmos[1]},
            "nmos": {"width_um": point.nmos[0], "length_um": point.nmos[1]},
            "wiring_ff": capacitance * 1e15,
            "charge_fc": {name: charges[name]["least_fc"] for name in SEE_CORNERS},
            "charge_at": {name: charges[name]["least_at"] for name in SEE_CORNERS},
            "held_high_fc": {name: charges[name]["high_fc"] for name in SEE_CORNERS},
            "held_low_fc": {name: charges[name]["low_fc"] for name in SEE_CORNERS},
            "write_margin_pct": worst_write["margin_pct"], "write_at": at(worst_write),
            "write_low_pct": min(entry["low_pct"] for entry in writes),
            "write_high_pct": min(entry["high_pct"] for entry in writes),
            **held, "rise_ps": timed["rise_ps"], "fall_ps": timed["fall_ps"], "delay_ps": timed["delay_ps"],
            "energy_fj": timed["energy_fj"],
            "mismatch_margin_pct": None, "mismatch_at": None,
            "write": writes, "droop": droop_entries}


def write_record(path, data):
    try:
        see.write_json(path, data)
    except see.SeeError as error:
        raise SizingError(str(error)) from None


def charge_number(value, what):
    """A least charge of a record: a number of the search, or None where the cell withstands the highest charge."""
    if value is None:
        return see.HIGHEST_FC
    if value == UNREACHED:
        raise SizingError(f"{what} was not measured, since the walk did not reach every state")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise SizingError(f"{what} is {value!r}, not a charge")
    return float(value)


def margin_number(value, what, missing=False):
    if value is None and missing:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{what} is {value!r}, not a margin")
    return float(value)


def check_record(data, where):
    """The figures of a record that the choice reads, after a check of each."""
    if not isinstance(data, dict):
        raise SizingError(f"{where}: not a record of a point")
    for key in ("point", "charge_fc", "write_margin_pct", "mismatch_margin_pct"):
        if key not in data:
            raise SizingError(f"{where}: no {key}")
    if not isinstance(data["point"], str) or not data["point"]:
        raise SizingError(f"{where}: the point is {data['point']!r}, not a name")
    charges = data["charge_fc"]
    if not isinstance(charges, dict) or sorted(charges) != sorted(SEE_CORNERS):
        raise SizingError(f"{where}: the charges are {charges!r}, not one at each of {', '.join(SEE_CORNERS)}")
    margin = margin_number(data["write_margin_pct"], f"{where}: the worst write margin")
    for corner in SEE_CORNERS:
        # A walk that fails where the stack writes XB at every corner is a fault of the bench, not of the point.
        if charges[corner] == UNREACHED and margin < LEAST_MARGIN_PCT:
            continue
        charge_number(charges[corner], f"{where}: the least charge at {corner}")
    margin_number(data["mismatch_margin_pct"], f"{where}: the mismatch margin", missing=True)
    return data


def read_record(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizingError(f"{path}: no record of point {path.stem}") from None
    except OSError as error:
        raise SizingError(f"{path}: cannot read the record ({error.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    check_record(data, path)
    if data["point"] != path.stem:
        raise SizingError(f"{path}: the record of {data['point']!r}")
    return data


def read_records(folder, names):
    return [read_record(pathlib.Path(folder) / f"{name}.json") for name in names]


# CHOICE
def least_charge(data):
    """The lesser of the point's least charges at each corner of the strike."""
    return min(charge_number(data["charge_fc"][corner], f"{data['point']}: the least charge at {corner}")
               for corner in SEE_CORNERS)


def held_charge(data, level):
    key = "held_high_fc" if level else "held_low_fc"
    return min(charge_number(data[key][corner], f"{data['point']}: {key} at {corner}") for corner in SEE_CORNERS)


def ranking(records):
    """The points whose worst write margin over the corners keeps the rule, highest least charge first. A tie goes
    to the higher margin and then to the name, so that the order of the records does not matter."""
    for data in records:
        check_record(data, f"the record of {data.get('point') if isinstance(data, dict) else data!r}")
    names = [data["point"] for data in records]
    if len(set(names)) != len(names):
        raise SizingError(f"two records of one point among {', '.join(sorted(names))}")
    kept = [data for data in records if data["write_margin_pct"] >= LEAST_MARGIN_PCT]
    return sorted(kept, key=lambda data: (-least_charge(data), -data["write_margin_pct"], data["point"]))


def choose(records):
    """(the chosen record, the record whose mismatch run must come first), one of them None.

    The chosen point has the highest least charge of the points whose worst write margin over the corners and over
    the mismatch samples keeps the rule. Where a point that ranks above every such point has no mismatch run yet,
    that run decides. Where no point keeps the rule, both are None."""
    for data in ranking(records):
        mismatch = data["mismatch_margin_pct"]
        if mismatch is None:
            return None, data
        if mismatch >= LEAST_MARGIN_PCT:
            return data, None
    return None, None


# MISMATCH
def mismatch_config(point, folder):
    """A configuration that runs the write bench on the point's circuit, for signoff sim with the mismatch row's
    samples. It is no sign-off."""
    folder = pathlib.Path(folder)
    schematic = (folder / f"{CELL}.cdl").resolve().relative_to(ROOT)
    text = "\n".join([
        f"# Written by python3 -m blotra.sizing for the mismatch run of the keeper at {point.name}, and no sign-off.",
        'include = "signoff/hr.limits.toml"', f'name = "keeper_{point.name.replace(".", "")}"', "",
        "[library]", f'cells = ["{CELL}"]', 'layout = "build/gds/{cell}.gds"', f'schematic = "{schematic}"',
        'lef = ["lef/{cell}.lef", "lef/hr_site.lef"]', 'joined = ["VDD", "VSS"]', "row = true", "",
        "[[bench]]", f'name = "{MISMATCH_BENCH}"', f'cell = ["{CELL}"]', f'command = "python3 -m blotra.keeper write {CELL}"',
        ""])
    path = folder / "mismatch.toml"
    path.write_text(text)
    return path


def read_mismatch(values, temps, row=MISMATCH_ROW, samples=SAMPLES):
    """(the least write margin over the row's samples, where it lies), from the values.csv of a signoff sim run.

    Every sample at every temperature of the row must be there."""
    try:
        rows = list(csv.DictReader(pathlib.Path(values).read_text().splitlines()))
    except OSError as error:
        raise SizingError(f"{values}: cannot read the values of the mismatch run ({error.strerror})") from None
    found = []
    for entry in rows:
        if entry.get("row") != row:
            continue
        try:
            value = float(entry["value"])
        except (KeyError, TypeError, ValueError):
            raise SizingError(f"{values}: cannot read the value of {entry.get('where')!r}") from None
        if not math.isfinite(value):
            raise SizingError(f"{values}: the value at {entry.get('where')!r} is not finite")
        found.append((value, entry.get("where", "")))
    if len(found) != samples * len(temps):
        raise SizingError(f"{values}: {len(found)} values of {row}, not {samples} at each of {len(temps)} temperatures")
    return min(found)


def mismatch(point, folder):
    """(the least write margin over the mismatch row's samples, where it lies), from signoff sim on the point's circuit.

    The write bench is a DC bench, so the circuit without XB's wiring gives the same margins."""
    config = mismatch_config(point, folder)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), MISMATCH_BENCH, "--schematic", "--samples", str(SAMPLES)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = pathlib.Path(folder) / "mismatch.log"
    log.write_text(result.stdout + result.stderr)
    runs = re.findall(r"runs in (\S+)$", result.stdout, re.M)
    if result.returncode != 0 or len(runs) != 1:
        raise SizingError(f"{' '.join(command)} failed, see {log}")
    return read_mismatch(ROOT / runs[0] / "values.csv", conditions(MISMATCH_ROW))


# TABLE
def charge_text(value):
    if value is None:
        return "above 200"
    return value if value == UNREACHED else f"{value:.2f}"


def figure_text(value, digits):
    return value if value == UNREACHED else f"{value:.{digits}f}"


def table(records, chosen=None):
    lines = ["| point | stage | PMOS (um) | NMOS (um) | least charge tt / ss (fC) | worst write margin (%) | at | "
             "mismatch write margin (%) | droop high / low (%) | A to X (ps) | energy (fJ) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for data in records:
        mark = " (chosen)" if chosen is not None and data["point"] == chosen["point"] else ""
        mismatch_text = "not run" if data["mismatch_margin_pct"] is None else f"{data['mismatch_margin_pct']:.2f}"
        charges = " / ".join(charge_text(data["charge_fc"][corner]) for corner in SEE_CORNERS)
        lines.append(f"| {data['point']}{mark} | {data['stage']} | "
                     f"{data['pmos']['width_um']:g}/{data['pmos']['length_um']:g} | "
                     f"{data['nmos']['width_um']:g}/{data['nmos']['length_um']:g} | {charges} | "
                     f"{data['write_margin_pct']:.2f} | {data['write_at']} | {mismatch_text} | "
                     f"{figure_text(data['droop_high_pct'], 2)} / {figure_text(data['droop_low_pct'], 2)} | "
                     f"{figure_text(data['delay_ps'], 1)} | {figure_text(data['energy_fj'], 2)} |")
    return "\n".join(lines) + "\n"


# RUN
def measure(points, capacitance, driver, runs, workers):
    """[record] of each point, in the order given, from one pool of jobs that each write in their own folder."""
    check_points(points)
    paths = {point.name: write_point(point, capacitance, runs / "points" / point.name) for point in points}
    figures = {point.name: {} for point in points}

    def take(task, value):
        kind, name, _, _, corner, _ = task
        figures[name][(kind, corner.name)] = value
        return []

    planned = [task for point in points for task in tasks(point, paths[point.name], driver, runs / "points" / point.name)]
    # Droop and delay come after the write bench, and only where the stack writes XB at every corner, since a cell
    # that the stack cannot write holds no level to droop and has no edge to time.
    compare.run_jobs([task for task in planned if task[0] in ("strike", "write")], workers, take, work=job)
    written = {point.name for point in points
               if all(entry["margin_pct"] >= 0 for corner in char.corners()
                      for entry in figures[point.name][("write", corner)])}
    compare.run_jobs([task for task in planned if task[0] in ("droop", "timing") and task[1] in written], workers,
                     take, work=job)
    found = []
    for point in points:
        data = record(point, capacitance, figures[point.name])
        write_record(runs / "records" / f"{point.name}.json", data)
        found.append(data)
    return found


# FOLDERS
# A sweep writes its results in NEW under the runs folder and moves them into place only once they are whole, so
# that a sweep that fails or is stopped leaves the last sweep's results as they were.
RESULTS = ("points", "records", "table.md", "run.json")
NEW = "new"
OLD = "old"


def remove(path):
    try:
        if path.is_dir() and not path.is_symlink():
            shutil.rmtree(path)
        else:
            path.unlink(missing_ok=True)
    except OSError as error:
        raise SizingError(f"cannot remove {path} of an earlier run ({error.strerror})") from None


def start_folder(runs):
    """An empty folder for the new sweep, with its folders of points and records."""
    new = runs / NEW
    try:
        runs.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise SizingError(f"cannot write the sweep in {runs} ({error.strerror})") from None
    remove(new)
    try:
        (new / "points").mkdir(parents=True)
        (new / "records").mkdir()
    except OSError as error:
        raise SizingError(f"cannot write the sweep in {new} ({error.strerror})") from None
    return new


def replace(runs, new):
    """Moves the results of the new sweep in place of the last sweep's, and removes the last sweep's."""
    old = runs / OLD
    remove(old)
    # A stop between the two moves would leave no results in place, so SIGINT and SIGTERM wait until both are done.
    signal.pthread_sigmask(signal.SIG_BLOCK, compare.STOPPING)
    try:
        old.mkdir()
        for name in RESULTS:
            if (runs / name).exists() or (runs / name).is_symlink():
                (runs / name).rename(old / name)
        for name in RESULTS:
            (new / name).rename(runs / name)
        new.rmdir()
    except OSError as error:
        raise SizingError(f"cannot move the sweep from {new} into {runs} ({error.strerror}); the last sweep's "
                          f"results are in {old}") from None
    finally:
        signal.pthread_sigmask(signal.SIG_UNBLOCK, compare.STOPPING)
    remove(old)


def project_path(path):
    """A path under the project as it reads from the project's root, and any other in full."""
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def sweep(arguments):
    start = time.monotonic()
    runs = pathlib.Path(arguments.runs).resolve()
    if arguments.workers < 1:
        raise SizingError(f"--workers {arguments.workers} is fewer than one")
    # signoff reads the circuit of a mismatch run from a path under the project's root.
    if not runs.is_relative_to(ROOT):
        raise SizingError(f"--runs {arguments.runs} lies outside the project, whose root signoff reads the circuit of "
                          "each mismatch run from")
    singles = check_points(single_points())
    extracted = pathlib.Path(arguments.extracted)
    capacitance = wiring_capacitance(extracted / f"{CELL}.spice")
    driver = extracted.resolve() / f"{see.DRIVER}.spice"
    if not driver.is_file():
        raise SizingError(f"no extracted driver {driver}; run make first")
    commit = compare.commit()
    new = start_folder(runs)
    records = measure(singles, capacitance, driver, new, arguments.workers)
    records += measure(combined_points(records), capacitance, driver, new, arguments.workers)
    while True:
        chosen, needed = choose(records)
        if needed is None:
            break
        margin, where = mismatch(point_of(needed), new / "points" / needed["point"])
        needed["mismatch_margin_pct"], needed["mismatch_at"] = margin, where
        write_record(new / "records" / f"{needed['point']}.json", needed)
    seconds = time.monotonic() - start
    run = {"commit": commit, "command": "python3 -m blotra.sizing " + " ".join(arguments.argv), "workers": arguments.workers,
           "seconds": round(seconds), "wiring_ff": capacitance * 1e15,
           "extracted": project_path(extracted / f"{CELL}.spice"),
           "points": [data["point"] for data in records], "chosen": chosen and chosen["point"]}
    write_record(new / "run.json", run)
    try:
        (new / "table.md").write_text(f"Written by python3 -m blotra.sizing on commit {commit}.\n\n" + table(records, chosen))
    except OSError as error:
        raise SizingError(f"cannot write the table {new / 'table.md'} ({error.strerror})") from None
    replace(runs, new)
    return chosen, records, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blotra.sizing",
                                     description=f"Sweep the keeper of {CELL} on its circuit and choose its size by the "
                                                 "plan's rule.")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice runs at once, one thread each; by default one for each core")
    parser.add_argument("--runs", default=str(RUNS), help="folder of the records, the table and each point's runs")
    parser.add_argument("--extracted", default=str(char.EXTRACTED),
                        help=f"folder of the extracted {CELL}, whose wiring on {WIRED} the circuit takes, and the driver")
    arguments = parser.parse_args(argv)
    arguments.argv = list(sys.argv[1:] if argv is None else argv)
    try:
        with compare.termination_guard("blotra.sizing"):
            chosen, records, seconds = sweep(arguments)
    except (SizingError, compare.CompareError, char.CharacteriseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"measured {len(records)} keeper sizes in {seconds:.0f} s with {arguments.workers} workers; wrote "
          f"{pathlib.Path(arguments.runs) / 'table.md'}")
    if chosen is None:
        print(f"error: no keeper size keeps a write margin of {LEAST_MARGIN_PCT:g}% at every corner and over the "
              "mismatch samples at tt", file=sys.stderr)
        return 1
    print(f"chosen: PMOS {size_text(point_size(chosen, 'pmos'))} um, NMOS {size_text(point_size(chosen, 'nmos'))} um, "
          f"least charge {least_charge(chosen):.2f} fC, worst write margin {chosen['write_margin_pct']:.2f}% at "
          f"{chosen['write_at']}, {chosen['mismatch_margin_pct']:.2f}% over the mismatch samples")
    return 0


if __name__ == "__main__":
    sys.exit(main())
