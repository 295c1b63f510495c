"""The arithmetic of blocks/link.py on synthetic waveforms with known answers: pulse extraction, superposition,
the tail's continuation, cursors, crossings, the slicer's flip instant, the clock path's delay a code, the
divider's phases, the jitter sum; and what must fail (missing edges, garbled logs, a failed run)."""
import math
import os

import numpy as np
import pytest

from blocks import common
from blocks import link as L

UI = L.UI
T7 = L.T7
T35 = L.T35
US = int(round(UI / L.DT))


# ---------------------------------------------------------------------------------------------------- timing
def test_launch_phase_follows_the_serialiser_windows():
    # symbol s is launched (s + 3) UI after a ck0 edge: by ck270 for slot 0, ck0, ck90, ck180 for slots 1..3
    for s in range(8):
        phase = L.LAUNCH_PHASE[s % 4]
        assert (L.LAUNCH_UI + s) % 4 == L.PHASES.index(phase)
    plan = L.LinkPlan(lead=4, gap=16)
    assert plan.pulse_sym == [4, 20, 36]
    assert plan.levels[4] == 1 and plan.levels[20] == 2 and plan.levels[36] == 3
    assert sum(plan.levels) == 6
    assert plan.launch(4) == pytest.approx(L.T0 + 7 * UI)
    with pytest.raises(ValueError):
        L.LinkPlan(lead=4, gap=15)


# ---------------------------------------------------------------------------------------------------- link
def synthetic_clock(t, first, period, vdd=0.7, tau=3e-12):
    return vdd / 2 * (1 + np.tanh(np.sin(2 * np.pi * (t - first) / period) / 0.3))


def test_launch_crossings_and_missing_edge():
    t = np.arange(0, 3e-9, 0.5e-12)
    v = synthetic_clock(t, 0.2e-9, T35)
    got = L.launch_crossings(t, v, 0.7, [0.2e-9 + 2 * T35 + 3e-12, 0.2e-9 + 5 * T35 - 4e-12])
    assert np.allclose(got, [0.2e-9 + 2 * T35, 0.2e-9 + 5 * T35], atol=0.05e-12)
    with pytest.raises(L.MeasureError):
        L.launch_crossings(t, v, 0.7, [0.2e-9 + 2.5 * T35])      # no rising crossing there


def test_extract_pulses_known_shape():
    t = np.arange(0, 4e-9, 0.5e-12)
    base = -0.12
    t1, t2 = 1e-9, 2.5e-9

    def shape(u):
        return np.where(u > 0, 0.08 * (u / 100e-12) * np.exp(1 - u / 100e-12), 0.0)
    x = base + shape(t - t1) + 2 * shape(t - t2)
    p = L.extract_pulses(t, x, [t1, t2], base, 400)
    j = np.arange(400) * L.DT
    assert np.allclose(p[0], shape(j), atol=2e-5)
    assert np.allclose(p[1], 2 * shape(j), atol=4e-5)
    assert abs(np.argmax(p[0]) - 100e-12 / L.DT) <= 1
    with pytest.raises(L.MeasureError):
        L.extract_pulses(t, x, [3.9e-9], base, 400)               # window past the record


def test_superposition_of_boxcar_and_asymmetric_pulse():
    box = np.zeros(16 * US)
    box[10:10 + US] = 0.08
    worst, mean, ripple = L.superposition(box, 0.08, US)
    assert worst == pytest.approx(0) and ripple == pytest.approx(0)
    worst, mean, ripple = L.superposition(box, 0.081, US)         # the run 1 mV above the pulses' sum
    assert worst == pytest.approx(1e-3) and mean == pytest.approx(1e-3)
    # a truncated tail: the sum misses exactly the cut area
    tail = np.zeros(16 * US)
    tail[10:10 + US] = 0.08
    tail[10 + US:] = 0.0005
    cut = tail[:12 * US]
    _, mean_cut, _ = L.superposition(cut, 0.08 + 0.0005 * (16 * US - 10 - US) / US, US)
    assert mean_cut == pytest.approx(0.0005 * (16 * US - 12 * US) / US, rel=1e-9)
    # rise faster than fall: the rebuilt run ripples
    asym = np.zeros(8 * US)
    asym[10:10 + US] = 0.08
    asym[10 + US:10 + US + 8] = 0.04
    asym[10:14] = 0.02
    assert L.superposition(asym, 0.08, US)[2] > 0.01


