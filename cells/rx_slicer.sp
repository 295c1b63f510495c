* rx_slicer: PMOS-input StrongARM comparator with a NAND SR latch. Decides (inp - inn) > (refp - refn) on the
* rising edge of clk; q = 1 for that case, qb its complement; q and qb hold until the next decision.
* Junction terms (asej adej psej pdej) written by tools/junctions.py, rule in docs/interfaces.md (Junction areas).
* Topology:
*  - clock inverter Nck1/Nck2 (pmos nfin=6 / nmos nfin=4): ckb = not clk drives the two tails and the six reset
*    devices (about 20 fins of gate), so that the tails switch on with a sharp edge a few ps after clk rises.
*  - two split PMOS tails (Ntl, Ntr: pmos_slvt nfin=6 each, gate ckb): Ntl feeds the signal pair (Ni1 gate inp on
*    side A, Ni3 gate inn on side B), Ntr the reference pair (Ni2 gate refn on side A, Ni4 gate refp on side B).
*    With one shared tail the reference common mode (the DAC's, a fraction of vdd) against the signal common mode
*    (the CTLE's, which follows rscale) moved current between the pairs and scaled the threshold: benches/rx_slicer.sp
*    with a shared 12-fin tail gave 86 mV (tt_0p70V_25C), 99 mV (ss_0p665V_100C) and 74 mV (ff_0p735V_0C) for an 80 mV
*    reference (that netlist, before the junction terms, is not run by a bench now); the split tails fix each
*    pair's current (docs/failures/rx_slicer-shared-tail-threshold-gain.md).
*  - input devices pmos_slvt nfin=8: the inputs sit near 0.14 V, so a PMOS pair has about 0.5 V of gate drive;
*    8 fins give a threshold spread of 15 mV / sqrt(8) = 5.3 mV sigma a device, about 11 mV for the four input
*    devices alone. The slicer's whole offset is about twice that, mostly from the cross-coupled pairs: the
*    mismatch bench in CI's run of bef878d (ss_0p665V_100C, every device of the twelve slicers drawn, 20 seeds,
*    240 slicers) gives 21.73 mV sigma, worst 62.1 mV (seed_19, phase 2, low threshold). rx_refdac's range,
*    +-199.49 mV at ss in the same run, covers it on top of the thresholds (targets -89.0 to +76.9 mV there): the
*    levels either side of a threshold, less each slicer's offset, needed up to 195.58 mV, and no slicer lay beyond
*    the range.
*  - regeneration: cross-coupled PMOS Nlp1/Nlp2 (nfin=4, sources on the pair drains xa/xb) and cross-coupled NMOS
*    Nln1/Nln2 (nfin=2) to vss. Reset NMOS (nfin=2, gate ckb) pull oa, ob, xa, xb to vss while clk is low, which
*    clears the previous decision (no memory in the integrating nodes).
*  - oa/ob buffered by inverters (nfin=2/2) into a NAND SR latch (nfin=2/2): oa, ob both low in reset -> san, sbn both
*    high -> the latch holds; ob rising (side B wins) sets q. The latch drives a flop input (about 1 fF).
* Run: benches/rx_slicer.sp at tt_0p70V_25C (schematic, with junction areas and wire loads: signoff sim rx_slicer of
* 63ffb41, 2026-12-23): clock-to-q 39.8 ps at 20 mV overdrive, 0.1 mV (smallest step tried) decided right within
* half a period, offset 0, hysteresis 0, threshold 81 mV for an 80 mV reference, 4.86 fJ a decision, 24.3 uA.
* (The figures without the junction terms, which an earlier header gave, are not measured by a bench.)
.subckt rx_slicer inp inn refp refn clk q qb vdd vss
Nck1 ckb clk vdd vdd pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nck2 ckb clk vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Ntl tl ckb vdd vdd pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Ntr tr ckb vdd vdd pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Ni1 xa inp tl vdd pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Ni3 xb inn tl vdd pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Ni2 xa refn tr vdd pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Ni4 xb refp tr vdd pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nlp1 oa ob xa vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nlp2 ob oa xb vdd pmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nln1 oa ob vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nln2 ob oa vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nr1 oa ckb vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nr2 ob ckb vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nr3 xa ckb vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nr4 xb ckb vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nia1 san oa vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nia2 san oa vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nib1 sbn ob vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nib2 sbn ob vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* NAND SR latch: q = nand(sbn, qb), qb = nand(san, q)
Nq1 q sbn vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nq2 q qb vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nq3 q sbn nq vss nmos_slvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=3.4e-08 pdej=1.22e-07
Nq4 nq qb vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08
Nqb1 qb san vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nqb2 qb q vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nqb3 qb san nqb vss nmos_slvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=3.4e-08 pdej=1.22e-07
Nqb4 nqb q vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08
Cw1 clk vss {1f*wload}
Cw2 ckb vss {1f*wload}
Cw3 tl vss {0.15f*wload}
Cw4 tr vss {0.15f*wload}
Cw5 xa vss {0.15f*wload}
Cw6 xb vss {0.15f*wload}
Cw7 oa vss {0.15f*wload}
Cw8 ob vss {0.15f*wload}
Cw9 san vss {0.15f*wload}
Cw10 sbn vss {0.15f*wload}
Cw11 nq vss {0.15f*wload}
Cw12 nqb vss {0.15f*wload}
Cw13 q vss {0.15f*wload}
Cw14 qb vss {0.15f*wload}
.ends
