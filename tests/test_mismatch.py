"""Known-answer cases for the mismatch bench's own arithmetic (mismatch/draw.py, mismatch/search.py,
mismatch/targets.py)."""
import os
import re

import numpy as np
import pytest

from blocks.common import SimError
from mismatch import draw as D
from mismatch_stub import WholeFiles
from mismatch import search as R
from mismatch import targets as T
from model import synthetic
from model.link import Link, shift_levels

CASES = os.path.join(os.path.dirname(__file__), "cases")
WHOLE = WholeFiles("n", "m")          # the netlist and the mismatched copies, included whole


# ---- the delvtrand draw ----------------------------------------------------------------------------------------
def test_draw_sigma_scales_with_one_over_root_nfin():
    n = 20000
    nfins = [1] * n + [4] * n + [16] * n
    dv = D.draw_delvtrand(np.random.default_rng(7), nfins)
    for j, want in enumerate((15e-3, 7.5e-3, 3.75e-3)):         # 1/nfin would give 3.75 mV at nfin 4
        s = dv[j * n:(j + 1) * n].std()
        assert abs(s / want - 1) < 0.03, (j, s)
    assert abs(dv.mean()) < 0.3e-3


def test_draw_bad_nfin():
    with pytest.raises(ValueError):
        D.draw_delvtrand(np.random.default_rng(1), [4, 0])


def test_fixed_seeds_reproduce():
    assert len(D.SEEDS) == 20 and D.SEEDS[0] == ("seed_01", 1001) and D.SEEDS[-1] == ("seed_20", 1020)
    nf_s, nf_d = [8, 8, 2], [4, 4]
    a = D.seed_draws(np.random.default_rng(1001), nf_s, nf_d)
    b = D.seed_draws(np.random.default_rng(1001), nf_s, nf_d)
    c = D.seed_draws(np.random.default_rng(1002), nf_s, nf_d)
    assert list(a)[:4] == [(0, "slicer", 0), (0, "slicer", 1), (0, "slicer", 2), (0, "dac")]
    assert len(a) == 16
    for k in a:
        assert np.array_equal(a[k], b[k])
        assert not np.array_equal(a[k], c[k])
    # the first value of seed_01 is the generator's first normal draw scaled by 15 mV / sqrt(8)
    assert a[(0, "slicer", 0)][0] == pytest.approx(np.random.default_rng(1001).standard_normal() * 15e-3 / np.sqrt(8))


# ---- netlist copies --------------------------------------------------------------------------------------------
def test_devices_and_mismatched_copy():
    subs = D.read_subckts(open(os.path.join(CASES, "mismatch_cells.sp")).read())
    devs = D.devices(subs, "top")
    assert [(d[0], d[2]) for d in devs] == [("Nt1", 8), ("Xa.Nl1", 4), ("Xa.Nl2", 2), ("Nt2", 1),
                                           ("Xb.Nl1", 4), ("Xb.Nl2", 2)]
    vals = [1e-3, 2e-3, 3e-3, 4e-3, 5e-3, 6e-3]
    text = D.mismatched_copy(subs, "top", "s01", vals)
    copies = D.read_subckts(text)
    assert set(copies) == {"top_s01", "leaf_s01_xa", "leaf_s01_xb"}
    got = {}
    for name, (_, body) in copies.items():
        for line in body:
            m = re.search(r"delvtrand=(\S+)", line)
            if m:
                got[(name, line.split()[0])] = float(m.group(1))
    assert got == {("top_s01", "Nt1"): 1e-3, ("leaf_s01_xa", "Nl1"): 2e-3, ("leaf_s01_xa", "Nl2"): 3e-3,
                   ("top_s01", "Nt2"): 4e-3, ("leaf_s01_xb", "Nl1"): 5e-3, ("leaf_s01_xb", "Nl2"): 6e-3}
    xa = [l for l in copies["top_s01"][1] if l.startswith("Xa")][0]
    assert xa.split()[-1] == "leaf_s01_xa"
    with pytest.raises(ValueError):
        D.mismatched_copy(subs, "top", "s01", vals[:5])
    with pytest.raises(ValueError):
        D.mismatched_copy(subs, "top", "s01", vals + [7e-3])
    with pytest.raises(ValueError):
        D.devices(subs, "nosuch")


