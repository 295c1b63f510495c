"""The zq_comparator bench's settling measurements (benches/zq_comparator.sp, its own lines cut from the deck) on
waveforms with a known answer: the reference's kick after a reset edge (peak, what is left at the decision, the
last time 100 uV or more off), and its settling after each rsel change against the settled value of the new rsel.
The waveforms are behavioural sources on nodes named as the deck's (xdut.ref becomes ref, xdut.zqi zqi)."""
import math
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "zq_comparator.sp")
pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")

TS, T0 = 4571.43e-12, 2e-9
TKF = T0 + 20.5 * TS               # the reset edge of decision 20
TKR = T0 + 21 * TS - 10e-12        # 10 ps before decision 21
BAND = 1e-4
STEPS = [("0to2", 0, 2), ("2to0", 2, 0), ("0to1", 0, 1), ("1to2", 1, 2), ("2to1", 2, 1), ("1to0", 1, 0)]
T_STEP = [15.0075e-9 + j * 10e-9 for j in range(6)]
WINDOW = 5.714e-9


def cut(pattern, what):
    text = open(DECK).read()
    m = re.search(pattern, text, re.M | re.S)
    assert m, f"benches/zq_comparator.sp: no {what} found"
    return [ln.replace("xdut.", "") for ln in m.group(0).splitlines() if not ln.lstrip().startswith("*")]


def kick_lines():
    return cut(r"^  let tkf = t0 \+ 20\.5\*ts\n.*?^  echo \"zqi_kick_residue_uv_rsel\$&k = \$&zresuv\"\n", "kick lines")


def step_lines():
    return cut(r"^compose newc values .*?^end\n(?=\.endc)", "rsel-step lines")


def figures(out):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", out, re.M)}


def run(tmp_path, sources, t_stop, lines, pre):
    deck = ["* zq_comparator bench measurement test", *sources, f".tran 1p {t_stop} 0 2p", ".control",
            "set noaskquit", "run", *pre, *lines, ".endc", ".end"]
    path = tmp_path / "m.sp"
    path.write_text("\n".join(deck) + "\n")
    proc = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120)
    assert "error" not in (proc.stdout + proc.stderr).lower(), proc.stdout + proc.stderr
    return figures(proc.stdout)


def run_kick(tmp_path, amp, tau, vrr=0.2):
    """ref = vrr - amp exp(-(t - TKF) / tau) after the reset edge; zqi = zg - 1 mV exp(-(t - TKF) / 0.2 ns)."""
    src = [f"B1 ref 0 v = time > {TKF!r} ? {vrr} - {amp!r} * exp(-(time - {TKF!r}) / {tau!r}) : {vrr}",
           "Vg zg 0 0.3",
           f"B2 zqi 0 v = time > {TKF!r} ? 0.3 - 1e-3 * exp(-(time - {TKF!r}) / 0.2e-9) : 0.3",
           "R1 ref 0 1k", "R2 zqi 0 1k"]
    pre = ["let k = 0", f"let t0 = {T0!r}", f"let ts = {TS!r}", f"let vrr = {vrr}"]
    return run(tmp_path, src, "99n", kick_lines(), pre)


def test_kick_known_answer(tmp_path):
    amp, tau = 5e-3, 0.3e-9
    f = run_kick(tmp_path, amp, tau)
    assert f["ref_kick_peak_uv_rsel0"] == pytest.approx(amp * 1e6, rel=2e-3)
    assert f["ref_kick_residue_uv_rsel0"] == pytest.approx(-amp * math.exp(-(TKR - TKF) / tau) * 1e6, rel=2e-2)
    assert f["ref_kick_settle_ps_rsel0"] == pytest.approx(tau * math.log(amp / BAND) * 1e12, abs=3)
    assert f["zqi_kick_peak_uv_rsel0"] == pytest.approx(1000, rel=2e-3)
    assert abs(f["zqi_kick_residue_uv_rsel0"]) < 0.1                 # 1 mV e^-11.4


def test_kick_still_out_at_the_decision_reads_the_window(tmp_path):
    f = run_kick(tmp_path, 5e-3, 1e-9)
    assert f["ref_kick_residue_uv_rsel0"] == pytest.approx(-5e3 * math.exp(-(TKR - TKF) / 1e-9), rel=2e-2)
    assert f["ref_kick_settle_ps_rsel0"] == pytest.approx((TKR - TKF) * 1e12, abs=0.1)


def test_kick_within_the_band_reads_zero(tmp_path):
    f = run_kick(tmp_path, 50e-6, 0.3e-9)
    assert f["ref_kick_settle_ps_rsel0"] == 0
    assert f["ref_kick_peak_uv_rsel0"] == pytest.approx(50, rel=1e-2)


SREF = {0: 0.11, 1: 0.22, 2: 0.33}


def run_steps(tmp_path, tau):
    """ref: an RC of time constant tau behind a source that steps to SREF[new rsel] at each of the deck's rsel
    edges (15 ps ramps centred on them)."""
    pts = ["0", f"{SREF[0]}"]
    for (_, old, new), tj in zip(STEPS, T_STEP):
        pts += [f"{tj - 7.5e-12!r}", f"{SREF[old]}", f"{tj + 7.5e-12!r}", f"{SREF[new]}"]
    src = [f"V1 s 0 pwl({' '.join(pts)})", "R1 s ref 1k", f"C1 ref 0 {tau / 1e3!r}"]
    pre = [f"set sref{r} = \"{v}\"" for r, v in SREF.items()]
    return run(tmp_path, src, "76n", step_lines(), pre)


def test_rsel_steps_known_answer(tmp_path):
    tau = 1.2e-9
    f = run_steps(tmp_path, tau)
    for name, old, new in STEPS:
        dv = abs(SREF[new] - SREF[old])
        assert f[f"ref_step_settle_ps_{name}"] == pytest.approx(tau * math.log(dv / BAND) * 1e12, abs=5), name
        assert f[f"ref_step_residue_uv_{name}"] == pytest.approx(dv * math.exp(-WINDOW / tau) * 1e6, rel=2e-2), name


def test_rsel_step_still_out_after_the_dwell_reads_it(tmp_path):
    f = run_steps(tmp_path, 2e-9)
    assert f["ref_step_settle_ps_0to2"] == pytest.approx(9900, abs=0.1)      # 2 ns ln(2200) = 15.4 ns > 9.9 ns
    assert f["ref_step_settle_ps_0to1"] == pytest.approx(9900, abs=0.1)
    assert f["ref_step_residue_uv_0to2"] == pytest.approx(0.22 * math.exp(-WINDOW / 2e-9) * 1e6, rel=2e-2)


def test_rsel_steps_without_a_settled_value_fail(tmp_path):
    # the settled values are handed over from the operating points (set sref0..2): one missing must not pass
    src = ["V1 s 0 0.11", "R1 s ref 1k", "C1 ref 0 1p"]
    with pytest.raises(AssertionError):
        run(tmp_path, src, "76n", step_lines(), ['set sref0 = "0.11"', 'set sref1 = "0.22"'])
