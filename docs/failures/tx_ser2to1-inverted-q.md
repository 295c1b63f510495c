# tx_ser2to1: every output bit inverted in the first cut

## What was seen
benches/tx_ser2to1.sp at tt_0p70V_25C printed bit_errors = 168 of bits_checked = 168: q0..q7 were the exact
complement of the expected PRBS7 bits at every ck0 edge, while ck1g75 and the word order were right.

## Cause
The flop's output inverter took its input from y2, the slave's inverter output. Along d -> x1 -> y1 -> x2 -> y2
the polarity is d, not d, not d, d, so one more inverter gave q = not d.

## Fix
The output is taken from the slave inverter's output y2 through two inverters (1/1, then 3/3), so q = d.
The bench then printed bit_errors = 0 of 168.
