"""MASH modulator cocotb bench"""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge

from model import mash

PERIOD = 2 ** mash.THIRD_BITS


async def start(dut, n_integer, a, dither=True):
    await FallingEdge(dut.clock)
    dut.reset_n.value = 0
    dut.fractional.value = 1
    dut.dither.value = int(dither)
    dut.n_integer.value = n_integer
    dut.fraction.value = a >> 1
    await ClockCycles(dut.clock, 2, rising=False)
    dut.reset_n.value = 1


async def collect(dut, cycles):
    seen = []
    for _ in range(cycles):
        await RisingEdge(dut.clock)
        await ReadOnly()
        seen.append(int(dut.ratio.value))
    return seen


@cocotb.test()
async def mean_ratio_over_one_period(dut):
    """The ratio sums to 16 A over a whole period after the first, and swings -3..+4."""
    cocotb.start_soon(Clock(dut.clock, 2000, unit="ps").start())
    for a in (0b0000000001, 0b0101000001):
        n_integer = 16
        await start(dut, n_integer, a)
        seen = await collect(dut, 2 * PERIOD)
        offsets = [ratio - n_integer for ratio in seen]
        second = offsets[PERIOD:]
        dut._log.info("word %s: second period sums to %d, swing %d..%d, %d ratios",
                      format(a, "010b"), sum(second), min(offsets), max(offsets), len(set(seen)))
        assert sum(second) == 16 * a, f"sum {sum(second)} is not 16 A = {16 * a}"
        assert min(offsets) >= -3 and max(offsets) <= 4, f"swing {min(offsets)}..{max(offsets)} leaves -3..+4"
        assert len(set(seen)) >= 3, "fewer than three distinct ratios"


@cocotb.test()
async def matches_the_model(dut):
    """The RTL gives the model's ratios, cycle by cycle, with and without dither."""
    cocotb.start_soon(Clock(dut.clock, 2000, unit="ps").start())
    for dither in (True, False):
        n_integer, a = 16, 0b0101000001
        await start(dut, n_integer, a, dither)
        seen = await collect(dut, 4096)
        expected = list(mash.ratios(n_integer, a, 4096, dither))
        misses = sum(got != want for got, want in zip(seen, expected))
        dut._log.info("dither %s: %d of %d cycles differ from the model", dither, misses, len(seen))
        assert misses == 0
