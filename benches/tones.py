"""Tone counter"""

import numpy as np


def integers(sequence):
    """The sequence as a one-dimensional integer array, or an error for anything else."""
    values = np.asarray(sequence)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("the sequence is empty or not one-dimensional")
    if values.dtype.kind not in "iu":
        raise ValueError(f"the sequence holds {values.dtype} values, not integers")
    return values.astype(np.int64)


def period(sequence):
    """The shortest period that repeats at least twice over the whole sequence."""
    values = integers(sequence)
    for length in range(1, values.size // 2 + 1):
        if np.array_equal(values[length:], values[:-length]):
            return length
    raise ValueError(f"the sequence of {values.size} values does not repeat twice within itself")


def spectrum(sequence, repeat):
    """One-sided line amplitudes of a sequence that holds a whole number of periods of `repeat` values.

    Bin k is the frequency k / len(sequence) of the sample rate. A cosine of amplitude M reads M,
    and a constant reads its value at bin 0.
    """
    values = integers(sequence)
    if repeat < 1 or values.size % repeat:
        raise ValueError(f"{values.size} values are not a whole number of periods of {repeat}")
    if not np.array_equal(values, np.tile(values[:repeat], values.size // repeat)):
        raise ValueError(f"the sequence does not repeat every {repeat} values")

    # Scale the transform to line amplitudes
    amplitudes = np.abs(np.fft.rfft(values.astype(float))) / values.size
    amplitudes[1:] *= 2
    if values.size % 2 == 0:
        amplitudes[-1] /= 2
    return amplitudes


def levels(amplitudes):
    """Each bin's level in dB below the largest line. An empty bin reads minus infinity."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.size == 0 or not np.all(np.isfinite(amplitudes)):
        raise ValueError("the spectrum is empty or not finite")
    largest = amplitudes.max()
    if largest <= 0:
        raise ValueError("the spectrum has no line at all")
    with np.errstate(divide="ignore"):
        return 20 * np.log10(amplitudes / largest)


def lines(amplitudes, floor_db):
    """Bins whose level lies above the floor, in dB below the largest line."""
    if not floor_db < 0:
        raise ValueError(f"the floor must lie below the largest line, not at {floor_db} dB")
    return np.flatnonzero(levels(amplitudes) > floor_db)


def off_grid(bins, length, grid_period):
    """The bins of a `length`-point spectrum that miss every multiple of the rate / grid_period."""
    if length < 1 or grid_period < 1:
        raise ValueError(f"a spectrum of {length} points and a grid of rate/{grid_period} make no grid")
    bins = np.asarray(bins, dtype=np.int64)
    return bins[(bins * grid_period) % length != 0]


def count(sequence, repeat, grid_period, floor_db):
    """Lines on and off the grid, and the level of the largest bin off it."""
    amplitudes = spectrum(sequence, repeat)
    level = levels(amplitudes)
    found = lines(amplitudes, floor_db)
    stray = off_grid(found, len(sequence), grid_period)
    everywhere = off_grid(np.arange(amplitudes.size), len(sequence), grid_period)
    largest_off = level[everywhere].max() if everywhere.size else -np.inf
    return dict(on_grid=found.size - stray.size, off_grid=stray.size, stray_bins=stray, largest_off_db=largest_off)
