# ------------------------------------------------------------------------------
# prbs.py : PRBS7 generator and self-synchronising checker
# ------------------------------------------------------------------------------
"""PRBS7 (x^7 + x^6 + 1), bit for bit the sequence of the benches' generator."""

import numpy as np

PERIOD = 127


def prbs7(count, seed=0x7F):
    """First `count` bits from `seed`, as 0/1 in a uint8 array."""
    if not 0 < seed < 0x80:
        raise ValueError(f"PRBS7 seed must be 1..127, got {seed}")
    state = seed
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits


def self_check_errors(bits):
    """Bits that break b[n] = b[n-7] ^ b[n-6], counted from the eighth bit.

    This is the checker that needs no alignment, so one wrong decision is
    counted up to three times.
    """
    bits = np.asarray(bits, dtype=np.uint8)
    if bits.size < 8:
        return 0
    predicted = bits[:-7] ^ bits[1:-6]
    return int(np.count_nonzero(predicted != bits[7:]))
