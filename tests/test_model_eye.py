"""Known-answer cases of the model's sub-eye and jitter code: peak distortion (model/pda.py), the statistical eye
(model/stateye.py) and the figures at trained codes (model/report.py).

- an ideal pulse with one post-cursor b: every sub-eye's worst-case height is (1 - b) step - b (L3 - L0);
- pure Gaussian noise: the error rate at distance d is the textbook Q(d / sigma), the height at 1e-12 is
  the level spacing less 2 sigma Q^-1(1e-12);
- a linear-edge eye with a known jitter sigma: the 1e-12 edge moves by sigma Q^-1(1e-12 / f) from the noise-free
  edge, f the known fraction of symbols that the edge fails;
- the worst sub-eye is picked right whichever sub-eye is worst (both orders); a closed eye gives width 0.
"""
import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import ndtr

from model import params as pm
from model import link, pda, report, stateye, synthetic

UI = synthetic.UI
D = 150e-12                      # launch to the pulse's start


def make(shape, levels_v, vn=1e-3, rj=0.0, paths=2, jit=0.0):
    """A params set whose pulses are (levels_v[a] - levels_v[0]) shape(t)."""
    p = synthetic.params()
    t = np.arange(p["link"]["pulses_v"].shape[1]) * p["link"]["dt_s"]
    h = shape(t)
    lv = np.asarray(levels_v, dtype=float)
    p["link"]["levels_v"] = lv
    p["link"]["pulses_v"] = np.array([(lv[a] - lv[0]) * h for a in (1, 2, 3)])
    p["noise"].update({"vn_rms_v": vn, "rj_rms_s": rj, "rj_paths": paths})
    p["clock"]["jitter_rms_s"] = jit
    return pm.validate(p)


def post_cursor(b):
    """One UI of 1 - b, then one UI of b: main cursor 1 - b, one post-cursor b."""
    return lambda t: np.where((t >= D) & (t < D + UI), 1 - b, 0.0) + np.where((t >= D + UI) & (t < D + 2 * UI), b, 0.0)


def ramp_edges(r):
    """The response to one UI of a linear step of rise time r: linear edges, no other ISI."""
    s = lambda x: np.clip((x - D) / r, 0.0, 1.0)             # noqa: E731
    return lambda t: s(t) - s(t - UI)


EQUAL = [-0.15, -0.05, 0.05, 0.15]


# ---- peak distortion ----------------------------------------------------------------------------------------
def test_negative_post_cursor_known_height():
    # an undershoot: 1 + b for one UI, then -b (the pulses still sum to the level); ISI_min = -b (L3 - L0)
    b = 0.1
    L = link.Link(make(post_cursor(-b), EQUAL))
    wc = pda.worst_case(L, L.t_main)
    assert wc["isi_min_v"] == pytest.approx(-b * 0.3) and wc["isi_max_v"] == pytest.approx(0.0)
    assert np.allclose(wc["heights_v"], (1 + b) * 0.1 - b * 0.3, atol=1e-9)       # 80 mV
    top = np.array(EQUAL[1:])
    assert np.allclose(wc["inner_top_v"], top + b * (top - EQUAL[0]) - b * 0.3, atol=1e-9)


@pytest.mark.parametrize("b", [0.05, 0.1])
def test_one_post_cursor_known_height(b):
    L = link.Link(make(post_cursor(b), EQUAL))
    wc = pda.worst_case(L, L.t_main)
    step, span = 0.1, 0.3
    want = (1 - b) * step - b * span                          # 80 mV at b = 0.05, 60 mV at b = 0.1
    assert np.allclose(wc["heights_v"], want, atol=1e-9)
    assert wc["isi_max_v"] == pytest.approx(b * span) and wc["isi_min_v"] == pytest.approx(0.0)
    assert np.allclose(wc["outer_top_v"] - wc["inner_top_v"], b * span)
    # a pre-cursor of the same size (the pulse one UI earlier in its second half) closes it the same way
    pre = lambda t: np.where((t >= D) & (t < D + UI), b, 0.0) + np.where((t >= D + UI) & (t < D + 2 * UI), 1 - b, 0.0)  # noqa: E731,E501
    L2 = link.Link(make(pre, EQUAL))
    assert np.allclose(pda.worst_case(L2, L2.t_main)["heights_v"], want, atol=1e-9)


@pytest.mark.parametrize("levels,worst", [([-0.15, -0.05, 0.0, 0.15], 1), ([-0.15, -0.05, 0.1, 0.15], 2),
                                          ([-0.15, -0.1, 0.05, 0.15], 0)])
