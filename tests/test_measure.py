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
    assert h == pytest.approx([0.2 - 0.02, 0.2 - 0.02, 0.2])
    # unequal eyes in both orders: the worst is found wherever it is
    x2 = nominal[lv].copy()
    x2[lv == 3] -= 0.15
    assert np.argmin(pam4.subeye_heights(x2, lv)) == 2
    x3 = nominal[lv].copy()
    x3[lv == 0] += 0.15
    assert np.argmin(pam4.subeye_heights(x3, lv)) == 0
    # a closed eye is negative, not zero
    x4 = nominal[lv].copy()
    x4[lv == 2] = -0.15
    assert pam4.subeye_heights(x4, lv)[1] < 0
    with pytest.raises(ValueError):
        pam4.subeye_heights([0.1, 0.2], [0, 1])


def test_rlm():
    assert pam4.rlm([0, 1, 2, 3]) == pytest.approx(1.0)
    assert pam4.rlm([0, 0.5, 2, 3]) == pytest.approx(0.5 / 1.0)
    assert pam4.rlm([3, 2, 0.5, 0]) == pytest.approx(0.5)      # order of the levels does not matter
    with pytest.raises(ValueError):
        pam4.rlm([0, 1, 2])
