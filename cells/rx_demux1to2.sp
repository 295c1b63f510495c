* rx_demux1to2: 1:2 retiming demultiplexer of the twelve slicer decisions.
* Junction terms (asej adej psej pdej) written by tools/junctions.py, rule in docs/interfaces.md (Junction areas).
* Ports: d0..d11 (d(3p+t): slicer of phase p, threshold t), ck0 ck90 ck180 ck270 (the four 3.5 GHz phases from
* clk_div2quad), q0..q23 (q0..q11 the earlier T3.5 of decisions, q12..q23 the later), ck1g75 (their 1.75 GHz
* clock: sample q on its rising edge), rst (active high: holds the divider, ck1g75 low), vdd vss.
*
* Topology (timing in docs/interfaces.md: d(3p+t) settles within 80 ps after ck(90p) rises, T = 285.7 ps):
* - stage A, one flop a decision: phase p is taken by the phase two quarters later (p=0 on ck180, 1 on ck270,
*   2 on ck0, 3 on ck90), i.e. T/2 after its own edge, when the slicer's SR latch has long settled and a full T/2
*   before the slicer's next decision; that is the margin on either side whatever the slicer's clock-to-q.
* - stage B: phases 0 and 1 (now on ck180 and ck270) are moved once more, to ck0 and ck90. After B every
*   decision of one pass p = 0..3 sits in a flop of ck0 (p = 0, 2) or ck90 (p = 1, 3), all of the same pass.
* - ck1g75 = ck180 divided by two (a static C2MOS divide-by-two flop with reset, then two inverters to the port).
*   The banks' clock c175 is ck1g75 delayed by two more inverters (c175b its complement), so that q, which the
*   banks launch, changes only well after the port's edge that the logic samples q with (hold_margin_ps below).
* - E bank (12 flops) takes a pass on ck1g75 falling (the earlier pass); O bank (24 flops) takes E and the
*   current pass together on ck1g75 rising, so all of q changes together just after that edge and holds for
*   T1.75 = 571 ps. The arrangement, and so the latency (docs/interfaces.md; the timing plan of lane/analyse.py),
*   is that of the static design that this one replaced.
*
* Flops: dynamic C2MOS master-slave, no keepers: a clocked inverter on while ck is low (m = not d) into a
* clocked inverter on while ck is high (s = not m = d), clock devices next to the stored node and data devices
* at the rails. rx_demux1to2_ffi adds an output inverter (qn = not d, driven statically): stage A (it drives
* the inter-stage wire) and the O bank (it drives q). rx_demux1to2_ff (stage B) and rx_demux1to2_ffe (E bank)
* drive the next flop's input (one or two gate pairs and 0.15 fF) from the slave node. Polarity: A and O invert,
* B and E do not, so each path (A-B-E-O, A-B-O, A-E-O, A-O) inverts twice and q = d.
* Why C2MOS and not TSPC: each phase net may see only the one lvt 3/3 inverter that the model's clock front
* assumes, so every phase is buffered anyway and ckb costs one inverter a domain; a C2MOS stage has no
* precharged node, so TSPC's hazards (the precharged node's glitch on the output at the clock edge, the race of
* a precharged node against a clocked pull-down) do not arise.
*
* Reset, and why (docs/failures/rx_demux1to2-dynamic-operating-point.md): with no keepers the latch that rests
* off floats at DC, and the operating point of the demultiplexer and of the lane's receiver failed. While rst is
* high every flop's clock rests low, whatever the phase clocks do: the phase flops' clocks pass a NOR with rsti,
* and the divider holds ck1g75 (so c175) low. Then every flop's master (the E bank's slave) is on, and the latch
* that is off has its stored node pulled to vss by one nmos (gate rsti): no fight, since that latch stays off
* for the whole reset. Every node but the stack node of an off stage is driven; q = 1 during reset. The
* divider is static and takes the ungated c180b, c180i, so ck1g75 still rises on the first ck180 rising edge
* after rst falls; the flops resume when rsti falls, two inverters after rst (a phase flop clock then high gives
* one short pulse first; what the flops take then is flushed with the rest of the refill).
*
* Dynamic nodes and how long each must hold (all others are driven statically while the clocks run):
* - the master node m of every flop while its ck is high, the slave node s while ck is low: T/2 = 143 ps in
*   stages A and B, T1.75/2 = 286 ps in the E and O banks, in running.
* - q does not hold its data through a stopped clock (ck180 stopped stops ck1g75 and the banks; their nodes
*   drift by leakage); while rst stops ck1g75, q is held at 1 statically. The logic ignores q while ck1g75 is
*   stopped; the pipeline refills within two ck1g75 cycles of the clocks' return.
* Hazards of dynamic clocked stages and how the design avoids them:
* - charge sharing: the clock device sits next to the stored node, so while a stage is off the stored node is
*   cut off from the stack node that the input toggles; the two join only when the stage is on and drives them.
* - glitches when the input changes while a stage is off: the only path from its input to its stored node is the
*   off clock device's drain capacitance; no node is precharged, so no node moves at a clock edge unless its
*   data says so.
* - clock overlap and slope: C2MOS passes nothing through both latches while ck and ckb overlap (both high: only
*   pull-downs conduct, both low: only pull-ups, and a change through two stages needs one of each); near
*   mid-swing both clock devices of both latches conduct a little, so the clocks are buffered to edges far
*   shorter than two stage delays (flop_clock_edge_max_ps below).
* - leakage: the longest hold in running, 286 ps on about 0.35 fF, with the reset nmos as one more off device on
*   the node; the bits below are right at ss_0p665V_100C after holds of that length.
*
* Sizes:
* - flops nfin 1 everywhere: each stage drives one or two clocked-inverter inputs (about 0.12 fF of gate each)
*   and 0.15 fF of wire, settled in a few ps against the 143 ps that a stage has. The output inverter of the O
*   bank, nfin 1, drives q (the logic's input: nfin 2 and wire in the lane, nfin 8 and 0.15 fF in the bench); that
*   of stage A one or two flop inputs and 0.15 fF. Reset nmos nfin 1: it pulls an off node, against nothing.
* - phase clocks: first inverter nfin 3/3 (the gate pair that each phase net sees, as before); NOR with pmos
*   nfin 6 in series (as strong as one nfin 3) and nmos nfin 3; cXgb inverter nfin 3/3. cXg and cXgb each carry
*   2 gates a flop (6 flops on ck0 and ck90, 3 on ck180 and ck270, about 0.06 fF a gate) and 1 fF of wire.
* - c180i nfin 3 (as the static design's): the divider's 4 clock gates and 1 fF. Divider nfin 1 (a flop's
*   load).
* - ck1g75 port driver nfin 12 after nfin 3: the output load (about 3 fF of logic input in the bench), 1 fF of
*   wire, c175x. c175x nfin 3, c175 and c175b nfin 8: 36 flops (72 gates, about 4.3 fF) and 1 fF each.
* - reset inverters: rstb nfin 1 (the divider), rstbi and rsti nfin 2 (54 reset gates and the four NORs, about
*   5 fF: rst is static while running, so only its release must be prompt).
* Devices: 636 (A 12 x 11, B 6 x 9, E 12 x 9, O 24 x 11, divider 28, phase clocks 34, ck1g75 and bank clocks 10,
*   reset inverters 6); the static design that this one replaced had 1242.
* Figures (benches/rx_demux1to2.sp, schematic), at tt_0p70V_25C / ss_0p665V_100C / ff_0p735V_0C, before the
* junction terms; with them at tt (signoff sim of fd383da): 0 bit errors in 264 bits at each input
* timing, hold_margin_ps 32.2, setup_margin_ps 501.4, q settles 70.0 ps after the edge, o_setup_ps 95.2, o_hold_ps
* 78.7, e_setup_ps 102.4, e_hold_ps 71.3, ck1g75 rises 70.2 and falls 68.8 ps after ck180, slowest flop clock edge
* 17.7 ps, supply 143.0 uA; ss and ff not rerun:
* - 0 bit errors in 264 bits (22 passes) at each input timing, dly = 20, 40 and 80 ps, at each corner.
* - hold_margin_ps (first change of any q after ck1g75's 50 % crossing) 27.3 / 34.9 / 22.1; the static design,
*   measured the same way on its waveforms in this bench's circuit (edges 2 to 4), gave 10.5 / 14.0 / 7.4.
*   setup_margin_ps 510.2 / 491.6 / 521.4; q settles 61.2 / 79.8 / 50.0 ps after the edge.
* - the banks' inputs: o_setup_ps 90.9 / 95.0 / 88.3, o_hold_ps 89.9 / 72.1 / 99.6, e_setup_ps 99.5 / 105.5 /
*   95.0, e_hold_ps 81.5 / 61.6 / 92.7 (the same at each input timing).
* - ck1g75 rises 58.0 / 76.4 / 47.2 ps and falls 58.4 / 76.6 / 47.3 ps after ck180 rises; slowest flop clock
*   edge (10-90 %) 15.9 / 22.3 / 12.6 ps; supply 124.5 / 113.8 / 141.4 uA (the static design in its own bench:
*   147 uA at tt).
* - wload = 2 at ss_0p665V_100C: 0 bit errors at each input timing; hold_margin_ps 45.8, setup_margin_ps 467.8,
*   q settles 103.6 ps after the edge; o_setup_ps 89.2, o_hold_ps 51.9, e_setup_ps 105.8, e_hold_ps 35.6;
*   ck1g75 rises 104.9 and falls 108.2 ps after ck180 (the timing plan allows less than 2 UI, 142.9 ps); slowest
*   flop clock edge 34.0 ps; supply 173.5 uA.
.subckt rx_demux1to2_ffi d ck ckb rsti qn vdd vss
* master (on while ck low)
Nmp1 mp d vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Nmp2 m ck mp vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Nmn2 m ckb mn vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Nmn1 mn d vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
* slave (on while ck high), its node s pulled low during reset, when the slave is off
Nsp1 sp m vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Nsp2 s ckb sp vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Nsn2 s ck sn vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Nsn1 sn m vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Nsr s rsti vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* output inverter
Nop qn s vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Non qn s vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* wire loads on the local nets (the stack nodes included); qn's wire is the parent's
Cmp mp vss {0.15f*wload}
Cmn mn vss {0.15f*wload}
Cm m vss {0.15f*wload}
Csp sp vss {0.15f*wload}
Csn sn vss {0.15f*wload}
Cs s vss {0.15f*wload}
.ends rx_demux1to2_ffi

* The same flop without the output inverter (q = d, the slave node): stage B.
.subckt rx_demux1to2_ff d ck ckb rsti q vdd vss
Nmp1 mp d vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Nmp2 m ck mp vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Nmn2 m ckb mn vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Nmn1 mn d vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Nsp1 sp m vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Nsp2 q ckb sp vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Nsn2 q ck sn vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Nsn1 sn m vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Nsr q rsti vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cmp mp vss {0.15f*wload}
Cmn mn vss {0.15f*wload}
Cm m vss {0.15f*wload}
Csp sp vss {0.15f*wload}
Csn sn vss {0.15f*wload}
.ends rx_demux1to2_ff

* The E bank's flop (clocked with ck and ckb swapped, so its master rests off during reset): no output
* inverter (q = d), the master node m pulled low during reset.
.subckt rx_demux1to2_ffe d ck ckb rsti q vdd vss
Nmp1 mp d vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Nmp2 m ck mp vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Nmn2 m ckb mn vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Nmn1 mn d vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Nmr m rsti vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsp1 sp m vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Nsp2 q ckb sp vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Nsn2 q ck sn vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Nsn1 sn m vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Cmp mp vss {0.15f*wload}
Cmn mn vss {0.15f*wload}
Cm m vss {0.15f*wload}
Csp sp vss {0.15f*wload}
Csn sn vss {0.15f*wload}
.ends rx_demux1to2_ffe

* Divide-by-two flop: static C2MOS master-slave (clocked inverter into an inverter, clocked keeper feedback, in
* both latches) with a NOR in the master loop and a NAND in the slave loop: rst high forces the stored bit to 0
* (q = 0, qb = 1) in either clock phase. d is tied to qb.
.subckt rx_demux1to2_div d ck ckb rst rstb q qb vdd vss
Nmmia mip d vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Nmmib m ck mip vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Nmmic m ckb min vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Nmmid min d vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
* mb = nor(m, rst)
Nmnp1 mnp m vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Nmnp2 mb rst mnp vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Nmnn1 mb m vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmnn2 mb rst vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmmka mkp mb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Nmmkb m ckb mkp vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Nmmkc m ck mkn vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Nmmkd mkn mb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Nmsia sip m vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Nmsib s ckb sip vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Nmsic s ck sin vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Nmsid sin m vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
* sb = nand(s, rstb)
Nmsp1 sb s vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmsp2 sb rstb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmsn1 sb s snn vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Nmsn2 snn rstb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Nmska skp sb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Nmskb s ck skp vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Nmskc s ckb skn vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08
Nmskd skn sb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08
Nmqop q sb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmqon q sb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmqbop qb s vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmqbon qb s vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cmip mip vss {0.15f*wload}
Cmin min vss {0.15f*wload}
Cmnp mnp vss {0.15f*wload}
Cmkp mkp vss {0.15f*wload}
Cmkn mkn vss {0.15f*wload}
Csip sip vss {0.15f*wload}
Csin sin vss {0.15f*wload}
Csnn snn vss {0.15f*wload}
Cskp skp vss {0.15f*wload}
Cskn skn vss {0.15f*wload}
Cm m vss {0.15f*wload}
Cmb mb vss {0.15f*wload}
Cs s vss {0.15f*wload}
Csb sb vss {0.15f*wload}
.ends rx_demux1to2_div

.subckt rx_demux1to2 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 ck0 ck90 ck180 ck270 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 ck1g75 rst vdd vss
* phase clock buffers: cXb = not ckX (the one gate pair that the phase net sees); the flops of phase X take
* cXg = nor(cXb, rsti) = ckX and not rst, and cXgb = not cXg; the divider takes c180b and c180i = not c180b
Nmb0ap c0b ck0 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nmb0an c0b ck0 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nmg0p1 g0p rsti vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=2.754e-15 psej=2.3e-07 pdej=3.4e-08
Nmg0p2 c0g c0b g0p vdd pmos_lvt l=20n nfin=6 asej=2.754e-15 adej=5.508e-15 psej=3.4e-08 pdej=2.3e-07
Nmg0n1 c0g c0b vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nmg0n2 c0g rsti vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nmg0ip c0gb c0g vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nmg0in c0gb c0g vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nmb90ap c90b ck90 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nmb90an c90b ck90 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nmg90p1 g90p rsti vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=2.754e-15 psej=2.3e-07 pdej=3.4e-08
Nmg90p2 c90g c90b g90p vdd pmos_lvt l=20n nfin=6 asej=2.754e-15 adej=5.508e-15 psej=3.4e-08 pdej=2.3e-07
Nmg90n1 c90g c90b vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nmg90n2 c90g rsti vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nmg90ip c90gb c90g vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nmg90in c90gb c90g vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nmb180ap c180b ck180 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nmb180an c180b ck180 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nmb180bp c180i c180b vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nmb180bn c180i c180b vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nmg180p1 g180p rsti vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=2.754e-15 psej=2.3e-07 pdej=3.4e-08
Nmg180p2 c180g c180b g180p vdd pmos_lvt l=20n nfin=6 asej=2.754e-15 adej=5.508e-15 psej=3.4e-08 pdej=2.3e-07
Nmg180n1 c180g c180b vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nmg180n2 c180g rsti vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nmg180ip c180gb c180g vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nmg180in c180gb c180g vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nmb270ap c270b ck270 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nmb270an c270b ck270 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nmg270p1 g270p rsti vdd vdd pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=2.754e-15 psej=2.3e-07 pdej=3.4e-08
Nmg270p2 c270g c270b g270p vdd pmos_lvt l=20n nfin=6 asej=2.754e-15 adej=5.508e-15 psej=3.4e-08 pdej=2.3e-07
Nmg270n1 c270g c270b vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nmg270n2 c270g rsti vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nmg270ip c270gb c270g vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nmg270in c270gb c270g vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
* reset inverters: rstb for the divider; rstbi = not rst, rsti = rst for the flops' clock gates and reset devices
Nmrstip rstb rst vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmrstin rstb rst vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nmrsbp rstbi rst vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmrsbn rstbi rst vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmrsip rsti rstbi vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmrsin rsti rstbi vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* stage A: phase p sampled by the phase two quarters later (0->180, 90->270, 180->0, 270->90); an = not d
Xa0 d0 c180g c180gb rsti an0 vdd vss rx_demux1to2_ffi
Xa1 d1 c180g c180gb rsti an1 vdd vss rx_demux1to2_ffi
Xa2 d2 c180g c180gb rsti an2 vdd vss rx_demux1to2_ffi
Xa3 d3 c270g c270gb rsti an3 vdd vss rx_demux1to2_ffi
Xa4 d4 c270g c270gb rsti an4 vdd vss rx_demux1to2_ffi
Xa5 d5 c270g c270gb rsti an5 vdd vss rx_demux1to2_ffi
Xa6 d6 c0g c0gb rsti an6 vdd vss rx_demux1to2_ffi
Xa7 d7 c0g c0gb rsti an7 vdd vss rx_demux1to2_ffi
Xa8 d8 c0g c0gb rsti an8 vdd vss rx_demux1to2_ffi
Xa9 d9 c90g c90gb rsti an9 vdd vss rx_demux1to2_ffi
Xa10 d10 c90g c90gb rsti an10 vdd vss rx_demux1to2_ffi
Xa11 d11 c90g c90gb rsti an11 vdd vss rx_demux1to2_ffi
* stage B: phase 0 (on ck180) moved to ck0, phase 1 (on ck270) moved to ck90; bn = not d
Xb0 an0 c0g c0gb rsti bn0 vdd vss rx_demux1to2_ff
Xb1 an1 c0g c0gb rsti bn1 vdd vss rx_demux1to2_ff
Xb2 an2 c0g c0gb rsti bn2 vdd vss rx_demux1to2_ff
Xb3 an3 c90g c90gb rsti bn3 vdd vss rx_demux1to2_ff
Xb4 an4 c90g c90gb rsti bn4 vdd vss rx_demux1to2_ff
Xb5 an5 c90g c90gb rsti bn5 vdd vss rx_demux1to2_ff
* divide by two on ck180: ck1g75 rises on the first ck180 rising edge after rst falls
Xdiv dq c180i c180b rst rstb dp dq vdd vss rx_demux1to2_div
* ck1g75 driver from the divider output dp (two inverters); the banks' clocks come after the port:
* c175x = not ck1g75, c175 = ck1g75 delayed by two inverters, c175b = not c175
Nmg1ap g1m dp vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nmg1an g1m dp vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nmg1bp ck1g75 g1m vdd vdd pmos_lvt l=20n nfin=12 asej=1.1016e-14 adej=1.1016e-14 psej=3.92e-07 pdej=3.92e-07
Nmg1bn ck1g75 g1m vss vss nmos_lvt l=20n nfin=12 asej=1.1016e-14 adej=1.1016e-14 psej=3.92e-07 pdej=3.92e-07
Nmk1p c175x ck1g75 vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nmk1n c175x ck1g75 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nmk2p c175 c175x vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nmk2n c175 c175x vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nmk3p c175b c175 vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nmk3n c175b c175 vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
* E bank: the earlier word, taken on ck1g75 falling (ck and ckb swapped); en = not d
Xe0 bn0 c175b c175 rsti en0 vdd vss rx_demux1to2_ffe
Xe1 bn1 c175b c175 rsti en1 vdd vss rx_demux1to2_ffe
Xe2 bn2 c175b c175 rsti en2 vdd vss rx_demux1to2_ffe
Xe3 bn3 c175b c175 rsti en3 vdd vss rx_demux1to2_ffe
Xe4 bn4 c175b c175 rsti en4 vdd vss rx_demux1to2_ffe
Xe5 bn5 c175b c175 rsti en5 vdd vss rx_demux1to2_ffe
Xe6 an6 c175b c175 rsti en6 vdd vss rx_demux1to2_ffe
Xe7 an7 c175b c175 rsti en7 vdd vss rx_demux1to2_ffe
Xe8 an8 c175b c175 rsti en8 vdd vss rx_demux1to2_ffe
Xe9 an9 c175b c175 rsti en9 vdd vss rx_demux1to2_ffe
Xe10 an10 c175b c175 rsti en10 vdd vss rx_demux1to2_ffe
Xe11 an11 c175b c175 rsti en11 vdd vss rx_demux1to2_ffe
* O bank on ck1g75 rising: q0..q11 = earlier word (from E), q12..q23 = later word; q = not its input = d
Xo0 en0 c175 c175b rsti q0 vdd vss rx_demux1to2_ffi
Xo1 en1 c175 c175b rsti q1 vdd vss rx_demux1to2_ffi
Xo2 en2 c175 c175b rsti q2 vdd vss rx_demux1to2_ffi
Xo3 en3 c175 c175b rsti q3 vdd vss rx_demux1to2_ffi
Xo4 en4 c175 c175b rsti q4 vdd vss rx_demux1to2_ffi
Xo5 en5 c175 c175b rsti q5 vdd vss rx_demux1to2_ffi
Xo6 en6 c175 c175b rsti q6 vdd vss rx_demux1to2_ffi
Xo7 en7 c175 c175b rsti q7 vdd vss rx_demux1to2_ffi
Xo8 en8 c175 c175b rsti q8 vdd vss rx_demux1to2_ffi
Xo9 en9 c175 c175b rsti q9 vdd vss rx_demux1to2_ffi
Xo10 en10 c175 c175b rsti q10 vdd vss rx_demux1to2_ffi
Xo11 en11 c175 c175b rsti q11 vdd vss rx_demux1to2_ffi
Xo12 bn0 c175 c175b rsti q12 vdd vss rx_demux1to2_ffi
Xo13 bn1 c175 c175b rsti q13 vdd vss rx_demux1to2_ffi
Xo14 bn2 c175 c175b rsti q14 vdd vss rx_demux1to2_ffi
Xo15 bn3 c175 c175b rsti q15 vdd vss rx_demux1to2_ffi
Xo16 bn4 c175 c175b rsti q16 vdd vss rx_demux1to2_ffi
Xo17 bn5 c175 c175b rsti q17 vdd vss rx_demux1to2_ffi
Xo18 an6 c175 c175b rsti q18 vdd vss rx_demux1to2_ffi
Xo19 an7 c175 c175b rsti q19 vdd vss rx_demux1to2_ffi
Xo20 an8 c175 c175b rsti q20 vdd vss rx_demux1to2_ffi
Xo21 an9 c175 c175b rsti q21 vdd vss rx_demux1to2_ffi
Xo22 an10 c175 c175b rsti q22 vdd vss rx_demux1to2_ffi
Xo23 an11 c175 c175b rsti q23 vdd vss rx_demux1to2_ffi
* wire loads: 1 fF on each clock net, 0.15 fF on each local net
Cck0 ck0 vss {1f*wload}
Cck90 ck90 vss {1f*wload}
Cck180 ck180 vss {1f*wload}
Cck270 ck270 vss {1f*wload}
Cc0b c0b vss {1f*wload}
Cc90b c90b vss {1f*wload}
Cc180b c180b vss {1f*wload}
Cc270b c270b vss {1f*wload}
Cc0g c0g vss {1f*wload}
Cc90g c90g vss {1f*wload}
Cc180g c180g vss {1f*wload}
Cc270g c270g vss {1f*wload}
Cc0gb c0gb vss {1f*wload}
Cc90gb c90gb vss {1f*wload}
Cc180gb c180gb vss {1f*wload}
Cc270gb c270gb vss {1f*wload}
Cc180i c180i vss {1f*wload}
Cg0p g0p vss {0.15f*wload}
Cg90p g90p vss {0.15f*wload}
Cg180p g180p vss {0.15f*wload}
Cg270p g270p vss {0.15f*wload}
Cck1g75 ck1g75 vss {1f*wload}
Cc175b c175b vss {1f*wload}
Cc175 c175 vss {1f*wload}
Crstb rstb vss {0.15f*wload}
Crstbi rstbi vss {1f*wload}
Crsti rsti vss {1f*wload}
Cdp dp vss {0.15f*wload}
Cdq dq vss {0.15f*wload}
Cg1m g1m vss {0.15f*wload}
Cc175x c175x vss {0.15f*wload}
Can0 an0 vss {0.15f*wload}
Can1 an1 vss {0.15f*wload}
Can2 an2 vss {0.15f*wload}
Can3 an3 vss {0.15f*wload}
Can4 an4 vss {0.15f*wload}
Can5 an5 vss {0.15f*wload}
Can6 an6 vss {0.15f*wload}
Can7 an7 vss {0.15f*wload}
Can8 an8 vss {0.15f*wload}
Can9 an9 vss {0.15f*wload}
Can10 an10 vss {0.15f*wload}
Can11 an11 vss {0.15f*wload}
Cbn0 bn0 vss {0.15f*wload}
Cbn1 bn1 vss {0.15f*wload}
Cbn2 bn2 vss {0.15f*wload}
Cbn3 bn3 vss {0.15f*wload}
Cbn4 bn4 vss {0.15f*wload}
Cbn5 bn5 vss {0.15f*wload}
Cen0 en0 vss {0.15f*wload}
Cen1 en1 vss {0.15f*wload}
Cen2 en2 vss {0.15f*wload}
Cen3 en3 vss {0.15f*wload}
Cen4 en4 vss {0.15f*wload}
Cen5 en5 vss {0.15f*wload}
Cen6 en6 vss {0.15f*wload}
Cen7 en7 vss {0.15f*wload}
Cen8 en8 vss {0.15f*wload}
Cen9 en9 vss {0.15f*wload}
Cen10 en10 vss {0.15f*wload}
Cen11 en11 vss {0.15f*wload}
.ends rx_demux1to2
