"""Sequencer's duty step under cocotb"""

from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
PERIOD_PS = 4000
BIAS_CYCLES = 8
DUTY_LIMIT = 64
SEARCH, RETURN, LOCKED, FAILED, DUTY = 2, 7, 8, 9, 10
INPUTS = ("run", "ratio_error", "preset_error", "use_table", "band_override", "preset_override", "pump_override",
          "trim_override", "duty_override", "pump_setting", "table_code", "search_done", "search_fail",
          "measured_code", "trim_done", "trim_fail", "duty_done", "lock", "window_bad", "stopped", "slip")


async def start(dut, duty_override=False):
    """Every search overridden and lock held high, so the sequencer runs straight to the duty step."""
    for name in INPUTS:
        getattr(dut, name).value = 0
    for name in ("band_override", "preset_override", "pump_override", "trim_override", "lock"):
        getattr(dut, name).value = 1
    dut.duty_override.value = int(duty_override)
    dut.reset_n.value = 0
    cocotb.start_soon(Clock(dut.clock, PERIOD_PS, unit="ps").start())
    await Timer(3 * PERIOD_PS, "ps")
    await FallingEdge(dut.clock)
    dut.reset_n.value = 1
    dut.run.value = 1


async def follow(dut, cycles, until):
    """States seen at each edge, and the duty step's pulses, until until(dut) holds or the cycles run out."""
    seen, starts, loads = [], 0, 0
    for _ in range(cycles):
        await RisingEdge(dut.clock)
        await ReadOnly()
        state = int(dut.state.value)
        if not seen or seen[-1] != state:
            seen.append(state)
        starts += int(dut.duty_start.value)
        loads += int(dut.duty_load.value)
        if until(dut):
            break
    return seen, starts, loads


async def enter_duty(dut):
    seen, starts, loads = await follow(dut, 200, lambda d: int(d.state.value) == DUTY)
    assert seen[-1] == DUTY and RETURN in seen, f"states {seen}"
    return starts, loads


@cocotb.test()
async def duty_step_follows_the_return(dut):
    """The return hands over to the duty step, which starts the search once, runs at the programmed ratio with
    lock detection on, and goes to locked on done."""
    await start(dut)
    first_starts, first_loads = await enter_duty(dut)
    seen, starts, loads = await follow(dut, 40, lambda d: False)
    starts, loads = starts + first_starts, loads + first_loads
    assert seen == [DUTY] and starts == 1 and loads == 0, f"states {seen}, {starts} starts, {loads} loads"
    assert int(dut.duty_searching.value) == 1 and int(dut.lock_enable.value) == 1
    assert int(dut.fraction_on.value) == 1 and int(dut.at_closing_ratio.value) == 0 and int(dut.locked.value) == 0
    await FallingEdge(dut.clock)
    dut.duty_done.value = 1
    await FallingEdge(dut.clock)
    dut.duty_done.value = 0
    seen, _, _ = await follow(dut, 4, lambda d: False)
    assert seen[-1] == LOCKED and int(dut.locked.value) == 1 and int(dut.duty_searching.value) == 0


@cocotb.test()
async def duty_step_times_out_to_cal_fail(dut):
    """A duty step that never ends fails at its limit, with the duty step as the failed state."""
    await start(dut)
    await enter_duty(dut)
    cycles = 0
    while int(dut.state.value) != FAILED and cycles < DUTY_LIMIT + 8:
        await RisingEdge(dut.clock)
        await ReadOnly()
        cycles += 1
    dut._log.info("timeout: failed %d cycles after entering the duty step, limit %d", cycles, DUTY_LIMIT)
    assert DUTY_LIMIT <= cycles <= DUTY_LIMIT + 1, f"failed after {cycles} cycles"
    await RisingEdge(dut.clock)
    await ReadOnly()
    assert int(dut.fail_state.value) == DUTY and int(dut.cal_fail.value) == 1 and int(dut.locked.value) == 0


@cocotb.test()
async def duty_override_skips_the_search(dut):
    """With the override the duty step loads the codes once and goes to locked the next cycle."""
    await start(dut, duty_override=True)
    starts, loads = await enter_duty(dut)
    seen, more_starts, more_loads = await follow(dut, 4, lambda d: False)
    assert seen[-1] == LOCKED and starts + more_starts == 0 and loads + more_loads == 1, \
        f"states {seen}, {starts + more_starts} starts, {loads + more_loads} loads"


@cocotb.test()
async def loss_in_the_duty_step_searches_again(dut):
    """A bad lock window in the duty step sends the sequencer back to the band search and counts a restart."""
    await start(dut)
    await enter_duty(dut)
    await FallingEdge(dut.clock)
    dut.window_bad.value = 1
    await FallingEdge(dut.clock)
    dut.window_bad.value = 0
    await ReadOnly()
    assert int(dut.state.value) == SEARCH and int(dut.restarts.value) == 1 and int(dut.cal_fail.value) == 0


def test_sequencer_duty_step(tmp_path):
    print("test_sequencer_duty_step: building rtl/sequencer.sv in Icarus with an 8-cycle bias wait", flush=True)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "sequencer.sv"], hdl_toplevel="sequencer", build_dir=tmp_path,
                 timescale=("1ps", "1ps"), parameters={"BIAS_CYCLES": BIAS_CYCLES, "DUTY_LIMIT": DUTY_LIMIT})
    runner.test(hdl_toplevel="sequencer", test_module="test_logic_sequencer", test_dir=tmp_path, build_dir=tmp_path,
                seed=1)
    print("test_sequencer_duty_step: done", flush=True)
