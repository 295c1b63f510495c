* tx_therm_enc: thermometer encoder of one PAM4 symbol for the impedance-matched driver
* (A Design of Multi-Level Single-Ended Transmitters for Memory Interfaces, Section 3.2, Figure 3.2.9; placed
* ahead of the 4:1 serialiser so that the 4:1 retimes it, Section 3.1).
*   mu0 = msb + lsb, mu1 = msb, mu2 = msb lsb, md0 = not msb, md1 = not lsb.
* Junction terms (asej adej psej pdej) written by tools/junctions.py, rule in docs/interfaces.md (Junction areas).
* Ports: msb lsb mu0 mu1 mu2 md0 md1 vdd vss. Static CMOS, no clock.
*
* Topology: every output goes through two stages so that the five branch inputs of the driver switch together.
*   stage 1: mb = not msb, lb = not lsb (inverters); md = msb, ld = lsb through an always-on transmission gate
*            (nmos gate at vdd, pmos gate at vss), a non-inverting stage whose delay stands in for the inverter's.
*   stage 2: mu0 = nand(mb, lb), mu1 = not mb, mu2 = nor(mb, lb), md0 = not md, md1 = not ld.
* The mu outputs are positive-unate and the md outputs negative-unate in the inputs, so with inverting gates alone
* they would need different stage counts; the transmission gate gives both the same count.
*
* Sizes (all lvt; the lvt inverter FO4 delay is about 4 ps at tt, ample for a stage that switches once a T3.5):
*   stage-1 inverters pmos 4 / nmos 4 on both inputs: mb drives 16 fins (nand, inverter, nor), lb 12. With 3/3 on
*     lsb the worst skew was 3.6 ps at tt (local run of the bench); equal 4/4 gave 2.8 ps.
*   transmission gates 1/1, the smallest: md0 and md1 still come 0.3 to 1.4 ps before the mean mu delays at tt (run
*     below); 2/2 made them 1.4 ps earlier still (local run at tt).
*   nand2: nmos 4 + 4 in series, pmos 2 parallel; nor2: pmos 4 + 4 in series, nmos 2 parallel; inverters 2/2:
*     each output stage drives like a 2/2 inverter into one tx_ser4to1 input latch (about 0.5 fF with wire).
* What is left of the skew is the two-input gates' own spread (one input switching against both, and the charge
*   of the stack's inner node): mu0 spans 4.5 ps and mu2 3.7 ps at tt (run below).
* Wire loads: {0.15f*wload} on each internal net (mb, lb, md, ld) and on each of the five outputs (the wire from the
*   encoder to its tx_ser4to1 input: the TX slice's parent holds no wire of its own, so the cell carries it), and on
*   the series-stack nodes n1 and p1 (docs/failures/lane-time-step.md).
* The size trials above are local runs of the bench as it was then (its 0.3 fF at each output in place of the
*   output wire and the latch replica's own wire loads).
* Run: benches/tx_therm_enc.sp (every level-to-level step; each output into a replica of tx_ser4to1's first-rank
*   latch with its wire loads; the output wire is the cell's own); signoff sim tx_therm_enc of the work tree,
*   2026-12-23, schematic with junction areas and wire loads (the series-stack nodes' {0.15f*wload} included):
*   tt_0p70V_25C: mean delays mu0 11.9, mu1 11.2, mu2 12.3, md0 10.9, md1 10.9 ps; all arcs 9.7 to 14.2 ps; worst
*     skew 4.5 ps; 4.5 uW at one level step a T3.5.
*   ss_0p665V_100C: means 15.0 / 14.1 / 15.7 / 13.9 / 13.9 ps; arcs 12.0 to 18.3 ps; worst skew 6.3 ps; 3.8 uW.
*   ff_0p735V_0C: means 9.8 / 9.3 / 10.2 / 8.9 / 8.9 ps; arcs 8.1 to 11.6 ps; worst skew 3.5 ps; 5.4 uW.
*   (All 72 arcs found at each corner: arcs_bad = 0.)
.subckt tx_therm_enc msb lsb mu0 mu1 mu2 md0 md1 vdd vss
* stage 1
Na1 mb msb vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Na2 mb msb vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Na3 lb lsb vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Na4 lb lsb vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nt1 msb vdd md vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nt2 msb vss md vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nt3 lsb vdd ld vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nt4 lsb vss ld vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* stage 2
* mu0 = nand(mb, lb)
Nb1 mu0 mb n1 vss nmos_lvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=3.4e-08 pdej=1.76e-07
Nb2 n1 lb vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=1.76e-07 pdej=3.4e-08
Nb3 mu0 mb vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nb4 mu0 lb vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* mu1 = not mb
Nc1 mu1 mb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nc2 mu1 mb vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* mu2 = nor(mb, lb)
Nd1 mu2 mb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nd2 mu2 lb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nd3 mu2 mb p1 vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=3.4e-08 pdej=1.76e-07
Nd4 p1 lb vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=1.76e-07 pdej=3.4e-08
* md0 = not md, md1 = not ld
Ne1 md0 md vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ne2 md0 md vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ne3 md1 ld vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ne4 md1 ld vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Cw1 mb vss {0.15f*wload}
Cw2 lb vss {0.15f*wload}
Cw3 md vss {0.15f*wload}
Cw4 ld vss {0.15f*wload}
Cw5 mu0 vss {0.15f*wload}
Cw6 mu1 vss {0.15f*wload}
Cw7 mu2 vss {0.15f*wload}
Cw8 md0 vss {0.15f*wload}
Cw9 md1 vss {0.15f*wload}
Cw10 n1 vss {0.15f*wload}
Cw11 p1 vss {0.15f*wload}
.ends
