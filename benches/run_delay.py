#!/usr/bin/env python3
"""Command bench `delay`: the forwarded-clock path (clk_rx, clk_delay, clk_div2quad) over all 64 delay codes, and
the live code changes, at one corner (rows delay_range, delay_max_step, delay_monotonic).

The circuit, the sweep and the live schedule are benches/delay.sp; this script splits them into parts that run side
by side, at most one ngspice process a CPU that this process may use (len(os.sched_getaffinity(0)); DELAY_JOBS, a
whole number of 1 or more, lowers it: jobs_from_env), and prints the figures. Each part is a deck of its own in
$SIGNOFF_DIR (the corner's $SIGNOFF_HEADER, the cells' $SIGNOFF_NETLIST, the part's .csparam first_code, last_code
and live, then benches/delay.sp): a run of neighbouring codes, and in one part the live schedule after its codes
(plan_parts). A code's delay does not depend on the part that runs it: each code runs from its operating point, its
out edge is followed down the chain from its own ck edge, and a transient's points up to its stop do not depend on
the stop (docs/failures/delay-bench-cpu.md).

Prints "name = number" lines: range_ps, max_step_ps, min_step_ps (sweep_figures), live_divider_slip_ps,
live_settle_ps (live_figures: from each live interval's tc, to, t0 and the sweep's delays of its code),
live_min_pulse_ps and live_ck0_dev_ps (the live part's own); and each code's delay, each live change's ck0
period extremes and each part's CPU as "# " lines. Exits non-zero when a run fails or a figure can not be read.
--header/--netlist/--dir stand in for the SIGNOFF_* variables.
"""
import argparse
import concurrent.futures
import math
import os
import re
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from blocks import common       # noqa: E402

N_CODES = 64
DECK = os.path.join(ROOT, "benches", "delay.sp")
WRITER = "benches/run_delay.py"
# The live schedule's transient (19.5 ns, about 19560 time points) costs about as much as LIVE_CODES codes of the
# sweep (about 680 time points a code at ss_0p665V_100C, most of them from rest to the timed ck edge:
# docs/failures/delay-bench-cpu.md); plan_parts balances the parts by it.
LIVE_CODES = 30
LIVE_CHANGES = (31, 32, 31, 63, 0, 63)      # the code of each interval of the live schedule (benches/delay.sp)
PER = 142.857e-12                           # the 7 GHz period as the deck writes it
P4 = 2 * PER                                # ck0's period (4 UI)
NUM = common.NUM


def jobs_from_env(environ=None, cpus=None):
    """How many ngspice processes at once: the CPUs this process may use (cpus: common.cores, its CPU affinity), or
    DELAY_JOBS when it is set and not empty and fewer; any other value than a whole number of 1 or more is an
    error."""
    n = common.cores() if cpus is None else int(cpus)
    return min(n, common.env_jobs("DELAY_JOBS", n, environ))


def plan_parts(jobs, n_codes=N_CODES, live_codes=LIVE_CODES):
    """The parts, as (first_code, last_code, live): the first part sweeps codes 0..k-1 and then runs the live
    schedule, the others split the codes k..n_codes-1 into runs of neighbouring codes as even as can be, in code
    order. jobs parts at most, and no more than make the live part the longest (1 + ceil(n_codes / live_codes)),
    since each part's first code runs to the full 0.9 ns; k makes the first part about as long as the others,
    counting the live schedule as live_codes codes. jobs = 1: one part, every code and then the live schedule."""
    jobs = int(jobs)
    if jobs < 1:
        raise ValueError(f"plan_parts: {jobs} jobs")
    n = min(jobs, 1 + math.ceil(n_codes / live_codes))
    if n == 1:
        return [(0, n_codes - 1, True)]
    k = min(n_codes, max(0, round((n_codes + live_codes) / n - live_codes)))
    parts = [(0, k - 1, True)]
    q, r = divmod(n_codes - k, n - 1)
    i = k
    for j in range(n - 1):
        m = q + (1 if j < r else 0)
        if m:
            parts.append((i, i + m - 1, False))
        i += m
    return parts


