#!/usr/bin/env python3
"""Command bench `mismatch`: threshold error after adaptation under device mismatch, at the slow corner.

Mismatch. ASAP7 has no mismatch models, so the bench draws its own: every transistor of the slicers of the phases
under mismatch and of their DAC gets an instance parameter delvtrand = N(0, 1) * 15 mV / sqrt(nfin) (the
specification's 15 mV sigma per fin over the root of the fin count), from numpy.random.default_rng(1000 + k) for
seed_k, k = 1..20, drawn in a fixed order (phase 0..3, slicers low/mid/high then the DAC, each in netlist order, all
four phases drawn even when fewer are simulated, so that a phase's values do not depend on how many are run).
Sign, checked on this kit at ss_0p665V_100C (nfin 8, |Vgs| 0.15 V, |Vds| 0.3 V): delvtrand = +30 mV gave the
drain current of a gate driven 30.0 mV harder, on nmos_slvt (2.04 times the current) and on pmos_slvt (1.72 times);
so a positive delvtrand lowers |Vth| on both, by its own value.
Each mismatched block is a per-instance copy of the cell's subcircuit taken from $SIGNOFF_NETLIST (renamed, nested
subcircuits copied too, every transistor line given its literal delvtrand): the copies show every value in the
deck, need no parameter passing through rx_refdac's nested thresholds, and follow any change of the cells.

Per seed, on transistors (ngspice, the corner's header, 3.5 GHz clock of 15 ps ramps through 100 ohm, each slicer
loaded by a flop input on q and qb (an inverter each, its output with a local net's wire), the kit's 1 ps maximum
step; see MAX_STEP):
1. Offset of each mismatched slicer alone, at the reference it will work at: inputs from a 1 kohm / 6 fF source
   (the CTLE's output) at the CTLE's output common mode for that threshold (the mean of the two adjacent levels'),
   references through 36 kohm / 30 fF (the DAC's output) at the DAC's common mode +- R/2, R = the threshold's
   target less the offset that SENSITIVITY predicts from the draw. Offset = flip - R. (Taken at R = 0, the offset
   missed the slicer's effective threshold at the outer thresholds by up to 13 mV: the signal and reference pairs'
   gains differ by up to about 12 % under mismatch, so the offset moves with the reference.) A coarse ramp up
   (2 mV steps) finds the flip within 2 mV; a fine ramp up and down (0.5 mV steps) gives the flip as the mean of
   the two; a window that misses the flip moves (a bounded count), and a window whose moves go back to one tried
   before widens to span both (the up and the down flip then lie either side of the step between the two).
2. The DAC's transfer: the nominal DAC at all 64 codes, and each mismatched DAC at the codes that the adaptation
   lands on and two either side (operating points, outputs loaded by slicer reference inputs); the adaptation is
   run again on those values until it lands on measured codes (at most three rounds). The other codes of a
   mismatched DAC are the nominal DAC's (its mismatch moves its outputs by microvolts: dac_mismatch_worst_mv).
3. Threshold adaptation on the model: the nominal link of this corner (blocks/link.py's measure_all_link, or the
   stand-in of mismatch/standin.py while that is missing) with that seed's offsets and DAC transfer in
   slicer.offset_v and dac.thr_v of the phases under mismatch, adapted by verif/train.py's train(params, workdir,
   steps=("threshold",)), or by the stand-in of mismatch/standin.py while that is missing.
4. The effective threshold of each mismatched slicer with its mismatched DAC at the adapted codes (the DAC's real
   outputs on the slicers' reference inputs): the input at which the decision flips, a ramp up and down in 0.5 mV
   steps around the model's threshold; the input's common mode as in 1.
Target of threshold t (0 low, 1 mid, 2 high) of phase p: the midpoint between the means of the model's noise-free
sample at phase p's sampling instant over the PRBS7 pattern (127 symbols, 0x7F) for the symbols of level t and of
level t + 1, from the same nominal link parameters that the adaptation uses (the sampling instant: the forwarded
clock's phase + the clock path's delay at the training's delay code + p UI + the phase's error + the slicer's
aperture).
threshold_error_mv = the worst |effective threshold - target| over the seeds, phases and thresholds simulated.
Also printed: seeds, the worst seed / phase / threshold, the offsets' spread and worst, whether an adapted code
reached a code end (0 or 63), the DAC's step and range, and the reference range that the seeds needed: at the
targets (reference_needed_mv) and at the level means either side, which the logic's adaptation tracks with the
slicer itself (reference_needed_levels_mv; beyond the DAC's range the logic pulls the threshold in).
Figures are transistor figures except the targets and the codes, which are the model's (or its stand-in's).
The delay code: the logic trained on the nominal model (threshold adaptation and the delay sweep, verif/train.py)
sets it; every seed's adaptation then runs with that code held, and the targets are taken there (code 32, the
middle code, only with the stand-in).
Phases: by default phase 0 (ck0: three slicers and their DAC) is under mismatch and the other three keep the
nominal link's values; --phases 4 puts all twelve slicers and four DACs under mismatch for about four times the
CPU (one phase: about 16 CPU minutes at ss in all, the ZQ measurement and the training included; --jobs N runs N
decks at once). --link standin uses the stand-in link part while blocks/link.py's
measure_all_link cannot measure (the output says which was used).
"""
import argparse
import concurrent.futures
import inspect
import json
import os
import re
import resource
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from blocks.common import SimError, run_ngspice, signoff_env, write_spiceinit  # noqa: E402
from measure.prbs import prbs7_symbols  # noqa: E402
from model import params as mparams  # noqa: E402
from mismatch import standin  # noqa: E402

