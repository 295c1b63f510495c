"""The logic's cases: cocotb tests on Icarus, the logic's loops closed around the model (verif/logic_bench.py).

Each test writes its figures to $IPAM_OUT/<test>.json (run_logic.py prints them); a failed check raises, so that
cocotb marks the test failed. The model's parameters come from model/synthetic.py (ideal-ish blocks).
Cases: the sequencer's time-outs, PRBS7 (generator into checker, an injected error and a bubble counted), ZQ
calibration (r_zq 50, 43 and 58 ohm), a ZQ resistor beyond each end of the code range (15 and 200 ohm), the
slicers' offset trim (offsets that differ, a CTLE offset in cal; and a slicer beyond the trim's range), threshold
adaptation with slicer offsets that differ, the delay sweep, a delay sweep with no open window, one whose widest
window is narrower than the register's minimum, one whose window reaches the end of the code range, mission mode
carrying words (with the training's length step by step), and train (not a case: verif/train.py's run, configured
by $IPAM_TRAIN).
"""
import json
import os

import numpy as np

import cocotb

from measure.prbs import prbs7_symbols
from model import synthetic
from model.link import Link
from model.zq import logic_loop, solve_three_point
from verif import logic_bench as lb
from verif import wordio

NDQ = int(os.environ.get("IPAM_NDQ", "8"))


def record(name, ok, **fig):
    out = os.environ.get("IPAM_OUT")
    if out:
        with open(os.path.join(out, f"{name}.json"), "w") as fh:
            json.dump({"case": name, "passed": bool(ok), **fig}, fh, indent=1, default=float)


def check(name, ok, msg, **fig):
    record(name, ok, message=msg, **fig)
    assert ok, msg


async def bench(dut, params=None, seed=1, r_zq=None, source="off"):
    b = lb.Bench(dut, NDQ, params, seed, r_zq)
    b.source = source
    b.start_loops()
    await b.reset()
    return b


def midpoint_codes(params):
    """DAC codes nearest the midpoints between the model's levels, for each phase and threshold (offsets in)."""
    thr = np.asarray(params["dac"]["thr_v"])
    off = np.asarray(params["slicer"]["offset_v"])
    lv = np.asarray(params["link"]["levels_v"])
    mid = (lv[:3] + lv[1:]) / 2
    return np.array([[int(np.argmin(np.abs(thr[p, t] + off[p, t] - mid[t]))) for t in range(3)] for p in range(4)])


def sampled_midpoint_codes(params, delay_code):
    """DAC codes nearest the midpoints of the model's sampled levels at this delay code (sampled_levels), for
    each phase and threshold (offsets in): the thresholds that adaptation would find there."""
    thr = np.asarray(params["dac"]["thr_v"])
    off = np.asarray(params["slicer"]["offset_v"])
    med = sampled_levels(params, delay_code)
    mid = (med[:, :3] + med[:, 1:]) / 2
    return np.array([[int(np.argmin(np.abs(thr[p, t] + off[p, t] - mid[p, t]))) for t in range(3)]
                     for p in range(4)])


async def override_dac(b, codes):
    for dq in range(b.ndq):
        for p in range(4):
            c = codes[p]
            await b.write(lb.dq_reg(dq, p), int(c[0]) | int(c[1]) << 8 | int(c[2]) << 16)


def sampled_levels(params, delay_code, nsym=1016):
    """The model's levels as the slicers see them: for each phase, the median of the noise-free sampled value of
    each sent level over PRBS7 at this delay code (shape (4, 4))."""
    link = Link(params)
    _, _, lv = prbs7_symbols(nsym)
    dec, info = link.sample(lv, np.full((4, 3), 63), delay_code)
    n, ph, v = info["symbol"], info["phase"], info["v"]
    ok = n >= 20
    return np.array([[np.median(v[ok & (ph == q) & (lv[np.clip(n, 0, None)] == a)]) for a in range(4)]
                     for q in range(4)])


