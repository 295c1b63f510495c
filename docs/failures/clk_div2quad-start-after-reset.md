# Divider start after reset: which forwarded edge ck0 follows moves with the corner and the delay code

## What was seen
blocks/clock.py measure_clock runs the forwarded-clock path as the lane does (rst falling at T_RST = 528.6 ps
through 100 ohm with a 15 ps ramp, mid-swing at 536.1 ps at the divider's pin) and traces the first ck0 edge back
to the bench source edge that caused it (transistors, code 0, in run folders of their own):
- tt_0p70V_25C: the first rising edge that clk_delay puts out at all (556.7 ps, from source edge 1, the one that
  rises with the TX ck180) starts the divider, 20.6 ps after rst's mid-swing crossing;
- ss_0p665V_100C: the dck edge at 607.1 ps, 71 ps after rst's mid-swing crossing, does not start it; the next one
  (732.0 ps, source edge 2, which rises with the TX ck0) does.

So ck0 follows the forwarded edges that rise with the TX ck180 at tt and those that rise with ck0 at ss: the four
RX phases are swapped pairwise (ck0 <-> ck180, ck90 <-> ck270) between the corners, 2 UI of the symbol-to-phase
map. At ss the divider's release lies somewhere in 607..732 ps; at codes 10 and above every dck edge comes more
than 13 ps later than at code 0, so the edge before 732 ps falls inside that interval and the start edge at those
codes can not be told from the front run (54 codes "marginal" in the part's check).

## Cause
rst is released asynchronously, at a fixed time after t = 0 that has no relation to the forwarded clock, and the
clock path's delay from the bench source to ck0 (326..421 ps at tt, 367..489 ps at ss over the codes) is more
than two 7 GHz periods: which dck edge is the first one after the release depends on the corner, the code and
the clock path's start-up, and the release itself takes a corner-dependent time after rst's mid-swing crossing.

## Fix
Not fixed here (the blocks are not this measurement's). The model's part carries it: path_delay_s adds T7 at the
codes where ck0 follows the ck180-side source edges, and divider_start_source_index / divider_start_marginal_codes
say where that is uncertain. Either the lane's alignment must accept a start on either edge (a 2-symbol shift of
the phase map), or rst should be released in step with the forwarded clock (retimed by a flop on dck), so that
the divider always starts on the same edge.
