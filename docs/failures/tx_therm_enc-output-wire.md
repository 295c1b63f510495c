# tx_therm_enc: the outputs to tx_ser4to1 carried no wire in the TX slice

## What was seen
The twenty nets from the four encoders to the five tx_ser4to1 had no wire capacitance in the lane: the encoder
held {0.15f*wload} only on its internal nets, tx_ser4to1 holds none on its d inputs, and lane/tx_slice.sp adds no
parts. Only benches/tx_therm_enc.sp put 0.3 fF at each output, and its latch replica lacked the latch's own wire
loads on x and qb.

## Cause
Each cell carried the wire of its internal nets; the wire between two cells belonged to neither.

## Fix
cells/tx_therm_enc.sp now carries {0.15f*wload} on each of its five outputs (the driving cell holds the net).
The bench's latch replica has the latch's wire loads and no extra output capacitance, and its measurement is a
loop over the 24 level steps (181 lines instead of 874; the loop, run on the old cell and old load, gave the old
figures to 0.001 ps). Figures now: arcs 8.0 to 10.7 ps at tt (worst skew 2.6 ps), 9.7 to 13.0 ps at ss (3.3 ps),
6.8 to 9.2 ps at ff (2.4 ps), signoff sim at each corner.
