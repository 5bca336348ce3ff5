"""Block measurements"""

import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loop_measure as measure  # noqa: E402
from model import calibration  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 250e6
WORD_STEPS = 1024
RING_LOAD = "20f"
CURVE_POINTS = 5
CURVE_MARGIN = 0.15
# A curve point within this of vpreset is taken at vpreset, so the band search's run serves it
SAME_POINT_V = 0.01
# Ring runs: 50 steps a cycle at 4 GHz, and edges counted from 0.5 ns, where the period has settled, to 2 ns.
# At tt in band 12 a 5 ps step reads 0.07% below a 1 ps step, and 4 ps reads 0.03% below at 1.4 times the cost.
# At ff and -40 C the 5 ps run stalls within 0.7 ns, so a stalled run tries 4 ps, then 4 ps at 0.01 fC.
# Once a run at a corner and temperature stalls, the later ones there start at the level that went through.
RING_STEP = 5e-12
# The last try solves with KLU. At ss, 125 C, band 3 and 0.15 V ngspice's own solver ended its operating point
# with 1e19 A in the supply and stopped at the first step, where KLU found the ring's operating point.
RING_TRIES = ((RING_STEP, ""), (4e-12, ""), (4e-12, ".option chgtol=1e-17"), (4e-12, ".option chgtol=1e-17 klu"))
RING_STOP = 2.0e-9
RING_SETTLE = 0.5e-9
# Five edges, four periods; a slower ring runs again for longer
RING_LEAST_EDGES = 5
# Divider delays of one run that differ by more than this mean a wrongly paired or ratio-dependent edge
DELAY_SPREAD = 3e-12
# The preset ladder's taps as the logic numbers them: tap 32 lies at vdd/2, and tap 0 and tap 63 near vdd/3 and 2 vdd/3
MIDDLE_TAP = calibration.MIDDLE_TAP
HIGHEST_TAP = calibration.HIGHEST_TAP
# The plan's largest step between neighbouring taps
LARGEST_TAP_STEP = 4e-3
# Every node's shunt in the ladder run and the settling runs, whose vpreset must lie where the ladder's 8 MOhm legs put it
LADDER_SHUNT = 1e10
TRIM_LARGEST = 15
FILTER_FREQUENCIES = (1e4, 1e9, 10)


class BlockError(RuntimeError):
    """A block measurement failed, with its cause."""


class OutOfBand(BlockError):
    """The band's curve does not reach the target frequency."""


class StalledStep(BlockError):
    """ngspice cut the time step to nothing."""

    def __init__(self, text, moment):
        super().__init__(text)
        self.moment = moment


@dataclass(frozen=True)
class Corner:
    name: str
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float


def say(text):
    print(f"blocks: {text}", flush=True)


def corner_from_environment():
    """The corner that signoff runs a command bench at."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"the bench runs under signoff, and {', '.join(missing)} is not set")
    try:
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise BlockError(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} or SIGNOFF_TEMP {os.environ['SIGNOFF_TEMP']!r} is not a number") from None
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return Corner(os.environ["SIGNOFF_CORNER"], Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                  folder, vdd, temp)


# Measurements on waveforms

def checked(time_points, voltage):
    try:
        return measure.checked(time_points, voltage)
    except measure.MeasurementError as error:
        raise BlockError(str(error)) from None


def crossings(time_points, voltage, level, rising=True):
    """Times at which the voltage crosses the level, rising or falling, interpolated between samples."""
    time_points, voltage = checked(time_points, voltage)
    sign = 1 if rising else -1
    before, after = sign * (voltage[:-1] - level) < 0, sign * (voltage[1:] - level) >= 0
    index = np.nonzero(before & after)[0]
    span = voltage[index + 1] - voltage[index]
    return time_points[index] + (level - voltage[index]) / span * (time_points[index + 1] - time_points[index])


def ring_frequency(time_points, voltage, level, after):
    """Mean frequency over the rising edges after a settling time."""
    edges = crossings(time_points, voltage, level)
    edges = edges[edges > after]
    if edges.size < RING_LEAST_EDGES:
        raise BlockError(f"{edges.size} rising edges after {after * 1e9:.2f} ns, so the ring does not oscillate")

    # Span an even number of periods, since the divider's load makes alternate periods differ
    if (edges.size - 1) % 2:
        edges = edges[:-1]
    return (edges.size - 1) / (edges[-1] - edges[0])


def paired_delays(inputs, outputs, period):
    """Delay of each output edge from the latest input edge before it.

    Every delay must be shorter than the input period, or the pairing is ambiguous.
    """
    inputs, outputs = np.sort(np.asarray(inputs, dtype=float)), np.asarray(outputs, dtype=float)
    if inputs.size == 0 or outputs.size == 0:
        raise BlockError(f"no edges to pair: {inputs.size} input and {outputs.size} output edges")
    places = np.searchsorted(inputs, outputs, side="left") - 1
    if np.any(places < 0):
        raise BlockError("an output edge comes before every input edge")
    delays = outputs - inputs[places]
    if np.any(delays >= period):
        raise BlockError(f"an output edge lags its input by {delays.max() * 1e12:.1f} ps, a whole input period or more")
    return delays


def counts_between(outputs, inputs):
    """Input edges in each output period, from one output edge (excluded) to the next (included)."""
    outputs, inputs = np.asarray(outputs, dtype=float), np.sort(np.asarray(inputs, dtype=float))
    if outputs.size < 2:
        raise BlockError("fewer than two output edges")
    return np.diff(np.searchsorted(inputs, outputs, side="right"))


def overlap_width(time_points, up, dn, level, after=0.0):
    """How long up and dn are both above the level, in the first overlap that starts after a time."""
    time_points, up = checked(time_points, up)
    _, dn = checked(time_points, dn)
    starts = np.concatenate([crossings(time_points, up, level), crossings(time_points, dn, level)])
    starts = np.sort(starts[starts > after])
    for start in starts:
        if np.interp(start, time_points, up) >= level - 1e-12 and np.interp(start, time_points, dn) >= level - 1e-12:
            ends = np.concatenate([crossings(time_points, up, level, rising=False),
                                   crossings(time_points, dn, level, rising=False)])
            ends = ends[ends > start]
            if ends.size == 0:
                raise BlockError(f"up and dn rise together at {start * 1e9:.4f} ns and never fall")
            return float(ends.min() - start)
    raise BlockError(f"up and dn are never high together after {after * 1e9:.3f} ns")


def window_count(frequency_hz, ratio, cycles):
    """Divider cycles completed in a window of reference cycles, as a counter reads them."""
    if not (math.isfinite(frequency_hz) and frequency_hz > 0):
        raise BlockError(f"a ring frequency of {frequency_hz} Hz gives no count")
    return int(math.floor(cycles * frequency_hz / (ratio * REFERENCE_HZ)))


def curve_fit(voltages, frequencies, vdd):
    """The cubic least-squares fit of a band's curve about vdd/2, highest power first."""
    voltages, frequencies = np.asarray(voltages, dtype=float), np.asarray(frequencies, dtype=float)
    if voltages.size < 4 or voltages.shape != frequencies.shape or np.any(np.diff(voltages) <= 0):
        raise BlockError(f"a curve needs four or more ascending points, not {voltages.tolist()}")
    if np.any(np.diff(frequencies) <= 0):
        raise BlockError(f"the frequency does not rise with the control voltage: {(frequencies / 1e9).round(4).tolist()} GHz")
    return np.polyfit(voltages - vdd / 2, frequencies, 3)


