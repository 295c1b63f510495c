"""Known-answer cases of the model's symbol-level link (model/link.py): superposition, the levels check, the
sampling instants and which symbol each row sees, per-phase thresholds and offsets, and the seeded noise and
jitter (their sizes against the textbook Q function and the stated sigma)."""
import copy

import numpy as np
import pytest
from scipy.special import ndtr

from model import params as pm
from model import link, synthetic

UI = synthetic.UI


def rect_params(levels_v=(-0.125, -0.04, 0.045, 0.125), delay=150e-12, vn=1e-3):
    """One-UI rectangular pulses launched `delay` after their TX clock: no ISI at all; a DAC of 4 mV a code."""
    p = synthetic.params(dac_step_v=4e-3)
    dt = p["link"]["dt_s"]
    t = np.arange(p["link"]["pulses_v"].shape[1]) * dt
    h = ((t >= delay) & (t < delay + UI)).astype(float)
    lv = np.asarray(levels_v)
    p["link"]["levels_v"] = lv
    p["link"]["pulses_v"] = np.array([(lv[a] - lv[0]) * h for a in (1, 2, 3)])
    p["noise"]["vn_rms_v"] = vn
    return pm.validate(p)


def test_levels_are_reproduced_and_a_broken_set_fails():
    L = link.Link(synthetic.params())
    assert np.max(np.abs(L.run_levels() - L.levels_v)) < 0.2e-3
    assert np.allclose(L.pulse_scale, 1.0, atol=1e-3)
    # pulses 3 % short (7.5 mV at level 3): each is scaled back by 1/0.97 so that long runs settle at levels_v
    p = synthetic.params()
    p["link"]["pulses_v"] = p["link"]["pulses_v"] * 0.97
    L = link.Link(p)
    assert np.allclose(L.pulse_scale, 1 / 0.97, rtol=2e-3)
    assert np.max(np.abs(L.run_levels() - L.levels_v)) < 0.3e-3
    # one pulse 3 % long, the others right: only that one is scaled, and down
    p = synthetic.params()
    p["link"]["pulses_v"] = np.asarray(p["link"]["pulses_v"]) * np.array([[1.0], [1.03], [1.0]])
    s = link.Link(p).pulse_scale
    assert s[1] == pytest.approx(1 / 1.03, rel=2e-3) and abs(s[0] - 1) < 1e-3 and abs(s[2] - 1) < 1e-3
    # pulses half their size (a factor of 2): refused, not scaled
    p = synthetic.params()
    p["link"]["pulses_v"] = p["link"]["pulses_v"] * 0.5
    with pytest.raises(pm.ParamsError, match="levels_v"):
        link.Link(p)


def test_superposition_known_values():
    p = rect_params()
    L = link.Link(p)
    # symbols 0..3 = 3, 0, 2, 1: at 150 ps + n UI + UI/2 the line shows exactly each level
    t = 150e-12 + (np.arange(4) + 0.5) * UI
    assert np.allclose(L.waveform([3, 0, 2, 1], t), p["link"]["levels_v"][[3, 0, 2, 1]])
    # before the first symbol arrives the line holds level 0
    assert L.waveform([3], [10e-12])[0] == pytest.approx(p["link"]["levels_v"][0])


def test_rows_phases_and_symbols_noise_free():
    p = rect_params()
    L = link.Link(p)
    rng = np.random.default_rng(5)
    sent = rng.integers(0, 4, 200)
    codes = np.array([[11, 32, 53]] * 4)                 # -82, +2, +86 mV
    # a delay code that samples the middle of each rectangular UI
    best = min(range(64), key=lambda c: abs(((L.tau(c, 0) - 150e-12) % UI) - UI / 2))
    d, info = L.sample(sent, codes, best)
    assert d.shape == (info["symbol"].size, 3)
    assert np.array_equal(info["phase"], np.arange(d.shape[0]) % 4)
    assert np.all(np.diff(info["t_s"]) > 0)
    n = info["symbol"]
    assert np.array_equal(n, n[0] + np.arange(n.size)) and n[-1] == sent.size - 1
    ok = n >= 0
    assert np.array_equal(d[ok].sum(axis=1), sent[n[ok]])
    # the row's instant: path delay + aperture + p UI, plus whole periods
    t0 = p["clock"]["path_delay_s"][best] + p["slicer"]["aperture_s"] + p["clock"]["fwd_clock_phase_s"]
    assert ((info["t_s"][0] - t0) / (4 * UI)) == pytest.approx(round((info["t_s"][0] - t0) / (4 * UI)), abs=1e-9)