def model_window(params, dac, seed=None, nsym=508):
    """Per delay code, the model's symbol errors (noise-free unless seeded) on PRBS7 with these DAC codes, and
    the widest run of error-free codes (start, length)."""
    link = Link(params)
    _, _, lv = prbs7_symbols(nsym)
    errs = []
    for code in range(64):
        dec, info = link.sample(lv, dac, code, seed=seed)
        n = info["symbol"]
        ok = (n >= 20)
        want = lb.thermometer(lv[n[ok]])
        errs.append(int(np.sum(np.any(dec[ok] != want, axis=1))))
    start, length, _ = wordio.sweep_centre(dict(enumerate(errs)))
    return errs, start, length


@cocotb.test()
async def sequencer_timeouts(dut):
    """Steps that cannot finish end in their own time-outs with the right status."""
    p = synthetic.params()
    b = await bench(dut, p, source="zeros")
    fig = {}
    # ZQ with a comparator stuck low and a time-out shorter than its first search (94 comparisons of 14 cycles)
    b.zq_stuck = 0
    await b.write(lb.R_TO_ZQ, 600)
    st = await b.train(["zq"], max_words=20000, poll=16)
    fig["zq_fail"] = [st["fail_step"], st["fail_code"], st["words"]]
    ok_zq = st["fail"] and st["fail_step"] == 1 and st["fail_code"] == 1 and 600 <= st["words"] <= 700
    # threshold adaptation with nothing received: the reference never locks
    b.zq_stuck = None
    await b.write(lb.R_TO_THR, 400)
    st = await b.train(["threshold"], max_words=5000, poll=16)
    fig["thr_fail"] = [st["fail_step"], st["fail_code"], st["words"], st["fail_dq"]]
    ok_thr = (st["fail"] and st["fail_step"] == 2 and st["fail_code"] == 1 and 400 <= st["words"] <= 500
              and st["fail_dq"] == (1 << min(NDQ, 8)) - 1)
    # mission entry with nothing received: the marker never arrives
    await b.write(lb.R_TO_MIS, 300)
    st = await b.train(["mission"], max_words=5000, poll=16)
    fig["mis_fail"] = [st["fail_step"], st["fail_code"], st["words"]]
    ok_mis = st["fail"] and st["fail_step"] == 4 and st["fail_code"] == 1 and 300 <= st["words"] <= 400
    # no step enabled: straight to mission mode
    st = await b.train([], max_words=1000, poll=16)
    ok_none = bool(st["pass"])
    check("sequencer_timeouts", ok_zq and ok_thr and ok_mis and ok_none,
          f"ZQ {fig['zq_fail']} (want 1, 1, 600..700 words), threshold {fig['thr_fail']} (want 2, 1, 400..500, "
          f"all DQs), mission {fig['mis_fail']} (want 4, 1, 300..400), no steps -> pass {ok_none}", **fig)


@cocotb.test()
async def prbs7(dut):
    """Generator into checker through the serialisers (ideal loopback): no error; one injected error counted
    three times (self-synchronising checker); a thermometer bubble counted."""
    b = await bench(dut, None, source="loopback")
    await b.wait_words(64)
    await b.write(lb.R_CTRL, 2)                # clear counters
    await b.wait_words(200)
    r0 = (await b.results())["dq"]
    clean = all(d["errors"] == 0 and d["bubbles"] == 0 and d["words"] >= 190 for d in r0)
    # the transmitted symbols are a piece of PRBS7 (symbol k = bits 2k msb, 2k+1 lsb)
    _, _, ref = prbs7_symbols(127 * 3)
    sent = np.concatenate(b.tx_hist[0][-8:])
    s = "".join(map(str, ref))
    in_seq = "".join(map(str, sent)) in s
    await b.write(lb.R_CTRL, 4)                # inject one bit error on every DQ
    await b.wait_words(40)
    r1 = (await b.results())["dq"]
    injected = [d["errors"] - e["errors"] for d, e in zip(r1, r0)]
    # a bubble on DQ 0: the mid decision of a level-0 or level-3 symbol flipped (010 or 101)
    b.flip = 0
    await b.wait_words(40)
    r2 = (await b.results())["dq"]
    bub = r2[0]["bubbles"] - r1[0]["bubbles"]
    fig = {"errors_clean": [d["errors"] for d in r0], "words": r0[0]["words"], "tx_is_prbs7": in_seq,
           "injected_counted": injected, "bubbles_added": bub, "bubble_errors": r2[0]["errors"] - r1[0]["errors"]}
    ok = clean and in_seq and all(x == 3 for x in injected) and bub == 1 and fig["bubble_errors"] > 0
    check("prbs7", ok, f"clean errors {fig['errors_clean']}, tx PRBS7 {in_seq}, injected counted {injected} "
          f"(want 3 each), bubble added {bub} (want 1), errors with it {fig['bubble_errors']} (want > 0)", **fig)


