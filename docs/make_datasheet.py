#!/usr/bin/env python3
"""docs/datasheet.md from a sign-off run (`make datasheet RUN_DIR=... RUN_NAME=...`).

    python3 docs/make_datasheet.py --run build/signoff/ipamdqslice --run-name "NAME OF THAT RUN"
        [--release-log FILE --release-name "NAME"] [--bench-run DIR --bench-run-name "NAME"]
        [--wireloads docs/wire-loads.md] [--out FILE]

RUN is the output folder of `signoff run` (or of .ci/run): spec/table.md (each row's status), spec/values.csv (each
row's figure at each corner where it is judged), and the command benches' logs under spec/BENCH/CORNER/command.log
(the trained codes, the energy by block and the known limitations' figures, from `lane` and `mismatch`). Each row's
figure at the corners where it is not judged is read from the same run's bench log there, where the bench ran
there (min / typical / max over the corners). The rows, their limits and corners come from the specification's
limits (signoff/ipamdqslice.limits.toml); the pins from the lane's parents (lane/tx_slice.sp, lane/rx_slice.sp,
lane/clk_path.sp), the block diagram and CI's times from the README.
RELEASE_LOG is the output of `signoff run ... --release` (its check lines and its last line, the verdict).
BENCH_RUN is a `signoff sim` output folder of the block benches tx_ser4to1 and tx_driver at every corner (`make
datasheet-benches`): the serialiser's UI widths and edge spread over PRBS7 and the driver's supply peak.
WIRELOADS is the wire-load study's page (wireloads/report.py): its summary goes into the sheet.
A row missing from the table, a figure that is not a number, a log without a code or an energy that does not add up,
a missing figure of a known limitation or a garbled input is an error: the sheet is not written. An input that is
not given is said plainly in its section.
"""
import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from wireloads.report import read_limits, read_values, ReportError   # noqa: E402
from lane.deck import ENERGY_WEIGHT, SUPPLIES                         # noqa: E402

OUT = os.path.join(ROOT, "docs", "datasheet.md")
PARENTS = [("tx_slice", "lane/tx_slice.sp"), ("rx_slice", "lane/rx_slice.sp"), ("clk_path", "lane/clk_path.sp")]
# what each pin group of the parents is (a group: a name with its trailing number, or pN + name + number)
PIN_TEXT = {
    "d": "TX data from the logic's 16:8 stage, 8 symbols a 1.75 GHz cycle (symbol k: d2k msb, d2k+1 lsb)",
    "ck0": "quadrature 3.5 GHz clock, 0 degrees", "ck90": "quadrature 3.5 GHz clock, 90 degrees",
    "ck180": "quadrature 3.5 GHz clock, 180 degrees", "ck270": "quadrature 3.5 GHz clock, 270 degrees",
    "rst": "asynchronous reset, active high",
    "cal": "rx_ctle's cal, from the logic's ctle_cal of this DQ: high while the slicers' offset trim runs (the "
           "CTLE's gates joined), low otherwise",
    "pad": "the DQ pad (TX: driver output; RX: termination and CTLE input)",
    "ck1g75": "1.75 GHz clock handed to the logic (TX: tx_ser2to1's; RX: rx_demux1to2's)",
    "cmu0_": "ZQ code of pull-up branch mu0, 5 bits", "cmu1_": "ZQ code of pull-up branch mu1, 5 bits",
    "cmu2_": "ZQ code of pull-up branch mu2, 5 bits", "cmd0_": "ZQ code of pull-down branch md0, 5 bits",
    "cmd1_": "ZQ code of pull-down branch md1, 5 bits",
    "ibias": "reference current of the CTLE (20 uA drawn by the bench)",
    "pcl": "DAC code of phase p's low threshold, 7 bits", "pcm": "DAC code of phase p's mid threshold, 7 bits",
    "pch": "DAC code of phase p's high threshold, 7 bits",
    "tt": "termination trim, 5 bits", "q": "RX decisions to the logic's 8:16 stage, 24 bits at 1.75 GHz",
    "outp": "CTLE output, positive (observation)", "outn": "CTLE output, negative (observation)",
    "ckp": "forwarded 7 GHz clock, positive", "ckn": "forwarded 7 GHz clock, negative",
    "dc": "delay-line code, 6 bits", "vtp": "forwarded clock's termination return, positive",
    "vtn": "forwarded clock's termination return, negative",
    "vdd_ser": "supply: TX serialisers and encoders", "vdd_drv": "supply: driver (VDDQ)",
    "vdd_tck": "supply: TX clock buffer", "vdd_ctle": "supply: termination and CTLE",
    "vdd_dac": "supply: reference DACs", "vdd_slc": "supply: slicers", "vdd_dmx": "supply: demultiplexer",
    "vdd_lg": "supply: the logic's input replicas (not the slice's)", "vdd_ckrx": "supply: clock receiver",
    "vdd_dly": "supply: delay line", "vdd_div": "supply: divider",
    "vdd_ld": "supply: the seven other DQs' delay-line inputs (not this slice's)", "vss": "ground",
}
# rx_slice's trim ports of slicer s = 3 p + t (lane/make_parents.py SLC_TRIM)
PIN_TEXT.update({f"trm{s}_": f"offset trim of slicer {s} (phase {s // 3}, {('low', 'mid', 'high')[s % 3]} threshold), "
                 "6 bits, zero trim at code 32" for s in range(12)})
