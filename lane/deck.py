"""The lane's deck: PRBS7 PAM4 symbols through every transistor block, the pads and the channel.

Timing (docs/interfaces.md): the bench's quadrature 3.5 GHz TX clocks rise at T0 + n*T35 (+ one UI a phase); rst
falls at T0 + 1.5*T35, so tx_ser2to1's half-word clock ck1g75 first rises at the ck0 edge T0 + 2*T35 and falls at
T0 + 3*T35, T0 + 5*T35, ...; the bench, standing in for the logic, changes the word d0..d15 WORD_LAUNCH after each
falling edge of ck1g75. Word w carries symbols 8w .. 8w+7 (symbol k of the word: d(2k) msb, d(2k+1) lsb). The
forwarded 7 GHz clock rises at T0 + phase + n*T7 on the positive leg. Every bench source drives through a source
resistance with 15 ps (0-100 %) ramps, as a real buffer would.
"""
import math
import os
import re

import numpy as np

try:
    import tomllib
except ModuleNotFoundError:  # Python < 3.11
    import tomli as tomllib

from measure import prbs, waveform
from model.params import DAC_BITS, TERM_TRIM_BITS, TRIM_BITS

UI = 1.0 / 14e9
T7 = 2 * UI
T35 = 4 * UI
T175 = 8 * UI
T0 = 100e-12
T_RST = T0 + 1.5 * T35
# The TX clock crossing that launches symbol 0 (docs/interfaces.md, tx_ser2to1 and tx_ser4to1): the first ck0 rising
# edge after rst falls, R1 = T0 + 2 T35, puts symbols 0..3 of word 0 on tx_ser2to1's q; tx_ser4to1 sends its d0 from
# the ck270 edge 3 UI after that ck0 edge (plus its mux delay). Symbol k is launched by the crossing TX_LAUNCH0 + k UI.
TX_LAUNCH0 = T0 + 2 * T35 + 3 * UI
WORD_LAUNCH = 40e-12
RAMP = 15e-12
R_SRC_CLK = 100.0     # the bench's clock and data buffers, ohm
R_SRC_FWD = 50.0      # the forwarded clock's line driver, matched to the trace
IBIAS = 20e-6         # the reference current that the bench pulls out of the CTLE's ibias pin

PHASES = ["ck0", "ck90", "ck180", "ck270"]
BRANCHES = ["mu0", "mu1", "mu2", "md0", "md1"]
# tx_driver's branch inputs: the five true ones, then the complements of the pull-ups (their PMOS gate paths), which
# each pull-up's tx_ser4to1 puts out on qb (cells/tx_driver.sp)
PULLUPS = ["mu0", "mu1", "mu2"]
DRV_INPUTS = BRANCHES + [f"{b}b" for b in PULLUPS]


def drv_input_on(inp, on):
    """The level (0 or 1) of tx_driver input inp (a branch or a pull-up's complement 'mu0b') when the branches'
    levels are on (dict branch -> 0/1; a branch not named is 0)."""
    if inp.endswith("b"):
        return 1 - int(bool(on.get(inp[:-1], 0)))
    return int(bool(on.get(inp, 0)))


THRESH = [("l", "low"), ("m", "mid"), ("h", "high")]
SUPPLIES = ["ser", "drv", "tck", "ctle", "dac", "slc", "dmx", "ckrx", "dly", "div", "ld", "lg"]
# The TX slice's supplies ramp from 0 V over TX_SUPPLY_RAMP at the start, while rst is high (it falls at T_RST =
# 528 ps): the slice starts from 0 V, and a full supply on 0 V nodes at t = 0 drove Newton out of range at the fast
# corner in the first few hundred ps (docs/failures/lane-time-step.md).
TX_SUPPLIES = ("ser", "drv", "tck")
TX_SUPPLY_RAMP = 200e-12
# The transient's maximum step and integration method (docs/failures/lane-time-step.md).
TMAX = 2e-12
METHOD = "gear"
# Energy counted for the slice (the specification's energy row): all but the seven other DQs' delay lines (ld) and
# the logic's input replicas (lg); the clock receiver, shared by eight DQs, counts one eighth.
ENERGY_WEIGHT = {"ser": 1, "drv": 1, "tck": 1, "ctle": 1, "dac": 1, "slc": 1, "dmx": 1, "ckrx": 1 / 8, "dly": 1,
                 "div": 1, "ld": 0, "lg": 0}