async def run_zq(dut, r_zq):
    p = synthetic.params(r_zq=r_zq)
    b = await bench(dut, p, source="off")
    st = await b.train(["zq"], max_words=40000, poll=64)
    res = await b.results()
    return p, b, st, res


def md_crossing(zq, rsel, base, b):
    """The real-valued code of pull-down b at which the pad, with the pull-ups in base and the resistor, crosses
    reference rsel (KCL on the model's ZQ path; 31 if it does not within the range)."""
    from scipy.optimize import brentq

    def f(c):
        codes = {k: 0 for k in lb.BRANCHES}
        codes.update(base)
        codes[b] = c
        on = {k: (k in base) or k == b for k in lb.BRANCHES}
        return zq.pad_voltage(codes, on) - (zq.refs_v[rsel] + zq.offset_v)
    lo, hi = f(0.0), f(float(zq.code_max))
    if lo * hi > 0:
        return float(zq.code_max if lo > 0 else 0)
    return float(brentq(f, 0.0, float(zq.code_max), xtol=1e-6))


@cocotb.test()
async def zq_calibration(dut):
    """ZQ codes and trim equal to the logic's loop run on the model (model/zq.py logic_loop), and the codes within
    one or two of the model's KCL solution."""
    fig, ok = {}, True
    for r in (50.0, 43.0, 58.0):
        p = synthetic.params(r_zq=r)
        b = lb.Bench(dut, NDQ, p, 1)
        b.source = "off"
        if r == 50.0:
            b.start_loops()
            await b.reset()
            bb = b
        else:
            bb.zq = b.zq
            await bb.reset()
        bb.zq_log.clear()
        st = await bb.train(["zq"], max_words=40000, poll=64)
        res = await bb.results()
        ref = solve_three_point(p)
        lp = logic_loop(bb.zq)
        got = res["zq"]
        ex = ref["exact"]
        # the pull-ups against the real-valued equations; the pull-downs against the KCL crossing with the
        # pull-ups that the logic applied (each pull-down is searched against those)
        md = {"md0": md_crossing(bb.zq, 0, {"mu0": got["mu0"]}, "md0"),
              "md1": md_crossing(bb.zq, 1, {"mu0": got["mu0"], "mu1": got["mu1"]}, "md1")}
        want = {"mu0": ex["C_MU0"], "mu1": ex["C_MU1"], "mu2": ex["C_MU2"], **md}
        d_kcl = {k: round(got[k] - want[k], 2) for k in lb.BRANCHES}
        same_loop = ({k: got[k] for k in lb.BRANCHES} == lp["codes"] and got["term_trim"] == lp["term_trim"]
                     and got["term_trim"] == ref["term_trim"])
        this = (st["pass"] and max(abs(v) for v in d_kcl.values()) <= 2 and same_loop
                and len(bb.zq_log) == lp["comparisons"])
        fig[f"r{r:g}"] = {"codes": got, "kcl": {k: round(v, 2) for k, v in want.items()},
                          "loop": dict(lp["codes"], term_trim=lp["term_trim"]), "diff_kcl": d_kcl,
                          "same_as_loop": same_loop, "counts": res["zq_counts"], "comparisons": len(bb.zq_log),
                          "loop_comparisons": lp["comparisons"], "words": st["words"],
                          "levels_mv": [round(1e3 * v, 2) for v in bb.zq.level_voltages(got)]}
        ok = ok and this
    check("zq_calibration", ok, "; ".join(f"{k}: codes {v['codes']} loop {v['loop']} KCL {v['kcl']}"
                                          for k, v in fig.items()), **fig)


