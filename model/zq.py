"""The ZQ path of the model: the replica tx_driver on the ZQ pad, the external ZQ resistor (always on), the replica
rx_term (enabled or not), and the ZQ comparator.

The pad voltage v solves Kirchhoff's current law on the pad:

    sum over enabled pull-ups b of (code_b / code_max) * i_b_full(v)
        = v / r_zq + sum over enabled pull-downs b of (code_b / code_max) * i_b_full(v) + i_term(trim, v)

with each i_b_full the branch's current at code code_max, interpolated linearly in the measured table (the
segments are binary copies of one unit, so a branch's current is proportional to its code; model/params.py).
The left side falls and the right side rises with v, so the root on 0..vdd is unique (scipy.optimize.brentq).

The comparator: out = 1 when v > refs_v[rsel] + offset[rsel]: comparator_offsets_v[rsel] where the block
measurement gives one a reference (optional key), else comparator_offset_v for all three.

solve_three_point(params) gives the codes that the three-point calibration of A Design of Multi-Level
Single-Ended Transmitters for Memory Interfaces, Section 3.3, finds on this model, with this slice's changes:
- the external resistor is the only reference, so the reference's pairs C0/C1 and C3/C4 are both taken against it
  (Delta0 = Delta1 = 0 in (3.3.1) to (3.3.9)): C0 and C1 are the composite pull-up codes at which the pad crosses
  VDDQ/6, C3 and C4 those at which it crosses VDDQ/3, C6 the one at VDDQ/2; a loop that searches C0 from below and
  C1 from above gets C0 + C1 = 2 c* - 1 for a crossing between c* - 1 and c*, which halves the quantisation;
- the composite pull-up code is shared among mu0, mu1, mu2 (their units are equal): mu0 fills first, then mu1,
  then mu2;
- md1 is off at level 1 (level 1 is mu0 + md0), so C2 (md0 alone against the calibrated mu0 and the resistor, at
  VDDQ/6) is the md0 code: (3.3.14) becomes C_MD0 = C2; C5 (md1 against mu0 + mu1 and the resistor, at VDDQ/3) is
  the md1 code (3.3.15);
- (3.3.11) C_MU0 = 5/6 (C0 + C1), (3.3.12) C_MU1 = 2/3 (C3 + C4) - C_MU0, (3.3.13) C_MU2 = C6 - 2/3 (C3 + C4)
  hold as they are.
The termination trim is the logic's (logic_loop): with the pull-up at composite C3 + C4 (r_zq-equivalent at
VDDQ/3) and rx_term enabled, the first trim from 0 with the pad below VDDQ/3, i.e. the first at or below r_zq
there; the model's saturation includes it.

logic_loop(zq) runs the logic's loop (rtl/zq_cal.sv) comparison by comparison on the model's comparator: the
codes, counts and failure that the logic puts out for this ZQ path, including its fail-safe rule.
"""
import copy

import numpy as np
from scipy.optimize import brentq

from measure import pam4
from model.params import TERM_CODES, ParamsError, validate

BRANCHES = ("mu0", "mu1", "mu2", "md0", "md1")
PULL_UPS = ("mu0", "mu1", "mu2")
PULL_DOWNS = ("md0", "md1")


