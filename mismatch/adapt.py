"""The mismatch bench's adaptation loop (mismatch/run.py): the logic's threshold adaptation on each seed's model,
the mismatched DACs measured at the codes it lands on, and the effective thresholds on transistors.

Adaptation of a seed: verif/train.py train(steps=("threshold",)) on the seed's link (its CTLE's shift applied) with
its slicers' offsets in slicer.offset_v and its DACs' transfer in dac.thr_v, the delay code held. A seed whose model
is the same as in any earlier round is not trained again (the training is seeded, so it would land on the same
codes). A training that ends at a code end (the logic's fail code 4: a threshold code at 0 or CODE_MAX) gives its
codes, which are judged, and code_end_fail holds the seeds whose latest adaptation (trained then or before) ended
so: such a seed fails (mismatch/judge.py). Any other failure of a training, or codes that are not four by three
of the DAC's, stops the bench.
The DACs: each mismatched DAC is measured (operating points, its outputs loaded by slicer reference inputs) at the
codes that the nearest-code rule gives and three either side before the first adaptation, then at any code the
adaptation lands on that is not measured yet, and the seed is adapted again on those values (at most
MAX_DAC_ROUNDS rounds). The other codes of a mismatched DAC are the nominal DAC's (its mismatch moves its outputs by
microvolts: dac_mismatch_worst_mv).
"""
import concurrent.futures
import json
import os
import threading

import numpy as np

from blocks.common import SimError
from mismatch import search, targets

CODE_MAX = search.CODE_MAX
MAX_DAC_ROUNDS = 3


def tag(n, p, t=None):
    return n.replace("seed_", "s") + f"p{p}" + ("" if t is None else f"t{t}")


class Adaptation:
    def __init__(self, runner, header, cells, vdd, d, seeds, phases, seed_link, tgt, thr_nom, train, delay_code,
                 jobs=1, parts=None):
        self.runner, self.header, self.cells, self.vdd, self.d = runner, header, cells, vdd, d
        # parts (mismatch/draw.py dac_parts): each operating point also gives the code inverters' outputs of the
        # three threshold parts, held[(seed, phase)][t][code] = {node: V}, from which the fine decks hold the part
        # at that code (search.driven_part)
        self.parts = parts
        self.held = {(n, p): [{}, {}, {}] for n, _ in seeds for p in phases}
        self.seeds, self.phases = [n for n, _ in seeds], list(phases)
        self.seed_link, self.tgt, self.thr_nom = seed_link, tgt, thr_nom
        self.train, self.delay_code = train, delay_code
        self.thr_mm = {(n, p): thr_nom.copy() for n in self.seeds for p in self.phases}
        self.measured = {(n, p): [set(), set(), set()] for n in self.seeds for p in self.phases}
        self.code_end_fail = set()
        self.cache = {}            # (seed, model text) -> codes: a model trained before is not trained again
        self.trains = 0
        self.dac_rounds = 0
        self.jobs = jobs
        self.lock = threading.Lock()

    def seed_params(self, n, offset):
        ps = json.loads(json.dumps(self.seed_link[n]))
        for p in self.phases:
            ps["dac"]["thr_v"][p] = self.thr_mm[(n, p)].tolist()
            ps["slicer"]["offset_v"][p] = [float(offset[(n, p, t)]) for t in range(3)]
        return ps

    def adapt(self, n, offset, label):
        ps = self.seed_params(n, offset)
        text = json.dumps(ps, sort_keys=True)
        if (n, text) in self.cache:
            # a model trained before: its codes, and whether that training ended at a code end
            c, end = self.cache[(n, text)]
        else:
            wd = os.path.join(self.d, f"train_{label}_{n}")
            os.makedirs(wd, exist_ok=True)
            try:
                res = self.train(ps, wd, steps=("threshold",), overrides={"delay": self.delay_code})
            except RuntimeError as e:
                raise SimError(f"{n}: the training could not run: {e}")
            with self.lock:
                self.trains += 1
            try:
                c = np.asarray(res.get("dac"), dtype=float)
            except (TypeError, ValueError):
                raise SimError(f"{n}: adaptation returned codes {res.get('dac')}") from None
            if c.shape != (4, 3) or np.any(c != np.round(c)) or np.any(c < 0) or np.any(c > CODE_MAX):
                raise SimError(f"{n}: adaptation returned codes {res.get('dac')}")
            c = c.astype(int)
            end = False
            if res.get("status") != "pass":
                if res.get("fail_step") == "threshold" and res.get("fail_code") == 4:
                    end = True      # the logic stopped at a code end: its codes are judged, and the seed fails
                else:
                    raise SimError(f"{n}: threshold adaptation failed: {res.get('fail_step')} "
                                   f"{res.get('fail_reason')}")
            self.cache[(n, text)] = (c, end)
        with self.lock:
            # code_end_fail: the seeds whose latest adaptation (trained now or before) ended at a code end
            if end:
                self.code_end_fail.add(n)
            else:
                self.code_end_fail.discard(n)
        return c.copy()

    def adapt_all(self, offset, label):
        """{seed: codes}: adapt() of every seed, jobs at once (each training is a process of its own)."""
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs) as ex:
            futs = {n: ex.submit(self.adapt, n, offset, label) for n in self.seeds}
            return {n: f.result() for n, f in futs.items()}

    def measure_dacs(self, want_codes, label):
        """Operating points of the mismatched DACs at the codes of want_codes {(n, p): [[codes] x 3]} not measured
        yet (each DAC's operating points one set of three codes a point, no point repeated)."""
        want = []
        for (n, p), need in want_codes.items():
            need = [sorted(set(x) - self.measured[(n, p)][t]) for t, x in enumerate(need)]
            if not any(need):
                continue
            m = max(len(x) for x in need)
            # a threshold with fewer new codes than the others repeats its last new code (or a measured one),
            # which is the same operating point of that output: the outputs do not interact at DC
            ops = [tuple(need[t][min(j, len(need[t]) - 1)] if need[t] else int(min(self.measured[(n, p)][t] or {0}))
                         for t in range(3)) for j in range(m)]
            w = {"inst": "d" + tag(n, p), "sub": "rx_refdac_" + tag(n, p), "ops": ops, "key": (n, p)}
            if self.parts:
                w["parts"] = [(inst, search.code_drivers(self.cells.blocks[f"{sub}_{tag(n, p)}_{inst}"]))
                              for inst, sub in self.parts]
            want.append(w)
        if not want:
            return
        self.dac_rounds += 1
        groups = {}
        for w in want:                       # decks of DACs with the same count of operating points
            groups.setdefault(len(w["ops"]), []).append(w)
        items, members = [], []
        for m, ws in sorted(groups.items()):
            for g in range(0, len(ws), search.DACS_PER_DECK):
                deck, names = search.dac_deck(f"mismatch bench: mismatched DACs, {label}", self.header, self.cells,
                                              ws[g:g + search.DACS_PER_DECK], self.vdd)
                items.append((f"dac_{label}_{m}_{g // search.DACS_PER_DECK}", deck, names))
                members.append(ws[g:g + search.DACS_PER_DECK])
        vals = {}
        for v in self.runner.run(items):
            vals.update(v)
        for ws in members:
            for w in ws:
                for op in w["ops"]:
                    for t in range(3):
                        self.thr_mm[w["key"]][t, op[t]] = vals[f"t_{w['inst']}_{t}_{op[t]}"]
                        self.measured[w["key"]][t].add(op[t])
                        if "parts" in w:
                            self.held[w["key"]][t][op[t]] = {nd: vals[f"h_{w['inst']}_{t}_{op[t]}_{nd}"]
                                                             for nd in w["parts"][t][1]}

    def run(self, offset, label):
        """{seed: [4][3] codes} of the adaptation with these offsets; the DACs measured where it lands."""
        guess = {}
        for n in self.seeds:
            ps = self.seed_params(n, offset)
            guess[n] = targets.nearest_codes(ps["dac"]["thr_v"], ps["slicer"]["offset_v"], self.tgt[n])
        self.measure_dacs({(n, p): [[min(max(int(guess[n][p, t]) + j, 0), CODE_MAX) for j in range(-3, 4)]
                                    for t in range(3)] for n in self.seeds for p in self.phases}, f"{label}g")
        for rnd in range(1, MAX_DAC_ROUNDS + 1):
            codes = self.adapt_all(offset, label)
            missing = {(n, p): [[int(codes[n][p, t])] for t in range(3)] for n in self.seeds for p in self.phases
                       if any(codes[n][p, t] not in self.measured[(n, p)][t] for t in range(3))}
            if not missing:
                return codes
            self.measure_dacs(missing, f"{label}m{rnd}")
        raise SimError(f"the adaptation kept landing on codes not measured after {MAX_DAC_ROUNDS} rounds")

    def dac_at(self, k, codes):
        n, p, t = k
        return float(self.thr_mm[(n, p)][t, codes[n][p, t]])

    def model_threshold(self, k, codes, offset):
        return self.dac_at(k, codes) + offset[k]

    def dac_deviation(self):
        return max(abs(self.thr_mm[(n, p)][t, k] - self.thr_nom[t, k])
                   for (n, p), ms in self.measured.items() for t in range(3) for k in ms[t])


