"""Every part of the model's parameters at one corner (measure_all_link), from transistors: link (the TX path's
edge responses, blocks/tx_edges.py), dac (blocks/dac.py), slicer (blocks/slicer.py), clock (blocks/clock.py) and
noise (the specification's assumptions, and the slice's own noise beside them). measure_all_link runs the four benches side by side, each in a process
and a sub-folder of its own, IPAM_JOBS of them at once (default: min(4, the cores this process may use, common.cores)); the clock
bench runs its 64 lines runs in two chains side by side (blocks/clock.py line_delays), one with IPAM_JOBS=1.

How the benches write, run and read their decks, and how every block is driven and loaded as in the lane:
blocks/decks.py, which holds what their decks share. The pool's arithmetic has pytest cases in
tests/test_blocks_link.py.
"""
import concurrent.futures
import functools
import math
import multiprocessing
import os
import sys
import time
from concurrent.futures.process import BrokenProcessPool

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from blocks import common                       # noqa: E402
from blocks import tx_edges                     # noqa: E402
from blocks import clock as bclock              # noqa: E402
from blocks import dac as bdac                  # noqa: E402
from blocks import slicer as bslicer            # noqa: E402
from blocks import sampled_levels as bsampled   # noqa: E402
from blocks.decks import (UI, T35, T0, RAMP, R_SRC_CLK, PHASES, BRANCHES, MeasureError,   # noqa: E402
                          read_figures, _hdr, _run, _rx_lines, _driver_lines, _tran_lines)
from lane import deck as ldeck                  # noqa: E402
from measure import pam4                        # noqa: E402
from measure.waveform import crossings          # noqa: E402
from measure.wrdata import read_wrdata          # noqa: E402

def noise_part(dac, slicer):
    """Part 'noise': the specification's assumptions (0.6 ps rms random jitter a path, two paths, 1 mV rms input
    noise: vn_rms_v, which the rows' figures and the training take, as the specification's width row states it)
    and beside them the slice's own noise at a slicer's decision: rx_refdac's output noise on the threshold (part
    dac's vn_rms_v, blocks/dac.py) and the slicer's input-referred noise (part slicer's vn_rms_v, blocks/slicer.py),
    with vn_slice_rms_v the root-sum-square of the three (independent sources, each referred to the slicer's input
    difference), which the model's width with the slice's own noise takes (model/report.py figures; model/params.py
    checks that they add up). A part without its noise is an error, not a zero."""
    terms = {"vn_input_rms_v": 1e-3}
    for key, part, name in (("vn_refdac_rms_v", dac, "dac"), ("vn_slicer_rms_v", slicer, "slicer")):
        v = part.get("vn_rms_v") if isinstance(part, dict) else None
        if v is None or not math.isfinite(float(v)) or float(v) <= 0:
            raise MeasureError(f"part {name} has no noise figure (vn_rms_v = {v!r}): the noise part can not be built")
        terms[key] = float(v)
    total = math.sqrt(sum(v ** 2 for v in terms.values()))
    return {"rj_rms_s": 0.6e-12, "rj_paths": 2, "vn_rms_v": terms["vn_input_rms_v"], "vn_slice_rms_v": total,
            **terms}


PARTS = ("link", "dac", "slicer", "clock", "sampled")  # the result's order, and which error is raised first
# the order in which they start: the longest first (at tt about 4+, 2.5, 0.5 and 0.3 minutes), so that with fewer
# workers than parts the short ones fill in behind the long ones
START_ORDER = ("clock", "link", "sampled", "slicer", "dac")


def jobs_from_env(environ=None):
    """How many parts run at once: IPAM_JOBS, or min(4, the cores this process may use: common.cores, its CPU
    affinity) when it is unset or empty; any other value than a whole number of 1 or more is an error."""
    return common.env_jobs("IPAM_JOBS", min(4, common.cores()), environ)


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