# ---- the flip-point finder -------------------------------------------------------------------------------------
@pytest.mark.parametrize("thr", [0.3e-3, -1.1e-3, 1.9e-3])
def test_flip_point_known_ramps_both_directions(thr):
    up = R.ramp(0.0, 2e-3, 0.5e-3)
    want = np.floor((thr - up[0]) / 0.5e-3) * 0.5e-3 + up[0] + 0.25e-3    # midpoint of the step it lies in
    f_up = R.flip_point(up, (up > thr).astype(int))
    dn = up[::-1]
    f_dn = R.flip_point(dn, (dn > thr).astype(int))
    assert f_up == pytest.approx(want, abs=1e-9)
    assert f_dn == pytest.approx(want, abs=1e-9)
    assert abs(f_up - thr) <= 0.25e-3 + 1e-12


def test_flip_point_hysteresis_seen():
    up = R.ramp(0.0, 2e-3, 0.5e-3)
    f_up = R.flip_point(up, (up > 1.2e-3).astype(int))        # rising ramp flips late (1.25 mV)
    dn = up[::-1]
    f_dn = R.flip_point(dn, (dn > -1.2e-3).astype(int))       # falling ramp flips early (-1.25 mV)
    assert f_up - f_dn == pytest.approx(2.5e-3, abs=1e-9)
    assert (f_up + f_dn) / 2 == pytest.approx(0.0, abs=1e-9)


def test_flip_point_dither_zone():
    up = R.ramp(0.0, 3e-3, 0.25e-3)
    d = (up > 0.6e-3).astype(int)
    zone = (up > -0.4e-3) & (up < 1.6e-3)                       # alternating decisions 1 mV either side of 0.6 mV
    d[zone] = np.arange(zone.sum()) % 2
    f = R.flip_point(up, d)
    assert abs(f - 0.6e-3) <= 0.25e-3
    assert R.flip_point(up[::-1], d[::-1]) == pytest.approx(f, abs=1e-12)


def test_flip_point_out_of_window_and_bad_input():
    up = R.ramp(0.0, 2e-3, 0.5e-3)
    with pytest.raises(R.OutOfWindow) as e:
        R.flip_point(up, np.zeros(up.size, int))
    assert e.value.side == +1
    with pytest.raises(R.OutOfWindow) as e:
        R.flip_point(up, np.ones(up.size, int))
    assert e.value.side == -1
    with pytest.raises(ValueError):                             # decisions fall with the input: a sign error
        R.flip_point(up, (up < 0.3e-3).astype(int))
    with pytest.raises(ValueError):                             # no order at all
        R.flip_point(up, np.arange(up.size) % 2)
    with pytest.raises(ValueError):
        R.flip_point([0, 1e-3, 3e-3], [0, 1, 1])               # not a uniform ramp
    with pytest.raises(ValueError):
        R.flip_point(up, (up > 0).astype(int)[:-1])


def test_find_flips_moves_its_window(monkeypatch):
    thr = {"a": 0.7e-3, "b": 12.2e-3, "c": -9.6e-3}

    def fake_decide(runner, tag, header, cells, vdd, cases, dacs, vth, max_step=None, reltol=None):
        return {c["name"]: [int(v > thr[c["name"]]) for v in c["values"]] for c in cases}

    monkeypatch.setattr(R, "decide", fake_decide)
    cases = [{"name": k} for k in thr]
    win = dict(halfwidth=2e-3, step=0.5e-3, both=True)          # moves of 3.5 mV, at most R.MAX_SHIFTS = 16
    assert R.MAX_SHIFTS == 16
    out = R.find_flips(None, "t", "", WHOLE, 0.7, cases, {k: 0.0 for k in thr}, win)
    for k, t in thr.items():
        u, d = out[k]
        assert abs(u - t) <= 0.25e-3 + 1e-12 and abs(d - t) <= 0.25e-3 + 1e-12
    with pytest.raises(SimError):                               # too far for MAX_SHIFTS window moves
        thr["a"] = 60e-3                                        # 16 moves of 3.5 mV reach 56 mV
        R.find_flips(None, "t", "", WHOLE, 0.7, [{"name": "a"}], {"a": 0.0}, win)


