# ZQ comparator: the ramp transient spent its CPU at a 2 ps step through the idle part of each period

## What was seen
blocks/zq.py measure_zq's comparator transient (comparator_deck: three zq_comparators, ten decisions each at the
218.75 MHz clock, 46 ns) cost about 50 CPU s at tt_0p70V_25C and 70 at ss_0p665V_100C, in every block stage
(eight times in CI). In that deck's run at tt (transistors, the deck before this change) ngspice accepted 22890
time points in 46 ns: every step 2 ps, the maximum step (docs/failures/zq_comparator-time-step.md), but for about
270 at the clock's and the pad's source corners and the first steps after t = 0. Its LTE control never asked for
less; the maximum step alone set the cost, over the whole 4.57 ns of each period.

## Cause
The comparator moves in a tenth of each period. Runs of that deck with the internal nodes of comparator 0 written
out (tl, xa, xb, oa, ob, san, sbn, outb, out; ss_0p665V_100C and ff_0p735V_0C, first 3.5 periods): faster than
1 mV/ps from the clock's ramp (7.5 ps before the mid-swing edge) to 62 ps after a rising edge at ss (42 ps at ff),
faster than 0.1 mV/ps to 83 ps (58 ps); after a falling edge (reset, kickback, the pad's next input 10 ps either
side of the edge) faster than 1 mV/ps to 62 ps (42 ps), the last of them the tail node tl, which then decays
slowly (0.1 mV/ps at 230 ps at ss). The rest of the period only the pad's and the references' RC settling
(0.6 ns time constants) moves. The 2 ps step is needed for the regeneration, not for that.

## Fix
comparator_deck keeps the step at tmax (2 ps; 1.5 and 1 ps when _run_tran runs it again) only in a window around
each clock edge: 10 ps before to 100 ps after each rising edge (STEP_WINDOW_RISE), 20 ps before to 70 ps after
each falling edge (STEP_WINDOW_FALL). A bench PWL source on a node of its own (Vbk into 1 kohm, coupled to
nothing) has its corners at most tmax apart across each window; ngspice ends a step on every source corner (a
breakpoint), so no step in a window spans more than tmax. Between the windows the largest step is TMAX_IDLE =
20 ps, and Gear with its LTE control sets the step. check_step_windows reads the deck back (the clock's pulse,
the breakpoint source, the tran line) and raises MeasureError unless every window of every edge lies within
corners at most tmax apart; comparator_deck calls it on every transient deck it writes.

How ngspice steps in a window (its source, dctran.c): after a breakpoint it takes a tenth of the smaller of the
last step and the interval to the next breakpoint, at order 1, then at most doubles the step, so each 2 ps interval
takes about four steps: in the runs at tt and ff below, 4594 of the 6920 points lay in the windows, their steps at
most 1.06 ps and 0.42 ps on the mean (at most 0.80 ps with 1.5 ps windows), finer than the 2 ps steps before. The
clock's own corners restart the step in the same way, before and after this change.

