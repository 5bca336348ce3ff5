"""Duty senses and duty figures"""

import math
import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import blocks, mismatch, quadrature_measure as measure  # noqa: E402
from model import calibration  # noqa: E402

PHASES = measure.PHASES
LABELS = tuple(name[2:] for name in PHASES)
CODE_LEAST, CODE_MOST = -calibration.DUTY_END, calibration.DUTY_END
REFERENCE_PERIOD = 1 / blocks.REFERENCE_HZ
EDGE = 15e-12
# The sense's filter: 100 kOhm and 0.5 pF, scaled at each corner by res_scale and cap_scale
TAU = 50e-9
# Hold the mean 10 mV either side of vdd/2, each level for four reference cycles
STEP_V = 0.010
LEVEL_CYCLES = 4
# Judge the last two decisions of each level, each taken within 2 mV of the level
LAST_READS = 2
SETTLED_V = 2e-3
# Ramp the mean from -8 to +8 mV about vdd/2 at 0.5 mV a reference cycle, then two cycles more
RAMP_V = 8e-3
RAMP_STEP_V = 0.5e-3
RAMP_TAIL = 2
# Move the input this long after a reference edge, at first by more than the step for BOOST, so the filter's
# output reaches the new level before the second edge after, with the input inside the supply
CHANGE_AFTER = 1e-9
BOOST = 6e-9
LEAD_CYCLES = 2
# Settle one sense with no offsets for six time constants, and read the filter's shift from its last 8 reads
SETTLE_TAUS = 6
SETTLE_READS = 8
# The buffered reference rises just after the source falls here in each cycle, and en rises before the first edge
REFERENCE_EDGE = 2e-9
ENABLE = 1e-9
# Read every sense this long before each reference edge, when its sign has long settled
READ_BEFORE = 0.5e-9
# A sign below this share of vdd is low, above one less it is high, and between them missing
LOGIC_SHARE = 0.2
# A largest step of 100 ps gave the offsets of a 20 ps step within 1 uV at 64% of its CPU, and 200 ps stalled
SENSE_STEP = 100e-12
# ngspice's default charge tolerance stalled the step at the reference driver's first edge, as in the pump bench
TRIES = (".option chgtol=1e-17", ".option chgtol=1e-18")


class SenseError(RuntimeError):
    """A sense run that cannot give its figures, with the cause."""


def say(text):
    print(f"duty: {text}", flush=True)


# Readings of the senses

def sign_levels(samples, vdd):
    """The sign as True (high) or False (low) at each sample; a level between the two is a missing sign."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size == 0 or not np.all(np.isfinite(samples)):
        raise SenseError(f"sign samples {samples.tolist()[:8]} are not a series of numbers")
    missing = np.nonzero((samples > LOGIC_SHARE * vdd) & (samples < (1 - LOGIC_SHARE) * vdd))[0]
    if missing.size:
        raise SenseError(f"the sign reads {samples[missing[0]]:.4f} V at read {missing[0] + 1}, neither low nor high")
    return samples >= (1 - LOGIC_SHARE) * vdd


def wrong_reading(signs, expected):
    """Whether any of the last reads of a held level differs from the sign expected there."""
    signs = np.asarray(signs, dtype=bool)
    if signs.size < LAST_READS:
        raise SenseError(f"{signs.size} reads of a level, fewer than the {LAST_READS} judged")
    return bool(np.any(signs[-LAST_READS:] != bool(expected)))


def trip_offset(differences, decisions):
    """The sense's offset from a rising ramp: v(mean) - v(half) where its decision turns high.

    decisions[k] is the sign that the reference edge after differences[k] gave. The decisions must run low,
    then high to the end, with one turn; the offset is the mean of the last difference decided low and the
    first decided high.
    """
    differences = np.asarray(differences, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if differences.shape != decisions.shape or differences.size < 2 or not np.all(np.isfinite(differences)):
        raise SenseError("a ramp needs two or more finite differences with a decision each")
    if decisions[0] or not decisions[-1]:
        raise SenseError(f"the ramp's decisions run from {'high' if decisions[0] else 'low'} to "
                         f"{'high' if decisions[-1] else 'low'}, not from low to high")
    turns = np.nonzero(np.diff(decisions.astype(int)) != 0)[0]
    if turns.size != 1:
        raise SenseError(f"the decisions turn {turns.size} times on the ramp, not once")
    if differences[turns[0] + 1] < differences[turns[0]]:
        raise SenseError("the difference falls where the decision turns, so the ramp does not rise there")
    return float((differences[turns[0]] + differences[turns[0] + 1]) / 2)


def sigma(values):
    """Sample deviation of a set of two or more numbers."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise SenseError(f"a sigma needs two or more numbers, not {values.tolist()}")
    return float(np.std(values, ddof=1))


