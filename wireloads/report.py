#!/usr/bin/env python3
"""The wire-load study's report: every row of the configuration (the specification's and the project's own) at
wload = 1 and wload = 2, at every corner, and at its top the rows that a reviewer must look at.

    python3 wireloads/report.py --base BASE --base-name NAME [--base-extra EXTRA ...] [--extra-name NAME]
                                --study STUDY --study-name NAME [--config signoff/ipamdqslice.toml]
                                [--out docs/wire-loads.md]

BASE is the output folder of a sign-off run (`signoff run`: spec/values.csv and the benches' logs under
spec/BENCH/CORNER/); it gives each row's figure at wload = 1 at the corners where the row is judged (values.csv),
and at the other corners the figure as the same run's bench printed it there (the bench's log), where the bench
ran there. EXTRA (optional, repeatable) is a wload = 1 `signoff sim` run of the benches that the sign-off run runs
at fewer corners than all (its values.csv). STUDY is the `signoff sim ... --at wload=2` run of every bench that a
row names at every corner (its values.csv). A figure of values.csv is as sign-off took it; a figure read from a log
is the worst of what was printed under its name at that corner (the least for a row with a lower limit, the
greatest for one with an upper limit).

The rows are read from the configuration: the specification's (its include, signoff/ipamdqslice.limits.toml) and
the project's own [[spec]] rows (ctle_boost_7ghz, clk_delay_carry_step), which the page marks as the project's.

The page's top names every row that the doubled load fails, or brings within 10 % of its limit, where the row is
judged, with its figure at both wire loads and the block that moves it (BLOCKS below); stretch rows apart (they
gate nothing); the rows that moved furthest toward their limit; the figures that are missing; the energy's change
split by the lane's supplies. A row with no figure at a corner says so plainly; the script then exits 1 after
writing the page (a missing figure is not a pass). A values.csv that cannot be read (a garbled number, a wrong
wire load, a row twice) stops the script with exit 1 before it writes anything.
"""
import argparse
import csv
import hashlib
import json
import math
import os
import re
import sys

try:
    import tomllib
except ModuleNotFoundError:  # Python < 3.11
    import tomli as tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "ipamdqslice.limits.toml")
CONFIG = os.path.join(ROOT, "signoff", "ipamdqslice.toml")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
NEAR = 0.10          # a row is near its limit when its margin is less than this share of the limit's magnitude
STUDY_WLOAD = 2.0
MOVED_SHOWN = 3      # rows named as moved furthest toward their limit, at most
MOVED_TOOK = 0.2     # and only those that the doubled load took at least this share of their wload = 1 margin from

# Benches that a row names and that the study runs at neither wire load, each with its reason. Their rows show the
# sign-off run's figure at wload = 1 only.
NOT_RUN = {"flow": "the flow is built (bench flow, flow/run.py: the logic through the kit's stock OpenROAD flow), "
                   "but the schematic's wire loads (wload) do not enter it: it times the logic at the kit's Liberty "
                   "corners with the wires of its own placement and routing, so the study runs it at neither wire "
                   "load",
           # the project's own rows' short benches: signoff sim --at wload=2 refuses a deck whose own text never
           # uses {wload} (the cells' uses are not seen), and these decks carry no wire of their own (their
           # blocks' wires are in the cells); the lane's and the delay bench's rows read the same blocks at both
           # wire loads
           "rx_ctle": "signoff sim --at wload=2 refuses benches/rx_ctle.sp, whose own text uses no {wload} (its "
                      "wires are in the cell, which signoff does not read for it); rx_ctle's wires are doubled in "
                      "bench lane, whose rows (sub-eye height and width, the model's agreement) read it",
           "clk_delay": "signoff sim --at wload=2 refuses benches/clk_delay.sp, whose own text uses no {wload} (its "
                        "wires are in the cell); clk_delay's wires are doubled in bench delay, whose rows (range, "
                        "steps, monotonic) read the same line with the whole forwarded-clock path",
           "rx_slicer": "signoff sim --at wload=2 refuses benches/rx_slicer.sp, whose own text uses no {wload} (its "
                        "wires are in the cell); rx_slicer's wires are doubled in bench lane and bench mismatch",
           "rx_refdac": "signoff sim --at wload=2 refuses benches/rx_refdac.sp, whose own text uses no {wload} (its "
                        "wires are in the cell); rx_refdac's wires are doubled in bench lane, whose noise figure "
                        "reads it",
           "rx_slice_cal": "signoff sim --at wload=2 refuses benches/rx_slice_cal.sp, whose own text uses no {wload} "
                           "(the wires are in the cells and the parent); its figures are the join of rx_ctle's gates "
                           "settling into a 1 pF node and the settled value, which the wires do not move"}

# The block (cells/*.sp) whose wire loads each figure follows, with the reason a designer gives, from the cells'
# headers. block None: the study alone cannot tell which block moves the figure (every bench here runs all its
# blocks at the same wire load); "reads" then lists the blocks that the figure reads. block "-": no wire load of
# the schematic enters the figure. Keyed by figure (BENCH.NAME), so that a row and its stretch twin share a line.
ALL_LANE = ["tx_clkbuf", "tx_ser2to1", "tx_therm_enc", "tx_ser4to1", "tx_driver", "rx_term", "rx_ctle", "rx_refdac",
            "rx_slicer", "rx_demux1to2", "clk_rx", "clk_delay", "clk_div2quad"]
