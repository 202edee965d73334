import argparse
import dataclasses
import itertools
import json
import math
import os
import pathlib
import re
import sys

from blotra import characterise, keeper, ngspice, shared

# STRIKE
# A double-exponential current, I0 (exp(-t/FALL) - exp(-t/RISE)) after the strike, of charge I0 (FALL - RISE).
RISE_S = 5e-12
FALL_S = 100e-12
WINDOW_NS = 5.0
STEP_NS = 0.01

# SEARCH
LOWEST_FC = 0.5
HIGHEST_FC = 200.0
STEPS = 10

# PAIRS
# A pair is co-sensitized below this share of the charge at which two linearly adding strikes would upset.
PAIR_RATIO = 0.7

# STRIKE TIMES
# A floating node leaks after the state's last edge, so a holding or three-state cell is struck early and again at the
# end of the droop bench's hold, and each group reports the lesser charge. A tie goes to the early strike.
EARLY, LATE = "early", "late"
TIMES = (EARLY, LATE)
HOLD_NS = keeper.HOLD_NS
# The late bench starts this long before its strike from every net's level, which one run of the walk and the hold at
# the droop bench's step gives, so that no trial of the search runs the hold again.
LEAD_NS = 1.0
HOLD_STEP_NS = keeper.STEP_NS
# The figure of a group that the lowest charge already upsets at the late strike, or whose state has leaked away by
# then. It is below the search and counts as no charge.
BELOW_FC = 0.0

# BENCH
DRIVER = "hr_inv_2"
LOADS = 4
# Each vector of the walk lasts this long, and the strike follows the last one after it again.
VECTOR_NS = 1.0
EDGE_NS = 0.02
RAILS = ("VDD", "VSS")
MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
ERROR = re.compile(r"^\s*(error|fatal)\b|error on line|simulation\(s\) aborted|timestep too small|\bfailed\b|"
                   r"no such vector|unable to open|is not a valid|undefined parameter|too (few|many) parameters|"
                   r"not available or has zero length|unknown subckt|could not find",
                   re.I | re.M)


class SeeError(Exception):
    pass


class UnreachedError(SeeError):
    """The walk does not bring the cell into a state, as where a keeper is too strong for the stack to write."""


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    kind: str     # n or p
    drain: str
    gate: str
    source: str


@dataclasses.dataclass
class Circuit:
    name: str
    ports: list
    devices: list
    nets: set      # every net of the circuit but the rails
    wires: list = dataclasses.field(default_factory=list)    # (net, net) of each resistor, pieces of one wire
    path: str = None     # the netlist that holds it

    def diffusions(self, net):
        """The kinds of diffusion, n and p, that touch a net."""
        return {device.kind for device in self.devices if net in (device.drain, device.source)}


@dataclasses.dataclass(frozen=True)
class State:
    vector: tuple     # input levels
    level: int        # the output's level
    path: tuple       # input vectors that walk the cell there


@dataclasses.dataclass
class Group:
    members: tuple
    level: int
    struck: str = None     # the member that the strike hits, None where the group is not sensitive


@dataclasses.dataclass
class Start:
    voltages: dict    # bench net: its level LEAD_NS before the late strike
    leaked: bool      # the output has crossed VDD/2 away from the state's level by then


@dataclasses.dataclass
class Result:
    state: State
    group: Group
    charge_fc: float = None    # None where 200 fC does not upset the cell, BELOW_FC below the search
    lost: bool = None          # the output ends the window on the far side of VDD/2
    trials: int = 0
    time: str = None           # the strike time that gave the charge, None where the group is not struck
    times: tuple = ()          # the Result at each of the cell's strike times, where the study has chosen among them
    leaked: bool = False       # the output had left the state's level before the late strike
    start: Start = dataclasses.field(default=None, repr=False)    # the late bench's start, for the pair search

    @property
    def sensitive(self):
        return self.group.struck is not None


@dataclasses.dataclass
class Pair:
    state: State
    first: Result
    second: Result
    charge_fc: float = None    # the equal charge on each group that upsets the cell, None above the pair's threshold
    lost: bool = None
    trials: int = 0
    time: str = EARLY

    @property
    def below(self):
        """One group upsets the cell below the search alone, so the pair has no threshold and is not struck."""
        return BELOW_FC in (self.first.charge_fc, self.second.charge_fc)

    @property
    def linear_fc(self):
        return None if self.below else linear(self.first.charge_fc, self.second.charge_fc)

    @property
    def threshold_fc(self):
        return None if self.below else threshold(self.first.charge_fc, self.second.charge_fc)

    @property
    def co_sensitized(self):
        if self.below:
            return False
        # A late pair that the lowest charge upsets lies below any threshold within the search.
        if self.charge_fc == BELOW_FC:
            return True
        return co_sensitized(self.charge_fc, self.first.charge_fc, self.second.charge_fc)


# PAIR RULE
def single_fc(charge_fc):
    """A single's critical charge for the pair rule: one that does not upset within the search counts as the highest."""
    if charge_fc is None:
        return HIGHEST_FC
    if not isinstance(charge_fc, (int, float)) or not math.isfinite(charge_fc) or not 0 < charge_fc <= HIGHEST_FC:
        raise SeeError(f"a single's critical charge {charge_fc!r} is not within the search")
    return float(charge_fc)


def linear(first_fc, second_fc):
    """QaQb/(Qa+Qb), the equal charge on each group at which two strikes that add linearly would upset."""
    first, second = single_fc(first_fc), single_fc(second_fc)
    return first * second / (first + second)


def threshold(first_fc, second_fc):
    """The charge below which a pair is co-sensitized: the highest where neither group upsets alone, else PAIR_RATIO of
    the linear charge."""
    bound = PAIR_RATIO * linear(first_fc, second_fc)
    return HIGHEST_FC if first_fc is None and second_fc is None else bound


def co_sensitized(pair_fc, first_fc, second_fc):
    """The pair upsets within the search while neither group does alone, or below PAIR_RATIO of the linear charge."""
    bound = threshold(first_fc, second_fc)
    if pair_fc is None:
        return False
    single_fc(pair_fc)
    return pair_fc <= bound if first_fc is None and second_fc is None else pair_fc < bound


