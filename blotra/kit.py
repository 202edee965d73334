import argparse
import dataclasses
import itertools
import json
import os
import pathlib
import re
import sys

import sympy
from lark.exceptions import LarkError
from liberty.boolean_functions import parse_boolean_function
from liberty.parser import LibertyParser, LibertyParserError

from blotra import characterise as char, lef, liberty

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "lib" / "kit.json"
KIT = pathlib.Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell"
KIT_CIRCUIT = KIT / "cdl" / "sg13g2_stdcell.cdl"
KIT_LEF = KIT / "lef" / "sg13g2_stdcell.lef"
KIT_LIBERTY = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CORNER = "tt"
RAILS = {"VDD": sympy.true, "VSS": sympy.false}
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}


@dataclasses.dataclass(frozen=True)
class Pin:
    direction: str              # INPUT, OUTPUT or INOUT, as in lef.ports
    function: object = None     # sympy expression of the cell's inputs
    three_state: object = None  # condition under which the output is off


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise char.CharacteriseError("PDK_ROOT is not set")
    path = pathlib.Path(root) / relative
    if not path.is_file():
        raise char.CharacteriseError(f"no kit file {path}")
    return path


def lef_area(text, name):
    found = re.search(rf"^MACRO {re.escape(name)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S | re.M)
    if not found:
        raise char.CharacteriseError(f"the kit's LEF has no MACRO {name} with a SIZE")
    return float(found.group(1)) * float(found.group(2))


# KIT LIBERTY
def read_liberty(path, names):
    """{cell: {pin: Pin}} of the named cells, parsed with liberty-parser.

    Only each pin's direction, function and three_state are read. The kit's figures never are."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise char.CharacteriseError(f"{path}: cannot read the kit's Liberty ({error.strerror})") from None
    wanted = list(names)
    parser = LibertyParser()
    parser.set_cell_name_filter(lambda name: name in wanted)
    try:
        library = parser.parse_liberty(text)
    except LibertyParserError as error:
        raise char.CharacteriseError(f"{path}: liberty-parser cannot read it ({error})") from None
    found = {}
    for group in library.get_groups("cell"):
        name = plain(group.args[0]) if group.args else None
        if name in wanted:
            found[name] = group
    missing = [name for name in wanted if name not in found]
    if missing:
        raise char.CharacteriseError(f"{', '.join(missing)}: no such cell in the kit's Liberty {path.name}")
    return {name: pins(found[name], f"{path.name}: {name}") for name in wanted}


def plain(value):
    return str(getattr(value, "value", value))


def attribute(group, key, where):
    values = group.get_attributes(key)
    if len(values) > 1:
        raise char.CharacteriseError(f"{where} gives {key} {len(values)} times")
    return plain(values[0]) if values else None


def pins(cell, where):
    """{pin: Pin} of one Liberty cell group. Each output needs a function of the cell's inputs."""
    found = {}
    for group in cell.get_groups("pin"):
        for argument in group.args:
            pin = plain(argument)
            direction = attribute(group, "direction", f"{where} pin {pin}")
            if direction not in DIRECTIONS:
                raise char.CharacteriseError(f"{where} pin {pin}: direction {direction!r} is not input, output or inout")
            found[pin] = (DIRECTIONS[direction], attribute(group, "function", f"{where} pin {pin}"),
                          attribute(group, "three_state", f"{where} pin {pin}"))
    inputs = {pin for pin, (direction, _, _) in found.items() if direction == "INPUT"}
    read = {}
    for pin, (direction, function, three_state) in found.items():
        if direction == "OUTPUT" and function is None:
            raise char.CharacteriseError(f"{where}: output {pin} has no function")
        read[pin] = Pin(direction, expression(function, inputs, f"{where} {pin} function"),
                        expression(three_state, inputs, f"{where} {pin} three_state"))
    return read


def expression(source, inputs, where):
    if source is None:
        return None
    try:
        parsed = parse_boolean_function(source)
    except LarkError:
        raise char.CharacteriseError(f"{where} {source!r} cannot be read") from None
    others = sorted(str(symbol.name) for symbol in parsed.free_symbols if symbol.name not in inputs)
    if others:
        raise char.CharacteriseError(f"{where} {source!r} names {', '.join(others)}, "
                                     + ("which is not an input" if len(others) == 1 else "which are not inputs"))
    return parsed


def text(expression, inner=False):
    """A sympy expression in the notation of cell.toml, ! & | ^ with parentheses."""
    if expression is sympy.true or expression is sympy.false:
        return "1" if expression is sympy.true else "0"
    if isinstance(expression, sympy.Symbol):
        return str(expression.name)
    if isinstance(expression, sympy.Not):
        return "!" + text(expression.args[0], True)
    if isinstance(expression, sympy.Xor):
        # Join in pairs, because characterise.evaluate reads a chain of ^ as Python's chained comparison.
        joined = text(expression.args[0], True)
        for term in expression.args[1:]:
            joined = f"({joined} ^ {text(term, True)})"
        return joined if inner else joined[1:-1]
    for kind, operator in ((sympy.And, " & "), (sympy.Or, " | ")):
        if isinstance(expression, kind):
            joined = operator.join(text(term, True) for term in expression.args)
            return f"({joined})" if inner else joined
    raise char.CharacteriseError(f"cannot write {expression} in the notation of cell.toml")


def check_pins(name, read, signals):
    """The Liberty's pins of a kit cell must be the signal ports of its circuit, with the same directions."""
    if {pin: entry.direction for pin, entry in read.items()} != dict(signals):
        raise char.CharacteriseError(f"{name}: the kit's Liberty gives pins "
                                     f"{sorted((pin, entry.direction) for pin, entry in read.items())}, "
                                     f"its circuit {sorted(signals)}")


# KIT CELLS
def describe(name, beside, circuit, read):
    """A kit cell as the characteriser sees it: ports and devices from the kit's circuit, and the function and
    three-state condition of each output from the kit's Liberty.

    A kit cell stands beside one of ours only where its pins are pins of ours, so that its arcs match ours."""
    try:
        ports = lef.ports(circuit, name)
    except lef.LefError:
        raise char.CharacteriseError(f"{name}: no such cell in the kit's circuit file {circuit.name}") from None
    signals = [(port, direction) for port, direction in ports if port not in RAILS]
    inputs = [port for port, direction in signals if direction == "INPUT"]
    outputs = [port for port, direction in signals if direction == "OUTPUT"]
    if not set(inputs) <= set(beside.inputs) or not set(outputs) <= set(beside.outputs):
        raise char.CharacteriseError(f"{name}: pins {inputs + outputs} are not pins of {beside.name}, "
                                     f"so it cannot stand beside it")
    check_pins(name, read, signals)
    functions = {pin: text(read[pin].function) for pin in outputs}
    three_state = {pin: text(read[pin].three_state) for pin in outputs if read[pin].three_state is not None}
    return char.Cell(name, inputs, outputs, functions, beside.drive, "tristate" if three_state else beside.kind,
                     [port for port, _ in ports], f"kit cell beside {beside.name}", [],
                     char.count_fingers(circuit, name), three_state)


# CONFIGURATIONS
def read_configuration(path, name, circuit):
    """([(port, direction)], [(instance, kit cell, {kit port: net})]) of a configuration's circuit, a .SUBCKT
    that holds only instances of kit cells, each connected in the port order of the kit's circuit file."""
    path = pathlib.Path(path)
    try:
        ports = lef.ports(path, name)
    except lef.LefError as error:
        raise char.CharacteriseError(str(error)) from None
    body = re.search(rf"^\.SUBCKT\s+{re.escape(name)}\b[^\n]*\n(.*?)^\.ENDS", path.read_text(), re.M | re.S | re.I)
    if not body:
        raise char.CharacteriseError(f"{path}: no complete .SUBCKT {name}")
    instances, seen = [], set()
    for line in body.group(1).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] not in "Xx" or len(words) < 3 or any("=" in word for word in words):
            raise char.CharacteriseError(f"{path}: {name} may hold only instances of kit cells, not {line.strip()!r}")
        instance, nets, cell = words[0], words[1:-1], words[-1]
        if instance.lower() in seen:
            raise char.CharacteriseError(f"{path}: two instances are named {instance}")
        seen.add(instance.lower())
        try:
            kit_ports = [port for port, _ in lef.ports(circuit, cell)]
        except lef.LefError:
            raise char.CharacteriseError(f"{path}: {instance} is of {cell}, no cell of the kit's circuit file "
                                         f"{circuit.name}") from None
        if len(nets) != len(kit_ports):
            raise char.CharacteriseError(f"{path}: {instance} connects {len(nets)} nets to the {len(kit_ports)} ports "
                                         f"of {cell}")
        instances.append((instance, cell, dict(zip(kit_ports, nets))))
    if not instances:
        raise char.CharacteriseError(f"{path}: {name} holds no kit cell")
    return ports, instances


