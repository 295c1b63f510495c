* rx_ctle: one-stage pseudo-differential CTLE, the receiver pad (in, 0 to about vdd/2) against vref (vdd/4).
* Junction terms (asej adej psej pdej) written by tools/junctions.py, rule in docs/interfaces.md (Junction areas).
* outp - outn is positive for in above vref. Source degeneration (Rs || Cs between the two sources, each half with
* its own tail) gives the peaking; the tails mirror the bench's 20 uA reference current.
* Topology and reasons for the sizes:
*  - Compensated attenuator at each gate. in -> gi: Ra1 = 33.3k to in, Ra2 = 87.5k to vss, Ra3 = 117k to vdd give
*    gi = 0.6 in + 0.171 vdd (0.12 V at vdd = 0.7 V); Ca1 = 78.75f, Ca2 = 25f, Ca3 = 22.5f keep the same ratio at
*    high frequency (Ca2 is 30f less about 5f of gate load of Nm1). vref -> gr: the same divider at 50 times the
*    resistance (1.665M, 4.375M, 5.85M), so that both gates see the same DC mapping, with Cb2 = 824f to vss and
*    Cb3 = 171f to vdd: with the 5f of Nm2's gate, 1 pF in all, of which Cb3 is 0.171, the share of vdd that Ra3
*    and Rb3 give. A supply ripple thus reaches gr as it reaches gi, 0.171 of it at every frequency (each divider
*    is compensated: the resistors set the share at low frequency, the capacitors at high), and stays common
*    mode. gr has no capacitor to vref on purpose: vref is not an AC ground (the receiver's ladder has 7.5k and
*    200 fF, and itself carries vdd/4 of the ripple up to about 100 MHz), so capacitors from vref in the
*    Ca1 : Ca2 : Ca3 proportions gave gr the wrong share (supply rejection 14 dB at 100 MHz and 1 GHz, against 30
*    and 28 dB without them: benches/rx_ctle.sp, tt_0p70V_25C, pad at 5 vdd/12); without one, vref reaches gr
*    only below 160 kHz (1 Mohm x 1 pF), so the ladder's own ripple is filtered too. 1 pF keeps gr still when
*    outp moves (Cgd of Nm2); giving gr the in side's 131 fF instead (103.75f to vss, 22.5f to vdd) lost 0.1 dB
*    of DC gain and 0.13 dB of peaking for no better rejection.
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
*    each output net runs to the twelve slicers' inputs: Cw8, Cw9 = 12 x 0.15 fF of that wire (the slicer cell has
*    none on its input ports), on top of the net's own 0.15 fF (Cw5, Cw6). Co = 1.2f on each output places the
*    peak near 7 GHz with the twelve slicers' gates and that wire (3f before the wire was counted; alone, the
*    1.8 fF of wire took 0.24 dB of the peaking and moved the peak to 6.7 GHz).
* Run: benches/rx_ctle.sp (schematic, with junction areas and wire loads; signoff sim rx_ctle of 63ffb41 at each
* corner, 2026-12-23, the same figures as CI's run of bef878d):
*   corner          DC gain   peaking at 7 GHz (peak)  levels, pad 0 / vdd/6 / vdd/3 / vdd/2  RLM    current  CM
*   tt_0p70V_25C    -2.96 dB  6.07 dB (7.11 GHz)       -122.2 / -41.6 / +41.5 / +123.6 mV  0.984  323 uA   141 mV
*   ss_0p665V_100C  -3.14 dB  5.74 dB (5.91 GHz)       -112.1 / -38.5 / +38.7 / +115.9 mV  0.968  319 uA   161 mV
*   ff_0p735V_0C    -3.20 dB  5.51 dB (8.54 GHz)       -125.4 / -42.6 / +42.2 / +123.6 mV  0.981  336 uA   123 mV
* input capacitance 32.2 / 36.6 / 27.8 fF at 7 GHz. Supply rejection (10 mV on vdd, pad at the three centres
* between levels, worst): 30.2 / 28.1 / 21.9 dB at 100 MHz / 1 GHz / 3.5 GHz at tt, 29.9 / 27.1 / 21.5 dB at ss,
* 39.9 / 33.0 / 25.0 dB at ff (14 / 13 / 8 dB at tt with gr on 1 pF to vss only, a netlist that no bench runs now).
* The pair's 192-fin lines are drawn as 16 fingers of 12 fins, eight drain strips shared by two fingers each (the
* rule of the interfaces and timing plan, Junction areas: adej 88.1e-15 m2, pdej 0.544 um on each output).
* The variants named above (gr on 1 pF to vss with Co = 3f, gr on the in side's 131 fF, capacitors from vref to
* gr, the wire without Co changed) are design-work runs on other netlists; their figures are not measured by a
* bench of this cell.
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
Cb2 gr vss {824f*cscale}
Cb3 gr vdd {171f*cscale}
Nb ibias ibias vdd vdd pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Cb ibias vdd {100f*cscale}
Nt1 sa ibias vdd vdd pmos_slvt l=20n nfin=60 asej=3.3048e-14 adej=3.3048e-14 psej=5.28e-07 pdej=5.28e-07
Nt2 sb ibias vdd vdd pmos_slvt l=20n nfin=60 asej=3.3048e-14 adej=3.3048e-14 psej=5.28e-07 pdej=5.28e-07
Nm1 outn gi sa vdd pmos_rvt l=20n nfin=192 asej=9.9144e-14 adej=8.8128e-14 psej=1.26e-06 pdej=5.44e-07
Nm2 outp gr sb vdd pmos_rvt l=20n nfin=192 asej=9.9144e-14 adej=8.8128e-14 psej=1.26e-06 pdej=5.44e-07
Rs sa sb {1.1k*rscale}
Cs sa sb {110f*cscale}
Rl1 outn vss {1k*rscale}
Rl2 outp vss {1k*rscale}
Co1 outn vss {1.2f*cscale}
Co2 outp vss {1.2f*cscale}
Cw1 gi vss {0.15f*wload}
Cw2 gr vss {0.15f*wload}
Cw3 sa vss {0.15f*wload}
Cw4 sb vss {0.15f*wload}
Cw5 outp vss {0.15f*wload}
Cw6 outn vss {0.15f*wload}
Cw7 ibias vss {0.15f*wload}
Cw8 outp vss {12*0.15f*wload}
Cw9 outn vss {12*0.15f*wload}
.ends
