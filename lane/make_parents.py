#!/usr/bin/env python3
"""Writes the lane's parent netlists lane/tx_slice.sp, lane/rx_slice.sp and lane/clk_path.sp.

The parents only wire the blocks of cells/ together (plus the receiver's ideal ratio ladder for vref and the
forwarded clock's 50 ohm terminations); their port lists are long (25 driver code bits, 84 DAC code bits), so they
are written by this script rather than by hand. Run `python3 lane/make_parents.py` after changing it; a test holds
the committed files equal to what it writes.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
from tools.junctions import terms  # noqa: E402
from model.params import DAC_BITS, TERM_TRIM_BITS, TRIM_BITS  # noqa: E402
from lane.deck import DRV_INPUTS  # noqa: E402  (tx_driver's branch inputs: the five true ones, the pull-ups' complements)
CELLS = os.path.join(os.path.dirname(HERE), "cells")

BRANCHES = ["mu0", "mu1", "mu2", "md0", "md1"]
DRV_CODES = [f"c{b}_{k}" for b in BRANCHES for k in range(5)]       # cmu0_0 .. cmd1_4
PHASES = ["ck0", "ck90", "ck180", "ck270"]
TX_CK = [f"{p}_buf" for p in PHASES]  # the TX slice's clocks after tx_clkbuf
TX_PULSES = [f"p{k}_buf" for k in range(4)]  # tx_clkbuf's 25 % pulses p0..p3 (high during UI slot k of the four)
THRESH = ["l", "m", "h"]


TRIM_PINS = [f"t{k}" for k in range(TERM_TRIM_BITS)]    # rx_term's binary trim legs, t0 the least significant
TERM_TRIM = [f"tt{k}" for k in range(TERM_TRIM_BITS)]   # rx_slice's ports that carry them
# rx_slice's ports that carry slicer s's offset trim (s = 3 p + t: phase p, threshold t), trm<s>_0 the least
# significant bit (rx_slicer tr0..tr5); the lane deck (lane/deck.py) ties them to the codes
SLC_TRIM = [[f"trm{s}_{k}" for k in range(TRIM_BITS)] for s in range(12)]


def subckt_ports(text, name):
    """The port list of subcircuit `name` in a netlist's text (continuation lines joined; parameters dropped)."""
    lines, cur = [], None
    for line in text.splitlines():
        if line.startswith("+") and cur is not None:
            cur += " " + line[1:]
            continue
        if cur is not None:
            lines.append(cur)
        cur = line
    if cur is not None:
        lines.append(cur)
    for line in lines:
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1].lower() == name.lower():
            return [x.lower() for x in w[2:] if "=" not in x]
    raise ValueError(f"no .subckt {name} in the netlist")


def rx_term_ports(path=None):
    """rx_term's ports as the cell file declares them: `pad en vdd vss` or, with trim legs, `pad en t0..t4 vdd vss`."""
    with open(path or os.path.join(CELLS, "rx_term.sp")) as fh:
        ports = subckt_ports(fh.read(), "rx_term")
    if ports not in (["pad", "en", "vdd", "vss"], ["pad", "en"] + TRIM_PINS + ["vdd", "vss"]):
        raise ValueError(f"rx_term ports {' '.join(ports)}: neither 'pad en vdd vss' nor "
                         f"'pad en {' '.join(TRIM_PINS)} vdd vss'")
    return ports


def dac_codes(p):
    return [f"p{p}c{t}{k}" for t in THRESH for k in range(DAC_BITS)]


def wrap(words, indent="+ ", width=110):
    lines, cur = [], ""
    for w in words:
        if len(cur) + len(w) + 1 > width:
            lines.append(cur)
            cur = indent + w
        else:
            cur = (cur + " " + w) if cur else w
    lines.append(cur)
    return "\n".join(lines)


