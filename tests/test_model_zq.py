"""Known-answer cases of the model's ZQ path (model/zq.py) and of the parameter schema (model/params.py).

Linear branch tables make the pad an ideal resistive divider: a pull-up of code c is (150 ohm) x 18 / c, a
pull-down md0 (75 ohm) x 20 / c, md1 (150 ohm) x 20 / c, so the three-point loop's answer is known in closed form.
"""
import copy

import numpy as np
import pytest

from model import params as pm
from model import synthetic, zq

VDD = 0.7


def linear_params(r_zq=50.0, offset=0.0):
    p = synthetic.params(r_zq=r_zq, vdd=VDD)
    v = np.linspace(0.0, VDD, 71)
    r_pu_full = 150.0 * 18 / 31                      # code 18 of it: 150 ohm
    p["zq"].update({
        "v_pad": v, "i_pu_full": np.array([(VDD - v) / r_pu_full] * 3),
        "i_md0_full": v / (75.0 * 20 / 31), "i_md1_full": v / (150.0 * 20 / 31),
        "comparator_offset_v": offset, "term_v_pad": v,
        "term_i": np.array([v * (0.012 + 0.001 * t) for t in range(16)]),
    })
    return pm.validate(p)


ON1 = {"mu0": True, "md0": True}                      # level 1: mu0 + md0
CODES = {"mu0": 18, "mu1": 18, "mu2": 18, "md0": 20, "md1": 20}


def test_pad_voltage_is_the_divider():
    z = zq.ZqPath(linear_params())
    # 150 ohm against 75 || 50 = 30 ohm: vdd / 6
    assert z.pad_voltage(CODES, ON1) == pytest.approx(VDD / 6, abs=1e-6)
    # level 2: 75 ohm against 150 || 50 = 37.5 ohm: vdd / 3; level 3: 50 against 50
    assert z.pad_voltage(CODES, {"mu0": 1, "mu1": 1, "md1": 1}) == pytest.approx(VDD / 3, abs=1e-6)
    assert z.pad_voltage(CODES, {"mu0": 1, "mu1": 1, "mu2": 1}) == pytest.approx(VDD / 2, abs=1e-6)
    # half the code: twice the resistance (a factor-2 slip in code / code_max would show)
    assert z.pad_voltage({"mu0": 9}, {"mu0": True}) == pytest.approx(VDD * 50 / 350, abs=1e-6)
    assert z.pad_voltage(CODES, {"md0": True, "md1": True}) == 0.0
    # the termination at trim 8 is 50 ohm: mu0 + mu1 + mu2 (50 ohm) against 25 ohm gives vdd / 3
    assert z.pad_voltage(CODES, {"mu0": 1, "mu1": 1, "mu2": 1}, term_trim=8) == pytest.approx(VDD / 3, abs=1e-6)


def test_compare_and_its_offset_sign():
    on = {"mu0": True, "mu1": True, "md1": True}       # exactly vdd / 3
    lo = dict(CODES, md1=21)                            # a little below
    hi = dict(CODES, md1=19)                            # a little above
    z = zq.ZqPath(linear_params())
    assert z.compare(1, hi, on) == 1 and z.compare(1, lo, on) == 0
    assert z.compare(0, lo, on) == 1 and z.compare(2, hi, on) == 0
    v_hi = z.pad_voltage(hi, on)
    # a positive offset raises the trip point: just above the reference is then 0
    z_off = zq.ZqPath(linear_params(offset=v_hi - VDD / 3 + 1e-4))
    assert z_off.compare(1, hi, on) == 0
    z_neg = zq.ZqPath(linear_params(offset=-(v_hi - VDD / 3) - 1e-3))
    assert z_neg.compare(1, lo, on) == 1


def test_bad_inputs_fail():
    z = zq.ZqPath(linear_params())
    with pytest.raises(ValueError):
        z.pad_voltage(dict(CODES, mu0=32), ON1)
    with pytest.raises(ValueError):
        z.compare(3, CODES, ON1)
    with pytest.raises(ValueError):
        z.pad_voltage(CODES, ON1, term_trim=16)
    p = linear_params()
    del p["zq"]["term_i"]
    with pytest.raises(pm.ParamsError):
        zq.ZqPath(p)
    p = linear_params()
    p["zq"]["v_pad"] = np.linspace(0.0, VDD / 2, 71)   # does not reach vdd
    with pytest.raises(pm.ParamsError):
        zq.ZqPath(p)


@pytest.mark.parametrize("part,key", [("zq", "refs_v"), ("link", "edges_v"), ("link", "slot_shift_s"),
                                      ("dac", "thr_v"), ("clock", "path_delay_s"), ("noise", "vn_rms_v")])
