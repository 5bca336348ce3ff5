"""Band search and pump code"""

from fractions import Fraction
from numbers import Integral

BAND_SETTLE = 32
BAND_WINDOW = 256
GAIN_WINDOW = 2048
GAIN_TARGET = 123
HIGHEST_BAND = 15
LOWEST_CODE = 1
HIGHEST_CODE = 63
LOWEST_RATIO = 9
HIGHEST_RATIO = 24
WORD_STEPS = 1024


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


def band_target_count(n_integer, word=0):
    """Divider cycles in BAND_WINDOW reference cycles at the target frequency."""
    n_integer, word = check_target(n_integer, word)
    return BAND_WINDOW * (n_integer * WORD_STEPS + word) / (n_integer * WORD_STEPS)


def choose_band(count_of, n_integer, word=0):
    """The band that the logic keeps, with count_of(band) the divider cycles in BAND_WINDOW.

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


def pump_code(count_high, count_low, gain_target=GAIN_TARGET):
    """The pump code from counts over GAIN_WINDOW at psel high and low, rounded half up, held to 1..63.

    A count at psel high that is not above the one at psel low means no measurable gain, and
    asks for the largest code.
    """
    count_high = check_count(count_high, "count at psel high")
    count_low = check_count(count_low, "count at psel low")
    gain_target = check_count(gain_target, "gain target")
    if count_high <= count_low:
        return HIGHEST_CODE

    # Round half up
    exact = Fraction(gain_target * (count_high + count_low), 128 * (count_high - count_low))
    code = (exact + Fraction(1, 2)).__floor__()
    return max(LOWEST_CODE, min(HIGHEST_CODE, int(code)))
