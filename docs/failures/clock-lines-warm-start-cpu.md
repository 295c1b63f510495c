# The clock lines' CPU: a warm start does not hold the delays; a coarser run-in from rest does

## What was seen
The clock part's 64 lines runs (blocks/clock.py line_delays: clk_delay at each code on the replayed clk_rx output,
loaded by its divider, each from its own operating point and timed on the REPLAY_EDGE = 4th rising edge) are the
block stage's largest single cost, and the block stage runs eight times in CI. Each run spends about three of its
4.5 periods settling from rest, so the first idea was a warm start: each code from the code before's running state
(one transient a chain with the code pins changed between codes, or a restart from the previous run's state), timed
once the line has settled again.

The 4th edge from rest is not a settled line. clk_delay from rest on the replayed clock, extended by repeating its
last period, every edge timed (ss_0p665V_100C and tt_0p70V_25C, transistors, 1 ps trapezoid, ps):

| corner | code | edge 1 | edge 2 | edge 3 | edge 4 (the figure) | edge 6 | edge 10 | edge 14 | edge 4 - edge 14 |
|---|---|---|---|---|---|---|---|---|---|
| ss | 0 | 97.273 | 97.279 | 97.283 | 97.285 | 97.283 | 97.297 | 97.284 | 0.001 |
| ss | 31 | 162.884 | 159.505 | 158.974 | 158.682 | 158.416 | 158.300 | 158.269 | 0.413 |
| ss | 32 | 164.819 | 161.489 | 160.782 | 160.351 | 159.899 | 159.680 | 159.653 | 0.698 |
| ss | 63 | 230.496 | 224.495 | 223.079 | 222.345 | 221.617 | 221.273 | 221.212 | 1.133 |
| tt | 0 | 73.159 | 73.166 | 73.168 | 73.166 | 73.159 | 73.187 | 73.164 | 0.002 |
| tt | 31 | 124.153 | 123.072 | 122.729 | 122.546 | 122.381 | 122.319 | 122.293 | 0.253 |
| tt | 32 | 125.288 | 124.190 | 123.632 | 123.297 | 122.945 | 122.803 | 122.781 | 0.516 |
| tt | 63 | 176.335 | 174.192 | 173.311 | 172.761 | 172.260 | 172.043 | 171.999 | 0.762 |

(Edges 1 to 4 equal the lines runs' own to 0.001 ps; from the 6th on the repeated period moves code 0 by up to
0.03 ps.) A line that has run longer is up to 1.13 ps faster at ss, and still moves by about 0.01 ps a period at
the 14th edge. So a warm start that times a settled line moves the heavy codes' delays by 0.3 to 1.1 ps (a change
of the figures, not a cut), and one that is to hold 0.05 ps of the present delays has to reproduce the state of
that code's own line three periods from rest.

## Tried
All at ss_0p665V_100C unless said, one code a run, every node's voltage written and restarted with .ic (no uic, so
each restart's operating point holds the given nodes), the replay shifted to the restart's time; CPU as Newton
iterations (the machine was shared: seconds moved by up to 1.7 times between equal runs).

1. A restart from the code's own state (every node of its own run from rest, at 173, 71 and 20 ps before the timed
   edge): within 0.002 to 0.004 ps of the run from rest (codes 63 and 32), at 1290 / 985 / 831 Newton iterations
   against 2432 for code 63's run from rest to the replay's end. The restart itself is sound: what matters is the
   state.
2. A restart from a neighbouring code's state at the same time (every node from code a but the changed bits'
   code drivers and switched capacitors, which come from the code's own run: the best case): 63 from 62 0.009 to
   0.024 ps off at 173, 71 and 30 ps before the edge; 60 from 56 0.025 to 0.060; 56 from 48 0.025 to 0.42; 48 from
   47 0.039 to 0.77 ps; with the changed capacitors from code a as well (what a chain would have) up to 0.90 ps.
   A state from another code cannot stand for the code's own.
3. Splitting the line at a node (ck -> n11 and n11 -> out on the 4th edge of the 64 runs): ck -> n11 depends on
   the low bits by 0.0013 ps at most, but n11 -> out on the high bits by 1.11 ps (n12 -> out by 0.47 ps), so the
   delays do not add over sections run once for each half of the code.
