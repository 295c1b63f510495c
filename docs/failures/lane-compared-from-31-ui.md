# The lane compared symbols 31 UI after its own start

## What was seen
Every lane run compared its symbols from local symbol 31 on (lane/analyse.py RUN_IN received symbols less the
latency), where the run's start (the TX from 0 V under its reset, the receiver from its operating point with the
line's near end at 50 ohm) still shows: a design review of CI's run of 0acd8df found an edge's residual of 4.3 mV at
31 UI and the model-minus-lane mean moving about 3 mV over a run's first 150 symbols. In the lane's own circuit
sending the edge run's levels at tt_0p70V_25C (docs/failures/model-clocked-receiver.md) the line's level 0, 4
symbols after symbol 0's launch, sat 8.4 mV above its operating point.

## Cause
The start is not a settled state of the stream: the TX's supplies ramp over 200 ps with its gates low (its
pull-ups conduct for a while), and the channel's and the CTLE's slow tails carry that start for about a hundred UI.
docs/failures/lane-segments-history.md found the same for a later segment's own start.

## Fix
A run compares only symbols with at least analyse.HISTORY_UI = 128 symbols of its own before them (compared_
positions). The runs are longer to keep the rows' counts: one period and one symbol at tt_0p70V_25C and
ff_0p735V_0C in 33 words (stream symbols 128 to 255, 128 compared, the rows ask 127; 22 words before), two periods
and seven symbols at ss_0p665V_100C in 50 words (128 to 391, 264 compared; 37 words before): 35 words more in all,
about 14 CPU minutes of CI at the lanes' 1.7 to 2.6 CPU s a bit.