def test_worst_subeye_picked_in_any_order(levels, worst):
    b = 0.05
    L = link.Link(make(post_cursor(b), levels))
    h = pda.worst_case(L, L.t_main)["heights_v"]
    gaps = np.diff(levels)
    assert np.allclose(h, (1 - b) * gaps - b * 0.3, atol=1e-9)
    assert int(np.argmin(h)) == worst
    # widths with linear edges: the narrowest sub-eye is the one with the smallest gap
    L2 = link.Link(make(ramp_edges(30e-12), levels))
    e = pda.worst_case_eye(L2)
    assert e["worst_width_subeye"] == worst
    assert min(e["widths_ui"]) == pytest.approx(e["worst_width_ui"])
    se = stateye.StatEye(L2, step_s=0.25e-12)
    w, iw, _ = se.widths()
    assert iw == worst and w[iw] == min(w)
    f = report.figures(make(ramp_edges(30e-12), levels), [[32, 32, 32]] * 4, 31, stat=se)
    assert f["subeye_width_worst"] == worst and f["subeye_width_ui"] == pytest.approx(w[worst])
    hs = [f[f"subeye{i}_height_1e12_mv"] for i in range(3)]
    assert int(np.argmin(hs)) == worst and f["subeye_height_1e12_worst_mv"] == pytest.approx(min(hs))


def test_linear_edge_width_known():
    # ramp of r: sub-eye 0's worst case opens where w - 3 (1 - w) > 0 on the left (w > 3/4) and symmetrically on
    # the right, so its width is UI - r / 2 ... between w = 3/4 of the rising and 1/4 of the falling edge
    r = 30e-12
    L = link.Link(make(ramp_edges(r), EQUAL))
    e = pda.worst_case_eye(L, n=513)
    want = (UI - 0.5 * r) / UI
    assert e["widths_ui"] == pytest.approx([want] * 3, abs=2e-3)


def test_closed_eye_gives_zero_width_not_an_error():
    p = make(post_cursor(0.3), EQUAL)                         # (1 - 0.3) 0.1 - 0.3 x 0.3 < 0
    e = pda.worst_case_eye(p)
    assert e["widths_ui"] == [0.0, 0.0, 0.0] and np.all(e["heights_v"] < 0)
    se = stateye.StatEye(link.Link(p))
    w, _, _ = se.widths()
    assert w == [0.0, 0.0, 0.0]
    f = report.figures(p, [[32, 32, 32]] * 4, 31, stat=se)
    assert f["subeye_width_ui"] == 0.0 and f["pda_width_worst_ui"] == 0.0
    closed = synthetic.params(slow_fraction=0.6, tau_slow_s=200e-12)
    assert pda.worst_case_eye(closed)["worst_width_ui"] == 0.0


def test_span_width_edges():
    u = np.linspace(-0.5, 0.5, 11)
    h = 0.1 - np.abs(u)                                       # positive on (-0.1, 0.1)
    assert pda.span_width(u, h)[0] == pytest.approx(0.2)
    assert pda.span_width(u, -np.ones(11))[0] == 0.0
    assert pda.span_width(u, np.ones(11))[0] == pytest.approx(1.0)


def test_pattern_is_never_worse_than_the_worst_case():
    p = synthetic.params()
    L = link.Link(p)
    from measure import prbs
    lv = prbs.prbs7_symbols(127)[2]
    pe = pda.pattern_eye(L, lv, periodic=True)
    wc = pda.worst_case_eye(L)
    assert np.all(pe["heights_v"] >= wc["heights_v"] - 1e-12)
    assert all(a >= b - 1e-9 for a, b in zip(pe["widths_ui"], wc["widths_ui"]))
    with pytest.raises(ValueError):
        pda.pattern_eye(L, [0, 1, 2, 2])                    # level 3 never sent: no sub-eye 2


# ---- statistical eye: noise --------------------------------------------------------------------------------
@pytest.mark.parametrize("d_sigma", [4.0, 6.0])
def test_gaussian_noise_gives_the_q_function(d_sigma):
    sigma = 1e-3
    d = d_sigma * sigma
    lv = np.array([0.0, 2 * d, 4 * d, 6 * d]) - 3 * d
    L = link.Link(make(post_cursor(0.0), lv, vn=sigma))
    se = stateye.StatEye(L)
    assert se.sigma_t == 0.0
    for i in range(3):
        thr = lv[i] + d
        assert se.ber(i, L.t_main, thr) == pytest.approx(ndtr(-d_sigma), rel=0.03)
    # moving the threshold by one sigma towards level i: half the errors become Q(d_sigma - 1)
    got = se.ber(0, L.t_main, lv[0] + d - sigma)
    assert got == pytest.approx(0.5 * (ndtr(-(d_sigma - 1)) + ndtr(-(d_sigma + 1))), rel=0.03)


