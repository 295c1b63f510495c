# zq_comparator: "timestep too small" at a 5 ps maximum step, and a latch that starts metastable

## What was seen
benches/zq_comparator.sp with `tran 10p ... ` (no maximum step) or a maximum step of 5 ps stopped with
"Timestep too small ... trouble with node rsel0" a few to 40 ps after a rising clock edge, at tt_0p70V_25C, with
either solver (SPARSE, KLU), with method=gear, itl4=100 or extra breakpoints after each edge. chgtol=1e-17 ran
but cost as much as a 2 ps step. Before that, the transient's operating point left the SR latch at its metastable
point (out = outb = 0.334 V), and the first steps resolved it with large steps.

## Cause
The regeneration of the StrongARM (the large pair's drains, oa/ob near mid-rail for about 20 ps) is stiff for the
kit's BSIM-CMG at steps of several ps; rsel0 is only the node that ngspice names. The latch's metastable DC
solution is a true solution of the equations, so a .nodeset is released back to it.

## Fix
A 2 ps maximum step (`tran 1p ... 0 2p`) with the gear rule, in the bench and in blocks/zq.py's comparator
transient, and a second run when ngspice stops all the same. At 2 ps the trapezoidal rule stopped once at
ff_0p735V_0C (rsel 2, 70.6 ns, a decision 0.25 mV from the threshold), and gear, which ran that case, stopped
once at ff at rsel 0 (6.6 ns); the same deck cut to 12 ns ran through it: the failing point moves with the step
sequence, about once in a few hundred decisions. So the bench runs a transient that ends early again at a 1 ps
step (it says so in its output), and blocks/zq.py runs a deck that stops again at 1.5 ps, then 1 ps. The
transient's operating point holds out at 0 (`.ic v(out)=0`), which makes outb = 1 a real operating point. The
cost is about 0.5 CPU s a ns for three comparators, so the model's short transient takes ten decisions at each
reference (40 to 55 CPU s a corner), and the bench 3 to 5 CPU minutes a corner.
Since then blocks/zq.py's transient keeps the 2 ps step (1.5 and 1 ps in its reruns) only in windows around the
clock's edges, at about a third of that CPU (docs/failures/zq_comparator-ramp-cpu.md).
