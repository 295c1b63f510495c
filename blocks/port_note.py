#!/usr/bin/env python3
"""Command bench port_note: the figures of docs/port-note.md at one corner, one-point against three-point ZQ
calibration on transistors, and the pull-up's cost at the pad.

    python3 blocks/port_note.py      (signoff sim signoff/ipamdqslice.toml port_note --corner C)

No row names this bench, so `signoff run` never runs it. signoff runs it from the project's root with
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set (--header/--netlist/--dir stand in). Every figure
comes from a simulation of this run at this corner; nothing is read from another run. It prints "name = number"
lines and exits non-zero when a simulation or a measurement fails, or the logic's training can not run.

The steps (as blocks/run.py train_and_measure steps 1, 2 and 5):
  1. blocks/zq.py measure_zq: the replica driver's branch I-V, the ZQ comparator's references and offsets, the
     termination's I-V at each trim (transistors): the ZQ model of this corner (model/zq.py ZqPath);
  2. three-point codes: verif/train.py train(steps = zq), the logic's own loop (rtl/zq_cal.sv in Icarus) on that
     ZQ model, and its termination trim; model/zq.py logic_loop on the same model is printed beside it
     (three_point_model_loop_agrees);
     one-point codes: model/zq.py one_point on the same ZqPath (its docstring is the definition: every branch
     calibrated at VDDQ/2, the pull-up against the ZQ resistor, the pull-down against the calibrated pull-up, a
     search from the bottom comparison by comparison on the model's comparator);
  3. blocks/zq.py measure_driver at each code set, with the three-point loop's termination trim for both
     (transistors): Zout at the four levels, the levels near (into 50 ohm) and far (through channel_dq into
     rx_term), RLM near and far;
  4. the driver's own capacitance at the pad (an .ac at 1 GHz, C = Im(1/V) / (2 pi f) for 1 A into the pad): the
     whole tx_driver at the three-point codes at levels 0 and 3 into 50 ohm (as benches/tx_driver.sp takes
     cdrv_l0_ff / cdrv_l3_ff, without the 200 fF pad); one 150 ohm pull-up branch (its five tx_driver_puseg
     segments at the three-point mu0 code) against the 150 ohm pull-down md1 (its five tx_driver_pdseg segments at
     the three-point md1 code), each on and off, the pad held at vdd/3 through 50 ohm; and the gate load that each
     branch puts on the last stage of its input chain (nodes a3 and a4 of the pull-up, a3 of the pull-down, each
     held by 1 Mohm from its DC level, the branch conducting).

Printed names: code_3p_{branch}, code_3p_term_trim, training_zq_pass, three_point_model_loop_agrees,
code_1p_{branch}, onep_c1p, onep_n_pd, onep_saturated, onep_comparisons, onep_c1p_exact, onep_n_pd_exact,
onep_n_pd_exact_at_c1p (model/zq.py one_point_exact: the real-valued crossings under the loop's integers; -1 where
none lies in the code range); for s in 3p and 1p: zout_{s}_level{k}_ohm,
zout_{s}_min_ohm, zout_{s}_max_ohm, near_{s}_level{k}_mv, far_{s}_level{k}_mv, rlm_near_{s}, rlm_far_{s},
zqmodel_rlm_{s} (the ZQ model's RLM of the four levels into the ZQ resistor at those codes); cpad_drv_l0_ff,
cpad_drv_l3_ff, cpad_pu_on_ff, cpad_pu_off_ff, cpad_pd_on_ff, cpad_pd_off_ff, cin_pu_a4_ff, cin_pu_a3_ff,
cin_pd_a3_ff; cpu_s (every ngspice run's own CPU), wall_s.
"""
import argparse
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from blocks import common          # noqa: E402
from blocks.run import say, print_figures   # noqa: E402  (a name printed twice is an error, as in bench lane)

BRANCHES = ("mu0", "mu1", "mu2", "md0", "md1")
SCHEMES = ("3p", "1p")
F_AC = 1e9                         # the capacitance's frequency (as benches/tx_driver.sp)
R_HOLD = 1e6                       # the DC hold of a gate-load node probed by the .ac
# the capacitance cases: name -> what the deck's control block prints as cap_<name>_ff
CAP_CASES = ("drv_l0", "drv_l3", "pu_on", "pu_off", "pd_on", "pd_off", "gpu_a4", "gpu_a3", "gpd_a3")


def _bits(value):
    return [(int(value) >> k) & 1 for k in range(5)]


