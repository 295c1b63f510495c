"""Block measurement of one corner for the model's part clock: the forwarded-clock path's delay at each of the delay
line's 64 codes (path_delay_s), the divider's phase errors and the delay line's jitter (jitter_rms_s).

The whole path at code 0 (source to ck0, the divider's start after its reset: clock_front_deck), then clk_delay
at each code on the recorded clk_rx output, with its divider as the load (line_delays, clock_line_deck), a run a
code from rest in two parts (a run-in at a 4 ps largest step, then the timed edge at the kit's 1 ps from every
node at the run-in's end), in two chains of codes (0..31 and 32..63) that run side by side, each code after the
other within its chain; jitter from .noise (threshold_deck, noise_deck, delay_line_jitter, jitter_from_noise).
The decks are written, run and read as blocks/decks.py says; the arithmetic (edges, the divider's delay, parity
and phases, the run-in's handover and the timed edge, the split into chains and their merge, the jitter sum) has
pytest cases in tests/test_blocks_clock.py.
"""
import concurrent.futures
import math
import os
import re
import resource
import sys
import threading

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from blocks import common                       # noqa: E402
from blocks.decks import (UI, T7, T35, T0, T_RST, RAMP, R_SRC_CLK, R_SRC_FWD, PHASES,   # noqa: E402
                          MeasureError, read_figures, read_spectrum, _hdr, _run, _tran_lines)
from lane import deck as ldeck                  # noqa: E402
from measure.waveform import crossings          # noqa: E402
from measure.wrdata import read_wrdata          # noqa: E402


N_CODES = 64
REPLAY_FROM = 2.1e-9        # settled edges (ck, ckb, the phases) are taken after this: clk_rx's coupling
                            # settles with about 0.35 ns (skew of ckb at ss)
SETTLED_TO = 2.6e-9         # the settled ck edge (source -> ck, ck -> dck) and ck0 edge (the phase errors) are
                            # the last ones that leave room after them before this (the front run's old end)

WRITER = "blocks/clock.py"      # named in the first line of each deck that it writes
# the front run's end: the divider is timed on the two ck0 edges within two 3.5 GHz periods after REPLAY_FROM,
# whatever the path's delay (a stop at 2.6 ns held only one at tt_0p70V_25C with wload = 2: 2326.4 ps, the next
# at 2612.1 ps), and 0.1 ns more for the last one's crossing
# The lines run times each code's line on the REPLAY_EDGE-th rising edge of the replayed clock, after the line has
# run REPLAY_EDGE - 1 periods: a loaded node that does not settle within a half period starts an edge of the
# running clock short of the rail, so the line's first edge from rest is slower than a running one (at code 53 at
# ss_0p665V_100C with wload = 2, 209.2 ps from rest against 199.8 ps running, which put the model's clock 10.6 ps
# late against the lane's; docs/failures/model-clock-line-from-rest.md). The replay: 20 ps of lead, the periods,
# then the line's delay (at most about 240 ps at ss with wload = 2).
REPLAY_EDGE = 4
REPLAY_LEN = 20e-12 + (REPLAY_EDGE - 1) * T7 + 0.30e-9
NOISE_OP_METHODS = ("source", "gmin", "optran")   # noise_deck's operating-point searches, in the order tried
# line_delays: each code's run stops TRIM_AFTER after the timed out edge of the code before it (steps between
# neighbouring codes are 0.7 to 2.2 ps at tt, ss and ff, benches/delay.sp, limit 4 ps), and is run again to the
# replay's end if its own edge lies less than TRIM_TAIL before that stop (edge_slopes reads two points after a
# crossing)
TRIM_AFTER = 25e-12
TRIM_TAIL = 5e-12
# line_delays: each code's run from rest in two parts: a run-in at a largest step of RUNIN_STEP to the handover
# (handover_time: the last whole ps at least HANDOVER, three quarters of a period, before the timed ck edge), then
# the timed part at the kit's 1 ps trapezoid from there, every node set by .ic to the run-in's end; the probe codes
# (0, 63) one run at 1 ps as before, for their nodes' slopes. The run-in keeps the line's settling from rest, which
# the 4th edge still carries (code 63, edges 4 and 14 from rest: 172.76 / 172.00 ps at tt_0p70V_25C, 222.35 /
# 221.21 ps at ss_0p665V_100C), so no start from another code's state holds the delays (a neighbour's state half a
# period before the edge put them 0.01 to 0.77 ps off at ss); a coarser step in the run-in moves its end state
# little, and the timed part takes up the rest. A run from rest steps at 0.28 ps + whole ps after its first
# points, and so does a timed part from a whole ps: its points fall on the same times. From another instant, even
# after a run-in at 1 ps, the delays moved by up to 0.05 ps with the instant's fraction of a ps (ff_0p735V_0C code
# 1: 0.050 / 0.037 / 0.006 / 0.018 ps at 71.00 / 71.25 / 71.50 / 71.75 ps before the edge; 0.0000 on the whole
# ps). At ss codes 31 / 63 on the whole ps: 3 ps and 71 ps 0.030 / 0.024 ps off, 4 ps and 107 ps 0.013 / 0.003
# with fewer iterations, 5 ps and 107 ps 0.031 / 0.008. measure_clock alone, all 64 codes against one run at 1 ps
# (the work tree of 0acd8df): path delays at most 0.0104 / 0.0127 / 0.0149 ps apart at tt / ss / ff, jitter_rms_s,
# the probe slopes, phase errors and parity the same; the lines' Newton iterations 68 to 70 % of before
# (docs/failures/clock-lines-warm-start-cpu.md).
RUNIN_STEP = 4e-12
HANDOVER = 107e-12
HELD_NODES = ("vdd", "hi", "ck", "ckb") + tuple(f"c{b}" for b in range(6))     # driven by the deck's sources
# line_delays runs the codes in LINE_CHAINS chains of neighbouring codes side by side (chain_codes: 0..31 and
# 32..63), two ngspice processes at once, each chain in code order as above; the second chain's first code has no
# code before it and its timed part runs to the replay's end (in one run from rest: 758 time points against 605). Why:
# the lines runs, one after the other, were the block stage's pole (a `blocks` run of 89d1d83 at tt_0p70V_25C:
# part clock 379.0 s wall and 377.3 CPU s, the link, dac and slicer parts beside it 263.9, 38.1 and 29.0 s).
# measure_clock at tt_0p70V_25C (transistors) with one chain and with two, twice each, this change's run: every
# path delay, jitter_rms_s, the probe codes' slopes and the codes run again (none) the same to the last digit;
# 380.9 and 394.2 s of wall with one chain, 258.5 and 271.0 s with two (the lines 339 and 347 s, 202 and 234 s),
# at 378.7 and 392.4 CPU s against 441.3 and 473.3: on a machine shared with other work (load 5 to 7 of 8 cores)
# two processes at once each ran slower (the front run, one process in either, took 32 to 52 s). A third chain
# would add CPU and hardly shorten the stage, whose pole is then the link part.
LINE_CHAINS = 2
FRONT_STOP = max(REPLAY_FROM + 2 * T35 + 0.1e-9, REPLAY_FROM + 1.01 * T7 + REPLAY_LEN)


