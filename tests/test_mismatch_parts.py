"""Known-answer cases for the mismatch bench's newer parts: the CTLE's and the ZQ comparator's draws, the DAC's
threshold parts, the ZQ comparator's bisection and figures, the adaptation's bookkeeping, the runner's CPU."""
import os
import re
import stat

import numpy as np
import pytest

from blocks.common import SimError
from mismatch import adapt as A
from mismatch import draw as D
from mismatch_stub import WholeFiles
from mismatch import run as RUN
from mismatch import search as S
from mismatch import zq_part as Z

CASES = os.path.join(os.path.dirname(__file__), "cases")
WHOLE = WholeFiles("n", "m")          # the netlist and the mismatched copies, included whole


# ---- draws ----------------------------------------------------------------------------------------------------
def test_ctle_drawn_after_slicers_and_dacs_leaves_them_unchanged():
    nf_s, nf_d, nf_c = [8, 8, 2], [4, 4], [60, 192, 8]
    a = D.seed_draws(np.random.default_rng(1003), nf_s, nf_d)
    b = D.seed_draws(np.random.default_rng(1003), nf_s, nf_d, nf_c)
    assert list(b)[-1] == ("ctle",) and len(b) == 17
    for k in a:
        assert np.array_equal(a[k], b[k])
    rng = np.random.default_rng(1003)
    rng.standard_normal(4 * (3 * 3 + 2))                    # the slicers' and DACs' values come first
    want = rng.standard_normal(3) * 15e-3 / np.sqrt(nf_c)
    assert np.max(np.abs(b[("ctle",)] - want)) < 1e-15


def test_zq_seeds_have_their_own_rule():
    assert len(D.ZQ_SEEDS) == 20 and D.ZQ_SEEDS[0] == ("zq_seed_01", 2001) and D.ZQ_SEEDS[-1] == ("zq_seed_20", 2020)
    assert not set(s for _, s in D.ZQ_SEEDS) & set(s for _, s in D.SEEDS)


# ---- the DAC's threshold parts --------------------------------------------------------------------------------
DAC_TEXT = """
.subckt part c0 c1 c2 c3 c4 c5 c6 p n vdd vss
Nx1 p c0 vss vss nmos_slvt l=20n nfin=4
Nx2 n c6 vss vss nmos_slvt l=20n nfin=4
.ends
.subckt rx_refdac cl0 cl1 cl2 cl3 cl4 cl5 cl6 cm0 cm1 cm2 cm3 cm4 cm5 cm6 ch0 ch1 ch2 ch3 ch4 ch5 ch6 rlp rln rmp rmn rhp rhn vdd vss
Xlo cl0 cl1 cl2 cl3 cl4 cl5 cl6 rlp rln vdd vss part
Xmid cm0 cm1 cm2 cm3 cm4 cm5 cm6 rmp rmn vdd vss part
Xhi ch0 ch1 ch2 ch3 ch4 ch5 ch6 rhp rhn vdd vss part
.ends
"""


def test_dac_parts_map_each_threshold():
    subs = D.read_subckts(DAC_TEXT)
    assert D.dac_parts(subs) == [("xlo", "part"), ("xmid", "part"), ("xhi", "part")]
    copy = D.read_subckts(D.mismatched_copy(subs, "rx_refdac", "s01p2", [1e-3] * 6))
    for inst, sub in D.dac_parts(subs):
        assert f"{sub}_s01p2_{inst}" in copy                  # the name the final decks instantiate


def test_dac_parts_refuse_a_crossed_instance():
    bad = DAC_TEXT.replace("Xmid cm0 cm1 cm2 cm3 cm4 cm5 cm6 rmp rmn", "Xmid cm0 cm1 cm2 cm3 cm4 cm5 cm6 rmn rmp")
    with pytest.raises(ValueError):
        D.dac_parts(D.read_subckts(bad))
    with pytest.raises(ValueError):
        D.dac_parts(D.read_subckts(DAC_TEXT.replace("Xhi ch0", "Rhi ch0")))

    with pytest.raises(ValueError):                            # a 6-bit DAC (one code pin a threshold short)
        D.dac_parts(D.read_subckts(DAC_TEXT.replace(" cl6", "").replace(" cm6", "").replace(" ch6", "")))


def test_dac_parts_of_the_cell():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    subs = D.read_subckts(open(os.path.join(root, "cells", "rx_refdac.sp")).read())
    assert D.dac_parts(subs) == [("xlo", "rx_refdac_thr"), ("xmid", "rx_refdac_thr"), ("xhi", "rx_refdac_thr")]


