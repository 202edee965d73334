import argparse
import math
import os
import pathlib
import re
import sys
import tomllib

from blotra import characterise as char, ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent

# TOLERANCES
CAPACITANCE_PCT = 5.0
DISABLE_PCT = 5.0
# A slew in ns or a load in pF is a table's index within this, which the nine digits of a shifted index hold.
INDEX_MATCH = 1e-9

# The grid point of the disable check: the slew and the load per unit of drive that blotra.verilog takes.
SLEW_NS = 0.04
LOAD_PF = 0.006

# The output is swept through its swing with the driver off, at this ramp from rail to rail.
SWEEP_NS = 0.1
HOLD_NS = 2.0
# The disable run keeps 1 ps steps, five times finer than the characterisation's.
STEP_PS = 1
TIMEOUT_S = 300

ERROR = re.compile(r"^\s*(error|fatal)\b|error on line|simulation\(s\) aborted|timestep too small|"
                   r"no such vector|unable to open|is not a valid|undefined parameter|too (few|many) parameters",
                   re.I)


class TristateError(Exception):
    pass


# LIBERTY
class Group:
    def __init__(self, kind, names):
        self.kind, self.names, self.attributes, self.groups = kind, names, {}, []

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]


TOKEN = re.compile(r'\s+|\\\n|/\*.*?\*/|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def tokens(text):
    found, at = [], 0
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match:
            raise TristateError(f"cannot read the Liberty at character {at}: {text[at:at + 30]!r}")
        word = match.group(0)
        if not (word.isspace() or word.startswith("/*") or word == "\\\n"):
            found.append(word.strip('"') if word.startswith('"') else word)
        at = match.end()
    return found


def parse(text):
    """The library group of a Liberty file, with its attributes and nested groups."""
    words, at = tokens(text), 0

    def take(expected=None):
        nonlocal at
        if at >= len(words):
            raise TristateError("the Liberty ends inside a group")
        word = words[at]
        if expected and word != expected:
            raise TristateError(f"the Liberty has {word!r} where {expected!r} belongs, at word {at}")
        at += 1
        return word

    def arguments():
        take("(")
        found = []
        while words[at:at + 1] != [")"]:
            word = take()
            if word != ",":
                found.append(word)
        take(")")
        return found

    def body(group):
        while True:
            if at >= len(words):
                raise TristateError(f"the Liberty ends inside {group.kind} ({', '.join(group.names)})")
            if words[at] == "}":
                take("}")
                return group
            name = take()
            if words[at:at + 1] == [":"]:
                take(":")
                value = take()
                take(";")
                group.attributes[name] = value
            elif words[at:at + 1] == ["("]:
                values = arguments()
                if words[at:at + 1] == ["{"]:
                    take("{")
                    group.groups.append(body(Group(name, values)))
                else:
                    take(";")
                    group.attributes[name] = values
            elif at >= len(words):
                raise TristateError(f"the Liberty ends inside {group.kind} ({', '.join(group.names)})")
            else:
                raise TristateError(f"the Liberty has {name!r} followed by {words[at]!r}, at word {at}")

    if not words or words[0] != "library":
        raise TristateError("the file does not start with a library group")
    take("library")
    library = Group("library", arguments())
    take("{")
    body(library)
    if at != len(words):
        raise TristateError(f"the Liberty goes on after its library group, at word {at}")
    return library


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise TristateError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise TristateError(f"{what} is {text!r}, not a finite number")
    return value


def row(text, what):
    return [number(word, what) for word in str(text).split(",")]


def table(group, what):
    """(index_1, index_2, rows) of a table group."""
    for key in ("index_1", "index_2", "values"):
        if not isinstance(group.attributes.get(key), list):
            raise TristateError(f"{what} has no {key} list")
    for key in ("index_1", "index_2"):
        if len(group.attributes[key]) != 1:
            raise TristateError(f"{what} has {len(group.attributes[key])} strings in {key}, not one")
    (first,), (second,) = group.attributes["index_1"], group.attributes["index_2"]
    slews, loads = row(first, f"index_1 of {what}"), row(second, f"index_2 of {what}")
    rows = [row(text, f"values of {what}") for text in group.attributes["values"]]
    if len(rows) != len(slews) or any(len(values) != len(loads) for values in rows):
        raise TristateError(f"{what} has {len(rows)} rows for {len(slews)} slews and {len(loads)} loads")
    return slews, loads, rows


def entry(group, slew, load, what):
    """The table's value at a grid point, which must be one of its indices."""
    slews, loads, rows = table(group, what)
    for value, axis, name in ((slew, slews, "slew"), (load, loads, "load")):
        if not any(abs(value - index) <= INDEX_MATCH for index in axis):
            raise TristateError(f"{what}: the {name} {value:g} is no index of the table, {axis}")
    i = min(range(len(slews)), key=lambda k: abs(slews[k] - slew))
    j = min(range(len(loads)), key=lambda k: abs(loads[k] - load))
    return rows[i][j]


def read_pin(path, cell, pin):
    """(library, pin group) of a cell's pin in a Liberty file in ns and pF."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TristateError(f"cannot read the Liberty {path} ({error.strerror})") from None
    except UnicodeDecodeError:
        raise TristateError(f"the Liberty {path} is not text") from None
    library = parse(text)
    if library.attributes.get("time_unit") != "1ns" or library.attributes.get("capacitive_load_unit") != ["1", "pf"]:
        raise TristateError(f"{path}: the time unit is not 1ns or the load unit is not 1 pf")
    cells = [group for group in library.all("cell") if group.names == [cell]]
    if len(cells) != 1:
        raise TristateError(f"{path}: {len(cells)} cells named {cell}")
    pins = [group for group in cells[0].all("pin") if group.names == [pin]]
    if len(pins) != 1:
        raise TristateError(f"{path}: {cell} has {len(pins)} pins named {pin}")
    return library, pins[0]


def stated(path, cell, pin, control, slew, load):
    """{capacitance_ff, disable_rise_ps, disable_fall_ps} that the Liberty file states for the pin at the external
    load, whose tables are indexed by that load plus the pin's capacitance of each edge."""
    path = pathlib.Path(path)
    _, group = read_pin(path, cell, pin)
    attributes = group.attributes
    if "three_state" not in attributes:
        raise TristateError(f"{path}: {pin} of {cell} has no three_state")
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        if name not in attributes:
            raise TristateError(f"{path}: {pin} of {cell} has no {name}")
    figures = {"capacitance_ff": number(attributes["capacitance"], f"capacitance of {pin}") * 1000}
    timings = [timing for timing in group.all("timing") if timing.attributes.get("timing_type") == "three_state_disable"
               and timing.attributes.get("related_pin") == control]
    if len(timings) != 1:
        raise TristateError(f"{path}: {pin} of {cell} has {len(timings)} three_state_disable groups from {control}")
    for edge in ("rise", "fall"):
        tables = timings[0].all(f"cell_{edge}")
        if len(tables) != 1:
            raise TristateError(f"{path}: the disable group of {pin} has {len(tables)} cell_{edge} tables")
        what = f"cell_{edge} of the disable of {pin}"
        own = number(attributes[f"{edge}_capacitance"], f"{edge}_capacitance of {pin}")
        _, loads, _ = table(tables[0], what)
        if not any(abs(load + own - index) <= INDEX_MATCH for index in loads):
            raise TristateError(f"{path}: no index_2 of {what} is the load {load:g} plus {edge}_capacitance {own:g}, "
                                f"{load + own:.9g}: {loads}")
        figures[f"disable_{edge}_ps"] = entry(tables[0], slew, load + own, what) * 1000
    return figures


# DECKS
def ports(netlist, cell):
    try:
        text = pathlib.Path(netlist).read_text()
    except OSError as error:
        raise TristateError(f"{netlist}: cannot read the netlist ({error.strerror})") from None
    except UnicodeDecodeError:
        raise TristateError(f"{netlist}: the netlist is not text") from None
    found = re.search(rf"^\.subckt\s+{re.escape(cell.name)}\s+([^\n]+)$", text, re.M | re.I)
    if not found or not re.search(rf"^\.ends\b", text[found.end():], re.M | re.I):
        raise TristateError(f"{netlist}: no complete .subckt {cell.name}")
    order = found.group(1).split()
    if sorted(order) != sorted(cell.ports):
        raise TristateError(f"{netlist}: {cell.name} has ports {order}, not {cell.ports}")
    end = re.search(r"^\.ends\b", text[found.end():], re.M | re.I)
    try:
        char.check_device_count(cell, char.count_devices(text[found.end():found.end() + end.start()]), netlist)
    except char.CharacteriseError as error:
        raise TristateError(str(error)) from None
    return order


def instance(name, cell, order, nodes):
    return f"X{name} " + " ".join(nodes[port] for port in order) + f" {cell.name}"


def deck(cell, pin, order, header, netlist, vdd, load):
    """One transient: the output swept with the driver off at each level of the data inputs, and the control
    turning the driver off from each output level, under the pull of the disable definition."""
    _, data = char.controls(cell, pin)
    off = dict(char.control_levels(cell, pin, 1))
    on = dict(char.control_levels(cell, pin, 0))
    lines = [f"* off capacitance and disable of {cell.name}", f'.include "{header}"', f'.include "{netlist}"',
             f"VDD vdd 0 {vdd:g}", "VSS vss 0 0", f"VHIGH high 0 {vdd:g}"]
    rise_at, fall_at = 0.1, 0.1 + SWEEP_NS + HOLD_NS
    stop = fall_at + SWEEP_NS + HOLD_NS
    sweeps = 2 ** len(data)
    for k in range(sweeps):
        levels = off | {name: (k >> position) & 1 for position, name in enumerate(data)}
        nodes = {"VDD": "vdd", "VSS": "vss", pin: f"sweep{k}"} | {name: "high" if level else "vss" for name, level in levels.items()}
        lines.append(f"VSWEEP{k} sweep{k} 0 PWL(0 0 {rise_at}n 0 {rise_at + SWEEP_NS:g}n {vdd:g} "
                     f"{fall_at:g}n {vdd:g} {fall_at + SWEEP_NS:g}n 0)")
        lines.append(instance(f"SWEEP{k}", cell, order, nodes))
    # The control's ramp is rail to rail and lasts the slew over the 20% to 80% share of the swing.
    ramp = SLEW_NS / (char.UPPER - char.LOWER)
    start = 0.1
    ((name, level),) = off.items()
    lines.append(f"VCONTROL control 0 PWL(0 {vdd * on[name]:g} {start}n {vdd * on[name]:g} {start + ramp:.6g}n {vdd * level:g})")
    # Z's level before each disable edge, which Liberty names by the level that Z leaves
    disables = {"rise": 0, "fall": 1}
    for edge, held in disables.items():
        levels = next({data[0]: value} for value in (0, 1) if char.evaluate(cell.functions[pin], {data[0]: value}) == held)
        nodes = {"VDD": "vdd", "VSS": "vss", pin: f"out_{edge}", name: "control"}
        nodes |= {other: "high" if value else "vss" for other, value in levels.items()}
        lines.append(instance(f"DISABLE_{edge}", cell, order, nodes))
        lines.append(f"CLOAD_{edge} out_{edge} 0 {load:g}p")
        lines.append(f"RPULL_{edge} out_{edge} {'vss' if held else 'high'} {char.PULL_OHMS:g}")
    lines += [".control", f"tran {STEP_PS}p {stop:g}n 0 {STEP_PS}p"]
    for k in range(sweeps):
        lines.append(f"meas tran sweep{k}_up integ i(VSWEEP{k}) from={rise_at - 0.05:g}n to={fall_at - 0.05:g}n")
        lines.append(f"meas tran sweep{k}_down integ i(VSWEEP{k}) from={fall_at - 0.05:g}n to={stop:g}n")
        lines.append(f'echo "sweep {k} $&sweep{k}_up $&sweep{k}_down"')
    lines.append(f"meas tran control_mid when v(control)={vdd / 2:g} {'rise' if level else 'fall'}=1")
    for edge, held in disables.items():
        lines.append(f"meas tran {edge}_before find v(out_{edge}) at={start}n")
        lines.append(f"let {edge}_target = {edge}_before {'-' if held else '+'} {char.DISABLE_CHANGE * vdd:g}")
        lines.append(f"meas tran {edge}_moved when v(out_{edge})=$&{edge}_target {edge}=1 td={start}n")
        lines.append(f'echo "disable {edge} $&control_mid $&{edge}_before $&{edge}_moved"')
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", sweeps


# RUNS
def simulate(text, folder):
    try:
        return ngspice.run(text, "tristate", folder, ERROR, TIMEOUT_S)
    except ngspice.NgspiceError as error:
        raise TristateError(str(error)) from None


def read(output, sweeps, vdd):
    """{capacitance_ff, disable_rise_ps, disable_fall_ps} from the lines that the deck echoes."""
    charges, disables = {}, {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["sweep"] and len(words) == 4:
            charges[words[1]] = [number(word, f"the charge of sweep {words[1]}") for word in words[2:]]
        elif words[:1] == ["disable"] and len(words) == 5:
            middle, before, moved = (number(word, f"the disable {words[1]}") for word in words[2:])
            disables[words[1]] = (middle, before, moved)
        elif words[:1] in (["sweep"], ["disable"]):
            raise TristateError(f"cannot read the line {line!r}")
    if len(charges) != sweeps or set(disables) != {"rise", "fall"}:
        raise TristateError(f"ngspice printed {len(charges)} of {sweeps} sweeps and the disables {sorted(disables)}")
    figures = {"capacitance_ff": sum(abs(charge) for pair in charges.values() for charge in pair)
               / (2 * sweeps) / vdd * 1e15}
    for edge, (middle, before, moved) in disables.items():
        start = 0 if edge == "rise" else vdd
        if abs(before - start) > char.PULLED_LEVEL * vdd:
            raise TristateError(f"the output stood at {before:.3g} V before the disable that leaves {start:g} V")
        figures[f"disable_{edge}_ps"] = (moved - middle) * 1e12
    return figures


def measure(cell_name, header, netlist, folder, vdd):
    """The off capacitance and both disable delays of the cell's three-state output, from ngspice."""
    try:
        cell = char.describe(cell_name)
    except char.CharacteriseError as error:
        raise TristateError(str(error)) from None
    if len(cell.three_state) != 1:
        raise TristateError(f"{cell.name} has {len(cell.three_state)} three-state outputs, and the check takes one")
    (pin,) = cell.three_state
    named, data = char.controls(cell, pin)
    if len(named) != 1 or len(data) != 1:
        raise TristateError(f"{cell.name}: the check takes one control and one data input, not {named} and {data}")
    if not (math.isfinite(vdd) and vdd > 0):
        raise TristateError(f"VDD {vdd!r} is not a positive number")
    text, sweeps = deck(cell, pin, ports(netlist, cell), header, netlist, vdd, LOAD_PF * cell.drive)
    return cell, pin, named[0], read(simulate(text, folder), sweeps, vdd)


def error_pct(stated, measured):
    if measured == 0:
        raise TristateError("a measured figure is zero, against which no error can be taken")
    return abs(stated - measured) / abs(measured) * 100


def compare(stated, measured):
    """The figures to print and the mismatches, if any."""
    figures = {"capacitance_ff": measured["capacitance_ff"], "capacitance_liberty_ff": stated["capacitance_ff"],
               "capacitance_error_pct": error_pct(stated["capacitance_ff"], measured["capacitance_ff"])}
    for edge in ("rise", "fall"):
        figures[f"disable_{edge}_ps"] = measured[f"disable_{edge}_ps"]
        figures[f"disable_{edge}_liberty_ps"] = stated[f"disable_{edge}_ps"]
        figures[f"disable_{edge}_error_pct"] = error_pct(stated[f"disable_{edge}_ps"], measured[f"disable_{edge}_ps"])
    figures["disable_error_pct"] = max(figures["disable_rise_error_pct"], figures["disable_fall_error_pct"])
    mismatches = []
    if figures["capacitance_error_pct"] > CAPACITANCE_PCT:
        mismatches.append(f"the off capacitance differs by {figures['capacitance_error_pct']:.2f}%, "
                          f"more than {CAPACITANCE_PCT:g}%")
    for edge in ("rise", "fall"):
        if figures[f"disable_{edge}_error_pct"] > DISABLE_PCT:
            mismatches.append(f"the disable {edge} differs by {figures[f'disable_{edge}_error_pct']:.2f}%, "
                              f"more than {DISABLE_PCT:g}%")
    return figures, mismatches


# COMMAND
def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise TristateError(f"{name} is not set; signoff's command bench sets it")
    return value


def corner_liberty(corner, limits=char.LIMITS):
    """The Liberty file that the specification names for the corner."""
    try:
        data = tomllib.loads(pathlib.Path(limits).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise TristateError(f"{limits}: cannot read the corners ({error})") from None
    found = [item for item in data.get("corner", []) if item.get("name") == corner]
    if len(found) != 1:
        raise TristateError(f"{limits}: {len(found)} corners named {corner}")
    files = found[0].get("lib", [])
    if len(files) != 1:
        raise TristateError(f"{limits}: corner {corner} names {len(files)} Liberty files, and the check takes one")
    return ROOT / files[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blotra.tristate",
                                     description="Off capacitance and disable delay of a three-state cell against its "
                                                 "Liberty, as a signoff command bench.")
    parser.add_argument("cell")
    parser.add_argument("--liberty", help="the Liberty file; by default the one that the specification names for "
                                          "SIGNOFF_CORNER")
    args = parser.parse_args(argv)
    try:
        header = environment_value("SIGNOFF_HEADER")
        netlist = environment_value("SIGNOFF_NETLIST")
        folder = pathlib.Path(environment_value("SIGNOFF_DIR"))
        try:
            vdd = float(environment_value("SIGNOFF_VDD"))
        except ValueError:
            raise TristateError(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} is not a number") from None
        if not folder.is_dir():
            raise TristateError(f"SIGNOFF_DIR {folder} is not a folder")
        liberty = args.liberty or corner_liberty(environment_value("SIGNOFF_CORNER"))
        cell, pin, control, measured = measure(args.cell, header, netlist, folder, vdd)
        figures, mismatches = compare(stated(liberty, cell.name, pin, control, SLEW_NS,
                                             round(LOAD_PF * cell.drive, 6)), measured)
    except TristateError as error:
        print(f"tristate check of {args.cell}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for mismatch in mismatches:
        print(f"tristate check of {args.cell}: {mismatch}", file=sys.stderr)
    return 1 if mismatches else 0


if __name__ == "__main__":
    sys.exit(main())
