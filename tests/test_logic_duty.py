"""Duty trim under cocotb"""

from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb_tools.runner import get_runner

from logic_bench import DutySenses, duty_bits, duty_value
from model import calibration

ROOT = Path(__file__).resolve().parent.parent
PERIOD_PS = 4000
# Five comparisons a phase, each 64 cycles of settling, two synchroniser cycles and 32 samples
SEARCH_CYCLES = 4 * 5 * (64 + 2 + 32)
WINDOW = 128
CEILING_WINDOWS = 64


def codes_of(dut):
    value = int(dut.codes.value)
    return [duty_value(value >> 5 * phase & 0x1F) for phase in range(4)]


class Senses:
    """The senses' signs driven at each falling edge from the codes seen at the rising edge before."""

    def __init__(self, dut, senses, alternate=()):
        self.dut = dut
        self.senses = senses
        self.alternate = set(alternate)
        self.cycle = 0
        self.history = []
        self.window_every = None
        cocotb.start_soon(self.drive())

    async def drive(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clock)
            await ReadOnly()
            codes = codes_of(dut)
            signs = self.senses.step(codes, bool(int(dut.enable.value)))
            for phase in self.alternate:
                signs[phase] = self.cycle % 2 == 0
            self.history.append((self.cycle, codes, int(dut.done.value)))
            self.cycle += 1
            await FallingEdge(dut.clock)
            dut.duty_sign.value = sum(int(sign) << phase for phase, sign in enumerate(signs))
            dut.window_end.value = int(self.window_every is not None and self.cycle % self.window_every == 0)


async def start(dut):
    for name in ("start", "searching", "load", "tracking", "window_end", "duty_sign", "setting"):
        getattr(dut, name).value = 0
    dut.reset_n.value = 0
    cocotb.start_soon(Clock(dut.clock, PERIOD_PS, unit="ps").start())
    await Timer(3 * PERIOD_PS, "ps")
    await FallingEdge(dut.clock)
    dut.reset_n.value = 1


async def search(dut, bench, limit=SEARCH_CYCLES + 64):
    """Start a search and wait for done; returns the cycles from the start to done."""
    await FallingEdge(dut.clock)
    dut.start.value = 1
    dut.searching.value = 1
    await FallingEdge(dut.clock)
    dut.start.value = 0
    begun = bench.cycle
    for _ in range(limit):
        await RisingEdge(dut.clock)
        await ReadOnly()
        if int(dut.done.value):
            await FallingEdge(dut.clock)
            dut.searching.value = 0
            return bench.cycle - begun
    raise AssertionError(f"no done within {limit} cycles")


@cocotb.test()
async def search_keeps_what_duty_search_keeps(dut):
    """Four phases, one beyond each end, give the codes of model.calibration.duty_search in about 1960 cycles."""
    await start(dut)
    senses = DutySenses([51.3, 48.3, 54.0, 46.0], [0.2, 0.2, 0.2, 0.2], offset=[0.04, -0.03, 0.0, 0.0])
    bench = Senses(dut, senses)
    cycles = await search(dut, bench)
    expected = senses.expected()
    dut._log.info("search: %d cycles, codes %s, duty_search %s", cycles, codes_of(dut), expected)
    assert codes_of(dut) == [code for code, _ in expected]
    assert [at_end for _, at_end in expected] == [False, False, True, True]
    assert int(dut.at_end.value) == 1
    assert SEARCH_CYCLES <= cycles <= SEARCH_CYCLES + 4

    # Try the codes that duty_search asks, from code 0, each held for its wait and samples
    for phase in range(4):
        asked = []

        def sign_at(code, phase=phase):
            asked.append(code)
            return senses.sign_at(phase)(code)

        final, _ = calibration.duty_search(sign_at)
        runs = []
        for _, codes, _ in bench.history:
            if not runs or runs[-1][0] != codes[phase]:
                runs.append([codes[phase], 0])
            runs[-1][1] += 1
        dut._log.info("search: phase %d held %s, duty_search asks %s", phase, runs, asked)
        expected_runs = [code for k, code in enumerate(asked + [final]) if k == 0 or code != (asked + [final])[k - 1]]
        assert [code for code, _ in runs] == expected_runs
        assert all(length >= 64 + 2 + 32 for _, length in runs[1:-1])
    await FallingEdge(dut.clock)
    await ReadOnly()
    assert int(dut.enable.value) == 0


