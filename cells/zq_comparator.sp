* zq_comparator: clocked comparator of the ZQ pad against VDDQ/6, VDDQ/3 or VDDQ/2 from its own ratio ladder.
* Junction terms (asej adej psej pdej) written by tools/junctions.py, rule in docs/interfaces.md (Junction areas).
* out = 1 when v(zq) > the selected reference, decided on the rising edge of clk, held by an SR latch until the
* next rising edge. rsel1 rsel0 = 00: VDDQ/6, 01: VDDQ/3, 10 (and 11): VDDQ/2.
*
* Designed for the ZQ loop's slow clock: zq_clk = 875 MHz / 4 = 218.75 MHz (one decision every four word-clock
* cycles, 4.571 ns period); the decision takes 39.2 to 41.0 ps at tt, 51.1 to 53.9 ps at ss and 31.8 to 33.5 ps at
* ff (clock to out at 10 mV of overdrive, rsel 0 to 2; 36.7 to 39.4 / 49.1 to 52.9 / 30.4 to 30.9 ps at the ramp's
* flip, 0.25 mV at most), the rest of the period lets the references and the pad settle (below). Offsets
* (ramp of 0.25 mV a decision, rsel 0 / 1 / 2): +0.125 / -0.375 / -0.5 mV at tt, +0.124 / -0.499 / -0.624 mV at
* ss, 0 / -0.375 / -0.375 mV at ff; hysteresis 0.25 mV at most; supply 120 / 100 / 148 uA with the ladder. All
* from benches/zq_comparator.sp (schematic, with junction areas and wire loads: signoff sim zq_comparator of
* 63ffb41 at tt_0p70V_25C, ss_0p665V_100C and ff_0p735V_0C, 2026-12-23).
*
* Ladder (vdd = VDDQ to vss): 3R, R, R, R with R = 1 kohm (ideal, {1k*rscale}), taps t3 = VDDQ/2, t2 = VDDQ/3,
* t1 = VDDQ/6; the ratio does not depend on rscale. Ladder current VDDQ/(6R) = 117 uA at 0.7 V (82 uW while the
* ZQ block is powered). Why 1 kohm: each tap carries 200 fF (ideal, cscale) that holds it against the input pair's
* kickback (each evaluation swings the pair's drains by vdd: the reference side moved by about 13 mV in a first
* cut with a 2 kohm ladder) and against the charge that a transmission gate shares when rsel changes. The tap's
* source resistance is R||5R = 0.83k, 2R||4R = 1.33k, 3R||3R = 1.5 kohm; with the tap and ref capacitors that is
* at most about 0.6 ns, so the kick of the reset edge (clk falling) has decayed by e^-3.8 at the next decision,
* 2.3 ns later. A 10 kohm ladder (12 uA) would keep a fifth of it: a decision that remembers the last one.
* Thermal noise of the 1.5 kohm tap: 5 uV rms over 1 GHz.
*
* Reference selection: three transmission gates (nmos_lvt 4 fins || pmos_lvt 4 fins; at 0.1 to 0.37 V the NMOS
* carries it), gated by a static decode of rsel (NOR2s and inverters, 1 to 2 fins): s0 = !rsel1 & !rsel0,
* s1 = !rsel1 & rsel0, s2 = rsel1. The selected tap drives node ref with the comparator's own 200 fF (cscale).
* The zq input sees the pad (about 25 ohm: the replica driver || the ZQ resistor) through the cell's own 3 kohm
* (rscale) into the same 200 fF, a 0.6 ns time constant like the reference side's, so that both inputs take the
* kickback alike: with 1.5 kohm the offset was -0.75 / -1.25 / -1.25 mV at ss_0p665V_100C (rsel 0 / 1 / 2; a
* design-work netlist, not measured by a bench now), with 3 kohm +0.25 / -0.25 / -0.75 mV (blocks/zq.py transient,
* 0.5 mV steps; the same in the mismatch bench's nominal comparator ramp of CI's run of bef878d). A code change of
* the replica driver right after a decision settles at zqi within e^-7.5 by the next one.
*
* Comparator: PMOS-input StrongARM (the pad sits between about 0.1 and 0.4 V: a PMOS pair keeps 0.3 V or more of
* gate drive where an NMOS pair would be off), zq on side A, ref on side B; side B wins (ob rises) when zq > ref,
* setting out. Cross-coupled PMOS (8 fins) on the pair drains, cross-coupled NMOS (4 fins) to vss, reset NMOS on
* oa ob (2 fins) and on xa xb (8 fins, the large pair's drains) while clk is low; oa/ob through inverters into a
* NAND SR latch (2 fins), which holds out; out drives a logic input (about 1 fF). The clock inverter (8/6 fins)
* drives the tail and the four reset devices (44 fins of gate).
* Input pair size from the mismatch figure (15 mV a fin over the root of the fins, sigma a device): the
* decision's offset sigma is about sqrt(2) * 15 mV / sqrt(nfin) (the latch's devices are divided by the pair's
* gain and add little). Offset to impedance (ideal resistors, offset d in both loops of a point, loop order of the
* reference, Section 3.3): 1 mV of offset moves the calibrated Zout by
*    VDDQ/6 point (level 1, composite pull-up 250 ohm against 50 ohm): 0.18 ohm/mV  (the composite code by 1.0 %)
*    VDDQ/3 point (level 2, composite pull-up 100 ohm):                0.22 ohm/mV  (0.64 %)
*    VDDQ/2 point (level 3, pull-up 50 ohm):                           0.29 ohm/mV  (0.57 %)
* (at 0.665 V; the pull-downs do not move, because their second loop sees the same offset as the first).
* With nfin = 160 a device: sigma = 1.19 mV a device, 1.68 mV the pair, 3 sigma = 5.0 mV, i.e. a 3-sigma Zout error
* of 0.9 / 1.1 / 1.5 ohm at levels 1 / 2 / 3: a quarter of the 6 ohm margin to 44 and 56 ohm, leaving the rest to
* the code's quantisation and the driver's own nonlinearity (64 fins would give 3.7 ohm at level 3). That is an
* estimate from the pair alone: the mismatch bench, every device of the comparator drawn (CI's run of bef878d at
* ss_0p665V_100C, 20 seeds of its own), gives an offset of 5.07 mV sigma, worst -18.5 mV (zq_seed_13, VDDQ/6),
* and Zout after the logic's ZQ loop of 43.9 to 55.0 ohm (zq_seed_16 lowest). The systematic offset of the
* schematic (no mismatch) is within about 1 mV and goes into the model's parameters.
* The tail (pmos_slvt 24 fins, gate ckb) runs the 320 fins of pair at a low current density (high gm/Id); the
* decision time is not critical here.
* Wire loads: {0.15f*wload} on each local net, {1f*wload} on clk and ckb.
.subckt zq_comparator zq rsel0 rsel1 clk out vdd vss
* ratio ladder and its tap capacitors
Rl3 vdd t3 {3k*rscale}
Rl2 t3 t2 {1k*rscale}
Rl1 t2 t1 {1k*rscale}
Rl0 t1 vss {1k*rscale}
Ct3 t3 vss {200f*cscale}
Ct2 t2 vss {200f*cscale}
Ct1 t1 vss {200f*cscale}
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
Ng0n t1 s0 ref vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Ng0p t1 s0b ref vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Ng1n t2 s1 ref vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Ng1p t2 s1b ref vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Ng2n t3 s2 ref vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Ng2p t3 r1b ref vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Cref ref vss {200f*cscale}
* zq input: series resistor into the same 200 fF as ref
Rzq zq zqi {3k*rscale}
Czq zqi vss {200f*cscale}
* clock inverter
Nck1 ckb clk vdd vdd pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nck2 ckb clk vss vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
* StrongARM: tail, pair (zq on side A, ref on side B), regeneration, reset
Ntl tl ckb vdd vdd pmos_slvt l=20n nfin=24 asej=2.2032e-14 adej=1.1016e-14 psej=7.84e-07 pdej=6.8e-08
Nia xa zqi tl vdd pmos_slvt l=20n nfin=160 asej=8.39314286e-14 adej=7.344e-14 psej=1.16114286e-06 pdej=4.76e-07
Nib xb ref tl vdd pmos_slvt l=20n nfin=160 asej=8.39314286e-14 adej=7.344e-14 psej=1.16114286e-06 pdej=4.76e-07
Nlp1 oa ob xa vdd pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nlp2 ob oa xb vdd pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nln1 oa ob vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nln2 ob oa vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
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
.ends zq_comparator
