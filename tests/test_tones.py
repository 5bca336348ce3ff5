"""Tone counter on planted lines"""

import numpy as np
import pytest

from benches import tones
from model import mash

LENGTH = 2 ** 15
SCALE = 2 ** 20
FIRST_GRID = 2 ** 11
ALL_GRID = 2 ** 14


def planted(plants, length=LENGTH, constant=0):
    """Integer cosines of the given (bin, amplitude) over `length` points, rounded."""
    n = np.arange(length)
    wave = constant + sum(amplitude * np.cos(2 * np.pi * line * n / length) for line, amplitude in plants)
    return np.rint(wave).astype(np.int64)


def test_spectrum_reads_a_cosine_and_a_constant_at_their_amplitudes():
    print("spectrum: a cosine of 1000 at bin 80 and a constant of 300")
    amplitudes = tones.spectrum(planted([(80, 1000)], constant=300), LENGTH)
    assert amplitudes[80] == pytest.approx(1000, rel=1e-3)
    assert amplitudes[0] == pytest.approx(300, rel=1e-6)
    assert np.delete(amplitudes, [0, 80]).max() < 0.1


def test_spectrum_reads_the_highest_bin_once():
    print("spectrum: alternating +-5 reads 5 at the highest bin")
    amplitudes = tones.spectrum(np.array([5, -5] * 8), 2)
    assert amplitudes[-1] == pytest.approx(5)
    assert amplitudes[:-1].max() == pytest.approx(0, abs=1e-12)


def test_lines_just_above_and_below_the_floor():
    print("lines: planted at -59.5 dB and -60.5 dB, floor -60 dB")
    above = SCALE * 10 ** (-59.5 / 20)
    below = SCALE * 10 ** (-60.5 / 20)
    amplitudes = tones.spectrum(planted([(64, SCALE), (160, above), (320, below)]), LENGTH)
    found = tones.lines(amplitudes, -60)
    assert list(found) == [64, 160]
    level = tones.levels(amplitudes)
    assert level[160] == pytest.approx(-59.5, abs=0.01)
    assert level[320] == pytest.approx(-60.5, abs=0.01)


def test_lines_take_the_largest_as_reference_in_both_orders():
    print("lines: the reference is the largest line wherever it sits")
    for strong, weak in ((64, 96), (96, 64)):
        amplitudes = tones.spectrum(planted([(strong, SCALE), (weak, SCALE / 100)]), LENGTH)
        level = tones.levels(amplitudes)
        assert level[strong] == pytest.approx(0)
        assert level[weak] == pytest.approx(-40, abs=0.01)
        assert list(tones.lines(amplitudes, -50)) == sorted([strong, weak])
        assert list(tones.lines(amplitudes, -30)) == [strong]


def test_a_line_one_bin_off_the_first_grid():
    print("off grid: bins 80 and 81 against rate/2^11 in 2^15 points")
    result = tones.count(planted([(80, SCALE), (81, SCALE / 10)]), LENGTH, FIRST_GRID, -100)
    assert result["on_grid"] == 1
    assert result["off_grid"] == 1
    assert list(result["stray_bins"]) == [81]
    assert result["largest_off_db"] == pytest.approx(-20, abs=0.01)


def test_a_line_one_bin_off_the_all_grid():
    print("off grid: bins 82 and 83 against rate/2^14 in 2^15 points")
    result = tones.count(planted([(82, SCALE), (83, SCALE / 1000)]), LENGTH, ALL_GRID, -100)
    assert (result["on_grid"], result["off_grid"]) == (1, 1)
    assert list(result["stray_bins"]) == [83]
    assert result["largest_off_db"] == pytest.approx(-60, abs=0.01)


def test_the_grids_differ_on_a_line_between_them():
    print("off grid: bin 82 lies on rate/2^14 and off rate/2^11")
    sequence = planted([(82, SCALE)])
    assert tones.count(sequence, LENGTH, ALL_GRID, -100)["off_grid"] == 0
    assert tones.count(sequence, LENGTH, FIRST_GRID, -100)["off_grid"] == 1


