# Training: how every code of the slice is found

Every code that the transistor lane and the `blocks` bench use is found by the slice's own logic (rtl/, run in
Icarus under cocotb by verif/train.py) on the model (model/) built from block simulations of the same corner in
the same bench run (blocks/run.py). No code is picked by hand or from a run that judges it.

| step | blocks | what is simulated (transistors) | what the logic does on the model | codes |
|---|---|---|---|---|
| 1 | blocks/zq.py measure_zq | replica tx_driver's branch I-V (each branch alone at code 31, and at 16 to check that conductance is proportional to the code), zq_comparator's references and offset at each rsel, rx_term's I-V at its 32 trim codes | | |
| 2 | verif/train.py, step zq | | three-point ZQ loop against the ZQ resistor (rtl/zq_cal.sv) | drv_code (mu0 mu1 mu2 md0 md1), term_trim |
| 3 | blocks/link.py measure_all_link (with blocks/dac.py, blocks/slicer.py, blocks/clock.py) | the step responses of the twelve transitions between the four levels and the serialiser slots' shifts, on the TX path (tx_clkbuf, tx_ser4to1, tx_driver at the step-2 codes) through pads, channel, rx_term (step-2 trim) and rx_ctle (blocks/tx_edges.py); rx_refdac's 128 codes (7 bits); the slicer's offset and effective sampling instant; the forwarded-clock path's delay at the 64 codes, its phase errors and the delay line's jitter from .noise | | |
| 4 | verif/train.py, all steps | | ZQ again (the same codes), the slicers' offset trim (rtl/dq_offs_trim.sv, one engine a DQ: rx_ctle's cal, rx_slice's port cal, joins its inputs, the transmitter holds the line at level 1, every DAC at code 64, a successive approximation of each slicer's 6-bit trim on its own decisions; the model's slicers see the CTLE's own offset only while the line is steady, the data as with cal low otherwise, as on transistors: verif/logic_bench.py), threshold adaptation of the twelve slicers of each DQ (rtl/thr_adapt.sv, one engine for the DQs), the delay sweep over 64 codes (rtl/dq_dly_sweep.sv); from here the model's slicers hold the trim codes found (model.link.fold_trim) | trim (4 phases x 3), dac (4 phases x 3), dly_code |
| 5 | blocks/zq.py measure_driver (bench lane, and bench blocks for design work; run right after step 2 and printed at once, so that Zout is judged even where the link at those codes can not be measured) | the driver at the step-2 codes: Zout at the four levels, levels into 50 ohm, far-end levels through the channel into rx_term, RLM; again at vdd -5 % / +5 % and 0 / 100 C with the codes frozen | | |
| 6 | model/report.py (bench lane: beside step 7's transient) | | | the model's sub-eye heights and widths at those codes (estimates) |
| 7 (lane) | lane/run_lane.py run | the whole transistor lane with every code above, PRBS7 through pads and channel | | |

## The three-point ZQ loop as ported (A Design of Multi-Level Single-Ended Transmitters for Memory Interfaces, Section 3.3)

The external ZQ resistor is the only reference (the reference's second block, against the receiver's
termination, has no counterpart on a controller's pin, so Delta0 = Delta1 = 0 and its C0/C1 and C3/C4 pairs are
both taken against the resistor, searched from opposite directions so that their sum halves the quantisation).
In this driver md1 is off at level 1, so level 1 is mu0 + md0:
- C0 from below, C1 from above: the composite pull-up (mu0 first) against VDDQ/6; mu0 = round(5/6 (C0 + C1)),
  (3.3.11);
- C2: md0 with mu0 at its code, against VDDQ/6: md0 = C2 ((3.3.14) becomes C_MD0 = C2);
- C3 from below, C4 from above against VDDQ/3: mu1 = round(2/3 (C3 + C4)) - mu0, (3.3.12);
- C5: md1 with mu0 and mu1 at their codes, against VDDQ/3: md1 = C5, (3.3.15);
- C6 from above, the composite over mu0..mu2 against VDDQ/2: mu2 = C6 - round(2/3 (C3 + C4)), (3.3.13);
- the termination: the pull-ups at C3 + C4 (50 ohm at VDDQ/3) with the replica rx_term on the ZQ pad beside the
  resistor, against VDDQ/3: the first trim code from 0 whose decision is low (the first trim at or below the
  resistor there; model/zq.py takes the same point and the same rounding).

A ZQ resistor beyond the code range saturates a search: the calibration stops there at once with fail code 3, and
each code whose searches all ran is put out, clamped, while the others keep their values (docs/registers.md, ZQ
failure); the logic bench compares those codes with the model's run of the same loop (model/zq.py logic_loop) for a
resistor beyond each end (15 and 200 ohm). The benches go on with the codes that the loop left, so that the rows
judge them. rx_term's five trim bits cover a ZQ resistor of 45 to 55 ohm at every corner with codes to spare; bench
`blocks` prints the trims that the loop finds for 45 and 55 ohm on each corner's ZQ model and the codes left at each
end (zq_trim_r45ohm, zq_trim_r55ohm, term_trim_spare_below, term_trim_spare_above).

## Threshold adaptation and the delay sweep

With the PRBS7 reference locked on the mid slicers, each slicer tracks the median of each of the two levels either
side of its threshold (code up when it says above for a symbol of that level, down otherwise), and its code is set
to the mean of the two medians: each slicer's own offset is inside what it tracks. One engine does it for every
DQ (rtl/thr_adapt.sv): four lanes, one a phase, serve one DQ's low, mid and high thresholds in turn, each on its
four phases at once, then the next DQ; before a DQ's reference locks, the lanes move its mid slicers on blind votes.
The delay sweep then watches each of the 64 codes over a fixed count of words for an errored word (the registered
any-error flag) and centres the sampling clock in the widest run of open codes; it fails plainly when that run is
narrower than DLY_CFG[21:16] (4 codes at reset; the first sweep, ahead of the adaptation, only needs an open
code), and a window that runs into code 0 or 63 is measured as far as the range goes and flagged.
docs/plot_training.py draws the trace (docs/training.png).

The training's length (the logic bench's mission_mode case, which prints it step by step; eight DQs): at the
registers' reset values the adaptation is 8 x 3 x 2 x 512 = 24576 words after the locks (28.1 us at 875 MHz)
against a time-out of 32768, each delay sweep 64 x (8 + 32) = 2560 against 4096, the ZQ step its comparisons x 14
cycles against 16384 (about 4230 at 50 ohm on the bench's model), mission entry at most 80 against 256. The offset trim takes 64 + 3 x 6 x (8 + 16) + 128 = 624 words against 1024
(its run-in, search and restore: the section below). The
benches' training on the model uses shorter registers (verif/logic_bench.py quick_config: 128 words a tracking
phase with k = 4, 10 settling and 16 counted words a delay code): on eight DQs about 6200 words of adaptation and
1668 a sweep.