def read_bench(path):
    """The bench's own settings from lane/codes.toml ([bench] fwd_clock_phase_ps): not codes of the slice."""
    with open(path, "rb") as fh:
        c = tomllib.load(fh)
    try:
        v = c["bench"]["fwd_clock_phase_ps"]
    except KeyError:
        raise ValueError(f"{path}: no [bench] fwd_clock_phase_ps") from None
    if isinstance(v, bool) or not (isinstance(v, (int, float)) and math.isfinite(v) and -T7 * 1e12 < v < T7 * 1e12):
        raise ValueError(f"fwd_clock_phase_ps = {v!r} is not a phase within one forwarded-clock period")
    return {"fwd_clock_phase_ps": float(v)}


def read_codes(path, corner=None):
    """What lane/codes.toml still holds: {"bench": read_bench(path)}. The slice's codes are no longer kept there
    (they come from training, check_codes); corner is accepted for old callers and not used."""
    return {"bench": read_bench(path)}


def _code(v, nbits, what):
    if isinstance(v, bool) or not isinstance(v, int) or not 0 <= v < (1 << nbits):
        raise ValueError(f"{what} = {v!r} is not a {nbits}-bit code")
    return v


# rx_slicer's trim code in the lane until the logic's trim codes are passed in: the logic's start code (rtl/
# dq_offs_trim.sv RST_CODE); zero trim lies between codes 31 and 32 (cells/rx_slicer.sp), so code 32 is half a
# trim step above it.
SLICER_TRIM_TIE = 32


def slicer_trim_pins(name, code=SLICER_TRIM_TIE, hi="trm_hi"):
    """rx_slicer's trim pins for instance `name` of a bench deck: (the six nodes trm<name>_0..5, tr0 first, and the
    lines that tie them to code: each through 1 kohm, as from a logic output, to node hi (a 1; the deck's own
    source at vdd) or 0 V). The nodes are where a bench drives a slicer's own trim code."""
    nodes = [f"trm{name}_{k}" for k in range(TRIM_BITS)]
    lines = [f"Rtrm{name}_{k} trm{name}_{k} {hi if (code >> k) & 1 else '0'} {{1k*rscale}}" for k in range(TRIM_BITS)]
    return nodes, lines


def check_codes(codes, term_trim_legs):
    """The codes that training found, as run() takes them, checked and normalised:
    {"driver": {mu0 mu1 mu2 md0 md1: 0..31}, "term_trim": 0..31 or None, "dac": 4 x 3 (phase, low/mid/high: 0..127),
     "trim": 4 x 3 (the slicers' offset trims: 0..63), "delay": 0..63, "aperture_s": the slicer's effective sampling
     instant after its clock's mid-swing crossing}.
    term_trim_legs: whether rx_term has trim legs (then term_trim must be a code; without them it must be None)."""
    try:
        drv = codes["driver"]
        out = {"driver": {b: _code(drv[b], 5, f"driver code {b}") for b in BRANCHES}}
        dac = codes["dac"]
        if len(dac) != 4 or any(len(row) != 3 for row in dac):
            raise ValueError(f"dac codes must be 4 phases x 3 thresholds, got {dac!r}")
        out["dac"] = [[_code(dac[p][t], DAC_BITS, f"dac code of phase {p}, threshold {THRESH[t][1]}") for t in range(3)]
                      for p in range(4)]
        st = codes["trim"]
        if len(st) != 4 or any(len(row) != 3 for row in st):
            raise ValueError(f"slicer trim codes must be 4 phases x 3 thresholds, got {st!r}")
        out["trim"] = [[_code(st[p][t], TRIM_BITS, f"trim code of phase {p}, threshold {THRESH[t][1]}")
                        for t in range(3)] for p in range(4)]
        out["delay"] = _code(codes["delay"], 6, "delay code")
        ap = codes["aperture_s"]
        tt = codes.get("term_trim")
    except KeyError as exc:
        raise ValueError(f"codes: {exc.args[0]!r} is missing") from None
    except TypeError:
        raise ValueError(f"codes are not of the form run() takes: {codes!r}") from None
    if isinstance(ap, bool) or not isinstance(ap, (int, float)) or not math.isfinite(ap) or not 0 <= ap < UI:
        raise ValueError(f"aperture_s = {ap!r}: the slicer's sampling instant must lie 0 to 1 UI after its clock")
    out["aperture_s"] = float(ap)
    if term_trim_legs:
        if tt is None:
            raise ValueError("rx_term has trim legs: term_trim must be the code that training found, not None")
        out["term_trim"] = _code(tt, TERM_TRIM_BITS, "term_trim")
    else:
        if tt is not None:
            raise ValueError(f"term_trim = {tt!r}, but this rx_term has no trim legs")
        out["term_trim"] = None
    return out


