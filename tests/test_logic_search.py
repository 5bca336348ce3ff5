"""Band and preset search under cocotb"""

import math
import random
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly
from cocotb_tools.runner import get_runner

from logic_bench import calibration_choice, search_once, start_search_block
from model import calibration

ROOT = Path(__file__).resolve().parent.parent


def tap_count(lock_tap, slope, window, tap):
    """A count that rises by slope a tap over 2048 cycles and crosses the window at lock_tap."""
    return max(0, math.floor(window * (1 + slope * (tap - lock_tap) / 2048)))


def counts_from(band_counts, high=2200, low=2000, lock_tap=37.4, slope=4.0):
    """count_of for search_once: band counts over the band window, tap counts crossing the window at lock_tap, and
    high and low over the gain window."""

    gains = []

    # Answer the high gain tap first, then the low
    def count_of(kind, band, tap, window):
        if kind == "band":
            return band_counts(band)
        if kind == "preset":
            return tap_count(lock_tap, slope, window, tap)
        gains.append(tap)
        return high if len(gains) % 2 else low

    return count_of


async def search(dut, count_of, n_integer=16, word=0, gain_target=calibration.GAIN_TARGET):
    band, tap, at_end, code, counts, failed = await search_once(dut, count_of, n_integer, word, gain_target)
    chosen, chosen_tap, expected_code = calibration_choice(counts, n_integer, word, gain_target)
    dut._log.info("band %s (rules %s), tap %s (rules %s), code %s (rules %s), %d counts, failed %s", band, chosen, tap,
                  chosen_tap, code, expected_code, len(counts), failed)
    assert not failed
    assert band == chosen
    assert tap == chosen_tap
    assert at_end == (tap in (0, calibration.HIGHEST_TAP))
    assert code == expected_code
    return band, tap, code, counts


@cocotb.test()
async def keeps_the_nearer_band(dut):
    """The search keeps the band at or below the target, or its neighbour when that is nearer."""
    await start_search_block(dut)
    band, tap, code, counts = await search(dut, counts_from(lambda b: 200 + 8 * b))
    assert band == 7 and [c[1] for c in counts[:5]] == [8, 4, 6, 7, 8]
    assert all(c[2] == calibration.MIDDLE_TAP for c in counts if c[0] == "band")
    band, tap, code, counts = await search(dut, counts_from(lambda b: 200 + 10 * b))
    assert band == 6
    band, tap, code, counts = await search(dut, counts_from(lambda b: 180 + 10 * b), n_integer=12, word=819)
    assert band == 9


@cocotb.test()
async def counts_band_zero_and_keeps_the_lower_on_a_tie(dut):
    """No trial kept: band 0 is counted, and an equal distance keeps the lower band."""
    await start_search_block(dut)
    band, tap, code, counts = await search(dut, counts_from(lambda b: 250 + 12 * b))
    assert band == 0 and [c[1] for c in counts[:6]] == [8, 4, 2, 1, 0, 1]
    band, tap, code, counts = await search(dut, counts_from(lambda b: 300 + b))
    assert band == 0


@cocotb.test()
async def top_band_takes_no_neighbour_count(dut):
    """Every band below the target keeps band 15 after four counts."""
    await start_search_block(dut)
    band, tap, code, counts = await search(dut, counts_from(lambda b: 100 + b))
    searched = [c for c in counts if c[0] == "band"]
    assert band == 15 and [c[1] for c in searched] == [8, 12, 14, 15]


@cocotb.test()
async def preset_search_on_known_counts(dut):
    """A lock point at tap 37.4: four short counts, three long ones in the window from tap 32, tap 37 kept, and the
    gain counted at taps 51 and 23."""
    await start_search_block(dut)
    band, tap, code, counts = await search(dut, counts_from(lambda b: 200 + 8 * b))
    presets = [(c[2], c[3]) for c in counts if c[0] == "preset"]
    assert tap == 37
    assert presets == [(32, 256), (48, 256), (40, 256), (36, 256), (36, 2048), (38, 2048), (37, 2048)]
    assert [(c[2], c[3]) for c in counts if c[0] == "gain"] == [(51, 2048), (23, 2048)]
    assert int(dut.tap_at_end.value) == 0


@cocotb.test()
async def preset_search_ends_at_the_ladder(dut):
    """A lock point beyond either end keeps that end and flags it; the gain taps move inside the ladder."""
    await start_search_block(dut)
    band, tap, code, counts = await search(dut, counts_from(lambda b: 200 + 8 * b, lock_tap=75))
    assert tap == 63 and int(dut.tap_at_end.value) == 1
    assert [c[2] for c in counts if c[0] == "gain"] == [63, 35]
    band, tap, code, counts = await search(dut, counts_from(lambda b: 200 + 8 * b, lock_tap=-9))
    assert tap == 0 and int(dut.tap_at_end.value) == 1
    assert [c[2] for c in counts if c[0] == "gain"] == [28, 0]
    band, tap, code, counts = await search(dut, counts_from(lambda b: 200 + 8 * b, lock_tap=1.5))
    assert tap == 1 and int(dut.tap_at_end.value) == 0


