"""Loop bench measurements"""

import re

import numpy as np


class MeasurementError(RuntimeError):
    """The input cannot give the figure asked for."""


def checked(time, voltage):
    time, voltage = np.asarray(time, dtype=float), np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 2:
        raise MeasurementError("a waveform needs equal, one-dimensional time and value arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise MeasurementError("a waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("a waveform's time runs backwards")
    return time, voltage


def rising_edges(time, voltage, level):
    """Times at which the voltage rises through the level, interpolated between samples."""
    time, voltage = checked(time, voltage)
    below, above = voltage[:-1] < level, voltage[1:] >= level
    index = np.nonzero(below & above)[0]
    span = voltage[index + 1] - voltage[index]
    return time[index] + (level - voltage[index]) / span * (time[index + 1] - time[index])


def paired_errors(reference, divided, period):
    """Time error of each reference edge: the divided edge paired with it minus the reference edge.

    The first pair is the nearest; later edges pair in order, so a slip or a frequency offset
    shows as a growing error instead of wrapping back within half a period.
    """
    reference, divided = np.asarray(reference, dtype=float), np.asarray(divided, dtype=float)
    if reference.size < 2 or divided.size < 2:
        raise MeasurementError(f"too few edges to pair: {reference.size} reference, {divided.size} divided")
    start = int(np.argmin(np.abs(divided - reference[0])))
    if abs(divided[start] - reference[0]) > period / 2:
        raise MeasurementError("no divided edge lies within half a period of the first reference edge")
    count = min(reference.size, divided.size - start)
    return divided[start:start + count] - reference[:count]


def moving_means(values, window):
    values = np.asarray(values, dtype=float)
    if values.size < window:
        raise MeasurementError(f"{values.size} values are fewer than a window of {window}")
    sums = np.cumsum(np.concatenate([[0.0], values]))
    return (sums[window:] - sums[:-window]) / window


def lock_error(errors, last=32, window=16):
    """Largest magnitude of the window mean over the last cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < last:
        raise MeasurementError(f"{errors.size} cycles are fewer than the {last} that the lock figure reads")
    return float(np.max(np.abs(moving_means(errors[-last:], window))))


def counts_between(divided, ring):
    """Ring edges in each divided period, from one divided edge (excluded) to the next (included)."""
    divided, ring = np.asarray(divided, dtype=float), np.sort(np.asarray(ring, dtype=float))
    if divided.size < 2:
        raise MeasurementError("fewer than two divided edges")
    places = np.searchsorted(ring, divided, side="right")
    return np.diff(places)


def charges(time, current, centres, period):
    """Charge that flows in the window of one period centred on each edge."""
    time, current = checked(time, current)
    found = []
    for centre in centres:
        start, stop = centre - period / 2, centre + period / 2
        if start < time[0] or stop > time[-1]:
            raise MeasurementError(f"the window {start:.4g} to {stop:.4g} s leaves the waveform")
        inside = (time > start) & (time < stop)
        points = np.concatenate([[start], time[inside], [stop]])
        values = np.interp(points, time, current)
        found.append(float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points))))
    return np.array(found)


def wrong_counts(counts, ratios):
    counts, ratios = np.asarray(counts), np.asarray(ratios)
    if counts.shape != ratios.shape or counts.size == 0:
        raise MeasurementError(f"{counts.size} counted periods against {ratios.size} set ratios")
    return int(np.sum(counts != ratios))


def wrong_signs(charge, errors, least):
    """Cycles whose pump charge has the other sign than the time error, where the error is at least `least`.

    A late divided edge (positive error) must pump charge into the filter (positive charge).
    """
    charge, errors = np.asarray(charge, dtype=float), np.asarray(errors, dtype=float)
    if charge.shape != errors.shape or charge.size == 0:
        raise MeasurementError(f"{charge.size} charges against {errors.size} time errors")
    judged = np.abs(errors) >= least
    return int(np.sum(judged & (np.sign(charge) != np.sign(errors)))), int(np.sum(judged))


RATIO_LINE = re.compile(r"modulator ratio (\d+) at (\d+) ps")


def modulator_ratios(log):
    """(time in s, ratio) of each record that the modulator logged.

    ngspice prints its progress on the same stream, so a record can start in the middle of a line.
    """
    found = [(int(match[2]) * 1e-12, int(match[1])) for match in RATIO_LINE.finditer(log)]
    if not found:
        raise MeasurementError("the log holds no modulator ratio")
    return found


def read_columns(path, names):
    """Columns that ngspice's wrdata wrote, as time and value pairs, one pair a vector."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path} cannot be read as numbers: {error}") from None
    if rows.shape[0] < 2 or rows.shape[1] != 2 * len(names):
        raise MeasurementError(f"{path} has {rows.shape[1]} columns, not {2 * len(names)} for {', '.join(names)}")
    return rows[:, 0], {name: rows[:, 2 * k + 1] for k, name in enumerate(names)}
