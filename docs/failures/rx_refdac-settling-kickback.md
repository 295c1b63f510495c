# rx_refdac: the wider DAC settled too slowly for the lane's run-in

## What was seen
After rx_refdac's output scaling was widened to +-200 mV (Ra 94.8k, Rb 1230k, output resistance 36.6k -> 61.1k,
Co still 30 fF), the lane bench at tt_0p70V_25C and ff_0p735V_0C (signoff sim, 2026-12-19) stopped on its drift
check: v(xrx.r1hn) moved -0.85 mV (tt) and -0.66 mV (ff) over the compared window, against the 0.5 mV allowed.
With the first scaling the same check gave 0.29 mV at tt.

## Cause
The lane starts from the receiver's operating point with the slicers' clocks held; once they run, the slicers'
kickback shifts both outputs of each threshold alike (common mode: about 2.4 mV with the first scaling's 36.6k, so
about 4 mV with 61.1k) and they settle with the DAC's output
time constant. 61.1k x about 36 fF (Co 30 fF, the slicer's reference gate, wire) is 2.2 ns at tt, 2.9 ns at ss,
too slow for the run-in ahead of the compared window.

## Fix
Co = 12 fF on each output: about 0.9 ns at tt and 1.2 ns at ss, shorter than the first scaling's 1.1 / 1.45 ns.
The kickback of one decision (about 0.02 fC at the reference gate, from the 2.4 mV above) moves the output by
about 1.3 mV and the same at every decision, so adaptation, which tracks with the slicer itself, takes it in.
