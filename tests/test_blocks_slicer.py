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


# ---- the slicer's input-referred noise (measure_slicer_noise): sampling function and windowed noise ------------
import os                                     # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def pwl_at(pts, t):
    a = np.array(pts)
    return np.interp(t, a[:, 0], a[:, 1], right=0.0)


def test_window_bins_tile_and_each_pulse_has_its_area():
    """The bins' pulses (ramps of one bin centred on each edge) add up to a flat input over the fine bins, and each
    has the area amplitude x width that the sampling function divides by."""
    centre, t_edge = 60.3e-12, 30e-12
    bins = S.window_bins(centre, t_edge)
    n_fine = int(round(2 * S.NOISE_FINE_HALF_S / S.NOISE_BIN_S))
    assert len(bins) == n_fine + 2 and (len(bins) + 2) % 3 == 0
    t = np.arange(0, 150e-12, 0.01e-12)
    tot = sum(pwl_at(S._pulse_pwl(*b[:2], 1.0), t) for b in bins)
    inner = (t > bins[0][0] + 1e-12) & (t < bins[-1][0] + bins[-1][1] - 1e-12)
    assert np.allclose(tot[inner], 1.0, rtol=0, atol=1e-9)
    for b in bins:
        area = np.trapezoid(pwl_at(S._pulse_pwl(*b), t), t)
        assert area * PS == pytest.approx(b[1] * b[2] * PS, rel=1e-3)
    assert bins[1][0] * PS == pytest.approx((centre - S.NOISE_FINE_HALF_S) * PS, abs=1e-6) and bins[0][0] == t_edge - 10e-12
    with pytest.raises(S.MeasureError, match="no early bin"):
        S.window_bins(t_edge + 1e-12, t_edge)


def synthetic_readouts(bins, w_of_t, dc_v=S.NOISE_DC_V, shape_drift=0.0):
    """Readouts of a linear sampler with sampling function w_of_t: each bin's response is its pulse's area-weighted
    integral of w, amplified by the regeneration G(t) = exp(t / 3 ps) (shape_drift: later readouts weigh the late
    bins more, as a readout taken before the regeneration has taken over would)."""
    t = np.arange(0, 200e-12, 0.1e-12)
    g = np.exp((t - 100e-12) / 3e-12)
    tf = np.arange(0, 150e-12, 0.01e-12)
    wf = w_of_t(tf)
    resp = []
    for b in bins:
        p = pwl_at(S._pulse_pwl(*b), tf)
        r = np.trapezoid(wf * p, tf)
        resp.append(r * g * (1 + shape_drift * (b[0] - 50e-12) / 10e-12 * (t - 100e-12) / 10e-12))
    dc = dc_v * np.trapezoid(wf, tf) * g
    return t, np.array(resp), dc


def test_sampling_function_of_a_raised_cosine_window():
    """A raised-cosine window 9 ps long, (1 + cos(2 pi (t - c) / 9 ps)) / 9 ps (a gain of one): (int w)^2 / int w^2
    = 9 ps / 1.5 = 6 ps, within 0.5 % on 1 ps bins whose pulses are triangles over two bins (taken as rectangles,
    T_eff came out 8 % long on a flat window); its centroid its middle; the bins' sum the DC gain. So S / (2 T_eff)
    of white noise S (windowed_noise) is the window's known sampled variance."""
    bins = S.window_bins(60e-12, 30e-12)
    c, tw = 60.4e-12, 9e-12
    cosine = lambda x: (np.abs(x - c) < tw / 2) * (1 + np.cos(2 * np.pi * (x - c) / tw)) / tw     # noqa: E731
    t, resp, dc = synthetic_readouts(bins, cosine)
    sf = S.sampling_function(t, resp, dc, bins)
    for r in sf["readouts"]:
        assert r["t_eff_s"] * PS == pytest.approx(6.0, rel=0.005)
        assert r["centroid_s"] * PS == pytest.approx(60.4, abs=0.01)
        assert r["bins_gain"] == pytest.approx(r["dc_gain"], rel=1e-3)
    assert [r["dc_gain"] for r in sf["readouts"]] == pytest.approx([8, 16], rel=0.04)
    gain = sf["readouts"][-1]["dc_gain"]
    assert np.max(sf["w"]) / gain * 1e-12 == pytest.approx(2 / 9, rel=0.03)     # the peak, 2 / T, per ps
    chk = S.window_checks(sf, slice(1, len(bins) - 1))
    assert chk["wide_bins_share"] < 1e-6


