# The model's clock path: the divider's loads lighter than the receiver's

## What was seen
In the lane runs of 2026-12-19 at tt_0p70V_25C (delay code 31, trained on the model), the divider's ck0 rose
239.9 ps after the forwarded clock's edge (modulo two periods), while the model's clock part (blocks/clock.py)
said 230.2 ps for the same code. The lane's sampling instant sat about 10 ps later in the eye than the model had
placed it: the transistors' worst sub-eye there was 37.8 mV against the model's 45.3 mV (19.9 %), and the scan's
best instant lay 21 ps earlier.

## Cause
blocks/clock.py's clock deck loaded each divider phase with one inverter of nfin 14/14 and no wire (the stand-in of
benches/delay.sp), while the lane's receiver hangs three slicer clock inverters (pmos_slvt 6 / nmos_slvt 4, each
with its clock net's 1 fF) and the demultiplexer's first clock buffer (lvt 3 / 3 and 1 fF) on each phase: about
8 fins and 4 fF more.

## Fix
The clock deck carries those inputs, device for device, with their wire. A run of its clock part at tt then gives
242.3 ps at code 31, 2.4 ps from the lane's 239.9 ps.