SIGMA_PER_FIN_V = 0.015
N_SEEDS = 20
SEEDS = [(f"seed_{k:02d}", 1000 + k) for k in range(1, N_SEEDS + 1)]
DRIVER_CODES_DEFAULT = {"mu0": 25, "mu1": 25, "mu2": 26, "md0": 24, "md1": 24}
DELAY_CODE_DEFAULT = 32
CODE_MAX = 63

T_CLK = 1 / 3.5e9
T_FIRST = 100e-12          # first rising clock edge
T_RAMP = 20e-12            # input steps, half a period before each edge
T_SAMPLE = 0.55 * T_CLK    # q is read this long after each edge (clock-to-q is about 43 ps at ss)
R_SRC_IN, C_IN = "1k", "6f"        # CTLE output stand-in (as benches/rx_slicer.sp)
R_SRC_REF, C_REF = "36k", "30f"    # DAC output stand-in for the offset (benches/rx_slicer.sp)
# The wire of a local net on the outputs of the flop-input stand-ins (inverters on q and qb). The kit's cards carry no
# junction or fringe capacitance, so without it those outputs had only their gate overlap to q: at ff_0p735V_0C the
# coarse ramps (2 ps) stopped with 'timestep too small' as the latch flipped (docs/failures/mismatch-wire-load-stops.md).
LOAD_WIRE = "0.15f*wload"

# Time step. The flips move with the maximum step, by about 0.5 mV a ps on a 50 mV offset (mismatched slicers at
# ss: 50.2 / 50.5 / 52.1 / 55.2 mV at 0.5 / 1 / 2 / 3 ps), so the fine and final ramps run at the kit's 1 ps
# (within 0.3 mV of 0.5 ps); the coarse ramp, which only centres the fine one, runs at 2 ps with reltol 1e-4
# (a run that fails with 'timestep too small' is run once more at 1 ps).
COARSE = dict(halfwidth=12e-3, step=2e-3, both=False, max_step="2p", reltol=1e-4)
FINE = dict(halfwidth=1.5e-3, step=0.5e-3, both=True)
FINAL = dict(halfwidth=1.5e-3, step=0.5e-3, both=True)
MAX_STEP = "1p"
MAX_SHIFTS = 12            # a flip outside its window moves the window this many times at most (30 mV finely)
DACS_PER_DECK = 10
CASES_PER_DECK = 6             # small decks: fewer Newton iterations a slicer than one deck of all


# ---- the draw --------------------------------------------------------------------------------------------------
def draw_delvtrand(rng, nfins, sigma_per_fin=SIGMA_PER_FIN_V):
    """delvtrand of each device: a standard normal draw times sigma_per_fin / sqrt(nfin)."""
    nfins = np.asarray(nfins, dtype=float)
    if nfins.ndim != 1 or np.any(nfins < 1):
        raise ValueError("nfin must be a list of counts >= 1")
    return rng.standard_normal(nfins.size) * sigma_per_fin / np.sqrt(nfins)


# ---- netlist copies ---------------------------------------------------------------------------------------------
def read_subckts(text):
    """{name: (header line, [body lines])} of every .subckt of a netlist (names lower case, '+' lines joined)."""
    lines = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:].strip()
        else:
            lines.append(s)
    subs, cur = {}, None
    for s in lines:
        if not s or s.startswith("*"):
            continue
        low = s.lower()
        if low.startswith(".subckt"):
            if cur is not None:
                raise ValueError(f"nested .subckt at '{s}'")
            cur = (s.split()[1].lower(), s, [])
        elif low.startswith(".ends"):
            if cur is None:
                raise ValueError(".ends without .subckt")
            subs[cur[0]] = (cur[1], cur[2])
            cur = None
        elif cur is not None:
            cur[2].append(s)
    if cur is not None:
        raise ValueError(f"subckt {cur[0]} has no .ends")
    return subs


def _x_target(tok):
    names = [t for t in tok[1:] if "=" not in t]
    return names[-1].lower()


def devices(subs, name, path=""):
    """[(path, model, nfin)] of every transistor under subckt name, in netlist order, nested subckts expanded."""
    if name not in subs:
        raise ValueError(f"no subckt {name} in the netlist")
    out = []
    for line in subs[name][1]:
        tok = line.split()
        kind = tok[0][0].upper()
        if kind == "N":
            m = re.search(r"\bnfin\s*=\s*(\d+)", line, re.I)
            if not m:
                raise ValueError(f"transistor without nfin: '{line}'")
            out.append((path + tok[0], tok[5], int(m.group(1))))
        elif kind == "X" and _x_target(tok) in subs:
            out += devices(subs, _x_target(tok), path + tok[0] + ".")
        elif kind == "M":
            raise ValueError(f"MOSFET line the bench cannot give delvtrand to: '{line}'")
    return out


def mismatched_copy(subs, name, suffix, dvt):
    """Text of a copy of subckt name, renamed name_suffix, whose i-th transistor (devices() order) carries
    delvtrand = dvt[i] volts; the netlist subckts that it instantiates are copied the same way."""
    values = list(dvt)
    pos = [0]
    texts = []

    def copy(sub, new):
        header, body = subs[sub]
        htok = header.split()
        htok[1] = new
        out = [" ".join(htok)]
        for line in body:
            tok = line.split()
            kind = tok[0][0].upper()
            if kind == "N":
                if re.search(r"[;$]", line):
                    raise ValueError(f"inline comment on a transistor line: '{line}'")
                if "delvtrand" in line.lower():
                    raise ValueError(f"transistor already has delvtrand: '{line}'")
                if pos[0] >= len(values):
                    raise ValueError(f"{len(values)} values for more transistors in {name}")
                out.append(f"{line} delvtrand={values[pos[0]]:.6e}")
                pos[0] += 1
            elif kind == "X" and _x_target(tok) in subs:
                child = f"{_x_target(tok)}_{suffix}_{tok[0].lower()}"
                copy(_x_target(tok), child)
                idx = max(i for i, t in enumerate(tok) if "=" not in t)
                tok[idx] = child
                out.append(" ".join(tok))
            else:
                out.append(line)
        out.append(f".ends {new}")
        texts.append("\n".join(out))

    copy(name, f"{name}_{suffix}")
    if pos[0] != len(values):
        raise ValueError(f"{len(values)} values for {pos[0]} transistors in {name}")
    return "\n".join(texts) + "\n"