def test_figures_error_rate_at_the_trained_thresholds():
    # thresholds put exactly on the midpoints by the slicer offsets: every sub-eye at Q(4)
    sigma = 1e-3
    d = 4 * sigma
    lv = np.array([-3 * d, -d, d, 3 * d])
    p = make(post_cursor(0.0), lv, vn=sigma)
    codes = np.array([[20, 32, 44]] * 4)
    mid = (lv[:3] + lv[1:]) / 2
    p["slicer"]["offset_v"] = np.array([[mid[t] - p["dac"]["thr_v"][q][t][codes[q][t]] for t in range(3)]
                                        for q in range(4)])
    L = link.Link(p)
    code = min(range(64), key=lambda c: abs(L.tau(c, 0) - L.t_main))
    f = report.figures(p, codes, code)
    assert f["ber_estimate"] == pytest.approx(ndtr(-4.0), rel=0.03)
    assert f["subeye_height_1e12_worst_mv"] == pytest.approx(1e3 * (2 * d - 2 * sigma * stateye.q_inverse(1e-12)),
                                                             abs=0.1)


def test_height_at_1e12_is_spacing_less_two_q_inverse_sigma():
    sigma = 1e-3
    lv = [-0.03, -0.01, 0.01, 0.03]                          # 20 mV spacing
    L = link.Link(make(post_cursor(0.0), lv, vn=sigma))
    se = stateye.StatEye(L)
    want = 0.02 - 2 * sigma * stateye.q_inverse(1e-12)       # 20 - 14.07 = 5.93 mV
    assert np.allclose(se.heights(L.t_main), want, atol=0.1e-3)
    se2 = stateye.StatEye(L, vn_v=2 * sigma)                 # twice the noise: 20 - 28.1 < 0, closed
    assert np.all(np.array(se2.heights(L.t_main)) < 0)


# ---- statistical eye: jitter -------------------------------------------------------------------------------
def test_jitter_moves_a_linear_edge_by_the_known_amount():
    # edge of rise time r: a level-0 symbol after a level-3 one sits at 3 step (1 - w) above level 0 (w the
    # edge's progress), so against the threshold level 0 + step / 2 it fails for w < 5/6, and only it near there:
    # P_lo = 1/4, BER = 1/8 before the edge tau_c = D + 5 r / 6, 0 after it (the next failing pattern, prev = 2,
    # ends at 3/4 of r). With a Gaussian jitter sigma the 1e-12 point lies sigma Q^-1(8e-12) after tau_c.
    r = 60e-12
    rj = 0.5e-12
    jit = np.sqrt(0.5) * 1e-12                                # sqrt(2 x 0.5^2 + 0.5) ps = 1 ps in all
    p = make(ramp_edges(r), EQUAL, vn=1e-6, rj=rj, paths=2, jit=jit)
    L = link.Link(p)
    se = stateye.StatEye(L, step_s=0.05e-12)
    assert se.sigma_t == pytest.approx(1e-12)
    thr = EQUAL[0] + 0.05
    tau_c = D + 5 * r / 6
    quiet = stateye.StatEye(L, sigma_t_s=0.0)
    assert quiet.ber(0, tau_c - 0.3e-12, thr) == pytest.approx(1 / 8, rel=0.01)
    assert quiet.ber(0, tau_c + 0.3e-12, thr) < 1e-15
    f = lambda x: np.log10(se.ber(0, tau_c + x, thr)) + 12   # noqa: E731
    x12 = brentq(f, 2e-12, 12e-12, xtol=1e-15)
    want = 1e-12 * stateye.q_inverse(8e-12)                   # 6.74 ps
    assert x12 == pytest.approx(want, abs=0.1e-12)


