"""Known-answer cases for the lane's measurement code (model/)."""
import numpy as np
import pytest

from measure import prbs, wrdata, waveform, pam4


# ---- PRBS7 and the PAM4 mapping ----------------------------------------------------------------------------
def test_prbs7_period_and_balance():
    b = prbs.prbs7(254, seed=0x7F)
    assert np.array_equal(b[:127], b[127:])          # period 127
    assert b[:127].sum() == 64                        # 64 ones, 63 zeros in a maximal-length period
    for p in range(1, 127):                           # and no shorter period
        assert not np.array_equal(b[:127], np.roll(b[:127], p))


def test_prbs7_first_bits_known():
    # x^7 + x^6 + 1 from the all-ones seed: the feedback of 1,1 is 0 for six steps, then ones come back
    b = prbs.prbs7(10, seed=0x7F)
    assert list(b[:7]) == [0, 0, 0, 0, 0, 0, 1]


def test_prbs7_bad_seed():
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=0)


def test_symbols_msb_first():
    msb, lsb, lv = prbs.bits_to_symbols([1, 0, 0, 1, 1, 1, 0, 0])
    assert list(lv) == [2, 1, 3, 0]                    # a swapped msb/lsb would give 1, 2, 3, 0
    with pytest.raises(ValueError):
        prbs.bits_to_symbols([1, 0, 1])


def test_prbs7_symbols_have_every_level_and_period_127():
    _, _, lv = prbs.prbs7_symbols(254)
    assert np.array_equal(lv[:127], lv[127:])
    assert set(lv) == {0, 1, 2, 3}


# ---- wrdata reading --------------------------------------------------------------------------------------
def _write(tmp_path, text):
    p = tmp_path / "w.txt"
    p.write_text(text)
    return str(p)


def test_wrdata_reads_columns(tmp_path):
    p = _write(tmp_path, " time v(a) v(b)\n 0 0.1 0.2\n 1e-12 0.3 0.4\n 2e-12 0.5 0.6\n")
    d = wrdata.read_wrdata(p, expect=["v(a)", "V(B)"], t_end=2e-12)
    assert d["v(b)"][1] == pytest.approx(0.4)
    assert d["time"][-1] == pytest.approx(2e-12)


@pytest.mark.parametrize("text,what", [
    ("", "empty"),
    (" time v(a)\n 0 0.1\n 1e-12\n", "columns"),
    (" time v(a)\n 0 0.1\n 1e-12 nan0x\n", "not a number"),
    (" time v(a)\n 0 0.1\n 0 0.2\n", "monotonic"),
    (" v(a) time\n 0 0.1\n 1 0.2\n", "not time"),
])
def test_wrdata_garbled_fails(tmp_path, text, what):
    with pytest.raises(wrdata.WaveformError, match=what):
        wrdata.read_wrdata(_write(tmp_path, text))


def test_wrdata_missing_file_vector_and_cut_off(tmp_path):
    with pytest.raises(wrdata.WaveformError, match="no waveform"):
        wrdata.read_wrdata(str(tmp_path / "none.txt"))
    p = _write(tmp_path, " time v(a)\n 0 0.1\n 1e-12 0.2\n")
    with pytest.raises(wrdata.WaveformError, match="missing"):
        wrdata.read_wrdata(p, expect=["v(b)"])
    with pytest.raises(wrdata.WaveformError, match="cut off"):
        wrdata.read_wrdata(p, t_end=2e-12)


# ---- edges, samples and energy -------------------------------------------------------------------------
def test_crossings_rise_and_fall_distinct():
    t = np.linspace(0, 3.9e-9, 3901)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * 1e9 * t)      # rises through 0.35 at 0, 1, 2, 3 ns
    r = waveform.crossings(t, v, 0.35, "rise")
    f = waveform.crossings(t, v, 0.35, "fall")
    assert r == pytest.approx([1e-9, 2e-9, 3e-9], abs=1e-13)
    assert f == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9], abs=1e-13)
    with pytest.raises(ValueError):
        waveform.crossings(t, v, 0.35, "up")


