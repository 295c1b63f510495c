# rx_demux1to2: no operating point with keeperless (dynamic) flops

## What was seen
The first lean demultiplexer (the same A/B/E/O arrangement, flops made of two clocked inverters with no keepers,
558 devices) had no operating point in its bench at tt_0p70V_25C: dynamic gmin stepping, true gmin stepping and
source stepping failed, and the transient operating point stopped with "timestep too small", every node NaN. A
deck of only three such flops needed source stepping. A first fix, making the latch that rests off conduct
during reset (rst devices in parallel with its clock devices), let the bench converge but not the lane's receiver
operating point (lane/deck.py build_op, part "rx", run by hand with that cell at tt): gmin and source stepping
failed, with singular-matrix warnings on the demultiplexer's stack nodes and node voltages of about 1e6 V before
the NaNs. The static design converges there with dynamic gmin stepping.

## Cause
At DC with the clocks stopped, one latch of each keeperless flop is off, and its stored node is tied to nothing
but off devices: only leakage sets its voltage. With every latch made transparent during reset instead, the DC
circuit became chains of eight to ten high-gain stages from each slicer's output to q, and the Newton iteration
of the whole receiver diverged.

## Fix
While rst is high every flop's clock rests low whatever the phase clocks do (each phase's flop clocks pass a NOR
with the buffered reset rsti; the divider holds ck1g75, and so the banks' clock, low), so every flop's master
(the E bank's slave) is on, and the latch that is off has its stored node pulled to vss by one nmos on rsti. That
latch stays off for the whole reset, so the nmos never fights a driver; every node but the stack node of an off
stage is driven, and each flop cuts the chain. The divider keeps the ungated ck180 buffer, so ck1g75 still rises
on the first ck180 rising edge after rst falls. Cost: 76 devices. With it the bench's operating point
converged at tt (dynamic gmin stepping, 3.4 s), and the lane's receiver operating point, run by hand with this
cell, converged at tt_0p70V_25C, ss_0p665V_100C and ff_0p735V_0C (dynamic gmin stepping, 4 to 5 s; the static
design took 12 s at tt), every node finite.
