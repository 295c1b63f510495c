"""Known-answer cases of the edge measurement (blocks/tx_edges.py): the plan, the continuation of a residual by
the linear tail, the edges and the slot shifts recovered from a waveform built from known edges, and the checks
that must refuse a run."""
import numpy as np
import pytest

from blocks import common, tx_edges as te
from model import link, synthetic

UI = te.UI
DT = te.DT
LEVELS = np.array([-0.121, -0.044, 0.035, 0.118])
T_LAT = 280e-12


def known_params(fall_delay_s=0.0, slot_shift_s=None, n_ui=te.TAIL_UI):
    """A model whose edges are (L_j - L_i) s(t - T_LAT - d), s synthetic's step, on the measurement's grid."""
    p = synthetic.params(levels_mv=1e3 * LEVELS + 125.0, n_ui=n_ui, dt_s=DT, t_lat_s=T_LAT,
                         fall_delay_s=fall_delay_s, slot_shift_s=slot_shift_s)
    return p


def run_of(p, plan, offset_after_s=None, offset_v=0.0):
    """The CTLE output of the edge run that the model p predicts, on a 1 ps grid (model time + the plan's
    launch of symbol 0), and the linear tail run: a unit step of synthetic's shape from a 50 ohm source."""
    L = link.Link(p)
    t = np.arange(0.0, plan.t_stop, 1e-12)
    y = L.waveform(plan.levels, t - plan.launch(0))
    if offset_after_s is not None:
        y = y + np.where(t > offset_after_s, offset_v, 0.0)
    tt = np.arange(0.0, te.TAIL_LAUNCH + (te.TAIL_UI + 8) * UI, 1e-12)
    tails = {}
    for i, j in te.TAILS:                     # a run into each level, as tail_deck's
        g0, fin = LEVELS[i] * 0.9, LEVELS[j] * 0.9
        tails[j] = (tt, g0 + (fin - g0) * synthetic.unit_step(tt - te.TAIL_LAUNCH, 150e-12), fin)
    return t, y, tails


def test_launch_phase_follows_the_serialiser_windows():
    # symbol s is launched (s + 3) UI after a ck0 edge: by ck270 for slot 0, ck0, ck90, ck180 for slots 1..3
    for s in range(8):
        assert (te.LAUNCH_UI + s) % 4 == te.PHASES.index(te.LAUNCH_PHASE[s % 4])
    assert te.EdgePlan.launch(4) * 1e12 == pytest.approx((te.T0 + 7 * UI) * 1e12, abs=1e-6)


def test_plan_holds_every_transition_and_every_slot():
    plan = te.EdgePlan()
    pairs = {(a, b) for _, a, b in plan.edges}
    assert pairs == {(a, b) for a in range(4) for b in range(4) if a != b}
    assert all(s % 4 == 0 for s, _, _ in plan.edges)
    assert {(slot, b > a) for _, a, b, slot in plan.section} == {(k, d) for k in range(4) for d in (False, True)}
    assert plan.nsym % 4 == 0
    for s, a, b in plan.edges:                              # every edge really is in the sequence
        assert plan.levels[s - 1] == a and all(x == b for x in plan.levels[s:s + plan.hold])
    with pytest.raises(ValueError):
        te.EdgePlan(hold=6)


def test_continue_residual_takes_the_tail_as_it_is():
    tail = -1e-2 * np.exp(-np.arange(400) / 50.0)
    out, a, mf = te.continue_residual(tail[:100], tail, 30, 400)
    assert a == pytest.approx(1.0, abs=1e-12) and mf == pytest.approx(0.0, abs=1e-15)
    assert np.max(np.abs(out - tail)) < 1e-15
    # a window 0.7 times the tail: the tail goes on unscaled (no gain is fitted); the ratio that least squares
    # would fit is reported, and the misfit is the unscaled tail's over the last 30 samples
    r = 0.7 * tail[:100]
    out, a, mf = te.continue_residual(r, tail, 30, 400)
    assert a == pytest.approx(0.7, abs=1e-12)
    assert mf == pytest.approx(np.sqrt(np.mean((0.3 * tail[70:100]) ** 2)), rel=1e-12)
    assert np.array_equal(out[100:], tail[100:]) and np.array_equal(out[:100], r)
    # a tail of another shape does not fit: the misfit says by how much (mV)
    _, _, mf = te.continue_residual(0.7 * (-np.exp(-np.arange(100) / 20.0)), tail, 30, 400)
    assert 1.0 < 1e3 * mf < 50.0
    with pytest.raises(common.MeasureError):
        te.continue_residual(r, tail[:200], 30, 400)


@pytest.mark.parametrize("fall_delay", [0.0, 10e-12])
def test_edges_recovered_from_a_known_run(fall_delay):
    plan = te.EdgePlan()
    p = known_params(fall_delay_s=fall_delay)
    t, y, tails = run_of(p, plan)
    edges, check = te.extract_edges(t, y, LEVELS, plan, tails, te.TAIL_LAUNCH)
    want = np.asarray(p["link"]["edges_v"])
    assert np.max(np.abs(edges - want)) * 1e3 < 0.3        # mV over the whole table (two resamplings of 1 ps)
    assert check["tail_misfit_worst_mv"] < 0.05
    # a falling edge comes fall_delay later than the rising one of the same size: mid crossings in ps
    mid = check["mid_crossing_ps"]
    assert mid["30"] - mid["03"] == pytest.approx(1e12 * fall_delay, abs=1.2)  # one sample of 1.1 ps


