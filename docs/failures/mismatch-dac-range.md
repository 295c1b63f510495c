# Threshold adaptation under mismatch: the DAC's range is short of the slicers' offsets

## What was seen
The mismatch bench (mismatch/run.py) at ss_0p665V_100C, 20 seeds, phase 0 under mismatch (three slicers and
their DAC, 60 slicers in all), transistors (schematic) at the kit's 1 ps step, delvtrand 15 mV / sqrt(nfin),
adaptation by verif/train.py on the model (the link part from the bench's stand-in while blocks/link.py could not
measure it):
- input-referred slicer offsets of 26.7 mV sigma, -55.3 to +61.8 mV;
- with the DAC of cells/rx_refdac.sp (range -119.3 to +119.3 mV, 3.79 mV a code) the threshold error was
  26.0 mV (seed_14, low threshold) against the specification's 10 mV; 13 of the 60 thresholds were more than
  8 mV off; no adapted code reached 0 or 63 (codes 3 to 59) and the training ended "pass".

## Cause
1. The logic adapts a threshold from the medians of the two levels either side, each tracked by the slicer
   itself, so the DAC must reach each level less the slicer's offset. Level 0 of the CTLE's output is at
   -112 mV and level 3 at +116 mV at ss; seed_14's low slicer (offset +61.8 mV) needed -174 mV, 55 mV beyond
   the range, and the logic pulls the threshold towards the middle by half of what lies beyond (docs/registers.md,
   DQ_STATUS bit 14): 26 mV. Over the 60 slicers the references needed reach 173.9 mV.
2. The slicer's offset is about 2.5 times what the header of cells/rx_slicer.sp estimates (11 mV from the
   input devices alone). The bench's unit runs (one device at +20 mV, all others at 0, references equal, 2 ps
   step) give the offset per volt of delvtrand: 1.0 for the input devices Ni1..Ni4 (nfin 8, 5.3 mV sigma), 1.89
   for the cross-coupled PMOS Nlp1/Nlp2 (nfin 4, 7.5 mV sigma), 0.74 for the cross-coupled NMOS Nln1/Nln2 (nfin
   2, 10.6 mV sigma), 0.11 to 0.15 for the resets and the NMOS of the output inverters, 0 for the tails, the
   clock inverter and the SR latch. The latch pairs give about 23 of the 25 mV sigma that this predicts; the
   prediction and the measured offsets correlate at 0.98.
3. Seen on the way: the signal pair and the reference pair of one slicer do not have the same gain under
   mismatch (up to about 12 %), so an offset taken with equal references missed the effective threshold at an
   outer threshold by up to 13 mV. The bench takes each offset at the reference where that slicer will work (its
   target less the predicted offset); the model and the transistors then agree to about 3 mV.

## Fix
Not applied here (the lane's codes in lane/codes.toml and the logic's start codes go with the present step).
Two ways, either or both:
- DAC: the output scaling resistors of both ladders of rx_refdac_thr, Rap/Ran 51.7k -> 94.8k and Rbp/Rbn
  332k -> 1230k (alpha 0.183 -> 0.306, common mode still 0.2 vdd, output resistance 36.6k -> 61.1k). On a copy
  of the netlist benches/rx_refdac.sp gives: ss_0p665V_100C step 6.33 mV (largest 6.37, smallest 5.75), range
  +-199.5 mV, CM 132.8 mV, 13.7 uA, settling 3.87 ns to 1 mV; tt_0p70V_25C step 6.67 mV, +-210.1 mV, CM
  139.9 mV; ff_0p735V_0C step 7.01 mV, +-220.7 mV. Half the largest step at ss is 3.18 mV, just under a third of
  the 10 mV row; the range covers the outer levels plus 3.1 sigma of the measured offsets. An intermediate
  choice, Rap/Ran 83.3k and Rbp/Rbn 850k, gives +-179.5 mV and 5.70 mV at ss (half step 2.87 mV): enough for the
  60 slicers seen (173.9 mV needed) but not for twelve slicers a seed.
  With the +-200 mV DAC (copy of the netlist) the bench gave 6.0 mV (seed_03, high threshold), codes 10 to 52,
  for phase 0; with all four phases (240 slicers) it stopped: seed_04's phase-2 low slicer, at code 8
  (-149 mV), flipped about 10 mV above the model's threshold. The slicer's threshold does not follow its
  reference linearly beyond about 120 mV: over phase 0 the model-to-transistor gap grows from under 1 mV at
  100 mV to 3 to 4 mV at 130 mV, always towards the middle. A wider DAC alone therefore moves the problem
  into the slicer's reference pair.
- Slicer: larger cross-coupled devices (Nlp1/Nlp2, Nln1/Nln2) would cut the offset where it comes from, keep
  the references inside the pair's linear range and let the DAC keep a finer step; that is the slicer's trade
  (speed, kickback, load on the CTLE). This is the fix that the bench points to.
