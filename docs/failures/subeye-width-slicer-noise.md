# Sub-eye width at 1e-12 with the slice's own noise: the slicer's input-referred noise closes the eye

## What was seen
The model's noise at a decision had been the specification's 1 mV rms input noise alone. With the slice's own
sources measured and added (docs/model.md, Noise at a decision: rx_refdac's output noise by .noise, the slicer's
input-referred noise through its own sampling function), the `blocks` bench gave (signoff sim, IPAM_JOBS=1,
2026-12-23, the working tree of this change, in run folders of their own, not kept):

| corner | noise_input_mv | noise_refdac_mv | noise_slicer_mv | root-sum-square of the three (mV) | noise_slicer_window_ps | width with that noise (UI) |
|---|---|---|---|---|---|---|
| tt_0p70V_25C | 1 | 0.817 | 3.21 | 3.46 | 6.11 | 0 (0.282 with 1 mV alone) |
| ss_0p665V_100C | 1 | 0.854 | 3.78 | 4.00 | 10.02 | 0 (0.137 with 1 mV alone) |

Every slicer's sub-eye is closed at 1e-12 at its trained threshold and instant, and so are the best fixed
threshold's and the contour's spans (model_subeye_width_fixed_threshold_ui and model_subeye_width_contour_ui 0).
The statistical heights at 1e-12 are -4.4 / -1.9 / -2.3 mV at tt and -13.9 / -7.8 / -13.1 mV at ss, against
peak-distortion heights of 21.9 / 24.5 / 24.1 and 19.6 / 25.7 / 21.7 mV; the worst slicer's estimated error rate
is 2.3e-9 at tt and 1.3e-6 at ss. The row subeye_width (at least 0.15 UI at ss) fails.

The figures in brackets are the same runs' models with the noise set back to 1 mV (model/report.py figures on each
run's params.json and trained codes): tt 0.2818 UI, as in CI's run of the release (0.2823); ss 0.1374 UI, against
CI's 0.1614, because this working tree holds other changes too (the held levels as the clocked slicers see them,
blocks/sampled_levels.py). On the same params the width at ss is 0.114 UI with rx_refdac's noise alone added
(1.32 mV), 0.098 at 1.5 mV and 0 at 2 mV; at tt 0.276 UI at 1.29 mV, 0.124 at 2.5 mV and 0 at 3 mV.

## Cause
rx_slicer integrates for a very short time. Its sampling function (the decision's linear response to a pulse at
its signal gates, bin by bin) is 6.1 ps wide at tt and 10.0 ps at ss as a noise window ((int w)^2 / int w^2): the
input pair's tails turn on as ckb falls, and the integrating nodes xa, xb (about 1 fF) charge from 0 to 0.4 V in
about 5 ps before the latch takes over. White noise of density S at the gates gives S / (2 T_eff) in the decision:
a noise bandwidth of 82 GHz at tt. The four input devices (pmos_slvt, nfin 8) carry about 44 uA each at the
window's centroid (gm 0.49 mS), so their gate-referred thermal noise is 4 kT gamma / gm with gamma about 0.65:
8.7e-17 V^2/Hz over the four referred to the signal input, 2.76 mV rms through the window at that bias alone, and
3.21 mV with the bias that the devices pass through bin by bin (lower gm as the tails turn on, and as xa, xb rise
towards the tails). A transient with that white noise injected at the four gates (seeded sources; 176 decisions
against a swept input) gave 2.69 mV +- 13 % where the window gave 2.72 mV, so the figure is the slicer's, not the
method's. The latch pairs' and the reset switches' noise are not counted, so the slicer's figure is if anything
low.

## Fix
Not made here: nothing was tuned. The specification's width row states the model's noise as 1 mV rms input noise
(its limits file: "0.6 ps rms random jitter per path, clock jitter from .noise of the delay line, 1 mV rms input
noise"), so the row's figure (subeye_width_ui) keeps that assumption, and the width with the slice's own noise is
printed beside it (model_subeye_width_slice_noise_ui, with the noise terms and the worst error rate with them):
0 UI at every corner, which the README and the datasheet state as a known limitation of this slicer and DAC. What the figures say a fix needs: at ss the width is 0.137 UI already with 1 mV in this tree, so the
slicer's noise alone cannot be what is traded; a slicer whose input-referred noise is near 1 mV needs about ten
times the gm T_eff of today's (a longer integration on larger integrating nodes, or larger input devices at more
current, or a preamplifier before the StrongARM), each of which moves its aperture, its kickback, its offset and
the slice's energy, and so the rows that read them.
