# tx_ser4to1: larger mux stages for sharper edges lost the rise/fall balance

## What was seen
With the static mux at its first sizes (sel: nmos 2 + 2, pmos 1 / 1; nd2: nmos two mirrored 1 + 1 stacks, pmos
1 / 1; NOR2: nmos 2 / 2, pmos two mirrored 2 + 2 stacks), q's 20-80 % edges at ss_0p665V_100C were 10.6 ps rising
and 10.2 ps falling, against 6.5 / 5.4 ps from the tri-state cut's 2/2 output inverter. Larger stages sharpened
them but moved the mean rising edge against the mean falling edge by far more than the aim allows for a whole
fin step. Local runs at ss, a design-work copy of benches/tx_ser4to1.sp with 48 UI of PRBS7 (23 edges) instead of
132, the same loads and tx_clkbuf:

| nd2 (nmos stacks / pmos) | NOR2 (nmos / pmos stacks) | sel nmos | rise / fall (ps) | rise less fall (ps) | edge spread (ps) | power (uW) |
|---|---|---|---|---|---|---|
| 1 + 1 / 1 | 2 / 2 + 2 | 2 + 2 | 10.6 / 10.2 | -0.37 | 0.52 | 15.8 |
| 2 + 2 / 2 | 3 / 3 + 3 | 2 + 2 | 8.1 / 7.7 | +1.40 | 1.62 | 19.1 |
| 2 + 2 / 2 | 3 / 4 + 4 | 2 + 2 | 7.0 / 8.3 | -1.02 | 1.17 | 20.1 |
| 2 + 2 / 1 | 3 / 3 + 3 | 2 + 2 | 8.0 / 9.8 | -9.85 | 10.0 | 19.0 |
| 2 + 2 / 2 | 3 / 4 + 4 | 3 + 3 | 7.0 / 8.2 | +4.28 | 4.51 | 20.5 |

## Cause
A rising q goes sel up, nd2 down, NOR2 up (two pull-ups through stacks or single devices and one series
pull-down); a falling q goes sel down, nd2 up, NOR2 down. The balance is the difference of two three-stage paths, and
one fin more or less in one stage of a 1- to 4-fin gate changes that stage's strength by 25 to 100 %: the steps are
1.2 to 11 ps, larger than the 1 ps that the balance needs. The edge spread that is left after the pattern memory
is gone (docs/failures/tx_ser4to1-pattern-memory.md) is mostly this balance.

## State
The cell keeps the first sizes: they balance within 0.4 ps at ss (the sel, nd2 and NOR2 ratios match: each
stage's series side has twice the fins of its single side), and the 10 ps edges at ss cost no width at the next
stage, an inverter of the driver's pre-driver chain that restores them. Sharper edges would need all three stages
scaled by one factor (the second row scaled nd2 by 2 but NOR2 by 1.5) or a trim on one stage.
