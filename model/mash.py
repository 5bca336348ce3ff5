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


def run(a, cycles, dither=True, start=None):
    """The modulator's output y[n] = c1[n] + (1 - z^-1) c2[n] + (1 - z^-1)^2 c3[n], and its state after.

    The state starts from reset, or from `start` as `run` returned it.
    """
    a = check_word(a)
    dither_bits = 0b11 if dither else 0b00
    state = dict(start or dict(state1=0, state2=0, state3=0, carry2_last=0, carry3_last=0, carry3_before=0))
    y = np.empty(cycles, dtype=np.int64)
    for n in range(cycles):

        # Accumulate, each stage fed by the last one's sum
        sum1 = state["state1"] + a
        carry1, sum1 = sum1 >> FIRST_BITS, sum1 % 2 ** FIRST_BITS
        sum2 = state["state2"] + (sum1 << 2 | dither_bits)
        carry2, sum2 = sum2 >> SECOND_BITS, sum2 % 2 ** SECOND_BITS
        sum3 = state["state3"] + (sum2 << 2 | dither_bits)
        carry3, sum3 = sum3 >> THIRD_BITS, sum3 % 2 ** THIRD_BITS

        # Cancel the first two stages' noise
        y[n] = carry1 + carry2 - state["carry2_last"] + carry3 - 2 * state["carry3_last"] + state["carry3_before"]

        state = dict(state1=sum1, state2=sum2, state3=sum3, carry2_last=carry2,
                     carry3_last=carry3, carry3_before=state["carry3_last"])
    return y, state


def offsets(a, cycles, dither=True):
    return run(a, cycles, dither)[0]


def ratios(n_integer, a, cycles, dither=True):
    """The divider ratios that the register holds after each clock, N_int + y held to 9..24."""
    return np.clip(n_integer + offsets(a, cycles, dither), LOWEST_RATIO, HIGHEST_RATIO)
