"""Known-answer cases of the port note's parts: the one-point calibration (model/zq.py one_point), the bench's deck
and figure names (blocks/port_note.py) and the figures table's readers and counts (docs/make_port_note_figures.py).
No ngspice.

The ZQ path is the linear one of tests/test_model_zq.py: a pull-up of composite code c is 2700 / c ohm (150 ohm a
branch at code 18), md0 1500 / n, md1 3000 / n, so md0 + md1 at code n is 1000 / n. With the ZQ resistor at 52 ohm
the pad crosses VDDQ/2 where 2700 / c = 52, c = 51.92: the first code above is C_1P = 52, each pull-up gets
round(52 / 3) = 17 (17.33); that pull-up is 2700 / 51 = 52.94 ohm, and the pull-down (resistor off) pulls the pad
below VDDQ/2 once 1000 / n < 52.94, n > 18.89: n = 19.
"""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "docs"))

import make_port_note_figures as mpf       # noqa: E402
from blocks import common, port_note       # noqa: E402
from model import params as pm, zq        # noqa: E402
from tests.test_model_zq import VDD, linear_params   # noqa: E402


def path(r_zq=52.0, offsets=None, md0=1.0, md1=1.0):
    p = linear_params(r_zq=r_zq)
    if offsets is not None:
        p["zq"]["comparator_offsets_v"] = offsets
    p["zq"]["i_md0_full"] = np.asarray(p["zq"]["i_md0_full"]) * md0
    p["zq"]["i_md1_full"] = np.asarray(p["zq"]["i_md1_full"]) * md1
    return zq.ZqPath(p)


# ---- model/zq.py one_point ---------------------------------------------------------------------------------
def test_one_point_known_answer():
    r = zq.one_point(path())
    assert r["sat_search"] is None
    assert r["counts"] == {"C_1P": 52, "n_pd": 19}
    assert r["codes"] == dict(mu0=17, mu1=17, mu2=17, md0=19, md1=19)
    # a loop's comparisons: codes 0..52, then 0..19
    assert r["comparisons"] == 53 + 20


def test_one_point_rounds_to_nearest_and_shares_equally():
    # 50 ohm: the crossing is at 54 exactly, the pad equal to the reference is not above it: C_1P = 55,
    # 55 / 3 = 18.33 -> 18 each; the pull-up 2700 / 54 = 50 ohm, the pull-down 1000 / 20 = 50 ohm is equal (not
    # below), so n = 21 ... unless the 1 Mohm open tips it: it lowers the pad, so n = 20 is already below
    r = zq.one_point(path(r_zq=50.0))
    assert r["counts"]["C_1P"] == 55
    assert r["codes"]["mu0"] == r["codes"]["mu1"] == r["codes"]["mu2"] == 18
    assert r["codes"]["md0"] == r["codes"]["md1"] == r["counts"]["n_pd"] == 20
    # the nearest integer, neither floor nor ceiling: 47 ohm: 2700 / 47 = 57.4 -> C_1P = 58, 58 / 3 = 19.33 -> 19
    # (a ceiling gives 20); 49 ohm: 55.1 -> 56, 18.67 -> 19 (a floor gives 18)
    assert zq.one_point(path(r_zq=47.0))["codes"]["mu0"] == 19
    assert zq.one_point(path(r_zq=49.0))["codes"]["mu2"] == 19


def test_one_point_uses_the_half_reference_and_its_offset_sign():
    # only reference 2's offset matters (large ones on 0 and 1 move nothing)
    r = zq.one_point(path(offsets=[0.05, -0.05, 0.0]))
    assert r["codes"] == dict(mu0=17, mu1=17, mu2=17, md0=19, md1=19)
    # +1 mV: the pad must pass 0.351 V: code 52 gives 0.35026, 53 gives 0.35359 -> C_1P = 53, 18 each (17.67);
    # the pull-up is then 50 ohm and the pull-down must be under 50.29 ohm: n = 20
    r = zq.one_point(path(offsets=[0.0, 0.0, 1e-3]))
    assert r["counts"] == {"C_1P": 53, "n_pd": 20}
    assert r["codes"]["mu0"] == 18
    # -4 mV: 0.346 V: code 51 gives 0.34686 -> C_1P = 51, 17 each; the pad below 0.346 V against 52.94 ohm needs
    # the pull-down under 51.75 ohm: n = 20
    r = zq.one_point(path(offsets=[0.0, 0.0, -4e-3]))
    assert r["counts"] == {"C_1P": 51, "n_pd": 20}
    assert r["codes"]["mu1"] == 17


