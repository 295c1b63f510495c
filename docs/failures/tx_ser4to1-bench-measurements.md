# tx_ser4to1 bench: three measurement traps in the .control block

## What was seen
1. signoff recorded every `meas` result of the loops (tc, vs, tlat, vddv, ...) as figures, since ngspice
   prints each meas as "name = value".
2. `let bv = vs > vhalf` gave the value of vs, and the bit check counted 88 errors in 88 bits.
3. The clock sources' mean power, avg(v * i), came out near 0.3 uW for four phases, far below C vdd^2 f.

## Cause
1. meas in .control always prints its result. 2. In ngspice's control language `>` redirects output; the
comparison operators are `gt`, `lt`, `ne`. 3. An ideal source with a 15 ps ramp into 100 ohm and a few fF
(RC below 1 ps) charges the load almost adiabatically and takes the energy back on the falling ramp.

## Fix
1. Every meas line ends with `>> meas_detail.txt` (kept in the run folder); only the echoed figures are
   "name = number". 2. Comparisons use `gt`/`ne`. 3. The bench measures each phase's charge over one rising
   ramp (clock_load_*_ff) and prints C vdd^2 f as clock_power_cv2f_uw, what a CMOS clock buffer would burn.
The same fixes are in benches/tx_ser2to1.sp and benches/tx_therm_enc.sp.
