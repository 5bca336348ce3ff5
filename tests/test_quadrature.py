"""Quadrature spacing tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import quadrature_measure as measure  # noqa: E402

PERIOD = 208.33e-12
VDD = 0.7
STEP = 1e-12


def clock(time_points, delay, period=PERIOD, rise=15e-12):
    """A clock that rises through vdd/2 at delay plus whole periods, with linear edges."""
    phase = np.mod(time_points - delay + rise / 2, period)
    high = np.clip(phase / rise, 0, 1) - np.clip((phase - period / 2) / rise, 0, 1)
    return VDD * high


def phases(delays, stop=4e-9):
    time_points = np.arange(0, stop, STEP)
    return time_points, {name: clock(time_points, delay) for name, delay in zip(measure.PHASES, delays)}


def quarter(k, error=0.0):
    return k * PERIOD / 4 + 50e-12 + error


def test_even_phases_give_no_error():
    print("quadrature: four even phases")
    time_points, waves = phases([quarter(k) for k in range(4)])
    errors, period = measure.spacings(time_points, waves, VDD / 2, 0.3e-9, 10)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert np.max(np.abs(errors)) < 0.01e-12


def test_one_late_phase_moves_two_spacings():
    print("quadrature: ck90 3 ps late")
    time_points, waves = phases([quarter(0), quarter(1, 3e-12), quarter(2), quarter(3)])
    errors, _ = measure.spacings(time_points, waves, VDD / 2, 0.3e-9, 10)
    assert errors * 1e12 == pytest.approx([3, -3, 0, 0], abs=0.01)
    worst, where = measure.worst(errors)
    assert worst == pytest.approx(3e-12, abs=0.01e-12) and where == 0


def test_early_phase_gives_the_opposite_sign():
    print("quadrature: ck180 2 ps early")
    time_points, waves = phases([quarter(0), quarter(1), quarter(2, -2e-12), quarter(3)])
    errors, _ = measure.spacings(time_points, waves, VDD / 2, 0.3e-9, 10)
    assert errors * 1e12 == pytest.approx([0, -2, 2, 0], abs=0.01)


def test_worst_in_both_orders():
    print("quadrature: the worst of unequal errors either way round")
    assert measure.worst([1e-12, -4e-12, 2e-12]) == (pytest.approx(4e-12), 1)
    assert measure.worst([2e-12, -4e-12, 1e-12][::-1]) == (pytest.approx(4e-12), 1)
    assert measure.worst([[0.5e-12, 3e-12], [-1e-12, 0]]) == (pytest.approx(3e-12), 1)
    assert measure.worst([[-1e-12, 0], [0.5e-12, 3e-12]]) == (pytest.approx(3e-12), 3)


def test_swapped_pair_is_caught():
    print("quadrature: ck90 and ck270 swapped, ck90 and ck180 swapped")
    for order in ((0, 3, 2, 1), (0, 2, 1, 3)):
        time_points, waves = phases([quarter(k) for k in order])
        with pytest.raises(measure.SpacingError, match="order"):
            measure.spacings(time_points, waves, VDD / 2, 0.3e-9, 10)


def test_sigma_over_seeds():
    print("quadrature: sigma of one spacing")
    generator = np.random.default_rng(3)
    table = generator.standard_normal((4000, 4)) * 2e-12
    assert measure.spacing_sigma(table) == pytest.approx(2e-12, rel=0.05)
    assert measure.spacing_sigma(table * 0.5) == pytest.approx(1e-12, rel=0.05)


def test_bad_inputs_fail():
    print("quadrature: missing, garbled and short inputs")
    time_points, waves = phases([quarter(k) for k in range(4)])
    with pytest.raises(measure.SpacingError, match="ck180"):
        measure.spacings(time_points, {k: v for k, v in waves.items() if k != "ck180"}, VDD / 2, 0.3e-9, 10)
    garbled = dict(waves, ck90=np.where(time_points > 1e-9, np.nan, waves["ck90"]))
    with pytest.raises(measure.SpacingError, match="not a number"):
        measure.spacings(time_points, garbled, VDD / 2, 0.3e-9, 10)
    with pytest.raises(measure.SpacingError):
        measure.spacings(time_points[:-1], waves, VDD / 2, 0.3e-9, 10)
    with pytest.raises(measure.SpacingError, match="too few"):
        measure.spacings(time_points, waves, VDD / 2, 0.3e-9, 40)
    flat = dict(waves, ck270=np.zeros_like(time_points))
    with pytest.raises(measure.SpacingError, match="ck270"):
        measure.spacings(time_points, flat, VDD / 2, 0.3e-9, 10)
    with pytest.raises(measure.SpacingError):
        measure.worst([])
    with pytest.raises(measure.SpacingError):
        measure.spacing_sigma([[1e-12, 0, 0, 0]])
