# The model's bathtub at ss: two minima a sub-eye after the serialiser's pattern memory went

## What was seen
docs/bathtub.png (docs/plot_bathtub.py on the parameters of bench lane at ss_0p665V_100C in CI's run of 8c47ef0,
slot 0, delay code 46; model estimates with 1 mV rms input noise and 0.94 ps rms jitter) still shows two minima in
each sub-eye's bathtub, about 0.1 UI apart (the high sub-eye at about -0.14 and -0.02 UI from the main cursor's
instant), though the serialiser's edges no longer depend on the data before them: its bench spreads them 0.53 ps
over 132 UI of PRBS7 at ss, and the lane's PRBS7 transitions cross within 1.3 ps of the held ones (7.4 ps in CI's
run of 3daed09; the bathtub of CI's run of 4f7640b had two minima too).

In the same run the worst sub-eye width at 1e-12 is 0.160 UI at ss (0.160 in 3daed09's run); with the slice's own
noise at a decision (2.67 mV rms) it is 0 UI, the worst slicer at an estimated 3e-10 (2e-11 before). The odd
phases' sub-eyes are the narrow ones: p1 and p3 0.160 to 0.203 UI, p0 and p2 0.182 to 0.233 UI.

## Cause
Not isolated. Two candidates, each with its figure from that run or its cell's bench:
- the driver's level steps: with break-before-make on the pull-downs its twelve level steps' input-to-pad delays
  spread 4.2 ps at tt and 5.6 ps at ss (the tri-state era's driver 2.6 ps at tt); 1 -> 2 and 2 -> 1 cross vdd/4
  about 4 ps apart (docs/failures/tx_driver-break-before-make.md). A sub-eye's crossings then come from
  transitions of two timing classes, which would give two minima;
- the edge run's slot shifts, 3.9 ps of spread at ss (2.2 at tt, 1.4 at ff), which the serialiser's own bench does
  not show (its slots within 0.16 ps): a shift that the edge run's slot section measures on 0 <-> 3 transitions with
  their channel histories, and which the model applies slot by slot.

## Fix
None yet. Next: the model's bathtub with the driver's step delays equalised (a copy of the cell with the smaller
pull-down skew, 2.9 ps of step spread at tt, which the driver's notes record), and the slot section's shifts
against the serialiser bench's slot offsets, each on the blocks bench at ss.