def seed_draws(rng, slicer_nfins, dac_nfins):
    """{(p, 'slicer', t): dvt, (p, 'dac'): dvt} for the four phases, in the fixed order of the docstring."""
    out = {}
    for p in range(4):
        for t in range(3):
            out[(p, "slicer", t)] = None
        out[(p, "dac")] = None
    for key in out:
        out[key] = draw_delvtrand(rng, slicer_nfins if key[1] == "slicer" else dac_nfins)
    return out


# Offset of rx_slicer per volt of one device's delvtrand, references equal: this bench's ramps on slicers with one
# device at +20 mV and all others at 0, ss_0p665V_100C, 2 ps step, 0.25 mV resolution
# (docs/failures/mismatch-dac-range.md).
# The bench uses it only to centre its first ramp and to choose the reference at which it takes each offset; a
# cell that no longer matches it costs window moves, not accuracy.
SENSITIVITY = {"ni1": 1.0, "ni3": -1.0, "ni2": 0.9625, "ni4": -0.9625, "nlp1": 1.8875, "nlp2": -1.8875,
               "nln1": -0.7375, "nln2": 0.7375, "nr1": -0.1125, "nr2": 0.1125, "nr3": -0.1375, "nr4": 0.1375,
               "nia1": -0.0125, "nib1": 0.0125, "nia2": -0.15, "nib2": 0.15}


def predicted_offset(slicer_devs, dvt):
    """The offset that SENSITIVITY predicts from a slicer's delvtrand (devices() order): sum of s_i * dvt_i."""
    return float(sum(SENSITIVITY.get(d[0].lower(), 0.0) * v for d, v in zip(slicer_devs, dvt)))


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


# ---- the model's targets ---------------------------------------------------------------------------------------
def level_means_v(params, phase, delay_code):
    """Mean of the model's noise-free sample at phase's sampling instant for the symbols of level 0..3, over PRBS7."""
    link, clock = params["link"], params["clock"]
    ui, dt = link["ui_s"], link["dt_s"]
    pulses = np.vstack([np.zeros(len(link["pulses_v"][0])), np.asarray(link["pulses_v"], dtype=float)])
    tp = np.arange(pulses.shape[1]) * dt
    t_s = (clock["fwd_clock_phase_s"] + clock["path_delay_s"][delay_code] + phase * ui
           + clock["phase_error_s"][phase] + params["slicer"]["aperture_s"])

    def p_at(level, t):
        return np.interp(t, tp, pulses[level], left=0.0, right=0.0)

    ks = np.arange(int(np.floor(-t_s / ui)) - 1, int(np.ceil((tp[-1] - t_s) / ui)) + 2)
    k0 = ks[np.argmax([p_at(3, k * ui + t_s) for k in ks])]          # the main cursor
    levels = prbs7_symbols(127)[2]
    x = np.full(127, float(link["levels_v"][0]))
    for m in range(127):
        x[m] += sum(p_at(levels[(m - k) % 127], k * ui + t_s) for k in ks)
    current = levels[(np.arange(127) - k0) % 127]
    means = np.array([x[current == lv].mean() for lv in range(4)])
    if not np.all(np.diff(means) > 0):
        raise ValueError(f"level means at the sampling instant do not rise: {means}")
    return means


def targets_v(params, delay_code):
    """[4][3] targets: midpoints between adjacent levels' means at each phase's sampling instant (model/link.py's
    Link, noise-free, over PRBS7 repeated; this module's own superposition while the model is missing).
    Returns (targets, what computed them, [4][4] the level means)."""
    try:
        from model.link import Link
    except ImportError:
        out, means = np.zeros((4, 3)), np.zeros((4, 4))
        for p in range(4):
            means[p] = level_means_v(params, p, delay_code)
            out[p] = (means[p, :-1] + means[p, 1:]) / 2
        return out, "own superposition (no model/link.py)", means
    levels = np.tile(prbs7_symbols(127)[2], 5)
    q = dict(params)
    q.setdefault("dac", {"thr_v": np.zeros((4, 3, 64)).tolist()})        # decisions are not used here
    q.setdefault("noise", {"rj_rms_s": 0.0, "rj_paths": 0, "vn_rms_v": 0.0})
    _, info = Link(q).sample(levels, np.full((4, 3), 32), delay_code, seed=None)
    keep = info["symbol"] >= 127                  # a whole pattern of history behind every sample
    out, means = np.zeros((4, 3)), np.zeros((4, 4))
    for p in range(4):
        sel = keep & (info["phase"] == p)
        lv = levels[info["symbol"][sel]]
        v = info["v"][sel]
        m = np.array([v[lv == a].mean() for a in range(4)])
        if not np.all(np.diff(m) > 0) or sel.sum() < 127:
            raise ValueError(f"phase {p}: level means at the sampling instant {m} over {sel.sum()} samples")
        out[p], means[p] = (m[:-1] + m[1:]) / 2, m
    return out, "model/link.py Link.sample, noise-free", means


# ---- decks -----------------------------------------------------------------------------------------------------
def _pwl(values):
    """PWL text of a decision sequence: value k held across the clock edge k (steps half a period before it)."""
    pts = [(0.0, values[0])]
    for k in range(1, len(values)):
        t0 = T_FIRST + (k - 0.5) * T_CLK
        pts += [(t0, values[k - 1]), (t0 + T_RAMP, values[k])]
    return " ".join(f"{t * 1e12:.3f}p {v * 1e3:.5f}m" for t, v in pts)