def part_deck(header, netlist, first, last, live, deck=DECK):
    """The text of one part's deck."""
    what = f"codes {first}..{last}" if last >= first else "no codes"
    return "\n".join([
        f"* delay, part: {what}{', then the live schedule' if live else ''} ({WRITER})",
        f".include {header}", f".include {netlist}",
        f".csparam first_code = {int(first)}", f".csparam last_code = {int(last)}",
        f".csparam live = {1 if live else 0}",
        f".include {deck}", ".end", ""])


def read_sweep(text, codes):
    """{code: delay in ps} from a part's log: each code's 'code K delay' line followed by its 'delay_ps = ' line
    (all digits). Every code of codes once, and no other; a code that the deck could not time is an error."""
    got = {}
    for m in re.finditer(rf"^code (\d+) delay \S+ ps\s*\n\s*delay_ps\s*=\s*({NUM})\s*$", text, flags=re.M):
        c = int(m.group(1))
        if c in got:
            raise common.MeasureError(f"code {c} timed twice")
        got[c] = float(m.group(2))
    failed = re.findall(r"^code (\d+): FAILED.*$", text, flags=re.M)
    if failed:
        raise common.MeasureError(f"codes {', '.join(failed)}: no out edge of the timed ck edge")
    if sorted(got) != sorted(codes):
        raise common.MeasureError(f"codes timed {sorted(got)}, want {sorted(codes)}")
    return got


def read_live(text):
    """[(tc, to, t0)] in seconds for each interval of the live schedule (its 'live interval' line, then tc, to and
    t0 printed), live_min_pulse_ps and live_ck0_dev_ps, and the live changes' echo lines."""
    iv = re.findall(rf"^live interval (\d+) code (\d+): tc to t0\s*\n\s*tc\s*=\s*({NUM})\s*\n\s*to\s*=\s*({NUM})"
                    rf"\s*\n\s*t0\s*=\s*({NUM})\s*$", text, flags=re.M)
    if [int(i) for i, *_ in iv] != list(range(len(LIVE_CHANGES))) or \
            tuple(int(c) for _, c, *_ in iv) != LIVE_CHANGES:
        raise common.MeasureError(f"live intervals {[(int(i), int(c)) for i, c, *_ in iv]}, want "
                                  f"{list(enumerate(LIVE_CHANGES))}")
    out = {}
    for name in ("live_min_pulse_ps", "live_ck0_dev_ps"):
        hits = re.findall(rf"^{name}\s*=\s*({NUM})\s*$", text, flags=re.M)
        if len(hits) != 1:
            raise common.MeasureError(f"{len(hits)} lines '{name} = number' (want 1)")
        out[name] = float(hits[0])
    changes = re.findall(r"^live change .*$", text, flags=re.M)
    return [tuple(float(x) for x in v[2:]) for v in iv], out, changes


def sweep_figures(delays_ps):
    """range_ps, max_step_ps, min_step_ps from the delays of codes 0..n-1 in ps (a list in code order)."""
    d = [float(x) for x in delays_ps]
    if len(d) < 2 or not all(math.isfinite(x) for x in d):
        raise common.MeasureError(f"sweep: {len(d)} delays, or one not finite")
    steps = [b - a for a, b in zip(d, d[1:])]
    return {"range_ps": d[-1] - d[0], "max_step_ps": max(steps), "min_step_ps": min(steps)}


def live_figures(intervals, delays_ps, changes=LIVE_CHANGES, per=PER, p4=P4):
    """live_divider_slip_ps and live_settle_ps (benches/delay.sp's header) from each interval's (tc, to, t0) in
    seconds: tc the first ck rise 0.35 ns before the interval's end, to and t0 the first out and ck0 rises after
    it; delays_ps the sweep's delays in ps by code. Each figure is the one of largest magnitude (the first of equal
    ones)."""
    if len(intervals) != len(changes):
        raise common.MeasureError(f"{len(intervals)} live intervals, want {len(changes)}")
    slip = sett = 0.0
    ph0 = None
    for (tc, to, t0), c in zip(intervals, changes):
        if not (tc > 0 and to > tc and t0 > tc):       # a .meas that found no edge leaves 0
            raise common.MeasureError(f"live interval at code {c}: edges ck {tc}, out {to}, ck0 {t0} not found")
        dref = delays_ps[c] * 1e-12
        e = (to - tc) - dref
        e = (e - per * math.floor(e / per + 0.5)) * 1e12
        ph = t0 - dref
        ph = ph - p4 * math.floor(ph / p4)
        if ph0 is None:
            ph0 = ph
        sl = ph - ph0
        sl = (sl - p4 * math.floor(sl / p4 + 0.5)) * 1e12
        if abs(sl) > abs(slip):
            slip = sl
        if abs(e) > abs(sett):
            sett = e
    return {"live_divider_slip_ps": slip, "live_settle_ps": sett}


