"""Pump bench"""

import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import blocks  # noqa: E402
from benches import mismatch  # noqa: E402
from benches import pump_measure as measure  # noqa: E402
from benches.loop_measure import read_columns, reached  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
N_INTEGER = 16
SEEDS = tuple(range(1, 17))
PERIOD = 1 / blocks.REFERENCE_HZ
TARGET_HZ = N_INTEGER * blocks.REFERENCE_HZ
# The divider's output is high for about 1 ns at N = 16 (its delay run at tt)
DIVIDED_HIGH = 1e-9
EDGE = 15e-12
FIRST_EDGE = 2e-9
# vcp is let go well before the first edge
RELEASE = 0.5e-9
# Offsets in ps, one a cycle: a few ps apart about the sampler's turn and the untrimmed offset, and far out for Icp
SWEEP_PS = (-40, -20, -12, -6, -2, 2, 6, 12, 40)
# Trim codes held in turn, changed after each cycle's pulses; with code 0 the other codes follow by their bits
TRIM_STATES = (0, 1, -1, 2, -2, 4, -4, 8, -8)
# Within a cycle, from its reference edge: the pulses, the trim change, and the quiet window that reads the bleed
PULSE_WINDOW = (-0.6e-9, 1.6e-9)
TRIM_CHANGE = 2.2e-9
QUIET_WINDOW = (2.9e-9, 3.7e-9)
# Read the sampler 1 ns after the reference edge, while the reference is still high
DECISION_DELAY = 1e-9
TRIM_LARGEST = 15
# Pump codes at which the no-mismatch trim steps are printed, about the ends of the codes that calibration keeps
STEP_CODES = (16, 34)
# The ripple run settles for 5 cycles (C2 gives its charge to C1 through R1 in 8.6 ns) and reads the next 2
RIPPLE_SETTLE = 5
RIPPLE_CYCLES = 2
STEP = 200e-12
OPTIONS = ".option chgtol=1e-17"
LOOSE_OPTIONS = ".option chgtol=1e-16"
TIGHT_OPTIONS = ".option chgtol=1e-18"
TIGHT_STEP = 10e-12


def say(text):
    print(f"pump: {text}", flush=True)


class BenchError(RuntimeError):
    """The bench cannot give its figures."""


class SeedFailure(BenchError):
    """One seed's sweep gives no static error: no charge curve, no sampler decision, or no turn."""


# Decks of the static error runs

def clock_source(name, edges, high, vdd):
    """A PWL source whose inverted copy rises at each edge and stays high for the given time.

    The source drives an inverter, so it falls where its output should rise.
    """
    points = [(0.0, vdd)]
    for edge in edges:
        fall = edge - EDGE / 2
        rise = edge + high - EDGE / 2
        points += [(fall, vdd), (fall + EDGE, 0.0), (rise, 0.0), (rise + EDGE, vdd)]
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"V{name}_source {name}_drive vss pwl({text})"


def clock_driver(name, node):
    return "\n".join([f"R{name}_source {name}_drive {name}_gate 200",
                      f"N{name}_n {node} {name}_gate vss vss nmos_rvt l=21n nfin=3 $ 3 fins, like the loop bench's reference driver",
                      f"N{name}_p {node} {name}_gate vdd vdd pmos_rvt l=21n nfin=3 $ matches the nmos",
                      f"Cwire_{name} {node} vss {{cwire}}"])


INSTANCES = ["xbias vdd vss en pcode5 pcode4 pcode3 pcode2 pcode1 pcode0 nbias pbias icp_ref vpreset bias",
             "xrefbuf ref refbuf_out vdd vss inbuf",
             "xdivbuf divout divbuf_out vdd vss inbuf",
             "xpfd refbuf_out divbuf_out detector_enable up upb dn dnb bbpd vdd vss pfd",
             "xpump up upb dn dnb pump_out icp5 icp4 icp3 icp2 icp1 icp0 trim4 trim3 trim2 trim1 trim0 icp_ref vdd vss pump",
             "xfilter vcp vctrl preset vpreset vdd vss filter"]


def placed(corner, seed):
    """The instance lines and the subcircuit copies of one seed; seed None keeps the cells as they are."""
    if seed is None:
        return INSTANCES, "", {}
    lines, definitions, offsets = mismatch.mismatched(corner.netlist.read_text(), INSTANCES, seed)
    return lines, definitions, offsets