def test_delay_code_moves_the_instant_by_its_step():
    L = link.Link(synthetic.params())
    step = 1.6e-12
    assert L.tau(32, 0) - L.tau(31, 0) == pytest.approx(step, rel=1e-6)
    # half a UI off the peak the row hands over to the next symbol: the instant after that symbol's launch
    # drops by one UI (synthetic: code 31.5 is the peak, so the hand-over lies between codes 9 and 10)
    assert L.tau(10, 0) - L.tau(9, 0) == pytest.approx(step - UI, rel=1e-6)


def test_phase_thresholds_and_offsets_are_per_phase():
    p = rect_params()
    p["slicer"]["offset_v"] = np.zeros((4, 3))
    p["slicer"]["offset_v"][2][1] = 0.2                   # phase 2's mid slicer never says 1
    L = link.Link(p)
    sent = np.full(64, 3)
    codes = np.array([[11, 32, 53]] * 4)
    codes[1][2] = 63                                     # phase 1's high threshold at +126 mV: above level 3
    c = min(range(64), key=lambda k: abs(((L.tau(k, 0) - 150e-12) % UI) - UI / 2))
    d, info = L.sample(sent, codes, c)
    ok = info["symbol"] >= 0
    ph = info["phase"]
    assert np.all(d[ok & (ph == 1), 2] == 0) and np.all(d[ok & (ph == 0), 2] == 1)
    assert np.all(d[ok & (ph == 2), 1] == 0) and np.all(d[ok & (ph == 3), 1] == 1)


def test_noise_matches_the_q_function():
    # threshold 1 sigma above level 1 (rectangular pulses, no ISI): P(decide 1) = Q(1) = 0.1587
    vn = 2e-3
    p = rect_params(vn=vn)
    lv = p["link"]["levels_v"]
    code = 40
    thr = p["dac"]["thr_v"][0][1][code]
    p["slicer"]["offset_v"] = np.full((4, 3), 0.0)
    p["slicer"]["offset_v"][:, 1] = lv[1] + vn - thr      # the mid slicer's threshold sits at level 1 + 1 sigma
    p["clock"]["jitter_rms_s"] = 0.0
    p["noise"]["rj_rms_s"] = 0.0
    L = link.Link(p)
    sent = np.full(8000, 1)
    c = min(range(64), key=lambda k: abs(((L.tau(k, 0) - 150e-12) % UI) - UI / 2))
    d, info = L.sample(sent, np.full((4, 3), code), c, seed=11)
    frac = d[info["symbol"] >= 0, 1].mean()
    assert frac == pytest.approx(1 - ndtr(1.0), abs=0.012)   # 2 sigma = 1.2 mV would give 0.023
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
    sent = np.zeros(6000, dtype=int)
    codes = np.full((4, 3), 32)
    _, a = L.sample(sent, codes, 20, seed=3)
    _, b = L.sample(sent, codes, 20)
    n = min(a["t_s"].size, b["t_s"].size)
    s = np.std(a["t_s"][:n] - b["t_s"][:n])
    assert s == pytest.approx(np.sqrt(2 * 0.6 ** 2 + 0.3 ** 2) * 1e-12, rel=0.05)   # 0.90 ps, not 0.67 or 1.27


@pytest.mark.parametrize("levels,codes,delay", [([0, 4, 1], [[0, 0, 0]] * 4, 0), ([0, 1], [[0, 0, 64]] * 4, 0),
                                                ([0, 1], [[0, 0]] * 4, 0), ([0, 1], [[0, 0, 0]] * 4, 64),
                                                ([], [[0, 0, 0]] * 4, 0)])
def test_bad_inputs_fail(levels, codes, delay):
    L = link.Link(synthetic.params())
    with pytest.raises(ValueError):
        L.sample(levels, codes, delay)


def test_params_without_a_part_fail():
    p = copy.deepcopy(synthetic.params())
    del p["slicer"]
    with pytest.raises(pm.ParamsError):
        link.Link(p)


def test_shift_levels_moves_every_run_by_its_own_shift():
    from model import synthetic
    p = synthetic.params()
    dv = [0.004, -0.002, 0.001, 0.006]
    got = (link.Link(link.shift_levels(p, dv)).run_levels() - link.Link(p).run_levels()) * 1e3
    assert np.max(np.abs(got - 1e3 * np.asarray(dv))) < 0.01          # mV
    with pytest.raises(ValueError):
        link.shift_levels(p, [0.0, 0.0, float("nan"), 0.0])
    with pytest.raises(ValueError):
        link.shift_levels(p, [0.0, 0.5, 0.0, 0.0])                    # levels no longer rise
