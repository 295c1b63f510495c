"""Measurement arithmetic of blocks/zq.py: Zout from operating points, comparator flip points, the code
proportionality check, and the readers of what ngspice wrote (known answers, factor 2, sign, garbled input)."""
import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from blocks import zq   # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


# ---- Zout ----------------------------------------------------------------------------------------------------
def pad_voltages(zout, r_load, v0=0.2, i=0.5e-3):
    r_par = zout * r_load / (zout + r_load)
    return v0 + r_par * i, v0 - r_par * i


@pytest.mark.parametrize("zout", [40.0, 50.0, 61.5])
def test_zout_from_points_known(zout):
    vp, vm = pad_voltages(zout, 50.0)
    assert zq.zout_from_points(vp, vm, 0.5e-3, 50.0) == pytest.approx(zout, rel=1e-9)


def test_zout_from_points_factor_two_and_load():
    vp, vm = pad_voltages(50.0, 50.0)
    # the parallel load is taken out: without it the figure would be 25 ohm; with the test current counted once
    # instead of twice (a factor 2 in dV/dI) it would be 1 / (1 / 50 - 1 / 50): no figure at all
    assert zq.zout_from_points(vp, vm, 0.5e-3, 50.0) == pytest.approx(50.0)
    assert zq.zout_from_points(vp, vm, 0.5e-3, 1e12) == pytest.approx(25.0, rel=1e-6)
    vp2, vm2 = pad_voltages(40.0, 100.0)
    assert zq.zout_from_points(vp2, vm2, 0.5e-3, 100.0) == pytest.approx(40.0)


def test_zout_from_points_swapped_or_garbled_fails():
    vp, vm = pad_voltages(50.0, 50.0)
    with pytest.raises(zq.MeasureError):
        zq.zout_from_points(vm, vp, 0.5e-3, 50.0)          # points swapped: negative dV/dI
    with pytest.raises(zq.MeasureError):
        zq.zout_from_points(float("nan"), vm, 0.5e-3, 50.0)
    with pytest.raises(zq.MeasureError):
        zq.zout_from_points(vp, vm, 0.0, 50.0)
    with pytest.raises(zq.MeasureError):                   # dV/dI above the load: not a driver in parallel
        zq.zout_from_points(0.2 + 60 * 0.5e-3, 0.2 - 60 * 0.5e-3, 0.5e-3, 50.0)


def test_zout_from_sweep_known_with_curvature():
    i = np.linspace(-0.5e-3, 0.5e-3, 11)
    r_par = 45.0 * 50.0 / 95.0
    v = 0.3 + r_par * i + 2e3 * i ** 2                     # a curved I-V: the even term does not move the slope
    assert zq.zout_from_sweep(i, v, 50.0) == pytest.approx(45.0, rel=1e-9)
    with pytest.raises(zq.MeasureError):
        zq.zout_from_sweep(i, -v, 50.0)                   # sign: falling with the current
    with pytest.raises(zq.MeasureError):
        zq.zout_from_sweep(i[:5], v, 50.0)                # missing points
    with pytest.raises(zq.MeasureError):
        zq.zout_from_sweep(i, np.where(i > 0, np.nan, v), 50.0)


# ---- comparator flips ----------------------------------------------------------------------------------------
def test_flip_point_rising_and_falling():
    v = [-2.0, -1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5, 2.0]
    assert zq.flip_point(v, [0, 0, 0, 0, 1, 1, 1, 1, 1], rising=True) == pytest.approx(-0.25)
    assert zq.flip_point(v, [0, 0, 0, 0, 0, 0, 1, 1, 1], rising=True) == pytest.approx(0.75)
    vd = v[::-1]
    assert zq.flip_point(vd, [1, 1, 1, 1, 1, 1, 0, 0, 0], rising=False) == pytest.approx(-0.75)