Tried at tt_0p70V_25C (comparator transient alone, this change's runs, transistors), every one with the same
decisions as the 2 ps deck:

| windows (rising; falling), largest step between | points | CPU s | zqi - ref 10 ps before each rising edge, largest difference from the 2 ps deck |
|---|---|---|---|
| 2 ps throughout (before) | 22890 | 87.6 | - |
| -20..150 ps; -20..80 ps, 20 ps | 8429 | 34.1 | 0.43 uV |
| -10..100 ps; -20..70 ps, 20 ps (chosen) | 6920 | 27.5 | 0.44 uV |
| -10..100 ps; -20..70 ps, 50 ps | 5641 | 24.1 | 2.91 uV |

The difference of zqi - ref grows as the square of the step between the windows (Gear's second order): 20 ps keeps
it under half a microvolt for 12 % more CPU than 50 ps.

## Comparison, before and after (this change's runs, transistors)
Runs: blocks/zq.py measure_zq as on main (89d1d83) and as in this change, each followed by verif/train.py
train(p, d, steps=("zq",), seed=1) with p = {"corner", "vdd", "zq": measure_zq(...)} as blocks/run.py does, at
each corner. Header and netlist: the header lines of a deck bench's run.sp at each corner (`signoff sim
signoff/ipamdqslice.toml rx_term --corner ...`) and the cells.spice of the deck benches tx_driver, zq_comparator
and rx_term at tt_0p70V_25C, put together (the netlist does not depend on the corner). The comparator deck's
wrdata line also wrote v(xcK.zqi) and v(xcK.ref) of the three comparators (an output list only; the deck is
otherwise the one in the code, compared line by line).

| corner | decisions (30) | comparator_offsets_v, mV, before = after | largest offset difference | ZQ codes mu0 mu1 mu2 md0 md1 trim, before = after | zqi - ref at the edges |
|---|---|---|---|---|---|
| tt_0p70V_25C | identical | +0.25 / -0.25 / -0.25 | 0 | 18 19 18 20 23 9 (pass) | 0.44 uV |
| ss_0p665V_100C | identical | +0.25 / -0.25 / -0.75 | 0 | 26 24 26 27 24 13 (pass) | 0.42 uV |
| ff_0p735V_0C | identical | -0.25 / -0.25 / -0.25 | 0 | 13 13 15 16 16 3 (pass) | 0.39 uV |

CPU of the comparator transient alone (_run_tran), before and after, the two runs of a corner side by side on the
machine shared with other workers (load 4 to 5 of 8 cores, which inflates CPU time: docs/failures/clock-lines-cpu.md):

| corner | before | after |
|---|---|---|
| tt_0p70V_25C | 87.6 CPU s | 27.5 CPU s |
| ss_0p665V_100C | 69.3 CPU s | 28.5 CPU s |
| ff_0p735V_0C | 82.7 CPU s | 26.6 CPU s |

The whole measure_zq (the branch and termination sweeps and the operating point too), in the runs of the table
above: 80.5 / 75.4 / 67.7 CPU s before, 36.7 / 34.9 / 21.6 after (tt / ss / ff).

Clock to out (out at vdd/2 after the mid-swing clock edge) at the nine decisions where out switched: 0.6 to 0.9 ps
later after the change at tt and ss, 1.1 to 2.6 ps at ff. Which is nearer the truth, from one comparator (rsel 0)
of the same deck at ff_0p735V_0C to its decision 5 (where out switched, 0 mV of ramp), at uniform maximum steps:
34.24 ps at 2 ps, 36.37 at 1 ps, 37.18 at 0.5 ps, 37.45 at 0.25 ps; with the windows 36.80 ps at 2 ps and 37.28 at
1 ps. The windows' finer steps are nearer the converged figure than the 2 ps deck was. The decisions do not use the
timing; zqi - ref 10 ps before that edge was -49.30 uV at a uniform 2 ps, -49.36 to -49.37 uV at 1 to 0.25 ps,
-48.97 and -48.98 uV with the windows (the 20 ps steps between them).

The retry: a copy of this change's blocks/zq.py in /tmp whose first deck has a largest step of 1 s between the
windows (ngspice's minimum step is 1e-11 of it, 10 ps, more than a window's intervals) stopped with "Timestep too
small; time = 2.0206e-09"; _run_tran kept that log as comparator.tmax2.0p.log and ran the deck again with 1.5 ps
windows (8323 points, 29.3 CPU s, tt_0p70V_25C): the same decisions and offsets as the 2 ps deck, zqi - ref within
0.45 uV.

Not run: the benches blocks and lane with this change (the figures above are from measure_zq and the ZQ loop
called on the deck benches' header and netlist), and corners other than these three.

## Left as it is
mismatch/zq_part.py decision_deck (one decision a comparator from its own operating point, 2.6 ns) keeps its 2 ps
step throughout: its reset edge lies 0.1 ns after t = 0, within the first steps of the transient, the read 0.2 ns
after the decision, and half its span would lie in the windows, so the saving is about half of a deck that runs
outside the block stage; its decisions feed a bisection checked against this ramp (NOMINAL_AGREE_V).
