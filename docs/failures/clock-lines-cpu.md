# The clock part's CPU: device evaluation in the lines runs, an operating point before every .noise

## What was seen
In a `blocks` run at tt_0p70V_25C the clock part (blocks/clock.py measure_clock) took about 8.5 CPU minutes of
the block stage: the 64 lines runs (clk_delay at each code on the replayed clk_rx output, one 0.75 ns transient
each) about 6 minutes, the front run 0.5, the .noise decks of the jitter 0.1 to 0.3 (14 to 18 s in the runs kept
on this machine). The benchmark `delay` (benches/delay.sp) took 14.7 CPU minutes at ss_0p665V_100C. Sign-off runs
the block stage nine times.

Tried first, to save CPU: the 64 lines side by side in one transient (64 copies of clk_delay, each with its
static code pins and its own clk_div2quad, reset held, all on the same replayed ck, ckb, an ideal source, so that
the copies do not load one another). The delays matched the 64 runs to 0.006 ps at tt, but the CPU did not move:

| lines, tt_0p70V_25C (the same front run and replay) | CPU s | largest difference from the 64 runs |
|---|---|---|
| 64 runs, one a code (as before) | 596.1 | - |
| one transient of 64 copies (KLU) | 609.5 | 0.0056 ps (code 59) |
| four transients of 16 copies (KLU) | 609.4 | 0.0043 ps (code 40) |
| 64 runs, each stopped 25 ps after the code before's edge, operating point by source stepping (now) | 360.5 | 0.000013 ps |
| again, the two side by side on the machine: 64 runs as before / now | 570.2 / 387.9 | 0.000013 ps |
| the same at ss_0p665V_100C: 64 runs as before / now | 475.7 / 343.1 | 0.000053 ps |

All CPU figures are ngspice's user and system time on a machine shared with three other workers (load 6 to 8 of
8 cores), which inflates them by up to about 1.7 times (docs/failures/lane-time-step.md): the old and new runs of
one corner are comparable, the corners and the other benches' figures less so.

## Cause
1. The lines runs are device evaluation. ngspice's rusage of one code at tt: 757 time points at the 1 ps step,
   none rejected, 3.5 Newton iterations a point, 90 % of the CPU in loading the matrix (the BSIM-CMG devices),
   factor and solve 5 %. Copies side by side add the same device evaluations a point and a little more iterations
   (two codes together: 2754 transient iterations, against 2685 and 2421 alone); what they share is one operating
   point (208 iterations for the two, against 412 and 416), which ngspice found by dynamic gmin stepping after a
   singular first Newton step at the switched loads' MOS capacitors (their internal nodes).
2. Each run ran 300 ps past the timed edge: the replay must hold the longest line (about 240 ps at ss with
   wload = 2), and every code ran to its end.
3. A larger step is no way out: at tt, code 0's delay moved by 2.63 ps at 2 ps Gear, 1.30 ps at 2 ps trapezoidal,
   0.54 ps at 1.5 ps and 0.84 ps at 1 ps Gear against 1 ps trapezoidal (codes 31 and 63 by 0.21 to 1.73 ps),
   far over the 0.05 ps that a change of method may move them.
4. The .noise decks: ngspice takes the operating point anew before each .noise, from scratch, so each deck of
   nine free nodes took eleven (two of its own, nine inside the noise runs), each about 200 Newton iterations of
   dynamic gmin stepping: 2382 of a deck's iterations at tt, 4.5 of its 5.4 CPU s. Where gmin and source stepping
   fail and the transient operating point alone is used (the fallback), one such operating point costs about
   30000 iterations (tt, parity 0, code 0, forced: 32254 iterations, 70 CPU s, and there it failed), and the
   fallback paid it eleven times a deck.

