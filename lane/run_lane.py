#!/usr/bin/env python3
"""Command bench `lane`: the whole transistor lane at one corner, PRBS7 PAM4 through pads and channel.

run(codes, header, netlist, d, vdd, corner) is what the block chain (blocks/run.py) calls with the codes that the
training logic found on the model: it writes the decks, runs ngspice (the start-up operating points, then the
transient), compares the recovered symbols with those sent at the latency of the timing plan, and returns the
figures (and the eye's data for a plot). It raises LaneError when a simulation or a measurement fails.

main() is the same as a standalone run with the codes given as a JSON file (--codes-json, in the form run()
takes); the header, netlist and run folder come from SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR or from
--header/--netlist/--dir. It prints "name = number" figures and exits non-zero when anything fails. No code of the
slice is kept in the project: lane/codes.toml holds only the bench's own forwarded-clock phase.
"""
import argparse
import json
import os
import resource
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lane import deck, analyse          # noqa: E402
from blocks import common               # noqa: E402
from measure.wrdata import read_wrdata, WaveformError   # noqa: E402

NWORDS = 37            # 296 symbols sent (592 bits); received symbols after a run-in are compared: 257 at tt
                       # (symbols 31 to 287), over two PRBS7 periods (254)
BENCH_FILE = os.path.join(ROOT, "lane", "codes.toml")


class LaneError(common.SimError):
    """A lane run that failed: a simulation, a start-up, or a measurement (a SimError, as the block chain
    expects of a simulation that failed)."""


def _ngspice(d, deck_file, log_file):
    try:
        return common.run_ngspice(d, deck_file, log_file)
    except common.SimError as exc:
        raise LaneError(str(exc)) from None


def _op(d, name, text):
    """Run one start-up operating-point deck; return (node voltages or None, CPU seconds, why it failed)."""
    op_file = os.path.join(d, f"{name}.txt")
    if os.path.exists(op_file):
        os.remove(op_file)
    deck_file = os.path.join(d, f"{name}.sp")
    with open(deck_file, "w") as fh:
        fh.write(text.replace("__OP_FILE__", op_file))
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        cpu = common.run_ngspice(d, deck_file, os.path.join(d, f"{name}_ngspice.log"))
    except common.SimError as exc:
        r1 = resource.getrusage(resource.RUSAGE_CHILDREN)       # a failed attempt's CPU counts too
        return None, (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime), str(exc)
    try:
        return deck.read_op(op_file), cpu, ""
    except (OSError, ValueError) as exc:
        return None, cpu, str(exc)