def test_sample_interpolates_and_refuses_outside():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 2.0, 0.0])
    assert waveform.sample(t, v, [0.5, 1.5]) == pytest.approx([1.0, 1.0])
    with pytest.raises(ValueError):
        waveform.sample(t, v, [2.5])


def test_energy_of_known_power():
    t = np.linspace(0, 1e-9, 1001)
    v = np.full_like(t, 0.7)
    i = np.where(t < 0.5e-9, 1e-3, 3e-3)               # 0.7 mW then 2.1 mW
    e = waveform.energy(t, v, i, 0.25e-9, 0.75e-9)
    assert e == pytest.approx(0.7e-3 * 0.25e-9 + 2.1e-3 * 0.25e-9, rel=2e-3)
    e_rev = waveform.energy(t, v, i[::-1], 0.25e-9, 0.75e-9)   # same total either way round
    assert e_rev == pytest.approx(e, rel=2e-3)
    with pytest.raises(ValueError):
        waveform.energy(t, v, i, 0.75e-9, 0.25e-9)


# ---- PAM4 decisions, alignment, sub-eyes, RLM -------------------------------------------------------------
def test_decode_thermometer_and_bubbles():
    lv, bub = pam4.decode_thermometer([[0, 0, 0], [1, 0, 0], [1, 1, 0], [1, 1, 1], [0, 1, 0]])
    assert list(lv) == [0, 1, 2, 3, 1]
    assert bub == 1
    with pytest.raises(ValueError):
        pam4.decode_thermometer([[0, 1]])
    with pytest.raises(ValueError):
        pam4.decode_thermometer([[0, 2, 0]])


def test_align_finds_latency_and_counts_errors():
    _, _, sent = prbs.prbs7_symbols(300)
    lat = 17
    rec = np.concatenate((np.zeros(lat, dtype=int), sent))[:260]
    rec = rec.copy()
    rec[200] = (rec[200] + 1) % 4                      # one wrong symbol
    got_lat, err, n = pam4.align(rec, sent, window=40)
    assert got_lat == lat
    assert err == 1
    assert n == 260 - 39


def test_align_received_longer_than_sent():
    # a run goes on past its last word: what follows is not compared, and the latency is still found
    _, _, sent = prbs.prbs7_symbols(200)
    lat = 30
    rec = np.concatenate((np.full(lat, 3), sent, np.full(40, 1)))
    got_lat, err, n = pam4.align(rec, sent, window=48)
    assert (got_lat, err) == (lat, 0)
    assert n == 200 - 47


def test_align_window_too_large_fails():
    with pytest.raises(ValueError):
        pam4.align([0, 1], [0, 1, 2], window=5)


def test_subeye_heights_known_and_worst_either_order():
    lv = np.array([0, 1, 2, 3] * 5)
    nominal = np.array([-0.3, -0.1, 0.1, 0.3])
    x = nominal[lv].copy()
    x[lv == 1] += np.array([0.0, 0.02, -0.02, 0.0, 0.0])   # level 1 spreads by 20 mV either way
    h = pam4.subeye_heights(x, lv)
    assert np.allclose(np.array(h) * 1e3, [180, 180, 200], rtol=0, atol=1e-9)
    # unequal eyes in both orders: the worst is found wherever it is
    x2 = nominal[lv].copy()
    x2[lv == 3] -= 0.15
    assert np.argmin(pam4.subeye_heights(x2, lv)) == 2
    x3 = nominal[lv].copy()
    x3[lv == 0] += 0.15
    assert np.argmin(pam4.subeye_heights(x3, lv)) == 0
    # a closed eye is negative, not zero: level 2 reaches 50 mV below level 1, its mean still above level 1's
    x4 = nominal[lv].copy()
    x4[lv == 2] += np.array([-0.25, 0.0, 0.0, 0.0, 0.05])
    h4 = pam4.subeye_heights(x4, lv)
    assert h4[1] * 1e3 == pytest.approx(-50, abs=1e-9) and h4[0] * 1e3 == pytest.approx(200, abs=1e-9)
    with pytest.raises(ValueError):
        pam4.subeye_heights([0.1, 0.2], [0, 1])