def clock_front_deck(header, netlist, wave_file, fwd, root=ROOT):
    """The forwarded-clock path as in the lane at code 0: the 7 GHz complementary pair from the bench through
    50 ohm, channel_ck, the 50 ohm terminations, clk_rx with the seven other DQs' delay-line inputs, this DQ's
    clk_delay, clk_div2quad (reset as in the lane, rst falling at T_RST) with the slicers' and demultiplexer's
    clock inputs on each phase."""
    L = _hdr(header, netlist, "clock front: forwarded-clock path at code 0", root, channel=True, writer=WRITER)
    L += ["Vdd vdd 0 {vdd}", "Vddl vddl 0 {vdd}",
          "* the forwarded 7 GHz clock: a complementary pair driven through 50 ohm (lane/deck.py)"]
    L += ldeck.clock_source("fp", "fp_near", T7, T0 + fwd, R_SRC_FWD)
    L += ldeck.clock_source("fn", "fn_near", T7, T0 + fwd + T7 / 2, R_SRC_FWD)
    L += ldeck.pwl([(0.0, "{vdd}"), (T_RST, "{vdd}"), (T_RST + RAMP, "0")], "rst", "rst", R_SRC_CLK)
    L += ["* the path of lane/clk_path.sp: terminations, clk_rx, this DQ's clk_delay (code 0), clk_div2quad",
          "xchk fp_near fn_near fp_far fn_far channel_ck",
          "Rtp fp_far 0 {50*rscale}", "Rtn fn_far 0 {50*rscale}",
          "xckrx fp_far fn_far ck ckb vdd 0 clk_rx",
          "xdly ck ckb 0 0 0 0 0 0 dck dckb vdd 0 clk_delay",
          "xdiv dck dckb ck0 ck90 ck180 ck270 rst vdd 0 clk_div2quad",
          "* the seven other DQs' delay-line inputs on ck and ckb, as lane/clk_path.sp's clk_path_dly_input (an",
          "* input inverter nfin 4/4 into a chain inverter nfin 8/8, with its wire loads), the seven identical",
          "* copies driven by the same nets written as one of seven times the fins and the wire",
          "Xo_ia ck o0a vddl 0 clk_delay_inv n=28", "Xo_ja o0a o1a vddl 0 clk_delay_inv n=56",
          "Xo_ib ckb o0b vddl 0 clk_delay_inv n=28", "Xo_jb o0b o1b vddl 0 clk_delay_inv n=56",
          "Co0a o0a 0 {1.05f*wload}", "Co1a o1a 0 {1.05f*wload}",
          "Co0b o0b 0 {1.05f*wload}", "Co1b o1b 0 {1.05f*wload}",
          "* each phase: what the receiver hangs on it in the lane: three slicer clock inputs (rx_slicer's clock",
          "* inverter, pmos_slvt 6 / nmos_slvt 4, and its clock net's 1 fF of wire) and the demultiplexer's clock",
          "* input (rx_demux1to2's first clock buffer, lvt 3 / 3, and its 1 fF). A lighter stand-in (one inverter",
          "* nfin 14/14, no wire) made ck0 cross about 10 ps early against the lane at tt_0p70V_25C."]
    for ck in PHASES:
        for k in range(3):
            L += [f"N{ck}sp{k} ls{ck}{k} {ck} vddl vddl pmos_slvt l=20n nfin=6",
                  f"N{ck}sn{k} ls{ck}{k} {ck} 0 0 nmos_slvt l=20n nfin=4"]
        L += [f"N{ck}dp ld{ck} {ck} vddl vddl pmos_lvt l=20n nfin=3", f"N{ck}dn ld{ck} {ck} 0 0 nmos_lvt l=20n nfin=3",
              f"Cw{ck} {ck} 0 {{4f*wload}}"]
    vecs = (["v(fp_s)", "v(fp_far)", "v(fn_far)", "v(ck)", "v(ckb)", "v(dck)", "v(rst)"]
            + [f"v({ck})" for ck in PHASES])
    return "\n".join(L + _tran_lines(vecs, FRONT_STOP, wave_file)) + "\n", vecs


def replay_segment(t, ck, ckb, vdd, t_from=REPLAY_FROM, length=REPLAY_LEN, dt=1e-12, lead=20e-12):
    """ck and ckb of the front run from lead before ck's first rising crossing after t_from, for length, on a dt
    grid, time counted from the segment's start: (times, ck, ckb)."""
    r = crossings(t, ck, vdd / 2, "rise")
    R = first_after(r, t_from, "rising ck edge to replay", T7 * 1.01)
    t_a = R - lead
    g = np.arange(0.0, length + dt / 2, dt)
    if t_a + g[-1] > t[-1]:
        raise MeasureError("the replayed clock runs past the front run")
    return g, np.interp(t_a + g, t, ck), np.interp(t_a + g, t, ckb)


