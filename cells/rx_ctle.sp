* rx_ctle: one-stage pseudo-differential CTLE, the receiver pad (in, 0 to about vdd/2) against vref (vdd/4).
* outp - outn is positive for in above vref. Source degeneration (Rs || Cs between the two sources, each half with
* its own tail) gives the peaking; the tails mirror the bench's 20 uA reference current.
* Topology and reasons for the sizes:
*  - Compensated attenuator at each gate. in -> gi: Ra1 = 33.3k to in, Ra2 = 87.5k to vss, Ra3 = 117k to vdd give
*    gi = 0.6 in + 0.12 V (at vdd = 0.7 V); Ca1 = 78.75f, Ca2 = 25f, Ca3 = 22.5f keep the same ratio at high
*    frequency (Ca2 is 30f less about 5f of gate load of Nm1). vref -> gr: the same divider at 50 times the
*    resistance (1.665M, 4.375M, 5.85M) with Cb2 = 1 pF, so that both gates see the
*    same mapping and the ref gate stays still when outp moves (Cgd of Nm2 into a 1 pF node).
*    Why: at 0.7 V a PMOS pair whose gate swings 0 to 0.35 V cannot keep the in-side tail saturated at the top level
*    and the in-side device out of triode at the bottom level at the same time; the bottom level step compressed
*    (docs/failures/rx_ctle-headroom-compression.md). The attenuator shrinks the gate swing to 0.21 V and the 0.12 V
*    lift keeps the in-side device out of triode at pad = 0 (242 mV source-drain) while the in-side tail keeps
*    94 mV at pad = vdd/2 (benches/rx_ctle.sp, tt_0p70V_25C).
*  - Input pair Nm1 (gate gi, drain outn) and Nm2 (gate gr, drain outp): pmos_rvt nfin=192. rvt has the largest
*    Vsg for a given current (moves the sources up, away from the drains); 192 fins put 150 uA in moderate
*    inversion, where gm / I is high enough for about 6 dB of high-frequency boost over the degenerated DC gain,
*    and Vdsat is low.
*  - Tails Nt1, Nt2: pmos_slvt nfin=60 each, mirrored from the diode Nb (pmos_slvt nfin=8, drain and gate on
*    ibias, Cb = 100f to vdd): 7.5 x 20 uA = 150 uA each, at a low current density (2.5 uA a fin) so that a tail
*    still sources its current with less than 0.1 V across it at the top level.
*  - Rs = 1.1k, Cs = 110f between the sources: Rs sets the DC gain (-3 dB, diff out / pad in) and the linear range
*    (the current through Rs at the outer levels stays well below the tail current); Cs places the zero so that the
*    gain at 7 GHz is about 6 dB above DC with the poles of the 1 kohm loads.
*  - Loads Rl1, Rl2 = 1k to vss: output CM = 150 uA x 1k = 0.14 V (follows rscale), the PMOS slicer's input range;
*    Co = 3f on each output places the peak near 7 GHz with the twelve slicers' gates.
* Run: benches/rx_ctle.sp at tt_0p70V_25C: DC gain -3.0 dB, 6.1 dB of peaking at 7 GHz (peak 7.3 GHz), output CM
* 141 mV, DC levels -122.2 / -41.6 / +41.5 / +123.6 mV for the pad at 0 / vdd/6 / vdd/3 / vdd/2, RLM 0.984, 323 uA,
* 32 fF of input capacitance at 7 GHz.
.subckt rx_ctle in vref ibias outp outn vdd vss
Ra1 in gi {33.3k*rscale}
Ra2 gi vss {87.5k*rscale}
Ra3 gi vdd {117k*rscale}
Ca1 in gi {78.75f*cscale}
Ca2 gi vss {25f*cscale}
Ca3 gi vdd {22.5f*cscale}
Rb1 vref gr {1.665meg*rscale}
Rb2 gr vss {4.375meg*rscale}
Rb3 gr vdd {5.85meg*rscale}
Cb2 gr vss {1p*cscale}
Nb ibias ibias vdd vdd pmos_slvt l=20n nfin=8
Cb ibias vdd {100f*cscale}
Nt1 sa ibias vdd vdd pmos_slvt l=20n nfin=60
Nt2 sb ibias vdd vdd pmos_slvt l=20n nfin=60
Nm1 outn gi sa vdd pmos_rvt l=20n nfin=192
Nm2 outp gr sb vdd pmos_rvt l=20n nfin=192
Rs sa sb {1.1k*rscale}
Cs sa sb {110f*cscale}
Rl1 outn vss {1k*rscale}
Rl2 outp vss {1k*rscale}
Co1 outn vss {3f*cscale}
Co2 outp vss {3f*cscale}
Cw1 gi vss {0.15f*wload}
Cw2 gr vss {0.15f*wload}
Cw3 sa vss {0.15f*wload}
Cw4 sb vss {0.15f*wload}
Cw5 outp vss {0.15f*wload}
Cw6 outn vss {0.15f*wload}
Cw7 ibias vss {0.15f*wload}
.ends