def test_extend_tail_recovers_scale():
    n = 40 * US
    j = np.arange(n)
    true = np.exp(-((j - 300) / 40.0) ** 2) * 0.1 + 0.002 * np.exp(-np.maximum(j - 300, 0) / 900.0) * (j > 300)
    tail_run = 0.5 * np.concatenate((np.zeros(7), true))[:n]       # the tail run: half size, 7 samples late
    ext, scale, misfit = L.extend_tail(true[:16 * US], tail_run, 3 * US)
    assert scale == pytest.approx(2.0, rel=1e-6)
    assert misfit < 1e-6
    assert np.allclose(ext[:n - 7], true[:n - 7], atol=1e-9)
    with pytest.raises(L.MeasureError):
        L.extend_tail(true[:16 * US], tail_run[:16 * US], 3 * US)


def test_cursors_and_isi():
    p = np.zeros(16 * US)
    k0 = 4 * US + 17
    p[k0] = 0.09
    p[k0 - US] = 0.001
    p[k0 + US] = -0.009
    p[k0 + 2 * US] = -0.005
    p[-3] = 0.0002
    main, ipk, cur, k = L.cursors(p, US)
    assert main == 0.09 and ipk == k0 and k == 4
    f = L.isi_figures([p], US)[0]
    assert f["pre1_v"] == 0.001 and f["post1_v"] == -0.009
    assert f["isi_abs_sum_v"] == pytest.approx(0.015)
    assert f["tail_last_ui_v"] == pytest.approx(0.0002)


def test_settled_mean():
    t = np.linspace(0, 1e-9, 1001)
    y = np.where(t < 0.5e-9, 0.0, 0.1)
    assert L.settled_mean(t, y, 1e-9, 0.2e-9) == pytest.approx(0.1)
    with pytest.raises(L.MeasureError):
        L.settled_mean(t, y, 1.2e-9, 0.2e-9)


# ---------------------------------------------------------------------------------------------------- clock
def test_line_delays_replay_and_missing_edge():
    vdd = 0.7
    T = L.T7
    t = np.arange(0, L.REPLAY_LEN, 0.5e-12)
    r = 20e-12 + T * np.arange(L.REPLAY_EDGE)            # ck's rising edges, the timed one last

    def square(edges, w):
        """A clock that rises at each of edges and falls half a period later."""
        v = np.zeros_like(t)
        for e in edges:
            v += np.tanh((t - e) / w) - np.tanh((t - e - T / 2) / w)
        return vdd / 2 * np.clip(v, 0, 2)

    ck = square(r, 4e-12)
    # lines whose first edge from rest is slower than their running edges (as a loaded node that starts a running
    # edge short of the rail): a short line, and a long one (209.2 ps from rest, 199.8 running, as at code 53 at
    # ss with wload = 2), where the previous edge's out also rises after the timed ck edge
    lines = [(60e-12, 60e-12), (61.3e-12, 60.1e-12), (209.2e-12, 199.8e-12)]
    outs = [square([r[0] + d_rest] + list(r[1:] + d_run), 5e-12) for d_rest, d_run in lines]
    R, got = L.line_delays_replay(t, ck, outs, vdd)
    assert R == pytest.approx(r[-1], abs=0.05e-12)
    assert np.allclose(got, [d for _, d in lines], atol=0.05e-12)
    with pytest.raises(L.MeasureError):
        L.line_delays_replay(t, ck, [np.zeros_like(t)], vdd)
    with pytest.raises(L.MeasureError):
        L.line_delays_replay(t, np.zeros_like(t), outs, vdd)
    with pytest.raises(L.MeasureError):                  # fewer rising edges than the one to time
        L.line_delays_replay(t, square(r[:2], 4e-12), outs, vdd)