def run_part(d, header, netlist, part):
    """One part's deck written and run in d; returns (its log's text, CPU s, wall s)."""
    first, last, live = part
    name = "delay" + (f"_{first}_{last}" if last >= first else "") + ("_live" if live else "")
    path = os.path.join(d, name + ".sp")
    with open(path, "w") as fh:
        fh.write(part_deck(header, netlist, first, last, live))
    t0 = time.monotonic()
    cpu = common.run_ngspice(d, path, os.path.join(d, name + ".log"))
    wall = time.monotonic() - t0
    return open(os.path.join(d, name + ".log"), errors="replace").read(), cpu, wall


def measure(header, netlist, d, jobs):
    """Every part of plan_parts(jobs) side by side (threads, each waiting on its ngspice); returns (figures,
    {code: delay ps}, the live changes' lines, [(part, CPU s, wall s)]). The first failure in part order is raised
    after the others end."""
    parts = plan_parts(jobs)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(parts)) as ex:
        futures = [ex.submit(run_part, d, header, netlist, p) for p in parts]
        concurrent.futures.wait(futures)
    for f in futures:
        if f.exception() is not None:
            raise f.exception()
    delays, costs, live = {}, [], None
    for p, f in zip(parts, futures):
        text, cpu, wall = f.result()
        costs.append((p, cpu, wall))
        got = read_sweep(text, range(p[0], p[1] + 1))
        if set(got) & set(delays):
            raise common.MeasureError(f"codes {sorted(set(got) & set(delays))} timed in two parts")
        delays.update(got)
        if p[2]:
            live = read_live(text)
    if sorted(delays) != list(range(N_CODES)) or live is None:
        raise common.MeasureError(f"{len(delays)} codes timed, live schedule {'run' if live else 'missing'}")
    fig = sweep_figures([delays[c] for c in range(N_CODES)])
    intervals, own, changes = live
    fig.update(live_figures(intervals, delays))
    fig.update(own)
    return fig, delays, changes, costs


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--header")
    ap.add_argument("--netlist")
    ap.add_argument("--dir")
    a = ap.parse_args(argv)
    try:
        header, netlist, d, corner, _ = common.signoff_env(a.header, a.netlist, a.dir)
        jobs = jobs_from_env()
        t0 = time.monotonic()
        fig, delays, changes, costs = measure(header, netlist, d, jobs)
    except (common.SimError, common.MeasureError, OSError) as e:
        common.fail("delay", str(e))
    for c in range(N_CODES):
        print(f"# code {c} delay {delays[c]:.4f} ps")
    for line in changes:
        print(f"# {line}")
    for (first, last, live), cpu, wall in costs:
        what = f"codes {first}..{last}" if last >= first else "no codes"
        print(f"# part {what}{' and the live schedule' if live else ''}: {cpu:.1f} CPU s, {wall:.1f} s wall")
    print(f"# {corner}: {len(costs)} parts side by side, {sum(c for _, c, _ in costs):.1f} CPU s, "
          f"{time.monotonic() - t0:.1f} s wall")
    order = ("range_ps", "max_step_ps", "min_step_ps", "live_divider_slip_ps", "live_min_pulse_ps",
             "live_ck0_dev_ps", "live_settle_ps")
    for k in order:
        print(f"{k} = {fig[k]:.6g}", flush=True)


if __name__ == "__main__":
    main()
