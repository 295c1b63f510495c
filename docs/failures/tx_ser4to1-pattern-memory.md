# tx_ser4to1: data edges that remember the bit of four UIs before

## What was seen
The tri-state cut of tx_ser4to1 (four 3-high tri-state stacks onto one node m, each window the AND of two phases)
gave PRBS7 data edges that moved with the pattern. Its bench (benches/tx_ser4to1.sp of f947f04: 48 UI of PRBS7,
23 edges, q into a replica of md0's pre-driver chain; signoff sim tx_ser4to1, schematic with junction areas and
wire loads) at ss_0p665V_100C: single UIs 54.9 to 86.0 ps, edge spread 16.5 ps peak to peak (11.4 ps within the
rising and within the falling edges), mean rise less fall +7.0 ps; at tt_0p70V_25C single UIs 63.6 to 78.4 ps and
7.8 ps of spread; at ff_0p735V_0C 5.0 ps. At the lane's pad the same transitions came 2 to 3 ps later within PRBS7
than in an isolated pulse (blocks/tx_edges.py).

## Cause
In each stack the data device sat at the rail and the two clock devices above it, the one that opens the window
next to m. After a window closes (its closing phase falls), the opening phase stays high for one more UI, so the
stack's middle node stays tied to m through it and follows the next bit on m; when that phase falls too, the node
floats with that level. Four UIs later, at the window's next opening, it shares its charge with m before the
stack's own bit drives m: a pull towards the level of four UIs before, by an amount set by the node's capacitance
(0.15 fF on each stack node since docs/failures/tx_ser4to1-stack-node-load.md, plus the junctions) against m's.
The edge's time then depends on the data of the previous period as well as on the bit itself.

## Fix
A static mux on 25 % pulses: tx_clkbuf makes p0..p3 (pk = the AND of the two phases that bound UI slot k) once for
the five serialisers, and tx_ser4to1 selects each bit with NAND2(bit, pulse), then NAND2 pairs of non-adjacent
slots, then NOR2 (q from the inverted bits, qb from the true bits). Every node is driven in every phase. In the
NAND2(bit, pulse) the pulse device sits at vss and the data device next to the output: the pulse pulls the inner
node to vss every period, and the bit (stable from about 2 UI before its window) decides the rest, so nothing of
the previous period is left at the window's opening. The later stacks are mirrored pairs, so that the slot that
ends a run does not move its edge either. Stack nodes keep only the capacitance of their shared diffusion (the
junction terms), no wire: they no longer carry a charge that depends on the data.

Now (benches/tx_ser4to1.sp, 132 UI of PRBS7 after 1010 and 0101 words, 65 edges, the serialiser fed by tx_clkbuf
beside four more tx_ser4to1 and a tx_ser2to1; signoff sim tx_ser4to1 of the work tree, 2026-12-23, schematic with
junction areas and wire loads): single UIs 70.92 to 71.91 ps, edge spread 0.53 ps, mean rise less fall -0.36 ps
at ss_0p665V_100C; 70.86 to 72.00 ps and 0.60 ps at tt_0p70V_25C; 70.70 to 72.15 ps and 0.75 ps at ff_0p735V_0C;
0 errors in 156 bits of q and of qb at each (the header of cells/tx_ser4to1.sp has the rest). Grouped by slot and
direction, the edges of one group lie within 0.16 ps of each other at ss, 0.10 ps at tt and 0.09 ps at ff
(prbs_edges.txt of those runs): what is left of the spread is the fixed difference between slots and between
rising and falling edges, not the pattern.