def test_largest_off_grid_line_in_both_orders():
    print("off grid: the louder of two stray lines, either way round")
    for loud, quiet in ((81, 83), (83, 81)):
        sequence = planted([(80, SCALE), (loud, SCALE / 10), (quiet, SCALE / 100)])
        result = tones.count(sequence, LENGTH, FIRST_GRID, -100)
        assert result["off_grid"] == 2
        assert result["largest_off_db"] == pytest.approx(-20, abs=0.01)


def test_a_line_below_the_floor_off_the_grid_is_not_counted():
    print("off grid: a stray line at -80 dB under a floor of -70 dB")
    result = tones.count(planted([(80, SCALE), (81, SCALE / 10000)]), LENGTH, FIRST_GRID, -70)
    assert result["off_grid"] == 0
    assert result["largest_off_db"] == pytest.approx(-80, abs=0.01)


def test_a_line_at_dc_is_on_every_grid():
    print("dc: a constant is one line on both grids")
    for grid in (FIRST_GRID, ALL_GRID):
        result = tones.count(np.full(LENGTH, 3), LENGTH, grid, -100)
        assert (result["on_grid"], result["off_grid"]) == (1, 0)
        assert result["largest_off_db"] == -np.inf


def test_whole_periods_and_repeats():
    print("spectrum: a period of 3 over 12 points has lines at bins 0 and 4 only")
    amplitudes = tones.spectrum(np.array([2, -1, -1] * 4), 3)
    assert list(tones.lines(amplitudes, -100)) == [4]
    assert amplitudes[4] == pytest.approx(2)


def test_period_finds_the_shortest():
    print("period: 5 and 2048 from sequences that repeat")
    assert tones.period(np.array([1, 0, 0, 2, 3] * 3)) == 5
    base = np.random.default_rng(1).integers(-3, 5, 2048)
    assert tones.period(np.tile(base, 2)) == 2048


def test_period_needs_two_repeats():
    print("period: a sequence seen once or not repeating raises")
    base = np.random.default_rng(2).integers(-3, 5, 2048)
    with pytest.raises(ValueError):
        tones.period(np.concatenate([base, base[:1000]]))
    with pytest.raises(ValueError):
        tones.period(np.arange(100))


def test_garbled_input_raises():
    print("garbled: empty, non-integer, not whole periods, not repeating")
    with pytest.raises(ValueError):
        tones.spectrum(np.array([], dtype=np.int64), 1)
    with pytest.raises(ValueError):
        tones.spectrum(np.array([0.5, 1.5, 0.5, 1.5]), 2)
    with pytest.raises(ValueError):
        tones.spectrum(np.arange(10).reshape(2, 5), 5)
    with pytest.raises(ValueError):
        tones.spectrum(np.array([1, 2, 3] * 3 + [1]), 3)
    with pytest.raises(ValueError):
        tones.spectrum(np.array([1, 2, 3, 1, 2, 4]), 3)
    with pytest.raises(ValueError):
        tones.period([])
    with pytest.raises(ValueError):
        tones.count(np.zeros(16, dtype=np.int64), 1, 8, -100)
    with pytest.raises(ValueError):
        tones.lines(tones.spectrum(np.array([1, 2] * 4), 2), 10)
    with pytest.raises(ValueError):
        tones.off_grid([1, 2], 0, 8)


def test_the_modulator_lines_against_both_grids():
    print("modulator: the model's word 0101000001 past its first period, against both grids")
    word, period = 0b0101000001, 2 ** 14
    plain = mash.offsets(word, 3 * period, dither=False)[period:]
    dithered = mash.offsets(word, 3 * period, dither=True)[period:]
    assert tones.period(plain) == 2 ** 11
    assert tones.period(dithered) == 2 ** 14
    assert tones.count(plain, 2 ** 11, FIRST_GRID, -200)["off_grid"] == 0
    assert tones.count(dithered, 2 ** 14, ALL_GRID, -200)["off_grid"] == 0
    strays = tones.count(dithered, 2 ** 14, FIRST_GRID, -200)
    print(f"modulator: the dithered word has {strays['off_grid']} lines off the fref/2^11 grid")
    assert strays["off_grid"] > 1000
    assert strays["largest_off_db"] > -20
