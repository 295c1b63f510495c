"""The rx_refdac bench's settling measurement (benches/rx_refdac.sp, its own lines, cut from the deck) on step
responses with a known answer: the time is taken against the settled value that the deck hands it (thr[127], the
operating point at the final code), from either side, and a response still outside the band near the run's end gives
no figure. The responses are behavioural sources of the deck's output pair, the step at 1 ns as in the bench."""
import math
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "rx_refdac.sp")
pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")

BAND = 1e-3          # V: the bench's 1 mV
T_STEP = 1e-9        # s: the bench's code step


def settle_lines():
    """The deck's lines from the settled value's hand-over to the figure's echo (comments dropped)."""
    text = open(DECK).read()
    m = re.search(r"^let tmp_vf = thr\[127\]\n.*?^echo \"settle_1mv_ns = [^\n]*\n", text, re.M | re.S)
    assert m, "benches/rx_refdac.sp: no settling measurement found"
    lines = [line for line in m.group(0).splitlines() if not line.startswith("*")]
    assert "run" in lines, "the settled value must be taken before the transient runs"
    return lines


def run_settle(tmp_path, expr, v_final, t_stop="12n"):
    """The settling lines on v(s2mp) = expr (a function of {x} = time - 1 ns, 0 before the step), v(s2mn) = 0,
    with thr[127] = v_final. Returns (settle_1mv_ns or None, settle_residual_mv, ngspice's exit code)."""
    deck = ["* settling measurement test",
            f"B1 s2mp 0 v = time > {T_STEP} ? {expr.format(x=f'(time - {T_STEP})')} : 0",
            "R1 s2mp 0 1k", "V2 s2mn 0 0", f".tran 1p {t_stop} 0 1p", ".control", "set noaskquit", "op",
            "let thr = vector(128)", f"let thr[127] = {v_final!r}", *settle_lines(), ".endc", ".end"]
    path = tmp_path / "settle.sp"
    path.write_text("\n".join(deck) + "\n")
    proc = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60)
    out = proc.stdout
    ts = re.findall(r"^settle_1mv_ns = (\S+)$", out, re.M)
    res = re.findall(r"^settle_residual_mv = (\S+)$", out, re.M)
    assert len(res) == 1, out
    return (float(ts[0]) if ts else None), float(res[0]), proc.returncode


def last_out_of_band(err, lo, hi):
    """The last x in [lo, hi] where |err(x)| = BAND, for an err that crosses the band once in [lo, hi] (bisection)."""
    f = lambda x: abs(err(x)) - BAND
    assert f(lo) > 0 > f(hi)
    for _ in range(200):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if f(mid) > 0 else (lo, mid)
    return lo


def test_rc_step_from_below(tmp_path):
    v_final, tau = 0.42, 0.9e-9                    # full scale of the DAC and about its time constant
    t, resid, rc = run_settle(tmp_path, f"{v_final} * (1 - exp(-{{x}} / {tau}))", v_final)
    assert rc == 0
    assert t == pytest.approx(tau * math.log(v_final / BAND) * 1e9, abs=2e-3)   # ns: the 1 ps step
    assert resid == pytest.approx(-v_final * math.exp(-11e-9 / tau) * 1e3, abs=1e-4)   # mV, at the run's 12 ns


def test_overshoot_settles_from_above(tmp_path):
    # a fast rise past the settled value and a slow tail back to it: a first crossing of (final - 1 mV) would give
    # about tau1 ln(final / 1 mV) = 1.8 ns, the time inside the band for good is set by the tail
    v_final, tau1, tau2, b = 0.40, 0.3e-9, 1.5e-9, 0.02
    expr = f"{v_final} - {v_final} * exp(-{{x}} / {tau1}) + {b} * (exp(-{{x}} / {tau2}) - exp(-{{x}} / {tau1}))"
    err = lambda x: -v_final * math.exp(-x / tau1) + b * (math.exp(-x / tau2) - math.exp(-x / tau1))
    want = last_out_of_band(err, 2e-9, 10e-9)
    t, _, rc = run_settle(tmp_path, expr, v_final)
    assert rc == 0
    assert want > 4e-9
    assert t == pytest.approx(want * 1e9, abs=2e-3)


