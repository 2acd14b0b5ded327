"""PRBS7 (x^7 + x^6 + 1) as sent by the bench's DRAM driver."""

import numpy as np


def prbs7(count, offset=0, seed=0x7F):
    if count < 0 or offset < 0 or not 0 < seed < 128:
        raise ValueError("PRBS7 needs a non-negative count and offset and a non-zero 7-bit seed")
    state = seed
    bits = []
    for _ in range(offset + count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state >> 6 & 1)
        state = ((state << 1) | new) & 0x7F
    return np.array(bits[offset:], dtype=int)
