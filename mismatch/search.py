"""The mismatch bench's transistor decks and its flip search (mismatch/run.py): slicers deciding ramps, DAC and
CTLE operating points, the runner that runs them and adds up their CPU, and the search for a slicer's flip.

Slicer decks (ngspice, the corner's header): a 3.5 GHz clock of 15 ps ramps through 100 ohm, each slicer loaded by
a flop input on q and qb (an inverter each, its output with a local net's wire), the kit's 1 ps maximum step (see
MAX_STEP); inputs from a 1 kohm / 6 fF source (the CTLE's output), references either through rx_refdac's output
impedance (R_SRC_REF, C_REF: 45.6 kohm and 82 fF at tt) from bench sources or straight from a mismatched DAC's
threshold part held at its code (driven_part: its R-2R ladder with its code inverters' outputs as sources at their
operating point). Every deck includes the corner's header and the files of the subcircuits it instantiates only
(mismatch/cells.py).
"""
import concurrent.futures
import os
import re

import numpy as np

from blocks.common import SimError, run_ngspice, write_spiceinit
from mismatch.cells import joined_lines

# The reference DAC's codes: every code range of the bench (pins, code ends, the nominal DAC's codes) follows these
CODE_BITS = 7                 # rx_refdac's code width (model.params.DAC_BITS)
CODE_MAX = 2 ** CODE_BITS - 1
N_CODES = CODE_MAX + 1


T_CLK = 1 / 3.5e9
T_FIRST = 100e-12          # first rising clock edge
T_RAMP = 20e-12            # input steps, half a period before each edge
T_SAMPLE = 0.55 * T_CLK    # q is read this long after each edge (clock-to-q is about 43 ps at ss)
R_SRC_IN, C_IN = "1k", "6f"        # CTLE output stand-in (as benches/rx_slicer.sp)
# rx_slicer's offset trim tr0..tr5: every slicer case gives its trim code ("trim"; mismatch/trim.py: the logic's
# start code 32, where the trim is zero, then the code that the logic's trim found)
TRIM_PINS = 6
# The bench references of the coarse and locating ramps: rx_refdac's own output impedance, taken from the cell as
# sized (cells/rx_refdac.sp): its output resistance (the R-2R ladder's 200k with Ra and Rb, 45.6 kohm by the
# .ac of benches/rx_refdac.sp) and its output capacitance (Co = 82 fF and the output's wire; the slicer's own
# reference gate is in the slicer), both with the corner's spread, as the fine ramps see them through the held DAC.
R_SRC_REF, C_REF = "{45.6k*rscale}", "{82f*cscale+0.15f*wload}"
# The wire of a local net on the outputs of the flop-input stand-ins (inverters on q and qb). The kit's cards carry no
# junction or fringe capacitance, so without it those outputs had only their gate overlap to q: at ff_0p735V_0C the
# coarse ramps (2 ps) stopped with 'timestep too small' as the latch flipped (docs/failures/mismatch-wire-load-stops.md).
LOAD_WIRE = "0.15f*wload"

