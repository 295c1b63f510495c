# tx_driver: break-before-make, the tries that did not hold

All figures below are from design-work runs of the deck of benches/tx_driver.sp (schematic with junction areas and
wire loads) on copies of the cell with equal gate paths (three inverters and a NAND2/NOR2 from muK, muKb, mdK),
2026-12-23, at tt_0p70V_25C unless a corner is named. The gap is the bench's bbm_gap (earliest turn-on less
latest turn-off, gates of the largest enabled segments at vdd/2).

**Equal paths, no skew.** Gate stages as in the earlier cell (NAND P 3w / N 3w, NOR P 2w / N 2w, pull-down NOR
P 3kw / N 2kw), chains 1/4/16 (muK) and 1/5/20 (muKb). Seen: rise 8.74 ps, fall 8.06 ps, but gaps of -2.8 ps on
0 -> 3 and -2.0 ps on 3 -> 0, and a 3 -> 0 supply peak of 11.73 mA against 6.99 mA static (1.68 times; the
earlier cell 1.55). Cause: with equal stage counts every gate crosses at about the same time, so the pull-downs
start to conduct while the pull-ups still do.

**Every path skewed.** Each stage's device that turns its branch off made strong (chain stages P:N 2:5 or 5:2,
NAND P 4w over an N stack of 2w). Seen: gaps of +15.4 / +15.0 ps, but the up steps' delays 48 to 52 ps against
the down steps' 28 to 35 ps (rise 11.9 ps, fall 14.5 ps), and the 3 -> 0 peak still 1.54 times. Causes: the pad
falls into its 50 ohm load to ground as soon as the pull-ups let go, but rises only when they turn on, so a skew
on the pull-ups moves the rise against the fall; and the peak was not crowbar: a run with the chains and the
NAND/NOR stages on their own 0 V ammeters put 1.9 mA in the chains, 1.8 mA in the NAND/NOR stages and 7.1 mA in
the outputs at the 10.8 mA peak, before any output gate had moved.

**The NMOS gate paths turning off late** (so that a3's charge comes after the PMOS has let go). Seen: the 3 -> 0
peak only from 1.50 to 1.44 and 1.41 times, the gaps down to 0.2 and -4.0 ps. Dropped.

**Data devices at the rail** (the code device next to gp / gn / gd, against the 40 mV kick of gn above vdd when
a3 rises). Seen: 1.42 times against 1.39, the delays 2.5 ps longer. Dropped.

**A smaller pull-down skew** (md0 / md1 i3 N 14 / 12 fins instead of 12 / 10). Seen: the step delays' spread
2.9 ps instead of 4.2 ps at tt, but the 3 -> 0 gap 1.4 ps at ss_0p665V_100C, where 0.6 mA more flowed past the
pad on 3 -> 0 (supply_excess_step_3to0_ma 3.95 against 3.36). Dropped for the margin.

**Fix.** Only the pull-down paths are skewed (strong off devices in every stage, the NOR's stack weak), the
pull-ups' paths balanced, so that the pull-ups' one crossing sets both the rise and the fall and the pull-downs
let go before it and take over after it (cells/tx_driver.sp, its header has the final runs). What is left: the
down steps' peak (1.33 to 1.43 times at the three corners) is the pre-drivers' own current while the pull-ups
still conduct, and the middle steps 1 -> 2 and 2 -> 1 cross vdd/4 about 4 ps apart (one waits for a pull-up to
turn on, the other for md0).