def test_sampling_function_of_a_gaussian_window():
    """A Gaussian window of sigma 2 ps: (int w)^2 / int w^2 = 2 sqrt(pi) sigma = 7.09 ps, within 0.5 % on 1 ps bins;
    of sigma 1.2 ps (narrower than the tt window), 4.25 ps within 1 %."""
    bins = S.window_bins(60e-12, 30e-12)
    for sig, tol in ((2e-12, 0.005), (1.2e-12, 0.01)):
        t, resp, dc = synthetic_readouts(bins, lambda x: np.exp(-0.5 * ((x - 61.3e-12) / sig) ** 2))
        sf = S.sampling_function(t, resp, dc, bins)
        assert sf["readouts"][-1]["t_eff_s"] * PS == pytest.approx(2 * np.sqrt(np.pi) * sig * PS, rel=tol)
        assert sf["readouts"][-1]["centroid_s"] * PS == pytest.approx(61.3, abs=0.02)


def test_window_checks_refuse_what_is_not_a_linear_window():
    bins = S.window_bins(60e-12, 30e-12)
    fine = slice(1, len(bins) - 1)
    gauss = lambda x: np.exp(-0.5 * ((x - 61e-12) / 2e-12) ** 2)          # noqa: E731
    t, resp, dc = synthetic_readouts(bins, gauss)
    bad = resp.copy()
    mid = 1 + int(round(S.NOISE_FINE_HALF_S / S.NOISE_BIN_S))               # the fine bin at the centre
    bad[mid] *= 1.5                                                      # a bin not linear: the sum is off
    with pytest.raises(S.MeasureError, match="add up"):
        S.window_checks(S.sampling_function(t, bad, dc, bins), fine)
    t, resp, dc = synthetic_readouts(bins, gauss, shape_drift=0.3)       # the readout still shapes w
    with pytest.raises(S.MeasureError, match="moves with the readout|add up"):
        S.window_checks(S.sampling_function(t, resp, dc, bins), fine)
    h = S.NOISE_FINE_HALF_S                                              # the fine bins: 60 ps +- h
    t, resp, dc = synthetic_readouts(bins, lambda x: np.exp(-0.5 * ((x - (60e-12 - h + 0.5e-12)) / 1e-12) ** 2))
    with pytest.raises(S.MeasureError, match="edge of the fine bins"):
        S.window_checks(S.sampling_function(t, resp, dc, bins), fine)
    t, resp, dc = synthetic_readouts(bins, lambda x: gauss(x) + 0.08 * ((x > 25e-12) & (x < 60e-12 - h - 2e-12)))
    with pytest.raises(S.MeasureError, match="wide bins hold"):
        S.window_checks(S.sampling_function(t, resp, dc, bins), fine)
    with pytest.raises(S.MeasureError, match="never"):
        S.sampling_function(t, resp, dc * 1e-3, bins)


