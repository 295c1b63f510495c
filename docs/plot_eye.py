#!/usr/bin/env python3
"""docs/eye-typical.png: the transistor lane's eye at the CTLE output, with the slicers' thresholds.

    python3 docs/plot_eye.py RUN_DIR [OUT.png] [CORNER] [RUN_NAME]

RUN_DIR is a lane run's folder (the `lane` bench leaves it under build/signoff/.../lane/CORNER/lane/): the plot reads
the waveforms (lane_wave.txt, in each segment's folder where the lane ran in segments), the run's codes
(lane_run.json) and its figures (lane_figures.json, whose "eye" holds the slicers' effective sampling instants of
the compared symbols), folds the differential CTLE output over two UI
around every sampling instant, and draws each phase's three thresholds (mean of the four phases) and the instant.
"""
import json
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402
import numpy as np                # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from lane import deck                       # noqa: E402
from measure.wrdata import read_wrdata      # noqa: E402


def main(argv):
    run = argv[1]
    out = argv[2] if len(argv) > 2 else os.path.join(ROOT, "docs", "eye-typical.png")
    with open(os.path.join(run, "lane_run.json")) as fh:
        info = json.load(fh)
    with open(os.path.join(run, "lane_figures.json")) as fh:
        fig_data = json.load(fh)
    eye = fig_data["eye"]
    corner, vdd = (argv[3] if len(argv) > 3 else info["corner"]), info["vdd"]
    run_name = argv[4] if len(argv) > 4 else os.path.basename(os.path.normpath(run))
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    span = np.linspace(-deck.UI, deck.UI, 201)
    # a lane run in segments (lane/run_lane.py): each segment's waveforms in its own folder; the eye's instants
    # are in the stream's time, a segment's local time plus its first stream symbol's UIs
    dirs = eye.get("segment_dirs", ["."])
    segs = eye.get("segments", [{"first_symbol": 0, "compared": len(eye["instants"])}])
    if len(dirs) != len(segs) or sum(sg["compared"] for sg in segs) != len(eye["instants"]):
        raise SystemExit(f"{run}: the eye's segments do not account for its {len(eye['instants'])} instants")
    i = 0
    for sub, sg in zip(dirs, segs):
        w = read_wrdata(os.path.join(run, sub, "lane_wave.txt"))
        t = w["time"]
        x = 1e3 * (w["v(ctle_p)"] - w["v(ctle_n)"])
        for ti in eye["instants"][i:i + sg["compared"]]:
            seg = np.interp(ti - sg["first_symbol"] * deck.UI + span, t, x)
            ax.plot(span * 1e12, seg, color="tab:blue", alpha=0.15, lw=0.8)
        i += sg["compared"]
    thr = 1e3 * np.asarray(eye["thresholds"]).mean(axis=0)
    for k, th in enumerate(thr):
        ax.axhline(th, color="tab:red", lw=1, ls="--", label="thresholds (mean of 4 phases)" if k == 0 else None)
    ax.axvline(0.0, color="k", lw=0.8, ls=":", label="slicers' effective sampling instant")
    h = [1e3 * v for v in eye["heights"]]
    ax.set_title(f"CTLE output eye, transistor lane at {corner}, {len(eye['instants'])} symbols\n"
                 f"sub-eyes {h[0]:.0f} / {h[1]:.0f} / {h[2]:.0f} mV at the sampling instant "
                 f"(clock crossing + {fig_data['aperture_ps']:.1f} ps)", fontsize=9)
    ax.set_xlabel("time from the sampling instant (ps)")
    ax.set_ylabel("outp - outn (mV)")
    ax.legend(fontsize=7, loc="upper right")
    ax.text(0.01, 0.01, f"schematic (transistors), lane run {run_name}, "
            f"delay code {info['codes']['delay']}, {fig_data['bits_simulated']} bits simulated (docs/plot_eye.py)",
            transform=ax.transAxes, fontsize=6, color="gray")
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv)