class ZqPath:
    """The ZQ pad of one corner, from part zq of the params."""

    def __init__(self, params, r_zq=None):
        validate(params, ["zq"])
        z = params["zq"]
        self.vdd = float(params["vdd"])
        self.v_pad = np.asarray(z["v_pad"], dtype=float)
        if self.v_pad[0] > 1e-3 or self.v_pad[-1] < self.vdd - 1e-3:
            raise ParamsError(f"params: zq.v_pad spans {self.v_pad[0]:.4g}..{self.v_pad[-1]:.4g} V, "
                              f"not 0..vdd = {self.vdd:.4g} V")
        i_pu = np.asarray(z["i_pu_full"], dtype=float)
        self.i_full = {"mu0": i_pu[0], "mu1": i_pu[1], "mu2": i_pu[2],
                       "md0": np.asarray(z["i_md0_full"], dtype=float),
                       "md1": np.asarray(z["i_md1_full"], dtype=float)}
        self.code_max = int(z["code_max"])
        self.r_zq = float(z["r_zq_ohm"] if r_zq is None else r_zq)
        if not self.r_zq > 0:
            raise ParamsError(f"params: zq.r_zq_ohm = {self.r_zq} is not positive")
        self.refs_v = np.asarray(z["refs_v"], dtype=float)
        self.offset_v = float(z["comparator_offset_v"])
        # one offset a reference where the block measurement gives them (the pair sees a different common mode at
        # each tap), else the single figure for all three
        offs = z.get("comparator_offsets_v")
        self.offsets_v = (np.asarray(offs, dtype=float) if offs is not None else np.full(3, self.offset_v))
        if self.offsets_v.shape != (3,) or not np.all(np.isfinite(self.offsets_v)):
            raise ParamsError(f"params: zq.comparator_offsets_v must be 3 finite numbers, got {offs!r}")
        self.term_v_pad = self.term_i = None
        if "term_v_pad" in z or "term_i" in z:
            if "term_v_pad" not in z or "term_i" not in z:
                raise ParamsError("params: zq needs both term_v_pad and term_i, or neither")
            self.term_v_pad = np.asarray(z["term_v_pad"], dtype=float)
            self.term_i = np.asarray(z["term_i"], dtype=float)
            if (self.term_i.ndim != 2 or self.term_i.shape[1] != self.term_v_pad.size
                    or np.any(np.diff(self.term_v_pad) <= 0) or not np.all(np.isfinite(self.term_i))):
                raise ParamsError(f"params: zq.term_i has shape {self.term_i.shape}, want "
                                  f"[T][{self.term_v_pad.size}] over a rising term_v_pad")

    @property
    def term_codes(self):
        return 0 if self.term_i is None else self.term_i.shape[0]

    # ---- branch currents -------------------------------------------------------------------------------
    def _code(self, codes, b):
        c = codes[b]
        if not 0 <= c <= self.code_max:
            raise ValueError(f"code of {b} = {c} is outside 0..{self.code_max}")
        return c

    def branch_current(self, b, code, v):
        """Current of branch b at code `code` (may be fractional) at pad voltage v: out of the pad's supply side
        into the pad for a pull-up, from the pad into the pull-down for md0/md1."""
        return (code / self.code_max) * np.interp(v, self.v_pad, self.i_full[b])

    def term_current(self, trim, v):
        """Current into rx_term at trim code `trim` at pad voltage v (None: disabled, 0)."""
        if trim is None:
            return 0.0 * np.asarray(v, dtype=float)
        if self.term_i is None:
            raise ParamsError("params: zq has no term_v_pad/term_i, so a term_trim cannot be modelled")
        if not (int(trim) == trim and 0 <= trim < self.term_codes):
            raise ValueError(f"term_trim {trim} is outside 0..{self.term_codes - 1}")
        return np.interp(v, self.term_v_pad, self.term_i[int(trim)])

    def net_current(self, v, codes, on, term_trim=None):
        """KCL residual at the pad: pull-up current in less the currents out (resistor, pull-downs, rx_term)."""
        up = sum(self.branch_current(b, self._code(codes, b), v) for b in PULL_UPS if on.get(b, False))
        down = sum(self.branch_current(b, self._code(codes, b), v) for b in PULL_DOWNS if on.get(b, False))
        return up - v / self.r_zq - down - self.term_current(term_trim, v)

    # ---- the contract ----------------------------------------------------------------------------------
    def pad_voltage(self, codes, on, term_trim=None):
        """Pad voltage (V) with the given branch codes (dict mu0..md1 -> 0..code_max; a branch that is off
        needs no code), branch inputs on (dict -> bool; missing = off) and rx_term trim (None = disabled)."""
        f0 = self.net_current(0.0, codes, on, term_trim)
        if f0 <= 0.0:                        # nothing pulls the pad up
            return 0.0
        f1 = self.net_current(self.vdd, codes, on, term_trim)
        if f1 >= 0.0:
            raise ValueError("the pull-ups still source current at vdd: the branch tables are not physical")
        return float(brentq(self.net_current, 0.0, self.vdd, args=(codes, on, term_trim), xtol=1e-9, rtol=1e-12))

    def compare(self, rsel, codes, on, term_trim=None):
        """The ZQ comparator: 1 when the pad is above reference rsel (0, 1, 2: VDDQ/6, /3, /2) plus its offset."""
        if rsel not in (0, 1, 2):
            raise ValueError(f"rsel {rsel} is not 0, 1 or 2")
        return int(self.pad_voltage(codes, on, term_trim) > self.refs_v[rsel] + self.offsets_v[rsel])

    # ---- helpers for the calibration ---------------------------------------------------------------------
    def composite(self, c, base=None):
        """Spread a composite pull-up code c (0..3 code_max, may be fractional) over mu0, mu1, mu2 in that order,
        after the codes already in `base` (dict of pull-up codes that stay); returns (codes, on)."""
        codes = {b: 0 for b in BRANCHES}
        codes.update(base or {})
        left = c
        for b in PULL_UPS:
            add = min(max(self.code_max - codes[b], 0), max(left, 0))
            codes[b] += add
            left -= add
        if left > 1e-9:
            raise ValueError(f"composite pull-up code {c} is beyond 3 x {self.code_max}")
        on = {b: codes[b] > 0 for b in PULL_UPS}
        return codes, on

    def level_voltages(self, codes, term_trim=None):
        """Pad voltages of the four PAM4 levels (encoder of docs/interfaces.md) into the ZQ resistor."""
        enc = [dict(md0=1, md1=1), dict(mu0=1, md0=1), dict(mu0=1, mu1=1, md1=1), dict(mu0=1, mu1=1, mu2=1)]
        return [self.pad_voltage(codes, {b: bool(e.get(b)) for b in BRANCHES}, term_trim) for e in enc]

    def term_resistance(self, trim, v):
        """Large-signal resistance v / i of rx_term at trim code `trim`."""
        return float(v / self.term_current(trim, v))


