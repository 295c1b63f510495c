"""Synthesis of the slice's logic for ASAP7 and its timing without wires (make synth).

    python3 synth/run.py [--ndq N] [--dir D]

1. Yosys reads rtl/ (read_slang, top ipam_logic, parameter NDQ), synthesises it with its hierarchy kept, maps the
   flops and the logic onto the kit's RVT cells from the slow Liberty (the flow's WC_NLDM_LIB_FILES: AO, INVBUF,
   OA, SEQ, SIMPLE at SS; the flow's DONT_USE_CELLS left out) and writes the mapped netlist.
2. OpenSTA times that netlist at the slow (SS) and the fast (FF) Liberty with synth/ipam_logic.sdc (every clock,
   the ports' budgets, a 5 % derate early and late), with no wire: each pin's load is its fan-out's pin
   capacitance.
It prints the cells by module (a module's own cells plus those of every instance below it, per instance of it),
each clock's worst setup and hold slack at each corner, and the three slowest setup paths at each corner, then
    synth_cells = N                        every mapped cell of the top
    synth_cells_<module> = N               per instance of <module>, its hierarchy included
    sta_<corner>_setup_slack_ps = X        the worst over every clock (corner slow, fast)
    sta_<corner>_hold_slack_ps = X
It exits non-zero when a tool is missing, a tool fails, or a report lacks a figure that it must give.
Works in build/synth/ (or --dir). The Liberty's unit of time is the ps.
"""
import argparse
import glob
import gzip
import json
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SDC = os.path.join(ROOT, "synth", "ipam_logic.sdc")
TOP = "ipam_logic"
WORD_PS = 1142.857
# the flow's asap7 library sets (platforms/asap7/config.mk: WC_NLDM_LIB_FILES, BC_NLDM_LIB_FILES), RVT
LIB_SETS = {
    "slow": ["asap7sc7p5t_AO_RVT_SS_nldm_211120.lib.gz", "asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz",
             "asap7sc7p5t_OA_RVT_SS_nldm_211120.lib.gz", "asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib",
             "asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz"],
    "fast": ["asap7sc7p5t_AO_RVT_FF_nldm_211120.lib.gz", "asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib.gz",
             "asap7sc7p5t_OA_RVT_FF_nldm_211120.lib.gz", "asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib",
             "asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz"],
}
# the flow's DONT_USE_CELLS for asap7: *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG*
DONT_USE = ["*x1p*_ASAP7*", "*xp*_ASAP7*", "SDF*", "ICG*"]
ABC_DRIVER, ABC_LOAD_FF = "BUFx2_ASAP7_75t_R", 3.898
TIE = ("TIEHIx1_ASAP7_75t_R", "H", "TIELOx1_ASAP7_75t_R", "L")


class SynthError(RuntimeError):
    """A tool is missing or failed, or a report lacks a figure."""


def lib_dir():
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise SynthError("FLOW_HOME is not set (the stock flow, whose platforms/asap7/lib/NLDM holds the Liberty)")
    d = os.path.join(flow, "platforms", "asap7", "lib", "NLDM")
    if not os.path.isdir(d):
        raise SynthError(f"no asap7 Liberty folder at {d}")
    return d


def unpacked_libs(corner, work):
    """The Liberty files of a corner, unpacked into work/lib (paths)."""
    out_dir = os.path.join(work, "lib")
    os.makedirs(out_dir, exist_ok=True)
    src = lib_dir()
    paths = []
    for name in LIB_SETS[corner]:
        p = os.path.join(src, name)
        if not os.path.exists(p):
            raise SynthError(f"missing Liberty {p}")
        dst = os.path.join(out_dir, name[:-3] if name.endswith(".gz") else name)
        if not os.path.exists(dst):
            opener = gzip.open if name.endswith(".gz") else open
            with opener(p, "rb") as fi, open(dst + ".part", "wb") as fo:
                shutil.copyfileobj(fi, fo)
            os.replace(dst + ".part", dst)
        paths.append(dst)
    return paths