def curve_frequency(voltages, frequencies, vdd, vctrl):
    """The ring's frequency at one control voltage, on the same fit as the lock point."""
    coefficients = curve_fit(voltages, frequencies, vdd)
    voltages = np.asarray(voltages, dtype=float)
    if not (math.isfinite(vctrl) and voltages[0] <= vctrl <= voltages[-1]):
        raise BlockError(f"{vctrl} V lies outside the curve's {voltages[0]:.4f} to {voltages[-1]:.4f} V")
    return float(np.polyval(coefficients, vctrl - vdd / 2))


def lock_point(voltages, frequencies, vdd, target_hz):
    """Lock voltage and kappa (Kvco/f per volt) on the cubic least-squares fit about vdd/2."""
    coefficients = curve_fit(voltages, frequencies, vdd)
    voltages, frequencies = np.asarray(voltages, dtype=float), np.asarray(frequencies, dtype=float)
    grid = np.linspace(voltages[0], voltages[-1], 4001)
    curve = np.polyval(coefficients, grid - vdd / 2)
    if not curve[0] <= target_hz <= curve[-1] or np.any(np.diff(curve) <= 0):
        raise OutOfBand(f"the band spans {curve[0] / 1e9:.4f} to {curve[-1] / 1e9:.4f} GHz and misses {target_hz / 1e9:.6f} GHz")
    lock = float(np.interp(target_hz, curve, grid))
    slope = float(np.polyval(np.polyder(coefficients), lock - vdd / 2))
    return lock, slope / target_hz


# Filter fit

def filter_impedances(values, frequencies):
    """Open-circuit impedances (z11 at vcp, z21 from vcp to vctrl, z22 at vctrl) of R1-C1 with C2 on vcp and R3-C3."""
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    shunt_vcp = s * values["c2"] + 1 / (values["r1"] + 1 / (s * values["c1"]))
    shunt_vctrl = s * values["c3"]
    series = 1 / values["r3"]
    determinant = (shunt_vcp + series) * (shunt_vctrl + series) - series ** 2
    return (shunt_vctrl + series) / determinant, series / determinant, (shunt_vcp + series) / determinant


FILTER_NAMES = ("r1", "c1", "c2", "r3", "c3")


def fit_filter(frequencies, z11, z21, z22):
    """R1, C1, C2, R3 and C3 from the impedances, first from the admittances, then by least squares."""
    frequencies = np.asarray(frequencies, dtype=float)
    z11, z21, z22 = (np.asarray(z, dtype=complex) for z in (z11, z21, z22))
    if frequencies.size < 8 or not all(z.shape == frequencies.shape for z in (z11, z21, z22)):
        raise BlockError(f"a filter fit needs eight or more frequencies with three impedances each, not {frequencies.size}")
    if not all(np.all(np.isfinite(z)) and np.all(np.abs(z) > 0) for z in (z11, z21, z22)):
        raise BlockError("a filter impedance is zero or not a number")
    omega = 2 * np.pi * frequencies

    # Estimate from the admittances
    determinant = z11 * z22 - z21 ** 2
    y11, y12, y22 = z22 / determinant, -z21 / determinant, z11 / determinant
    shunt_vcp, shunt_vctrl = y11 + y12, y22 + y12
    guess = dict(r3=float(np.median(-1 / y12.real)), c3=float(np.median(shunt_vctrl.imag / omega)),
                 r1=float(1 / np.max(shunt_vcp.real)), c2=float(shunt_vcp.imag[-1] / omega[-1]),
                 c1=float(shunt_vcp.imag[0] / omega[0]))
    guess["c1"] -= guess["c2"]
    if not all(math.isfinite(value) and value > 0 for value in guess.values()):
        raise BlockError(f"the filter's admittances give no positive first estimate: {guess}")

    # Refine by least squares on the relative errors
    measured = np.concatenate([z11, z21, z22])

    def errors(logs):
        model = np.concatenate(filter_impedances(dict(zip(FILTER_NAMES, np.exp(logs))), frequencies))
        relative = (model - measured) / np.abs(measured)
        return np.concatenate([relative.real, relative.imag])

    found = least_squares(errors, np.log([guess[name] for name in FILTER_NAMES]), x_scale=1.0, xtol=1e-12, ftol=1e-12)
    values = dict(zip(FILTER_NAMES, np.exp(found.x).tolist()))
    worst = float(np.max(np.abs(errors(found.x))))
    return values, worst


# Running ngspice

TROUBLE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|aborted|Timestep too small|singular matrix|failed!")
OPERATING_POINT_FAILED = re.compile(r"^\s*Error: (Transient op failed|The operating point could not be simulated)")


def simulate(folder, name, deck, points=False):
    """Run one deck in ngspice. Any sign of failure in its log raises BlockError.

    points marks a run of operating points alone, whose caller checks every figure it printed.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=3 * 3600)
    seconds = time.monotonic() - started
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    trouble = [line for line in log.splitlines() if TROUBLE.search(line)]

    # Pass singular-matrix warnings given while gmin or source stepping found the operating point of a run that
    # went on to its data. ngspice gives them at a device's internal node that only gmin holds at first: a ring
    # run at -40 C did so at the converter, and its operating point and waveform were whole.
    if done.returncode == 0 and trouble and measure.warnings_only_at_operating_point(log, TROUBLE):
        say(f"{name}: singular-matrix warnings while gmin stepping found the operating point; the run then went through")
        trouble = []

    # Pass them too in a run of many operating points, where each point steps on its own
    if done.returncode == 0 and trouble and points and measure.warnings_only_while_stepping(log, TROUBLE):
        say(f"{name}: singular-matrix warnings while gmin stepping found one of its operating points; each stepping completed")
        trouble = []
    if done.returncode != 0 or trouble:
        cause = trouble[0].strip() if trouble else f"exit code {done.returncode}"

        # Name a stall as the cause where only singular-matrix warnings came before it, so the run is tried again
        # An operating point that gmin and source stepping could not find ends in the same stall at the initial
        # timepoint, and a tighter try or KLU can find it: seed 9 at ff did so with the clock buffers' gate units.
        stalls = [index for index, line in enumerate(trouble) if "Timestep too small" in line]
        if stalls and all(measure.SINGULAR_WARNING.search(line) or OPERATING_POINT_FAILED.search(line)
                          for line in trouble[:stalls[0]]):
            cause = trouble[stalls[0]].strip()
        text = f"ngspice failed on {name}: {cause[:200]} (log {folder / name}.log)"
        if "Timestep too small" in cause:
            moment = re.search(r"time = ([-+0-9.eE]+)", cause)
            raise StalledStep(text, float(moment.group(1)) if moment else float("nan"))
        raise BlockError(text)
    return log, seconds


# ngspice's default charge tolerance of 10 fC lets the step stall on femtofarad nodes at ff and -40 C. A run
# that stalls runs again at 0.01 fC, which costs twice the time or more, so only a stalled run pays it.
TIGHT_OPTIONS = ".option chgtol=1e-17"


def simulate_or_tighten(folder, name, make_deck, tries=2, first=0):
    """Run a deck, and run it again tighter each time the step stalls.

    make_deck(run, level) gives the deck of a run of that name at a tightness level, from `first` on. Returns
    the name of the run that went through and its level.
    """
    run = name if first == 0 else f"{name}_tight{first}"
    for level in range(first, tries):
        try:
            simulate(folder, run, make_deck(run, level))
            return run, level
        except StalledStep as stall:
            if level == tries - 1:
                raise
            kept = Path(folder) / f"{run}_stalled.log"
            (Path(folder) / f"{run}.log").replace(kept)
            say(f"{run}: the step stalled at {stall.moment * 1e9:.4f} ns, log kept as {kept.name}; running again tighter")
            run = f"{name}_tight{level + 1}"


def read_columns(path, names):
    """Columns that ngspice's wrdata wrote, as time and value pairs, one pair a vector."""
    try:
        return measure.read_columns(path, names)
    except measure.MeasurementError as error:
        raise BlockError(str(error)) from None


