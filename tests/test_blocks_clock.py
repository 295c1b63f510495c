"""The arithmetic of blocks/clock.py (the forwarded-clock path) on synthetic waveforms with known answers: the delay
line's running edges, the replayed clock, the divider's start, delay and phases, the source edges, the front run's
figures, the chain's edge slopes, the lines runs (their stops, their split into chains side by side and the merge,
and the CPU of runs side by side), the jitter from noise; and what must fail (missing edges, a failed run in
either chain, a garbled spectrum)."""
import math
import os
import re
import resource
import stat
import threading

import numpy as np
import pytest

from blocks import clock as C
from blocks import common
from measure.wrdata import WaveformError

UI = C.UI
T7 = C.T7
T35 = C.T35
PS = 1e12                   # seconds to ps: every time below is compared in ps with an explicit tolerance


def synthetic_clock(t, first, period, vdd=0.7, tau=3e-12):
    return vdd / 2 * (1 + np.tanh(np.sin(2 * np.pi * (t - first) / period) / 0.3))


def _square(t, edges, w, vdd, T):
    """A clock on t that rises at each of edges and falls half a period T later (edges of width w, 0 to vdd)."""
    v = np.zeros_like(t)
    for e in edges:
        v += np.tanh((t - e) / w) - np.tanh((t - e - T / 2) / w)
    return vdd / 2 * np.clip(v, 0, 2)


def test_line_delays_replay_and_missing_edge():
    vdd = 0.7
    T = C.T7
    t = np.arange(0, C.REPLAY_LEN, 0.5e-12)
    r = 20e-12 + T * np.arange(C.REPLAY_EDGE)            # ck's rising edges, the timed one last

    def square(edges, w):
        return _square(t, edges, w, vdd, T)

    ck = square(r, 4e-12)
    # lines whose first edge from rest is slower than their running edges (as a loaded node that starts a running
    # edge short of the rail): a short line, and a long one (209.2 ps from rest, 199.8 running, as at code 53 at
    # ss with wload = 2), where the previous edge's out also rises after the timed ck edge
    lines = [(60e-12, 60e-12), (61.3e-12, 60.1e-12), (209.2e-12, 199.8e-12)]
    outs = [square([r[0] + d_rest] + list(r[1:] + d_run), 5e-12) for d_rest, d_run in lines]
    R, got = C.line_delays_replay(t, ck, outs, vdd)
    assert R * PS == pytest.approx(r[-1] * PS, abs=0.05)
    assert np.allclose(got * PS, [d * PS for _, d in lines], rtol=0, atol=0.05)
    with pytest.raises(C.MeasureError):
        C.line_delays_replay(t, ck, [np.zeros_like(t)], vdd)
    with pytest.raises(C.MeasureError):
        C.line_delays_replay(t, np.zeros_like(t), outs, vdd)
    with pytest.raises(C.MeasureError):                  # fewer rising edges than the one to time
        C.line_delays_replay(t, square(r[:2], 4e-12), outs, vdd)


def test_replay_segment_starts_before_a_rise():
    vdd = 0.7
    t = np.arange(0, 1.6e-9, 0.5e-12)
    ck = synthetic_clock(t, 0.3e-9, T7)
    ckb = vdd - ck
    g, a, b = C.replay_segment(t, ck, ckb, vdd, t_from=1.15e-9, length=0.3e-9)
    assert a[0] < 0.01 and b[0] > vdd - 0.01
    r = C.crossings(g, a, vdd / 2, "rise")
    assert r[0] * PS == pytest.approx(20, abs=0.1)        # 20 ps before the first rise after t_from
    with pytest.raises(C.MeasureError):
        C.replay_segment(t, ck, ckb, vdd, t_from=1.5e-9, length=0.3e-9)


def test_divider_parity_follows_the_release():
    # code 0: the dck edge at 545 ps (source edge 2) started the divider, the one at 402 ps did not; rst's
    # mid-swing crossing at 536 ps: the release lies in (536, 545] ps
    d_line = np.array([60e-12, 70e-12, 200e-12, 210e-12, 60e-12 + T7 + 5e-12])
    ks, marginal = C.divider_parity(d_line, 536e-12, 545e-12, 545e-12 - T7, 2)
    # +10 ps: the earlier edge at 412 ps, still before the release; +140 ps: at 542 ps, inside it (marginal);
    # +150 ps: at 552 ps, after the edge that started it: it starts it (one source edge earlier);
    # T7 + 5 ps: the edge two back (at 407 ps) is still early, so one back
    assert list(ks) == [2, 2, 2, 1, 1]
    assert marginal == [2]
    # unequal values in the other order
    ks2, m2 = C.divider_parity(d_line[::-1], 536e-12, 545e-12 + T7 + 5e-12, 545e-12 + 5e-12, 3)
    assert ks2[0] == 3
    with pytest.raises(C.MeasureError):
        C.divider_parity(np.array([0.0, T7 + 20e-12]), 536e-12, 545e-12, 402e-12, 0)


def test_source_edges_count_from_start():
    src = 100e-12 + T7 * np.arange(30)
    far = src + 199e-12
    ck = far + 30e-12
    S, K = C.source_edges(ck[[3, 10, 17]], far, src)
    assert np.allclose(S * PS, src[[3, 10, 17]] * PS, rtol=0, atol=1e-6) and list(K) == [3, 10, 17]
    # a clk_rx delay past half a period (0.52 T7, 74.3 ps: the first edge at ss with wload = 2) is paired with its
    # own far-end edge, not the one before it
    S, K = C.source_edges((far + 0.52 * T7)[[3, 10, 17]], far, src)
    assert list(K) == [3, 10, 17]
    # 5 ps after the far-end edges: the last crossing before each ck edge (as within the half period), in either
    # order of the ck edges
    S, K = C.source_edges((far + 5e-12)[[17, 3]], far, src)
    assert list(K) == [17, 3]
    with pytest.raises(C.MeasureError):
        C.source_edges(np.array([far[0] - 1e-12]), far, src)        # no far-end crossing before the ck edge
    with pytest.raises(C.MeasureError):
        C.source_edges(np.array([far[0] + 1.1 * T7]), far[:1], src)  # none within a period before it