def test_flip_point_bad_input_fails():
    v = [-1.0, -0.5, 0.0, 0.5, 1.0]
    for outs in ([0, 0, 0, 0, 0], [1, 1, 1, 1, 1], [0, 1, 0, 1, 1], [0, 0, 2, 1, 1], [1, 1, 0, 0, 0]):
        with pytest.raises(zq.MeasureError):
            zq.flip_point(v, outs, rising=True)
    with pytest.raises(zq.MeasureError):
        zq.flip_point(v[::-1], [0, 0, 1, 1, 1], rising=True)    # the ramp does not rise
    with pytest.raises(zq.MeasureError):
        zq.flip_point(v, [0, 0, 1, 1], rising=True)            # a decision missing


def test_comparator_flip_from_ramp():
    outs = [0] + [0, 0, 0, 1, 1, 1, 1, 1, 1]                    # RAMP_MV: -5, then -2 .. +2 mV
    assert zq.comparator_flip(outs) == pytest.approx(-0.75)
    with pytest.raises(zq.MeasureError):
        zq.comparator_flip([1] + outs[1:])                       # the -5 mV decision said 1
    with pytest.raises(zq.MeasureError):
        zq.comparator_flip(outs[:-1])


def test_decisions_sampled_after_each_edge():
    t0, T, vdd = zq.T0_ZQ, zq.T_ZQ, 0.7
    want = [0, 1, 1, 0, 1]
    t = np.linspace(0, t0 + 5 * T, 20001)
    k = np.clip(np.floor((t - t0 - 40e-12) / T).astype(int), -1, 4)
    out = np.where(k < 0, 0.0, vdd * np.array(want)[np.maximum(k, 0)])
    assert zq.decisions(t, out, vdd, 5).tolist() == want
    with pytest.raises(zq.MeasureError):
        zq.decisions(t, out, vdd, 6)                             # the run ends before decision 5
    with pytest.raises(zq.MeasureError):
        zq.decisions(t, np.full_like(t, vdd / 2), vdd, 5)        # no logic level


# ---- code proportionality ------------------------------------------------------------------------------------
def test_check_proportional():
    v = np.linspace(0, 0.7, 36)
    i31 = 5e-3 * (1 - v / 0.7) ** 1.3
    assert zq.check_proportional(i31, i31 * 16 / 31, 16) < 1e-12
    with pytest.raises(zq.MeasureError):
        zq.check_proportional(i31, i31 * 16 / 31 * 1.015, 16)    # 1.5 % off
    with pytest.raises(zq.MeasureError):
        zq.check_proportional(i31, i31 * 32 / 31, 16)            # a factor of 2
    with pytest.raises(zq.MeasureError):
        zq.check_proportional(i31, i31[:-1], 16)
    with pytest.raises(zq.MeasureError):
        zq.check_proportional(0 * i31, 0 * i31, 16)


# ---- readers -------------------------------------------------------------------------------------------------
def test_read_dc_table():
    tab = zq.read_dc_table(os.path.join(CASES, "blocks_zq_dc_table.txt"), ["i(vm_a)", "i(vm_b)"])
    assert tab["scale"].tolist() == [0.0, 0.1, 0.2]
    assert tab["i(vm_b)"].tolist() == [-2e-3, -1e-3, 0.0]
    with pytest.raises(zq.MeasureError):
        zq.read_dc_table(os.path.join(CASES, "blocks_zq_dc_table.txt"), ["i(vm_c)"])
    with pytest.raises(zq.MeasureError):
        zq.read_dc_table(os.path.join(CASES, "blocks_zq_dc_garbled.txt"), ["i(vm_a)"])
    with pytest.raises(zq.MeasureError):
        zq.read_dc_table(os.path.join(CASES, "no_such_file.txt"), ["i(vm_a)"])