def test_slicer_deck_with_one_threshold_part_of_the_dac():
    case = {"name": "es01p0t2", "sub": "rx_slicer_s01p0t2", "values": [0.0, 0.001, 0.002], "cm_in": 0.15,
            "ref": ("dac", "ds01p0t2", 2), "trim": 32}
    dac = {"inst": "ds01p0t2", "sub": "part_s01p0_xhi", "thr": 2, "codes": [0, 63, 37]}
    deck, _ = S.slicer_deck("t", "h", WHOLE, [case], [dac], 0.665)
    pins = re.findall(r"^Rc_ds01p0t2_(\d)(\d) (\S+) ", deck, re.M)
    assert [(int(t), int(b)) for t, b, _ in pins] == [(2, b) for b in range(7)]     # threshold 2's pins only
    assert [src for _, _, src in pins] == ["vdd" if (37 >> b) & 1 else "0" for b in range(7)]   # LSB first
    x = [l for l in deck.splitlines() if l.startswith("xds01p0t2 ")][0].split()
    assert x[-1] == "part_s01p0_xhi" and x[8:10] == ["ds01p0t2_rhp", "ds01p0t2_rhn"]
    s = [l for l in deck.splitlines() if l.startswith("xes01p0t2 ")][0].split()
    assert s[3:5] == ["ds01p0t2_rhp", "ds01p0t2_rhn"]      # refp, refn of the slicer


# ---- the CTLE ------------------------------------------------------------------------------------------------
def test_ctle_deck_and_shifts():
    deck, names = S.ctle_deck("t", "h", WHOLE, ["rx_ctle", "rx_ctle_s01"], [0.01, 0.12, 0.23, 0.34], 0.665)
    assert names[:2] == ["l_0_0", "cm_0_0"] and len(names) == 16
    assert re.search(r"^vpad1_3 pad1_3 0 0\.340000$", deck, re.M)
    assert re.search(r"^xctle1_2 pad1_2 vref1_2 ib1_2 op1_2 on1_2 0 vdd 0 rx_ctle_s01$", deck, re.M)
    nom = [-0.11, -0.04, 0.04, 0.115]
    dv = RUN.ctle_shifts(nom, {"seed_01": [-0.107, -0.0385, 0.0425, 0.1152], "seed_02": [-0.112, -0.04, 0.04, 0.11]})
    assert np.max(np.abs(dv["seed_01"] - [3e-3, 1.5e-3, 2.5e-3, 0.2e-3])) < 1e-9
    assert np.max(np.abs(dv["seed_02"] - [-2e-3, 0, 0, -5e-3])) < 1e-9
    with pytest.raises(Exception):
        RUN.ctle_shifts(nom, {"seed_03": [-0.11, 0.05, 0.04, 0.115]})        # levels that do not rise


def test_key_of():
    keys = [("seed_01", 0, 0), ("seed_12", 3, 2)]
    assert RUN.key_of("os12p3t2", keys) == ("seed_12", 3, 2)
    with pytest.raises(KeyError):
        RUN.key_of("os02p0t0", keys)


# ---- the ZQ comparator's bisection ----------------------------------------------------------------------------
def run_bisection(flip, centre=0.1):
    b = Z.Bisection(centre)
    n = 0
    while b.next_j() is not None:
        j = b.next_j()
        b.record(j, int(b.value(j) > flip))
        n += 1
    return b.flip(), n


@pytest.mark.parametrize("off", [3.1e-3, -7.9e-3, 0.26e-3, -0.24e-3, 12.3e-3, -21.6e-3, 41.0e-3])
def test_bisection_finds_the_flip_within_a_quarter_millivolt(off):
    f, n = run_bisection(0.1 + off)
    assert abs(f - (0.1 + off)) <= 0.25e-3 + 1e-12
    if abs(off) < 8e-3:
        assert n <= 7                                       # six or seven decisions inside the span


def test_bisection_fails_beyond_its_extensions_and_on_disorder():
    with pytest.raises(SimError):
        run_bisection(0.1 + 80e-3)
    b = Z.Bisection(0.1)
    b.record(0, 1)
    with pytest.raises(SimError):
        b.record(5, 0)                                      # 0 above a 1: the decisions do not rise with the input
    with pytest.raises(ValueError):
        b.record(-3, 2)
    with pytest.raises(ValueError):
        Z.Bisection(0.1).flip()                             # not ended