def trim_levels(code, vdd):
    """Levels of trim4..trim0 for a signed code: trim4 high bleeds into vcp."""
    magnitude, sign = abs(code), 1 if code > 0 else 0
    return {"trim4": sign * vdd, **{f"trim{bit}": (magnitude >> bit & 1) * vdd for bit in range(4)}}


def trim_sources(changes, vdd):
    """The trim register's bits through a driver's resistance, each a PWL source over (time, code) changes."""
    lines = []
    for bit in ("trim4", "trim3", "trim2", "trim1", "trim0"):
        points = []
        for moment, code in changes:
            level = trim_levels(code, vdd)[bit]
            if points:
                points.append((moment, points[-1][1]))
            points.append((moment + EDGE, level))
        points[0] = (0.0, points[0][1])
        text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
        lines += [f"V{bit}_driver {bit}_driver vss pwl({text})", f"R{bit} {bit}_driver {bit} 1k",
                  f".nodeset v({bit})={points[0][1]:g}"]
    return "\n".join(lines)


def circuit(corner, seed, code, lock, reference_edges, divided_edges, trim_changes, starts=""):
    vdd = corner.vdd
    lines, definitions, _ = placed(corner, seed)
    return f"""{blocks.includes(corner, None)}
{definitions}
Vsupply vdd 0 {vdd}
Vground vss 0 0
{blocks.logic_level("en", vdd)}
{blocks.logic_level("detector_enable", vdd)}
{blocks.logic_level("preset", 0)}
{blocks.tap_lines(blocks.MIDDLE_TAP, vdd)}
{blocks.codes("icp", code, 6, vdd)}
{trim_sources(trim_changes, vdd)}

* Drive the reference and the divided clock through clock drivers
{clock_source("reference", reference_edges, PERIOD / 2, vdd)}
{clock_driver("reference", "ref")}
{clock_source("divided", divided_edges, DIVIDED_HIGH, vdd)}
{clock_driver("divided", "divout")}

* Place the blocks as in the loop
{chr(10).join(lines)}
Vpump_current pump_out vcp 0
Cwire_nbias nbias vss {{cwire}}
Cwire_pbias pbias vss {{cwire}}
Cwire_icp_ref icp_ref vss {{cwire}}
Cwire_vpreset vpreset vss {{cwire}}
Cwire_refbuf_out refbuf_out vss {{cwire}}
Cwire_divbuf_out divbuf_out vss {{cwire}}
Cwire_up up vss {{cwire}}
Cwire_upb upb vss {{cwire}}
Cwire_dn dn vss {{cwire}}
Cwire_dnb dnb vss {{cwire}}
Cwire_bbpd bbpd vss {{cwire}}

* Hold vcp at the lock voltage for the operating point, and let it go before the first edge
* A conductance that ramps from 1 S to nothing lets it go, because an .ic on the filter's nodes left some seeds'
* transient operating point unsolved, and an ideal switch there stalled the step.
Vhold hold vss {lock}
Bhold hold vcp I = v(hold_control) / {vdd} * (v(hold) - v(vcp))
Vhold_control hold_control vss pwl(0 {vdd} {RELEASE:.4e} {vdd} {RELEASE + EDGE:.4e} 0)
{starts}
.options itl1=1000
{OPTIONS}
"""


def sweep_plan():
    """Reference edges, divided edges and trim changes of the sweep."""
    offsets, states = list(SWEEP_PS), list(TRIM_STATES)
    if len(states) != len(offsets):
        raise BenchError(f"{len(SWEEP_PS)} offsets against {len(TRIM_STATES)} trim states")
    reference = [FIRST_EDGE + k * PERIOD for k in range(len(offsets))]
    divided = [edge + offset * 1e-12 for edge, offset in zip(reference, offsets)]
    # The state of cycle k is set after cycle k - 1's pulses, so the pulses of cycle k run on it
    changes = [(0.0, states[0])] + [(edge + TRIM_CHANGE, state) for edge, state in zip(reference, states[1:])]
    return reference, divided, changes, states