def test_read_figures():
    log = os.path.join(CASES, "blocks_zq_figures.txt")
    f = zq.read_figures(log, ["ref0_v", "tap0_v", "ref1_v"])
    assert f == {"ref0_v": 0.116667, "tap0_v": 0.116667, "ref1_v": 0.233333}
    with pytest.raises(zq.MeasureError):
        zq.read_figures(log, ["ref2_v"])                         # printed twice
    with pytest.raises(zq.MeasureError):
        zq.read_figures(log, ["tap1_v"])                         # missing


def test_term_instance_and_codes():
    assert zq.term_instance("t", "p", 5, "vdd") == "Xt p chi chi 0 chi 0 0 vdd 0 rx_term"
    assert zq.term_instance("t", "p", 16, "vdd") == "Xt p chi 0 0 0 0 chi vdd 0 rx_term"   # the fifth bit, 16 units
    for bad in (None, 32, -1, 2.5):
        with pytest.raises(zq.MeasureError):
            zq.term_instance("t", "p", bad, "vdd")
    lines = zq.driver_instance("d", "pad", {"mu0": 18, "md1": 1}, {"mu0": 1}, "vdd")
    inst = lines[-1].split()
    # ports: 5 inputs, the pull-ups' 3 complements, then cmu0_0..4 (18 = 0b10010, bit 0 first), ..., cmd1_0..4,
    # pad vdd vss
    assert inst[1:9] == [f"d_{x}" for x in ("mu0", "mu1", "mu2", "md0", "md1", "mu0b", "mu1b", "mu2b")]
    assert inst[9:14] == ["0", "chi", "0", "0", "chi"]
    assert inst[29:34] == ["chi", "0", "0", "0", "0"]
    assert inst[34:] == ["pad", "vdd", "0", "tx_driver"]
    # each input's source: mu0 on, so mu0b off; mu1 off, so mu1b on; md0 off
    src = {ln.split()[1]: ln.split()[3] for ln in lines if ln.startswith("Vd_")}
    assert src["d_mu0s"] == "{vdd*1}" and src["d_mu0bs"] == "{vdd*0}"
    assert src["d_mu1s"] == "{vdd*0}" and src["d_mu1bs"] == "{vdd*1}"
    assert src["d_md0s"] == "{vdd*0}" and "d_md0bs" not in src
    with pytest.raises(zq.MeasureError):
        zq.driver_instance("d", "pad", {"mu0": 32}, {}, "vdd")


def test_run_tran_retries_only_on_timestep_too_small(tmp_path, monkeypatch):
    calls = []

    def fake_run(d, name, text, fail_with):
        calls.append(text)
        if len(calls) <= fail_with[0]:
            with open(os.path.join(d, name + ".log"), "w") as fh:
                fh.write(fail_with[1])
            raise zq.common.SimError("ngspice log says it")
        return 1.0

    # stops once with "timestep too small": run again at the next step, and the first log is kept aside
    state = (1, "doAnalyses: TRAN:  Timestep too small; time = 7.06e-08\n")
    monkeypatch.setattr(zq, "_run", lambda d, n, t: fake_run(d, n, t, state))
    assert zq._run_tran(str(tmp_path), "c", lambda tmax: f"tmax {tmax:g}") >= 1.0
    assert calls == ["tmax 2e-12", "tmax 1.5e-12"]
    assert os.path.isfile(os.path.join(tmp_path, "c.tmax2.0p.log"))
    # any other failure is not retried
    calls.clear()
    state = (1, "Error: no such vector v(out0)\n")
    with pytest.raises(zq.common.SimError):
        zq._run_tran(str(tmp_path), "c", lambda tmax: f"tmax {tmax:g}")
    assert len(calls) == 1
    # every step stops: the last failure is raised
    calls.clear()
    state = (9, "Timestep too small\n")
    with pytest.raises(zq.common.SimError):
        zq._run_tran(str(tmp_path), "c", lambda tmax: f"tmax {tmax:g}")
    assert len(calls) == 3


