# The mismatch bench stopped in four of six wire-load runs: a bench load net with no capacitor, and a window search that went back and forth

## What was seen
In the wire-load study (`make wireloads` against the CI sign-off run of commit 085efa7; run folders
build/wireloads/), the bench `mismatch` (schematic, 20 seeds, phase 0 under mismatch) stopped in four of its six
corner/wload runs:
1. ff_0p735V_0C, wload = 1: ngspice "Timestep too small; time = 1.3e-10, timestep = 2.5e-24: trouble with node
   inp_os01p0t0" in 002_coarse0_0. The bench stopped on "ngspice exited 1".
2. ff_0p735V_0C, wload = 2: the same kind of stop in 002_coarse0_0 (time 1.854 ns, node inp_os01p0t1).
3. tt_0p70V_25C, wload = 2: "final: no flip found within 12 window moves for ['es01p0t2', 'es14p0t0']".
4. ss_0p665V_100C, wload = 2: "fine: no flip found within 12 window moves for ['os08p0t2']".
tt_0p70V_25C at wload = 1 passed (6.767 mV). ss_0p665V_100C at wload = 1 was not part of the study; it is the
sign-off run (4.946 mV).

## Cause of 1 and 2: the bench, not the slicer
Each slicer in the bench's decks drives a flop-input stand-in on q and on qb: an inverter (nfin 2/2) whose output
net (lq_*, lb_*) had no capacitor. The kit's cards carry no junction or fringe capacitance (cfd = cfs = 0, no
junction parameters), so that net had only the gate overlap to q. When the latch flips, ngspice at the coarse
ramp's 2 ps maximum step (reltol 1e-4) failed to converge. The flip is either the first decision, about 30 ps
after the first clock edge at 100 ps (the preset turns over the state that the operating point left: q = 0.734
V), or the decision where the ramp crosses the flip (2.134 ns = edge 7 + 34 ps). The node that ngspice named
varied: inp, lq, lb, the slicer's ckb, nq, sbn, ob, even vdd.
Evidence (copies of the ten coarse decks of each stopped run, run by hand on the same header and cells):
- as written, 8 of 10 decks stopped at wload = 1 and 3 of 10 at wload = 2, all with ngspice exit code 1;
- all 11 of those ran with 0.15 fF on each stand-in's output, with the stand-ins removed, with a plain 0.5 fF on
  q and qb instead of the stand-ins, or at a 1 ps step;
- 6.15 fF instead of 6 fF on the input nodes, a change of the same size somewhere else, still stopped 10 of 11;
  0.02 fF on the stand-ins' outputs mended 8 of 11.
A second bench fault hid this: the bench's fallback (a deck that fails at 2 ps with "timestep too small" runs
once more at 1 ps) never ran. ngspice 45 exits 1 on this failure, and the check read only the error's text,
which then says "ngspice exited 1; see ...".
The slicer and its cells are unchanged. The same decks decide at 1 ps, and at 2 ps once the stand-ins' outputs
have their wire.

## Cause of 3 and 4: the window search, not the slicer
The slicers flip in every window tried. In the run folders of the study, the decisions of the two windows that
the search went back and forth between are:
- ss wload = 2, os08p0t2 (fine, 0.5 mV steps): in the window 87.8..90.8 mV, every value of the up ramp decided 1
  (so the up flip lay below it) and the down ramp flipped at 88.55 mV. In the window 85.3..88.3 mV, the up ramp
  flipped at 88.05 mV and every value of the down ramp decided 0 (so the down flip lay above it).
- tt wload = 2, es01p0t2 (final): in 85.53..88.53 mV the up ramp was all 1 and the down ramp flipped at 86.28
  mV. In 83.03..86.03 mV the up ramp flipped at 85.78 mV and the down ramp was all 0. es14p0t0 (the low
  threshold, near -88 mV) did the same.
The up and down flips of one slicer lie 0.5 to 1 mV apart (hysteresis_worst_mv is -1.0 at wload = 2, -0.5 at
wload = 1). A window is 3 mV wide and moves by 2.5 mV, so two windows in a row share only two points (0.5 mV).
When the two flips lie either side of that shared stretch, each window holds one flip. The search moved the whole
window every time and came back, 12 times.
The first up decision after the preset also sees a threshold about 0.5 mV lower than later decisions. The
reference starts from its operating point and settles as the kickback begins. In a one-case copy of the ss
wload = 2 fine deck (schematic), the reference pair moved from 63.81 to 64.11 mV differentially and from 132.8 to
129.8 mV in common mode over the deck's 16 decisions.
The search range was not the limit: the coarse ramp had put both windows within 2 mV of the flips.

