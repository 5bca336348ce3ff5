"""Duty sense and duty figure tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import duty  # noqa: E402

VDD = 0.7
LEVELS = (-1, 1, -1)
TAU = 50e-9


def reads(offset, swapped=False, tau=TAU, planned=TAU, levels=LEVELS, kick=0.0, ramp=True, half=0.0):
    """A sense's reads as the deck writes them, from a filter of time constant tau driven by the input planned for
    one of time constant planned: the input, a sign decided on each read's difference, mean and half."""
    plan = duty.schedule(levels, planned, ramp)
    corners, values = zip(*plan.corners)
    step = 5e-12
    fine = np.arange(0, duty.edge(plan.last) + step, step)
    level = VDD / 2 + np.interp(fine, corners, values)
    mean = np.empty_like(level)
    mean[0] = level[0]
    decay = np.exp(-step / tau)
    for k in range(1, fine.size):
        mean[k] = level[k] + (mean[k - 1] - level[k]) * decay
    moments = np.array([duty.edge(j) - duty.READ_BEFORE for j in range(plan.last + 1)])
    inputs, means = np.interp(moments, fine, level), np.interp(moments, fine, mean) + kick
    halves = np.full_like(moments, VDD / 2 + half)
    above = (means - halves > offset) != swapped
    signs = np.concatenate([[0.0], np.where(above[:-1], VDD, 0.0)])
    return moments, inputs, signs, means, halves


def write_seed(path, senses):
    """A seed's file: time and value pairs of the input, four signs, four means and four halves."""
    columns = []
    moments, level = senses[0][0], senses[0][1]
    for values in [level] + [s[2] for s in senses] + [s[3] for s in senses] + [s[4] for s in senses]:
        columns += [moments, values]
    np.savetxt(path, np.column_stack(columns))


def test_known_offsets(tmp_path):
    print("duty: four senses with offsets of -2, +0.5, +3 and 0 mV, trips referred to the clock with a 0.4 mV kick")
    offsets = [-2e-3, 0.5e-3, 3e-3, 0.0]
    write_seed(tmp_path / "seed.data", [reads(offset) for offset in offsets])
    found = duty.read_seed(tmp_path / "seed.data", 3, duty.schedule(LEVELS, TAU), VDD, 0.4e-3)
    assert found.wrong == (0, 0, 0, 0)
    # The ramp moves 0.5 mV a read, so a trip lies within 0.25 mV of the offset
    assert np.array(found.offsets) * 1e3 == pytest.approx(np.array(offsets) * 1e3, abs=0.26)
    assert np.array(found.trips) * 1e3 == pytest.approx((VDD / 2 + np.array(found.offsets) - 0.4e-3) * 1e3, abs=1e-6)


def test_levels_judged_about_vdd_half_below_it(tmp_path):
    print("duty: a half 3 mV below vdd/2, the levels held about vdd/2, and a filter that has not reached them")
    plan = duty.schedule(LEVELS, TAU, ramp=False)
    write_seed(tmp_path / "low_half.data", [reads(0.0, ramp=False, half=-3e-3) for _ in range(4)])
    assert duty.read_seed(tmp_path / "low_half.data", 5, plan, VDD, None).wrong == (0, 0, 0, 0)

    # Kick the mean and the half up 12 mV together after the first edge, as the comparator does
    kicked = []
    for moments, inputs, signs, means, halves in (reads(0.0, ramp=False, half=-3e-3) for _ in range(4)):
        means, halves = means.copy(), halves.copy()
        means[1:] += 12e-3
        halves[1:] += 12e-3
        kicked.append((moments, inputs, signs, means, halves))
    write_seed(tmp_path / "kicked.data", kicked)
    assert duty.read_seed(tmp_path / "kicked.data", 5, plan, VDD, None).wrong == (0, 0, 0, 0)
    write_seed(tmp_path / "slow.data", [reads(0.0, ramp=False, tau=4 * TAU, half=-3e-3) for _ in range(4)])
    with pytest.raises(duty.SenseError, match="from vdd/2 .* so the filter has not settled"):
        duty.read_seed(tmp_path / "slow.data", 5, plan, VDD, None)


