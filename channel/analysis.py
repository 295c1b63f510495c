"""Measurement functions for the channel: run ngspice, read its wrdata files, form S21, and turn S21 into a pulse
response by inverse FFT.

Conventions: ngspice's .ac phasors use exp(+j 2 pi f t), so a delay T is exp(-j 2 pi f T) and numpy's irfft gives
the causal time response. S21 between 50 ohm ports, with a source of open-circuit voltage V(src) behind 50 ohm
and a 50 ohm load at far, is S21 = 2 V(far) / V(src).
"""

import shutil
import subprocess
from pathlib import Path

import numpy as np

from measure import wrdata   # the project's reader of wrdata tables (the lane's too)

CHANNEL_SP = Path(__file__).resolve().parent / "channel.sp"

# Lines of an ngspice log that mean the run did not do what the deck asked.
_FATAL = ("error", "aborted", "timestep too small", "singular matrix", "no such vector", "fatal", "cannot")


class NgspiceError(RuntimeError):
    """ngspice is missing, failed, or said so in its log."""


class WrdataError(ValueError):
    """A wrdata file is missing, empty, garbled or cut off."""


# ---- Running ngspice ----------------------------------------------------------------------------------------
def run_ngspice(deck, folder, name="run", include=(), timeout=600):
    """Write deck to folder/name.sp (with a .spiceinit holding set num_threads=1, and copies of the files in
    include), run `ngspice -b` there and return the log. Raises NgspiceError if ngspice is missing, exits
    non-zero, or its log has an error line."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise NgspiceError("ngspice is not on PATH: the channel checks cannot run")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    for path in include:
        shutil.copy(path, folder / Path(path).name)
    (folder / f"{name}.sp").write_text(deck)
    try:
        proc = subprocess.run([exe, "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise NgspiceError(f"ngspice did not finish {name}.sp in {timeout} s") from exc
    log = proc.stdout + proc.stderr
    (folder / f"{name}.out").write_text(log)
    if proc.returncode != 0:
        raise NgspiceError(f"ngspice exited {proc.returncode} on {name}.sp:\n{log[-2000:]}")
    bad = [line for line in log.splitlines() if any(word in line.lower() for word in _FATAL)]
    if bad:
        raise NgspiceError(f"ngspice reported on {name}.sp:\n" + "\n".join(bad[:10]))
    return log


def channel_deck(title, body, control, cscale=1.0):
    """A deck that includes channel.sp (copied next to it: pass include=[CHANNEL_SP] to run_ngspice)."""
    return "\n".join([title, ".include channel.sp", f".param cscale={cscale:g}", *body,
                      ".control", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end", ""])


# ---- Reading wrdata -----------------------------------------------------------------------------------------
def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """(names, data) of a wrdata file written with wr_singlescale and wr_vecnames: a header of vector names,
    then rows of numbers, one column for the scale and one (real) or two (complex) for each vector.
    Raises WrdataError on a missing or empty file, a missing header, a non-number, a ragged or non-finite row."""
    try:
        names, data = wrdata.read_table(str(path), min_rows=2)
    except wrdata.WaveformError as exc:
        raise WrdataError(str(exc)) from None
    if _is_number(names[0]):
        raise WrdataError(f"{path}: no header line of vector names (set wr_vecnames)")
    if not np.all(np.isfinite(data)):
        raise WrdataError(f"{path}: non-finite numbers")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WrdataError(f"{path}: the scale column does not rise")
    return names, data


def read_ac(path, n_vectors):
    """Frequency and the complex vectors of an .ac wrdata file of n_vectors vectors."""
    names, data = read_wrdata(path)
    if data.shape[1] != 1 + 2 * n_vectors:
        raise WrdataError(f"{path}: {data.shape[1]} columns, expected 1 + 2 x {n_vectors} (complex)")
    return data[:, 0], [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(n_vectors)]


def read_tran(path, n_vectors):
    """Time and the real vectors of a .tran wrdata file of n_vectors vectors."""
    names, data = read_wrdata(path)
    if data.shape[1] != 1 + n_vectors:
        raise WrdataError(f"{path}: {data.shape[1]} columns, expected 1 + {n_vectors}")
    return data[:, 0], [data[:, 1 + k] for k in range(n_vectors)]


def check_span(scale, start, stop, count=None, what="run"):
    """Raise WrdataError when the scale does not run from start to stop (output cut off) or has the wrong count."""
    tol = 1e-6 * max(abs(stop), abs(start), 1e-30)
    if abs(scale[0] - start) > tol or scale[-1] < stop - tol:
        raise WrdataError(f"{what}: data run {scale[0]:.4g} to {scale[-1]:.4g}, expected {start:.4g} to {stop:.4g}"
                          " (cut off)")
    if count is not None and len(scale) != count:
        raise WrdataError(f"{what}: {len(scale)} points, expected {count} (cut off)")


# ---- S21 and pulse responses ----------------------------------------------------------------------------------
def s21_from_nodes(v_far, v_src):
    """S21 between 50 ohm ports from the far node and the source's open-circuit voltage: 2 V(far) / V(src)."""
    return 2.0 * np.asarray(v_far) / np.asarray(v_src)