def test_divider_delay_and_phase_errors():
    dck = 0.5e-9 + T7 * np.arange(20)
    ck0 = dck[1::2] + 26e-12
    ck0[3] += 1e-12
    med, spread = C.divider_delay(dck, ck0, 0.0)
    assert med * PS == pytest.approx(26, abs=1e-6) and spread * PS == pytest.approx(1, abs=1e-6)
    E = ck0[4]
    ck90 = np.array([E + UI + 1e-12])
    ck180 = np.array([E + 2 * UI - 2e-12])
    ck270 = np.array([E + 3 * UI + 0.5e-12])
    e = C.phase_errors(ck0, [ck90, ck180, ck270], E + 1e-12)
    assert np.allclose(np.array(e) * PS, [0, 1, -2, 0.5], rtol=0, atol=1e-6)
    swapped = C.phase_errors(ck0, [ck180, ck90, ck270], E + 1e-12)   # a swapped phase shows as a large error
    assert abs(swapped[1]) > 0.9 * UI
    with pytest.raises(C.MeasureError):
        C.phase_errors(ck0, [ck90, np.array([]), ck270], E + 1e-12)


def synthetic_front(div, k_start, vdd=0.7, d_far=200e-12, d_rx=230e-12, d_line=60e-12, ck0_at=2.33e-9,
                    t_rel=536e-12):
    """The front run's waveforms to C.FRONT_STOP: source edges from t_s every T7, the far end d_far and ck d_rx
    after them, dck d_line after ck (ck and dck only from source edge k_start on: the path's start-up), rst falling
    at t_rel, and ck0 rising div after the first dck edge after t_rel, then every T35 (one settled edge at
    ck0_at), its phases UI apart. Every clock is low before its first edge."""
    t = np.arange(0, C.FRONT_STOP, 0.5e-12)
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
    for p, ck in enumerate(C.PHASES):
        w[f"v({ck})"] = gated(e1 + p * UI, T35)
    return w, t_s, dck_first


@pytest.mark.parametrize("div, k_start, k1", [
    (54.8e-12, 0, 0),     # tt_0p70V_25C, wload = 2: ck0 at 2326 and 2612 ps; a stop at 2.6 ns held only the first
    (74.8e-12, 2, 2)])    # ss_0p665V_100C, wload = 2: dck -> ck0 over 0.5 T7, the first ck0 rise 291 ps after rst
def test_front_figures_time_the_divider_on_two_edges(div, k_start, k1):
    w, t_s, dck_first = synthetic_front(div, k_start)
    fr = C.front_figures(w, 0.7, 0.0)
    assert fr["divider_delay_s"] * PS == pytest.approx(div * PS, abs=0.02)
    assert fr["divider_delay_spread_s"] * PS < 0.02
    assert fr["source_to_ck_s"] * PS == pytest.approx(230, abs=0.02)
    assert fr["line_delay_code0_s"] * PS == pytest.approx(60, abs=0.02)
    assert fr["first_dck_s"] * PS == pytest.approx(dck_first * PS, abs=0.02) and fr["dck_before_first_s"] == 0.0
    assert fr["first_source_index"] == k1
    assert np.allclose(np.array(fr["phase_error_s"]) * PS, 0.0, rtol=0, atol=0.02)


def test_edge_slopes_alternate_along_chain():
    vdd = 0.7
    t = np.arange(0, 400e-12, 0.25e-12)
    taus = [3e-12, 5e-12, 4e-12]
    nodes = []
    for k, tau in enumerate(taus):
        tc = 100e-12 + 10e-12 * k
        s = 1 if k % 2 else -1                  # node 0 falls, node 1 rises, node 2 falls
        nodes.append(vdd / 2 * (1 + s * np.tanh((t - tc) / tau)))
    times, slopes = C.edge_slopes(t, nodes, vdd, 90e-12, first_rising=False)
    assert np.allclose(times * PS, [100, 110, 120], rtol=0, atol=0.01)
    # in mV/ps (1 V/s = 1e-9 mV/ps): the finite difference over +-0.5 ps reads a tanh edge 0.5 to 1 % low
    assert np.allclose(slopes * 1e-9, [vdd / (2 * tau) * 1e-9 for tau in taus], rtol=0.015, atol=0)
    with pytest.raises(C.MeasureError):
        C.edge_slopes(t, nodes, vdd, 90e-12, first_rising=True)   # the first node never rises there


def test_jitter_from_flat_noise():
    """Two nodes of flat noise (no pole in range): each node's noise is the PSD integrated up to 1 / (2 tau),
    tau = vdd / SR, divided by its edge's slope; the nodes add in power. Compared in ps to 0.1 fs: a jitter
    scaled by 1.5, a slope doubled (the jitter goes as 1 / sqrt(SR) here) or an amplitude sum (0.355 ps against
    0.283 ps) all fail."""
    vdd = 0.7
    f = np.logspace(6, np.log10(4e11), 200)
    s1, s2 = 5e-16, 2e-15                       # V^2/Hz
    sr1, sr2 = 5e10, 2e10                       # V/s: 50 and 20 mV/ps
    tot, per = C.jitter_from_noise(f, [np.full_like(f, s1), np.full_like(f, s2)], [sr1, sr2], vdd)
    b1, b2 = sr1 / (2 * vdd), sr2 / (2 * vdd)          # no pole in range: the PSD up to 1 / (2 tau)
    want = [math.sqrt(s1 * (b1 - 1e6)) / sr1, math.sqrt(s2 * (b2 - 1e6)) / sr2]
    assert want[0] * PS == pytest.approx(0.0845, abs=0.0005) and want[1] * PS == pytest.approx(0.267, abs=0.001)
    assert np.allclose(np.array(per) * PS, np.array(want) * PS, rtol=0, atol=1e-4)
    assert tot * PS == pytest.approx(math.hypot(*want) * PS, abs=1e-4)
    with pytest.raises(C.MeasureError):
        C.jitter_from_noise(f, [np.full_like(f, s1)], [1e13], vdd)  # bandwidth past the analysed range


