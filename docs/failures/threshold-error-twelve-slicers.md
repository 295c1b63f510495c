# Threshold error over the twelve slicers: 17 mV against 10, then met

## What was seen
Bench `mismatch` run as its row reads (all twelve slicers and their four DACs under seeded delvtrand, 20 seeds,
ss_0p665V_100C) gave 17.1 mV on the pulse model of a8f4060 (seed 4, phase 2, low threshold; slicer offsets 29.0 mV
sigma over 240 slicers), against the limit of 10 mV; the bench's default then was phase 0 alone (three slicers),
where it printed 7.05 mV. A run of the bench's development tree at ss (the offsets taken at each slicer's own
reference, the adaptation repeated until no code moves, the CTLE's devices drawn; cells without junction terms,
the pulse model) still gave 13.2 mV (seed 4, phase 2, low threshold; offsets 30.0 mV sigma, worst 95.9 mV).

## Cause
rx_slicer's offset (its latch pairs hold most of the variance) is larger than the threshold accuracy asks, so the
DAC spans +-200 mV and its step is 6.3 mV; where a slicer's reference sits far out the reference pair is no longer
linear, and the model's offset at one reference missed the slicer's threshold at another.

## Fix
The bench now measures each slicer's offset at the reference its adapted code gives and adapts again, in rounds,
as the real loop adapts on the real slicer; the CTLE's own offset shifts the link the adaptation sees. With the
junction terms on every transistor (docs/interfaces.md, Junction areas) and the model from edge responses, CI's
run of 8480838 gave 4.79 mV over the 240 slicers (seed 20, phase 2, low threshold; offsets 23.3 mV sigma, worst
65.4 mV; CTLE offset 3.2 mV sigma; no slicer beyond the DAC's range at its target): met. The slicer's offset is
still large against the DAC's step; an offset trim in the slicer remains the way to a finer DAC.