@cocotb.test()
async def preset_override_loads_the_tap(dut):
    """load_tap sets the tap and the gain taps about it, with no count and no end flag."""
    await start_search_block(dut)
    await search(dut, counts_from(lambda b: 200 + 8 * b, lock_tap=75))
    for value, gains in ((9, (0, 28)), (40, (26, 54)), (55, (35, 63))):
        await FallingEdge(dut.clock)
        dut.tap_preset.value = value
        dut.load_tap.value = 1
        await FallingEdge(dut.clock)
        dut.load_tap.value = 0
        await ReadOnly()
        assert int(dut.tap.value) == value and int(dut.tap_at_end.value) == 0
        assert int(dut.gain_high.value) == gains[1] and gains == calibration.gain_taps(value)

    # Start the gain at the high tap
    await FallingEdge(dut.clock)
    dut.start_gain.value = 1
    await FallingEdge(dut.clock)
    dut.start_gain.value = 0
    await ReadOnly()
    assert int(dut.tap.value) == 63


@cocotb.test()
async def pump_code_rounds_and_holds(dut):
    """The code rounds half up and holds to 1..63, and no gain asks for 63."""
    await start_search_block(dut)
    cases = ((2200, 2000, calibration.GAIN_TARGET, 21), (2000, 2200, calibration.GAIN_TARGET, 63),
             (2001, 2000, calibration.GAIN_TARGET, 63), (16000, 1, calibration.GAIN_TARGET, 1),
             (2200, 2000, 1, 1), (31, 30, 64, 31), (2200, 2000, 255, 42))
    for high, low, target, expected in cases:
        band, tap, code, counts = await search(dut, counts_from(lambda b: 200 + 8 * b, high, low), gain_target=target)
        assert code == expected == calibration.pump_code(high, low, target), (high, low, target, code)


@cocotb.test()
async def random_counts_follow_the_rules(dut):
    """Random ratios, gain targets and counts give the rules' band and code, wide products included."""
    await start_search_block(dut)
    generator = random.Random(7)
    for case in range(40):
        n_integer = generator.randint(9, 24)
        word = generator.choice((0, 2 * generator.randint(0, 511) + 1)) if n_integer < 24 else 0
        gain_target = generator.randint(1, 255)
        base, slope = generator.randint(60, 400), generator.randint(0, 40)
        high = generator.randint(1, 16383)
        low = generator.choice((high, min(high + generator.randint(1, 50), 16383), max(high - generator.randint(1, 4000), 0)))
        dut._log.info("case %d: N %d, A %d, gain %d, counts %d + %d b, high %d, low %d", case, n_integer, word, gain_target,
                      base, slope, high, low)
        await search(dut, counts_from(lambda b: base + slope * b, high, low), n_integer, word, gain_target)


@cocotb.test()
async def random_preset_counts_follow_the_rules(dut):
    """Random lock points, slopes, phases and stray counts give the rules' tap, the end flag and the gain taps."""
    await start_search_block(dut)
    generator = random.Random(11)
    for case in range(60):
        lock_tap = generator.uniform(-6, 70)
        slope = generator.uniform(0.5, 12)
        stray = generator.random() < 0.2

        # Count with a random phase, or at random where the counts are stray
        def count_of(kind, band, tap, window):
            if kind == "band":
                return 200 + 8 * band
            if kind == "gain":
                return generator.randint(1800, 2300)
            if stray:
                return generator.randint(0, 16383)
            return max(0, math.floor(window * (1 + slope * (tap - lock_tap) / 2048) + generator.random()))

        dut._log.info("case %d: lock point at tap %.2f, %.2f counts a tap, %s", case, lock_tap, slope,
                      "stray counts" if stray else "counts on the slope")
        await search(dut, count_of, generator.randint(9, 20), 0)


@cocotb.test()
async def stopped_count_fails(dut):
    """A count that never returns ends the search in fail."""
    await start_search_block(dut)
    band, tap, at_end, code, counts, failed = await search_once(dut, lambda kind, band, tap, window: None, 16, 0)
    assert failed and not counts


@cocotb.test()
async def stopped_preset_count_fails(dut):
    """A count that never returns in the preset search ends it in fail."""
    await start_search_block(dut)
    band, tap, at_end, code, counts, failed = await search_once(
        dut, lambda kind, band, tap, window: None if kind == "preset" else 200 + 8 * band, 16, 0)
    assert failed and [c[0] for c in counts] == ["band"] * 5


def test_band_search(tmp_path):
    print("test_band_search: building rtl/band_search.sv in Icarus", flush=True)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "band_search.sv"], hdl_toplevel="band_search", build_dir=tmp_path,
                 timescale=("1ps", "1ps"))
    runner.test(hdl_toplevel="band_search", test_module="test_logic_search", test_dir=tmp_path, build_dir=tmp_path,
                seed=1)
    print("test_band_search: done", flush=True)