def test_jitter_single_pole_node():
    """A slow node (pole 1 GHz) and a 35 ps edge: its noise is the current that charges its capacitance while the
    edge passes, S0 (2 pi f_p)^2 tau / 2 (0.131 ps): tau in place of tau / 2 gives 0.186 ps, and fails."""
    vdd = 0.7
    f = np.logspace(6, np.log10(4e11), 400)
    s0, fp, sr = 1e-14, 1e9, 2e10                  # a slow node (pole 1 GHz) and a 35 ps edge
    psd = s0 / (1 + (f / fp) ** 2)
    got_s0, got_fp = C.node_pole(f, psd)
    assert got_fp == pytest.approx(fp, rel=0.02, abs=0) and got_s0 == pytest.approx(s0, rel=0.02, abs=0)
    tau = vdd / sr
    want = math.sqrt(s0 * (2 * math.pi * fp) ** 2 * tau / 2) / sr
    assert want * PS == pytest.approx(0.1314, abs=0.0005)
    tot, per = C.jitter_from_noise(f, [psd], [sr], vdd)
    assert tot * PS == pytest.approx(want * PS, abs=0.004)      # 3 %: the pole is read to 1 % from the PSD
    # a fast node (pole far above 1 / (2 tau)): the plateau up to 1 / (2 tau) is the smaller
    psd2 = s0 / (1 + (f / 2e11) ** 2)
    tot2, _ = C.jitter_from_noise(f, [psd2], [sr], vdd)
    assert tot2 * PS == pytest.approx(math.sqrt(s0 * (sr / (2 * vdd) - 1e6)) / sr * PS, abs=0.01)   # 0.598 ps


def test_jitter_of_a_chain_adds_in_power_and_scales_with_the_edge():
    """The delay line's 18 nodes, all like the slow node above: sqrt(18) times one node's jitter (an amplitude sum
    would give 18 times). The same node with an edge twice as steep (70 mV/ps, tau 10 ps): S0 (2 pi f_p)^2 tau / 2
    over SR^2, 2^-1.5 of it (a slope taken twice would give the same as 4 times steeper)."""
    vdd = 0.7
    f = np.logspace(6, np.log10(4e11), 400)
    s0, fp = 1e-14, 1e9
    psd = s0 / (1 + (f / fp) ** 2)
    one, _ = C.jitter_from_noise(f, [psd], [2e10], vdd)
    tot, per = C.jitter_from_noise(f, [psd] * 18, [2e10] * 18, vdd)
    assert np.allclose(np.array(per) * PS, one * PS, rtol=0, atol=1e-9)
    assert tot * PS == pytest.approx(math.sqrt(18) * one * PS, abs=1e-6)
    assert tot * PS == pytest.approx(0.560, abs=0.02)
    steep, _ = C.jitter_from_noise(f, [psd], [4e10], vdd)
    want = math.sqrt(s0 * (2 * math.pi * fp) ** 2 * (vdd / 4e10) / 2) / 4e10
    assert steep * PS == pytest.approx(want * PS, abs=0.0015)   # 0.0465 ps, 3 %
    assert steep * PS == pytest.approx(one * PS / 2 ** 1.5, abs=0.0005)


def test_read_spectrum_garbled(tmp_path):
    p = tmp_path / "s.txt"
    p.write_text("\n".join(f"{f:.6e} {1e-9:.6e}" for f in np.logspace(6, 11, 20)) + "\n")
    f, s = C.read_spectrum(str(p))
    assert f.size == 20 and np.all(s == 1e-9)
    p.write_text("1e6 1e-9\n1e7 1e-9\n")
    with pytest.raises(C.MeasureError):
        C.read_spectrum(str(p))
    with pytest.raises(C.MeasureError):
        C.read_spectrum(str(tmp_path / "none.txt"))


# ---- the lines runs: one code a run, each stopped a little after the edge that the code before put ----------
def _replay(vdd=0.7):
    """A replayed ck, ckb on a 1 ps grid as replay_segment gives it: 20 ps of lead, then rising every T7."""
    g = np.arange(0.0, C.REPLAY_LEN + 0.5e-12, 1e-12)
    rises = 20e-12 + T7 * np.arange(12)
    ck = np.zeros_like(g)
    for e in rises:
        ck += np.tanh((g - e) / 4e-12) - np.tanh((g - e - T7 / 2) / 4e-12)
    ck = vdd / 2 * np.clip(ck, 0, 2)
    return g, ck, vdd - ck, rises


