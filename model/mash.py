"""MASH 1-1-1 modulator"""

import numpy as np

FIRST_BITS = 10
SECOND_BITS = 12
THIRD_BITS = 14
LOWEST_RATIO = 9
HIGHEST_RATIO = 24


def check_word(a):
    """A is the first stage's 10-bit input, whose LSB the register holds high."""
    if not 0 <= a < 2 ** FIRST_BITS or a % 2 == 0:
        raise ValueError(f"A must be an odd {FIRST_BITS}-bit word, not {a}")
    return a


def offsets(a, cycles, dither=True):
    """The modulator's output y[n] = c1[n] + (1 - z^-1) c2[n] + (1 - z^-1)^2 c3[n], from reset."""
    a = check_word(a)
    dither_bits = 0b11 if dither else 0b00
    state1 = state2 = state3 = 0
    carry2_last = carry3_last = carry3_before = 0
    y = np.empty(cycles, dtype=np.int64)
    for n in range(cycles):

        # Accumulate, each stage fed by the last one's sum
        sum1 = state1 + a
        carry1, sum1 = sum1 >> FIRST_BITS, sum1 % 2 ** FIRST_BITS
        sum2 = state2 + (sum1 << 2 | dither_bits)
        carry2, sum2 = sum2 >> SECOND_BITS, sum2 % 2 ** SECOND_BITS
        sum3 = state3 + (sum2 << 2 | dither_bits)
        carry3, sum3 = sum3 >> THIRD_BITS, sum3 % 2 ** THIRD_BITS

        # Cancel the first two stages' noise
        y[n] = carry1 + carry2 - carry2_last + carry3 - 2 * carry3_last + carry3_before

        state1, state2, state3 = sum1, sum2, sum3
        carry2_last, carry3_before, carry3_last = carry2, carry3_last, carry3
    return y


def ratios(n_integer, a, cycles, dither=True):
    """The divider ratios that the register holds after each clock, N_int + y held to 9..24."""
    return np.clip(n_integer + offsets(a, cycles, dither), LOWEST_RATIO, HIGHEST_RATIO)
