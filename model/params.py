"""The model's parameters: what the block simulations of one corner hand to the peak-distortion model.

One dict (written as JSON by the benches that measure the blocks, blocks/), every value in SI units, every
figure from a simulation of that corner in the same bench run, or from a synthetic set (model/synthetic.py) for
the logic's own cases. Times are seconds, voltages volts, currents amperes.

    corner   str     corner name (or "synthetic: ...")
    vdd      float   supply of that corner
    source   str     which decks made it (for the record)

    zq:                                   the ZQ path: replica tx_driver on the ZQ pad, ZQ resistor, comparator
      v_pad          [N]     pad voltages of the branch I-V tables, 0..vdd, rising
      i_pu_full      [3][N]  current out of pull-up branch mu0, mu1, mu2 into the pad, branch at code code_max, at
                             each v_pad (the other branches off); the cell's conductance is proportional to its
                             code (segments are binary copies of one unit), so code c gives c/code_max of it
      i_md0_full     [N]     current from the pad into pull-down md0 at code code_max
      i_md1_full     [N]     the same for md1
      code_max       int     31 (5-bit segments)
      r_zq_ohm       float   the external ZQ resistor (a bench part, exact)
      refs_v         [3]     the comparator's references VDDQ/6, VDDQ/3, VDDQ/2 from its own ladder (rsel 0, 1, 2)
      comparator_offset_v float  input-referred offset: out = 1 when v(zq) > refs_v[rsel] + offset
      comparator_offsets_v [3]   (optional) the offset at each reference, which model/zq.py then uses
      term_v_pad     [M]     (optional, once rx_term has trim legs) pad voltages of the termination's I-V
      term_i         [T][M]  current into rx_term at trim code t = 0..T-1 at each term_v_pad
                             (both optional, but together; validate() checks their shapes when present)

    link:                                 TX serialisers and driver at the calibrated codes, pads, channel,
                                          rx_term, rx_ctle: the differential CTLE output outp - outn
      ui_s           float   one symbol, 1/14 GHz
      dt_s           float   sample step of the edge responses
      levels_v       [4]     CTLE output with level 0, 1, 2, 3 held for long (operating points), rising
      edges_v        [4][4][K]  edge responses of serialiser slot 0: edges_v[i][j][k] is the CTLE output k dt_s
                             after the nominal TX clock crossing that launches a transition from level i (held
                             for long) to level j, less levels_v[i]; edges_v[i][i] = 0; each settles on
                             levels_v[j] - levels_v[i] by its last sample (model/link.py checks it)
      slot_shift_s   [4][2]  slot k's edges against slot 0's: [k][0] for rising transitions (j > i), [k][1] for
                             falling ones (a symbol n goes out in slot n mod 4); every slot's
                             also carries the PRBS7 transitions' mean lag against the held edges (blocks/
                             tx_edges.py prbs_lags), slot 0's that lag alone
      driver_codes   {mu0 mu1 mu2 md0 md1: int}   the codes the edges were simulated with

    dac:
      thr_v          [4][3][K]   differential threshold (refp - refn) of phase p, threshold t (low, mid, high) at
                                 each code; K = DAC_CODES (128, 7 bits; validate checks it)
      vn_rms_v       float   (from the block benches) the rms noise of a threshold, refp - refn (.noise over the
                             band that a slicer sees, blocks/dac.py); the noise part takes it
    slicer:
      offset_v       [4][3]  input-referred offset of each slicer (decides 1 when x > thr + offset)
      aperture_s     float   the slicer's effective sampling instant after its clock's mid-swing crossing
      vn_rms_v       float   (from the block benches) the slicer's input-referred rms noise (its input devices'
                             noise through its own sampling function, blocks/slicer.py); the noise part takes it
      trim_step_v    float   (optional) the offset trim's step: trim code c (rx_slicer tr0..tr5, 0..TRIM_CODES-1)
                             adds trim_step_v (c - TRIM_ZERO) to each slicer's threshold (raising the code raises it)
      trim_v         [4][3][TRIM_CODES]  (optional) each slicer's own threshold shift at each trim code, used
                             instead of trim_step_v where given (the mismatch bench's slicers)
      cal_input_v    float   (optional, 0) the slicers' input (outp - outn) while rx_ctle's cal joins its inputs
                             on a steady line: the CTLE's own offset, against which the trim trains
    clock:
      path_delay_s   [64]    from the forwarded clock's rising crossing at the bench source to the rising mid-swing
                             crossing of the divider's ck0, at each delay code (channel pair, clk_rx, clk_delay,
                             clk_div2quad); the bench's forwarded clock rises together with the TX clock ck0
                             (plus fwd_clock_phase_s)
      fwd_clock_phase_s float  the bench's forwarded-clock edge after TX ck0 (a property of the bench)
      tx_ck0_s       float   a rising crossing of the TX ck0 in the model's time (whose origin is the crossing that
                             launches symbol 0 in slot 0): the forwarded edges from which path_delay_s counts rise
                             fwd_clock_phase_s after it, so that the model's phase p is the lane's slicer p (the
                             lane: T0 - TX_LAUNCH0, -11 UI, ck270 launching slot 0 three UI after a ck0 edge)
      phase_error_s  [4]     ck0, ck90, ck180, ck270 crossings less their ideal 0, 1, 2, 3 UI after ck0
      jitter_rms_s   float   the delay line's rms jitter from .noise
    noise:
      rj_rms_s       float   random jitter a path (0.6 ps: the specification's assumption)
      rj_paths       int     paths that add it (TX data and RX clock: 2)
      vn_rms_v       float   the rms input noise that the model adds to each sample (1 mV: the specification's
                             assumption, which its width row states; the rows' figures and the training take it)
      vn_input_rms_v float   (optional) the same input noise, as the first of the slice's terms (equal to vn_rms_v)
      vn_refdac_rms_v float  (optional) rx_refdac's output noise on the threshold: part dac's vn_rms_v
      vn_slicer_rms_v float  (optional) the slicer's input-referred noise: part slicer's vn_rms_v
      vn_slice_rms_v float   (optional) the root-sum-square of the three: the noise at a decision with the slice's
                             own, which the model's width with the slice's noise takes (model/report.py figures)
                             (the four come together or not at all; validate checks that they add up)
"""
import json

