* rx_term: receiver termination, 50 ohm from pad to vss when en is high, with a 5-bit binary trim
* (t0 least significant; a larger code gives more conductance, i.e. lower resistance).
* Junction terms (asej adej psej pdej) written by tools/junctions.py, rule in docs/interfaces.md (Junction areas).
* Topology: six legs in parallel from pad to vss, each an ideal series resistor (rscale) on the pad side and an
* nmos_slvt switch behind it (the switch's drain capacitance sits behind the resistor, not on the pad). Every
* leg is a scaled copy of one unit, 1108.8 ohm * rscale + 18 fins: the base leg is 20 units (55.44 ohm + 360 fins,
* gate = en), the trim legs are 1, 2, 4, 8, 16 units (gate = en AND t_k). All legs have the same
* resistor-to-switch ratio, so the total at any code is (20 + code) units of one shape: the conductance is
* proportional to 20 + code at every pad voltage, and the shape of the I-V (its nonlinearity) is the untrimmed
* design's.
* Sizes: at code 8 the termination is 28 units = 39.6 ohm + 504 fins, the untrimmed design (a 10 ohm triode
* switch, a fifth of the total, so the switch's nonlinearity stays near 1 % over 0..vdd/2: a smaller share would be
* more linear but needs more fins, a larger one varies more with level and corner). The corner spread of the
* untrimmed design is 60 ohm at ss_0p665V_100C and 42 ohm at ff_0p735V_0C (1.20 and 0.84 of typical): code c gives
* about 50 * 28 / (20 + c) * {1.20, 1, 0.84} ohm. The trim's range is set by the ZQ resistor it must match: 45 to
* 55 ohm at every corner with a code to spare at each end. 45 ohm at ss needs c = 17, 55 ohm at ff c = 2 (first
* code at or below it): four bits (0..15) reached no lower than 47.6 ohm at ss, so the fifth leg (16 units) takes
* the range to 0..31, which keeps the step: 1/(20 + c) of the conductance, 2 to
* 5 % (the nearest code within about 2.5 % of the resistor). benches/rx_term.sp (resistance at vdd/2; schematic,
* with junction areas and wire loads: signoff sim rx_term of 63ffb41 at each corner, 2026-12-23): code 8 gives
* 49.9 ohm at tt_0p70V_25C (49.3 at 0 V, 1.1 % over 0..vdd/2; 59.4 ohm and 1.8 % at ss_0p665V_100C, 42.0 ohm and
* 0.8 % at ff_0p735V_0C), codes 0..31 span 69.9..27.4 ohm at tt, 83.2..32.7 at ss (45 ohm at code 17, 44.998 ohm,
* codes 18 to 31 to spare; 55 ohm at 11; code 15 47.6 ohm) and 58.7..23.0 at ff (55 ohm at code 2, 53.4 ohm,
* codes 0 and 1 to spare; 45 ohm at 7). Pad capacitance of the termination at code 8: 6.40 fF at tt, 6.53 at ss,
* 6.61 at ff, from the switches' junctions behind the resistors (the four-leg trim of the design work is not
* measured by a bench).
* Gates: g_k = NOT(NAND(en, t_k)), NAND2 1 fin a device, inverter 2/2 fins (lvt): static; the switch gate sits at
* vdd when on, as with en on the base leg. Wire loads: {0.15f*wload} on each local net.
.subckt rx_term pad en t0 t1 t2 t3 t4 vdd vss
* base leg, 20 units
Rt pad mid {55.44*rscale}
Nsw mid en vss vss nmos_slvt l=20n nfin=360 asej=1.76256e-13 adej=1.6524e-13 psej=1.736e-06 pdej=1.02e-06
* trim legs: 1, 2, 4, 8, 16 units
Rt0 pad m0 {1108.8*rscale}
Nsw0 m0 g0 vss vss nmos_slvt l=20n nfin=18 asej=1.6524e-14 adej=8.262e-15 psej=6.22e-07 pdej=6.8e-08
Rt1 pad m1 {554.4*rscale}
Nsw1 m1 g1 vss vss nmos_slvt l=20n nfin=36 asej=2.2032e-14 adej=2.2032e-14 psej=4.6e-07 pdej=4.6e-07
Rt2 pad m2 {277.2*rscale}
Nsw2 m2 g2 vss vss nmos_slvt l=20n nfin=72 asej=4.4064e-14 adej=3.3048e-14 psej=9.2e-07 pdej=2.04e-07
Rt3 pad m3 {138.6*rscale}
Nsw3 m3 g3 vss vss nmos_slvt l=20n nfin=144 asej=7.7112e-14 adej=6.6096e-14 psej=1.124e-06 pdej=4.08e-07
* trim leg of 16 units
Rt4 pad m4 {69.3*rscale}
Nsw4 m4 g4 vss vss nmos_slvt l=20n nfin=288 asej=1.43208e-13 adej=1.32192e-13 psej=1.532e-06 pdej=8.16e-07
* gate logic: nk = NAND(en, t_k), g_k = NOT(nk)
Nn0a n0 en vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn0b n0 t0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn0c n0 en x0 vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Nn0d x0 t0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Ng0p g0 n0 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ng0n g0 n0 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nn1a n1 en vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn1b n1 t1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn1c n1 en x1 vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Nn1d x1 t1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Ng1p g1 n1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ng1n g1 n1 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nn2a n2 en vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn2b n2 t2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn2c n2 en x2 vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Nn2d x2 t2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Ng2p g2 n2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ng2n g2 n2 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nn3a n3 en vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn3b n3 t3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn3c n3 en x3 vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Nn3d x3 t3 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Ng3p g3 n3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ng3n g3 n3 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nn4a n4 en vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn4b n4 t4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn4c n4 en x4 vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Nn4d x4 t4 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Ng4p g4 n4 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ng4n g4 n4 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Cw1 mid vss {0.15f*wload}
Cw2 m0 vss {0.15f*wload}
Cw3 m1 vss {0.15f*wload}
Cw4 m2 vss {0.15f*wload}
Cw5 m3 vss {0.15f*wload}
Cw6 n0 vss {0.15f*wload}
Cw7 n1 vss {0.15f*wload}
Cw8 n2 vss {0.15f*wload}
Cw9 n3 vss {0.15f*wload}
Cw10 g0 vss {0.15f*wload}
Cw11 g1 vss {0.15f*wload}
Cw12 g2 vss {0.15f*wload}
Cw13 g3 vss {0.15f*wload}
Cw14 x0 vss {0.15f*wload}
Cw15 x1 vss {0.15f*wload}
Cw16 x2 vss {0.15f*wload}
Cw17 x3 vss {0.15f*wload}
Cw18 m4 vss {0.15f*wload}
Cw19 n4 vss {0.15f*wload}
Cw20 g4 vss {0.15f*wload}
Cw21 x4 vss {0.15f*wload}
.ends
