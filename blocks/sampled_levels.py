"""The held levels as the slicers see them: part of the model's part link (model/params.py), from transistors.

The edge responses (blocks/tx_edges.py) and the held levels' operating points (levels_deck) load the CTLE with a
static replica of the twelve slicers' input gates. In the lane the slicers are clocked: each one, as it decides,
kicks charge back into the CTLE's outputs, and the CTLE output at a sampling instant sits off its operating point
by an amount that depends on the level held (each slicer's decision sets which side it kicks). In the lane's own
circuit sending the edge run's levels (tt_0p70V_25C at the codes of CI's run of bef878d; docs/failures/
model-clocked-receiver.md) the samples at the ends of the holds sat +4.5, +2.7, -1.4 and -4.7 mV off the model's
levels 0..3, and the held levels ripple by up to 8 mV peak to peak at the 14 GHz of the four phases.

What is simulated (sampled_levels_deck): four copies side by side, one a level, each of tx_driver at the codes with
its five branch inputs held at that level (as levels_deck), channel_dq and the lane's receiver (lane/rx_slice.sp:
rx_term at the trim, the vref ladder, rx_ctle, the four DACs, the twelve slicers, the demultiplexer and the
logic's input replicas) clocked by the bench's quadrature 3.5 GHz phase clocks through 100 ohm (15 ps edges, as
lane/deck.py's clock sources), the demultiplexer's reset released as in the lane; the DACs at codes that put each
threshold between the operating points' levels (dac_codes_between), so that every slicer decides as it does on
that level in the lane. The transient runs from the operating point for RUN_TO (the kick's own settling at the CTLE's
outputs, which the table's settle check holds; the DAC outputs' 45.6 kohm and 82 fF settle more slowly, about
3.8 ns at tt, but move the thresholds, not the levels) with the lane's integration (Gear, 2 ps).

The solver (run_deck): KLU, as the other decks; where KLU's operating point fails (the log says so: OP_FAILED),
the same deck again on ngspice's default Sparse 1.3 solver with source stepping first, which finds it. Seen at
ff_0p735V_0C with the trimmed slicers (CI's run of 744d05c): KLU's gmin and source stepping failed on the four
receivers together, though the same deck with 63f6916's slicer or 63f6916's CTLE converged, as did the deck on
Sparse; on Sparse the whole run took about 313 s of wall on one CPU (541 s with gmin stepping tried first)
against about 165 CPU s on KLU at tt. Any other failure, or a failure on Sparse too, is raised.
"""
import os
import re

import numpy as np

from blocks import common
from blocks.decks import BRANCHES, DRV_INPUTS, PHASES, R_SRC_CLK, ROOT, T35, T0, T_RST, RAMP, UI, IBIAS, _hdr, \
    _run, _driver_lines, drv_input_on, lane_integration
from blocks.tx_edges import BRANCH_ON
from lane import deck as ldeck
from measure.waveform import crossings
from measure.wrdata import read_wrdata
from model.params import DAC_BITS, DAC_CODES, TERM_TRIM_BITS, TRIM_BITS

WRITER = "blocks/sampled_levels.py"
# the transient's end: the table is taken over its last TABLE_PERIODS periods. At tt_0p70V_25C (the codes of CI's run
# of bef878d) the shifts at the aperture over two periods from 0.9, 1.2, 1.5 and 1.8 ns were the same within 0.03 mV;
# each run checks its own: the same table one period earlier must agree within SETTLE_LIMIT_V at the aperture
RUN_TO = 1.6e-9
TABLE_PERIODS = 2
SETTLE_LIMIT_V = 0.5e-3
TABLE_BINS = 64          # instants over one UI after a phase clock's crossing
# the DAC's nominal transfer for the run's codes: +-200 mV over 128 codes (cells/rx_refdac.sp); any codes that put
# each threshold between two held levels make every slicer decide as on that level
DAC_SPAN_V = 0.4


def dac_codes_between(levels_v, span_v=DAC_SPAN_V, n_codes=DAC_CODES):
    """[3] DAC codes whose nominal thresholds lie at the midpoints of the held levels (low, mid, high), each
    checked to lie strictly between its two levels by at least a code."""
    lv = np.asarray(levels_v, dtype=float)
    if lv.shape != (4,) or not np.all(np.diff(lv) > 0):
        raise common.MeasureError(f"held levels {levels_v} do not rise")
    step = span_v / (n_codes - 1)
    out = []
    for t in range(3):
        mid = 0.5 * (lv[t] + lv[t + 1])
        c = int(np.clip(np.rint((n_codes - 1) / 2 + mid / step), 0, n_codes - 1))
        thr = (c - (n_codes - 1) / 2) * step
        if not lv[t] + step < thr < lv[t + 1] - step:
            raise common.MeasureError(f"no DAC code puts threshold {t} between the levels {lv[t]:.4f} and "
                                      f"{lv[t + 1]:.4f} V")
        out.append(c)
    return out