def test_one_point_pull_down_is_md0_and_md1_together():
    # md1 dead: md0 alone must be under 52.94 ohm: 1500 / n, n = 29 (a pull-down of md0 alone would show here)
    r = zq.one_point(path(md1=0.0))
    assert r["codes"]["md0"] == r["codes"]["md1"] == 29
    # md0 dead: md1 alone would need n = 57: the search reaches 31 without turning and saturates
    r = zq.one_point(path(md0=0.0))
    assert r["sat_search"] == "n_pd"
    assert r["codes"]["md0"] is None and r["codes"]["md1"] is None
    assert r["codes"]["mu0"] == 17


def test_one_point_saturates_on_a_resistor_out_of_reach():
    # 5 ohm: all 93 codes (29 ohm) leave the pad at 0.10 V
    r = zq.one_point(path(r_zq=5.0))
    assert r["sat_search"] == "C_1P"
    assert all(v is None for v in r["codes"].values())


def test_one_point_leaves_the_path_unchanged():
    z = path()
    zq.one_point(z)
    assert z.r_zq == 52.0


def test_one_point_bad_input_fails():
    p = linear_params()
    p["zq"]["i_md0_full"] = np.asarray(p["zq"]["i_md0_full"], dtype=float)
    p["zq"]["i_md0_full"][3] = np.nan
    with pytest.raises(pm.ParamsError):
        zq.ZqPath(p)
    with pytest.raises(AttributeError):
        zq.one_point(None)


# ---- blocks/port_note.py -----------------------------------------------------------------------------------
CODES3 = dict(mu0=18, mu1=19, mu2=18, md0=20, md1=23)


def test_cap_deck_segments_follow_the_codes():
    text = port_note.cap_deck("/h.sp", "/n.sp", VDD, CODES3)
    lines = text.splitlines()
    # mu0 = 18 = 0b10010: the segments of weight 2 and 16 enabled; the conducting pull-up has a3 low, a4 high
    pu_on = [ln for ln in lines if ln.startswith("Xpu_on_s")]
    assert pu_on == [f"Xpu_on_s{k} lo chi {'chi' if k in (1, 4) else 'lo'} p_pu_on vdd 0 tx_driver_puseg w={2 ** k}"
                     for k in range(5)]
    assert all(" chi lo " in ln for ln in lines if ln.startswith("Xpu_off_s"))
    # md1 = 23 = 0b10111, the md1 unit (nf=5 r=2000 k=1), conducting with a3 low
    pd_on = [ln for ln in lines if ln.startswith("Xpd_on_s")]
    assert pd_on == [f"Xpd_on_s{k} lo {'chi' if k in (0, 1, 2, 4) else 'lo'} p_pd_on vdd 0 tx_driver_pdseg "
                     f"w={2 ** k} nf=5 r=2000 k=1" for k in range(5)]
    for n in port_note.CAP_CASES:
        assert f'echo "cap_{n}_ff = $&x"' in text
        assert f"Ia_{n} 0 p_{n} dc 0 ac 1" in text
    # the capacitance from the imaginary part of 1/V, at the stated frequency, in fF
    assert "imag(y)/(2*pi*1e+09))*1e15" in text


def test_cap_deck_bad_code_fails():
    with pytest.raises(common.MeasureError):
        port_note.cap_deck("/h.sp", "/n.sp", VDD, dict(CODES3, md1=32))
    with pytest.raises(KeyError):
        port_note.cap_deck("/h.sp", "/n.sp", VDD, {k: v for k, v in CODES3.items() if k != "md0"})