def clock_line_deck(header, netlist, g, ck, ckb, wave_file, vdd, code, probe=False, t_stop=None, t_from=0.0,
                    ic=None, max_step=1e-12, state_file=None, root=ROOT):
    """clk_delay at one code (static code pins), into clk_div2quad (reset held: its clock inputs load the line as in
    the lane), driven by the clk_rx output ck, ckb recorded in the front run (where this very line at code 0 and
    seven more line inputs loaded it), replayed from 20 ps before a rising edge of ck (times g from the
    segment's start): the line starts at rest and runs REPLAY_EDGE - 1 periods before the edge that is timed
    (line_delays_replay). The transient runs to t_stop (replay time; the replay's end when None) at a largest step
    of max_step. Two parts of one code's run (line_delays): its run-in from rest (max_step RUNIN_STEP, to the
    handover before the timed edge, handover_time; state_file given: every node's voltage written there as well,
    wrdata all), and its
    timed part from t_from of the replay (the replay's times shifted by t_from), every node but the sources' set
    by .ic to ic (the run-in's end, read_line_state). Writes v(ck), v(o) and, if probe, the chain's nodes
    v(xl.n0a) .. v(xl.n16a) into wave_file; returns (deck, vectors)."""
    t_end = g[-1] if t_stop is None else min(float(t_stop), g[-1])
    if t_end <= t_from:
        raise MeasureError(f"code {code}: a line run from {t_from * 1e12:.1f} ps to {t_end * 1e12:.1f} ps")
    what = (f"; from {t_from:.6e} s of the replay, every node at its run-in's end" if ic is not None
            else "; run-in from rest" if state_file else "")
    L = _hdr(header, netlist, f"clock lines: clk_delay at code {code} on the recorded clk_rx output{what}", root,
             writer=WRITER)
    L += ["Vdd vdd 0 {vdd}", "Vhi hi 0 {vdd}"]
    # a B source's pwl() of time (a PWL source would stop the time step at each of its points); from t_from on,
    # with the point before it, its times counted from t_from
    sel = g >= g[max(int(np.searchsorted(g, t_from, side="right")) - 1, 0)]
    for name, v in (("ck", ck), ("ckb", ckb)):
        pts = ", ".join(f"{a:.4e}, {b:.6f}" for a, b in zip(g[sel] - t_from, v[sel]))
        L.append(f"B{name} {name} 0 V=pwl(time, {pts})")
    L += [f"Vc{b} c{b} 0 {{vdd*{(code >> b) & 1}}}" for b in range(6)]
    L += ["xl ck ckb c0 c1 c2 c3 c4 c5 o ob vdd 0 clk_delay",
          "xd o ob q0 q90 q180 q270 hi vdd 0 clk_div2quad",
          "* the operating point by source stepping: the direct attempt meets a singular matrix at the switched",
          "* loads' MOS capacitors; source stepping took about 170 Newton iterations at tt_0p70V_25C code 0, where",
          "* ngspice's default dynamic gmin stepping took 412 (the delays the same within 0.1 fs at tt and ss)",
          ".options gminsteps=0"]
    if ic is not None:
        if not ic:
            raise MeasureError(f"code {code}: no node voltages to start the timed part from")
        items = [f"v({n})={v:.12e}" for n, v in sorted(ic.items())]
        L += [".ic " + " ".join(items[i:i + 6]) for i in range(0, len(items), 6)]
    vecs = ["v(ck)", "v(o)"] + ([f"v(xl.n{k}a)" for k in range(17)] if probe else [])
    L += ([] if state_file else [".save " + " ".join(vecs)])
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
          f"tran 1p {t_end - t_from:.6e} 0 {max_step * 1e12:g}p", f"wrdata {wave_file} " + " ".join(vecs)]
    L += [f"wrdata {state_file} all"] if state_file else []
    L += ["rusage totiter", ".endc", ".end"]
    return "\n".join(L) + "\n", vecs


def read_line_state(path, t_end):
    """{node: volts} at the last time point of a run-in's wrdata of every vector (clock_line_deck, state_file):
    the node voltages, without the nodes that the deck's sources drive (HELD_NODES), branch currents and devices'
    internal nodes (names holding '#'). A missing or garbled file, a run that did not reach t_end, or a value that
    is not finite fails."""
    w = read_wrdata(path, t_end=t_end)
    out = {}
    for k, v in w.items():
        if k == "time" or "#" in k or k in HELD_NODES:
            continue
        if not math.isfinite(float(v[-1])):
            raise MeasureError(f"{path}: node {k} is not finite at the run-in's end")
        out[k] = float(v[-1])
    if not out:
        raise MeasureError(f"{path}: no node voltage")
    return out


def handover_time(R):
    """Where a code's run-in ends and its timed part starts: the last whole ps at least HANDOVER before the timed ck
    edge R (replay time), so that the timed part's points fall on those of a run from rest (0.28 ps + whole ps)."""
    return math.floor((float(R) - HANDOVER) * 1e12 + 1e-6) * 1e-12


def chain_codes(codes, chains):
    """codes split into chains runs of neighbouring codes, in their order, as even as can be (the longer ones
    first), none empty: range(64) into 2 gives 0..31 and 32..63. Their concatenation is codes."""
    codes = list(codes)
    if int(chains) < 1:
        raise ValueError(f"chain_codes: {chains} chains")
    n = min(int(chains), len(codes))
    if n == 0:
        return []
    q, r = divmod(len(codes), n)
    out, i = [], 0
    for k in range(n):
        j = i + q + (1 if k < r else 0)
        out.append(codes[i:j])
        i = j
    return out


def _line_chain(header, netlist, d, g, ck, ckb, vdd, R, d_start, probe_codes, codes, stop):
    """The runs of one chain of line_delays, in the order of codes: each code's run-in from rest to handover_time(R)
    (largest step RUNIN_STEP), then its timed part from there, every node at the run-in's end (a probe code: one
    run from rest at 1 ps, whose chain's nodes give its edge slopes), which stops TRIM_AFTER after R + the delay
    of the code before it (d_start for the first; d_start None: the first is run to the replay's end). Returns
    (delays, {code: slopes}, CPU seconds, codes run again), or None when stop (a threading.Event) is set before a
    code (another chain has failed)."""
    d_prev = None if d_start is None else float(d_start)
    t_h = handover_time(R)
    out, slopes, again, cpu = [], {}, [], 0.0
    for c in codes:
        if stop.is_set():
            return None
        name = f"clock_line_{c}"
        wave = os.path.join(d, name + ".txt")
        whole = c in probe_codes
        if not whole:
            # the run-in: from rest to t_h; its out's first edge (from rest) picks the timed edge, its end starts
            # the timed part (its every-node file, about 0.8 MB, is read and removed: the timed deck's .ic holds it)
            wave_r, state_r = (os.path.join(d, name + "_runin" + x + ".txt") for x in ("", "_state"))
            text, vecs = clock_line_deck(header, netlist, g, ck, ckb, wave_r, vdd, c, t_stop=t_h,
                                         max_step=RUNIN_STEP, state_file=state_r)
            cpu += _run(d, name + "_runin", text)
            w = read_wrdata(wave_r, expect=vecs, t_end=t_h)
            d_rest = edge_guess(w["time"], w["v(ck)"], w["v(o)"], vdd, d_prev)
            state = read_line_state(state_r, t_h)
            os.remove(state_r)
        for t_stop in ((None,) if d_prev is None else (R + d_prev + TRIM_AFTER, None)):
            if whole:
                # a probe code: one run from rest at 1 ps, as the slopes of its chain's nodes were always read
                # (a difference quotient over two points each side of a crossing, which moves with the points'
                # places: from a timed part's points the slopes at tt_0p70V_25C came up to 12 % off)
                text, vecs = clock_line_deck(header, netlist, g, ck, ckb, wave, vdd, c, True, t_stop)
            else:
                text, vecs = clock_line_deck(header, netlist, g, ck, ckb, wave, vdd, c, False, t_stop,
                                             t_from=t_h, ic=state)
            cpu += _run(d, name, text)
            w = read_wrdata(wave, expect=vecs)
            try:
                if whole:
                    Rw, dls = line_delays_replay(w["time"], w["v(ck)"], [w["v(o)"]], vdd, guess=d_prev)
                    dl, t0 = float(dls[0]), 0.0
                else:
                    (Rw, dl), t0 = timed_line_delay(w["time"], w["v(ck)"], w["v(o)"], vdd, R - t_h, d_rest), t_h
                if t_stop is not None and w["time"][-1] < Rw + dl + TRIM_TAIL:
                    raise MeasureError(f"code {c}: the timed out edge at {(t0 + Rw + dl) * 1e12:.1f} ps lies "
                                       f"less than {TRIM_TAIL * 1e12:.0f} ps before the run's end")
                if whole:
                    nodes = [w[f"v(xl.n{k}a)"] for k in range(17)] + [w["v(o)"]]
                    slopes[c] = edge_slopes(w["time"], nodes, vdd, Rw, first_rising=False)[1]
                break
            except MeasureError:
                if t_stop is None:
                    raise
                again.append(c)
        out.append(float(dl))
        d_prev = out[-1]
    return out, slopes, cpu, again


