"""The model's figures at trained codes: what the `blocks` bench prints (figures) and the model's side of the
lane comparison (compare_lane).

Every error rate and every figure at a rate is a model estimate, with the noise and jitter that the statistical
eye assumes (model/stateye.py; assumptions() says which); worst-case figures are peak-distortion (model/pda.py);
pattern figures are the model's noise-free waveform on the symbols given, sampled where the slicers sample.
"""
import numpy as np

from measure import eye as eyemargin, pam4, prbs
from model import pda
from model.link import Link
from model.stateye import StatEye

TARGET = 1e-12
NAMES = ("low", "mid", "high")


def figures(params, dac_codes, delay_code, target=TARGET, stat=None):
    """Model figures at the trained DAC codes (4 x 3) and delay code, slicer by slicer: phase p samples the
    symbols of serialiser slot Link.slot(code, p) at its trained instant Link.tau(code, p), each of its three
    slicers at its trained threshold (DAC output at its code plus its offset).

      subeye_width_ui            the worst of the twelve slicers' widths at the target rate (1e-12): the span of
                                 open instants at the slicer's own threshold that holds its own instant (UI)
      subeye_width_worst_phase, subeye_width_worst   which slicer that is (phase; sub-eye 0 low, 1 mid, 2 high)
      subeye_width_p{p}_{low,mid,high}_ui, ..._left_ps, ..._right_ps   each slicer's width and margins
      subeye_width_fixed_threshold_ui   for reference: the worst over phases and sub-eyes of the widest span at
                                 one fixed threshold (the best such threshold of each sub-eye)
      subeye_width_contour_ui    for reference: the worst of the contour's spans (the best threshold anew at
                                 every instant: the bathtub's width)
      subeye{i}_height_1e12_mv   statistical height at the target at the slicers' instants, worst of the phases
      pda_subeye{i}_height_mv    peak-distortion height at the slicers' instants, worst of the phases
      pda_subeye{i}_width_ui     peak-distortion width around the best phase, worst of the slots
      sampling_phase_p{p}_ui     phase p's instant less the main cursor's, in UI (-0.5..0.5)
      sampling_offset_from_centre_ui   the worst slicer's instant less the centre of its open span (UI)
      ber_estimate               the estimated error rate at the trained instants and thresholds, worst of the
                                 twelve slicers; ber_estimate_log10
      ber_assumptions            (text) the noise and jitter assumed; ber_note (text)
      subeye_width_slice_noise_ui, ber_estimate_slice_noise_log10, noise_slice_mv   where the parameter set has
                                 the slice's own noise (noise.vn_slice_rms_v: the input noise, rx_refdac's and the
                                 slicer's): the worst slicer's width and the worst error rate with it (estimates)
    """
    lk = params if isinstance(params, Link) else Link(params)
    se = stat or StatEye(lk)
    thr = lk.thresholds(dac_codes)
    out = {}
    slots = [lk.slot(delay_code, p) for p in range(4)]
    taus = [lk.tau(delay_code, p) for p in range(4)]
    worst = (np.inf, None, None, None)
    bers = []
    for p in range(4):
        sw = se.slicer_widths(slots[p], taus[p], thr[p], target)
        for i, name in enumerate(NAMES):
            w = sw[i]
            out[f"subeye_width_p{p}_{name}_ui"] = float(w["width_ui"])
            out[f"subeye_width_p{p}_{name}_left_ps"] = 1e12 * float(w["left_s"])
            out[f"subeye_width_p{p}_{name}_right_ps"] = 1e12 * float(w["right_s"])
            if w["width_ui"] < worst[0]:
                worst = (w["width_ui"], p, i, w)
        out[f"slot_p{p}"] = int(slots[p])
        bers.append(se.bers(slots[p], taus[p], thr[p]))
    out["subeye_width_ui"] = float(worst[0])
    out["subeye_width_worst_phase"] = int(worst[1])
    out["subeye_width_worst"] = int(worst[2])
    out["subeye_width_worst_left_ps"] = 1e12 * float(worst[3]["left_s"])
    out["subeye_width_worst_right_ps"] = 1e12 * float(worst[3]["right_s"])
    fixed = [se.fixed_threshold_widths(target, slot=slots[p]) for p in range(4)]
    contour = [se.widths(target, slot=slots[p])[0] for p in range(4)]
    out["subeye_width_fixed_threshold_ui"] = float(min(w for f in fixed for w, _ in f))
    out["subeye_width_contour_ui"] = float(min(min(c) for c in contour))
    for i in range(3):
        out[f"subeye{i}_width_fixed_threshold_ui"] = float(min(f[i][0] for f in fixed))
        out[f"subeye{i}_width_contour_ui"] = float(min(c[i] for c in contour))
    h_stat = np.array([se.heights(slots[p], taus[p], target) for p in range(4)])      # (4 phases, 3 sub-eyes)
    h_pda = np.array([pda.worst_case(lk, taus[p], slots[p])["heights_v"] for p in range(4)])
    for i in range(3):
        out[f"subeye{i}_height_1e12_mv"] = float(1e3 * h_stat[:, i].min())
        out[f"pda_subeye{i}_height_mv"] = float(1e3 * h_pda[:, i].min())
    out["subeye_height_1e12_worst_mv"] = float(1e3 * h_stat.min())
    out["pda_height_worst_mv"] = float(1e3 * h_pda.min())
    wc = [pda.worst_case_eye(lk, slot=s_) for s_ in sorted(set(slots))]
    for i in range(3):
        out[f"pda_subeye{i}_width_ui"] = float(min(w["widths_ui"][i] for w in wc))
    out["pda_width_worst_ui"] = float(min(w["worst_width_ui"] for w in wc))
    for p in range(4):
        out[f"sampling_phase_p{p}_ui"] = float((taus[p] - lk.t_main) / lk.ui)
    out["sampling_phase_ui"] = out["sampling_phase_p0_ui"]
    w = worst[3]
    out["sampling_offset_from_centre_ui"] = float(0.5 * (w["left_s"] - w["right_s"]) / lk.ui) \
        if worst[0] > 0 else float("nan")
    # the same slicers with the slice's own noise at a decision (rx_refdac's and the slicer's beside the input
    # noise: params noise.vn_slice_rms_v), where the parameter set has it; the rows take the specification's
    if not isinstance(params, Link) and "vn_slice_rms_v" in params.get("noise", {}):
        vs = float(params["noise"]["vn_slice_rms_v"])
        se_s = StatEye(lk, vn_v=vs)
        ws, bs = [], []
        for p in range(4):
            sw = se_s.slicer_widths(slots[p], taus[p], thr[p], target)
            ws += [float(w["width_ui"]) for w in sw]
            bs.append(se_s.bers(slots[p], taus[p], thr[p]))
        out["subeye_width_slice_noise_ui"] = float(min(ws))
        out["ber_estimate_slice_noise_log10"] = float(np.log10(max(np.max(bs), 1e-300)))
        out["noise_slice_mv"] = 1e3 * vs
    ber = np.array(bers)
    out["ber_estimate"] = float(ber.max())
    out["ber_estimate_log10"] = float(np.log10(max(ber.max(), 1e-300)))
    out["ber_assumptions"] = se.assumptions()
    out["ber_note"] = ("estimated error rate of the worst of the twelve slicers at its trained threshold and instant "
                       "(of the symbols of its sub-eye's two levels); an estimate of the model, not a measurement")
    return out