# Time step. The flips move with the maximum step, by about 0.5 mV a ps on a 50 mV offset (mismatched slicers at
# ss: 50.2 / 50.5 / 52.1 / 55.2 mV at 0.5 / 1 / 2 / 3 ps), so the fine and final ramps run at the kit's 1 ps
# (within 0.3 mV of 0.5 ps); the coarse ramp, which only places the fine one, runs at 2 ps with reltol 1e-4
# (a run that fails with 'timestep too small' is run once more at 1 ps). Tried for the fine ramps and left: Gear at
# 1 ps moved the flips by 0.7 to 1.0 mV from the trapezoidal rule at 0.5 ps, Gear at 1.5 or 2 ps and 2 to 5 ps with
# reltol 1e-4 by more than 1 mV (three mismatched slicers at ss, 0.1 mV ramps).
COARSE = dict(halfwidth=12e-3, step=2e-3, both=False, max_step="2p", reltol=1e-4)
# The locating ramp: before the fine ramps at a slicer's first code, the slicer alone on bench references at that code's
# value (its mismatched DAC's operating point) decides an up ramp of the fine step at the coarse ramp's 2 ps: 8
# decisions, about a third of the CPU of one fine decision each. Its up flip plus LOCATE_TO_FINE_V is where the fine
# ramps are centred. Measured on the 36 slicers of seeds 1..3 at ss_0p665V_100C (their effective thresholds at the
# codes that run ended on, then this deck at 0.5 mV steps up and down): the effective threshold less this up flip
# was +0.26 mV on average, 0.36 mV rms about that, within 1 mV for every slicer; the mean of this deck's up and down
# flips was -0.04 mV off, 0.36 mV rms. The coarse ramp's 2 mV steps, at the target's reference rather than the
# code's, had missed the fine window (+-1.5 mV) for 16 slicers of those 36. In the whole run (20 seeds, 240 slicers,
# ss_0p665V_100C), the fine ramps' effective threshold less this centre, over the 206 slicers measured finely at the
# code they were located at: +0.02 mV on average, 0.30 mV rms, 0.75 mV at worst.
LOCATE = dict(halfwidth=1.5e-3, step=0.5e-3, both=False, max_step="2p", reltol=1e-4)
LOCATE_TO_FINE_V = 0.25e-3
# The first code is chosen once more with the located offset, and located again where it moved, this often at most:
# of those 36 slicers, 11 had moved in the first adaptation from the code chosen with the coarse offset (each then
# measured finely twice), 8 of them mid thresholds, whose offset came from the prediction alone.
LOCATE_CODE_ROUNDS = 2
# The fine ramps: +-1 mV, five values a direction (12 decisions with the presets); a flip outside moves the window by
# 1.5 mV. Every fine measurement is centred by a locating ramp at its code (at a slicer's first code, and at a new code
# after the adaptation moved it). The window was +-1.5 mV (16 decisions) before the locating ramp; at +-1 mV, centred
# at the last effective threshold plus the DAC's step between the two codes, 5 of 11 slicers that moved missed it.
FINAL = dict(halfwidth=1.0e-3, step=0.5e-3, both=True)
MAX_STEP = "1p"
MAX_SHIFTS = 16            # a flip outside its window moves the window this many times at most (24 mV finely)
# One DAC a deck of operating points: 0.16 CPU s an operating point of one rx_refdac, 3.5 s of a deck of ten (a run
# at ss: 80 DACs at 7 codes each took 278 CPU s in decks of ten)
DACS_PER_DECK = 1
# One slicer a deck. A deck of several slicers steps at the union of their regenerations: the same fine ramps
# (16 decisions, 1 ps) cost 3.1 CPU s for one slicer, 3.5 s a slicer in decks of 3, 4.2 in decks of 6, 4.7 in
# decks of 12 and 5.3 in decks of 24 (ss_0p665V_100C, one process at a time, the best of three), with the same
# decisions. A deck's fixed cost, once it includes its own subcircuits only, is about 0.01 CPU s: nothing for a
# group to share (docs/failures/mismatch-bench-cpu.md).
CASES_PER_DECK = 1
# The coarse ramp is left out where the prediction is close: at a reference within COARSE_SKIP_V of zero (the
# reference pair near balance, where SENSITIVITY was measured), the offset missed the prediction by 1.4 mV rms
# (3.75 mV at worst) over the 20 seeds' mid thresholds at ss_0p665V_100C (phase 0, the bench of commit a8f4060),
# against 7 to 8 mV rms (up to 17.7 mV) at the outer references. There the fine ramp starts at the predicted flip.
COARSE_SKIP_V = 40e-3



# ---- flip points and worst cases ---------------------------------------------------------------------------------
class OutOfWindow(Exception):
    """The decisions of a ramp did not change: the flip is above (side +1) or below (side -1) the window."""

    def __init__(self, side):
        super().__init__(f"flip {'above' if side > 0 else 'below'} the window")
        self.side = side


def ramp(centre, halfwidth, step):
    """Uniform ramp values from centre - halfwidth to centre + halfwidth."""
    n = int(round(2 * halfwidth / step)) + 1
    return centre - halfwidth + step * np.arange(n)


