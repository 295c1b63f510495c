"""The rx_slicer bench's figures from its decisions (benches/rx_slicer.sp, its own lines from 'linearize' to the end
of the figures, cut from the deck) on decisions with a known answer: each slicer's q is a PWL source at vdd or 0
around each sampling instant, set by an ideal comparator of the bench's own inputs (benches/make_rx_slicer.py's
schedules) against a threshold chosen here. Checked: offset and hysteresis (up flip less down flip less a step, both
signs), the threshold shift between the two histories (both orders), the trim's flips, least-squares step, worst
deviation from the line and range; a trim slicer that never flips gives no trim figure."""
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import make_rx_slicer as M  # noqa: E402

DECK = os.path.join(ROOT, "benches", "rx_slicer.sp")
pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
VDD = 0.7


def figure_lines():
    text = open(DECK).read()
    m = re.search(r"^linearize [^\n]*\n.*?^\* ---- end of the figures\n", text, re.M | re.S)
    assert m, "benches/rx_slicer.sp: no figures block found"
    return m.group(0).splitlines()


def q_source(tag, dec):
    """A PWL source on q<tag>: dec[k] (0/1) from 60 ps before to 60 ps after sampling instant k."""
    pts = [(0.0, 0.0)]
    for k, b in enumerate(dec):
        t = M.sample(k)
        pts += [(t - 60.0, 0.0), (t - 59.0, b * VDD), (t + 59.0, b * VDD), (t + 60.0, 0.0)]
    return f"Vq{tag} q{tag} 0 pwl(" + " ".join(f"{t:.3f}p {v:g}" for t, v in pts) + ")"


def compare(d, thr):
    return [int(x > thr) for x in d]