BLOCKS = {
    "flow.setup_slack_ns": {"block": "-", "why": "no schematic wire load enters the flow: it times the logic "
                            "(rtl/) with the wires of its own placement and routing"},
    "flow.hold_slack_ns": {"block": "-", "why": "as flow.setup_slack_ns"},
    "flow.route_violations": {"block": "-", "why": "the router's check of the routed logic; no schematic wire load "
                              "enters it"},
    "lane.subeye_height_mv": {"block": "rx_ctle", "why": "the eye is taken at rx_ctle's output, whose nets carry "
                              "their own 0.15 fF and the twelve slicers' input wire (Cw5, Cw6, Cw8, Cw9) beside Co = "
                              "1.2 fF: more wire there lowers the 7 GHz peaking and leaves more ISI"},
    "lane.symbol_errors": {"block": None, "reads": ALL_LANE,
                           "why": "a symbol error can start in any block of the data or the clock path"},
    "lane.symbols_checked": {"block": "clk_div2quad", "why": "the count starts at the divider's first pass in "
                             "quadrature after its reset: a first pass off quadrature (ck90 33 ps after ck0 at ss "
                             "with wload = 2, lane/analyse.py) is not read, and its symbols are not compared"},
    "lane.energy_pj_per_bit": {"block": None, "reads": ALL_LANE, "split": True,
                               "why": "every block's wire adds C V^2 f on its own supply; the page splits the change "
                               "by the lane's supplies"},
    "lane.height_model_error_pct": {"block": None, "reads": ["tx_driver", "rx_term", "rx_ctle", "rx_slicer",
                                                             "clk_rx", "clk_delay", "clk_div2quad"],
                                    "why": "the model (from the same run's block simulations) against the "
                                    "transistor lane, both at the same wire load"},
    "lane.width_model_error_pct": {"block": None, "reads": ["tx_driver", "rx_term", "rx_ctle", "rx_slicer",
                                                            "clk_rx", "clk_delay", "clk_div2quad"],
                                   "why": "the model against the transistor lane, both at the same wire load; the "
                                   "clock path sets the sampling instant that the model places"},
    "lane.zout_min_ohm": {"block": "zq_comparator", "why": "Zout is tx_driver's DC small-signal impedance at the "
                          "ZQ loop's codes, which no capacitor enters: only a code moved by zq_comparator's decision "
                          "(a transient, {0.15f*wload} on its local nets, {1f*wload} on its clock) moves it"},
    "lane.zout_max_ohm": {"block": "zq_comparator", "why": "as lane.zout_min_ohm"},
    "lane.rlm": {"block": "zq_comparator", "why": "far-end levels at DC (tx_driver through the channel into "
                 "rx_term) at the ZQ loop's codes and trim: only a code or trim moved by zq_comparator's decision "
                 "moves them"},
    "lane.subeye_width_ui": {"block": None, "reads": ["rx_ctle", "tx_driver", "rx_term", "rx_slicer", "clk_rx",
                                                      "clk_delay", "clk_div2quad"],
                             "why": "the model's width at 1e-12: the edge responses at rx_ctle's output and the "
                             "clock's jitter (.noise of the delay line) and instant; ctle_boost_7ghz shows how far "
                             "rx_ctle's own peaking moved"},
    "mismatch.threshold_error_mv": {"block": None, "reads": ["rx_slicer", "rx_refdac", "rx_ctle"],
                                    "why": "the slicers' offsets and kickback, the DAC's step and its settling "
                                    "against that kickback, the CTLE's common mode, all under mismatch"},
    "mismatch.seeds": {"block": "-", "why": "the bench's fixed seed count (mismatch/run.py), not a circuit figure"},
    "delay.range_ps": {"block": "clk_delay", "why": "each switched unit carries 0.15 fF of wire beside its MOS "
                       "capacitor (0.66 fF at tt; w units, w x 0.15 fF), so the doubled wire adds to every unit "
                       "and the range grows; the chain nodes' own wire adds to every code alike"},
    "delay.max_step_ps": {"block": "clk_delay", "why": "a code step is its bits' units, each heavier by its wire "
                          "when the wire doubles: the largest step grows with the range"},
    "delay.min_step_ps": {"block": "clk_delay", "why": "the smallest step is a carry, one bit's weight against the "
                          "bits below; every part of a bit's load, its wire included, scales with its weight"},
    "logic.failures": {"block": "-", "why": "RTL in Icarus: no wire load enters"},
    "logic.cases": {"block": "-", "why": "the cocotb bench's fixed list of cases: no wire load enters"},
    "logic.reset_unknown_outputs": {"block": "-", "why": "RTL in Icarus: no wire load enters"},
    "rx_ctle.peaking_7ghz_db": {"block": "rx_ctle", "why": "its output nets carry their own wire and the twelve "
                                "slicers' input wire (Cw5, Cw6, Cw8, Cw9) beside Co = 1.2 fF: that 1.8 fF of wire "
                                "alone took 0.24 dB of the peaking"},
    "clk_delay.carry_step_min_ps": {"block": "clk_delay", "why": "each carry weighs one bit against the bits below "
                                    "it; every part of a bit's load, its wire included (w x 0.15 fF), scales with its "
                                    "weight"},
    "rx_slicer.hysteresis_mv": {"block": "rx_slicer", "why": "the NAND latch's load on the buffers, which its "
                                "device order keeps the same whatever it holds; wire adds to every node alike"},
    "rx_refdac.noise_rms_mv": {"block": "rx_refdac", "why": "kT/C of each output's capacitance to ground: more wire "
                               "on the output is more capacitance and less noise"},
    "rx_ctle.rlm": {"block": "rx_ctle", "why": "DC levels: no capacitance enters them"},
    "rx_slice_cal.cal_input_mv": {"block": "rx_ctle", "why": "the slicers' input at the trim's search's end, "
                                  "settled: no capacitance enters it"},
    "rx_slice_cal.cal_first_window_mv": {"block": "rx_ctle", "why": "the join of rx_ctle's gates settling into its "
                                         "1 pF reference gate over tens of ns: a wire's 0.15 fF is a part in "
                                         "several thousand of it"},
    "mismatch.zq_mismatch_zout_min_ohm": {"block": "zq_comparator", "why": "as lane.zout_min_ohm, under the "
                                          "comparator's mismatch"},
    "mismatch.zq_mismatch_zout_max_ohm": {"block": "zq_comparator", "why": "as lane.zout_max_ohm, under the "
                                          "comparator's mismatch"},
}

