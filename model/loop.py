"""Edge-by-edge loop model"""

import json
import math
from collections import namedtuple
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from numba import njit

LOWEST_RATIO = 9
HIGHEST_RATIO = 24
LOWEST_PUMP_CODE = 1
HIGHEST_PUMP_CODE = 63
HIGHEST_TRIM = 15
HIGHEST_BAND = 15
MIDDLE_TAP = 32
HIGHEST_TAP = 63
WORD_BITS = 10
# The pump's output stage leaves the current to the switch, so up current stops once vcp is this near vdd
# and down current once vcp is this near ground, judged at the start of each interval between events
PUMP_HEADROOM_V = 0.1


class ParameterError(ValueError):
    """A parameter or control is missing, not finite or out of range; the message names it."""


@dataclass(frozen=True)
class Parameters:
    source: str
    vdd: float
    reference_hz: float
    oscillator_vctrl: tuple
    oscillator_hz: dict
    divider_delay_s: float
    pump_unit_a: float
    pump_mismatch: float
    leakage_a: float
    trim_step_a: float
    reset_pulse_s: float
    r1_ohm: float
    c1_f: float
    c2_f: float
    r3_ohm: float
    c3_f: float
    vpreset_v: float
    vpreset_step_v: float

    def __post_init__(self):
        check_parameters(self)


NUMBERS = ("vdd", "reference_hz", "divider_delay_s", "pump_unit_a", "pump_mismatch", "leakage_a", "trim_step_a",
           "reset_pulse_s", "r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f", "vpreset_v", "vpreset_step_v")
POSITIVE = ("vdd", "reference_hz", "pump_unit_a", "r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f", "vpreset_v")
NOT_NEGATIVE = ("divider_delay_s", "trim_step_a", "reset_pulse_s", "vpreset_step_v")


def finite_number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ParameterError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{name} is not finite ({value})")
    return float(value)


def check_parameters(parameters):
    """Refuse a non-finite, negative or inconsistent parameter, naming it."""
    if not isinstance(parameters.source, str) or not parameters.source:
        raise ParameterError("source must name the run or file that measured the parameters")
    for name in NUMBERS:
        finite_number(getattr(parameters, name), name)
    for name in POSITIVE:
        if getattr(parameters, name) <= 0:
            raise ParameterError(f"{name} must be positive, not {getattr(parameters, name)}")
    for name in NOT_NEGATIVE:
        if getattr(parameters, name) < 0:
            raise ParameterError(f"{name} must not be negative, not {getattr(parameters, name)}")
    if not -0.5 < parameters.pump_mismatch < 0.5:
        raise ParameterError(f"pump_mismatch {parameters.pump_mismatch} is outside -0.5..0.5")

    # Keep the ladder inside the supply
    for tap in (0, HIGHEST_TAP):
        level = parameters.vpreset_v + (tap - MIDDLE_TAP) * parameters.vpreset_step_v
        if not 0 < level < parameters.vdd:
            raise ParameterError(f"vpreset at tap {tap} is {level:.4f} V, outside 0..vdd ({parameters.vdd} V): "
                                 f"vpreset_step_v {parameters.vpreset_step_v} must be one tap's step")

    # Check the oscillator's fit points
    points = parameters.oscillator_vctrl
    if len(points) < 2:
        raise ParameterError("oscillator_vctrl needs two points or more")
    for k, value in enumerate(points):
        finite_number(value, f"oscillator_vctrl[{k}]")
    if any(b <= a for a, b in zip(points[:-1], points[1:])):
        raise ParameterError(f"oscillator_vctrl must ascend, not {points}")
    if not parameters.oscillator_hz:
        raise ParameterError("oscillator_hz holds no band")
    for band, values in parameters.oscillator_hz.items():
        check_band(band)
        if len(values) != len(points):
            raise ParameterError(f"oscillator_hz[{band}] has {len(values)} values for {len(points)} points")
        for k, value in enumerate(values):
            if finite_number(value, f"oscillator_hz[{band}][{k}]") <= 0:
                raise ParameterError(f"oscillator_hz[{band}][{k}] must be positive, not {value}")


