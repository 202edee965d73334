import argparse
import dataclasses
import itertools
import math
import os
import pathlib
import sys

from blotra import characterise as char, ngspice, tristate

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "tristate_arcs"

# TOLERANCE
# A table holds where it lies within 5% of ngspice or 2 ps of it, whichever is wider.
TOLERANCE_PCT = 5.0
TOLERANCE_NS = 0.002

# RUNS
START_NS = 0.5
SETTLE_NS = 5.0
STEP_PS = 2
TIMEOUT_S = 900
# An output turned on starts at the opposite rail, where a switch holds it until this long before the input moves.
RELEASE_NS = 0.01
HOLD_OHMS = 10.0
# The timing types that the check covers; blotra.tristate holds the disable tables.
TIMINGS = ("combinational", "three_state_enable")
KINDS = {"delay": "cell_{edge}", "slew": "{edge}_transition"}
EDGES = ("rise", "fall")


class ArcsError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Table:
    slews: tuple     # index_1, in ns
    loads: tuple     # index_2, in pF, the external load plus the pin's own capacitance of the edge
    rows: tuple      # rows[slew][load], in ns


@dataclasses.dataclass(frozen=True)
class Arc:
    related: str
    timing: str
    edge: str                      # the output's edge
    start: int                     # the related input's level before its edge
    side: tuple                    # ((input, level), ...) held through the run
    tables: dict                   # {kind: Table}

    @property
    def name(self):
        return f"{self.related}-{'enable' if self.timing == 'three_state_enable' else 'data'}-{self.edge}"


@dataclasses.dataclass(frozen=True)
class Point:
    slew: float      # ns
    load: float      # pF, as the table indexes it
    place: str       # "grid", or the axis along which it halves the interval where the table bends most


@dataclasses.dataclass(frozen=True)
class Item:
    corner: str
    kind: str
    arc: str
    point: Point
    table: float     # ns
    ngspice: float   # ns

    @property
    def key(self):
        return f"{self.corner}/{self.kind}/{self.arc}/{self.point.slew * 1000:.4g}ps/{self.point.load * 1000:.4g}fF"

    @property
    def holds(self):
        return within(self.table, self.ngspice)

    def line(self):
        verdict = "holds" if self.holds else "MISS"
        return (f"{self.key} ({self.point.place}): table {self.table * 1000:.2f} ps, ngspice {self.ngspice * 1000:.2f} ps, "
                f"allowed {allowed(self.ngspice) * 1000:.2f} ps, {verdict}")


def allowed(reference):
    return max(TOLERANCE_NS, abs(reference) * TOLERANCE_PCT / 100)


def within(value, reference):
    return abs(value - reference) <= allowed(reference)


# LIBERTY
def attribute(group, name, what):
    if name not in group.attributes:
        raise ArcsError(f"{what} has no {name}")
    return group.attributes[name]


def share(group, name, what):
    value = tristate.number(attribute(group, name, what), f"{name} of {what}")
    if not 0 < value < 100:
        raise ArcsError(f"{name} of {what} is {value:g}, not a share between 0 and 100")
    return value / 100


def read_table(group, what):
    try:
        slews, loads, rows = tristate.table(group, what)
    except tristate.TristateError as error:
        raise ArcsError(str(error)) from None
    for axis, name in ((slews, "index_1"), (loads, "index_2")):
        if len(axis) < 3 or any(later <= earlier for earlier, later in zip(axis, axis[1:])):
            raise ArcsError(f"{what}: {name} {axis} is not three or more rising indices")
    return Table(tuple(slews), tuple(loads), tuple(tuple(values) for values in rows))


def read(path, cell, pin):
    """(library, pin group) of a cell's three-state output in a Liberty file, which must give its units, thresholds,
    function, three-state condition and the capacitance of each edge."""
    path = pathlib.Path(path)
    try:
        library, group = tristate.read_pin(path, cell, pin)
    except tristate.TristateError as error:
        raise ArcsError(str(error)) from None
    for name in ("function", "three_state", "rise_capacitance", "fall_capacitance"):
        attribute(group, name, f"{pin} of {cell} in {path}")
    return library, group


def thresholds(library, what):
    """{(name, edge): share of VDD} of the delay and slew thresholds, and the library's slew derate."""
    found = {}
    for name in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct"):
        for edge in EDGES:
            found[name, edge] = share(library, f"{name}_{edge}", what)
    for edge in EDGES:
        if found["slew_lower_threshold_pct", edge] >= found["slew_upper_threshold_pct", edge]:
            raise ArcsError(f"{what}: the lower slew threshold of {edge} is not below the upper")
    derate = tristate.number(attribute(library, "slew_derate_from_library", what), f"slew derate of {what}")
    if not derate > 0:
        raise ArcsError(f"{what}: the slew derate is {derate:g}, not above zero")
    return found, derate