def tx_slice():
    d = [f"d{k}" for k in range(16)]
    ports = d + PHASES + ["rst", "pad", "ck1g75"] + DRV_CODES + ["vdd_ser", "vdd_drv", "vdd_tck", "vdd_lg", "vss"]
    out = [HEADER.format(name="tx_slice"),
           "* TX slice: tx_clkbuf (the quadrature 3.5 GHz clocks from the ports ck0..ck270 to the buffered nets",
           "* ck0_buf..ck270_buf, and the 25 % pulses p0_buf..p3_buf made from them), tx_ser2to1 (8 symbols a",
           "* 1.75 GHz cycle to 4 a 3.5 GHz cycle, on ck0_buf and ck180_buf), four tx_therm_enc (one a symbol), five",
           "* tx_ser4to1 (one a driver branch: mu0 mu1 mu2 md0 md1, on all four buffered phases and pulses; each",
           "* pull-up's qb drives tx_driver's muKb, the pull-downs' qb only its wire) and tx_driver. The serialiser",
           "* path is fed from vdd_ser, the driver from vdd_drv and the clock buffers from vdd_tck, so that the bench",
           "* can integrate each one's energy.",
           "* tx_ser2to1's ck1g75 goes to the logic, which launches d0..d15 on it: it is loaded by a replica of the",
           "* logic's clock input (tx_slice_logic_clock) and by the wire to the logic ({1f*wload}). The logic",
           "* (synthesis of rtl/) takes ck1g75 through one inverter, the kit's INVx1_ASAP7_75t_R (rvt, nfin 3 each),",
           "* onto the clock pins of the sixteen flops that launch d0..d15 (DFFASRHQNx1_ASAP7_75t_R, whose clock",
           "* input is two inverters of rvt nfin 2 each in a row): the replica is that inverter with its output's",
           "* clock wire, and the sixteen flops' two clock inverters lumped as two inverters of 32 fins each with",
           "* sixteen flops' 0.15 fF of wire on each (benches/tx_ser2to1.sp times the hand-over with the flops",
           "* themselves; this replica gave its ck1g75 edges within 0.01 ps and its charge a edge within 0.1 % at tt",
           "* and ss in design-work runs). It is fed from vdd_lg, so that its energy is the logic's, not this slice's.",
           ".subckt tx_slice_logic_clock ck vdd vss",
           "Np ckn ck vdd vdd pmos_rvt l=20n nfin=3 " + terms(3),
           "Nn ckn ck vss vss nmos_rvt l=20n nfin=3 " + terms(3),
           "Cw ckn vss {1f*wload}",
           "Npf ckb ckn vdd vdd pmos_rvt l=20n nfin=32 " + terms(32),
           "Nnf ckb ckn vss vss nmos_rvt l=20n nfin=32 " + terms(32),
           "Cwb ckb vss {2.4f*wload}",
           "Nps ckc ckb vdd vdd pmos_rvt l=20n nfin=32 " + terms(32),
           "Nns ckc ckb vss vss nmos_rvt l=20n nfin=32 " + terms(32),
           "Cwc ckc vss {2.4f*wload}",
           ".ends tx_slice_logic_clock",
           wrap([".subckt tx_slice"] + ports)]
    q = [f"q{k}" for k in range(8)]
    out.append(wrap(["xtck"] + PHASES + TX_CK + TX_PULSES + ["vdd_tck", "vss", "tx_clkbuf"]))
    out.append(wrap(["xser2"] + d + [TX_CK[0], TX_CK[2]] + q + ["ck1g75", "rst", "vdd_ser", "vss", "tx_ser2to1"]))
    out.append("xlgck ck1g75 vdd_lg vss tx_slice_logic_clock")
    out.append("Cck1g75 ck1g75 vss {1f*wload}")
    for m in range(4):
        out.append(f"xenc{m} q{2*m} q{2*m+1} " + " ".join(f"{b}_s{m}" for b in BRANCHES) + f" vdd_ser vss tx_therm_enc")
    for b in BRANCHES:
        out.append(wrap([f"xser4_{b}"] + [f"{b}_s{m}" for m in range(4)] + TX_CK + TX_PULSES
                        + [b, f"{b}b", "vdd_ser", "vss", "tx_ser4to1"]))
    out.append(wrap(["xdrv"] + DRV_INPUTS + DRV_CODES + ["pad", "vdd_drv", "vss", "tx_driver"]))
    out.append(".ends tx_slice\n")
    return "\n".join(out)


