"""Quadrature bench"""

import math
import os
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import blocks, duty, mismatch, quadrature_measure as measure  # noqa: E402
from model import calibration  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def target_from_environment():
    """N_int and A: 19 and 205 (4.8 GHz), or the two whole numbers in QUADRATURE_TARGET (make duty-3g2)."""
    given = os.environ.get("QUADRATURE_TARGET")
    if given is None:
        return 19, 205
    try:
        n_integer, word = (int(value) for value in given.split())
        calibration.check_target(n_integer, word)
    except ValueError:
        print(f"quadrature: failed: QUADRATURE_TARGET {given!r} is not N_int and A", file=sys.stderr, flush=True)
        sys.exit(1)
    return n_integer, word


N_INTEGER, WORD = target_from_environment()
TARGET_HZ = (N_INTEGER + WORD / blocks.WORD_STEPS) * blocks.REFERENCE_HZ
SEEDS = tuple(range(1, 17))
FREQUENCY_TOLERANCE = 0.02
# Settle the ring's start for this long, then time this many cycles at this largest step
SETTLE = 0.8e-9
CYCLES = 6
STEP = 5e-12
# Probe a seed's frequency over a shorter run; move vctrl until the ring runs within TUNE_NEAR of the target
PROBE_SETTLE = 0.3e-9
PROBE_CYCLES = 2
PROBE_STRETCH = (1, 4)
PROBE_LEAST_EDGES = 3
TUNE_NEAR = 0.01
TUNE_TRIES = 3
# Give every node 1 TOhm to ground for a run whose step stalls, then a tighter charge tolerance, then KLU
# With the clock buffers' first stage at 15 copies, the 1 GOhm of the block runs let the operating point of 4 of the
# 16 seeds at tt land on a false solution (about 1e8 A from the supply), and 1 TOhm found it. 1 TOhm on every run
# failed the no-offset run at ss and -40 C instead, and stalled more runs at ff, so it is a try of its own.
# At ss seed 16's operating point failed on ngspice's own solver at both tolerances, and KLU found it.
TRIES = ("", ".option rshunt=1e12", blocks.TIGHT_OPTIONS, blocks.TIGHT_OPTIONS + " klu")
# Take the code's slope from this seed, at a 1 ps largest step
# At 5 ps the slope runs read the step 5% low at ss and a rising-edge move of 0.8 ps at ff that 1 ps does not show.
SLOPE_SEED = 1
SLOPE_STEP = 1e-12
# Ramp each sense's input from its operating point for the trip point, with no held level first
SENSE_LEVELS = ()
INSTANCES = ("xbias vdd vss en pcode5 pcode4 pcode3 pcode2 pcode1 pcode0 nbias pbias icp_ref vpreset bias",
             "xoscillator ck0 ck90 ck180 ck270 tap band3 band2 band1 band0 vctrl nbias pbias "
             "duty0_4 duty0_3 duty0_2 duty0_1 duty0_0 duty90_4 duty90_3 duty90_2 duty90_1 duty90_0 "
             "duty180_4 duty180_3 duty180_2 duty180_1 duty180_0 duty270_4 duty270_3 duty270_2 duty270_1 duty270_0 "
             "vdd vss oscillator")
ZERO_CODES = (0, 0, 0, 0)


class BenchError(RuntimeError):
    """The bench cannot give a figure, with its cause."""


def say(text):
    print(f"quadrature: {text}", flush=True)


def figure(name, value):
    if not math.isfinite(value):
        raise BenchError(f"{name} is {value}, not a number")
    print(f"{name} = {value:.6g}", flush=True)


def netlist_text(corner):
    """The cells and the oscillator above them, as mismatch reads them."""
    return corner.netlist.read_text() + "\n" + (ROOT / "circuits" / "oscillator.sp").read_text()


def instances(corner, seed, expand=False, offsets=None):
    """The IP's instance lines and any subcircuit copies they need, with each device's offset.

    seed None gives the circuit with no offsets. offsets, a map from device path to volts, adds
    to the seeded draws (or to zero), for the sensitivity run.
    """
    if seed is None and not offsets:
        return list(INSTANCES), "", {}
    lines, definitions, drawn = mismatch.mismatched(netlist_text(corner), list(INSTANCES), 0 if seed is None else seed,
                                                    sigma_v=0 if seed is None else mismatch.SIGMA_V, expand=expand,
                                                    extra=offsets)
    return lines, definitions, drawn


