"""Block measurement of one corner for the model's part slicer: the effective sampling instant (aperture_s) and the
input-referred offset (offset_v) of rx_slicer.

Two slicers on a clock net as in the lane, their input ramps swept across the clock edge, one ramp a cycle (the
centroid of the sampling function: aperture_s; half the difference of the rising and falling flips: offset_v); a
coarse sweep, then a fine one around each flip (measure_slicer, which says why ramps). The input and reference
common modes are the CTLE's and the DAC's, from an operating point (cm_deck). The decks are written, run and read
as blocks/decks.py says; the arithmetic (ramp_decisions, flip_instant) has pytest cases in
tests/test_blocks_slicer.py.
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from blocks import common                       # noqa: E402
from blocks.decks import (T35, R_SRC_CLK, IBIAS, MeasureError, read_figures, _hdr,   # noqa: E402
                          _run)
from lane import deck as ldeck                  # noqa: E402
from measure.waveform import crossings          # noqa: E402
from measure.wrdata import read_wrdata          # noqa: E402
from model.params import DAC_BITS, DAC_CODES     # noqa: E402

WRITER = "blocks/slicer.py"      # named in the first line of each deck that it writes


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
          "xctle pad_far vref ibias outp outn vdd_rx 0 rx_ctle", "Vrep vrep 0 {vdd}",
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
    slicers' gates, pmos_slvt nfin 88); its references from a DAC-like source (36.6 kohm and 30 fF to the DAC's
    mid-code CM, refp = refn). In cycle k slicer B's input ramps from -A to +A and slicer C's from +A to -A, each
    crossing zero (at the source) taus[k] - lag after the cycle's clock edge at the source; each returns to its
    start SLICER_RET (140 ps) after the edge, once the decision is latched. Replica inputs (the same source and network, a
    96-fin gate in place of the slicer) show the input without the slicer's kickback: the waveform of the lane's
    CTLE output, against which the model samples."""
    n = len(taus_b)
    if len(taus_c) != n:
        raise ValueError("slicer B and C need the same number of cycles")
    L = _hdr(header, netlist, "slicer: sampling instant and offset from swept input ramps", root, writer=WRITER)
    L += ["Vdd vdd 0 {vdd}", "Vddl vddl 0 {vdd}"]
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
              f"Rr{name}p r{name}_s r{name}p 36.6k", f"Rr{name}n r{name}_s r{name}n 36.6k",
              f"Cr{name}p r{name}p 0 30f", f"Cr{name}n r{name}n 0 30f",
              f"xs{name} i{name}p i{name}n r{name}p r{name}n clk q{name} qb{name} vdd 0 rx_slicer",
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
    (the references' 36.6 kohm / 30 fF hold the previous decision's kickback for about 1 ns), so decisions may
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
    return {"offset_v": [[offset] * 3 for _ in range(4)], "aperture_s": aperture,
            "check": {"flip_rising_s": tb, "flip_falling_s": tc, "mixed_zone_s": [zb, zc],
                      "ramp_slope_v_per_s": s,
                      "ctle_cm_v": cm["ctle_cm"], "ref_cm_v": cm["ref_cm"], "coarse_pass": passes,
                      "cpu_s": cpu}}
