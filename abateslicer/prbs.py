import numpy as np


def prbs7(count, seed=0x7F):
    """count bits of PRBS7 (x^7 + x^6 + 1) from a nonzero 7-bit seed, as a 0/1 array."""
    if int(seed) != seed or not 0 < seed < 128:
        raise ValueError(f"seed must be a nonzero 7-bit number, not {seed}")
    if int(count) != count or count < 0:
        raise ValueError(f"count must be a whole number from 0, not {count}")

    state = int(seed)
    bits = np.empty(int(count), dtype=int)
    for n in range(bits.size):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[n] = bit
    return bits
