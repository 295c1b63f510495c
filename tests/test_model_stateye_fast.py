"""The statistical eye's recursion (model/stateye.py) against plain implementations of its equations, and the
side-by-side forms of the chain (model/link.py) and of peak distortion (model/pda.py) against term-by-term ones.

- per_bin_pmfs: the recursion of the module docstring written bin by bin (each probability moved by g / bin_v
  bins, split linearly between the two bins around it, weight 1/4 a free symbol and 1 the sampled one, the grid's
  ends dropping what lands beyond them): the distributions agree within 1e-15 in every bin, and their mass and
  means are the known ones (each edge's mean over its free levels, which the linear split keeps): a swapped shift,
  a weight of 1 for 1/4 or a lost fraction of a bin moves a mean by tens of microvolts or the mass 4 times
  a free symbol;
- whole_grid_pmfs: the same recursion on the whole grid, each term a shifted slice (the order of the additions
  of model/stateye.py, which visits only the bins that can hold probability): equal to the last bit, so that
  every rate downstream is the same number; on small grids whose ends drop probability, step by step and fork by
  fork, the same;
- report.figures with the whole-grid recursion in place of the fast one: every figure equal;
- the rates kept within one StatEye object are those of a new object, the trimmed convolution is numpy's.
"""
import numpy as np
import pytest

from model import link, pda, report, stateye, synthetic
from test_model_eye import uneven_edges
from test_model_link import SHIFTS, edge_params

UI = synthetic.UI


def grid_and_steps(se, slot, tau):
    """The chain at tau with its flat edges taken out (model/stateye.py: spread below bin_v / 20, never the
    sampled symbol's edges): (G, main, flat, const, o, n) as the docstring's grid defines them."""
    G, main = se.link.chain(slot, tau)
    h = se.h
    spread = G.max(axis=(1, 2)) - G.min(axis=(1, 2))
    flat = [bool(spread[e] < h / 20) and e not in (main, main + 1) for e in range(G.shape[0])]
    const = float(sum(G[e].mean() for e in range(G.shape[0]) if flat[e]))
    G = G.copy()
    G[np.array(flat, dtype=bool)] = 0.0
    lo = float(np.sum(np.minimum(G.min(axis=(1, 2)), 0.0)))
    hi = float(np.sum(np.maximum(G.max(axis=(1, 2)), 0.0)))
    o = int(np.floor(lo / h)) - 1
    n = int(np.ceil(hi / h)) - o + 3
    return G, main, flat, const, o, n


def grid_step(P, g, weight, h):
    """One step on the whole grid, term by term on shifted slices (source level i, target j, the lower bin then
    the upper one), what lands beyond the ends dropped."""
    n = P.shape[1]
    new = np.zeros_like(P)
    q = g / h
    qi = np.floor(q).astype(int)
    fr = q - qi
    for i in range(P.shape[0]):
        src = P[i]
        for j in range(4):
            k = qi[i, j]
            for s, w in ((k, weight * (1 - fr[i, j])), (k + 1, weight * fr[i, j])):
                if s >= 0:
                    new[j, s:] += w * src[:n - s]
                else:
                    new[j, :n + s] += w * src[-s:]
    return new


def whole_grid_pmfs(se, slot, tau, step=grid_step):
    """level_pmfs on the whole grid (step: grid_step, or a wrong one to show that the checks see it)."""
    G, main, flat, const, o, n = grid_and_steps(se, slot, tau)
    P = np.zeros((4, n))
    P[:, -o] = 0.25
    for e in range(main + 1):
        if not flat[e]:
            P = step(P, G[e], 1.0 if e == main else 0.25, se.h)
    out = []
    for b in range(4):
        Q = np.zeros_like(P)
        Q[b] = P[b]
        for e in range(main + 1, G.shape[0]):
            if not flat[e]:
                Q = step(Q, G[e], 0.25, se.h)
        out.append(Q.sum(axis=0))
    return o * se.h + const, np.array(out)


