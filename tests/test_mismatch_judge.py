"""Known-answer cases for the mismatch bench's judgement (mismatch/judge.py: the codes judged, the seeds that fail,
the first adaptation's model-against-transistor gap; mismatch/run.py judgement_lines; mismatch/adapt.py's code
ends through its cache)."""
import math

import numpy as np
import pytest

from blocks.common import SimError
from mismatch import adapt as A
from mismatch import judge as J
from mismatch import run as RUN
from mismatch_stub import WholeFiles

K1, K2, K3 = ("seed_01", 0, 0), ("seed_01", 0, 1), ("seed_02", 3, 0)
KEYS = [K1, K2, K3]


# ---- the codes a slicer is judged at ---------------------------------------------------------------------------
@pytest.mark.parametrize("history, want", [
    ([40, 40], [40]),                        # never moved
    ([40, 41], [41]),                        # one adaptation, moved: the adaptation's code (40 was the bench's)
    ([40, 41, 41], [41]),                    # moved, then settled
    ([40, 41, 41, 41, 41], [41]),
    ([40, 40, 40, 41, 40], [40, 41]),        # moved late and back: the code it left and the one it went to
    ([40, 40, 41, 41, 42], [40, 41, 42]),    # moves in rounds 1 and 3: every code either side of them
])
def test_judged_codes_known_answers(history, want):
    assert J.judged_codes(history) == want


@pytest.mark.parametrize("history, want", [([46, 45, 46, 45, 46], [45, 46]), ([45, 46, 45, 46, 45], [46, 45])])
def test_judged_codes_of_a_swapping_slicer_both_orders(history, want):
    assert J.judged_codes(history) == want


@pytest.mark.parametrize("bad", [[], [40], None, "4041", [40, 128], [40, -1], [40, 41.5], [True, 3], [40, None]])
def test_judged_codes_refuse_a_garbled_history(bad):
    with pytest.raises(ValueError):
        J.judged_codes(bad)


# ---- the judgement ---------------------------------------------------------------------------------------------
def case(swap=(46, 45), eff=None, code_end=None, hist3=None):
    """Three slicers: K1 settled at 40 (error +1 mV), K2 at 64 (-2 mV), K3 swapping between swap[0] and swap[1]."""
    a, b = swap
    hist = {K1: [41, 40, 40, 40], K2: [64, 64, 64, 64], K3: hist3 or [a, b, a, b]}
    tgt = {K1: -0.090, K2: -0.005, K3: -0.090}
    visited = {K1: {41: (-0.0925, -5e-4), 40: (-0.089, -5e-4)}, K2: {64: (-0.007, 0.0)},
               K3: eff or {46: (-0.0893, 0.0), 45: (-0.09296, -5e-4)}}
    return J.judge(KEYS, hist, visited, tgt, code_end or {})


def test_judge_known_answer():
    v = case(hist3=[45, 45, 45, 45], eff={45: (-0.0905, 0.0)})
    assert v["judged"] == {K1: [40], K2: [64], K3: [45]}
    assert v["worst"][0] == K2 and v["worst"][1] == 64 and abs(v["worst"][2] + 2e-3) < 1e-12
    assert abs(v["threshold_error_v"] - 2e-3) < 1e-12 and v["failed"] == {}
    assert v["passing"][:2] == (K2, 64)
    assert set(v["errors"]) == {(K1, 40), (K2, 64), (K3, 45)}
    assert abs(v["errors"][(K1, 40)] - 1e-3) < 1e-12


@pytest.mark.parametrize("swap", [(46, 45), (45, 46)])
@pytest.mark.parametrize("worse", [45, 46])
def test_a_swapping_slicer_is_judged_at_both_codes_and_the_worse_counts(swap, worse):
    # the worse code is 4 mV off, the other 1 mV: whichever order the slicer swaps in and whichever code it ends at
    eff = {worse: (-0.094, 0.0), ({45, 46} - {worse}).pop(): (-0.089, 0.0)}
    v = case(swap=swap, eff=eff)
    assert sorted(v["judged"][K3]) == [45, 46]
    assert v["worst"][:2] == (K3, worse) and abs(v["worst"][2] + 4e-3) < 1e-12
    assert abs(v["threshold_error_v"] - 4e-3) < 1e-12


