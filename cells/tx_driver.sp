* tx_driver: impedance-matched single-ended PAM4 voltage-mode driver (A Design of Multi-Level Single-Ended
* Transmitters for Memory Interfaces, Section 3.2, Figures 3.2.6 to 3.2.8), carried to ASAP7 at 0.7 V.
* Junction terms (asej adej psej pdej) written by tools/junctions.py, rule in docs/interfaces.md (Junction areas).
*
* Topology. Three pull-up branches mu0, mu1, mu2 (150 ohm each when calibrated) and pull-downs md0 (75 ohm) and
* md1 (150 ohm), each of five binary segments (weights 1, 2, 4, 8, 16; code bit cXX_k = 1 enables segment k).
* Segment k is 2^k copies of its branch's unit (fins x 2^k, series resistor / 2^k), so a branch's conductance
* is exactly proportional to its code at any pad voltage. Inputs mu0..md1 are true polarity (1 = branch
* conducts); mu0b..mu2b are the pull-ups' complements (muKb = not muK, arriving at the same time).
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
* Pre-drivers (all lvt: an lvt inverter's FO4 is about 4 ps at tt against 5.5 ps rvt, and slvt would only leak
* more), equal P and N fins unless stated. Every gate is four stages from its port, from complementary inputs:
*   pull-up K, PMOS gate  gp = NAND2(a4, c), a4 = muKb -> i4 -> i5 -> i6 (true polarity)
*   pull-up K, NMOS gate  gn = NOR2(a3, cb), a3 = muK -> i1 -> i2 -> i3 (inverted)
*   pull-down md0 / md1   gd = NOR2(a3, cb), a3 = mdK -> i1 -> i2 -> i3 (inverted)
*   cb = INV(c), 1 fin each; in each NAND/NOR the data device sits at the output and the enabled code device at
*   the rail; the code devices in parallel (NAND P on c, NOR N on cb) only hold a disabled segment off: w fins.
* Break-before-make. Only the pull-down paths are skewed: in each of their stages the device that turns the
*   pull-down off is the strong one (i2 N, i3 P, the NOR's N) and the one that turns it on the weak one, so a
*   pull-down's gate crosses vdd/2 2 to 4 ps before the first pull-up gate when it turns off and 3 ps after the
*   last when it turns on; the pull-ups' paths are balanced (each gate's two edges within 1.2 ps at tt; the PMOS
*   gate crosses 3.4 ps after the NMOS gate at tt, 4 to 6 ps at ss). tt, largest enabled segment, from the input at
*   vdd/2: pull-ups gp 33.4 on / 32.2 off, gn 29.7 / 28.8 ps; md0 36.0 on / 24.5 off, md1 36.6 / 26.6 ps; the
*   gap from the latest turn-off to the earliest turn-on is 3.1 ps on 0 -> 3 and 3.8 ps on 3 -> 0 (ss 3.6 / 3.5,
*   ff 2.7 / 3.9). On 0 -> 3 the pad sits at 0 V while the pull-downs let go; on 3 -> 0 it starts to fall into the
*   50 ohm load when the pull-ups let go, so the pull-ups' one crossing sets both the rise and the fall (0 -> 3
*   and 3 -> 0 delays within 0.6 ps at every corner). The cost is at the middle level: 1 -> 2 crosses vdd/4
*   when mu1 turns on, 2 -> 1 when md0 does, about 4 ps later (delays 35.0 / 39.2 ps at tt). Skewing the pull-ups
*   too opened the gaps to 15 ps but put the rise about 20 ps after the fall, and a smaller pull-down skew (gap
*   1.4 ps at ss) let 0.6 mA more through on 3 -> 0 (docs/failures/tx_driver-break-before-make.md).
* Sizes, per segment of weight w (load: 4w PMOS gate fins on gp, 3w nmos_slvt on gn, 5w / 10w on gd):
*   NAND2 (gp): data P 4w, stack N 5w + 5w; NOR2 (gn): stack P 2w + 2w, data N 2w; pull-down NOR2 (gd): stack
*   P 2kw + 2kw, data N 2kw, k = 1 (md1) or 2 (md0). The NAND's stack at 5w against its P at 4w puts gp's falling
*   and rising crossings 1.2 ps apart (tt); the NOR's stack against its one N puts gn's 0.9 ps apart, and gd's
*   rise (the stack) well after its fall (the N alone), which is the pull-downs' skew.
*   Chains, fan-out 2.6 to 7.8 a stage into the NAND/NOR inputs (a4: 9w x 31 fins, a3 of a pull-up 4w x 31, of md1
*   4w x 31, of md0 8w x 31): muK 1, 3, 12; muKb 1, 4, 18; md1 1, P3/N6, P18/N10; md0 2, P6/N10, P30/N12
*   (the first inverter of each input as before: 1/1, md0 2/2, the load that tx_ser4to1's output stage is sized
*   for). The chain and gate sizes came from a coordinate search at tt (design work, /tmp decks of this bench's
*   figures: |rise - fall|, |delay rise - fall|, the spread of the step delays, both break-before-make gaps of at
*   least 3 ps, the down steps' supply peak) and were then run at ss and ff.
* Supply peak. The down steps' peak (3 -> 0: 1.39 times the static current at tt) is the pre-drivers' own current
*   while the pull-ups still conduct, not crowbar. A design-work run at tt with the chains and each segment's
*   NAND/NOR on their own 0 V ammeters: at the 9.7 mA peak 1.0 mA in the chains, 2.8 mA in the NAND/NOR stages
*   (the PMOS gates' charge and their own short-circuit current) and 5.9 mA in the outputs as they let go; 5 ps
*   before it the chains draw 1.3 mA while the pull-ups carry 7.6 mA (their NMOS gates kicked 40 mV above vdd by
*   a3's rise). supply_excess_step_* is the supply's current less what the driver sends into the pad's load. The
*   up steps' peak is mostly the pad's own charge: 200 fF + the driver's 19 fF through 60 % of 0.35 V in a 9 ps
*   edge is about 5 mA on top of the load's current, so a ratio near 1.6 on 0 -> 3 is the edge itself.
* Figures (benches/tx_driver.sp; schematic, with junction areas and wire loads: signoff sim tx_driver of the work
* tree, 2026-12-23, at each corner, at the bench's first-cut codes). tt_0p70V_25C (codes 18 18 18 20 20): levels
* 0.0 / 116.8 / 233.7 / 349.4 mV, Zout 49.7 / 50.5 / 50.4 / 51.0 ohm, RLM 0.994, 20-80 % rise 9.02 ps / fall
* 9.31 ps (level 0 <-> 3 into 50 ohm || 200 fF; rise less fall -0.29 ps), delay 37.82 ps rise / 37.67 ps fall
* (the twelve level steps 35.0 to 39.2 ps), supply on 3 -> 0 peaking at 9.71 mA against 6.99 mA static (1.39;
* the down steps 1.13 to 1.39, the up steps 1.11 to 1.64), pad capacitance 19.5 / 18.5 fF (1 GHz, levels 0 / 3),
* energy 0.107 pJ/bit static (mean of the four levels), 0.116 pJ/bit with the switching (0.0057 of it switching);
* ss_0p665V_100C (codes 25 25 26 24 24): levels 0.1 / 118.7 / 236.8 / 355.6 mV, Zout 50.0 / 50.7 / 50.9 /
* 51.3 ohm, RLM 0.997, rise 11.96 / fall 11.33 ps, delay 48.71 / 48.17 ps (steps 44.4 to 50.0), 3 -> 0 peak
* 8.20 mA against 6.19 mA (1.33; down steps 1.11 to 1.33, up 1.10 to 1.65), pad capacitance 18.3 / 17.5 fF,
* 0.092 / 0.101 pJ/bit; ff_0p735V_0C (codes 13 14 13 16 18): levels 0.0 / 111.7 / 224.9 / 337.0 mV, Zout 50.0 /
* 52.6 / 48.6 / 49.7 ohm, RLM 0.994, rise 7.22 / fall 7.74 ps, delay 31.50 / 31.01 ps (steps 29.1 to 32.4),
* 3 -> 0 peak 11.32 mA against 7.93 mA (1.43; down 1.14 to 1.43, up 1.11 to 1.59), pad capacitance 20.7 /
* 18.3 fF, 0.124 / 0.135 pJ/bit. Levels and Zout are those of the earlier cell to the last digit (the output
* devices, segment weights and resistors are unchanged).
* Against the earlier cell (one extra inverter on the PMOS path, no break-before-make; the same bench run on it in
* design work, and its own signoff sim of 2026-12-23 at tt): rise / fall 9.24 / 11.66 ps at tt, 11.72 / 15.71 at
* ss, 7.34 / 9.17 at ff; 3 -> 0 peak 1.55 / 1.46 / 1.63 times static (tt / ss / ff), the pull-downs' gates
* crossing 10.8 ps before the PMOS gates on 3 -> 0 at tt; energy with the switching 0.118 / 0.103 / 0.136 pJ/bit,
* now 1.4 %, 2.6 % and 0.6 % less (tt / ss / ff); step delays 35.7 to 38.3 ps at tt (now 35.0 to 39.2).
* Devices: 298 against 286 (six chain inverters a pull-up against four), 4167
* fins against 3638: the pre-drivers' lvt fins 3423 against 2894 (+18 %), the output devices unchanged (744
* nmos_slvt, 372 pmos_lvt). Pad capacitance at level 3 0.9 fF less (18.5 against 19.4 fF at tt).
* The output devices' share of the pad capacitance is not measured by a bench.
* Wire loads: {0.15f*wload} on every internal net.

* inverter, nf fins of each type (pre-driver chains and static code inverters)
.subckt tx_driver_inv a y vdd vss nf=1
Nmp y a vdd vdd pmos_lvt l=20n nfin={nf} asej={9.18e-16*(floor(ceil((nf)/12)/2)+1)*(nf)/ceil((nf)/12)} adej={9.18e-16*ceil(ceil((nf)/12)/2)*(nf)/ceil((nf)/12)} psej={6.8e-08*(floor(ceil((nf)/12)/2)+1)+2.7e-08*(2-(ceil((nf)/12)-2*floor(ceil((nf)/12)/2)))*(nf)/ceil((nf)/12)} pdej={6.8e-08*ceil(ceil((nf)/12)/2)+2.7e-08*(ceil((nf)/12)-2*floor(ceil((nf)/12)/2))*(nf)/ceil((nf)/12)}
Nmn y a vss vss nmos_lvt l=20n nfin={nf} asej={9.18e-16*(floor(ceil((nf)/12)/2)+1)*(nf)/ceil((nf)/12)} adej={9.18e-16*ceil(ceil((nf)/12)/2)*(nf)/ceil((nf)/12)} psej={6.8e-08*(floor(ceil((nf)/12)/2)+1)+2.7e-08*(2-(ceil((nf)/12)-2*floor(ceil((nf)/12)/2)))*(nf)/ceil((nf)/12)} pdej={6.8e-08*ceil(ceil((nf)/12)/2)+2.7e-08*(ceil((nf)/12)-2*floor(ceil((nf)/12)/2))*(nf)/ceil((nf)/12)}
.ends tx_driver_inv

* skewed inverter, np pmos and nn nmos fins (the pull-down chains' stages 2 and 3: the break-before-make skew)
.subckt tx_driver_skinv a y vdd vss np=1 nn=1
Nmp y a vdd vdd pmos_lvt l=20n nfin={np} asej={9.18e-16*(floor(ceil((np)/12)/2)+1)*(np)/ceil((np)/12)} adej={9.18e-16*ceil(ceil((np)/12)/2)*(np)/ceil((np)/12)} psej={6.8e-08*(floor(ceil((np)/12)/2)+1)+2.7e-08*(2-(ceil((np)/12)-2*floor(ceil((np)/12)/2)))*(np)/ceil((np)/12)} pdej={6.8e-08*ceil(ceil((np)/12)/2)+2.7e-08*(ceil((np)/12)-2*floor(ceil((np)/12)/2))*(np)/ceil((np)/12)}
Nmn y a vss vss nmos_lvt l=20n nfin={nn} asej={9.18e-16*(floor(ceil((nn)/12)/2)+1)*(nn)/ceil((nn)/12)} adej={9.18e-16*ceil(ceil((nn)/12)/2)*(nn)/ceil((nn)/12)} psej={6.8e-08*(floor(ceil((nn)/12)/2)+1)+2.7e-08*(2-(ceil((nn)/12)-2*floor(ceil((nn)/12)/2)))*(nn)/ceil((nn)/12)} pdej={6.8e-08*ceil(ceil((nn)/12)/2)+2.7e-08*(ceil((nn)/12)-2*floor(ceil((nn)/12)/2))*(nn)/ceil((nn)/12)}
.ends tx_driver_skinv

* pull-up segment of weight w: gp = NAND(a4, c) drives the pmos, gn = NOR(a3, cb) the nmos; a3 = not a4
* (a4 from the muKb chain, a3 from the muK chain; held static, a3 = inverted and a4 = true, as before)
.subckt tx_driver_puseg a3 a4 c pad vdd vss w=1
Xcb c cb vdd vss tx_driver_inv nf=1
Nmp1 gp a4 vdd vdd pmos_lvt l=20n nfin={4*w} asej={9.18e-16*(floor(ceil((4*w)/12)/2)+1)*(4*w)/ceil((4*w)/12)} adej={9.18e-16*ceil(ceil((4*w)/12)/2)*(4*w)/ceil((4*w)/12)} psej={6.8e-08*(floor(ceil((4*w)/12)/2)+1)+2.7e-08*(2-(ceil((4*w)/12)-2*floor(ceil((4*w)/12)/2)))*(4*w)/ceil((4*w)/12)} pdej={6.8e-08*ceil(ceil((4*w)/12)/2)+2.7e-08*(ceil((4*w)/12)-2*floor(ceil((4*w)/12)/2))*(4*w)/ceil((4*w)/12)}
Nmp2 gp c vdd vdd pmos_lvt l=20n nfin={w} asej={9.18e-16*(floor(ceil((w)/12)/2)+1)*(w)/ceil((w)/12)} adej={9.18e-16*ceil(ceil((w)/12)/2)*(w)/ceil((w)/12)} psej={6.8e-08*(floor(ceil((w)/12)/2)+1)+2.7e-08*(2-(ceil((w)/12)-2*floor(ceil((w)/12)/2)))*(w)/ceil((w)/12)} pdej={6.8e-08*ceil(ceil((w)/12)/2)+2.7e-08*(ceil((w)/12)-2*floor(ceil((w)/12)/2))*(w)/ceil((w)/12)}
Nmn1 gp a4 sn vss nmos_lvt l=20n nfin={5*w} asej={4.59e-16*(floor(ceil((5*w)/12)/2)+1)*(5*w)/ceil((5*w)/12)} adej={9.18e-16*ceil(ceil((5*w)/12)/2)*(5*w)/ceil((5*w)/12)} psej={3.4e-08*(floor(ceil((5*w)/12)/2)+1)} pdej={6.8e-08*ceil(ceil((5*w)/12)/2)+2.7e-08*(ceil((5*w)/12)-2*floor(ceil((5*w)/12)/2))*(5*w)/ceil((5*w)/12)}
Nmn2 sn c vss vss nmos_lvt l=20n nfin={5*w} asej={9.18e-16*(floor(ceil((5*w)/12)/2)+1)*(5*w)/ceil((5*w)/12)} adej={4.59e-16*ceil(ceil((5*w)/12)/2)*(5*w)/ceil((5*w)/12)} psej={6.8e-08*(floor(ceil((5*w)/12)/2)+1)+2.7e-08*(2-(ceil((5*w)/12)-2*floor(ceil((5*w)/12)/2)))*(5*w)/ceil((5*w)/12)} pdej={3.4e-08*ceil(ceil((5*w)/12)/2)}
Nmp3 sp cb vdd vdd pmos_lvt l=20n nfin={2*w} asej={9.18e-16*(floor(ceil((2*w)/12)/2)+1)*(2*w)/ceil((2*w)/12)} adej={4.59e-16*ceil(ceil((2*w)/12)/2)*(2*w)/ceil((2*w)/12)} psej={6.8e-08*(floor(ceil((2*w)/12)/2)+1)+2.7e-08*(2-(ceil((2*w)/12)-2*floor(ceil((2*w)/12)/2)))*(2*w)/ceil((2*w)/12)} pdej={3.4e-08*ceil(ceil((2*w)/12)/2)}
Nmp4 gn a3 sp vdd pmos_lvt l=20n nfin={2*w} asej={4.59e-16*(floor(ceil((2*w)/12)/2)+1)*(2*w)/ceil((2*w)/12)} adej={9.18e-16*ceil(ceil((2*w)/12)/2)*(2*w)/ceil((2*w)/12)} psej={3.4e-08*(floor(ceil((2*w)/12)/2)+1)} pdej={6.8e-08*ceil(ceil((2*w)/12)/2)+2.7e-08*(ceil((2*w)/12)-2*floor(ceil((2*w)/12)/2))*(2*w)/ceil((2*w)/12)}
Nmn3 gn a3 vss vss nmos_lvt l=20n nfin={2*w} asej={9.18e-16*(floor(ceil((2*w)/12)/2)+1)*(2*w)/ceil((2*w)/12)} adej={9.18e-16*ceil(ceil((2*w)/12)/2)*(2*w)/ceil((2*w)/12)} psej={6.8e-08*(floor(ceil((2*w)/12)/2)+1)+2.7e-08*(2-(ceil((2*w)/12)-2*floor(ceil((2*w)/12)/2)))*(2*w)/ceil((2*w)/12)} pdej={6.8e-08*ceil(ceil((2*w)/12)/2)+2.7e-08*(ceil((2*w)/12)-2*floor(ceil((2*w)/12)/2))*(2*w)/ceil((2*w)/12)}
Nmn4 gn cb vss vss nmos_lvt l=20n nfin={w} asej={9.18e-16*(floor(ceil((w)/12)/2)+1)*(w)/ceil((w)/12)} adej={9.18e-16*ceil(ceil((w)/12)/2)*(w)/ceil((w)/12)} psej={6.8e-08*(floor(ceil((w)/12)/2)+1)+2.7e-08*(2-(ceil((w)/12)-2*floor(ceil((w)/12)/2)))*(w)/ceil((w)/12)} pdej={6.8e-08*ceil(ceil((w)/12)/2)+2.7e-08*(ceil((w)/12)-2*floor(ceil((w)/12)/2))*(w)/ceil((w)/12)}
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
Nmn3 gd a3 vss vss nmos_lvt l=20n nfin={2*k*w} asej={9.18e-16*(floor(ceil((2*k*w)/12)/2)+1)*(2*k*w)/ceil((2*k*w)/12)} adej={9.18e-16*ceil(ceil((2*k*w)/12)/2)*(2*k*w)/ceil((2*k*w)/12)} psej={6.8e-08*(floor(ceil((2*k*w)/12)/2)+1)+2.7e-08*(2-(ceil((2*k*w)/12)-2*floor(ceil((2*k*w)/12)/2)))*(2*k*w)/ceil((2*k*w)/12)} pdej={6.8e-08*ceil(ceil((2*k*w)/12)/2)+2.7e-08*(ceil((2*k*w)/12)-2*floor(ceil((2*k*w)/12)/2))*(2*k*w)/ceil((2*k*w)/12)}
Nmn4 gd cb vss vss nmos_lvt l=20n nfin={w} asej={9.18e-16*(floor(ceil((w)/12)/2)+1)*(w)/ceil((w)/12)} adej={9.18e-16*ceil(ceil((w)/12)/2)*(w)/ceil((w)/12)} psej={6.8e-08*(floor(ceil((w)/12)/2)+1)+2.7e-08*(2-(ceil((w)/12)-2*floor(ceil((w)/12)/2)))*(w)/ceil((w)/12)} pdej={6.8e-08*ceil(ceil((w)/12)/2)+2.7e-08*(ceil((w)/12)-2*floor(ceil((w)/12)/2))*(w)/ceil((w)/12)}
Nmpd y gd vss vss nmos_slvt l=20n nfin={nf*w} asej={9.18e-16*(floor(ceil((nf*w)/12)/2)+1)*(nf*w)/ceil((nf*w)/12)} adej={9.18e-16*ceil(ceil((nf*w)/12)/2)*(nf*w)/ceil((nf*w)/12)} psej={6.8e-08*(floor(ceil((nf*w)/12)/2)+1)+2.7e-08*(2-(ceil((nf*w)/12)-2*floor(ceil((nf*w)/12)/2)))*(nf*w)/ceil((nf*w)/12)} pdej={6.8e-08*ceil(ceil((nf*w)/12)/2)+2.7e-08*(ceil((nf*w)/12)-2*floor(ceil((nf*w)/12)/2))*(nf*w)/ceil((nf*w)/12)}
Rs pad y {r/w*rscale}
Ccb cb vss {0.15f*wload}
Cgd gd vss {0.15f*wload}
Csp sp vss {0.15f*wload}
Cy y vss {0.15f*wload}
.ends tx_driver_pdseg

.subckt tx_driver mu0 mu1 mu2 md0 md1 mu0b mu1b mu2b cmu0_0 cmu0_1 cmu0_2 cmu0_3 cmu0_4 cmu1_0 cmu1_1 cmu1_2 cmu1_3 cmu1_4 cmu2_0 cmu2_1 cmu2_2 cmu2_3 cmu2_4 cmd0_0 cmd0_1 cmd0_2 cmd0_3 cmd0_4 cmd1_0 cmd1_1 cmd1_2 cmd1_3 cmd1_4 pad vdd vss
* branch mu0: 150 ohm pull-up; NMOS gate path mu0 -> mu0_a1 -> mu0_a2 -> mu0_a3 (inverted) -> NOR gn;
* PMOS gate path mu0b -> mu0_b1 -> mu0_b2 -> mu0_a4 (true) -> NAND gp
Xmu0i1 mu0 mu0_a1 vdd vss tx_driver_inv nf=1
Xmu0i2 mu0_a1 mu0_a2 vdd vss tx_driver_inv nf=3
Xmu0i3 mu0_a2 mu0_a3 vdd vss tx_driver_inv nf=12
Xmu0i4 mu0b mu0_b1 vdd vss tx_driver_inv nf=1
Xmu0i5 mu0_b1 mu0_b2 vdd vss tx_driver_inv nf=4
Xmu0i6 mu0_b2 mu0_a4 vdd vss tx_driver_inv nf=18
Xmu0s0 mu0_a3 mu0_a4 cmu0_0 pad vdd vss tx_driver_puseg w=1
Xmu0s1 mu0_a3 mu0_a4 cmu0_1 pad vdd vss tx_driver_puseg w=2
Xmu0s2 mu0_a3 mu0_a4 cmu0_2 pad vdd vss tx_driver_puseg w=4
Xmu0s3 mu0_a3 mu0_a4 cmu0_3 pad vdd vss tx_driver_puseg w=8
Xmu0s4 mu0_a3 mu0_a4 cmu0_4 pad vdd vss tx_driver_puseg w=16
Cmu0_a1 mu0_a1 vss {0.15f*wload}
Cmu0_a2 mu0_a2 vss {0.15f*wload}
Cmu0_a3 mu0_a3 vss {0.15f*wload}
Cmu0_b1 mu0_b1 vss {0.15f*wload}
Cmu0_b2 mu0_b2 vss {0.15f*wload}
Cmu0_a4 mu0_a4 vss {0.15f*wload}
* branch mu1: 150 ohm pull-up; NMOS gate path mu1 -> mu1_a1 -> mu1_a2 -> mu1_a3 (inverted) -> NOR gn;
* PMOS gate path mu1b -> mu1_b1 -> mu1_b2 -> mu1_a4 (true) -> NAND gp
Xmu1i1 mu1 mu1_a1 vdd vss tx_driver_inv nf=1
Xmu1i2 mu1_a1 mu1_a2 vdd vss tx_driver_inv nf=3
Xmu1i3 mu1_a2 mu1_a3 vdd vss tx_driver_inv nf=12
Xmu1i4 mu1b mu1_b1 vdd vss tx_driver_inv nf=1
Xmu1i5 mu1_b1 mu1_b2 vdd vss tx_driver_inv nf=4
Xmu1i6 mu1_b2 mu1_a4 vdd vss tx_driver_inv nf=18
Xmu1s0 mu1_a3 mu1_a4 cmu1_0 pad vdd vss tx_driver_puseg w=1
Xmu1s1 mu1_a3 mu1_a4 cmu1_1 pad vdd vss tx_driver_puseg w=2
Xmu1s2 mu1_a3 mu1_a4 cmu1_2 pad vdd vss tx_driver_puseg w=4
Xmu1s3 mu1_a3 mu1_a4 cmu1_3 pad vdd vss tx_driver_puseg w=8
Xmu1s4 mu1_a3 mu1_a4 cmu1_4 pad vdd vss tx_driver_puseg w=16
Cmu1_a1 mu1_a1 vss {0.15f*wload}
Cmu1_a2 mu1_a2 vss {0.15f*wload}
Cmu1_a3 mu1_a3 vss {0.15f*wload}
Cmu1_b1 mu1_b1 vss {0.15f*wload}
Cmu1_b2 mu1_b2 vss {0.15f*wload}
Cmu1_a4 mu1_a4 vss {0.15f*wload}
* branch mu2: 150 ohm pull-up; NMOS gate path mu2 -> mu2_a1 -> mu2_a2 -> mu2_a3 (inverted) -> NOR gn;
* PMOS gate path mu2b -> mu2_b1 -> mu2_b2 -> mu2_a4 (true) -> NAND gp
Xmu2i1 mu2 mu2_a1 vdd vss tx_driver_inv nf=1
Xmu2i2 mu2_a1 mu2_a2 vdd vss tx_driver_inv nf=3
Xmu2i3 mu2_a2 mu2_a3 vdd vss tx_driver_inv nf=12
Xmu2i4 mu2b mu2_b1 vdd vss tx_driver_inv nf=1
Xmu2i5 mu2_b1 mu2_b2 vdd vss tx_driver_inv nf=4
Xmu2i6 mu2_b2 mu2_a4 vdd vss tx_driver_inv nf=18
Xmu2s0 mu2_a3 mu2_a4 cmu2_0 pad vdd vss tx_driver_puseg w=1
Xmu2s1 mu2_a3 mu2_a4 cmu2_1 pad vdd vss tx_driver_puseg w=2
Xmu2s2 mu2_a3 mu2_a4 cmu2_2 pad vdd vss tx_driver_puseg w=4
Xmu2s3 mu2_a3 mu2_a4 cmu2_3 pad vdd vss tx_driver_puseg w=8
Xmu2s4 mu2_a3 mu2_a4 cmu2_4 pad vdd vss tx_driver_puseg w=16
Cmu2_a1 mu2_a1 vss {0.15f*wload}
Cmu2_a2 mu2_a2 vss {0.15f*wload}
Cmu2_a3 mu2_a3 vss {0.15f*wload}
Cmu2_b1 mu2_b1 vss {0.15f*wload}
Cmu2_b2 mu2_b2 vss {0.15f*wload}
Cmu2_a4 mu2_a4 vss {0.15f*wload}
* branch md0: 75 ohm pull-down; gate path md0 -> md0_a1 -> md0_a2 -> md0_a3 (inverted) -> NOR gd
Xmd0i1 md0 md0_a1 vdd vss tx_driver_inv nf=2
Xmd0i2 md0_a1 md0_a2 vdd vss tx_driver_skinv np=6 nn=10
Xmd0i3 md0_a2 md0_a3 vdd vss tx_driver_skinv np=30 nn=12
Xmd0s0 md0_a3 cmd0_0 pad vdd vss tx_driver_pdseg w=1 nf=10 r=1000 k=2
Xmd0s1 md0_a3 cmd0_1 pad vdd vss tx_driver_pdseg w=2 nf=10 r=1000 k=2
Xmd0s2 md0_a3 cmd0_2 pad vdd vss tx_driver_pdseg w=4 nf=10 r=1000 k=2
Xmd0s3 md0_a3 cmd0_3 pad vdd vss tx_driver_pdseg w=8 nf=10 r=1000 k=2
Xmd0s4 md0_a3 cmd0_4 pad vdd vss tx_driver_pdseg w=16 nf=10 r=1000 k=2
Cmd0_a1 md0_a1 vss {0.15f*wload}
Cmd0_a2 md0_a2 vss {0.15f*wload}
Cmd0_a3 md0_a3 vss {0.15f*wload}
* branch md1: 150 ohm pull-down; gate path md1 -> md1_a1 -> md1_a2 -> md1_a3 (inverted) -> NOR gd
Xmd1i1 md1 md1_a1 vdd vss tx_driver_inv nf=1
Xmd1i2 md1_a1 md1_a2 vdd vss tx_driver_skinv np=3 nn=6
Xmd1i3 md1_a2 md1_a3 vdd vss tx_driver_skinv np=18 nn=10
Xmd1s0 md1_a3 cmd1_0 pad vdd vss tx_driver_pdseg w=1 nf=5 r=2000 k=1
Xmd1s1 md1_a3 cmd1_1 pad vdd vss tx_driver_pdseg w=2 nf=5 r=2000 k=1
Xmd1s2 md1_a3 cmd1_2 pad vdd vss tx_driver_pdseg w=4 nf=5 r=2000 k=1
Xmd1s3 md1_a3 cmd1_3 pad vdd vss tx_driver_pdseg w=8 nf=5 r=2000 k=1
Xmd1s4 md1_a3 cmd1_4 pad vdd vss tx_driver_pdseg w=16 nf=5 r=2000 k=1
Cmd1_a1 md1_a1 vss {0.15f*wload}
Cmd1_a2 md1_a2 vss {0.15f*wload}
Cmd1_a3 md1_a3 vss {0.15f*wload}
.ends tx_driver
