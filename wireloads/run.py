#!/usr/bin/env python3
"""`make wireloads`: every bench that a row of the configuration names (the specification's rows and the
project's own), at every corner, with the estimated wire loads doubled (wload = 2), and the report
docs/wire-loads.md (wireloads/report.py) against a sign-off run.

    python3 wireloads/run.py --base build/signoff/ipamdqslice --base-name "NAME OF THAT RUN, ITS COMMIT" [-j 8]
                             [--dry-run]

It reads the benches and corners from signoff/ipamdqslice.toml and its include (no list of benches here), checks
that BASE holds a readable wload = 1 values.csv with every figure that the report will take from it, and runs,
from the project's root, 1 and 2 side by side:
  1. signoff sim signoff/ipamdqslice.toml BENCHES --corner ALL --at wload=2 --out build/wireloads/wload2
  2. signoff sim signoff/ipamdqslice.toml BENCHES' --corner THE REST --out build/wireloads/wload1: at wload = 1,
     the benches that the sign-off run runs at fewer corners than all (their rows bind at fewer), at the others,
     so that every row has a wload = 1 figure at every corner (one such run a set of corners);
  3. wireloads/report.py with both.
Benches in report.NOT_RUN (the flow: the schematic's wire loads do not enter it) are run at neither wire load;
benches with no_corners (the logic) run once. The page names the wload = 2 side by the work tree's commit (git,
at the start of the run, with the files that differ from it) and the date; the sign-off side by --base-name.
signoff sim exits non-zero while any row is unmet; that is a finding of the study, not a failure of the run: the
run fails only when a run folder holds no values.csv, or the report finds a figure missing. --dry-run prints the
plan and the command lines after the checks and runs nothing. Outside CI: it takes about as long as the sign-off
run's benches.
"""
import argparse
import datetime
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from wireloads import report   # noqa: E402

CONFIG = "signoff/ipamdqslice.toml"


def plan(rows, corners, benches, not_run=None):
    """(benches of the study in the rows' order, {bench: corners where the sign-off run does not run it}, the
    benches that run once). A bench with no_corners runs once and needs no wload = 1 run of its own."""
    not_run = report.NOT_RUN if not_run is None else not_run
    study = list(dict.fromkeys(r["bench"] for r in rows if r["bench"] not in not_run))
    once = {b for b in study if benches.get(b, {}).get("no_corners")}
    rest = {}
    for b in study:
        if b in once:
            continue
        run_at = {c for r in rows if r["bench"] == b for c in r["corners"]}
        missing = [c for c in corners if c not in run_at]
        if missing:
            rest[b] = missing
    return study, rest, once


def groups_of(rest):
    """{corner tuple: [benches]}: one wload = 1 run a set of corners (signoff sim takes one corner list)."""
    groups = {}
    for b, cs in rest.items():
        groups.setdefault(tuple(cs), []).append(b)
    return groups


def base_gaps(rows, corners, base, base_dir, study, once, rest):
    """The figures that the report will want from the sign-off run and cannot find there: [(row, corner, why)],
    for the benches of the study. At a row's own corners the run's values.csv; at the others its bench's log there
    (the benches that the sign-off run does not run at a corner get a wload = 1 run of their own, not checked here).
    A row whose bench the study does not run (report.NOT_RUN) stands on the page with the sign-off run's figure:
    its own corners' figures must be in values.csv."""
    gaps = []
    for r in rows:
        if r["bench"] not in study:
            gaps += [(r["name"], c, "not in its values.csv (its bench is not run by the study: the page shows the "
                                    "sign-off run's figure)") for c in r["corners"] if (r["name"], c) not in base]
            continue
        for c in r["corners"] if r["bench"] in once else corners:
            if (r["name"], c) in base:
                continue
            if c in r["corners"]:
                gaps.append((r["name"], c, "not in its values.csv"))
                continue
            if c in rest.get(r["bench"], []):
                continue
            try:
                if report.read_log_figure(base_dir, r, c) is None:
                    gaps.append((r["name"], c, f"no log of bench {r['bench']} at {c} in the run folder"))
            except report.ReportError as exc:
                gaps.append((r["name"], c, str(exc)))
    return gaps


def git(*args):
    try:
        return subprocess.run(["git", "-C", ROOT, *args], capture_output=True, text=True, check=True).stdout.rstrip("\n")
    except (OSError, subprocess.CalledProcessError):
        return None


