"""Quadrature spacing measurement"""

import numpy as np

# Phases in the order the ring turns, each a quarter period after the one before
PHASES = ("ck0", "ck90", "ck180", "ck270")


class SpacingError(RuntimeError):
    """The waveforms cannot give the spacings, with the cause."""


def rising_crossings(time_points, voltage, level):
    """Times at which the voltage rises through the level, interpolated between samples."""
    time_points, voltage = np.asarray(time_points, dtype=float), np.asarray(voltage, dtype=float)
    if time_points.ndim != 1 or time_points.shape != voltage.shape or time_points.size < 2:
        raise SpacingError("a waveform needs equal, one-dimensional time and value arrays of two points or more")
    if not (np.all(np.isfinite(time_points)) and np.all(np.isfinite(voltage))):
        raise SpacingError("a waveform holds a value that is not a number")
    if np.any(np.diff(time_points) <= 0):
        raise SpacingError("a waveform's time does not rise at every sample")
    below, above = voltage[:-1] < level, voltage[1:] >= level
    index = np.nonzero(below & above)[0]
    span = voltage[index + 1] - voltage[index]
    return time_points[index] + (level - voltage[index]) / span * (time_points[index + 1] - time_points[index])


def spacings(time_points, waves, level, start, cycles):
    """Mean spacing of each phase to the next, less a quarter of the mean period, over whole cycles.

    Cycles begin at ck0's first rising crossing after start. Each phase's edge is the first of that phase
    after the previous phase's edge, and the cycle must close on ck0's next edge, or the phases are not in
    the ring's order. Returns the four spacing errors (ck0 to ck90, ck90 to ck180, ck180 to ck270, ck270
    to ck0) and the mean period, in seconds.
    """
    missing = [name for name in PHASES if name not in waves]
    if missing:
        raise SpacingError(f"no waveform for {', '.join(missing)}")
    if not (isinstance(cycles, int) and cycles >= 1):
        raise SpacingError(f"{cycles!r} cycles: at least one whole cycle is needed")
    edges = {name: rising_crossings(time_points, waves[name], level) for name in PHASES}
    edges = {name: times[times > start] for name, times in edges.items()}

    # Need cycles + 1 edges of ck0 and the other phases within them
    first = edges["ck0"]
    if first.size < cycles + 1:
        raise SpacingError(f"ck0 rises {first.size} times after {start * 1e9:.4f} ns, too few for {cycles} cycles")

    # Follow each cycle round the four phases
    table = np.empty((cycles, len(PHASES) + 1))
    for cycle in range(cycles):
        moment = first[cycle]
        table[cycle, 0] = moment
        for index, name in enumerate(PHASES[1:] + PHASES[:1], start=1):
            later = edges[name][edges[name] > moment]
            if later.size == 0:
                raise SpacingError(f"{name} does not rise after {moment * 1e9:.4f} ns in cycle {cycle + 1}")
            moment = later[0]
            table[cycle, index] = moment
        if table[cycle, -1] != first[cycle + 1]:
            raise SpacingError(f"cycle {cycle + 1} from ck0 at {first[cycle] * 1e9:.4f} ns passes ck0 again before "
                               "ck270, so the phases do not follow in the ring's order")

    # Take the mean of each spacing against a quarter of the mean period
    intervals = np.diff(table, axis=1)
    period = float(np.mean(table[:, -1] - table[:, 0]))
    return np.mean(intervals, axis=0) - period / 4, period


def worst(errors):
    """The largest magnitude of a set of spacing errors, and where it lies."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise SpacingError(f"spacing errors {errors.tolist()} are empty or not numbers")
    index = int(np.argmax(np.abs(errors)))
    return float(abs(errors.flat[index])), index


def spacing_sigma(errors_by_seed):
    """Sigma of one spacing over the seeds: each spacing's sample deviation, root mean square over the four."""
    errors = np.asarray(errors_by_seed, dtype=float)
    if errors.ndim != 2 or errors.shape[0] < 2 or errors.shape[1] != len(PHASES) or not np.all(np.isfinite(errors)):
        raise SpacingError(f"sigma needs two seeds or more of {len(PHASES)} spacings each, not shape {errors.shape}")
    return float(np.sqrt(np.mean(np.var(errors, axis=0, ddof=1))))


def falling_crossings(time_points, voltage, level):
    """Times at which the voltage falls through the level, interpolated between samples."""
    voltage = np.asarray(voltage, dtype=float)
    return rising_crossings(time_points, -voltage, -level)


