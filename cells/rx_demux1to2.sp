* rx_demux1to2: 1:2 retiming demultiplexer of the twelve slicer decisions.
* Ports: d0..d11 (d(3p+t): slicer of phase p, threshold t), ck0 ck90 ck180 ck270 (the four 3.5 GHz phases from
* clk_div2quad), q0..q23 (q0..q11 the earlier T3.5 of decisions, q12..q23 the later), ck1g75 (their 1.75 GHz
* clock: sample q on its rising edge), rst (active high: holds the divider, ck1g75 low), vdd vss.
*
* Topology (timing in docs/interfaces.md: d(3p+t) settles within 80 ps after ck(90p) rises, T = 285.7 ps):
* - stage A, one flop a decision: phase p is taken by the phase two quarters later (p=0 on ck180, 1 on ck270,
*   2 on ck0, 3 on ck90), i.e. T/2 after its own edge, when the slicer's SR latch has long settled and a full T/2
*   before the slicer's next decision; that is the margin on either side whatever the slicer's clock-to-q.
* - stage B: phases 0 and 1 (now on ck180 and ck270) are moved once more, to ck0 and ck90. After B every
*   decision of one pass p = 0..3 sits in a flop of ck0 (p = 0, 2) or ck90 (p = 1, 3), all of the same pass.
* - ck1g75 = ck180 divided by two (a C2MOS divide-by-two flop with reset, then two inverters); its edges come
*   about 62 ps after ck180 rises (tt), i.e. 205 ps after the ck0 domain changes and 134 ps after the ck90
*   domain changes, and 80 ps before either changes again.
* - E bank (12 flops) takes a pass on ck1g75 falling (the earlier pass); O bank (24 flops) takes E and the
*   current pass together on ck1g75 rising, so all of q changes together just after that edge (42 ps at tt,
*   benches/rx_demux1to2.sp) and holds for T1.75 = 571 ps.
* Flops: static C2MOS master-slave (clocked inverter into an inverter, clocked keeper feedback, in both latches),
* with an output inverter, so q is true and every stored node is held by a keeper through a stopped clock or
* reset. Each phase clock is buffered once (two inverters) so that the slicers' clock nets see one gate pair.
*
* Sizes:
* - flops nfin 1 everywhere: each drives one flop input (about 0.12 fF of gate) and 0.15 fF of wire; a nfin 1
*   stage settles that in a few ps, far inside the 142 ps that a stage has. The O-bank outputs drive the logic's
*   input (an nfin 8 inverter in the bench).
* - phase clock buffers nfin 3/3: each drives 6 to 9 flops (4 clock gates each, about 0.06 fF a gate) and 1 fF
*   of wire, with edges of about 10 ps.
* - ck1g75 and its complement nfin 12/12 after a nfin 3/3 stage: 36 flops (144 clock gates, about 9 fF) and the
*   ck1g75 output load (3 fF); edges of about 15 ps at tt.
* - reset inverter nfin 1: static.
* Figures (benches/rx_demux1to2.sp at tt): 216 bits with the decisions 40 ps after their clock, 120 bits each at
*   20 and 80 ps, 0 errors; ck1g75 rises 61.6 ps after ck180; supply 147 uA.
* The flop: master transparent while ck low (m = not d), slave transparent while ck high (s = d), q = d;
* ck and ckb come from the shared clock buffers.
.subckt rx_demux1to2_ff d ck ckb q vdd vss
* master input clocked inverter (on while ck low)
Nmmia mip d vdd vdd pmos_lvt l=20n nfin=1
Nmmib m ck mip vdd pmos_lvt l=20n nfin=1
Nmmic m ckb min vss nmos_lvt l=20n nfin=1
Nmmid min d vss vss nmos_lvt l=20n nfin=1
Nmmxp mb m vdd vdd pmos_lvt l=20n nfin=1
Nmmxn mb m vss vss nmos_lvt l=20n nfin=1
* master keeper (on while ck high)
Nmmka mkp mb vdd vdd pmos_lvt l=20n nfin=1
Nmmkb m ckb mkp vdd pmos_lvt l=20n nfin=1
Nmmkc m ck mkn vss nmos_lvt l=20n nfin=1
Nmmkd mkn mb vss vss nmos_lvt l=20n nfin=1
* slave input clocked inverter (on while ck high)
Nmsia sip m vdd vdd pmos_lvt l=20n nfin=1
Nmsib s ckb sip vdd pmos_lvt l=20n nfin=1
Nmsic s ck sin vss nmos_lvt l=20n nfin=1
Nmsid sin m vss vss nmos_lvt l=20n nfin=1
Nmsxp sb s vdd vdd pmos_lvt l=20n nfin=1
Nmsxn sb s vss vss nmos_lvt l=20n nfin=1
* slave keeper (on while ck low)
Nmska skp sb vdd vdd pmos_lvt l=20n nfin=1
Nmskb s ck skp vdd pmos_lvt l=20n nfin=1
Nmskc s ckb skn vss nmos_lvt l=20n nfin=1
Nmskd skn sb vss vss nmos_lvt l=20n nfin=1
* output inverter
Nmqop q sb vdd vdd pmos_lvt l=20n nfin=1
Nmqon q sb vss vss nmos_lvt l=20n nfin=1
* wire loads on the local nets (the stack nodes included)
Cmip mip vss {0.15f*wload}
Cmin min vss {0.15f*wload}
Cmkp mkp vss {0.15f*wload}
Cmkn mkn vss {0.15f*wload}
Csip sip vss {0.15f*wload}
Csin sin vss {0.15f*wload}
Cskp skp vss {0.15f*wload}
Cskn skn vss {0.15f*wload}
Cm m vss {0.15f*wload}
Cmb mb vss {0.15f*wload}
Cs s vss {0.15f*wload}
Csb sb vss {0.15f*wload}
.ends rx_demux1to2_ff

