#!/usr/bin/env python3
"""Writes a netlist of the twelve blocks for the lane's deck, taking the named blocks from cells/ (transistors)
and the rest from the behavioural stand-ins (benches/behavioural/standins.sp), with the primitives those need.

    python3 benches/behavioural/mix_netlist.py OUT.sp [BLOCK ...]     # BLOCK ... from cells/, or 'all'
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
BLOCKS = ["tx_ser2to1", "tx_therm_enc", "tx_ser4to1", "tx_driver", "rx_term", "rx_ctle", "rx_refdac",
          "rx_slicer", "rx_demux1to2", "clk_rx", "clk_delay", "clk_div2quad"]


def subckts(text):
    out, name, cur = {}, None, []
    for line in text.splitlines():
        m = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
        if m:
            name, cur = m.group(1), [line]
            continue
        if name:
            cur.append(line)
            if re.match(r"\s*\.ends", line, re.I):
                out[name] = "\n".join(cur)
                name = None
    return out


def main(argv):
    out = argv[1]
    real = BLOCKS if argv[2:] == ["all"] else argv[2:]
    for b in real:
        if b not in BLOCKS:
            sys.exit(f"unknown block {b}")
    st = subckts(open(os.path.join(HERE, "standins.sp")).read())
    parts = ["* lane netlist: transistors for " + (", ".join(real) or "none") + "; stand-ins for the rest"]
    parts += [v for k, v in st.items() if k.startswith("bh_")]
    for b in BLOCKS:
        if b in real:
            parts.append(open(os.path.join(ROOT, "cells", b + ".sp")).read())
        else:
            parts.append(st[b])
    with open(out, "w") as fh:
        fh.write("\n".join(parts) + "\n")


if __name__ == "__main__":
    main(sys.argv)
