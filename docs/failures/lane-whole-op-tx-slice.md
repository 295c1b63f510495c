# Lane: the whole lane's operating point fails in the TX slice, even from the parts' operating points

## What was seen
The lane bench now starts the whole lane's operating point from a .nodeset of the receiver's and the
forwarded-clock path's own operating points (lane/deck.py build_op, parts "rx" and "clk"; both converge at once).
At tt_0p70V_25C with delay code 8 ngspice still found no operating point of the whole lane: dynamic and true gmin
stepping, source stepping and the transient operating point all failed ("timestep too small"), with singular-matrix
warnings in the TX slice (tx_ser4to1 latches, the driver's pre-drivers, tx_ser2to1's divider). The TX slice alone
(its line ended in 50 ohm, reset high) fails the same way.

## Cause
The TX slice's static latches and flops have no hint in the .nodeset, and at DC with the clocks stopped they are
bistable (docs/failures/lane-operating-point.md): the stepping methods lead them through balanced states. The
receiver and the clock path converge because their nodes are hinted or are not bistable at DC.

## Fix (what the bench does now)
The bench tries the whole lane's operating point from the merged .nodeset and starts the transient (uic) from it
when ngspice finds it; otherwise it starts from the receiver's and the clock path's operating points, the TX slice
from 0 V under its reset, and says which (`start_from_whole_lane_op = 0`, and the `start` line). In either case
the run fails when vref, the CTLE's tail-mirror and reference gates or any DAC output drifts by more than 0.5 mV
(T1.75 averages at the start and end of the compared window, lane/analyse.py drift), so a start that is not the
operating point of the receiver's slow nodes cannot pass unseen. The start-up (the three operating points, the failed one
included) cost 106 CPU s of the tt run's 2065 (counted in cpu_s_per_bit and printed as cpu_start_s). In that run the
DAC outputs started about 2.4 mV (common mode, on p and n alike) from their running value, since the receiver's
operating point has its phase clocks stopped, and settled with about 1.1 ns: 0.29 mV of drift was left over the
compared window, under the 0.5 mV limit. Not done: a hint for the TX slice's latches (e.g. from their reset state) that would let the
whole operating point converge.