def pattern_at_instants(params, levels, t_s, symbols, offsets_s=None, firsts=None):
    """The model's noise-free samples of `levels` at the instants t_s (model time: symbol 0 launched at 0), the
    sample at t_s[k] being of symbol symbols[k], shifted by each offset: heights (n_offsets, 3) of the sub-eyes
    over those samples (measure.pam4.subeye_heights), and the samples at offset 0.

    firsts (a lane run in segments, lane/run_lane.py; default all 0): the sample of symbols[k] comes from the run of
    its segment, which sent the stream from symbol firsts[k] on from its own start, so its model waveform is that
    of levels[firsts[k]:] at the segment's own time t_s[k] - firsts[k] UI (its history before the segment's first
    symbol is the run's own start, not the stream's earlier symbols). The samples of all segments are pooled for
    the heights."""
    lk = params if isinstance(params, Link) else Link(params)
    lv = np.asarray(levels, dtype=int)
    t = np.asarray(t_s, dtype=float)
    k = np.asarray(symbols, dtype=int)
    f = np.zeros(k.shape, dtype=int) if firsts is None else np.asarray(firsts, dtype=int)
    if t.shape != k.shape or f.shape != k.shape or t.ndim != 1 or t.size == 0 or np.any(f < 0) \
            or np.any(k < f) or np.any(k >= lv.size):
        raise ValueError("instants, symbols and segment starts must be 1-D arrays of one length, each symbol among "
                         "those its segment sent")
    offs = np.zeros(1) if offsets_s is None else np.asarray(offsets_s, dtype=float)
    groups = [(np.nonzero(f == g)[0], int(g)) for g in np.unique(f)]

    def samples(o):
        x = np.empty(t.size)
        for idx, g in groups:
            x[idx] = lk.waveform(lv[g:], t[idx] - g * lk.ui + o)
        return x
    X = np.array([samples(o) for o in offs])
    hs = [pam4.subeye_heights(x, lv[k]) for x in X]
    return {"heights_v": np.array(hs), "offsets_s": offs, "samples_v": samples(0.0), "samples_at_offsets_v": X}