def _fake_line_runs(monkeypatch, tmp_path, delay_of, vdd=0.7, hook=None, runins=None, runt=()):
    """line_delays with ngspice replaced: each deck's run writes the replayed ck and an out that rises delay_of(code)
    after each ck rise (the first one from rest 3 ps later still; delay_of None: out never rises), from the deck's
    own start in the replay (its title's 'from ... s of the replay', else 0) to its stop, in the deck's own time;
    the chain's nodes (at the probe codes) cross in turn between ck and out; a run-in (a deck with 'wrdata ...
    all') writes every node too. hook(code), if given, is called as each run from rest starts (a run-in, or a
    probe code's whole run; it may wait or raise). runt: codes whose first out pulse from rest never reaches
    mid-swing (0.3 of vdd).
    Returns the timed parts' (code, start, stop) in the order they started, stops in replay time; the run-ins'
    (code, stop) go into runins, a list, if given."""
    g, ck, ckb, rises = _replay(vdd)
    stops = []

    def run(d, name, text):
        code = int(re.search(r"at code (\d+) ", text).group(1))
        t_end = float(re.search(r"^tran 1p (\S+) 0 \S+p$", text, flags=re.M).group(1))
        m = re.search(r"from (\S+) s of the replay", text)
        t0 = float(m.group(1)) if m else 0.0
        waves = re.findall(r"^wrdata (\S+) (.*)$", text, flags=re.M)
        if waves[-1][1] == "all":
            if runins is not None:
                runins.append((code, t0 + t_end))
        else:
            stops.append((code, t0, t0 + t_end))
        if hook is not None and not m:
            hook(code)
        t = g[(g > t0 + 1e-16) & (g < t0 + t_end - 1e-16)]
        t = np.concatenate(([t0], t, [t0 + t_end]))          # from the deck's start to its stop, as ngspice
        dl = delay_of(code)
        cols = {"v(ck)": np.interp(t, g, ck), "v(o)": np.zeros_like(t)}
        for j, e in enumerate(rises if dl is not None else []):
            x = e + dl + (3e-12 if j == 0 else 0.0)
            cols["v(o)"] += (0.3 if j == 0 and code in runt else 1.0) * vdd / 2 * (
                np.tanh((t - x) / 5e-12) - np.tanh((t - x - T7 / 2) / 5e-12))
        cols["v(o)"] = np.clip(cols["v(o)"], 0, vdd)
        for k in range(17):           # node k (falling first for k even) crosses (k + 1) / 18 of the way to out
            frac = (k + 1) / 18
            v = np.zeros_like(t)
            for j, e in enumerate(rises if dl is not None else []):
                x = e + frac * dl
                v += vdd / 2 * (np.tanh((t - x) / 5e-12) - np.tanh((t - x - T7 / 2) / 5e-12))
            v = np.clip(v, 0, vdd)
            cols[f"v(xl.n{k}a)"] = vdd - v if k % 2 == 0 else v
        for path, vecs in waves:
            names = ["ck", "o", "vdd", "xl.ct5", "vdd#branch"] + [f"xl.n{k}a" for k in range(17)] \
                if vecs == "all" else vecs.split()
            col = {n: cols.get(f"v({n})", cols.get(n, np.full_like(t, 0.25))) for n in names}
            with open(path, "w") as fh:
                fh.write(" ".join(["time"] + names) + "\n")
                for i in range(t.size):
                    fh.write(" ".join(f"{x:.12e}" for x in [t[i] - t0] + [col[n][i] for n in names]) + "\n")
        return 1.0

    monkeypatch.setattr(C, "_run", run)
    return g, ck, ckb, rises, stops


def test_line_delays_stop_after_the_edge_and_run_again_past_a_jump(monkeypatch, tmp_path):
    """Delays 60 ps + 1.5 ps a code, with a jump of 40 ps at code 5 (more than TRIM_AFTER): every delay read to
    0.05 ps, each run stopped TRIM_AFTER after the code before's edge, code 5 run again to the replay's end (one
    chain: every code after the code before)."""
    table = {c: 60e-12 + 1.5e-12 * c + (40e-12 if c >= 5 else 0.0) for c in range(8)}
    runins = []
    g, ck, ckb, rises, stops = _fake_line_runs(monkeypatch, tmp_path, table.__getitem__, runins=runins)
    d, slopes, cpu, again = C.line_delays("h", "n", str(tmp_path), g, ck, ckb, 0.7, 60e-12, probe_codes=(0, 7),
                                          codes=range(8), chains=1)
    assert np.allclose(d * PS, [table[c] * PS for c in range(8)], rtol=0, atol=0.05)
    assert again == [5]
    R = rises[C.REPLAY_EDGE - 1]
    want = [(0, R + 60e-12 + C.TRIM_AFTER)]
    for c in range(1, 8):
        want.append((c, R + table[c - 1] + C.TRIM_AFTER))
        if c == 5:
            want.append((5, g[-1]))
    assert [c for c, _, _ in stops] == [c for c, _ in want]
    assert np.allclose([t * PS for _, _, t in stops], [t * PS for _, t in want], rtol=0, atol=0.01)
    # each code's run-in once, from rest to the handover before the timed edge, where its timed part starts; the
    # probe codes 0 and 7 one run each from rest (no run-in)
    assert [c for c, _ in runins] == list(range(1, 7))
    t_h = C.handover_time(R)
    assert np.allclose([t * PS for _, t in runins], t_h * PS, rtol=0, atol=0.01)
    assert np.allclose([t0 * PS for c, t0, _ in stops if c not in (0, 7)], t_h * PS, rtol=0, atol=0.01)
    assert [t0 for c, t0, _ in stops if c in (0, 7)] == [0.0, 0.0]
    assert sorted(slopes) == [0, 7] and slopes[0].size == 18 and cpu == len(stops) + len(runins) == 15


def test_line_delays_a_late_start_is_run_again(monkeypatch, tmp_path):
    """A first guess far too short (d_start 20 ps for a 60 ps line): code 0 is run again to the replay's end; a
    delay that shrinks by a little (the other order) needs no second run."""
    table = {0: 60e-12, 1: 59e-12, 2: 61e-12}
    g, ck, ckb, rises, stops = _fake_line_runs(monkeypatch, tmp_path, table.__getitem__)
    d, _, _, again = C.line_delays("h", "n", str(tmp_path), g, ck, ckb, 0.7, 20e-12, probe_codes=(),
                                   codes=range(3), chains=1)
    assert again == [0]
    assert np.allclose(d * PS, [60, 59, 61], rtol=0, atol=0.05)


# ---- the lines runs in chains side by side ------------------------------------------------------------------
def _by_code(stops):
    """{code: [stops of its timed parts, in order]} from the (code, start, stop) of runs of chains side by side."""
    out = {}
    for c, _, t in stops:
        out.setdefault(c, []).append(t)
    return out


def test_chain_codes_split_in_order():
    assert C.chain_codes(range(64), 2) == [list(range(32)), list(range(32, 64))]
    assert C.chain_codes(range(7), 2) == [[0, 1, 2, 3], [4, 5, 6]]
    assert C.chain_codes(range(8), 3) == [[0, 1, 2], [3, 4, 5], [6, 7]]
    assert C.chain_codes([5, 3, 9], 1) == [[5, 3, 9]]              # the order given, not sorted
    assert C.chain_codes(range(2), 4) == [[0], [1]]                # never an empty chain
    assert C.chain_codes([], 2) == []
    assert C.LINE_CHAINS == 2 and C.N_CODES == 64
    with pytest.raises(ValueError):
        C.chain_codes(range(8), 0)


