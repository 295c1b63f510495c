# The model (model/)

Python (numpy, scipy). It takes the parameters that the block simulations of one corner hand over
(model/params.py: parts zq, link, dac, slicer, clock, noise) and gives the ZQ path, the link at symbol level, and
the peak-distortion and statistical eyes. Every error rate it gives is an **estimate of the model**, with the
noise and jitter it assumes (the specification's: 0.6 ps rms random jitter on each of two paths, the delay line's
jitter from .noise, 1 mV rms input noise, which the rows' figures take; and, for the figures printed beside them
with the slice's own noise at a decision, rx_refdac's output noise and the slicer's input-referred noise, measured
by the block benches: "Noise at a decision" below); no rate is measured.

| module | what | main entry points |
|---|---|---|
| params.py | the schema and its check | `validate(p, parts)`, `load`, `save`, `ParamsError` |
| zq.py | KCL on the ZQ pad: replica driver branches (tables scaled by code / code_max), ZQ resistor, rx_term; the comparator; the three-point loop's codes | `ZqPath(p).pad_voltage(codes, on, term_trim)`, `.compare(rsel, codes, on, term_trim)`, `solve_three_point(p)` |
| link.py | the multiple-edge-response method: y(t) = levels_v[a_m] + sum_{n <= m} r_{a_(n-1) a_n}(t - n UI), r the residual of the edge response of each of the twelve transitions, each serialiser slot's edges moved by its measured shift; a sample written as a chain of pairwise edge terms; sampling instants of the four phases, phase p the lane's slicer p; decisions of the twelve slicers, with seeded noise and jitter | `Link(p).sample(levels, dac_codes, delay_code, seed)`, `.waveform`, `.chain(slot, tau)`, `.tau(code, phase)`, `.slot(code, phase)`, `shift_levels` |
| pda.py | peak distortion: the worst case by a search over the symbol sequence (dynamic programming along the chain), inner and outer levels, heights and widths of the three sub-eyes; the same on a given pattern | `worst_case(p, tau, slot)`, `worst_case_eye`, `pattern_eye` |
| stateye.py | the distribution of a sample by a four-state recursion along the chain (each level of the sampled symbol apart), Gaussian noise, jitter averaged over the sampling-time distribution; error rates; widths at 1e-12 slicer by slicer (at its trained threshold around its trained instant), at one fixed threshold, and the contour's span; heights at 1e-12 | `StatEye(p).slicer_widths`, `.fixed_threshold_widths`, `.widths`, `.bathtub`, `.heights`, `.bers`, `.assumptions` |
| report.py | the figures at trained codes for the `blocks` bench (the worst of the twelve slicers); the model against the lane sub-eye by sub-eye at the lane's own instants and symbols | `figures(p, dac_codes, delay_code)`, `compare_lane(...)` |
| synthetic.py | a complete synthetic parameter set of ideal-ish blocks (the logic bench's model and the tests' known answer; no figure of the slice comes from it) | `params(r_zq=50.0, vdd=0.7, offsets=None, ...)` |

## Conventions

- Time counts from the nominal TX clock crossing (at the bench source) that launches symbol 0, the lane's
  TX_LAUNCH0; symbol n goes out in serialiser slot n mod 4. A sampling instant tau is counted from the launch
  of the symbol sampled; the phase in UI is (tau - t_main) / UI, t_main being the peak of the response to one
  symbol of level 3 among level 0 (slot 0); eyes are scanned over -0.5..+0.5 UI, maps over -1..+1 UI.
