"""The slice's logic (rtl/) through the kit's stock OpenROAD flow for asap7 (bench flow; make flow).

    python3 flow/run.py [--dir D]

1. The block: one DQ's logic (rtl/dq_lane.sv, flow/dq_lane/config.mk, flow/dq_lane.sdc) through the stages of the
   stock flow ($FLOW_HOME/Makefile: synth, floorplan, place, cts, route, finish), then its abstract (the LEF and
   its Liberty at the slow and the fast corner).
2. The top: ipam_logic (flow/config.mk, synth/ipam_logic.sdc) with the block placed NDQ times as a macro (the
   flow's BLOCKS), through the same stages. Its die comes from the block's size and the top's synthesised area:
   two rows of NDQ/2 macros, the top's cells in the band between them (macro_places below), the upper row mirrored
   so that every DQ's ports to its analog slice face the die's edge; the top's own ports of each DQ on that edge
   beside its macro, the rest on the left and right edges (pins_tcl).
3. After each stage the flow's own figures for that stage (its metrics, over both corners with the 5 % derate):
   the clocks' worst setup slack after the floorplan's repair (flow/clocks_sta.tcl, with no wires, the resets
   left out until their tree is built), the worst setup slack after routing and at the end, the worst hold slack
   and the router's violations after routing and at the end (JUDGED). The first stage that fails one stops the flow, and
   the figures are printed from there (a failing run stays short; the rows then fail on them, or have none).
4. The routed logic's timing, one corner loaded at a time (flow/sta.tcl: 6_final.odb, the flow's extracted
   6_final.spef, 6_final.sdc, the corner's Liberty and, for the top, the block's view at that corner), at the
   slow and the fast corner, for the block and for the top.
It prints "name = number" lines:
    setup_slack_ns, hold_slack_ns     the worst over the slow and fast corners and over both levels (block, top)
    route_violations                  the detailed router's violations left in the block and in the top
    block_<setup|hold>_<corner>_ps, top_<setup|hold>_<corner>_ps   each level's and corner's worst slack
    <level>_<stage>_<setup|hold>_ps   each stage's figures as judged (the floorplan's: the clocks' setup;
                                      <level>_floorplan_setup_with_resets_ps the flow's metric with the resets)
    cells_total                       the routed cells of the whole logic: the top's own plus NDQ x the block's
    cells_<level>_<module>            the routed cells by module (the first level of each cell's name)
    wall_s, cpu_s, <level>_<stage>_wall_s    run time (cpu: this process's children, user + system)
    stopped = 0 | 1                   1 when a stage's figures failed and the flow stopped there
It exits non-zero when a tool is missing or fails, a stage writes no metrics, or a report lacks a figure. The kit's
timing unit is the ps; the rows are in ns. Works in $SIGNOFF_DIR/flow (a bench run), build/flow, or --dir.
"""
import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")
BLOCK, TOP, NDQ = "dq_lane", "ipam_logic", 8
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
# each stage's metrics file and key prefix (the flow's logs/<platform>/<nickname>/base/)
METRICS = {"floorplan": ("2_1_floorplan.json", "floorplan"), "place": ("3_5_place_dp.json", "detailedplace"),
           "cts": ("4_1_cts.json", "cts"), "route": ("5_1_grt.json", "globalroute"),
           "finish": ("6_report.json", "finish")}
