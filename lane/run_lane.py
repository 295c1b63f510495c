#!/usr/bin/env python3
"""Command bench `lane`: the whole transistor lane at one corner, PRBS7 PAM4 through pads and channel.

run(codes, header, netlist, d, vdd, corner) is what the block chain (blocks/run.py) calls with the codes that the
training logic found on the model: it writes the decks, runs ngspice (the start-up operating points, the start-up
stage that takes the slicers' kickback into the DAC outputs' start (lane/deck.py KICK_T_STOP), then the
transient), compares the recovered symbols with those sent at the latency of the timing plan, and returns the
figures (and the eye's data for a plot). It raises LaneError when a simulation or a measurement fails. The PRBS7
stream is sent as segments (segments_for: two PRBS7 periods at the corner whose lane row binds a margin, one
elsewhere, either of them one segment), each a whole lane run with its own start-up in a folder of its own, run
side by side; lane/analyse.py evaluate_segments compares every stream symbol once and pools the eye.

main() is the same as a standalone run with the codes given as a JSON file (--codes-json, in the form run()
takes); the header, netlist and run folder come from SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR or from
--header/--netlist/--dir. It prints "name = number" figures and exits non-zero when anything fails. No code of the
slice is kept in the project: lane/codes.toml holds only the bench's own forwarded-clock phase.
"""
import argparse
import concurrent.futures
import json
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lane import deck, analyse          # noqa: E402
from blocks import common               # noqa: E402
from measure.wrdata import read_wrdata, WaveformError   # noqa: E402

# The stream that the lane sends, as segments (first word, words), each a run of its own with its own start-up,
# run side by side (analyse.evaluate_segments compares each stream symbol once, after each segment's own history of
# analyse.HISTORY_UI = 128 symbols, and pools the eye). A segment's first symbols carry its own start (the receiver's slow tail: symbols
# within about 100 of a run's start differ from a long run's by up to 1.7 mV, docs/failures/lane-segments-
# history.md), so a later segment would have to start early enough that its first compared symbol has at least
# HISTORY_MIN symbols of the stream before it in its own run (then its samples are within 0.13 mV rms of one run's
# over the same symbols at tt_0p70V_25C, and the pooled worst sub-eye within 0.21 mV).
# PERIODS_TWO: two PRBS7 periods and more (stream symbols 128 to 391, 264 compared), so that each of the four phases'
# slicers meets each pattern of the period about twice (about 66 symbols a slicer), in one run of 50 words. Two
# segments side by side (words 0..25 and 11..36) took 52 words against 37 for 26 words of wall: about 40 % more CPU
# for the same symbols (docs/failures/ci-cpu-budget.md), where CI is bound by its CPU on a machine of two cores,
# not by the lane's wall.
# PERIODS_ONE: one PRBS7 period and one symbol in one run of 33 words (stream symbols 128 to 255, 128 compared, the
# rows ask 127).
PERIODS_TWO = ((0, 50),)
PERIODS_ONE = ((0, 33),)
# What a run of n words compares: local symbols HISTORY_UI (128) to 8 n - 9 (the last symbols' cursors near the
# run's end). HISTORY_MIN: the stream symbols that a later segment's first compared symbol must have before it in its
# own run (the same 128).
FIRST_COMPARED, LAST_BEFORE_END, HISTORY_MIN = analyse.HISTORY_UI, 9, analyse.HISTORY_UI


def segment_plan(segments):
    """[(first stream symbol compared, last, history)] of each segment of `segments` in order, each comparing
    after the one before (FIRST_COMPARED, LAST_BEFORE_END): history is how many of its own run's symbols lie
    before its first compared one."""
    out, after = [], -1
    for f, n in segments:
        lo, hi = max(8 * f + FIRST_COMPARED, after + 1), 8 * (f + n) - LAST_BEFORE_END
        out.append((lo, hi, lo - 8 * f))
        after = hi
    return out


# The corner whose lane row binds a margin (subeye_height, at the slow corner: the worst over every slicer) runs
# two periods; at the other corners the lane's rows are the errors over at least 127 symbols, the model's agreement
# on the same symbols and stretch rows, and the lane runs one period (each slicer about 34 symbols: a worst sub-eye
# over fewer symbols reads kinder, which no binding row takes there).
TWO_PERIOD_CORNERS = ("ss_0p665V_100C",)