- One naming of phases: the model's phase p is the lane's slicer p (the one clocked by ck0, ck90, ck180, ck270
  for p = 0..3, fed by DAC p). The clock part's path delay counts from a forwarded edge that rises with the TX
  ck0 (blocks/clock.py), and the TX ck0 rises 11 UI before the launch of symbol 0 (lane/deck.py: slot 0 goes out
  on the ck270 edge 3 UI after a ck0 edge), so the model's ck0 instant is tx_ck0_s + fwd_clock_phase_s +
  path_delay_s[code] + the aperture (model/params.py, tx_ck0_s = -11 UI). Before this the model timed the
  forwarded edge from its own time 0, a UI off the lane's (docs/failures/model-phase-names.md).
  tests/test_phase_naming.py trains distinct codes for each phase on the logic and finds each on the slicer of
  the lane's deck that samples where the model's phase samples; with the model timed from its own time 0 it reads
  a rotation of one UI. The lane's comparison prints each phase's instant against the model's and the rotation
  (model_instant_offset_p{p}_ps, model_phase_rotation_ui). At ss_0p665V_100C the divider's start after its reset
  is marginal at every code (the part's parity rule can not tell it), so there the lane may start on the other
  forwarded edge: a rotation of 2 UI, which the lane's figures show.
- Sub-eye i lies between levels i and i + 1 (0 low, 1 mid, 2 high). The row's width is the slice's: each
  slicer's sub-eye at its own trained threshold (DAC output plus offset), the span of instants with a rate below
  1e-12 that holds its own trained instant, with its left and right margins; the worst of the twelve. Printed
  beside it: the widest span at one fixed threshold a sub-eye, and the contour's span (the best threshold anew
  at every instant), each never smaller than the one before.
- The statistical error rate of sub-eye i is (P_hi + P_lo) / 2 of the symbols of its two levels; its height at
  a target is q_hi - q_lo, each level's tail at the target.
- The held levels are those that the clocked slicers see at their aperture (blocks/sampled_levels.py): the
  operating points' levels moved by the kick-back of the twelve clocked slicers on the CTLE's outputs, measured
  with the real receiver (DACs, slicers, demultiplexer) clocked by bench phase clocks with each level held; the
  edges follow them (model/link.py shift_levels). The kick-back's ripple between the sampling instants and its
  dynamics at a transition are not modelled.
- Against the lane (report.compare_lane): the model's noise-free waveform on the lane's symbols, sampled at the
  lane's own instants (each compared symbol's phase clock crossing plus the aperture), scanned over the lane's
  offsets; each sub-eye's height there and width (left + right margin) against the lane's same sub-eye; the
  largest error in per cent of the transistor figure is the row's. Printed beside the rows: the model's sample
  less the lane's symbol by symbol (rms, worst, mean and mean by level), the data delay found by the lane's own
  correlation method on both waveforms (model_data_delay_minus_lane_ps), each phase's instant against the
  model's, and margin by margin each phase's three sub-eyes, left and right, model against lane
  (margin_error_{name}_p{p}_{left,right}_ps, the worst as margin_error_worst_ps), measured by the lane's own
  method on each phase's symbols (lane/analyse.py phase_margins). The lane prints how far its trained instant sits
  from the centre of its worst sub-eye (lane_worst_subeye_margin_imbalance_ps, left less right).
- The edges' common timing is that of PRBS7's transitions: the edge run ends with 64 symbols of the lane's PRBS7
  stream, and the mean lag of their mid crossings against the edges' prediction (rises and falls apart) is added to
  every slot's shifts (blocks/tx_edges.py prbs_lags; printed as edge_prbs_lag_rise_ps and _fall_ps). The held
  transitions from which the edges come cross later than the same transitions within PRBS7 (the serialiser's
  pattern memory, docs/failures/model-clocked-receiver.md); the pattern's spread about that mean stays out of a
  pairwise model, and is printed as the lags' standard deviation.
- Every lane run compares only symbols with at least 128 symbols of its own run before them (lane/analyse.py
  HISTORY_UI): its start, the TX from 0 V under its reset, lies that far back.
