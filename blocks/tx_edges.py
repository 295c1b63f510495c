"""Part 'link' of the model (model/params.py) from transistors: the edge responses of the TX path at the CTLE output.

What is simulated (one corner, the calibrated driver codes and termination trim): the bench's quadrature 3.5 GHz
clocks through 100 ohm into tx_clkbuf, the five tx_ser4to1 fed by bench data, tx_driver, channel_dq with its pads,
rx_term, rx_ctle with vref from the ladder and the twelve slicers' gates on its outputs (edge_deck, as in
the lane), integrated as the lane is (Gear, 2 ps: lane/deck.py's METHOD and TMAX), so that the
model and the lane it is compared with share the integration.

TX timing (cells/tx_ser4to1.sp): counting from a rising ck0 crossing after which the serialiser's d0..d3 change,
d0 goes on the line in the window that ck270's rising edge opens 3 UI later, d1 at ck0's next rising edge (4 UI),
d2 at ck90's (5 UI), d3 at ck180's (6 UI). Symbol s = 4 n + k of the bench's sequence (word n on d0..d3 after ck0
edge n at T0 + n T3.5) is therefore launched at T0 + (s + 3) UI by the rising edge of ck270, ck0, ck90, ck180 for
k = 0, 1, 2, 3: slot k.

The sequence (EdgePlan): level 0 for LEAD symbols, then an Eulerian circuit of the twelve transitions between the
four levels, 0 1 0 2 0 3 1 2 1 3 2 3 0, each new level held HOLD symbols, every transition in serialiser slot 0;
then a slot section of 0 <-> 3 transitions held 5 or 6 symbols, a rise and a fall in each of the four slots; then
PRBS_SYMBOLS symbols of the lane's PRBS7 stream (the PRBS section).

The edges (slot 0): the window of edge m (HOLD UI from its nominal launch, the bench clock's mid-swing crossing
at its source: symbol s goes out at T0 + (s + 3) UI, the TX timing above) is the CTLE output less level
a_0 (from the operating points, link_levels) less the edges before it, each continued past its window; the window
less its step is the edge's residual r, continued past the window by the residual of a cheap step run into the
same level (tail_deck: tx_driver at the codes with its branch inputs stepped from a neighbouring level to this one,
on the channel and the receiver, so that the driver's impedance and the termination's and the CTLE's operating
point at the level the edge settles on shape the tail of the channel's skin-effect branches, about 1.6 ns) as that
run gives it, to TAIL_UI, with no gain fitted; the rms misfit of the unscaled tail over the window's last FIT_UI
is refused beyond MAX_MISFIT_V (1 mV, a tenth of the model's agreement budget on a 45 mV sub-eye).

The run ends with a run of level 3 of LANDING symbols. The check that long runs land on the held levels: the
model built from these edges and shifts (model/link.py's waveform on the whole sequence) against the run, over its
last UI: the difference (landing residual) is refused beyond MAX_MISFIT_V; a transient that settles off the
operating points' level, which the edges' continuation can not follow, shows here. The worst difference over the
whole slot section is printed too (section_prediction_worst_mv: superposition of the edges on another history).

The slot shifts: each transition of the slot section crosses the middle of its step (levels 0 and 3) at a time
that the slot-0 edges predict (model/link.py's waveform on the whole sequence, shifts 0) and at the time that the
run shows; their difference is the section edge's lag. Slot k's shift (rise, fall) is its lag less the lag of
slot 0's own edge of the same direction in the section (so that what the slot-0 edges miss in the section's
history cancels); slot 0's lag in the section against the circuit's own edges is printed as a consistency check.
Then the PRBS section (prbs_lags): each of its transitions' crossings of its two levels' middle, measured, less the
one that the edges with those shifts predict on the whole sequence; the mean lag of the rises is added to every
slot's rise shift, the falls' to every fall shift, so that the model is timed as the data that it carries: with the
tri-state serialiser (its pattern memory, docs/failures/tx_ser4to1-pattern-memory.md) the held transitions came 3 to
7 ps later than the same ones within PRBS7; the lags are printed at every corner (edge_prbs_lag_rise_ps / _fall_ps).

Every figure is from transistors (schematic) at the corner of the header; the arithmetic is in plain functions
with pytest cases in tests/test_blocks_tx_edges.py.
"""
import os

import numpy as np

