# CI's CPU: about 300 CPU minutes against a budget of about 150

## What was seen
CI's run of 8480838 (a clean clone, 8 cores) took 4656 s; its CPU-minutes line printed 0.0 (bash's `times` ran in a
subshell). Added up from the benches' own CPU figures, that run spent about 300 CPU minutes: the block stage (the
ZQ path, the four parts of the link, the training on the model) about 15 CPU minutes each time and nine times
(benches blocks and lane at three corners, the mismatch bench's nominal link, the faults' reruns); the lane's
transient 1750 to 2000 CPU s a corner (592 bits at 2.9 to 3.4 CPU s a bit); the mismatch bench 105 CPU minutes
beside its nominal link; the delay bench 9 CPU minutes, twice (its fault reruns it). A machine of 2 cores would take
well over two hours.

Runs of one bench alone on this machine (signoff sim, ss_0p665V_100C, the work tree of 367eb40): blocks 15.0 CPU
minutes (9.5 minutes wall); its four link parts 689 CPU s: link 287 (the edge run 220 of them, the tails 29),
clock 354 (64 lines runs of about 5 s each), slicer 33, dac 15; the model's figures 77 s of Python; delay 9.2 CPU
minutes.

## Cause
Every bench simulates what it reports (benches share no results), so the block stage's cost is paid nine times, and
the lane's transient is device evaluation of about 3000 BSIM-CMG transistors at the lane's 2 ps Gear step over two
whole PRBS7 periods; the edge tails ran at the kit's 1 ps everywhere, although only their slow part is used.

