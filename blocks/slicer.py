"""Block measurement of one corner for the model's part slicer: the effective sampling instant (aperture_s), the
input-referred offset (offset_v) and the input-referred noise (vn_rms_v, measure_slicer_noise) of rx_slicer.

Two slicers on a clock net as in the lane, their input ramps swept across the clock edge, one ramp a cycle (the
centroid of the sampling function: aperture_s; half the difference of the rising and falling flips: offset_v); a
coarse sweep, then a fine one around each flip (measure_slicer, which says why ramps). The input and reference
common modes are the CTLE's and the DAC's, from an operating point (cm_deck). The decks are written, run and read
as blocks/decks.py says; the arithmetic (ramp_decisions, flip_instant; the noise's sampling function and windowed
noise) has pytest cases in tests/test_blocks_slicer.py.
"""
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from blocks import common                       # noqa: E402
from blocks.decks import (T35, R_SRC_CLK, IBIAS, NUM, MeasureError, read_figures, read_spectrum, _hdr,   # noqa: E402
                          _run)
from lane import deck as ldeck                  # noqa: E402
from measure.waveform import crossings          # noqa: E402
from measure.wrdata import read_wrdata          # noqa: E402
from model.params import DAC_BITS, DAC_CODES     # noqa: E402

WRITER = "blocks/slicer.py"      # named in the first line of each deck that it writes


# the references of every slicer deck here come through rx_refdac's own output impedance: its output resistance and
# its output capacitor with the output's wire (cells/rx_refdac.sp; the slicer's own reference gate is in the slicer)
R_DAC, C_DAC = "{45.6k*rscale}", "{82f*cscale+0.15f*wload}"
SLICER_A = 12e-3          # the input ramp runs from -A to +A (differential) ...
SLICER_TR = 60e-12        # ... over 2 TR: 0.2 mV/ps, linear across the slicer's whole sampling window
SLICER_T0 = 300e-12       # first rising clock edge (bench source) of the slicer run
# each ramp returns to its start from SLICER_RET to SLICER_RET + 40 ps after its cycle's edge at the source,
# once the decision is latched; a ramp must reach its end before that: tau - lag + TR < SLICER_RET, tau < 100 ps.
# At 110 ps (before: tau < 70 ps) the fine sweep at ss_0p665V_100C with wload = 2 did not fit (the clock reaches
# the slicer 32.5 ps after the source edge, 16.3 ps at tt with wload = 1, and the slicer samples 21.9 ps after
# that: the sweep wanted tau up to 72 ps). The next cycle's ramp starts no earlier than 189.7 ps after the edge
# (tau >= -16 ps), after the return's end at 180 ps.
SLICER_RET = 140e-12


def cm_deck(header, netlist, root=ROOT):
    """Operating point for the slicer's input and reference common modes: rx_ctle with its pad at vdd/4 (= vref),
    the vref ladder, 20 uA and the twelve slicers' gates; rx_refdac at codes 63 and 64 (the mid codes)."""
    L = _hdr(header, netlist, "slicer common modes: rx_ctle at pad = vref, rx_refdac at mid code", root,
             writer=WRITER)
    L += ["Vdd_rx vdd_rx 0 {vdd}", "Vpad pad_far 0 {vdd/4}", "Rvref_top vdd_rx vref {30k*rscale}",
          "Rvref_bot vref 0 {10k*rscale}", f"Iref ibias 0 {IBIAS:g}", "Rref ibias 0 10meg",
          "xctle pad_far vref ibias outp outn 0 vdd_rx 0 rx_ctle", "Vrep vrep 0 {vdd}",
          "Nldp 0 outp vrep vrep pmos_slvt l=20n nfin=96", "Nldn 0 outn vrep vrep pmos_slvt l=20n nfin=96",
          "Vhi hi 0 {vdd}"]
    mid = DAC_CODES // 2
    c_lo = ["hi" if ((mid - 1) >> b) & 1 else "0" for b in range(DAC_BITS)]
    c_hi = ["hi" if (mid >> b) & 1 else "0" for b in range(DAC_BITS)]
    L.append("xdac " + " ".join(c_lo + c_hi + c_lo) + " a b rmp rmn c e vdd_rx 0 rx_refdac")
    L += [".control", "op", "let cmi = (v(outp) + v(outn))/2", "let cmr = (v(rmp) + v(rmn))/2",
          'echo "ctle_cm = $&cmi"', 'echo "ref_cm = $&cmr"', ".endc", ".end"]
    return "\n".join(L) + "\n"