def duty_code_lines(codes, vdd):
    """Each phase's duty code as five register outputs, duty<phase>_4 the two's-complement sign."""
    if len(codes) != len(measure.PHASES):
        raise BenchError(f"{len(codes)} duty codes given, not one for each of the {len(measure.PHASES)} phases")
    lines = []
    for label, code in zip(duty.LABELS, codes):
        if not (isinstance(code, int) and duty.CODE_LEAST <= code <= duty.CODE_MOST):
            raise BenchError(f"duty code {code!r} of ck{label} lies outside {duty.CODE_LEAST}..{duty.CODE_MOST}")
        lines.append(blocks.codes(f"duty{label}_", code & 31, 5, vdd))
    return "\n".join(lines)


def deck(corner, band, vctrl, run, lines, definitions, stop, step, options, codes=ZERO_CODES):
    vdd = corner.vdd
    return f"""* alcmash quadrature {run}
{blocks.includes(corner, None, ["circuits/oscillator.sp"])}
{definitions}
Vsupply vdd 0 {vdd}
Vground vss 0 0
{blocks.codes("band", band, 4, vdd)}
{blocks.logic_level("en", vdd)}
{blocks.tap_lines(blocks.MIDDLE_TAP, vdd)}
{duty_code_lines(codes, vdd)}
Vcontrol control vss {vctrl}
Rcontrol control vctrl 10k
{chr(10).join(lines)}
Cload0 ck0 vss {blocks.RING_LOAD}
Cload90 ck90 vss {blocks.RING_LOAD}
Cload180 ck180 vss {blocks.RING_LOAD}
Cload270 ck270 vss {blocks.RING_LOAD}
{blocks.tap_load()}
{blocks.ring_start("xoscillator")}
{blocks.converter_nodesets(corner, vctrl)}
{options}
.tran 1p {stop:.6g} 0 {step}
.control
set num_threads=1
run
wrdata {run}.data v(ck0) v(ck90) v(ck180) v(ck270) v(tap)
.endc
.end
"""


@dataclass
class Run:
    """One run of the oscillator: spacing errors, period and CPU seconds, and each phase's duty, mean voltage and
    rising and falling edge delays after the tap's rising edge, in the order of the phases."""
    errors: np.ndarray
    period: float
    seconds: float
    duties: np.ndarray
    means: np.ndarray
    rising: np.ndarray
    falling: np.ndarray


def measure_case(corner, band, vctrl, name, seed=None, expand=False, offsets=None, step=STEP, cycles=CYCLES,
                 settle=SETTLE, folder=None, tolerance=FREQUENCY_TOLERANCE, codes=ZERO_CODES):
    """One run of the oscillator at the given duty codes, measured."""
    folder = Path(folder or corner.folder / "runs")
    lines, definitions, _ = instances(corner, seed, expand, offsets)
    # Run two cycles past the last one timed, so its closing edges fall inside the run
    stop = float(f"{settle + (cycles + 2) / TARGET_HZ:.6g}")
    cause = f"{name}" if seed is None else f"{name} (seed {seed})"

    def make(run, level):
        return deck(corner, band, vctrl, run, lines, definitions, stop, step, TRIES[level], codes)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done, _ = blocks.simulate_or_tighten(folder, name, make, len(TRIES))
        time_points, waves = blocks.read_columns(folder / f"{done}.data", list(measure.PHASES) + ["tap"])
    except blocks.BlockError as error:
        raise BenchError(f"{cause}: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    if time_points[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{cause}: the transient stopped at {time_points[-1] * 1e9:.4f} ns, not {stop * 1e9:.4f} ns")

    # Time the phases and check the ring runs at the target
    try:
        errors, period = measure.spacings(time_points, waves, corner.vdd / 2, settle, cycles)
    except measure.SpacingError as error:
        raise BenchError(f"{cause}: {error}") from None
    offset = 1 / (period * TARGET_HZ) - 1
    if abs(offset) > tolerance:
        raise BenchError(f"{cause}: the ring runs at {1e-9 / period:.4f} GHz, {offset:+.2%} from the target "
                         f"{TARGET_HZ / 1e9:.5f} GHz")

    # Measure each phase's duty, mean and edges over the same whole cycles
    try:
        duties, means = measure.duties(time_points, waves, corner.vdd / 2, settle, cycles)
        rising, falling, _ = measure.edge_delays(time_points, waves, "tap", corner.vdd / 2, settle, cycles)
    except measure.SpacingError as error:
        raise BenchError(f"{cause}: {error}") from None
    return Run(errors, period, seconds, duties, means, rising, falling)