def parent_term_trim(root):
    """Whether the committed rx_slice parent wires rx_term's trim legs (ports tt0..tt4), and the rx_term port list
    that it was written for."""
    from lane import make_parents
    with open(os.path.join(root, "lane", "rx_slice.sp")) as fh:
        text = fh.read()
    ports = make_parents.subckt_ports(text, "rx_slice")
    written_for = None
    for line in text.splitlines():
        if line.startswith("* written for rx_term ports:"):
            written_for = line.split(":", 1)[1].split()
    if written_for is None:
        raise ValueError("lane/rx_slice.sp does not say which rx_term it was written for: rerun lane/make_parents.py")
    return "tt0" in ports, written_for


def check_netlist_term(root, netlist):
    """The rx_term of the netlist that is simulated must have the ports that the parent was written for.
    Returns whether it has trim legs."""
    from lane import make_parents
    has_trim, written_for = parent_term_trim(root)
    with open(netlist) as fh:
        ports = make_parents.subckt_ports(fh.read(), "rx_term")
    if ports != written_for:
        raise ValueError(f"the netlist's rx_term has ports '{' '.join(ports)}', lane/rx_slice.sp was written for "
                         f"'{' '.join(written_for)}': rerun lane/make_parents.py")
    return has_trim


def bits(value, n):
    return [(value >> k) & 1 for k in range(n)]


def pwl(times_values, name, node, rsrc, gnd="0"):
    """A PWL bench source behind a source resistance; times_values: list of (t, v-expression)."""
    pts = " ".join(f"{t:.6e} {v}" for t, v in times_values)
    return [f"V{name} {name}_s {gnd} PWL({pts})", f"R{name} {name}_s {node} {rsrc:g}"]


def step_source(name, node, levels, t_change, rsrc, vdd_expr="{vdd}"):
    """A digital bench source: levels[i] (0/1) held from t_change[i] (t_change[0] = 0) with RAMP edges."""
    pts = [(0.0, vdd_expr if levels[0] else "0")]
    for lv_prev, lv, t in zip(levels[:-1], levels[1:], t_change[1:]):
        if lv != lv_prev:
            pts.append((t, vdd_expr if lv_prev else "0"))
            pts.append((t + RAMP, vdd_expr if lv else "0"))
    return pwl(pts, name, node, rsrc)


def clock_source(name, node, period, first_mid, rsrc, gnd="0"):
    """Rail-to-rail square clock whose rising edges cross mid-swing at first_mid + n*period.

    v = vdd/2 (1 + tanh(K sin(2 pi (t - first_mid) / period))): a square wave with edges as fast as RAMP
    (10-90 % in 0.8 RAMP, as a linear RAMP), flat to well under a millivolt between them, and with no
    breakpoints: a PULSE source stops the time step at each of its corners, which in this deck of many clocks
    cost about two time points in three.
    """
    k = 2 * math.atanh(0.8) / (2 * math.pi / period * 0.8 * RAMP)
    arg = f"{k:.6g}*sin({2 * math.pi / period:.9e}*(time-{first_mid:.6e}))"
    return [f"B{name} {name}_s {gnd} V={{vdd}}*0.5*(1+tanh({arg}))", f"R{name} {name}_s {node} {rsrc:g}"]


