"""The slice's own noise at a decision beside the specification's: blocks/link.py noise_part (the rows' 1 mV input
noise as vn_rms_v, and the root-sum-square of the input noise, rx_refdac's and the slicer's as vn_slice_rms_v; a
part without its noise fails), model/params.py's check of the terms, the model's width with the slice's noise
(model/report.py figures) and the bench's figures of them (blocks/run.py noise_figures), on known numbers."""
import math

import numpy as np
import pytest

from blocks import link as blink
from blocks import run as brun
from model import params as pm
from model import report
from model import synthetic


def test_noise_part_keeps_the_rows_noise_and_adds_the_slices_beside_it():
    nz = blink.noise_part({"vn_rms_v": 0.8167e-3}, {"vn_rms_v": 3.2e-3})
    assert nz["vn_input_rms_v"] == 1e-3 and nz["vn_refdac_rms_v"] == 0.8167e-3 and nz["vn_slicer_rms_v"] == 3.2e-3
    assert nz["vn_rms_v"] == 1e-3                                          # the specification's, which rows take
    assert 1e3 * nz["vn_slice_rms_v"] == pytest.approx(math.sqrt(1 + 0.8167 ** 2 + 3.2 ** 2), rel=1e-12)
    assert 1e3 * nz["vn_slice_rms_v"] == pytest.approx(3.451, abs=1e-3)
    assert nz["rj_rms_s"] == 0.6e-12 and nz["rj_paths"] == 2
    for dac, slicer in (({}, {"vn_rms_v": 3e-3}), ({"vn_rms_v": 1e-3}, {"vn_rms_v": 0.0}),
                        ({"vn_rms_v": float("nan")}, {"vn_rms_v": 3e-3}), (None, {"vn_rms_v": 3e-3})):
        with pytest.raises(blink.MeasureError, match="no noise figure"):
            blink.noise_part(dac, slicer)


def with_terms(p, slicer=3.2e-3):
    p["noise"].update(blink.noise_part({"vn_rms_v": 0.8167e-3}, {"vn_rms_v": slicer}))
    return p


def test_params_check_the_terms_add_up_and_come_together():
    pm.validate(synthetic.params())                                    # no terms: the input noise alone
    pm.validate(with_terms(synthetic.params()))
    p = with_terms(synthetic.params())
    p["noise"]["vn_slice_rms_v"] = 1e-3                                # a stale total
    with pytest.raises(pm.ParamsError, match="root-sum-square"):
        pm.validate(p)
    p = with_terms(synthetic.params())
    p["noise"]["vn_rms_v"] = p["noise"]["vn_slice_rms_v"]               # the rows' noise is not the input term
    with pytest.raises(pm.ParamsError, match="input noise"):
        pm.validate(p)
    p = with_terms(synthetic.params())
    del p["noise"]["vn_slicer_rms_v"]
    with pytest.raises(pm.ParamsError, match="all or none"):
        pm.validate(p)
    p = synthetic.params()
    p["noise"]["vn_slice_rms_v"] = 2e-3
    with pytest.raises(pm.ParamsError, match="without its terms"):
        pm.validate(p)


def midpoint_codes(p, delay):
    """Each phase's codes at the midpoints of its sampled levels (the model's PRBS7 samples at its own instants)."""
    from measure import prbs
    from model.link import Link
    L = Link(p)
    lv = prbs.prbs7_symbols(508, 0x7F)[2]
    _, info = L.sample(lv, np.array([[64, 64, 64]] * 4), delay)
    thr = np.asarray(p["dac"]["thr_v"])
    out = []
    for q in range(4):
        sel = info["phase"] == q
        m = [np.median(info["v"][sel][lv[info["symbol"][sel]] == a]) for a in range(4)]
        out.append([int(np.argmin(np.abs(thr[q, t] - 0.5 * (m[t] + m[t + 1])))) for t in range(3)])
    return np.array(out)


def test_the_width_with_the_slices_noise_is_narrower_and_the_rows_is_not_moved():
    """The same model and codes: the row's width with 1 mV, and beside it the width with 3.45 mV, narrower; the
    row's figure is the one without the slice's noise (a set without the terms prints no such figure)."""
    p = synthetic.params()
    codes = midpoint_codes(p, 31)
    plain = report.figures(p, codes, 31)
    assert plain["subeye_width_ui"] > 0.15
    assert "subeye_width_slice_noise_ui" not in plain
    q = with_terms(synthetic.params())
    f = report.figures(q, codes, 31)
    assert f["subeye_width_ui"] == pytest.approx(plain["subeye_width_ui"], abs=1e-12)
    assert f["subeye_width_slice_noise_ui"] < f["subeye_width_ui"] - 0.02
    assert f["ber_estimate_slice_noise_log10"] > f["ber_estimate_log10"]
    assert f["noise_slice_mv"] == pytest.approx(3.451, abs=1e-3)


def test_bench_prints_the_terms_under_names_of_their_own():
    p = with_terms(synthetic.params())
    p["slicer"]["check"] = {"noise": {"t_eff_s": 6.3e-12}}
    fig = brun.noise_figures(p)
    assert fig == pytest.approx({"noise_input_mv": 1.0, "noise_refdac_mv": 0.8167, "noise_slicer_mv": 3.2,
                                 "noise_slice_total_mv": 1e3 * p["noise"]["vn_slice_rms_v"],
                                 "noise_slicer_window_ps": 6.3})
    assert not any(k.startswith(("model_", "subeye")) for k in fig)
    with pytest.raises(KeyError):
        brun.noise_figures(synthetic.params())                       # a set without the terms prints nothing