def test_windowed_noise_is_s_over_two_t_for_white_noise_and_adds_a_common_flicker():
    """White noise of one-sided density S through a flat window of T (w = 1 / T over six 1 ps bins, m = w x 1 ps):
    sigma^2 = S / (2 T) (S = 8.7e-17 V^2/Hz, T = 6 ps: 2.69 mV; a two-sided reading would give 3.81, a T_eff of half
    the window 3.81 too). A bin with a huge density but no weight adds nothing. A flicker excess K / f, the same in
    every bin, adds K ln(f_white / f_lo)."""
    w = np.array([0, 1, 1, 1, 1, 1, 1, 0], dtype=float) / 6e-12
    m = w * 1e-12
    f = np.logspace(3, 11, 81)
    s_white = 8.7e-17
    asd = np.full((8, f.size), np.sqrt(s_white))
    asd[0] = asd[-1] = 1e-6                                               # off devices: no weight
    sigma, sw, sf = S.windowed_noise(w, m, f, asd)
    assert 1e3 * sigma == pytest.approx(1e3 * np.sqrt(s_white / (2 * 6e-12)), rel=1e-6)
    assert 1e3 * sigma == pytest.approx(2.69, abs=0.01) and sf == 0.0
    k = 1e-9
    sigma2, sw2, sf2 = S.windowed_noise(w, m, f, np.sqrt(asd ** 2 + k / f))
    assert sw2 == pytest.approx(sw, rel=5e-3)                             # K / f is 3e-19 at 3 GHz: in the white level
    assert sf2 ** 2 == pytest.approx(k * np.log(1e9 / 1e3), rel=0.02)     # less the part in the white level
    with pytest.raises(S.MeasureError, match="not positive"):
        S.windowed_noise(-w, -m, f, asd)


def test_input_stage_of_the_cell_and_a_cell_without_it(tmp_path):
    net = os.path.join(ROOT, "cells", "rx_slicer.sp")
    devs, drains, sources, ports = S.input_stage(net)
    assert sorted(d[2] for d in devs) == ["inn", "inp", "refn", "refp"]
    assert drains == ["xa", "xb"] and sources == ["tl", "tr"] and ports[-2:] == ["vdd", "vss"]
    assert all("pmos_slvt" in d[5] and "nfin=8" in d[5] for d in devs)
    text = open(net).read()
    bad = tmp_path / "bad.sp"
    bad.write_text("\n".join(x for x in text.splitlines() if not x.startswith("Ni4 ")) + "\n")
    with pytest.raises(S.MeasureError, match="input devices on gates"):
        S.input_stage(str(bad))
    bad.write_text("* nothing\n")
    with pytest.raises(S.MeasureError, match="no .subckt rx_slicer"):
        S.input_stage(str(bad))


def test_window_deck_puts_three_slicers_on_each_clock_and_starts_every_latch_alike():
    bins = S.window_bins(60e-12, 30e-12)
    text, vecs, t_stop = S.window_deck("h.sp", "n.sp", 0.138, 0.1399, bins, 0.7, "w.txt", ["xa", "xb", "tl", "tr"])
    lines = text.splitlines()
    n = len(bins) + 2
    slicers = [x.split() for x in lines if x.startswith("xs")]
    assert len(slicers) == n and all(s[-1] == "rx_slicer" for s in slicers)
    assert [s[5] for s in slicers] == [f"clk{k // 3}" for k in range(n)]
    # each slicer's trim pins on its own nodes, tied to code 32 (bit 5 to trm_hi, a source at vdd)
    assert [s[8:14] for s in slicers] == [[f"trm{k}_{b}" for b in range(6)] for k in range(n)]
    ties = {x.split()[1]: x.split()[2] for x in lines if x.startswith("Rtrm")}
    assert all(ties[f"trm{k}_{b}"] == ("trm_hi" if b == 5 else "0") for k in range(n) for b in range(6))
    assert "Vtrm_hi trm_hi 0 {vdd}" in lines
    assert sum(1 for x in lines if x.startswith("Xckdrv")) == n // 3
    assert sum(1 for x in lines if x.startswith(".ic v(q")) == n
    assert "Vxip0 ip0 ip0g 0" in lines and f"Vxip1 ip1 ip1g {S.NOISE_DC_V / 2:.6e}" in lines
    assert f"v(xs{n - 1}.oa)" in vecs and "v(xs0.tl)" in vecs and t_stop == pytest.approx(110e-12)
    with pytest.raises(ValueError, match="multiple of three"):
        S.window_deck("h.sp", "n.sp", 0.138, 0.1399, bins[:-1], 0.7, "w.txt", ["xa"])