def measure_effective(runner, header, cells, vdd, keys, codes, centre, cm_thr, parts, label, held, trims):
    """({key: effective threshold}, {key: hysteresis}) of the slicers keys, each with its mismatched DAC at codes (the
    threshold's part of the DAC, parts = mismatch/draw.py dac_parts) on its reference inputs, on transistors: the mean
    of the up and down flips of a fine ramp (search.FINAL) around centre[key], and the up flip less the down flip.
    The part is held at its code (search.driven_part): its code inverters' outputs from held (Adaptation.held, the
    DAC's operating point at that code); a code without an operating point is an error. trims {key: the slicer's
    offset trim code} (mismatch/trim.py)."""
    cases, cen, dac_of = [], {}, {}
    for n, p, t in keys:
        inst, sub = parts[t]
        part = f"{sub}_{tag(n, p)}_{inst}"
        code = int(codes[n][p][t])
        volts = held.get((n, p), [{}, {}, {}])[t].get(code)
        if volts is None:
            raise SimError(f"{part}: no operating point at code {code} to hold the part at")
        if f"{part}_held" not in cells.blocks:
            cells.add(f"{part}_held", search.driven_part(cells.blocks[part], f"{part}_held"))
        dac = {"inst": "d" + tag(n, p, t), "sub": f"{part}_held", "thr": t,
               "codes": [int(x) for x in codes[n][p]], "held": volts}
        cn = "e" + tag(n, p, t)
        cases.append({"name": cn, "sub": "rx_slicer_" + tag(n, p, t), "cm_in": cm_thr[n][t],
                      "ref": ("dac", dac["inst"], t), "trim": int(trims[(n, p, t)])})
        cen[cn] = centre[(n, p, t)]
        dac_of[cn] = dac
    got = search.find_flips(runner, label, header, cells, vdd, cases, cen, search.FINAL, dac_of)
    return ({k: (got["e" + tag(*k)][0] + got["e" + tag(*k)][1]) / 2 for k in keys},
            {k: got["e" + tag(*k)][0] - got["e" + tag(*k)][1] for k in keys})
