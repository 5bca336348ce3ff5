"""Behavioural model against the loop model under cocotb"""

import os
import re
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time
from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import command, recorded  # noqa: E402

PERIOD_PS = 4000
CONTROL, INTEGER, FRACTION, STATUS, RESULT, TAP = 0x00, 0x01, 0x02, 0x07, 0x08, 0x0A
DUTY, DUTY_SETTING_LOW, DUTY_SETTING_HIGH, DUTY_CODES_LOW, DUTY_CODES_HIGH = 0x0B, 0x0C, 0x0D, 0x0E, 0x0F
RUN, FRACTIONAL, DITHER = 1, 2, 4
DUTY_OVERRIDE, DUTY_AT_END = 1, 4
LOCKED_STATE, FAILED_STATE, CLOSE_STATE, DUTY_STATE = 8, 9, 5, 10
MEASURED_CYCLES = 20000
COUNTED_CYCLES = 640
BIAS_CYCLES = 65536
CLOSE_LIMIT = 16384
# Each edge is placed to the femtosecond, so a spacing may be off by one either way
EDGE_TOLERANCE_FS = 2
FREQUENCY_TOLERANCE = 1e-6
SETTINGS = [(rate, mode) for rate, (_, n_integer, _) in command.BINS.items()
            for mode in (("integer", "fractional") if n_integer is not None else ("fractional",))]
# The clocks run from run, so each start costs about 190 us of 3 to 5 GHz edges: every case runs at tt, and the
# other corners take one bin for their own table rows (their band ranges are checked against the records in
# tests/test_model_data.py)
CASES = {"tt": (SETTINGS, ["unpowered_outputs_are_unknown", "bins_lock_at_the_model_time", "refused_ratio_fails_at_once",
                           "above_range_fails_after_close", "below_range_fails_after_close",
                           "duty_step_and_override"]),
         "ss": ([("6.4", "fractional")], ["bins_lock_at_the_model_time"]),
         "ff": ([("6.4", "fractional")], ["bins_lock_at_the_model_time"])}


def say(text):
    print(f"test_behavioural: {text}", flush=True)


def now_fs():
    return int(get_sim_time("fs"))


def data_folder():
    return Path(os.environ.get("BEHAVIOURAL_DATA", recorded.DATA))


def command_lock_ps(corner, rate, mode):
    """The lock time that the command prints for a bin, in ps."""
    timing = recorded.startup_timing(data_folder())
    target = recorded.target(timing, corner, command.target_name(rate, mode))
    line = command.lock_lines(target, corner, 1 / timing["reference_hz"])[0]
    found = re.match(r"lock time: ([0-9.]+) us from the write of run", line)
    assert found, f"the command's lock line reads {line!r}"
    return float(found.group(1)) * 1e6, target


async def start(dut, period_ps=PERIOD_PS):
    """Power, reference and reset, released between reference edges."""
    dut.vdd.value = 1
    dut.vss.value = 0
    dut.reset_n.value = 0
    dut.write_enable.value = 0
    dut.address.value = 0
    dut.write_data.value = 0
    cocotb.start_soon(Clock(dut.reference, period_ps, unit="ps").start())
    await ClockCycles(dut.reference, 3)
    await FallingEdge(dut.reference)
    dut.reset_n.value = 1


async def write(dut, address, value):
    """Write a register on the next rising reference edge, and return that edge's time (fs)."""
    await FallingEdge(dut.reference)
    dut.address.value = address
    dut.write_data.value = value
    dut.write_enable.value = 1
    await RisingEdge(dut.reference)
    moment = now_fs()
    await FallingEdge(dut.reference)
    dut.write_enable.value = 0
    return moment


async def read(dut, address):
    await FallingEdge(dut.reference)
    dut.address.value = address
    await ReadOnly()
    return int(dut.read_data.value)


async def program(dut, n_integer, word, fractional):
    """Write the ratio with run low, then set run; gives the time of the edge that writes run (fs)."""
    await write(dut, CONTROL, DITHER)
    await write(dut, INTEGER, n_integer)
    await write(dut, FRACTION, word or 0)
    return await write(dut, CONTROL, RUN | DITHER | (FRACTIONAL if fractional else 0))