def check_band(band, parameters=None):
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band <= HIGHEST_BAND:
        raise ParameterError(f"band must be an integer 0..{HIGHEST_BAND}, not {band!r}")
    if parameters is not None and int(band) not in parameters.oscillator_hz:
        raise ParameterError(f"band {band} was not measured (measured: {sorted(parameters.oscillator_hz)})")
    return int(band)


def check_integer(value, name, lowest, highest):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not lowest <= value <= highest:
        raise ParameterError(f"{name} must be an integer {lowest}..{highest}, not {value!r}")
    return int(value)


def check_ratio(ratio):
    return check_integer(ratio, "ratio", LOWEST_RATIO, HIGHEST_RATIO)


def check_pump_code(code):
    return check_integer(code, "pump_code", LOWEST_PUMP_CODE, HIGHEST_PUMP_CODE)


def check_trim_code(code):
    return check_integer(code, "trim_code", -HIGHEST_TRIM, HIGHEST_TRIM)


def check_tap(tap):
    return check_integer(tap, "tap", 0, HIGHEST_TAP)


def vpreset(parameters, tap):
    """vpreset (V) at a ladder tap: vpreset_v at MIDDLE_TAP and vpreset_step_v a tap."""
    return parameters.vpreset_v + (check_tap(tap) - MIDDLE_TAP) * parameters.vpreset_step_v


def check_word(word):
    """The first stage's input A, whose LSB the register holds high."""
    word = check_integer(word, "word", 0, 2 ** WORD_BITS - 1)
    if word % 2 == 0:
        raise ParameterError(f"word must be odd, since its LSB is held high, not {word}")
    return word


def fractional_ratios(n_integer, word, cycles, dither=True):
    """One ratio a divided period from the modulator, after checking N_int and the word."""
    from . import mash
    check_ratio(n_integer)
    return mash.ratios(n_integer, check_word(word), cycles, dither)


def load_parameters(path):
    """Parameters from a JSON file; ParameterError names a missing or non-finite value."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ParameterError(f"{path} cannot be read as JSON: {error}") from None
    if not isinstance(data, dict):
        raise ParameterError(f"{path} does not hold a JSON object")
    values = {}
    for field in fields(Parameters):
        if field.name not in data:
            raise ParameterError(f"{path} has no {field.name}")
        values[field.name] = data[field.name]
    if not isinstance(values["oscillator_vctrl"], list):
        raise ParameterError(f"oscillator_vctrl in {path} must be a list")
    if not isinstance(values["oscillator_hz"], dict):
        raise ParameterError(f"oscillator_hz in {path} must map bands to lists")
    values["oscillator_vctrl"] = tuple(values["oscillator_vctrl"])
    bands = {}
    for key, row in values["oscillator_hz"].items():
        try:
            band = int(key)
        except ValueError:
            raise ParameterError(f"oscillator_hz in {path} has a band {key!r} that is not an integer") from None
        if not isinstance(row, list):
            raise ParameterError(f"oscillator_hz[{key}] in {path} must be a list")
        bands[band] = tuple(row)
    values["oscillator_hz"] = bands
    return Parameters(**values)


def save_parameters(parameters, path, note):
    """Write the parameters as JSON with a note that says what generated them."""
    check_parameters(parameters)
    data = {"note": note}
    for field in fields(Parameters):
        value = getattr(parameters, field.name)
        if field.name == "oscillator_vctrl":
            value = [float(v) for v in value]
        elif field.name == "oscillator_hz":
            value = {str(band): [float(v) for v in row] for band, row in sorted(value.items())}
        elif field.name != "source":
            value = float(value)
        data[field.name] = value
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def fit_coefficients(parameters, band):
    """Least-squares cubic of frequency in (vctrl - vdd/2), highest power first, and its vctrl range."""
    band = check_band(band, parameters)
    points = np.array(parameters.oscillator_vctrl)
    degree = min(3, len(points) - 1)
    coefficients = np.polyfit(points - parameters.vdd / 2, np.array(parameters.oscillator_hz[band]), degree)
    return np.concatenate([np.zeros(3 - degree), coefficients]), points[0], points[-1]


def frequency(parameters, band, vctrl):
    """Ring frequency (Hz) of the band's fit, held at the end values outside the fit points."""
    coefficients, lowest, highest = fit_coefficients(parameters, band)
    held = np.clip(np.asarray(vctrl, dtype=float), lowest, highest)
    return np.polyval(coefficients, held - parameters.vdd / 2)