def test_a_code_end_fails_its_seed():
    v = case(code_end={"seed_02": ["r0", "r2"]})
    assert v["threshold_error_v"] is None                            # no passing figure
    assert list(v["failed"]) == ["seed_02"] and "r0, r2" in v["failed"]["seed_02"][0]
    assert {kc[0] for kc in v["errors"]} == set(KEYS)                # its codes are still judged
    assert v["passing"][0][0] == "seed_01" and abs(abs(v["passing"][2]) - 2e-3) < 1e-12
    lines = RUN.judgement_lines(v, 2)
    assert lines[0] == "threshold_error_mv = failed"
    with pytest.raises(ValueError):                                  # a reader of numbers gets none from it
        float(lines[0].split("=")[1])
    assert "seeds = 2" in lines and "seeds_failed = 1" in lines      # the failed seed is still counted
    assert lines[1] == "threshold_error_passing_seeds_mv = 2.000"


def test_a_judged_code_at_an_end_fails_its_seed_too():
    v = J.judge([K1], {K1: [1, 0, 0]}, {K1: {1: (-0.09, 0.0), 0: (-0.0905, 0.0)}}, {K1: -0.09}, {})
    assert list(v["failed"]) == ["seed_01"] and v["threshold_error_v"] is None and v["passing"] is None
    lines = RUN.judgement_lines(v, 1)
    assert lines[:2] == ["threshold_error_mv = failed", "threshold_error_passing_seeds_mv = none"]
    v = J.judge([K1], {K1: [126, 127]}, {K1: {127: (0.2, 0.0)}}, {K1: 0.2}, {})
    assert list(v["failed"]) == ["seed_01"]


def test_judgement_lines_pass_and_refuse_a_garbled_judgement():
    v = case(hist3=[45, 45, 45, 45], eff={45: (-0.0905, 0.0)})
    assert RUN.judgement_lines(v, 2) == ["threshold_error_mv = 2.000", "threshold_error_passing_seeds_mv = 2.000",
                                         "seeds = 2", "seeds_failed = 0"]
    with pytest.raises(ValueError):
        RUN.judgement_lines(v, 3)                                    # a seed missing from the judgement
    with pytest.raises(ValueError):
        RUN.judgement_lines(dict(v, threshold_error_v=None), 2)      # no figure, and no failed seed to say why


@pytest.mark.parametrize("drop", ["history", "visited", "target", "code", "nan", "garbled", "seed", "keys"])
def test_judge_missing_or_garbled_input_fails(drop):
    hist = {K1: [41, 40], K2: [64, 64], K3: [45, 45]}
    tgt = {K1: -0.09, K2: -0.005, K3: -0.09}
    visited = {K1: {41: (-0.0925, 0.0), 40: (-0.089, 0.0)}, K2: {64: (-0.007, 0.0)}, K3: {45: (-0.09, 0.0)}}
    code_end, keys = {}, KEYS
    if drop == "history":
        del hist[K2]
    elif drop == "visited":
        del visited[K3]
    elif drop == "target":
        tgt[K1] = float("nan")
    elif drop == "code":
        del visited[K1][40]                                          # judged at a code never measured
    elif drop == "nan":
        visited[K2][64] = (math.nan, 0.0)
    elif drop == "garbled":
        visited[K2][64] = "-7 mV"
    elif drop == "seed":
        code_end = {"seed_09": ["r0"]}                               # a code end of a seed not judged
    elif drop == "keys":
        keys = []
    with pytest.raises(SimError):
        J.judge(keys, hist, visited, tgt, code_end)


