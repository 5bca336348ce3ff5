"""Jitter from recorded noise spectra"""

import math

import numpy as np

from . import linear, loop

BAND = (100e3, 100e6)
# Where each recorded source enters the loop, its unit and what it is
ENTRIES = {
    "ring": ("oscillator", "rad^2/Hz", "the ring's own devices, free-running phase noise"),
    "rails": ("oscillator", "rad^2/Hz", "the converter and bias on the starving rails, free-running phase noise"),
    "r1": ("r1", "V^2/Hz", "R1's thermal noise in series with it"),
    "r3": ("r3", "V^2/Hz", "R3's thermal noise in series with it"),
    "pump": ("pump", "A^2/Hz", "the pump's and bias's current noise into vcp"),
    "detector": ("detector", "s^2/Hz", "timing noise of the reference and divided paths at the detector"),
    "clkbuf": ("output", "s^2/Hz", "timing noise of the clock buffers, outside the loop"),
}
SCALING = ("The ring's free-running phase noise (own devices and starving rails) is scaled by (f/f0)^2 at the same "
           "offset, f0 being the output frequency of the estimate; R1, R3, the pump's current noise and the detector "
           "paths' timing noise are kept as estimated; the clock buffers' timing noise is kept and turned into phase "
           "at f; the loop's transfers are recomputed at the bin's ratio, band and pump code.")


class JitterError(ValueError):
    """The recorded spectra cannot give a jitter figure, with the cause."""


def integrated_jitter(offsets, phase_noise, carrier_hz, band=BAND):
    """rms jitter (s) of a one-sided phase noise S_phi (rad^2/Hz) over the band, integrated in log frequency."""
    offsets, phase_noise = np.asarray(offsets, dtype=float), np.asarray(phase_noise, dtype=float)
    if offsets.ndim != 1 or offsets.shape != phase_noise.shape or offsets.size < 2:
        raise JitterError("a spectrum needs equal, one-dimensional offset and density arrays of two points or more")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(phase_noise))) or np.any(phase_noise < 0):
        raise JitterError("a spectrum holds a negative value or one that is not a number")
    if np.any(np.diff(offsets) <= 0):
        raise JitterError("spectrum offsets must rise")
    if offsets[0] > band[0] * (1 + 1e-9) or offsets[-1] < band[1] * (1 - 1e-9):
        raise JitterError(f"the spectrum spans {offsets[0]:.3g} to {offsets[-1]:.3g} Hz and misses the band")
    grid = np.logspace(np.log10(band[0]), np.log10(band[1]), 2001)
    density = np.exp(np.interp(np.log(grid), np.log(offsets), np.log(np.maximum(phase_noise, 1e-300))))
    variance = np.trapezoid(density * grid, np.log(grid))
    return math.sqrt(variance) / (2 * np.pi * carrier_hz)


def transfers(parameters, band, pump_code, ratio, f_hz):
    """Transfers to the output phase from each entry, as linear.noise_to_output gives them, at a mean ratio that
    need not be whole (N_int + A/1024 in fractional mode)."""
    ratio = loop.finite_number(ratio, "ratio")
    if not loop.LOWEST_RATIO <= ratio <= loop.HIGHEST_RATIO:
        raise JitterError(f"ratio {ratio} is outside {loop.LOWEST_RATIO}..{loop.HIGHEST_RATIO}")
    s = linear.laplace(f_hz)
    vctrl = loop.lock_voltage(parameters, band, ratio * parameters.reference_hz)
    gain = linear.ring_gain(parameters, band, ratio, vctrl)

    # Close the loop, G = Icp/(2 pi) * Z * 2 pi Kvco/s / N * exp(-s T/2)
    impedance = linear.filter_impedance(parameters, f_hz)
    icp = linear.pump_current(parameters, pump_code)
    period = 1 / parameters.reference_hz
    g = icp / (2 * np.pi) * impedance * 2 * np.pi * gain / s / ratio * np.exp(-s * period / 2)
    error = 1 / (1 + g)
    ring = 2 * np.pi * gain / s
    resistors = linear.resistor_to_vctrl(parameters, f_hz)
    return {
        "oscillator": error,
        "pump": impedance * ring * error,
        "r1": resistors["r1"] * ring * error,
        "r3": resistors["r3"] * ring * error,
        "detector": 2 * np.pi * parameters.reference_hz * ratio * g * error,
    }


def check_record(record, name="the noise record"):
    """Refuse a noise record that lacks a field or holds a spectrum that is not a positive number."""
    if not isinstance(record, dict):
        raise JitterError(f"{name} is not a JSON object")
    for field in ("offsets_hz", "sources", "calibration"):
        if field not in record:
            raise JitterError(f"{name} has no {field}")
    offsets = np.asarray(record["offsets_hz"], dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or not np.all(np.isfinite(offsets)) or np.any(np.diff(offsets) <= 0):
        raise JitterError(f"offsets_hz in {name} is not a rising list of numbers")
    calibration = record["calibration"]
    for field in ("carrier_hz", "band", "pump_code", "ratio"):
        if not isinstance(calibration, dict) or field not in calibration:
            raise JitterError(f"the calibration in {name} has no {field}")
    sources = record["sources"]
    if not isinstance(sources, dict) or sorted(sources) != sorted(ENTRIES):
        raise JitterError(f"{name} must hold the sources {', '.join(ENTRIES)}")
    for source, entry in sources.items():
        density = np.asarray(entry.get("density") if isinstance(entry, dict) else None, dtype=float)
        if density.shape != offsets.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
            raise JitterError(f"the density of {source} in {name} is not one non-negative number an offset")
        if entry.get("enters") != ENTRIES[source][0]:
            raise JitterError(f"{source} in {name} enters at {entry.get('enters')!r}, not {ENTRIES[source][0]!r}")
    return offsets


def bin_jitter(record, parameters, band, pump_code, ratio):
    """Jitter (ps rms) of each source and their total at a ratio, band and pump code, from a recorded estimate."""
    offsets = check_record(record)
    carrier = ratio * parameters.reference_hz
    scale = (carrier / float(record["calibration"]["carrier_hz"])) ** 2
    gains = {name: np.abs(value) ** 2 for name, value in transfers(parameters, band, pump_code, ratio, offsets).items()}
    found = {}
    for source, entry in record["sources"].items():
        density = np.asarray(entry["density"], dtype=float)
        enters = ENTRIES[source][0]
        if enters == "oscillator":
            spectrum = density * scale * gains[enters]
        elif enters == "output":
            spectrum = (2 * np.pi * carrier) ** 2 * density
        else:
            spectrum = density * gains[enters]
        found[source] = integrated_jitter(offsets, spectrum, carrier) * 1e12
    found["total"] = math.sqrt(sum(value ** 2 for value in found.values()))
    return found
