import re
import shutil
import subprocess

import pytest

from blotra import characterise as char, ngspice, tristate

from conftest import ROOT

CELL = "hr_einvn_2"
LIBERTY = ROOT / "build" / "lib" / "hr_tt.lib"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
RUNS = ROOT / "build" / "sta_tristate"
SLEW_NS = 0.04
LOADS_FF = (2, 12)
EDGES = ("rise", "fall")
# OpenSTA's delay against ngspice's: within 2% or 2 ps, whichever is wider
TOLERANCE_PCT = 2.0
TOLERANCE_PS = 2.0
STEP_PS = 1
TIMEOUT_S = 300

NETLIST_V = """module bench (a, te_b, {outputs});
  input a, te_b;
  output {outputs};
{instances}
endmodule
"""

SCRIPT = """read_liberty {liberty}
read_verilog bench.v
link_design bench
set_input_transition {slew} [get_ports {{a te_b}}]
{loads}
set_max_delay 10 -from [get_ports a]
{reports}
"""


class StaError(Exception):
    pass


def number(text, what):
    try:
        return tristate.number(text, what)
    except tristate.TristateError as error:
        raise StaError(str(error)) from None


# OPENSTA
def script(liberty):
    loads = "\n".join(f"set_load {load / 1000:g} [get_ports z_{load}]" for load in LOADS_FF)
    reports = "\n".join(f'puts "REPORT {load} {edge}"\n'
                        f"report_checks -from [get_ports a] -{edge}_to [get_ports z_{load}] -format full -digits 6"
                        for load in LOADS_FF for edge in EDGES)
    return SCRIPT.format(liberty=liberty, slew=SLEW_NS, loads=loads, reports=reports)


def bench():
    instances = "\n".join(f"  {CELL} drive_{load} (.A(a), .TE_B(te_b), .Z(z_{load}));" for load in LOADS_FF)
    return NETLIST_V.format(outputs=", ".join(f"z_{load}" for load in LOADS_FF), instances=instances)


