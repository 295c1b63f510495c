"""The rx_slice_cal bench (benches/rx_slice_cal.sp, written by benches/make_rx_slice_cal.py): what each of the
parent's ports is tied to (the codes read back from the deck's instance line against lane/rx_slice.sp's port list),
a port that the bench does not know, and the deck's own measurement lines on a stand-in parent with known outputs:
the figures' signs, their scale (mV) and which operating point (ctle_cal high or low) each one is taken at."""
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import make_rx_slice_cal as gen        # noqa: E402
from lane import make_parents         # noqa: E402

DECK = os.path.join(ROOT, "benches", "rx_slice_cal.sp")


def parent_ports():
    with open(os.path.join(ROOT, "lane", "rx_slice.sp")) as fh:
        return make_parents.subckt_ports(fh.read(), "rx_slice")


def deck_instance():
    """The nodes of the deck's xrx line (continuations joined), without the subcircuit's name."""
    text = open(DECK).read().replace("\n+", " ")
    m = re.search(r"^xrx (.*) rx_slice$", text, re.M)
    assert m, "benches/rx_slice_cal.sp: no rx_slice instance xrx"
    return m.group(1).split()


def code_of(nodes, names):
    """The code that the nodes of port names give (chi a 1, 0 a 0, names[0] the least significant bit)."""
    ports = parent_ports()
    v = 0
    for k, n in enumerate(names):
        node = nodes[ports.index(n)]
        assert node in ("chi", "0"), (n, node)
        v |= (node == "chi") << k
    return v


def test_deck_ties_every_code_as_the_trim_holds_it():
    nodes = deck_instance()
    ports = parent_ports()
    assert len(nodes) == len(ports)
    for p in range(4):
        for t in range(3):
            names = make_parents.dac_codes(p)[7 * t:7 * t + 7]
            assert code_of(nodes, names) == gen.CAL_CODE == 64
    for s in range(12):
        assert code_of(nodes, make_parents.SLC_TRIM[s]) == gen.TRIM_START == 32
    if "tt0" in ports:
        assert code_of(nodes, [f"tt{k}" for k in range(5)]) == gen.TERM_TRIM == 8
    assert nodes[ports.index("pad")] == "pad_far"
    assert nodes[ports.index("vss")] == "0"
    for ck in make_parents.PHASES:
        assert nodes[ports.index(ck)] == ck
        assert re.search(rf"^R{ck} {ck} 0 1k$", open(DECK).read(), re.M)     # held low


def test_unknown_port_is_an_error():
    with pytest.raises(ValueError, match="does not know"):
        gen.nodes_for(["pad", "ibias", "mystery"])


def test_code_bits_least_significant_first():
    assert gen.bits(64, 7) == [0, 0, 0, 0, 0, 0, 1]
    assert gen.bits(8, 5) == [0, 0, 0, 1, 0]


# ---- the deck's numbers are the logic's ----------------------------------------------------------------------
def rtl(name):
    return open(os.path.join(ROOT, "rtl", name)).read()


def test_numbers_are_the_logics():
    assert int(re.search(r"CAL_CODE = 7'd(\d+);", rtl("dq_core.sv")).group(1)) == gen.CAL_CODE
    assert int(re.search(r"RST_CODE = 6'd(\d+);", rtl("dq_offs_trim.sv")).group(1)) == gen.TRIM_START
    assert int(re.search(r"LEAD_WORDS = 8'd(\d+);", rtl("dq_offs_trim.sv")).group(1)) == gen.LEAD_WORDS
    hold = int(re.search(r"HOLD_WORD = 32'h([0-9A-Fa-f]{8});", rtl("dq_core.sv")).group(1), 16)
    levels = {2 * ((hold >> (2 * m)) & 1) + ((hold >> (2 * m + 1)) & 1) for m in range(16)}
    assert levels == {gen.HOLD_LEVEL}                       # symbol m = 2 bit(2m) + bit(2m+1), every one the same
    lg = rtl("ipam_logic.sv")
    assert int(re.search(r"r_trm_settle <= 8'd(\d+);", lg).group(1)) == gen.SETTLE_WORDS
    assert int(re.search(r"r_trm_win <= 6'd(\d+);", lg).group(1)) == gen.WIN_WORDS