def line_delays(header, netlist, d, g, ck, ckb, vdd, d_start, probe_codes=(0, 63), codes=range(N_CODES),
                chains=LINE_CHAINS):
    """ck -> out of clk_delay at each code on the REPLAY_EDGE-th rising ck edge R from rest, one run a code
    (clock_line_deck) in two parts: a run-in from rest to handover_time(R) at a largest step of RUNIN_STEP (its out's
    first edge from rest picks the timed edge: first_edge_delay), then the timed part at the kit's 1 ps from there,
    every node set to the run-in's end (read_line_state, .ic), timed on R (timed_line_delay); in chains of
    neighbouring codes (chain_codes) that run side by side, each code after the other within its chain; and the
    chain's edge slopes (edge_slopes: n0a .. n16a, out) at probe_codes, each of which is one run from rest at
    1 ps (the method of before, so that its delay and slopes are those of before to the digit).

    Each timed part stops TRIM_AFTER after where the code before it in its chain put its timed out edge (d_start,
    the front run's code 0, for the first chain's first code; the other chains' first codes have none, and run to
    the replay's end): a transient's time points up to its stop do not depend on where it stops (1 ps maximum
    step, the same start and replay), so the delay is the one a run to the replay's end gives, and the same in
    any split into chains. A timed part whose timed edge does not lie at least TRIM_TAIL before its stop, or whose
    edges can not be read, is run again to the replay's end (a code step of more than TRIM_AFTER - TRIM_TAIL), its
    run-in not; those codes are returned. The
    chains run in threads, each waiting on its ngspice processes (common.run_ngspice counts each process's own
    CPU); when one fails, the others stop before their next code, and the error of the first failed chain in
    code order is raised. Where a code's run-in (or a probe code's run) holds no first edge of the line's out from
    rest (a runt), or one more than half a period from the code before's delay, that delay picks its timed edge
    (edge_guess). Returns (delays in the
    order of codes, {code: slopes}, CPU seconds of all the runs, codes run again in the order of codes)."""
    rises = crossings(g, ck, vdd / 2, "rise")
    if rises.size < REPLAY_EDGE:
        raise MeasureError(f"the replayed clock has {rises.size} rising edges, fewer than {REPLAY_EDGE}")
    R = float(rises[REPLAY_EDGE - 1])
    parts = chain_codes(codes, chains)
    stop = threading.Event()

    def one(k):
        try:
            return _line_chain(header, netlist, d, g, ck, ckb, vdd, R, d_start if k == 0 else None, probe_codes,
                               parts[k], stop)
        except BaseException:
            stop.set()
            raise
    if len(parts) == 1:
        results = [one(0)]
    else:
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(parts)) as ex:
            futures = [ex.submit(one, k) for k in range(len(parts))]
            concurrent.futures.wait(futures)
        for f in futures:
            if f.exception() is not None:
                raise f.exception()
        results = [f.result() for f in futures]
    out, slopes, again, cpu = [], {}, [], 0.0
    for r in results:
        if r is None:
            raise MeasureError("a chain of the lines runs stopped with no chain failed")
        out += r[0]
        slopes.update(r[1])
        cpu += r[2]
        again += r[3]
    return np.array(out), slopes, cpu, again


def last_in(xs, lo, hi, what):
    sel = xs[(xs >= lo) & (xs <= hi)]
    if sel.size == 0:
        raise MeasureError(f"no {what} between {lo * 1e12:.1f} and {hi * 1e12:.1f} ps")
    return float(sel[-1])


def first_after(xs, t, what, within):
    sel = xs[(xs > t) & (xs <= t + within)]
    if sel.size == 0:
        raise MeasureError(f"no {what} within {within * 1e12:.0f} ps after {t * 1e12:.1f} ps")
    return float(sel[0])


def source_edges(c_edges, far_rise, src_rise, max_rx=T7):
    """For each rising ck edge: the far-end rising crossing of the pair before it (clk_rx's delay is below
    max_rx, one 7 GHz period, which holds one far-end rising crossing: the first ck edge from rest came 74.2 ps
    after its far-end edge at ss_0p665V_100C with wload = 2, past the half period that bounded the search before;
    where a crossing lies within the half period it is the same one) and the source's rising crossing that caused
    it, counted from the start: the k-th rising far-end crossing comes from the k-th rising source crossing (the
    channel is linear and starts at rest, so it makes no crossing of its own). Returns (source crossings, source
    index k of each)."""
    if far_rise.size == 0 or src_rise.size == 0:
        raise MeasureError("no rising crossing of the forwarded clock at the source or at the far end")
    S, K = [], []
    for C in c_edges:
        F = last_in(far_rise, C - max_rx, C, "far-end rising crossing before a ck edge")
        k = int(np.nonzero(far_rise == F)[0][0])
        if k >= src_rise.size:
            raise MeasureError("more far-end crossings than source crossings")
        S.append(float(src_rise[k]))
        K.append(k)
    return np.array(S), np.array(K)


def divider_delay(dck_rise, ck0_rise, t_from, t_to=None, max_div=T7):
    """(median, spread) of rising dck -> rising ck0 over the ck0 edges in (t_from, t_to] (t_to None: all after
    t_from). ck0 rises on a rising dck edge: the last one before it within max_div, one 7 GHz period, which holds
    one rising dck edge (the master latch switches 17 to 27 ps after it, the output inverter adds the rest: 74.8 ps
    in all at ss_0p665V_100C with wload = 2, more than the half period that bounded the search before)."""
    ds = []
    sel = ck0_rise > t_from if t_to is None else (ck0_rise > t_from) & (ck0_rise <= t_to)
    for E in ck0_rise[sel]:
        D = last_in(dck_rise, E - max_div, E, "rising dck edge before a ck0 edge")
        ds.append(E - D)
    if len(ds) < 2:
        raise MeasureError("fewer than two ck0 edges to time the divider")
    ds = np.array(ds)
    return float(np.median(ds)), float(np.ptp(ds))


def phase_errors(ck0_rise, other_rise, t_ref):
    """ck0, ck90, ck180, ck270 crossings less 0, 1, 2, 3 UI after the last ck0 rise before t_ref; other_rise =
    the rising crossings of ck90, ck180, ck270 in that order."""
    E = last_in(ck0_rise, -1.0, t_ref, "ck0 rising edge")
    out = [0.0]
    for p, xs in enumerate(other_rise, start=1):
        tp = first_after(xs, E, f"rising edge of phase {90 * p}", T35)
        out.append(tp - E - p * UI)
    return out


