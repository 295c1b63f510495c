# Lane: interpolated output lost rows once the time step could exceed the output step

## What was seen
A 0.6 ns trial of the lane's deck with `tran 1p 0.6n 0 2p` and `.options interp` wrote 312 rows, at 0, 1, 2, ...
310 ps and then 600 ps, where a 1 ps maximum step wrote 601. The waveforms of the two runs then differed by
volts at the same labelled times.

## Cause
ngspice's interp writes at most one interpolated row for each accepted time point. With a maximum step of 2 ps
and an output step of 1 ps, it falls behind by one row for every long step, and the rest is lost at the end.

## Fix
The deck writes every accepted time point (no interp) with 12 digits (`option numdgt=12`: the steps just after a
breakpoint can be 1e-17 s, which 7 digits print as equal times), and the measurements, which interpolate
linearly between points already, read the non-uniform record. model/wrdata.py still fails a record whose time
does not rise.
