"""Known-answer cases of the model's symbol-level link (model/link.py) built from edge responses: the waveform
against the step responses summed by hand, long runs on the held levels, the chain of edge terms, the checks
that refuse a broken set, the sampling instants and which symbol and slot each row sees, per-phase thresholds
and offsets, and the seeded noise and jitter (their sizes against the textbook Q function and the stated sigma).

edge_params() is the other model tests' builder too: synthetic.params() with its link's edges replaced by
s_ij(t) = (L_j - L_i) ramp(t - D - d_ij) (d_ij = fall_delay_s on falling transitions), or by any edge function.
With the ramp's corners on the 1 ps grid of the table, the model's linear interpolation is exact."""
import copy

import numpy as np
import pytest
from scipy.special import ndtr

from model import params as pm
from model import link, synthetic

UI = synthetic.UI
D = 150e-12                                   # launch to the start of every edge
EQUAL = (-0.15, -0.05, 0.05, 0.15)            # four levels 100 mV apart
MV = 1e-3


def ramp(t, start, rise):
    """0 before `start`, 1 after start + rise, linear between (rise 0: a step at `start`)."""
    t = np.asarray(t, dtype=float)
    if rise == 0:
        return (t >= start).astype(float)
    return np.clip((t - start) / rise, 0.0, 1.0)


def ramp_edges(levels_v, rise, fall_delay_s=0.0, d=D):
    """The edge function (i, j, t) -> s_ij(t) of linear ramps from `d` (plus fall_delay_s where j < i)."""
    lv = np.asarray(levels_v, dtype=float)
    return lambda i, j, t: (lv[j] - lv[i]) * ramp(t, d + (fall_delay_s if j < i else 0.0), rise)


def edge_params(levels_v=EQUAL, rise=30e-12, fall_delay_s=0.0, edge_fn=None, slot_shift_s=None, n_ui=4,
                vn=1e-6, sigma_t=0.0, dac_step_v=4e-3, start=D):
    """synthetic.params() with hand-made edges: edge_fn(i, j, t) (default: ramps of `rise` from `start`)
    tabulated on n_ui UI at 1 ps; input noise vn (V) and a jitter of sigma_t in all (s, on two random-jitter
    paths)."""
    lv = np.asarray(levels_v, dtype=float)
    fn = edge_fn or ramp_edges(lv, rise, fall_delay_s, start)
    p = synthetic.params(n_ui=n_ui, dac_step_v=dac_step_v)
    t = np.arange(p["link"]["edges_v"].shape[2]) * p["link"]["dt_s"]
    e = np.array([[fn(i, j, t) if i != j else np.zeros(t.size) for j in range(4)] for i in range(4)])
    p["link"].update(levels_v=lv, edges_v=e,
                     slot_shift_s=np.zeros((4, 2)) if slot_shift_s is None else np.asarray(slot_shift_s, float))
    p["noise"].update(vn_rms_v=vn, rj_rms_s=sigma_t / np.sqrt(2), rj_paths=2)
    p["clock"]["jitter_rms_s"] = 0.0
    return pm.validate(p)


def mid_code(L):
    """The delay code whose ck0 instant lies nearest the middle of a symbol (edges that are steps at D)."""
    return min(range(64), key=lambda c: abs(((L.tau(c, 0) - D) % UI) - UI / 2))


SHIFTS = [[0.0, 0.0], [2e-12, -3e-12], [-1.5e-12, 4e-12], [5e-12, 1e-12]]