def edge_slopes(t, v_nodes, vdd, t_start, first_rising):
    """|dv/dt| at the vdd/2 crossing of each node's edge along the chain, following one edge: node 0's first
    crossing after t_start in its direction (rising if first_rising), each next node's first crossing after the
    node before it, the direction alternating. Returns (crossing times, slopes)."""
    times, slopes = [], []
    t_prev = t_start
    rising = first_rising
    for v in v_nodes:
        xs = crossings(t, v, vdd / 2, "rise" if rising else "fall")
        tc = first_after(xs, t_prev, "chain crossing", T7 / 2)
        i = int(np.searchsorted(t, tc))
        lo, hi = max(i - 2, 0), min(i + 2, t.size - 1)
        slopes.append(abs((v[hi] - v[lo]) / (t[hi] - t[lo])))
        times.append(tc)
        t_prev = tc
        rising = not rising
    return np.array(times), np.array(slopes)


def node_pole(freq, psd, lo_frac=0.1):
    """(S0, f_p) of a node's noise: f_p where the PSD has fallen to half its low-frequency plateau S0 (taken at
    f_p / 10, iterated from the lowest point); None when it never falls to half within the analysed range."""
    s0 = psd[0]
    fp = None
    for _ in range(4):
        half = np.nonzero(psd <= s0 / 2)[0]
        if half.size == 0:
            return s0, None
        i = half[0]
        if i == 0:
            return s0, None
        # log-log interpolation between the two points around the half level
        f1, f2, p1, p2 = freq[i - 1], freq[i], psd[i - 1], psd[i]
        fp = float(np.exp(np.log(f1) + (np.log(s0 / 2) - np.log(p1)) * (np.log(f2) - np.log(f1))
                          / (np.log(p2) - np.log(p1))))
        s0 = float(np.interp(np.log(lo_frac * fp), np.log(freq), psd)) if lo_frac * fp > freq[0] else psd[0]
    return s0, fp


def jitter_from_noise(freq, psd_list, slopes, vdd):
    """sqrt(sum_k (v_k / SR_k)^2) over the chain's nodes, SR_k the edge's slope at its mid-swing crossing.

    v_k^2 is the noise that builds up on the node while its edge passes, a window of tau_k = vdd / SR_k: the
    node's noise current (in^2 = S0 (2 pi f_p)^2 C^2, from its plateau S0 and pole f_p) charging its capacitance
    for tau_k, v_k^2 = S0 (2 pi f_p)^2 tau_k / 2; but no more than the PSD integrated from freq[0] to the window's
    noise bandwidth 1 / (2 tau_k) (a node faster than the edge reaches its full noise within the window). The
    plateau itself (an inverter held at its threshold, its intrinsic gain over its own pole of about r_o C, which
    is longer than the edge) would overstate a moving edge's noise many times."""
    tot = 0.0
    per = []
    for psd, sr in zip(psd_list, slopes):
        tau = vdd / sr
        b = 1.0 / (2 * tau)
        if b > freq[-1] or b < freq[0]:
            raise MeasureError(f"noise bandwidth {b:.3g} Hz outside the analysed {freq[0]:.3g}..{freq[-1]:.3g} Hz")
        g = np.concatenate((freq[freq < b], [b]))
        s = np.interp(g, freq, psd)
        vn2 = float(np.sum(0.5 * (s[1:] + s[:-1]) * np.diff(g)))
        s0, fp = node_pole(freq, psd)
        if fp is not None:
            vn2 = min(vn2, s0 * (2 * np.pi * fp) ** 2 * tau / 2)
        per.append(math.sqrt(vn2) / sr)
        tot += (math.sqrt(vn2) / sr) ** 2
    return math.sqrt(tot), per


def threshold_deck(header, netlist, root=ROOT):
    """The switching threshold of the delay line's chain inverter (clk_delay_inv, nfin 8; the input stage's
    nfin 4/4 has the same ratio): input swept, 'switch_threshold = volts' where the output crosses vdd/2."""
    L = _hdr(header, netlist, "clock noise: switching threshold of the chain inverter", root, writer=WRITER)
    L += ["Vdd vdd 0 {vdd}", "Vi i 0 0.35", "Xi i o vdd 0 clk_delay_inv n=8", "Xj o o2 vdd 0 clk_delay_inv n=8",
          ".control", "option numdgt=12", "op", "let vh = v(vdd)/2", 'set vhs = "$&vh"',
          "dc vi 0 0.8 0.0005", "meas dc vm when v(o)=$vhs", 'echo "switch_threshold = $&vm"', ".endc", ".end"]
    return "\n".join(L) + "\n"


