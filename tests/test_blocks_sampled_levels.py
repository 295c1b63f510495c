"""blocks/sampled_levels.py: the DAC codes between the levels, the table of the level seen after a clock crossing,
the shift at the aperture, and part link moved by it (blocks/link.py sampled_shift); garbled inputs fail."""
import copy

import numpy as np
import pytest

from blocks import common, link as blink, sampled_levels as sl
from model import synthetic

UI = sl.UI


def test_dac_codes_between_known_answer():
    # nominal step 0.4 / 127 V: midpoints -80, 0, +80 mV -> codes 63.5 + mid / step, rounded
    codes = sl.dac_codes_between([-0.12, -0.04, 0.04, 0.12])
    step = 0.4 / 127
    assert codes == [int(np.rint(63.5 - 0.08 / step)), int(np.rint(63.5)), int(np.rint(63.5 + 0.08 / step))]
    with pytest.raises(common.MeasureError):
        sl.dac_codes_between([-0.12, 0.04, -0.04, 0.12])          # not rising
    with pytest.raises(common.MeasureError):
        sl.dac_codes_between([-0.12, -0.119, 0.04, 0.12])         # no code fits between two levels 1 mV apart


def test_level_table_known_answer():
    """y = 5 mV sin(2 pi (t - x_p) / UI) after each phase's crossings x_p (one UI apart): the table is the sine
    itself, the same for every phase; a crossing late by 10 ps is seen as such (not swapped in sign)."""
    t = np.arange(0.0, 3e-9, 0.25e-12)
    y = 5e-3 * np.sin(2 * np.pi * t / UI)
    rises = [np.arange(p * UI, 3e-9, 4 * UI) for p in range(4)]
    tab, per, tau = sl.level_table(t, y, rises, t_from=1e-9)
    assert np.max(np.abs(tab - 5e-3 * np.sin(2 * np.pi * tau / UI))) < 1e-6
    assert np.max(np.abs(per - tab[None, :])) < 1e-6
    late = [r + 10e-12 for r in rises]
    tab2, _, _ = sl.level_table(t, y, late, t_from=1e-9)
    assert np.max(np.abs(tab2 - 5e-3 * np.sin(2 * np.pi * (tau + 10e-12) / UI))) < 1e-6
    assert sl.shift_at(tab2, tau, 0.0, 0.0) == pytest.approx(5e-3 * np.sin(2 * np.pi * 10e-12 / UI), abs=1e-6)
    with pytest.raises(common.MeasureError):
        sl.level_table(t, y, [r[r < 0.5e-9] for r in rises], t_from=1e-9)     # no crossing after t_from
    with pytest.raises(common.MeasureError):
        sl.shift_at(tab, tau, 2 * UI, 0.0)                                   # aperture beyond the table


def _sampled(levels, shift_mv):
    tau = (UI * np.arange(sl.TABLE_BINS) / sl.TABLE_BINS).tolist()
    table = [[lv + 1e-3 * s] * sl.TABLE_BINS for lv, s in zip(levels, shift_mv)]
    return {"table_v": table, "tau_s": tau, "levels_op_v": list(levels), "dac_codes": [30, 64, 98],
            "check": {"ripple_pp_mv": [0.0] * 4, "solver": "klu"}}


def test_part_link_moves_to_the_sampled_levels():
    p = synthetic.params()
    lk = copy.deepcopy(p["link"])
    lk["check"] = {"cpu_s": 1.0}
    lv = np.asarray(lk["levels_v"])
    shift = [4.5, 2.7, -1.4, -4.7]
    out = blink.sampled_shift(lk, _sampled(lv, shift), aperture_s=10e-12)
    assert np.allclose(np.asarray(out["levels_v"]) - lv, 1e-3 * np.asarray(shift), atol=1e-12)
    e = np.asarray(out["edges_v"])
    new = np.asarray(out["levels_v"])
    assert np.allclose(e[:, :, -1], new[None, :] - new[:, None], atol=2e-3)   # the edges end on the new steps
    assert out["check"]["sampled_level_shift_mv"] == pytest.approx(shift, abs=1e-9)
    assert out["check"]["levels_op_v"] == pytest.approx(lv.tolist(), abs=1e-15)
    with pytest.raises(common.MeasureError):                                  # a run at other levels
        blink.sampled_shift(lk, _sampled(lv + 1e-3, shift), aperture_s=10e-12)


# ---- the solver: KLU, and Sparse 1.3 again only where KLU's operating point failed (run_deck) --------------------
DECK = "* a deck\nV1 a 0 1\n.control\ntran 1p 1n\n.endc\n.options klu\n.options method=gear\n.end\n"


def fake_runner(d, outcomes):
    """A stand-in for blocks/decks.py _run: each call takes the next (log text, cpu, fails) of outcomes, writes the
    log where _run writes it and raises SimError (its cpu set) when fails; the decks it was given are kept."""
    seen = []

    def run(folder, name, text):
        assert folder == d and name == "sampled_levels"
        seen.append(text)
        log, cpu, fails = outcomes[len(seen) - 1]
        (d / (name + ".log")).write_text(log)
        if fails:
            err = common.SimError("ngspice exited 1")
            err.cpu = cpu
            raise err
        return cpu
    return run, seen


def test_run_deck_klu_when_it_converges(tmp_path):
    run, seen = fake_runner(tmp_path, [("ok", 160.0, False)])
    assert sl.run_deck(tmp_path, DECK, run=run) == (160.0, "klu")
    assert len(seen) == 1 and ".options klu" in seen[0].splitlines()


def test_run_deck_sparse_after_klu_op_failure(tmp_path):
    log = "Warning: source stepping failed\nError: The operating point could not be simulated successfully.\n"
    run, seen = fake_runner(tmp_path, [(log, 70.0, True), ("ok", 310.0, False)])
    cpu, solver = sl.run_deck(tmp_path, DECK, run=run)
    assert (cpu, solver) == (380.0, "sparse")                 # both runs' CPU counted, not the second's alone
    assert len(seen) == 2
    assert ".options klu" not in seen[1].splitlines()
    assert seen[1] == seen[0].replace(".options klu\n", ".options gminsteps=0\n")   # the same deck, source stepping
    assert (tmp_path / "sampled_levels_klu.log").read_text() == log


def test_run_deck_other_failure_is_raised(tmp_path):
    # a failure that is not the operating point (a transient that stops) is not retried
    run, seen = fake_runner(tmp_path, [("doAnalyses: TRAN:  Timestep too small\n", 50.0, True)])
    with pytest.raises(common.SimError):
        sl.run_deck(tmp_path, DECK, run=run)
    assert len(seen) == 1


def test_run_deck_sparse_failure_is_raised(tmp_path):
    log = "Error: The operating point could not be simulated successfully.\n"
    run, seen = fake_runner(tmp_path, [(log, 70.0, True), (log, 90.0, True)])
    with pytest.raises(common.SimError):
        sl.run_deck(tmp_path, DECK, run=run)
    assert len(seen) == 2


@pytest.mark.parametrize("deck", [DECK.replace(".options klu\n", ""), DECK + ".options klu\n"])
def test_run_deck_needs_one_klu_line(tmp_path, deck):
    run, seen = fake_runner(tmp_path, [("ok", 1.0, False)])
    with pytest.raises(common.MeasureError):
        sl.run_deck(tmp_path, deck, run=run)
    assert not seen
