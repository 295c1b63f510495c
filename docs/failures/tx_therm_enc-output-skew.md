# tx_therm_enc: output skew between the mu and md branches

## What was seen
The mu outputs are positive-unate in msb/lsb and the md outputs negative-unate, so with inverting gates only
mu0..mu2 need two stages and md0, md1 one. A first cut with the md outputs' always-on transmission gates at 2/2 and
the lsb input inverter at 3/3 (msb 4/4) gave a worst skew of 4.8 ps at tt (benches/tx_therm_enc.sp, local run):
md0/md1 at 7.9 ps against mu0/mu2 up to 12.4 ps.

## Cause
The transmission gate (the non-inverting first stage of the md paths) was faster than the inverter it stands in
for, and the smaller lsb inverter slowed the lsb arcs of mu0 and mu2.

## Fix
Transmission gates 1/1 and both input inverters 4/4: worst skew 2.8 ps at tt, 3.7 ps at ss, 2.4 ps at ff. What is
left is the nand/nor's own spread between one input and both switching.