def levels_of(inputs):
    return [dict(zip(inputs, values)) for values in itertools.product((0, 1), repeat=len(inputs))]


def arcs(pin, inputs, what):
    """Every data and enable arc of a three-state pin, each edge with its delay and slew tables, and the side levels
    under which the arc runs: the first, in counting order, that keeps the output on while the data input switches
    it, or that makes the output the edge's level once the control turns it on."""
    function = attribute(pin, "function", what)
    condition = attribute(pin, "three_state", what)
    found = []
    for timing in pin.all("timing"):
        kind = timing.attributes.get("timing_type", "combinational")
        if kind not in TIMINGS:
            continue
        related = attribute(timing, "related_pin", f"a timing group of {what}")
        if related not in inputs:
            raise ArcsError(f"{what}: the timing group from {related} names no input of {inputs}")
        others = [name for name in inputs if name != related]
        try:
            for edge in EDGES:
                level = 1 if edge == "rise" else 0
                side = start = None
                for levels in levels_of(others):
                    values = {each: {**levels, related: each} for each in (0, 1)}
                    off = [char.evaluate(condition, values[each]) for each in (0, 1)]
                    out = [char.evaluate(function, values[each]) for each in (0, 1)]
                    if kind == "combinational" and off == [0, 0] and out[0] != out[1]:
                        side, start = levels, out.index(1 - level)
                        break
                    if kind == "three_state_enable" and off[0] != off[1] and out[off.index(0)] == level:
                        side, start = levels, off.index(1)
                        break
                if side is None:
                    raise ArcsError(f"{what}: no side levels let {related} make a {kind} {edge} of the output")
                tables = {}
                for name, pattern in KINDS.items():
                    groups = timing.all(pattern.format(edge=edge))
                    if len(groups) != 1:
                        raise ArcsError(f"{what}: the {kind} group from {related} has {len(groups)} "
                                        f"{pattern.format(edge=edge)} tables")
                    tables[name] = read_table(groups[0], f"{pattern.format(edge=edge)} from {related} of {what}")
                found.append(Arc(related, kind, edge, start, tuple(side.items()), tables))
        except char.CharacteriseError as error:
            raise ArcsError(f"{what}: {error}") from None
    if not found:
        raise ArcsError(f"{what}: no data or enable timing group")
    for timing in TIMINGS:
        if not any(arc.timing == timing for arc in found):
            raise ArcsError(f"{what}: no {timing} timing group")
    return found


# POINTS
def midpoint_departure(axis, line, k):
    """How far the table's chord over the interval k, k+1 lies from a parabola through three neighbouring indices at
    the interval's middle, in shares of the tolerance there. Each parabola that the line holds counts, and the
    larger departure is taken."""
    middle = (axis[k] + axis[k + 1]) / 2
    chord = (line[k] + line[k + 1]) / 2
    worst = 0.0
    for first in (k - 1, k):
        if first < 0 or first + 2 >= len(axis):
            continue
        xs, ys = axis[first:first + 3], line[first:first + 3]
        curve = sum(ys[a] * math.prod((middle - xs[b]) / (xs[a] - xs[b]) for b in range(3) if b != a)
                    for a in range(3))
        worst = max(worst, abs(curve - chord) / allowed(chord))
    return worst


def bend(table, axis):
    """The point in the middle of the interval along the axis (slew or load) where the table bends most, at the index
    of the other axis where that bend is largest. The first of equal bends is taken."""
    along = table.slews if axis == "slew" else table.loads
    across = table.loads if axis == "slew" else table.slews
    best = None
    for line_index in range(len(across)):
        line = [table.rows[k][line_index] if axis == "slew" else table.rows[line_index][k] for k in range(len(along))]
        for k in range(len(along) - 1):
            departure = midpoint_departure(along, line, k)
            if best is None or departure > best[0]:
                best = (departure, k, line_index)
    _, k, line_index = best
    middle = (along[k] + along[k + 1]) / 2
    if axis == "slew":
        return Point(middle, across[line_index], "slew bend")
    return Point(across[line_index], middle, "load bend")


def value(table, point):
    """The table at a grid point, or halfway along one axis between two grid indices, as a linear lookup gives it."""
    def position(axis, where):
        for k, index in enumerate(axis):
            if math.isclose(index, where, rel_tol=0, abs_tol=1e-12):
                return k, k, 0.0
        for k in range(len(axis) - 1):
            if axis[k] < where < axis[k + 1]:
                return k, k + 1, (where - axis[k]) / (axis[k + 1] - axis[k])
        raise ArcsError(f"{where:g} lies outside the indices {list(axis)}")
    i0, i1, a = position(table.slews, point.slew)
    j0, j1, b = position(table.loads, point.load)
    rows = table.rows
    return ((1 - a) * (1 - b) * rows[i0][j0] + a * (1 - b) * rows[i1][j0] + (1 - a) * b * rows[i0][j1]
            + a * b * rows[i1][j1])