import numpy as np

# rx_refdac's code width: one binary code a threshold, bit 0 the least significant (codes 0..DAC_CODES - 1)
DAC_BITS = 7
DAC_CODES = 1 << DAC_BITS
# rx_term's trim width: t0..t4, bit 0 the least significant (codes 0..TERM_CODES - 1)
TERM_TRIM_BITS = 5
TERM_CODES = 1 << TERM_TRIM_BITS
TRIM_BITS = 6                   # rx_slicer's offset trim tr0..tr5 (rtl/dq_offs_trim.sv)
TRIM_CODES = 1 << TRIM_BITS
TRIM_ZERO = 32                  # zero trim at code 32 (cells/rx_slicer.sp: offset binary, a half-step pair)

REQUIRED = {
    "zq": ["v_pad", "i_pu_full", "i_md0_full", "i_md1_full", "code_max", "r_zq_ohm", "refs_v",
           "comparator_offset_v"],
    "link": ["ui_s", "dt_s", "levels_v", "edges_v", "slot_shift_s"],
    "dac": ["thr_v"],
    "slicer": ["offset_v", "aperture_s"],
    "clock": ["path_delay_s", "fwd_clock_phase_s", "tx_ck0_s", "phase_error_s", "jitter_rms_s"],
    "noise": ["rj_rms_s", "rj_paths", "vn_rms_v"],
}
# the terms of noise.vn_rms_v (optional: together or not at all)
NOISE_TERMS = ("vn_input_rms_v", "vn_refdac_rms_v", "vn_slicer_rms_v")
SHAPES = {
    ("zq", "i_pu_full"): (3, None), ("zq", "refs_v"): (3,), ("link", "levels_v"): (4,),
    ("link", "edges_v"): (4, 4, None), ("link", "slot_shift_s"): (4, 2), ("dac", "thr_v"): (4, 3, DAC_CODES),
    ("slicer", "offset_v"): (4, 3), ("slicer", "trim_v"): (4, 3, TRIM_CODES),
    ("clock", "path_delay_s"): (64,), ("clock", "phase_error_s"): (4,),
}


class ParamsError(ValueError):
    pass