def kvco(parameters, band, vctrl):
    """df/dvctrl (Hz/V) of the fit, zero outside the fit points."""
    coefficients, lowest, highest = fit_coefficients(parameters, band)
    vctrl = np.asarray(vctrl, dtype=float)
    slope = np.polyval(np.polyder(coefficients), vctrl - parameters.vdd / 2)
    return np.where((vctrl >= lowest) & (vctrl <= highest), slope, 0.0)


def lock_voltage(parameters, band, target_hz):
    """vctrl where the band's fit gives the target; the lowest such voltage if there are several."""
    from scipy.optimize import brentq
    coefficients, lowest, highest = fit_coefficients(parameters, band)
    target_hz = finite_number(target_hz, "target_hz")
    grid = np.linspace(lowest, highest, 401)
    excess = np.polyval(coefficients, grid - parameters.vdd / 2) - target_hz
    exact = np.nonzero(excess == 0)[0]
    if exact.size:
        return float(grid[exact[0]])
    crossings = np.nonzero(np.sign(excess[:-1]) != np.sign(excess[1:]))[0]
    if crossings.size == 0:
        raise ParameterError(f"band {band} does not reach {target_hz / 1e9:.4f} GHz between {lowest} and {highest} V "
                             f"({excess[0] + target_hz:.4g} to {excess[-1] + target_hz:.4g} Hz)")
    k = crossings[0]
    return float(brentq(lambda v: np.polyval(coefficients, v - parameters.vdd / 2) - target_hz,
                        grid[k], grid[k + 1], xtol=1e-12))


# Loop symbols, named once: T reference period, Icp = pump_code * pump_unit_a the up current,
# Icp (1 + m) the down current with mismatch m, e = t_divided - t_reference the detector's time error,
# R1 C1 the zero branch and C2 the holding capacitor on vcp, R3 C3 the pole into vctrl,
# f(vctrl) the ring frequency, phi the ring phase in cycles, N the divider ratio in force

REFERENCE, DIVIDED, RESET, WAKE = 0, 1, 2, 3
KINDS = ("reference", "divided", "reset", "wake")

# Places in the state array
TIME, VCP, ZERO, VCTRL, PHASE, UP, DN, UP_TIME, DN_TIME, BBPD, REFERENCE_INDEX, PENDING, FORCED, WAKE_TIME, \
    CYCLES = range(15)
STATE_SIZE = 15

# Places in the control array
PUMP_CODE, TRIM_CODE, PRESET, TAP, ENABLE, RATIO, RUNNING, SCALE = range(8)
CONTROL_SIZE = 8

# Places in the constant array
PERIOD, DELAY, UNIT, MISMATCH, LEAKAGE, TRIM_STEP, RESET_PULSE, VDD, HEADROOM, VPRESET, VPRESET_STEP = range(11)

# Places in the filter's modal array: eigenvalues, modes to nodes, nodes to modes, input, R3 C3
LAMBDA, TO_NODES, TO_MODES, INPUT, TAU3 = 0, 3, 12, 21, 24
FILTER_SIZE = 25

