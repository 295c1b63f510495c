# clk_rx: no DC operating point for the whole clock path

## What was seen
The bench of the clock path (clk_rx -> clk_delay -> clk_div2quad, sine pair input) stopped at t = 0:
gmin stepping, source stepping and the transient operating point all failed, although each block's own bench
converged.

## Cause
Behind its coupling capacitors, clk_rx has no DC input: at DC both legs sit at the self-biased inverters'
switching point, so ck = ckb at mid supply, and the 18-inverter chains of clk_delay behind it sit at their
switching point too, with cross-coupled pairs on both sides. That symmetric state is the only one the
iterations reach from a symmetric start, and it is too ill-conditioned to solve.

## Fix
A 1 Mohm resistor from ck to vss and one from ckb to vdd give clk_rx a defined idle state (ck low, ckb high
when no clock arrives). Their pull is small against the nfin 16 output stage: the ck-to-ckb skew is -0.01 ps
at tt and -0.06 ps at ss (benches/clk_rx.sp). With them the operating point of the path converges by source
stepping at tt, ss and ff; benches/delay.sp goes to source stepping at once (.option gminsteps=0), which takes
0.2 s, where gmin stepping fails first and then source stepping still succeeds. Moving the offset earlier, to
the self-biased inverter's input (4 Mohm), gave 0.47..0.63 ps of skew instead.