def test_find_flips_wrong_presets_fail(monkeypatch):
    def inverted(runner, tag, header, cells, vdd, cases, dacs, vth, max_step=None, reltol=None):
        return {c["name"]: [int(v < 0) for v in c["values"]] for c in cases}

    monkeypatch.setattr(R, "decide", inverted)
    with pytest.raises(SimError):
        R.find_flips(None, "t", "", WHOLE, 0.7, [{"name": "a"}], {"a": 0.0}, R.FINAL)


def test_deck_holds_each_value_across_its_edge():
    vals = [-0.02, 0.001, 0.002, -0.003]
    case = {"name": "k", "sub": "rx_slicer", "values": vals, "cm_in": 0.16, "ref": ("cm", 0.13, 0.0), "trim": 32}
    deck, names = R.slicer_deck("t", "h", WHOLE, [case], [], 0.665)
    line = [l for l in deck.splitlines() if l.startswith("vip_k ")][0]
    nums = [float(x[:-1]) * (1e-12 if x.endswith("p") else 1e-3)
            for x in re.search(r"pwl\((.*)\)", line).group(1).split()]
    t, v = np.array(nums[0::2]), np.array(nums[1::2])
    for k, want in enumerate(vals):
        edge = R.T_FIRST + k * R.T_CLK
        assert np.interp(edge, t, v) == pytest.approx(want / 2, abs=1e-9)
        assert np.interp(edge - 0.3 * R.T_CLK, t, v) == pytest.approx(want / 2, abs=1e-9)
        assert np.interp(edge + 0.45 * R.T_CLK, t, v) == pytest.approx(want / 2, abs=1e-9)
    assert names == [[f"q_k_{k}" for k in range(4)]]
    ats = [float(m) * 1e-12 for m in re.findall(r"find v\(q_k\) at=([0-9.]+)p", deck)]
    assert ats == pytest.approx([R.T_FIRST + k * R.T_CLK + R.T_SAMPLE for k in range(4)], abs=1e-15)


# ---- the worst over seeds and thresholds ----------------------------------------------------------------------
def test_worst_both_orders():
    e = {("seed_01", 0, 0): 1e-3, ("seed_02", 0, 2): -5e-3, ("seed_03", 0, 1): 2e-3, ("seed_04", 0, 0): 4.9e-3}
    assert R.worst(e) == (("seed_02", 0, 2), -5e-3)
    assert R.worst(dict(reversed(list(e.items())))) == (("seed_02", 0, 2), -5e-3)
    e[("seed_05", 0, 1)] = 6e-3
    assert R.worst(e) == (("seed_05", 0, 1), 6e-3)
    with pytest.raises(ValueError):
        R.worst({})
    with pytest.raises(ValueError):
        R.worst({"a": float("nan")})


# ---- reading the simulation's output ---------------------------------------------------------------------------
def test_parse_values_good_missing_garbled():
    log = "q_a_0               =  6.650000e-01\nq_a_1 = 1.2e-3\nnoise line\n"
    assert R.parse_values(log, ["q_a_0", "q_a_1"]) == {"q_a_0": 0.665, "q_a_1": 1.2e-3}
    with pytest.raises(SimError):
        R.parse_values(log, ["q_a_0", "q_a_2"])
    with pytest.raises(SimError):
        R.parse_values("q_a_0 = 6.6.5e-01\n", ["q_a_0"])
    with pytest.raises(SimError):
        R.parse_values("q_a_0 = nan\n", ["q_a_0"])
    with pytest.raises(SimError):
        R.parse_values("", ["q_a_0"])