* Divide-by-two flop: the same C2MOS master-slave with a NOR in the master loop and a NAND in the slave
* loop: rst high forces the stored bit to 0 (q = 0, qb = 1) in either clock phase. d is tied to qb.
.subckt rx_demux1to2_div d ck ckb rst rstb q qb vdd vss
Nmmia mip d vdd vdd pmos_lvt l=20n nfin=1
Nmmib m ck mip vdd pmos_lvt l=20n nfin=1
Nmmic m ckb min vss nmos_lvt l=20n nfin=1
Nmmid min d vss vss nmos_lvt l=20n nfin=1
* mb = nor(m, rst)
Nmnp1 mnp m vdd vdd pmos_lvt l=20n nfin=1
Nmnp2 mb rst mnp vdd pmos_lvt l=20n nfin=1
Nmnn1 mb m vss vss nmos_lvt l=20n nfin=1
Nmnn2 mb rst vss vss nmos_lvt l=20n nfin=1
Nmmka mkp mb vdd vdd pmos_lvt l=20n nfin=1
Nmmkb m ckb mkp vdd pmos_lvt l=20n nfin=1
Nmmkc m ck mkn vss nmos_lvt l=20n nfin=1
Nmmkd mkn mb vss vss nmos_lvt l=20n nfin=1
Nmsia sip m vdd vdd pmos_lvt l=20n nfin=1
Nmsib s ckb sip vdd pmos_lvt l=20n nfin=1
Nmsic s ck sin vss nmos_lvt l=20n nfin=1
Nmsid sin m vss vss nmos_lvt l=20n nfin=1
* sb = nand(s, rstb)
Nmsp1 sb s vdd vdd pmos_lvt l=20n nfin=1
Nmsp2 sb rstb vdd vdd pmos_lvt l=20n nfin=1
Nmsn1 sb s snn vss nmos_lvt l=20n nfin=1
Nmsn2 snn rstb vss vss nmos_lvt l=20n nfin=1
Nmska skp sb vdd vdd pmos_lvt l=20n nfin=1
Nmskb s ck skp vdd pmos_lvt l=20n nfin=1
Nmskc s ckb skn vss nmos_lvt l=20n nfin=1
Nmskd skn sb vss vss nmos_lvt l=20n nfin=1
Nmqop q sb vdd vdd pmos_lvt l=20n nfin=1
Nmqon q sb vss vss nmos_lvt l=20n nfin=1
Nmqbop qb s vdd vdd pmos_lvt l=20n nfin=1
Nmqbon qb s vss vss nmos_lvt l=20n nfin=1
Cmip mip vss {0.15f*wload}
Cmin min vss {0.15f*wload}
Cmnp mnp vss {0.15f*wload}
Cmkp mkp vss {0.15f*wload}
Cmkn mkn vss {0.15f*wload}
Csip sip vss {0.15f*wload}
Csin sin vss {0.15f*wload}
Csnn snn vss {0.15f*wload}
Cskp skp vss {0.15f*wload}
Cskn skn vss {0.15f*wload}
Cm m vss {0.15f*wload}
Cmb mb vss {0.15f*wload}
Cs s vss {0.15f*wload}
Csb sb vss {0.15f*wload}
.ends rx_demux1to2_div

