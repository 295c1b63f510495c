# tx_ser2to1: clock-to-q too short at the fast corner for the tx_ser4to1 input contract

## What was seen
With a single 3/3 output inverter, benches/tx_ser2to1.sp (local run at ff, 0.735 V, 0 C) printed clock-to-q of
14.1 ps. tx_therm_enc's fastest arc at ff is about 7.1 ps, so tx_ser4to1's inputs would have changed only about
21 ps after ck0, against the contract's lower bound of 20 ps (docs/interfaces.md, tx_ser4to1: 20 to 100 ps).

## Cause
Minimum-size transmission-gate flops in lvt are fast; nothing in the path set a lower bound on the delay.

## Fix
The flop drives q through two inverters (1/1, then 3/3) instead of one. Clock-to-q is now 19.5 to 19.8 ps at
ff_0p735V_0C, 23.2 to 23.9 ps at tt and 29.1 to 30.8 ps at ss, so q through tx_therm_enc reaches tx_ser4to1
about 27 to 45 ps after ck0 over the three corners. (tx_ser4to1 itself takes inputs changing from -70 to +200 ps.)
