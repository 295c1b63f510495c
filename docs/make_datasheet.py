#!/usr/bin/env python3
"""docs/datasheet.md from a sign-off run (`make datasheet RUN_DIR=... RUN_NAME=...`).

    python3 docs/make_datasheet.py --run build/signoff/ipamdqslice --run-name "NAME OF THAT RUN" [--out FILE]

RUN is the output folder of `signoff run` (or of .ci/run): spec/table.md (each row's status), spec/values.csv (each
row's figure at each corner where it is judged), and the command benches' logs under spec/BENCH/CORNER/command.log
(the trained codes and the energy by block, both from `lane`). The rows, their limits and corners come from the
specification's limits (signoff/ipamdqslice.limits.toml); the pins from the lane's parents (lane/tx_slice.sp,
lane/rx_slice.sp, lane/clk_path.sp), the block diagram from the README. A row missing from the table, a figure that
is not a number, a log without a code or an energy that does not add up is an error: the sheet is not written.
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
    """'name = number' lines of a command bench's log: {name: value}."""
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


def build(run, run_name, root=ROOT):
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
        about = {r["name"]: r.get("about", "") for r in tomllib.load(fh)["spec"]}
    L = ["# ipamdqslice datasheet", "",
         "Generated by docs/make_datasheet.py (`make datasheet`) from a sign-off run; do not edit by hand.", "",
         f"- Run: {run_name}.",
         "- Every figure is from that run: **transistors** (schematic simulation of the hand-written cells on the "
         "ASAP7 models; no layout exists), the **model** (its estimates, built from the same run's transistor block "
         "simulations), or the **logic** (RTL in Icarus). The rows and limits are the specification's.", "",
         "## Block diagram", "", "```", block_diagram(os.path.join(root, "README.md")).rstrip("\n"), "```", "",
         "## Rows", "", "| row | what | corner | limit | figure | source | status |", "|---|---|---|---|---|---|---|"]
    for r in rows:
        st = status.get(about[r["name"]])
        if st is None:
            raise SheetError(f"the run's table has no line for row {r['name']} ({about[r['name']]!r})")
        figs = [(c, values.get((r["name"], c))) for c in r["corners"]]
        got = [(c, v) for c, v in figs if v is not None]
        if not got and not st.startswith("not measured"):
            raise SheetError(f"row {r['name']}: no figure in values.csv, but the table says {st!r}")
        where = "; ".join(c for c, _ in got) or "-"
        fig = "; ".join(f"{fmt(v)}" for _, v in got) or "no figure"
        if got and r["unit"]:
            fig += f" {r['unit']}"
        L.append(f"| {r['name']} | {about[r['name']].replace('|', chr(92) + '|')} | {where} | {limit_text(r)} | {fig} | "
                 f"{source_of(r, netlist.get(r['name'], '')) if got else '-'} | {st} |")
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
    L += ["## Plots", ""]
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
    ap.add_argument("--out", default=OUT)
    a = ap.parse_args(argv)
    try:
        text = build(a.run, a.run_name)
    except (SheetError, ReportError, OSError, KeyError) as exc:
        print(f"make_datasheet: {exc}", file=sys.stderr)
        return 1
    with open(a.out, "w") as fh:
        fh.write(text)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