def flip_point(values, decisions):
    """Input at which a ramp's decisions flip from 0 to 1 (either ramp direction): from the count of ones, the
    midpoint between the last 0 and the first 1 for a clean step, and the middle of the zone where the decisions
    alternate (the slicer's kickback into its reference makes it dither over about 1 mV). Raises OutOfWindow when
    all decisions are equal, ValueError when the ramp is not uniform or the decisions do not rise with the input
    (a swapped sign, or no order at all: more than a fifth of the (0, 1) pairs out of order)."""
    v = np.asarray(values, dtype=float)
    d = np.asarray(decisions)
    if v.size < 3 or v.size != d.size or not np.all((d == 0) | (d == 1)):
        raise ValueError("a ramp needs at least 3 values and one 0/1 decision each")
    order = np.argsort(v)
    vs, ds = v[order], d[order]
    steps = np.diff(vs)
    step = steps.mean()
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-6 * max(step, 1e-12):
        raise ValueError("ramp values are not uniformly spaced")
    n1 = int(ds.sum())
    if n1 == 0:
        raise OutOfWindow(+1)
    if n1 == ds.size:
        raise OutOfWindow(-1)
    ones_before = np.cumsum(ds)
    inversions = int(np.sum((1 - ds) * ones_before))      # pairs (lower value decided 1, higher decided 0)
    if inversions > max(3, 0.2 * n1 * (ds.size - n1)):
        raise ValueError(f"decisions do not rise with the input ({inversions} inversions)")
    return vs[-1] + step / 2 - n1 * step


def worst(errors):
    """(key, value) of the largest |value| of a dict key -> value; ties go to the first key met."""
    if not errors:
        raise ValueError("no errors to take the worst of")
    best = None
    for k, e in errors.items():
        if not np.isfinite(e):
            raise ValueError(f"error of {k} is not finite")
        if best is None or abs(e) > abs(best[1]):
            best = (k, e)
    return best


def parse_values(text, names):
    """{name: float} from 'name = number' lines of an ngspice log; every name must be there, once, as a number."""
    found = {}
    for m in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)", text, re.M):
        found.setdefault(m.group(1).lower(), []).append(m.group(2))
    out = {}
    for n in names:
        vals = found.get(n.lower())
        if not vals:
            raise SimError(f"no value of {n} in the simulation output")
        try:
            x = float(vals[-1])
        except ValueError:
            raise SimError(f"value of {n} is not a number: '{vals[-1]}'")
        if not np.isfinite(x):
            raise SimError(f"value of {n} is not finite")
        out[n] = x
    return out


# ---- the DAC's threshold part at a held code ---------------------------------------------------------------------
def code_drivers(block):
    """The code inverters' output nodes of a threshold part of rx_refdac (the cell's rx_refdac_thr or a mismatched
    copy): [node] in the order of the block's lines. Each must be the drain of exactly one pmos from vdd and one nmos
    to vss, and the block must hold nothing else than those transistors, resistors and capacitors; anything else is
    another circuit than the one that driven_part stands in for, and raises ValueError."""
    lines = joined_lines(block)
    if not lines or not lines[0].lower().startswith(".subckt") or not lines[-1].lower().startswith(".ends"):
        raise ValueError("not a .subckt block")
    ports = [t.lower() for t in lines[0].split()[2:] if "=" not in t]
    if len(ports) != CODE_BITS + 4 or ports[-2:] != ["vdd", "vss"]:
        raise ValueError(f"threshold part ports {ports}: want {CODE_BITS} code pins, p, n, vdd, vss")
    pull = {}
    for s in lines[1:-1]:
        tok = s.split()
        kind = tok[0][0].upper()
        if kind in "RC":
            continue
        if kind != "N" or len(tok) < 6:
            raise ValueError(f"threshold part holds '{s[:60]}': not a code inverter's transistor, resistor or capacitor")
        d, g, src, b, model = (x.lower() for x in tok[1:6])
        side = "p" if model.startswith("pmos") else "n" if model.startswith("nmos") else None
        if side is None or src != b or src != {"p": "vdd", "n": "vss"}[side]:
            raise ValueError(f"transistor {tok[0]} ({model}, source {src}, bulk {b}) is not a code inverter's")
        if d in ports:
            raise ValueError(f"transistor {tok[0]} drives port {d}")
        got = pull.setdefault(d, {})
        if side in got or (got and got[next(iter(got))] != g):
            raise ValueError(f"node {d}: not one pmos and one nmos on one gate")
        got[side] = g
    nodes = list(pull)
    for d in nodes:
        if set(pull[d]) != {"p", "n"}:
            raise ValueError(f"node {d} is driven by one transistor only")
    if not nodes:
        raise ValueError("no code inverter in the threshold part")
    return nodes