def yosys_script(rtl, libs, ndq, netlist, stat_json, constr):
    seq = [p for p in libs if "_SEQ_" in p]
    comb = [p for p in libs if "_SEQ_" not in p]
    dont = " ".join(f"-dont_use {c}" for c in DONT_USE)
    lib_args = " ".join(f"-liberty {p}" for p in libs)
    return "\n".join([
        *[f"read_liberty -lib {p}" for p in libs],
        f"read_slang {' '.join(rtl)} --top {TOP} -G NDQ={ndq} --keep-hierarchy",
        f"hierarchy -check -top {TOP}",
        f"synth -top {TOP}",
        f"dfflibmap {' '.join(f'-liberty {p}' for p in seq)} {dont}",
        "opt",
        f"abc -script {abc_script()} -D {WORD_PS:.0f} -constr {constr} "
        f"{' '.join(f'-liberty {p}' for p in comb + seq)} {dont}",
        "opt_clean -purge",
        f"hilomap -singleton -hicell {TIE[0]} {TIE[1]} -locell {TIE[2]} {TIE[3]}",
        "setundef -zero",
        "opt_clean -purge",
        "check -assert",
        f"tee -q -o {stat_json} stat -json {lib_args}",
        f"write_verilog -noattr -noexpr -nohex -nodec {netlist}",
    ]) + "\n"


def abc_script():
    """The stock flow's ABC script for speed (mapping, then buffering and sizing on the Liberty's delays)."""
    p = os.path.join(os.environ.get("FLOW_HOME", ""), "scripts", "abc_speed.script")
    if not os.path.exists(p):
        raise SynthError(f"no ABC script at {p} (FLOW_HOME)")
    return p


def cells_by_module(stat):
    """From yosys's stat -json: {module: cells per instance, its hierarchy included}, and the top's name.
    A cell whose type is another module of the design is that module's instance, counted by its own total."""
    mods = stat.get("modules")
    if not isinstance(mods, dict) or not mods:
        raise SynthError("the yosys statistics hold no modules")
    names = {m.lstrip("\\"): m for m in mods}
    own, subs = {}, {}
    for m, rec in mods.items():
        n = m.lstrip("\\")
        by_type = rec.get("num_cells_by_type")
        if not isinstance(by_type, dict):
            raise SynthError(f"the yosys statistics give no cells by type for {n}")
        own[n] = sum(int(v) for t, v in by_type.items() if t.lstrip("\\") not in names)
        subs[n] = {t.lstrip("\\"): int(v) for t, v in by_type.items() if t.lstrip("\\") in names}
    total = {}

    def tot(n, depth=0):
        if depth > 64:
            raise SynthError("the module hierarchy is cyclic")
        if n not in total:
            total[n] = own[n] + sum(k * tot(s, depth + 1) for s, k in subs[n].items())
        return total[n]
    for n in own:
        tot(n)
    tops = [n for n in own if not any(n in subs[m] for m in own)]
    if len(tops) != 1:
        raise SynthError(f"the yosys statistics have {len(tops)} top modules: {tops}")
    return total, tops[0], subs


def modules(total):
    """Yosys names each instance's module apart (dq_core$ipam_logic.g_dq[3].u_core): {module: (cells per
    instance, instances)}; where instances differ, the largest."""
    out = {}
    for n, t in total.items():
        base = n.split("$", 1)[0]
        per, k = out.get(base, (0, 0))
        out[base] = (max(per, t), k + 1)
    return out