# Integrate the ring phase over an interval by eight Gauss-Legendre points
GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(8)
PHASE_TOLERANCE = 1e-10
NEWTON_STEPS = 60


def filter_modes(parameters):
    """Modes of C dx/dt = -G x + e_vcp I, with the zero eigenvalue (total charge) kept exact."""
    p = parameters

    # Nodes vcp, zero, vctrl
    capacitance = np.array([p.c2_f, p.c1_f, p.c3_f])
    g1, g3 = 1 / p.r1_ohm, 1 / p.r3_ohm
    conductance = np.array([[g1 + g3, -g1, -g3], [-g1, g1, 0.0], [-g3, 0.0, g3]])
    root = np.sqrt(capacitance)
    symmetric = conductance / np.outer(root, root)

    # Split off the charge mode, then solve the other two in its complement
    charge_mode = root / np.linalg.norm(root)
    complement = np.linalg.qr(np.column_stack([charge_mode, np.eye(3)]))[0][:, 1:3]
    rates, vectors = np.linalg.eigh(complement.T @ symmetric @ complement)
    modes = np.column_stack([charge_mode, complement @ vectors])

    packed = np.empty(FILTER_SIZE)
    packed[LAMBDA:LAMBDA + 3] = np.concatenate([[0.0], -rates])
    packed[TO_NODES:TO_NODES + 9] = (modes / root[:, None]).ravel()
    packed[TO_MODES:TO_MODES + 9] = (modes.T * root[None, :]).ravel()
    packed[INPUT:INPUT + 3] = modes[0, :] / root[0]
    packed[TAU3] = p.r3_ohm * p.c3_f
    return packed


def fit_array(parameters, band):
    coefficients, lowest, highest = fit_coefficients(parameters, band)
    return np.concatenate([coefficients, [lowest, highest, parameters.vdd / 2]])


def constant_array(parameters):
    p = parameters
    packed = np.empty(11)
    packed[[PERIOD, DELAY, UNIT, MISMATCH, LEAKAGE, TRIM_STEP, RESET_PULSE, VDD, HEADROOM, VPRESET, VPRESET_STEP]] = (
        1 / p.reference_hz, p.divider_delay_s, p.pump_unit_a, p.pump_mismatch, p.leakage_a, p.trim_step_a,
        p.reset_pulse_s, p.vdd, PUMP_HEADROOM_V, p.vpreset_v, p.vpreset_step_v)
    return packed


@njit
def pump_current(state, controls, constants):
    """I into vcp: Icp up, Icp (1 + m) down, leakage and trim bleed, each stopped near its rail."""
    icp = controls[PUMP_CODE] * constants[UNIT]
    source = state[UP] * icp
    sink = state[DN] * icp * (1 + constants[MISMATCH])
    bleed = constants[LEAKAGE] + controls[TRIM_CODE] * constants[TRIM_STEP]
    if bleed > 0:
        source += bleed
    else:
        sink -= bleed

    # Stop the current that would drive vcp into a rail
    if state[VCP] >= constants[VDD] - constants[HEADROOM]:
        source = 0.0
    if state[VCP] <= constants[HEADROOM]:
        sink = 0.0
    return source - sink


@njit
def held_voltage(controls, constants):
    return constants[VPRESET] + (controls[TAP] - MIDDLE_TAP) * constants[VPRESET_STEP]


