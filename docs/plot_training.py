#!/usr/bin/env python3
"""docs/training.png: the training trace of the logic (rtl/) run on the model at one corner.

    python3 docs/plot_training.py RUN_DIR [OUT.png] [RUN_NAME]

RUN_DIR is a `blocks` (or `lane`) bench run folder: training.json is what verif/train.py returned for the whole
training there (the ZQ comparisons, DQ 0's threshold codes a model block, the delay sweep's error counts a code),
params.json the model it ran on. Three panels: the ZQ loop's codes comparison by comparison, the twelve threshold
codes over adaptation, the PRBS errors at each of the 64 delay codes with the code the sweep chose. It is the
logic's run on the model (an estimate of the link), not a transistor run.
"""
import json
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402
import numpy as np                # noqa: E402

BRANCHES = ["mu0", "mu1", "mu2", "md0", "md1"]


def main(argv):
    run = argv[1]
    out = argv[2] if len(argv) > 2 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "training.png")
    with open(os.path.join(run, "training.json")) as fh:
        r = json.load(fh)
    with open(os.path.join(run, "params.json")) as fh:
        corner = json.load(fh)["corner"]
    name = argv[3] if len(argv) > 3 else os.path.basename(os.path.normpath(run))
    tr = r["trace"]
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 7.2), dpi=100)
    zq = np.asarray(tr["zq"], dtype=float)
    if zq.size == 0:
        raise SystemExit(f"{run}/training.json holds no ZQ comparisons")
    for k, b in enumerate(BRANCHES):
        ax[0].step(np.arange(len(zq)), zq[:, 1 + k], where="post", lw=1, label=b)
    ax[0].set_xlabel("ZQ comparison")
    ax[0].set_ylabel("code")
    z = r["zq"]
    ax[0].set_title(f"ZQ loop: codes {' '.join(str(z[b]) for b in BRANCHES)}, termination trim {z['term_trim']}",
                    fontsize=9)
    ax[0].legend(fontsize=7, ncol=5)
    th = tr["threshold"]
    if not th:
        raise SystemExit(f"{run}/training.json holds no threshold trace")
    words = np.array([w for w, _ in th], dtype=float)
    codes = np.array([c for _, c in th], dtype=float)          # (blocks, 4, 3)
    names = ("low", "mid", "high")
    for p in range(4):
        for t in range(3):
            ax[1].step(words - words[0], codes[:, p, t], where="post", lw=0.9,
                       color=f"C{t}", alpha=0.5 + 0.125 * p, label=f"{names[t]}" if p == 0 else None)
    ax[1].set_xlabel("words since the first model block (DQ 0, 4 phases; after the first delay sweep)")
    ax[1].set_ylabel("DAC code")
    ax[1].set_title("threshold adaptation: " + "; ".join(
        "p%d %s" % (p, "/".join(str(c) for c in r["dac"][p])) for p in range(4)), fontsize=9)
    ax[1].legend(fontsize=7, ncol=3)
    err = np.array([np.nan if e is None else e for e in tr["delay_errors"]], dtype=float)
    ax[2].bar(np.arange(64), err, color="tab:gray")
    ax[2].axvline(r["delay"], color="tab:red", lw=1.2, label=f"chosen code {r['delay']}")
    ax[2].set_xlabel("delay code")
    ax[2].set_ylabel("PRBS errors counted")
    ax[2].set_title("delay sweep: errors a code, and the centre of the widest error-free window", fontsize=9)
    ax[2].legend(fontsize=7)
    fig.suptitle(f"training of the logic on the model, {corner}\nrun: {name}",
                 fontsize=9)
    fig.text(0.01, 0.005, "model (symbol-level, with its noise and jitter), logic in Icarus; docs/plot_training.py",
             fontsize=6, color="gray")
    fig.tight_layout(rect=(0, 0.01, 1, 0.95))
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv)
