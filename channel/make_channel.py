#!/usr/bin/env python3
"""Fit the board-trace-plus-package channel and write channel/channel.sp.

The channel (docs/interfaces.md, "Channel and pads"): a 50 ohm single-ended trace that loses 6 dB at 7 GHz
between 50 ohm ports on its own, with 200 fF of pad and ESD capacitance at each end on top of that (the harder
reading of the specification: the pads add their loss to the trace's 6 dB). It is written as

    pad C -- lossy RLGC ladder (N sections, short delay) -- ideal lossless T line (rest of the delay) -- pad C

Per unit of the ladder the loss follows the two textbook mechanisms of a printed trace:

    conductor (skin effect):  R(f) = R_dc + R_s * sqrt(f / F_FIT)
    dielectric:               G(f) = G_d * (f / F_FIT)           (constant loss tangent)

and the attenuation of a line of impedance Z0 is alpha = R / (2 Z0) + G Z0 / 2 nepers.

Each ladder section is a T section, Z/2 - Y - Z/2 (adjacent halves merged), with

    Z(s) = R0 + s L0 + sum_k  R_k s L_k / (R_k + s L_k)        series R, series L, parallel R-L branches
    Y(s) = s C0 + sum_k  s C_k / (1 + s Rd_k C_k)               shunt C, series R-C branches

A parallel R-L branch adds R_k x^2 / (1 + x^2) to Re Z (x = f / f_k, f_k = R_k / (2 pi L_k)); a series R-C branch
adds (1/Rd_k) x^2 / (1 + x^2) to Re Y (f_k = 1 / (2 pi Rd_k C_k)). With the corner frequencies f_k fitted in log
space and the branch strengths solved by non-negative least squares, the sums follow sqrt(f) and f over the band.
L0 and C0 then set the ladder's impedance to Z0 and its delay to N * TAU_SECTION at F_FIT, counting the inductance
and capacitance that the branches still add there. Finally one factor scales all the loss branches together
until the trace alone (channel_trace, no pads) has |S21| = -6.0 dB at 7 GHz between 50 ohm ports, computed from
the exact ABCD matrix of the netlist that is written; channel_dq, with the pads, loses more.

Run:  python channel/make_channel.py      (writes channel/channel.sp and prints the fit)
"""

from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares, nnls

# ---- The channel's figures --------------------------------------------------------------------------------
Z0 = 50.0                 # ohm, trace impedance and port impedance
F_FIT = 7e9               # Hz, the PAM4 Nyquist frequency of 14 GBd
S21_TARGET_DB = -6.0      # |S21| of the trace alone (channel_trace) at F_FIT; the pads come on top
C_PAD = 200e-15           # F, pad and ESD capacitance at each end (the chip's; written {200f*cscale})

# ---- The model's choices ----------------------------------------------------------------------------------
N_SECTIONS = 8            # ladder sections
TAU_SECTION = 5e-12       # s, delay of one section: LC cut-off 1/(pi tau) = 64 GHz, well above the 20 GHz band
TD_TLINE = 160e-12        # s, the ideal lossless T line behind the ladder
R_DC = 1.0                # ohm, DC resistance of the whole trace
SKIN_SHARE = 0.5          # share of the trace's loss (in nepers) at F_FIT that is conductor loss
N_BRANCHES = 3            # R-L branches a series element, R-C branches a shunt element
F_BAND = (0.1e9, 25e9)    # Hz, band of the branch fits (the plot runs to 20 GHz)


def branch_basis(f, f_corner):
    """Re of one loss branch per unit strength: x^2 / (1 + x^2), x = f / f_corner; shape (len(f), len(f_corner))."""
    x2 = (np.asarray(f)[:, None] / np.asarray(f_corner)[None, :]) ** 2
    return x2 / (1.0 + x2)