def sta_script(libs, netlist, report):
    lines = [f"read_liberty {p}" for p in libs]
    lines += [f"read_verilog {netlist}", f"link_design {TOP}", f"read_sdc {SDC}",
              f"set fh [open {report} w]",
              "foreach c [all_clocks] {",
              "  set n [get_name $c]",
              "  foreach k {max min} {",
              "    set paths [find_timing_paths -path_delay $k -group_path_count 1 -sort_by_slack -path_group $n]",
              "    if {[llength $paths] == 0} { puts $fh \"clock $n $k none\" } else {",
              "      puts $fh \"clock $n $k [get_property [lindex $paths 0] slack]\" }",
              "  }",
              "}",
              # the recovery and removal checks of the asynchronous resets (their own path group): the synchronised
              # word-clock reset reaches every flop of the word domain through one unbuffered net here, which the
              # flow builds as a buffered tree; printed apart, not in the clocks' setup and hold
              "foreach k {max min} {",
              "  set paths [find_timing_paths -path_delay $k -group_path_count 1 -sort_by_slack"
              " -path_group asynchronous]",
              "  if {[llength $paths] == 0} { puts $fh \"reset $k none\" } else {",
              "    puts $fh \"reset $k [get_property [lindex $paths 0] slack]\" }",
              "}",
              "set grp [list]",
              "foreach c [all_clocks] { lappend grp [get_name $c] }",
              "set k 0",
              "foreach p [find_timing_paths -path_delay max -group_path_count 3 -endpoint_path_count 1"
              " -unique_paths_to_endpoint -sort_by_slack -path_group $grp] {",
              "  if {$k >= 3} break",
              "  puts $fh \"path [get_property $p slack] [get_full_name [get_property $p startpoint]]"
              " [get_full_name [get_property $p endpoint]]\"",
              "  incr k",
              "}",
              "close $fh",
              "report_checks -path_delay max -group_path_count 3 -sort_by_slack -fields {fanout cap slew}"
              " -digits 1"]
    return "\n".join(lines) + "\n"


NUM = r"-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_sta(text):
    """The STA script's report: {clock: {"max": slack | None, "min": slack | None}}, [(slack, from, to)] x <= 3,
    {"max": recovery slack | None, "min": removal slack | None} of the resets.
    A line of another form fails; so does a report with no clock, no path, or no reset line."""
    clocks, paths, reset = {}, [], {}
    for line in text.splitlines():
        if not line.strip():
            continue
        m = re.fullmatch(rf"clock (\S+) (max|min) ({NUM}|none)", line.strip())
        if m:
            clocks.setdefault(m.group(1), {})[m.group(2)] = None if m.group(3) == "none" else float(m.group(3))
            continue
        m = re.fullmatch(rf"reset (max|min) ({NUM}|none)", line.strip())
        if m:
            reset[m.group(1)] = None if m.group(2) == "none" else float(m.group(2))
            continue
        m = re.fullmatch(rf"path ({NUM}) (\S+) (\S+)", line.strip())
        if m:
            paths.append((float(m.group(1)), m.group(2), m.group(3)))
            continue
        raise SynthError(f"unparsed line in the timing report: {line!r}")
    if not clocks:
        raise SynthError("the timing report has no clock")
    for c, v in clocks.items():
        if set(v) != {"max", "min"}:
            raise SynthError(f"the timing report lacks a setup or hold figure of clock {c}")
    if not paths:
        raise SynthError("the timing report has no path")
    if set(reset) != {"max", "min"}:
        raise SynthError("the timing report lacks the resets' recovery or removal line")
    return clocks, paths, reset


def worst(clocks, kind):
    """The worst slack of kind max (setup) or min (hold) over the clocks that have a path."""
    vals = [v[kind] for v in clocks.values() if v[kind] is not None]
    if not vals:
        raise SynthError(f"no clock has a {'setup' if kind == 'max' else 'hold'} path")
    return min(vals)


def clock_family(name):
    """clk, tx_ck1g75_3 -> tx_ck1g75 (the DQs' clocks are printed as one family)."""
    return re.sub(r"_\d+$", "", name)


