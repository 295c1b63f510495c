# The wire-load study refused at its start: two benches' decks use no {wload}

## What was seen
The first `make wireloads` of the release (a clean clone of 4f7640b, 2026-12-23, against CI's run of it) stopped at
once: `signoff sim ... lane mismatch delay logic rx_ctle clk_delay --at wload=2` printed "SIGNOFF ERROR: the deck of
bench rx_ctle never uses {wload}, which this row or its corners set" and wrote no values.csv; a run of bench
clk_delay alone at wload = 2 gave the same error for its deck. The wload = 1 run beside it had finished.

## Cause
The study had just been widened to the project's own rows (ctle_boost_7ghz on bench rx_ctle, clk_delay_carry_step
on bench clk_delay). signoff sim refuses `--at wload=2` for a deck whose own text never uses {wload}: it does not
read the cells' uses (shared/notes/known-here.md). benches/rx_ctle.sp and benches/clk_delay.sp carry no wire of their
own: the wires of rx_ctle and clk_delay are in the cells, and the decks' replicas of the next stage hold none.

## Fix
The study leaves those two benches out, with that reason on its page (wireloads/report.py NOT_RUN), and shows their
rows with the sign-off run's figure. The blocks' wires are still doubled where the specification's rows read them:
rx_ctle in bench lane (sub-eye height and width, the model's agreement), clk_delay in bench delay (range, steps,
monotonic). wireloads/run.py now also checks, before any run, that the sign-off run holds the figures of the rows
whose benches it does not run. The study was then run on 2b60edc (4f7640b with only this change). Giving the two
decks' replica nets their own {0.15f*wload} would let the study run them, but moves their figures: a design change
for a later release, not made here.
