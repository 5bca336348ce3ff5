"""Band search, preset search and pump code rules"""

import math
import random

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
    print("pump code: kappa 0.6 per volt over 0.1 V gives 33 at the reset target, 32 at 123")
    middle = 2048 * 16
    high, low = round(middle * 1.03), round(middle * 0.97)
    assert calibration.pump_code(high, low) == 33
    assert calibration.pump_code(high, low, gain_target=123) == 32
    high, low = round(middle * 1.06), round(middle * 0.94)
    assert calibration.pump_code(high, low) == 16
    assert calibration.pump_code(2100, 1900) == round(125 * 4000 / (128 * 200))
    assert calibration.pump_code(2100, 1900, gain_target=123) == round(123 * 4000 / (128 * 200))


def test_pump_code_rounds_half_up():
    print("pump code: exact halves go up")
    # 125 * 180 / (128 * 40) = 4.39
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


def test_gain_target_follows_the_gain_taps_spacing():
    print("gain target: 123 scaled by 99.3 mV over 97.6 mV, and by the nominal 28/192 over 2/14")
    assert calibration.GAIN_TARGET == round(123 * 99.29 / 97.56)
    assert abs(calibration.GAIN_TARGET - 123 * (28 / 192) / (2 / 14)) < 1


def test_closing_ratio_is_the_integer_nearest_the_ratio():
    print("closing ratio: N_int, or N_int + 1 from A = 512")
    assert calibration.closing_ratio(16, 0) == 16
    assert calibration.closing_ratio(16, 1) == 16
    assert calibration.closing_ratio(16, 511) == 16
    assert calibration.closing_ratio(16, 512) == 17
    assert calibration.closing_ratio(12, 819) == 13
    assert calibration.closing_ratio(14, 409) == 14
    assert calibration.closing_ratio(24, 0) == 24


def test_closing_ratio_refuses_bad_targets():
    for n_integer, word, text in [(24, 513, "ratio 25"), (8, 0, "n_integer"), (16, 1024, "word"), (16.0, 0, "n_integer"),
                                  (16, True, "word")]:
        with pytest.raises(ValueError, match=text):
            calibration.closing_ratio(n_integer, word)


def linear_counts(lock_tap, slope=4.0, short_bias=0.0):
    """count_of for choose_tap: counts rise by slope a tap over 2048 cycles and cross the window at lock_tap.

    Short counts read short_bias counts low, as a count of one more cycle in 256 would leave them.
    """
    asked = []

    def count_of(tap, window):
        asked.append((tap, window))
        exact = window * (1 + slope * (tap - lock_tap) / 2048)
        if window == calibration.BAND_WINDOW:
            exact -= short_bias
        return max(0, math.floor(exact))

    return count_of, asked


def test_preset_search_on_known_counts():
    print("preset search: lock point at tap 37.4")
    count_of, asked = linear_counts(37.4)
    assert calibration.choose_tap(count_of, 16) == (37, False)
    assert asked == [(32, 256), (48, 256), (40, 256), (36, 256), (36, 2048), (38, 2048), (37, 2048)]


def test_preset_search_mends_a_short_count_above_the_lock_point():
    print("preset search: short counts keep tap 40 for a lock point at 37.4")
    count_of, asked = linear_counts(37.4, short_bias=2)
    assert calibration.choose_tap(count_of, 16) == (37, False)
    assert asked[:4] == [(32, 256), (48, 256), (40, 256), (44, 256)]
    assert asked[4:] == [(40, 2048), (38, 2048), (37, 2048)]


def test_preset_search_ends_and_its_window_at_the_ends():
    print("preset search: the ladder's ends")
    count_of, asked = linear_counts(70.0)
    assert calibration.choose_tap(count_of, 16) == (63, True)
    assert [tap for tap, window in asked if window == calibration.PRESET_WINDOW] == [60, 62, 63]
    count_of, asked = linear_counts(-5.0)
    assert calibration.choose_tap(count_of, 16) == (0, True)
    assert [tap for tap, window in asked if window == calibration.PRESET_WINDOW] == [4, 2, 1]
    assert calibration.choose_tap(linear_counts(0.5)[0], 16) == (0, True)
    assert calibration.choose_tap(linear_counts(1.2)[0], 16) == (1, False)
    assert calibration.choose_tap(linear_counts(62.7)[0], 16) == (62, False)
    assert calibration.choose_tap(linear_counts(63.5)[0], 16) == (63, True)