def arrival(report, load, edge):
    """The delay in ps of drive_LOAD from A to Z in one report of report_checks, whose output edge must be the one
    asked for and whose input edge the opposite, as the cell inverts."""
    marks = {"rise": "^", "fall": "v"}
    if not re.search(r"^Startpoint: a \(input port\)$", report, re.M):
        raise StaError(f"the report of z_{load} {edge} does not start at a")
    if not re.search(rf"^Endpoint: z_{load} \(output port\)$", report, re.M):
        raise StaError(f"the report of z_{load} {edge} does not end at z_{load}")
    inputs = re.findall(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+a \(in\)$", report, re.M)
    cells = re.findall(rf"^\s*(\S+)\s+(\S+)\s+(\S+)\s+drive_{load}/Z \({CELL}\)$", report, re.M)
    if len(inputs) != 1 or len(cells) != 1:
        raise StaError(f"the report of z_{load} {edge} has {len(inputs)} lines of a and {len(cells)} of drive_{load}/Z")
    (offset, start_time, start), (delay, end_time, end) = inputs[0], cells[0]
    other = "fall" if edge == "rise" else "rise"
    if (start, end) != (marks[other], marks[edge]):
        raise StaError(f"the report of z_{load} {edge} runs from a {start} to Z {end}")
    where = f"in the report of z_{load} {edge}"
    offset, start_time = number(offset, f"the delay of a {where}"), number(start_time, f"the time of a {where}")
    delay, end_time = number(delay, f"the delay of Z {where}"), number(end_time, f"the time of Z {where}")
    if offset != 0 or start_time != 0 or abs(end_time - delay) > 1e-6:
        raise StaError(f"a arrives at {start_time:g} ns and Z {delay:g} ns later at {end_time:g} ns {where}")
    return delay * 1000


def reports(output):
    """{(load, edge): report} from the output of the script, each report after its REPORT line."""
    parts = re.split(r"^REPORT (\d+) (rise|fall)$", output, flags=re.M)
    found = {}
    for load, edge, text in zip(parts[1::3], parts[2::3], parts[3::3]):
        if (int(load), edge) in found:
            raise StaError(f"two reports of z_{load} {edge}")
        found[int(load), edge] = text
    wanted = {(load, edge) for load in LOADS_FF for edge in EDGES}
    if set(found) != wanted:
        raise StaError(f"OpenSTA printed the reports {sorted(found)}, not {sorted(wanted)}")
    return found


def delays_of_sta(output):
    """{(load, edge): delay in ps} of OpenSTA. A warning or an error voids the run."""
    said = [line for line in output.splitlines() if re.match(r"(?i)\[?(warning|error)", line.strip())]
    if said:
        raise StaError(f"OpenSTA said {said[0]!r}")
    return {key: arrival(text, *key) for key, text in reports(output).items()}


# NGSPICE
def deck(cell, order, netlist, corner):
    """Both drivers of the OpenSTA bench, each with its external load on Z, A rising and then falling."""
    vdd, ramp = corner.vdd, SLEW_NS * char.RAMP_PER_SLEW
    rise_at = char.START_NS
    fall_at = rise_at + ramp + char.SETTLE_NS
    stop = fall_at + ramp + char.SETTLE_NS
    lines = [f"* A to Z of {cell.name} at {SLEW_NS * 1000:g} ps", *char.header(corner), f".include {netlist}",
             f"VDD vdd 0 {vdd:g}", "VSS vss 0 0", "VTE_B te_b 0 0",
             f"VA a 0 PWL(0 0 {rise_at:g}n 0 {rise_at + ramp:.6g}n {vdd:g} {fall_at:.6g}n {vdd:g} "
             f"{fall_at + ramp:.6g}n 0)"]
    for load in LOADS_FF:
        nodes = {"A": "a", "TE_B": "te_b", "Z": f"z_{load}", "VDD": "vdd", "VSS": "vss"}
        lines.append(f"X{load} " + " ".join(nodes[port] for port in order) + f" {cell.name}")
        lines.append(f"C{load} z_{load} 0 {load}f")
    lines += [".control", f"tran {STEP_PS}p {stop:.6g}n 0 {STEP_PS}p",
              f"meas tran a_rise when v(a)={vdd / 2:g} rise=1", f"meas tran a_fall when v(a)={vdd / 2:g} fall=1"]
    for load in LOADS_FF:
        for edge in EDGES:
            lines.append(f"meas tran z_{load}_{edge} when v(z_{load})={vdd / 2:g} {edge}=1")
        lines.append(f'echo "delay {load} $&z_{load}_rise $&a_fall $&z_{load}_fall $&a_rise"')
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def delays_of_ngspice(output):
    """{(load, edge): delay in ps} from the delay lines that the deck echoes."""
    found = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] != ["delay"]:
            continue
        if len(words) != 6 or not words[1].isdigit() or int(words[1]) in {load for load, _ in found}:
            raise StaError(f"cannot read the line {line!r}")
        load = int(words[1])
        rise, a_fall, fall, a_rise = (number(word, f"a time of {load} fF") for word in words[2:])
        found[load, "rise"], found[load, "fall"] = (rise - a_fall) * 1e12, (fall - a_rise) * 1e12
    if {load for load, _ in found} != set(LOADS_FF):
        raise StaError(f"ngspice printed the loads {sorted({load for load, _ in found})}, not {list(LOADS_FF)}")
    return found


def agrees(sta_ps, spice_ps):
    return abs(sta_ps - spice_ps) <= max(TOLERANCE_PS, abs(spice_ps) * TOLERANCE_PCT / 100)


# RUNS
@pytest.fixture(scope="module")
def folder():
    assert LIBERTY.is_file(), f"no Liberty {LIBERTY}; run the characterisation first (make liberty)"
    assert NETLIST.is_file(), f"no netlist {NETLIST}; run the build first (make extract)"
    shutil.rmtree(RUNS, ignore_errors=True)
    RUNS.mkdir(parents=True)
    return RUNS