from blocks import common
from blocks.decks import (BRANCHES, DRV_INPUTS, PHASES, R_SRC_CLK, ROOT, T35, _driver_lines, _hdr, _run, _rx_lines,
                          _tran_lines, drv_input_on, lane_integration)
from lane import deck as ldeck
from measure import prbs
from measure.waveform import crossings
from measure.wrdata import read_wrdata

UI = ldeck.UI
T0 = ldeck.T0
DT = UI / 64                 # the edge responses' sample step: 64 samples a UI, so a UI shift is whole samples
WORD_LAUNCH = 60e-12         # the bench changes the serialisers' d inputs 60 ps after ck0 (contract 20..100 ps)
# which clock phase launches slot k of a word (see the module docstring)
LAUNCH_PHASE = {0: "ck270", 1: "ck0", 2: "ck90", 3: "ck180"}
LAUNCH_UI = 3                # symbol s launched at T0 + (s + LAUNCH_UI) UI


# --------------------------------------------------------------------------------------------------------------
# the TX path's decks: bench clocks and data, serialisers, driver, channel, rx_term, rx_ctle
# --------------------------------------------------------------------------------------------------------------
BRANCH_ON = {  # tx_therm_enc: mu0 = msb + lsb, mu1 = msb, mu2 = msb lsb, md0 = not msb, md1 = not lsb
    "mu0": lambda a: int(a >= 1), "mu1": lambda a: int(a >= 2), "mu2": lambda a: int(a == 3),
    "md0": lambda a: int(a <= 1), "md1": lambda a: int(a in (0, 2))}


WRITER = "blocks/tx_edges.py"
# The start of the edge run: tx_ser4to1's latches come up in states of their own, not the word's (at an operating
# point with the TX powered, and as well when the TX powers up from 0 V), so that the serialisers send a few UI of
# another level until their latch chains have taken word 0 in: a step from that level (a bench run at tt gave a
# level near 2 at the operating point) leaves the channel's skin-effect tail on the line for nanoseconds (level 0
# still 10.7 mV off its operating point 4 symbols on, 4 mV after 2 ns; the first edge then missed its tail run by
# 6.95 mV rms: docs/failures/model-edge-window.md). So the TX starts from 0 V as in the lane (lane/deck.py's
# TX_SUPPLY_RAMP): the serialisers' supply ramps over SER_RAMP from t = 0, and the driver's only from DRV_RAMP_START,
# when the latch chains hold word 0 (level 0), so that the driver powers up onto level 0 with the pad at 0 V. Level 0
# then sits on its operating point within 0.05 mV from 0.8 ns on (design-work run at tt); the first edge, LEAD
# symbols on, is launched at 1.17 ns.
SER_RAMP = ldeck.TX_SUPPLY_RAMP
DRV_RAMP_START = 400e-12
LEAD = 12
HOLD = 12
CIRCUIT = [0, 1, 0, 2, 0, 3, 1, 2, 1, 3, 2, 3, 0]       # each of the twelve transitions once
FIT_UI = 4
TAIL_UI = 128     # edges are handed on this long: the window of the transistor run, then the fitted tail
TAIL_LAUNCH = 1e-9
# the tail runs' largest step: only their part from the window's last FIT_UI on is used, where ngspice's own step
# control holds them within 0.03 mV of a run at the kit's 1 ps (four tails at ss_0p665V_100C, from 8 UI after the
# step on: 0.027 mV at worst; 0.52 mV in the first UI, which no edge uses) at about a quarter of its CPU (7.6
# against 28.7 s)
TAIL_TMAX = 5e-12
MAX_MISFIT_V = 1e-3
PAIRS = [(i, j) for i in range(4) for j in range(4) if i != j]
# the tail runs: one into each level j, from a neighbouring level (the tail's shape is set by the receiver's small-
# signal behaviour at the level it settles on: its termination's and CTLE's operating point)
TAIL_FROM = {0: 1, 1: 0, 2: 1, 3: 2}
TAILS = [(TAIL_FROM[j], j) for j in range(4)]
SLOT_SECTION = [(3, 5), (0, 5), (3, 5), (0, 6), (3, 5), (0, 5), (3, 5), (0, 5)]    # (level, held symbols)
# the PRBS section: PRBS_SYMBOLS symbols of the lane's PRBS7 stream (seed 0x7F) after the slot section, whose
# transitions set the edges' common timing (prbs_lags); PRBS_MIN_TRANSITIONS of each direction at least
PRBS_SYMBOLS = 64
PRBS_MIN_TRANSITIONS = 12
LANDING = 24


