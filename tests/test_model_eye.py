"""Known-answer cases of peak distortion (model/pda.py) and of the statistical eye's distributions, noise and
jitter (model/stateye.py), on hand-made edges (tests/test_model_link.py's edge_params):

- edges that are not a scaled pulse (rising and falling edges apart, each transition with its own overshoot): the
  dynamic-programming worst case equals a brute-force search over every symbol sequence, written out from the
  step responses; the recursion's distribution of the sample given its level equals the enumeration's;
- one post-cursor, b_r on rising and b_f on falling edges: height_i = (L_(i+1) - L_i) - b_r (L_(i+1) - L_0)
  - b_f (L_3 - L_i);
- linear edges of rise r: the worst-case width is UI - r / 2 with four equally spaced levels;
- pure Gaussian noise: the error rate at distance d is the textbook Q(d / sigma), the height at 1e-12 is the level
  spacing less 2 sigma Q^-1(1e-12);
- a linear edge with a known jitter sigma: the 1e-12 edge lies sigma Q^-1(8e-12) from the noise-free edge (1/8
  the known fraction of the sub-eye's symbols that fail before it).
"""
import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import ndtr

from model import link, pda, stateye, synthetic
from test_model_link import EQUAL, MV, SHIFTS, edge_params, ramp

UI = synthetic.UI
D = 40e-12                  # a short latency: the edges below settle within 2.8 UI, so that chains stay short


def tri(t, a, b, c):
    """0 before a, 1 at b, 0 again from c, linear between (corners on the 1 ps grid)."""
    t = np.asarray(t, dtype=float)
    return np.clip(np.minimum((t - a) / (b - a), (c - t) / (c - b)), 0.0, 1.0)


def uneven_edges(levels_v=EQUAL, seed=1):
    """0.8 of the step in a ramp of 30 ps from D and 0.2 in one of 140 ps (a tail), falling edges 10 ps later,
    and an overshoot of its own on each transition (-8 to +8 mV, 60 to 190 ps): twelve edges that no scaled pulse
    gives, settled by 190 ps."""
    lv = np.asarray(levels_v)
    bump = np.random.default_rng(seed).uniform(-8e-3, 8e-3, (4, 4))

    def fn(i, j, t):
        d = D + (10e-12 if j < i else 0.0)
        return ((lv[j] - lv[i]) * (0.8 * ramp(t, d, 30e-12) + 0.2 * ramp(t, d, 140e-12))
                + bump[i, j] * tri(t, 60e-12, 120e-12, 190e-12))
    return fn


