import argparse
import contextlib
import dataclasses
import functools
import itertools
import json
import math
import multiprocessing
import os
import pathlib
import signal
import subprocess
import sys
import tempfile
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from concurrent.futures.process import BrokenProcessPool

import klayout.db

from blotra import block, characterise as char, keeper, kit, lef, liberty, see, spacing, verilog

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
OUT = ROOT / "doc" / "comparison.md"
RUNS = ROOT / "build" / "compare"
FIGURES = ROOT / "build" / "lib" / "figures.json"
KIT_FIGURES = ROOT / "build" / "lib" / "kit.json"
GDS = ROOT / "build" / "gds"

OURS = ("hr_inv_2", "hr_buf_4", "hr_cel2_1", "hr_cel2k_1", "hr_einvn_2")
# The kit's rows are the cells that the kit lists of ours name, and a kit cell that stands beside none of ours, which
# is characterised here with the code of blotra.kit, at this drive.
ALONE = {"sg13g2_mux2_1": 1}
BOUNDARY = (189, 4)
KIT_GDS = kit.KIT / "gds" / "sg13g2_stdcell.gds"

# ENERGY BENCH
# Every input moves with one source but these, which stay at the level that passes the data.
HELD = {"TE_B": 0, "S": 0}
START_NS = 0.2
SETTLE_NS = 4.0
STEP_NS = 0.002

# DROOP BENCH
DROOP_TEMP = 125.0
# sg13g2_ebufn_2 is the one cell whose output follows A, so it holds each level with A at that level.
BUFFER = dataclasses.replace(keeper.TRISTATE, driven={"low": (0, 0), "high": (1, 0)},
                             holds=(("low", "TE_B", (0, 1)), ("high", "TE_B", (1, 1))))
# A kit three-state merge floats its node M, which is !B while A = B, by moving A, since an edge of B is driven onto
# M before sg13g2_einvn_2 turns off. With the bus holder, a fall of B leaves M held low as well.
MERGE = keeper.Profile(("A", "B"), "X", "v(xdut.m)", {"low": (1, 1), "high": (0, 0)},
                       (("low", "A", (0, 1)), ("high", "A", (1, 0))), 0.0)
HOLDER = dataclasses.replace(MERGE, holds=(("low", "A", (0, 1)), ("low", "B", (1, 0)), ("high", "A", (1, 0))))
DROOP = {"hr_cel2_1": keeper.CELEMENT, "hr_cel2k_1": keeper.CELEMENT, "hr_einvn_2": keeper.TRISTATE,
         "hr_einvn_2_enable_next": keeper.TRISTATE, "sg13g2_einvn_2": keeper.TRISTATE, "sg13g2_ebufn_2": BUFFER,
         "kit_three_state_merge": MERGE, "kit_three_state_merge_holder": HOLDER}


class CompareError(Exception):
    pass


@dataclasses.dataclass
class Entry:
    cell: object                 # characterise.Cell
    netlist: pathlib.Path
    area_um2: float
    area_source: str
    beside: str = None
    droop: keeper.Profile = None
    instances: list = None       # a configuration's kit cells, [(instance, kit cell, {kit port: net})]
    ours: bool = False
    alone: bool = False          # characterised here, since make wrote no figures of it


# CELLS
def boundary_area(path):
    """The area of a layout's cell boundary, in um2."""
    if not pathlib.Path(path).is_file():
        raise CompareError(f"no layout {path}; run make first")
    layout = klayout.db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CompareError(f"{path}: {len(tops)} top cells, not one")
    layer = layout.find_layer(*BOUNDARY)
    box = tops[0].dbbox(layer) if layer is not None else klayout.db.DBox()
    if box.empty():
        raise CompareError(f"{path}: no boundary on layer {BOUNDARY[0]}/{BOUNDARY[1]}")
    return box.width() * box.height()


def alone(name, circuit, library, drive):
    """A kit cell that stands beside none of ours, described as blotra.kit describes those that do."""
    ports = lef.ports(circuit, name)
    signals = [(port, direction) for port, direction in ports if port not in kit.RAILS]
    kit.check_pins(name, library[name], signals)
    outputs = [port for port, direction in signals if direction == "OUTPUT"]
    three_state = {pin: kit.text(library[name][pin].three_state) for pin in outputs
                   if library[name][pin].three_state is not None}
    return char.Cell(name, [port for port, direction in signals if direction == "INPUT"], outputs,
                     {pin: kit.text(library[name][pin].function) for pin in outputs}, drive,
                     "tristate" if three_state else "logic", [port for port, _ in ports], f"kit cell {name}", [],
                     char.count_fingers(circuit, name), three_state)


def configuration(name, beside, ports, instances, library, circuit, recorded):
    """A configuration as blotra.kit measured it: its ports, devices and floating nodes from its circuit and the kit's
    Liberty, and the next state and kind that its walk recorded in the kit figures."""
    cell = kit.configuration_cell(name, beside, ports, instances, library, circuit)
    for key in ("function", "kind", "floating"):
        if key not in recorded:
            raise CompareError(f"the kit figures of {name} have no {key}; run make again")
    if recorded["floating"] != cell.floating:
        raise CompareError(f"the kit figures of {name} float {recorded['floating']}, its circuit {cell.floating}; "
                           "run make again")
    if set(recorded["function"]) != set(cell.outputs):
        raise CompareError(f"the kit figures of {name} give the next state of {sorted(recorded['function'])}, "
                           f"not of {cell.outputs}")
    return dataclasses.replace(cell, functions=dict(recorded["function"]), kind=recorded["kind"])


def check_droop(name, cell, profile):
    """A configuration's droop bench must probe each node that floats, and each of its holds must hold the output."""
    nodes = [f"v(xdut.{node.lower()})" for node in cell.floating]
    if profile is None or [profile.probe] != nodes:
        raise CompareError(f"{name}: its floating nodes are {nodes or 'none'}, and the droop bench probes "
                           f"{profile.probe if profile else 'nothing'}")
    pin = cell.outputs[0]
    for level, mover, vector in profile.holds:
        driven = dict(zip(profile.inputs, profile.driven[level]))
        before = {cell.next_state(pin, driven, held) for held in (0, 1)}
        if len(before) != 1:
            raise CompareError(f"{name}: {char.vector_text(driven)} does not set {pin}, so it cannot drive {level}")
        held = before.pop()
        after = cell.next_state(pin, dict(zip(profile.inputs, vector)), held)
        if after != held:
            raise CompareError(f"{name}: moving {mover} from {char.vector_text(driven)} takes {pin} from {held} to "
                               f"{after}, so it is no hold")


def study_cells(names):
    """The named cells that the library leaves out."""
    library = char.library_cells()
    return [name for name in names if name not in library]