4. A warm chain (prototype; codes 24 to 35, each from the code before's running state 30 ps before a rising ck
   edge, the changed bits' drivers and capacitors from the last state with that bit's value, else from the code's
   operating point, a capacitor turning on at its node's voltage), timed on the first (K = 1) or second (K = 2)
   edge after its start: 640 to 695 Newton iterations a code at K = 1 (against about 1950 to 2270 for a run of now),
   codes 25 to 31 0.32 to 0.41 ps below the present delays (code 31 158.32 ps against 158.27 on the 14th edge from
   rest and 158.68 now); code 32, where bit 5 turns on for the first time with its drivers from the operating
   point, 3.57 ps above at K = 1 and 0.53 at K = 2. The restart from code 62's state after ten periods timed code
   63 at 221.279, 221.243, 221.227, 221.226 ps on the four edges after it (221.212 on the 14th from rest, 222.345
   now). Not kept: it moves the figures (a design change of the measurement).
5. A coarser run-in from rest, then the rest at 1 ps from every node at its end (codes 63, 32, 48; handover 71 or
   30 ps before the timed edge): trapezoid at a largest step of 2 ps 0.004 to 0.026 ps off (75 to 80 % of the
   iterations of a run of now), 3 ps (71 ps before, codes 63 and 32) 0.011 to 0.029, 4 ps 0.017 to 0.068, 8 ps
   0.09 to 0.37; Gear was worse than trapezoid at the same step (code 63: 0.034 against 0.013 at 2 ps, 0.050
   against 0.029 at 3 ps). 3 ps with the handover 71 ps before the edge, all 64 codes: at most 0.036 ps off at ss
   (code 31), 0.0083 at tt, with 70 / 69 % of the lines' iterations; in line_delays (the handover exactly 71 ps
   before the edge) 0.0204 at tt, 0.0365 at ss, but 0.0496 at ff_0p735V_0C (code 1; 14 codes over 0.03).
   At ff the difference was not the run-in's: with a run-in at 1 ps, the same integration as a run from rest, code
   1 came 0.050 / 0.037 / 0.006 / 0.018 ps off with the handover 71.00 / 71.25 / 71.50 / 71.75 ps before the edge
   (code 34: -0.040 / -0.013 / 0.002 / -0.019). A run from rest steps at 0.28 ps + whole ps after its first
   points; a timed part from elsewhere samples the edges at other instants, and the crossings between its 1 ps
   points move by that much. With the handover on a whole ps the timed part's points fall on the run's: a 1 ps
   run-in then gave 0.0000 to 0.0001 ps (ff codes 1, 2, 34, 42), 3 ps 0.0005 to 0.0051. On the whole ps, at ss
   codes 31 / 63 (where the run-in's own error shows): 3 ps and 71 ps 0.030 / 0.024, 3 ps and 107 ps 0.012 /
   0.003, 4 ps and 107 ps 0.013 / 0.003 (1457 / 1616 iterations, against 1468 / 1641 for 3 ps and 71 ps), 5 ps
   and 107 ps 0.031 / 0.008, 4 ps and 143 ps 0.012 / 0.014, 2 ps (107 to 178 ps) 0.001 to 0.004 at more
   iterations. Kept: 4 ps, the last whole ps at least 107 ps before the edge (the fix).
6. Ways that leave every time point alone: the operating point from the code before's solution (.nodeset of
   every node) still ran source stepping, with as many iterations; reltol 3e-3 or 1e-2 and vntol 1e-5 gave 2247 to
   2260 iterations against 2266 (a run is about three Newton iterations a 1 ps point, which tolerances do not
   lower); KLU 2047 against 2145 iterations and no CPU change above the machine's noise (factor and solve are about
   5 % of a run). Not kept.

## Cause
The 4th edge's delay carries the line's settling from rest (the switched loads and their drives under the running
clock), which differs between codes in every node after the first load that the codes change, so only the code's
own run from rest gives its state three periods on. What the run-in can change is how finely that part is
integrated: its end state at a 4 ps step is close enough to the 1 ps one that the timed part, from three
quarters of a period before the edge, takes up the difference, if its points fall where the run from rest puts
its own (the delays are read by interpolating crossings between 1 ps points, which other points move by up to
0.05 ps at ff).