def segments_for(corner):
    """The stream's segments at a corner (PERIODS_TWO at TWO_PERIOD_CORNERS, else PERIODS_ONE)."""
    return PERIODS_TWO if corner in TWO_PERIOD_CORNERS else PERIODS_ONE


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
    try:
        cpu = common.run_ngspice(d, deck_file, os.path.join(d, f"{name}_ngspice.log"))
    except common.SimError as exc:
        return None, getattr(exc, "cpu", 0.0), str(exc)          # a failed attempt's CPU counts too
    try:
        return deck.read_op(op_file), cpu, ""
    except (OSError, ValueError) as exc:
        return None, cpu, str(exc)


def _run_segment(c, bench, header, netlist, d, plan):
    """One segment: its start-up (operating points, the references' start-up stage) and its transient in folder d.
    Returns (waveforms, CPU s of the start-up, CPU s in all, wall s of the transient, how it started, the start-up
    stage's {tau, r_out, c_out, cpu, worst (node, kick)})."""
    os.makedirs(d, exist_ok=True)
    try:
        common.write_spiceinit(d)
    except common.SimError as exc:
        raise LaneError(str(exc)) from None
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
    # 2. the references' start (deck.py KICK_T_STOP): the lane's own deck over the clocks' first cycles from there;
    # each DAC output starts lower by what the slicers' kickback then puts on it, carried back to t = 0 with the
    # DAC's output time constant, so that the references sit at their settled value once the slicers run
    try:
        r_out, c_out, tau = deck.dac_output_tau(header, netlist)
    except (OSError, ValueError) as exc:
        raise LaneError(f"start-up: rx_refdac's output time constant: {exc}") from None
    kwave = os.path.join(d, "lane_kick_wave.txt")
    ktext, kvecs = deck.build_kick(plan, c, bench, ROOT, header, netlist, kwave, ic)
    kdeck = os.path.join(d, "lane_kick.sp")
    with open(kdeck, "w") as fh:
        fh.write(ktext)
    if os.path.exists(kwave):
        os.remove(kwave)
    cpu_kick = _ngspice(d, kdeck, os.path.join(d, "lane_kick_ngspice.log"))
    cpu += cpu_kick
    try:
        kw = read_wrdata(kwave, expect=[v.lower() for v in kvecs], t_end=deck.KICK_T_STOP * 0.999)
        kick = deck.kick_offsets(kw, ic, tau)
    except (WaveformError, ValueError) as exc:
        raise LaneError(f"start-up stage: {exc}") from None
    for n, k in kick.items():
        ic[n] -= k
    start = ("the receiver's and the clock path's operating points, the DAC outputs less the slicers' kickback of "
             "a start-up stage (the TX slice from 0 V under its reset)")
    cpu_start = cpu
    kinfo = {"tau": tau, "r_out": r_out, "c_out": c_out, "cpu": cpu_kick,
             "worst": max(kick.items(), key=lambda kv: abs(kv[1]))}
    # 3. the whole lane from there
    wave = os.path.join(d, "lane_wave.txt")
    text, vecs = deck.build(plan, c, bench, ROOT, header, netlist, wave, ic=ic, ic_from=start.split(" (")[0])
    deck_file = os.path.join(d, "lane.sp")
    with open(deck_file, "w") as fh:
        fh.write(text)
    if os.path.exists(wave):
        os.remove(wave)
    wall = time.time()
    cpu += _ngspice(d, deck_file, os.path.join(d, "lane_ngspice.log"))
    wall = time.time() - wall
    try:
        w = read_wrdata(wave, expect=[v.lower() for v in vecs if v.startswith("v(")], t_end=plan.t_stop * 0.999)
    except WaveformError as exc:
        raise LaneError(str(exc)) from None
    return w, cpu_start, cpu, wall, start, kinfo


def segment_dir(d, j, n):
    """The run folder of segment j of n: d itself for a single segment, d/segment_<j> otherwise."""
    return d if n == 1 else os.path.join(d, f"segment_{j}")


