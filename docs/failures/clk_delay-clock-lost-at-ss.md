# clk_delay: the 7 GHz clock lost at the slow corner with too much load a node

## What was seen
The first clk_delay (twelve inverters, nfin 4/4, eight loaded nodes, 0.28 or 0.5 fF unit) gave 105..141 ps of
range at tt, but at ss_0p665V_100C the output stopped toggling at code 31 or code 63 (the measurement of the
sixth output edge fell out of the window); the loaded nodes swung only 0.17..0.65 V.

## Cause
The range grows by about 1.4 times from tt to ss (slower devices, 0.665 V, capacitors 15 % up), so 13 ps of
added delay a node at tt became 18 ps at ss, and edges that slow no longer reach the rails in half of a
142.9 ps period.

## Fix
Range aimed at about 80 ps at tt (119 ps at ss, still well over 72 ps), at most 8 units on a node, inverters
nfin 8/8 with a unit of 0.55 fF, and loaded nodes spread over four pairs with unloaded stages between: every
node swings rail to rail at ss code 63.