def slicer_deck(header, netlist, cm_in, cm_ref, taus_b, taus_c, lag, wave_file, root=ROOT):
    """Two rx_slicer on one clock net as in the lane: the bench clock (3.5 GHz, 100 ohm, 15 ps) into an inverter
    like the divider's output stage (nfin 4/4), whose net carries the two slicers, a third slicer's clock input
    (its clock inverter and the gates it drives) and a demultiplexer clock input (inverter nfin 2/2), 1 fF of wire.
    Each slicer's inputs come from a CTLE-like source (1 kohm to the CTLE's output CM, 3 fF, and the other eleven
    slicers' gates, pmos_slvt nfin 88); its references from the DAC's own output impedance (R_DAC, C_DAC) at the
    DAC's mid-code CM, refp = refn. In cycle k slicer B's input ramps from -A to +A and slicer C's from +A to -A, each
    crossing zero (at the source) taus[k] - lag after the cycle's clock edge at the source; each returns to its
    start SLICER_RET (140 ps) after the edge, once the decision is latched. Replica inputs (the same source and network, a
    96-fin gate in place of the slicer) show the input without the slicer's kickback: the waveform of the lane's
    CTLE output, against which the model samples."""
    n = len(taus_b)
    if len(taus_c) != n:
        raise ValueError("slicer B and C need the same number of cycles")
    L = _hdr(header, netlist, "slicer: sampling instant and offset from swept input ramps", root, writer=WRITER)
    L += ["Vdd vdd 0 {vdd}", "Vddl vddl 0 {vdd}", "Vtrm_hi trm_hi 0 {vdd}"]
    L += ldeck.clock_source("sck", "sck", T35, SLICER_T0 + T35 / 2, R_SRC_CLK)
    L += ["Xckdrv sck clk vddl 0 clk_div2quad_inv n=4", "Cwclk clk 0 {1f*wload}",
          "* a third slicer's clock input: its clock inverter (pmos 6 / nmos 4, slvt) and the gates on its output",
          "N3p ck3b clk vddl vddl pmos_slvt l=20n nfin=6", "N3n ck3b clk 0 0 nmos_slvt l=20n nfin=4",
          "N3lp vddl ck3b vddl vddl pmos_slvt l=20n nfin=12", "N3ln 0 ck3b 0 0 nmos_slvt l=20n nfin=8",
          "Cw3 ck3b 0 {1f*wload}",
          "* the demultiplexer's clock input", "Ndp dk clk vddl vddl pmos_lvt l=20n nfin=2",
          "Ndn dk clk 0 0 nmos_lvt l=20n nfin=2", "Vrep vrep 0 {vdd}"]
    t_edges = [SLICER_T0 + k * T35 for k in range(n)]
    t_stop = SLICER_T0 + n * T35
    for name, taus, sign in (("b", taus_b, +1), ("c", taus_c, -1)):
        pts_p, pts_n = [(0.0, -sign)], []
        for te, tau in zip(t_edges, taus):
            tz = te + tau - lag
            pts_p += [(tz - SLICER_TR, -sign), (tz + SLICER_TR, sign), (te + SLICER_RET, sign),
                      (te + SLICER_RET + 40e-12, -sign)]
        if any(b[0] <= a[0] for a, b in zip(pts_p[:-1], pts_p[1:])):
            raise ValueError("slicer ramps overlap: tau out of range")
        xs_p = " ".join(f"{t:.6e} {cm_in + 0.5 * SLICER_A * s:.6f}" for t, s in pts_p)
        xs_n = " ".join(f"{t:.6e} {cm_in - 0.5 * SLICER_A * s:.6f}" for t, s in pts_p)
        for side, xs in (("p", xs_p), ("n", xs_n)):
            for role in ("", "r"):
                node = f"i{name}{side}{role}"
                L += [f"V{node} {node}_s 0 PWL({xs})", f"R{node} {node}_s {node} {{1k*rscale}}",
                      f"C{node} {node} 0 {{3.15f*cscale}}",
                      f"N{node}l 0 {node} vrep vrep pmos_slvt l=20n nfin={96 if role else 88}"]
        L += [f"Vr{name} r{name}_s 0 {cm_ref:.6f}",
              f"Rr{name}p r{name}_s r{name}p {R_DAC}", f"Rr{name}n r{name}_s r{name}n {R_DAC}",
              f"Cr{name}p r{name}p 0 {C_DAC}", f"Cr{name}n r{name}n 0 {C_DAC}",
              *ldeck.slicer_trim_pins(name)[1],
              f"xs{name} i{name}p i{name}n r{name}p r{name}n clk q{name} qb{name} "
              + " ".join(ldeck.slicer_trim_pins(name)[0]) + " vdd 0 rx_slicer",
              f"Nq{name}p fq{name} q{name} vddl vddl pmos_lvt l=20n nfin=2",
              f"Nq{name}n fq{name} q{name} 0 0 nmos_lvt l=20n nfin=2"]
    vecs = ["v(clk)", "v(qb)", "v(qc)", "v(ibpr)", "v(ibnr)", "v(icpr)", "v(icnr)"]
    L += [".save " + " ".join(vecs), ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
          f"tran 1p {t_stop:.6e} 0 1p", f"wrdata {wave_file} " + " ".join(vecs), ".endc", ".options klu", ".end"]
    return "\n".join(L) + "\n", vecs, t_stop


def ramp_decisions(t, clk, q, x, vdd, n, t_first=SLICER_T0):
    """For each of n cycles: tau = the instant x (the replica input) crosses zero less the clock's rising mid-swing
    crossing at the slicer, and the decision q just before the next edge. Returns (tau[], decision[], slope[])."""
    edges = crossings(t, clk, vdd / 2, "rise")
    edges = edges[edges > t_first - T35 / 2]
    if edges.size < n:
        raise MeasureError(f"{edges.size} rising clock edges, want {n}")
    zx = np.concatenate((crossings(t, x, 0.0, "rise"), crossings(t, x, 0.0, "fall")))
    tau, dec, slope = [], [], []
    for k in range(n):
        e = edges[k]
        # the swept instants lie within about -60 .. +60 ps of the edge (the coarse sweep at ss_0p665V_100C with
        # wload = 2 and at ff_0p735V_0C); the ramp's return crosses zero again 136 to 155 ps after the edge
        # (114 ps when the return began at 110 ps, which a 0.4 T35 window of 114.3 ps took in with wload = 2)
        near = zx[np.abs(zx - e) < 0.3 * T35]
        if near.size != 1:
            raise MeasureError(f"cycle {k}: {near.size} input zero crossings near the clock edge (want 1)")
        tz = float(near[0])
        tau.append(tz - e)
        g = np.interp([tz - 5e-12, tz + 5e-12], t, x)
        slope.append(abs(g[1] - g[0]) / 10e-12)
        dec.append(int(np.interp(e + 0.9 * T35, t, q) > vdd / 2))
    return np.array(tau), np.array(dec), np.array(slope)


def flip_instant(tau, dec):
    """(flip instant, decision at the earliest tau, width of the zone of mixed decisions), sorted by tau.

    The zone runs from the last tau before the first decision unlike the earliest one to the first tau after the
    last decision like it; the flip instant is its centre. Near the flip a decision can depend on the one before
    (the references' R_DAC / C_DAC hold the previous decision's kickback for a few ns), so decisions may
    alternate inside the zone; its width says by how much. Both decisions must occur and the last tau must
    decide unlike the first, else an error."""
    o = np.argsort(tau)
    tau, dec = np.asarray(tau, dtype=float)[o], np.asarray(dec)[o]
    if dec[0] == dec[-1] or np.all(dec == dec[0]):
        raise MeasureError("the decision does not flip over the swept instants (same decision at both ends)")
    other = np.nonzero(dec != dec[0])[0]
    same = np.nonzero(dec == dec[0])[0]
    i1, i2 = other[0], same[-1]
    lo, hi = tau[i1 - 1], tau[i2 + 1]
    return 0.5 * (lo + hi), int(dec[0]), float(hi - lo)


