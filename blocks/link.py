"""Block measurements of one corner for the model's parts link, dac, slicer, clock and noise (model/params.py).

Each measure_* function takes (header, netlist, run_dir, vdd, ...), writes its own ngspice decks in run_dir that
.include the corner's header and the cells' netlist, runs them (blocks/common.py) and turns the waveforms into the
part's figures. Every block is driven and loaded as in the lane (lane/deck.py, lane/tx_slice.sp, lane/rx_slice.sp,
lane/clk_path.sp, channel/channel.sp): bench clocks and data through 100 ohm with 15 ps ramps, the forwarded
clock through 50 ohm, the pads inside channel_dq / channel_ck, vref = vdd/4 from the 30k/10k ladder, the CTLE's
20 uA reference current. Every figure is from transistors (schematic) at the corner of the header.

TX timing (cells/tx_ser4to1.sp): counting from a rising ck0 crossing after which the serialiser's d0..d3 change,
d0 goes on the line in the window that ck270's rising edge opens 3 UI later, d1 at ck0's next rising edge (4 UI),
d2 at ck90's (5 UI), d3 at ck180's (6 UI). Symbol s = 4 n + k of the bench's sequence (word n on d0..d3 after ck0
edge n at T0 + n T3.5) is therefore launched at T0 + (s + 3) UI by the rising edge of ck270, ck0, ck90, ck180 for
k = 0, 1, 2, 3. The isolated symbols of measure_link sit at k = 0: each pulse is timed from the rising mid-swing
crossing of ck270 at the serialisers' clock pin that launches it.

How each part is measured (details in each function):
- link: one transient of the TX path (the five serialisers, the driver at the given codes, channel_dq with its
  pads, rx_term at the given trim, rx_ctle with vref from the ladder, the twelve slicers' gates): level 0, then
  isolated symbols of level 1, 2, 3 (slot 0, 16 UI apart); levels_v from operating points with each level held
  for good (the limit of a long run: a transient run at 28 UI is still 2 mV short of it, the channel's skin
  branches settling with about 1.6 ns); each pulse is its 16 UI window continued, to 128 UI, by the tail of a
  cheap run of the channel and receiver alone (50 ohm source, one symbol) scaled to the window's last 3 UI.
- dac: operating points of rx_refdac at the 64 codes, the three slicers' reference inputs on its outputs.
- slicer: two slicers on a clock net as in the lane, input ramps swept across the clock edge (the centroid of
  the sampling function: aperture_s; half the difference of the rising and falling flips: offset_v).
- clock: the whole path at code 0 (source to ck0, the divider's start after its reset), then clk_delay at each
  code on the recorded clk_rx output, with its divider as the load; jitter from .noise (delay_line_jitter).

The arithmetic that turns waveforms into figures is in plain functions (pulse extraction, superposition, crossings,
the slicer's flip instant, the clock path's delay) with pytest cases in tests/test_blocks_link.py.
"""
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from blocks import common                       # noqa: E402
from lane import deck as ldeck                  # noqa: E402
from measure import pam4                        # noqa: E402
from measure.waveform import crossings          # noqa: E402
from measure.wrdata import read_wrdata          # noqa: E402

UI = ldeck.UI
T7 = ldeck.T7
T35 = ldeck.T35
T0 = ldeck.T0
T_RST = ldeck.T_RST
RAMP = ldeck.RAMP
R_SRC_CLK = ldeck.R_SRC_CLK
R_SRC_FWD = ldeck.R_SRC_FWD
IBIAS = ldeck.IBIAS
PHASES = ldeck.PHASES
BRANCHES = ldeck.BRANCHES
DT = UI / 64                 # the pulse responses' sample step: 64 samples a UI, so a UI shift is whole samples
WORD_LAUNCH = 60e-12         # the bench changes the serialisers' d inputs 60 ps after ck0 (contract 20..100 ps)
# which clock phase launches slot k of a word (see the module docstring)
LAUNCH_PHASE = {0: "ck270", 1: "ck0", 2: "ck90", 3: "ck180"}
LAUNCH_UI = 3                # symbol s launched at T0 + (s + LAUNCH_UI) UI


MeasureError = common.MeasureError


def _hdr(header, netlist, title, root=ROOT, channel=False):
    L = [f"* {title} (blocks/link.py)", f".include {header}", f".include {netlist}"]
    if channel:
        L.append(f".include {os.path.join(root, 'channel', 'channel.sp')}")
    return L


def _bits(value, n):
    return [(value >> k) & 1 for k in range(n)]


def _run(d, name, text):
    path = os.path.join(d, name + ".sp")
    with open(path, "w") as fh:
        fh.write(text)
    return common.run_ngspice(d, path, os.path.join(d, name + ".log"))


def rx_term_ports(netlist):
    """The port list of rx_term in the netlist (after pad): ['en'] or ['en', 't0', 't1', 't2', 't3']."""
    text = open(netlist).read()
    m = re.search(r"^\.subckt\s+rx_term\s+([^\n]*(?:\n\+[^\n]*)*)", text, flags=re.M | re.I)
    if not m:
        raise common.SimError(f"{netlist}: no .subckt rx_term")
    ports = m.group(1).replace("\n+", " ").split()
    ports = [p for p in ports if "=" not in p]
    if ports[0] != "pad" or ports[-2:] != ["vdd", "vss"]:
        raise common.SimError(f"rx_term ports {ports}: expected pad ... vdd vss")
    mid = ports[1:-2]
    if mid not in (["en"], ["en", "t0", "t1", "t2", "t3"]):
        raise common.SimError(f"rx_term ports {ports}: expected 'pad en vdd vss' or 'pad en t0 t1 t2 t3 vdd vss'")
    return mid