@cocotb.test()
async def zq_beyond_range(dut):
    """A ZQ resistor beyond each end of the range (15 ohm and 200 ohm): the calibration stops at once at the
    search that saturates (fail code 3, far inside its time-out), and the codes and trim that it leaves are the
    ones that the logic's loop on the model gives (codes of searches that ran, clamped; the others at reset)."""
    fig, ok = {}, True
    to = 16384
    b = None
    for r in (15.0, 200.0):
        p = synthetic.params(r_zq=r)
        if b is None:
            b = await bench(dut, p, source="off")
        else:
            b.zq = lb.ZqPath(p)
            await b.reset()
        b.zq_log.clear()
        st = await b.train(["zq"], max_words=40000, poll=16)
        res = await b.results()
        lp = logic_loop(b.zq)
        got = res["zq"]
        same = ({k: got[k] for k in lb.BRANCHES} == lp["codes"] and got["term_trim"] == lp["term_trim"])
        # at once: the comparisons that the loop makes, 14 cycles each, and the sequencer's polling
        at_once = st["words"] <= 14 * lp["comparisons"] + 100
        this = (st["fail"] and st["fail_step"] == 1 and st["fail_code"] == 3 and not st.get("hung") and at_once
                and same and res["zq_sat"] != 0 and lp["sat_search"] is not None)
        fig[f"r{r:g}"] = {"status": [st["fail_step"], st["fail_code"], st["words"]], "codes": got,
                          "loop": dict(lp["codes"], term_trim=lp["term_trim"]), "same_as_loop": same,
                          "saturated_search": lp["sat_search"], "zq_sat": res["zq_sat"],
                          "counts": res["zq_counts"], "comparisons": len(b.zq_log), "sub": st["zq_sub"]}
        ok = ok and this
    check("zq_beyond_range", ok, "; ".join(
        f"{k}: status step {v['status'][0]} code {v['status'][1]} after {v['status'][2]} words (time-out {to}), "
        f"saturated {v['saturated_search']}, codes {v['codes']}, the loop's {v['loop']}" for k, v in fig.items()),
        **fig)


TRIM_STEP_V = 2.7e-3
# the trim at quick_config's settle 8 and win 16 (rtl/dq_offs_trim.sv): run-in, search, restore
TRIM_LEAD, TRIM_REST = 64, 128
TRIM_WORDS = TRIM_LEAD + 3 * 6 * (8 + 16) + TRIM_REST
TX_LAG_WORDS = 8      # words from the logic's word to the symbols that the bench reads (the 16:8 stage), at most


def trim_line(b):
    """What DQ 0 sent while its ctle_cal was high (the bench's per-word record): the number of words that cal was
    high; whether every symbol was level 1 from TX_LAG_WORDS words after cal rose to the search's end (the run-in and
    the search: the line held); whether the restore's words, from TX_LAG_WORDS after the search's end to cal's fall,
    carried more than one level (the line carrying data again before cal falls)."""
    cal = np.asarray(b.cal_words)
    hi = np.flatnonzero(cal)
    if hi.size == 0:
        return {"cal_words": 0, "held_ok": False, "restore_has_data": False}
    a, z = int(hi[0]), int(hi[-1]) + 1
    sent = np.asarray(b.sent_words)
    search_end = z - TRIM_REST
    held = sent[a + TX_LAG_WORDS:search_end]
    rest = sent[search_end + TX_LAG_WORDS:z]
    return {"cal_words": int(z - a) if np.all(cal[a:z]) else -1,
            "held_ok": bool(held.size and np.all(held == 1)),
            "restore_has_data": bool(rest.size and np.unique(rest).size > 1)}