def test_line_delays_two_chains_side_by_side_as_one(monkeypatch, tmp_path):
    """Delays 60 ps + 1.5 ps a code over 8 codes in two chains (0..3 and 4..7): the delays in code order, those of
    one chain to 0.001 ps, and the probe codes' slopes (one from each chain) the same; code 4, the second chain's
    first, run once, to the replay's end, every other code stopped TRIM_AFTER after the code before's edge; no
    code run again; every run's CPU counted. The two chains' first runs wait on a barrier of two: run one after
    the other, it would time out."""
    table = {c: 60e-12 + 1.5e-12 * c for c in range(8)}
    barrier = threading.Barrier(2, timeout=30)

    def hook(code):
        if code in (0, 4):
            barrier.wait()
    g, ck, ckb, rises, stops = _fake_line_runs(monkeypatch, tmp_path, table.__getitem__, hook=hook)
    d2, slopes2, cpu2, again2 = C.line_delays("h", "n", str(tmp_path), g, ck, ckb, 0.7, 60e-12, probe_codes=(0, 7),
                                              codes=range(8), chains=2)
    assert np.allclose(d2 * PS, [table[c] * PS for c in range(8)], rtol=0, atol=0.05)
    assert again2 == [] and cpu2 == len(stops) + 6 == 14          # codes 0 and 7: no run-in
    R = rises[C.REPLAY_EDGE - 1]
    got = _by_code(stops)
    assert sorted(got) == list(range(8)) and all(len(v) == 1 for v in got.values())
    assert got[4][0] * PS == pytest.approx(g[-1] * PS, abs=0.01)             # the second chain's first code
    assert got[0][0] * PS == pytest.approx((R + 60e-12 + C.TRIM_AFTER) * PS, abs=0.01)
    for c in (1, 2, 3, 5, 6, 7):
        assert got[c][0] * PS == pytest.approx((R + table[c - 1] + C.TRIM_AFTER) * PS, abs=0.01)
    g, ck, ckb, rises, stops = _fake_line_runs(monkeypatch, tmp_path, table.__getitem__)     # one chain
    d1, slopes1, cpu1, again1 = C.line_delays("h", "n", str(tmp_path), g, ck, ckb, 0.7, 60e-12, probe_codes=(0, 7),
                                              codes=range(8), chains=1)
    assert np.allclose(d2 * PS, d1 * PS, rtol=0, atol=1e-3) and again1 == [] and cpu1 == 14
    assert sorted(slopes2) == sorted(slopes1) == [0, 7]
    for c in (0, 7):
        assert np.allclose(slopes2[c] * 1e-9, slopes1[c] * 1e-9, rtol=0, atol=1e-6)     # mV/ps


@pytest.mark.parametrize("jump_at, chains, want_again", [
    (4, 2, []),           # the second chain's first code: run to the replay's end anyway
    (4, 1, [4]),          # the same jump in one chain: run again
    (5, 2, [5]),          # the code after it: stopped after code 4's edge, run again
    (3, 2, [3])])         # the first chain's last code
def test_line_delays_a_jump_at_a_chain_boundary(monkeypatch, tmp_path, jump_at, chains, want_again):
    """A jump of 40 ps (more than TRIM_AFTER) at code jump_at of 8: every delay read to 0.05 ps in code order; the
    code of the jump run again unless it starts a chain (and so ran to the replay's end the first time)."""
    table = {c: 60e-12 + 1.5e-12 * c + (40e-12 if c >= jump_at else 0.0) for c in range(8)}
    g, ck, ckb, rises, stops = _fake_line_runs(monkeypatch, tmp_path, table.__getitem__)
    d, _, cpu, again = C.line_delays("h", "n", str(tmp_path), g, ck, ckb, 0.7, 60e-12, probe_codes=(),
                                     codes=range(8), chains=chains)
    assert np.allclose(d * PS, [table[c] * PS for c in range(8)], rtol=0, atol=0.05)
    assert again == want_again and len(stops) == 8 + len(want_again) and cpu == len(stops) + 8
    got = _by_code(stops)
    for c in range(8):
        assert len(got[c]) == (2 if c in want_again else 1)
        assert got[c][-1] * PS == pytest.approx(
            (g[-1] if c in want_again or (chains == 2 and c == 4)
             else rises[C.REPLAY_EDGE - 1] + (table[c - 1] if c else 60e-12) + C.TRIM_AFTER) * PS, abs=0.01)


@pytest.mark.parametrize("bad", [2, 6])
def test_line_delays_a_failure_in_either_chain_is_raised(monkeypatch, tmp_path, bad):
    """A failed run at code bad (in the first chain or the second) fails line_delays with its error; a code
    whose out never rises fails it with a MeasureError: its run-in holds no first edge from rest, the code before's
    delay picks the edge to time, and its timed part has none."""
    table = {c: 60e-12 + 1.5e-12 * c for c in range(8)}

    def hook(code):
        if code == bad:
            raise common.SimError(f"ngspice exited 1 at code {code}")
    g, ck, ckb, _, _ = _fake_line_runs(monkeypatch, tmp_path, table.__getitem__, hook=hook)
    with pytest.raises(common.SimError, match=f"at code {bad}$"):
        C.line_delays("h", "n", str(tmp_path), g, ck, ckb, 0.7, 60e-12, probe_codes=(), codes=range(8), chains=2)
    runins = []
    g, ck, ckb, _, stops = _fake_line_runs(monkeypatch, tmp_path, lambda c: None if c == bad else table[c],
                                           runins=runins)
    with pytest.raises(C.MeasureError, match="rising edges of a line's out"):
        C.line_delays("h", "n", str(tmp_path), g, ck, ckb, 0.7, 60e-12, probe_codes=(), codes=range(8), chains=2)
    assert bad in [c for c, _ in runins] and bad in [c for c, _, _ in stops]
    # the second chain's first code has no code before it (the first chain's has the front run's code 0): no first
    # edge from rest there fails at its run-in
    first = 4
    runins, g, ck, ckb, _, stops = [], *_fake_line_runs(monkeypatch, tmp_path, lambda c: None if c == first
                                                         else table[c], runins=[])
    with pytest.raises(C.MeasureError, match="rising edge of a line's out"):
        C.line_delays("h", "n", str(tmp_path), g, ck, ckb, 0.7, 60e-12, probe_codes=(), codes=range(8), chains=2)
    assert first not in [c for c, _, _ in stops]


