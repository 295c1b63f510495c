#!/usr/bin/env python3
"""Command benches `lane` and `blocks`: the slice measures its blocks at one corner, builds the model from them,
runs its own training logic on the model, and judges the codes that the logic found on transistors.

    python3 blocks/run.py lane        the sign-off's run of a corner: block simulations, the model, the training
                                      logic on the model; the driver at the ZQ codes (Zout at the four levels,
                                      far-end RLM, the same codes frozen over supply and temperature) and the
                                      model's sub-eye width at 1e-12; then the whole transistor lane with every
                                      code that the logic found, and the model against the transistors at the
                                      lane's own instants, codes and symbols, sub-eye by sub-eye. The model's
                                      figures (step 6) are worked out beside the lane's transient.
    python3 blocks/run.py blocks      the same, stopping after the model's figures (design work; no row names it)

The block stage is paid once a corner: the lane's run prints every figure that the rows take from the driver and
the model, so signoff runs no other bench of the slice's blocks for them.

signoff runs it from the project's root with SIGNOFF_HEADER (models, temperature, parameters of the corner),
SIGNOFF_NETLIST (every block), SIGNOFF_DIR (its run folder) and SIGNOFF_VDD set; --header/--netlist/--dir stand in.
Every figure comes from a simulation of this run at this corner; nothing is read from another run. It prints
"name = number" lines and exits non-zero when a simulation or a measurement fails, or the training can not run.
A link whose four held levels at the CTLE output do not rise at the ZQ codes (blocks/tx_edges.py, LinkNotPam4) is
the slice's verdict, not a failed simulation: the bench has printed the driver's figures by then (step 5 runs
right after step 2), prints link_levels_rise = 0 and no model or lane figure, so that those rows have no figure and
fail, and exits 0.
A training that runs and ends in a failing status is the logic's verdict, not a failed simulation. A ZQ
calibration that fails (step 2) ends the training in the logic too: its sequencer stops at the failed step, so no
threshold and no delay code is ever trained. The bench then prints the driver's figures at the codes that the
loop left (step 5, which has run), training_zq_pass = 0, training_pass = 0 and the fail step and code, measures no
link, prints no model or lane figure (so that every row of the model and of the lane has no figure and fails), and
exits 0: the lane stops there, before its transient. A later step that fails: the bench goes on with the codes
that the logic left, prints training_pass and the step that failed, and the rows judge what those codes give.

The order (docs/training.md):
  1. blocks/zq.py measure_zq: the replica driver's branch I-V, the ZQ comparator's references and offset, the
     termination's I-V at each trim code (transistors);
  2. verif/train.py train(steps = zq): the logic's three-point ZQ loop and termination trim on the ZQ model;
  3. blocks/link.py measure_all_link at those driver codes and that trim: the edge responses of the twelve
     transitions and the serialiser slots' shifts through pads, channel, rx_term and rx_ctle (blocks/tx_edges.py),
     the DAC's transfer, the slicer's offset, its offset trim's step and its sampling instant, the clock path's
     delay a code, its jitter from .noise and the divider's phase errors (transistors);
  4. train(all steps) on the whole model: ZQ again (it must find the same codes), the slicers' offset trim (rx_ctle's
     cal), threshold adaptation, the delay sweep; the codes of DQ 0 are the slice's; from here on the model's
     slicers hold the trim codes it found (model.link.fold_trim), as the lane's slicers do;
  5. (run right after 2 and printed at once, so that Zout is judged even where the link at those codes can not be
     measured) blocks/zq.py measure_driver at those codes (transistors): Zout, levels, far-end RLM; and again with
     the codes frozen at vdd -5 % / +5 % and at 0 and 100 C;
  6. model/report.py: the model's sub-eye heights and widths at the trained codes: each of the twelve slicers'
     width at 1e-12 at its trained threshold around its trained instant (an estimate), the worst of them the
     row's figure;
  7. (lane only) lane/run_lane.py run() with those codes, and the model on the same symbols at the lane's own
     sampling instants (model/report.py compare_lane); step 6 runs in a thread beside it.
"""
import argparse
import concurrent.futures
import json
import os
import re
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from blocks import common          # noqa: E402
from model import params as mparams   # noqa: E402
from model.link import fold_trim      # noqa: E402

