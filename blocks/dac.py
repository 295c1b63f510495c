"""Block measurement of one corner for the model's part dac: rx_refdac's three thresholds at each of its 128 codes,
and the noise of a threshold.

Operating points of rx_refdac at the 128 codes (7 bits, model.params.DAC_CODES) (one deck, a loop of operating points), the three slicers'
reference inputs on its outputs, as in the lane's rx_slice (dac_deck); thr_v[p][t][k] = refp - refn of threshold
t at code k, the same cell for the four phases (no mismatch in the nominal model). vn_rms_v: the differential
output noise refp - refn of a threshold (.noise, noise_deck, integrated over the band that a slicer sees,
noise_integral), the largest of NOISE_CODES. The decks are written, run and read as blocks/decks.py says; the log
reading and the noise's integral have pytest cases in tests/test_blocks_dac.py.
"""
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from blocks import common                       # noqa: E402
from blocks.decks import MeasureError, NUM, read_spectrum, _hdr, _run   # noqa: E402
from lane import deck as ldeck                  # noqa: E402
from model.params import DAC_BITS, DAC_CODES     # noqa: E402

WRITER = "blocks/dac.py"      # named in the first line of each deck that it writes


def _dac_lines():
    """rx_refdac with its three thresholds on one code (bits c0..c6, each from a 1 kohm source), and the three slicers'
    reference inputs on its outputs (their signal inputs on cm, their clock ck), as in the lane's rx_slice."""
    L = []
    for b in range(DAC_BITS):
        L += [f"Vc{b} c{b}_s 0 0", f"Rc{b} c{b}_s c{b} 1k"]
    bits = " ".join(f"c{b}" for b in range(DAC_BITS))
    L.append(f"xdac {bits} {bits} {bits} rlp rln rmp rmn rhp rhn vdd 0 rx_refdac")
    for t in "lmh":
        nodes, ties = ldeck.slicer_trim_pins(t)
        L += ties + [f"xs{t} cm cm r{t}p r{t}n ck q{t} qb{t} " + " ".join(nodes) + " vdd 0 rx_slicer"]
    return L


def dac_deck(header, netlist, root=ROOT):
    """One rx_refdac, its three outputs on the reference inputs of three rx_slicer (clock low: reset, as
    between decisions; at DC the gates draw only leakage), the signal inputs at the CTLE's output CM (0.14 V).
    The three 7-bit codes share seven bench sources through 1 kohm; a loop of operating points over k = 0..127
    prints 'dac k lo mid hi' (refp - refn of each threshold, volts). Each operating point starts at ngspice's
    gmin stepping (option noopiter): its first plain Newton solve from zero almost never converged here (129 of
    the 129 went on to gmin stepping at tt and ff, 128 at ss), so it was 100 iterations spent for nothing each;
    at tt / ss / ff the deck took 19.1 / 18.6 / 23.2 CPU s with them and 9.5 / 6.9 / 7.6 without, every printed
    value the same (docs/failures/ci-cpu-budget.md)."""
    L = _hdr(header, netlist, f"dac: rx_refdac thresholds at codes 0..{DAC_CODES - 1}", root, writer=WRITER)
    L += ["Vdd vdd 0 {vdd}", "Vcm cm 0 0.14", "Vck ck 0 0", "Vtrm_hi trm_hi 0 {vdd}"]
    L += _dac_lines()
    L += [".control", "option noopiter", "option numdgt=12", "op", "let vdv = v(vdd)", 'set p0 = $curplot',
          "let k = 0", f"while k < {DAC_CODES}"]
    for b in range(DAC_BITS):
        L += [f"let bb = floor(k/{2 ** b}) - 2*floor(k/{2 ** (b + 1)})", "let vb = bb*vdv",
              f"alter vc{b} dc = $&vb"]
    L += ["op", "let tl = v(rlp) - v(rln)", "let tm = v(rmp) - v(rmn)", "let th = v(rhp) - v(rhn)",
          'set s_tl = "$&tl"', 'set s_tm = "$&tm"', 'set s_th = "$&th"',
          "set pn = $curplot", "setplot $p0", "destroy $pn",
          'echo "dac $&k $s_tl $s_tm $s_th"', "let k = k + 1", "end", ".endc", ".end"]
    return "\n".join(L) + "\n"


def read_dac_log(path, n=DAC_CODES):
    """thr[t][k] from the 'dac k lo mid hi' lines; every code exactly once, or an error."""
    thr = np.full((3, n), np.nan)
    seen = set()
    for line in open(path, errors="replace"):
        m = re.match(rf"^dac\s+({NUM})\s+({NUM})\s+({NUM})\s+({NUM})\s*$", line.strip())
        if not m:
            continue
        k = int(round(float(m.group(1))))
        if not 0 <= k < n or k in seen:
            raise MeasureError(f"{path}: DAC code {k} out of range or repeated")
        seen.add(k)
        thr[:, k] = [float(m.group(i)) for i in (2, 3, 4)]
    if len(seen) != n or not np.all(np.isfinite(thr)):
        raise MeasureError(f"{path}: {len(seen)} DAC codes of {n}")
    return thr