def analyse_phase_margins(X, labels, offsets):
    """lane/analyse.py phase_margins (the lane's own margin method), imported where it is used."""
    from lane.analyse import phase_margins
    return phase_margins(X, labels, offsets)


def segment_firsts(eye):
    """Each compared symbol's segment's first stream symbol, from a lane eye's "segments" (lane/analyse.py
    evaluate_segments: in stream order, each with its compared count); all 0 for an eye without segments."""
    n = len(eye["symbols"])
    segs = eye.get("segments")
    if not segs:
        return np.zeros(n, dtype=int)
    counts = [int(sg["compared"]) for sg in segs]
    if sum(counts) != n or any(c <= 0 for c in counts):
        raise ValueError(f"the lane eye's segments hold {sum(counts)} compared symbols, its symbols {n}")
    return np.repeat([int(sg["first_symbol"]) for sg in segs], counts)


DATA_DELAY_FIRST, DATA_DELAY_LAST_BACK = 16, 12    # lane/analyse.py data_delay's window of sent symbols
DATA_DELAY_STEP = 1e-12                            # and its search step


def model_data_delay(lk, levels):
    """The delay from a symbol's launch to its main cursor in the model's waveform, found as the lane finds its
    own (measure.pam4.data_delay over symbols 16 .. n - 12 of `levels`, taus 0 .. 8 UI in 1 ps steps), with the
    model's time origin at symbol 0's launch. Returns seconds."""
    levels = np.asarray(levels, dtype=int)
    k0, k1 = DATA_DELAY_FIRST, levels.size - DATA_DELAY_LAST_BACK
    if k1 - k0 < 8:
        raise ValueError(f"{levels.size} symbols are too few to find the model's data delay")
    taus = np.arange(0.0, 8 * lk.ui, DATA_DELAY_STEP)
    grid = np.arange(0.0, (k1 + 9) * lk.ui, 0.25e-12)
    y = lk.waveform(levels, grid)
    d, _ = pam4.data_delay(grid, y, k0 * lk.ui, levels[k0:k1], taus)
    return d


