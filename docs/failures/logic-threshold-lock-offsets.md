# logic: threshold adaptation timed out with large slicer offsets

## What was seen
verif/train.py on model/synthetic.py with slicer offsets drawn at 15 mV rms (numpy seed 3; up to 50 mV), one DQ,
threshold step only: the step ended in its time-out (4096 words), the PRBS reference never locked. With the same
offsets after the first fix, the step failed with "threshold code at an end of the DAC range".

## Cause
The reference locks on the mid slicers' decisions (the msbs), which start at the reset code 31 (about 0 V); a mid
slicer offset larger than half the mid sub-eye made its msbs wrong on part of the pattern, so no run of
lock_words error-free words came. Second: tracking level 0's median with a low slicer whose offset is +50 mV
needs a threshold below the DAC's -126 mV, so the code sat at 0 while tracking, which was counted as a failure.

## Fix
Before the lock the mid slicers track the median of all their samples (blind: +1 for above, -1 for below on every
symbol of their phase), which lies between levels 1 and 2 for PRBS7, so the msbs come right whatever the offset
and the reference locks (617 words in that run). A median that sits at an end of the DAC range while tracking now
only sets a status flag (DQ_STATUS[14]): the mean of the two medians is pulled towards the middle by half of what
lies beyond the range (11.9 mV on the 50 mV slicer of that run, model), and the step fails only when a final code
is 0 or 63. The outer levels' medians sit within about 20 mV of the DAC's ends on the synthetic set, so large
offsets on the low and high slicers are where this adaptation loses accuracy first.
