"""ZQ block measurements of one corner (transistors): part zq of the model's parameters, and the calibrated
driver's output impedance, levels and far-end RLM at given codes.

Each function takes (header, netlist, run_dir, vdd, ...), writes its own ngspice decks in run_dir that .include
the corner's header and the cells' netlist, runs them (blocks/common.py) and raises common.SimError when a
simulation fails or MeasureError when a figure can not be taken from what it wrote.

measure_zq(header, netlist, d, vdd, r_zq=50.0) -> dict (model/params.py, part zq):
  v_pad, i_pu_full [3][N], i_md0_full, i_md1_full: the replica tx_driver at code 31, each branch alone (its input
      held on by a bench source through 100 ohm, the other branches' inputs off), its pad swept 0..vdd by a DC
      source; a pull-up's current is out of the branch into the pad, a pull-down's from the pad into the branch.
      The same branch at code 16 (mu0 and md0) must carry 16/31 of the code-31 current within 1 % wherever the
      current is over a tenth of its largest (the model's premise: a branch's conductance is proportional to its
      code); otherwise MeasureError.
  refs_v [3]: the zq_comparator's references after its transmission gates (node ref) at rsel = 0, 1, 2, from the
      operating point of the comparator deck; refs_tap_v [3] the ladder taps (optional key).
  comparator_offset_v: the mean over the three references of the input-referred offset from a short transient at
      the comparator's own clock (218.75 MHz, 15 ps edges through 100 ohm; the pad through 25 ohm || 200 fF; out
      loaded by an inverter): decision 0 at -5 mV, decisions 1..9 from -2 to +2 mV in 0.5 mV steps around the
      ideal reference; the flip point is half-way between the two decisions around it (+-0.25 mV), the offset is
      the flip less refs_v. comparator_offsets_v [3] (optional key) holds the three; a flip outside the ramp is a
      MeasureError. The ramp goes up only, to keep the CPU small: benches/zq_comparator.sp ramps both ways and
      finds no hysteresis at its 0.25 mV resolution. Gear at a 2 ps step in windows around the clock's edges, up
      to 20 ps between them (comparator_deck).
  term_v_pad [M], term_i [32][M]: the current into rx_term (en high) at each trim code, pad swept 0..vdd.
  code_max 31, r_zq_ohm.
measure_driver(header, netlist, d, vdd, codes, term_trim) -> dict:
  zout_ohm [4], zout_min_ohm, zout_max_ohm: the transistor tx_driver at the codes (mu0 mu1 mu2 md0 md1), its inputs
      static at each level, pad loaded by 50 ohm (exact: the channel's impedance); two operating points with a test
      current from -0.5 to +0.5 mA into the pad (11 operating points of one DC sweep), Zout = 1 / (1 / (dV / dI)
      - 1 / 50) with dV/dI the slope of a least-squares line through them (zout_from_sweep): the small-signal
      impedance that a reflection sees at that level, as benches/tx_driver.sp takes it from +-0.5 mA, but not
      set by one operating point's solver tolerance (two points of one sweep differed by 0.1 ohm at level 3);
  levels_near_v [4]: the pad at each level into 50 ohm (test current 0);
  levels_far_v [4], rlm: the driver through channel_dq (channel/channel.sp, pads included) into rx_term at
      term_trim (en high), the far pad at DC (operating points), RLM = min(A, B, C) / mean(A, B, C)
      (measure.pam4.rlm); rlm_near the same of levels_near_v.
verify_zq_codes(header, netlist, d, vdd, cases, r_zq=50.0) -> list: the transistor replica driver, ZQ resistor,
  rx_term (where a case enables it) and zq_comparator at given codes, one decision each after a reset half a clock
  period before it, to set beside the model's decisions (ZqPath.compare) at the codes around each search's flip.
"""
import os
import re
import resource
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from blocks import common                  # noqa: E402
from measure import pam4                   # noqa: E402
from model.params import TERM_CODES, TERM_TRIM_BITS   # noqa: E402
from measure.wrdata import read_table, WaveformError   # noqa: E402
from lane.deck import DRV_INPUTS, drv_input_on        # noqa: E402

BRANCHES = ("mu0", "mu1", "mu2", "md0", "md1")
CODE_MAX = 31
R_LOAD = 50.0          # the near-end load of the Zout operating points (exact)
I_TEST = 0.5e-3        # the test current of the Zout operating points
N_PAD = 36             # points of the branch and termination sweeps over 0..vdd (20 mV apart: linear
                       # interpolation between them is within 1e-4 of the current, the curves being smooth)
PROP_TOL = 0.01        # code proportionality: code 16 within 1 % of 16/31 of code 31
# the comparator's transient
T_ZQ = 1 / 218.75e6    # zq_clk: 875 MHz / 4
T0_ZQ = 2e-9           # first rising edge (mid-swing)
RAMP_MV = [-5.0] + [-2.0 + 0.5 * k for k in range(9)]
# the PAM4 encoder (docs/interfaces.md): branch inputs on at each level
LEVEL_ON = [dict(md0=1, md1=1), dict(mu0=1, md0=1), dict(mu0=1, mu1=1, md1=1), dict(mu0=1, mu1=1, mu2=1)]


MeasureError = common.MeasureError


