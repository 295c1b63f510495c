"""The model's side of the mismatch bench (mismatch/run.py): the targets of the thresholds, the nearest-code guess,
and the logic's adaptation on the model.

Only model.link's public interface is used (Link.sample, shift_levels), so the bench follows the link's format
whatever the model keeps inside (pulse or edge responses).

Target of threshold t (0 low, 1 mid, 2 high) of phase p: the midpoint between the means of the model's noise-free
sample at phase p's sampling instant for the symbols of level t and of level t + 1, over the PRBS7 pattern (127
symbols, 0x7F) repeated six times (four whole patterns kept, so that every sample has a whole pattern of history and of future),
from the link parameters that the adaptation uses.
"""
import inspect

import numpy as np

from measure.prbs import prbs7_symbols
from model.link import Link
from mismatch.search import N_CODES


def targets_v(params, delay_code):
    """([4][3] targets, [4][4] level means) at delay code delay_code (module docstring)."""
    levels = np.tile(prbs7_symbols(127)[2], 6)
    q = dict(params)
    q.setdefault("dac", {"thr_v": np.zeros((4, 3, N_CODES)).tolist()})        # decisions are not used here
    q.setdefault("noise", {"rj_rms_s": 0.0, "rj_paths": 0, "vn_rms_v": 0.0})
    _, info = Link(q).sample(levels, np.full((4, 3), N_CODES // 2), delay_code, seed=None)
    # four whole periods (each phase then samples every symbol of the pattern once: 127 and 4 share no factor), with
    # a period of history behind and a period ahead of every sample (the later symbols' pre-cursors; after the
    # sequence the model holds its last level)
    keep = (info["symbol"] >= 127) & (info["symbol"] < 5 * 127)
    out, means = np.zeros((4, 3)), np.zeros((4, 4))
    for p in range(4):
        sel = keep & (info["phase"] == p)
        lv = levels[info["symbol"][sel]]
        v = info["v"][sel]
        if sel.sum() < 127 or any(np.sum(lv == a) == 0 for a in range(4)):
            raise ValueError(f"phase {p}: {sel.sum()} samples at the sampling instant, not every level among them")
        m = np.array([v[lv == a].mean() for a in range(4)])
        if not np.all(np.diff(m) > 0):
            raise ValueError(f"phase {p}: level means at the sampling instant {m} do not rise")
        out[p], means[p] = (m[:-1] + m[1:]) / 2, m
    return out, means


def nearest_codes(thr_v, offset_v, target_v):
    """[4][3] codes: for each phase and threshold the code whose thr_v + offset_v is nearest target_v."""
    thr = np.asarray(thr_v, dtype=float)
    eff = thr + np.asarray(offset_v, dtype=float)[:, :, None]
    return np.argmin(np.abs(eff - np.asarray(target_v, dtype=float)[:, :, None]), axis=2)


def adaptation():
    """(train(params, workdir, steps, overrides) -> result, what it is): verif/train.py's train, one DQ when it
    takes ndq (the codes returned are DQ 0's), seed 1."""
    from verif.train import train
    kw = {"ndq": 1} if "ndq" in inspect.signature(train).parameters else {}

    def run(ps, wd, steps=("threshold",), overrides=None):
        return train(ps, wd, steps=steps, seed=1, overrides=overrides, **kw)
    return run, f"verif/train.py train(seed=1{', ndq=1' if kw else ''})"