def test_comparator_offsets_with_known_comparators():
    refs = [0.111, 0.222, 0.333]
    true = {"zq_seed_01": [-15.4e-3, -8.1e-3, -4.9e-3], "zq_seed_02": [2.6e-3, 0.1e-3, 1.1e-3],
            "nominal": [0.2e-3, -0.3e-3, -0.7e-3]}

    class FakeRunner:
        jobs, cpu = 1, 0.0

        def run(self, items):
            out = []
            for _, deck, names in items:
                vals = {}
                for nm in names:
                    s = nm[2:]
                    v = float(re.search(rf"^Vz_{s} zg_{s} 0 (\S+)$", deck, re.M).group(1))
                    sub = re.search(rf"^Xc_{s} .* (\S+)$", deck, re.M).group(1)
                    n = {"zq_comparator_z01": "zq_seed_01", "zq_comparator_z02": "zq_seed_02",
                         "zq_comparator": "nominal"}[sub]
                    k = int(s[-1])
                    vals[nm] = 0.665 if v > refs[k] + true[n][k] else 1e-4
                out.append(vals)
            return out

    comps = {"zq_seed_01": "zq_comparator_z01", "zq_seed_02": "zq_comparator_z02", "nominal": "zq_comparator"}
    offs, rounds = Z.comparator_offsets(FakeRunner(), "h", WHOLE, 0.665, comps, refs, [0.0, 0.0, 0.0])
    for n in comps:
        for k in range(3):
            assert abs(offs[n][k] - true[n][k]) <= 0.25e-3 + 1e-12, (n, k)
    assert rounds <= 13


def test_decision_deck_timing():
    deck, names = Z.decision_deck("t", "h", WHOLE, [{"name": "zs01r1", "sub": "zq_comparator_z01", "rsel": 1,
                                                     "v_pad": 0.2215}], 0.665)
    assert names == ["z_zs01r1"]
    clk = re.search(r"^Vclk ckg 0 pulse\(\{vdd\} 0 (\S+)p 15p 15p (\S+)p (\S+)p\)$", deck, re.M)
    fall = float(clk.group(1)) * 1e-12 + 7.5e-12                 # mid-swing of the falling edge
    rise = fall + float(clk.group(2)) * 1e-12 + 15e-12
    assert abs(fall - 0.1e-9) < 1e-15 and abs(rise - Z.T_EDGE) < 1e-15
    assert abs(Z.T_EDGE - (0.1e-9 + 4.571428e-9 / 2)) < 1e-14
    at = float(re.search(r"find v\(out_zs01r1\) at=(\S+)p", deck).group(1)) * 1e-12
    assert abs(at - (Z.T_EDGE + 0.2e-9)) < 1e-15
    assert re.search(r"^Vz_zs01r1 zg_zs01r1 0 0\.221500000$", deck, re.M)
    assert re.search(r"^Vr0_zs01r1 r0g_zs01r1 0 \{vdd\*1\}$", deck, re.M)         # rsel = 01
    assert re.search(r"^Vr1_zs01r1 r1g_zs01r1 0 \{vdd\*0\}$", deck, re.M)
    assert re.search(r"^Xc_zs01r1 .* zq_comparator_z01$", deck, re.M)
    assert "gminsteps=0" not in deck                      # plain Newton left one mismatched comparator at NaN
    with pytest.raises(ValueError):
        Z.decision_deck("t", "h", WHOLE, [{"name": "a", "sub": "x", "rsel": 3, "v_pad": 0.1}], 0.665)


# ---- the ZQ figures -------------------------------------------------------------------------------------------
def test_zout_per_seed_and_worst_both_orders():
    k1, k2 = (21, 26, 27, 25, 23, 13), (24, 26, 27, 24, 24, 13)
    zouts = {k1: [49.3, 51.9, 53.5, 51.7], k2: [49.98, 51.29, 50.69, 49.89]}
    codes = {"zq_seed_01": k1, "zq_seed_02": k2, "zq_seed_03": k2}
    per = Z.zout_per_seed(codes, zouts)
    assert per["zq_seed_01"] == (49.3, 53.5) and per["zq_seed_03"] == (49.89, 51.29)
    assert Z.worst_zout_seed(per) == ("zq_seed_01", 53.5)
    assert Z.worst_zout_seed(dict(reversed(list(per.items())))) == ("zq_seed_01", 53.5)
    per["zq_seed_04"] = (45.9, 50.0)                            # 4.1 ohm low beats 3.5 ohm high
    assert Z.worst_zout_seed(per) == ("zq_seed_04", 45.9)
    with pytest.raises(ValueError):
        Z.zout_per_seed({"zq_seed_05": (1, 2, 3, 4, 5, 6)}, zouts)
    with pytest.raises(ValueError):
        Z.worst_zout_seed({"a": (float("nan"), 50.0)})


