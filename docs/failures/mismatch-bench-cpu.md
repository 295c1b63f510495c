# The mismatch bench's CPU: every deck parsed the whole netlist and 2.4 MB of mismatched copies

## What was seen
In CI's run of 36c6afa the mismatch bench (`signoff sim signoff/ipamdqslice.toml mismatch --corner ss_0p665V_100C`,
MISMATCH_JOBS=3) took 98 CPU minutes on the loaded 8-core machine: the nominal link about 15 to 16
(blocks/link.py measure_all_link), the ZQ part 17 to 19 (mismatch/zq_part.py), the slicer stages 61 to 64.

A small case of the bench on the work tree of 0acd8df (run A: `mismatch/run.py --seeds 2 --zq-seeds 3` on the
header and netlist that `signoff sim ... blocks --corner ss_0p665V_100C` writes, MISMATCH_JOBS=3, IPAM_JOBS=3, on
the machine shared with other work): 1024 CPU s, of which the nominal link 556, the ZQ part 128 (its 71 decision
decks 99, 1.40 CPU s each), the fine ramps (`thr` decks, each slicer with its mismatched DAC part) 162 in 31 decks
(5.2 s each), the locating ramps 56 in 47 decks (1.2 s), the coarse ramps 34 in 16 decks (2.1 s), the DAC
operating points 14.

