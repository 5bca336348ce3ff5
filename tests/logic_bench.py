"""Logic bench around the loop model"""

import heapq
import json
import math
import os
import random
import time
from collections import deque
from fractions import Fraction
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model import calibration, loop

ROOT = Path(__file__).resolve().parent.parent
CASE_FILE = Path(os.environ.get("LOGIC_CASE", ROOT / "tests" / "cases" / "loop_typical.json"))
RESULTS_FILE = Path(os.environ.get("LOGIC_RESULTS", "logic_results.jsonl"))

REFERENCE_HZ = 250e6
PERIOD_PS = 4000
HALF_PS = PERIOD_PS // 2
DIVIDED_HIGH_PS = 500

# Registers
CONTROL, INTEGER, FRACTION, BAND, PUMP, TRIM, GAIN, STATUS, RESULT = range(9)
TABLE = 0x10
RUN, FRACTIONAL, DITHER, USE_TABLE, BAND_OVERRIDE, PUMP_OVERRIDE, TRIM_OVERRIDE = (1 << k for k in range(7))
STATES = ("idle", "settle", "search", "gain", "close", "trim", "return", "locked", "failed")
SEARCH, GAIN_STATE, CLOSE, TRIM_STATE, RETURN, LOCKED, FAILED = 2, 3, 4, 5, 6, 7, 8

# Sequencer limits in reference cycles, as rtl/sequencer.sv sets them
BIAS_CYCLES = 65536
LIMITS = {SEARCH: 4096, GAIN_STATE: 8192, CLOSE: 16384, TRIM_STATE: 8192, RETURN: 16384}
LOCK_WINDOW = 1024
RETURN_TIMEOUT = 16
HANDSHAKE = 8
FREQUENCY_PPM = 10
SWEEP_SEED = 5


def psel_value(psel1, psel0):
    """The model's psel from the two select bits as the bias block decodes them: 00 and 11 middle, 01 high, 10 low."""
    try:
        return {(0, 1): 1, (1, 1): 0, (1, 0): -1, (0, 0): 0}[(psel1, psel0)]
    except KeyError:
        raise ValueError(f"psel bits {psel1}, {psel0} are not bits") from None


def trim_value(bits):
    """Signed trim code from sign (bit 4, high bleeds into vcp) and magnitude."""
    if not 0 <= bits < 32:
        raise ValueError(f"trim bits {bits} are not five bits")
    magnitude = bits & 0xF
    return magnitude if bits & 0x10 else -magnitude


def plan(target_hz, integer=None):
    """N_int, A and mode for a target: integer mode where the target is a whole multiple of fref."""
    ratio = Fraction(target_hz) / Fraction(REFERENCE_HZ)
    if ratio.denominator == 1 and integer is not False:
        return int(ratio), 0, False
    n_integer = math.floor(ratio)
    steps = (ratio - n_integer) * 1024
    word = 2 * math.floor((steps - 1) / 2 + Fraction(1, 2)) + 1
    word = min(max(word, 1), 1023)
    return n_integer, word, True


def programmed_hz(n_integer, word, fractional):
    return Fraction(REFERENCE_HZ) * (n_integer + (Fraction(word, 1024) if fractional else 0))


class Checks:
    """Named checks of one case, written to the results file as they pass or fail."""

    def __init__(self, dut, case):
        self.dut = dut
        self.case = case

    def check(self, passed, text):
        passed = bool(passed)
        self.dut._log.info("%s: %s %s", self.case, "pass" if passed else "FAIL", text)
        with RESULTS_FILE.open("a") as results:
            results.write(json.dumps(dict(case=self.case, passed=passed, text=text)) + "\n")
        return passed

    def figure(self, name, value):
        with RESULTS_FILE.open("a") as results:
            results.write(json.dumps(dict(case=self.case, figure=name, value=value)) + "\n")


def load_case():
    return loop.load_parameters(CASE_FILE)