# How a row is judged against "within 10 % of its limit". Figures here are judged meets/fails only, with why.
MEETS_OR_FAILS = {
    "lane.symbol_errors": "a count of 0 cannot approach its limit without failing",
    "flow.route_violations": "a count of 0 cannot approach its limit without failing",
    "logic.failures": "a count of 0 cannot approach its limit without failing",
    "logic.reset_unknown_outputs": "a count of 0 cannot approach its limit without failing",
    "mismatch.seeds": "a count that the bench fixes, at its limit by construction",
    "logic.cases": "a count that the bench fixes",
    "flow.setup_slack_ns": "a slack limit of 0 ns with no scale of its own; the flow is not run at wload = 2 anyway",
    "flow.hold_slack_ns": "a slack limit of 0 ns with no scale of its own; the flow is not run at wload = 2 anyway",
}
# Figures with a limit of 0 that are judged against a scale of their own: (scale figure, divisor, words, the
# scale's name in the table). Within 10 %: less than a tenth of that scale above the limit.
MEAN_STEP = ("delay.range_ps", 63, "one mean code step of the delay line (delay.range_ps / 63 at the same corner "
             "and wire load)", "mean code steps")
ZERO_SCALE = {"delay.min_step_ps": MEAN_STEP, "clk_delay.carry_step_min_ps": MEAN_STEP}

# The lane's supplies (lane/deck.py SUPPLIES, ENERGY_WEIGHT), the blocks on each and the weight that the row's
# energy gives it; the lane prints each as energy_SUPPLY_pj_per_bit, unweighted.
SUPPLY_BLOCKS = {"ser": ("tx_ser2to1, tx_therm_enc, tx_ser4to1", 1), "drv": ("tx_driver", 1),
                 "tck": ("tx_clkbuf", 1), "ctle": ("rx_ctle", 1), "dac": ("rx_refdac", 1), "slc": ("rx_slicer", 1),
                 "dmx": ("rx_demux1to2", 1), "ckrx": ("clk_rx", 1 / 8), "dly": ("clk_delay", 1),
                 "div": ("clk_div2quad", 1), "ld": ("the seven other DQs' delay-line inputs", 0),
                 "lg": ("the logic's input replicas", 0)}


class ReportError(Exception):
    pass


def _rows(spec, corners, path, own=False):
    rows = []
    for r in spec:
        try:
            bench, figure = r["figure"].split(".", 1)
        except (KeyError, ValueError):
            raise ReportError(f"{path}: row {r.get('name')!r} has no figure BENCH.NAME") from None
        if "min" not in r and "max" not in r:
            raise ReportError(f"{path}: row {r['name']} has no limit")
        rows.append({"name": r["name"], "bench": bench, "figure": figure, "min": r.get("min"), "max": r.get("max"),
                     "corners": list(r.get("corners", corners)), "stretch": bool(r.get("stretch", False)),
                     "unit": r.get("unit", ""), "own": own})
    return rows


def read_limits(path=LIMITS):
    """Rows and corners of the specification: (rows, corner names). A row: name, bench, figure, min, max,
    corners (all when the row names none), stretch, unit (and own, False here)."""
    with open(path, "rb") as fh:
        spec = tomllib.load(fh)
    corners = [c["name"] for c in spec.get("corner", [])]
    if not corners:
        raise ReportError(f"{path}: no corners")
    return _rows(spec.get("spec", []), corners, path), corners


