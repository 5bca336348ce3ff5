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
SLOW_CASE_FILE = Path(os.environ.get("LOGIC_SLOW_CASE", ROOT / "tests" / "cases" / "loop_slow.json"))
RESULTS_FILE = Path(os.environ.get("LOGIC_RESULTS", "logic_results.jsonl"))

REFERENCE_HZ = 250e6
PERIOD_PS = 4000
HALF_PS = PERIOD_PS // 2
DIVIDED_HIGH_PS = 500

# Registers
CONTROL, INTEGER, FRACTION, BAND, PUMP, TRIM, GAIN, STATUS, RESULT, PRESET, TAP = range(11)
DUTY, DUTY_SETTING_LOW, DUTY_SETTING_HIGH, DUTY_CODES_LOW, DUTY_CODES_HIGH = range(11, 16)
TABLE = 0x10
RUN, FRACTIONAL, DITHER, USE_TABLE, BAND_OVERRIDE, PUMP_OVERRIDE, TRIM_OVERRIDE, PRESET_OVERRIDE = (
    1 << k for k in range(8))
DUTY_OVERRIDE, DUTY_TRACKING, DUTY_AT_END = 1, 2, 4
STATES = ("idle", "settle", "search", "preset", "gain", "close", "trim", "return", "locked", "failed", "duty")
SEARCH, PRESET_STATE, GAIN_STATE, CLOSE, TRIM_STATE, RETURN, LOCKED, FAILED, DUTY_STATE = range(2, 11)
PHASES = ("duty0", "duty90", "duty180", "duty270")
COUNT_KINDS = {SEARCH: "band", PRESET_STATE: "preset", GAIN_STATE: "gain"}

# Sequencer limits in reference cycles, as rtl/sequencer.sv sets them
BIAS_CYCLES = 65536
LIMITS = {SEARCH: 4096, PRESET_STATE: 16384, GAIN_STATE: 8192, CLOSE: 16384, TRIM_STATE: 8192, RETURN: 16384,
          DUTY_STATE: 4096}
LOCK_WINDOW = 1024
RETURN_TIMEOUT = 16
HANDSHAKE = 8
SETTLE_STATE = 1
# The bias wait is clocked without the model until this many reference cycles before its end
SKIPPED_WAIT_MARGIN = 64
FREQUENCY_PPM = 10
SWEEP_SEED = 5
SWEEP_STEPS = 161
# A lock point must lie this many taps inside each end of the ladder
SPARE_TAPS = 2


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


def duty_value(bits):
    """Signed duty code from its five two's-complement bits."""
    if isinstance(bits, bool) or not isinstance(bits, int) or not 0 <= bits < 32:
        raise ValueError(f"duty bits {bits!r} are not five bits")
    return bits - 32 if bits & 0x10 else bits


def duty_bits(code):
    """Five two's-complement bits of a duty code from -16 to 15."""
    if isinstance(code, bool) or not isinstance(code, int) or not -16 <= code <= 15:
        raise ValueError(f"duty code {code!r} is outside -16..15")
    return code & 0x1F


class DutySenses:
    """Each phase's duty against its code, and each sense's first-order filter and comparator, in percent.

    A phase's duty is d0 + slope * code. The sense's filter has a time constant of tau reference cycles, and its
    sign is high when the filtered duty lies above 50% plus the sense's offset and the sense is enabled.
    """

    def __init__(self, d0, slope, offset=(0.0, 0.0, 0.0, 0.0), tau=12.5):
        values = [list(d0), list(slope), list(offset)]
        if any(len(value) != 4 for value in values) or not all(
                isinstance(x, (int, float)) and math.isfinite(x) for value in values for x in value):
            raise ValueError("d0, slope and offset must each give four finite numbers")
        if not all(x > 0 for x in values[1]) or not tau > 0:
            raise ValueError("each slope and the time constant must be positive")
        self.d0, self.slope, self.offset = values
        self.alpha = 1 - math.exp(-1 / tau)
        self.means = [self.duty(phase, 0) for phase in range(4)]

    @classmethod
    def from_skews(cls, frequency_hz, skews_ps, step_ps=0.42, offsets=(0.0, 0.0, 0.0, 0.0)):
        """Duty from each phase's fall-edge skew and the code's fall-edge step, at a frequency."""
        return cls([50 + 100 * frequency_hz * skew * 1e-12 for skew in skews_ps],
                   [100 * frequency_hz * step_ps * 1e-12] * 4, offsets)

    def duty(self, phase, code):
        return self.d0[phase] + self.slope[phase] * code

    def trip(self, phase):
        return 50 + self.offset[phase]

    def sign_at(self, phase):
        """The settled sign against a code, as model.calibration.duty_search asks it."""
        return lambda code: self.duty(phase, code) > self.trip(phase)

    def step(self, codes, enabled):
        """The signs decided at this reference edge, then the filters moved on by one cycle at these codes."""
        signs = [enabled and self.means[phase] > self.trip(phase) for phase in range(4)]
        for phase in range(4):
            self.means[phase] += self.alpha * (self.duty(phase, codes[phase]) - self.means[phase])
        return signs

    def expected(self):
        """The codes and ends that model.calibration.duty_search keeps on the settled signs."""
        return [calibration.duty_search(self.sign_at(phase)) for phase in range(4)]


# Each phase's duty at 4.8 GHz, from fall-edge skews of up to 5.3 ps, none near a trip point
NOMINAL_SKEWS_PS = (4.1, -5.3, 1.3, -2.2)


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


