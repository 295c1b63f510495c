* tx_clkbuf: buffers of the transmitter's quadrature 3.5 GHz clocks, from the clock inputs of the TX slice to the
* serialisers, and the four 25 % pulses of tx_ser4to1's mux, made once here for the five serialisers, so that the
* clock tree's energy is the slice's own supply (vdd) and not a bench source's.
* Junction terms (asej adej psej pdej) written by tools/junctions.py, rule in docs/interfaces.md (Junction areas).
* Ports: ck0i ck90i ck180i ck270i ck0 ck90 ck180 ck270 p0 p1 p2 p3 vdd vss (ckXi in, ckX out, same phase: ck90 rises
* 1 UI = 71.43 ps after ck0, ck180 2 UI, ck270 3 UI; each high for 2 UI). pk is high during UI slot k (mod 4 UI), with
* t = 0 at ck0's rising edge: p0 = ck270 AND ck0 (0..1 UI), p1 = ck0 AND ck90 (1..2), p2 = ck90 AND ck180 (2..3),
* p3 = ck180 AND ck270 (3..4); p(k) rises with ck(90k) and falls with ck(90(k-1)).
*
* Topology: four CMOS chains of two inverters (ckXi -> b -> ckX), one a phase, non-inverting so that each output
*   keeps its input's phase (one inverter would make ck0 the wave of ck180, and its duty-cycle error would swap
*   sides). Static CMOS, no clock gating, no cross-coupling between the phases. Pulse k: NAND2(ck(90k), ck(90(k-1)))
*   of the buffered outputs, then an inverter; four identical gates, and every phase drives one of them at the
*   output-side nmos and one at the vss-side nmos, so the four phases carry the same pulse load and the four pulses
*   the same path. In the NAND2 the phase whose rising edge raises the pulse sits next to the output and the phase
*   whose falling edge ends it at vss: the inner node is at vss (the latter has been high for 1 UI) when the pulse
*   starts. The pulses are made from the buffered phases, not from the inputs, so that a pulse edge follows the
*   clock edges that the serialisers' latches see by one fixed gate delay.
* Loads (each phase or pulse, from the cells' own bench figures, each with the load's own 1 fF of wire; signoff
*   sim tx_ser4to1 of the work tree at ss_0p665V_100C, 2026-12-23, and tx_ser2to1's bench figure of 63ffb41):
*   ck90, ck270: the five tx_ser4to1 (1.36 fF each at ss, 1.39 at tt) = 6.8 fF, two pulse NAND2 inputs (6 + 4 gate
*     fins each, 1.16 fF), plus this output net's {1f*wload}: about 9 fF.
*   ck0, ck180: the five tx_ser4to1 (1.25 to 1.31 fF each) and tx_ser2to1's clock pin (2.14 to 2.15 fF) = 8.5 fF, two
*     pulse NAND2 inputs, plus 1 fF: about 10.7 fF.
*   p0..p3: the five tx_ser4to1 (1.16 to 1.18 fF each at ss, 1.30 at tt: two sel gates and the pin's 1 fF) = 5.9 to
*     6.5 fF, plus this output net's {1f*wload}: about 7 fF.
* Sizes (all lvt, equal P and N fins in the chains and the pulse inverter; an lvt inverter's input takes 0.116 fF an
*   nfin, gate and Miller charge, and its FO4 delay is about 7 ps at tt, local run of an nfin 10 -> 40 -> 160 chain
*   in the design work, not measured by a bench):
*   source: the bench's clock sources, 100 ohm with 15 ps ramps. Stage 1 nfin 8 takes 0.93 fF, with its
*     input net's 1 fF of wire 1.9 fF: 100 ohm x 1.9 fF = 0.2 ps against the 15 ps ramp, so the source's edge and not
*     its impedance sets stage 1's input, and stage 1 is sized by fan-out towards the load.
*   ck90/ck270 chain nfin 8 -> 28: path effort from stage 1's input to the load (about 9 to 10.5 fF + the inner
*     net's 1 fF of wire over 0.93 fF) is about 11 to 12, two stages of about 3.5; 4 stages would add two stage
*     delays and more switched charge for edges nobody needs. A smaller cut, 6 -> 20, gave 1.0 ps of phase skew and
*     105 uW against 0.7 ps and 115 uW for 8 -> 28 (identical chains, local runs at tt in the design work, before the
*     junction terms and the pulses; not measured by a bench).
*   ck0/ck180 chain nfin 9 -> 31, both stages scaled 1.1 for tx_ser2to1's extra load: with four identical 8 -> 28
*     chains ck0 and ck180 came 0.6 ps later than ck90 and ck270 (docs/failures/tx_clkbuf-identical-chains-skew.md).
*     The pulses took the tri-state cut's mux stacks off the phases (tx_ser4to1's clock load fell from 1.62 / 1.89 fF
*     to 1.25 / 1.36 fF) and put two NAND2 inputs on each, equal on all four, so the totals and the 1.1 ratio stayed
*     about what the chains were sized for: phase skew 0.015 ps (rising edges) at tt (the run below).
*   P = N in the chains: the lvt pmos and nmos are about equally strong (FO4 rise 7.1 ps, fall 6.7 ps, the local run
*     above), and with the same P/N in both stages the output's rise (stage-1 nmos, stage-2 pmos) and fall (stage-1
*     pmos, stage-2 nmos) see the same mix, so the duty cycle stays within 0.5 % of 50 % at every corner.
*   pulse inverter nfin 12/12: 1.39 fF of input against about 7 fF of load (fan-out 5); edges 12.0 / 9.8 ps (20-80 %
*     rise / fall) at tt, 17.2 / 13.5 ps at ss: the serialiser's sel gate switches at mid-rail, and its edge timing,
*     not its edge rate, sets the data edges (tx_ser4to1's bench: 0.53 ps of edge spread at ss).
*   pulse NAND2: nmos 6 + 6 in series, pmos 4 and 4; it drives the inverter (1.39 fF) and its net's 1 fF. The pmos
*     sets where a pulse ends against where the next one starts (its rise, then the inverter's fall, against the
*     next pulse's series nmos, then the inverter's rise): pmos 4 gave p(k) falling 0.9 ps after p(k+1) rises at tt,
*     pmos 5 gave 1.5 ps before (a gap of 1.5 ps in which both pulses are low; bench tx_clkbuf, design-work runs at
*     tt). 4 keeps a small overlap, 0.6 to 1.7 ps over the corners: no gap in which a repeated bit could glitch at
*     the serialiser's NOR2.
* Wire loads: {1f*wload} on every net of the chains and the pulse gates (inputs, inner nets b and pb, outputs
*   ck0..ck270 and p0..p3): each carries a clock or a pulse. The loads' own clock wire sits in the loads
*   (tx_ser2to1 and tx_ser4to1 carry {1f*wload} on each clock and pulse pin). The NAND2's stack node n1 carries the
*   capacitance of its shared diffusion (the junction terms), no wire.
* Cost against the buffer-only cut (cells/tx_clkbuf.sp of f947f04): 40 devices instead of 16; 195.7 / 169.9 /
*   231.4 uW at tt / ss / ff against 122.3 / 104.9 / 146.6 uW, so the pulses cost about 73 uW at tt: 4 x 7 fF of
*   pulse net (sel gates and wire) switched at 3.5 GHz is 48 uW (4 x 7 fF x vdd^2 x 3.5 GHz), the rest the pulse
*   gates' own charge and their load on the phases.
* Run: benches/tx_clkbuf.sp (loaded by a running tx_ser2to1 and five tx_ser4to1 with their q and qb loads; delays
*   from the input pin; schematic, with junction areas and wire loads: signoff sim tx_clkbuf of the work tree at
*   each corner, 2026-12-23).
*   tt_0p70V_25C: delay 14.7 to 14.7 ps rising, 15.4 to 15.5 ps falling; 20-80 % rise 6.6 to 6.8 ps, fall 5.8 to 6.0
*     ps; phase skew 0.015 ps (rising), 0.086 ps (falling); duty within 0.27 % of 50 %; input load 1.83 to 1.94 fF;
*     pulses: delay from the input pin 35.9 to 35.9 ps, width 72.33 to 72.36 ps (spread 0.032 ps), rise 12.0 to 12.0
*     ps, fall 9.8 to 9.8 ps, p(k) falling 0.85 to 0.94 ps after p(k+1) rises (spread 0.097 ps); 279.5 uA, 195.7 uW
*     from vdd, 6.99 fJ a bit at 28 Gb/s.
*   ss_0p665V_100C: delay 18.4 to 18.4 ps rising, 19.6 to 19.8 ps falling; 20-80 % rise 9.3 to 9.6 ps, fall 8.0 to 8.2
*     ps; phase skew 0.014 ps (rising), 0.141 ps (falling); duty within 0.47 % of 50 %; input load 1.71 to 1.80 fF;
*     pulses: delay from the input pin 47.2 to 47.2 ps, width 73.05 to 73.09 ps (spread 0.036 ps), rise 17.2 to 17.2
*     ps, fall 13.5 to 13.5 ps, p(k) falling 1.52 to 1.71 ps after p(k+1) rises (spread 0.190 ps); 255.5 uA, 169.9 uW
*     from vdd, 6.07 fJ a bit at 28 Gb/s.
*   ff_0p735V_0C: delay 12.3 to 12.3 ps rising, 12.8 to 12.8 ps falling; 20-80 % rise 5.2 to 5.3 ps, fall 4.7 to 4.8
*     ps; phase skew 0.011 ps (rising), 0.053 ps (falling); duty within 0.18 % of 50 %; input load 2.00 to 2.14 fF;
*     pulses: delay from the input pin 28.9 to 28.9 ps, width 72.02 to 72.05 ps (spread 0.032 ps), rise 9.2 to 9.2 ps,
*     fall 7.7 to 7.7 ps, p(k) falling 0.55 to 0.61 ps after p(k+1) rises (spread 0.058 ps); 314.8 uA, 231.4 uW from
*     vdd, 8.26 fJ a bit at 28 Gb/s.
* one phase: two inverters, n1 then n2 fins of each type
.subckt tx_clkbuf_chain a y vdd vss n1=8 n2=28
Np1 b a vdd vdd pmos_lvt l=20n nfin={n1} asej={9.18e-16*(floor(ceil((n1)/12)/2)+1)*(n1)/ceil((n1)/12)} adej={9.18e-16*ceil(ceil((n1)/12)/2)*(n1)/ceil((n1)/12)} psej={6.8e-08*(floor(ceil((n1)/12)/2)+1)+2.7e-08*(2-(ceil((n1)/12)-2*floor(ceil((n1)/12)/2)))*(n1)/ceil((n1)/12)} pdej={6.8e-08*ceil(ceil((n1)/12)/2)+2.7e-08*(ceil((n1)/12)-2*floor(ceil((n1)/12)/2))*(n1)/ceil((n1)/12)}
Nn1 b a vss vss nmos_lvt l=20n nfin={n1} asej={9.18e-16*(floor(ceil((n1)/12)/2)+1)*(n1)/ceil((n1)/12)} adej={9.18e-16*ceil(ceil((n1)/12)/2)*(n1)/ceil((n1)/12)} psej={6.8e-08*(floor(ceil((n1)/12)/2)+1)+2.7e-08*(2-(ceil((n1)/12)-2*floor(ceil((n1)/12)/2)))*(n1)/ceil((n1)/12)} pdej={6.8e-08*ceil(ceil((n1)/12)/2)+2.7e-08*(ceil((n1)/12)-2*floor(ceil((n1)/12)/2))*(n1)/ceil((n1)/12)}
Np2 y b vdd vdd pmos_lvt l=20n nfin={n2} asej={9.18e-16*(floor(ceil((n2)/12)/2)+1)*(n2)/ceil((n2)/12)} adej={9.18e-16*ceil(ceil((n2)/12)/2)*(n2)/ceil((n2)/12)} psej={6.8e-08*(floor(ceil((n2)/12)/2)+1)+2.7e-08*(2-(ceil((n2)/12)-2*floor(ceil((n2)/12)/2)))*(n2)/ceil((n2)/12)} pdej={6.8e-08*ceil(ceil((n2)/12)/2)+2.7e-08*(ceil((n2)/12)-2*floor(ceil((n2)/12)/2))*(n2)/ceil((n2)/12)}
Nn2 y b vss vss nmos_lvt l=20n nfin={n2} asej={9.18e-16*(floor(ceil((n2)/12)/2)+1)*(n2)/ceil((n2)/12)} adej={9.18e-16*ceil(ceil((n2)/12)/2)*(n2)/ceil((n2)/12)} psej={6.8e-08*(floor(ceil((n2)/12)/2)+1)+2.7e-08*(2-(ceil((n2)/12)-2*floor(ceil((n2)/12)/2)))*(n2)/ceil((n2)/12)} pdej={6.8e-08*ceil(ceil((n2)/12)/2)+2.7e-08*(ceil((n2)/12)-2*floor(ceil((n2)/12)/2))*(n2)/ceil((n2)/12)}
Cb b vss {1f*wload}
.ends tx_clkbuf_chain
.subckt tx_clkbuf_pulse ckr ckf p vdd vss
Nn1 pb ckr n1 vss nmos_lvt l=20n nfin=6 asej=2.754e-15 adej=5.508e-15 psej=3.4e-08 pdej=2.3e-07
Nn2 n1 ckf vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=2.754e-15 psej=2.3e-07 pdej=3.4e-08
Np1 pb ckr vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Np2 pb ckf vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nn3 p pb vss vss nmos_lvt l=20n nfin=12 asej=1.1016e-14 adej=1.1016e-14 psej=3.92e-07 pdej=3.92e-07
Np3 p pb vdd vdd pmos_lvt l=20n nfin=12 asej=1.1016e-14 adej=1.1016e-14 psej=3.92e-07 pdej=3.92e-07
Cpb pb vss {1f*wload}
.ends tx_clkbuf_pulse
.subckt tx_clkbuf ck0i ck90i ck180i ck270i ck0 ck90 ck180 ck270 p0 p1 p2 p3 vdd vss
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
* pulses: p(k) = ck(k) AND ck(k-1), rising with ck(k), falling with ck(k-1)
XP0 ck0 ck270 p0 vdd vss tx_clkbuf_pulse
XP1 ck90 ck0 p1 vdd vss tx_clkbuf_pulse
XP2 ck180 ck90 p2 vdd vss tx_clkbuf_pulse
XP3 ck270 ck180 p3 vdd vss tx_clkbuf_pulse
Cp0 p0 vss {1f*wload}
Cp1 p1 vss {1f*wload}
Cp2 p2 vss {1f*wload}
Cp3 p3 vss {1f*wload}
.ends tx_clkbuf