def read_config(path=CONFIG, root=ROOT):
    """Every row of a configuration and the files that it includes: (rows, corner names, {bench: settings}). The
    rows of an included file come first (the specification's); the configuration's own rows have own = True."""
    with open(path, "rb") as fh:
        top = tomllib.load(fh)
    inc = top.get("include", [])
    parts = []
    for p in [inc] if isinstance(inc, str) else inc:
        full = p if os.path.isabs(p) else os.path.join(root, p)
        with open(full, "rb") as fh:
            parts.append((full, tomllib.load(fh), False))
    parts.append((path, top, True))
    corners = [c["name"] for _, d, _ in parts for c in d.get("corner", [])]
    if not corners:
        raise ReportError(f"{path}: no corners (in it or its include)")
    rows, benches = [], {}
    for p, d, own in parts:
        rows += _rows(d.get("spec", []), corners, p, own)
        for b in d.get("bench", []):
            benches[b["name"]] = b
    names = [r["name"] for r in rows]
    if len(set(names)) != len(names):
        raise ReportError(f"{path}: a row name twice: {sorted(n for n in set(names) if names.count(n) > 1)}")
    for r in rows:
        if r["bench"] not in benches:
            raise ReportError(f"{path}: row {r['name']} names bench {r['bench']}, which is not configured")
    return rows, corners, benches


def _corner_of(where):
    """'tt_0p70V_25C wload=2.0' -> ('tt_0p70V_25C', 2.0); 'tt_0p70V_25C' -> ('tt_0p70V_25C', None)."""
    parts = where.split()
    if not parts:
        raise ReportError("values.csv: empty 'where' field")
    wload = None
    for p in parts[1:]:
        if p.startswith("wload="):
            try:
                wload = float(p.split("=", 1)[1])
            except ValueError:
                raise ReportError(f"values.csv: 'where' field {where!r} has no number after wload=") from None
    return parts[0], wload


def read_values(path, expect_wload=None):
    """values.csv of a signoff run: {(row, corner): value}. expect_wload: every line must name that wload (a
    study run) or, with None, none may (a run at the corners' own wload = 1)."""
    if not os.path.isfile(path):
        raise ReportError(f"{path}: no such file (the run did not finish or wrote no table)")
    out = {}
    with open(path, newline="") as fh:
        rd = csv.DictReader(fh)
        if rd.fieldnames is None or not {"row", "where", "value"} <= set(rd.fieldnames):
            raise ReportError(f"{path}: not a signoff values.csv (header {rd.fieldnames})")
        for n, line in enumerate(rd, 2):
            corner, wl = _corner_of(line["where"] or "")
            if expect_wload is None and wl not in (None, 1.0):
                raise ReportError(f"{path} line {n}: wload={wl} in a run that should be at wload = 1")
            if expect_wload is not None and wl != expect_wload:
                raise ReportError(f"{path} line {n}: {line['where']!r} is not at wload={expect_wload:g}")
            try:
                v = float(line["value"])
            except (TypeError, ValueError):
                raise ReportError(f"{path} line {n}: value {line['value']!r} is not a number") from None
            if not math.isfinite(v):
                raise ReportError(f"{path} line {n}: value {line['value']!r}")
            key = (line["row"], corner)
            if key in out:
                raise ReportError(f"{path} line {n}: row {key[0]} at {corner} twice")
            out[key] = v
    return out


def worst(values, row):
    """The worst of several printed values for a row: the least for a lower limit, the greatest for an upper."""
    if not values:
        raise ReportError(f"row {row['name']}: no values to take the worst of")
    if row["min"] is not None and row["max"] is not None:
        raise ReportError(f"row {row['name']}: a row with both limits has no single worst here")
    return min(values) if row["min"] is not None else max(values)


def point_folder(corner, wload=None):
    """The run folder that signoff gives a bench at a corner (str(point) with [^\\w.+-] as '_')."""
    where = corner if wload is None else f"{corner} wload={float(wload)}"
    return re.sub(r"[^\w.+-]", "_", where)


def log_numbers(run_dir, bench, corner, wload=None):
    """{name: [numbers]} of every 'NAME = number' line that a bench printed at a corner (spec/BENCH/POINT/
    command.log for a command bench, run.log for a deck); None when the bench did not run there."""
    d = os.path.join(run_dir, "spec", bench, point_folder(corner, wload))
    logs = [os.path.join(d, f) for f in ("command.log", "run.log") if os.path.isfile(os.path.join(d, f))]
    if not logs:
        return None
    out = {}
    for log in logs:
        with open(log, errors="replace") as fh:
            for line in fh:
                m = FIGURE_LINE.match(line)
                if m:
                    out.setdefault(m.group(1), []).append(float(m.group(2)))
    return out


def failed_line(run_dir, bench, corner, wload=None):
    """The line in which a command bench said why it stopped ('BENCH: FAILED: ...'), or None."""
    path = os.path.join(run_dir, "spec", bench, point_folder(corner, wload), "command.log")
    if not os.path.isfile(path):
        return None
    with open(path, errors="replace") as fh:
        lines = [l.strip() for l in fh if ": FAILED: " in l]
    return lines[-1] if lines else None