def run(tmp_path, th_up=0.3, th_dn=0.3, th_m=-0.13, th_p=0.05, trim=None, never=None):
    """Decisions of every slicer of the bench from ideal comparators; returns {figure: value}. th_up / th_dn: slicer
    1's threshold on its up ramp (and before) / on its down ramp; th_m / th_p: slicers 3 / 4 (after -20 / +20 mV);
    trim {code: flip}: each trim slicer's threshold; never: a trim code whose slicer stays at 0."""
    d1 = M.slicer1_mv()
    q1 = compare(d1[:M.K_DN], th_up) + compare(d1[M.K_DN:], th_dn)
    srcs = [q_source("dut", q1), q_source("dut2", compare(M.slicer2_mv(), 80.0)),
            q_source("dm", compare(M.memory_mv(-1), th_m)), q_source("dp", compare(M.memory_mv(+1), th_p))]
    for c in M.TRIM_TRY:
        dec = compare(M.trim_mv(c), trim[c])
        if c == never:
            dec = [0] * len(dec)
        srcs.append(q_source(f"t{c}", dec))
    deck = ["* rx_slicer bench figures test", f"Vvdd2 vdd2 0 {VDD}", *srcs,
            f".tran 1p {M.edge(M.NCYC):.1f}p 0 1p", ".control", "set noaskquit", "run", *figure_lines(),
            ".endc", ".end"]
    path = tmp_path / "fig.sp"
    path.write_text("\n".join(deck) + "\n")
    proc = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    return {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", proc.stdout, re.M)}


def flips_on_grid(f):
    """Each code's flip moved to a point of its own staircase less half a step, so that the bench reads it exactly."""
    out = {}
    for c, v in f.items():
        x = np.array(M.trim_x(c))
        out[c] = float(x[np.argmin(abs(x - 0.5 - v))] - 0.5)
    return out


def test_offset_and_hysteresis_both_signs(tmp_path):
    trim = flips_on_grid({c: 2.7 * (c - 32) for c in M.TRIM_TRY})
    g = run(tmp_path, th_up=0.3, th_dn=0.3, trim=trim)
    assert g["hysteresis_mv"] == pytest.approx(0.0, abs=1e-9)
    assert g["offset_mv"] == pytest.approx(0.3, abs=1e-9)
    assert g["threshold_at_80mv_ref_mv"] == pytest.approx(81.0, abs=1e-9)
    g = run(tmp_path, th_up=0.7, th_dn=-0.1, trim=trim)       # flips late going up, late going down: +0.8 mV
    assert g["hysteresis_mv"] == pytest.approx(0.8, abs=1e-9)
    g = run(tmp_path, th_up=-0.1, th_dn=0.7, trim=trim)       # the memory of the review: early both ways
    assert g["hysteresis_mv"] == pytest.approx(-0.8, abs=1e-9)
    assert g["offset_mv"] == pytest.approx(0.3, abs=1e-9)


def test_memory_shift_both_orders(tmp_path):
    trim = flips_on_grid({c: 2.7 * (c - 32) for c in M.TRIM_TRY})
    g = run(tmp_path, th_m=-0.13, th_p=0.05, trim=trim)
    assert g["threshold_after_minus_mv"] == pytest.approx(-0.14, abs=1e-9)
    assert g["threshold_after_plus_mv"] == pytest.approx(0.06, abs=1e-9)
    assert g["memory_shift_mv"] == pytest.approx(0.2, abs=1e-9)
    assert g["opposite_decision_smallest_mv"] == pytest.approx(0.0, abs=1e-9)
    g = run(tmp_path, th_m=0.05, th_p=-0.13, trim=trim)
    assert g["memory_shift_mv"] == pytest.approx(-0.2, abs=1e-9)
    g = run(tmp_path, th_m=0.31, th_p=0.33, trim=trim)        # both above zero: +m after - must reach 0.32
    assert g["opposite_decision_smallest_mv"] == pytest.approx(0.32, abs=1e-9)


def test_trim_step_line_and_range(tmp_path):
    lin = flips_on_grid({c: -80.0 + 2.5 * c for c in M.TRIM_TRY})
    bent = dict(lin)
    bent[16] += 3.0                                            # one code 3 mV off the line
    for f in (lin, bent):
        g = run(tmp_path, trim=f)
        c = np.array(M.TRIM_TRY, float)
        y = np.array([f[k] for k in M.TRIM_TRY])
        b, a = np.polyfit(c, y, 1)
        for k in M.TRIM_TRY:
            assert g[f"trim_flip_code{k}_mv"] == pytest.approx(f[k], abs=1e-9)
        assert g["trim_step_mv"] == pytest.approx(b, abs=2e-5)       # echo gives six digits
        assert g["trim_inl_mv"] == pytest.approx(np.max(abs(y - a - b * c)), abs=2e-5)
        assert g["trim_range_low_mv"] == pytest.approx(f[0], abs=1e-9)
        assert g["trim_range_high_mv"] == pytest.approx(f[63], abs=1e-9)
    assert run(tmp_path, trim=lin)["trim_step_mv"] == pytest.approx(2.5, abs=0.02)
    assert run(tmp_path, trim=bent)["trim_inl_mv"] > 1.5


def test_a_trim_slicer_that_never_flips_gives_no_trim_figure(tmp_path):
    trim = flips_on_grid({c: 2.7 * (c - 32) for c in M.TRIM_TRY})
    g = run(tmp_path, trim=trim, never=48)
    assert "trim_step_mv" not in g and "trim_inl_mv" not in g
    assert "hysteresis_mv" in g


def test_windows_hold_the_flips_the_header_gives():
    """The trim staircases reach past the flips at codes 0 and 63 at every corner (ss -98.6 / +94.6, ff -66.6 / +63.6 mV)."""
    assert M.trim_x(0)[0] < -110 and M.trim_x(0)[-1] > -50
    assert M.trim_x(63)[-1] > 110 and M.trim_x(63)[0] < 50
    assert len(M.memory_mv(-1)) == M.NCYC and len(M.trim_mv(0)) == M.NCYC