class Plan:
    """How long the run is and which symbols it sends: nwords words of the PRBS7 stream (seed) from its word
    first_word on. A run from first_word > 0 sends stream symbols 8 first_word .. from t = 0 with the same timing as
    a run from word 0 (its local symbol j is stream symbol first_symbol + j, and every bench clock's period divides
    one word, 8 UI, so local time t is stream time t + first_symbol UI); lane/run_lane.py runs a long stream in
    such segments side by side."""

    def __init__(self, nwords, seed=0x7F, first_word=0):
        if isinstance(first_word, bool) or not isinstance(first_word, int) or first_word < 0:
            raise ValueError(f"first_word = {first_word!r}: want a whole number of words, 0 or more")
        if isinstance(nwords, bool) or not isinstance(nwords, int) or nwords < 1:
            raise ValueError(f"nwords = {nwords!r}: want a whole number of words, 1 or more")
        self.nwords = nwords
        self.seed = seed
        self.first_word = first_word
        self.first_symbol = 8 * first_word
        msb, lsb, levels = prbs.prbs7_symbols(8 * (first_word + nwords), seed)
        f = self.first_symbol
        self.msb, self.lsb, self.levels = msb[f:], lsb[f:], levels[f:]
        # word w is on the d inputs from word_time[w]; word 0 from t = 0
        self.word_time = [0.0] + [T0 + (2 * w + 1) * T35 + WORD_LAUNCH for w in range(1, nwords)]
        self.t_stop = self.word_time[-1] + T175 + 4 * T35

    def d_levels(self, k):
        """Levels of input d(k) word by word."""
        sym, which = divmod(k, 2)
        src = self.lsb if which else self.msb
        return [int(src[8 * w + sym]) for w in range(self.nwords)]


def circuit(plan, codes, bench, root, header, netlist, with_tx=True, with_clk=True, with_rx=True):
    """The lane's circuit (no analysis); codes as check_codes returns them, bench as read_bench. Without the TX
    slice the line's near end is 50 ohm to ground; without the forwarded-clock path its terminations stand alone
    and the four phase clocks are held low (1 kohm); without the receiver the line's far end is 50 ohm to ground
    and the phase clocks drive nothing."""
    j = os.path.join
    L = ["* ipamdqslice lane: PRBS7 PAM4 through every transistor block, pads and channel (lane/deck.py)",
         f".include {header}",
         f".include {netlist}",
         f".include {j(root, 'channel', 'channel.sp')}",
         f".include {j(root, 'lane', 'tx_slice.sp')}",
         f".include {j(root, 'lane', 'rx_slice.sp')}",
         f".include {j(root, 'lane', 'clk_path.sp')}",
         "* supplies, one a block group, so that each group's energy is integrated apart"]
    for s in SUPPLIES:
        if s in TX_SUPPLIES:
            # the TX slice starts from 0 V (no operating point of it is sought): its supplies power up with it
            L.append(f"Vdd_{s} vdd_{s} 0 PWL(0 0 {TX_SUPPLY_RAMP:.6e} {{vdd}})")
        else:
            L.append(f"Vdd_{s} vdd_{s} 0 {{vdd}}")
    L.append("Vcode_hi chi 0 {vdd}")
    L.append("* TX clocks (quadrature 3.5 GHz) and reset from the bench")
    for p, ck in enumerate(PHASES):
        L += clock_source(f"t{ck}", f"t{ck}", T35, T0 + p * UI, R_SRC_CLK)
    L += pwl([(0.0, "{vdd}"), (T_RST, "{vdd}"), (T_RST + RAMP, "0")], "rst", "rst", R_SRC_CLK)
    L.append("* the word d0..d15, launched by the bench after each falling edge of ck1g75")
    for k in range(16):
        L += step_source(f"d{k}", f"d{k}", plan.d_levels(k), plan.word_time, R_SRC_CLK)
    L.append("* the forwarded 7 GHz clock, a complementary pair driven through 50 ohm")
    t_fwd = T0 + bench["fwd_clock_phase_ps"] * 1e-12
    L += clock_source("fp", "fp_near", T7, t_fwd, R_SRC_FWD)
    L += clock_source("fn", "fn_near", T7, t_fwd + T7 / 2, R_SRC_FWD)
    L.append("* the reference current of the CTLE")
    L.append(f"Iref ibias 0 {IBIAS:g}")
    L.append("Rref ibias 0 10meg")
    # codes
    drv = []
    for b in BRANCHES:
        drv += ["chi" if x else "0" for x in bits(codes["driver"][b], 5)]
    dac = []
    for p in range(4):                       # each phase's DAC its own three codes
        for t in range(3):
            dac += ["chi" if x else "0" for x in bits(codes["dac"][p][t], DAC_BITS)]
    dly = ["chi" if x else "0" for x in bits(codes["delay"], 6)]
    trim = [] if codes["term_trim"] is None else ["chi" if x else "0" for x in bits(codes["term_trim"], TERM_TRIM_BITS)]
    # the twelve slicers' offset trims (rx_slice ports trm<3p+t>_0..5): the codes that the logic's trim found
    slicer_trim = codes["trim"]
    strim = []
    for p in range(4):
        for t in range(3):
            strim += ["chi" if x else "0" for x in bits(slicer_trim[p][t], TRIM_BITS)]
    L.append("* TX slice, channel, RX slice, forwarded-clock path")
    if with_tx:
        L.append("xtx " + " ".join(f"d{k}" for k in range(16)) + " " + " ".join(f"t{ck}" for ck in PHASES)
                 + " rst pad_near tx_ck1g75 " + " ".join(drv) + " vdd_ser vdd_drv vdd_tck vdd_lg 0 tx_slice")
    else:
        L.append("Rno_tx pad_near 0 50")
    L.append("xch pad_near pad_far channel_dq")
    L.append("xchk fp_near fn_near fp_far fn_far channel_ck")
    if with_clk:
        L.append("* the terminations' currents are sensed by 0 V sources (the forwarded clock is not this slice's)")
        L += ["Vtp vtp 0 0", "Vtn vtn 0 0"]
        L.append("xck fp_far fn_far " + " ".join(dly) + " rst " + " ".join(f"r{ck}" for ck in PHASES)
                 + " vdd_ckrx vdd_dly vdd_div vdd_ld vtp vtn 0 clk_path")
    else:
        L += ["Rno_ckp fp_far 0 50", "Rno_ckn fn_far 0 50"] + [f"Rno_{ck} r{ck} 0 1k" for ck in PHASES]
    if with_rx:
        # rx_slice's cal (rx_ctle's) is the logic's ctle_cal, low in mission mode (docs/registers.md, state 5): tied
        # to 0 V as the codes are tied to their rails
        L.append("xrx pad_far ibias " + " ".join(f"r{ck}" for ck in PHASES) + " rst 0 " + " ".join(dac) + " "
                 + (" ".join(trim) + " " if trim else "") + " ".join(strim) + " "
                 + " ".join(f"q{k}" for k in range(24)) + " rx_ck1g75 ctle_p ctle_n"
                 + " vdd_ctle vdd_dac vdd_slc vdd_dmx vdd_lg 0 rx_slice")
    else:
        L.append("Rno_rx pad_far 0 50")
    return L


