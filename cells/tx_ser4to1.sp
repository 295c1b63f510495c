* tx_ser4to1: quarter-rate 4:1 serialiser of one driver branch: four bits a T3.5 (285.7 ps) in, 14 GS/s out on
* quadrature 3.5 GHz clocks (ck90 rises 1 UI = 71.43 ps after ck0, ck180 2 UI, ck270 3 UI; each high for 2 UI) and
* the four 25 % pulses p0..p3 that tx_clkbuf makes from them (pk high in UI slot k: p0 = ck270 AND ck0, 0..1 UI;
* p1 = ck0 AND ck90, 1..2; p2 = ck90 AND ck180, 2..3; p3 = ck180 AND ck270, 3..4).
* Junction terms (asej adej psej pdej) written by tools/junctions.py, rule in docs/interfaces.md (Junction areas).
* Ports: d0 d1 d2 d3 ck0 ck90 ck180 ck270 p0 p1 p2 p3 q qb vdd vss. q sends d0, d1, d2, d3 in that order, true
* polarity; qb is its complement through a path of the same stages (not an inverter after q), for the pull-up
* branches' PMOS gate path (tx_driver takes their NMOS gate path from q). A pull-down branch leaves qb unloaded.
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
*     to c + 2 UI; the last latch of bit k closes at c = 3 + k UI. (Unchanged from the tri-state cut.)
*   Polarity: a0 and c2 carry the inverted bit, b1 and e3 the true bit; one inverter each (t0, f1, t2, f3) gives
*     every bit in both polarities.
*   Mux, fully static, three gates deep on each side, every node driven in every phase:
*     stage 1, sel = NAND2(bit, pulse), one for each bit and each polarity: d0 on p3 (slot 3 = 3..4 UI), d1 on p0
*       (4..5), d2 on p1 (5..6), d3 on p2 (6..7); low only while its pulse is high and its bit is 1;
*     stage 2, nd2 = NAND2 of the two sels of slots 0 and 2 (d1, d3) or of slots 1 and 3 (d2, d0): one gate never
*       holds two adjacent windows, so at each boundary one nd2 hands over to the other at stage 3;
*     stage 3, NOR2 of the two nd2: q from the inverted-bit half (its output is high when the selected bit is 1),
*       qb from the true-bit half. q and qb each go through sel, nd2 and NOR2 from the same pulse edge.
*   Edges: a rising q starts at the falling pulse edge that closes a 0-window (sel rises, nd2 falls, NOR2 rises), a
*     falling q at the rising pulse edge that opens a 0-window (sel falls, nd2 rises, NOR2 falls); in tx_clkbuf p(k)
*     falls where p(k+1) rises (within 0.6 to 1.7 ps, its bench), so both sit on the slot boundary.
*   Stack order and stack nodes: in sel the data device sits next to the output and the pulse device at vss, so the
*     pulse pulls the inner node to vss in every period and, with bit 1, the data device (on from about 2 UI before
*     the window) ties it to the output: its charge at the window's opening depends on the bit in that window only,
*     never on the data of four UIs before (the tri-state stacks of the earlier cut floated with it:
*     docs/failures/tx_ser4to1-pattern-memory.md). nd2's nmos and NOR2's pmos are each two mirrored stacks (a over
*     b beside b over a), so each input has one stack with it at the rail and one with it at the output: the edge of
*     a slot-0 window is the edge of a slot-2 window, and the same for slots 1 and 3. Stack nodes carry the
*     capacitance of their shared diffusion (the junction terms above: 4.59e-16 m2 and 34 nm of sidewall a fin
*     from each of the two devices), no wire: a diffusion shared by two gates in series has no contact and no wire.
*     (With those nodes, a design-work copy of this bench ran at tt and ff with the lane's 2 ps maximum step and
*     Gear, 0 errors.)
* Timing margins
*   Bit k is selected from 3 + k to 4 + k UI and its source latch closes at 3 + k UI: it is stable from about 2 UI
*     before its window opens (d0: from the latest input, 100 ps + latch delay, 1.6 UI before) to 1 UI plus a latch
*     delay after it closes, so a sel input never changes while its pulse is high.
*   Latency: q shows d0 from 3 UI + tmux after t = 0 (the ck270 edge that raises p3 and opens window 0); d1, d2, d3
*     follow one UI each. The edge count is that of the tri-state cut; tmux now holds tx_clkbuf's pulse gate
*     (NAND2 and inverter, about 21 ps at tt from ck270 to p3) and the three mux stages: tmux = 48.8 ps at tt,
*     66.7 at ss, 37.9 at ff (the tri-state cut: 27.0 / 36.3 / 21.4 ps), so the data leave about 16 to 30 ps
*     later than before.
* Sizes (all lvt: an lvt inverter's FO4 delay is about 4 ps at tt against 3.3 ps for slvt and 5.5 ps for rvt,
*   local run; lvt keeps every figure below within its aim at ss, so slvt would only leak more):
*   latches: transmission gate 1/1, inverter 2/2, keeper 1/1 (unchanged): every latch has more than 1 UI of slack.
*   polarity inverters 1/1: their bits settle at least 1.6 UI before the window; minimum gates.
*   sel: nmos 2 + 2 in series, pmos 1 and 1: the series pull-down about as strong as one 1-fin pmos (lvt pmos and
*     nmos are about equal a fin), so sel's two edges, on the two paths above, are about equally fast; each pulse pin
*     takes 2 sel gates (3 gate fins each) and 1 fF of wire: 1.17 fF at ss (the bench's clock_load_p figures).
*   nd2: nmos two mirrored stacks of 1 + 1, pmos 1 and 1, the same ratio as sel; it drives one NOR2 input
*     (2 + 2 + 2 gate fins) and 0.15 fF.
*   NOR2: nmos 2 and 2, pmos two mirrored stacks of 2 + 2 (a pull-up of two 2-fin stacks, about the 2-fin
*     pull-down), the drive of the tri-state cut's 2/2 output inverter. q's load: tx_driver md0's first pre-driver
*     inverter, nfin 2/2 (0.23 fF; an lvt inverter's input takes 0.116 fF an nfin) and 0.15 fF of wire, with q's own
*     0.15 fF; qb's a mu branch's first inverter of its PMOS gate path, nfin 1/1, and the same wires. Edges 20-80 %
*     7.4 / 7.4 ps at tt, 10.6 / 10.2 ps at ss (the bench's rise_20_80 / fall_20_80).
*   Balance: with these ratios, rising less falling edge -0.36 ps at ss (the run below). Larger stages for sharper
*     edges (nd2 2 + 2 / 2, NOR2 3 or 4, sel 3 + 3) moved that balance by -11 to +5 ps a fin step; none kept it within
*     1 ps (docs/failures/tx_ser4to1-larger-mux-stages.md).
* Wire loads: {0.15f*wload} on each internal net (latch x and qb, polarity inverters, sel, nd2, q, qb), {1f*wload} on
*   each of the four clock pins and the four pulse pins; none on series-stack nodes (shared diffusion, above).
* Cost against the tri-state cut (cells/tx_ser4to1.sp of f947f04): 156 devices instead of 112 (the same 80 latch
*   devices; 8 + 32 + 24 + 12 for polarity inverters, sel, nd2 and NOR2 instead of 4 + 24 + 4 for inverters,
*   tri-state stacks and output buffer); eight clock and pulse pins instead of four, 10.6 fF of clock and pulse
*   load a serialiser at tt against 7.0 fF (1.62 / 1.89 fF on four phases); 18.5 uW from vdd at tt and 16.2 uW at
*   ss against 13.7 and 11.9 uW (the earlier bench's 88 bits, not like for like), and the pulses' drive in
*   tx_clkbuf, about 73 uW at tt for the five serialisers (its header).
* Run: benches/tx_ser4to1.sp, generated by benches/make_tx_ser4to1.py (quadrature sources through 100 ohm into
*   tx_clkbuf, which also drives four more tx_ser4to1 and a running tx_ser2to1; 1010 x2, 0101 x2 and 132 UI of PRBS7,
*   65 edges; q into a replica of md0's pre-driver chain, nfin 2, 8, 24, qb into a mu branch's first inverter 1/1).
*   Schematic with junction areas and wire loads: signoff sim tx_ser4to1 of the work tree, 2026-12-23, each corner:
*   tt_0p70V_25C: latency 263.1 ps (3 UI + 48.8 ps; qb 263.0 ps); PRBS single UIs 70.86 to 72.00 ps, edge spread 0.60
*     ps (rise 0.09, fall 0.22), rise less fall -0.47 ps, high / low UI means 71.66 / 71.19 ps; qb spread 0.54 ps, qb
*     less q -0.54 ps (at most 1.13); 1010/0101 widths 70.88 to 71.98 ps; 20-80 % rise 7.4 ps, fall 7.4 ps; 0 + 0
*     errors in 156 bits of q and of qb, 0 of 65 edges misplaced; 18.5 uW from vdd; clock load 1.27 to 1.39 fF a
*     phase, 1.30 to 1.32 fF a pulse, 18.1 uW as C vdd^2 f; launches 27.1 to 97.1 ps after ck0; tx_clkbuf 195.9 uW for
*     the five serialisers.
*   ss_0p665V_100C: latency 281.0 ps (3 UI + 66.7 ps; qb 280.6 ps); PRBS single UIs 70.92 to 71.91 ps, edge spread
*     0.53 ps (rise 0.10, fall 0.32), rise less fall -0.36 ps, high / low UI means 71.61 / 71.25 ps; qb spread 0.51
*     ps, qb less q -0.67 ps (at most 1.23); 1010/0101 widths 70.97 to 71.89 ps; 20-80 % rise 10.6 ps, fall 10.2 ps; 0
*     + 0 errors in 156 bits of q and of qb, 0 of 65 edges misplaced; 16.2 uW from vdd; clock load 1.25 to 1.36 fF a
*     phase, 1.16 to 1.18 fF a pulse, 15.3 uW as C vdd^2 f; launches 23.4 to 93.4 ps after ck0; tx_clkbuf 170.1 uW for
*     the five serialisers.
*   ff_0p735V_0C: latency 252.2 ps (3 UI + 37.9 ps; qb 252.4 ps); PRBS single UIs 70.70 to 72.15 ps, edge spread 0.75
*     ps (rise 0.10, fall 0.18), rise less fall -0.64 ps, high / low UI means 71.75 / 71.11 ps; qb spread 0.69 ps, qb
*     less q -0.48 ps (at most 1.20); 1010/0101 widths 70.72 to 72.14 ps; 20-80 % rise 5.8 ps, fall 5.9 ps; 0 + 0
*     errors in 156 bits of q and of qb, 0 of 65 edges misplaced; 22.0 uW from vdd; clock load 1.32 to 1.45 fF a
*     phase, 1.37 to 1.38 fF a pulse, 20.9 uW as C vdd^2 f; launches 29.5 to 99.6 ps after ck0; tx_clkbuf 231.7 uW for
*     the five serialisers.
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
.ends tx_ser4to1_lat
.subckt tx_ser4to1_inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Np y a vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cy y vss {0.15f*wload}
.ends tx_ser4to1_inv
* stage 1: y = NAND(b, p), b (bit) next to y, p (pulse) at vss
.subckt tx_ser4to1_sel b p y vdd vss
Nn1 y b n1 vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=3.4e-08 pdej=1.22e-07
Nn2 n1 p vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08
Np1 y b vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Np2 y p vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cy y vss {0.15f*wload}
.ends tx_ser4to1_sel
* stage 2: y = NAND(a, c), nmos as two mirrored stacks of 1 fin (a over c, c over a)
.subckt tx_ser4to1_nd2 a c y vdd vss
Nn1 y a n1 vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Nn2 n1 c vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Nn3 y c n2 vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Nn4 n2 a vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Np1 y a vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Np2 y c vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cy y vss {0.15f*wload}
.ends tx_ser4to1_nd2
* stage 3: y = NOR(a, b), pmos as two mirrored stacks of 2 fins
.subckt tx_ser4to1_nor2 a b y vdd vss
Nn1 y a vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nn2 y b vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Np1 p1 a vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08
Np2 y b p1 vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=3.4e-08 pdej=1.22e-07
Np3 p2 b vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08
Np4 y a p2 vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=3.4e-08 pdej=1.22e-07
Cy y vss {0.15f*wload}
.ends tx_ser4to1_nor2
.subckt tx_ser4to1 d0 d1 d2 d3 ck0 ck90 ck180 ck270 p0 p1 p2 p3 q qb vdd vss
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
* a0 = not d0, b1 = d1, c2 = not d2, e3 = d3; t = true bit, f = inverted bit
Xi0 a0 t0 vdd vss tx_ser4to1_inv
Xi1 b1 f1 vdd vss tx_ser4to1_inv
Xi2 c2 t2 vdd vss tx_ser4to1_inv
Xi3 e3 f3 vdd vss tx_ser4to1_inv
* windows: d0 slot 3 (p3), d1 slot 0 (p0), d2 slot 1 (p1), d3 slot 2 (p2)
* q half: inverted bits
Xsq0 a0 p3 nq0 vdd vss tx_ser4to1_sel
Xsq1 f1 p0 nq1 vdd vss tx_ser4to1_sel
Xsq2 c2 p1 nq2 vdd vss tx_ser4to1_sel
Xsq3 f3 p2 nq3 vdd vss tx_ser4to1_sel
* qb half: true bits
Xsb0 t0 p3 nb0 vdd vss tx_ser4to1_sel
Xsb1 b1 p0 nb1 vdd vss tx_ser4to1_sel
Xsb2 t2 p1 nb2 vdd vss tx_ser4to1_sel
Xsb3 e3 p2 nb3 vdd vss tx_ser4to1_sel
* stage 2 pairs slots 0 and 2 (d1, d3), slots 1 and 3 (d2, d0): never two adjacent windows in one gate
Xgq0 nq1 nq3 sq0 vdd vss tx_ser4to1_nd2
Xgq1 nq2 nq0 sq1 vdd vss tx_ser4to1_nd2
Xgb0 nb1 nb3 sb0 vdd vss tx_ser4to1_nd2
Xgb1 nb2 nb0 sb1 vdd vss tx_ser4to1_nd2
Xoq sq0 sq1 q vdd vss tx_ser4to1_nor2
Xob sb0 sb1 qb vdd vss tx_ser4to1_nor2
Cq q vss {0.15f*wload}
Cqb qb vss {0.15f*wload}
Cc0 ck0 vss {1f*wload}
Cc1 ck90 vss {1f*wload}
Cc2 ck180 vss {1f*wload}
Cc3 ck270 vss {1f*wload}
Cp0 p0 vss {1f*wload}
Cp1 p1 vss {1f*wload}
Cp2 p2 vss {1f*wload}
Cp3 p3 vss {1f*wload}
.ends tx_ser4to1
