"""Pump offset trim under cocotb"""

from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
STEP_PS = 10
STEP_CYCLES = 192 + 64


def signed_trim(bits):
    return bits & 0xF if bits & 0x10 else -(bits & 0xF)


async def sampler(dut, offset_ps, state):
    """bbpd as the detector's sampler gives it: early when the static error e0 - 10 ps * code is negative."""
    while True:
        await FallingEdge(dut.clock)
        if state.get("alternate"):
            state["toggle"] = not state.get("toggle", False)
            dut.bbpd.value = int(state["toggle"])
        else:
            dut.bbpd.value = int(offset_ps - STEP_PS * signed_trim(int(dut.trim.value)) < 0)


async def trim_once(dut, offset_ps, alternate=False):
    await Timer(1, "ns")
    dut.reset_n.value = 0
    dut.start.value = 0
    dut.bbpd.value = 0
    clock = cocotb.start_soon(Clock(dut.clock, 4000, unit="ps").start())
    await ClockCycles(dut.clock, 3)
    await FallingEdge(dut.clock)
    dut.reset_n.value = 1
    source = cocotb.start_soon(sampler(dut, offset_ps, dict(alternate=alternate)))
    await FallingEdge(dut.clock)
    dut.start.value = 1
    await FallingEdge(dut.clock)
    dut.start.value = 0
    result = None
    for cycle in range(40 * STEP_CYCLES):
        await RisingEdge(dut.clock)
        await ReadOnly()
        if int(dut.done.value) or int(dut.fail.value):
            result = ("done" if int(dut.done.value) else "fail", signed_trim(int(dut.trim.value)), cycle)
            break
    source.cancel()
    clock.cancel()
    dut._log.info("static error %+d ps: %s", offset_ps, result)
    return result


@cocotb.test()
async def steps_up_to_the_sign_change(dut):
    """A late divided edge steps the code up until the sign turns, leaving the error within a step."""
    outcome, code, cycle = await trim_once(dut, 37)
    assert outcome == "done" and code == 4 and abs(37 - STEP_PS * code) < STEP_PS


@cocotb.test()
async def steps_down_to_the_sign_change(dut):
    """An early divided edge steps the code down, and the output holds the sign apart from the magnitude."""
    outcome, code, cycle = await trim_once(dut, -52)
    assert outcome == "done" and code == -6
    assert int(dut.trim.value) == 0b00110


@cocotb.test()
async def fails_at_either_end(dut):
    """An offset beyond 15 steps ends in fail at +15 or -15."""
    assert (await trim_once(dut, 200))[:2] == ("fail", 15)
    assert (await trim_once(dut, -200))[:2] == ("fail", -15)


@cocotb.test()
async def balanced_sign_stops_at_once(dut):
    """Half the samples early is balanced: done at code 0 after one average."""
    outcome, code, cycle = await trim_once(dut, 0, alternate=True)
    assert outcome == "done" and code == 0 and cycle < STEP_CYCLES + 8


def test_cp_trim(tmp_path):
    print("test_cp_trim: building rtl/cp_trim.sv in Icarus", flush=True)
    runner = get_runner("icarus")
    sources = [ROOT / "rtl" / "synchroniser.sv", ROOT / "rtl" / "cp_trim.sv"]
    runner.build(sources=sources, hdl_toplevel="cp_trim", build_dir=tmp_path, timescale=("1ps", "1ps"))
    runner.test(hdl_toplevel="cp_trim", test_module="test_logic_trim", test_dir=tmp_path, build_dir=tmp_path, seed=1)
    print("test_cp_trim: done", flush=True)