def load_case(path=None):
    return loop.load_parameters(CASE_FILE if path is None else path)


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
        self.wait_skipped = False
        self.detector = (0, 0, 0)
        # Sense every phase 0.1% below 50% at code 0, so the duty search keeps code 0 unless a case sets its own
        self.senses = DutySenses([49.9] * 4, [0.2] * 4)
        self.signs = [False] * 4
        self.codes_seen = []
        self.sense_enabled = []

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
        dut.duty_sign.value = 0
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
                dut.duty_sign.value = sum(bit << phase for phase, bit in enumerate(self.signs))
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
        detector = (event.up, event.dn, event.bbpd)
        if detector != self.detector:
            dut.up.value, dut.dn.value, dut.bbpd.value = detector
            self.detector = detector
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
        model.tap = int(dut.pcode.value)
        model.detector_enable = bool(int(dut.detector_enable.value))
        self.bias = bool(int(dut.bias_enable.value))
        model.running = self.ring_runs and self.bias

        # Decide the senses' signs at this edge, driven at its falling edge
        codes = [duty_value(int(getattr(dut, name).value)) for name in PHASES]
        enabled = bool(int(dut.dcc_enable.value))
        self.signs = self.senses.step(codes, enabled)
        if not self.codes_seen or self.codes_seen[-1][1] != codes:
            self.codes_seen.append((self.reference_count, codes))
        if not self.sense_enabled or self.sense_enabled[-1][1] != enabled:
            self.sense_enabled.append((self.reference_count, enabled))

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
            self.counts.append((COUNT_KINDS.get(state), model.band, model.tap, int(dut.count_window.value),
                                int(dut.count.value), model.ratio))

    async def run(self, cycles, until=None):
        """Step for up to `cycles` reference cycles, or until until(self) holds at a reference edge."""
        last = self.reference_count + cycles
        while self.reference_count < last:
            event = await self.step()
            if event.kind == "reference" and until is not None and until(self):
                return True
            if event.kind == "reference" and self.state == SETTLE_STATE and not self.wait_skipped:
                await self.skip_bias_wait(last)
        return False

    async def skip_bias_wait(self, last):
        """Clock the reference alone through most of the bias wait, and step the model to the same edge.

        Nothing in the logic or the model acts while the sequencer waits for the bias, so the logic sees no divided
        edge then, and a free-running clock takes the place of four fifths of a cold start's events.
        """
        dut = self.dut
        self.wait_skipped = True
        cycles = min(self.entered(SETTLE_STATE) + BIAS_CYCLES - SKIPPED_WAIT_MARGIN, last) - self.reference_count
        if cycles <= 0 or self.writes:
            return

        # Let the clocks fall, then run the reference from its next rising edge
        while self.falls:
            fall, kind = heapq.heappop(self.falls)
            await self.advance(fall)
            if kind == "reference":
                dut.reference_clock.value = 0
                dut.write_enable.value = 0
            else:
                dut.divided_clock.value = 0
        now = int(get_sim_time("ps"))
        clock = Clock(dut.reference_clock, PERIOD_PS, unit="ps", impl="gpi")
        clock.start(start_high=False)
        await Timer(cycles * PERIOD_PS - HALF_PS // 2, "ps")
        clock.stop()
        heapq.heappush(self.falls, (now + cycles * PERIOD_PS, "reference"))

        # Step the model over the same reference edges
        self.model.pass_reference_edges(cycles)
        self.reference_count += cycles
        await ReadOnly()
        self.copy_controls()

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
                   if later == SEARCH and earlier in (TRIM_STATE, DUTY_STATE, LOCKED))


def program(bench, n_integer, word, fractional, extra=0):
    """Queue the ratio and mode, then run."""
    bench.write(INTEGER, n_integer)
    bench.write(FRACTION, word & 0x3FE)
    bench.write(CONTROL, RUN | DITHER | (FRACTIONAL if fractional else 0) | extra)


def ideal_count(parameters, band, tap, window, ratio, scale=1.0):
    """Divider cycles in `window` reference cycles with vcp held at the tap's vpreset, from the model's fit."""
    vctrl = loop.vpreset(parameters, tap)
    return window * float(loop.frequency(parameters, band, vctrl)) * scale / (ratio * parameters.reference_hz)


def lock_tap(parameters, band, ratio, scale=1.0):
    """The model's lock point at an integer ratio as a tap of the ladder, fractional and possibly off its ends."""
    vctrl = loop.lock_voltage(parameters, band, ratio * parameters.reference_hz / scale)
    return calibration.MIDDLE_TAP + (vctrl - parameters.vpreset_v) / parameters.vpreset_step_v


def sweep_targets(steps=SWEEP_STEPS):
    """The sweep's targets, 3.2 GHz up in 10 MHz steps, each as (programmed_hz, n_integer, word, fractional)."""
    targets = []
    for step in range(steps):
        n_integer, word, fractional = plan(round(3.2e9 + step * 10e6))
        targets.append((float(programmed_hz(n_integer, word, fractional)), n_integer, word, fractional))
    return targets


def every_target(steps=SWEEP_STEPS):
    """Every target that the registers can program between the sweep's first and last, integer and fractional,
    each as (programmed_hz, n_integer, word, fractional)."""
    lowest, highest = sweep_targets(steps)[0][0], sweep_targets(steps)[-1][0]
    targets = []
    for n_integer in range(calibration.LOWEST_RATIO, calibration.HIGHEST_RATIO + 1):
        for word, fractional in [(0, False)] + [(word, True) for word in range(1, calibration.WORD_STEPS, 2)]:
            programmed = float(programmed_hz(n_integer, word, fractional))
            if lowest <= programmed <= highest:
                targets.append((programmed, n_integer, word, fractional))
    return sorted(targets)


def band_choices(parameters, n_integer, word, scale=1.0):
    """Every band that model/calibration.py keeps when each band count is the model's count rounded either way.

    The logic counts floor(exact + phase) for an unknown phase, so each count may be the floor or the one above it.
    Each way of rounding is tried, branching only on the counts that the search asks for.
    """
    bands, pending = set(), [()]
    while pending:
        prefix = pending.pop()
        asked = []

        def count_of(band):
            exact = ideal_count(parameters, band, calibration.MIDDLE_TAP, calibration.BAND_WINDOW, n_integer, scale)
            up = prefix[len(asked)] if len(asked) < len(prefix) else 0
            asked.append((up, exact != math.floor(exact)))
            return math.floor(exact) + up

        bands.add(calibration.choose_band(count_of, n_integer, word))

        # Branch on every later count that could round up
        for place in range(len(prefix), len(asked)):
            if asked[place][1]:
                pending.append(tuple(up for up, _ in asked[:place]) + (1,))
    return sorted(bands)


def lock_points(parameters, targets, scale=1.0):
    """The lock point of every band that the band search can keep at each target, in taps of the model's ladder.

    Each row holds the target, the closing ratio, the band, the tap that model/calibration.py keeps on the model's
    floored counts, the lock point at the closing ratio (None where the band cannot reach it) and its distance
    above tap 0 and below HIGHEST_TAP.
    """
    rows = []
    for programmed, n_integer, word, fractional in targets:
        word = word if fractional else 0
        ratio = calibration.closing_ratio(n_integer, word)
        for band in band_choices(parameters, n_integer, word, scale):
            tap, _ = calibration.choose_tap(
                lambda t, window: math.floor(ideal_count(parameters, band, t, window, ratio, scale)), ratio)
            try:
                point = lock_tap(parameters, band, ratio, scale)
            except loop.ParameterError:
                point = None
            rows.append(dict(hz=programmed, n_integer=n_integer, word=word, closing_ratio=ratio, band=band, tap=tap,
                             lock_tap=point, above_lowest=None if point is None else point,
                             below_highest=None if point is None else calibration.HIGHEST_TAP - point))
    return rows