def test_preset_search_keeps_a_tap_within_one_of_the_lock_point():
    print("preset search: random phases and slopes from 2 to 8 counts a tap over 2048 cycles")
    generator = random.Random(3)
    for case in range(6000):
        lock_tap = generator.uniform(0, 63)
        slope = generator.uniform(2, 8)
        phases = {}

        def count_of(tap, window):
            phase = phases.setdefault((tap, window), generator.random())
            return math.floor(window * (1 + slope * (tap - lock_tap) / 2048) + phase)

        tap, at_end = calibration.choose_tap(count_of, 16)
        assert abs(tap - lock_tap) < 1, (lock_tap, slope, tap)
        assert at_end == (tap in (0, 63))


def test_preset_search_refuses_garbled_counts_and_ratios():
    for bad in [None, 256.0, -1, "256", True]:
        with pytest.raises(ValueError, match="count at tap 32"):
            calibration.choose_tap(lambda tap, window: bad, 16)
    for ratio in [8, 25, 16.0, True, None]:
        with pytest.raises(ValueError, match="ratio"):
            calibration.choose_tap(linear_counts(30)[0], ratio)


def test_gain_taps_about_the_kept_tap():
    print("gain taps: 14 either side, moved inside the ladder")
    assert calibration.gain_taps(32) == (18, 46)
    assert calibration.gain_taps(14) == (0, 28)
    assert calibration.gain_taps(5) == (0, 28)
    assert calibration.gain_taps(49) == (35, 63)
    assert calibration.gain_taps(60) == (35, 63)
    for tap in range(64):
        low, high = calibration.gain_taps(tap)
        assert high - low == 28 and 0 <= low and high <= 63
    for bad in [64, -1, 3.0, True, None]:
        with pytest.raises(ValueError, match="tap"):
            calibration.gain_taps(bad)


def duty_signs(trip_code, slope=0.2):
    """sign_at for duty_search: duty 50% + slope * (code - trip_code) in percent, recording the codes asked."""
    asked = []

    def sign_at(code):
        asked.append(code)
        return 50 + slope * (code - trip_code) > 50

    return sign_at, asked


def test_duty_search_keeps_the_code_just_below_the_trip():
    print("duty search: trip between codes 3 and 4, and at -6.5")
    sign_at, asked = duty_signs(3.5)
    assert calibration.duty_search(sign_at) == (3, False)
    assert asked == [0, 8, 4, 2, 3]
    sign_at, asked = duty_signs(-6.5)
    assert calibration.duty_search(sign_at) == (-7, False)
    assert asked == [0, -8, -4, -6, -7]
    for tenths in range(-139, 150, 7):
        trip = tenths / 10
        assert calibration.duty_search(duty_signs(trip)[0]) == (math.floor(trip), False), trip


def test_duty_search_first_comparison_is_at_code_0():
    for trip in (-20, -0.5, 0.5, 20):
        sign_at, asked = duty_signs(trip)
        calibration.duty_search(sign_at)
        assert asked[0] == 0 and len(asked) == 5


def test_duty_search_ends_at_15_either_side():
    print("duty search: trips beyond either end")
    assert calibration.duty_search(duty_signs(40)[0]) == (15, True)
    assert calibration.duty_search(duty_signs(15.5)[0]) == (15, True)
    assert calibration.duty_search(duty_signs(-40)[0]) == (-15, True)
    assert calibration.duty_search(duty_signs(-15.5)[0]) == (-15, True)
    assert calibration.duty_search(duty_signs(-14.5)[0]) == (-15, True)
    assert calibration.duty_search(duty_signs(14.5)[0]) == (14, False)


def test_duty_search_lets_a_failing_sense_raise():
    def broken(code):
        raise RuntimeError("sense read failed")

    with pytest.raises(RuntimeError, match="sense read failed"):
        calibration.duty_search(broken)
    for bad in [None, 1, 0.0, "True"]:
        with pytest.raises(ValueError, match="code 0"):
            calibration.duty_search(lambda code: bad)