def sweep_deck(corner, seed, code, lock, name):
    """An operating point at the lock voltage, then one transient over the offsets and trim states."""
    reference, divided, changes, _ = sweep_plan()
    stop = reference[-1] + QUIET_WINDOW[1] + 0.05e-9
    return f"""* alcmash static error sweep {name}
{circuit(corner, seed, code, lock, reference, divided, changes, nodesets(corner, code, lock))}
.control
op
let value = i(vhold)
echo "held_a = $&value"
let value = i(vpump_current)
echo "pump_a = $&value"
tran 1p {stop:.6e} 0 {STEP}
wrdata {name}.data v(ref) v(divout) v(bbpd) i(vpump_current) v(vctrl)
.endc
.end
""", reference, stop


def ripple_deck(corner, seed, code, lock, trim, offset, name):
    """The loop's steady state at one trim code and offset, for the ripple on vctrl."""
    cycles = RIPPLE_SETTLE + RIPPLE_CYCLES
    reference = [FIRST_EDGE + k * PERIOD for k in range(cycles + 1)]
    divided = [edge + offset for edge in reference]
    stop = reference[0] - PERIOD / 2 + (cycles + 0.5) * PERIOD
    return f"""* alcmash reference ripple {name}
{circuit(corner, seed, code, lock, reference, divided, [(0.0, trim)], nodesets(corner, code, lock))}
.control
tran 1p {stop:.6e} 0 {STEP}
wrdata {name}.data v(vctrl) i(vpump_current)
.endc
.end
""", reference, stop