def test_seed_zq_part_and_code_key():
    nom = {"refs_v": [0.1, 0.2, 0.3], "comparator_offset_v": 0.0, "comparator_offsets_v": [0.0, 0.0, 0.0]}
    z = Z.seed_zq_part(nom, [-3e-3, 1e-3, 5e-3])
    assert z["comparator_offsets_v"] == [-3e-3, 1e-3, 5e-3] and abs(z["comparator_offset_v"] - 1e-3) < 1e-15
    assert nom["comparator_offsets_v"] == [0.0, 0.0, 0.0]       # the nominal part is left as it was
    assert Z.code_key({"mu0": 26, "mu1": 24, "mu2": 26, "md0": 27, "md1": 24, "term_trim": 13}) == \
        (26, 24, 26, 27, 24, 13)


# ---- the adaptation's bookkeeping -----------------------------------------------------------------------------
def make_adaptation(tmp_path, train):
    thr = np.tile(np.linspace(-0.2, 0.2, 128), (3, 1))
    link = {"dac": {"thr_v": np.tile(thr, (4, 1, 1)).tolist()}, "slicer": {"offset_v": np.zeros((4, 3)).tolist()}}
    tgt = {"seed_01": np.array([[-0.09, 0.0, 0.09]] * 4)}
    return A.Adaptation(None, "h", WHOLE, 0.665, str(tmp_path), [("seed_01", 1001)], [0], {"seed_01": link}, tgt,
                        thr, train, 43)


def test_adaptation_trains_a_changed_model_only(tmp_path):
    calls = []

    def train(ps, wd, steps, overrides):
        calls.append(ps["slicer"]["offset_v"][0])
        assert steps == ("threshold",) and overrides == {"delay": 43}
        return {"status": "pass", "dac": [[10, 31, 52]] * 4}

    ad = make_adaptation(tmp_path, train)
    off = {("seed_01", 0, t): 1e-3 * t for t in range(3)}
    assert ad.adapt("seed_01", off, "r0").tolist() == [[10, 31, 52]] * 4
    ad.adapt("seed_01", dict(off), "r1")
    assert len(calls) == 1 and ad.trains == 1                   # the same model: not trained again
    off[("seed_01", 0, 2)] = 2.5e-3
    ad.adapt("seed_01", off, "r2")
    assert len(calls) == 2 and calls[-1] == [0.0, 1e-3, 2.5e-3]


def test_adaptation_counts_a_code_end_and_refuses_other_failures(tmp_path):
    res = {"status": "fail", "fail_step": "threshold", "fail_code": 4, "dac": [[0, 31, 52]] * 4}
    ad = make_adaptation(tmp_path, lambda ps, wd, steps, overrides: res)
    off = {("seed_01", 0, t): 0.0 for t in range(3)}
    ad.adapt("seed_01", off, "r0")
    assert ad.code_end_fail == {"seed_01"}
    ad2 = make_adaptation(tmp_path, lambda ps, wd, steps, overrides: dict(res, fail_code=1))
    with pytest.raises(SimError):
        ad2.adapt("seed_01", off, "r0")
    ad3 = make_adaptation(tmp_path, lambda ps, wd, steps, overrides: {"status": "pass", "dac": [[128, 31, 52]] * 4})
    with pytest.raises(SimError):
        ad3.adapt("seed_01", off, "r0")


def test_measure_dacs_repeats_no_code(tmp_path):
    decks = []

    class FakeRunner:
        def run(self, items):
            out = []
            for _, deck, names in items:
                decks.append(deck)
                out.append({nm: 1e-3 * int(nm.split("_")[-1]) for nm in names})
            return out

    ad = make_adaptation(tmp_path, None)
    ad.runner = FakeRunner()
    ad.measure_dacs({("seed_01", 0): [[5, 6, 7], [30], [50, 51]]}, "g")
    assert decks[0].count("\nop\n") == 3                         # three points: the most new codes of a threshold
    ad.measure_dacs({("seed_01", 0): [[5, 6, 7], [30], [50, 51]]}, "m")
    assert len(decks) == 1                                       # nothing new: no deck
    ad.measure_dacs({("seed_01", 0): [[7, 8], [30], [51]]}, "m2")
    assert len(decks) == 2 and decks[1].count("\nop\n") == 1
    assert ad.measured[("seed_01", 0)] == [{5, 6, 7, 8}, {30}, {50, 51}]
    assert abs(ad.thr_mm[("seed_01", 0)][0, 8] - 8e-3) < 1e-15


