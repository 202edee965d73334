import argparse
import collections
import ctypes
import dataclasses
import itertools
import json
import math
import multiprocessing
import os
import pathlib
import re
import signal
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor

from blotra import cellfile, lef

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "hr.limits.toml"
SIGNOFF = ROOT / "signoff" / "hr.toml"
EXTRACTED = ROOT / "build" / "extracted"
RUNS = ROOT / "build" / "char"

# THRESHOLDS
# Delays run from 50% of the input to 50% of the output. A transition is the 20% to 80% time, and the input
# is a straight rail-to-rail ramp whose 20% to 80% part lasts the table's slew.
DELAY = 0.5
LOWER, UPPER = 0.2, 0.8
RAMP_PER_SLEW = 1 / (UPPER - LOWER)

# GRID
SLEWS_NS = (0.01, 0.04, 0.15, 0.5, 1.5)
LOADS_PF = (0.001, 0.006, 0.02, 0.06, 0.15)  # for unit drive; scaled by each cell's drive
SETTLE_NS = 4.0
START_NS = 0.2
CAPACITANCE_SLEW_NS = 0.04
# Slew of the inputs that bring a holding cell to the state an arc starts from
PREPARE_SLEW_NS = 0.04

# The state that a holding cell's next-state function names
STATE = "IQ"

# THREE-STATE OUTPUTS
# A disable arc runs from the input's edge at 50% of VDD to a change of the output by 10% of VDD from the level it
# stood at when the input began to move, while a resistor pulls it toward the opposite rail all through the run.
DISABLE_CHANGE = 0.1
PULL_OHMS = 10e3
# A disabled output must stand within this share of VDD of its rail against the pull before the edge.
PULLED_LEVEL = 1 / 3
# An enable arc starts with the output at the opposite rail, where a precharge of this conductance holds it until
# RELEASE_NS before the input starts to move.
PRECHARGE_SIEMENS = 1e-3
RELEASE_NS = 0.05


class CharacteriseError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    liberty: bool = False    # the specification names a Liberty file for the corner


@dataclasses.dataclass(frozen=True)
class Arc:
    cell: str
    related: str       # the input that switches
    pin: str           # the output
    sense: str         # positive_unate or negative_unate
    side: tuple        # ((input, level), ...) held during the arc
    edge: str = None   # the one output edge of a holding cell's arc, rise or fall; None where both are measured
    path: tuple = ()   # input vectors (((input, level), ...), ...) that bring a holding cell to the arc's start
    enable: tuple = ()    # ((input, level), ...) that keep a three-state output on during the arc; no when names them
    timing: str = "combinational"    # or three_state_enable, three_state_disable

    @property
    def when(self):
        return " & ".join(name if level else f"!{name}" for name, level in self.side)

    @property
    def tag(self):
        side = "".join(f"_{name}{level}" for name, level in self.side)
        kind = "" if self.timing == "combinational" else "_" + self.timing.removeprefix("three_state_")
        return f"{self.cell}_{self.related}_{self.pin}{side}{kind}" + (f"_{self.edge}" if self.edge else "")


def corners(path=LIMITS):
    try:
        data = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"{path}: cannot read the corners ({error})") from None
    try:
        found = [Corner(item["name"], item["process"], float(item["vdd"]), float(item["temp"]), "lib" in item)
                 for item in data.get("corner", [])]
    except (KeyError, TypeError, ValueError) as error:
        raise CharacteriseError(f"{path}: a [[corner]] is garbled ({error!r})") from None
    if not found:
        raise CharacteriseError(f"{path}: no [[corner]]")
    return {corner.name: corner for corner in found}


def choose(names=None, path=LIMITS):
    """The corners to run: those named, or by default those for which the specification names a Liberty file."""
    path = pathlib.Path(path)
    known = corners(path)
    if names is None:
        names = [name for name, corner in known.items() if corner.liberty]
    unknown = [name for name in names if name not in known]
    if unknown:
        shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
        raise CharacteriseError(f"unknown corner {', '.join(unknown)}; {shown} has {', '.join(known)}")
    if not names:
        raise CharacteriseError(f"{path}: no corner to characterise")
    return [known[name] for name in names]


# CELL DESCRIPTION
def library_cells(path=SIGNOFF):
    """The library's cells, as signoff's configuration lists them. A cell of cells/ outside this list is a study cell."""
    try:
        cells = tomllib.loads(pathlib.Path(path).read_text()).get("library", {}).get("cells")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"{path}: cannot read the library ({error})") from None
    if not isinstance(cells, list) or not cells or not all(isinstance(name, str) for name in cells):
        raise CharacteriseError(f"{path}: the library's cells are {cells!r}, not a list of names")
    return cells


@dataclasses.dataclass
class Cell:
    name: str
    inputs: list
    outputs: list
    functions: dict    # output: Liberty expression
    drive: float
    kind: str          # logic, holding, tristate, tie, tap or fill
    ports: list
    description: str
    kit: list
    fingers: int = None    # devices that Magic's extraction writes, one for each finger of the circuit
    three_state: dict = dataclasses.field(default_factory=dict)    # output: condition under which it is off
    # Each of the kit's configurations of several cells beside it: name, description and, where another cell's folder
    # holds its circuit, that folder
    kit_configurations: list = dataclasses.field(default_factory=list)
    # A configuration's inner node and the condition under which no kit output drives it, as blotra.kit reads them.
    # None for our own cells, whose merge node cell.toml does not name.
    floating: dict = None

    def evaluate(self, pin, levels):
        return evaluate(self.functions[pin], levels)

    def next_state(self, pin, levels, held):
        """The level that a holding cell's output settles at from the held level under the given inputs."""
        after = evaluate(self.functions[pin], {**levels, STATE: held})
        if evaluate(self.functions[pin], {**levels, STATE: after}) != after:
            raise CharacteriseError(f"{self.name}: {pin} settles at no level under {vector_text(levels)}")
        return after