def test_missing_key_fails(part, key):
    p = synthetic.params()
    del p[part][key]
    with pytest.raises(pm.ParamsError, match=key):
        pm.validate(p)


@pytest.mark.parametrize("part,key,bad", [("zq", "i_pu_full", np.zeros((2, 71))), ("dac", "thr_v", np.zeros((4, 2, 128))),
                                          ("slicer", "offset_v", np.zeros((3, 4))),
                                          ("zq", "i_md0_full", np.zeros(70)),
                                          ("link", "levels_v", [0.0, 0.1, float("nan"), 0.3]),
                                          ("link", "edges_v", np.zeros((4, 3, 20))),
                                          ("link", "slot_shift_s", np.zeros((4, 3))),
                                          ("zq", "term_i", np.zeros((16, 70)))])
def test_wrong_shape_or_value_fails(part, key, bad):
    p = synthetic.params()
    p[part][key] = bad
    with pytest.raises(pm.ParamsError):
        pm.validate(p)


def test_three_point_known_answer_50_ohm():
    r = zq.solve_three_point(linear_params())
    e = r["exact"]
    # 250 ohm composite at vdd/6: 18 x 150 / 250 = 10.8; 100 ohm at vdd/3: 27; 50 ohm at vdd/2: 54
    assert e["C0"] == pytest.approx(10.8, abs=1e-4) and e["C1"] == e["C0"]
    assert e["C3"] == pytest.approx(27.0, abs=1e-4) and e["C6"] == pytest.approx(54.0, abs=1e-4)
    assert e["C_MU0"] == pytest.approx(18.0, abs=1e-3)
    assert e["C2"] == pytest.approx(20.0, abs=1e-3) and e["C5"] == pytest.approx(20.0, abs=1e-3)
    assert {k: r[k] for k in CODES} == CODES
    assert r["term_trim"] == 8 and not r["saturated"]
    assert np.allclose(r["levels_v"], [0, VDD / 6, VDD / 3, VDD / 2], atol=1e-5)
    assert r["rlm"] == pytest.approx(1.0, abs=1e-3)


def test_three_point_known_answer_55_ohm():
    r = zq.solve_three_point(linear_params(r_zq=55.0))
    # 275 ohm at vdd/6: 18 x 150 / 275 = 9.818 units -> C_MU0 = 16.36 -> 16 (168.75 ohm);
    # md0 || 55 = 168.75 / 5 -> md0 = 87.35 ohm = code 20 x 75 / 87.35 = 17.17 -> 17
    c0 = 18 * 150 / 275
    assert r["exact"]["C0"] == pytest.approx(c0, abs=1e-4)
    assert r["exact"]["C_MU0"] == pytest.approx(5 / 3 * c0, abs=1e-3)
    r_md0 = 1 / (1 / (150 * 18 / 16 / 5) - 1 / 55)
    assert r["exact"]["C2"] == pytest.approx(20 * 75 / r_md0, abs=1e-3)
    assert r["mu0"] == 16 and r["md0"] == 17
    # the loop's integers: C0 from below is 10 (first code above), C1 from above 9: (10 + 9) x 5/6 = 15.8 -> 16
    assert r["loop"]["C0"] == 10 and r["loop"]["C1"] == 9 and r["loop"]["mu0"] == 16
    # termination, as the logic takes it: the loop's pull-up at C3 + C4 = 25 + 24 units (55.1 ohm) holds the pad
    # at vdd/3 for rx_term = 55.2 ohm (trim 6.11): the first trim below it is 7 (the nearest to 55 ohm would be 6)
    assert r["term_trim"] == 7 and r["loop"]["term_trim"] == 7


def test_logic_loop_small_resistor_stops_at_the_saturated_search():
    # 15 ohm: C0 and C1 find a crossing (37, 36: mu0 = 5/6 x 73 = 61 -> clamped to 31), then md0 against that too
    # weak mu0 turns at its first code (the pad is already below vdd/6): the loop stops there; mu0 from C0 + C1,
    # md0 from C2 (0), every other code at the logic's reset value, the trim too
    lp = zq.logic_loop(zq.ZqPath(linear_params(r_zq=15.0)))
    assert lp["sat_search"] == "C2" and lp["range"]
    assert (lp["counts"]["C0"], lp["counts"]["C1"], lp["counts"]["C2"]) == (37, 36, 0)
    assert lp["codes"] == dict(zq.LOGIC_RESET_CODES, mu0=31, md0=0)
    assert lp["term_trim"] == zq.LOGIC_RESET_TRIM
    assert [n for n, r in lp["ran"].items() if r] == ["C0", "C1", "C2"]
    # codes kept from before a failed calibration are the ones given (not the reset values)
    prev = dict(mu0=1, mu1=2, mu2=3, md0=4, md1=5)
    lp2 = zq.logic_loop(zq.ZqPath(linear_params(r_zq=15.0)), prev_codes=prev, prev_trim=11)
    assert lp2["codes"] == dict(prev, mu0=31, md0=0) and lp2["term_trim"] == 11