def configuration_circuit(cell, entry, folders=ROOT / "cells"):
    """The circuit file of a configuration that a cell's kit_configuration entry names: in the cell's own folder, or in
    the folder that the entry names."""
    return pathlib.Path(folders) / entry.get("folder", cell) / f"{entry['name']}.cdl"


def drivers(net, instances, library):
    """[(instance, {kit port: net}, Pin)] of each kit output on a net that has a function."""
    return [(instance, connections, library[cell][port]) for instance, cell, connections in instances
            for port, wired in connections.items() if wired == net and port in library[cell]
            and library[cell][port].function is not None]


def resolve(name, net, instances, library, inputs, through=()):
    """The function of a net of a configuration in the configuration's inputs, through the kit outputs that drive it.

    Only a rail, an input or a net with one kit output that is always on can be resolved, and a loop cannot."""
    if net in RAILS:
        return RAILS[net]
    if net in inputs:
        return sympy.Symbol(net)
    if net in through:
        raise char.CharacteriseError(f"{name}: {net} lies on a loop of {', '.join(through)}")
    found = drivers(net, instances, library)
    if len(found) != 1 or found[0][2].three_state is not None:
        raise char.CharacteriseError(f"{name}: {net} is not driven by one kit output that is always on, so its "
                                     "function cannot be read")
    _, connections, pin = found[0]
    return pin.function.xreplace({symbol: resolve(name, connections[symbol.name], instances, library, inputs,
                                                  (*through, net))
                                  for symbol in pin.function.free_symbols})