def rx_slice(term_cell=None):
    """The RX slice parent; term_cell: the rx_term cell file whose ports it is written for (default cells/)."""
    codes = [c for p in range(4) for c in dac_codes(p)]
    q = [f"q{k}" for k in range(24)]
    term = rx_term_ports(term_cell)
    trim = TERM_TRIM if "t0" in term else []
    ports = ["pad", "ibias"] + PHASES + ["rst", "cal"] + codes + trim + sum(SLC_TRIM, []) + q + ["ck1g75", "outp",
             "outn", "vdd_ctle", "vdd_dac", "vdd_slc", "vdd_dmx", "vdd_lg", "vss"]
    out = [HEADER.format(name="rx_slice"),
           f"* written for rx_term ports: {' '.join(term)}",
           "* RX slice: rx_term on the pad (enabled"
           + (f", its trim legs t0..t{TERM_TRIM_BITS - 1} on ports tt0..tt{TERM_TRIM_BITS - 1}" if trim else "")
           + "), rx_ctle (pad against vref),",
           "* four rx_refdac (one a phase, each with its own codes), twelve rx_slicer (phase p,",
           "* threshold t: instance xslc_p_t, its offset trim tr0..tr5 on ports trm<3p+t>_0..5) and rx_demux1to2.",
           "* vref = vdd/4, the mid-level of the pad, comes from an",
           "* ideal 3:1 ratio ladder (30 kohm over 10 kohm, 17.5 uA at 0.7 V), written with rscale like every ideal",
           "* resistor; a ratio holds under the resistors' spread. The CTLE output outp, outn is a port so that the",
           "* bench can record the eye at the slicers' inputs.",
           "* rx_ctle's cal is the port cal, driven by the logic's ctle_cal of this DQ (rtl/ipam_logic.sv): high while",
           "* the slicers' offset trim runs (its gates joined, so that the slicers see the CTLE's own offset), low",
           "* otherwise.",
           "* The demultiplexer's outputs q0..q23 and its clock ck1g75 go to the logic: each is loaded by a replica of",
           "* the logic's input (rx_slice_logic_input: an inverter nfin 2/2, lvt, into its own 0.15 fF of wire) and",
           "* by the wire to the logic ({0.15f*wload} on each q, {1f*wload} more on the clock ck1g75). The replicas",
           "* are fed from vdd_lg, so that their energy is the logic's, not this slice's.",
           ".subckt rx_slice_logic_input a vdd vss",
           "Np y a vdd vdd pmos_lvt l=20n nfin=2 " + terms(2),
           "Nn y a vss vss nmos_lvt l=20n nfin=2 " + terms(2),
           "Cw y vss {0.15f*wload}",
           ".ends rx_slice_logic_input",
           wrap([".subckt rx_slice"] + ports),
           "Rvref_top vdd_ctle vref {30k*rscale}",
           "Rvref_bot vref vss {10k*rscale}",
           "Cvref vref vss {200f*cscale}",
           "xterm pad vdd_ctle " + (" ".join(TERM_TRIM) + " " if trim else "") + "vdd_ctle vss rx_term",
           "xctle pad vref ibias outp outn cal vdd_ctle vss rx_ctle"]
    for p in range(4):
        out.append(wrap([f"xdac{p}"] + dac_codes(p)
                        + [f"r{p}{t}{s}" for t in THRESH for s in "pn"] + ["vdd_dac", "vss", "rx_refdac"]))
    for p, ck in enumerate(PHASES):
        for t, th in enumerate(THRESH):
            out.append(wrap([f"xslc_{p}_{t}", "outp", "outn", f"r{p}{th}p", f"r{p}{th}n", ck, f"dec{3*p+t}",
                             f"decb{3*p+t}"] + SLC_TRIM[3 * p + t] + ["vdd_slc", "vss", "rx_slicer"]))
    out.append(wrap(["xdmx"] + [f"dec{k}" for k in range(12)] + PHASES + q + ["ck1g75", "rst", "vdd_dmx", "vss",
                                                                                "rx_demux1to2"]))
    for n in q + ["ck1g75"]:
        out.append(f"xlg_{n} {n} vdd_lg vss rx_slice_logic_input")
    for n in q:
        out.append(f"Cwlg_{n} {n} vss {{0.15f*wload}}")
    out.append("Cwlg_ck1g75 ck1g75 vss {1f*wload}")
    out.append(".ends rx_slice\n")
    return "\n".join(out)