BLOCK_OF = {"ser": "serialisers and encoders", "drv": "driver", "tck": "TX clock buffer",
            "ctle": "termination and CTLE", "dac": "reference DACs", "slc": "slicers", "dmx": "demultiplexer",
            "ckrx": "clock receiver", "dly": "delay line", "div": "divider",
            "ld": "the other DQs' delay-line inputs", "lg": "the logic's input replicas"}
MODEL_FIGURES = {"lane.subeye_width_ui": "model (estimate), from this run's transistor block simulations"}
COMPARED = {"lane.height_model_error_pct", "lane.width_model_error_pct"}
BRANCHES = ["mu0", "mu1", "mu2", "md0", "md1"]
PLOTS = [("channel-loss.png", "channel loss"), ("eye-typical.png", "CTLE output eye (transistor lane)"),
         ("bathtub.png", "bathtub (model)"), ("training.png", "training trace"),
         ("layout-logic.png", "the routed logic")]


class SheetError(Exception):
    pass


def subckt_ports(path, name):
    """Port names of .subckt NAME in a SPICE file (continuation lines joined)."""
    with open(path) as fh:
        text = re.sub(r"\n\+", " ", fh.read())
    for line in text.splitlines():
        t = line.split()
        if len(t) > 1 and t[0].lower() == ".subckt" and t[1] == name:
            return [p for p in t[2:] if "=" not in p]
    raise SheetError(f"{path}: no .subckt {name}")


def pin_groups(ports):
    """Consecutive ports of one family as (key, first, last, count): d0..d15 -> ('d', 'd0', 'd15', 16); p0cl0..
    p0cl5 -> ('p0cl', 'p0cl0', 'p0cl5', 6), one phase a group; a supply or a name without a trailing number stands
    alone (key = the name)."""
    out = []
    for p in ports:
        m = re.fullmatch(r"p(\d)(c[lmh])(\d)", p)
        if m:
            key = "p" + m.group(1) + m.group(2)
        elif p.startswith("vdd_") or p in ("vss",) or p in PIN_TEXT:
            key = p
        else:
            m = re.fullmatch(r"(.*?\D)(\d+)", p)
            key = m.group(1) if m else p
        if out and out[-1][0] == key:
            k, first, _, n = out[-1]
            out[-1] = (k, first, p, n + 1)
        else:
            out.append((key, p, p, 1))
    return out


