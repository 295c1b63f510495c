# clk_delay: a code change while the clock runs lost an edge at the divider

## What was seen
The training sweeps the delay code while the forwarded clock runs. A scratch deck of the clock path of
benches/delay.sp (clk_rx, clk_delay, clk_div2quad and their loads) drove the code pins through 2 kohm with
20 ps edges and changed the code 31 -> 32 -> 31 -> 63 -> 0 -> 63 while the 7 GHz clock ran, at
ss_0p665V_100C (transistors). With the code bits straight on the transmission gates (the cell before this
fix): a 27 ps high pulse on out at 31 -> 32, and by the end of the 32 -> 31 interval the divider's ck0 had
moved by 142.8 ps (one 7 GHz period: an edge lost or added, ck0 and ck180 swapped); 63 -> 0 left 28.5 ps
pulses.

## Cause
At ss two or three clock edges are in the chain at once. Gates switched in 20 ps change the load on some
nodes before an edge reaches them and on others after it has passed, so the edge in between sees neither
the old nor the new code (at 31 -> 32: neither c5's nodes n1..n6 nor c0..c4's nodes n9..n14, about code 0)
and the next one sees the new code: one pulse is squeezed by most of the range.

## Trials
- The gates ramped through one resistor each way, R x C = 300 ps: no lost edge, but 29.7 ps pulses at
  63 -> 0 at ss.
- R x C = 700 ps both ways: narrowest pulse 46.8 ps, no lost edge, but at 31 -> 32 the delay dipped by 42 ps
  and came back over 2.5 ns (ck0 period 245..304 ps). A transmission gate stops loading early on its
  falling gate ramp but loads fully only near the top of its rising ramp, so the bits that turn off go
  first.
- Turn-on faster than turn-off (off 600 ps, on 150 ps at tt): at ss ck0 period 279..290 ps at 31 -> 32 and
  272..296 ps at 32 -> 31, narrowest pulse 52 ps at 63 -> 0, no lost edge. Ratios 2:1 (269..298,
  262..297 ps) and 8:1 (276..300, 262..309 ps) were worse.
- The same 4:1 drive 1.5 times slower (off 900 ps, on 225 ps at tt): ck0 period 282..289 and 276..291 ps,
  narrowest pulse 56.3 ps, but 2.0 ps from the static delay 3.15 ns after a change at ss (1.35 ps with the
  faster drive). Kept the faster drive: the training's settling time counts for every code it visits.

## Fix
Code drivers in the cell (clk_delay_drv): the code pin drives two nfin 1 inverters, and split inverters
ramp the transmission-gate gates, turning on through ron and off through roff = 4 ron, sized to each bit's
gate net (600 and 150 ps at tt). benches/delay.sp now runs the live schedule at every corner (signoff sim,
transistors): divider phase shift -0.78 / -1.33 / -0.64 ps (no edge lost), narrowest pulse on out or outb
55.1 / 51.9 / 57.8 ps, ck0 period change at 31 <-> 32 at most 8.5 / 14.3 / 9.7 ps, at tt / ss / ff. The
delay is within 1.4 ps of its static value 3.15 ns after a change at ss, so the logic has to wait a few word
clocks after each code change before it counts decisions.