# what each stage's figures must meet for the flow to go on: the clocks' setup after the floorplan's repair (the flow
# sizes and swaps cells for setup there, with no wire yet: a logic that misses then, misses with wires; the
# resets' recovery is left out there, their tree not built yet: clocks_setup), and after routing
# and at the end; hold and the router's violations after routing and at the end. The clock tree's repair is
# followed by global routing's, on the routed wires' estimate, so the clock tree's figures are printed and stop
# nothing; placement repairs no setup.
JUDGED = {"floorplan": ("setup",), "route": ("setup", "hold", "violations"), "finish": ("setup", "hold")}
CORNERS = ("slow", "fast")
SITE_X, ROW_Y = 0.054, 0.270   # asap7sc7p5t's site (um)
DIE_RING = 3.0                 # core inside the die (um): the top's rings (M5/M6) and their offset
MACRO_HALO = 3.0               # flow/config.mk MACRO_PLACE_HALO
MACRO_GAP = 2 * MACRO_HALO + 6.0   # between macros: both halos and a channel for the top's wires
BAND_UTIL = 0.40               # the top's cells over the band between the macro rows
NUM = r"-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    """A tool is missing or failed, or a report lacks a figure."""


def nickname(level):
    return TOP if level == "top" else f"{TOP}_{BLOCK}"


def config(level):
    return os.path.join(FLOW, "config.mk" if level == "top" else os.path.join(BLOCK, "config.mk"))


def cores():
    return len(os.sched_getaffinity(0))


def flow_env(work, extra=None):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not hold the stock flow's Makefile")
    for tool in ("yosys", "openroad", "make"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    env = {k: v for k, v in os.environ.items() if k not in ("DESIGN_CONFIG", "MAKEFLAGS", "MAKELEVEL")}
    env.update({"IPAM_ROOT": ROOT, "WORK_HOME": work, "NUM_CORES": str(cores()), "TMPDIR": "/tmp"})
    env.update(extra or {})
    return env


def cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def make(level, target, work, env, times):
    """One target of the stock flow for a level; its output in work/<level>_<target>.log."""
    log = os.path.join(work, f"{level}_{target}.log")
    t0 = time.time()
    with open(log, "w") as fo:
        rc = subprocess.run(["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
                             f"DESIGN_CONFIG={config(level)}", target], cwd=work, env=env, stdout=fo,
                            stderr=subprocess.STDOUT).returncode
    # a target made twice (the top's synthesis: once for its area, then again, up to date, as the first stage)
    # adds its times up, so that the figure is the target's whole wall
    key = f"{level}_{target}_wall_s"
    times[key] = times.get(key, 0.0) + (time.time() - t0)
    if rc != 0:
        with open(log, errors="replace") as fi:
            tail = fi.read()[-3000:]
        raise FlowError(f"{level}: make {target} failed (exit {rc}); the end of {log}:\n{tail}")


def results(work, level):
    return os.path.join(work, "results", "asap7", nickname(level), "base")


def metrics(work, level, stage):
    """(setup ws, hold ws) in ps from a stage's metrics; for route also the router's violations."""
    name, pre = METRICS[stage]
    path = os.path.join(work, "logs", "asap7", nickname(level), "base", name)
    if not os.path.exists(path):
        raise FlowError(f"{level} {stage}: no metrics file {path}")
    with open(path) as fi:
        d = json.load(fi)
    out = {}
    for k, key in (("setup", f"{pre}__timing__setup__ws"), ("hold", f"{pre}__timing__hold__ws")):
        v = d.get(key)
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise FlowError(f"{level} {stage}: {path} has no finite {key}")
        out[k] = float(v)
    if stage == "route":
        drt = os.path.join(os.path.dirname(path), "5_2_route.json")
        if not os.path.exists(drt):
            raise FlowError(f"{level} route: no metrics file {drt}")
        with open(drt) as fi:
            v = json.load(fi).get("detailedroute__route__drc_errors")
        if not isinstance(v, int):
            raise FlowError(f"{level} route: {drt} has no detailedroute__route__drc_errors")
        out["violations"] = v
    return out


def stage_fails(stage, m):
    """Why a stage's figures already fail (None when they do not, or when the stage is not judged)."""
    judged = JUDGED.get(stage, ())
    why = []
    if "setup" in judged and m["setup"] < 0:
        why.append(f"setup slack {m['setup']:.1f} ps")
    if "hold" in judged and m["hold"] < 0:
        why.append(f"hold slack {m['hold']:.1f} ps")
    if "violations" in judged and m.get("violations", 0) > 0:
        why.append(f"{m['violations']} routing violations")
    return "; ".join(why) or None


