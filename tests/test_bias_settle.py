"""Bias settling measurement"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import bias_settle  # noqa: E402

TAU = 20e-6


def exponential(final=160e-6, start=1e-6, stop=400e-6):
    times = np.linspace(0, stop, 40001)
    values = np.where(times < start, 0.0, final * (1 - np.exp(-(times - start) / TAU)))
    return times, values


def test_an_exponential_settles_as_its_time_constant_says():
    times, values = exponential()
    after, shares, final = bias_settle.settling(times, values, 1e-6, 350e-6)
    assert final == pytest.approx(160e-6, rel=1e-6)
    assert bias_settle.error_at(after, shares, 1e-6 + 131.072e-6) == pytest.approx(math.exp(-131.072 / 20), rel=1e-3)
    assert bias_settle.error_at(after, shares, 1e-6 + 2 * TAU) == pytest.approx(math.exp(-2), rel=1e-3)
    assert bias_settle.settled_after(after, shares, 1 / 256) - 1e-6 == pytest.approx(TAU * math.log(256), rel=1e-3)
    assert bias_settle.settled_after(after, shares, 1 / 2048) - 1e-6 == pytest.approx(TAU * math.log(2048), rel=1e-3)


def test_a_negative_current_settles_alike():
    times, values = exponential(final=-160e-6)
    after, shares, final = bias_settle.settling(times, values, 1e-6, 350e-6)
    assert final < 0
    assert bias_settle.error_at(after, shares, 1e-6 + TAU) == pytest.approx(math.exp(-1), rel=1e-3)


def test_an_overshoot_counts_until_it_stays_inside():
    times = np.linspace(0, 100e-6, 10001)
    values = np.ones_like(times)
    values[(times > 40e-6) & (times < 50e-6)] = 1.01
    after, shares, _ = bias_settle.settling(times, values, 0.0, 80e-6)
    assert bias_settle.settled_after(after, shares, 1 / 256) == pytest.approx(50e-6, abs=2e-8)


def test_a_waveform_that_never_settles_gives_none():
    times = np.linspace(0, 100e-6, 1001)
    values = 1 + 0.1 * (times > 99.95e-6)
    after, shares, _ = bias_settle.settling(times, values, 0.0, 20e-6)
    assert bias_settle.settled_after(after, shares, 1 / 256) is None


def test_the_later_of_two_settlings_is_kept_in_either_order():
    assert bias_settle.later(3e-6, 5e-6) == 5e-6
    assert bias_settle.later(5e-6, 3e-6) == 5e-6
    assert bias_settle.later(None, 3e-6) is None


def test_garbled_input_fails():
    times, values = exponential()
    with pytest.raises(bias_settle.SettleError):
        bias_settle.settling(times[:2], values[:2], 0.0, 1e-6)
    with pytest.raises(bias_settle.SettleError):
        bias_settle.settling(times, values[:-1], 1e-6, 350e-6)
    broken = values.copy()
    broken[100] = np.nan
    with pytest.raises(bias_settle.SettleError):
        bias_settle.settling(times, broken, 1e-6, 350e-6)
    with pytest.raises(bias_settle.SettleError):
        bias_settle.settling(times, values, 1e-6, 500e-6)
    with pytest.raises(bias_settle.SettleError):
        bias_settle.settling(times, np.zeros_like(times), 1e-6, 350e-6)
    after, shares, _ = bias_settle.settling(times, values, 1e-6, 350e-6)
    with pytest.raises(bias_settle.SettleError):
        bias_settle.error_at(after, shares, 500e-6)


def test_the_wait_comes_from_the_sequencer(tmp_path):
    assert bias_settle.bias_wait() == 65536
    twice = tmp_path / "sequencer.sv"
    twice.write_text("parameter int BIAS_CYCLES = 4,\nparameter int BIAS_CYCLES = 8,\n")
    with pytest.raises(bias_settle.SettleError):
        bias_settle.bias_wait(twice)
    none = tmp_path / "none.sv"
    none.write_text("module sequencer; endmodule\n")
    with pytest.raises(bias_settle.SettleError):
        bias_settle.bias_wait(none)
