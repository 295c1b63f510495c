# tx_driver: the pull-up PMOS gates switched a stage after the NMOS gates

**What was seen.** First cut (NAND2 of the PMOS gate P w / N 2w fins, last chain inverter 12 fins), TT,
benches/tx_driver.sp: on the level 3 -> 0 step the pull-down gate of md0's largest segment crossed vdd/2 at
700.8 ps but the PMOS gate of mu0's at 714.7 ps; 20-80 % fall 13.7 ps against 10.5 ps rise.

**Cause.** The PMOS gate needs the opposite polarity of the NMOS gates, so its path (4 inverters + NAND2) has
one stage more than the NOR2 paths (3 inverters + NOR2); the NAND's 1-fin PMOS rose slowly into 4 PMOS gate fins.
Driving the NAND from the second inverter instead (one stage fewer) made it worse: the spread of the pad's
50 % crossing over the pattern's transitions grew from 2.2 to 5.0 ps.

**Fix.** NAND2 P 2w / N 3w, mu chain 1/5/20/28 fins, md0 chain 2/8/24 (md0 was 2 ps faster than md1). TT:
PMOS gate still 10 ps after md0's gate on the 3 -> 0 step, 5 ps on 0 -> 3; fall 11.2 ps, rise 8.8 ps; spread
of the 50 % crossing over the 13 transitions of the pattern 1.9 ps (2.2 ps at SS).
