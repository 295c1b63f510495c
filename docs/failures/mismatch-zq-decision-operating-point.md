# The mismatch bench's ZQ comparator decks: one operating point at NaN with plain Newton

## What was seen
The first run of the mismatch bench with its ZQ part (`signoff sim signoff/ipamdqslice.toml mismatch --corner
ss_0p665V_100C`, MISMATCH_JOBS=3) stopped after every slicer part had run: "ngspice exited 1" in the deck
652_zq1_19, the first round of the ZQ comparator's bisection for zq_seed_07 at rsel 1 (pad at 221.416 mV). Its log:
"source stepping failed", singular matrix at the tail node of the comparator, every node at NaN, then "Timestep too
small; initial timepoint". The run at a 1 ps step (the bench's rerun for "timestep too small") stopped the same way.

## Cause
The bench's one-decision decks (mismatch/zq_part.py decision_deck) took blocks/zq.py's DC_OPTIONS,
`.options klu gminsteps=0`: plain Newton with no gmin stepping, which that file chose for its driver decks (a few
tens of iterations instead of about a thousand). Here the operating point is that of a StrongARM comparator with its
clock high (evaluating) and its two inputs a few mV apart, alone in its deck: without gmin stepping Newton found no
solution, and source stepping did not either.

## Fix
decision_deck writes `.options klu` only, so ngspice steps gmin first as it does by default. The 63 decks of that
round, rerun by hand with this change: all ran, and the 62 that had run before gave the same decision each.
tests/test_mismatch_parts.py test_decision_deck_timing checks that the deck does not switch gmin stepping off.
