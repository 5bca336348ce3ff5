"""Start-up timing measurements"""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from logic_bench import STARTUP_STEPS, settling_tail, startup_targets, step_durations

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import startup_timing  # noqa: E402

IDLE, SETTLE, SEARCH, PRESET, GAIN, CLOSE, TRIM, RETURN, LOCKED, FAILED, DUTY = range(11)
CLEAN = [(5, SETTLE), (65541, SEARCH), (67053, PRESET), (74510, GAIN), (78703, CLOSE), (82821, TRIM), (83335, RETURN),
         (87966, DUTY), (89928, LOCKED)]


def test_steps_of_a_clean_start():
    print("step_durations: a clean start at the bench's own cycles")
    steps, locked, restarts = step_durations(CLEAN)
    assert steps == dict(reset=5, settle=65536, search=1512, preset=7457, gain=4193, close=4118, trim=514,
                         duty=1962, **{"return": 4631})
    assert locked == 89928 and restarts == 0
    assert sum(steps.values()) == locked


def test_steps_follow_the_entries_not_their_order_in_time():
    print("step_durations: a longer preset search and a shorter gain move cycles between the two, not to the others")
    history = CLEAN[:3] + [(76000, GAIN)] + CLEAN[4:]
    steps, locked, _ = step_durations(history)
    assert steps["preset"] == 8947 and steps["gain"] == 2703
    assert steps["search"] == 1512 and steps["close"] == 4118 and locked == 89928


def test_steps_of_a_restart_are_summed():
    print("step_durations: a loss in the trim searches again, each step summed over its visits")
    history = CLEAN[:6] + [(82900, SEARCH), (84400, PRESET), (91800, GAIN), (96000, CLOSE), (100100, TRIM),
                           (100600, RETURN), (105200, DUTY), (107162, LOCKED)]
    steps, locked, restarts = step_durations(history)
    assert restarts == 1 and locked == 107162 and steps["duty"] == 1962
    assert steps["search"] == 1512 + 1500 and steps["preset"] == 7457 + 7400 and steps["gain"] == 4193 + 4200
    assert steps["close"] == 4118 + 4100 and steps["trim"] == 79 + 500 and steps["return"] == 4600


def test_steps_of_a_failed_start():
    print("step_durations: cal_fail in the preset search and in the close, and a run that ends in the close")
    steps, locked, _ = step_durations(CLEAN[:3] + [(83437, FAILED)], end_cycle=90000)
    assert locked is None and steps["preset"] == 16384 and steps["gain"] is None
    steps, locked, _ = step_durations(CLEAN[:5] + [(95087, FAILED)], end_cycle=100000)
    assert locked is None and steps["close"] == 16384
    assert steps["trim"] is None and steps["return"] is None and steps["duty"] is None
    steps, locked, _ = step_durations(CLEAN[:5], end_cycle=90000)
    assert locked is None and steps["close"] == 90000 - 78703


@pytest.mark.parametrize("history, cause", [
    ([], "empty"),
    ([(5, SETTLE), (100, GAIN)], "moves from settle to gain"),
    ([(5, SETTLE), (65541, SEARCH), (67053, GAIN)], "moves from search to gain"),
    ([(5, SETTLE), (65541, SEARCH), (65541, PRESET)], "does not come after"),
    ([(5, SETTLE), (4, SEARCH)], "does not come after"),
    ([(5, SETTLE), (65541, 12)], "names no sequencer state"),
    ([(5, SETTLE), (65541, SEARCH, 1)], "is not"),
    ([(5.5, SETTLE)], "pair of integers"),
    (CLEAN + [(90000, RETURN)], "moves from locked to return"),
    (CLEAN[:7] + [(87966, LOCKED)], "moves from return to locked"),
])
def test_garbled_history_fails(history, cause):
    print(f"step_durations: garbled history, {cause}")
    with pytest.raises(ValueError, match=cause):
        step_durations(history)