# --------------------------------------------------------------------------------------------------------------
# arithmetic (tested in tests/test_blocks_zq.py)
# --------------------------------------------------------------------------------------------------------------
def zout_from_points(v_plus, v_minus, i_test, r_load):
    """Output impedance from two operating points with +i_test and -i_test into the pad, loaded by r_load:
    the pad sees Zout || r_load, so Zout = 1 / (1 / (dV / dI) - 1 / r_load)."""
    if not i_test > 0 or not r_load > 0:
        raise MeasureError(f"zout: test current {i_test} and load {r_load} must be positive")
    r_par = (v_plus - v_minus) / (2 * i_test)
    if not np.isfinite(r_par) or r_par <= 0:
        raise MeasureError(f"zout: dV/dI = {r_par} ohm is not a positive resistance (swapped points?)")
    g = 1 / r_par - 1 / r_load
    if g <= 0:
        raise MeasureError(f"zout: dV/dI = {r_par:.4g} ohm is not below the load {r_load:.4g} ohm")
    return float(1 / g)


def zout_from_sweep(i_test, v_pad, r_load):
    """Output impedance from a sweep of test currents into the pad (loaded by r_load): the slope dV/dI of a
    least-squares line through all the points is Zout || r_load. The same small-signal figure as two points,
    but no one operating point's solver tolerance (a few uV) sets it."""
    i = np.asarray(i_test, dtype=float)
    v = np.asarray(v_pad, dtype=float)
    if i.size != v.size or i.size < 2 or not np.all(np.isfinite(v)) or np.ptp(i) <= 0:
        raise MeasureError(f"zout: {i.size} test currents, {v.size} pad voltages")
    slope = np.polyfit(i, v, 1)[0]
    return zout_from_points(slope * I_TEST, -slope * I_TEST, I_TEST, r_load)


def flip_point(values_mv, outs, rising):
    """The input at which a ramp of decisions flips: values_mv the inputs of consecutive decisions (rising or
    falling), outs their decisions (0/1). rising: the ramp goes up and out must go 0 -> 1 once; else down and
    1 -> 0. Returns the mid-point between the last decision before the flip and the first after it."""
    v = np.asarray(values_mv, dtype=float)
    o = np.asarray(outs)
    if v.size != o.size or v.size < 2:
        raise MeasureError(f"flip_point: {v.size} inputs, {o.size} decisions")
    if not set(np.unique(o)) <= {0, 1}:
        raise MeasureError(f"flip_point: decisions {o.tolist()} are not 0/1")
    step = np.diff(v)
    if not (np.all(step > 0) if rising else np.all(step < 0)):
        raise MeasureError(f"flip_point: inputs {v.tolist()} do not {'rise' if rising else 'fall'}")
    before, after = (0, 1) if rising else (1, 0)
    if o[0] != before or o[-1] != after:
        raise MeasureError(f"flip_point: decisions {o.tolist()} do not flip inside the ramp "
                           f"{v[0]:+.3g}..{v[-1]:+.3g} mV")
    k = int(np.argmax(o == after))
    if np.any(o[k:] != after):
        raise MeasureError(f"flip_point: decisions {o.tolist()} flip more than once")
    return float((v[k - 1] + v[k]) / 2)


def check_proportional(i_full, i_part, code, code_max=CODE_MAX, tol=PROP_TOL, what="branch"):
    """Raise MeasureError unless i_part = code/code_max * i_full within tol wherever |i_full| is over a tenth of
    its largest; returns the worst relative error."""
    a = np.asarray(i_full, dtype=float)
    b = np.asarray(i_part, dtype=float)
    if a.shape != b.shape or a.size == 0:
        raise MeasureError(f"{what}: tables of {a.shape} and {b.shape} points")
    big = np.abs(a) > 0.1 * np.max(np.abs(a))
    if not np.any(big) or np.max(np.abs(a)) <= 0:
        raise MeasureError(f"{what}: the code-{code_max} current is zero")
    err = b[big] / (a[big] * code / code_max) - 1
    worst = float(np.max(np.abs(err)))
    if worst > tol:
        raise MeasureError(f"{what}: code {code} carries {1 + err[np.argmax(np.abs(err))]:.4f} of {code}/{code_max} "
                           f"of the code-{code_max} current (tolerance {tol:.0%}): the branch is not proportional "
                           f"to its code")
    return worst


def read_dc_table(path, expect):
    """{name: array} of a wrdata file of a DC sweep (wr_singlescale, wr_vecnames): the scale first, then the
    vectors named in expect (lower case), each finite."""
    try:
        header, data = read_table(path)
    except WaveformError as exc:
        raise MeasureError(str(exc)) from None
    names = [h.lower() for h in header]
    out = {n: data[:, k] for k, n in enumerate(names)}
    missing = [e for e in expect if e.lower() not in out]
    if missing:
        raise MeasureError(f"{path}: vectors missing: {', '.join(missing)}")
    for e in expect:
        if not np.all(np.isfinite(out[e.lower()])):
            raise MeasureError(f"{path}: {e} is not finite")
    out["scale"] = data[:, 0]
    return out


NUM = common.NUM
read_figures = common.read_figures


# --------------------------------------------------------------------------------------------------------------
# deck pieces
# --------------------------------------------------------------------------------------------------------------
def _hdr(header, netlist, title, channel=False):
    L = [f"* {title} (blocks/zq.py)", f".include {header}", f".include {netlist}"]
    if channel:
        L.append(f".include {os.path.join(ROOT, 'channel', 'channel.sp')}")
    return L


