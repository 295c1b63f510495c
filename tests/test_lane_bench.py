"""The lane bench: its parents are what their generator writes, its deck wires the codes it is given, and its
measurements (decisions at the timing plan's latency, the eye at the sampling instant with its margins, drift,
energy) give known answers on a synthetic record (tests/lane_synth.py) and fail on a broken one."""
import json
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from lane import deck, make_parents, analyse   # noqa: E402
from lane_synth import lane_waves, UI          # noqa: E402

CODES = {"driver": {"mu0": 18, "mu1": 18, "mu2": 18, "md0": 20, "md1": 20}, "term_trim": None,
         "dac": [[11, 31, 52], [12, 30, 53], [10, 33, 50], [9, 29, 55]],
         "trim": [[32, 31, 33], [30, 34, 29], [35, 28, 32], [27, 36, 1]], "delay": 8, "aperture_s": 15e-12}
PLAIN_CELL = "* rx_term without trim legs (test input)\n.subckt rx_term pad en vdd vss\n.ends\n"
TRIM_CELL = ("* rx_term with trim legs (test input)\n.subckt rx_term pad en t0 t1 t2 t3 t4 vdd vss\n"
             "Rt pad mid {39.6*rscale}\nNsw mid en vss vss nmos_slvt l=20n nfin=500\n.ends\n")


def test_parents_are_generated(tmp_path):
    make_parents.main(["make_parents.py", str(tmp_path)])
    for name in make_parents.FILES:
        with open(os.path.join(ROOT, "lane", name)) as fh:
            committed = fh.read()
        assert (tmp_path / name).read_text() == committed, f"lane/{name} differs from make_parents.py's output"


# ---- codes ---------------------------------------------------------------------------------------------------
def test_codes_checked():
    c = deck.check_codes(CODES, term_trim_legs=False)
    assert c["dac"][2] == [10, 33, 50] and c["term_trim"] is None and c["aperture_s"] == 15e-12
    assert deck.check_codes(dict(CODES, dac=[[0, 64, 127]] * 4), term_trim_legs=False)["dac"][3] == [0, 64, 127]
    assert deck.check_codes(dict(CODES, term_trim=8), term_trim_legs=True)["term_trim"] == 8


@pytest.mark.parametrize("change, legs", [
    ({"driver": dict(CODES["driver"], md1=32)}, False),          # not 5-bit
    ({"driver": {"mu0": 1, "mu1": 1, "mu2": 1, "md0": 1}}, False),  # a branch missing
    ({"dac": [[11, 31, 52]] * 3}, False),                        # three phases
    ({"dac": [[11, 31]] * 4}, False),                            # two thresholds
    ({"dac": [[11, 31, 128]] * 4}, False),                       # not 7-bit
    ({"dac": [[-1, 31, 52]] * 4}, False),                        # negative
    ({"trim": [[32, 31, 33]] * 3}, False),                       # three phases of slicer trims
    ({"trim": [[32, 31, 64]] * 4}, False),                       # not 6-bit
    ({"trim": [[32, 31.0, 33]] * 4}, False),                     # not an integer
    ({"delay": -1}, False), ({"delay": 8.0}, False),
    ({"aperture_s": -1e-12}, False), ({"aperture_s": 80e-12}, False), ({"aperture_s": float("nan")}, False),
    ({"term_trim": 8}, False),                                   # a trim code for a cell without legs
    ({"term_trim": None}, True),                                 # no trim code for a cell with legs
    ({"term_trim": 32}, True),
])
def test_codes_rejected(change, legs):
    with pytest.raises(ValueError):
        deck.check_codes(dict(CODES, **change), term_trim_legs=legs)
    c = dict(CODES)
    del c["delay"]
    with pytest.raises(ValueError):
        deck.check_codes(c, term_trim_legs=False)


