"""Dither sequence"""

import numpy as np

LFSR_BITS = 17
TAP = 14                    # x^17 + x^14 + 1
SEED = (1 << LFSR_BITS) - 1
BITS = 2                    # DITHER0 and DITHER1, stepped once each a cycle
SYNC_EDGES = 2              # rising edges after PD release before the sequence runs


def step(state):
    """One shift of the Fibonacci register, feedback from bits 16 and 13 into bit 0."""
    feedback = ((state >> (LFSR_BITS - 1)) ^ (state >> (TAP - 1))) & 1
    return ((state << 1) | feedback) & SEED


def codes(count, first_edge=1, bits=BITS):
    """Dither code (2 DITHER1 + DITHER0) after rising edges first_edge .. first_edge + count - 1.

    Edges are counted from PD release, the first rising CLK edge after it being edge 1. The
    register holds its seed through the synchroniser's edges and then steps once for each bit on
    every later edge. The chip has two bits; other counts serve the choice of the level count.
    """
    if count < 0 or first_edge < 1 or not 1 <= bits <= 8:
        raise ValueError(f"need count >= 0, first_edge >= 1 and 1 to 8 bits, got {count}, {first_edge} and {bits}")
    state = SEED
    for _ in range(max(0, first_edge - 1 - SYNC_EDGES) * bits):
        state = step(state)
    found = np.empty(count, dtype=int)
    for index in range(count):
        if first_edge + index > SYNC_EDGES:
            for _ in range(bits):
                state = step(state)
        found[index] = state & ((1 << bits) - 1)
    return found


def levels(code_values, bits=BITS, unit=1.0):
    """Signed dither level of each code in units, -3, -1, 1, 3 for two bits of weights 1 and 2."""
    code_values = np.asarray(code_values)
    return unit * sum((1 << k) * (2 * ((code_values >> k) & 1) - 1) for k in range(bits))
