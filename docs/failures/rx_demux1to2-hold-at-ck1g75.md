# rx_demux1to2: q changed 1 to 2 ps after the ck1g75 edge that samples it

## What was seen
With the lean (keeperless C2MOS) flops clocked as in the static design, the O bank on ck1g75 and on a complement
driven from the divider's other output, q began to change 1 to 2 ps after the 50 % crossing of ck1g75's rising
edge at tt_0p70V_25C (benches/rx_demux1to2.sp's circuit; q16 and q19 were inside 10..90 % of vdd 2 ps after the
crossing): no hold margin for the logic, which samples q on that edge. The static design, measured the same way
(first entry of any q into 10..90 % of vdd after the crossing), gave 10.5, 14.0 and 7.4 ps at tt_0p70V_25C,
ss_0p665V_100C and ff_0p735V_0C.

## Cause
The complement fell about 10 ps before ck1g75 rose: the divider's qb output is one gate earlier than its q, and
ck1g75 carries the 3 fF of the logic's input. The O bank's slave pmos, gated by the complement, opened before
the port's edge, and the keeperless flop has only two stages (slave, output inverter) after its clock, against
three in the static flop.

## Fix
The banks take their clocks after the port: c175 = ck1g75 through two inverters, c175b = not c175 (in place of the
separate complement chain: two devices more). Both clock devices of the O bank's slave now open after the
port's edge. The bench's hold_margin_ps (the same measure) is now 27.3, 34.9 and 22.1 ps at tt, ss and ff. The
banks sample their inputs about 15 ps later than before, inside their setup and hold windows (o_setup_ps,
o_hold_ps, e_setup_ps, e_hold_ps in the bench).
