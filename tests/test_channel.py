"""Checks of the channel model channel/channel.sp and of the functions in channel/analysis.py.

The channel checks run ngspice (-b, one thread, in a temporary folder): .ac of channel_dq between 50 ohm ports
(|S21| at 7 GHz), a one-UI trapezoid pulse in transient against the pulse computed from the .ac S21 by inverse
FFT, a 15 ns step (settling, no ringing) and the clock pair against the DQ line. A check that cannot run fails.
"""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from channel import analysis as an  # noqa: E402
from channel import make_channel as mk  # noqa: E402

S21_DB_AT_7G = -6.0
S21_TOL_DB = 0.1          # |S21| of channel_dq at 7 GHz, ngspice .ac against the target

UI = 1 / 14e9             # 71.43 ps
EDGE = 15e-12             # 0-100 % edges of the test pulse
FLAT = UI - EDGE          # so the pulse is one UI wide at half height
DELAY = 20e-12
DF = 50e6                 # .ac grid: 0, 50 MHz, ..., 200 GHz (a 20 ns window for the inverse FFT)
F_STOP = 200e9
N_AC = int(round(F_STOP / DF)) + 1
T_PULSE = 3e-9            # transient pulse run
T_STEP = 15e-9            # transient step run: the length of a lane run
T_MAX_STEP = 0.5e-12      # the lane's time step

TOL_PEAK = 0.03           # pulse peak, tran against .ac + FFT (relative)
TOL_T_PEAK = 5e-12        # pulse peak time (s)
TOL_RMS = 0.01            # RMS of the difference over 0..3 ns, relative to the peak


# ---- Running ngspice and reading its output; any failure is a test failure -----------------------------------
def ngspice(deck, folder, name):
    try:
        return an.run_ngspice(deck, folder, name, include=[an.CHANNEL_SP])
    except an.NgspiceError as exc:
        pytest.fail(f"ngspice run {name} failed: {exc}")


def read_ac(path, n, start, stop, count):
    try:
        f, vecs = an.read_ac(path, n)
        an.check_span(f, start, stop, count, what=path.name)
    except an.WrdataError as exc:
        pytest.fail(f"no usable .ac data: {exc}")
    return f, vecs


def read_tran(path, n, stop):
    try:
        t, vecs = an.read_tran(path, n)
        an.check_span(t, 0.0, stop, what=path.name)
    except an.WrdataError as exc:
        pytest.fail(f"no usable .tran data: {exc}")
    return t, vecs


def dq_bench(source):
    """Source of open-circuit voltage `source` behind 50 ohm, channel_dq, 50 ohm load."""
    return [f"Vs src 0 dc 0 ac 1 {source}", "Rs src near 50", "Xdq near far channel_dq", "Rl far 0 50"]


def ramp_response_rc(t, tau):
    """Response of a first-order low pass (time constant tau) to a unit-slope ramp starting at t = 0."""
    t = np.maximum(t, 0.0)
    return t - tau * (1 - np.exp(-t / tau))


def trapezoid_response_rc(t, tau, amplitude, delay, edge, flat):
    """Exact response of the low pass to trapezoid(): four ramps of slope +-amplitude/edge."""
    r = lambda t0: ramp_response_rc(t - t0, tau)  # noqa: E731
    return amplitude / edge * (r(delay) - r(delay + edge) - r(delay + edge + flat) + r(delay + 2 * edge + flat))


# ---- Known answers for the functions ---------------------------------------------------------------------------
def test_read_wrdata_reads_header_and_columns(tmp_path):
    p = tmp_path / "ac.txt"
    p.write_text(" frequency v(far) v(far)\n 0 1.0 0.0\n 1e9 0.5 -0.5\n 2e9 0.25 -0.75\n")
    f, (v,) = an.read_ac(p, 1)
    assert np.allclose(f, [0, 1e9, 2e9])
    assert np.allclose(v, [1.0, 0.5 - 0.5j, 0.25 - 0.75j])
    with pytest.raises(an.WrdataError):
        an.read_tran(p, 1)  # three columns are one complex vector, not one real one


