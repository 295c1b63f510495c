#!/usr/bin/env python3
"""docs/port-note-figures.md from the runs of `make port-note` (bench port_note, blocks/port_note.py, one a
corner) and a count of cells/tx_driver.sp.

    python3 docs/make_port_note_figures.py --dir build/port_note --run-name "signoff sim port_note of ..."
        [--cell cells/tx_driver.sp] [--out docs/port-note-figures.md]

For each corner of CORNERS it reads DIR/CORNER/spec/port_note/CORNER/command.log (the bench's "name = number"
lines), DIR/CORNER/spec/port_note/CORNER/params_zq.json (the ZQ path measured in that run: the branches' I-V on
transistors) and, where present, DIR/CORNER.time (GNU time -v of the signoff sim command: its wall and the CPU of
every child). A corner whose log is missing, or misses a figure or prints one twice, is an error: no table is
written from part of the runs. A corner whose one-point calibration saturated (onep_saturated = 1) prints no
one-point codes or figures, so it stops the table too, naming the first missing figure.
"""
import argparse
import datetime
import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt_0p70V_25C", "ss_0p665V_100C", "ff_0p735V_0C")
BRANCHES = ("mu0", "mu1", "mu2", "md0", "md1")
SCHEMES = ("3p", "1p")
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FiguresError(RuntimeError):
    """A run's output from which the table can not be written."""


def required_names():
    names = [f"code_3p_{b}" for b in BRANCHES] + [f"code_1p_{b}" for b in BRANCHES]
    names += ["code_3p_term_trim", "training_zq_pass", "three_point_model_loop_agrees", "onep_c1p", "onep_n_pd",
              "onep_saturated", "onep_comparisons", "onep_c1p_exact", "onep_n_pd_exact", "onep_n_pd_exact_at_c1p",
              "cpu_s", "wall_s"]
    for s in SCHEMES:
        names += [f"zout_{s}_level{k}_ohm" for k in range(4)] + [f"zout_{s}_min_ohm", f"zout_{s}_max_ohm"]
        names += [f"near_{s}_level{k}_mv" for k in range(4)] + [f"far_{s}_level{k}_mv" for k in range(4)]
        names += [f"rlm_near_{s}", f"rlm_far_{s}", f"zqmodel_rlm_{s}"]
    names += [f"cpad_{n}_ff" for n in ("drv_l0", "drv_l3", "pu_on", "pu_off", "pd_on", "pd_off")]
    names += ["cin_pu_a4_ff", "cin_pu_a3_ff", "cin_pd_a3_ff"]
    return names


def read_log(path, names=None):
    """{name: float} of the 'name = number' lines of a bench log; every name of `names` (default
    required_names()) must be there exactly once."""
    if not os.path.isfile(path):
        raise FiguresError(f"{path}: no such log")
    text = open(path, errors="replace").read()
    out = {}
    for n in (required_names() if names is None else names):
        hits = re.findall(rf"^{re.escape(n)} = ({NUM})\s*$", text, flags=re.M)
        if len(hits) != 1:
            raise FiguresError(f"{path}: {len(hits)} lines '{n} = number' (want 1)")
        out[n] = float(hits[0])
    return out


def read_time(path):
    """(wall s, CPU s of the process and its children) from GNU time -v's report, or (None, None) if absent."""
    if not os.path.isfile(path):
        return None, None
    text = open(path, errors="replace").read()
    u = re.search(r"User time \(seconds\): (" + NUM + ")", text)
    s = re.search(r"System time \(seconds\): (" + NUM + ")", text)
    w = re.search(r"Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): ([\d:.]+)", text)
    if not (u and s and w):
        raise FiguresError(f"{path}: not a GNU time -v report")
    wall = 0.0
    for part in w.group(1).split(":"):
        wall = wall * 60 + float(part)
    return wall, float(u.group(1)) + float(s.group(1))


