# The slicer's ramp measurement took in the ramp's return with the wire loads doubled

## What was seen
In the wire-load study (`make wireloads`, signoff sim ... --at wload=2), the benches blocks and lane stopped at
tt_0p70V_25C and ss_0p665V_100C in blocks/slicer.py's measurement: "cycle 0: 2 input zero crossings near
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
passed before gives the same figures. tests/test_blocks_slicer.py has a case with the return 100 ps after the
edge, which the old window took in.

## Then, at ss_0p665V_100C with wload = 2
What was seen: with the window mended, the benches blocks and lane at ss_0p665V_100C with wload = 2 stopped in the
same measurement's second pass: "slicer ramps overlap: tau out of range" (blocks/slicer.py slicer_deck).

Cause: the deck, not the slicer. The runs below are blocks/slicer.py measure_slicer on the schematic, called from a
script on the sign-off headers and netlists (in a run folder of its own). The deck sets each ramp's zero
crossing at tau - lag (lag = 20 ps) after the clock edge at the bench source, and each ramp reaches its end
SLICER_TR = 60 ps after its crossing; the end must come before the return, which began 110 ps after the source
edge, so tau had to stay under 70 ps. At ss_0p665V_100C with wload = 2 the clock reached the slicer 32.5 ps after
the source edge (16.3 ps at tt_0p70V_25C with wload = 1). The first pass swept tau from -16 to 68 ps, which put
the crossings 59.4 ps before to 24.7 ps after the slicer's clock edge. Its flip was read right: one clean flip
between the points at 20.7 and 24.7 ps (22.6 ps, mixed zone 4.0 ps). The fine sweep around it wanted tau from 60
to 72 ps. So it was a ramp's end, not its crossing, that came after the return: at 112 ps against 110 ps. The
crossings themselves lay 17 to 29 ps after the slicer's clock edge. The sampling instant was never anywhere near
the return.

What the slicer does with twice the wire is real, but it is no failure. Its effective sampling instant (aperture)
after the mend is 21.9 ps at ss_0p665V_100C with wload = 2 (15.1 ps with wload = 1). At tt_0p70V_25C it is 16.3 ps
with wload = 2 and 11.4 ps with wload = 1; at ff_0p735V_0C, 12.4 and 8.9 ps. The mixed zone at ss with wload = 2
is 1.5 ps and the offset 0. The instant moves later mainly because the clock edge at the slicer is slower: the
deck's clock inverter (nfin 4/4, as in the divider's output) rises 20-80 % in 45.7 ps at ss with wload = 2,
against 29.0 ps with wload = 1 and 20.6 ps at tt with wload = 1. With a slower edge, the slicer's own clock
inverter and tails switch later after the pin's mid-swing crossing, and the slicer's own nets carry twice the
wire too. The delay sweep of the training takes up a later instant.

A difference left as it is (changing it would move the wload = 1 figures): the deck's clock net carries
3 fF x wload of wire (its 1 fF and two slicers' own 1 fF each). In the lane, ck0 carries 5 fF x wload: three
slicers, the demultiplexer and the divider's own 1 fF. In a copy of the deck with the lane's 5 fF x wload, the
aperture is 12.2 ps at tt with wload = 1 (0.9 ps later) and 24.9 ps at ss with wload = 2 (3.0 ps later). Its clock
rises in 68.8 ps, about what ck0 does in the clock path's front run at ss with wload = 2 (69.7 ps, peak 0.631 V of
0.665 V).

Fix (blocks/slicer.py): the ramp's return starts 140 ps after the source edge (SLICER_RET), so tau can go up to
100 ps. The return ends 180 ps after the edge, before the next ramp can start (189.7 ps at the smallest tau of
-16 ps). The return's zero crossing comes 136.2 ps (ss with wload = 2) to 154.4 ps (ff with wload = 1) after the
slicer's clock edge, outside the 85.7 ps window.
The coarse sweep now runs to 84 ps (it stopped at 68 ps), so the flip at ss with wload = 2 lies four points inside
it. Any flip that the coarse sweep can bracket leaves the fine sweep under 100 ps. The wload = 1 figures, before and
after, at all three corners: the same decisions at every point, and every instant within 1e-6 relative (the
aperture at tt 11.353427 ps before, 11.353424 ps after; the offset 50.3 nV both times, 4 pV apart), because the extra coarse
points move the fine sweep's centre by a few femtoseconds. The part's CPU time grew by about a fifth (26 coarse
cycles, not 22). tests/test_blocks_slicer.py test_slicer_deck_holds_a_late_flip builds the deck for the fine sweep of
ss with wload = 2 (tau 60 to 72 ps), which the old deck refused. It samples the deck's own ramps at 21.9 ps after a
clock edge 32.5 ps after the source, and reads the flip back at 21.9 ps.