def points(arc):
    """Every grid point of the arc's tables, which share their indices, and the bend of each table along each axis."""
    tables = list(arc.tables.values())
    if any((table.slews, table.loads) != (tables[0].slews, tables[0].loads) for table in tables):
        raise ArcsError(f"the delay and slew tables of {arc.name} have different indices")
    found = [Point(slew, load, "grid") for slew in tables[0].slews for load in tables[0].loads]
    for table in tables:
        for axis in ("slew", "load"):
            point = bend(table, axis)
            if point not in found:
                found.append(point)
    return found


# DECK
def deck(cell, order, pin, arc, chosen, corner, netlist, capacitance, rules):
    """One transient with a copy of the cell for each point. The related input is a straight rail-to-rail ramp whose
    part between the slew thresholds lasts the point's slew, and the external load is the table's index less the
    output's own capacitance of the edge, which the extracted netlist already holds."""
    (levels, derate), vdd = rules, corner.vdd
    input_edge = "rise" if arc.start == 0 else "fall"
    span = levels["slew_upper_threshold_pct", input_edge] - levels["slew_lower_threshold_pct", input_edge]
    ramps = [point.slew * derate / span for point in chosen]
    stop = START_NS + max(ramps) + SETTLE_NS
    begin, end = vdd * arc.start, vdd * (1 - arc.start)
    hold = 0 if arc.edge == "rise" else vdd
    enabling = arc.timing == "three_state_enable"
    lines = [f"* {cell.name} {arc.name} at {corner.name}", *char.header(corner), f".include {netlist}",
             "VSS vss 0 0", f"VHIGH high 0 {vdd:g}", f"VHOLD held 0 {hold:g}"]
    if enabling:
        lines += [f"VOPEN open 0 PWL(0 1 {START_NS - RELEASE_NS:.6g}n 1 {START_NS - RELEASE_NS + 0.001:.6g}n 0)",
                  f".model hold sw vt=0.5 vh=0.1 ron={HOLD_OHMS:g} roff=1e15"]
    for k, (point, ramp) in enumerate(zip(chosen, ramps)):
        external = point.load - capacitance
        if external < 0:
            raise ArcsError(f"{arc.name}: the index {point.load * 1000:g} fF lies below {pin}'s own "
                            f"{capacitance * 1000:g} fF")
        nodes = {"VDD": f"vdd{k}", "VSS": "vss", arc.related: f"in{k}", pin: f"out{k}"}
        nodes |= {name: "high" if level else "vss" for name, level in arc.side}
        lines.append(f"VDD{k} vdd{k} 0 {vdd:g}")
        lines.append(f"VIN{k} in{k} 0 PWL(0 {begin:g} {START_NS:g}n {begin:g} {START_NS + ramp:.6g}n {end:g})")
        lines.append(f"X{k} " + " ".join(nodes[port] for port in order) + f" {cell.name}")
        lines.append(f"CL{k} out{k} 0 {external:.6g}p")
        if enabling:
            lines.append(f"S{k} out{k} held open 0 hold")
    lines += [".control", f"tran {STEP_PS}p {stop:.6g}n 0 {STEP_PS}p"]
    after = f"td={START_NS:g}n"
    for k in range(len(chosen)):
        lines.append(f"meas tran p{k}in when v(in{k})={levels['input_threshold_pct', input_edge] * vdd:.6g} "
                     f"{input_edge}=1")
        lines.append(f"meas tran p{k}before find v(out{k}) at={START_NS:g}n")
        for name, threshold in (("mid", "output_threshold_pct"), ("lower", "slew_lower_threshold_pct"),
                                ("upper", "slew_upper_threshold_pct")):
            lines.append(f"meas tran p{k}{name} when v(out{k})={levels[threshold, arc.edge] * vdd:.6g} "
                         f"{arc.edge}=1 {after}")
        lines.append(f"meas tran p{k}after find v(out{k}) at={stop - 0.01:.6g}n")
        lines.append(f'echo "point {k} ' + " ".join(f"$&p{k}{name}" for name in
                                                  ("in", "before", "mid", "lower", "upper", "after")) + '"')
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def figures(output, arc, chosen, vdd, derate):
    """{point: (delay, slew) in ns} from the lines that the deck echoes. An output that did not start at the
    opposite rail or did not reach the edge's rail gives no figure."""
    found = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] != ["point"]:
            continue
        if len(words) != 8 or not words[1].isdigit() or not int(words[1]) < len(chosen) or \
                chosen[int(words[1])] in found:
            raise ArcsError(f"{arc.name}: cannot read the line {line!r}")
        point = chosen[int(words[1])]
        where = f"{arc.name} at slew {point.slew * 1000:g} ps, load {point.load * 1000:g} fF"
        try:
            begin, before, middle, lower, upper, after = (tristate.number(word, f"a figure of {where}")
                                                          for word in words[2:])
        except tristate.TristateError as error:
            raise ArcsError(f"ngspice gave no figure: {error}") from None
        rail = vdd if arc.edge == "rise" else 0.0
        if abs(before - (vdd - rail)) > 0.02 * vdd:
            raise ArcsError(f"{where}: the output stood at {before:.3g} V, not at the opposite rail, when the input moved")
        if abs(after - rail) > 0.02 * vdd:
            raise ArcsError(f"{where}: the output ended at {after:.3g} V, not at the rail of its {arc.edge}")
        found[point] = ((middle - begin) * 1e9, abs(upper - lower) * 1e9 / derate)
    missing = [point for point in chosen if point not in found]
    if missing:
        raise ArcsError(f"{arc.name}: ngspice gave no figure of {len(missing)} of {len(chosen)} points")
    return found


