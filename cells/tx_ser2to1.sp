* tx_ser2to1: 2:1 stage of the transmitter. 8 PAM4 symbols (16 bits) a 1.75 GHz cycle in, 4 symbols (8 bits) a
* 3.5 GHz cycle out, retimed by flops on ck0; divides ck0 by two into ck1g75, the half-word clock of the logic.
* Junction terms (asej adej psej pdej) written by tools/junctions.py, rule in docs/interfaces.md (Junction areas).
* Ports: d0..d15 ck0 ck180 q0..q7 ck1g75 rst vdd vss (symbol k: msb d(2k), lsb d(2k+1); output symbol m: msb q(2m),
* lsb q(2m+1); output symbol 0 goes on the line first).
*
* Topology
*   div: master-slave flop on ck0 (ck180 as its complement) with d = not e; e = the divider state, ck1g75 = e
*     through two inverters. Asynchronous reset: the master's output is nand(a, rstb) and the slave's is
*     nor(c, rst), so rst high forces e = 0 and the master output to the "next e = 0" state; when rst falls in
*     either ck0 phase, e stays 0 until the next ck0 rising edge, which sets it to 1 (ck1g75 rises).
*   sel = e, selb = not e (buffers for the 16 transmission gates of the latches and 16 of the muxes).
*   lat (x8): d(j+8) through a latch transparent while sel is low; it closes when sel rises (just after the ck0
*     edge that raises ck1g75) and holds the upper half for the next edge.
*   mux (x8): transmission gates; m(j) = d(j) while sel is low, the latched d(j+8) while sel is high.
*   ff (x8): master-slave transmission-gate flops on ck0/ck180, static (clocked-inverter keepers), q = m sampled at
*     ck0 rising, driven out through two inverters (1/1 then 3/3).
* Timing (R1 = the first ck0 rising edge after rst falls; R(k+1) = R(k) + 285.7 ps):
*   ck1g75 rises after R1, R3, R5, ... and falls after R2, R4, ...; the logic launches a word after each fall.
*   At each ck1g75 rising edge R(2n+1) (sel low before it) the flops take d0..d7 straight from the inputs: q0..q7 =
*   symbols 0..3 of the word launched after R(2n). At the next edge R(2n+2) (sel high) they take the latched
*   d8..d15: symbols 4..7. So the ck0 edge that raises ck1g75 is the one that first shows d0..d7 on q, and the
*   next ck0 edge (ck1g75 falling) shows d8..d15. After reset, R1 itself puts out d0..d7 of the word that is on
*   the inputs during reset, R2 its d8..d15, and the first launched word appears at R3.
*   Capture window (design-work runs of benches/tx_ser2to1.sp with every word's d0..d7 or d8..d15 launched from
*   100 ohm sources at one offset from R(2n), shifted until bits failed; 2026-12-23, schematic with junction areas
*   and wire loads; mid-rail crossings at the pins; tt / ss / ff): d0..d7 must cross at least 22.4 / 28.9 / 16.9 ps
*   before R(2n+1) and may cross up to 16.5 / 19.5 / 13.4 ps before R(2n-1) without being taken there (the flops'
*   set-up time); d8..d15 may cross up to 18.1 / 23.1 / 14.1 ps after R(2n+1) (the latch closes when sel rises) and
*   no sooner than 29.0 / 36.5 / 24.0 ps after R(2n-1). The logic's flops (benches/make_tx_ser2to1.py) change d
*   113 to 118 ps (tt), 152 to 163 ps (ss) and 88 to 91 ps (ff) after R(2n): set-up slack 145 / 94 / 178 ps, hold
*   slack 369 / 402 / 349 ps (run below).
*   Hold of the flops at R(2n+2): the mux changes only after e, then sel, have switched (clock-to-e plus an
*   inverter after the same ck0 edge, about 20 ps or more).
* Sizes (all lvt: an lvt inverter's FO4 delay is about 4 ps at tt, so every stage has many times its delay in
*   slack; slvt would only leak more):
*   transmission gates, keepers, latch inverters 1/1; flop inverters 2/2: minimum sizes, which keep the clock
*   load of nine flops at about 2.1 fF a phase with the 1 fF of wire.
*   flop output: 1/1 then 3/3: drives one tx_therm_enc input (inverter 4/4 and a transmission gate, about 1 fF with
*   its wire). The extra inverter holds clock-to-q at about 20 ps at ff, so that q through tx_therm_enc (7 ps at ff)
*   reaches tx_ser4to1 more than 20 ps after ck0, as the tx_ser4to1 input contract wants (a single 3/3 output
*   inverter gave 14.1 ps at ff, local run).
*   divider: nand pmos 1 parallel / nmos 2+2, nor pmos 4+4 / nmos 2 parallel: e drives four inverter inputs.
*   sel and selb inverters 3/3: each drives 16 transmission-gate and keeper gates (about 1.5 fF).
*   ck1g75: 2/2 then 4/4, to drive the logic's clock input (the INVx1 of its 16:8 stage behind 1 fF of wire: 0.93 fC
*     a rising edge at tt, 1.33 fF as charge over vdd, run below).
* Wire loads: {0.15f*wload} on each internal net, the series-stack nodes included (docs/failures/lane-time-step.md),
* {1f*wload} on the clock nets ck0, ck180 and ck1g75.
* Run: benches/tx_ser2to1.sp (rst release, 11 PRBS7 words, 168 output bits checked; d0..d15 launched by the logic's
*   flops, kit DFFASRHQNx1 behind its INVx1 on ck1g75, on ck1g75's falling edge; the supplies ramped from 0 V over
*   the first 200 ps, rst high); signoff sim tx_ser2to1 of the work tree, 2026-12-23, schematic with junction areas and wire
*   loads:
*   tt_0p70V_25C: clock-to-q 28.9 to 29.6 ps; ck1g75 rises 36.5 ps after R1 (ck0 edge number 1) and falls 40.6 ps
*     after its ck0 edge; 0 errors in 168 bits; 28.8 uW from vdd plus 2.17 / 2.14 fF on ck0 / ck180 (7.4 uW as
*     C vdd^2 f); hand-over: d changes 112.7 to 118.1 ps after R(2n) (the logic's clock-to-q 72.4 to 77.8 ps from
*     ck1g75 falling), set-up slack 145.2 ps (d8..d15: 185.8), hold slack 369.4 ps (d0..d7: 415.0); ck1g75 gives
*     the logic 0.93 fC a rising edge.
*   ss_0p665V_100C: clock-to-q 37.1 to 39.1 ps; ck1g75 +47.5 / +54.2 ps; 0 errors in 168 bits; 25.8 uW, 2.05 / 2.02
*     fF (6.3 uW); hand-over: d 151.9 to 163.0 ps after R(2n) (clock-to-q 98.0 to 109.1 ps), set-up slack 93.8 ps
*     (d8..d15: 146.2), hold slack 402.5 ps (d0..d7: 457.1); 0.86 fC a rising edge.
*   ff_0p735V_0C: clock-to-q 23.6 to 23.8 ps; ck1g75 +29.5 / +32.5 ps; 0 errors in 168 bits; 34.2 uW, 2.33 / 2.30
*     fF (8.7 uW); hand-over: d 87.8 to 90.8 ps after R(2n) (clock-to-q 55.5 to 58.6 ps), set-up slack 178.0 ps
*     (d8..d15: 209.1), hold slack 349.5 ps (d0..d7: 386.9); 1.01 fC a rising edge. (This corner runs since the
*     supplies ramp from 0 V: docs/failures/tx_ser2to1-ff-operating-point.md.)
* flop: master transparent while ck low, slave while ck high; q = d sampled at ck rising; ckb = ck180
.subckt tx_ser2to1_ff d ck ckb q vdd vss
Nm1 d ckb x1 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nm2 d ck x1 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nm3 y1 x1 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nm4 y1 x1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nm5 k1 y1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Nm6 x1 ck k1 vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Nm7 k2 y1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Nm8 x1 ckb k2 vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Ns1 y1 ck x2 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ns2 y1 ckb x2 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ns3 y2 x2 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ns4 y2 x2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ns5 k3 y2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Ns6 x2 ckb k3 vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Ns7 k4 y2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Ns8 x2 ck k4 vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
No1 y3 y2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
No2 y3 y2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
No3 q y3 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
No4 q y3 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Cw1 x1 vss {0.15f*wload}
Cw2 y1 vss {0.15f*wload}
Cw3 x2 vss {0.15f*wload}
Cw4 y2 vss {0.15f*wload}
Cw5 y3 vss {0.15f*wload}
Cw6 q vss {0.15f*wload}
Cw7 k1 vss {0.15f*wload}
Cw8 k2 vss {0.15f*wload}
Cw9 k3 vss {0.15f*wload}
Cw10 k4 vss {0.15f*wload}
.ends
* latch for the upper half: transparent while sel low (selb high), true output l
.subckt tx_ser2to1_lat d sel selb l vdd vss
Nt1 d selb x vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nt2 d sel x vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ni1 y x vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ni2 y x vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nk1 k1 y vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Nk2 x sel k1 vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Nk3 k2 y vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Nk4 x selb k2 vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Ni3 l y vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ni4 l y vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cw1 x vss {0.15f*wload}
Cw2 y vss {0.15f*wload}
Cw3 l vss {0.15f*wload}
Cw4 k1 vss {0.15f*wload}
Cw5 k2 vss {0.15f*wload}
.ends
* 2:1 transmission-gate mux: m = a while sel low, b while sel high
.subckt tx_ser2to1_mux a b sel selb m vdd vss
Na1 a selb m vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Na2 a sel m vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nb1 b sel m vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nb2 b selb m vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cw1 m vss {0.15f*wload}
.ends
* divide-by-two flop with asynchronous reset (e = 0 while rst high)
.subckt tx_ser2to1_div ck ckb rst rstb e vdd vss
* dn = next state = not e
Nd1 dn e vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nd2 dn e vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* master: a = dn while ck low; m = nand(a, rstb)
Nm1 dn ckb a vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nm2 dn ck a vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nm3 m a n1 vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=3.4e-08 pdej=1.22e-07
Nm4 n1 rstb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08
Nm5 m a vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nm6 m rstb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nm7 k1 m vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Nm8 a ck k1 vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Nm9 k2 m vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Nm10 a ckb k2 vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
* slave: c = m while ck high; e = nor(c, rst)
Ns1 m ck c vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ns2 m ckb c vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ns3 e c vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ns4 e rst vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ns5 e c n2 vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=3.4e-08 pdej=1.76e-07
Ns6 n2 rst vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=1.76e-07 pdej=3.4e-08
Ns7 k3 e vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Ns8 c ckb k3 vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Ns9 k4 e vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Ns10 c ck k4 vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Cw1 dn vss {0.15f*wload}
Cw2 a vss {0.15f*wload}
Cw3 m vss {0.15f*wload}
Cw4 c vss {0.15f*wload}
Cw5 e vss {0.15f*wload}
Cw6 n1 vss {0.15f*wload}
Cw7 n2 vss {0.15f*wload}
Cw8 k1 vss {0.15f*wload}
Cw9 k2 vss {0.15f*wload}
Cw10 k3 vss {0.15f*wload}
Cw11 k4 vss {0.15f*wload}
.ends
.subckt tx_ser2to1 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck0 ck180
+ q0 q1 q2 q3 q4 q5 q6 q7 ck1g75 rst vdd vss
Nr1 rstb rst vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nr2 rstb rst vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Xdiv ck0 ck180 rst rstb e vdd vss tx_ser2to1_div
* select buffers: selb = not e, sel = e
Nsb1 selb e vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nsb2 selb e vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nsl1 sel selb vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nsl2 sel selb vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
* half-word clock out: two inverters
Nh1 hb e vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nh2 hb e vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nh3 ck1g75 hb vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nh4 ck1g75 hb vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Xl0 d8 sel selb l0 vdd vss tx_ser2to1_lat
Xm0 d0 l0 sel selb m0 vdd vss tx_ser2to1_mux
Xf0 m0 ck0 ck180 q0 vdd vss tx_ser2to1_ff
Xl1 d9 sel selb l1 vdd vss tx_ser2to1_lat
Xm1 d1 l1 sel selb m1 vdd vss tx_ser2to1_mux
Xf1 m1 ck0 ck180 q1 vdd vss tx_ser2to1_ff
Xl2 d10 sel selb l2 vdd vss tx_ser2to1_lat
Xm2 d2 l2 sel selb m2 vdd vss tx_ser2to1_mux
Xf2 m2 ck0 ck180 q2 vdd vss tx_ser2to1_ff
Xl3 d11 sel selb l3 vdd vss tx_ser2to1_lat
Xm3 d3 l3 sel selb m3 vdd vss tx_ser2to1_mux
Xf3 m3 ck0 ck180 q3 vdd vss tx_ser2to1_ff
Xl4 d12 sel selb l4 vdd vss tx_ser2to1_lat
Xm4 d4 l4 sel selb m4 vdd vss tx_ser2to1_mux
Xf4 m4 ck0 ck180 q4 vdd vss tx_ser2to1_ff
Xl5 d13 sel selb l5 vdd vss tx_ser2to1_lat
Xm5 d5 l5 sel selb m5 vdd vss tx_ser2to1_mux
Xf5 m5 ck0 ck180 q5 vdd vss tx_ser2to1_ff
Xl6 d14 sel selb l6 vdd vss tx_ser2to1_lat
Xm6 d6 l6 sel selb m6 vdd vss tx_ser2to1_mux
Xf6 m6 ck0 ck180 q6 vdd vss tx_ser2to1_ff
Xl7 d15 sel selb l7 vdd vss tx_ser2to1_lat
Xm7 d7 l7 sel selb m7 vdd vss tx_ser2to1_mux
Xf7 m7 ck0 ck180 q7 vdd vss tx_ser2to1_ff
Cw1 rstb vss {0.15f*wload}
Cw2 sel vss {0.15f*wload}
Cw3 selb vss {0.15f*wload}
Cw4 hb vss {0.15f*wload}
Cw5 ck1g75 vss {1f*wload}
Cc1 ck0 vss {1f*wload}
Cc2 ck180 vss {1f*wload}
.ends