def compare_lane(params, dac_codes, delay_code, lane_figures, levels=None):
    """The model against the transistor lane, like for like: the model's waveform at the lane's own sampling
    instants (each compared symbol's phase clock crossing plus the aperture, from lane_figures["eye"], moved to
    the model's time by the lane's TX_LAUNCH0, t_launch0_s), on the same symbols (for a lane in segments, each
    symbol in its own segment's pattern and time: pattern_at_instants' firsts), scanned over the lane's own
    offsets; each sub-eye's height at the instants and width (left + right margin, measure/eye.py) against the
    lane's same sub-eye.

      height_model_error_pct, width_model_error_pct   the largest |model - transistors| / transistors over the
                                 three sub-eyes (the rows' figures)
      model_subeye_{low,mid,high}_mv, ..._width_ui, height_error_{name}_pct, width_error_{name}_pct
      model_subeye_{name}_p{p}_mv and lane_subeye_{name}_p{p}_mv   the same heights phase by phase (printed)
      model_instant_offset_p{p}_ps   the model's own sampling instant of phase p (its clock model at delay_code)
                                 less the lane's slicer p's (phase_offsets), less its whole UIs; and
                                 model_instant_offset_worst_ps; model_phase_rotation_ui: those whole UIs modulo 4 UI
                                 (-1, 0, 1 or 2; 0 where the model's phase p is slicer p)
      model_error_rms_mv, model_error_worst_mv, model_error_mean_mv, model_error_level{a}_mean_mv   the model's
                                 noise-free sample less the lane's CTLE output at the lane's instant, symbol by symbol
                                 over the compared symbols (rms, worst, mean, mean by the symbol's level)
      model_subeye_{name}_p{p}_left_ps / _right_ps, margin_error_{name}_p{p}_{left,right}_ps   each phase's
                                 sub-eye margins on its own symbols (lane/analyse.py phase_margins, the lane's method),
                                 and the model's less the lane's; margin_error_worst_ps (the largest in size, signed)
                                 with its phase, sub-eye and side (0 left, 1 right)
      model_data_delay_ps, model_data_delay_minus_lane_ps   where the lane gives data_delay_ps: the model's data
                                 delay found by the lane's own method (model_data_delay), and it less the lane's

    levels default to the lane's PRBS7 stream (seed 0x7F) of its stream_symbols (a lane run in segments) or
    symbols_sent symbols. A missing figure, a missing eye
    or a sub-eye of zero height or width in the lane is an error, never a silent pass."""
    for k in ("symbols_sent", "eye"):
        if k not in lane_figures:
            raise KeyError(f"the lane's figures have no {k!r}")
    eye = lane_figures["eye"]
    for k in ("instants", "symbols", "labels", "phase", "offsets", "t_launch0_s"):
        if k not in eye:
            raise KeyError(f"the lane's eye has no {k!r}")
    if levels is None:
        n = lane_figures.get("stream_symbols", lane_figures["symbols_sent"])
        levels = prbs.prbs7_symbols(int(n), seed=0x7F)[2]
    levels = np.asarray(levels, dtype=int)
    sym = np.asarray(eye["symbols"], dtype=int)
    if np.any(sym < 0) or np.any(sym >= levels.size) or not np.array_equal(levels[sym], np.asarray(eye["labels"])):
        raise ValueError("the lane's compared symbols are not those of the pattern given")
    lk = Link(params)
    t_model = np.asarray(eye["instants"], dtype=float) - float(eye["t_launch0_s"])
    offsets = np.asarray(eye["offsets"], dtype=float)
    # a lane in segments: each symbol's model sample from its own segment's pattern and time (like for like)
    r = pattern_at_instants(lk, levels, t_model, sym, offsets, firsts=segment_firsts(eye))
    i0 = int(np.nonzero(offsets == 0)[0][0])
    left, right = eyemargin.margins(offsets, r["heights_v"])
    out = {}
    errs_h, errs_w = [], []
    for i, name in enumerate(NAMES):
        m_h = 1e3 * float(r["heights_v"][i0][i])
        m_w = (left[i] + right[i]) / lk.ui
        t_h = float(lane_figures[f"subeye_{name}_mv"])
        t_w = 1e-12 * (float(lane_figures[f"subeye_{name}_left_ps"]) + float(lane_figures[f"subeye_{name}_right_ps"]))
        t_w /= lk.ui
        if t_h <= 0 or t_w <= 0:
            raise ValueError(f"the lane's {name} sub-eye is closed: no relative agreement can be formed")
        out[f"model_subeye_{name}_mv"] = m_h
        out[f"model_subeye_{name}_width_ui"] = m_w
        out[f"model_subeye_{name}_left_ps"] = 1e12 * left[i]
        out[f"model_subeye_{name}_right_ps"] = 1e12 * right[i]
        out[f"height_error_{name}_pct"] = 100.0 * abs(m_h - t_h) / t_h
        out[f"width_error_{name}_pct"] = 100.0 * abs(m_w - t_w) / t_w
        errs_h.append(out[f"height_error_{name}_pct"])
        errs_w.append(out[f"width_error_{name}_pct"])
    out["height_model_error_pct"] = float(max(errs_h))
    out["width_model_error_pct"] = float(max(errs_w))
    out["height_model_error_worst"] = int(np.argmax(errs_h))
    out["width_model_error_worst"] = int(np.argmax(errs_w))
    out["model_pattern_height_worst_mv"] = float(min(out[f"model_subeye_{n}_mv"] for n in NAMES))
    out["model_pattern_width_worst_ui"] = float(min(out[f"model_subeye_{n}_width_ui"] for n in NAMES))
    # phase by phase at the instants
    ph = np.asarray(eye["phase"], dtype=int)
    x_lane = np.asarray(eye.get("samples", []), dtype=float)
    for p in range(4):
        sel = ph == p
        if not np.any(sel):
            continue
        hm = pam4.subeye_heights(r["samples_v"][sel], levels[sym[sel]])
        for i, name in enumerate(NAMES):
            out[f"model_subeye_{name}_p{p}_mv"] = 1e3 * float(hm[i])
        if x_lane.size == ph.size:
            hl = pam4.subeye_heights(x_lane[sel], levels[sym[sel]])
            for i, name in enumerate(NAMES):
                out[f"lane_subeye_{name}_p{p}_mv"] = 1e3 * float(hl[i])
    # symbol by symbol at the instants: the model's noise-free sample less the lane's CTLE output there
    if x_lane.size != ph.size:
        raise KeyError("the lane's eye has no 'samples' of its compared symbols")
    err = r["samples_v"] - x_lane
    out["model_error_rms_mv"] = 1e3 * float(np.sqrt(np.mean(err ** 2)))
    out["model_error_worst_mv"] = 1e3 * float(err[np.argmax(np.abs(err))])
    out["model_error_mean_mv"] = 1e3 * float(np.mean(err))
    for a in range(4):
        sel = levels[sym] == a
        if np.any(sel):
            out[f"model_error_level{a}_mean_mv"] = 1e3 * float(np.mean(err[sel]))
    # margin by margin: each phase's three sub-eyes, left and right, model against lane (the lane's own phase
    # margins, lane/analyse.py phase_margins, on the same symbols and offsets)
    errs = []
    for p in range(4):
        sel = ph == p
        if not np.any(sel):
            raise ValueError(f"the lane compared no symbol of phase {p}")
        ml, mr = analyse_phase_margins(r["samples_at_offsets_v"][:, sel], levels[sym[sel]], offsets)
        for i, name in enumerate(NAMES):
            out[f"model_subeye_{name}_p{p}_left_ps"] = 1e12 * ml[i]
            out[f"model_subeye_{name}_p{p}_right_ps"] = 1e12 * mr[i]
            for side, m in (("left", ml[i]), ("right", mr[i])):
                key = f"subeye_{name}_p{p}_{side}_ps"
                if key not in lane_figures:
                    raise KeyError(f"the lane's figures have no {key!r}")
                e = 1e12 * m - float(lane_figures[key])
                out[f"margin_error_{name}_p{p}_{side}_ps"] = e
                errs.append((abs(e), e, p, i, side))
    worst = max(errs)
    out["margin_error_worst_ps"] = worst[1]
    out["margin_error_worst_phase"] = worst[2]
    out["margin_error_worst_subeye"] = worst[3]
    out["margin_error_worst_side"] = 0 if worst[4] == "left" else 1
    # the model's data timing against the lane's: the lane's own method (lane/analyse.py data_delay, the sent
    # symbols' correlation with the CTLE output over the same stream symbols) on the model's waveform, whose time
    # origin is stream symbol 0's launch
    if "data_delay_ps" in lane_figures:
        d_model = model_data_delay(lk, levels)
        out["model_data_delay_ps"] = 1e12 * d_model
        out["model_data_delay_minus_lane_ps"] = 1e12 * d_model - float(lane_figures["data_delay_ps"])
    # the model's own instants against the lane's, phase by phase (phase_offsets: the model's phase p against the
    # lane's slicer p, never matched by symbol, so that names rotated by a UI show)
    offs = phase_offsets(lk, delay_code, t_model, ph)
    rot = phase_rotation_ui(offs, lk.ui)
    rest = offs - np.rint(offs / lk.ui) * lk.ui            # each phase's offset less its whole UIs
    for p in range(4):
        out[f"model_instant_offset_p{p}_ps"] = 1e12 * rest[p]
    out["model_instant_offset_worst_ps"] = 1e12 * float(rest[np.argmax(np.abs(rest))])
    out["model_phase_rotation_ui"] = rot
    return out