## Fix
line_delays runs each code from rest in two parts: a run-in at a largest step of RUNIN_STEP = 4 ps to the
handover (handover_time: the last whole ps at least HANDOVER = 107 ps before the timed ck edge), which writes
every vector (wrdata all; the file is read for its last point, read_line_state, and removed: the timed deck's .ic
lines hold it), then the timed part at the kit's 1 ps trapezoid from there, every node but the sources' set by .ic
to the run-in's end, stopped TRIM_AFTER after the code before's edge as before and timed on the same edge
(timed_line_delay; the out edge picked by the run-in's first edge from rest). The probe codes 0 and 63 stay one run
at 1 ps from rest: their nodes' slopes are difference quotients over two points each side of a crossing, which
move with the points' places (from a timed part's points they came up to 12 % off at tt and moved jitter_rms_s
from 261.80 to 259.57 fs). tests/test_blocks_clock.py has the two decks, the handover on a whole ps, the handover
state, the timed edge and the chains with their run-ins.

measure_clock alone, two chains side by side, on the corner's header as signoff writes it and the cells clk_rx,
clk_delay and clk_div2quad, before (the work tree of 0acd8df) and after (of d4b247b), on the shared machine (load
3 to 7 of 8 cores; before and after of a corner run about 20 to 30 minutes apart, so their seconds compare less
well than their iterations):

| measure_clock | tt_0p70V_25C before / after | ss_0p665V_100C before / after | ff_0p735V_0C before / after |
|---|---|---|---|
| the lines, Newton iterations | 134364 / 92065 (68.5 %) | 134832 / 94223 (69.9 %) | 136523 / 92372 (67.7 %) |
| the lines, CPU s | 295.2 / 186.9 | 228.2 / 196.6 | 318.8 / 210.0 |
| measure_clock, CPU s / wall s | 325.3 / 215.7, 182 / 128 | 254.8 / 221.2, 141 / 128 | 359.0 / 236.1, 210 / 136 |
| largest path-delay difference (64 codes) | 0.0104 ps (code 62) | 0.0127 ps (code 31) | 0.0149 ps (code 43) |
| range; largest, smallest step (ps) | 99.5952; 1.8984, 0.7511 -> 1.8980, 0.7554 | 125.0600; 2.4391, 1.4910 -> 2.4393, 1.4907 | 84.4246; 1.5937, 0.6681 -> 1.5943, 0.6753 |
| jitter_rms_s (codes 0 / 63) | 145.5511 / 261.7964 fs, the same | 221.6828 / 415.2922 fs, the same | 124.9175 / 210.0612 fs, the same |
| the probe codes' slopes, phase errors, divider parity, codes run again | the same (none run again) | the same | the same |

The seconds move with the machine's load more than with the change: ss again, before and after one right after
the other (the same work trees) took 207.3 / 199.9 CPU s for the lines (230.8 / 230.0 for measure_clock, 133 /
133 s of wall) at the same iterations as above, the after run at 2.0 to 2.3 ms a Newton iteration against the
before run's 1.5. One code alone, one process at a time, before and after in turn three times (ss, the decks of
those runs): code 5 5.45 / 5.30 / 4.99 s from rest against 3.98 / 3.22 / 3.51 s for run-in and timed part, code 40
6.21 / 4.69 / 3.94 against 3.75 / 3.46 / 3.16 s. The count that does not move with the load is the iterations'
(68 to 70 %); each code now starts two ngspice processes instead of one, each reading the kit and the deck, so
the CPU should come to a little over 0.7 of before.

The lines take about 0.68 to 0.70 of their iterations of before, not under half: only the run-in's points get
coarser, and the 1 ps part from the handover through the timed edge (107 ps + the delay + 25 ps, 0.35 to 0.55 of
a run) is left as it was. Over CI (the lines about 70 CPU minutes in eight block stages) that is about 17 to 21
CPU minutes, an estimate from these runs (no whole CI run made).

## Still open
- The delays are those of a line four edges from rest, 0.3 to 1.1 ps slower at ss (0.25 to 0.76 at tt) than a
  settled one, at the heavy codes; the lane's clock has run for nanoseconds. The model's remaining lateness against
  the lane in docs/failures/model-clock-line-from-rest.md (0.5 ps at ss code 41, 2.3 ps at ss code 53 with
  wload = 2) has that sign; a settled line (item 4, about a third of a run of now a code where one bit changes,
  but longer after a bit's first change) would move the figures, and was not compared with a lane.
- The handover on a whole ps relies on the runs from rest stepping at exactly 1 ps after their first points (seen
  in every run of the 64 codes at tt, ss and ff: one shorter step, the last); a run whose step control cut a step
  before the handover would lose it, and its delay would move by up to the 0.05 ps of the crossings' sampling. The
  same sampling is a resolution of the delays themselves: a change that moves a run's points (another replay start,
  another stop rule before the edge) can move them by that much.
- Not run with wload = 2 (the wire-load study) nor in a whole block stage or CI run.