async def wait_rise(signal, limit_ps):
    """Time (fs) of the signal's next rise, or None if it does not come within the limit."""
    edge = RisingEdge(signal)
    found = await First(edge, Timer(limit_ps, "ps"))
    return now_fs() if found is edge else None


def trim_bits(trim):
    return 0x10 | trim if trim > 0 else -trim


@cocotb.test()
async def unpowered_outputs_are_unknown(dut):
    """Without vdd the clocks, status and read port are unknown; with it they are known."""
    await start(dut)
    dut.vdd.value = 0
    await Timer(1, "ns")
    await ReadOnly()
    for name in ("ck0", "ck90", "ck180", "ck270", "locked", "cal_fail", "read_data"):
        assert not getattr(dut, name).value.is_resolvable, f"{name} reads {getattr(dut, name).value} without power"
    await Timer(1, "ns")
    dut.vdd.value = 1
    await Timer(1, "ns")
    await ReadOnly()
    for name in ("ck0", "locked", "cal_fail", "read_data"):
        assert getattr(dut, name).value.is_resolvable, f"{name} reads {getattr(dut, name).value} with power"


@cocotb.test()
async def bins_lock_at_the_model_time(dut):
    """Each bin runs ck0 within 1 ppm of the model's frequency, the phases a quarter period apart, and locks within one
    reference cycle of the command's lock time."""
    corner = os.environ["BEHAVIOURAL_CORNER"]
    await start(dut)
    for rate, mode in CASES[corner][0]:
        n_integer, word, ratio = command.setting(rate, mode)
        expected_hz = ratio * recorded.parameters(corner, data_folder()).reference_hz
        lock_ps, target = command_lock_ps(corner, rate, mode)
        label = f"{corner} {rate} Gb/s {mode}"

        # Time the lock from the write of run
        written = await program(dut, n_integer, word, mode == "fractional")
        rise = await wait_rise(dut.locked, lock_ps + 10 * PERIOD_PS)
        assert rise is not None, f"{label}: locked did not rise within {lock_ps / 1e6:.3f} us and ten cycles"
        lock_time_ps = (rise - written) / 1000
        dut._log.info("%s: locked %.3f us after run, the command gives %.3f us", label, lock_time_ps / 1e6, lock_ps / 1e6)
        assert abs(lock_time_ps - lock_ps) <= PERIOD_PS, f"{label}: {lock_time_ps:.0f} ps, not {lock_ps:.0f} ps"

        # Measure ck0 over many cycles, counted from the mean period of the first few hundred
        await RisingEdge(dut.ck0)
        first = now_fs()
        await ClockCycles(dut.ck0, COUNTED_CYCLES)
        period_fs = (now_fs() - first) / COUNTED_CYCLES
        await Timer(round((MEASURED_CYCLES - COUNTED_CYCLES - 0.5) * period_fs), "fs")
        await RisingEdge(dut.ck0)
        span_fs = now_fs() - first
        cycles = round(span_fs / period_fs)
        assert abs(span_fs / period_fs - cycles) < 0.1, f"{label}: {span_fs} fs is no whole count of {period_fs} fs"
        measured_hz = cycles / (span_fs * 1e-15)
        error = measured_hz / expected_hz - 1
        dut._log.info("%s: ck0 at %.6f GHz, %.3f ppm from the model's %.6f GHz", label, measured_hz / 1e9, error * 1e6,
                      expected_hz / 1e9)
        assert abs(error) < FREQUENCY_TOLERANCE, f"{label}: ck0 {error * 1e6:.3f} ppm off"

        # Space the phases a quarter period apart
        await RisingEdge(dut.ck0)
        zero = now_fs()
        period_fs = 1e15 / expected_hz
        for k, name in enumerate(("ck90", "ck180", "ck270"), 1):
            await RisingEdge(getattr(dut, name))
            spacing = now_fs() - zero
            assert abs(spacing - k * period_fs / 4) <= EDGE_TOLERANCE_FS, \
                f"{label}: {name} rises {spacing} fs after ck0, not {k * period_fs / 4:.0f} fs"

        # Read the status and the result that the record gives
        status = await read(dut, STATUS)
        result = await read(dut, RESULT)
        preset = await read(dut, TAP)
        at_end = target["tap"] in (0, 63)
        assert status & 0xB == 1 | at_end << 3 and (status >> 4) & 0xF == LOCKED_STATE, f"{label}: status {status:016b}"
        assert result == (trim_bits(target["trim"]) << 10) | (target["pump_code"] << 4) | target["band"], \
            f"{label}: result {result:016b}"
        assert preset == target["tap"] | at_end << 6, f"{label}: preset result {preset:08b}"
        codes = [await read(dut, DUTY_CODES_LOW), await read(dut, DUTY_CODES_HIGH), await read(dut, DUTY)]
        assert codes == [0, 0, 0], f"{label}: duty codes and control read {codes}, not code 0 at a 50% duty"

        # Stop on clearing run
        await write(dut, CONTROL, DITHER)
        await ClockCycles(dut.reference, 2)
        await ReadOnly()
        assert int(dut.locked.value) == 0, f"{label}: locked stays high after run is cleared"
        levels = [int(getattr(dut, name).value) for name in ("ck0", "ck90", "ck180", "ck270")]
        assert levels == [0, 0, 0, 0], f"{label}: the phases stop at {levels}, not all low"
        stopped = RisingEdge(dut.ck0)
        assert await First(stopped, Timer(4 * PERIOD_PS, "ps")) is not stopped, f"{label}: ck0 runs after run is cleared"