def test_driver_figures_names_and_units():
    drv = {"zout_ohm": [47.0, 51.0, 49.0, 50.0], "zout_min_ohm": 47.0, "zout_max_ohm": 51.0,
           "levels_near_v": [0.0, 0.1, 0.2, 0.3], "levels_far_v": [0.0, 0.09, 0.19, 0.29], "rlm": 0.95,
           "rlm_near": 0.97}
    f = port_note.driver_figures("1p", drv)
    assert f["zout_1p_level1_ohm"] == 51.0 and f["zout_1p_min_ohm"] == 47.0 and f["zout_1p_max_ohm"] == 51.0
    assert f["near_1p_level3_mv"] == pytest.approx(300.0, rel=1e-12)
    assert f["far_1p_level1_mv"] == pytest.approx(90.0, rel=1e-12)
    # near and far are not swapped
    assert f["rlm_near_1p"] == 0.97 and f["rlm_far_1p"] == 0.95


# ---- docs/make_port_note_figures.py --------------------------------------------------------------------------
def full_log(tmp_path, drop=None, twice=None):
    lines = [f"{n} = {k + 1}.5" for k, n in enumerate(mpf.required_names()) if n != drop]
    if twice:
        lines.append(f"{twice} = 7")
    p = tmp_path / "command.log"
    p.write_text("# a stage line\n" + "\n".join(lines) + "\n")
    return str(p)


def test_read_log_known_and_missing(tmp_path):
    names = mpf.required_names()
    f = mpf.read_log(full_log(tmp_path))
    assert f[names[0]] == 1.5 and f[names[-1]] == len(names) + 0.5
    with pytest.raises(mpf.FiguresError):
        mpf.read_log(full_log(tmp_path, drop="rlm_far_1p"))
    with pytest.raises(mpf.FiguresError):
        mpf.read_log(full_log(tmp_path, twice="rlm_far_3p"))
    with pytest.raises(mpf.FiguresError):
        mpf.read_log(str(tmp_path / "none.log"))


def test_read_time(tmp_path):
    p = tmp_path / "t.time"
    p.write_text("\tUser time (seconds): 20.50\n\tSystem time (seconds): 0.70\n"
                 "\tElapsed (wall clock) time (h:mm:ss or m:ss): 1:02.5\n")
    assert mpf.read_time(str(p)) == (pytest.approx(62.5), pytest.approx(21.2))
    assert mpf.read_time(str(tmp_path / "absent")) == (None, None)
    p.write_text("garbled\n")
    with pytest.raises(mpf.FiguresError):
        mpf.read_time(str(p))


def test_branch_r_over_levels():
    v = np.linspace(0.0, VDD, 71)
    # linear branches: the same resistance everywhere
    lin = {"v_pad": v, "i_pu_full": [(VDD - v) / 87.0] * 3, "i_md0_full": v / 48.0, "i_md1_full": v / 96.0}
    r = mpf.branch_r_over_levels(lin, VDD)
    for b in mpf.BRANCHES:
        assert r[b] == pytest.approx([1.0, 1.0, 1.0], abs=1e-9)
    # a pull-down whose resistance is 40 + 100 v ohm: at vdd/6, vdd/3 over vdd/2: 51.67 / 75, 63.33 / 75; a
    # pull-up of 60 + 100 (vdd - v): (60 + 58.33) / 95, (60 + 46.67) / 95 -- rising, not falling, towards vdd/2
    # would be a swapped drop
    lin["i_md0_full"] = v / (40.0 + 100.0 * v)
    lin["i_pu_full"] = [(VDD - v) / (60.0 + 100.0 * (VDD - v))] * 3
    r = mpf.branch_r_over_levels(lin, VDD)
    assert r["md0"][:2] == pytest.approx([(40 + 100 * VDD / 6) / 75, (40 + 100 * VDD / 3) / 75], rel=1e-3)
    assert r["mu0"][:2] == pytest.approx([(60 + 100 * 5 * VDD / 6) / 95, (60 + 100 * 2 * VDD / 3) / 95], rel=1e-3)
    bad = dict(lin, i_md1_full=np.zeros_like(v))
    with pytest.raises(mpf.FiguresError):
        mpf.branch_r_over_levels(bad, VDD)


