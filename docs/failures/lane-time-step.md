# Lane: "timestep too small" with a 2 ps maximum step

## What was seen
With a 2 ps maximum time step, the lane at ss_0p665V_100C ran to the end (137 symbols, no error), but at
tt_0p70V_25C every run stopped at 9.84457 ns with "Timestep too small ... trouble with node tck0", whatever the
delay code (8, 20, 32, 44, 56) and with either solver (KLU, SPARSE); at ff_0p735V_0C it stopped at 0.18 ns
(0.13 ns with method=gear). A 4 ps maximum step stopped the typical run at 0.38 ns.

## Cause
Not found in full. tck0 is the bench's 3.5 GHz TX clock node (100 ohm from its source), which carries the
gates of the TX serialisers' ck0 clock inputs; every failure is on it, some tens of ps after one of its edges,
where many TX latches switch at once. With a 2 ps step the step sequence reaches a state from which Newton does
not converge at any step size; the same run with a 1 ps step passes that instant. The kit's models are known
here to need a time step of 1 ps or less.

## Fix
The lane's maximum step is 1 ps at every corner (lane/deck.py). The fast corner then ran to the end (137
symbols, no error); the cost is about 1.7 times the CPU of a 2 ps step.