def measure_slicer(header, netlist, d, vdd, coarse=np.arange(-16e-12, 84.1e-12, 4e-12), fine_half=6e-12,
                   fine_step=0.5e-12):
    """Part 'slicer' (transistors): aperture_s and offset_v from input ramps swept across the clock edge.

    Why ramps: to first order a clocked comparator decides on sign(integral of w(t) x(t) dt), w its sampling
    function. For x a ramp crossing zero at t0, that integral is zero at t0 = the centroid of w, whatever the
    ramp's slope: the centroid is the instant at which sampling the waveform gives the same decision for any
    waveform smooth over the window, which is what the model does with the pulse responses. (A sharp step would
    give the median of w, a narrow pulse its peak; a slow ramp through the CTLE's own output impedance is also
    what the slicer sees in the lane.) A rising ramp flips at t_s - V_os / s, a falling one at t_s + V_os / s:
    their mean is the sampling instant, half their difference times the slope s the input-referred offset."""
    os.makedirs(d, exist_ok=True)
    common.write_spiceinit(d)
    cpu = _run(d, "slicer_cm", cm_deck(header, netlist))
    cm = read_figures(os.path.join(d, "slicer_cm.log"), ["ctle_cm", "ref_cm"])
    # coarse: nominal instants to 84 ps (to 68 ps before): the measured ones start about 28 ps lower at tt and
    # 43 ps lower at ss_0p665V_100C with wload = 2, where the flip lay between the last two points of the old
    # sweep; with 84 ps it lies four points inside, and the fine sweep around any flip that it brackets stays
    # under SLICER_RET + lag - TR (100 ps)
    lag = 20e-12
    passes = []
    res = {}
    taus = {"b": np.array(coarse), "c": np.array(coarse)}
    for p in range(2):
        wave = os.path.join(d, f"slicer{p}_wave.txt")
        text, vecs, t_stop = slicer_deck(header, netlist, cm["ctle_cm"], cm["ref_cm"], taus["b"], taus["c"], lag,
                                         wave)
        cpu += _run(d, f"slicer{p}", text)
        w = read_wrdata(wave, expect=vecs, t_end=t_stop)
        t = w["time"]
        for name in "bc":
            x = w[f"v(i{name}pr)"] - w[f"v(i{name}nr)"]
            tau, dec, slope = ramp_decisions(t, w["v(clk)"], w[f"v(q{name})"], x, vdd, len(taus[name]))
            res[name] = (flip_instant(tau, dec), tau, dec, slope)
        if p == 0:
            # second pass: a fine sweep around each flip; the nominal-to-measured shift of the first pass
            for name in "bc":
                (tf, _, _), tau, _, _ = res[name]
                shift = float(np.median(tau - taus[name]))
                centre = tf - shift
                taus[name] = centre + np.arange(-fine_half, fine_half + 1e-15, fine_step)
            passes.append({n: {"flip_s": res[n][0][0], "zone_s": res[n][0][2]} for n in "bc"})
    (tb, db0, zb), _, _, sb = res["b"]
    (tc, dc0, zc), _, _, sc = res["c"]
    if db0 != 1 or dc0 != 0:
        raise MeasureError(f"ramp decisions start at {db0} (rising) and {dc0} (falling): want 1 and 0, i.e. an "
                           "early crossing decided on the ramp's far side")
    s = float(np.median(np.concatenate((sb, sc))))
    aperture = 0.5 * (tb + tc)
    offset = 0.5 * s * (tc - tb)
    # the input-referred noise (measure_slicer_noise), its sampling function centred on the instant found here:
    # the fine pass's clock crossing at the slicers after the source edge, plus the aperture
    lag = clock_lag(t, w["v(clk)"], vdd, len(taus["b"]))
    noise = measure_slicer_noise(header, netlist, d, vdd, cm["ctle_cm"], cm["ref_cm"], lag, aperture)
    cpu += noise["cpu_s"]
    trim = measure_trim_step(header, netlist, d, vdd, cm["ctle_cm"], cm["ref_cm"])
    cpu += trim["cpu_s"]
    return {"offset_v": [[offset] * 3 for _ in range(4)], "aperture_s": aperture, "vn_rms_v": noise["vn_rms_v"],
            "trim_step_v": trim["trim_step_v"],
            "check": {"trim_flips_v": trim["flips_v"], "flip_rising_s": tb, "flip_falling_s": tc, "mixed_zone_s": [zb, zc],
                      "ramp_slope_v_per_s": s,
                      "ctle_cm_v": cm["ctle_cm"], "ref_cm_v": cm["ref_cm"], "coarse_pass": passes,
                      "clock_lag_s": lag, "noise": noise, "cpu_s": cpu}}


# ---- the offset trim's step (measure_trim_step) -------------------------------------------------------------
# Two slicers on the lane-like clock net, at trim codes TRIM_STEP_CODES, each deciding the same up staircase of
# differential inputs (TRIM_STAIR_V, one value a cycle, applied half a period before its edge and held across it,
# after a preset of -TRIM_PRESET_V); each slicer's flip is the mid-point between its last 0 and its first 1. The step
# is the flips' difference over the codes between them: what the model's slicer part takes as trim_step_v (the
# logic's trim trains on it). References from the DAC's own output impedance (R_DAC, C_DAC).
TRIM_STEP_CODES = (24, 40)
TRIM_STAIR_V = np.arange(-45e-3, 45e-3 + 1e-9, 1.5e-3)
TRIM_PRESET_V = 60e-3


