"""mismatch/trim.py: the offset trim's stage of the mismatch bench, on decisions of known slicers (search.decide
stood in by a slicer whose flip is known at every trim code) and a stand-in of the logic's training."""
import numpy as np
import pytest

from blocks.common import SimError
from mismatch import search
from mismatch import trim as T
from tests.mismatch_stub import WholeFiles

WHOLE = WholeFiles("n.sp", "m.sp")


def _fake_decide(flip_of):
    """search.decide on slicers whose flip (V, against the input less the reference) is flip_of(case)."""
    def decide(runner, tag, header, cells, vdd, cases, dacs, vth, max_step=None, reltol=None):
        out = {}
        for c in cases:
            ref = c["ref"][2]
            out[c["name"]] = [int(v > ref + flip_of(c)) for v in c["values"]]
        return out
    return decide


def test_nominal_step_known_answer(monkeypatch):
    step = 2.7e-3
    monkeypatch.setattr(search, "decide", _fake_decide(lambda c: 1.0e-3 + step * (c["trim"] - 32)))
    got, flips = T.nominal_step(None, "h", WHOLE, 0.665, 0.14, 1.6e-3, 0.133)
    # the locating ramp reads each flip to its 0.5 mV step, 31 codes apart: the step to about 0.02 mV
    assert got == pytest.approx(step, abs=0.04e-3)
    assert set(flips) == set(T.STEP_CODES)
    assert flips[47] > flips[16]


def test_nominal_step_of_a_trim_that_falls_fails(monkeypatch):
    monkeypatch.setattr(search, "decide", _fake_decide(lambda c: -2.7e-3 * (c["trim"] - 32)))
    with pytest.raises(SimError):
        T.nominal_step(None, "h", WHOLE, 0.665, 0.14, 1.6e-3, 0.133)


def test_located_offsets_are_flip_less_reference_at_each_trim(monkeypatch):
    # two slicers, unequal offsets in both orders, each at its own trim code
    off = {("seed_01", 0, 0): 20e-3, ("seed_01", 0, 1): -35e-3}
    step = 2.5e-3
    trims = {("seed_01", 0, 0): 26, ("seed_01", 0, 1): 44}      # +5 mV and -5 mV left
    keymap = {"z" + T.tag(*k): k for k in off}
    monkeypatch.setattr(search, "decide", _fake_decide(
        lambda c: off[keymap[c["name"]]] + step * (c["trim"] - 32)))
    keys = sorted(off)
    ref = {k: 1.6e-3 for k in keys}
    got = T.located_offsets(None, "h", WHOLE, 0.665, keys, trims, {k: 0.14 for k in keys}, ref, 0.133,
                            {k: 0.0 for k in keys}, "t")
    for k in keys:
        want = off[k] + step * (trims[k] - 32)
        assert got[k] == pytest.approx(want, abs=0.5e-3), k
    assert got[("seed_01", 0, 0)] > 0 > got[("seed_01", 0, 1)]


def _link():
    import json
    from model import synthetic
    # as the bench holds it: plain lists (it goes through JSON)
    return json.loads(json.dumps(synthetic.params(), default=lambda x: x.tolist()))


def test_train_trims_passes_offsets_step_and_cal_input():
    seen = {}

    def fake_train(ps, wd, steps=("threshold",), overrides=None):
        seen["steps"], seen["ps"] = steps, ps
        return {"status": "pass", "trim": [[30, 31, 33]] * 4}
    raw = {("seed_01", p, t): 1e-3 * (p + t) for p in range(4) for t in range(3)}
    thr = np.asarray(_link()["dac"]["thr_v"][0])
    codes, ends = T.train_trims(fake_train, "/tmp/ipam_trim_test", [("seed_01", 1001)], range(4),
                                {"seed_01": _link()}, thr, raw, 2.5e-3, {"seed_01": 0.7e-3})
    assert seen["steps"] == ("trim",)
    sl = seen["ps"]["slicer"]
    # the offset at the start code less the trim's own shift there (none: code 32 is zero trim)
    assert sl["offset_v"][2][1] == pytest.approx(3e-3, abs=1e-12)
    assert sl["trim_step_v"] == 2.5e-3 and sl["cal_input_v"] == 0.7e-3
    assert codes["seed_01"].tolist() == [[30, 31, 33]] * 4 and ends == {}


@pytest.mark.parametrize("res, fails", [
    ({"status": "fail", "fail_step": "trim", "fail_code": 5, "trim": [[0, 31, 33]] * 4}, "end"),
    ({"status": "fail", "fail_step": "trim", "fail_code": 1, "trim": [[30, 31, 33]] * 4}, "raise"),
    ({"status": "pass", "trim": [[30, 31]] * 4}, "raise"),
    ({"status": "pass", "trim": [[64, 31, 33]] * 4}, "raise"),
    ({"status": "pass"}, "raise"),
])
def test_train_trims_code_end_fails_the_seed_other_failures_stop(res, fails):
    raw = {("seed_01", p, t): 0.0 for p in range(4) for t in range(3)}
    thr = np.asarray(_link()["dac"]["thr_v"][0])
    args = ([("seed_01", 1001)], range(4), {"seed_01": _link()}, thr, raw, 2.5e-3, {"seed_01": 0.0})
    if fails == "end":
        codes, ends = T.train_trims(lambda *a, **k: res, "/tmp/ipam_trim_test", *args)
        assert "seed_01" in ends
    else:
        with pytest.raises(SimError):
            T.train_trims(lambda *a, **k: res, "/tmp/ipam_trim_test", *args)
