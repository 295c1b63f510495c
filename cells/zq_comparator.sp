* zq_comparator: clocked comparator of the ZQ pad against VDDQ/6, VDDQ/3 or VDDQ/2 from its own ratio ladder.
* Junction terms (asej adej psej pdej) written by tools/junctions.py, rule in docs/interfaces.md (Junction areas).
* out = 1 when v(zq) > the selected reference, decided on the rising edge of clk, held by an SR latch until the
* next rising edge. rsel1 rsel0 = 00: VDDQ/6, 01: VDDQ/3, 10 (and 11): VDDQ/2.
*
* Topology: ratio ladder (taps t1 t2 t3) -> transmission gates (static rsel decode) -> node ref; the pad through an
* RC -> node zqi; zqi and ref into two static preamplifier stages (PMOS pairs, resistor loads to vss, one bias
* branch mirrored into both tails), whose outputs a2 b2 drive a PMOS-input StrongARM clocked by clk; its outputs
* through inverters into a NAND SR latch, which holds out.
*
* Timing. The logic (rtl/zq_cal.sv) applies a code and rsel, waits its settle cycles (at least 6 word-clock cycles
* at 875 MHz: from the edge that registers a new rsel to the one that raises zq_clk, 6.857 ns), holds zq_clk high
* for 2 cycles and reads out 3 cycles after it falls: at least 10 cycles from a reset edge to the next decision.
* The bench reads the reference 5.714 ns after an rsel change, a cycle inside that window. The benches clock the
* comparator at 218.75 MHz (875 MHz / 4, period 4.571 ns), whose reset half, 2.286 ns, is the shorter window for
* the kickback to decay.
*
* Figures (benches/zq_comparator.sp, schematic with junction areas and wire loads; signoff sim zq_comparator of
* the work tree after 63f6916, 2026-12-23; rsel 0 / 1 / 2):
*                                   tt_0p70V_25C          ss_0p665V_100C        ff_0p735V_0C
*   decision time, 10 mV (ps)       36.8 / 37.0 / 37.4    46.8 / 46.8 / 47.1    30.2 / 30.3 / 30.8
*   at the ramp's flip (ps)         35.8 / 35.9 / 36.1    44.2 / 44.2 / 44.3    29.5 / 29.7 / 29.9
*   offset (uV, 0.25 mV ramp)       0 / 0 / 0             -1 / +1 / +1          0 / 0 / 0
*   supply with the ladder (uA)     181 / 180 / 177       153 / 151 / 149       225 / 223 / 219
*   ref kick at reset: peak (mV)    7.01 / 7.14 / 7.25    5.26 / 5.33 / 5.42    9.19 / 9.34 / 9.40
*     left at the decision (uV)     1.08 / 1.91 / 1.33    1.06 / 1.25 / 1.02    1.40 / 1.72 / 1.54
*     within 100 uV after (ps)      662 / 682 / 697       708 / 395 / 409       623 / 675 / 687
*   ref after an rsel change: within 100 uV after (ps), and left 5.714 ns after it (uV), worst of the six changes
*                                   1965 (0 to 2), 2.3    2587 (0 to 2), 2.2    1536 (0 to 1), 1.8
* The hysteresis reads one ramp step (250 uV) at every corner and rsel: the flip lies within 1 uV of a ramp point
* (the reference itself), which the up and the down ramp decide on either side, so the figure tells no hysteresis
* below a step from none; the mismatch bench's single decisions from an operating point agree with blocks/zq.py's up
* ramp within 0.25 mV. The zqi side's kick is like ref's (5.6 / 7.6 / 10.2 mV peak at ss / tt / ff); what is left of
* zqi against the pad's source at the decision, -7.5 / -6.3 / -5.1 uV, is its RC's lag behind the ramp (0.055
* mV/ns), not the kick. The kick reaches ref and zqi through the stage-1 pair's gate-drain capacitance (its drains
* follow stage 2's, which the StrongARM's reset moves) and is common to both: at the decision it is within 2 uV (a
* first cut without the preamplifier moved ref by 13 mV: docs/failures/zq_comparator-kickback-offset.md).
*
* Ladder (vdd = VDDQ to vss): 3R, R, R, R with R = 1 kohm (ideal, {1k*rscale}), taps t3 = VDDQ/2, t2 = VDDQ/3,
* t1 = VDDQ/6; the ratio does not depend on rscale. Ladder current VDDQ/(6R) = 117 uA at 0.7 V. The tap's source
* resistance is R||5R = 0.83k, 2R||4R = 1.33k, 3R||3R = 1.5 kohm. Tap capacitors 50 fF (cscale): the preamplifier
* keeps the comparator's kickback off the references, so the taps need no large reservoir (200 fF in the design
* before); 50 fF holds a tap against the charge that the transmission gate shares when rsel changes (50 fF of ref
* swung by up to VDDQ/3) and lets the taps and ref settle within the logic's window (the table).
* Reference selection: three transmission gates (nmos_lvt 8 fins || pmos_lvt 8 fins; at 0.1 to 0.37 V the NMOS
* carries it), gated by a static decode of rsel (NOR2s and inverters, 1 to 2 fins): s0 = !rsel1 & !rsel0,
* s1 = !rsel1 & rsel0, s2 = rsel1. The selected tap drives node ref with 50 fF (cscale) and the stage-1 gate.
* 8 fins halve the 4-fin gates' 2 to 2.9 kohm. The design before (4-fin gates, 200 fF on ref and on each tap, no
* preamplifier) in this bench at ss_0p665V_100C (a design-work run of that netlist): 0.2 to 2.6 mV left 5.714 ns
* after an rsel change (VDDQ/6 to VDDQ/2 the worst, still 100 uV or more off after 9.9 ns), and 0.9 to 1.3 mV of
* the kick left at the decision; now the table's 2.6 ns and 2.2 uV, and 1 to 2 uV.
* Pad side: the pad (about 25 ohm: the replica driver || the ZQ resistor, 200 fF) through 1.5 kohm (rscale) into
* 50 fF (cscale), so that zqi sees a source resistance like ref's (tap and gate, about 2 kohm) and the kick, which
* comes through the stage-1 pair alike on both inputs, decays on both alike; about 0.1 ns, so a code change of the
* replica driver settles at zqi long before the next decision.
*
* Preamplifier. The pad sits between 0.11 and 0.37 V: PMOS pairs (an NMOS pair would be off at VDDQ/6), resistor
* loads to vss. Stage 1: pmos_sram 512 fins a side, zqi on side a (a1), ref on side b (b1), 14 kohm loads; stage 2:
* pmos_sram 128 fins a side, gates a1 b1, 14 kohm loads, outputs a2 > b2 when zq > ref. The highest threshold of the
* kit (sram) lifts the pairs' sources: at about 11 uA a side, 384 fins of pmos_slvt sat 0.03 V above their gates
* (the loads' 0.17 V would leave the pair in triode at VDDQ/6), pmos_sram 0.18 to 0.19 V (design-work operating
* points at ss). Bias: pmos_lvt 4 fins as a diode into 30 kohm (rscale), mirrored 2x into each tail (pmos_lvt
* 8 fins): about 10 uA in the diode and 21 uA a tail at ss, so the loads' drop (0.14 to 0.19 V, from the ratio of
* the loads to the bias resistor) does not follow rscale.
* DC gain (design-work operating points, ss / tt / ff, rsel 0 to 2): stage 1 4.1 to 3.9 / 5.5 to 4.5 / 6.3 to 5.1,
* both stages 16.5 to 15.7 / 27.1 to 22.7 / 34.5 to 28.8; the StrongARM's input common mode (a2, b2) 0.16 to 0.18 V
* whatever rsel. The preamplifier draws about 53 uA at ss (the supply figures above hold it and the ladder's 96 to
* 130 uA) while the ZQ block is powered, as the ladder does.
*
* StrongARM: PMOS input pair (pmos_slvt 160 fins) at a2 on side A, b2 on side B; side B wins (ob rises) when
* zq > ref, setting out. Cross-coupled PMOS (16 fins) on the pair drains, cross-coupled NMOS (8 fins) to vss, reset
* NMOS on oa ob (2 fins) and on xa xb (8 fins) while clk is low; oa/ob through inverters into a NAND SR latch
* (2 fins), which holds out; out drives a logic input (about 1 fF). The clock inverter (8/6 fins) drives the tail
* (pmos_slvt 24 fins) and the four reset devices. The latch's pairs were doubled from 8 and 4 fins to halve their
* share of the offset (below); the decision stays under 50 ps at ss, a hundredth of the period.
*
* Offset budget (ss_0p665V_100C, the lowest gain). Each device's delvtrand has sigma 15 mV / sqrt(nfin) (the
* mismatch bench's draws), a pair's difference sqrt(2) times that; the offset per volt of one device's delvtrand
* (design-work runs of the mismatch bench's own decision deck, mismatch/zq_part.py comparator_offsets: one device
* at +10 mV (stage 1), +20 mV (stage 2) or +40 mV, the rest nominal, each flip to +-0.25 mV) sets each pair's share:
*   pair                   fins   sigma of the difference   offset per volt, rsel 0 / 1 / 2   share of the sigma
*   stage 1 (pmos_sram)     512   0.94 mV                   1.00 / 1.00 / 1.00                 0.94 mV
*   stage 2 (pmos_sram)     128   1.88 mV                   0.25 / 0.225 / 0.25                0.47 mV
*   StrongARM input         160   1.68 mV                   0.063 / 0.075 / 0.088              0.15 mV at most
*   cross-coupled PMOS       16   5.30 mV                   0.025 / 0.038 / 0.038              0.20 mV at most
*   cross-coupled NMOS        8   7.50 mV                   0.025 / 0.013 / 0.013              0.19 mV at most
*   root sum of squares                                                                      1.10 mV
* (the resets on xa and oa, the SR latch's input inverter: within the runs' resolution, 0.0125 a volt, of 0;
* the tails, the bias and the selection carry no difference that reaches the flip).
* The mismatch bench's ZQ part alone (mismatch/run.py --seeds 0 --jobs 2, 20 ZQ seeds at ss_0p665V_100C,
* every device of the comparator drawn; header and netlist of a signoff sim mismatch run folder of the work tree
* after 63f6916, 2026-12-23) gives 1.129 mV sigma, worst -2.0 mV (zq_seed_08, VDDQ/6); the design before gave
* 5.07 mV, worst -18.5 mV, from its cross-coupled PMOS straight behind a pair in strong inversion at VDDQ/6
* (docs/failures/zq_comparator-mismatch-zout.md).
* Offset to impedance (ideal resistors, the same offset d in both loops of a point, loop order of the reference,
* Section 3.3): 1 mV of offset moves the calibrated Zout by
*    VDDQ/6 point (level 1, composite pull-up 250 ohm against 50 ohm): 0.18 ohm/mV  (the composite code by 1.0 %)
*    VDDQ/3 point (level 2, composite pull-up 100 ohm):                0.22 ohm/mV  (0.64 %)
*    VDDQ/2 point (level 3, pull-up 50 ohm):                           0.29 ohm/mV  (0.57 %)
* (at 0.665 V; the pull-downs do not move, because their second loop sees the same offset as the first). So
* 3 sigma of 1.129 mV costs about 0.6 / 0.7 / 1.0 ohm at levels 1 / 2 / 3. What moves Zout more is the loop's
* rounding: a step of the composite code at VDDQ/6 (about 6 mV at the pad, the composite of about 15.6 codes) moves
* mu0 by 5/3 of a code, and level 1 (mu0 against md0, which C2 fits to that mu0 against the ZQ resistor) by twice
* mu0's error: the nominal crossing at ss lies within 0.5 mV of such a step, and an offset of either sign takes
* the codes to one side or the other: Zout 45.01 to 54.33 ohm over the 20 ZQ seeds (zq_seed_04 lowest, at
* +0.5 mV), 46.16 to 50.69 at the nominal codes (zq_mismatch_zout_min_ohm / _max_ohm of that run).
* Noise: the preamplifier's output (a2 - b2) carries 6.0 mV rms at ss (6.7 at tt; .noise of a design-work deck,
* 100 kHz to 100 GHz, the pad at VDDQ/2 through 25 ohm, rsel 2), 0.38 mV (0.30) rms at the input over the DC gain,
* the ladder's, the gates' and the pad RC's thermal noise in it; a decision within about that of a crossing may go
* either way (ngspice's transients are noiseless: no bench figure holds it).
* Wire loads: {0.15f*wload} on each local net, {1f*wload} on clk and ckb.
.subckt zq_comparator zq rsel0 rsel1 clk out vdd vss
* ratio ladder and its tap capacitors
Rl3 vdd t3 {3k*rscale}
Rl2 t3 t2 {1k*rscale}
Rl1 t2 t1 {1k*rscale}
Rl0 t1 vss {1k*rscale}
Ct3 t3 vss {50f*cscale}
Ct2 t2 vss {50f*cscale}
Ct1 t1 vss {50f*cscale}
* rsel decode: r0b = !rsel0, r1b = !rsel1, s0 = nor(rsel1, rsel0), s1 = nor(rsel1, r0b), s2 = rsel1 (= !r1b)
Ni0p r0b rsel0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ni0n r0b rsel0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ni1p r1b rsel1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ni1n r1b rsel1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ns0p1 s0x rsel1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08
Ns0p2 s0 rsel0 s0x vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=3.4e-08 pdej=1.22e-07
Ns0n1 s0 rsel1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ns0n2 s0 rsel0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ns1p1 s1x rsel1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08
Ns1p2 s1 r0b s1x vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=3.4e-08 pdej=1.22e-07
Ns1n1 s1 rsel1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ns1n2 s1 r0b vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ns2p s2 r1b vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ns2n s2 r1b vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nb0p s0b s0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nb0n s0b s0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nb1p s1b s1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nb1n s1b s1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* s2b = r1b
* transmission gates tap -> ref
Ng0n t1 s0 ref vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Ng0p t1 s0b ref vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Ng1n t2 s1 ref vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Ng1p t2 s1b ref vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Ng2n t3 s2 ref vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Ng2p t3 r1b ref vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Cref ref vss {50f*cscale}
* zq input: series resistor into a capacitor like ref's
Rzq zq zqi {1.5k*rscale}
Czq zqi vss {50f*cscale}
* preamplifier bias: diode pmos and resistor, mirrored into both tails (2x)
Npb pb pb vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Rpb pb vss {30k*rscale}
* preamplifier stage 1: zqi on side a, ref on side b, resistor loads to vss
Np1t p1 pb vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Np1a a1 zqi p1 vdd pmos_sram l=20n nfin=512 asej=2.40473302e-13 adej=2.40473302e-13 psej=1.81748837e-06 pdej=1.81748837e-06
Np1b b1 ref p1 vdd pmos_sram l=20n nfin=512 asej=2.40473302e-13 adej=2.40473302e-13 psej=1.81748837e-06 pdej=1.81748837e-06
Rl1a a1 vss {14k*rscale}
Rl1b b1 vss {14k*rscale}
* preamplifier stage 2: a2 > b2 when zq > ref
Np2t p2 pb vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Np2a a2 a1 p2 vdd pmos_sram l=20n nfin=128 asej=6.40930909e-14 adej=6.40930909e-14 psej=7.22181818e-07 pdej=7.22181818e-07
Np2b b2 b1 p2 vdd pmos_sram l=20n nfin=128 asej=6.40930909e-14 adej=6.40930909e-14 psej=7.22181818e-07 pdej=7.22181818e-07
Rl2a a2 vss {14k*rscale}
Rl2b b2 vss {14k*rscale}
* clock inverter
Nck1 ckb clk vdd vdd pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nck2 ckb clk vss vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
* StrongARM: tail, pair (a2 on side A, b2 on side B), regeneration, reset
Ntl tl ckb vdd vdd pmos_slvt l=20n nfin=24 asej=2.2032e-14 adej=1.1016e-14 psej=7.84e-07 pdej=6.8e-08
Nia xa a2 tl vdd pmos_slvt l=20n nfin=160 asej=8.39314286e-14 adej=7.344e-14 psej=1.16114286e-06 pdej=4.76e-07
Nib xb b2 tl vdd pmos_slvt l=20n nfin=160 asej=8.39314286e-14 adej=7.344e-14 psej=1.16114286e-06 pdej=4.76e-07
Nlp1 oa ob xa vdd pmos_slvt l=20n nfin=16 asej=1.4688e-14 adej=7.344e-15 psej=5.68e-07 pdej=6.8e-08
Nlp2 ob oa xb vdd pmos_slvt l=20n nfin=16 asej=1.4688e-14 adej=7.344e-15 psej=5.68e-07 pdej=6.8e-08
Nln1 oa ob vss vss nmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nln2 ob oa vss vss nmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nr1 oa ckb vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nr2 ob ckb vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nr3 xa ckb vss vss nmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nr4 xb ckb vss vss nmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
* buffers and NAND SR latch: out = nand(sbn, outb), outb = nand(san, out)
Nia1 san oa vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nia2 san oa vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nib1 sbn ob vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nib2 sbn ob vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nq1 out sbn vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nq2 out outb vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nq3 out sbn nq vss nmos_slvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=3.4e-08 pdej=1.22e-07
Nq4 nq outb vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08
Nqb1 outb san vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nqb2 outb out vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nqb3 outb san nqb vss nmos_slvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=3.4e-08 pdej=1.22e-07
Nqb4 nqb out vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08
* wire loads
Cw1 clk vss {1f*wload}
Cw2 ckb vss {1f*wload}
Cw3 tl vss {0.15f*wload}
Cw4 xa vss {0.15f*wload}
Cw5 xb vss {0.15f*wload}
Cw6 oa vss {0.15f*wload}
Cw7 ob vss {0.15f*wload}
Cw8 san vss {0.15f*wload}
Cw9 sbn vss {0.15f*wload}
Cw10 nq vss {0.15f*wload}
Cw11 nqb vss {0.15f*wload}
Cw12 out vss {0.15f*wload}
Cw13 outb vss {0.15f*wload}
Cw14 r0b vss {0.15f*wload}
Cw15 r1b vss {0.15f*wload}
Cw16 s0 vss {0.15f*wload}
Cw17 s1 vss {0.15f*wload}
Cw18 s2 vss {0.15f*wload}
Cw19 s0b vss {0.15f*wload}
Cw20 s1b vss {0.15f*wload}
Cw21 s0x vss {0.15f*wload}
Cw22 s1x vss {0.15f*wload}
Cw23 ref vss {0.15f*wload}
Cw24 zqi vss {0.15f*wload}
Cw25 pb vss {0.15f*wload}
Cw26 p1 vss {0.15f*wload}
Cw27 a1 vss {0.15f*wload}
Cw28 b1 vss {0.15f*wload}
Cw29 p2 vss {0.15f*wload}
Cw30 a2 vss {0.15f*wload}
Cw31 b2 vss {0.15f*wload}
.ends zq_comparator