def read_complex_columns(path, names):
    """Columns that wrdata wrote for complex vectors: frequency, real and imaginary part, one triple a vector."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"{path} cannot be read as numbers: {error}") from None
    if rows.shape[0] < 2 or rows.shape[1] != 3 * len(names):
        raise BlockError(f"{path} has {rows.shape[1]} columns, not {3 * len(names)} for {', '.join(names)}")
    return rows[:, 0], {name: rows[:, 3 * k + 1] + 1j * rows[:, 3 * k + 2] for k, name in enumerate(names)}


def printed_figures(log, names):
    """Figures that a deck echoed as 'name = number', each exactly once."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", log)
        if len(matches) != 1:
            raise BlockError(f"the log gives {name} {len(matches)} times, not once")
        try:
            found[name] = float(matches[0])
        except ValueError:
            raise BlockError(f"the log gives {name} as {matches[0]!r}, not a number") from None
        if not math.isfinite(found[name]):
            raise BlockError(f"the log gives {name} as {matches[0]}")
    return found


# Deck pieces

def header_at(corner, temp=None):
    """The corner's header, or a copy of it at another temperature."""
    if temp is None or float(temp) == corner.temp:
        return corner.header
    text = corner.header.read_text()
    lines = re.findall(r"(?im)^\.temp\s+\S+\s*$", text)
    if len(lines) != 1:
        raise BlockError(f"{corner.header} holds {len(lines)} .temp lines, so its temperature cannot be moved")
    path = corner.folder / "blocks" / f"header_{temperature_name(temp)}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.replace(lines[0], f".temp {float(temp):g}"))
    return path


def temperature_name(temp):
    return f"{'m' if temp < 0 else ''}{abs(float(temp)):g}c"


def run_name(stem, corner, temp):
    return f"{stem}_{temperature_name(corner.temp if temp is None else temp)}"


def includes(corner, temp, parts=(), shunt=1e9):
    # Give the divider's dynamic nodes a DC path, or the operating point fails. At 1 GOhm the leak on vcp is below 1 nA.
    lines = [f".include {header_at(corner, temp)}", f".include {corner.netlist}", f".option rshunt={shunt:g}"]
    lines += [f".include {ROOT / part}" for part in parts]
    return "\n".join(lines)


def codes(prefix, value, bits, vdd):
    """Register outputs, as logic levels through a driver's resistance, each with a nodeset."""
    lines = []
    for bit in range(bits):
        level = vdd if value >> bit & 1 else 0
        lines.append(f"V{prefix}{bit}_driver {prefix}{bit}_driver vss {level}")
        lines.append(f"R{prefix}{bit} {prefix}{bit}_driver {prefix}{bit} 1k")
        lines.append(f".nodeset v({prefix}{bit})={level}")
    return "\n".join(lines)


# The clock buffers' duty codes, one five-bit two's-complement word a phase, in the oscillator's port order
DUTY_PHASES = (0, 90, 180, 270)
DUTY_PORTS = " ".join(f"duty{phase}_{bit}" for phase in DUTY_PHASES for bit in range(4, -1, -1))
DUTY_LEAST, DUTY_MOST = -15, 15


def duty_codes(vdd, code=0):
    """Every phase's duty code, held at one signed code as register outputs."""
    if not (isinstance(code, int) and DUTY_LEAST <= code <= DUTY_MOST):
        raise BlockError(f"duty code {code!r} lies outside {DUTY_LEAST}..{DUTY_MOST}")
    return "\n".join(codes(f"duty{phase}_", code & 31, 5, vdd) for phase in DUTY_PHASES)


def oscillator_line(name="xoscillator"):
    """The oscillator's instance line, on the nets that the benches name alike."""
    return f"{name} ck0 ck90 ck180 ck270 tap band3 band2 band1 band0 vctrl nbias pbias {DUTY_PORTS} vdd vss oscillator"


def logic_level(name, level):
    """One held logic input through a driver's resistance, with its nodeset."""
    return "\n".join([f"V{name}_driver {name}_driver vss {level}", f"R{name} {name}_driver {name} 1k", f".nodeset v({name})={level}"])


def tap_lines(tap, vdd):
    """The preset ladder's tap code, held as register outputs."""
    if not 0 <= tap <= HIGHEST_TAP:
        raise BlockError(f"tap {tap} lies outside the ladder's 0..{HIGHEST_TAP}")
    return codes("pcode", tap, 6, vdd)


def ring_start(prefix):
    """A differential start for the ring: each stage's outputs opposite, and alternate stages opposite."""
    text = (ROOT / "circuits" / "oscillator.sp").read_text()
    stages = re.findall(r"(?im)^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s.*\bring_stage\s*$", text)
    if len(stages) != 4:
        raise BlockError(f"circuits/oscillator.sp holds {len(stages)} ring stages, not 4")
    conditions = []
    for index, (_, _, _, outp, outn) in enumerate(stages):
        high = "{vdd}" if index % 2 == 0 else "0"
        low = "0" if index % 2 == 0 else "{vdd}"
        conditions += [f"v({prefix}.{outp})={high}", f"v({prefix}.{outn})={low}"]
    return ".ic " + " ".join(conditions)


def divider_clock_fins():
    """Fins of each device model whose gate is the divider's clock, in its first stage and retiming flop."""
    fins = {}
    for cell, port in (("div23_tspc", "fin"), ("retime", "clock")):
        text = (ROOT / "circuits" / f"{cell}.sp").read_text()
        for gate, model, count, copies in re.findall(r"(?im)^N\w+\s+\S+\s+(\S+)\s+\S+\s+\S+\s+(\w+)\s+l=\S+\s+nfin=(\d+)(?:\s+m=(\d+))?", text):
            if gate == port:
                fins[model] = fins.get(model, 0) + int(count) * int(copies or 1)
    if not any(model.startswith("nmos") for model in fins) or not any(model.startswith("pmos") for model in fins):
        raise BlockError(f"the divider's clock input has no nmos or no pmos gate: {fins}")
    return fins