def read_log_figure(run_dir, row, corner):
    """The row's figure as its bench printed it at this corner in a run folder: the worst of every 'NAME = number'
    line; None when the bench did not run there. A log that exists but prints no such line is an error."""
    found = log_numbers(run_dir, row["bench"], corner)
    if found is None:
        return None
    if not found.get(row["figure"]):
        d = os.path.join(run_dir, "spec", row["bench"], corner)
        raise ReportError(f"{d}: the bench ran at {corner} but printed no '{row['figure']} = number'")
    return worst(found[row["figure"]], row)


def meets(row, v):
    ok = True
    if row["min"] is not None:
        ok = ok and v >= row["min"]
    if row["max"] is not None:
        ok = ok and v <= row["max"]
    return ok


def margin(row, v):
    """The least distance from the figure to a limit, positive where it meets (in the row's unit)."""
    m = []
    if row["min"] is not None:
        m.append(v - row["min"])
    if row["max"] is not None:
        m.append(row["max"] - v)
    return min(m)


def full_figure(row):
    return f"{row['bench']}.{row['figure']}"


def limit_text(row):
    parts = []
    if row["min"] is not None:
        parts.append(f">= {row['min']:g}")
    if row["max"] is not None:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row["unit"] else "")


def fmt(v):
    return "no figure" if v is None else f"{v:.4g}"


def block_text(row):
    """'block X: reason', or 'not isolated by this study: ...', from BLOCKS."""
    b = BLOCKS.get(full_figure(row))
    if b is None:
        return "no block named: the figure is not in wireloads/report.py's BLOCKS"
    if b["block"] is None:
        return f"not isolated by this study: the blocks that the row reads are {', '.join(b['reads'])} ({b['why']})"
    if b["block"] == "-":
        return f"no block: {b['why']}"
    return f"{b['block']}: {b['why']}"


def short_block(row):
    b = BLOCKS.get(full_figure(row), {"block": "?"})["block"]
    return "not isolated" if b is None else "none" if b == "-" else b


def magnitude(row, rows, corner, side_values):
    """The magnitude that a margin is taken against: (value or None, words when None or when a scale stands in).
    side_values: {(row name, corner): value} of the same wire load."""
    fig = full_figure(row)
    if fig in MEETS_OR_FAILS:
        return None, MEETS_OR_FAILS[fig]
    lims = [x for x in (row["min"], row["max"]) if x is not None]
    if all(x != 0 for x in lims):
        return min(abs(x) for x in lims), ""
    if fig in ZERO_SCALE:
        sfig, div, words, _ = ZERO_SCALE[fig]
        for r in rows:
            if full_figure(r) == sfig and (r["name"], corner) in side_values:
                return abs(side_values[(r["name"], corner)]) / div, words
        return None, f"a limit of 0 whose scale ({sfig}) has no figure here"
    return None, "a limit of 0 with no scale in wireloads/report.py"


def collect(rows, corners, base, base_dir, extras, study, not_run=None, once=(), study_dir=None):
    """One record a row and corner, and the list of (row, corner, what is missing). not_run: {bench: reason} for
    benches that a row names and the study does not run at either wire load (the sign-off run's figure is shown).
    once: benches that no corner bears on (no_corners): their rows stand at their own corners only. study_dir: the
    study's run folder, whose bench logs give a wload = 2 figure that its values.csv lacks (signoff writes no
    value of a row whose bench failed at one of its corners, though it ran at the others); a bench that stopped
    before it printed the figure leaves it missing."""
    not_run = not_run or {}
    extras = extras or []
    recs, missing = [], []
    side1, side2 = {}, {}
    for row in rows:
        if row["bench"] in not_run:
            for c in row["corners"]:
                recs.append({"row": row, "corner": c, "judged": True, "v1": base.get((row["name"], c)),
                             "src": "sign-off run", "v2": None, "not_run": not_run[row["bench"]]})
            continue
        for c in (row["corners"] if row["bench"] in once else corners):
            key = (row["name"], c)
            v1, src, why1 = base.get(key), "sign-off run", ""
            for ex in extras:
                if v1 is None and key in ex:
                    v1, src = ex[key], "wload = 1 run"
            if v1 is None:
                src = "sign-off run's log"
                try:
                    v1 = read_log_figure(base_dir, row, c)
                except ReportError as exc:
                    why1 = str(exc)
            v2, src2, why2 = study.get(key), "", ""
            if v2 is None and study_dir is not None:
                try:
                    found = log_numbers(study_dir, row["bench"], c, wload=2.0)
                except OSError as exc:
                    found, why2 = None, str(exc)
                if found is not None and found.get(row["figure"]):
                    v2, src2 = worst(found[row["figure"]], row), "the study's log"
                elif found is not None:
                    why2 = (f"bench {row['bench']} at {c} printed no {row['figure']}: "
                            f"{failed_line(study_dir, row['bench'], c, 2.0) or 'it stopped before'}")
            if v1 is None:
                missing.append((row["name"], c, "wload = 1" + (f" ({why1})" if why1 else "")))
            else:
                side1[key] = v1
            if v2 is None:
                missing.append((row["name"], c, "wload = 2" + (f" ({why2})" if why2 else "")))
            else:
                side2[key] = v2
            recs.append({"row": row, "corner": c, "judged": c in row["corners"], "v1": v1, "src": src, "v2": v2,
                         "src2": src2, "not_run": None})
    for rec in recs:
        row, c = rec["row"], rec["corner"]
        rec["how"] = ""
        for k, v, side in (("1", rec["v1"], side1), ("2", rec["v2"], side2)):
            rec["m" + k] = rec["rel" + k] = None
            if v is None:
                continue
            mag, how = magnitude(row, rows, c, side)
            rec["m" + k] = margin(row, v)
            rec["rel" + k] = None if mag in (None, 0) else rec["m" + k] / mag
            rec["how"] = how
        v2 = rec["v2"]
        if v2 is None:
            rec["state"] = "not run" if rec["not_run"] else "no figure"
        elif not meets(row, v2):
            rec["state"] = "fails"
        elif rec["rel2"] is not None and rec["rel2"] < NEAR:
            rec["state"] = "near"
        else:
            rec["state"] = "meets"
    return recs, missing


