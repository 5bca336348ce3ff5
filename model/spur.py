"""Spurs of the loop model"""

import math

import numpy as np

from . import linear, loop

WORD_STEPS = 1024
MODULATOR_PERIOD = 2 ** 14
# The loop settles in a few microseconds, so one modulator period of settling leaves it periodic
SETTLE_PERIODS = 1
MEASURED_PERIODS = 4
JITTER_BAND = (100e3, 100e6)


class SpurError(RuntimeError):
    """The model cannot give a spur figure, with its cause."""


def excess_phase(phase_cycles, mean_ratio):
    """The ring's excess phase (rad) at each reference edge, against the mean ratio, less its mean."""
    phase_cycles = np.asarray(phase_cycles, dtype=float)
    if phase_cycles.ndim != 1 or phase_cycles.size < 2:
        raise SpurError("the excess phase needs ring cycles at two reference edges or more")
    if not np.all(np.isfinite(phase_cycles)):
        raise SpurError("a ring phase is not a number")
    if not (math.isfinite(mean_ratio) and mean_ratio > 0):
        raise SpurError(f"the mean ratio {mean_ratio} is not a positive number")
    excess = 2 * np.pi * (phase_cycles - phase_cycles[0] - mean_ratio * np.arange(phase_cycles.size))
    return excess - np.mean(excess)


def phase_lines(excess, period=MODULATOR_PERIOD):
    """One-sided lines X_k, k = 0..n/2, normalised so a phase sinusoid of amplitude p gives p/2.

    The phase is sampled once a reference cycle, so lines above fref/2 fold below it.
    """
    excess = np.asarray(excess, dtype=float)
    if excess.ndim != 1 or excess.size < period or excess.size % period:
        raise SpurError(f"{excess.size} phase samples are not whole modulator periods of {period}")
    if not np.all(np.isfinite(excess)):
        raise SpurError("an excess phase is not a number")
    return np.fft.rfft(excess) / excess.size


def largest_line(lines, reference_hz):
    """(level in dBc, frequency in Hz) of the largest line off DC, below the Nyquist line."""
    magnitudes = np.abs(np.asarray(lines)[1:-1])
    if magnitudes.size == 0:
        raise SpurError("the spectrum holds no line off DC")
    k = int(np.argmax(magnitudes)) + 1
    if magnitudes[k - 1] == 0:
        raise SpurError("every line off DC is zero, so the run carries no modulation")
    size = 2 * (len(lines) - 1)
    return 20 * math.log10(magnitudes[k - 1]), k * reference_hz / size


def band_jitter(lines, reference_hz, carrier_hz, band=JITTER_BAND):
    """rms jitter (s) of the lines inside the band; a line of X_k holds a variance of 2 |X_k|^2."""
    lines = np.asarray(lines)
    size = 2 * (lines.size - 1)
    frequencies = np.arange(lines.size) * reference_hz / size
    if frequencies[-1] < band[1] or frequencies[1] > band[0]:
        raise SpurError(f"the lines span {frequencies[1]:.4g} to {frequencies[-1]:.4g} Hz and miss the band")
    inside = (frequencies >= band[0]) & (frequencies <= band[1])
    return math.sqrt(2 * np.sum(np.abs(lines[inside]) ** 2)) / (2 * math.pi * carrier_hz)


def fractional_run(parameters, band, code, n_integer, word, trim_code=0):
    """Lines of the excess phase over whole modulator periods after settling, for the word with dither."""
    settle, measured = SETTLE_PERIODS * MODULATOR_PERIOD, MEASURED_PERIODS * MODULATOR_PERIOD
    ratios = loop.fractional_ratios(n_integer, word, 2 * (settle + measured) + 64, dither=True)
    result = loop.run(parameters, settle + measured + 1, band, code, ratios, trim_code=trim_code)
    largest = np.max(np.abs(result.error_s[settle:]))
    if largest > 0.5 / parameters.reference_hz:
        raise SpurError(f"the fractional run does not hold lock: its error reaches {largest * 1e12:.0f} ps")
    excess = excess_phase(result.phase_cycles[settle:settle + measured], n_integer + word / WORD_STEPS)
    return phase_lines(excess), result


def static_current(parameters, trim_code):
    """Current (A) into vcp that flows all the time: the pump's leakage and the trim bleed."""
    return parameters.leakage_a + loop.check_trim_code(trim_code) * parameters.trim_step_a


def reference_spur(parameters, band, target_hz, current_a):
    """(level in dBc, Kvco in Hz/V, |Z| in ohms at fref) of the reference spur from a static current.

    The pump cancels the static current I with one narrow pulse a cycle, so the filter takes I less a train of
    charges I/fref, whose line at fref has amplitude 2I. vctrl ripples by 2I|Z(fref)|, the ring's frequency by
    2 Kvco I |Z|, a phase modulation of index 2 Kvco I |Z| / fref, and each sideband holds half the index. The
    pulse's width and the loop's own gain at fref are left out, both small beside the filter's roll-off there.
    """
    current_a = loop.finite_number(current_a, "current_a")
    vctrl = loop.lock_voltage(parameters, band, target_hz)
    gain = float(loop.kvco(parameters, band, vctrl))
    if gain <= 0:
        raise SpurError(f"Kvco of band {band} at {vctrl:.4f} V is {gain:.4g} Hz/V, not positive")
    impedance = float(np.abs(linear.filter_impedance(parameters, parameters.reference_hz)))
    if current_a == 0:
        return -math.inf, gain, impedance
    level = 20 * math.log10(gain * impedance * abs(current_a) / parameters.reference_hz)
    return level, gain, impedance