# ---- the waveform ---------------------------------------------------------------------------------------------
def test_waveform_is_the_sum_of_the_step_responses():
    # rising and falling edges 10 ps apart, every slot moved by its own rising and falling shift
    p = synthetic.params(fall_delay_s=10e-12, slot_shift_s=SHIFTS)
    L = link.Link(p)
    lv = np.asarray(p["link"]["levels_v"])
    a = np.random.default_rng(7).integers(0, 4, 60)
    t = np.arange(0.0, 80 * UI, 0.37e-12)
    want = np.full(t.size, lv[0])                          # level 0 held before symbol 0
    prev = 0
    for n, cur in enumerate(a):
        if cur != prev:
            fall = int(cur < prev)
            d = 10e-12 * fall + SHIFTS[n % 4][fall]
            want += (lv[cur] - lv[prev]) * synthetic.unit_step(t - n * UI - d)
        prev = cur
    got = L.waveform(a, t)
    assert np.max(np.abs(got - want)) < 0.03 * MV          # the table's linear interpolation on its 1 ps grid
    # the same set without the falling delay is a different waveform (the test sees a swapped or lost delay)
    q = synthetic.params(slot_shift_s=SHIFTS)
    assert np.max(np.abs(link.Link(q).waveform(a, t) - want)) > 5 * MV


@pytest.mark.parametrize("level", [0, 1, 2, 3])
def test_a_long_run_sits_exactly_on_its_level(level):
    p = synthetic.params(fall_delay_s=10e-12, slot_shift_s=SHIFTS)
    L = link.Link(p)
    lv = np.asarray(p["link"]["levels_v"])
    seq = np.r_[np.random.default_rng(level).integers(0, 4, 20), np.full(40, level)]
    t = (60 + np.arange(20) / 3) * UI                     # long after the run began, and after the sequence
    assert np.max(np.abs(L.waveform(seq, t) - lv[level])) < 1e-12
    assert L.waveform([level], [30 * UI])[0] == pytest.approx(lv[level], abs=1e-12)


@pytest.mark.parametrize("slot", [0, 1, 2, 3])
def test_the_chain_summed_along_a_sequence_is_the_waveform(slot):
    p = synthetic.params(fall_delay_s=10e-12, slot_shift_s=SHIFTS)
    L = link.Link(p)
    lv = np.asarray(p["link"]["levels_v"])
    a = np.random.default_rng(3 + slot).integers(0, 4, 80)

    def level(n):
        return 0 if n < 0 else int(a[min(n, a.size - 1)])

    for tau in (L.t_main, L.t_main - 25e-12, L.t_main + 30e-12):
        G, main = L.chain(slot, tau)
        for n0 in range(slot, a.size, 4):                  # every symbol of that slot, the first ones too
            c = [level(n0 - main - 1 + k) for k in range(G.shape[0] + 1)]
            assert c[main + 1] == a[n0]
            y = lv[c[main + 1]] + sum(G[e][c[e]][c[e + 1]] for e in range(G.shape[0]))
            assert y == pytest.approx(L.waveform(a, [n0 * UI + tau])[0], abs=1e-9)


# ---- a broken set is refused ------------------------------------------------------------------------------------
def test_edges_that_do_not_settle_on_their_steps_are_refused():
    p = synthetic.params()
    e = np.array(p["link"]["edges_v"])
    e[1][2] *= 0.99                                       # ends 0.85 mV short of its 85 mV step: accepted
    p["link"]["edges_v"] = e
    assert link.Link(p).settle_residual_v[1][2] == pytest.approx(0.85 * MV, abs=0.001 * MV)
    e[1][2] *= 0.98 / 0.99                                # 1.7 mV short: refused, and it names the edge
    with pytest.raises(pm.ParamsError, match="1 -> 2"):
        link.Link(p)
    q = synthetic.params()
    q["link"]["edges_v"] = np.array(q["link"]["edges_v"])[:, :, :300]     # cut 4 mV before the tail settles
    with pytest.raises(pm.ParamsError, match="from its step"):
        link.Link(q)


def test_levels_that_do_not_rise_and_a_nonzero_self_edge_are_refused():
    p = synthetic.params()
    p["link"]["levels_v"] = [-0.125, 0.045, -0.04, 0.125]
    with pytest.raises(pm.ParamsError, match="do not rise"):
        link.Link(p)
    p = synthetic.params()
    p["link"]["edges_v"][2][2][100] = 0.1 * MV
    with pytest.raises(pm.ParamsError, match="must be zero"):
        link.Link(p)