# ---- the ramp deck's step windows ------------------------------------------------------------------------------
def test_pulse_edges_known():
    # pulse(0 1 1n 10p 20p 100p 1n): rising mid-swing 5 ps after each start, falling mid-swing 10 + 100 + 10 ps
    rise, fall = zq.pulse_edges(1e-9, 10e-12, 20e-12, 100e-12, 1e-9, 3.05e-9)
    assert rise == pytest.approx([1.005e-9, 2.005e-9, 3.005e-9], abs=1e-16)
    assert fall == pytest.approx([1.12e-9, 2.12e-9], abs=1e-16)      # the third fall lies past the end
    for bad in [(0, 10e-12, 20e-12, 100e-12, 0.1e-9), (0, 0.0, 20e-12, 100e-12, 1e-9), (0, 10e-12, 20e-12, -1, 1e-9)]:
        with pytest.raises(zq.MeasureError):
            zq.pulse_edges(*bad, 3e-9)


def test_window_corners_cover_each_edge():
    step = 2e-12
    c = np.array(zq.window_corners([1e-9, 2e-9], [1.5e-9], step, 3e-9, win_rise=(-10e-12, 100e-12),
                                   win_fall=(-20e-12, 70e-12)))
    # 110 ps in 55 intervals of 2 ps (56 corners) for each rising edge, 90 ps in 45 for the falling one
    assert c.size == 56 + 46 + 56
    assert np.all(np.diff(c) > 0)
    for te, a, b, k in [(1e-9, -10e-12, 100e-12, 0), (1.5e-9, -20e-12, 70e-12, 56), (2e-9, -10e-12, 100e-12, 102)]:
        w = c[k:k + (56 if a == -10e-12 else 46)]
        assert w[0] == pytest.approx(te + a, abs=1e-18) and w[-1] == pytest.approx(te + b, abs=1e-18)
        assert np.max(np.diff(w)) <= step * (1 + 1e-9)
    # a step that does not divide the window: the intervals are even and under the step
    c = np.array(zq.window_corners([1e-9], [], 3e-12, 3e-9, win_rise=(-10e-12, 100e-12)))
    assert c.size == 38 and np.max(np.diff(c)) == pytest.approx(110e-12 / 37, abs=1e-18)
    # clipped at 0 and at the end of the transient
    c = zq.window_corners([5e-12], [2.99e-9], 2e-12, 3e-9)
    assert c[0] == 0.0 and c[-1] == pytest.approx(3e-9, abs=1e-18)
    with pytest.raises(zq.MeasureError):
        zq.window_corners([1e-9], [1.05e-9], 2e-12, 3e-9)            # windows that overlap
    with pytest.raises(zq.MeasureError):
        zq.window_corners([1e-9], [], 0.0, 3e-9)


def ramp_deck(tmax=2e-12):
    return zq.comparator_deck("h.spice", "n.spice", 0.7, "c.txt", tmax, centres=[0.1167, 0.2333, 0.35])