def test_slot_shifts_recovered_and_signed():
    plan = te.EdgePlan()
    shift = np.array([[0.0, 0.0], [2e-12, -1e-12], [-3e-12, 0.5e-12], [1e-12, 4e-12]])
    p = known_params(slot_shift_s=shift)
    t, y, tails = run_of(p, plan)
    edges, _ = te.extract_edges(t, y, LEVELS, plan, tails, te.TAIL_LAUNCH)
    got, check = te.slot_shifts(t, y, LEVELS, edges, plan)
    assert np.max(np.abs(got - shift)) * 1e12 < 0.1                          # ps: rise and fall not swapped
    assert abs(check["slot0_section_lag_rise_ps"]) < 0.1


def test_a_run_that_does_not_land_on_the_held_levels_is_refused():
    plan = te.EdgePlan()
    p = known_params()
    t, y, tails = run_of(p, plan)
    edges, _ = te.extract_edges(t, y, LEVELS, plan, tails, te.TAIL_LAUNCH)
    _, check = te.slot_shifts(t, y, LEVELS, edges, plan)
    assert abs(check["landing_residual_mv"]) < 0.05 and check["section_prediction_worst_mv"] < 0.3
    # the last run of level 3 settles 1.5 mV high (a slow node that the edges do not hold), either sign
    for off in (1.5e-3, -1.5e-3):
        y2 = y + np.where(t > plan.launch(plan.landing) + 8 * UI, off, 0.0)
        with pytest.raises(common.MeasureError, match="held levels"):
            te.slot_shifts(t, y2, LEVELS, edges, plan)


def test_lane_integration_sets_gear_and_the_lane_step():
    text = "* x\ntran 1p 1.0e-08 0 1p\n.options klu\n.end\n"
    out = te.lane_integration(text)
    assert "tran 2p 1.0e-08 0 2p" in out and ".options method=gear" in out
    with pytest.raises(common.SimError):
        te.lane_integration("* no transient\n.end\n")


def test_levels_handed_in_are_held_to_the_same_rise(monkeypatch, tmp_path):
    """measure_edges with the held levels taken before (measure_all_link's): levels that do not rise, in either
    order of a pair, or a NaN, raise LinkNotPam4 before any deck runs."""
    monkeypatch.setattr(common, "write_spiceinit", lambda d: None)
    monkeypatch.setattr(te, "_run", lambda *a: pytest.fail("no deck may run"))
    codes = {b: 10 for b in ("mu0", "mu1", "mu2", "md0", "md1")}
    for lv in ([-0.11, -0.02, 0.14, 0.14], [-0.11, 0.14, -0.02, 0.2], [-0.1, float("nan"), 0.1, 0.2]):
        with pytest.raises(common.LinkNotPam4):
            te.measure_edges("h", "n", str(tmp_path), 0.7, codes, None, None, lv)
    assert te._rising([-0.1, 0.0, 0.1, 0.2]) == [-0.1, 0.0, 0.1, 0.2]


@pytest.mark.parametrize("late", [2e-12, -1.5e-12])
def test_prbs_section_sets_the_edges_common_timing(late, monkeypatch):
    """The run's PRBS section late by `late` against its held transitions (as a serialiser with pattern memory
    makes it): every slot's rise and fall shift moves by `late`, sign kept; with too few transitions it fails."""
    plan = te.EdgePlan()
    shift = np.array([[0.0, 0.0], [2e-12, -1e-12], [-3e-12, 0.5e-12], [1e-12, 4e-12]])
    p = known_params(slot_shift_s=shift)
    t, y, tails = run_of(p, plan)
    edges, _ = te.extract_edges(t, y, LEVELS, plan, tails, te.TAIL_LAUNCH)
    lo, hi = plan.launch(plan.prbs[0]) + 2 * UI, plan.launch(plan.landing)
    sel = (t > lo) & (t < hi)
    y2 = y.copy()
    y2[sel] = np.interp(t[sel] - late, t, y)
    got, check = te.slot_shifts(t, y2, LEVELS, edges, plan)
    assert np.max(np.abs(got - (shift + late))) * 1e12 < 0.15
    assert check["prbs_lag_rise_ps"] == pytest.approx(1e12 * late, abs=0.15)
    assert check["prbs_lag_fall_ps"] == pytest.approx(1e12 * late, abs=0.15)
    assert check["prbs_transitions_rise"] >= te.PRBS_MIN_TRANSITIONS
    monkeypatch.setattr(te, "PRBS_MIN_TRANSITIONS", 1000)
    with pytest.raises(common.MeasureError, match="PRBS section"):
        te.slot_shifts(t, y2, LEVELS, edges, plan)