# ---- branch resistance over the levels, from the ZQ path measured in the run (model tables from transistors) ----
def branch_r_over_levels(zq, vdd):
    """Large-signal resistance of each branch at code 31 at the pad voltages of the calibration points (vdd/6,
    vdd/3, vdd/2), each over its value at vdd/2 (the one-point calibration's point): {branch: [3 ratios]}.
    A pull-up drops vdd - v, a pull-down v."""
    import numpy as np
    v = np.asarray(zq["v_pad"], dtype=float)
    pts = [vdd / 6, vdd / 3, vdd / 2]
    out = {}
    tabs = dict(zip(("mu0", "mu1", "mu2"), zq["i_pu_full"]))
    tabs.update(md0=zq["i_md0_full"], md1=zq["i_md1_full"])
    for b, i in tabs.items():
        i = np.asarray(i, dtype=float)
        if i.shape != v.shape:
            raise FiguresError(f"zq table of {b}: {i.shape} points against {v.shape} pad voltages")
        r = []
        for x in pts:
            cur = float(np.interp(x, v, i))
            if not cur > 0:
                raise FiguresError(f"zq table of {b}: {cur} A at {x:.4g} V is not a conducting branch")
            r.append(((vdd - x) if b.startswith("mu") else x) / cur)
        out[b] = [x / r[2] for x in r]
    return out


def targets_at_codes(params, codes):
    """The large-signal resistances that (3.2.5) to (3.2.9) of A Design of Multi-Level Single-Ended Transmitters for
    Memory Interfaces, Section 3.2, set (with Delta0 = Delta1 = 0 and md1 off at level 1), each at the pad voltage
    of its own level on the ZQ model (model/zq.py ZqPath: the branch tables at the codes, the levels into the ZQ
    resistor): {"mu012_l3": (vdd - v3) / I(mu0 + mu1 + mu2) (50 ohm), "mu01_l2" (75), "mu0_l1" (150),
    "md0_l1": v1 / I(md0) (75), "md1_l2" (150)}."""
    if ROOT not in sys.path:
        sys.path.insert(0, ROOT)
    from model import zq as mzq
    z = mzq.ZqPath(params)
    for b in BRANCHES:
        if codes.get(b) is None or not 0 < codes[b] <= z.code_max:
            raise FiguresError(f"targets_at_codes: code of {b} = {codes.get(b)!r}")
    v = z.level_voltages(codes)
    vdd = z.vdd

    def up(bs, x):
        return (vdd - x) / sum(z.branch_current(b, codes[b], x) for b in bs)

    return {"mu012_l3": float(up(("mu0", "mu1", "mu2"), v[3])), "mu01_l2": float(up(("mu0", "mu1"), v[2])),
            "mu0_l1": float(up(("mu0",), v[1])), "md0_l1": float(v[1] / z.branch_current("md0", codes["md0"], v[1])),
            "md1_l2": float(v[2] / z.branch_current("md1", codes["md1"], v[2]))}


# ---- a count of the cell's devices ---------------------------------------------------------------------------
def _eval(expr, env):
    expr = expr.strip()
    if expr.startswith("{") and expr.endswith("}"):
        expr = expr[1:-1]
    if not re.fullmatch(r"[\w\s.*/+()-]+", expr):
        raise FiguresError(f"expression {expr!r}: not simple arithmetic")
    try:
        return float(eval(expr, {"__builtins__": {}}, dict(env)))      # noqa: S307 (arithmetic only, checked)
    except Exception as exc:                                          # noqa: BLE001
        raise FiguresError(f"expression {expr!r} with {env}: {exc}") from None


def parse_subckts(text):
    """{name: (ports, defaults, lines)} of a SPICE file's .subckt blocks (no continuation lines)."""
    subs, cur = {}, None
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        low = s.lower()
        if low.startswith(".subckt"):
            tok = s.split()
            defaults = {}
            ports = []
            for t in tok[2:]:
                if "=" in t:
                    k, v = t.split("=", 1)
                    defaults[k] = v
                else:
                    ports.append(t)
            cur = tok[1]
            subs[cur] = (ports, defaults, [])
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None:
            subs[cur][2].append(s)
    return subs


