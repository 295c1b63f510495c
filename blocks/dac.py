"""Block measurement of one corner for the model's part dac: rx_refdac's three thresholds at each of its 128 codes.

Operating points of rx_refdac at the 128 codes (7 bits, model.params.DAC_CODES) (one deck, a loop of operating points), the three slicers'
reference inputs on its outputs, as in the lane's rx_slice (dac_deck); thr_v[p][t][k] = refp - refn of threshold
t at code k, the same cell for the four phases (no mismatch in the nominal model). The decks are written, run and
read as blocks/decks.py says; the log reading has pytest cases in tests/test_blocks_dac.py.
"""
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from blocks import common                       # noqa: E402
from blocks.decks import MeasureError, NUM, _hdr, _run   # noqa: E402
from model.params import DAC_BITS, DAC_CODES     # noqa: E402

WRITER = "blocks/dac.py"      # named in the first line of each deck that it writes


def dac_deck(header, netlist, root=ROOT):
    """One rx_refdac, its three outputs on the reference inputs of three rx_slicer (clock low: reset, as
    between decisions; at DC the gates draw only leakage), the signal inputs at the CTLE's output CM (0.14 V).
    The three 7-bit codes share seven bench sources through 1 kohm; a loop of operating points over k = 0..127
    prints 'dac k lo mid hi' (refp - refn of each threshold, volts). Each operating point starts at ngspice's
    gmin stepping (option noopiter): its first plain Newton solve from zero almost never converged here (129 of
    the 129 went on to gmin stepping at tt and ff, 128 at ss), so it was 100 iterations spent for nothing each;
    at tt / ss / ff the deck took 19.1 / 18.6 / 23.2 CPU s with them and 9.5 / 6.9 / 7.6 without, every printed
    value the same (docs/failures/ci-cpu-budget.md)."""
    L = _hdr(header, netlist, f"dac: rx_refdac thresholds at codes 0..{DAC_CODES - 1}", root, writer=WRITER)
    L += ["Vdd vdd 0 {vdd}", "Vcm cm 0 0.14", "Vck ck 0 0"]
    for b in range(DAC_BITS):
        L += [f"Vc{b} c{b}_s 0 0", f"Rc{b} c{b}_s c{b} 1k"]
    bits = " ".join(f"c{b}" for b in range(DAC_BITS))
    L.append(f"xdac {bits} {bits} {bits} rlp rln rmp rmn rhp rhn vdd 0 rx_refdac")
    for t in "lmh":
        L.append(f"xs{t} cm cm r{t}p r{t}n ck q{t} qb{t} vdd 0 rx_slicer")
    L += [".control", "option noopiter", "option numdgt=12", "op", "let vdv = v(vdd)", 'set p0 = $curplot',
          "let k = 0", f"while k < {DAC_CODES}"]
    for b in range(DAC_BITS):
        L += [f"let bb = floor(k/{2 ** b}) - 2*floor(k/{2 ** (b + 1)})", "let vb = bb*vdv",
              f"alter vc{b} dc = $&vb"]
    L += ["op", "let tl = v(rlp) - v(rln)", "let tm = v(rmp) - v(rmn)", "let th = v(rhp) - v(rhn)",
          'set s_tl = "$&tl"', 'set s_tm = "$&tm"', 'set s_th = "$&th"',
          "set pn = $curplot", "setplot $p0", "destroy $pn",
          'echo "dac $&k $s_tl $s_tm $s_th"', "let k = k + 1", "end", ".endc", ".end"]
    return "\n".join(L) + "\n"


def read_dac_log(path, n=DAC_CODES):
    """thr[t][k] from the 'dac k lo mid hi' lines; every code exactly once, or an error."""
    thr = np.full((3, n), np.nan)
    seen = set()
    for line in open(path, errors="replace"):
        m = re.match(rf"^dac\s+({NUM})\s+({NUM})\s+({NUM})\s+({NUM})\s*$", line.strip())
        if not m:
            continue
        k = int(round(float(m.group(1))))
        if not 0 <= k < n or k in seen:
            raise MeasureError(f"{path}: DAC code {k} out of range or repeated")
        seen.add(k)
        thr[:, k] = [float(m.group(i)) for i in (2, 3, 4)]
    if len(seen) != n or not np.all(np.isfinite(thr)):
        raise MeasureError(f"{path}: {len(seen)} DAC codes of {n}")
    return thr


def measure_dac(header, netlist, d, vdd):
    """Part 'dac' (transistors): thr_v[p][t][k] = refp - refn of threshold t at code k, the same cell for the four
    phases (no mismatch in the nominal model)."""
    os.makedirs(d, exist_ok=True)
    common.write_spiceinit(d)
    cpu = _run(d, "dac", dac_deck(header, netlist))
    thr = read_dac_log(os.path.join(d, "dac.log"))
    steps = np.diff(thr, axis=1)
    return {"thr_v": [thr.tolist()] * 4,
            "check": {"step_mean_v": [float((thr[t, -1] - thr[t, 0]) / (DAC_CODES - 1)) for t in range(3)],
                      "step_min_v": steps.min(axis=1).tolist(), "step_max_v": steps.max(axis=1).tolist(),
                      "range_v": [[float(thr[t, 0]), float(thr[t, -1])] for t in range(3)], "cpu_s": cpu}}