## Fix
1. The lines runs stay one a code, in code order; each stops 25 ps (TRIM_AFTER) after the timed edge of the code
   before (the front run's code 0 for the first). A transient's points up to its stop do not depend on where it
   stops (1 ps maximum step, the same replay), so the delays are those of a run to the replay's end; a run whose
   edge falls less than 5 ps before its stop (a step between codes of over 20 ps) is run again to the replay's end
   (line_delays; tests/test_blocks_clock.py has a jump of 40 ps at one code). Each run's operating point is found
   by source stepping (gminsteps=0): about 170 Newton iterations at tt code 0 against 412. The probes at codes 0
   and 63 (the chain's nodes for the jitter) are written as before; their edge slopes match to 4e-6.
2. The jitter's .noise: two runs for each half and code. The first finds the operating point (source stepping
   first, then ngspice's default gmin stepping, then the transient operating point, each only where the one
   before failed) and prints every node voltage; the second has a .nodeset of every node at that solution, so the
   operating point before each .noise converges in a few iterations (a deck of nine .noise runs: 40 iterations).
   CPU of the jitter (threshold, four decks): 16.8 s before, 3.3 s now at tt; 6.4 and 4.4 s at ss; jitter_rms_s at
   codes 0 and 63 unchanged to 0.0001 fs at both (155.95 / 267.43 fs at tt, 213.55 / 425.46 fs at ss). Fewer
   noise points a decade were not tried: the .noise sweeps are now about half of what is left (0.5 s a deck).
3. benches/delay.sp: each code after the first stops 30 ps after where the code before put its out edge, and runs
   again to 0.9 ns if its edge is not found at least 5 ps before that stop. At ss_0p665V_100C: 11.2 CPU minutes
   against 14.7, every printed figure and all 64 code delays the same to the digits printed (range 117.087 ps,
   steps 1.2728 to 2.2146 ps; live slip -1.3539 ps, narrowest pulse 51.87 ps, ck0 deviation 14.255 ps, settling
   -1.3527 ps). The 64 codes side by side would cost as much as in the lines (each copy needs its own clk_rx,
   whose output the line loads), so the deck stays one transient a code. With the planted fault of
   tests/faults/clk_delay_swapped_weights.patch (applied to a copy of the tree) it prints min_step_ps = -4.5793,
   max_step_ps = 5.0732, range_ps = 116.886: delay_monotonic and delay_max_step are missed.
   (Later the bench's parts run side by side, each code's edge followed down the chain from its own ck edge:
   docs/failures/delay-bench-cpu.md.)
4. Then the wall time: the 64 lines runs, one after the other, were the block stage's pole (a `blocks` run of
   89d1d83 at tt_0p70V_25C: part clock 379.0 s wall, 377.3 CPU s; link 263.9, dac 38.1, slicer 29.0 s beside it).
   line_delays now runs them in two chains side by side (codes 0..31 and 32..63, each in code order with the stops
   of item 1; code 32 has no code before it in its chain and runs to the replay's end). measure_clock at
   tt_0p70V_25C (transistors) on that run's header and cells, one chain (89d1d83) and two (this change's run),
   twice each, one measure_clock at a time:

   | measure_clock, tt_0p70V_25C | wall s | CPU s | the lines, wall s |
   |---|---|---|---|
   | one chain (as before) | 380.9 / 394.2 | 378.7 / 392.4 | 339 / 347 |
   | two chains side by side (now) | 258.5 / 271.0 | 441.3 / 473.3 | 202 / 234 |

   All 64 path delays, jitter_rms_s (261.80 fs, codes 0 and 63: 145.55 / 261.80 fs), the probe codes' slopes and
   the phase errors are the same to the last digit (difference 0), no code is run again either way. The CPU rose by
   17 and 21 %: code 32's run to the end adds one part in about 250, the rest is two processes at once on a
   machine shared with other work (load 5 to 7 of 8 cores; the front run, one process in either, took 32 to 52 s).
   common.run_ngspice counts each process's own CPU (os.wait4), as runs side by side in threads need. A whole
   `blocks` run with the two chains was not made.