def entries(extracted, runs, cells=None, chosen=None):
    """{name: Entry} of every row, ours first, then the kit's cells and configurations.

    chosen names our cells in place of OURS, and leaves out the kit cells that stand beside none of ours."""
    extracted, runs = pathlib.Path(extracted).resolve(), pathlib.Path(runs).resolve()
    cells = CELLS if cells is None else pathlib.Path(cells)
    names = OURS if chosen is None else list(dict.fromkeys(chosen))
    for name in names:
        if not (cells / name / "cell.toml").is_file():
            raise CompareError(f"no cell {name} in {cells}")
    lonely = ALONE if chosen is None else {}
    study = study_cells(names)
    for name in study:
        if not (extracted / f"{name}.spice").is_file():
            raise CompareError(f"no extracted netlist {extracted / f'{name}.spice'} of the study cell {name}; run "
                               f"signoff extract signoff/study.toml {name} first")
    circuit = kit.kit_file(kit.KIT_CIRCUIT)
    lef_text = kit.kit_file(kit.KIT_LEF).read_text()
    ours = {name: char.describe(name, cells) for name in names}
    beside = {kit_name: name for name, cell in ours.items() for kit_name in cell.kit}
    for name in lonely:
        if name in beside:
            raise CompareError(f"{name} stands beside {beside[name]}, and blotra.compare characterises it as a cell "
                               "that stands beside none of ours")
    kit_cells = list(dict.fromkeys([*beside, *lonely]))
    wrappers = kit.configurations(ours, circuit, cells)
    if not wrappers and chosen is None:
        raise CompareError(f"none of {', '.join(OURS)} names a kit configuration")
    # Every kit cell of a kit list is read here, so that one that the kit lacks is refused as blotra.kit refuses it.
    library = kit.read_liberty(kit.kit_file(kit.KIT_LIBERTY),
                               list(dict.fromkeys([*kit_cells, *(cell for _, _, instances in wrappers.values()
                                                                 for _, cell, _ in instances)])))
    recorded = read_json(KIT_FIGURES, "kit figures")

    found = {}
    for cell in ours.values():
        found[cell.name] = Entry(cell, pathlib.Path(extracted) / f"{cell.name}.spice",
                                 boundary_area(GDS / f"{cell.name}.gds"), "GDS boundary",
                                 droop=DROOP.get(cell.name), ours=True, alone=cell.name in study)
    for kit_name in kit_cells:
        if kit_name in beside:
            cell = kit.describe(kit_name, ours[beside[kit_name]], circuit, library[kit_name])
        else:
            cell = alone(kit_name, circuit, library, lonely[kit_name])
        found[kit_name] = Entry(cell, pathlib.Path(extracted) / f"{kit_name}.spice", kit.lef_area(lef_text, kit_name),
                                "LEF SIZE", beside.get(kit_name), DROOP.get(kit_name), alone=kit_name in lonely)
    netlists = pathlib.Path(runs) / "netlists"
    netlists.mkdir(parents=True, exist_ok=True)
    for name, (names, ports, instances) in wrappers.items():
        flat = netlists / f"{name}.spice"
        flat.write_text(kit.flatten(name, ports, instances, extracted))
        cell = configuration(name, [ours[other] for other in names], ports, instances, library, circuit,
                             figure(recorded, [name], "kit figures"))
        profile = DROOP.get(name)
        if cell.floating or profile:
            check_droop(name, cell, profile)
        found[name] = Entry(cell, flat, sum(kit.lef_area(lef_text, kit_cell) for _, kit_cell, _ in instances),
                            "LEF SIZE, sum of its cells", listed(names), profile, instances=instances)
    for entry in found.values():
        char.netlist(entry.cell, entry.netlist.parent)
    return found


# ENERGY
def stimulus(cell):
    """(moving inputs, {held input: level}, output level with the moving inputs at 0, at 1)."""
    if len(cell.outputs) != 1:
        raise CompareError(f"{cell.name}: the energy bench takes one output, and it has {cell.outputs}")
    pin = cell.outputs[0]
    moving = [name for name in cell.inputs if name not in HELD]
    held = {name: HELD[name] for name in cell.inputs if name in HELD}
    if not moving:
        raise CompareError(f"{cell.name}: no input moves")
    if cell.three_state and char.evaluate(cell.three_state[pin], {**held, **dict.fromkeys(moving, 0)}):
        raise CompareError(f"{cell.name}: the held inputs turn {pin} off")
    levels = []
    for level in (0, 1):
        inputs = {**held, **dict.fromkeys(moving, level)}
        if cell.kind == "holding":
            after = {cell.next_state(pin, inputs, before) for before in (0, 1)}
            if len(after) != 1:
                raise CompareError(f"{cell.name}: the moving inputs at {level} do not set {pin}")
            levels.append(after.pop())
        else:
            levels.append(cell.evaluate(pin, inputs))
    if levels[0] == levels[1]:
        raise CompareError(f"{cell.name}: the moving inputs do not switch {pin}")
    return moving, held, *levels


