"""Pure helpers of the logic's bench (no cocotb): word and row packing, the thermometer code, the register
layouts, and the delay sweep's window rule. tests/test_logic_helpers.py checks them."""
import numpy as np

BRANCHES = ("mu0", "mu1", "mu2", "md0", "md1")


def decode_status(v):
    """STATUS (docs/registers.md) as a dict."""
    v = int(v)
    return {"state": v & 0xF, "fail_step": (v >> 4) & 0xF, "fail_code": (v >> 8) & 0xF, "busy": (v >> 12) & 1,
            "pass": (v >> 13) & 1, "fail": (v >> 14) & 1, "zq_range": (v >> 15) & 1, "fail_dq": (v >> 16) & 0xFF,
            "zq_sub": (v >> 24) & 0xF, "tx_underrun": (v >> 28) & 1, "rx_overrun": (v >> 29) & 1}


def codes_of(v25):
    """The 25-bit code vector (cmu0 at [4:0] .. cmd1 at [24:20]) as a dict."""
    return {b: (int(v25) >> (5 * i)) & 31 for i, b in enumerate(BRANCHES)}


def pack_codes(c):
    """A dict mu0..md1 -> the 25-bit code vector; a code outside 0..31 is an error."""
    out = 0
    for i, b in enumerate(BRANCHES):
        v = int(c[b])
        if not 0 <= v <= 31:
            raise ValueError(f"code of {b} = {v} is outside 0..31")
        out |= v << (5 * i)
    return out


def symbols_of_chunks(words, ndq):
    """tx_sym value (32 bits a DQ) -> levels array (ndq, 16): symbol m = 2 bit(2m) + bit(2m+1)."""
    words = int(words)
    if words < 0 or words >> (32 * ndq):
        raise ValueError(f"value does not fit {ndq} DQs of 32 bits")
    bits = np.unpackbits(np.frombuffer(words.to_bytes(4 * ndq, "little"), dtype=np.uint8),
                         bitorder="little").reshape(ndq, 32).astype(np.int64)
    return 2 * bits[:, 0::2] + bits[:, 1::2]


def pack_rows(rows):
    """rows (ndq, 16, 3) of 0/1 -> rx_buf value: DQ d at [48d +: 48], row m threshold t at bit 3m + t."""
    r = np.asarray(rows)
    if r.ndim != 3 or r.shape[1:] != (16, 3) or not np.all((r == 0) | (r == 1)):
        raise ValueError(f"rows must be 0/1 of shape (ndq, 16, 3), got {r.shape}")
    flat = r.astype(np.uint8).reshape(-1)
    return int.from_bytes(np.packbits(flat, bitorder="little").tobytes(), "little")


def thermometer(levels):
    """Ideal decisions of a level: low = level >= 1, mid = level >= 2, high = level >= 3."""
    lv = np.asarray(levels)
    if not np.all(np.isin(lv, (0, 1, 2, 3))):
        raise ValueError("levels must be 0..3")
    return np.stack([lv >= 1, lv >= 2, lv >= 3], axis=-1).astype(np.uint8)


def sweep_centre(counts):
    """The delay sweep's rule (rtl/dq_dly_sweep.sv) on per-code error counts {code: count}: the widest run of
    consecutive zero counts (the first of equal ones; a code not in counts is not error-free) and its centre
    start + (length - 1) // 2. Returns (start, length, centre), (None, 0, None) when there is no zero."""
    best, start, run = (0, None), None, 0
    for c in range(64):
        if counts.get(c) == 0:
            start = c if run == 0 else start
            run += 1
            if run > best[0]:
                best = (run, start)
        else:
            run = 0
    if best[0] == 0:
        return None, 0, None
    return best[1], best[0], best[1] + (best[0] - 1) // 2
