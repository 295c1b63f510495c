# clk_rx: the receiver stopped toggling at ss with half of the typical input

## What was seen
The first clk_rx (input pair nfin 4/4, tail nfin 4, 1.5 kohm loads) toggled with the typical input
(0.05..0.30 V a leg) at ss_0p665V_100C, but with half that amplitude its output stuck high at ss; the pair's
output legs swung only 0.01..0.09 V at tt with the typical input.

## Cause
The tail PMOS with its gate at vss had only about 0.14 V across it and gave about 70 uA, so the pair's gain was
below one. The self-biased inverters then could not flip the cross-coupled pair after the second inverter,
which needs a real swing to change state.

## Fix
Tail nfin 12, pair nfin 8/8, 2 kohm loads (about 200 uA): the pair's legs now swing 0.05..0.27 V, and the
receiver toggles at ss with a third of the typical amplitude (0.135..0.215 V a leg) and with the input common
mode at 0.125 or 0.25 V.