class EdgePlan:
    """The symbol sequence of the edge run (module docstring): levels, the circuit's transitions (symbol, from,
    to) and the slot section's (symbol, from, to, slot)."""

    def __init__(self, lead=LEAD, hold=HOLD):
        if lead % 4 or hold % 4 or lead < 4 or hold < 4 + FIT_UI:
            raise ValueError("lead and hold must be whole words; hold long enough for the fit")
        self.lead, self.hold = lead, hold
        lv = [0] * lead
        self.edges = []
        for a, b in zip(CIRCUIT[:-1], CIRCUIT[1:]):
            self.edges.append((len(lv), a, b))
            lv += [b] * hold
        lv += [0]                                   # one more of level 0: the section starts in slot 1
        self.section = []
        prev = 0
        for a, n in SLOT_SECTION:
            self.section.append((len(lv), prev, a, len(lv) % 4))
            lv += [a] * n
            prev = a
        self.prbs = (len(lv), len(lv) + PRBS_SYMBOLS)      # stream symbols 0 .. PRBS_SYMBOLS - 1, whole words
        lv += [int(v) for v in prbs.prbs7_symbols(PRBS_SYMBOLS, 0x7F)[2]]
        self.landing = len(lv)
        lv += [3] * LANDING
        lv += [3] * (-len(lv) % 4)                  # whole words (the bench data is a word a T3.5)
        self.levels = lv
        self.nsym = len(lv)
        self.t_stop = self.launch(self.nsym) + 2 * UI
        slots = {(s % 4, b > a) for s, a, b, _ in self.section}
        if len(slots) != 8 or any(s % 4 for s, _, _ in self.edges):
            raise ValueError("the plan must hold the circuit in slot 0 and a rise and a fall in every slot")

    @staticmethod
    def launch(s):
        """Nominal launch instant of symbol s: its TX clock's mid-swing crossing at the bench source."""
        return T0 + (s + LAUNCH_UI) * UI


def edge_deck(header, netlist, codes, term_trim, plan, wave_file, root=ROOT):
    """The pulse transient: bench clocks, tx_clkbuf, bench data, five tx_ser4to1, tx_driver, channel_dq, the
    receiver. The launch instants are read at the bench clocks' nodes (the buffer's inputs), as in the lane."""
    L = _hdr(header, netlist, "edges: edge responses, TX serialisers + driver + channel + rx_term + rx_ctle",
             root, channel=True, writer=WRITER)
    L += ["* the TX from 0 V (LEAD): the serialisers' supply first, the driver's once word 0 is in the latches",
          f"Vdd_ser vdd_ser 0 PWL(0 0 {SER_RAMP:.6e} {{vdd}})",
          f"Vdd_drv vdd_drv 0 PWL(0 0 {DRV_RAMP_START:.6e} 0 {DRV_RAMP_START + SER_RAMP:.6e} {{vdd}})",
          "Vdd_rx vdd_rx 0 {vdd}", "Vchi chi 0 {vdd}",
          "* bench TX clocks: quadrature 3.5 GHz through 100 ohm, 15 ps edges (lane/deck.py)"]
    for p, ck in enumerate(PHASES):
        L += ldeck.clock_source(f"t{ck}", f"t{ck}", T35, T0 + p * UI, R_SRC_CLK)
    nwords = plan.nsym // 4
    # word n is on d0..d3 from WORD_LAUNCH after ck0 edge n; word 0 from t = 0
    t_change = [0.0] + [T0 + n * T35 + WORD_LAUNCH for n in range(1, nwords)]
    L.append("* bench data: the five serialisers' d0..d3, one word (4 symbols) a T3.5, through 100 ohm")
    for b in BRANCHES:
        for k in range(4):
            lv = [BRANCH_ON[b](plan.levels[4 * n + k]) for n in range(nwords)]
            L += ldeck.step_source(f"d{b}_{k}", f"d{b}_{k}", lv, t_change, R_SRC_CLK)
    # the TX clock buffer between the bench clocks and the serialisers, as in the lane's TX slice (there it also
    # drives tx_ser2to1's ck0 and ck180, about a fifth more load on those two phases, which this deck leaves out)
    pulses = " ".join(f"bp{k}" for k in range(4))
    L.append("xtck " + " ".join(f"t{ck}" for ck in PHASES) + " " + " ".join(f"b{ck}" for ck in PHASES)
             + f" {pulses} vdd_ser 0 tx_clkbuf")
    for b in BRANCHES:
        L.append(f"xser4_{b} " + " ".join(f"d{b}_{k}" for k in range(4)) + " "
                 + " ".join(f"b{ck}" for ck in PHASES) + f" {pulses} {b} {b}b vdd_ser 0 tx_ser4to1")
    L += _driver_lines(codes)
    L += _rx_lines(netlist, term_trim)
    vecs = ["v(outp)", "v(outn)", "v(tck270)"]
    return "\n".join(L + _tran_lines(vecs, plan.t_stop, wave_file)) + "\n", vecs