def run(cmd, log, cwd):
    exe = shutil.which(cmd[0])
    if exe is None:
        raise SynthError(f"{cmd[0]} is not on PATH")
    env = dict(os.environ, TMPDIR="/tmp")     # yosys's abc hangs where TMPDIR is long (known-here)
    t0 = time.time()
    with open(log, "w") as fh:
        r = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, cwd=cwd, env=env)
    if r.returncode != 0:
        raise SynthError(f"{' '.join(cmd[:2])} failed (exit {r.returncode}); see {log}")
    return time.time() - t0


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--ndq", type=int, default=8)
    ap.add_argument("--dir", default=os.path.join(ROOT, "build", "synth"))
    a = ap.parse_args()
    work = os.path.abspath(a.dir)
    os.makedirs(work, exist_ok=True)
    rtl = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not rtl:
        raise SynthError("no rtl/*.sv")
    libs = {c: unpacked_libs(c, work) for c in LIB_SETS}
    netlist, stat_json = os.path.join(work, f"{TOP}.v"), os.path.join(work, "stat.json")
    ys, constr = os.path.join(work, "synth.ys"), os.path.join(work, "abc.constr")
    with open(constr, "w") as fh:           # the stock flow's asap7 ABC_DRIVER_CELL and ABC_LOAD_IN_FF
        fh.write(f"set_driving_cell {ABC_DRIVER}\nset_load {ABC_LOAD_FF}\n")
    with open(ys, "w") as fh:
        fh.write(yosys_script(rtl, libs["slow"], a.ndq, netlist, stat_json, constr))
    for f in (netlist, stat_json):
        if os.path.exists(f):
            os.remove(f)
    t_y = run(["yosys", "-q", "-l", os.path.join(work, "yosys.log"), "-s", ys], os.path.join(work, "yosys.out"), work)
    if not (os.path.exists(netlist) and os.path.exists(stat_json)):
        raise SynthError(f"yosys left no netlist or statistics; see {work}/yosys.log")
    with open(stat_json) as fh:
        txt = fh.read()
    stat = json.loads(txt[txt.index("{"):])
    total, top, subs = cells_by_module(stat)
    by_mod = modules(total)
    print(f"synth: rtl/ with NDQ = {a.ndq}, yosys {t_y:.0f} s; cells by module (per instance, its hierarchy "
          f"included; the instances in the design; all of them)")
    for n, (per, k) in sorted(by_mod.items(), key=lambda kv: (-kv[1][0] * kv[1][1], kv[0])):
        print(f"  {n:16s} {per:7d}   x {k:2d}   {per * k:7d}")
    results = {}
    for corner, lib in libs.items():
        rep = os.path.join(work, f"sta_{corner}.txt")
        tcl = os.path.join(work, f"sta_{corner}.tcl")
        with open(tcl, "w") as fh:
            fh.write(sta_script(lib, netlist, rep))
        if os.path.exists(rep):
            os.remove(rep)
        env_ndq = dict(os.environ, IPAM_NDQ=str(a.ndq))
        os.environ.update(env_ndq)
        t_s = run(["sta", "-no_init", "-no_splash", "-exit", tcl], os.path.join(work, f"sta_{corner}.log"), work)
        if not os.path.exists(rep):
            raise SynthError(f"OpenSTA left no report at {corner}; see {work}/sta_{corner}.log")
        with open(rep) as fh:
            clocks, paths, reset = parse_sta(fh.read())
        results[corner] = (clocks, paths)
        fam = {}
        for c, v in clocks.items():
            f = fam.setdefault(clock_family(c), {"max": [], "min": []})
            for k in ("max", "min"):
                if v[k] is not None:
                    f[k].append(v[k])
        print(f"sta {corner} ({t_s:.0f} s; 5 % derate, no wires): worst slack a clock, ps (setup / hold; the "
              f"DQs' clocks as one family)")
        for f, v in sorted(fam.items()):
            s = f"{min(v['max']):8.1f}" if v["max"] else "    none"
            h = f"{min(v['min']):8.1f}" if v["min"] else "    none"
            print(f"  {f:12s} setup {s}   hold {h}")
        fmt = lambda x: "none" if x is None else f"{x:.1f}"          # noqa: E731
        print(f"  resets (recovery / removal, the word-clock reset unbuffered here: the flow buffers it) "
              f"{fmt(reset['max'])} / {fmt(reset['min'])}")
        print(f"sta {corner}: the three slowest setup paths (slack ps, from, to)")
        for s, fr, to in paths:
            print(f"  {s:8.1f}  {fr} -> {to}")
    print(f"synth_cells = {total[top]}")
    for n in sorted(by_mod):
        if n != TOP:
            print(f"synth_cells_{n} = {by_mod[n][0]}")
    for corner, (clocks, _) in results.items():
        print(f"sta_{corner}_setup_slack_ps = {worst(clocks, 'max'):.1f}")
        print(f"sta_{corner}_hold_slack_ps = {worst(clocks, 'min'):.1f}")


if __name__ == "__main__":
    try:
        main()
    except SynthError as e:
        print(f"synth: FAILED: {e}", file=sys.stderr)
        sys.exit(1)