def clocks_setup(level, work, env, times):
    """The clocks' worst setup slack (ps) after the floorplan, over both corners, one loaded at a time, with no wires
    (flow/clocks_sta.tcl: the resets' recovery left out until the flow builds their tree)."""
    res = results(work, level)
    worst = None
    for corner in CORNERS:
        e = dict(env, IPAM_STA_ODB=os.path.join(res, "2_1_floorplan.odb"),
                 IPAM_STA_SDC=os.path.join(res, "2_1_floorplan.sdc"),
                 IPAM_STA_LIBS=" ".join(libs(corner, work, level, env)))
        for k in ("IPAM_STA_ODB", "IPAM_STA_SDC"):
            if not os.path.exists(e[k]):
                raise FlowError(f"{level}: no {e[k]}")
        t0 = time.time()
        p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(FLOW, "clocks_sta.tcl")],
                           cwd=work, env=e, capture_output=True, text=True)
        times[f"{level}_floorplan_sta_{corner}_wall_s"] = time.time() - t0
        with open(os.path.join(work, f"{level}_floorplan_sta_{corner}.log"), "w") as fo:
            fo.write(p.stdout + p.stderr)
        if p.returncode != 0:
            raise FlowError(f"{level} {corner}: clocks_sta.tcl failed (exit {p.returncode})")
        v = parse_clocks_sta(p.stdout, f"{level} {corner}")
        worst = v if worst is None else min(worst, v)
    return worst


def parse_clocks_sta(text, what="clocks_sta.tcl"):
    """flow/clocks_sta.tcl's one line: the clocks' worst setup slack (ps)."""
    got = re.findall(rf"^ipam_sta clocks_setup_ps ({NUM})$", text, re.M)
    if len(got) != 1:
        raise FlowError(f"{what}: want one clocks_setup_ps line, found {len(got)}")
    v = float(got[0])
    if not math.isfinite(v) or abs(v) > 1e9:
        raise FlowError(f"{what}: clocks_setup_ps {v} (no timed path)")
    return v


def run_level(level, work, env, times, figs):
    """The stages of one level; None when all passed, else the stage whose figures failed (the flow stops)."""
    for stage in STAGES:
        make(level, stage, work, env, times)
        if stage in METRICS:
            m = metrics(work, level, stage)
            if stage == "floorplan":
                # the clocks' own slack: the flow's metric holds the resets' recovery too, whose net is one cell
                # driving every flop of a domain until placement's repair builds its tree
                m["setup_all"] = m["setup"]
                m["setup"] = clocks_setup(level, work, env, times)
            figs[f"{level}_{stage}"] = m
            why = stage_fails(stage, m)
            print(f"flow: {level} {stage}: setup {m['setup']:.1f} ps, hold {m['hold']:.1f} ps"
                  + (f", {m['violations']} violations" if "violations" in m else "")
                  + (f" -- fails: {why}; the flow stops here" if why else ""), flush=True)
            if why:
                return stage
    return None


def lef_size(path):
    """(width, height) in um of the one macro of a LEF."""
    with open(path) as fi:
        m = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", fi.read(), re.M)
    if not m:
        raise FlowError(f"no SIZE in {path}")
    return float(m.group(1)), float(m.group(2))


def snap(v, step):
    return round(math.ceil(v / step - 1e-9) * step, 4)