def test_bench_settings_hold_no_code():
    b = deck.read_bench(os.path.join(ROOT, "lane", "codes.toml"))
    assert b == {"fwd_clock_phase_ps": 0.0}
    assert deck.read_codes(os.path.join(ROOT, "lane", "codes.toml")) == {"bench": b}
    import tomllib
    with open(os.path.join(ROOT, "lane", "codes.toml"), "rb") as fh:
        assert set(tomllib.load(fh)) == {"bench"}


@pytest.mark.parametrize("text", ["[bench]\nfwd_clock_phase_ps = 'zero'\n", "[bench]\n", "[bench]\nfwd_clock_phase_ps = 500.0\n",
                                  "[bench]\nfwd_clock_phase_ps = true\n"])
def test_bench_settings_garbled(tmp_path, text):
    f = tmp_path / "codes.toml"
    f.write_text(text)
    with pytest.raises(ValueError):
        deck.read_bench(str(f))


def _xrx_ports(lines):
    xrx = [ln for ln in lines if ln.startswith("xrx ")][0].split()
    return xrx[1:-1]


@pytest.mark.parametrize("trim", [None, 9])
def test_deck_wires_each_phase_dac_and_the_trim(tmp_path, trim):
    cell = tmp_path / "rx_term.sp"
    cell.write_text(PLAIN_CELL if trim is None else TRIM_CELL)
    text = make_parents.rx_slice(str(cell))
    if trim is None:
        assert "\nxterm pad vdd_ctle vdd_ctle vss rx_term" in text and "tt0" not in text
    else:
        assert "\nxterm pad vdd_ctle tt0 tt1 tt2 tt3 tt4 vdd_ctle vss rx_term" in text
    ports = make_parents.subckt_ports(text, "rx_slice")
    c = deck.check_codes(dict(CODES, term_trim=trim), term_trim_legs=trim is not None)
    lines = deck.circuit(deck.Plan(4), c, {"fwd_clock_phase_ps": 0.0}, ROOT, "h.sp", "n.sp")
    nodes = _xrx_ports(lines)
    assert len(nodes) == len(ports)
    at = dict(zip(ports, nodes))
    for p in range(4):
        for t, tc in enumerate("lmh"):
            code = sum((at[f"p{p}c{tc}{k}"] == "chi") << k for k in range(6))
            assert code == CODES["dac"][p][t]          # each phase its own codes, bit 0 the least significant
    if trim is not None:
        assert sum((at[f"tt{k}"] == "chi") << k for k in range(5)) == trim
    for sl in range(12):                               # each slicer its own trim ports, at its own trained code
        assert sum((at[f"trm{sl}_{k}"] == "chi") << k for k in range(6)) == CODES["trim"][sl // 3][sl % 3]
        p, t = divmod(sl, 3)
        inst = [ln for ln in text.replace("\n+ ", " ").splitlines() if ln.startswith(f"xslc_{p}_{t} ")][0].split()
        assert inst[8:14] == [f"trm{sl}_{k}" for k in range(6)] and inst[-1] == "rx_slicer"
    assert at["q0"] == "q0" and at["ck1g75"] == "rx_ck1g75"


def test_netlist_term_must_match_the_parent(tmp_path):
    cells = tmp_path / "cells.sp"
    with open(os.path.join(ROOT, "cells", "rx_term.sp")) as fh:
        cells.write_text(fh.read())
    has_trim, written_for = deck.parent_term_trim(ROOT)
    assert deck.check_netlist_term(ROOT, str(cells)) == has_trim
    cells.write_text(TRIM_CELL if not has_trim else PLAIN_CELL)
    with pytest.raises(ValueError, match="make_parents"):
        deck.check_netlist_term(ROOT, str(cells))
    cells.write_text("* no rx_term\n")
    with pytest.raises(ValueError):
        deck.check_netlist_term(ROOT, str(cells))


def test_rx_term_ports_garbled(tmp_path):
    cell = tmp_path / "rx_term.sp"
    cell.write_text(".subckt rx_term pad en t0 t1 vdd vss\n.ends\n")
    with pytest.raises(ValueError):
        make_parents.rx_term_ports(str(cell))


def test_logic_input_replicas_load_q_and_ck1g75():
    text = make_parents.rx_slice()
    for n in [f"q{k}" for k in range(24)] + ["ck1g75"]:
        assert f"\nxlg_{n} {n} vdd_lg vss rx_slice_logic_input" in text
    assert "\nCwlg_ck1g75 ck1g75 vss {1f*wload}" in text
    assert "Np y a vdd vdd pmos_lvt l=20n nfin=2" in text and "Nn y a vss vss nmos_lvt l=20n nfin=2" in text


def test_word_timing_follows_the_plan():
    p = deck.Plan(6)
    # word w >= 1 is launched WORD_LAUNCH after the ck1g75 falling edge at T0 + (2w+1) T35
    assert p.word_time[1] == pytest.approx(deck.T0 + 3 * deck.T35 + deck.WORD_LAUNCH)
    assert np.diff(p.word_time[1:]) == pytest.approx([deck.T175] * 4)
    # symbol k of word w is d(2k) msb and d(2k+1) lsb
    for k in range(8):
        assert [2 * a + b for a, b in zip(p.d_levels(2 * k), p.d_levels(2 * k + 1))] == list(p.levels[k::8])
    # symbol 0 leaves tx_ser4to1 on the ck270 edge 3 UI after R1, the first ck0 edge after rst falls
    assert deck.TX_LAUNCH0 == pytest.approx(deck.T0 + 11 * UI)
    assert deck.T_RST < deck.TX_LAUNCH0 - 3 * UI <= deck.T_RST + deck.T35


def test_energy_weights_leave_out_what_is_not_the_slice():
    assert analyse.ENERGY_WEIGHT["ckrx"] == pytest.approx(1 / 8)
    assert analyse.ENERGY_WEIGHT["ld"] == 0 and analyse.ENERGY_WEIGHT["lg"] == 0
    assert all(analyse.ENERGY_WEIGHT[s] == 1 for s in ("ser", "drv", "tck", "ctle", "dac", "slc", "dmx", "dly", "div"))


# ---- start-up decks ----------------------------------------------------------------------------------------
def test_start_up_decks():
    p = deck.Plan(6)
    c = deck.check_codes(CODES, False)
    b = {"fwd_clock_phase_ps": 0.0}
    rx = deck.build_op(p, c, b, ROOT, "h.sp", "n.sp", "op.txt", part="rx")
    assert "\nxrx " in rx and "\nxtx " not in rx and "\nxck " not in rx and "print all > op.txt" in rx
    ck = deck.build_op(p, c, b, ROOT, "h.sp", "n.sp", "op.txt", part="clk")
    assert "\nxck " in ck and "\nxrx " not in ck and "\nxtx " not in ck
    with pytest.raises(KeyError):          # no operating point of the whole lane is sought
        deck.build_op(p, c, b, ROOT, "h.sp", "n.sp", "op.txt", part="lane")
    text, vecs = deck.build(p, c, b, ROOT, "h.sp", "n.sp", "w.txt", ic={"xrx.vref": 0.175, "ibias": 0.446},
                            ic_from="the receiver's and the clock path's operating points")
    assert ".ic v(ibias)=0.446 v(xrx.vref)=0.175" in text and " uic\n" in text
    assert set(deck.BIAS_NODES) <= set(vecs) and set(deck.FWD_VECS) <= set(vecs)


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


# ---- the bench as a command ---------------------------------------------------------------------------------
def test_bench_fails_on_a_broken_netlist(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text("* empty corner\n.param vdd=0.7 rscale=1 cscale=1 wload=1\n")
    netlist = tmp_path / "cells.sp"
    netlist.write_text("* no cells at all\n")
    codes = tmp_path / "codes.json"
    codes.write_text(json.dumps(CODES))
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/nonexistent"))
    r = subprocess.run([sys.executable, os.path.join(ROOT, "lane", "run_lane.py"), "--header", str(header),
                        "--netlist", str(netlist), "--dir", str(tmp_path / "run"), "--periods", "1",
                        "--codes-json", str(codes)], capture_output=True, text=True, env=env, timeout=300)
    assert r.returncode != 0
    assert "FAILED" in r.stderr
    assert "symbol_errors" not in r.stdout


def test_bench_fails_without_codes(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "lane", "run_lane.py"), "--header", "h", "--netlist",
                        "n", "--dir", str(tmp_path)], capture_output=True, text=True, timeout=60)
    assert r.returncode != 0 and "codes-json" in r.stderr