@pytest.mark.parametrize("where", [0, -1])
def test_subeye_heights_refuse_what_is_not_finite(where):
    # a NaN sample, first or last of its group, in the group whose min or max makes the worst eye: refused, not a
    # NaN height (Python's min over heights with a NaN depends on where the NaN is)
    lv = np.array([0, 1, 2, 3] * 5)
    nominal = np.array([-0.3, -0.1, 0.1, 0.3])
    for bad in (np.nan, np.inf):
        x = nominal[lv].copy()
        i = np.nonzero(lv == 2)[0][where]
        x[i] = bad
        with pytest.raises(ValueError, match="not finite"):
            pam4.subeye_heights(x, lv)
    x = nominal[lv].copy()
    labels = lv.astype(float)
    labels[np.nonzero(lv == 1)[0][where]] = np.nan              # a level sent that is not a level
    with pytest.raises(ValueError, match="0, 1, 2 or 3"):
        pam4.subeye_heights(x, labels)
    with pytest.raises(ValueError, match="0, 1, 2 or 3"):
        pam4.subeye_heights(np.append(x, 0.0), np.append(lv, 4))


@pytest.mark.parametrize("swap", [(1, 2), (0, 1), (2, 3)])
def test_subeye_heights_refuse_levels_out_of_order(swap):
    # a non-monotonic driver (two levels swapped) with the other sub-eyes open: refused wherever the swap is
    lv = np.array([0, 1, 2, 3] * 5)
    order = np.array([-0.3, -0.1, 0.1, 0.3])
    a, b = swap
    order[[a, b]] = order[[b, a]]
    with pytest.raises(ValueError, match="do not rise"):
        pam4.subeye_heights(order[lv], lv)


def test_subeye_heights_past_the_eye_are_closed_not_refused():
    # sampled a UI off, where the sample carries the next symbol: every sub-eye closed, the means out of order;
    # the heights are given (negative), as a margin scan past the eye needs them
    lv = np.array([0, 1, 2, 3, 3, 2, 1, 0, 0, 2, 1, 3, 1, 3, 0, 2])
    nxt = np.roll(lv, -1)
    x = 0.2 * nxt - 0.3 + 0.01 * lv[::-1]
    m = [x[lv == k].mean() for k in range(4)]
    assert not all(b > a for a, b in zip(m, m[1:]))
    h = pam4.subeye_heights(x, lv)
    assert max(h) < 0


def test_rlm():
    assert pam4.rlm([0, 1, 2, 3]) == pytest.approx(1.0, abs=1e-12)
    # unequal gaps, the smallest first or last: min / mean either way
    assert pam4.rlm([0, 0.5, 2, 3]) == pytest.approx(0.5 / 1.0, abs=1e-12)
    assert pam4.rlm([0, 1, 2.5, 3]) == pytest.approx(0.5 / 1.0, abs=1e-12)
    assert pam4.rlm([-0.21, -0.07, 0.065, 0.2]) == pytest.approx(0.135 / (0.41 / 3), abs=1e-9)
    with pytest.raises(ValueError):
        pam4.rlm([0, 1, 2])


@pytest.mark.parametrize("levels", [[0, 2, 1, 3], [3, 2, 0.5, 0], [0, 1, 1, 3], [0, 1, 3, 2], [1, 0, 2, 3]])
def test_rlm_refuses_levels_that_do_not_rise(levels):
    # sorted, [0, 2, 1, 3] would read 1.0: a non-monotonic driver as a perfect one
    with pytest.raises(ValueError, match="rise"):
        pam4.rlm(levels)


@pytest.mark.parametrize("levels", [[0, np.nan, 2, 3], [0, 1, 2, np.nan], [np.nan, 1, 2, 3], [0, 1, 2, np.inf]])
def test_rlm_refuses_levels_that_are_not_finite(levels):
    with pytest.raises(ValueError, match="not finite"):
        pam4.rlm(levels)