def configuration_cell(name, beside, ports, instances, library, circuit):
    """A configuration as the characteriser sees it before its walk: its ports, its devices, and each inner node that
    only three-state kit outputs drive, with the condition under which all of them are off, read from the kit's
    Liberty. measured sets its function and kind."""
    signals = [(port, direction) for port, direction in ports if port not in RAILS]
    inputs = [port for port, direction in signals if direction == "INPUT"]
    outputs = [port for port, direction in signals if direction == "OUTPUT"]
    for instance, cell, connections in instances:
        check_pins(cell, library[cell], [(port, direction) for port, direction in lef.ports(circuit, cell)
                                         if port not in RAILS])
        for port in RAILS:
            if connections.get(port, port) != port:
                raise char.CharacteriseError(f"{name}: {port} of {instance} is on {connections[port]}")
    for output in outputs:
        found = drivers(output, instances, library)
        if len(found) != 1:
            raise char.CharacteriseError(f"{name}: {len(found)} kit outputs drive {output}, which needs one")
    nets = dict.fromkeys(net for _, _, connections in instances for net in connections.values()
                         if net not in RAILS and net not in inputs)
    floating = {}
    for net in nets:
        found = drivers(net, instances, library)
        if not found or any(pin.three_state is None for _, _, pin in found):
            continue
        conditions = []
        for _, connections, pin in found:
            levels = {symbol: resolve(name, connections[symbol.name], instances, library, inputs)
                      for symbol in pin.three_state.free_symbols}
            conditions.append(pin.three_state.xreplace(levels))
        off = sympy.And(*conditions)
        if sympy.satisfiable(off):
            floating[net] = text(off)
    drives = {cell.drive for cell in beside}
    if len(drives) != 1:
        raise char.CharacteriseError(f"{name}: the cells beside it, {', '.join(cell.name for cell in beside)}, "
                                     f"have the drives {sorted(drives)}, not one")
    fingers = sum(char.count_fingers(circuit, cell) for _, cell, _ in instances)
    return char.Cell(name, inputs, outputs, {}, drives.pop(), "holding", [port for port, _ in ports],
                     f"kit configuration beside {' and '.join(cell.name for cell in beside)}", [], fingers, {},
                     floating=floating)


