# tx_clkbuf: four identical chains gave 0.7 ps of phase skew

## What was seen
With the four phases' chains identical (nfin 8 -> 28), benches/tx_clkbuf.sp (local runs) put ck0 and ck180 0.6 ps
later than ck90 and ck270: phase skew 0.73 ps (rising edges) at tt_0p70V_25C, 1.0 ps at ss_0p665V_100C, 0.58 ps
at ff_0p735V_0C; the 20-80 % rise of ck0 was 7.7 ps against 7.0 ps on ck90.

## Cause
ck0 and ck180 drive tx_ser2to1's clock pins besides the five tx_ser4to1, so they carry about 10 % more charge a
swing than ck90 and ck270. Making only the last stage of those chains larger (30 fins) changed nothing: its larger
gate slowed the first stage by as much.

## Fix
The ck0/ck180 chains are nfin 9 -> 31 (both stages scaled 1.1); ck90/ck270 stay 8 -> 28. Phase skew now 0.14 /
0.16 / 0.13 ps (rising) and 0.23 / 0.31 / 0.19 ps (falling) at tt / ss / ff, for 0.8 uW more at tt.