@cocotb.test()
async def offset_trim(dut):
    """The trim leaves every slicer's threshold (offset, CTLE offset in cal, DAC at the cal code) within a step and a
    half of its input, on every DQ, with offsets of 20 mV sigma; the DAC registers are given back unchanged; ctle_cal
    is high for the run-in, the search and the restore (624 words), the line at level 1 through the first two and
    carrying data again through the restore (what DQ 0 sent, word by word)."""
    off = np.random.default_rng(17).normal(0.0, 0.020, (4, 3))
    cal_in = 1.5e-3
    p = synthetic.params(offsets=off, trim_step_v=TRIM_STEP_V, cal_input_v=cal_in)
    link = Link(p)
    b = await bench(dut, p, seed=13, source="model")
    await b.quick_config()
    before = (await b.results())["dq"][0]["dac"]
    st = await b.train(["trim"], max_words=4000, poll=16)
    res = await b.results()
    thr = np.asarray(p["dac"]["thr_v"])
    cal_code = 64
    worst, resid0 = 0.0, None
    for d in res["dq"]:
        tc = np.asarray(d["trim"])
        resid = thr[:, :, cal_code] + off + link.trim_shift(tc) - cal_in
        worst = max(worst, float(np.max(np.abs(resid))))
        resid0 = resid if resid0 is None else resid0
    want = np.clip(np.round(32 - (thr[:, :, cal_code] + off - cal_in) / TRIM_STEP_V), 0, 63)
    dq0 = np.asarray(res["dq"][0]["trim"])
    line = trim_line(b)
    ok = (bool(st["pass"]) and worst <= 1.5 * TRIM_STEP_V and res["dq"][0]["dac"] == before
          and line["cal_words"] == TRIM_WORDS and line["held_ok"] and line["restore_has_data"])
    check("offset_trim", ok, f"status pass {st['pass']} (step {st['fail_step']} code {st['fail_code']}) in "
          f"{st['words']} words; worst residual {worst * 1e3:.2f} mV over {NDQ} DQs x 12 slicers (limit 1.5 steps, "
          f"{1.5 * TRIM_STEP_V * 1e3:.2f} mV); DQ0 codes {dq0.tolist()} against the nearest {want.astype(int).tolist()}; "
          f"DAC registers {'kept' if res['dq'][0]['dac'] == before else 'changed'}; ctle_cal high {line['cal_words']} "
          f"words (want {TRIM_WORDS}), the line at level 1 through the run-in and search {line['held_ok']}, "
          f"data on it through the restore {line['restore_has_data']}",
          offsets_mv=(off * 1e3).round(2).tolist(), cal_input_mv=cal_in * 1e3, step_mv=TRIM_STEP_V * 1e3,
          codes_dq0=dq0.tolist(), nearest_dq0=want.astype(int).tolist(),
          residual_mv_dq0=(resid0 * 1e3).round(2).tolist(), worst_mv=worst * 1e3, words=st["words"])


@cocotb.test()
async def offset_trim_beyond_range(dut):
    """A slicer whose offset lies beyond the trim's range (+100 mV against -86 / +84 mV) ends at code 0: the step
    fails with fail step 7, fail code 5, and the DQ is named."""
    off = np.zeros((4, 3))
    off[2, 1] = 0.100
    p = synthetic.params(offsets=off, trim_step_v=TRIM_STEP_V)
    b = await bench(dut, p, seed=15, source="model")
    await b.quick_config()
    st = await b.train(["trim"], max_words=4000, poll=16)
    res = await b.results()
    code = res["dq"][0]["trim"][2][1]
    ok = (bool(st["fail"]) and st["fail_step"] == 7 and st["fail_code"] == 5 and code == 0
          and st["fail_dq"] == (1 << min(NDQ, 8)) - 1)
    check("offset_trim_beyond_range", ok, f"fail {st['fail']}, step {st['fail_step']}, code {st['fail_code']} "
          f"(want 7, 5), failing DQs {st['fail_dq']:#x}; slicer (2, mid) at trim code {code} (want 0)",
          status=[st["fail_step"], st["fail_code"]], fail_dq=st["fail_dq"], code=code)


