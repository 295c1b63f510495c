"""blocks/dac.py (rx_refdac's thresholds): the log's reading, and what must fail (a missing or repeated code, a run
whose cell is missing)."""
import os

import pytest

from blocks import common
from blocks import dac as D


def test_read_dac_log(tmp_path):
    lines = [f"dac {k} {(2 * k - 63) * 2e-3:.6g} {(2 * k - 63) * 2e-3:.6g} {(2 * k - 63) * 2.1e-3:.6g}"
             for k in range(64)]
    p = tmp_path / "dac.log"
    p.write_text("Circuit: x\n" + "\n".join(lines) + "\n")
    thr = D.read_dac_log(str(p))
    assert thr.shape == (3, 64)
    assert thr[0, 0] * 1e3 == pytest.approx(-126, abs=1e-6) and thr[2, 63] * 1e3 == pytest.approx(132.3, abs=1e-6)
    p.write_text("\n".join(lines[:40] + lines[41:]) + "\n")          # code 40 missing
    with pytest.raises(D.MeasureError):
        D.read_dac_log(str(p))
    p.write_text("\n".join(lines + [lines[5]]) + "\n")              # code 5 twice
    with pytest.raises(D.MeasureError):
        D.read_dac_log(str(p))


def test_failed_run_raises(tmp_path):
    """A deck whose cell is missing: ngspice fails, and so does the measurement (needs ngspice, about 1 s)."""
    hdr = tmp_path / "hdr.sp"
    hdr.write_text(".param vdd=0.7 rscale=1 cscale=1 wload=1\n")
    net = tmp_path / "net.sp"
    net.write_text("* no cells\n")
    if not os.environ.get("PDK_ROOT"):
        with pytest.raises(common.SimError):
            D.measure_dac(str(hdr), str(net), str(tmp_path / "run"), 0.7)
        return
    with pytest.raises((common.SimError, D.MeasureError)):
        D.measure_dac(str(hdr), str(net), str(tmp_path / "run"), 0.7)