def count_devices(subs, name, params=None, env=None):
    """Totals of one instance of subckt `name` with `params`: {"fins": {model: n}, "resistors": [ohm, ...]}
    (rscale = 1), its children counted through their own defaults and the instance's parameters."""
    if name not in subs:
        raise FiguresError(f"no .subckt {name}")
    _, defaults, lines = subs[name]
    e = dict(env or {"rscale": 1.0, "cscale": 1.0, "wload": 1.0})
    for k, v in defaults.items():
        e[k] = _eval(v, e)
    for k, v in (params or {}).items():
        e[k] = _eval(str(v), e)
    fins, res = {}, []
    for s in lines:
        tok = s.split()
        kind = tok[0][0].upper()
        if kind == "N":
            model = tok[5]
            m = re.search(r"\bnfin=(\{[^}]*\}|\S+)", s)
            if not m:
                raise FiguresError(f"{name}: device line without nfin: {s[:60]}")
            fins[model] = fins.get(model, 0) + _eval(m.group(1), e)
        elif kind == "R":
            res.append(_eval(tok[3], e))
        elif kind == "X":
            child = [t for t in tok[1:] if "=" not in t][-1]
            cp = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
            sub = count_devices(subs, child, {k: _eval(v, e) for k, v in cp.items()}, e)
            for k, v in sub["fins"].items():
                fins[k] = fins.get(k, 0) + v
            res += sub["resistors"]
    return {"fins": fins, "resistors": res}


def count_driver(path):
    """Per branch of tx_driver: {"segments": {"fins", "resistors"}, "chain": {"fins"}, "output": {model: fins},
    "unit": {...}} where output counts the output devices alone (Nmpu, Nmnu of tx_driver_puseg, Nmpd of
    tx_driver_pdseg), all 31 units."""
    subs = parse_subckts(open(path).read())
    if "tx_driver" not in subs:
        raise FiguresError(f"{path}: no .subckt tx_driver")
    out = {}
    for b in BRANCHES:
        seg = {"fins": {}, "resistors": []}
        chain = {"fins": {}, "resistors": []}
        output = {}
        for s in subs["tx_driver"][2]:
            m = re.match(rf"X{b}(s|i)\d\s", s)
            if not m:
                continue
            tok = s.split()
            child = [t for t in tok[1:] if "=" not in t][-1]
            cp = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
            c = count_devices(subs, child, cp)
            tgt = seg if m.group(1) == "s" else chain
            for k, v in c["fins"].items():
                tgt["fins"][k] = tgt["fins"].get(k, 0) + v
            tgt["resistors"] += c["resistors"]
            if m.group(1) == "s":
                e = {"rscale": 1.0, "cscale": 1.0, "wload": 1.0}
                for k, v in subs[child][1].items():
                    e[k] = _eval(v, e)
                for k, v in cp.items():
                    e[k] = _eval(v, e)
                for line in subs[child][2]:
                    t = line.split()
                    if t[0] in ("Nmpu", "Nmnu", "Nmpd"):
                        nf = _eval(re.search(r"\bnfin=(\{[^}]*\}|\S+)", line).group(1), e)
                        output[t[5]] = output.get(t[5], 0) + nf
        if not seg["resistors"]:
            raise FiguresError(f"{path}: no segments of branch {b}")
        out[b] = {"segments": seg, "chain": chain, "output": output}
    return out