def per_bin_pmfs(se, slot, tau):
    """level_pmfs bin by bin: every probability of level i at bin x goes, for each level j, to bin
    x + floor(g / h) with weight w (1 - f) and to the next with w f (f the fraction of a bin of g / h)."""
    G, main, flat, const, o, n = grid_and_steps(se, slot, tau)
    h = se.h

    def step(P, g, w):
        new = np.zeros_like(P)
        for i in range(4):
            for x in np.flatnonzero(P[i]):
                for j in range(4):
                    k = int(np.floor(g[i, j] / h))
                    f = g[i, j] / h - k
                    for y, part in ((x + k, 1 - f), (x + k + 1, f)):
                        if 0 <= y < n:
                            new[j, y] += w * part * P[i, x]
        return new

    P = np.zeros((4, n))
    P[:, -o] = 0.25
    for e in range(main + 1):
        if not flat[e]:
            P = step(P, G[e], 1.0 if e == main else 0.25)
    out = np.zeros((4, n))
    for b in range(4):
        Q = np.zeros_like(P)
        Q[b] = P[b]
        for e in range(main + 1, G.shape[0]):
            if not flat[e]:
                Q = step(Q, G[e], 0.25)
        out[b] = Q.sum(axis=0)
    return o * h + const, out


def known_means(se, slot, tau):
    """E[y - levels_v[b] | b] from the chain: each edge's mean over its free levels (chain symbol main + 1 is
    the sampled one, at level b; every other symbol equiprobable)."""
    G, main = se.link.chain(slot, tau)
    out = []
    for b in range(4):
        m = 0.0
        for e in range(G.shape[0]):
            m += G[e][:, b].mean() if e == main else (G[e][b].mean() if e == main + 1 else G[e].mean())
        out.append(m)
    return np.array(out)


def small_link(vn=1e-6, sigma_t=0.0):
    """Twelve uneven edges (tests/test_model_eye.py) settled within 2.8 UI: chains of 7 edges."""
    return link.Link(edge_params(edge_fn=uneven_edges(seed=3), slot_shift_s=SHIFTS, n_ui=2.8, vn=vn,
                                 sigma_t=sigma_t))


# ---- the distributions ---------------------------------------------------------------------------------------
@pytest.mark.parametrize("slot", [0, 2])
def test_the_recursion_is_the_bin_by_bin_one_and_keeps_mass_and_means(slot):
    L = small_link()
    se = stateye.StatEye(L)
    for tau in (L.t_main, L.t_main - 17e-12, L.t_main + 23.3e-12):
        x0, pmfs = se.level_pmfs(slot, tau)
        r0, ref = per_bin_pmfs(se, slot, tau)
        assert x0 == r0 and pmfs.shape == ref.shape
        assert np.max(np.abs(pmfs - ref)) < 1e-15
        x = x0 + se.h * np.arange(pmfs.shape[1])
        assert pmfs.sum(axis=1) == pytest.approx([1.0] * 4, abs=1e-12)
        # the linear split keeps each mean; a flat edge adds its own mean (exactly, as a constant)
        assert np.allclose(pmfs @ x, known_means(se, slot, tau), rtol=0, atol=1e-9)
        assert np.ptp(known_means(se, slot, tau)) > 5e-3                 # levels whose means differ


@pytest.mark.parametrize("slot,long_from", [(0, 400), (1, 400), (3, 400), (2, 16)])
def test_the_recursion_is_the_whole_grid_one_to_the_last_bit(monkeypatch, slot, long_from):
    monkeypatch.setattr(stateye, "_LONG", long_from)       # 16: most steps the slices' way
    p = synthetic.params(fall_delay_s=10e-12, slot_shift_s=SHIFTS)        # chains of 22 edges, a long tail
    se = stateye.StatEye(link.Link(p))
    L = se.link
    taus = list(L.t_main + np.array([-0.9, -0.31, 0.0, 0.27, 0.77]) * UI)
    got = se._level_pmfs_batch(slot, taus)                             # side by side
    for tau, (x0, pmfs) in zip(taus, got):
        r0, ref = whole_grid_pmfs(se, slot, tau)
        assert x0 == r0 and np.array_equal(pmfs, ref)
        one = se.level_pmfs(slot, tau)                                  # alone
        assert one[0] == x0 and np.array_equal(one[1], pmfs)


