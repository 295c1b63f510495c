"""A synthetic parameter set of model/params.py's schema: ideal-ish blocks with known answers.

It is the logic bench's model (its cases are built on it) and the tests' known answer; it is not a corner of the
kit, and no figure of the slice comes from it ("corner" says "synthetic: ...").

Blocks:
- ZQ branches: each a resistor in series with a square-law device (triode below its overdrive, saturated above),
  scaled so that a pull-up branch at code 18 is 150 ohm large-signal at VDDQ/3 (the middle of its range), md1 at
  code 20 is 150 ohm at VDDQ/3 and md0 (twice md1's unit) 75 ohm there, as cells/tx_driver.sp's header gives for
  the cell at typical. The resistor takes about two thirds of the branch, as in the cell.
- rx_term: 32 trim codes of conductance G(t) = G0 + t Gu, 50 ohm at trim 8 at VDDQ/2, rising slightly with the pad
  voltage as a triode switch does: i = G(t) (v - theta v^2) / (1 - theta VDDQ/2).
- ZQ comparator: references exactly VDDQ/6, VDDQ/3, VDDQ/2, offset 0 unless given.
- Link: edges s_ij(t) = (levels_v[j] - levels_v[i]) s(t - t_lat - d_ij) of a step response
  s(t) = (1 - b) Phi(t / sigma_edge) + b (1 - e^(-t / tau_slow)) (t > 0): an equalised edge (channel and CTLE
  together, Gaussian, sigma_edge 20 ps, which gives the pre-cursor) and a slow first-order tail of weight b = 0.2
  (the channel's low-frequency loss that the CTLE leaves; the post-cursors); d_ij = 0 on rising transitions and
  fall_delay_s on falling ones (0 by default: then the link is linear and a symbol's response is the pulse
  (L_a - L_0) (s(t) - s(t - UI)), whose cursors sum to its step). The defaults give a main cursor of 0.833 of a
  step (71 mV of an 85 mV step), a pre-cursor of 4.2 % and post-cursors of 9.3, 2.2, 0.7 %, and a
  peak-distortion sub-eye of about 28 mV. slot_shift_s moves the edges of slots 1..3 (0 by default).
- DAC: thr_v = 2.49 mV x (code - 63.5) at every phase and threshold, 128 codes (-158..+158 mV, as rx_refdac's
  7-bit range at tt; its reset codes 31 / 63 / 96 in rtl/dq_core.sv then sit at -81 / -1 / +81 mV).
- Slicer: aperture 10 ps, offsets 0 unless given.
- Clock: path_delay_s = base + 1.6 ps x code, base set so that code center_code samples ck0 at the peak of h;
  phase errors 0 unless given; delay-line jitter 0.3 ps rms.
- Noise: the specification's assumptions, 0.6 ps rms random jitter a path on 2 paths, 1 mV rms input noise.
"""
import numpy as np
from scipy.special import ndtr

from model.params import DAC_CODES, TERM_CODES, validate

UI = 1.0 / 14e9


def _square_law_series(u, r_s, k, vov):
    """Current of a resistor r_s in series with a square-law device (overdrive vov, gain k) across u volts:
    the device's drop x solves x + r_s I(x) = u, I(x) = k (vov x - x^2 / 2) for x < vov, k vov^2 / 2 above."""
    u = np.asarray(u, dtype=float)
    i_sat = k * vov ** 2 / 2
    a = r_s * k
    disc = np.maximum((1 + a * vov) ** 2 - 2 * a * u, 0.0)
    x = ((1 + a * vov) - np.sqrt(disc)) / a
    i_tri = k * (vov * x - x ** 2 / 2)
    return np.where(u >= vov + r_s * i_sat, i_sat, i_tri)


