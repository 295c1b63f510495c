#!/usr/bin/env python3
"""Command bench `lane`: the whole transistor lane at one corner, PRBS7 PAM4 through pads and channel.

signoff runs it from the project's root with SIGNOFF_HEADER (models, temperature, parameters of the corner),
SIGNOFF_NETLIST (the twelve blocks), SIGNOFF_DIR (its run folder) and SIGNOFF_VDD set. It writes the deck, runs
ngspice once, compares the recovered symbols with those sent, and prints "name = number" figures. It exits
non-zero when the simulation or any measurement fails. `--header/--netlist/--dir` stand in for the variables.
"""
import argparse
import json
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lane import deck, analyse          # noqa: E402
from blocks import common               # noqa: E402
from measure.wrdata import read_wrdata, WaveformError   # noqa: E402

NWORDS = 23            # 184 symbols: the alignment window of 48 (run-in and latency), then 137 compared


def fail(msg):
    common.fail("lane", msg)


def write_spiceinit(d):
    try:
        common.write_spiceinit(d)
    except common.SimError as exc:
        fail(str(exc))


def run_ngspice(d, deck_file, log_file):
    try:
        return common.run_ngspice(d, deck_file, log_file)
    except common.SimError as exc:
        fail(str(exc))


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    ap.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "0.7")))
    ap.add_argument("--codes", default=os.path.join(ROOT, "lane", "codes.toml"))
    ap.add_argument("--words", type=int, default=NWORDS)
    a = ap.parse_args()
    for k in ("header", "netlist", "dir"):
        if not getattr(a, k):
            fail(f"no {k}: set SIGNOFF_{k.upper()} or --{k}")
    os.makedirs(a.dir, exist_ok=True)
    codes = deck.read_codes(a.codes, os.environ.get("SIGNOFF_CORNER"))
    plan = deck.Plan(a.words)
    wave = os.path.join(a.dir, "lane_wave.txt")
    header, netlist = os.path.abspath(a.header), os.path.abspath(a.netlist)
    write_spiceinit(a.dir)
    # 1. the operating point of the receiver (the lane without its TX slice and its clock path)
    op_file = os.path.join(a.dir, "lane_op.txt")
    if os.path.exists(op_file):
        os.remove(op_file)
    op_deck = os.path.join(a.dir, "lane_op.sp")
    with open(op_deck, "w") as fh:
        fh.write(deck.build_op(plan, codes, ROOT, header, netlist, op_file))
    cpu_op = run_ngspice(a.dir, op_deck, os.path.join(a.dir, "lane_op_ngspice.log"))
    try:
        ic = deck.read_op(op_file)
    except (OSError, ValueError) as exc:
        fail(f"start-up operating point: {exc}")
    # 2. the whole lane from there
    text, vecs = deck.build(plan, codes, ROOT, header, netlist, wave, ic=ic)
    deck_file = os.path.join(a.dir, "lane.sp")
    with open(deck_file, "w") as fh:
        fh.write(text)
    with open(os.path.join(a.dir, "lane_run.json"), "w") as fh:
        json.dump({"words": plan.nwords, "seed": plan.seed, "vdd": a.vdd,
                   "corner": os.environ.get("SIGNOFF_CORNER", "given header"), "codes": codes}, fh, indent=1)
    if os.path.exists(wave):
        os.remove(wave)
    wall = time.time()
    cpu = cpu_op + run_ngspice(a.dir, deck_file, os.path.join(a.dir, "lane_ngspice.log"))
    wall = time.time() - wall
    try:
        w = read_wrdata(wave, expect=[v.lower() for v in vecs if v.startswith("v(")], t_end=plan.t_stop * 0.999)
    except WaveformError as exc:
        fail(str(exc))
    try:
        rec, bubbles, _ = analyse.received_symbols(w, a.vdd)
        cmp = analyse.compare(rec, plan.levels)
        eye = analyse.ctle_eye(w, a.vdd, plan.levels)
        en = analyse.energy(w, a.vdd, cmp["symbols_checked"])
    except (ValueError, KeyError) as exc:
        fail(str(exc))
    bits_sim = 2 * 8 * plan.nwords
    print(f"lane at {os.environ.get('SIGNOFF_CORNER', 'the given header')}: codes from lane/codes.toml, "
          f"PRBS7 seed 0x{plan.seed:X}, {8 * plan.nwords} symbols sent")
    fig = {
        "symbols_checked": cmp["symbols_checked"],
        "symbol_errors": cmp["symbol_errors"],
        "latency_symbols": cmp["latency_symbols"],
        "thermometer_bubbles": bubbles,
        "subeye_height_mv": 1e3 * min(eye["centre"]["heights"]),
        "subeye_low_mv": 1e3 * eye["centre"]["heights"][0],
        "subeye_mid_mv": 1e3 * eye["centre"]["heights"][1],
        "subeye_high_mv": 1e3 * eye["centre"]["heights"][2],
        "eye_centre_offset_ps": 1e12 * eye["centre"]["offset"],
        "subeye_height_at_clock_mv": 1e3 * min(eye["at_clock"]["heights"]),
        "ctle_decision_errors_at_centre": eye["centre"]["errors"],
        "energy_pj_per_bit": 1e12 * en["total"],
    }
    for s in deck.SUPPLIES:
        fig[f"energy_{s}_pj_per_bit"] = 1e12 * en[s]
    fig["bits_simulated"] = bits_sim
    fig["cpu_s_per_bit"] = cpu / bits_sim
    fig["wall_s"] = wall
    for k, v in fig.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