def ladder_margins(points):
    """Taps to spare at each end, (above tap 0, below HIGHEST_TAP), the least over the lock points given in taps.

    A lock point beyond an end gives a negative margin. A missing or non-finite lock point has no place on the
    ladder, so it raises, as does an empty list.
    """
    points = list(points)
    if not points:
        raise ValueError("no lock points to place on the ladder")
    for point in points:
        if isinstance(point, bool) or not isinstance(point, (int, float)) or not math.isfinite(point):
            raise ValueError(f"lock point {point!r} is not a finite tap")
    return min(points), calibration.HIGHEST_TAP - max(points)


def model_counts(parameters, n_integer, word, scale=1.0):
    """Band, tap and code that model/calibration.py keeps on the model's own counts, each floored."""
    band = calibration.choose_band(
        lambda b: math.floor(ideal_count(parameters, b, calibration.MIDDLE_TAP, calibration.BAND_WINDOW, n_integer,
                                         scale)), n_integer, word)
    ratio = calibration.closing_ratio(n_integer, word)
    tap, _ = calibration.choose_tap(
        lambda t, window: math.floor(ideal_count(parameters, band, t, window, ratio, scale)), ratio)
    low, high = calibration.gain_taps(tap)
    code = calibration.pump_code(
        math.floor(ideal_count(parameters, band, high, calibration.GAIN_WINDOW, ratio, scale)),
        math.floor(ideal_count(parameters, band, low, calibration.GAIN_WINDOW, ratio, scale)))
    return band, tap, code


def check_calibration(checks, parameters, counts, n_integer, word, band, tap, code, scale=1.0):
    """Counts within one of the model's, the choices of model/calibration.py on them, and the kept tap's place."""
    ratio = calibration.closing_ratio(n_integer, word)
    for kind, counted_band, counted_tap, window, count, counted_ratio in counts:
        exact = ideal_count(parameters, counted_band, counted_tap, window, counted_ratio, scale)
        checks.check(abs(count - exact) < 1 + 1e-9, f"{kind} count of band {counted_band} at tap {counted_tap} over "
                     f"{window} at ratio {counted_ratio} is {count}, model {exact:.2f}")
    ratios = {kind: sorted({entry[5] for entry in counts if entry[0] == kind}) for kind in ("band", "preset", "gain")}
    checks.check(ratios["band"] in ([], [n_integer]) and ratios["preset"] in ([], [ratio])
                 and ratios["gain"] in ([], [ratio]), f"counted at ratios {ratios}, the band at {n_integer} and the "
                 f"preset and gain at {ratio}")

    # Take the calibration's choice from the logic's own counts
    chosen, chosen_tap, expected = calibration_choice(counts, n_integer, word)
    checks.check(chosen == band, f"band {band}, calibration.choose_band gives {chosen} from the same counts")
    checks.check(chosen_tap == tap, f"tap {tap}, calibration.choose_tap gives {chosen_tap} from the same counts")
    checks.check(expected == code, f"pump code {code}, calibration.pump_code gives {expected} from the same counts")

    # Take the choice from the model's counts
    ideal, _, _ = model_counts(parameters, n_integer, word, scale)
    # Accept the other band only at a tie, where a count's quantisation of one cycle decides between the two
    target = calibration.band_target_count(n_integer, word)
    distance = {b: abs(ideal_count(parameters, b, calibration.MIDDLE_TAP, calibration.BAND_WINDOW, n_integer, scale)
                       - target) for b in {ideal, band}}
    tied = abs(distance[ideal] - distance[band]) <= 1
    tie_note = f", a tie: {distance[band]:.2f} and {distance[ideal]:.2f} counts from the target" if ideal != band and tied else ""
    checks.check(ideal == band or tied, f"band {band}, calibration.choose_band gives {ideal} from the model's counts{tie_note}")
    low, high = calibration.gain_taps(tap)
    ideal_code = calibration.pump_code(
        math.floor(ideal_count(parameters, band, high, calibration.GAIN_WINDOW, ratio, scale)),
        math.floor(ideal_count(parameters, band, low, calibration.GAIN_WINDOW, ratio, scale)))
    checks.check(abs(ideal_code - code) <= 1, f"pump code {code}, {ideal_code} from the model's counts")

    # Place the kept tap against the lock point
    return check_tap(checks, parameters, band, tap, ratio, scale)


def check_tap(checks, parameters, band, tap, ratio, scale=1.0):
    """The kept tap within one tap of the model's lock point, or at the ladder's end beyond which it lies."""
    try:
        point = lock_tap(parameters, band, ratio, scale)
    except loop.ParameterError as error:
        checks.check(False, f"tap {tap}: band {band} has no lock point at ratio {ratio} ({error})")
        return None
    distance = tap - point
    beyond = point > calibration.HIGHEST_TAP and tap == calibration.HIGHEST_TAP or point < 0 and tap == 0
    checks.check(abs(distance) < 1 or beyond,
                 f"tap {tap}, the model's lock point at ratio {ratio} at tap {point:.2f}, {distance:+.2f} taps "
                 f"({1e3 * distance * parameters.vpreset_step_v:+.2f} mV)" + (", beyond the ladder" if beyond else ""))
    return distance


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


async def read_duty_codes(bench):
    """The four duty codes in use, from the two code registers."""
    low = await read_register(bench, DUTY_CODES_LOW)
    high = await read_register(bench, DUTY_CODES_HIGH)
    return [duty_value(low & 0x1F), duty_value(low >> 5 & 0x1F), duty_value(high & 0x1F), duty_value(high >> 5 & 0x1F)]


