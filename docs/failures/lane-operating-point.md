# Lane: no operating point of the whole lane at some delay codes

## What was seen
With every block as transistors, ngspice found the lane's operating point at delay codes 8 and 32 and failed
at 20, 44 and 56: dynamic and true gmin stepping failed, source stepping failed, and the transient operating
point stopped with "timestep too small". Without the TX slice it still failed at code 56; more gmin or source
steps, gmin = 1e-10, rshunt, a nodeset or an .ic of the clock receiver's outputs did not help.

## Cause
The lane holds a few hundred static latches and flops, the cross-coupled chains of the delay line and the
clock receiver's loops; at DC with the clocks stopped most of them are bistable, and the stepping methods lead
the whole matrix through states where some of them are balanced on their threshold. Which code fails is a
matter of how the iteration happens to go, not of the code. The receiver on its own (phase clocks low, reset
high) converges at once, without any stepping, at tt, ss and ff.

## Fix
The lane bench runs two decks (lane/deck.py): the receiver's operating point (build_op), then the whole lane's
transient with uic from those node voltages (build(..., ic)). The receiver's slow bias nodes (vref, the CTLE's
1 pF reference gate, the DAC outputs, the tail mirror) start settled; the TX slice and the clock path power up
from 0 V, their dividers held by the reset until it falls at 528 ps, the clock receiver's coupling settled
(0.35 ns) long before the compared symbols. The operating point costs 6 to 12 s of CPU and is counted in the
bench's cpu_s_per_bit.

## Later: the whole lane's operating point as a third step, and why it went again
A third start-up step was added after the fix above: the whole lane's operating point, with the two parts'
voltages as a .nodeset, the transient to start from it where ngspice found it. In runs of the lane as it stood
then (lane/run_lane.py, codes of a training at tt, delay code 21), ngspice found no operating point of the whole
lane at tt_0p70V_25C or ff_0p735V_0C (dynamic and true gmin stepping, source stepping and the transient operating
point all failed, the last with "timestep too small"); the failed search took about 14 minutes of CPU at tt,
and at ss_0p665V_100C it was still searching after 20 minutes. Where it failed the transient started from the
two parts' voltages anyway. So in those runs the step cost more CPU than the lane's transient and changed
nothing. The lane now starts from the two parts' operating points alone (lane/run_lane.py), as the fix above
first did; the drift check on the receiver's slow bias nodes still guards the start.
