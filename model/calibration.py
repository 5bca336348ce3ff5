"""Band search, preset search and pump code"""

from fractions import Fraction
from numbers import Integral

BAND_SETTLE = 32
BAND_WINDOW = 256
GAIN_WINDOW = 2048
PRESET_WINDOW = 2048
# The gain counts' taps lie 28 taps apart, 99.3 mV at tt about the middle tap on the schematic bias block, against
# 97.6 mV between the two fixed preset levels for which the target was 123, so the target rose by that ratio to 125
GAIN_TARGET = 125
HIGHEST_BAND = 15
LOWEST_CODE = 1
HIGHEST_CODE = 63
LOWEST_RATIO = 9
HIGHEST_RATIO = 24
WORD_STEPS = 1024
MIDDLE_TAP = 32
HIGHEST_TAP = 63
GAIN_TAPS = 14
COARSE_BITS = (5, 4, 3, 2)
FINE_TAPS = 8


def check_count(count, name="count"):
    """A count is a non-negative integer, as the counter holds it."""
    if isinstance(count, bool) or not isinstance(count, Integral) or count < 0:
        raise ValueError(f"{name} must be a non-negative integer count, not {count!r}")
    return int(count)


def check_target(n_integer, word):
    if isinstance(n_integer, bool) or not isinstance(n_integer, Integral):
        raise ValueError(f"n_integer must be an integer, not {n_integer!r}")
    if not LOWEST_RATIO <= n_integer <= HIGHEST_RATIO:
        raise ValueError(f"n_integer must be {LOWEST_RATIO}..{HIGHEST_RATIO}, not {n_integer}")
    if isinstance(word, bool) or not isinstance(word, Integral) or not 0 <= word < WORD_STEPS:
        raise ValueError(f"word must be an integer 0..{WORD_STEPS - 1}, not {word!r}")
    return int(n_integer), int(word)


def check_ratio(ratio):
    if isinstance(ratio, bool) or not isinstance(ratio, Integral) or not LOWEST_RATIO <= ratio <= HIGHEST_RATIO:
        raise ValueError(f"ratio must be an integer {LOWEST_RATIO}..{HIGHEST_RATIO}, not {ratio!r}")
    return int(ratio)


def check_tap(tap, name="tap"):
    if isinstance(tap, bool) or not isinstance(tap, Integral) or not 0 <= tap <= HIGHEST_TAP:
        raise ValueError(f"{name} must be a ladder tap 0..{HIGHEST_TAP}, not {tap!r}")
    return int(tap)


def band_target_count(n_integer, word=0):
    """Divider cycles in BAND_WINDOW reference cycles at the target frequency."""
    n_integer, word = check_target(n_integer, word)
    return BAND_WINDOW * (n_integer * WORD_STEPS + word) / (n_integer * WORD_STEPS)


def choose_band(count_of, n_integer, word=0):
    """The band that the logic keeps, with count_of(band) the divider cycles in BAND_WINDOW at MIDDLE_TAP.

    Counts are compared as the logic compares them, count * n_integer * 1024 against
    BAND_WINDOW * (n_integer * 1024 + word), so no rounding enters. When the search keeps no
    trial, band 0 has not been counted yet and is counted before the comparison.
    """
    n_integer, word = check_target(n_integer, word)
    scale = n_integer * WORD_STEPS
    target = BAND_WINDOW * (scale + word)

    # Search from bit 3 down
    band, band_count = 0, None
    for bit in (3, 2, 1, 0):
        trial = band | 1 << bit
        count = check_count(count_of(trial), f"count of band {trial}")
        if count * scale <= target:
            band, band_count = trial, count

    # Count band 0 when nothing was kept
    if band_count is None:
        band_count = check_count(count_of(0), "count of band 0")

    # Count the neighbour and keep the nearer
    neighbour = min(band + 1, HIGHEST_BAND)
    if neighbour == band:
        return band
    neighbour_count = check_count(count_of(neighbour), f"count of band {neighbour}")
    if abs(neighbour_count * scale - target) < abs(band_count * scale - target):
        return neighbour
    return band