def tap_load():
    """The divider's clock input on the tap, as the gates of an inverter with the same fins.

    At tt in band 12 this gives the ring's frequency within 1e-6 of the divider itself, and the ring deck's
    operating point converges at ss and 125 C, where the divider's dynamic nodes made it fail.
    """
    lines = ["Cwire_tap tap vss {cwire}"]
    for model, fins in sorted(divider_clock_fins().items()):
        rail = "vss" if model.startswith("nmos") else "vdd"
        lines.append(f"Ntap_load_{model} tap_load tap {rail} {rail} {model} l=21n nfin={fins} $ the divider's clock gates")
    lines.append("Ctap_load tap_load vss 1f")
    return "\n".join(lines)


# Measurements on blocks, each remembered for this process only

measured = {}
ring_levels = {}


def remembered(key, compute):
    if key not in measured:
        measured[key] = compute()
    return measured[key]


def corner_key(corner, temp):
    return (str(corner.header), str(corner.netlist), str(corner.folder), corner.vdd, corner.temp if temp is None else float(temp))


def oscillator_frequency(corner, band, vctrl, temp=None, step=RING_STEP):
    """Ring frequency at one band and control voltage, from the transistor ring on its own bias block.

    A run whose largest step is not RING_STEP tightens only its charge tolerance when it stalls.
    """
    if not (isinstance(band, int) and 0 <= band <= calibration.HIGHEST_BAND):
        raise BlockError(f"band {band!r} is not 0..{calibration.HIGHEST_BAND}")
    if not (isinstance(step, float) and 0 < step <= RING_STEP):
        raise BlockError(f"a ring run's largest step must lie above 0 and at most {RING_STEP:g} s, not {step!r}")
    key = ("ring", *corner_key(corner, temp), band, round(float(vctrl), 6), step)
    return remembered(key, lambda: ring_run(corner, band, float(vctrl), temp, step))


def converter_nodesets(corner, vctrl, temp=None):
    """Nodesets for the bias block and the ring's control converter, from their own operating point.

    With the divider on the tap, the ring deck's operating point fails at ss and 125 C unless these
    nodes start near their levels.
    """
    key = ("converter", *corner_key(corner, temp), round(float(vctrl), 6))
    return remembered(key, lambda: converter_run(corner, float(vctrl), temp))


def converter_instance():
    """The converter's instance name and its starving nodes inside circuits/oscillator.sp."""
    text = (ROOT / "circuits" / "oscillator.sp").read_text()
    found = re.findall(r"(?im)^(x\w+)\s+\S+\s+\S+\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+ring_vi\s*$", text)
    if len(found) != 1:
        raise BlockError(f"circuits/oscillator.sp holds {len(found)} ring_vi instances, not 1")
    return found[0]


def converter_run(corner, vctrl, temp):
    name = run_name(f"converter_v{vctrl * 1e4:.0f}", corner, temp)
    vdd = corner.vdd
    instance, nstarve, pstarve = converter_instance()
    deck = f"""* alcmash bias and converter point {name}
{includes(corner, temp)}
Vsupply vdd 0 {vdd}
Vground vss 0 0
{logic_level("en", vdd)}
{tap_lines(MIDDLE_TAP, vdd)}
xbias vdd vss en pcode5 pcode4 pcode3 pcode2 pcode1 pcode0 nbias pbias icp_ref vpreset bias
Vcontrol control vss {vctrl}
Rcontrol control vctrl 10k
{instance} vctrl nbias {nstarve} {pstarve} vdd vss ring_vi
.control
op
print all
.endc
.end
"""
    log, _ = simulate(corner.folder / "blocks", name, deck)
    levels = {}
    for node, value in re.findall(r"(?m)^([a-z_][\w.]*) = (\S+)\s*$", log):
        if node in ("nbias", "pbias", "icp_ref", "vpreset") or node.startswith("xbias."):
            levels[node] = value
        elif node in (nstarve, pstarve) or node.startswith(f"{instance}."):
            levels[f"xoscillator.{node}"] = value
    for node in ("nbias", "pbias", f"xoscillator.{nstarve}", f"xoscillator.{pstarve}"):
        if node not in levels:
            raise BlockError(f"{name}: the operating point gives no level for {node}")
    for node, value in levels.items():
        try:
            if not math.isfinite(float(value)):
                raise ValueError
        except ValueError:
            raise BlockError(f"{name}: {node} reads {value!r}, not a number") from None
    return ".nodeset " + " ".join(f"v({node})={float(value):.6g}" for node, value in sorted(levels.items()))


def ring_run(corner, band, vctrl, temp, step=RING_STEP):
    """One ring run, and a longer one where the first holds too few periods to time."""
    name = run_name(f"ring_b{band}_v{vctrl * 1e4:.0f}", corner, temp)
    tries = RING_TRIES
    if step != RING_STEP:
        name += f"_{step * 1e12:.0f}ps"
        tries = ((step, ""), (step, ".option chgtol=1e-17"))
    time_points, tap = ring_wave(corner, band, vctrl, temp, name, RING_STOP, tries)
    edges = crossings(time_points, tap, corner.vdd / 2)
    edges = edges[edges > RING_SETTLE]
    if 2 <= edges.size < RING_LEAST_EDGES:
        period = (edges[-1] - edges[0]) / (edges.size - 1)
        stop = RING_SETTLE + (RING_LEAST_EDGES + 0.5) * period
        name += "_long"
        time_points, tap = ring_wave(corner, band, vctrl, temp, name, stop, tries)
    try:
        return ring_frequency(time_points, tap, corner.vdd / 2, RING_SETTLE)
    except BlockError as error:
        raise BlockError(f"{name}: {error}") from None


def ring_wave(corner, band, vctrl, temp, name, stop, tries=RING_TRIES):
    vdd = corner.vdd
    nodesets = converter_nodesets(corner, vctrl, temp)

    def deck(run, level):
        step, options = tries[level]
        return f"""* alcmash oscillator point {run}
{includes(corner, temp, ["circuits/oscillator.sp"])}
Vsupply vdd 0 {vdd}
Vground vss 0 0
{codes("band", band, 4, vdd)}
{logic_level("en", vdd)}
{tap_lines(MIDDLE_TAP, vdd)}
xbias vdd vss en pcode5 pcode4 pcode3 pcode2 pcode1 pcode0 nbias pbias icp_ref vpreset bias
Vcontrol control vss {vctrl}
Rcontrol control vctrl 10k
{oscillator_line()}
{duty_codes(vdd)}
Cload0 ck0 vss {RING_LOAD}
Cload90 ck90 vss {RING_LOAD}
Cload180 ck180 vss {RING_LOAD}
Cload270 ck270 vss {RING_LOAD}
{tap_load()}
{ring_start("xoscillator")}
{nodesets}
{options}
.tran 1p {stop:.6g} 0 {step}
.control
run
wrdata {run}.data v(tap)
.endc
.end
"""

    folder = corner.folder / "blocks"
    place = corner_key(corner, temp)
    shared = tries is RING_TRIES
    done, level = simulate_or_tighten(folder, name, deck, len(tries), ring_levels.get(place, 0) if shared else 0)
    if shared:
        ring_levels[place] = max(level, ring_levels.get(place, 0))
    time_points, waves = read_columns(folder / f"{done}.data", ["tap"])
    return time_points, waves["tap"]