def describe(name, cells=ROOT / "cells"):
    folder = pathlib.Path(cells) / name
    try:
        data = cellfile.read(folder / "cell.toml")
        ports = lef.ports(folder / f"{name}.cdl", name)
        fingers = count_fingers(folder / f"{name}.cdl", name)
    except (cellfile.CellFileError, lef.LefError) as error:
        raise CharacteriseError(str(error)) from None
    signals = [(port, direction) for port, direction in ports if port not in ("VDD", "VSS")]
    inputs = [port for port, direction in signals if direction == "INPUT"]
    outputs = [port for port, direction in signals if direction == "OUTPUT"]
    functions = data["function"]
    if set(functions) != set(outputs):
        raise CharacteriseError(f"{name}: cell.toml gives functions for {sorted(functions)}, the circuit has outputs {outputs}")
    holding = data["kind"] == "holding"
    terms = inputs + [STATE] if holding else inputs
    if holding and STATE in [port for port, _ in ports]:
        raise CharacteriseError(f"{name}: the port {STATE} has the name of the held state")
    if holding and len(outputs) != 1:
        raise CharacteriseError(f"{name}: a holding cell has one output, and the circuit has {outputs}")
    for output, expression in functions.items():
        names = set(re.findall(r"[A-Za-z_]\w*", expression))
        if names - set(terms):
            raise CharacteriseError(f"{name}: function of {output} names {sorted(names - set(terms))}, not inputs"
                                    + (f" or {STATE}" if holding else ""))
        if holding and STATE not in names:
            raise CharacteriseError(f"{name}: the next state of {output} does not name {STATE}, so the cell holds nothing")
        for levels in itertools.product((0, 1), repeat=len(terms)):
            evaluate(expression, dict(zip(terms, levels)))
    three_state = data["three_state"]
    if data["kind"] == "tristate" and not three_state:
        raise CharacteriseError(f"{name}: a tristate cell needs an off condition for at least one output")
    for output, condition in three_state.items():
        names = set(re.findall(r"[A-Za-z_]\w*", condition))
        if names - set(inputs):
            raise CharacteriseError(f"{name}: three_state of {output} names {sorted(names - set(inputs))}, not inputs")
        clash = names & set(re.findall(r"[A-Za-z_]\w*", functions[output]))
        if clash:
            raise CharacteriseError(f"{name}: function of {output} names {sorted(clash)}, which turn it off")
        states = {evaluate(condition, dict(zip(inputs, vector))) for vector in itertools.product((0, 1), repeat=len(inputs))}
        if states != {0, 1}:
            raise CharacteriseError(f"{name}: three_state of {output} is {'always' if states == {1} else 'never'} true")
    cell = Cell(name, inputs, outputs, functions, data["drive"], data["kind"], [port for port, _ in ports],
                data["description"], data["kit"], fingers, three_state, data["kit_configuration"])
    if holding:
        for vector in itertools.product((0, 1), repeat=len(inputs)):
            levels = dict(zip(inputs, vector))
            if not any(cell.evaluate(outputs[0], {**levels, STATE: held}) == held for held in (0, 1)):
                raise CharacteriseError(f"{name}: {outputs[0]} holds no level under {vector_text(levels)}")
        if not held_states(cell):
            raise CharacteriseError(f"{name}: no input vector sets {outputs[0]}, so its state is never known")
    return cell


def vector_text(levels):
    return " ".join(f"{name}={level}" for name, level in levels.items())


def evaluate(expression, levels):
    """The value of a Liberty function (! & | ^, parentheses, 0 and 1) at the given input levels."""
    text = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    for token in re.findall(r"[A-Za-z_]\w*|\S", text):
        if not (token in ("not", "and", "or", "(", ")", "!", "=", "0", "1") or token in levels):
            raise CharacteriseError(f"function {expression!r} has an unknown term {token!r}")
    try:
        return int(bool(eval(text, {"__builtins__": {}}, dict(levels))))
    except SyntaxError:
        raise CharacteriseError(f"function {expression!r} cannot be read") from None


def arcs(cell):
    """Every input-to-output arc with the side states under which the input switches the output."""
    if cell.kind == "holding":
        return holding_arcs(cell)
    if cell.three_state:
        return tristate_arcs(cell)
    found = []
    for pin in cell.outputs:
        for related in cell.inputs:
            others = [name for name in cell.inputs if name != related]
            for side in itertools.product((0, 1), repeat=len(others)):
                levels = dict(zip(others, side))
                low = cell.evaluate(pin, {**levels, related: 0})
                high = cell.evaluate(pin, {**levels, related: 1})
                if low != high:
                    sense = "positive_unate" if high else "negative_unate"
                    found.append(Arc(cell.name, related, pin, sense, tuple(zip(others, side))))
    return found


def controls(cell, pin):
    """(the inputs that the off condition of a three-state output names, the other inputs)."""
    condition = cell.three_state.get(pin)
    named = [name for name in cell.inputs if condition and re.search(rf"\b{re.escape(name)}\b", condition)]
    return named, [name for name in cell.inputs if name not in named]


def control_levels(cell, pin, off):
    """((input, level), ...) of the first levels of the controls that turn the output off, or on where off is 0."""
    named, _ = controls(cell, pin)
    return next(tuple(zip(named, vector)) for vector in itertools.product((0, 1), repeat=len(named))
                if evaluate(cell.three_state[pin], dict(zip(named, vector))) == off)


def tristate_arcs(cell):
    """The arcs of a cell with three-state outputs.

    A data input switches an output with the output on, its enabling inputs held at the first levels that turn it on.
    Each input of the off condition has an enable arc, from off to the level that the function sets, and a disable
    arc, from that level to off, with one output edge each. Liberty names the edges of a disable arc by the level
    left: 0 to Z is rise and 1 to Z is fall."""
    found, toggles = [], {}
    for pin in cell.outputs:
        condition = cell.three_state.get(pin)
        named, data = controls(cell, pin)
        enable = control_levels(cell, pin, 0) if condition else ()
        for related in data:
            others = [name for name in data if name != related]
            for side in itertools.product((0, 1), repeat=len(others)):
                levels = dict(zip(others, side)) | dict(enable)
                low = cell.evaluate(pin, {**levels, related: 0})
                high = cell.evaluate(pin, {**levels, related: 1})
                if low != high:
                    sense = "positive_unate" if high else "negative_unate"
                    found.append(Arc(cell.name, related, pin, sense, tuple(zip(others, side)), enable=enable))
        for related in named:
            others = [name for name in cell.inputs if name != related]
            for side in itertools.product((0, 1), repeat=len(others)):
                levels = dict(zip(others, side))
                off = [evaluate(condition, {**levels, related: level}) for level in (0, 1)]
                if off[0] == off[1]:
                    continue
                on = off.index(0)
                level = cell.evaluate(pin, {**levels, related: on})
                for timing, edge, sense in (("three_state_enable", "rise" if level else "fall",
                                             "positive_unate" if on else "negative_unate"),
                                            ("three_state_disable", "fall" if level else "rise",
                                             "negative_unate" if on else "positive_unate")):
                    key = (pin, related, timing, edge)
                    if key in toggles:
                        raise CharacteriseError(f"{cell.name}: {related} makes the {timing} {edge} of {pin} both when "
                                                f"{vector_text(dict(toggles[key]))} and when {vector_text(levels)}, "
                                                "which one timing table cannot hold")
                    toggles[key] = tuple(zip(others, side))
                    found.append(Arc(cell.name, related, pin, sense, toggles[key], edge, timing=timing))
    return found


def floats(cell, levels):
    """The inner nodes of a configuration that no kit output drives at these input levels."""
    return [node for node, condition in (cell.floating or {}).items() if evaluate(condition, levels)]


