# The model (model/)

Python (numpy, scipy). It takes the parameters that the block simulations of one corner hand over
(model/params.py: parts zq, link, dac, slicer, clock, noise) and gives the ZQ path, the link at symbol level, and
the peak-distortion and statistical eyes. Every error rate it gives is an **estimate of the model**, with the
noise and jitter it assumes (the specification's: 0.6 ps rms random jitter on each of two paths, the delay line's
jitter from .noise, 1 mV rms input noise); no rate is measured.

| module | what | main entry points |
|---|---|---|
| params.py | the schema and its check | `validate(p, parts)`, `load`, `save`, `ParamsError` |
| zq.py | KCL on the ZQ pad: replica driver branches (tables scaled by code / code_max), ZQ resistor, rx_term; the comparator; the three-point loop's codes | `ZqPath(p).pad_voltage(codes, on, term_trim)`, `.compare(rsel, codes, on, term_trim)`, `solve_three_point(p)` |
| link.py | the multiple-edge-response method: y(t) = levels_v[a_m] + sum_{n <= m} r_{a_(n-1) a_n}(t - n UI), r the residual of the edge response of each of the twelve transitions, each serialiser slot's edges moved by its measured shift; a sample written as a chain of pairwise edge terms; sampling instants of the four phases; decisions of the twelve slicers, with seeded noise and jitter | `Link(p).sample(levels, dac_codes, delay_code, seed)`, `.waveform`, `.chain(slot, tau)`, `.tau(code, phase)`, `.slot(code, phase)`, `shift_levels` |
| pda.py | peak distortion: the worst case by a search over the symbol sequence (dynamic programming along the chain), inner and outer levels, heights and widths of the three sub-eyes; the same on a given pattern | `worst_case(p, tau, slot)`, `worst_case_eye`, `pattern_eye` |
| stateye.py | the distribution of a sample by a four-state recursion along the chain (each level of the sampled symbol apart), Gaussian noise, jitter averaged over the sampling-time distribution; error rates; widths at 1e-12 slicer by slicer (at its trained threshold around its trained instant), at one fixed threshold, and the contour's span; heights at 1e-12 | `StatEye(p).slicer_widths`, `.fixed_threshold_widths`, `.widths`, `.bathtub`, `.heights`, `.bers`, `.assumptions` |
| report.py | the figures at trained codes for the `blocks` bench (the worst of the twelve slicers); the model against the lane sub-eye by sub-eye at the lane's own instants and symbols | `figures(p, dac_codes, delay_code)`, `compare_lane(...)` |
| synthetic.py | a complete synthetic parameter set of ideal-ish blocks (the logic bench's model and the tests' known answer; no figure of the slice comes from it) | `params(r_zq=50.0, vdd=0.7, offsets=None, ...)` |

## Conventions

- Time counts from the nominal TX clock crossing (at the bench source) that launches symbol 0, the lane's
  TX_LAUNCH0; symbol n goes out in serialiser slot n mod 4. A sampling instant tau is counted from the launch
  of the symbol sampled; the phase in UI is (tau - t_main) / UI, t_main being the peak of the response to one
  symbol of level 3 among level 0 (slot 0); eyes are scanned over -0.5..+0.5 UI, maps over -1..+1 UI.
- Sub-eye i lies between levels i and i + 1 (0 low, 1 mid, 2 high). The row's width is the slice's: each
  slicer's sub-eye at its own trained threshold (DAC output plus offset), the span of instants with a rate below
  1e-12 that holds its own trained instant, with its left and right margins; the worst of the twelve. Printed
  beside it: the widest span at one fixed threshold a sub-eye, and the contour's span (the best threshold anew
  at every instant), each never smaller than the one before.
- The statistical error rate of sub-eye i is (P_hi + P_lo) / 2 of the symbols of its two levels; its height at
  a target is q_hi - q_lo, each level's tail at the target.
- Against the lane (report.compare_lane): the model's noise-free waveform on the lane's symbols, sampled at the
  lane's own instants (each compared symbol's phase clock crossing plus the aperture), scanned over the lane's
  offsets; each sub-eye's height there and width (left + right margin) against the lane's same sub-eye; the
  largest error in per cent of the transistor figure is the row's. The model's own instants less the lane's
  are printed phase by phase.
- No scale or fudge: the edges are the transistor run's. The link's checks: every edge settles on its step by
  its table's end within 1 mV (model/link.py refuses the set otherwise); in the measurement (blocks/tx_edges.py)
  each edge's continuation fits its window within 1 mV rms, and the model built from the edges predicts the end of
  a 24-symbol run of level 3 within 1 mV of the transistor run (long runs land on the held levels).

## The ZQ loop on the model (A Design of Multi-Level Single-Ended Transmitters for Memory Interfaces, Section 3.3)

The external resistor is the only reference (Delta0 = Delta1 = 0). C0 = C1: the composite pull-up code (units of
mu0, mu1, mu2 are equal; mu0 fills first) at which the pad crosses VDDQ/6; C3 = C4 at VDDQ/3; C6 at VDDQ/2.
C_MU0 = 5/6 (C0 + C1), C_MU1 = 2/3 (C3 + C4) - C_MU0, C_MU2 = C6 - 2/3 (C3 + C4) hold as (3.3.11) to (3.3.13).
md1 is off at level 1 in this slice, so C2 (md0 against mu0 and the resistor, at VDDQ/6) is the md0 code:
(3.3.14) becomes C_MD0 = C2; C5 (md1 against mu0 + mu1, at VDDQ/3) is md1, (3.3.15). solve_three_point returns
the codes from the real-valued crossings, and under "loop" what a comparator loop gets (C0 searched from below,
C1 from above, so C0 + C1 = 2 c* - 1 halves the quantisation), and the termination trim: nearest the resistor at
VDDQ/2, and the loop's (pull-up at C3 + C4, which is 50 ohm at VDDQ/3, against the resistor and rx_term).