def vpreset_levels(corner, temp=None):
    """vpreset at every tap of the ladder, from the bias block's operating points, with the middle tap and one tap's step."""
    return remembered(("vpreset", *corner_key(corner, temp)), lambda: vpreset_run(corner, temp))


def tap_alters(tap, vdd):
    """ngspice control lines that move the held pcode to one tap."""
    if not (isinstance(tap, int) and 0 <= tap <= HIGHEST_TAP):
        raise BlockError(f"tap {tap!r} lies outside the ladder's 0..{HIGHEST_TAP}")
    return [f"alter vpcode{bit}_driver dc = {vdd if tap >> bit & 1 else 0}" for bit in range(6)]


def vpreset_run(corner, temp):
    name = run_name("vpreset", corner, temp)
    vdd = corner.vdd
    steps = []
    for tap in range(HIGHEST_TAP + 1):
        steps += tap_alters(tap, vdd)
        steps += ["op", "let value = v(vpreset)", f'echo "vpreset_tap_{tap} = $&value"']
    # Shunt every node with 10 GOhm, not 1 GOhm. On a ladder of 8 MOhm legs 1 GOhm moved tap 32 down by 2.5 mV at tt
    # and made one step 4.02 mV, and 10 GOhm moves it by 0.3 mV. With no shunt the operating point was singular at
    # ff and -40 C, and with 100 GOhm at tt and -40 C.
    deck = f"""* alcmash preset ladder {name}
{includes(corner, temp, shunt=LADDER_SHUNT)}
Vsupply vdd 0 {vdd}
Vground vss 0 0
{logic_level("en", vdd)}
{tap_lines(MIDDLE_TAP, vdd)}
xbias vdd vss en pcode5 pcode4 pcode3 pcode2 pcode1 pcode0 nbias pbias icp_ref vpreset bias
.control
{chr(10).join(steps)}
.endc
.end
"""
    log, _ = simulate(corner.folder / "blocks", name, deck, points=True)
    try:
        levels = ladder_from_log(log)
    except BlockError as error:
        raise BlockError(f"{name}: {error} (log {corner.folder / 'blocks' / name}.log)") from None
    steps = np.diff(levels["taps"])
    say(f"{name}: taps 0, {MIDDLE_TAP} and {HIGHEST_TAP} at {levels['taps'][0]:.4f}, {levels['middle']:.4f} and "
        f"{levels['taps'][-1]:.4f} V, steps {steps.min() * 1e3:.2f} to {steps.max() * 1e3:.2f} mV")
    return levels


def ladder_from_log(log):
    """The taps' levels that a ladder run echoed, checked as the plan asks."""
    found = printed_figures(log, [f"vpreset_tap_{tap}" for tap in range(HIGHEST_TAP + 1)])
    return ladder_levels([found[f"vpreset_tap_{tap}"] for tap in range(HIGHEST_TAP + 1)])


def ladder_levels(taps):
    """The ladder's levels with vpreset at the middle tap and one tap's step, (tap 63 - tap 0) / 63.

    Every tap must lie above the one below it by no more than the plan's largest step.
    """
    taps = np.asarray(taps, dtype=float)
    if taps.shape != (HIGHEST_TAP + 1,):
        raise BlockError(f"the ladder gives {taps.size} levels, not {HIGHEST_TAP + 1}")
    if not np.all(np.isfinite(taps)):
        raise BlockError(f"the ladder's level at tap {int(np.argmin(np.isfinite(taps)))} is not a number")
    steps = np.diff(taps)
    falling = np.nonzero(steps <= 0)[0]
    if falling.size:
        tap = int(falling[0])
        raise BlockError(f"vpreset does not rise from tap {tap} to tap {tap + 1}: {taps[tap]:.5f} V, then {taps[tap + 1]:.5f} V")
    large = np.nonzero(steps > LARGEST_TAP_STEP)[0]
    if large.size:
        tap = int(large[np.argmax(steps[large])])
        raise BlockError(f"vpreset steps {steps[tap] * 1e3:.2f} mV from tap {tap} to tap {tap + 1}, over the plan's "
                         f"{LARGEST_TAP_STEP * 1e3:g} mV ({large.size} steps over it)")
    return dict(taps=tuple(float(value) for value in taps), middle=float(taps[MIDDLE_TAP]),
                step=float((taps[-1] - taps[0]) / HIGHEST_TAP))


def band_search(corner, n_integer, word, temp=None):
    """The band that the logic keeps, from ring frequencies at vpreset turned into its counts."""
    vctrl = vpreset_levels(corner, temp)["middle"]
    counts = {}

    def count_of(band):
        if band not in counts:
            frequency_hz = oscillator_frequency(corner, band, vctrl, temp)
            counts[band] = window_count(frequency_hz, n_integer, calibration.BAND_WINDOW)
            say(f"{corner.name}: band {band} runs at {frequency_hz / 1e9:.4f} GHz at {vctrl:.4f} V, count {counts[band]}")
        return counts[band]

    band = calibration.choose_band(count_of, n_integer, word)
    return band, counts


def curve_voltages(corner, temp=None):
    """Five control voltages from 0.15 V to vdd - 0.15 V, with vpreset in place of a point that nearly meets it."""
    vpreset = vpreset_levels(corner, temp)["middle"]
    voltages = np.linspace(CURVE_MARGIN, corner.vdd - CURVE_MARGIN, CURVE_POINTS)
    voltages[np.abs(voltages - vpreset) < SAME_POINT_V] = vpreset
    return tuple(float(v) for v in voltages)


def oscillator_curve(corner, band, temp=None):
    """Control voltages and ring frequencies of the curve's points in one band."""
    voltages = curve_voltages(corner, temp)
    return voltages, tuple(oscillator_frequency(corner, band, vctrl, temp) for vctrl in voltages)