def closing_ratio(n_integer, word=0):
    """The integer ratio at which the loop closes and the preset is searched: N_int, or N_int + 1 when A >= 512."""
    n_integer, word = check_target(n_integer, word)
    ratio = n_integer + (word >= WORD_STEPS // 2)
    if ratio > HIGHEST_RATIO:
        raise ValueError(f"N_int {n_integer} with A {word} closes at ratio {ratio}, above {HIGHEST_RATIO}")
    return ratio


def choose_tap(count_of, ratio):
    """The tap that the logic keeps, and whether it is tap 0 or HIGHEST_TAP, with count_of(tap, window) the
    divider cycles in `window` reference cycles with the divider at `ratio`.

    At an integer ratio the target count is the window itself, so a tap is at or below the lock point when its
    count is at most the window. Bits 5 to 2 are searched with BAND_WINDOW counts, whose answer lies less than
    four taps below the lock point, or less than 1/(BAND_WINDOW * kappa) of vctrl above it. The last three bits
    then search the FINE_TAPS taps from four below that answer, held inside the ladder, with PRESET_WINDOW
    counts, and the tap kept is the highest at or below the lock point on those counts. It lies within one tap
    of the lock point wherever one tap moves a PRESET_WINDOW count by at least 2.
    """
    check_ratio(ratio)

    # Search the upper bits with short counts
    tap = 0
    for bit in COARSE_BITS:
        trial = tap | 1 << bit
        if check_count(count_of(trial, BAND_WINDOW), f"count at tap {trial}") <= BAND_WINDOW:
            tap = trial

    # Search the window about it with long counts
    tap = min(max(tap - FINE_TAPS // 2, 0), HIGHEST_TAP + 1 - FINE_TAPS)
    for bit in (2, 1, 0):
        trial = tap + (1 << bit)
        if check_count(count_of(trial, PRESET_WINDOW), f"count at tap {trial}") <= PRESET_WINDOW:
            tap = trial
    return tap, tap in (0, HIGHEST_TAP)


def gain_taps(tap):
    """The taps of the gain counts, (low, high): GAIN_TAPS either side of the kept tap, moved inside the ladder."""
    low = min(max(check_tap(tap) - GAIN_TAPS, 0), HIGHEST_TAP - 2 * GAIN_TAPS)
    return low, low + 2 * GAIN_TAPS


def pump_code(count_high, count_low, gain_target=GAIN_TARGET):
    """The pump code from counts over GAIN_WINDOW at the high and low gain taps, rounded half up, held to 1..63.

    A count at the high tap that is not above the one at the low tap means no measurable gain, and
    asks for the largest code.
    """
    count_high = check_count(count_high, "count at the high gain tap")
    count_low = check_count(count_low, "count at the low gain tap")
    gain_target = check_count(gain_target, "gain target")
    if count_high <= count_low:
        return HIGHEST_CODE

    # Round half up
    exact = Fraction(gain_target * (count_high + count_low), 128 * (count_high - count_low))
    code = (exact + Fraction(1, 2)).__floor__()
    return max(LOWEST_CODE, min(HIGHEST_CODE, int(code)))


DUTY_BITS = (4, 3, 2, 1, 0)
DUTY_OFFSET = 16
DUTY_END = 15
DUTY_SETTLE = 64
DUTY_SAMPLES = 32


def duty_search(sign_at):
    """The duty code that the logic keeps for one phase, and whether it is at -15 or +15.

    sign_at(code) is the sense's sign with that code applied, True when the duty is above the sense's trip
    point. The search is a successive approximation over u = code + 16 from u = 0, keeping a bit when the
    sign is False (more delay wanted), so the first comparison is at code 0 and the kept code is the highest
    tried code below the trip point. Code -16 is not used and becomes -15.
    """
    word = 0
    for bit in DUTY_BITS:
        trial = word | 1 << bit
        sign = sign_at(trial - DUTY_OFFSET)
        if not isinstance(sign, bool):
            raise ValueError(f"sign at code {trial - DUTY_OFFSET} must be True or False, not {sign!r}")
        if not sign:
            word = trial
    code = max(word - DUTY_OFFSET, -DUTY_END)
    return code, code in (-DUTY_END, DUTY_END)