def _bits(v, n):
    return [(int(v) >> k) & 1 for k in range(n)]


def sampled_levels_deck(header, netlist, codes, term_trim, levels_v, wave_file, root=ROOT):
    """The four copies (module docstring). Returns (deck, vectors: each copy's outp, outn, and the phase clocks)."""
    thr_codes = dac_codes_between(levels_v)
    L = _hdr(header, netlist, "sampled levels: driver held at each level, channel, the clocked receiver", root,
             channel=True, writer=WRITER)
    L.append(f".include {os.path.join(root, 'lane', 'rx_slice.sp')}")
    L += ["Vdd_drv vdd_drv 0 {vdd}", "Vdd_rx vdd_rx 0 {vdd}", "Vchi chi 0 {vdd}",
          "* the bench's quadrature 3.5 GHz phase clocks (the divider's outputs in the lane), and the reset"]
    for p, ck in enumerate(PHASES):
        L += ldeck.clock_source(f"r{ck}", f"r{ck}", T35, T0 + p * UI, R_SRC_CLK)
    L += ldeck.pwl([(0.0, "{vdd}"), (T_RST, "{vdd}"), (T_RST + RAMP, "0")], "rst", "rst", R_SRC_CLK)
    dac = []
    for _ in range(4):
        for c in thr_codes:
            dac += ["chi" if b else "0" for b in _bits(c, DAC_BITS)]
    trim = [] if term_trim is None else ["chi" if b else "0" for b in _bits(term_trim, TERM_TRIM_BITS)]
    # rx_slice's cal low (0 V), as in mission mode; the twelve slicers' offset trims (rx_slice ports trm<3p+t>_0..5)
    # at the lane's tie (lane/deck.py)
    strim = ["chi" if b else "0" for _ in range(12) for b in _bits(ldeck.SLICER_TRIM_TIE, TRIM_BITS)]
    L += [".subckt lvl_rx " + " ".join(DRV_INPUTS) + " " + " ".join(f"r{ck}" for ck in PHASES)
          + " rst outp outn vdd_drv vdd_rx chi"]
    L += [ln for ln in _driver_lines(codes) if not ln.startswith("*")]
    L += [f"Iref ibias 0 {IBIAS:g}", "Rref ibias 0 10meg",
          "xrx pad_far ibias " + " ".join(f"r{ck}" for ck in PHASES) + " rst 0 " + " ".join(dac) + " "
          + (" ".join(trim) + " " if trim else "") + " ".join(strim) + " " + " ".join(f"q{k}" for k in range(24))
          + " ck1g75 outp outn vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx 0 rx_slice", ".ends lvl_rx"]
    vecs = [f"v(r{ck})" for ck in PHASES]
    for a in range(4):
        on = {b: BRANCH_ON[b](a) for b in BRANCHES}
        for x in DRV_INPUTS:
            L.append(f"V{x}_{a} {x}_{a} 0 {{vdd*{drv_input_on(x, on)}}}")
        L.append(f"Xl{a} " + " ".join(f"{x}_{a}" for x in DRV_INPUTS) + " " + " ".join(f"r{ck}" for ck in PHASES)
                 + f" rst op{a} on{a} vdd_drv vdd_rx chi lvl_rx")
        vecs += [f"v(op{a})", f"v(on{a})"]
    L += [".save " + " ".join(vecs), ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
          f"tran 1p {RUN_TO:.6e} 0 1p", f"wrdata {wave_file} " + " ".join(vecs), ".endc", ".options klu", ".end"]
    return lane_integration("\n".join(L) + "\n"), vecs, thr_codes


# what ngspice's log says when no operating point was found (the run is then retried on Sparse 1.3)
OP_FAILED = re.compile(r"The operating point could not be simulated|DC solution failed")
KLU_LINE = ".options klu"
# on Sparse, source stepping straight away: the gmin stepping that fails on KLU failed on Sparse too at ff and took
# about 230 s more of the run's 541 s (design-work runs of CI's deck at ff)
SPARSE_LINE = ".options gminsteps=0"