def held_states(cell):
    """{(input vector, held level): the shortest run of input vectors that leaves a holding cell there}.

    Power-up leaves the state unknown, so each run starts at a vector that sets the output whatever it held and at
    which no node floats, and then moves one input at a time."""
    pin, found, queue = cell.outputs[0], {}, collections.deque()
    for vector in itertools.product((0, 1), repeat=len(cell.inputs)):
        levels = dict(zip(cell.inputs, vector))
        if floats(cell, levels):
            continue
        after = {cell.next_state(pin, levels, held) for held in (0, 1)}
        if len(after) == 1:
            found[(vector, after.pop())] = (vector,)
    queue.extend(found)
    while queue:
        vector, held = queue.popleft()
        for k in range(len(vector)):
            moved = vector[:k] + (1 - vector[k],) + vector[k + 1:]
            node = (moved, cell.next_state(pin, dict(zip(cell.inputs, moved)), held))
            if node not in found:
                found[node] = found[(vector, held)] + (moved,)
                queue.append(node)
    return found


def holding_arcs(cell):
    """The arcs of a holding cell: from each held state that it can reach, an input whose edge changes the output.

    Each arc makes one output edge and carries the run of input vectors that brings the cell to its start."""
    pin, found = cell.outputs[0], {}
    for (vector, held), path in sorted(held_states(cell).items()):
        for k, related in enumerate(cell.inputs):
            moved = vector[:k] + (1 - vector[k],) + vector[k + 1:]
            after = cell.next_state(pin, dict(zip(cell.inputs, moved)), held)
            if after == held:
                continue
            side = tuple((name, level) for name, level in zip(cell.inputs, vector) if name != related)
            edge = "rise" if after else "fall"
            sense = "positive_unate" if moved[k] == after else "negative_unate"
            if (related, side, edge) in found:
                raise CharacteriseError(f"{cell.name}: both edges of {related} make {pin} {edge} when "
                                        f"{vector_text(dict(side)) or 'alone'}, which one timing table cannot hold")
            found[(related, side, edge)] = Arc(cell.name, related, pin, sense, side, edge,
                                               tuple(tuple(zip(cell.inputs, step)) for step in path))
    return sorted(found.values(), key=lambda arc: (cell.inputs.index(arc.related), [level for _, level in arc.side], arc.edge))


# DECKS
def header(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set")
    models = pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not models.is_file():
        raise CharacteriseError(f"no model library {models}")
    return [f".lib {models} mos_{corner.process}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]


def spiceinit():
    root = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = sorted(root.glob("*.osdi"))
    if not models:
        raise CharacteriseError(f"no compiled device models in {root}")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in models]) + "\n"


def count_fingers(cdl, name):
    """The devices that Magic's extraction writes for the circuit, one for each finger: the sum of ng over its M lines.

    A line may also carry m, as the kit's circuits do, and then counts m times."""
    try:
        text = pathlib.Path(cdl).read_text()
    except OSError as error:
        raise CharacteriseError(f"{cdl}: cannot read the circuit ({error.strerror})") from None
    body = re.search(rf"^\.SUBCKT\s+{re.escape(name)}\b[^\n]*\n(.*?)^\.ENDS", text, re.M | re.S | re.I)
    if not body:
        raise CharacteriseError(f"{cdl}: no complete .SUBCKT {name}")
    total = 0
    for line in body.group(1).splitlines():
        if line[:1] not in ("M", "m"):
            continue
        found = re.findall(r"\bng=(\S+)", line, re.I)
        if len(found) != 1 or not found[0].isdigit() or int(found[0]) < 1:
            raise CharacteriseError(f"{cdl}: {line.split()[0]} needs one whole ng of at least 1")
        copies = re.findall(r"\bm=(\S+)", line, re.I) or ["1"]
        if len(copies) != 1 or not copies[0].isdigit() or int(copies[0]) < 1:
            raise CharacteriseError(f"{cdl}: {line.split()[0]} has an m that is not a whole number of at least 1")
        total += int(found[0]) * int(copies[0])
    return total


def netlist(cell, folder=EXTRACTED):
    path = pathlib.Path(folder).resolve() / f"{cell.name}.spice"
    try:
        text = path.read_text()
    except OSError:
        raise CharacteriseError(f"no extracted netlist {path}; run signoff extract first") from None
    match = re.search(rf"^\.subckt\s+{re.escape(cell.name)}\s+([^\n]+)$", text, re.M | re.I)
    end = re.search(r"^\.ends", text[match.end():], re.M | re.I) if match else None
    if not end:
        raise CharacteriseError(f"{path}: no complete .subckt {cell.name}")
    order = match.group(1).split()
    if sorted(order) != sorted(cell.ports):
        raise CharacteriseError(f"{path}: ports {order} differ from the circuit's {cell.ports}")
    check_device_count(cell, count_devices(text[match.end():match.end() + end.start()]), path)
    return path, order


def count_devices(body):
    """The transistors in the body of a .subckt of Magic's extraction."""
    return sum(1 for line in body.splitlines() if line[:1] in ("X", "x") and re.search(r"\bsg13_lv_[np]mos\b", line))


def check_device_count(cell, devices, path):
    """Refuses a netlist whose .subckt of the cell has another device count than the fingers of its circuit."""
    if cell.fingers is None:
        raise CharacteriseError(f"{cell.name}: the circuit's device count is not known")
    if devices != cell.fingers:
        raise CharacteriseError(f"{path}: {devices} devices, the circuit of {cell.name} has {cell.fingers} fingers")


def loads(cell):
    return [round(load * cell.drive, 6) for load in LOADS_PF]


def arc_deck(cell, arc, corner, extracted=EXTRACTED):
    """One transient with a copy of the cell for every grid point: the input rises, settles, then falls."""
    if arc.timing != "combinational":
        return tristate_deck(cell, arc, corner, extracted)
    if arc.edge:
        return holding_deck(cell, arc, corner, extracted)
    path, order = netlist(cell, extracted)
    vdd = corner.vdd
    ramps = [slew * RAMP_PER_SLEW for slew in SLEWS_NS]
    fall_at = START_NS + max(ramps) + SETTLE_NS
    stop = fall_at + max(ramps) + SETTLE_NS
    lines = [f"* {arc.tag} at {corner.name}", *header(corner), f".include {path}", "VSS vss 0 0"]
    for name, level in arc.side + arc.enable:
        lines.append(f"V{name} side_{name} 0 {vdd * level:g}")
    measures = []
    for i, ramp in enumerate(ramps):
        lines.append(f"VIN{i} in{i} 0 PWL(0 0 {START_NS}n 0 {START_NS + ramp:.6g}n {vdd:g} "
                     f"{fall_at:.6g}n {vdd:g} {fall_at + ramp:.6g}n 0)")
        for j, load in enumerate(loads(cell)):
            nodes = {"VDD": f"vdd{i}_{j}", "VSS": "vss", arc.related: f"in{i}", arc.pin: f"out{i}_{j}"}
            nodes.update({name: f"side_{name}" for name, _ in arc.side + arc.enable})
            for other in cell.outputs:
                nodes.setdefault(other, f"open{i}_{j}_{other}")
            lines.append(f"VDD{i}_{j} vdd{i}_{j} 0 {vdd:g}")
            lines.append(f"X{i}_{j} " + " ".join(nodes[port] for port in order) + f" {cell.name}")
            lines.append(f"CL{i}_{j} out{i}_{j} 0 {load:g}p")
            measures.append((i, j))
    lines.append(".control")
    lines.append(f"tran 5p {stop:.6g}n")
    rise_out = arc.sense == "positive_unate"
    for i, j in measures:
        out, tag = f"v(out{i}_{j})", f"p{i}_{j}"
        for edge, output_rises in (("r", rise_out), ("f", not rise_out)):
            direction = "rise" if output_rises else "fall"
            source = "rise" if edge == "r" else "fall"
            lines.append(f"meas tran {tag}{edge}in when v(in{i})={DELAY * vdd:.6g} {source}=1")
            for name, share in (("mid", DELAY), ("low", LOWER), ("high", UPPER)):
                lines.append(f"meas tran {tag}{edge}{name} when {out}={share * vdd:.6g} {direction}=1")
            low, high = (START_NS, fall_at) if edge == "r" else (fall_at, stop)
            lines.append(f"meas tran {tag}{edge}q integ i(VDD{i}_{j}) from={low:.6g}n to={high:.6g}n")
            lines.append(f"meas tran {tag}{edge}end find {out} at={high - 0.01:.6g}n")
        lines.append(f"meas tran {tag}leak find i(VDD{i}_{j}) at={fall_at - 0.01:.6g}n")
        values = " ".join(f"$&{tag}{edge}{name}" for edge in "rf" for name in ("in", "mid", "low", "high", "q", "end"))
        lines.append(f'echo "point {i} {j} {values} $&{tag}leak"')
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", fall_at - START_NS, stop - fall_at