def driven_part(block, name):
    """Text of subckt name (ports p n vdd vss): the threshold part block with each code inverter (code_drivers) left
    out and its output node held by an ideal source at the parameter v_NODE (volts), the ladder, its loads and every
    wire as they are. At a held code the inverters are static: each leg's far end sits at its inverter's output
    voltage, which the DAC's own operating point at that code gives (search.dac_deck with the DAC's parts). What is
    left out is their output resistance (about 1 kohm at nfin=4, against a 400 kohm leg) in the path of the slicer's
    kickback into the ladder, and their own capacitances, which only load those stiff nodes."""
    nodes = code_drivers(block)
    lines = joined_lines(block)
    ports = [t for t in lines[0].split()[2:] if "=" not in t]
    pins = {x.lower() for x in ports[:CODE_BITS]}
    out = [f".subckt {name} {' '.join(ports[CODE_BITS:])} " + " ".join(f"v_{n}=0" for n in nodes),
           f"* {lines[0].split()[1]} with its code inverters as held sources (mismatch/search.py driven_part); "
           "written by mismatch/run.py"]
    out += [f"Vdrv_{n} {n} {ports[-1]} {{v_{n}}}" for n in nodes]
    for s in lines[1:-1]:
        tok = s.split()
        if tok[0][0].upper() == "N":
            continue
        if {x.lower() for x in tok[1:3]} & pins:
            raise ValueError(f"{tok[0]} connects a code pin, which the held part has not")
        out.append(s)
    out.append(".ends")
    return "\n".join(out) + "\n"


# ---- decks -----------------------------------------------------------------------------------------------------
def _pwl(values):
    """PWL text of a decision sequence: value k held across the clock edge k (steps half a period before it)."""
    pts = [(0.0, values[0])]
    for k in range(1, len(values)):
        t0 = T_FIRST + (k - 0.5) * T_CLK
        pts += [(t0, values[k - 1]), (t0 + T_RAMP, values[k])]
    return " ".join(f"{t * 1e12:.3f}p {v * 1e3:.5f}m" for t, v in pts)


