"""Power bench"""

import re
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import blocks  # noqa: E402
from benches import flow  # noqa: E402
from benches import loop_measure as measure  # noqa: E402
from benches import power_measure  # noqa: E402
from benches.blocks import StalledStep, codes, includes, logic_level, ring_start  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = blocks.REFERENCE_HZ
PERIOD = 1 / REFERENCE_HZ
N_INTEGER = 19
WORD = 205
TARGET_HZ = (N_INTEGER + WORD / blocks.WORD_STEPS) * REFERENCE_HZ
FREQUENCY_TOLERANCE = 0.005
RING_LOAD = blocks.RING_LOAD

# The ring starts from a set state, and its supply current came within 0.4% of its final value by 0.5 ns at
# tt. The bias and converter start at their operating point. The first reference edge comes at 1 ns, and the power is
# read over the whole reference cycle from there. At tt the next cycle read 0.03% more for the ring and
# 0.06% less for the other groups together, so a second cycle, which nearly doubles the run, is not run.
# The two halves of the cycle must agree, or the circuit has not settled.
FIRST_REFERENCE = 1e-9
CYCLES = 1
STOP = FIRST_REFERENCE + CYCLES * PERIOD
SETTLED_TOLERANCE = 0.01
# Largest step and solver of each run tried in turn. The steps are those of the loop bench's ten-cycle run.
# The two solvers miss different operating points: in the loop bench KLU missed some that ngspice's own
# solver found, and here at ss KLU found one that ngspice's own solver missed at the default iteration limit.
TRIALS = ((3e-12, "sparse"), (3e-12, "klu"), (2e-12, "sparse"), (2e-12, "klu"))
OPERATING_POINT_FAILED = re.compile(r"Transient op failed|operating point could not be simulated")

# The plan's budget of each share, in mW
BUDGETS = {"ring": 6.0, "clock_buffers": 2.0, "divider": 1.5, "pump_detector_bias": 1.0, "duty_senses": 0.2, "logic": 1.0}

# Supply groups by leaf cell. The filter draws only its preset inverter, and goes with the pump.
GROUPS = {
    "ring": ("ring_vi", "ring_stage"),
    "clock_buffers": ("clkbuf",),
    "divider": ("tapbuf", "div23_tspc", "div23", "retime"),
    "pump_detector_bias": ("bias", "inbuf", "pfd", "pump", "filter"),
    "duty_senses": ("dcc_sense",),
}
SUPPLIES = {group: f"vdd_{group}" for group in GROUPS}
CELL_GROUP = {cell: group for group, cells in GROUPS.items() for cell in cells}
# Levels above the cells, each copied with its supply split. Bare devices in the oscillator are the dummy
# loads that stand for the divider's clock input on the other phases, so they go with the divider.
LEVELS = {"divider": ("circuits/divider.sp", None), "oscillator": ("circuits/oscillator.sp", "divider"),
          "alcmash": ("circuits/alcmash.sp", None)}
# The loop is opened at the filter: its vctrl output goes to a node of its own, and a source holds the
# ring's vctrl at the lock voltage.
DETACHED = {"filter": {"vctrl": "filter_vctrl"}}
POWER_SUFFIX = "_power"


class BenchError(blocks.BlockError):
    """The bench cannot give its figures."""


def say(text):
    print(f"power: {text}", flush=True)


# Split the supplies