def trim_step_deck(header, netlist, cm_in, cm_ref, wave_file, codes=TRIM_STEP_CODES, stair=TRIM_STAIR_V,
                   root=ROOT):
    """The deck of measure_trim_step: (text, vectors, stop time, the edges at the source)."""
    L = _hdr(header, netlist, "slicer: the offset trim's step from up staircases at two trim codes", root,
             writer=WRITER)
    L += ["Vdd vdd 0 {vdd}", "Vddl vddl 0 {vdd}", "Vtrm_hi trm_hi 0 {vdd}"]
    L += ldeck.clock_source("sck", "sck", T35, SLICER_T0 + T35 / 2, R_SRC_CLK)
    L += ["Xckdrv sck clk vddl 0 clk_div2quad_inv n=4", "Cwclk clk 0 {1f*wload}", "Vrep vrep 0 {vdd}"]
    vals = [-TRIM_PRESET_V] + [float(v) for v in stair]
    edges = [SLICER_T0 + k * T35 for k in range(len(vals))]
    pts = [(0.0, vals[0])]
    for k in range(1, len(vals)):
        t0 = edges[k] - T35 / 2
        pts += [(t0, vals[k - 1]), (t0 + 20e-12, vals[k])]
    xs_p = " ".join(f"{t:.6e} {cm_in + 0.5 * v:.6f}" for t, v in pts)
    xs_n = " ".join(f"{t:.6e} {cm_in - 0.5 * v:.6f}" for t, v in pts)
    for name, code in zip("uv", codes):
        for side, xs in (("p", xs_p), ("n", xs_n)):
            node = f"i{name}{side}"
            L += [f"V{node} {node}_s 0 PWL({xs})", f"R{node} {node}_s {node} {{1k*rscale}}",
                  f"C{node} {node} 0 {{3.15f*cscale}}",
                  f"N{node}l 0 {node} vrep vrep pmos_slvt l=20n nfin=88"]
        pins, ties = ldeck.slicer_trim_pins(name, code)
        L += [f"Vr{name} r{name}_s 0 {cm_ref:.6f}",
              f"Rr{name}p r{name}_s r{name}p {R_DAC}", f"Rr{name}n r{name}_s r{name}n {R_DAC}",
              f"Cr{name}p r{name}p 0 {C_DAC}", f"Cr{name}n r{name}n 0 {C_DAC}", *ties,
              f"xs{name} i{name}p i{name}n r{name}p r{name}n clk q{name} qb{name} " + " ".join(pins)
              + " vdd 0 rx_slicer",
              f"Nq{name}p fq{name} q{name} vddl vddl pmos_lvt l=20n nfin=2",
              f"Nq{name}n fq{name} q{name} 0 0 nmos_lvt l=20n nfin=2", f"Cq{name} fq{name} 0 {{0.15f*wload}}"]
    t_stop = edges[-1] + T35
    vecs = ["v(qu)", "v(qv)"]
    L += [".save " + " ".join(vecs), ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
          f"tran 1p {t_stop:.6e} 0 1p", f"wrdata {wave_file} " + " ".join(vecs), ".endc", ".options klu", ".end"]
    return "\n".join(L) + "\n", vecs, t_stop, edges


def stair_flip(values, q_at_reads, vdd):
    """The flip of an up staircase: the mid-point between the last value decided 0 and the first decided 1, with
    the preset (the first read) decided 0 and every read after the first 1 decided 1; else an error."""
    d = (np.asarray(q_at_reads, dtype=float) > vdd / 2).astype(int)
    v = np.asarray(values, dtype=float)
    if d.size != v.size + 1:
        raise MeasureError(f"staircase: {d.size} reads for {v.size} values and the preset")
    if d[0] != 0:
        raise MeasureError("staircase: the preset was decided 1")
    ones = np.nonzero(d[1:])[0]
    if ones.size == 0 or ones[0] == 0:
        raise MeasureError("staircase: the flip lies outside the staircase")
    i = int(ones[0])
    if not np.all(d[1 + i:] == 1):
        raise MeasureError("staircase: the decisions go back to 0 after the flip")
    return 0.5 * (v[i - 1] + v[i])


def measure_trim_step(header, netlist, d, vdd, cm_in, cm_ref):
    """The offset trim's step (V a code) of the nominal slicer (see TRIM_STEP_CODES): {"trim_step_v", "flips_v",
    "cpu_s"}. A step that is not positive (the code does not raise the threshold) is an error."""
    wave = os.path.join(d, "slicer_trim_wave.txt")
    text, vecs, t_stop, edges = trim_step_deck(header, netlist, cm_in, cm_ref, wave)
    cpu = _run(d, "slicer_trim", text)
    w = read_wrdata(wave, expect=vecs, t_end=t_stop)
    reads = np.array(edges) + 0.55 * T35
    flips = {}
    for name, code in zip("uv", TRIM_STEP_CODES):
        q = np.interp(reads, w["time"], w[f"v(q{name})"])
        flips[code] = stair_flip(TRIM_STAIR_V, q, vdd)
    lo, hi = TRIM_STEP_CODES
    step = (flips[hi] - flips[lo]) / (hi - lo)
    if not step > 0:
        raise MeasureError(f"the trim's flips {flips} do not rise with the code")
    return {"trim_step_v": float(step), "flips_v": {str(k): float(v) for k, v in flips.items()}, "cpu_s": cpu}


# ---- the slicer's input-referred noise (measure_slicer_noise) --------------------------------------------------
# The sampling function w(t) (window_deck, sampling_function): copies of one slicer in one transient, copy 0 with no
# input, copy 1 with a DC differential input NOISE_DC_V, each further copy a short differential pulse at its slicer's
# signal gates (in series with the pins, where a device's gate-referred noise sits) in one bin of time. The bins:
# NOISE_BIN_S wide from NOISE_FINE_HALF_S before to NOISE_FINE_HALF_S after the expected sampling instant, and one
# wide bin either side of them (from NOISE_EARLY_S before the clock edge at the source, and to the readout).
NOISE_BIN_S = 1e-12
# 16 ps (10 ps before): with the offset trim's capacitors on xa, xb the integration is longer, and at
# ss_0p665V_100C the wide bins held 18.3 % of the window with +-10 ps of fine bins (signoff sim blocks of the work
# tree after 63f6916, 2026-12-23); 2 x 16 fine bins keep the copies (fine bins, two wide, two references) a
# multiple of three.
NOISE_FINE_HALF_S = 16e-12
NOISE_EARLY_S = 10e-12
NOISE_LATE_S = 20e-12          # the late wide bin: from the fine bins' end for this long
NOISE_PULSE_V = 4e-3           # a fine bin's pulse (differential): 4 mV ps, as much as 1 mV for 4 ps
NOISE_TAIL_V = 1e-3            # a wide bin's pulse
NOISE_DC_V = 1e-3              # the DC copy's input: linear to 2 mV at the readouts (+-0.5, +-1, +-2 mV gave the
                               # same gain within 0.1 % at tt)
NOISE_GAINS = (8.0, 16.0)      # readouts: where the DC copy's oa - ob first reaches these times its input
NOISE_EDGE_S = 30e-12          # the window deck's clock edge at the source (the slicer starts in reset)
NOISE_RUN_S = 80e-12           # the window deck runs this long after that edge (the last readout came 41 ps after
                               # it at tt and 56 ps at ss in the first runs)
# the nodes read: the regenerating pair of rx_slicer (its NMOS cross-coupled pair's drains, the buffers' inputs)
READOUT_NODES = ("oa", "ob")
# the band of the input stage's .noise: its white (thermal) level is the median of the spectrum over
# NOISE_WHITE_HZ; below it, what the spectrum has above that level (flicker) is integrated from NOISE_BAND_HZ[0]
NOISE_BAND_HZ = (1e3, 1e11)
NOISE_WHITE_HZ = (1e9, 1e10)
INPUT_PINS = ("inp", "inn", "refp", "refn")