def levels_deck(header, netlist, codes, term_trim, root=ROOT):
    """Operating points of the same driver, channel and receiver with each level held for good: the branch
    inputs static at vdd or 0 (what a serialiser's output is during a run of one level; at DC the driver's gates
    draw no current, so the serialiser's output stage does not enter). Prints 'level_a = volts' (outp - outn)."""
    L = _hdr(header, netlist, "link levels: operating points at levels 0..3", root, channel=True, writer=WRITER)
    L.append(".param " + " ".join(f"on_{b}=0" for b in BRANCHES))
    L += ["Vdd_drv vdd_drv 0 {vdd}", "Vdd_rx vdd_rx 0 {vdd}", "Vchi chi 0 {vdd}"]
    for b in BRANCHES:
        L.append(f"V{b} {b} 0 {{vdd*on_{b}}}")
    for b in ldeck.PULLUPS:
        L.append(f"V{b}b {b}b 0 {{vdd*(1-on_{b})}}")
    L += _driver_lines(codes)
    L += _rx_lines(netlist, term_trim)
    L += [".control", "option numdgt=12"]
    for a in range(4):
        for b in BRANCHES:
            L.append(f"alterparam on_{b} = {BRANCH_ON[b](a)}")
        L += ["reset", "op", "let lvx = v(outp) - v(outn)", "let cmx = (v(outp) + v(outn))/2",
              f'echo "level_{a} = $&lvx"', f'echo "cm_{a} = $&cmx"', "destroy all"]
    L += [".endc", ".options klu", ".end"]
    return "\n".join(L) + "\n"


def tail_deck(header, netlist, codes, term_trim, t_launch, n_ui, wave_file, root=ROOT):
    """The slow tails: into each level j (from TAIL_FROM[j] = i), tx_driver at the codes on channel_dq and the
    receiver, its five branch inputs stepped at t_launch (ideal sources, 15 ps ramps) from level i's values to
    level j's, four copies side by side in one transient (each copy its own driver, channel and receiver, so that
    none loads another); then their operating points with every source at its final value. The driver itself is
    the source, so that the tail's slow part meets the line through the driver's own large-signal impedance at
    level j, as the edges into j do: the tail continues an edge as it is, with no gain fitted (continue_residual).
    Returns (deck, t_stop, vectors); the log holds 'tail_final_ij = volts' (outp - outn)."""
    L = _hdr(header, netlist, "edge tails: tx_driver, channel and receiver, one step of the branch inputs a level",
             root, channel=True, writer=WRITER)
    L += [".param fin=0", "Vdd_rx vdd_rx 0 {vdd}", "Vdd_drv vdd_drv 0 {vdd}", "Vchi chi 0 {vdd}",
          ".subckt edge_rx " + " ".join(DRV_INPUTS) + " outp outn vdd_drv vdd_rx chi"]
    L += [ln for ln in _driver_lines(codes) + _rx_lines(netlist, term_trim) if not ln.startswith("*")]
    L += [".ends edge_rx"]
    vecs = []
    for i, j in TAILS:
        on_i = {b: BRANCH_ON[b](i) for b in BRANCHES}
        on_j = {b: BRANCH_ON[b](j) for b in BRANCHES}
        for x in DRV_INPUTS:
            vi, vj = f"{drv_input_on(x, on_i)}*vdd", f"{drv_input_on(x, on_j)}*vdd"
            L.append(f"V{x}{i}{j} {x}{i}{j} 0 DC {{{vi}+fin*({vj}-{vi})}} PWL(0 {{{vi}}} {t_launch:.6e} {{{vi}}} "
                     f"{t_launch + ldeck.RAMP:.6e} {{{vj}}})")
        L.append(f"Xr{i}{j} " + " ".join(f"{x}{i}{j}" for x in DRV_INPUTS) + f" op{i}{j} on{i}{j} vdd_drv vdd_rx "
                 "chi edge_rx")
        vecs += [f"v(op{i}{j})", f"v(on{i}{j})"]
    t_stop = t_launch + n_ui * UI
    L += [".save " + " ".join(vecs), ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
          f"tran 1p {t_stop:.6e} 0 {TAIL_TMAX * 1e12:g}p", f"wrdata {wave_file} " + " ".join(vecs), "destroy all",
          "alterparam fin = 1", "reset", "op"]
    for i, j in TAILS:
        L += [f"let y{i}{j} = v(op{i}{j}) - v(on{i}{j})", f'echo "tail_final_{i}{j} = $&y{i}{j}"']
    L += [".endc", ".options klu", ".end"]
    return "\n".join(L) + "\n", t_stop, vecs