BRANCHES = ["mu0", "mu1", "mu2", "md0", "md1"]


def say(msg):
    print(f"# {msg}", flush=True)


def header_at(header, d, name, vdd=None, temp=None):
    """A copy of the corner's header with the supply or the temperature changed (codes frozen, conditions moved)."""
    text = open(header).read()
    if vdd is not None:
        text, n = re.subn(r"^\.param vdd=\S+", f".param vdd={vdd:.6g}", text, flags=re.M)
        if n != 1:
            raise common.SimError(f"{header}: no single '.param vdd=' line to change")
    if temp is not None:
        text, n = re.subn(r"^\.temp \S+", f".temp {temp:g}", text, flags=re.M)
        if n != 1:
            raise common.SimError(f"{header}: no single '.temp' line to change")
    path = os.path.join(d, f"header_{name}.sp")
    with open(path, "w") as fh:
        fh.write(text)
    return path


class ZqCalibrationFailed(Exception):
    """The logic's ZQ calibration on the model ended in a failing status (module docstring): args[0] is its result."""


PRINTED = set()   # the names printed by this run so far (main() empties it)


def print_figures(fig):
    """Prints "name = number" lines; a name that this run has printed before is an error (a row would read
    whichever came last)."""
    twice = sorted(set(fig) & PRINTED)
    if twice:
        raise ValueError(f"figures printed twice in one run: {', '.join(twice)}")
    PRINTED.update(fig)
    for k, v in fig.items():
        if isinstance(v, bool):
            v = int(v)
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}", flush=True)


def judge_driver(header, netlist, sub, vdd, codes, trim):
    """Step 5: the driver at the ZQ codes on transistors, and again with the codes frozen over
    supply and temperature. Returns its figures."""
    from blocks import zq as bzq
    t0 = time.time()
    say("5. the driver at the ZQ codes (transistors), before the link: the ZQ loop's codes are final here (step 4 "
        "must find the same), and Zout is judged even where the link at those codes can not be measured")
    drv = bzq.measure_driver(header, netlist, sub("driver"), vdd, codes, trim)
    frozen = {}
    text = open(header).read()
    temp = float(re.search(r"^\.temp (\S+)", text, flags=re.M).group(1))
    for name, v, tc in (("vdd_m5pct", 0.95 * vdd, None), ("vdd_p5pct", 1.05 * vdd, None),
                        ("temp_0c", None, 0.0), ("temp_100c", None, 100.0)):
        h = header_at(header, sub("frozen"), name, vdd=v, temp=tc)
        frozen[name] = bzq.measure_driver(h, netlist, sub(f"frozen_{name}"), v if v else vdd, codes, trim)
    fig = {"zout_min_ohm": drv["zout_min_ohm"], "zout_max_ohm": drv["zout_max_ohm"]}
    for k, z in enumerate(drv["zout_ohm"]):
        fig[f"zout_level{k}_ohm"] = z
    fig["rlm"] = drv["rlm"]
    for k, v in enumerate(drv["levels_far_v"]):
        fig[f"far_level{k}_mv"] = 1e3 * v
    for name, fr in frozen.items():
        fig[f"zout_min_{name}_ohm"] = fr["zout_min_ohm"]
        fig[f"zout_max_{name}_ohm"] = fr["zout_max_ohm"]
        fig[f"rlm_{name}"] = fr["rlm"]
    fig["driver_wall_s"] = time.time() - t0
    return fig