def change_text(v1, v2):
    if v1 is None or v2 is None:
        return "-"
    d = v2 - v1
    return f"{d:+.3g}" + (f" ({100 * d / abs(v1):+.1f} %)" if v1 != 0 else "")


def table_lines(recs):
    out = ["| row | corner | limit | wload = 1 | wload = 2 | change | margin at wload = 2 | at wload = 2 |",
           "|---|---|---|---|---|---|---|---|"]
    for rec in recs:
        row = rec["row"]
        name = row["name"] + (" (project's row)" if row["own"] else "") + (" (stretch)" if row["stretch"] else "")
        if rec["not_run"]:
            v1 = fmt(rec["v1"]) + (" [sign-off run]" if rec["v1"] is not None else "")
            out.append(f"| {name} | {rec['corner']} | {limit_text(row)} | {v1} | not run | - | - | "
                       "not run at wload = 2 (see above) |")
            continue
        note = "" if rec["src"] == "sign-off run" or rec["v1"] is None else f" [{rec['src']}]"
        if rec["v2"] is None:
            mtext = "-"
        elif rec["rel2"] is not None:
            fig = full_figure(row)
            mtext = f"{rec['rel2']:.2f} {ZERO_SCALE[fig][3]}" if fig in ZERO_SCALE else \
                f"{100 * rec['rel2']:.0f} % of the limit"
        else:
            mtext = "meets/fails only"
        verdict = {"fails": "MISSES", "near": "meets, WITHIN 10 %", "meets": "meets",
                   "no figure": "no figure"}[rec["state"]]
        if rec["v2"] is not None:
            if row["stretch"]:
                verdict += " (stretch: gates nothing)"
            elif not rec["judged"]:
                verdict += " (not judged at this corner)"
        out.append(f"| {name} | {rec['corner']} | {limit_text(row)} | {fmt(rec['v1'])}{note} | {fmt(rec['v2'])}"
                   f"{' [' + rec['src2'] + ']' if rec.get('src2') else ''} | "
                   f"{change_text(rec['v1'], rec['v2'])} | {mtext} | {verdict} |")
    return out


def energy_split(base_dir, study_dir, corner):
    """The energy's change by supply at a corner, weighted as the row counts it: [(supply, blocks, change)]
    largest rise first, or words why there is none."""
    a = log_numbers(base_dir, "lane", corner)
    b = log_numbers(study_dir, "lane", corner, STUDY_WLOAD)
    if a is None or b is None:
        return "the lane's logs at this corner are not in both run folders"
    out = []
    for s, (blocks, w) in SUPPLY_BLOCKS.items():
        n = f"energy_{s}_pj_per_bit"
        if len(set(a.get(n, []))) != 1 or len(set(b.get(n, []))) != 1:
            return f"{n} is not printed once in both lanes' logs"
        if w:
            out.append((s, blocks, w * (b[n][0] - a[n][0])))
    return sorted(out, key=lambda x: -x[2])


OWN = " (the project's row)"


def entry(rec):
    row = rec["row"]
    unit = f" {row['unit']}" if row["unit"] else ""
    return (f"{row['name']}{OWN if row['own'] else ''} at {rec['corner']} "
            f"({full_figure(row)}, {limit_text(row)}): {fmt(rec['v1'])} -> {fmt(rec['v2'])}{unit}, "
            f"{change_text(rec['v1'], rec['v2'])}")


