# The delay bench: one ngspice process for 64 codes and the live schedule set the faults check's wall

## What was seen
benches/delay.sp (rows delay_range, delay_max_step, delay_monotonic; the live code changes printed too) ran as one
deck: 64 transients, one a code from its operating point, then the 19.5 ns live schedule, all in one ngspice
process. In CI it took 12.4 CPU minutes and 24.5 minutes of wall at ss_0p665V_100C, and the same again in the
faults check (the planted fault tests/faults/clk_delay_swapped_weights.patch reruns it), where it set that check's
wall. Alone at ss_0p665V_100C (`signoff sim signoff/ipamdqslice.toml delay --corner ss_0p665V_100C` on the work
tree of 0acd8df, the machine shared with other work, load 0 to 6 of 8 cores): 460.0 CPU s, 459.3 s of wall; the
sweep about 320 s of it (about 5 CPU s a code), the live schedule about 140 s.

## Cause
The CPU is device evaluation at the kit's 1 ps step over simulated time (scratch runs of the bench's circuit from
rest to 3 ns, codes 63, 0 and 31, ngspice's rusage of code 63: 3020 time points, 3.07 Newton iterations a point,
93 % of the CPU in loading the matrix, the operating point 172 of 9444 iterations): 63199 time points in all, of
which the live schedule 19544 and each code about 680, most of them the 0.48 ns from rest to the timed ck edge. The whole bench was one process
because each code's stop is set by the code before it (`lead` and `tnext`), and the live figures need the sweep's
delays.

## Tried, and left
- Codes as a chain, each code started from the one before's running state (a live code change, or stop, alter
  and resume): a code's figure is the delay of the fourth ck edge from rest (the first after 0.45 ns), and the
  line still settles there. The scratch run above, code 31 at ss_0p665V_100C, rising ck to rising out on each
  edge: 163.33, 160.24, 159.86, **159.33** (the bench's figure), 159.01, 158.82, 158.73 ps, and 158.57 to
  158.60 ps from the tenth edge on (to 3 ns). A chain would time every code on a running line, 0.75 ps below this figure at code 31
  (and by other amounts at other codes), against a resolution of 0.05 ps: the figures would move, a change of
  what the bench measures, not a cut. It would not save CPU either: through the code drivers' ramps (600 ps off at
  tt, slower at ss) the delay is still 2.04 ps from the sweep's figure 3.15 ns after a change (live_settle_ps, the
  running line's own offset from the fourth edge in it), against about 0.7 ns a code from rest.
- A stop nearer the edge than 12 ps after the code before's: each saved picosecond is under 0.1 % of the CPU, and a
  step over (margin - 5 ps) runs the code again to 0.9 ns (it would at the planted fault's 5.07 ps step with an
  8 ps margin).

## Fix
A command bench, benches/run_delay.py (signoff/ipamdqslice.toml: `command = "python3 benches/run_delay.py"`), runs
benches/delay.sp (the same circuit, sweep and live schedule) in parts side by side, at most one ngspice process a
CPU that it may use (len(os.sched_getaffinity(0))): plan_parts gives one part on one CPU (every code, then the live
schedule), two on two (codes 0..16 and the live schedule; codes 17..63), and from four CPUs on four (the live
schedule alone; codes 0..21, 22..42, 43..63), no more, since the live part is then the longest and each part's
first code runs to the full 0.9 ns. Each part is a deck of the corner's header, the cells, its .csparam
first_code, last_code and live, and benches/delay.sp. What made the codes independent of the part that runs them:
- a code's out edge is no longer found from the code before (first out rise after its delay less 30 ps) but
  followed down the chain from its own ck edge: the first rising crossing of n3a after the ck edge, of n7a after
  that, then n11a, n15a and out (each hop holds at most two loaded nodes: 11.6 to 55.5 ps at ss, under a period), so
  a part's first code needs no code before it;
- each next code stops 12 ps (was 30) after where the code before put its out edge and runs again to 0.9 ns when
  out is not high 5 ps before its stop (read with a .meas at that instant, since a .meas that fails voids the run);
  a transient's points up to its stop do not depend on the stop (1 ps step, the same sources), so the delays are
  those of any split;
- the live part prints each interval's tc, to and t0 with all their digits, live_min_pulse_ps and live_ck0_dev_ps;
  run_delay.py takes live_divider_slip_ps and live_settle_ps from them and the sweep's delays by the deck's old
  arithmetic, and range_ps, max_step_ps and min_step_ps from the 64 delays. Each code's delay, each live change's
  ck0 period extremes and each part's CPU are printed as "# " lines.
