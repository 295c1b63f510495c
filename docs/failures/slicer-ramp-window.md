# The slicer's ramp measurement took in the ramp's return with the wire loads doubled

## What was seen
In the wire-load study (`make wireloads`, signoff sim ... --at wload=2), the benches blocks and lane stopped at
tt_0p70V_25C and ss_0p665V_100C in blocks/link.py's slicer measurement: "cycle 0: 2 input zero crossings near
the clock edge (want 1)". At wload = 1 the same measurement had run at every corner.

## Cause
The measurement (ramp_decisions) looks for the replica input's zero crossing within 0.4 T35 (114.3 ps) of each
clock edge. The swept crossings lie 16 ps before to 74 ps after the edge, but the input ramps back and crosses
zero again about 114 ps after it: in the tt run at wload = 2 the return came 114.22 ps after the edge (the
clock's edge at the slicer came a little later with twice the wire on its net), inside the window. The window
was a measurement's margin, not the design's.

## Fix
The window is 0.3 T35 (85.7 ps): it holds every swept instant and leaves out the return. Where the old window
found one crossing, that crossing was the swept one, which lies within the new window too, so every run that
passed before gives the same figures. tests/test_blocks_link.py has a case with the return 100 ps after the
edge, which the old window took in.

## Then, at ss_0p665V_100C with wload = 2
With the window mended, the benches blocks and lane at ss_0p665V_100C with wload = 2 stopped in the same
measurement's second pass: "slicer ramps overlap: tau out of range" (blocks/link.py slicer_deck): the fine sweep
around the flip that the first pass found would put a ramp's crossing after the point where the deck's ramp
returns (110 ps after the edge). Not looked into yet: whether the slicer's effective sampling instant at ss with
twice the wire really lies that late (a finding for rx_slicer) or the first pass's flip is mis-read. Until then
the rows of those two benches have no wload = 2 figure at ss (docs/wire-loads.md says so).

## And at tt_0p70V_25C with wload = 2
The benches blocks and lane at tt_0p70V_25C with wload = 2 passed the slicer measurement and stopped in the
clock path's: "fewer than two ck0 edges to time the divider" (blocks/link.py). Not looked into yet: whether the
divider fails to toggle in that deck with twice the wire (a finding for clk_div2quad or the delay line's
output) or the measurement's window is short. The delay bench, which runs the same path over all 64 codes, is
the check to read beside it in docs/wire-loads.md.