def db(x):
    return 20.0 * np.log10(np.abs(x))


def trapezoid(t, amplitude, delay, edge, flat):
    """Trapezoid pulse: 0 until delay, linear rise over edge, flat for flat, linear fall over edge."""
    return amplitude * np.interp(t, [delay, delay + edge, delay + edge + flat, delay + 2 * edge + flat],
                                 [0.0, 1.0, 1.0, 0.0], left=0.0, right=0.0)


def trapezoid_pwl(amplitude, delay, edge, flat):
    """The same trapezoid as an ngspice PWL source value."""
    pts = [(0, 0), (delay, 0), (delay + edge, amplitude), (delay + edge + flat, amplitude),
           (delay + 2 * edge + flat, 0)]
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts) + ")"


def trapezoid_spectrum(f, amplitude, delay, edge, flat):
    """Fourier transform (V s) of trapezoid(): a rectangle of width edge + flat convolved with a unit-area
    rectangle of width edge, centred at delay + edge + flat / 2."""
    f = np.asarray(f, dtype=float)
    width = edge + flat
    centre = delay + edge + flat / 2
    return amplitude * width * np.sinc(f * width) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * centre)


def response_from_spectrum(f, spectrum, oversample=4):
    """Time response x(t) = integral X(f) exp(j 2 pi f t) df of a real signal, from X on a uniform grid
    f = 0, df, ..., K df (X above K df taken as zero). Returns (t, x) on t = n / (N df), N = 2 K oversample;
    the window 1 / df must hold the whole response."""
    f = np.asarray(f, dtype=float)
    df = f[1] - f[0]
    if abs(f[0]) > 1e-9 * df or np.max(np.abs(np.diff(f) - df)) > 1e-6 * df:
        raise ValueError("response_from_spectrum needs a uniform frequency grid starting at 0 Hz")
    n = 2 * (len(f) - 1) * oversample
    x = np.fft.irfft(np.asarray(spectrum), n) * n * df
    return np.arange(n) / (n * df), x


def far_pulse_from_s21(f, s21, source_spectrum, oversample=4):
    """V(far)(t) for a source of open-circuit spectrum source_spectrum behind 50 ohm: V(far) = S21 / 2 * V(src)."""
    return response_from_spectrum(f, 0.5 * np.asarray(s21) * source_spectrum, oversample)


def compare_pulses(t_ref, v_ref, t_in, v_in, t_stop, dt=0.25e-12):
    """Figures of pulse v_in(t_in) against reference v_ref(t_ref), both resampled on 0, dt, ..., t_stop: the
    peaks and their ratio, the peak times (s) and their difference, and the RMS of the difference over the
    reference peak."""
    t = np.arange(0.0, t_stop, dt)
    ref = np.interp(t, t_ref, v_ref)
    v = np.interp(t, t_in, v_in)
    i_ref, i = np.argmax(ref), np.argmax(v)
    return dict(peak_ref=ref[i_ref], peak=v[i], peak_ratio=v[i] / ref[i_ref], t_peak_ref=t[i_ref], t_peak=t[i],
                dt_peak=t[i] - t[i_ref], rms_rel=np.sqrt(np.mean((v - ref) ** 2)) / ref[i_ref])