def read_table_status(path):
    """spec/table.md: {row text (about): status}."""
    if not os.path.isfile(path):
        raise SheetError(f"{path}: no such file (the run wrote no table)")
    out = {}
    with open(path) as fh:
        lines = fh.read().splitlines()
    if not lines or not lines[0].startswith("| Row |"):
        raise SheetError(f"{path}: not a signoff table (first line {lines[0] if lines else ''!r})")
    for n, line in enumerate(lines[2:], 3):
        cells = [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise SheetError(f"{path} line {n}: {len(cells)} cells, want 8")
        out[cells[0]] = cells[7]
    return out


def read_log(path):
    """'name = number' lines of a bench's log (a command bench's command.log, a deck's run.log): {name: value}."""
    if not os.path.isfile(path):
        raise SheetError(f"{path}: no such file")
    out = {}
    with open(path, errors="replace") as fh:
        for line in fh:
            m = re.fullmatch(r"(\w+) = (\S+)\s*", line)
            if m:
                try:
                    out[m.group(1)] = float(m.group(2))
                except ValueError:
                    raise SheetError(f"{path}: {m.group(1)} = {m.group(2)!r} is not a number") from None
    return out


def codes_of(log, path):
    need = ([f"code_{b}" for b in BRANCHES] + ["code_term_trim", "code_delay"]
            + [f"code_dac_p{p}_{t}" for p in range(4) for t in ("low", "mid", "high")])
    miss = [k for k in need if k not in log]
    if miss:
        raise SheetError(f"{path}: no {', '.join(miss)}")
    return {k: int(log[k]) for k in need}


def energy_table(log, path):
    """[(block, printed pJ/bit, weight, counted)], total; the counted sum must give energy_pj_per_bit."""
    rows, total = [], 0.0
    for s in SUPPLIES:
        k = f"energy_{s}_pj_per_bit"
        if k not in log:
            raise SheetError(f"{path}: no {k}")
        rows.append((BLOCK_OF[s], log[k], ENERGY_WEIGHT[s], log[k] * ENERGY_WEIGHT[s]))
        total += log[k] * ENERGY_WEIGHT[s]
    if "energy_pj_per_bit" not in log:
        raise SheetError(f"{path}: no energy_pj_per_bit")
    if abs(total - log["energy_pj_per_bit"]) > 1e-3 * max(1e-9, abs(log["energy_pj_per_bit"])) + 1e-6:
        raise SheetError(f"{path}: the blocks' energies add up to {total:.6g} pJ/bit, the lane printed "
                         f"{log['energy_pj_per_bit']:.6g}")
    return rows, total


def source_of(row, netlist):
    fig = f"{row['bench']}.{row['figure']}"
    if fig in MODEL_FIGURES:
        return MODEL_FIGURES[fig]
    if fig in COMPARED:
        return "model against transistors (same codes, symbols and instant)"
    if row["bench"] == "mismatch":
        return "transistors (offsets, effective thresholds), the logic on the model (the codes)"
    if row["bench"] == "logic":
        return "logic (RTL in Icarus)"
    if row["bench"] == "flow":
        return "the routed logic (the kit's stock OpenROAD flow, its extracted parasitics, slow and fast Liberty)"
    return "transistors (schematic)" if netlist == "schematic" else (netlist or "-")


def fmt(v):
    return f"{v:.4g}"


def limit_text(row):
    u = f" {row['unit']}" if row["unit"] else ""
    if row["min"] is not None and row["max"] is not None:
        return f"{row['min']:g} to {row['max']:g}{u}"
    return (f">= {row['min']:g}" if row["min"] is not None else f"<= {row['max']:g}") + u


def block_diagram(readme):
    with open(readme) as fh:
        text = fh.read()
    m = re.search(r"## Block diagram\s*\n\s*```\n(.*?)```", text, re.S)
    if not m:
        raise SheetError(f"{readme}: no block diagram (## Block diagram, then a fenced block)")
    return m.group(1)


FEATURES = [
    "One DQ pin of a memory controller's write direction: 14 GBd PAM4, 28 Gb/s, on the ASAP7 predictive kit at "
    "0.7 V +-5 %, 0 to 100 C.",
    "Transmitter: quarter-rate serialiser (a 2:1 stage, the thermometer encoder ahead of five 4:1 serialisers) and "
    "an impedance-matched single-ended PAM4 voltage-mode driver: three 150 ohm pull-up branches and pull-downs of "
    "75 and 150 ohm, each of 5-bit binary segments; levels 0, VDDQ/6, VDDQ/3, VDDQ/2 into 50 ohm.",
    "Three-point ZQ calibration against one external 50 ohm resistor (A Design of Multi-Level Single-Ended "
    "Transmitters for Memory Interfaces, Section 3.3), and a trim of the receiver's termination from the same loop.",
    "Receiver: a transistor termination with a 5-bit trim, a one-stage pseudo-differential CTLE, four 7-bit "
    "three-threshold reference DACs, twelve StrongARM slicers (three a phase) and a 1:2 retiming demultiplexer.",
    "Forwarded 7 GHz clock: a clock receiver shared by eight DQs, a 6-bit switched-load delay, a divide-by-two "
    "quadrature generator.",
    "Logic for eight DQs (SystemVerilog): 16:8 and 8:16 stages at 1.75 GHz, PRBS7 generator and checker, register "
    "block, a sequencer with time-outs, the ZQ loop, threshold adaptation and a delay sweep; through the kit's "
    "stock OpenROAD flow.",
    "A pre-layout design: every analog block is a hand-written SPICE subcircuit with junction areas and estimated "
    "wire loads; no layout of the analog blocks exists.",
]
PIN_TIMING = [
    ("TX data d0..d15", "8 symbols a 1.75 GHz cycle, launched by the logic's 16:8 stage on tx_ser2to1's ck1g75 "
     "(docs/interfaces.md, TX)"),
    ("ck0 ck90 ck180 ck270 (TX)", "quadrature 3.5 GHz from the bench, through tx_clkbuf"),
    ("pad", "14 GS/s PAM4; RX: the termination and the CTLE's input"),
    ("RX decisions q0..q23", "24 bits at 1.75 GHz, read mid-cycle of rx_demux1to2's ck1g75; symbol m of an edge is "
     "phase m mod 4 of its pass (docs/interfaces.md, RX)"),
    ("codes (cmu*, cmd*, tt, pc*, dc)", "static during mission mode, from the logic's registers (docs/registers.md); "
     "the delay code may change live (docs/interfaces.md, Forwarded clock)"),
    ("ckp ckn", "the forwarded 7 GHz clock, a complementary pair of the data's trace"),
]
TRAINING = [
    "The sequencer (docs/training.md, docs/registers.md): ZQ calibration (three-point loop, then the termination "
    "trim), threshold adaptation of the twelve slicers' references, the delay sweep that centres the sampling "
    "clock, then mission mode; each step has a time-out register and a fail code; a failed ZQ calibration leaves "
    "safe codes (docs/registers.md, ZQ failure).",
    "Length at the registers' reset values, eight DQs (docs/training.md): the adaptation 8 x 3 x 2 x 512 = 24576 "
    "words after the locks (28.1 us at 875 MHz) against a time-out of 32768; each delay sweep 64 x (8 + 32) = 2560 "
    "words against 4096; the ZQ step its comparisons x 14 cycles against 16384; mission entry at most 80 against "
    "256.",
]
UI_PS = 1e12 / 14e9


def derived(text, fn, *names):
    """A figure of a known limitation worked out from printed figures (fn of their values, in the order named)."""
    return (text, fn, names)


# the known limitations: (title, what it costs, [(label, bench, figure or derived(...), unit)]) from the run's bench
# logs; a derived figure is worked out from figures that the same bench printed at the same corner
LIMITATION_FIGURES = [
    ("The trained sampling instant against the lane's best instant",
     "the worst sub-eye's height that the trained instant gives away against the best instant of a scan of the "
     "sampling offset on the lane's own waveform (information only: no row reads the best instant)",
     [("best offset from the trained instant", "lane", "eye_best_offset_ps", "ps"),
      ("worst sub-eye height at the trained instant", "lane", "subeye_height_mv", "mV"),
      ("worst sub-eye height at the best offset", "lane", "subeye_height_at_best_offset_mv", "mV"),
      ("height given away", "lane", derived("best less trained", lambda b, t: b - t,
                                             "subeye_height_at_best_offset_mv", "subeye_height_mv"), "mV")]),
    ("The model's timing against the lane",
     "the logic trains on the model, whose data arrive later than the lane's, so the trained instant sits late in "
     "the lane's mid sub-eye: the right margin that the centre would have",
     [("model's data delay less the lane's (the lane's correlation on both waveforms)", "lane",
       "model_data_delay_minus_lane_ps", "ps"),
      ("model's sampling instant less the lane's, phase 0", "lane", "model_instant_offset_p0_ps", "ps"),
      ("lane: mid sub-eye's left margin at the trained instant", "lane", "subeye_mid_left_ps", "ps"),
      ("lane: mid sub-eye's right margin", "lane", "subeye_mid_right_ps", "ps"),
      ("lane: the trained instant after the mid sub-eye's centre", "lane",
       derived("(left - right) / 2", lambda l, r: (l - r) / 2, "subeye_mid_left_ps", "subeye_mid_right_ps"), "ps"),
      ("model: mid sub-eye's left / right margin at the lane's instants, left", "lane", "model_subeye_mid_left_ps",
       "ps"),
      ("model: right", "lane", "model_subeye_mid_right_ps", "ps")]),
    ("The slicers' offsets against the reference DAC's range",
     "the slicer has no offset trim: the references take the offsets, so the worst slicer spends most of the DAC's "
     "half-range, beyond where the reference pair is linear (rx_slicer's header)",
     [("slicer offset sigma (240 slicers, 20 seeds)", "mismatch", "offset_sigma_mv", "mV"),
      ("worst slicer offset", "mismatch", "worst_offset_mv", "mV"),
      ("DAC range, low end", "mismatch", "dac_range_lo_mv", "mV"),
      ("DAC range, high end", "mismatch", "dac_range_hi_mv", "mV"),
      ("reference needed at the worst", "mismatch", "reference_needed_mv", "mV"),
      ("share of the DAC's half-range that it needs", "mismatch",
       derived("needed / high end", lambda n, h: 100.0 * abs(n) / abs(h), "reference_needed_mv", "dac_range_hi_mv"),
       "%"),
      ("slicers beyond the DAC's range", "mismatch", "slicers_beyond_dac_range", ""),
      ("threshold error after adaptation (row threshold_error)", "mismatch", "threshold_error_mv", "mV")]),
    ("Zout under the ZQ comparator's mismatch",
     "no row binds it yet; the seed whose comparator offset moves a code takes Zout below the specification's 44 "
     "ohm",
     [("Zout min over the seeds", "mismatch", "zq_mismatch_zout_min_ohm", "ohm"),
      ("margin to 44 ohm", "mismatch", derived("min - 44", lambda z: z - 44.0, "zq_mismatch_zout_min_ohm"), "ohm"),
      ("Zout max over the seeds", "mismatch", "zq_mismatch_zout_max_ohm", "ohm"),
      ("margin to 56 ohm", "mismatch", derived("56 - max", lambda z: 56.0 - z, "zq_mismatch_zout_max_ohm"), "ohm"),
      ("the lowest seed", "mismatch", "zq_mismatch_worst_seed", ""),
      ("comparator offset sigma", "mismatch", "zq_comparator_offset_sigma_mv", "mV"),
      ("worst comparator offset", "mismatch", "zq_comparator_offset_worst_mv", "mV")]),
]
BENCH_LIMITATIONS = [
    ("The 4:1 serialiser's UI widths and edge spread over PRBS7",
     "pattern-dependent edges of the transmitter take the spread out of every sub-eye's width before the channel "
     "does; the model carries one shift a serialiser slot, not the pattern's",
     [("narrowest single UI over PRBS7", "tx_ser4to1", "ui_width_prbs_min_ps", "ps"),
      ("widest single UI over PRBS7", "tx_ser4to1", "ui_width_prbs_max_ps", "ps"),
      ("edge spread, peak to peak", "tx_ser4to1", "edge_spread_prbs_ps", "ps"),
      ("the spread as a share of the UI", "tx_ser4to1",
       derived("spread / 71.43 ps", lambda e: 100.0 * e / UI_PS, "edge_spread_prbs_ps"), "%"),
      ("mean rise less fall", "tx_ser4to1", "edge_rise_minus_fall_prbs_ps", "ps")]),
    ("The driver's supply current on 3 -> 0",
     "the PMOS gate path has one stage more than the NMOS paths, so the pull-downs turn on before the pull-up turns "
     "off: a current peak on the driver's supply (its decoupling and supply noise) and unequal rise and fall (the "
     "lower and upper sub-eyes apart in time)",
     [("supply peak on 3 -> 0", "tx_driver", "supply_peak_3to0_ma", "mA"),
      ("static supply at level 3", "tx_driver", "supply_static_l3_ma", "mA"),
      ("peak over static", "tx_driver", derived("peak / static", lambda p, q: p / q, "supply_peak_3to0_ma",
                                                 "supply_static_l3_ma"), ""),
      ("20-80 % rise less fall", "tx_driver", "rise_minus_fall_ps", "ps")]),
]


def corner_log(spec, bench, corner):
    """{name: value} of a bench's log at a corner of a run's spec folder (command.log of a command bench, run.log
    of a deck); None where the bench did not run there."""
    for name in ("command.log", "run.log"):
        path = os.path.join(spec, bench, corner, name)
        if os.path.isfile(path):
            return read_log(path)
    return None


def spread(values, unit=""):
    """min / typical / max cells of [(corner, value, judged)] (a value None where there is none): min and max name
    their corner's process; the typical is the tt corner's. A single figure stands as the typical alone."""
    got = [(c, v) for c, v, _ in values if v is not None]
    if not got:
        return "-", "-", "-"
    u = f" {unit}" if unit else ""
    if len(got) == 1:
        # one corner's figure is no spread: it stands as the typical, naming its corner where that is not tt
        c, v = got[0]
        return "-", f"{fmt(v)}{u}" + ("" if c.startswith("tt") else f" ({c.split('_')[0]} only)"), "-"
    lo = min(got, key=lambda cv: cv[1])
    hi = max(got, key=lambda cv: cv[1])
    typ = next((v for c, v in got if c.startswith("tt")), None)
    cell = lambda cv: f"{fmt(cv[1])}{u} ({cv[0].split('_')[0]})"     # noqa: E731
    return cell(lo), (f"{fmt(typ)}{u}" if typ is not None else "-"), cell(hi)


def release_section(path, name):
    """The release run's verdict and every check line it printed."""
    if path is None:
        return ["## Release", "", "No release run was given to this sheet (`--release-log`): no release verdict.",
                ""]
    if not os.path.isfile(path):
        raise SheetError(f"{path}: no such file (the release run's output)")
    with open(path, errors="replace") as fh:
        lines = [l.rstrip("\n") for l in fh if l.strip()]
    if not lines or not re.match(r"SIGNOFF (PASS|OPEN|FAIL|PARTIAL|ERROR)\b", lines[-1]):
        raise SheetError(f"{path}: its last line is not signoff's verdict ({lines[-1] if lines else ''!r})")
    if "--release" not in (name or "") and "release" not in (name or "").lower():
        raise SheetError(f"the release run's name {name!r} does not say that it is a release run")
    checks = [l for l in lines if re.match(r"(PASS|FAIL|N/A|OPEN|NOTE|SKIP)\s+\w+\s", l)]
    if not checks:
        raise SheetError(f"{path}: no check line (PASS/FAIL/N/A ... CHECK ...)")
    L = ["## Release", "", f"`signoff run signoff/ipamdqslice.toml --release`: {name}. Its verdict, its last line:", "",
         f"**{lines[-1]}**", "", "Its checks, as it printed them:", "", "```"]
    L += checks
    L += ["```", ""]
    return L


def wireload_summary(path):
    """The wire-load study's summary: the page's lines from its start to its table."""
    if path is None:
        return ["## Wire loads doubled", "", "No wire-load study was given to this sheet (`--wireloads`).", ""]
    if not os.path.isfile(path):
        raise SheetError(f"{path}: no such file (the wire-load study's page)")
    with open(path) as fh:
        text = fh.read()
    if not text.startswith("# Wire loads doubled") or "Generated by wireloads/report.py" not in text:
        raise SheetError(f"{path}: not the page that wireloads/report.py writes")
    head = text.split("\n| row |")[0].splitlines()[1:]
    body = [l for l in head if l.strip() and not l.startswith("Generated by")]
    return ["## Wire loads doubled", "",
            f"The wire-load study (`make wireloads`, {os.path.relpath(path, ROOT) if os.path.isabs(path) else path}: "
            "every row at wload = 1 and 2 at every corner), its summary as the page gives it:", ""] + body + [""]


def limitation_lines(title, cost, figures, spec, corners, run_name):
    L = [f"### {title}", "", f"What it costs: {cost}. Figures: {run_name}.", "",
         "| figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for label, bench, name, unit in figures:
        cells, any_ = [], False
        for c in corners:
            log = corner_log(spec, bench, c)
            if log is None:
                cells.append("not run here")
                continue
            if isinstance(name, tuple):
                _, fn, names = name
                miss = [n for n in names if n not in log]
                if miss:
                    raise SheetError(f"{spec}/{bench}/{c}: no {', '.join(miss)} (known limitation: {title})")
                value = fn(*(log[n] for n in names))
            elif name not in log:
                raise SheetError(f"{spec}/{bench}/{c}: no {name} (known limitation: {title})")
            else:
                value = log[name]
            any_ = True
            cells.append(f"{fmt(value)}{' ' + unit if unit else ''}")
        if not any_:
            raise SheetError(f"known limitation {title!r}: bench {bench} ran at no corner of {spec}")
        L.append(f"| {label} | " + " | ".join(cells) + " |")
    return L + [""]


def ci_time_lines(readme):
    """The README's table of CI's runs (its 'CI's time' table under Sign-off)."""
    with open(readme) as fh:
        text = fh.read()
    m = re.search(r"\n(\| commit \| cores \|[^\n]*\n\|[-| ]+\|\n(?:\|[^\n]*\|\n)+)", text)
    if not m:
        raise SheetError(f"{readme}: no table of CI's runs (a table whose header starts '| commit | cores |')")
    return m.group(1).rstrip("\n").splitlines()


def build(run, run_name, root=ROOT, release_log=None, release_name=None, bench_run=None, bench_run_name=None,
          wireloads=None):
    spec = os.path.join(run, "spec")
    rows, corners = read_limits(os.path.join(root, "signoff", "ipamdqslice.limits.toml"))
    try:
        values = read_values(os.path.join(spec, "values.csv"))
    except ReportError as exc:
        raise SheetError(str(exc)) from None
    netlist = {}
    import csv
    with open(os.path.join(spec, "values.csv"), newline="") as fh:
        for line in csv.DictReader(fh):
            netlist[line["row"]] = line.get("netlist", "")
    status = read_table_status(os.path.join(spec, "table.md"))
    import tomllib
    with open(os.path.join(root, "signoff", "ipamdqslice.limits.toml"), "rb") as fh:
        locked = {r["name"]: r for r in tomllib.load(fh)["spec"]}
    about = {n: r.get("about", "") for n, r in locked.items()}
    L = ["# ipamdqslice datasheet", "",
         "Generated by docs/make_datasheet.py (`make datasheet`) from a sign-off run; do not edit by hand.", "",
         f"- Run: {run_name}.",
         "- Every figure is from that run unless its section names another: **transistors** (schematic simulation "
         "of the hand-written cells on the ASAP7 models, with junction areas and estimated wire loads; no layout of "
         "the analog blocks exists), the **model** (its estimates, built from the same run's transistor block "
         "simulations; its rates assume 0.6 ps rms random jitter on each of two paths, the delay line's jitter from "
         ".noise and 1 mV rms input noise), or the **logic** (RTL in Icarus). The rows and limits are the "
         "specification's.", ""]
    L += release_section(release_log, release_name)
    L += ["## Features", ""] + [f"- {f}" for f in FEATURES] + [""]
    L += ["## Block diagram", "", "```", block_diagram(os.path.join(root, "README.md")).rstrip("\n"), "```", "",
          "## Rows", "",
          "Each row's figure at the corners where it binds (judged), and where the row binds at fewer corners, the "
          "figure that the same run's bench printed at the others (min and max name their corner; typical is "
          "tt_0p70V_25C's). A stretch row is printed and gates nothing.", "",
          "| row | what | limit | min | typical | max | judged at | source | status |",
          "|---|---|---|---|---|---|---|---|---|"]
    stretch_missed = []
    for r in rows:
        st = status.get(about[r["name"]])
        if st is None:
            raise SheetError(f"the run's table has no line for row {r['name']} ({about[r['name']]!r})")
        cells = []
        for c in corners:
            v = values.get((r["name"], c))
            judged = c in r["corners"] and v is not None
            if v is None and c not in r["corners"]:
                log = corner_log(spec, r["bench"], c)
                v = log.get(r["figure"]) if log else None
            cells.append((c, v, judged))
        got = [(c, v) for c, v, j in cells if j]
        if not got and not st.startswith("not measured"):
            raise SheetError(f"row {r['name']}: no figure in values.csv, but the table says {st!r}")
        lo, typ, hi = spread(cells, r["unit"]) if got else ("no figure", "-", "-")
        where = "; ".join(c for c, _ in got) or "-"
        name = r["name"] + (" (stretch)" if locked[r["name"]].get("stretch") else "")
        L.append(f"| {name} | {about[r['name']].replace('|', chr(92) + '|')} | {limit_text(r)} | {lo} | {typ} | "
                 f"{hi} | {where} | {source_of(r, netlist.get(r['name'], '')) if got else '-'} | {st} |")
        if locked[r["name"]].get("stretch") and got:
            bad = [(c, v) for c, v in got if (r["min"] is not None and v < r["min"])
                   or (r["max"] is not None and v > r["max"])]
            if bad:
                stretch_missed.append((r, bad))
    L += ["", "## Pins", "", "The slice's pins are the ports of the lane's three parents (generated by "
          "lane/make_parents.py); the logic's ports are in rtl/ipam_logic.sv.", "",
          "| part | pins | count | what |", "|---|---|---|---|"]
    for part, rel in PARENTS:
        for key, first, last, n in pin_groups(subckt_ports(os.path.join(root, rel), part)):
            phase = re.fullmatch(r"p(\d)(c[lmh])", key)
            text = PIN_TEXT.get("p" + phase.group(2) if phase else key)
            if text is None:
                raise SheetError(f"{rel}: pin group {key} ({first}..{last}) has no description in make_datasheet.py")
            if phase:
                text = text.replace("phase p", f"phase {phase.group(1)}")
            L.append(f"| {part} | {first if n == 1 else first + '..' + last} | {n} | {text} |")
    L += ["", "Timing of the pins (the whole plan, hand-over by hand-over, is docs/interfaces.md):", "",
          "| pins | timing |", "|---|---|"] + [f"| {a} | {b} |" for a, b in PIN_TIMING]
    L += ["", "## Registers and training", "",
          "The registers, their reset values and the status and fail codes are in docs/registers.md; how training "
          "finds every code in docs/training.md.", ""] + [f"- {t}" for t in TRAINING]
    L += ["", "## Codes that the training found", "",
          "Found by the logic (rtl/) trained on the model of each corner (bench `lane` of the run, the same run "
          "whose transistor lane and driver the rows judge at those codes).", "",
          "| corner | driver mu0 mu1 mu2 md0 md1 | termination trim | DAC low / mid / high, phases 0 1 2 3 | delay |",
          "|---|---|---|---|---|"]
    for c in corners:
        path = os.path.join(spec, "lane", c, "command.log")
        k = codes_of(read_log(path), path)
        dac = ", ".join(" / ".join(str(k[f"code_dac_p{p}_{t}"]) for t in ("low", "mid", "high")) for p in range(4))
        L.append(f"| {c} | {' '.join(str(k['code_' + b]) for b in BRANCHES)} | {k['code_term_trim']} | {dac} | "
                 f"{k['code_delay']} |")
    L += ["", "## Energy by block", ""]
    for c in corners:
        path = os.path.join(spec, "lane", c, "command.log")
        erows, total = energy_table(read_log(path), path)
        L += [f"{c} (transistor lane, over the compared symbols):", "",
              "| block | pJ/bit | counted | pJ/bit counted |", "|---|---|---|---|"]
        for b, e, wgt, cnt in erows:
            L.append(f"| {b} | {e:.4f} | {'all' if wgt == 1 else ('none' if wgt == 0 else f'{wgt:.3g}')} | "
                     f"{cnt:.4f} |")
        L += [f"| **the slice** | | | **{total:.4f}** |", ""]
    L += wireload_summary(wireloads)
    L += ["## Known limitations", "",
          "What today's design still lacks, each with its figure and what it costs in margin. None of them fails a "
          "binding row of the specification in the run above.", ""]
    for title, cost, figs in LIMITATION_FIGURES:
        L += limitation_lines(title, cost, figs, spec, corners, run_name)
    for title, cost, figs in BENCH_LIMITATIONS:
        if bench_run is None:
            L += [f"### {title}", "", f"What it costs: {cost}. No block-bench run was given to this sheet "
                  "(`--bench-run`): no figure.", ""]
        else:
            L += limitation_lines(title, cost, figs, os.path.join(bench_run, "spec"), corners,
                                  f"{bench_run_name} (transistors)")
    L += ["### Stretch rows missed", ""]
    if stretch_missed:
        L += [f"- {r['name']}: {'; '.join(f'{fmt(v)} at {c}' for c, v in bad)} against {limit_text(r)} "
              f"({about[r['name']]})" for r, bad in stretch_missed]
    else:
        L += ["- none: every stretch row is met at every corner where it is printed."]
    L += ["", "### CI's time", "",
          "CI must end within 120 minutes on a machine of 2 cores; its CPU is at the ceiling that 2 cores give in "
          "that time (from the README's table of CI's runs):", ""] + ci_time_lines(os.path.join(root, "README.md"))
    L += ["", "## Plots", ""]
    for f, what in PLOTS:
        if os.path.isfile(os.path.join(root, "docs", f)):
            L.append(f"- {what}: ![{what}]({f}) (the plot names the run that made it)")
        else:
            L.append(f"- {what}: not made yet (docs/{f} does not exist)")
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--run", required=True)
    ap.add_argument("--run-name", required=True)
    ap.add_argument("--release-log")
    ap.add_argument("--release-name")
    ap.add_argument("--bench-run")
    ap.add_argument("--bench-run-name")
    ap.add_argument("--wireloads")
    ap.add_argument("--out", default=OUT)
    a = ap.parse_args(argv)
    if (a.release_log is None) != (a.release_name is None) or (a.bench_run is None) != (a.bench_run_name is None):
        print("make_datasheet: --release-log goes with --release-name, --bench-run with --bench-run-name",
              file=sys.stderr)
        return 2
    try:
        text = build(a.run, a.run_name, release_log=a.release_log, release_name=a.release_name,
                     bench_run=a.bench_run, bench_run_name=a.bench_run_name, wireloads=a.wireloads)
    except (SheetError, ReportError, OSError, KeyError) as exc:
        print(f"make_datasheet: {exc}", file=sys.stderr)
        return 1
    with open(a.out, "w") as fh:
        fh.write(text)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
