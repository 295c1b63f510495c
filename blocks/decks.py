"""What the decks of the block benches share (blocks/link.py, blocks/dac.py, blocks/slicer.py, blocks/clock.py).

Each bench's measure_* function takes (header, netlist, run_dir, vdd, ...), writes its own ngspice decks in run_dir
that .include the corner's header and the cells' netlist, runs them (blocks/common.py) and turns the waveforms into
its part's figures (model/params.py). Every block is driven and loaded as in the lane (lane/deck.py,
lane/tx_slice.sp, lane/rx_slice.sp, lane/clk_path.sp, channel/channel.sp): bench clocks and data through 100 ohm
with 15 ps ramps, the forwarded clock through 50 ohm, the pads inside channel_dq / channel_ck, vref = vdd/4 from
the 30k/10k ladder, the CTLE's 20 uA reference current. Every figure is from transistors (schematic) at the corner
of the header.

This module holds what those decks share: the lane bench's timing constants and source impedances (lane/deck.py),
a deck's opening lines (_hdr), the run of one deck (_run), rx_term's instance for either of its port lists, the
receiver as the lane builds it (_rx_lines: rx_term, the vref ladder, rx_ctle, the twelve slicers' gates), the
driver on channel_dq (_driver_lines) and the end of a transient deck (_tran_lines). Its pytest cases are in
tests/test_blocks_link.py.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from blocks import common                       # noqa: E402
from lane import deck as ldeck                  # noqa: E402
from model.params import TERM_CODES, TERM_TRIM_BITS   # noqa: E402

UI = ldeck.UI
T7 = ldeck.T7
T35 = ldeck.T35
T0 = ldeck.T0
T_RST = ldeck.T_RST
RAMP = ldeck.RAMP
R_SRC_CLK = ldeck.R_SRC_CLK
R_SRC_FWD = ldeck.R_SRC_FWD
IBIAS = ldeck.IBIAS
PHASES = ldeck.PHASES
BRANCHES = ldeck.BRANCHES
DRV_INPUTS = ldeck.DRV_INPUTS
drv_input_on = ldeck.drv_input_on

MeasureError = common.MeasureError
NUM = common.NUM
read_figures = common.read_figures


def _hdr(header, netlist, title, root=ROOT, channel=False, writer="blocks/link.py"):
    """A deck's first lines: its title and the script that writes it (writer), the corner's header, the cells'
    netlist, and channel/channel.sp when the deck holds a channel."""
    L = [f"* {title} ({writer})", f".include {header}", f".include {netlist}"]
    if channel:
        L.append(f".include {os.path.join(root, 'channel', 'channel.sp')}")
    return L


def _bits(value, n):
    return [(value >> k) & 1 for k in range(n)]


def _run(d, name, text):
    path = os.path.join(d, name + ".sp")
    with open(path, "w") as fh:
        fh.write(text)
    return common.run_ngspice(d, path, os.path.join(d, name + ".log"))


def read_spectrum(path):
    """(freq, spectral density) from a wrdata file of a noise plot (two columns, no header, rising frequency); a
    missing file or another shape is a MeasureError."""
    import numpy as np
    if not os.path.isfile(path):
        raise common.MeasureError(f"no noise spectrum {path}: the noise analysis did not write it")
    a = np.loadtxt(path, ndmin=2)
    if a.shape[0] < 10 or a.shape[1] != 2 or not np.all(np.isfinite(a)) or np.any(np.diff(a[:, 0]) <= 0):
        raise common.MeasureError(f"{path}: not a noise spectrum (two columns, rising frequency, 10 points or more)")
    return a[:, 0], a[:, 1]


def rx_term_ports(netlist):
    """The port list of rx_term in the netlist (after pad): ['en'] or ['en', 't0', .., 't4']."""
    text = open(netlist).read()
    m = re.search(r"^\.subckt\s+rx_term\s+([^\n]*(?:\n\+[^\n]*)*)", text, flags=re.M | re.I)
    if not m:
        raise common.SimError(f"{netlist}: no .subckt rx_term")
    ports = m.group(1).replace("\n+", " ").split()
    ports = [p for p in ports if "=" not in p]
    if ports[0] != "pad" or ports[-2:] != ["vdd", "vss"]:
        raise common.SimError(f"rx_term ports {ports}: expected pad ... vdd vss")
    mid = ports[1:-2]
    trim = [f"t{k}" for k in range(TERM_TRIM_BITS)]
    if mid not in (["en"], ["en"] + trim):
        raise common.SimError(f"rx_term ports {ports}: expected 'pad en vdd vss' or 'pad en {' '.join(trim)} vdd vss'")
    return mid


def rx_term_instance(netlist, name, pad, en, vdd_node, term_trim, hi="chi"):
    """The instance line of rx_term for either port list; term_trim (0..31) is needed exactly when it has trim."""
    mid = rx_term_ports(netlist)
    if len(mid) == 1:
        if term_trim is not None:
            raise common.SimError("rx_term has no trim ports, but a term_trim was given")
        return f"{name} {pad} {en} {vdd_node} 0 rx_term"
    if term_trim is None or not 0 <= int(term_trim) < TERM_CODES:
        raise common.SimError(f"rx_term has {TERM_TRIM_BITS} trim bits (pad en t0 .. t4 vdd vss): give term_trim "
                              f"0..{TERM_CODES - 1} (the ZQ loop's), got {term_trim!r}")
    trim = " ".join(hi if b else "0" for b in _bits(int(term_trim), TERM_TRIM_BITS))
    return f"{name} {pad} {en} {trim} {vdd_node} 0 rx_term"


def _rx_lines(netlist, term_trim):
    """rx_term (enabled), the vref ladder of rx_slice, rx_ctle with its 20 uA and the twelve slicers' inputs."""
    return [
        "* receiver: rx_term enabled, vref = vdd/4 from the ladder of rx_slice, rx_ctle with 20 uA",
        rx_term_instance(netlist, "xterm", "pad_far", "vdd_rx", "vdd_rx", term_trim, hi="vdd_rx"),
        "Rvref_top vdd_rx vref {30k*rscale}", "Rvref_bot vref 0 {10k*rscale}", "Cvref vref 0 {200f*cscale}",
        f"Iref ibias 0 {IBIAS:g}", "Rref ibias 0 10meg",
        "xctle pad_far vref ibias outp outn 0 vdd_rx 0 rx_ctle",
        "* the twelve slicers' signal inputs on each output: pmos_slvt nfin=8 gates (source at vdd, drain at vss,",
        "* as in rx_slicer during evaluation); twelve written as one device of 96 fins, as benches/rx_ctle.sp",
        "Vrep vrep 0 {vdd}",
        "Nldp 0 outp vrep vrep pmos_slvt l=20n nfin=96",
        "Nldn 0 outn vrep vrep pmos_slvt l=20n nfin=96"]


