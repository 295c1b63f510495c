* rx_slicer: PMOS-input StrongARM comparator with a 6-bit capacitive offset trim and a NAND SR latch. Decides
* (inp - inn) > (refp - refn) + trim on the rising edge of clk; q = 1 for that case, qb its complement; q and qb
* hold until the next decision. Ports: inp inn refp refn clk q qb tr0 tr1 tr2 tr3 tr4 tr5 vdd vss.
* Offset trim: code c = sum tr_k 2^k (tr0 the least significant), offset binary, zero trim at code 32; raising the
* code raises the threshold (the differential input at which q turns 1), about 3 mV a code at ss_0p665V_100C.
* Topology:
*  - clock inverter Nck1/Nck2 (pmos nfin=6 / nmos nfin=4): ckb = not clk drives the two tails and the six reset
*    devices (about 20 fins of gate), so that the tails switch on with a sharp edge a few ps after clk rises.
*  - two split PMOS tails (Ntl, Ntr: pmos_slvt nfin=6 each, gate ckb): Ntl feeds the signal pair (Ni1 gate inp on
*    side A, Ni3 gate inn on side B), Ntr the reference pair (Ni2 gate refn on side A, Ni4 gate refp on side B), so
*    that a common-mode difference between the CTLE's signal and the DAC's references does not move current
*    between the pairs (docs/failures/rx_slicer-shared-tail-threshold-gain.md).
*  - input devices pmos_slvt nfin=8 (unchanged): the inputs sit near 0.14 V, a PMOS pair has about 0.5 V of gate
*    drive; 15 mV / sqrt(8) = 5.3 mV sigma a device, 10.6 mV for the four. Larger pairs cut that part of the offset
*    (24 fins: 6.1 mV) but hang three times the gate on the CTLE (twelve slicers, 96 fins on each CTLE output
*    today), which the sub-eye rows read; the trim takes the offset instead.
*  - regeneration: cross-coupled PMOS Nlp1/Nlp2 (nfin=12, sources on the pair drains xa/xb) and cross-coupled NMOS
*    Nln1/Nln2 (nfin=6) to vss; reset NMOS (nfin=2, gate ckb) pull oa, ob, xa, xb to vss while clk is low. The
*    latch pairs were 4 and 2 fins and held about 80 % of the offset variance (offset per volt of delvtrand 1.85
*    and 0.70 against 1.0 for the inputs: docs/failures/mismatch-dac-range.md). At 12 / 6 fins, with the trim's
*    capacitance on xa, xb lengthening the integration, they give 1.18 and 0.49 (mismatch/draw.py SENSITIVITY):
*    7.2 and 4.3 mV sigma for the two pairs against 19.6 and 10.5 before (1.85 and 0.70). With 24-fin inputs the
*    scratch decks gave 8.4 / 3.4 mV for 8 / 4 fins, 6.8 / 3.4 for 12 / 6 and 5.7 / 3.7 for 16 / 8 (the NMOS
*    pair's sensitivity grows with its size: 0.32, 0.39, 0.50); 12 / 6 is where the PMOS pair's share stops
*    paying for its energy and clock-to-q.
*  - offset trim: for each bit k an ideal capacitor Ctb_k from xb to node sb_k, which NMOS Nsb_k (gate tr_k,
*    2^k fins, to vss) grounds when tr_k = 1, and its twin Cta_k / Nsa_k on xa, grounded when tr_k = 0 (gate trb_k
*    from the local inverter Ntv_k, nfin 1/1); an off switch leaves its capacitor in series with the switch's
*    junction and its node's wire. Raising the code moves capacitance from xa to xb: side B integrates slower, so
*    q turns 1 at a higher input. The steered total is the same at every code, so the slicer's common mode, its
*    speed and the pairs' gain do not follow the code. The capacitors (66, 101, 163, 278, 432, 858 aF) are set so
*    that each bit's weight near mid-code is 2^k steps (the small switches' junctions and their nodes' 0.15 fF of
*    wire take more of a small bit's capacitance; measured weights at ss 2.75, 5.9, 11.6, 23.1, 47.4, 92.3 mV
*    before the last adjustment of bits 0 and 5), and the half-step pair Ctax/Nsax (80 aF, always on, side A) and
*    Ctbx/Nsbx (always off, side B) puts zero trim at code 32. A capacitive trim adds no active device to the
*    integration (its switches are off, or on in triode to vss: their noise reaches xa as the kT/C of the
*    capacitors, beside the kT/C of the whole node that the reset devices leave: the blocks bench's
*    measure_slicer_noise at ss_0p665V_100C gives 2.45 mV rms input-referred, its window 17.6 ps, against 3.78 mV
*    and 10.0 ps for the cell before, signoff sim blocks of the work tree after 63f6916, 2026-12-23, whose slicer
*    part also gave offset 0.45 mV and aperture 21.7 ps) and no path to the inputs: the trim
*    lines are static gates, their only load the switches' and inverters' gates;
*    the extra capacitance on xa, xb lengthens the integration, which lowers the latch pairs'
*    share of the offset and of the noise, and costs clock-to-q and energy (figures below). A current trim was not
*    taken: a binary array of 1-fin devices at full gate drive steps the offset by about 12 mV a fin, a finer unit
*    needs a bias the slicer does not have. Two other trims tried are in docs/failures/rx_slicer-offset-trim.md.
*  - oa/ob buffered by inverters (nfin=2/2) into a NAND SR latch (nfin=2/2): oa, ob both low in reset -> san, sbn
*    both high -> the latch holds; ob rising (side B wins) sets q. In each NAND the NMOS gated by san (sbn) sits at
*    vss and the one gated by q (qb) at the output: in reset that device is on with both ends at 0 V whatever the
*    latch holds, so the buffers' load, and through their gate-drain capacitance the kick on oa, ob as they start
*    to switch, no longer depends on the previous decision (with the stack the other way round the threshold moved
*    by about +-0.2 mV towards the opposite of the last decision: docs/failures/rx_slicer-decision-memory.md). The
*    latch drives a flop input (about 1 fF).
* Raw offset that the sizes predict (mismatch/draw.py SENSITIVITY, delvtrand 15 mV / sqrt(nfin) on every device,
* ss_0p665V_100C): 13.5 mV sigma (inputs 10.6, PMOS latch 7.2, NMOS latch 4.3, the rest 0.6), against 21.7 mV
* measured for the cell before (CI's run of bef878d). The trim's range covers about 7 sigma of it at ss.
* Run: benches/rx_slicer.sp (schematic, with junction areas and wire loads; references through 45.6 kohm and 82 fF,
* the DAC's output; slicers at trim code 32 but the trim slicers): signoff sim rx_slicer of the work tree after
* 63f6916, 2026-12-23, at each corner (the same figures to the table's digits as with the 60.7 kohm of the wider
* DAC) (the trim's least-squares constants then written to 6 digits: a later
* 10-digit deck moves trim_step_mv and trim_inl_mv by less than 0.001 mV):
*   figure                                   tt_0p70V_25C   ss_0p665V_100C   ff_0p735V_0C
*   clock-to-q at 20 mV overdrive (ps)         44.9            60.7             35.7
*     the cell before (ps)                     39.8            52.6             32.4
*   energy a decision (fJ)                     6.76            6.21             7.85
*     the cell before (fJ)                     4.86            4.20             5.71
*   supply current (uA)                        33.8            32.7             37.4
*   offset at code 32 (mV)                     0.7             0.3              1.1
*   sensitivity (mV; set by that offset)       1               0.5              2
*   hysteresis (mV; resolution 0.2)            0               0                0
*   threshold shift after a +/- decision (mV)  0               0                0   (resolution 0.04)
*   threshold at an 80 mV reference (mV)       83              81               85
*   trim flips, codes 0/16/31/32/48/63 (mV)    -80.6 -39.4     -98.6 -47.4      -66.6 -32.4
*                                              -3.9 0.9        -3.9 -0.2        -3.9 0.9
*                                              40.1 76.6       48.1 94.6        34.1 63.6   (resolution 1 mV)
*   trim step (mV a code, least squares)       2.49            3.05             2.07
*   worst deviation from that line (mV)        1.14            1.62             1.75
* (the cell before: tt from the bench of 63ffb41; ss and ff from scratch decks of the same slicer, bench sources,
* 61.1 kohm and 12 fF references, not kept.) Clock-to-q grows by 5.1, 8.1 and 3.3 ps; the energy by 1.9 to 2.1
* fJ: the trim's capacitors, charged with xa, xb to vdd each decision, and the larger latch pairs (no run splits
* it). The trim's range is -98.6 to +94.6 mV at ss and -80.6 to +76.6 at tt; at ff it is -66.6 to +63.6 mV, short of
* +-80 mV (its capacitors scale with cscale, 0.85 there: docs/failures/rx_slicer-offset-trim.md).
* Junction terms (asej adej psej pdej) written by tools/junctions.py, rule in docs/interfaces.md (Junction areas).
.subckt rx_slicer inp inn refp refn clk q qb tr0 tr1 tr2 tr3 tr4 tr5 vdd vss
Nck1 ckb clk vdd vdd pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nck2 ckb clk vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Ntl tl ckb vdd vdd pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Ntr tr ckb vdd vdd pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Ni1 xa inp tl vdd pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Ni3 xb inn tl vdd pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Ni2 xa refn tr vdd pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Ni4 xb refp tr vdd pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nlp1 oa ob xa vdd pmos_slvt l=20n nfin=12 asej=1.1016e-14 adej=1.1016e-14 psej=3.92e-07 pdej=3.92e-07
Nlp2 ob oa xb vdd pmos_slvt l=20n nfin=12 asej=1.1016e-14 adej=1.1016e-14 psej=3.92e-07 pdej=3.92e-07
Nln1 oa ob vss vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nln2 ob oa vss vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nr1 oa ckb vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nr2 ob ckb vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nr3 xa ckb vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nr4 xb ckb vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nia1 san oa vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nia2 san oa vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nib1 sbn ob vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nib2 sbn ob vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nq1 q sbn vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nq2 q qb vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nq3 nq sbn vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08
Nq4 q qb nq vss nmos_slvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=3.4e-08 pdej=1.22e-07
Nqb1 qb san vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nqb2 qb q vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nqb3 nqb san vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08
Nqb4 qb q nqb vss nmos_slvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=3.4e-08 pdej=1.22e-07
Ntv0p trb0 tr0 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ntv0n trb0 tr0 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ntv1p trb1 tr1 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ntv1n trb1 tr1 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ntv2p trb2 tr2 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ntv2n trb2 tr2 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ntv3p trb3 tr3 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ntv3n trb3 tr3 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ntv4p trb4 tr4 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ntv4n trb4 tr4 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ntv5p trb5 tr5 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ntv5n trb5 tr5 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cta0 xa sa0 {66a*cscale}
Nsa0 sa0 trb0 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ctb0 xb sb0 {66a*cscale}
Nsb0 sb0 tr0 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cta1 xa sa1 {101a*cscale}
Nsa1 sa1 trb1 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ctb1 xb sb1 {101a*cscale}
Nsb1 sb1 tr1 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Cta2 xa sa2 {163a*cscale}
Nsa2 sa2 trb2 vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Ctb2 xb sb2 {163a*cscale}
Nsb2 sb2 tr2 vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Cta3 xa sa3 {278a*cscale}
Nsa3 sa3 trb3 vss vss nmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Ctb3 xb sb3 {278a*cscale}
Nsb3 sb3 tr3 vss vss nmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Cta4 xa sa4 {432a*cscale}
Nsa4 sa4 trb4 vss vss nmos_slvt l=20n nfin=16 asej=1.4688e-14 adej=7.344e-15 psej=5.68e-07 pdej=6.8e-08
Ctb4 xb sb4 {432a*cscale}
Nsb4 sb4 tr4 vss vss nmos_slvt l=20n nfin=16 asej=1.4688e-14 adej=7.344e-15 psej=5.68e-07 pdej=6.8e-08
Cta5 xa sa5 {858a*cscale}
Nsa5 sa5 trb5 vss vss nmos_slvt l=20n nfin=32 asej=1.9584e-14 adej=1.9584e-14 psej=4.24e-07 pdej=4.24e-07
Ctb5 xb sb5 {858a*cscale}
Nsb5 sb5 tr5 vss vss nmos_slvt l=20n nfin=32 asej=1.9584e-14 adej=1.9584e-14 psej=4.24e-07 pdej=4.24e-07
Ctax xa sax {80a*cscale}
Nsax sax vdd vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ctbx xb sbx {80a*cscale}
Nsbx sbx vss vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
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
Cw15 trb0 vss {0.15f*wload}
Cw16 trb1 vss {0.15f*wload}
Cw17 trb2 vss {0.15f*wload}
Cw18 trb3 vss {0.15f*wload}
Cw19 trb4 vss {0.15f*wload}
Cw20 trb5 vss {0.15f*wload}
Cw21 sa0 vss {0.15f*wload}
Cw22 sa1 vss {0.15f*wload}
Cw23 sa2 vss {0.15f*wload}
Cw24 sa3 vss {0.15f*wload}
Cw25 sa4 vss {0.15f*wload}
Cw26 sa5 vss {0.15f*wload}
Cw27 sb0 vss {0.15f*wload}
Cw28 sb1 vss {0.15f*wload}
Cw29 sb2 vss {0.15f*wload}
Cw30 sb3 vss {0.15f*wload}
Cw31 sb4 vss {0.15f*wload}
Cw32 sb5 vss {0.15f*wload}
Cw33 sax vss {0.15f*wload}
Cw34 sbx vss {0.15f*wload}
.ends
