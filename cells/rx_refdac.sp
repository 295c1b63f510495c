* rx_refdac: three 7-bit threshold DACs for the three slicers of one phase (low cl0..cl6, mid cm0..cm6, high
* ch0..ch6; bit 0 the least significant). Each threshold is the differential pair rXp - rXn at about 0.2 vdd.
* Junction terms (asej adej psej pdej) written by tools/junctions.py, rule in docs/interfaces.md (Junction areas).
* Topology (rx_refdac_thr, one a threshold): each code bit c(i) drives two CMOS inverters in series,
* c(i) -> c(i)n -> c(i)b (pmos_slvt / nmos_slvt nfin=4). c(i)b drives the 2R leg of bit i of a voltage-mode R-2R
* ladder for the p output, c(i)n the same leg of a second ladder for the n output, so that n carries the
* complement code 127 - k and p - n = alpha vdd (2k - 127)/128. Each ladder: 2R = 400k legs, R = 200k between bit
* nodes (p0..p5, n0..n5), 2R termination to vss at the LSB end; its MSB node is the output (Thevenin 200k, the
* same as with six bits: one more R-2R section leaves the Thevenin resistance at R). Ra = 93.7k to vss and
* Rb = 1220k to vdd at the output scale the ladder by alpha = 0.3032 and lift it by 0.0497 vdd. Derivation: with
* six bits (Ra 94.8k, Rb 1230k: alpha 0.3056, lift 0.0497 vdd) the full scale was alpha vdd 63/64; with seven it
* is alpha vdd 127/128, so alpha scales by 126/127 to keep the range, and the lift stays (the common mode,
* alpha vdd 127/256 + lift, is then unchanged): 1/(1/200k + 1/Ra + 1/Rb) = alpha 200k = 60.6k and
* Rb = 60.6k / 0.0497. About 1.65 mV a code on each side, 3.3 mV a code in p - n at vdd = 0.7 V, range -210 to
* +210 mV, common mode 0.2 vdd = 140 mV at tt (the CTLE's output CM at tt, benches/rx_ctle.sp). The output
* resistance is 60.6k; Co = 12 fF on each output (with the slicer's reference gate and wire, about 15 fF) holds
* the reference against slicer kickback with a time constant of about 0.9 ns at tt (1.2 ns at ss): the
* kickback's average (a few mV of common mode on both outputs at tt) settles within the lane's run-in. With 30 fF
* (2.2 ns, 2.9 ns at ss) the lane's outputs were still moving 0.85 mV over its compared window at tt
* (docs/failures/rx_refdac-settling-kickback.md).
* Range: set by the mismatch bench (mismatch/run.py, ss_0p665V_100C, 20 seeds, delvtrand 15 mV over the root of
* the fins). The logic tracks the levels either side of each threshold with the slicer itself, so the DAC must
* reach the outer CTLE levels (about +-116 mV at ss) less a slicer's offset. The range was set on the first run of
* that bench (phase 0 only, 60 slicers, before the junction terms: offsets 26.7 mV sigma, -55 to +62 mV, 174 mV
* needed); the first scaling (Ra 51.7k, Rb 332k: +-119 mV, 3.8 mV a code at ss) had left the threshold error at
* 26.0 mV there (docs/failures/mismatch-dac-range.md). The bench of CI's run of bef878d (all twelve slicers and
* four DACs, 240 slicers, every device drawn) gives offsets of 21.73 mV sigma, worst 62.1 mV, and levels less
* offsets needing up to 195.58 mV, inside the +-199.49 mV that the DAC reaches at ss (no slicer beyond it; the
* outer level plus 3.8 sigma of offset).
* Step: the seventh bit halves it to 3.14 mV at ss. With six bits (6.33 mV at ss) the model's sub-eye width at
* the trained thresholds was 0.143 UI at ss against 0.169 UI at the best fixed threshold: the 1e-12 eye is
* diamond-shaped and a 6.3 mV step straddled the best threshold (docs/failures/subeye-width-dac-step.md).
* Why R-2R driven by inverters: 28 transistors a threshold (a 128-tap string with a 128:1 pass-gate tree would
* need about 510), so the lane deck stays small; no DC current flows through a matched switch, and a threshold
* shift of a driver device changes its on-resistance (about 1 kohm at nfin=4) by a small share of the 400k leg,
* so the codes stay monotonic under mismatch. Sizes: R = 200k keeps the static current near 14 uA for the three
* thresholds (benches/rx_refdac.sp), with settling to 1 mV of the settled value in 4.7 ns at tt and 6.0 ns at ss
* after a full-scale code step (mid code 0 -> 127), 3.5 ns at ff; nfin=4
* drivers keep the pull-up / pull-down on-resistance difference small against 2R, which sets the largest step
* error (at the mid-code carry 63 -> 64: about 0.6 mV short at ss, as with six bits at 31 -> 32, now a fifth of a
* step). Values from benches/rx_refdac.sp (schematic, with junction areas and wire loads: signoff sim rx_refdac of
* 63ffb41's cells at each corner, 2026-12-23, the bench's settling taken against the operating point at the final
* code): tt_0p70V_25C step 3.31 mV (largest 3.33, smallest 2.80), range -210.2 to +210.2 mV, CM 139.9 mV, settling
* 4.67 ns to 1 mV, 14.8 uA; ss_0p665V_100C step 3.14 mV (largest 3.16, smallest 2.53), range -199.5 to +199.5 mV,
* CM 132.8 mV, settling 6.04 ns to 1 mV, 14.1 uA; ff_0p735V_0C step 3.48 mV (largest 3.49, smallest 2.98), range
* -220.7 to +220.7 mV, CM 146.9 mV, settling 3.47 ns to 1 mV, 18.0 uA. (The earlier 3.66 / 3.79 / 3.25 ns were
* taken against the transient's own value at 4.9 ns, which was still moving.)
.subckt rx_refdac_thr c0 c1 c2 c3 c4 c5 c6 p n vdd vss
Nia0 c0n c0 vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nib0 c0n c0 vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nic0 c0b c0n vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nid0 c0b c0n vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nia1 c1n c1 vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nib1 c1n c1 vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nic1 c1b c1n vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nid1 c1b c1n vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nia2 c2n c2 vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nib2 c2n c2 vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nic2 c2b c2n vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nid2 c2b c2n vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nia3 c3n c3 vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nib3 c3n c3 vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nic3 c3b c3n vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nid3 c3b c3n vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nia4 c4n c4 vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nib4 c4n c4 vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nic4 c4b c4n vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nid4 c4b c4n vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nia5 c5n c5 vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nib5 c5n c5 vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nic5 c5b c5n vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nid5 c5b c5n vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nia6 c6n c6 vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nib6 c6n c6 vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nic6 c6b c6n vdd vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nid6 c6b c6n vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
* p ladder, legs driven by c(i)b
Rtp p0 vss {400k*rscale}
Rlp0 c0b p0 {400k*rscale}
Rsp0 p0 p1 {200k*rscale}
Rlp1 c1b p1 {400k*rscale}
Rsp1 p1 p2 {200k*rscale}
Rlp2 c2b p2 {400k*rscale}
Rsp2 p2 p3 {200k*rscale}
Rlp3 c3b p3 {400k*rscale}
Rsp3 p3 p4 {200k*rscale}
Rlp4 c4b p4 {400k*rscale}
Rsp4 p4 p5 {200k*rscale}
Rlp5 c5b p5 {400k*rscale}
Rsp5 p5 p {200k*rscale}
Rlp6 c6b p {400k*rscale}
Rap p vss {93.7k*rscale}
Rbp p vdd {1220k*rscale}
Cop p vss {12f*cscale}
* n ladder, legs driven by c(i)n
Rtn n0 vss {400k*rscale}
Rln0 c0n n0 {400k*rscale}
Rsn0 n0 n1 {200k*rscale}
Rln1 c1n n1 {400k*rscale}
Rsn1 n1 n2 {200k*rscale}
Rln2 c2n n2 {400k*rscale}
Rsn2 n2 n3 {200k*rscale}
Rln3 c3n n3 {400k*rscale}
Rsn3 n3 n4 {200k*rscale}
Rln4 c4n n4 {400k*rscale}
Rsn4 n4 n5 {200k*rscale}
Rln5 c5n n5 {400k*rscale}
Rsn5 n5 n {200k*rscale}
Rln6 c6n n {400k*rscale}
Ran n vss {93.7k*rscale}
Rbn n vdd {1220k*rscale}
Con n vss {12f*cscale}
Cw1 c0n vss {0.15f*wload}
Cw2 c0b vss {0.15f*wload}
Cw3 c1n vss {0.15f*wload}
Cw4 c1b vss {0.15f*wload}
Cw5 c2n vss {0.15f*wload}
Cw6 c2b vss {0.15f*wload}
Cw7 c3n vss {0.15f*wload}
Cw8 c3b vss {0.15f*wload}
Cw9 c4n vss {0.15f*wload}
Cw10 c4b vss {0.15f*wload}
Cw11 c5n vss {0.15f*wload}
Cw12 c5b vss {0.15f*wload}
Cw13 c6n vss {0.15f*wload}
Cw14 c6b vss {0.15f*wload}
Cw15 p0 vss {0.15f*wload}
Cw16 p1 vss {0.15f*wload}
Cw17 p2 vss {0.15f*wload}
Cw18 p3 vss {0.15f*wload}
Cw19 p4 vss {0.15f*wload}
Cw20 p5 vss {0.15f*wload}
Cw21 n0 vss {0.15f*wload}
Cw22 n1 vss {0.15f*wload}
Cw23 n2 vss {0.15f*wload}
Cw24 n3 vss {0.15f*wload}
Cw25 n4 vss {0.15f*wload}
Cw26 n5 vss {0.15f*wload}
.ends
.subckt rx_refdac cl0 cl1 cl2 cl3 cl4 cl5 cl6 cm0 cm1 cm2 cm3 cm4 cm5 cm6 ch0 ch1 ch2 ch3 ch4 ch5 ch6 rlp rln rmp rmn rhp rhn vdd vss
Xlo cl0 cl1 cl2 cl3 cl4 cl5 cl6 rlp rln vdd vss rx_refdac_thr
Xmid cm0 cm1 cm2 cm3 cm4 cm5 cm6 rmp rmn vdd vss rx_refdac_thr
Xhi ch0 ch1 ch2 ch3 ch4 ch5 ch6 rhp rhn vdd vss rx_refdac_thr
Cw1 rlp vss {0.15f*wload}
Cw2 rln vss {0.15f*wload}
Cw3 rmp vss {0.15f*wload}
Cw4 rmn vss {0.15f*wload}
Cw5 rhp vss {0.15f*wload}
Cw6 rhn vss {0.15f*wload}
.ends
