"""Band search and pump code rules"""

import pytest

from model import calibration


def counter(counts):
    """count_of over a list of counts, recording which bands were counted."""
    asked = []

    def count_of(band):
        asked.append(band)
        return counts[band]

    return count_of, asked


def rising_counts(start, step):
    return [start + step * band for band in range(16)]


def test_target_count_in_integer_and_fractional_mode():
    print("target count: integer and fractional words")
    assert calibration.band_target_count(16, 0) == 256
    assert calibration.band_target_count(16, 512) == pytest.approx(256 * (16 + 0.5) / 16)
    assert calibration.band_target_count(9, 1023) == pytest.approx(256 * (9 + 1023 / 1024) / 9)


def test_target_count_refuses_bad_targets():
    for n_integer, word in [(8, 0), (25, 0), (16, 1024), (16, -1), (16.0, 0), (16, 0.5)]:
        with pytest.raises(ValueError):
            calibration.band_target_count(n_integer, word)


def test_band_search_finds_the_band_below_when_it_is_nearer():
    print("band search: target between bands 6 and 7, nearer 6")
    counts = rising_counts(200, 10)
    counts[6], counts[7] = 255, 262
    count_of, asked = counter(counts)
    assert calibration.choose_band(count_of, 16) == 6
    assert asked == [8, 4, 6, 7, 7]


def test_band_search_takes_the_neighbour_when_it_is_nearer():
    print("band search: neighbour above is nearer")
    counts = rising_counts(200, 10)
    counts[6], counts[7] = 250, 258
    count_of, _ = counter(counts)
    assert calibration.choose_band(count_of, 16) == 7


def test_band_search_tie_keeps_the_lower_band():
    counts = rising_counts(200, 10)
    counts[6], counts[7] = 254, 258
    count_of, _ = counter(counts)
    assert calibration.choose_band(count_of, 16) == 6
    counts[6], counts[7] = 255, 257
    count_of, _ = counter(counts)
    assert calibration.choose_band(count_of, 16) == 6


def test_band_search_compares_without_rounding():
    print("band search: fractional target 256.25 between counts 256 and 257")
    counts = rising_counts(100, 30)
    counts[5], counts[6] = 256, 257
    word = 16
    assert calibration.band_target_count(16, word) == pytest.approx(256.25)
    count_of, _ = counter(counts)
    assert calibration.choose_band(count_of, 16, word) == 5
    counts[5], counts[6] = 255, 256
    count_of, _ = counter(counts)
    assert calibration.choose_band(count_of, 16, word) == 6


def test_band_search_at_band_15_counts_no_neighbour():
    print("band search: every band below the target")
    counts = rising_counts(100, 5)
    count_of, asked = counter(counts)
    assert calibration.choose_band(count_of, 16) == 15
    assert asked == [8, 12, 14, 15]


def test_band_search_below_band_0_counts_band_0():
    print("band search: every band above the target")
    counts = rising_counts(300, 5)
    count_of, asked = counter(counts)
    assert calibration.choose_band(count_of, 16) == 0
    assert asked == [8, 4, 2, 1, 0, 1]
    counts[0], counts[1] = 250, 258
    count_of, _ = counter(counts)
    assert calibration.choose_band(count_of, 16) == 1


def test_band_search_refuses_garbled_counts():
    for bad in [None, 256.0, -1, "256", True]:
        with pytest.raises(ValueError):
            calibration.choose_band(lambda band: bad, 16)


def test_pump_code_on_known_counts():
    print("pump code: kappa 0.6 per volt gives 32")
    middle = 2048 * 16
    high, low = round(middle * 1.03), round(middle * 0.97)
    assert calibration.pump_code(high, low) == 32
    high, low = round(middle * 1.06), round(middle * 0.94)
    assert calibration.pump_code(high, low) == 16
    assert calibration.pump_code(2100, 1900) == round(123 * 4000 / (128 * 200))


def test_pump_code_rounds_half_up():
    print("pump code: exact halves go up")
    # 123 * 2 * 80 / (128 * 2 * 20) = 3.84375
    assert calibration.pump_code(110, 70) == 4
    # 128 * 40 / (128 * 16) = 2.5
    assert calibration.pump_code(28, 12, gain_target=128) == 3
    # 128 * 48 / (128 * 32) = 1.5
    assert calibration.pump_code(40, 8, gain_target=128) == 2
    # 128 * 36 / (128 * 16) = 2.25 and 128 * 44 / (128 * 16) = 2.75
    assert calibration.pump_code(26, 10, gain_target=128) == 2
    assert calibration.pump_code(30, 14, gain_target=128) == 3


def test_pump_code_is_held_to_1_and_63():
    print("pump code: clipping")
    assert calibration.pump_code(1000, 10) == 1
    assert calibration.pump_code(1001, 999) == 63
    assert calibration.pump_code(1000, 1000) == 63
    assert calibration.pump_code(999, 1001) == 63


def test_pump_code_refuses_garbled_counts():
    for high, low in [(1000.5, 900), (None, 900), (1000, -1), ("1000", 900)]:
        with pytest.raises(ValueError):
            calibration.pump_code(high, low)