def cap_deck(header, netlist, vdd, codes):
    """The .ac deck of step 4 (module docstring). codes: the three-point codes (dict branch -> 0..31)."""
    from blocks import zq as bzq
    for b in BRANCHES:
        if not 0 <= int(codes[b]) <= bzq.CODE_MAX:
            raise common.MeasureError(f"cap_deck: code of {b} = {codes[b]} outside 0..{bzq.CODE_MAX}")
    L = [f"* port note: the driver's capacitance at the pad and its branches' gate loads, .ac at {F_AC:g} Hz "
         f"(blocks/port_note.py)", f".include {header}", f".include {netlist}",
         "Vdd vdd 0 {vdd}", "Vchi chi 0 {vdd}", "Vlo lo 0 0", "Vb pb 0 {vdd/3}"]
    # the whole driver at levels 0 and 3 into 50 ohm to ground, 1 A of AC into the pad
    for name, lvl in (("drv_l0", 0), ("drv_l3", 3)):
        L += bzq.driver_instance(name, f"p_{name}", codes, bzq.LEVEL_ON[lvl], "vdd")
        L += [f"Rl_{name} p_{name} 0 50", f"Ia_{name} 0 p_{name} dc 0 ac 1"]
    # one branch of 150 ohm from its own segments: a pull-up (tx_driver_puseg, inputs a3 inverted, a4 true) at the
    # mu0 code, the pull-down md1 (tx_driver_pdseg nf=5 r=2000 k=1, input a3 inverted) at the md1 code
    pu_bits, pd_bits = _bits(codes["mu0"]), _bits(codes["md1"])

    def pull_up(name, a3, a4, pad):
        return [f"X{name}_s{k} {a3} {a4} {'chi' if bit else 'lo'} {pad} vdd 0 tx_driver_puseg w={2 ** k}"
                for k, bit in enumerate(pu_bits)]

    def pull_down(name, a3, pad):
        return [f"X{name}_s{k} {a3} {'chi' if bit else 'lo'} {pad} vdd 0 tx_driver_pdseg w={2 ** k} nf=5 r=2000 k=1"
                for k, bit in enumerate(pd_bits)]

    for name, on in (("pu_on", True), ("pu_off", False)):
        L += pull_up(name, "lo" if on else "chi", "chi" if on else "lo", f"p_{name}")
        L += [f"Rl_{name} p_{name} pb 50", f"Ia_{name} 0 p_{name} dc 0 ac 1"]
    for name, on in (("pd_on", True), ("pd_off", False)):
        L += pull_down(name, "lo" if on else "chi", f"p_{name}")
        L += [f"Rl_{name} p_{name} pb 50", f"Ia_{name} 0 p_{name} dc 0 ac 1"]
    # gate loads, the branch conducting: the probed node held at its level through R_HOLD, 1 A of AC into it
    L += pull_up("gpu_a4", "lo", "p_gpu_a4", "q_gpu_a4")
    L += [f"Rh_gpu_a4 p_gpu_a4 chi {R_HOLD:g}", "Rl_gpu_a4 q_gpu_a4 pb 50", "Ia_gpu_a4 0 p_gpu_a4 dc 0 ac 1"]
    L += pull_up("gpu_a3", "p_gpu_a3", "chi", "q_gpu_a3")
    L += [f"Rh_gpu_a3 p_gpu_a3 lo {R_HOLD:g}", "Rl_gpu_a3 q_gpu_a3 pb 50", "Ia_gpu_a3 0 p_gpu_a3 dc 0 ac 1"]
    L += pull_down("gpd_a3", "p_gpd_a3", "q_gpd_a3")
    L += [f"Rh_gpd_a3 p_gpd_a3 lo {R_HOLD:g}", "Rl_gpd_a3 q_gpd_a3 pb 50", "Ia_gpd_a3 0 p_gpd_a3 dc 0 ac 1"]
    L += [".control", f"ac lin 1 {F_AC:g} {F_AC:g}"]
    for name in CAP_CASES:
        L += [f"let y = 1/v(p_{name})", f"let x = real(imag(y)/(2*pi*{F_AC:g}))*1e15",
              f'echo "cap_{name}_ff = $&x"']
    L += [".endc", bzq.DC_OPTIONS, ".end"]
    return "\n".join(L) + "\n"


def measure_caps(header, netlist, d, vdd, codes):
    """Step 4: {case: fF} (CAP_CASES) and the run's CPU seconds."""
    os.makedirs(d, exist_ok=True)
    common.write_spiceinit(d)
    path = os.path.join(d, "caps.sp")
    with open(path, "w") as fh:
        fh.write(cap_deck(header, netlist, vdd, codes))
    cpu = common.run_ngspice(d, path, os.path.join(d, "caps.log"))
    fig = common.read_figures(os.path.join(d, "caps.log"), [f"cap_{n}_ff" for n in CAP_CASES])
    caps = {n: fig[f"cap_{n}_ff"] for n in CAP_CASES}
    for n, c in caps.items():
        if not 0 < c < 1e4:
            raise common.MeasureError(f"capacitance {n} = {c} fF is not a positive capacitance")
    return caps, cpu