@cocotb.test()
async def threshold_adaptation(dut):
    """Thresholds within a DAC step or two of the midpoints between the model's levels, slicer offsets differing."""
    off = np.random.default_rng(7).normal(0.0, 0.012, (4, 3))
    p = synthetic.params(offsets=off)
    b = await bench(dut, p, seed=3, source="model")
    await b.quick_config()
    st = await b.train(["threshold"], max_words=20000, poll=64)
    res = await b.results()
    thr = np.asarray(p["dac"]["thr_v"])
    lv = np.asarray(p["link"]["levels_v"])
    mid_dc = (lv[:3] + lv[1:]) / 2
    delay = res["dq"][0]["delay"]
    med = sampled_levels(p, delay)                     # (4 phases, 4 levels)
    mid = (med[:, :3] + med[:, 1:]) / 2                 # (4, 3): the sub-eyes' centres at each phase's instant
    step = float(np.mean(np.diff(thr[0, 0])))
    errs, errs_dc = [], []
    for d in res["dq"]:
        c = np.asarray(d["dac"])
        eff = np.array([[thr[q, t, c[q, t]] + off[q, t] for t in range(3)] for q in range(4)])
        errs.append(eff - mid)
        errs_dc.append(eff - mid_dc[None, :])
    errs = np.asarray(errs)
    worst = float(np.max(np.abs(errs)))
    ok = st["pass"] and worst <= 2 * step + 1e-6
    check("threshold_adaptation", ok, f"status {st['fail_step']}/{st['fail_code']} pass {st['pass']}, worst "
          f"threshold error {worst * 1e3:.2f} mV against the midpoints of the model's sampled levels (limit two DAC "
          f"steps, {2 * step * 1e3:.1f} mV); against the held levels' midpoints "
          f"{np.max(np.abs(errs_dc)) * 1e3:.1f} mV (residual ISI moves the sampled levels inwards)",
          sampled_levels_mv=(med * 1e3).round(2).tolist(), held_levels_mv=(lv * 1e3).round(2).tolist(),
          worst_mv=worst * 1e3, step_mv=step * 1e3, offsets_mv=(off * 1e3).round(2).tolist(),
          codes_dq0=res["dq"][0]["dac"], err_mv_dq0=(errs[0] * 1e3).round(2).tolist(), words=st["words"],
          trace_dq0=[[w, c.tolist()] for w, c, _ in b.block_log[::16]])


@cocotb.test()
async def delay_sweep(dut):
    """The sweep centres the window that the model says is open (after threshold adaptation)."""
    p = synthetic.params()
    b = await bench(dut, p, seed=5, source="model")
    await b.quick_config()
    st = await b.train(["threshold", "delay"], max_words=40000, poll=64)
    res = await b.results()
    fig, ok = {"status": [st["fail_step"], st["fail_code"], st["words"]]}, bool(st["pass"])
    for dq, d in enumerate(res["dq"]):
        ws, wl, centre = lb.sweep_centre(b.sweep[dq])
        if dq == 0:
            errs, m_start, m_len = model_window(p, np.asarray(d["dac"]))
            m_centre = None if m_start is None else m_start + (m_len - 1) / 2
            fig.update(model_errors=errs, model_window=[m_start, m_len], model_centre=m_centre,
                       logic_counts=[b.sweep[0].get(c) for c in range(64)])
            ok = ok and m_centre is not None and abs(d["delay"] - m_centre) <= 2
        fig[f"dq{dq}"] = {"delay": d["delay"], "window": [d["win_start"], d["win_len"]], "from_counts": centre}
        ok = ok and centre is not None and d["delay"] == centre and [d["win_start"], d["win_len"]] == [ws, wl]
    check("delay_sweep", ok, f"DQ0 delay {res['dq'][0]['delay']}, its window {fig['dq0']['window']}, centre of "
          f"its own counts {fig['dq0']['from_counts']}; model's window {fig['model_window']} centre "
          f"{fig['model_centre']}", **fig)