def test_loss_in_the_duty_step_searches_again():
    print("step_durations: a loss in the duty step counts as a restart")
    history = CLEAN[:8] + [(88500, SEARCH), (90000, PRESET), (97400, GAIN), (101600, CLOSE), (105700, TRIM),
                           (106200, RETURN), (110800, DUTY), (112762, LOCKED)]
    steps, locked, restarts = step_durations(history)
    assert restarts == 1 and locked == 112762 and steps["duty"] == 534 + 1962


def test_end_before_the_last_entry_fails():
    with pytest.raises(ValueError, match="end cycle"):
        step_durations(CLEAN[:3], end_cycle=67000)
    with pytest.raises(ValueError, match="ends in close with no end cycle"):
        step_durations(CLEAN[:5])


def exponential(offset_v, tau_cycles, cycles=6000, final_v=0.35):
    return final_v + offset_v * np.exp(-np.arange(cycles) / tau_cycles)


def expected_tail(offset_v, tau_cycles, tolerance_v=1e-3, window=16):
    """First window start whose mean of a decaying exponential is within the tolerance."""
    decay = math.exp(-1 / tau_cycles)
    scale = (1 - decay ** window) / (window * (1 - decay))
    return math.ceil(tau_cycles * math.log(abs(offset_v) * scale / tolerance_v))


@pytest.mark.parametrize("offset_v", [0.03, -0.03])
def test_tail_of_an_exponential(offset_v):
    print(f"settling_tail: {1e3 * offset_v:+.0f} mV decaying with 84 cycles, and with 168")
    tail = settling_tail(exponential(offset_v, 84), 1e-3)
    assert tail == expected_tail(offset_v, 84)
    assert 270 < tail < 300
    assert settling_tail(exponential(offset_v, 168), 1e-3) == expected_tail(offset_v, 168)


def test_tail_is_zero_when_already_settled():
    print("settling_tail: 0.5 mV from the start")
    assert settling_tail(exponential(0.0005, 84), 1e-3) == 0


def test_tail_averages_ripple():
    print("settling_tail: 5 mV of ripple with a period of 4 cycles averages out over 16")
    ripple = 0.005 * np.tile([1, 1, -1, -1], 1500)
    assert settling_tail(exponential(0.03, 84) + ripple, 1e-3) == expected_tail(0.03, 84)


@pytest.mark.parametrize("samples, cause", [
    (0.35 + 1e-5 * np.arange(6000), "still more than"),
    (np.full(1000, 0.35), "too few"),
    (np.append(np.full(5999, 0.35), np.nan), "not all finite"),
])
def test_tail_that_cannot_be_measured_fails(samples, cause):
    print(f"settling_tail: {cause}")
    with pytest.raises(ValueError, match=cause):
        settling_tail(samples, 1e-3)


def test_targets_from_text():
    assert startup_targets("12/819, 16,16/1") == [(12, 819, True), (16, 0, False), (16, 1, True)]
    for text in ("", "12/818", "25", "12/1024", "twelve", "12/819/1"):
        with pytest.raises(ValueError):
            startup_targets(text)


def test_worst_offset_either_side_in_both_orders():
    print("worst_offset: -30 mV against +20 mV in both orders, and +40 mV against -10 mV")
    low, high = (3.2e9, 9, 0.32, -0.030), (3.3e9, 9, 0.37, 0.020)
    assert startup_timing.worst_offset([low, high]) == low
    assert startup_timing.worst_offset([high, low]) == low
    far, near = (4.4e9, 13, 0.39, 0.040), (4.5e9, 14, 0.34, -0.010)
    assert startup_timing.worst_offset([far, near]) == far
    assert startup_timing.worst_offset([near, far]) == far
    with pytest.raises(startup_timing.TimingError):
        startup_timing.worst_offset([])
    with pytest.raises(startup_timing.TimingError):
        startup_timing.worst_offset([near, (4.6e9, 14, math.nan, math.nan)])
    with pytest.raises(startup_timing.TimingError):
        startup_timing.worst_offset([(4.6e9, 14, math.nan, math.nan), near])