def driver_figures(scheme, drv):
    """The printed figures of one scheme's measure_driver result."""
    fig = {}
    for k, z in enumerate(drv["zout_ohm"]):
        fig[f"zout_{scheme}_level{k}_ohm"] = z
    fig[f"zout_{scheme}_min_ohm"] = drv["zout_min_ohm"]
    fig[f"zout_{scheme}_max_ohm"] = drv["zout_max_ohm"]
    for k, v in enumerate(drv["levels_near_v"]):
        fig[f"near_{scheme}_level{k}_mv"] = 1e3 * v
    for k, v in enumerate(drv["levels_far_v"]):
        fig[f"far_{scheme}_level{k}_mv"] = 1e3 * v
    fig[f"rlm_near_{scheme}"] = drv["rlm_near"]
    fig[f"rlm_far_{scheme}"] = drv["rlm"]
    return fig


def run(header, netlist, d, vdd, corner):
    from blocks import zq as bzq
    from measure import pam4
    from model import params as mparams, zq as mzq
    from verif import train as vtrain

    t0 = time.time()
    cpu = 0.0
    sub = lambda name: os.makedirs(os.path.join(d, name), exist_ok=True) or os.path.join(d, name)  # noqa: E731
    p = {"corner": corner, "vdd": vdd, "source": f"blocks/port_note.py at {corner}: blocks/zq.py decks of this run"}
    say("1. ZQ path: replica driver branch I-V, comparator, termination (transistors)")
    p["zq"] = bzq.measure_zq(header, netlist, sub("zq"), vdd)
    cpu += p["zq"]["cpu_s"]
    mparams.validate(p, parts=["zq"])
    mparams.save(p, os.path.join(d, "params_zq.json"))
    zpath = mzq.ZqPath(p)

    say("2. three-point codes: the logic's ZQ loop on the ZQ model; one-point codes: model/zq.py one_point")
    r1 = vtrain.train(p, sub("train_zq"), steps=("zq",), seed=1)
    codes3 = {b: int(r1["zq"][b]) for b in BRANCHES}
    trim = r1["zq"].get("term_trim")
    if trim is None:
        raise common.MeasureError("the logic's ZQ loop put out no termination trim")
    lp = mzq.logic_loop(zpath)
    one = mzq.one_point(zpath)
    fig = {f"code_3p_{b}": codes3[b] for b in BRANCHES}
    fig["code_3p_term_trim"] = int(trim)
    fig["training_zq_pass"] = int(r1.get("status") == "pass")
    fig["three_point_model_loop_agrees"] = int(lp["codes"] == codes3 and lp["term_trim"] == trim)
    fig["onep_c1p"] = one["counts"]["C_1P"]
    fig["onep_n_pd"] = -1 if one["counts"]["n_pd"] is None else one["counts"]["n_pd"]
    fig["onep_saturated"] = int(one["sat_search"] is not None)
    fig["onep_comparisons"] = one["comparisons"]
    if one["sat_search"] is None:
        for b in BRANCHES:
            fig[f"code_1p_{b}"] = one["codes"][b]
        ex = mzq.one_point_exact(zpath, one["codes"]["mu0"])
        for k, name in (("c1p", "onep_c1p_exact"), ("n_at_code", "onep_n_pd_exact"),
                        ("n_at_exact", "onep_n_pd_exact_at_c1p")):
            fig[name] = -1.0 if ex[k] is None else float(ex[k])
    print_figures(fig)
    sets = {"3p": codes3}
    if one["sat_search"] is None:
        sets["1p"] = one["codes"]
    else:
        say(f"   the one-point calibration saturated at its search {one['sat_search']}: no one-point figures")

    say(f"3. the driver at each code set (transistors), termination trim {trim} for both")
    for s, codes in sets.items():
        say(f"   {s}: {codes}")
        drv = bzq.measure_driver(header, netlist, sub(f"driver_{s}"), vdd, codes, trim)
        cpu += drv["cpu_s"]
        f = driver_figures(s, drv)
        f[f"zqmodel_rlm_{s}"] = pam4.rlm(zpath.level_voltages(codes))
        print_figures(f)

    say("4. the driver's capacitance at the pad and its branches' gate loads (.ac, transistors)")
    caps, c_cpu = measure_caps(header, netlist, sub("caps"), vdd, codes3)
    cpu += c_cpu
    fig = {f"cpad_{n}_ff": caps[n] for n in ("drv_l0", "drv_l3", "pu_on", "pu_off", "pd_on", "pd_off")}
    fig.update(cin_pu_a4_ff=caps["gpu_a4"], cin_pu_a3_ff=caps["gpu_a3"], cin_pd_a3_ff=caps["gpd_a3"])
    fig["cpu_s"] = cpu
    fig["wall_s"] = time.time() - t0
    print_figures(fig)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--header")
    ap.add_argument("--netlist")
    ap.add_argument("--dir")
    a = ap.parse_args()
    from model import params as mparams
    try:
        header, netlist, d, corner, vdd = common.signoff_env(a.header, a.netlist, a.dir)
        common.write_spiceinit(d)
        run(header, netlist, d, vdd, corner)
    except (common.SimError, common.MeasureError, mparams.ParamsError, RuntimeError, ValueError, KeyError,
            OSError) as exc:
        common.fail("port_note", str(exc))
    return 0


if __name__ == "__main__":
    sys.exit(main())
