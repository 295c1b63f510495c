"""Stand-ins that the mismatch bench uses while the parts they stand for are not in the project yet.

Each is named standin_* and does the least that the bench needs; mismatch/run.py imports the real part instead as
soon as it exists (blocks/link.py measure_all_link, verif/train.py train) and prints which one it used.

- standin_link_params: the nominal link of a corner without the link bench. The CTLE's DC output levels with its
  input held at the driver's four ideal pad levels 0, vdd/6, vdd/3, vdd/2 (no driver, channel or termination:
  a DC operating point of rx_ctle alone, on transistors), and pulses of one UI at those heights (no ISI), so that
  the model's level means at the sampling instant are the DC levels. Clock: no delay, no phase error, the
  slicers sampling in the middle of their UI. The DAC part and the slicer offsets are filled by the caller.
- standin_train: the threshold step of the adaptation as the logic is meant to end it: each threshold gets the
  DAC code whose model threshold (dac.thr_v[p][t][code] + slicer.offset_v[p][t]) is nearest its target. It is
  the ideal end point of a code search, not the logic's loop.
"""
import numpy as np

from model import params as mparams

UI_S = 1 / 14e9


def standin_link_params(ctle_levels_v, vdd, corner):
    """A params dict (parts link, slicer, clock, noise) built from the CTLE's four DC output levels."""
    levels = np.asarray(ctle_levels_v, dtype=float)
    if levels.shape != (4,) or not np.all(np.diff(levels) > 0):
        raise ValueError(f"CTLE levels must be four rising values, got {levels}")
    k = 20
    dt = UI_S / k
    pulses = np.array([np.full(k, levels[j] - levels[0]) for j in (1, 2, 3)])
    return {
        "corner": corner, "vdd": vdd,
        "source": "mismatch/standin.py: rx_ctle DC levels at the ideal pad levels, no ISI (stand-in of blocks/link.py)",
        "link": {"ui_s": UI_S, "dt_s": dt, "levels_v": levels.tolist(), "pulses_v": pulses.tolist(),
                 "driver_codes": None},
        "slicer": {"offset_v": np.zeros((4, 3)).tolist(), "aperture_s": UI_S / 2},
        "clock": {"path_delay_s": np.zeros(64).tolist(), "fwd_clock_phase_s": 0.0,
                  "phase_error_s": np.zeros(4).tolist(), "jitter_rms_s": 0.0},
        "noise": {"rj_rms_s": 0.6e-12, "rj_paths": 2, "vn_rms_v": 1e-3},
    }


def nearest_codes(thr_v, offset_v, target_v):
    """[4][3] codes: for each phase and threshold the code whose thr_v + offset_v is nearest target_v."""
    thr = np.asarray(thr_v, dtype=float)
    eff = thr + np.asarray(offset_v, dtype=float)[:, :, None]
    return np.argmin(np.abs(eff - np.asarray(target_v, dtype=float)[:, :, None]), axis=2)


def standin_train(params, workdir, steps=("threshold",), seed=1, overrides=None, targets_v=None, delay_code=32):
    """Stand-in of verif/train.py's train() for steps=("threshold",): the nearest codes to the targets."""
    if tuple(steps) != ("threshold",):
        raise ValueError("the stand-in adaptation does the threshold step only")
    mparams.validate(params, ["link", "dac", "slicer", "clock"])
    if targets_v is None:
        raise ValueError("the stand-in adaptation needs the targets")
    codes = nearest_codes(params["dac"]["thr_v"], params["slicer"]["offset_v"], targets_v)
    return {"status": "pass", "fail_step": None, "dac": codes.tolist(), "delay": delay_code,
            "trace": {"standin": "nearest code to target"}}
