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
