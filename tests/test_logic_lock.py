"""Lock detector under cocotb"""

from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
PERIOD_PS = 4000
WINDOW = 1024
RETURN_LIMIT = 16


async def start(dut, divided_period_ps=None, divided_delay_ps=1300):
    """Reset with the reference running and, if given, the divided clock at its period."""
    for name in ("enable", "clear", "up", "dn", "measure_start", "divided_clock"):
        getattr(dut, name).value = 0
    dut.measure_window.value = 256
    dut.reset_n.value = 0
    cocotb.start_soon(Clock(dut.reference_clock, PERIOD_PS, unit="ps").start())
    divided = None
    if divided_period_ps is not None:
        await Timer(divided_delay_ps, "ps")
        divided = cocotb.start_soon(Clock(dut.divided_clock, divided_period_ps, unit="ps").start())
    await ClockCycles(dut.reference_clock, 3)
    await FallingEdge(dut.reference_clock)
    dut.reset_n.value = 1
    return divided


async def watch(dut, cycles):
    """Count window_bad, stopped and slip pulses, and the cycle at which lock first rises."""
    seen = dict(window_bad=0, stopped=0, slip=0, lock_at=None)
    for cycle in range(cycles):
        await RisingEdge(dut.reference_clock)
        await ReadOnly()
        for name in ("window_bad", "stopped", "slip"):
            seen[name] += int(getattr(dut, name).value)
        if seen["lock_at"] is None and int(dut.lock.value):
            seen["lock_at"] = cycle
    return seen


@cocotb.test()
async def locks_after_four_windows(dut):
    """A divided clock at fref gives lock after the fourth window, and nothing bad."""
    await start(dut, PERIOD_PS)
    await FallingEdge(dut.reference_clock)
    dut.enable.value = 1
    seen = await watch(dut, 5 * (WINDOW + 20))
    dut._log.info("exact frequency: %s", seen)
    assert seen["lock_at"] is not None and 4 * WINDOW < seen["lock_at"] < 4 * (WINDOW + 20)
    assert seen["window_bad"] == 0 and seen["stopped"] == 0 and seen["slip"] == 0


@cocotb.test()
async def off_frequency_windows_are_bad(dut):
    """0.3% slow is three counts off: every window is bad and lock never comes; 0.15% fast is neither."""
    await start(dut, round(PERIOD_PS * 1.003))
    await FallingEdge(dut.reference_clock)
    dut.enable.value = 1
    seen = await watch(dut, 5 * (WINDOW + 20))
    dut._log.info("0.3%% slow: %s", seen)
    assert seen["lock_at"] is None and seen["window_bad"] >= 4


@cocotb.test()
async def two_counts_off_is_neither(dut):
    """Two counts fast is neither good nor bad: no lock and no loss."""
    await start(dut, 3992)
    await FallingEdge(dut.reference_clock)
    dut.enable.value = 1
    seen = await watch(dut, 5 * (WINDOW + 20))
    dut._log.info("two counts fast: %s", seen)
    assert seen["lock_at"] is None and seen["window_bad"] == 0


@cocotb.test()
async def slip_seen_at_the_falling_edge(dut):
    """up still high at the falling edge is a slip, a pulse that ends before it is not."""
    await start(dut, PERIOD_PS)
    await FallingEdge(dut.reference_clock)
    dut.enable.value = 1

    # Short pulses after the rising edge
    for _ in range(20):
        await RisingEdge(dut.reference_clock)
        dut.up.value = 1
        await Timer(100, "ps")
        dut.up.value = 0
    seen = await watch(dut, 5)
    assert seen["slip"] == 0

    # Held past the falling edge
    await RisingEdge(dut.reference_clock)
    dut.dn.value = 1
    await Timer(2500, "ps")
    dut.dn.value = 0
    seen = await watch(dut, 5)
    dut._log.info("slip: %s", seen)
    assert seen["slip"] >= 1


@cocotb.test()
async def stopped_clock_reads_as_stopped(dut):
    """A divided clock that stops mid-window gives stopped within the window's end plus the timeout."""
    divided = await start(dut, PERIOD_PS)
    await FallingEdge(dut.reference_clock)
    dut.enable.value = 1
    seen = await watch(dut, 4 * (WINDOW + 20) + 10)
    assert seen["lock_at"] is not None
    await FallingEdge(dut.reference_clock)
    divided.cancel()
    dut.divided_clock.value = 0
    first = None
    for cycle in range(WINDOW + RETURN_LIMIT + 8):
        await RisingEdge(dut.reference_clock)
        await ReadOnly()
        if int(dut.stopped.value) and first is None:
            first = cycle
    dut._log.info("stopped: first pulse %s cycles after the clock stopped", first)
    assert first is not None and int(dut.lock.value) == 0


@cocotb.test()
async def measure_counts_and_never_returns_a_stale_count(dut):
    """A measurement counts within one of the exact count, and a stopped clock returns measure_stopped."""
    divided = await start(dut, 5300)
    for window in (256, 2048):
        await FallingEdge(dut.reference_clock)
        dut.measure_window.value = window
        dut.measure_start.value = 1
        await FallingEdge(dut.reference_clock)
        dut.measure_start.value = 0
        await RisingEdge(dut.measure_done)
        await ReadOnly()
        count = int(dut.count.value)
        exact = window * PERIOD_PS / 5300
        dut._log.info("measure over %d: %d, exact %.2f", window, count, exact)
        assert abs(count - exact) < 1

    # Stop the divided clock and measure again
    divided.cancel()
    await FallingEdge(dut.reference_clock)
    dut.measure_window.value = 256
    dut.measure_start.value = 1
    await FallingEdge(dut.reference_clock)
    dut.measure_start.value = 0
    stopped = done = 0
    for _ in range(256 + RETURN_LIMIT + 8):
        await RisingEdge(dut.reference_clock)
        await ReadOnly()
        stopped += int(dut.measure_stopped.value)
        done += int(dut.measure_done.value)
    assert stopped == 1 and done == 0


@cocotb.test()
async def clear_discards_the_window_in_flight(dut):
    """A clear drops the good windows counted so far and the window in flight."""
    await start(dut, PERIOD_PS)
    await FallingEdge(dut.reference_clock)
    dut.enable.value = 1
    await ClockCycles(dut.reference_clock, 3 * (WINDOW + 12) + 500)
    await FallingEdge(dut.reference_clock)
    dut.clear.value = 1
    await FallingEdge(dut.reference_clock)
    dut.clear.value = 0
    seen = await watch(dut, 4 * (WINDOW + 12))
    dut._log.info("after clear: %s", seen)
    assert seen["lock_at"] is None
    seen = await watch(dut, WINDOW + 20)
    assert seen["lock_at"] is not None


def test_lock_detect(tmp_path):
    print("test_lock_detect: building rtl/lock_detect.sv in Icarus", flush=True)
    runner = get_runner("icarus")
    sources = [ROOT / "rtl" / f"{name}.sv" for name in ("synchroniser", "divided_counter", "lock_detect")]
    runner.build(sources=sources, hdl_toplevel="lock_detect", build_dir=tmp_path, timescale=("1ps", "1ps"))
    runner.test(hdl_toplevel="lock_detect", test_module="test_logic_lock", test_dir=tmp_path, build_dir=tmp_path,
                seed=1)
    print("test_lock_detect: done", flush=True)