def test_replay_segment_starts_before_a_rise():
    vdd = 0.7
    t = np.arange(0, 1.6e-9, 0.5e-12)
    ck = synthetic_clock(t, 0.3e-9, T7)
    ckb = vdd - ck
    g, a, b = L.replay_segment(t, ck, ckb, vdd, t_from=1.15e-9, length=0.3e-9)
    assert a[0] < 0.01 and b[0] > vdd - 0.01
    r = L.crossings(g, a, vdd / 2, "rise")
    assert r[0] == pytest.approx(20e-12, abs=0.1e-12)     # 20 ps before the first rise after t_from
    with pytest.raises(L.MeasureError):
        L.replay_segment(t, ck, ckb, vdd, t_from=1.5e-9, length=0.3e-9)


def test_divider_parity_follows_the_release():
    # code 0: the dck edge at 545 ps (source edge 2) started the divider, the one at 402 ps did not; rst's
    # mid-swing crossing at 536 ps: the release lies in (536, 545] ps
    d_line = np.array([60e-12, 70e-12, 200e-12, 210e-12, 60e-12 + T7 + 5e-12])
    ks, marginal = L.divider_parity(d_line, 536e-12, 545e-12, 545e-12 - T7, 2)
    # +10 ps: the earlier edge at 412 ps, still before the release; +140 ps: at 542 ps, inside it (marginal);
    # +150 ps: at 552 ps, after the edge that started it: it starts it (one source edge earlier);
    # T7 + 5 ps: the edge two back (at 407 ps) is still early, so one back
    assert list(ks) == [2, 2, 2, 1, 1]
    assert marginal == [2]
    # unequal values in the other order
    ks2, m2 = L.divider_parity(d_line[::-1], 536e-12, 545e-12 + T7 + 5e-12, 545e-12 + 5e-12, 3)
    assert ks2[0] == 3
    with pytest.raises(L.MeasureError):
        L.divider_parity(np.array([0.0, T7 + 20e-12]), 536e-12, 545e-12, 402e-12, 0)


def test_source_edges_count_from_start():
    src = 100e-12 + T7 * np.arange(30)
    far = src + 199e-12
    ck = far + 30e-12
    S, K = L.source_edges(ck[[3, 10, 17]], far, src)
    assert np.allclose(S, src[[3, 10, 17]]) and list(K) == [3, 10, 17]
    with pytest.raises(L.MeasureError):
        L.source_edges(ck[[3]], far + 0.6 * T7, src)                # no far-end crossing before the ck edge


def test_divider_delay_and_phase_errors():
    dck = 0.5e-9 + T7 * np.arange(20)
    ck0 = dck[1::2] + 26e-12
    ck0[3] += 1e-12
    med, spread = L.divider_delay(dck, ck0, 0.0)
    assert med == pytest.approx(26e-12) and spread == pytest.approx(1e-12)
    E = ck0[4]
    ck90 = np.array([E + UI + 1e-12])
    ck180 = np.array([E + 2 * UI - 2e-12])
    ck270 = np.array([E + 3 * UI + 0.5e-12])
    e = L.phase_errors(ck0, [ck90, ck180, ck270], E + 1e-12)
    assert np.allclose(e, [0, 1e-12, -2e-12, 0.5e-12])
    swapped = L.phase_errors(ck0, [ck180, ck90, ck270], E + 1e-12)   # a swapped phase shows as a large error
    assert abs(swapped[1]) > 0.9 * UI
    with pytest.raises(L.MeasureError):
        L.phase_errors(ck0, [ck90, np.array([]), ck270], E + 1e-12)