def macro_places(w, h, top_area, ndq=NDQ):
    """The top's floorplan from the block's size (w, h um) and the top's cell area (um2): two rows of ndq/2
    macros, the band between them sized for the top's cells at BAND_UTIL. Returns (die, core, [(x, y)] of DQ
    0..ndq-1), in um, on the site grid."""
    if ndq < 2 or ndq % 2:
        raise FlowError(f"the floorplan places an even number of DQs (NDQ = {ndq})")
    if w <= 0 or h <= 0 or top_area <= 0:
        raise FlowError(f"a block of {w} x {h} um or a top of {top_area} um2 has no floorplan")
    ncol = ndq // 2
    pitch_x = snap(w + MACRO_GAP, SITE_X)
    x0 = snap(DIE_RING + MACRO_HALO, SITE_X)
    y0 = snap(DIE_RING + MACRO_HALO, ROW_Y)
    core_w = snap(x0 - DIE_RING + (ncol - 1) * pitch_x + w + MACRO_HALO, SITE_X)
    # the band's floor, 4 x MACRO_GAP (48 um), holds the DQs' wires to thr_adapt as well as the top's cells: with an
    # 18 um band the top's router's first pass took 22 % more CPU and left 8,634 violations against 4,827
    # (docs/failures/ci-cpu-budget.md, the top's detailed router)
    band = snap(max(4 * MACRO_GAP, top_area / (BAND_UTIL * core_w) + 2 * MACRO_HALO), ROW_Y)
    y1 = snap(y0 + h + band, ROW_Y)
    core_h = snap(y1 + h + MACRO_HALO - DIE_RING, ROW_Y)
    core = (DIE_RING, DIE_RING, DIE_RING + core_w, DIE_RING + core_h)
    die = (0.0, 0.0, round(core[2] + DIE_RING, 4), round(core[3] + DIE_RING, 4))
    places = [(round(x0 + (d % ncol) * pitch_x, 4), y0 if d < ncol else y1) for d in range(ndq)]
    return die, core, places


def orientation(d, ndq=NDQ):
    """DQ d's macro orientation: the lower row as hardened (R0), the upper row mirrored about its x axis (MX), so that
    every DQ's edge to its analog slice (the block's lower edge, block_pins_tcl) faces the die's edge."""
    return "R0" if d < ndq // 2 else "MX"


def macro_tcl(places, path):
    """The macros' places for the flow's MACRO_PLACEMENT_TCL (DQ d's instance is g_dq[d].u_dq, its brackets escaped
    in the database's name), each in its orientation."""
    lines = ["# written by flow/run.py (macro_places): DQ d's dq_lane at its place",
             "set placed 0",
             "foreach inst [find_macros] {",
             "  if {![regexp {g_dq\\\\?\\[(\\d+)\\\\?\\]} [$inst getName] -> d]} {",
             "    error \"macro [$inst getName]: no DQ index\"",
             "  }",
             "  set xy [lindex {" + " ".join(f"{{{x} {y}}}" for x, y in places) + "} $d]",
             "  set orient [lindex {" + " ".join(orientation(d, len(places)) for d in range(len(places))) + "} $d]",
             "  if {$xy eq {}} { error \"no place for DQ $d\" }",
             "  place_macro -macro_name [$inst getName] -location $xy -orientation $orient",
             "  incr placed",
             "}",
             f"if {{$placed != {len(places)}}} {{ error \"placed $placed macros, not {len(places)}\" }}"]
    with open(path, "w") as fo:
        fo.write("\n".join(lines) + "\n")


# each DQ's ports to its analog slice (the serialiser's and deserialiser's bits and clocks, the DAC and delay codes)
# and its mission words: (the top's bus, the block's port, the width a DQ). The block puts them on its lower edge
# (block_pins_tcl) and the top on the die's edge beside its macro (pins_tcl), so that the two face each other.
DQ_PORTS = (("tx_d", "tx_d", 16), ("rx_q", "rx_q", 24), ("tx_ck1g75", "tx_ck1g75", 1), ("rx_ck1g75", "rx_ck1g75", 1),
            ("dac_code", "dac_code", 84), ("trim_code", "trim_code", 72), ("ctle_cal", "ctle_cal", 1),
            ("dly_code", "dly_code", 6), ("tx_word", "tx_word_in", 32),
            ("rx_word", "rx_word", 32), ("rx_word_valid", "rx_word_valid", 1))