def flatten(name, ports, instances, extracted):
    """One flat subcircuit of a configuration from its kit cells' extracted netlists.

    Every device and capacitor line is kept. Its element name and each inner net take the instance's name as a
    suffix, and each port of a kit cell becomes the wrapper's net on it."""
    outer = {port.lower() for port, _ in ports} | {net.lower() for _, _, nets in instances for net in nets.values()}
    cells = list(dict.fromkeys(cell for _, cell, _ in instances))
    lines = [f"* {name}, flattened by blotra.kit from the extracted netlists of {' and '.join(cells)}",
             f".subckt {name} {' '.join(port for port, _ in ports)}"]
    for instance, cell, connections in instances:
        path = pathlib.Path(extracted) / f"{cell}.spice"
        try:
            source = path.read_text()
        except OSError:
            raise char.CharacteriseError(f"no extracted netlist {path} of {cell}, which {name} holds; "
                                         f"run signoff extract first") from None
        match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]+)$", source, re.M | re.I)
        end = re.search(r"^\.ends", source[match.end():], re.M | re.I) if match else None
        if not end:
            raise char.CharacteriseError(f"{path}: no complete .subckt {cell}")
        order = match.group(1).split()
        if sorted(order) != sorted(connections):
            raise char.CharacteriseError(f"{path}: ports {order} differ from the circuit's {list(connections)}")
        nets = {port.lower(): connections[port] for port in order}

        def rename(net):
            if net.lower() in nets:
                return nets[net.lower()]
            inner = f"{net}_{instance}"
            if inner.lower() in outer:
                raise char.CharacteriseError(f"{name}: the inner net {net} of {instance} would take the name {inner} "
                                             f"of a net of the wrapper")
            return inner

        for line in source[match.end():match.end() + end.start()].splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0][0] in "Xx":
                model = next((k for k, word in enumerate(words) if "=" in word), len(words)) - 1
                terminals = range(1, model)
            elif words[0][0] in "CcRr" and len(words) >= 4:
                terminals = range(1, 3)
            else:
                raise char.CharacteriseError(f"{path}: cannot read the line {line.strip()!r}")
            if not terminals:
                raise char.CharacteriseError(f"{path}: {words[0]} connects no net")
            lines.append(" ".join([f"{words[0]}_{instance}"]
                                  + [rename(word) if k in terminals else word for k, word in enumerate(words[1:], 1)]))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# NEXT STATE
# The walk reads the output this long before each move, and counts a level only within this share of VDD of a rail.
READ_BEFORE_NS = 0.01
RAIL_SHARE = 0.1


def step_ns():
    """How long the walk holds each input vector: one edge at the slew that prepares a holding arc, and its settling."""
    return char.PREPARE_SLEW_NS * char.RAMP_PER_SLEW + char.SETTLE_NS