def test_bench_fails_without_its_inputs(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, os.path.join(ROOT, "lane", "run_lane.py")], capture_output=True,
                       text=True, env=env, timeout=60)
    assert r.returncode != 0
    assert "SIGNOFF_HEADER" in r.stderr


# ---- measurements on a synthetic record with a known answer --------------------------------------------------
def _f(g, span):
    return g / (g + span)          # where sub-eye of gap g closes, in UI from the cursor (tests/lane_synth.py)


@pytest.mark.parametrize("c", [+5e-12, -5e-12])
@pytest.mark.parametrize("levels, worst", [((-120, -40, 45, 130), 0), ((-130, -45, 40, 120), 2)])
def test_lane_figures_known_answer(c, levels, worst):
    w, sent, exp = lane_waves(levels_mv=levels, c=c)
    fig = analyse.evaluate(w, 0.7, sent, 15e-12)
    want_lat = {r - k for r, k in exp.items() if r >= analyse.RUN_IN and k >= 0}
    assert len(want_lat) == 1 and fig["latency_symbols"] == want_lat.pop()
    assert fig["latency_spread_symbols"] == 0 and fig["symbol_errors"] == 0
    assert fig["latency_best_alignment_symbols"] == fig["latency_symbols"]
    assert fig["symbols_checked"] >= 127
    assert fig["data_delay_ps"] == pytest.approx(3.6 * UI * 1e12, abs=1.0)
    gaps = np.diff(levels)
    span = levels[3] - levels[0]
    f = abs(c) / UI
    h = [(1 - f) * g - f * span for g in gaps]                       # heights at the sampling instant
    assert [fig[f"subeye_{n}_mv"] for n in ("low", "mid", "high")] == pytest.approx(h, abs=0.3)
    assert fig["subeye_height_mv"] == pytest.approx(min(h), abs=0.3)
    e = fig["eye"]
    assert int(np.argmin(e["heights"])) == worst and int(np.argmin(e["widths"])) == worst
    for j, n in enumerate(("low", "mid", "high")):
        half = _f(gaps[j], span) * UI * 1e12
        assert fig[f"subeye_{n}_left_ps"] == pytest.approx(half + c * 1e12, abs=0.2)    # the instant is c late
        assert fig[f"subeye_{n}_right_ps"] == pytest.approx(half - c * 1e12, abs=0.2)
        # every phase's slicers on their own symbols (a quarter of them, not every pattern): never narrower than
        # the pooled eye, and c late on the same side
        for side, want in (("left", half + c * 1e12), ("right", half - c * 1e12)):
            per = [fig[f"subeye_{n}_p{q}_{side}_ps"] for q in range(4)]
            assert min(per) >= want - 0.2 and min(per) < want + 0.5 * UI * 1e12
    # the trained instant c after the centre: the worst sub-eye's left margin exceeds its right by 2 c
    assert fig["lane_worst_subeye_margin_imbalance_ps"] == pytest.approx(2 * c * 1e12, abs=0.3)
    assert fig["lane_subeye_width_ui"] == pytest.approx(2 * _f(min(gaps), span), abs=0.005)
    assert fig["eye_best_offset_ps"] == pytest.approx(-c * 1e12, abs=0.6)   # information: back to the cursor
    assert fig["ctle_decision_errors"] == 0


