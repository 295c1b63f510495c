"""The model's figures at trained codes: what the `blocks` bench prints (figures) and the model's side of the
lane comparison (compare_lane).

Every error rate and every figure at a rate is a model estimate, with the noise and jitter that the statistical
eye assumes (model/stateye.py; assumptions() says which); worst-case figures are peak-distortion (model/pda.py);
pattern figures are the model's noise-free waveform on the symbols given, sampled where the slicers sample.
"""
import numpy as np

from measure import pam4, prbs
from model import pda
from model.link import Link
from model.stateye import StatEye

TARGET = 1e-12
NAMES = ("low", "mid", "high")


def _thresholds(lk, dac_codes):
    codes = np.asarray(dac_codes)
    if codes.shape != (4, 3):
        raise ValueError(f"dac codes must be 4 x 3, got shape {codes.shape}")
    return np.array([[lk.thr_v[p][t][int(codes[p][t])] + lk.offset_v[p][t] for t in range(3)] for p in range(4)])


def figures(params, dac_codes, delay_code, target=TARGET, stat=None):
    """Model figures at the trained DAC codes (4 x 3) and delay code:

      subeye_width_ui            statistical width at the target rate (1e-12), worst of the three sub-eyes (UI)
      subeye_width_worst         which sub-eye that is (0 low, 1 mid, 2 high)
      subeye{i}_width_ui         each sub-eye's statistical width at the target
      subeye{i}_height_1e12_mv   statistical height at the target at the sampling phase, worst of the four phases
      subeye_height_1e12_worst_mv
      pda_subeye{i}_height_mv    peak-distortion (worst-case) height at the sampling phase, worst of the phases
      pda_height_worst_mv
      pda_subeye{i}_width_ui     peak-distortion width; pda_width_worst_ui
      sampling_phase_ui          ck0's sampling instant in the UI, from the main cursor's instant (0 = the peak
                                 of the pulse; -0.5..0.5); sampling_phase_p{p}_ui for each phase
      sampling_offset_from_centre_ui   ck0's instant less the centre of the worst sub-eye's window at the target
      ber_estimate               the estimated error rate at the sampling phases and the trained thresholds, worst
                                 of the sub-eyes and phases; ber_estimate_log10
      ber_assumptions            (text) the noise and jitter assumed; ber_note (text)
    """
    lk = params if isinstance(params, Link) else Link(params)
    se = stat or StatEye(lk)
    thr = _thresholds(lk, dac_codes)
    out = {}
    widths, worst, det = se.widths(target)
    out["subeye_width_ui"] = float(widths[worst])
    out["subeye_width_worst"] = int(worst)
    for i in range(3):
        out[f"subeye{i}_width_ui"] = float(widths[i])
    taus = [lk.tau(delay_code, p) for p in range(4)]
    h_stat = np.array([se.heights(t, target) for t in taus])          # (4 phases, 3 sub-eyes)
    h_pda = np.array([pda.worst_case(lk, t)["heights_v"] for t in taus])
    for i in range(3):
        out[f"subeye{i}_height_1e12_mv"] = float(1e3 * h_stat[:, i].min())
        out[f"pda_subeye{i}_height_mv"] = float(1e3 * h_pda[:, i].min())
    out["subeye_height_1e12_worst_mv"] = float(1e3 * h_stat.min())
    out["pda_height_worst_mv"] = float(1e3 * h_pda.min())
    wc = pda.worst_case_eye(lk)
    for i in range(3):
        out[f"pda_subeye{i}_width_ui"] = float(wc["widths_ui"][i])
    out["pda_width_worst_ui"] = float(wc["worst_width_ui"])
    u = [(t - lk.t_main) / lk.ui for t in taus]
    out["sampling_phase_ui"] = float(u[0])
    for p in range(4):
        out[f"sampling_phase_p{p}_ui"] = float(u[p])
    d = det[worst]
    out["sampling_offset_from_centre_ui"] = float(u[0] - 0.5 * (d["left_u"] + d["right_u"]))
    ber = np.array([se.bers(taus[p], thr[p]) for p in range(4)])
    out["ber_estimate"] = float(ber.max())
    out["ber_estimate_log10"] = float(np.log10(max(ber.max(), 1e-300)))
    out["ber_assumptions"] = se.assumptions()
    out["ber_note"] = ("estimated error rate of the worst sub-eye and phase at the trained thresholds and delay code "
                       "(of the symbols of that sub-eye's two levels); an estimate of the model, not a measurement")
    return out