# ---- the runner's own ngspice call ----------------------------------------------------------------------------
def fake_ngspice(tmp_path, body):
    b = tmp_path / "bin"
    b.mkdir(exist_ok=True)
    f = b / "ngspice"
    f.write_text("#!/bin/sh\n" + body)
    f.chmod(f.stat().st_mode | stat.S_IEXEC)
    return str(b)


def test_run_ngspice_good_failed_and_bad_log(tmp_path, monkeypatch):
    path = os.environ["PATH"]
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, 'i=0; while [ $i -lt 20000 ]; do i=$((i+1)); done\n'
                                                     'echo "q_a_0 = 0.5"\n') + os.pathsep + path)
    (tmp_path / "d").mkdir()
    cpu = S.run_ngspice(str(tmp_path / "d"), "deck.sp", str(tmp_path / "d" / "log"))
    assert 0.0 < cpu < 30.0
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, 'echo "doAnalyses: TRAN:  Timestep too small"\n') + os.pathsep
                       + path)
    with pytest.raises(SimError) as e:
        S.run_ngspice(str(tmp_path / "d"), "deck.sp", str(tmp_path / "d" / "log"))
    assert hasattr(e.value, "cpu")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "exit 1\n") + os.pathsep + path)
    with pytest.raises(SimError):
        S.run_ngspice(str(tmp_path / "d"), "deck.sp", str(tmp_path / "d" / "log"))


# ---- the locating ramp and the first code ----------------------------------------------------------------------
def test_recoded_follows_the_offset_sign():
    thr = np.array([(np.arange(S.N_CODES) - 31.5) * 6e-3] * 3)          # 6 mV a code, zero between 31 and 32
    tgt = {"seed_01": np.zeros((4, 3)), "seed_02": np.zeros((4, 3))}
    codes = {"seed_01": np.full((4, 3), 31), "seed_02": np.full((4, 3), 31)}
    off = {("seed_01", 0, 1): 10e-3, ("seed_01", 0, 2): -10e-3, ("seed_01", 1, 0): 10e-3,
           ("seed_02", 0, 0): 1e-3}
    # seed_01 p0: +10 mV wants the DAC at -10 mV (code 30), -10 mV at +10 mV (code 33); p1 is not under mismatch;
    # seed_02's +1 mV keeps code 31 (the DAC at -3 mV: -2 mV from the target, against +4 mV at code 32)
    assert RUN.recoded(codes, off, thr, tgt, [0]) == {("seed_01", 0, 1): 30, ("seed_01", 0, 2): 33}
    assert RUN.recoded(codes, off, thr, tgt, [0, 1]) == {("seed_01", 0, 1): 30, ("seed_01", 0, 2): 33,
                                                        ("seed_01", 1, 0): 30}
    codes["seed_01"][0] = [31, 30, 33]
    assert RUN.recoded(codes, off, thr, tgt, [0]) == {}


def test_locate_and_fine_windows_find_the_flip(monkeypatch):
    thr = {"a": 3.1e-3, "b": -0.6e-3}
    calls = []

    def fake_decide(runner, tag, header, cells, vdd, cases, dacs, vth, max_step=None, reltol=None):
        calls.append((tag, max_step, len(cases[0]["values"])))
        return {c["name"]: [int(v > thr[c["name"]]) for v in c["values"]] for c in cases}

    monkeypatch.setattr(S, "decide", fake_decide)
    cases = [{"name": k} for k in thr]
    got = S.find_flips(None, "loc", "", WHOLE, 0.7, cases, {"a": 0.0, "b": 0.0}, S.LOCATE)
    assert abs(got["a"][0] - 3.1e-3) <= 0.25e-3 + 1e-9 and got["a"][1] is None
    assert abs(got["b"][0] + 0.6e-3) <= 0.25e-3 + 1e-9
    assert calls[0] == ("loc0", "2p", 8)                     # a preset and seven values, at 2 ps
    assert len(calls) == 2                                   # a 3.1 mV above the +-1.5 mV window: one move of 2.5 mV
    calls.clear()
    got = S.find_flips(None, "fine", "", WHOLE, 0.7, cases, {"a": 3.1e-3 - 0.7e-3, "b": -0.6e-3 + 0.7e-3},
                       S.FINAL)
    for k in thr:
        assert all(abs(x - thr[k]) <= 0.25e-3 + 1e-9 for x in got[k])
    assert calls == [("fine0", None, 12)]                    # within 0.7 mV: one deck of 12 decisions at the 1 ps step