def rx_term_instance(netlist, name, pad, en, vdd_node, term_trim, hi="chi"):
    """The instance line of rx_term for either port list; term_trim (0..15) is needed exactly when it has trim."""
    mid = rx_term_ports(netlist)
    if len(mid) == 1:
        if term_trim is not None:
            raise common.SimError("rx_term has no trim ports, but a term_trim was given")
        return f"{name} {pad} {en} {vdd_node} 0 rx_term"
    if term_trim is None or not 0 <= int(term_trim) < 16:
        raise common.SimError(f"rx_term has four trim bits (pad en t0 t1 t2 t3 vdd vss): give term_trim 0..15 "
                              f"(the ZQ loop's), got {term_trim!r}")
    trim = " ".join(hi if b else "0" for b in _bits(int(term_trim), 4))
    return f"{name} {pad} {en} {trim} {vdd_node} 0 rx_term"


# --------------------------------------------------------------------------------------------------------------
# link: pulse responses of the TX path through pads, channel, rx_term and rx_ctle
# --------------------------------------------------------------------------------------------------------------
BRANCH_ON = {  # tx_therm_enc: mu0 = msb + lsb, mu1 = msb, mu2 = msb lsb, md0 = not msb, md1 = not lsb
    "mu0": lambda a: int(a >= 1), "mu1": lambda a: int(a >= 2), "mu2": lambda a: int(a == 3),
    "md0": lambda a: int(a <= 1), "md1": lambda a: int(a in (0, 2))}


class LinkPlan:
    """The symbol sequence of the pulse run: level 0 held for `lead` symbols, then an isolated symbol of level 1,
    2 and 3, each in slot 0 of a word and followed by `gap` - 1 symbols of level 0 (its pulse window is `gap` UI),
    then (run > 0) runs of `run` symbols of level 1, 2 and 3."""

    def __init__(self, lead=4, gap=16, run=0):
        if lead % 4 or gap % 4 or run % 4 or lead < 4 or gap < 8:
            raise ValueError("lead, gap and run must be whole words (multiples of 4 symbols); lead >= 4, gap >= 8")
        self.lead, self.gap, self.run = lead, gap, run
        lv = [0] * lead
        self.pulse_sym = []
        for a in (1, 2, 3):
            self.pulse_sym.append(len(lv))
            lv += [a] + [0] * (gap - 1)
        self.run_sym = []
        for a in (1, 2, 3) if run else ():
            self.run_sym.append(len(lv))
            lv += [a] * run
        self.levels = lv
        self.nsym = len(lv)
        self.t_stop = self.launch(self.nsym) + 2 * UI

    @staticmethod
    def launch(s):
        """Nominal launch instant of symbol s (the bench clock's mid-swing crossing at its source)."""
        return T0 + (s + LAUNCH_UI) * UI


def _rx_lines(netlist, term_trim):
    """rx_term (enabled), the vref ladder of rx_slice, rx_ctle with its 20 uA and the twelve slicers' inputs."""
    return [
        "* receiver: rx_term enabled, vref = vdd/4 from the ladder of rx_slice, rx_ctle with 20 uA",
        rx_term_instance(netlist, "xterm", "pad_far", "vdd_rx", "vdd_rx", term_trim, hi="vdd_rx"),
        "Rvref_top vdd_rx vref {30k*rscale}", "Rvref_bot vref 0 {10k*rscale}", "Cvref vref 0 {200f*cscale}",
        f"Iref ibias 0 {IBIAS:g}", "Rref ibias 0 10meg",
        "xctle pad_far vref ibias outp outn vdd_rx 0 rx_ctle",
        "* the twelve slicers' signal inputs on each output: pmos_slvt nfin=8 gates (source at vdd, drain at vss,",
        "* as in rx_slicer during evaluation); twelve written as one device of 96 fins, as benches/rx_ctle.sp",
        "Vrep vrep 0 {vdd}",
        "Nldp 0 outp vrep vrep pmos_slvt l=20n nfin=96",
        "Nldn 0 outn vrep vrep pmos_slvt l=20n nfin=96"]


def _driver_lines(codes):
    drv = []
    for b in BRANCHES:
        drv += ["chi" if x else "0" for x in _bits(int(codes[b]), 5)]
    return ["xdrv " + " ".join(BRANCHES) + " " + " ".join(drv) + " pad_near vdd_drv 0 tx_driver",
            "xch pad_near pad_far channel_dq"]


def _tran_lines(vecs, t_stop, wave_file):
    """The end of a transient deck: save vecs, a 1 ps maximum step to t_stop (the kit's models need it), wrdata of
    vecs into wave_file, KLU."""
    return [".save " + " ".join(vecs),
            ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
            f"tran 1p {t_stop:.6e} 0 1p",
            f"wrdata {wave_file} " + " ".join(vecs),
            ".endc", ".options klu", ".end"]