def _run(d, name, text):
    path = os.path.join(d, name + ".sp")
    with open(path, "w") as fh:
        fh.write(text)
    return common.run_ngspice(d, path, os.path.join(d, name + ".log"))


def _bits(value, n):
    return [(int(value) >> k) & 1 for k in range(n)]


def driver_instance(name, pad, codes, on, vdd_node, hi="chi"):
    """Lines of a tx_driver instance with static codes (dict branch -> 0..31) and its branch inputs held by bench
    sources through 100 ohm (on: dict branch -> 0/1): the five true inputs and the pull-ups' complements."""
    L = []
    for b in BRANCHES:
        c = int(codes.get(b, 0))
        if not 0 <= c <= CODE_MAX:
            raise MeasureError(f"code of {b} = {c} is outside 0..{CODE_MAX}")
    for x in DRV_INPUTS:
        L.append(f"V{name}_{x} {name}_{x}s 0 {{vdd*{drv_input_on(x, on)}}}")
        L.append(f"R{name}_{x} {name}_{x}s {name}_{x} 100")
    code_nodes = " ".join(hi if bit else "0" for b in BRANCHES for bit in _bits(codes.get(b, 0), 5))
    ins = " ".join(f"{name}_{x}" for x in DRV_INPUTS)
    L.append(f"X{name} {ins} {code_nodes} {pad} {vdd_node} 0 tx_driver")
    return L


def rx_term_ports(netlist):
    """The ports of rx_term in the netlist; it must be 'pad en t0 .. t4 vdd vss' (the trimmed termination)."""
    text = open(netlist).read()
    m = re.search(r"^\.subckt\s+rx_term\s+([^\n]*(?:\n\+[^\n]*)*)", text, flags=re.M | re.I)
    if not m:
        raise common.SimError(f"{netlist}: no .subckt rx_term")
    ports = [p for p in m.group(1).replace("\n+", " ").split() if "=" not in p]
    want = ["pad", "en"] + [f"t{k}" for k in range(TERM_TRIM_BITS)] + ["vdd", "vss"]
    if ports != want:
        raise common.SimError(f"rx_term ports {ports}: the ZQ measurements need '{' '.join(want)}'")
    return ports


def term_instance(name, pad, trim, vdd_node, hi="chi"):
    if trim is None or int(trim) != trim or not 0 <= int(trim) < TERM_CODES:
        raise MeasureError(f"term_trim must be an integer 0..{TERM_CODES - 1}, got {trim!r}")
    t = " ".join(hi if b else "0" for b in _bits(trim, TERM_TRIM_BITS))
    return f"X{name} {pad} {hi} {t} {vdd_node} 0 rx_term"


# The drivers' operating point: plain Newton from the initial guess converges in a few tens of iterations, where
# ngspice's default first try, gmin stepping, took about 1000 (22 s of a 24 s deck); source stepping stays as the
# fallback. The results agree within 1 nA.
DC_OPTIONS = ".options klu gminsteps=0"


def _sweep_control(src, v_end, n, out_file, vectors):
    step = v_end / (n - 1)
    return [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
            f"dc {src} 0 {v_end + step / 2:.9g} {step:.9g}",
            f"wrdata {out_file} " + " ".join(vectors), ".endc", DC_OPTIONS]


# --------------------------------------------------------------------------------------------------------------
# measure_zq
# --------------------------------------------------------------------------------------------------------------
def branch_iv_deck(header, netlist, vdd, out_file):
    """Each branch alone at code 31 (and mu0, md0 at code 16), pads tied to one swept source through ammeters."""
    L = _hdr(header, netlist, "ZQ replica driver: branch I-V at code 31, each branch alone")
    L += ["Vdd vdd 0 {vdd}", "Vchi chi 0 {vdd}", "Vpad psw 0 0"]
    cases = [(b, b, CODE_MAX) for b in BRANCHES] + [("mu0_16", "mu0", 16), ("md0_16", "md0", 16)]
    vec = []
    for name, b, c in cases:
        L.append(f"Vm_{name} p_{name} psw 0")
        L += driver_instance(f"d{name}", f"p_{name}", {b: c}, {b: 1}, "vdd")
        vec.append(f"i(vm_{name})")
    L += _sweep_control("vpad", vdd, N_PAD, out_file, vec)
    L.append(".end")
    return "\n".join(L) + "\n", cases


def term_iv_deck(header, netlist, vdd, out_file):
    L = _hdr(header, netlist, "ZQ replica termination: I-V at each trim code, en high")
    L += ["Vdd vdd 0 {vdd}", "Vchi chi 0 {vdd}", "Vpad psw 0 0"]
    vec = []
    for t in range(TERM_CODES):
        L.append(f"Vm_t{t} psw p_t{t} 0")
        L.append(term_instance(f"t{t}", f"p_t{t}", t, "vdd"))
        vec.append(f"i(vm_t{t})")
    L += _sweep_control("vpad", vdd, N_PAD, out_file, vec)
    L.append(".end")
    return "\n".join(L) + "\n"


# The comparator's regeneration is stiff for the kit's models: a 5 ps maximum step stops with "timestep too
# small" after a clock edge; at 2 ps it still happens about once in a few hundred decisions, with the
# trapezoidal rule or gear, at a point that moves with the step sequence (docs/failures/zq_comparator-time-step.md).
# A run that stops is run again at 1.5 ps, then 1 ps.
TRAN_OPTIONS = ".options method=gear"
TMAX = (2e-12, 1.5e-12, 1e-12)