# RUNS
def job(task):
    cell, order, pin, arc, chosen, corner, netlist, capacitance, rules, folder = task
    text = deck(cell, order, pin, arc, chosen, corner, netlist, capacitance, rules)
    try:
        output = ngspice.run(text, "arcs", folder, tristate.ERROR, TIMEOUT_S)
    except ngspice.NgspiceError as error:
        raise ArcsError(str(error)) from None
    return figures(output, arc, chosen, corner.vdd, rules[1])


def check(cell_name, corner_names=None, extracted=char.EXTRACTED, libraries=None, runs=RUNS, workers=None):
    """Every item of the data and enable tables of a cell's three-state output at the corners that carry a Liberty,
    each table against ngspice at its grid points and its bends. The Liberty of a corner is the one that the
    specification names, or hr_CORNER.lib in the folder given."""
    try:
        cell = char.describe(cell_name)
        corners = char.choose(corner_names)
    except char.CharacteriseError as error:
        raise ArcsError(str(error)) from None
    if len(cell.three_state) != 1:
        raise ArcsError(f"{cell.name} has {len(cell.three_state)} three-state outputs, and the check takes one")
    (pin,) = cell.three_state
    netlist = pathlib.Path(extracted) / f"{cell.name}.spice"
    try:
        order = tristate.ports(netlist, cell)
    except tristate.TristateError as error:
        raise ArcsError(str(error)) from None
    tasks = []
    for corner in corners:
        try:
            path = pathlib.Path(libraries) / f"hr_{corner.name}.lib" if libraries else tristate.corner_liberty(corner.name)
        except tristate.TristateError as error:
            raise ArcsError(str(error)) from None
        what = f"{pin} of {cell.name} in {path.name}"
        library, group = read(path, cell.name, pin)
        for name, stated in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
            if not math.isclose(tristate.number(attribute(library, name, path.name), name), stated, abs_tol=1e-9):
                raise ArcsError(f"{path.name}: {name} is not the {stated:g} of corner {corner.name}")
        rules = thresholds(library, path.name)
        for arc in arcs(group, cell.inputs, what):
            capacitance = tristate.number(group.attributes[f"{arc.edge}_capacitance"], f"{arc.edge}_capacitance")
            chosen = points(arc)
            folder = pathlib.Path(runs) / corner.name / arc.name
            tasks.append((cell, order, pin, arc, chosen, corner, str(netlist), capacitance, rules, folder))
    workers = max(1, min(len(tasks), workers or len(os.sched_getaffinity(0))))
    items = []
    for task, measured in zip(tasks, char.map_jobs(job, tasks, workers)):
        _, _, _, arc, chosen, corner, *_ = task
        for kind, table in arc.tables.items():
            own = [point for point in chosen if point.place == "grid" or point in bend_points(table)]
            for point in own:
                figure = measured[point][0 if kind == "delay" else 1]
                items.append(Item(corner.name, kind, arc.name, point, value(table, point), figure))
    return items


def bend_points(table):
    return [bend(table, axis) for axis in ("slew", "load")]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blotra.arcs",
                                     description="The data and enable tables of a three-state output against ngspice "
                                                 "at their grid points and bends.")
    parser.add_argument("cell")
    parser.add_argument("--corners", nargs="+")
    parser.add_argument("--workers", type=int)
    arguments = parser.parse_args(argv)
    try:
        if arguments.workers is not None and arguments.workers < 1:
            raise ArcsError(f"--workers {arguments.workers} is fewer than one")
        items = check(arguments.cell, arguments.corners, workers=arguments.workers)
    except ArcsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for item in items:
        print(item.line())
    misses = [item for item in items if not item.holds]
    print(f"{len(items) - len(misses)} of {len(items)} items hold")
    return 0


if __name__ == "__main__":
    sys.exit(main())
