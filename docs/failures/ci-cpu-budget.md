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
| one ngspice process a core across the machine: every run_ngspice holding one of as many lock-file slots (flock) as the process has cores, shared by every bench on the same cores, so that two benches of two or three processes each put two processes, not four to six, on two cores | bench blocks at tt_0p70V_25C and at ff_0p735V_0C side by side on two CPUs (signoff sim, taskset -c 2,3, the work tree on 8395d0d): parts 489.1 / 477.4 CPU s, against 480.9 / 485.2 in CI's run of a0d68a5 on 2 cores (four to six processes on them) | nothing (the same simulations) | no: no CPU saved; reverted |
| the lane at ss_0p665V_100C as one run of 37 words (two PRBS7 periods, 592 bits) instead of two segments of 26 words side by side (words 0..25 and 11..36, 832 bits; lane/run_lane.py PERIODS_TWO) | the lane's transient at ss (start-up included) 1831.3 CPU s in CI's run of a0d68a5 on 2 cores (2.20 CPU s a bit) -> 1117.7 CPU s (1.89 a bit) in `signoff sim lane --corner ss_0p665V_100C` of 47718b9's work tree (taskset -c 4,5, beside other runs on the machine); at CI's 2.2 CPU s a bit about 1320 s, about 8.5 CPU minutes less; the transient's wall 1324 -> 1101 s in those two runs | every row's figure the same to the digits printed: 257 symbols, 0 errors, subeye_height 42.894 mV, height agreement 13.3762 %; the width agreement 14.4773 -> 14.4531 % (the limit 20), the lane's own sub-eye width 0.534566 -> 0.534016 UI, the low sub-eye 45.3123 -> 45.1831 mV, energy 0.148172 -> 0.148175 pJ a bit, the model's instants against the lane's 0.016 to 0.646 -> 0.017 to 0.649 ps: the symbols of the second segment now follow the stream's own history instead of a start of their own, and the worst sub-eye lies where the first segment and the one run are the same run (docs/failures/lane-segments-history.md) | yes |
| the planted fault tests/faults/clk_delay_swapped_weights.patch caught at clk_delay's own bench by the project's row clk_delay_carry_step (benches/clk_delay.sp at 14 codes, each carry of the binary weights 0 -> 1, 1 -> 2, 3 -> 4, 7 -> 8, 15 -> 16, 31 -> 32 and 47 -> 48; the smallest at least 0 ps at ss_0p665V_100C) instead of by delay_monotonic, which reran the delay bench | the fault's rerun: the delay bench at ss (346 CPU s in CI's run of a0d68a5 on 2 cores) -> clk_delay at ss (about 120 s of wall on one CPU beside other runs; 49 CPU s for the nine codes it had, alone); the spec check gains the row's run of clk_delay at ss (the same) | no figure of any row moves; the bench's own figures (delay_c0_ps 94.747, delay_c63_ps 218.64, range_ps 123.9, step_c31_c32_ps 1.5213, duty_pct, supplies, swing_min_pct 93.294) the same; carry_step_min_ps 1.4845 ps (1 -> 2) without the patch, -5.0733 ps (7 -> 8) with it on a patched copy (`signoff run --only =spec --items=clk_delay_carry_step`: missed) | yes |
| the mismatch bench's fine decks with the slicer's DAC part held at its code: the part's R-2R ladder as it is, its 14 code inverters (28 transistors that never switch in the deck) left out and their outputs held at the volts that the DAC's own operating point at that code gives (mismatch/search.py driven_part; docs/failures/mismatch-bench-cpu.md, the fine decks' DAC part) | the `thr` decks 1280.9 CPU s (293 decks, CI's run of 9648620 on 2 cores) -> 613.6 (run E: signoff sim mismatch at ss_0p665V_100C, six at once on six CPUs); 20 of them side by side with their transistor decks 3.82 -> 2.19 CPU s on the mean (0.57, the same 3720 time points); about 9.5 CPU minutes of CI on 2 cores (0.43 of the fine stages' 1318 CPU s) | nothing: every printed figure (threshold_error_mv 2.729, seed 2, phase 3, high) and every leaf of mismatch.json the same but the CPU ones, the same 1524 decks, all 10084 slicer decisions the same, all 2613 DAC and CTLE values the same to the digit | yes |
| the block stage's DAC part (blocks/dac.py: 128 operating points of rx_refdac with three slicers on its outputs) with option noopiter: each operating point starts at ngspice's gmin stepping, as 129 of its 129 did at tt and ff (128 at ss) after their first plain Newton solve (100 iterations from zero) had failed | the deck alone, with and without, side by side on two CPUs (CI's decks of 9648620): 19.1 / 18.6 / 23.2 -> 9.5 / 6.9 / 7.6 CPU s at tt / ss / ff; about 12 CPU s a block stage, seven in CI: about 1.4 CPU minutes | nothing: every printed value of the deck the same at the three corners, and measure_dac's thr_v the same to the bit as CI's params.json of 9648620 at each corner; not done in the mismatch bench's DAC decks, whose inverter outputs (13 digits) then moved by about 3e-10 V, for about 30 CPU s | yes |
| the mismatch bench's other decks (coarse, locating, fine, ZQ decision) and its DAC decks with option noopiter (each deck's operating point from gmin stepping on, as the DAC deck of the block stage above) | 18 decks of the four kinds of run E, each with and without side by side on CPUs 2 and 3: 33.4 against 31.3 CPU s, within the machine's noise (single decks moved both ways by up to 30 %); run E's 169 DAC decks 72.1 CPU s, again with noopiter 43.2 CPU s (four at a time) | the same decisions in the 18 pairs; in the DAC decks every inverter output (13 digits, the fine decks' held volts) moved by up to about 3e-10 V | no: nothing measurable in the transient decks, and the DAC decks' 30 CPU s would move the held volts, so the whole bench would have to be run again against them |
| the logic's eight DQs sampled by the model in one call a block (model/link.py: one waveform evaluation over the eight sequences instead of eight, verif/logic_bench.py's _block) | 4.0 -> 3.3 ms a block of eight calls (one process alone, the params of CI's run of 9648620 at tt), about 8.4 CPU s of a 26 CPU s training at tt | nothing: decisions and every field of each call's info the same to the bit over 300 random blocks at each corner, against the module as it was | no: about 1.5 CPU s a training for a second code path of the model's sampling |
| the lane's transient keeping only the vectors it writes (a `save` of the wrdata list) instead of every node | 75.55 -> 74.94 CPU s over the deck's first 1.5 ns at ss (two copies side by side on CPUs 6 and 7); memory 105 -> 52 MB | nothing (the written file the same to the byte) | no: no CPU saved |
| the block stage and the training of a corner run once in a sign-off run and read by the other benches of that corner (blocks, lane, the mismatch bench's nominal ZQ path, driver and link), keyed on every input to the byte, a lock file a result | bench blocks at tt run twice in a row with the results kept: 557 s of wall, then 31 s (32 CPU s); about 55 CPU minutes of CI's run on 2 cores (bench blocks' three block stages and trainings, the mismatch bench's nominal link) | nothing (every figure of the second run the same as the first's, its wall aside) | no: every figure comes from a simulation made in that run at that corner, nothing cached or copied from another run (What a design review of this slice reads), and benches share no results (Known here: signoff with this project); taken out before a CI run finished with it |

With all of these (the clock lines' change among them), blocks alone at ss_0p665V_100C took 12.4 CPU minutes (8.0
minutes wall), parts 507.5 CPU s (link 245, clock 223, slicer 28, dac 12); subeye_width 0.1424 UI (0.1429 before),
the trained delay code 35 (36), Zout and RLM unchanged. Without the clock lines' change the parts come to about 640
CPU s. The lane at ss_0p665V_100C over 368 bits (the trial above): 145 symbols compared, 0 errors, 3.5 CPU s a bit on
a shared machine (1325 s of wall for the transient).

A bench that finds its link unable to carry PAM4 at its codes (LinkNotPam4: the held levels do not rise) now stops
before the four link benches start (the held levels are taken first, a few CPU seconds), which a fault of the ZQ
path makes cheap.

## What CI costs now, on 2 cores and on 8
CI's run of 94bb7d9 under `taskset -c 0,1` (2026-12-21; a clean clone, ../shared beside it, an empty HOME,
CI=true; nproc, every job count and signoff's own core count said 2; nothing else ran on the machine) ended SIGNOFF
OPEN, exit 0, in **5101 s (85.0 minutes), 166.2 CPU-minutes** (the limits there: 100 minutes, 180 CPU-minutes): make
check and the set-up about 90 s, the spec check 4906 s (22 of 25 items, the flow's three open), the faults 109 s (4 of
4 caught). The spec check's table and values files are the same, byte for byte, as those of CI's run of 9648620 on 2
cores: every row's figure and every code the same.

Where it went (the benches' own printed CPU; wall from each bench's log times, read during the run: its last write,
and the end of the bench before it in its slot of two; each bench beside one other), against CI's run of 9648620 on
2 cores:

| bench | wall on 2 cores (minutes) | CPU | in CI's run of 9648620 |
|---|---|---|---|
| lane tt / ss / ff | 24.1 / 33.6 / 26.9 | block stage parts 535 / 523 / 563 CPU s; transient (start-up included) 842 / 1252 / 797 CPU s, 2.39 / 2.12 / 2.26 CPU s a bit (352 / 592 / 352 bits) | parts 424 / 416 / 520; transient 846 / 1332 / 912 |
| blocks tt / ss / ff | 6.5 / 7.2 / 8.4 | parts 442 / 478 / 430 CPU s | 562 / 535 / 449 |
| mismatch ss | 25.8 | 2650 CPU s: nominal link 493, ZQ part 515, coarse 326, locating 377, first codes 600, final 106, rounds 91, adaptation 91; its own decks 1851 | 3354: 570, 449, 304, 498, 1134, 184, 74, 98; decks 2497 |
| delay ss | 8.2 | 490 CPU s (two parts) | 465 |
| logic; clk_delay at ss; rx_ctle at three corners | 2.5; not timed (their run folders were copied without their times) | - | 3.9; 2.4; 0.3 each |
| faults (four, two at a time) | 1.8 | - | 2.4 |

The two cuts of this run (the table above: the mismatch bench's fine decks with their DAC part held at its code,
about 9.5 CPU minutes by the pairs of decks; the block stage's DAC part with noopiter, about 1.4) account for 11 of the
14.4 CPU minutes less; the machine gave the rest (the same decks' CPU moved as before: the block stage's parts 430
to 563 CPU s within this run, against 416 to 563 in 9648620's).

CI's run of the same commit, 94bb7d9, on all 8 cores (a clean clone, the same set-up, nothing else running) ended
the same way, the spec check's table and values the same to the byte as on 2 cores: **1884 s (31.4 minutes), 158.5
CPU-minutes** (spec 1706 s, faults 106 s; the aim 30 minutes, at most 45). Each bench there (wall from its run
folder's times): lane tt / ss / ff 21.3 / 28.4 / 22.4 minutes (block stage parts 438 / 432 / 451 CPU s; transient
742 / 1184 / 800 CPU s, 2.11 / 2.00 / 2.27 CPU s a bit), blocks tt / ss / ff 9.4 / 9.2 / 9.2 (parts 462 / 450 / 446),
mismatch 19.2 (2727 CPU s), delay 5.5 (four parts, 405 CPU s), logic 2.2, clk_delay 1.8, rx_ctle 0.2 a corner. The
lane at ss is the longest path, as in 9648620's run (27.0 minutes there).

## Before: CI's runs of 9648620, on 2 cores and on 8
CI's run of 9648620 under `taskset -c 0,1` (a clean clone, ../shared beside it, an empty HOME, CI=true; nproc, every
job count and signoff's own core count said 2; nothing else ran on the machine) ended SIGNOFF OPEN, exit 0, in
**5535 s (92.3 minutes), 180.6 CPU-minutes**: make check and the set-up about 80 s, the spec check 5324 s (22 of 25
items, the flow's three open), the faults 145 s (4 of 4 caught). Every row's figure is the same as in CI's run of
a0d68a5 as far as that run's figures are on record here (the README's, and to the digits printed subeye_height
42.894 mV, subeye_width 0.16388 UI, Zout 46.159 / 50.689 ohm, delay range 125.89 ps, threshold_error 2.729 mV), but
for the model's width agreement at ss, 14.453 % (14.477 %: the lane at ss in one run), and the new row
clk_delay_carry_step, 1.4845 ps. Against the limits of a 2-core machine: the wall is met (at most 100 minutes), the
CPU is not (at most 180: 0.6 over).

Where it went (the benches' own printed CPU; wall from each run folder, each bench beside one other), against CI's
run of a0d68a5 on 2 cores:

| bench | wall on 2 cores (minutes) | CPU | in CI's run of a0d68a5 |
|---|---|---|---|
| lane tt / ss / ff | 22.3 / 32.5 / 27.2 | block stage parts 424 / 416 / 520 CPU s; transient (start-up included) 846 / 1332 / 912 CPU s, 2.40 / 2.25 / 2.59 CPU s a bit (352 / 592 / 352 bits) | parts 534 / 537 / 544; transient 804 / 1831 / 850 (832 bits at ss) |
| blocks tt / ss / ff | 8.9 / 7.7 / 9.1 | parts 562 / 535 / 449 CPU s | 481 / 536 / 485 |
| mismatch ss | 31.3 | 3354 CPU s: nominal link 570, ZQ part 449, coarse 304, locating 498, first codes 1134, final 184 | 2972: 457, 520, 281, 384, 918, 202 |
| delay ss | 8.0 | 465 CPU s (two parts) | 432 |
| logic; rx_ctle at three corners; clk_delay at ss | 3.9; 0.3 each; 2.4 | - | 2.6; 0.2 to 0.4; - |
| faults (four, two at a time) | 2.4 | the delay line's now at clk_delay (95 s of wall), the logic's 47 s, the CTLE's 42 s, the ZQ comparator's 32 s | 3.8 (the delay bench's rerun 346 CPU s, 187 s of wall) |

The two cuts of this run took out about 10 CPU minutes of work (the lane at ss: 1831 -> 1332 CPU s for its
transient, 8.3 minutes; the delay fault: the delay bench's rerun of 346 CPU s -> a clk_delay run at ss of 95 s of
wall, less the spec check's own clk_delay run of 2.4 minutes of wall beside the mismatch bench, about 2 minutes net),
and the same decks cost more elsewhere in it: the block stage's four parts, the same simulations at each corner, took 416
to 424 CPU s in the two lanes that ran first (22:08 to 22:16, the four part processes of two benches on two cores),
520 to 563 in the benches after (lane ff, blocks tt and ss, the mismatch bench's nominal link), 449 in blocks ff, and
the mismatch bench's own decks 2497 CPU s against 2219. So the CPU of a deck on this machine moves by 15 to 30 %
with when it runs, and the 0.6 CPU minutes over 180 lie well inside that.

What it does not move with: how many processes take turns on a core. Bench blocks at tt_0p70V_25C and at
ff_0p735V_0C side by side on two CPUs, with at most one ngspice process a core (the lock-file slots of the table above, taskset -c 2,3),
took 489.1 / 477.4 CPU s for their parts; in this CI run the two lanes' block stages, four ngspice processes on two
cores, took 424 / 416, and in CI's run of a0d68a5 the parts took 481 to 544. The one deck measured before (the edge
tails' deck: 6.83 CPU s alone on a core, 10.02 s each for three copies on it) had three processes on one core; what a
deck costs here follows what runs on the other cores and the machine's own load as much. benches/clk_delay.sp's nine
codes at ss_0p665V_100C (ngspice alone in each case but for the runs named; a lane bench ran on CPUs 4 and 5
throughout): 48.0 CPU s alone on CPU 6, 61.0 beside a copy on CPU 2, 81.9 beside the carry deck on CPU 7, 62.1
alone on CPU 0, 67.9 beside a copy on CPU 1, 49 once under signoff sim on CPU 6.

CI's run of the same commit, 9648620, on all 8 cores (a clean clone, the same set-up, nothing else running) ended
the same way, every row's figure and code the same as on 2 cores (the spec check's table and values the same to the
byte): **1802 s (30.0 minutes), 165.6 CPU-minutes** (spec 1620 s, faults 101 s; the aim 30 minutes, at most 45).
Each bench there: lane tt / ss / ff 21.5 / 27.0 / 22.1 minutes (block stage parts 437 / 432 / 429 CPU s; transient
750 / 1096 / 796 CPU s, 2.13 / 1.85 / 2.26 CPU s a bit), blocks tt / ss / ff 9.2 / 9.0 / 9.2 (parts 445 / 426 / 432),
mismatch 21.2 (3223 CPU s: nominal link 453, ZQ part 555, its own decks 2460), delay 5.7 (four parts, 435 CPU s),
logic 2.0, clk_delay 2.1; the faults: the delay line's 98 s of wall, the logic's 50, the ZQ comparator's 34, the
CTLE's 23. The lane at ss in one run is now the longest path (27.0 minutes against 20.4 as two segments in CI's run
of a0d68a5 on 8 cores, 23.2 minutes in all then).

CI's run of a0d68a5 on 2 cores, for the record: SIGNOFF OPEN, exit 0, 5685 s (94.8 minutes), 186.5 CPU-minutes (spec
5378 s, faults 230 s); on 8 cores 1389 s (23.2 minutes), 159.4 CPU-minutes, every figure and code the same as on 2.

CI's run of 0c21c77 (the lean logic: one threshold-adaptation engine for the eight DQs; rx_term's fifth trim leg)
on 8 cores, a clean clone, nothing else running: SIGNOFF OPEN, exit 0, **3433 s (57 minutes) and 302.0 CPU-minutes**
(spec 2823 s, faults 460 s) against 1884 s and 158.5 in CI's run of 94bb7d9 on the same 8 cores. Where it went:
- The machine: the same ngspice decks cost 1.5 to 1.9 times their CPU of 94bb7d9's runs. The lane's deck at tt does
  the same 30268 Newton iterations at about 35 ms each, 1181 CPU s against 742 (3.35 CPU s a bit against 2.11); the
  mismatch bench's ZQ part 955 CPU s against 515, its slicers' stages 2859 against about 1590; bench rx_ctle at ss
  alone on the idle machine 23.4 CPU s against about 15 (the toml's figure). The fifth trim leg costs no iteration:
  the tt lane's deck over its first 2 ns with and without the leg (the leg's resistor and switch taken out of a copy
  of the run's cells.spice), 4525 and 4524 iterations, 1141 time points each.
- The logic's training on the model is longer: the shared engine adapts the eight DQs one after the other, so a
  training of eight DQs on the model takes about 14,000 words (153 s at ss in the lane) against about 4,000 (about
  60 s); the logic bench takes 7.5 minutes against 2.2, and its fault (the thermometer decode) reruns it. Together
  about 20 of the 143 CPU-minutes more.
On a machine of 2 cores as slow as this one was, 300 CPU-minutes cannot fit CI's 120 minutes. CI's run of the same
commit under `taskset -c 0,1` (a clean clone, nothing else running, started at 12:45) had not ended when it was stopped at
14:57, 132 minutes in, for the end of the day's work: the spec check had finished the lane at tt / ss / ff (ended 40 / 57 / 85
minutes after the run's start, two benches at a time; the transient 1331 / 1995 / 1371 CPU s, 3.78 / 3.37 /
3.89 CPU s a bit; the block stage's parts 757 / 768 / 904 CPU s), bench blocks at the three corners (14.4 / 14.2 /
20.8 minutes), the delay bench (930 CPU s, 16 minutes) and the logic bench (8.6 minutes); every figure that these
eight runs print, CPU and times aside (126 a lane, 142 a blocks run, 7 and 3), is the same as on 8 cores; the mismatch bench was 28 minutes in (its nominal link done), rx_ctle and clk_delay
and the faults check not begun. It was stopped with the work, so it gives no verdict and no total. What the flow
adds comes on top of it.

## CI's runs of 2097815, under `taskset -c 0,1` and on 8 cores
Two cuts against 0c21c77, neither of which moves a figure:
- Bench blocks stops after the driver's figures when the logic's ZQ calibration on the model fails (blocks/run.py:
  the logic's sequencer stops at a failed step, so no threshold or delay code would be trained; no link is measured
  and no model figure printed, so the model's rows have no figure and fail; bench lane fails). The ZQ fault
  (tests/faults/zq_comparator_crossed_taps.patch, caught by zout_max) used to run the whole block stage at ss after
  the calibration had failed (720 CPU s of parts in CI's run of 0c21c77, its blocks run 456 s of wall on 8 cores):
  it now ends after the ZQ path, the loop and the driver, 71 s of wall in the 2-core run below.
- model/link.py's sampling, the training's model (verif/logic_bench.py calls it 38,856 times in a training of eight
  DQs at tt: 83 of the 101 s that cocotb's profiler counted in Python, of a training of 147 s of wall under it): the levels' check by their range
  where they are integers (np.isin before), np.maximum / np.minimum for np.clip, index arrays of the time array's
  shape used as they are (np.broadcast_to before), the levels checked once a call. The same values to the bit:
  3000 random calls a corner (tt, ss, ff, the params of CI's run of 0c21c77; levels of 1 to 119 symbols, integer and
  float, seeded and not, every from_row) gave equal decisions and every info array equal, NaNs in place; the
  waveform and the chain equal; the same levels refused. 4.24 -> 3.02 s for those 3000 calls at tt (3.96 -> 2.82 at
  ss), alone on one core; a whole training of eight DQs at tt on CI's params of 0c21c77, alone on CPU 7: 114.4 s
  wall, its result file the same, key by key, as that of a run with the old module (which ran under the profiler,
  so its time is not a comparison).

CI's run of 2097815 under `taskset -c 0,1` (2026-12-21, started 16:24; a clean clone, ../shared beside it, an empty
HOME, CI=true; nothing else ran on the machine) ended SIGNOFF OPEN, exit 0, in **8990 s (149.8 minutes), 291.1
CPU-minutes**: the set-up and make check about 160 s, the spec check 8516 s (22 of 25 items, the flow's three
open), the faults 316 s (4 of 4 caught). Its spec table and values file are the same, byte for byte, as those of
CI's run of 0c21c77 on 8 cores, and every figure that each bench prints (CPU and times aside) is the same. Against
a machine of 2 cores, the limits (120 minutes, about 180 CPU-minutes) are missed by 30 minutes and by about 110
CPU-minutes. Where it went (the bench's end from its command.log's time, two benches at a time):

| bench | from - to (minutes after the start) | CPU as the bench prints it |
|---|---|---|
| lane tt / ss | 2 - 41 / 2 - 55 | block stage parts 827 / 820 CPU s; transient 1242 / 1909 CPU s (3.53 / 3.22 CPU s a bit); training 108 / 115 s of wall (14,007 / 14,462 words) |
| lane ff | 41 - 88 | parts 864; transient 1427 (4.05 a bit); training 106 s |
| blocks ss / tt / ff | 55 - 69 / 69 - 82 / 82 - 99 | parts 830 / 827 / 813; training 123 / 115 / 222 s; the bench 828 / 801 / 1028 s of wall |
| delay ss | 88 - 100 | 839 CPU s (two parts side by side, 715 s of wall) |
| logic | 100 - 108 | 470 s of wall (ten cases) |
| mismatch ss | 99 - 144 | 4689 CPU s: nominal link 709, ZQ part 900, coarse 502, locating 760, first codes 936, final 373, rounds 235, adaptation 194 |
| rx_ctle three corners, clk_delay ss | 108 - | about 1 and 2 minutes |
| faults (four, two at a time) | 144 - 150 | the ZQ fault 71 s of wall, the logic's 165 s |

So at today's speed of this machine the 2-core CI is the lanes (about 128 CPU-minutes with their block stages and
trainings, added up from the printed parts, transients and trainings' walls), bench blocks (about 56, the same
way), the mismatch bench (78), the delay bench (14) and the rest (about 15: the logic bench, the faults, rx_ctle,
clk_delay, make check). The block stage,
paid six times at 13.5 to 14.5 CPU minutes (and once more as the mismatch bench's nominal link), is the largest
part that is not a lane's transient; the clock part is half of it.

CI's run of the same commit on all 8 cores (started 19:00, after the 2-core run had ended; a clean clone, the same
set-up, nothing else running) ended the same way, its spec table and values the same to the byte: **3247 s (54.1
minutes), 288.9 CPU-minutes** (spec 2916 s, faults 194 s <- 460 in 0c21c77's run; the aim 30 minutes, at most 45:
missed by 9 minutes) against 3433 s and 302.0 CPU-minutes for 0c21c77. Each bench ended (its command.log's time, in
minutes after the spec check's start at about 19:03): delay 10 (797.5 CPU s, four parts), logic 17 (434 s of
wall), blocks 18 at each corner (parts 795 to 804 CPU s; the whole training 161 to 177 s of wall), mismatch 34 (4809 CPU
s), lane tt / ff / ss 37 / 40 / 48 (parts 794 / 805 / 792; transient 1197 / 1342 / 1836 CPU s, 3.40 / 3.81 / 3.10
CPU s a bit; training 161 / 167 / 170 s). The lane at ss is the longest path, as before.

## The flow, and CI's run of e07786b on 8 cores
The bench flow (flow/run.py) takes the logic through the stock OpenROAD flow: one DQ hardened, placed eight times
under the top. Its cost, from the runs that closed it (outside CI, beside other work on the machine, 2026-12-21):
- the block alone (about 7,200 placed cells) on 2 cores (`taskset`, NUM_CORES = 2): about 40 minutes of wall and 70
  CPU minutes, the detailed router 29 minutes (3,290 CPU s: two passes over every tile of about 8.5 minutes each,
  then a few short ones), global routing 3.6; on 8 cores (nothing else running) 16 minutes of wall and about 66
  CPU minutes (the detailed router 10);
- the top (about 10,000 placed cells and the eight macros) on 8 cores, to the end of global routing: 18 minutes
  (global placement 5.6, global routing 3.9); its detailed routing was not run to the end outside CI;
- a stop at the first failing stage (the layout's fault, tests/faults/flow_sdc_period_in_ns.patch): 142 s of wall
  and 167 CPU s on 2 cores, after the block's floorplan.
So on 2 cores the flow alone is over an hour and about 150 CPU minutes, which CI's 2-core budget cannot hold beside
the 291 CPU minutes of the rest (CI's run of 2097815 above); the flow's aim of 15 minutes on 2 cores would need
about a fifth of today's routed cells (the cell aim of about 1,500 a DQ).

CI's run of e07786b on all 8 cores (a clean clone, ../shared beside it, an empty HOME, CI=true, nothing else
running; started 00:40 on 2026-12-22) had not ended when this note was written (01:56): the bench flow started
16 minutes after the spec check (the benches run a few at a time), its block took 22 minutes of wall beside the
lanes and the mismatch bench (the same figures, stage by stage, as the runs above on 4 and 8 cores), the top 27
minutes from its synthesis to the start of its detailed routing (global placement, the clock tree and global
routing), and its detailed router's first pass left 5,517 violations after about 4 minutes (the block's: about
1,600). So with the flow CI on 8 cores takes well over an hour, against 54 minutes without it in 2097815's run
and the limit of 45; under `taskset -c 0,1` CI was not run with the flow (at about 440 CPU minutes it would take
about 3.7 hours).

## Still open
- CI on 2 cores: 149.8 minutes and 291.1 CPU-minutes in CI's run of 2097815 under `taskset -c 0,1` (above), against
  120 minutes and about 180 CPU-minutes, before the flow adds its own (about 150 CPU minutes on 2 cores, an estimate: the block's 70
  measured, above, and the top's about as much); the machine's speed moves it by a factor of up
  to about 1.9 (the same decks' CPU in 94bb7d9's runs against 0c21c77's). The cuts below are each a few CPU-minutes;
  what would close the gap is in the block stage's clock part (half of the stage, paid seven times: the lines' warm
  start, last item) and the training's length under the shared engine (the whole training of eight DQs about 110 s
  of wall at tt on 2 cores, 14,007 words; each of benches blocks and lane runs the ZQ step alone first and then the
  whole training, which runs ZQ again: the ZQ step alone 4,448 words at tt (4,903 ss, 3,993 ff), so 18,455 words a
  bench at tt).
- Before 0c21c77: the margin on 2 cores: 166.2 CPU minutes in CI's run of 94bb7d9 against 180, about 8 %; the same decks' CPU moved by
  15 to 30 % with when they ran within one run, and whole runs of the same work by about 9 %: CI's run of be1bc09
  under `taskset -c 0,1` (94bb7d9 with these notes and a change of mismatch/cells.py that runs the same decks; a clean
  clone, nothing else running) took 4697 s and 152.1 CPU minutes (spec 4444 s, faults 182 s), its table and values
  the same to the byte as 94bb7d9's. Not done, each with what it would cut on two cores: the mismatch bench's ZQ
  decision decks with blocks/zq.py's windowed step (about 2.5 CPU minutes; 4 of 71 decisions moved by a grid step in
  the trial above, so the ZQ offsets under mismatch move by 0.5 mV: a change of what is measured, to be said so); the
  delay bench's codes with the clock lines' run-in (about 1.5 to 2 CPU minutes; delays move by up to 0.015 ps, and the
  bench's one deck a part would become two decks a code); the mismatch bench's other decks from gmin stepping on
  (option noopiter: 18 decks of four kinds side by side with and without, 33.4 against 31.3 CPU s, within the
  machine's noise, the same decisions; its 169 DAC decks of run E 72.1 CPU s, again with noopiter 43.2 CPU s four at a
  time, but their inverter outputs then move by about 3e-10 V); the fine ramps
  with the 1 ps step in windows only (about 1 CPU minute now that the DAC part is held).
- The block stage is still paid seven times (benches blocks and lane at three corners, the mismatch bench's nominal
  link), 7 to 9.5 CPU minutes each on two cores in 94bb7d9's runs and 13.5 to 14.5 in 2097815's, because benches
  share no results: its two largest parts are the edge run (a single transient of about 180 to 250 CPU s then, 360
  to 375 now) and the clock part (about 190 to 270 CPU s then, 395 to 415 now).
- The lane's transient is device evaluation (about 3000 BSIM-CMG devices at the 2 ps Gear cap; 3 ps stopped,
  docs/failures/lane-time-step.md). Keeping only the written vectors saves no CPU (the row above).
- The clock lines and the delay bench time a line on its 4th edge from rest, which is not a settled line (0.3 to
  1.1 ps slower at ss than after ten periods, docs/failures/clock-lines-warm-start-cpu.md): a warm start would be
  cheaper and nearer the lane's running clock, but it changes what is measured, so it waits for a check against the
  lane.

## One run a corner: the driver's and the model's figures in bench lane
The rows of the driver (zout_min, zout_max and their stretch rows, rlm, rlm_stretch) and of the model's sub-eye width
(subeye_width, subeye_width_stretch) now read bench lane's figures (lane.zout_min_ohm, lane.zout_max_ohm, lane.rlm,
lane.subeye_width_ui; the locked limits name them so). Bench lane prints blocks/run.py's step 5 (the driver at the ZQ
codes, and frozen over supply and temperature) right after the ZQ loop, as bench blocks did, and works out step 6 (the
model's figures, Python) in a thread beside its transient (ngspice processes); no row names bench blocks, so
`signoff run` no longer runs it, and the block stage is paid once a corner (four times in all with the mismatch bench's
nominal link, seven before). The lane's own worst sub-eye width on transistors is printed as lane_subeye_width_ui (the
name subeye_width_ui is the model's). A name that two steps of one run print is an error (blocks/run.py
print_figures, merge_figures). A ZQ calibration that fails stops bench lane after the driver's figures, before the
link and the transient, as it stopped bench blocks: the ZQ fault (tests/faults/zq_comparator_crossed_taps.patch)
now reruns bench lane at ss_0p665V_100C, which printed zout_max_ohm = 66.4886 (row zout_max missed, the fault caught)
and stopped 25 s after its start (`signoff run signoff/ipamdqslice.toml --only faults
--items=zq_comparator_crossed_taps` of the work tree with the change, before 65fc7f2 committed it, under `taskset -c 0,1`; that run's clean
rerun of the other faults' rows was stopped, unfinished, once the ZQ fault's lane had ended).

Bench lane at tt_0p70V_25C on 2 cores with the change (`signoff sim signoff/ipamdqslice.toml lane --corner
tt_0p70V_25C` of the same work tree under `taskset -c 0,1`, 2026-12-22, other runs on other CPUs): the block stage and
training 214 s of wall (blocks_wall_s), the transient 429 s of wall and 440 CPU s (1.25 CPU s a bit over 352 bits:
the machine, not the deck, moved since CI's run of 2097815, whose tt transient took 3.40 CPU s a bit), the model's
figures beside it; every row's figure the same as in CI's run of 2097815 at tt to the digits that the README gives
(Zout 47.2 / 50.5 ohm, RLM 0.982, the model's sub-eye width 0.282 UI, the lane's sub-eye height 43.6 mV, the model's
agreement 8.0 / 5.4 %, 0.166 pJ/bit, 137 symbols, 0 errors; delay code 18, the DAC codes 35 / 61 / 87).

## The flow on 2 cores (flow/run.py with the pins beside the macros, the cells padded, the block at 40 %)
CI's run of d5501ca on 8 cores took the bench flow 80 minutes and 373 CPU-minutes; on 2 cores the block alone took
34 minutes (its detailed router 26.4) and the top's router would have taken about two hours more. The aim was the
block and the top within 20 minutes of wall on 2 cores with the rows met (the worst setup and hold slack >= 0 over
the slow and fast corners at both levels, 0 violations left by the detailed router). It is not reached: the top's
detailed router alone takes longer than that (below).

### How it was measured
The run that names the result: flow/run.py at 617cc2f (the configs as committed; the RTL as in d5501ca) under
`taskset -c 6,7` (NUM_CORES 2, started 10:16 on 2026-12-22, CPUs 4 and 5 idle; other work on CPUs 0 to 3):
- block (7,590 cells placed, 49.3 um square): synthesis 15 s, floorplan 23 s (its clocks' setup +114.3 ps, hold
  +28.7), placement 64 s (setup +36.1 ps), clock tree 20 s (setup +49.0, hold +22.2), routing 9.3 minutes (global
  routing 29 s with pin access 7 s; detailed routing 8.7 minutes, 17.0 CPU-minutes: pin access 7 s, passes 1,567
  (2.97 minutes), 117 (3.33), 122 (1.35), 2 (0.70), 0), setup +20.2 ps and hold +20.0 after routing, 0 violations;
  finish 36 s (setup +43.6 ps, hold +26.9); the abstract 14 s: the block in 12.3 minutes.
- top (15,961 cells placed with the eight macros, 245.2 x 159.1 um): synthesis 28 s, floorplan 41 s (the clocks'
  setup +89.9 ps), placement 2.6 minutes (global placement 87 s; setup -1.3 ps, not judged there), clock tree 42 s
  (setup +25.7 ps, hold +12.7), global routing 62 s (pin access 8 s; 281,060 um; setup +33.4 ps, hold +29.6 after
  its repair), then the detailed router: pin access 8 s, its first pass 14.8 minutes (29.4 CPU-minutes, 10.0 GB
  peak) with 4,827 violations left (CI's run on 8 cores: 5,517; 1,686 of them eolKeepOut on M2, 542 Recheck and 431
  shorts on M2), its second pass 16.3 minutes (32.4 CPU-minutes, 11.0 GB
  peak) with 1,156 left (CI's: 1,096); its third pass began 50.5 minutes after the run's start. The run ended at
  11:07, 30 % into that pass (1,033 violations by then), when the shell that had started it ended (not the flow,
  nor a check of its own): it gives no final slack and no total. The run of the committed flow alone on 2 cores
  (next section) does.

The trials before it ran flow/run.py's stages (the stock flow, NUM_CORES 2) under `taskset` to two cores of this
machine, two trials at a time on CPUs 4,5 and 6,7 while other work ran on CPUs 0 to 3, each from a copy of the tree;
a trial of the top alone took the block's views from an earlier trial. A time is the flow's own "Elapsed" figure of
a step (wall; CPU is user + system); a trial that could no longer meet its rows, or whose answer was already known,
was stopped, so several tops have no router figures past their first pass.

### Where the time goes
- The block's detailed router makes two full passes over the die and a few short ones, whatever its density: the
  first pass leaves 1,460 to 1,680 violations (eolKeepOut and Recheck on M2 at the cells' pins, shorts and spacing on
  M2 and M3), the second (every tile again, at another offset) 120 to 165, then 76 to 107, 0 to 2, 0. Each full pass
  takes 2.7 to 3.2 minutes on 2 cores (5.5 to 6.2 CPU-minutes) for about 7,150 cells. Without padding the router's
  pin access, which runs twice (global routing, then detailed routing), takes 48 to 54 s each time.
- The top's detailed router is the largest cost. Its die (about 245 x 159 um) is 16 times the block's and its
  global routes 5 to 7 times as long (281,060 um over 15,961 nets in f1 below, against 39,927 um in the block), most
  of them the DQs' decisions, references and codes into thr_adapt in the band (48 + 32 + 84 wires a DQ) and the
  register bus and thr_adapt's writes out to all eight macros. Its first pass alone takes about 12 minutes on 2
  cores (f1: 60 % of the tiles in 7.1 minutes, 2,092 violations by then); the tiles over the middle of the macro rows
  are the slow ones.
- The stages before routing are short on 2 cores: synthesis 15 to 25 s a level, the floorplan 20 to 30 s, the
  block's placement 50 s and clock tree 17 to 21 s; the top's global placement 0.9 to 2.4 minutes, its clock tree 35
  to 64 s, its global routing about 1 minute (4.1 minutes when its repair chased -23 ps).

### Tried, and kept or left
Block (each a whole block on 2 cores; "passes" are the detailed router's violations after each pass):

| change | time | what it moved | kept |
|---|---|---|---|
| CORE_UTILIZATION 30, PLACE_DENSITY 0.45 (45 and 0.60 before), pins by the placer (trial b30) | block 748 s of steps, 1,328 CPU s (CI's 2-core run of the committed config: 34 minutes); global routing 68 s, detailed routing 476 s (pin access 48 s; passes 1,592 / 127 / 76 / 2 / 1 / 1 / 0, the first two 2.8 and 3.1 minutes) | setup after global routing +27.5 ps, at the end +56.3 (slow), hold +20.9 (fast); 7,152 cells; block 56.6 um square | as a measure: density moves the first pass little |
| CORE_UTILIZATION 35, PLACE_DENSITY 0.50 (b35) | first pass 2.8 minutes | 1,473 violations after it (stopped there) | - |
| CORE_UTILIZATION 40, PLACE_DENSITY 0.60, a site of padding each side of every cell (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT / _DETAIL_PLACEMENT 1), the slice's ports on the lower edge and the rest on the upper (flow/dq_lane/pins.tcl) (p40) | 649 s, 1,140 CPU s; global routing 27 s, detailed routing 485 s (pin access 7 s each time; passes 1,520 / 163 / 86 / 2 / 2 / 0) | setup +22.6 ps after global routing, +52.4 at the end, hold +26.6; 49.3 um square | yes |
| the same without padding (c1) | 791 s, 1,415 CPU s; global routing 75 s, detailed routing 580 s (pin access 54 s each time; passes 1,682 / 160 / 97 / 1 / 1 / 0) | setup +36.5 / +58.8, hold +24.9 | no: padding saves about 95 s of pin access |
| the ports to thr_adapt (raw, raw_valid, exp_bits, locked) with half of the word period outside instead of 30 % (flow/dq_lane.sdc; a tighter budget for the block) (f1) | 684 s, 1,205 CPU s | block setup +43.6 ps at the end, hold +26.9; the top's +33.4 ps after global routing against -8.2 without (c1) | yes |

Top (on one of the blocks above):

| change | time | what it moved | kept |
|---|---|---|---|
| each DQ's ports to its slice and its mission words on the die's edge beside its macro, the upper row mirrored (MX), the rest on the left and right edges (flow/run.py pins_tcl, PRE_IO_PLACEMENT_TCL), on b30's block whose pins the placer spread (tA) | global placement 143 s (7.7 minutes on 8 cores in CI), clock tree 64 s, global routing 243 s | setup -43.9 ps after the clock tree, -22.9 after global routing (raw_valid of g_dq[7], 462 ps after the macro's clock pin, into thr_adapt's sums): fails; 19,193 cells | the pins yes; the block's must face the same way |
| the same with the block's pins on its two edges (p40's block) (tB) | global placement 112 s, clock tree 41 s, global routing 116 s (pin access 57 s); first pass 40 % of the tiles in 5.1 minutes, 1,033 violations by then (stopped) | setup +4.6 ps after the clock tree, +22.1 after global routing, hold +25.1; 17,570 cells; 283,468 um of global routes | yes |
| the top's ports unbuffered (DONT_BUFFER_PORTS 1) (c1, on an unpadded block) | global placement 97 s, global routing 117 s | 15,955 cells (-1,615); setup -0.2 ps after the clock tree, -8.2 after global routing (raw[4] of g_dq[0], 552 ps after the macro's clock pin, into a vote): fails | yes, with the block's tighter budget above |
| the top's cells padded as the block's (f1) | global routing 57 s (pin access 7 s, 55 to 57 s before), detailed routing's pin access 8 s | setup +25.7 ps after the clock tree, +33.4 after global routing, hold +29.6; 15,961 cells; 281,060 um; first pass 60 % in 7.1 minutes (stopped for the final run) | yes |
| RTL: each DQ gives thr_adapt its decisions and codes of the served threshold only (thr_sel; 16 + 28 wires a DQ instead of 48 + 84) (r1t) | - | setup -168.2 ps after the clock tree: thr_adapt's t, the DQ's choice of the decisions and the votes in one cycle | no |
| RTL: only the codes chosen in the DQ (28 wires a DQ instead of 84), the decisions whole (s2; the ten logic cases of verif/run_logic.py gave the same result files, byte for byte, as d5501ca's RTL) | global placement 52 s, global routing 55 s; first pass 60 % in 6.2 minutes against 7.1 (f1, side by side), 80 % in 9.7 | 213,335 um of global routes (-24 %), 15,121 cells; setup +29.3 ps after the clock tree but +4.2 after global routing (thr_adapt's d register through the NDQ:1 choice's fan-out into a vote) | no: reverted; its margin was too thin to close on. A one-hot copy of d for the choices (the same ten results) was not run through the flow |

Not tried for want of time here: the band's height (the band is 48 um, its floor 4 x MACRO_GAP, though the top's cells
fill about a tenth of it), the top's PLACE_DENSITY (its global placement spreads 57,000
fillers over the band), GPL_TIMING_DRIVEN / GPL_ROUTABILITY_DRIVEN, the detailed router's own settings. The band's
height, the global router's capacities by layer, the top's layers and its supply grid were tried later (the section
"The top's detailed router: where its time goes" below); the top's PLACE_DENSITY and the placer's settings are still
not tried.

### What still costs
- The top's detailed router: two full passes of about 14 to 15 minutes each on 2 cores over a die 16 times the
  block's, for wires 7 times as long; the block's router (8.7 minutes) and the rest of both levels (about 8 minutes)
  come on top. The aim of 20 minutes would need the top's router under 5 minutes: a smaller die and far fewer
  wires across it. What was measured points at the wires into thr_adapt (24 % less wire and about 12 % off the
  first pass with the codes chosen in the DQ, above) and at the die's empty area (the band at a tenth of its
  area, the macro rows' middles the slow tiles); and at the cells, as this note's earlier figure says (about a fifth
  of today's routed cells, the aim of about 1,500 cells a DQ).
- The block's router: two full passes of about 3 minutes each, set by its cells (about 7,600 placed) and their pin
  access on M2, not by its density.
- What is left before routing is about 4 minutes a level on 2 cores.

## The flow on 8 cores and on 2, level by level and stage by stage
The flow of 05e2c5b (the configs of the section above, the RTL as in d5501ca), twice: in CI's run on 8 cores (bench
flow beside the other benches, NUM_CORES 8) and alone under `taskset -c 0,1` (`python3 flow/run.py` of the same
clean clone, NUM_CORES 2, started 12:04 on 2026-12-22, nothing else running but the editing of these notes). Each
stage's worst setup / hold slack (ps, over the slow and fast corners with the 5 % derate, the flow's own metric as
flow/run.py judges it) and its wall (the flow's stage times: synthesis, floorplan, placement, clock tree, routing
with global and detailed routing, finish):

| level, stage | 8 cores (CI): slack | 8 cores: wall | 2 cores: slack | 2 cores: wall |
|---|---|---|---|---|
| block, synth | - | 20 s | - | 16 s |
| block, floorplan | setup +114.3 | 45 s | setup +114.3 | 21 s |
| block, place | +36.1 / +29.3 | 3.1 min | +36.1 / +29.3 | 53 s |
| block, cts | +49.0 / +22.2 | 16 s | +49.0 / +22.2 | 17 s |
| block, route | +20.2 / +20.0 | 5.0 min | +20.2 / +20.0 | 8.7 min |
| block, finish | +43.6 / +26.9 | 32 s | +43.6 / +26.9 | 31 s |
| top, synth | - | 23 s (its logs; printed as 0 s, its second, up-to-date make) | - | 0 s printed (the same) |
| top, floorplan | setup +89.9 | 32 s | setup +89.9 | 30 s |
| top, place | -1.3 / +32.5 | 4.6 min | -1.3 / +32.5 | 2.5 min |
| top, cts | +25.7 / +12.7 | 31 s | +25.7 / +12.7 | 42 s |
| top, route | +33.4 / +29.6 | 13.0 min | +33.4 / +29.6 | 41.7 min |
| top, finish | +33.2 / +29.4 | 90 s | +33.2 / +29.4 | 95 s |
| the flow: wall / CPU | | 31.6 min / 133.8 CPU-min | | 59.1 min / 109.2 CPU-min |

The detailed router's violations after each pass: the block 1,567, 117, 122, 2, 0 and the top 4,827, 1,156, 848,
25, 0 on 8 cores; the same counts after every pass on 2 cores (the block's detailed router 8.2 minutes and 15.9 CPU-minutes, the top's 40.5 minutes and 80.2 CPU-minutes, 11.5 GB at its peak). The routed logic's timing (flow/sta.tcl, one corner loaded at a time):
on 8 cores block slow / fast setup +43.6 / +306.4, hold +30.0 / +25.9 ps, top setup +33.2 / +170.4, hold +35.9 /
+28.1 ps; the same to the digits printed on 2 cores: setup_slack_ns 0.0331714, hold_slack_ns 0.0259349, route_violations 0, stopped 0, 68,093 routed cells in both. So the verdict is the same on 2 cores as on 8 (the rows met), with every stage's figure the same. On 2 cores the flow took **59.1 minutes of wall and 109.2 CPU-minutes** (the block 11.4 minutes, the top 47.3, of which its detailed router 40.5) <- the block 34 minutes and the top about two hours more before: the aim of 20 minutes is missed by about three times, and the top's detailed router alone is twice the aim (the section above: what still costs).

## CI's run of 05e2c5b on 8 cores
A clean clone of 05e2c5b (../shared beside it, an empty HOME, CI=true, nothing else running; started 11:29 on
2026-12-22) ended **SIGNOFF PASS**, exit 0, in **2020 s (33.7 minutes), 221.3 CPU-minutes** <- 5764 s and 596.6 in
CI's run of e07786b: make check and the set-up about 65 s, the spec check 1894 s (25 of 25 items), the faults 70 s (5
of 5 caught). The aim on 8 cores, 45 minutes, is met. Each bench (wall from its run folder's times, each beside the
others; CPU as printed):

| bench | wall on 8 cores (minutes) | CPU |
|---|---|---|
| flow | 31.6 (the block 10.6, the top 20.5: its detailed router 12.1) | 133.8 CPU-minutes (60 % of the run's) |
| lane tt / ss / ff | 16.0 / 20.4 / 16.5 | the block stage's parts 272 / 273 / 272 CPU s; the transient 474 / 732 / 508 CPU s (1.35 / 1.24 / 1.44 CPU s a bit over 352 / 592 / 352 bits); the driver's figures 11 / 9 / 13 s and the model's 13 / 12 / 13 s of wall, the model's beside the transient |
| mismatch ss | 14.0 | 1729 CPU s (28.8 CPU-minutes): its nominal link 277, ZQ part 340, the slicers' stages 1030 |
| logic; delay ss; clk_delay ss; rx_ctle a corner | 3.6; 3.1; 2.8; 0.2 | - |
| faults (five) | 1.2 | the ZQ comparator's: bench lane at ss, stopped after the driver |

The flow starts first (the locked rows begin with its) and is the longest path: the spec check ended with it, 11
minutes after the lane at ss. The same decks cost this machine about half of their CPU today against earlier runs
(the block stage's four parts 272 CPU s a corner against 430 to 563 in CI's runs of 9648620 to 2097815; the lane's
transient 1.24 to 1.44 CPU s a bit against 2.0 to 3.8): the CPU of a run here moves with the day by up to about 1.9
times (above).

Under `taskset -c 0,1` the run was not made then (it was later, on d052227: the last section, 122.1 minutes): its
estimate was the CPU-minutes over two, about 111 minutes, within the 120 by 8 % on a day as fast as this one, and 165 to 210 minutes on a day 1.5 to 1.9 times slower. What would still
have to go for a margin that covers the machine's days, with figures:
- the top's detailed router: 12.1 minutes and about 86 CPU-minutes of the flow's 133.8 on 8 cores (two full passes
  over a die 16 times the block's, most of its 281,060 um of wire the DQs' decisions, references and codes into
  thr_adapt); the codes chosen inside each DQ took 24 % of the wire and about 12 % of the first pass off, with too
  thin a setup margin to keep (the section above);
- the lane's transients, 28.6 CPU-minutes today (and 2 to 3 times that on a slow day), and the block stage, four
  times at about 4.5 CPU-minutes today;
- the mismatch bench, 28.8 CPU-minutes.

## The top's detailed router: where its time goes, and the levers tried on it
Each trial below ran the top alone (flow/run.py's top level from a copy of the project's flow/, rtl/ and synth/ with
the one change named; the block's views copied from the 2-core run of 05e2c5b above), on 3 CPUs under `taskset`, two
or three trials side by side, on 2026-12-22. The router's CPU by pass comes from its own log (DRT-0267, after each
pass); the top's router in the 2-core run of 05e2c5b is the reference. Its two full passes (every worker of the die
routed from nothing, then again at an offset) are 60 of its 79 CPU-minutes, and no setting moved them by more than
about a sixth:

| the top's change | global routes | violations after each pass | router CPU by pass (minutes) | slack (flow's metric) | kept |
|---|---|---|---|---|---|
| none (the 2-core run of 05e2c5b) | 281,060 um | 4,827, 1,156, 848, 25, 0 | 28.1, 31.8, 13.0, 6.2, 0.3: **79.3** (peak 11.3 GB) | route +33.4 / +29.6, finish +33.2 / +29.4 | - |
| the global router's capacity cut by layer (M2 0.60, M3 0.50, M4-M5 0.30, M6-M7 0.10, against 0.25 on every layer), so that long wires leave M2 and M3 | 283,042 um | 3,619, 737, 485, 1, 0 | 29.0, 34.1, 10.1, 3.9, 0.0: **77.1** | route +28.7 / +20.3, finish +36.0 / +23.0 | no: 3 % of the router's CPU |
| the band's floor 18 um instead of 48 (die 245.2 x 129.4 um, 19 % less area) | 279,853 um | 8,634 after the first | 34.3 for the first | - | no: the first pass 22 % more CPU (stopped) |
| the top's wires on M2 to M5 only (MAX_ROUTING_LAYER M5) | 287,060 um | 5,132 after the first | 27.0 for the first | - | no (stopped) |
| M2 to M6 only, with the capacities of the second row | 288,832 um | 3,589, 650, 422, 8, 0 | 25.4, 32.1, 11.4, 4.5, 0.1: **73.6** | route +24.5 / +25.4, finish **+17.2** / +25.6 | no: 7 % of the router's CPU for half the setup margin at the end |
| the same, and the top's M5 stripes every 10.8 um instead of 2.16 (a fifth of the M2-to-M5 via stacks in the band) | 286,545 um | 3,013 after the first | 23.7 for the first (16 % under the reference's) | - | no: stopped for CI's run; a sparser grid for a router's CPU is a supply decision that no row reads |
| RTL: the codes chosen in each DQ (28 wires a DQ instead of 84) and thr_adapt's NDQ:1 choices as and-or trees on a one-hot copy of d | 327,761 um (a block of 49.7 um, the placement's setup -79.2 ps) | - | the first pass's 80 % in 8.5 minutes against 7.2 for the second row's | clock tree +21.0 / +10.9 | no (stopped) |