# NETLIST
def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise SeeError(f"a continuation line {line!r} follows nothing")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_circuits(paths):
    """{name: Circuit} of every .subckt in the netlists. A line that is not a device, capacitor or comment fails."""
    circuits = {}
    for path in paths:
        try:
            text = pathlib.Path(path).read_text()
        except OSError as error:
            raise SeeError(f"{path}: cannot read the netlist ({error.strerror})") from None
        except UnicodeDecodeError:
            raise SeeError(f"{path}: the netlist is not text") from None
        current = None
        for number, line in enumerate(logical_lines(text), 1):
            words = line.split()
            where = f"{path}, line {number}"
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current or len(words) < 2:
                    raise SeeError(f"{where}: a .subckt inside another or without a name")
                current = Circuit(words[1], [port.upper() for port in words[2:]], [], set(), path=str(path))
                continue
            if keyword == ".ends":
                if not current:
                    raise SeeError(f"{where}: .ends outside a .subckt")
                if current.name.lower() in circuits:
                    raise SeeError(f"{where}: a second .subckt {current.name}")
                circuits[current.name.lower()] = current
                current = None
                continue
            if keyword in (".end", ".include", ".lib", ".param", ".option", ".options", ".global"):
                continue
            if not current:
                raise SeeError(f"{where}: cannot read {line.strip()[:80]!r} outside a .subckt")
            terminals = [word for word in words[1:] if "=" not in word]
            if keyword[0] == "x" and len(terminals) == 5 and terminals[4].lower() in MODELS:
                drain, gate, source = (net.upper() if net.upper() in current.ports else net for net in terminals[:3])
                current.devices.append(Device(words[0], MODELS[terminals[4].lower()], drain, gate, source))
                nets = (drain, gate, source)
            elif keyword[0] in "cr" and len(terminals) == 3:
                nets = tuple(net.upper() if net.upper() in current.ports else net for net in terminals[:2])
                if keyword[0] == "r":
                    current.wires.append(nets)
            elif keyword[0] == "x" and len(terminals) >= 2:
                raise SeeError(f"{where}: {words[0]} is a subcircuit call, and the study reads flat netlists only")
            else:
                raise SeeError(f"{where}: cannot read {line.strip()[:80]!r}")
            current.nets.update(net for net in nets if net not in RAILS)
        if current:
            raise SeeError(f"{path}: .subckt {current.name} has no .ends")
    return circuits


def circuit(circuits, name, path="the netlist"):
    found = circuits.get(name.lower())
    if not found:
        raise SeeError(f"{path} holds no .subckt {name}")
    if not found.devices:
        raise SeeError(f"{path}: .subckt {name} has no transistor")
    return found


def check_devices(cell, found):
    """Refuses a netlist whose .subckt of the cell has another device count than the fingers of its circuit."""
    try:
        characterise.check_device_count(cell, len(found.devices), found.path or "the netlist")
    except characterise.CharacteriseError as error:
        raise SeeError(str(error)) from None


# STATES
def states(cell):
    """Every input vector with the output's level and a walk that reaches it.

    A holding cell, and a three-state cell whose output is off, has a state for each level that the output can hold."""
    pin = cell.outputs[0]
    if cell.kind == "holding":
        return [State(vector, level, path) for (vector, level), path in sorted(characterise.held_states(cell).items())]
    if cell.three_state:
        condition = cell.three_state[pin]

        def next_level(vector, held):
            levels = dict(zip(cell.inputs, vector))
            return held if characterise.evaluate(condition, levels) else cell.evaluate(pin, levels)

        found, queue = {}, []
        for vector in itertools.product((0, 1), repeat=len(cell.inputs)):
            if not characterise.evaluate(condition, dict(zip(cell.inputs, vector))):
                found[(vector, next_level(vector, 0))] = (vector,)
        queue.extend(found)
        while queue:
            vector, held = queue.pop(0)
            for k in range(len(vector)):
                moved = vector[:k] + (1 - vector[k],) + vector[k + 1:]
                node = (moved, next_level(moved, held))
                if node not in found:
                    found[node] = found[(vector, held)] + (moved,)
                    queue.append(node)
        return [State(vector, level, path) for (vector, level), path in sorted(found.items())]
    return [State(vector, cell.evaluate(pin, dict(zip(cell.inputs, vector))), (vector,))
            for vector in itertools.product((0, 1), repeat=len(cell.inputs))]


def strike_times(cell):
    """Early and late for a holding or three-state cell, early alone for any other."""
    return TIMES if cell.kind == "holding" or cell.three_state else (EARLY,)


def hold_time(state):
    """The late strike's time in the walk, in ns: the droop bench's hold after the state's last edge."""
    return (len(state.path) - 1) * VECTOR_NS + HOLD_NS


def state_text(cell, state):
    text = " ".join(f"{name}={level}" for name, level in zip(cell.inputs, state.vector))
    return f"{text} {cell.outputs[0]}={state.level}"


# GROUPS
def groups(dut, levels, vdd, driven=()):
    """The struck groups of one state: nets joined through conducting channels, each with its level and struck member.

    levels gives each net's voltage. Rails join nothing, and the pieces of a wire always join. A driven net, the output of an input's driver, carries both
    kinds of diffusion."""
    parent = {net: net for net in dut.nets}

    def root(net):
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    missing = sorted(dut.nets - set(levels))
    if missing:
        raise SeeError(f"{dut.name}: no level for {', '.join(missing)}")
    joins = [pair for pair in dut.wires if not set(pair) & set(RAILS)]
    for device in dut.devices:
        gate = 1 if device.gate == "VDD" else 0 if device.gate == "VSS" else int(levels[device.gate] > vdd / 2)
        conducting = gate == (1 if device.kind == "n" else 0)
        if conducting and device.drain not in RAILS and device.source not in RAILS:
            joins.append((device.drain, device.source))
    for first, second in joins:
        parent[root(first)] = root(second)
    joined = {}
    for net in sorted(dut.nets):
        joined.setdefault(root(net), []).append(net)
    found = []
    for members in joined.values():
        strongest = max(members, key=lambda net: abs(levels[net] - vdd / 2))
        level = int(levels[strongest] > vdd / 2)
        needed = "n" if level else "p"
        struck = next((net for net in members if net in driven or needed in dut.diffusions(net)), None)
        found.append(Group(tuple(members), level, struck))
    return sorted(found, key=lambda group: group.members)