## Fix (mismatch/run.py)
- The stand-ins' outputs carry a local net's wire, {0.15f*wload} (LOAD_WIRE), the specification's estimate for a
  local net. The slicer's load (the inverters' gates) is unchanged.
- Runner._one reads the log as well as the error, so a 2 ps deck that fails with "timestep too small" runs again
  at 1 ps when ngspice exits 1 too. The failed log is kept as deck_failed_long_step.log.
- find_flips: a case whose next move would take it back to a window it has already tried gets one window that
  spans both. Its centre is halfway and its halfwidth 2.75 mV: 12 points on the same 0.5 mV grid. Such cases run
  in decks of their own, named ..._<tag><attempt>w<decisions>_*. A case that never goes back runs exactly as
  before.
Tests (tests/test_mismatch.py): a fake slicer whose up ramp flips at 87.6 mV and whose down ramp flips at 88.6
mV, from a centre of 89.3 mV (the old search ran out of moves; the new one gives 87.55 and 88.55 mV); a fake
ngspice that exits 1 on "timestep too small" at 2 ps (the old runner stopped; the new one reruns at 1 ps); and
the deck's stand-in outputs with their wire. The old code fails all three; `pytest tests` passes (265).

## Figures after the fix
Runs of this change: `signoff sim signoff/ipamdqslice.toml mismatch --corner C [--at wload=2]`, schematic, 20
seeds, phase 0, on the tree as it stood after blocks/link.py's change of the model's clock path
(docs/failures/model-clock-line-from-rest.md). threshold_error_mv (limit 10), with the worst seed / phase /
threshold (0 low, 1 mid, 2 high):

| corner | wload = 1 | wload = 2 |
|---|---|---|
| tt_0p70V_25C | 6.820 (seed 12, phase 0, low) | 6.360 (seed 12, phase 0, high; widened: es01p0t2, es13p0t0, es14p0t0) |
| ss_0p665V_100C | 7.054 (seed 14, phase 0, low) | 5.992 (seed 12, phase 0, low; widened: os08p0t2, es12p0t0) |
| ff_0p735V_0C | 6.204 (seed 1, phase 0, low) | 6.297 (seed 12, phase 0, high; widened: os18p0t2, es07p0t1) |

With the wire, no deck needed the 1 ps rerun. Before the wire was added, with only the other two changes, the ff
runs needed it 9 times (wload = 1) and 3 times (wload = 2), and their worst figures were the same. With the wire,
individual offsets moved by one fine step (0.25 mV) at 6 slicers at ff wload = 1, at 3 at ff wload = 2 and at 1
at tt wload = 1, with every worst figure the same. At ff wload = 2 one of those moves changed seed_08's low code,
so that threshold's error went from -4.00 to +2.29 mV.

ss_0p665V_100C, wload = 1: every figure is the same with this change as without it, on the same tree. The old
mismatch/run.py (a copy, run with the sign-off's environment on the same header and cells) and the new one give
the same 7.054 mV, seed 14, phase 0, low threshold, and every other printed line is the same too. Before the wire
was added, all 41 decks were the same text; with it, 37 decks differ and no figure moves. That is not the CI
run's 4.946 mV (seed 17), because the tree under the bench has changed since that run. blocks/clock.py now times
the model's clock path from a running clock. At ss that moved the nominal training's delay code from 42 to 43 and
the targets of phase 0 from -87.747 / -1.155 / 87.857 mV to -87.506 / -1.309 / 87.383 mV. seed_14's low
threshold then lands on code 8, not 7: model threshold -84.20 mV, effective -80.45 mV, against the target's
-87.51 mV. seed_17's low threshold is now 4.705 mV off. The wire-load study's tt wload = 1 figure (6.767 mV) was
of the older tree too.

Left as it is: each deck's first decisions come before the reference has settled (about 0.5 mV, above). The mean
of the up and down flips takes most of it out. A run-in before the ramps would remove it, but it would change
every deck and could move the wload = 1 figures.
