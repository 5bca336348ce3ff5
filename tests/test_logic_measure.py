"""Logic bench measurements"""

import numpy as np
import pytest

from logic_bench import calibration_choice, lock_tap, measure_frequency, plan, trim_value
from model import calibration, loop, mash
from test_model_linear import nominal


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
    print("trim sign and magnitude")
    assert trim_value(0b10011) == 3 and trim_value(0b00011) == -3 and trim_value(0) == 0
    with pytest.raises(ValueError):
        trim_value(32)


def test_plan_of_the_speed_bins():
    print("N_int, A and mode for each bin")
    assert plan(3.2e9) == (12, 819, True)
    assert plan(3.6e9) == (14, 409, True)
    assert plan(4.0e9) == (16, 0, False)
    assert plan(4.0e9, integer=False) == (16, 1, True)
    assert plan(4.6e9) == (18, 409, True)
    assert plan(4.8e9) == (19, 205, True)


def test_calibration_choice_replays_counts_in_order():
    print("a recounted band keeps both counts, a band the rules never ask for is refused, and the taps follow choose_tap")
    band_counts = [(8, 270), (4, 240), (6, 250), (7, 257), (7, 256)]
    counts = [("band", band, 32, 256, count, 16) for band, count in band_counts]
    presets = [(32, 256, 255), (48, 256, 269), (40, 256, 262), (36, 256, 256), (36, 2048, 2049), (34, 2048, 2041),
               (35, 2048, 2045)]
    counts += [("preset", 7, tap, window, count, 16) for tap, window, count in presets]
    counts += [("gain", 7, 49, 2048, 2200, 16), ("gain", 7, 21, 2048, 2000, 16)]
    band, tap, code = calibration_choice(counts, 16, 0)
    assert (band, tap, code) == (7, 35, 21)
    assert calibration.gain_taps(35) == (21, 49)

    # Drop or swap a count
    assert calibration_choice(counts[:1] + counts[2:], 16, 0)[0] is None
    assert calibration_choice(counts[:5], 16, 0) == (7, None, None)
    swapped = counts[:5] + [counts[6], counts[5]] + counts[7:]
    assert calibration_choice(swapped, 16, 0)[1:] == (None, None)
    assert calibration_choice(counts[:-2] + [counts[-1], counts[-2]], 16, 0) == (7, 35, None)


def test_lock_tap_on_a_known_ring():
    print("lock point of a ring of kappa 0.6 at 4 GHz and 0.35 V, 3.5 mV a tap")
    parameters = nominal(vpreset_v=0.35, vpreset_step_v=0.0035)
    assert lock_tap(parameters, 12, 16) == pytest.approx(32, abs=1e-6)
    assert lock_tap(parameters, 12, 16.0 * (1 + 0.6 * 0.007)) == pytest.approx(34, abs=1e-6)
    assert lock_tap(parameters, 12, 16, scale=1 / (1 + 0.6 * 0.0035)) == pytest.approx(33, abs=1e-6)
    with pytest.raises(loop.ParameterError):
        lock_tap(parameters, 12, 20)
