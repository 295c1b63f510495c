* tx_ser4to1: quarter-rate 4:1 serialiser of one driver branch: four bits a T3.5 (285.7 ps) in, 14 GS/s out on
* quadrature 3.5 GHz clocks (ck90 rises 1 UI = 71.43 ps after ck0, ck180 2 UI, ck270 3 UI; each high for 2 UI).
* Junction terms (asej adej psej pdej) written by tools/junctions.py, rule in docs/interfaces.md (Junction areas).
* Ports: d0 d1 d2 d3 ck0 ck90 ck180 ck270 q vdd vss. q sends d0, d1, d2, d3 in that order, true polarity.
*
* Times below count from the ck0 rising edge after which d0..d3 change (t = 0); inputs change 20..100 ps (up to
* 1.4 UI) and hold to 305.7 ps (4.28 UI).
* Topology
*   lat: static latch, transparent while ck is high: transmission gate (ckb = the opposite phase) into node x,
*     inverter x -> qb (output, inverted), clocked-inverter keeper qb -> x while ck is low.
*   First rank: all four inputs into latches on ck90 (transparent 1..3 UI). They close at 3 UI = 214 ps, 114 ps
*     after the latest input change and 91 ps before the earliest next one: the middle of the input's stable time.
*   Retiming chains, one more latch for each later bit, each on the next phase: d1: ck90 -> ck180; d2: ck90 ->
*     ck180 -> ck270; d3: ck90 -> ck180 -> ck270 -> ck0. A latch closing at c UI holds its bit from about c - 2 UI
*     to c + 2 UI; the last latch of bit k closes at c = 3 + k UI.
*   Polarity: a0 and c2 (odd chains) carry the inverted bit; b1 and e3 get one inverter each, so all four mux
*     inputs carry the inverted bit.
*   Mux: four tri-state inverters onto node m. Input k conducts while the two phases that bound its 1 UI window
*     are high (nmos stack) and the two opposite phases are low (pmos stack): d0 in 3..4 UI (ck180 ck270 / ck0
*     ck90), d1 in 4..5 (ck270 ck0 / ck90 ck180), d2 in 5..6 (ck0 ck90 / ck180 ck270), d3 in 6..7 (ck90 ck180 /
*     ck270 ck0). In each stack the data device sits at the rail, the clock that closes the window in the middle
*     and the clock that opens it next to m, so the inner nodes are charged before the window opens. Between two
*     windows one stack turns off as the next turns on on the same edge pair, so m is always driven: a repeated
*     bit gives no glitch. m -> inverter (mb) -> inverter -> q.
* Timing margins
*   Bit k is selected from 3 + k to 4 + k UI and its source latch closes at 3 + k UI: it is stable from about
*     2 UI before its window opens (d0: from the latest input, 100 ps + latch delay, 1.6 UI before) to 1 UI plus a
*     latch delay after it closes, so the mux never sees a bit change inside its window.
*   Input window: local runs of this bench with every word launched at one delay after ck0 had no bit error for
*     launches from -70 to +200 ps at ss_0p665V_100C and ff_0p735V_0C (+205 ps failed at ss, +212 ps at ff; -70
*     and +200 ps passed again with the corners' rscale and cscale): the contract's 20..100 ps sits with about
*     90 ps of room on each side. (Measured with the earlier output stage; the latches and the mux that set the
*     window are unchanged.)
*   Latency: q shows d0 from 3 UI + tmux after t = 0 (the ck270 rising edge that opens window 0), tmux = 19.4 ps at
*     tt; d1, d2, d3 follow one UI each. The same edge count holds at every corner; only tmux moves.
* Sizes (all lvt: an lvt inverter's FO4 delay is about 4 ps at tt against 3.3 ps for slvt and 5.5 ps for rvt,
*   local run; with lvt the slow corner keeps the margins above and 5 ps edges at q, so slvt would only leak more):
*   latches: transmission gate 1/1, inverter 2/2, keeper 1/1; chain inverters 2/2. Every latch has more than 1 UI
*     of slack, so minimum gates keep the clock load low (0.5 to 0.9 fF of gate a phase plus 1 fF of wire).
*   tri-state stacks 3/3/3: m carries four stacks' drains and the first buffer; 4 pmos / 3 nmos or 3 pmos / 4 nmos
*     fins moved the UI widths by about 4 ps either way (local runs at tt), 3/3 kept them balanced.
*   output stage, sized for the next block's real input: q drives one tx_driver branch input, the first inverter of
*     that branch's pre-driver chain, nfin 1/1 for mu0..mu2 and md1, 2/2 for md0 (the worst): 0.23 fF of gate with
*     its Miller charge for md0 (an lvt inverter takes 0.116 fF an nfin, local run at tt), 0.38 fF with q's own
*     0.15 fF of wire. Output inverter pmos 2 / nmos 2, the size of md0's input inverter: fan-out about 1.7, 20-80 %
*     edges of 3 ps at tt and 5 ps at ss; 1/1 (fan-out 3) gave 5.8 ps rises and a 0.5 ps worse high/low balance
*     (local run at tt). An earlier cut had pmos 8 / nmos 6 for a branch input taken as 4.7 fF, twelve times the real
*     one (docs/failures/tx_ser4to1-output-stage-load.md).
*   first buffer (m -> mb) nmos 5 / pmos 3: its N/P ratio trims the rise/fall balance of the chain (a high UI starts
*     on a pmos stack and ends on an nmos stack). With the 2/2 output stage, mb at 2/2 made the high UIs 5.2 ps
*     shorter than the low ones, 3/2 1.0 ps, 4/3 2.7 ps, 5/3 0.4 ps (local runs at tt). Its 8 gate fins keep m's load
*     (beside the four stacks' drains) near that of the earlier 4/5.
* Wire loads: {0.15f*wload} on each internal net, {1f*wload} on each of the four clock nets; none on series-stack
*   nodes (shared diffusion).
* The figures of this run were taken before the series-stack nodes carried {0.15f*wload} (docs/failures/
* lane-time-step.md); with those capacitors the same bench gave UI widths of 68.5 to 74.4 ps at tt, 65.0 to 77.7 ps
* at ss and 70.2 to 74.0 ps at ff (docs/failures/tx_ser4to1-stack-node-load.md); the rest was not rerun.
* Run: benches/tx_ser4to1.sp (1010 and 0101 sections, 48 UI of PRBS7, 88 bits checked; q loaded by a replica of
*   tx_driver's md0 pre-driver chain, inverters nfin 2, 8, 24).
*   tt_0p70V_25C (signoff sim of fd383da): latency 241.3 ps (3 UI + 27.0 ps) from ck0 to the start of d0;
*     UI widths 66.9 to 75.8 ps (high mean 69.8, low mean 73.3); 20-80 % rise 4.5 ps, fall 4.0 ps; 0 errors in
*     88 bits; 13.7 uW from vdd; clock load 1.62 fF (ck0, ck180) and 1.89 fF (ck90, ck270), 12.0 uW as C vdd^2 f.
*     Without the junction terms, with the stack-node wire: latency 233.7 ps, UI widths 68.5 to 74.4 ps (high 70.9,
*     low 72.1), rise 3.5 ps, fall 3.1 ps, 10.5 uW. The junctions widen the high/low imbalance that mb's 5/3 ratio
*     trims (1.2 ps to 3.5 ps at tt); mb was not retrimmed.
*   The ss and ff figures below are from before the junction terms and the stack-node wire, not rerun.
*   ss_0p665V_100C: latency 239.3 ps, UI widths 69.4 to 73.4 ps (high 70.0, low 72.9), rise 4.8 ps, fall 4.0 ps,
*     0 errors.
*   ff_0p735V_0C: latency 230.5 ps, UI widths 70.9 to 72.3 ps (high 71.9, low 71.0), rise 2.7 ps, fall 2.5 ps,
*     0 errors.
*   Rerun of ss and ff (signoff sim of the bench on 1305b4e, cell unchanged, junction terms and stack-node wire in):
*     ss latency 250.6 ps (tmux 36.3 ps), UI widths 60.2 to 81.9 ps (high 64.7, low 78.4), rise 6.5 ps, fall 5.4 ps;
*     ff latency 235.7 ps (tmux 21.4 ps), UI widths 69.6 to 74.0 ps (high 71.7, low 71.4), rise 3.5, fall 3.2 ps;
*     0 errors at both; tt as above (tmux 27.0 ps, not 19.4). The bench's PRBS7 edge figures: see its header.
* latch: transparent while ck high (ckb = complementary phase), inverting output qb
.subckt tx_ser4to1_lat d ck ckb qb vdd vss
Nt1 d ck x vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nt2 d ckb x vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ni1 qb x vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ni2 qb x vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nk1 k1 qb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Nk2 x ckb k1 vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Nk3 k2 qb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Nk4 x ck k2 vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Cx x vss {0.15f*wload}
Cq qb vss {0.15f*wload}
Ck1 k1 vss {0.15f*wload}
Ck2 k2 vss {0.15f*wload}
.ends
.subckt tx_ser4to1_inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Np y a vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Cy y vss {0.15f*wload}
.ends
* tri-state inverter: drives m with not(a) while (ca and cb) high, i.e. pa and pb low
* ca: closing clock (middle), cb: opening clock (next to the output)
.subckt tx_ser4to1_tri a ca cb pa pb m vdd vss
Nn1 n1 a vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=1.377e-15 psej=1.49e-07 pdej=3.4e-08
Nn2 n2 ca n1 vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=3.4e-08 pdej=3.4e-08
Nn3 m cb n2 vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=3.4e-08 pdej=1.49e-07
Np1 p1 a vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=1.377e-15 psej=1.49e-07 pdej=3.4e-08
Np2 p2 pa p1 vdd pmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=3.4e-08 pdej=3.4e-08
Np3 m pb p2 vdd pmos_lvt l=20n nfin=3 asej=1.377e-15 adej=2.754e-15 psej=3.4e-08 pdej=1.49e-07
Cn1 n1 vss {0.15f*wload}
Cn2 n2 vss {0.15f*wload}
Cp1 p1 vss {0.15f*wload}
Cp2 p2 vss {0.15f*wload}
.ends
.subckt tx_ser4to1 d0 d1 d2 d3 ck0 ck90 ck180 ck270 q vdd vss
* first rank: all four inputs on ck90 latches (transparent 1..3 UI after ck0 rises)
Xa0 d0 ck90 ck270 a0 vdd vss tx_ser4to1_lat
Xa1 d1 ck90 ck270 a1 vdd vss tx_ser4to1_lat
Xa2 d2 ck90 ck270 a2 vdd vss tx_ser4to1_lat
Xa3 d3 ck90 ck270 a3 vdd vss tx_ser4to1_lat
Xb1 a1 ck180 ck0 b1 vdd vss tx_ser4to1_lat
Xb2 a2 ck180 ck0 b2 vdd vss tx_ser4to1_lat
Xb3 a3 ck180 ck0 b3 vdd vss tx_ser4to1_lat
Xc2 b2 ck270 ck90 c2 vdd vss tx_ser4to1_lat
Xc3 b3 ck270 ck90 c3 vdd vss tx_ser4to1_lat
Xe3 c3 ck0 ck180 e3 vdd vss tx_ser4to1_lat
* polarity: a0, c2 carry the inverted bit; b1, e3 the true bit -> invert those two
Xi1 b1 b1n vdd vss tx_ser4to1_inv
Xi3 e3 e3n vdd vss tx_ser4to1_inv
* mux: window k selected by AND of two adjacent phases
Xm0 a0  ck180 ck270 ck0   ck90  m vdd vss tx_ser4to1_tri
Xm1 b1n ck270 ck0   ck90  ck180 m vdd vss tx_ser4to1_tri
Xm2 c2  ck0   ck90  ck180 ck270 m vdd vss tx_ser4to1_tri
Xm3 e3n ck90  ck180 ck270 ck0   m vdd vss tx_ser4to1_tri
* the mux inputs carry the inverted bits, so m carries the true bit; mb, then q (true polarity)
Nb1 mb m vss vss nmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07
Nb2 mb m vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nb3 q mb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nb4 q mb vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Cm m vss {0.15f*wload}
Cmb mb vss {0.15f*wload}
Cq q vss {0.15f*wload}
Cc0 ck0 vss {1f*wload}
Cc1 ck90 vss {1f*wload}
Cc2 ck180 vss {1f*wload}
Cc3 ck270 vss {1f*wload}
.ends
