# Channel: the loss squeezed into a short ladder leaves little capacitance for C0

## What was seen
The first fit of channel/make_channel.py stopped with "loss too high for TAU_SECTION: C0 = -3.25e-14 F" while its
root search tried a trace loss of 1.5 Np at 7 GHz (8 sections of 5 ps). With the first branch fit (error relative
to the target everywhere) the sqrt(f) and f shapes were also off by up to 11 % and 10 %, with a dielectric corner
at 16 GHz that left G flat above it.

## Cause
Causality ties the capacitance that the series R-C (dielectric) branches add to the loss they give: about
G / (2 pi f) a branch, whatever the delay of the ladder. The ladder carries all of the trace's loss in 40 ps of
its 200 ps, so its effective loss tangent is about five times that of the whole trace, and at 7 GHz the branches
take more than the section's tau / Z0 = 100 fF when the loss is large. The same holds for the internal
inductance of the parallel R-L (skin) branches: the ladder's impedance rises to 84 ohm at 0.1 GHz (numpy ABCD),
where the ladder is electrically short.

## Fix
L0 and C0 are set net of what the branches add at 7 GHz (total L = Z0 tau, total C = tau / Z0), the root search
runs over 0.1 to 1.0 Np, and ladder_values() raises if C0 or L0 would be negative. The 6 dB target needs 0.63 Np,
which leaves C0 = 41 fF a section. The branch fits weigh the error relative to max(target, target at 7 GHz / 4),
which brought them to 6.1 % (skin) and 4.0 % (dielectric) over 0.1-25 GHz with corners up to 21.5 GHz.
