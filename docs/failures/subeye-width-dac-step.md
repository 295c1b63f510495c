# Sub-eye width at the trained thresholds: the DAC's step straddled the best threshold

## What was seen
The `blocks` bench at ss_0p665V_100C (signoff sim, rx_refdac with 6 bits) gave a sub-eye width of 0.143 UI at
the twelve slicers' trained thresholds around their trained instants (row subeye_width, at least 0.15 UI): the
worst slicer was phase 2's high slicer at DAC code 44, its margins 3.7 ps left and 6.5 ps right. The same sub-eye
at its best fixed threshold was 0.169 UI (model_subeye_width_fixed_threshold_ui). The two codes either side of
that threshold gave 0.142 UI (code 43) and 0.144 UI (code 44).

## Cause
The 1e-12 contour of the high sub-eye is diamond-shaped: its width falls steeply on either side of the best
threshold. rx_refdac's step was 6.33 mV at ss (6 bits over +-199.5 mV), and the best threshold lay between two
codes, so neither code came within about 3 mV of it: the step was too coarse for a sub-eye this narrow. The range could not shrink instead: +-199.5 mV at ss is what the
slicers' offsets under mismatch need (Threshold adaptation under mismatch: the DAC's range is short of the
slicers' offsets).

## Fix
rx_refdac gets a seventh bit: one more R-2R section and its two inverters on each ladder of each threshold,
with the output scaling resistors re-derived for the same range (Ra 94.8k -> 93.7k, Rb 1230k -> 1220k; the
common mode is unchanged). The logic's codes are 7 bits (rtl/dq_thr_adapt.sv saturates at 0 and 127, its reset
codes 39 / 63 / 88 are the codes nearest the CTLE's mid-levels at tt), and so are the registers, the lane's parent,
the model's DAC table (128 codes) and the mismatch bench's code range.

## What the run gave
- benches/rx_refdac.sp (signoff sim): ss_0p665V_100C step 3.14 mV (largest 3.16, smallest 2.53 at the mid-code
  carry 63 -> 64), range -199.5 to +199.5 mV, CM 132.8 mV, settling 3.79 ns to 1 mV, 14.1 uA (was 13.7 uA);
  tt_0p70V_25C step 3.31 mV, +-210.2 mV, CM 139.9 mV; ff_0p735V_0C step 3.48 mV, +-220.7 mV.
- The `blocks` bench at ss_0p665V_100C (signoff sim, IPAM_JOBS=2, 477 s wall, 745 CPU s): subeye_width_ui
  0.164 UI (row subeye_width met; subeye_width_stretch, at least 0.25 UI, still missed). The worst slicer is still
  phase 2's high slicer, now at code 88, margins 4.5 ps left and 7.2 ps right; the best fixed threshold gives
  0.169 UI as before. Trained codes: 35 / 62 / 88 at every phase, delay code 36; training passed.
- The model at that run's parameters (phase 2's high slicer, its trained instant, codes either side of 88, not a
  bench): code 86 0.126 UI, 87 0.157 UI, 88 0.164 UI, 89 0.133 UI, 90 0.099 UI. One 6-bit step (two 7-bit codes)
  still moves the width by 0.03 to 0.06 UI.
- The `blocks` bench at tt_0p70V_25C (signoff sim, 723 s wall, 1149 CPU s): subeye_width_ui 0.293 UI, the worst
  phase 1's high slicer at code 87 (margins 9.1 / 11.8 ps), best fixed threshold 0.305 UI; codes 35 / 61-62 / 87,
  delay code 36 at ss and 18 at tt; training passed. Not run at ff_0p735V_0C, nor the lane.
- The mismatch bench, a small case only to see it run (mismatch/run.py --seeds 2 --zq-seeds 1 --phases 1 on the
  ss_0p665V_100C header and netlist of the blocks run above, MISMATCH_JOBS=2; not the row's case of 20 seeds and
  twelve slicers): threshold_error_mv 2.68 over six slicers, DAC step 3.142 mV, range +-199.49 mV, adapted codes
  22 to 96 (no code end), 1481 CPU s.