.subckt rx_demux1to2 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 ck0 ck90 ck180 ck270 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 ck1g75 rst vdd vss
* phase clock buffers: cXb = not ckX, cXi = ckX (two inverters); the flops of phase X use (cXi, cXb)
Nmb0ap c0b ck0 vdd vdd pmos_lvt l=20n nfin=3
Nmb0an c0b ck0 vss vss nmos_lvt l=20n nfin=3
Nmb0bp c0i c0b vdd vdd pmos_lvt l=20n nfin=3
Nmb0bn c0i c0b vss vss nmos_lvt l=20n nfin=3
Nmb90ap c90b ck90 vdd vdd pmos_lvt l=20n nfin=3
Nmb90an c90b ck90 vss vss nmos_lvt l=20n nfin=3
Nmb90bp c90i c90b vdd vdd pmos_lvt l=20n nfin=3
Nmb90bn c90i c90b vss vss nmos_lvt l=20n nfin=3
Nmb180ap c180b ck180 vdd vdd pmos_lvt l=20n nfin=3
Nmb180an c180b ck180 vss vss nmos_lvt l=20n nfin=3
Nmb180bp c180i c180b vdd vdd pmos_lvt l=20n nfin=3
Nmb180bn c180i c180b vss vss nmos_lvt l=20n nfin=3
Nmb270ap c270b ck270 vdd vdd pmos_lvt l=20n nfin=3
Nmb270an c270b ck270 vss vss nmos_lvt l=20n nfin=3
Nmb270bp c270i c270b vdd vdd pmos_lvt l=20n nfin=3
Nmb270bn c270i c270b vss vss nmos_lvt l=20n nfin=3
* reset inverter
Nmrstip rstb rst vdd vdd pmos_lvt l=20n nfin=1
Nmrstin rstb rst vss vss nmos_lvt l=20n nfin=1
* stage A: phase p sampled by the phase two quarters later (0->180, 90->270, 180->0, 270->90)
Xa0 d0 c180i c180b a0 vdd vss rx_demux1to2_ff
Xa1 d1 c180i c180b a1 vdd vss rx_demux1to2_ff
Xa2 d2 c180i c180b a2 vdd vss rx_demux1to2_ff
Xa3 d3 c270i c270b a3 vdd vss rx_demux1to2_ff
Xa4 d4 c270i c270b a4 vdd vss rx_demux1to2_ff
Xa5 d5 c270i c270b a5 vdd vss rx_demux1to2_ff
Xa6 d6 c0i c0b a6 vdd vss rx_demux1to2_ff
Xa7 d7 c0i c0b a7 vdd vss rx_demux1to2_ff
Xa8 d8 c0i c0b a8 vdd vss rx_demux1to2_ff
Xa9 d9 c90i c90b a9 vdd vss rx_demux1to2_ff
Xa10 d10 c90i c90b a10 vdd vss rx_demux1to2_ff
Xa11 d11 c90i c90b a11 vdd vss rx_demux1to2_ff
* stage B: phase 0 (on ck180) moved to ck0, phase 1 (on ck270) moved to ck90
Xb0 a0 c0i c0b b0 vdd vss rx_demux1to2_ff
Xb1 a1 c0i c0b b1 vdd vss rx_demux1to2_ff
Xb2 a2 c0i c0b b2 vdd vss rx_demux1to2_ff
Xb3 a3 c90i c90b b3 vdd vss rx_demux1to2_ff
Xb4 a4 c90i c90b b4 vdd vss rx_demux1to2_ff
Xb5 a5 c90i c90b b5 vdd vss rx_demux1to2_ff
* divide by two on ck180: ck1g75 rises on the first ck180 rising edge after rst falls
Xdiv dq c180i c180b rst rstb dp dq vdd vss rx_demux1to2_div
* ck1g75 driver chains from the complementary divider outputs (two inverters each)
Nmg1ap g1m dp vdd vdd pmos_lvt l=20n nfin=3
Nmg1an g1m dp vss vss nmos_lvt l=20n nfin=3
Nmg1bp ck1g75 g1m vdd vdd pmos_lvt l=20n nfin=12
Nmg1bn ck1g75 g1m vss vss nmos_lvt l=20n nfin=12
Nmg2ap g2m dq vdd vdd pmos_lvt l=20n nfin=3
Nmg2an g2m dq vss vss nmos_lvt l=20n nfin=3
Nmg2bp c175b g2m vdd vdd pmos_lvt l=20n nfin=12
Nmg2bn c175b g2m vss vss nmos_lvt l=20n nfin=12
* E bank: the earlier word, taken on ck1g75 falling
Xe0 b0 c175b ck1g75 e0 vdd vss rx_demux1to2_ff
Xe1 b1 c175b ck1g75 e1 vdd vss rx_demux1to2_ff
Xe2 b2 c175b ck1g75 e2 vdd vss rx_demux1to2_ff
Xe3 b3 c175b ck1g75 e3 vdd vss rx_demux1to2_ff
Xe4 b4 c175b ck1g75 e4 vdd vss rx_demux1to2_ff
Xe5 b5 c175b ck1g75 e5 vdd vss rx_demux1to2_ff
Xe6 a6 c175b ck1g75 e6 vdd vss rx_demux1to2_ff
Xe7 a7 c175b ck1g75 e7 vdd vss rx_demux1to2_ff
Xe8 a8 c175b ck1g75 e8 vdd vss rx_demux1to2_ff
Xe9 a9 c175b ck1g75 e9 vdd vss rx_demux1to2_ff
Xe10 a10 c175b ck1g75 e10 vdd vss rx_demux1to2_ff
Xe11 a11 c175b ck1g75 e11 vdd vss rx_demux1to2_ff
* O bank on ck1g75 rising: q0..q11 = earlier word (from E), q12..q23 = later word
Xo0 e0 ck1g75 c175b q0 vdd vss rx_demux1to2_ff
Xo1 e1 ck1g75 c175b q1 vdd vss rx_demux1to2_ff
Xo2 e2 ck1g75 c175b q2 vdd vss rx_demux1to2_ff
Xo3 e3 ck1g75 c175b q3 vdd vss rx_demux1to2_ff
Xo4 e4 ck1g75 c175b q4 vdd vss rx_demux1to2_ff
Xo5 e5 ck1g75 c175b q5 vdd vss rx_demux1to2_ff
Xo6 e6 ck1g75 c175b q6 vdd vss rx_demux1to2_ff
Xo7 e7 ck1g75 c175b q7 vdd vss rx_demux1to2_ff
Xo8 e8 ck1g75 c175b q8 vdd vss rx_demux1to2_ff
Xo9 e9 ck1g75 c175b q9 vdd vss rx_demux1to2_ff
Xo10 e10 ck1g75 c175b q10 vdd vss rx_demux1to2_ff
Xo11 e11 ck1g75 c175b q11 vdd vss rx_demux1to2_ff
Xo12 b0 ck1g75 c175b q12 vdd vss rx_demux1to2_ff
Xo13 b1 ck1g75 c175b q13 vdd vss rx_demux1to2_ff
Xo14 b2 ck1g75 c175b q14 vdd vss rx_demux1to2_ff
Xo15 b3 ck1g75 c175b q15 vdd vss rx_demux1to2_ff
Xo16 b4 ck1g75 c175b q16 vdd vss rx_demux1to2_ff
Xo17 b5 ck1g75 c175b q17 vdd vss rx_demux1to2_ff
Xo18 a6 ck1g75 c175b q18 vdd vss rx_demux1to2_ff
Xo19 a7 ck1g75 c175b q19 vdd vss rx_demux1to2_ff
Xo20 a8 ck1g75 c175b q20 vdd vss rx_demux1to2_ff
Xo21 a9 ck1g75 c175b q21 vdd vss rx_demux1to2_ff
Xo22 a10 ck1g75 c175b q22 vdd vss rx_demux1to2_ff
Xo23 a11 ck1g75 c175b q23 vdd vss rx_demux1to2_ff
* wire loads: 1 fF on each clock net, 0.15 fF on each local net
Cck0 ck0 vss {1f*wload}
Cck90 ck90 vss {1f*wload}
Cck180 ck180 vss {1f*wload}
Cck270 ck270 vss {1f*wload}
Cc0b c0b vss {1f*wload}
Cc90b c90b vss {1f*wload}
Cc180b c180b vss {1f*wload}
Cc270b c270b vss {1f*wload}
Cc0i c0i vss {1f*wload}
Cc90i c90i vss {1f*wload}
Cc180i c180i vss {1f*wload}
Cc270i c270i vss {1f*wload}
Cck1g75 ck1g75 vss {1f*wload}
Cc175b c175b vss {1f*wload}
Crstb rstb vss {0.15f*wload}
Cdp dp vss {0.15f*wload}
Cdq dq vss {0.15f*wload}
Cg1m g1m vss {0.15f*wload}
Cg2m g2m vss {0.15f*wload}
Ca0 a0 vss {0.15f*wload}
Ca1 a1 vss {0.15f*wload}
Ca2 a2 vss {0.15f*wload}
Ca3 a3 vss {0.15f*wload}
Ca4 a4 vss {0.15f*wload}
Ca5 a5 vss {0.15f*wload}
Ca6 a6 vss {0.15f*wload}
Ca7 a7 vss {0.15f*wload}
Ca8 a8 vss {0.15f*wload}
Ca9 a9 vss {0.15f*wload}
Ca10 a10 vss {0.15f*wload}
Ca11 a11 vss {0.15f*wload}
Cb0 b0 vss {0.15f*wload}
Cb1 b1 vss {0.15f*wload}
Cb2 b2 vss {0.15f*wload}
Cb3 b3 vss {0.15f*wload}
Cb4 b4 vss {0.15f*wload}
Cb5 b5 vss {0.15f*wload}
Ce0 e0 vss {0.15f*wload}
Ce1 e1 vss {0.15f*wload}
Ce2 e2 vss {0.15f*wload}
Ce3 e3 vss {0.15f*wload}
Ce4 e4 vss {0.15f*wload}
Ce5 e5 vss {0.15f*wload}
Ce6 e6 vss {0.15f*wload}
Ce7 e7 vss {0.15f*wload}
Ce8 e8 vss {0.15f*wload}
Ce9 e9 vss {0.15f*wload}
Ce10 e10 vss {0.15f*wload}
Ce11 e11 vss {0.15f*wload}
.ends rx_demux1to2