def findings(recs, missing, base_dir, study_dir):
    """The page's top: what a reviewer must look at."""
    L = []
    judged = [r for r in recs if r["judged"] and not r["not_run"] and r["v2"] is not None]
    gate = [r for r in judged if not r["row"]["stretch"]]
    bad = [r for r in gate if r["state"] in ("fails", "near")]
    L.append(f"- Rows that the doubled load fails, or brings within 10 % of their limit, where they are judged: "
             f"{sum(r['state'] == 'fails' for r in bad)} fail, {sum(r['state'] == 'near' for r in bad)} within "
             "10 %." + ("" if bad else " None."))
    for r in bad:
        word = "FAILS" if r["state"] == "fails" else "WITHIN 10 %"
        already = " (it misses at wload = 1 already)" if r["v1"] is not None and not meets(r["row"], r["v1"]) else ""
        blk = block_text(r["row"])
        if BLOCKS.get(full_figure(r["row"]), {}).get("split"):
            sp = energy_split(base_dir, study_dir, r["corner"])
            if not isinstance(sp, str) and sp:
                blk = (f"by the lane's supplies, the largest rise is {sp[0][0]} ({sp[0][1]}), {sp[0][2]:+.3g} "
                       f"{r['row']['unit']} (the split below)")
        L.append(f"  - **{word}**: {entry(r)}{already}. Block: {blk}.")
    st = [r for r in judged if r["row"]["stretch"] and r["state"] in ("fails", "near")]
    if st:
        L.append("- Stretch rows (printed, gate nothing): " + "; ".join(
            f"{r['row']['name']} at {r['corner']} {'misses' if r['state'] == 'fails' else 'within 10 %'} "
            f"({fmt(r['v1'])} -> {fmt(r['v2'])})" for r in st) + ".")
    moved = []
    for r in gate:
        if r["state"] == "meets" and r["rel2"] is not None and r["m1"] is not None and r["m1"] > 0:
            took = (r["m1"] - r["m2"]) / r["m1"]
            if took >= MOVED_TOOK:
                moved.append((took, r))
    moved.sort(key=lambda x: -x[0])
    if moved:
        L.append("- Moved furthest toward their limit (met, more than 10 % from it, at least a fifth of the "
                 "margin taken): " + "; ".join(
            f"{entry(r)}, took {100 * took:.0f} % of its wload = 1 margin (block: "
            f"{short_block(r['row'])})"
            for took, r in moved[:MOVED_SHOWN]) + ".")
    for rec in recs:
        if rec["judged"] and not rec["not_run"] and BLOCKS.get(full_figure(rec["row"]), {}).get("split") \
                and not rec["row"]["stretch"]:
            sp = energy_split(base_dir, study_dir, rec["corner"])
            if isinstance(sp, str):
                L.append(f"- {rec['row']['name']} at {rec['corner']} by supply: not split ({sp}).")
            else:
                L.append(f"- {rec['row']['name']} at {rec['corner']} by supply, as the row counts it (pJ/bit, "
                         "wload 1 -> 2): " + ", ".join(f"{s} ({blocks}) {d:+.3g}" for s, blocks, d in sp[:3])
                         + f"; the other supplies {sum(d for _, _, d in sp[3:]):+.3g} together.")
    for name, c, which in missing:
        L.append(f"- no figure: {name} at {c}, {which}")
    return L


def inputs_check(base_dir, root=ROOT):
    """One line: whether the sign-off run's recorded inputs (report.json) are the work tree's files."""
    p = os.path.join(base_dir, "report.json")
    if not os.path.isfile(p):
        return ("The sign-off run's folder holds no report.json: whether its inputs are the study's work tree is "
                "not checked.")
    try:
        with open(p) as fh:
            inputs = json.load(fh).get("inputs", {})
    except (OSError, ValueError) as exc:
        return f"The sign-off run's report.json cannot be read ({exc}): its inputs are not checked."
    differ = []
    for rel, digest in sorted(inputs.items()):
        if rel.startswith("build/") or os.path.isabs(rel):
            continue
        full = os.path.join(root, rel)
        if not os.path.isfile(full):
            differ.append(rel + " (gone)")
            continue
        with open(full, "rb") as fh:
            if hashlib.sha256(fh.read()).hexdigest() != digest:
                differ.append(rel)
    n = sum(1 for rel in inputs if not rel.startswith("build/") and not os.path.isabs(rel))
    if not differ:
        return f"The sign-off run's {n} recorded inputs (report.json: cells, decks) are the work tree's, byte for byte."
    return (f"**The two sides are not one design**: {len(differ)} of the sign-off run's {n} recorded inputs differ "
            f"from the work tree's: {', '.join(differ[:6])}{' ...' if len(differ) > 6 else ''}.")


def how_judged(rows):
    figs = list(dict.fromkeys(full_figure(r) for r in rows))
    by_why = {}
    for f in figs:
        if f in MEETS_OR_FAILS:
            by_why.setdefault(MEETS_OR_FAILS[f], []).append(f)
    zero = [f for f in figs if f in ZERO_SCALE]
    words = ("- How a row is judged: where the row binds (its corners), by its figure at wload = 2. Within 10 %: "
             "the margin to the limit is less than 10 % of the limit's magnitude. A limit of 0 has no magnitude to "
             "take 10 % of")
    if by_why:
        words += ". Judged meets/fails only, with no 10 % band: " + "; ".join(
            f"{', '.join(fs)} ({why})" for why, fs in by_why.items())
    if zero:
        words += (f". A step limit of 0 ({', '.join(zero)}) is judged against {ZERO_SCALE[zero[0]][2]}: within "
                  "10 % is less than a tenth of it")
    return words + (". Stretch rows are shown and marked, and gate nothing. 'Moved furthest': the share of its "
                    "wload = 1 margin that the doubled load took.")