The RTL of the last row behaves as today's, cycle for cycle: verif/run_logic.py's ten cases wrote the same result
files, byte for byte, as the work tree of 979f848, and verif/train.py's training on the parameters of CI's run of
979f848 at ss_0p665V_100C (zq, threshold, delay; seed 1) gave the same result file (every DQ's codes, the trace,
14,561 words).

Where a full pass goes: `perf record` of the top's router in its first pass (the last row's run, 60 s at 100 Hz,
17,876 samples; the binary's own symbols) puts most of the time into setting up each worker, not into its search:
frLayer::getMinSpacingValue 12.8 % of the samples (the spacing costs that each fixed and routed shape puts on the
grid points around it), the grid graph's set-up (FlexGridGraph::initEdges 3.6 %, initGrids 2.8 % and the page faults
of its allocation about 12 %, outOfDieVia 2.7 %), the DRC engine's set-up of the pins (initNet_pins_polygonCorners
3.9 %), against about 3 % for the maze search itself (FlexGridGraph::search, expand, isExpandable). The profile
does not say which workers cost most. The trials say that a full pass follows the shapes that its workers must
cost more than the length of the wires: a fifth of the band's supply vias took 16 % off the first pass, one layer
less (M2 to M6, the fifth row) 9 %, the wires moved by layer left the two full passes within 5 % of the reference's
(+5 % in the second row, -4 % in the fifth), and the thinner band, the same wires packed into fewer workers, cost
22 % more.
A router's setting moves the short passes after the two full ones more (19.5 -> 14.0 CPU-minutes in the second row,
16.0 in the fifth). What would take the top's router to the aim's few minutes is a top with far fewer workers and
shapes to set up: a die not much larger than its macros, and the DQs' wires to the one shared threshold-adaptation
engine (164 a DQ) gone from the top, for example with an engine in each DQ's block, which the block's router pays once
for all eight (not tried: the training would then change, and its codes with it).