def test_phase_margins_known_answer_and_garbled_input():
    """Four levels whose samples shrink towards 0 in proportion, to nothing 20 ps before the instant and 10 ps after
    it: every sub-eye's margins are 20 ps left and 10 ps right (not swapped); a wrong shape or no symbol fails."""
    offs = analyse.EYE_OFFSETS
    labels = np.array([0, 1, 2, 3] * 5)
    a = np.array([-0.09, -0.03, 0.03, 0.09])[labels]
    scale = np.where(offs < 0, np.maximum(1 + offs / 20e-12, 0.0), np.maximum(1 - offs / 10e-12, 0.0))
    left, right = analyse.phase_margins(scale[:, None] * a[None, :], labels)
    assert np.allclose(left, 20e-12, atol=0.6e-12) and np.allclose(right, 10e-12, atol=0.6e-12)
    with pytest.raises(ValueError):
        analyse.phase_margins(scale[:, None] * a[None, :-1], labels)
    with pytest.raises(ValueError):
        analyse.phase_margins(np.zeros((offs.size, 0)), labels[:0])


def test_latency_follows_the_clock_and_data_delay():
    lat = []
    for d in (3.0 * UI, 4.0 * UI, 5.0 * UI):
        w, sent, exp = lane_waves(d=d)
        fig = analyse.evaluate(w, 0.7, sent, 15e-12)
        want = {r - k for r, k in exp.items() if r >= analyse.RUN_IN and k >= 0}
        assert {fig["latency_symbols"]} == want
        lat.append(fig["latency_symbols"])
    assert len(set(lat)) > 1                # the plan's latency moves with the timing, not a constant


