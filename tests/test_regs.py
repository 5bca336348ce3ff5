"""Register block under cocotb"""

from fractions import Fraction
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, Timer
from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = Fraction(250_000_000)
CONTROL, INTEGER, FRACTION, BAND, PUMP, TRIM, GAIN, STATUS, RESULT, PRESET, TAP = range(11)
DUTY, DUTY_SETTING_LOW, DUTY_SETTING_HIGH, DUTY_CODES_LOW, DUTY_CODES_HIGH = range(11, 16)
TABLE = 0x10
RUN, FRACTIONAL, DITHER, PRESET_OVERRIDE = 1, 2, 4, 0x80

# Speed bins: output, mode, N_int, A, and the error that the frequency plan gives
BINS = (
    (3_200_000_000, True, 12, 819, Fraction(48828125, 1000)),
    (3_600_000_000, True, 14, 409, Fraction(146484375, 1000)),
    (4_000_000_000, False, 16, 0, Fraction(0)),
    (4_000_000_000, True, 16, 1, Fraction(244140625, 1000)),
    (4_600_000_000, True, 18, 409, Fraction(146484375, 1000)),
    (4_800_000_000, True, 19, 205, Fraction(48828125, 1000)),
)


def register_frequency(n_integer, fraction_register, control):
    """Output frequency that the registers program, exactly."""
    ratio = Fraction(n_integer)
    if control & FRACTIONAL:
        ratio += Fraction(fraction_register & 0x3FF, 1024)
    return REFERENCE_HZ * ratio


async def start(dut):
    dut.reset_n.value = 0
    dut.write_enable.value = 0
    dut.address.value = 0
    dut.write_data.value = 0
    for name in ("locked", "cal_fail", "state", "restarts", "fail_state", "band", "pump_code", "trim", "table_band",
                 "kept_tap", "tap_at_end", "duty_codes", "duty_at_end"):
        getattr(dut, name).value = 0
    cocotb.start_soon(Clock(dut.clock, 4000, unit="ps").start())
    await Timer(10, "ns")
    await FallingEdge(dut.clock)
    dut.reset_n.value = 1


async def write(dut, address, value):
    await FallingEdge(dut.clock)
    dut.address.value = address
    dut.write_data.value = value
    dut.write_enable.value = 1
    await FallingEdge(dut.clock)
    dut.write_enable.value = 0


async def read(dut, address):
    await FallingEdge(dut.clock)
    dut.address.value = address
    await ReadOnly()
    return int(dut.read_data.value)


@cocotb.test()
async def reset_values(dut):
    """Integer mode at N_int 16, A reading 1, gain target 125, preset override off at tap 32, pump table at 32."""
    await start(dut)
    assert await read(dut, CONTROL) == DITHER
    assert await read(dut, INTEGER) == 16
    assert await read(dut, FRACTION) == 1
    assert await read(dut, GAIN) == 125
    assert await read(dut, PRESET) == 32
    assert await read(dut, TAP) == 0
    assert int(dut.preset_override.value) == 0 and int(dut.tap_setting.value) == 32
    for band in range(16):
        assert await read(dut, TABLE + band) == 32
    assert int(dut.ratio_error.value) == 0


@cocotb.test()
async def speed_bins(dut):
    """Each bin's registers give its frequency within fref/1024, with the plan's error, and no range flag."""
    await start(dut)
    for target, fractional, n_integer, word, plan_error in BINS:
        await write(dut, CONTROL, RUN | DITHER | (FRACTIONAL if fractional else 0))
        await write(dut, INTEGER, n_integer)
        await write(dut, FRACTION, word)
        control = await read(dut, CONTROL)
        frequency = register_frequency(await read(dut, INTEGER), await read(dut, FRACTION), control)
        error = abs(frequency - target)
        dut._log.info("bin %.1f GHz: %s mode, N_int %d, A %d, %.6f GHz, %.1f Hz off", target / 1e9,
                      "fractional" if fractional else "integer", n_integer, word, float(frequency) / 1e9, float(error))
        assert error <= REFERENCE_HZ / 1024, f"{float(error)} Hz is more than fref/1024"
        assert error == plan_error, f"{float(error)} Hz, the plan gives {float(plan_error)} Hz"
        assert int(dut.ratio_error.value) == 0
        assert (await read(dut, STATUS)) & 4 == 0


@cocotb.test()
async def fraction_holds_its_lowest_bit(dut):
    """An even A written reads back odd, since A[0] is held high."""
    await start(dut)
    await write(dut, FRACTION, 0b0101000000)
    assert await read(dut, FRACTION) == 0b0101000001
    await write(dut, FRACTION, 0xFFFF)
    assert await read(dut, FRACTION) == 0x3FF


@cocotb.test()
async def ratio_out_of_range(dut):
    """The flag rises where N_int + swing leaves 9..24 in fractional mode, and N_int does in integer mode."""
    await start(dut)
    cases = [(True, n, not 12 <= n <= 20) for n in (0, 11, 12, 16, 20, 21, 31)]
    cases += [(False, n, not 9 <= n <= 24) for n in (0, 8, 9, 16, 24, 25, 31)]
    for fractional, n_integer, flagged in cases:
        await write(dut, CONTROL, RUN | (FRACTIONAL if fractional else 0))
        await write(dut, INTEGER, n_integer)
        status = await read(dut, STATUS)
        dut._log.info("%s N_int %d: flag %d", "fractional" if fractional else "integer", n_integer, (status >> 2) & 1)
        assert int(dut.ratio_error.value) == flagged
        assert (status >> 2) & 1 == flagged