def _run_tran(d, name, make):
    """Run the deck make(tmax) at tmax = 2 ps, and again at 1.5 and 1 ps if ngspice stops with "timestep too small"
    (the step sequence then differs; seen about once in a few hundred decisions); the CPU of all. tmax is the
    deck's largest step where the comparator moves: throughout in verify_deck, in the windows around the clock's
    edges in comparator_deck."""
    cpu = 0.0
    for k, tmax in enumerate(TMAX):
        t0 = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            return cpu + _run(d, name, make(tmax))
        except common.SimError as exc:
            t1 = resource.getrusage(resource.RUSAGE_CHILDREN)
            cpu += (t1.ru_utime - t0.ru_utime) + (t1.ru_stime - t0.ru_stime)
            if "timestep too small" not in open(os.path.join(d, name + ".log"), errors="replace").read().lower() \
                    or k == len(TMAX) - 1:
                raise
            os.replace(os.path.join(d, name + ".log"), os.path.join(d, f"{name}.tmax{tmax * 1e12:.1f}p.log"))
            print(f"blocks/zq.py: {name} stopped at a {tmax * 1e12:.1f} ps step ({exc}); again at "
                  f"{TMAX[k + 1] * 1e12:.1f} ps", file=sys.stderr)


# The ramp's transient: the 2 ps step only where the comparator moves, ngspice's own step control between
# (docs/failures/zq_comparator-ramp-cpu.md). At a 2 ps maximum step throughout (the deck before this, transistors)
# ngspice's LTE control never asked for less than 2 ps away from the sources' corners and the first steps: 22890
# points in 46 ns, so all of each 4.57 ns period went at 2 ps although the comparator moves in a tenth of it. In
# that deck's runs at ss_0p665V_100C (ff_0p735V_0C) the comparator's nodes (tl, xa, xb, oa, ob, san, sbn, outb,
# out) move faster than 1 mV/ps from the clock's ramp (7.5 ps before the mid-swing edge) to 62 ps (42 ps) after a
# rising edge, faster than 0.1 mV/ps to 83 ps (58 ps); after a falling edge (reset, kickback into zqi and ref,
# the pad's next input 10 ps either side of the edge) faster than 1 mV/ps to 62 ps (42 ps), the last of them the
# tail node tl, which then decays slowly (0.1 mV/ps at 230 ps at ss).
# So a window around each edge (STEP_WINDOW_RISE, STEP_WINDOW_FALL) keeps the step at tmax (2 ps; 1.5 and 1 ps
# when _run_tran runs the deck again) by a bench PWL source on a node of its own (Vbk into 1 kohm, coupled to
# nothing) whose corners lie at most tmax apart across each window: ngspice ends a step on every source corner (a
# breakpoint), so no step there spans more than tmax. After a corner ngspice starts again from a tenth of the
# corner interval at order 1 and at most doubles the step, so each 2 ps interval takes about four steps (at most
# 1.06 ps, 0.42 ps on the mean): finer than the 2 ps steps before; the windows take two thirds of the points.
# Between the windows Gear with its LTE control integrates the pad's and the references' RC settling (0.6 ns time
# constants) at steps up to TMAX_IDLE. Against the 2 ps deck (this change's runs at tt_0p70V_25C, ss_0p665V_100C,
# ff_0p735V_0C, transistors): every decision, offset and ZQ loop code the same, zqi - ref 10 ps before each
# rising edge within 0.44 uV, 27.5 / 28.5 / 26.6 CPU s against 87.6 / 69.3 / 82.7 on the shared machine.
STEP_WINDOW_RISE = (-10e-12, 100e-12)  # around each rising edge (mid-swing): from before the clock's 15 ps ramp
                                       # to 17 ps past the 83 ps at ss above (the regeneration and the SR latch)
STEP_WINDOW_FALL = (-20e-12, 70e-12)   # around each falling edge: the pad's corners at +-10 ps, reset, kickback
TMAX_IDLE = 20e-12                     # zqi - ref at the edges within 0.44 uV of the 2 ps deck; 50 ps: 2.9 uV
                                       # for 12 % less CPU (tt_0p70V_25C, this change's runs)
T_CLK_EDGE = 15e-12                    # the ramp clock's 0-100 % edges


def pulse_edges(td, tr, tf, pw, per, t_stop):
    """Mid-swing times (rising, falling) of a periodic SPICE pulse(v1 v2 td tr tf pw per) before t_stop."""
    if not (per > 0 and tr > 0 and tf > 0 and pw >= 0 and tr + pw + tf <= per):
        raise MeasureError(f"pulse: td {td} tr {tr} tf {tf} pw {pw} per {per} is not a periodic pulse")
    rise, fall = [], []
    k = 0
    while td + k * per < t_stop:
        if td + k * per + tr / 2 < t_stop:
            rise.append(td + k * per + tr / 2)
        if td + k * per + tr + pw + tf / 2 < t_stop:
            fall.append(td + k * per + tr + pw + tf / 2)
        k += 1
    return rise, fall


