"""One naming of phases: the model's phase p is the lane's slicer p.

The logic (rtl/, verif/train.py) trains distinct threshold codes for each phase on a model whose four slicers have
different offsets; the lane's deck (lane/deck.py circuit, lane/rx_slice.sp) puts each phase's codes on its own DAC
and slicers, clocked by that phase of the divider; and the lane's timing as its deck writes it (the bench's TX ck0
and forwarded-clock sources) with the clock part's definition of the path delay (from a forwarded edge that rises
with the TX ck0, blocks/clock.py) puts that slicer's sampling instant where the model's phase p samples. With the
model's clock timed from its own time 0 instead (the names rotated by a UI), the check reads a rotation of one UI."""
import copy
import math
import os
import re

import numpy as np
import pytest

from blocks import clock as bclock
from lane import deck
from model import link, report, synthetic
from model.params import DAC_BITS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
UI = deck.UI
DELAY = 31


@pytest.fixture(scope="module")
def trained(tmp_path_factory):
    from verif import train
    off = np.array([[(p - 1.5) * 0.015] * 3 for p in range(4)])          # -22.5 .. +22.5 mV, one a phase
    p = synthetic.params(offsets=off)
    p["clock"]["tx_ck0_s"] = bclock.tx_ck0_model_s()                     # the clock part's convention
    p["clock"]["fwd_clock_phase_s"] = deck.read_bench(os.path.join(ROOT, "lane", "codes.toml"))[
        "fwd_clock_phase_ps"] * 1e-12
    r = train.train(p, str(tmp_path_factory.mktemp("train")), steps=("threshold",), seed=1, ndq=1,
                    overrides={"delay": DELAY})
    assert r["status"] == "pass"
    dac = [[int(c) for c in row] for row in r["dac"]]
    assert len({tuple(row) for row in dac}) == 4, "the phases' codes must differ for the test to mean anything"
    return p, dac


def _source_first_mid(lines, name):
    """first_mid of a lane clock source B<name> (deck.clock_source), read back from the deck's text."""
    ln = next(x for x in lines if x.startswith(f"B{name} "))
    return float(re.search(r"\(time-([-+0-9.eE]+)\)", ln).group(1))


def _deck_dac_codes(lines):
    """Each phase's three codes as the lane's deck wires them into rx_slice (ports p{p}c{l,m,h}{bit})."""
    xrx = next(x for x in lines if x.startswith("xrx "))
    nodes = xrx.split()[1:]
    from lane import make_parents
    ports = make_parents.subckt_ports(open(os.path.join(ROOT, "lane", "rx_slice.sp")).read(), "rx_slice")
    assert len(nodes) == len(ports) + 1                             # the ports, then the subcircuit's name
    start = ports.index("p0cl0")                                    # the codes follow pad .. rst cal
    bits = nodes[start:start + 4 * 3 * DAC_BITS]
    out = []
    for p in range(4):
        row = []
        for t in range(3):
            b = bits[(3 * p + t) * DAC_BITS:(3 * p + t + 1) * DAC_BITS]
            row.append(sum((1 << k) for k, n in enumerate(b) if n == "chi"))
        out.append(row)
    return out


def _slicer_clock(phase_dac):
    """Which rx_slice clock port drives the slicers that the DAC of phase p feeds (lane/rx_slice.sp)."""
    text = open(os.path.join(ROOT, "lane", "rx_slice.sp")).read()
    refs = [f"r{phase_dac}{t}p" for t in "lmh"]
    clocks = set()
    for ln in text.splitlines():
        f = ln.split()
        if f and f[0].startswith("xslc_") and f[3] in refs:
            clocks.add(f[5])
    return clocks


def _lane_instants(p, lines, code, n=16):
    """The lane's slicer instants of each phase in the model's time: the divider's ck0 rises path_delay_s after a
    forwarded edge that rises with the TX ck0 (the bench's sources as the deck writes them), phase p p UI and its
    error later, plus the aperture."""
    t_tx_ck0 = _source_first_mid(lines, "tck0")
    t_fwd = _source_first_mid(lines, "fp")
    assert math.isclose((t_fwd - t_tx_ck0) % deck.T35, p["clock"]["fwd_clock_phase_s"] % deck.T35, abs_tol=1e-15)
    ck0 = t_fwd + p["clock"]["path_delay_s"][code] + p["clock"]["phase_error_s"][0] + np.arange(n) * deck.T35
    t, ph = [], []
    for q in range(4):
        t.append(ck0 + q * UI + p["clock"]["phase_error_s"][q] - p["clock"]["phase_error_s"][0]
                 + p["slicer"]["aperture_s"])
        ph.append(np.full(n, q))
    return np.concatenate(t) - deck.TX_LAUNCH0, np.concatenate(ph)


def _deck(dac):
    codes = {"driver": {b: 16 for b in deck.BRANCHES}, "term_trim": 10, "dac": dac, "trim": [[32] * 3] * 4, "delay": DELAY,
             "aperture_s": 10e-12}
    c = deck.check_codes(codes, True)
    bench = deck.read_bench(os.path.join(ROOT, "lane", "codes.toml"))
    return deck.circuit(deck.Plan(4), c, bench, ROOT, "h.sp", "n.sp")


def test_each_phases_codes_land_on_the_slicer_that_samples_where_the_model_says(trained):
    p, dac = trained
    lines = _deck(dac)
    assert _deck_dac_codes(lines) == dac                          # phase p's codes on DAC p
    for q, ck in enumerate(deck.PHASES):
        assert _slicer_clock(q) == {ck}                           # DAC p feeds the slicers on the divider's phase p
    L = link.Link(p)
    t_lane, ph = _lane_instants(p, lines, DELAY)
    offs = report.phase_offsets(L, DELAY, t_lane, ph)
    assert np.max(np.abs(offs)) < 1e-15                           # the same instants, phase by phase
    assert report.phase_rotation_ui(offs, UI) == 0


def test_names_rotated_by_a_ui_fail(trained):
    """The model's clock timed from its own time 0 (tx_ck0_s = 0, the forwarded edge at the launch of symbol 0):
    its phase p samples a UI before the lane's slicer p, and the rotation reads -1."""
    p, dac = trained
    q = copy.deepcopy(p)
    q["clock"]["tx_ck0_s"] = 0.0
    t_lane, ph = _lane_instants(p, _deck(dac), DELAY)
    offs = report.phase_offsets(link.Link(q), DELAY, t_lane, ph)
    assert report.phase_rotation_ui(offs, UI) == -1               # the model a UI early: the names rotated