def _crossing(f, lo, hi):
    """The real-valued code in lo..hi at which f(code) (monotonic) changes sign; None if it does not."""
    flo, fhi = f(lo), f(hi)
    if flo == 0.0:
        return float(lo)
    if flo * fhi > 0:
        return None
    return float(brentq(f, lo, hi, xtol=1e-9))


def _search(cmp_at, lo, hi):
    """A comparator loop: the first code from lo up to hi at which cmp_at(code) differs from cmp_at(lo);
    None when it never flips (the code saturates)."""
    first = cmp_at(lo)
    for c in range(lo, hi + 1):
        if cmp_at(c) != first:
            return c
    return None


def solve_three_point(params, r_zq=None):
    """The codes that the three-point loop finds on this model (module docstring), for the logic's bench.

    Returns a dict:
      mu0 mu1 mu2 md0 md1   int   the codes, each equation evaluated with the real-valued crossings and rounded
                                  to the nearest integer, the earlier ones applied as integers (as a loop does)
      term_trim             int   the logic's trim (logic_loop: the first trim at or below the ZQ resistor at VDDQ/3;
                                  None: no trim table)
      exact                 dict  the real-valued crossings C0..C6 and the unrounded equation values
      loop                  dict  what a comparator loop gets: C0 searched from below (first code with the pad
                                  above the reference), C1 from above (last code below), likewise C3/C4; C6 the
                                  first code from below; C2 and C5 the first code from 0 with the pad below; and
                                  the codes from (3.3.11) to (3.3.15) on those (rounded half up)
      levels_v              [4]   pad levels into the ZQ resistor at the returned codes (and term disabled)
      rlm                   float min(A, B, C) / mean(A, B, C) of those levels (measure.pam4.rlm)
      saturated             bool  a crossing lies outside the code range (e.g. a ZQ resistor far from 50 ohm), the
                                  termination trim's included
    """
    zq = ZqPath(params, r_zq)
    cm = zq.code_max
    ref = zq.refs_v + zq.offsets_v
    exact, loop = {}, {}
    sat = False

    def rnd(x):
        return int(np.floor(x + 0.5))

    def pu_residual(r):                      # pad above the reference for composite pull-up code c
        return lambda c: zq.pad_voltage(*zq.composite(c)) - r

    def noted(x):                            # a crossing outside the code range marks the result saturated
        nonlocal sat
        if x is None:
            sat = True
        return x

    def pull_up_point(k):
        c = noted(_crossing(pu_residual(ref[k]), 0.0, 3.0 * cm))
        up = _search(lambda n: zq.compare(k, *zq.composite(n)), 0, 3 * cm)
        return (3.0 * cm if c is None else c), up

    # point 1, VDDQ/6: C0 = C1 (external resistor only), then md0 against mu0
    c01, up01 = pull_up_point(0)
    exact["C0"] = exact["C1"] = c01
    exact["C_MU0"] = 5.0 / 6.0 * (2 * c01)                                     # (3.3.11)
    mu0 = min(max(rnd(exact["C_MU0"]), 0), cm)

    def md_residual(k, base, b):
        def f(c):
            codes, on = zq.composite(0, base)
            codes[b], on[b] = c, True
            return zq.pad_voltage(codes, on) - ref[k]
        return f

    c2 = noted(_crossing(md_residual(0, {"mu0": mu0}, "md0"), 0.0, float(cm)))
    exact["C2"] = float(cm) if c2 is None else c2
    md0 = min(max(rnd(exact["C2"]), 0), cm)                                    # (3.3.14): C_MD0 = C2

    # point 2, VDDQ/3: C3 = C4, then md1 against mu0 + mu1
    c34, up34 = pull_up_point(1)
    exact["C3"] = exact["C4"] = c34
    exact["C_MU0+MU1"] = 2.0 / 3.0 * (2 * c34)
    exact["C_MU1"] = exact["C_MU0+MU1"] - exact["C_MU0"]                     # (3.3.12)
    s2 = rnd(exact["C_MU0+MU1"])
    mu1 = min(max(s2 - mu0, 0), cm)
    c5 = noted(_crossing(md_residual(1, {"mu0": mu0, "mu1": mu1}, "md1"), 0.0, float(cm)))
    exact["C5"] = float(cm) if c5 is None else c5
    md1 = min(max(rnd(exact["C5"]), 0), cm)                                    # (3.3.15)

    # point 3, VDDQ/2: C6
    c6, up6 = pull_up_point(2)
    exact["C6"] = c6
    exact["C_MU2"] = c6 - exact["C_MU0+MU1"]                                   # (3.3.13)
    mu2 = min(max(rnd(c6) - (mu0 + mu1), 0), cm)
    if any(not 0 <= x <= cm for x in (exact["C_MU0"], exact["C_MU1"], exact["C_MU2"])):
        sat = True

    # the same on a comparator loop's integers
    def md_search(k, base, b):
        def cmp_at(n):
            codes, on = zq.composite(0, base)
            codes[b], on[b] = n, True
            return zq.compare(k, codes, on)
        return _search(cmp_at, 0, cm)

    if None not in (up01, up34, up6):
        loop["C0"], loop["C1"] = up01, up01 - 1
        loop["mu0"] = min(rnd(5 * (loop["C0"] + loop["C1"]) / 6), cm)
        loop["C2"] = md_search(0, {"mu0": loop["mu0"]}, "md0")
        loop["md0"] = loop["C2"]
        loop["C3"], loop["C4"] = up34, up34 - 1
        s2l = rnd(2 * (loop["C3"] + loop["C4"]) / 3)
        loop["mu1"] = min(max(s2l - loop["mu0"], 0), cm)
        loop["C5"] = md_search(1, {"mu0": loop["mu0"], "mu1": loop["mu1"]}, "md1")
        loop["md1"] = loop["C5"]
        loop["C6"] = up6
        loop["mu2"] = min(max(up6 - s2l, 0), cm)
        if loop["C2"] is None or loop["C5"] is None:
            sat = True
    else:
        sat = True

    term_trim = None
    if zq.term_i is not None:
        exact["term_r_ohm"] = [zq.term_resistance(t, zq.vdd / 2) for t in range(zq.term_codes)]
        # the trim as the logic takes it (logic_loop): with the pull-up at composite C3 + C4, r_zq-equivalent at
        # VDDQ/3, the first trim from 0 with the pad below VDDQ/3; one beyond the trim's range saturates
        lp = logic_loop(zq)
        loop["term_trim"] = lp["term_trim"] if lp["ran"]["term"] else None
        term_trim = lp["term_trim"]
        if lp["sat_search"] is not None:
            sat = True
        exact["logic_loop"] = lp

    codes = dict(mu0=mu0, mu1=mu1, mu2=mu2, md0=md0, md1=md1)
    levels = zq.level_voltages(codes)
    return dict(codes, term_trim=term_trim, exact=exact, loop=loop, levels_v=levels, rlm=pam4.rlm(levels),
                saturated=bool(sat))