def worst_duty(duties):
    """The largest |duty - 50%| over a table of duties, and its flat index."""
    duties = np.asarray(duties, dtype=float)
    if duties.size == 0 or not np.all((duties > 0) & (duties < 1)):
        raise SenseError(f"duties {duties.tolist()} are empty or not shares between 0 and 1")
    return measure.worst(duties - 0.5)


def search(mean_at_zero, slope, trip):
    """The code that the logic keeps for one phase, with the sign from the phase's mean against the sense's trip.

    The mean at a code is the mean at code 0 plus slope (V a code) times the code, and the sign is high where
    that lies above trip (V). Returns the code and whether it ended at -15 or +15.
    """
    for name, value in (("mean", mean_at_zero), ("slope", slope), ("trip", trip)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise SenseError(f"the search's {name} is {value!r}, not a number")
    return calibration.duty_search(lambda code: bool(mean_at_zero + slope * code > trip))


# The sense deck

@dataclass
class SenseSeed:
    """One seed's four senses: wrong held readings, offsets (V, or the cause where the ramp gives none) and the
    trip points referred to the clock's mean (V)."""
    seed: int
    wrong: tuple
    offsets: tuple
    trips: tuple


@dataclass
class Schedule:
    """The input's corners as (time, volts about vdd/2), each level's judged reads, the ramp's reads and the last read.

    Read j lies READ_BEFORE ahead of reference edge j, and its sign shows the decision of edge j - 1.
    """
    corners: list
    levels: list
    ramp: tuple
    last: int


def edge(index):
    return REFERENCE_EDGE + index * REFERENCE_PERIOD


def schedule(levels, tau, ramp=True):
    """The input that holds the filter's output at each level in turn and then, if asked, ramps it, for a filter
    of time constant tau.

    Each change starts CHANGE_AFTER the first edge of its level, drives the input past the new level for BOOST
    by the share that the filter misses over BOOST, and then holds it, so the third edge of the level decides on
    the new level. During the ramp the input leads the wanted mean by tau times its slope. With no levels the
    ramp starts from the operating point.
    """
    if any(level not in (-1, 1) for level in levels) or not (levels or ramp):
        raise SenseError(f"levels {levels!r} must be -1 or +1 each, and there must be a level or the ramp")
    if ramp and levels and levels[-1] != -1:
        raise SenseError(f"levels {levels!r} must end at -1, where the ramp starts")
    if not (math.isfinite(tau) and tau > 0):
        raise SenseError(f"a filter time constant of {tau!r} s gives no schedule")
    gain = 1 / (1 - math.exp(-BOOST / tau))
    mean = levels[0] * STEP_V if levels else -RAMP_V
    corners, judged = [(0.0, mean)], []

    def move(start, target):
        corners.extend([(start, mean), (start + EDGE, mean + (target - mean) * gain),
                        (start + BOOST, mean + (target - mean) * gain), (start + BOOST + EDGE, target)])

    for index, level in enumerate(levels):
        first = index * LEVEL_CYCLES
        if index:
            move(edge(first) + CHANGE_AFTER, level * STEP_V)
            mean = level * STEP_V
        decisions = range(first + LEVEL_CYCLES - LAST_READS, first + LEVEL_CYCLES)
        judged.append((level, [decision + 1 for decision in decisions]))
    if not ramp:
        last = len(levels) * LEVEL_CYCLES
        corners.append((edge(last + 1), mean))
        return Schedule(corners, judged, None, last)

    # Ramp the mean after the levels
    first = len(levels) * LEVEL_CYCLES
    slope = RAMP_STEP_V / REFERENCE_PERIOD
    cycles = int(round(2 * RAMP_V / RAMP_STEP_V))
    start = edge(first) + CHANGE_AFTER
    move(start, -RAMP_V)
    begin = start + BOOST + EDGE
    corners[-1] = (begin, -RAMP_V + slope * tau)
    finish = begin + 2 * RAMP_V / slope
    corners += [(finish, RAMP_V + slope * tau), (finish + EDGE, RAMP_V)]
    last = first + LEAD_CYCLES + cycles + RAMP_TAIL
    corners.append((edge(last + 1), RAMP_V))
    return Schedule(corners, judged, (first, last), last + 1)


def enable(vdd):
    """en low at the operating point, then high before the first reference edge, as the logic enables the senses.

    With en high from the start the operating point left each sense's hold latch balanced, and the step stalled
    as it fell to one side. en, like the input, comes straight from a source, since a node of 1 kOhm and a
    femtofarad stalled the step when the senses fired.
    """
    return f"Ven en vss pwl(0 0 {ENABLE:.6e} 0 {ENABLE + EDGE:.6e} {vdd})"


def reference_lines(suffix):
    """One reference driver and the reference buffer, as the loop's reference reaches the senses."""
    return [f"Nreference_n_{suffix} ref_{suffix} reference_drive vss vss nmos_rvt l=21n nfin=3 $ 3 fins, like the pump bench's reference driver",
            f"Nreference_p_{suffix} ref_{suffix} reference_drive vdd vdd pmos_rvt l=21n nfin=3 $ matches the nmos",
            f"Cwire_ref_{suffix} ref_{suffix} vss {{cwire}}",
            f"xrefbuf_{suffix} ref_{suffix} refbuf_{suffix} vdd vss inbuf",
            f"Cwire_refbuf_{suffix} refbuf_{suffix} vss {{cwire}}"]


def deck_text(corner, name, definitions, lines, corners, stop, writes, options):
    vdd = corner.vdd
    points = " ".join(f"{moment:.6e} {vdd / 2 + level:.6g}" for moment, level in corners)
    # The source falls at REFERENCE_EDGE in each cycle and the driver inverts it, so the buffered reference rises there
    reference = (f"Vreference_source reference_drive vss pulse({vdd} 0 {REFERENCE_EDGE - EDGE / 2:.6e} {EDGE} {EDGE} "
                 f"{REFERENCE_PERIOD / 2 - EDGE:.6e} {REFERENCE_PERIOD:.6e})")
    # linearize takes the samples at the transient's start plus whole reference periods, just before each edge
    return f"""* alcmash duty senses {name}
{blocks.includes(corner, None)}
{definitions}
Vsupply vdd 0 {vdd}
Vground vss 0 0
{enable(vdd)}

* Hold and ramp the clocks' mean
Vinput input vss pwl({points})

* Drive the reference through a clock driver and the reference buffer
{reference}
{chr(10).join(lines)}
{options}
.tran {REFERENCE_PERIOD:.6e} {stop:.6e} {REFERENCE_EDGE - READ_BEFORE:.6e} {SENSE_STEP:.6e}
.control
set num_threads=1
run
linearize
{writes}
.endc
.end
"""


def sense_deck(corner, seeds, name, plan, options=TRIES[0]):
    """The seeds' four senses each, each with its own draws, on one input and each seed's buffered reference."""
    text = corner.netlist.read_text()
    definitions, lines, probes = [], [], {}
    for seed in seeds:
        draws = mismatch.Mismatch(text, seed)
        for label in LABELS:
            line = draws.instance(f"xsense{label} input refbuf_{seed} en sign{label}_{seed} vdd vss dcc_sense",
                                  prefix=f"seed{seed}_")
            lines.append(" ".join([f"xsense{label}_{seed}"] + line.split()[1:]))
        definitions.append(draws.definitions())
        lines += reference_lines(seed)
        probes[seed] = ["input"] + [f"sign{label}_{seed}" for label in LABELS] + \
                       [f"xsense{label}_{seed}.mean" for label in LABELS] + [f"xsense{label}_{seed}.half" for label in LABELS]
    writes = "\n".join(f"wrdata {name}_seed{seed}.data " + " ".join(f"v({node})" for node in nodes)
                       for seed, nodes in probes.items())
    return deck_text(corner, name, "\n".join(definitions), lines, plan.corners, edge(plan.last), writes, options)


def settle_deck(corner, name, cycles, options=TRIES[0]):
    """One sense with no offsets, its input at vdd/2, clocked for the given reference cycles."""
    lines = ["xsense input refbuf_settle en sign vdd vss dcc_sense"] + reference_lines("settle")
    writes = f"wrdata {name}.data v(input) v(sign) v(xsense.mean) v(xsense.half)"
    return deck_text(corner, name, "", lines, [(0.0, 0.0), (edge(cycles + 1), 0.0)], edge(cycles + 1), writes, options)


def filter_tau():
    """The filter's time constant at the corner that signoff runs, from its res_scale and cap_scale."""
    try:
        return TAU * float(os.environ["SIGNOFF_RES_SCALE"]) * float(os.environ["SIGNOFF_CAP_SCALE"])
    except KeyError as missing:
        raise SenseError(f"{missing.args[0]} is not set, so the filter's time constant is not known") from None
    except ValueError:
        raise SenseError("SIGNOFF_RES_SCALE or SIGNOFF_CAP_SCALE is not a number") from None


def read_columns(path, names, last, where):
    try:
        time_points, columns = blocks.read_columns(path, names)
    except blocks.BlockError as error:
        raise SenseError(f"{where}: {error}") from None
    if time_points.size < last + 1:
        raise SenseError(f"{where}: {time_points.size} reads, fewer than the run's {last + 1}")
    return time_points[:last + 1], {name: values[:last + 1] for name, values in columns.items()}


def read_settle(path, cycles, vdd):
    """The filter's settled difference v(mean) - v(half) with the input at vdd/2, from the settle run's last reads."""
    _, columns = read_columns(path, ["input", "sign", "mean", "half"], cycles + 1, "the settle run")
    difference = columns["mean"][-SETTLE_READS:] - columns["half"][-SETTLE_READS:]
    if not np.all(np.isfinite(difference)) or np.ptp(difference) > RAMP_STEP_V:
        raise SenseError(f"the settle run's v(mean) - v(half) moves {np.ptp(difference) * 1e3:.3f} mV over its last "
                         f"{SETTLE_READS} reads, so it has not settled")
    sign_levels(columns["sign"][1:], vdd)
    return float(np.mean(difference))


def read_seed(path, seed, plan, vdd, settled):
    """One seed's four senses from the reads that the sense deck wrote.

    settled is the settle run's v(mean) - v(half) at vdd/2, which refers each trip to the clock's mean. A trip
    that the ramp cannot give is kept as its cause in place of the offset, so that a caller can count the wrong
    readings first. A missing or garbled file, a sign that is neither low nor high, or a level that the
    filter has not reached raises.
    """
    names = ["input"] + [f"sign{label}" for label in LABELS] + [f"mean{label}" for label in LABELS] + \
            [f"half{label}" for label in LABELS]
    _, columns = read_columns(path, names, plan.last, f"seed {seed}")
    wrong, offsets, trips = [], [], []
    for label in LABELS:
        where = f"seed {seed}, ck{label}'s sense"
        signs = columns[f"sign{label}"]
        difference = columns[f"mean{label}"] - columns[f"half{label}"]

        # Check every read after the first reference edge for a logic level
        try:
            sign_levels(signs[1:], vdd)
        except SenseError as error:
            raise SenseError(f"{where}: {error}") from None

        # Judge the last decisions of each level, each taken where the filter has reached the level
        # The levels lie about vdd/2 and the sense's half sits a little below it, so each level is judged against
        # vdd/2 through the half's own offset, read before the first reference edge. The comparator's kicks move
        # the mean and the half together, so only their difference is read after it.
        count = 0
        above = difference + (columns[f"half{label}"][0] - vdd / 2)
        for level, reads in plan.levels:
            reads = np.asarray(reads)
            early = np.abs(above[reads - 1] - level * STEP_V) > SETTLED_V
            if np.any(early):
                raise SenseError(f"{where}: the mean lies {above[reads - 1][early][0] * 1e3:+.3f} mV from vdd/2 "
                                 f"where the level is {level * STEP_V * 1e3:+.0f} mV, so the filter has not settled")
            count += wrong_reading(sign_levels(signs[reads], vdd), level > 0)
        wrong.append(count)

        # Find the trip on the ramp, each read's difference against the decision that the next read shows
        if plan.ramp is None:
            continue
        first, last = plan.ramp
        try:
            offset = trip_offset(difference[first:last + 1], sign_levels(signs[first + 1:last + 2], vdd))
        except SenseError as error:
            offsets.append(f"{where}: {error}")
            trips.append(math.nan)
            continue
        offsets.append(offset)
        trips.append(vdd / 2 + offset - settled)
    return SenseSeed(seed, tuple(wrong), tuple(offsets), tuple(trips))


def sense_run(corner, seeds, name, levels, folder, ramp=True, tau=None):
    """Run the sense deck, and with the ramp the settle deck first; gives the settled difference (V, None with no
    ramp), each seed's senses and the CPU seconds of the runs."""
    tau = filter_tau() if tau is None else tau
    plan = schedule(levels, tau, ramp)
    folder = Path(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    settled = None
    if ramp:
        cycles = int(math.ceil(SETTLE_TAUS * tau / REFERENCE_PERIOD))
        try:
            settle, _ = blocks.simulate_or_tighten(folder, f"{name}_settle",
                                                   lambda run, level: settle_deck(corner, run, cycles, TRIES[level]),
                                                   len(TRIES))
        except blocks.BlockError as error:
            raise SenseError(f"the settle run: {error}") from None
        settled = read_settle(folder / f"{settle}.data", cycles, corner.vdd)
        say(f"settle run over {cycles} reference cycles: v(mean) - v(half) {settled * 1e3:+.4f} mV at vdd/2")

    # Run each seed's four senses in a deck of their own
    # With all 16 seeds in one deck ngspice found no operating point at tt, where each seed alone found it.
    found = []
    for seed in seeds:
        def make(run, level):
            return sense_deck(corner, (seed,), run, plan, TRIES[level])

        try:
            done, _ = blocks.simulate_or_tighten(folder, f"{name}_{seed}", make, len(TRIES))
        except blocks.BlockError as error:
            raise SenseError(f"seed {seed}: {error}") from None
        found.append(read_seed(folder / f"{done}_seed{seed}.data", seed, plan, corner.vdd, settled))
        say(f"seed {seed}: {plan.last} reference cycles run")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return settled, found, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