OP_PARTS = {
    # part: (with_tx, with_clk, with_rx)
    "rx": (False, False, True),     # the receiver: phase clocks held low, reset high, the line's near end 50 ohm
    "clk": (False, True, False),    # the forwarded-clock path with its line and sources, reset high
}


def build_op(plan, codes, bench, root, header, netlist, op_file, part="rx"):
    """A start-up deck: the operating point of one part of the lane at t = 0 (reset high), every node printed.

    The lane starts from two parts' operating points (docs/failures/lane-operating-point.md): the receiver's and
    the forwarded-clock path's, each of which converges on its own, merged; the transient starts (uic) from them,
    the TX slice from 0 V under its reset. The bench checks that the receiver's slow bias nodes do not drift over
    the compared window (analyse.drift).
    """
    with_tx, with_clk, with_rx = OP_PARTS[part]
    L = circuit(plan, codes, bench, root, header, netlist, with_tx=with_tx, with_clk=with_clk, with_rx=with_rx)
    L += [".control", "option numdgt=12", "op", f"print all > {op_file}", ".endc", ".options klu", ".end"]
    return "\n".join(L) + "\n"


def _node_lines(card, nodes):
    items = [f"v({k})={v:.9g}" for k, v in sorted(nodes.items())]
    return [(card + " " if i == 0 else "+ ") + " ".join(items[i:i + 8]) for i in range(0, len(items), 8)]


def read_op(path):
    """Node voltages from ngspice's 'print all' after op: {node: volts}; branch currents and the models'
    internal nodes (names with '#') are left out. A line that does not read as 'name = number' is an error."""
    out = {}
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            if not line.strip():
                continue
            parts = line.split("=")
            if len(parts) != 2:
                raise ValueError(f"{path} line {n} is not 'name = value': {line.strip()!r}")
            name, val = parts[0].strip(), parts[1].strip()
            try:
                v = float(val)
            except ValueError:
                raise ValueError(f"{path} line {n}: {val!r} is not a number") from None
            if "#" in name:
                continue
            if not math.isfinite(v):
                raise ValueError(f"{path} line {n}: node {name} is {val}")
            out[name] = v
    if not out:
        raise ValueError(f"{path} holds no node voltages: the operating point was not written")
    return out


