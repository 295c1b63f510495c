#!/usr/bin/env python3
"""Command bench `mismatch`: threshold error after adaptation under device mismatch, at the slow corner; and the
ZQ calibration under the ZQ comparator's mismatch.

By default the bench runs the row's case: all twelve slicers (phases 0..3, low / mid / high) and their four DACs
under mismatch, with the CTLE's own mismatch, over the 20 fixed seeds; and the ZQ comparator's mismatch over 20 seeds
of its own. The draws and the copies of the cells: mismatch/draw.py (delvtrand = N(0, 1) * 15 mV / sqrt(nfin),
seed_k from numpy.random.default_rng(1000 + k), zq_seed_k from default_rng(2000 + k)).

The nominal link of this corner (transistors): blocks/zq.py measure_zq (the ZQ part), the logic's ZQ loop on it
(verif/train.py train(steps=("zq",))) for the driver codes and the termination trim, blocks/zq.py measure_driver
at those codes (Zout and the far-end pad levels), blocks/link.py measure_all_link at those codes (parts link, dac,
slicer, clock, noise); the logic's training (threshold adaptation and the delay sweep) on that nominal model gives
the delay code, which every seed's adaptation then holds, and at which the targets are taken.

Every deck of the bench's own includes the corner's header and only the subcircuits it instantiates (mismatch/cells.py:
one file a subcircuit in the run folder's cells/, the nominal cells cut out of $SIGNOFF_NETLIST, the mismatched
copies as in mismatched_cells.sp).
Per seed, on transistors (mismatch/search.py's decks: one slicer a deck, a 3.5 GHz clock of 15 ps ramps through
100 ohm, the slicer loaded by a flop input on q and qb, inputs from a 1 kohm / 6 fF source, the kit's 1 ps step):
0. The CTLE: a mismatched copy of rx_ctle and the nominal cell at DC, the pad held at the four far-end pad levels
   of the nominal driver (operating points): its output levels less the nominal ones, dv (four volts, one a level),
   and its output common modes. The seed's model link is model.link.shift_levels(params, dv): the adaptation runs
   on it and the targets are taken on it. The slicers' input common mode for threshold t is the mean of the seed's
   CTLE output common modes at levels t and t + 1.
0. The slicers' offset trim (mismatch/trim.py), as the logic trains it before it adapts: each slicer's raw offset at
   the trim's start code and the cal code's reference (a locating ramp), the logic's trim (verif/train.py
   train(steps=("trim",))) on the seed's model with those offsets and the nominal slicer's trim step, and the
   trimmed offset at the code it found (a locating ramp again). Every later deck holds each slicer at its trim
   code, and the trimmed offset stands where the prediction from the draw stood (the coarse ramp's reference, the
   first guess of each code); a seed whose trim ends at a code end fails. raw_offset_* and trimmed_offset_* are
   printed, offset_* are the trimmed slicers' offsets at their adapted codes.
1. Where each slicer will work. The offset predicted from the draw (mismatch/draw.py SENSITIVITY) gives the
   reference R that the threshold's target needs; where |R| >= 40 mV (the outer thresholds, where the prediction
   misses by 7 to 8 mV rms) a coarse ramp (2 mV steps, the references from bench sources through 36 kohm / 30 fF
   at the DAC's common mode +- R/2) measures the offset there to 2 mV. The DAC code nearest to the target less that
   offset is a first guess of the slicer's first code; the locating ramp at that code (2.) gives the offset there,
   and the code nearest by the same rule with that offset is the slicer's first code (located again where it
   moved, at most search.LOCATE_CODE_ROUNDS times).
2. The effective threshold of each mismatched slicer with its own mismatched DAC at that code on its reference
   inputs (the threshold's part of rx_refdac, mismatch/draw.py dac_parts, held at that code: its ladder with each
   code inverter's output as a source at the voltage that the DAC's operating point at that code gives, 3.,
   search.driven_part): the input at which the decision flips, the mean of a fine ramp up and one down (0.5 mV
   steps, +-1 mV); a window that misses moves (a bounded count), and one whose moves go back widens to span both.
   The fine ramps are centred by a locating ramp (search.LOCATE): the slicer alone on bench references at its DAC's
   value at that code decides an up ramp of 0.5 mV steps at 2 ps (at a slicer's first code and at each new code of
   the rounds). offset = that threshold less the DAC at the code: the offset at the reference where the slicer is,
   as the logic's adaptation meets it on the real slicer's decisions.
3. The mismatched DACs: operating points (outputs loaded by slicer reference inputs; each also gives its code
   inverters' outputs, which hold the part in 2.) at the codes around where the adaptation will land and at any
   code it lands on; the other codes of a mismatched DAC are the nominal DAC's (its mismatch moves its outputs by
   microvolts: dac_mismatch_worst_mv). mismatch/adapt.py.
4. Threshold adaptation on the model: verif/train.py train(steps=("threshold",)) on the seed's shifted link with
   its offsets in slicer.offset_v and its DACs' transfer in dac.thr_v (phases under mismatch), the delay code held.
   Each slicer whose code moved is measured again at its new code (2., its locating ramp started where its offset at
   the old code puts it; a code it was measured at before is not measured again), and the model is adapted again
   with the offsets at the new codes, until no code moves (--rounds, default 3: at most four adaptations; a seed's
   model that was trained before is not trained again). The first adaptation's figures are printed too
   (first_adaptation_*).
Target of threshold t of phase p: mismatch/targets.py (the midpoint of the means of the shifted model's noise-free
samples of levels t and t + 1 at phase p's sampling instant, over PRBS7).
The judgement (mismatch/judge.py), from thresholds measured above only (no deck of its own):
- A slicer is judged at the code it settled at. A slicer whose code the last adaptation still moved
  (codes_still_moving = 1) is judged at every code that the adaptations put it at from its first move on (both
  codes of a slicer that swaps between two), each at the effective threshold measured there, and the worst counts
  (slicers_judged_at_several_codes, codes_judged; each such slicer and its errors on stderr).
- A seed fails when any of its adaptations ended at a code end (the logic's fail code 4: a threshold code at 0 or
  search.CODE_MAX) or when a code it is judged at is one: it is named on stderr with its reason and counted
  (seeds_failed); its codes are still judged.
threshold_error_mv = the worst |effective threshold - target| over the seeds, phases, thresholds and codes judged;
when a seed failed it is 'failed' (no number: the row can not pass), and threshold_error_passing_seeds_mv gives the
worst over the seeds that did not fail. seeds = the seeds run and judged, the failed ones among them.
first_adaptation_model_vs_transistor_worst_mv: over the slicers whose code the first adaptation moved
(first_adaptation_slicers_moved), |eff(new) - (DAC(new) + eff(old) - DAC(old))|, the effective threshold on
transistors at the first adaptation's code against the model's threshold there, which carried the offset measured
at the code before (old = the first measured code, the DACs the slicer's own); its sign, its slicer, and _bound_mv,
the gap read plus the half step of the fine ramps (judge.READ_V) that each flip is read to. The slicers that the
adaptation left at their code are not in it: there the model's threshold is that code's own measurement (zero by
construction). The locating ramp at a new code starts at the model's threshold, so the gap is read in quarter
millivolts. model_vs_transistor_worst_mv is the same gap at the last adaptation over every slicer, zero at each one
that it left at its code.
Also printed: the worst seed / phase / threshold / code, the offsets' spread and worst, the CTLE's offset, whether an
adapted code reached a code end (0 or search.CODE_MAX), the DAC's step and range, the reference range that the seeds
needed (at the targets, reference_needed_mv, and at the level means either side, which the logic's adaptation tracks
with the slicer itself, reference_needed_levels_mv; beyond the DAC's range the logic pulls the threshold in), and the
CPU of each stage.
Figures are transistor figures except the targets and the codes, which are the model's.

The ZQ part (mismatch/zq_part.py): each ZQ seed's comparator offsets on transistors, the logic's ZQ loop on the ZQ
model with them, Zout on transistors at the codes found (zq_mismatch_*; no row reads them yet).

A slicer whose target needs a reference beyond the DAC's range (with its offset at its code) is a real miss of the
slice, not of the bench: slicers_beyond_dac_range counts them (and _levels those whose level means, which the logic
tracks, lie beyond it).

--phases N puts phases 0..N-1 under mismatch (the others keep the nominal link's values); --seeds N and
--zq-seeds N take the first N of the fixed seeds; --seeds 0 runs the ZQ part alone (design work on zq_comparator,
no row's case: the draws, the nominal ZQ path, loop and driver, then the ZQ part; only the zq_* and CPU figures
are printed); --rounds N bounds the adaptations after the first; --jobs N (or MISMATCH_JOBS; default half the cores
that the process may use, at least 2: default_jobs) runs N decks or trainings at once. cpu_stage_*_s gives each
stage's CPU (this process and its children), cpu_s the whole.
"""
import argparse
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

