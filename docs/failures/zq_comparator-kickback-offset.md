# zq_comparator: offset from unequal kickback settling on its two inputs

## What was seen
With a 2 kohm ladder and the pad straight on the pair, one evaluation of the 160-fin PMOS pair moved the selected
reference by about 13 mV (tt_0p70V_25C, the pair's drains swinging by vdd), and the reference recovered with a
time constant of about 1.2 ns against the pad's 25 ohm. With a 1 kohm ladder and a 1.5 kohm series resistor on the
pad side (0.3 ns there), the schematic's offset (no mismatch) was -0.375 / -0.875 / -0.875 mV at tt and
-0.75 / -1.25 / -1.25 mV at ss_0p665V_100C for rsel 0 / 1 / 2 (benches/zq_comparator.sp, 0.25 mV steps; out = 1
already below the reference).

## Cause
The reset edge (clk falling) pulls both drains to vss and kicks both inputs down; the pad side recovered faster
than the reference side, so at the next decision the reference still sat lower than the pad's own level. The
higher the tap's source resistance (VDDQ/2: 1.5 kohm), the larger the residue.

## Fix
The pad side goes through 3 kohm into 200 fF (0.6 ns, about the reference side's 0.6 ns), so both inputs carry the
same residue: +0.25 / -0.25 / -0.75 mV at ss (blocks/zq.py's transient, 0.5 mV steps); benches/zq_comparator.sp
(0.25 mV steps) gives +0.12 / -0.37 / -0.62 mV at ss and +0.13 / -0.38 / -0.38 mV at tt, no hysteresis. The ladder stays at 1 kohm
(117 uA) so that the kick has decayed by e^-3.8 at the next decision of the 218.75 MHz clock. The offset left
(within about 1 mV, 0.3 ohm of Zout) is measured at each corner and handed to the model (zq.comparator_offset_v).