def _read_slot(w, read, m):
    """The time span of read `read` (after the rising edge `read` of ck1g75) and the q indices of slot m."""
    t = w["time"]
    rises = t[1:][(w["v(rx_ck1g75)"][1:] > 0.35) & (w["v(rx_ck1g75)"][:-1] <= 0.35)]
    span = (t >= rises[read] + 42e-12) & (t < rises[read + 1] + 42e-12)
    return span, [3 * m, 3 * m + 1, 3 * m + 2]


def test_thermometer_bubble_is_a_symbol_error():
    w, sent, exp = lane_waves()
    base = analyse.evaluate(w, 0.7, sent, 15e-12)
    # a compared slot that carries level 1 (low 1, mid 0, high 0): swap its low and high outputs -> (0, 0, 1)
    r = next(r for r in sorted(exp) if r >= 170 and exp[r] >= 0 and sent[exp[r]] == 1)
    span, (lo, _, hi) = _read_slot(w, r // 8, r % 8)
    a, b = w[f"v(q{lo})"].copy(), w[f"v(q{hi})"].copy()
    w[f"v(q{lo})"][span], w[f"v(q{hi})"][span] = b[span], a[span]
    fig = analyse.evaluate(w, 0.7, sent, 15e-12)
    assert fig["thermometer_bubbles"] == 1
    assert fig["symbol_errors"] == base["symbol_errors"] + 1       # the count of ones is still 1: an error anyway


def test_word_slip_fails():
    w, sent, exp = lane_waves()
    base = analyse.evaluate(w, 0.7, sent, 15e-12)
    # the demultiplexer's outputs one read (8 symbols) late
    t = w["time"]
    shift = int(round(8 * UI / (t[1] - t[0])))
    for k in range(24):
        w[f"v(q{k})"] = np.concatenate((np.zeros(shift), w[f"v(q{k})"][:-shift]))
    fig = analyse.evaluate(w, 0.7, sent, 15e-12)
    assert fig["symbol_errors"] > 50
    assert fig["latency_symbols"] == base["latency_symbols"]                 # the plan does not move
    assert fig["latency_best_alignment_symbols"] == base["latency_symbols"] + 8   # a search would
    assert fig["symbol_errors_at_best_alignment"] == 0


@pytest.mark.parametrize("d", [1.5 * UI, 3.6 * UI + 8 * UI])
def test_transmitter_slip_fails(d):
    w, sent, _ = lane_waves(d=d)
    with pytest.raises(ValueError):
        analyse.evaluate(w, 0.7, sent, 15e-12)


def test_q_off_a_rail_fails():
    w, sent, exp = lane_waves()
    r = next(r for r in sorted(exp) if r >= 170)
    span, (lo, _, _) = _read_slot(w, r // 8, r % 8)
    w[f"v(q{lo})"][span] = 0.5 * w[f"v(q{lo})"][span] + 0.17          # 0.17 or 0.52 V: off both rails by > 70 mV
    with pytest.raises(ValueError, match="rail"):
        analyse.evaluate(w, 0.7, sent, 15e-12)


@pytest.mark.parametrize("node", ["v(xrx.vref)", "v(xrx.xctle.gr)", "v(xrx.r2hn)"])
def test_drift_fails(node):
    w, sent, _ = lane_waves()
    t = w["time"]
    w[node] = w[node] + 0.2e-3 * t / t[-1]             # 0.2 mV over the record: passes
    fig = analyse.evaluate(w, 0.7, sent, 15e-12)
    assert fig["drift_worst_node"] == node and 0.05 < fig["drift_worst_mv"] < 0.2
    w[node] = w[node] + 1.0e-3 * t / t[-1]             # 1.2 mV over the record, about 0.8 over the window: fails
    with pytest.raises(ValueError, match="drift"):
        analyse.evaluate(w, 0.7, sent, 15e-12)


def test_thresholds_averaged_over_the_compared_window_alone():
    w, sent, _ = lane_waves()
    t = w["time"]
    early = t < 3e-9                                    # before the compared symbols
    w["v(xrx.r1mp)"] = np.where(early, 0.5, w["v(xrx.r1mp)"])
    thr = analyse.thresholds(w, 4e-9, 12e-9)
    assert thr[1, 1] == pytest.approx(0.0, abs=1e-9)
    assert thr[0, 2] == pytest.approx(0.085, abs=1e-9) and thr[3, 0] == pytest.approx(-0.080, abs=1e-9)


def test_energy_window_and_forwarded_clock_apart():
    w, sent, _ = lane_waves()
    t = w["time"]
    w["i(vdd_drv)"] = np.where(t < 3e-9, -1.0, -2e-3)   # a huge current before the window counts nothing
    fig = analyse.evaluate(w, 0.7, sent, 15e-12)
    per_ma = 0.7 * 1e-3 * UI / 2 * 1e12                 # pJ a bit for 1 mA over one symbol
    assert fig["energy_drv_pj_per_bit"] == pytest.approx(2 * per_ma, rel=1e-6)
    # 1 mA on each supply: ser drv tck ctle dac slc dmx dly div at 1 (drv 2 mA), ckrx 1/8, ld and lg not counted
    assert fig["energy_pj_per_bit"] == pytest.approx((10 + 1 / 8) * per_ma, rel=1e-6)
    # line driver: 0.7 V behind 50 ohm into 0.35 V (7 mA) a leg; terminations 0.35 V at 7 mA a leg
    assert fig["energy_fwd_clock_pj_per_bit"] == pytest.approx(2 * 0.7 * 7 * per_ma / 0.7, rel=1e-6)
    assert fig["energy_fwd_clock_term_pj_per_bit"] == pytest.approx(2 * 0.35 * 7 * per_ma / 0.7, rel=1e-6)
    assert fig["energy_window_ps"] == pytest.approx(fig["symbols_checked"] * UI * 1e12)


def test_missing_waveform_fails():
    w, sent, _ = lane_waves()
    del w["v(rck90)"]
    with pytest.raises(KeyError):
        analyse.evaluate(w, 0.7, sent, 15e-12)
    w, sent, _ = lane_waves()
    w["v(rx_ck1g75)"] = np.zeros_like(w["time"])
    with pytest.raises(ValueError, match="dead"):
        analyse.evaluate(w, 0.7, sent, 15e-12)


def test_closed_eye_has_no_margin():
    w, sent, _ = lane_waves(levels_mv=(-120, -40, 45, 130), c=30e-12)   # sampling 30 ps off the cursor
    fig = analyse.evaluate(w, 0.7, sent, 15e-12)
    assert fig["subeye_height_mv"] < 0 and fig["lane_subeye_width_ui"] == 0


def test_divider_first_pass_off_the_plan_is_not_read():
    # phase clocks in quadrature from t0, a ck180 edge 6 UI after a ck0 edge captures that ck0 edge's pass
    t0, T = 1e-9, 4 * UI
    edges = [np.array([t0 + m * UI + k * T for k in range(8)]) for m in range(4)]
    c = edges[2][1] + 1e-12                      # a ck1g75 edge just after the second ck180 edge
    inst = analyse._pass(c, edges)               # its pass: the ck0 edge 6 UI before, the first
    assert inst == pytest.approx([t0 + m * UI for m in range(4)])
    # the divider's start: the first ck90 edge 33 ps after the first ck0 edge (as at ss with wload = 2): not read
    start = [e.copy() for e in edges]
    start[1][0] = t0 + 33e-12
    assert analyse._pass(c, start) is None
    # the same slip on a later pass is an error
    later = [e.copy() for e in edges]
    later[1][2] = edges[0][2] + 33e-12
    with pytest.raises(ValueError):
        analyse._pass(edges[2][3] + 1e-12, later)


# ---- a stream run in segments side by side (lane/run_lane.py, analyse.evaluate_segments) --------------------------
def _segment_waves(first, nsym, levels=(-120, -40, 45, 130)):
    t_end = deck.TX_LAUNCH0 + (nsym + 6) * UI
    w, sent, _ = lane_waves(levels_mv=levels, c=3e-12, nsym=nsym, t_end=t_end, first_symbol=first)
    return w, sent


@pytest.mark.parametrize("levels", [(-120, -40, 45, 130), (-130, -45, 40, 120)])
def test_segments_give_the_whole_streams_figures(levels):
    """Two segments (symbols 0..231 and 88..295 of the stream) against one run of symbols 0..295: the same
    stream symbols compared once each, at the same stream instants and phases, so the same eye. (Each segment
    compares only symbols with analyse.HISTORY_UI = 128 of its own before them.)"""
    w_whole, sent_whole = _segment_waves(0, 296, levels)
    whole = analyse.evaluate(w_whole, 0.7, sent_whole, 15e-12)
    a, b = _segment_waves(0, 232, levels), _segment_waves(88, 208, levels)
    fig = analyse.evaluate_segments([(a[0], a[1], 0), (b[0], b[1], 88)], 0.7, 15e-12)
    for k in ("symbols_checked", "first_symbol_compared", "last_symbol_compared", "symbol_errors",
              "latency_symbols", "latency_spread_symbols"):
        assert fig[k] == whole[k], k
    assert fig["segments"] == 2
    assert fig["segment0_symbols_checked"] + fig["segment1_symbols_checked"] == whole["symbols_checked"]
    assert fig["segment1_symbols_checked"] < 208 - analyse.HISTORY_UI  # the overlap is compared once
    assert fig["first_symbol_compared"] == analyse.HISTORY_UI
    assert np.array_equal(fig["eye"]["symbols"], whole["eye"]["symbols"])
    assert np.array_equal(fig["eye"]["phase"], whole["eye"]["phase"])
    assert np.max(np.abs(fig["eye"]["instants"] - whole["eye"]["instants"])) < 1e-15
    for n in ("low", "mid", "high"):
        assert fig[f"subeye_{n}_mv"] == pytest.approx(whole[f"subeye_{n}_mv"], abs=1e-4)
        assert fig[f"subeye_{n}_left_ps"] == pytest.approx(whole[f"subeye_{n}_left_ps"], abs=1e-4)
        assert fig[f"subeye_{n}_right_ps"] == pytest.approx(whole[f"subeye_{n}_right_ps"], abs=1e-4)
        for p in range(4):
            assert fig[f"subeye_{n}_p{p}_mv"] == pytest.approx(whole[f"subeye_{n}_p{p}_mv"], abs=1e-4)
    # energy per bit: the same constant supply currents give the same figure over any windows
    assert fig["energy_pj_per_bit"] == pytest.approx(whole["energy_pj_per_bit"], rel=1e-3)
    assert fig["energy_window_ps"] == pytest.approx(whole["energy_window_ps"], abs=1.0)


def test_segment_errors_add_up():
    a, b = _segment_waves(0, 232), _segment_waves(88, 208)
    base = analyse.evaluate_segments([(a[0], a[1], 0), (b[0], b[1], 88)], 0.7, 15e-12)
    w = dict(b[0])
    w["v(q5)"] = w["v(q5)"].copy()
    w["v(q5)"][w["time"] > 0.5 * w["time"][-1]] = 0.7 - w["v(q5)"][w["time"] > 0.5 * w["time"][-1]]
    fig = analyse.evaluate_segments([(a[0], a[1], 0), (w, b[1], 88)], 0.7, 15e-12)
    assert base["symbol_errors"] == 0 and fig["segment0_symbol_errors"] == 0
    assert fig["symbol_errors"] == fig["segment1_symbol_errors"] > 0


@pytest.mark.parametrize("first_b", [40, 36, 0])
def test_segments_with_a_gap_or_out_of_order_fail(first_b):
    """From symbol 40 the second segment's first compared symbol (168, with its 128 of history) leaves a gap after
    the first's last (about 152); 36 is not a whole word; from 0 it compares nothing after the first's last."""
    a = _segment_waves(0, 168)
    b = _segment_waves(first_b, 168) if first_b % 8 == 0 else _segment_waves(32, 168)
    with pytest.raises(ValueError):
        analyse.evaluate_segments([(a[0], a[1], 0), (b[0], b[1], first_b)], 0.7, 15e-12)


def test_plan_segment_sends_the_stream_from_its_word():
    whole, seg = deck.Plan(37), deck.Plan(21, first_word=16)
    assert seg.first_symbol == 128 and len(seg.levels) == 168
    assert np.array_equal(seg.levels, whole.levels[128:296])
    assert seg.d_levels(3) == whole.d_levels(3)[16:37]
    assert seg.word_time == whole.word_time[:21]
    with pytest.raises(ValueError):
        deck.Plan(21, first_word=-1)
    with pytest.raises(ValueError):
        deck.Plan(0)


def test_segment_plans_cover_the_stream_with_history():
    """Two periods compare stream symbols 128 to 391 (264, at least 257) in one run of 50 words, one period 128
    to 255 (128, at least 127) in one of 33; every run compares only after 128 symbols of its own history, and a
    later segment after the symbols that the one before compared."""
    from lane import run_lane as R
    (lo2, hi2, h2), = R.segment_plan(R.PERIODS_TWO)
    assert (lo2, hi2, h2) == (128, 391, 128) and hi2 - lo2 + 1 >= 257
    (lo, hi, h), = R.segment_plan(R.PERIODS_ONE)
    assert (lo, hi, h) == (128, 255, 128) and hi - lo + 1 >= 127
    assert R.segments_for("ss_0p665V_100C") == R.PERIODS_TWO and R.segments_for("tt_0p70V_25C") == R.PERIODS_ONE
    two = R.segment_plan(((0, 26), (11, 26)))
    assert two[0][0] == 128 and two[1][0] == 8 * 11 + 128        # the second's own history, not the first's end
    assert all(h_ >= R.HISTORY_MIN for _, _, h_ in two)