- No scale or fudge: the edges are the transistor run's. The link's checks: every edge settles on its step by
  its table's end within 1 mV (model/link.py refuses the set otherwise); in the measurement (blocks/tx_edges.py)
  each edge's window is continued by the tail run into the same level as that run gives it, with no gain fitted
  (the tail run is tx_driver at the codes stepping its branch inputs into that level, on the channel and the
  receiver, so that the tail meets the line through the driver's own impedance), and the unscaled continuation
  must meet the window's last 4 UI within 1 mV rms; and the model built from the edges predicts the end of a
  24-symbol run of level 3 within 1 mV of the transistor run (long runs land on the held levels).

## Noise at a decision (part noise)

The rows' figures and the training take the specification's noise: noise.vn_rms_v, 1 mV rms input noise, as the
specification and its width row state the model's assumption. Beside it the part holds the slice's own noise at a
decision, noise.vn_slice_rms_v, the root-sum-square of three independent terms, each referred to the slicer's
input difference (inp - inn against refp - refn) (blocks/link.py noise_part; model/params.py checks that they add
up; the `blocks` and `lane` benches print them as noise_input_mv, noise_refdac_mv, noise_slicer_mv,
noise_slice_total_mv, and the slicer's noise window as noise_slicer_window_ps), and the model's figures give the
worst slicer's width at 1e-12 with it beside the row's (model_subeye_width_slice_noise_ui, with
model_ber_estimate_slice_noise_log10; docs/failures/subeye-width-slicer-noise.md):

- **vn_input_rms_v**, 1 mV: the specification's assumption for the input (the CTLE's output and what comes before).
- **vn_refdac_rms_v**: rx_refdac's output noise on a threshold (blocks/dac.py measure_noise). .noise of v(rmp, rmn)
  of the mid threshold at codes 0, 64 and 127, the DAC loaded as in the lane (the three slicers' reference gates,
  their clock low), integrated over 1 kHz to 100 GHz; the largest of the codes (they agree within 2 uV: the R-2R
  ladder's output resistance does not depend on the code). Why that band: the slicer samples the reference with a
  window of about 6 ps (a noise bandwidth near 80 GHz), which passes everything that the DAC's output pole (60.6
  kohm on about 15 fF a side, about 175 MHz) lets through; the integral's running value is kept at each decade
  (at tt 0.045 mV by 1 MHz, 0.432 by 100 MHz, 0.759 by 1 GHz, 0.811 by 10 GHz, 0.817 by 100 GHz), and the bench
  refuses a spectrum whose last decade adds more than 2 % of the variance (1.4 % at tt: the one-pole tail,
  (2 / pi) f_pole / f of kT/C above f). The figure is the kT/C of the 12.6 fF on each output, sqrt(2 kT / C) =
  0.81 mV at 25 C.
- **vn_slicer_rms_v**: rx_slicer's input-referred noise (blocks/slicer.py measure_slicer_noise). A StrongARM is
  clocked and regenerative, so no .noise of the whole cell means anything; the bench takes the sampled-noise view
  (linear periodically time-varying, quasi-static). To first order the slicer decides on the sign of the integral
  of w(t) (x(t) + n(t)), x its input, n its input devices' noise referred to their gates and w its sampling
  function; white noise of one-sided density S then gives S / (2 T_eff) in the decision, T_eff = (int w)^2 /
  int w^2.
  1. w on transistors: 24 copies of the slicer in one transient (three a clock net, driven and loaded as in the
     lane; every SR latch started in the same state), copy 0 without input, copy 1 with 1 mV DC, each other copy
     with a short differential pulse at its signal gates in one bin (1 ps bins over the 20 ps around the
     instant that the ramps found, and one wide bin either side). Each copy's oa - ob less copy 0's, read where the
     regeneration has amplified the DC copy 8 and 16 times (linear: +-0.5, +-1 and +-2 mV gave the same gain within
     0.1 %), gives each bin's weight; the pulses are triangles over two bins, which the bench takes out (a
     tridiagonal solve) before it squares w. Checked: the bins add up to the DC copy within 5 %, T_eff is the same at
     both readouts within 5 %, the wide bins hold under 15 % of the window.
  2. The input devices' noise at their bias in each bin: .noise of the cell's own four input-device lines with
     their drains, sources and gates held at copy 0's voltages in that bin, referred by ngspice to the signal input
     (the kit's BSIM-CMG thermal and flicker noise through OSDI). A device's drain-current noise and its gate voltage
     times gm act in the same place, so bin j's gate-referred density S_j weighs in by w_j^2.
  3. sigma^2 = int w^2 S dt / 2 / (int w)^2 for the white part (independent from bin to bin), and the flicker part,
     slow against the window and so common to the bins of one decision, integrated from 1 kHz.
  Not counted: the latch pairs' and the reset switches' noise (they act after the input pair's gain) and the tails'
  (common mode to each pair). The sampled-noise arithmetic was checked once against a transient with the noise
  injected (scripts outside the project, tt_0p70V_25C, 2026-12-23): white noise of the density at the window's
  centroid bias (8.7e-17 V^2/Hz over the four gates, seeded 1 ps PWL sources), eight copies at inputs of -5 to +5
  mV, 22 decisions each after the first cycle (176), and a probit fit of the decisions gave sigma 2.69 mV +- 13 %,
  where S / (2 T_eff) of that deck's window (5.87 ps) gave 2.72 mV. That run took 149 CPU s; the bench's way takes
  about 3 CPU s a corner.

What the terms were in the `blocks` benches of this change: at tt_0p70V_25C the slicer's window T_eff is 6.1 ps
(its centroid 14.2 ps after the clock's crossing at the slicer, against the ramps' aperture of 13.4 ps), its noise
3.21 mV (white 3.19, flicker 0.28; with the whole window at the centroid's bias it would be 2.76 mV), rx_refdac's
0.817 mV, so 3.46 mV in all, against the 1 mV that the model took before; at ss_0p665V_100C T_eff 10.0 ps (centroid
19.3 ps after the clock's crossing, aperture 18.5 ps), the slicer's noise 3.78 mV (white 3.78, flicker 0.15; 3.18
at the centroid's bias), rx_refdac's 0.854 mV, 4.00 mV in all. The two measurements add about 3.5 CPU s a corner
(the slicer's 2.9, rx_refdac's 0.6). With them the 1e-12 eye is closed at the trained thresholds at both corners
(subeye_width_ui 0; docs/failures/subeye-width-slicer-noise.md).

## The ZQ loop on the model (A Design of Multi-Level Single-Ended Transmitters for Memory Interfaces, Section 3.3)

The external resistor is the only reference (Delta0 = Delta1 = 0). C0 = C1: the composite pull-up code (units of
mu0, mu1, mu2 are equal; mu0 fills first) at which the pad crosses VDDQ/6; C3 = C4 at VDDQ/3; C6 at VDDQ/2.
C_MU0 = 5/6 (C0 + C1), C_MU1 = 2/3 (C3 + C4) - C_MU0, C_MU2 = C6 - 2/3 (C3 + C4) hold as (3.3.11) to (3.3.13).
md1 is off at level 1 in this slice, so C2 (md0 against mu0 and the resistor, at VDDQ/6) is the md0 code:
(3.3.14) becomes C_MD0 = C2; C5 (md1 against mu0 + mu1, at VDDQ/3) is md1, (3.3.15). solve_three_point returns
the codes from the real-valued crossings, and under "loop" what a comparator loop gets (C0 searched from below,
C1 from above, so C0 + C1 = 2 c* - 1 halves the quantisation), and the termination trim: nearest the resistor at
VDDQ/2, and the loop's (pull-up at C3 + C4, which is 50 ohm at VDDQ/3, against the resistor and rx_term).

## Results: the model against the lane (CI's run of 8c47ef0)

CI's run of 8c47ef0 (a clean clone, 8 cores, 2026-12-23) with the static serialiser and the driver's balanced gate
paths; the same run's figures as the README's results table. The 4:1 serialiser is a static NAND/NOR mux on four 25 % pulses that tx_clkbuf makes
once, with q and qb on paths of equal depth; tx_driver takes each pull-up's PMOS gate path from qb and its NMOS gate
path from q (four stages on every path) and lets the pull-downs go before the pull-ups turn on. Block benches
(schematic, `signoff sim` of the work tree of 558f3c5's cells, 2026-12-23; the figures of each cell's header):

| figure | tt | ss | ff | aim |
|---|---|---|---|---|
| tx_ser4to1 over 132 UI of PRBS7: edge spread peak to peak | 0.60 ps | 0.53 ps | 0.75 ps | <= 3 ps at ss |
| single UIs, narrowest / widest | 70.86 / 72.00 ps | 70.92 / 71.91 ps | 70.70 / 72.15 ps | 71.4 +- 3 ps |
| mean high / low UI; mean rise less fall | 71.66 / 71.19; -0.47 ps | 71.61 / 71.25; -0.36 ps | 71.75 / 71.11; -0.64 ps | |
| tx_driver 20-80 % rise / fall (0 <-> 3) | 9.02 / 9.31 ps | 11.96 / 11.33 ps | 7.22 / 7.74 ps | within 1 ps at tt |
| tx_driver supply peak / static on 3 -> 0 | 1.39 | 1.33 | 1.43 | <= 1.2 (missed) |
| tx_driver energy a bit, static / with switching | 0.107 / 0.116 pJ | 0.092 / 0.101 pJ | 0.124 / 0.135 pJ | |
| hand-over into tx_ser2to1 from the logic's flops: setup / hold slack | 145.2 / 369.4 ps | 93.8 / 402.5 ps | 178.0 / 349.5 ps | >= 0 |

Bench lane, same CI run (model against transistors):

| figure | tt | ss | ff | aim |
|---|---|---|---|---|
| PRBS7 transitions against the held edges, rise / fall (sd) | -0.33 / +0.62 ps (0.46 / 0.41) | -1.26 / +1.20 ps (0.80 / 0.81) | -0.16 / +0.29 ps (0.33 / 0.31) | (3daed09: -7.4 / -5.7 ps at ss) |
| the model's rms error a symbol | 1.35 mV | 2.08 mV | 2.04 mV | 2 mV |
| noise at a decision (input, rx_refdac, slicer: root-sum-square) | 2.37 mV | 2.67 mV | 2.35 mV | |
| worst sub-eye width at 1e-12 with that noise; the worst slicer's estimated rate | 0.161 UI; 1e-13 | 0 UI; 3e-10 | 0.318 UI; 2e-16 | open at ss |
| the model's phases against the lane's slicers: rotation | 0 | 0 | 0 | 0 |

Energy by supply from the same lane runs (pJ/bit at tt / ss / ff): driver 0.118 / 0.105 / 0.126; tx_clkbuf
0.0070 / 0.0061 / 0.0083 (its pulses about 2.6 fJ/bit at tt, from its bench's 195.7 against 122.3 uW); serialisers
and encoders 0.0047 / 0.0042 / 0.0057; the receiver, the delay line, the divider and an eighth of clk_rx the rest.
Against CI's run of 3daed09 the slice's total rose from 0.166 to 0.173 pJ/bit at tt.


What moved against CI's run of 3daed09 (the section below): the PRBS7 lags fell from -4.1 / -3.3, -7.4 / -5.7 and
-2.8 / -2.5 ps (tt / ss / ff, rise / fall) to within 1.3 ps, and their spread from 1.4 to 3.2 ps sd to 0.3 to 0.8
ps: the serialiser's pattern memory is gone (docs/failures/tx_ser4to1-pattern-memory.md). The rms error a symbol
went from 1.62 / 3.31 / 2.01 mV to 1.35 / 2.08 / 2.04 mV, and the phases' rotation at ss from 2 UI to 0 (the
divider's start after its reset is still not retimed; this run's start gave the right order). The width with the
slice's own noise moved from 0.187 / 0 / 0.313 UI to 0.161 / 0 / 0.318 UI; the worst slicer's estimated rate at ss
from 2e-11 to 3e-10. At ss the odd phases' sub-eyes (p1, p3: 0.160 to 0.203 UI) are narrower than the even ones'
(p0, p2: 0.182 to 0.233 UI), and the edge run's slot shifts spread 3.9 ps at ss (2.2 at tt, 1.4 at ff); the
driver's level steps now differ by up to 4.2 ps at tt and 5.6 ps at ss in delay (its bench, the break-before-make
skew on the pull-downs). Which of the two narrows the odd phases was not isolated (docs/failures/bathtub-two-minima.md).

## Results: the model against the lane (CI's run of 3daed09)

The logic trains on the model, so the model must see what the transistors see. From CI's run of 3daed09 on a clean
clone on 8 cores (2026-12-23), bench lane at each corner: the model's noise-free waveform at the lane's own instants
and symbols against the lane's CTLE output (model/report.py compare_lane; the section Conventions, "Against the
lane"). Since the release (4f7640b) the model has been brought to what its transistors show: its phases named as the
lane's slicers, the levels that the clocked slicers see, its edges timed by PRBS7's transitions and the slice's own
noise printed beside the rows'.

| figure (model less lane, unless named) | tt | ss | ff | aim |
|---|---|---|---|---|
| data delay, by the lane's own correlation method on both waveforms (1 ps steps) | +1 ps | 0 ps | +1 ps | within 1 ps |
| rms error a symbol (mean) | 1.62 mV (+0.20) | 3.31 mV (-1.55) | 2.01 mV (+1.48) | within 2 mV |
| worst margin error, phase by phase and sub-eye by sub-eye (its slicer) | -3.3 ps (p2 mid, right) | -5.6 ps (p1 mid, right) | -2.1 ps (p2 high, left) | |
| the lane's worst sub-eye, left less right margin: the trained instant's centring | +7.0 ps | -0.6 ps | +3.4 ps | within 4 ps |
| the model's phases against the lane's slicers: rotation, and instant less its whole UIs | 0, -1.8 ps | 2 UI, -0.3 ps | 0, -1.1 ps | 0 |
| the held levels at the slicers' aperture less their operating points, levels 0 .. 3 | +4.3 / +1.6 / -1.3 / -4.5 mV | +2.4 / +0.9 / -0.8 / -2.8 mV | +6.3 / +2.2 / -2.0 / -6.5 mV | |
| PRBS7 transitions against the held edges, rise / fall (sd) | -4.1 / -3.3 ps (1.8 / 2.0) | -7.4 / -5.7 ps (3.0 / 3.2) | -2.8 / -2.5 ps (1.4 / 1.5) | |
| noise at a decision: input / rx_refdac / slicer / root-sum-square | 1 / 0.32 / 2.13 / 2.37 mV | 1 / 0.33 / 2.45 / 2.67 mV | 1 / 0.33 / 2.10 / 2.35 mV | |
| worst sub-eye width at 1e-12 with that noise; the worst slicer's estimated rate | 0.187 UI; 2e-13 | 0 UI; 2e-11 | 0.313 UI; 2e-16 | |

What each line is: the data delays come from the same stream symbols; the rms error is over the compared symbols
at offset 0. The margins are each phase's sub-eyes on their own symbols (the lane's own margin method on both);
the model's own rows compare left plus right. The centring is the lane's own. The rotation is the model's phase
p's instant against the lane's slicer p's, modulo 4 UI: at ss the divider's start after its reset is marginal at
every delay code, and the lane's started on the other forwarded edge (docs/failures/model-phase-names.md;
tests/test_phase_naming.py shows the naming right where the start is known). The held levels are measured with the
real clocked receiver and each level held (blocks/sampled_levels.py): the slicers' kick-back compresses what they
sample. The PRBS7 lags come from a PRBS7 section at the end of the edge run and time the model's edges: the held
transitions cross later than the same ones within PRBS7 (the serialiser's pattern memory). The noise terms are
rx_refdac's .noise and the slicer's input-referred noise through its own sampling function (the section Noise at a
decision, above); the rows keep the specification's 1 mV. The widths and rates are estimates of the model, with the
noise and jitter that the top of this page names.

Against CI's run of 1d1f13e: the rms error a symbol 2.10 / 2.98 / 2.50 mV (tt / ss / ff), the centring +4.6 /
-3.9 / +1.9 ps, the slice's own noise 3.46 / 4.00 / 3.33 mV rms, with which the width at 1e-12 was 0 UI at every
corner. The slicer's offset trim lengthened its integration (its noise 3.78 -> 2.45 mV rms at ss) and rx_refdac's
82 fF took its noise from 0.85 to 0.33 mV: the slice's sub-eyes now open at 1e-12 with its own noise at tt and ff,
not yet at ss (an estimated 2e-11 at the worst slicer). The aims missed: the rms error a symbol at ss and ff (3.31
and 2.01 mV against 2), the centring at tt (+7.0 ps against 4: the trained instant sits 0.016 UI after the centre
of the model's own eye there), and the phase naming at ss; what was tried for the model's aims is in
docs/failures/model-clocked-receiver.md and docs/failures/model-phase-names.md.

### Notes to the README's results table (CI's run of 3daed09)

The README's results table gives each row of that run with a one-line note; the notes in full, row by row:

- **PRBS7 symbol errors / symbols compared**: PRBS7, seed 0x7F, through the pads and the channel, each run compared
  only after 128 symbols of its own history (docs/failures/lane-compared-from-31-ui.md): at ss two periods in one run
  of 50 words (800 bits simulated), at tt and ff one period in one run of 33 words (528 bits); the latency is the
  timing plan's, no thermometer bubble.
- **Worst sub-eye height at the CTLE output**: at each slicer's sampling instant (its clock's crossing plus its
  effective aperture), sub-eye by sub-eye (ss low / mid / high 50.4 / 49.1 / 57.0 mV).
- **Worst sub-eye width at 1e-12, slicer by slicer** (model, an estimate): each of the twelve slicers at its trained
  threshold around its trained instant. With the slice's own noise at a decision counted beside the 1 mV (the table
  above, its last line) it is 0.187 / 0 / 0.313 UI at tt / ss / ff.
- **Threshold error after the offset trim and the adaptation, DAC step included**: over all twelve slicers and four
  DACs at 20 seeds (240 slicers), the CTLE's devices drawn too; each seed's slicers trimmed first as the logic trims
  them (raw offsets 13.5 mV sigma, worst -40.2 mV; trimmed 3.2 mV sigma, mean -2.7 mV, worst -10.9 mV; trim codes 19
  to 46), then adapted; a slicer whose code still moved is judged at every code it visited (mismatch/judge.py;
  docs/training.md, How bench `mismatch` judges the adaptation).
- **Model against the lane: height / width error**: the model on the lane's own instants, codes and symbols, sub-eye
  by sub-eye (the table above).
- **The CTLE's own DC RLM; Zout under the ZQ comparator's mismatch** (the project's rows, at ss): the CTLE's DC
  levels with the pad held at the four far-end levels (0.984 / 0.981 at tt / ff): the redesign that reached 0.984 at
  ss narrowed the upper sub-eyes to 0.125 UI at ss, so the first cut stays (docs/failures/rx_ctle-dc-rlm-at-ss.md);
  Zout over 20 seeds of the comparator's own mismatch, 1.13 mV sigma of offset (5.07 mV and 43.9 ohm before its
  preamplifier).
- **Codes**: the slicers' trim codes are those of the nominal slicers (no mismatch in the lane): the successive
  approximation ends a code below the one whose threshold meets the input, as docs/training.md says.

The receiver's margins since the release: each slicer has a 6-bit offset trim that the logic trains before the
threshold adaptation (on the CTLE's new calibration input) and no longer remembers its last decision, rx_refdac's
output capacitance comes from its noise budget and its range is narrowed to where the slicers' reference pairs are
linear, and the ZQ comparator has a preamplifier sized from its mismatch.

The rows that moved by more than 5 % against CI's run of 1d1f13e, and why: the threshold error 4.54 -> 3.02 mV
(the slicers' offsets are trimmed before the adaptation, and the DAC's step is 2.36 mV at ss against 3.14); the
model's height agreement 7.0 -> 5.6 % (tt), 18.8 -> 15.3 % (ss), 5.5 -> 6.9 % (ff) (the slicer, the DAC and the
CTLE's switch changed the edges and the held levels that the model reads); the logic cases 10 -> 12 (the offset
trim's two); the routed logic's setup slack +33.2 -> +20.7 ps (each DQ's block grew from about 7,200 to 10,100
routed cells with the trim engine and its registers, and the die from 245 x 159 to 278 x 175 um: docs/logic.md).
The sub-eye width moved by less: 0.154 -> 0.160 UI at ss.