def sampled_shift(link_part, sampled, aperture_s):
    """The link part with its held levels moved to those that the clocked slicers see at their aperture (blocks/
    sampled_levels.py: the table at aperture_s less each level's operating point), its edges following them
    (model/link.py shift_levels); the operating points' levels and the shifts are kept in its check."""
    from model.link import shift_levels
    lv = np.asarray(link_part["levels_v"], dtype=float)
    if not np.allclose(lv, sampled["levels_op_v"], rtol=0, atol=1e-9):
        raise MeasureError("the sampled levels' run was not made at the edge run's held levels")
    tau = np.asarray(sampled["tau_s"], dtype=float)
    dv = [bsampled.shift_at(np.asarray(sampled["table_v"][a]), tau, aperture_s, lv[a]) for a in range(4)]
    out = shift_levels({"vdd": 0.0, "link": link_part}, dv)["link"]
    out["check"] = dict(link_part["check"])
    out["check"].update({"levels_op_v": lv.tolist(), "sampled_level_shift_mv": [1e3 * v for v in dv],
                         "sampled_level_ripple_pp_mv": sampled["check"]["ripple_pp_mv"],
                         "sampled_level_dac_codes": sampled["dac_codes"],
                         "sampled_level_solver": sampled["check"]["solver"]})
    return out


def measure_all_link(header, netlist, d, vdd, driver_codes, term_trim=None, jobs=None, sampled=True):
    """Parts link, dac, slicer, clock and noise of one corner (transistors), each in a sub-folder of d; with
    sampled (the default) the held levels as the clocked slicers see them (blocks/sampled_levels.py) move part
    link's levels and edges (sampled_shift).

    The held levels come first (tx_edges.held_levels, which raises LinkNotPam4 when they do not rise); then the
    four benches run side by side (run_parts), jobs at once (default: IPAM_JOBS, jobs_from_env); a failure of
    any fails the call with that part's error. Each part's check carries its CPU seconds (cpu_s: its ngspice runs)
    and its wall seconds (wall_s); both are printed, a line a part, and the four parts' wall seconds together."""
    jobs = jobs_from_env() if jobs is None else int(jobs)
    # the held levels first (operating points, a few CPU seconds): a link that can carry no PAM4 at these codes
    # (LinkNotPam4) needs none of the four benches, which take minutes; part link takes them from here
    levels, cpu_levels = tx_edges.held_levels(header, netlist, os.path.join(d, "levels"), driver_codes, term_trim)
    print(f"# held levels at the CTLE output rise: {cpu_levels:.1f} CPU s", flush=True)
    calls = {"link": (tx_edges.measure_edges, (header, netlist, os.path.join(d, "link"), vdd, driver_codes,
                                               term_trim, None, levels)),
             "dac": (bdac.measure_dac, (header, netlist, os.path.join(d, "dac"), vdd)),
             "slicer": (bslicer.measure_slicer, (header, netlist, os.path.join(d, "slicer"), vdd)),
             # the clock part runs its lines in bclock.LINE_CHAINS chains side by side: one with jobs = 1, so
             # that the stage then runs one ngspice at a time
             "clock": (functools.partial(bclock.measure_clock, chains=min(bclock.LINE_CHAINS, jobs)),
                       (header, netlist, os.path.join(d, "clock"), vdd))}
    if sampled:
        calls["sampled"] = (bsampled.measure_sampled_levels, (header, netlist, os.path.join(d, "sampled"), vdd,
                                                              driver_codes, term_trim, levels))
    t0 = time.monotonic()
    res = run_parts(calls, jobs, START_ORDER)
    wall = time.monotonic() - t0
    out = {}
    for n in [n for n in PARTS if n in calls]:
        r, w = res[n]
        r["check"]["wall_s"] = w
        out[n] = r
        print(f"# part {n}: {r['check']['cpu_s']:.1f} CPU s, {w:.1f} s wall", flush=True)
    names = [n for n in PARTS if n in calls]
    cpu = sum(out[n]["check"]["cpu_s"] for n in names)
    print(f"# parts {', '.join(names)}: {cpu:.1f} CPU s, {wall:.1f} s wall, {jobs} at once", flush=True)
    if sampled:
        out["link"] = sampled_shift(out["link"], out.pop("sampled"), out["slicer"]["aperture_s"])
        print("# held levels at the slicers' aperture less their operating points: "
              + ", ".join(f"{v:+.2f}" for v in out["link"]["check"]["sampled_level_shift_mv"]) + " mV", flush=True)
    out["noise"] = noise_part(out["dac"], out["slicer"])
    return out
