# tx_ser4to1: UI widths spread once its stack nodes carry the local-net wire estimate

## What was seen
With {0.15f*wload} on every series-stack node of the TX cells (the cure of the lane's Newton divergence at
2 ps, docs/failures/lane-time-step.md), the tx_ser4to1 bench (signoff sim tx_ser4to1, schematic) gave UI widths
of 68.5 to 74.4 ps at tt_0p70V_25C, 65.0 to 77.7 ps at ss_0p665V_100C and 70.2 to 74.0 ps at ff_0p735V_0C,
against 70.7 to 72.1, 69.4 to 73.4 and 70.9 to 72.3 ps without those capacitors; in the lane the data arrives
about 3 ps later (data delay 303 -> 305 ps at tt, 12-word runs of the lane deck).

## Cause
The 4:1 stage's tri-state stacks (n1, n2, p1, p2 between the clock devices of consecutive phases) share charge
with the output when their phase turns on: a stack node loaded with 0.15 fF holds the level of the previous
symbol and pulls the output that way at the start of each UI, by an amount that depends on the data pattern.
0.15 fF is the specification's estimate for a local net's wire; the kit's extracted standard cells (asap7sc7p5t,
R netlists, 307 two-transistor stack nodes read) give such a shared-diffusion node 0.5 to 41 aF to VSS (medians
1 to 6 aF), so the estimate is pessimistic for these nodes by a factor of about 4 to 100.

## State
Mended in tx_ser4to1 by its static mux on 25 % pulses (docs/failures/tx_ser4to1-pattern-memory.md): its stack nodes
no longer hold a charge that depends on the data, and they carry only their shared diffusion's junction
capacitance. What follows is the state before that change.

The stack-node capacitors stay in the cells (they are what lets the lane run at 2 ps, and every other cell of
the project carries the same estimate on its stack nodes). With them the lane meets its rows at every corner in
the clean-clone sign-off run (0 errors in 145 symbols, worst sub-eye 46.1 mV). Not mended yet: the tri-state
stacks' charge sharing. The cure would be in tx_ser4to1's stacks (the clock devices next to the output, or a
stack that precharges its inner node) or a per-node estimate from an extraction of those stacks (0.02 to 0.05 fF
also let the TX slice alone run at 2 ps at ff in runs of that deck: 0.05 fF in 2 of 2, 0.02 fF in 6 of 8).