def walk_deck(cell, paths, corner, extracted):
    """(deck, times): one transient with a copy of the configuration for each run of input vectors, loaded as the
    datasheets load it, and the times at which the output is read, one for each vector of the longest run."""
    path, order = char.netlist(cell, extracted)
    vdd, step = corner.vdd, step_ns()
    longest = max(len(run) for run in paths)
    times = [char.START_NS + m * step - READ_BEFORE_NS for m in range(longest)]
    lines = [f"* next-state walk of {cell.name} at {corner.name}", *char.header(corner), f".include {path}",
             f"VDD vdd 0 {vdd:g}", "VSS vss 0 0"]
    for copy, run in enumerate(paths):
        sources = char.walk(cell.inputs, run, step)
        nodes = {"VDD": "vdd", "VSS": "vss", cell.outputs[0]: f"out{copy}"}
        for name, (first, moves) in sources.items():
            nodes[name] = f"in{copy}_{name}"
            lines.append(f"V{copy}_{name} in{copy}_{name} 0 {char.waveform(first, moves, vdd)}")
        lines.append(f"X{copy} " + " ".join(nodes[port] for port in order) + f" {cell.name}")
        lines.append(f"CL{copy} out{copy} 0 {char.loads(cell)[1]:g}p")
    lines += [".control", f"tran 5p {times[longest - 1] + READ_BEFORE_NS:.6g}n"]
    for copy, run in enumerate(paths):
        for m in range(len(run)):
            lines.append(f"meas tran w{copy}_{m} find v(out{copy}) at={times[m]:.6g}n")
            lines.append(f'echo "walk {copy} {m} $&w{copy}_{m}"')
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", times


def read_walk(output, cell, paths, vdd):
    """[[level after each vector] of each run], each level 0 or 1 from the output's voltage."""
    found = {}
    for line in output.splitlines():
        if not line.startswith("walk "):
            continue
        copy, m, value = char.numbers(line[5:], 3, f"{cell.name} walk")
        copy, m = int(copy), int(m)
        if not (0 <= copy < len(paths) and 0 <= m < len(paths[copy])) or (copy, m) in found:
            raise char.CharacteriseError(f"{cell.name} walk: cannot place {line.strip()!r}")
        found[copy, m] = value
    levels = []
    for copy, run in enumerate(paths):
        read = []
        for m, vector in enumerate(run):
            if (copy, m) not in found:
                raise char.CharacteriseError(f"{cell.name} walk: no level of {cell.outputs[0]} after "
                                             f"{char.vector_text(dict(zip(cell.inputs, vector)))} of run {copy}")
            value = found[copy, m]
            level = int(value > vdd / 2)
            if abs(value - level * vdd) > RAIL_SHARE * vdd:
                raise char.CharacteriseError(
                    f"{cell.name} walk: {cell.outputs[0]} stands at {value:.3f} V after "
                    f"{' then '.join(char.vector_text(dict(zip(cell.inputs, step))) for step in run[:m + 1])}")
            read.append(level)
        levels.append(read)
    return levels


def moved(vector, k):
    return vector[:k] + (1 - vector[k],) + vector[k + 1:]


def next_state_walk(cell, extracted, runs, corner):
    """{(state, input index): level after}: the configuration's output after every input move from every state that
    it reaches.

    A state is an input vector and the output's level. The walk starts at each vector at which no node floats, from
    the operating point, and then moves each input in turn from each state that the last round reached, until no
    new state turns up. Each run repeats the whole walk to its state, and must read the same levels on the way."""
    def simulate(paths, name):
        deck, _ = walk_deck(cell, paths, corner, extracted)
        return read_walk(char.run(deck, pathlib.Path(runs) / name), cell, paths, corner.vdd)

    starts = [vector for vector in itertools.product((0, 1), repeat=len(cell.inputs))
              if not char.floats(cell, dict(zip(cell.inputs, vector)))]
    if not starts:
        raise char.CharacteriseError(f"{cell.name}: a node floats at every input vector, so no walk can start")
    reached, levels = {}, {}
    for vector, (level,) in zip(starts, simulate([(vector,) for vector in starts], "start")):
        reached[(vector, level)] = (vector,)
        levels[(vector,)] = [level]
    transitions, frontier, rounds = {}, list(reached), 0
    while frontier:
        rounds += 1
        moves = [(state, k) for state in frontier for k in range(len(cell.inputs))]
        paths = [reached[state] + (moved(state[0], k),) for state, k in moves]
        frontier = []
        for (state, k), run, found in zip(moves, paths, simulate(paths, f"round{rounds}")):
            if found[:-1] != levels[run[:-1]]:
                raise char.CharacteriseError(f"{cell.name} walk: a second walk to {state_text(cell, state)} read "
                                             f"{found[:-1]}, the first {levels[run[:-1]]}")
            transitions[(state, k)] = found[-1]
            after = (run[-1], found[-1])
            if after not in reached:
                reached[after], levels[run] = run, found
                frontier.append(after)
    return transitions