def trim_coverage(p):
    """The ZQ resistors at the edges of the window that the calibration must cover (45 and 55 ohm), each through the
    logic's loop on this corner's ZQ model (model/zq.py logic_loop): the trim it lands on, the codes left below
    (the 55 ohm trim less 0: a search that turned at its first code would have none) and above (31 less the 45 ohm
    trim), whether any search saturated, and rx_term's resistance at trims 0 and 31 at VDDQ/3."""
    from model import zq as mzq
    fig = {}
    for r in (45.0, 55.0):
        lp = mzq.logic_loop(mzq.ZqPath(p, r_zq=r))
        fig[f"zq_trim_r{r:.0f}ohm"] = lp["term_trim"]
        fig[f"zq_saturated_r{r:.0f}ohm"] = int(lp["sat_search"] is not None)
    z = mzq.ZqPath(p)
    fig["term_trim_spare_below"] = fig["zq_trim_r55ohm"]
    fig["term_trim_spare_above"] = z.term_codes - 1 - fig["zq_trim_r45ohm"]
    fig["term_r_trim0_ohm"] = z.term_resistance(0, z.vdd / 3)
    fig[f"term_r_trim{z.term_codes - 1}_ohm"] = z.term_resistance(z.term_codes - 1, z.vdd / 3)
    return fig


def noise_figures(p):
    """The noise at a decision (part noise, blocks/link.py noise_part), in mV rms: the specification's input noise
    (which the rows' figures take), rx_refdac's and the slicer's own, and their root-sum-square (which the model's
    width with the slice's own noise takes); and the slicer's noise window (blocks/slicer.py
    measure_slicer_noise), in ps."""
    nz = p["noise"]
    fig = {f"noise_{name}_mv": 1e3 * float(nz[key]) for name, key in
           (("input", "vn_input_rms_v"), ("refdac", "vn_refdac_rms_v"), ("slicer", "vn_slicer_rms_v"),
            ("slice_total", "vn_slice_rms_v"))}
    fig["noise_slicer_window_ps"] = 1e12 * float(p["slicer"]["check"]["noise"]["t_eff_s"])
    return fig


def judge_model(p, dac, delay):
    """Step 6: the model at the trained codes. Returns its figures."""
    from model import report as mreport
    t0 = time.time()
    say("6. the model at the trained codes (estimates)")
    mfig = mreport.figures(p, dac, delay)
    fig = {"subeye_width_ui": mfig["subeye_width_ui"]}
    for k, v in mfig.items():
        if k != "subeye_width_ui" and isinstance(v, (int, float)):
            fig[f"model_{k}"] = v
    fig["model_figures_wall_s"] = time.time() - t0
    return fig


