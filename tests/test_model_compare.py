"""model/report.py compare_lane against a lane eye made from the model itself: the model's waveform tabulated on
a 0.1 ps grid in the lane's time (symbol 0 launched at TX_LAUNCH0) and measured by the lane's own code
(lane/analyse.py ctle_eye) at the model's sampling instants. Its errors are then 0; a lane with twice the heights
or widths gives the known errors; sub-eyes are compared by name, never the model's worst with the lane's worst;
a missing or garbled figure fails."""
import copy

import numpy as np
import pytest

from lane import analyse
from measure import prbs
from model import link, report, synthetic
from test_model_link import SHIFTS

UI = synthetic.UI
N = 184                                   # symbols sent; the lane compares 47 .. 183
CODES = np.array([[11, 32, 53]] * 4)
DELAY = 31
NAMES = ("low", "mid", "high")


def lane_from_model(p, shift_s=0.0):
    """The lane's figures with its eye measured on the model's waveform at the model's own instants + shift_s."""
    L = link.Link(p)
    levels = prbs.prbs7_symbols(N, seed=0x7F)[2]
    t, ph = L.instants(DELAY, N + 8)
    n = L.centred_symbol(t)
    keep = (n >= analyse.RUN_IN) & (n < N)
    t, ph, n = t[keep] + shift_s, ph[keep], n[keep]
    grid = np.arange(0.0, (N + 6) * UI, 0.1e-12)
    y = L.waveform(levels, grid)
    t0 = analyse.TX_LAUNCH0
    w = {"time": grid + t0, "v(ctle_p)": y / 2, "v(ctle_n)": -y / 2}
    eye = analyse.ctle_eye(w, 0.7, t + t0, levels[n], ph, L.thresholds(CODES))
    eye["symbols"] = n
    eye["t_launch0_s"] = t0
    fig = {"symbols_sent": N, "eye": eye}
    for j, name in enumerate(NAMES):
        fig[f"subeye_{name}_mv"] = 1e3 * eye["heights"][j]
        fig[f"subeye_{name}_left_ps"] = 1e12 * eye["left"][j]
        fig[f"subeye_{name}_right_ps"] = 1e12 * eye["right"][j]
    add_phase_margins(fig, analyse.eye_samples(w, t + t0), levels[n], ph)
    return fig


def add_phase_margins(fig, X, labels, ph):
    """The lane's phase-by-phase sub-eye margins (lane/analyse.py phase_margins), as evaluate_segments prints them."""
    for q in range(4):
        sel = ph == q
        left, right = analyse.phase_margins(X[:, sel], labels[sel])
        for j, name in enumerate(NAMES):
            fig[f"subeye_{name}_p{q}_left_ps"] = 1e12 * left[j]
            fig[f"subeye_{name}_p{q}_right_ps"] = 1e12 * right[j]


@pytest.fixture(scope="module")
def case():
    p = synthetic.params(fall_delay_s=10e-12, slot_shift_s=SHIFTS)
    return p, lane_from_model(p)