def test_line_delays_a_runt_first_edge_is_timed_from_the_code_before(monkeypatch, tmp_path):
    """Codes 3 and 6's first out pulse from rest is a runt (as at ss_0p665V_100C with wload = 2, code 61): the code
    before's delay picks their timed edge, and every delay, theirs too, is read to 0.05 ps; the same delays come
    with no runt."""
    table = {c: 60e-12 + 1.5e-12 * c for c in range(8)}
    g, ck, ckb, _, _ = _fake_line_runs(monkeypatch, tmp_path, table.__getitem__, runt=(3, 6))
    d, _, _, again = C.line_delays("h", "n", str(tmp_path), g, ck, ckb, 0.7, 60e-12, probe_codes=(),
                                   codes=range(8), chains=1)
    assert np.allclose(d * PS, [table[c] * PS for c in range(8)], rtol=0, atol=0.05) and again == []
    g, ck, ckb, _, _ = _fake_line_runs(monkeypatch, tmp_path, table.__getitem__)
    d0, _, _, _ = C.line_delays("h", "n", str(tmp_path), g, ck, ckb, 0.7, 60e-12, probe_codes=(),
                                codes=range(8), chains=1)
    assert np.allclose(d0 * PS, d * PS, rtol=0, atol=1e-6)
    # a probe code's run from rest (code 7, as code 63 at ss with wload = 2) with a runt first pulse: the same
    g, ck, ckb, _, _ = _fake_line_runs(monkeypatch, tmp_path, table.__getitem__, runt=(7,))
    d7, slopes, _, _ = C.line_delays("h", "n", str(tmp_path), g, ck, ckb, 0.7, 60e-12, probe_codes=(0, 7),
                                     codes=range(8), chains=1)
    assert np.allclose(d7 * PS, d * PS, rtol=0, atol=0.05) and set(slopes) == {0, 7}


def test_edge_guess_known_answers():
    """The first edge from rest stands where it is within half a period of the code before's delay; a runt, or a
    first crossing more than half a period away (a later edge's), gives the code before's delay; with no code
    before, a runt fails."""
    t = np.arange(0.0, 600e-12, 0.5e-12)
    ck = 0.35 * (1 + np.sign(np.sin(2 * np.pi * (t - 20e-12) / T7)))
    first = 20e-12 + 80e-12                                  # ck's first rise at 20 ps, out 80 ps later

    def out(amp_first, x0=first):
        o = np.zeros_like(t)
        for j in range(4):
            x = x0 + j * T7
            o += (amp_first if j == 0 else 1.0) * 0.35 * (np.tanh((t - x) / 3e-12) - np.tanh((t - x - T7 / 2) / 3e-12))
        return o
    assert C.edge_guess(t, ck, out(1.0), 0.7) == pytest.approx(80e-12, abs=0.6e-12)
    assert C.edge_guess(t, ck, out(1.0), 0.7, d_prev=75e-12) == pytest.approx(80e-12, abs=0.6e-12)
    assert C.edge_guess(t, ck, out(0.3), 0.7, d_prev=78e-12) == 78e-12
    # the runt's next edge is the first crossing, a period late: the code before's delay is taken
    assert C.edge_guess(t, ck, out(0.3), 0.7, d_prev=2.5e-12 + 78e-12) == pytest.approx(80.5e-12)
    assert C.edge_guess(t, ck, out(1.0), 0.7, d_prev=80e-12 + 0.6 * T7) == pytest.approx(80e-12 + 0.6 * T7)
    with pytest.raises(C.MeasureError):
        C.edge_guess(t, ck, np.zeros_like(t), 0.7)


def test_line_delays_the_first_chains_error_and_the_others_stop(monkeypatch, tmp_path):
    """Both chains fail (codes 1 and 5, each run once the other has reached it): the first chain's error is
    raised. Then a failure at code 1 while code 4 runs: the second chain starts no code after it."""
    table = {c: 60e-12 + 1.5e-12 * c for c in range(8)}
    both = threading.Barrier(2, timeout=30)

    def hook(code):
        if code in (1, 5):
            both.wait()
            raise common.SimError(f"ngspice exited 1 at code {code}")
    runins = []
    g, ck, ckb, _, stops = _fake_line_runs(monkeypatch, tmp_path, table.__getitem__, hook=hook, runins=runins)
    with pytest.raises(common.SimError, match="at code 1$"):
        C.line_delays("h", "n", str(tmp_path), g, ck, ckb, 0.7, 60e-12, probe_codes=(), codes=range(8), chains=2)
    assert sorted(c for c, _ in runins) == [0, 1, 4, 5] and sorted(c for c, _, _ in stops) == [0, 4]
    # the chains' stop flag: the first Event that line_delays makes (before its threads, which make their own)
    events = []

    class Event(threading.Event):
        def __init__(self):
            super().__init__()
            events.append(self)
    monkeypatch.setattr(C.threading, "Event", Event)
    at_4 = threading.Barrier(2, timeout=30)
    seen = []

    def hook2(code):
        if code == 1:
            at_4.wait()                                 # code 4 is running
            raise common.SimError("ngspice exited 1 at code 1")
        if code == 4:
            at_4.wait()
            seen.append(events[0].wait(timeout=30))     # code 4 ends once the failure has set the stop flag
    runins = []
    g, ck, ckb, _, stops = _fake_line_runs(monkeypatch, tmp_path, table.__getitem__, hook=hook2, runins=runins)
    with pytest.raises(common.SimError, match="at code 1$"):
        C.line_delays("h", "n", str(tmp_path), g, ck, ckb, 0.7, 60e-12, probe_codes=(), codes=range(8), chains=2)
    assert seen == [True] and sorted(c for c, _ in runins) == [0, 1, 4] and sorted(c for c, _, _ in stops) == [0, 4]