def static_deck(cell, corner, extracted=EXTRACTED):
    """Leakage in every input state, and the charge each input, and each three-state output with the cell off,
    draws over a rise and a fall."""
    if cell.kind == "holding":
        return holding_static_deck(cell, corner, extracted)
    path, order = netlist(cell, extracted)
    vdd = corner.vdd
    lines = [f"* {cell.name} static figures at {corner.name}", *header(corner), f".include {path}", "VSS vss 0 0"]
    states = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    for k, state in enumerate(states):
        nodes = {"VDD": f"sup{k}", "VSS": "vss"}
        for name, level in zip(cell.inputs, state):
            nodes[name] = f"s{k}_{name}"
            lines.append(f"VS{k}_{name} s{k}_{name} 0 {vdd * level:g}")
        for other in cell.outputs:
            nodes[other] = f"s{k}_{other}"
        lines.append(f"VSUP{k} sup{k} 0 {vdd:g}")
        lines.append(f"XS{k} " + " ".join(nodes[port] for port in order) + f" {cell.name}")
    ramp = CAPACITANCE_SLEW_NS * RAMP_PER_SLEW
    fall_at = START_NS + ramp + SETTLE_NS
    stop = fall_at + ramp + SETTLE_NS
    capacitance = []
    for pin in cell.inputs:
        found = [a.side + a.enable for a in arcs(cell) if a.related == pin]
        # A control of a three-state output moves its own gates' channels only at some data levels, so it is measured
        # at each of them and given their mean.
        sides = [a.side for a in arcs(cell) if a.related == pin and a.timing == "three_state_enable"] or found[:1] or \
            [tuple((n, 0) for n in cell.inputs if n != pin)]
        for k, side in enumerate(sides):
            copy = f"{pin}_{k}" if k else pin
            nodes = {"VDD": f"csup_{copy}", "VSS": "vss", pin: f"cin_{copy}"}
            for name, level in side:
                nodes[name] = f"cside_{copy}_{name}"
                lines.append(f"VC{copy}_{name} cside_{copy}_{name} 0 {vdd * level:g}")
            for other in cell.outputs:
                nodes[other] = f"cout_{copy}_{other}"
                lines.append(f"CC{copy}_{other} cout_{copy}_{other} 0 {loads(cell)[1]:g}p")
            lines.append(f"VCSUP{copy} csup_{copy} 0 {vdd:g}")
            lines.append(f"VCIN{copy} cin_{copy} 0 PWL(0 0 {START_NS}n 0 {START_NS + ramp:.6g}n {vdd:g} "
                         f"{fall_at:.6g}n {vdd:g} {fall_at + ramp:.6g}n 0)")
            lines.append(f"XC{copy} " + " ".join(nodes[port] for port in order) + f" {cell.name}")
            capacitance.append((pin, copy))
    # A three-state output is driven through its swing with the cell off, at each level of the other inputs.
    off = []
    for pin in cell.three_state:
        named, data = controls(cell, pin)
        for k, vector in enumerate(itertools.product((0, 1), repeat=len(data))):
            levels = dict(control_levels(cell, pin, 1)) | dict(zip(data, vector))
            nodes = {"VDD": f"osup_{pin}{k}", "VSS": "vss", pin: f"oout_{pin}{k}"}
            for name, level in levels.items():
                nodes[name] = f"oin_{pin}{k}_{name}"
                lines.append(f"VO{pin}{k}_{name} oin_{pin}{k}_{name} 0 {vdd * level:g}")
            for other in cell.outputs:
                if other != pin:
                    nodes[other] = f"oout_{pin}{k}_{other}"
                    lines.append(f"CO{pin}{k}_{other} oout_{pin}{k}_{other} 0 {loads(cell)[1]:g}p")
            lines.append(f"VOSUP{pin}{k} osup_{pin}{k} 0 {vdd:g}")
            lines.append(f"VOUT{pin}{k} oout_{pin}{k} 0 PWL(0 0 {START_NS}n 0 {START_NS + ramp:.6g}n {vdd:g} "
                         f"{fall_at:.6g}n {vdd:g} {fall_at + ramp:.6g}n 0)")
            lines.append(f"XO{pin}{k} " + " ".join(nodes[port] for port in order) + f" {cell.name}")
            off.append((pin, k))
    lines += [".control", "op"]
    # Leakage counts the power of every source of the state, so a high input's gate current is in it.
    for k, state in enumerate(states):
        terms = [f"{vdd:g} * i(VSUP{k})"] + [f"{vdd:g} * i(VS{k}_{name})" for name, level in zip(cell.inputs, state) if level]
        lines.append(f"let power{k} = -({' + '.join(terms)})")
        lines.append(f"echo \"leak {k} $&power{k}\"")
    if capacitance or off:
        lines.append(f"tran 5p {stop:.6g}n")
        for pin, copy in capacitance:
            lines.append(f"meas tran c{copy}r integ i(VCIN{copy}) from={START_NS - 0.05:.6g}n to={fall_at - 0.05:.6g}n")
            lines.append(f"meas tran c{copy}f integ i(VCIN{copy}) from={fall_at - 0.05:.6g}n to={stop:.6g}n")
            lines.append(f'echo "cap {pin} $&c{copy}r $&c{copy}f"')
        for pin, k in off:
            lines.append(f"meas tran o{pin}{k}r integ i(VOUT{pin}{k}) from={START_NS - 0.05:.6g}n to={fall_at - 0.05:.6g}n")
            lines.append(f"meas tran o{pin}{k}f integ i(VOUT{pin}{k}) from={fall_at - 0.05:.6g}n to={stop:.6g}n")
            lines.append(f'echo "offcap {pin} {k} $&o{pin}{k}r $&o{pin}{k}f"')
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", states