@njit
def vctrl_terms(state, current, controls, constants, modes):
    """vctrl(s) = k0 + k1 s + k2 exp(l2 s) + k3 exp(l3 s) over the interval, as [k0, k1, k2, l2, k3, l3]."""
    terms = np.zeros(6)

    # Relax vctrl through R3 C3 towards the held vcp
    if controls[PRESET] > 0.5:
        hold = held_voltage(controls, constants)
        terms[0] = hold
        terms[2] = state[VCTRL] - hold
        terms[3] = -1 / modes[TAU3]
        terms[5] = -1 / modes[TAU3]
        return terms

    # Integrate the charge mode, z0(s) = z0 + b0 I s
    nodes = state[VCP:VCTRL + 1]
    z0 = 0.0
    for j in range(3):
        z0 += modes[TO_MODES + j] * nodes[j]
    row = modes[TO_NODES + 6:TO_NODES + 9]
    terms[0] = row[0] * z0
    terms[1] = row[0] * modes[INPUT] * current

    # Decay the other modes to their particular values, zi(s) = (zi + bi I/li) exp(li s) - bi I/li
    for i in range(1, 3):
        zi = 0.0
        for j in range(3):
            zi += modes[TO_MODES + 3 * i + j] * nodes[j]
        rate = modes[LAMBDA + i]
        particular = modes[INPUT + i] * current / rate
        terms[0] -= row[i] * particular
        terms[2 * i] = row[i] * (zi + particular)
        terms[2 * i + 1] = rate
    return terms


@njit
def vctrl_at(terms, s):
    return terms[0] + terms[1] * s + terms[2] * np.exp(terms[3] * s) + terms[4] * np.exp(terms[5] * s)


@njit
def advance_nodes(state, current, controls, constants, modes, s):
    """Filter node voltages s after the state, exactly, for a constant current."""
    if controls[PRESET] > 0.5:
        hold = held_voltage(controls, constants)
        state[VCP] = hold
        state[ZERO] = hold
        state[VCTRL] = hold + (state[VCTRL] - hold) * np.exp(-s / modes[TAU3])
        return

    # Step each mode, then return to node voltages
    nodes = state[VCP:VCTRL + 1].copy()
    moved = np.zeros(3)
    for i in range(3):
        zi = 0.0
        for j in range(3):
            zi += modes[TO_MODES + 3 * i + j] * nodes[j]
        rate = modes[LAMBDA + i]
        if i == 0:
            zi += modes[INPUT] * current * s
        else:
            particular = modes[INPUT + i] * current / rate
            zi = (zi + particular) * np.exp(rate * s) - particular
        for j in range(3):
            moved[j] += modes[TO_NODES + 3 * j + i] * zi
    state[VCP] = moved[0]
    state[ZERO] = moved[1]
    state[VCTRL] = moved[2]


@njit
def ring_frequency(vctrl, fit):
    """f(vctrl) from the cubic fit [c3, c2, c1, c0, lowest, highest, vdd/2], held at the fit's ends."""
    x = min(max(vctrl, fit[4]), fit[5]) - fit[6]
    return ((fit[0] * x + fit[1]) * x + fit[2]) * x + fit[3]


@njit
def phase_gain(terms, s, fit, scale):
    """phi(s) = scale * integral of f(vctrl(u)) du over [0, s], by Gauss-Legendre."""
    total = 0.0
    for k in range(GAUSS_NODES.size):
        u = s * (GAUSS_NODES[k] + 1) / 2
        total += GAUSS_WEIGHTS[k] * ring_frequency(vctrl_at(terms, u), fit)
    return scale * total * s / 2


@njit
def count_time(terms, target, limit, gained, fit, scale):
    """s in [0, limit] where phi(s) = target, by Newton's method kept inside a shrinking bracket."""
    if target <= 0:
        return 0.0
    low, high = 0.0, limit
    s = limit * target / gained
    for _ in range(NEWTON_STEPS):
        excess = phase_gain(terms, s, fit, scale) - target
        if abs(excess) < PHASE_TOLERANCE:
            break
        if excess > 0:
            high = s
        else:
            low = s
        rate = scale * ring_frequency(vctrl_at(terms, s), fit)
        trial = s - excess / rate
        s = trial if low < trial < high else (low + high) / 2
    return s


