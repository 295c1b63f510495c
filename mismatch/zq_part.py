"""The ZQ comparator under mismatch (mismatch/run.py): its offsets on transistors, the logic's ZQ loop on the ZQ
model with them, and the driver's Zout on transistors at the codes that the loop found.

Seeds: zq_seed_k, k = 1..20, each from numpy.random.default_rng(2000 + k), delvtrand on every transistor of
zq_comparator in netlist order (mismatch/draw.py).

Offset on transistors. One decision a comparator, as blocks/zq.py's verify deck takes it: the clock (218.75 MHz,
15 ps edges through 100 ohm) starts high, falls at 0.1 ns (the reset and its kickback, as in the loop's steady
clock), rises half a period later for the one decision, and out is read 0.2 ns after that; the pad as in
blocks/zq.py's comparator deck (a bench source through 25 ohm, 200 fF on the pad), rsel driven through 1 kohm,
out loaded by an inverter. Every comparator starts from its own operating point, so its decision does not depend on
the one before: a bisection on a grid of 0.5 mV (GRID_V) around reference + the nominal comparator's offset, one
decision a comparator a round, finds the two grid points between which the decision flips (up to +-8 mV of the
centre in 5 or 6 rounds, further by whole spans, up to +-57 mV, when a span's end decides like its inside). The flip is their midpoint
(+-0.25 mV, blocks/zq.py's resolution); the offset is the flip less the reference (blocks/zq.py's refs_v, the
ladder's taps after the transmission gates: resistors, so the reference does not move with the draw).
The step: 2 ps throughout (Gear). The ramp deck's windows (blocks/zq.py: 2 ps only around the clock's edges,
ngspice's own step control up to 20 ps between) were tried here and left: in those windows ngspice steps finer
than 2 ps (it starts again from a tenth of the interval after each of the breakpoint source's corners), and the
bisection's decisions lie within a grid step of the flip, where that moves them: 4 of 71 decisions of a run at
ss_0p665V_100C came out otherwise (docs/failures/mismatch-bench-cpu.md).
Why not blocks/zq.py's ramp deck itself: one ramp (ten decisions at the comparator's 4.57 ns period) cost about
70 CPU s for three comparators at ss_0p665V_100C, and covers +-2 mV; 20 seeds with offsets of about 3 mV sigma would
need two to four ramps each, 45 to 90 CPU minutes (about 28 CPU s a ramp, 19 to 37 minutes, since its 2 ps step
holds only around the clock's edges: docs/failures/zq_comparator-ramp-cpu.md). The nominal comparator is measured
both ways in every run (its three references in this bench's rounds as well), and the bench stops when the two
disagree by more than NOMINAL_AGREE_V.

The loop and Zout: each seed's ZQ part is the nominal one (blocks/zq.py measure_zq) with comparator_offsets_v set
to that seed's three offsets (comparator_offset_v to their mean); verif/train.py train(steps=("zq",)) runs the
logic's three-point loop and the termination trim on it; blocks/zq.py measure_driver then takes the driver's Zout
on transistors at the codes found, once for each distinct set of codes and trim.
"""
import concurrent.futures
import os
import re

import numpy as np

from blocks import zq as bzq
from blocks.common import SimError
from mismatch.search import parse_values

GRID_V = 0.5e-3
HALF_SPAN = 16                 # grid points either side of the centre: +-8 mV
MAX_EXTEND = 3                 # a span's end that decides like its inside moves the span this often at most
NOMINAL_AGREE_V = 1.0e-3       # the nominal comparator: single decisions against blocks/zq.py's ramp
CASES_PER_ZQ_DECK = 1          # one comparator a deck: 1.2 to 1.6 CPU s a decision, 1.7 in decks of 9
T_EDGE = bzq.T0_VERIFY + bzq.T_ZQ / 2       # the decision's clock edge
T_READ = T_EDGE + 0.2e-9                    # out is read here (blocks/zq.py decisions(): 0.4 of 0.5 ns)
T_STOP = T_EDGE + 0.25e-9