def noise_deck(header, netlist, forced_parity, code, spec_prefix, vm, vdd, op_method="source", nodeset=None,
               node_file=None, root=ROOT):
    """.noise of the delay line at one code, each inverter of one half of the chain at its switching threshold.

    The chain's nodes n0..n16 and out (k = 0..17) of both halves (a and b): the nodes of parity forced_parity
    are held by 0 V sources at one voltage vf, so each free node is the output of an inverter whose input is held
    still at vf: only that inverter (and what loads its node: the next inverter's gate, the switched loads at the
    code, the keepers) makes its noise. vf = vm, the chain inverter's switching threshold (threshold_deck).
    out and outb carry the gates of the divider's clock devices (its latches, half on at mid-supply inputs, have
    no unique operating point, so they are written as their gate load). No KLU (it breaks .noise).

    Two runs (delay_line_jitter). node_file given: the operating point alone, found from vf a little off the
    threshold (at code 0) and then moved onto it (vf = vm, then the code), every node voltage printed into
    node_file (read_op_nodes). nodeset given ({node: volts}, that run's solution): the .noise of each free node,
    with every node's .nodeset at that solution, so that the operating point that ngspice takes anew before each
    .noise starts on its solution. Returns (deck, the free nodes' indices)."""
    if (node_file is None) == (nodeset is None):
        raise ValueError("noise_deck: give node_file (the operating point) or nodeset (the noise), not both")
    L = _hdr(header, netlist, f"clock noise: delay-line nodes of parity {1 - forced_parity} at threshold, code "
             f"{code}" + (", operating point" if node_file else ""), root, writer=WRITER)
    code_v = [((code >> b) & 1) * vdd for b in range(6)]
    if node_file:
        L += ["Vdd vdd 0 {vdd}", f"Vf f 0 dc {vm + 0.05:.6f} ac 1"] + [f"Vc{b} c{b} 0 0" for b in range(6)]
    else:
        L += ["Vdd vdd 0 {vdd}", f"Vf f 0 dc {vm:.6f} ac 1"] + [f"Vc{b} c{b} 0 {code_v[b]:.6f}" for b in range(6)]
    L += ["xdly f f c0 c1 c2 c3 c4 c5 dout doutb vdd 0 clk_delay",
          "* the divider's clock inputs on out and outb: per input, 4 nmos and 4 pmos fins of clock gate",
          "Ndna 0 dout 0 0 nmos_lvt l=20n nfin=4", "Ndpa vdd dout vdd vdd pmos_lvt l=20n nfin=4",
          "Ndnb 0 doutb 0 0 nmos_lvt l=20n nfin=4", "Ndpb vdd doutb vdd vdd pmos_lvt l=20n nfin=4",
          "Cdw dout 0 {1f*wload}", "Cdwb doutb 0 {1f*wload}"]
    node = {k: (f"xdly.n{k}a" if k < 17 else "dout") for k in range(18)}
    node_b = {k: (f"xdly.n{k}b" if k < 17 else "doutb") for k in range(18)}
    free = [k for k in range(18) if k % 2 != forced_parity]
    for k in range(18):
        if k % 2 == forced_parity:
            L += [f"Vfa{k} {node[k]} f 0", f"Vfb{k} {node_b[k]} f 0"]
    if nodeset is None:
        # the free nodes sit at about vdd/2: a nodeset there lets the operating point start next to its solution
        L += [f".nodeset v({node[k]})={vdd / 2:.4f} v({node_b[k]})={vdd / 2:.4f}" for k in free]
    else:
        L += [f".nodeset v({n})={v:.12e}" for n, v in sorted(nodeset.items())]
    # how an operating point is found. Every free node sits at its inverter's threshold (gain about 5 each) and
    # the switched loads' MOS capacitors make the first Newton step from scratch singular, so that the direct
    # attempt fails and a stepping method runs. "source": source stepping (gminsteps=0), about 70 Newton
    # iterations an operating point at tt_0p70V_25C; "gmin": ngspice's default dynamic gmin stepping, about 200;
    # "optran": the transient operating point alone (gmin and source stepping off), kept for codes where both
    # fail, and costly (forced at tt, parity 0, code 0: 32254 iterations, 70 CPU s, and it failed there). From the
    # nodesets of a solution the direct attempt converges in a few iterations, and the method is not needed.
    if op_method not in NOISE_OP_METHODS:
        raise ValueError(f"noise_deck: op_method {op_method!r}, want one of {NOISE_OP_METHODS}")
    if op_method == "source":
        L.append(".options gminsteps=0")
    elif op_method == "optran":
        L.append(".options gminsteps=0 srcsteps=0")
    # the switched loads' capacitor nodes float while their gates are off (code 0): 1 Gohm to vss each gives
    # them a DC path (its current noise, 4kT/1G, is nothing against the chain's), without which the operating
    # point's Newton steps meet singular matrices there
    net = open(netlist).read()
    m = re.search(r"^\.subckt\s+clk_delay\s.*?^\.ends", net, flags=re.M | re.S | re.I)
    cells = re.findall(r"^(X\S+)\s[^\n]*\bclk_delay_cell\b", m.group(0), flags=re.M | re.I) if m else []
    L += [f"Rflt{i} xdly.{x.lower()}.m 0 1e9" for i, x in enumerate(cells)]
    L += [".control", "option numdgt=12"]
    if node_file:
        # the operating point a little off the threshold first, then on it, then at the code (alter, no reset:
        # each starts from the one before)
        L += ["op", f"alter vf dc = {vm:.6f}"] + [f"alter vc{b} dc = {code_v[b]:.6f}" for b in range(6)]
        L += ["op", f"print all > {node_file}", "rusage totiter", ".endc", ".end"]
        return "\n".join(L) + "\n", free
    L += ["op"]
    for k in free:
        L += [f"let vfree = v({node[k]})", f'echo "dc_{code}_{k} = $&vfree"']
    for k in free:
        # noise writes two plots, the spectra and then the integrated noise (current): the one before it
        L += [f"noise v({node[k]}) vf dec 10 1e6 4e11", "setplot previous",
              f"wrdata {spec_prefix}_{code}_{k}.txt onoise_spectrum"]
    L += ["rusage totiter", ".endc", ".end"]
    return "\n".join(L) + "\n", free


def read_op_nodes(path):
    """{node: volts} of the node voltages in an ngspice 'print all' of an operating point (lines 'name = value';
    branch currents and devices' internal nodes, whose names hold '#', are left out). A missing or empty file, a
    line of another form or a value that is not finite fails."""
    if not os.path.isfile(path):
        raise MeasureError(f"no operating point {path}: the run did not write it")
    out = {}
    for line in open(path):
        if not line.strip():
            continue
        m = re.fullmatch(r"\s*(\S+)\s*=\s*(" + common.NUM + r")\s*", line)
        if not m or not math.isfinite(float(m.group(2))):
            raise MeasureError(f"{path}: not a line 'name = value': {line.strip()!r}")
        if "#" not in m.group(1):
            out[m.group(1).lower()] = float(m.group(2))
    if not out:
        raise MeasureError(f"{path}: no node voltage")
    return out


def front_figures(w, vdd, fwd):
    """The front run: source -> ck (settled), ck -> dck and dck -> ck0 at code 0, the phases' errors, and where
    the divider starts after its reset: rst's falling mid-swing crossing t_rel and the source edge (index k1,
    0 = the first after t = 0) whose dck edge made the first ck0 rise."""
    t = w["time"]
    half = vdd / 2
    src = crossings(t, w["v(fp_s)"], half, "rise")
    far = crossings(t, w["v(fp_far)"] - w["v(fn_far)"], 0.0, "rise")
    ck = crossings(t, w["v(ck)"], half, "rise")
    dck = crossings(t, w["v(dck)"], half, "rise")
    ph = [crossings(t, w[f"v({c})"], half, "rise") for c in PHASES]
    C = last_in(ck, REPLAY_FROM, SETTLED_TO - 250e-12, "settled rising ck edge")
    S, K = source_edges(np.array([C]), far, src)
    d_rx = C - S[0]
    d0 = first_after(dck, C + 20e-12, "dck edge after the settled ck edge", T7) - C
    div, div_spread = divider_delay(dck, ph[0], t_from=REPLAY_FROM, t_to=REPLAY_FROM + 2 * T35)
    t_rel = float(crossings(t, w["v(rst)"], half, "fall")[0])
    # reset holds ck0 low, so its first rise after the release is the divider's start, however late the path's
    # first edges come (291.5 ps after the release at ss_0p665V_100C with wload = 2, past the 2 T7 of before)
    E1 = first_after(ph[0], t_rel, "first ck0 edge after reset", REPLAY_FROM - t_rel)
    D1 = last_in(dck, E1 - T7, E1, "dck edge of the first ck0 edge")
    before = dck[dck < D1 - 1e-12]
    D0 = float(before[-1]) if before.size else 0.0     # the dck edge before it, if the line made one by then
    C1 = last_in(ck, D1 - d0 - 10e-12, D1 - d0 + 10e-12, "ck edge of the first ck0 edge")
    _, K1 = source_edges(np.array([C1]), far, src)
    E = last_in(ph[0], REPLAY_FROM - 0.2e-9, SETTLED_TO - T35 - 10e-12, "settled ck0 edge")
    perr = phase_errors(ph[0], ph[1:], E + 1e-12)
    return {"source_to_ck_s": d_rx, "line_delay_code0_s": d0, "divider_delay_s": div,
            "divider_delay_spread_s": div_spread, "t_rst_release_s": t_rel, "first_dck_s": D1,
            "dck_before_first_s": D0,
            "first_source_index": int(K1[0]), "src_rise_s": src, "phase_error_s": perr}