def energy_deck(cell, netlist, order, corner, slew_ns, load_pf):
    """(deck, times): the moving inputs rise and fall once, each edge followed by a settled stretch."""
    moving, held, _, _ = stimulus(cell)
    vdd = corner.vdd
    ramp = slew_ns * char.RAMP_PER_SLEW
    rise, fall = START_NS, START_NS + ramp + SETTLE_NS
    stop = fall + ramp + SETTLE_NS
    nodes = {"VDD": "vdd", "VSS": "vss", cell.outputs[0]: "out", **dict.fromkeys(moving, "in")}
    nodes.update({name: f"held_{name.lower()}" for name in held})
    lines = [f"* energy per transition of {cell.name} at {corner.name}", *char.header(corner), f'.include "{netlist}"',
             f"VDD vdd 0 {vdd:g}", "VSS vss 0 0",
             f"VIN in 0 PWL(0 0 {rise:g}n 0 {rise + ramp:.6g}n {vdd:g} {fall:.6g}n {vdd:g} {fall + ramp:.6g}n 0)"]
    lines += [f"VHELD_{name} held_{name.lower()} 0 {vdd * level:g}" for name, level in held.items()]
    lines += ["XDUT " + " ".join(nodes[port] for port in order) + f" {cell.name}", f"CL out 0 {load_pf:g}p",
              ".control", "set numdgt=10", f"tran 1p {stop:.6g}n 0 {STEP_NS:g}n",
              f"meas tran charge integ i(vdd) from={rise:g}n to={stop:.6g}n",
              f"meas tran leakhigh find i(vdd) at={fall - 0.01:.6g}n",
              f"meas tran leaklow find i(vdd) at={stop - 0.01:.6g}n",
              f"meas tran outhigh find v(out) at={fall - 0.01:.6g}n",
              f"meas tran outlow find v(out) at={stop - 0.01:.6g}n",
              'echo "energy $&charge $&leakhigh $&leaklow $&outhigh $&outlow"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", (rise, fall, stop)


def read_energy(output, cell, vdd, times):
    """Energy per output transition in fJ: the supply's charge over the cycle less its leakage, times VDD, over two."""
    found = [line.split()[1:] for line in output.splitlines() if line.split()[:1] == ["energy"]]
    if len(found) != 1 or len(found[0]) != 5:
        raise CompareError(f"{cell.name}: the energy run gives {len(found)} readable energy lines, not one")
    try:
        charge, leak_high, leak_low, out_high, out_low = (float(word) for word in found[0])
    except ValueError:
        raise CompareError(f"{cell.name}: a measurement of the energy run failed: {' '.join(found[0])}") from None
    if not all(math.isfinite(value) for value in (charge, leak_high, leak_low, out_high, out_low)):
        raise CompareError(f"{cell.name}: a measurement of the energy run is not finite")
    _, _, low, high = stimulus(cell)
    for what, value, level in (("high", out_high, high), ("low", out_low, low)):
        if abs(value - level * vdd) > 0.02 * vdd:
            raise CompareError(f"{cell.name}: with the inputs {what} the output settles at {value:.3f} V, not at {level}")
    rise, fall, stop = times
    # ngspice counts a source's current from its positive node through it, so a supply that delivers is negative.
    leakage = -(leak_high * (fall - rise) + leak_low * (stop - fall)) * 1e-9
    return (-charge - leakage) * vdd / 2 * 1e15


def energy(cell, netlist, folder, corner, slew_ns=verilog.SLEW_NS, load_pf=None):
    """(energy per transition in fJ, load in pF), by default at the datasheets' slew and load."""
    load = round(verilog.LOAD_PF * cell.drive, 6) if load_pf is None else load_pf
    path, order = char.netlist(cell, pathlib.Path(netlist).parent)
    deck, times = energy_deck(cell, path, order, corner, slew_ns, load)
    return read_energy(char.run(deck, folder), cell, corner.vdd, times), load


# DROOP
def droop(name, profile, netlist, folder, corner):
    """{each hold's droop, high_pct, low_pct}: keeper's droop bench of one subcircuit under the given profile."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("droop.txt", "droop.log"):
        (folder / stale).unlink(missing_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(char.header(corner)) + "\n")
    order = keeper.ports(netlist, name, profile, counted=False)
    deck, windows = keeper.droop_deck(name, order, header, netlist, corner.vdd, profile)
    keeper.simulate(deck, "droop", folder)
    columns = keeper.read_columns(folder / "droop.txt")
    times, values = columns[next(iter(columns))], keeper.column(columns, profile.probe, "droop.txt")
    return keeper.hold_figures(times, values, windows, corner.vdd)


# JOBS
def netlists(entry, extracted):
    driver = pathlib.Path(extracted).resolve() / f"{see.DRIVER}.spice"
    return [entry.netlist] if entry.netlist == driver else [entry.netlist, driver]


def job(task):
    """One ngspice run in its own folder. Returns (task, value)."""
    kind, name, entry, extracted, folder, corner, extra = task
    try:
        if kind == "energy":
            return task, energy(entry.cell, entry.netlist, folder, corner)
        if kind == "droop":
            return task, droop(name, entry.droop, entry.netlist, folder, corner)
        paths = netlists(entry, extracted)
        circuits = see.read_circuits(paths)
        dut, driver = see.circuit(circuits, name), see.circuit(circuits, see.DRIVER)
        if sorted(dut.ports) != sorted(entry.cell.ports):
            raise CompareError(f"{name}: the netlist's ports {dut.ports} differ from the circuit's {entry.cell.ports}")
        header = char.header(corner)
        if kind == "levels":
            _, state = extra
            found = see.levels(entry.cell, dut, driver, header, paths, corner.vdd, state, "levels", folder)
            return task, see.groups(dut, found, corner.vdd, driven=set(entry.cell.inputs))
        if kind == "hold":
            _, state = extra
            return task, see.hold(entry.cell, dut, driver, header, paths, corner.vdd, state, "hold", folder)
        if kind == "pair":
            *_, first, second = extra
            return task, see.pair_search(entry.cell, dut, driver, header, paths, corner.vdd, first, second, "pair",
                                         folder)
        *_, state, group, start = extra
        return task, see.search(entry.cell, dut, driver, header, paths, corner.vdd, state, group, "search", folder,
                                start=start)
    except (CompareError, char.CharacteriseError, see.SeeError, keeper.KeeperError, lef.LefError) as error:
        raise CompareError(f"{kind} of {name} in {folder}: {error}") from None


def study_rows(cell, groups, results):
    """The study's rows in the order of see.study: each state, each of its groups, with the strike time that set
    each figure."""
    rows = []
    for number, state in enumerate(see.states(cell)):
        for index, group in enumerate(groups[number]):
            if group.struck is None:
                result = see.Result(state, group)
            elif (number, index) in results:
                result = results[number, index]
            else:
                raise CompareError(f"{cell.name}: no search of {' '.join(group.members)} at {see.state_text(cell, state)}")
            rows.append({"state": see.state_text(cell, state), "inputs": dict(zip(cell.inputs, state.vector)),
                         "output": state.level, "members": list(group.members), "level": group.level,
                         "struck": group.struck, "charge_fc": result.charge_fc, "lost": result.lost,
                         "time": result.time, "leaked": result.leaked})
    return rows


class Study:
    """The single-event runs of one row: each state's levels and hold, each group's search at each strike time, and
    the pairs of each state once its groups are searched at every strike."""

    def __init__(self, name, entry, extracted, runs, corner):
        self.name, self.entry, self.extracted, self.corner = name, entry, str(extracted), corner
        self.folder = pathlib.Path(runs) / "see" / name
        self.times = see.strike_times(entry.cell)
        self.groups, self.starts, self.searches, self.results, self.pairs = {}, {}, {}, {}, {}

    def task(self, kind, folder, extra):
        return (kind, self.name, self.entry, self.extracted, str(self.folder / folder), self.corner, extra)

    def first_tasks(self):
        tasks = []
        for number, state in enumerate(see.states(self.entry.cell)):
            tasks.append(self.task("levels", f"state{number}", (number, state)))
            if see.LATE in self.times:
                tasks.append(self.task("hold", f"state{number}_hold", (number, state)))
        return tasks

    def sensitive(self, number):
        return [index for index, group in enumerate(self.groups[number]) if group.struck is not None]

    def searches_of(self, number, strike):
        """The search tasks of one state at one strike time, once what they need is known."""
        if number not in self.groups or strike == see.LATE and number not in self.starts:
            return []
        state = see.states(self.entry.cell)[number]
        start = self.starts.get(number) if strike == see.LATE else None
        suffix = "" if strike == see.EARLY else f"_{strike}"
        return [self.task("search", f"state{number}_group{index}{suffix}",
                          (number, index, strike, state, self.groups[number][index], start))
                for index in self.sensitive(number)]

    def take(self, kind, extra, value):
        """Records one finished run and returns the runs that it makes possible."""
        if kind == "levels":
            number, _ = extra
            self.groups[number] = value
            return [task for strike in self.times for task in self.searches_of(number, strike)]
        if kind == "hold":
            number, _ = extra
            self.starts[number] = value
            return self.searches_of(number, see.LATE)
        if kind == "pair":
            number, first, second, strike, *_ = extra
            self.pairs[number, first, second, strike] = value
            return []
        number, index, strike, *_ = extra
        if strike == see.LATE:
            # Both results of a late pair must carry the one start of their state, which the pair's run checks.
            value = dataclasses.replace(value, start=self.starts[number])
        self.searches[number, index, strike] = value
        sensitive = self.sensitive(number)
        if not all((number, k, each) in self.searches for k in sensitive for each in self.times):
            return []
        tasks = []
        for k in sensitive:
            self.results[number, k] = see.lesser([self.searches[number, k, each] for each in self.times])
        for each in self.times:
            suffix = "" if each == see.EARLY else f"_{each}"
            for first, second in itertools.combinations(sensitive, 2):
                tasks.append(self.task("pair", f"state{number}_pair{first}_{second}{suffix}",
                                       (number, first, second, each, see.at_time(self.results[number, first], each),
                                        see.at_time(self.results[number, second], each))))
        return tasks

    def rows(self):
        return study_rows(self.entry.cell, self.groups, self.results)

    def pair_rows(self):
        order = {strike: position for position, strike in enumerate(see.TIMES)}
        keys = sorted(self.pairs, key=lambda key: (key[0], order[key[3]], key[1], key[2]))
        return see.pair_rows(self.entry.cell, [self.pairs[key] for key in keys])


# POOL
STOPPING = (signal.SIGINT, signal.SIGTERM)


def terminated(program, owner, number, frame):
    # A worker forked before its initializer has run still holds this handler, and leaves the stop to its parent.
    if os.getpid() != owner:
        return
    char.stop_descendants()
    sys.stdout.flush()
    print(f"error: {program} stopped by {signal.Signals(number).name}, after killing its workers and their "
          "ngspice runs", file=sys.stderr, flush=True)
    os._exit(128 + number)


@contextlib.contextmanager
def termination_guard(program="blotra.compare"):
    """While it is in use, a SIGINT or SIGTERM to this process kills its workers and their ngspice runs before it
    exits with one line that names the program."""
    handler = functools.partial(terminated, program, os.getpid())
    previous = {number: signal.signal(number, handler) for number in STOPPING}
    try:
        yield
    finally:
        for number, action in previous.items():
            signal.signal(number, action)


def start_worker(parent):
    """A worker of the pool ignores SIGINT, so that a Ctrl-C at the terminal, which reaches every process of the
    group, is handled by the process that started the pool alone. An ngspice run ends on it all the same, and that
    process then kills whatever is left."""
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    char.start_worker(parent)


def run_jobs(tasks, workers, take, work=job):
    """Runs each task as a job of one pool, and the tasks that take(task, value) returns as each job ends.

    A job returns (task, value). The CompareError of each failed job is raised together once the pool is done."""
    failures = []
    # Workers are forked, so that each one is a child of the thread that asks for its death signal.
    with ProcessPoolExecutor(max_workers=workers, mp_context=multiprocessing.get_context("fork"),
                             initializer=start_worker, initargs=(os.getpid(),)) as pool:
        pending = {pool.submit(work, task) for task in tasks}
        while pending:
            done, pending = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                try:
                    task, value = future.result()
                except CompareError as error:
                    failures.append(str(error))
                    continue
                except BrokenProcessPool:
                    raise CompareError("a worker of the pool ended before its job was done") from None
                pending |= {pool.submit(work, later) for later in take(task, value)}
    if failures:
        raise CompareError("; ".join(sorted(failures)))


def measure(found, extracted, runs, workers, tt, hot):
    """{name: record} of every row, with every ngspice run a job of one pool."""
    runs = pathlib.Path(runs)
    tasks = []
    studies = {name: Study(name, entry, extracted, runs, tt) for name, entry in found.items()}
    for name, entry in found.items():
        tasks.append(("energy", name, entry, str(extracted), str(runs / "energy" / name), tt, None))
        if entry.droop:
            tasks.append(("droop", name, entry, str(extracted), str(runs / "droop" / name), hot, None))
        tasks += studies[name].first_tasks()
    records = {name: {} for name in found}

    def take(task, value):
        kind, name, _, _, _, _, extra = task
        if kind in ("energy", "droop"):
            records[name][kind] = value
            return []
        return studies[name].take(kind, extra, value)
    run_jobs(tasks, workers, take)
    written = {}
    for name, entry in found.items():
        record = records[name]
        load_pf = record["energy"][1]
        point = ",".join(map(str, char.point(entry.cell, verilog.SLEW_NS, load_pf)))
        written[name] = {"name": name, "beside": entry.beside, "kind": entry.cell.kind,
                         "function": entry.cell.functions, "floating": entry.cell.floating,
                         "cells": [cell for _, cell, _ in entry.instances] if entry.instances else None,
                         "area_um2": entry.area_um2, "area_source": entry.area_source, "energy_fj": record["energy"][0],
                         "slew_ps": verilog.SLEW_NS * 1000, "load_ff": load_pf * 1000, "point": point,
                         "droop": record.get("droop"), "see": studies[name].rows(), "pairs": studies[name].pair_rows()}
    return written


def characterise_alone(found, runs, workers):
    """The tt figures of the kit cells that blotra.kit does not characterise and of the study cells, which have no
    Liberty, as blotra.kit and blotra.liberty would write them."""
    cells = {name: entry.cell for name, entry in found.items() if entry.alone}
    if not cells:
        return {}
    folder = pathlib.Path(found[next(iter(cells))].netlist).parent
    results, _, corners, _ = char.characterise(list(cells), [kit.CORNER], folder, pathlib.Path(runs) / "char",
                                               workers, cells=cells)
    return liberty.results_json(results, corners)[kit.CORNER]


# SPACING
def owners(entry):
    """{(NET, kind): {instance}}: the kit cells of a configuration whose n or p diffusion lies on each net."""
    try:
        circuits = see.read_circuits([entry.netlist])
        dut = see.circuit(circuits, entry.cell.name, str(entry.netlist))
    except see.SeeError as error:
        raise CompareError(str(error)) from None
    found = {}
    for device in dut.devices:
        instance = [name for name, _, _ in entry.instances if device.name.upper().endswith("_" + name.upper())]
        if len(instance) != 1:
            raise CompareError(f"{entry.netlist}: device {device.name} belongs to {len(instance)} kit cells, not one")
        for net in (device.drain, device.source):
            found.setdefault((net.upper(), device.kind), set()).add(instance[0])
    return found


@functools.lru_cache(maxsize=None)
def kit_diffusions(cell, extracted):
    """{NET: {kind: Region}} of a kit cell in the kit's GDS, named by its extracted netlist."""
    try:
        mapped = spacing.netmap.diffusions(kit.kit_file(KIT_GDS), cell, pathlib.Path(extracted) / f"{cell}.spice")
    except spacing.netmap.NetmapError as error:
        raise CompareError(str(error)) from None
    return {net.upper(): regions for net, regions in mapped.items()}


def configuration_distance(name, entry, pair, owned, extracted):
    """(um, where) of a pair of a configuration that holds no input, from the owners of its nets' diffusion. Where
    the diffusion that both strikes need lies in one kit cell, the pair is measured in the kit's layout of that cell;
    where it spans two, the distance is their placement's, and None."""
    sides = []
    for side in ("first", "second"):
        needed = spacing.kind(pair[side])
        cells = set().union(*(owned.get((member.upper(), needed), set()) for member in pair[side]["members"]))
        if not cells:
            raise CompareError(f"{name}: the group {' '.join(pair[side]['members'])} owns no {needed} diffusion")
        sides.append(cells)
    cells = {instance: cell for instance, cell, _ in entry.instances}
    both = sorted(sides[0] | sides[1])
    if len(both) != 1:
        return None, f"spans {listed(f'{instance} ({cells[instance]})' for instance in both)}, set by their placement"
    instance = both[0]
    connections = next(nets for found, _, nets in entry.instances if found == instance)
    diffusions = kit_diffusions(cells[instance], str(extracted))
    suffix = "_" + instance.upper()

    def lookup(net, wanted):
        region = spacing.db.Region()
        ports = [port.upper() for port, wired in connections.items() if wired.upper() == net]
        inner = [net[:-len(suffix)]] if net.endswith(suffix) else []
        for kit_net in ports + inner:
            region += diffusions.get(kit_net, {}).get(wanted, spacing.db.Region())
        return region
    return spacing.pair_distance(pair, lookup, name), f"{instance} ({cells[instance]}), the kit's layout"


def pair_spacing(records, found, def_path=None, gds=None, extracted=char.EXTRACTED):
    """Adds to each co-sensitized pair of every record its distance in um and where it was measured.

    A pair inside a cell is measured on the cell's GDS. A pair that holds an input is measured in the routed block
    where the cell is a merge stage of it, and is left to placement otherwise. A configuration's pair is measured in
    the kit's layout where one kit cell holds it."""
    for name, record in records.items():
        entry = found[name]
        listed = [pair for pair in record["pairs"] if pair["co_sensitized"]]
        inputs = {pin.upper() for pin in entry.cell.inputs}
        diffusions, owned = None, None
        for pair in listed:
            members = {member.upper() for side in ("first", "second") for member in pair[side]["members"]}
            if entry.instances and members & inputs:
                pair["distance_um"], pair["where"] = None, "a driver of an input, set by placement"
                continue
            if entry.instances:
                owned = owned or owners(entry)
                pair["distance_um"], pair["where"] = configuration_distance(name, entry, pair, owned, extracted)
                continue
            if diffusions is None:
                if not entry.ours:
                    layout = kit.kit_file(KIT_GDS)
                    try:
                        mapped = spacing.netmap.diffusions(layout, name, entry.netlist)
                    except spacing.netmap.NetmapError as error:
                        raise CompareError(str(error)) from None
                    diffusions = {net.upper(): regions for net, regions in mapped.items()}
                else:
                    diffusions = spacing.layout_diffusions(name, entry.netlist, GDS)
            if members & inputs:
                if name in spacing.STAGES:
                    ((_, apart, where),) = spacing.pair_distances(name, entry.cell.inputs, [pair], diffusions,
                                                                 GDS, def_path, gds)
                    pair["distance_um"], pair["where"] = apart, where
                else:
                    pair["distance_um"], pair["where"] = None, "a driver of an input, set by placement"
            else:
                pair["distance_um"] = spacing.pair_distance(pair, spacing.cell_lookup(diffusions), name)
                pair["where"] = "the cell's layout"
    return records


# TABLES
def read_json(path, what):
    try:
        return json.loads(pathlib.Path(path).read_text())
    except OSError:
        raise CompareError(f"no {what} {path}; run make first") from None
    except json.JSONDecodeError as error:
        raise CompareError(f"{path}: cannot read the {what} ({error})") from None


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CompareError(f"{what} is {value!r}, not a number")
    return float(value)


def figure(data, keys, what):
    for key in keys:
        if not isinstance(data, dict) or key not in data:
            raise CompareError(f"{what}: no {key}")
        data = data[key]
    return data


def slowest(name, figures, index):
    """(delay in ps, arc text) of the slowest output edge over the cell's arcs that are not enable or disable arcs."""
    arcs = figure(figures, ["arcs"], name)
    found = []
    for tag, arc in arcs.items():
        if arc.get("timing", "combinational") != "combinational":
            continue
        point = figure(arc, ["points", index], f"{name} arc {tag}")
        for edge in ("rise", "fall"):
            if edge in point:
                delay = number(figure(point, [edge], f"{name} arc {tag}")[0], f"{name} arc {tag} {edge} delay")
                when = f" when {arc['when']}" if arc.get("when") else ""
                found.append((delay * 1000, f"{arc['related']} to {arc['pin']} {edge}{when}"))
    if not found:
        raise CompareError(f"{name}: no data arc at point {index}")
    return max(found, key=lambda pair: pair[0])


def least(rows, keep):
    """(charge in fC or None above the highest, the row that sets it) over the sensitive rows that keep picks, or
    None where no such row is sensitive."""
    sensitive = [row for row in rows if keep(row) and row["struck"]]
    if not sensitive:
        return None
    numbers = [row for row in sensitive if row["charge_fc"] is not None]
    for row in numbers:
        number(row["charge_fc"], f"critical charge of {' '.join(row['members'])} at {row['state']}")
    if not numbers:
        return None, None
    lowest = min(numbers, key=lambda row: row["charge_fc"])
    return lowest["charge_fc"], lowest


def charge_text(found, detail=True):
    if found is None:
        return "not sensitive"
    charge, row = found
    if charge is None:
        return f"above {see.HIGHEST_FC:g}"
    late = row.get("time") == see.LATE
    if row.get("leaked"):
        text = "leaked"
    elif charge == see.BELOW_FC:
        text = f"below {see.LOWEST_FC:g}"
    else:
        text = f"{charge:.2f}"
    if not detail:
        return text + (" (late)" if late else "")
    return f"{text} ({' '.join(row['members'])}, {row['state']}{', late' if late else ''})"


def row(name, record, delays, index):
    """The figures of one row of the summary, each a column."""
    for key in ("area_um2", "energy_fj", "see"):
        figure(record, [key], f"record of {name}")
    rows = record["see"]
    if not isinstance(rows, list) or not rows:
        raise CompareError(f"record of {name}: the study holds no group")
    for entry in rows:
        for key in ("state", "output", "members", "level", "struck", "charge_fc"):
            figure(entry, [key], f"record of {name}, a group")
    delay, arc = slowest(name, figure(delays, [name], "the characterisation"), index)
    found = {"cell": name, "area_um2": number(record["area_um2"], f"{name} area"),
             "energy_fj": number(record["energy_fj"], f"{name} energy"), "delay_ps": delay, "delay_arc": arc,
             "least_0": least(rows, lambda entry: entry["output"] == 0),
             "least_1": least(rows, lambda entry: entry["output"] == 1), "droop": None}
    if record.get("droop") is not None:
        found["droop"] = {level: number(figure(record["droop"], [f"{level}_pct"], f"{name} droop"),
                                        f"{name} droop {level}") for level in ("high", "low")}
    found["pairs"] = listed_pairs(name, figure(record, ["pairs"], f"record of {name}"))
    return found


def listed_pairs(name, pairs):
    """The co-sensitized pairs of a record, each with its distance checked, a number or None where placement sets it."""
    if not isinstance(pairs, list):
        raise CompareError(f"record of {name}: the pairs are not a list")
    listed = []
    for pair in pairs:
        for key in ("state", "first", "second", "charge_fc", "threshold_fc", "co_sensitized"):
            figure(pair, [key], f"record of {name}, a pair")
        if not pair["co_sensitized"]:
            continue
        for key in ("distance_um", "where"):
            figure(pair, [key], f"record of {name}, a co-sensitized pair")
        if pair["distance_um"] is not None:
            number(pair["distance_um"], f"{name} pair distance")
        number(pair["charge_fc"], f"{name} pair charge")
        listed.append(pair)
    return listed


def spacing_text(found):
    measured = [pair for pair in found["pairs"] if pair["distance_um"] is not None]
    if not found["pairs"]:
        return "no pair"
    if not measured:
        return "set by placement"
    nearest = min(measured, key=lambda pair: pair["distance_um"])
    return f"{nearest['distance_um']:.3f} ({pair_names(nearest)}, {nearest['where']})"


def pair_names(pair):
    return f"{' '.join(pair['first']['members'])} with {' '.join(pair['second']['members'])}"


def node_rows(rows):
    """{node: {level: least}} over every net that a group of the study holds."""
    nodes = list(dict.fromkeys(member for entry in rows for member in entry["members"]))
    return {node: {level: least(rows, lambda entry, node=node, level=level: node in entry["members"]
                                and entry["level"] == level)
                   if any(node in entry["members"] and entry["level"] == level for entry in rows) else "never"
                   for level in (1, 0)} for node in nodes}


def droop_text(found):
    if found["droop"] is None:
        return "no floating node"
    return f"{found['droop']['high']:.2f} / {found['droop']['low']:.2f}"


# Each column of the summary: its heading and how a row's figures read in it
COLUMNS = [("cell", lambda found: found["cell"]),
           ("area (um2)", lambda found: f"{found['area_um2']:.2f}"),
           ("energy per transition (fJ)", lambda found: f"{found['energy_fj']:.2f}"),
           ("delay (ps), slowest edge", lambda found: f"{found['delay_ps']:.1f} ({found['delay_arc']})"),
           ("least charge, output at 0 (fC)", lambda found: charge_text(found["least_0"])),
           ("least charge, output at 1 (fC)", lambda found: charge_text(found["least_1"])),
           ("floating-node droop, high / low (% of VDD)", droop_text),
           ("co-sensitized pairs", lambda found: str(len(found["pairs"]))),
           ("least pair spacing (um)", spacing_text)]


def summary(figures):
    lines = ["| " + " | ".join(heading for heading, _ in COLUMNS) + " |", "|---" * len(COLUMNS) + "|"]
    for found in figures.values():
        lines.append("| " + " | ".join(text(found) for _, text in COLUMNS) + " |")
    return lines


def detail(name, rows):
    lines = [f"### {name}", "", "| node | at 1 (fC) | at 0 (fC) |", "|---|---|---|"]
    for node, levels in node_rows(rows).items():
        cells = [value if value == "never" else charge_text(value, detail=False) for value in levels.values()]
        lines.append(f"| {node} | {cells[0]} | {cells[1]} |")
    return lines


def listed(names):
    names = list(names)
    return ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else "".join(names)


def single_driver(name, rows, inputs):
    """{input: {level: least}}: the least charge of a strike on the group of one input alone, in the states in which
    every input stands at that level, or None where none of them has such a group."""
    for entry in rows:
        if not isinstance(figure(entry, ["inputs"], f"record of {name}, a group"), dict):
            raise CompareError(f"record of {name}: the inputs of a group are not a table")
    return {pin: {level: least(rows, lambda entry, pin=pin, level=level: pin in entry["members"]
                               and set(entry["inputs"].values()) == {level})
                  for level in (0, 1)} for pin in inputs}


def configuration_lines(records):
    """The table of the kit's configurations: their cells, the next state that blotra.kit measured and their
    floating nodes."""
    lines = ["| configuration | beside | cells | next state | floating node |", "|---|---|---|---|---|"]
    for name, record in records.items():
        cells = figure(record, ["cells"], f"record of {name}")
        if not cells:
            continue
        # A bar inside a Markdown table cell must be escaped, or it splits the cell.
        function = ", ".join(f"{pin} = {text}".replace("|", "\\|")
                             for pin, text in figure(record, ["function"], f"record of {name}").items())
        floating = figure(record, ["floating"], f"record of {name}")
        nodes = ", ".join(f"{node} when {condition}" for node, condition in floating.items()) if floating else "none"
        lines.append(f"| {name} | {record['beside']} | {', '.join(cells)} | {function} | {nodes} |")
    return lines


def sentence_list(parts):
    """Parts joined as one clause: a, b, and c."""
    if len(parts) < 3:
        return " and ".join(parts)
    return ", ".join(parts[:-1]) + ", and " + parts[-1]


def energy_text(names, records):
    """The bench's sentence on the inputs that one source moves and those that stay at 0."""
    inputs = {pin for name in names for entry in records[name]["see"] for pin in entry.get("inputs", {})}
    held = [name for name in HELD if name in inputs]
    joined = []
    if any(records[name].get("kind") == "holding" for name in names):
        joined.append("the two inputs of a C-element")
    if "sg13g2_mux2_1" in names:
        joined.append("the two data inputs of the mux")
    text = "Every input moves with one ideal source"
    if held:
        text += f" but {listed(held)}, which {'stays' if len(held) == 1 else 'stay'} at 0"
    return text + (f", so {' and '.join(joined)} carry one signal." if joined else ".")


def alone_text(chosen, study):
    """The bench's sentence on the cells that blotra.compare characterises itself."""
    texts = []
    if chosen is None:
        texts.append(f"{listed(ALONE)} stands beside none of our cells, so blotra.compare characterises it with the "
                     "same code at tt.")
    if study:
        texts.append(f"{listed(study)} {'is a study cell' if len(study) == 1 else 'are study cells'} with no Liberty, "
                     f"so blotra.compare characterises {'it' if len(study) == 1 else 'them'} with the same code at tt.")
    return " ".join(texts)


def droop_bench_text(droops):
    """The bench's sentences on where each floating node is probed and how the kit's cells float it."""
    profiles = [DROOP.get(name) for name in droops]
    probes = []
    if keeper.CELEMENT in profiles:
        probes.append(("C-elements", "at XB with no load"))
    if keeper.TRISTATE in profiles or BUFFER in profiles:
        probes.append(("three-state cells", f"at Z with {keeper.TRISTATE.load_pf * 1000:g} fF"))
    if MERGE in profiles or HOLDER in profiles:
        probes.append(("kit three-state merges", "at M with no load on X"))
    texts = []
    if probes:
        (subject, where), *others = probes
        texts.append(sentence_list([f"The {subject} are probed {where}",
                                    *(f"the {other} {place}" for other, place in others)]) + ".")
    profiled = [name for name in droops if DROOP.get(name) is keeper.TRISTATE and name != "hr_einvn_2"]
    if profiled:
        text = f"{listed(profiled)} {'runs' if len(profiled) == 1 else 'run'} the profile of hr_einvn_2"
        if BUFFER in profiles:
            text += ", and sg13g2_ebufn_2 the same holds with A at the level held"
        texts.append(text + ".")
    toggled = sorted({profile.toggled for profile in profiles if profile is not None and profile.toggled})
    if toggled:
        texts.append(f"Each hold of a three-state cell is run a second time with {listed(toggled)} toggling at "
                     f"{1000 / keeper.TOGGLE_PERIOD_NS:g} MHz while Z floats, and the worse of the two counts.")
    if MERGE in profiles or HOLDER in profiles:
        texts.append("A kit three-state merge floats M by moving A, because an edge of B reaches M before "
                     "sg13g2_einvn_2 turns off.")
    if HOLDER in profiles:
        texts.append("The one with the holder also holds M low after a fall of B, which its measured next state "
                     "gives, and that hold is run too.")
    return " ".join(texts)


def hold_lines(records, names):
    """The table of each hold of the droop bench, in the order of the bench."""
    lines = ["| cell | level | input moved | input toggling | droop (% of VDD) |", "|---|---|---|---|---|"]
    for name in names:
        found = records[name].get("droop")
        if found is None:
            continue
        if name not in DROOP:
            raise CompareError(f"record of {name}: a droop, and blotra.compare has no droop bench of {name}")
        for level, mover, _, toggled in keeper.schedule(DROOP[name])[1]:
            key = f"{keeper.hold_name(level, mover, toggled)}_pct"
            value = number(figure(found, [key], f"{name} droop"), f"{name} droop {key}")
            lines.append(f"| {name} | {level} | {mover} | {toggled or 'none'} | {value:.2f} |")
    return lines


def document(records, delays, commit, seconds, workers, chosen=None, study=()):
    """The text of doc/comparison.md from the records of a run and the tt figures of the characterisation.

    chosen names the cells of a run with --cells, and study those of them that blotra.compare characterised."""
    names = list(records)
    for name in names:
        if records[name] is None:
            raise CompareError(f"no record of {name}")
    figures = {name: row(name, records[name], delays, figure(records[name], ["point"], f"record of {name}"))
               for name in names}
    slews = {number(figure(record, ["slew_ps"], f"record of {name}"), f"{name} slew") for name, record in records.items()}
    if len(slews) != 1:
        raise CompareError(f"the records give the slews {sorted(slews)} ps, not one")
    slew, load_unit = slews.pop(), verilog.LOAD_PF * 1000
    droops = [name for name in names if records[name].get("droop") is not None]
    pairs = [f"{name} beside {records[name]['beside']}" for name in names if records[name].get("beside")]
    lonely = [name for name in names if name.startswith("sg13g2_") and not records[name].get("beside")]
    merges = [name for name in names if figure(records[name], ["kind"], f"record of {name}") == "holding"]
    configured = configuration_lines(records)
    if chosen is None:
        generator, title = "blotra.compare", "# Comparison with the kit"
        opening = ("We set our merge stages, inverter and buffer beside the kit's nearest cells and beside "
                   "configurations of kit cells that do a merge stage's job,")
    else:
        generator, title = f"blotra.compare --cells {' '.join(chosen)}", f"# {listed(chosen)} beside the kit"
        opening = (f"We set {listed(chosen)} beside the kit's nearest cells"
                   + (" and beside configurations of kit cells that do a merge stage's job," if len(configured) > 2
                      else ","))
    kit_rows = "No kit cell stands beside them."
    if pairs:
        kit_rows = "The kit's rows stand " + listed(pairs) + (f". {listed(lonely)} stands beside none of ours yet."
                                                              if lonely else ".")
    droop_words = droop_bench_text(droops)
    if "kit_c_element" in names:
        droop_words += " The kit C-element holds in a loop and has no floating node."
    lines = [f"<!-- Generated by {generator} on commit {commit}; do not edit. -->", title, "",
             f"{opening} each row from the netlist that `signoff extract` writes from its "
             f"layout. blotra.compare wrote this page with --workers {workers} on commit {commit}, in {seconds:.0f} s.",
             "", kit_rows, "",
             *(["## Kit configurations", "",
                "A configuration is the extracted netlists of its kit cells joined into one. Its next state is the one "
                "that blotra.kit measured in the run of `make` that this page reads, by walking that netlist at tt "
                "through every input move from each state that it reaches. Every row of a configuration is measured "
                "in the states that this next state reaches, and each floating node is one that no kit output drives "
                "under the condition given, as the kit's Liberty reads.", "", *configured, ""]
               if len(configured) > 2 else []),
             "## Bench", "",
             "- Area is the cell boundary: layer 189/4 of our GDS, and the LEF SIZE of a kit cell."
             + (" A configuration's area is the sum of the LEF sizes of its cells." if len(configured) > 2 else ""),
             f"- All figures but the droop are at tt, 1.2 V and 25 C, at an input slew of {slew:g} ps and a load of "
             f"{load_unit:g} fF for each unit of drive, the point of the datasheets.",
             "- Energy is the charge that VDD delivers over one full input cycle, less the leakage of the two settled "
             "states, times VDD and over the two output transitions. The load's charge is in it. "
             + energy_text(names, records),
             "- Delay is the slowest output edge at that point over the cell's arcs, without the enable and disable "
             "arcs, from the tt figures of blotra.liberty for our cells and of blotra.kit for the kit's cells and "
             "configurations, as `make` last wrote them. " + alone_text(chosen, study),
             "- Critical charge comes from the full single-event study of blotra.see at tt: every struck group in every "
             "state, an extracted hr_inv_2 driving each input and four hr_inv_2 inputs on the output, as in the "
             "gating benches. A holding or three-state cell, and a configuration, is struck early, 2 ns after the "
             "state's last edge, and again at the end of the droop bench's 1 us hold, and each group gives the lesser "
             "charge, marked late where the late strike set it. We split the study into one ngspice run for each "
             "state's levels, one for its hold and one for each group's search at each strike time. \"above 200\" "
             "marks a group that 200 fC does not upset, \"below 0.5\" one that 0.5 fC upsets at the late strike, and "
             "\"leaked\" a state whose output has left its level before the late strike.",
             f"- Droop is the bench of blotra.keeper, the worse of its 1 us holds at each level, run with the tt models at "
             f"{DROOP_TEMP:g} C and 1.2 V on {listed(droops)}. {droop_words}",
             "- The pair search strikes every two sensitive groups of a state at once with equal charge, from the "
             "pair's threshold: 200 fC where neither group upsets the cell alone, 0.7 of the charge at which two "
             "linearly adding strikes would upset it otherwise. A pair that upsets there is co-sensitized and is "
             "bisected down to its critical charge. A pair inside a cell is measured on the cell's GDS, whose nets "
             "blotra.netmap names from the extracted netlist, and a pair with an input of a merge stage over every "
             "lane of the routed block."
             + (" A configuration's pair without an input is measured on the kit's layout of the one kit cell that "
                "holds the diffusion that both strikes need. Where that diffusion lies in two kit cells, their "
                "placement sets the distance, and the table leaves it empty." if len(configured) > 2 else ""),
             "- `tests/built/test_compare_hand.py` checks the energy bench on hr_inv_2 against C V^2 / 2 of its load "
             "and wiring, and against the energy that five times the load adds.", "",
             "## Summary", "",
             "Each least charge names the group and state that set it.", "", *summary(figures),
             *(["", "## Strike on one copy's driver", "",
                "A merge stage exists to reject a strike on the driver of one of its two copies while they agree. Each "
                "figure is the least critical charge of the group that holds one input, in the states in which every "
                "input stands at the level given. \"above 200\" marks a strike that 200 fC does not pass through.", "",
                "| cell | struck input | inputs at 0 (fC) | inputs at 1 (fC) |", "|---|---|---|---|"]
               if merges else [])]
    for name in merges:
        inputs = list(dict.fromkeys(pin for entry in records[name]["see"] for pin in entry["inputs"]))
        for pin, levels in single_driver(name, records[name]["see"], inputs).items():
            lines.append(f"| {name} | {pin} | {charge_text(levels[0], detail=False)} "
                         f"| {charge_text(levels[1], detail=False)} |")
    if chosen and droops:
        lines += ["", "## Droop of each hold", "",
                  "Each 1 us hold of the droop bench, from the same runs as the summary, which gives the worse hold of "
                  "each level.", "", *hold_lines(records, names)]
    lines += ["", "## Critical charge of each node", "",
              "Each node's least critical charge over the states in which it stands at 1 and at 0. A node is struck "
              "through its group, so nodes that share a channel in a state share its figure. \"never\" marks a level "
              "at which the node never stands, and \"not sensitive\" one at which no group that holds it has the "
              "diffusion that a strike needs."]
    for name in names:
        lines += ["", *detail(name, records[name]["see"])]
    lines += ["", "## Co-sensitized pairs", "",
              "Every co-sensitized pair of the pair search at each strike time, with the equal charge on each group that "
              "upsets the cell and the threshold below which the pair is listed. A distance is measured on the diffusion that the strike "
              "needs. A pair that holds an input of a cell that is no merge or three-state stage of the block is left to "
              "the placement of its drivers.", "",
              "| cell | state | pair | pair charge (fC) | threshold (fC) | distance (um) | measured in |",
              "|---|---|---|---|---|---|---|"]
    for name in names:
        for pair in figures[name]["pairs"]:
            distance = "" if pair["distance_um"] is None else f"{pair['distance_um']:.3f}"
            late = ", late" if pair.get("time") == see.LATE else ""
            charge = f"below {see.LOWEST_FC:g}" if pair["charge_fc"] == see.BELOW_FC else f"{pair['charge_fc']:.2f}"
            lines.append(f"| {name} | {pair['state']}{late} | {pair_names(pair)} | {charge} "
                         f"| {pair['threshold_fc']:.2f} | {distance} | {pair['where']} |")
    return "\n".join(lines) + "\n"


def read_records(folder, names):
    folder = pathlib.Path(folder)
    return {name: read_json(folder / f"{name}.json", f"record of {name}") for name in names}


def read_delays(extra):
    """{cell: tt figures} of our cells, the kit's and those that blotra.compare characterises."""
    ours = figure(read_json(FIGURES, "characterisation figures"), ["tt"], str(FIGURES))
    kits = read_json(KIT_FIGURES, "kit figures")
    return {**ours, **kits, **extra}


def writable(path, what):
    """Refuses a file that cannot be written before any run starts. A file that exists is opened to append, which
    leaves it as it is, and one that does not is made and removed."""
    path = pathlib.Path(path)
    existed = path.exists()
    try:
        with path.open("a"):
            pass
        if not existed:
            path.unlink()
    except OSError as error:
        raise CompareError(f"cannot write {what} {path} ({error.strerror})") from None


def writable_folder(path, what):
    path = pathlib.Path(path)
    try:
        path.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryFile(dir=path):
            pass
    except OSError as error:
        raise CompareError(f"cannot write {what} in {path} ({error.strerror})") from None


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise CompareError(f"git names no commit: {result.stderr.strip()}")
    return result.stdout.strip()


def write_comparison(arguments):
    start = time.monotonic()
    runs = pathlib.Path(arguments.runs)
    chosen = list(dict.fromkeys(arguments.cells)) if arguments.cells else None
    try:
        if arguments.workers < 1:
            raise CompareError(f"--workers {arguments.workers} is fewer than one")
        # A run of chosen cells writes part of the comparison, which must not take the place of the whole.
        if chosen and pathlib.Path(arguments.out).resolve() == OUT.resolve():
            raise CompareError(f"--cells writes part of the comparison, so it needs an --out other than {OUT.relative_to(ROOT)}")
        writable(arguments.out, "the comparison table")
        writable_folder(runs, "the runs")
        found = entries(arguments.extracted, runs, chosen=chosen)
        names = list(found)
        study = [name for name, entry in found.items() if entry.ours and entry.alone]
        extra = characterise_alone(found, runs, arguments.workers)
        (runs / "alone.json").write_text(json.dumps(extra, indent=1, sort_keys=True) + "\n")
        tt = char.corners()["tt"]
        hot = dataclasses.replace(tt, temp=DROOP_TEMP)
        records = pair_spacing(measure(found, arguments.extracted, runs, arguments.workers, tt, hot), found,
                               extracted=arguments.extracted)
        folder = runs / "records"
        folder.mkdir(parents=True, exist_ok=True)
        for name, record in records.items():
            (folder / f"{name}.json").write_text(json.dumps(record, indent=1) + "\n")
        text = document(read_records(folder, names), read_delays(extra), commit(), time.monotonic() - start,
                        arguments.workers, chosen, study)
    except (CompareError, char.CharacteriseError, see.SeeError, keeper.KeeperError, lef.LefError,
            spacing.SpacingError, block.BlockError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    try:
        pathlib.Path(arguments.out).write_text(text)
    except OSError as error:
        print(f"error: cannot write the comparison table {arguments.out} ({error.strerror})", file=sys.stderr)
        return 1
    print(f"compared {len(names)} cells in {time.monotonic() - start:.0f} s with {arguments.workers} workers; "
          f"wrote {arguments.out}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blotra.compare",
                                     description="Measure our cells and the kit's nearest ones and write the "
                                                 "comparison table.")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice runs at once, one thread each; by default one for each core")
    parser.add_argument("--cells", nargs="+", help="our cells to set beside the kit cells that their kit lists name, in "
                                                  "place of the whole comparison; a study cell is characterised here")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--runs", default=str(RUNS), help="folder of the runs, one folder for each job")
    parser.add_argument("--extracted", default=str(char.EXTRACTED))
    arguments = parser.parse_args(argv)
    with termination_guard():
        return write_comparison(arguments)


if __name__ == "__main__":
    sys.exit(main())
