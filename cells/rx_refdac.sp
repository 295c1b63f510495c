* rx_refdac: three 7-bit threshold DACs for the three slicers of one phase (low cl0..cl6, mid cm0..cm6, high
* ch0..ch6; bit 0 the least significant). Each threshold is the differential pair rXp - rXn at about 0.2 vdd.
* Junction terms (asej adej psej pdej) written by tools/junctions.py, rule in docs/interfaces.md (Junction areas).
* Topology (rx_refdac_thr, one a threshold): each code bit c(i) drives two CMOS inverters in series,
* c(i) -> c(i)n -> c(i)b (pmos_slvt / nmos_slvt nfin=4). c(i)b drives the 2R leg of bit i of a voltage-mode R-2R
* ladder for the p output, c(i)n the same leg of a second ladder for the n output, so that n carries the
* complement code 127 - k and p - n = alpha vdd (2k - 127)/128. Each ladder: 2R = 400k legs, R = 200k between bit
* nodes (p0..p5, n0..n5), 2R termination to vss at the LSB end; its MSB node is the output (Thevenin 200k, the
* same as with six bits: one more R-2R section leaves the Thevenin resistance at R). Ra = 66.6k to vss and
* Rb = 525k to vdd at the output scale the ladder by alpha = 0.228 and lift it by 0.0869 vdd, so that the common
* mode alpha vdd 127/256 + lift stays 0.2 vdd: 1/(1/200k + 1/Ra + 1/Rb) = alpha 200k = 45.6k and
* Rb = 45.6k / 0.0869. Full scale alpha vdd 127/128: about +-150 mV at ss (+-158 at tt), 2.37 mV a code in p - n
* at ss (2.49 at tt), common mode 0.2 vdd (140 mV at tt). The output resistance is 45.6k. Why this range: the
* slicers' offsets are trimmed now (cells/rx_slicer.sp, a step of about 3 mV), so the DAC need only reach the
* outer CTLE levels, which the logic's adaptation tracks with the slicer itself (about +-116 mV at ss), plus a
* trimmed slicer's residual; +-150 mV at ss leaves about 30 mV for that and keeps the thresholds (about +-90 mV)
* where the slicer's reference pair is linear (within about 120 mV). Before the trim the DAC spanned +-199.5 mV
* at ss (Ra 93.7k, Rb 1220k: alpha 0.3032, 3.14 mV a code) to cover untrimmed offsets of 21.7 mV sigma on top
* (docs/failures/mismatch-dac-range.md), and drove the reference pair beyond its linear range there.
* Co: set by a noise budget. The model assumes 1 mV rms of input noise at a decision in all (the specification);
* this DAC's share of it is at most a third, 0.333 mV rms on a threshold p - n (rss with it, the total grows by 5 %),
* at every corner at its own temperature and spread. Each output's noise is kT/C of its capacitance to ground
* (the ladder's and the drivers' noise is shaped by the same R C), and p and n are independent ladders, so the
* threshold carries 2 kT / C: C >= 2 kT / (0.333 mV)^2 = 92.7 fF at 100 C (ss, where the spread makes Co 1.15
* times its value) and 67.9 fF at 0 C (ff, 0.85 times). Co = 82 fF on each output (94.3 fF at ss, 69.7 fF at ff,
* with the output's wire and the slicer's reference gate about 0.6 fF more) gives 0.330 mV at ss, 0.327 mV at ff and
* 0.316 mV at tt (the bench's .noise, integrated from 1 kHz to 100 GHz; the kT/C of the capacitance that its .ac
* measures agrees to 0.1 %). The 12 fF of before gave 0.854 mV at ss (the blocks bench's .noise; it had been cut
* from 30 fF so that the lane's run-in settled the slicers' kickback: docs/failures/rx_refdac-noise-budget.md).
* The time constant this sets,
* 45.6k x 82.6 fF = 3.8 ns at tt (5.0 ns at ss, 2.7 ns at ff), makes a full-scale step settle to 1 mV in 22 ns at
* tt (28 ns at ss); a step of the adaptation (one to four codes, 2.4 to 9.5 mV) settles to 1 mV in 3 to 9 ns, three
* to eight word clocks. The slicers' kickback moves both outputs of a threshold alike by about 1.5 mV at tt once
* their clocks run and then settles with the same 5 ns: the lane takes it into its start (lane/deck.py,
* KICK_T_STOP), not into a smaller Co.
* Range: before the slicers' offset trim, the mismatch bench (mismatch/run.py, ss_0p665V_100C, 20 seeds, delvtrand
* 15 mV over the root of the fins) set it: CI's run of bef878d (240 slicers) gave offsets of 21.73 mV sigma, worst
* 62.1 mV, and levels less offsets needing up to 195.58 mV, inside the +-199.49 mV that the DAC then reached at ss
* (docs/failures/mismatch-dac-range.md). With the trim, the range is the outer levels plus a trimmed residual (above).
* Step: 7 bits over the narrower range give 2.36 mV at ss (3.14 mV before the trim). With six bits (6.33 mV at ss)
* the model's sub-eye width at the trained thresholds was 0.143 UI at ss against 0.169 UI at the best fixed
* threshold: the 1e-12 eye is diamond-shaped and a 6.3 mV step straddled the best threshold
* (docs/failures/subeye-width-dac-step.md).
* Why R-2R driven by inverters: 28 transistors a threshold (a 128-tap string with a 128:1 pass-gate tree would
* need about 510), so the lane deck stays small; no DC current flows through a matched switch, and a threshold
* shift of a driver device changes its on-resistance (about 1 kohm at nfin=4) by a small share of the 400k leg,
* so the codes stay monotonic under mismatch. Sizes: R = 200k keeps the static current at 17 to 23 uA for the
* three thresholds with Ra and Rb (benches/rx_refdac.sp), and with Co sets the settling above; nfin=4
* drivers keep the pull-up / pull-down on-resistance difference small against 2R, which sets the largest step
* error (at the mid-code carry 63 -> 64: 0.46 mV short at ss, as with six bits at 31 -> 32, a fifth of a step).
* Values from benches/rx_refdac.sp (schematic, with junction areas and wire loads: signoff sim rx_refdac of the
* work tree after 63f6916 at each corner, 2026-12-23; settling to 1 mV of the operating point at the final code
* after a full-scale mid code step 0 -> 127; noise by .noise, r_out and c_out by .ac, at the mid threshold):
*   tt_0p70V_25C: step 2.49 mV (largest 2.50, smallest 2.10), range -158.1 to +158.1 mV, CM 139.9 mV, 18.4 uA,
*     settling 21.7 ns to 1 mV, noise 0.316 mV rms (kT/C of c_out 0.316), r_out 45.65 kohm, c_out 82.63 fF, 3.77 ns;
*   ss_0p665V_100C: step 2.36 mV (largest 2.38, smallest 1.90), range -150.1 to +150.1 mV, CM 132.9 mV, 17.1 uA,
*     settling 28.4 ns to 1 mV, noise 0.330 mV rms (0.330), r_out 52.50 kohm, c_out 94.86 fF, 4.98 ns;
*   ff_0p735V_0C: step 2.61 mV (largest 2.63, smallest 2.25), range -166.0 to +166.0 mV, CM 146.9 mV, 22.5 uA,
*     settling 15.9 ns to 1 mV, noise 0.327 mV rms (0.327), r_out 38.80 kohm, c_out 70.44 fF, 2.73 ns.
* (Before the trim, Ra 93.7k and Rb 1220k: step 3.31 / 3.14 / 3.48 mV, range +-210.2 / +-199.5 / +-220.7 mV,
* r_out 60.69 / 69.80 / 51.58 kohm at tt / ss / ff; with Co = 12 fF, 63ffb41's cells: settling 4.67 / 6.04 /
* 3.47 ns.)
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
Rap p vss {66.6k*rscale}
Rbp p vdd {525k*rscale}
Cop p vss {82f*cscale}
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
Ran n vss {66.6k*rscale}
Rbn n vdd {525k*rscale}
Con n vss {82f*cscale}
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