def synthetic_front(div, k_start, vdd=0.7, d_far=200e-12, d_rx=230e-12, d_line=60e-12, ck0_at=2.33e-9,
                    t_rel=536e-12):
    """The front run's waveforms to L.FRONT_STOP: source edges from t_s every T7, the far end d_far and ck d_rx
    after them, dck d_line after ck (ck and dck only from source edge k_start on: the path's start-up), rst falling
    at t_rel, and ck0 rising div after the first dck edge after t_rel, then every T35 (one settled edge at
    ck0_at), its phases UI apart. Every clock is low before its first edge."""
    t = np.arange(0, L.FRONT_STOP, 0.5e-12)
    t_s = (ck0_at - d_rx - d_line - div) % (2 * T7)

    def gated(first, period):
        return synthetic_clock(t, first, period, vdd) * (t > first - period / 4)
    t_ck = t_s + d_rx + k_start * T7
    dck_first = t_ck + d_line
    while dck_first <= t_rel:
        dck_first += T7
    e1 = dck_first + div
    w = {"time": t, "v(fp_s)": gated(t_s, T7), "v(ck)": gated(t_ck, T7), "v(dck)": gated(t_ck + d_line, T7),
         "v(rst)": vdd / 2 * (1 - np.tanh((t - t_rel) / 5e-12))}
    w["v(fp_far)"] = gated(t_s + d_far, T7)
    w["v(fn_far)"] = vdd - w["v(fp_far)"]
    for p, ck in enumerate(L.PHASES):
        w[f"v({ck})"] = gated(e1 + p * UI, T35)
    return w, t_s, dck_first


@pytest.mark.parametrize("div, k_start, k1", [
    (54.8e-12, 0, 0),     # tt_0p70V_25C, wload = 2: ck0 at 2326 and 2612 ps; a stop at 2.6 ns held only the first
    (74.8e-12, 2, 2)])    # ss_0p665V_100C, wload = 2: dck -> ck0 over 0.5 T7, the first ck0 rise 291 ps after rst
def test_front_figures_time_the_divider_on_two_edges(div, k_start, k1):
    w, t_s, dck_first = synthetic_front(div, k_start)
    fr = L.front_figures(w, 0.7, 0.0)
    assert fr["divider_delay_s"] == pytest.approx(div, abs=0.02e-12)
    assert fr["divider_delay_spread_s"] < 0.02e-12
    assert fr["source_to_ck_s"] == pytest.approx(230e-12, abs=0.02e-12)
    assert fr["line_delay_code0_s"] == pytest.approx(60e-12, abs=0.02e-12)
    assert fr["first_dck_s"] == pytest.approx(dck_first, abs=0.02e-12) and fr["dck_before_first_s"] == 0.0
    assert fr["first_source_index"] == k1
    assert np.allclose(fr["phase_error_s"], 0.0, atol=0.02e-12)


def test_edge_slopes_alternate_along_chain():
    vdd = 0.7
    t = np.arange(0, 400e-12, 0.25e-12)
    taus = [3e-12, 5e-12, 4e-12]
    nodes = []
    for k, tau in enumerate(taus):
        tc = 100e-12 + 10e-12 * k
        s = 1 if k % 2 else -1                  # node 0 falls, node 1 rises, node 2 falls
        nodes.append(vdd / 2 * (1 + s * np.tanh((t - tc) / tau)))
    times, slopes = L.edge_slopes(t, nodes, vdd, 90e-12, first_rising=False)
    assert np.allclose(times, [100e-12, 110e-12, 120e-12], atol=0.01e-12)
    assert np.allclose(slopes, [vdd / (2 * tau) for tau in taus], rtol=0.03)
    with pytest.raises(L.MeasureError):
        L.edge_slopes(t, nodes, vdd, 90e-12, first_rising=True)   # the first node never rises there


def test_jitter_from_flat_noise():
    vdd = 0.7
    f = np.logspace(6, np.log10(4e11), 200)
    s1, s2 = 1e-18, 4e-18                       # V^2/Hz
    sr1, sr2 = 5e10, 2e10                       # V/s
    tot, per = L.jitter_from_noise(f, [np.full_like(f, s1), np.full_like(f, s2)], [sr1, sr2], vdd)
    b1, b2 = sr1 / (2 * vdd), sr2 / (2 * vdd)          # no pole in range: the PSD up to 1 / (2 tau)
    want = [math.sqrt(s1 * (b1 - 1e6)) / sr1, math.sqrt(s2 * (b2 - 1e6)) / sr2]
    assert np.allclose(per, want, rtol=1e-3)
    assert tot == pytest.approx(math.hypot(*want), rel=1e-3)
    with pytest.raises(L.MeasureError):
        L.jitter_from_noise(f, [np.full_like(f, s1)], [1e13], vdd)  # bandwidth past the analysed range