def preset_search(corner, band, n_integer, word, temp=None):
    """The tap that the logic keeps, from counts on the band's curve at each tap's measured vpreset.

    Gives the tap, whether the search ended at tap 0 or tap 63, and each count by tap and window.
    """
    ratio = calibration.closing_ratio(n_integer, word)
    taps = vpreset_levels(corner, temp)["taps"]
    voltages, frequencies = oscillator_curve(corner, band, temp)
    counts = {}

    def count_of(tap, window):
        if not (isinstance(tap, int) and 0 <= tap <= HIGHEST_TAP):
            raise BlockError(f"the preset search asks for tap {tap!r}, outside the ladder's 0..{HIGHEST_TAP}")
        frequency_hz = curve_frequency(voltages, frequencies, corner.vdd, taps[tap])
        counts[(tap, window)] = window_count(frequency_hz, ratio, window)
        return counts[(tap, window)]

    tap, at_end = calibration.choose_tap(count_of, ratio)
    if not (isinstance(tap, int) and 0 <= tap <= HIGHEST_TAP):
        raise BlockError(f"the preset search keeps tap {tap!r}, outside the ladder's 0..{HIGHEST_TAP}")
    say(f"{corner.name}: band {band}, ratio {ratio}: tap {tap} at {taps[tap]:.4f} V"
        + (", at the ladder's end" if at_end else "") + f", from {len(counts)} counts on the band's curve")
    return tap, bool(at_end), counts


def calibrated_code(corner, band, ratio, temp=None, tap=MIDDLE_TAP):
    """The pump code from counts over the gain window at the gain taps about the kept tap, with the divider at
    `ratio`, the ratio at which the loop closes."""
    taps = vpreset_levels(corner, temp)["taps"]
    low_tap, high_tap = calibration.gain_taps(tap)
    if not 0 <= low_tap < high_tap <= HIGHEST_TAP:
        raise BlockError(f"the gain taps about tap {tap} are {low_tap} and {high_tap}, not two rising taps of the ladder")
    high = window_count(oscillator_frequency(corner, band, taps[high_tap], temp), ratio, calibration.GAIN_WINDOW)
    low = window_count(oscillator_frequency(corner, band, taps[low_tap], temp), ratio, calibration.GAIN_WINDOW)
    if high <= low:
        raise BlockError(f"{corner.name}: band {band} counts {high} at tap {high_tap} and {low} at tap {low_tap}, so it shows no gain")
    return calibration.pump_code(high, low), dict(count_high=high, count_low=low, gain_taps=(low_tap, high_tap))


def calibrate(corner, n_integer, word, temp=None):
    """Band, preset tap and pump code as the logic keeps them: the band search at the middle tap, the preset
    search, then the gain counts about the kept tap."""
    band, band_counts = band_search(corner, n_integer, word, temp)
    tap, at_end, tap_counts = preset_search(corner, band, n_integer, word, temp)
    code, gain_counts = calibrated_code(corner, band, calibration.closing_ratio(n_integer, word), temp, tap)
    say(f"{corner.name}: band {band}, tap {tap}, pump code {code} from counts {gain_counts['count_high']} and "
        f"{gain_counts['count_low']} at taps {gain_counts['gain_taps'][1]} and {gain_counts['gain_taps'][0]}")
    return dict(band=band, preset_tap=tap, tap_at_end=at_end, pump_code=code, band_counts=band_counts,
                tap_counts=tap_counts, closing_ratio=calibration.closing_ratio(n_integer, word), **gain_counts)


def pump_figures(corner, code, vcp, temp=None):
    """Up and down currents at a code, leakage and trim step, at vcp, from the pump and its bias block."""
    if not (isinstance(code, int) and calibration.LOWEST_CODE <= code <= calibration.HIGHEST_CODE):
        raise BlockError(f"pump code {code!r} is not {calibration.LOWEST_CODE}..{calibration.HIGHEST_CODE}")
    key = ("pump", *corner_key(corner, temp), code, round(float(vcp), 6))
    return remembered(key, lambda: pump_run(corner, code, float(vcp), temp))


# Up and down each switch on for 2 ns, read from 0.8 to 1.9 ns into the pulse, against the idle level around it
PUMP_PULSES = dict(up=5e-9, down=10e-9)
PUMP_PULSE = 2e-9
PUMP_WINDOW = (0.8e-9, 1.9e-9)
PUMP_IDLE = dict(before=(3e-9, 4.8e-9), between=(8e-9, 9.8e-9), after=(13e-9, 13.9e-9))
PUMP_STOP = 14e-9


def window_mean(time_points, values, start, stop):
    """Mean of a waveform over a window, by the trapezoid rule on its samples and the window's ends."""
    time_points, values = checked(time_points, values)
    if not time_points[0] <= start < stop <= time_points[-1]:
        raise BlockError(f"the window {start:.4g} to {stop:.4g} s leaves the waveform")
    inside = (time_points > start) & (time_points < stop)
    points = np.concatenate([[start], time_points[inside], [stop]])
    samples = np.interp(points, time_points, values)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points)) / (stop - start))


def pump_run(corner, code, vcp, temp):
    """The trim and leakage from operating points, and up and down from pulses.

    Held on at DC, a lone up or down current flows out of the dummy node, whose follower cannot carry it,
    so the dummy leaves vcp and the other side's current moves (4% at ss). Short pulses leave the dummy
    near vcp, as in the loop.
    """
    name = run_name(f"pump_c{code}_v{vcp * 1e4:.0f}", corner, temp)
    vdd = corner.vdd
    states = [("idle", 0), ("trim_high", TRIM_LARGEST), ("trim_low", -TRIM_LARGEST), ("idle_again", 0)]
    steps = []
    for label, trim in states:
        magnitude, sign = abs(trim), 1 if trim > 0 else 0
        levels = {"vtrim4_driver": sign, **{f"vtrim{bit}_driver": magnitude >> bit & 1 for bit in range(4)}}
        steps += [f"alter {source} dc = {level * vdd}" for source, level in levels.items()]
        steps += ["op", "let value = i(vhold)", f'echo "{label}_a = $&value"']
    code_sources = codes("icp", code, 6, vdd)
    trim_sources = codes("trim", 0, 5, vdd)
    pulses = []
    for side, (signal, start) in zip(("up", "dn"), PUMP_PULSES.items()):
        pulses += [f"V{side}_source {side}_source vss pwl(0 {vdd} {start} {vdd} {start + 15e-12} 0 "
                   f"{start + PUMP_PULSE} 0 {start + PUMP_PULSE + 15e-12} {vdd})",
                   f"N{side}_driver_n {side} {side}_source vss vss nmos_rvt l=21n nfin=2 $ 2 fins, like the detector's output",
                   f"N{side}_driver_p {side} {side}_source vdd vdd pmos_rvt l=21n nfin=2 $ 2 fins, like the detector's output",
                   f"N{side}b_driver_n {side}b {side} vss vss nmos_rvt l=21n nfin=2 $ 2 fins, like the detector's output",
                   f"N{side}b_driver_p {side}b {side} vdd vdd pmos_rvt l=21n nfin=2 $ 2 fins, like the detector's output"]
    common = f"""{includes(corner, temp)}
Vsupply vdd 0 {vdd}
Vground vss 0 0
{logic_level("en", vdd)}
{tap_lines(MIDDLE_TAP, vdd)}
xbias vdd vss en pcode5 pcode4 pcode3 pcode2 pcode1 pcode0 nbias pbias icp_ref vpreset bias
Cwire_icp_ref icp_ref vss {{cwire}}

* Pulse up, then down, through logic drivers
{chr(10).join(pulses)}

* Hold the codes
{code_sources}
{trim_sources}

* Hold vcp at the lock voltage and read the pump's current into it
Vhold vcp vss {vcp}
xpump up upb dn dnb vcp icp5 icp4 icp3 icp2 icp1 icp0 trim4 trim3 trim2 trim1 trim0 icp_ref vdd vss pump
"""
    folder = corner.folder / "blocks"
    log, _ = simulate(folder, f"{name}_dc", f"""* alcmash pump operating points {name}
{common}
.control
{chr(10).join(steps)}
.endc
.end
""")
    found = printed_figures(log, [f"{label}_a" for label, _ in states])

    def pulsed(run, level):
        return f"""* alcmash pump pulses {run}
{common}
{TIGHT_OPTIONS if level else ""}
.tran 1p {PUMP_STOP} 0 10p
.control
run
wrdata {run}.data i(vhold)
.endc
.end
"""

    done, _ = simulate_or_tighten(folder, name, pulsed)
    time_points, waves = read_columns(folder / f"{done}.data", ["current"])
    if time_points[-1] < PUMP_STOP * (1 - 1e-6):
        raise BlockError(f"{name}: the transient stopped at {time_points[-1] * 1e9:.3f} ns")
    idle = {key: window_mean(time_points, waves["current"], *span) for key, span in PUMP_IDLE.items()}
    during = {signal: window_mean(time_points, waves["current"], start + PUMP_WINDOW[0], start + PUMP_WINDOW[1])
              for signal, start in PUMP_PULSES.items()}
    up = during["up"] - (idle["before"] + idle["between"]) / 2
    down = (idle["between"] + idle["after"]) / 2 - during["down"]
    leakage = found["idle_a"]
    trim_step = (found["trim_high_a"] - found["trim_low_a"]) / (2 * TRIM_LARGEST)
    if not (up > 0 and down > 0 and trim_step > 0):
        raise BlockError(f"{name}: up {up:.4g} A, down {down:.4g} A and trim step {trim_step:.4g} A must all be positive")
    if abs(found["idle_again_a"] - leakage) > 0.01 * trim_step:
        raise BlockError(f"{name}: the idle current reads {leakage:.4g} A and then {found['idle_again_a']:.4g} A")
    return dict(up_a=up, down_a=down, pump_unit_a=up / code, pump_mismatch=down / up - 1, leakage_a=leakage,
                trim_step_a=trim_step, idle_pulsed_a=idle["before"])


