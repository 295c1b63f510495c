"""Block measurements of one corner for the model's part link (the TX path's pulse responses), and every part of
one corner (measure_all_link): link here, dac (blocks/dac.py), slicer (blocks/slicer.py), clock (blocks/clock.py)
and noise (the specification's assumptions). measure_all_link runs the four benches side by side, each in a process
and a sub-folder of its own, IPAM_JOBS of them at once (default: min(4, the machine's CPU count)).

How the benches write, run and read their decks, and how every block is driven and loaded as in the lane:
blocks/decks.py, which holds what their decks share.

TX timing (cells/tx_ser4to1.sp): counting from a rising ck0 crossing after which the serialiser's d0..d3 change,
d0 goes on the line in the window that ck270's rising edge opens 3 UI later, d1 at ck0's next rising edge (4 UI),
d2 at ck90's (5 UI), d3 at ck180's (6 UI). Symbol s = 4 n + k of the bench's sequence (word n on d0..d3 after ck0
edge n at T0 + n T3.5) is therefore launched at T0 + (s + 3) UI by the rising edge of ck270, ck0, ck90, ck180 for
k = 0, 1, 2, 3. The isolated symbols of measure_link sit at k = 0: each pulse is timed from the rising mid-swing
crossing of ck270 at the serialisers' clock pin that launches it.

How the link part is measured: one transient of the TX path (the five serialisers, the driver at the given codes,
channel_dq with its pads, rx_term at the given trim, rx_ctle with vref from the ladder, the twelve slicers' gates):
level 0, then isolated symbols of level 1, 2, 3 (slot 0, 16 UI apart); levels_v from operating points with each
level held for good (the limit of a long run: a transient run at 28 UI is still 2 mV short of it, the channel's
skin branches settling with about 1.6 ns); each pulse is its 16 UI window continued, to 128 UI, by the tail of a
cheap run of the channel and receiver alone (50 ohm source, one symbol) scaled to the window's last 3 UI.

The arithmetic that turns waveforms into figures is in plain functions (pulse extraction, superposition, the
tail's continuation, cursors) with pytest cases in tests/test_blocks_link.py.
"""
import concurrent.futures
import math
import multiprocessing
import os
import re
import sys
import time
from concurrent.futures.process import BrokenProcessPool

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from blocks import common                       # noqa: E402
from blocks import clock as bclock              # noqa: E402
from blocks import dac as bdac                  # noqa: E402
from blocks import slicer as bslicer            # noqa: E402
from blocks.decks import (UI, T35, T0, RAMP, R_SRC_CLK, PHASES, BRANCHES, MeasureError,   # noqa: E402
                          read_figures, _hdr, _run, _rx_lines, _driver_lines, _tran_lines)
from lane import deck as ldeck                  # noqa: E402
from measure import pam4                        # noqa: E402
from measure.waveform import crossings          # noqa: E402
from measure.wrdata import read_wrdata          # noqa: E402

DT = UI / 64                 # the pulse responses' sample step: 64 samples a UI, so a UI shift is whole samples
WORD_LAUNCH = 60e-12         # the bench changes the serialisers' d inputs 60 ps after ck0 (contract 20..100 ps)
# which clock phase launches slot k of a word (see the module docstring)
LAUNCH_PHASE = {0: "ck270", 1: "ck0", 2: "ck90", 3: "ck180"}
LAUNCH_UI = 3                # symbol s launched at T0 + (s + LAUNCH_UI) UI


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
# noise, and all parts
# --------------------------------------------------------------------------------------------------------------
def noise_part():
    """Part 'noise': the specification's assumptions (0.6 ps rms random jitter a path, two paths, 1 mV rms)."""
    return {"rj_rms_s": 0.6e-12, "rj_paths": 2, "vn_rms_v": 1e-3}


PARTS = ("link", "dac", "slicer", "clock")     # the result's order, and which error is raised when several fail
# the order in which they start: the longest first (at tt about 4+, 2.5, 0.5 and 0.3 minutes), so that with fewer
# workers than parts the short ones fill in behind the long ones
START_ORDER = ("clock", "link", "slicer", "dac")