def train_and_measure(header, netlist, d, vdd, corner, model_figures=True):
    """Steps 1 to 6 (model_figures=False: 1 to 5, step 6 left to the caller, which the lane runs beside its
    transient): returns (params, training result, codes, figures)."""
    from blocks import zq as bzq, link as blink
    from verif import train as vtrain

    t0 = time.time()
    sub = lambda name: os.makedirs(os.path.join(d, name), exist_ok=True) or os.path.join(d, name)  # noqa: E731
    p = {"corner": corner, "vdd": vdd,
         "source": f"blocks/run.py at {corner}: blocks/zq.py, blocks/link.py decks of this run"}
    say("1. ZQ path: replica driver branch I-V, comparator, termination (transistors)")
    p["zq"] = bzq.measure_zq(header, netlist, sub("zq"), vdd)
    mparams.validate(p, parts=["zq"])
    say("2. the logic's ZQ loop on the ZQ model")
    r1 = vtrain.train(p, sub("train_zq"), steps=("zq",), seed=1)
    codes = {b: int(r1["zq"][b]) for b in BRANCHES}
    trim = r1["zq"].get("term_trim")
    say(f"   driver codes {codes}, termination trim {trim}")
    print_figures(judge_driver(header, netlist, sub, vdd, codes, trim))
    print_figures(trim_coverage(p))
    if r1.get("status") != "pass":
        # the logic's verdict, not a failed simulation: its sequencer stops at the failed step, so nothing after
        # ZQ is trained (module docstring)
        raise ZqCalibrationFailed(r1)
    say("3. link: edge responses, DAC, slicer, clock path (transistors)")
    p.update(blink.measure_all_link(header, netlist, sub("link"), vdd, codes, term_trim=trim))
    mparams.validate(p)
    mparams.save(p, os.path.join(d, "params.json"))
    say("4. the logic's whole training on the model")
    r2 = vtrain.train(p, sub("train"), steps=("zq", "trim", "threshold", "delay"), seed=1)
    with open(os.path.join(d, "training.json"), "w") as fh:
        json.dump(r2, fh, indent=1)
    if r2.get("status") != "pass":
        say(f"   training on the model ended '{r2.get('status')}' (step {r2.get('fail_step')}, "
            f"{r2.get('fail_reason')}): going on with the codes that the logic left")
    if {b: int(r2["zq"][b]) for b in BRANCHES} != codes or r2["zq"].get("term_trim") != trim:
        raise common.SimError(f"the whole training found ZQ codes {r2['zq']}, the ZQ step alone {r1['zq']}: "
                              f"the same loop on the same ZQ model must find the same codes")
    dac = [[int(c) for c in row] for row in r2["dac"]]
    trims = [[int(c) for c in row] for row in r2["trim"]]
    delay = int(r2["delay"])
    p = fold_trim(p, trims)
    fig = judge_model(p, dac, delay) if model_figures else {}
    ck = p["link"]["check"]
    fig["edge_tail_misfit_worst_mv"] = ck["tail_misfit_worst_mv"]
    fig["edge_settle_residual_worst_mv"] = ck["settle_residual_worst_mv"]
    fig["edge_level0_tran_minus_op_mv"] = ck["level0_tran_minus_op_mv"]
    fig["edge_slot0_section_lag_rise_ps"] = ck["slot0_section_lag_rise_ps"]
    fig["edge_slot0_section_lag_fall_ps"] = ck["slot0_section_lag_fall_ps"]
    for k in range(4):
        for col, name in enumerate(("rise", "fall")):
            fig[f"edge_slot{k}_shift_{name}_ps"] = 1e12 * float(p["link"]["slot_shift_s"][k][col])
    fig["edge_slot_shift_spread_ps"] = ck["slot_shift_spread_ps"]
    for d in ("rise", "fall"):
        fig[f"edge_prbs_lag_{d}_ps"] = ck[f"prbs_lag_{d}_ps"]
        fig[f"edge_prbs_lag_{d}_sd_ps"] = ck[f"prbs_lag_{d}_sd_ps"]
        fig[f"edge_prbs_transitions_{d}"] = ck[f"prbs_transitions_{d}"]
    fig.update(noise_figures(p))
    for a, v in enumerate(ck["sampled_level_shift_mv"]):
        fig[f"sampled_level{a}_shift_mv"] = v                  # held level at the aperture less its operating point
    for a, v in enumerate(ck["sampled_level_ripple_pp_mv"]):
        fig[f"sampled_level{a}_ripple_pp_mv"] = v
    # 1 where KLU's operating point failed and the held levels' deck ran on Sparse 1.3 (blocks/sampled_levels.py)
    fig["sampled_levels_on_sparse"] = {"klu": 0, "sparse": 1}[ck["sampled_level_solver"]]
    for b in BRANCHES:
        fig[f"code_{b}"] = codes[b]
    if trim is not None:
        fig["code_term_trim"] = trim
    for ph in range(4):
        for t, name in enumerate(("low", "mid", "high")):
            fig[f"code_dac_p{ph}_{name}"] = dac[ph][t]
            fig[f"code_trim_p{ph}_{name}"] = trims[ph][t]
    fig["code_delay"] = delay
    fig["training_zq_pass"] = int(r1.get("status") == "pass")
    fig["training_pass"] = int(r2.get("status") == "pass")
    # the step that failed (0 none, 1 ZQ, 2 threshold adaptation, 3 delay sweep, 4 mission) and why
    # (docs/registers.md's fail codes)
    steps = {None: 0, "zq": 1, "threshold": 2, "delay": 3, "mission": 4, "trim": 7}
    fig["training_fail_step"] = steps[r2.get("fail_step")]
    fig["training_fail_code"] = int(r2.get("fail_code") or 0)
    fig["blocks_wall_s"] = time.time() - t0
    return p, r2, {"codes": codes, "term_trim": trim, "dac": dac, "trim": trims, "delay": delay}, fig


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("bench", choices=["blocks", "lane"])
    ap.add_argument("--header")
    ap.add_argument("--netlist")
    ap.add_argument("--dir")
    a = ap.parse_args()
    PRINTED.clear()
    # IPAM_NICE_BLOCKS / IPAM_NICE_LANE: a niceness for this bench and its ngspice runs (.ci/run lowers the lanes'
    # priority, so that the flow, CI's longest path, gets the cores first); unset: unchanged
    nice = os.environ.get(f"IPAM_NICE_{a.bench.upper()}", "").strip()
    if nice:
        if not re.fullmatch(r"\d+", nice):
            common.fail(a.bench, f"IPAM_NICE_{a.bench.upper()} = {nice!r}: want a whole number of 0 or more")
        os.nice(int(nice))
    try:
        header, netlist, d, corner, vdd = common.signoff_env(a.header, a.netlist, a.dir)
        common.write_spiceinit(d)
        p, tr, codes, fig = train_and_measure(header, netlist, d, vdd, corner, model_figures=a.bench == "blocks")
    except common.LinkNotPam4 as exc:
        # the slice's verdict, not a failed simulation: the driver's figures at the ZQ codes are printed (step 5
        # ran before the link), the model's and the lane's are not, so that their rows have no figure and fail
        say(f"the link at the ZQ codes can carry no PAM4 ({exc}): no model is built and no lane is run, so the "
            f"model's figures (subeye_width_ui and the model_* lines) and the lane's are not printed and their rows "
            f"have no figure")
        print("link_levels_rise = 0", flush=True)
        return 0
    except ZqCalibrationFailed as exc:
        r1 = exc.args[0]
        why = f"step {r1.get('fail_step')}, fail code {r1.get('fail_code')}, {r1.get('fail_reason')}"
        say(f"the ZQ calibration on the model failed ({why}); the logic's sequencer stops there, so no threshold or "
            f"delay code is trained: no link is measured, no lane is run, and the model's figures (subeye_width_ui "
            f"and the model_* lines) and the lane's are not printed, so their rows have no figure")
        print_figures({"training_zq_pass": 0, "training_pass": 0, "training_fail_step": 1,
                       "training_fail_code": int(r1.get("fail_code") or 0)})
        return 0
    except (common.SimError, common.MeasureError, mparams.ParamsError, ValueError, KeyError, OSError) as exc:
        common.fail(a.bench, str(exc))
    print(f"{a.bench} at {corner}: every code below was found by the logic (rtl/) trained on the model built "
          f"from this run's block simulations", flush=True)
    if a.bench == "blocks":
        print_figures(fig)
        return 0
    from lane import run_lane
    from model import report as mreport
    lane_codes = {"driver": codes["codes"], "term_trim": codes["term_trim"], "dac": codes["dac"],
                  "trim": codes["trim"], "delay": codes["delay"], "aperture_s": p["slicer"]["aperture_s"]}
    # step 6 (the model's figures, Python) in a thread beside step 7 (the lane's transient, ngspice processes):
    # the model's figures then cost the run no wall
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        model_job = pool.submit(judge_model, p, codes["dac"], codes["delay"])
        try:
            lf = run_lane.run(lane_codes, header, netlist, os.path.join(d, "lane"), vdd, corner)
            cmp = mreport.compare_lane(p, codes["dac"], codes["delay"], lf)
            mfig = model_job.result()
        except (common.SimError, common.MeasureError, ValueError, KeyError, OSError) as exc:
            common.fail("lane", str(exc))
    try:
        print_figures(merge_figures(fig, mfig, {k: v for k, v in lf.items() if isinstance(v, (int, float))}, cmp))
    except ValueError as exc:
        common.fail("lane", str(exc))
    return 0


def merge_figures(*parts):
    """The figures of several steps as one dict, in order; a name that two steps print is an error (the rows would
    read whichever came last)."""
    out = {}
    for part in parts:
        for k, v in part.items():
            if k in out:
                raise ValueError(f"figure {k} printed by two steps ({out[k]!r} and {v!r})")
            out[k] = v
    return out


if __name__ == "__main__":
    sys.exit(main())