def decision_deck(title, header, cells, cases, vdd, tmax="2p"):
    """Deck text of one decision a comparator: cases [{name, sub, rsel, v_pad}] (module docstring); cells: the
    subcircuits' files (mismatch/cells.py). Returns (deck, [the log names, one a case])."""
    L = [f"* {title}",
         "* Written by mismatch/zq_part.py (the mismatch bench's generator); run folder copy, not committed.",
         f".include {header}"] + cells.include_lines([c["sub"] for c in cases]) + [
         "Vdd vdd 0 {vdd}",
         f"Vclk ckg 0 pulse({{vdd}} 0 {(bzq.T0_VERIFY - 7.5e-12) * 1e12:.3f}p 15p 15p "
         f"{(bzq.T_ZQ / 2 - 15e-12) * 1e12:.3f}p {bzq.T_ZQ * 1e12:.3f}p)"]
    names = []
    for c in cases:
        s, rsel = c["name"], int(c["rsel"])
        if rsel not in (0, 1, 2):
            raise ValueError(f"case {s}: rsel {rsel}")
        L += [f"Vz_{s} zg_{s} 0 {c['v_pad']:.9f}", f"Rz_{s} zg_{s} zq_{s} 25", f"Cz_{s} zq_{s} 0 {{200f*cscale}}",
              f"Vr0_{s} r0g_{s} 0 {{vdd*{rsel & 1}}}", f"Rr0_{s} r0g_{s} rs0_{s} 1k",
              f"Vr1_{s} r1g_{s} 0 {{vdd*{rsel >> 1}}}", f"Rr1_{s} r1g_{s} rs1_{s} 1k",
              f"Rclk_{s} ckg clk_{s} 100",
              f"Xc_{s} zq_{s} rs0_{s} rs1_{s} clk_{s} out_{s} vdd 0 {c['sub']}",
              f"Nlp_{s} lo_{s} out_{s} vdd vdd pmos_lvt l=20n nfin=2",
              f"Nln_{s} lo_{s} out_{s} 0 0 nmos_lvt l=20n nfin=2",
              f".ic v(out_{s})=0"]
        names.append(f"z_{s}")
    L += [f".tran 1p {T_STOP * 1e12:.3f}p 0 {tmax}", ".control", "set noaskquit", "run"]
    for c, nm in zip(cases, names):
        L.append(f"meas tran {nm} find v(out_{c['name']}) at={T_READ * 1e12:.3f}p")
    # ngspice's own operating-point steps (gmin stepping first): blocks/zq.py's plain Newton (gminsteps=0), made for
    # its driver decks, left one mismatched comparator's operating point at NaN in a run at ss
    L += [".endc", ".options klu", bzq.TRAN_OPTIONS, ".end", ""]
    return "\n".join(L), names


class Bisection:
    """The flip of one comparator on the grid centre + j GRID_V: lo the highest j known to decide 0, hi the lowest
    known to decide 1 (virtual, untested bounds at the span's ends until a decision is there)."""

    def __init__(self, centre, grid=GRID_V, half=HALF_SPAN, max_extend=MAX_EXTEND):
        self.centre, self.grid, self.half, self.max_extend = centre, grid, half, max_extend
        self.zeros, self.ones = [], []
        self.lo_v, self.hi_v = -half - 1, half + 1
        self.ext = 0

    @property
    def lo(self):
        return max(self.zeros) if self.zeros else self.lo_v

    @property
    def hi(self):
        return min(self.ones) if self.ones else self.hi_v

    def next_j(self):
        """The grid index to decide next, or None when the flip is found."""
        lo, hi = self.lo, self.hi
        if hi - lo > 1:
            return (lo + hi) // 2
        if not self.zeros:
            return lo                      # the span's lower end, untested so far
        if not self.ones:
            return hi
        return None

    def value(self, j):
        return self.centre + j * self.grid

    def record(self, j, decision):
        if decision not in (0, 1):
            raise ValueError(f"decision {decision!r} is not 0/1")
        if (decision == 1 and any(z >= j for z in self.zeros)) or (decision == 0 and any(o <= j for o in self.ones)):
            raise SimError(f"comparator decisions do not rise with the input (at {self.value(j) * 1e3:.3f} mV)")
        (self.ones if decision else self.zeros).append(j)
        if decision == 1 and j == self.lo_v:          # the lower end decides 1: the flip lies below the span
            self._extend(-1)
        if decision == 0 and j == self.hi_v:
            self._extend(+1)

    def _extend(self, side):
        self.ext += 1
        if self.ext > self.max_extend:
            raise SimError(f"comparator flip beyond {(self.half + 1) * (1 + 2 * self.max_extend) * self.grid * 1e3:.1f}"
                           " mV of the centre")
        if side < 0:
            self.lo_v -= 2 * self.half + 1
        else:
            self.hi_v += 2 * self.half + 1

    def flip(self):
        if self.next_j() is not None:
            raise ValueError("the bisection has not ended")
        return self.centre + (self.lo + self.hi) / 2 * self.grid