def raw_voltages(path):
    """Node voltages of an operating point that ngspice wrote as an ascii raw file, device inner nodes left out."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path} cannot be read: {error}") from None
    head, found, values = text.partition("Values:")
    names = re.findall(r"(?m)^\s+\d+\s+v\(([^)]+)\)\s+voltage\s*$", head)
    every = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+(?:voltage|current)\s*$", head)
    numbers = values.split()
    if not found or not names or len(numbers) != len(every) + 1:
        raise BenchError(f"{path} is not an operating point of {len(every)} vectors")
    levels = dict(zip(every, (float(number) for number in numbers[1:])))
    return {name: levels[f"v({name})"] for name in names if "#" not in name and not name.startswith("n.")}


def nodesets(corner, code, lock):
    """Nodesets for every node from the operating point of the cells without mismatch.

    From nothing the operating point takes about 2000 iterations; from these it takes a few.
    """
    def compute():
        name = "nodes"
        reference, divided, _, _ = sweep_plan()
        deck = f"""* alcmash static error operating point {name}
{circuit(corner, None, code, lock, reference, divided, [(0.0, 0)])}
.control
set filetype=ascii
op
write {name}.raw
.endc
.end
"""
        run(corner, name, deck)
        levels = raw_voltages(corner.folder / "static" / f"{name}.raw")
        return ".nodeset " + " ".join(f"v({node})={level:.6g}" for node, level in sorted(levels.items()))

    return blocks.remembered(("static nodes", *blocks.corner_key(corner, None), code, round(lock, 6)), compute)


def run(corner, name, deck):
    """Run a deck; where its step stalls, run it again at the looser charge tolerance, and then tight with a short step.

    At tt seed 2's sweep stalled at 0.01 fC with a 200 ps or a 50 ps step and went through at 0.1 fC. On the
    no-mismatch sweep at tt, 0.1 fC moved the charges by up to 0.015 fC and the residual by 0.9 ps. With the
    pump drawn as copies, seed 2 at tt stalled 78 ps after a reference edge at 0.01 and 0.1 fC, with gear, with a
    20 ps step, and at relaxed reltol, abstol or vntol, and went through at 0.001 fC with a 10 ps step.
    """
    folder = corner.folder / "static"
    tries = [("", deck), (LOOSE_OPTIONS, deck.replace(f"\n{OPTIONS}\n", f"\n{LOOSE_OPTIONS}\n")),
             (f"{TIGHT_OPTIONS} and a {TIGHT_STEP * 1e12:.0f} ps step",
              deck.replace(f"\n{OPTIONS}\n", f"\n{TIGHT_OPTIONS}\n").replace(f" 0 {STEP}\n", f" 0 {TIGHT_STEP}\n"))]
    for index, (label, text) in enumerate(tries):
        if index and text == deck:
            raise BenchError(f"{name}: the deck does not hold {OPTIONS!r} and a {STEP:g} s step to change")
        try:
            return blocks.simulate(folder, name, text)
        except blocks.StalledStep as stall:
            if index == len(tries) - 1:
                raise BenchError(str(stall)) from None
            kept = folder / f"{name}_stalled{index + 1}.log"
            (folder / f"{name}.log").replace(kept)
            say(f"{name}: the step stalled at {stall.moment * 1e9:.4f} ns, log kept as {kept.name}; running again at {tries[index + 1][0]}")
        except blocks.BlockError as error:
            raise BenchError(str(error)) from None


def code_currents(states, quiet):
    """The current into vcp at every code from -15 to 15, from the quiet current at code 0 and at each bit.

    Each bit's units add their current to the others', so a code's current is code 0's plus its bits' steps.
    """
    found = {}
    for state, current in zip(states, quiet):
        found.setdefault(state, []).append(current)
    needed = {0, 1, -1, 2, -2, 4, -4, 8, -8}
    if not needed <= set(found):
        raise measure.MeasurementError(f"the sweep holds no quiet window at codes {sorted(needed - set(found))}")
    level = {state: float(np.mean(values)) for state, values in found.items()}
    currents = []
    for code in range(-TRIM_LARGEST, TRIM_LARGEST + 1):
        sign = 1 if code > 0 else -1
        bits = [1 << bit for bit in range(4) if abs(code) >> bit & 1]
        currents.append(level[0] + sum(level[sign * weight] - level[0] for weight in bits))
    return np.array(currents)


def step_figures(steps_by_code):
    """The printed figures of the no-mismatch trim steps: least and most ps a code at each pump code.

    steps_by_code maps a pump code to the steps between adjacent trim codes, in seconds.
    """
    if not steps_by_code:
        raise BenchError("no pump code has trim steps")
    figures = {}
    for code, steps in sorted(steps_by_code.items()):
        steps = np.asarray(steps, dtype=float)
        if not (isinstance(code, int) and 1 <= code <= 63):
            raise BenchError(f"pump code {code!r} is not 1..63")
        if steps.size != 2 * TRIM_LARGEST or not np.all(np.isfinite(steps)) or np.any(steps < 0):
            raise BenchError(f"pump code {code}: {steps.size} steps, not {2 * TRIM_LARGEST} finite magnitudes")
        figures[f"trim_steps_code{code}_least_ps"] = float(steps.min() * 1e12)
        figures[f"trim_steps_code{code}_most_ps"] = float(steps.max() * 1e12)
    return figures


def seed_case(corner, seed, code, lock, suffix=""):
    """Offsets, charges, decisions and bleeds of one seed's sweep, and what the trim search makes of them.

    A suffix names a further sweep of the same seed, such as the no-mismatch sweep at another pump code.
    """
    label = ("nominal" if seed is None else f"seed {seed}") + (f" {suffix}" if suffix else "")
    name = ("sweep_nominal" if seed is None else f"sweep_s{seed}") + (f"_{suffix}" if suffix else "")
    deck, reference_edges, stop = sweep_deck(corner, seed, code, lock, name)
    log, seconds = run(corner, name, deck)
    try:
        held = blocks.printed_figures(log, ["held_a", "pump_a"])
    except blocks.BlockError as error:
        raise BenchError(f"{label}: {error}") from None
    # The pump's current into vcp flows on through the hold switch into the source's positive end, the filter's leak with it
    filter_leak = held["held_a"] - held["pump_a"]
    _, _, _, states = sweep_plan()
    try:
        time_points, waves = read_columns(corner.folder / "static" / f"{name}.data", ["ref", "divout", "bbpd", "current", "vctrl"])
        reached(time_points, stop, 1e-13)
        vdd = corner.vdd
        references = measure.rising_edges(time_points, waves["ref"], vdd / 2)
        divided = measure.rising_edges(time_points, waves["divout"], vdd / 2)
        if references.size != len(reference_edges):
            raise measure.MeasurementError(f"{references.size} reference edges, not {len(reference_edges)}")
        offsets = measure.cycle_offsets(references, divided, PERIOD)
        quiet = np.array([measure.window_mean(time_points, waves["current"], edge + QUIET_WINDOW[0], edge + QUIET_WINDOW[1])
                          for edge in references])
        # Each cycle's pulses run on the trim state whose quiet window closed the cycle before, and the first
        # cycle's on code 0 as the operating point left it
        baselines = np.concatenate([[held["pump_a"]], quiet[:-1]])
        pulses = measure.pulse_charges(time_points, waves["current"], references, PULSE_WINDOW, baselines)
        early = measure.cycle_decisions(time_points, waves["bbpd"], references + DECISION_DELAY, vdd)
        if np.max(np.abs(pulses)) <= 0:
            raise measure.MeasurementError("no charge flows in any cycle")
        threshold = measure.sampler_threshold(offsets, early)
        # A cycle's quiet window reads the state set after its pulses, and the last cycle keeps its own
        currents = code_currents([0] + list(states[1:]) + [states[-1]], np.concatenate([[held["pump_a"]], quiet])) + filter_leak

        # Lock at each code where the pulses carry off what the bleed and leaks bring in a period
        errors = np.array([measure.offset_at_charge(offsets, pulses, -current * PERIOD) for current in currents])
        final, visited, ran_out = measure.trim_search(lambda trim: errors[trim + TRIM_LARGEST] < threshold, TRIM_LARGEST)
        unsettled = f"{label}: the trim search reaches code {final} with the sign unturned" if ran_out else None
        steps = measure.steps_per_code(errors)
        # Icp is the slope of the pulse charge over the offsets on either side of the middle
        icp_up = measure.slope(offsets[offsets >= 10e-12], pulses[offsets >= 10e-12])
        icp_down = measure.slope(offsets[offsets <= -10e-12], pulses[offsets <= -10e-12])
    except measure.MeasurementError as error:
        raise SeedFailure(f"{label}: {error}") from None
    return dict(label=label, seed=seed, seconds=seconds, offsets=offsets, charge=pulses, early=early, threshold=threshold,
                errors=errors, code=final, visited=visited, unsettled=unsettled,
                residual=float(errors[final + TRIM_LARGEST]),
                untrimmed=float(errors[TRIM_LARGEST]), steps=steps, icp=(icp_up + icp_down) / 2, icp_up=icp_up,
                icp_down=icp_down, bleed_step=(currents[-1] - currents[0]) / (2 * TRIM_LARGEST), filter_leak=filter_leak,
                idle=currents[TRIM_LARGEST])


def ripple(corner, case, code, lock, kvco):
    """The fref component of vctrl at the case's settled code and residual, and the spur it gives."""
    name = "ripple_nominal" if case["seed"] is None else f"ripple_s{case['seed']}"
    deck, reference_edges, stop = ripple_deck(corner, case["seed"], code, lock, case["code"], case["residual"], name)
    _, seconds = run(corner, name, deck)
    try:
        time_points, waves = read_columns(corner.folder / "static" / f"{name}.data", ["vctrl", "current"])
        reached(time_points, stop, 1e-13)
        start = reference_edges[RIPPLE_SETTLE] - PERIOD / 2
        amplitude = measure.fref_amplitude(time_points, waves["vctrl"], start, PERIOD, RIPPLE_CYCLES)
        spur = measure.spur_dbc(kvco, amplitude, blocks.REFERENCE_HZ)
    except measure.MeasurementError as error:
        raise BenchError(f"{case['label']} ripple: {error}") from None
    return amplitude, spur, seconds