def run_case(corner, band, vctrl, name, seed=None, expand=False, offsets=None, step=STEP, cycles=CYCLES,
             settle=SETTLE, folder=None, tolerance=FREQUENCY_TOLERANCE, codes=ZERO_CODES):
    """Spacing errors (s), period (s) and CPU seconds of one run of the oscillator."""
    run = measure_case(corner, band, vctrl, name, seed, expand, offsets, step, cycles, settle, folder, tolerance, codes)
    return run.errors, run.period, run.seconds


def calibrate(corner):
    """Band, control voltage and curve fit as the band search and the curve give them at the target."""
    band, counts = blocks.band_search(corner, N_INTEGER, WORD)
    voltages, frequencies = blocks.oscillator_curve(corner, band)
    vctrl, kappa = blocks.lock_point(voltages, frequencies, corner.vdd, TARGET_HZ)
    say(f"{corner.name}: band {band}, lock at {vctrl:.4f} V, kappa {kappa:.4f} per volt")
    return band, vctrl, np.polyfit(np.asarray(voltages) - corner.vdd / 2, frequencies, 3), counts


class Tuning:
    """The band and control voltage at which a seeded ring runs at the target.

    The bias block's and converter's offsets move the fixed share of every stage's current together,
    which moves the frequency by tens of percent and not the spacings. The loop removes that: the band
    search picks the band and the loop sets vctrl. Here the seed's ring is taken as the calibrated
    band's curve plus a frequency offset, and each band as that scaled by the band's frequency at
    vpreset against the calibrated band's, read off a line through the periods of the bands that the
    band search ran. A short probe at the calibrated point gives the first offset. The band is the one
    whose frequency at vpreset lies nearest the target, and vctrl the point where the band's curve
    meets the target. Each measured run more than TUNE_NEAR from the target gives the offset again at
    its own point, and a new band only where vctrl would leave the control range.
    """

    def __init__(self, corner, band, vctrl, curve, band_counts):
        self.corner, self.band, self.vctrl, self.curve = corner, band, vctrl, curve
        self.vpreset = blocks.vpreset_levels(corner)["middle"]
        self.grid = np.linspace(blocks.CURVE_MARGIN, corner.vdd - blocks.CURVE_MARGIN, 2001)
        self.shape = np.polyval(curve, self.grid - corner.vdd / 2)
        if np.any(np.diff(self.shape) <= 0):
            raise BenchError("the calibrated band's fitted curve does not rise over the control range")

        # Fit the period at vpreset as a line in the band code
        bands = sorted(band_counts)
        if len(bands) < 2:
            raise BenchError(f"the band search ran {len(bands)} band, too few to place the others")
        periods = [1 / blocks.oscillator_frequency(corner, code, self.vpreset) for code in bands]
        line = np.polyfit(bands, periods, 1)
        if line[0] >= 0:
            raise BenchError(f"the period at vpreset does not fall with the band code over bands {bands}")
        codes = np.arange(blocks.calibration.HIGHEST_BAND + 1)
        self.ratios = np.polyval(line, band) / np.polyval(line, codes)

    def at(self, vctrl):
        return float(np.polyval(self.curve, vctrl - self.corner.vdd / 2))

    def offset(self, band, vctrl, frequency_hz):
        """The seed's offset from a run at a band and vctrl, in the calibrated band's terms."""
        return frequency_hz / self.ratios[band] - self.at(vctrl)

    def choose(self, offset_hz, band=None):
        """Band and vctrl at the target for a ring offset_hz above the calibrated curve; a given band is kept
        unless its control range cannot reach the target."""
        wanted = TARGET_HZ / self.ratios - offset_hz
        reachable = (wanted >= self.shape[0]) & (wanted <= self.shape[-1])
        if band is None or not reachable[band]:
            at_preset = self.ratios * (self.at(self.vpreset) + offset_hz)
            band = int(np.argmin(np.abs(np.log(np.maximum(at_preset, 1.0) / TARGET_HZ))))
        return band, float(np.interp(wanted[band], self.shape, self.grid))


