"""The rx_ctle bench's peak measurement (benches/rx_ctle.sp, its own lines, cut from the deck) on responses with a
known answer: a resonant low-pass whose gain peaks at f0 sqrt(1 - 2 zeta^2), and an RC whose gain only falls (the
peak then at the sweep's first point, where a slope-crossing search would find nothing)."""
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