RING_CELLS = ("ring_stage", "ring_vi", "clkbuf", "tapbuf", "div23_tspc", "div23", "retime")


def lock_point(corner):
    """Band, pump code, lock voltage and Kvco at 4.0 GHz, from the ring as the logic would calibrate it.

    The band search runs the ring at the middle tap and the gain counts at the two gain taps about the kept tap.
    Where 4.0 GHz lies between the gain taps and the middle tap lies between them too, the parabola through those
    three points gives the lock voltage and Kvco, since the curve is smooth over 100 mV; elsewhere the band's
    five-point curve, which the preset search has already run, does.
    """
    defined = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", corner.netlist.read_text()))
    missing = [cell for cell in RING_CELLS if cell not in {name.lower() for name in defined}]
    if missing:
        raise BenchError(f"the lock point needs the ring, and the cells lack {', '.join(missing)}")
    kept = blocks.calibrate(corner, N_INTEGER, 0)
    band, code = kept["band"], kept["pump_code"]
    taps = blocks.vpreset_levels(corner)["taps"]
    low_tap, high_tap = kept["gain_taps"]
    voltages = np.array([taps[low_tap], taps[blocks.MIDDLE_TAP], taps[high_tap]])
    if low_tap < blocks.MIDDLE_TAP < high_tap:
        frequencies = np.array([blocks.oscillator_frequency(corner, band, vctrl) for vctrl in voltages])
        if np.all(np.diff(frequencies) > 0) and frequencies[0] <= TARGET_HZ <= frequencies[-1]:
            lock, slope = parabola_crossing(voltages, frequencies, TARGET_HZ)
            return band, code, lock, slope, f"the gain taps {low_tap} and {high_tap} and the middle tap"
    say(f"4.0 GHz or the middle tap lies outside the gain taps {low_tap} and {high_tap}, so the band's curve sets the lock")
    voltages, frequencies = blocks.oscillator_curve(corner, band)
    lock, kappa = blocks.lock_point(voltages, frequencies, corner.vdd, TARGET_HZ)
    return band, code, lock, kappa * TARGET_HZ, "the band's five-point curve"


