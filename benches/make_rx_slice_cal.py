#!/usr/bin/env python3
"""Writes benches/rx_slice_cal.sp, the bench of the receiver slice in the offset trim's conditions.

What it holds: the transistor receiver slice (lane/rx_slice.sp: rx_term, the vref ladder, rx_ctle, the four
rx_refdac, the twelve rx_slicer, rx_demux1to2 and the logic's input replicas) as the logic sets it while its offset
trim runs (rtl/dq_offs_trim.sv, rtl/dq_core.sv): every DAC at the cal code CAL_CODE, every slicer at the trim's
start code TRIM_START, rx_slice's port cal (rx_ctle's) driven as the logic's ctle_cal, low until T_CAL and then
high, through 1 kohm with a 15 ps edge. The line: while the trim's run-in and search run, the transmitter sends
HOLD_WORD, every symbol level HOLD_LEVEL (rtl/dq_core.sv); the bench holds channel_dq's near end at the Thevenin
voltage HOLD_LEVEL vdd / 3 behind 50 ohm (the driver's impedance after ZQ), from the start (the logic's own line
goes steady a few words after cal rises, the words in flight through its serialisers).

What it measures (one transient from the operating point with cal low, Gear, ngspice's own step up to 2 ns): the
slicers' input, outp - outn of rx_ctle (the twelve slicers share it):
- line_level_mv: at the operating point, cal low: the CTLE's output at the held level, what the slicers see when
  cal does not reach the CTLE;
- cal_first_window_mv: the value of the largest magnitude from LEAD_WORDS words after cal rises (the first trial's
  settling words, then its counted words: the window where the successive approximation decides the most significant
  bit of the first threshold's four slicers) to LEAD_WORDS + SETTLE_WORDS + WIN_WORDS words;
- cal_input_mv: at the end of the search, LEAD_WORDS + 18 (SETTLE_WORDS + WIN_WORDS) words after cal rises (what
  every later trial sees); cal_gate_diff_mv: rx_ctle's gi - gr there (what the joined gates leave between them).
While the trim runs, a slicer's successive approximation settles where its own threshold meets its input, so the
trim that it finds is the slicer's offset trim only when that input is the CTLE's own offset: for the nominal cells,
zero. The rows hold cal_first_window_mv and cal_input_mv within CAL_LIMIT_MV, a third to a half of a trim step
(2.07 mV a code at ff, 3.05 at ss: cells/rx_slicer.sp). SETTLE_WORDS and WIN_WORDS are the reset values of the
trim's register (rtl/ipam_logic.sv, TRM_CFG); a word is 8 / 7 ns (875 MHz).

The slicers' clocks are held low through 1 kohm and the demultiplexer's reset is held high (the receiver's own
operating point converges so, as the lane's start-up finds it: docs/failures/lane-operating-point.md): the slicers
are their input gates on outp and outn, and what each one kicks back as it decides is part of its own offset, which
the trim takes with it. Every supply port is on one node, vsup (a node named vdd at the top of the deck left ngspice
with no operating point: gmin and source stepping failed). The operating point starts with source stepping
(gminsteps=0): 807 to 942 Newton iterations and 9.6 to 12.5 CPU s a corner against 985 to 2114 and 10.5 to 23.6
with gmin stepping first, every figure the same to 0.002 mV (design-work runs of this deck, 2026-12-24).

Run:  python3 benches/make_rx_slice_cal.py [OUT]     (OUT defaults to benches/rx_slice_cal.sp)
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
from lane import make_parents  # noqa: E402
from model.params import DAC_BITS, TERM_TRIM_BITS, TRIM_BITS  # noqa: E402

NAME = "rx_slice_cal"
SCRIPT = f"benches/make_{NAME}.py"
CAL_CODE = 64          # rtl/dq_core.sv CAL_CODE: every DAC while the trim runs (half a step above a zero reference)
TRIM_START = 32        # rtl/dq_offs_trim.sv RST_CODE: the slicers' trim codes before the search (zero trim)
TERM_TRIM = 8          # rx_term's untrimmed design code (docs/interfaces.md, RX)
HOLD_LEVEL = 1         # rtl/dq_core.sv HOLD_WORD: the level of every symbol while the trim's run-in and search run
LEAD_WORDS = 64        # rtl/dq_offs_trim.sv LEAD_WORDS
SETTLE_WORDS = 8       # rtl/ipam_logic.sv: TRM_CFG's reset value, settle
WIN_WORDS = 16         # and win
T_WORD = 8 / 7e9       # the word clock's period, 875 MHz
T_CAL = 100e-12        # cal starts to rise (its 15 ps edge)
RAMP = 15e-12
CAL_LIMIT_MV = 1.0


def bits(v, n):
    return [(v >> k) & 1 for k in range(n)]


def nodes_for(ports):
    """Each port of rx_slice to its node in the deck (a code bit to chi or 0); a port that the bench does not know
    is an error."""
    dac = {}
    for p in range(4):
        for name, b in zip(make_parents.dac_codes(p), bits(CAL_CODE, DAC_BITS) * 3):
            dac[name] = "chi" if b else "0"
    tt = {f"tt{k}": ("chi" if b else "0") for k, b in enumerate(bits(TERM_TRIM, TERM_TRIM_BITS))}
    trm = {name: ("chi" if b else "0") for s in range(12)
           for name, b in zip(make_parents.SLC_TRIM[s], bits(TRIM_START, TRIM_BITS))}
    fixed = {"pad": "pad_far", "ibias": "ibias", "rst": "rst", "cal": "cal", "vss": "0",
             "outp": "outp", "outn": "outn", "ck1g75": "ck1g75"}
    out = []
    for p in ports:
        if p in fixed:
            out.append(fixed[p])
        elif p in make_parents.PHASES or (p.startswith("q") and p[1:].isdigit()):
            out.append(p)
        elif p.startswith("vdd_"):
            out.append("vsup")
        elif p in dac:
            out.append(dac[p])
        elif p in tt:
            out.append(tt[p])
        elif p in trm:
            out.append(trm[p])
        else:
            raise ValueError(f"rx_slice port {p}: the bench does not know what drives it")
    return out


def deck():
    with open(os.path.join(ROOT, "lane", "rx_slice.sp")) as fh:
        ports = make_parents.subckt_ports(fh.read(), "rx_slice")
    if "cal" not in ports:
        raise ValueError("lane/rx_slice.sp has no port cal: the bench drives rx_ctle's cal through it")
    inst = make_parents.wrap(["xrx"] + nodes_for(ports) + ["rx_slice"])
    t0 = T_CAL + RAMP                                               # cal high
    w_from = t0 + LEAD_WORDS * T_WORD
    w_to = t0 + (LEAD_WORDS + SETTLE_WORDS + WIN_WORDS) * T_WORD
    t_end = t0 + (LEAD_WORDS + 18 * (SETTLE_WORDS + WIN_WORDS)) * T_WORD
    L = [f"* {NAME} bench: the receiver slice as the offset trim holds it, the slicers' input as cal rises and after",
         f"* generated by {SCRIPT}; do not edit by hand; rerun: python3 {SCRIPT}",
         "* signoff supplies models, .temp, .param vdd rscale cscale wload and the netlist of rx_term, rx_ctle,",
         "* rx_refdac, rx_slicer and rx_demux1to2; the parent lane/rx_slice.sp and channel/channel.sp are included",
         "* (their paths from the project's root, which signoff puts on ngspice's sourcepath).",
         f"* Every DAC at code {CAL_CODE} (rtl/dq_core.sv CAL_CODE), every slicer's trim at code {TRIM_START}",
         f"* (rtl/dq_offs_trim.sv RST_CODE), rx_term at its design code {TERM_TRIM}; every code bit tied to the code",
         "* rail chi (vdd) or 0, as the lane's deck ties them. The slicers' clocks are held low through 1 kohm and the",
         "* demultiplexer's reset high (as at the lane's start); every supply port on vsup. The 20 uA reference",
         "* current is pulled out of ibias (a current source with 10 Mohm across it).",
         f"* The line: the near end of channel_dq at {HOLD_LEVEL} vdd / 3 behind 50 ohm (the driver's impedance after",
         f"* ZQ): level {HOLD_LEVEL}, which the logic sends while the trim's run-in and search run (rtl/dq_core.sv",
         "* HOLD_WORD); the far end, the pad, at about that level.",
         "* rx_slice's port cal: the logic's ctle_cal, the source vcal through 1 kohm, low at the operating point and",
         f"* rising at {T_CAL * 1e12:g} ps in {RAMP * 1e12:g} ps, as the trim starts. A word is {T_WORD * 1e9:.6g} ns.",
         "* line_level_mv: outp - outn at the operating point (cal low); cal_first_window_mv: the value of outp - outn",
         f"* of the largest magnitude from {LEAD_WORDS} to {LEAD_WORDS + SETTLE_WORDS + WIN_WORDS} words after cal is "
         "high (the first trial's settling",
         "* and counted words); cal_input_mv, cal_gate_diff_mv: outp - outn and rx_ctle's gi - gr at the search's end,",
         f"* {LEAD_WORDS + 18 * (SETTLE_WORDS + WIN_WORDS)} words after cal is high. The rows hold cal_first_window_mv "
         f"and cal_input_mv within +-{CAL_LIMIT_MV:g} mV.",
         ".include lane/rx_slice.sp",
         ".include channel/channel.sp",
         "Vsup vsup 0 {vdd}",
         "Vchi chi 0 {vdd}",
         f"Vtx tx_s 0 {{vdd*{HOLD_LEVEL}/3}}",
         "Rtx tx_s pad_near 50",
         "xch pad_near pad_far channel_dq",
         "Iref ibias 0 20u",
         "Rref ibias 0 10meg"]
    L += [f"R{ck} {ck} 0 1k" for ck in make_parents.PHASES]
    L += ["Rrst rst chi 1k",
          f"vcal cal_s 0 PWL(0 0 {T_CAL:.6e} 0 {t0:.6e} {{vdd}})",
          "Rcal cal_s cal 1k",
          inst,
          ".control",
          f"tran 20p {t_end:.6e} 0 2n",
          "let vd = (v(outp) - v(outn))*1000",
          "let line_lv = vd[0]",
          f"meas tran wmax max vd from={w_from:.6e} to={w_to:.6e}",
          f"meas tran wmin min vd from={w_from:.6e} to={w_to:.6e}",
          "let first = wmax",
          "if abs(wmin) > abs(wmax)",
          "  let first = wmin",
          "end",
          f"meas tran cal_in find vd at={t_end:.6e}",
          f"meas tran cal_gate find v(xrx.xctle.gi) at={t_end:.6e}",
          f"meas tran cal_gr find v(xrx.xctle.gr) at={t_end:.6e}",
          "let gate = (cal_gate - cal_gr)*1000",
          'echo "line_level_mv = $&line_lv"',
          'echo "cal_first_window_mv = $&first"',
          'echo "cal_input_mv = $&cal_in"',
          'echo "cal_gate_diff_mv = $&gate"',
          ".endc",
          ".options klu method=gear gminsteps=0",
          ".end"]
    return "\n".join(L) + "\n"


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(HERE, f"{NAME}.sp")
    with open(path, "w") as f:
        f.write(deck())


if __name__ == "__main__":
    main()
