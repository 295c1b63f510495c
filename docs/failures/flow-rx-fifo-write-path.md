# The 8:16 stage's FIFO write through the stock flow: the full flag into 192 entry enables

**Seen.** The first run of one DQ's logic (rtl/dq_lane.sv) through the stock OpenROAD flow for asap7 (flow/dq_lane/
config.mk, CORNERS = slow fast, 5 % derate, 2 cores; a trial outside the project's bench, 2026-12-21) left the
rx_ck1g75 domain of dq_rx_des8to16 at +5.1 ps of setup slack after the clock tree's repair, and after global routing
at -26.3 ps over 119 endpoints before the flow's repair and -3.9 ps over 9 after it (the stage's worst setup slack,
both corners): every failing endpoint an entry of the FIFO (u_rx/mem[i][j]). `make synth` (no wires) had put the same
path at +100.8 ps, the slowest of the logic.

**Cause.** The write pointer's Gray code against the synchronised read pointer (the full flag) gated the FIFO's
write, and so fanned out to the 4 x 48 entry enables in the same 1.75 GHz cycle: two levels of logic, then a net of
about 47 loads, which the flow built as a buffer of 33 loads with 172 ps of slew at the slow corner. Routed wires
take the last 100 ps.

**Fix.** The write is registered (rtl/dq_rx_des8to16.sv): at the edge where the pointer moves, the word of the two
halves, the entry's index and the enable (half and not full) go into a staging register; the entry is written at
the next edge. The full flag now drives five flops (the pointer's three, the enable and the overrun flag). The entry is
written half a word after its pointer moves; the word side reads it no sooner than two word periods after the move
(the pointer's two-flop synchroniser), so the crossing's bound (one 1.75 GHz period, data path only) still holds.
It costs 51 flops a DQ. The figures after the fix are the bench flow's (README, The logic through the stock flow).

**Tried and left.** A full flag registered a cycle early (at the edge before a write, with the read pointer of
then): it drops the 48 staging flops, but sees a read one 1.75 GHz cycle later, and a 4-entry FIFO whose pointers'
round trip already holds about three words would then report full, and drop a word, where it is not.
