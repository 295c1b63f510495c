"""The rx_ctle bench's peak measurement (benches/rx_ctle.sp, its own lines, cut from the deck) on responses with a
known answer: a resonant low-pass whose gain peaks at f0 sqrt(1 - 2 zeta^2), and an RC whose gain only falls (the
peak then at the sweep's first point, where a slope-crossing search would find nothing). The deck's own DC levels
and RLM lines on known transfers (bottom, top or middle step the short one; a sweep that misses the top level
prints no RLM), and rx_ctle's port list (with cal) at every instance in the tree: cal low in the block decks, the
parent's port cal in rx_slice."""
import math
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def bench_peak_lines():
    """The deck's lines from 'meas ac gpk max gdb' to the one that sets fpk (comments dropped)."""
    text = open(os.path.join(ROOT, "benches", "rx_ctle.sp")).read()
    m = re.search(r"^meas ac gpk max gdb\n.*?^let fpk = [^\n]*\n", text, re.M | re.S)
    assert m, "benches/rx_ctle.sp: no peak measurement found"
    return [l for l in m.group(0).splitlines() if not l.startswith("*")]


def run_peak(tmp_path, circuit):
    deck = ["* peak measurement test", "V1 a 0 dc 0 ac 1", *circuit, ".control", "ac dec 100 10meg 40g",
            "let gdb = db(v(b))", *bench_peak_lines(), "let fpkg = fpk/1e9", 'echo "fpk_ghz = $&fpkg"',
            'echo "gpk_db = $&gpk"', ".endc", ".end"]
    path = tmp_path / "peak.sp"
    path.write_text("\n".join(deck) + "\n")
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60).stdout
    vals = dict(re.findall(r"^(fpk_ghz|gpk_db) = (\S+)$", out, re.M))
    assert set(vals) == {"fpk_ghz", "gpk_db"}, out
    return float(vals["fpk_ghz"]), float(vals["gpk_db"])


def test_resonant_peak(tmp_path):
    # series R L, shunt C: f0 = 1/(2 pi sqrt(L C)) = 5.03 GHz, zeta = R/2 sqrt(C/L) = 0.25
    L, C, R = 1e-9, 1e-12, 15.811
    f0 = 1 / (2 * math.pi * math.sqrt(L * C))
    zeta = R / 2 * math.sqrt(C / L)
    f_pk = f0 * math.sqrt(1 - 2 * zeta ** 2)
    g_pk = 20 * math.log10(1 / (2 * zeta * math.sqrt(1 - zeta ** 2)))
    fpk, gpk = run_peak(tmp_path, [f"R1 a m {R}", f"L1 m b {L}", f"C1 b 0 {C}"])
    assert abs(fpk * 1e9 - f_pk) < 0.012 * f_pk          # the grid: 100 points a decade
    assert gpk == pytest.approx(g_pk, abs=0.05)          # dB


def test_no_peak_is_the_first_point(tmp_path):
    fpk, gpk = run_peak(tmp_path, ["R1 a b 1k", "C1 b 0 1p"])
    assert fpk == pytest.approx(0.01, abs=1e-6)          # GHz: 10 MHz, the sweep's start
    assert gpk == pytest.approx(0.0, abs=0.05)


# ---- the CTLE's own DC levels and RLM (the deck's lines, cut from benches/rx_ctle.sp) ---------------------------
def bench_rlm_lines():
    """The deck's lines that take vd and vdd, the pad levels vdd/6, vdd/3, vdd/2, the four levels l0..l3 and the RLM."""
    text = open(os.path.join(ROOT, "benches", "rx_ctle.sp")).read()
    keep = [r"^let vd = v\(outp,outn\)$", r"^let vdv = v\(vdd\)\[0\]$", r"^let u[123] = vdv/[0-9]+$",
            r"^meas dc l[0-3] find vd when v\(in\)=\S+$", r"^let [abc] = l[0-3] - l[0-3]$",
            r"^let mn = min\(min\(a, b\), c\)$", r"^let rlm = 3\*mn/\(a \+ b \+ c\)$"]
    lines = [ln for ln in text.splitlines() if any(re.match(k, ln) for k in keep)]
    assert len(lines) == 14, "benches/rx_ctle.sp: the level and RLM lines changed:\n" + "\n".join(lines)
    return lines