def probe(corner, band, vctrl, name, seed, expand):
    """The seed's frequency as a share of the target, from ck0's edges in a short run, longer for a slow ring."""
    folder = corner.folder / "runs"
    lines, definitions, _ = instances(corner, seed, expand)
    cause = f"{name} (seed {seed})"
    for stretch in PROBE_STRETCH:
        run = f"{name}_probe{stretch}"
        stop = float(f"{PROBE_SETTLE + stretch * (PROBE_CYCLES + 1) / TARGET_HZ:.6g}")

        def make(run, level):
            return deck(corner, band, vctrl, run, lines, definitions, stop, STEP, TRIES[level])

        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            done, _ = blocks.simulate_or_tighten(folder, run, make, len(TRIES))
            time_points, waves = blocks.read_columns(folder / f"{done}.data", list(measure.PHASES) + ["tap"])
        except blocks.BlockError as error:
            raise BenchError(f"{cause}: {error}") from None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        if time_points[-1] < stop * (1 - 1e-6):
            raise BenchError(f"{cause}: the probe stopped at {time_points[-1] * 1e9:.4f} ns, not {stop * 1e9:.4f} ns")
        try:
            edges = measure.rising_crossings(time_points, waves["ck0"], corner.vdd / 2)
        except measure.SpacingError as error:
            raise BenchError(f"{cause}: {error}") from None
        edges = edges[edges > PROBE_SETTLE]
        if edges.size >= PROBE_LEAST_EDGES:
            return (edges.size - 1) / (edges[-1] - edges[0]) / TARGET_HZ, seconds
    raise BenchError(f"{cause}: ck0 rises {edges.size} times from {PROBE_SETTLE * 1e9:.2f} to {stop * 1e9:.2f} ns, "
                     "so the ring does not oscillate")


def tune_seed(tuning, seed, name=None, expand=False, cycles=CYCLES, step=STEP):
    """A seed's run at the target at code 0, its band and vctrl, and the CPU seconds of its probe and runs."""
    corner = tuning.corner
    name = name or f"seed{seed}"

    # Probe the seed at the calibrated point
    share, seconds = probe(corner, tuning.band, tuning.vctrl, name, seed, expand)
    band, vctrl = tuning.band, tuning.vctrl
    if abs(share - 1) > TUNE_NEAR:
        band, vctrl = tuning.choose(tuning.offset(band, vctrl, share * TARGET_HZ))
    say(f"seed {seed}: runs at {share:.4f} of the target at band {tuning.band}, so band {band} at {vctrl:.4f} V")

    # Measure, and move vctrl while the ring misses the target
    for attempt in range(TUNE_TRIES + 1):
        last = attempt == TUNE_TRIES
        try:
            run = measure_case(corner, band, vctrl, f"{name}_try{attempt}", seed=seed, expand=expand,
                               cycles=cycles, step=step, tolerance=FREQUENCY_TOLERANCE if last else math.inf)
        except BenchError as error:
            if "too few" not in str(error):
                raise
            # Time a ring too slow for the measured cycles over a longer probe, and refuse it
            share, _ = probe(corner, band, vctrl, f"{name}_slow{attempt}", seed, expand)
            raise BenchError(f"seed {seed}: the ring runs at {share * TARGET_HZ / 1e9:.4f} GHz, {share - 1:+.2%} from "
                             f"the target, at band {band} and {vctrl:.4f} V") from None
        seconds += run.seconds
        miss = 1 / (run.period * TARGET_HZ) - 1
        if abs(miss) <= TUNE_NEAR or (last and abs(miss) <= FREQUENCY_TOLERANCE):
            return run, band, vctrl, seconds
        moved = tuning.choose(tuning.offset(band, vctrl, 1 / run.period), band)
        if moved == (band, vctrl):
            raise BenchError(f"seed {seed}: the ring runs {miss:+.2%} from the target at band {band} and {vctrl:.4f} V, "
                             "and no band within the control range reaches it")
        band, vctrl = moved
        say(f"seed {seed}: {miss:+.2%} from the target, so band {band} at {vctrl:.4f} V")
    raise BenchError(f"seed {seed}: the ring runs {miss:+.2%} from the target at band {band} after {TUNE_TRIES} moves")


def run_seed(tuning, seed, name=None, expand=False, cycles=CYCLES, step=STEP):
    """Spacing errors, period, band, vctrl and CPU seconds of a seed run at the target."""
    run, band, vctrl, seconds = tune_seed(tuning, seed, name, expand, cycles, step)
    return run.errors, run.period, band, vctrl, seconds


def picoseconds(values):
    return " ".join(f"{value * 1e12:+.3f}" for value in values)


