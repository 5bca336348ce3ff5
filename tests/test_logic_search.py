"""Band search under cocotb"""

import random
from pathlib import Path

import cocotb
from cocotb_tools.runner import get_runner

from logic_bench import calibration_choice, search_once, start_search_block
from model import calibration

ROOT = Path(__file__).resolve().parent.parent


def counts_from(band_counts, high=2200, low=2000):
    """count_of for search_once: band counts over the band window, high and low over the gain window."""

    def count_of(band, psel, window):
        if window == calibration.BAND_WINDOW:
            return band_counts(band)
        return high if psel == 1 else low

    return count_of


async def search(dut, count_of, n_integer=16, word=0, gain_target=calibration.GAIN_TARGET):
    band, code, counts, failed = await search_once(dut, count_of, n_integer, word, gain_target)
    chosen, expected_code = calibration_choice(counts, n_integer, word, gain_target)
    dut._log.info("band %s (rules %s), code %s (rules %s), %d counts, failed %s", band, chosen, code, expected_code,
                  len(counts), failed)
    assert not failed
    assert band == chosen
    assert code == expected_code
    return band, code, counts


@cocotb.test()
async def keeps_the_nearer_band(dut):
    """The search keeps the band at or below the target, or its neighbour when that is nearer."""
    await start_search_block(dut)
    band, code, counts = await search(dut, counts_from(lambda b: 200 + 8 * b))
    assert band == 7 and [c[0] for c in counts[:5]] == [8, 4, 6, 7, 8]
    band, code, counts = await search(dut, counts_from(lambda b: 200 + 10 * b))
    assert band == 6
    band, code, counts = await search(dut, counts_from(lambda b: 180 + 10 * b), n_integer=12, word=819)
    assert band == 9


@cocotb.test()
async def counts_band_zero_and_keeps_the_lower_on_a_tie(dut):
    """No trial kept: band 0 is counted, and an equal distance keeps the lower band."""
    await start_search_block(dut)
    band, code, counts = await search(dut, counts_from(lambda b: 250 + 12 * b))
    assert band == 0 and [c[0] for c in counts[:6]] == [8, 4, 2, 1, 0, 1]
    band, code, counts = await search(dut, counts_from(lambda b: 300 + b))
    assert band == 0


@cocotb.test()
async def top_band_takes_no_neighbour_count(dut):
    """Every band below the target keeps band 15 after four counts."""
    await start_search_block(dut)
    band, code, counts = await search(dut, counts_from(lambda b: 100 + b))
    searched = [c for c in counts if c[2] == calibration.BAND_WINDOW]
    assert band == 15 and [c[0] for c in searched] == [8, 12, 14, 15]


@cocotb.test()
async def pump_code_rounds_and_holds(dut):
    """The code rounds half up and holds to 1..63, and no gain asks for 63."""
    await start_search_block(dut)
    cases = ((2200, 2000, calibration.GAIN_TARGET, 20), (2000, 2200, calibration.GAIN_TARGET, 63),
             (2001, 2000, calibration.GAIN_TARGET, 63), (16000, 1, calibration.GAIN_TARGET, 1),
             (2200, 2000, 1, 1), (31, 30, 64, 31), (2200, 2000, 255, 42))
    for high, low, target, expected in cases:
        band, code, counts = await search(dut, counts_from(lambda b: 200 + 8 * b, high, low), gain_target=target)
        assert code == expected == calibration.pump_code(high, low, target), (high, low, target, code)


@cocotb.test()
async def random_counts_follow_the_rules(dut):
    """Random ratios, gain targets and counts give the rules' band and code, wide products included."""
    await start_search_block(dut)
    generator = random.Random(7)
    for case in range(40):
        n_integer = generator.randint(9, 24)
        word = generator.choice((0, 2 * generator.randint(0, 511) + 1))
        gain_target = generator.randint(1, 255)
        base, slope = generator.randint(60, 400), generator.randint(0, 40)
        high = generator.randint(1, 16383)
        low = generator.choice((high, min(high + generator.randint(1, 50), 16383), max(high - generator.randint(1, 4000), 0)))
        dut._log.info("case %d: N %d, A %d, gain %d, counts %d + %d b, high %d, low %d", case, n_integer, word, gain_target,
                      base, slope, high, low)
        await search(dut, counts_from(lambda b: base + slope * b, high, low), n_integer, word, gain_target)


@cocotb.test()
async def stopped_count_fails(dut):
    """A count that never returns ends the search in fail."""
    await start_search_block(dut)
    band, code, counts, failed = await search_once(dut, lambda band, psel, window: None, 16, 0)
    assert failed and not counts


def test_band_search(tmp_path):
    print("test_band_search: building rtl/band_search.sv in Icarus", flush=True)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "band_search.sv"], hdl_toplevel="band_search", build_dir=tmp_path,
                 timescale=("1ps", "1ps"))
    runner.test(hdl_toplevel="band_search", test_module="test_logic_search", test_dir=tmp_path, build_dir=tmp_path,
                seed=1)
    print("test_band_search: done", flush=True)