def corner_of(cycles, locked=True):
    return dict(targets=[dict(name="9.6 Gb/s", locked_cycles=cycles, locked=locked)])


def test_worst_corner_in_both_orders():
    print("worst_over_corners: 48731 against 50210 in both orders, and a start that never locked")
    assert startup_timing.worst_over_corners({"tt": corner_of(48731), "ss": corner_of(50210)}) == {"9.6 Gb/s": "ss"}
    assert startup_timing.worst_over_corners({"ss": corner_of(50210), "tt": corner_of(48731)}) == {"9.6 Gb/s": "ss"}
    corners = {"tt": corner_of(48731), "ff": corner_of(None, locked=False), "ss": corner_of(50210)}
    assert startup_timing.worst_over_corners(corners) == {"9.6 Gb/s": "ff"}
    with pytest.raises(startup_timing.TimingError):
        startup_timing.worst_over_corners({"tt": corner_of(None)})


def figure(n_integer=19, word=205, fractional=True, locked=True):
    steps, locked_cycles, _ = step_durations(CLEAN)
    return dict(n_integer=n_integer, word=word, fractional=fractional, steps=steps,
                locked_cycles=locked_cycles if locked else None, tail_cycles=0, return_tail_cycles=300,
                return_move_mv=2.5, band=14, tap=40, tap_distance=-0.6, pump_code=21, trim=1, vctrl_v=0.33,
                locked=locked, cal_fail=not locked, restarts=0, history=CLEAN)


TARGET = dict(name="9.6 Gb/s", rate_gbps=9.6, output_hz=4800048828.125, mode="fractional", n_integer=19, word=205)


def test_entry_from_a_figure():
    print("entry_of: the record's form, and lock time in microseconds at 250 MHz")
    entry = startup_timing.entry_of(TARGET, figure())
    assert list(entry) == ["name", "rate_gbps", "output_hz", "mode", "n_integer", "word", "steps", "locked_cycles",
                           "locked_us", "tail_cycles", "return_tail_cycles", "return_move_mv", "band", "tap",
                           "tap_distance", "pump_code", "trim", "vctrl_v", "locked", "restarts"]
    assert list(entry["steps"]) == list(STARTUP_STEPS)
    assert entry["steps"]["preset"] == 7457 and entry["tap"] == 40
    assert entry["locked_us"] == pytest.approx(359.712)
    missed = startup_timing.entry_of(TARGET, figure(locked=False))
    assert missed["locked"] is False and missed["locked_us"] is None


def test_entry_of_another_target_fails():
    with pytest.raises(startup_timing.TimingError, match="not 19/205"):
        startup_timing.entry_of(TARGET, figure(word=207))
    with pytest.raises(startup_timing.TimingError, match="not 19/205"):
        startup_timing.entry_of(TARGET, figure(fractional=False))


def test_results_file(tmp_path):
    print("read_results: checks and figures, then a file with none, a garbled line and no file")
    path = tmp_path / "logic_results.jsonl"
    lines = [dict(case="startup", passed=True, text="19/205: no cal_fail"),
             dict(case="startup", figure="startup_target", value=figure())]
    path.write_text("".join(json.dumps(line) + "\n" for line in lines))
    checks, figures = startup_timing.read_results(path)
    assert len(checks) == 1 and figures[0]["word"] == 205
    path.write_text(json.dumps(lines[0]) + "\n")
    with pytest.raises(startup_timing.TimingError, match="no start-up figures"):
        startup_timing.read_results(path)
    path.write_text(json.dumps(lines[1]) + "\n{\"case\": \"startup\", \"figu\n")
    with pytest.raises(startup_timing.TimingError, match="not JSON"):
        startup_timing.read_results(path)
    with pytest.raises(startup_timing.TimingError, match="missing"):
        startup_timing.read_results(tmp_path / "none.jsonl")