def whole_cycles(time_points, voltage, level, start, cycles, name):
    """The rising edges that bound whole cycles from the first after start, and the falling edge inside each."""
    if not (isinstance(cycles, int) and cycles >= 1):
        raise SpacingError(f"{cycles!r} cycles: at least one whole cycle is needed")
    rises = rising_crossings(time_points, voltage, level)
    falls = falling_crossings(time_points, voltage, level)
    rises = rises[rises > start]
    if rises.size < cycles + 1:
        raise SpacingError(f"{name} rises {rises.size} times after {start * 1e9:.4f} ns, too few for {cycles} cycles")
    rises = rises[:cycles + 1]
    inside = np.empty(cycles)
    for cycle in range(cycles):
        between = falls[(falls > rises[cycle]) & (falls < rises[cycle + 1])]
        if between.size != 1:
            raise SpacingError(f"{name} falls {between.size} times in cycle {cycle + 1} from "
                               f"{rises[cycle] * 1e9:.4f} ns, not once")
        inside[cycle] = between[0]
    return rises, inside


def window_mean(time_points, voltage, start, stop):
    """Mean of a waveform from start to stop, by the trapezoid rule with the ends interpolated."""
    inside = (time_points > start) & (time_points < stop)
    points = np.concatenate([[start], time_points[inside], [stop]])
    samples = np.interp(points, time_points, voltage)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points)) / (stop - start))


def duties(time_points, waves, level, start, cycles):
    """Each phase's duty and mean voltage over whole cycles of its own.

    The duty is the time from each rising crossing of the level to the falling crossing after it, over the
    period, both summed over the cycles that start at the phase's first rising crossing after start. The mean
    is the waveform's mean over the same whole cycles. Returns two arrays in the order of PHASES.
    """
    missing = [name for name in PHASES if name not in waves]
    if missing:
        raise SpacingError(f"no waveform for {', '.join(missing)}")
    shares, means = np.empty(len(PHASES)), np.empty(len(PHASES))
    for index, name in enumerate(PHASES):
        rises, falls = whole_cycles(time_points, waves[name], level, start, cycles, name)
        shares[index] = np.sum(falls - rises[:-1]) / (rises[-1] - rises[0])
        means[index] = window_mean(np.asarray(time_points, dtype=float), np.asarray(waves[name], dtype=float),
                                   rises[0], rises[-1])
    return shares, means


def edge_delays(time_points, waves, reference, level, start, cycles):
    """Each phase's rising and falling crossings after the reference's rising crossings, as mean delays.

    The reference (the divider tap, which no duty code moves) gives cycles + 1 rising edges from the first
    after start. A phase's first edge at or after the first of them sets its delay, and in each later cycle
    the phase's edge nearest the same delay is taken, which must lie within a quarter period of it. So an
    edge that lies near the reference's own edge keeps one branch. Returns the rising and the falling
    delays, each in the order of PHASES, and the reference's mean period.
    """
    missing = [name for name in PHASES + (reference,) if name not in waves]
    if missing:
        raise SpacingError(f"no waveform for {', '.join(missing)}")
    if not (isinstance(cycles, int) and cycles >= 1):
        raise SpacingError(f"{cycles!r} cycles: at least one whole cycle is needed")
    rises = rising_crossings(time_points, waves[reference], level)
    rises = rises[rises > start]
    if rises.size < cycles + 1:
        raise SpacingError(f"{reference} rises {rises.size} times after {start * 1e9:.4f} ns, too few for {cycles} cycles")
    rises = rises[:cycles + 1]
    period = float((rises[-1] - rises[0]) / cycles)
    found = {}
    for kind, finder in (("rising", rising_crossings), ("falling", falling_crossings)):
        delays = np.empty((len(PHASES), cycles))
        for index, name in enumerate(PHASES):
            edges = finder(time_points, waves[name], level)
            later = edges[edges >= rises[0]]
            if later.size == 0:
                raise SpacingError(f"{name} has no {kind} edge after {reference} rises at {rises[0] * 1e9:.4f} ns")
            first = later[0] - rises[0]
            for cycle in range(cycles):
                nearest = edges[np.argmin(np.abs(edges - rises[cycle] - first))]
                if abs(nearest - rises[cycle] - first) > period / 4:
                    raise SpacingError(f"{name} has no {kind} edge within a quarter period of "
                                       f"{(rises[cycle] + first) * 1e9:.4f} ns in {reference}'s cycle {cycle + 1}")
                delays[index, cycle] = nearest - rises[cycle]
        found[kind] = np.mean(delays, axis=1)
    return found["rising"], found["falling"], period


def edge_shifts(before, after, period):
    """How far each edge moved from one run to another, wrapped into half a period either way."""
    before, after = np.asarray(before, dtype=float), np.asarray(after, dtype=float)
    if before.shape != after.shape or before.size == 0 or not (np.all(np.isfinite(before)) and np.all(np.isfinite(after))):
        raise SpacingError(f"edge delays {before.tolist()} and {after.tolist()} are not two equal sets of numbers")
    if not (np.isfinite(period) and period > 0):
        raise SpacingError(f"a period of {period!r} s wraps no edge")
    moved = after - before
    return moved - period * np.round(moved / period)