def phase_offsets(lk, delay_code, t_lane, phase):
    """The model's sampling instant of phase p less the lane's slicer p's (median over the lane's compared
    instants t_lane of that phase, model time), each difference taken modulo one 3.5 GHz period (4 UI) into
    (-2, 2] UI: [4] seconds. A phase with no instant is an error. The model's phase p is the lane's slicer p where
    every offset lies within half a UI (phase_rotation_ui 0); a whole UI or more means that the two name their
    phases apart."""
    t_lane = np.asarray(t_lane, dtype=float)
    phase = np.asarray(phase, dtype=int)
    if t_lane.shape != phase.shape or t_lane.ndim != 1:
        raise ValueError("the lane's instants and phases must be 1-D arrays of one length")
    tm, _ = lk.instants(delay_code, 4)
    period = 4 * lk.ui
    out = np.zeros(4)
    for p in range(4):
        sel = phase == p
        if not np.any(sel):
            raise ValueError(f"the lane compared no symbol of phase {p}: the phases can not be matched")
        d = tm[p] - t_lane[sel]
        d = d[0] + (d - d[0] + period / 2) % period - period / 2     # one branch: none split across +-2 UI
        m = float(np.median(d)) % period
        out[p] = m - period if m > period / 2 else m
    return out


def phase_rotation_ui(offsets_s, ui):
    """How many UI the model's phase names sit from the lane's: the whole UIs of the phases' offsets
    (phase_offsets), modulo the 4 UI of a 3.5 GHz period (so that -2 and +2 UI are one rotation), which must agree
    between the four phases (else an error: no one rotation names them); -1, 0, 1 or 2, 0 where the model's phase p
    is the lane's slicer p."""
    k = np.rint(np.asarray(offsets_s, dtype=float) / ui).astype(int) % 4
    if k.shape != (4,) or np.any(k != k[0]):
        raise ValueError(f"the phases' offsets {np.asarray(offsets_s) * 1e12} ps are not one rotation")
    return int(k[0]) - 4 if k[0] == 3 else int(k[0])