def slicer_deck(title, header, cells, cases, dacs, vdd, max_step=None, reltol=None):
    """Deck text of slicers deciding ramps: cases [{name, sub, values, cm_in, ref}] with ref ('cm', v, diff) or
    ('dac', instance, t); dacs [{inst, sub, codes (3 ints), thr, held}]: thr None, sub a whole rx_refdac; thr t,
    sub that DAC's threshold-t part (an rx_refdac_thr, mismatch/draw.py dac_parts) with codes[t] on its pins; with
    held {node: volts} as well, sub is that part held at its code (driven_part, its code inverters' outputs at
    those volts) and has no code pins. cells: the subcircuits' files (mismatch/cells.py). Returns (deck, [meas
    names per case])."""
    n = len(cases[0]["values"])
    if any(len(c["values"]) != n for c in cases):
        raise ValueError("every case of a deck decides the same number of times")
    cms = sorted({round(c["cm_in"], 6) for c in cases})
    L = [f"* {title}",
         "* Written by mismatch/run.py (the mismatch bench's generator); run folder copy, not committed.",
         f".include {header}"] + cells.include_lines([c["sub"] for c in cases] + [d["sub"] for d in dacs])
    if reltol:
        L.append(f".options reltol={reltol:g}")
    L += ["vdd vdd 0 {vdd}", "vtrm_hi trm_hi 0 {vdd}",
         f"vclk ckg 0 pulse(0 {{vdd}} {T_FIRST * 1e12:.3f}p 15p 15p {(T_CLK / 2 - 15e-12) * 1e12:.3f}p "
         f"{T_CLK * 1e12:.3f}p)"]
    for j, cm in enumerate(cms):
        L.append(f"vcmi{j} cmi{j} 0 {cm:.6f}")
    refcms = sorted({(round(c["ref"][1], 6), round(c["ref"][2], 6)) for c in cases if c["ref"][0] == "cm"})
    for j, (cm, diff) in enumerate(refcms):
        L += [f"vcmrp{j} cmrp{j} 0 {cm + diff / 2:.6f}", f"vcmrn{j} cmrn{j} 0 {cm - diff / 2:.6f}"]
    for d in dacs:
        i = d["inst"]
        if d.get("held") is not None:
            # one threshold's part at its code with its code inverters as held sources (driven_part): the ladder
            # that the slicer's reference inputs see, its legs' far ends at the inverters' operating point at
            # that code. With the inverters as transistors the part's 28 static transistors cost as much as the
            # slicer's 32: a fine deck at ss_0p665V_100C 3.1 to 3.9 CPU s with them, 1.5 to 2.1 s held, the same
            # decisions (docs/failures/mismatch-bench-cpu.md)
            if d.get("thr") is None:
                raise ValueError(f"DAC {i}: held sources stand in for one threshold's part only")
            x = "lmh"[d["thr"]]
            vals = " ".join(f"v_{nd}={v:.12g}" for nd, v in d["held"].items())
            L.append(f"x{i} {i}_r{x}p {i}_r{x}n vdd 0 {d['sub']} {vals}")
            continue
        pins = []
        thrs = range(3) if d.get("thr") is None else [d["thr"]]
        for t in thrs:
            for b in range(CODE_BITS):
                pin = f"c_{i}_{t}{b}"
                L.append(f"Rc_{i}_{t}{b} {'vdd' if (d['codes'][t] >> b) & 1 else '0'} {pin} 1k")
                pins.append(pin)
        if d.get("thr") is None:
            L.append(f"x{i} {' '.join(pins)} {i}_rlp {i}_rln {i}_rmp {i}_rmn {i}_rhp {i}_rhn vdd 0 {d['sub']}")
        else:
            # one threshold's part of rx_refdac (its rx_refdac_thr instance): the cell's three parts share only
            # vdd and vss, so its output is the whole DAC's, for a third of its transistors (a slicer's fine ramps
            # with the whole mismatched DAC: 14.4 CPU s, with its threshold's part 6 to 8 s, the same decisions;
            # the slicer alone 3.1 s)
            x = "lmh"[d["thr"]]
            L.append(f"x{i} {' '.join(pins)} {i}_r{x}p {i}_r{x}n vdd 0 {d['sub']}")
    names = []
    for c in cases:
        s = c["name"]
        j = cms.index(round(c["cm_in"], 6))
        half = [v / 2 for v in c["values"]]
        L += [f"vip_{s} ip_{s} cmi{j} pwl({_pwl(half)})",
              f"vin_{s} in_{s} cmi{j} pwl({_pwl([-v for v in half])})",
              f"Rip_{s} ip_{s} inp_{s} {R_SRC_IN}", f"Cip_{s} inp_{s} 0 {C_IN}",
              f"Rin_{s} in_{s} inn_{s} {R_SRC_IN}", f"Cin_{s} inn_{s} 0 {C_IN}",
              f"Rck_{s} ckg ck_{s} 100"]
        if c["ref"][0] == "cm":
            r = refcms.index((round(c["ref"][1], 6), round(c["ref"][2], 6)))
            L += [f"Rrp_{s} cmrp{r} rp_{s} {R_SRC_REF}", f"Crp_{s} rp_{s} 0 {C_REF}",
                  f"Rrn_{s} cmrn{r} rn_{s} {R_SRC_REF}", f"Crn_{s} rn_{s} 0 {C_REF}"]
            refp, refn = f"rp_{s}", f"rn_{s}"
        else:
            i, t = c["ref"][1], c["ref"][2]
            refp, refn = f"{i}_r{'lmh'[t]}p", f"{i}_r{'lmh'[t]}n"
        # the slicer's offset trim: its own six lines trm_<case>_0..5 at the case's code, each through 1 kohm (a
        # logic output) to trm_hi (a 1) or 0; a case without a code is an error, not a slicer at some code
        if "trim" not in c:
            raise ValueError(f"case {s}: no trim code")
        code = c["trim"]
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 1 << TRIM_PINS:
            raise ValueError(f"case {s}: trim code {code} is not 0..{(1 << TRIM_PINS) - 1}")
        trm = [f"trm_{s}_{k}" for k in range(TRIM_PINS)]
        L += [f"Rtrm_{s}_{k} {trm[k]} {'trm_hi' if (code >> k) & 1 else '0'} {{1k*rscale}}" for k in range(TRIM_PINS)]
        L += [f"x{s} inp_{s} inn_{s} {refp} {refn} ck_{s} q_{s} qb_{s} {' '.join(trm)} vdd 0 {c['sub']}",
              f"Nlq1_{s} lq_{s} q_{s} vdd vdd pmos_slvt l=20n nfin=2",
              f"Nlq2_{s} lq_{s} q_{s} 0 0 nmos_slvt l=20n nfin=2",
              f"Nlb1_{s} lb_{s} qb_{s} vdd vdd pmos_slvt l=20n nfin=2",
              f"Nlb2_{s} lb_{s} qb_{s} 0 0 nmos_slvt l=20n nfin=2",
              f"Clq_{s} lq_{s} 0 {{{LOAD_WIRE}}}", f"Clb_{s} lb_{s} 0 {{{LOAD_WIRE}}}"]
        names.append([f"q_{s}_{k}" for k in range(n)])
    t_stop = T_FIRST + (n - 1) * T_CLK + T_SAMPLE + 10e-12
    L += [f".tran 1p {t_stop * 1e12:.3f}p 0 {max_step or MAX_STEP}", ".control", "set noaskquit", "run"]
    for c, nm in zip(cases, names):
        for k in range(n):
            L.append(f"meas tran {nm[k]} find v(q_{c['name']}) at={(T_FIRST + k * T_CLK + T_SAMPLE) * 1e12:.3f}p")
    L += [".endc", ".end", ""]
    return "\n".join(L), names