def window_corners(rise, fall, step, t_stop, win_rise=None, win_fall=None):
    """Corner times of the breakpoint source: each window (edge + win[0] .. edge + win[1], within 0 .. t_stop)
    divided evenly into intervals of at most step, its ends included. Overlapping windows are an error."""
    win_rise, win_fall = win_rise or STEP_WINDOW_RISE, win_fall or STEP_WINDOW_FALL
    if not step > 0:
        raise MeasureError(f"window_corners: step {step}")
    spans = sorted((max(te + a, 0.0), min(te + b, t_stop)) for edges, (a, b) in ((rise, win_rise),
                                                                               (fall, win_fall)) for te in edges)
    out = []
    for lo, hi in spans:
        if hi <= lo:
            continue
        if out and lo <= out[-1]:
            raise MeasureError(f"window_corners: the window from {lo:.6e} s overlaps the one before it")
        k = max(1, int(np.ceil((hi - lo) / step - 1e-6)))
        out += [lo + (hi - lo) * i / k for i in range(k + 1)]
    return out


def _spice_numbers(text, what):
    """The numbers of a source's argument list, each written out in full (a SPICE scale suffix is an error)."""
    out = []
    for tok in text.split():
        if not re.fullmatch(NUM, tok):
            raise MeasureError(f"check_step_windows: '{tok}' in the {what} is not a plain number")
        out.append(float(tok))
    return out


def check_step_windows(deck, step, win_rise=None, win_fall=None):
    """The deck's breakpoint source (Vbk, pwl) against its clock (Vclk, pulse) and its tran line: every window
    around every edge of the clock before the transient's end must lie within corners no more than step apart
    (a corner at or before the window's start, one at or after its end or the end of the transient). Raises
    MeasureError otherwise, or when a line is missing or can not be read."""
    win_rise, win_fall = win_rise or STEP_WINDOW_RISE, win_fall or STEP_WINDOW_FALL
    text = re.sub(r"\n\+", " ", deck)
    clk = re.search(r"^Vclk\s+\S+\s+\S+\s+pulse\(\s*\S+\s+\S+\s+([^)]*)\)", text, flags=re.M | re.I)
    bk = re.search(r"^Vbk\s+\S+\s+\S+\s+pwl\(([^)]*)\)", text, flags=re.M | re.I)
    tran = re.search(r"^tran\s+\S+\s+(\S+)", text, flags=re.M | re.I)
    if not (clk and bk and tran):
        raise MeasureError("check_step_windows: the deck has no "
                           + ", ".join(n for n, m in (("Vclk pulse", clk), ("Vbk pwl", bk), ("tran", tran)) if not m))
    p = _spice_numbers(clk.group(1), "clock's pulse")
    v = _spice_numbers(bk.group(1), "breakpoint source's pwl")
    if len(p) != 5 or len(v) < 4 or len(v) % 2:
        raise MeasureError(f"check_step_windows: pulse timing {p}, {len(v)} pwl numbers")
    t_stop = float(tran.group(1))
    c = np.array(v[0::2])
    if np.any(np.diff(c) <= 0):
        raise MeasureError("check_step_windows: the pwl corners do not rise")
    rise, fall = pulse_edges(*p, t_stop)
    if not rise:
        raise MeasureError("check_step_windows: no clock edge before the end of the transient")
    tol = 1e-16          # the corners are written to 12 digits (1e-20 s at 46 ns)
    for edges, (a, b), what in ((rise, win_rise, "rising"), (fall, win_fall, "falling")):
        for te in edges:
            lo, hi = max(te + a, 0.0), min(te + b, t_stop)
            i0 = np.nonzero(c <= lo + tol)[0]
            i1 = np.nonzero(c >= hi - tol)[0]
            if not i0.size or not i1.size:
                raise MeasureError(f"check_step_windows: no corners around the {what} edge at {te:.6e} s")
            gaps = np.diff(c[i0[-1]:i1[0] + 1])
            if gaps.size == 0 or np.max(gaps) > step * (1 + 1e-6):
                raise MeasureError(f"check_step_windows: the {what} edge at {te:.6e} s has corners up to "
                                   f"{np.max(gaps, initial=0) * 1e12:.3g} ps apart (at most {step * 1e12:.3g} ps)")
    return len(rise), len(fall)