def zq_part(vdd=0.7, r_zq=50.0, comparator_offset_v=0.0, n=71, vth=0.25, k=0.044, code_max=31):
    v = np.linspace(0.0, vdd, n)
    vov = vdd - vth
    r_s = 100.0                                       # two thirds of a 150 ohm branch

    def scaled(i_fn, v_cal, r_target, code):
        # full-code table such that `code` of it is r_target large-signal at v_cal
        i_cal = i_fn(np.array([v_cal]))[0]
        drop = (vdd - v_cal) if i_fn is pu else v_cal
        return i_fn(v) * (drop / r_target) / i_cal * code_max / code

    def pu(x):                                        # pull-up: drop vdd - v across the branch
        return _square_law_series(vdd - x, r_s, k, vov)

    def pd(x):                                        # pull-down: drop v
        return _square_law_series(x, r_s, k, vov)

    i_pu = scaled(pu, vdd / 3, 150.0, 18)
    i_md1 = scaled(pd, vdd / 3, 150.0, 20)
    i_md0 = 2 * i_md1                                 # md0's unit is twice md1's (75 ohm at code 20)

    g0, gu, theta = 0.012, 0.001, 0.1                 # 83 ohm at trim 0, 50 ohm at trim 8, 23 ohm at 31
    g = g0 + gu * np.arange(TERM_CODES)
    term_i = g[:, None] * (v - theta * v ** 2)[None, :] / (1 - theta * vdd / 2)
    return {
        "v_pad": v, "i_pu_full": np.array([i_pu, i_pu, i_pu]), "i_md0_full": i_md0, "i_md1_full": i_md1,
        "code_max": code_max, "r_zq_ohm": float(r_zq), "refs_v": [vdd / 6, vdd / 3, vdd / 2],
        "comparator_offset_v": float(comparator_offset_v), "term_v_pad": v, "term_i": term_i,
    }


def unit_step(t, t_lat=150e-12, edge_sigma_s=20e-12, tau_slow_s=60e-12, slow_fraction=0.2):
    """s(t - t_lat): the unit step response of the module docstring, 0 well before t_lat, 1 long after."""
    x = np.asarray(t, dtype=float) - t_lat
    tail = np.where(x > 0, 1 - np.exp(-np.maximum(x, 0.0) / tau_slow_s), 0.0)
    return (1 - slow_fraction) * ndtr(x / edge_sigma_s) + slow_fraction * tail


def unit_pulse(t, t_lat=150e-12, edge_sigma_s=20e-12, tau_slow_s=60e-12, slow_fraction=0.2, ui=UI):
    """h(t): the response to one UI of s(t) (module docstring); sum over n of h(t - n UI) is 1."""
    return (unit_step(t, t_lat, edge_sigma_s, tau_slow_s, slow_fraction)
            - unit_step(t - ui, t_lat, edge_sigma_s, tau_slow_s, slow_fraction))


def edges(levels_v, t, t_lat=150e-12, edge_sigma_s=20e-12, tau_slow_s=60e-12, slow_fraction=0.2,
          fall_delay_s=0.0):
    """edges_v[i][j] on the times t (module docstring): (L_j - L_i) s(t - t_lat - d_ij), the first sample 0."""
    lv = np.asarray(levels_v, dtype=float)
    out = np.zeros((4, 4, np.size(t)))
    for i in range(4):
        for j in range(4):
            if i != j:
                d = fall_delay_s if j < i else 0.0
                out[i, j] = (lv[j] - lv[i]) * unit_step(t - d, t_lat, edge_sigma_s, tau_slow_s, slow_fraction)
    out[:, :, 0] = 0.0
    return out


