# The mismatch bench judged a slicer still moving at one code, let a code end pass its seed, and mixed zeros by construction into the first adaptation's gap

## What was seen
CI's run of bef878d, bench `mismatch` at ss_0p665V_100C:
- codes_still_moving = 1: six slicers moved in round 1, and two of them (seed_02/p3/t0 between codes 45 and 46,
  seed_14/p2/t0 between 37 and 38) swapped at each of rounds 1 to 3. threshold_error_mv = 4.006 took each at the
  code of the last adaptation only: seed_02/p3/t0 at 46, +1.687 mV (at 45 it is -1.970 mV), seed_14/p2/t0 at 38,
  +1.188 mV (at 37, -1.470 mV).
- A seed whose adaptation ended at a code end (the logic's fail code 4: a threshold code at 0 or 127) was counted
  (adaptation_code_end_failures) and its codes judged as if it had passed. The set that counted it followed the
  seed's last trained model, not the model a round used: a round that took a seed's codes from a model trained
  before (the cache) left the set as the training before had it.
- first_adaptation_model_vs_transistor_worst_mv = 0.500 was the worst over all 240 slicers, and 166 of them were
  slicers that the first adaptation left at their code, where the gap is zero by construction (the model's
  threshold there is that code's own measurement). Over the 74 slicers it moved, the gaps read were -0.5 to
  +0.5 mV, each a multiple of 0.25 mV.

## Cause
1. The bench kept one effective threshold a slicer, the one at its last code, although every code a swapping
   slicer visits had been measured on transistors when it got there.
2. The adaptation loop took fail code 4 as a note, not as a failure of the seed.
3. The gap is a transistor reading, not a quantity built by construction, but it is read on a grid laid from the
   prediction: at a new code the locating ramp starts at the model's threshold (the old code's effective threshold
   plus the slicer's DAC step between the two codes), and the locating and fine ramps step by 0.5 mV, each flip
   read between two ramp values. So the gap comes in quarter millivolts and is good to 0.25 mV; 0.500 is two such
   steps. What the figure did not say was how it was formed, its resolution, and that most of the slicers it was
   taken over could only give zero.

## Fix
mismatch/judge.py, from thresholds that the bench has measured already (no deck more):
- a slicer whose code the last adaptation still moved is judged at every code that the adaptations put it at from
  its first move on, and the worst counts in threshold_error_mv (slicers_judged_at_several_codes, codes_judged,
  each such slicer with its errors on stderr);
- a seed fails when any of its adaptations ended at a code end, or when a code it is judged at is 0 or 127: it is
  named on stderr, seeds_failed counts it, seeds still counts every seed run, and threshold_error_mv is then
  'failed' (no number, so the row can not pass); threshold_error_passing_seeds_mv gives the worst over the others.
  mismatch/adapt.py keeps a code end with the codes of each trained model, so that a model taken from the cache
  gives its code end again;
- first_adaptation_model_vs_transistor_worst_mv is taken over the slicers that the first adaptation moved
  (first_adaptation_slicers_moved), eff(new) - (DAC(new) + eff(old) - DAC(old)), with its sign, its slicer and
  _bound_mv (the gap read plus the quarter millivolt of the reading).

The bench at ss_0p665V_100C on this tree (its other uncommitted edits of the link's blocks and the model were in
the working tree, so the targets moved by up to 1 mV from CI's run): five slicers still moving after four
adaptations, each judged at both of its two codes (the worst of them 2.703 mV, seed_07/p0/t1 at code 56);
threshold_error_mv = 3.762 (seed_20/p2/t2 at code 94, a slicer that had settled), seeds_failed = 0;
first_adaptation_slicers_moved = 65, the gap 0.750 mV at worst (seed_02/p3/t0, -0.750), 1.000 mV with the reading's
quarter millivolt. Its decks took 1789 CPU s against CI's 1764 (other codes, the same kinds of deck).