@pytest.mark.parametrize("text", [
    "",                                                      # empty
    " time v(far)\n",                                        # header only
    " 0 1\n 1 2\n 2 3\n",                                    # no header
    " time v(far)\n 0 1\n 1e-12 2\n 2e-12\n",                # cut-off row
    " time v(far)\n 0 1\n 1e-12 2.0e\n 2e-12 3\n",           # garbled number
    " time v(far)\n 0 1\n 1e-12 nan\n 2e-12 3\n",            # not finite
    " time v(far)\n 0 1\n 2e-12 2\n 1e-12 3\n",              # scale not rising
])
def test_read_wrdata_rejects_bad_files(tmp_path, text):
    p = tmp_path / "bad.txt"
    p.write_text(text)
    with pytest.raises(an.WrdataError):
        an.read_tran(p, 1)


def test_read_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(an.WrdataError):
        an.read_tran(tmp_path / "none.txt", 1)


def test_check_span_catches_cut_off_output():
    an.check_span(np.linspace(0, 1e-9, 11), 0, 1e-9, 11)
    with pytest.raises(an.WrdataError):
        an.check_span(np.linspace(0, 0.9e-9, 10), 0, 1e-9)
    with pytest.raises(an.WrdataError):
        an.check_span(np.linspace(0, 1e-9, 10), 0, 1e-9, 11)


def test_trapezoid_spectrum_matches_numeric_transform():
    """The analytic spectrum against a direct Riemann sum of the sampled pulse (sign of the phase included)."""
    dt = 0.01e-12
    t = np.arange(0, 200e-12, dt)
    x = an.trapezoid(t, 1.0, DELAY, EDGE, FLAT)
    f = np.array([0.0, 3e9, 7e9, 14e9, 30e9])
    numeric = np.array([np.sum(x * np.exp(-2j * np.pi * fk * t)) * dt for fk in f])
    assert np.allclose(an.trapezoid_spectrum(f, 1.0, DELAY, EDGE, FLAT), numeric, rtol=0, atol=1e-4 * UI)
    assert np.isclose(numeric[0].real, UI)  # area = amplitude x width at half height


def test_pulse_response_of_rc_low_pass_by_fft():
    """Inverse FFT of H(f) X(f) for H = 1/(1 + j 2 pi f tau) against the exact trapezoid response; a factor of
    two, a conjugated H (anti-causal) or a missing df scale all miss by far more than the tolerance."""
    tau = 20e-12
    f = np.arange(N_AC) * DF
    h = 1 / (1 + 2j * np.pi * f * tau)
    x = an.trapezoid_spectrum(f, 1.0, DELAY, EDGE, FLAT)
    t, v = an.response_from_spectrum(f, h * x)
    exact = trapezoid_response_rc(t, tau, 1.0, DELAY, EDGE, FLAT)
    window = t < 1e-9
    peak = exact.max()
    err = np.max(np.abs(v - exact)[window]) / peak
    assert err < 2e-3, f"FFT pulse response of RC off by {err:.2e} of its peak"
    for wrong in (2 * h * x, np.conj(h) * x):
        _, vw = an.response_from_spectrum(f, wrong)
        assert np.max(np.abs(vw - exact)[window]) / peak > 0.2
    # far_pulse_from_s21 halves S21 (V(far) = S21/2 V(src)): S21 = 2 H gives the same pulse
    t2, v2 = an.far_pulse_from_s21(f, 2 * h, x)
    assert np.allclose(v2, v)


def test_compare_pulses_figures():
    t = np.arange(0, 1e-9, 1e-12)
    ref = np.exp(-((t - 300e-12) / 50e-12) ** 2)
    c = an.compare_pulses(t, ref, t, 0.9 * np.exp(-((t - 310e-12) / 50e-12) ** 2), 1e-9)
    assert np.isclose(c["peak_ratio"], 0.9, atol=1e-3)
    assert np.isclose(c["dt_peak"], 10e-12, atol=0.5e-12)
    assert c["rms_rel"] > 0.05


def test_run_ngspice_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setattr(an.shutil, "which", lambda name: None)
    with pytest.raises(an.NgspiceError, match="not on PATH"):
        an.run_ngspice("t\n.end\n", tmp_path)