@cocotb.test()
async def delay_no_window(dut):
    """No open window at any delay code: the sweep fails plainly (status) and the code returns."""
    p = synthetic.params(slow_fraction=0.5, tau_slow_s=200e-12)
    dac = midpoint_codes(p)
    errs, m_start, m_len = model_window(p, dac)
    b = await bench(dut, p, seed=5, source="model")
    await b.quick_config()
    await override_dac(b, dac)
    for dq in range(NDQ):
        await b.write(lb.dq_reg(dq, 8), 32)                 # the delay code in use before the sweep
    st = await b.train(["delay"], max_words=20000, poll=64)
    res = await b.results()
    ok = (m_len == 0 and st["fail"] and st["fail_step"] == 3 and st["fail_code"] == 2
          and st["fail_dq"] == (1 << min(NDQ, 8)) - 1 and all(d["delay"] == 32 for d in res["dq"]))
    check("delay_no_window", ok, f"model's widest open window {m_len} codes; status step {st['fail_step']} code "
          f"{st['fail_code']} DQs {st['fail_dq']:#x}; delay codes {[d['delay'] for d in res['dq']]}",
          model_min_errors=min(errs), status=[st["fail_step"], st["fail_code"], st["fail_dq"]],
          logic_counts=[b.sweep[0].get(c) for c in range(64)])


@cocotb.test()
async def delay_min_window(dut):
    """A widest open window narrower than the minimum register (DLY_CFG[21:16], set to 63 here): the sweep fails
    plainly (fail code 2) and the code returns to the one in use before it."""
    p = synthetic.params()
    dac = sampled_midpoint_codes(p, 31)
    errs, m_start, m_len = model_window(p, dac)
    b = await bench(dut, p, seed=5, source="model")
    await b.quick_config(min_win=63)
    await override_dac(b, dac)
    for dq in range(NDQ):
        await b.write(lb.dq_reg(dq, 8), 32)
    st = await b.train(["delay"], max_words=20000, poll=64)
    res = await b.results()
    lens = [d["win_len"] for d in res["dq"]]
    ok = (0 < m_len < 63 and st["fail"] and st["fail_step"] == 3 and st["fail_code"] == 2
          and all(0 < n < 63 for n in lens) and all(d["delay"] == 32 for d in res["dq"]))
    check("delay_min_window", ok, f"model's widest open window {m_len} codes, the logic's {lens} (minimum 63); "
          f"status step {st['fail_step']} code {st['fail_code']}; delay codes {[d['delay'] for d in res['dq']]} "
          f"(want 32, the code before the sweep)", model_window=[m_start, m_len], logic_windows=lens,
          status=[st["fail_step"], st["fail_code"]])


@cocotb.test()
async def delay_window_end(dut):
    """An open window that runs into the end of the code range (a delay step of 0.5 ps, the eye centred at code
    50): the sweep measures it as far as the range goes, centres the code on what it saw, and says so (at_end)."""
    p = synthetic.params(delay_step_s=0.5e-12, center_code=50.0)
    dac = sampled_midpoint_codes(p, 50)
    errs, m_start, m_len = model_window(p, dac)
    b = await bench(dut, p, seed=5, source="model")
    await b.quick_config()
    await override_dac(b, dac)
    st = await b.train(["delay"], max_words=20000, poll=64)
    res = await b.results()
    fig, ok = {"status": [st["fail_step"], st["fail_code"]], "model_window": [m_start, m_len]}, bool(st["pass"])
    ok = ok and m_start is not None and m_start + m_len == 64
    for dq, d in enumerate(res["dq"]):
        ws, wl, centre = lb.sweep_centre(b.sweep[dq])
        fig[f"dq{dq}"] = {"delay": d["delay"], "window": [d["win_start"], d["win_len"]], "at_end": d["win_at_end"]}
        ok = (ok and centre is not None and d["delay"] == centre and [d["win_start"], d["win_len"]] == [ws, wl]
              and d["win_start"] + d["win_len"] == 64 and d["win_at_end"])
    check("delay_window_end", ok, f"model's window {fig['model_window']} (to code 63); DQ0 window "
          f"{fig['dq0']['window']} at_end {fig['dq0']['at_end']}, delay {fig['dq0']['delay']} (the centre of what it "
          f"saw)", **fig)