def input_stage(netlist):
    """The four input devices of rx_slicer as its netlist has them: [(name, drain, gate, source, bulk, rest)], the
    gates being the four input pins once each. Also the nodes inside the cell that their drains and sources sit on
    (drains: the two integrating nodes; sources: the tails). A cell whose input devices are not four, one a pin,
    with two drain nodes, is an error."""
    text = open(netlist).read()
    m = re.search(r"^\.subckt\s+rx_slicer\s+([^\n]*)\n(.*?)^\.ends", text, flags=re.M | re.S | re.I)
    if not m:
        raise MeasureError(f"{netlist}: no .subckt rx_slicer")
    ports = m.group(1).split()
    body = re.sub(r"\n\+", " ", m.group(2))
    devs = []
    for line in body.splitlines():
        w = line.split()
        if len(w) >= 6 and w[0][0] in "Nn" and w[2] in INPUT_PINS:
            devs.append((w[0], w[1], w[2], w[3], w[4], " ".join(w[5:])))
    if sorted(d[2] for d in devs) != sorted(INPUT_PINS):
        raise MeasureError(f"rx_slicer: input devices on gates {[d[2] for d in devs]}, want one on each of "
                           f"{INPUT_PINS}")
    drains = sorted({d[1] for d in devs})
    sources = sorted({d[3] for d in devs})
    inner = [n for n in drains + sources if n not in ports]
    if len(drains) != 2 or len(inner) != len(drains) + len(sources):
        raise MeasureError(f"rx_slicer: input devices' drains {drains}, sources {sources}: want two drain nodes, "
                           "every drain and source inside the cell")
    for d in devs:
        if d[4] not in ports:
            raise MeasureError(f"rx_slicer: {d[0]}'s bulk {d[4]} is not a port")
    return devs, drains, sources, ports


def window_bins(centre, t_edge):
    """[(start, width, amplitude)]: the fine bins around centre, then the two wide ones (earliest first)."""
    n = int(round(2 * NOISE_FINE_HALF_S / NOISE_BIN_S))
    first = centre - NOISE_FINE_HALF_S
    fine = [(first + k * NOISE_BIN_S, NOISE_BIN_S, NOISE_PULSE_V) for k in range(n)]
    early0 = t_edge - NOISE_EARLY_S
    if early0 + 2 * NOISE_BIN_S > first:
        raise MeasureError(f"slicer noise: the expected instant {1e12 * (centre - t_edge):.1f} ps after the clock "
                           "edge leaves no early bin")
    last = first + n * NOISE_BIN_S
    return ([(early0, first - early0, NOISE_TAIL_V)] + fine + [(last, NOISE_LATE_S, NOISE_TAIL_V)])


def _pulse_pwl(start, width, amp, ramp=NOISE_BIN_S):
    """PWL points of a pulse of area amp * width: ramps of `ramp` centred on its start and its end (so that pulses
    of neighbouring bins add up to a constant)."""
    pts = [(0.0, 0.0), (start - ramp / 2, 0.0), (start + ramp / 2, amp)]
    if width > ramp + 1e-15:
        pts.append((start + width - ramp / 2, amp))
    pts.append((start + width + ramp / 2, 0.0))
    return pts


def window_deck(header, netlist, cm_in, cm_ref, bins, vdd, wave_file, inner, t_edge=NOISE_EDGE_S,
                t_run=NOISE_RUN_S, root=ROOT):
    """The sampling function's deck: len(bins) + 2 copies of rx_slicer (a multiple of three), three on each clock
    net as in the lane's phase (the bench clock through 100 ohm into an inverter like the divider's output stage,
    nfin 4/4, whose net carries the three slicers, a demultiplexer clock input and 1 fF of wire), each slicer's
    inputs from a CTLE-like source (1 kohm, 3.15 fF, the other eleven slicers' gates) and its references from a
    DAC's own output impedance (R_DAC, C_DAC) as in slicer_deck, the clock's first rising edge at the source t_edge after the
    operating point (clock low: reset). Between each source and the slicer's signal pins a differential source:
    copy 0 none (0 V), copy 1 NOISE_DC_V throughout, copy 2 + j the pulse of bins[j]. Every copy's SR latch starts
    in the same state (.ic q = vdd, qb = 0), so that the copies are one circuit but for their inputs (the latch's
    state loads oa, ob unequally: from an operating point the latch sat at its metastable point and resolved copy by
    copy, which moved the decision by 0.3 mV of input between copies at tt). Saves oa, ob of every copy and, of copy
    0, its clock, the input devices' drain and source nodes (inner) and its four input pins (the bias of each
    bin)."""
    inputs = [None, "dc"] + list(bins)
    if len(inputs) % 3:
        raise ValueError(f"window_deck: {len(inputs)} copies, want a multiple of three (three slicers a clock net)")
    L = _hdr(header, netlist, "slicer noise: the sampling function from pulses at the signal gates", root,
             writer=WRITER)
    L += ["Vdd vdd 0 {vdd}", "Vddl vddl 0 {vdd}", "Vrep vrep 0 {vdd}", "Vtrm_hi trm_hi 0 {vdd}"]
    t_stop = t_edge + t_run
    vecs = []
    for k, inp in enumerate(inputs):
        n = k // 3
        if k % 3 == 0:
            L += ldeck.clock_source(f"sck{n}", f"sck{n}", T35, t_edge + T35 / 2, R_SRC_CLK)
            L += [f"Xckdrv{n} sck{n} clk{n} vddl 0 clk_div2quad_inv n=4", f"Cwclk{n} clk{n} 0 {{1f*wload}}",
                  f"Nd{n}p dk{n} clk{n} vddl vddl pmos_lvt l=20n nfin=2",
                  f"Nd{n}n dk{n} clk{n} 0 0 nmos_lvt l=20n nfin=2"]
        for side, sign in (("p", 0.5), ("n", -0.5)):
            node = f"i{side}{k}"
            L += [f"V{node} {node}_s 0 {cm_in:.6f}", f"R{node} {node}_s {node} {{1k*rscale}}",
                  f"C{node} {node} 0 {{3.15f*cscale}}", f"N{node}l 0 {node} vrep vrep pmos_slvt l=20n nfin=88"]
            if inp is None:
                L.append(f"Vx{node} {node} {node}g 0")
            elif inp == "dc":
                L.append(f"Vx{node} {node} {node}g {sign * NOISE_DC_V:.6e}")
            else:
                pts = _pulse_pwl(*inp[:2], sign * inp[2])
                L.append(f"Vx{node} {node} {node}g PWL(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in pts) + ")")
        L += [f"Vr{k} r{k}_s 0 {cm_ref:.6f}", f"Rr{k}p r{k}_s r{k}p {R_DAC}", f"Rr{k}n r{k}_s r{k}n {R_DAC}",
              f"Cr{k}p r{k}p 0 {C_DAC}", f"Cr{k}n r{k}n 0 {C_DAC}",
              *ldeck.slicer_trim_pins(k)[1],
              f"xs{k} ip{k}g in{k}g r{k}p r{k}n clk{n} q{k} qb{k} " + " ".join(ldeck.slicer_trim_pins(k)[0])
              + " vdd 0 rx_slicer",
              f"Nq{k}p fq{k} q{k} vddl vddl pmos_lvt l=20n nfin=2", f"Nq{k}n fq{k} q{k} 0 0 nmos_lvt l=20n nfin=2",
              f".ic v(q{k})={vdd:.6g} v(qb{k})=0"]
        vecs += [f"v(xs{k}.{n_})" for n_ in READOUT_NODES]
    vecs += ["v(clk0)"] + [f"v(xs0.{n_})" for n_ in inner] + ["v(ip0g)", "v(in0g)", "v(r0p)", "v(r0n)"]
    L += [".save " + " ".join(vecs), ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
          f"tran 1p {t_stop:.6e} 0 1p", f"wrdata {wave_file} " + " ".join(vecs), ".endc", ".options klu", ".end"]
    return "\n".join(L) + "\n", vecs, t_stop