def state_text(cell, state):
    vector, level = state
    return f"{char.vector_text(dict(zip(cell.inputs, vector)))} {cell.outputs[0]}={level}"


def next_state(cell, transitions):
    """{(input vector, held level): level after}, from the walk's transitions into each vector.

    The next state must be a function of the new inputs and the level held, so two moves into one vector from one
    level that end at different levels fail."""
    table, origins = {}, {}
    for ((vector, held), k), after in sorted(transitions.items()):
        key = (moved(vector, k), held)
        if key in table and table[key] != after:
            raise char.CharacteriseError(
                f"{cell.name}: moving {cell.inputs[k]} from {state_text(cell, (vector, held))} ends at "
                f"{cell.outputs[0]}={after}, moving {origins[key]} ends at {cell.outputs[0]}={table[key]}, so its next "
                "state is no function of its inputs and the level held")
        table[key] = after
        origins.setdefault(key, f"{cell.inputs[k]} from {state_text(cell, (vector, held))}")
    return table


def function_text(cell, table):
    """The next state in the notation of cell.toml, in the inputs and IQ. A vector and level that no move reaches
    may take either value."""
    names = [*cell.inputs, char.STATE]
    symbols = [sympy.Symbol(name) for name in names]
    everything = [(vector, held) for vector in itertools.product((0, 1), repeat=len(cell.inputs)) for held in (0, 1)]
    ones = [[*vector, held] for (vector, held), after in table.items() if after]
    free = [[*vector, held] for vector, held in everything if (vector, held) not in table]
    return text(sympy.SOPform(symbols, ones, free))


def measured(cell, extracted, runs, corner):
    """(the configuration with its measured next state, its record): the walk's transitions, the function that
    they give, and the states that the function reaches, which must be those that the walk reached by moves."""
    transitions = next_state_walk(cell, extracted, runs, corner)
    function = function_text(cell, next_state(cell, transitions))
    holding = char.STATE in re.findall(r"[A-Za-z_]\w*", function) or bool(cell.floating)
    found = dataclasses.replace(cell, functions={cell.outputs[0]: function}, kind="holding" if holding else "logic")
    entered = {(moved(vector, k), after) for ((vector, _), k), after in transitions.items()}
    if holding:
        held = set(char.held_states(found))
        if held != entered:
            raise char.CharacteriseError(
                f"{cell.name}: its next state {function} reaches {sorted(state_text(cell, state) for state in held)}, "
                f"and the walk reached {sorted(state_text(cell, state) for state in entered)}")
    record = {"walk": [{"from": state_text(cell, state), "moved": cell.inputs[k], "to": after}
                       for (state, k), after in sorted(transitions.items())],
              "held": [state_text(cell, state) for state in sorted(entered)]}
    return found, record


# MEASURE
def configurations(ours, circuit, folders=ROOT / "cells"):
    """{configuration: ([our cells beside it], ports, instances)} of every configuration that our cells name.

    A configuration that two cells name is one configuration, with one circuit."""
    found, paths = {}, {}
    for name, cell in ours.items():
        for entry in cell.kit_configurations:
            path = configuration_circuit(name, entry, folders)
            configuration = entry["name"]
            if configuration in found:
                if paths[configuration] != path:
                    raise char.CharacteriseError(f"{configuration}: {found[configuration][0][0]} finds its circuit in "
                                                 f"{paths[configuration]}, {name} in {path}")
                found[configuration][0].append(name)
                continue
            paths[configuration] = path
            found[configuration] = ([name], *read_configuration(path, configuration, circuit))
    return found