def run_deck(d, text, run=None):
    """Run the deck (name sampled_levels in folder d) on KLU; if ngspice fails and its log says that the operating
    point was not found, run it again without KLU (Sparse 1.3) and with source stepping first (SPARSE_LINE in place
    of the KLU line). Returns (CPU seconds of both runs, "klu" or
    "sparse"); the KLU run's log is kept as sampled_levels_klu.log. A deck without the KLU line, another failure,
    or a failure on Sparse raises."""
    run = run or _run
    lines = text.splitlines()
    if lines.count(KLU_LINE) != 1:
        raise common.MeasureError(f"the sampled levels' deck has {lines.count(KLU_LINE)} '{KLU_LINE}' lines, not one")
    try:
        return run(d, "sampled_levels", text), "klu"
    except common.SimError as err:
        log = os.path.join(d, "sampled_levels.log")
        body = open(log, errors="replace").read() if os.path.isfile(log) else ""
        if not OP_FAILED.search(body):
            raise
        first = getattr(err, "cpu", 0.0) or 0.0
        os.replace(log, os.path.join(d, "sampled_levels_klu.log"))
    sparse = "\n".join(SPARSE_LINE if ln == KLU_LINE else ln for ln in lines) + "\n"
    return first + run(d, "sampled_levels", sparse), "sparse"


def level_table(t, y, phase_rises, t_from, bins=TABLE_BINS, ui=UI):
    """The CTLE output y(t) at bins instants over one UI after each phase's rising crossings (phase_rises: four
    arrays) that lie after t_from and leave a UI of the record after them: (table [bins] averaged over phases and
    crossings, per phase [4][bins], the instants' offsets [bins] in seconds). Fewer than one crossing of a phase in
    that span is an error."""
    tau = ui * np.arange(bins) / bins
    per = []
    for p, xs in enumerate(phase_rises):
        xs = np.asarray(xs, dtype=float)
        xs = xs[(xs >= t_from) & (xs + ui <= t[-1])]
        if xs.size == 0:
            raise common.MeasureError(f"phase {p} has no rising crossing after {t_from * 1e12:.0f} ps with a UI "
                                      "of the record after it")
        per.append(np.mean([np.interp(x + tau, t, y) for x in xs], axis=0))
    per = np.array(per)
    return per.mean(axis=0), per, tau


def shift_at(table, tau, aperture_s, level_op_v):
    """The table at the slicer's aperture less the level's operating point (volts)."""
    if not tau[0] <= aperture_s <= tau[-1]:
        raise common.MeasureError(f"aperture {aperture_s * 1e12:.1f} ps lies outside the table's "
                                  f"{tau[0] * 1e12:.1f} .. {tau[-1] * 1e12:.1f} ps")
    return float(np.interp(aperture_s, tau, table)) - float(level_op_v)


def measure_sampled_levels(header, netlist, d, vdd, driver_codes, term_trim, levels_v):
    """The run and the tables: {"table_v" [4][bins], "table_phase_v" [4][4][bins], "tau_s" [bins], "dac_codes",
    "levels_op_v", "check": {"cpu_s", "ripple_pp_mv" [4]}}; the shift at the aperture is taken by the caller
    (shift_at), which knows the slicer's aperture."""
    os.makedirs(d, exist_ok=True)
    common.write_spiceinit(d)
    codes = {b: int(driver_codes[b]) for b in BRANCHES}
    wave = os.path.join(d, "sampled_levels_wave.txt")
    text, vecs, thr_codes = sampled_levels_deck(header, netlist, codes, term_trim, levels_v, wave)
    cpu, solver = run_deck(d, text)
    w = read_wrdata(wave, expect=vecs, t_end=RUN_TO * 0.999)
    t = w["time"]
    rises = [crossings(t, w[f"v(r{ck})"], vdd / 2, "rise") for ck in PHASES]
    t_from = t[-1] - TABLE_PERIODS * T35 - UI
    tables, per_phase, ripple, settle = [], [], [], []
    early = t <= t[-1] - T35
    for a in range(4):
        y = w[f"v(op{a})"] - w[f"v(on{a})"]
        tab, per, tau = level_table(t, y, rises, t_from)
        tab0, _, _ = level_table(t[early], y[early], rises, t_from - T35)     # one period earlier
        settle.append(float(np.max(np.abs(tab - tab0))))
        tables.append(tab.tolist())
        per_phase.append(per.tolist())
        seg = y[t >= t_from]
        ripple.append(1e3 * float(np.ptp(seg)))
    if max(settle) > SETTLE_LIMIT_V:
        raise common.MeasureError(f"the held levels' table moves {1e3 * max(settle):.2f} mV from one period to the "
                                  f"next at {RUN_TO * 1e9:g} ns (limit {1e3 * SETTLE_LIMIT_V:g} mV): not settled")
    return {"table_v": tables, "table_phase_v": per_phase, "tau_s": tau.tolist(), "dac_codes": thr_codes,
            "levels_op_v": [float(v) for v in levels_v],
            "check": {"cpu_s": cpu, "ripple_pp_mv": ripple, "settle_mv": 1e3 * max(settle), "solver": solver}}
