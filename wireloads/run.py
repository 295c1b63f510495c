#!/usr/bin/env python3
"""`make wireloads`: every bench that a row of the specification names, at every corner, with the estimated wire
loads doubled (wload = 2), and the report docs/wire-loads.md (wireloads/report.py) against a sign-off run.

    python3 wireloads/run.py --base build/signoff/ipamdqslice --base-name "NAME OF THAT RUN" [-j 8]

It runs, from the project's root, 1 and 2 side by side:
  1. signoff sim signoff/ipamdqslice.toml BENCHES --corner ALL --at wload=2 --out build/wireloads/wload2
  2. signoff sim signoff/ipamdqslice.toml BENCHES' --corner THE REST --out build/wireloads/wload1: at wload = 1,
     the benches that the sign-off run runs at fewer corners than all (their rows bind at fewer), at the others,
     so that every row has a wload = 1 figure at every corner;
  3. wireloads/report.py with both.
signoff sim exits non-zero while any row is unmet; that is a finding of the study, not a failure of the run: the
run fails only when a run folder holds no values.csv, or the report finds a figure missing. Outside CI: it
takes about as long as the sign-off run's benches.
"""
import argparse
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from wireloads import report   # noqa: E402

CONFIG = "signoff/ipamdqslice.toml"
# benches that the study does not run, each with its reason (the report lists them)
NOT_RUN = {"flow": "the flow times the logic at the kit's Liberty corners with its own extracted wires; the "
                   "schematic's wire loads (wload) do not enter it"}
NO_CORNERS = {"logic"}          # command benches that no transistor corner bears on: run once


def plan(rows, corners):
    """(benches of the study, {bench: corners where the sign-off run does not run it})."""
    benches, rest = [], {}
    for r in rows:
        b = r["bench"]
        if b in NOT_RUN:
            continue
        if b not in benches:
            benches.append(b)
    for b in benches:
        if b in NO_CORNERS:
            continue
        run_at = set()
        for r in rows:
            if r["bench"] == b:
                run_at |= set(r["corners"])
        missing = [c for c in corners if c not in run_at]
        if missing:
            rest[b] = missing
    return benches, rest


def start(benches, corners, out, jobs, at=None):
    """Start one signoff sim run in the background; finish() waits for it."""
    cmd = ["signoff", "sim", CONFIG] + benches + ["--corner", ",".join(corners), "-j", str(jobs), "--out", out]
    if at:
        cmd += ["--at", at]
    print("#", " ".join(cmd), flush=True)
    fh = open(os.path.join(ROOT, out.rstrip("/") + ".txt"), "w")
    return cmd, out, fh, subprocess.Popen(cmd, cwd=ROOT, stdout=fh, stderr=subprocess.STDOUT)


def finish(run):
    cmd, out, fh, proc = run
    rc = proc.wait()
    fh.close()
    if not os.path.isfile(os.path.join(ROOT, out, "spec", "values.csv")):
        raise SystemExit(f"wireloads: {' '.join(cmd)} exited {rc} and wrote no values.csv (see {out}.txt)")
    return rc


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--base", required=True)
    ap.add_argument("--base-name", required=True)
    ap.add_argument("--study-name", default="make wireloads (signoff sim --at wload=2) of the work tree")
    ap.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)),
                    help="signoff sim's cores (default: the cores this process may use)")
    ap.add_argument("--out", default="build/wireloads")
    a = ap.parse_args(argv)
    rows, corners = report.read_limits()
    benches, rest = plan(rows, corners)
    os.makedirs(os.path.join(ROOT, a.out), exist_ok=True)
    # both runs side by side: the study's lane is the long pole, the wload = 1 runs are short
    runs = [start(benches, corners, os.path.join(a.out, "wload2"), a.jobs, at="wload=2")]
    extra = None
    if rest:
        # one run a set of corners (signoff sim takes one corner list for all its benches)
        groups = {}
        for b, cs in rest.items():
            groups.setdefault(tuple(cs), []).append(b)
        if len(groups) > 1:
            raise SystemExit(f"wireloads: benches need wload = 1 runs at different corner sets {groups}: "
                             "one extra run folder is read")
        (cs, bs), = groups.items()
        extra = os.path.join(a.out, "wload1")
        runs.append(start(bs, list(cs), extra, max(1, a.jobs // 2)))
    for r in runs:
        finish(r)
    args = ["--base", a.base, "--base-name", a.base_name, "--study", os.path.join(a.out, "wload2"),
            "--study-name", a.study_name] + [f"--not-run={b}={why}" for b, why in NOT_RUN.items()] + [f"--once={b}" for b in sorted(NO_CORNERS)]
    if extra:
        args += ["--base-extra", extra]
    return report.main(args)


if __name__ == "__main__":
    sys.exit(main())