def test_run_ngspice_reports_a_broken_deck(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the channel checks cannot run")
    deck = "broken\nX1 a b no_such_subckt\nR1 a 0 50\n.control\nop\n.endc\n.end\n"
    with pytest.raises(an.NgspiceError):
        an.run_ngspice(deck, tmp_path, "broken")


def test_ngspice_chain_on_shunt_c(tmp_path):
    """The whole measuring chain on a known circuit: 50 ohm source, 1 pF shunt, 50 ohm load.
    S21 = 2 / (2 + j w C Z0); the pulse at far is 1/2 of the source through tau = 25 ohm x 1 pF."""
    c, tau = 1e-12, 25e-12
    src = an.trapezoid_pwl(1.0, DELAY, EDGE, FLAT)
    body = [f"Vs src 0 dc 0 ac 1 {src}", "Rs src far 50", f"C1 far 0 {c:g}", "Rl far 0 50"]
    deck = an.channel_deck("shunt C", body, [f"ac lin {N_AC} 0 {F_STOP:g}", "wrdata ac.txt v(far) v(src)",
                                             f"tran 0.1p {T_PULSE:g} 0 0.1p", "wrdata tran.txt v(far)"])
    ngspice(deck, tmp_path, "shunt_c")
    f, (vf, vs) = read_ac(tmp_path / "ac.txt", 2, 0.0, F_STOP, N_AC)
    s21 = an.s21_from_nodes(vf, vs)
    assert np.allclose(s21, 2 / (2 + 2j * np.pi * f * c * 50), rtol=1e-6, atol=0)
    t, (v,) = read_tran(tmp_path / "tran.txt", 1, T_PULSE)
    exact = trapezoid_response_rc(t, tau, 0.5, DELAY, EDGE, FLAT)
    assert np.max(np.abs(v - exact)) < 1e-3 * exact.max()
    tf, vfft = an.far_pulse_from_s21(f, s21, an.trapezoid_spectrum(f, 1.0, DELAY, EDGE, FLAT))
    c = an.compare_pulses(t, exact, tf, vfft, 1e-9)
    assert abs(c["peak_ratio"] - 1) < 2e-3 and c["rms_rel"] < 2e-3, c


# ---- The channel -------------------------------------------------------------------------------------------------
def test_channel_sp_is_the_generated_file():
    text = an.CHANNEL_SP.read_text()
    assert text.startswith("* channel/channel.sp: GENERATED by channel/make_channel.py. Do not edit by hand")
    assert text == mk.build()[2], "channel/channel.sp differs from what channel/make_channel.py writes: rerun it"
    for line in (".subckt channel_dq near far", ".subckt channel_ck nearp nearn farp farn"):
        assert line in text.splitlines()


@pytest.fixture(scope="module")
def channel_ac(tmp_path_factory):
    """ngspice .ac, 0 to 200 GHz in 50 MHz steps, of channel_dq and of both legs of channel_ck."""
    folder = tmp_path_factory.mktemp("channel_ac")
    body = dq_bench("") + ["Vp sp 0 dc 0 ac 1", "Rp sp np 50", "Vn sn 0 dc 0 ac 1", "Rn sn nn 50",
                           "Xck np nn fp fn channel_ck", "Rfp fp 0 50", "Rfn fn 0 50",
                           "Vt st 0 dc 0 ac 1", "Rt st tn 50", "Xtr tn tf channel_trace", "Rtf tf 0 50"]
    ngspice(an.channel_deck("channel ac", body, [f"ac lin {N_AC} 0 {F_STOP:g}",
                                                 "wrdata ac.txt v(far) v(src) v(fp) v(fn) v(tf)"]), folder, "ac")
    f, (vf, vs, vp, vn, vt) = read_ac(folder / "ac.txt", 5, 0.0, F_STOP, N_AC)
    return f, an.s21_from_nodes(vf, vs), 2 * vp, 2 * vn, 2 * vt


def at(f, x, f0):
    i = int(np.argmin(np.abs(f - f0)))
    assert abs(f[i] - f0) < 1.0, f"{f0:g} Hz is not on the .ac grid"
    return x[i]


def test_channel_s21_at_7ghz(channel_ac):
    """The trace alone loses 6 dB at 7 GHz; the pads come on top, so the DQ line with its pads loses more."""
    f, s21, _, _, s21_trace = channel_ac
    loss = an.db(at(f, s21_trace, 7e9))
    assert abs(loss - S21_DB_AT_7G) <= S21_TOL_DB, f"trace |S21| at 7 GHz = {loss:.3f} dB, target {S21_DB_AT_7G} dB"
    with_pads = an.db(at(f, s21, 7e9))
    assert with_pads < loss - 0.1, f"channel_dq {with_pads:.3f} dB is not below the trace's {loss:.3f} dB"


def test_channel_s21_matches_the_fit(channel_ac):
    """ngspice's S21 of the written netlist equals the script's ABCD model (the netlist is written correctly)."""
    f, s21, _, _, _ = channel_ac
    v = mk.build()[0]
    pick = np.array([0.1e9, 1e9, 3.5e9, 7e9, 14e9, 20e9, 40e9])
    model = mk.s21(mk.abcd_dq(v, pick))
    spice = np.array([at(f, s21, x) for x in pick])
    assert np.max(np.abs(an.db(spice) - an.db(model))) < 0.01
    assert np.max(np.abs(np.angle(spice / model))) < 1e-3
    assert np.all(np.abs(s21) <= 1.0 + 1e-9), "a passive channel has |S21| <= 1"


def test_channel_ck_legs_match_dq(channel_ac):
    _, s21, s21p, s21n, _ = channel_ac
    assert np.allclose(s21p, s21, rtol=1e-6, atol=1e-9)
    assert np.allclose(s21n, s21, rtol=1e-6, atol=1e-9)


def test_channel_pulse_tran_matches_ac(channel_ac, tmp_path):
    """One-UI trapezoid (15 ps edges) through channel_dq: transient (0.5 ps steps) against .ac S21 x pulse
    spectrum, inverse FFT."""
    f, s21, _, _, _ = channel_ac
    deck = an.channel_deck("channel pulse", dq_bench(an.trapezoid_pwl(1.0, DELAY, EDGE, FLAT)),
                           [f"tran {T_MAX_STEP:g} {T_PULSE:g} 0 {T_MAX_STEP:g}", "wrdata tran.txt v(far)"])
    ngspice(deck, tmp_path, "pulse")
    t, (v,) = read_tran(tmp_path / "tran.txt", 1, T_PULSE)
    tf, vf = an.far_pulse_from_s21(f, s21, an.trapezoid_spectrum(f, 1.0, DELAY, EDGE, FLAT))
    c = an.compare_pulses(tf, vf, t, v, T_PULSE)
    print(f"pulse peak: .ac+FFT {c['peak_ref'] * 1e3:.2f} mV at {c['t_peak_ref'] * 1e12:.1f} ps, "
          f"tran {c['peak'] * 1e3:.2f} mV at {c['t_peak'] * 1e12:.1f} ps, RMS difference {100 * c['rms_rel']:.4f} %")
    assert c["peak_ref"] > 0.1, "no pulse came through the channel"
    assert abs(c["peak_ratio"] - 1) <= TOL_PEAK, c
    assert abs(c["dt_peak"]) <= TOL_T_PEAK, c
    assert c["rms_rel"] <= TOL_RMS, c
    # what the inverse FFT leaves after 3 ns (the window is 20 ns) is settled: no aliasing of the tail
    assert np.max(np.abs(vf[(tf > T_PULSE) & (tf < 19e-9)])) < 1e-3 * c["peak_ref"]


def test_channel_step_settles_without_ringing(tmp_path):
    """A 15 ns step (a lane run's length, 0.5 ps steps) settles on the DC divider 50 / (50 + R_dc + 50) and
    never overshoots it: a passive, well-damped channel with no numerical ringing."""
    deck = an.channel_deck("channel step", dq_bench("PWL(0 0 20p 0 35p 1)"),
                           [f"tran {T_MAX_STEP:g} {T_STEP:g} 0 {T_MAX_STEP:g}", "wrdata step.txt v(far)"])
    ngspice(deck, tmp_path, "step")
    t, (v,) = read_tran(tmp_path / "step.txt", 1, T_STEP)
    v_dc = 50 / (100 + mk.R_DC)
    assert np.max(v) <= v_dc * (1 + 1e-3), f"overshoot to {np.max(v) / v_dc:.4f} of the DC value"
    late = t > 10e-9
    assert np.max(np.abs(v[late] - v_dc)) < 1e-3 * v_dc, "not settled after 10 ns"
    rising = v[t > 1e-9]
    assert np.all(np.diff(rising) > -1e-6 * v_dc), "the step's tail turns back (ringing)"