# The receiver's slow bias nodes, whose drift over the compared window the bench checks (analyse.drift): vref
# (7.5 kohm, 200 fF), the CTLE's tail-mirror gate (ibias, 100 fF) and reference gate (gr, about 1 Mohm and 1 pF), the
# twelve DAC outputs' 24 nodes (45.6 kohm, 82 fF and the slicer's reference gate: cells/rx_refdac.sp; DAC_NODES).
DAC_NODES = [f"v(xrx.r{p}{t}{s})" for p in range(4) for t, _ in THRESH for s in "pn"]
BIAS_NODES = ["v(xrx.vref)", "v(ibias)", "v(xrx.xctle.gr)"] + DAC_NODES
# The forwarded clock's bench line driver (Thevenin source and its 50 ohm) and the receiver's terminations.
FWD_VECS = ["v(fp_s)", "v(fn_s)", "v(fp_near)", "v(fn_near)", "v(fp_far)", "v(fn_far)", "i(vtp)", "i(vtn)"]


def build(plan, codes, bench, root, header, netlist, wave_file, ic=None, ic_from=""):
    """The whole lane deck as text, and the vectors that it writes. ic: node voltages that start the transient
    (uic), from build_op's runs (ic_from says which); without them ngspice looks for the operating point itself."""
    L = circuit(plan, codes, bench, root, header, netlist, with_tx=True)
    vecs = (["v(rx_ck1g75)"] + [f"v(q{k})" for k in range(24)] + ["v(ctle_p)", "v(ctle_n)"]
            + [f"v(r{ck})" for ck in PHASES] + BIAS_NODES
            + ["v(pad_near)", "v(pad_far)", "v(tx_ck1g75)"] + FWD_VECS
            + [f"i(vdd_{s})" for s in SUPPLIES])
    uic = ""
    if ic:
        L.append(f"* the transient starts from {ic_from or 'an operating point'} (build_op)")
        L += _node_lines(".ic", ic)
        uic = " uic"
    L += [".control",
          "set wr_singlescale",
          "set wr_vecnames",
          "option numdgt=12",   # time steps after a breakpoint can be 1e-17 s
          # Time step at most 2 ps, Gear integration (docs/failures/lane-time-step.md): it was 1 ps while the TX
          # cells' series-stack nodes carried no capacitance of their own, and Newton diverged at such a node
          # within a 2 ps step across a clock edge; with those nodes loaded, the trapezoidal rule at 2 ps still
          # stopped at the fast corner, Gear at 2 ps ran at every corner, at 3 and 4 ps it stopped. rusage prints
          # the time points and iterations into the log.
          f"tran 1p {plan.t_stop:.6e} 0 {TMAX * 1e12:g}p{uic}",
          "rusage all",
          f"wrdata {wave_file} " + " ".join(vecs),
          ".endc",
          # KLU: the sparse solver for a deck of this size (about 9100 equations). Every accepted time point is
          # written as it is (no interp: ngspice's interp writes at most one row a time step, so with steps
          # longer than the output step it drops rows); the measurements interpolate between points.
          f".options klu method={METHOD}",
          ".end"]
    return "\n".join(L) + "\n", vecs