async def check_duty(checks, bench, senses, at_ends=(False, False, False, False)):
    """Each kept code as model.calibration.duty_search keeps it on the same senses, the corrected duty within one
    step of its trip point, the ends and their status bit, and the duty step's length."""
    dut = bench.dut
    codes = [duty_value(int(getattr(dut, name).value)) for name in PHASES]
    for phase, ((expected, at_end), code) in enumerate(zip(senses.expected(), codes)):
        duty = senses.duty(phase, code)
        checks.check(code == expected, f"{PHASES[phase]} code {code:+d}, duty_search gives {expected:+d} "
                     f"(duty {senses.d0[phase]:.3f}% at code 0, {senses.slope[phase]:.4f}% a code)")
        checks.check(at_end == at_ends[phase], f"{PHASES[phase]} at an end {at_end}, expected {at_ends[phase]}")
        if not at_end:
            checks.check(abs(duty - 50) <= senses.slope[phase] + abs(senses.offset[phase]),
                         f"{PHASES[phase]} duty {duty:.3f}% after correction, within one step "
                         f"({senses.slope[phase]:.4f}%) of 50% plus the sense's offset {senses.offset[phase]:+.3f}%")
        checks.figure(f"{checks.case}_{PHASES[phase]}_error_pct", duty - 50)
    read = await read_duty_codes(bench)
    control = await read_register(bench, DUTY)
    checks.check(read == codes, f"code registers read {read}, the outputs {codes}")
    checks.check(bool(control & DUTY_AT_END) == any(at_ends),
                 f"the at-end status bit {bool(control & DUTY_AT_END)}, expected {any(at_ends)}")
    entered, left = bench.entered(DUTY_STATE), bench.entered(LOCKED)
    steps = None if entered is None or left is None else left - entered
    checks.check(steps is not None and steps <= LIMITS[DUTY_STATE],
                 f"the duty step took {steps} reference cycles, limit {LIMITS[DUTY_STATE]}")
    checks.figure(f"{checks.case}_duty_cycles", steps)
    return codes


async def cold_start(dut, case, target_hz, integer=None, extra_checks=None, cycles=BIAS_CYCLES + 40000, case_file=None,
                     senses=None, duty_case=None, at_ends=(False, False, False, False)):
    parameters = load_case(case_file)
    n_integer, word, fractional = plan(target_hz, integer)
    checks = Checks(dut, case)
    bench = Loop(dut, parameters, case)
    if senses is not None:
        bench.senses = senses
    await bench.start()
    program(bench, n_integer, word, fractional)
    dut._log.info("%s: N_int %d, A %d, %s mode, %s", case, n_integer, word, "fractional" if fractional else "integer",
                  (CASE_FILE if case_file is None else case_file).name)

    reached = await bench.run(cycles, until=lambda b: b.locked() or b.failed())
    checks.check(reached and bench.locked(), f"locked after {bench.reference_count} reference cycles")
    checks.check(not bench.failed(), "no cal_fail")
    checks.check(bench.control_errors == 0, f"{bench.control_errors} control values outside the model's range")
    band, tap, code = int(dut.band.value), int(dut.pcode.value), int(dut.icp.value)
    distance = check_calibration(checks, parameters, bench.counts, n_integer, word if fractional else 0, band, tap,
                                 code)
    if distance is not None:
        checks.figure(f"{case}_tap_distance", distance)
    release = bench.preset_release
    level = loop.vpreset(parameters, tap)
    checks.check(release is not None and abs(release - level) <= 0.002,
                 f"vctrl {'none' if release is None else f'{release:.4f}'} V when the preset opens, "
                 f"vpreset {level:.4f} V at tap {tap}")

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
    if senses is not None:
        duty_checks = Checks(dut, duty_case)
        duty_checks.check(bench.locked() and not bench.failed(), "locked with the duty corrected, no cal_fail")
        await check_duty(duty_checks, bench, senses, at_ends)
        enabled = [cycle for cycle, on in bench.sense_enabled if on]
        duty_checks.check(len(enabled) == 1 and not bench.sense_enabled[-1][1],
                          f"the senses enabled once for the search and off once locked ({bench.sense_enabled})")
    checks.figure(f"{case}_reference_cycles", bench.reference_count)
    dut._log.info("%s: %.1f CPU s", case, time.process_time() - bench.started)
    return bench


@cocotb.test()
async def cold_start_3200_fractional(dut):
    """3.2 GHz: the preset searched and the trim run at 13, the integer nearest 12.8, then the return to the fraction."""

    # The divider takes the closing ratio a few cycles into the preset search, well before its first count, whose
    # ratio check_calibration checks
    def trim_and_return(checks, bench, n_integer, word, fractional):
        for state in (GAIN_STATE, TRIM_STATE):
            seen = bench.ratios_seen.get(state, set())
            checks.check(seen == {n_integer + 1}, f"ratios in the {STATES[state]} state {sorted(seen)}, "
                         f"expected only {n_integer + 1}")
        final_ratios = bench.ratios_seen.get(LOCKED, set())
        checks.check(len(final_ratios) >= 3 and min(final_ratios) >= n_integer - 3 and max(final_ratios) <= n_integer + 4,
                     f"ratios once locked {sorted(final_ratios)}, the fraction's swing about {n_integer}")
        checks.check(bench.entered(RETURN) is not None, "returned to the fraction")
        checks.check(bench.restarts() == 0, f"{bench.restarts()} restarts")
        status = bench.history
        checks.check(FAILED not in [state for _, state in status], "never failed")

    await cold_start(dut, "cold_3200_fractional", 3.2e9, extra_checks=trim_and_return,
                     senses=DutySenses.from_skews(3.2e9, NOMINAL_SKEWS_PS), duty_case="duty_3200")


@cocotb.test()
async def cold_start_4000_integer(dut):
    """4.0 GHz in integer mode, with two phases' duty errors beyond the code's range."""
    await cold_start(dut, "cold_4000_integer", 4.0e9, senses=DutySenses([54.0, 46.0, 50.3, 49.6], [0.168] * 4),
                     duty_case="duty_beyond", at_ends=(True, True, False, False))


@cocotb.test()
async def cold_start_4000_fractional(dut):
    """4.0 GHz in fractional mode, A = 1."""
    await cold_start(dut, "cold_4000_fractional", 4.0e9, integer=False)


@cocotb.test()
async def cold_start_4800_fractional(dut):
    """4.8 GHz: N_int 19, A 205."""
    await cold_start(dut, "cold_4800_fractional", 4.8e9, senses=DutySenses.from_skews(4.8e9, NOMINAL_SKEWS_PS),
                     duty_case="duty_4800")


@cocotb.test()
async def cold_start_4000_slow(dut):
    """4.0 GHz in integer mode with the model fitted at ss: the kept tap within one tap of the lock point."""
    await cold_start(dut, "cold_4000_slow", 4.0e9, case_file=SLOW_CASE_FILE)