def comparator_offsets(runner, header, cells, vdd, comps, refs_v, centre_offset_v, max_rounds=40):
    """{comparator name: [3 offsets, V]} for comps {name: subckt} at the references refs_v (rsel 0, 1, 2), by
    bisection from reference + centre_offset_v[rsel] (module docstring); and the rounds taken."""
    searches = {(n, k): Bisection(refs_v[k] + centre_offset_v[k]) for n in comps for k in range(3)}
    rounds = 0
    while True:
        todo = [(key, b.next_j()) for key, b in searches.items() if b.next_j() is not None]
        if not todo:
            break
        rounds += 1
        if rounds > max_rounds:
            raise SimError(f"ZQ comparator bisection did not end in {max_rounds} rounds")
        cases = [{"name": f"{n.replace('_seed_', 's').replace('seed_', 's')}r{k}", "sub": comps[n], "rsel": k,
                  "v_pad": searches[(n, k)].value(j), "key": (n, k), "j": j} for (n, k), j in todo]
        items = []
        for g in range(0, len(cases), CASES_PER_ZQ_DECK):
            deck, names = decision_deck(f"mismatch bench: ZQ comparators, one decision each, round {rounds}", header,
                                        cells, cases[g:g + CASES_PER_ZQ_DECK], vdd)
            items.append((f"zq{rounds}_{g // CASES_PER_ZQ_DECK}", deck, names))
        vals = {}
        for v in runner.run(items):
            vals.update(v)
        for c in cases:
            v = vals[f"z_{c['name']}"]
            if abs(v - vdd / 2) < 0.3 * vdd:
                raise SimError(f"ZQ comparator {c['name']}: out = {v:.3f} V is not a logic level at the read")
            searches[c["key"]].record(c["j"], int(v > vdd / 2))
    return {n: [searches[(n, k)].flip() - refs_v[k] for k in range(3)] for n in comps}, rounds


def seed_zq_part(zq_nominal, offsets_v):
    """The nominal ZQ part with a seed's comparator offsets (three, one a reference)."""
    z = dict(zq_nominal)
    z["comparator_offsets_v"] = [float(x) for x in offsets_v]
    z["comparator_offset_v"] = float(np.mean(offsets_v))
    return z


def code_key(zq_codes):
    """A hashable key of a ZQ result's codes (mu0 mu1 mu2 md0 md1 and the termination trim)."""
    return tuple(int(zq_codes[b]) for b in bzq.BRANCHES) + (zq_codes.get("term_trim"),)


def zout_per_seed(results, zouts):
    """{seed: (zout min, zout max)} from each seed's codes (results {seed: code key}) and the Zout measured at each
    distinct set (zouts {code key: [4 ohms]})."""
    out = {}
    for n, key in results.items():
        if key not in zouts:
            raise ValueError(f"{n}: no Zout measured at codes {key}")
        z = zouts[key]
        out[n] = (float(min(z)), float(max(z)))
    return out


def worst_zout_seed(per_seed, centre=50.0):
    """(seed, zout) of the Zout farthest from centre over every seed's min and max; ties to the first seed met."""
    best = None
    for n, (lo, hi) in per_seed.items():
        for z in (lo, hi):
            if not np.isfinite(z):
                raise ValueError(f"{n}: Zout {z} is not finite")
            if best is None or abs(z - centre) > abs(best[1] - centre):
                best = (n, z)
    if best is None:
        raise ValueError("no Zout to take the worst of")
    return best