def breakpoint_corners(deck):
    text = deck.replace("\n+", " ")
    line = next(ln for ln in text.splitlines() if ln.startswith("Vbk "))
    v = [float(x) for x in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    assert all(x == 0 for x in v[1::2])
    return np.array(v[0::2])


@pytest.mark.parametrize("tmax", [2e-12, 1.5e-12, 1e-12])
def test_comparator_deck_windows_at_the_clock_edges(tmax):
    deck, t_stop = ramp_deck(tmax)
    assert zq.check_step_windows(deck, tmax) == (10, 9)
    assert re.search(rf"^tran 1p \S+ 0 {zq.TMAX_IDLE:.3g}$", deck, flags=re.M)
    assert re.search(r"^Rbk bk 0 1k$", deck, flags=re.M)
    c = breakpoint_corners(deck)
    # independently of the deck's clock line: rising edges at 2 ns + k 4.5714 ns, falling half a period later
    T = 1 / 218.75e6
    for k in range(10):
        for te, (a, b) in [(2e-9 + k * T, (-10e-12, 100e-12)), (2e-9 + (k + 0.5) * T, (-20e-12, 70e-12))]:
            if te >= t_stop - 1e-15:
                continue
            inside = c[(c >= te + a - 1e-13) & (c <= te + b + 1e-13)]
            assert inside[0] == pytest.approx(te + a, abs=1e-13) and inside[-1] == pytest.approx(te + b, abs=1e-13)
            assert np.max(np.diff(inside)) <= tmax * (1 + 1e-6)
    # no corner far from an edge: every corner within its window of an edge
    ph = (c - 2e-9) % T
    near = (ph <= 100e-12 + 1e-13) | (ph >= T - 10e-12 - 1e-13) | (np.abs(ph - T / 2 - 25e-12) <= 45e-12 + 1e-13)
    assert np.all(near)
    # the operating-point deck has no breakpoint source and no transient
    op = zq.comparator_deck("h.spice", "n.spice", 0.7, "c.txt", op_only=True)[0]
    assert "Vbk" not in op and "\ntran" not in op


def drop_corners(deck, lo, hi):
    """The deck with the breakpoint corners between lo and hi (s) taken out."""
    c = breakpoint_corners(deck)
    keep = [t for t in c if not lo <= t <= hi]
    start = deck.index("Vbk ")
    end = deck.index("Rbk ")
    return deck[:start] + "Vbk bk 0 pwl(" + " ".join(f"{t:.12e} 0" for t in keep) + ")\n" + deck[end:]


def test_check_step_windows_missing_window_fails():
    deck, _ = ramp_deck()
    T = zq.T_ZQ
    # the rising edge of decision 4 without its window, a falling edge's window cut short, one corner missing
    for lo, hi in [(2e-9 + 4 * T - 20e-12, 2e-9 + 4 * T + 110e-12),
                   (2e-9 + 2.5 * T + 40e-12, 2e-9 + 2.5 * T + 80e-12),
                   (2e-9 + 7 * T + 49e-12, 2e-9 + 7 * T + 51e-12)]:
        with pytest.raises(zq.MeasureError):
            zq.check_step_windows(drop_corners(deck, lo, hi), 2e-12)
    # the windows of a 2 ps deck do not hold a 1 ps step
    with pytest.raises(zq.MeasureError):
        zq.check_step_windows(deck, 1e-12)


def test_check_step_windows_wrong_edges_or_garbled_fails():
    deck, _ = ramp_deck()
    # the clock moved by half a period (the windows now sit at the wrong edges), or by 30 ps
    m = re.search(r"(Vclk ckg 0 pulse\(0 \{vdd\} )(\S+)", deck)
    for shift in (zq.T_ZQ / 2, 30e-12):
        moved = deck[:m.start(2)] + f"{float(m.group(2)) + shift:.6e}" + deck[m.end(2):]
        with pytest.raises(zq.MeasureError):
            zq.check_step_windows(moved, 2e-12)
    # a scale suffix, a missing breakpoint source, a missing tran line, corners out of order
    with pytest.raises(zq.MeasureError):
        zq.check_step_windows(deck.replace("1.500000e-11 1.500000e-11", "15p 15p"), 2e-12)
    with pytest.raises(zq.MeasureError):
        zq.check_step_windows(deck.replace("Vbk bk 0 pwl(", "* Vbk bk 0 pwl("), 2e-12)
    with pytest.raises(zq.MeasureError):
        zq.check_step_windows(re.sub(r"^tran .*$", "", deck, flags=re.M), 2e-12)
    c = breakpoint_corners(deck)
    order = [c[1], c[0]] + list(c[2:])
    swapped = deck[:deck.index("Vbk ")] + "Vbk bk 0 pwl(" + " ".join(f"{t:.12e} 0" for t in order) + ")\n" \
        + deck[deck.index("Rbk "):]
    with pytest.raises(zq.MeasureError):
        zq.check_step_windows(swapped, 2e-12)