def percents(values):
    return " ".join(f"{value * 100:.3f}" for value in values)


def spent_since(mark):
    """CPU seconds of ngspice and the bench since a mark of both."""
    children, own = mark
    now = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (now.ru_utime + now.ru_stime) - (children.ru_utime + children.ru_stime) + time.process_time() - own


def cpu_mark():
    return resource.getrusage(resource.RUSAGE_CHILDREN), time.process_time()


def slope_runs(corner, point):
    """The code's slope from one seed: every phase at the lowest code in one run and at the highest in another.

    Gives the largest fall-edge move a code (s, with its sign), the largest rising-edge move over the whole code
    (s), and the mean voltage's move a code (V), the mean of the four phases'.
    """
    band, vctrl = point
    low = measure_case(corner, band, vctrl, "slope_low", seed=SLOPE_SEED, step=SLOPE_STEP,
                       codes=(duty.CODE_LEAST,) * len(measure.PHASES))
    high = measure_case(corner, band, vctrl, "slope_high", seed=SLOPE_SEED, step=SLOPE_STEP,
                        codes=(duty.CODE_MOST,) * len(measure.PHASES))
    span = duty.CODE_MOST - duty.CODE_LEAST
    falls = measure.edge_shifts(low.falling, high.falling, low.period)
    rises = measure.edge_shifts(low.rising, high.rising, low.period)
    means = (high.means - low.means) / span
    say(f"slope, seed {SLOPE_SEED}: from code {duty.CODE_LEAST} to {duty.CODE_MOST} the falling edges move "
        f"{picoseconds(falls)} ps, the rising edges {picoseconds(rises)} ps, the duties from {percents(low.duties)} to "
        f"{percents(high.duties)} %, the means {' '.join(f'{value * 1e6:+.1f}' for value in means)} uV a code, "
        f"{low.seconds + high.seconds:.1f} s")
    for index, name in enumerate(measure.PHASES):
        figure(f"fall_step_{name}_ps", falls[index] / span * 1e12)
        figure(f"rise_shift_{name}_ps", rises[index] * 1e12)
    # Keep the sign of the largest fall step, so a code that moves the fall the wrong way reads negative
    _, where = measure.worst(falls)
    rise, _ = measure.worst(rises)
    return float(falls[where] / span), rise, float(np.mean(means))