# the logic's reset codes (rtl/zq_cal.sv CODE_RST, TRIM_RST): what a failed calibration leaves where a code's
# searches did not all run
LOGIC_RESET_CODES = dict(mu0=18, mu1=18, mu2=18, md0=20, md1=20)
LOGIC_RESET_TRIM = 8


def logic_loop(zq, prev_codes=None, prev_trim=None):
    """The logic's three-point loop (rtl/zq_cal.sv) on this ZQ path, comparison by comparison.

    Searches in order C0 (composite pull-up up from 0, VDDQ/6, until above), C1 (down from 3 code_max until
    below), C2 (md0 up from 0 with mu0, until below), C3, C4 (as C0, C1 at VDDQ/3), C5 (md1 up with mu0, mu1,
    VDDQ/3), C6 (pull-up up, VDDQ/2), then the trim (up from 0 with the pull-up at C3 + C4 and rx_term on, VDDQ/3,
    until below). A search that turns at its first code or reaches its end without turning saturates, and the
    loop stops there (a saturated C0 or C3 counts for C1 or C4 too). The codes: mu0 = round(5/6 (C0 + C1)),
    mu1 = round(2/3 (C3 + C4)) - mu0, mu2 = C6 - round(2/3 (C3 + C4)), md0 = C2, md1 = C5 (rounded half up,
    clamped to 0..code_max); each code whose searches all ran is put out, the others keep prev_codes / prev_trim
    (default the logic's reset values).
    Returns {"codes", "term_trim", "counts" {C0..C6, term}, "ran" {C0..C6, term: bool}, "sat_search" (name or
    None), "clamped", "range" (the logic's range flag), "comparisons"}.
    """
    cm = zq.code_max
    pu_max = 3 * cm
    t_max = min(zq.term_codes, TERM_CODES) - 1 if zq.term_i is not None else None
    names = ["C0", "C1", "C2", "C3", "C4", "C5", "C6", "term"]
    counts = {n: 0 for n in names}
    ran = {n: False for n in names}
    ncmp = 0
    sat_search = None

    def search(cmp_at, start, end, want):
        nonlocal ncmp
        v, step, first = start, (1 if end >= start else -1), True
        while True:
            ncmp += 1
            hit = cmp_at(v) == want
            if hit:
                return v, first
            if v == end:
                return v, True
            v += step
            first = False

    def derived():
        s01, s34 = counts["C0"] + counts["C1"], counts["C3"] + counts["C4"]
        mu0_e = 32 if s01 >= 38 else (5 * s01 + 3) // 6
        p34 = (2 * s34 + 1) // 3
        mu1_e, mu2_e = p34 - mu0_e, counts["C6"] - p34
        clip = lambda x: min(max(x, 0), 31)                       # noqa: E731
        d = dict(mu0=min(mu0_e, 31), mu1=clip(mu1_e), mu2=clip(mu2_e), md0=min(counts["C2"], 31),
                 md1=min(counts["C5"], 31))
        clamped = mu0_e > 31 or not 0 <= mu1_e <= 31 or not 0 <= mu2_e <= 31
        return d, clamped, min(s34, pu_max)

    def pull_up(rsel):
        return lambda v: zq.compare(rsel, *zq.composite(v))

    def pull_down(rsel, base, b):
        def f(v):
            codes, on = zq.composite(0, base)
            codes[b], on[b] = v, True
            return zq.compare(rsel, codes, on)
        return f

    plan = [("C0", lambda: (pull_up(0), 0, pu_max, 1)),
            ("C1", lambda: (pull_up(0), pu_max, 0, 0)),
            ("C2", lambda: (pull_down(0, {"mu0": derived()[0]["mu0"]}, "md0"), 0, cm, 0)),
            ("C3", lambda: (pull_up(1), 0, pu_max, 1)),
            ("C4", lambda: (pull_up(1), pu_max, 0, 0)),
            ("C5", lambda: (pull_down(1, {"mu0": derived()[0]["mu0"], "mu1": derived()[0]["mu1"]}, "md1"), 0, cm,
                            0)),
            ("C6", lambda: (pull_up(2), 0, pu_max, 1))]
    if t_max is not None:
        def trim_cmp(t):
            codes, on = zq.composite(derived()[2])
            return zq.compare(1, codes, on, term_trim=t)
        plan.append(("term", lambda: (trim_cmp, 0, t_max, 0)))
    for name, make in plan:
        f, start, end, want = make()
        v, saturated = search(f, start, end, want)
        counts[name], ran[name] = v, True
        if saturated:
            sat_search = name
            if name in ("C0", "C3"):
                pair = "C1" if name == "C0" else "C4"
                counts[pair], ran[pair] = v, True
            break
    d, clamped, _ = derived()
    codes = dict(LOGIC_RESET_CODES if prev_codes is None else prev_codes)
    need = {"mu0": ("C0", "C1"), "mu1": ("C0", "C1", "C3", "C4"), "mu2": ("C3", "C4", "C6"),
            "md0": ("C0", "C1", "C2"), "md1": ("C0", "C1", "C3", "C4", "C5")}
    for b, srcs in need.items():
        if all(ran[n] for n in srcs):
            codes[b] = d[b]
    trim = LOGIC_RESET_TRIM if prev_trim is None else prev_trim
    if ran["C3"] and ran["C4"] and ran["term"]:
        trim = counts["term"]
    return {"codes": codes, "term_trim": trim, "counts": counts, "ran": ran, "sat_search": sat_search,
            "clamped": bool(clamped), "range": sat_search is not None or bool(clamped), "comparisons": ncmp}