# ---- targets (model/synthetic.py's link, changed through model.link's public functions only) ---------------------
def expected_targets(p, delay_code, levels_v):
    """Targets by an independent superposition of the synthetic link's documented pulses (levels_v[a] - levels_v[0])
    h(t), h = model/synthetic.py unit_pulse, sampled at Link.tau after each phase's centred symbol, over PRBS7."""
    from measure.prbs import prbs7_symbols
    lv = np.asarray(levels_v, dtype=float)
    seq = prbs7_symbols(127)[2]
    link = Link(p)
    out = np.zeros((4, 3))
    for ph in range(4):
        tau = link.tau(delay_code, ph)
        ks = np.arange(-3, 124)                               # symbols launched k UI before the centred one
        h = synthetic.unit_pulse(tau + ks * link.ui)          # (k < 0: the pre-cursors)
        x = np.array([lv[0] + sum((lv[seq[(m - k) % 127]] - lv[0]) * hk for k, hk in zip(ks, h)) for m in range(127)])
        means = np.array([x[seq == a].mean() for a in range(4)])
        out[ph] = (means[:-1] + means[1:]) / 2
    return out


def test_targets_no_isi_are_midpoints():
    # a clean one-UI pulse (no slow tail, 2 ps edges) sampled in its middle: the targets are the levels' midpoints
    p = synthetic.params(slow_fraction=0.0, edge_sigma_s=2e-12)
    lv = np.asarray(p["link"]["levels_v"], dtype=float)
    t, means = T.targets_v(p, 31)
    assert t.shape == (4, 3) and means.shape == (4, 4)
    for ph in range(4):
        assert np.max(np.abs(t[ph] - (lv[:-1] + lv[1:]) / 2)) < 1e-6          # 1 uV
        assert np.max(np.abs(means[ph] - lv)) < 1e-6


def test_targets_follow_the_sampling_instant():
    # the default synthetic link has a pre-cursor and a slow tail: the targets sit at the main cursor's spacing
    p = synthetic.params()
    lv = np.asarray(p["link"]["levels_v"], dtype=float)
    for code in (31, 20):
        t = T.targets_v(p, code)[0]
        want = expected_targets(p, code, lv)
        assert np.max(np.abs(t - want)) < 5e-5       # 0.05 mV (the link table ends at 16 UI, 1 ps samples)
    t = T.targets_v(p, 31)[0]
    h0 = synthetic.unit_pulse(np.array([Link(p).tau(31, 0)]))[0]             # the main cursor, 0.83 of a step
    dc = np.diff((lv[:-1] + lv[1:]) / 2)
    assert h0 < 0.9 and np.max(np.abs(np.diff(t[0]) - h0 * dc)) < 1.5e-3     # the cursor's spacing, not the DC one


def test_targets_on_a_shifted_link():
    p = synthetic.params()
    lv = np.asarray(p["link"]["levels_v"], dtype=float)
    base = T.targets_v(p, 31)[0]
    q = shift_levels(p, [4e-3] * 4)                       # a DC offset of the front end moves every target by it
    assert np.max(np.abs(T.targets_v(q, 31)[0] - base - 4e-3)) < 1e-6
    dv = np.array([0.0, 0.0, 0.0, 10e-3])                 # level 3 only: the high target moves, the low one barely
    got = T.targets_v(shift_levels(p, dv), 31)[0]
    want = expected_targets(p, 31, lv + dv)
    assert np.max(np.abs(got - want)) < 5e-5
    assert np.all(got[:, 2] - base[:, 2] > 3e-3) and np.all(np.abs(got[:, 0] - base[:, 0]) < 1.5e-3)


def test_targets_refuse_a_closed_link():
    p = synthetic.params(slow_fraction=0.9, tau_slow_s=2e-9)             # the level means do not rise at the instant
    with pytest.raises(ValueError):
        T.targets_v(p, 31)