class Loop:
    """The logic and the model stepped edge by edge, the logic's outputs copied into the model's controls."""

    def __init__(self, dut, parameters, case):
        self.dut = dut
        self.parameters = parameters
        self.case = case
        self.model = loop.EdgeModel(parameters)
        self.offset = (int(get_sim_time("ps")) // PERIOD_PS + 2) * PERIOD_PS
        self.falls = []
        self.writes = deque()
        self.reference_count = 0
        self.state = 0
        self.history = []
        self.ring_runs = True
        self.bias = False
        self.divided_edges = []
        self.counts = []
        self.ratios_seen = {}
        self.control_errors = 0
        self.started = time.process_time()
        self.on_reference = None
        self.loss_causes = []
        self.preset_release = None

    async def start(self):
        """Reset the logic with both clocks low, and release reset between reference edges."""
        dut = self.dut
        await Timer(1, "ps")
        dut.reset_n.value = 0
        dut.reference_clock.value = 0
        dut.divided_clock.value = 0
        dut.up.value = 0
        dut.dn.value = 0
        dut.bbpd.value = 0
        dut.address.value = 0
        dut.write_data.value = 0
        dut.write_enable.value = 0
        await Timer(self.offset - int(get_sim_time("ps")) - HALF_PS, "ps")
        dut.reset_n.value = 1

    def write(self, address, value):
        self.writes.append((address, value))

    async def advance(self, moment):
        now = int(get_sim_time("ps"))
        await Timer(max(moment - now, 1), "ps")

    async def step(self):
        """Take one model event, with the falling edges before it, and copy the controls back."""
        dut = self.dut
        model = self.model
        event = model.next_event()
        moment = self.offset + round(event.time_s * 1e12)

        # Drop the clocks at their falling edges, and set up a register write for the next rising edge
        while self.falls and self.falls[0][0] < moment:
            fall, kind = heapq.heappop(self.falls)
            await self.advance(fall)
            if kind == "reference":
                dut.reference_clock.value = 0
                if self.writes:
                    address, value = self.writes.popleft()
                    dut.address.value = address
                    dut.write_data.value = value
                    dut.write_enable.value = 1
                else:
                    dut.write_enable.value = 0
            else:
                dut.divided_clock.value = 0

        await self.advance(moment)
        if event.kind == "reference":
            dut.reference_clock.value = 1
            heapq.heappush(self.falls, (moment + HALF_PS, "reference"))
        elif event.kind == "divided":
            dut.divided_clock.value = 1
            heapq.heappush(self.falls, (moment + DIVIDED_HIGH_PS, "divided"))
        dut.up.value = event.up
        dut.dn.value = event.dn
        dut.bbpd.value = event.bbpd
        await ReadOnly()

        if event.kind == "reference":
            self.reference_count += 1
            self.copy_controls()
            if self.on_reference is not None:
                self.on_reference(self)
        elif event.kind == "divided":
            ratio = int(dut.ratio.value)
            if not loop.LOWEST_RATIO <= ratio <= loop.HIGHEST_RATIO:
                self.control_errors += 1
                ratio = min(max(ratio, loop.LOWEST_RATIO), loop.HIGHEST_RATIO)
            model.ratio = ratio
            self.divided_edges.append((event.time_s, ratio))
            self.ratios_seen.setdefault(self.state, set()).add(ratio)
        return event

    def copy_controls(self):
        dut = self.dut
        model = self.model
        model.band = int(dut.band.value)
        code = int(dut.icp.value)
        if not loop.LOWEST_PUMP_CODE <= code <= loop.HIGHEST_PUMP_CODE:
            self.control_errors += 1
            code = min(max(code, loop.LOWEST_PUMP_CODE), loop.HIGHEST_PUMP_CODE)
        model.pump_code = code
        model.trim_code = trim_value(int(dut.trim.value))
        preset = bool(int(dut.preset.value))
        if model.preset and not preset and self.preset_release is None:
            self.preset_release = model.state()["vctrl"]
        model.preset = preset
        model.psel = psel_value(int(dut.psel1.value), int(dut.psel0.value))
        model.detector_enable = bool(int(dut.detector_enable.value))
        self.bias = bool(int(dut.bias_enable.value))
        model.running = self.ring_runs and self.bias

        # Follow the sequencer and the counts it takes
        state = int(dut.sequencer.state.value)
        if state != self.state:
            self.history.append((self.reference_count, state))
            dut._log.info("%s: cycle %d, %s (band %d, code %d, trim %d)", self.case, self.reference_count,
                          STATES[state] if state < len(STATES) else state, model.band, model.pump_code,
                          model.trim_code)
            self.state = state
        if state == LOCKED:
            causes = [name for name in ("window_bad", "stopped", "slip") if int(getattr(dut.lock_detect, name).value)]
            if causes:
                self.loss_causes.append((self.reference_count, causes))
        if int(dut.count_done.value):
            self.counts.append((model.band, model.psel, int(dut.count_window.value), int(dut.count.value)))

    async def run(self, cycles, until=None):
        """Step for up to `cycles` reference cycles, or until until(self) holds at a reference edge."""
        last = self.reference_count + cycles
        while self.reference_count < last:
            event = await self.step()
            if event.kind == "reference" and until is not None and until(self):
                return True
        return False

    def locked(self):
        return int(self.dut.locked.value) == 1

    def failed(self):
        return int(self.dut.cal_fail.value) == 1

    def entered(self, state):
        """Reference cycle at which the sequencer last entered a state, or None."""
        found = [cycle for cycle, seen in self.history if seen == state]
        return found[-1] if found else None

    def restarts(self):
        return sum(1 for (_, earlier), (_, later) in zip(self.history, self.history[1:])
                   if later == SEARCH and earlier in (TRIM_STATE, LOCKED))


def program(bench, n_integer, word, fractional, extra=0):
    """Queue the ratio and mode, then run."""
    bench.write(INTEGER, n_integer)
    bench.write(FRACTION, word & 0x3FE)
    bench.write(CONTROL, RUN | DITHER | (FRACTIONAL if fractional else 0) | extra)


def ideal_count(parameters, band, psel, window, n_integer, scale=1.0):
    """Divider cycles in `window` reference cycles with vcp held at its preset level, from the model's fit."""
    vctrl = parameters.vpreset_v + psel * parameters.vpreset_step_v
    return window * float(loop.frequency(parameters, band, vctrl)) * scale / (n_integer * parameters.reference_hz)


def check_calibration(checks, parameters, counts, n_integer, word, band, code, scale=1.0):
    """Counts within one of the model's, and the band and code that model/calibration.py gives for them."""
    for counted_band, psel, window, count in counts:
        exact = ideal_count(parameters, counted_band, psel, window, n_integer, scale)
        checks.check(abs(count - exact) < 1 + 1e-9,
                     f"count of band {counted_band} at psel {psel} over {window} is {count}, model {exact:.2f}")

    # Take the calibration's choice from the logic's own counts
    chosen, expected = calibration_choice(counts, n_integer, word)
    checks.check(chosen == band, f"band {band}, calibration.choose_band gives {chosen} from the same counts")
    checks.check(expected == code, f"pump code {code}, calibration.pump_code gives {expected} from the same counts")

    # Take the choice from the model's counts
    ideal = calibration.choose_band(
        lambda b: math.floor(ideal_count(parameters, b, 0, calibration.BAND_WINDOW, n_integer, scale)),
        n_integer, word)
    ideal_code = calibration.pump_code(
        math.floor(ideal_count(parameters, band, 1, calibration.GAIN_WINDOW, n_integer, scale)),
        math.floor(ideal_count(parameters, band, -1, calibration.GAIN_WINDOW, n_integer, scale)))
    # Accept the other band only at a tie, where a count's quantisation of one cycle decides between the two
    target = calibration.BAND_WINDOW * (n_integer * calibration.WORD_STEPS + word) / (n_integer * calibration.WORD_STEPS)
    distance = {b: abs(ideal_count(parameters, b, 0, calibration.BAND_WINDOW, n_integer, scale) - target) for b in {ideal, band}}
    tied = abs(distance[ideal] - distance[band]) <= 1
    tie_note = f", a tie: {distance[band]:.2f} and {distance[ideal]:.2f} counts from the target" if ideal != band and tied else ""
    checks.check(ideal == band or tied, f"band {band}, calibration.choose_band gives {ideal} from the model's counts{tie_note}")
    checks.check(abs(ideal_code - code) <= 1, f"pump code {code}, {ideal_code} from the model's counts")


def measure_frequency(edges):
    """Ring frequency from the divided edges: the slope of ring cycles against time, by least squares.

    Each edge is (time, ratio), the ratio being the one that rules the period the edge opens.
    """
    if len(edges) < 3:
        raise ValueError(f"{len(edges)} divided edges are too few to measure a frequency")
    times = np.array([t for t, _ in edges])
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise ValueError("divided edge times must be finite and rising")
    ratios = np.array([r for _, r in edges], dtype=float)
    cycles = np.concatenate([[0.0], np.cumsum(ratios[:-1])])
    slope = np.polyfit(times - times[0], cycles, 1)[0]
    return float(slope)


async def cold_start(dut, case, target_hz, integer=None, extra_checks=None, cycles=BIAS_CYCLES + 40000):
    parameters = load_case()
    n_integer, word, fractional = plan(target_hz, integer)
    checks = Checks(dut, case)
    bench = Loop(dut, parameters, case)
    await bench.start()
    program(bench, n_integer, word, fractional)
    dut._log.info("%s: N_int %d, A %d, %s mode", case, n_integer, word, "fractional" if fractional else "integer")

    reached = await bench.run(cycles, until=lambda b: b.locked() or b.failed())
    checks.check(reached and bench.locked(), f"locked after {bench.reference_count} reference cycles")
    checks.check(not bench.failed(), "no cal_fail")
    checks.check(bench.control_errors == 0, f"{bench.control_errors} control values outside the model's range")
    band = int(dut.band.value)
    code = int(dut.icp.value)
    check_calibration(checks, parameters, bench.counts, n_integer, word if fractional else 0, band, code)
    release = bench.preset_release
    checks.check(release is not None and abs(release - parameters.vpreset_v) <= 0.02,
                 f"vctrl {'none' if release is None else f'{release:.4f}'} V when the preset opens, "
                 f"vpreset {parameters.vpreset_v:.4f} V")

    # Measure the locked frequency
    if bench.locked():
        first = len(bench.divided_edges)
        await bench.run(2 * LOCK_WINDOW)
        measured = measure_frequency(bench.divided_edges[first:])
        programmed = float(programmed_hz(n_integer, word, fractional))
        error_ppm = (measured - programmed) / programmed * 1e6
        checks.check(abs(error_ppm) <= FREQUENCY_PPM,
                     f"locked at {measured / 1e9:.6f} GHz, {error_ppm:+.2f} ppm from {programmed / 1e9:.6f} GHz")
        checks.check(bench.locked(), "still locked two windows later")
        checks.figure(f"{case}_error_ppm", error_ppm)
        vctrl = bench.model.state()["vctrl"]
        checks.check(0.15 <= vctrl <= parameters.vdd - 0.15, f"vctrl {vctrl:.3f} V inside 0.15..vdd-0.15")
    if extra_checks is not None:
        extra_checks(checks, bench, n_integer, word, fractional)
    checks.figure(f"{case}_reference_cycles", bench.reference_count)
    dut._log.info("%s: %.1f CPU s", case, time.process_time() - bench.started)
    return bench


@cocotb.test()
async def cold_start_3200_fractional(dut):
    """3.2 GHz: trim at 13, the integer nearest 12.8, and return to the fraction with no restart."""

    def trim_and_return(checks, bench, n_integer, word, fractional):
        trim_ratios = bench.ratios_seen.get(TRIM_STATE, set())
        checks.check(trim_ratios == {n_integer + 1}, f"ratios while trimming {sorted(trim_ratios)}, "
                     f"expected only {n_integer + 1}")
        final_ratios = bench.ratios_seen.get(LOCKED, set())
        checks.check(len(final_ratios) >= 3 and min(final_ratios) >= n_integer - 3 and max(final_ratios) <= n_integer + 4,
                     f"ratios once locked {sorted(final_ratios)}, the fraction's swing about {n_integer}")
        checks.check(bench.entered(RETURN) is not None, "returned to the fraction")
        checks.check(bench.restarts() == 0, f"{bench.restarts()} restarts")
        status = bench.history
        checks.check(FAILED not in [state for _, state in status], "never failed")

    await cold_start(dut, "cold_3200_fractional", 3.2e9, extra_checks=trim_and_return)


@cocotb.test()
async def cold_start_4000_integer(dut):
    """4.0 GHz in integer mode."""
    await cold_start(dut, "cold_4000_integer", 4.0e9)


@cocotb.test()
async def cold_start_4000_fractional(dut):
    """4.0 GHz in fractional mode, A = 1."""
    await cold_start(dut, "cold_4000_fractional", 4.0e9, integer=False)


@cocotb.test()
async def cold_start_4800_fractional(dut):
    """4.8 GHz: N_int 19, A 205."""
    await cold_start(dut, "cold_4800_fractional", 4.8e9)


@cocotb.test()
async def overrides(dut):
    """Band and trim overrides and the pump table in place of the search, the gain and the trim."""
    parameters = load_case()
    checks = Checks(dut, "overrides")
    n_integer, word, fractional = plan(4.0e9)
    band = calibration.choose_band(
        lambda b: math.floor(ideal_count(parameters, b, 0, calibration.BAND_WINDOW, n_integer)), n_integer, 0)
    code = calibration.pump_code(
        math.floor(ideal_count(parameters, band, 1, calibration.GAIN_WINDOW, n_integer)),
        math.floor(ideal_count(parameters, band, -1, calibration.GAIN_WINDOW, n_integer)))
    trim_bits = 0b10010
    bench = Loop(dut, parameters, "overrides")
    await bench.start()
    bench.write(BAND, band)
    bench.write(TABLE + band, code)
    bench.write(TRIM, trim_bits)
    program(bench, n_integer, word, fractional, USE_TABLE | BAND_OVERRIDE | TRIM_OVERRIDE)
    await bench.run(BIAS_CYCLES + 30000, until=lambda b: b.locked() or b.failed())
    checks.check(bench.locked(), f"locked after {bench.reference_count} reference cycles")
    checks.check(int(dut.band.value) == band, f"band {int(dut.band.value)}, override {band}")
    checks.check(int(dut.icp.value) == code, f"pump code {int(dut.icp.value)}, table entry {code}")
    checks.check(int(dut.trim.value) == trim_bits, f"trim {int(dut.trim.value):05b}, override {trim_bits:05b}")
    checks.check(not bench.counts, f"{len(bench.counts)} counts taken, none expected")
    checks.check(bench.entered(TRIM_STATE) is None, "no trim search")


@cocotb.test()
async def ratio_refused(dut):
    """A ratio that the divider cannot hold is flagged, and the sequencer refuses to start on it."""
    parameters = load_case()
    checks = Checks(dut, "ratio_refused")
    bench = Loop(dut, parameters, "ratio_refused")
    await bench.start()
    program(bench, 21, 1, True)
    biased = []
    bench.on_reference = lambda b: biased.append(b.bias)
    await bench.run(64, until=lambda b: b.failed())
    status = await read_register(bench, STATUS)
    checks.check(bench.failed(), f"cal_fail after {bench.reference_count} reference cycles for N_int 21 with a fraction")
    checks.check(status & 4, f"range flag set in the status ({status:016b})")
    checks.check(not any(biased), "bias never enabled")


@cocotb.test()
async def target_out_of_range(dut):
    """A ratio above what band 15 reaches ends in cal_fail within the lock wait's limit."""
    parameters = load_case()
    checks = Checks(dut, "out_of_range")
    top = max(float(loop.frequency(parameters, band, parameters.oscillator_vctrl[-1]))
              for band in parameters.oscillator_hz)
    n_integer = min(math.floor(top / REFERENCE_HZ) + 1, loop.HIGHEST_RATIO)
    checks.check(n_integer * REFERENCE_HZ > top, f"N_int {n_integer} asks {n_integer * 0.25:.2f} GHz, "
                 f"above the top band's {top / 1e9:.3f} GHz")
    bench = Loop(dut, parameters, "out_of_range")
    await bench.start()
    program(bench, n_integer, 1, False)
    await bench.run(BIAS_CYCLES + 40000, until=lambda b: b.failed() or b.locked())
    checks.check(bench.failed() and not bench.locked(), f"cal_fail after {bench.reference_count} reference cycles")
    fail_state = (int(await read_register(bench, STATUS)) >> 8) & 0xF
    checks.check(fail_state == CLOSE, f"failed in {STATES[fail_state] if fail_state < len(STATES) else fail_state}")
    close = bench.entered(CLOSE)
    failed = bench.entered(FAILED)
    if close is not None and failed is not None:
        checks.check(failed - close <= LIMITS[CLOSE] + 4,
                     f"failed {failed - close} cycles after closing the loop, limit {LIMITS[CLOSE]}")
    else:
        checks.check(False, "the loop was never closed")


@cocotb.test()
async def ring_does_not_run(dut):
    """A ring that never runs ends the first count, and the calibration, in cal_fail."""
    parameters = load_case()
    checks = Checks(dut, "ring_stopped")
    bench = Loop(dut, parameters, "ring_stopped")
    bench.ring_runs = False
    await bench.start()
    program(bench, 16, 1, False)
    await bench.run(BIAS_CYCLES + 4000, until=lambda b: b.failed() or b.locked())
    checks.check(bench.failed() and not bench.locked(), f"cal_fail after {bench.reference_count} reference cycles")
    search = bench.entered(SEARCH)
    failed = bench.entered(FAILED)
    limit = calibration.BAND_SETTLE + calibration.BAND_WINDOW + RETURN_TIMEOUT + HANDSHAKE
    checks.check(search is not None and failed is not None and failed - search <= limit,
                 f"failed {None if failed is None or search is None else failed - search} cycles into the search, "
                 f"limit {limit}")


async def read_register(bench, address):
    """Read a register between model events; reads are combinational and no write may be waiting."""
    dut = bench.dut
    if bench.writes or int(dut.write_enable.value):
        raise RuntimeError("a register read would disturb a waiting write")
    await Timer(1, "ps")
    dut.address.value = address
    await Timer(1, "ps")
    await ReadOnly()
    return int(dut.read_data.value)


async def lock_then(dut, case, target_hz):
    parameters = load_case()
    n_integer, word, fractional = plan(target_hz)
    bench = Loop(dut, parameters, case)
    await bench.start()
    program(bench, n_integer, word, fractional)
    await bench.run(BIAS_CYCLES + 40000, until=lambda b: b.locked() or b.failed())
    return bench, parameters, n_integer, word, fractional


@cocotb.test()
async def drift_off_lock(dut):
    """The ring drifts slowly until vctrl rails and it runs 0.3% slow: locked drops within a window and the timeout."""
    checks = Checks(dut, "drift")
    bench, parameters, n_integer, word, fractional = await lock_then(dut, "drift", 4.0e9)
    if not checks.check(bench.locked(), "locked before the drift"):
        return
    band = int(dut.band.value)
    target = float(programmed_hz(n_integer, word, fractional))
    top = float(loop.frequency(parameters, band, parameters.oscillator_vctrl[-1]))
    final_scale = target * (1 - 0.003) / top
    checks.check(final_scale < 1, f"the scale falls to {final_scale:.4f}")

    # Slow the ring by 1% a microsecond, slowly against the loop's 5 MHz
    rate = 0.01 / 250
    drift_start = bench.reference_count
    settled_at = dropped = None
    while bench.reference_count < drift_start + 100000:
        scale = max(final_scale, 1.0 - rate * (bench.reference_count - drift_start))
        bench.model.frequency_scale = scale
        if scale == final_scale and settled_at is None:
            settled_at = bench.reference_count
            dut._log.info("drift: 0.3%% slow at the rail from cycle %d", settled_at)
        event = await bench.step()
        if event.kind == "reference" and not bench.locked():
            dropped = bench.reference_count
            break
        if settled_at is not None and bench.reference_count > settled_at + 3 * LOCK_WINDOW:
            break
    vctrl = bench.model.state()["vctrl"]
    checks.check(dropped is not None, f"locked dropped at cycle {dropped}, vctrl {vctrl:.3f} V, scale {scale:.4f}")
    if dropped is not None:
        late = dropped - (settled_at if settled_at is not None else dropped)
        limit = LOCK_WINDOW + RETURN_TIMEOUT + HANDSHAKE
        checks.check(late <= limit, f"dropped {late} cycles after the ring reached 0.3% slow, limit {limit}")
        checks.figure("drift_drop_cycles", late)
        await bench.run(4)
        checks.check(bench.state == SEARCH, f"searching again after the loss ({STATES[bench.state]})")
        dut._log.info("drift: loss seen as %s", bench.loss_causes[-1][1] if bench.loss_causes else "nothing")


@cocotb.test()
async def divided_clock_stops(dut):
    """The divided clock stops while locked: locked drops within a window and the timeout."""
    checks = Checks(dut, "stopped")
    bench, parameters, n_integer, word, fractional = await lock_then(dut, "stopped", 4.0e9)
    if not checks.check(bench.locked(), "locked before the clock stops"):
        return
    await bench.run(300)
    bench.ring_runs = False
    bench.model.running = False
    stopped_at = bench.reference_count
    await bench.run(2 * LOCK_WINDOW, until=lambda b: not b.locked())
    late = bench.reference_count - stopped_at
    limit = LOCK_WINDOW + RETURN_TIMEOUT + HANDSHAKE
    checks.check(not bench.locked() and late <= limit, f"locked dropped {late} cycles after the clock stopped, "
                 f"limit {limit}")
    checks.figure("stopped_drop_cycles", late)
    dut._log.info("stopped: loss seen as %s", bench.loss_causes[-1][1] if bench.loss_causes else "nothing")


# Band search alone, its counts taken from the model's frequencies

async def search_once(dut, count_of, n_integer, word, gain_target=calibration.GAIN_TARGET):
    """Run the band search and gain measurement, answering each count request with count_of(band, psel, window).

    Returns the band, the code, the counts as (band, psel, window, count), and whether it failed.
    """
    await FallingEdge(dut.clock)
    dut.n_integer.value = n_integer
    dut.word.value = word
    dut.gain_target.value = gain_target
    counts = []
    failed = False
    band = None
    for start in (dut.start_search, dut.start_gain):
        await FallingEdge(dut.clock)
        start.value = 1
        await FallingEdge(dut.clock)
        start.value = 0
        while True:
            # A result can come on the edge just after a count is answered, so look before waiting
            if not (int(dut.done.value) or int(dut.fail.value)):
                await First(RisingEdge(dut.count_start), RisingEdge(dut.done), RisingEdge(dut.fail))
                await ReadOnly()
            if int(dut.fail.value):
                failed = True
                break
            if int(dut.done.value):
                break
            counted = int(dut.band.value)
            psel = psel_value(int(dut.psel1.value), int(dut.psel0.value))
            window = int(dut.count_window.value)
            count = count_of(counted, psel, window)
            await Timer((window + HANDSHAKE) * PERIOD_PS, "ps")
            await FallingEdge(dut.clock)
            if count is None:
                dut.count_stopped.value = 1
            else:
                dut.count.value = count
                dut.count_done.value = 1
                counts.append((counted, psel, window, count))
            await FallingEdge(dut.clock)
            dut.count_done.value = 0
            dut.count_stopped.value = 0
        if failed:
            break
        await FallingEdge(dut.clock)
        band = int(dut.band.value)
    await ReadOnly()
    return band, int(dut.pump_code.value), counts, failed


async def start_search_block(dut):
    for name in ("start_search", "start_gain", "load_band", "count_done", "count_stopped"):
        getattr(dut, name).value = 0
    dut.count.value = 0
    dut.band_preset.value = 0
    dut.n_integer.value = 16
    dut.word.value = 0
    dut.gain_target.value = calibration.GAIN_TARGET
    dut.reset_n.value = 0
    cocotb.start_soon(Clock(dut.clock, PERIOD_PS, unit="ps").start())
    await Timer(3 * PERIOD_PS, "ps")
    await FallingEdge(dut.clock)
    dut.reset_n.value = 1


def calibration_choice(counts, n_integer, word, gain_target=calibration.GAIN_TARGET):
    """Band and code that model/calibration.py gives for the logic's own counts, taken in the logic's order.

    Either is None when the logic counted a band the rules do not ask for, or left one out.
    """
    searched = deque((band, count) for band, psel, window, count in counts if window == calibration.BAND_WINDOW)
    gains = {psel: count for band, psel, window, count in counts if window == calibration.GAIN_WINDOW}

    def count_of(band):
        if not searched or searched[0][0] != band:
            raise LookupError(band)
        return searched.popleft()[1]

    try:
        band = calibration.choose_band(count_of, n_integer, word)
        band = None if searched else band
    except LookupError:
        band = None
    code = calibration.pump_code(gains[1], gains[-1], gain_target) if 1 in gains and -1 in gains else None
    return band, code


@cocotb.test()
async def band_sweep(dut):
    """Every target from 3.2 to 4.8 GHz in 10 MHz steps: the kept band reaches it inside the control range."""
    parameters = load_case()
    checks = Checks(dut, "sweep")
    generator = random.Random(SWEEP_SEED)
    await start_search_block(dut)
    started = time.process_time()
    misses = 0
    for step in range(161):
        target_hz = 3.2e9 + step * 10e6
        n_integer, word, fractional = plan(round(target_hz))
        programmed = float(programmed_hz(n_integer, word, fractional))
        word = word if fractional else 0

        # Count with a random phase against the window
        def count_of(band, psel, window):
            exact = ideal_count(parameters, band, psel, window, n_integer)
            return math.floor(exact + generator.random())

        band, code, counts, failed = await search_once(dut, count_of, n_integer, word)
        expected_band, expected_code = calibration_choice(counts, n_integer, word)
        try:
            vctrl = loop.lock_voltage(parameters, band, programmed)
        except loop.ParameterError:
            vctrl = None
        reaches = vctrl is not None and 0.15 <= vctrl <= parameters.vdd - 0.15
        passed = not failed and band == expected_band and code == expected_code and reaches
        misses += not passed
        text = (f"{programmed / 1e9:.5f} GHz: band {band} (expected {expected_band}), code {code} "
                f"(expected {expected_code}), lock at {'none' if vctrl is None else f'{vctrl:.3f} V'}")
        if not passed:
            text += f", counts {counts}"
        if passed:
            if step % 20 == 0:
                dut._log.info("sweep: %s", text)
        else:
            checks.check(False, text)
    checks.check(misses == 0, f"{misses} of 161 targets missed")
    checks.figure("sweep_misses", misses)
    dut._log.info("sweep: 161 targets in %.1f CPU s", time.process_time() - started)


@cocotb.test()
async def full_lock_sweep(dut):
    """Every target from 3.2 to 4.8 GHz in 10 MHz steps, from cold start to locked, with vctrl inside its range."""
    parameters = load_case()
    checks = Checks(dut, "full_sweep")
    started = time.process_time()
    misses = 0
    steps = int(os.environ.get("LOGIC_SWEEP_STEPS", "161"))
    for step in range(steps):
        target_hz = 3.2e9 + step * 10e6
        n_integer, word, fractional = plan(round(target_hz))
        programmed = float(programmed_hz(n_integer, word, fractional))
        bench = Loop(dut, parameters, "full_sweep")
        await bench.start()
        program(bench, n_integer, word, fractional)
        await bench.run(BIAS_CYCLES + 40000, until=lambda b: b.locked() or b.failed())
        vctrl = bench.model.state()["vctrl"]
        inside = 0.15 <= vctrl <= parameters.vdd - 0.15
        passed = bench.locked() and inside and bench.restarts() == 0
        misses += not passed
        text = (f"{programmed / 1e9:.5f} GHz: {'locked' if bench.locked() else 'not locked'} after "
                f"{bench.reference_count} cycles in band {int(dut.band.value)}, code {int(dut.icp.value)}, trim "
                f"{trim_value(int(dut.trim.value))}, vctrl {vctrl:.3f} V, {bench.restarts()} restarts")
        dut._log.info("full_sweep: %s%s (%.0f CPU s so far)", "" if passed else "MISS ", text,
                      time.process_time() - started)
        checks.figure("full_sweep_target", dict(hz=programmed, locked=bench.locked(), vctrl=vctrl,
                                                 band=int(dut.band.value), code=int(dut.icp.value),
                                                 cycles=bench.reference_count, restarts=bench.restarts()))
        if not passed:
            checks.check(False, text)
    checks.check(misses == 0, f"{misses} of {steps} targets missed")
    checks.figure("full_sweep_misses", misses)
    dut._log.info("full_sweep: %d targets in %.1f CPU s", steps, time.process_time() - started)


# Start-up sequence and its timing

STARTUP_STEPS = ("reset", "settle", "search", "gain", "close", "trim", "return")
STEP_OF_STATE = {0: "reset", 1: "settle", SEARCH: "search", GAIN_STATE: "gain", CLOSE: "close", TRIM_STATE: "trim",
                 RETURN: "return"}
# The sequencer's moves with run held high; close goes straight to return under the trim override
NEXT_STATES = {0: {1, FAILED}, 1: {SEARCH}, SEARCH: {GAIN_STATE, FAILED}, GAIN_STATE: {CLOSE, FAILED},
               CLOSE: {TRIM_STATE, RETURN, FAILED}, TRIM_STATE: {RETURN, SEARCH, FAILED}, RETURN: {LOCKED, FAILED},
               LOCKED: {SEARCH}, FAILED: set()}
TAIL_WINDOW = 16
TAIL_TOLERANCE_V = 1e-3
TAIL_CYCLES = 4096
TAIL_FINAL = 1024


def step_durations(history, end_cycle=None):
    """Reference cycles in each start-up step from a sequencer state history that begins at reset release.

    history is [(cycle, state), ...], each entry the cycle at which the state register took a new state, the
    state before the first entry being idle from cycle 0. Returns (steps, locked_cycle, restarts): steps maps each
    name of STARTUP_STEPS to its cycles summed over every visit, or None where the step was never entered, and
    locked_cycle is the cycle of the last entry into locked, or None where the history does not end locked. A step
    still running at the end runs to end_cycle, which must then be given. Raises ValueError for a history the
    sequencer cannot make.
    """
    if not history:
        raise ValueError("the state history is empty: the sequencer never left idle")
    entries = [(0, 0)]
    for entry in history:
        try:
            cycle, state = entry
        except (TypeError, ValueError):
            raise ValueError(f"history entry {entry!r} is not (cycle, state)") from None
        if any(isinstance(value, bool) or not isinstance(value, int) for value in (cycle, state)):
            raise ValueError(f"history entry {entry!r} is not a pair of integers")
        if state not in NEXT_STATES:
            raise ValueError(f"history entry {entry!r} names no sequencer state")
        last_cycle, last_state = entries[-1]
        if cycle <= last_cycle:
            raise ValueError(f"history entry {entry!r} does not come after cycle {last_cycle}")
        if state not in NEXT_STATES[last_state]:
            raise ValueError(f"history moves from {STATES[last_state]} to {STATES[state]} at cycle {cycle}, "
                             "which the sequencer never does")
        entries.append((cycle, state))
    if end_cycle is not None and end_cycle < entries[-1][0]:
        raise ValueError(f"end cycle {end_cycle} comes before the last entry at cycle {entries[-1][0]}")
    if end_cycle is None and entries[-1][1] not in (LOCKED, FAILED):
        raise ValueError(f"the history ends in {STATES[entries[-1][1]]} with no end cycle")

    # Sum each step's visits
    steps = dict.fromkeys(STARTUP_STEPS)
    ends = [cycle for cycle, _ in entries[1:]] + [end_cycle]
    for (cycle, state), end in zip(entries, ends):
        name = STEP_OF_STATE.get(state)
        if name is None:
            continue
        steps[name] = (steps[name] or 0) + end - cycle
    restarts = sum(1 for (_, earlier), (_, later) in zip(entries, entries[1:]) if later == SEARCH
                   and earlier in (TRIM_STATE, LOCKED))
    locked_cycle = entries[-1][0] if entries[-1][1] == LOCKED else None
    return steps, locked_cycle, restarts


def settling_tail(samples, tolerance, window=TAIL_WINDOW, final=TAIL_FINAL):
    """Cycles from the first sample until the mean of `window` samples from each cycle on stays within tolerance.

    The final value is the mean of the last `final` samples. Raises ValueError for samples that are not finite, too
    few, or that have not settled before the final block begins, where the final value would judge itself.
    """
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or values.size < window + final + 1:
        raise ValueError(f"{values.size} samples are too few for a {window}-cycle mean and a {final}-cycle final value")
    if not np.all(np.isfinite(values)):
        raise ValueError("the samples are not all finite")
    if not tolerance > 0:
        raise ValueError(f"the tolerance must be positive, not {tolerance}")
    final_value = float(values[-final:].mean())
    means = np.convolve(values, np.ones(window) / window, mode="valid")
    outside = np.nonzero(np.abs(means - final_value) > tolerance)[0]
    tail = int(outside[-1]) + 1 if outside.size else 0
    if tail > values.size - final - window:
        raise ValueError(f"the {window}-cycle mean is still more than {tolerance:g} from its final value "
                         f"{final_value:.6g} at cycle {tail - 1}, inside the last {final} samples")
    return tail


def startup_targets(text):
    """Targets as 'N' for integer mode or 'N/A' for fractional, separated by commas."""
    targets = []
    for item in (part.strip() for part in text.split(",")):
        try:
            if "/" in item:
                n_integer, word = (int(part) for part in item.split("/"))
                fractional = True
            else:
                n_integer, word, fractional = int(item), 0, False
        except ValueError:
            raise ValueError(f"target {item!r} is neither N nor N/A") from None
        if not loop.LOWEST_RATIO <= n_integer <= loop.HIGHEST_RATIO or not 0 <= word < 1 << loop.WORD_BITS:
            raise ValueError(f"target {item!r} is outside N 9..24 and A 0..1023")
        if fractional and word % 2 == 0:
            raise ValueError(f"target {item!r} has an even A, but A[0] always reads 1")
        targets.append((n_integer, word, fractional))
    return targets


@cocotb.test()
async def startup_timing(dut):
    """Cold start at each target of STARTUP_TARGETS, each step of the sequence timed, and the tail after locked."""
    parameters = load_case()
    checks = Checks(dut, "startup")
    targets = startup_targets(os.environ.get("STARTUP_TARGETS", ""))
    for n_integer, word, fractional in targets:
        label = f"{n_integer}/{word}" if fractional else f"{n_integer}"
        bench = Loop(dut, parameters, "startup")
        samples = []

        def follow(b, samples=samples):
            if b.state in (RETURN, LOCKED):
                samples.append(b.model.state()["vctrl"])

        bench.on_reference = follow
        await bench.start()
        program(bench, n_integer, word, fractional)
        await bench.run(BIAS_CYCLES + 40000, until=lambda b: b.locked() or b.failed())
        locked = bench.locked()
        steps, locked_cycle, restarts = step_durations(bench.history, bench.reference_count)
        band, code, trim = int(dut.band.value), int(dut.icp.value), trim_value(int(dut.trim.value))
        vctrl = bench.model.state()["vctrl"]
        checks.check(locked and locked_cycle is not None, f"{label}: locked after {bench.reference_count} reference "
                     f"cycles, the sequencer locked from cycle {locked_cycle}")
        checks.check(not bench.failed(), f"{label}: no cal_fail")
        checks.check(restarts == 0, f"{label}: {restarts} restarts")
        checks.check(bench.control_errors == 0,
                     f"{label}: {bench.control_errors} control values outside the model's range")

        # Follow vctrl from the return to the fraction until well after locked
        tail = return_tail = None
        if locked and restarts == 0:
            await bench.run(TAIL_CYCLES)
            try:
                return_tail = settling_tail(samples, TAIL_TOLERANCE_V)
            except ValueError as error:
                text = f"{label}: no tail after the return: {error}"
            else:
                tail = max(0, return_tail - (locked_cycle - bench.entered(RETURN)))
                final = float(np.mean(samples[-TAIL_FINAL:]))
                means = np.convolve(samples, np.ones(TAIL_WINDOW) / TAIL_WINDOW, mode="valid")
                text = (f"{label}: the 16-cycle mean of vctrl within 1 mV of its final {final:.4f} V from "
                        f"{return_tail} cycles after the return, {tail} after locked, at most "
                        f"{1e3 * float(np.max(np.abs(means - final))):.1f} mV from it after the return")
            checks.check(return_tail is not None, text)
            checks.check(bench.locked() and bench.restarts() == 0, f"{label}: still locked {TAIL_CYCLES} cycles later")
        bench.on_reference = None
        checks.figure("startup_target", dict(n_integer=n_integer, word=word, fractional=fractional, steps=steps,
                                             locked_cycles=locked_cycle, tail_cycles=tail,
                                             return_tail_cycles=return_tail, band=band, pump_code=code, trim=trim,
                                             vctrl_v=vctrl, locked=locked, cal_fail=bench.failed(),
                                             restarts=restarts, history=bench.history))
        dut._log.info("startup: %s %s, steps %s, band %d, code %d, trim %d, vctrl %.4f V, tail %s (%.1f CPU s)", label,
                      f"locked at cycle {locked_cycle}" if locked else "NOT LOCKED", steps, band, code, trim, vctrl,
                      tail, time.process_time() - bench.started)
