* tx_clkbuf: buffers of the transmitter's quadrature 3.5 GHz clocks, from the clock inputs of the TX slice to the
* serialisers, so that the clock tree's energy is the slice's own supply (vdd) and not a bench source's.
* Junction terms (asej adej psej pdej) written by tools/junctions.py, rule in docs/interfaces.md (Junction areas).
* Ports: ck0i ck90i ck180i ck270i ck0 ck90 ck180 ck270 vdd vss (ckXi in, ckX out, same phase: ck90 rises 1 UI =
* 71.43 ps after ck0, ck180 2 UI, ck270 3 UI; each high for 2 UI).
*
* Topology: four CMOS chains of two inverters (ckXi -> b -> ckX), one a phase, non-inverting so that each output
*   keeps its input's phase (one inverter would make ck0 the wave of ck180, and its duty-cycle error would swap
*   sides). Static CMOS, no clock gating, no cross-coupling between the phases.
* Loads (each phase, from the cells' own bench figures of clock load, each with the load's own 1 fF of clock wire;
*   signoff sim tx_ser4to1 and tx_ser2to1 of 63ffb41 at tt_0p70V_25C, 2026-12-23):
*   ck90, ck270: the five tx_ser4to1 (1.89 fF each) = 9.47 fF, plus this output net's {1f*wload}: 10.47 fF (10.45
*     fF when sized, below).
*   ck0, ck180: the five tx_ser4to1 (1.62 fF each; 1.54 fF when this buffer was sized) and tx_ser2to1's clock pin
*     (2.14 to 2.15 fF) = 10.2 fF, plus 1 fF: 11.2 fF; with the buffer's edges the ck0/ck180 loads act about 10 %
*     heavier than ck90/ck270 (below).
* Sizes (all lvt, equal P and N fins; an lvt inverter's input takes 0.116 fF an nfin, gate and Miller charge, and
*   its FO4 delay is about 7 ps at tt, local run of an nfin 10 -> 40 -> 160 chain in the design work, not
*   measured by a bench):
*   source: the bench's clock sources, 100 ohm with 15 ps ramps. Stage 1 nfin 8 takes 0.93 fF, with its
*     input net's 1 fF of wire 1.9 fF: 100 ohm x 1.9 fF = 0.2 ps against the 15 ps ramp, so the source's edge and not
*     its impedance sets stage 1's input, and stage 1 is sized by fan-out towards the load.
*   ck90/ck270 chain nfin 8 -> 28: path effort from stage 1's input to the load (10.45 fF + the inner net's 1 fF of
*     wire over 0.93 fF) is about 12, two stages of about 3.5: stage 1 drives 3.25 fF of gate + 1 fF (fan-out 4.6),
*     stage 2 drives 10.45 fF (fan-out 3.2). Edges 6.3 to 7.4 ps at tt and 8.6 to 10.3 ps at ss (20-80 %, the run
*     below), about the 9 ps that the bench's 15 ps ramp gave the serialisers before; 4 stages would add two stage
*     delays and more switched charge for edges nobody needs. A smaller cut, 6 -> 20, gave 1.0 ps of phase skew and 105 uW against 0.7 ps and
*     115 uW for 8 -> 28 (identical chains, local runs at tt in the design work, before the junction terms; not
*     measured by a bench).
*   ck0/ck180 chain nfin 9 -> 31, both stages scaled 1.1 for tx_ser2to1's extra load: with four identical 8 -> 28
*     chains ck0 and ck180 came 0.6 ps later than ck90 and ck270 (phase skew 0.73 ps at tt, a design-work run before
*     the junction terms); 9 -> 31 brings the skew to 0.13 ps (the run below). Only the last stage at 30 changed
*     nothing (its larger gate slows stage 1 by as much).
*   P = N: the lvt pmos and nmos are about equally strong (FO4 rise 7.1 ps, fall 6.7 ps, the local run above), and
*     with the same P/N in both stages the output's rise (stage-1 nmos, stage-2 pmos) and fall (stage-1 pmos,
*     stage-2 nmos) see the same mix, so the duty cycle stays within 0.5 % of 50 % at every corner (the run below).
* Wire loads: {1f*wload} on every net of the chains (inputs, inner nets b, outputs): each carries a clock. The
*   loads' own clock wire sits in the loads (tx_ser2to1 and tx_ser4to1 carry {1f*wload} on each clock pin).
* Run: benches/tx_clkbuf.sp (loaded by a running tx_ser2to1 and five tx_ser4to1; delays from the input pin;
*   schematic, with junction areas and wire loads: signoff sim tx_clkbuf of 63ffb41 at each corner, 2026-12-23).
*   tt_0p70V_25C: delay 15.1 to 15.2 ps rising, 15.8 to 16.0 ps falling; 20-80 % rise 7.1 to 7.4 ps, fall 6.3 to
*     6.5 ps; phase skew 0.13 ps (rising edges), 0.22 ps (falling); duty 50.25 to 50.28 %; input load 1.83 to
*     1.94 fF; 174.7 uA, 122.3 uW from vdd, 4.37 fJ a bit at 28 Gb/s.
*   ss_0p665V_100C: delay 18.9 to 19.0 / 20.1 to 20.4 ps, rise 10.0 to 10.3 ps, fall 8.6 to 8.8 ps, skew 0.13 /
*     0.29 ps, duty within 0.49 % of 50 %, input load 1.71 to 1.80 fF, 104.9 uW.
*   ff_0p735V_0C: delay 12.6 to 12.7 / 13.1 to 13.3 ps, rise 5.6 to 5.8 ps, fall 5.1 to 5.2 ps, skew 0.12 / 0.18 ps,
*     duty within 0.20 % of 50 %, input load 2.00 to 2.14 fF, 146.6 uW.
* one phase: two inverters, n1 then n2 fins of each type
.subckt tx_clkbuf_chain a y vdd vss n1=8 n2=28
Np1 b a vdd vdd pmos_lvt l=20n nfin={n1} asej={9.18e-16*(floor(ceil((n1)/12)/2)+1)*(n1)/ceil((n1)/12)} adej={9.18e-16*ceil(ceil((n1)/12)/2)*(n1)/ceil((n1)/12)} psej={6.8e-08*(floor(ceil((n1)/12)/2)+1)+2.7e-08*(2-(ceil((n1)/12)-2*floor(ceil((n1)/12)/2)))*(n1)/ceil((n1)/12)} pdej={6.8e-08*ceil(ceil((n1)/12)/2)+2.7e-08*(ceil((n1)/12)-2*floor(ceil((n1)/12)/2))*(n1)/ceil((n1)/12)}
Nn1 b a vss vss nmos_lvt l=20n nfin={n1} asej={9.18e-16*(floor(ceil((n1)/12)/2)+1)*(n1)/ceil((n1)/12)} adej={9.18e-16*ceil(ceil((n1)/12)/2)*(n1)/ceil((n1)/12)} psej={6.8e-08*(floor(ceil((n1)/12)/2)+1)+2.7e-08*(2-(ceil((n1)/12)-2*floor(ceil((n1)/12)/2)))*(n1)/ceil((n1)/12)} pdej={6.8e-08*ceil(ceil((n1)/12)/2)+2.7e-08*(ceil((n1)/12)-2*floor(ceil((n1)/12)/2))*(n1)/ceil((n1)/12)}
Np2 y b vdd vdd pmos_lvt l=20n nfin={n2} asej={9.18e-16*(floor(ceil((n2)/12)/2)+1)*(n2)/ceil((n2)/12)} adej={9.18e-16*ceil(ceil((n2)/12)/2)*(n2)/ceil((n2)/12)} psej={6.8e-08*(floor(ceil((n2)/12)/2)+1)+2.7e-08*(2-(ceil((n2)/12)-2*floor(ceil((n2)/12)/2)))*(n2)/ceil((n2)/12)} pdej={6.8e-08*ceil(ceil((n2)/12)/2)+2.7e-08*(ceil((n2)/12)-2*floor(ceil((n2)/12)/2))*(n2)/ceil((n2)/12)}
Nn2 y b vss vss nmos_lvt l=20n nfin={n2} asej={9.18e-16*(floor(ceil((n2)/12)/2)+1)*(n2)/ceil((n2)/12)} adej={9.18e-16*ceil(ceil((n2)/12)/2)*(n2)/ceil((n2)/12)} psej={6.8e-08*(floor(ceil((n2)/12)/2)+1)+2.7e-08*(2-(ceil((n2)/12)-2*floor(ceil((n2)/12)/2)))*(n2)/ceil((n2)/12)} pdej={6.8e-08*ceil(ceil((n2)/12)/2)+2.7e-08*(ceil((n2)/12)-2*floor(ceil((n2)/12)/2))*(n2)/ceil((n2)/12)}
Cb b vss {1f*wload}
.ends tx_clkbuf_chain
.subckt tx_clkbuf ck0i ck90i ck180i ck270i ck0 ck90 ck180 ck270 vdd vss
X0 ck0i ck0 vdd vss tx_clkbuf_chain n1=9 n2=31
X1 ck90i ck90 vdd vss tx_clkbuf_chain n1=8 n2=28
X2 ck180i ck180 vdd vss tx_clkbuf_chain n1=9 n2=31
X3 ck270i ck270 vdd vss tx_clkbuf_chain n1=8 n2=28
Ci0 ck0i vss {1f*wload}
Ci1 ck90i vss {1f*wload}
Ci2 ck180i vss {1f*wload}
Ci3 ck270i vss {1f*wload}
Co0 ck0 vss {1f*wload}
Co1 ck90 vss {1f*wload}
Co2 ck180 vss {1f*wload}
Co3 ck270 vss {1f*wload}
.ends tx_clkbuf