# the training at the registers' reset values, step by step (docs/registers.md; rtl/thr_adapt.sv,
# rtl/dq_dly_sweep.sv): words, against each step's time-out
RESET_LENGTHS = {"trim": (3 * 6 * (8 + 16), 1024, "3 thresholds x 6 bits x (8 settling + 16 counted words)"),
                 "threshold": (NDQ * 3 * 2 * 512, 32768, f"{NDQ} DQs x 3 thresholds x 2 levels x 512 words, and each "
                               f"DQ's lock"),
                 "delay": (64 * (8 + 32), 4096, "64 codes x (8 settling + 32 counted words), each sweep"),
                 "zq": (None, 16384, "comparisons x (8 settle + 6) cycles"),
                 "mission entry": (16 * (4 + 1), 256, "at most 16 offsets x (4 + 1) words")}
WORD_NS = 1e3 / 875.0


def step_lengths(steps, end_word):
    """[(state name, words)] from the bench's record of the sequencer's state changes [(word, state)]."""
    names = {1: "zq", 2: "threshold", 3: "delay", 4: "mission entry", 7: "trim"}
    out = []
    for (w, st), nxt in zip(steps, steps[1:] + [(end_word, None)]):
        if st in names:
            out.append((names[st], nxt[0] - w))
    return out


@cocotb.test()
async def mission_mode(dut):
    """Full training (ZQ, the offset trim, thresholds, delay, alignment) then mission words carried with no error."""
    p = synthetic.params(trim_step_v=TRIM_STEP_V)
    b = await bench(dut, p, seed=9, source="off")
    await b.quick_config()
    st = await b.train(["zq"], max_words=40000, poll=64)
    b.source = "model"
    st = await b.train(["trim", "threshold", "delay", "mission"], max_words=40000, poll=64)
    t_end = b.words
    rng = np.random.default_rng(11)
    sent, got = [], []
    for _ in range(160):
        w = [int(x) for x in rng.integers(0, 2 ** 32, NDQ, dtype=np.uint64)]
        b.dut.tx_word.value = sum(x << (32 * i) for i, x in enumerate(w))
        await b.wait_words(1)
        sent.append(w)
        v, ok_v = int(b.dut.rx_word.value), int(b.dut.rx_word_valid.value)
        got.append([(v >> (32 * i)) & 0xFFFFFFFF if (ok_v >> i) & 1 else None for i in range(NDQ)])
    lat, errors = None, None
    for L in range(1, 40):
        e = sum(1 for n in range(60, 160) for i in range(NDQ) if got[n][i] != sent[n - L][i])
        if errors is None or e < errors:
            lat, errors = L, e
    ok = st["pass"] and errors == 0
    lengths = step_lengths(b.steps, t_end)
    zq_cmp = len(b.zq_log)
    reset = []
    for name, n in lengths:
        rl, to, how = RESET_LENGTHS[name]
        rl = zq_cmp * 14 if name == "zq" else rl
        reset.append((name, rl, to, how))
        ok = ok and rl < to
    text = ", ".join(f"{name} {n} words ({n * WORD_NS / 1e3:.2f} us)" for name, n in lengths)
    text_r = ", ".join(f"{name} {rl} of {to} ({how})" for name, rl, to, how in reset)
    check("mission_mode", ok, f"status pass {st['pass']} (step {st['fail_step']} code {st['fail_code']}); "
          f"{errors} word errors in {100 * NDQ} words at a latency of {lat} words; the training at this bench's "
          f"quick registers: {text}, {sum(n for _, n in lengths)} words in all "
          f"({sum(n for _, n in lengths) * WORD_NS / 1e3:.2f} us at 875 MHz); at the reset values, words against "
          f"each step's time-out: {text_r}",
          word_errors=errors, words_compared=100 * NDQ, latency_words=lat,
          status=[st["fail_step"], st["fail_code"], st["words"]],
          training_words=[[name, n] for name, n in lengths],
          reset_words_vs_timeout=[[name, rl, to] for name, rl, to, _ in reset])


@cocotb.test(skip=os.environ.get("IPAM_TRAIN") is None)
async def train(dut):
    """verif/train.py's run: the configuration in $IPAM_TRAIN, the result to $IPAM_TRAIN_OUT."""
    from verif.train import run_in_cocotb
    await run_in_cocotb(dut, NDQ)

