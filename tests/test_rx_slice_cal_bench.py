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


# ---- the deck's measurement lines on a stand-in parent ----------------------------------------------------------
def control_lines():
    text = open(DECK).read()
    m = re.search(r"^\.control\n(.*?)^\.endc$", text, re.M | re.S)
    assert m, "benches/rx_slice_cal.sp: no .control section"
    return m.group(1).splitlines()


def run_standin(tmp_path, cal_high_mv, cal_low_mv, gate_mv):
    """The deck's control lines on a stand-in rx_slice: outp - outn = cal_high_mv while its port cal is high and
    cal_low_mv while it is low (outp a B source of v(cal); a parent without the port cal sees it low), and its xctle's
    gi - gr = gate_mv."""
    ports = parent_ports()
    cal = "v(cal)" if "cal" in ports else "0"
    stand = [".subckt rx_ctle_standin vss", f"Vg gi gr {gate_mv * 1e-3}", "Rg gr vss 1k", ".ends",
             ".subckt rx_slice " + " ".join(ports),
             f"Bp outp 0 V = 0.15 + ({cal} > 0.35 ? {cal_high_mv * 1e-3} : {cal_low_mv * 1e-3})",
             "Vn outn 0 0.15", "xctle 0 rx_ctle_standin"]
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


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
@pytest.mark.parametrize("hi,lo,gate", [(0.4, 41.0, 0.3), (-2.5, -39.0, -1.7)])
def test_figures_known_answer_both_signs(tmp_path, hi, lo, gate):
    vals, out = run_standin(tmp_path, hi, lo, gate)
    assert set(vals) == {"cal_input_mv", "cal_gate_diff_mv", "line_level_mv"}, out
    # with ctle_cal high (in mV), where the parent takes it; the parent without the port cal sees it low
    want_hi = hi if "cal" in parent_ports() else lo
    assert vals["cal_input_mv"] == pytest.approx(want_hi, abs=0.01)
    assert vals["line_level_mv"] == pytest.approx(lo, abs=0.01)       # with ctle_cal low
    assert vals["cal_gate_diff_mv"] == pytest.approx(gate, abs=0.01)