@pytest.mark.parametrize("key,bad", [("edges_v", np.zeros((4, 3, 50))), ("slot_shift_s", np.zeros((4, 3))),
                                     ("levels_v", [0.0, 0.1, 0.2]), ("edges_v", np.full((4, 4, 50), np.nan))])
def test_edge_tables_of_the_wrong_shape_or_value_are_refused(key, bad):
    p = synthetic.params()
    p["link"][key] = bad
    with pytest.raises(pm.ParamsError, match=key):
        link.Link(p)


@pytest.mark.parametrize("part,key", [("slicer", None), ("link", "slot_shift_s"), ("link", "edges_v"),
                                      ("clock", "phase_error_s")])
def test_params_without_a_part_fail(part, key):
    p = copy.deepcopy(synthetic.params())
    if key is None:
        del p[part]
    else:
        del p[part][key]
    with pytest.raises(pm.ParamsError):
        link.Link(p)


# ---- sampling: rows, phases, symbols, slots ---------------------------------------------------------------------
def test_rows_phases_and_symbols_noise_free():
    # edges that are steps at D: no ISI, so a row's decisions are its symbol's level wherever it samples the UI
    p = edge_params(levels_v=(-0.125, -0.04, 0.045, 0.125), rise=0.0, vn=1e-3)
    L = link.Link(p)
    sent = np.random.default_rng(5).integers(0, 4, 200)
    codes = np.array([[43, 64, 85]] * 4)                 # -82, +2, +86 mV
    best = mid_code(L)
    d, info = L.sample(sent, codes, best)
    assert d.shape == (info["symbol"].size, 3)
    assert np.array_equal(info["phase"], np.arange(d.shape[0]) % 4)
    assert np.all(np.diff(info["t_s"]) > 0)
    n = info["symbol"]
    assert np.array_equal(n, n[0] + np.arange(n.size)) and n[-1] == sent.size - 1
    ok = n >= 0
    assert np.array_equal(d[ok].sum(axis=1), sent[n[ok]])
    assert np.array_equal(d[ok], (sent[n[ok]][:, None] > np.arange(3)[None, :]).astype(int))
    # the row's instant: path delay + aperture + forwarded-clock phase + p UI, plus whole periods
    t0 = p["clock"]["path_delay_s"][best] + p["slicer"]["aperture_s"] + p["clock"]["fwd_clock_phase_s"]
    k = (info["t_s"][0] - t0) / (4 * UI)
    assert k == pytest.approx(round(k), abs=1e-9)
    assert np.max(np.abs(np.diff(info["t_s"]) - UI)) < 1e-18


def test_delay_code_moves_the_instant_by_its_step():
    L = link.Link(synthetic.params())
    step = 1.6e-12
    assert L.tau(32, 0) - L.tau(31, 0) == pytest.approx(step, abs=1e-16)
    # half a UI off the peak the row hands over to the next symbol: the instant after that symbol's launch
    # drops by one UI and its slot is the next one (synthetic: code 31.5 is the peak, so the hand-over lies
    # between codes 9 and 10)
    assert L.tau(10, 0) - L.tau(9, 0) == pytest.approx(step - UI, abs=1e-16)
    assert [L.slot(9, q) for q in range(4)] == [0, 1, 2, 3]
    assert [L.slot(10, q) for q in range(4)] == [1, 2, 3, 0]