def validate(p, parts=None):
    """Check that the parts named (default: all) are present, finite and of the right shapes; return p."""
    if "vdd" not in p:
        raise ParamsError("params: no vdd")
    for part in parts or REQUIRED:
        if part not in p:
            raise ParamsError(f"params: no part {part!r}")
        for key in REQUIRED[part]:
            if key not in p[part]:
                raise ParamsError(f"params: {part}.{key} is missing")
            a = np.asarray(p[part][key], dtype=float)
            if not np.all(np.isfinite(a)):
                raise ParamsError(f"params: {part}.{key} is not finite")
            want = SHAPES.get((part, key))
            if want and (a.ndim != len(want) or any(w is not None and w != s for w, s in zip(want, a.shape))):
                raise ParamsError(f"params: {part}.{key} has shape {a.shape}, want {want}")
    if "slicer" in (parts or REQUIRED):
        for key in ("trim_step_v", "trim_v", "cal_input_v"):
            if key in p["slicer"]:
                a = np.asarray(p["slicer"][key], dtype=float)
                want = SHAPES.get(("slicer", key), ())
                if not np.all(np.isfinite(a)) or a.shape != want:
                    raise ParamsError(f"params: slicer.{key} is not finite or has shape {a.shape}, want {want}")
    if "noise" in (parts or REQUIRED):
        nz = p["noise"]
        have = [k for k in NOISE_TERMS if k in nz]
        if have:
            if len(have) != len(NOISE_TERMS):
                raise ParamsError(f"params: noise has {have} of its terms {list(NOISE_TERMS)}: all or none")
            t = np.array([nz[k] for k in NOISE_TERMS], dtype=float)
            if not np.all(np.isfinite(t)) or np.any(t < 0):
                raise ParamsError(f"params: noise terms {dict(zip(NOISE_TERMS, t))} are not finite and >= 0")
            rss = float(np.sqrt(np.sum(t ** 2)))
            if "vn_slice_rms_v" not in nz or abs(float(nz["vn_slice_rms_v"]) - rss) > 1e-9 * max(rss, 1e-12):
                raise ParamsError(f"params: noise.vn_slice_rms_v {nz.get('vn_slice_rms_v')!r} is not the "
                                  f"root-sum-square of its terms ({rss!r})")
            if float(nz["vn_input_rms_v"]) != float(nz["vn_rms_v"]):
                raise ParamsError(f"params: noise.vn_input_rms_v {nz['vn_input_rms_v']!r} is not vn_rms_v "
                                  f"{nz['vn_rms_v']!r} (the input noise that the model adds)")
        elif "vn_slice_rms_v" in nz:
            raise ParamsError("params: noise.vn_slice_rms_v without its terms")
    if "zq" in (parts or REQUIRED):
        n = len(p["zq"]["v_pad"])
        for key in ("i_md0_full", "i_md1_full"):
            if len(p["zq"][key]) != n:
                raise ParamsError(f"params: zq.{key} has {len(p['zq'][key])} points, v_pad {n}")
        if np.asarray(p["zq"]["i_pu_full"]).shape[1] != n:
            raise ParamsError("params: zq.i_pu_full does not match v_pad")
        if np.any(np.diff(p["zq"]["v_pad"]) <= 0):
            raise ParamsError("params: zq.v_pad does not rise")
        z = p["zq"]
        if ("term_v_pad" in z) != ("term_i" in z):
            raise ParamsError("params: zq.term_v_pad and zq.term_i come together or not at all")
        if "term_i" in z:
            tv = np.asarray(z["term_v_pad"], dtype=float)
            ti = np.asarray(z["term_i"], dtype=float)
            if tv.ndim != 1 or ti.ndim != 2 or ti.shape[1] != tv.size:
                raise ParamsError(f"params: zq.term_i has shape {ti.shape}, want [T][{tv.size}]")
            if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))) or np.any(np.diff(tv) <= 0):
                raise ParamsError("params: zq.term_v_pad/term_i are not finite or term_v_pad does not rise")
    return p


def load(path, parts=None):
    with open(path) as fh:
        return validate(json.load(fh), parts)


def save(p, path):
    def plain(x):
        if isinstance(x, dict):
            return {k: plain(v) for k, v in x.items()}
        if isinstance(x, (list, tuple)):
            return [plain(v) for v in x]
        if isinstance(x, np.ndarray):
            return plain(x.tolist())
        if isinstance(x, np.generic):
            return x.item()
        return x
    with open(path, "w") as fh:
        json.dump(plain(p), fh, indent=1)