def test_nearest_codes_follow_the_offset_sign():
    thr = np.tile(np.linspace(-0.12, 0.12, 64), (4, 3, 1))
    off = np.zeros((4, 3))
    tgt = np.array([[-0.075, 0.0, 0.077]] * 4)
    c0 = T.nearest_codes(thr, off, tgt)
    off[0, 2] = +0.02            # the slicer flips 20 mV late: the DAC must go 20 mV lower
    off[1, 0] = -0.02
    c1 = T.nearest_codes(thr, off, tgt)
    step = 0.24 / 63
    assert abs(c1[0, 2] - c0[0, 2] - (-0.02 / step)) <= 1
    assert abs(c1[1, 0] - c0[1, 0] - (0.02 / step)) <= 1
    assert c1[2, 1] == c0[2, 1]


def test_dac_deck_sets_each_code_bit_lsb_first():
    deck, names = R.dac_deck("t", "h", WHOLE, [{"inst": "d", "sub": "rx_refdac", "ops": [(0, 5, 127), (1, 64, 62)]}],
                             0.665)
    alters = re.findall(r"^alter vc_d_(\d)(\d) dc = (\S+)$", deck, re.M)
    assert len(alters) == 2 * 21                                       # 7 bits a threshold
    first, second = alters[:21], alters[21:]
    got = {(int(t), int(b)): float(v) > 0 for t, b, v in first}
    for t, code in enumerate((0, 5, 127)):
        assert [got[(t, b)] for b in range(7)] == [bool(code >> b & 1) for b in range(7)]
    got = {(int(t), int(b)): float(v) > 0 for t, b, v in second}
    assert [got[(1, b)] for b in range(7)] == [False] * 6 + [True]     # 64: only c6
    assert [got[(2, b)] for b in range(7)] == [False, True, True, True, True, True, False]   # 62
    assert names == ["t_d_0_0", "t_d_1_5", "t_d_2_127", "t_d_0_1", "t_d_1_64", "t_d_2_62"]
    with pytest.raises(ValueError):
        R.dac_deck("t", "h", WHOLE, [{"inst": "d", "sub": "x", "ops": [(0, 128, 0)]}], 0.665)


def test_find_flips_widens_when_its_moves_go_back(monkeypatch):
    # The up ramp flips at 87.6 mV and the down ramp at 88.6 mV (wire-load study, ss_0p665V_100C at wload = 2,
    # os08p0t2: 88.05 and 88.55 mV). From a centre of 89.3 mV the fine windows of 3 mV, moved by 2.5 mV, hold one flip
    # each ([87.8, 90.8] the down one, [85.3, 88.3] the up one): the old search went back and forth until its 12
    # moves ran out. One window over both finds each flip within half a step.
    thr_up, thr_dn = 87.6e-3, 88.6e-3

    def fake_decide(runner, tag, header, cells, vdd, cases, dacs, vth, max_step=None, reltol=None):
        out = {}
        for c in cases:
            n = (len(c["values"]) - 2) // 2
            out[c["name"]] = [int(v > (thr_up if k <= n else thr_dn)) for k, v in enumerate(c["values"])]
        return out

    monkeypatch.setattr(R, "decide", fake_decide)
    u, d = R.find_flips(None, "fine", "", WHOLE, 0.7, [{"name": "a"}], {"a": 89.3e-3}, R.FINAL)["a"]
    assert u == pytest.approx(87.55e-3, abs=1e-9) and d == pytest.approx(88.55e-3, abs=1e-9)