def comparator_deck(header, netlist, vdd, out_file, tmax=TMAX[0], centres=None, op_only=False):
    """Three zq_comparators (rsel 0, 1, 2), each pad through 25 ohm || 200 fF ramped around centres[k] (volts: the
    references as an operating point of the same deck found them; vdd/6, vdd/3, vdd/2 when not given). op_only:
    the operating point alone (the references and taps), no transient. tmax: the largest step in the windows
    around the clock's edges (above); TMAX_IDLE between them."""
    L = _hdr(header, netlist, "ZQ comparator: references and offset, 218.75 MHz clock")
    n = len(RAMP_MV)
    t_stop = T0_ZQ + (n - 0.5) * T_ZQ
    # the clock's timing as written (6 digits), from which the windows are placed
    td, tr, pw, per = (float(f"{x:.6e}") for x in (T0_ZQ - T_CLK_EDGE / 2, T_CLK_EDGE, T_ZQ / 2 - T_CLK_EDGE, T_ZQ))
    L += ["Vdd vdd 0 {vdd}", f"Vclk ckg 0 pulse(0 {{vdd}} {td:.6e} {tr:.6e} {tr:.6e} {pw:.6e} {per:.6e})"]
    for k in range(3):
        frac = (6, 3, 2)[k]
        r0, r1 = (k == 1), (k == 2)
        L += [f"Vr0_{k} r0g{k} 0 {{vdd*{int(r0)}}}", f"Rr0_{k} r0g{k} rs0_{k} 1k",
              f"Vr1_{k} r1g{k} 0 {{vdd*{int(r1)}}}", f"Rr1_{k} r1g{k} rs1_{k} 1k",
              f"Rclk{k} ckg clk{k} 100"]
        # the input of decision j holds from half a period before edge j to half a period after it
        pts = []
        for j, mv in enumerate(RAMP_MV):
            ta = 0.0 if j == 0 else T0_ZQ + (j - 0.5) * T_ZQ + 10e-12
            tb = T0_ZQ + (j + 0.5) * T_ZQ - 10e-12
            pts += [(ta, mv), (tb, mv)]
        centre = f"vdd/{frac}" if centres is None else f"{centres[k]:.9g}"
        pw_ = " ".join(f"{t:.6e} {{{centre}+{mv * 1e-3:.6e}}}" for t, mv in pts)
        L += [f"Vz{k} zg{k} 0 pwl({pw_})", f"Rz{k} zg{k} zq{k} 25", f"Cz{k} zq{k} 0 {{200f*cscale}}",
              f"Xc{k} zq{k} rs0_{k} rs1_{k} clk{k} out{k} vdd 0 zq_comparator",
              f"Nlp{k} lo{k} out{k} vdd vdd pmos_lvt l=20n nfin=2",
              f"Nln{k} lo{k} out{k} 0 0 nmos_lvt l=20n nfin=2",
              f".ic v(out{k})=0"]
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "op"]
    for k, tap in enumerate(("t1", "t2", "t3")):
        L += [f"let x = v(xc{k}.ref)", f'echo "ref{k}_v = $&x"',
              f"let x = v(xc{k}.{tap})", f'echo "tap{k}_v = $&x"']
    if op_only:
        L += [".endc", TRAN_OPTIONS, ".end"]
        return "\n".join(L) + "\n", t_stop
    # the breakpoint source (above), before .control
    corners = window_corners(*pulse_edges(td, tr, tr, pw, per, t_stop), tmax, t_stop)
    pairs = [f"{t:.12e} 0" for t in corners]
    i_ctl = L.index(".control")
    L[i_ctl:i_ctl] = (["Vbk bk 0 pwl(" + " ".join(pairs[:8])]
                      + ["+ " + " ".join(pairs[i:i + 8]) for i in range(8, len(pairs), 8)]
                      + ["+ )", "Rbk bk 0 1k"])
    L += [f"tran 1p {t_stop:.6e} 0 {TMAX_IDLE:.3g}", f"wrdata {out_file} v(out0) v(out1) v(out2) v(clk0)",
          ".endc", TRAN_OPTIONS, ".end"]
    text = "\n".join(L) + "\n"
    check_step_windows(text, tmax)
    return text, t_stop


def decisions(t, out, vdd, n, t0=T0_ZQ, period=T_ZQ):
    """The comparator's decision of edges 0..n-1: out sampled 0.4 period after each rising edge."""
    ts = t0 + (np.arange(n) + 0.4) * period
    if t[-1] < ts[-1]:
        raise MeasureError(f"the transient ends at {t[-1]:.4g} s, before decision {n - 1}")
    v = np.interp(ts, t, out)
    if np.any(np.abs(v - vdd / 2) < 0.3 * vdd):
        raise MeasureError(f"comparator output not at a logic level at a decision: {np.round(v, 3).tolist()}")
    return (v > vdd / 2).astype(int)


def comparator_flip(outs):
    """The flip point (mV from the ramp's centre) of one ramp of decisions (RAMP_MV: -5 mV, then -2 to +2 mV
    in 0.5 mV steps)."""
    o = np.asarray(outs)
    if o.size != len(RAMP_MV) or o[0] != 0:
        raise MeasureError(f"comparator decisions {o.tolist()}: the -5 mV decision is not 0")
    return flip_point(RAMP_MV[1:], o[1:], rising=True)