@cocotb.test()
async def cold_start_4800_slow(dut):
    """4.8 GHz with the model fitted at ss: the kept tap within one tap of the lock point."""
    await cold_start(dut, "cold_4800_slow", 4.8e9, case_file=SLOW_CASE_FILE)


async def off_the_ladder(dut, case, beyond_v):
    """The ring slowed or sped once the band is kept, so that the lock point lies beyond_v past the ladder's end."""
    parameters = load_case()
    checks = Checks(dut, case)
    n_integer, word, fractional = plan(4.0e9)
    ratio = calibration.closing_ratio(n_integer, 0)
    end_tap = calibration.HIGHEST_TAP if beyond_v > 0 else 0
    target_v = loop.vpreset(parameters, end_tap) + beyond_v
    bench = Loop(dut, parameters, case)
    moved = []

    # Move the ring's frequency as the preset search begins
    def move(b):
        if b.state == PRESET_STATE and not moved:
            scale = ratio * parameters.reference_hz / float(loop.frequency(parameters, int(dut.band.value), target_v))
            b.model.frequency_scale = scale
            moved.append(scale)
            dut._log.info("%s: ring scaled by %.4f, lock point at %.4f V, vpreset %.4f V at tap %d", case, scale,
                          target_v, loop.vpreset(parameters, end_tap), end_tap)

    bench.on_reference = move
    await bench.start()
    program(bench, n_integer, word, fractional)
    limit = 8 + BIAS_CYCLES + sum(LIMITS.values()) + 64
    ended = await bench.run(limit, until=lambda b: b.locked() or b.failed())
    bench.on_reference = None
    checks.check(ended, f"{'locked' if bench.locked() else 'cal_fail' if bench.failed() else 'neither'} after "
                 f"{bench.reference_count} reference cycles, limit {limit}")
    checks.check(bool(moved), "the ring was scaled as the preset search began")
    if not moved:
        return
    scale = moved[0]
    band, tap = int(dut.band.value), int(dut.pcode.value)
    checks.check(tap == end_tap, f"tap {tap}, the ladder's end {end_tap}")
    check_tap(checks, parameters, band, tap, ratio, scale)
    gains = [entry[2] for entry in bench.counts if entry[0] == "gain"]
    checks.check(gains == list(calibration.gain_taps(tap))[::-1],
                 f"gain counts at taps {gains}, expected {list(calibration.gain_taps(tap))[::-1]}")
    status = await read_register(bench, STATUS)
    result = await read_register(bench, TAP)
    checks.check(status & 8 and result & 0x40 and result & 0x3F == tap and not result & 0x80,
                 f"status {status:016b} and preset result {result:08b} show tap {tap} at the ladder's end")
    if bench.locked():
        first = len(bench.divided_edges)
        await bench.run(2 * LOCK_WINDOW)
        measured = measure_frequency(bench.divided_edges[first:])
        error_ppm = (measured / (n_integer * REFERENCE_HZ) - 1) * 1e6
        vctrl = bench.model.state()["vctrl"]
        checks.check(abs(error_ppm) <= FREQUENCY_PPM and abs(vctrl - target_v) < 0.005,
                     f"locked at {error_ppm:+.2f} ppm, vctrl {vctrl:.4f} V against the lock point {target_v:.4f} V")
    else:
        fail_state = (int(await read_register(bench, STATUS)) >> 8) & 0xF
        failed = bench.entered(FAILED)
        entered = bench.entered(fail_state)
        checks.check(failed is not None and entered is not None and failed - entered <= LIMITS.get(fail_state, 0) + 4,
                     f"failed in {STATES[fail_state]} after {None if failed is None or entered is None else failed - entered} "
                     "cycles there")
    dut._log.info("%s: %.1f CPU s", case, time.process_time() - bench.started)


@cocotb.test()
async def preset_above_ladder(dut):
    """A lock point 30 mV above tap 63: the search ends there, flags it, and the loop closes from it."""
    await off_the_ladder(dut, "above_ladder", 0.03)


@cocotb.test()
async def preset_below_ladder(dut):
    """A lock point 30 mV below tap 0: the search ends there, flags it, and the loop closes from it."""
    await off_the_ladder(dut, "below_ladder", -0.03)


@cocotb.test()
async def overrides(dut):
    """Band, preset and trim overrides and the pump table in place of the searches, the gain and the trim."""
    parameters = load_case()
    checks = Checks(dut, "overrides")
    n_integer, word, fractional = plan(4.0e9)
    band, tap, code = model_counts(parameters, n_integer, 0)
    tap = max(tap - 2, 0)
    trim_bits = 0b10010
    bench = Loop(dut, parameters, "overrides")
    await bench.start()
    bench.write(BAND, band)
    bench.write(PRESET, tap)
    bench.write(TABLE + band, code)
    bench.write(TRIM, trim_bits)
    duty_codes = [-7, 12, 3, -15]
    bench.write(DUTY_SETTING_LOW, duty_bits(duty_codes[0]) | duty_bits(duty_codes[1]) << 5)
    bench.write(DUTY_SETTING_HIGH, duty_bits(duty_codes[2]) | duty_bits(duty_codes[3]) << 5)
    bench.write(DUTY, DUTY_OVERRIDE | DUTY_TRACKING)
    program(bench, n_integer, word, fractional, USE_TABLE | BAND_OVERRIDE | TRIM_OVERRIDE | PRESET_OVERRIDE)
    await bench.run(BIAS_CYCLES + 30000, until=lambda b: b.locked() or b.failed())
    checks.check(bench.locked(), f"locked after {bench.reference_count} reference cycles")
    checks.check(int(dut.band.value) == band, f"band {int(dut.band.value)}, override {band}")
    checks.check(int(dut.pcode.value) == tap, f"tap {int(dut.pcode.value)}, override {tap}")
    checks.check(int(dut.icp.value) == code, f"pump code {int(dut.icp.value)}, table entry {code}")
    checks.check(int(dut.trim.value) == trim_bits, f"trim {int(dut.trim.value):05b}, override {trim_bits:05b}")
    checks.check(not bench.counts, f"{len(bench.counts)} counts taken, none expected")
    checks.check(bench.entered(TRIM_STATE) is None, "no trim search")
    result = await read_register(bench, TAP)
    checks.check(result == tap, f"preset result {result:08b}, the override's tap {tap} and no flag")

    # Load the duty codes without a search, and keep them with tracking asked for
    duty = Checks(dut, "duty_override")
    await bench.run(2 * LOCK_WINDOW)
    codes = [duty_value(int(getattr(dut, name).value)) for name in PHASES]
    duty.check(codes == duty_codes, f"duty codes {codes}, override {duty_codes}")
    duty.check(await read_duty_codes(bench) == duty_codes, "the code registers read the override")
    duty.check(not any(on for _, on in bench.sense_enabled), f"the senses never enabled ({bench.sense_enabled})")
    entered, left = bench.entered(DUTY_STATE), bench.entered(LOCKED)
    duty.check(entered is not None and left is not None and left - entered <= 2,
               f"the duty step took {None if entered is None or left is None else left - entered} reference cycles")
    control = await read_register(bench, DUTY)
    duty.check(control == DUTY_OVERRIDE | DUTY_TRACKING | DUTY_AT_END,
               f"duty control reads {control:03b}: override, tracking and the at-end bit for -15")
    setting = [await read_register(bench, DUTY_SETTING_LOW), await read_register(bench, DUTY_SETTING_HIGH)]
    duty.check(setting == [duty_bits(-7) | duty_bits(12) << 5, duty_bits(3) | duty_bits(-15) << 5],
               f"the setting registers read {setting} as written")
    duty.check(bench.locked(), "still locked")