from blocks.common import MeasureError, SimError, cores, env_jobs, signoff_env  # noqa: E402
from mismatch import draw, judge, search, targets, zq_part  # noqa: E402
from mismatch import trim as mtrim  # noqa: E402
from mismatch.adapt import Adaptation, measure_effective  # noqa: E402
from mismatch.cells import CellFiles  # noqa: E402
from model import params as mparams  # noqa: E402
from model.link import shift_levels  # noqa: E402

CODE_MAX = search.CODE_MAX
BRANCHES = ("mu0", "mu1", "mu2", "md0", "md1")
ROUNDS = 3


def default_jobs(environ=None):
    """The bench's ngspice runs at once: MISMATCH_JOBS, or half the cores that the process may use (its CPU
    affinity, blocks/common.py cores; signoff runs the other benches beside it), at least 2, so that on a machine
    of 2 cores the bench, which runs last, keeps both busy. Any other value than a whole number of 1 or more stops
    the bench with the reason."""
    try:
        return env_jobs("MISMATCH_JOBS", max(2, cores() // 2), environ)
    except SimError as exc:
        raise SystemExit(f"mismatch: {exc}") from None


def cpu_now():
    c, s = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    return c.ru_utime + c.ru_stime + s.ru_utime + s.ru_stime


class Stages:
    """CPU seconds (this process and its children) of each named stage, in order."""

    def __init__(self):
        self.cpu, self.name, self.t0 = {}, None, None

    def start(self, name):
        self.stop()
        self.name, self.t0 = name, cpu_now()

    def stop(self):
        if self.name is not None:
            self.cpu[self.name] = self.cpu.get(self.name, 0.0) + cpu_now() - self.t0
        self.name = None


def read_vdd(header, fallback):
    """vdd from the corner header's .param line (the header, not the environment, is what the decks use)."""
    m = re.search(r"^\s*\.param\s+.*\bvdd\s*=\s*([0-9.eE+-]+)", open(header).read(), re.M | re.I)
    return float(m.group(1)) if m else fallback


def tag(n, p, t=None):
    return n.replace("seed_", "s") + f"p{p}" + ("" if t is None else f"t{t}")


def recoded(codes, offsets, thr_nom, tgt, phases):
    """{(seed, phase, threshold): code} of the slicers whose nearest code (targets.nearest_codes on the nominal DAC's
    transfer, offsets {key: V}) is not their code in codes {seed: [4][3]}; phases not under mismatch are left out."""
    out = {}
    for n, c in codes.items():
        nc = targets.nearest_codes(np.repeat(np.asarray(thr_nom)[None], 4, axis=0),
                                   [[offsets.get((n, p, t), 0.0) for t in range(3)] for p in range(4)], tgt[n])
        out.update({(n, p, t): int(nc[p, t]) for p in phases for t in range(3) if nc[p, t] != c[p, t]})
    return out


def key_of(name, keys):
    """The (seed, phase, threshold) key of a case named by tag() with a one-letter prefix."""
    for k in keys:
        if name[1:] == tag(*k):
            return k
    raise KeyError(name)


def ctle_shifts(lv_nom, lv_seed):
    """dv (four volts) of each seed: its CTLE output levels less the nominal ones; raises when a seed's levels do
    not rise (a broken CTLE)."""
    out = {}
    for n, lv in lv_seed.items():
        lv = np.asarray(lv, dtype=float)
        if lv.shape != (4,) or not np.all(np.diff(lv) > 0):
            raise MeasureError(f"{n}: CTLE output levels {lv} do not rise")
        out[n] = lv - np.asarray(lv_nom, dtype=float)
    return out


def judgement_lines(verdict, n_seeds):
    """The row's figures from a judgement (mismatch/judge.py judge) of n_seeds seeds: threshold_error_mv, 'failed'
    when a seed failed (no number, so that no limit can pass it); threshold_error_passing_seeds_mv, the worst over
    the seeds that did not fail ('none' when none passed); seeds, every seed run and judged, the failed ones among
    them; seeds_failed."""
    seeds = {k[0] for k in verdict["judged"]}
    if len(seeds) != n_seeds or not set(verdict["failed"]) <= seeds:
        raise ValueError(f"the judgement holds seeds {sorted(seeds)} ({len(seeds)} of {n_seeds}) and failed ones "
                         f"{sorted(verdict['failed'])}")
    te, ps = verdict["threshold_error_v"], verdict["passing"]
    if (te is None) != bool(verdict["failed"]):
        raise ValueError("a threshold error with a failed seed, or none without one")
    return [f"threshold_error_mv = {'failed' if te is None else f'{te * 1e3:.3f}'}",
            f"threshold_error_passing_seeds_mv = {'none' if ps is None else f'{abs(ps[2]) * 1e3:.3f}'}",
            f"seeds = {n_seeds}",
            f"seeds_failed = {len(verdict['failed'])}"]


def print_zq_and_cpu(zqr, n_zq, zout_nominal, st, runner, t_wall):
    """The bench's last lines: the ZQ part's figures (zq_part.figure_lines), each stage's CPU, the decks' CPU, the
    bench's CPU and wall."""
    for line in zq_part.figure_lines(zqr, n_zq, zout_nominal):
        print(line)
    for name, c in st.cpu.items():
        print(f"cpu_stage_{name}_s = {c:.1f}")
    print(f"cpu_bench_decks_s = {runner.cpu:.1f}")
    print(f"cpu_s = {cpu_now():.1f}")
    print(f"wall_s = {time.time() - t_wall:.1f}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--header")
    ap.add_argument("--netlist")
    ap.add_argument("--dir")
    ap.add_argument("--phases", type=int, default=4, choices=[1, 2, 3, 4],
                    help="phases under mismatch (0..phases-1); 4, all twelve slicers, is the row's case")
    ap.add_argument("--seeds", type=int, default=draw.N_SEEDS,
                    help="first N of the fixed seeds (20 for the row); 0: the ZQ part alone (design work, no row)")
    ap.add_argument("--zq-seeds", type=int, default=draw.N_SEEDS, help="first N of the fixed ZQ seeds")
    ap.add_argument("--jobs", type=int, default=default_jobs(),
                    help="ngspice runs (and trainings) at once (default: MISMATCH_JOBS, else default_jobs)")
    ap.add_argument("--rounds", type=int, default=ROUNDS,
                    help="rounds of adapting again on the offsets at the adapted codes (0: the first adaptation)")
    a = ap.parse_args(argv)
    t_wall = time.time()
    note = sys.stderr             # the notes hold '=' signs: kept off the figures' stream

    def say(msg):
        print(f"mismatch: {msg}", file=note, flush=True)

    st = Stages()
    try:
        header, netlist, d, corner, vdd_env = signoff_env(a.header, a.netlist, a.dir)
        vdd = read_vdd(header, vdd_env)
        runner = search.Runner(d, a.jobs)
        phases = list(range(a.phases))
        seeds = draw.SEEDS[:a.seeds]
        zq_seeds = draw.ZQ_SEEDS[:a.zq_seeds]
        if a.seeds < 0 or not zq_seeds:
            raise ValueError("--seeds 0 or more (0: the ZQ part alone) and at least one ZQ seed")
        keys = [(n, p, t) for n, _ in seeds for p in phases for t in range(3)]
        from blocks import zq as bzq
        from blocks.link import measure_all_link

        # ---- draws and mismatched copies ------------------------------------------------------------------
        st.start("draws")
        subs = draw.read_subckts(open(netlist).read())
        sl_devs, dac_devs = draw.devices(subs, "rx_slicer"), draw.devices(subs, "rx_refdac")
        ctle_devs, zq_devs = draw.devices(subs, "rx_ctle"), draw.devices(subs, "zq_comparator")
        parts = draw.dac_parts(subs)
        draws = {n: draw.seed_draws(np.random.default_rng(s), [x[2] for x in sl_devs], [x[2] for x in dac_devs],
                                    [x[2] for x in ctle_devs]) for n, s in seeds}
        zq_draws = {n: draw.draw_delvtrand(np.random.default_rng(s), [x[2] for x in zq_devs]) for n, s in zq_seeds}
        mm = ["* mismatched copies of rx_slicer, rx_refdac, rx_ctle and zq_comparator (delvtrand in volts), "
              "written by mismatch/run.py"]
        for n, _ in seeds:
            for p in phases:
                for t in range(3):
                    mm.append(draw.mismatched_copy(subs, "rx_slicer", tag(n, p, t), draws[n][(p, "slicer", t)]))
                mm.append(draw.mismatched_copy(subs, "rx_refdac", tag(n, p), draws[n][(p, "dac")]))
            mm.append(draw.mismatched_copy(subs, "rx_ctle", n.replace("seed_", "s"), draws[n][("ctle",)]))
        for n, _ in zq_seeds:
            mm.append(draw.mismatched_copy(subs, "zq_comparator", n.replace("zq_seed_", "z"), zq_draws[n]))
        mm_file = os.path.join(d, "mismatched_cells.sp")
        with open(mm_file, "w") as fh:
            fh.write("\n".join(mm))
        # each deck includes the subcircuits it instantiates only: one file a subcircuit in cells/, the nominal
        # ones cut out of signoff's netlist, the mismatched copies from mismatched_cells.sp (mismatch/cells.py)
        cells = CellFiles(os.path.join(d, "cells"), [(netlist, open(netlist).read()), (mm_file, "\n".join(mm))])
        with open(os.path.join(d, "delvtrand.json"), "w") as fh:
            json.dump({"devices": {"rx_slicer": [x[0] for x in sl_devs], "rx_refdac": [x[0] for x in dac_devs],
                                   "rx_ctle": [x[0] for x in ctle_devs], "zq_comparator": [x[0] for x in zq_devs]},
                       "receiver": {n: {"_".join(str(x) for x in k): v.tolist() for k, v in dr.items()}
                                    for n, dr in draws.items()},
                       "zq": {n: v.tolist() for n, v in zq_draws.items()}}, fh)
        train, train_from = targets.adaptation()

        # ---- the nominal ZQ path, driver and link ---------------------------------------------------------
        st.start("nominal_zq_driver")
        zq_dir = os.path.join(d, "zq")
        zq_nom = bzq.measure_zq(header, netlist, zq_dir, vdd)
        p0 = {"vdd": vdd, "corner": corner, "zq": zq_nom}
        mparams.validate(p0, ["zq"])
        r_zq = train(p0, os.path.join(d, "train_zq_nominal"), steps=("zq",))
        if r_zq.get("status") != "pass":
            raise SimError(f"the nominal ZQ loop ended {r_zq.get('fail_step')} {r_zq.get('fail_reason')}")
        codes = {b: int(r_zq["zq"][b]) for b in BRANCHES}
        trim = r_zq["zq"].get("term_trim")
        drv_nom = bzq.measure_driver(header, netlist, os.path.join(d, "driver_nominal"), vdd, codes, trim)
        say(f"nominal ZQ loop: driver codes {codes}, trim {trim}; Zout {np.round(drv_nom['zout_ohm'], 2)} ohm")
        if not seeds:
            # design work (--seeds 0): the ZQ part alone, no receiver stage and no receiver figure
            st.start("zq")
            zqr = zq_part.run_zq_part(runner, header, netlist, cells, d, vdd, zq_nom,
                                      {n: "zq_comparator_" + n.replace("zq_seed_", "z") for n, _ in zq_seeds},
                                      train, (zq_part.code_key(r_zq["zq"]), drv_nom), say)
            st.stop()
            with open(os.path.join(d, "mismatch.json"), "w") as fh:
                json.dump({"corner": corner, "vdd": vdd, "zq_seeds": [s for s, _ in zq_seeds], "driver_codes": codes,
                           "term_trim": trim, "zq": zqr, "cpu_stage_s": st.cpu}, fh, indent=1, default=float)
            say(f"the ZQ part alone (--seeds 0): ZQ seeds {zq_seeds[0][0]}..{zq_seeds[-1][0]}")
            print_zq_and_cpu(zqr, len(zq_seeds), drv_nom["zout_ohm"], st, runner, t_wall)
            return 0

        st.start("nominal_link")
        params = {"corner": corner, "vdd": vdd, "source": "mismatch/run.py: blocks/zq.py, blocks/link.py decks of "
                  "this run", "zq": zq_nom}
        # the static edge run alone (sampled=False): the held levels as the clocked slicers see them move the
        # targets and the trained thresholds alike, which this bench compares with each other
        params.update(measure_all_link(header, netlist, os.path.join(d, "link"), vdd, codes, term_trim=trim,
                                       sampled=False))
        params["vdd"], params["corner"] = vdd, corner
        params = json.loads(json.dumps(params))
        mparams.validate(params)

        # ---- the CTLE: nominal and mismatched copies at the far-end pad levels ----------------------------
        st.start("ctle")
        pads = [float(x) for x in drv_nom["levels_far_v"]]
        ctle_subs = ["rx_ctle"] + ["rx_ctle_" + n.replace("seed_", "s") for n, _ in seeds]
        deck, names = search.ctle_deck("mismatch bench: rx_ctle, nominal and mismatched, at the far-end pad levels",
                                       header, cells, ctle_subs, pads, vdd)
        vals = runner.run([("ctle_op", deck, names)])[0]
        lv = {i: np.array([vals[f"l_{i}_{j}"] for j in range(4)]) for i in range(len(ctle_subs))}
        cm = {i: np.array([vals[f"cm_{i}_{j}"] for j in range(4)]) for i in range(len(ctle_subs))}
        lv_nom = lv[0]
        if not np.all(np.diff(lv_nom) > 0):
            raise MeasureError(f"nominal CTLE output levels {lv_nom} do not rise")
        dv = ctle_shifts(lv_nom, {n: lv[i + 1] for i, (n, _) in enumerate(seeds)})
        cm_thr = {n: [(cm[i + 1][t] + cm[i + 1][t + 1]) / 2 for t in range(3)] for i, (n, _) in enumerate(seeds)}
        link_vs_ctle = float(np.max(np.abs(lv_nom - np.asarray(params["link"]["levels_v"]))))

        # ---- the nominal DAC, the nominal training, the targets --------------------------------------------
        st.start("nominal_dac_training")
        deck, names = search.dac_deck(f"mismatch bench: nominal DAC at {search.N_CODES} codes", header, cells,
                                      [{"inst": "dnom", "sub": "rx_refdac", "cm": True,
                                        "ops": [(k, k, k) for k in range(search.N_CODES)]}], vdd)
        vals = runner.run([("dac_nominal", deck, names)])[0]
        thr_nom = np.array([[vals[f"t_dnom_{t}_{k}"] for k in range(search.N_CODES)] for t in range(3)])
        # the link's own DAC part (blocks/link.py: outputs on three slicers' reference inputs, clock low) against
        # this deck's (outputs on reference-input gates): the same cell at DC
        dac_link_vs_bench = float(np.max(np.abs(np.asarray(params["dac"]["thr_v"][0]) - thr_nom)))
        dac_cm = float(np.mean([vals[f"cm_dnom_1_{k}"] for k in (search.N_CODES // 2 - 1, search.N_CODES // 2)]))
        if np.any(np.diff(thr_nom, axis=1) <= 0):
            raise SimError("nominal DAC: transfer not monotonic")
        params["dac"]["thr_v"] = np.repeat(thr_nom[None], 4, axis=0).tolist()
        mparams.validate(params)
        nominal = train(params, os.path.join(d, "train_nominal"), steps=("threshold", "delay"))
        if nominal.get("status") != "pass":
            raise SimError(f"nominal training ended {nominal.get('fail_step')} {nominal.get('fail_reason')}")
        delay_code = int(nominal["delay"])
        seed_link = {n: shift_levels(params, dv[n]) for n, _ in seeds}
        tgt, lvl_means = {}, {}
        for n, _ in seeds:
            tgt[n], lvl_means[n] = targets.targets_v(seed_link[n], delay_code)
        tgt_nom = targets.targets_v(params, delay_code)[0]

        # ---- 0. the slicers' offset trim, as the logic trains it before adapting (mismatch/trim.py) ------------
        st.start("trim")
        pred = {k: draw.predicted_offset(sl_devs, draws[k[0]][(k[1], "slicer", k[2])]) for k in keys}
        ref_cal = {k: float(thr_nom[k[2], mtrim.CAL_CODE]) for k in keys}
        cm_cal = {k: float(cm_thr[k[0]][1]) for k in keys}
        cm_nom_mid = float((cm[0][1] + cm[0][2]) / 2)
        trim_step, trim_flips = mtrim.nominal_step(runner, header, cells, vdd, cm_nom_mid,
                                                   float(thr_nom[1, mtrim.CAL_CODE]), dac_cm)
        start = {k: mtrim.TRIM_START for k in keys}
        raw = mtrim.located_offsets(runner, header, cells, vdd, keys, start, cm_cal, ref_cal, dac_cm, pred, "trim_raw")
        cal_in = {n: float(dv[n].mean()) for n, _ in seeds}
        trim_codes, trim_end = mtrim.train_trims(train, d, seeds, phases, seed_link, thr_nom, raw, trim_step, cal_in)
        trims = {k: int(trim_codes[k[0]][k[1], k[2]]) for k in keys}
        trimmed = mtrim.located_offsets(runner, header, cells, vdd, keys, trims, cm_cal, ref_cal, dac_cm,
                                        {k: raw[k] + trim_step * (trims[k] - mtrim.TRIM_START) for k in keys},
                                        "trim_done")

        # ---- 1. where each slicer will work: its offset, coarsely, at the reference its target needs ----------
        # (each slicer trimmed: its offset near zero reference is the trimmed one just measured)
        st.start("coarse")
        r_op = {k: float(tgt[k[0]][k[1], k[2]] - trimmed[k]) for k in keys}
        cases = [{"name": "o" + tag(*k), "sub": "rx_slicer_" + tag(*k), "cm_in": cm_thr[k[0]][k[2]],
                  "ref": ("cm", dac_cm, r_op[k]), "trim": trims[k]} for k in keys
                 if abs(r_op[k]) >= search.COARSE_SKIP_V]
        est = dict(trimmed)
        if cases:
            got = search.find_flips(runner, "coarse", header, cells, vdd, cases,
                                    {c["name"]: c["ref"][2] + trimmed[key_of(c["name"], keys)] for c in cases},
                                    search.COARSE)
            for c in cases:
                k = key_of(c["name"], keys)
                est[k] = got[c["name"]][0] - r_op[k]
        adapt = Adaptation(runner, header, cells, vdd, d, seeds, phases, seed_link, tgt, thr_nom, train, delay_code,
                           jobs=a.jobs, parts=parts)
        codes0 = {n: targets.nearest_codes(thr_nom[None].repeat(4, 0), [[est.get((n, p, t), 0.0) for t in range(3)]
                                                                        for p in range(4)], tgt[n]) for n, _ in seeds}
        adapt.measure_dacs({(n, p): [[min(max(int(codes0[n][p, t]) + j, 0), CODE_MAX) for j in range(-3, 4)]
                                     for t in range(3)] for n, _ in seeds for p in phases}, "c0")
        # where the fine ramps at that code go: the slicer alone on bench references at its DAC's value at that code,
        # an up ramp of the fine step at 2 ps (search.LOCATE)
        st.start("locate")

        def locate(ks, codes, guess, label):
            ref = {k: adapt.dac_at(k, codes) for k in ks}
            cs = [{"name": "l" + tag(*k), "sub": "rx_slicer_" + tag(*k), "cm_in": cm_thr[k[0]][k[2]],
                   "ref": ("cm", dac_cm, ref[k]), "trim": trims[k]} for k in ks]
            got = search.find_flips(runner, label, header, cells, vdd, cs,
                                    {"l" + tag(*k): guess[k] for k in ks}, search.LOCATE)
            return {k: got["l" + tag(*k)][0] for k in ks}

        located = locate(keys, codes0, {k: adapt.dac_at(k, codes0) + est[k] for k in keys}, "locate")
        # the first code once more by the same rule, with the offset that the locating ramp gives at that code; a
        # slicer whose nearest code is then another is located again there (at most search.LOCATE_CODE_ROUNDS times)
        codes_coarse = {n: c.copy() for n, c in codes0.items()}
        for it in range(search.LOCATE_CODE_ROUNDS):
            off_loc = {k: located[k] + search.LOCATE_TO_FINE_V - adapt.dac_at(k, codes0) for k in keys}
            redo = recoded(codes0, off_loc, thr_nom, tgt, phases)
            if not redo:
                break
            adapt.measure_dacs({(n, p): [[min(max(redo[(n, p, t)] + j, 0), CODE_MAX) for j in range(-3, 4)]
                                         if (n, p, t) in redo else [] for t in range(3)]
                                for n, p in sorted({(k[0], k[1]) for k in redo})}, f"c{it + 1}")
            guess = {}
            for k, c in redo.items():
                old = adapt.dac_at(k, codes0)
                codes0[k[0]][k[1], k[2]] = c
                guess[k] = located[k] + adapt.dac_at(k, codes0) - old
            located.update(locate(sorted(redo), codes0, guess, f"locate_c{it + 1}_"))
        # the effective threshold with the slicer's own (mismatched) DAC at that code, on transistors: the offset
        # at that code's reference is what the model then carries
        st.start("threshold_first_code")
        eff, hyst = measure_effective(runner, header, cells, vdd, keys, codes0,
                                      {k: located[k] + search.LOCATE_TO_FINE_V for k in keys}, cm_thr, parts, "thr0_",
                                      adapt.held, trims)
        codes_ad = codes0
        visited = {k: {int(codes0[k[0]][k[1], k[2]]): (eff[k], hyst[k])} for k in keys}
        located_last = dict(located)

        # ---- 2, 3. the adaptation on the model; rounds at the codes it lands on -----------------------------
        # The logic adapts on the real slicer's decisions, so the offset that the model carries is the one at the
        # reference of the code the slicer is at: eff - the DAC at that code, from the measurement just made. After
        # each adaptation the slicers whose code moved are measured at their new code; with the new offsets the
        # model is adapted again, until no code moves (at most 1 + rounds adaptations). A seed whose model did not
        # change is not trained again.
        rounds_log, eff_model, first = [], {}, None
        # each slicer's codes: the first measured, then each adaptation's (mismatch/judge.py judged_codes); the seeds
        # whose adaptation of a round ended at a code end (the logic's fail code 4), by round
        history = {k: [int(codes0[k[0]][k[1], k[2]])] for k in keys}
        code_end = {n: ["offset trim (fail code 5)"] for n in trim_end}
        for rnd in range(0, a.rounds + 1):
            st.start("adaptation" if rnd == 0 else "rounds")
            off_code = {k: eff[k] - adapt.dac_at(k, codes_ad) for k in keys}
            new = adapt.run(off_code, f"r{rnd}")
            for n in sorted(adapt.code_end_fail):
                code_end.setdefault(n, []).append(f"r{rnd}")
            for k in keys:
                history[k].append(int(new[k[0]][k[1], k[2]]))
            moved = [k for k in keys if new[k[0]][k[1], k[2]] != codes_ad[k[0]][k[1], k[2]]]
            rounds_log.append({"round": rnd, "moved": [f"{n}/p{p}/t{t}" for n, p, t in moved],
                               "code_end_seeds": sorted(adapt.code_end_fail), "trains_so_far": adapt.trains})
            for k in keys:
                eff_model[k] = adapt.dac_at(k, new) + off_code[k]
            if moved:
                st.start("final" if rnd == 0 else "rounds")
                # a code that a slicer was measured at before (a slicer going back) is not measured again: the same
                # slicer with the same DAC at the same code, its effective threshold is the one measured there
                todo = [k for k in moved if int(new[k[0]][k[1], k[2]]) not in visited[k]]
                e, h = {}, {}
                if todo:
                    # the locating ramp at the new code, from where the offset at the old code puts the flip
                    loc = locate(todo, new, {k: eff[k] + adapt.dac_at(k, new) - adapt.dac_at(k, codes_ad)
                                             for k in todo}, f"locate_r{rnd + 1}_")
                    located_last.update(loc)
                    e, h = measure_effective(runner, header, cells, vdd, todo, new,
                                             {k: loc[k] + search.LOCATE_TO_FINE_V for k in todo}, cm_thr, parts,
                                             f"thr{rnd + 1}_", adapt.held, trims)
                for k in todo:
                    visited[k][int(new[k[0]][k[1], k[2]])] = (e[k], h[k])
                for k in moved:
                    eff[k], hyst[k] = visited[k][int(new[k[0]][k[1], k[2]])]
            codes_ad = new
            if rnd == 0:
                first = {"codes": {n: c.copy() for n, c in codes_ad.items()}, "eff": dict(eff),
                         "model": dict(eff_model)}
            if not moved:
                break
        still_moving = bool(rounds_log[-1]["moved"])
        off_final = {k: eff[k] - adapt.dac_at(k, codes_ad) for k in keys}
        offset = off_final

        # ---- the ZQ part ------------------------------------------------------------------------------------
        st.start("zq")
        comps = {n: "zq_comparator_" + n.replace("zq_seed_", "z") for n, _ in zq_seeds}
        zqr = zq_part.run_zq_part(runner, header, netlist, cells, d, vdd, zq_nom, comps, train,
                                  (zq_part.code_key(r_zq["zq"]), drv_nom), say)
        st.stop()

        # ---- figures ------------------------------------------------------------------------------------------
        # every slicer at the code it settled at, a slicer still moving at every code it visited since its first
        # move; a seed with a code end fails (mismatch/judge.py)
        verdict = judge.judge(keys, history, visited, {k: float(tgt[k[0]][k[1], k[2]]) for k in keys}, code_end)
        err = {k: eff[k] - tgt[k[0]][k[1], k[2]] for k in keys}
        (wn, wp, wt), wcode, werr = verdict["worst"]
        failed = verdict["failed"]
        moving = [k for k in keys if len(verdict["judged"][k]) > 1]
        judged_all = np.array([c for k in keys for c in verdict["judged"][k]])
        err1 = {k: first["eff"][k] - tgt[k[0]][k[1], k[2]] for k in keys}
        (w1n, w1p, w1t), w1err = search.worst(err1)
        # beyond the DAC: the reference that the target needs with the slicer's offset at its code
        lo_dac, hi_dac = thr_nom[:, 0], thr_nom[:, -1]
        beyond = [k for k in keys if not lo_dac[k[2]] <= tgt[k[0]][k[1], k[2]] - off_final[k] <= hi_dac[k[2]]]
        beyond_lvl = [k for k in keys if any(not lo_dac[k[2]] <= lvl_means[k[0]][k[1], x] - off_final[k] <= hi_dac[k[2]]
                                             for x in (k[2], k[2] + 1))]
        (on, op_, ot), woff = search.worst(offset)
        offs = np.array([offset[k] for k in keys])
        allc = np.concatenate([np.array([codes_ad[n][p] for n, _ in seeds for p in phases]).ravel(), judged_all])
        step = float((thr_nom[:, -1] - thr_nom[:, 0]).mean() / CODE_MAX)
        need = max(abs(tgt[n][p, t] - off_final[(n, p, t)]) for n, p, t in keys)
        need_lvl = max(abs(lvl_means[n][p, x] - off_final[(n, p, t)]) for n, p, t in keys for x in (t, t + 1))
        gap = search.worst({k: eff[k] - eff_model[k] for k in keys})
        # the first adaptation's gap: over the slicers it moved, the model's threshold at the new code (the DAC there
        # plus the offset measured at the code before) against transistors at that code (mismatch/judge.py)
        n_gap1, gap1_key, gap1 = judge.adaptation_gap(
            keys, {k: history[k][0] for k in keys}, {k: history[k][1] for k in keys}, first["model"], first["eff"])
        raw_a = np.array([raw[k] for k in keys])
        trimmed_a = np.array([trimmed[k] for k in keys])
        corr = float(np.corrcoef([pred[k] for k in keys], raw_a)[0, 1])
        (rw_n, rw_p, rw_t), rw = search.worst(raw)
        (tw_n, tw_p, tw_t), tw = search.worst(trimmed)
        trim_all = np.array([trims[k] for k in keys])
        used = max(abs(float(adapt.thr_mm[(n, p)][t, c])) for k in keys for n, p, t in [k]
                   for c in verdict["judged"][k])
        ctle_off = np.array([dv[n].mean() for n, _ in seeds])
        (cw_n, cw_a), cw = search.worst({(n, a_): dv[n][a_] for n, _ in seeds for a_ in range(4)})

        record = {
            "corner": corner, "vdd": vdd, "adaptation": train_from, "delay_code_for_targets": delay_code,
            "phases": phases, "seeds": [s for s, _ in seeds], "zq_seeds": [s for s, _ in zq_seeds],
            "sigma_per_fin_v": draw.SIGMA_PER_FIN_V, "driver_codes": codes, "term_trim": trim,
            "far_pad_levels_v": pads, "ctle_levels_nominal_v": lv_nom.tolist(),
            "ctle_shift_v": {n: dv[n].tolist() for n, _ in seeds}, "ctle_cm_thr_v": cm_thr,
            "dac_cm_v": dac_cm, "targets_nominal_v": tgt_nom.tolist(),
            "targets_v": {n: tgt[n].tolist() for n, _ in seeds},
            "level_means_v": {n: lvl_means[n].tolist() for n, _ in seeds},
            "dac_thr_nominal_v": thr_nom.tolist(), "dac_mismatch_worst_v": adapt.dac_deviation(),
            "per_slicer": {f"{n}/p{p}/t{t}": {
                "offset_v": offset[(n, p, t)], "reference_v": r_op[(n, p, t)], "hysteresis_v": hyst[(n, p, t)],
                "coarse_offset_v": est[(n, p, t)], "code_first_measured": int(codes0[n][p, t]),
                "code_from_coarse": int(codes_coarse[n][p, t]),
                "located_up_flip_first_code_v": located[(n, p, t)],
                "located_up_flip_last_measured_v": located_last[(n, p, t)],
                "measured_codes": {str(c): list(v) for c, v in visited[(n, p, t)].items()},
                "predicted_offset_v": pred[(n, p, t)], "code": int(codes_ad[n][p, t]),
                "raw_offset_v": raw[(n, p, t)], "trim_code": trims[(n, p, t)], "trimmed_offset_v": trimmed[(n, p, t)],
                "dac_at_code_v": float(adapt.thr_mm[(n, p)][t, codes_ad[n][p, t]]),
                "model_threshold_v": float(eff_model[(n, p, t)]), "effective_threshold_v": eff[(n, p, t)],
                "error_v": err[(n, p, t)], "offset_at_code_v": off_final[(n, p, t)],
                "first": {"code": int(first["codes"][n][p, t]), "effective_threshold_v": first["eff"][(n, p, t)],
                          "model_threshold_v": first["model"][(n, p, t)], "error_v": err1[(n, p, t)]},
                "code_history": history[(n, p, t)], "codes_judged": verdict["judged"][(n, p, t)],
                "error_at_judged_codes_v": {str(c): verdict["errors"][((n, p, t), c)]
                                            for c in verdict["judged"][(n, p, t)]}}
                for n, p, t in keys},
            "rounds": rounds_log, "codes_still_moving": still_moving,
            "seeds_failed": failed, "code_end_by_seed": code_end,
            "threshold_error_v": verdict["threshold_error_v"],
            "threshold_error_passing_seeds_v": None if verdict["passing"] is None else abs(verdict["passing"][2]),
            "beyond_dac_range": [f"{n}/p{p}/t{t}" for n, p, t in beyond],
            "beyond_dac_range_levels": [f"{n}/p{p}/t{t}" for n, p, t in beyond_lvl],
            "trainings": adapt.trains,
            "zq": zqr, "decks": runner.log, "cpu_bench_decks_s": runner.cpu, "cpu_stage_s": st.cpu,
            "adaptation_code_end_failures": sorted(code_end),
        }
        with open(os.path.join(d, "mismatch.json"), "w") as fh:
            json.dump(record, fh, indent=1, default=float)

        say(f"adaptation: {train_from}; targets at delay code {delay_code} on each seed's link shifted by its "
            "CTLE (model.link.shift_levels)")
        say(f"phases under mismatch: {phases} (three slicers and their DAC each), seeds {seeds[0][0]}.."
            f"{seeds[-1][0]}, the CTLE of each seed; ZQ seeds {zq_seeds[0][0]}..{zq_seeds[-1][0]}")
        for n, why in failed.items():
            say(f"seed {n} FAILED: {'; '.join(why)} (its codes judged all the same; threshold_error_mv has no passing "
                "figure)")
        for k in moving:
            say(f"{k[0]}/p{k[1]}/t{k[2]} still moving: judged at codes {verdict['judged'][k]} (history "
                f"{history[k]}), errors {[round(verdict['errors'][(k, c)] * 1e3, 3) for c in verdict['judged'][k]]} mV")
        for line in judgement_lines(verdict, len(seeds)):
            print(line)
        print(f"rounds_run = {len(rounds_log)}")
        print(f"codes_still_moving = {int(still_moving)}")
        print(f"slicers_moved_last_round = {len(rounds_log[-1]['moved']) if rounds_log else 0}")
        print(f"slicers_judged_at_several_codes = {len(moving)}")
        print(f"codes_judged = {len(judged_all)}")
        print(f"threshold_error_first_adaptation_mv = {abs(w1err) * 1e3:.3f}")
        print(f"first_adaptation_worst_seed = {int(w1n[5:])}")
        print(f"first_adaptation_worst_phase = {w1p}")
        print(f"first_adaptation_worst_threshold = {w1t}")
        print(f"first_adaptation_worst_error_signed_mv = {w1err * 1e3:.3f}")
        print(f"first_adaptation_slicers_moved = {n_gap1}")
        if n_gap1:
            print(f"first_adaptation_model_vs_transistor_worst_mv = {abs(gap1) * 1e3:.3f}")
            print(f"first_adaptation_model_vs_transistor_signed_mv = {gap1 * 1e3:.3f}")
            print(f"first_adaptation_model_vs_transistor_bound_mv = {(abs(gap1) + judge.READ_V) * 1e3:.3f}")
            print(f"first_adaptation_model_vs_transistor_seed = {int(gap1_key[0][5:])}")
            print(f"first_adaptation_model_vs_transistor_phase = {gap1_key[1]}")
            print(f"first_adaptation_model_vs_transistor_threshold = {gap1_key[2]}")
        else:
            # no slicer moved: the model's thresholds are the measurements they were built on, no gap to read
            print("first_adaptation_model_vs_transistor_worst_mv = none")
        print(f"slicers_beyond_dac_range = {len(beyond)}")
        print(f"slicers_beyond_dac_range_levels = {len(beyond_lvl)}")
        print(f"trainings = {adapt.trains}")
        print(f"phases_mismatched = {len(phases)}")
        print(f"slicers_mismatched = {len(keys)}")
        print(f"worst_seed = {int(wn[5:])}")
        print(f"worst_phase = {wp}")
        print(f"worst_threshold = {wt}")
        print(f"worst_code = {wcode}")
        print(f"worst_error_signed_mv = {werr * 1e3:.3f}")
        print(f"worst_offset_mv = {woff * 1e3:.3f}")
        print(f"worst_offset_seed = {int(on[5:])}")
        print(f"worst_offset_phase = {op_}")
        print(f"worst_offset_threshold = {ot}")
        print(f"offset_sigma_mv = {offs.std(ddof=1) * 1e3:.3f}")
        print(f"offset_mean_mv = {offs.mean() * 1e3:.3f}")
        print(f"offset_prediction_correlation = {corr:.3f}")
        # the offset trim (mismatch/trim.py): raw at the trim's start code, trimmed at the code the logic found, both
        # at the cal code's reference; offset_* above are the trimmed slicers' offsets at their adapted codes
        print(f"raw_offset_sigma_mv = {raw_a.std(ddof=1) * 1e3:.3f}")
        print(f"raw_offset_worst_mv = {rw * 1e3:.3f}")
        print(f"raw_offset_worst_seed = {int(rw_n[5:])}")
        print(f"raw_offset_worst_phase = {rw_p}")
        print(f"raw_offset_worst_threshold = {rw_t}")
        print(f"trimmed_offset_sigma_mv = {trimmed_a.std(ddof=1) * 1e3:.3f}")
        print(f"trimmed_offset_mean_mv = {trimmed_a.mean() * 1e3:.3f}")
        print(f"trimmed_offset_worst_mv = {tw * 1e3:.3f}")
        print(f"trimmed_offset_worst_seed = {int(tw_n[5:])}")
        print(f"trim_step_nominal_mv = {trim_step * 1e3:.3f}")
        for c, v in trim_flips.items():
            print(f"trim_flip_nominal_code{c}_mv = {v * 1e3:.3f}")
        print(f"trim_code_min = {int(trim_all.min())}")
        print(f"trim_code_max = {int(trim_all.max())}")
        print(f"trim_code_end_failures = {len(trim_end)}")
        # the reference pair's used range: the largest |DAC output| at a code a slicer was judged at
        print(f"dac_used_reference_max_mv = {used * 1e3:.2f}")
        print(f"hysteresis_worst_mv = {search.worst(hyst)[1] * 1e3:.3f}")
        print(f"model_vs_transistor_worst_mv = {gap[1] * 1e3:.3f}")
        print(f"ctle_offset_sigma_mv = {ctle_off.std(ddof=1) * 1e3:.3f}")
        print(f"ctle_offset_mean_mv = {ctle_off.mean() * 1e3:.3f}")
        print(f"ctle_offset_worst_mv = {cw * 1e3:.3f}")
        print(f"ctle_offset_worst_seed = {int(cw_n[5:])}")
        print(f"ctle_offset_worst_level = {cw_a}")
        print(f"ctle_nominal_vs_link_levels_mv = {link_vs_ctle * 1e3:.3f}")
        print(f"dac_mismatch_worst_mv = {adapt.dac_deviation() * 1e3:.4f}")
        print(f"dac_nominal_link_vs_bench_mv = {dac_link_vs_bench * 1e3:.4f}")
        print(f"code_end_reached = {int(allc.min() == 0 or allc.max() == CODE_MAX or bool(code_end))}")
        print(f"adaptation_code_end_failures = {len(code_end)}")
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
                print(f"target_nominal_p{p}_t{t}_mv = {tgt_nom[p, t] * 1e3:.3f}")
        print(f"dac_cm_mv = {dac_cm * 1e3:.2f}")
        print(f"delay_code = {delay_code}")
        print_zq_and_cpu(zqr, len(zq_seeds), drv_nom["zout_ohm"], st, runner, t_wall)
    except (SimError, MeasureError, ValueError, mparams.ParamsError, OSError, RuntimeError) as e:
        # RuntimeError: what the measurement and training parts raise (blocks/link.py, blocks/zq.py, verif/)
        print(f"mismatch: FAILED: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