def test_a_wrong_step_is_seen():
    """The checks above tell a wrong step apart: a swapped shift, a weight of 1 for 1/4, a lost fraction."""
    L = small_link()
    se = stateye.StatEye(L)
    tau = L.t_main
    x0, good = se.level_pmfs(0, tau)
    x = x0 + se.h * np.arange(good.shape[1])
    want = known_means(se, 0, tau)
    assert np.allclose(good @ x, want, rtol=0, atol=1e-9)
    swapped = whole_grid_pmfs(se, 0, tau, lambda P, g, w, h: grid_step(P, -g, w, h))[1]
    heavy = whole_grid_pmfs(se, 0, tau, lambda P, g, w, h: grid_step(P, g, 1.0, h))[1]
    whole = whole_grid_pmfs(se, 0, tau, lambda P, g, w, h: grid_step(P, np.floor(g / h) * h, w, h))[1]
    for bad in (swapped, heavy, whole):
        assert np.max(np.abs(bad - good)) > 1e-4
    assert np.max(np.abs(swapped @ x - want)) > 5e-3                 # the means mirrored
    assert np.all(heavy.sum(axis=1) > 3.9)                           # 4 times the mass a free symbol
    assert np.max(np.abs(whole @ x - want)) > 50e-6                  # about half a bin a step, lost


# ---- the grid's ends: probability dropped step by step, as on the whole grid -----------------------------------
def random_step(rng, scale_bins, h):
    g = rng.uniform(-scale_bins, scale_bins, (4, 4)) * h
    q = g / h
    qi = np.floor(q).astype(np.intp)
    fr = q - qi
    return g, qi, np.stack([0.25 * (1 - fr), 0.25 * fr], axis=2)


@pytest.mark.parametrize("long_from", [400, 4])
def test_steps_at_the_grid_ends_drop_what_the_whole_grid_drops(monkeypatch, long_from):
    monkeypatch.setattr(stateye, "_LONG", long_from)       # 4: every run of 4 bins on takes the slices' way
    rng = np.random.default_rng(7)
    h, n = 1e-4, 40
    for trial in range(60):
        m = int(rng.integers(1, 12))
        first = rng.integers(-2, n - m + 3, 4).clip(0, n - 1)
        v = rng.random((4, m)) * (rng.random((4, m)) > 0.2)
        v[:, :] = np.where(np.arange(m)[None, :] < n - first[:, None], v, 0.0)     # nothing beyond the grid
        grid = stateye._on_grid(v, first, n)
        g, qi, c = random_step(rng, 9, h)
        want = grid_step(grid, g, 0.25, h)
        nv, nf = stateye._chain_step(v, first, n, qi, c)
        assert np.array_equal(stateye._on_grid(nv, nf, n), want)
        bv, bf = stateye._split_step(v[None], first[None], np.array([n]), qi[None], c[None])
        assert np.array_equal(stateye._on_grid(bv[0], bf[0], n), want)


def test_forks_at_the_grid_ends_are_those_of_the_whole_grid(monkeypatch):
    calls = []
    one_by_one = stateye._forks_one_by_one
    monkeypatch.setattr(stateye, "_forks_one_by_one", lambda *a: calls.append(len(a)) or one_by_one(*a))
    rng = np.random.default_rng(11)
    h = 1e-4
    # far from the ends (side by side throughout), at an end from the first edge on, and reaching an end later
    for n, first_from in ((400, 150), (60, 0), (60, 10)):
        for trial in range(10):
            m = 20
            first = rng.integers(first_from, first_from + 4, 4)
            v = rng.random((4, m))
            steps = [random_step(rng, 6, h) for _ in range(3)]
            qi = np.array([s[1] for s in steps])
            c = np.array([s[2] for s in steps])
            P = stateye._on_grid(v, first, n)
            want = []
            for b in range(4):
                Q = np.zeros_like(P)
                Q[b] = P[b]
                for g, _, _ in steps:
                    Q = grid_step(Q, g, 0.25, h)
                want.append(Q.sum(axis=0))
            assert np.array_equal(stateye._forks(v, first, n, qi, c), np.array(want))
            # no later edge: each fork is P[b]
            assert np.array_equal(stateye._forks(v, first, n, qi[:0], c[:0]), P)
    assert calls.count(5) >= 5 and calls.count(6) >= 5      # both ways of handing on were taken


# ---- everything downstream ---------------------------------------------------------------------------------------
class WholeGridEye(stateye.StatEye):
    """The statistical eye with the recursion on the whole grid."""

    def _level_pmfs_batch(self, slot, taus):
        return [whole_grid_pmfs(self, slot, t) for t in taus]


