"""The arithmetic of blocks/slicer.py (the slicer's sampling instant and offset) on synthetic waveforms with known
answers: the ramps' decisions, the flip instant and its mixed zone, the deck's ramps; and what must fail (no flip,
ramps that overlap their return)."""
import numpy as np
import pytest

from blocks import slicer as S

T35 = S.T35
PS = 1e12                   # seconds to ps: every time below is compared in ps with an explicit tolerance
MVPS = 1e-9                 # V/s to mV/ps


def synthetic_clock(t, first, period, vdd=0.7, tau=3e-12):
    return vdd / 2 * (1 + np.tanh(np.sin(2 * np.pi * (t - first) / period) / 0.3))


def synthetic_slicer(taus, t_sample, rising=True, vdd=0.7, memory=0.0):
    """Clock edges at 300 ps + k T3.5; input ramp crossing zero tau after each edge; the decision is the sign of
    the input at t_sample after the edge (plus a memory term from the decision before); q holds it."""
    t = np.arange(0, 300e-12 + len(taus) * T35 + 50e-12, 0.5e-12)
    edges = 300e-12 + T35 * np.arange(len(taus))
    clk = synthetic_clock(t, edges[0], T35)
    x = np.full_like(t, -0.012 if rising else 0.012)
    q = np.zeros_like(t)
    prev = 0
    for e, tau in zip(edges, taus):
        sgn = 1 if rising else -1
        m = (t > e - 120e-12) & (t < e + 130e-12)
        x[m] = np.clip(sgn * 2e8 * (t[m] - e - tau), -0.012, 0.012)
        xs = sgn * 2e8 * (t_sample - tau) + memory * (1 if prev else -1)
        dec = int(xs > 0)
        q[t > e + 30e-12] = vdd * dec
        prev = dec
    return t, clk, q, x


def test_ramp_decisions_and_flip_instant():
    taus = np.arange(-20e-12, 40.1e-12, 2e-12)
    for rising, first in ((True, 1), (False, 0)):
        t, clk, q, x = synthetic_slicer(taus, 11e-12, rising)
        tau, dec, slope = S.ramp_decisions(t, clk, q, x, 0.7, len(taus), t_first=300e-12)
        assert np.allclose(tau * PS, taus * PS, rtol=0, atol=0.05)
        assert np.allclose(slope * MVPS, 0.2, rtol=0, atol=0.0002)        # 0.2 mV/ps
        flip, d0, zone = S.flip_instant(tau, dec)
        assert d0 == first
        assert flip * PS == pytest.approx(11, abs=1.01) and zone * PS == pytest.approx(2, abs=0.1)
        # the same in reverse order
        assert S.flip_instant(tau[::-1], dec[::-1])[0] * PS == pytest.approx(flip * PS, abs=1e-9)


def test_ramp_decisions_leave_out_the_ramps_return():
    # the input returns across zero 100 ps after each edge (within 0.4 T35, outside 0.3 T35): one crossing a cycle
    taus = np.arange(-16e-12, 60.1e-12, 4e-12)
    t, clk, q, x = synthetic_slicer(taus, 11e-12, True)
    edges = 300e-12 + T35 * np.arange(len(taus))
    for e in edges:
        x[(t > e + 100e-12) & (t < e + 140e-12)] = -0.012
    tau, dec, slope = S.ramp_decisions(t, clk, q, x, 0.7, len(taus), t_first=300e-12)
    assert np.allclose(tau * PS, taus * PS, rtol=0, atol=0.05)


def test_slicer_deck_holds_a_late_flip():
    """The fine sweep of ss_0p665V_100C with wload = 2: the clock reaches the slicer 32.5 ps after the source edge,
    the replica input lags its source by 9.1 ps and the slicer samples 21.9 ps after its clock edge, so the sweep
    wants nominal instants of 60 to 72 ps (lag 20 ps). With the ramp's return at 110 ps the deck refused them
    ("slicer ramps overlap"); with it at 140 ps the deck's own ramps, sampled at that instant, give back 21.9 ps."""
    taus = 66e-12 + np.arange(-6e-12, 6e-12 + 1e-15, 0.5e-12)
    lag, clk_lag, rep_lag, t_s = 20e-12, 32.5e-12, 9.1e-12, 21.9e-12
    text, vecs, t_stop = S.slicer_deck("h.sp", "n.sp", 0.16, 0.13, taus, taus, lag, "w.txt")

    def pwl(node):
        m = [ln for ln in text.splitlines() if ln.startswith(f"V{node} {node}_s 0 PWL(")]
        assert len(m) == 1
        v = np.array(m[0].split("PWL(")[1].rstrip(")").split(), dtype=float)
        return v[0::2], v[1::2]
    (tp, vp), (tn, vn) = pwl("ibpr"), pwl("ibnr")
    t = np.arange(0, t_stop, 0.25e-12)
    x = np.interp(t - rep_lag, tp, vp) - np.interp(t - rep_lag, tn, vn)     # replica input, rising ramps
    edges = S.SLICER_T0 + clk_lag + T35 * np.arange(len(taus))
    clk = synthetic_clock(t, edges[0], T35)
    q = np.zeros_like(t)
    for e in edges:
        q[t > e + 30e-12] = 0.7 * float(np.interp(e + t_s, t, x) > 0)
    tau, dec, slope = S.ramp_decisions(t, clk, q, x, 0.7, len(taus))
    assert np.allclose(tau * PS, (taus - lag - clk_lag + rep_lag) * PS, rtol=0, atol=0.05)
    assert np.allclose(slope * MVPS, S.SLICER_A / S.SLICER_TR * MVPS, rtol=0, atol=0.0002)    # 0.2 mV/ps
    flip, d0, zone = S.flip_instant(tau, dec)
    assert d0 == 1 and flip * PS == pytest.approx(t_s * PS, abs=0.26) and zone * PS == pytest.approx(0.5, abs=0.01)
    # each ramp holds its end until the return, which starts SLICER_RET after the source edge
    te = S.SLICER_T0 + T35 * np.arange(len(taus))
    assert np.allclose(np.interp(te + S.SLICER_RET - 1e-12, tp, vp - np.interp(tp, tn, vn)) * 1e3, S.SLICER_A * 1e3,
                       rtol=0, atol=1e-3)                          # 12 mV, to 1 uV
    with pytest.raises(ValueError):
        S.slicer_deck("h.sp", "n.sp", 0.16, 0.13, taus + 30e-12, taus, lag, "w.txt")   # past the return


def test_flip_instant_mixed_zone_and_no_flip():
    tau = np.arange(10) * 1e-12
    flip, d0, zone = S.flip_instant(tau, np.array([1, 1, 1, 0, 1, 0, 1, 0, 0, 0]))
    assert d0 == 1 and flip * PS == pytest.approx(4.5, abs=1e-6) and zone * PS == pytest.approx(5, abs=1e-6)
    with pytest.raises(S.MeasureError):
        S.flip_instant(tau, np.ones(10, dtype=int))
    with pytest.raises(S.MeasureError):
        S.flip_instant(tau, np.array([1, 0, 0, 0, 0, 0, 0, 0, 0, 1]))