def test_jitter_single_pole_node():
    vdd = 0.7
    f = np.logspace(6, np.log10(4e11), 400)
    s0, fp, sr = 1e-14, 1e9, 2e10                  # a slow node (pole 1 GHz) and a 35 ps edge
    psd = s0 / (1 + (f / fp) ** 2)
    got_s0, got_fp = L.node_pole(f, psd)
    assert got_fp == pytest.approx(fp, rel=0.02) and got_s0 == pytest.approx(s0, rel=0.02)
    tau = vdd / sr
    want = math.sqrt(s0 * (2 * math.pi * fp) ** 2 * tau / 2) / sr
    tot, per = L.jitter_from_noise(f, [psd], [sr], vdd)
    assert tot == pytest.approx(want, rel=0.05)
    # a fast node (pole far above 1 / (2 tau)): the plateau up to 1 / (2 tau) is the smaller
    psd2 = s0 / (1 + (f / 2e11) ** 2)
    tot2, _ = L.jitter_from_noise(f, [psd2], [sr], vdd)
    assert tot2 == pytest.approx(math.sqrt(s0 * (sr / (2 * vdd) - 1e6)) / sr, rel=0.02)


# ---------------------------------------------------------------------------------------------------- slicer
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
        tau, dec, slope = L.ramp_decisions(t, clk, q, x, 0.7, len(taus), t_first=300e-12)
        assert np.allclose(tau, taus, atol=0.05e-12)
        assert np.allclose(slope, 2e8, rtol=1e-3)
        flip, d0, zone = L.flip_instant(tau, dec)
        assert d0 == first
        assert flip == pytest.approx(11e-12, abs=1.01e-12) and zone == pytest.approx(2e-12, abs=0.1e-12)
        # the same in reverse order
        assert L.flip_instant(tau[::-1], dec[::-1])[0] == pytest.approx(flip)


def test_ramp_decisions_leave_out_the_ramps_return():
    # the input returns across zero 100 ps after each edge (within 0.4 T35, outside 0.3 T35): one crossing a cycle
    taus = np.arange(-16e-12, 60.1e-12, 4e-12)
    t, clk, q, x = synthetic_slicer(taus, 11e-12, True)
    edges = 300e-12 + T35 * np.arange(len(taus))
    for e in edges:
        x[(t > e + 100e-12) & (t < e + 140e-12)] = -0.012
    tau, dec, slope = L.ramp_decisions(t, clk, q, x, 0.7, len(taus), t_first=300e-12)
    assert np.allclose(tau, taus, atol=0.05e-12)


def test_slicer_deck_holds_a_late_flip():
    """The fine sweep of ss_0p665V_100C with wload = 2: the clock reaches the slicer 32.5 ps after the source edge,
    the replica input lags its source by 9.1 ps and the slicer samples 21.9 ps after its clock edge, so the sweep
    wants nominal instants of 60 to 72 ps (lag 20 ps). With the ramp's return at 110 ps the deck refused them
    ("slicer ramps overlap"); with it at 140 ps the deck's own ramps, sampled at that instant, give back 21.9 ps."""
    taus = 66e-12 + np.arange(-6e-12, 6e-12 + 1e-15, 0.5e-12)
    lag, clk_lag, rep_lag, t_s = 20e-12, 32.5e-12, 9.1e-12, 21.9e-12
    text, vecs, t_stop = L.slicer_deck("h.sp", "n.sp", 0.16, 0.13, taus, taus, lag, "w.txt")

    def pwl(node):
        m = [ln for ln in text.splitlines() if ln.startswith(f"V{node} {node}_s 0 PWL(")]
        assert len(m) == 1
        v = np.array(m[0].split("PWL(")[1].rstrip(")").split(), dtype=float)
        return v[0::2], v[1::2]
    (tp, vp), (tn, vn) = pwl("ibpr"), pwl("ibnr")
    t = np.arange(0, t_stop, 0.25e-12)
    x = np.interp(t - rep_lag, tp, vp) - np.interp(t - rep_lag, tn, vn)     # replica input, rising ramps
    edges = L.SLICER_T0 + clk_lag + T35 * np.arange(len(taus))
    clk = synthetic_clock(t, edges[0], T35)
    q = np.zeros_like(t)
    for e in edges:
        q[t > e + 30e-12] = 0.7 * float(np.interp(e + t_s, t, x) > 0)
    tau, dec, slope = L.ramp_decisions(t, clk, q, x, 0.7, len(taus))
    assert np.allclose(tau, taus - lag - clk_lag + rep_lag, atol=0.05e-12)
    assert np.allclose(slope, L.SLICER_A / L.SLICER_TR, rtol=1e-3)
    flip, d0, zone = L.flip_instant(tau, dec)
    assert d0 == 1 and flip == pytest.approx(t_s, abs=0.26e-12) and zone == pytest.approx(0.5e-12, abs=0.01e-12)
    # each ramp holds its end until the return, which starts SLICER_RET after the source edge
    te = L.SLICER_T0 + T35 * np.arange(len(taus))
    assert np.allclose(np.interp(te + L.SLICER_RET - 1e-12, tp, vp - np.interp(tp, tn, vn)), L.SLICER_A)
    with pytest.raises(ValueError):
        L.slicer_deck("h.sp", "n.sp", 0.16, 0.13, taus + 30e-12, taus, lag, "w.txt")   # past the return


