# Lane: CPU time went into breakpoints of the bench's clock sources

## What was seen
With every block as transistors (about 3400 devices), the lane's deck took 137 s for its first 0.6 ns at tt (75 s
of it transient), 650 time points at a 2 ps maximum step: about 4.5 CPU seconds a bit. Nine tenths of the
transient time was device evaluation (ngspice's rusage: load 66 s, factor 3 s, solve 1 s).

## Cause
Each PULSE source stops the time step at each of its four corners and restarts with tiny steps: the four TX
clock phases and the two legs of the forwarded clock put about 70 corners in 0.6 ns, and about six time points
follow each. Two time points in three were spent restarting after a corner.

## Fix
The bench's clocks are smooth square waves, v = vdd/2 (1 + tanh(K sin(2 pi (t - t0)/T))), with edges as fast as
the 15 ps ramps they replace (10-90 % in 12 ps) and no breakpoints; the same 0.6 ns took 319 time points and
51 s of transient. The solver is KLU. A 4 ps maximum step lost convergence at a reset edge ("timestep too small
... node rst"), so the maximum step stays 2 ps. The seven other DQs' delay lines on clk_rx are replicas of the
delay line's input stage (lane/make_parents.py), not seven whole lines.
