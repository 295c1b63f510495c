"""blocks/run.py main(): a link that can carry no PAM4, or a failed ZQ calibration, is the slice's verdict in bench
lane as in bench blocks (the driver's figures stand, the model's and the lane's rows get no figure, no lane is run,
exit 0), a failed simulation is a failure (exit 1); bench lane prints the driver's, the model's and the lane's
figures of one run, and a figure that two steps print is an error."""
import sys

import pytest

from blocks import common
from blocks import run as brun


def _main(monkeypatch, bench, exc, nice=None):
    for b in ("BLOCKS", "LANE"):
        monkeypatch.delenv(f"IPAM_NICE_{b}", raising=False)
    if nice is not None:
        monkeypatch.setenv(f"IPAM_NICE_{bench.upper()}", nice)
    monkeypatch.setattr(common, "signoff_env", lambda *a: ("h.sp", "n.sp", "/tmp", "ss_0p665V_100C", 0.665))
    monkeypatch.setattr(common, "write_spiceinit", lambda d: None)

    def train(*a, **k):
        print("zout_max_ohm = 66.5", flush=True)       # what step 5 prints before the link
        raise exc

    monkeypatch.setattr(brun, "train_and_measure", train)
    monkeypatch.setattr(sys, "argv", ["run.py", bench])
    return brun.main()


def test_link_not_pam4_in_blocks_prints_the_verdict_and_no_model_figure(monkeypatch, capsys):
    rc = _main(monkeypatch, "blocks", common.LinkNotPam4("the held levels do not rise: [1, 2, 3, 3]"))
    out = capsys.readouterr().out
    assert rc == 0
    assert "zout_max_ohm = 66.5" in out and "link_levels_rise = 0" in out
    assert "subeye_width_ui =" not in out and "model_" not in out.replace("the model_* lines", "")


def _no_lane(monkeypatch):
    from lane import run_lane

    def run(*a, **k):
        raise AssertionError("the lane's transient was started")
    monkeypatch.setattr(run_lane, "run", run)


def test_link_not_pam4_in_lane_prints_the_driver_and_runs_no_lane(monkeypatch, capsys):
    _no_lane(monkeypatch)
    rc = _main(monkeypatch, "lane", common.LinkNotPam4("the held levels do not rise"))
    out = capsys.readouterr().out
    assert rc == 0
    assert "zout_max_ohm = 66.5" in out and "link_levels_rise = 0" in out
    assert "subeye_width_ui =" not in out and "symbol_errors =" not in out


@pytest.mark.parametrize("exc", [common.MeasureError("no edge"), common.SimError("ngspice exited 1")])
def test_a_failed_measurement_or_simulation_fails_blocks(monkeypatch, exc):
    with pytest.raises(SystemExit) as e:
        _main(monkeypatch, "blocks", exc)
    assert e.value.code == 1


def test_nice_from_the_environment_and_a_garbled_value_fails(monkeypatch):
    seen = []
    monkeypatch.setattr(brun.os, "nice", lambda n: seen.append(n))
    _main(monkeypatch, "blocks", common.LinkNotPam4("levels do not rise"), nice="10")
    assert seen == [10]
    with pytest.raises(SystemExit) as e:
        _main(monkeypatch, "blocks", common.LinkNotPam4("levels do not rise"), nice="ten")
    assert e.value.code == 1 and seen == [10]


def test_trim_coverage_known_answer_on_the_synthetic_termination():
    # synthetic rx_term: G(t) = 0.012 + 0.001 t S at vdd/2, a little more conductance at vdd/3: 45 ohm needs
    # G = 22.2 mS, first trim at or below it 11; 55 ohm (18.2 mS) 6; the loop saturates neither
    from model import synthetic
    f = brun.trim_coverage(synthetic.params())
    assert (f["zq_trim_r45ohm"], f["zq_trim_r55ohm"]) == (11, 6)
    assert f["zq_trim_r45ohm"] > f["zq_trim_r55ohm"]          # a smaller resistor needs more trim, not less
    assert (f["zq_saturated_r45ohm"], f["zq_saturated_r55ohm"]) == (0, 0)
    assert (f["term_trim_spare_below"], f["term_trim_spare_above"]) == (6, 31 - 11)
    assert 80 < f["term_r_trim0_ohm"] < 85 and 22 < f["term_r_trim31_ohm"] < 24


def test_trim_coverage_saturates_where_the_trim_cannot_reach():
    # a termination that is stronger at trim 0 than the resistor: the trim search turns at its first code
    from model import synthetic
    p = synthetic.params()
    p["zq"]["term_i"] = [[3 * i for i in row] for row in p["zq"]["term_i"]]
    f = brun.trim_coverage(p)
    assert f["zq_trim_r55ohm"] == 0 and f["zq_saturated_r55ohm"] == 1 and f["term_trim_spare_below"] == 0