def test_flip_instant_mixed_zone_and_no_flip():
    tau = np.arange(10) * 1e-12
    flip, d0, zone = L.flip_instant(tau, np.array([1, 1, 1, 0, 1, 0, 1, 0, 0, 0]))
    assert d0 == 1 and flip == pytest.approx(4.5e-12) and zone == pytest.approx(5e-12)
    with pytest.raises(L.MeasureError):
        L.flip_instant(tau, np.ones(10, dtype=int))
    with pytest.raises(L.MeasureError):
        L.flip_instant(tau, np.array([1, 0, 0, 0, 0, 0, 0, 0, 0, 1]))


# ---------------------------------------------------------------------------------------------------- logs
def test_read_figures(tmp_path):
    p = tmp_path / "a.log"
    p.write_text("junk\nlevel_0 = -1.2e-01\n level_1 = 0.0423649\nlevel_2 = 3\n")
    f = L.read_figures(str(p), ["level_0", "level_1", "level_2"])
    assert f == {"level_0": -0.12, "level_1": 0.0423649, "level_2": 3.0}
    with pytest.raises(L.MeasureError):
        L.read_figures(str(p), ["level_3"])
    p.write_text("level_0 = 1\nlevel_0 = 2\n")
    with pytest.raises(L.MeasureError):
        L.read_figures(str(p), ["level_0"])
    p.write_text("level_0 = nan\n")
    with pytest.raises(L.MeasureError):
        L.read_figures(str(p), ["level_0"])


def test_read_dac_log(tmp_path):
    lines = [f"dac {k} {(2 * k - 63) * 2e-3:.6g} {(2 * k - 63) * 2e-3:.6g} {(2 * k - 63) * 2.1e-3:.6g}"
             for k in range(64)]
    p = tmp_path / "dac.log"
    p.write_text("Circuit: x\n" + "\n".join(lines) + "\n")
    thr = L.read_dac_log(str(p))
    assert thr.shape == (3, 64)
    assert thr[0, 0] == pytest.approx(-0.126) and thr[2, 63] == pytest.approx(0.1323)
    p.write_text("\n".join(lines[:40] + lines[41:]) + "\n")          # code 40 missing
    with pytest.raises(L.MeasureError):
        L.read_dac_log(str(p))
    p.write_text("\n".join(lines + [lines[5]]) + "\n")              # code 5 twice
    with pytest.raises(L.MeasureError):
        L.read_dac_log(str(p))


def test_read_spectrum_garbled(tmp_path):
    p = tmp_path / "s.txt"
    p.write_text("\n".join(f"{f:.6e} {1e-9:.6e}" for f in np.logspace(6, 11, 20)) + "\n")
    f, s = L.read_spectrum(str(p))
    assert f.size == 20 and np.all(s == 1e-9)
    p.write_text("1e6 1e-9\n1e7 1e-9\n")
    with pytest.raises(L.MeasureError):
        L.read_spectrum(str(p))
    with pytest.raises(L.MeasureError):
        L.read_spectrum(str(tmp_path / "none.txt"))