# ---- the table ------------------------------------------------------------------------------------------------
def run_label(root=ROOT):
    """'the work tree of <commit>' when files differ from HEAD, else 'commit <commit>'."""
    try:
        head = subprocess.run(["git", "-C", root, "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", root, "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "the work tree"
    return f"the work tree of {head}" if dirty else f"commit {head}"


def fmt(x, nd=3):
    return f"{x:.{nd}f}"


def write(dir_, run_name, cell, out):
    figs, times, rr, tg = {}, {}, {}, {}
    for c in CORNERS:
        d = os.path.join(dir_, c, "spec", "port_note", c)
        figs[c] = read_log(os.path.join(d, "command.log"))
        times[c] = read_time(os.path.join(dir_, f"{c}.time"))
        pz = os.path.join(d, "params_zq.json")
        if not os.path.isfile(pz):
            raise FiguresError(f"{pz}: no such file")
        p = json.load(open(pz))
        rr[c] = branch_r_over_levels(p["zq"], float(p["vdd"]))
        tg[c] = {s: targets_at_codes(p, {b: int(figs[c][f"code_{s}_{b}"]) for b in BRANCHES}) for s in SCHEMES}
    cnt = count_driver(cell)
    date = datetime.datetime.fromtimestamp(
        os.path.getmtime(os.path.join(dir_, CORNERS[0], "spec", "port_note", CORNERS[0], "command.log")),
        tz=datetime.timezone.utc).strftime("%Y-%m-%d")
    rn = f"{run_name} at {date}"
    L = ["# Port note: figures", "",
         f"Generated by docs/make_port_note_figures.py (`make port-note`) from the runs of bench port_note "
         f"(blocks/port_note.py), `signoff sim signoff/ipamdqslice.toml port_note --corner C`, of {rn}, one a corner "
         f"(their folders {dir_}/CORNER, not committed), and from a count of {os.path.relpath(cell, ROOT)}. "
         "Do not edit by hand: docs/port-note.md is the prose. Each table names its source: transistors (a "
         "schematic simulation of the hand-written blocks on the ASAP7 models, with junction areas and estimated "
         "wire loads), the model (model/zq.py on the ZQ path measured on transistors in the same run), the logic "
         "(rtl/ in Icarus on that model) or a count of the cell.", ""]
    # codes
    L += ["## Codes", "",
          f"Three-point (3p): the logic's ZQ loop (verif/train.py train(steps = zq), rtl/zq_cal.sv in Icarus) on the "
          f"ZQ model of the corner. One-point (1p): model/zq.py one_point on the same ZQ model (its docstring: "
          f"C_1P is the composite pull-up code searched up from 0 against the 50 ohm ZQ resistor until the pad is "
          f"above VDDQ/2, the three pull-ups each the integer nearest to C_1P / 3; n_pd the md0 = md1 code searched up from "
          f"0 against that pull-up, resistor off, until the pad is below VDDQ/2). Run: {rn}.", "",
          "| corner | scheme | mu0 mu1 mu2 md0 md1 | termination trim | searches | comparisons | source |",
          "|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        f = figs[c]
        s3 = " ".join(str(int(f[f"code_3p_{b}"])) for b in BRANCHES)
        s1 = " ".join(str(int(f[f"code_1p_{b}"])) for b in BRANCHES)
        agree = "model/zq.py logic_loop agrees" if f["three_point_model_loop_agrees"] == 1 else \
            "model/zq.py logic_loop DIFFERS"
        L.append(f"| {c} | 3p | {s3} | {int(f['code_3p_term_trim'])} | (the logic's C0..C6; {agree}) | | "
                 f"logic on the model{'' if f['training_zq_pass'] == 1 else ', FAILED'} |")
        L.append(f"| {c} | 1p | {s1} | {int(f['code_3p_term_trim'])} (the 3p loop's) | C_1P = {int(f['onep_c1p'])}, "
                 f"n_pd = {int(f['onep_n_pd'])}{', SATURATED' if f['onep_saturated'] else ''} | "
                 f"{int(f['onep_comparisons'])} | model |")
    L += ["", "One-point, real-valued (model/zq.py one_point_exact on the same ZQ model): the pull-up's crossing C* "
          "(the loop's C_1P is the first integer above it), the pull-down's crossing n* against the pull-ups at the "
          f"loop's code, and against pull-ups at C* / 3 exactly. Source: model. Run: {rn}.", "",
          "| corner | C* | pull-ups 3 x code | n* at the code | n* at C* / 3 | n_pd (the loop's) |",
          "|---|---|---|---|---|---|"]
    for c in CORNERS:
        f = figs[c]
        L.append(f"| {c} | {fmt(f['onep_c1p_exact'], 2)} | {3 * int(f['code_1p_mu0'])} | "
                 f"{fmt(f['onep_n_pd_exact'], 2)} | {fmt(f['onep_n_pd_exact_at_c1p'], 2)} | {int(f['onep_n_pd'])} |")
    # the sizing targets
    L += ["", "## The sizing equations' resistances at the codes", "",
          "Each large-signal resistance that (3.2.5) to (3.2.9) set (A Design of Multi-Level Single-Ended "
          "Transmitters for Memory Interfaces, Section 3.2; Delta0 = Delta1 = 0, md1 off at level 1, so the targets "
          "are 50, 75, 150, 75 and 150 ohm), at the pad voltage of its own level, from the branch tables at the "
          f"codes (model/zq.py ZqPath on the ZQ path measured on transistors in the run). Source: model. Run: {rn}.",
          "", "| corner | scheme | (3.2.5) MU0 MU1 MU2 at level 3 | (3.2.6) MU0 MU1 at level 2 | (3.2.7) MU0 at "
          "level 1 | (3.2.8) MD0 at level 1 | (3.2.9) MD1 at level 2 |", "|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        for s in SCHEMES:
            t = tg[c][s]
            L.append(f"| {c} | {s} | " + " | ".join(fmt(t[k], 1) for k in ("mu012_l3", "mu01_l2", "mu0_l1", "md0_l1",
                                                                              "md1_l2")) + " |")
    # Zout
    L += ["", "## Zout at the four levels", "",
          f"blocks/zq.py measure_driver: the driver at the codes, inputs static at each level, 50 ohm load, slope of "
          f"11 operating points of +-0.5 mA into the pad. The specification's row: 44 to 56 ohm at every level. "
          f"Source: transistors. Run: {rn}.", "",
          "| corner | scheme | level 0 | level 1 | level 2 | level 3 | min / max (ohm) |", "|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        f = figs[c]
        for s in SCHEMES:
            z = [fmt(f[f"zout_{s}_level{k}_ohm"], 2) for k in range(4)]
            lo, hi = f[f"zout_{s}_min_ohm"], f[f"zout_{s}_max_ohm"]
            flag = "" if 44 <= lo and hi <= 56 else " (outside 44 to 56)"
            L.append(f"| {c} | {s} | {' | '.join(z)} | {fmt(lo, 2)} / {fmt(hi, 2)}{flag} |")
    # levels and RLM
    L += ["", "## Levels and RLM", "",
          f"Near: the pad into 50 ohm. Far: through channel_dq (pads included) into rx_term at the three-point "
          f"loop's trim, at DC. RLM = min(A, B, C) / mean(A, B, C). ZQ model: the four levels on the ZQ model into "
          f"the 50 ohm ZQ resistor at the same codes (model). Source: transistors, except the last column. "
          f"Run: {rn}.", "",
          "| corner | scheme | near levels (mV) | RLM near | far levels (mV) | RLM far | RLM, ZQ model |",
          "|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        f = figs[c]
        for s in SCHEMES:
            nl = " / ".join(fmt(f[f"near_{s}_level{k}_mv"], 1) for k in range(4))
            fl = " / ".join(fmt(f[f"far_{s}_level{k}_mv"], 1) for k in range(4))
            L.append(f"| {c} | {s} | {nl} | {fmt(f[f'rlm_near_{s}'])} | {fl} | {fmt(f[f'rlm_far_{s}'])} | "
                     f"{fmt(f[f'zqmodel_rlm_{s}'])} |")
    L += ["", "| corner | RLM far 3p - 1p | RLM near 3p - 1p |", "|---|---|---|"]
    for c in CORNERS:
        f = figs[c]
        L.append(f"| {c} | {f['rlm_far_3p'] - f['rlm_far_1p']:+.4f} | {f['rlm_near_3p'] - f['rlm_near_1p']:+.4f} |")
    # branch resistance over the levels
    L += ["", "## Each branch's large-signal resistance over the calibration points", "",
          f"R(v) = (vdd - v) / I for a pull-up, v / I for a pull-down, at code 31, at the pad voltages vdd/6, vdd/3 "
          f"and vdd/2, each over its value at vdd/2 (where the one-point calibration sets every branch). Source: "
          f"the ZQ path's branch I-V measured on transistors in the run (params_zq.json), read by this script. "
          f"Run: {rn}.", "",
          "| corner | mu0 | mu1 | mu2 | md0 | md1 |", "|---|---|---|---|---|---|"]
    for c in CORNERS:
        cells = [" / ".join(f"{x:.4f}" for x in rr[c][b]) for b in BRANCHES]
        L.append(f"| {c} | {' | '.join(cells)} |")
    # capacitance
    L += ["", "## Capacitance at the pad and gate loads", "",
          f".ac at 1 GHz, C = Im(1/V) / (2 pi f). Whole driver: tx_driver at the three-point codes, levels 0 and 3, "
          f"into 50 ohm (as benches/tx_driver.sp's cdrv_l0_ff / cdrv_l3_ff). One branch of 150 ohm: a pull-up of "
          f"five tx_driver_puseg segments at the three-point mu0 code against the pull-down md1, five "
          f"tx_driver_pdseg segments (nf=5 r=2000) at the three-point md1 code, each on and off, pad at vdd/3 "
          f"through 50 ohm. Gate load: the capacitance that the branch's segments put on the last stage of its "
          f"input chain (a3 and a4 of the pull-up, a3 of the pull-down), the branch conducting. Source: "
          f"transistors. Run: {rn}.", "",
          "| corner | driver level 0 / 3 (fF) | pull-up branch on / off | md1 branch on / off | pull-up gate load "
          "a4 + a3 | md1 gate load a3 |", "|---|---|---|---|---|---|"]
    for c in CORNERS:
        f = figs[c]
        L.append(f"| {c} | {fmt(f['cpad_drv_l0_ff'], 1)} / {fmt(f['cpad_drv_l3_ff'], 1)} | "
                 f"{fmt(f['cpad_pu_on_ff'], 2)} / {fmt(f['cpad_pu_off_ff'], 2)} | "
                 f"{fmt(f['cpad_pd_on_ff'], 2)} / {fmt(f['cpad_pd_off_ff'], 2)} | "
                 f"{fmt(f['cin_pu_a4_ff'], 2)} + {fmt(f['cin_pu_a3_ff'], 2)} = "
                 f"{fmt(f['cin_pu_a4_ff'] + f['cin_pu_a3_ff'], 2)} | {fmt(f['cin_pd_a3_ff'], 2)} |")
    # counts
    L += ["", "## Devices of each branch (all 31 units)", "",
          f"Counted by this script from {os.path.relpath(cell, ROOT)} (every segment's devices through its "
          f"subcircuit and parameters; resistors at rscale = 1). Output devices: the pull-up's pmos_lvt and "
          f"nmos_slvt (Nmpu, Nmnu), the pull-down's nmos_slvt (Nmpd). Segment logic: the NAND / NOR gates and "
          f"code inverters inside the segments. Chain: the branch's input inverters.", "",
          "| branch | output fins | segment logic fins | chain fins | series resistors (ohm, weights 1..16) |",
          "|---|---|---|---|---|"]
    for b in BRANCHES:
        k = cnt[b]
        outp = " + ".join(f"{int(v)} {m}" for m, v in sorted(k["output"].items()))
        seg_all = sum(k["segments"]["fins"].values()) - sum(k["output"].values())
        chain = sum(k["chain"]["fins"].values())
        res = k["segments"]["resistors"]
        L.append(f"| {b} | {outp} | {int(seg_all)} | {int(chain)} | {len(res)}: "
                 f"{', '.join(f'{r:g}' for r in res)} |")
    tot_out = sum(sum(cnt[b]["output"].values()) for b in BRANCHES)
    tot_all = sum(sum(cnt[b]["segments"]["fins"].values()) + sum(cnt[b]["chain"]["fins"].values())
                  for b in BRANCHES)
    tot_r = sum(len(cnt[b]["segments"]["resistors"]) for b in BRANCHES)
    L += ["", f"The whole driver: {int(tot_out)} output fins, {int(tot_all)} fins in all, {tot_r} resistors."]
    # cost
    L += ["", "## What each run cost", "",
          "Wall and CPU of the signoff sim command (GNU time -v: the process and every child: ngspice, Icarus), "
          "and the ngspice runs' own CPU (the bench's cpu_s). The three corners ran side by side.", "",
          "| corner | wall (s) | CPU, all children (s) | ngspice CPU (s) |", "|---|---|---|---|"]
    for c in CORNERS:
        w, cp = times[c]
        L.append(f"| {c} | {'-' if w is None else fmt(w, 1)} | {'-' if cp is None else fmt(cp, 1)} | "
                 f"{fmt(figs[c]['cpu_s'], 1)} |")
    text = "\n".join(L) + "\n"
    with open(out, "w") as fh:
        fh.write(text)
    return text


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--dir", default=os.path.join("build", "port_note"))
    ap.add_argument("--run-name", default=None, help="default: signoff sim port_note of <the work tree of HEAD>")
    ap.add_argument("--cell", default=os.path.join(ROOT, "cells", "tx_driver.sp"))
    ap.add_argument("--out", default=os.path.join(ROOT, "docs", "port-note-figures.md"))
    a = ap.parse_args()
    name = a.run_name or f"signoff sim port_note of {run_label()}"
    try:
        write(a.dir, name, a.cell, a.out)
    except (FiguresError, OSError, KeyError, ValueError) as exc:
        print(f"make_port_note_figures: FAILED: {exc}", file=sys.stderr)
        return 1
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