def test_cal_rises_once_through_the_logics_source():
    nodes = deck_instance()
    assert nodes[parent_ports().index("cal")] == "cal"
    text = open(DECK).read()
    m = re.search(r"^vcal cal_s 0 PWL\(0 0 (\S+) 0 (\S+) \{vdd\}\)$", text, re.M)
    assert m and float(m.group(1)) == pytest.approx(gen.T_CAL) and float(m.group(2)) > float(m.group(1))
    assert re.search(r"^Rcal cal_s cal 1k$", text, re.M)
    assert re.search(rf"^Vtx tx_s 0 \{{vdd\*{gen.HOLD_LEVEL}/3\}}$", text, re.M)


# ---- the deck's measurement lines on a stand-in parent ----------------------------------------------------------
def control_lines():
    text = open(DECK).read()
    m = re.search(r"^\.control\n(.*?)^\.endc$", text, re.M | re.S)
    assert m, "benches/rx_slice_cal.sp: no .control section"
    return m.group(1).splitlines()


def word(k):
    """The instant k words after cal is high."""
    return gen.T_CAL + gen.RAMP + k * gen.T_WORD


def run_standin(tmp_path, pts_mv, gate_mv):
    """The deck's control lines on a stand-in rx_slice whose outp - outn follows the PWL pts_mv [(t, mV)] and whose
    xctle's gi - gr is gate_mv."""
    ports = parent_ports()
    pwl = " ".join(f"{t:.9e} {0.15 + v * 1e-3:.9e}" for t, v in pts_mv)
    stand = [".subckt rx_ctle_standin vss", f"Vg gi gr {gate_mv * 1e-3}", "Rg gr vss 1k", ".ends",
             ".subckt rx_slice " + " ".join(ports), f"Vp outp 0 PWL({pwl})", "Vn outn 0 0.15",
             "xctle 0 rx_ctle_standin"]
    stand += [f"Rt_{p} {p} 0 1meg" for p in ports if p not in ("outp", "outn", "vss")]
    stand += [".ends"]
    deck = ["* rx_slice_cal measurement test", "Vsup vsup 0 0.7", "Vchi chi 0 0.7", *stand,
            "vcal cal_s 0 0.7", "Rcal cal_s cal 1k", "Rpad pad_far 0 50",
            "xrx " + " ".join(deck_instance()) + " rx_slice",
            ".control", *control_lines(), ".endc", ".end"]
    path = tmp_path / "rsc.sp"
    path.write_text("\n".join(deck) + "\n")
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60).stdout
    vals = dict((k, float(v)) for k, v in re.findall(r"^(\w+_mv) = (\S+)$", out, re.M))
    return vals, out


END = gen.LEAD_WORDS + 18 * (gen.SETTLE_WORDS + gen.WIN_WORDS)
W0, W1 = gen.LEAD_WORDS, gen.LEAD_WORDS + gen.SETTLE_WORDS + gen.WIN_WORDS


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
@pytest.mark.parametrize("peak,dip,want", [(0.6, -0.3, 0.6), (0.3, -0.6, -0.6)])
def test_figures_known_answer_both_orders(tmp_path, peak, dip, want):
    # -42 mV at the start (cal low), a -5 mV spike before the window and a +5 mV one after it (neither may count),
    # inside the window a peak and a dip of unequal size, then the settled value at the end; gi - gr -0.07 mV
    pts = [(0.0, -42.0), (word(W0 - 8), -5.0), (word(W0 - 1), 0.1), (word(W0 + 4), peak), (word(W0 + 10), 0.1),
           (word(W0 + 16), dip), (word(W1 - 1), 0.1), (word(W1 + 6), 5.0), (word(W1 + 12), 0.1),
           (word(END - 50), -0.25), (word(END) + 1e-9, -0.25)]
    vals, out = run_standin(tmp_path, pts, -0.07)
    assert set(vals) == {"line_level_mv", "cal_first_window_mv", "cal_input_mv", "cal_gate_diff_mv"}, out
    assert vals["line_level_mv"] == pytest.approx(-42.0, abs=0.01)
    assert vals["cal_first_window_mv"] == pytest.approx(want, abs=0.01)     # signed: the larger magnitude
    assert vals["cal_input_mv"] == pytest.approx(-0.25, abs=0.01)
    assert vals["cal_gate_diff_mv"] == pytest.approx(-0.07, abs=0.001)
