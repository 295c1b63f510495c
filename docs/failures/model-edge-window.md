# The edge measurement: windows of 8 UI could not be continued

## What was seen
The first edge run (blocks/tx_edges.py, tt_0p70V_25C, the ZQ codes 18 19 18 20 23 and trim 9 of that corner,
each new level held 8 UI, the continuation fitted over the window's last 3 UI) stopped on its own check: edge
0 -> 3 missed the linear tail by 3.22 mV rms over the fit span (limit 1 mV); 1 -> 3 by 3.07, 2 -> 3 by 2.12, the
others 0.05 to 1.3 mV.

## Cause
The window was too short for the response. An edge reaches the CTLE output about 4 UI after its launch (the
serialiser, the driver, 199 ps of flight in the channel, the CTLE: the 0 -> 3 edge crosses its middle 281 ps
after the launching clock), and the CTLE's peaking overshoots by about 19 mV (8 %) and recovers over the next
3 UI. A window of 8 UI fitted its last 3 UI inside that recovery, where the transistor edge and the linear tail
run (a 15 ps step from 50 ohm into the same channel and receiver) still differ in shape, most at level 3, where
the termination and the CTLE compress.

## Fix
Each level is held 12 UI and the continuation is fitted over the last 4 (8 to 12 UI after the launch, 4 to 8 UI
after the edge arrives, on the channel's slow tail): the misfits fell to 0.01 to 0.16 mV on the same corner and
codes. The run is 196 symbols (10.3 ns) against 52 for the pulses before; it runs at the lane's 2 ps Gear step.

## Then: one tail for every edge missed the landing check at ss
The first blocks run at ss_0p665V_100C with 12 UI windows (codes of that corner, trim 13) stopped on the landing
check: at the end of the closing run of level 3 (26 symbols) the transistor run sat 1.17 mV above what the edges
predicted (limit 1 mV; 0.38 mV at tt). Every edge had been continued by the tail of one step from 0 V to vdd/3
at the source, whose shape the termination's and the CTLE's operating point at the low levels set; the edges
into level 3 settle where the transistor termination conducts more and the CTLE compresses, and their tails
are slower. Fix: tail_deck runs a step into each level from a neighbouring one (four copies side by side in one
transient, 38 CPU s at ss); the same waveforms then gave a landing residual of 0.34 mV and fit misfits of 0.01 to
0.35 mV (twelve tails, one a transition, gave 0.26 mV at 134 CPU s: not kept).

## Then: the static serialiser's start left a step's tail under the first edge
The first blocks run at tt_0p70V_25C with the static tx_ser4to1 (pulse-clocked NAND/NOR mux, its q and qb for the
driver's balanced gate paths) stopped on the same check: edge 0 -> 1 missed its tail run by 6.95 mV rms (limit
1 mV). The run's level 0 before that edge sat at -110.6 mV against its operating point's -121.3 mV and crept
towards it by about 0.17 mV a UI.

Cause: the edge run started at an operating point with the TX powered, where the serialisers' latches hold states
of their own rather than word 0's: mu0, md0 and md1 stood high (the pad at 229 mV, a level near 2). When the latch
chains had taken word 0 in, the pad stepped to level 0, and the channel's skin-effect tail of that 229 mV step
(1/sqrt(t)-like: the far end still 6 mV off after 2 ns) lay under the first edge's window. The tri-state cut's
operating point happened to put its outputs at the word's level. Holding level 0 longer (24 symbols) left 2.97 mV
of misfit; the TX powering up from 0 V all at once (as in the lane) still sent 3.5 UI of another level before the
chains held word 0 (level 0 1.2 mV off after 1 ns).

Fix: the edge run powers the TX up from 0 V in two steps: the serialisers' supply over 200 ps from t = 0, the
driver's over 200 ps from 400 ps, when the latch chains hold word 0, so the driver comes up onto level 0 with the
pad at 0 V (a design-work copy of the deck at tt: level 0 within 0.05 mV of its operating point from 0.8 ns on).
The first edge is launched 12 symbols on, at 1.17 ns (blocks/tx_edges.py, SER_RAMP, DRV_RAMP_START, LEAD).
