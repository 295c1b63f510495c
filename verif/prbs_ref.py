"""The PRBS7 constants written out in the logic, recomputed from the sequence (measure/prbs.py):

- RUN_MASK (rtl/prbs7_run.sv): bit k of the sequence after state s is parity(RUN_MASK[k] & s), s[0] the newest bit;
- REF_MAP (rtl/dq_core.sv): the full stream's last 7 bits before symbol k ([0] the newest) from the last 7 msbs
  ([0] the newest): full bit j = parity(REF_MAP[j] & msb history). The msbs of PRBS7 bit pairs are PRBS7 again.
read_sv_masks() reads them back from the .sv files, for tests/test_logic_helpers.py.
"""
import os
import re

from measure.prbs import prbs7

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def _run(s, n):
    out = []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        out.append(b)
        s = ((s << 1) | b) & 0x7F
    return out


def run_masks(n=32):
    """RUN_MASK[k], k = 0..n-1 (linear in the state: built from the seven unit states)."""
    masks = [0] * n
    for i in range(7):
        for k, b in enumerate(_run(1 << i, n)):
            masks[k] |= b << i
    return masks


def ref_map():
    """REF_MAP[j], j = 0..6, from the sequence: every non-zero msb history appears once a period."""
    b = prbs7(127 * 8, seed=0x7F)
    m = b[0::2]
    found = {}
    for k in range(8, 127 + 8):
        mh = sum(int(m[k - 1 - i]) << i for i in range(7))
        fh = sum(int(b[2 * k - 1 - i]) << i for i in range(7))
        found[mh] = fh
    cols = [found[1 << i] for i in range(7)]          # image of each unit msb history
    return [sum(((cols[i] >> j) & 1) << i for i in range(7)) for j in range(7)]


def read_sv_masks():
    """(RUN_MASK list, REF_MAP list) as written in rtl/prbs7_run.sv and rtl/dq_core.sv (index 0 first)."""
    run_txt = open(os.path.join(ROOT, "rtl", "prbs7_run.sv")).read()
    m = re.search(r"RUN_MASK\s*=\s*\{([^}]*)\}", run_txt)
    run = [int(x, 16) for x in re.findall(r"7'h([0-9A-Fa-f]+)", m.group(1))][::-1] if m else None
    core_txt = open(os.path.join(ROOT, "rtl", "dq_core.sv")).read()
    m = re.search(r"REF_MAP\s*=\s*\{([^}]*)\}", core_txt)
    ref = [int(x, 2) for x in re.findall(r"7'b([01]+)", m.group(1))][::-1] if m else None
    return run, ref