# ---- The references' start: the slicers' kickback taken into the DAC outputs' start ------------------------------
# The receiver's operating point holds the slicers' clocks low (and the clock path's own operating point holds some
# phases high). Once the clocks run, the charge that each slicer's reference gates hold on average differs from the
# held state's: both outputs of every threshold step alike, about 1.5 mV at tt with rx_refdac's 82 fF, within the
# clocks' first cycles (by about 1.1 ns), and then return to the DAC's own value with its output time constant
# (R_out C_out: 5.0 ns at tt, 6.6 ns at ss), longer than the lane's 128 symbols of run-in (a run of lane/deck.py at
# tt_0p70V_25C: from 1.14 ns on every DAC node fell as one exponential of 5.07 ns). The start-up stage (KICK_T_STOP)
# runs the lane's own deck from the two parts' operating points over the clocks' first cycles, reads each DAC node's
# T1.75 average at its end, less the operating point (delta at t_m = KICK_T_STOP - T1.75 / 2), and starts the lane
# with that node lower by kick = delta exp(t_m / tau): the node, linear in its start (R_out to the ladder's value,
# C_out), then relaxes from -kick as the kickback pushes it up, and the two cancel from the kickback's end on. What a
# real interface has at the start of mission mode, slicers that have run through training, the lane thus has from
# the first compared symbol; the drift check (analyse.drift) still judges the result.
KICK_T_STOP = 1.6e-9
# A start-up offset beyond this is no kickback: the stage stops the bench (at tt every node's was 1.2 to 2.0 mV).
KICK_MAX_V = 10e-3

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def header_params(header):
    """{name: value} of the header's '.param name=value' lines (signoff writes vdd, rscale, cscale, wload)."""
    out = {}
    with open(header) as fh:
        for line in fh:
            m = re.match(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.I)
            if m:
                out[m.group(1).lower()] = spice_value(m.group(2), {})
    return out


def spice_value(text, params):
    """A value of a netlist line: a number with a SPICE suffix (400k, 82f, 1meg), or {an expression} of such numbers
    and params (+ - * / and brackets only). Anything else is an error."""
    t = text.strip()
    if t.startswith("{") and t.endswith("}"):
        t = t[1:-1]
    num = r"(\d+\.?\d*(?:e[-+]?\d+)?|\.\d+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*"

    def one(m):
        return repr(float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0))
    expr = re.sub(r"(?<![\w.])" + num, one, t.lower())
    names = set(re.findall(r"(?<![\w.])[a-z_]\w*", expr))
    if names - set(params) or not re.fullmatch(r"[\w.+\-*/() ]+", expr):
        raise ValueError(f"value {text!r}: not a number or an expression of {sorted(params)}")
    try:
        v = eval(expr, {"__builtins__": {}}, dict(params))        # only numbers, the params and + - * / ( )
    except (SyntaxError, ZeroDivisionError, TypeError, NameError) as exc:
        raise ValueError(f"value {text!r}: {exc}") from None
    if not isinstance(v, (int, float)) or not math.isfinite(v):
        raise ValueError(f"value {text!r} is not finite")
    return float(v)


def _subckt(text, name):
    """The element lines of subckt name in a netlist (continuations joined, comments dropped)."""
    lines, cur = [], None
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:].strip()
            continue
        lines.append(s)
    for i, s in enumerate(lines):
        tok = s.split()
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == name:
            body = []
            for e in lines[i + 1:]:
                if e.lower().startswith(".ends"):
                    return [t for t in tok[2:] if "=" not in t], body
                body.append(e)
    raise ValueError(f"the netlist holds no subckt {name}")


