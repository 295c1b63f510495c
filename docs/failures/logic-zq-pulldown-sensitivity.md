# logic: ZQ md1 three codes from the rounded KCL solution at r_zq = 50 ohm

## What was seen
Case zq_calibration (model/synthetic.py) at 50 ohm: mu0 19, mu1 18, mu2 16, md0 21, md1 23, against the model's
real-valued solution rounded (model/zq.py solve_three_point: 19, 17, 17, 21, 20). The logic's codes equal the
model's own comparator-loop solution exactly.

## Cause
The pad crosses VDDQ/3 at a composite pull-up code of 27.0004, just above an integer: C3 = 28 (first code above)
and C4 = 27 (last below) give (C3 + C4) / 2 = 27.5, so mu0 + mu1 = round(2/3 (C3 + C4)) = 37 where the real value
is 36.0. One more mu1 unit needs about 2.2 more md1 codes to put level 2 back at VDDQ/3 (md1's conductance is
about a third of what pulls the pad down there), and C5 is searched against the mu1 that was applied, so md1
follows mu1. Level 2 into the resistor is then 231.8 mV against 233.3 (model, the codes of the logic).

## Fix
The case compares the pull-ups with the real-valued (3.3.11) to (3.3.13) and each pull-down with the KCL crossing
given the pull-ups that the loop applied (22.2 for md1): all within two codes at 43, 50 and 58 ohm. The loop
itself is unchanged: it can resolve a crossing to half a code only, which is what the opposite-direction pair
C3/C4 gives.