def run_zq_part(runner, header, netlist, cells, d, vdd, zq_nominal, comps, train, driver_nominal, say):
    """The ZQ part (module docstring). netlist: the cells' netlist (the driver's decks, blocks/zq.py); cells: the
    comparators' subcircuit files (mismatch/cells.py); comps {zq seed: subckt of its mismatched comparator};
    zq_nominal the nominal part (blocks/zq.py measure_zq); train the adaptation runner (mismatch/targets.py
    adaptation()); driver_nominal (code key, measure_driver result) of the nominal codes. Returns a dict of
    figures and records."""
    refs = [float(x) for x in zq_nominal["refs_v"]]
    ramp_nom = [float(x) for x in zq_nominal.get("comparator_offsets_v", [zq_nominal["comparator_offset_v"]] * 3)]
    all_comps = dict(comps)
    all_comps["nominal"] = "zq_comparator"
    cpu0 = runner.cpu
    offs, rounds = comparator_offsets(runner, header, cells, vdd, all_comps, refs, ramp_nom)
    cpu_decks = runner.cpu - cpu0
    single_nom = offs.pop("nominal")
    agree = max(abs(a - b) for a, b in zip(single_nom, ramp_nom))
    if agree > NOMINAL_AGREE_V:
        raise SimError(f"nominal ZQ comparator: single decisions give {np.round(np.array(single_nom) * 1e3, 3)} mV, "
                       f"blocks/zq.py's ramp {np.round(np.array(ramp_nom) * 1e3, 3)} mV: more than "
                       f"{NOMINAL_AGREE_V * 1e3:g} mV apart")
    say(f"ZQ comparators: {len(comps)} seeds, bisection in {rounds} rounds; nominal single {single_nom} V, "
        f"ramp {ramp_nom} V")
    def loop(n):
        p = {"vdd": vdd, "corner": "", "zq": seed_zq_part(zq_nominal, offs[n])}
        wd = os.path.join(d, "train_" + n)
        os.makedirs(wd, exist_ok=True)
        return train(p, wd, steps=("zq",))

    codes, status = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=runner.jobs) as ex:
        futs = {n: ex.submit(loop, n) for n in comps}
        for n, f in futs.items():
            res = f.result()
            status[n] = res.get("status")
            if res.get("status") != "pass":
                # the logic's verdict: a failed calibration leaves its safe codes, and Zout is measured there
                say(f"{n}: the ZQ loop ended {res.get('fail_step')} {res.get('fail_reason')}; Zout at the codes it "
                    "left")
            codes[n] = code_key(res["zq"])
    keys = sorted(set(codes.values()), key=lambda k: tuple(-1 if x is None else x for x in k))
    zouts = {driver_nominal[0]: driver_nominal[1]["zout_ohm"]}
    measured = []
    for i, key in enumerate(keys):
        if key in zouts:
            continue
        c = dict(zip(bzq.BRANCHES, key[:5]))
        r = bzq.measure_driver(header, netlist, os.path.join(d, f"zq_driver_{i:02d}"), vdd, c, key[5])
        runner.cpu += r["cpu_s"]
        zouts[key] = r["zout_ohm"]
        measured.append(key)
    per_seed = zout_per_seed(codes, zouts)
    wn, wz = worst_zout_seed(per_seed)
    allo = np.array([offs[n] for n in comps])
    return {
        "offsets_v": offs, "loop_status": status, "codes": {n: list(k) for n, k in codes.items()}, "zout_ohm": {str(k): v for k, v in
                                                                                          zouts.items()},
        "per_seed_zout_ohm": per_seed, "distinct_codes": len(keys), "drivers_measured": len(measured),
        "rounds": rounds, "single_nominal_v": single_nom, "ramp_nominal_v": ramp_nom, "nominal_agree_v": agree,
        "zout_min": min(v[0] for v in per_seed.values()), "zout_max": max(v[1] for v in per_seed.values()),
        "worst_seed": wn, "worst_zout": wz,
        "offset_sigma_v": float(allo.std(ddof=1)), "offset_worst": _worst_offset(offs),
        "cpu_comparator_decks_s": cpu_decks,
    }


def _worst_offset(offs):
    best = None
    for n, v in offs.items():
        for k, x in enumerate(v):
            if best is None or abs(x) > abs(best[2]):
                best = (n, k, x)
    return best


def figure_lines(zqr, n_seeds, zout_nominal):
    """The ZQ part's figure lines ('name = value', mismatch/run.py prints them) from run_zq_part's dict zqr, the ZQ
    seeds run and the nominal codes' Zout (four ohms). A missing key, a Zout that is not finite or a worst seed not
    named zq_seed_NN is an error."""
    zn = [float(x) for x in zout_nominal]
    vals = [zqr["zout_min"], zqr["zout_max"], zqr["worst_zout"], zqr["offset_sigma_v"], zqr["offset_worst"][2],
            zqr["nominal_agree_v"]] + zn
    if len(zn) != 4 or not np.all(np.isfinite(vals)):
        raise ValueError(f"ZQ part: figures {vals} are not four nominal Zouts and finite values")
    seeds = [zqr["worst_seed"], zqr["offset_worst"][0]]
    if not all(isinstance(n, str) and re.fullmatch(r"zq_seed_\d+", n) for n in seeds):
        raise ValueError(f"ZQ part: seeds {seeds} are not zq_seed_NN")
    return [f"zq_mismatch_seeds = {int(n_seeds)}",
            f"zq_mismatch_zout_min_ohm = {zqr['zout_min']:.3f}",
            f"zq_mismatch_zout_max_ohm = {zqr['zout_max']:.3f}",
            f"zq_mismatch_worst_seed = {int(zqr['worst_seed'][8:])}",
            f"zq_mismatch_worst_zout_ohm = {zqr['worst_zout']:.3f}",
            f"zq_mismatch_distinct_codes = {zqr['distinct_codes']}",
            f"zq_mismatch_drivers_measured = {zqr['drivers_measured']}",
            f"zq_comparator_offset_sigma_mv = {zqr['offset_sigma_v'] * 1e3:.3f}",
            f"zq_comparator_offset_worst_mv = {zqr['offset_worst'][2] * 1e3:.3f}",
            f"zq_comparator_offset_worst_seed = {int(zqr['offset_worst'][0][8:])}",
            f"zq_comparator_offset_worst_reference = {zqr['offset_worst'][1]}",
            f"zq_comparator_nominal_single_vs_ramp_mv = {zqr['nominal_agree_v'] * 1e3:.3f}",
            f"zq_nominal_zout_min_ohm = {min(zn):.3f}",
            f"zq_nominal_zout_max_ohm = {max(zn):.3f}"]