def link_deck(header, netlist, codes, term_trim, plan, wave_file, root=ROOT):
    """The pulse transient: bench clocks, tx_clkbuf, bench data, five tx_ser4to1, tx_driver, channel_dq, the
    receiver. The launch instants are read at the bench clocks' nodes (the buffer's inputs), as in the lane."""
    L = _hdr(header, netlist, "link: pulse responses, TX serialisers + driver + channel + rx_term + rx_ctle",
             root, channel=True)
    L += ["Vdd_ser vdd_ser 0 {vdd}", "Vdd_drv vdd_drv 0 {vdd}", "Vdd_rx vdd_rx 0 {vdd}", "Vchi chi 0 {vdd}",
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
    L.append("xtck " + " ".join(f"t{ck}" for ck in PHASES) + " " + " ".join(f"b{ck}" for ck in PHASES)
             + " vdd_ser 0 tx_clkbuf")
    for b in BRANCHES:
        L.append(f"xser4_{b} " + " ".join(f"d{b}_{k}" for k in range(4)) + " "
                 + " ".join(f"b{ck}" for ck in PHASES) + f" {b} vdd_ser 0 tx_ser4to1")
    L += _driver_lines(codes)
    L += _rx_lines(netlist, term_trim)
    vecs = ["v(outp)", "v(outn)", "v(tck270)"]
    return "\n".join(L + _tran_lines(vecs, plan.t_stop, wave_file)) + "\n", vecs


def levels_deck(header, netlist, codes, term_trim, root=ROOT):
    """Operating points of the same driver, channel and receiver with each level held for good: the branch
    inputs static at vdd or 0 (what a serialiser's output is during a run of one level; at DC the driver's gates
    draw no current, so the serialiser's output stage does not enter). Prints 'level_a = volts' (outp - outn)."""
    L = _hdr(header, netlist, "link levels: operating points at levels 0..3", root, channel=True)
    L.append(".param " + " ".join(f"on_{b}=0" for b in BRANCHES))
    L += ["Vdd_drv vdd_drv 0 {vdd}", "Vdd_rx vdd_rx 0 {vdd}", "Vchi chi 0 {vdd}"]
    for b in BRANCHES:
        L.append(f"V{b} {b} 0 {{vdd*on_{b}}}")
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


NUM = common.NUM
read_figures = common.read_figures


def settled_mean(t, y, t1, span):
    """Mean of y over [t1 - span, t1] (on a fine uniform grid, linear interpolation)."""
    g = np.linspace(t1 - span, t1, 257)
    if g[0] < t[0] or g[-1] > t[-1]:
        raise MeasureError("averaging window outside the record")
    return float(np.mean(np.interp(g, t, y)))


def launch_crossings(t, vclk, vdd, t_nominal, window=0.5 * UI):
    """The rising mid-swing crossing of the launching clock nearest each nominal launch instant (within window);
    none or two is an error."""
    xs = crossings(t, vclk, vdd / 2, "rise")
    out = []
    for tn in np.atleast_1d(t_nominal):
        near = xs[np.abs(xs - tn) < window]
        if near.size != 1:
            raise MeasureError(f"{near.size} rising clock crossings within {window * 1e12:.0f} ps of "
                               f"{tn * 1e12:.1f} ps (want 1)")
        out.append(float(near[0]))
    return np.array(out)


def extract_pulses(t, x, t_launch, baseline, nsamples, dt=DT):
    """pulses[i][j] = x(t_launch[i] + j dt) - baseline, j = 0..nsamples-1 (linear interpolation)."""
    out = []
    for tl in t_launch:
        g = tl + dt * np.arange(nsamples)
        if g[0] < t[0] or g[-1] > t[-1]:
            raise MeasureError("a pulse window runs outside the record")
        out.append(np.interp(g, t, x) - baseline)
    return np.array(out)


def fold(pulse, ui_samples):
    """sum_n pulse(j + n ui_samples) for j = 0..ui_samples-1: a run of the pulse's level rebuilt by superposition
    from the pulse shifted by whole UIs (the pulse zero-padded to whole UIs)."""
    pulse = np.asarray(pulse, dtype=float)
    n = int(math.ceil(pulse.size / ui_samples))
    padded = np.zeros(n * ui_samples)
    padded[:pulse.size] = pulse
    return padded.reshape(n, ui_samples).sum(axis=0)


def superposition(pulse, step, ui_samples):
    """(worst |fold - step|, |mean(fold) - step|, peak-to-peak of fold over the UI) of one level's pulse against
    that level's settled run less level 0 (step)."""
    f = fold(pulse, ui_samples)
    return float(np.max(np.abs(f - step))), float(abs(np.mean(f) - step)), float(np.ptp(f))


def cursors(pulse, ui_samples):
    """(main cursor, its sample index, cursors at whole UIs from the main one: list, index of the main in it)."""
    p = np.asarray(pulse, dtype=float)
    ipk = int(np.argmax(p))
    cur = p[ipk % ui_samples::ui_samples]
    return float(p[ipk]), ipk, cur, ipk // ui_samples


def isi_figures(pulses, ui_samples):
    """For each level's pulse: main cursor, first pre- and post-cursor, sum of |ISI| over the window (all
    cursors but the main, at the main's phase), and the largest |value| in the window's last UI (the tail)."""
    out = []
    for p in pulses:
        main, ipk, cur, k = cursors(p, ui_samples)
        out.append({"main_v": main, "main_at_s": ipk * DT,
                    "pre1_v": float(cur[k - 1]) if k >= 1 else 0.0,
                    "post1_v": float(cur[k + 1]) if k + 1 < cur.size else 0.0,
                    "isi_abs_sum_v": float(np.sum(np.abs(cur)) - abs(main)),
                    "tail_last_ui_v": float(np.max(np.abs(np.asarray(p)[-ui_samples:])))})
    return out


TAIL_UI = 128     # pulses are handed on this long: the window of the transistor run, then the fitted tail


def tail_deck(header, netlist, term_trim, t_launch, n_ui, wave_file, root=ROOT):
    """The slow tail: the same channel and receiver driven by a 50 ohm source (the driver's impedance) with one
    1-UI symbol (vdd/3 open circuit, 15 ps ramps). Only the receiver's few transistors run, so it is cheap to run
    for n_ui UI; its tail, scaled to the transistor pulse over the end of that pulse's window, continues it."""
    L = _hdr(header, netlist, "link tail: channel and receiver from a 50 ohm source, one symbol", root,
             channel=True)
    L += ["Vdd_rx vdd_rx 0 {vdd}",
          f"Vs s 0 PWL(0 0 {t_launch:.6e} 0 {t_launch + RAMP:.6e} {{vdd/3}} {t_launch + UI:.6e} {{vdd/3}} "
          f"{t_launch + UI + RAMP:.6e} 0)", "Rs s pad_near 50", "xch pad_near pad_far channel_dq"]
    L += _rx_lines(netlist, term_trim)
    t_stop = t_launch + n_ui * UI
    L += [".save v(outp) v(outn)", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
          f"tran 1p {t_stop:.6e} 0 1p", f"wrdata {wave_file} v(outp) v(outn)", ".endc", ".options klu", ".end"]
    return "\n".join(L) + "\n", t_stop


def extend_tail(pulse, tail_pulse, fit_samples):
    """The pulse (its window) continued by tail_pulse (longer, same grid): tail_pulse is shifted so that its peak
    falls on the pulse's and scaled by least squares over the window's last fit_samples; returns (extended pulse,
    scale, rms misfit over the fit span relative to the pulse's rms there)."""
    pulse = np.asarray(pulse, dtype=float)
    tail_pulse = np.asarray(tail_pulse, dtype=float)
    k = pulse.size
    shift = int(np.argmax(tail_pulse)) - int(np.argmax(pulse))
    if shift < 0:
        tail_pulse = np.concatenate((np.zeros(-shift), tail_pulse))
        shift = 0
    tp = tail_pulse[shift:]
    if tp.size <= k:
        raise MeasureError("the tail run is no longer than the pulse window")
    a, b = pulse[k - fit_samples:], tp[k - fit_samples:k]
    if not np.any(b):
        raise MeasureError("the tail run is zero over the fit span")
    scale = float(np.dot(a, b) / np.dot(b, b))
    misfit = float(np.sqrt(np.mean((a - scale * b) ** 2)) / max(np.sqrt(np.mean(a ** 2)), 1e-12))
    return np.concatenate((pulse, scale * tp[k:])), scale, misfit


TAIL_LAUNCH = 1e-9


def link_analysis(t, x, vclk, lv, tail_t, tail_x, plan, vdd):
    """The pulse run's CTLE output x (outp - outn) and launching clock vclk, the op levels lv, the tail run's
    output -> (pulses [3][TAIL_UI * 64], check). Each pulse is its window (plan.gap UI from the launching clock's
    crossing, less level 0 and less the continued tails of the pulses before it), continued by the tail run
    scaled to it over the window's last 3 UI."""
    usamp = int(round(UI / DT))
    # the transient's own level 0 before the first pulse reaches the CTLE (its launch), against the op's
    lv0_tran = settled_mean(t, x, plan.launch(plan.pulse_sym[0]), 4 * UI)
    tl = launch_crossings(t, vclk, vdd, [plan.launch(s) for s in plan.pulse_sym])
    raw = extract_pulses(t, x, tl, lv[0], plan.gap * usamp)
    sup_window = [superposition(raw[a - 1], lv[a] - lv[0], usamp) for a in (1, 2, 3)]
    base = settled_mean(tail_t, tail_x, TAIL_LAUNCH, 4 * UI)
    tail = extract_pulses(tail_t, tail_x, [TAIL_LAUNCH], base, (TAIL_UI + 2) * usamp)[0]
    pulses, scales, misfits, window = [], [], [], []
    k = plan.gap * usamp
    for i in range(3):
        # each window less the continued tails of the pulses before it (which have not died out in one window)
        wi = raw[i].copy()
        for j in range(i):
            sh = (plan.pulse_sym[i] - plan.pulse_sym[j]) * usamp
            wi -= pulses[j][sh:sh + k]
        e, sc, mf = extend_tail(wi, tail, 3 * usamp)
        window.append(wi)
        pulses.append(e[:TAIL_UI * usamp])
        scales.append(sc)
        misfits.append(mf)
    pulses = np.array(pulses)
    sup = [superposition(pulses[a - 1], lv[a] - lv[0], usamp) for a in (1, 2, 3)]
    runs = {}
    for a, s in zip((1, 2, 3), plan.run_sym):
        runs[a] = settled_mean(t, x, plan.launch(s + plan.run), 4 * UI)
    mains = [cursors(p, usamp)[0] for p in pulses]
    check = {
        "window_superposition_worst_v": [s[0] for s in sup_window],
        "window_superposition_mean_v": [s[1] for s in sup_window],
        "tail_scale": scales, "tail_fit_misfit": misfits,
        "tail_last_ui_v": [float(np.max(np.abs(p[-usamp:]))) for p in pulses],
        "superposition_worst_v": [s[0] for s in sup],
        "superposition_mean_v": [s[1] for s in sup],
        "superposition_ripple_pp_v": [s[2] for s in sup],
        # the rebuilt run at the main cursor's phase (where the eye is sampled) less the level's step
        "superposition_at_main_phase_v": [float(fold(pulses[a - 1], usamp)[cursors(pulses[a - 1], usamp)[1] % usamp]
                                                - (lv[a] - lv[0])) for a in (1, 2, 3)],
        "level0_tran_minus_op_v": lv0_tran - lv[0],
        "transient_run_levels_v": [runs[a] for a in sorted(runs)],
        "rlm_levels": pam4.rlm(lv),
        "level_steps_v": [lv[k + 1] - lv[k] for k in range(3)],
        "main_ratio_2_1": mains[1] / mains[0], "main_ratio_3_1": mains[2] / mains[0],
        "isi": isi_figures(pulses, usamp),
        "isi_window": isi_figures(window, usamp),
        "launch_phase": LAUNCH_PHASE[0],
        "launch_crossing_s": [float(v) for v in tl],
        "window_ui": plan.gap,
    }
    return pulses, check


def measure_link(header, netlist, d, vdd, driver_codes, term_trim=None, plan=None):
    """Part 'link' (transistors): outp - outn of rx_ctle for an isolated symbol of level 1, 2, 3 among level 0
    (one transient) and the levels 0..3 held for good (operating points). The part carries a 'check' entry:
    superposition of each pulse against its level, the pulse's tail, the levels' nonlinearity, the CPU time."""
    os.makedirs(d, exist_ok=True)
    common.write_spiceinit(d)
    plan = plan or LinkPlan()
    codes = {b: int(driver_codes[b]) for b in BRANCHES}
    for b, v in codes.items():
        if not 0 <= v < 32:
            raise common.SimError(f"driver code {b} = {v} is not 5-bit")
    cpu = _run(d, "link_levels", levels_deck(header, netlist, codes, term_trim))
    f = read_figures(os.path.join(d, "link_levels.log"), [f"level_{a}" for a in range(4)])
    lv = [f[f"level_{a}"] for a in range(4)]
    wave = os.path.join(d, "link_wave.txt")
    text, vecs = link_deck(header, netlist, codes, term_trim, plan, wave)
    cpu += _run(d, "link", text)
    w = read_wrdata(wave, expect=vecs, t_end=plan.t_stop)
    # the slow tail beyond the window (the channel's skin-effect branches settle with about 1.6 ns)
    twave = os.path.join(d, "link_tail_wave.txt")
    ttext, t_stop = tail_deck(header, netlist, term_trim, TAIL_LAUNCH, TAIL_UI + 4, twave)
    cpu += _run(d, "link_tail", ttext)
    tw = read_wrdata(twave, expect=["v(outp)", "v(outn)"], t_end=t_stop)
    pulses, check = link_analysis(w["time"], w["v(outp)"] - w["v(outn)"], w["v(tck270)"], lv,
                                  tw["time"], tw["v(outp)"] - tw["v(outn)"], plan, vdd)
    check["cpu_s"] = cpu
    return {"ui_s": UI, "dt_s": DT, "levels_v": lv, "pulses_v": pulses.tolist(), "driver_codes": codes,
            "term_trim": term_trim, "check": check}


# --------------------------------------------------------------------------------------------------------------
# clock: the forwarded-clock path's delay at each code, the divider's phases, the delay line's jitter
# --------------------------------------------------------------------------------------------------------------
N_CODES = 64
REPLAY_FROM = 2.1e-9        # settled edges (ck, ckb, the phases) are taken after this: clk_rx's coupling
                            # settles with about 0.35 ns (skew of ckb at ss)
SETTLED_TO = 2.6e-9         # the settled ck edge (source -> ck, ck -> dck) and ck0 edge (the phase errors) are
                            # the last ones that leave room after them before this (the front run's old end)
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
FRONT_STOP = max(REPLAY_FROM + 2 * T35 + 0.1e-9, REPLAY_FROM + 1.01 * T7 + REPLAY_LEN)


def clock_front_deck(header, netlist, wave_file, fwd, root=ROOT):
    """The forwarded-clock path as in the lane at code 0: the 7 GHz complementary pair from the bench through
    50 ohm, channel_ck, the 50 ohm terminations, clk_rx with the seven other DQs' delay-line inputs, this DQ's
    clk_delay, clk_div2quad (reset as in the lane, rst falling at T_RST) with the slicers' and demultiplexer's
    clock inputs on each phase."""
    L = _hdr(header, netlist, "clock front: forwarded-clock path at code 0", root, channel=True)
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


def clock_lines_deck(header, netlist, g, ck, ckb, wave_prefix, vdd, probe_codes=(0, 63), codes=range(N_CODES),
                     root=ROOT):
    """clk_delay at each code in turn (static code pins, alterparam), into clk_div2quad (reset held: its clock
    inputs load the line as in the lane), driven by the clk_rx output ck, ckb recorded in the front run (where
    this very line at code 0 and seven more line inputs loaded it), replayed from 20 ps before a rising edge of
    ck for REPLAY_LEN: the line starts at rest and runs REPLAY_EDGE - 1 periods before the edge that is timed
    (line_delays_replay). Each code's run writes wave_prefix_<code>.txt."""
    L = _hdr(header, netlist, "clock lines: clk_delay at each code on the recorded clk_rx output", root)
    L += [".param " + " ".join(f"b{b}=0" for b in range(6)), "Vdd vdd 0 {vdd}", "Vhi hi 0 {vdd}"]
    # a B source's pwl() of time (a PWL source would stop the time step at each of its points)
    for name, v in (("ck", ck), ("ckb", ckb)):
        pts = ", ".join(f"{a:.4e}, {b:.6f}" for a, b in zip(g, v))
        L.append(f"B{name} {name} 0 V=pwl(time, {pts})")
    L += [f"Vc{b} c{b} 0 {{vdd*b{b}}}" for b in range(6)]
    L += ["xl ck ckb c0 c1 c2 c3 c4 c5 o ob vdd 0 clk_delay",
          "xd o ob q0 q90 q180 q270 hi vdd 0 clk_div2quad",
          ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for c in codes:
        vecs = ["v(ck)", "v(o)"] + ([f"v(xl.n{k}a)" for k in range(17)] if c in probe_codes else [])
        L += [f"alterparam b{b} = {(c >> b) & 1}" for b in range(6)]
        L += ["reset", "save " + " ".join(vecs),
              f"tran 1p {g[-1]:.6e} 0 1p", f"wrdata {wave_prefix}_{c}.txt " + " ".join(vecs),
              "delete all", "destroy all"]
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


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


def source_edges(c_edges, far_rise, src_rise, max_rx=0.5 * T7):
    """For each rising ck edge: the far-end rising crossing of the pair before it (clk_rx's delay is below
    max_rx) and the source's rising crossing that caused it, counted from the start: the k-th rising far-end
    crossing comes from the k-th rising source crossing (the channel is linear and starts at rest, so it makes
    no crossing of its own). Returns (source crossings, source index k of each)."""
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
    L = _hdr(header, netlist, "clock noise: switching threshold of the chain inverter", root)
    L += ["Vdd vdd 0 {vdd}", "Vi i 0 0.35", "Xi i o vdd 0 clk_delay_inv n=8", "Xj o o2 vdd 0 clk_delay_inv n=8",
          ".control", "option numdgt=12", "op", "let vh = v(vdd)/2", 'set vhs = "$&vh"',
          "dc vi 0 0.8 0.0005", "meas dc vm when v(o)=$vhs", 'echo "switch_threshold = $&vm"', ".endc", ".end"]
    return "\n".join(L) + "\n"


def noise_deck(header, netlist, forced_parity, codes, spec_prefix, vm, vdd, optran=False, root=ROOT):
    """.noise of the delay line, each inverter of one half of the chain at its switching threshold.

    The chain's nodes n0..n16 and out (k = 0..17) of both halves (a and b): the nodes of parity forced_parity
    are held by 0 V sources at one voltage vf, so each free node is the output of an inverter whose input is held
    still at vf: only that inverter (and what loads its node: the next inverter's gate, the switched loads at the
    code, the keepers) makes its noise. vf = vm, the chain inverter's switching threshold (threshold_deck).
    out and outb carry the gates of the divider's clock devices (its latches, half on at mid-supply inputs, have
    no unique operating point, so they are written as their gate load). No KLU (it breaks .noise)."""
    L = _hdr(header, netlist, f"clock noise: delay-line nodes of parity {1 - forced_parity} at threshold", root)
    L += ["Vdd vdd 0 {vdd}", f"Vf f 0 dc {vm + 0.05:.6f} ac 1"]
    for b in range(6):
        L.append(f"Vc{b} c{b} 0 0")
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
    # the free nodes sit at about vdd/2: a nodeset there lets the operating point start next to its solution
    L += [f".nodeset v({node[k]})={vdd / 2:.4f} v({node_b[k]})={vdd / 2:.4f}" for k in free]
    if optran:
        # every free node at its inverter's threshold (gain about 5 each): at some codes gmin and source stepping
        # do not converge there; ngspice's transient operating point (taken at once without them) does
        L.append(".options gminsteps=0 srcsteps=0")
    # the switched loads' capacitor nodes float while their gates are off (code 0): 1 Gohm to vss each gives
    # them a DC path (its current noise, 4kT/1G, is nothing against the chain's), without which the operating
    # point's Newton steps meet singular matrices there
    net = open(netlist).read()
    m = re.search(r"^\.subckt\s+clk_delay\s.*?^\.ends", net, flags=re.M | re.S | re.I)
    cells = re.findall(r"^(X\S+)\s[^\n]*\bclk_delay_cell\b", m.group(0), flags=re.M | re.I) if m else []
    L += [f"Rflt{i} xdly.{x.lower()}.m 0 1e9" for i, x in enumerate(cells)]
    # the operating point is found a little off the threshold first, then moved onto it
    L += [".control", "option numdgt=12", "op", f"alter vf dc = {vm:.6f}"]
    for c in codes:
        # each code's operating point starts from the one before (alter, no reset)
        L += [f"alter vc{b} dc = {((c >> b) & 1) * vdd:.6f}" for b in range(6)]
        L += ["op"]
        for k in free:
            L += [f"let vfree = v({node[k]})", f'echo "dc_{c}_{k} = $&vfree"']
        for k in free:
            # noise writes two plots, the spectra and then the integrated noise (current): the one before it
            L += [f"noise v({node[k]}) vf dec 10 1e6 4e11", "setplot previous",
                  f"wrdata {spec_prefix}_{c}_{k}.txt onoise_spectrum"]
    L += [".endc", ".end"]
    return "\n".join(L) + "\n", free


def read_spectrum(path):
    """(freq, onoise_spectrum) from a wrdata file of a noise plot (two columns, no header)."""
    if not os.path.isfile(path):
        raise MeasureError(f"no noise spectrum {path}: the noise analysis did not write it")
    a = np.loadtxt(path, ndmin=2)
    if a.shape[0] < 10 or a.shape[1] != 2 or not np.all(np.isfinite(a)) or np.any(np.diff(a[:, 0]) <= 0):
        raise MeasureError(f"{path}: not a noise spectrum (two columns, rising frequency, 10 points or more)")
    return a[:, 0], a[:, 1]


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


def line_delays_replay(t, ck, outs, vdd, edge=REPLAY_EDGE):
    """ck -> out of each line on ck's edge-th rising crossing (R), the line running: out's rising crossing
    nearest R + the first edge's delay from rest (out's first rising crossing more than 20 ps after ck's first),
    within a quarter period (more than one edge is in flight in a long line, so the first rising crossing after
    R may be the previous edge's). Returns (R, delays)."""
    rises = crossings(t, ck, vdd / 2, "rise")
    if rises.size < edge:
        raise MeasureError(f"the replayed clock has {rises.size} rising edges, fewer than {edge}")
    R1, R = rises[0], rises[edge - 1]
    out = []
    for o in outs:
        xs = crossings(t, o, vdd / 2, "rise")
        d_rest = first_after(xs, R1 + 20e-12, "rising edge of a line's out", t[-1]) - R1
        near = xs[np.abs(xs - (R + d_rest)) < T7 / 4]
        if near.size != 1:
            raise MeasureError(f"{near.size} rising edges of a line's out within {T7 / 4 * 1e12:.0f} ps of "
                               f"{(R + d_rest) * 1e12:.1f} ps (its running edge; want 1)")
        out.append(near[0] - R)
    return R, np.array(out)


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


def measure_clock(header, netlist, d, vdd, fwd_clock_phase_s=None, jitter_codes=(0, 63)):
    """Part 'clock' (transistors): path_delay_s at every code, phase_error_s, fwd_clock_phase_s, jitter_rms_s.

    Two transients. The front run (clock_front_deck): the whole path at code 0 to FRONT_STOP gives source -> ck
    (traced edge by edge: the bench source, the far end of channel_ck, clk_rx's ck), the divider's dck -> ck0,
    its phases, and where its reset lets it start. The lines run (clock_lines_deck): clk_delay at each of the 64
    codes on the recorded ck, ckb, each with a divider as its load, gives ck -> out of each code. (The code is
    static in each: the cell ramps a live code change over nanoseconds, so a code sweep in one transient would
    cost far more.) path_delay_s[c] = source -> ck + ck -> out(c) + dck -> ck0 + T7 when, at that code, the
    divider starts on a source edge that rises with the TX ck180 (odd index) rather than with ck0, so that every
    path delay counts from a forwarded edge that rises with the TX ck0. jitter_rms_s: the delay line's from
    .noise, the worse of codes 0 and 63 (delay_line_jitter)."""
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
    prefix = os.path.join(d, "clock_line")
    cpu += _run(d, "clock_lines", clock_lines_deck(header, netlist, g, ckr, ckbr, prefix, vdd, jitter_codes))
    d_line, waves = [], {}
    for c in range(N_CODES):
        wc = read_wrdata(f"{prefix}_{c}.txt", expect=["v(ck)", "v(o)"])
        R, dl = line_delays_replay(wc["time"], wc["v(ck)"], [wc["v(o)"]], vdd)
        d_line.append(dl[0])
        if c in jitter_codes:
            waves[c] = (wc, R)
    d_line = np.array(d_line)
    ks, marginal = divider_parity(d_line, fr["t_rst_release_s"], fr["first_dck_s"], fr["dck_before_first_s"],
                                  fr["first_source_index"])
    if ks[0] != fr["first_source_index"]:
        raise MeasureError("the parity rule does not reproduce the front run's divider start at code 0")
    parity = ks % 2
    path = fr["source_to_ck_s"] + d_line + fr["divider_delay_s"] + parity * T7
    slopes = {}
    for c in jitter_codes:
        wc, R = waves[c]
        nodes = [wc[f"v(xl.n{k}a)"] for k in range(17)] + [wc["v(o)"]]
        slopes[c] = edge_slopes(wc["time"], nodes, vdd, R, first_rising=False)[1]
    jit, per_node, cpu_n, vm = delay_line_jitter(header, netlist, d, vdd, slopes, jitter_codes)
    steps = np.diff(path)
    check = {"line_delay_s": d_line.tolist(), "source_to_ck_s": fr["source_to_ck_s"],
             "line_delay_code0_front_minus_replay_s": fr["line_delay_code0_s"] - d_line[0],
             "divider_delay_s": fr["divider_delay_s"], "divider_delay_spread_s": fr["divider_delay_spread_s"],
             "divider_start_source_index": ks.tolist(), "divider_start_marginal_codes": marginal,
             "range_s": float(path[-1] - path[0]), "max_step_s": float(np.max(steps)),
             "min_step_s": float(np.min(steps)),
             "jitter_rms_s_at_code": {str(c): jit[c] for c in jitter_codes},
             "jitter_per_node_s": {str(c): per_node[c] for c in jitter_codes},
             "node_slopes_v_per_s": {str(c): slopes[c].tolist() for c in jitter_codes},
             "noise_threshold_v": vm, "cpu_s": cpu + cpu_n}
    return {"path_delay_s": [float(v) for v in path], "fwd_clock_phase_s": fwd_clock_phase_s,
            "phase_error_s": fr["phase_error_s"], "jitter_rms_s": max(jit.values()), "check": check}


def delay_line_jitter(header, netlist, d, vdd, slopes, jitter_codes=(0, 63)):
    """Jitter of the delay line at each code: .noise of each node with its driving inverter at its switching
    threshold (noise_deck, both halves of the chain), each node's noise integrated to its edge's bandwidth and
    divided by its edge's slope (jitter_from_noise), summed in power over the 18 stages."""
    half = vdd / 2
    psd = {c: [None] * 18 for c in jitter_codes}
    cpu = _run(d, "clock_vm", threshold_deck(header, netlist))
    vm = read_figures(os.path.join(d, "clock_vm.log"), ["switch_threshold"])["switch_threshold"]
    f = None
    for parity_forced, c in [(pf, c) for pf in (0, 1) for c in jitter_codes]:
        tag = f"clock_noise{parity_forced}_{c}"
        # the default operating-point search first; where it fails, the transient operating point alone
        for optran in (False, True):
            ntext, free = noise_deck(header, netlist, parity_forced, (c,), os.path.join(d, tag), vm, vdd, optran)
            try:
                cpu += _run(d, tag, ntext)
                break
            except common.SimError:
                if optran:
                    raise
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


# --------------------------------------------------------------------------------------------------------------
# dac: rx_refdac's thresholds at every code
# --------------------------------------------------------------------------------------------------------------
def dac_deck(header, netlist, root=ROOT):
    """One rx_refdac, its three outputs on the reference inputs of three rx_slicer (clock low: reset, as
    between decisions; at DC the gates draw only leakage), the signal inputs at the CTLE's output CM (0.14 V).
    The three 6-bit codes share six bench sources through 1 kohm; a loop of operating points over k = 0..63
    prints 'dac k lo mid hi' (refp - refn of each threshold, volts)."""
    L = _hdr(header, netlist, "dac: rx_refdac thresholds at codes 0..63", root)
    L += ["Vdd vdd 0 {vdd}", "Vcm cm 0 0.14", "Vck ck 0 0"]
    for b in range(6):
        L += [f"Vc{b} c{b}_s 0 0", f"Rc{b} c{b}_s c{b} 1k"]
    bits = " ".join(f"c{b}" for b in range(6))
    L.append(f"xdac {bits} {bits} {bits} rlp rln rmp rmn rhp rhn vdd 0 rx_refdac")
    for t in "lmh":
        L.append(f"xs{t} cm cm r{t}p r{t}n ck q{t} qb{t} vdd 0 rx_slicer")
    L += [".control", "option numdgt=12", "op", "let vdv = v(vdd)", 'set p0 = $curplot', "let k = 0",
          "while k < 64"]
    for b in range(6):
        L += [f"let bb = floor(k/{2 ** b}) - 2*floor(k/{2 ** (b + 1)})", "let vb = bb*vdv",
              f"alter vc{b} dc = $&vb"]
    L += ["op", "let tl = v(rlp) - v(rln)", "let tm = v(rmp) - v(rmn)", "let th = v(rhp) - v(rhn)",
          'set s_tl = "$&tl"', 'set s_tm = "$&tm"', 'set s_th = "$&th"',
          "set pn = $curplot", "setplot $p0", "destroy $pn",
          'echo "dac $&k $s_tl $s_tm $s_th"', "let k = k + 1", "end", ".endc", ".end"]
    return "\n".join(L) + "\n"


def read_dac_log(path, n=64):
    """thr[t][k] from the 'dac k lo mid hi' lines; every code exactly once, or an error."""
    thr = np.full((3, n), np.nan)
    seen = set()
    for line in open(path, errors="replace"):
        m = re.match(rf"^dac\s+({NUM})\s+({NUM})\s+({NUM})\s+({NUM})\s*$", line.strip())
        if not m:
            continue
        k = int(round(float(m.group(1))))
        if not 0 <= k < n or k in seen:
            raise MeasureError(f"{path}: DAC code {k} out of range or repeated")
        seen.add(k)
        thr[:, k] = [float(m.group(i)) for i in (2, 3, 4)]
    if len(seen) != n or not np.all(np.isfinite(thr)):
        raise MeasureError(f"{path}: {len(seen)} DAC codes of {n}")
    return thr


def measure_dac(header, netlist, d, vdd):
    """Part 'dac' (transistors): thr_v[p][t][k] = refp - refn of threshold t at code k, the same cell for the four
    phases (no mismatch in the nominal model)."""
    os.makedirs(d, exist_ok=True)
    common.write_spiceinit(d)
    cpu = _run(d, "dac", dac_deck(header, netlist))
    thr = read_dac_log(os.path.join(d, "dac.log"))
    steps = np.diff(thr, axis=1)
    return {"thr_v": [thr.tolist()] * 4,
            "check": {"step_mean_v": [float((thr[t, -1] - thr[t, 0]) / 63) for t in range(3)],
                      "step_min_v": steps.min(axis=1).tolist(), "step_max_v": steps.max(axis=1).tolist(),
                      "range_v": [[float(thr[t, 0]), float(thr[t, -1])] for t in range(3)], "cpu_s": cpu}}


# --------------------------------------------------------------------------------------------------------------
# slicer: offset and effective sampling instant
# --------------------------------------------------------------------------------------------------------------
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
    the vref ladder, 20 uA and the twelve slicers' gates; rx_refdac at codes 31 and 32 (the mid codes)."""
    L = _hdr(header, netlist, "slicer common modes: rx_ctle at pad = vref, rx_refdac at mid code", root)
    L += ["Vdd_rx vdd_rx 0 {vdd}", "Vpad pad_far 0 {vdd/4}", "Rvref_top vdd_rx vref {30k*rscale}",
          "Rvref_bot vref 0 {10k*rscale}", f"Iref ibias 0 {IBIAS:g}", "Rref ibias 0 10meg",
          "xctle pad_far vref ibias outp outn vdd_rx 0 rx_ctle", "Vrep vrep 0 {vdd}",
          "Nldp 0 outp vrep vrep pmos_slvt l=20n nfin=96", "Nldn 0 outn vrep vrep pmos_slvt l=20n nfin=96",
          "Vhi hi 0 {vdd}"]
    c31 = ["hi" if (31 >> b) & 1 else "0" for b in range(6)]
    c32 = ["hi" if (32 >> b) & 1 else "0" for b in range(6)]
    L.append("xdac " + " ".join(c31 + c32 + c31) + " a b rmp rmn c e vdd_rx 0 rx_refdac")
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
    L = _hdr(header, netlist, "slicer: sampling instant and offset from swept input ramps", root)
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


# --------------------------------------------------------------------------------------------------------------
# noise, and all parts
# --------------------------------------------------------------------------------------------------------------
def noise_part():
    """Part 'noise': the specification's assumptions (0.6 ps rms random jitter a path, two paths, 1 mV rms)."""
    return {"rj_rms_s": 0.6e-12, "rj_paths": 2, "vn_rms_v": 1e-3}


def measure_all_link(header, netlist, d, vdd, driver_codes, term_trim=None):
    """Parts link, dac, slicer, clock and noise of one corner (transistors), each in a sub-folder of d."""
    from blocks import tx_edges
    out = {"link": tx_edges.measure_edges(header, netlist, os.path.join(d, "link"), vdd, driver_codes, term_trim),
           "dac": measure_dac(header, netlist, os.path.join(d, "dac"), vdd),
           "slicer": measure_slicer(header, netlist, os.path.join(d, "slicer"), vdd),
           "clock": measure_clock(header, netlist, os.path.join(d, "clock"), vdd),
           "noise": noise_part()}
    return out