def test_slot_and_tau_of_each_phase_known():
    # ck0 placed 0.1 UI after the main cursor of symbol -2 (the instant reduced to the first period after 0):
    # phase p samples symbol p - 2, so slot (p + 2) mod 4, 0.1 UI after the main cursor; phase 3 2 ps later still
    p = edge_params(rise=0.0)
    L0 = link.Link(p)
    t_ck0 = L0.t_main - 2 * UI + 0.1 * UI
    assert 0 < t_ck0 < 4 * UI
    p["clock"]["path_delay_s"][40] = t_ck0 - p["slicer"]["aperture_s"] - p["clock"]["fwd_clock_phase_s"] + 8 * UI
    p["clock"]["phase_error_s"] = [0.0, 0.0, 0.0, 2e-12]
    L = link.Link(p)
    assert L.ck0_instant(40) == pytest.approx(t_ck0, abs=1e-16)
    assert [L.slot(40, q) for q in range(4)] == [2, 3, 0, 1]
    want = [L.t_main + 0.1 * UI] * 3 + [L.t_main + 0.1 * UI + 2e-12]
    assert [L.tau(40, q) for q in range(4)] == pytest.approx(want, abs=1e-16)


def test_thresholds_are_the_dac_at_its_codes_plus_each_offset():
    p = edge_params()                                     # DAC of 4 mV a code: thr = 4 mV (code - 63.5)
    off = np.arange(12).reshape(4, 3) * 1e-3
    p["slicer"]["offset_v"] = off
    L = link.Link(p)
    codes = np.array([[11, 64, 100], [10, 30, 50], [0, 63, 127], [20, 40, 60]])
    assert np.allclose(L.thresholds(codes), 4e-3 * (codes - 63.5) + off, rtol=0, atol=1e-12)
    with pytest.raises(ValueError):
        L.thresholds(codes[:3])
    with pytest.raises(ValueError):
        L.thresholds(codes + 1)                            # 128 is not a code (7 bits)
    with pytest.raises(ValueError):
        L.thresholds(codes - 1)                            # nor is -1


def test_phase_thresholds_and_offsets_are_per_phase():
    p = edge_params(levels_v=(-0.125, -0.04, 0.045, 0.125), rise=0.0)
    p["slicer"]["offset_v"] = np.zeros((4, 3))
    p["slicer"]["offset_v"][2][1] = 0.2                   # phase 2's mid slicer never says 1
    L = link.Link(p)
    sent = np.full(64, 3)
    codes = np.array([[43, 64, 85]] * 4)
    codes[1][2] = 95                                     # phase 1's high threshold at +126 mV: above level 3
    d, info = L.sample(sent, codes, mid_code(L))
    ok = info["symbol"] >= 0
    ph = info["phase"]
    assert np.all(d[ok & (ph == 1), 2] == 0) and np.all(d[ok & (ph == 0), 2] == 1)
    assert np.all(d[ok & (ph == 2), 1] == 0) and np.all(d[ok & (ph == 3), 1] == 1)


def test_noise_matches_the_q_function():
    # threshold 1 sigma above level 1 (steps, no ISI): P(decide 1) = Q(1) = 0.1587
    vn = 2e-3
    p = edge_params(levels_v=(-0.125, -0.04, 0.045, 0.125), rise=0.0, vn=vn)
    lv = p["link"]["levels_v"]
    code = 40
    thr = p["dac"]["thr_v"][0][1][code]
    p["slicer"]["offset_v"] = np.full((4, 3), 0.0)
    p["slicer"]["offset_v"][:, 1] = lv[1] + vn - thr      # the mid slicer's threshold sits at level 1 + 1 sigma
    L = link.Link(p)
    assert L.sigma_t == 0.0
    sent = np.full(8000, 1)
    c = mid_code(L)
    d, info = L.sample(sent, np.full((4, 3), code), c, seed=11)
    frac = d[info["symbol"] >= 0, 1].mean()
    assert frac == pytest.approx(1 - ndtr(1.0), abs=0.012)   # 2 sigma = 4 mV would give 0.023
    assert np.std(info["v"] - L.waveform(sent, info["t_s"])) == pytest.approx(vn, abs=0.05 * vn)
    d2, _ = L.sample(sent, np.full((4, 3), code), c, seed=11)
    assert np.array_equal(d, d2)                             # a seed repeats
    d0, _ = L.sample(sent, np.full((4, 3), code), c)
    assert d0[:, 1].sum() == 0                               # no seed: no noise