def _deconvolve(m, width, fine):
    """The sampling function's values w_j at the fine bins' middles from their pulses' integrals m_j (per volt of
    amplitude). A fine bin's pulse is a triangle over two bins (its ramps of one bin centred on its edges), so for w
    piecewise linear through the bins' middles m_j = D (w_(j-1) + 4 w_j + w_(j+1)) / 6 (D the bin: the mass matrix
    of hat functions); the neighbours beyond the fine bins are the wide bins' means. Elsewhere w_j = m_j / width_j
    (a wide bin's mean)."""
    w = m / width
    idx = np.arange(m.size)[fine]
    n, dd = idx.size, width[idx[0]]
    a = np.zeros((n, n))
    np.fill_diagonal(a, 4 * dd / 6)
    a[np.arange(n - 1), np.arange(1, n)] = dd / 6
    a[np.arange(1, n), np.arange(n - 1)] = dd / 6
    rhs = m[idx].copy()
    if idx[0] > 0:
        rhs[0] -= dd / 6 * w[idx[0] - 1]
    if idx[-1] < m.size - 1:
        rhs[-1] -= dd / 6 * w[idx[-1] + 1]
    w[idx] = np.linalg.solve(a, rhs)
    return w


def sampling_function(t, diff, dc, bins, dc_v=NOISE_DC_V, gains=NOISE_GAINS):
    """The sampling function from the window deck's readouts.

    diff[j]: copy 2 + j's readout (oa - ob) less copy 0's, over t; dc: copy 1's less copy 0's. At each readout
    (the first time point at which dc / dc_v reaches gains[g]) bin j's m_j = diff[j] / amplitude_j is the
    decision's linear response to its pulse per volt (the integral of w against the pulse's shape), and w_j the
    sampling function there (_deconvolve: the fine bins' triangles taken out). Returns a dict: m and w (at the last
    readout), and per readout its instant, gain, the bins' sum (sum m_j) against the DC gain, the noise window
    T_eff = (sum m_j)^2 / sum w_j m_j (= (int w)^2 / int w^2: the span of a flat window of the same noise
    bandwidth, so that white noise of one-sided density S gives S / (2 T_eff) in the decision, referred to the
    input) and w's centroid. A DC response that never reaches the last gain is an error."""
    t = np.asarray(t, dtype=float)
    dc = np.asarray(dc, dtype=float)
    diff = np.asarray(diff, dtype=float)
    width = np.array([b[1] for b in bins])
    amp = np.array([b[2] for b in bins])
    mid = np.array([b[0] + b[1] / 2 for b in bins])
    fine = slice(1, len(bins) - 1)
    out = {"readouts": []}
    for g in gains:
        hit = np.nonzero(dc / dc_v >= g)[0]
        if hit.size == 0:
            raise MeasureError(f"slicer noise: the DC copy's response reaches {np.max(dc) / dc_v:.2f} times its input, "
                               f"never {g:g}")
        i = int(hit[0])
        m = diff[:, i] / amp
        w = _deconvolve(m, width, fine)
        area = float(np.sum(m))
        out["readouts"].append({"t_s": float(t[i]), "dc_gain": float(dc[i] / dc_v), "bins_gain": area,
                                "t_eff_s": area ** 2 / float(np.sum(w * m)),
                                "centroid_s": float(np.sum(m * mid) / area)})
        out["w"], out["m"] = w, m
    out["mid_s"] = mid
    out["width_s"] = width
    return out


def window_checks(sf, fine_slice, sum_tol=0.05, teff_tol=0.05, tail_max=0.15):
    """The sampling function's own checks: at every readout the bins' sum is the DC gain within sum_tol (the
    response is linear and the bins hold the whole window), T_eff is the same at every readout within teff_tol (the
    regeneration has taken over: the readout no longer shapes w), the wide bins hold under tail_max of the sum,
    and w's largest bin is a fine one not at the fine bins' ends. Raises MeasureError; returns the figures."""
    r = sf["readouts"]
    for x in r:
        if abs(x["bins_gain"] / x["dc_gain"] - 1) > sum_tol:
            raise MeasureError(f"slicer noise: the bins add up to {x['bins_gain']:.3f} against the DC copy's "
                               f"{x['dc_gain']:.3f} at {1e12 * x['t_s']:.1f} ps (more than {100 * sum_tol:g} % apart)")
    te = [x["t_eff_s"] for x in r]
    if max(te) / min(te) - 1 > teff_tol:
        raise MeasureError(f"slicer noise: the noise window moves with the readout ({[1e12 * x for x in te]} ps)")
    w, m = sf["w"], sf["m"]
    total = float(np.sum(m))
    fine = np.zeros(w.size, dtype=bool)
    fine[fine_slice] = True
    k = int(np.argmax(w))
    idx = np.nonzero(fine)[0]
    if not (idx[0] < k < idx[-1]):
        raise MeasureError("slicer noise: the sampling function peaks at the edge of the fine bins or beyond")
    tails = float(np.sum(np.abs(m[~fine]))) / total
    if tails > tail_max:
        raise MeasureError(f"slicer noise: the wide bins hold {100 * tails:.1f} % of the window (over "
                           f"{100 * tail_max:g} %): the fine bins miss it")
    return {"wide_bins_share": tails, "t_eff_s": te}


