# tx_driver: the PMOS gate path had one stage more than the NMOS gate paths

**What was seen.** The cell before the complementary inputs (benches/tx_driver.sp, signoff sim tx_driver of the
work tree at its HEAD 2026-12-23, schematic with junction areas and wire loads), tt_0p70V_25C: 20-80 % rise
9.24 ps against fall 11.66 ps (level 0 <-> 3 into 50 ohm || 200 fF), ss_0p665V_100C 11.72 / 15.71 ps; on the
3 -> 0 step the supply peaked at 10.81 mA against 6.99 mA of static current at level 3 (1.55 times). The earlier
design work (tx_driver-pmos-gate-late.md) had the PMOS gates crossing 10 ps after md0's gate on 3 -> 0 and 5 ps
on 0 -> 3: the lower and upper sub-eyes sat apart in time, and on 3 -> 0 the pull-downs conducted while the
PMOS pull-ups still did.

**Cause.** A pull-up's PMOS wants its gate low when the branch conducts, the NMOS source follower and the
pull-downs want theirs high. From one true input the PMOS path needs one inversion more: it was four inverters
and a NAND2 (gp = NAND(a4, c)) against three inverters and a NOR2 for the NMOS gates. Sizing the NAND and its
inverter to catch up only moved the lag around (it differs between the edges and the corners).

**Fix.** The serialiser of each pull-up now sends q and qb from complementary paths of equal depth, and the driver
takes the complement on its own ports mu0b..mu2b: the PMOS gate path of pull-up K is muKb -> three inverters
-> NAND2, the NMOS gate path muK -> three inverters -> NOR2, the pull-down paths md0/md1 -> three inverters ->
NOR2, so every gate is four stages from its input. The helper segments (tx_driver_puseg, tx_driver_pdseg) keep
their ports and meaning (a3 = inverted, a4 = true); a4 now comes from the muKb chain. Break-before-make is set by
the sizes of the pull-down paths (tx_driver-break-before-make.md). signoff sim tx_driver of the work tree with
the new cell, 2026-12-23: rise / fall 9.02 / 9.31 ps at tt, 11.96 / 11.33 at ss, 7.22 / 7.74 at ff; the 3 -> 0
peak 1.39 / 1.33 / 1.43 times static; cells/tx_driver.sp's header has the rest.