@cocotb.test()
async def preset_override_refused(dut):
    """A preset override above tap 63 is flagged, and the sequencer refuses to start on it."""
    parameters = load_case()
    checks = Checks(dut, "preset_refused")
    bench = Loop(dut, parameters, "preset_refused")
    await bench.start()
    bench.write(PRESET, 64)
    program(bench, 16, 0, False, PRESET_OVERRIDE)
    biased = []
    bench.on_reference = lambda b: biased.append(b.bias)
    await bench.run(64, until=lambda b: b.failed())
    status = await read_register(bench, STATUS)
    result = await read_register(bench, TAP)
    setting = await read_register(bench, PRESET)
    checks.check(bench.failed(), f"cal_fail after {bench.reference_count} reference cycles for a preset override of 64")
    checks.check(result & 0x80 and not status & 4 and (status >> 8) & 0xF == 0,
                 f"override flag set in the preset result ({result:08b}), no ratio flag and idle as the failed state "
                 f"in the status ({status:016b})")
    checks.check(setting == 64, f"the preset register reads {setting}, as written")
    checks.check(not any(biased), "bias never enabled")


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

    # Slow the ring to 2% below the divider's highest ratio where its top band reaches that ratio
    scale = min(1.0, 0.98 * n_integer * REFERENCE_HZ / top)
    checks.check(n_integer * REFERENCE_HZ > top * scale, f"N_int {n_integer} asks {n_integer * 0.25:.2f} GHz, "
                 f"above the top band's {top * scale / 1e9:.3f} GHz with the ring scaled by {scale:.4f}")
    bench = Loop(dut, parameters, "out_of_range")
    bench.model.frequency_scale = scale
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


TRACKING_STILL_WINDOWS = 16
TRACKING_DRIFT_WINDOWS = 12
TRACKING_DRIFT_PCT = 0.6
TRACKING_SETTLE_WINDOWS = 6


@cocotb.test()
async def duty_tracking(dut):
    """Tracking after locked: 16 lock windows at a still duty leave every code alone, then ck0's duty rises by 0.6%
    over 12 windows and its code follows it down, one step at a time, to the code that duty_search keeps."""
    parameters = load_case()
    checks = Checks(dut, "duty_tracking")
    n_integer, word, fractional = plan(4.0e9)
    senses = DutySenses.from_skews(4.0e9, NOMINAL_SKEWS_PS, offsets=(0.05, -0.04, 0.0, 0.03))
    bench = Loop(dut, parameters, "duty_tracking")
    bench.senses = senses
    await bench.start()
    bench.write(DUTY, DUTY_TRACKING)
    program(bench, n_integer, word, fractional)
    await bench.run(BIAS_CYCLES + 40000, until=lambda b: b.locked() or b.failed())
    if not checks.check(bench.locked(), f"locked after {bench.reference_count} reference cycles"):
        return
    kept = await check_duty(checks, bench, senses)
    checks.check(len(bench.sense_enabled) == 2 and bench.sense_enabled[-1][1],
                 f"the senses on from the search into locked without a break ({bench.sense_enabled})")

    # Hold the duty still
    still_from = bench.reference_count
    await bench.run(TRACKING_STILL_WINDOWS * LOCK_WINDOW + 64)
    moves = [(cycle, codes) for cycle, codes in bench.codes_seen if cycle > still_from]
    checks.check(not moves, f"codes {kept} held through {TRACKING_STILL_WINDOWS} lock windows at a still duty, "
                 f"moves {moves}")
    checks.check(bool(int(dut.dcc_enable.value)) and bench.locked(), "the senses still enabled and still locked")

    # Raise ck0's duty steadily
    drift_from = bench.reference_count
    drift_cycles = TRACKING_DRIFT_WINDOWS * LOCK_WINDOW
    start_d0 = senses.d0[0]

    def drift(b):
        elapsed = min(b.reference_count - drift_from, drift_cycles)
        b.senses.d0[0] = start_d0 + TRACKING_DRIFT_PCT * elapsed / drift_cycles

    bench.on_reference = drift
    await bench.run(drift_cycles + TRACKING_SETTLE_WINDOWS * LOCK_WINDOW)
    bench.on_reference = None
    final = [duty_value(int(getattr(dut, name).value)) for name in PHASES]
    expected, _ = calibration.duty_search(senses.sign_at(0))
    followed = [codes[0] for cycle, codes in bench.codes_seen if cycle > drift_from]
    steps = [later - earlier for earlier, later in zip([kept[0]] + followed, followed)]
    checks.check(final[0] == expected, f"ck0 code {final[0]:+d} after its duty rose {TRACKING_DRIFT_PCT}%, "
                 f"duty_search gives {expected:+d} on the moved duty, from {kept[0]:+d}")
    checks.check(all(step == -1 for step in steps), f"ck0 followed one step down at a time: {followed}")
    checks.check(final[1:] == kept[1:], f"the other codes held at {kept[1:]}: {final[1:]}")
    checks.check(bench.locked() and bench.restarts() == 0, "still locked with no restart")
    checks.figure("duty_tracking_steps", len(steps))
    dut._log.info("duty_tracking: ck0 from %+d to %+d in %d steps, %.1f CPU s", kept[0], final[0], len(steps),
                  time.process_time() - bench.started)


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


# Band and preset search alone, their counts taken from the model's frequencies