def test_figures_are_those_of_the_whole_grid_recursion():
    p = synthetic.params(fall_delay_s=3e-12, slot_shift_s=np.asarray(SHIFTS) / 4, n_ui=7, dac_step_v=3.31e-3)
    L = link.Link(p)
    code = min(range(64), key=lambda c: abs(L.tau(c, 0) - L.t_main))
    dac = [[44, 64, 86]] * 4                          # each sub-eye's best threshold at the main cursor (3.31 mV a code)
    fast = report.figures(p, dac, code, stat=stateye.StatEye(L, n_thr=21, span_ui=0.6))
    slow = report.figures(p, dac, code, stat=WholeGridEye(L, n_thr=21, span_ui=0.6))
    assert fast.keys() == slow.keys()
    assert {k: v for k, v in fast.items() if v != slow[k]} == {}
    # an open eye (0.16 UI, 13.9 mV at 1e-12 in this change's run), so that the figures are worth comparing
    assert 0.1 < fast["subeye_width_ui"] < 0.9 and fast["subeye_height_1e12_worst_mv"] > 5


def test_kept_rates_are_those_of_a_new_object():
    L = small_link(vn=1e-3, sigma_t=0.8e-12)
    se = stateye.StatEye(L, n_thr=21)
    code = min(range(64), key=lambda c: abs(L.tau(c, 1) - L.t_main))
    slot, tau = L.slot(code, 1), L.tau(code, 1)
    thr3 = [-0.1, 0.003, 0.1]
    se.slicer_widths(slot, tau, thr3)                                  # the map, with these thresholds
    kept = len(se._raw)
    assert kept > 50
    b_kept, h_kept = se.bers(slot, tau, thr3), se.heights(slot, tau)
    assert len(se._raw) == kept                                        # nothing computed again
    fresh = stateye.StatEye(L, n_thr=21)
    assert b_kept == fresh.bers(slot, tau, thr3) and h_kept == fresh.heights(slot, tau)
    assert se.bers(slot, tau, [-0.1, 0.004, 0.1]) == fresh.bers(slot, tau, [-0.1, 0.004, 0.1])   # a new one
    assert max(b_kept) > 1e-30


def test_trimmed_convolution_is_numpys():
    rng = np.random.default_rng(5)
    for trial in range(200):
        n = int(rng.integers(1, 900))
        pmf = np.zeros(n)
        a = int(rng.integers(0, n))
        b = int(rng.integers(a, n)) + 1
        pmf[a:b] = rng.random(b - a) * (rng.random(b - a) > 0.3)
        k = rng.random(int(rng.integers(1, 200)))
        assert np.array_equal(stateye._convolve(pmf, k), np.convolve(pmf, k))
    assert np.array_equal(stateye._convolve(np.zeros(50), k[:7]), np.zeros(56))


# ---- the chain and peak distortion ---------------------------------------------------------------------------------
def chain_edge_by_edge(L, slot, tau):
    """Link.chain as one lookup an edge."""
    ii, jj = np.meshgrid(np.arange(4), np.arange(4), indexing="ij")
    terms = [L._lookup(L.resid, ii, jj, slot - k, np.full((4, 4), tau + k * L.ui)) for k in range(L.span_ui, -1, -1)]
    q = 1
    while tau - q * L.ui > -L.ui:
        terms.append(L._lookup(L.resid, ii, jj, slot + q, np.full((4, 4), tau - q * L.ui)) + L.steps)
        q += 1
    return np.array(terms), L.span_ui


@pytest.mark.parametrize("slot", [0, 3])
def test_chain_and_worst_case_are_those_of_one_edge_at_a_time(slot):
    L = link.Link(synthetic.params(fall_delay_s=10e-12, slot_shift_s=SHIFTS))
    for tau in (L.t_main, L.t_main - 0.8 * UI, 0.2 * UI, -0.3 * UI, 1e-13):
        G, main = L.chain(slot, tau)
        G1, main1 = chain_edge_by_edge(L, slot, tau)
        assert main == main1 and np.array_equal(G, G1)
        lo, hi = pda.all_chain_extremes(G, main)
        assert [float(x) for x in lo] == [pda.chain_extremes(G, main, a, np.min) for a in range(4)]
        assert [float(x) for x in hi] == [pda.chain_extremes(G, main, a, np.max) for a in range(4)]
        assert np.all(hi - lo > 1e-3)