def first_edge_delay(t, ck, o, vdd):
    """ck -> out of a line's first edge from rest: out's first rising crossing more than 20 ps after ck's first
    rising crossing, less that."""
    rises = crossings(t, ck, vdd / 2, "rise")
    if rises.size == 0:
        raise MeasureError("the replayed clock has no rising edge")
    xs = crossings(t, o, vdd / 2, "rise")
    return first_after(xs, rises[0] + 20e-12, "rising edge of a line's out", t[-1]) - rises[0]


def running_edge(t, o, vdd, R, d_rest):
    """ck -> out of the edge that ck's rising crossing R sends into a running line: out's rising crossing nearest
    R + d_rest (the line's first edge from rest, first_edge_delay), within a quarter period (more than one edge is
    in flight in a long line, so the first rising crossing after R may be the previous edge's)."""
    xs = crossings(t, o, vdd / 2, "rise")
    near = xs[np.abs(xs - (R + d_rest)) < T7 / 4]
    if near.size != 1:
        raise MeasureError(f"{near.size} rising edges of a line's out within {T7 / 4 * 1e12:.0f} ps of "
                           f"{(R + d_rest) * 1e12:.1f} ps (its running edge; want 1)")
    return float(near[0] - R)


def edge_guess(t, ck, o, vdd, d_prev=None):
    """The delay near which running_edge looks for the timed edge: the line's first edge from rest
    (first_edge_delay), or, given the code before's running delay d_prev (a step away), d_prev where the first edge
    from rest is a runt that never reaches mid-swing (ss_0p665V_100C with wload = 2, code 61: 0.29 V, the first
    pulse narrowed by a slow rise and a fast fall) or its first crossing lies more than half a period from d_prev
    (a later edge's). Where the first edge from rest is there and within half a period of d_prev, as in every run
    at wload = 1, it stands, so nothing changes there. With no d_prev a missing first edge is a MeasureError."""
    try:
        d_rest = first_edge_delay(t, ck, o, vdd)
    except MeasureError:
        if d_prev is None:
            raise
        return float(d_prev)
    if d_prev is not None and abs(d_rest - d_prev) > T7 / 2:
        return float(d_prev)
    return d_rest


def line_delays_replay(t, ck, outs, vdd, edge=REPLAY_EDGE, guess=None):
    """ck -> out of each line on ck's edge-th rising crossing (R), the line running from rest (running_edge, with
    each out's own first edge from rest, or guess where that is a runt: edge_guess). Returns (R, delays)."""
    rises = crossings(t, ck, vdd / 2, "rise")
    if rises.size < edge:
        raise MeasureError(f"the replayed clock has {rises.size} rising edges, fewer than {edge}")
    R = rises[edge - 1]
    return R, np.array([running_edge(t, o, vdd, R, edge_guess(t, ck, o, vdd, guess)) for o in outs])


def timed_line_delay(t, ck, o, vdd, R_at, d_rest):
    """ck -> out of a timed part (its time from the handover): ck's rising crossing within 2 ps of R_at (the
    timed edge, REPLAY_EDGE-th of the replay, in the part's time), and the running_edge it sends, d_rest from the
    run-in. Returns (the crossing, the delay)."""
    rises = crossings(t, ck, vdd / 2, "rise")
    near = rises[np.abs(rises - R_at) < 2e-12]
    if near.size != 1:
        raise MeasureError(f"{near.size} rising ck crossings within 2 ps of {R_at * 1e12:.1f} ps of the timed part "
                           f"(want 1: the timed edge)")
    return float(near[0]), running_edge(t, o, vdd, float(near[0]), d_rest)


def divider_parity(d_line, t_rel, first_dck, dck_before, first_index, n_back=2):
    """Which source edge starts the divider at each code, as the lane's reset does.

    In the front run (code 0) the dck edge first_dck (from source edge first_index) started the divider and the
    one before it, dck_before, did not: the divider's effective release lies in (max(t_rel, dck_before),
    first_dck], t_rel being rst's mid-swing crossing. At code c every dck edge comes d_line[c] - d_line[0]
    later. An earlier edge (first_dck - j T7 + that shift) that comes after first_dck certainly starts it; one
    that falls inside the release interval may or may not (the code is marginal; first_index - j + 1 is
    assumed). Returns (source index of each code's first ck0 edge, marginal codes)."""
    lo = max(t_rel, dck_before)
    ks, marginal = [], []
    for c, dl in enumerate(d_line):
        shift = dl - d_line[0]
        k = first_index
        for j in range(1, n_back + 1):
            t_j = first_dck - j * T7 + shift
            if t_j > first_dck:
                k = first_index - j
            elif t_j > lo:
                marginal.append(c)
                break
            else:
                break
        if k < 0:
            raise MeasureError("the divider would start before the first source edge")
        ks.append(k)
    return np.array(ks), marginal


def tx_ck0_model_s():
    """A rising crossing of the bench's TX ck0 (lane/deck.py: T0 + n T3.5) in the model's time, whose origin is the
    launch of symbol 0 (TX_LAUNCH0): the clock part's tx_ck0_s (model/params.py)."""
    return ldeck.T0 - ldeck.TX_LAUNCH0