def input_noise_deck(header, netlist, devs, drains, sources, ports, biases, spec_prefix, root=ROOT):
    """.noise of rx_slicer's four input devices (their own lines from the netlist) at each bin's bias: their drains
    and sources held at copy 0's node voltages of that instant, the reference gates at its reference pins', the
    signal gates at its signal pins' plus a differential source vdm (ac 1, +-1/2 a side, through noiseless E
    sources); the output is the difference of the two drain nodes' currents (a B source, noiseless), so that
    inoise_spectrum is the four devices' noise referred to the signal input (their gm at that bias). One operating
    point and one .noise a bin (biases: [{node: volts}] with the pins and the inner nodes); no KLU (it breaks
    .noise). Writes spec_prefix_j.txt (frequency, inoise_spectrum) and prints 'noise_bias j i0 i1' (the two drain
    currents)."""
    L = _hdr(header, netlist, "slicer noise: the input devices at the bias of each bin", root, writer=WRITER)
    vss = ports[-1]
    supply = ports[-2]
    b0 = biases[0]
    L += [f"Vsup {supply}_n 0 {{vdd}}", "Vdm dm 0 dc 0 ac 1",
          f"Vgp inp_b 0 {b0['inp']:.6f}", f"Vgn inn_b 0 {b0['inn']:.6f}",
          "Einp inp_r inp_b dm 0 0.5", "Einn inn_r inn_b dm 0 -0.5",
          f"Vrp refp_r 0 {b0['refp']:.6f}", f"Vrn refn_r 0 {b0['refn']:.6f}"]
    node = {"inp": "inp_r", "inn": "inn_r", "refp": "refp_r", "refn": "refn_r", supply: f"{supply}_n", vss: "0"}
    for n in drains + sources:
        node[n] = f"h_{n}"
        L.append(f"Vh_{n} h_{n} 0 {b0[n]:.6f}")
    for name, d, g, s, b, rest in devs:
        L.append(f"{name}_r {node[d]} {node[g]} {node[s]} {node[b]} {rest}")
    L.append(f"Bso so 0 V = i(Vh_{drains[0]}) - i(Vh_{drains[1]})")
    L += [".control", "option numdgt=12"]
    src = {"inp": "vgp", "inn": "vgn", "refp": "vrp", "refn": "vrn"}
    f0, f1 = NOISE_BAND_HZ
    for j, b in enumerate(biases):
        L += [f"alter {src[p]} dc = {b[p]:.6f}" for p in INPUT_PINS]
        L += [f"alter vh_{n} dc = {b[n]:.6f}" for n in drains + sources]
        L += ["op", f"let i0 = i(vh_{drains[0]})", f"let i1 = i(vh_{drains[1]})", f'echo "noise_bias {j} $&i0 $&i1"',
              f"noise v(so) vdm dec 10 {f0:g} {f1:g}", "setplot previous",
              f"wrdata {spec_prefix}_{j}.txt inoise_spectrum"]
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


def read_noise_bias_log(path, n):
    """[(i0, i1)] of the 'noise_bias j i0 i1' lines of input_noise_deck's log (the two drain nodes' currents at bin
    j's operating point): every bin 0..n-1 exactly once, finite, or an error."""
    out = {}
    for line in open(path, errors="replace"):
        m = re.match(rf"^noise_bias\s+(\d+)\s+({NUM})\s+({NUM})\s*$", line.strip())
        if m:
            j = int(m.group(1))
            if j in out or j >= n:
                raise MeasureError(f"{path}: bin {j} repeated or out of range")
            out[j] = (float(m.group(2)), float(m.group(3)))
    if sorted(out) != list(range(n)) or not np.all(np.isfinite(list(out.values()))):
        raise MeasureError(f"{path}: operating points of {len(out)} bins of {n}")
    return [out[j] for j in range(n)]


def windowed_noise(w, m, freq, asd, white_hz=NOISE_WHITE_HZ, band_hz=NOISE_BAND_HZ):
    """The input-referred rms noise of a sampler whose sampling function has the values w_j and the integrals m_j
    over its bins (sampling_function), given at the bias of each bin j the input-referred noise density asd[j]
    (V / sqrt(Hz), one-sided, over freq).

    White part (thermal: independent from bin to bin): sigma_w^2 = sum_j w_j m_j S_j / 2 / (sum_j m_j)^2 (the
    integral of w^2 S over time, S_j the median of asd[j]^2 over white_hz). The part above that level at lower
    frequencies (flicker: slow against the window, so the same in every bin of one decision): sigma_f^2 = the
    integral over band_hz[0] .. white_hz[0] of (sum_j m_j e_j(f))^2 / (sum_j m_j)^2, e_j = sqrt(max(asd[j]^2 - S_j,
    0)). Returns (sigma, sigma_white, sigma_flicker)."""
    w = np.asarray(w, dtype=float)
    m = np.asarray(m, dtype=float)
    f = np.asarray(freq, dtype=float)
    s2 = np.asarray(asd, dtype=float) ** 2
    area = float(np.sum(m))
    if area <= 0:
        raise MeasureError("slicer noise: the sampling function's area is not positive")
    band = (f >= white_hz[0]) & (f <= white_hz[1])
    if band.sum() < 3:
        raise MeasureError(f"slicer noise: fewer than 3 points of the spectrum in {white_hz} Hz")
    white = np.median(s2[:, band], axis=1)
    var_w = float(np.sum(w * m * white)) / 2 / area ** 2
    if var_w <= 0:
        raise MeasureError("slicer noise: the white noise through the sampling function is not positive")
    low = (f >= band_hz[0]) & (f <= white_hz[0])
    e = np.sqrt(np.maximum(s2[:, low] - white[:, None], 0.0))
    amp = m @ e / area
    var_f = float(np.trapezoid(amp ** 2, f[low])) if low.sum() > 1 else 0.0
    return float(np.sqrt(var_w + var_f)), float(np.sqrt(var_w)), float(np.sqrt(var_f))


