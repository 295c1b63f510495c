# tx_driver: a PMOS-only (or NMOS-only) pull-up cannot look like 50 ohm

**What was seen.** One-fin DC sweeps at TT (0.7 V, 25 C) of the pull-up candidates, with each branch set to its
ideal large-signal resistance at its own level (as the three-point calibration does), gave these output
impedances at levels 1 / 2 / 3: pmos_lvt alone 75 / 114 / 111 ohm; an nmos_slvt N-over-N pull-up 44 / 30 /
17 ohm. (Computed from the one-fin curves; pull-downs bare nmos_slvt.)

**Cause.** With |Vgs| = 0.7 V the PMOS is velocity-saturated at the pull-up's Vds of 0.35 to 0.58 V: the
small-signal r of one fin is 2.2 to 3.0 times its large-signal R (25.6 k against 11.6 kohm at 0.35 V). The
calibration sets R (the levels), so the pad sees r. The NMOS source follower has the opposite error
(r/R = 0.33 at level 3) and only 0.35 V of gate drive there (30.7 kohm a fin).

**Fix.** Each pull-up unit is a pmos_lvt in parallel with an nmos_slvt source follower, 4:3 fins, where the two
errors cancel, plus a 450 ohm series resistor (about 1/6 of a branch at the tt code). benches/tx_driver.sp at
tt then gives Zout 49.7 / 50.5 / 50.4 / 51.0 ohm at levels 0..3.