def _driver_lines(codes):
    drv = []
    for b in BRANCHES:
        drv += ["chi" if x else "0" for x in _bits(int(codes[b]), 5)]
    return ["xdrv " + " ".join(DRV_INPUTS) + " " + " ".join(drv) + " pad_near vdd_drv 0 tx_driver",
            "xch pad_near pad_far channel_dq"]


def _tran_lines(vecs, t_stop, wave_file):
    """The end of a transient deck: save vecs, a 1 ps maximum step to t_stop (the kit's models need it), wrdata of
    vecs into wave_file, KLU."""
    return [".save " + " ".join(vecs),
            ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
            f"tran 1p {t_stop:.6e} 0 1p",
            f"wrdata {wave_file} " + " ".join(vecs),
            ".endc", ".options klu", ".end"]


def lane_integration(text):
    """The deck with the lane's integration (lane/deck.py: Gear, TMAX) in place of _tran_lines' 1 ps trapezoid: for
    the edge responses, which the model superposes into the waveform that it puts beside the lane's, so that the two
    share the integration."""
    tmax = f"{ldeck.TMAX * 1e12:g}p"
    lines = []
    found = 0
    for ln in text.splitlines():
        if ln.startswith("tran 1p "):
            parts = ln.split()
            ln = f"tran {tmax} {parts[2]} 0 {tmax}"
            found += 1
        lines.append(ln)
    if found != 1:
        raise common.SimError("the deck has no single 'tran 1p' line to set the lane's integration on")
    i = lines.index(".end")
    lines.insert(i, f".options method={ldeck.METHOD}")
    return "\n".join(lines) + "\n"