def test_run_ngspice_counts_each_process_alone(tmp_path, monkeypatch):
    """Two runs side by side in threads (a stand-in ngspice that loops 50000 times): each returns its own
    process's CPU, so their sum is the children's total over both, to 1 ms (the children's total around each
    run, as before, would count the other run's too where one ends inside the other's); a failed exit fails."""
    b = tmp_path / "bin"
    b.mkdir()
    f = b / "ngspice"
    f.write_text("#!/bin/sh\ni=0; while [ $i -lt 50000 ]; do i=$((i+1)); done\n")
    f.chmod(f.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", str(b) + os.pathsep + os.environ["PATH"])
    for k in range(2):
        (tmp_path / f"d{k}").mkdir()
        (tmp_path / f"d{k}" / ".spiceinit").write_text("set num_threads=1\n")
    start = threading.Barrier(2, timeout=30)
    cpu = [None, None]

    def one(k):
        start.wait()
        cpu[k] = common.run_ngspice(str(tmp_path / f"d{k}"), "deck.sp", str(tmp_path / f"d{k}" / "log"))
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    ts = [threading.Thread(target=one, args=(k,)) for k in range(2)]
    for t in ts:
        t.start()
    for t in ts:
        t.join()
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)
    assert all(c is not None and c > 0.0 for c in cpu)
    assert sum(cpu) == pytest.approx(total, abs=1e-3) and total > 0.0
    f.write_text("#!/bin/sh\nexit 1\n")
    with pytest.raises(common.SimError):
        common.run_ngspice(str(tmp_path / "d0"), "deck.sp", str(tmp_path / "d0" / "log"))


def test_clock_line_deck_code_pins_stop_and_probes():
    g, ck, ckb, _ = _replay()
    text, vecs = C.clock_line_deck("h.sp", "n.sp", g, ck, ckb, "w.txt", 0.7, 37, probe=True, t_stop=0.5e-9)
    pins = [int(m) for m in re.findall(r"^Vc\d c\d 0 \{vdd\*(\d)\}$", text, flags=re.M)]
    assert pins == [1, 0, 1, 0, 0, 1]            # 37 = 0b100101, c0 first
    assert re.search(r"^tran 1p 5\.000000e-10 0 1p$", text, flags=re.M)
    assert "v(xl.n16a)" in vecs and vecs[:2] == ["v(ck)", "v(o)"]
    text2, vecs2 = C.clock_line_deck("h.sp", "n.sp", g, ck, ckb, "w.txt", 0.7, 0, t_stop=5e-9)
    assert re.search(rf"^tran 1p {g[-1]:.6e} 0 1p$", text2, flags=re.M)     # never past the replay
    assert vecs2 == ["v(ck)", "v(o)"]



def test_clock_line_deck_run_in_and_timed_part():
    """The run-in: from rest at RUNIN_STEP to its stop, every vector written too, no .save (so every node is kept);
    the timed part: the replay's times shifted by t_from (its first point at or before 0, none earlier than the one
    before t_from), every given node set by .ic, the transient to t_stop - t_from at 1 ps."""
    g, ck, ckb, _ = _replay()
    text, vecs = C.clock_line_deck("h.sp", "n.sp", g, ck, ckb, "w.txt", 0.7, 5, t_stop=0.377e-9,
                                   max_step=C.RUNIN_STEP, state_file="s.txt")
    assert C.RUNIN_STEP == 4e-12 and C.HANDOVER == 107e-12
    assert re.search(r"^tran 1p 3\.770000e-10 0 4p$", text, flags=re.M)
    assert re.search(r"^wrdata s\.txt all$", text, flags=re.M) and not re.search(r"^\.save", text, flags=re.M)
    assert "run-in from rest" in text and ".ic" not in text
    ic = {"xl.n3a": 0.123456, "xl.ct5": 0.7, "o": 0.0}
    t_from = 0.3775e-9
    text, vecs = C.clock_line_deck("h.sp", "n.sp", g, ck, ckb, "w.txt", 0.7, 5, t_stop=0.6e-9, t_from=t_from, ic=ic)
    assert re.search(r"^tran 1p 2\.225000e-10 0 1p$", text, flags=re.M)
    assert f"from {t_from:.6e} s of the replay" in text and "wrdata w.txt v(ck) v(o)" in text
    ics = dict(re.findall(r"v\(([^)]+)\)=(\S+)", " ".join(re.findall(r"^\.ic (.*)$", text, flags=re.M))))
    assert {k: float(v) for k, v in ics.items()} == ic
    pts = [float(x) for x in re.search(r"^Bck ck 0 V=pwl\(time, (.*)\)$", text, flags=re.M).group(1).split(", ")]
    times, vals = np.array(pts[0::2]), np.array(pts[1::2])
    assert -1.0 < times[0] * PS <= 0.0 and np.all(np.diff(times) > 0)
    i = int(np.searchsorted(g, t_from)) + 3       # the same waveform at the same replay time
    assert vals[np.argmin(np.abs(times - (g[i] - t_from)))] == pytest.approx(ck[i], abs=1e-6)
    with pytest.raises(C.MeasureError):           # a timed part that would end before it starts
        C.clock_line_deck("h.sp", "n.sp", g, ck, ckb, "w.txt", 0.7, 5, t_stop=0.3e-9, t_from=t_from, ic=ic)
    with pytest.raises(C.MeasureError):           # no state to start from
        C.clock_line_deck("h.sp", "n.sp", g, ck, ckb, "w.txt", 0.7, 5, t_stop=0.6e-9, t_from=t_from, ic={})


def test_handover_time_on_a_whole_ps():
    """The last whole ps at least HANDOVER (107 ps) before the timed edge: 448.509 ps -> 341 ps, 448.000 -> 341,
    447.999 -> 340; never less than HANDOVER before it, nor a ps more."""
    for R, want in ((448.509e-12, 341), (448.0e-12, 341), (447.999e-12, 340), (500.2e-12, 393)):
        t_h = C.handover_time(R)
        assert t_h * PS == pytest.approx(want, abs=1e-9)
        assert C.HANDOVER * PS <= (R - t_h) * PS + 1e-6 < (C.HANDOVER + 1e-12) * PS + 1e-6