def measure_zq(header, netlist, d, vdd, r_zq=50.0):
    os.makedirs(d, exist_ok=True)
    common.write_spiceinit(d)
    rx_term_ports(netlist)
    cpu = 0.0
    # branch I-V
    text, cases = branch_iv_deck(header, netlist, vdd, "branch_iv.txt")
    cpu += _run(d, "branch_iv", text)
    tab = read_dc_table(os.path.join(d, "branch_iv.txt"), [f"i(vm_{c[0]})" for c in cases])
    v_pad = tab["scale"]
    if v_pad.size != N_PAD or abs(v_pad[0]) > 1e-6 or abs(v_pad[-1] - vdd) > 1e-6:
        raise MeasureError(f"branch sweep: {v_pad.size} points over {v_pad[0]:.4g}..{v_pad[-1]:.4g} V")
    cur = {c[0]: tab[f"i(vm_{c[0]})"] for c in cases}
    for b in ("md0", "md1", "md0_16"):
        cur[b] = -cur[b]                      # from the pad into the pull-down
    # the other branches are off but leak (a few uA at ss): a branch's table carries that, under 1 % of it
    for b in ("mu0", "mu1", "mu2"):
        if not (cur[b][0] > 0 and np.all(cur[b] >= -0.01 * cur[b][0])):
            raise MeasureError(f"pull-up {b} at code 31 does not source current into the pad")
    for b in ("md0", "md1"):
        if not (cur[b][-1] > 0 and np.all(cur[b] >= -0.01 * cur[b][-1])):
            raise MeasureError(f"pull-down {b} at code 31 does not sink current from the pad")
    prop = {"mu0": check_proportional(cur["mu0"], cur["mu0_16"], 16, what="mu0"),
            "md0": check_proportional(cur["md0"], cur["md0_16"], 16, what="md0")}
    # termination
    cpu += _run(d, "term_iv", term_iv_deck(header, netlist, vdd, "term_iv.txt"))
    tt = read_dc_table(os.path.join(d, "term_iv.txt"), [f"i(vm_t{t})" for t in range(TERM_CODES)])
    term_i = np.array([tt[f"i(vm_t{t})"] for t in range(TERM_CODES)])
    if not np.all(term_i[:, -1] > 0):
        raise MeasureError("rx_term: no current into the termination at vdd")
    # comparator: the references that the ladder and the selector give (an operating point), then a ramp of
    # decisions around each of them (a selector or ladder that gives another voltage is measured as it is)
    names = [f"{n}{k}_v" for n in ("ref", "tap") for k in range(3)]
    cpu += _run(d, "comparator_op", comparator_deck(header, netlist, vdd, "comparator.txt", op_only=True)[0])
    fig = read_figures(os.path.join(d, "comparator_op.log"), names)
    refs = [fig[f"ref{k}_v"] for k in range(3)]
    taps = [fig[f"tap{k}_v"] for k in range(3)]
    t_stop = comparator_deck(header, netlist, vdd, "comparator.txt", centres=refs)[1]
    cpu += _run_tran(d, "comparator", lambda tmax: comparator_deck(header, netlist, vdd, "comparator.txt", tmax,
                                                                   centres=refs)[0])
    try:
        from measure.wrdata import read_wrdata
        w = read_wrdata(os.path.join(d, "comparator.txt"), expect=("v(out0)", "v(out1)", "v(out2)"), t_end=t_stop)
    except WaveformError as exc:
        raise MeasureError(str(exc)) from None
    offsets = []
    for k, frac in enumerate((6, 3, 2)):
        o = decisions(w["time"], w[f"v(out{k})"], vdd, len(RAMP_MV))
        # the ramp is around the reference actually at the pair; the flip's distance from it is the offset
        offsets.append(comparator_flip(o) * 1e-3)
    return {
        "v_pad": v_pad.tolist(),
        "i_pu_full": [cur[b].tolist() for b in ("mu0", "mu1", "mu2")],
        "i_md0_full": cur["md0"].tolist(),
        "i_md1_full": cur["md1"].tolist(),
        "code_max": CODE_MAX,
        "r_zq_ohm": float(r_zq),
        "refs_v": refs,
        "refs_tap_v": taps,
        "comparator_offset_v": float(np.mean(offsets)),
        "comparator_offsets_v": offsets,
        "term_v_pad": tt["scale"].tolist(),
        "term_i": term_i.tolist(),
        "proportionality_error": prop,
        "cpu_s": cpu,
    }


# --------------------------------------------------------------------------------------------------------------
# measure_driver
# --------------------------------------------------------------------------------------------------------------
def driver_deck(header, netlist, vdd, codes, term_trim, out_file):
    """Four drivers at levels 0..3 into 50 ohm with a test current (Zout, near levels), and four through the
    channel into rx_term (far levels), all at DC. The test current into each near pad is v(ctl) * 1 S from a
    bench VCCS, and v(ctl) is swept from -I_TEST to +I_TEST in I_TEST / 5 steps: one hard operating point, then
    ten easy ones, each near the last."""
    L = _hdr(header, netlist, "calibrated driver: Zout, levels, far-end levels at DC", channel=True)
    L += ["Vdd vdd 0 {vdd}", "Vchi chi 0 {vdd}", "Vctl ctl 0 0"]
    vec = []
    for a, on in enumerate(LEVEL_ON):
        L += driver_instance(f"n{a}", f"pn{a}", codes, on, "vdd")
        # the test current flows from ground into the pad
        L += [f"Rload{a} pn{a} 0 {R_LOAD:g}", f"Gtest{a} 0 pn{a} ctl 0 1"]
        L += driver_instance(f"f{a}", f"pf{a}", codes, on, "vdd")
        L += [f"Xch{a} pf{a} far{a} channel_dq", term_instance(f"t{a}", f"far{a}", term_trim, "vdd")]
        vec += [f"v(pn{a})", f"v(far{a})"]
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
          f"dc vctl {-I_TEST:.6e} {1.05 * I_TEST:.6e} {I_TEST / 5:.6e}",
          f"wrdata {out_file} " + " ".join(vec), ".endc", DC_OPTIONS, ".end"]
    return "\n".join(L) + "\n"


def measure_driver(header, netlist, d, vdd, codes, term_trim):
    os.makedirs(d, exist_ok=True)
    common.write_spiceinit(d)
    rx_term_ports(netlist)
    for b in BRANCHES:
        if b not in codes:
            raise MeasureError(f"measure_driver: no code for {b}")
    cpu = _run(d, "driver", driver_deck(header, netlist, vdd, codes, term_trim, "driver.txt"))
    tab = read_dc_table(os.path.join(d, "driver.txt"), [f"v({n}{a})" for a in range(4) for n in ("pn", "far")])
    i = tab["scale"]
    if i.size != 11 or not np.allclose(i, np.linspace(-I_TEST, I_TEST, 11), rtol=0, atol=1e-9):
        raise MeasureError(f"driver sweep: test currents {i.tolist()}, want -{I_TEST}..+{I_TEST} in 11 points")
    zout = [zout_from_sweep(i, tab[f"v(pn{a})"], R_LOAD) for a in range(4)]
    near = [float(tab[f"v(pn{a})"][5]) for a in range(4)]
    far = [float(tab[f"v(far{a})"][5]) for a in range(4)]
    if not (np.all(np.diff(near) > 0) and np.all(np.diff(far) > 0)):
        raise MeasureError(f"levels do not rise with the level: near {near}, far {far}")
    return {"zout_ohm": zout, "zout_min_ohm": min(zout), "zout_max_ohm": max(zout),
            "levels_near_v": near, "levels_far_v": far, "rlm": pam4.rlm(far), "rlm_near": pam4.rlm(near),
            "codes": {b: int(codes[b]) for b in BRANCHES}, "term_trim": int(term_trim), "cpu_s": cpu}