# DECKS
def top_net(dut, net):
    """The net's name in the bench: a port by its own name, an inner net through the instance."""
    if net in RAILS:
        return net.lower()
    return net.lower() if net in dut.ports else f"xdut.{net.lower()}"


def walk_source(name, path, vdd):
    """The source that feeds the inverting driver of one input, so that the input itself walks the path."""
    column = [1 - vector[name] for vector in path]
    points = [f"0 {column[0] * vdd:g}"]
    for k in range(1, len(column)):
        if column[k] != column[k - 1]:
            time = k * VECTOR_NS
            points += [f"{time:g}n {column[k - 1] * vdd:g}", f"{time + EDGE_NS:g}n {column[k] * vdd:g}"]
    return f"VIN_{name} drive_{name.lower()} 0 PWL({' '.join(points)})"


def connect(circuit_ports, nets):
    return " ".join(nets[port] for port in circuit_ports)


def held_source(name, vector, vdd):
    return f"VIN_{name} drive_{name.lower()} 0 {(1 - vector[name]) * vdd:g}"


def bench_nodes(cell, dut, driver):
    """Every net of the bench that no source drives: the cell's signal ports, the load outputs and the inner nets of
    the cell and of each driver and load."""
    nodes = [port.lower() for port in dut.ports if port not in RAILS]
    nodes += [f"load{k}" for k in range(1, LOADS + 1)]
    nodes += [top_net(dut, net) for net in sorted(dut.nets) if net not in dut.ports]
    inner = [net.lower() for net in sorted(driver.nets) if net not in driver.ports]
    instances = [f"xdrive_{name.lower()}" for name in cell.inputs] + [f"xload{k}" for k in range(1, LOADS + 1)]
    return nodes + [f"{instance}.{net}" for instance in instances for net in inner]


def bench(cell, dut, driver, header, netlists, vdd, state, start=None):
    """The lines of the bench: drivers on the inputs, the cell, and the load on its output. Returns (lines, strike time).

    Without a start the inputs walk the path and the strike follows it. With one, the inputs stand at the path's
    last vector, every net starts at its level LEAD_NS before the late strike, and the strike lands LEAD_NS later."""
    path = [dict(zip(cell.inputs, vector)) for vector in state.path]
    output = cell.outputs[0]
    for port, role in (("A", "input"), ("Y", "output")):
        if port not in driver.ports:
            raise SeeError(f"{driver.name} has no {role} {port}")
    title = f"* single-event bench of {cell.name}, {state_text(cell, state)}"
    if start is not None:
        title += f", struck {HOLD_NS:g} ns after the last edge"
    lines = [title, *header, *(f'.include "{netlist}"' for netlist in netlists), f"VDD vdd 0 {vdd:g}", "VSS vss 0 0"]
    for name in cell.inputs:
        lines.append(walk_source(name, path, vdd) if start is None else held_source(name, path[-1], vdd))
        nets = {"A": f"drive_{name.lower()}", "Y": name.lower(), "VDD": "vdd", "VSS": "vss"}
        lines.append(f"XDRIVE_{name} {connect(driver.ports, nets)} {driver.name}")
    lines.append(f"XDUT {connect(dut.ports, {port: port.lower() for port in dut.ports})} {dut.name}")
    for k in range(1, LOADS + 1):
        nets = {"A": output.lower(), "Y": f"load{k}", "VDD": "vdd", "VSS": "vss"}
        lines.append(f"XLOAD{k} {connect(driver.ports, nets)} {driver.name}")
    if start is None:
        return lines, (len(state.path) + 1) * VECTOR_NS
    missing = sorted(set(bench_nodes(cell, dut, driver)) - set(start.voltages))
    if missing:
        raise SeeError(f"{cell.name}: the late start gives no level for {', '.join(missing)}")
    lines += [f".ic v({node})={volts:.10g}" for node, volts in start.voltages.items()]
    return lines, LEAD_NS