def params(r_zq=50.0, vdd=0.7, offsets=None, comparator_offset_v=None, levels_mv=(0.0, 85.0, 170.0, 250.0),
           common_mode_mv=125.0, slow_fraction=0.2, edge_sigma_s=20e-12, tau_slow_s=60e-12, t_lat_s=150e-12,
           n_ui=16, dt_s=1e-12, delay_step_s=1.6e-12, center_code=31.5, phase_error_s=None,
           jitter_rms_s=0.3e-12, aperture_s=10e-12, dac_step_v=2.49e-3, fall_delay_s=0.0, slot_shift_s=None,
           trim_step_v=None, cal_input_v=0.0, corner="synthetic"):
    """A complete params dict (every part of model/params.py) of ideal-ish blocks (module docstring).

    offsets: None (all zero), an array [4][3] of slicer offsets (V), or a dict with optional keys "slicer"
    ([4][3]) and "comparator" (V). comparator_offset_v, if given, overrides offsets["comparator"].
    slow_fraction, tau_slow_s: the ISI tail; a large slow_fraction with a long tau_slow_s closes the eye.
    trim_step_v: the slicers' offset trim step (None: no trim part, the offsets stand for trimmed slicers);
    cal_input_v: the slicers' input while the CTLE's cal joins its inputs.
    """
    if offsets is None:
        offsets = {}
    elif not isinstance(offsets, dict):
        offsets = {"slicer": offsets}
    slicer_off = np.zeros((4, 3)) if offsets.get("slicer") is None else np.asarray(offsets["slicer"], float)
    if slicer_off.shape != (4, 3):
        raise ValueError(f"slicer offsets have shape {slicer_off.shape}, want (4, 3)")
    comp_off = offsets.get("comparator", 0.0) if comparator_offset_v is None else comparator_offset_v

    levels_v = (np.asarray(levels_mv, dtype=float) - common_mode_mv) * 1e-3
    t = np.arange(int(round(n_ui * UI / dt_s))) * dt_s
    h = unit_pulse(t, t_lat_s, edge_sigma_s, tau_slow_s, slow_fraction)
    e = edges(levels_v, t, t_lat_s, edge_sigma_s, tau_slow_s, slow_fraction, fall_delay_s)
    shift = np.zeros((4, 2)) if slot_shift_s is None else np.asarray(slot_shift_s, dtype=float)

    # the clock: code center_code puts ck0's sampling instant on the peak of h (whole UIs added for a plausible
    # forwarded-clock latency of 150 to 221 ps)
    t_pk = t[np.argmax(h)]
    fwd = 0.0
    base = t_pk - aperture_s - fwd - center_code * delay_step_s
    base += UI * np.ceil((150e-12 - base) / UI)
    path_delay = base + delay_step_s * np.arange(64)
    pe = np.zeros(4) if phase_error_s is None else np.asarray(phase_error_s, dtype=float)

    thr = dac_step_v * (np.arange(DAC_CODES) - (DAC_CODES - 1) / 2)
    p = {
        "corner": f"{corner}: model/synthetic.py (r_zq {r_zq:g} ohm, vdd {vdd:g} V)",
        "vdd": float(vdd),
        "source": "model/synthetic.py: ideal-ish blocks, no simulation",
        "zq": zq_part(vdd, r_zq, comp_off),
        "link": {"ui_s": UI, "dt_s": dt_s, "levels_v": levels_v, "edges_v": e, "slot_shift_s": shift,
                 "driver_codes": {"mu0": 18, "mu1": 18, "mu2": 18, "md0": 20, "md1": 20}},
        "dac": {"thr_v": np.broadcast_to(thr, (4, 3, DAC_CODES)).copy()},
        "slicer": {"offset_v": slicer_off, "aperture_s": aperture_s},
        "clock": {"path_delay_s": path_delay, "fwd_clock_phase_s": fwd, "tx_ck0_s": 0.0, "phase_error_s": pe,
                  "jitter_rms_s": jitter_rms_s},
        "noise": {"rj_rms_s": 0.6e-12, "rj_paths": 2, "vn_rms_v": 1e-3},
    }
    if trim_step_v is not None:
        p["slicer"]["trim_step_v"] = float(trim_step_v)
        p["slicer"]["cal_input_v"] = float(cal_input_v)
    return validate(p)
