"""Training runner: the logic (rtl/) in Icarus under cocotb, trained on the model built from a params dict.

    train(params, workdir, steps=("zq", "threshold", "delay"), seed=1, overrides=None, ndq=8) -> dict

steps: any of "zq", "trim" (the slicers' offset trim, rtl/dq_offs_trim.sv: the model's slicer part needs its
trim_step_v or trim_v), "threshold", "delay", "mission"; the sequencer runs them in its own order (ZQ, trim,
the first delay sweep, threshold adaptation, the delay sweep, mission entry).

All eight DQs (ndq) run in the RTL, each on the same params with its own noise seeds (seed, DQ, block); the
codes returned are DQ 0's. The ZQ comparator is the model's ZqPath.compare with the resistor of
params["zq"]["r_zq_ohm"]; the slicer decisions come from model.link.Link.sample (verif/logic_bench.py).
ZQ runs first on its own (nothing else needs the link meanwhile), then the other steps in one sequencer run.
The training is the quick one of logic_bench.Bench.quick_config (threshold tracking 128 words a level a
threshold with k = 4, the delay sweep 10 settling and 16 counted words a code, a window of at least 4 codes); the
registers' reset values are longer (docs/registers.md).

overrides (all optional):
    "zq": {mu0 mu1 mu2 md0 md1}   driver codes to use instead of calibrated ones (register OVR_DRV)
    "term_trim": int              termination trim instead of the calibrated one (OVR_TERM)
    "dac": [[low, mid, high]] x 4 DAC codes written before the run: adaptation starts from them (held, when
                                  "threshold" is not run)
    "delay": int                  delay code written before the run (held when "delay" is not run; the sweep
                                  overwrites it)
    "trim": [[low, mid, high]] x 4 trim codes written before the run (held when "trim" is not run)
    "timeouts": {step: cycles}    time-out registers (step zq, threshold, delay, mission)
    "registers": {addr: value}    any register writes, last
Returns {"status": "pass" | "fail", "fail_step": None | step, "fail_code": int, "fail_reason": str,
         "zq": {mu0 mu1 mu2 md0 md1 term_trim}, "dac": [[..3]..4], "trim": [[..3]..4], "delay": code,
         "dq": [per-DQ {"dac", "trim", "delay", "win_start", "win_len"}], "zq_counts": {...},
         "trace": {"zq": [[rsel, mu0, mu1, mu2, md0, md1, on, trim (-1 off), out], ...] one a comparison,
                   "threshold": [[word, [[low, mid, high] x 4]], ...] DQ 0's codes a model block,
                   "delay_errors": [64 error counts of DQ 0, None for a code not finished]},
         "ndq": ndq, "words": word clocks simulated, "wall_s": seconds}
Raises RuntimeError when the simulation cannot run.
"""
import json
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

STEP_NAMES = {1: "zq", 2: "threshold", 3: "delay", 4: "mission", 7: "trim"}
STATE_NAMES = {0: "idle", 1: "zq", 2: "threshold", 3: "delay", 4: "mission entry", 5: "pass", 6: "fail",
               7: "trim"}
FAIL_REASONS = {0: "none", 1: "time-out", 2: "no open delay window", 3: "ZQ code out of range",
                4: "threshold code at an end of the DAC range", 5: "trim code at an end of its range"}


def train(params, workdir, steps=("zq", "threshold", "delay"), seed=1, overrides=None, ndq=8):
    from model.params import save, validate
    from verif import sim
    # the ZQ step alone needs only the ZQ part of the model (the link is measured at the codes it finds); the
    # whole model's validation holds the DAC's table to the logic's 7-bit codes (DAC_CODES thresholds)
    validate(params, parts=["zq"] if set(steps) <= {"zq"} else None)
    unknown = [s for s in steps if s not in ("zq", "trim", "threshold", "delay", "mission")]
    if unknown:
        raise ValueError(f"unknown steps {unknown}")
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    t0 = time.time()
    pfile, cfile, rfile = (os.path.join(workdir, n) for n in ("train_params.json", "train_config.json",
                                                              "train_result.json"))
    save(params, pfile)
    with open(cfile, "w") as fh:
        json.dump({"params": pfile, "steps": list(steps), "seed": seed, "overrides": overrides or {},
                   "result": rfile}, fh, indent=1)
    if os.path.exists(rfile):
        os.remove(rfile)
    build_dir = os.path.join(workdir, "sim_build")
    os.makedirs(build_dir, exist_ok=True)
    try:
        runner = sim.build(build_dir, ndq)
        sim.run(runner, build_dir, ["train"], os.path.join(workdir, "train_out"), ndq, {"IPAM_TRAIN": cfile})
    except sim.SimError as e:
        raise RuntimeError(f"train: {e}") from e
    if not os.path.exists(rfile):
        raise RuntimeError(f"train: the simulation left no result; see {workdir}/train_out/sim.log")
    with open(rfile) as fh:
        res = json.load(fh)
    res["wall_s"] = round(time.time() - t0, 1)
    return res