@pytest.fixture(scope="module")
def sta(folder):
    assert shutil.which("sta"), "sta is not on PATH"
    (folder / "bench.v").write_text(bench())
    (folder / "script.tcl").write_text(script(LIBERTY))
    ran = subprocess.run(["sta", "-no_init", "-exit", "script.tcl"], cwd=folder, capture_output=True, text=True,
                         timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
    (folder / "sta.log").write_text(ran.stdout + ran.stderr)
    assert ran.returncode == 0, f"sta exited with {ran.returncode}, see {folder / 'sta.log'}"
    return delays_of_sta(ran.stdout + ran.stderr)


@pytest.fixture(scope="module")
def spice(folder):
    cell = char.describe(CELL)
    text = deck(cell, tristate.ports(NETLIST, cell), NETLIST, char.corners()["tt"])
    return delays_of_ngspice(ngspice.run(text, "delay", folder, tristate.ERROR, TIMEOUT_S))


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("load", LOADS_FF)
def test_opensta_delay_of_a_to_z_against_ngspice_at_the_external_load(sta, spice, load, edge):
    # OpenSTA looks up Z's tables at the external load plus Z's own capacitance, and ngspice simulates the external
    # load on the extracted netlist, which holds that capacitance already.
    assert agrees(sta[load, edge], spice[load, edge]), \
        f"{edge} at {load} fF: OpenSTA {sta[load, edge]:.2f} ps, ngspice {spice[load, edge]:.2f} ps"


# READERS
REPORT = """Startpoint: a (input port)
Endpoint: z_2 (output port)
Path Group: path delay
Path Type: max

      Delay        Time   Description
-----------------------------------------------------------------
   0.000000    0.000000 v input external delay
   0.000000    0.000000 v a (in)
   0.046240    0.046240 ^ drive_2/Z (hr_einvn_2)
   0.000000    0.046240 ^ z_2 (out)
               0.046240   data arrival time
"""


def output(change=None):
    parts = []
    for load in LOADS_FF:
        for edge in EDGES:
            text = REPORT.replace("z_2", f"z_{load}").replace("drive_2", f"drive_{load}")
            if edge == "fall":
                text = text.replace(" v ", " V ").replace(" ^ ", " v ").replace(" V ", " ^ ")
            parts.append(f"REPORT {load} {edge}\n{text}")
    text = "".join(parts)
    return change(text) if change else text


def test_reports_are_read():
    assert delays_of_sta(output()) == pytest.approx({(load, edge): 46.24 for load in LOADS_FF for edge in EDGES})


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("   0.046240    0.046240 ^ drive_12", "   0.O46240    0.046240 ^ drive_12", 1),
     "the delay of Z in the report of z_12 rise is '0.O46240', not a number"),
    (lambda text: text.replace("0.046240 ^ drive_12", "nan ^ drive_12", 1), "the time of Z .* not a finite number"),
    (lambda text: text.replace("0.046240 ^ drive_12", "0.046250 ^ drive_12", 1), "Z 0.04624 ns later at 0.04625 ns"),
    (lambda text: text.replace("0.000000 v a (in)", "0.010000 v a (in)", 1), "a arrives at 0.01 ns"),
    (lambda text: text.replace("   0.046240    0.046240 ^ drive_2/Z (hr_einvn_2)\n", "", 1), "0 of drive_2/Z"),
    (lambda text: text.replace("^ drive_2/Z", "v drive_2/Z", 1), "runs from a v to Z v"),
    (lambda text: text.replace("Endpoint: z_12", "Endpoint: z_2", 1), "does not end at z_12"),
    (lambda text: text.replace("REPORT 12 fall\n", "REPORT 12 rise\n"), "two reports of z_12 rise"),
    (lambda text: text[:text.index("REPORT 12 fall")], r"not \[\(2, 'fall'\)"),
    (lambda text: "Warning: hr_tt.lib line 1, library hr_tt already exists.\n" + text, "OpenSTA said"),
    (lambda text: text.replace("Startpoint: a (input port)", "No paths found.", 1), "does not start at a"),
])
def test_garbled_or_missing_report_fails(change, message):
    with pytest.raises(StaError, match=message):
        delays_of_sta(output(change))


ECHOED = "delay 2 5.3e-09 5.0e-09 2.5e-10 2.0e-10\ndelay 12 5.4e-09 5.0e-09 2.7e-10 2.0e-10\n"


def test_echoed_delays_are_read():
    assert delays_of_ngspice(ECHOED) == pytest.approx({(2, "rise"): 300.0, (2, "fall"): 50.0,
                                                       (12, "rise"): 400.0, (12, "fall"): 70.0})


@pytest.mark.parametrize("text, message", [
    (ECHOED.replace("delay 12 5.4e-09 5.0e-09 2.7e-10 2.0e-10\n", ""), r"printed the loads \[2\]"),
    (ECHOED.replace("2.7e-10", "failed"), "not a number"),
    (ECHOED.replace("delay 12 5.4e-09", "delay 12"), "cannot read the line"),
    (ECHOED + "delay 2 5.3e-09 5.0e-09 2.5e-10 2.0e-10\n", "cannot read the line"),
])
def test_garbled_or_missing_echo_fails(text, message):
    with pytest.raises(StaError, match=message):
        delays_of_ngspice(text)


@pytest.mark.parametrize("sta_ps, spice_ps, passes", [
    (50.0 + 1.99, 50.0, True), (50.0 + 2.01, 50.0, False),
    (200.0 * 1.0199, 200.0, True), (200.0 * 1.0201, 200.0, False), (200.0 * 0.9799, 200.0, False),
])
def test_agreement_just_inside_and_just_past_two_percent_or_two_ps(sta_ps, spice_ps, passes):
    assert agrees(sta_ps, spice_ps) is passes
