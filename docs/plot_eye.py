#!/usr/bin/env python3
"""docs/eye-typical.png: the transistor lane's eye at the CTLE output, with the three slicer thresholds.

    python3 docs/plot_eye.py RUN_DIR [OUT.png] [CORNER]

RUN_DIR is a lane bench's run folder (signoff sim ... lane leaves it under build/signoff/); the plot folds the
differential CTLE output over two UI around every sampling instant of the compared symbols (the rising edges of
the four phase clocks), and draws each phase's three DAC thresholds and the sampling instant.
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
from lane import analyse, deck            # noqa: E402
from measure.wrdata import read_wrdata      # noqa: E402


def main(argv):
    run = argv[1]
    out = argv[2] if len(argv) > 2 else os.path.join(ROOT, "docs", "eye-typical.png")
    with open(os.path.join(run, "lane_run.json")) as fh:
        info = json.load(fh)
    corner, vdd = (argv[3] if len(argv) > 3 else info["corner"]), info["vdd"]
    w = read_wrdata(os.path.join(run, "lane_wave.txt"))
    plan = deck.Plan(info["words"], info["seed"])
    eye = analyse.ctle_eye(w, vdd, plan.levels)
    t = w["time"]
    x = 1e3 * (w["v(ctle_p)"] - w["v(ctle_n)"])
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    span = np.linspace(-deck.UI, deck.UI, 201)
    c = eye["centre"]
    for ti in c["instants"]:
        seg = np.interp(ti + span, t, x)
        ax.plot(span * 1e12, seg, color="tab:blue", alpha=0.15, lw=0.8)
    thr = 1e3 * eye["thresholds"].mean(axis=0)
    for k, th in enumerate(thr):
        ax.axhline(th, color="tab:red", lw=1, ls="--", label="DAC thresholds (mean of 4 phases)" if k == 0 else None)
    ax.axvline(-1e12 * c["offset"], color="k", lw=0.8, ls=":", label="phase clocks cross mid-swing")
    h = [1e3 * v for v in c["heights"]]
    ax.set_title(f"CTLE output eye, transistor lane at {corner}, {len(c['instants'])} symbols\n"
                 f"sub-eyes {h[0]:.0f} / {h[1]:.0f} / {h[2]:.0f} mV at the eye's centre, "
                 f"{1e12 * c['offset']:+.0f} ps from the clock crossings", fontsize=9)
    ax.set_xlabel("time from the eye's centre (ps)")
    ax.set_ylabel("outp - outn (mV)")
    ax.legend(fontsize=7, loc="upper right")
    ax.text(0.01, 0.01, f"schematic (transistors), lane bench run {os.path.basename(os.path.normpath(run))}, "
            f"delay code {info['codes']['delay']['code']}, {2 * 8 * info['words']} bits simulated (docs/plot_eye.py)",
            transform=ax.transAxes, fontsize=6, color="gray")
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv)
