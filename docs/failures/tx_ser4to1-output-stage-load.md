# tx_ser4to1: output stage sized for a branch input twelve times the real one

## What was seen
benches/tx_ser4to1.sp loaded q with an inverter of pmos 8 / nmos 6 fins and 4 fF at q (taken as "the driver's
branch input, about 4.7 fF"), and the cell's output inverter (pmos 8 / nmos 6) was sized for that. tx_driver's
branch input is the first inverter of the branch's pre-driver chain: nfin 1/1 (mu0..mu2, md1) or 2/2 (md0). With
q loaded by a replica of md0's chain (inverters nfin 2, 8, 24), the bench at tt_0p70V_25C (local run) gave
20-80 % edges of 2.1 / 2.2 ps instead of the header's 9.9 / 10.5 ps, a latency of 235.5 ps instead of 241.9 ps,
and UI widths of 69.9 to 73.0 ps instead of 70.8 to 72.0 ps: the header's figures were not the cell's in the lane.

## Cause
The branch input was estimated, not read from cells/tx_driver.sp: md0's input inverter takes about 0.23 fF (an lvt
inverter's input takes 0.116 fF an nfin, local run), 0.38 fF with q's wire, against the 4.8 fF of the bench.
The 8/6 stage then drove mostly its own drains, and the rise/fall trim of the first buffer (4/5) no longer fitted.

## Fix
The bench loads q with the md0 chain replica (nfin 2, 8, 24 with the chain's wire loads). Output inverter 2/2 (the
size of md0's input inverter, fan-out about 1.7) and first buffer nmos 5 / pmos 3 (trials at tt, high minus low UI
mean: mb 2/2 -5.2 ps, 3/2 -1.0 ps, 4/3 -2.7 ps, 5/3 -0.4 ps; q 1/1 gave 5.8 ps rises). Now (signoff sim, the three
corners): UI widths 70.7 to 72.1 ps at tt, 69.4 to 73.4 ps at ss, 70.9 to 72.3 ps at ff; edges 3.0 to 3.4 ps at
tt, 4.0 to 4.8 ps at ss; latency 233.7 / 239.3 / 230.5 ps; 8.4 uW at tt instead of 10.4 uW with the 8/6 stage.