# HOLDING CELLS
def waveform(first, moves, vdd):
    """A source that starts at a level and makes each move (start in ns, ramp in ns, new level) in turn."""
    points, level = [(0, first)], first
    for start, ramp, new in moves:
        if new != level:
            points += [(start, level), (start + ramp, new)]
            level = new
    if len(points) == 1:
        return f"{vdd * first:g}"
    return "PWL(" + " ".join(f"{time:.6g}n {vdd * level:g}" for time, level in points) + ")"


def walk(inputs, path, step):
    """{input: (first level, moves)} for a run of input vectors, one vector every step ns from START_NS."""
    ramp = PREPARE_SLEW_NS * RAMP_PER_SLEW
    return {name: (path[0][k], [(START_NS + m * step, ramp, vector[k]) for m, vector in enumerate(path[1:])])
            for k, name in enumerate(inputs)}


def holding_deck(cell, arc, corner, extracted=EXTRACTED):
    """One transient with a copy of the cell for every grid point. The inputs walk the arc's path to its start,
    then the related input makes its one edge."""
    path, order = netlist(cell, extracted)
    vdd = corner.vdd
    ramps = [slew * RAMP_PER_SLEW for slew in SLEWS_NS]
    step = PREPARE_SLEW_NS * RAMP_PER_SLEW + SETTLE_NS
    vectors = [tuple(level for _, level in vector) for vector in arc.path]
    sources = walk(cell.inputs, vectors, step)
    switch_at = START_NS + (len(vectors) - 1) * step
    stop = switch_at + max(ramps) + SETTLE_NS
    old = dict(arc.path[-1])[arc.related]
    lines = [f"* {arc.tag} at {corner.name}", *header(corner), f".include {path}", "VSS vss 0 0"]
    for name, _ in arc.side:
        lines.append(f"V{name} side_{name} 0 {waveform(*sources[name], vdd)}")
    measures = []
    for i, ramp in enumerate(ramps):
        first, moves = sources[arc.related]
        lines.append(f"VIN{i} in{i} 0 {waveform(first, moves + [(switch_at, ramp, 1 - old)], vdd)}")
        for j, load in enumerate(loads(cell)):
            nodes = {"VDD": f"vdd{i}_{j}", "VSS": "vss", arc.related: f"in{i}", arc.pin: f"out{i}_{j}"}
            nodes.update({name: f"side_{name}" for name, _ in arc.side})
            lines.append(f"VDD{i}_{j} vdd{i}_{j} 0 {vdd:g}")
            lines.append(f"X{i}_{j} " + " ".join(nodes[port] for port in order) + f" {cell.name}")
            lines.append(f"CL{i}_{j} out{i}_{j} 0 {load:g}p")
            measures.append((i, j))
    lines.append(".control")
    lines.append(f"tran 5p {stop:.6g}n")
    source = "fall" if old else "rise"
    after = f"td={switch_at:.6g}n"
    for i, j in measures:
        out, tag = f"v(out{i}_{j})", f"p{i}_{j}"
        lines.append(f"meas tran {tag}in when v(in{i})={DELAY * vdd:.6g} {source}=1 {after}")
        for name, share in (("mid", DELAY), ("low", LOWER), ("high", UPPER)):
            lines.append(f"meas tran {tag}{name} when {out}={share * vdd:.6g} {arc.edge}=1 {after}")
        lines.append(f"meas tran {tag}q integ i(VDD{i}_{j}) from={switch_at:.6g}n to={stop:.6g}n")
        lines.append(f"meas tran {tag}held find {out} at={switch_at:.6g}n")
        lines.append(f"meas tran {tag}end find {out} at={stop - 0.01:.6g}n")
        lines.append(f"meas tran {tag}leak find i(VDD{i}_{j}) at={stop - 0.01:.6g}n")
        values = " ".join(f"$&{tag}{name}" for name in ("in", "mid", "low", "high", "q", "held", "end", "leak"))
        lines.append(f'echo "point {i} {j} {values}"')
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop - switch_at


def tristate_deck(cell, arc, corner, extracted=EXTRACTED):
    """One transient with a copy of the cell for every grid point, in which the related input makes the one edge
    that turns the output on or off.

    An output that is turned on starts at the rail opposite the level it goes to, where a precharge holds it until
    just before the edge. An output that is turned off has a resistor to the opposite rail all through the run, so
    it stands a little off its rail before the edge."""
    path, order = netlist(cell, extracted)
    vdd = corner.vdd
    ramps = [slew * RAMP_PER_SLEW for slew in SLEWS_NS]
    stop = START_NS + max(ramps) + SETTLE_NS
    enabling = arc.timing == "three_state_enable"
    new = 1 if arc.sense == "positive_unate" else 0
    rises = arc.edge == "rise"
    start = 0 if rises else vdd
    lines = [f"* {arc.tag} at {corner.name}", *header(corner), f".include {path}", "VSS vss 0 0"]
    for name, level in arc.side:
        lines.append(f"V{name} side_{name} 0 {vdd * level:g}")
    release = START_NS - RELEASE_NS
    if enabling:
        lines.append(f"VPRE pre 0 PWL(0 {PRECHARGE_SIEMENS:g} {release:.6g}n {PRECHARGE_SIEMENS:g} {release + 0.01:.6g}n 0)")
    else:
        lines.append(f"VPULL pull 0 {vdd - start:g}")
    measures = []
    for i, ramp in enumerate(ramps):
        lines.append(f"VIN{i} in{i} 0 PWL(0 {vdd * (1 - new):g} {START_NS}n {vdd * (1 - new):g} "
                     f"{START_NS + ramp:.6g}n {vdd * new:g})")
        for j, load in enumerate(loads(cell)):
            out = f"out{i}_{j}"
            nodes = {"VDD": f"vdd{i}_{j}", "VSS": "vss", arc.related: f"in{i}", arc.pin: out}
            nodes.update({name: f"side_{name}" for name, _ in arc.side})
            for other in cell.outputs:
                nodes.setdefault(other, f"open{i}_{j}_{other}")
            lines.append(f"VDD{i}_{j} vdd{i}_{j} 0 {vdd:g}")
            lines.append(f"X{i}_{j} " + " ".join(nodes[port] for port in order) + f" {cell.name}")
            lines.append(f"CL{i}_{j} {out} 0 {load:g}p")
            if enabling:
                lines.append(f"BPRE{i}_{j} {out} 0 i=v(pre)*(v({out})-{start:g})")
            else:
                lines.append(f"RPULL{i}_{j} {out} pull {PULL_OHMS:g}")
            measures.append((i, j))
    lines.append(".control")
    lines.append(f"tran 5p {stop:.6g}n")
    after = f"td={START_NS:.6g}n"
    for i, j in measures:
        out, tag = f"v(out{i}_{j})", f"p{i}_{j}"
        lines.append(f"meas tran {tag}in when v(in{i})={DELAY * vdd:.6g} {'rise' if new else 'fall'}=1")
        lines.append(f"meas tran {tag}held find {out} at={START_NS:.6g}n")
        lines.append(f"meas tran {tag}q integ i(VDD{i}_{j}) from={START_NS:.6g}n to={stop:.6g}n")
        lines.append(f"meas tran {tag}leak find i(VDD{i}_{j}) at={stop - 0.01:.6g}n")
        if enabling:
            for name, share in (("mid", DELAY), ("low", LOWER), ("high", UPPER)):
                lines.append(f"meas tran {tag}{name} when {out}={share * vdd:.6g} {arc.edge}=1 {after}")
            lines.append(f"meas tran {tag}end find {out} at={stop - 0.01:.6g}n")
            values = ("in", "mid", "low", "high", "q", "held", "end", "leak")
        else:
            # The pull moves the output the way the disable edge is named: up from 0, down from 1.
            lines.append(f"let {tag}target = {tag}held {'+' if rises else '-'} {DISABLE_CHANGE * vdd:.6g}")
            lines.append(f"meas tran {tag}moved when {out}=$&{tag}target {arc.edge}=1 {after}")
            values = ("in", "moved", "q", "held", "leak")
        lines.append(f'echo "point {i} {j} ' + " ".join(f"$&{tag}{name}" for name in values) + '"')
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop - START_NS