def test_jitter_sigma_is_the_stated_sum():
    p = synthetic.params()
    p["noise"]["rj_rms_s"] = 0.6e-12
    p["noise"]["rj_paths"] = 2
    p["clock"]["jitter_rms_s"] = 0.3e-12
    L = link.Link(p)
    assert L.sigma_t == pytest.approx(0.9e-12, abs=1e-18)
    sent = np.zeros(6000, dtype=int)
    codes = np.full((4, 3), 32)
    _, a = L.sample(sent, codes, 20, seed=3)
    _, b = L.sample(sent, codes, 20)
    n = min(a["t_s"].size, b["t_s"].size)
    s = np.std(a["t_s"][:n] - b["t_s"][:n])
    assert s == pytest.approx(0.9e-12, abs=0.045e-12)       # 0.90 ps, not 0.67 or 1.27
    assert a["sigma_t_s"] == pytest.approx(0.9e-12, abs=1e-18) and b["sigma_t_s"] == 0.0


@pytest.mark.parametrize("levels,codes,delay", [([0, 4, 1], [[0, 0, 0]] * 4, 0), ([0, 1], [[0, 0, 128]] * 4, 0),
                                                ([0, 1], [[0, 0]] * 4, 0), ([0, 1], [[0, 0, 0]] * 4, 64),
                                                ([], [[0, 0, 0]] * 4, 0), ([0, 1.5], [[0, 0, 0]] * 4, 0),
                                                ([0, 1], [[0, 0, 0]] * 4, 2.5)])
def test_bad_inputs_fail(levels, codes, delay):
    L = link.Link(synthetic.params())
    with pytest.raises(ValueError):
        L.sample(levels, codes, delay)


# ---- shift_levels ---------------------------------------------------------------------------------------------
def test_shift_levels_moves_every_run_by_its_own_shift():
    p = synthetic.params(fall_delay_s=10e-12, slot_shift_s=SHIFTS)
    before = copy.deepcopy(p["link"]["levels_v"])
    dv = np.array([0.004, -0.002, 0.001, 0.006])
    q = link.shift_levels(p, dv)
    assert np.array_equal(p["link"]["levels_v"], before)            # the input is left as it was
    L0, L1 = link.Link(p), link.Link(q)
    for a in range(4):
        seq = np.r_[[3 - a, a ^ 1], np.full(40, a)]
        got = L1.waveform(seq, [45 * UI])[0] - L0.waveform(seq, [45 * UI])[0]
        assert got == pytest.approx(dv[a], abs=1e-12)
    # each edge is scaled onto its new step: edge 0 -> 3 by (250 + 6 - 4) / 250 mV
    assert np.allclose(L1.edges[0][3], L0.edges[0][3] * (0.250 + 0.002) / 0.250, rtol=0, atol=1e-12)
    with pytest.raises(ValueError):
        link.shift_levels(p, [0.0, 0.0, float("nan"), 0.0])
    with pytest.raises(ValueError):
        link.shift_levels(p, [0.0, 0.5, 0.0, 0.0])                    # levels no longer rise
    with pytest.raises(ValueError):
        link.shift_levels(p, [0.0, 0.0, 0.0])


def test_rows_before_from_row_are_skipped_and_the_rest_unchanged():
    L = link.Link(synthetic.params())
    lv = np.random.default_rng(2).integers(0, 4, 200)
    a, ia = L.sample(lv, np.full((4, 3), 31), 20, seed=5)
    b, ib = L.sample(lv, np.full((4, 3), 31), 20, seed=5, from_row=50)
    assert np.array_equal(a[50:], b[50:]) and np.array_equal(ia["t_s"], ib["t_s"])
    assert b[:50].sum() == 0 and np.all(np.isnan(ib["v"][:50])) and np.all(np.isfinite(ib["v"][50:]))


