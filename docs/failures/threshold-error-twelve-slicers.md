# Threshold error over the twelve slicers: 13 to 17 mV against 10

## What was seen
Bench `mismatch` run as its row reads (all twelve slicers and their four DACs under seeded delvtrand, 20 seeds,
ss_0p665V_100C): 17.1 mV on the pulse model of a8f4060 (seed 4, phase 2, low threshold). With the offsets taken
at each slicer's own reference and the adaptation run again until no code moves, and the CTLE's devices drawn in
the same seeds (a run of the bench's development tree at ss on the pulse model, before the edge model was merged):
13.2 mV, again seed 4, phase 2, low threshold; slicer offsets 30.0 mV sigma over 240 slicers (worst 95.9 mV);
CTLE output offset 3.2 mV sigma (worst 10.1 mV); the model against the transistors within 2.8 mV at the final
codes; no slicer beyond the DAC's range at its target (7 beyond it at the level means). The sign-off run's figure
is the one that signoff/pending carries.

## Cause
rx_slicer's offset (30 mV sigma: its latch pairs hold most of the variance, and the input pair's gain to the latch
is about 0.54) is larger than the threshold accuracy asks, so the DAC spans +-200 mV and its step is 6.3 mV; the
worst slicer's reference then sits where the reference pair is no longer linear, and half a step of quantisation
plus that gap exceeds 10 mV.

## Fix (not made yet)
An offset trim inside the slicer, trained before the threshold adaptation, so that the residual offset is a few
mV and the DAC's range and step come back to where its reference pair is linear. Attempts recorded: the bench as
the row reads (1), the offsets at the adapted codes in rounds (2).