Every deck of the bench .included the whole netlist ($SIGNOFF_NETLIST, 75 kB: every block) and the whole file of
mismatched copies (mismatched_cells.sp: 240 slicers, 80 DACs with their parts, 20 CTLEs and 20 ZQ comparators,
2.37 MB with the row's 20 seeds), 1524 decks in the row's case.

## Cause
ngspice parses every included line of every deck. A deck of one resistor that included the two files took 0.10
to 0.16 CPU s (three runs), against 0.00 to 0.01 with the header alone: the fixed cost of a deck (ngspice, the
OSDI library, the kit's cards) is otherwise about nothing. Each deck instantiates one or two of the 636 subcircuits.

## Fix
mismatch/cells.py CellFiles writes each subcircuit once a bench run into the run folder's cells/, one file a
subcircuit: the nominal cells cut verbatim out of the netlist that signoff gave (each block from its .subckt line to
its .ends line, its comments and continuation lines as they are; a line outside every block is an error), and the
mismatched copies as mismatched_cells.sp holds them (that file is still written). Each deck (mismatch/search.py
slicer_deck, dac_deck, ctle_deck; mismatch/zq_part.py decision_deck) includes the header and the files of the
subcircuits it instantiates and of those they instantiate, children first, each once (CellFiles.include_lines). The
decks of blocks/zq.py and blocks/link.py that the bench calls take the whole netlist as before.
tests/test_mismatch_cells.py: the cut blocks verbatim, the refusals (a nested block, a block without .ends, a name
twice, a line outside the blocks, a child that no file defines), the closure's order, and every kind of deck's
include lines.

## Before and after
Figures: run B, the same small case on the work tree of this change (d31fe68), against run A: all 91 printed
figures the same to the last printed digit (threshold_error_mv 2.729, seed 2, phase 3, high threshold; offset
sigma 17.873 mV; the CTLE's offset; the DAC step 3.142 mV; every ZQ figure), every leaf of mismatch.json the same,
the same 182 decks in the same order, and every one of their 2018 logged values (decisions, operating points)
the same to the digit.

The whole bench at ss_0p665V_100C, the row's case (20 seeds, all twelve slicers, 20 ZQ seeds), MISMATCH_JOBS=3 and
IPAM_JOBS=3, on the machine shared with other work (load 1 to 7 of 8 cores): run C, `signoff sim
signoff/ipamdqslice.toml mismatch --corner ss_0p665V_100C` on the work tree of d31fe68; run D, mismatch/run.py of
0acd8df (before) on the header and netlist that run C's signoff wrote, right after it. Every printed figure the
same (91 of 91), every leaf of mismatch.json the same, the same 1524 decks in the same order and every one of their
13130 logged values the same to the digit; the figures are CI's of 36c6afa: threshold_error_mv 2.729 (seed 2, phase
3, high threshold), offset sigma 21.740 / worst 62.099 mV (seed 19, phase 2, low), CTLE offset sigma 2.920 mV, DAC
step 3.142 mV, ZQ: Zout 43.921 / 55.023 ohm (seed 16 the lowest), comparator offset sigma 5.071 mV, worst 18.500 mV,
17 distinct code sets.

| | run D (before) | run C (after) |
|---|---|---|
| cpu_s (the whole bench) | 3774 (62.9 min) | 3483 (58.0 min) |
| wall_s | 1390 | 1295 |
| nominal link / ZQ part | 558 / 726 | 497 / 655 |
| slicer stages (coarse, locate, threshold_first_code, adaptation, final, rounds) | 2444 | 2288 |
| the bench's own decks (cpu_bench_decks_s) | 2797 | 2644 |

The load of the machine moves these by more than the change: the nominal link, which this change does not touch,
took 558 and 497 CPU s, and the fine decks (thr) 4.09 and 4.22 CPU s on the mean. The same decks both ways, side by
side (80 decks of run C, each run with its own includes and with the whole netlist and run C's 2.37 MB
mismatched_cells.sp instead, the two one after the other in the same worker, alternating which first, three
workers): a saving of 0.13 CPU s a locating deck (1.16 against 1.29 on the mean, 20 decks), 0.13 a ZQ decision deck
(1.24 against 1.36, 20), 0.14 a coarse deck (1.64 against 1.78, 10), 0.09 a DAC deck (0.30 against 0.39, 10), and
0.03 a fine deck (4.89 against 4.92, 20, within the load's scatter); every deck's values the same both ways. At
about 0.13 CPU s a deck over 1524 decks: about 3.3 CPU minutes of the bench (5 %), more on a loaded machine (0.15 to
0.3 s a deck in an earlier, more loaded set of 42).

## Tried and left
1. The ZQ part's decision decks with blocks/zq.py's windowed step (the 2 ps step only from 20 ps before to 70 ps
   after the reset edge and from 10 ps before to 100 ps after the decision's edge, by the breakpoint source of
   blocks/zq.py comparator_deck; at most 20 ps between). A first small-case run with it stopped: one mismatched
   comparator (zq_seed_02,
   rsel 1) stopped with "Timestep too small" 10 ps after t = 0 (singular matrix at its node san) at every tmax,
   since the first 80 ps, with the clock high from the operating point, had no window. With a window from t = 0
   too, the 71 decision decks of run A rebuilt that way (the same cases, the windows and the 20 ps step added):
   63.7 CPU s against 99.1; with only the first 20 ps windowed 61.2. But 4 of the 71 decisions came out otherwise
   (all 1 in the 2 ps deck, 0 windowed: zqs01r1 at 214.916 mV, zqs02r0 at 107.584, zqs03r0 at 109.084, zqs01r0 at
   98.084), and the same 4 with the largest step between the windows at 5 ps (84.0 CPU s) or with the reset's
   window to 400 ps (108.3 CPU s). In the windows ngspice steps finer than 2 ps (after each of the breakpoint
   source's corners it starts again from a tenth of the interval: 412 points in the 90 ps of the reset window
   against 50 in the 2 ps deck, 500 in the decision's 110 ps against 60), and the bisection's decisions lie within
   a grid step (0.5 mV) of the flip, where that moves them: the same 4 decks at a flat 1 ps gave 0 for three of
   them and 1 for zqs02r0. So the windows would move offsets by a grid step; the decision decks keep the 2 ps step
   throughout. (Open, not studied further: at those 4 decks the 2 ps and the 1 ps deck disagree for 3, so the ZQ
   part's offsets may carry up to a grid step of the step's error.) Where the windows pay in blocks/zq.py, they are
   about 4 % of each 4.57 ns period of a 46 ns ramp; here they are 200 ps of a 2.6 ns deck, and their points cost
   about as much as the 2 ps steps that the idle part saves.
2. More slicers a deck (search.CASES_PER_DECK, 1): with a deck's fixed cost about nothing once it parses its own
   subcircuits only (above), there is nothing for a group to share, and a deck of several slicers steps at the
   union of their regenerations (search.py's measurement: 3.1 CPU s for one slicer's fine ramps alone, 3.5 s a
   slicer in decks of 3, 4.2 in decks of 6), and its step sequence would move the flips (about 0.5 mV a ps of
   step). Not run again. The DAC decks' operating points (the codes around the first guess, 7 a threshold) are 61
   to 88 CPU s of runs C and D: not worth a change of which codes the model sees measured.
3. The nominal link (parts link, dac, slicer, clock at the nominal codes, about 15 CPU minutes in CI): the bench
   uses all of it. The link part's edge responses give the model that the targets and every adaptation run on;
   the clock part's 64 delays give the nominal training's delay sweep (delay_code, which every seed's adaptation
   holds) and the sampling instants of the targets; the slicer part the model's slicer (its offsets replaced under
   mismatch); the dac part's transfer is replaced by the bench's own nominal DAC deck, but it is printed against
   it (dac_nominal_link_vs_bench_mv), and at 18 to 29 CPU s it is the smallest part. Cutting any part would change
   blocks/link.py's part list or a printed figure.
4. What is left, by the stage figures: the fine ramps (each slicer with its DAC part at 1 ps, 12 decisions, 4.1 to
   4.9 CPU s a deck) are about half of the slicer stages (1236 of 2288 CPU s in run C); the DAC part's 28 static
   transistors cost about as much as the slicer's 28 and its loads' 4 (search.py's measurement), but the
   threshold is defined with the DAC's own output on the slicer's reference inputs (its kickback and settling
   included). The windowed slicer step (docs/failures/ci-cpu-budget.md: a compiled $bound_step device, 11 to 13 %
   fewer iterations) stays unmerged. The DAC part's transistors: the next section.

## Then: the fine decks' DAC part held at its code

### What was seen
In CI's run of 9648620 on 2 cores the fine ramps (the `thr` decks: each mismatched slicer with its mismatched DAC's
threshold part on its reference inputs, 12 decisions at the kit's 1 ps) took 1280.9 CPU s in 293 decks (4.37 CPU s
a deck), 38 % of the bench's 3354 CPU s; threshold_first_code 1133.5 and final 183.7 of the stage figures.

### Cause
In a fine deck the DAC part sits at one code: its 28 transistors are 14 CMOS inverters (rx_refdac_thr: each code
bit's two in series) whose inputs never move, and they are evaluated at every Newton iteration like the slicer's
own. What the slicer sees of the part is its R-2R ladder (200 / 400 kohm, the output's 93.7 k / 1220 k and 12 fF,
the wires' 0.15 fF a node): the kickback into the reference goes into the ladder, whose legs end at the inverters'
outputs, each about 1 kohm to its rail at nfin = 4 against a 400 kohm leg.

### Fix
mismatch/search.py driven_part: the part with its code inverters left out and each inverter's output node held by
an ideal source at its voltage at that code (the ladder, its loads and wires as they are); code_drivers refuses a
part that is not 14 inverters (one pmos from vdd and one nmos to vss on one gate a node), resistors and
capacitors. The voltages come from the mismatched DAC's own operating point at that code, the DAC decks that the
bench runs anyway (mismatch/adapt.py measure_dacs, the codes around each first guess and every code the adaptation
lands on): dac_deck prints each inverter output to 13 digits into the deck's own values.txt (printed into the log,
a long list came out cut where ngspice's notes on stderr landed inside stdout's buffered lines: 'h_... =
6.634009503287e-0Note: Starting dynamic gmin stepping', which the bench refused). A fine deck at a code without an
operating point is an error. The mismatch of the inverters enters as before through the volts at their outputs;
what is left out is their output resistance in the path of the kickback (about 1 kohm in a 400 kohm leg, 0.25 %)
and their own capacitances, which load only those stiff nodes. The DAC decks' order of DACs in the first code's
rounds came from a set of (seed, phase) pairs, whose order followed Python's string hashing (another deck name for
the same DAC from one run to the next, the same values): now sorted.

### Before and after
Run E: `signoff sim signoff/ipamdqslice.toml mismatch --corner ss_0p665V_100C` on the work tree of this change
(988775c and the change), MISMATCH_JOBS=6 and IPAM_JOBS=6 under taskset -c 2-7, against CI's run of 9648620 on 2
cores (the same bench otherwise):
- every printed figure the same (threshold_error_mv 2.729, seed 2, phase 3, high threshold; offset sigma, the
  CTLE's offsets, the DAC step 3.142 mV, every ZQ figure; cpu and wall aside), every leaf of mismatch.json the
  same but the CPU ones;
- the same 1524 decks with the same names, and all 10084 slicer decisions the same (every `q_` value on the same
  side of vdd/2; the values themselves move in their last digits); every one of the 2613 DAC and CTLE values the
  same to the digit (matched by name: the set order above had put other DACs under 4 deck names);
- the `thr` decks 1280.9 -> 613.6 CPU s (293 decks; run E ran six at once on six CPUs), the bench 3354.0 -> 2697.1
  CPU s, threshold_first_code 1133.5 -> 521.3, final 183.7 -> 128.9; the other stages moved with the machine
  (coarse 303.5 -> 353.5, ZQ 448.9 -> 605.8: six decks at once).
- 20 of those decks (thr0_0_0, every 12th to thr0_0_228), the transistor deck of CI's run and the held one of run E
  side by side on CPUs 2 and 3, alternating which CPU: 3.82 against 2.19 CPU s on the mean (0.57), 3720 time points
  each, the same 12 decisions in every pair.
- CI's run of 94bb7d9 on 2 cores: threshold_first_code 600.1 and final 105.7 CPU s (1133.5 and 183.7 in CI's run
  of 9648620), the bench 2650.3 CPU s (3354.0) and 25.8 minutes of wall (31.3), its own decks 1850.6 CPU s (2496.8);
  the spec check's values the same.
tests/test_mismatch_held_dac.py: the inverter nodes of the cell and of a mismatched copy, the refusals (a source
or bulk off its rail, the pair on two gates, a model that is neither, another element, a transistor on the output,
a node with one transistor), the held part's text, the derived cell file, the deck's instance line and its held
volts, the DAC deck's values file, the runner that reads it (and removes a stale one), the volts kept by
measure_dacs and used by measure_effective, and a code without an operating point.
