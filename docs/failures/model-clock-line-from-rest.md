# The model's clock path timed the delay line's first edge from rest, slower than a running one

## What was seen
In the wire-load study (`make wireloads` against the CI sign-off run of commit 085efa7, 2026-12-19), the lane at
ss_0p665V_100C with wload = 2 (transistors, 592 bits; analysed again after the mend of lane/analyse.py's first
pass) had 4 symbol errors in 257 and a worst sub-eye of 7.6 mV at the slicers' instant, with its left margin
1.6 ps: the eye was open by 53.5 mV, but 13.8 ps after the instant that the training had chosen (delay code 53).
At wload = 1 the same corner's eye lay 3.6 ps after the instant. The training centres the instant on the model,
so the model's timing was off against the lane's.

## Cause
The model's clock path (blocks/clock.py measure_clock) is source -> ck + ck -> out of the delay line at the code +
dck -> ck0, the middle term from the lines run, which drove each code's line from rest and timed its first
rising edge. That first edge is slower than a running one at the heavy codes (the likely reason: the loaded
nodes do not settle within a half period, so a running clock starts each edge short of the rail and crosses
mid-swing sooner). At ss with wload = 2 and code 53 (schematic, the lines run against the whole path run at that code in the front deck, 1 ps
trapezoidal): ck -> dck 209.2 ps from rest against 199.8 ps running, and the path 546.8 ps in the model against
536.6 ps in the whole path and 536.2 ps in the lane: the model's clock came 10.6 ps late, the training put the
instant that much early. At wload = 1 the same error was 4.0 ps at ss code 41 (463.4 ps against the lane's
459.4 ps); at code 0 the two methods agreed within 0.02 ps.

## Fix
The lines run replays the recorded clock for four periods and times each code's line on the fourth rising edge
(REPLAY_EDGE; the out edge nearest the from-rest delay after it, since more than one edge is in flight in a long
line). The front run lasts to 2.99 ns to hold the longer replay. Runs of measure_clock after the change
(schematic): ss wload = 2 code 53 538.5 ps (lane 536.2), ss wload = 1 code 41 459.9 ps (lane 459.4), range
116.7 ps at ss (the delay bench, a separate deck, gives 117.1). The part's CPU grew from about 50 s to 134 to
157 s. tests/test_blocks_clock.py has lines whose first edge is slower than their running ones, a long line
among them.


## Before it: the lane's measurement stopped on the divider's first pass
The same lane run had first stopped in lane/analyse.py ("no edge within 35.7 ps of 1.02289 ns"): at the divider's
start after reset the first ck90 edge came 33 ps after the first ck0 edge, not one UI (71.4 ps), and the pass
that the first ck1g75 edge reads was taken on those edges; from the next pass on, the phases were within 7 ps of
the plan. That pass lies in the run-in, so it is now left unread, like a pass taken before the clocks start; the
same slip on any later pass still stops the run (tests/test_lane_bench.py).