def test_against_the_settled_value_not_the_run_end(tmp_path):
    # the transient's own end is 0.5 mV short of the operating point's value; the band is about the latter
    v_final, tau = 0.42, 0.9e-9
    t_ref, _, _ = run_settle(tmp_path, f"{v_final} * (1 - exp(-{{x}} / {tau}))", v_final)
    t, resid, rc = run_settle(tmp_path, f"{v_final - 0.5e-3} * (1 - exp(-{{x}} / {tau}))", v_final)
    assert rc == 0 and resid == pytest.approx(-0.5, abs=0.01)
    want = tau * math.log((v_final - 0.5e-3) / 0.5e-3) * 1e9
    assert t == pytest.approx(want, abs=2e-3) and t > t_ref + 0.5


def test_not_settled_by_the_run_end_gives_no_figure(tmp_path):
    v_final, tau = 0.42, 0.9e-9
    t, resid, rc = run_settle(tmp_path, f"{v_final} * (1 - exp(-{{x}} / {tau}))", v_final, t_stop="5n")
    assert t is None and rc != 0
    assert resid < -1.0


# ---- the noise and output impedance lines ------------------------------------------------------------------------
K_B = 1.380649e-23


def noise_lines():
    """The deck's lines from the noise section's start to its last echo (comments dropped)."""
    text = open(DECK).read()
    m = re.search(r"^setplot \$p0\nforeach j 0 1 2 3 4 5 6\n.*?^echo \"tau_out_ns = [^\n]*\n", text, re.M | re.S)
    assert m, "benches/rx_refdac.sp: no noise measurement found"
    return [line for line in m.group(0).splitlines() if not line.startswith("*")]


def run_noise(tmp_path, cp, cn, r=60e3, temp=100, inj=True):
    """The noise lines on two RC outputs (rmp: r and cp, rmn: r and cn, both from a 0.14 V source) with the code
    sources the lines alter. Returns ({figure: value}, ngspice's exit code)."""
    deck = ["* noise measurement test", f".temp {temp}", "Vs s 0 0.14",
            f"R1 s rmp {r!r}", f"C1 rmp 0 {cp!r}", f"R2 s rmn {r!r}", f"C2 rmn 0 {cn!r}"]
    deck += [f"vcm{j} g{j} 0 0\nRg{j} g{j} 0 1k" for j in range(7)]
    if inj:
        deck.append("Iinj 0 rmp dc 0 ac 1")
    deck += [".control", "set noaskquit", "op", "set p0 = $curplot", "let vdv = 0.7", *noise_lines(),
             ".endc", ".end"]
    path = tmp_path / "noise.sp"
    path.write_text("\n".join(deck) + "\n")
    proc = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60)
    figs = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", proc.stdout, re.M)}
    return figs, proc.returncode


@pytest.mark.parametrize("temp", [0, 100])
def test_noise_of_two_equal_outputs_is_2kt_over_c(tmp_path, temp):
    c = 82e-15
    figs, rc = run_noise(tmp_path, c, c, temp=temp)
    assert rc == 0
    want = math.sqrt(2 * K_B * (temp + 273.15) / c) * 1e3          # mV: both outputs' kT/C
    assert figs["noise_rms_mv"] == pytest.approx(want, rel=5e-3)
    assert figs["kt_c_noise_mv"] == pytest.approx(want, rel=1e-3)
    assert figs["r_out_kohm"] == pytest.approx(60.0, rel=1e-3)
    assert figs["c_out_ff"] == pytest.approx(82.0, rel=2e-3)
    assert figs["tau_out_ns"] == pytest.approx(60e3 * c * 1e9, rel=2e-3)


def test_noise_counts_both_outputs(tmp_path):
    # unequal outputs: the noise adds kT/Cp and kT/Cn, the impedance is the p output's alone
    cp, cn = 80e-15, 20e-15
    figs, rc = run_noise(tmp_path, cp, cn)
    assert rc == 0
    kt = K_B * 373.15
    assert figs["noise_rms_mv"] == pytest.approx(math.sqrt(kt / cp + kt / cn) * 1e3, rel=5e-3)
    assert figs["kt_c_noise_mv"] == pytest.approx(math.sqrt(2 * kt / cp) * 1e3, rel=1e-3)
    assert figs["c_out_ff"] == pytest.approx(80.0, rel=2e-3)


def test_noise_without_its_input_source_gives_no_figure(tmp_path):
    figs, rc = run_noise(tmp_path, 82e-15, 82e-15, inj=False)
    assert rc != 0
    assert "noise_rms_mv" not in figs and "c_out_ff" not in figs
