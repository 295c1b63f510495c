"""The mismatch bench's ZQ part alone (mismatch/run.py --seeds 0, design work on zq_comparator) and the ZQ part's
figure lines (mismatch/zq_part.py figure_lines)."""
import itertools

import numpy as np
import pytest

from mismatch import run as RUN
from mismatch import zq_part as Z

NETLIST = """
.subckt part c0 c1 c2 c3 c4 c5 c6 p n vdd vss
Nx1 p c0 vss vss nmos_slvt l=20n nfin=4
.ends
.subckt rx_refdac cl0 cl1 cl2 cl3 cl4 cl5 cl6 cm0 cm1 cm2 cm3 cm4 cm5 cm6 ch0 ch1 ch2 ch3 ch4 ch5 ch6 rlp rln rmp rmn rhp rhn vdd vss
Xlo cl0 cl1 cl2 cl3 cl4 cl5 cl6 rlp rln vdd vss part
Xmid cm0 cm1 cm2 cm3 cm4 cm5 cm6 rmp rmn vdd vss part
Xhi ch0 ch1 ch2 ch3 ch4 ch5 ch6 rhp rhn vdd vss part
.ends
.subckt rx_slicer inp inn refp refn clk q qb vdd vss
Nia x inp t vss nmos_slvt l=20n nfin=8
.ends
.subckt rx_ctle in vref ibias outp outn vdd vss
Nc outp in vss vss nmos_slvt l=20n nfin=8
.ends
.subckt zq_comparator zq rsel0 rsel1 clk out vdd vss
Np1a a1 zq p1 vdd pmos_sram l=20n nfin=512
Np1b b1 ref p1 vdd pmos_sram l=20n nfin=512
.ends
"""


def zq_result(**kw):
    r = {"zout_min": 45.25, "zout_max": 53.5, "worst_seed": "zq_seed_07", "worst_zout": 53.5,
         "distinct_codes": 6, "drivers_measured": 5, "offset_sigma_v": 1.2e-3,
         "offset_worst": ("zq_seed_13", 0, -3.25e-3), "nominal_agree_v": 0.25e-3}
    r.update(kw)
    return r


def test_figure_lines_known_answer():
    lines = Z.figure_lines(zq_result(), 20, [46.16, 46.19, 50.69, 49.89])
    got = dict(ln.split(" = ") for ln in lines)
    assert got["zq_mismatch_seeds"] == "20"
    assert got["zq_mismatch_zout_min_ohm"] == "45.250" and got["zq_mismatch_zout_max_ohm"] == "53.500"
    assert got["zq_mismatch_worst_seed"] == "7" and got["zq_comparator_offset_worst_seed"] == "13"
    assert got["zq_comparator_offset_sigma_mv"] == "1.200"           # volts to millivolts, not a factor off
    assert got["zq_comparator_offset_worst_mv"] == "-3.250"          # the sign kept
    assert got["zq_comparator_offset_worst_reference"] == "0"
    assert got["zq_comparator_nominal_single_vs_ramp_mv"] == "0.250"
    assert got["zq_nominal_zout_min_ohm"] == "46.160" and got["zq_nominal_zout_max_ohm"] == "50.690"
    assert len(lines) == len(got) == 14


def test_figure_lines_nominal_extremes_in_every_order():
    for z in itertools.permutations([50.0, 44.5, 55.5, 49.0]):
        got = dict(ln.split(" = ") for ln in Z.figure_lines(zq_result(), 3, list(z)))
        assert got["zq_nominal_zout_min_ohm"] == "44.500" and got["zq_nominal_zout_max_ohm"] == "55.500"


@pytest.mark.parametrize("bad", [dict(zout_min=float("nan")), dict(worst_seed="seed_07"),
                                 dict(offset_worst=("nominal", 1, 1e-3)), dict(offset_sigma_v=float("inf"))])