async def run_in_cocotb(dut, ndq):
    """The cocotb side of train(): reads $IPAM_TRAIN, writes the result file it names."""
    import numpy as np
    from model.params import load
    from verif import logic_bench as lb

    with open(os.environ["IPAM_TRAIN"]) as fh:
        cfg = json.load(fh)
    steps = cfg["steps"]
    params = load(cfg["params"], parts=["zq"] if set(steps) <= {"zq"} else None)
    ov = cfg["overrides"]
    b = lb.Bench(dut, ndq, params, cfg["seed"])
    b.source = "off"
    b.start_loops()
    await b.reset()
    await b.quick_config()
    if "zq" in ov:
        await b.write(lb.R_OVR_DRV, lb.pack_codes(ov["zq"]) | 1 << 31)
    if "term_trim" in ov:
        await b.write(lb.R_OVR_TERM, int(ov["term_trim"]) | 1 << 31)
    regs_to = {"zq": lb.R_TO_ZQ, "threshold": lb.R_TO_THR, "delay": lb.R_TO_DLY, "mission": lb.R_TO_MIS,
               "trim": lb.R_TO_TRM}
    for k, v in ov.get("timeouts", {}).items():
        await b.write(regs_to[k], int(v))
    # the DAC and delay registers drive the DACs and the delay line: adaptation starts from the DAC codes written
    # and the sweep overwrites the delay code; a step that does not run leaves them as written
    for dq in range(ndq):
        if "dac" in ov:
            dac = np.asarray(ov["dac"], dtype=int)
            for p in range(4):
                c = dac[p]
                await b.write(lb.dq_reg(dq, p), int(c[0]) | int(c[1]) << 8 | int(c[2]) << 16)
        if "delay" in ov:
            await b.write(lb.dq_reg(dq, 8), int(ov["delay"]))
        if "trim" in ov:
            tr = np.asarray(ov["trim"], dtype=int)
            for p in range(4):
                c = tr[p]
                await b.write(lb.dq_reg(dq, 4 + p), int(c[0]) | int(c[1]) << 8 | int(c[2]) << 16)
    for addr, v in ov.get("registers", {}).items():
        await b.write(int(addr, 0) if isinstance(addr, str) else int(addr), int(v))

    st = {"pass": 1, "fail": 0, "fail_step": 0, "fail_code": 0}
    w0 = b.words
    if "zq" in steps:
        st = await b.train(["zq"], max_words=60000)
    rest = [s for s in steps if s != "zq"]
    if rest and st["pass"]:
        b.source = "model"
        b.block_log.clear()
        st = await b.train(rest, max_words=60000)
    res = await b.results()
    d0 = res["dq"][0]
    out = {
        "status": "pass" if st["pass"] else "fail",
        "fail_step": STEP_NAMES.get(st["fail_step"]), "fail_code": st["fail_code"],
        "fail_reason": FAIL_REASONS.get(st["fail_code"], "unknown") + (" (did not end)" if st.get("hung") else ""),
        "zq": res["zq"], "dac": d0["dac"], "trim": d0["trim"], "delay": d0["delay"], "zq_counts": res["zq_counts"],
        "dq": [{k: d[k] for k in ("dac", "trim", "delay", "win_start", "win_len")} for d in res["dq"]],
        "trace": {
            "zq": [[r, c["mu0"], c["mu1"], c["mu2"], c["md0"], c["md1"], on, -1 if t is None else t, o]
                   for r, c, on, t, o in b.zq_log],
            "threshold": [[w, c.tolist()] for w, c, _ in b.block_log],
            "trim": [[w, c.tolist(), int(cal)] for w, c, cal in b.trim_log],
            "delay_errors": [b.sweep[0].get(c) for c in range(64)],
        },
        "ndq": ndq, "words": b.words - w0,
        "steps": [[w - w0, STATE_NAMES.get(s, str(s))] for w, s in b.steps if w >= w0],
    }
    with open(cfg["result"], "w") as fh:
        json.dump(out, fh, indent=1, default=int)