@cocotb.test()
async def ties_count_high(dut):
    """A sign high on alternate cycles gives 16 of 32 samples, a tie, which counts as high: every trial is high."""
    await start(dut)
    senses = DutySenses([49.5, 50.5, 50.0, 50.0], [0.2, 0.2, 0.2, 0.2])
    bench = Senses(dut, senses, alternate=(0,))
    await search(dut, bench)
    codes = codes_of(dut)
    dut._log.info("ties: codes %s", codes)
    assert codes[0] == -15 and codes[1] == -3


@cocotb.test()
async def load_and_abort(dut):
    """A load takes the setting with the senses off, and a search stops when the step is left."""
    await start(dut)
    bench = Senses(dut, DutySenses([50.0] * 4, [0.2] * 4))
    setting = [-7, 12, 3, -15]
    await FallingEdge(dut.clock)
    dut.setting.value = sum(duty_bits(code) << 5 * phase for phase, code in enumerate(setting))
    dut.load.value = 1
    await FallingEdge(dut.clock)
    dut.load.value = 0
    await ReadOnly()
    assert codes_of(dut) == setting and int(dut.enable.value) == 0 and int(dut.at_end.value) == 1

    # Leave the step part way through a search
    await FallingEdge(dut.clock)
    dut.start.value = 1
    dut.searching.value = 1
    await FallingEdge(dut.clock)
    dut.start.value = 0
    for _ in range(300):
        await FallingEdge(dut.clock)
    dut.searching.value = 0
    for _ in range(3):
        await FallingEdge(dut.clock)
    await ReadOnly()
    assert int(dut.enable.value) == 0
    held = codes_of(dut)
    for _ in range(200):
        await RisingEdge(dut.clock)
        await ReadOnly()
        assert int(dut.done.value) == 0 and codes_of(dut) == held


async def windows(dut, count):
    for _ in range(count * WINDOW):
        await FallingEdge(dut.clock)


@cocotb.test()
async def tracking_holds_still_and_follows(dut):
    """Tracking: a still duty leaves the codes alone for 60 windows; a rising duty is followed down at once, a
    falling one up once the code above has not read high for 64 windows, when a still phase also visits the code
    above for two windows; never past +15."""
    await start(dut)
    senses = DutySenses([50.9, 49.1, 50.1, 46.0], [0.2, 0.2, 0.2, 0.2])
    bench = Senses(dut, senses)
    await search(dut, bench)
    kept = codes_of(dut)
    dut._log.info("tracking: kept %s", kept)
    assert kept == [code for code, _ in senses.expected()] and kept[3] == 15
    bench.window_every = WINDOW
    await FallingEdge(dut.clock)
    dut.tracking.value = 1

    # Hold still for 60 windows
    await windows(dut, 60)
    assert int(dut.enable.value) == 1
    moved = {tuple(codes) for _, codes, _ in bench.history[-60 * WINDOW:]}
    dut._log.info("tracking: codes seen at a still duty %s", moved)
    assert moved == {tuple(kept)}

    # Raise ck0's duty by 0.45% and lower ck90's by 0.45%
    senses.d0[0] += 0.45
    senses.d0[1] -= 0.45
    changed = bench.cycle
    await windows(dut, 4)
    codes = codes_of(dut)
    dut._log.info("tracking: after 4 windows %s", codes)
    assert codes[0] == calibration_code(senses, 0) == kept[0] - 2 and codes[1] == kept[1] and codes[3] == 15
    await windows(dut, 20)
    codes = codes_of(dut)
    dut._log.info("tracking: after 24 windows %s", codes)
    assert codes == [calibration_code(senses, phase) for phase in range(4)] and codes[1] == kept[1] + 2
    visited = sorted({codes[2] for cycle, codes, _ in bench.history if cycle > changed})
    dut._log.info("tracking: ck180 visited %s at a still duty", visited)
    assert visited == [kept[2], kept[2] + 1]

    # Stop at once when tracking is turned off
    dut.tracking.value = 0
    await windows(dut, 4)
    assert int(dut.enable.value) == 0


def calibration_code(senses, phase):
    return senses.expected()[phase][0]


def test_dcc_trim(tmp_path):
    print("test_dcc_trim: building rtl/dcc_trim.sv in Icarus", flush=True)
    runner = get_runner("icarus")
    sources = [ROOT / "rtl" / "synchroniser.sv", ROOT / "rtl" / "dcc_trim.sv"]
    runner.build(sources=sources, hdl_toplevel="dcc_trim", build_dir=tmp_path, timescale=("1ps", "1ps"))
    runner.test(hdl_toplevel="dcc_trim", test_module="test_logic_duty", test_dir=tmp_path, build_dir=tmp_path, seed=1)
    print("test_dcc_trim: done", flush=True)
