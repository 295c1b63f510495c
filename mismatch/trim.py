"""The slicers' offset trim under mismatch (mismatch/run.py, stage 'trim', ahead of the threshold adaptation).

The logic trims each slicer before it adapts the thresholds (rtl/dq_offs_trim.sv): rx_ctle's cal joins its inputs
while the line is held steady (rtl/dq_core.sv HOLD_WORD), every DAC sits at the cal code (CAL_CODE, half a step
above a zero reference), and a successive approximation on
the slicer's own decisions sets its trim code (rx_slicer tr0..tr5). Here, per seed, on transistors and on the model:
1. raw: each mismatched slicer with its trim at the logic's start code (TRIM_START) decides a locating ramp
   (search.LOCATE) on bench references at the nominal DAC's value at the cal code (through the DAC's own output
   impedance, search.R_SRC_REF / C_REF), its inputs at the seed's common mode of the mid threshold (the CTLE's
   outputs with its gates joined sit at the common mode of a mid input); raw offset = flip - that reference.
2. the logic's trim on the model (verif/train.py train(steps=("trim",))): the seed's link with its slicers at
   offset_v = raw - trim_step_v (TRIM_START - TRIM_ZERO), the nominal slicer's trim step (nominal_step), the CTLE's
   own offset in cal as cal_input_v (the mean of the seed's CTLE level shifts: the offset at a mid input), the DACs
   at the nominal transfer. A trim that ends at a code end (fail code 5) fails its seed.
3. trimmed: the same locating ramp with the trim at the code that the logic found; trimmed offset = flip - the
   reference. From here on every deck of the bench holds each slicer at its trim code.
"""
import os

import numpy as np

from blocks.common import SimError
from mismatch import search
from model.params import TRIM_CODES, TRIM_ZERO

TRIM_START = 32               # the code every trim starts from (rtl/dq_offs_trim.sv RST_CODE)
CAL_CODE = 64                 # every DAC's code while the trim runs (rtl/dq_core.sv CAL_CODE)
STEP_CODES = (16, 47)         # the nominal slicer's trim step: its flips at these codes


def tag(n, p, t=None):
    return n.replace("seed_", "s") + f"p{p}" + ("" if t is None else f"t{t}")


def nominal_step(runner, header, cells, vdd, cm_in, ref_v, dac_cm, label="trim_step"):
    """The nominal slicer's trim step (V a code): its flips (locating ramps) at STEP_CODES, references at ref_v,
    over the codes between them; and the flips (V)."""
    lo, hi = STEP_CODES
    step_guess = 2.5e-3
    cases = [{"name": f"n{c}", "sub": "rx_slicer", "cm_in": cm_in, "ref": ("cm", dac_cm, ref_v), "trim": c}
             for c in STEP_CODES]
    got = search.find_flips(runner, label, header, cells, vdd, cases,
                            {f"n{c}": ref_v + step_guess * (c - TRIM_ZERO) for c in STEP_CODES}, search.LOCATE)
    f = {c: got[f"n{c}"][0] for c in STEP_CODES}
    step = (f[hi] - f[lo]) / (hi - lo)
    if not step > 0:
        raise SimError(f"nominal slicer: trim flips {f} do not rise with the code (step {step * 1e3:.3f} mV)")
    return step, f


def located_offsets(runner, header, cells, vdd, keys, trims, cm_in, ref_v, dac_cm, guess, label):
    """{key: flip - ref_v}: each mismatched slicer at its trim code trims[key], locating ramp around guess[key]."""
    cases = [{"name": "z" + tag(*k), "sub": "rx_slicer_" + tag(*k), "cm_in": cm_in[k], "ref": ("cm", dac_cm, ref_v[k]),
              "trim": int(trims[k])} for k in keys]
    got = search.find_flips(runner, label, header, cells, vdd, cases,
                            {"z" + tag(*k): ref_v[k] + guess[k] for k in keys}, search.LOCATE)
    return {k: got["z" + tag(*k)][0] + search.LOCATE_TO_FINE_V - ref_v[k] for k in keys}


def train_trims(train, d, seeds, phases, seed_link, thr_nom, raw, step, cal_input):
    """{seed: [4][3] trim codes} and the seeds whose trim ended at a code end, from the logic on each seed's model."""
    import json
    out, ends = {}, {}
    for n, _ in seeds:
        ps = json.loads(json.dumps(seed_link[n]))
        ps["dac"]["thr_v"] = np.repeat(np.asarray(thr_nom)[None], 4, axis=0).tolist()
        off = np.zeros((4, 3))
        for p in phases:
            for t in range(3):
                off[p, t] = raw[(n, p, t)] - step * (TRIM_START - TRIM_ZERO)
        ps["slicer"]["offset_v"] = off.tolist()
        ps["slicer"]["trim_step_v"] = float(step)
        ps["slicer"]["cal_input_v"] = float(cal_input[n])
        wd = os.path.join(d, f"train_trim_{n}")
        os.makedirs(wd, exist_ok=True)
        try:
            res = train(ps, wd, steps=("trim",))
        except RuntimeError as e:
            raise SimError(f"{n}: the trim's training could not run: {e}")
        c = np.asarray(res.get("trim"), dtype=float)
        if c.shape != (4, 3) or np.any(c != np.round(c)) or np.any(c < 0) or np.any(c >= TRIM_CODES):
            raise SimError(f"{n}: the trim returned codes {res.get('trim')}")
        if res.get("status") != "pass":
            if res.get("fail_step") == "trim" and res.get("fail_code") == 5:
                ends[n] = "the offset trim ended at a code end (fail code 5)"
            else:
                raise SimError(f"{n}: the offset trim failed: {res.get('fail_step')} {res.get('fail_reason')}")
        out[n] = c.astype(int)
    return out, ends
