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


def shaped(time_points, rise_at, high, period=PERIOD, edge=15e-12):
    """A clock that rises through vdd/2 at rise_at plus whole periods and stays above it for high, with linear edges."""
    phase = np.mod(time_points - rise_at + edge / 2, period)
    return VDD * (np.clip(phase / edge, 0, 1) - np.clip((phase - high) / edge, 0, 1))


def duty_waves(highs, shift=0.0, stop=4e-9):
    """The four phases a quarter period apart with the given high times, and the tap rising with ck0."""
    time_points = np.arange(0, stop, STEP)
    waves = {name: shaped(time_points, quarter(k) + shift, high) for k, (name, high) in enumerate(zip(measure.PHASES, highs))}
    waves["tap"] = shaped(time_points, quarter(0) - 10e-12 + shift, PERIOD / 2)
    return time_points, waves


def test_known_duties_and_means():
    print("quadrature: duties of 46, 50, 53 and 30% and their means")
    shares = [0.46, 0.50, 0.53, 0.30]
    time_points, waves = duty_waves([share * PERIOD for share in shares])
    duties, means = measure.duties(time_points, waves, VDD / 2, 0.3e-9, 10)
    assert duties == pytest.approx(shares, abs=1e-4)
    # Linear edges of equal time leave the mean at vdd times the duty
    assert means == pytest.approx([VDD * share for share in shares], abs=1e-4)


def test_inverted_clock_gives_the_other_share():
    print("quadrature: a clock upside down reads 1 - duty, not the duty")
    time_points, waves = duty_waves([0.3 * PERIOD] * 4)
    waves["ck90"] = VDD - waves["ck90"]
    duties, means = measure.duties(time_points, waves, VDD / 2, 0.3e-9, 10)
    assert duties[1] == pytest.approx(0.7, abs=1e-4) and duties[0] == pytest.approx(0.3, abs=1e-4)
    assert means[1] == pytest.approx(0.7 * VDD, abs=1e-4)


def test_falling_edge_shift_against_the_tap():
    print("quadrature: ck90's fall 2 ps later, ck180's 3 ps earlier, rises kept, every edge 5 ps later in the second run")
    time_points, before = duty_waves([PERIOD / 2] * 4)
    rising_before, falling_before, period = measure.edge_delays(time_points, before, "tap", VDD / 2, 0.3e-9, 10)
    highs = [PERIOD / 2, PERIOD / 2 + 2e-12, PERIOD / 2 - 3e-12, PERIOD / 2]
    _, after = duty_waves(highs, shift=5e-12)
    rising_after, falling_after, _ = measure.edge_delays(time_points, after, "tap", VDD / 2, 0.3e-9, 10)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert measure.edge_shifts(falling_before, falling_after, period) * 1e12 == pytest.approx([0, 2, -3, 0], abs=0.01)
    assert measure.edge_shifts(rising_before, rising_after, period) * 1e12 == pytest.approx([0, 0, 0, 0], abs=0.01)
    assert measure.edge_shifts(falling_after, falling_before, period) * 1e12 == pytest.approx([0, -2, 3, 0], abs=0.01)


def test_fall_across_the_tap_edge_keeps_its_branch():
    print("quadrature: ck180 falls 1 ps before the tap rises, then 3 ps after")
    time_points = np.arange(0, 4e-9, STEP)
    tap = shaped(time_points, quarter(0), PERIOD / 2)
    first = {name: shaped(time_points, quarter(k), PERIOD / 2) for k, name in enumerate(measure.PHASES)}
    # ck180 rises half a period after ck0, so a high time of half a period less 1 ps ends 1 ps before the tap rises
    first["ck180"] = shaped(time_points, quarter(2), PERIOD / 2 - 1e-12)
    second = dict(first, ck180=shaped(time_points, quarter(2), PERIOD / 2 + 3e-12))
    _, falls_first, period = measure.edge_delays(time_points, dict(first, tap=tap), "tap", VDD / 2, 0.3e-9, 10)
    _, falls_second, _ = measure.edge_delays(time_points, dict(second, tap=tap), "tap", VDD / 2, 0.3e-9, 10)
    assert measure.edge_shifts(falls_first, falls_second, period)[2] * 1e12 == pytest.approx(4, abs=0.01)


def test_duty_inputs_that_fail():
    print("quadrature: duty and edge measurements on missing, garbled and short inputs")
    time_points, waves = duty_waves([PERIOD / 2] * 4)
    with pytest.raises(measure.SpacingError, match="ck270"):
        measure.duties(time_points, {k: v for k, v in waves.items() if k != "ck270"}, VDD / 2, 0.3e-9, 10)
    with pytest.raises(measure.SpacingError, match="tap"):
        measure.edge_delays(time_points, {k: v for k, v in waves.items() if k != "tap"}, "tap", VDD / 2, 0.3e-9, 10)
    garbled = dict(waves, ck0=np.where(time_points > 2e-9, np.nan, waves["ck0"]))
    with pytest.raises(measure.SpacingError, match="not a number"):
        measure.duties(time_points, garbled, VDD / 2, 0.3e-9, 10)
    with pytest.raises(measure.SpacingError, match="not a number"):
        measure.edge_delays(time_points, garbled, "tap", VDD / 2, 0.3e-9, 10)
    with pytest.raises(measure.SpacingError, match="too few"):
        measure.duties(time_points, waves, VDD / 2, 0.3e-9, 40)
    stuck = dict(waves, ck90=np.where(time_points > 1.5e-9, VDD, waves["ck90"]))
    with pytest.raises(measure.SpacingError, match="ck90"):
        measure.duties(time_points, stuck, VDD / 2, 0.3e-9, 10)
    with pytest.raises(measure.SpacingError, match="ck90"):
        measure.edge_delays(time_points, stuck, "tap", VDD / 2, 0.3e-9, 10)
    with pytest.raises(measure.SpacingError):
        measure.edge_shifts([1e-12, 2e-12], [1e-12], PERIOD)
    with pytest.raises(measure.SpacingError):
        measure.edge_shifts([1e-12], [float("nan")], PERIOD)
