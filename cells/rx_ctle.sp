* rx_ctle: one-stage pseudo-differential CTLE, the receiver pad (in, 0 to about vdd/2) against vref (vdd/4).
* Junction terms (asej adej psej pdej) written by tools/junctions.py, rule in docs/interfaces.md (Junction areas).
* outp - outn is positive for in above vref. Source degeneration (Rs || Cs between the two sources, each half with
* its own tail) gives the peaking; the tails mirror the bench's 20 uA reference current. cal high (vdd) joins the
* two attenuated gates through two transmission gates in series, so that on a steady line outp - outn is the CTLE's
* own offset (the logic trims the slicers' offsets with it, the line held at level 1: rtl/dq_offs_trim.sv; the join
* does not hold the gates together against data); cal low (vss) in normal operation.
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
*  - Calibration: gi -> cm: Ncn (nmos_rvt nfin=8, gate cal) with Ncq (pmos_rvt nfin=8, gate calb); cm -> gr: Ncm /
*    Ncr, the same; Ncg (nmos_slvt nfin=4, gate calb) holds cm at vss while cal is low; calb from the inverter Nci /
*    Ncp (slvt, 2 fins each). On, gr (1 Mohm divider) is joined to gi (20 kohm) through about 5 kohm, so both gates
*    sit near gi and outp - outn is the pair's, the tails' and the loads' own offset (the bench's cal figures below).
*    Off, one transmission gate straight from gi to gr coupled the signal into gr, which holds a charge for a
*    microsecond: the blocks bench's landing check at ss sat 2.13 mV off (limit 1 mV; 1.18 mV at 2 fins), against
*    0.83 mV without a switch; with cm held at vss, 0.79 mV. The switch costs sub-eye width at ss: the blocks bench
*    at ss_0p665V_100C on copies of the work tree after 63f6916 gave 0.160 UI with it and 0.174 UI without it
*    (docs/failures/rx_ctle-dc-rlm-at-ss.md).
*  - DC RLM at ss: 0.969 here, short of the 0.98 aimed at. A redesign (0.5 in + 0.2 vdd, a 384-fin pair, Rs 900,
*    Cs 134f, no Co) reached 0.984 at ss on this bench, but the blocks bench at ss gave a sub-eye width of 0.114 UI
*    without the switch and 0.125 UI with it, below the specification's 0.15: the high and middle sub-eyes close
*    (docs/failures/rx_ctle-dc-rlm-at-ss.md, attempts 1 to 7). This cell is the first cut with the switch.
* Run: benches/rx_ctle.sp (schematic, with junction areas and wire loads; signoff sim rx_ctle of the work tree
* after 63f6916 at each corner, 2026-12-23, the calibration switch in; RLM is the CTLE's own DC RLM, rlm, the pad
* held at the four far-end levels):
*   corner          DC gain   peaking at 7 GHz (peak)  levels, pad 0 / vdd/6 / vdd/3 / vdd/2  RLM    current  CM
*   tt_0p70V_25C    -2.96 dB  6.04 dB (7.11 GHz)       -122.1 / -41.5 / +41.6 / +123.7 mV  0.984  323 uA   141 mV
*   ss_0p665V_100C  -3.14 dB  5.72 dB (5.91 GHz)       -111.1 / -37.4 / +39.7 / +117.0 mV  0.969  319 uA   162 mV
*   ff_0p735V_0C    -3.20 dB  5.48 dB (8.54 GHz)       -125.4 / -42.6 / +42.2 / +123.6 mV  0.981  336 uA   123 mV
* input capacitance 32.4 / 36.7 / 27.9 fF at 7 GHz. Source-drain room: the input device at pad = 0 242 / 194 /
* 270 mV, the in-side tail at pad = vdd/2 94 / 105 / 109 mV. Supply rejection (10 mV on vdd, pad at the three
* centres between levels, worst): 30.3 / 28.1 / 21.7 dB at 100 MHz / 1 GHz / 3.5 GHz at tt, 30.0 / 27.0 / 21.3 dB
* at ss, 40.3 / 32.8 / 24.8 dB at ff (14 / 13 / 8 dB at tt with gr on 1 pF to vss only, a netlist that no bench runs
* now). With cal high, pad at 0 / vdd/2: outp - outn = -0.21 / +0.48 mV at tt, -0.22 / +0.59 mV at ss, -0.19 /
* +0.36 mV at ff (gi - gr -0.18 / +0.38, -0.19 / +0.49, -0.16 / +0.30 mV: the switches' on-resistance against
* gr's divider). Without the switch (63ffb41's cell, the same bench): peaking 6.07 / 5.74 / 5.51 dB, RLM 0.984 /
* 0.968 / 0.981, the levels within 0.2 mV at tt and ff; at ss they sit 1.0 to 1.1 mV higher with the switch (the
* off gates leak from gr, on its 1 Mohm divider, into cm, held at vss).
* The pair's 192-fin lines are drawn as 16 fingers of 12 fins, eight drain strips shared by two fingers each (the
* rule of the interfaces and timing plan, Junction areas: adej 88.1e-15 m2, pdej 0.544 um on each output).
* The variants named above (gr on 1 pF to vss with Co = 3f, gr on the in side's 131 fF, capacitors from vref to
* gr, the wire without Co changed) are design-work runs on other netlists; their figures are not measured by a
* bench of this cell.
.subckt rx_ctle in vref ibias outp outn cal vdd vss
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
Ncn gi cal cm vss nmos_rvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Ncq gi calb cm vdd pmos_rvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Ncm cm cal gr vss nmos_rvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Ncr cm calb gr vdd pmos_rvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Ncg cm calb vss vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Cw12 cm vss {0.15f*wload}
Nci calb cal vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ncp calb cal vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Cw10 cal vss {0.15f*wload}
Cw11 calb vss {0.15f*wload}
.ends