def test_statistical_width_shrinks_with_jitter():
    r = 30e-12
    base = make(ramp_edges(r), EQUAL, vn=1e-6)
    jittery = make(ramp_edges(r), EQUAL, vn=1e-6, rj=1e-12, paths=2, jit=0.0)   # sqrt(2) ps
    w0 = stateye.StatEye(link.Link(base), step_s=0.2e-12).widths()[0]
    w1 = stateye.StatEye(link.Link(jittery)).widths()[0]
    # each edge of the eye at its best threshold moves inwards by several sigma (between 5 and 8)
    shrink = (np.array(w0) - np.array(w1)) * UI / 2
    assert np.all(shrink > 5 * np.sqrt(2) * 1e-12) and np.all(shrink < 8 * np.sqrt(2) * 1e-12)


def test_isi_distribution_mean_and_mass():
    L = link.Link(synthetic.params())
    se = stateye.StatEye(L)
    x0, pmf = se.isi_pmf(L.t_main)
    c, k = pda.cursors(L, L.t_main)
    assert pmf.sum() == pytest.approx(1.0, abs=1e-12)
    assert x0 + se.h * np.sum(pmf * np.arange(pmf.size)) == pytest.approx(np.sum(c[:, k != 0].mean(axis=0)),
                                                                        abs=1e-9)
    assert "estimate" in se.assumptions() and "1.00 mV" in se.assumptions()


# ---- the figures at trained codes ---------------------------------------------------------------------------
def test_figures_on_the_synthetic_set():
    p = synthetic.params()
    f = report.figures(p, [[11, 32, 53]] * 4, 31)
    assert f["subeye_width_ui"] == pytest.approx(min(f[f"subeye{i}_width_ui"] for i in range(3)))
    assert 0.0 < f["subeye_width_ui"] < f["pda_width_worst_ui"] <= 1.0
    assert f["subeye_height_1e12_worst_mv"] < f["pda_height_worst_mv"]
    assert abs(f["sampling_phase_ui"]) < 0.05                # code 31 is next to the synthetic centre, 31.5
    assert 0.0 <= f["ber_estimate"] <= 1.0 and "estimate" in f["ber_note"]
    with pytest.raises(ValueError):
        report.figures(p, [[11, 32, 53]] * 3, 31)
    with pytest.raises(KeyError):
        report.compare_lane(p, [[11, 32, 53]] * 4, 31, {"something_else": 1.0})


def test_compare_lane_known_errors_and_widths_at_the_instant():
    from measure import prbs
    p = synthetic.params()
    lv = prbs.prbs7_symbols(184, seed=0x7F)[2]
    pw = report.pattern_width(p, lv, 31, 47, 183)
    h, w = 1e3 * min(pw["heights_v"]), min(pw["widths_ui"])
    assert 0 < w <= min(pw["widths_best_ui"]) + 1e-9
    same = report.compare_lane(p, [[32] * 3] * 4, 31, {"subeye_height_mv": h, "subeye_width_ui": w,
                                                        "first_symbol_compared": 47, "last_symbol_compared": 183},
                               levels=lv)
    assert same["height_model_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert same["width_model_error_pct"] == pytest.approx(0.0, abs=1e-9)
    off = report.compare_lane(p, [[32] * 3] * 4, 31, {"subeye_height_mv": 2 * h, "subeye_width_ui": w / 2},
                              levels=lv)
    # the symbols sent come from the lane's figures when no levels are given; none there, or a compared range
    # beyond them, is an error
    by_count = report.compare_lane(p, [[32] * 3] * 4, 31, {"subeye_height_mv": h, "subeye_width_ui": w,
                                                            "symbols_sent": 184, "first_symbol_compared": 47,
                                                            "last_symbol_compared": 183})
    assert by_count["height_model_error_pct"] == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(KeyError):
        report.compare_lane(p, [[32] * 3] * 4, 31, {"subeye_height_mv": h, "subeye_width_ui": w})
    with pytest.raises(ValueError):
        report.compare_lane(p, [[32] * 3] * 4, 31, {"subeye_height_mv": h, "subeye_width_ui": w,
                                                    "symbols_sent": 184, "last_symbol_compared": 184})
    assert off["height_model_error_pct"] == pytest.approx(50.0) and off["width_model_error_pct"] == pytest.approx(100.0)
    # sampled half a UI off the eye (delay code 9 is 22.4 x 1.6 ps = 0.5 UI from the centre): closed at the
    # instant, so its width there is 0, though the eye is open elsewhere in the scan
    far = report.pattern_width(p, lv, 9, 47, 183)
    assert min(far["widths_ui"]) == 0.0 and min(far["widths_best_ui"]) > 0.15   # (the scan cuts it at 0.5 UI)