def test_input_noise_deck_holds_each_bin_and_reads_its_log(tmp_path):
    net = os.path.join(ROOT, "cells", "rx_slicer.sp")
    devs, drains, sources, ports = S.input_stage(net)
    b = {"inp": 0.138, "inn": 0.138, "refp": 0.14, "refn": 0.14, "xa": 0.1, "xb": 0.1, "tl": 0.44, "tr": 0.44}
    deck = S.input_noise_deck("h.sp", net, devs, drains, sources, ports, [b, dict(b, xa=0.2, xb=0.2)], "/r/sn")
    lines = deck.splitlines()
    assert sum(1 for x in lines if x.startswith("noise v(so) vdm dec 10 1000 1e+11")) == 2
    assert "klu" not in deck.lower() and "Bso so 0 V = i(Vh_xa) - i(Vh_xb)" in lines
    assert sorted(x.split()[0] for x in lines if x.startswith("Ni")) == ["Ni1_r", "Ni2_r", "Ni3_r", "Ni4_r"]
    assert "alter vh_xa dc = 0.200000" in lines
    log = tmp_path / "sn.log"
    log.write_text("noise_bias 0 8.6e-05 8.6e-05\n")
    with pytest.raises(S.MeasureError, match="1 bins of 2"):
        S.read_noise_bias_log(str(log), 2)
    log.write_text("noise_bias 0 8.6e-05 8.6e-05\nnoise_bias 1 9e-05 9e-05\n")
    assert S.read_noise_bias_log(str(log), 2) == [(8.6e-05, 8.6e-05), (9e-05, 9e-05)]
    log.write_text("noise_bias 0 8.6e-05 8.6e-05\nnoise_bias 0 8.6e-05 8.6e-05\n")
    with pytest.raises(S.MeasureError, match="repeated"):
        S.read_noise_bias_log(str(log), 2)


# ---- the offset trim's step (blocks/slicer.py stair_flip, trim_step_deck) ----------------------------------------
def test_stair_flip_known_answer():
    from blocks import slicer as S
    vals = np.arange(-45e-3, 45e-3 + 1e-9, 1.5e-3)
    for flip in (-24.4e-3, 0.2e-3, 16.6e-3):
        q = [0.0] + [0.7 if v > flip else 0.0 for v in vals]
        got = S.stair_flip(vals, q, 0.7)
        assert abs(got - flip) <= 0.75e-3 + 1e-12


@pytest.mark.parametrize("q", [
    [0.7] + [0.7] * 61,                       # the preset decided 1
    [0.0] + [0.0] * 61,                       # never flips
    [0.0] + [0.7] * 61,                       # flips at the first value: outside
    [0.0] + [0.0] * 30 + [0.7] * 5 + [0.0] + [0.7] * 25,    # goes back to 0
    [0.0] + [0.0] * 30 + [0.7] * 30,          # one read short
])
def test_stair_flip_garbled_fails(q):
    from blocks import slicer as S
    from blocks.decks import MeasureError
    vals = np.arange(-45e-3, 45e-3 + 1e-9, 1.5e-3)
    assert vals.size == 61
    with pytest.raises(MeasureError):
        S.stair_flip(vals, q, 0.7)


def test_trim_step_deck_ties_each_slicer_to_its_code():
    from blocks import slicer as S
    text, vecs, t_stop, edges = S.trim_step_deck("h.spice", "n.spice", 0.14, 0.13, "w.txt")
    lines = text.splitlines()
    # code 24 = 011000b on slicer u, code 40 = 101000b on slicer v (tr0 first)
    for name, code in zip("uv", S.TRIM_STEP_CODES):
        for k in range(6):
            tie = [ln for ln in lines if ln.startswith(f"Rtrm{name}_{k} ")][0].split()
            assert tie[2] == ("trm_hi" if (code >> k) & 1 else "0"), (name, k)
    assert len(edges) == S.TRIM_STAIR_V.size + 1 and t_stop > edges[-1]
    assert any("{45.6k*rscale}" in ln for ln in lines if ln.startswith("Rrup "))