def test_the_model_against_itself_agrees(case):
    p, lane = case
    c = report.compare_lane(p, CODES, DELAY, lane)
    assert c["height_model_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert c["width_model_error_pct"] == pytest.approx(0.0, abs=0.01)
    for j, name in enumerate(NAMES):
        assert c[f"model_subeye_{name}_mv"] == pytest.approx(lane[f"subeye_{name}_mv"], abs=0.01)
        assert c[f"model_subeye_{name}_left_ps"] == pytest.approx(lane[f"subeye_{name}_left_ps"], abs=0.01)
        assert c[f"model_subeye_{name}_right_ps"] == pytest.approx(lane[f"subeye_{name}_right_ps"], abs=0.01)
        assert c[f"model_subeye_{name}_mv"] > 5.0 and c[f"model_subeye_{name}_width_ui"] > 0.1
        for q in range(4):
            assert c[f"model_subeye_{name}_p{q}_mv"] == pytest.approx(c[f"lane_subeye_{name}_p{q}_mv"], abs=0.01)
    for q in range(4):
        assert c[f"model_instant_offset_p{q}_ps"] == pytest.approx(0.0, abs=1e-6)


def test_lane_instants_3_ps_late_are_seen():
    p = synthetic.params(fall_delay_s=10e-12, slot_shift_s=SHIFTS)
    c = report.compare_lane(p, CODES, DELAY, lane_from_model(p, shift_s=3e-12))
    for q in range(4):
        assert c[f"model_instant_offset_p{q}_ps"] == pytest.approx(-3.0, abs=1e-6)
    assert c["height_model_error_pct"] == pytest.approx(0.0, abs=0.05)   # the same instants compared


def test_twice_the_lane_gives_the_known_errors(case):
    p, lane = case
    big = copy.deepcopy(lane)
    for name in NAMES:
        big[f"subeye_{name}_mv"] *= 2
        big[f"subeye_{name}_left_ps"] *= 2
        big[f"subeye_{name}_right_ps"] *= 2
    c = report.compare_lane(p, CODES, DELAY, big)
    assert c["height_model_error_pct"] == pytest.approx(50.0, abs=0.05)      # |m - 2m| / 2m
    assert c["width_model_error_pct"] == pytest.approx(50.0, abs=0.05)
    small = copy.deepcopy(lane)
    for name in NAMES:
        small[f"subeye_{name}_left_ps"] /= 2
        small[f"subeye_{name}_right_ps"] /= 2
    assert report.compare_lane(p, CODES, DELAY, small)["width_model_error_pct"] == pytest.approx(100.0, abs=0.1)


def test_sub_eyes_are_compared_by_name_not_worst_with_worst(case):
    p, lane = case
    c0 = report.compare_lane(p, CODES, DELAY, lane)
    m = np.array([c0[f"model_subeye_{n}_mv"] for n in NAMES])
    k = int(np.argmin(m))                                   # the model's worst sub-eye
    other = copy.deepcopy(lane)
    other[f"subeye_{NAMES[k]}_mv"] = 2 * m[k]              # the lane's worst is now another sub-eye
    assert int(np.argmin([other[f"subeye_{n}_mv"] for n in NAMES])) != k
    c = report.compare_lane(p, CODES, DELAY, other)
    for j, name in enumerate(NAMES):
        assert c[f"height_error_{name}_pct"] == pytest.approx(50.0 if j == k else 0.0, abs=0.05)
    assert c["height_model_error_pct"] == pytest.approx(50.0, abs=0.05) and c["height_model_error_worst"] == k


@pytest.mark.parametrize("where,key", [(None, "eye"), (None, "symbols_sent"), (None, "subeye_mid_mv"),
                                       (None, "subeye_high_left_ps"), ("eye", "instants"), ("eye", "symbols"),
                                       ("eye", "labels"), ("eye", "phase"), ("eye", "offsets"),
                                       ("eye", "t_launch0_s")])
def test_a_missing_figure_fails(case, where, key):
    p, lane = case
    bad = copy.deepcopy(lane)
    del (bad if where is None else bad[where])[key]
    with pytest.raises(KeyError):
        report.compare_lane(p, CODES, DELAY, bad)


def test_garbled_or_closed_lane_figures_fail(case):
    p, lane = case
    bad = copy.deepcopy(lane)
    bad["eye"]["labels"] = np.array(bad["eye"]["labels"])
    bad["eye"]["labels"][3] = (bad["eye"]["labels"][3] + 1) % 4     # not the symbol sent there
    with pytest.raises(ValueError):
        report.compare_lane(p, CODES, DELAY, bad)
    bad = copy.deepcopy(lane)
    bad["symbols_sent"] = 150                                       # compared symbols beyond those sent
    with pytest.raises(ValueError):
        report.compare_lane(p, CODES, DELAY, bad)
    for key, v in (("subeye_low_mv", 0.0), ("subeye_high_mv", -3.0), ("subeye_mid_left_ps", -20.0)):
        bad = copy.deepcopy(lane)
        bad[key] = v
        bad["subeye_mid_right_ps"] = 0.0 if key == "subeye_mid_left_ps" else bad["subeye_mid_right_ps"]
        with pytest.raises(ValueError, match="closed"):
            report.compare_lane(p, CODES, DELAY, bad)


# ---- a lane run in segments (lane/run_lane.py): each symbol against the model of its own segment ----------------
def lane_from_model_segments(p, first_b=64, n_a=111, n=N):
    """The lane's figures of two segments measured on the model's own waveforms: segment A sends stream symbols
    0 .. n_a - 1, segment B stream symbols first_b .. n - 1 from its own start (before its first symbol the line
    holds level 0, as the model's and the lane's runs both start); A compares 47 .. n_a - 1, B the stream symbols
    after those (lane/analyse.py evaluate_segments)."""
    L = link.Link(p)
    stream = prbs.prbs7_symbols(n, seed=0x7F)[2]
    t0 = analyse.TX_LAUNCH0
    X, inst, sym, ph, segs, after = [], [], [], [], [], -1
    for first, count in ((0, n_a), (first_b, n - first_b)):
        lv = stream[first:first + count]
        t, phase = L.instants(DELAY, count + 8)
        k = L.centred_symbol(t)
        keep = (k >= analyse.RUN_IN) & (k < count) & (k + first > after)
        t, phase, k = t[keep], phase[keep], k[keep]
        grid = np.arange(0.0, (count + 6) * UI, 0.1e-12)
        y = L.waveform(lv, grid)
        w = {"time": grid + t0, "v(ctle_p)": y / 2, "v(ctle_n)": -y / 2}
        X.append(analyse.eye_samples(w, t + t0))
        inst.append(t + t0 + first * UI)
        sym.append(k + first)
        ph.append(phase)
        segs.append({"first_symbol": first, "compared": int(k.size)})
        after = int(sym[-1][-1])
    sym = np.concatenate(sym)
    eye = analyse.eye_from_samples(np.concatenate(X, axis=1), stream[sym])
    eye.update({"instants": np.concatenate(inst), "symbols": sym, "phase": np.concatenate(ph),
                "t_launch0_s": t0, "segments": segs})
    fig = {"symbols_sent": n_a + n - first_b, "stream_symbols": n, "eye": eye}
    for j, name in enumerate(NAMES):
        fig[f"subeye_{name}_mv"] = 1e3 * eye["heights"][j]
        fig[f"subeye_{name}_left_ps"] = 1e12 * eye["left"][j]
        fig[f"subeye_{name}_right_ps"] = 1e12 * eye["right"][j]
    add_phase_margins(fig, np.concatenate(X, axis=1), stream[sym], eye["phase"])
    return fig


def test_segments_are_compared_with_their_own_history():
    """A slow tail (tau 1.2 ns, 16.8 UI; edges 192 UI long) still felt 47 UI after a segment's start: against the
    model of each segment's own pattern the errors are 0; the stream's history (the eye without its segments) is
    not the run's, and reads another height."""
    p = synthetic.params(fall_delay_s=10e-12, slot_shift_s=SHIFTS, slow_fraction=0.3, tau_slow_s=1.2e-9, n_ui=192)
    lane = lane_from_model_segments(p)
    assert [sg["compared"] for sg in lane["eye"]["segments"]] == [64, 73]
    c = report.compare_lane(p, CODES, DELAY, lane)
    assert c["height_model_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert c["width_model_error_pct"] == pytest.approx(0.0, abs=0.01)
    whole = copy.deepcopy(lane)
    del whole["eye"]["segments"]
    c_whole = report.compare_lane(p, CODES, DELAY, whole)
    assert c_whole["height_model_error_pct"] > 0.1


def test_segment_counts_that_do_not_add_up_fail():
    p = synthetic.params(fall_delay_s=10e-12, slot_shift_s=SHIFTS)
    lane = lane_from_model_segments(p)
    lane["eye"]["segments"][1]["compared"] -= 1
    with pytest.raises(ValueError):
        report.compare_lane(p, CODES, DELAY, lane)


def test_model_data_delay_is_the_lanes_own_method_on_the_model():
    """The model's data delay (model/report.py model_data_delay) on synthetic links: with a symmetric pulse (no ISI
    tail, equal edges) the lane's correlation finds the pulse's peak; a link 10 ps later is found 10 ps later (not
    5 or 20); a lane whose data arrive 4 ps later than the model's gives -4 ps, one 4 ps earlier +4 ps (the sign),
    and twice the shift twice the figure."""
    levels = prbs.prbs7_symbols(N, seed=0x7F)[2]
    sym = synthetic.params(slow_fraction=0.0)
    t = np.arange(int(round(16 * UI / 1e-12))) * 1e-12
    t_pk = t[np.argmax(synthetic.unit_pulse(t, 150e-12, 20e-12, 60e-12, 0.0))]
    assert report.model_data_delay(link.Link(sym), levels) == pytest.approx(t_pk, abs=1.01e-12)
    late = synthetic.params(slow_fraction=0.0, t_lat_s=160e-12)
    assert (report.model_data_delay(link.Link(late), levels) - report.model_data_delay(link.Link(sym), levels)
            == pytest.approx(10e-12, abs=1.01e-12))
    p = synthetic.params(fall_delay_s=10e-12, slot_shift_s=SHIFTS)
    lk = link.Link(p)
    d = report.model_data_delay(lk, levels)
    lane = lane_from_model(p)
    for shift, want in ((4.0, -4.0), (-4.0, 4.0), (8.0, -8.0)):
        fig = dict(lane, data_delay_ps=1e12 * d + shift)
        c = report.compare_lane(p, CODES, DELAY, fig)
        assert c["model_data_delay_ps"] == pytest.approx(1e12 * d, abs=1e-6)
        assert c["model_data_delay_minus_lane_ps"] == pytest.approx(want, abs=1e-6)


def test_model_data_delay_needs_enough_symbols():
    lk = link.Link(synthetic.params(fall_delay_s=10e-12, slot_shift_s=SHIFTS))
    with pytest.raises(ValueError):
        report.model_data_delay(lk, prbs.prbs7_symbols(30, seed=0x7F)[2])


# ---- the model's phase p is the lane's slicer p ------------------------------------------------------------------
def test_phase_offsets_known_answer_and_rotation_fails():
    """Lane instants 2 ps after the model's own, phase by phase, read -2 ps (model less lane) whatever the period;
    the same instants with the phase names rotated by one UI are an error; a phase with no instant too."""
    p = synthetic.params(fall_delay_s=10e-12, slot_shift_s=SHIFTS)
    L = link.Link(p)
    t, ph = L.instants(DELAY, 64)
    offs = report.phase_offsets(L, DELAY, t + 2e-12, ph)
    assert offs == pytest.approx([-2e-12] * 4, abs=1e-18)
    assert report.phase_rotation_ui(offs, UI) == 0
    rot = report.phase_offsets(L, DELAY, t + 2e-12, (ph + 1) % 4)      # slicer p reported as p + 1
    assert report.phase_rotation_ui(rot, UI) == 1
    assert report.phase_rotation_ui(report.phase_offsets(L, DELAY, t + 2e-12, (ph + 2) % 4), UI) == 2
    assert report.phase_rotation_ui(report.phase_offsets(L, DELAY, t + 2e-12, (ph + 3) % 4), UI) == -1
    # instants 2 UI off with a little jitter either way: each phase's instants on one branch, whatever side of
    # +-2 UI each lands on (a median across the two branches would read about 0)
    jit = np.where(np.arange(t.size) % 2, 0.3e-12, -0.3e-12)
    two = report.phase_offsets(L, DELAY, t + 2 * UI + jit, ph)
    assert np.allclose(np.abs(two), 2 * UI, atol=0.31e-12) and report.phase_rotation_ui(two, UI) == 2
    # a rotation of 2 UI lands either side of the period's half: -2 and +2 UI are one rotation
    assert report.phase_rotation_ui(np.array([-2 * UI + 0.3e-12, 2 * UI - 0.2e-12, -2 * UI, 2 * UI]), UI) == 2
    with pytest.raises(ValueError, match="one rotation"):
        report.phase_rotation_ui(np.array([0.0, 0.0, UI, 0.0]), UI)
    with pytest.raises(ValueError, match="no symbol of phase 3"):
        report.phase_offsets(L, DELAY, t[ph != 3], ph[ph != 3])


def test_a_lane_whose_phases_are_named_apart_shows_it(case):
    p, lane = case
    assert report.compare_lane(p, CODES, DELAY, lane)["model_phase_rotation_ui"] == 0
    bad = copy.deepcopy(lane)
    bad["eye"]["phase"] = (np.asarray(bad["eye"]["phase"]) + 1) % 4      # slicer p reported as p + 1
    c = report.compare_lane(p, CODES, DELAY, bad)
    assert c["model_phase_rotation_ui"] == 1
    for q in range(4):                                     # each phase's offset less the rotation's whole UI
        assert abs(c[f"model_instant_offset_p{q}_ps"]) < 1e-3


def test_symbol_errors_known_answer(case):
    """The lane's CTLE output 1 mV above the model's at every compared instant: rms 1 mV, mean -1 mV (model less
    lane), at every level; the model against itself: 0."""
    p, lane = case
    c0 = report.compare_lane(p, CODES, DELAY, lane)
    assert c0["model_error_rms_mv"] == pytest.approx(0.0, abs=1e-4)
    up = copy.deepcopy(lane)
    up["eye"]["samples"] = np.asarray(up["eye"]["samples"]) + 1e-3
    c = report.compare_lane(p, CODES, DELAY, up)
    assert c["model_error_rms_mv"] == pytest.approx(1.0, abs=1e-3)
    assert c["model_error_mean_mv"] == pytest.approx(-1.0, abs=1e-3)
    for a in range(4):
        assert c[f"model_error_level{a}_mean_mv"] == pytest.approx(-1.0, abs=1e-3)


def test_margins_compared_phase_by_phase(case):
    """Each phase's margins, model against lane: 0 against itself; one lane margin 3 ps wider shows as -3 ps on
    that margin alone, and is the worst."""
    p, lane = case
    c0 = report.compare_lane(p, CODES, DELAY, lane)
    assert abs(c0["margin_error_worst_ps"]) < 1e-3
    wide = copy.deepcopy(lane)
    wide["subeye_mid_p2_right_ps"] += 3.0
    c = report.compare_lane(p, CODES, DELAY, wide)
    assert c["margin_error_mid_p2_right_ps"] == pytest.approx(-3.0, abs=1e-3)
    assert c["margin_error_mid_p2_left_ps"] == pytest.approx(0.0, abs=1e-3)
    assert c["margin_error_worst_ps"] == pytest.approx(-3.0, abs=1e-3)
    assert (c["margin_error_worst_phase"], c["margin_error_worst_subeye"], c["margin_error_worst_side"]) == (2, 1, 1)
    gone = copy.deepcopy(lane)
    del gone["subeye_high_p1_left_ps"]
    with pytest.raises(KeyError):
        report.compare_lane(p, CODES, DELAY, gone)