def parabola_crossing(voltages, frequencies, target):
    """The voltage where the parabola through three points meets the target, and its slope there."""
    voltages, frequencies = np.asarray(voltages, dtype=float), np.asarray(frequencies, dtype=float)
    if voltages.size != 3 or frequencies.size != 3 or np.any(np.diff(voltages) <= 0):
        raise BenchError(f"a parabola needs three ascending voltages, not {voltages.tolist()}")
    if not (np.all(np.diff(frequencies) > 0) and frequencies[0] <= target <= frequencies[-1]):
        raise BenchError(f"{target / 1e9:.4f} GHz does not lie on a rising span of {(frequencies / 1e9).round(4).tolist()} GHz")
    coefficients = np.polyfit(voltages, frequencies, 2)
    grid = np.linspace(voltages[0], voltages[-1], 2001)
    curve = np.polyval(coefficients, grid)
    if np.any(np.diff(curve) <= 0):
        raise BenchError("the parabola through the preset taps does not rise across them")
    lock = float(np.interp(target, curve, grid))
    return lock, float(np.polyval(np.polyder(coefficients), lock))


def main():
    started = time.process_time()
    corner = blocks.corner_from_environment()
    say(f"corner {corner.name}, vdd {corner.vdd:g} V, {corner.temp:g} C")

    cost = {}

    # Find the lock point as the logic calibrates the loop
    ring_started = time.monotonic()
    try:
        band, code, lock, kvco, source = lock_point(corner)
    except blocks.BlockError as error:
        raise BenchError(str(error)) from None
    cost["ring"] = time.monotonic() - ring_started
    say(f"band {band}, pump code {code}, lock at {lock:.4f} V and Kvco {kvco / 1e9:.4f} GHz/V from {source}, ring runs {cost['ring']:.1f} s")
    print(f"lock_voltage_v = {lock:.6g}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.6g}")
    print(f"pump_code = {code}")

    # Sweep each seed and emulate the trim search
    cases = []
    for seed in (None, *SEEDS):
        # Stop at the first seed that gives no charge curve or sampler decision, which the bench names
        case = seed_case(corner, seed, code, lock)
        cases.append(case)
        settled = (f"code {case['code']}, residual {case['residual'] * 1e12:.2f} ps" if case["unsettled"] is None
                   else f"the trim runs out at code {case['code']}, residual {case['residual'] * 1e12:.2f} ps")
        say(f"{case['label']}: sampler threshold {case['threshold'] * 1e12:.2f} ps, untrimmed {case['untrimmed'] * 1e12:.2f} ps, "
            f"{settled}, Icp {case['icp'] * 1e6:.3f} uA (up {case['icp_up'] * 1e6:.3f}, down {case['icp_down'] * 1e6:.3f}), "
            f"bleed step {case['bleed_step'] * 1e9:.2f} nA, steps {case['steps'].min() * 1e12:.2f} to {case['steps'].max() * 1e12:.2f} ps, "
            f"{case['seconds']:.1f} s")
    cost["sweeps"] = sum(case["seconds"] for case in cases)
    nominal, seeded = cases[0], cases[1:]
    for case in seeded:
        print(f"seed_{case['seed']}_sampler_ps = {case['threshold'] * 1e12:.4g}")
        print(f"seed_{case['seed']}_untrimmed_ps = {case['untrimmed'] * 1e12:.4g}")
        print(f"seed_{case['seed']}_code = {case['code']}")
        print(f"seed_{case['seed']}_residual_ps = {case['residual'] * 1e12:.4g}")
    print(f"nominal_sampler_ps = {nominal['threshold'] * 1e12:.4g}")
    print(f"nominal_untrimmed_ps = {nominal['untrimmed'] * 1e12:.4g}")
    print(f"nominal_code = {nominal['code']}")
    print(f"nominal_residual_ps = {nominal['residual'] * 1e12:.4g}")
    _, untrimmed = measure.worst_magnitude({case["label"]: case["untrimmed"] for case in seeded})
    print(f"untrimmed_worst_ps = {untrimmed * 1e12:.4g}")
    all_steps = np.concatenate([case["steps"] for case in cases])
    print(f"trim_slope_least_ps = {all_steps.min() * 1e12:.4g}")
    print(f"trim_slope_most_ps = {all_steps.max() * 1e12:.4g}")
    icp_mean, icp_sigma = measure.spread([case["icp"] for case in seeded])
    print(f"icp_mean_ua = {icp_mean * 1e6:.4g}")
    print(f"icp_sigma_pct = {icp_sigma:.4g}")

    # Sweep the trim with no mismatch at pump codes 16 and 34, to show that a step follows Icp
    step_cases = {}
    for step_code in STEP_CODES:
        case = nominal if step_code == code else seed_case(corner, None, step_code, lock, f"c{step_code}")
        if case is not nominal:
            cost[f"sweep at code {step_code}"] = case["seconds"]
        say(f"no mismatch at pump code {step_code}: Icp {case['icp'] * 1e6:.3f} uA, bleed step {case['bleed_step'] * 1e9:.2f} nA, "
            f"steps {case['steps'].min() * 1e12:.2f} to {case['steps'].max() * 1e12:.2f} ps")
        step_cases[step_code] = case["steps"]
    for name, value in step_figures(step_cases).items():
        print(f"{name} = {value:.4g}")

    # Turn the ripple at lock into the reference spur, for no mismatch and the worst seed
    worst_key, worst = measure.worst_magnitude({case["label"]: case["residual"] for case in cases})
    worst_case = next(case for case in cases if case["label"] == worst_key)
    spurs = {}
    for case in {id(nominal): nominal, id(worst_case): worst_case}.values():
        amplitude, spur, seconds = ripple(corner, case, code, lock, kvco)
        cost[f"ripple {case['label']}"] = seconds
        spurs[case["label"]] = spur
        say(f"{case['label']}: code {case['code']}, offset {case['residual'] * 1e12:.2f} ps, vctrl at fref {amplitude * 1e6:.3f} uV, spur {spur:.2f} dBc")
    print(f"ref_spur_nominal_dbc = {spurs['nominal']:.4g}")
    print(f"ref_spur_worst_seed_dbc = {spurs[worst_key]:.4g}")
    print(f"ref_spur_dbc = {max(spurs.values()):.4g}")
    say("ngspice seconds: " + ", ".join(f"{key} {value:.1f}" for key, value in cost.items()))
    say(f"bench CPU seconds: {time.process_time() - started + sum(cost.values()):.1f} (ngspice wall time and this process)")

    # Count the cases whose trim ran out, where cp_trim holds its end code and flags the failure
    run_out = [case["label"] for case in cases if case["unsettled"] is not None]
    print(f"trim_run_outs = {len(run_out)}")
    if run_out:
        say(f"the trim runs out for {', '.join(run_out)}")
    say(f"worst residual {worst * 1e12:.2f} ps, {worst_key}")
    print(f"static_error_ps = {abs(worst) * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, blocks.BlockError, mismatch.MismatchError, measure.MeasurementError) as error:
        print(f"pump: error: {error}", flush=True)
        sys.exit(1)
