"""PRBS7 and its PAM4 mapping.

PRBS7 is the maximal-length sequence of the polynomial x^7 + x^6 + 1 (period 127 bits). The lane maps bit pairs to
PAM4 symbols, the first bit of a pair being the msb: level = 2 msb + lsb (0..3, level 0 the lowest voltage).
Because 127 is odd, the symbol stream built from consecutive pairs also repeats every 127 symbols, and every
symbol value appears in it.
"""
import numpy as np


def prbs7(nbits, seed=0x7F):
    """Return nbits of PRBS7 (x^7 + x^6 + 1) from a 7-bit non-zero seed, as a numpy array of 0/1."""
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed must be 1..127, got {seed}")
    if nbits < 0:
        raise ValueError("nbits must be non-negative")
    state = seed
    out = np.empty(nbits, dtype=np.int8)
    for k in range(nbits):
        newbit = ((state >> 6) ^ (state >> 5)) & 1
        out[k] = newbit
        state = ((state << 1) | newbit) & 0x7F
    return out


def bits_to_symbols(bits):
    """Pairs of bits (msb first) to PAM4 levels 0..3. Returns (msb, lsb, level) arrays."""
    bits = np.asarray(bits, dtype=np.int8)
    if bits.size % 2:
        raise ValueError("an odd number of bits does not make whole PAM4 symbols")
    msb = bits[0::2]
    lsb = bits[1::2]
    return msb, lsb, 2 * msb + lsb


def prbs7_symbols(nsymbols, seed=0x7F):
    """nsymbols PAM4 symbols from PRBS7: (msb, lsb, level)."""
    return bits_to_symbols(prbs7(2 * nsymbols, seed))