@njit
def step(state, controls, constants, fit, modes):
    """Advance to the next event, apply it to the detector, and return its kind."""
    now = state[TIME]
    if controls[ENABLE] < 0.5:
        state[UP] = 0.0
        state[DN] = 0.0

    # Find the next reference edge, reset or wake
    until = state[REFERENCE_INDEX] * constants[PERIOD]
    kind = REFERENCE
    if state[UP] > 0.5 and state[DN] > 0.5:
        reset = max(state[UP_TIME], state[DN_TIME]) + constants[RESET_PULSE]
        if reset < until:
            until, kind = reset, RESET
    if 0 <= state[WAKE_TIME] < until:
        until, kind = state[WAKE_TIME], WAKE

    # Hold the current and the shape of vctrl until then
    current = pump_current(state, controls, constants)
    terms = vctrl_terms(state, current, controls, constants, modes)
    scale = controls[SCALE] if controls[RUNNING] > 0.5 else 0.0

    # Find a count point (phi reaching N) in the interval; the divided edge follows it by the divider's delay
    count = -1.0
    to_count = 0.0
    if state[PENDING] >= 0:
        if state[PENDING] <= until:
            until, kind = state[PENDING], DIVIDED
    else:
        if state[FORCED] >= 0:
            if state[FORCED] <= until:
                count = state[FORCED] - now
                to_count = phase_gain(terms, count, fit, scale)
        elif scale > 0:
            target = controls[RATIO] - state[PHASE]
            gained = phase_gain(terms, until - now, fit, scale)
            if gained >= target:
                count = count_time(terms, target, until - now, gained, fit, scale)
                to_count = max(target, 0.0)
        if count >= 0:
            state[FORCED] = -1.0
            divided = now + count + constants[DELAY]
            if divided <= until:
                until, kind = divided, DIVIDED
            else:
                state[PENDING] = divided

    # Advance the ring phase and the filter
    span = until - now
    gained = phase_gain(terms, span, fit, scale)
    state[PHASE] = gained - to_count if count >= 0 else state[PHASE] + gained
    state[CYCLES] += gained
    advance_nodes(state, current, controls, constants, modes, span)
    state[TIME] = until

    # Apply the event to the tri-state detector
    enabled = controls[ENABLE] > 0.5
    if kind == REFERENCE:
        state[REFERENCE_INDEX] += 1
        if enabled:
            state[BBPD] = 1.0 if state[DN] > 0.5 and state[UP] < 0.5 else 0.0
            if state[UP] < 0.5:
                state[UP] = 1.0
                state[UP_TIME] = until
    elif kind == DIVIDED:
        state[PENDING] = -1.0
        if enabled and state[DN] < 0.5:
            state[DN] = 1.0
            state[DN_TIME] = until
    elif kind == RESET:
        state[UP] = 0.0
        state[DN] = 0.0
    else:
        state[WAKE_TIME] = -1.0
    return kind


def filter_after(parameters, vcp, zero, vctrl, current_a, time_s):
    """Filter node voltages (vcp, zero, vctrl) after time_s of a constant current into vcp, by the kernel."""
    state = np.zeros(STATE_SIZE)
    state[VCP:VCTRL + 1] = vcp, zero, vctrl
    controls = np.zeros(CONTROL_SIZE)
    advance_nodes(state, finite_number(current_a, "current_a"), controls, constant_array(parameters),
                  filter_modes(parameters), finite_number(time_s, "time_s"))
    return float(state[VCP]), float(state[ZERO]), float(state[VCTRL])


@njit
def pass_edges(state, controls, constants, fit, modes, edges):
    seen = 0
    while seen < edges:
        if step(state, controls, constants, fit, modes) == REFERENCE:
            seen += 1


Event = namedtuple("Event", "kind time_s up dn bbpd")