def dac_output_tau(header, netlist):
    """rx_refdac's output time constant at the header's corner: (R_out, C_out, tau) of one output of a threshold.
    R_out: the Thevenin resistance at the threshold part's (rx_refdac_thr) output p, from its resistors, with every
    transistor drain (the code inverters' outputs), vdd and vss as AC ground; C_out: the capacitors on p there and on
    the parent's (rx_refdac) net of Xmid's p. The slicer's reference gate (about 0.5 fF at tt by benches/rx_refdac.sp's
    .ac, against 82 fF) is left out."""
    params = header_params(header)
    for k in ("rscale", "cscale", "wload"):
        if k not in params:
            raise ValueError(f"{header}: no .param {k}")
    with open(netlist) as fh:
        text = fh.read()
    ports, body = _subckt(text, "rx_refdac_thr")
    if len(ports) < 4 or ports[-4:-2] != ["p", "n"] or ports[-2:] != ["vdd", "vss"]:
        raise ValueError(f"rx_refdac_thr ports {ports}: want ... p n vdd vss")
    ground = {"vdd", "vss", "0"}
    res, cap_p = [], 0.0
    for e in body:
        tok = e.split()
        kind = tok[0][0].lower()
        if kind == "n":
            ground.add(tok[1].lower())
        elif kind == "r":
            res.append((tok[1].lower(), tok[2].lower(), spice_value(tok[3], params)))
        elif kind == "c" and "p" in (tok[1].lower(), tok[2].lower()):
            cap_p += spice_value(tok[3], params)
    nodes = sorted({a for a, b, _ in res} | {b for a, b, _ in res} - ground)
    nodes = [x for x in nodes if x not in ground]
    if "p" not in nodes:
        raise ValueError("rx_refdac_thr: no resistor on its output p")
    idx = {x: i for i, x in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    for a, b, r in res:
        if r <= 0:
            raise ValueError(f"rx_refdac_thr: a resistor of {r} ohm")
        for x, y in ((a, b), (b, a)):
            if x in idx:
                g[idx[x], idx[x]] += 1 / r
                if y in idx:
                    g[idx[x], idx[y]] -= 1 / r
    inj = np.zeros(len(nodes))
    inj[idx["p"]] = 1.0
    try:
        r_out = float(np.linalg.solve(g, inj)[idx["p"]])
    except np.linalg.LinAlgError:
        raise ValueError("rx_refdac_thr: its output p has no resistive path to a driven node") from None
    pports, pbody = _subckt(text, "rx_refdac")
    xmid = [e.split() for e in pbody if e.split()[0].lower() == "xmid"]
    if len(xmid) != 1:
        raise ValueError("rx_refdac: no single instance Xmid of rx_refdac_thr")
    out = xmid[0][1:-1][ports.index("p")].lower()
    for e in pbody:
        tok = e.split()
        if tok[0][0].lower() == "c" and out in (tok[1].lower(), tok[2].lower()):
            cap_p += spice_value(tok[3], params)
    if not (r_out > 0 and cap_p > 0):
        raise ValueError(f"rx_refdac: output {r_out} ohm, {cap_p} F")
    return r_out, cap_p, r_out * cap_p


def build_kick(plan, codes, bench, root, header, netlist, wave_file, ic):
    """The start-up stage's deck: the lane's own circuit from the operating points ic (uic) up to KICK_T_STOP,
    writing the DAC nodes (DAC_NODES) alone."""
    L = circuit(plan, codes, bench, root, header, netlist, with_tx=True)
    L.append("* the references' start-up stage (lane/deck.py KICK_T_STOP): from the two parts' operating points")
    L += _node_lines(".ic", ic)
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
          f"tran 1p {KICK_T_STOP:.6e} 0 {TMAX * 1e12:g}p uic",
          "rusage all",
          f"wrdata {wave_file} " + " ".join(DAC_NODES),
          ".endc",
          f".options klu method={METHOD}",
          ".end"]
    return "\n".join(L) + "\n", list(DAC_NODES)


def kick_offsets(w, ic, tau, t_stop=KICK_T_STOP, nodes=DAC_NODES, limit=KICK_MAX_V):
    """{node name (as ic holds it): kick} of the start-up stage's waveforms w (time, v(node)): each node's T1.75
    average at the stage's end less its start ic[node], carried back to t = 0 with the output's time constant tau:
    (mean - ic) exp(t_m / tau), t_m = t_stop - T1.75 / 2. The lane starts from ic less each kick. A node that the
    waveforms or ic lack, a record that does not reach t_stop, a tau that is not positive or a kick beyond limit is
    an error."""
    if not (isinstance(tau, (int, float)) and math.isfinite(tau) and tau > 0):
        raise ValueError(f"tau = {tau!r}: want a positive time constant")
    t = np.asarray(w["time"], dtype=float)
    if t.size < 2 or t[-1] < t_stop * (1 - 1e-6):
        raise ValueError(f"the start-up stage's record ends at {t[-1] if t.size else 0:.4g} s, before {t_stop:.4g} s")
    t_m = t_stop - T175 / 2
    out = {}
    for n in nodes:
        name = n[2:-1] if n.startswith("v(") and n.endswith(")") else n
        if n.lower() not in w or name not in ic:
            raise ValueError(f"start-up stage: no {n} in its waveforms or its start")
        v = np.asarray(w[n.lower()], dtype=float)
        if not np.all(np.isfinite(v)):
            raise ValueError(f"start-up stage: {n} is not finite")
        k = (waveform.mean(t, v, t_stop - T175, t_stop) - ic[name]) * math.exp(t_m / tau)
        if abs(k) > limit:
            raise ValueError(f"start-up stage: {n} moved {k * 1e3:+.2f} mV (carried to t = 0), beyond the "
                             f"{limit * 1e3:g} mV of a slicer's kickback")
        out[name] = k
    return out