def pattern_at_clock(params, levels, delay_code, first=0, last=None, offsets_s=None):
    """The model's noise-free samples of `levels` where the slicers sample at `delay_code` (each symbol by the
    phase whose row is centred on it), shifted by each offset: the model's side of the lane's eye.

    Returns {"heights_v": (n_offsets, 3) heights over symbols first..last, "offsets_s"}.
    """
    lk = params if isinstance(params, Link) else Link(params)
    lv = np.asarray(levels, dtype=int)
    last = lv.size - 1 if last is None else last
    offs = np.zeros(1) if offsets_s is None else np.asarray(offsets_s, dtype=float)
    t, _ = lk.instants(delay_code, last + int(np.ceil(lk.t_main / lk.ui)) + 4)
    n = lk.centred_symbol(t)
    sel = (n >= first) & (n <= last)
    if np.count_nonzero(sel) != last - first + 1:
        raise ValueError(f"the sampling rows do not cover symbols {first}..{last}")
    hs = []
    for o in offs:
        y = lk.waveform(lv, t[sel] + o)
        hs.append(pam4.subeye_heights(y, lv[n[sel]]))
    return {"heights_v": np.array(hs), "offsets_s": offs}


def pattern_width(params, levels, delay_code, first=0, last=None, n=129):
    """Each sub-eye on the pattern around the slicers' instants, scanned over offsets of -0.5..0.5 UI:
    widths_ui, the span with a positive height that holds the instant itself (0 if the sub-eye is closed there;
    the lane's definition, left + right margin), widths_best_ui the span around the scan's best offset, and
    heights_v at the instant (offset 0)."""
    lk = params if isinstance(params, Link) else Link(params)
    if n % 2 == 0:
        raise ValueError("the scan needs an odd number of offsets, so that it holds offset 0")
    u = np.linspace(-0.5, 0.5, n)
    r = pattern_at_clock(lk, levels, delay_code, first, last, u * lk.ui)
    h = r["heights_v"].T
    i0 = n // 2
    return {"widths_ui": [pda.span_width(u, h[i], at=i0)[0] for i in range(3)],
            "widths_best_ui": [pda.span_width(u, h[i])[0] for i in range(3)],
            "heights_v": h[:, i0], "u": u, "scan_heights_v": h}


HEIGHT_KEYS = ("subeye_height_mv",)          # lane/analyse.py: worst sub-eye height at the slicers' instant (mV)
WIDTH_KEYS = ("subeye_width_ui",)            # and the worst sub-eye's left + right margin (UI)


def compare_lane(params, dac_codes, delay_code, lane_figures, levels=None, first=None, last=None,
                 height_key=None, width_key=None):
    """The model against the transistor lane on the same pattern, codes and sampling instants:
    height_model_error_pct and width_model_error_pct = |model - transistors| / transistors (worst sub-eye height
    at the slicers' instant, worst sub-eye width around it), with the model's figures beside them.

    levels default to the lane's PRBS7 (seed 0x7F) of the lane's symbols_sent symbols (an error if the figures
    have none); the symbols compared are first..last, by default the lane's first_symbol_compared and
    last_symbol_compared, else 47 to the last symbol sent (the lane's first 48 find the latency); a range outside
    the symbols sent is an error. The lane's figures are read from height_key / width_key, or the first of HEIGHT_KEYS (mV) and
    WIDTH_KEYS (UI) present. A missing figure is an error, never a silent pass.
    """
    if levels is None:
        if "symbols_sent" not in lane_figures:
            raise KeyError("the lane's figures say not how many symbols it sent (symbols_sent), and no levels given")
        levels = prbs.prbs7_symbols(int(lane_figures["symbols_sent"]), seed=0x7F)[2]
    levels = np.asarray(levels, dtype=int)
    first = int(lane_figures.get("first_symbol_compared", 47)) if first is None else first
    last = int(lane_figures.get("last_symbol_compared", levels.size - 1)) if last is None else last
    if not 0 <= first <= last < levels.size:
        raise ValueError(f"symbols {first}..{last} compared, but {levels.size} symbols sent")
    hk = height_key or next((k for k in HEIGHT_KEYS if k in lane_figures), None)
    wk = width_key or next((k for k in WIDTH_KEYS if k in lane_figures), None)
    if hk is None or wk is None or hk not in lane_figures or wk not in lane_figures:
        raise KeyError(f"the lane's figures have no worst sub-eye height ({HEIGHT_KEYS}) or width ({WIDTH_KEYS})")
    lk = Link(params)
    pw = pattern_width(lk, levels, delay_code, first, last)
    m_h = 1e3 * float(np.min(pw["heights_v"]))
    m_w = float(np.min(pw["widths_ui"]))
    t_h, t_w = float(lane_figures[hk]), float(lane_figures[wk])
    if t_h == 0 or t_w == 0:
        raise ValueError("the lane's worst sub-eye height or width is zero: no relative agreement can be formed")
    return {"model_pattern_height_worst_mv": m_h, "model_pattern_width_worst_ui": m_w,
            "height_model_error_pct": 100.0 * abs(m_h - t_h) / abs(t_h),
            "width_model_error_pct": 100.0 * abs(m_w - t_w) / abs(t_w)}
