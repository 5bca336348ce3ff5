"""Linear loop model"""

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from .loop import ParameterError, check_pump_code, check_ratio, kvco, lock_voltage

# Loop symbols: Icp pump current, Z filter impedance from vcp current to vctrl, Kvco ring gain (Hz/V),
# N divider ratio, T reference period, G open-loop gain of the output phase


def laplace(f_hz):
    return 2j * np.pi * np.asarray(f_hz, dtype=float)


def branch_admittances(parameters, s):
    """Admittances at vcp: R1 with C1, C2, and R3 with C3."""
    zero_branch = 1 / (parameters.r1_ohm + 1 / (s * parameters.c1_f))
    holding = s * parameters.c2_f
    output_branch = 1 / (parameters.r3_ohm + 1 / (s * parameters.c3_f))
    return zero_branch, holding, output_branch


def filter_impedance(parameters, f_hz):
    """vctrl volts per amp into vcp."""
    s = laplace(f_hz)
    zero_branch, holding, output_branch = branch_admittances(parameters, s)
    vcp_per_amp = 1 / (zero_branch + holding + output_branch)
    return vcp_per_amp / (1 + s * parameters.r3_ohm * parameters.c3_f)


def resistor_to_vctrl(parameters, f_hz):
    """vctrl volts per volt of noise in series with R1 and with R3."""
    s = laplace(f_hz)
    zero_branch, holding, output_branch = branch_admittances(parameters, s)
    divider = 1 + s * parameters.r3_ohm * parameters.c3_f

    # Drive vcp through R1's branch
    r1 = zero_branch / (zero_branch + holding + output_branch) / divider

    # Drive vctrl through R3, loaded back by vcp's capacitors
    r3 = 1 / (divider + s * parameters.c3_f / (zero_branch + holding))
    return {"r1": r1, "r3": r3}


def pump_current(parameters, pump_code):
    """Icp as the mean of the up and down currents, which the error steers about lock."""
    return check_pump_code(pump_code) * parameters.pump_unit_a * (1 + parameters.pump_mismatch / 2)


def ring_gain(parameters, band, ratio, vctrl=None):
    """Kvco (Hz/V) at vctrl, or at the lock voltage for ratio * fref."""
    if vctrl is None:
        vctrl = lock_voltage(parameters, band, check_ratio(ratio) * parameters.reference_hz)
    gain = float(kvco(parameters, band, vctrl))
    if gain <= 0:
        raise ParameterError(f"Kvco of band {band} at {vctrl:.4f} V is {gain:.4g} Hz/V, not positive")
    return gain


def loop_gain(parameters, band, pump_code, ratio, f_hz, vctrl=None):
    """G = Icp/(2 pi) * Z * 2 pi Kvco/s / N * exp(-s T/2)."""
    ratio = check_ratio(ratio)
    s = laplace(f_hz)
    icp = pump_current(parameters, pump_code)
    gain = ring_gain(parameters, band, ratio, vctrl)
    period = 1 / parameters.reference_hz
    return (icp / (2 * np.pi) * filter_impedance(parameters, f_hz) * 2 * np.pi * gain / s / ratio
            * np.exp(-s * period / 2))


def closed_loop(parameters, band, pump_code, ratio, f_hz, vctrl=None):
    g = loop_gain(parameters, band, pump_code, ratio, f_hz, vctrl)
    return g / (1 + g)


def bandwidth_peaking(parameters, band, pump_code, ratio, vctrl=None):
    """(-3 dB frequency of |G/(1+G)|, its peak in dB) over 1 kHz to fref/2."""
    def level_db(f_hz):
        return 20 * np.log10(np.abs(closed_loop(parameters, band, pump_code, ratio, f_hz, vctrl)))

    grid = np.logspace(3, np.log10(parameters.reference_hz / 2), 2000)
    levels = level_db(grid)

    # Refine the peak
    k = int(np.argmax(levels))
    peak = levels[k]
    if 0 < k < grid.size - 1:
        found = minimize_scalar(lambda x: -level_db(10 ** x), bounds=(np.log10(grid[k - 1]), np.log10(grid[k + 1])),
                                method="bounded", options={"xatol": 1e-9})
        peak = max(peak, -found.fun)

    # Find the first fall through -3 dB
    below = np.nonzero(levels < -3)[0]
    if below.size == 0 or below[0] == 0:
        raise ParameterError("the closed loop does not fall through -3 dB between 1 kHz and fref/2")
    k = below[0]
    bandwidth = brentq(lambda f: level_db(f) + 3, grid[k - 1], grid[k], xtol=1e-3)
    return float(bandwidth), float(max(peak, 0.0))


def noise_to_output(parameters, band, pump_code, ratio, f_hz):
    """Transfers to the output phase (rad) from each source, closed by the loop."""
    ratio = check_ratio(ratio)
    s = laplace(f_hz)
    g = loop_gain(parameters, band, pump_code, ratio, f_hz)
    error = 1 / (1 + g)
    ring = 2 * np.pi * ring_gain(parameters, band, ratio) / s
    resistors = resistor_to_vctrl(parameters, f_hz)
    return {
        "oscillator": error,
        "pump": filter_impedance(parameters, f_hz) * ring * error,
        "r1": resistors["r1"] * ring * error,
        "r3": resistors["r3"] * ring * error,
        "detector": 2 * np.pi * parameters.reference_hz * ratio * g * error,
    }