def crossing_50(t, y, y0, y1):
    """The first instant at which y crosses the middle of y0 and y1 (linear interpolation); None if it never does."""
    mid = 0.5 * (y0 + y1)
    xs = crossings(t, y, mid, "rise" if y1 > y0 else "fall")
    return float(xs[0]) if xs.size else None


def continue_residual(r_window, tail_resid, fit_samples, n_out):
    """The residual r of one edge over its window continued to n_out samples by tail_resid as it is (the step run
    into the same level, its residual in volts of this edge's step, aligned on the same grid, at least n_out long):
    no gain or offset is fitted. Over the window's last fit_samples the two are compared: returns (continued r,
    the ratio that least squares would have fitted there, printed for information and used for nothing, rms misfit
    of the unscaled tail over that span in volts)."""
    r_window = np.asarray(r_window, dtype=float)
    tail_resid = np.asarray(tail_resid, dtype=float)
    k = r_window.size
    if tail_resid.size < n_out or k <= fit_samples or n_out <= k:
        raise common.MeasureError("the tail run is too short for the table, or the window too short for the fit")
    a_, b_ = r_window[k - fit_samples:], tail_resid[k - fit_samples:k]
    if not np.any(b_) or np.ptp(b_) == 0:
        raise common.MeasureError("the tail run's residual is zero or flat over the fit span")
    ratio = float(np.dot(a_, b_) / np.dot(b_, b_))
    misfit = float(np.sqrt(np.mean((a_ - b_) ** 2)))
    return np.concatenate((r_window, tail_resid[k:n_out])), ratio, misfit


def tail_residual(tail_t, tail_y, tail_final, t_tail_launch, n, dt=DT):
    """A tail run's residual on the grid t_tail_launch + k dt (k < n), normalised to its step: -1 before the step,
    0 once settled at tail_final; and the index where it crosses -0.5 (the step's middle)."""
    g = np.interp(t_tail_launch + dt * np.arange(n), tail_t, tail_y, right=np.nan)
    if not np.all(np.isfinite(g)):
        raise common.MeasureError("the tail run is shorter than the table")
    g0 = float(np.interp(t_tail_launch, tail_t, tail_y))
    if tail_final == g0:
        raise common.MeasureError("a tail run has no step")
    g_res = (g - tail_final) / (tail_final - g0)
    return g_res, int(np.argmax(g_res > -0.5))