## And at tt_0p70V_25C with wload = 2
What was seen: the benches blocks and lane at tt_0p70V_25C with wload = 2 passed the slicer measurement and stopped
in the clock path's: "fewer than two ck0 edges to time the divider" (blocks/clock.py front_figures).

Cause: the measurement's window, not the divider. The front run (schematic, code 0) stopped at 2.6 ns, and the
divider was timed on the ck0 edges after 2.1 ns. That is 500 ps, less than two 3.5 GHz periods (571.4 ps), so it
held two edges only if the first came within 214 ps of 2.1 ns. At tt with wload = 1, ck0 rose at 2295.1 and
2580.8 ps, the second 19 ps before the end. With wload = 2 the path is 31.3 ps slower: source to ck 240.9 ->
245.8 ps, the line at code 0 60.2 -> 68.7 ps, rising dck to rising ck0 36.9 -> 54.8 ps. So ck0 rose at 2326.4 ps
and next at 2612.1 ps, after the end (seen in a copy of the front run taken on to 3 ns). The divider toggles in that
deck: ck0 swings 0 to 0.698 V every 285.7 ps, and its master latch's qm_b falls 17.2 ps after each rising dck.
The delay bench agrees. It runs the same path at every code, but times clk_delay's out over 0.9 ns a code and the
divider's slips in one long run, with no window of this kind, and it passed at every corner with wload = 2.

The same run at ss_0p665V_100C with wload = 2, the next stop once the slicer passed there, stopped on two more of
the measurement's bounds. First: "no rising dck edge before a ck0 edge". Rising dck to rising ck0 is 74.8 ps
there, and the search reached back only half a 7 GHz period (71.4 ps). Second: the first ck0 rise after reset came
291.5 ps after rst's release (the clock path's first edges come late there: the first dck edge at 752.2 ps), and
the search for it reached only 2 T7 (285.7 ps). The divider works there too. Its master latch's qm_b falls 22.5 ps
after rising dck, well inside the half period that the latch loop needs. Its output inverter (nfin 4/4, 5 fF x
wload of wire and the receiver's clock inputs on ck0) adds the other 52 ps. ck0 rises 20-80 % in 69.7 ps and peaks
at 0.631 V of 0.665 V in its half period. That is a weak output stage for twice the wire (a note for
clk_div2quad, not a stop: the phases still come 71.4 ps apart, within 0.49 ps).

Fix (blocks/clock.py): the front run goes on to FRONT_STOP = 2.1 ns + 2 T35 + 0.1 ns (2.771 ns). The divider is
timed on the ck0 edges within two 3.5 GHz periods after 2.1 ns, exactly two whatever the path's delay. The settled
ck and ck0 edges for source to ck, the line at code 0 and the phase errors are still taken before 2.6 ns
(SETTLED_TO), so they are the same edges as before. The dck edge of a ck0 edge is now searched for over one 7 GHz
period, which holds one rising dck edge, and the first ck0 rise after reset up to 2.1 ns. With wload = 1 at tt, ss
and ff, every figure of the clock part is the same before and after, to the last digit (only its CPU time moved).
With wload = 2 the part now runs:
- tt: rising dck to ck0 54.77 ps, range 109.81 ps, largest step 2.02 ps, phase errors up to 0.30 ps, jitter
  0.275 ps rms;
- ss: 74.78 ps, 142.71 ps, 2.68 ps, 0.49 ps, 0.435 ps.

At ss with wload = 2 all 64 codes are marked marginal for the divider's start edge (the first dck edge there is
the line's very first; docs/failures/clk_div2quad-start-after-reset.md). tests/test_blocks_clock.py
test_front_figures_time_the_divider_on_two_edges feeds front_figures synthetic front runs with the timing of tt and
of ss with wload = 2. The old code stopped on both; the new one gives back the divider's delay, source to ck, the
line's delay, the start edge and zero phase errors.

docs/wire-loads.md gets these benches' wload = 2 figures from the next `make wireloads`.
