# tx_driver: bare NMOS pull-downs leave Zout near 60 ohm at levels 1 and 2

**What was seen.** With the PMOS || NMOS pull-up (no resistors anywhere) and bare nmos_slvt pull-downs, the
output impedance computed from the one-fin DC curves at TT was 58.8 ohm at level 1 and 60.4 ohm at level 2
(51.8 at level 3); the same at SS and FF within 1.5 ohm. The specification allows 44 to 56 ohm.

**Cause.** The pull-down at full gate drive is in triode only near Vds = 0: at level 2 md1 sits at 0.233 V,
where r/R of the NMOS is 1.76 (6.7 kohm against 11.8 kohm a fin); md0 at level 1 (0.117 V) has r/R = 1.21.

**Fix.** A series resistor takes 2/3 of each pull-down unit (md1: 5 fins + 2000 ohm, md0: 10 fins + 1000 ohm),
so the NMOS sees a third of the drop. benches/tx_driver.sp at tt: Zout 50.5 ohm (level 1), 50.4 ohm (level 2).