def extract_edges(t, y, levels_v, plan, tails, t_tail_launch, dt=DT, tail_ui=TAIL_UI):
    """The slot-0 edges of the circuit: (edges [4][4][K], check). t, y: the edge run's time and CTLE output;
    levels_v: the held levels (operating points); tails: {j: (time, outp - outn, final value)}, the step runs into
    each level j (tail_deck), whose steps start at t_tail_launch."""
    lv = np.asarray(levels_v, dtype=float)
    usamp = int(round(UI / dt))
    n_out = tail_ui * usamp
    k_win = plan.hold * usamp
    edges = np.zeros((4, 4, n_out))
    lag = {}
    misfits, ratios, done = {}, {}, []
    for s, a, b in plan.edges:
        tl = plan.launch(s)
        grid = tl + dt * np.arange(k_win)
        if grid[-1] > t[-1]:
            raise common.MeasureError("an edge window runs past the record")
        w = np.interp(grid, t, y) - lv[plan.levels[0]]
        for s2, a2, b2 in done:                             # less the edges before it, continued
            sh = int(round((plan.launch(s) - plan.launch(s2)) / dt))
            seg = edges[a2, b2, sh:sh + k_win]
            w -= np.concatenate((seg, np.full(k_win - seg.size, lv[b2] - lv[a2])))   # settled past the table
        step = lv[b] - lv[a]
        r = w - step
        mid = int(np.argmax((w / step) > 0.5))
        if not 0 < mid < k_win - 1:
            raise common.MeasureError(f"edge {a} -> {b}: no crossing of its middle within its window")
        # the tail run into the same level, aligned so that its step's middle falls where this edge's does
        g_res, g_mid = tail_residual(*tails[b], t_tail_launch, n_out + 4 * usamp, dt)
        shift = g_mid - mid
        tr = g_res[shift:] if shift >= 0 else np.concatenate((np.full(-shift, -1.0), g_res))
        tr = tr * abs(step) * np.sign(step)
        if tr.size < n_out:
            tr = np.concatenate((tr, np.zeros(n_out - tr.size)))
        rr, sc, mf = continue_residual(r, tr, FIT_UI * usamp, n_out)
        edges[a, b] = rr + step
        misfits[(a, b)], ratios[(a, b)] = mf, sc
        lag[(a, b)] = mid * dt
        done.append((s, a, b))
    worst = max(misfits, key=misfits.get)
    check = {"tail_misfit_mv": {f"{a}{b}": 1e3 * v for (a, b), v in misfits.items()},
             "tail_fit_ratio": {f"{a}{b}": v for (a, b), v in ratios.items()},    # information: no gain is used
             "tail_misfit_worst_mv": 1e3 * misfits[worst], "tail_misfit_worst_edge": f"{worst[0]}->{worst[1]}",
             "mid_crossing_ps": {f"{a}{b}": 1e12 * v for (a, b), v in lag.items()},
             "settle_residual_worst_mv": 1e3 * float(np.max(np.abs(edges[:, :, -1] - (lv[None, :] - lv[:, None])))),
             "level0_tran_minus_op_mv": 1e3 * (float(np.interp(plan.launch(plan.edges[0][0]), t, y)) - lv[0])}
    if misfits[worst] > MAX_MISFIT_V:
        raise common.MeasureError(f"edge {worst[0]} -> {worst[1]}: its window's last {FIT_UI} UI miss the linear "
                                  f"tail by {1e3 * misfits[worst]:.2f} mV rms (limit {1e3 * MAX_MISFIT_V:g} mV): "
                                  "the edge can not be continued past its window")
    return edges, check


