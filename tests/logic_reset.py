"""Logic reset test"""

import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, ReadOnly, Timer

RESULTS_FILE = Path(os.environ.get("LOGIC_RESULTS", "logic_results.jsonl"))
OUTPUTS = ("read_data", "band", "icp", "trim", "bias_enable", "detector_enable", "pcode", "preset", "ratio", "duty0",
           "duty90", "duty180", "duty270", "dcc_enable", "locked", "cal_fail")


def unknown_bits(dut):
    """Output bits that are X or Z, as (port, bit) pairs."""
    found = set()
    for name in OUTPUTS:
        text = str(getattr(dut, name).value)
        found |= {(name, len(text) - 1 - k) for k, character in enumerate(text) if character not in "01"}
    return found


def record(case, passed, text):
    with RESULTS_FILE.open("a") as results:
        results.write(json.dumps(dict(case=case, passed=passed, text=text)) + "\n")


@cocotb.test()
async def reset_leaves_no_unknown_output(dut):
    """Every output is 0 or 1 in reset with the clocks stopped, and after reset with them running."""
    for name in ("reference_clock", "divided_clock", "up", "dn", "bbpd", "write_enable"):
        getattr(dut, name).value = 0
    dut.address.value = 0
    dut.write_data.value = 0
    dut.duty_sign.value = 0
    dut.reset_n.value = 0
    await Timer(10, "ns")
    await ReadOnly()
    unknown = unknown_bits(dut)
    dut._log.info("reset: unknown in reset %s", sorted(unknown) or "none")

    # Run both clocks out of reset and read every address
    await Timer(1, "ns")
    dut.reset_n.value = 1
    cocotb.start_soon(Clock(dut.reference_clock, 4000, unit="ps").start())
    cocotb.start_soon(Clock(dut.divided_clock, 3900, unit="ps").start())
    await ClockCycles(dut.reference_clock, 8)
    after = set()
    for address in range(32):
        dut.address.value = address
        await Timer(100, "ps")
        await ReadOnly()
        after |= unknown_bits(dut)
        await Timer(100, "ps")
    dut._log.info("reset: unknown after reset %s", sorted(after) or "none")

    # Count each output bit once
    count = len(unknown | after)
    record("reset", count == 0, f"{count} output bits unknown in or after reset")
    with RESULTS_FILE.open("a") as results:
        results.write(json.dumps(dict(case="reset", figure="unknown_outputs", value=count)) + "\n")
