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
| link.py | y(t) = levels_v[0] + sum_n p_{a_n}(t - n UI); sampling instants of the four phases; decisions of the twelve slicers, with seeded noise and jitter | `Link(p).sample(levels, dac_codes, delay_code, seed)`, `.waveform`, `.tau(code, phase)` |
| pda.py | peak distortion: cursors, worst-case inner and outer levels, heights and widths of the three sub-eyes; the same on a given pattern | `worst_case`, `worst_case_eye`, `pattern_eye` |
| stateye.py | ISI distribution (cursors convolved over four equiprobable levels), Gaussian noise, jitter averaged over the sampling-time distribution; error rate, bathtub, widths and heights at 1e-12 | `StatEye(p).ber`, `.bathtub`, `.widths`, `.heights`, `.assumptions` |
| report.py | the figures at trained codes for the `blocks` bench; the model against the lane on the same pattern | `figures(p, dac_codes, delay_code)`, `compare_lane(...)` |
| synthetic.py | a complete synthetic parameter set of ideal-ish blocks (the logic bench's model and the tests' known answer; no figure of the slice comes from it) | `params(r_zq=50.0, vdd=0.7, offsets=None, ...)` |

## Conventions

- A sampling instant tau is counted from the launch of the symbol sampled; the phase in UI is
  (tau - t_main) / UI, t_main being the peak of the level-3 pulse; eyes are scanned over -0.5..+0.5 UI.
- Sub-eye i lies between levels i and i + 1 (0 low, 1 mid, 2 high); a sub-eye's width is the span of phases
  around its best with a positive height (worst case, pattern) or a rate below the target (statistical), 0 when
  it never opens.
- The statistical error rate of sub-eye i is (P_hi + P_lo) / 2 of the symbols of its two levels; its height at
  a target is q_hi - q_lo, each level's tail at the target.
- Against the lane (report.compare_lane): the model's noise-free waveform on the lane's symbols, sampled where
  its slicers sample at the trained delay code; the worst sub-eye height there, and the worst sub-eye width as
  the lane measures it (left + right margin around the instant, 0 when closed there); the error in per cent of
  the transistor figure.
- The link's check: the pulses summed over a long run of one level must give levels_v within 5 mV, or the model
  refuses the parameters (ParamsError).

## The ZQ loop on the model (A Design of Multi-Level Single-Ended Transmitters for Memory Interfaces, Section 3.3)

The external resistor is the only reference (Delta0 = Delta1 = 0). C0 = C1: the composite pull-up code (units of
mu0, mu1, mu2 are equal; mu0 fills first) at which the pad crosses VDDQ/6; C3 = C4 at VDDQ/3; C6 at VDDQ/2.
C_MU0 = 5/6 (C0 + C1), C_MU1 = 2/3 (C3 + C4) - C_MU0, C_MU2 = C6 - 2/3 (C3 + C4) hold as (3.3.11) to (3.3.13).
md1 is off at level 1 in this slice, so C2 (md0 against mu0 and the resistor, at VDDQ/6) is the md0 code:
(3.3.14) becomes C_MD0 = C2; C5 (md1 against mu0 + mu1, at VDDQ/3) is md1, (3.3.15). solve_three_point returns
the codes from the real-valued crossings, and under "loop" what a comparator loop gets (C0 searched from below,
C1 from above, so C0 + C1 = 2 c* - 1 halves the quantisation), and the termination trim: nearest the resistor at
VDDQ/2, and the loop's (pull-up at C3 + C4, which is 50 ohm at VDDQ/3, against the resistor and rx_term).