def measure_clock(header, netlist, d, vdd, fwd_clock_phase_s=None, jitter_codes=(0, 63), chains=LINE_CHAINS):
    """Part 'clock' (transistors): path_delay_s at every code, phase_error_s, fwd_clock_phase_s, jitter_rms_s.

    The front run (clock_front_deck): the whole path at code 0 to FRONT_STOP gives source -> ck (traced edge by
    edge: the bench source, the far end of channel_ck, clk_rx's ck), the divider's dck -> ck0, its phases, and
    where its reset lets it start. The lines runs (line_delays, clock_line_deck): clk_delay at each of the 64
    codes on the recorded ck, ckb, a run a code from rest (a run-in at RUNIN_STEP, then the timed edge at 1 ps
    from the run-in's end), each with a divider as its load, give ck -> out of each code;
    the codes run in `chains` chains side by side (LINE_CHAINS, two: two ngspice processes at once; one for a
    caller that runs one at a time), the same delays in any split. (The code is static in each: the cell ramps
    a live code change over nanoseconds, so a code sweep in one transient would cost far more; and the 64 lines
    side by side in one transient on the same replay cost as much CPU as the 64 runs,
    docs/failures/clock-lines-cpu.md; a start from another code's running state does not give the REPLAY_EDGE-th
    edge from rest, docs/failures/clock-lines-warm-start-cpu.md.) path_delay_s[c] = source -> ck + ck -> out(c) +
    dck -> ck0 + T7 when, at that code, the divider starts on a source edge that rises with the TX ck180 (odd
    index) rather than with ck0, so that every path delay counts from a forwarded edge that rises with the TX
    ck0. jitter_rms_s: the delay line's from .noise, the worse of codes 0 and 63 (delay_line_jitter)."""
    os.makedirs(d, exist_ok=True)
    common.write_spiceinit(d)
    if fwd_clock_phase_s is None:
        fwd_clock_phase_s = ldeck.read_codes(os.path.join(ROOT, "lane", "codes.toml"))["bench"][
            "fwd_clock_phase_ps"] * 1e-12
    wave = os.path.join(d, "clock_front_wave.txt")
    text, vecs = clock_front_deck(header, netlist, wave, fwd_clock_phase_s)
    cpu = _run(d, "clock_front", text)
    w = read_wrdata(wave, expect=vecs, t_end=FRONT_STOP)
    fr = front_figures(w, vdd, fwd_clock_phase_s)
    g, ckr, ckbr = replay_segment(w["time"], w["v(ck)"], w["v(ckb)"], vdd)
    d_line, slopes, cpu_l, again = line_delays(header, netlist, d, g, ckr, ckbr, vdd, fr["line_delay_code0_s"],
                                               jitter_codes, chains=chains)
    cpu += cpu_l
    ks, marginal = divider_parity(d_line, fr["t_rst_release_s"], fr["first_dck_s"], fr["dck_before_first_s"],
                                  fr["first_source_index"])
    if ks[0] != fr["first_source_index"]:
        raise MeasureError("the parity rule does not reproduce the front run's divider start at code 0")
    parity = ks % 2
    path = fr["source_to_ck_s"] + d_line + fr["divider_delay_s"] + parity * T7
    jit, per_node, cpu_n, vm = delay_line_jitter(header, netlist, d, vdd, slopes, jitter_codes)
    steps = np.diff(path)
    check = {"line_delay_s": d_line.tolist(), "source_to_ck_s": fr["source_to_ck_s"],
             "line_delay_code0_front_minus_replay_s": fr["line_delay_code0_s"] - d_line[0],
             "line_runs_to_replay_end_codes": again,
             "line_chains_codes": [[p[0], p[-1]] for p in chain_codes(range(N_CODES), chains)],
             "divider_delay_s": fr["divider_delay_s"], "divider_delay_spread_s": fr["divider_delay_spread_s"],
             "divider_start_source_index": ks.tolist(), "divider_start_marginal_codes": marginal,
             "range_s": float(path[-1] - path[0]), "max_step_s": float(np.max(steps)),
             "min_step_s": float(np.min(steps)),
             "jitter_rms_s_at_code": {str(c): jit[c] for c in jitter_codes},
             "jitter_per_node_s": {str(c): per_node[c] for c in jitter_codes},
             "node_slopes_v_per_s": {str(c): slopes[c].tolist() for c in jitter_codes},
             "noise_threshold_v": vm, "cpu_s": cpu + cpu_n}
    # the TX ck0's rising crossing in the model's time (origin: the launch of symbol 0, lane/deck.py TX_LAUNCH0),
    # from which the forwarded edges that path_delay_s counts from rise fwd_clock_phase_s later (model/params.py)
    return {"path_delay_s": [float(v) for v in path], "fwd_clock_phase_s": fwd_clock_phase_s,
            "tx_ck0_s": tx_ck0_model_s(),
            "phase_error_s": fr["phase_error_s"], "jitter_rms_s": max(jit.values()), "check": check}


def _run_counted(d, name, text):
    """_run, with the CPU of a run that fails counted too: it is added to the SimError as its cpu_s."""
    t0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        return _run(d, name, text)
    except common.SimError as exc:
        t1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        exc.cpu_s = (t1.ru_utime - t0.ru_utime) + (t1.ru_stime - t0.ru_stime)
        raise


def delay_line_jitter(header, netlist, d, vdd, slopes, jitter_codes=(0, 63)):
    """Jitter of the delay line at each code: .noise of each node with its driving inverter at its switching
    threshold (noise_deck, both halves of the chain), each node's noise integrated to its edge's bandwidth and
    divided by its edge's slope (jitter_from_noise), summed in power over the 18 stages.

    Two runs for each half and code: the operating point (noise_deck with node_file), then the nine .noise runs
    with every node's .nodeset at that solution (noise_deck with nodeset). ngspice takes the operating point anew
    before each .noise; from scratch that took a stepping method each time (about 200 Newton iterations with its
    default dynamic gmin stepping, and the transient operating point, about 30000, at codes where both stepping
    methods fail), from the nodesets a few iterations."""
    half = vdd / 2
    psd = {c: [None] * 18 for c in jitter_codes}
    cpu = _run(d, "clock_vm", threshold_deck(header, netlist))
    vm = read_figures(os.path.join(d, "clock_vm.log"), ["switch_threshold"])["switch_threshold"]
    f = None
    for parity_forced, c in [(pf, c) for pf in (0, 1) for c in jitter_codes]:
        tag = f"clock_noise{parity_forced}_{c}"
        # the operating point: source stepping first; where it fails, ngspice's default gmin stepping, then the
        # transient operating point (a failed run's CPU is counted too)
        for method in NOISE_OP_METHODS:
            otext, free = noise_deck(header, netlist, parity_forced, c, None, vm, vdd, method,
                                     node_file=os.path.join(d, tag + "_op.txt"))
            try:
                cpu += _run_counted(d, tag + "_op", otext)
                break
            except common.SimError as exc:
                cpu += exc.cpu_s
                if method == NOISE_OP_METHODS[-1]:
                    raise
        nodes = read_op_nodes(os.path.join(d, tag + "_op.txt"))
        # the noise, each operating point starting on that solution (the same method behind it)
        ntext, free = noise_deck(header, netlist, parity_forced, c, os.path.join(d, tag), vm, vdd, method,
                                 nodeset=nodes)
        cpu += _run_counted(d, tag, ntext)
        fig = read_figures(os.path.join(d, tag + ".log"), [f"dc_{c}_{k}" for k in free])
        for k in free:
            f, s = read_spectrum(os.path.join(d, f"{tag}_{c}_{k}.txt"))
            psd[c][k] = s ** 2
            if abs(fig[f"dc_{c}_{k}"] - half) > 0.1 * vdd:
                raise MeasureError(f"noise point: node {k} at {fig[f'dc_{c}_{k}']:.3f} V, not near vdd/2")
    jit, per_node = {}, {}
    for c in jitter_codes:
        jit[c], per_node[c] = jitter_from_noise(f, psd[c], slopes[c], vdd)
    return jit, per_node, cpu, vm