def slot_shifts(t, y, levels_v, edges, plan, dt=DT):
    """(slot_shift_s [4][2], check): each slot-section transition's mid crossing, measured, less the one that the
    slot-0 edges predict on the whole sequence; slot k's shift is its lag less slot 0's lag of the same direction
    in the section."""
    from model.link import Link
    from model.params import DAC_CODES
    lv = np.asarray(levels_v, dtype=float)
    part = {"ui_s": UI, "dt_s": dt, "levels_v": lv.tolist(), "edges_v": edges, "slot_shift_s": np.zeros((4, 2))}
    dummy = {"vdd": 0.7, "link": part, "dac": {"thr_v": np.zeros((4, 3, DAC_CODES))},
             "slicer": {"offset_v": np.zeros((4, 3)), "aperture_s": 0.0},
             "clock": {"path_delay_s": np.zeros(64), "fwd_clock_phase_s": 0.0, "tx_ck0_s": 0.0,
                       "phase_error_s": np.zeros(4),
                       "jitter_rms_s": 0.0},
             "noise": {"rj_rms_s": 0.0, "rj_paths": 0, "vn_rms_v": 0.0}}
    lk = Link(dummy)
    t0 = plan.launch(0)
    lags = {}
    for s, a, b, slot in plan.section:
        g = plan.launch(s) + dt * np.arange(int(round(5 * UI / dt)))
        ym = np.interp(g, t, y)
        yp = lk.waveform(plan.levels, g - t0)
        cm = crossing_50(g, ym, lv[a], lv[b])
        cp = crossing_50(g, yp, lv[a], lv[b])
        if cm is None or cp is None:
            raise common.MeasureError(f"slot {slot} transition {a} -> {b}: no crossing of its middle within 5 UI")
        lags[(slot, int(b > a))] = cm - cp
    shift = np.zeros((4, 2))
    for k in range(4):
        for d, col in ((1, 0), (0, 1)):                 # rise: column 0, fall: column 1
            shift[k, col] = lags[(k, d)] - lags[(0, d)]
    # the PRBS section: its transitions' mid crossings, measured, less those that the edges with these shifts
    # predict on the whole sequence, set the edges' common timing (each direction apart): the held transitions of
    # the circuit and the slot section cross later than the same transitions within PRBS7 (the serialiser's pattern
    # memory, docs/failures/model-clocked-receiver.md), and the model is to be timed as the data it carries
    part["slot_shift_s"] = shift
    lags_prbs = prbs_lags(t, y, lv, edges, plan, Link(dummy), dt)
    for col, name in ((0, "rise"), (1, "fall")):
        shift[:, col] += lags_prbs[name][0]
    # the model with these shifts against the run: over the section, and at the end of the run of level 3
    part["slot_shift_s"] = shift
    lk = Link(dummy)
    g = np.arange(plan.launch(plan.section[0][0]), plan.launch(plan.nsym) - dt, dt)
    err = np.interp(g, t, y) - lk.waveform(plan.levels, g - t0)
    sec = g < plan.launch(plan.prbs[0])
    prb = (g >= plan.launch(plan.prbs[0])) & (g < plan.launch(plan.landing))
    end = g > plan.launch(plan.nsym) - 2 * UI
    landing = float(np.mean(err[end]))
    check = {"section_prediction_worst_mv": 1e3 * float(np.max(np.abs(err[sec]))),
             "prbs_prediction_rms_mv": 1e3 * float(np.sqrt(np.mean(err[prb] ** 2))),
             "landing_residual_mv": 1e3 * landing,
             "landing_run_ui": plan.nsym - plan.landing,
             "section_lag_ps": {f"slot{k}_{'rise' if d else 'fall'}": 1e12 * v for (k, d), v in lags.items()},
             "slot0_section_lag_rise_ps": 1e12 * lags[(0, 1)], "slot0_section_lag_fall_ps": 1e12 * lags[(0, 0)],
             "prbs_lag_rise_ps": 1e12 * lags_prbs["rise"][0], "prbs_lag_fall_ps": 1e12 * lags_prbs["fall"][0],
             "prbs_lag_rise_sd_ps": 1e12 * lags_prbs["rise"][1], "prbs_lag_fall_sd_ps": 1e12 * lags_prbs["fall"][1],
             "prbs_transitions_rise": lags_prbs["rise"][2], "prbs_transitions_fall": lags_prbs["fall"][2],
             "slot_shift_spread_ps": 1e12 * float(np.ptp(shift))}
    if abs(landing) > MAX_MISFIT_V:
        raise common.MeasureError(f"after a run of {plan.nsym - plan.landing} symbols of level 3 the run sits "
                                  f"{1e3 * landing:+.2f} mV from what its edges predict (limit "
                                  f"{1e3 * MAX_MISFIT_V:g} mV): the transient does not land on the held levels")
    return shift, check


def prbs_lags(t, y, levels_v, edges, plan, lk, dt=DT):
    """{"rise": (mean lag s, sd s, count), "fall": ...}: each transition of the plan's PRBS section (symbol k, from
    level a to b), the run's crossing of the middle of levels a and b less the crossing that the model lk (the
    edges with their slot shifts) predicts, each looked for within half a UI of where the edge a -> b of k's slot
    crosses its own middle (k's launch plus that edge's mid crossing and its slot's shift). A transition whose
    crossing is not single in either waveform is left out; fewer than PRBS_MIN_TRANSITIONS of a direction is an
    error."""
    lv = np.asarray(levels_v, dtype=float)
    t0 = plan.launch(0)
    k0, k1 = plan.prbs
    out = {"rise": [], "fall": []}
    for k in range(k0 + 1, k1):
        a, b = plan.levels[k - 1], plan.levels[k]
        if a == b:
            continue
        step = lv[b] - lv[a]
        mid_k = int(np.argmax(np.asarray(edges[a][b]) / step > 0.5))
        rise = b > a
        t_exp = plan.launch(k) + mid_k * dt + lk.shift[k % 4, 0 if rise else 1]
        g = t_exp + dt * np.arange(-int(round(UI / 2 / dt)), int(round(UI / 2 / dt)) + 1)
        mid = 0.5 * (lv[a] + lv[b])
        d = "rise" if rise else "fall"
        cm = crossings(g, np.interp(g, t, y), mid, d)
        cp = crossings(g, lk.waveform(plan.levels, g - t0), mid, d)
        if cm.size == 1 and cp.size == 1:
            out[d].append(float(cm[0] - cp[0]))
    res = {}
    for d, v in out.items():
        if len(v) < PRBS_MIN_TRANSITIONS:
            raise common.MeasureError(f"the PRBS section has {len(v)} {d} transitions whose crossings can be told, "
                                      f"fewer than {PRBS_MIN_TRANSITIONS}")
        res[d] = (float(np.mean(v)), float(np.std(v)), len(v))
    return res