def test_read_line_state(tmp_path):
    """The last row's node voltages; the sources' nodes, branch currents and '#' nodes left out; a file short of
    its stop, missing, with a row cut short or a value not finite fails."""
    p = tmp_path / "s.txt"
    head = "time ck o vdd c3 xl.n1a xl.ct5 xl.xi1a.nn#dp time vdd#branch\n"
    row0 = "0 0.1 0.2 0.7 0.7 0.3 0.4 0.5 0 1e-6\n"
    p.write_text(head + row0 + "3.77e-10 0.6 0.05 0.7 0.7 0.65 0.69 0.5 3.77e-10 2e-6\n")
    assert C.read_line_state(str(p), 3.77e-10) == {"o": 0.05, "xl.n1a": 0.65, "xl.ct5": 0.69}
    with pytest.raises((C.MeasureError, WaveformError)):
        C.read_line_state(str(p), 4e-10)                      # the run stopped short of the handover
    with pytest.raises((C.MeasureError, WaveformError)):
        C.read_line_state(str(tmp_path / "none.txt"), 3.77e-10)
    p.write_text(head + row0 + "3.77e-10 0.6 0.05 0.7\n")
    with pytest.raises((C.MeasureError, WaveformError)):
        C.read_line_state(str(p), 3.77e-10)
    p.write_text(head + row0 + "3.77e-10 0.6 nan 0.7 0.7 0.65 0.69 0.5 3.77e-10 2e-6\n")
    with pytest.raises((C.MeasureError, WaveformError)):
        C.read_line_state(str(p), 3.77e-10)


def test_timed_line_delay_finds_the_timed_edge():
    """A timed part starting HANDOVER before the timed edge: the ck crossing there and the out edge near it plus
    the first edge's delay from rest; a long line (two edges in flight) picks the timed one; a part whose time
    origin is 3 ps off finds no timed ck edge."""
    vdd, T = 0.7, C.T7
    t = np.arange(0, 0.6e-9, 0.5e-12)
    R_at = C.HANDOVER
    edges = R_at + T * np.arange(-3, 3)

    def square(es, w):
        return _square(t, es, w, vdd, T)
    ck = square(edges, 4e-12)
    for d_run, d_rest in ((60.2e-12, 61.5e-12), (199.8e-12, 209.2e-12)):
        o = square(edges + d_run, 5e-12)
        R, dl = C.timed_line_delay(t, ck, o, vdd, R_at, d_rest)
        assert R * PS == pytest.approx(R_at * PS, abs=0.05) and dl * PS == pytest.approx(d_run * PS, abs=0.05)
    with pytest.raises(C.MeasureError):
        C.timed_line_delay(t, ck, o, vdd, R_at + 3e-12, 209.2e-12)
    with pytest.raises(C.MeasureError):                      # no out edge near the guess
        C.timed_line_delay(t, ck, np.zeros_like(t), vdd, R_at, 60e-12)
    # the first edge from rest: out's first rise more than 20 ps after ck's first
    e = edges[edges > 0]
    o = square([e[0] + 65e-12] + list(e[1:] + 60e-12), 5e-12)
    assert C.first_edge_delay(t, ck, o, vdd) * PS == pytest.approx(65.0, abs=0.05)
    with pytest.raises(C.MeasureError):
        C.first_edge_delay(t, np.zeros_like(t), o, vdd)

# ---- the noise runs: the operating point, then the noise from it -----------------------------------------------
def test_read_op_nodes(tmp_path):
    p = tmp_path / "op.txt"
    p.write_text("c0 = 0.000000000000e+00\nxdly.n1a = 3.500080516566e-01\nn.xdly.xc1a0.ncn#di = 1.6e-16\n"
                 "vdd#branch = -5.4e-08\nF = 1.385e-01\n")
    got = C.read_op_nodes(str(p))
    assert got == {"c0": 0.0, "xdly.n1a": 0.3500080516566, "f": 0.1385}
    p.write_text("c0 = 0.0\nxdly.n1a 0.35\n")
    with pytest.raises(C.MeasureError):
        C.read_op_nodes(str(p))
    p.write_text("xdly.n1a = nan\n")
    with pytest.raises(C.MeasureError):
        C.read_op_nodes(str(p))
    p.write_text("vdd#branch = 1e-3\n")
    with pytest.raises(C.MeasureError):
        C.read_op_nodes(str(p))
    with pytest.raises(C.MeasureError):
        C.read_op_nodes(str(tmp_path / "none.txt"))


def test_noise_deck_two_runs(tmp_path):
    net = tmp_path / "cells.sp"
    net.write_text(".subckt clk_delay in inb c0 c1 c2 c3 c4 c5 out outb vdd vss\n"
                   "Xc1a0 n1a ct5 cb5 vdd vss clk_delay_cell w=8 t=1\n.ends clk_delay\n")
    vm, vdd = 0.3385, 0.7
    op, free = C.noise_deck("h.sp", str(net), 0, 35, None, vm, vdd, "source", node_file="n.txt")
    assert free == list(range(1, 18, 2))
    assert f"Vf f 0 dc {vm + 0.05:.6f} ac 1" in op and "print all > n.txt" in op
    assert ".options gminsteps=0" in op and "noise " not in op
    assert "alter vc0 dc = 0.700000" in op and "alter vc1 dc = 1.400000" not in op
    assert "alter vc1 dc = 0.700000" in op and "alter vc4 dc = 0.000000" in op      # 35 = 0b100011
    nz, free2 = C.noise_deck("h.sp", str(net), 1, 35, "spec", vm, vdd, "gmin",
                             nodeset={"xdly.n0a": 0.339, "xdly.xc1a0.m": 0.35})
    assert free2 == list(range(0, 18, 2))
    assert f"Vf f 0 dc {vm:.6f} ac 1" in nz and "Vc5 c5 0 0.700000" in nz and "Vc2 c2 0 0.000000" in nz
    assert ".nodeset v(xdly.n0a)=3.390000000000e-01" in nz and "gminsteps" not in nz
    assert nz.count("noise v(") == 9 and "wrdata spec_35_16.txt onoise_spectrum" in nz
    assert "Rflt0 xdly.xc1a0.m 0 1e9" in nz
    with pytest.raises(ValueError):
        C.noise_deck("h.sp", str(net), 0, 0, None, vm, vdd, "source")
    with pytest.raises(ValueError):
        C.noise_deck("h.sp", str(net), 0, 0, None, vm, vdd, "newton", node_file="n.txt")
