#!/usr/bin/env python3
"""The wire-load study's report: every row of the specification at wload = 1 and wload = 2, at every corner.

    python3 wireloads/report.py --base BASE --base-name NAME [--base-extra EXTRA] --study STUDY --study-name NAME
                                [--out docs/wire-loads.md]

BASE is the output folder of a sign-off run (`signoff run`: spec/values.csv and the benches' logs under
spec/BENCH/CORNER/); it gives each row's figure at wload = 1 at the corners where the row is judged (values.csv),
and at the other corners the figure as the same run's bench printed it there (the bench's log), where the bench
ran there. EXTRA (optional) is a wload = 1 `signoff sim` run of the benches that the sign-off run runs at fewer
corners than all (its values.csv). STUDY is the `signoff sim ... --at wload=2` run of every bench that a row names
at every corner (its values.csv). Each figure is the worst of what was printed under its name at that corner
(the least for a row with a lower limit, the greatest for one with an upper limit), as sign-off takes it.

The page says that it is generated, by which script and from which runs. A row with no figure at a corner says so
plainly; the script then exits 1 after writing the page (a missing figure is not a pass).
"""
import argparse
import csv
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
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class ReportError(Exception):
    pass


def read_limits(path=LIMITS):
    """Rows and corners of the specification: (rows, corner names). A row: name, bench, figure, min, max,
    corners (all when the row names none), stretch, unit."""
    with open(path, "rb") as fh:
        spec = tomllib.load(fh)
    corners = [c["name"] for c in spec.get("corner", [])]
    if not corners:
        raise ReportError(f"{path}: no corners")
    rows = []
    for r in spec.get("spec", []):
        try:
            bench, figure = r["figure"].split(".", 1)
        except (KeyError, ValueError):
            raise ReportError(f"{path}: row {r.get('name')!r} has no figure BENCH.NAME") from None
        if "min" not in r and "max" not in r:
            raise ReportError(f"{path}: row {r['name']} has no limit")
        rows.append({"name": r["name"], "bench": bench, "figure": figure, "min": r.get("min"), "max": r.get("max"),
                     "corners": list(r.get("corners", corners)), "stretch": bool(r.get("stretch", False)),
                     "unit": r.get("unit", "")})
    return rows, corners


def _corner_of(where):
    """'tt_0p70V_25C wload=2.0' -> ('tt_0p70V_25C', 2.0); 'tt_0p70V_25C' -> ('tt_0p70V_25C', None)."""
    parts = where.split()
    if not parts:
        raise ReportError(f"values.csv: empty 'where' field")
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


def read_log_figure(run_dir, row, corner):
    """The row's figure as its bench printed it at this corner in a run folder (spec/BENCH/CORNER/command.log for
    a command bench, run.log for a deck): the worst of every 'NAME = number' line; None when the bench did not run
    there. A log that exists but prints no such line is an error."""
    d = os.path.join(run_dir, "spec", row["bench"], corner)
    logs = [os.path.join(d, f) for f in ("command.log", "run.log") if os.path.isfile(os.path.join(d, f))]
    if not logs:
        return None
    vals = []
    for log in logs:
        with open(log, errors="replace") as fh:
            for line in fh:
                m = FIGURE_LINE.match(line)
                if m and m.group(1) == row["figure"]:
                    vals.append(float(m.group(2)))
    if not vals:
        raise ReportError(f"{d}: the bench ran at {corner} but printed no '{row['figure']} = number'")
    return worst(vals, row)


def meets(row, v):
    ok = True
    if row["min"] is not None:
        ok = ok and v >= row["min"]
    if row["max"] is not None:
        ok = ok and v <= row["max"]
    return ok


def limit_text(row):
    parts = []
    if row["min"] is not None:
        parts.append(f">= {row['min']:g}")
    if row["max"] is not None:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row["unit"] else "")


def fmt(v):
    return "no figure" if v is None else f"{v:.4g}"


