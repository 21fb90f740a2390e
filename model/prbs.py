# PRBS generators
import numpy as np

TAPS = {7: (7, 6), 31: (31, 28)}


def prbs(order, count, seed=None):
    """Bits of PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1), first bit first."""
    if order not in TAPS:
        raise ValueError(f"no PRBS of order {order}; use 7 or 31")
    if count < 0:
        raise ValueError("bit count must not be negative")
    state = seed if seed is not None else (1 << order) - 1
    if not 0 < state < (1 << order):
        raise ValueError(f"seed {seed} is not a nonzero {order}-bit state")
    high, low = TAPS[order]
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        bit = ((state >> (high - 1)) ^ (state >> (low - 1))) & 1
        state = ((state << 1) | bit) & ((1 << order) - 1)
        bits[index] = bit
    return bits


def prbs7(count, offset=0):
    """PRBS7 from the all-ones state, skipping offset bits (lane i is offset by i x 997)."""
    return prbs(7, count + offset)[offset:]