def logical_lines(text):
    """A netlist's lines with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise BenchError("a netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    """The port list and body lines of one subcircuit in a netlist's text."""
    lines = logical_lines(text)
    starts = [k for k, line in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{re.escape(name)}\s", line)]
    if len(starts) != 1:
        raise BenchError(f"the netlist holds {len(starts)} definitions of {name}, not 1")
    ends = [k for k, line in enumerate(lines) if k > starts[0] and re.match(r"(?i)^\.ends\b", line)]
    if not ends:
        raise BenchError(f"{name} has no .ends")
    return lines[starts[0]].split()[2:], lines[starts[0] + 1:ends[0]]


def cell_ports(cell):
    ports, _ = subcircuit((ROOT / "circuits" / f"{cell}.sp").read_text(), cell)
    return ports


def level_ports(name):
    ports, _ = subcircuit((ROOT / LEVELS[name][0]).read_text(), name)
    return ports


def split_level(name):
    """One level above the cells, copied with each cell on its group's supply and the levels below split too."""
    path, bare_group = LEVELS[name]
    ports, body = subcircuit((ROOT / path).read_text(), name)
    if ports.count("vdd") != 1:
        raise BenchError(f"{path}: {name} has {ports.count('vdd')} vdd ports, not 1")
    all_supplies = " ".join(SUPPLIES.values())
    lines = [f".subckt {name}{POWER_SUFFIX} " + " ".join(all_supplies if port == "vdd" else port for port in ports)]
    for line in body:
        element, _, comment = line.partition("$")
        tokens = element.split()
        if not tokens or tokens[0].startswith("*"):
            lines.append(line)
            continue

        # Put each instance on its group's supply
        if tokens[0][0] in "xX":
            cell = tokens[-1]
            if cell not in LEVELS and cell not in CELL_GROUP:
                raise BenchError(f"{path}: {tokens[0]} is an instance of {cell}, which belongs to no supply group")
            ports_of_cell = level_ports(cell) if cell in LEVELS else cell_ports(cell)
            if "vdd" not in ports_of_cell or len(tokens) != len(ports_of_cell) + 2 or tokens[1 + ports_of_cell.index("vdd")] != "vdd":
                raise BenchError(f"{path}: {tokens[0]} does not connect the vdd port of {cell} to vdd")
            if cell in LEVELS:
                if tokens.count("vdd") != 1:
                    raise BenchError(f"{path}: {tokens[0]} of {cell} names vdd {tokens.count('vdd')} times, not once")
                tokens = [all_supplies if token == "vdd" else token for token in tokens[:-1]] + [cell + POWER_SUFFIX]
            else:
                for port, node in DETACHED.get(cell, {}).items():
                    tokens[1 + cell_ports(cell).index(port)] = node
                tokens = [SUPPLIES[CELL_GROUP[cell]] if token == "vdd" else token for token in tokens]

        # Put bare devices on the level's group
        elif "vdd" in tokens:
            if bare_group is None:
                raise BenchError(f"{path}: {tokens[0]} is a bare device on vdd, and {name} gives bare devices no group")
            tokens = [SUPPLIES[bare_group] if token == "vdd" else token for token in tokens]
        lines.append(" ".join(tokens) + (f" ${comment}" if comment else ""))
    lines.append(f".ends {name}{POWER_SUFFIX}")
    text = "\n".join(lines)
    for line in lines:
        if "vdd" in line.partition("$")[0].split() and not line.startswith("*"):
            raise BenchError(f"{path}: a line still names vdd after the split: {line}")
    return text


def split_hierarchy():
    """The top level, oscillator and divider with each group on its own supply node."""
    return "\n\n".join(split_level(name) for name in ("divider", "oscillator", "alcmash"))


def filter_network(vlock):
    """Initial conditions that charge the filter's resistor network to the lock voltage."""
    ports = cell_ports("filter")
    _, body = subcircuit((ROOT / "circuits" / "filter.sp").read_text(), "filter")
    resistors = [line.split()[1:3] for line in body if re.match(r"(?i)^r", line)]
    reached, grown = {"vcp"}, True
    while grown:
        grown = False
        for first, second in resistors:
            if (first in reached) != (second in reached):
                reached |= {first, second}
                grown = True
    if "vctrl" not in reached:
        raise BenchError("the filter's vctrl is not reached from vcp through its resistors")
    names = []
    for node in sorted(reached):
        if node in DETACHED["filter"]:
            names.append(f"xalcmash.{DETACHED['filter'][node]}")
        elif node == "vcp":
            names.append("vcp")
        elif node in ports:
            raise BenchError(f"the filter's port {node} lies on its resistor network, and the bench knows no node for it")
        else:
            names.append(f"xalcmash.xfilter.{node}")
    return ".ic " + " ".join(f"v({name})={vlock:.6f}" for name in names)


# The deck

CURRENTS = [f"i(v{supply})" for supply in SUPPLIES.values()]
VECTORS = CURRENTS + ["v(ck0)"]


def power_deck(run, corner, band, code, vlock, nodesets, step, solver="sparse"):
    vdd = corner.vdd
    supplies = "\n".join(f"V{supply} {supply} 0 {{vdd}}" for supply in SUPPLIES.values())
    supply_ports = " ".join(SUPPLIES.values())
    nodesets = re.sub(r"\bv\(", "v(xalcmash.", nodesets)
    return f"""* alcmash power {run}
{includes(corner, None)}
{split_hierarchy()}

* Split the supply by group
* The four sources are one rail at one level, split only to read each group's share.
{supplies}
Vground vss 0 0

* Hold the register codes
{codes("band", band, 4, vdd)}
{codes("icp", code, 6, vdd)}
{codes("trim", 0, 5, vdd)}
{codes("r", N_INTEGER, 5, vdd)}
{codes("pcode", blocks.MIDDLE_TAP, 6, vdd)}
{logic_level("bias_enable", vdd)}
{logic_level("detector_enable", vdd)}
{logic_level("preset", 0)}

* Hold every duty code at 0 with the senses on
{blocks.duty_codes(vdd)}
{logic_level("dcc_enable", vdd)}

* Drive the reference through a clock driver
* The driver stands for the reference's source outside the IP, so its supply is not counted.
Vreference_supply vdd_reference 0 {{vdd}}
Vreference_source reference_drive vss pulse({vdd} 0 {FIRST_REFERENCE} 30p 30p {PERIOD / 2 - 30e-12} {PERIOD})
Rreference_source reference_drive reference_source 200
Nreference_n ref reference_source vss vss nmos_rvt l=21n nfin=3
Nreference_p ref reference_source vdd_reference vdd_reference pmos_rvt l=21n nfin=3
Cwire_ref ref vss {{cwire}}

* Hold vctrl at the lock voltage
* The loop is open: the filter stays on vcp, its own vctrl output drives only its node filter_vctrl,
* and this source through 10 kOhm holds the ring's vctrl.
Vcontrol control vss {vlock:.6f}
Rcontrol control vctrl 10k

* Place the IP
xalcmash ref ck0 ck90 ck180 ck270 divout r4 r3 r2 r1 r0 band3 band2 band1 band0
+ icp5 icp4 icp3 icp2 icp1 icp0 trim4 trim3 trim2 trim1 trim0 bias_enable detector_enable pcode5 pcode4 pcode3 pcode2 pcode1 pcode0 preset
+ {blocks.DUTY_PORTS} dcc_enable sign0 sign90 sign180 sign270 vcp vctrl
+ {supply_ports} vss alcmash{POWER_SUFFIX}
Cload0 ck0 vss {RING_LOAD}
Cload90 ck90 vss {RING_LOAD}
Cload180 ck180 vss {RING_LOAD}
Cload270 ck270 vss {RING_LOAD}

* Load each sign with the logic's input
{chr(10).join(f"Csign{phase} sign{phase} vss 1f" for phase in blocks.DUTY_PHASES)}

* Start the ring, the filter and the bias
{ring_start("xalcmash.xoscillator")}
{filter_network(vlock)}
{nodesets}

* Allow more DC iterations, since with the default limit the whole IP found no operating point at ss
.options itl1=1000
{".option klu" if solver == "klu" else ""}
.option chgtol=1e-17
.save {" ".join(VECTORS)}
.tran 1p {STOP:.6g} 0 {step}
.control
run
wrdata {run}.data {" ".join(VECTORS)}
.endc
.end
"""


class Retry(BenchError):
    """A run that a smaller step or the other solver may take through."""


def simulate(folder, name, deck):
    """Run one deck, and pass KLU's singular-matrix warnings while gmin stepping finds the operating point.

    A stall or a missing operating point raises Retry, any other sign of failure BenchError.
    """
    try:
        return blocks.simulate(folder, name, deck)
    except StalledStep as stall:
        raise Retry(f"the step stalled at {stall.moment * 1e9:.4f} ns") from None
    except blocks.BlockError:
        log = (Path(folder) / f"{name}.log").read_text()
        if OPERATING_POINT_FAILED.search(log):
            raise Retry("no operating point was found") from None
        stalls = [line for line in log.splitlines() if "Timestep too small" in line]
        if stalls:
            moment = re.search(r"time = ([-+0-9.eE]+)", stalls[0])
            raise Retry(f"the step stalled at {float(moment.group(1)) * 1e9 if moment else float('nan'):.4f} ns") from None
        if not measure.warnings_only_at_operating_point(log, blocks.TROUBLE):
            raise
        return log, None


def logic_power(path=flow.RECORD):
    """The routed logic's power in mW from the flow bench's record, and where it comes from."""
    try:
        power_mw, record = flow.read_record(path)
    except flow.FlowError as error:
        raise BenchError(f"the logic's power: {error}") from None
    return power_mw, f"{flow.RECORD_NAME}, the routed logic at {record['corner']}; activity {record['activity']}"


def power_run(corner, band, code, vlock):
    """The whole IP on transistors with the loop open, at the first step and solver that run through."""
    nodesets = blocks.converter_nodesets(corner, vlock)
    folder = corner.folder
    for step, solver in TRIALS:
        name = f"power_{step * 1e12:.0f}ps_{solver}"
        say(f"whole IP on transistors, {STOP * 1e9:.1f} ns at a {step * 1e12:.0f} ps largest step, {solver} solver")
        started = time.monotonic()
        try:
            log, _ = simulate(folder, name, power_deck(name, corner, band, code, vlock, nodesets, step, solver))
            break
        except Retry as retry:
            kept = folder / f"{name}_retried.log"
            (folder / f"{name}.log").replace(kept)
            say(f"{name}: {retry}, log kept as {kept.name}; running again")
    else:
        raise BenchError(f"the power run goes through at none of the steps and solvers {TRIALS}")
    seconds = time.monotonic() - started
    if "No. of Data Rows" not in log:
        raise BenchError(f"{name}: ngspice reports no data rows, so the run did not finish")
    time_points, waves = measure.read_columns(folder / f"{name}.data", CURRENTS + ["ck0"])
    measure.reached(time_points, STOP)
    return time_points, waves, seconds, step, solver


def main():
    corner = blocks.corner_from_environment()
    say(f"corner {corner.name} at {corner.vdd} V, target {TARGET_HZ / 1e9:.6f} GHz (N = {N_INTEGER}, A = {WORD:010b})")
    logic_mw, logic_source = logic_power()

    # Find the band, pump code and lock voltage as the logic does
    kept = blocks.calibrate(corner, N_INTEGER, WORD)
    band, code = kept["band"], kept["pump_code"]
    voltages, frequencies = blocks.oscillator_curve(corner, band)
    vlock, kappa = blocks.lock_point(voltages, frequencies, corner.vdd, TARGET_HZ)
    say(f"band {band}, pump code {code} from counts {kept['count_high']} and {kept['count_low']}, "
        f"lock at {vlock:.4f} V, kappa {kappa:.3f} per volt")

    # Run the IP and read each supply
    time_points, waves, seconds, step, solver = power_run(corner, band, code, vlock)
    powers, halves = {}, {}
    for group, supply in SUPPLIES.items():
        column = f"i(v{supply})"
        try:
            powers[group] = power_measure.supply_power(time_points, waves[column], corner.vdd, FIRST_REFERENCE, PERIOD, CYCLES)
            halves[group] = power_measure.cycle_powers(time_points, waves[column], corner.vdd, FIRST_REFERENCE, PERIOD / 2,
                                                       2 * CYCLES)
        except measure.MeasurementError as error:
            raise BenchError(f"{supply}: {error}") from None
        say(f"{group}: {powers[group] * 1e3:.3f} mW against a budget of {BUDGETS[group]:g} mW, "
            f"by half cycles {', '.join(f'{value * 1e3:.3f}' for value in halves[group])} mW")
    totals = [sum(values) for values in zip(*halves.values())]
    say(f"analog power by half cycles: {', '.join(f'{value * 1e3:.4f}' for value in totals)} mW")
    power_measure.settled(totals, SETTLED_TOLERANCE)
    say(f"logic: {logic_mw:.4f} mW against a budget of {BUDGETS['logic']:g} mW, from {logic_source}")
    frequency = power_measure.mean_frequency(time_points, waves["ck0"], corner.vdd / 2, FIRST_REFERENCE, STOP)
    say(f"ck0 runs at {frequency / 1e9:.6f} GHz over the window, {(frequency / TARGET_HZ - 1) * 100:+.3f}% from the target")
    power_measure.frequency_within(frequency, TARGET_HZ, FREQUENCY_TOLERANCE)
    analog = sum(powers.values())
    total = analog * 1e3 + logic_mw
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"power run {seconds:.0f} s at a {step * 1e12:.0f} ps step with the {solver} solver; CPU time of all runs {cpu.ru_utime + cpu.ru_stime:.0f} s")

    # Print the figures
    print(f"band = {band}")
    print(f"pump_code = {code}")
    print(f"vctrl_lock_v = {vlock:.4f}")
    print(f"frequency_ghz = {frequency / 1e9:.6f}")
    print(f"ring_mw = {powers['ring'] * 1e3:.4f}")
    print(f"clock_buffers_mw = {powers['clock_buffers'] * 1e3:.4f}")
    print(f"divider_mw = {powers['divider'] * 1e3:.4f}")
    print(f"pump_detector_bias_mw = {powers['pump_detector_bias'] * 1e3:.4f}")
    print(f"duty_senses_mw = {powers['duty_senses'] * 1e3:.4f}")
    print(f"logic_mw = {logic_mw:.4f}")
    print(f"analog_mw = {analog * 1e3:.4f}")
    print(f"total_mw = {total:.4f}")
    print(f"power_run_seconds = {seconds:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, measure.MeasurementError, subprocess.TimeoutExpired, OSError) as error:
        print(f"power: the bench cannot give its figures: {error}", file=sys.stderr)
        sys.exit(1)