def test_levels_alone_and_ramp_alone(tmp_path):
    print("duty: held levels with no ramp, and a ramp from the operating point with no level")
    plan = duty.schedule(LEVELS, TAU, ramp=False)
    assert plan.ramp is None and plan.last == len(LEVELS) * duty.LEVEL_CYCLES
    write_seed(tmp_path / "levels.data", [reads(0.0, ramp=False, swapped=(k == 2)) for k in range(4)])
    found = duty.read_seed(tmp_path / "levels.data", 4, plan, VDD, None)
    assert found.wrong == (0, 0, 3, 0) and found.offsets == () and found.trips == ()
    write_seed(tmp_path / "ramp.data", [reads(offset, levels=()) for offset in (1e-3, -3e-3, 0.0, 5e-3)])
    found = duty.read_seed(tmp_path / "ramp.data", 4, duty.schedule((), TAU), VDD, 0.0)
    assert found.wrong == (0, 0, 0, 0)
    assert np.array(found.offsets) * 1e3 == pytest.approx([1, -3, 0, 5], abs=0.26)


def test_swapped_sense_reads_every_level_wrong(tmp_path):
    print("duty: ck90's sense with its inputs swapped")
    write_seed(tmp_path / "seed.data", [reads(0.0, swapped=(k == 1)) for k in range(4)])
    found = duty.read_seed(tmp_path / "seed.data", 1, duty.schedule(LEVELS, TAU), VDD, 0.0)
    assert found.wrong == (0, 3, 0, 0)
    assert isinstance(found.offsets[1], str) and "from high to low" in found.offsets[1]
    assert np.isnan(found.trips[1]) and not np.isnan(found.trips[0])


def test_unsettled_filter_fails(tmp_path):
    print("duty: a filter twice as slow as planned misses its levels")
    write_seed(tmp_path / "seed.data", [reads(0.0, tau=2 * TAU) for _ in range(4)])
    with pytest.raises(duty.SenseError, match="not settled"):
        duty.read_seed(tmp_path / "seed.data", 1, duty.schedule(LEVELS, TAU), VDD, 0.0)


def test_sense_inputs_that_fail(tmp_path):
    print("duty: a missing file, a garbled file, a sign at mid-rail, a short file, bad levels")
    plan = duty.schedule(LEVELS, TAU)
    with pytest.raises(duty.SenseError, match="seed 2"):
        duty.read_seed(tmp_path / "none.data", 2, plan, VDD, 0.0)
    (tmp_path / "garbled.data").write_text("1 2 3\nfour five six\n")
    with pytest.raises(duty.SenseError):
        duty.read_seed(tmp_path / "garbled.data", 2, plan, VDD, 0.0)
    senses = [reads(0.0) for _ in range(4)]
    senses[2][2][30] = VDD / 2
    write_seed(tmp_path / "mid.data", senses)
    with pytest.raises(duty.SenseError, match="ck180.*neither low nor high"):
        duty.read_seed(tmp_path / "mid.data", 2, plan, VDD, 0.0)
    write_seed(tmp_path / "short.data", [tuple(values[:40] for values in reads(0.0)) for _ in range(4)])
    with pytest.raises(duty.SenseError, match="fewer than"):
        duty.read_seed(tmp_path / "short.data", 2, plan, VDD, 0.0)
    for levels in ((1,), (-1, 2, -1)):
        with pytest.raises(duty.SenseError):
            duty.schedule(levels, TAU)
    with pytest.raises(duty.SenseError):
        duty.schedule((), TAU, ramp=False)
    with pytest.raises(duty.SenseError):
        duty.schedule(LEVELS, float("nan"))