def clock_lag(t, clk, vdd, n, t_first=SLICER_T0):
    """The median delay from the bench source's clock edges (t_first + k T35) to the rising mid-swing crossings of
    the slicers' clock net."""
    edges = crossings(t, clk, vdd / 2, "rise")
    edges = edges[edges > t_first - T35 / 2][:n]
    if edges.size < n:
        raise MeasureError(f"{edges.size} rising clock edges, want {n}")
    return float(np.median(edges - (t_first + T35 * np.arange(n))))


def measure_slicer_noise(header, netlist, d, vdd, cm_in, cm_ref, lag, aperture):
    """The slicer's input-referred noise (volts rms, referred to inp - inn): the sampled noise of its four input
    devices, through the slicer's own sampling function on transistors, with the kit's device noise at the bias that
    the devices pass through.

    Method (linear periodically time-varying, quasi-static). To first order the slicer decides on the sign of
    D = integral of w(t) (x(t) + n(t)) dt, x the input, n the input devices' noise referred to their gates, w the
    sampling function; white noise of one-sided density S then gives sigma^2 = S / (2 T_eff), T_eff = (int w)^2 /
    int w^2.
    (1) w on transistors (window_deck, sampling_function): the decision's linear response to a short differential
    pulse at the signal gates (in series with the pins, where a device's gate-referred noise sits), bin by bin: 1 ps
    bins over the 20 ps around the expected instant (the clock's crossing at the slicer plus the aperture that the
    ramps found) and one wide bin either side, each pulse in a copy of its own in one transient (three copies a
    clock net, as in the lane), read from oa - ob of each copy less that of a copy without input, where the
    regeneration has amplified it 8 and 16 times and is still linear. Checked (window_checks): the bins add up to a
    DC copy's response within 5 %, T_eff is the same at both readouts within 5 %, the wide bins hold under 15 %.
    (2) The four input devices' noise at their bias in each bin (input_noise_deck): .noise of their own netlist
    lines with their drains, sources and gates held at copy 0's voltages at that bin's middle, referred by ngspice
    to the signal input (their gm at that bias): the BSIM-CMG model's thermal and flicker noise through OSDI. A
    device's drain-current noise and its gate voltage times gm act in the same place, so bin j's gate-referred
    density S_j weighs in by w_j^2.
    (3) sigma^2 = int w^2 S dt / 2 / (int w)^2 for the white part (independent from bin to bin), plus the flicker
    part, common to the bins of one decision (windowed_noise), integrated from 1 kHz.
    Not counted: the latch pairs' and the reset switches' noise (they act after the input pair's gain) and the
    tails' (common mode to each pair). Checked once against a transient (docs/model.md): white noise of the centroid
    bias's density injected at the four gates as seeded sources, and the decisions' probability against a swept
    input, gave sigma 2.69 mV +- 13 % (176 decisions at tt) where S / (2 T_eff) gave 2.72 mV."""
    os.makedirs(d, exist_ok=True)
    common.write_spiceinit(d)
    devs, drains, sources, ports = input_stage(netlist)
    centre = NOISE_EDGE_S + lag + aperture
    bins = window_bins(centre, NOISE_EDGE_S)
    fine = slice(1, len(bins) - 1)
    wave = os.path.join(d, "slicer_window_wave.txt")
    inner = drains + sources
    text, vecs, t_stop = window_deck(header, netlist, cm_in, cm_ref, bins, vdd, wave, inner)
    cpu = _run(d, "slicer_window", text)
    w = read_wrdata(wave, expect=vecs, t_end=t_stop)
    t = w["time"]
    rd = [w[f"v(xs{k}.{READOUT_NODES[0]})"] - w[f"v(xs{k}.{READOUT_NODES[1]})"] for k in range(len(bins) + 2)]
    sf = sampling_function(t, np.array(rd[2:]) - rd[0], rd[1] - rd[0], bins)
    chk = window_checks(sf, fine)
    t_clk = crossings(t, w["v(clk0)"], vdd / 2, "rise")
    if t_clk.size < 1:
        raise MeasureError("slicer noise: the window deck's clock never rises")
    pins = {"inp": "v(ip0g)", "inn": "v(in0g)", "refp": "v(r0p)", "refn": "v(r0n)"}
    biases = []
    for m in sf["mid_s"]:
        b = {p: float(np.interp(m, t, w[v])) for p, v in pins.items()}
        b.update({n: float(np.interp(m, t, w[f"v(xs0.{n})"])) for n in inner})
        biases.append(b)
    prefix = os.path.join(d, "slicer_noise")
    cpu += _run(d, "slicer_noise", input_noise_deck(header, netlist, devs, drains, sources, ports, biases, prefix))
    currents = read_noise_bias_log(os.path.join(d, "slicer_noise.log"), len(biases))
    spec = [read_spectrum(f"{prefix}_{j}.txt") for j in range(len(biases))]
    freq = spec[0][0]
    if any(s[0].shape != freq.shape or np.any(s[0] != freq) for s in spec):
        raise MeasureError("slicer noise: the bins' spectra are not on one frequency grid")
    asd = np.array([s[1] for s in spec])
    sigma, s_w, s_f = windowed_noise(sf["w"], sf["m"], freq, asd)
    last = sf["readouts"][-1]
    band = (freq >= NOISE_WHITE_HZ[0]) & (freq <= NOISE_WHITE_HZ[1])
    white = np.median(asd[:, band] ** 2, axis=1)
    # for reference: the white noise with the whole window at the bias of its centroid's bin
    jc = int(np.argmin(np.abs(sf["mid_s"] - last["centroid_s"])))
    return {"vn_rms_v": sigma, "vn_white_rms_v": s_w, "vn_flicker_rms_v": s_f,
            "vn_centroid_bias_rms_v": float(np.sqrt(white[jc] / (2 * last["t_eff_s"]))),
            "t_eff_s": last["t_eff_s"], "window_centroid_after_clock_s": last["centroid_s"] - float(t_clk[0]),
            "window_expected_after_clock_s": aperture, "readouts": sf["readouts"],
            "bin_mid_after_clock_s": (sf["mid_s"] - float(t_clk[0])).tolist(), "bin_w": sf["w"].tolist(),
            "bin_m": sf["m"].tolist(),
            "bin_white_v2_per_hz": white.tolist(),
            "bin_drain_currents_a": currents, "wide_bins_share": chk["wide_bins_share"], "cpu_s": cpu}