@cocotb.test()
async def status_and_results(dut):
    """Status and result fields land where the register map puts them."""
    await start(dut)
    await FallingEdge(dut.clock)
    dut.locked.value = 1
    dut.cal_fail.value = 0
    dut.state.value = 7
    dut.restarts.value = 3
    dut.fail_state.value = 5
    dut.band.value = 11
    dut.pump_code.value = 21
    dut.trim.value = 0b10011
    dut.kept_tap.value = 45
    dut.tap_at_end.value = 0
    assert await read(dut, STATUS) == (3 << 12) | (5 << 8) | (7 << 4) | 1
    assert await read(dut, RESULT) == (0b10011 << 10) | (21 << 4) | 11
    assert await read(dut, TAP) == 45
    await FallingEdge(dut.clock)
    dut.kept_tap.value = 63
    dut.tap_at_end.value = 1
    assert await read(dut, STATUS) == (3 << 12) | (5 << 8) | (7 << 4) | 8 | 1
    assert await read(dut, TAP) == 0x40 | 63
    await write(dut, TABLE + 11, 45)
    await FallingEdge(dut.clock)
    dut.table_band.value = 11
    await ReadOnly()
    assert int(dut.table_code.value) == 45


@cocotb.test()
async def preset_override_outside_the_ladder(dut):
    """A preset override reads back as written, and one above 63 with the override on is flagged."""
    await start(dut)
    cases = [(0, False, False), (63, True, False), (64, False, False), (64, True, True), (127, True, True),
             (0xFF, True, True), (0x1A0, True, False)]
    for value, enabled, flagged in cases:
        await write(dut, CONTROL, DITHER | (PRESET_OVERRIDE if enabled else 0))
        await write(dut, PRESET, value)
        setting = await read(dut, PRESET)
        result = await read(dut, TAP)
        dut._log.info("preset %d, override %s: reads %d, flag %d", value, enabled, setting, (result >> 7) & 1)
        assert setting == value & 0x7F
        assert int(dut.preset_override.value) == enabled
        assert int(dut.tap_setting.value) == value & 0x3F
        assert int(dut.preset_error.value) == flagged and (result >> 7) & 1 == flagged
        assert (await read(dut, CONTROL)) & PRESET_OVERRIDE == (PRESET_OVERRIDE if enabled else 0)


@cocotb.test()
async def duty_registers(dut):
    """The duty control, the two setting registers and the two code registers, at reset and after writes."""
    await start(dut)
    for address in (DUTY, DUTY_SETTING_LOW, DUTY_SETTING_HIGH, DUTY_CODES_LOW, DUTY_CODES_HIGH):
        assert await read(dut, address) == 0, f"register {address:#04x} is not 0 after reset"
    assert int(dut.duty_override.value) == 0 and int(dut.duty_tracking.value) == 0

    # Write the override, the tracking bit and four codes, with reserved bits set
    await write(dut, DUTY, 0xFFF9)
    assert await read(dut, DUTY) == 1 and int(dut.duty_override.value) == 1 and int(dut.duty_tracking.value) == 0
    await write(dut, DUTY, 2)
    assert await read(dut, DUTY) == 2 and int(dut.duty_override.value) == 0 and int(dut.duty_tracking.value) == 1
    codes = [0b11001, 0b01100, 0b00011, 0b10001]
    await write(dut, DUTY_SETTING_LOW, 0xFC00 | codes[1] << 5 | codes[0])
    await write(dut, DUTY_SETTING_HIGH, codes[3] << 5 | codes[2])
    assert await read(dut, DUTY_SETTING_LOW) == codes[1] << 5 | codes[0]
    assert await read(dut, DUTY_SETTING_HIGH) == codes[3] << 5 | codes[2]
    assert int(dut.duty_setting.value) == codes[3] << 15 | codes[2] << 10 | codes[1] << 5 | codes[0]

    # Read the codes in use and the at-end bit
    await FallingEdge(dut.clock)
    dut.duty_codes.value = codes[0] << 15 | codes[1] << 10 | codes[2] << 5 | codes[3]
    dut.duty_at_end.value = 1
    assert await read(dut, DUTY_CODES_LOW) == codes[2] << 5 | codes[3]
    assert await read(dut, DUTY_CODES_HIGH) == codes[0] << 5 | codes[1]
    assert await read(dut, DUTY) == 4 | 2
    await write(dut, DUTY_CODES_LOW, 0x3FF)
    assert await read(dut, DUTY_CODES_LOW) == codes[2] << 5 | codes[3], "a write to the codes changed them"
    assert await read(dut, STATUS) & 0xF == 0, "the duty's end moved a status bit"


def test_regs(tmp_path):
    print("test_regs: building rtl/regs.sv in Icarus", flush=True)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "regs.sv"], hdl_toplevel="regs", build_dir=tmp_path, timescale=("1ps", "1ps"))
    runner.test(hdl_toplevel="regs", test_module="test_regs", test_dir=tmp_path, build_dir=tmp_path, seed=1)
    print("test_regs: done", flush=True)