def dac_deck(title, header, cells, dacs, vdd):
    """Deck text of operating points of DACs [{inst, sub, ops}], ops a list of (code lo, code mid, code hi), the
    same count for every DAC; code pins through 1 kohm from their own sources, each output loaded by a slicer
    reference input (pmos_slvt nfin=8). Returns (deck, names): t_INST_T_CODE = refp - refn, and for a DAC with
    cm set, cm_INST_T_CODE = the outputs' common mode; for a DAC with parts [(instance, [node])] (its three
    threshold parts' instances and their code_drivers), h_INST_T_CODE_NODE = the voltage of that code inverter's
    output, printed to 13 digits into the deck's VALUES_FILE (the held sources of driven_part; in the log, where
    ngspice's notes on stderr land inside stdout's buffered lines, a long list of them came out cut)."""
    n_ops = len(dacs[0]["ops"])
    if any(len(d["ops"]) != n_ops for d in dacs):
        raise ValueError("every DAC of a deck takes the same number of operating points")
    L = [f"* {title}",
         "* Written by mismatch/run.py (the mismatch bench's generator); run folder copy, not committed.",
         f".include {header}"] + cells.include_lines([d["sub"] for d in dacs]) + [
         "vdd vdd 0 {vdd}", "vrep vrep 0 {vdd}"]
    for d in dacs:
        i = d["inst"]
        pins = []
        for t in range(3):
            for b in range(CODE_BITS):
                L += [f"vc_{i}_{t}{b} cg_{i}_{t}{b} 0 0", f"Rc_{i}_{t}{b} cg_{i}_{t}{b} c_{i}_{t}{b} 1k"]
                pins.append(f"c_{i}_{t}{b}")
        outs = [f"{i}_r{x}{s}" for x in "lmh" for s in "pn"]
        L.append(f"x{i} {' '.join(pins)} {' '.join(outs)} vdd 0 {d['sub']}")
        for o in outs:
            L.append(f"Nld_{o} 0 {o} vrep vrep pmos_slvt l=20n nfin=8")
    L += [".control", "set noaskquit", "set numdgt=12"]      # numdgt: print's digits (echo's stay six)
    names = []
    for j in range(n_ops):
        for d in dacs:
            for t in range(3):
                k = d["ops"][j][t]
                if not 0 <= k <= CODE_MAX:
                    raise ValueError(f"code {k} out of range")
                for b in range(CODE_BITS):
                    L.append(f"alter vc_{d['inst']}_{t}{b} dc = {vdd:.6f}" if (k >> b) & 1 else
                             f"alter vc_{d['inst']}_{t}{b} dc = 0")
        L.append("op")
        for d in dacs:
            i = d["inst"]
            for t, x in enumerate("lmh"):
                k = d["ops"][j][t]
                nm = f"t_{i}_{t}_{k}"
                L += [f"let {nm} = v({i}_r{x}p) - v({i}_r{x}n)", f"echo \"{nm} = $&{nm}\""]
                names.append(nm)
                if d.get("cm"):
                    nc = f"cm_{i}_{t}_{k}"
                    L += [f"let {nc} = (v({i}_r{x}p) + v({i}_r{x}n))/2", f"echo \"{nc} = $&{nc}\""]
                    names.append(nc)
                if d.get("parts"):
                    inst, nodes = d["parts"][t]
                    for nd in nodes:
                        nh = f"h_{i}_{t}_{k}_{nd}"
                        L += [f"let {nh} = v(x{i}.{inst}.{nd})", f"print {nh} >> {VALUES_FILE}"]
                        names.append(nh)
        L.append("destroy all")
    L += [".endc", ".end", ""]
    return "\n".join(L), names