def test_settled_difference(tmp_path):
    print("duty: the settle run's difference, and one still moving")
    moments = duty.edge(np.arange(40)) - duty.READ_BEFORE
    half = np.full(40, VDD / 2)
    rows = [moments, half, moments, np.zeros(40), moments, half + 0.43e-3, moments, half]
    np.savetxt(tmp_path / "settle.data", np.column_stack(rows))
    assert duty.read_settle(tmp_path / "settle.data", 38, VDD) == pytest.approx(0.43e-3)
    rows[5] = half + np.linspace(0, 5e-3, 40)
    np.savetxt(tmp_path / "moving.data", np.column_stack(rows))
    with pytest.raises(duty.SenseError, match="not settled"):
        duty.read_settle(tmp_path / "moving.data", 38, VDD)
    with pytest.raises(duty.SenseError):
        duty.read_settle(tmp_path / "moving.data", 60, VDD)


def test_trip_offset_known_and_refused():
    print("duty: a trip between two reads, a falling ramp, a chattering decision")
    differences = np.linspace(-5e-3, 5e-3, 11)
    assert duty.trip_offset(differences, differences > 1.5e-3) == pytest.approx(1.5e-3)
    assert duty.trip_offset(differences, differences > -3.5e-3) == pytest.approx(-3.5e-3)
    with pytest.raises(duty.SenseError, match="from high to low"):
        duty.trip_offset(differences, differences < 0)
    chatter = differences > 0
    chatter[8] = False
    with pytest.raises(duty.SenseError, match="3 times"):
        duty.trip_offset(differences, chatter)
    with pytest.raises(duty.SenseError):
        duty.trip_offset(differences[:-1], differences > 0)
    with pytest.raises(duty.SenseError):
        duty.trip_offset(np.where(differences > 0, np.nan, differences), differences > 0)


def test_signs_and_readings():
    print("duty: logic levels, a missing sign, wrong readings of each polarity")
    assert duty.sign_levels([0.0, 0.7, 0.05, 0.66], VDD).tolist() == [False, True, False, True]
    with pytest.raises(duty.SenseError, match="neither"):
        duty.sign_levels([0.0, 0.3], VDD)
    with pytest.raises(duty.SenseError):
        duty.sign_levels([], VDD)
    high = np.ones(duty.LAST_READS, dtype=bool)
    assert not duty.wrong_reading(high, True) and duty.wrong_reading(high, False)
    assert duty.wrong_reading(~high, True) and not duty.wrong_reading(~high, False)
    late = high.copy()
    late[-1] = False
    assert duty.wrong_reading(late, True)
    with pytest.raises(duty.SenseError):
        duty.wrong_reading(high[:duty.LAST_READS - 1], True)


def test_search_on_known_slopes():
    print("duty: kept codes for a 1 mV and a 2 mV slope, and a sense that always reads high or low")
    assert duty.search(0.35, 1e-3, 0.3555) == (5, False)
    assert duty.search(0.35, 2e-3, 0.3555) == (2, False)
    assert duty.search(0.35, 1e-3, 0.3445) == (-6, False)
    assert duty.search(0.35, 1e-3, 0.2) == (-15, True)
    assert duty.search(0.35, 1e-3, 0.5) == (15, True)
    with pytest.raises(duty.SenseError):
        duty.search(0.35, float("nan"), 0.35)


def test_worst_duty_in_both_orders():
    print("duty: the worst |duty - 50%| of unequal duties either way round")
    table = [[0.49, 0.515], [0.503, 0.48]]
    assert duty.worst_duty(table) == (pytest.approx(0.02), 3)
    assert duty.worst_duty([row[::-1] for row in table[::-1]]) == (pytest.approx(0.02), 0)
    assert duty.worst_duty([0.52, 0.49]) == (pytest.approx(0.02), 0)
    assert duty.worst_duty([0.49, 0.52]) == (pytest.approx(0.02), 1)
    with pytest.raises(duty.SenseError):
        duty.worst_duty([])
    with pytest.raises(duty.SenseError):
        duty.worst_duty([0.5, 1.2])


def test_sigma():
    print("duty: sigma of offsets")
    generator = np.random.default_rng(5)
    assert duty.sigma(generator.standard_normal(4000) * 1e-3) == pytest.approx(1e-3, rel=0.05)
    with pytest.raises(duty.SenseError):
        duty.sigma([1e-3])