# the top's other ports, on the die's left edge (the register bus, the status) and right edge (the ZQ block's and the
# codes that every DQ's driver and termination share), both beside the band of the top's own cells
LEFT_PORTS = ("clk", "rst", "addr", "wdata", "we", "rdata", "train_status")
RIGHT_PORTS = ("zq_code", "zq_on", "zq_term_en", "zq_term_trim", "zq_rsel", "zq_clk", "zq_out", "drv_code",
               "term_trim")


def block_pins_tcl(path):
    """The block's pin constraints for its PRE_IO_PLACEMENT_TCL (flow/dq_lane/config.mk): the ports of DQ_PORTS on its
    lower edge, which the top turns to the die's edge beside the macro (orientation), every other port (the word
    clock and resets, the register bus, the training's controls and results, thr_adapt's decisions, reference and
    writes) on its upper edge, towards the band of the top's own cells. The pin placer orders them within each
    edge; the script stops when the block's ports to its slice are not DQ_PORTS' count."""
    names = " ".join(b for _, b, _ in DQ_PORTS)
    want = sum(k for _, _, k in DQ_PORTS)
    lines = ["# written by flow/run.py (block_pins_tcl): the block's ports to its analog slice on its lower edge, the",
             "# rest on its upper edge",
             f"set slice {{{names}}}",
             "set lower {}",
             "set upper {}",
             "foreach bt [[ord::get_db_block] getBTerms] {",
             "  set n [$bt getName]",
             "  if {[lsearch -exact {POWER GROUND} [$bt getSigType]] >= 0} { continue }",
             "  regexp {^([^\\[]+)} $n -> base",
             "  if {[lsearch -exact $slice $base] >= 0} { lappend lower $n } else { lappend upper $n }",
             "}",
             f"if {{[llength $lower] != {want}}} {{ error \"the block has [llength $lower] ports to its slice, not {want}\" }}",
             "set_io_pin_constraint -region bottom:* -pin_names $lower",
             "set_io_pin_constraint -region top:* -pin_names $upper"]
    with open(path, "w") as fo:
        fo.write("\n".join(lines) + "\n")


def pins_tcl(places, w, path, ndq=NDQ):
    """The top's pin constraints for the flow's PRE_IO_PLACEMENT_TCL: DQ d's ports (DQ_PORTS) on the die's lower
    edge (the lower row) or upper edge (the upper row) within its macro's span, the rest on the left and right
    edges; the pin placer then orders them within those spans."""
    lines = ["# written by flow/run.py (pins_tcl): each DQ's ports on the die's edge beside its macro",
             "set ::ipam_n 0",
             "proc ipam_pins {bases {lo 0} {hi 1000000}} {",
             "  # the top's ports of these names (bit lo .. hi-1 of a bus), from the database",
             "  set out {}",
             "  foreach bt [[ord::get_db_block] getBTerms] {",
             "    set n [$bt getName]",
             "    if {![regexp {^([^\\[]+)(?:\\[(\\d+)\\])?$} $n -> base bit]} { continue }",
             "    if {$bit eq {}} { set bit 0 }",
             "    if {[lsearch -exact $bases $base] >= 0 && $bit >= $lo && $bit < $hi} { lappend out $n }",
             "  }",
             "  return $out",
             "}",
             "proc ipam_constrain {region names want} {",
             "  if {[llength $names] != $want} { error \"pins of $region: [llength $names], not $want\" }",
             "  set_io_pin_constraint -region $region -pin_names $names",
             "  incr ::ipam_n [llength $names]",
             "}"]
    for d, (x, _) in enumerate(places):
        edge = "bottom" if orientation(d, ndq) == "R0" else "top"
        names = " ".join(f"{{*}}[ipam_pins {n} {k * d} {k * (d + 1)}]" for n, _, k in DQ_PORTS)
        lines.append(f"ipam_constrain {edge}:{x:.3f}-{x + w:.3f} [list {names}] {sum(k for _, _, k in DQ_PORTS)}")
    for edge, ports in (("left", LEFT_PORTS), ("right", RIGHT_PORTS)):
        lines.append(f"set names [ipam_pins {{{' '.join(ports)}}}]")
        lines.append(f"ipam_constrain {edge}:* $names [llength $names]")
    lines.append("set all 0")
    lines.append("foreach bt [[ord::get_db_block] getBTerms] {")
    lines.append("  if {[lsearch -exact {POWER GROUND} [$bt getSigType]] < 0} { incr all }")
    lines.append("}")
    lines.append("if {$::ipam_n != $all} { error \"pin constraints for $::ipam_n of $all ports\" }")
    with open(path, "w") as fo:
        fo.write("\n".join(lines) + "\n")