class EdgeModel:
    """The loop event by event; the controls are plain attributes that act from the last event."""

    def __init__(self, parameters, time_s=0.0, vcp=None, zero=None, vctrl=None, phase_cycles=0.0):
        check_parameters(parameters)
        self.parameters = parameters
        self.band = 0
        self.pump_code = 32
        self.trim_code = 0
        self.preset = True
        self.tap = MIDDLE_TAP
        self.detector_enable = False
        self.ratio = 16
        self.running = True
        self.frequency_scale = 1.0
        self._constants = constant_array(parameters)
        self._modes = filter_modes(parameters)
        self._fits = {}
        self._controls = np.zeros(CONTROL_SIZE)

        # Start with the detector idle and the next reference edge at or after the start
        period = 1 / parameters.reference_hz
        state = np.zeros(STATE_SIZE)
        state[TIME] = finite_number(time_s, "time_s")
        for place, value, name in ((VCP, vcp, "vcp"), (ZERO, zero, "zero"), (VCTRL, vctrl, "vctrl")):
            state[place] = parameters.vpreset_v if value is None else finite_number(value, name)
        state[PHASE] = finite_number(phase_cycles, "phase_cycles")
        state[REFERENCE_INDEX] = math.ceil(state[TIME] / period - 1e-9)
        state[PENDING] = state[FORCED] = state[WAKE_TIME] = -1.0
        self._state = state

    def _control_array(self):
        p = self.parameters
        if self.band not in self._fits:
            self._fits[check_band(self.band, p)] = fit_array(p, self.band)
        scale = finite_number(self.frequency_scale, "frequency_scale")
        if scale < 0:
            raise ParameterError(f"frequency_scale must not be negative, not {scale}")
        controls = self._controls
        controls[PUMP_CODE] = check_pump_code(self.pump_code)
        controls[TRIM_CODE] = check_trim_code(self.trim_code)
        controls[PRESET] = 1.0 if self.preset else 0.0
        controls[TAP] = check_tap(self.tap)
        controls[ENABLE] = 1.0 if self.detector_enable else 0.0
        controls[RATIO] = check_ratio(self.ratio)
        controls[RUNNING] = 1.0 if self.running else 0.0
        controls[SCALE] = scale
        return controls, self._fits[self.band]

    def next_event(self):
        controls, fit = self._control_array()
        kind = step(self._state, controls, self._constants, fit, self._modes)
        state = self._state
        return Event(KINDS[kind], float(state[TIME]), int(state[UP]), int(state[DN]), int(state[BBPD]))

    def pass_reference_edges(self, edges):
        """Take every event, with the controls held, until `edges` reference edges have passed; the last event
        is the last of those edges."""
        edges = check_integer(edges, "edges", 0, 10 ** 9)
        controls, fit = self._control_array()
        pass_edges(self._state, controls, self._constants, fit, self._modes, edges)
        return self.state()

    def state(self):
        state = self._state
        return dict(time_s=float(state[TIME]), vcp=float(state[VCP]), zero=float(state[ZERO]),
                    vctrl=float(state[VCTRL]), phase_cycles=float(state[PHASE]))


RunResult = namedtuple("RunResult", "reference_s divided_s error_s vctrl_v phase_cycles")


@njit
def run_kernel(state, controls, constants, fit, modes, ratios, cycles, first_index):
    """Step until `cycles` reference edges from first_index are recorded; status -1 if ratios ran out."""
    reference = np.empty(cycles)
    vctrl = np.empty(cycles)
    phase = np.empty(cycles)
    divided = np.empty(2 * cycles + 16)
    recorded = 0
    edges = 0
    used = 0
    # Go on for up to a period after the last reference edge, for the divided edge paired with it
    while recorded < cycles or (edges < cycles and state[TIME] < reference[cycles - 1] + constants[PERIOD]):
        kind = step(state, controls, constants, fit, modes)
        if kind == WAKE:
            controls[PRESET] = 0.0
            controls[ENABLE] = 1.0
        elif kind == REFERENCE:
            if state[REFERENCE_INDEX] - 1 >= first_index and recorded < cycles:
                reference[recorded] = state[TIME]
                vctrl[recorded] = state[VCTRL]
                phase[recorded] = state[CYCLES]
                recorded += 1
        elif kind == DIVIDED:
            if edges < divided.size:
                divided[edges] = state[TIME]
                edges += 1
            if used >= ratios.size:
                return reference, divided[:edges], vctrl, phase, -1
            controls[RATIO] = ratios[used]
            used += 1
    return reference, divided[:edges], vctrl, phase, 0