## The offset trim's line and its run-in and restore

rx_ctle's cal joins its two attenuated gates through about 5 kohm into the reference gate's 1 pF. That holds the
gates together against what changes slowly, not against data: the data reach the in-side gate through its
attenuator's 79 fF (about 290 ohm at 7 GHz), so on a line that carries PRBS7 the slicers' input with cal high is the
data almost as with cal low (68 against 73 mV rms at tt, a design-work run of rx_term, rx_ctle and channel_dq;
docs/failures/rx_slice-ctle-cal-tied-low.md), and a successive approximation on it ends anywhere inside the middle
eye. So the logic holds the line while it trims (rtl/dq_offs_trim.sv, rtl/dq_core.sv HOLD_WORD): every DQ sends
level 1 through the trim's run-in and search. With the line steady the join pulls the reference gate to the
in-side gate's value at level 1 (32 to 51 mV from its own at the corners: line_level_mv of bench rx_slice_cal), and
the slicers' input settles to the CTLE's own offset with a time constant of about 17 to 32 ns (ff to ss): after
the run-in of 64 words it is within 0.4 mV of zero over the first trial's window and at the search's end
(transistors, bench rx_slice_cal of the work tree, 2026-12-24: cal_first_window_mv -0.22 / -0.37 / -0.13 mV,
cal_input_mv -0.08 / -0.05 / -0.09 mV at tt / ss / ff; rows at every corner, +-1 mV; without the run-in the first
trial's settling words began 2.1 to 2.5 mV off, about a trim step). After the search the restore sends PRBS7 again for 128 words with cal still high, so that the
join, not the reference gate's own 1 us divider, brings that gate back to the data's mean before cal falls.

## How bench `mismatch` judges the adaptation

Ahead of the adaptation the bench trims each seed's slicers as the logic does (mismatch/trim.py): each slicer's raw
offset at the trim's start code 32 and the cal code's reference (a locating ramp on transistors), the logic's trim
on the seed's model (the nominal slicer's trim step, the seed's CTLE offset as the input in cal), and the trimmed
offset at the code it found (transistors again); every later deck holds each slicer at its trim code. A seed whose
trim ends at code 0 or 63 (fail code 5) fails. raw_offset_* and trimmed_offset_* are printed: at ss_0p665V_100C
(bench mismatch of the work tree after 63f6916, 240 slicers) 13.5 mV sigma raw (worst -40.2 mV) and 3.2 mV sigma
trimmed, mean -2.7 mV (worst -10.9 mV), trim codes 19 to 46; the threshold error after the adaptation 3.0 mV. The
trimmed offsets lean one way by about a trim step (2.9 mV at ss): the successive approximation ends on the last
code whose decision in cal is high, and the DAC's cal code 64 is half a DAC step (+0.95 mV) above zero, both on the
same side. The adaptation that follows takes the residual with each slicer's own offset (its levels' medians).