## CI's run of d052227 under `taskset -c 0,1`
A clean clone of d052227 (05e2c5b's design; since then docs, tests, the timing sum of flow/run.py and the block's pin
constraints written by flow/run.py from the one list that the top's use too, the same constraints), ../shared beside
it, an empty HOME, CI=true; nproc, every job count and signoff's own core count 2; nothing else ran on the machine
(started 15:31 on 2026-12-22). It ended **SIGNOFF PASS**, exit 0, in **7325 s (122.1 minutes), 240.1 CPU-minutes**:
make check 42 s, the spec check 7113 s (25 of 25 items), the faults 151 s (5 of 5 caught). Every figure and code
that the benches printed, their times aside, is the same as in CI's run of 979f848 on 8 cores. **CI's 120 minutes on 2
cores are missed by 2.1 minutes**, and by the flow alone: the spec check began with the flow and ended with it,
and ran one other bench beside it at a time. Each bench (wall from its run folder's times; CPU as printed):

| bench | from - to | wall (minutes) | CPU |
|---|---|---|---|
| flow | 15:32:00 - 17:30:33 | 118.5 (the block 25.8: its detailed router 19.2; the top 92.3: placement 5.9, its detailed router 79.8) | 135.5 CPU-minutes (its detailed routers: the block's 18.6, the top's 98.0) |
| lane ss / tt / ff | 15:32:00 - 15:52:03 / - 16:08:15 / - 16:28:37 | 20.1 / 16.2 / 20.4 | the transient 873 / 599 / 643 CPU s (1.47 / 1.70 / 1.83 CPU s a bit); the block stage 321 / 360 / 482 s of wall |
| mismatch ss | 16:28:37 - 17:04:21 | 35.7 | 2015 CPU s (33.6 CPU-minutes): its nominal link 331, ZQ part 374, the slicers' stages 1275 |
| delay ss; logic; rx_ctle (three corners); clk_delay ss | 17:04:21 - 17:15:38 | 5.4; 3.2; 0.9; 1.9 | - |
| the flow alone | 17:15:38 - 17:30:33 | 14.9 | - |

Beside the other benches the flow took twice its 59.1 minutes alone (the section "The flow on 8 cores and on 2"):
the top's detailed router 79.8 minutes and 98.0 CPU-minutes against 40.0 and 79.3, with the same violations after
every pass (4,827, 1,156, 848, 25, 0), and the same figures at every stage. Two processes on two cores cost it about
a quarter more CPU as well. The rest of the run, 104.6 CPU-minutes (240.1 less the flow's 135.5), all fitted beside it.
So what decides CI's wall on 2 cores is the flow's own length: to land within 120 minutes with room (a slow day
costs 1.5 to 1.9 times as much), the flow must come down to about half, the top's detailed router first
(the section "The top's detailed router" above: of the settings run through all the router's passes none took more
than 7 % off it, a sparser supply grid 16 % off its first pass, and what would take more is a top with far fewer
workers and shapes to set up).

## A threshold-adaptation engine in each DQ's block, and a denser block: the top's die against its wires
The section "The top's detailed router" ends on a top with fewer wires and shapes to set up. Two levers were run
through the flow on 2 cores to see which of the two its detailed router's first pass follows: the wires (each DQ
with an engine of its own, so that none of the DQs' decisions, references or codes crosses the die) and the die's
area (a denser block). Neither took time off the top's router, and neither was kept.

**An engine in each DQ (not kept).** rtl/thr_adapt.sv as one DQ's engine inside dq_lane, the DQs taking their
turns in DQ order as the shared engine serves them (DQ d+1's turn begins in the cycle after DQ d's last, from a
flop of DQ d), and the top's busy flag set at the start and cleared at DQ 7's last cycle. It behaves as today's
logic, cycle for cycle: verif/run_logic.py's ten cases wrote the same result files, byte for byte, as the work tree
of 979f848 (whose RTL is today's), and verif/train.py's training on the parameters of CI's run of 51b182b at each
corner (zq, threshold, delay; seed 1) returned the same result at every key (every DQ's codes, the traces, 14,561 /
14,099 / 13,637 words at ss / tt / ff). `make synth`: 3,433 cells a DQ for the engine (4,890 for the shared one), a
DQ 9,875 cells against about 6,500, the whole logic 82,845 against 60,858. Through the flow under `taskset` to 2
cores (started 19:32 and 19:57 on 2026-12-22; the top beside one other top on another two cores):

| | the block (2 cores) | the top's die | global routes | the top's router, first pass | kept |
|---|---|---|---|---|---|
| today (the 2-core run of 05e2c5b) | 11.4 minutes; 49.3 um square; its router's first pass 1,567 violations | 245.2 x 159.1 um | 281,060 um | 14.8 minutes, 29.4 CPU-minutes, 4,827 violations left | - |
| an engine in each DQ, the band 48 um (e3t) | 15.9 minutes, 27.4 CPU-minutes; 59.6 um square; 2,060 violations after its first pass | 286.5 x 179.6 um (+32 %) | 208,813 um (-26 %) | 17.0 minutes, 33.8 CPU-minutes, 2,067 left | no |
| the same, the band 24 um (e4t) | (the same block) | 286.5 x 155.6 um (+14 %) | 202,296 um (-28 %) | 15.3 minutes, 30.3 CPU-minutes, 2,170 left | no |

Both tops met their setup after global routing (+16.0 and +21.7 ps, hold +27.2 and +23.4); e3t was stopped after
its first pass and e4t in its second. A first version of the change failed there: the top's busy flag as an OR of the eight DQs'
states, DQ d's state through the die to DQ e's DAC registers in one cycle, missed the slow corner by 234.4 ps after
the clock tree (thr_run 492.7 ps after the macro's clock pin, 641 ps of OR tree and buffers across a die of 288 x
181 um); the flag as a flop of the top's, set and cleared at the same edges, took it to -0.1 ps there and +16.0 after
global routing. So a quarter less wire did not shorten the router's first pass: it left half the violations, but at
14 % more area the pass took as long, and at 32 % more it took 15 % longer (the denser block below shows that less
area does not shorten it either). The engine costs
21,987 cells more and 4.5 minutes more of the block on 2 cores for no gain in the top's router, and was reverted
(the change is recorded here, not kept in the tree).

**A denser block (not kept).** Today's RTL, the block at CORE_UTILIZATION 55 and PLACE_DENSITY 0.70 (u55) or 65 and
0.78 (u65) instead of 40 and 0.60, each under `taskset` to 2 cores beside the other (started 20:11 on 2026-12-22):

| | the block (2 cores) | the top's die | global routes | the top's router, first pass | kept |
|---|---|---|---|---|---|
| 55 %, 0.70 (u55) | 12.5 minutes, 21.5 CPU-minutes; 42.3 um square; its router 8.6 minutes, 0 violations; setup +56.9 / hold +17.2 ps at the end | 217.4 x 145.1 um (-19 %) | 356,101 um (+27 %) | 17.6 minutes, 35.0 CPU-minutes, 6,007 left | no |
| 65 %, 0.78 (u65) | 13.4 minutes, 23.0 CPU-minutes; 39.1 um square; 1,513 violations after its first pass, 0 at the end; setup +60.2 / hold +22.3 ps | 204.4 x 138.6 um (-27 %) | 344,767 um (+23 %) | 15.5 minutes, 30.8 CPU-minutes, 4,926 left | no |

The tops met their setup after global routing (+16.1 and +20.4 ps, hold +20.1 and +23.2) and were stopped after the
first pass. A smaller die packs the same pins (each DQ's 197 ports to its slice and its words along a shorter edge)
and the same wires into less room: the routes grew by a quarter, and the first pass took as long as today's or
longer. Over the four trials the first pass stayed within 15.3 to 17.6 minutes on 2 cores (today's 14.8) while the
die moved by -27 to +32 % and the wire by -28 to +27 %: the top's router costs about the same whatever of the two
is moved, and what the aim of 20 minutes needs (its two full passes under about 5 minutes) is out of reach of the
floorplan, the block's density and the threshold-adaptation engine's place.

**One CPU left to the benches beside the flow (not kept).** In CI's run under `taskset -c 0,1` the flow's two
threads and the bench that signoff ran beside it made three processes on two CPUs, and the flow took 135.5
CPU-minutes against 109.2 alone. For one run the flow set NUM_CORES in a bench run ($SIGNOFF_DIR set) to the CPUs
that it may use less one, at least one (a78557e's flow/run.py cores: one thread on 2 CPUs). CI's run of a78557e under
`taskset -c 0,1` (a clean clone, ../shared beside it, an empty HOME, CI=true, nothing else running; started 20:50 on
2026-12-22) gave the same figures as before wherever it got to (the block's and the top's stages up to the clock
tree, the lanes' codes and rows), but on one thread the flow was about twice as long: the block's detailed router
20.7 minutes and 19.6 CPU-minutes (19.2 and 18.6 in CI's run of d052227 on two threads), the block about 28 minutes,
and the top's router's first pass 35.7 minutes and 32.1 CPU-minutes with the same 4,827 violations left (14.8 and
28.1 on two threads alone), so one thread spent more CPU on it, not less. The lanes at ss / tt / ff took 19.7 /
14.8 / 14.7 minutes (20.1 / 16.2 / 20.4 before). By then the run had taken 71 minutes with the top's router's
second full pass and three short ones still ahead (about 50 more minutes on one thread): its end would have been
well past the 122.1 minutes of d052227's. It was stopped there, at 71 minutes, and the setting reverted: the flow
takes every CPU of its mask again (flow/run.py cores, as in d052227).

## CI's run of 026e444 on 8 cores
A clean clone of 026e444 (d052227's design and flow; since then docs and tests), ../shared beside it, an empty HOME,
CI=true, nothing else running (started 22:02 on 2026-12-22): **SIGNOFF PASS**, exit 0, in **2258 s (37.6 minutes)
and 247.2 CPU-minutes**: the spec check 25 of 25 items in 2094 s, the faults 5 of 5 in 95 s. Every figure and code
that the benches printed, their times aside, is the same as in CI's run of 51b182b on 8 cores (2308 s, 254.2
CPU-minutes). Each bench's wall (its run folder's times) and CPU as printed: the flow 34.9 minutes and 144.2
CPU-minutes (the block's placement 3.7 minutes and routing 5.9, the top's placement 5.1, routing 13.7, finish 1.8);
the lane at ss / tt / ff 22.9 / 18.4 / 19.2 minutes (the transient 773 / 525 / 567 CPU s); the mismatch bench 16.7
minutes and 2,063 CPU s; the logic bench 4.6, the delay bench 3.7. The aim on 8 cores, 45 minutes, is met; on 2 cores
CI's run of d052227 (122.1 minutes) stands, and nothing tried since shortens it.


## CI's run of 4f7640b on 8 cores (the first release)
A clean clone of 4f7640b (../shared beside it, an empty HOME, CI=true, nothing else running; started 00:53 on
2026-12-23) ended **SIGNOFF PASS**, exit 0, in **2252 s (37.5 minutes) and 246.4 CPU-minutes**: make check 638
tests, the spec check 25 of 25 items in 2114 s, the faults 5 of 5 in 82 s. Every code and row figure is that of CI's
run of 026e444 (and so of 05e2c5b's). The release adds to CI only its tests (638 against 592 cases, about the same
40 s); its new bench port_note and its studies are make targets that no row names. The benches, as they printed
their own wall and CPU beside each other:

| bench | wall | CPU |
|---|---|---|
| flow | 2114 s (35.2 minutes; the top's routing 840 s): the whole of the spec check | 8766 CPU s (146.1 CPU-minutes) |
| lane tt / ss / ff | the block stage 393 / 392 / 398 s, its four parts 329 / 324 / 328 CPU s; the transient 685 / 967 / 746 s | the transient 552 / 800 / 600 CPU s |
| mismatch ss | 931 s | 1915 CPU s |

The same design under `taskset -c 0,1` is CI's run of d052227 (122.1 minutes, 240.1 CPU-minutes): the release's
8-core CPU, 246.4 CPU-minutes, is that of 026e444's run on 8 cores (247.2), so that 2-core figure stands and was not
run again. The release run (`signoff run --release` on another clean clone of 4f7640b, started 01:35, nothing else
running) ended SIGNOFF PASS in 2086 s with the same figures.

CI's run of bef878d on 8 cores (the release's documents after it, the study's runner and the clock part's
measurement mend of f995eef; a clean clone, nothing else running, started 03:59 on 2026-12-23) ended SIGNOFF PASS,
exit 0, in 2540 s and 279.8 CPU-minutes: 642 tests, the spec check 25 of 25 items in 2375 s, the faults 5 of 5 in 84
s, every row's figure in values.csv and every figure of bench lane at the three corners (wall and CPU aside) the same
as in CI's run of 4f7640b. The flow, unchanged, took 9678 CPU s against 8766: the host's day, as above.


## CI's run of 1d1f13e on 8 cores (the model against the lane)
A clean clone of 1d1f13e (../shared beside it, an empty HOME, CI=true, nothing else running; started 07:07 on
2026-12-23) ended **SIGNOFF PASS**, exit 0, in **2454 s (40.9 minutes) and 273.5 CPU-minutes**: make check 717 tests,
the spec check 25 of 25 items in 2262 s, the faults 5 of 5 in 105 s. What it added against CI's run of 4f7640b, as
the benches printed their CPU:

| bench | 4f7640b | 1d1f13e | why |
|---|---|---|---|
| lane transient tt / ss / ff | 552 / 800 / 600 CPU s | 782 / 1041 / 840 CPU s | every run compares after 128 symbols of its own history: 33 words at tt and ff (22 before), 50 at ss (37) |
| lane block stage, its parts tt / ss / ff | 329 / 324 / 328 CPU s | 583 / 549 / 616 CPU s | the held levels as the clocked slicers see them (blocks/sampled_levels.py, about 175 CPU s), the edge run's PRBS7 section (64 symbols more) and the tails from the driver |
| mismatch ss | 1915 CPU s | 2003 CPU s | (its offset search from a fitted sensitivity table took its decks from 1603 to 1410 CPU s; the rest is its training and ZQ parts on this machine) |
| flow | 8766 CPU s | 8638 CPU s | unchanged |

About 26 CPU-minutes more in all (273.5 against 246.4). CI's run of 502b324 (1d1f13e's benches, the README after
them and one mend of compare_lane's phase offsets; a clean clone, nothing else running, started 07:51) ended
SIGNOFF PASS, exit 0, in 2206 s and 248.4 CPU-minutes with every row's figure of 1d1f13e's: its benches took lane
transients 686 / 938 / 747 CPU s, block-stage parts 540 / 508 / 577, mismatch 1740 and the flow 8079 CPU s, the
host faster that hour; against the release's run that is about 15 CPU-minutes more. On 2 cores, where CI is bound
by its CPU, 15 to 26 CPU-minutes are about 8 to 13 minutes more than d052227's 122.1 (an estimate from the CPU; the
2-core run was not made): about 130 to 135 minutes against the 120, and nothing was taken away for it. Levers not tried: the held levels' run shorter (its table
settles within 0.03 mV from 0.9 ns at tt; it runs to 1.6 ns), and the lane's PRBS7 at ss as one period.

## CI's runs of 744d05c, f19deb8 and 3daed09 on 8 cores (the receiver's margins)
Clean clones (../shared beside them, an empty HOME, nothing else running, 2026-12-23). 3daed09 ended **SIGNOFF
OPEN** (the project's row ctle_dc_rlm pending), exit 0, in **2787 s (46.5 minutes) and 327.4 CPU-minutes**: make
check 811 tests, the spec check 30 of 31 items in 2637 s, the faults 5 of 5 in 70 s. Over the 45 minutes that CI
may take on 8 cores. What the benches printed against CI's run of 1d1f13e:

| bench | 1d1f13e | 3daed09 | why |
|---|---|---|---|
| flow | 8638 CPU s | 10412 CPU s, 2637 s of wall | each DQ's block 7,154 -> 10,127 routed cells (the offset trim and its registers), the die 245 x 159 -> 278 x 175 um; the top's routing 19.4 minutes |
| lane transient tt / ss / ff | 782 / 1041 / 840 CPU s | 817 / 1174 / 990 CPU s | the references' start-up (lane/deck.py's kick stage, 60 to 75 CPU s a corner) |
| lane block stage, its parts tt / ss / ff | 583 / 549 / 616 CPU s | 556 / 537 / 819 CPU s | at ff the held levels' deck fails on KLU and runs again on Sparse 1.3 (docs/failures/sampled-levels-klu-op-ff.md) |
| mismatch ss | 2003 CPU s | 2953 CPU s | the offset trim's stage (raw offsets, the logic's trim on each seed, the trimmed offsets: about 520 to 600 CPU s) and the finer DAC |
| rx_slicer, rx_refdac at ss | not run | about 230 and 35 CPU s | the project's rows on the slicer's hysteresis and the DAC's noise |

The flow is CI's longest path: the other benches ended by about 41 minutes. Tried: the lanes and bench mismatch at
niceness 5 (IPAM_NICE_LANE, a new MISMATCH_NICE), so that the flow would take the cores first. In CI's run of
f19deb8 the flow took 2501 s (its top's routing 21.5 minutes) and the niced benches ended about 10 minutes after
it: 3079 s and 340.5 CPU-minutes, every figure the same as 3daed09's. Reverted (5c05a19). CI's run of 744d05c (2646 s,
290.5 CPU-minutes) failed before this: the lane at ff stopped early in its held-levels run, so it spent about 25
CPU-minutes less than a whole run. On 2 cores, 327.4 CPU-minutes are about 165 minutes against the 120 (an
estimate from the CPU; not run). Levers not tried: one trim engine for the eight DQs in the top (as thr_adapt),
which would take about 1,600 cells from each block, and the held levels' run at ff on Sparse from the start.

## CI's runs on clean clones, side by side
CI (.ci/run) installs what it uses, runs `make check` and then `signoff run` on every configuration in signoff/.
Its runs on clean clones of the last commits, each given in full in a section above (../shared beside each clone,
an empty HOME, nothing else running, on 2026-12-23, d052227's on 2026-12-22; the runs before 3daed09's also with
CI=true, which nothing in the project reads):

| commit | cores | wall | CPU-minutes | tests | spec / faults | verdict |
|---|---|---|---|---|---|---|
| 3daed09 | 8 | 2787 s (46.5 minutes, over the 45) | 327.4 | 811 | 30 of 31 in 2637 s (ctle_dc_rlm pending) / 5 of 5 in 70 s | SIGNOFF OPEN |
| f19deb8 (the same benches, the lanes and bench mismatch at niceness 5) | 8 | 3079 s | 340.5 | 812 | 30 of 31 in 2891 s / 5 of 5 in 66 s | SIGNOFF OPEN |
| 1d1f13e | 8 | 2454 s | 273.5 | 717 | 25 of 25 in 2262 s / 5 of 5 in 105 s | SIGNOFF PASS |
| 4f7640b (the release) | 8 | 2252 s | 246.4 | 638 | 25 of 25 in 2114 s / 5 of 5 in 82 s | SIGNOFF PASS |
| d052227 | 2 (`taskset -c 0,1`) | 7325 s (122.1 minutes, over the 120) | 240.1 | | | SIGNOFF PASS |

3daed09 gave every figure of f19deb8's run; its flow took 2637 s of the 2787 (docs/logic.md). On 2 cores CI is, by
its CPU, over its 120 minutes (about 165 minutes from 3daed09's 327.4 CPU-minutes, an estimate; not run). The
release run, `signoff run signoff/ipamdqslice.toml --release` on another clean clone of 4f7640b, ended **SIGNOFF
PASS** with the same figures as that commit's CI run and no open item.

The levers: those tried, kept or left, are in the sections "Tried, and kept or left", "The top's detailed router:
where its time goes, and the levers tried on it" and "A threshold-adaptation engine in each DQ's block, and a denser
block: the top's die against its wires"; those not tried yet close the sections "CI's run of 1d1f13e on 8 cores (the
model against the lane)" and "CI's runs of 744d05c, f19deb8 and 3daed09 on 8 cores (the receiver's margins)". Every
job count of the project (IPAM_JOBS, the block stage's parts; MISMATCH_JOBS; the delay bench's parts) follows the
cores that the process may use (its CPU affinity), never the machine's count; IPAM_NICE_BLOCKS / IPAM_NICE_LANE give
bench blocks or lane a niceness (at equal priority in CI since 5c05a19: .ci/run).

## CI's run of 8c47ef0 on 8 cores (the transmitter's edges)
A clean clone of 8c47ef0 (../shared beside it, an empty HOME, CI=true, nothing else running; started 21:18 on
2026-12-23) ended **SIGNOFF OPEN** (the project's row ctle_dc_rlm pending), exit 0, in **3801 s (63.4 minutes) and
455.4 CPU-minutes**: make check 813 tests, the spec check 30 of 31 items in 3601 s, the faults 5 of 5 in 87 s. Over
the 45 minutes asked on 8 cores and over CI's run of f947f04 (3044 s, 354.5 CPU-minutes). What the benches printed
against CI's run of 3daed09:

| bench | 3daed09 | 8c47ef0 | why |
|---|---|---|---|
| flow | 10412 CPU s, 2637 s of wall | 12906 CPU s, 3601 s of wall (the top's routing 1661 s) | the logic is unchanged: the same work beside more CPU-hungry benches (the lanes and their block stages) |
| lane transient tt / ss / ff | 817 / 1174 / 990 CPU s | 1346 / 1745 / 1387 CPU s | the static serialiser: five cells of 156 devices (112 before) whose pulse-selected gates switch every UI whatever the data, tx_clkbuf's four pulse gates, the driver's two more inverters a pull-up, the logic's clock replica |
| lane block stage, its parts tt / ss / ff | 556 / 537 / 819 CPU s | 901 / 864 / 1448 CPU s | the edge run with the static serialisers and the TX powered up from 0 V (12 symbols of lead), beside the rest |
| mismatch ss | 2953 CPU s | 4705 CPU s | unchanged bench (its ZQ stage 570 CPU s): the host's load, as the flow's |

The flow is still CI's longest path, and it took 964 s more of wall than in 3daed09's run with the same logic: the
cores were busier for longer. No lever was applied in this change to take the added CPU back; the levers not tried
stand as before (one trim engine for the eight DQs in the top, about 1,600 cells out of each DQ's block; the held
levels' run shorter; the held levels at ff on Sparse from the start). On 2 cores CI is further over its 120
minutes (not run).

## CI's runs of 51b011f and de40dd0 on 8 cores (the offset trim on a held line)
A clean clone of 51b011f (../shared beside it, an empty HOME, CI=true, nothing else running; 2026-12-24) ended
**SIGNOFF FAIL** in 3414 s and 427.4 CPU-minutes: the flow's top missed its slow corner after routing (-47.5 ps on
each DQ's path to ctle_cal; docs/failures/rx_slice-ctle-cal-tied-low.md) and with it the planted fault
flow_sdc_period_in_ns could catch nothing; every other row was met. A clean clone of de40dd0 (ctle_cal from a flop of
its own; started 10:21 on 2026-12-24) ended **SIGNOFF OPEN** (the project's row ctle_dc_rlm pending), exit 0, in
**3606 s (60.1 minutes) and 426.6 CPU-minutes**: make check 823 tests, the spec check 34 of 35 items in 3390 s,
the faults 5 of 5 in 109 s. Against CI's run of 8c47ef0: the flow 12067 CPU s and 3389 s of wall (its top's routing
1828 s) against 12906 and 3601, still the longest path; the lane transients 1271 / 1779 / 1429 CPU s at tt / ss / ff
against 1346 / 1745 / 1387. What the change adds: bench rx_slice_cal, one transient a corner of about 10 to 13 CPU s
alone (benches/make_rx_slice_cal.py: source stepping first halved its operating point), the four rows at every
corner; the trim's run-in and restore (192 words more a training, on the model in Icarus: the logic bench took 113
CPU s against 115 beside it); in the flow the block routed 10,104 cells (u_core 6,890) against 10,127 (6,917) in CI's
run of 3daed09 (make synth gives 144 more: docs/logic.md). No lever was applied to take these back;
CI's wall and CPU both came out lower than in 8c47ef0's run, which is the host's spread, not a saving.
