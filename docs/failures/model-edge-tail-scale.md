# The edges' tails were continued with a fitted gain

## What was seen
blocks/tx_edges.py continued each edge past its 12 UI window with the residual of a separate step run (the
channel and receiver driven from a 50 ohm source) scaled by least squares over the window's last 4 UI: in CI's run
of bef878d the fitted gains were 0.960 to 1.040 at tt_0p70V_25C (0.961 to 1.056 at ss_0p665V_100C), while
docs/model.md said that nothing is scaled. Without the gain, the 50 ohm tails met the windows' last 4 UI within
0.91 mV rms at tt, 0.85 at ss and 0.63 at ff (the limit is 1 mV): the 50 ohm source is not the driver, whose
large-signal impedance differs from level to level (Zout 46 to 51 ohm at ss).

## Cause
The tail run's source was not the driver, so its slow part reached the line through another impedance than the
edges' did, and the gain made up for it.

## Fix
The tail run is tx_driver itself at the codes, its five branch inputs stepped into each level (tail_deck), on the
channel and the receiver; its operating points now give the held levels exactly (tail_final equal to the levels
deck's to the digit at tt and ss). The window is continued by the tail as the run gives it, with no gain: the
unscaled misfit over the last 4 UI is 0.53 mV at tt and 0.61 mV at ss (the same windows of CI's run of bef878d,
scripts of this study not kept); the ratio that least squares would fit is still printed in the part's check,
and used for nothing.