def test_rx_term_ports(tmp_path):
    old = tmp_path / "old.sp"
    old.write_text(".subckt rx_term pad en vdd vss\nR1 pad 0 50\n.ends\n")
    new = tmp_path / "new.sp"
    new.write_text(".subckt rx_term pad en t0 t1\n+ t2 t3 vdd vss\nR1 pad 0 50\n.ends\n")
    bad = tmp_path / "bad.sp"
    bad.write_text(".subckt rx_term pad en trim vdd vss\n.ends\n")
    assert L.rx_term_instance(str(old), "x", "p", "e", "vd", None) == "x p e vd 0 rx_term"
    assert L.rx_term_instance(str(new), "x", "p", "e", "vd", 5, hi="h") == "x p e h 0 h 0 vd 0 rx_term"
    with pytest.raises(common.SimError):
        L.rx_term_instance(str(new), "x", "p", "e", "vd", None)
    with pytest.raises(common.SimError):
        L.rx_term_instance(str(old), "x", "p", "e", "vd", 3)
    with pytest.raises(common.SimError):
        L.rx_term_instance(str(bad), "x", "p", "e", "vd", None)


def test_failed_run_raises(tmp_path):
    """A deck whose cell is missing: ngspice fails, and so does the measurement (needs ngspice, about 1 s)."""
    hdr = tmp_path / "hdr.sp"
    hdr.write_text(".param vdd=0.7 rscale=1 cscale=1 wload=1\n")
    net = tmp_path / "net.sp"
    net.write_text("* no cells\n")
    if not os.environ.get("PDK_ROOT"):
        with pytest.raises(common.SimError):
            L.measure_dac(str(hdr), str(net), str(tmp_path / "run"), 0.7)
        return
    with pytest.raises((common.SimError, L.MeasureError)):
        L.measure_dac(str(hdr), str(net), str(tmp_path / "run"), 0.7)


def test_link_analysis_recovers_pulses_with_overlapping_tails():
    """Three pulses 16 UI apart whose slow tails overlap the next window, a tail run of the same shape: the
    analysis must give back each pulse (window less the earlier tails, continued by the scaled tail), and the
    rebuilt runs must meet the levels."""
    plan = L.LinkPlan(lead=4, gap=16)
    vdd = 0.7
    dt = 0.5e-12
    t = np.arange(0, plan.t_stop + 2e-9, dt)
    vclk = synthetic_clock(t, L.T0 + 3 * UI, T35)                 # ck270's rising crossings

    def unit(u):                                                    # a pulse with a 1.6 ns tail
        u = np.asarray(u)
        core = 0.09 * np.exp(-((u - 300e-12) / 25e-12) ** 2)
        tail = 0.0004 * np.exp(-np.maximum(u - 350e-12, 0) / 1.6e-9) * (u > 350e-12)
        return np.where(u > 0, core + tail, 0.0)
    amps = [1.0, 2.0, 2.9]
    base = -0.12
    x = np.full_like(t, base)
    for a, s in zip(amps, plan.pulse_sym):
        x += a * unit(t - plan.launch(s))
    j = np.arange(L.TAIL_UI * US) * L.DT
    area = [a * np.sum(unit(j)) / US for a in amps]
    lv = [base] + [base + ar for ar in area]
    tail_t = np.arange(0, L.TAIL_LAUNCH + (L.TAIL_UI + 4) * UI, dt)
    tail_x = 0.3 + 0.5 * unit(tail_t - L.TAIL_LAUNCH)
    pulses, check = L.link_analysis(t, x, vclk, lv, tail_t, tail_x, plan, vdd)
    for a, p in zip(amps, pulses):
        assert np.allclose(p, a * unit(j), atol=4e-5)          # linear interpolation of a 25 ps peak
    assert np.allclose(check["tail_scale"], [2 * a for a in amps], rtol=1e-3)
    assert max(check["superposition_mean_v"]) < 2e-5
    assert check["window_superposition_mean_v"][0] > 1e-3         # the window alone misses the tail