def jobs_from_env(environ=None):
    """How many parts run at once: IPAM_JOBS, or min(4, the machine's CPU count) when it is unset or empty; any
    other value than a whole number of 1 or more is an error."""
    env = os.environ if environ is None else environ
    v = env.get("IPAM_JOBS", "").strip()
    if not v:
        return min(4, os.cpu_count() or 1)
    if not re.fullmatch(r"\d+", v) or int(v) < 1:
        raise common.SimError(f"IPAM_JOBS = {v!r}: want a whole number of workers, 1 or more")
    return int(v)


def _timed(fn, args):
    """(fn(*args), its wall seconds), in the process that runs it."""
    t0 = time.monotonic()
    out = fn(*args)
    return out, time.monotonic() - t0


def run_parts(calls, jobs, start_order=()):
    """{name: (fn(*args), wall seconds)} for calls = {name: (fn, args)}, in the order of calls.

    jobs = 1: here, one after the other in the order of calls, the first failure raised at once. jobs > 1: at
    most jobs at once, each call in a worker process of its own (spawned, so that it shares nothing with the
    caller but its arguments; its ngspice runs are that process's children, whose CPU time common.run_ngspice
    counts), started in start_order (then the rest). When a call fails, the calls not yet started are cancelled
    and the running ones finish; then the error of the first failed call in the order of calls is raised, as
    that call raised it (a worker that dies raises SimError)."""
    if int(jobs) < 1:
        raise ValueError(f"run_parts: {jobs} workers")
    names = list(calls)
    if int(jobs) == 1:
        return {n: _timed(*calls[n]) for n in names}
    order = [n for n in start_order if n in calls] + [n for n in names if n not in start_order]
    done, errors = {}, {}
    ctx = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(int(jobs), len(names)), mp_context=ctx) as ex:
        futures = {ex.submit(_timed, *calls[n]): n for n in order}
        for f in concurrent.futures.as_completed(futures):
            n = futures[f]
            try:
                done[n] = f.result()
            except concurrent.futures.CancelledError:
                continue
            except BrokenProcessPool as e:
                errors[n] = common.SimError(f"part {n}: its worker process died ({e})")
            except Exception as e:      # noqa: BLE001 -- every error of a part is raised below, as it was raised
                errors[n] = e
            if errors:
                for g in futures:
                    g.cancel()
    if errors:
        raise errors[next(n for n in names if n in errors)]
    return {n: done[n] for n in names}


def measure_all_link(header, netlist, d, vdd, driver_codes, term_trim=None, jobs=None):
    """Parts link, dac, slicer, clock and noise of one corner (transistors), each in a sub-folder of d.

    The four benches run side by side (run_parts), jobs at once (default: IPAM_JOBS, jobs_from_env); a failure of
    any fails the call with that part's error. Each part's check carries its CPU seconds (cpu_s: its ngspice runs)
    and its wall seconds (wall_s); both are printed, a line a part, and the four parts' wall seconds together."""
    jobs = jobs_from_env() if jobs is None else int(jobs)
    calls = {"link": (measure_link, (header, netlist, os.path.join(d, "link"), vdd, driver_codes, term_trim)),
             "dac": (bdac.measure_dac, (header, netlist, os.path.join(d, "dac"), vdd)),
             "slicer": (bslicer.measure_slicer, (header, netlist, os.path.join(d, "slicer"), vdd)),
             "clock": (bclock.measure_clock, (header, netlist, os.path.join(d, "clock"), vdd))}
    t0 = time.monotonic()
    res = run_parts(calls, jobs, START_ORDER)
    wall = time.monotonic() - t0
    out = {}
    for n in PARTS:
        r, w = res[n]
        r["check"]["wall_s"] = w
        out[n] = r
        print(f"# part {n}: {r['check']['cpu_s']:.1f} CPU s, {w:.1f} s wall", flush=True)
    cpu = sum(out[n]["check"]["cpu_s"] for n in PARTS)
    print(f"# parts {', '.join(PARTS)}: {cpu:.1f} CPU s, {wall:.1f} s wall, {jobs} at once", flush=True)
    out["noise"] = noise_part()
    return out