# --------------------------------------------------------------------------------------------------------------
# verify_zq_codes
# --------------------------------------------------------------------------------------------------------------
T0_VERIFY = 0.1e-9     # the clock starts high and falls at 0.1 ns (the reset and its kickback, as in the loop's
                       # steady clock), rises half a period later for the one decision; out is read 0.2 ns later


def verify_deck(header, netlist, cases, r_zq, out_file, tmax=TMAX[0]):
    """One replica driver + ZQ resistor (+ rx_term) + zq_comparator per case, all decided on one clock edge."""
    L = _hdr(header, netlist, "ZQ loop on transistors: one comparator decision a calibration case")
    t_edge = T0_VERIFY + T_ZQ / 2
    t_stop = t_edge + 0.25e-9
    L += ["Vdd vdd 0 {vdd}", "Vchi chi 0 {vdd}",
          f"Vclk ckg 0 pulse({{vdd}} 0 {T0_VERIFY - 7.5e-12:.6e} 15p 15p {T_ZQ / 2 - 15e-12:.6e} {T_ZQ:.6e})"]
    vec = []
    for k, c in enumerate(cases):
        rsel = int(c["rsel"])
        if rsel not in (0, 1, 2):
            raise MeasureError(f"case {c.get('name', k)}: rsel {rsel}")
        L += driver_instance(f"v{k}", f"zq{k}", c["codes"], {b: int(bool(c["on"].get(b))) for b in BRANCHES},
                             "vdd")
        L += [f"Rzq{k} zq{k} 0 {r_zq:g}", f"Cpad{k} zq{k} 0 {{200f*cscale}}"]
        if c.get("term_trim") is not None:
            L.append(term_instance(f"tm{k}", f"zq{k}", c["term_trim"], "vdd"))
        L += [f"Vs0_{k} s0g{k} 0 {{vdd*{rsel & 1}}}", f"Rs0_{k} s0g{k} rs0_{k} 1k",
              f"Vs1_{k} s1g{k} 0 {{vdd*{rsel >> 1}}}", f"Rs1_{k} s1g{k} rs1_{k} 1k",
              f"Rclk{k} ckg clk{k} 100",
              f"Xc{k} zq{k} rs0_{k} rs1_{k} clk{k} out{k} vdd 0 zq_comparator",
              f"Nlp{k} lo{k} out{k} vdd vdd pmos_lvt l=20n nfin=2",
              f"Nln{k} lo{k} out{k} 0 0 nmos_lvt l=20n nfin=2", f".ic v(out{k})=0"]
        vec += [f"v(out{k})", f"v(zq{k})"]
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
          f"tran 1p {t_stop:.6e} 0 {tmax:.3g}", f"wrdata {out_file} " + " ".join(vec), ".endc", DC_OPTIONS,
          TRAN_OPTIONS, ".end"]
    return "\n".join(L) + "\n", t_stop, t_edge


def verify_zq_codes(header, netlist, d, vdd, cases, r_zq=50.0):
    """The transistor replica driver (with the exact ZQ resistor and, where a case says, rx_term) and the
    transistor zq_comparator at given codes: one decision each, after one reset half a period of the 218.75 MHz
    clock before it (a first decision straight from the operating point, with no reset kick before it, sat
    about 0.5 mV off the loop's steady clock at ss_0p665V_100C). cases: list of dicts with name, rsel, codes
    (branch -> code), on (branch -> bool), term_trim (None: rx_term absent) and optionally expect (0/1, the
    model's decision). Returns a list of dicts: name, decision, expect, v_pad (the pad at the edge)."""
    if not cases:
        raise MeasureError("verify_zq_codes: no cases")
    os.makedirs(d, exist_ok=True)
    common.write_spiceinit(d)
    _, t_stop, t_edge = verify_deck(header, netlist, cases, r_zq, "verify.txt")
    _run_tran(d, "verify", lambda tmax: verify_deck(header, netlist, cases, r_zq, "verify.txt", tmax)[0])
    try:
        from measure.wrdata import read_wrdata
        w = read_wrdata(os.path.join(d, "verify.txt"), t_end=t_stop)
    except WaveformError as exc:
        raise MeasureError(str(exc)) from None
    out = []
    for k, c in enumerate(cases):
        o = decisions(w["time"], w[f"v(out{k})"], vdd, 1, t0=t_edge, period=0.5e-9)[0]
        vp = float(np.interp(t_edge, w["time"], w[f"v(zq{k})"]))
        out.append({"name": c.get("name", str(k)), "decision": int(o), "expect": c.get("expect"), "v_pad": vp})
    return out
