#!/usr/bin/env python3
"""Writes the lane's parent netlists lane/tx_slice.sp, lane/rx_slice.sp and lane/clk_path.sp.

The parents only wire the blocks of cells/ together (plus the receiver's ideal ratio ladder for vref and the
forwarded clock's 50 ohm terminations); their port lists are long (25 driver code bits, 72 DAC code bits), so they
are written by this script rather than by hand. Run `python3 lane/make_parents.py` after changing it; a test holds
the committed files equal to what it writes.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))

BRANCHES = ["mu0", "mu1", "mu2", "md0", "md1"]
DRV_CODES = [f"c{b}_{k}" for b in BRANCHES for k in range(5)]       # cmu0_0 .. cmd1_4
PHASES = ["ck0", "ck90", "ck180", "ck270"]
THRESH = ["l", "m", "h"]
DAC_BITS = 6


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
    ports = d + PHASES + ["rst", "pad", "ck1g75"] + DRV_CODES + ["vdd_ser", "vdd_drv", "vss"]
    out = [HEADER.format(name="tx_slice"),
           "* TX slice: tx_ser2to1 (8 symbols a 1.75 GHz cycle to 4 a 3.5 GHz cycle), four tx_therm_enc (one a",
           "* symbol), five tx_ser4to1 (one a driver branch: mu0 mu1 mu2 md0 md1) and tx_driver. The serialiser",
           "* path is fed from vdd_ser, the driver from vdd_drv, so that the bench can integrate each one's energy.",
           wrap([".subckt tx_slice"] + ports)]
    q = [f"q{k}" for k in range(8)]
    out.append(wrap(["xser2"] + d + ["ck0", "ck180"] + q + ["ck1g75", "rst", "vdd_ser", "vss", "tx_ser2to1"]))
    for m in range(4):
        out.append(f"xenc{m} q{2*m} q{2*m+1} " + " ".join(f"{b}_s{m}" for b in BRANCHES) + f" vdd_ser vss tx_therm_enc")
    for b in BRANCHES:
        out.append(f"xser4_{b} " + " ".join(f"{b}_s{m}" for m in range(4)) + " " + " ".join(PHASES)
                   + f" {b} vdd_ser vss tx_ser4to1")
    out.append(wrap(["xdrv"] + BRANCHES + DRV_CODES + ["pad", "vdd_drv", "vss", "tx_driver"]))
    out.append(".ends tx_slice\n")
    return "\n".join(out)


def rx_slice():
    codes = [c for p in range(4) for c in dac_codes(p)]
    q = [f"q{k}" for k in range(24)]
    ports = ["pad", "ibias"] + PHASES + ["rst"] + codes + q + ["ck1g75", "outp", "outn",
             "vdd_ctle", "vdd_dac", "vdd_slc", "vdd_dmx", "vss"]
    out = [HEADER.format(name="rx_slice"),
           "* RX slice: rx_term on the pad (enabled), rx_ctle (pad against vref), four rx_refdac (one a phase),",
           "* twelve rx_slicer (phase p, threshold t: instance xslc_p_t) and rx_demux1to2. vref = vdd/4, the",
           "* mid-level of the pad, comes from an ideal 3:1 ratio ladder (30 kohm over 10 kohm, 17.5 uA at 0.7 V),",
           "* written with rscale like every ideal resistor; a ratio holds under the resistors' spread. The CTLE",
           "* output outp, outn is a port so that the bench can record the eye at the slicers' inputs.",
           wrap([".subckt rx_slice"] + ports),
           "Rvref_top vdd_ctle vref {30k*rscale}",
           "Rvref_bot vref vss {10k*rscale}",
           "Cvref vref vss {200f*cscale}",
           "xterm pad vdd_ctle vdd_ctle vss rx_term",
           "xctle pad vref ibias outp outn vdd_ctle vss rx_ctle"]
    for p in range(4):
        out.append(wrap([f"xdac{p}"] + dac_codes(p)
                        + [f"r{p}{t}{s}" for t in THRESH for s in "pn"] + ["vdd_dac", "vss", "rx_refdac"]))
    for p, ck in enumerate(PHASES):
        for t, th in enumerate(THRESH):
            out.append(f"xslc_{p}_{t} outp outn r{p}{th}p r{p}{th}n {ck} dec{3*p+t} decb{3*p+t} vdd_slc vss rx_slicer")
    out.append(wrap(["xdmx"] + [f"dec{k}" for k in range(12)] + PHASES + q + ["ck1g75", "rst", "vdd_dmx", "vss",
                                                                                "rx_demux1to2"]))
    out.append(".ends rx_slice\n")
    return "\n".join(out)


def clk_path():
    ports = ["ckp", "ckn"] + [f"dc{k}" for k in range(6)] + ["rst"] + PHASES + ["vdd_ckrx", "vdd_dly", "vdd_div",
                                                                                   "vdd_ld", "vss"]
    out = [HEADER.format(name="clk_path"),
           "* Forwarded-clock path of one DQ: 50 ohm terminations of the complementary pair, clk_rx (shared by",
           "* eight DQs: besides this slice's clk_delay it drives the inputs of seven more), this slice's clk_delay",
           "* and clk_div2quad.",
           "*",
           "* The seven other DQs' delay lines are stood in for by replicas of clk_delay's input: its input",
           "* inverters (nfin 4/4, on ck and on ckb) each driving the chain's first nfin 8/8 inverter, with the",
           "* same wire loads. That is all of a delay line that clk_rx sees (the gate and Miller charge of the",
           "* input stage swinging as in the full block; the switched loads further in reach it only through the",
           "* second stage's Miller charge); the rest of those lines only adds run time. They are",
           "* fed from vdd_ld, so that their energy is not this slice's.",
           ".subckt clk_path_dly_input in inb vdd vss",
           "Xia in n0a vdd vss clk_delay_inv n=4",
           "Xja n0a n1a vdd vss clk_delay_inv n=8",
           "Xib inb n0b vdd vss clk_delay_inv n=4",
           "Xjb n0b n1b vdd vss clk_delay_inv n=8",
           "Cw0a n0a vss {0.15f*wload}",
           "Cw1a n1a vss {0.15f*wload}",
           "Cw0b n0b vss {0.15f*wload}",
           "Cw1b n1b vss {0.15f*wload}",
           ".ends clk_path_dly_input",
           wrap([".subckt clk_path"] + ports),
           "Rtp ckp vss {50*rscale}",
           "Rtn ckn vss {50*rscale}",
           "xckrx ckp ckn ck ckb vdd_ckrx vss clk_rx",
           "xdly ck ckb " + " ".join(f"dc{k}" for k in range(6)) + " dck dckb vdd_dly vss clk_delay"]
    for k in range(7):
        out.append(f"xdly_other{k} ck ckb vdd_ld vss clk_path_dly_input")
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