ZQ_FAIL = {"status": "fail", "fail_step": "zq", "fail_code": 3, "fail_reason": "ZQ code out of range",
           "zq": {"mu0": 26, "mu1": 31, "mu2": 18, "md0": 27, "md1": 0, "term_trim": 8}}


@pytest.mark.parametrize("bench", ["blocks", "lane"])
def test_a_failed_zq_calibration_prints_the_driver_and_stops_before_the_link(monkeypatch, capsys, bench):
    _no_lane(monkeypatch)
    rc = _main(monkeypatch, bench, brun.ZqCalibrationFailed(ZQ_FAIL))
    out = capsys.readouterr().out
    assert rc == 0
    assert "zout_max_ohm = 66.5" in out
    for line in ("training_zq_pass = 0", "training_pass = 0", "training_fail_step = 1", "training_fail_code = 3"):
        assert line in out.splitlines()
    assert "subeye_width_ui =" not in out and "symbol_errors =" not in out
    assert "model_" not in out.replace("the model_* lines", "")


CODES = {"codes": {"mu0": 20, "mu1": 21, "mu2": 22, "md0": 23, "md1": 24}, "term_trim": 9,
         "dac": [[40, 64, 88]] * 4, "trim": [[32, 31, 32]] * 4, "delay": 35}


def _lane(monkeypatch, lane_figs, seen):
    from lane import run_lane
    from model import report as mreport
    for b in ("BLOCKS", "LANE"):
        monkeypatch.delenv(f"IPAM_NICE_{b}", raising=False)
    monkeypatch.setattr(common, "signoff_env", lambda *a: ("h.sp", "n.sp", "/tmp", "ss_0p665V_100C", 0.665))
    monkeypatch.setattr(common, "write_spiceinit", lambda d: None)

    def train(*a, **k):
        seen["model_figures"] = k.get("model_figures")
        brun.print_figures({"zout_min_ohm": 47.5, "zout_max_ohm": 52.5, "rlm": 0.95})   # step 5, before the link
        return {"slicer": {"aperture_s": 5e-12}}, {}, CODES, {"code_delay": 35}

    def run(codes, *a, **k):
        seen["lane_codes"] = codes
        return dict(lane_figs)
    monkeypatch.setattr(brun, "train_and_measure", train)
    monkeypatch.setattr(brun, "judge_model", lambda p, dac, delay: {"subeye_width_ui": 0.17, "model_ber_estimate": 1e-15})
    monkeypatch.setattr(run_lane, "run", run)
    monkeypatch.setattr(mreport, "compare_lane", lambda *a: {"width_model_error_pct": 4.0})
    monkeypatch.setattr(sys, "argv", ["run.py", "lane"])
    return brun.main()


def test_lane_prints_the_driver_the_model_and_the_lane_of_one_run(monkeypatch, capsys):
    seen = {}
    rc = _lane(monkeypatch, {"symbol_errors": 0, "symbols_checked": 257, "lane_subeye_width_ui": 0.53,
                             "eye": {"x": 1}}, seen)
    lines = capsys.readouterr().out.splitlines()
    assert rc == 0 and seen["model_figures"] is False             # step 6 is the lane's own, beside the transient
    assert seen["lane_codes"]["delay"] == 35 and seen["lane_codes"]["aperture_s"] == 5e-12
    for line in ("zout_min_ohm = 47.5", "zout_max_ohm = 52.5", "rlm = 0.95", "subeye_width_ui = 0.17",
                 "symbol_errors = 0", "symbols_checked = 257", "lane_subeye_width_ui = 0.53",
                 "width_model_error_pct = 4", "code_delay = 35"):
        assert line in lines, line
    assert not any(x.startswith("eye =") for x in lines)


def test_lane_with_a_figure_printed_twice_fails(monkeypatch):
    # the lane's transient printing the model's row figure would let the row read whichever came last
    with pytest.raises(SystemExit) as e:
        _lane(monkeypatch, {"symbol_errors": 0, "subeye_width_ui": 0.53}, {})
    assert e.value.code == 1


def test_lane_repeating_a_figure_of_the_driver_fails(monkeypatch):
    with pytest.raises(SystemExit) as e:
        _lane(monkeypatch, {"symbol_errors": 0, "rlm": 0.9}, {})
    assert e.value.code == 1


def test_merge_figures_keeps_the_order_and_refuses_a_name_twice_in_either_order():
    assert list(brun.merge_figures({"a": 1}, {"b": 2}, {"c": 3})) == ["a", "b", "c"]
    for first, second in (({"x": 1.0}, {"x": 2.0}), ({"x": 2.0}, {"x": 1.0})):
        with pytest.raises(ValueError, match="figure x printed by two steps"):
            brun.merge_figures({"y": 0}, first, second)