def test_runner_reruns_at_1ps_when_ngspice_exits_1_on_timestep_too_small(monkeypatch, tmp_path):
    # ngspice 45 exits 1 on 'timestep too small' (ff_0p735V_0C coarse ramps at 2 ps); the SimError then names the
    # exit code only, and the old check of its text never ran the 1 ps retry.
    calls = []

    def fake_ngspice(d, deck_file, log_file):
        text = open(os.path.join(d, deck_file)).read()
        calls.append(re.search(r"^\.tran .*$", text, re.M).group(0))
        with open(log_file, "w") as fh:
            if " 0 2p\n" in text or "* stiff" in text:
                fh.write('doAnalyses: TRAN:  Timestep too small; time = 1.3e-10, timestep = 2.5e-24: trouble with '
                         'node "inp_a"\n')
                raise R.SimError(f"ngspice exited 1; see {log_file}")
            fh.write("q_a_0 = 7.0e-01\n")
        return 1.5

    monkeypatch.setattr(R, "run_ngspice", fake_ngspice)
    monkeypatch.setattr(R, "write_spiceinit", lambda d: None)
    run = R.Runner(str(tmp_path), 1)
    deck = "* t\n.tran 1p 3981.429p 0 2p\n.end\n"
    assert run.run([("coarse0_0", deck, ["q_a_0"])]) == [{"q_a_0": 0.7}]
    assert calls == [".tran 1p 3981.429p 0 2p", ".tran 1p 3981.429p 0 1p"]
    assert (tmp_path / "000_coarse0_0" / "deck_failed_long_step.log").exists()
    calls.clear()
    with pytest.raises(R.SimError):                             # a deck already at 1 ps is not run again
        run.run([("fine0_0", "* stiff\n" + deck.replace(" 0 2p", " 0 1p"), ["q_a_0"])])
    assert calls == [".tran 1p 3981.429p 0 1p"]


def test_slicer_deck_load_outputs_have_a_wire():
    # The inverters that stand in for the flop inputs on q and qb drove nets with no capacitor: on the kit's cards
    # (no junction or fringe capacitance) a drain-only net has just its gate overlap to q, and at ff_0p735V_0C the
    # coarse ramps stopped with 'timestep too small' as the latch flipped. Every such net now has a local wire.
    case = {"name": "k", "sub": "rx_slicer", "values": [0.0, 0.001, 0.002], "cm_in": 0.16, "ref": ("cm", 0.13, 0.0), "trim": 32}
    deck, _ = R.slicer_deck("t", "h", WHOLE, [case], [], 0.665)
    lines = [l.split() for l in deck.splitlines() if l[:1] in "NC" and len(l.split()) >= 4]
    drains = {t[1] for t in lines if t[0].startswith("N")}
    caps = {t[1]: t[3] for t in lines if t[0].startswith("C") and t[2] == "0"}
    for net in ("lq_k", "lb_k"):
        assert net in drains
        assert caps.get(net) == "{0.15f*wload}", net


def test_default_jobs_follow_affinity(monkeypatch):
    from mismatch import run as M
    monkeypatch.setattr(os, "cpu_count", lambda: 8)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    assert M.default_jobs({}) == 2                  # two cores: both, not 8 // 2 and not 1
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(8)))
    assert M.default_jobs({}) == 4
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(12)))
    assert M.default_jobs({"MISMATCH_JOBS": " 3 "}) == 3
    for bad in ("0", "-2", "1.5", "x"):
        with pytest.raises(SystemExit):
            M.default_jobs({"MISMATCH_JOBS": bad})


@pytest.mark.parametrize("trim", [None, 64, -1, 32.0, True])
def test_slicer_deck_needs_each_slicers_trim_code(trim):
    case = {"name": "k", "sub": "rx_slicer", "values": [0.0, 0.001], "cm_in": 0.16, "ref": ("cm", 0.13, 0.0)}
    if trim is not None:
        case["trim"] = trim
    with pytest.raises(ValueError):
        R.slicer_deck("t", "h", WHOLE, [case], [], 0.665)


def test_slicer_deck_ties_the_trim_code_lsb_first():
    case = {"name": "k", "sub": "rx_slicer", "values": [0.0, 0.001], "cm_in": 0.16, "ref": ("cm", 0.13, 0.0),
            "trim": 37}                                          # 100101b
    deck, _ = R.slicer_deck("t", "h", WHOLE, [case], [], 0.665)
    ties = {ln.split()[1]: ln.split()[2] for ln in deck.splitlines() if ln.startswith("Rtrm_k_")}
    assert [ties[f"trm_k_{k}"] for k in range(6)] == ["trm_hi", "0", "trm_hi", "0", "0", "trm_hi"]