def enumerate_samples(L, fn, shifts, slot, tau, extra=1):
    """Every sequence of the chain's length (and `extra` symbols more at each end, which must not matter): the
    sampled symbol's level and y at tau after its launch, y = L[a_0] + sum_c s_(a_(c-1) a_c)(t - c UI) summed
    from the step responses fn, slot by slot (symbol a_0 held before)."""
    G, main = L.chain(slot, tau)
    n = G.shape[0] + 1 + 2 * extra
    c0 = main + 1 + extra
    seq = (np.arange(4 ** n)[:, None] // 4 ** np.arange(n)[None, ::-1] % 4).astype(np.int8)   # base-4 digits
    t = c0 * UI + tau
    y = L.levels_v[seq[:, 0]].copy()
    for c in range(1, n):
        k = (slot + c - c0) % 4
        tab = np.array([[fn(i, j, t - c * UI - shifts[k][int(j < i)]) if i != j else 0.0 for j in range(4)]
                        for i in range(4)])
        y += tab[seq[:, c - 1], seq[:, c]]
    return seq[:, c0], y


# ---- peak distortion -----------------------------------------------------------------------------------------
@pytest.mark.parametrize("slot", [0, 1, 2, 3])
def test_worst_case_is_the_brute_force_search(slot):
    fn = uneven_edges()
    L = link.Link(edge_params(edge_fn=fn, slot_shift_s=SHIFTS, n_ui=2.8))
    naive_gap = 0.0
    for tau in (L.t_main, L.t_main - 12e-12, L.t_main + 15e-12):
        wc = pda.worst_case(L, tau, slot)
        b, y = enumerate_samples(L, fn, SHIFTS, slot, tau)
        lo = np.array([y[b == a].min() for a in range(4)])
        hi = np.array([y[b == a].max() for a in range(4)])
        assert np.allclose(wc["level_min_v"], lo, rtol=0, atol=1e-9)
        assert np.allclose(wc["level_max_v"], hi, rtol=0, atol=1e-9)
        assert np.allclose(wc["heights_v"], lo[1:] - hi[:3], rtol=0, atol=1e-9)        # top: level i + 1's min
        assert np.allclose(wc["outer_top_v"], hi[1:], rtol=0, atol=1e-9)
        assert np.allclose(wc["outer_bottom_v"], lo[:3], rtol=0, atol=1e-9)
        # a cursor-by-cursor worst case (each term at its own worst, sequences that do not exist) is lower
        G, main = L.chain(slot, tau)
        naive = L.levels_v[1] + sum(G[e][:, 1].min() if e == main else
                                    (G[e][1].min() if e == main + 1 else G[e].min()) for e in range(G.shape[0]))
        naive_gap = max(naive_gap, lo[1] - naive)
    assert naive_gap > 1 * MV


@pytest.mark.parametrize("b_r,b_f", [(0.1, 0.05), (0.05, 0.1)])
def test_one_post_cursor_known_height(b_r, b_f):
    # the step reaches 1 - b of itself in the first UI and settles in the next, b_r rising and b_f falling
    lv = np.asarray(EQUAL)

    def fn(i, j, t):
        b = b_r if j > i else b_f
        return (lv[j] - lv[i]) * ((1 - b) * ramp(t, D, 0.0) + b * ramp(t, D + UI, 0.0))

    L = link.Link(edge_params(edge_fn=fn, n_ui=2.8))
    wc = pda.worst_case(L, D + UI / 2)
    top = lv[1:] - b_r * (lv[1:] - lv[0])                   # level i + 1 after level 0
    bottom = lv[:3] + b_f * (lv[3] - lv[:3])                # level i after level 3
    assert np.allclose(wc["inner_top_v"], top, rtol=0, atol=1e-9)
    assert np.allclose(wc["inner_bottom_v"], bottom, rtol=0, atol=1e-9)
    assert np.allclose(wc["heights_v"], top - bottom, rtol=0, atol=1e-9)     # 75, 70, 65 mV (or 65, 70, 75)
    assert np.allclose(wc["outer_top_v"], lv[1:] + b_f * (lv[3] - lv[1:]), rtol=0, atol=1e-9)
    assert np.allclose(wc["outer_bottom_v"], lv[:3] - b_r * (lv[:3] - lv[0]), rtol=0, atol=1e-9)
    assert int(np.argmin(wc["heights_v"])) == (2 if b_r > b_f else 0)


def test_linear_edge_width_known():
    # ramps of r: sub-eye 0 opens where level 1 after level 0 (L0 + 0.1 w) is above level 0 after level 3
    # (L3 - 0.3 w), w > 3/4 of the own edge, and closes at 1/4 of the next one: UI - r / 2 (each sub-eye alike)
    r = 30e-12
    L = link.Link(edge_params(rise=r, start=D, n_ui=2.8))
    e = pda.worst_case_eye(L, n=513)
    assert e["widths_ui"] == pytest.approx([(UI - 0.5 * r) / UI] * 3, abs=0.2e-12 / UI)


def test_closed_eye_gives_zero_width_not_an_error():
    b = 0.3                                    # the height above: 0.1 - 0.3 x 0.4 = -20 mV for every sub-eye
    lv = np.asarray(EQUAL)

    def fn(i, j, t):
        return (lv[j] - lv[i]) * ((1 - b) * ramp(t, D, 0.0) + b * ramp(t, D + UI, 0.0))

    p = edge_params(edge_fn=fn, n_ui=2.8)
    e = pda.worst_case_eye(p)
    assert e["widths_ui"] == [0.0, 0.0, 0.0] and np.all(e["heights_v"] < 0)
    assert pda.worst_case(p, D + UI / 2)["heights_v"] == pytest.approx([-0.02] * 3, abs=1e-9)
    se = stateye.StatEye(link.Link(p))
    assert se.widths(slot=1)[0] == [0.0, 0.0, 0.0]


def test_span_width_edges():
    u = np.linspace(-0.5, 0.5, 11)
    h = 0.1 - np.abs(u)                                       # positive on (-0.1, 0.1)
    assert pda.span_width(u, h)[0] == pytest.approx(0.2, abs=1e-12)
    assert pda.span_width(u, h - 0.05)[1:3] == pytest.approx((-0.05, 0.05), abs=1e-12)
    assert pda.span_width(u, -np.ones(11))[0] == 0.0
    assert pda.span_width(u, np.ones(11))[0] == pytest.approx(1.0, abs=1e-12)


def test_pattern_is_never_worse_than_the_worst_case():
    from measure import prbs
    L = link.Link(synthetic.params(fall_delay_s=10e-12))
    lv = prbs.prbs7_symbols(127)[2]
    pe = pda.pattern_eye(L, lv, periodic=True)
    wc = pda.worst_case_eye(L)
    assert np.all(pe["heights_v"] >= wc["heights_v"] - 1e-12)
    assert all(a >= b - 1e-9 for a, b in zip(pe["widths_ui"], wc["widths_ui"]))
    with pytest.raises(ValueError):
        pda.pattern_eye(L, [0, 1, 2, 2])                    # level 3 never sent: no sub-eye 2


# ---- statistical eye: the distributions ----------------------------------------------------------------------
@pytest.mark.parametrize("slot", [0, 3])
def test_level_distributions_are_the_enumeration(slot):
    fn = uneven_edges(seed=2)
    L = link.Link(edge_params(edge_fn=fn, slot_shift_s=SHIFTS, n_ui=2.8))
    se = stateye.StatEye(L)
    h = se.h
    for tau in (L.t_main, L.t_main + 20e-12):
        x0, pmfs = se.level_pmfs(slot, tau)
        steps = L.chain(slot, tau)[0].shape[0] + 1             # each edge moves a value by less than one bin
        x = x0 + h * np.arange(pmfs.shape[1])
        b, y = enumerate_samples(L, fn, SHIFTS, slot, tau, extra=0)
        for a in range(4):
            v = np.sort(y[b == a] - L.levels_v[a])
            pmf = pmfs[a]
            assert pmf.sum() == pytest.approx(1.0, abs=1e-12)
            assert np.sum(pmf * x) == pytest.approx(v.mean(), abs=1e-3 * MV)
            assert np.sqrt(np.sum(pmf * x ** 2) - np.sum(pmf * x) ** 2) == pytest.approx(v.std(), abs=0.01 * MV)
            on = x[pmf > 1e-15]
            assert v[0] - steps * h <= on[0] <= v[0] + h and v[-1] - h <= on[-1] <= v[-1] + steps * h
            # the whole distribution: F(x) between the enumeration's F moved by that many bins either way
            cdf = np.cumsum(pmf)
            lower = np.searchsorted(v, x - steps * h, side="right") / v.size
            upper = np.searchsorted(v, x + steps * h, side="right") / v.size
            assert np.all(cdf >= lower - 1e-9) and np.all(cdf <= upper + 1e-9)
            assert v.std() > 5 * MV                              # a spread worth comparing


# ---- statistical eye: noise ----------------------------------------------------------------------------------
def steps_at_d(levels_v, vn):
    """Edges that are steps at D: no ISI at all in the middle of the UI."""
    return link.Link(edge_params(levels_v=levels_v, rise=0.0, vn=vn, n_ui=2.8, start=D))


@pytest.mark.parametrize("d_sigma", [4.0, 6.0])
def test_gaussian_noise_gives_the_q_function(d_sigma):
    sigma = 1e-3
    d = d_sigma * sigma
    lv = np.array([-3 * d, -d, d, 3 * d])
    L = steps_at_d(lv, sigma)
    se = stateye.StatEye(L)
    assert se.sigma_t == 0.0 and se.vn == sigma
    tau = D + UI / 2
    mids = (lv[:3] + lv[1:]) / 2
    assert se.bers(2, tau, mids) == pytest.approx([ndtr(-d_sigma)] * 3, rel=0.03)
    # moving the threshold by one sigma towards level i: half the errors become Q(d_sigma - 1)
    got = se.bers(2, tau, mids - sigma)
    assert got == pytest.approx([0.5 * (ndtr(-(d_sigma - 1)) + ndtr(-(d_sigma + 1)))] * 3, rel=0.03)
    assert "estimate" in se.assumptions() and "1.00 mV" in se.assumptions()


def test_height_at_1e12_is_spacing_less_two_q_inverse_sigma():
    sigma = 1e-3
    L = steps_at_d([-0.03, -0.01, 0.01, 0.03], sigma)          # 20 mV spacing
    want = 0.02 - 2 * sigma * stateye.q_inverse(1e-12)       # 20 - 14.07 = 5.93 mV
    assert np.allclose(stateye.StatEye(L).heights(1, D + UI / 2), want, rtol=0, atol=0.05 * MV)
    se2 = stateye.StatEye(L, vn_v=2 * sigma)                 # twice the noise: 20 - 28.1 < 0, closed
    assert np.all(np.array(se2.heights(1, D + UI / 2)) < 0)


# ---- statistical eye: jitter ---------------------------------------------------------------------------------
def linear_edge_link(r=60e-12, shift=0.0, jitter=True):
    shifts = np.zeros((4, 2))
    shifts[2][1] = shift
    p = edge_params(rise=r, slot_shift_s=shifts, n_ui=2.8, start=D)
    if jitter:
        p["noise"].update(rj_rms_s=0.5e-12, rj_paths=2)
        p["clock"]["jitter_rms_s"] = np.sqrt(0.5) * 1e-12      # sqrt(2 x 0.5^2 + 0.5) ps = 1 ps in all
    return link.Link(p)


def test_jitter_moves_a_linear_edge_by_the_known_amount():
    # edge of rise time r: a level-0 symbol after a level-3 one sits at 3 step (1 - w) above level 0 (w the
    # edge's progress), so against the threshold level 0 + step / 2 it fails for w < 5/6, and only it near there:
    # P_lo = 1/4, BER = 1/8 before the edge tau_c = D + 5 r / 6, 0 after it (the next failing pattern, prev = 2,
    # ends at 3/4 of r). With a Gaussian jitter sigma the 1e-12 point lies sigma Q^-1(8e-12) after tau_c. Slot 2's
    # falling edges come 3 ps later: so does its tau_c.
    r, slot, shift = 60e-12, 2, 3e-12
    L = linear_edge_link(r, shift)
    se = stateye.StatEye(L, step_s=0.025e-12)
    assert se.sigma_t == pytest.approx(1e-12, abs=1e-18)
    thr = [EQUAL[0] + 0.05, 0.0, EQUAL[2] + 0.05]
    tau_c = D + 5 * r / 6 + shift
    x12 = brentq(lambda x: np.log10(se.bers(slot, tau_c + x, thr)[0]) + 12, 6e-12, 7.5e-12, xtol=0.01e-12)
    # within the step of the grid on which the model takes its jitter-free rates (4 x 0.025 ps)
    assert x12 == pytest.approx(1e-12 * stateye.q_inverse(8e-12), abs=0.1e-12)       # 6.74 ps


@pytest.mark.parametrize("slot,shift", [(0, 0.0), (2, 3e-12)])
def test_jitter_free_rate_is_the_rate_at_the_instant(slot, shift):
    r = 60e-12
    quiet = stateye.StatEye(linear_edge_link(r, shift, jitter=False))
    assert quiet.sigma_t == 0.0
    thr = [EQUAL[0] + 0.05, 0.0, EQUAL[2] + 0.05]
    tau_c = D + 5 * r / 6 + shift
    for dt in np.arange(0.1, 1.2, 0.1) * 1e-12:              # wherever the edge lies against any grid
        assert quiet.bers(slot, tau_c - dt, thr)[0] == pytest.approx(1 / 8, rel=0.01)
        assert quiet.bers(slot, tau_c + dt, thr)[0] < 1e-15
