"""Recorded data of the package"""

import json
import math
from pathlib import Path

import numpy as np

from . import jitter, loop

DATA = Path(__file__).resolve().parent / "data"
CORNERS = ("tt", "ss", "ff")
STEPS = ("reset", "settle", "search", "preset", "gain", "close", "trim", "return", "duty")
TARGET_FIELDS = ("name", "mode", "n_integer", "word", "steps", "locked", "locked_cycles", "locked_us", "tail_cycles",
                 "band", "tap", "pump_code", "trim", "restarts")


class RecordError(ValueError):
    """A recorded data file is missing or garbled; the message names the file and the fault."""


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise RecordError(f"{path} cannot be read as JSON: {error}") from None
    if not isinstance(data, dict):
        raise RecordError(f"{path} does not hold a JSON object")
    return data


def check_corner(corner):
    if corner not in CORNERS:
        raise RecordError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    return corner


def parameters(corner, folder=DATA):
    """The loop model's parameters at a corner."""
    path = Path(folder) / f"parameters_{check_corner(corner)}.json"
    read_json(path)
    try:
        return loop.load_parameters(path)
    except loop.ParameterError as error:
        raise RecordError(str(error)) from None


def noise(corner, folder=DATA):
    """The noise record at a corner: spectra at their entries, or the cause of a failed estimate under 'error'."""
    path = Path(folder) / f"noise_{check_corner(corner)}.json"
    data = read_json(path)
    if "error" in data:
        if not isinstance(data["error"], str) or not data["error"]:
            raise RecordError(f"{path} records a failure with no cause")
        return data
    try:
        jitter.check_record(data, str(path))
    except (jitter.JitterError, TypeError, ValueError) as error:
        raise RecordError(str(error)) from None
    if not isinstance(data.get("jitter_ps"), dict) or not isinstance(data["jitter_ps"].get("jitter_ps"), (int, float)):
        raise RecordError(f"{path} has no total jitter_ps")
    return data


def check_count(value, name):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise RecordError(f"{name} is not a count of cycles: {value!r}")
    return value


def check_target(target, where):
    """Refuse a recorded target that lacks a field or holds a value of the wrong kind."""
    if not isinstance(target, dict):
        raise RecordError(f"{where} is not a JSON object")
    missing = [field for field in TARGET_FIELDS if field not in target]
    if missing:
        raise RecordError(f"{where} has no {', '.join(missing)}")
    where = f"{where} ({target['name']})"
    if target["mode"] not in ("integer", "fractional"):
        raise RecordError(f"{where}: mode {target['mode']!r} is neither integer nor fractional")
    for field in ("n_integer", "word", "band", "tap", "pump_code", "restarts"):
        check_count(target[field], f"{where}: {field}")
    if target["tap"] > loop.HIGHEST_TAP:
        raise RecordError(f"{where}: tap {target['tap']} is off the ladder's 0..{loop.HIGHEST_TAP}")
    trim = target["trim"]
    if isinstance(trim, bool) or not isinstance(trim, int) or abs(trim) > loop.HIGHEST_TRIM:
        raise RecordError(f"{where}: trim {trim!r} is not a signed code within ±{loop.HIGHEST_TRIM}")
    if not isinstance(target["locked"], bool):
        raise RecordError(f"{where}: locked is {target['locked']!r}, not true or false")
    if not isinstance(target["steps"], dict):
        raise RecordError(f"{where}: steps is not a JSON object")
    for step in STEPS:
        if target["steps"].get(step) is not None:
            check_count(target["steps"][step], f"{where}: step {step}")
    if target["locked"]:
        check_count(target["locked_cycles"], f"{where}: locked_cycles")
        if target["tail_cycles"] is not None:
            check_count(target["tail_cycles"], f"{where}: tail_cycles")
        value = target["locked_us"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise RecordError(f"{where}: locked_us {value!r} is not a positive time")
        run_to_locked(target)
    return target


def run_to_locked(target):
    """Reference cycles from the edge that writes run to the rise of locked, or None for a start that did not lock.

    The record counts from reset release: the sequencer leaves idle one edge after the write of run, at the end of
    the reset step, and locked rises one edge after the state register enters locked at locked_cycles.
    """
    if not target["locked"]:
        return None
    reset = target["steps"].get("reset")
    if reset is None or not 1 <= reset <= target["locked_cycles"]:
        raise RecordError(f"{target['name']}: reset step {reset!r} does not lie within the {target['locked_cycles']} "
                          "cycles before locked")
    return target["locked_cycles"] - reset + 2


def startup_timing(folder=DATA):
    """The recorded start-up timing, every corner and target checked."""
    path = Path(folder) / "startup_timing.json"
    data = read_json(path)
    reference = data.get("reference_hz")
    if isinstance(reference, bool) or not isinstance(reference, (int, float)) or not reference > 0:
        raise RecordError(f"{path} has no positive reference_hz")
    corners = data.get("corners")
    if not isinstance(corners, dict):
        raise RecordError(f"{path} has no corners")
    for corner in CORNERS:
        if not isinstance(corners.get(corner), dict) or not isinstance(corners[corner].get("targets"), list):
            raise RecordError(f"{path} has no targets at {corner}")
        if not corners[corner]["targets"]:
            raise RecordError(f"{path} holds no target at {corner}")
        for k, target in enumerate(corners[corner]["targets"]):
            check_target(target, f"{path}: {corner} target {k}")
    return data


def target(timing, corner, name):
    """The recorded target of that name at the corner."""
    found = [entry for entry in timing["corners"][check_corner(corner)]["targets"] if entry["name"] == name]
    if len(found) != 1:
        raise RecordError(f"the start-up timing holds {len(found)} targets named {name!r} at {corner}, not 1")
    return found[0]


def band_range(parameters, points=401):
    """(lowest, highest) frequency in Hz that band 0 to band 15 reach over the fit's control range."""
    grid = np.linspace(parameters.oscillator_vctrl[0], parameters.oscillator_vctrl[-1], points)
    found = [loop.frequency(parameters, band, grid) for band in sorted(parameters.oscillator_hz)]
    return float(np.min(found)), float(np.max(found))
