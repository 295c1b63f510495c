* rx_term: receiver termination, 50 ohm from pad to vss when en is high.
* Topology: an ideal series resistor (39.6 ohm * rscale) from pad to an internal node, and one NMOS switch
* (nmos_slvt nfin=500, gate = en) from that node to vss. The resistor sits on the pad side so that the switch's
* drain capacitance is behind 39.6 ohm, not on the pad.
* Sizes: the switch is about 10 ohm at Vgs = 0.7 V (about 5 kohm a fin at tt), a fifth of the total, so that the
* total is 50 ohm at pad = vdd/2 and the triode switch's nonlinearity stays small: benches/rx_term.sp at
* tt_0p70V_25C gives 49.5 ohm at 0 V and 50.0 ohm at 350 mV (1 % over the PAM4 range). A smaller share would be more
* linear but needs a larger device (more gate load on en, more area); a larger share varies more with level and corner.
* slvt for the lowest on-resistance a fin. No trim: the total follows rscale and the switch's corner
* (benches/rx_term.sp: about 60 ohm at ss_0p665V_100C, 42 ohm at ff_0p735V_0C).
.subckt rx_term pad en vdd vss
Rt pad mid {39.6*rscale}
Nsw mid en vss vss nmos_slvt l=20n nfin=500
Cw1 mid vss {0.15f*wload}
.ends
