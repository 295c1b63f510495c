"""Known answers of the logic bench's pure helpers (verif/wordio.py) and of the PRBS7 constants written out in
the logic (verif/prbs_ref.py against rtl/prbs7_run.sv and rtl/dq_core.sv)."""
import numpy as np
import pytest

from measure.prbs import prbs7
from verif import prbs_ref, wordio


def test_symbols_of_chunks_msb_first_and_dq_order():
    # DQ 0: symbol 0 = bits 0 (msb) 1 (lsb) = 1, 0 -> level 2; symbol 1 = bits 2, 3 = 0, 1 -> level 1
    # DQ 1: symbol 15 = bits 30, 31 of its word = 1, 1 -> level 3
    v = (0b1001) | ((0b11 << 30) << 32)
    lv = wordio.symbols_of_chunks(v, 2)
    assert lv.shape == (2, 16)
    assert lv[0, 0] == 2 and lv[0, 1] == 1 and np.all(lv[0, 2:] == 0)
    assert lv[1, 15] == 3 and np.all(lv[1, :15] == 0)


def test_symbols_of_chunks_rejects_too_wide():
    with pytest.raises(ValueError):
        wordio.symbols_of_chunks(1 << 64, 2)


def test_pack_rows_bit_positions():
    rows = np.zeros((2, 16, 3), dtype=int)
    rows[0, 0, 0] = 1                  # DQ 0, row 0, low: bit 0
    rows[0, 2, 2] = 1                  # DQ 0, row 2, high: bit 3*2 + 2 = 8
    rows[1, 15, 1] = 1                 # DQ 1, row 15, mid: bit 48 + 46 = 94
    assert wordio.pack_rows(rows) == (1 << 0) | (1 << 8) | (1 << 94)


def test_pack_rows_rejects_garbled():
    with pytest.raises(ValueError):
        wordio.pack_rows(np.zeros((2, 16, 2)))
    with pytest.raises(ValueError):
        wordio.pack_rows(np.full((1, 16, 3), 2))


def test_thermometer_levels_and_garbled():
    assert wordio.thermometer([0, 1, 2, 3]).tolist() == [[0, 0, 0], [1, 0, 0], [1, 1, 0], [1, 1, 1]]
    with pytest.raises(ValueError):
        wordio.thermometer([4])


def test_codes_round_trip_and_order():
    c = {"mu0": 1, "mu1": 2, "mu2": 3, "md0": 30, "md1": 31}
    v = wordio.pack_codes(c)
    assert v & 31 == 1 and (v >> 20) & 31 == 31          # cmu0 at [4:0], cmd1 at [24:20]
    assert wordio.codes_of(v) == c
    with pytest.raises(ValueError):
        wordio.pack_codes(dict(c, md1=32))


def test_decode_status_fields():
    v = 6 | 3 << 4 | 2 << 8 | 1 << 14 | 0x81 << 16
    st = wordio.decode_status(v)
    assert (st["state"], st["fail_step"], st["fail_code"], st["fail"], st["pass"], st["fail_dq"]) == \
        (6, 3, 2, 1, 0, 0x81)


def test_sweep_centre_widest_first_and_both_orders():
    counts = {c: 5 for c in range(64)}
    for c in range(10, 14):            # run of 4 at 10..13
        counts[c] = 0
    for c in range(30, 36):            # run of 6 at 30..35: the widest, centre 30 + 5 // 2 = 32
        counts[c] = 0
    assert wordio.sweep_centre(counts) == (30, 6, 32)
    swapped = {63 - c: v for c, v in counts.items()}    # mirrored: run of 6 at 28..33, centre 30
    assert wordio.sweep_centre(swapped) == (28, 6, 30)
    equal = {c: (0 if c in (5, 6, 7, 20, 21, 22) else 1) for c in range(64)}
    assert wordio.sweep_centre(equal) == (5, 3, 6)       # the first of equal runs


def test_sweep_centre_none_open_and_missing_codes():
    assert wordio.sweep_centre({c: 1 for c in range(64)}) == (None, 0, None)
    assert wordio.sweep_centre({}) == (None, 0, None)    # codes not measured are not error-free


def test_prbs_constants_in_rtl_match_the_sequence():
    run, ref = prbs_ref.read_sv_masks()
    assert run is not None and ref is not None, "constants not found in rtl/"
    assert run == prbs_ref.run_masks()
    assert ref == prbs_ref.ref_map()
    assert run[0] == 0x60                                # first bit: s[6] ^ s[5]


def test_run_masks_reproduce_prbs7_and_ref_map_predicts_full_stream():
    b = prbs7(200, seed=0x7F)
    masks = prbs_ref.run_masks()
    s = 0x7F
    got = [bin(m & s).count("1") & 1 for m in masks]
    assert got == b[:32].tolist()
    # from the 7 msbs before symbol k, the full stream's last 7 bits before bit 2k
    rm = prbs_ref.ref_map()
    m = b[0::2]
    for k in (10, 37, 80):
        mh = sum(int(m[k - 1 - i]) << i for i in range(7))
        full = [bin(rm[j] & mh).count("1") & 1 for j in range(7)]
        assert full == [int(b[2 * k - 1 - j]) for j in range(7)]