# The noise of a threshold (noise_deck): the mid threshold's refp - refn at these codes (the R-2R ladder's output
# resistance is the same at every code, so the codes differ by little: codes 0, 32, 64, 96 and 127 at tt gave
# 0.81667 mV within 2 uV; the largest is the part's). It is about the kT/C of the 12.6 fF on each output (12 fF and
# the wire and gate loads: sqrt(2 kT / C) = 0.81 mV at 25 C), the resistances' thermal noise on those capacitors.
# Its correlation time (the output pole, about 1 ns) spans some three decisions of a slicer; the model takes it as
# Gaussian at each decision, which a slicer's error rate needs (not independence from decision to decision).
# The band, from NOISE_BAND_HZ[0] to NOISE_BAND_HZ[1]: a slicer samples the reference with a window of about 6 ps
# (blocks/slicer.py measure_slicer_noise: a noise bandwidth of about 80 GHz), which passes all that the DAC's output
# pole (its 60.6 kohm on about 15 fF a side: about 175 MHz) lets through. 100 GHz lies almost three decades above
# that pole: a one-pole roll-off leaves (2 / pi) f_pole / f of kT/C above f, so the band's last decade (10 to 100
# GHz) adds about 1 % of the variance (1.4 % at tt; checked under NOISE_TAIL_MAX) and what lies beyond 100 GHz,
# which the slicer's window would cut, about 0.1 %. 1 kHz lies five decades below the pole, where the white floor
# below the band's start is under 1e-5 of the variance. No low-frequency rise is left out unseen: the density at
# the band's start is kept beside its value at 1 MHz.
NOISE_CODES = (0, DAC_CODES // 2, DAC_CODES - 1)
NOISE_BAND_HZ = (1e3, 1e11)
NOISE_POINTS_PER_DECADE = 20
NOISE_TAIL_MAX = 0.02         # the share of the variance that the band's last decade may add


def noise_deck(header, netlist, spec_prefix, codes=NOISE_CODES, root=ROOT):
    """.noise of the mid threshold's differential output v(rmp, rmn) at each of codes, the circuit that dac_deck
    builds (rx_refdac, the three slicers' reference gates on its outputs, their clock low: between decisions) with
    the three thresholds at the same code. The input source of the .noise is the supply (ac 1; only the output's
    noise is read). Each code: its operating point ('dacnoise k thr', refp - refn there, which must be the code's)
    and its spectrum into spec_prefix_k.txt (frequency, onoise_spectrum in V / sqrt(Hz)). No KLU (it breaks
    .noise)."""
    L = _hdr(header, netlist, "dac: noise of a threshold (refp - refn)", root, writer=WRITER)
    L += ["Vdd vdd 0 {vdd} ac 1", "Vcm cm 0 0.14", "Vck ck 0 0", "Vtrm_hi trm_hi 0 {vdd}"]
    L += _dac_lines()
    f0, f1 = NOISE_BAND_HZ
    L += [".control", "option noopiter", "option numdgt=12", "op", "let vdv = v(vdd)", "set p0 = $curplot"]
    for k in codes:
        L.append("setplot $p0")
        for b in range(DAC_BITS):
            L += [f"let vb = {(k >> b) & 1}*vdv", f"alter vc{b} dc = $&vb"]
        L += ["op", "let tm = v(rmp) - v(rmn)", f'echo "dacnoise {k} $&tm"',
              f"noise v(rmp, rmn) vdd dec {NOISE_POINTS_PER_DECADE} {f0:g} {f1:g}", "setplot previous",
              f"wrdata {spec_prefix}_{k}.txt onoise_spectrum"]
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


def noise_integral(freq, asd, band=NOISE_BAND_HZ, tail_max=NOISE_TAIL_MAX):
    """The rms of a noise density asd (V / sqrt(Hz), one-sided) over band: the integral of asd^2 df as trapezoids of
    asd^2 f over ln f (on 20 points a decade, within 0.3 % of kT/C for one pole: tests/test_blocks_dac.py). Returns
    (rms, the running rms at each decade of the band {f: rms}). A spectrum that does not span the band, or whose
    last decade adds more than tail_max of the variance (the band ends before the noise has rolled off), is an
    error."""
    f = np.asarray(freq, dtype=float)
    s2 = np.asarray(asd, dtype=float) ** 2
    if f[0] > band[0] * (1 + 1e-6) or f[-1] < band[1] * (1 - 1e-6):
        raise MeasureError(f"noise spectrum {f[0]:.3g}..{f[-1]:.3g} Hz does not span the band {band} Hz")
    m = (f >= band[0] * (1 - 1e-6)) & (f <= band[1] * (1 + 1e-6))
    f, s2 = f[m], s2[m]
    y = s2 * f
    x = np.log(f)
    run = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(x))))
    total = float(run[-1])
    if total <= 0:
        raise MeasureError("noise spectrum integrates to nothing")
    at = float(np.interp(np.log(band[1] / 10), x, run))
    if (total - at) / total > tail_max:
        raise MeasureError(f"noise: the band's last decade adds {100 * (total - at) / total:.2f} % of the variance "
                           f"(over {100 * tail_max:g} %): the noise has not rolled off by {band[1]:g} Hz")
    decades = {}
    fd = band[0]
    while fd <= band[1] * (1 + 1e-9):
        decades[float(fd)] = float(np.sqrt(np.interp(np.log(fd), x, run)))
        fd *= 10
    return float(np.sqrt(total)), decades