def main():
    try:
        corner = blocks.corner_from_environment()
        say(f"corner {corner.name}, {corner.vdd} V, {corner.temp:g} C, {TARGET_HZ / 1e9:.5f} GHz")
        started = cpu_mark()
        band, vctrl, curve, counts = calibrate(corner)
        tuning = Tuning(corner, band, vctrl, curve, counts)
        figure("band", band)
        figure("lock_voltage_v", vctrl)

        # Measure the circuit with no offsets
        nominal = measure_case(corner, band, vctrl, "systematic")
        say(f"no offsets: {1e-9 / nominal.period:.5f} GHz, spacings {picoseconds(nominal.errors)} ps, duties "
            f"{percents(nominal.duties)} %, {nominal.seconds:.1f} s")
        systematic, _ = measure.worst(nominal.errors)
        figure("systematic_ps", systematic * 1e12)
        for index, value in enumerate(nominal.errors):
            figure(f"systematic_{measure.PHASES[index]}_ps", value * 1e12)
        figure("systematic_duty_pct", duty.worst_duty(nominal.duties)[0] * 100)

        # Run every seed at code 0, and stop at the first that fails, naming it
        # The bench stops there rather than running the rest, to keep a failing corner's cost in CI down.
        runs = {}
        for seed in SEEDS:
            try:
                run, seed_band, seed_vctrl, seconds = tune_seed(tuning, seed)
            except BenchError as error:
                raise BenchError(f"seed {seed} of {len(SEEDS)} failed, so no worst is given: {error}") from None
            runs[seed] = (run, seed_band, seed_vctrl)
            worst, where = measure.worst(run.errors)
            say(f"seed {seed}: {1e-9 / run.period:.5f} GHz at band {seed_band} and {seed_vctrl:.4f} V, "
                f"spacings {picoseconds(run.errors)} ps, duties {percents(run.duties)} %, {seconds:.1f} s")
            figure(f"seed{seed}_ps", worst * 1e12)

        # Give the worst and the spread
        table = [runs[seed][0].errors for seed in SEEDS]
        worst, where = measure.worst(table)
        seed, spacing = SEEDS[where // len(measure.PHASES)], where % len(measure.PHASES)
        say(f"worst: seed {seed}, spacing from {measure.PHASES[spacing]}")
        figure("error_ps", worst * 1e12)
        figure("spacing_sigma_ps", measure.spacing_sigma(table) * 1e12)

        # Give the duty before correction
        before = np.array([runs[seed][0].duties for seed in SEEDS])
        worst, where = duty.worst_duty(before)
        say(f"duty before correction: worst seed {SEEDS[where // len(measure.PHASES)]}, "
            f"{measure.PHASES[where % len(measure.PHASES)]}")
        figure("duty_before_pct", worst * 100)
        figure("cpu_code0_s", spent_since(started))

        # Take the code's slope from one seed
        mark = cpu_mark()
        step, rise, slope = slope_runs(corner, runs[SLOPE_SEED][1:])
        figure("duty_step_ps", step * 1e12)
        figure("rising_edge_shift_ps", rise * 1e12)
        figure("mean_slope_uv", slope * 1e6)
        figure("cpu_slope_s", spent_since(mark))

        # Find each sense's trip point
        mark = cpu_mark()
        settled, senses, seconds = duty.sense_run(corner, SEEDS, "senses", SENSE_LEVELS, corner.folder / "runs")
        missing = [offset for sense in senses for offset in sense.offsets if isinstance(offset, str)]
        if missing:
            raise BenchError(f"{len(missing)} senses give no trip point, first {missing[0]}")
        offsets = np.array([sense.offsets for sense in senses])
        say(f"senses: {seconds:.1f} s, offsets {offsets.min() * 1e3:+.3f} to {offsets.max() * 1e3:+.3f} mV, settled "
            f"v(mean) - v(half) at vdd/2 {settled * 1e3:+.3f} mV")
        for sense in senses:
            say(f"seed {sense.seed}: sense offsets {' '.join(f'{value * 1e3:+.3f}' for value in sense.offsets)} mV")
        figure("sense_offset_sigma_mv", duty.sigma(offsets) * 1e3)
        figure("sense_offset_worst_mv", measure.worst(offsets)[0] * 1e3)
        figure("sense_settled_mv", settled * 1e3)
        figure("cpu_sense_s", spent_since(mark))

        # Emulate the logic's search, and run each seed again at its kept codes
        mark = cpu_mark()
        kept, at_end, after, spacings_after = {}, 0, [], []
        for seed, sense in zip(SEEDS, senses):
            run, seed_band, seed_vctrl = runs[seed]
            found = [duty.search(float(run.means[k]), slope, sense.trips[k]) for k in range(len(measure.PHASES))]
            kept[seed] = tuple(code for code, _ in found)
            at_end += sum(end for _, end in found)
            try:
                corrected = measure_case(corner, seed_band, seed_vctrl, f"seed{seed}_kept", seed=seed, codes=kept[seed])
            except BenchError as error:
                raise BenchError(f"seed {seed} of {len(SEEDS)} failed at its kept codes {kept[seed]}, so no worst is "
                                 f"given: {error}") from None
            after.append(corrected.duties)
            spacings_after.append(corrected.errors)
            say(f"seed {seed}: codes {' '.join(f'{code:+d}' for code in kept[seed])}, duties from {percents(run.duties)} "
                f"to {percents(corrected.duties)} %, spacings {picoseconds(corrected.errors)} ps, {corrected.seconds:.1f} s")
            for index, name in enumerate(measure.PHASES):
                figure(f"seed{seed}_code_{name}", kept[seed][index])
            figure(f"seed{seed}_duty_before_pct", duty.worst_duty(run.duties)[0] * 100)
            figure(f"seed{seed}_duty_after_pct", duty.worst_duty(corrected.duties)[0] * 100)
        worst, where = duty.worst_duty(after)
        say(f"duty after correction: worst seed {SEEDS[where // len(measure.PHASES)]}, "
            f"{measure.PHASES[where % len(measure.PHASES)]}")
        figure("duty_error_pct", worst * 100)
        figure("codes_at_end", at_end)
        figure("error_corrected_ps", measure.worst(spacings_after)[0] * 1e12)
        figure("cpu_corrected_s", spent_since(mark))
        figure("cpu_s", spent_since(started))
    except (BenchError, blocks.BlockError, mismatch.MismatchError, measure.SpacingError, duty.SenseError,
            ValueError) as error:
        print(f"quadrature: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