# ---- the slicers' offset trim in the model (model/link.py trim_shift, sample_cal, fold_trim) ----------------------
def _trim_params(step=2e-3, cal=0.0, offsets=None):
    from model import synthetic
    return synthetic.params(offsets=offsets, trim_step_v=step, cal_input_v=cal)


def test_trim_shift_known_answer_and_sign():
    from model.link import Link
    link = Link(_trim_params(step=2e-3))
    codes = np.full((4, 3), 31)
    codes[1, 2] = 40
    sh = link.trim_shift(codes)
    # zero trim at code 32: code 31 is a step below it, code 40 eight steps above (raising the code raises the
    # threshold)
    assert sh[0, 0] == pytest.approx(-2e-3, abs=1e-9)
    assert sh[1, 2] == pytest.approx(16e-3, abs=1e-9)
    assert np.all(link.trim_shift(None) == 0.0)


@pytest.mark.parametrize("bad", [np.full((4, 3), 64), np.full((4, 3), -1), np.full((3, 3), 32),
                                 np.full((4, 3), 31.5)])
def test_trim_shift_rejects_garbled_codes(bad):
    from model.link import Link
    with pytest.raises(ValueError):
        Link(_trim_params()).trim_shift(bad)


def test_trim_codes_without_a_trim_part_fail():
    from model import synthetic
    from model.link import Link
    from model.params import ParamsError
    with pytest.raises(ParamsError):
        Link(synthetic.params()).trim_shift(np.full((4, 3), 32))


def test_sample_cal_decides_the_cal_input_against_each_threshold():
    from model.link import Link
    off = np.zeros((4, 3))
    off[2, 1] = 10e-3                                  # this slicer's threshold 10 mV up
    p = _trim_params(step=2e-3, cal=5e-3, offsets=off)
    link = Link(p)
    thr = np.asarray(p["dac"]["thr_v"])
    dac = np.full((4, 3), 64)
    base = thr[0, 0, 64]                               # +half a DAC step (about 1.7 mV)
    codes = np.full((4, 3), 33)                        # +2 mV of trim each
    dec = link.sample_cal(dac, codes, 8)               # noise-free: 5 mV against base + 2 mV, and + 10 mV at (2, 1)
    assert dec.shape == (8, 3)
    assert base + 2e-3 < 5e-3 < base + 12e-3
    assert np.all(dec[np.arange(8) % 4 != 2] == 1)
    assert np.all(dec[np.arange(8) % 4 == 2][:, [0, 2]] == 1)
    assert np.all(dec[np.arange(8) % 4 == 2][:, 1] == 0)
    # the trim moves it back: 10 mV / 2 mV = 5 codes lower puts (2, 1) at base + 2 mV + 10 mV - 10 mV
    codes[2, 1] = 28
    assert np.all(link.sample_cal(dac, codes, 8)[:, 1] == 1)
    with pytest.raises(ValueError):
        link.sample_cal(dac, codes, -1)


def test_fold_trim_moves_the_offsets_by_the_trim():
    from model.link import Link, fold_trim
    p = _trim_params(step=2.5e-3)
    codes = np.full((4, 3), 30)
    q = fold_trim(p, codes)
    assert "trim_step_v" not in q["slicer"] and "trim_step_v" in p["slicer"]
    assert np.allclose(q["slicer"]["offset_v"], -2 * 2.5e-3, atol=1e-12)
    lv = np.array([0, 1, 2, 3, 2, 1, 0, 3] * 4)
    a, _ = Link(p).sample(lv, np.full((4, 3), 64), 30, trim_codes=codes)
    b, _ = Link(q).sample(lv, np.full((4, 3), 64), 30)
    assert np.array_equal(a, b)