def reset_pulse(corner, temp=None):
    """How long up and dn stay high together for two aligned edges through the input buffers."""
    return remembered(("reset", *corner_key(corner, temp)), lambda: reset_run(corner, temp))


def reset_run(corner, temp):
    name = run_name("reset", corner, temp)
    vdd = corner.vdd

    def deck(run, level):
        options = TIGHT_OPTIONS if level else ""
        return f"""* alcmash detector reset {run}
{includes(corner, temp)}
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vdrive drive vss {vdd}

* Drive both clocks from logic outputs, aligned
* The divider's output stays high for 0.8 ns, the shortest it makes.
Vref_source ref_source vss pulse({vdd} 0 0.3n 15p 15p {{1n-15p}} 2n)
Nref_driver_n ref ref_source vss vss nmos_rvt l=21n nfin=1 $ 1 fin: edge like a logic output
Nref_driver_p ref ref_source drive drive pmos_rvt l=21n nfin=1 $ 1 fin: edge like a logic output
Croute_ref ref vss 1f
Vdiv_source div_source vss pulse({vdd} 0 0.3n 15p 15p {{0.8n-15p}} 2n)
Ndiv_driver_n divout div_source vss vss nmos_rvt l=21n nfin=1 $ 1 fin: edge like a logic output
Ndiv_driver_p divout div_source drive drive pmos_rvt l=21n nfin=1 $ 1 fin: edge like a logic output
Croute_divout divout vss 1f

* Buffer both paths and detect
{logic_level("en", vdd)}
xrefbuf ref refbuf_out vdd vss inbuf
xdivbuf divout divbuf_out vdd vss inbuf
xpfd refbuf_out divbuf_out en up upb dn dnb bbpd vdd vss pfd
Cwire_refbuf_out refbuf_out vss {{cwire}}
Cwire_divbuf_out divbuf_out vss {{cwire}}
Cload_up up vss 1f
Cload_upb upb vss 1f
Cload_dn dn vss 1f
Cload_dnb dnb vss 1f
Cload_bbpd bbpd vss 0.5f

* Allow more DC iterations, since the stacked and dynamic nodes make the DC point hard at -40 C
.options itl1=1000
{options}
.tran 0.5p 2.8n 0 1p
.control
run
wrdata {run}.data v(up) v(dn)
.endc
.end
"""

    folder = corner.folder / "blocks"
    done, _ = simulate_or_tighten(folder, name, deck)
    time_points, waves = read_columns(folder / f"{done}.data", ["up", "dn"])
    try:
        return overlap_width(time_points, waves["up"], waves["dn"], vdd / 2, after=2.0e-9)
    except BlockError as error:
        raise BlockError(f"{name}: {error}") from None


def divider_delay(corner, ratio, frequency_hz, temp=None):
    """Tap edge to the detector's divided input, from the tap buffer and divider at one ratio."""
    return divider_delays(corner, ratio, frequency_hz, temp)["to_detector"]


def divider_output_delay(corner, ratio, frequency_hz, temp=None):
    """Tap edge to the divider's own output, ahead of the detector's input buffer, from the same run."""
    return divider_delays(corner, ratio, frequency_hz, temp)["to_output"]


def divider_delays(corner, ratio, frequency_hz, temp=None):
    if not (isinstance(ratio, int) and calibration.LOWEST_RATIO <= ratio <= calibration.HIGHEST_RATIO):
        raise BlockError(f"ratio {ratio!r} is not {calibration.LOWEST_RATIO}..{calibration.HIGHEST_RATIO}")
    key = ("divider", *corner_key(corner, temp), ratio, round(float(frequency_hz), -3))
    return remembered(key, lambda: divider_run(corner, ratio, float(frequency_hz), temp))


# Two divided periods from the start at a 2 ps step, since a 4 ps step reads the 25 ps delay 0.4 ps long
DIVIDER_PERIODS = 2
DIVIDER_STEP = 2e-12


