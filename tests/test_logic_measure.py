"""Logic bench measurements"""

import numpy as np
import pytest

from logic_bench import calibration_choice, measure_frequency, plan, psel_value, trim_value
from model import mash


def edges_at(frequency_hz, ratios, start_s=1e-6):
    """Divided edges of a ring at a steady frequency, each after the ring cycles of the ratio before it."""
    times = start_s + np.concatenate([[0.0], np.cumsum(ratios[:-1])]) / frequency_hz
    return list(zip(times, ratios))


def test_frequency_of_steady_edges():
    print("integer ratio 16 at 4 GHz, and the modulator's ratios at 4.078 GHz")
    assert measure_frequency(edges_at(4e9, [16] * 500)) == pytest.approx(4e9, rel=1e-12)
    ratios = mash.ratios(16, 0b0101000001, 2000)
    frequency = (16 + 321 / 1024) * 250e6
    assert measure_frequency(edges_at(frequency, ratios)) == pytest.approx(frequency, rel=1e-9)


def test_frequency_counts_ring_cycles_not_edges():
    print("the same edges every 4 ns with ratios 16 and 8")
    times = 1e-6 + 4e-9 * np.arange(300)
    assert measure_frequency([(t, 16) for t in times]) == pytest.approx(4e9, rel=1e-12)
    assert measure_frequency([(t, 8) for t in times]) == pytest.approx(2e9, rel=1e-12)


def test_frequency_refuses_too_few_or_garbled_edges():
    print("empty, short and unordered edge lists")
    with pytest.raises(ValueError):
        measure_frequency([])
    with pytest.raises(ValueError):
        measure_frequency([(0.0, 16), (4e-9, 16)])
    with pytest.raises(ValueError):
        measure_frequency([(0.0, 16), (8e-9, 16), (4e-9, 16)])
    with pytest.raises(ValueError):
        measure_frequency([(0.0, 16), (float("nan"), 16), (8e-9, 16)])


def test_control_decoding():
    print("trim sign and magnitude, psel bits")
    assert trim_value(0b10011) == 3 and trim_value(0b00011) == -3 and trim_value(0) == 0
    assert psel_value(0, 1) == 1 and psel_value(1, 0) == -1 and psel_value(1, 1) == 0 and psel_value(0, 0) == 0
    with pytest.raises(ValueError):
        trim_value(32)
    with pytest.raises(ValueError):
        psel_value(2, 0)


def test_plan_of_the_speed_bins():
    print("N_int, A and mode for each bin")
    assert plan(3.2e9) == (12, 819, True)
    assert plan(3.6e9) == (14, 409, True)
    assert plan(4.0e9) == (16, 0, False)
    assert plan(4.0e9, integer=False) == (16, 1, True)
    assert plan(4.6e9) == (18, 409, True)
    assert plan(4.8e9) == (19, 205, True)


def test_calibration_choice_replays_counts_in_order():
    print("a recounted band keeps both counts, and a band the rules never ask for is refused")
    counts = [(8, 0, 256, 270), (4, 0, 256, 240), (6, 0, 256, 250), (7, 0, 256, 257), (7, 0, 256, 256),
              (7, 1, 2048, 2200), (7, -1, 2048, 2000)]
    band, code = calibration_choice(counts, 16, 0)
    assert band == 7 and code == 20
    assert calibration_choice(counts[:1] + counts[2:], 16, 0)[0] is None
    assert calibration_choice(counts[:5], 16, 0) == (7, None)