@cocotb.test()
async def refused_ratio_fails_at_once(dut):
    """N_int 21 in fractional mode raises the range flag and cal_fail two edges after run, with no clock."""
    await start(dut)
    written = await program(dut, 21, 1, True)
    rise = await wait_rise(dut.cal_fail, 4 * PERIOD_PS)
    assert rise is not None, "cal_fail did not rise"
    assert round((rise - written) / 1000 / PERIOD_PS) <= 2, f"cal_fail {(rise - written) / 1e6:.0f} ns after run"
    status = await read(dut, STATUS)
    assert status & 0x6 == 0x6 and (status >> 4) & 0xF == FAILED_STATE, f"status {status:016b}"
    clock = RisingEdge(dut.ck0)
    assert await First(clock, Timer(10 * PERIOD_PS, "ps")) is not clock, "ck0 runs on a refused ratio"


@cocotb.test()
async def duty_step_and_override(dut):
    """The state reads duty through the recorded duty step just before locked, and an override's codes read back."""
    corner = os.environ["BEHAVIOURAL_CORNER"]
    await start(dut)
    rate, mode = "8.0", "integer"
    n_integer, word, _ = command.setting(rate, mode)
    lock_ps, target = command_lock_ps(corner, rate, mode)
    duty_cycles = target["steps"]["duty"]
    assert isinstance(duty_cycles, int) and duty_cycles > 0, f"the record gives a duty step of {duty_cycles!r}"
    await write(dut, DUTY_SETTING_LOW, 0b01100 << 5 | 0b11001)
    await write(dut, DUTY_SETTING_HIGH, 0b10001 << 5 | 0b00011)
    await write(dut, DUTY, DUTY_OVERRIDE)
    written = await program(dut, n_integer, word, False)

    # Read the state half way through the duty step
    await Timer(round(lock_ps - duty_cycles / 2 * PERIOD_PS - (now_fs() - written) / 1000), "ps")
    status = await read(dut, STATUS)
    dut._log.info("duty: status %016b half way through the %d-cycle duty step", status, duty_cycles)
    assert (status >> 4) & 0xF == DUTY_STATE and not status & 1, f"status {status:016b} in the duty step"
    rise = await wait_rise(dut.locked, duty_cycles * PERIOD_PS)
    assert rise is not None and abs((rise - written) / 1000 - lock_ps) <= PERIOD_PS, "locked not at the command's time"
    codes = [await read(dut, DUTY_CODES_LOW), await read(dut, DUTY_CODES_HIGH), await read(dut, DUTY)]
    assert codes == [0b01100 << 5 | 0b11001, 0b10001 << 5 | 0b00011, DUTY_OVERRIDE | DUTY_AT_END], \
        f"duty codes and control read {codes}"


