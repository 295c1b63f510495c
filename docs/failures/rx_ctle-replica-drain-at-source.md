# rx_ctle bench: slicer-input replica with drain tied to source gave wrong DC points

## What was seen
In an early rx_ctle bench the slicer-input load was written as PMOS devices with drain, source and bulk all on
vdd (gate on the CTLE output). Some DC sweep points came out as round binary fractions (outp = 0, 62.5 mV,
93.75 mV jumping between neighbouring points), and the levels and RLM built on them were wrong.

## Cause
BSIM-CMG (OSDI) at Vds = 0 exactly with the channel on did not converge to a sane solution in ngspice 45 at some
bias points; the solver accepted a wrong one without an error.

## Fix
The replica has its drain on vss and its source on a separate vdd source (vrep), as the slicer's input devices
are biased while evaluating. The DC sweep is then smooth.