def clk_path():
    ports = ["ckp", "ckn"] + [f"dc{k}" for k in range(6)] + ["rst"] + PHASES + ["vdd_ckrx", "vdd_dly", "vdd_div",
                                                                                   "vdd_ld", "vtp", "vtn", "vss"]
    out = [HEADER.format(name="clk_path"),
           "* Forwarded-clock path of one DQ: 50 ohm terminations of the complementary pair, clk_rx (shared by",
           "* eight DQs: besides this slice's clk_delay it drives the inputs of seven more), this slice's clk_delay",
           "* and clk_div2quad. The terminations return to ports vtp, vtn (0 V at the bench, which senses their",
           "* currents: the forwarded clock's line and terminations are not this slice's energy).",
           "*",
           "* The seven other DQs' delay lines are stood in for by one lumped replica of clk_delay's input: its",
           "* input inverters (nfin 4/4, on ck and on ckb) each driving the chain's first nfin 8/8 inverter, with",
           "* the same wire loads, seven times over (nfin 28/28 into 56/56, 7 x 0.15 fF). Seven identical",
           "* replicas on the same nets hold the same node voltages, so one replica of seven times the fins and",
           "* wire is the same circuit with a seventh of the devices. That is all of a delay line that clk_rx sees",
           "* (the gate and Miller charge of the input stage swinging as in the full block; the switched loads",
           "* further in reach it only through the second stage's Miller charge); the rest of those lines only adds",
           "* run time. The replica is fed from vdd_ld, so that its energy is not this slice's.",
           ".subckt clk_path_dly_input in inb vdd vss",
           "Xia in n0a vdd vss clk_delay_inv n=28",
           "Xja n0a n1a vdd vss clk_delay_inv n=56",
           "Xib inb n0b vdd vss clk_delay_inv n=28",
           "Xjb n0b n1b vdd vss clk_delay_inv n=56",
           "Cw0a n0a vss {7*0.15f*wload}",
           "Cw1a n1a vss {7*0.15f*wload}",
           "Cw0b n0b vss {7*0.15f*wload}",
           "Cw1b n1b vss {7*0.15f*wload}",
           ".ends clk_path_dly_input",
           wrap([".subckt clk_path"] + ports),
           "Rtp ckp vtp {50*rscale}",
           "Rtn ckn vtn {50*rscale}",
           "xckrx ckp ckn ck ckb vdd_ckrx vss clk_rx",
           "xdly ck ckb " + " ".join(f"dc{k}" for k in range(6)) + " dck dckb vdd_dly vss clk_delay",
           "xdly_others ck ckb vdd_ld vss clk_path_dly_input"]
    out.append("xdiv dck dckb " + " ".join(PHASES) + " rst vdd_div vss clk_div2quad")
    out.append(".ends clk_path\n")
    return "\n".join(out)


HEADER = ("* {name}: generated by lane/make_parents.py; do not edit by hand.")

FILES = {"tx_slice.sp": tx_slice, "rx_slice.sp": rx_slice, "clk_path.sp": clk_path}


def main(argv):
    outdir = argv[1] if len(argv) > 1 else HERE
    for name, fn in FILES.items():
        with open(os.path.join(outdir, name), "w") as fh:
            fh.write(fn())


if __name__ == "__main__":
    main(sys.argv)