def top_floorplan(work, w, h):
    """The top's floorplan for its config (flow/config.mk): the die, the core, the macros' places and its pins'
    constraints, from the block's size (w, h um) and the top's synthesised area."""
    die, core, places = macro_places(w, h, top_area(work))
    mtcl, ptcl = os.path.join(work, "macro_places.tcl"), os.path.join(work, "pins.tcl")
    macro_tcl(places, mtcl)
    pins_tcl(places, w, ptcl)
    print(f"flow: block {w} x {h} um; die {die[2]} x {die[3]} um", flush=True)
    return {"IPAM_DIE_AREA": " ".join(map(str, die)), "IPAM_CORE_AREA": " ".join(map(str, core)),
            "IPAM_MACRO_TCL": mtcl, "IPAM_PINS_TCL": ptcl}


def top_area(work):
    """The top's own synthesised cell area (um2): the flow's synthesis statistics (reports/.../synth_stat.txt), the
    top module's chip area less its NDQ macros' (the block's abstract, counted there by its Liberty area)."""
    path = os.path.join(work, "reports", "asap7", nickname("top"), "base", "synth_stat.txt")
    try:
        with open(path) as fi:
            text = fi.read()
    except OSError as e:
        raise FlowError(f"no synthesis statistics of the top: {e}")
    return top_area_of(text, path)


def top_area_of(text, path="synth_stat.txt"):
    chip = re.findall(rf"Chip area for top module '\\{TOP}':\s*({NUM})", text)
    hier = text.split("=== design hierarchy ===")
    macros = re.findall(rf"^\s*(\d+)\s+({NUM})\s+{BLOCK}\s*$", hier[-1], re.M) if len(hier) > 1 else []
    if len(chip) != 1 or len(macros) != 1:
        raise FlowError(f"{path}: want one chip area of {TOP} and one line of its {BLOCK} macros in the design "
                        f"hierarchy, found {len(chip)} and {len(macros)}")
    n, area = int(macros[0][0]), float(macros[0][1])
    if n != NDQ:
        raise FlowError(f"{path}: {n} {BLOCK} macros, not {NDQ}")
    own = float(chip[0]) - area
    if own <= 0:
        raise FlowError(f"{path}: the top's own area is {own} um2")
    return own


def libs(corner, work, level, env):
    """The Liberty files of a corner as the flow reads them for a level (its SLOW_LIB_FILES or FAST_LIB_FILES: the
    kit's cells and, for the top, the block's view at that corner), asked of the flow's own Makefile."""
    var = f"{corner.upper()}_LIB_FILES"
    p = subprocess.run(["make", "-s", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
                        f"DESIGN_CONFIG={config(level)}", f"print-{var}"], cwd=work, env=env,
                       capture_output=True, text=True)
    line = [ln for ln in p.stdout.splitlines() if ln.startswith(f"{var}:")]
    if p.returncode != 0 or len(line) != 1:
        raise FlowError(f"{level}: the flow gives no {var} (exit {p.returncode}): {p.stderr[-500:]}")
    out = line[0].split(":", 1)[1].split()
    if not out:
        raise FlowError(f"{level}: {var} is empty")
    if level == "top" and not any(os.path.basename(f) == f"{BLOCK}_{corner}.lib" for f in out):
        raise FlowError(f"top: {var} holds no view of the block ({BLOCK}_{corner}.lib)")
    return out


