"""Known-answer cases of the widths at a fixed threshold (model/stateye.py slicer_widths, fixed_threshold_widths,
widths) and of the slicer-by-slicer figures (model/report.py figures), on edges that are linear ramps of R from D
and no other ISI (tests/test_model_link.py's edge_params), with negligible noise and a small known jitter.

Closed form. Sub-eye i at threshold thr (L_i < thr < L_(i+1)), a symbol of slot k sampled at tau after its
launch: on the left its own edge decides, on the right the next symbol's (slot k + 1). Level i + 1 after level 0
is below thr until its rising edge has done w = (thr - L_0) / (L_(i+1) - L_0) of itself; level i after level 3
is above thr until its falling edge has done (L_3 - thr) / (L_3 - L_i); level i + 1 before level 0 drops below
thr once the falling edge has done (L_(i+1) - thr) / (L_(i+1) - L_0); level i before level 3 rises above thr once
the rising edge has done (thr - L_i) / (L_3 - L_i). Each failing pattern is one of four of its level, so the rate
there is 1/8 and, with a Gaussian jitter sigma, the 1e-12 point lies sigma Q^-1(8e-12) inside the noise-free one.
"""
import numpy as np
import pytest

from model import link, report, stateye, synthetic
from test_model_link import D, EQUAL, SHIFTS, edge_params

UI = synthetic.UI
R = 30e-12
PS = 1e-12


def closed_form(i, thr, slot, levels=EQUAL, shifts=np.zeros((4, 2)), sigma=0.0):
    """(left, right): the 1e-12 span of sub-eye i at thr, in s after the launch of a symbol of `slot`."""
    lv = np.asarray(levels)
    own, nxt = shifts[slot % 4], shifts[(slot + 1) % 4]
    left = max(D + own[0] + R * (thr - lv[0]) / (lv[i + 1] - lv[0]),
               D + own[1] + R * (lv[3] - thr) / (lv[3] - lv[i]))
    right = min(UI + D + nxt[1] + R * (lv[i + 1] - thr) / (lv[i + 1] - lv[0]),
                UI + D + nxt[0] + R * (thr - lv[i]) / (lv[3] - lv[i]))
    q = sigma * stateye.q_inverse(8e-12)
    return left + q, right - q


def test_slicer_width_and_margins_known():
    sigma = 0.1e-12
    L = link.Link(edge_params(rise=R, slot_shift_s=SHIFTS, sigma_t=sigma))
    se = stateye.StatEye(L, step_s=0.025e-12, n_thr=21, span_ui=0.6)
    slot = 2                                            # its edges 1.5 ps early rising and 4 ps late falling;
    thr = [-0.09, 0.02, 0.085]                          # slot 3's 5 ps and 1 ps late: no two sides alike
    tau = L.t_main + 6e-12                              # off the centre
    got = se.slicer_widths(slot, tau, thr)
    for i in range(3):
        left, right = closed_form(i, thr[i], slot, shifts=np.asarray(SHIFTS), sigma=sigma)
        assert got[i]["width_ui"] * UI == pytest.approx(right - left, abs=0.2 * PS)
        assert got[i]["left_s"] == pytest.approx(tau - left, abs=0.2 * PS)
        assert got[i]["right_s"] == pytest.approx(right - tau, abs=0.2 * PS)
        assert got[i]["ber"] < 1e-30
    # mid: 71.43 - 0.7 x 30 ps, plus 1.5 ps (its rising edge early) and 1 ps (the next falling edge late), less
    # the jitter's 2 x 0.67 ps; its margins far from equal
    assert got[1]["width_ui"] * UI == pytest.approx(UI - 0.7 * R + 2.5e-12 - 2 * sigma * stateye.q_inverse(8e-12),
                                                    abs=0.2 * PS)
    assert abs(got[1]["right_s"] - got[1]["left_s"]) > 5 * PS
    # an instant where the sub-eye is closed, or a threshold above level 2 (outside the mid sub-eye): width 0
    left, _ = closed_form(1, 0.02, slot, shifts=np.asarray(SHIFTS))
    shut = se.slicer_widths(slot, left - 3e-12, thr)
    assert shut[1]["width_ui"] == 0.0 and shut[1]["left_s"] == 0.0 and shut[1]["right_s"] == 0.0
    assert shut[1]["ber"] > 0.01
    with pytest.raises(ValueError):
        se.slicer_widths(slot, L.t_main + 0.7 * UI, thr)        # outside the map around the main cursor
    out = stateye.StatEye(L, sigma_t_s=0.0, n_thr=21, span_ui=0.6).slicer_widths(slot, tau, [-0.09, 0.06, 0.085])
    assert out[1]["width_ui"] == 0.0 and out[1]["left_s"] == 0.0 and out[1]["right_s"] == 0.0
    assert out[1]["ber"] > 0.1 and out[0]["width_ui"] > 0.5