tests/test_bench_delay.py: the parts cover every code once in order, the logs' lines (a code missing, twice or
not timed fails), the figures on known delays and edges (a negative step, a lost divider edge, the wrap to half a
period), the same figures for one, two and eight CPUs, and a failed part exits non-zero.

## Before and after
All at ss_0p665V_100C, `signoff sim signoff/ipamdqslice.toml delay --corner ss_0p665V_100C` (transistors), on the
machine shared with other work (load 4 to 7 of 8 cores); CPU is /usr/bin/time's user + system of the whole command,
time points the sum of ngspice's data rows over the bench's runs. "Before" is the work tree of 0acd8df (one deck),
"after" this change; "side by side" runs were made at the same time, one CPU each (taskset), so that their load
was the same:

| run | parts | CPU s | wall s | time points |
|---|---|---|---|---|
| before, alone | 1 deck | 460.0 | 459.3 | 63199 |
| before / after, side by side, one CPU each | 1 / 1 | 452.2 / 463.3 | 453.1 / 463.8 | 63199 / 62065 |
| after, two CPUs (taskset -c 6,7) | 2 (0..16 and live; 17..63) | 542.0 (261.1 + 279.0 ngspice) | 282.1 | 62348 |
| after, two CPUs, again (the tree of d9317f0) | 2 | 562.8 (273.1 + 287.9 ngspice) | 290.4 | 62348 |
| planted fault: before / after, side by side, one CPU each | 1 / 1 | 440.5 / 429.9 | 440.9 / 430.3 | 63188 / 62054 |
| planted fault: after, two CPUs | 2 | 591.7 | 313.2 | 62337 |

The time points fall by 1.8 % in one part (12 ps stops instead of 30) and 1.3 % in two (part two's first code runs
to 0.9 ns); the CPU is the same within what two runs side by side differ by on this machine (+2.5 % and -2.4 % for
the same change). Two parts at once under signoff cost 17 to 38 % more CPU than one part (the same time points),
but the four parts below, two at a time, took 378 CPU s for the same work at another hour: this CPU is the
machine's load (other work shares it), not the split (as with the clock lines' two chains,
docs/failures/clock-lines-cpu.md, 4.). Where every CPU already runs a bench, as in CI, the bench's process count
changes nothing of that. The wall alone on two
CPUs fell from 459 to 282 s; from four CPUs on (CI) the bench runs four parts and its wall is the live part's,
19544 of their 62571 time points. Those four parts (plan_parts(8): the live schedule; codes 0..21, 22..42, 43..63,
whose first code 43 has a delay of 183.1 ps, over a period) were run two at a time on two CPUs (run_part on the
header and cells of the two-CPU run above): 109.5, 83.6, 77.3 and 107.4 CPU s (the machine less loaded then), the
live part 109.9 s of wall, every figure, the 64 delays and the ck0 periods the same as before.

Every figure the same before and after, and all 64 delays the same to the 0.0001 ps that the .meas prints (the
two lists of tout - tck compared: no difference), in one part and in two:

| figure | before | after (one part and two) |
|---|---|---|
| range_ps | 125.889 | 125.889 |
| max_step_ps | 2.4476 | 2.4476 |
| min_step_ps | 1.4876 | 1.4876 |
| live_divider_slip_ps | -1.9628 | -1.9628 |
| live_min_pulse_ps | 51.43 | 51.43 |
| live_ck0_dev_ps | 14.455 | 14.455 |
| live_settle_ps | -2.0418 | -2.0418 |
| ck0 period at 31->32, 32->31, 31->63, 63->0, 0->63 (ps) | 277.33..290.537, 271.259..293.793, 285.74..325.391, 218.51..287.91, 285.75..378.56 | the same |

The planted fault on a patched copy of each tree (tests/faults/clk_delay_swapped_weights.patch), before / after (one
part and two): range_ps 125.695 / 125.695, max_step_ps 5.0698 / 5.0698, min_step_ps -5.0607 / -5.0607 (rows
delay_max_step and delay_monotonic missed), live_divider_slip_ps -1.9668, live_min_pulse_ps 51.42, live_ck0_dev_ps
14.265, live_settle_ps -2.0374 in all three; its 64 delays and ck0 periods the same too. No code ran again in any
of these runs.
With the estimated wire loads doubled (`--at wload=2`, ss_0p665V_100C, before / after side by side, one CPU each,
459.5 / 459.2 CPU s): range_ps 143.432, max_step_ps 2.9001, min_step_ps 1.6588, live_divider_slip_ps -4.4153,
live_min_pulse_ps 34.41, live_ck0_dev_ps 9.945, live_settle_ps -4.5555 in both, the 64 delays (to 253.04 ps at
code 63) and ck0 periods the same; the chain's hops there 15.5 to 61.9 ps.