def run(codes, header, netlist, d, vdd, corner, words=NWORDS):
    """The transistor lane with the given codes (see deck.check_codes) at the corner of `header`.
    Returns a dict of figures ("name": number) and, under "eye", the CTLE-output eye's data for a plot."""
    header, netlist, d = os.path.abspath(header), os.path.abspath(netlist), os.path.abspath(d)
    os.makedirs(d, exist_ok=True)
    try:
        has_trim = deck.check_netlist_term(ROOT, netlist)
        c = deck.check_codes(codes, has_trim)
        bench = deck.read_bench(BENCH_FILE)
    except (OSError, ValueError) as exc:
        raise LaneError(str(exc)) from None
    try:
        common.write_spiceinit(d)
    except common.SimError as exc:
        raise LaneError(str(exc)) from None
    plan = deck.Plan(words)
    # 1. start-up: the receiver's and the clock path's operating points, merged; the TX slice starts from 0 V under
    # its reset. No operating point of the whole lane is sought: in the runs of docs/failures/lane-operating-point.md
    # ngspice found none at tt or ff (at ss it was still searching after 20 minutes), the failed search cost about
    # 14 CPU minutes at tt, and the transient then started from these same voltages.
    cpu = 0.0
    parts = {}
    for part in ("rx", "clk"):
        ic, t, why = _op(d, f"lane_op_{part}", deck.build_op(plan, c, bench, ROOT, header, netlist, "__OP_FILE__",
                                                             part=part))
        cpu += t
        if ic is None:
            raise LaneError(f"start-up: no operating point of the {part} part: {why}")
        parts[part] = ic
    ic = dict(parts["clk"])
    ic.update(parts["rx"])
    start = "the receiver's and the clock path's operating points (the TX slice from 0 V under its reset)"
    cpu_start = cpu
    # 2. the whole lane from there
    wave = os.path.join(d, "lane_wave.txt")
    text, vecs = deck.build(plan, c, bench, ROOT, header, netlist, wave, ic=ic, ic_from=start.split(" (")[0])
    deck_file = os.path.join(d, "lane.sp")
    with open(deck_file, "w") as fh:
        fh.write(text)
    with open(os.path.join(d, "lane_run.json"), "w") as fh:
        json.dump({"words": plan.nwords, "seed": plan.seed, "vdd": vdd, "corner": corner, "codes": c,
                   "bench": bench, "start": start}, fh, indent=1)
    if os.path.exists(wave):
        os.remove(wave)
    wall = time.time()
    cpu += _ngspice(d, deck_file, os.path.join(d, "lane_ngspice.log"))
    wall = time.time() - wall
    try:
        w = read_wrdata(wave, expect=[v.lower() for v in vecs if v.startswith("v(")], t_end=plan.t_stop * 0.999)
    except WaveformError as exc:
        raise LaneError(str(exc)) from None
    try:
        fig = analyse.evaluate(w, vdd, plan.levels, c["aperture_s"])
    except (ValueError, KeyError) as exc:
        raise LaneError(str(exc)) from None
    fig["start"] = start
    bits_sim = 2 * 8 * plan.nwords
    fig["symbols_sent"] = 8 * plan.nwords
    fig["bits_simulated"] = bits_sim
    fig["cpu_s_per_bit"] = cpu / bits_sim
    fig["cpu_start_s"] = cpu_start
    fig["wall_s"] = wall
    with open(os.path.join(d, "lane_figures.json"), "w") as fh:      # the figures and the eye's data, for plots
        json.dump(_plain(fig), fh, indent=1)
    return fig


def _plain(x):
    if isinstance(x, dict):
        return {k: _plain(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_plain(v) for v in x]
    if hasattr(x, "tolist"):
        return x.tolist()
    return x


def print_figures(fig, out=sys.stdout):
    for k, v in fig.items():
        if isinstance(v, (dict, list, str)) or v is None:
            continue
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}", file=out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    ap.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "0.7")))
    ap.add_argument("--codes-json", help="the codes, in the form run() takes (the training's output)")
    ap.add_argument("--words", type=int, default=NWORDS)
    a = ap.parse_args(argv)
    for k in ("header", "netlist", "dir"):
        if not getattr(a, k):
            common.fail("lane", f"no {k}: set SIGNOFF_{k.upper()} or --{k}")
    if not a.codes_json:
        common.fail("lane", "no codes: give --codes-json (the lane runs with the codes that training found; "
                            "blocks/run.py calls run() with them)")
    try:
        with open(a.codes_json) as fh:
            codes = json.load(fh)
    except (OSError, ValueError) as exc:
        common.fail("lane", f"codes {a.codes_json}: {exc}")
    corner = os.environ.get("SIGNOFF_CORNER", "the given header")
    try:
        fig = run(codes, a.header, a.netlist, a.dir, a.vdd, corner, a.words)
    except LaneError as exc:
        common.fail("lane", str(exc))
    print(f"lane at {corner}: codes from {a.codes_json}, PRBS7 seed 0x7F, {8 * a.words} symbols sent; "
          f"started from {fig['start']}")
    for line in analyse.notes(fig):
        print(line)
    print_figures(fig)
    return 0


if __name__ == "__main__":
    sys.exit(main())