# the pull-down's leg of the one-point calibration carries no external resistor (the NRZ ZQ calibration's second
# block, A Design of Multi-Level Single-Ended Transmitters for Memory Interfaces, Section 3.3, Figure 3.3.1 (b)):
# 1 Mohm stands for the open, so that the pad's operating point is defined where no pull-down conducts (code 0)
ONE_POINT_R_OPEN = 1e6


def one_point(zq):
    """One-point calibration on this ZQ path, comparison by comparison, as a loop that searches from the bottom.

    The one-point calibration of the earlier PAM-4 drivers (A Design of Multi-Level Single-Ended Transmitters for
    Memory Interfaces, Section 3.3, Figure 3.3.1 and the paragraph on earlier PAM-4 drivers) calibrates every
    branch at the single point VDDQ/2, here:
    - the pull-up: the composite pull-up code (mu0 fills first, then mu1, then mu2: ZqPath.composite) searched up
      from 0 against the external resistor (zq.r_zq) until the comparator at reference 2 (VDDQ/2, with the model's
      offset) says the pad is above it: the first such code, C_1P (the search is the three-point loop's C6, so
      C_1P = C6). The three pull-ups share it equally (their units are equal): each gets the integer nearest to
      C_1P / 3, computed as the logic rounds, (2 C_1P + 3) // 6 (C_1P / 3 is never half-way), clamped to
      0..code_max, so 3 x the code is within 1 of C_1P;
    - the pull-down: the three pull-ups on at that code and md0 and md1 on at one code n, on the pad with the
      external resistor taken off (ONE_POINT_R_OPEN; the NRZ calibration's second block, in which the calibrated
      pull-up is the reference), n searched up from 0 until the comparator at reference 2 says the pad is below
      VDDQ/2: the first such n. md0 and md1 both get n (their nominal ratio: md0's unit is twice md1's, so equal
      codes give 75 and 150 ohm, 50 ohm together against the 50 ohm pull-up).
    A search that turns at its first code, or reaches its end without turning, saturates: the calibration stops
    there and the codes of the searches that did not run are None.
    Returns {"codes" {mu0 mu1 mu2 md0 md1}, "counts" {"C_1P", "n_pd"}, "sat_search" (None, "C_1P" or "n_pd"),
    "comparisons"}.
    """
    cm = zq.code_max
    ncmp = 0

    def search(cmp_at, end, want):
        nonlocal ncmp
        for c in range(0, end + 1):
            ncmp += 1
            if cmp_at(c) == want:
                return c, c == 0
        return end, True

    c1p, sat = search(lambda c: zq.compare(2, *zq.composite(c)), 3 * cm, 1)
    codes = dict.fromkeys(BRANCHES)
    counts = {"C_1P": c1p, "n_pd": None}
    if sat:
        return {"codes": codes, "counts": counts, "sat_search": "C_1P", "comparisons": ncmp}
    p = min(max((2 * c1p + 3) // 6, 0), cm)
    codes.update(mu0=p, mu1=p, mu2=p)
    leg = copy.copy(zq)                      # the same tables and comparator, the resistor taken off
    leg.r_zq = ONE_POINT_R_OPEN

    def pd_cmp(n):
        c = dict(mu0=p, mu1=p, mu2=p, md0=n, md1=n)
        return leg.compare(2, c, dict.fromkeys(BRANCHES, True))

    n, sat = search(pd_cmp, cm, 0)
    counts["n_pd"] = n
    if sat:
        return {"codes": codes, "counts": counts, "sat_search": "n_pd", "comparisons": ncmp}
    codes.update(md0=n, md1=n)
    return {"codes": codes, "counts": counts, "sat_search": None, "comparisons": ncmp}


def one_point_exact(zq, pull_up_code):
    """The real-valued crossings of the one-point calibration (one_point) on this ZQ path, to show what its loop's
    integers add: c1p, the composite pull-up code at which the pad crosses reference 2 (VDDQ/2 with the model's
    offset) against the ZQ resistor (the loop's C_1P is the first integer above it); n_at_code, the md0 = md1 code
    (real-valued) at which the pull-down pulls the pad across reference 2 against the three pull-ups at
    pull_up_code each, the resistor off (ONE_POINT_R_OPEN); n_at_exact, the same against pull-ups at c1p / 3 each.
    Returns {"c1p", "n_at_code", "n_at_exact"}, None where the crossing lies outside the code range."""
    cm = zq.code_max
    ref = zq.refs_v[2] + zq.offsets_v[2]
    c1p = _crossing(lambda c: zq.pad_voltage(*zq.composite(c)) - ref, 0.0, 3.0 * cm)
    leg = copy.copy(zq)
    leg.r_zq = ONE_POINT_R_OPEN

    def n_star(pu):
        if pu is None or not 0 < pu <= cm:
            return None
        on = dict.fromkeys(BRANCHES, True)
        f = lambda n: leg.pad_voltage(dict(mu0=pu, mu1=pu, mu2=pu, md0=n, md1=n), on) - ref   # noqa: E731
        return _crossing(f, 1e-3, float(cm))

    return {"c1p": c1p, "n_at_code": n_star(pull_up_code), "n_at_exact": n_star(None if c1p is None else c1p / 3)}
