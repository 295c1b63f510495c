"""The arithmetic of blocks/link.py (the TX pulse responses) and of blocks/decks.py on synthetic waveforms with known
answers: pulse extraction, superposition, the tail's continuation, cursors, the whole pulse analysis; the deck
helpers (rx_term's port lists, the logs' figures); the parts side by side (measure_all_link, run_parts); and
what must fail (missing edges, garbled logs, a failed part)."""
import os
import time

import numpy as np
import pytest

from blocks import common
from blocks import decks
from blocks import link as L

UI = L.UI
T35 = L.T35
US = int(round(UI / L.DT))
PS = 1e12                   # seconds to ps and volts to mV: times and voltages below are compared in these units,
MV = 1e3                    # with an explicit tolerance


# ---------------------------------------------------------------------------------------------- timing
def test_launch_phase_follows_the_serialiser_windows():
    # symbol s is launched (s + 3) UI after a ck0 edge: by ck270 for slot 0, ck0, ck90, ck180 for slots 1..3
    for s in range(8):
        phase = L.LAUNCH_PHASE[s % 4]
        assert (L.LAUNCH_UI + s) % 4 == L.PHASES.index(phase)
    plan = L.LinkPlan(lead=4, gap=16)
    assert plan.pulse_sym == [4, 20, 36]
    assert plan.levels[4] == 1 and plan.levels[20] == 2 and plan.levels[36] == 3
    assert sum(plan.levels) == 6
    assert plan.launch(4) * PS == pytest.approx((L.T0 + 7 * UI) * PS, abs=1e-6)
    with pytest.raises(ValueError):
        L.LinkPlan(lead=4, gap=15)


# ------------------------------------------------------------------------------------------------ link
def synthetic_clock(t, first, period, vdd=0.7, tau=3e-12):
    return vdd / 2 * (1 + np.tanh(np.sin(2 * np.pi * (t - first) / period) / 0.3))


def test_launch_crossings_and_missing_edge():
    t = np.arange(0, 3e-9, 0.5e-12)
    v = synthetic_clock(t, 0.2e-9, T35)
    got = L.launch_crossings(t, v, 0.7, [0.2e-9 + 2 * T35 + 3e-12, 0.2e-9 + 5 * T35 - 4e-12])
    assert np.allclose(got * PS, [(0.2e-9 + 2 * T35) * PS, (0.2e-9 + 5 * T35) * PS], rtol=0, atol=0.05)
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
    assert np.allclose(p[0] * MV, shape(j) * MV, rtol=0, atol=0.02)
    assert np.allclose(p[1] * MV, 2 * shape(j) * MV, rtol=0, atol=0.04)
    assert abs(np.argmax(p[0]) - 100e-12 / L.DT) <= 1
    with pytest.raises(L.MeasureError):
        L.extract_pulses(t, x, [3.9e-9], base, 400)               # window past the record


def test_superposition_of_boxcar_and_asymmetric_pulse():
    box = np.zeros(16 * US)
    box[10:10 + US] = 0.08
    worst, mean, ripple = L.superposition(box, 0.08, US)
    assert worst * MV == pytest.approx(0, abs=1e-9) and ripple * MV == pytest.approx(0, abs=1e-9)
    worst, mean, ripple = L.superposition(box, 0.081, US)         # the run 1 mV above the pulses' sum
    assert worst * MV == pytest.approx(1, abs=1e-9) and mean * MV == pytest.approx(1, abs=1e-9)
    # a truncated tail: the sum misses exactly the cut area
    tail = np.zeros(16 * US)
    tail[10:10 + US] = 0.08
    tail[10 + US:] = 0.0005
    cut = tail[:12 * US]
    _, mean_cut, _ = L.superposition(cut, 0.08 + 0.0005 * (16 * US - 10 - US) / US, US)
    assert mean_cut * MV == pytest.approx(0.5 * (16 * US - 12 * US) / US, abs=1e-9)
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
    assert scale == pytest.approx(2.0, rel=1e-6, abs=0)
    assert misfit < 1e-6
    assert np.allclose(ext[:n - 7] * MV, true[:n - 7] * MV, rtol=0, atol=1e-6)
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
    assert f["isi_abs_sum_v"] * MV == pytest.approx(15, abs=1e-9)
    assert f["tail_last_ui_v"] * MV == pytest.approx(0.2, abs=1e-9)


def test_settled_mean():
    t = np.linspace(0, 1e-9, 1001)
    y = np.where(t < 0.5e-9, 0.0, 0.1)
    assert L.settled_mean(t, y, 1e-9, 0.2e-9) * MV == pytest.approx(100, abs=1e-9)
    with pytest.raises(L.MeasureError):
        L.settled_mean(t, y, 1.2e-9, 0.2e-9)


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
        assert np.allclose(p * MV, a * unit(j) * MV, rtol=0, atol=0.04)   # linear interpolation of a 25 ps peak
    assert np.allclose(check["tail_scale"], [2 * a for a in amps], rtol=1e-3, atol=0)
    assert max(check["superposition_mean_v"]) * MV < 0.02
    assert check["window_superposition_mean_v"][0] * MV > 1         # the window alone misses the tail


