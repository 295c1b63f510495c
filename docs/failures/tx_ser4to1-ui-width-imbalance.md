# tx_ser4to1: high UIs shorter than low UIs

## What was seen
With the tri-state stacks at 3/3 fins and the first output buffer at 3/3, benches/tx_ser4to1.sp (local run at tt)
gave UI widths of 69.7 to 73.1 ps: every high UI about 70.2 ps and every low UI about 72.6 ps, in both the
1010 and the 0101 sections (so by polarity, not by position).

## Cause
A high UI starts on a tri-state pull-up (pmos stack) and ends on the next stack's pull-down (nmos stack); with
the chain's rise slower than its fall by about 1.2 ps, highs lose 2.4 ps. Changing the stacks to 4/3 or 3/4 fins
overshot by about 4 ps either way.

## Fix
The first buffer after the mux node is pmos 4 / nmos 5 (a faster fall of mb gives a faster rise of q). Widths are
now 70.8 to 72.0 ps at tt, 69.1 to 73.8 ps at ss and 70.9 to 72.3 ps at ff.