def _driver_codes(driver_codes):
    codes = {b: int(driver_codes[b]) for b in ldeck.BRANCHES}
    for b, v in codes.items():
        if not 0 <= v < 32:
            raise common.SimError(f"driver code {b} = {v} is not 5-bit")
    return codes


def held_levels(header, netlist, d, driver_codes, term_trim=None):
    """The held levels at the CTLE output (levels_deck's operating points, in folder d): (levels, CPU seconds).
    Raises LinkNotPam4 when they do not rise: a link that can carry no PAM4 at these codes."""
    os.makedirs(d, exist_ok=True)
    common.write_spiceinit(d)
    codes = _driver_codes(driver_codes)
    cpu = _run(d, "link_levels", levels_deck(header, netlist, codes, term_trim))
    f = common.read_figures(os.path.join(d, "link_levels.log"), [f"level_{a}" for a in range(4)])
    return _rising([f[f"level_{a}"] for a in range(4)]), cpu


def _rising(lv):
    if len(lv) != 4 or not all(b > a for a, b in zip(lv, lv[1:])):
        raise common.LinkNotPam4(f"the held levels at the CTLE output do not rise: {lv}")
    return lv


def measure_edges(header, netlist, d, vdd, driver_codes, term_trim=None, plan=None, levels=None):
    """Part 'link' (transistors): the held levels (operating points; levels, when given, are held_levels' of the
    same codes and trim, taken before), the slot-0 edges and the slot shifts."""
    plan = plan or EdgePlan()
    codes = _driver_codes(driver_codes)
    if levels is None:
        lv, cpu = held_levels(header, netlist, d, codes, term_trim)
    else:
        os.makedirs(d, exist_ok=True)
        common.write_spiceinit(d)
        lv, cpu = _rising([float(v) for v in levels]), 0.0
    wave = os.path.join(d, "edges_wave.txt")
    text, vecs = edge_deck(header, netlist, codes, term_trim, plan, wave)
    cpu += _run(d, "edges", lane_integration(text))
    w = read_wrdata(wave, expect=vecs, t_end=plan.t_stop)
    twave = os.path.join(d, "edges_tail_wave.txt")
    ttext, t_stop, tvecs = tail_deck(header, netlist, codes, term_trim, TAIL_LAUNCH, TAIL_UI + 8, twave)
    cpu += _run(d, "edges_tail", ttext)
    tw = read_wrdata(twave, expect=tvecs, t_end=t_stop)
    fins = common.read_figures(os.path.join(d, "edges_tail.log"), [f"tail_final_{i}{j}" for i, j in TAILS])
    tails = {j: (tw["time"], tw[f"v(op{i}{j})"] - tw[f"v(on{i}{j})"], fins[f"tail_final_{i}{j}"]) for i, j in TAILS}
    t, y = w["time"], w["v(outp)"] - w["v(outn)"]
    edges, check = extract_edges(t, y, lv, plan, tails, TAIL_LAUNCH)
    shift, sc = slot_shifts(t, y, lv, edges, plan)
    check.update(sc)
    # the launching clock at the serialisers' pin against the nominal source crossing (information)
    xs = crossings(t, w["v(tck270)"], vdd / 2, "rise")
    nominal = plan.launch(plan.edges[0][0])
    near = xs[np.abs(xs - nominal) < UI / 2]
    check["launch_clock_lag_ps"] = 1e12 * float(near[0] - nominal) if near.size == 1 else float("nan")
    check["cpu_s"] = cpu
    return {"ui_s": UI, "dt_s": DT, "levels_v": lv, "edges_v": edges.tolist(), "slot_shift_s": shift.tolist(),
            "driver_codes": codes, "term_trim": term_trim, "check": check}