def fit_branches(f, target):
    """Corner frequencies and non-negative strengths whose sum of x^2/(1+x^2) steps follows target(f).

    Variable projection: for given corners (log10 Hz) the strengths are the NNLS solution; the corners are
    moved by least squares. The error is taken relative to max(target, target at F_FIT / 4): relative where
    the loss matters, absolute below, where a few per cent of a small loss are a few millidecibels.
    """
    scale = np.maximum(target, np.interp(F_FIT, f, target) / 4)

    def strengths(log_fc):
        a, _ = nnls(branch_basis(f, 10.0 ** log_fc) / scale[:, None], target / scale)
        return a

    def rel_error(log_fc):
        return (branch_basis(f, 10.0 ** log_fc) @ strengths(log_fc) - target) / scale

    start = np.linspace(np.log10(F_BAND[0]) + 0.7, np.log10(F_BAND[1]) + 0.3, N_BRANCHES)
    sol = least_squares(rel_error, start, bounds=(8.0, 12.0))
    order = np.argsort(sol.x)
    f_corner = 10.0 ** sol.x[order]
    return f_corner, strengths(sol.x)[order], np.max(np.abs(rel_error(sol.x)))


# Unit shapes over the fit band: R_s sqrt(f/F_FIT) and G_d f/F_FIT with R_s = G_d = 1.
F_GRID = np.geomspace(*F_BAND, 200)
SKIN_FC, SKIN_A, SKIN_ERR = fit_branches(F_GRID, np.sqrt(F_GRID / F_FIT))
DIEL_FC, DIEL_A, DIEL_ERR = fit_branches(F_GRID, F_GRID / F_FIT)
if np.any(SKIN_A <= 0) or np.any(DIEL_A <= 0):
    raise SystemExit("a branch fitted to zero strength (it would be a 0 ohm or open element): lower N_BRANCHES")


def ladder_values(loss_np):
    """Element values of one full section for a trace loss of loss_np nepers at F_FIT (beyond R_DC)."""
    w = 2 * np.pi * F_FIT
    # alpha = R/(2 Z0) + G Z0/2 over the whole ladder, split by SKIN_SHARE
    r_s = 2 * Z0 * SKIN_SHARE * loss_np / N_SECTIONS          # ohm a section at F_FIT, from the skin branches
    g_d = 2 / Z0 * (1 - SKIN_SHARE) * loss_np / N_SECTIONS    # S a section at F_FIT, from the dielectric branches
    r_k = r_s * SKIN_A                                        # parallel R-L branches: R_k and L_k = R_k / w_k
    l_k = r_k / (2 * np.pi * SKIN_FC)
    g_k = g_d * DIEL_A                                        # series R-C branches: Rd_k = 1/g_k, Rd_k C_k = 1/w_k
    rd_k = 1.0 / g_k
    c_k = g_k / (2 * np.pi * DIEL_FC)
    # inductance and capacitance the branches still add at F_FIT
    z_br = r_k * 1j * w * l_k / (r_k + 1j * w * l_k)
    y_br = 1j * w * c_k / (1 + 1j * w * rd_k * c_k)
    l_br = np.sum(z_br.imag) / w
    c_br = np.sum(y_br.imag) / w
    l0 = Z0 * TAU_SECTION - l_br                              # total L at F_FIT = Z0 tau
    c0 = TAU_SECTION / Z0 - c_br                              # total C at F_FIT = tau / Z0
    if l0 <= 0 or c0 <= 0:
        raise ValueError(f"loss too high for TAU_SECTION: L0 = {l0:.3g} H, C0 = {c0:.3g} F")
    return dict(r0=R_DC / N_SECTIONS, l0=l0, r_k=r_k, l_k=l_k, c0=c0, rd_k=rd_k, c_k=c_k)


def z_section(v, s):
    return v["r0"] + s * v["l0"] + np.sum(v["r_k"] * s[:, None] * v["l_k"] / (v["r_k"] + s[:, None] * v["l_k"]), axis=1)


def y_section(v, s):
    return s * v["c0"] + np.sum(s[:, None] * v["c_k"] / (1 + s[:, None] * v["rd_k"] * v["c_k"]), axis=1)


def abcd_series(z):
    one, zero = np.ones_like(z), np.zeros_like(z)
    return np.array([[one, z], [zero, one]])


def abcd_shunt(y):
    one, zero = np.ones_like(y), np.zeros_like(y)
    return np.array([[one, zero], [y, one]])


def abcd_tline(f, td):
    th = 2 * np.pi * f * td
    return np.array([[np.cos(th) + 0j, 1j * Z0 * np.sin(th)], [1j * np.sin(th) / Z0, np.cos(th) + 0j]])


def cascade(*mats):
    out = mats[0]
    for m in mats[1:]:
        out = np.einsum("ijf,jkf->ikf", out, m)
    return out