def divider_run(corner, ratio, frequency_hz, temp):
    name = run_name(f"divider_n{ratio}_f{frequency_hz / 1e6:.0f}", corner, temp)
    vdd = corner.vdd
    period = 1 / frequency_hz
    stop = (DIVIDER_PERIODS + 0.2) * ratio * period

    def deck(run, level):
        options = TIGHT_OPTIONS if level else ""
        return f"""* alcmash divider delay {run}
{includes(corner, temp, ["circuits/divider.sp"])}
Vsupply vdd 0 {vdd}
Vground vss 0 0
{codes("r", ratio, 5, vdd)}

* Drive the tap buffer like a ring node
Vclock clock_ideal vss pulse(0 {vdd} 0 {period / 4} {period / 4} {period / 4} {period})
Rclock clock_ideal ring 2k
Cring ring vss 1f
xtap ring tap vdd vss tapbuf
Cwire_tap tap vss {{cwire}}

* Divide and buffer into the detector
xdivider tap divout r4 r3 r2 r1 r0 vdd vss divider
xdivbuf divout divbuf_out vdd vss inbuf
Cwire_divbuf_out divbuf_out vss {{cwire}}
{logic_level("en", 0)}
Vref_idle ref_idle vss 0
xpfd ref_idle divbuf_out en up upb dn dnb bbpd vdd vss pfd
.options itl1=1000
{options}
.tran 1p {stop} 0 {DIVIDER_STEP}
.control
run
wrdata {run}.data v(tap) v(divout) v(divbuf_out)
.endc
.end
"""

    folder = corner.folder / "blocks"
    done, _ = simulate_or_tighten(folder, name, deck)
    time_points, waves = read_columns(folder / f"{done}.data", ["tap", "divout", "divided"])
    taps = crossings(time_points, waves["tap"], vdd / 2)
    found = {}
    for wave, label in (("divout", "to_output"), ("divided", "to_detector")):
        divided = crossings(time_points, waves[wave], vdd / 2)
        if divided.size < 2:
            raise BlockError(f"{name}: {divided.size} edges on {wave} in {stop * 1e9:.1f} ns, too few to time")
        counts = counts_between(divided, taps)
        if np.any(counts != ratio):
            raise BlockError(f"{name}: the divider counts {counts.tolist()} tap edges a period at ratio {ratio}")
        try:
            delays = paired_delays(taps, divided, period)
        except BlockError as error:
            raise BlockError(f"{name}: {wave}: {error}") from None
        if np.ptp(delays) > DELAY_SPREAD:
            raise BlockError(f"{name}: the delays to {wave} {np.round(delays * 1e12, 2).tolist()} ps spread over {DELAY_SPREAD * 1e12:.0f} ps")
        found[label] = float(np.median(delays))
    return found


def filter_values(corner, temp=None):
    """R1, C1, C2, R3 and C3 fitted to an AC run of the filter with its preset open."""
    return remembered(("filter", *corner_key(corner, temp)), lambda: filter_run(corner, temp))


def filter_run(corner, temp):
    name = run_name("filter", corner, temp)
    vdd = corner.vdd
    start, stop, per_decade = FILTER_FREQUENCIES
    deck = f"""* alcmash filter impedances {name}
{includes(corner, temp)}
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vbias vbias vss {vdd / 2}
{logic_level("preset", 0)}

* Drive one copy at vcp and one at vctrl
* The 1 TOhm resistors only set the DC point of the open preset switches.
xfilter_vcp vcp_a vctrl_a preset vbias vdd vss filter
Iinto_vcp vss vcp_a dc 0 ac 1
Rdc_vcp vcp_a vbias 1e12
xfilter_vctrl vcp_b vctrl_b preset vbias vdd vss filter
Iinto_vctrl vss vctrl_b dc 0 ac 1
Rdc_vctrl vcp_b vbias 1e12
.ac dec {per_decade} {start} {stop}
.control
run
wrdata {name}.data v(vcp_a) v(vctrl_a) v(vctrl_b) v(vcp_b)
.endc
.end
"""
    folder = corner.folder / "blocks"
    simulate(folder, name, deck)
    frequencies, waves = read_complex_columns(folder / f"{name}.data", ["z11", "z21", "z22", "z12"])
    reciprocity = np.max(np.abs(waves["z21"] - waves["z12"]) / np.abs(waves["z21"]))
    if reciprocity > 1e-3:
        raise BlockError(f"{name}: the filter's transfer impedances differ by {reciprocity:.2g}, so the run is not the filter")
    values, worst = fit_filter(frequencies, waves["z11"], waves["z21"], waves["z22"])
    if worst > 0.05:
        raise BlockError(f"{name}: the fitted filter misses an impedance by {worst:.1%}")
    return dict(**values, fit_error=worst)


def parameters_at_corner(corner, n_integer, word, temp=None, calibrate_temp=None):
    """The loop model's parameters for one target, with the band, preset tap and code that the logic would keep.

    The band, tap and code come from calibrate_temp (default temp); every other figure from temp.
    """
    from model.loop import Parameters

    if calibrate_temp is None:
        calibrate_temp = temp
    target_hz = (n_integer + word / WORD_STEPS) * REFERENCE_HZ

    # Calibrate as the logic does
    kept = calibrate(corner, n_integer, word, calibrate_temp)
    band, code, tap = kept["band"], kept["pump_code"], kept["preset_tap"]

    # Measure the blocks at the running temperature
    levels = vpreset_levels(corner, temp)
    voltages, frequencies = oscillator_curve(corner, band, temp)
    try:
        lock, kappa = lock_point(voltages, frequencies, corner.vdd, target_hz)
    except OutOfBand as error:
        raise OutOfBand(f"{corner.name}: band {band}, set at {calibrate_temp if calibrate_temp is not None else corner.temp:g} C, "
                        f"at {temp if temp is not None else corner.temp:g} C: {error}") from None
    pump = pump_figures(corner, code, lock, temp)
    pulse = reset_pulse(corner, temp)
    # Time the divider at the integer ratio's frequency, so the targets of one ratio share the run
    delays = divider_delays(corner, n_integer, n_integer * REFERENCE_HZ, temp)
    passive = filter_values(corner, temp)
    running = corner.temp if temp is None else float(temp)
    calibrated = corner.temp if calibrate_temp is None else float(calibrate_temp)
    preset = levels["taps"][tap]
    say(f"{corner.name}: lock at {lock:.4f} V, {(lock - preset) * 1e3:+.2f} mV from tap {tap} at {preset:.4f} V, "
        f"kappa {kappa:.4f} per volt, Icp {pump['up_a'] * 1e6:.3f} uA at {running:g} C")

    source = f"block simulations at {corner.name}, {running:g} C"
    if calibrated != running:
        source += f", calibrated at {calibrated:g} C"
    parameters = Parameters(
        source=source, vdd=corner.vdd, reference_hz=REFERENCE_HZ, oscillator_vctrl=voltages,
        oscillator_hz={band: frequencies}, divider_delay_s=delays["to_detector"], pump_unit_a=pump["pump_unit_a"],
        pump_mismatch=pump["pump_mismatch"], leakage_a=pump["leakage_a"], trim_step_a=pump["trim_step_a"],
        reset_pulse_s=pulse, r1_ohm=passive["r1"], c1_f=passive["c1"], c2_f=passive["c2"], r3_ohm=passive["r3"],
        c3_f=passive["c3"], vpreset_v=levels["middle"], vpreset_step_v=levels["step"])
    details = dict(kappa_per_volt=kappa, lock_voltage_v=lock, preset_v=preset, vpreset_taps_v=levels["taps"],
                   target_count=calibration.band_target_count(n_integer, word), icp_a=pump["up_a"], icp_down_a=pump["down_a"],
                   divider_output_delay_s=delays["to_output"], filter_fit_error=passive["fit_error"], temp=running,
                   calibrate_temp=calibrated, **kept)
    return parameters, details