def test_count_driver_of_the_cell():
    # cells/tx_driver.sp's header: a pull-up unit of 4 pmos_lvt + 3 nmos_slvt fins and 450 ohm, md1's of 5 fins and
    # 2000 ohm, md0's of 10 fins and 1000 ohm; 31 units a branch
    c = mpf.count_driver(os.path.join(ROOT, "cells", "tx_driver.sp"))
    assert c["mu0"]["output"] == {"pmos_lvt": 124, "nmos_slvt": 93}
    assert c["md1"]["output"] == {"nmos_slvt": 155}
    assert c["md0"]["output"] == {"nmos_slvt": 310}
    assert c["mu2"]["segments"]["resistors"] == [450, 225, 112.5, 56.25, 28.125]
    assert c["md0"]["segments"]["resistors"] == [1000, 500, 250, 125, 62.5]
    # the chains: on a pull-up two of three inverters, 1, 3, 12 fins (P and N each) from muK to the NMOS gate path and
    # 1, 4, 18 from muKb to the PMOS gate path; on md1 an inverter of 1 and two skewed ones, P 3 / N 6 and P 18 / N 10
    assert sum(c["mu1"]["chain"]["fins"].values()) == 2 * (1 + 3 + 12) + 2 * (1 + 4 + 18)
    assert sum(c["md1"]["chain"]["fins"].values()) == 2 * 1 + (3 + 6) + (18 + 10)


def test_count_devices_synthetic(tmp_path):
    text = "\n".join([
        ".subckt leaf a b w=1 nf=2",
        "Nm1 a b 0 0 nmos_lvt l=20n nfin={nf*w}",
        "Nm2 a b 0 0 pmos_lvt l=20n nfin=3",
        "Rs a b {100/w*rscale}",
        ".ends",
        ".subckt top a b",
        "Xl0 a b leaf w=1",
        "Xl1 a b leaf w=4 nf=3",
        ".ends"])
    subs = mpf.parse_subckts(text)
    c = mpf.count_devices(subs, "top")
    assert c["fins"] == {"nmos_lvt": 2 + 12, "pmos_lvt": 6}
    assert c["resistors"] == [100, 25]
    with pytest.raises(mpf.FiguresError):
        mpf.count_devices(subs, "absent")
    with pytest.raises(mpf.FiguresError):
        mpf.count_devices(mpf.parse_subckts(text.replace("{nf*w}", "{__import__('os')}")), "top")


def test_one_point_exact_known_answer():
    # C* = 2700 / 52; against 3 x 17 = 51 codes (52.94 ohm) n* = 1000 / 52.94 = 18.89; against C* / 3 (52 ohm)
    # n* = 1000 / 52 = 19.23 (the 1 Mohm open moves them by under 1e-4)
    ex = zq.one_point_exact(path(), 17)
    assert ex["c1p"] == pytest.approx(2700 / 52, rel=1e-6)
    assert ex["n_at_code"] == pytest.approx(1000 / (2700 / 51), rel=1e-3)
    assert ex["n_at_exact"] == pytest.approx(1000 / 52, rel=1e-3)
    # out of reach: no crossing
    ex = zq.one_point_exact(path(r_zq=5.0), 17)
    assert ex["c1p"] is None and ex["n_at_exact"] is None


def test_targets_at_codes():
    p = linear_params()
    t = mpf.targets_at_codes(p, dict(mu0=18, mu1=18, mu2=18, md0=20, md1=20))
    assert t == pytest.approx({"mu012_l3": 50.0, "mu01_l2": 75.0, "mu0_l1": 150.0, "md0_l1": 75.0,
                               "md1_l2": 150.0}, rel=1e-6)
    # unequal codes, each branch its own: mu0 at 9 is 300 ohm, md1 at 10 is 300 ohm, md0 at 40 would be out of range
    t = mpf.targets_at_codes(p, dict(mu0=9, mu1=18, mu2=27, md0=20, md1=10))
    assert t["mu0_l1"] == pytest.approx(300.0, rel=1e-6)
    assert t["md1_l2"] == pytest.approx(300.0, rel=1e-6)
    assert t["mu01_l2"] == pytest.approx(100.0, rel=1e-6)
    assert t["mu012_l3"] == pytest.approx(2700 / 54, rel=1e-6)
    with pytest.raises(mpf.FiguresError):
        mpf.targets_at_codes(p, dict(mu0=18, mu1=18, mu2=18, md0=40, md1=20))
    with pytest.raises(mpf.FiguresError):
        mpf.targets_at_codes(p, dict(mu0=18, mu1=18, mu2=18, md0=20))