def table(rows, corners, base, base_log_dir, extra, study, not_run=None, once=()):
    """The table's lines and the list of (row, corner, what is missing). not_run: {bench: reason} for benches that
    a row names and that are not built; their rows say so and are not counted as missing. once: benches that no
    corner bears on (they run once in the sign-off run): their rows stand at their own corners only."""
    missing = []
    not_run = not_run or {}
    out = ["| row | corner | limit | wload = 1 | wload = 2 | change | at wload = 2 |",
           "|---|---|---|---|---|---|---|"]
    for row in rows:
        if row["bench"] in not_run:
            out.append(f"| {row['name']} | - | {limit_text(row)} | not run | not run | - | "
                       f"not run: {not_run[row['bench']]} |")
            continue
        for c in (row["corners"] if row["bench"] in once else corners):
            key = (row["name"], c)
            v1, src = base.get(key), "sign-off run"
            if v1 is None and extra is not None and key in extra:
                v1, src = extra[key], "wload = 1 run"
            if v1 is None:
                v1, src = read_log_figure(base_log_dir, row, c), "sign-off run's log"
            v2 = study.get(key)
            judged = c in row["corners"]
            if v1 is None:
                missing.append((row["name"], c, "wload = 1"))
            if v2 is None:
                missing.append((row["name"], c, "wload = 2"))
            if v1 is not None and v2 is not None:
                d = v2 - v1
                change = f"{d:+.3g}" + (f" ({100 * d / abs(v1):+.1f} %)" if v1 != 0 else "")
            else:
                change = "-"
            if v2 is None:
                verdict = "no figure"
            else:
                verdict = "meets" if meets(row, v2) else "MISSES"
                if row["stretch"]:
                    verdict += " (stretch: gates nothing)"
                elif not judged:
                    verdict += " (not judged at this corner)"
            note = "" if src == "sign-off run" or v1 is None else f" [{src}]"
            out.append(f"| {row['name']} | {c} | {limit_text(row)} | {fmt(v1)}{note} | {fmt(v2)} | {change} | "
                       f"{verdict} |")
    return out, missing


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--base", required=True, help="the sign-off run's output folder (wload = 1)")
    ap.add_argument("--base-name", required=True, help="how the page names the sign-off run")
    ap.add_argument("--base-extra", help="a wload = 1 signoff sim run folder at the corners the sign-off run skips")
    ap.add_argument("--study", required=True, help="the wload = 2 signoff sim run folder")
    ap.add_argument("--study-name", required=True, help="how the page names the wload = 2 run")
    ap.add_argument("--not-run", action="append", default=[],
                    help="BENCH=reason for a bench that a row names and the study could not run")
    ap.add_argument("--once", action="append", default=[],
                    help="a bench that no corner bears on (no_corners): its rows at their own corners only")
    ap.add_argument("--out", default=os.path.join(ROOT, "docs", "wire-loads.md"))
    a = ap.parse_args(argv)
    try:
        rows, corners = read_limits()
        base = read_values(os.path.join(a.base, "spec", "values.csv"))
        extra = read_values(os.path.join(a.base_extra, "spec", "values.csv")) if a.base_extra else None
        study = read_values(os.path.join(a.study, "spec", "values.csv"), expect_wload=2.0)
        not_run = {}
        for x in a.not_run:
            if "=" not in x:
                raise ReportError(f"--not-run {x!r}: give BENCH=reason")
            b, why = x.split("=", 1)
            not_run[b] = why
        lines, missing = table(rows, corners, base, a.base, extra, study, not_run, set(a.once))
    except (ReportError, OSError) as exc:
        print(f"wireloads/report.py: {exc}", file=sys.stderr)
        return 1
    misses = [l for l in lines[2:] if "| MISSES" in l and "stretch" not in l and "not judged" not in l]
    page = ["# Wire loads doubled: how every row moves",
            "",
            "Generated by wireloads/report.py (`make wireloads`); do not edit by hand.",
            "",
            f"- wload = 1: {a.base_name}" + (f"; at corners where that run does not run a bench, {a.base_extra}"
                                              if a.base_extra else ""),
            f"- wload = 2: {a.study_name}: every bench that a row names, at every corner, with the wire loads "
            "doubled (0.3 fF a local net, 2 fF a clock net).",
            "- Every figure is from the schematic (transistor simulation), except the rows whose figure the "
            "model computes (lane.subeye_width_ui: the model's estimate, built from this run's transistor "
            "block simulations) and the logic's rows (RTL in Icarus, which no wire load enters).",
            "- 'not judged at this corner': the row binds at fewer corners; its figure there is shown for the "
            "trend. A figure in [brackets] says where it was read when the sign-off run's table does not hold it.",
            "",
            f"Rows that miss their limit at wload = 2 where they are judged: {len(misses)}.",
            ""]
    for row_name, c, which in missing:
        page.append(f"- no figure: {row_name} at {c}, {which}")
    for bench, why in not_run.items():
        page.append(f"- bench {bench} not run at either wire load: {why}")
    if missing or not_run:
        page.append("")
    page += lines
    page.append("")
    with open(a.out, "w") as fh:
        fh.write("\n".join(page))
    print(f"wrote {a.out}: {len(lines) - 2} row-corner lines, {len(misses)} misses at wload = 2, "
          f"{len(missing)} missing figures")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