## Tried, and kept or left
| change | CPU | what it moved | kept |
|---|---|---|---|
| clock front run and lines at the lane's integration (Gear, 2 ps), as the edge run already is, with the probe codes' slopes from two more runs at 1 ps trapezoid (Gear's damping had raised the jitter estimate from 0.415 to 0.483 ps) | clock part 354 -> 223 CPU s | path delays +1.25 to +2.69 ps (codes 63 and 0); then the lane at ss_0p665V_100C (signoff sim lane, 368 bits) put the model's instants 1.9 to 2.5 ps after the lane's slicers' own, against 0.0 to 0.6 ps with the lines at 1 ps trapezoid (CI's run of 8480838): in the lane's deck the clock path shares its time steps with every other block's edges, so it runs finer than an isolated line at a flat 2 ps, and the isolated Gear line is late against it | no: reverted; the lines stay at the kit's 1 ps trapezoid |
| edge tails with a 5 ps largest step (ngspice's own step control below it) | 28.7 -> 7.6 CPU s | 0.027 mV at worst from 8 UI after the step on (the part that the fit and the continuation use), 0.52 mV in the first UI (used by no edge) | yes |
| edge run with HOLD = 8 UI (a third shorter) | - | refused by the run's own check: edge 0 -> 3's window's last 4 UI miss the tail's shape by 5.98 mV rms (limit 1 mV): the TX path still moves the response there | no |
| clock lines timed on the third edge of the replay instead of the fourth | - | code 63 at ss: 224.5, 223.1, 222.4 ps on edges 2, 3, 4 (the switched loads' gate nets still settle): the third edge is 0.7 ps further from the running line than the fourth | no |
| the lane over one PRBS7 period and 18 symbols (23 words, 184 symbols, 368 bits) instead of two periods (37 words) | about 0.62 of the lane's transient | 145 symbols compared (the row asks 127), 0 errors; but the worst sub-eye height at ss read 46.5 mV against 42.9 over 257 symbols: the period (127 symbols) is odd, so each period puts every pattern on another of the four phases' slicers, and one period shows each slicer about 36 symbols instead of 64, a kinder worst | no: reverted; the lane compares two periods |
| the lane's two periods as two segments side by side, words 0..21 and 16..36, each a run of its own (lane/run_lane.py, analyse.evaluate_segments: each stream symbol compared once, the eye pooled) | 43 words against 37 (about 16 % more CPU), about 0.6 of one run's wall | 257 symbols, 0 errors; but the worst sub-eye read 43.44 mV against one run's 42.32 at tt, 44.8 against 42.9 at ss: the second segment's compared symbols lay 40 symbols after its own start and carried it (docs/failures/lane-segments-history.md) | no: replaced by the next row |
| the same with the second segment from word 11 (words 0..25 and 11..36: its first compared symbol 112 after its start), at the slow corner only, where the sub-eye row binds; one period in one run of 22 words at tt and ff, whose lane rows are errors over 127 symbols, the model's agreement on the same symbols and stretch rows | at ss 52 words against 37 (about 40 % more) for 26 words of wall; at tt and ff 22 words against 37 | at tt a second segment from word 8 (104 symbols of history) put the pooled worst sub-eye within 0.21 mV of one run's; the model is compared with each segment's own pattern and start | yes |
| the clock part's 64 lines runs in two chains side by side (codes 0..31 and 32..63; docs/failures/clock-lines-cpu.md, 4.) | part clock 381 to 394 -> 259 to 271 s of wall at tt; its CPU 17 to 21 % higher on a loaded machine (two processes at once) | every delay the same to the bit | yes |
| the ZQ comparator's ramp with the 2 ps step only in windows around the clock edges, ngspice's own step control (at most 20 ps) between (docs/failures/zq_comparator-ramp-cpu.md) | the comparator transient 87.6 / 69.3 / 82.7 -> 27.5 / 28.5 / 26.6 CPU s at tt / ss / ff | every decision, offset and ZQ code the same | yes |
| the statistical eye's recursion over the bins that hold probability, short distributions stepped together (model/stateye.py), the chain's edges looked up at once (model/link.py) | the model's figures at tt 117 -> 17 CPU s | every figure the same to the bit (tests/test_model_stateye_fast.py) | yes |
| the mismatch bench's slicer decks with the 1 ps step only in windows around the clock edges and input steps, a 5 ps bound between, set by a bench device compiled by OpenVAF ($bound_step) | 11 to 13 % fewer iterations a fine decision (about 8 of the slicer stages' 66 CPU minutes, by the counts; the full bench not run) | 792 of 792 decisions the same at ss (24 slicers of seeds 1 and 2) | not merged: a compiled bench device at run time for a few per cent; the slicer and its bench are to be reworked (offset trim) |
| the training on the model with one DQ in the RTL (verif/train.py ndq=1) instead of eight | 59 -> 18 s at tt | the same codes and delay window at tt, but another threshold trace (the sequencer's steps end when all eight DQs are done) | no: the block stage trains the logic as it is built, eight DQs |
| the CTLE fault (tests/faults/rx_ctle_degeneration_decimal.patch) caught at the CTLE's own bench by the project's row ctle_boost_7ghz (rx_ctle's gain at 7 GHz less its DC gain, at least 5 dB, every corner) instead of by subeye_width, which reran bench blocks' whole block stage at ss | the fault's rerun: bench blocks at ss (18.8 CPU minutes in CI's run of 0acd8df) -> rx_ctle at three corners (about 45 CPU s); the spec check gains the row's three rx_ctle runs (about 45 CPU s) | no figure of a row moves; the bench's peak frequency is now the sweep point at the largest gain (so that a response without a peak gives a figure, not a failed measure): 7.106 / 5.910 / 8.544 GHz at tt / ss / ff (signoff sim rx_ctle of 968f112) against the slope's zero crossing 7.18 / 5.87 GHz before; with the patch the row reads 0.06 / -0.18 / -0.45 dB at tt / ss / ff on a patched copy (`signoff run --only =spec --items=ctle_boost_7ghz`: missed at all three), against 6.07 / 5.74 / 5.51 dB without | yes |
| the delay bench as a command bench (benches/run_delay.py): benches/delay.sp in parts side by side, at most one ngspice process a CPU (two parts on two CPUs, four from four on); each code's out edge followed down the chain from its own ck edge; stops 12 ps (was 30) after the code before's edge (docs/failures/delay-bench-cpu.md) | time points 63199 -> 62065 / 62348 / 62571 (one / two / four parts); CPU the same within the machine's noise (452 against 463 CPU s side by side at ss; the fault's 440 against 430); wall alone at ss 459 -> 282 s on two CPUs, about 110 s (the live part) with four parts | nothing: every printed figure, all 64 delays and the live ck0 periods the same at ss, with the planted fault and with wload = 2 | yes |
| the delay bench's codes as a chain of live code changes (each code from the code before's running state; or stop, alter and resume) | more, not less: through the code drivers' ramps the delay is still 2.04 ps off 3.15 ns after a change, against 0.7 ns a code from rest | each code's figure is the 4th ck edge from rest, and the line still settles there: code 31 reads 159.33 ps on it and 158.58 ps once running, so every delay would move by more than 0.05 ps | no |
| the clock lines from rest in two parts: a run-in at a 4 ps largest step to the last whole ps at least 107 ps before the timed edge, then the edge at the kit's 1 ps from every node there (.ic); the probe codes 0 and 63 one run as before (docs/failures/clock-lines-warm-start-cpu.md) | the lines' Newton iterations 68 to 70 % of before at tt / ss / ff; their CPU 295 / 228 / 319 -> 187 / 197 / 210 s (measure_clock alone, on a shared machine); about 17 to 21 of CI's 70 CPU minutes (an estimate) | path delays at most 0.0104 / 0.0127 / 0.0149 ps from before (codes 62, 31, 43); jitter_rms_s, the probe codes' slopes, the phase errors, the divider's parity and the range the same | yes |
| the clock lines from a warm start (the code before's running state, or live code changes in one transient) | about 0.3 of a run a code (a prototype at ss, codes 24 to 35) | the 4th edge from rest is not a settled line: delays 0.3 to 1.1 ps lower at ss, and 3.6 ps higher where a bit first turns on | no: it changes what is measured |
| the clock lines restarted from a neighbouring code's state, or split into two sections of the line | 0.35 to 0.55 of a run | 0.01 to 0.90 ps; the sections' delays do not add (1.11 ps) | no |
| the clock lines' operating point from the code before's solution (.nodeset), a looser reltol or vntol, KLU | nothing measurable | - | no |
| the mismatch bench's decks include only the subcircuits that each instantiates (mismatch/cells.py: one file a subcircuit, cut out of signoff's netlist and the mismatched copies), not the whole netlist and the 2.37 MB of copies (docs/failures/mismatch-bench-cpu.md) | about 0.13 CPU s a deck over 1524 decks, about 3.3 CPU minutes (paired runs of 80 decks); the whole bench alone at ss 62.9 -> 58.0 CPU minutes on the shared machine (its untouched nominal link moved by 61 s between the two runs) | nothing: 91 of 91 printed figures, every value of mismatch.json and all 13130 deck values the same | yes |
| the mismatch bench's ZQ decision decks with blocks/zq.py's windowed step (2 ps around the two clock edges, up to 20 ps between) | 71 decks 99.1 -> 61 to 64 CPU s | 4 of 71 decisions (each within a grid step of its flip): offsets by 0.5 mV | no |
| more slicers a mismatch deck | none: once a deck parses only its own subcircuits its fixed cost is about 0.01 CPU s, and a deck of several slicers steps at the union of their regenerations (3.1 CPU s a slicer alone, 3.5 in decks of 3, 4.2 in decks of 6) | - | no |
| job counts from the cores that the process may use (blocks/common.py cores(): os.sched_getaffinity; IPAM_JOBS's default, the mismatch bench's jobs, the delay bench's parts, make wireloads), never os.cpu_count() | under `taskset -c 0,1` the block stage ran min(4, 8) = 4 parts at once on 2 cores | nothing (the same simulations) | yes |

With all of these (the clock lines' change among them), blocks alone at ss_0p665V_100C took 12.4 CPU minutes (8.0
minutes wall), parts 507.5 CPU s (link 245, clock 223, slicer 28, dac 12); subeye_width 0.1424 UI (0.1429 before),
the trained delay code 35 (36), Zout and RLM unchanged. Without the clock lines' change the parts come to about 640
CPU s. The lane at ss_0p665V_100C over 368 bits (the trial above): 145 symbols compared, 0 errors, 3.5 CPU s a bit on
a shared machine (1325 s of wall for the transient).

A bench that finds its link unable to carry PAM4 at its codes (LinkNotPam4: the held levels do not rise) now stops
before the four link benches start (the held levels are taken first, a few CPU seconds), which a fault of the ZQ
path makes cheap.

## What CI costs now, on 2 cores and on 8
CI's run of a0d68a5 under `taskset -c 0,1` (a clean clone, ../shared beside it, an empty HOME, CI=true; nproc, every
job count and signoff's own core count said 2, so signoff ran two benches at a time; nothing else ran on those two
cores) ended SIGNOFF OPEN, exit 0, in **5685 s (94.8 minutes), 186.5 CPU-minutes**: make check and the set-up about
77 s, the spec check 5378 s (21 of 24 items, the flow's three open), the faults 230 s (4 of 4 caught). Every row's
figure and every code the same as in CI's run of 36c6afa (8 cores) to the digits printed. Against the limits of a
2-core machine: the wall is met (at most 100 minutes), the CPU is not (at most 180: 6.5 over).

Where it went (the benches' own printed CPU; wall from each run folder, each bench beside one other):

| bench | wall on 2 cores (minutes) | CPU |
|---|---|---|
| lane tt / ss / ff | 31.7 / 32.9 / 29.7 | block stage parts 534 / 537 / 544 CPU s; transient (start-up included) 804 / 1831 / 850 CPU s, 2.28 / 2.20 / 2.42 CPU s a bit |
| blocks tt / ss / ff | 7.3 / 10.4 / 6.9 | parts 481 / 536 / 485 CPU s |
| mismatch ss | 28.3 | 2972 CPU s: nominal link 457, ZQ part 520, coarse 281, locating 384, first codes 918, adaptations 87, rounds 84, final 202, the rest about 40 |
| delay ss | 7.4 | 432 CPU s (two parts side by side) |
| logic; rx_ctle at three corners | 2.6; 0.2 to 0.4 each | - |
| faults (four, two at a time) | 3.8 | the delay bench's rerun 346 CPU s (two parts, 187 s of wall) of it; the logic's 41 s, the ZQ comparator's 31 s (it stops at the held levels), the CTLE's 9 to 47 s a corner of wall |

About 88 CPU minutes are the three lanes (58 their transients), 59 the six block stages of benches blocks and lane
and 8 the mismatch bench's, 41 the mismatch bench's own decks, 13 the delay bench twice. The same decks cost about 1.5
times as much CPU with all 8 cores busy (the lane's transient 3.2 to 3.7 CPU s a bit in CI's run of 36c6afa against
2.2 to 2.4 here).

CI's run of the same commit on all 8 cores (a clean clone, the same set-up) ended the same way, every figure and code
the same: **1389 s (23.2 minutes), 159.4 CPU-minutes** (spec 1225 s, faults 104 s; the aim 30 minutes, at most 45).
Each bench there: lane tt / ss / ff 19.5 / 20.4 / 20.2 minutes (block stage parts 430 / 432 / 429 CPU s; transient
654 / 1416 / 702 CPU s, 1.86 / 1.70 / 1.99 CPU s a bit), blocks tt / ss / ff 8.9 / 8.6 / 8.7 (parts 446 / 431 /
428 CPU s), mismatch 19.0 (2764 CPU s: nominal link 433, ZQ part 377), delay 5.7 (four parts, 415 CPU s), logic
1.6. So the 2-core run's CPU is the larger one: the same decks cost 7 to 24 % more there (block parts 481 to 544
against 428 to 446 CPU s, the lane's transient 2.2 to 2.4 against 1.7 to 2.0 CPU s a bit, the mismatch bench 2972
against 2764 CPU s), where signoff's two benches at a time each run two or three ngspice processes, four to six on
two cores; and CI's run of 36c6afa, whose 343 CPU minutes ran about 12 processes on 8 cores, read the lane at 3.2
to 3.7 CPU s a bit. The CPU of a deck grows with the processes that take turns on a core, not with the machine's
size. Measured on one deck alone (the edge tails' deck of the 8-core run's blocks at tt_0p70V_25C, ngspice on core
3 by taskset, nothing else on that core): 6.83 CPU s alone, 10.02 CPU s each for three copies at once on the same
core (+47 %, the same results): processes that take turns on a core evict each other's working sets from its
caches.

## Still open
- 6.5 CPU minutes over 180 on two cores. The largest lever the runs above show (the deck above: +47 % at three
  processes a core): job counts that put one process on a core on two cores (the block stage's parts and the lane's segments one at a time, the mismatch bench's
  jobs at 1 beside another bench) would bring the decks' CPU there toward the 8-core run's 159 CPU minutes, at
  some cost in wall (a bench then leaves its core idle when it runs alone; the 2-core wall is 95 of 100 minutes):
  not run. Not done either, each with what it would cut: the delay bench's codes with the
  clock lines' run-in (the sweep's 64 codes from rest are about 70 % of its 432 CPU s; the lines' run-in took 30 % of
  their iterations at 0.015 ps, about 2 CPU minutes a run, twice in CI); the faults in the order of their length (the
  delay bench's rerun first, so that the short ones fill in beside it: wall only); the mismatch bench's fine ramps
  (first codes and final, about 19 CPU minutes), which the slicer's offset trim will change; the lane at ss as one
  run of 37 words instead of two segments of 26 (about 8.8 CPU minutes on two cores, but about 10 minutes more on
  the 8-core machine's longest path).
- The block stage is still paid seven times (benches blocks and lane at three corners, the mismatch bench's nominal
  link), about 10 CPU minutes each on two cores, because benches share no results: its two largest parts are the
  edge run (a single transient of about 230 CPU s) and the clock part (about 260 CPU s).
- The lane's transient is device evaluation (about 3000 BSIM-CMG devices at the 2 ps Gear cap; 3 ps stopped,
  docs/failures/lane-time-step.md).
- The clock lines and the delay bench time a line on its 4th edge from rest, which is not a settled line (0.3 to
  1.1 ps slower at ss than after ten periods, docs/failures/clock-lines-warm-start-cpu.md): a warm start would be
  cheaper and nearer the lane's running clock, but it changes what is measured, so it waits for a check against the
  lane.