async def search_once(dut, count_of, n_integer, word, gain_target=calibration.GAIN_TARGET):
    """Run the band search, the preset search and the gain measurement, answering each count request with
    count_of(kind, band, tap, window), kind being "band", "preset" or "gain".

    Returns the band, the tap, whether the tap is at the ladder's end, the code, the counts as
    (kind, band, tap, window, count, None), and whether it failed.
    """
    await FallingEdge(dut.clock)
    dut.n_integer.value = n_integer
    dut.word.value = word
    dut.gain_target.value = gain_target
    counts = []
    failed = False
    for kind, start in (("band", dut.start_search), ("preset", dut.start_preset), ("gain", dut.start_gain)):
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
            band, tap, window = int(dut.band.value), int(dut.tap.value), int(dut.count_window.value)
            count = count_of(kind, band, tap, window)
            await Timer((window + HANDSHAKE) * PERIOD_PS, "ps")
            await FallingEdge(dut.clock)
            if count is None:
                dut.count_stopped.value = 1
            else:
                dut.count.value = count
                dut.count_done.value = 1
                counts.append((kind, band, tap, window, count, None))
            await FallingEdge(dut.clock)
            dut.count_done.value = 0
            dut.count_stopped.value = 0
        if failed:
            break
    await FallingEdge(dut.clock)
    await ReadOnly()
    return (int(dut.band.value), int(dut.tap.value), bool(int(dut.tap_at_end.value)), int(dut.pump_code.value), counts,
            failed)


async def start_search_block(dut):
    for name in ("start_search", "start_preset", "start_gain", "load_band", "load_tap", "count_done", "count_stopped"):
        getattr(dut, name).value = 0
    dut.count.value = 0
    dut.band_preset.value = 0
    dut.tap_preset.value = 0
    dut.n_integer.value = 16
    dut.word.value = 0
    dut.gain_target.value = calibration.GAIN_TARGET
    dut.reset_n.value = 0
    cocotb.start_soon(Clock(dut.clock, PERIOD_PS, unit="ps").start())
    await Timer(3 * PERIOD_PS, "ps")
    await FallingEdge(dut.clock)
    dut.reset_n.value = 1


def calibration_choice(counts, n_integer, word, gain_target=calibration.GAIN_TARGET):
    """Band, tap and code that model/calibration.py gives for the logic's own counts, taken in the logic's order.

    Each count is (kind, band, tap, window, count, ratio). A choice is None when the logic counted a band or tap
    that the rules do not ask for, or left one out, and the code is None when the gain counts were not taken at
    the gain taps about the tap.
    """
    searched = deque((band, count) for kind, band, tap, window, count, _ in counts if kind == "band")
    presets = deque((tap, window, count) for kind, band, tap, window, count, _ in counts if kind == "preset")
    gains = [(tap, count) for kind, band, tap, window, count, _ in counts if kind == "gain"]

    def band_count_of(band):
        if not searched or searched[0][0] != band:
            raise LookupError(band)
        return searched.popleft()[1]

    def tap_count_of(tap, window):
        if not presets or presets[0][:2] != (tap, window):
            raise LookupError(tap)
        return presets.popleft()[2]

    try:
        band = calibration.choose_band(band_count_of, n_integer, word)
        band = None if searched else band
    except LookupError:
        band = None
    try:
        tap, _ = calibration.choose_tap(tap_count_of, calibration.closing_ratio(n_integer, word))
        tap = None if presets else tap
    except LookupError:
        tap = None
    code = None
    if tap is not None and [entry[0] for entry in gains] == list(calibration.gain_taps(tap))[::-1]:
        code = calibration.pump_code(gains[0][1], gains[1][1], gain_target)
    return band, tap, code


@cocotb.test()
async def search_sweep(dut):
    """Every target from 3.2 to 4.8 GHz in 10 MHz steps: the kept band reaches it, and the kept tap lies within one
    tap of the lock point at the closing ratio."""
    parameters = load_case()
    checks = Checks(dut, "sweep")
    generator = random.Random(SWEEP_SEED)
    await start_search_block(dut)
    started = time.process_time()
    misses = 0
    worst = 0.0
    for step in range(161):
        target_hz = 3.2e9 + step * 10e6
        n_integer, word, fractional = plan(round(target_hz))
        programmed = float(programmed_hz(n_integer, word, fractional))
        word = word if fractional else 0
        ratio = calibration.closing_ratio(n_integer, word)

        # Count with a random phase against the window
        def count_of(kind, band, tap, window):
            exact = ideal_count(parameters, band, tap, window, n_integer if kind == "band" else ratio)
            return math.floor(exact + generator.random())

        band, tap, at_end, code, counts, failed = await search_once(dut, count_of, n_integer, word)
        expected_band, expected_tap, expected_code = calibration_choice(counts, n_integer, word)
        try:
            vctrl = loop.lock_voltage(parameters, band, programmed)
            point = lock_tap(parameters, band, ratio)
        except loop.ParameterError:
            vctrl = point = None
        reaches = vctrl is not None and 0.15 <= vctrl <= parameters.vdd - 0.15
        near = point is not None and abs(tap - point) < 1
        worst = max(worst, abs(tap - point)) if point is not None else worst
        passed = (not failed and band == expected_band and tap == expected_tap and code == expected_code and reaches
                  and near and at_end == (tap in (0, calibration.HIGHEST_TAP)))
        misses += not passed
        text = (f"{programmed / 1e9:.5f} GHz: band {band} (expected {expected_band}), tap {tap} (expected "
                f"{expected_tap}, lock point {'none' if point is None else f'{point:.2f}'}), code {code} (expected "
                f"{expected_code}), lock at {'none' if vctrl is None else f'{vctrl:.3f} V'}")
        if not passed:
            text += f", counts {counts}"
        if passed:
            if step % 20 == 0:
                dut._log.info("sweep: %s", text)
        else:
            checks.check(False, text)
    checks.check(misses == 0, f"{misses} of 161 targets missed")
    checks.figure("sweep_misses", misses)
    checks.figure("sweep_worst_tap_distance", worst)
    dut._log.info("sweep: 161 targets in %.1f CPU s, the kept tap at most %.2f taps from the lock point",
                  time.process_time() - started, worst)