def work_tree_name(jobs):
    """How the page names the wload = 2 side: the work tree's commit, the files that differ from it, the date."""
    head = git("rev-parse", "--short=7", "HEAD")
    if head is None:
        what = "a work tree whose commit git could not name"
    else:
        changed = [l[3:] for l in (git("status", "--porcelain", "--untracked-files=no") or "").splitlines() if l]
        what = f"the work tree at commit {head}" + (
            f", with uncommitted changes to {len(changed)} files ({', '.join(changed[:5])}"
            f"{' ...' if len(changed) > 5 else ''})" if changed else ", no uncommitted changes")
    day = datetime.date.today().isoformat()
    return f"make wireloads of {what}, {day}, signoff sim -j {jobs} --at wload=2"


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
    ok = os.path.isfile(os.path.join(ROOT, out, "spec", "values.csv"))
    return rc, (None if ok else f"wireloads: {' '.join(cmd)} exited {rc} and wrote no values.csv (see {out}.txt)")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--base", required=True, help="the sign-off run's output folder (wload = 1)")
    ap.add_argument("--base-name", required=True, help="how the page names it: which run, of which commit")
    ap.add_argument("--study-name", help="how the page names the wload = 2 run (default: the work tree's commit, "
                    "from git, and the date)")
    ap.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)),
                    help="signoff sim's cores (default: the cores this process may use)")
    ap.add_argument("--out", default="build/wireloads")
    ap.add_argument("--page", default=os.path.join(ROOT, "docs", "wire-loads.md"))
    ap.add_argument("--dry-run", action="store_true", help="check and print the plan; run nothing")
    a = ap.parse_args(argv)
    # every path from the project's root, where signoff runs; a folder inside it is named relative to it
    full = os.path.abspath(a.base)
    a.base = os.path.relpath(full, ROOT) if full.startswith(ROOT + os.sep) else full
    os.chdir(ROOT)
    try:
        rows, corners, benches = report.read_config(os.path.join(ROOT, CONFIG))
        study, rest, once = plan(rows, corners, benches)
        base = report.read_values(os.path.join(a.base, "spec", "values.csv"))
    except (report.ReportError, OSError) as exc:
        raise SystemExit(f"wireloads: {exc}")
    gaps = base_gaps(rows, corners, base, a.base, study, once, rest)
    if gaps:
        raise SystemExit("wireloads: the sign-off run in " + a.base + " lacks figures that the report takes from it "
                         "(is it a run of today's configuration?):\n" + "\n".join(f"  {n} at {c}: {w}"
                                                                                    for n, c, w in gaps))
    name = a.study_name or work_tree_name(a.jobs)
    groups = groups_of(rest)
    print(f"# wload = 2: {', '.join(study)} at {', '.join(corners)}" + (f" ({', '.join(sorted(once))} once)"
                                                                       if once else ""))
    for cs, bs in groups.items():
        print(f"# wload = 1: {', '.join(bs)} at {', '.join(cs)} (the sign-off run does not run them there)")
    for b, why in report.NOT_RUN.items():
        print(f"# not run: {b}: {why}")
    print(f"# the page names the wload = 2 side: {name}")
    extras = [os.path.join(a.out, "wload1" if len(groups) == 1 else f"wload1_{i}") for i in range(len(groups))]
    if a.dry_run:
        print("#", " ".join(["signoff", "sim", CONFIG] + study + ["--corner", ",".join(corners), "-j",
                                                                 str(a.jobs), "--out", os.path.join(a.out, "wload2"),
                                                                 "--at", "wload=2"]))
        for (cs, bs), out in zip(groups.items(), extras):
            print("#", " ".join(["signoff", "sim", CONFIG] + bs + ["--corner", ",".join(cs), "-j",
                                                                  str(max(1, a.jobs // 2)), "--out", out]))
        print("# dry run: nothing was run")
        return 0
    os.makedirs(os.path.join(ROOT, a.out), exist_ok=True)
    # all side by side: the study's lane is the long pole, the wload = 1 runs are short
    runs = [start(study, corners, os.path.join(a.out, "wload2"), a.jobs, at="wload=2")]
    for (cs, bs), out in zip(groups.items(), extras):
        runs.append(start(bs, list(cs), out, max(1, a.jobs // 2)))
    errors = [e for e in (finish(r)[1] for r in runs) if e]
    if errors:
        raise SystemExit("\n".join(errors))
    args = ["--base", a.base, "--base-name", a.base_name, "--study", os.path.join(a.out, "wload2"),
            "--study-name", name, "--out", a.page]
    for x in extras:
        args += ["--base-extra", x]
    if extras:
        args += ["--extra-name", name.replace("--at wload=2", "at wload = 1")]
    return report.main(args)


if __name__ == "__main__":
    sys.exit(main())
