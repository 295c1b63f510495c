# logic: adapted thresholds sat 13 to 16 mV inside the midpoints of the held levels

## What was seen
Case threshold_adaptation (model/synthetic.py, levels -125 / -40 / +45 / +125 mV held, 20 % slow tail) ended
with the low thresholds about +14 mV and the high ones about -14 mV from the midpoints of the held levels
(-82.5 and +85 mV), the mid ones within 3 mV.

## Cause
Not a fault of the loop: the slicers see the levels at the sampling instant, where the main cursor is 0.833 of a
level step and the rest of a symbol's response (pre- and post-cursors) falls on its neighbours. Averaged over
PRBS7 the sampled levels sit at about -104 / -33 / +33 / +104 mV (model, noise-free, delay code 32), and the
medians that the loop tracks are those. The best thresholds are the centres of the sub-eyes, the midpoints of
the sampled levels, which is where the loop put them.

## Fix
The case's check compares each threshold (DAC code's threshold plus that slicer's offset) with the midpoints of
the model's sampled levels at the delay code used (the median of the noise-free sampled value of each sent level
for each phase): worst 3.4 mV, within one DAC step (4 mV). The distance from the held levels' midpoints is
printed too.