def levels_deck(cell, dut, driver, header, netlists, vdd, state):
    lines, strike = bench(cell, dut, driver, header, netlists, vdd, state)
    nets = sorted(dut.nets)
    lines += [".control", "set numdgt=10", f"tran 1p {strike:g}n 0 {STEP_NS:g}n"]
    for k, net in enumerate(nets):
        lines += [f"meas tran level{k} FIND v({top_net(dut, net)}) AT={strike:g}n", f"echo level {k} $&level{k}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", nets


def hold_deck(cell, dut, driver, header, netlists, vdd, state):
    """The walk and the hold up to LEAD_NS before the late strike, at the droop bench's step, printing every bench net."""
    lines, _ = bench(cell, dut, driver, header, netlists, vdd, state)
    nodes = bench_nodes(cell, dut, driver)
    end = hold_time(state) - LEAD_NS
    lines += [".control", "set numdgt=10", f"tran 1p {end:g}n 0 {HOLD_STEP_NS:g}n"]
    for k, node in enumerate(nodes):
        lines += [f"meas tran level{k} FIND v({node}) AT={end:g}n", f"echo level {k} $&level{k}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", nodes


def strike_shape(strike_ns):
    return f"{strike_ns:g}n {RISE_S:g} {strike_ns:g}n {FALL_S:g}"


def strike_source(ends, peak, strike_ns, stop_ns):
    """The strike's current source between two nets, from the first to the second, of peak current I0.

    ngspice puts no breakpoint at the delay of an EXP source, so a PWL source beside it marks the strike. Without
    it a 10 ps step straddles the 5 ps rise and the node takes 1.3% less charge."""
    return [f"ISTRIKE {ends} EXP(0 {peak:g} {strike_shape(strike_ns)})",
            f"VMARK strike_mark 0 PWL(0 0 {strike_ns:g}n 0 {stop_ns:g}n 1)", "RMARK strike_mark 0 1"]


def peak(charge):
    return charge / (FALL_S - RISE_S)


def strike_deck(cell, dut, driver, header, netlists, vdd, state, struck, steps=STEPS, step_ns=STEP_NS,
                highest=HIGHEST_FC, start=None):
    """One ngspice run of the whole search for one group, or for two groups struck at once with equal charge, at the
    early strike, or at the late one from its start.

    The search runs at the highest charge, then at 0.5 fC, then the geometric bisection between them. A pair's
    highest is its threshold, so that a pair that is not co-sensitized costs one transient."""
    struck = (struck,) if isinstance(struck, Group) else tuple(struck)
    lines, strike = bench(cell, dut, driver, header, netlists, vdd, state, start)
    stop = strike + WINDOW_NS
    shape = strike_shape(strike)
    output = f"v({cell.outputs[0].lower()})"
    half = vdd / 2
    sources = []
    for k, group in enumerate(struck):
        node = top_net(dut, group.struck)
        # A group at 1 loses charge to the strike and a group at 0 gains it.
        ends = f"{node} 0" if group.level else f"0 {node}"
        if k == 0:
            lines += strike_source(ends, 0, strike, stop)
            sources.append("istrike")
        else:
            sources.append(f"istrike{k + 1}")
            lines.append(f"{sources[-1].upper()} {ends} EXP(0 0 {shape})")
    lines += [".control", "set numdgt=10"]

    def trial(charge):
        upset = f"vmin lt {half:g}" if state.level else f"vmax gt {half:g}"
        lost = f"vend lt {half:g}" if state.level else f"vend gt {half:g}"
        return [f"let charge = {charge}", "let peak = charge / " + f"{FALL_S - RISE_S:g}",
                *(f"alter @{source}[exp] = [ 0 $&peak {shape} ]" for source in sources),
                f"tran 1p {stop:g}n 0 {step_ns:g}n",
                f"meas tran vmin MIN {output} from={strike:g}n to={stop:g}n",
                f"meas tran vmax MAX {output} from={strike:g}n to={stop:g}n",
                f"meas tran vend FIND {output} AT={stop:g}n",
                f"let upset = {upset}", f"let lost = {lost}",
                "echo trial $&charge $&upset $&lost",
                'set tried = "$&charge"', "if upset", "set upset = 1", "else", "set upset = 0", "end", "destroy all"]

    lines += trial(f"{highest:.10g}e-15")
    lines += ["if $upset eq 1", *trial(f"{LOWEST_FC:g}e-15"), "if $upset eq 0",
              f"set lower = {LOWEST_FC:g}e-15", f"set upper = {highest:.10g}e-15", f"repeat {steps}",
              *trial("sqrt($lower * $upper)"),
              "if $upset eq 1", 'set upper = "$tried"', "else", 'set lower = "$tried"', "end",
              "end", "end", "end"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS
def simulate(deck, name, folder):
    try:
        return ngspice.run(deck, name, folder, ERROR)
    except ngspice.NgspiceError as error:
        raise SeeError(str(error)) from None


def read_levels(output, nets, where):
    found = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] != ["level"]:
            continue
        try:
            if len(words) != 3:
                raise ValueError
            index, value = int(words[1]), float(words[2])
        except ValueError:
            raise SeeError(f"{where}: cannot read {line.strip()!r}") from None
        if not 0 <= index < len(nets) or not math.isfinite(value):
            raise SeeError(f"{where}: cannot read {line.strip()!r}")
        found[nets[index]] = value
    if len(found) != len(nets):
        raise SeeError(f"{where}: levels of {len(found)} nets, the cell has {len(nets)}")
    return found


def read_trials(output, where):
    """[(charge in fC, upset, lost)] in the order of the run."""
    found = []
    for line in output.splitlines():
        words = line.split()
        if words[:1] != ["trial"]:
            continue
        try:
            if len(words) != 4:
                raise ValueError
            charge, upset, lost = float(words[1]) * 1e15, float(words[2]), float(words[3])
        except ValueError:
            raise SeeError(f"{where}: cannot read {line.strip()!r}") from None
        if not math.isfinite(charge) or upset not in (0, 1) or lost not in (0, 1):
            raise SeeError(f"{where}: cannot read {line.strip()!r}")
        found.append((charge, bool(upset), bool(lost)))
    return found


def critical(trials, where, steps=STEPS, highest=HIGHEST_FC, below=False):
    """(critical charge in fC or None above the highest, lost at the least charge that upset), from the trials.

    The trials must follow the search exactly: the highest charge, the lowest, then each bisection step. Where below
    is true, as at the late strike, an upset at the lowest charge gives BELOW_FC; otherwise it fails."""
    if not trials:
        raise SeeError(f"{where}: the run reports no trial")
    charge, upset, lost = trials[0]
    if not math.isclose(charge, highest, rel_tol=1e-5):
        raise SeeError(f"{where}: the first trial is at {charge:g} fC, not {highest:g} fC")
    if not upset:
        if len(trials) != 1:
            raise SeeError(f"{where}: {len(trials)} trials after no upset at {highest:g} fC")
        return None, None
    if len(trials) < 2 or not math.isclose(trials[1][0], LOWEST_FC, rel_tol=1e-5):
        raise SeeError(f"{where}: no trial at {LOWEST_FC:g} fC after {highest:g} fC")
    if trials[1][1]:
        if not below:
            raise SeeError(f"{where}: {LOWEST_FC:g} fC already upsets the cell, below the search")
        if len(trials) != 2:
            raise SeeError(f"{where}: {len(trials) - 2} trials after an upset at {LOWEST_FC:g} fC")
        return BELOW_FC, trials[1][2]
    if len(trials) != steps + 2:
        raise SeeError(f"{where}: {len(trials) - 2} bisection steps, not {steps}")
    lower, upper, upper_lost = LOWEST_FC, highest, lost
    for charge, upset, lost in trials[2:]:
        expected = math.sqrt(lower * upper)
        if not math.isclose(charge, expected, rel_tol=1e-4):
            raise SeeError(f"{where}: a step is at {charge:g} fC where the bisection puts {expected:g} fC")
        if upset:
            upper, upper_lost = charge, lost
        else:
            lower = charge
    return math.sqrt(lower * upper), upper_lost


# STUDY
def levels(cell, dut, driver, header, netlists, vdd, state, name, folder):
    """{net: voltage} of the cell's nets just before the strike, after a check that the walk reached the state."""
    deck, nets = levels_deck(cell, dut, driver, header, netlists, vdd, state)
    found = read_levels(simulate(deck, name, folder), nets, f"{name}.sp")
    output = found[cell.outputs[0]]
    if not reached(output, state.level, vdd):
        raise UnreachedError(f"{name}.sp: the walk leaves {cell.outputs[0]} at {output:.3f} V, not at "
                       f"{state.level} in {state_text(cell, state)}")
    return found


def reached(output, level, vdd):
    """The output stands at its level: within a tenth of VDD of that rail toward the other one, or past it.

    An edge of an input can kick a floating output past its rail, which leaves it further from the other level."""
    inside = output if level == 0 else vdd - output
    return inside <= 0.1 * vdd and abs(output - level * vdd) <= vdd


def hold(cell, dut, driver, header, netlists, vdd, state, name, folder):
    """The Start of one state's late bench, from one ngspice run of the walk and the hold."""
    deck, nodes = hold_deck(cell, dut, driver, header, netlists, vdd, state)
    voltages = read_levels(simulate(deck, name, folder), nodes, f"{name}.sp")
    output = voltages[cell.outputs[0].lower()]
    return Start(voltages, output < vdd / 2 if state.level else output > vdd / 2)


def search(cell, dut, driver, header, netlists, vdd, state, group, name, folder, steps=STEPS, step_ns=STEP_NS,
           start=None):
    """The Result of one group at the early strike, or at the late one from its start.

    A state that has leaked away before the late strike needs no charge, and its groups are not struck."""
    if start is None:
        deck = strike_deck(cell, dut, driver, header, netlists, vdd, state, group, steps, step_ns)
        trials = read_trials(simulate(deck, name, folder), f"{name}.sp")
        return Result(state, group, *critical(trials, f"{name}.sp", steps), len(trials), EARLY)
    if start.leaked:
        return Result(state, group, BELOW_FC, True, 0, LATE, leaked=True, start=start)
    deck = strike_deck(cell, dut, driver, header, netlists, vdd, state, group, steps, step_ns, start=start)
    trials = read_trials(simulate(deck, name, folder), f"{name}.sp")
    charge, lost = critical(trials, f"{name}.sp", steps, below=True)
    return Result(state, group, charge, lost, len(trials), LATE, start=start)


def rank(result):
    """A result's place in the order of charges: below the search, each number, above the search, then the earlier
    strike first. A charge or time that the search cannot give fails."""
    charge = result.charge_fc
    number = isinstance(charge, (int, float)) and not isinstance(charge, bool) and math.isfinite(charge)
    if not (charge is None or number and (charge == BELOW_FC or LOWEST_FC <= charge <= HIGHEST_FC)):
        raise SeeError(f"a critical charge of {charge!r} fC is not one that the search gives")
    if result.time not in TIMES:
        raise SeeError(f"a result struck at {result.time!r}, not at one of {', '.join(TIMES)}")
    return (math.inf if charge is None else charge, TIMES.index(result.time))


def lesser(results):
    """One group's Result from its Result at each strike time: the least charge, with every time's Result kept."""
    if not results:
        raise SeeError("no strike time to choose from")
    first = results[0]
    if any(result.state != first.state or result.group != first.group for result in results):
        raise SeeError("the strike times to choose from belong to different groups")
    times = [result.time for result in results]
    if len(set(times)) != len(times):
        raise SeeError(f"two results of one strike time among {', '.join(map(str, times))}")
    chosen = min(results, key=rank)
    return dataclasses.replace(chosen, times=tuple(sorted(results, key=lambda result: TIMES.index(result.time))))


def at_time(result, time):
    """A struck group's Result at one strike time."""
    if result.times:
        found = [each for each in result.times if each.time == time]
    else:
        found = [result] if time == EARLY and result.time in (None, EARLY) else []
    if len(found) != 1:
        raise SeeError(f"{' '.join(result.group.members)} has no result of the {time} strike")
    return found[0]


def bench_circuits(cell, circuits):
    """(cell, driver) of the netlist, each with the ports and device count of its circuit."""
    dut = circuit(circuits, cell.name)
    driver = circuit(circuits, DRIVER)
    if sorted(dut.ports) != sorted(cell.ports):
        raise SeeError(f"{cell.name}: the netlist's ports {dut.ports} differ from the circuit's {cell.ports}")
    check_devices(cell, dut)
    try:
        check_devices(characterise.describe(DRIVER), driver)
    except characterise.CharacteriseError as error:
        raise SeeError(str(error)) from None
    return dut, driver


def study(cell, circuits, header, netlists, vdd, folder, steps=STEPS, step_ns=STEP_NS):
    """[Result] of every group in every state of one cell."""
    dut, driver = bench_circuits(cell, circuits)
    results = []
    late = LATE in strike_times(cell)
    for number, state in enumerate(states(cell)):
        name = f"{cell.name}_state{number}"
        found = levels(cell, dut, driver, header, netlists, vdd, state, name, folder)
        start = hold(cell, dut, driver, header, netlists, vdd, state, f"{name}_hold", folder) if late else None
        for index, group in enumerate(groups(dut, found, vdd, driven=set(cell.inputs))):
            if group.struck is None:
                results.append(Result(state, group))
                continue
            struck = [search(cell, dut, driver, header, netlists, vdd, state, group, f"{name}_group{index}", folder,
                             steps, step_ns)]
            if late:
                struck.append(search(cell, dut, driver, header, netlists, vdd, state, group,
                                     f"{name}_group{index}_late", folder, steps, step_ns, start))
            results.append(lesser(struck))
    return results


def pair_study(cell, circuits, header, netlists, vdd, folder, results, steps=STEPS, step_ns=STEP_NS):
    """[Pair] of every two sensitive groups of each state at each strike time, struck at once with equal charge, from
    the study's results at that time.

    Each pair's search starts at its threshold. A pair that does not upset there is not co-sensitized and has no
    critical charge; a pair that does is bisected between 0.5 fC and the threshold."""
    dut = circuit(circuits, cell.name)
    driver = circuit(circuits, DRIVER)
    numbers = {state: number for number, state in enumerate(states(cell))}
    singles = {}
    for result in results:
        if result.state not in numbers:
            raise SeeError(f"{cell.name}: a result of {state_text(cell, result.state)}, which is not a state of the cell")
        if result.sensitive:
            singles.setdefault(result.state, []).append(result)
    # Each result is found at every strike time before the first run, so that a missing one fails at once.
    plan = []
    for state, found in sorted(singles.items(), key=lambda item: numbers[item[0]]):
        for time in strike_times(cell):
            suffix = "" if time == EARLY else f"_{time}"
            plan.append((f"{cell.name}_state{numbers[state]}", suffix, [at_time(result, time) for result in found]))
    pairs = []
    for prefix, suffix, struck in plan:
        for (i, first), (j, second) in itertools.combinations(enumerate(struck), 2):
            pairs.append(pair_search(cell, dut, driver, header, netlists, vdd, first, second,
                                     f"{prefix}_pair{i}_{j}{suffix}", folder, steps, step_ns))
    return pairs


def pair_search(cell, dut, driver, header, netlists, vdd, first, second, name, folder, steps=STEPS, step_ns=STEP_NS):
    """The Pair of two single results of one state and strike time, from one ngspice run that starts at the pair's
    threshold. Where one group upsets the cell below the search alone, the pair is not struck."""
    if first.state != second.state:
        raise SeeError(f"{name}: the two groups of a pair come from different states")
    time = first.time or EARLY
    if (second.time or EARLY) != time:
        raise SeeError(f"{name}: the two groups of a pair come from different strike times")
    if BELOW_FC in (first.charge_fc, second.charge_fc):
        return Pair(first.state, first, second, time=time)
    start = None
    if time == LATE:
        start = first.start
        if start is None or second.start is not start:
            raise SeeError(f"{name}: the late results of the pair carry no common start")
    highest = threshold(first.charge_fc, second.charge_fc)
    if highest <= LOWEST_FC:
        raise SeeError(f"{name}: the pair's threshold {highest:.3g} fC lies below the search")
    deck = strike_deck(cell, dut, driver, header, netlists, vdd, first.state, (first.group, second.group), steps,
                       step_ns, highest, start)
    trials = read_trials(simulate(deck, name, folder), f"{name}.sp")
    charge, lost = critical(trials, f"{name}.sp", steps, highest, below=start is not None)
    return Pair(first.state, first, second, charge, lost, len(trials), time)


def least(results):
    """The result of least critical charge among the sensitive groups, or None where none upsets at the highest charge."""
    sensitive = [result for result in results if result.sensitive]
    if not sensitive:
        raise SeeError("no group is sensitive in any state")
    numbers = [result for result in sensitive if result.charge_fc is not None]
    return min(numbers, key=lambda result: result.charge_fc) if numbers else None


def bound(result):
    """A least result's charge for the margin: the highest charge above the search, the lowest below it."""
    if result is None:
        return HIGHEST_FC
    return LOWEST_FC if result.charge_fc == BELOW_FC else result.charge_fc


def margin(keeper, plain):
    """The keeper's least critical charge less the plain cell's, in fC, from the two least results.

    Above the highest charge and below the lowest the least is known only as a bound. Where both cells lie beyond
    the same end, the margin is not decided. Otherwise the margin is taken against that end, and it keeps its sign."""
    if keeper is None and plain is None:
        raise SeeError(f"both cells withstand {HIGHEST_FC:g} fC everywhere, so the margin is not decided")
    if keeper is not None and plain is not None and keeper.charge_fc == plain.charge_fc == BELOW_FC:
        raise SeeError(f"both cells upset below {LOWEST_FC:g} fC, so the margin is not decided")
    return bound(keeper) - bound(plain)


def short(name):
    return re.sub(r"_\d+$", "", name.removeprefix("hr_"))


def write_json(path, rows):
    """Writes the rows under a temporary name beside the path and moves them into place when complete, so that a
    stopped run leaves no part of a record."""
    path = pathlib.Path(path)
    partial = path.with_name(path.name + ".part")
    try:
        partial.write_text(json.dumps(rows, indent=1) + "\n")
        os.replace(partial, path)
    except OSError as error:
        raise SeeError(f"cannot write {path} ({error.strerror})") from None


def remove_record(path):
    """Removes the record of an earlier run, so that a run stopped before its own leaves none."""
    try:
        pathlib.Path(path).unlink(missing_ok=True)
    except OSError as error:
        raise SeeError(f"cannot remove {path} of an earlier run ({error.strerror})") from None


def record(cell, results, path):
    """Each group's chosen figure and the strike time that set it, with its figure at every strike time."""
    rows = [{"state": state_text(cell, result.state), "members": list(result.group.members),
             "level": result.group.level, "struck": result.group.struck, "charge_fc": result.charge_fc,
             "lost": result.lost, "time": result.time,
             "times": {each.time: {"charge_fc": each.charge_fc, "lost": each.lost, "leaked": each.leaked}
                       for each in result.times}}
            for result in results]
    write_json(path, rows)


def pair_rows(cell, pairs):
    return [{"state": state_text(cell, pair.state), "time": pair.time,
             "first": {"members": list(pair.first.group.members), "level": pair.first.group.level,
                       "struck": pair.first.group.struck, "charge_fc": pair.first.charge_fc},
             "second": {"members": list(pair.second.group.members), "level": pair.second.group.level,
                        "struck": pair.second.group.struck, "charge_fc": pair.second.charge_fc},
             "charge_fc": pair.charge_fc, "linear_fc": pair.linear_fc, "threshold_fc": pair.threshold_fc,
             "co_sensitized": pair.co_sensitized}
            for pair in pairs]


def record_pairs(cell, pairs, path):
    write_json(path, pair_rows(cell, pairs))


def where(cell, result):
    text = f"{' '.join(result.group.members)} at {state_text(cell, result.state)}"
    if result.time == LATE:
        text += f", struck {HOLD_NS:g} ns after the last edge"
        if result.leaked:
            text += ", where the state had leaked away before it"
    return text


def least_text(result):
    if result.charge_fc == BELOW_FC:
        return f"below {LOWEST_FC:g} fC"
    return f"{result.charge_fc:.2f} fC"


# SHARED STORE
# The settings of the search, which each key of the store holds beside the code, the cells, the header and VDD.
SETTINGS = ("RISE_S", "FALL_S", "WINDOW_NS", "LOWEST_FC", "HIGHEST_FC", "HOLD_NS", "LEAD_NS", "HOLD_STEP_NS", "DRIVER",
            "LOADS", "VECTOR_NS", "EDGE_NS")
CODE = pathlib.Path(__file__).resolve().parent


def subcircuit_lines(found):
    """The lines of a circuit's .subckt as its netlist holds them, without comments and blank lines."""
    if not found.path:
        raise SeeError(f"{found.name}: no netlist holds the circuit")
    try:
        text = pathlib.Path(found.path).read_text()
    except (OSError, UnicodeDecodeError):
        raise SeeError(f"{found.path}: cannot read the netlist") from None
    lines, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == found.name.lower():
            inside = True
        if inside:
            lines.append(" ".join(words))
            if words[0].lower() == ".ends":
                return lines
    raise SeeError(f"{found.path} holds no whole .subckt {found.name}")


def startup_lines():
    """The start-up file that each ngspice run of the study reads: signoff's, or the one that blotra.ngspice writes.

    ngspice runs without one where the folder holds none, and so does the key."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if not folder:
        return characterise.spiceinit().splitlines()
    path = pathlib.Path(folder) / ".spiceinit"
    if not path.exists():
        return []
    try:
        return path.read_text().splitlines()
    except (OSError, UnicodeDecodeError):
        raise SeeError(f"cannot read the start-up file {path}") from None


def study_key(cell, circuits, header, vdd, steps=STEPS, step_ns=STEP_NS):
    """The digest of everything that a cell's study depends on: the code, the cell's and its driver's descriptions and
    .subckt lines, the header and every file that it includes, the start-up file, VDD and the search's settings."""
    found = bench_circuits(cell, circuits)
    try:
        parts = {"code": shared.sources(sorted(CODE.glob("*.py"))),
                 "cells": [repr(cell), repr(characterise.describe(DRIVER))],
                 "circuits": [subcircuit_lines(each) for each in found],
                 "header": shared.included(header, "the header"),
                 "start-up": shared.included(startup_lines(), "the start-up file"),
                 "vdd": repr(float(vdd)), "steps": steps, "step_ns": repr(float(step_ns)),
                 "settings": {name: repr(globals()[name]) for name in SETTINGS}}
    except shared.StoreError as error:
        raise SeeError(str(error)) from None
    return shared.digest(json.dumps(parts, sort_keys=True))


def shared_row(result, numbers):
    return {"state": numbers[result.state], "members": list(result.group.members), "level": result.group.level,
            "struck": result.group.struck, "charge_fc": result.charge_fc, "lost": result.lost, "trials": result.trials,
            "time": result.time, "leaked": result.leaked, "start": result.start is not None,
            "times": [shared_row(each, numbers) for each in result.times]}


def shared_record(cell, key, results, folder):
    """The whole of a study: each Result with its figure at every strike time, and each state's late start."""
    numbers = {state: number for number, state in enumerate(states(cell))}
    starts = {}
    for result in results:
        if result.state not in numbers:
            raise SeeError(f"{cell.name}: a result of {state_text(cell, result.state)}, which is not a state of the cell")
        for each in (result, *result.times):
            if each.start is not None:
                if starts.setdefault(numbers[each.state], each.start) is not each.start:
                    raise SeeError(f"{cell.name}: two late starts of {state_text(cell, each.state)}")
    return {"key": key, "cell": cell.name, "folder": str(folder),
            "starts": [{"state": number, "voltages": start.voltages, "leaked": start.leaked}
                       for number, start in sorted(starts.items())],
            "results": [shared_row(result, numbers) for result in results]}


def checked(value, kinds, what):
    if isinstance(value, bool) and bool not in kinds or not isinstance(value, kinds):
        raise ValueError(f"{what} is {value!r}")
    return value


def shared_result(row, known, starts, times_of, chosen=True):
    """One Result of a record, checked against the study's rules: a struck group's chosen Result is the lesser of
    its Results at each of the cell's strike times, and a group that is not struck has none."""
    number = checked(row["state"], (int,), "a state")
    if not 0 <= number < len(known):
        raise ValueError(f"state {number} is not one of the cell's {len(known)}")
    members = tuple(checked(member, (str,), "a member") for member in checked(row["members"], (list,), "members"))
    struck = row["struck"]
    if not members or row["level"] not in (0, 1) or isinstance(row["level"], bool) or \
            struck is not None and struck not in members:
        raise ValueError(f"the group {row['members']!r} is garbled")
    lost = row["lost"]
    if lost is not None:
        checked(lost, (bool,), "lost")
    start = None
    if checked(row["start"], (bool,), "start"):
        if number not in starts:
            raise ValueError(f"no late start of state {number}")
        start = starts[number]
    times = tuple(shared_result(each, known, starts, times_of, False) for each in checked(row["times"], (list,), "times"))
    if times and not chosen:
        raise ValueError("a Result at one strike time holds strike times itself")
    charge = row["charge_fc"]
    if charge is not None:
        charge = float(checked(charge, (int, float), "a charge"))
    result = Result(known[number], Group(members, row["level"], struck), charge, lost,
                    checked(row["trials"], (int,), "trials"), row["time"], times,
                    checked(row["leaked"], (bool,), "leaked"), start)
    if struck is None:
        if result != Result(known[number], result.group):
            raise ValueError(f"the group {' '.join(members)} is not struck and carries a figure")
    elif chosen:
        if tuple(each.time for each in times) != times_of:
            raise ValueError(f"{' '.join(members)} has Results at {[each.time for each in times]}, not at {list(times_of)}")
        if lesser(list(times)) != result:
            raise ValueError(f"the figure of {' '.join(members)} is not the lesser of its strike times")
    else:
        rank(result)
    return result


def read_shared(path, key, cell):
    """[Result] of a record of the store. A record of another key or cell, or one that is not whole, fails."""
    try:
        data = json.loads(pathlib.Path(path).read_text())
    except OSError as error:
        raise SeeError(f"cannot read {path} of the store ({error.strerror})") from None
    except ValueError:
        raise SeeError(f"{path}: a garbled record in the store, not JSON") from None
    known = states(cell)
    try:
        if data["key"] != key or data["cell"] != cell.name:
            raise ValueError(f"a record of {data['cell']!r} and key {data['key']!r}")
        starts = {}
        for row in data["starts"]:
            voltages = checked(row["voltages"], (dict,), "the voltages")
            if not all(isinstance(node, str) and isinstance(volts, float) and math.isfinite(volts)
                       for node, volts in voltages.items()):
                raise ValueError("a voltage is not a number")
            starts[checked(row["state"], (int,), "a state")] = Start(voltages, checked(row["leaked"], (bool,), "leaked"))
        results = [shared_result(row, known, starts, strike_times(cell))
                   for row in checked(data["results"], (list,), "the results")]
    except KeyError as error:
        raise SeeError(f"{path}: a garbled record in the store (no {error})") from None
    except (TypeError, ValueError, SeeError) as error:
        raise SeeError(f"{path}: a garbled record in the store ({error})") from None
    return results, data["folder"]


def store_folder(folder):
    try:
        return shared.folder(folder)
    except shared.StoreError as error:
        raise SeeError(str(error)) from None


def take(lock, wait):
    try:
        return lock.take(wait)
    except shared.StoreError as error:
        raise SeeError(str(error)) from None


def shared_studies(cells, circuits, header, netlists, vdd, folder, steps=STEPS, step_ns=STEP_NS):
    """(cell, [Result]) of each cell, whose study runs once in a signoff run for every bench that needs it.

    The first bench to take a record's lock runs the study in its own folder and records it in the store, and any
    other bench waits for the lock and reads the record. A free record goes first, so that a bench waits only where
    every record that it needs is being searched. No lock is held between the cells."""
    keys = {cell.name: study_key(cell, circuits, header, vdd, steps, step_ns) for cell in cells}
    store = store_folder(folder)
    waiting = list(cells)
    while waiting:
        for cell in waiting:
            lock = shared.Lock(store / f"{cell.name}.{keys[cell.name]}.lock")
            if take(lock, wait=False):
                break
        else:
            cell = waiting[0]
            lock = shared.Lock(store / f"{cell.name}.{keys[cell.name]}.lock")
            take(lock, wait=True)
        try:
            path = store / f"{cell.name}.{keys[cell.name]}.json"
            if path.exists():
                results, searched = read_shared(path, keys[cell.name], cell)
                print(f"{cell.name}: the single-group results searched in {searched}, read from the store",
                      file=sys.stderr)
            else:
                results = study(cell, circuits, header, netlists, vdd, folder / cell.name, steps, step_ns)
                write_json(path, shared_record(cell, keys[cell.name], results, folder / cell.name))
        finally:
            lock.release()
        waiting.remove(cell)
        yield cell, results


def shared_study(cell, circuits, header, netlists, vdd, folder, steps=STEPS, step_ns=STEP_NS):
    """[Result] of one cell's study, from the store of the signoff run or searched and recorded there."""
    (_, results), = shared_studies([cell], circuits, header, netlists, vdd, folder, steps, step_ns)
    return results


# COMMAND
def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise SeeError(f"{name} is not set; signoff's command bench sets it")
    return value


def signoff_environment():
    """(header lines, netlist, run folder, VDD) of the corner that signoff's command bench sets."""
    header = [f'.include "{environment_value("SIGNOFF_HEADER")}"']
    netlist = environment_value("SIGNOFF_NETLIST")
    folder = pathlib.Path(environment_value("SIGNOFF_DIR"))
    try:
        vdd = float(environment_value("SIGNOFF_VDD"))
    except ValueError:
        raise SeeError(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} is not a number") from None
    if not folder.is_dir():
        raise SeeError(f"SIGNOFF_DIR {folder} is not a folder")
    return header, netlist, folder, vdd


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blotra.see",
                                     description="Critical charge of each struck group of a cell, as a signoff command bench.")
    parser.add_argument("cells", nargs="+", help="one cell for its least charge, or a keeper cell and its plain cell "
                                                 "for the margin between them")
    args = parser.parse_args(argv)
    try:
        if len(args.cells) > 2:
            raise SeeError("name one cell, or a keeper cell and its plain cell")
        header, netlist, folder, vdd = signoff_environment()
        try:
            cells = [characterise.describe(name) for name in args.cells]
        except characterise.CharacteriseError as error:
            raise SeeError(str(error)) from None
        for name in args.cells:
            remove_record(folder / f"{name}.json")
        circuits = read_circuits([netlist])
        lowest_of = {}
        for cell, results in shared_studies(cells, circuits, header, [netlist], vdd, folder):
            lowest_of[cell.name] = least(results)
            record(cell, results, folder / f"{cell.name}.json")
        figures, found = {}, []
        for name, cell in zip(args.cells, cells):
            lowest = lowest_of[name]
            found.append(lowest)
            prefix = "" if len(args.cells) == 1 else short(name) + "_"
            if lowest is None:
                print(f"{name}: every sensitive group withstands {HIGHEST_FC:g} fC", file=sys.stderr)
            else:
                figures[f"{prefix}least_fC"] = lowest.charge_fc
                print(f"{name}: least {least_text(lowest)}, {where(cell, lowest)}", file=sys.stderr)
        if len(args.cells) == 2:
            figures["keeper_margin_fC"] = margin(*found)
            if None in found:
                print(f"keeper margin: taken against {HIGHEST_FC:g} fC, a bound with the margin's sign", file=sys.stderr)
            if any(result is not None and result.charge_fc == BELOW_FC for result in found):
                print(f"keeper margin: taken against {LOWEST_FC:g} fC, a bound with the margin's sign", file=sys.stderr)
    except SeeError as error:
        print(f"see of {' '.join(args.cells)}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