def ctle_deck(title, header, cells, subs, pads_v, vdd):
    """Operating point of rx_ctle copies: each subckt of subs (the cell itself or a mismatched copy) with its pad
    held at each of pads_v, every instance with its own vdd/4 ladder (30k / 10k) and 20 uA bias sink. Returns
    (deck, names): l_I_J = outp - outn and cm_I_J = their mean, of subs[I] at pads_v[J]."""
    L = [f"* {title}",
         "* Written by mismatch/run.py (the mismatch bench's generator); run folder copy, not committed.",
         f".include {header}"] + cells.include_lines(subs) + ["vdd vdd 0 {vdd}"]
    names = []
    for i, sub in enumerate(subs):
        for j, v in enumerate(pads_v):
            s = f"{i}_{j}"
            L += [f"vpad{s} pad{s} 0 {v:.6f}",
                  f"Rr1_{s} vdd vref{s} {{30k*rscale}}", f"Rr2_{s} vref{s} 0 {{10k*rscale}}",
                  f"Ib{s} ib{s} 0 20u", f"Rb{s} ib{s} 0 1meg",
                  f"xctle{s} pad{s} vref{s} ib{s} op{s} on{s} 0 vdd 0 {sub}"]
    L += [".control", "set noaskquit", "op"]
    for i in range(len(subs)):
        for j in range(len(pads_v)):
            s = f"{i}_{j}"
            L += [f"let l_{s} = v(op{s}) - v(on{s})", f"echo \"l_{s} = $&l_{s}\"",
                  f"let cm_{s} = (v(op{s}) + v(on{s}))/2", f"echo \"cm_{s} = $&cm_{s}\""]
            names += [f"l_{s}", f"cm_{s}"]
    L += [".endc", ".end", ""]
    return "\n".join(L), names


# ---- running ---------------------------------------------------------------------------------------------------
VALUES_FILE = "values.txt"      # a deck's own file of 'name = value' lines, beside its log (dac_deck's h_ values)


class Runner:
    """Runs decks in numbered folders under d, at most jobs at once, and adds up their CPU seconds."""

    def __init__(self, d, jobs):
        self.d, self.jobs, self.cpu, self.n, self.log = d, jobs, 0.0, 0, []

    def _one(self, name, text, names):
        sub = os.path.join(self.d, name)
        os.makedirs(sub, exist_ok=True)
        write_spiceinit(sub)
        with open(os.path.join(sub, "deck.sp"), "w") as fh:
            fh.write(text)
        log = os.path.join(sub, "deck.log")
        values = os.path.join(sub, VALUES_FILE)
        if os.path.exists(values):
            os.remove(values)
        try:
            cpu = run_ngspice(sub, "deck.sp", log)
        except SimError as e:
            cpu = getattr(e, "cpu", 0.0)
            # ngspice 45 may exit 1 on 'timestep too small' (the message then names only the exit code): read the log
            said = str(e) + (open(log, errors="replace").read() if os.path.exists(log) else "")
            if "timestep too small" not in said.lower() or not re.search(r"^\.tran 1p \S+ 0 [2-9]p$", text, re.M):
                raise
            # the longer maximum step failed here: once more at the kit's 1 ps step (the failed log kept beside)
            os.replace(log, os.path.join(sub, "deck_failed_long_step.log"))
            text = re.sub(r"^\.tran 1p (\S+) 0 [2-9]p$", r".tran 1p \1 0 1p", text, flags=re.M)
            with open(os.path.join(sub, "deck.sp"), "w") as fh:
                fh.write(text)
            cpu += run_ngspice(sub, "deck.sp", log)
        text = open(log, errors="replace").read()
        if os.path.exists(values):
            text += "\n" + open(values, errors="replace").read()
        return cpu, parse_values(text, names)

    def run(self, items):
        """items: [(name, deck text, [names])] -> [values dict] in the same order."""
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs) as ex:
            futs = [ex.submit(self._one, f"{self.n + j:03d}_{nm}", text, names)
                    for j, (nm, text, names) in enumerate(items)]
            out = [f.result() for f in futs]
        self.log += [{"deck": f"{self.n + j:03d}_{nm}", "cpu_s": c} for j, ((nm, _, _), (c, _)) in
                     enumerate(zip(items, out))]
        self.n += len(items)
        self.cpu += sum(c for c, _ in out)
        return [v for _, v in out]