def measure(names, extracted=char.EXTRACTED, runs=char.RUNS, folders=ROOT / "cells", workers=None):
    """{kit cell or configuration: {"beside": our cell, or our cells for a configuration, "area_um2": ..., and the
    characteriser's figures at tt}}. A configuration also gives its cells, kind, floating nodes and its walk."""
    circuit = kit_file(KIT_CIRCUIT)
    lef_text = kit_file(KIT_LEF).read_text()
    ours = {name: char.describe(name, folders) for name in names}
    wrappers = configurations(ours, circuit, folders)
    wanted = list(dict.fromkeys([kit_name for cell in ours.values() for kit_name in cell.kit]
                                + [cell for _, _, instances in wrappers.values() for _, cell, _ in instances]))
    if not wanted:
        raise char.CharacteriseError(f"no kit cell stands beside {', '.join(names)}")
    library = read_liberty(kit_file(KIT_LIBERTY), wanted)
    corner = char.corners()[CORNER]

    cells, configured, entries = {}, {}, {}
    for name, cell in ours.items():
        for kit_name in cell.kit:
            cells[kit_name] = describe(kit_name, cell, circuit, library[kit_name])
            entries[kit_name] = {"beside": name, "area_um2": round(lef_area(lef_text, kit_name), 4)}
    flat = pathlib.Path(runs) / "kit" / "configurations"
    flat.mkdir(parents=True, exist_ok=True)
    for configuration, (beside, ports, instances) in wrappers.items():
        cell = configuration_cell(configuration, [ours[name] for name in beside], ports, instances, library, circuit)
        (flat / f"{configuration}.spice").write_text(flatten(configuration, ports, instances, extracted))
        cell, record = measured(cell, flat, pathlib.Path(runs) / "kit" / "walk" / configuration, corner)
        configured[configuration] = cell
        entries[configuration] = {"beside": beside, "cells": [cell for _, cell, _ in instances],
                                  "area_um2": round(sum(lef_area(lef_text, cell) for _, cell, _ in instances), 4),
                                  "kind": cell.kind, "floating": cell.floating, **record}

    figures = {}
    for described, folder in ((cells, extracted), (configured, flat)):
        if described:
            results, _, corners, _ = char.characterise(list(described), [CORNER], folder, pathlib.Path(runs) / "kit",
                                                       workers, cells=described)
            figures.update(liberty.results_json(results, corners)[CORNER])
    return {name: {**entries[name], "function": cell.functions, "three_state": cell.three_state, **figures[name]}
            for name, cell in {**cells, **configured}.items()}


# FIGURES
def writable(out):
    """Refuses figures that cannot be written before any run starts. A file that exists is opened to append, which
    leaves it as it is, and one that does not is made and removed."""
    existed = out.exists()
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        with out.open("a"):
            pass
        if not existed:
            out.unlink()
    except OSError as error:
        raise char.CharacteriseError(f"cannot write the kit figures {out} ({error.strerror})") from None


def write_figures(out, data):
    try:
        out.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    except OSError as error:
        raise char.CharacteriseError(f"cannot write the kit figures {out} ({error.strerror})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blotra.kit",
                                     description="Characterise the kit's cells and configurations that stand beside "
                                                 "ours, at tt.")
    parser.add_argument("cells", nargs="+", help="our cells, whose cell.toml names the kit cells beside them")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--workers", type=int, help="ngspice runs at once; by default one for each core")
    arguments = parser.parse_args(argv)
    out = pathlib.Path(arguments.out)
    try:
        if arguments.workers is not None and arguments.workers < 1:
            raise char.CharacteriseError(f"--workers {arguments.workers} is fewer than one")
        writable(out)
        data = measure(arguments.cells, workers=arguments.workers)
        write_figures(out, data)
    except char.CharacteriseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"characterised {len(data)} kit cells and configurations at {CORNER}: {', '.join(sorted(data))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