def abcd_trace(v, f):
    """Ladder of T sections (Z/2, Y, Z, Y, ..., Y, Z/2) then the T line."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    half, z, y = abcd_series(z_section(v, s) / 2), abcd_series(z_section(v, s)), abcd_shunt(y_section(v, s))
    mats = [half]
    for i in range(N_SECTIONS):
        mats += [y, z] if i < N_SECTIONS - 1 else [y, half]
    mats.append(abcd_tline(f, TD_TLINE))
    return cascade(*mats)


def s21(m):
    a, b, c, d = m[0, 0], m[0, 1], m[1, 0], m[1, 1]
    return 2 / (a + b / Z0 + c * Z0 + d)


def s11(m):
    a, b, c, d = m[0, 0], m[0, 1], m[1, 0], m[1, 1]
    return (a + b / Z0 - c * Z0 - d) / (a + b / Z0 + c * Z0 + d)


def abcd_dq(v, f, cscale=1.0):
    pad = abcd_shunt(2j * np.pi * np.asarray(f, dtype=float) * C_PAD * cscale)
    return cascade(pad, abcd_trace(v, f), pad)


def db(x):
    return 20 * np.log10(np.abs(x))


def fit():
    """Loss (nepers at F_FIT) of the trace that makes |S21| of the trace alone equal S21_TARGET_DB at F_FIT."""
    f = np.array([F_FIT])
    return brentq(lambda a: db(s21(abcd_trace(ladder_values(a), f)))[0] - S21_TARGET_DB, 0.1, 1.0, xtol=1e-9)


# ---- Writing the netlist ----------------------------------------------------------------------------------
def num(x):
    return f"{x:.6g}"


def series_element(name, a, b, v, frac):
    """R0, L0 and the parallel R-L branches of frac of a section's series impedance, from node a to node b."""
    n = [f"{name}_{i}" for i in range(N_BRANCHES + 1)]
    lines = [f"R{name}_0 {a} {n[0]} {num(v['r0'] * frac)}",
             f"L{name}_0 {n[0]} {n[1] if N_BRANCHES else b} {num(v['l0'] * frac)}"]
    for k in range(N_BRANCHES):
        end = n[k + 2] if k + 2 <= N_BRANCHES else b
        lines.append(f"R{name}_{k + 1} {n[k + 1]} {end} {num(v['r_k'][k] * frac)}")
        lines.append(f"L{name}_{k + 1} {n[k + 1]} {end} {num(v['l_k'][k] * frac)}")
    return lines


def shunt_element(name, node, v):
    lines = [f"C{name}_0 {node} 0 {num(v['c0'])}"]
    for k in range(N_BRANCHES):
        lines.append(f"R{name}_{k + 1} {node} {name}_{k + 1} {num(v['rd_k'][k])}")
        lines.append(f"C{name}_{k + 1} {name}_{k + 1} 0 {num(v['c_k'][k])}")
    return lines


def netlist(v, report):
    taps = [f"t{i}" for i in range(N_SECTIONS)]
    body = series_element("zh0", "a", taps[0], v, 0.5)
    for i in range(N_SECTIONS):
        body += shunt_element(f"y{i}", taps[i], v)
        if i < N_SECTIONS - 1:
            body += series_element(f"z{i + 1}", taps[i], taps[i + 1], v, 1.0)
    body += series_element("zh1", taps[-1], "m", v, 0.5)
    body.append(f"T1 m 0 b 0 Z0={num(Z0)} TD={num(TD_TLINE)} rel=10")
    head = ["* channel/channel.sp: GENERATED by channel/make_channel.py. Do not edit by hand:",
            "* change the script and rerun it (python channel/make_channel.py).",
            "*"] + ["* " + line for line in report] + ["*"]
    return "\n".join(head + [
        "* One trace: the fitted RLGC ladder (a -> m), then the ideal lossless T line (m -> b). Ground is node 0.",
        ".subckt channel_trace a b", *body, ".ends channel_trace",
        "",
        "* DQ line: pad and ESD capacitance of the driver's chip, the trace, that of the receiver's chip.",
        ".subckt channel_dq near far",
        "Cpadn near 0 {200f*cscale}",
        "Xtr near far channel_trace",
        "Cpadf far 0 {200f*cscale}",
        ".ends channel_dq",
        "",
        "* Forwarded 7 GHz clock: the complementary pair, two uncoupled copies of the same trace and pads (matched).",
        ".subckt channel_ck nearp nearn farp farn",
        "Cpadnp nearp 0 {200f*cscale}",
        "Cpadnn nearn 0 {200f*cscale}",
        "Xtrp nearp farp channel_trace",
        "Xtrn nearn farn channel_trace",
        "Cpadfp farp 0 {200f*cscale}",
        "Cpadfn farn 0 {200f*cscale}",
        ".ends channel_ck",
        ""])