@cocotb.test()
async def full_lock_sweep(dut):
    """Every target from 3.2 to 4.8 GHz in 10 MHz steps, from cold start to locked, with vctrl inside its range and
    the kept tap within one tap of the lock point."""
    parameters = load_case()
    checks = Checks(dut, "full_sweep")
    started = time.process_time()
    misses = 0
    steps = int(os.environ.get("LOGIC_SWEEP_STEPS", str(SWEEP_STEPS)))
    lowest_v, highest_v = loop.vpreset(parameters, 0), loop.vpreset(parameters, calibration.HIGHEST_TAP)
    for programmed, n_integer, word, fractional in sweep_targets(steps):
        ratio = calibration.closing_ratio(n_integer, word if fractional else 0)
        bench = Loop(dut, parameters, "full_sweep")
        await bench.start()
        program(bench, n_integer, word, fractional)
        await bench.run(BIAS_CYCLES + 40000, until=lambda b: b.locked() or b.failed())
        band, tap = int(dut.band.value), int(dut.pcode.value)
        vctrl = bench.model.state()["vctrl"]
        inside = 0.15 <= vctrl <= parameters.vdd - 0.15
        try:
            point = lock_tap(parameters, band, ratio)
        except loop.ParameterError:
            point = None
        point_v = None if point is None else (parameters.vpreset_v
                                              + (point - calibration.MIDDLE_TAP) * parameters.vpreset_step_v)
        on_ladder = point is not None and 0 <= point <= calibration.HIGHEST_TAP
        near = point is not None and abs(tap - point) < 1
        passed = bench.locked() and inside and bench.restarts() == 0 and near
        misses += not passed
        steps_taken, _, _ = step_durations(bench.history, bench.reference_count)
        text = (f"{programmed / 1e9:.5f} GHz: {'locked' if bench.locked() else 'not locked'} after "
                f"{bench.reference_count} cycles in band {band}, tap {tap}, code {int(dut.icp.value)}, trim "
                f"{trim_value(int(dut.trim.value))}, lock point at ratio {ratio} at tap "
                f"{'none' if point is None else f'{point:.2f}'}{'' if on_ladder else ' (off the ladder)'}, vctrl "
                f"{vctrl:.3f} V, {bench.restarts()} restarts")
        dut._log.info("full_sweep: %s%s (%.0f CPU s so far)", "" if passed else "MISS ", text,
                      time.process_time() - started)
        checks.figure("full_sweep_target", dict(
            hz=programmed, n_integer=n_integer, word=word if fractional else 0, closing_ratio=ratio,
            locked=bench.locked(), vctrl=vctrl, band=band, tap=tap, at_end=tap in (0, calibration.HIGHEST_TAP),
            lock_tap=point, lock_v=point_v, ladder_lowest_v=lowest_v, ladder_highest_v=highest_v,
            tap_distance=None if point is None else tap - point, code=int(dut.icp.value),
            preset_cycles=steps_taken["preset"], cycles=bench.reference_count, restarts=bench.restarts()))
        if not passed:
            checks.check(False, text)
    checks.check(misses == 0, f"{misses} of {steps} targets missed")
    checks.figure("full_sweep_misses", misses)
    dut._log.info("full_sweep: %d targets in %.1f CPU s", steps, time.process_time() - started)


# Start-up sequence and its timing

STARTUP_STEPS = ("reset", "settle", "search", "preset", "gain", "close", "trim", "return", "duty")
STEP_OF_STATE = {0: "reset", 1: "settle", SEARCH: "search", PRESET_STATE: "preset", GAIN_STATE: "gain", CLOSE: "close",
                 TRIM_STATE: "trim", RETURN: "return", DUTY_STATE: "duty"}
# The sequencer's moves with run held high; close goes straight to return under the trim override
NEXT_STATES = {0: {1, FAILED}, 1: {SEARCH}, SEARCH: {PRESET_STATE, FAILED}, PRESET_STATE: {GAIN_STATE, FAILED},
               GAIN_STATE: {CLOSE, FAILED}, CLOSE: {TRIM_STATE, RETURN, FAILED}, TRIM_STATE: {RETURN, SEARCH, FAILED},
               RETURN: {DUTY_STATE, FAILED}, DUTY_STATE: {LOCKED, SEARCH, FAILED}, LOCKED: {SEARCH}, FAILED: set()}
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
                   and earlier in (TRIM_STATE, DUTY_STATE, LOCKED))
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
        band, tap, code = int(dut.band.value), int(dut.pcode.value), int(dut.icp.value)
        trim = trim_value(int(dut.trim.value))
        vctrl = bench.model.state()["vctrl"]
        ratio = calibration.closing_ratio(n_integer, word if fractional else 0)
        try:
            distance = tap - lock_tap(parameters, band, ratio)
        except loop.ParameterError:
            distance = None
        checks.check(locked and locked_cycle is not None, f"{label}: locked after {bench.reference_count} reference "
                     f"cycles, the sequencer locked from cycle {locked_cycle}")
        checks.check(distance is not None and abs(distance) < 1,
                     f"{label}: tap {tap}, {'no lock point' if distance is None else f'{distance:+.2f} taps'} from the "
                     f"lock point at ratio {ratio}")
        checks.check(not bench.failed(), f"{label}: no cal_fail")
        checks.check(restarts == 0, f"{label}: {restarts} restarts")
        checks.check(bench.control_errors == 0,
                     f"{label}: {bench.control_errors} control values outside the model's range")

        # Follow vctrl from the return to the fraction until well after locked
        tail = return_tail = move = None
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
                move = 1e3 * float(np.max(np.abs(means - final)))
                text = (f"{label}: the 16-cycle mean of vctrl within 1 mV of its final {final:.4f} V from "
                        f"{return_tail} cycles after the return, {tail} after locked, at most {move:.1f} mV from it "
                        "after the return")
            checks.check(return_tail is not None, text)
            checks.check(bench.locked() and bench.restarts() == 0, f"{label}: still locked {TAIL_CYCLES} cycles later")
        bench.on_reference = None
        checks.figure("startup_target", dict(n_integer=n_integer, word=word, fractional=fractional, steps=steps,
                                             locked_cycles=locked_cycle, tail_cycles=tail,
                                             return_tail_cycles=return_tail, return_move_mv=move, band=band, tap=tap,
                                             tap_distance=distance, pump_code=code, trim=trim, vctrl_v=vctrl,
                                             locked=locked, cal_fail=bench.failed(), restarts=restarts,
                                             history=bench.history))
        dut._log.info("startup: %s %s, steps %s, band %d, tap %d, code %d, trim %d, vctrl %.4f V, tail %s (%.1f CPU s)",
                      label, f"locked at cycle {locked_cycle}" if locked else "NOT LOCKED", steps, band, tap, code,
                      trim, vctrl, tail, time.process_time() - bench.started)