def parse_sta(text):
    """flow/sta.tcl's lines: (setup ps, hold ps, {module: cells})."""
    vals, cells = {}, {}
    for line in text.splitlines():
        if not line.startswith("ipam_sta "):
            continue
        f = line.split()
        if len(f) == 3 and f[1] in ("setup_ps", "hold_ps"):
            try:
                vals[f[1]] = float(f[2])
            except ValueError:
                raise FlowError(f"unparsed STA line: {line}")
        elif len(f) == 4 and f[1] == "cells" and f[3].isdigit():
            cells[f[2]] = int(f[3])
        else:
            raise FlowError(f"unparsed STA line: {line}")
    for k in ("setup_ps", "hold_ps"):
        if k not in vals or not math.isfinite(vals[k]) or abs(vals[k]) > 1e9:
            raise FlowError(f"the STA report has no finite {k}")
    if not cells:
        raise FlowError("the STA report counts no cells")
    return vals["setup_ps"], vals["hold_ps"], cells


def sta(level, corner, work, env, times):
    res = results(work, level)
    files = {"IPAM_STA_ODB": "6_final.odb", "IPAM_STA_SPEF": "6_final.spef", "IPAM_STA_SDC": "6_final.sdc"}
    e = dict(env)
    for k, n in files.items():
        p = os.path.join(res, n)
        if not os.path.exists(p):
            raise FlowError(f"{level}: no {p}")
        e[k] = p
    lib = libs(corner, work, level, env)
    for p in lib:
        if not os.path.exists(p):
            raise FlowError(f"{level} {corner}: no Liberty {p}")
    e["IPAM_STA_LIBS"] = " ".join(lib)
    log = os.path.join(work, f"{level}_sta_{corner}.log")
    t0 = time.time()
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(FLOW, "sta.tcl")],
                       cwd=work, env=e, capture_output=True, text=True)
    times[f"{level}_sta_{corner}_wall_s"] = time.time() - t0
    with open(log, "w") as fo:
        fo.write(p.stdout + p.stderr)
    if p.returncode != 0:
        raise FlowError(f"{level} {corner}: openroad sta.tcl failed (exit {p.returncode}); see {log}")
    return parse_sta(p.stdout)


def block_views(work):
    """The block's abstract: its LEF and slow and fast views; the slow one also as the typical view that the top's
    synthesis reads (the top is synthesised at the slow corner)."""
    res = results(work, "block")
    for n in (f"{BLOCK}.lef", f"{BLOCK}_slow.lib", f"{BLOCK}_fast.lib"):
        if not os.path.exists(os.path.join(res, n)):
            raise FlowError(f"the block's abstract has no {n} in {res}")
    shutil.copyfile(os.path.join(res, f"{BLOCK}_slow.lib"), os.path.join(res, f"{BLOCK}_typ.lib"))
    return lef_size(os.path.join(res, f"{BLOCK}.lef"))