def holding_static_deck(cell, corner, extracted=EXTRACTED):
    """Leakage in every held state that each input vector reaches, and the charge each input draws over a rise
    and a fall that switch the output.

    Each state's operating point starts from its held output level. A merge node that holds its level only as
    charge has no operating point of its own, and read_static leaves such states out."""
    path, order = netlist(cell, extracted)
    vdd = corner.vdd
    pin = cell.outputs[0]
    reached = sorted(held_states(cell).items())
    states = [vector + (held,) for (vector, held), _ in reached]
    lines = [f"* {cell.name} static figures at {corner.name}", *header(corner), f".include {path}", "VSS vss 0 0"]
    for k, state in enumerate(states):
        nodes = {"VDD": f"sup{k}", "VSS": "vss", pin: f"s{k}_{pin}"}
        for name, level in zip(cell.inputs, state):
            nodes[name] = f"s{k}_{name}"
            lines.append(f"VS{k}_{name} s{k}_{name} 0 {vdd * level:g}")
        lines.append(f"VSUP{k} sup{k} 0 {vdd:g}")
        lines.append(f"XS{k} " + " ".join(nodes[port] for port in order) + f" {cell.name}")
        lines.append(f".nodeset v(s{k}_{pin})={vdd * state[-1]:g}")

    # The edge of an arc of each input, so that the output switches with it and its Miller charge is counted
    ramp = CAPACITANCE_SLEW_NS * RAMP_PER_SLEW
    step = max(ramp, PREPARE_SLEW_NS * RAMP_PER_SLEW) + SETTLE_NS
    switches, stop = {}, START_NS
    for name in cell.inputs:
        for old, edge in ((0, "r"), (1, "f")):
            start = next((tuple(tuple(level for _, level in vector) for vector in arc.path) for arc in arcs(cell)
                          if arc.related == name and dict(arc.path[-1])[name] == old),
                         next(run for (vector, _), run in reached if vector[cell.inputs.index(name)] == old))
            sources = walk(cell.inputs, start, step)
            switches[name, edge] = START_NS + (len(start) - 1) * step
            stop = max(stop, switches[name, edge] + step)
            first, moves = sources[name]
            sources[name] = (first, moves + [(switches[name, edge], ramp, 1 - old)])
            nodes = {"VDD": f"csup_{name}{edge}", "VSS": "vss", pin: f"cout_{name}{edge}"}
            for other, (first, moves) in sources.items():
                nodes[other] = f"c{edge}_{name}_{other}"
                source = f"VCIN{name}{edge}" if other == name else f"VC{name}{edge}_{other}"
                lines.append(f"{source} c{edge}_{name}_{other} 0 {waveform(first, moves, vdd)}")
            lines.append(f"CC{name}{edge} cout_{name}{edge} 0 {loads(cell)[1]:g}p")
            lines.append(f"VCSUP{name}{edge} csup_{name}{edge} 0 {vdd:g}")
            lines.append(f"XC{name}{edge} " + " ".join(nodes[port] for port in order) + f" {cell.name}")
    lines += [".control", "op"]
    # Leakage counts the power of every source of the state, so a high input's gate current is in it.
    for k, state in enumerate(states):
        terms = [f"{vdd:g} * i(VSUP{k})"] + [f"{vdd:g} * i(VS{k}_{name})" for name, level in zip(cell.inputs, state) if level]
        lines.append(f"let power{k} = -({' + '.join(terms)})")
        lines.append(f"let level{k} = v(s{k}_{pin})")
        nodes = "".join(f" $&node{k}_{index}" for index in range(len(cell.floating or {})))
        for index, node in enumerate(cell.floating or {}):
            lines.append(f"let node{k}_{index} = v(xs{k}.{node.lower()})")
        lines.append(f"echo \"leak {k} $&power{k} $&level{k}{nodes}\"")
    lines.append(f"tran 5p {stop:.6g}n")
    for name in cell.inputs:
        for edge in "rf":
            lines.append(f"meas tran c{name}{edge} integ i(VCIN{name}{edge}) from={switches[name, edge] - 0.05:.6g}n "
                         f"to={switches[name, edge] + step - 0.05:.6g}n")
        lines.append(f'echo "cap {name} $&c{name}r $&c{name}f"')
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", states

def point(cell, slew, load):
    """The grid indices of a stated slew (ns) and load (pF), which must both be grid points of the cell's tables."""
    slews, cell_loads = list(SLEWS_NS), loads(cell)
    for value, axis, what in ((slew, slews, "slew"), (load, cell_loads, "load")):
        if not axis[0] - 1e-12 <= value <= axis[-1] + 1e-12:
            raise CharacteriseError(f"{cell.name}: {what} {value:g} lies outside the table's {axis[0]:g} to {axis[-1]:g}")
        if not any(abs(value - entry) <= 1e-9 for entry in axis):
            raise CharacteriseError(f"{cell.name}: {what} {value:g} is not a grid point of {axis}")
    return (min(range(len(slews)), key=lambda i: abs(slews[i] - slew)),
            min(range(len(cell_loads)), key=lambda j: abs(cell_loads[j] - load)))


def worst(point):
    """(edge, delay) of the slower output edge at one grid point."""
    return max((("rise", point["rise"][0]), ("fall", point["fall"][0])), key=lambda pair: pair[1])


# RUNS
def run(deck, folder, timeout=600):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    environment = {**os.environ, "OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)}
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout, env=environment, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"ngspice ran past {timeout} s in {folder}") from None
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|error on line|\bfailed\b", result.stdout + result.stderr, re.M | re.I):
        raise CharacteriseError(f"ngspice failed in {folder}, see ngspice.log")
    return result.stdout