def group_delay(v, f, df=1e6):
    ph = np.unwrap(np.angle(s21(abcd_dq(v, np.array([f - df, f + df])))))
    return -(ph[1] - ph[0]) / (2 * np.pi * 2 * df)


def build():
    """Fit the channel; return (element values of a section, report lines, text of channel.sp)."""
    loss_np = fit()
    v = ladder_values(loss_np)
    f_rep = np.array([1e9, 3.5e9, 7e9, 14e9, 20e9])
    dq = db(s21(abcd_dq(v, f_rep)))
    trace = db(s21(abcd_trace(v, f_rep)))
    band = np.linspace(0.1e9, 20e9, 400)
    rl = -db(s11(abcd_dq(v, band)))
    rl_fit = -db(s11(abcd_dq(v, np.array([F_FIT]))))[0]
    ladder_td = group_delay(v, F_FIT) - TD_TLINE
    report = [
        "Fit (numpy ABCD of this netlist, cscale = 1, 50 ohm ports): |S21| of channel_dq =",
        "  " + ", ".join(f"{x:.2f} dB at {g / 1e9:g} GHz" for x, g in zip(dq, f_rep)) + ".",
        f"Target {S21_TARGET_DB:.1f} dB at {F_FIT / 1e9:g} GHz for the trace alone (no pads): "
        + ", ".join(f"{x:.2f}" for x in trace) + " dB; the pads come on top.",
        f"Return loss of channel_dq: {rl_fit:.1f} dB at {F_FIT / 1e9:g} GHz, worst {np.min(rl):.1f} dB over "
        f"0.1-20 GHz (at {band[np.argmin(rl)] / 1e9:.1f} GHz, the pads).",
        f"Ladder: {N_SECTIONS} T sections, {TAU_SECTION * 1e12:g} ps each at {F_FIT / 1e9:g} GHz; R_dc = {R_DC:g} ohm; "
        f"conductor share {SKIN_SHARE:g} of the trace loss at {F_FIT / 1e9:g} GHz.",
        f"Skin branches (parallel R-L): corners {', '.join(f'{x / 1e9:.3g}' for x in SKIN_FC)} GHz, "
        f"sqrt(f) fit within {100 * SKIN_ERR:.1f} % over {F_BAND[0] / 1e9:g}-{F_BAND[1] / 1e9:g} GHz.",
        f"Dielectric branches (series R-C): corners {', '.join(f'{x / 1e9:.3g}' for x in DIEL_FC)} GHz, "
        f"f-proportional fit within {100 * DIEL_ERR:.1f} % over the same band.",
        "  (errors relative to max(target, target at 7 GHz / 4))",
        f"tests/test_channel.py holds ngspice's .ac of channel_trace to {S21_TARGET_DB:.1f} +- 0.1 dB at 7 GHz, that of "
        "channel_dq to this fit, and its transient pulse response to the inverse FFT of that S21.",
        f"Flight time: T line TD = {TD_TLINE * 1e12:g} ps plus the ladder's {ladder_td * 1e12:.1f} ps (group delay "
        f"at {F_FIT / 1e9:g} GHz, pads included) = {(TD_TLINE + ladder_td) * 1e12:.1f} ps.",
        "Subcircuits: channel_dq near far; channel_ck nearp nearn farp farn (two uncoupled copies of channel_dq);",
        "  channel_trace a b (the trace without pads). Pads are {200f*cscale}; the trace is fixed (plain numbers).",
    ]
    return v, report, netlist(v, report)


OUT = Path(__file__).resolve().parent / "channel.sp"


def main():
    v, report, text = build()
    OUT.write_text(text)
    print(f"wrote {OUT}")
    print("\n".join(report))


if __name__ == "__main__":
    main()
