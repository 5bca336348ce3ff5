"""Static phase error measurements"""

import math

import numpy as np

from benches.loop_measure import MeasurementError, charges, checked, rising_edges

__all__ = ["MeasurementError", "charges", "rising_edges", "window_mean", "pulse_charges", "slope", "cycle_offsets", "cycle_decisions", "sampler_threshold", "offset_at_charge",
           "trim_search", "fref_amplitude", "spur_dbc", "worst_magnitude", "steps_per_code", "spread"]


def window_mean(time, values, start, stop):
    """Mean of a waveform over a window, by the trapezoid rule on its samples and the window's ends."""
    time, values = checked(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"the window {start:.4g} to {stop:.4g} s leaves the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points)) / (stop - start))


def pulse_charges(time, current, edges, window, baselines):
    """Charge above each baseline current within the window about each edge: the pulses' own charge."""
    edges, baselines = np.asarray(edges, dtype=float), np.asarray(baselines, dtype=float)
    if edges.size == 0 or edges.shape != baselines.shape:
        raise MeasurementError(f"{edges.size} edges against {baselines.size} baselines")
    start, stop = window
    if not start < 0 < stop:
        raise MeasurementError(f"the window {start:.4g} to {stop:.4g} s does not hold its edge")
    return np.array([window_mean(time, current, edge + start, edge + stop) * (stop - start) - baseline * (stop - start)
                     for edge, baseline in zip(edges, baselines)])


def slope(x, y):
    """Least-squares slope of y against x."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.size < 2 or x.shape != y.shape or np.ptp(x) <= 0 or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError(f"{x.size} points at {x.tolist()} give no slope")
    return float(np.polyfit(x, y, 1)[0])


def cycle_offsets(reference, divided, period):
    """Divided edge minus reference edge, for each reference edge with a divided edge within half a period."""
    reference, divided = np.asarray(reference, dtype=float), np.asarray(divided, dtype=float)
    if reference.size == 0 or divided.size == 0:
        raise MeasurementError(f"no edges to pair: {reference.size} reference and {divided.size} divided")
    found = []
    for edge in reference:
        nearest = divided[np.argmin(np.abs(divided - edge))]
        if abs(nearest - edge) >= period / 2:
            raise MeasurementError(f"no divided edge lies within half a period of the reference edge at {edge * 1e9:.4f} ns")
        found.append(nearest - edge)
    return np.array(found)


def cycle_decisions(time, bbpd, moments, vdd):
    """The sampler's flag at each moment: True where the divided edge was early.

    A level between a quarter and three quarters of vdd is no decision, and fails.
    """
    time, bbpd = checked(time, bbpd)
    moments = np.asarray(moments, dtype=float)
    if moments.size == 0:
        raise MeasurementError("no moments to read the sampler at")
    if moments.min() < time[0] or moments.max() > time[-1]:
        raise MeasurementError("a moment to read the sampler lies outside the waveform")
    levels = np.interp(moments, time, bbpd)
    unclear = np.nonzero((levels > 0.25 * vdd) & (levels < 0.75 * vdd))[0]
    if unclear.size:
        where = moments[unclear[0]]
        raise MeasurementError(f"the sampler reads {levels[unclear[0]]:.3f} V at {where * 1e9:.4f} ns, no decision")
    return levels >= 0.75 * vdd


def sampler_threshold(offsets, early):
    """The offset at which the sampler turns from early to late, midway between the nearest two offsets.

    Offsets below the threshold must read early and those above late, with one turn.
    """
    offsets, early = np.asarray(offsets, dtype=float), np.asarray(early, dtype=bool)
    if offsets.size == 0 or offsets.shape != early.shape:
        raise MeasurementError(f"{offsets.size} offsets against {early.size} decisions")
    order = np.argsort(offsets)
    offsets, early = offsets[order], early[order]
    if early.all() or not early.any():
        side = "early" if early.all() else "late"
        raise MeasurementError(f"every offset from {offsets[0] * 1e12:.1f} to {offsets[-1] * 1e12:.1f} ps reads {side}, so the sampler never turns")
    turns = np.nonzero(early[:-1] != early[1:])[0]
    if turns.size != 1 or not early[0]:
        shown = ", ".join(f"{o * 1e12:.1f} {'early' if e else 'late'}" for o, e in zip(offsets, early))
        raise MeasurementError(f"the sampler does not turn once from early to late: {shown}")
    return float((offsets[turns[0]] + offsets[turns[0] + 1]) / 2)


def offset_at_charge(offsets, charge, target):
    """The offset at which the charge per cycle equals the target, on the measured curve.

    The charge must rise with the offset. Between measured offsets the curve is linear; beyond them it goes on
    along the line through its last two points.
    """
    offsets, charge = np.asarray(offsets, dtype=float), np.asarray(charge, dtype=float)
    if offsets.size < 2 or offsets.shape != charge.shape:
        raise MeasurementError(f"{offsets.size} offsets against {charge.size} charges, two or more of each are needed")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charge)) and math.isfinite(target)):
        raise MeasurementError("an offset, charge or target is not a number")
    order = np.argsort(offsets)
    offsets, charge = offsets[order], charge[order]
    if np.any(np.diff(offsets) <= 0) or np.any(np.diff(charge) <= 0):
        shown = ", ".join(f"{o * 1e12:.1f} ps {q * 1e15:.4f} fC" for o, q in zip(offsets, charge))
        raise MeasurementError(f"the charge does not rise with the offset: {shown}")
    if target < charge[0]:
        ends = slice(0, 2)
    elif target > charge[-1]:
        ends = slice(-2, None)
    else:
        return float(np.interp(target, charge, offsets))
    (o0, o1), (q0, q1) = offsets[ends], charge[ends]
    return float(o0 + (target - q0) * (o1 - o0) / (q1 - q0))


def trim_search(early_at, highest=15):
    """The code that cp_trim stops at, the codes it visits, and whether it ran out.

    From code 0 it steps down while the divided edge reads early and up while it reads late, and stops at the
    code where the sign turns. A search that reaches either end still wanting to go on stops there, as cp_trim
    holds its end code and flags the failure.
    """
    code, visited, last = 0, [0], None
    while True:
        down = bool(early_at(code))
        if last is not None and down != last:
            return code, visited, False
        if (down and code == -highest) or (not down and code == highest):
            return code, visited, True
        code += -1 if down else 1
        visited.append(code)
        last = down


def steps_per_code(errors):
    """Differences between the static errors of adjacent codes, as magnitudes."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise MeasurementError(f"{errors.size} static errors give no step")
    return np.abs(np.diff(errors))


def fref_amplitude(time, values, start, period, cycles, points=256):
    """Amplitude of the component at 1/period over whole cycles from start, fitted together with a straight line.

    The line takes the slow drift of C1 out; fitted alone first, it would take part of the ripple with it.
    """
    time, values = checked(time, values)
    if not (isinstance(cycles, int) and cycles >= 1 and period > 0):
        raise MeasurementError(f"{cycles!r} cycles of {period!r} s is no window")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasurementError(f"the window {start:.4g} to {stop:.4g} s leaves the waveform")
    grid = start + np.arange(cycles * points) * (period / points)
    samples = np.interp(grid, time, values)
    phase = 2 * np.pi * (grid - start) / period
    basis = np.column_stack([np.ones_like(grid), (grid - start) / period, np.cos(phase), np.sin(phase)])
    weights = np.linalg.lstsq(basis, samples, rcond=None)[0]
    return float(math.hypot(weights[2], weights[3]))


def spur_dbc(kvco_hz_per_v, ripple_v, reference_hz):
    """Reference spur from narrowband FM: 20 log10(Kvco V1 / (2 fref))."""
    if not (kvco_hz_per_v > 0 and ripple_v > 0 and reference_hz > 0):
        raise MeasurementError(f"Kvco {kvco_hz_per_v!r} Hz/V, ripple {ripple_v!r} V and fref {reference_hz!r} Hz must all be positive")
    return 20 * math.log10(kvco_hz_per_v * ripple_v / (2 * reference_hz))


def worst_magnitude(values):
    """The key whose value has the largest magnitude, and that value."""
    if not values:
        raise MeasurementError("no values to pick the worst of")
    key = max(values, key=lambda name: abs(values[name]))
    if not math.isfinite(values[key]):
        raise MeasurementError(f"{key} is {values[key]}")
    return key, values[key]


def spread(values):
    """Mean and sample standard deviation as a share of the mean, in percent."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.mean(values) <= 0:
        raise MeasurementError(f"{values.size} values give no spread")
    return float(np.mean(values)), float(100 * np.std(values, ddof=1) / np.mean(values))