Bench `mismatch` (mismatch/run.py) runs the logic's threshold adaptation on each seed's model, with every slicer's
offset measured on transistors at the code it is at, measures again each slicer whose code moved, and adapts again,
until no code moves (at most four adaptations). mismatch/judge.py then judges on those measurements alone (no deck
of its own):
- a slicer is judged at the code it settled at; a slicer whose code the last adaptation still moved
  (codes_still_moving = 1) is judged at every code that the adaptations put it at from its first move on, each at
  the effective threshold measured there, and the worst of them counts in threshold_error_mv (a slicer that swaps
  between two codes is judged at both; slicers_judged_at_several_codes, codes_judged, and each such slicer with its
  errors on the bench's stderr);
- a seed fails when any of its adaptations ended at a code end (the logic's fail code 4, a threshold code at 0 or
  127) or when a code it is judged at is one; its codes are still judged, but threshold_error_mv is then 'failed'
  (no number, so the row can not pass), the seed is named on stderr with its reason, seeds_failed counts it and
  seeds still counts every seed run; threshold_error_passing_seeds_mv gives the worst over the seeds that passed;
- first_adaptation_model_vs_transistor_worst_mv is the model against transistors at the first adaptation's codes:
  over the slicers whose code it moved (first_adaptation_slicers_moved), the effective threshold on transistors at
  the new code against the model's threshold there, the slicer's own DAC at the new code plus the offset measured at
  the code before. The slicers it left at their code are not in it (there the model's threshold is that code's own
  measurement: zero by construction). The transistor reading at a new code starts from the model's threshold on
  the fine ramps' 0.5 mV grid, so the gap is read in steps of 0.25 mV and _bound_mv adds the quarter millivolt to
  which each reading is good. model_vs_transistor_worst_mv is the same gap at the last adaptation, over every slicer.