def blocks_lines(rows):
    out = ["| figure | rows | block that it follows |", "|---|---|---|"]
    seen = {}
    for r in rows:
        seen.setdefault(full_figure(r), []).append(r["name"])
    for fig, names in seen.items():
        out.append(f"| {fig} | {', '.join(names)} | {block_text(next(r for r in rows if full_figure(r) == fig))} |")
    return out


def shown_path(p):
    full = os.path.abspath(p)
    return os.path.relpath(full, ROOT) if full.startswith(ROOT + os.sep) else p


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--config", default=CONFIG, help="the configuration whose rows the page holds")
    ap.add_argument("--base", required=True, help="the sign-off run's output folder (wload = 1)")
    ap.add_argument("--base-name", required=True, help="how the page names the sign-off run (its commit, where)")
    ap.add_argument("--base-extra", action="append", default=[],
                    help="a wload = 1 signoff sim run folder at the corners the sign-off run skips (repeatable)")
    ap.add_argument("--extra-name", default="a signoff sim run at wload = 1",
                    help="how the page names the wload = 1 runs of --base-extra")
    ap.add_argument("--study", required=True, help="the wload = 2 signoff sim run folder")
    ap.add_argument("--study-name", required=True, help="how the page names the wload = 2 run (its commit, when)")
    ap.add_argument("--not-run", action="append", default=[],
                    help="BENCH=reason for a bench that a row names and the study does not run (adds to NOT_RUN)")
    ap.add_argument("--out", default=os.path.join(ROOT, "docs", "wire-loads.md"))
    a = ap.parse_args(argv)
    try:
        rows, corners, benches = read_config(a.config)
        base = read_values(os.path.join(a.base, "spec", "values.csv"))
        extras = [read_values(os.path.join(x, "spec", "values.csv")) for x in a.base_extra]
        study = read_values(os.path.join(a.study, "spec", "values.csv"), expect_wload=STUDY_WLOAD)
        not_run = dict(NOT_RUN)
        for x in a.not_run:
            if "=" not in x:
                raise ReportError(f"--not-run {x!r}: give BENCH=reason")
            b, why = x.split("=", 1)
            not_run[b] = why
        once = {b for b, s in benches.items() if s.get("no_corners")}
        recs, missing = collect(rows, corners, base, a.base, extras, study, not_run, once, study_dir=a.study)
    except (ReportError, OSError, tomllib.TOMLDecodeError) as exc:
        print(f"wireloads/report.py: {exc}", file=sys.stderr)
        return 1
    ran = list(dict.fromkeys(r["bench"] for r in rows if r["bench"] not in not_run))
    shown_not_run = {b: why for b, why in not_run.items() if any(r["bench"] == b for r in rows)}
    page = ["# Wire loads doubled: how every row moves",
            "",
            "Generated by wireloads/report.py (`make wireloads`); do not edit by hand.",
            "",
            f"- wload = 1: {a.base_name} (run folder {a.base})"
            + (f"; at the corners where that run does not run a bench: {a.extra_name} (run folder "
               f"{', '.join(a.base_extra)})" if a.base_extra else "") + ".",
            f"- wload = 2: {a.study_name} (run folder {a.study}): the benches that the rows name "
            f"({', '.join(ran)}), at every corner, with the estimated wire loads doubled (0.3 fF a local net, 2 fF a "
            "clock net).",
            f"- {inputs_check(a.base)}"]
    for b, why in shown_not_run.items():
        page.append(f"- Bench {b} is not run at either wire load: {why}. Its rows show the sign-off run's figure.")
    page += ["- The rows are the specification's and the project's own (marked; defined in "
             f"{shown_path(a.config)}). Figures are from the "
             "schematic (transistor simulation), except lane.subeye_width_ui (the model's estimate, built from the "
             "same run's transistor block simulations) and the logic's rows (RTL in Icarus, which no wire load "
             "enters). 'not judged at this corner': the row binds at fewer corners; its figure there shows the "
             "trend. A figure in [brackets] says where it was read when the sign-off run's table does not hold it.",
             ""]
    # no heading between here and the table: docs/make_datasheet.py takes the page's lines before the table as
    # its summary, into a section of its own
    page += findings(recs, missing, a.base, a.study)
    page += ["", how_judged(rows) + " Below on this page: every row at both wire loads at every corner, then the "
             "block that each figure follows.", ""] + table_lines(recs)
    page += ["", "## The block that each figure follows", "",
             "From wireloads/report.py (BLOCKS), after the cells' headers: the block whose wire loads the figure "
             "follows and why; 'not isolated' where this study, which doubles every block's wire at once, cannot "
             "tell.", ""] + blocks_lines(rows) + [""]
    with open(a.out, "w") as fh:
        fh.write("\n".join(page))
    gate = [r for r in recs if r["judged"] and not r["row"]["stretch"]]
    print(f"wrote {a.out}: {len(recs)} row-corner lines, {sum(r['state'] == 'fails' for r in gate)} fail and "
          f"{sum(r['state'] == 'near' for r in gate)} within 10 % at wload = 2 where judged, "
          f"{len(missing)} missing figures")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