def run(parameters, cycles, band, pump_code, ratios, trim_code=0, start_error_s=0.0,
        vcp=None, zero=None, vctrl=None, preset_until_s=0.0, tap=MIDDLE_TAP):
    """A long run: reference and divided edges, their errors, vctrl and ring cycles at each reference edge.

    With preset_until_s, vcp is held at the tap's vpreset until then, and the loop then closes.
    """
    check_parameters(parameters)
    band = check_band(band, parameters)
    cycles = check_integer(cycles, "cycles", 1, 10 ** 9)
    if np.ndim(ratios) == 0:
        ratios = np.full(2 * cycles + 16, check_ratio(ratios), dtype=np.float64)
    else:
        ratios = np.asarray(ratios)
        if ratios.size == 0 or not np.issubdtype(ratios.dtype, np.integer):
            raise ParameterError("ratios must be an integer or a non-empty array of integers")
        wrong = ratios[(ratios < LOWEST_RATIO) | (ratios > HIGHEST_RATIO)]
        if wrong.size:
            raise ParameterError(f"ratio {wrong[0]} is outside {LOWEST_RATIO}..{HIGHEST_RATIO}")
        ratios = ratios.astype(np.float64)
    start_error_s = finite_number(start_error_s, "start_error_s")
    preset_until_s = finite_number(preset_until_s, "preset_until_s")
    if preset_until_s < 0:
        raise ParameterError(f"preset_until_s must not be negative, not {preset_until_s}")

    # Start the filter at the lock voltage of the mean ratio
    lock = None
    if vcp is None or zero is None or vctrl is None:
        lock = lock_voltage(parameters, band, float(np.mean(ratios)) * parameters.reference_hz)
    state = np.zeros(STATE_SIZE)
    for place, value, name in ((VCP, vcp, "vcp"), (ZERO, zero, "zero"), (VCTRL, vctrl, "vctrl")):
        state[place] = lock if value is None else finite_number(value, name)

    # Place the first divided edge start_error_s after the first reference edge whose divided edge's
    # count point does not come before the preset ends
    period = 1 / parameters.reference_hz
    earliest = preset_until_s - start_error_s + parameters.divider_delay_s
    first_index = math.ceil(max(preset_until_s, earliest) / period - 1e-9)
    state[FORCED] = first_index * period + start_error_s - parameters.divider_delay_s
    state[REFERENCE_INDEX] = first_index
    state[PENDING] = -1.0
    state[WAKE_TIME] = preset_until_s if preset_until_s > 0 else -1.0

    # Hold the preset until the wake, then close the loop
    controls = np.zeros(CONTROL_SIZE)
    controls[PUMP_CODE] = check_pump_code(pump_code)
    controls[TRIM_CODE] = check_trim_code(trim_code)
    controls[PRESET] = 1.0 if preset_until_s > 0 else 0.0
    controls[TAP] = check_tap(tap)
    controls[ENABLE] = 0.0 if preset_until_s > 0 else 1.0
    controls[RATIO] = ratios[0]
    controls[RUNNING] = 1.0
    controls[SCALE] = 1.0
    reference, divided, vctrl_v, phase, status = run_kernel(
        state, controls, constant_array(parameters), fit_array(parameters, band), filter_modes(parameters),
        ratios, cycles, first_index)
    if status < 0:
        raise ParameterError(f"ratios ran out after {ratios.size} divided periods")
    count = min(reference.size, divided.size)
    return RunResult(reference, divided, divided[:count] - reference[:count], vctrl_v, phase)