# ---------------------------------------------------------------------------------------- deck helpers
def test_read_figures(tmp_path):
    p = tmp_path / "a.log"
    p.write_text("junk\nlevel_0 = -1.2e-01\n level_1 = 0.0423649\nlevel_2 = 3\n")
    f = decks.read_figures(str(p), ["level_0", "level_1", "level_2"])
    assert f == {"level_0": -0.12, "level_1": 0.0423649, "level_2": 3.0}
    with pytest.raises(decks.MeasureError):
        decks.read_figures(str(p), ["level_3"])
    p.write_text("level_0 = 1\nlevel_0 = 2\n")
    with pytest.raises(decks.MeasureError):
        decks.read_figures(str(p), ["level_0"])
    p.write_text("level_0 = nan\n")
    with pytest.raises(decks.MeasureError):
        decks.read_figures(str(p), ["level_0"])


def test_rx_term_ports(tmp_path):
    old = tmp_path / "old.sp"
    old.write_text(".subckt rx_term pad en vdd vss\nR1 pad 0 50\n.ends\n")
    new = tmp_path / "new.sp"
    new.write_text(".subckt rx_term pad en t0 t1\n+ t2 t3 vdd vss\nR1 pad 0 50\n.ends\n")
    bad = tmp_path / "bad.sp"
    bad.write_text(".subckt rx_term pad en trim vdd vss\n.ends\n")
    assert decks.rx_term_instance(str(old), "x", "p", "e", "vd", None) == "x p e vd 0 rx_term"
    assert decks.rx_term_instance(str(new), "x", "p", "e", "vd", 5, hi="h") == "x p e h 0 h 0 vd 0 rx_term"
    with pytest.raises(common.SimError):
        decks.rx_term_instance(str(new), "x", "p", "e", "vd", None)
    with pytest.raises(common.SimError):
        decks.rx_term_instance(str(old), "x", "p", "e", "vd", 3)
    with pytest.raises(common.SimError):
        decks.rx_term_instance(str(bad), "x", "p", "e", "vd", None)


# ---------------------------------------------------------------------------------------------- all parts
def _stamp(seconds):
    """A part that takes `seconds`: (start, end) on the wall clock, and the process it ran in."""
    t0 = time.time()
    time.sleep(seconds)
    return t0, time.time(), os.getpid()


def test_jobs_from_env():
    assert L.jobs_from_env({}) == min(4, os.cpu_count())
    assert L.jobs_from_env({"IPAM_JOBS": ""}) == min(4, os.cpu_count())
    assert L.jobs_from_env({"IPAM_JOBS": " 2 "}) == 2
    assert L.jobs_from_env({"IPAM_JOBS": "7"}) == 7
    for bad in ("0", "-1", "1.5", "two"):
        with pytest.raises(common.SimError):
            L.jobs_from_env({"IPAM_JOBS": bad})


def test_run_parts_side_by_side_in_order():
    calls = {"b": (_stamp, (1.0,)), "a": (_stamp, (1.0,)), "c": (sorted, ([3, 1, 2],))}
    res = L.run_parts(calls, 3, start_order=("a",))
    assert list(res) == ["b", "a", "c"]                          # the order of calls, whatever the start order
    assert res["c"][0] == [1, 2, 3]
    (b0, b1, pb), (a0, a1, pa) = res["b"][0], res["a"][0]
    assert pa != os.getpid() and pb != os.getpid() and pa != pb  # each in a worker process of its own
    assert a0 < b1 and b0 < a1                                   # at once: the two sleeps overlap
    assert res["a"][1] >= 1.0 and res["b"][1] >= 1.0             # each part's own wall seconds
    # one after the other here
    res1 = L.run_parts(calls, 1)
    (b0, b1, pb), (a0, a1, pa) = res1["b"][0], res1["a"][0]
    assert pa == pb == os.getpid() and b1 <= a0


@pytest.mark.parametrize("jobs", [1, 3])
def test_run_parts_raises_the_failed_parts_error(jobs):
    # two parts fail: the error raised is the first failed one's in the order of calls, in either order
    calls = {"x": (int, ("not a number",)), "ok": (sorted, ([2, 1],)), "y": (float, ("nor this",))}
    with pytest.raises(ValueError, match="int"):
        L.run_parts(calls, jobs)
    calls = {"y": calls["y"], "ok": calls["ok"], "x": calls["x"]}
    with pytest.raises(ValueError, match="float"):
        L.run_parts(calls, jobs)
    with pytest.raises(ValueError):
        L.run_parts(calls, 0)


def test_measure_all_link_fails_with_the_parts_error(tmp_path):
    """Every part fails on a netlist without cells; the call fails with part link's error (the first part), its
    message unchanged (the other three run ngspice on the empty netlist or stop without PDK_ROOT: a few s)."""
    hdr = tmp_path / "hdr.sp"
    hdr.write_text(".param vdd=0.7 rscale=1 cscale=1 wload=1\n.temp 25\n")
    net = tmp_path / "net.sp"
    net.write_text("* no cells\n")
    codes = {b: 16 for b in L.BRANCHES}
    with pytest.raises(common.SimError, match=r"no \.subckt rx_term"):
        L.measure_all_link(str(hdr), str(net), str(tmp_path / "run"), 0.7, codes, jobs=4)
