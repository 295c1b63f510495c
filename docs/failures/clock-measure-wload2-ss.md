# The clock part's measurement stopped at ss with the wire loads doubled

## What was seen
In the wire-load study of 2b60edc (`make wireloads`, 2026-12-23), bench lane and bench mismatch at
ss_0p665V_100C with wload = 2 stopped in the block stage's clock part (blocks/clock.py measure_clock), so every
row that they give had no figure at that corner: "no far-end rising crossing before a ck edge between 596.0 and
667.4 ps". With that mended, the clock part alone on the same corner's header stopped again in the delay lines'
runs: "no rising edge of a line's out within 341 ps after 40.0 ps" (code 61's run-in), and then at probe code 63
"0 rising edges of a line's out within 36 ps of 846.0 ps". At wload = 1 (every CI run) and at tt and ff with
wload = 2 the same code ran through.

## Cause
Two windows of the measurement were sized for the wire loads of wload = 1:
- source_edges pairs each ck edge with the forwarded clock's far-end edge before it within half a 7 GHz period.
  The first ck edge from rest came 74.2 ps after its far-end edge (the settled ones 58 ps), past the 71.4 ps.
- The lines' runs pick the edge that they time from the line's first edge from rest. At high codes with the wire
  loads doubled, the first pulse from rest is narrowed by a slow rising edge and a fast falling one (code 61: it
  peaks at 0.29 V against a mid-swing of 0.33 V); the running line has full swing (code 60: 0.676 V, its high
  pulse 51 ps of the 143 ps period, against 65 ps at code 32). With no first edge, or with the next edge taken for
  it a period late, there was no edge to time.
This is the delay line's duty cycle at high codes with doubled wires at the slow corner, which the divider's
rising-edge latches tolerate; the measurement, not the lane, failed on it.

## Fix
source_edges looks a whole period back (one far-end edge lies in it; where one lies within the half period it is
the same edge). The lines' runs take the code before's running delay (a step away) as the guess for the timed edge
where the first edge from rest is missing or lies more than half a period from that delay (blocks/clock.py
edge_guess), in the run-ins and in the probe codes' runs alike. Where the first edge from rest is there and within
half a period, as at wload = 1, the guess is that edge as before, so no figure of a run at wload = 1 moves; the
clock part at ss with wload = 1 was run again on CI's header of 4f7640b and compared with that run's clock figures
(path delays, phase errors, jitter and the forwarded clock's phase equal to the digit). Tests: tests/test_blocks_clock.py (a runt first pulse in a run-in and in a
probe code's run, a clk_rx delay past half a period).

## Still open: the lane's timing plan at ss with the wire loads doubled
With the clock part mended, the wire-load study of f995eef ran bench lane through its block stage, its training and
its transient at ss_0p665V_100C with wload = 2 (the driver's figures, Zout and RLM, were printed), but the lane's
analysis stopped at the timing plan's check of the demultiplexer's clock: "the ck1g75 edge at 1.17662e-09 s follows
no ck180 rising edge within 2 UI" (lane/analyse.py _pass). So the rows that the lane's transient gives (symbols,
errors, sub-eye height and width, energy, the model's agreement) have no figure at ss with wload = 2
(docs/wire-loads.md). Not looked into yet: whether rx_demux1to2's ck1g75 (ck180 divided by two) comes more than
2 UI after its ck180 edge with the doubled clock-net wire, or the check meets an edge before the phase clocks have
settled. The mismatch bench ran through at ss with wload = 2 (threshold error in docs/wire-loads.md).
