"""The lane bench's own plumbing: its parents are what their generator writes, its deck is what the timing plan
says, and a run that cannot be read fails instead of printing figures."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lane import deck, make_parents, analyse   # noqa: E402


def test_parents_are_generated(tmp_path):
    make_parents.main(["make_parents.py", str(tmp_path)])
    for name in make_parents.FILES:
        with open(os.path.join(ROOT, "lane", name)) as fh:
            committed = fh.read()
        assert (tmp_path / name).read_text() == committed, f"lane/{name} differs from make_parents.py's output"


def test_codes_are_in_range(tmp_path):
    c = deck.read_codes(os.path.join(ROOT, "lane", "codes.toml"))
    assert set(c["driver"]) >= set(deck.BRANCHES)
    bad = tmp_path / "bad.toml"
    bad.write_text(open(os.path.join(ROOT, "lane", "codes.toml")).read().replace("mu0 = ", "mu0 = 40 #"))
    with pytest.raises(ValueError):
        deck.read_codes(str(bad))


def test_word_timing_follows_the_plan():
    p = deck.Plan(6)
    # word w >= 1 is launched WORD_LAUNCH after the ck1g75 falling edge at T0 + (2w+1) T35
    assert p.word_time[1] == pytest.approx(deck.T0 + 3 * deck.T35 + deck.WORD_LAUNCH)
    assert np.diff(p.word_time[1:]) == pytest.approx([deck.T175] * 4)
    # symbol k of word w is d(2k) msb and d(2k+1) lsb
    for k in range(8):
        assert [2 * a + b for a, b in zip(p.d_levels(2 * k), p.d_levels(2 * k + 1))] == list(p.levels[k::8])


def test_energy_weights_count_one_eighth_of_the_clock_receiver():
    assert analyse.ENERGY_WEIGHT["ckrx"] == pytest.approx(1 / 8)
    assert analyse.ENERGY_WEIGHT["ld"] == 0
    assert all(analyse.ENERGY_WEIGHT[s] == 1 for s in ("ser", "drv", "ctle", "dac", "slc", "dmx", "dly", "div"))


def _demux_waves(t_end, levels):
    """q0..q23 holding levels[0] before 1 ns and levels[1] after; ck1g75 rising at 0.5, 1.5, 2.5 ... ns."""
    t = np.linspace(0, t_end, int(round(t_end / 1e-12)) + 1)
    w = {"time": t, "v(rx_ck1g75)": np.where((t % 1e-9) < 0.5e-9, 0.0, 0.7)}
    for k in range(24):
        m, th = divmod(k, 3)                     # symbol m: q(3m) low, q(3m+1) mid, q(3m+2) high threshold
        w[f"v(q{k})"] = np.where(t < 1e-9, 0.7 * (levels[0][m] > th), 0.7 * (levels[1][m] > th))
    return w


def test_received_symbols_from_a_known_demultiplexer_output():
    levels = [[0, 1, 2, 3, 3, 2, 1, 0], [1, 1, 3, 3, 0, 0, 2, 2]]
    rec, bub, edges = analyse.received_symbols(_demux_waves(4.2e-9, levels), 0.7)
    assert len(edges) == 4
    assert list(rec[:16]) == levels[0] + levels[1]          # a reversed symbol order would not match
    assert bub == 0
    with pytest.raises(ValueError, match="dead"):             # three edges: the receiver's clock is dead
        analyse.received_symbols(_demux_waves(3.2e-9, levels), 0.7)


def test_bench_fails_on_a_broken_netlist(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text("* empty corner\n.param vdd=0.7 rscale=1 cscale=1 wload=1\n")
    netlist = tmp_path / "cells.sp"
    netlist.write_text("* no cells at all\n")
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/nonexistent"))
    r = subprocess.run([sys.executable, os.path.join(ROOT, "lane", "run_lane.py"), "--header", str(header),
                        "--netlist", str(netlist), "--dir", str(tmp_path / "run"), "--words", "4"],
                       capture_output=True, text=True, env=env, timeout=300)
    assert r.returncode != 0
    assert "FAILED" in r.stderr
    assert "symbol_errors" not in r.stdout


def test_bench_fails_without_its_inputs(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, os.path.join(ROOT, "lane", "run_lane.py")], capture_output=True,
                       text=True, env=env, timeout=60)
    assert r.returncode != 0
    assert "SIGNOFF_HEADER" in r.stderr


def test_read_op_known_answer(tmp_path):
    f = tmp_path / "op.txt"
    f.write_text("vdd_ctle = 7.000000000000e-01\nxrx.vref = 1.752236950324e-01\n"
                 "vdd_ctle#branch = -3.1e-04\nn.xrx.xctle.nm1#t = 1.0e-01\n\nibias = 4.46e-01\n")
    op = deck.read_op(str(f))
    assert op == {"vdd_ctle": 0.7, "xrx.vref": pytest.approx(0.1752236950324), "ibias": 0.446}


@pytest.mark.parametrize("text", ["xrx.vref = 1.7e-01\nxrx.gr 2.2e-01\n",       # no '='
                                  "xrx.vref = 1.7e-01\nxrx.gr = -nan\n",        # a failed operating point
                                  "xrx.vref = abc\n",                             # not a number
                                  "vdd#branch = 1e-3\n",                          # no node at all
                                  ""])
def test_read_op_garbled_fails(tmp_path, text):
    f = tmp_path / "op.txt"
    f.write_text(text)
    with pytest.raises(ValueError):
        deck.read_op(str(f))


def test_read_op_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        deck.read_op(str(tmp_path / "none.txt"))


def test_lane_deck_starts_from_the_receiver_operating_point():
    p = deck.Plan(6)
    c = deck.read_codes(os.path.join(ROOT, "lane", "codes.toml"))
    op = deck.build_op(p, c, ROOT, "h.sp", "n.sp", "op.txt")
    assert "\nxrx " in op and "\nxtx " not in op and "\nxck " not in op
    assert "\nop\n" in op and "print all > op.txt" in op
    text, _ = deck.build(p, c, ROOT, "h.sp", "n.sp", "w.txt", ic={"xrx.vref": 0.175, "ibias": 0.446})
    assert "\nxtx " in text and "\nxck " in text and "\nxrx " in text
    assert ".ic v(ibias)=0.446 v(xrx.vref)=0.175" in text
    assert " uic\n" in text


def test_delay_code_by_corner(tmp_path):
    f = tmp_path / "codes.toml"
    base = open(os.path.join(ROOT, "lane", "codes.toml")).read()
    body = base[:base.index("[delay]")] + ("[delay]\nchosen_by = 'test'\ncode = 5\n[delay.corner]\n"
                                           "ss_0p665V_100C = 40\nff_0p735V_0C = 20\n\n") + base[base.index("[bench]"):]
    f.write_text(body)
    assert deck.read_codes(str(f))["delay"]["code"] == 5
    assert deck.read_codes(str(f), "tt_0p70V_25C")["delay"]["code"] == 5
    assert deck.read_codes(str(f), "ss_0p665V_100C")["delay"]["code"] == 40
    assert deck.read_codes(str(f), "ff_0p735V_0C")["delay"]["code"] == 20
    f.write_text(body.replace("ff_0p735V_0C = 20", "ff_0p735V_0C = 64"))
    with pytest.raises(ValueError):
        deck.read_codes(str(f), "tt_0p70V_25C")


def _eye_waves(centre, levels_mv, latency=5, n=160):
    """Four phase clocks rising at 20 ps + m UI (symbol m on phase m mod 4); the CTLE's differential output is
    a triangle for each symbol, peaking at its clock crossing + centre, zero UI/2 away, scaled by that symbol's
    level (levels_mv[level]); the received symbol m is the sent symbol m - latency. Constant DAC thresholds."""
    from measure import prbs
    UI = deck.UI
    _, _, sent = prbs.prbs7_symbols(n, 0x7F)
    sent = np.asarray(sent)
    t = np.arange(0.0, (n + latency + 2) * UI, 0.25e-12)
    w = {"time": t}
    x = np.zeros_like(t)
    for m in range(latency, n + latency):
        tc = 20e-12 + m * UI + centre
        tri = np.clip(1 - np.abs(t - tc) / (UI / 2), 0, None)
        x += 1e-3 * levels_mv[sent[m - latency]] * tri
    w["v(ctle_p)"], w["v(ctle_n)"] = 0.14 + x / 2, 0.14 - x / 2
    for p, ck in enumerate(deck.PHASES):
        ph = 2 * np.pi * (t - 20e-12 - p * UI) / (4 * UI)
        w[f"v(r{ck})"] = 0.35 * (1 + np.sin(ph))            # rises through 0.35 V at 20 ps + (p + 4k) UI
    for p in range(4):
        for (tc, _), th in zip(deck.THRESH, (-0.080, 0.0, 0.085)):
            w[f"v(xrx.r{p}{tc}p)"] = np.full_like(t, 0.14 + th / 2)
            w[f"v(xrx.r{p}{tc}n)"] = np.full_like(t, 0.14 - th / 2)
    return w, sent


@pytest.mark.parametrize("centre", [+2 * deck.UI / 20, -2 * deck.UI / 20])
@pytest.mark.parametrize("levels, worst", [((-120, -40, 45, 130), 0), ((-130, -45, 40, 120), 2)])
def test_ctle_eye_centre_and_worst_sub_eye(centre, levels, worst):
    w, sent = _eye_waves(centre, levels)
    eye = analyse.ctle_eye(w, 0.7, sent)
    c = eye["centre"]
    assert c["offset"] == pytest.approx(centre, abs=1e-15)          # the sign of the offset is kept
    assert c["errors"] == 0
    assert c["latency"] == 4        # the first clock edge, within UI/2 of the record's start, is not sampled
    expect = [1e-3 * (levels[k + 1] - levels[k]) for k in range(3)]
    assert c["heights"] == pytest.approx(expect, rel=1e-2)
    assert int(np.argmin(c["heights"])) == worst                     # the worst sub-eye, on either side
    # at the clock crossing itself the eye is smaller by the triangle's slope
    a = eye["at_clock"]
    assert a["offset"] == pytest.approx(0.0, abs=1e-15)
    assert min(a["heights"]) == pytest.approx(min(expect) * (1 - abs(centre) / (deck.UI / 2)), rel=1e-2)


def test_ctle_eye_closed_and_missing_inputs():
    w, sent = _eye_waves(0.0, (0, 0, 0, 0))
    eye = analyse.ctle_eye(w, 0.7, sent)
    assert all(max(r["heights"]) <= 0 for r in eye["scan"])          # a closed eye has no positive height
    w, sent = _eye_waves(0.0, (-120, -40, 45, 130))
    del w["v(rck90)"]
    with pytest.raises(KeyError):
        analyse.ctle_eye(w, 0.7, sent)


def test_lane_energy_counts_weights_and_its_window():
    UI = deck.UI
    t = np.linspace(0, 200 * UI, 20001)
    w = {"time": t}
    for s in deck.SUPPLIES:
        w[f"i(vdd_{s})"] = np.zeros_like(t)
    w["i(vdd_drv)"] = np.full_like(t, -1e-3)          # ngspice: a delivering source's branch current is negative
    w["i(vdd_ckrx)"] = np.full_like(t, -8e-3)         # counts one eighth
    w["i(vdd_ld)"] = np.full_like(t, -5e-3)           # the other DQs' loads count nothing
    w["i(vdd_ctle)"] = np.where(t < 50 * UI, -1.0, 0.0)   # outside the window (the last 100 + 4 UI)
    en = analyse.energy(w, 0.7, 100)
    per_ma = 0.7 * 1e-3 * UI / 2                        # 1 mA for one symbol time, per bit
    assert en["drv"] == pytest.approx(per_ma, rel=1e-6)
    assert en["ckrx"] == pytest.approx(8 * per_ma, rel=1e-6)
    assert en["ctle"] == pytest.approx(0.0, abs=1e-30)
    assert en["total"] == pytest.approx(2 * per_ma, rel=1e-6)