async def fails_out_of_range(dut, above):
    """A frequency beyond what band 0 to band 15 reach fails in close after the close limit.

    The reference is sped up or slowed down until N_int 24 lies 2% above the highest or N_int 9 2% below the lowest.
    """
    corner = os.environ["BEHAVIOURAL_CORNER"]
    lowest, highest = recorded.band_range(recorded.parameters(corner, data_folder()))
    n_integer, period_ps = (24, PERIOD_PS) if above else (9, PERIOD_PS)
    while above and n_integer * 1e12 / period_ps <= highest * 1.02:
        period_ps -= 250
    while not above and n_integer * 1e12 / period_ps >= lowest / 1.02:
        period_ps += 250
    await start(dut, period_ps)

    # Time the failure from the longest recorded start's search and gain
    timing = recorded.startup_timing(data_folder())
    rows = [target for target in timing["corners"][corner]["targets"] if target["locked"]]
    longest = max(rows, key=recorded.run_to_locked)
    expected = (1 + BIAS_CYCLES + longest["steps"]["search"] + longest["steps"]["preset"] + longest["steps"]["gain"]
                + CLOSE_LIMIT + 2)
    written = await program(dut, n_integer, 0, False)
    rise = await wait_rise(dut.cal_fail, (expected + 10) * period_ps)
    assert rise is not None, f"cal_fail did not rise within {expected + 10} cycles"
    cycles = (rise - written) / 1000 / period_ps
    dut._log.info("%s: %.3f GHz asked, bands reach %.3f to %.3f GHz; cal_fail %.1f cycles after run, %d expected",
                  corner, n_integer / period_ps * 1e3, lowest / 1e9, highest / 1e9, cycles, expected)
    assert abs(cycles - expected) <= 1, f"cal_fail after {cycles:.1f} cycles, not {expected}"
    status = await read(dut, STATUS)
    assert (status >> 8) & 0xF == CLOSE_STATE and status & 0x2, f"status {status:016b}"
    clock = RisingEdge(dut.ck0)
    assert await First(clock, Timer(10 * period_ps, "ps")) is not clock, "ck0 runs after cal_fail"


@cocotb.test()
async def above_range_fails_after_close(dut):
    """N_int 24 with the reference 2% above what band 15 reaches ends in cal_fail, failed in close."""
    await fails_out_of_range(dut, True)


@cocotb.test()
async def below_range_fails_after_close(dut):
    """N_int 9 with the reference 2% below what band 0 reaches ends in cal_fail, failed in close."""
    await fails_out_of_range(dut, False)


def run_corner(tmp_path, corner, data=recorded.DATA, include=ROOT / "model"):
    say(f"{corner}: building rtl/regs.sv and model/alcmash_behavioural.sv in Icarus")
    runner = get_runner("icarus")
    build = tmp_path / corner
    runner.build(sources=[ROOT / "rtl" / "regs.sv", ROOT / "model" / "alcmash_behavioural.sv"],
                 includes=[include], hdl_toplevel="alcmash_behavioural", build_dir=build,
                 parameters={"CORNER": f'"{corner}"'}, timescale=("1ps", "1fs"))
    settings, cases = CASES[corner]
    say(f"{corner}: {', '.join(cases)} over {len(settings)} bin settings")
    results = runner.test(hdl_toplevel="alcmash_behavioural", test_module="test_behavioural", test_dir=build,
                          build_dir=build, seed=1, testcase=cases,
                          extra_env={"BEHAVIOURAL_CORNER": corner, "BEHAVIOURAL_DATA": str(data)})
    tests, failed = get_results(results)
    say(f"{corner}: {tests} cocotb tests, {failed} failed")
    assert tests == len(cases) and failed == 0


def test_behavioural_tt(tmp_path):
    run_corner(tmp_path, "tt")


def test_behavioural_ss(tmp_path):
    run_corner(tmp_path, "ss")


def test_behavioural_ff(tmp_path):
    run_corner(tmp_path, "ff")
