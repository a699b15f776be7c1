# ------------------------------------------------------------------------------------------
# pattern.py   PRBS generators for the bench transmitters
# ------------------------------------------------------------------------------------------
import numpy as np

TAPS = {7: (7, 6), 15: (15, 14)}


def prbs(order, count, seed=None):
    """PRBS7 (x^7 + x^6 + 1) or PRBS15 (x^15 + x^14 + 1) bits, oldest first."""
    if order not in TAPS:
        raise ValueError(f"no PRBS{order} polynomial here")
    if count < 0:
        raise ValueError("bit count must not be negative")
    mask = (1 << order) - 1
    state = mask if seed is None else seed & mask
    if state == 0:
        raise ValueError("a PRBS seed of zero locks the register")
    first, second = TAPS[order]
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        feedback = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        bits[index] = feedback
        state = ((state << 1) | feedback) & mask
    return bits