def slicer_deck(title, header, netlist, mm_file, cases, dacs, vdd, max_step=None, reltol=None):
    """Deck text of slicers deciding ramps: cases [{name, sub, values, cm_in, ref}] with ref ('cm', v, diff) or
    ('dac', instance, t); dacs [{inst, sub, codes (3 ints)}]. Returns (deck, [meas names per case])."""
    n = len(cases[0]["values"])
    if any(len(c["values"]) != n for c in cases):
        raise ValueError("every case of a deck decides the same number of times")
    cms = sorted({round(c["cm_in"], 6) for c in cases})
    L = [f"* {title}",
         "* Written by mismatch/run.py (the mismatch bench's generator); run folder copy, not committed.",
         f".include {header}", f".include {netlist}", f".include {mm_file}"]
    if reltol:
        L.append(f".options reltol={reltol:g}")
    L += ["vdd vdd 0 {vdd}",
         f"vclk ckg 0 pulse(0 {{vdd}} {T_FIRST * 1e12:.3f}p 15p 15p {(T_CLK / 2 - 15e-12) * 1e12:.3f}p "
         f"{T_CLK * 1e12:.3f}p)"]
    for j, cm in enumerate(cms):
        L.append(f"vcmi{j} cmi{j} 0 {cm:.6f}")
    refcms = sorted({(round(c["ref"][1], 6), round(c["ref"][2], 6)) for c in cases if c["ref"][0] == "cm"})
    for j, (cm, diff) in enumerate(refcms):
        L += [f"vcmrp{j} cmrp{j} 0 {cm + diff / 2:.6f}", f"vcmrn{j} cmrn{j} 0 {cm - diff / 2:.6f}"]
    for d in dacs:
        i = d["inst"]
        pins = []
        for t in range(3):
            for b in range(6):
                pin = f"c_{i}_{t}{b}"
                L.append(f"Rc_{i}_{t}{b} {'vdd' if (d['codes'][t] >> b) & 1 else '0'} {pin} 1k")
                pins.append(pin)
        L.append(f"x{i} {' '.join(pins)} {i}_rlp {i}_rln {i}_rmp {i}_rmn {i}_rhp {i}_rhn vdd 0 {d['sub']}")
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
        L += [f"x{s} inp_{s} inn_{s} {refp} {refn} ck_{s} q_{s} qb_{s} vdd 0 {c['sub']}",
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


def dac_deck(title, header, netlist, mm_file, dacs, vdd):
    """Deck text of operating points of DACs [{inst, sub, ops}], ops a list of (code lo, code mid, code hi), the
    same count for every DAC; code pins through 1 kohm from their own sources, each output loaded by a slicer
    reference input (pmos_slvt nfin=8). Returns (deck, names): t_INST_T_CODE = refp - refn, and for a DAC with
    cm set, cm_INST_T_CODE = the outputs' common mode."""
    n_ops = len(dacs[0]["ops"])
    if any(len(d["ops"]) != n_ops for d in dacs):
        raise ValueError("every DAC of a deck takes the same number of operating points")
    L = [f"* {title}",
         "* Written by mismatch/run.py (the mismatch bench's generator); run folder copy, not committed.",
         f".include {header}", f".include {netlist}", f".include {mm_file}",
         "vdd vdd 0 {vdd}", "vrep vrep 0 {vdd}"]
    for d in dacs:
        i = d["inst"]
        pins = []
        for t in range(3):
            for b in range(6):
                L += [f"vc_{i}_{t}{b} cg_{i}_{t}{b} 0 0", f"Rc_{i}_{t}{b} cg_{i}_{t}{b} c_{i}_{t}{b} 1k"]
                pins.append(f"c_{i}_{t}{b}")
        outs = [f"{i}_r{x}{s}" for x in "lmh" for s in "pn"]
        L.append(f"x{i} {' '.join(pins)} {' '.join(outs)} vdd 0 {d['sub']}")
        for o in outs:
            L.append(f"Nld_{o} 0 {o} vrep vrep pmos_slvt l=20n nfin=8")
    L += [".control", "set noaskquit"]
    names = []
    for j in range(n_ops):
        for d in dacs:
            for t in range(3):
                k = d["ops"][j][t]
                if not 0 <= k <= CODE_MAX:
                    raise ValueError(f"code {k} out of range")
                for b in range(6):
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
        L.append("destroy all")
    L += [".endc", ".end", ""]
    return "\n".join(L), names


def ctle_deck(title, header, netlist, vdd):
    """Operating point of rx_ctle with its input held at 0, vdd/6, vdd/3, vdd/2 and vdd/4 (five copies, each with
    its own vdd/4 ladder and 20 uA bias sink). Returns (deck, names)."""
    fr = [0.0, 1 / 6, 1 / 3, 1 / 2, 1 / 4]
    L = [f"* {title}",
         "* Written by mismatch/run.py (the mismatch bench's generator); run folder copy, not committed.",
         f".include {header}", f".include {netlist}", "vdd vdd 0 {vdd}"]
    names = []
    for j, f in enumerate(fr):
        L += [f"vpad{j} pad{j} 0 {f * vdd:.6f}",
              f"Rr1_{j} vdd vref{j} {{30k*rscale}}", f"Rr2_{j} vref{j} 0 {{10k*rscale}}",
              f"Ib{j} ib{j} 0 20u", f"Rb{j} ib{j} 0 1meg",
              f"xctle{j} pad{j} vref{j} ib{j} op{j} on{j} vdd 0 rx_ctle"]
    L += [".control", "set noaskquit", "op"]
    for j in range(len(fr)):
        L += [f"let l_{j} = v(op{j}) - v(on{j})", f"echo \"l_{j} = $&l_{j}\"",
              f"let cm_{j} = (v(op{j}) + v(on{j}))/2", f"echo \"cm_{j} = $&cm_{j}\""]
        names += [f"l_{j}", f"cm_{j}"]
    L += [".endc", ".end", ""]
    return "\n".join(L), names


# ---- running ---------------------------------------------------------------------------------------------------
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
        try:
            cpu = run_ngspice(sub, "deck.sp", log)
        except SimError as e:
            # ngspice 45 may exit 1 on 'timestep too small' (the message then names only the exit code): read the log
            said = str(e) + (open(log, errors="replace").read() if os.path.exists(log) else "")
            if "timestep too small" not in said.lower() or not re.search(r"^\.tran 1p \S+ 0 [2-9]p$", text, re.M):
                raise
            # the longer maximum step failed here: once more at the kit's 1 ps step (the failed log kept beside)
            os.replace(log, os.path.join(sub, "deck_failed_long_step.log"))
            text = re.sub(r"^\.tran 1p (\S+) 0 [2-9]p$", r".tran 1p \1 0 1p", text, flags=re.M)
            with open(os.path.join(sub, "deck.sp"), "w") as fh:
                fh.write(text)
            cpu = run_ngspice(sub, "deck.sp", log)
        return cpu, parse_values(open(log, errors="replace").read(), names)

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


def decide(runner, tag, header, netlist, mm_file, vdd, cases, dacs_of_case, vth, max_step=None, reltol=None):
    """Run cases (each with its ramps) in decks of CASES_PER_DECK; return {case name: [0/1 decisions]}."""
    items, groups = [], []
    for g in range(0, len(cases), CASES_PER_DECK):
        grp = cases[g:g + CASES_PER_DECK]
        dacs = {}
        for c in grp:
            if c["name"] in dacs_of_case:
                d = dacs_of_case[c["name"]]
                dacs[d["inst"]] = d
        deck, names = slicer_deck(f"mismatch bench: {tag}, group {g // CASES_PER_DECK}", header, netlist,
                                  mm_file, grp, list(dacs.values()), vdd, max_step, reltol)
        items.append((f"{tag}_{g // CASES_PER_DECK}", deck, sum(names, [])))
        groups.append((grp, names))
    results = runner.run(items)
    out = {}
    for (grp, names), vals in zip(groups, results):
        for c, nm in zip(grp, names):
            out[c["name"]] = [int(vals[x] > vth) for x in nm]
    return out


def find_flips(runner, tag, header, netlist, mm_file, vdd, cases, centre, window, dacs_of_case=None):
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
                              header, netlist, mm_file, vdd, grp, dacs_of_case or {}, vdd / 2,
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


# ---- the bench -------------------------------------------------------------------------------------------------
def nominal_link(header, netlist, runner, d, vdd, corner, use_link=True):
    """The nominal link params of this corner and where they came from, and the CTLE's DC levels and common modes
    of the bench's own operating point. Part zq from blocks/zq.py's measure_zq when the project has it (the
    training's runner validates every part); part link (and dac, slicer, clock) from blocks/link.py's
    measure_all_link at the driver codes of model/zq.py's solve_three_point on that zq part; the stand-in of
    mismatch/standin.py for what is missing."""
    deck, names = ctle_deck("mismatch bench: rx_ctle DC levels and common mode", header, netlist, vdd)
    vals = runner.run([("ctle_op", deck, names)])[0]
    lv = np.array([vals[f"l_{j}"] for j in range(4)])
    cm = np.array([vals[f"cm_{j}"] for j in range(5)])
    p = {"corner": corner, "vdd": vdd, "source": "mismatch/run.py"}
    notes = []
    codes, trim = dict(DRIVER_CODES_DEFAULT), None
    try:
        from blocks.zq import measure_zq
        from model.zq import solve_three_point
    except ImportError:
        notes.append("no zq part (no blocks/zq.py measure_zq); driver codes 25 25 26 24 24")
    else:
        sub = os.path.join(d, "zq")
        os.makedirs(sub, exist_ok=True)
        p["zq"] = measure_zq(header, netlist, sub, vdd)
        sol = solve_three_point(p)
        codes, trim = {b: int(sol[b]) for b in DRIVER_CODES_DEFAULT}, sol.get("term_trim")
        notes.append(f"zq part from blocks/zq.py measure_zq; driver codes {codes}, trim {trim} from "
                     "model/zq.py solve_three_point")
    try:
        if not use_link:
            raise ImportError("the stand-in was asked for")
        from blocks.link import measure_all_link
    except ImportError as e:
        why = "asked for (--link standin)" if not use_link else f"no blocks/link.py measure_all_link: {e}"
        sp = standin.standin_link_params(lv, vdd, corner)
        for part in ("link", "slicer", "clock", "noise"):
            p[part] = sp[part]
        notes.append(f"link, slicer, clock: stand-in (mismatch/standin.py; {why})")
    else:
        sub = os.path.join(d, "link")
        os.makedirs(sub, exist_ok=True)
        p.update(measure_all_link(header, netlist, sub, vdd, codes, term_trim=trim))
        p["vdd"], p["corner"] = vdd, corner
        notes.append(f"link, dac, slicer, clock from blocks/link.py measure_all_link at those codes")
    return p, "; ".join(notes), lv, cm


def adaptation(params):
    """(train function or None for the stand-in, what it is): verif/train.py's train when the project has it and
    the params carry every part its runner validates."""
    try:
        from verif.train import train
    except ImportError:
        return None, "stand-in (mismatch/standin.py: nearest code to the target; no verif/train.py)"
    if "zq" not in params:
        return None, "stand-in (mismatch/standin.py: nearest code to the target; verif/train.py needs a zq part)"
    kw = {"ndq": 1} if "ndq" in inspect.signature(train).parameters else {}
    return (lambda ps, wd, steps=("threshold",), overrides=None:
            train(ps, wd, steps=steps, seed=1, overrides=overrides, **kw)), \
        f"verif/train.py train(steps=('threshold',), seed=1{', ndq=1' if kw else ''}, the delay code held)"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--header")
    ap.add_argument("--netlist")
    ap.add_argument("--dir")
    ap.add_argument("--phases", type=int, default=1, choices=[1, 2, 3, 4],
                    help="phases under mismatch (0..phases-1); 1 keeps the run near 10 CPU minutes")
    ap.add_argument("--seeds", type=int, default=N_SEEDS, help="first N of the fixed seeds (20 for the row)")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("MISMATCH_JOBS", "1")),
                    help="ngspice runs at once")
    ap.add_argument("--link", choices=["auto", "standin"], default="auto",
                    help="auto: blocks/link.py measure_all_link when the project has it; standin: the stand-in "
                         "of mismatch/standin.py (named in the output)")
    a = ap.parse_args(argv)
    t_wall = time.time()
    try:
        header, netlist, d, corner, vdd_env = signoff_env(a.header, a.netlist, a.dir)
        vdd = read_vdd(header, vdd_env)
        runner = Runner(d, a.jobs)
        phases = list(range(a.phases))
        seeds = SEEDS[:a.seeds]
        keys = [(n, p, t) for n, _ in seeds for p in phases for t in range(3)]

        def tag(n, p, t=None):
            return n.replace("seed_", "s") + f"p{p}" + ("" if t is None else f"t{t}")

        subs = read_subckts(open(netlist).read())
        sl_devs, dac_devs = devices(subs, "rx_slicer"), devices(subs, "rx_refdac")
        draws = {n: seed_draws(np.random.default_rng(s), [x[2] for x in sl_devs], [x[2] for x in dac_devs])
                 for n, s in seeds}
        mm = ["* mismatched copies of rx_slicer and rx_refdac (delvtrand in volts), written by mismatch/run.py"]
        for n, _ in seeds:
            for p in phases:
                for t in range(3):
                    mm.append(mismatched_copy(subs, "rx_slicer", tag(n, p, t), draws[n][(p, "slicer", t)]))
                mm.append(mismatched_copy(subs, "rx_refdac", tag(n, p), draws[n][(p, "dac")]))
        mm_file = os.path.join(d, "mismatched_cells.sp")
        with open(mm_file, "w") as fh:
            fh.write("\n".join(mm))

        # the nominal link, the CTLE's common mode, the nominal DAC at 64 codes, the targets
        params, link_from, ctle_lv, ctle_cm = nominal_link(header, netlist, runner, d, vdd, corner,
                                                           use_link=a.link == "auto")
        cm_thr = [(ctle_cm[t] + ctle_cm[t + 1]) / 2 for t in range(3)]
        deck, names = dac_deck("mismatch bench: nominal DAC at 64 codes", header, netlist, mm_file,
                               [{"inst": "dnom", "sub": "rx_refdac", "cm": True,
                                 "ops": [(k, k, k) for k in range(64)]}], vdd)
        vals = runner.run([("dac_nominal", deck, names)])[0]
        thr_nom = np.array([[vals[f"t_dnom_{t}_{k}"] for k in range(64)] for t in range(3)])
        dac_cm = float(np.mean([vals[f"cm_dnom_1_{k}"] for k in (31, 32)]))
        if np.any(np.diff(thr_nom, axis=1) <= 0):
            raise SimError("nominal DAC: transfer not monotonic")
        params = json.loads(json.dumps(params))
        if "thr_v" not in params.get("dac", {}):
            params.setdefault("dac", {})["thr_v"] = np.repeat(thr_nom[None], 4, axis=0).tolist()
        mparams.validate(params, ["link", "dac", "slicer", "clock"])
        if "noise" not in params:
            params["noise"] = standin.standin_link_params(ctle_lv, vdd, corner)["noise"]
        train, train_from = adaptation(params)
        delay_code = DELAY_CODE_DEFAULT
        if train is not None:
            # the delay code that the logic's own training finds on the nominal model, held for every seed
            try:
                nominal = train(params, os.path.join(d, "train_nominal"), steps=("threshold", "delay"))
            except RuntimeError as e:
                raise SimError(f"nominal training could not run: {e}")
            if nominal.get("status") != "pass":
                raise SimError(f"nominal training ended {nominal.get('fail_step')} {nominal.get('fail_reason')}")
            delay_code = int(nominal["delay"])
        tgt, tgt_from, lvl_means = targets_v(params, delay_code)

        # slicer offsets at the reference each slicer will work at (its target less its predicted offset)
        cases, centre, r_op, pred = [], {}, {}, {}
        for n, p, t in keys:
            cn = "o" + tag(n, p, t)
            pred[(n, p, t)] = predicted_offset(sl_devs, draws[n][(p, "slicer", t)])
            r_op[(n, p, t)] = float(tgt[p, t] - pred[(n, p, t)])
            cases.append({"name": cn, "sub": "rx_slicer_" + tag(n, p, t), "cm_in": cm_thr[t],
                          "ref": ("cm", dac_cm, r_op[(n, p, t)])})
            centre[cn] = tgt[p, t]
        coarse = find_flips(runner, "coarse", header, netlist, mm_file, vdd, cases, centre, COARSE)
        fine = find_flips(runner, "fine", header, netlist, mm_file, vdd, cases,
                          {k: v[0] for k, v in coarse.items()}, FINE)
        offset = {k: (fine["o" + tag(*k)][0] + fine["o" + tag(*k)][1]) / 2 - r_op[k] for k in keys}
        hyst = {k: fine["o" + tag(*k)][0] - fine["o" + tag(*k)][1] for k in keys}

        # adaptation on the model; each mismatched DAC measured at the codes that the nearest-code rule gives on
        # the nominal DAC and three either side, then at any code the adaptation lands on that is not measured yet
        thr_mm = {(n, p): thr_nom.copy() for n, _ in seeds for p in phases}
        measured = {(n, p): [set(), set(), set()] for n, _ in seeds for p in phases}
        code_end_fail = []

        def seed_params(n):
            ps = json.loads(json.dumps(params))
            for p in phases:
                ps["dac"]["thr_v"][p] = thr_mm[(n, p)].tolist()
                ps["slicer"]["offset_v"][p] = [offset[(n, p, t)] for t in range(3)]
            return ps

        def adapt(n):
            ps = seed_params(n)
            wd = os.path.join(d, "train_" + n)
            os.makedirs(wd, exist_ok=True)
            if train is None:
                res = standin.standin_train(ps, wd, steps=("threshold",), targets_v=tgt, delay_code=delay_code)
            else:
                try:
                    res = train(ps, wd, overrides={"delay": delay_code})
                except RuntimeError as e:
                    raise SimError(f"{n}: the training could not run: {e}")
            c = np.asarray(res.get("dac"), dtype=int)
            if c.shape != (4, 3) or np.any(c < 0) or np.any(c > CODE_MAX):
                raise SimError(f"{n}: adaptation returned codes {res.get('dac')}")
            if res.get("status") != "pass":
                if res.get("fail_step") == "threshold" and res.get("fail_code") == 4:
                    code_end_fail.append(n)          # the logic stopped at a code end: counted, codes judged
                else:
                    raise SimError(f"{n}: threshold adaptation failed: {res.get('fail_step')} "
                                   f"{res.get('fail_reason')}")
            return c

        def measure_dacs(want_codes, rnd):
            want = []
            for (n, p), need in want_codes.items():
                need = [sorted(set(x) - measured[(n, p)][t]) for t, x in enumerate(need)]
                if not any(need):
                    continue
                m = max(len(x) for x in need)
                ops = [tuple(need[t][min(j, len(need[t]) - 1)] if need[t] else int(min(measured[(n, p)][t]))
                             for t in range(3)) for j in range(m)]
                want.append({"inst": "d" + tag(n, p), "sub": "rx_refdac_" + tag(n, p), "ops": ops, "key": (n, p)})
            if not want:
                return
            m = max(len(w["ops"]) for w in want)
            for w in want:
                w["ops"] += [w["ops"][-1]] * (m - len(w["ops"]))
            items = []
            for g in range(0, len(want), DACS_PER_DECK):
                deck, names = dac_deck(f"mismatch bench: mismatched DACs, round {rnd}", header, netlist,
                                       mm_file, want[g:g + DACS_PER_DECK], vdd)
                items.append((f"dac_mm{rnd}_{g // DACS_PER_DECK}", deck, names))
            vals = {}
            for v in runner.run(items):
                vals.update(v)
            for w in want:
                for op in w["ops"]:
                    for t in range(3):
                        thr_mm[w["key"]][t, op[t]] = vals[f"t_{w['inst']}_{t}_{op[t]}"]
                        measured[w["key"]][t].add(op[t])

        guess = {n: standin.nearest_codes(seed_params(n)["dac"]["thr_v"], seed_params(n)["slicer"]["offset_v"],
                                          tgt) for n, _ in seeds}
        measure_dacs({(n, p): [[min(max(int(guess[n][p, t]) + j, 0), CODE_MAX) for j in range(-3, 4)]
                               for t in range(3)] for n, _ in seeds for p in phases}, 0)
        for rnd in range(1, 4):
            code_end_fail.clear()
            codes = {n: adapt(n) for n, _ in seeds}
            missing = {(n, p): [[int(codes[n][p, t])] for t in range(3)] for n, _ in seeds for p in phases
                       if any(codes[n][p, t] not in measured[(n, p)][t] for t in range(3))}
            if not missing:
                break
            measure_dacs(missing, rnd)
        else:
            raise SimError("the adaptation kept landing on codes not measured after three rounds")
        dac_dev = max(abs(thr_mm[(n, p)][t, k] - thr_nom[t, k])
                      for (n, p), ms in measured.items() for t in range(3) for k in ms[t])
        eff_model = {(n, p, t): thr_mm[(n, p)][t, codes[n][p, t]] + offset[(n, p, t)] for n, p, t in keys}

        # effective thresholds on transistors: mismatched DAC at the adapted codes with its mismatched slicers
        cases, centre, dac_of = [], {}, {}
        for n, p, t in keys:
            dac = {"inst": "d" + tag(n, p), "sub": "rx_refdac_" + tag(n, p), "codes": codes[n][p].tolist()}
            cn = "e" + tag(n, p, t)
            cases.append({"name": cn, "sub": "rx_slicer_" + tag(n, p, t), "cm_in": cm_thr[t],
                          "ref": ("dac", dac["inst"], t)})
            centre[cn] = eff_model[(n, p, t)]
            dac_of[cn] = dac
        final = find_flips(runner, "final", header, netlist, mm_file, vdd, cases, centre, FINAL, dac_of)

        # figures
        eff = {k: (final["e" + tag(*k)][0] + final["e" + tag(*k)][1]) / 2 for k in keys}
        err = {k: eff[k] - tgt[k[1], k[2]] for k in keys}
        (wn, wp, wt), werr = worst(err)
        (on, op_, ot), woff = worst(offset)
        offs = np.array([offset[k] for k in keys])
        allc = np.array([codes[n][p] for n, _ in seeds for p in phases])
        step = float((thr_nom[:, -1] - thr_nom[:, 0]).mean() / CODE_MAX)
        need = max(abs(tgt[p, t] - offset[(n, p, t)]) for n, p, t in keys)
        # a slicer that tracks a level's median (the logic's adaptation) needs the DAC at that level less its offset
        need_lvl = max(abs(lvl_means[p, a] - offset[(n, p, t)]) for n, p, t in keys for a in (t, t + 1))
        gap = worst({k: eff[k] - eff_model[k] for k in keys})
        corr = float(np.corrcoef([pred[k] for k in keys], offs)[0, 1])

        record = {
            "corner": corner, "vdd": vdd, "link_params_from": link_from, "adaptation": train_from,
            "delay_code_for_targets": delay_code, "targets_from": tgt_from, "phases": phases,
            "seeds": [s for s, _ in seeds],
            "sigma_per_fin_v": SIGMA_PER_FIN_V, "ctle_levels_v": ctle_lv.tolist(), "ctle_cm_v": ctle_cm.tolist(),
            "dac_cm_v": dac_cm, "targets_v": tgt.tolist(), "level_means_v": lvl_means.tolist(),
            "dac_thr_nominal_v": thr_nom.tolist(),
            "dac_mismatch_worst_v": dac_dev,
            "per_slicer": {f"{n}/p{p}/t{t}": {
                "offset_v": offset[(n, p, t)], "reference_v": r_op[(n, p, t)], "hysteresis_v": hyst[(n, p, t)],
                "predicted_offset_v": pred[(n, p, t)], "code": int(codes[n][p, t]),
                "dac_at_code_v": float(thr_mm[(n, p)][t, codes[n][p, t]]),
                "model_threshold_v": float(eff_model[(n, p, t)]), "effective_threshold_v": eff[(n, p, t)],
                "error_v": err[(n, p, t)]} for n, p, t in keys},
            "decks": runner.log, "cpu_s": runner.cpu, "adaptation_code_end_failures": code_end_fail,
        }
        with open(os.path.join(d, "mismatch.json"), "w") as fh:
            json.dump(record, fh, indent=1)
        with open(os.path.join(d, "delvtrand.json"), "w") as fh:
            json.dump({n: {"_".join(str(x) for x in k): v.tolist() for k, v in dr.items()}
                       for n, dr in draws.items()}, fh)

        note = sys.stderr             # the notes hold '=' signs: kept off the figures' stream
        print(f"mismatch: link params: {link_from}", file=note)
        print(f"mismatch: adaptation: {train_from}; targets at delay code {delay_code} by {tgt_from}", file=note)
        print(f"mismatch: phases under mismatch: {phases} (three slicers and their DAC each), seeds "
              f"{seeds[0][0]}..{seeds[-1][0]}; transistors except targets and codes (model)", file=note)
        print(f"threshold_error_mv = {abs(werr) * 1e3:.3f}")
        print(f"seeds = {len(seeds)}")
        print(f"phases_mismatched = {len(phases)}")
        print(f"slicers_mismatched = {len(keys)}")
        print(f"worst_seed = {int(wn[5:])}")
        print(f"worst_phase = {wp}")
        print(f"worst_threshold = {wt}")
        print(f"worst_error_signed_mv = {werr * 1e3:.3f}")
        print(f"worst_offset_mv = {woff * 1e3:.3f}")
        print(f"worst_offset_seed = {int(on[5:])}")
        print(f"worst_offset_threshold = {ot}")
        print(f"offset_sigma_mv = {offs.std(ddof=1) * 1e3:.3f}")
        print(f"offset_mean_mv = {offs.mean() * 1e3:.3f}")
        print(f"offset_prediction_correlation = {corr:.3f}")
        print(f"hysteresis_worst_mv = {worst(hyst)[1] * 1e3:.3f}")
        print(f"model_vs_transistor_worst_mv = {gap[1] * 1e3:.3f}")
        print(f"dac_mismatch_worst_mv = {dac_dev * 1e3:.4f}")
        print(f"code_end_reached = {int(allc.min() == 0 or allc.max() == CODE_MAX or bool(code_end_fail))}")
        print(f"adaptation_code_end_failures = {len(code_end_fail)}")
        print(f"code_margin_min = {int(min(allc.min(), CODE_MAX - allc.max()))}")
        print(f"code_min = {int(allc.min())}")
        print(f"code_max = {int(allc.max())}")
        print(f"dac_step_mv = {step * 1e3:.3f}")
        print(f"dac_half_step_mv = {step * 1e3 / 2:.3f}")
        print(f"dac_range_lo_mv = {thr_nom[:, 0].max() * 1e3:.2f}")
        print(f"dac_range_hi_mv = {thr_nom[:, -1].min() * 1e3:.2f}")
        print(f"reference_needed_mv = {need * 1e3:.2f}")
        print(f"reference_needed_levels_mv = {need_lvl * 1e3:.2f}")
        for p in phases:
            for t in range(3):
                print(f"target_p{p}_t{t}_mv = {tgt[p, t] * 1e3:.3f}")
        for t in range(3):
            print(f"ctle_cm_t{t}_mv = {cm_thr[t] * 1e3:.2f}")
        print(f"dac_cm_mv = {dac_cm * 1e3:.2f}")
        ru_c, ru_s = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
        print(f"cpu_bench_decks_s = {runner.cpu:.1f}")
        print(f"cpu_s = {ru_c.ru_utime + ru_c.ru_stime + ru_s.ru_utime + ru_s.ru_stime:.1f}")
        print(f"wall_s = {time.time() - t_wall:.1f}")
    except (SimError, ValueError, mparams.ParamsError, OSError, RuntimeError) as e:
        # RuntimeError: what the measurement and training parts raise (blocks/link.py, blocks/zq.py, verif/)
        print(f"mismatch: FAILED: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    return 0


def read_vdd(header, fallback):
    """vdd from the corner header's .param line (the header, not the environment, is what the decks use)."""
    m = re.search(r"^\s*\.param\s+.*\bvdd\s*=\s*([0-9.eE+-]+)", open(header).read(), re.M | re.I)
    return float(m.group(1)) if m else fallback


if __name__ == "__main__":
    sys.exit(main())