def final_figures(res, figs, ndq=NDQ):
    """The rows' figures from the routed levels' timing, res {(level, corner): (setup ps, hold ps, {module: cells})},
    and the stages' figures figs (the router's violations of each level): the worst slack over every level and
    corner (ns), the violations of both levels, the cells by module (the cells of a level counted at its slow
    corner's database; both corners read the same one)."""
    need = [(lv, c) for lv in ("block", "top") for c in CORNERS]
    missing = [k for k in need if k not in res]
    if missing:
        raise FlowError(f"no timing for {missing}")
    out = {}
    for (lv, c), (s, h, _) in sorted(res.items()):
        out[f"{lv}_setup_{c}_ps"], out[f"{lv}_hold_{c}_ps"] = s, h
    out["setup_slack_ns"] = min(res[k][0] for k in need) / 1000.0
    out["hold_slack_ns"] = min(res[k][1] for k in need) / 1000.0
    for lv in ("block", "top"):
        if "violations" not in figs.get(f"{lv}_route", {}):
            raise FlowError(f"no router violations of the {lv}")
    out["route_violations"] = figs["block_route"]["violations"] + figs["top_route"]["violations"]
    for lv in ("block", "top"):
        cells = res[(lv, "slow")][2]
        for mod, n in sorted(cells.items()):
            out[f"cells_{lv}_{re.sub(r'[^A-Za-z0-9_]', '_', mod)}"] = n
        out[f"cells_{lv}"] = sum(cells.values())
    # the top's count holds each macro instance as one cell
    out["cells_total"] = out["cells_top"] - ndq + ndq * out["cells_block"]
    out["stopped"] = 0
    return out


def stopped_figures(stopped, figs):
    """The rows' figures of a flow stopped after stage `stopped` ("<level> <stage>"): those that the stage judges."""
    level, stage = stopped.split()
    m = figs.get(f"{level}_{stage}")
    if m is None:
        raise FlowError(f"no figures of {stopped}")
    judged = JUDGED.get(stage, ())
    out = {}
    if "setup" in judged:
        out["setup_slack_ns"] = m["setup"] / 1000.0
    if "hold" in judged:
        out["hold_slack_ns"] = m["hold"] / 1000.0
    if "violations" in judged:
        out["route_violations"] = m["violations"]
    return out


def fmt(v):
    return f"{v:.6g}" if isinstance(v, float) else str(v)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--dir", help="work folder (default $SIGNOFF_DIR/flow or build/flow)")
    a = ap.parse_args(argv)
    work = a.dir or (os.path.join(os.environ["SIGNOFF_DIR"], "flow") if os.environ.get("SIGNOFF_DIR")
                     else os.path.join(ROOT, "build", "flow"))
    work = os.path.abspath(work)
    if os.path.isdir(work):
        shutil.rmtree(work)
    os.makedirs(work)
    t0, c0 = time.time(), cpu_children()
    times, figs, out = {}, {}, {}
    try:
        bpins = os.path.join(work, "block_pins.tcl")
        block_pins_tcl(bpins)
        env = flow_env(work, {"IPAM_BLOCK_PINS_TCL": bpins})
        print(f"flow: {cores()} cores (NUM_CORES), work in {work}", flush=True)
        stopped = run_level("block", work, env, times, figs)
        if stopped is None:
            make("block", "generate_abstract", work, env, times)
            w, h = block_views(work)
            tenv = flow_env(work)
            make("top", "synth", work, tenv, times)
            tenv = flow_env(work, top_floorplan(work, w, h))
            stopped = run_level("top", work, tenv, times, figs)
            if stopped is not None:
                stopped = "top " + stopped
        else:
            stopped = "block " + stopped
        if stopped is None:
            res = {(level, corner): sta(level, corner, work, env, times)
                   for level in ("block", "top") for corner in CORNERS}
            out.update(final_figures(res, figs))
        else:
            # the figures of the stage that failed, as far as that stage judges them (the flow's own, over both
            # corners): a hold slack before the clock tree, or violations before routing, are not given
            out.update(stopped_figures(stopped, figs))
            print(f"flow: stopped after {stopped}", flush=True)
            out["stopped"] = 1
    except FlowError as e:
        print(f"flow: {e}", file=sys.stderr)
        return 1
    for k, m in figs.items():
        out[f"{k}_setup_ps"], out[f"{k}_hold_ps"] = m["setup"], m["hold"]
        if "setup_all" in m:
            out[f"{k}_setup_with_resets_ps"] = m["setup_all"]
    out.update(times)
    out["wall_s"] = time.time() - t0
    out["cpu_s"] = cpu_children() - c0
    for k, v in out.items():
        print(f"{k} = {fmt(v)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
