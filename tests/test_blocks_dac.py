"""blocks/dac.py (rx_refdac's thresholds): the log's reading, and what must fail (a missing or repeated code, a run
whose cell is missing)."""
import os

import pytest

from blocks import common
from blocks import dac as D


def test_read_dac_log(tmp_path):
    lines = [f"dac {k} {(2 * k - 127) * 1e-3:.6g} {(2 * k - 127) * 1e-3:.6g} {(2 * k - 127) * 1.05e-3:.6g}"
             for k in range(128)]
    p = tmp_path / "dac.log"
    p.write_text("Circuit: x\n" + "\n".join(lines) + "\n")
    thr = D.read_dac_log(str(p))
    assert thr.shape == (3, 128)
    assert thr[0, 0] * 1e3 == pytest.approx(-127, abs=1e-6) and thr[2, 127] * 1e3 == pytest.approx(133.35, abs=1e-6)
    assert thr[1, 64] * 1e3 == pytest.approx(1.0, abs=1e-6) and thr[1, 63] * 1e3 == pytest.approx(-1.0, abs=1e-6)
    p.write_text("\n".join(lines[:64]) + "\n")                      # a 6-bit table (codes 0..63 only)
    with pytest.raises(D.MeasureError):
        D.read_dac_log(str(p))
    p.write_text("\n".join(lines + ["dac 128 0.2 0.2 0.2"]) + "\n")  # a code beyond 7 bits
    with pytest.raises(D.MeasureError):
        D.read_dac_log(str(p))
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


def test_deck_drives_seven_bits_a_threshold():
    """The deck's rx_refdac line carries 7 code pins a threshold (21) before its six outputs, and its loop runs
    over 128 codes."""
    deck = D.dac_deck("h.sp", "n.sp")
    line = next(x for x in deck.splitlines() if x.startswith("xdac "))
    w = line.split()
    assert w[-1] == "rx_refdac" and len(w) == 1 + 21 + 6 + 2 + 1
    assert w[1:8] == [f"c{b}" for b in range(7)] and w[8:15] == w[1:8]
    assert "while k < 128" in deck and "floor(k/64)" in deck and "floor(k/128)" in deck
    lines = deck.splitlines()
    assert lines.index("option noopiter") < lines.index("op")      # every operating point from gmin stepping on


def test_model_dac_table_must_have_128_codes():
    """model.params.validate: the trained 7-bit codes index a table of 128 thresholds; 64 fails."""
    import numpy as np
    from model import params as pm
    from model import synthetic
    p = synthetic.params()
    assert np.asarray(p["dac"]["thr_v"]).shape == (4, 3, 128)
    pm.validate(p)
    p["dac"]["thr_v"] = np.zeros((4, 3, 64))
    with pytest.raises(pm.ParamsError, match="128"):
        pm.validate(p)


def test_cell_has_seven_bits_a_threshold():
    """cells/rx_refdac.sp: the ports in the blocks page's order (cl0..cl6, cm0..cm6, ch0..ch6, the three pairs,
    vdd vss); each threshold part has 28 transistors (two inverters a bit) and a 7-leg R-2R ladder on each side."""
    from lane.make_parents import subckt_ports
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    text = open(os.path.join(root, "cells", "rx_refdac.sp")).read()
    want = ([f"c{t}{k}" for t in "lmh" for k in range(7)] + ["rlp", "rln", "rmp", "rmn", "rhp", "rhn", "vdd", "vss"])
    assert subckt_ports(text, "rx_refdac") == want
    assert subckt_ports(text, "rx_refdac_thr") == [f"c{k}" for k in range(7)] + ["p", "n", "vdd", "vss"]
    part = text.split(".subckt rx_refdac_thr", 1)[1].split(".ends", 1)[0]
    lines = [x.split() for x in part.splitlines() if x.strip() and not x.startswith("*")]
    assert sum(1 for w in lines if w[0].upper().startswith("N")) == 28
    for s in "pn":
        legs = [w for w in lines if w[0].lower().startswith(f"rl{s}")]
        assert sorted(w[0].lower() for w in legs) == [f"rl{s}{k}" for k in range(7)]
        assert all("asej=" in " ".join(w) for w in lines if w[0].upper().startswith("N"))