# ---- the first adaptation's model-against-transistor gap -------------------------------------------------------
def test_adaptation_gap_known_answer_over_the_moved_slicers_only():
    before = {K1: 45, K2: 64, K3: 30}
    after = {K1: 44, K2: 64, K3: 31}
    # K1: offset at 45 of +1.0 mV, DAC at 44 of -93.0 mV -> model -92.0 mV; transistors at 44 give -92.3 mV
    model = {K1: -0.0920, K2: -0.0050, K3: -0.0880}
    eff = {K1: -0.0923, K2: -0.0070, K3: -0.0881}                   # K2's 2 mV is not a gap: it did not move
    n, k, g = J.adaptation_gap(KEYS, before, after, model, eff)
    assert n == 2 and k == K1 and abs(g + 0.3e-3) < 1e-12
    assert abs(J.READ_V - 0.25e-3) < 1e-15


def test_adaptation_gap_none_moved_and_bad_input():
    same = {k: 50 for k in KEYS}
    assert J.adaptation_gap(KEYS, same, same, {}, {}) == (0, None, None)
    after = {**same, K2: 51}
    with pytest.raises(SimError):
        J.adaptation_gap(KEYS, same, after, {}, {})                  # moved, but no thresholds there
    with pytest.raises(SimError):
        J.adaptation_gap(KEYS, same, after, {K2: 0.0}, {K2: math.inf})
    with pytest.raises(SimError):
        J.adaptation_gap(KEYS, {K1: 50}, after, {}, {})              # a slicer with no code before
    with pytest.raises(SimError):
        J.adaptation_gap(KEYS, same, {**after, K3: 200}, {K2: 0.0, K3: 0.0}, {K2: 0.0, K3: 0.0})


# ---- code ends through the adaptation's cache ------------------------------------------------------------------
def make_adaptation(tmp_path, train):
    thr = np.tile(np.linspace(-0.2, 0.2, 128), (3, 1))
    link = {"dac": {"thr_v": np.tile(thr, (4, 1, 1)).tolist()}, "slicer": {"offset_v": np.zeros((4, 3)).tolist()}}
    tgt = {"seed_01": np.array([[-0.09, 0.0, 0.09]] * 4)}
    return A.Adaptation(None, "h", WholeFiles("n", "m"), 0.665, str(tmp_path), [("seed_01", 1001)], [0],
                        {"seed_01": link}, tgt, thr, train, 43)


def test_a_cached_model_keeps_its_code_end(tmp_path):
    def train(ps, wd, steps, overrides):
        if ps["slicer"]["offset_v"][0][0] > 0:
            return {"status": "fail", "fail_step": "threshold", "fail_code": 4, "dac": [[0, 31, 52]] * 4}
        return {"status": "pass", "dac": [[10, 31, 52]] * 4}

    ad = make_adaptation(tmp_path, train)
    end = {("seed_01", 0, t): 1e-3 for t in range(3)}
    ok = {("seed_01", 0, t): -1e-3 for t in range(3)}
    ad.adapt("seed_01", end, "r0")
    assert ad.code_end_fail == {"seed_01"}
    ad.adapt("seed_01", ok, "r1")
    assert ad.code_end_fail == set()
    c = ad.adapt("seed_01", end, "r2")                               # the first model again: from the cache
    assert ad.trains == 2 and ad.code_end_fail == {"seed_01"} and c[0, 0] == 0
    c[0, 0] = 99                                                     # a caller's change does not reach the cache
    assert ad.adapt("seed_01", end, "r3")[0, 0] == 0


@pytest.mark.parametrize("res", [{"status": "pass"}, {"status": "pass", "dac": [[10, 31]] * 4},
                                 {"status": "pass", "dac": [[10.5, 31, 52]] * 4},
                                 {"status": "pass", "dac": [["a", 31, 52]] * 4},
                                 {"status": "fail", "fail_step": "threshold", "dac": [[0, 31, 52]] * 4}])
def test_a_missing_or_garbled_training_result_fails(tmp_path, res):
    ad = make_adaptation(tmp_path, lambda ps, wd, steps, overrides: res)
    with pytest.raises(SimError):
        ad.adapt("seed_01", {("seed_01", 0, t): 0.0 for t in range(3)}, "r0")