def test_figure_lines_refuse_garbled(bad):
    with pytest.raises(ValueError):
        Z.figure_lines(zq_result(**bad), 20, [46.0, 46.0, 50.0, 50.0])
    with pytest.raises((ValueError, KeyError)):
        Z.figure_lines({k: v for k, v in zq_result().items() if k != "zout_max"}, 20, [46.0, 46.0, 50.0, 50.0])
    with pytest.raises(ValueError):
        Z.figure_lines(zq_result(), 20, [46.0, 46.0, 50.0])


def stub_bench(monkeypatch, tmp_path, calls):
    """mismatch/run.py with its simulations stubbed: the nominal ZQ path, loop and driver, and the ZQ part."""
    hdr, net = tmp_path / "hdr.sp", tmp_path / "net.sp"
    hdr.write_text(".param vdd=0.665\n")
    net.write_text(NETLIST)
    d = tmp_path / "run"
    d.mkdir()
    from blocks import link as blink
    from blocks import zq as bzq
    monkeypatch.setattr(RUN, "signoff_env", lambda h, n, dd: (str(hdr), str(net), str(d), "ss", 0.7))
    monkeypatch.setattr(RUN.mparams, "validate", lambda *a, **k: None)
    monkeypatch.setattr(bzq, "measure_zq", lambda *a, **k: calls.append("measure_zq") or {"refs_v": [0.1, 0.2, 0.3]})

    def train(p, wd, steps):
        calls.append(("train", steps))
        return {"status": "pass", "zq": {"mu0": 26, "mu1": 24, "mu2": 27, "md0": 27, "md1": 24, "term_trim": 13}}

    monkeypatch.setattr(RUN.targets, "adaptation", lambda: (train, "stub"))
    monkeypatch.setattr(bzq, "measure_driver",
                        lambda *a, **k: calls.append("measure_driver") or {"zout_ohm": [46.0, 47.0, 50.5, 49.5]})

    def zq(runner, header, netlist, cells, dd, vdd, zq_nom, comps, tr, drv, say):
        calls.append(("zq_part", vdd, sorted(comps)))
        return zq_result()

    monkeypatch.setattr(RUN.zq_part, "run_zq_part", zq)

    def no_link(*a, **k):
        raise AssertionError("the receiver's link was measured")

    monkeypatch.setattr(blink, "measure_all_link", no_link)
    return d


def test_seeds_0_runs_the_zq_part_alone(monkeypatch, tmp_path, capsys):
    calls = []
    d = stub_bench(monkeypatch, tmp_path, calls)
    assert RUN.main(["--seeds", "0", "--zq-seeds", "3", "--jobs", "1"]) == 0
    out = capsys.readouterr().out
    figs = dict(ln.split(" = ") for ln in out.splitlines())
    assert figs["zq_mismatch_zout_min_ohm"] == "45.250" and figs["zq_mismatch_seeds"] == "3"
    assert figs["zq_nominal_zout_min_ohm"] == "46.000" and figs["zq_nominal_zout_max_ohm"] == "50.500"
    assert not any(k.startswith(("threshold_error", "ctle_", "dac_", "seeds")) for k in figs)
    assert ("zq_part", 0.665, ["zq_seed_01", "zq_seed_02", "zq_seed_03"]) in calls    # vdd from the header
    assert calls.count("measure_zq") == 1 and calls.count("measure_driver") == 1
    assert [c for c in calls if c[0] == "train"] == [("train", ("zq",))]
    # the mismatched copies of the ZQ comparator are written, and none of the receiver's
    mm = (d / "mismatched_cells.sp").read_text()
    assert ".subckt zq_comparator_z03 " in mm and "rx_slicer_" not in mm and "rx_ctle_" not in mm
    assert np.isclose(float(figs["zq_comparator_offset_sigma_mv"]), 1.2)


def test_negative_seeds_fail(monkeypatch, tmp_path, capsys):
    calls = []
    stub_bench(monkeypatch, tmp_path, calls)
    assert RUN.main(["--seeds", "-1", "--jobs", "1"]) == 1
    assert "FAILED" in capsys.readouterr().err and not calls