def run_rlm(tmp_path, transfer, stop=0.4):
    """rlm from the bench's lines on a deck whose outp = transfer(v(in)) (a B source; outn at 0, vdd at 0.7 V)."""
    deck = ["* rlm measurement test", "Vdd vdd 0 0.7", "Vin in 0 0", f"Bp outp 0 V = {transfer}", "Rn outn 0 1k",
            ".control", f"dc Vin -0.02 {stop} 0.0005", *bench_rlm_lines(), 'echo "rlm = $&rlm"', ".endc", ".end"]
    path = tmp_path / "rlm.sp"
    path.write_text("\n".join(deck) + "\n")
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60).stdout
    m = re.search(r"^rlm = (\S+)$", out, re.M)
    return float(m.group(1)) if m else None


def want_rlm(g, q, x0=0.175, vdd=0.7):
    lv = [g * (k * vdd / 6 - x0) + q * (k * vdd / 6 - x0) ** 2 for k in range(4)]
    st = [lv[k + 1] - lv[k] for k in range(3)]
    return 3 * min(st) / sum(st)


@pytest.mark.parametrize("q", [0.25, -0.25, 0.0])
def test_rlm_known_answer_both_orders(tmp_path, q):
    # q > 0: the bottom step is the short one (as at ss); q < 0: the top one (as at ff); q = 0: straight, RLM 1
    want = want_rlm(0.7, q)
    got = run_rlm(tmp_path, f"0.7*(v(in)-0.175)+({q})*(v(in)-0.175)^2")
    assert got == pytest.approx(want, abs=5e-4)
    if q:
        assert want < 0.95                      # the case is far from 1, so a wrong step would show


def test_rlm_takes_the_smallest_step_not_the_first(tmp_path):
    # a transfer whose middle step is the short one: RLM 3 x middle / sum, not the bottom step
    got = run_rlm(tmp_path, "0.7*v(in) + 10*(v(in)-0.175)*(v(in)-0.175)*(v(in)-0.175)")
    x = [k * 0.7 / 6 for k in range(4)]
    lv = [0.7 * v + 0.1 * (v - 0.175) ** 3 / 0.01 for v in x]
    st = [lv[k + 1] - lv[k] for k in range(3)]
    assert st[1] < st[0] and st[1] < st[2]
    assert got == pytest.approx(3 * st[1] / sum(st), abs=5e-4)


@pytest.mark.xfail(strict=True, reason="a listed miss: the deck still prints an RLM when the sweep never reaches "
                   "vdd/2 (a failed meas leaves l3 with a stale value); the bench needs a guard on the sweep's reach")
def test_rlm_missing_top_level_gives_no_figure(tmp_path):
    # the sweep stops below vdd/2: the top level is never reached, and the deck must not print an RLM
    assert run_rlm(tmp_path, "0.7*v(in)", stop=0.3) is None


# ---- rx_ctle's ports: every instance in the tree has the cell's port list; cal tied low in the block decks, on
# rx_slice's port cal (the logic's ctle_cal) in the parent ---------------------------------------------------------
def cell_ports():
    text = open(os.path.join(ROOT, "cells", "rx_ctle.sp")).read()
    m = re.search(r"^\.subckt rx_ctle (.*)$", text, re.M)
    return m.group(1).split()


def test_cell_ports_have_cal():
    assert cell_ports() == ["in", "vref", "ibias", "outp", "outn", "cal", "vdd", "vss"]


@pytest.mark.parametrize("path,pattern,low", [
    ("benches/rx_ctle.sp", r"^xdut (.*) rx_ctle$", "cal"),
    ("lane/rx_slice.sp", r"^xctle (.*) rx_ctle$", "cal"),
    ("lane/make_parents.py", r'"xctle (.*) rx_ctle"', "cal"),
    ("blocks/decks.py", r'"xctle (.*) rx_ctle"', "0"),
    ("blocks/slicer.py", r'"xctle (.*) rx_ctle"', "0"),
    ("mismatch/search.py", r'f"xctle\{s\} (.*) \{sub\}"', "0"),
])
def test_every_instance_has_the_cell_ports(path, pattern, low):
    text = open(os.path.join(ROOT, path)).read()
    found = re.findall(pattern, text, re.M)
    assert found, f"{path}: no rx_ctle instance"
    for nodes in found:
        nodes = nodes.split()
        assert len(nodes) == len(cell_ports()), (path, nodes)
        assert nodes[cell_ports().index("cal")] == low, (path, nodes)
    if path == "benches/rx_ctle.sp":
        assert re.search(r"^vcal cal 0 0$", text, re.M)          # cal low for every figure but the cal case


def test_behavioural_standin_has_the_cell_ports():
    text = open(os.path.join(ROOT, "benches", "behavioural", "standins.sp")).read()
    m = re.search(r"^\.subckt rx_ctle (.*)$", text, re.M)
    assert m and m.group(1).split() == cell_ports()
