# logic bench: the model's decision rows reached the deserialiser one phase off

## What was seen
The first threshold-adaptation case ended with status "threshold code at an end of the DAC range": codes ran to
0 and 63 while the mid thresholds' PRBS reference had locked.

## Cause
The bench (verif/logic_bench.py) cut each block of Link.sample's rows at the first row taken after the block's
first symbol, which is row H - floor(c0 / UI) of the call (c0 the first ck0 instant). That row's phase is c0's
UI within the 3.5 GHz period, not always ck0, so the logic, which takes symbol m of a received word as phase m % 4
(rx_demux1to2 delivers q0..q11 as phases 0..3), credited each decision to the wrong slicer.

## Fix
Each block delivers rows H - 4 .. H + B - 5 of its call: the first is a ck0 row, as the demultiplexer's are, and
each is still taken before the call's last symbol is launched (c0 < 4 UI). A delay code that moves c0 across the
3.5 GHz period slips the rows by four symbols, which the checkers re-synchronise after. Threshold adaptation then
ended within 3.4 mV of the sampled levels' midpoints (case threshold_adaptation).
