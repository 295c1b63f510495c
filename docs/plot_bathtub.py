#!/usr/bin/env python3
"""docs/bathtub.png: the model's bathtub of the three sub-eyes at one corner (an estimate of the model).

    python3 docs/plot_bathtub.py PARAMS.json [OUT.png] [--run NAME] [--delay CODE] [--slot K]

PARAMS.json is the parameter set that a `blocks` or `lane` bench run writes (model/params.py; blocks/run.py
saves it as params.json in its run folder). The plot draws each sub-eye's estimated error rate at its best
threshold against the sampling phase (model/stateye.py), for the symbols of one serialiser slot (--slot, 0 by
default: each slot's edges have their own shift), the 1e-12 line and the width there, and, with --delay, the four
phases' sampling instants at that delay code and the slot each samples. The title names the corner, the
slot and the run (--run, or the params' "source"), and says that the rates are the model's estimates with the
noise and jitter they assume.
"""
import argparse
import os
import sys
import textwrap

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402
import numpy as np                # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import params as mparams     # noqa: E402
from model.link import Link              # noqa: E402
from model.stateye import StatEye        # noqa: E402

TARGET = 1e-12
FLOOR = 1e-30


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("params")
    ap.add_argument("out", nargs="?", default=os.path.join(ROOT, "docs", "bathtub.png"))
    ap.add_argument("--run", help="the run that made the params (default: their 'source')")
    ap.add_argument("--delay", type=int, help="mark the sampling instants of this delay code")
    ap.add_argument("--slot", type=int, default=0, choices=range(4),
                    help="the serialiser slot whose symbols the bathtub is of (default 0)")
    a = ap.parse_args(argv)
    p = mparams.load(a.params)
    lk = Link(p)
    se = StatEye(lk)
    u, _, ber, _ = se.bathtub(a.slot)
    widths, worst, det = se.widths(TARGET, slot=a.slot)
    fig, ax = plt.subplots(figsize=(7.0, 4.4), dpi=100)
    names = ("low", "mid", "high")
    for i in range(3):
        ax.semilogy(u, np.maximum(ber[i], FLOOR), lw=1.4,
                    label=f"sub-eye {names[i]}: {widths[i]:.3f} UI at 1e-12")
    ax.axhline(TARGET, color="k", lw=0.8, ls="--")
    d = det[worst]
    if widths[worst] > 0:
        ax.annotate("", xy=(d["left_u"], TARGET), xytext=(d["right_u"], TARGET),
                    arrowprops=dict(arrowstyle="<->", color="k", lw=0.8))
    if a.delay is not None:
        slots = ", ".join(str(lk.slot(a.delay, ph)) for ph in range(4))
        for ph in range(4):
            ax.axvline((lk.tau(a.delay, ph) - lk.t_main) / lk.ui, color="tab:gray", lw=0.8, ls=":",
                       label=f"sampling instants at delay code {a.delay} (ck0..ck270 on slots {slots})"
                       if ph == 0 else None)
    ax.set_ylim(FLOOR, 1.0)
    ax.set_xlim(-0.5, 0.5)
    ax.set_xlabel("sampling phase from the main cursor's instant (UI)")
    ax.set_ylabel("estimated error rate at the best threshold")
    run = a.run or p.get("source", "run not named")
    title = (f"Bathtub, model estimate at {p.get('corner', '?')}, symbols of slot {a.slot}: worst sub-eye "
             f"{widths[worst]:.3f} UI at 1e-12. Run: {run}. Rates are {se.assumptions()}")
    ax.set_title("\n".join(textwrap.wrap(title, 110)), fontsize=7)
    ax.legend(fontsize=7, loc="lower right")
    ax.grid(True, which="both", lw=0.3, alpha=0.5)
    fig.tight_layout()
    fig.savefig(a.out)
    print(f"{a.out}: slot {a.slot}: worst sub-eye width at 1e-12 = {widths[worst]:.4f} UI (model estimate; "
          f"{se.assumptions()})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