def run(codes, header, netlist, d, vdd, corner, segments=None):
    """The transistor lane with the given codes (see deck.check_codes) at the corner of `header`, as the stream's
    segments (default segments_for(corner)), side by side. Returns a dict of figures ("name": number) and, under
    "eye", the CTLE-output eye's data for a plot."""
    header, netlist, d = os.path.abspath(header), os.path.abspath(netlist), os.path.abspath(d)
    os.makedirs(d, exist_ok=True)
    segments = tuple(segments_for(corner) if segments is None else segments)
    try:
        has_trim = deck.check_netlist_term(ROOT, netlist)
        c = deck.check_codes(codes, has_trim)
        bench = deck.read_bench(BENCH_FILE)
        plans = [deck.Plan(n, first_word=f) for f, n in segments]
    except (OSError, ValueError) as exc:
        raise LaneError(str(exc)) from None
    if not plans:
        raise LaneError("no segment to run")
    dirs = [segment_dir(d, j, len(plans)) for j in range(len(plans))]
    with open(os.path.join(d, "lane_run.json"), "w") as fh:
        json.dump({"segments": [{"first_word": p.first_word, "words": p.nwords, "dir": os.path.relpath(s, d)}
                                for p, s in zip(plans, dirs)],
                   "seed": plans[0].seed, "vdd": vdd, "corner": corner, "codes": c, "bench": bench}, fh, indent=1)
    # each segment's ngspice runs in a thread of its own (common.run_ngspice counts each child's own CPU)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(plans)) as ex:
        futures = [ex.submit(_run_segment, c, bench, header, netlist, s, p) for p, s in zip(plans, dirs)]
        results, errors = [], []
        for f in futures:
            try:
                results.append(f.result())
            except LaneError as exc:
                errors.append(str(exc))
    if errors:
        raise LaneError("; ".join(errors))
    try:
        fig = analyse.evaluate_segments([(w, p.levels, p.first_symbol) for (w, *_), p in zip(results, plans)],
                                        vdd, c["aperture_s"])
    except (ValueError, KeyError) as exc:
        raise LaneError(str(exc)) from None
    fig["start"] = results[0][4]
    words = sum(p.nwords for p in plans)
    bits_sim = 2 * 8 * words
    cpu = sum(r[2] for r in results)
    fig["symbols_sent"] = 8 * words
    fig["stream_symbols"] = max(p.first_symbol + 8 * p.nwords for p in plans)
    fig["bits_simulated"] = bits_sim
    fig["cpu_s_per_bit"] = cpu / bits_sim
    fig["cpu_s"] = cpu
    fig["cpu_start_s"] = sum(r[1] for r in results)
    # the references' start-up stage (deck.py KICK_T_STOP): its CPU (inside cpu_start_s), the DAC output's time
    # constant it used and the largest start offset it gave a DAC output
    fig["cpu_start_kick_s"] = sum(r[5]["cpu"] for r in results)
    fig["start_dac_tau_ns"] = results[0][5]["tau"] * 1e9
    kw = max((r[5]["worst"] for r in results), key=lambda kv: abs(kv[1]))
    fig["start_dac_kick_worst_mv"] = kw[1] * 1e3
    fig["start_dac_kick_worst_node"] = f"v({kw[0]})"
    fig["wall_s"] = max(r[3] for r in results)
    for j, r in enumerate(results):
        if len(results) > 1:
            fig[f"segment{j}_cpu_s"] = r[2]
            fig[f"segment{j}_wall_s"] = r[3]
    fig["eye"]["segment_dirs"] = [os.path.relpath(s, d) for s in dirs]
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
    ap.add_argument("--periods", type=int, choices=(1, 2), default=None,
                    help="PRBS7 periods compared (default: segments_for the corner)")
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
    segments = None if a.periods is None else (PERIODS_ONE if a.periods == 1 else PERIODS_TWO)
    try:
        fig = run(codes, a.header, a.netlist, a.dir, a.vdd, corner, segments)
    except LaneError as exc:
        common.fail("lane", str(exc))
    print(f"lane at {corner}: codes from {a.codes_json}, PRBS7 seed 0x7F, {fig['symbols_sent']} symbols sent in "
          f"{fig.get('segments', 1)} segment(s); started from {fig['start']}")
    for line in analyse.notes(fig):
        print(line)
    print_figures(fig)
    return 0


if __name__ == "__main__":
    sys.exit(main())
