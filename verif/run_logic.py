"""Command bench `logic`: the logic's cocotb cases on Icarus around the model, and the Icarus reset test.

Run from the project root (no corners, no SPICE): python3 verif/run_logic.py [--ndq N] [--dir D]
Prints one line a case ("logic case NAME: PASS|FAIL: what it saw"), then
    failures = N                  failed cocotb cases plus the reset test if it failed
    cases = N                     cocotb cases run
    reset_unknown_outputs = N     output bits still unknown (x or z) after reset in Icarus
A case that fails is counted, never dropped. It exits non-zero when a simulation cannot run (no cocotb, no
Icarus, a build error, a crash, or a case that left no result).
Works in $SIGNOFF_DIR when it is set, else in build/logic/.
"""
import argparse
import json
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ET

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from verif import sim  # noqa: E402

CASES = ["sequencer_timeouts", "prbs7", "zq_calibration", "zq_beyond_range", "offset_trim", "offset_trim_beyond_range",
         "threshold_adaptation",
         "delay_sweep", "delay_no_window", "delay_min_window", "delay_window_end", "mission_mode"]


def fail(msg):
    print(f"logic: FAILED: {msg}", file=sys.stderr)
    sys.exit(1)


def reset_test(work):
    """Compile and run verif/reset_tb.sv; returns the count of unknown output bits."""
    vvp = os.path.join(work, "reset_tb.vvp")
    cmd = ["iverilog", "-g2012", "-o", vvp, "-s", "reset_tb"] + sim.RTL + [os.path.join(ROOT, "verif", "reset_tb.sv")]
    try:
        r = subprocess.run(cmd, capture_output=True, text=True)
    except FileNotFoundError:
        fail("iverilog is not installed")
    if r.returncode != 0:
        fail(f"reset test: iverilog failed:\n{r.stderr[-2000:]}")
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=work)
    with open(os.path.join(work, "reset_tb.log"), "w") as fh:
        fh.write(r.stdout + r.stderr)
    m = re.search(r"^reset_unknown_outputs = (\d+)$", r.stdout, re.M)
    if r.returncode != 0 or not m:
        fail(f"reset test did not run to its end (exit {r.returncode}); see {work}/reset_tb.log")
    return int(m.group(1))


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--ndq", type=int, default=8, help="DQs in the logic under test (default 8)")
    ap.add_argument("--dir", default=None, help="work folder (default $SIGNOFF_DIR or build/logic)")
    ap.add_argument("--cases", default=",".join(CASES), help="comma-separated cases (default all)")
    a = ap.parse_args()
    work = os.path.abspath(a.dir or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic"))
    os.makedirs(work, exist_ok=True)
    cases = [c for c in a.cases.split(",") if c]
    unknown_case = [c for c in cases if c not in CASES]
    if unknown_case:
        fail(f"unknown cases {unknown_case}")
    t0 = time.time()

    unknown = reset_test(work)

    build_dir, out_dir = os.path.join(work, "sim_build"), os.path.join(work, "cases")
    os.makedirs(build_dir, exist_ok=True)
    os.makedirs(out_dir, exist_ok=True)
    for c in cases:
        f = os.path.join(out_dir, f"{c}.json")
        if os.path.exists(f):
            os.remove(f)
    try:
        runner = sim.build(build_dir, a.ndq)
        xml = sim.run(runner, build_dir, cases, out_dir, a.ndq)
    except sim.SimError as e:
        fail(str(e))
    status = {}
    try:
        for tc in ET.parse(xml).getroot().iter("testcase"):
            bad = tc.find("failure") is not None or tc.find("error") is not None
            status[tc.get("name")] = "skipped" if tc.find("skipped") is not None else ("FAIL" if bad else "PASS")
    except (ET.ParseError, OSError) as e:
        fail(f"no readable cocotb results ({e}); see {out_dir}/sim.log")

    failures = 0
    for c in cases:
        st = status.get(c)
        rec_file = os.path.join(out_dir, f"{c}.json")
        if st is None or not os.path.exists(rec_file):
            fail(f"case {c} left no result (the simulation stopped early?); see {out_dir}/sim.log")
        with open(rec_file) as fh:
            rec = json.load(fh)
        passed = st == "PASS" and rec.get("passed")
        failures += 0 if passed else 1
        print(f"logic case {c}: {'PASS' if passed else 'FAIL'}: {rec.get('message', '')}")
    print(f"logic reset test: {'PASS' if unknown == 0 else 'FAIL'}: {unknown} output bits unknown after reset "
          f"(verif/reset_tb.sv, 8 DQs)")
    failures += 0 if unknown == 0 else 1
    print(f"logic: {len(cases)} cases on Icarus with {a.ndq} DQs, model/synthetic.py parameters, "
          f"{time.time() - t0:.0f} s wall")
    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")
    print(f"reset_unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