def read_noise_log(path, codes):
    """{code: refp - refn at its operating point} from the 'dacnoise k thr' lines; each code exactly once."""
    out = {}
    for line in open(path, errors="replace"):
        m = re.match(rf"^dacnoise\s+(\d+)\s+({NUM})\s*$", line.strip())
        if m:
            k = int(m.group(1))
            if k in out:
                raise MeasureError(f"{path}: DAC noise code {k} twice")
            out[k] = float(m.group(2))
    if sorted(out) != sorted(codes):
        raise MeasureError(f"{path}: DAC noise at codes {sorted(out)}, want {sorted(codes)}")
    return out


def measure_noise(header, netlist, d, thr, codes=NOISE_CODES):
    """The noise of a threshold at codes (noise_deck): {vn_rms_v (the largest), per code, the convergence of the
    mid code's integral, the density at the band's start and at 1 MHz, cpu_s}. Each code's operating point must
    give its threshold from the DAC table thr (the mid threshold) within 0.1 mV."""
    prefix = os.path.join(d, "dac_noise")
    cpu = _run(d, "dac_noise", noise_deck(header, netlist, prefix, codes))
    ops = read_noise_log(os.path.join(d, "dac_noise.log"), codes)
    per, conv, lo = {}, None, {}
    mid = codes[len(codes) // 2]
    for k in codes:
        if abs(ops[k] - thr[1, k]) > 1e-4:
            raise MeasureError(f"DAC noise at code {k}: refp - refn {1e3 * ops[k]:.3f} mV, the table's "
                               f"{1e3 * thr[1, k]:.3f} mV")
        f, a = read_spectrum(f"{prefix}_{k}.txt")
        per[k], dec = noise_integral(f, a)
        lo[k] = [float(a[0] ** 2), float(np.interp(1e6, f, a) ** 2)]
        if k == mid:
            conv = dec
    return {"vn_rms_v": max(per.values()), "vn_code_rms_v": {str(k): v for k, v in per.items()},
            "vn_mid_code": mid, "vn_convergence_rms_v": {f"{f:g}": v for f, v in conv.items()},
            "vn_density_start_and_1mhz_v2_per_hz": {str(k): v for k, v in lo.items()},
            "vn_band_hz": list(NOISE_BAND_HZ), "cpu_s": cpu}


def measure_dac(header, netlist, d, vdd):
    """Part 'dac' (transistors): thr_v[p][t][k] = refp - refn of threshold t at code k, the same cell for the four
    phases (no mismatch in the nominal model); vn_rms_v, the differential rms noise of a threshold (measure_noise:
    the largest of NOISE_CODES, each integrated over NOISE_BAND_HZ)."""
    os.makedirs(d, exist_ok=True)
    common.write_spiceinit(d)
    cpu = _run(d, "dac", dac_deck(header, netlist))
    thr = read_dac_log(os.path.join(d, "dac.log"))
    noise = measure_noise(header, netlist, d, thr)
    cpu += noise["cpu_s"]
    steps = np.diff(thr, axis=1)
    return {"thr_v": [thr.tolist()] * 4, "vn_rms_v": noise["vn_rms_v"],
            "check": {"step_mean_v": [float((thr[t, -1] - thr[t, 0]) / (DAC_CODES - 1)) for t in range(3)],
                      "step_min_v": steps.min(axis=1).tolist(), "step_max_v": steps.max(axis=1).tolist(),
                      "range_v": [[float(thr[t, 0]), float(thr[t, -1])] for t in range(3)], "noise": noise,
                      "cpu_s": cpu}}
