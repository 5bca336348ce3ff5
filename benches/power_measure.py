"""Power bench measurements"""

import math

import numpy as np

from benches import loop_measure as measure

MeasurementError = measure.MeasurementError


def whole_cycle_mean(time, values, start, period, cycles):
    """Mean of a waveform over whole cycles from a start, by the trapezoid rule on its samples and the window's ends."""
    time, values = measure.checked(time, values)
    if not (math.isfinite(start) and math.isfinite(period) and period > 0):
        raise MeasurementError(f"a window needs a finite start and a positive period, not {start!r} and {period!r}")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise MeasurementError(f"a window spans a whole number of cycles, one or more, not {cycles!r}")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasurementError(f"the window {start * 1e9:.4f} to {stop * 1e9:.4f} ns leaves the waveform, "
                               f"which runs from {time[0] * 1e9:.4f} to {time[-1] * 1e9:.4f} ns")
    stop = min(stop, time[-1])

    # Integrate between the window's ends
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points)) / (stop - start))


def supply_power(time, current, vdd, start, period, cycles):
    """Power that a supply source delivers over whole cycles, from its current as ngspice reads it.

    ngspice counts a source's current from its positive node through the source, so a supply that
    feeds the circuit reads negative. A mean that does not is the wrong column or a swapped sign.
    """
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasurementError(f"a supply of {vdd!r} V delivers no power")
    power = -vdd * whole_cycle_mean(time, current, start, period, cycles)
    if not power > 0:
        raise MeasurementError(f"the supply's mean current of {-power / vdd * 1e3:.4g} mA flows into it, "
                               "so the column is not a supply's current or its sign is swapped")
    return power


def cycle_powers(time, current, vdd, start, period, cycles):
    """Power of a supply over each cycle of the window in turn."""
    return [supply_power(time, current, vdd, start + k * period, period, 1) for k in range(cycles)]


def mean_frequency(time, voltage, level, start, stop, least_edges=5):
    """Mean frequency over the rising edges between two times, over whole periods from the first to the last."""
    time, voltage = measure.checked(time, voltage)
    if not start < stop:
        raise MeasurementError(f"the window {start!r} to {stop!r} s is empty")
    edges = measure.rising_edges(time, voltage, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < least_edges:
        raise MeasurementError(f"{edges.size} rising edges through {level:.3f} V from {start * 1e9:.3f} to {stop * 1e9:.3f} ns, "
                               f"fewer than {least_edges}, so the clock does not oscillate")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def frequency_within(found, target, tolerance):
    """The relative error of a frequency, which must lie within the tolerance of the target."""
    if not (math.isfinite(found) and math.isfinite(target) and target > 0 and tolerance > 0):
        raise MeasurementError(f"a frequency of {found!r} Hz cannot be judged against {target!r} Hz")
    error = found / target - 1
    if abs(error) > tolerance:
        raise MeasurementError(f"the clock runs at {found / 1e9:.6f} GHz, {error:+.3%} from {target / 1e9:.6f} GHz, "
                               f"outside {tolerance:.1%}")
    return error


def settled(values, tolerance):
    """Check that the powers of successive parts of a window lie within a share of their mean of each other."""
    values = measure.finite_series(values, "the powers")
    if values.size < 2:
        raise MeasurementError(f"{values.size} powers cannot show that the circuit has settled")
    mean = float(np.mean(values))
    if not mean > 0:
        raise MeasurementError(f"the powers {values.tolist()} have no positive mean")
    spread = float(np.ptp(values)) / mean
    if spread > tolerance:
        raise MeasurementError(f"the powers {np.round(values * 1e3, 4).tolist()} mW spread by {spread:.2%} of their mean, "
                               f"over {tolerance:.0%}, so the circuit has not settled")
    return spread
