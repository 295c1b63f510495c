"""The mismatch bench's judgement (mismatch/run.py): the codes each slicer is judged at, the seeds that fail, the
threshold error, and the model-against-transistor gap of an adaptation. Pure bookkeeping on figures that the bench
has measured already: nothing here runs a simulation.

Codes judged (judged_codes). Each slicer's history is [c0, a0, a1, ..., aR]: c0 the code its offset was first
measured at (the bench's nearest-code rule, before any adaptation), a_r the code that adaptation r put it at. A
slicer that the last adaptation left where the one before put it is judged at that code. A slicer whose code the
last adaptation moved still moves: it is judged at every code that the adaptations put it at from its first move on
(with the code it left at that move, unless that is c0, which no adaptation gave), so that a slicer that swaps
between two codes is judged at both and the worse counts. Every such code was measured on transistors when the
slicer got there (a code it came back to is the same slicer with the same DAC at the same code), so judging them all
costs no simulation.

Seeds that fail (judge). A seed fails when any of its adaptations ended at a code end (the logic's fail code 4: a
threshold code at 0 or CODE_MAX), or when a code it is judged at is 0 or CODE_MAX: the logic put its codes out, but
that seed has no passing threshold error. Its codes are still judged (worst over every seed), but threshold_error_v
is then None: the bench prints threshold_error_mv = failed, which no limit passes, and counts the failed seeds.

The model-against-transistor gap of an adaptation (adaptation_gap): for each slicer whose code the adaptation
moved, the effective threshold that transistors give at the new code less the threshold that the model predicted
there: eff(new) - (DAC(new) + eff(old) - DAC(old)), the DAC values those of the slicer's own mismatched DAC, the
offset the model carried the one measured at the old code. A slicer that the adaptation left at its code is not in
it: the model's threshold there is that code's own measurement, zero by construction.
"""
import numpy as np

from blocks.common import SimError
from mismatch import search

CODE_MAX = search.CODE_MAX
# A fine ramp's flip lies between two of its values, so each flip, and the mean of the up and down flips that makes
# the effective threshold, is read to within half the ramp's step. At a slicer's new code the locating ramp starts at
# the model's prediction (mismatch/run.py), so the gap is read on the ramps' grid laid from the prediction: it
# comes out in steps of a quarter of a millivolt, and the true gap lies within READ_V of what is read.
READ_V = search.FINAL["step"] / 2


def _code(c, what):
    if isinstance(c, (bool, np.bool_)) or not isinstance(c, (int, np.integer)) or not 0 <= int(c) <= CODE_MAX:
        raise ValueError(f"{what}: code {c!r} is not a whole number in 0..{CODE_MAX}")
    return int(c)


def judged_codes(history):
    """[codes] that a slicer with history [c0, a0, ..., aR] is judged at, in order of first visit (module
    docstring). Raises ValueError on a history of fewer than two codes or a code that is not one of the DAC's."""
    if not isinstance(history, (list, tuple)) or len(history) < 2:
        raise ValueError(f"history {history!r}: want the first measured code and at least one adaptation's")
    h = [_code(c, "history") for c in history]
    ad = h[1:]
    moves = [r for r in range(len(ad)) if ad[r] != h[r]]      # round r moved the code from h[r] to ad[r]
    if not moves or moves[-1] != len(ad) - 1:
        return [ad[-1]]
    out = []
    for c in ad[max(moves[0] - 1, 0):]:
        if c not in out:
            out.append(c)
    return out


def judge(keys, histories, visited, targets, code_end):
    """The judgement of every slicer keys [(seed, phase, threshold)]: histories {key: [c0, a0, ..]}, visited {key:
    {code: (effective threshold V, hysteresis V)}} (every code measured on transistors), targets {key: V}, code_end
    {seed: [adaptations that ended at a code end]}. Returns a dict:
      judged      {key: [codes judged]}
      errors      {(key, code): effective threshold - target} at every code judged
      worst       (key, code, error) of the largest |error| over every seed
      failed      {seed: [reasons]}: the seeds that fail (module docstring), in the order of keys
      passing     (key, code, error) of the largest |error| over the seeds that did not fail, None when none passed
      threshold_error_v  |worst error| when no seed failed, else None (no passing figure)
    Anything missing or not a finite number raises SimError."""
    if not keys:
        raise SimError("no slicer to judge")
    seeds = list(dict.fromkeys(k[0] for k in keys))
    unknown = sorted(set(code_end) - set(seeds))
    if unknown:
        raise SimError(f"code ends reported for seeds {unknown} that were not judged")
    judged, errors = {}, {}
    failed = {n: [f"code end in adaptation {', '.join(str(x) for x in code_end[n])}"] for n in seeds
              if code_end.get(n)}
    for k in keys:
        for part, what in ((histories, "code history"), (visited, "measured codes"), (targets, "target")):
            if k not in part:
                raise SimError(f"{k}: no {what}")
        try:
            codes = judged_codes(histories[k])
        except ValueError as e:
            raise SimError(f"{k}: {e}") from None
        tg = targets[k]
        if not isinstance(tg, (float, int, np.floating, np.integer)) or not np.isfinite(tg):
            raise SimError(f"{k}: target {tg!r} is not a finite number")
        for c in codes:
            m = visited[k].get(c)
            if m is None:
                raise SimError(f"{k}: judged at code {c}, which was not measured on transistors")
            try:
                e = float(m[0])
            except (TypeError, ValueError, IndexError):
                raise SimError(f"{k}: the measurement at code {c} is {m!r}, not (threshold, hysteresis)") from None
            if not np.isfinite(e):
                raise SimError(f"{k}: the effective threshold at code {c} is not finite")
            errors[(k, c)] = e - float(tg)
            if c in (0, CODE_MAX):
                failed.setdefault(k[0], []).append(f"{k[0]}/p{k[1]}/t{k[2]} judged at code end {c}")
        judged[k] = codes
    (wk, wc), we = search.worst(errors)
    ok = {kc: e for kc, e in errors.items() if kc[0][0] not in failed}
    passing = None
    if ok:
        (pk, pc), pe = search.worst(ok)
        passing = (pk, pc, pe)
    failed = {n: failed[n] for n in seeds if n in failed}
    return {"judged": judged, "errors": errors, "worst": (wk, wc, we), "failed": failed, "passing": passing,
            "threshold_error_v": None if failed else abs(we)}


def adaptation_gap(keys, before, after, model, eff):
    """The model-against-transistor gap of one adaptation (module docstring): before {key: code the offset that
    the model carried was measured at}, after {key: code the adaptation gave}, model {key: the model's threshold at
    after}, eff {key: the effective threshold on transistors at after}. Returns (count of slicers it moved, key,
    gap V) of the largest |gap| over those, or (0, None, None) when it moved none. Anything missing or not finite
    raises SimError."""
    gaps = {}
    for k in keys:
        for part, what in ((before, "code before"), (after, "code after")):
            if k not in part:
                raise SimError(f"{k}: no {what} the adaptation")
        try:
            b, a = _code(before[k], f"{k} before"), _code(after[k], f"{k} after")
        except ValueError as e:
            raise SimError(str(e)) from None
        if a == b:
            continue
        if k not in model or k not in eff:
            raise SimError(f"{k}: moved from code {b} to {a}, but no model or transistor threshold there")
        g = eff[k] - model[k]
        if not np.isfinite(g):
            raise SimError(f"{k}: the gap at code {a} is not finite")
        gaps[k] = float(g)
    if not gaps:
        return 0, None, None
    wk, wg = search.worst(gaps)
    return len(gaps), wk, wg