def test_fixed_threshold_and_contour_are_never_narrower_than_a_slicer():
    L = link.Link(edge_params(rise=R, sigma_t=0.3e-12))
    se = stateye.StatEye(L, n_thr=21, span_ui=0.5)
    grid = se.thresholds()
    for k in (8, 10, 13):                               # slicer thresholds on the grid (k = 10: the middle)
        thr = [grid[i][k] for i in range(3)]
        sw = se.slicer_widths(0, L.t_main, thr)
        fixed = se.fixed_threshold_widths(slot=0)
        contour = se.widths(slot=0)[0]
        for i in range(3):
            assert fixed[i][0] >= sw[i]["width_ui"] - 1e-12
            assert contour[i] >= fixed[i][0] - 1e-12
    # the middle is the best fixed threshold of the mid sub-eye; the outer ones' best lie a quarter step nearer
    # the middle (-75 and +75 mV: the grid's -77.5 and +77.5 mV, a step of 7.5 mV)
    assert fixed[1][1] == pytest.approx(0.0, abs=1e-12)
    assert fixed[0][1] == pytest.approx(-0.0775, abs=1e-12) and fixed[2][1] == pytest.approx(0.0775, abs=1e-12)
    assert fixed[1][0] * UI == pytest.approx(UI - 0.5 * R - 2 * 0.3e-12 * stateye.q_inverse(8e-12), abs=0.5 * PS)


def test_a_slicer_between_grid_thresholds_is_not_wider_than_the_references():
    L = link.Link(edge_params(rise=R, sigma_t=0.3e-12))
    se = stateye.StatEye(L, n_thr=21, span_ui=0.5)
    # sub-eye 0's best threshold is -75 mV (closed form: UI - R / 2), between grid points -77.5 and -70 mV
    sw = se.slicer_widths(0, L.t_main, [-0.075, 0.0, 0.075])
    fixed = se.fixed_threshold_widths(slot=0)
    contour = se.widths(slot=0)[0]
    for i in range(3):
        assert fixed[i][0] >= sw[i]["width_ui"] - 1e-12
        assert contour[i] >= sw[i]["width_ui"] - 1e-12


# ---- the worst of the twelve slicers -------------------------------------------------------------------------
@pytest.mark.parametrize("thr_p1_mid,thr_p3_low,worst", [(0.02, -0.085, (1, 1)), (0.01, -0.06, (3, 0))])
def test_figures_pick_the_worst_slicer_in_either_order(thr_p1_mid, thr_p3_low, worst):
    sigma = 0.3e-12
    shifts = np.asarray(SHIFTS) / 2                              # each phase's slot with edges of its own
    p = edge_params(rise=R, sigma_t=sigma, slot_shift_s=shifts)
    L0 = link.Link(p)
    code = min(range(64), key=lambda c: abs(L0.tau(c, 0) - L0.t_main))
    want = np.array([[-0.075, 0.0, 0.075]] * 4)                 # each sub-eye's best threshold: UI - R / 2
    want[1][1], want[3][0] = thr_p1_mid, thr_p3_low             # phase 1's mid and phase 3's low made worse
    p["slicer"]["offset_v"] = want - p["dac"]["thr_v"][0][0][32]
    L = link.Link(p)
    assert np.allclose(L.thresholds(np.full((4, 3), 32)), want, rtol=0, atol=1e-12)
    f = report.figures(p, np.full((4, 3), 32), code, stat=stateye.StatEye(L, n_thr=21, span_ui=0.5))
    spans = {(q, i): closed_form(i, want[q][i], L.slot(code, q), shifts=shifts, sigma=sigma)
             for q in range(4) for i in range(3)}
    widths = {k: r - l for k, (l, r) in spans.items()}
    assert min(widths, key=widths.get) == worst                 # 47.6 ps, then 41.9 ps; the next 49.9 ps
    assert (f["subeye_width_worst_phase"], f["subeye_width_worst"]) == worst
    name = ("low", "mid", "high")[worst[1]]
    assert f["subeye_width_ui"] == f[f"subeye_width_p{worst[0]}_{name}_ui"]
    tau = L.tau(code, worst[0])
    left, right = spans[worst]
    assert f["subeye_width_ui"] * UI == pytest.approx(right - left, abs=0.5 * PS)
    assert f["subeye_width_worst_left_ps"] == pytest.approx((tau - left) / PS, abs=0.5)
    assert f["subeye_width_worst_right_ps"] == pytest.approx((right - tau) / PS, abs=0.5)
    assert f["sampling_offset_from_centre_ui"] * UI == pytest.approx(tau - (left + right) / 2, abs=0.5 * PS)
    for q in range(4):
        for i in range(3):
            n = ("low", "mid", "high")[i]
            assert f[f"subeye_width_p{q}_{n}_ui"] * UI == pytest.approx(widths[(q, i)], abs=0.5 * PS)
    # the references are never narrower than the worst slicer (they search the slicers' thresholds too)
    assert f["subeye_width_contour_ui"] >= f["subeye_width_fixed_threshold_ui"] - 1e-12
    assert f["subeye_width_fixed_threshold_ui"] >= f["subeye_width_ui"] - 1e-12


def test_a_closed_eye_gives_zero_widths_in_the_figures():
    b = 0.3                                                      # one post-cursor that closes every sub-eye
    lv = np.asarray(EQUAL)

    def fn(i, j, t):
        return (lv[j] - lv[i]) * ((1 - b) * (t >= D) + b * (t >= D + UI))

    p = edge_params(edge_fn=fn)
    L = link.Link(p)
    code = min(range(64), key=lambda c: abs(L.tau(c, 0) - L.t_main))
    f = report.figures(p, np.full((4, 3), 32), code, stat=stateye.StatEye(L, n_thr=21, span_ui=0.5))
    assert f["subeye_width_ui"] == 0.0 and f["pda_width_worst_ui"] == 0.0
    assert f["subeye_width_contour_ui"] == 0.0 and f["subeye_width_fixed_threshold_ui"] == 0.0
    assert f["pda_height_worst_mv"] < 0 and f["ber_estimate"] > 1e-3
    with pytest.raises(ValueError):
        report.figures(p, np.full((3, 3), 32), code)