def numbers(line, count, where):
    words = line.split()
    if len(words) != count:
        raise CharacteriseError(f"{where}: cannot read {line!r}")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise CharacteriseError(f"{where}: a measurement failed in {line!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise CharacteriseError(f"{where}: a measurement is not finite in {line!r}")
    return values


def read_arc(output, arc, corner, cell, windows):
    """{(i, j): {"rise": (delay, transition, energy), "fall": (...), "leak": current}} in ns, ns, pJ and A.

    The arc of a holding cell, and an enable or disable arc, has only the edge that it makes."""
    if arc.timing != "combinational":
        return read_tristate(output, arc, corner, cell, *windows)
    if arc.edge:
        return read_holding(output, arc, corner, cell, *windows)
    vdd, found = corner.vdd, {}
    rise_window, fall_window = windows
    for line in output.splitlines():
        if not line.startswith("point "):
            continue
        values = numbers(line[6:], 15, arc.tag)
        i, j = int(values[0]), int(values[1])
        leak = values[14]
        load = loads(cell)[j] * 1e-12
        point = {"leak": -leak}
        for k, (edge, window) in enumerate((("r", rise_window), ("f", fall_window))):
            start, middle, low, high, charge, end = values[2 + 6 * k:8 + 6 * k]
            output_rises = (arc.sense == "positive_unate") == (edge == "r")
            settled = end if output_rises else vdd - end
            if abs(settled - vdd) > 0.02 * vdd:
                raise CharacteriseError(f"{arc.tag} at {corner.name}: output did not settle at point {i}, {j}")
            energy = -charge * vdd - (-leak) * vdd * window * 1e-9
            if output_rises:
                energy -= load * vdd * vdd
            key = "rise" if output_rises else "fall"
            point[key] = ((middle - start) * 1e9, abs(high - low) * 1e9, energy * 1e12)
        found[(i, j)] = point
    if len(found) != len(SLEWS_NS) * len(LOADS_PF):
        raise CharacteriseError(f"{arc.tag} at {corner.name}: {len(found)} grid points read, "
                                f"{len(SLEWS_NS) * len(LOADS_PF)} expected")
    return found


def read_holding(output, arc, corner, cell, window):
    vdd, found = corner.vdd, {}
    rises = arc.edge == "rise"
    after = {**dict(arc.side), arc.related: 1 - dict(arc.path[-1])[arc.related]}
    for line in output.splitlines():
        if not line.startswith("point "):
            continue
        i, j, start, middle, low, high, charge, held, end, leak = numbers(line[6:], 10, arc.tag)
        i, j = int(i), int(j)
        if abs(held - (0 if rises else vdd)) > 0.02 * vdd:
            raise CharacteriseError(f"{arc.tag} at {corner.name}: {arc.pin} was not at its held level when "
                                    f"{arc.related} switched at point {i}, {j}")
        off_rail = abs(end - (vdd if rises else 0)) > 0.02 * vdd
        # A node that floats after the edge can leave a configuration's output past VDD/2 but off its rail, which the
        # point records. Our own cells and a configuration with every node driven must reach the rail.
        if off_rail and (not floats(cell, after) or (end > vdd / 2) != rises):
            raise CharacteriseError(f"{arc.tag} at {corner.name}: output did not settle at point {i}, {j}")
        energy = -charge * vdd - (-leak) * vdd * window * 1e-9
        if rises:
            energy -= loads(cell)[j] * 1e-12 * vdd * vdd
        found[(i, j)] = {"leak": -leak, arc.edge: ((middle - start) * 1e9, abs(high - low) * 1e9, energy * 1e12)}
        if off_rail:
            found[(i, j)]["off_rail_v"] = end
    if len(found) != len(SLEWS_NS) * len(LOADS_PF):
        raise CharacteriseError(f"{arc.tag} at {corner.name}: {len(found)} grid points read, "
                                f"{len(SLEWS_NS) * len(LOADS_PF)} expected")
    return found


def read_tristate(output, arc, corner, cell, window):
    """The points of an enable or a disable arc. A disable arc's transition is its delay, or zero where the delay is
    negative, as doc/einvn.md explains."""
    vdd, found = corner.vdd, {}
    rises = arc.edge == "rise"
    start = 0 if rises else vdd
    enabling = arc.timing == "three_state_enable"
    for line in output.splitlines():
        if not line.startswith("point "):
            continue
        if enabling:
            i, j, begin, middle, low, high, charge, held, end, leak = numbers(line[6:], 10, arc.tag)
        else:
            i, j, begin, middle, charge, held, leak = numbers(line[6:], 7, arc.tag)
        i, j = int(i), int(j)
        where = f"{arc.tag} at {corner.name}, point {i}, {j}"
        if enabling and abs(held - start) > 0.02 * vdd:
            raise CharacteriseError(f"{where}: {arc.pin} was not at the opposite rail when {arc.related} switched")
        if not enabling and abs(held - start) > PULLED_LEVEL * vdd:
            raise CharacteriseError(f"{where}: {arc.pin} stood {abs(held - start) / vdd:.0%} of VDD off its rail against "
                                    f"the pull when {arc.related} switched")
        if enabling and abs(end - (vdd - start)) > 0.02 * vdd:
            raise CharacteriseError(f"{where}: output did not settle")
        energy = -charge * vdd - (-leak) * vdd * window * 1e-9
        delay = (middle - begin) * 1e9
        if enabling:
            if rises:
                energy -= loads(cell)[j] * 1e-12 * vdd * vdd
            point = (delay, abs(high - low) * 1e9, energy * 1e12)
        else:
            point = (delay, max(delay, 0.0), energy * 1e12)
        found[(i, j)] = {"leak": -leak, arc.edge: point}
    if len(found) != len(SLEWS_NS) * len(LOADS_PF):
        raise CharacteriseError(f"{arc.tag} at {corner.name}: {len(found)} grid points read, "
                                f"{len(SLEWS_NS) * len(LOADS_PF)} expected")
    return found


def read_static(output, cell, corner, states):
    """Leakage in pW of each state and the rise and fall capacitance in pF of each input and, with the cell off,
    of each three-state output.

    A holding cell's state ends with its held level. Its leakage is kept where the operating point shows that
    level, and at a vector that can hold either level, shows the other level in the other state too. A configuration's
    state is kept where the operating point shows its level and each node that floats there at a rail, is left out
    where a node floats and the point does not, and fails where no node floats and the point loses the level."""
    leakage, inputs, levels, off = {}, {}, {}, {}
    holding = cell.kind == "holding"
    for line in output.splitlines():
        if line.startswith("leak "):
            k, current, *level = numbers(line[5:], 3 + len(cell.floating or {}) if holding else 2, cell.name)
            if current < 0:
                raise CharacteriseError(f"{cell.name} at {corner.name}: the sources of state {int(k)} take in power")
            leakage[states[int(k)]] = current * 1e12  # pW
            levels[states[int(k)]] = level
        elif line.startswith("cap "):
            words = line.split()
            rise, fall = numbers(" ".join(words[2:]), 2, cell.name)
            inputs.setdefault(words[1], []).append((abs(rise) / corner.vdd * 1e12, abs(fall) / corner.vdd * 1e12))  # pF
        elif line.startswith("offcap "):
            words = line.split()
            rise, fall = numbers(" ".join(words[3:]), 2, cell.name)
            off.setdefault(words[1], {})[words[2]] = (abs(rise) / corner.vdd * 1e12, abs(fall) / corner.vdd * 1e12)
    capacitance = {pin: mean(measured) for pin, measured in inputs.items()}
    for pin in cell.three_state:
        vectors = off.get(pin, {})
        if len(vectors) != 2 ** len(controls(cell, pin)[1]):
            raise CharacteriseError(f"{cell.name} at {corner.name}: {len(vectors)} off capacitances of {pin} read, "
                                    f"{2 ** len(controls(cell, pin)[1])} expected")
        capacitance[pin] = mean(list(vectors.values()))
    if len(leakage) != len(states) or set(capacitance) != set(cell.inputs) | set(cell.three_state) or \
            set(off) - set(cell.three_state):
        raise CharacteriseError(f"{cell.name} at {corner.name}: static figures missing from the ngspice output")
    if holding and cell.floating is not None:
        # A node that floats holds its level as charge or in a bus holder, which an operating point need not show.
        # Where no node floats, the state holds in a loop, whose operating point must show it.
        for state in states:
            vector = dict(zip(cell.inputs, state))
            nodes = [level for node, level in zip(cell.floating, levels[state][1:]) if node in floats(cell, vector)]
            if all(min(abs(level), abs(corner.vdd - level)) <= 0.02 * corner.vdd for level in nodes) and \
                    abs(levels[state][0] - state[-1] * corner.vdd) <= 0.02 * corner.vdd:
                continue
            if not nodes:
                raise CharacteriseError(f"{cell.name} at {corner.name}: the operating point loses the level "
                                        f"{cell.outputs[0]}={state[-1]} at {vector_text(vector)}, where no node floats")
            del leakage[state]
    elif holding:
        shown = {state: abs(levels[state][0] - state[-1] * corner.vdd) <= 0.02 * corner.vdd for state in states}
        for state in states:
            twin = state[:-1] + (1 - state[-1],)
            if not shown[state] and twin not in shown:
                raise CharacteriseError(f"{cell.name} at {corner.name}: the operating point loses the level that "
                                        f"{vector_text(dict(zip(cell.inputs, state)))} sets")
            if not (shown[state] and shown.get(twin, True)):
                del leakage[state]
    return leakage, capacitance


def mean(measured):
    """(rise, fall), each the mean of the copies measured, which are the levels of the data inputs of a three-state
    cell's control or of its output with the cell off."""
    return tuple(sum(values) / len(values) for values in zip(*measured))


def job(task):
    kind, cell, corner, arc, extracted, runs = task
    folder = pathlib.Path(runs) / corner.name / (arc.tag if arc else f"{cell.name}_static")
    if kind == "arc":
        deck, *windows = arc_deck(cell, arc, corner, extracted)
        return task, read_arc(run(deck, folder), arc, corner, cell, windows)
    deck, states = static_deck(cell, corner, extracted)
    return task, read_static(run(deck, folder), cell, corner, states)


# POOL
# The prctl option that has the kernel signal a process when the thread that forked it ends.
PR_SET_PDEATHSIG = 1


def processes():
    """{pid: (parent pid, state)} of every process that /proc lists."""
    found = {}
    for entry in pathlib.Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            text = (entry / "stat").read_text()
        except OSError:
            continue
        # The command name stands in parentheses and may hold spaces, so the fields are read after its last one.
        fields = text.rpartition(")")[2].split()
        found[int(entry.name)] = (int(fields[1]), fields[0])
    return found


def below(table, pid):
    """The processes under pid in a table of processes: its children, theirs, and so on."""
    found, parents = set(), {pid}
    while parents:
        parents = {child for child, (parent, _) in table.items() if parent in parents} - found
        found |= parents
    return found


def send(pid, number):
    try:
        os.kill(pid, number)
    except ProcessLookupError:
        pass


def stop_descendants():
    """Kills every process under this one: the pool's workers and the ngspice runs that they started.

    Each is paused first, and the list is read again until every one has stopped and no new one has appeared, so that
    no worker starts an ngspice run between the list and the kill."""
    paused = set()
    deadline = time.monotonic() + 5
    while time.monotonic() < deadline:
        table = processes()
        found = below(table, os.getpid()) - paused
        running = [pid for pid in paused if pid in table and table[pid][1] not in "tTZX"]
        if not found and not running:
            break
        for pid in found:
            send(pid, signal.SIGSTOP)
        paused |= found
        time.sleep(0.005)
    for pid in paused:
        send(pid, signal.SIGKILL)


def end_worker(number, frame):
    stop_descendants()
    os._exit(128 + number)


def start_worker(parent):
    """A worker ends with the process that forked it, and takes its ngspice runs with it.

    That process may be killed with no chance to stop the pool, so the kernel signals each worker then."""
    signal.signal(signal.SIGTERM, end_worker)
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_PDEATHSIG, signal.SIGTERM, 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl cannot set the death signal of a worker")
    # The parent may have ended before the death signal was set.
    if os.getppid() != parent:
        end_worker(signal.SIGTERM, None)


def map_jobs(work, tasks, workers):
    """The value of each task in order, from a pool whose workers end with this process."""
    # Workers are forked, so that each one is a child of the thread that asks for its death signal.
    with ProcessPoolExecutor(max_workers=workers, mp_context=multiprocessing.get_context("fork"),
                             initializer=start_worker, initargs=(os.getpid(),)) as pool:
        yield from pool.map(work, tasks)


def characterise(names, corner_names=None, extracted=EXTRACTED, runs=RUNS, workers=None, cells=None):
    """{corner: {cell: {"arcs": [(arc, points)], "leakage": ..., "capacitance": ...}}}.

    cells gives descriptions made elsewhere (the kit's cells), in place of the names of our own."""
    chosen = choose(corner_names)
    cells = cells or {name: describe(name) for name in names}
    tasks = []
    for corner in chosen:
        for cell in cells.values():
            if cell.kind in ("tap", "fill"):
                continue
            netlist(cell, extracted)
            tasks.append(("static", cell, corner, None, str(extracted), str(runs)))
            tasks += [("arc", cell, corner, arc, str(extracted), str(runs)) for arc in arcs(cell)]
    results = {corner.name: {name: {"arcs": [], "leakage": {}, "capacitance": {}} for name in cells} for corner in chosen}
    workers = workers or len(os.sched_getaffinity(0))
    for (kind, cell, corner, arc, *_), value in map_jobs(job, tasks, workers):
        entry = results[corner.name][cell.name]
        if kind == "arc":
            entry["arcs"].append((arc, value))
        else:
            entry["leakage"], entry["capacitance"] = value
    return results, cells, {corner.name: corner for corner in chosen}, len(tasks)