def decide(runner, tag, header, cells, vdd, cases, dacs_of_case, vth, max_step=None, reltol=None):
    """Run cases (each with its ramps) in decks of CASES_PER_DECK; return {case name: [0/1 decisions]}."""
    items, groups = [], []
    for g in range(0, len(cases), CASES_PER_DECK):
        grp = cases[g:g + CASES_PER_DECK]
        dacs = {}
        for c in grp:
            if c["name"] in dacs_of_case:
                d = dacs_of_case[c["name"]]
                dacs[d["inst"]] = d
        deck, names = slicer_deck(f"mismatch bench: {tag}, group {g // CASES_PER_DECK}", header, cells, grp,
                                  list(dacs.values()), vdd, max_step, reltol)
        items.append((f"{tag}_{g // CASES_PER_DECK}", deck, sum(names, [])))
        groups.append((grp, names))
    results = runner.run(items)
    out = {}
    for (grp, names), vals in zip(groups, results):
        for c, nm in zip(grp, names):
            out[c["name"]] = [int(vals[x] > vth) for x in nm]
    return out


def find_flips(runner, tag, header, cells, vdd, cases, centre, window, dacs_of_case=None):
    """Flip point(s) of each case {name, sub, cm_in, ref} around centre[name] with window (halfwidth, step, both):
    returns {name: (up flip, down flip or None)}; a window that misses the flip moves, at most MAX_SHIFTS times."""
    hw0, st, both = window["halfwidth"], window["step"], window["both"]
    centre = dict(centre)
    half = {c["name"]: hw0 for c in cases}            # a case's window widens only when its moves go back
    tried = {c["name"]: [centre[c["name"]]] for c in cases}
    todo = list(cases)
    done = {}
    for attempt in range(MAX_SHIFTS + 1):
        if not todo:
            break
        runs = []
        for c in todo:
            hw = half[c["name"]]
            up = ramp(centre[c["name"]], hw, st)
            seq = [up[0] - hw - 0.02] + list(up)
            if both:
                seq += [up[-1] + hw + 0.02] + list(up[::-1])
            runs.append(dict(c, values=seq))
        dec = {}
        for hw in sorted(set(half[c["name"]] for c in todo)):      # a deck's cases decide equally often
            grp = [r for r in runs if half[r["name"]] == hw]
            dec.update(decide(runner, f"{tag}{attempt}" + ("" if hw == hw0 else f"w{len(grp[0]['values'])}"),
                              header, cells, vdd, grp, dacs_of_case or {}, vdd / 2,
                              window.get("max_step"), window.get("reltol")))
        again = []
        for c in todo:
            hw = half[c["name"]]
            up = ramp(centre[c["name"]], hw, st)
            d = dec[c["name"]]
            n = len(up)
            if d[0] != 0 or (both and d[n + 1] != 1):
                raise SimError(f"{c['name']}: the preset decisions came out wrong ({d[0]}, {d[n + 1] if both else '-'})"
                               "; the slicer does not decide its input")
            try:
                f_up = flip_point(up, d[1:n + 1])
                f_dn = flip_point(up[::-1], d[n + 2:2 * n + 2]) if both else None
                done[c["name"]] = (f_up, f_dn)
            except OutOfWindow as e:
                nm, move = c["name"], e.side * (2 * hw - st)
                if any(abs(centre[nm] + move - x) < st / 4 for x in tried[nm]):
                    # back to a window tried before: the up and the down ramp flip either side of the step between
                    # the two windows (about 1 mV apart: hysteresis, the reference settling in the deck), so each
                    # window holds one of them; next, one window that spans both, on the same grid
                    centre[nm] += move / 2
                    half[nm] = hw + abs(move) / 2
                else:
                    centre[nm] += move
                tried[nm].append(centre[nm])
                again.append(c)
        todo = again
    if todo:
        raise SimError(f"{tag}: no flip found within {MAX_SHIFTS} window moves for {[c['name'] for c in todo]}")
    return done