def test_logic_loop_large_resistor_saturates_the_trim_and_the_model_says_so():
    # 300 ohm: every driver search finds its crossing at low codes; the termination at trim 0 is already below
    # 300 ohm, so the trim search turns at its first code: saturated, and solve_three_point counts it
    lp = zq.logic_loop(zq.ZqPath(linear_params(r_zq=300.0)))
    assert lp["sat_search"] == "term" and lp["range"] and lp["term_trim"] == 0
    assert all(lp["ran"].values())
    r = zq.solve_three_point(linear_params(r_zq=300.0))
    assert r["saturated"] and r["term_trim"] == 0
    # in range: nothing saturates, and the loop's codes are those of solve_three_point's loop at 50 ohm
    lp50 = zq.logic_loop(zq.ZqPath(linear_params()))
    assert lp50["sat_search"] is None and not lp50["range"] and lp50["term_trim"] == 8
    assert lp50["comparisons"] > 0


def test_three_point_saturates_on_a_small_resistor():
    r = zq.solve_three_point(linear_params(r_zq=15.0))
    assert r["saturated"]
    assert all(0 <= r[k] <= 31 for k in CODES)


def test_synthetic_codes_near_the_cell():
    r = zq.solve_three_point(synthetic.params())
    for k in ("mu0", "mu1", "mu2"):
        assert abs(r[k] - 18) <= 2
    for k in ("md0", "md1"):
        assert abs(r[k] - 20) <= 2
    lv = np.array(r["levels_v"])
    assert np.allclose(lv, [0, VDD / 6, VDD / 3, VDD / 2], atol=3e-3)
    # the logic's trim point: the first trim at or below the resistor at vdd/3 against the pull-up at C3 + C4
    # (27 + 26 of 93, a little stronger than 50 ohm there), one above the trim nearest 50 ohm at vdd/2 (8)
    assert r["term_trim"] == 9
    assert np.argmin(np.abs(np.asarray(r["exact"]["term_r_ohm"]) - 50.0)) == 8
    gaps = np.diff(lv)
    assert r["rlm"] == pytest.approx(gaps.min() / gaps.mean()) and r["rlm"] > 0.95
    # a larger resistor needs less conductance: every pull-up code falls
    r2 = zq.solve_three_point(synthetic.params(r_zq=60.0))
    assert all(r2[k] < r[k] for k in ("mu0", "md0")) and r2["exact"]["C6"] < r["exact"]["C6"]


def test_params_round_trip(tmp_path):
    p = synthetic.params()
    pm.save(p, tmp_path / "p.json")
    q = pm.load(tmp_path / "p.json")
    assert zq.ZqPath(q).pad_voltage(CODES, ON1) == pytest.approx(zq.ZqPath(p).pad_voltage(CODES, ON1))
    broken = copy.deepcopy(q)
    broken["zq"]["v_pad"] = broken["zq"]["v_pad"][::-1]
    with pytest.raises(pm.ParamsError):
        pm.validate(broken)


def test_offset_a_reference_is_used_where_given():
    """comparator_offsets_v (one a reference) overrides the single offset, each at its own rsel; a garbled one fails."""
    import copy
    from model import synthetic, zq as mzq
    from model.params import ParamsError
    p = synthetic.params()
    codes = {"mu0": 18, "mu1": 18, "mu2": 18, "md0": 0, "md1": 0}
    on = {"mu0": True, "mu1": True, "mu2": True, "md0": False, "md1": False}
    path = mzq.ZqPath(p)
    v = path.pad_voltage(codes, on)
    q = copy.deepcopy(p)
    # put the reference at VDDQ/2 just below the pad by its own offset, and the others far above
    q["zq"]["comparator_offsets_v"] = [0.5, 0.5, v - p["zq"]["refs_v"][2] - 1e-4]
    assert mzq.ZqPath(q).compare(2, codes, on) == 1
    q["zq"]["comparator_offsets_v"] = [0.5, 0.5, v - p["zq"]["refs_v"][2] + 1e-4]
    assert mzq.ZqPath(q).compare(2, codes, on) == 0
    assert mzq.ZqPath(q).compare(0, codes, on) == 0       # rsel 0 takes its own (large) offset, not rsel 2's
    q["zq"]["comparator_offsets_v"] = [0.0, 0.0]
    with pytest.raises(ParamsError):
        mzq.ZqPath(q)
