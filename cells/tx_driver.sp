* tx_driver: impedance-matched single-ended PAM4 voltage-mode driver (A Design of Multi-Level Single-Ended
* Transmitters for Memory Interfaces, Section 3.2, Figures 3.2.6 to 3.2.8), carried to ASAP7 at 0.7 V.
* Junction terms (asej adej psej pdej) written by tools/junctions.py, rule in docs/interfaces.md (Junction areas).
*
* Topology. Three pull-up branches mu0, mu1, mu2 (150 ohm each when calibrated) and pull-downs md0 (75 ohm) and
* md1 (150 ohm), each of five binary segments (weights 1, 2, 4, 8, 16; code bit cXX_k = 1 enables segment k).
* Segment k is 2^k copies of its branch's unit (fins x 2^k, series resistor / 2^k), so a branch's conductance
* is exactly proportional to its code at any pad voltage. Inputs are true polarity (1 = branch conducts).
*   level 3: mu0 mu1 mu2 -> vdd/2; level 2: mu0 mu1 + md1 -> vdd/3; level 1: mu0 + md0 -> vdd/6;
*   level 0: md0 + md1 -> 0; 50 ohm at every level (into 50 ohm to ground).
*
* The pull-up question: how to reach vdd/2 from 0.7 V gates. One-fin DC sweeps of the design work (TT, 25 C,
* 0.7 V; R = Vds/I, r = dVds/dI; not measured by a bench) at the pull-up's Vds of 0.35 / 0.47 / 0.58 V (levels
* 3 / 2 / 1):
*   pmos_lvt, |Vgs| = 0.7 V:                  R = 11.6 / 13.7 / 15.9 kohm, r = 25.6 / 36.8 / 47.9 kohm
*   nmos_slvt source follower (N-over-N),
*     Vgs = vdd - Vpad = 0.35 / 0.47 / 0.58 V: R = 30.7 / 19.5 / 15.8 kohm, r = 10.2 /  8.9 /  9.1 kohm
* Full gate drive does not put the PMOS in triode: at Vds >= 0.35 V it is velocity-saturated (r/R = 2.2 to 3.0),
* so a PMOS-only pull-up calibrated to the right levels shows 110 ohm at level 3 (114 ohm at level 2).
* The NMOS of the reference's N-over-N has only 0.35 V of gate drive at level 3 (30.7 kohm a fin, 205 fins a
* 150 ohm branch) and r/R = 0.33, so it shows 17 ohm at level 3. (Both from these curves, with each branch set
* to its ideal large-signal value at its own level, as the three-point calibration does.)
* Decision: each pull-up unit is a pmos_lvt (gate to 0: full 0.7 V of drive; it carries 64 / 73 / 86 % of the
* unit's current at levels 1 / 2 / 3) in parallel with an nmos_slvt source follower (gate to vdd); their r/R
* errors cancel at 4:3 fins, and a series resistor of about 1/6 of the branch cuts the slow-to-fast code spread. Unit: 4 pmos_lvt + 3 nmos_slvt fins
* + 450 ohm, chosen by a scan of mixes and resistors over tt/ss/ff for the least |Zout - 50| with the tt code
* near 18 to 20 (ss code at most 26 of 31).
* Pull-downs: nmos_slvt at full gate drive is in triode, but at level 2 (Vds = 0.233 V) r/R = 1.76, which held
* Zout at levels 1 and 2 near 59 to 60 ohm without a resistor. A series resistor takes 2/3 of each pull-down
* unit: md1 unit = 5 nmos_slvt fins + 2000 ohm, md0 unit = 10 fins + 1000 ohm (md0 unit = 2 x md1 unit).
* Sizes give tt codes 18 18 18 20 20 (mu0 mu1 mu2 md0 md1), ss 25 25 26 24 24, ff 13 14 13 16 18 (the first-cut
* codes that benches/tx_driver.sp holds, from a search over the cell's own branch I-V curves at each corner).
*
* Sizing equations of the reference, Section 3.2: (3.2.1) and (3.2.2) hold as they are; (3.2.3), the saturated
* NMOS pull-up, does not: the pull-up here is PMOS || NMOS + R with r close to R. (3.2.4), the triode pull-down,
* holds for the device's 1/3 share of the pull-down's drop. (3.2.5) to (3.2.9) hold as the large-signal targets
* of the calibration (50, 75, 150 ohm with an ideal load, Delta0 = Delta1 = 0); md1 is off at level 1 in this
* slice, so the left side of (3.2.8) is R_MD0 alone.
*
* Pre-drivers (all lvt, equal P and N fins unless stated), per branch: an input chain i1..i3 (pull-ups also i4),
* fan-out about 4 a stage: mu0..mu2: 1, 5, 20, 28 fins; md0: 2, 8, 24; md1: 1, 4, 12. Per segment of weight w:
*   pull-up PMOS gate  gp = NAND2(a4, c):  P 2w fins each, N 3w fins (stack)   -- load 4w PMOS gate fins
*   pull-up NMOS gate  gn = NOR2(a3, cb):  P 2w fins (stack), N w fins each    -- load 3w NMOS gate fins
*   pull-down gate     gd = NOR2(a3, cb):  md1 as gn; md0 P 4w, N 2w           -- load 5w / 10w fins
*   cb = INV(c), 1 fin each. The NAND path has one inverter more than the NOR paths (opposite gate polarity);
*   NAND and i4 are sized so that the PMOS gates lag the NMOS gates by about 5 ps (tt; a design-work figure,
*   not measured by a bench).
* Figures (benches/tx_driver.sp; schematic, with junction areas and wire loads: signoff sim tx_driver of 63ffb41
* at each corner, 2026-12-23, at the bench's first-cut codes): tt_0p70V_25C (codes 18 18 18 20 20) levels 0.0 /
* 116.8 / 233.7 / 349.4 mV, Zout 49.7 / 50.5 / 50.4 / 51.0 ohm, RLM 0.994, 20-80 % rise 9.24 ps / fall 11.66 ps
* (level 0 <-> 3 into 50 ohm || 200 fF), input-to-pad delay 38.1 ps rise / 37.1 ps fall, the driver's own pad
* capacitance 19.5 / 19.4 fF (1 GHz AC at levels 0 / 3), mean static supply energy over the four levels
* 0.107 pJ/bit; ss_0p665V_100C (codes 25 25 26 24 24) levels 0.1 / 118.7 / 236.8 / 355.6 mV, Zout 50.0 / 50.7 /
* 50.9 / 51.3 ohm, RLM 0.997, rise 11.72 / fall 15.71 ps, delay 48.3 / 48.0 ps, pad capacitance 18.3 / 18.7 fF,
* 0.092 pJ/bit; ff_0p735V_0C (codes 13 14 13 16 18) levels 0.0 / 111.7 / 224.9 / 337.0 mV, Zout 50.0 / 52.6 /
* 48.6 / 49.7 ohm, RLM 0.994, rise 7.34 / fall 9.17 ps, delay 32.0 / 30.7 ps, pad capacitance 20.7 / 18.9 fF,
* 0.124 pJ/bit. The junction terms follow the rule of the interfaces and timing plan (Junction areas: a line of
* more than 12 fins drawn as fingers of at most 12); the output devices' share of the pad capacitance is not
* measured by a bench.
* Wire loads: {0.15f*wload} on every internal net.

* inverter, nf fins of each type (pre-driver chain and static code inverters)
.subckt tx_driver_inv a y vdd vss nf=1
Nmp y a vdd vdd pmos_lvt l=20n nfin={nf} asej={9.18e-16*(floor(ceil((nf)/12)/2)+1)*(nf)/ceil((nf)/12)} adej={9.18e-16*ceil(ceil((nf)/12)/2)*(nf)/ceil((nf)/12)} psej={6.8e-08*(floor(ceil((nf)/12)/2)+1)+2.7e-08*(2-(ceil((nf)/12)-2*floor(ceil((nf)/12)/2)))*(nf)/ceil((nf)/12)} pdej={6.8e-08*ceil(ceil((nf)/12)/2)+2.7e-08*(ceil((nf)/12)-2*floor(ceil((nf)/12)/2))*(nf)/ceil((nf)/12)}
Nmn y a vss vss nmos_lvt l=20n nfin={nf} asej={9.18e-16*(floor(ceil((nf)/12)/2)+1)*(nf)/ceil((nf)/12)} adej={9.18e-16*ceil(ceil((nf)/12)/2)*(nf)/ceil((nf)/12)} psej={6.8e-08*(floor(ceil((nf)/12)/2)+1)+2.7e-08*(2-(ceil((nf)/12)-2*floor(ceil((nf)/12)/2)))*(nf)/ceil((nf)/12)} pdej={6.8e-08*ceil(ceil((nf)/12)/2)+2.7e-08*(ceil((nf)/12)-2*floor(ceil((nf)/12)/2))*(nf)/ceil((nf)/12)}
.ends tx_driver_inv

* pull-up segment of weight w: gp = NAND(a4, c) drives the pmos, gn = NOR(a3, cb) the nmos; a3 = not a4
.subckt tx_driver_puseg a3 a4 c pad vdd vss w=1
Xcb c cb vdd vss tx_driver_inv nf=1
Nmp1 gp a4 vdd vdd pmos_lvt l=20n nfin={2*w} asej={9.18e-16*(floor(ceil((2*w)/12)/2)+1)*(2*w)/ceil((2*w)/12)} adej={9.18e-16*ceil(ceil((2*w)/12)/2)*(2*w)/ceil((2*w)/12)} psej={6.8e-08*(floor(ceil((2*w)/12)/2)+1)+2.7e-08*(2-(ceil((2*w)/12)-2*floor(ceil((2*w)/12)/2)))*(2*w)/ceil((2*w)/12)} pdej={6.8e-08*ceil(ceil((2*w)/12)/2)+2.7e-08*(ceil((2*w)/12)-2*floor(ceil((2*w)/12)/2))*(2*w)/ceil((2*w)/12)}
Nmp2 gp c vdd vdd pmos_lvt l=20n nfin={2*w} asej={9.18e-16*(floor(ceil((2*w)/12)/2)+1)*(2*w)/ceil((2*w)/12)} adej={9.18e-16*ceil(ceil((2*w)/12)/2)*(2*w)/ceil((2*w)/12)} psej={6.8e-08*(floor(ceil((2*w)/12)/2)+1)+2.7e-08*(2-(ceil((2*w)/12)-2*floor(ceil((2*w)/12)/2)))*(2*w)/ceil((2*w)/12)} pdej={6.8e-08*ceil(ceil((2*w)/12)/2)+2.7e-08*(ceil((2*w)/12)-2*floor(ceil((2*w)/12)/2))*(2*w)/ceil((2*w)/12)}
Nmn1 gp a4 sn vss nmos_lvt l=20n nfin={3*w} asej={4.59e-16*(floor(ceil((3*w)/12)/2)+1)*(3*w)/ceil((3*w)/12)} adej={9.18e-16*ceil(ceil((3*w)/12)/2)*(3*w)/ceil((3*w)/12)} psej={3.4e-08*(floor(ceil((3*w)/12)/2)+1)} pdej={6.8e-08*ceil(ceil((3*w)/12)/2)+2.7e-08*(ceil((3*w)/12)-2*floor(ceil((3*w)/12)/2))*(3*w)/ceil((3*w)/12)}
Nmn2 sn c vss vss nmos_lvt l=20n nfin={3*w} asej={9.18e-16*(floor(ceil((3*w)/12)/2)+1)*(3*w)/ceil((3*w)/12)} adej={4.59e-16*ceil(ceil((3*w)/12)/2)*(3*w)/ceil((3*w)/12)} psej={6.8e-08*(floor(ceil((3*w)/12)/2)+1)+2.7e-08*(2-(ceil((3*w)/12)-2*floor(ceil((3*w)/12)/2)))*(3*w)/ceil((3*w)/12)} pdej={3.4e-08*ceil(ceil((3*w)/12)/2)}
Nmp3 sp cb vdd vdd pmos_lvt l=20n nfin={2*w} asej={9.18e-16*(floor(ceil((2*w)/12)/2)+1)*(2*w)/ceil((2*w)/12)} adej={4.59e-16*ceil(ceil((2*w)/12)/2)*(2*w)/ceil((2*w)/12)} psej={6.8e-08*(floor(ceil((2*w)/12)/2)+1)+2.7e-08*(2-(ceil((2*w)/12)-2*floor(ceil((2*w)/12)/2)))*(2*w)/ceil((2*w)/12)} pdej={3.4e-08*ceil(ceil((2*w)/12)/2)}
Nmp4 gn a3 sp vdd pmos_lvt l=20n nfin={2*w} asej={4.59e-16*(floor(ceil((2*w)/12)/2)+1)*(2*w)/ceil((2*w)/12)} adej={9.18e-16*ceil(ceil((2*w)/12)/2)*(2*w)/ceil((2*w)/12)} psej={3.4e-08*(floor(ceil((2*w)/12)/2)+1)} pdej={6.8e-08*ceil(ceil((2*w)/12)/2)+2.7e-08*(ceil((2*w)/12)-2*floor(ceil((2*w)/12)/2))*(2*w)/ceil((2*w)/12)}
Nmn3 gn a3 vss vss nmos_lvt l=20n nfin={1*w} asej={9.18e-16*(floor(ceil((1*w)/12)/2)+1)*(1*w)/ceil((1*w)/12)} adej={9.18e-16*ceil(ceil((1*w)/12)/2)*(1*w)/ceil((1*w)/12)} psej={6.8e-08*(floor(ceil((1*w)/12)/2)+1)+2.7e-08*(2-(ceil((1*w)/12)-2*floor(ceil((1*w)/12)/2)))*(1*w)/ceil((1*w)/12)} pdej={6.8e-08*ceil(ceil((1*w)/12)/2)+2.7e-08*(ceil((1*w)/12)-2*floor(ceil((1*w)/12)/2))*(1*w)/ceil((1*w)/12)}
Nmn4 gn cb vss vss nmos_lvt l=20n nfin={1*w} asej={9.18e-16*(floor(ceil((1*w)/12)/2)+1)*(1*w)/ceil((1*w)/12)} adej={9.18e-16*ceil(ceil((1*w)/12)/2)*(1*w)/ceil((1*w)/12)} psej={6.8e-08*(floor(ceil((1*w)/12)/2)+1)+2.7e-08*(2-(ceil((1*w)/12)-2*floor(ceil((1*w)/12)/2)))*(1*w)/ceil((1*w)/12)} pdej={6.8e-08*ceil(ceil((1*w)/12)/2)+2.7e-08*(ceil((1*w)/12)-2*floor(ceil((1*w)/12)/2))*(1*w)/ceil((1*w)/12)}
Nmpu x gp vdd vdd pmos_lvt l=20n nfin={4*w} asej={9.18e-16*(floor(ceil((4*w)/12)/2)+1)*(4*w)/ceil((4*w)/12)} adej={9.18e-16*ceil(ceil((4*w)/12)/2)*(4*w)/ceil((4*w)/12)} psej={6.8e-08*(floor(ceil((4*w)/12)/2)+1)+2.7e-08*(2-(ceil((4*w)/12)-2*floor(ceil((4*w)/12)/2)))*(4*w)/ceil((4*w)/12)} pdej={6.8e-08*ceil(ceil((4*w)/12)/2)+2.7e-08*(ceil((4*w)/12)-2*floor(ceil((4*w)/12)/2))*(4*w)/ceil((4*w)/12)}
Nmnu vdd gn x vss nmos_slvt l=20n nfin={3*w} asej={9.18e-16*(floor(ceil((3*w)/12)/2)+1)*(3*w)/ceil((3*w)/12)} adej={9.18e-16*ceil(ceil((3*w)/12)/2)*(3*w)/ceil((3*w)/12)} psej={6.8e-08*(floor(ceil((3*w)/12)/2)+1)+2.7e-08*(2-(ceil((3*w)/12)-2*floor(ceil((3*w)/12)/2)))*(3*w)/ceil((3*w)/12)} pdej={6.8e-08*ceil(ceil((3*w)/12)/2)+2.7e-08*(ceil((3*w)/12)-2*floor(ceil((3*w)/12)/2))*(3*w)/ceil((3*w)/12)}
Rs x pad {450/w*rscale}
Ccb cb vss {0.15f*wload}
Cgp gp vss {0.15f*wload}
Cgn gn vss {0.15f*wload}
Csn sn vss {0.15f*wload}
Csp sp vss {0.15f*wload}
Cx x vss {0.15f*wload}
.ends tx_driver_puseg

* pull-down segment of weight w, unit of nf fins and r ohm: gd = NOR(a3, cb) drives the nmos; k sizes the NOR
.subckt tx_driver_pdseg a3 c pad vdd vss w=1 nf=5 r=2000 k=1
Xcb c cb vdd vss tx_driver_inv nf=1
Nmp3 sp cb vdd vdd pmos_lvt l=20n nfin={2*k*w} asej={9.18e-16*(floor(ceil((2*k*w)/12)/2)+1)*(2*k*w)/ceil((2*k*w)/12)} adej={4.59e-16*ceil(ceil((2*k*w)/12)/2)*(2*k*w)/ceil((2*k*w)/12)} psej={6.8e-08*(floor(ceil((2*k*w)/12)/2)+1)+2.7e-08*(2-(ceil((2*k*w)/12)-2*floor(ceil((2*k*w)/12)/2)))*(2*k*w)/ceil((2*k*w)/12)} pdej={3.4e-08*ceil(ceil((2*k*w)/12)/2)}
Nmp4 gd a3 sp vdd pmos_lvt l=20n nfin={2*k*w} asej={4.59e-16*(floor(ceil((2*k*w)/12)/2)+1)*(2*k*w)/ceil((2*k*w)/12)} adej={9.18e-16*ceil(ceil((2*k*w)/12)/2)*(2*k*w)/ceil((2*k*w)/12)} psej={3.4e-08*(floor(ceil((2*k*w)/12)/2)+1)} pdej={6.8e-08*ceil(ceil((2*k*w)/12)/2)+2.7e-08*(ceil((2*k*w)/12)-2*floor(ceil((2*k*w)/12)/2))*(2*k*w)/ceil((2*k*w)/12)}
Nmn3 gd a3 vss vss nmos_lvt l=20n nfin={k*w} asej={9.18e-16*(floor(ceil((k*w)/12)/2)+1)*(k*w)/ceil((k*w)/12)} adej={9.18e-16*ceil(ceil((k*w)/12)/2)*(k*w)/ceil((k*w)/12)} psej={6.8e-08*(floor(ceil((k*w)/12)/2)+1)+2.7e-08*(2-(ceil((k*w)/12)-2*floor(ceil((k*w)/12)/2)))*(k*w)/ceil((k*w)/12)} pdej={6.8e-08*ceil(ceil((k*w)/12)/2)+2.7e-08*(ceil((k*w)/12)-2*floor(ceil((k*w)/12)/2))*(k*w)/ceil((k*w)/12)}
Nmn4 gd cb vss vss nmos_lvt l=20n nfin={k*w} asej={9.18e-16*(floor(ceil((k*w)/12)/2)+1)*(k*w)/ceil((k*w)/12)} adej={9.18e-16*ceil(ceil((k*w)/12)/2)*(k*w)/ceil((k*w)/12)} psej={6.8e-08*(floor(ceil((k*w)/12)/2)+1)+2.7e-08*(2-(ceil((k*w)/12)-2*floor(ceil((k*w)/12)/2)))*(k*w)/ceil((k*w)/12)} pdej={6.8e-08*ceil(ceil((k*w)/12)/2)+2.7e-08*(ceil((k*w)/12)-2*floor(ceil((k*w)/12)/2))*(k*w)/ceil((k*w)/12)}
Nmpd y gd vss vss nmos_slvt l=20n nfin={nf*w} asej={9.18e-16*(floor(ceil((nf*w)/12)/2)+1)*(nf*w)/ceil((nf*w)/12)} adej={9.18e-16*ceil(ceil((nf*w)/12)/2)*(nf*w)/ceil((nf*w)/12)} psej={6.8e-08*(floor(ceil((nf*w)/12)/2)+1)+2.7e-08*(2-(ceil((nf*w)/12)-2*floor(ceil((nf*w)/12)/2)))*(nf*w)/ceil((nf*w)/12)} pdej={6.8e-08*ceil(ceil((nf*w)/12)/2)+2.7e-08*(ceil((nf*w)/12)-2*floor(ceil((nf*w)/12)/2))*(nf*w)/ceil((nf*w)/12)}
Rs pad y {r/w*rscale}
Ccb cb vss {0.15f*wload}
Cgd gd vss {0.15f*wload}
Csp sp vss {0.15f*wload}
Cy y vss {0.15f*wload}
.ends tx_driver_pdseg

.subckt tx_driver mu0 mu1 mu2 md0 md1 cmu0_0 cmu0_1 cmu0_2 cmu0_3 cmu0_4 cmu1_0 cmu1_1 cmu1_2 cmu1_3 cmu1_4 cmu2_0 cmu2_1 cmu2_2 cmu2_3 cmu2_4 cmd0_0 cmd0_1 cmd0_2 cmd0_3 cmd0_4 cmd1_0 cmd1_1 cmd1_2 cmd1_3 cmd1_4 pad vdd vss
* branch mu0: 150 ohm pull-up (tt code 18), chain mu0 -> mu0_a1 -> mu0_a2 -> mu0_a3 (inverted) -> mu0_a4 (true)
Xmu0i1 mu0 mu0_a1 vdd vss tx_driver_inv nf=1
Xmu0i2 mu0_a1 mu0_a2 vdd vss tx_driver_inv nf=5
Xmu0i3 mu0_a2 mu0_a3 vdd vss tx_driver_inv nf=20
Xmu0i4 mu0_a3 mu0_a4 vdd vss tx_driver_inv nf=28
Xmu0s0 mu0_a3 mu0_a4 cmu0_0 pad vdd vss tx_driver_puseg w=1
Xmu0s1 mu0_a3 mu0_a4 cmu0_1 pad vdd vss tx_driver_puseg w=2
Xmu0s2 mu0_a3 mu0_a4 cmu0_2 pad vdd vss tx_driver_puseg w=4
Xmu0s3 mu0_a3 mu0_a4 cmu0_3 pad vdd vss tx_driver_puseg w=8
Xmu0s4 mu0_a3 mu0_a4 cmu0_4 pad vdd vss tx_driver_puseg w=16
Cmu0_a1 mu0_a1 vss {0.15f*wload}
Cmu0_a2 mu0_a2 vss {0.15f*wload}
Cmu0_a3 mu0_a3 vss {0.15f*wload}
Cmu0_a4 mu0_a4 vss {0.15f*wload}
* branch mu1: 150 ohm pull-up (tt code 18), chain mu1 -> mu1_a1 -> mu1_a2 -> mu1_a3 (inverted) -> mu1_a4 (true)
Xmu1i1 mu1 mu1_a1 vdd vss tx_driver_inv nf=1
Xmu1i2 mu1_a1 mu1_a2 vdd vss tx_driver_inv nf=5
Xmu1i3 mu1_a2 mu1_a3 vdd vss tx_driver_inv nf=20
Xmu1i4 mu1_a3 mu1_a4 vdd vss tx_driver_inv nf=28
Xmu1s0 mu1_a3 mu1_a4 cmu1_0 pad vdd vss tx_driver_puseg w=1
Xmu1s1 mu1_a3 mu1_a4 cmu1_1 pad vdd vss tx_driver_puseg w=2
Xmu1s2 mu1_a3 mu1_a4 cmu1_2 pad vdd vss tx_driver_puseg w=4
Xmu1s3 mu1_a3 mu1_a4 cmu1_3 pad vdd vss tx_driver_puseg w=8
Xmu1s4 mu1_a3 mu1_a4 cmu1_4 pad vdd vss tx_driver_puseg w=16
Cmu1_a1 mu1_a1 vss {0.15f*wload}
Cmu1_a2 mu1_a2 vss {0.15f*wload}
Cmu1_a3 mu1_a3 vss {0.15f*wload}
Cmu1_a4 mu1_a4 vss {0.15f*wload}
* branch mu2: 150 ohm pull-up (tt code 18), chain mu2 -> mu2_a1 -> mu2_a2 -> mu2_a3 (inverted) -> mu2_a4 (true)
Xmu2i1 mu2 mu2_a1 vdd vss tx_driver_inv nf=1
Xmu2i2 mu2_a1 mu2_a2 vdd vss tx_driver_inv nf=5
Xmu2i3 mu2_a2 mu2_a3 vdd vss tx_driver_inv nf=20
Xmu2i4 mu2_a3 mu2_a4 vdd vss tx_driver_inv nf=28
Xmu2s0 mu2_a3 mu2_a4 cmu2_0 pad vdd vss tx_driver_puseg w=1
Xmu2s1 mu2_a3 mu2_a4 cmu2_1 pad vdd vss tx_driver_puseg w=2
Xmu2s2 mu2_a3 mu2_a4 cmu2_2 pad vdd vss tx_driver_puseg w=4
Xmu2s3 mu2_a3 mu2_a4 cmu2_3 pad vdd vss tx_driver_puseg w=8
Xmu2s4 mu2_a3 mu2_a4 cmu2_4 pad vdd vss tx_driver_puseg w=16
Cmu2_a1 mu2_a1 vss {0.15f*wload}
Cmu2_a2 mu2_a2 vss {0.15f*wload}
Cmu2_a3 mu2_a3 vss {0.15f*wload}
Cmu2_a4 mu2_a4 vss {0.15f*wload}
* branch md0: 75 ohm pull-down (tt code 20), chain md0 -> md0_a1 -> md0_a2 -> md0_a3 (inverted)
Xmd0i1 md0 md0_a1 vdd vss tx_driver_inv nf=2
Xmd0i2 md0_a1 md0_a2 vdd vss tx_driver_inv nf=8
Xmd0i3 md0_a2 md0_a3 vdd vss tx_driver_inv nf=24
Xmd0s0 md0_a3 cmd0_0 pad vdd vss tx_driver_pdseg w=1 nf=10 r=1000 k=2
Xmd0s1 md0_a3 cmd0_1 pad vdd vss tx_driver_pdseg w=2 nf=10 r=1000 k=2
Xmd0s2 md0_a3 cmd0_2 pad vdd vss tx_driver_pdseg w=4 nf=10 r=1000 k=2
Xmd0s3 md0_a3 cmd0_3 pad vdd vss tx_driver_pdseg w=8 nf=10 r=1000 k=2
Xmd0s4 md0_a3 cmd0_4 pad vdd vss tx_driver_pdseg w=16 nf=10 r=1000 k=2
Cmd0_a1 md0_a1 vss {0.15f*wload}
Cmd0_a2 md0_a2 vss {0.15f*wload}
Cmd0_a3 md0_a3 vss {0.15f*wload}
* branch md1: 150 ohm pull-down (tt code 20), chain md1 -> md1_a1 -> md1_a2 -> md1_a3 (inverted)
Xmd1i1 md1 md1_a1 vdd vss tx_driver_inv nf=1
Xmd1i2 md1_a1 md1_a2 vdd vss tx_driver_inv nf=4
Xmd1i3 md1_a2 md1_a3 vdd vss tx_driver_inv nf=12
Xmd1s0 md1_a3 cmd1_0 pad vdd vss tx_driver_pdseg w=1 nf=5 r=2000 k=1
Xmd1s1 md1_a3 cmd1_1 pad vdd vss tx_driver_pdseg w=2 nf=5 r=2000 k=1
Xmd1s2 md1_a3 cmd1_2 pad vdd vss tx_driver_pdseg w=4 nf=5 r=2000 k=1
Xmd1s3 md1_a3 cmd1_3 pad vdd vss tx_driver_pdseg w=8 nf=5 r=2000 k=1
Xmd1s4 md1_a3 cmd1_4 pad vdd vss tx_driver_pdseg w=16 nf=5 r=2000 k=1
Cmd1_a1 md1_a1 vss {0.15f*wload}
Cmd1_a2 md1_a2 vss {0.15f*wload}
Cmd1_a3 md1_a3 vss {0.15f*wload}
.ends tx_driver
