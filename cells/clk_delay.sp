* clk_delay: 6-bit switched-load delay of the complementary 7 GHz forwarded clock.
* Junction terms (asej adej psej pdej) written by tools/junctions.py, rule in docs/interfaces.md (Junction areas).
* Ports: in inb (complementary clock from clk_rx), c0..c5 (code, c0 the least significant, 1 = more delay;
* it may change while the clock runs), out outb (delayed complementary clock to clk_div2quad), vdd vss.
*
* Topology: two identical chains of 18 CMOS inverters (in -> out, inb -> outb, non-inverting), held
* complementary by weak cross-coupled inverter pairs (nfin 1) at the unloaded nodes n0 and n16. Eight inner
* nodes of each chain carry switched capacitors: a transmission gate (NMOS gate ct, PMOS gate cb of its code
* bit) in series with a MOS capacitor pair (an nmos_lvt with its gate on the capacitor node and source, drain
* and bulk at vss, and a pmos_lvt likewise at vdd). The loaded nodes come in four adjacent pairs, (n1,n2)
* (n5,n6) = c5, (n9,n10) = c4, (n13,n14) = c3..c0, separated by two unloaded stages:
* - a pair holds one polarity of each edge, so the extra rise and fall delays of a pair are alike and the duty
*   cycle does not drift with the code (every-other-node loading, all one polarity, drove the duty of out to
*   29 % at ss code 63 in a trial run, docs/failures/clk_delay-same-polarity-loads.md);
* - two loaded nodes side by side interact (a slow edge into a loaded stage costs more than either alone). Only
*   nodes of the same bit sit side by side, so that interaction scales with that bit alone; a trial layout with
*   c5 on n1..n4 next to c4 on n5,n6 gave a 4.8 ps step at code 47->48 at ss (docs/failures/clk_delay-adjacent-bits.md).
* - each bit's cells are spread over two nodes, 8 units a node at most (8 units = one node's full load),
*   so no node gets slow enough at code 63 to lose the 142.9 ps clock at ss
*   (docs/failures/clk_delay-clock-lost-at-ss.md).
* Units a node: c5 8 on each of n1 n2 n5 n6; c4 8 on each of n9 n10; n13: c0 1, c1 1, c2 2, c3 4;
* n14: c1 1, c2 2, c3 4 (63 units a chain, binary).
* Code drivers (clk_delay_drv, one a bit): the code pin drives two nfin 1 inverters (its only load, 1 + 1
* fins), which drive ct and cb through split inverters: the side that turns the bit's transmission gates on
* (ct rising, cb falling) goes through ron, the side that turns them off through roff = 4 ron, with
* roff x (that bit's gate net, about 0.2 fF + 0.03 fF a gate fin) = 600 ps and ron x the same = 150 ps at tt.
* - Why ramps: a code change while the clock runs (the training sweeps the code live). Gates switched by
*   logic edges (20 ps) change the load under the two or three edges in flight on some nodes before others,
*   so one edge sees a code far from both the old and the new; at ss the change 32 -> 31 moved the
*   divider's ck0 by one 7 GHz period (a lost edge) and 31 -> 32 left a 27 ps pulse on out. With ramps of
*   several periods every edge sees nearly one code on all nodes and the delay glides.
* - Why 4:1: a gate that turns off stops loading early on its ramp, one that turns on loads fully only near
*   the top of its ramp; equal ramps (700 ps) made 31 -> 32 dip by 42 ps before settling over 2.5 ns.
*   With on 4 times faster than off, ck0's period (285.7 ps) moves by at most 14.5 ps across 31 <-> 32 at ss
*   (the live schedule below; 2:1 and 8:1 both gave 24 ps in scratch runs of the design work, before the
*   junction terms, which no bench runs); roff sets how fast 63 -> 0 takes out the whole range.
* - benches/delay.sp, live schedule 31 -> 32 -> 31 -> 63 -> 0 -> 63 with the clock running: divider phase shift
*   (0 = no edge lost or added; 142.9 ps = one lost) -0.97 / -1.96 / -0.67 ps, narrowest pulse on out or outb
*   53.5 / 51.4 / 57.1 ps, ck0 period change at 31 <-> 32 at most 8.3 / 14.5 / 10.2 ps, at tt / ss / ff (the
*   delay bench's runs named at the end of this header). The equal ramps of 700 ps and of 300 ps (29.7 ps pulses
*   at ss) were design-work netlists before the junction terms; no bench runs them.
* - settling: the delay is within 2.0 ps of the static sweep's 3.15 ns after a change at ss (0.9 ps at tt,
*   0.6 ps at ff): the logic waits 4 word clocks (4.6 ns) after a code change before it counts decisions
*   (docs/failures/clk_delay-live-code-change.md).
*
* Sizes:
* - unit: transmission gate nfin 2 + 2, MOS capacitor nfin 7 + 7, local-net wire 0.15 fF. A cell of w units
*   is w units merged (nfin 2w and 7w, w x 0.15 fF of wire), so every part of a bit's load scales with its
*   weight and steps stay uniform. The MOS capacitor pair averages 0.046 + 0.048 fF a fin over a 0..vdd swing
*   at tt (0.039 + 0.043 at ss, 0.056 + 0.057 at ff; charge of a ramp in a scratch run of the design work, not
*   measured by a bench), 0.66 fF a unit at tt.
*   Why MOS and not an ideal capacitor: a 0.55 fF ideal unit follows cscale (+15 % at ss, -15 % at ff) against
*   the chain, whose own gates follow the kit's oxide (thinnest at ff): range 120 ps at ss but 57 ps at ff,
*   less than one UI plus a step, so the training could not centre the clock at ff
*   (docs/failures/clk_delay-range-at-ff.md). A gate-capacitance load tracks the chain: range ss / ff 1.49
*   (2.1 with the ideal unit, a design-work netlist). nfin 6 + 6 gave 70.3 ps at ff before the junction terms
*   (needed 71.4 + 1.4; not run by a bench now); nfin 7 + 7 gives 99.7 / 125.9 / 84.4 ps at tt / ss / ff
*   (benches/delay.sp, 64 codes): at ff one UI plus 13.0 ps, 8.2 times its largest step there (1.59 ps).
* - c5's cells carry one capacitor fin more (cell parameter t=1: 57 + 57 fins for 56 + 56): without it c5 weighed
*   about 0.8 unit under 32 and 31 -> 32 stepped only 0.28 ps at tt and 0.27 ps at ff (0.89 ps at ss; before the
*   junction terms, a netlist that no bench runs). With it 31 -> 32 steps 0.75 / 1.68 / 0.65 ps at tt / ss / ff
*   in benches/delay.sp and 0.58 / 1.52 / 0.56 ps in benches/clk_delay.sp.
* - chain inverters nfin 8/8: with the load above, steps over all 64 codes of 0.75..1.90 ps at tt,
*   1.49..2.45 ps at ss and 0.65..1.59 ps at ff (benches/delay.sp, limit 4 ps), and nodes that still swing
*   nearly rail to rail at ss code 63 (benches/clk_delay.sp: every loaded node swings at least 93.3 % of vdd at
*   ss, 99.8 % at tt). Input stage nfin 4/4 to halve the load on clk_rx, which drives eight of these
*   (unchanged); output stage nfin 8/8 for the divider's clock inputs.
* - supply at 7 GHz with the divider-input replica load (benches/clk_delay.sp): 359 / 1002 uA at code 0 / 63
*   at tt, 319 / 852 uA at ss, 421 / 1212 uA at ff; worst duty of out over its fourteen codes 47.9 / 45.7 /
*   48.6 % at tt / ss / ff. (The ideal 0.55 fF unit's supply, against which the MOS load was costed in the design
*   work, is not measured by a bench.)
* - delay of code 0, in to out: 72.3 ps at tt, 94.7 ps at ss, 58.7 ps at ff; range over the bench's codes 99.1 /
*   123.9 / 84.0 ps; smallest carry step 0.58 / 1.48 / 0.56 ps (benches/clk_delay.sp).
* Runs (schematic, with junction areas and wire loads): benches/clk_delay.sp, signoff sim clk_delay of 63ffb41 at
* tt_0p70V_25C, ss_0p665V_100C and ff_0p735V_0C, 2026-12-23; benches/delay.sp (the bench delay, clk_rx ->
* clk_delay -> clk_div2quad), signoff sim delay of 63ffb41 at tt_0p70V_25C and ff_0p735V_0C, 2026-12-23, and CI's
* run of bef878d at ss_0p665V_100C (the same cells).
.subckt clk_delay_inv i o vdd vss n=1
Np o i vdd vdd pmos_lvt l=20n nfin={n} asej={9.18e-16*(floor(ceil((n)/12)/2)+1)*(n)/ceil((n)/12)} adej={9.18e-16*ceil(ceil((n)/12)/2)*(n)/ceil((n)/12)} psej={6.8e-08*(floor(ceil((n)/12)/2)+1)+2.7e-08*(2-(ceil((n)/12)-2*floor(ceil((n)/12)/2)))*(n)/ceil((n)/12)} pdej={6.8e-08*ceil(ceil((n)/12)/2)+2.7e-08*(ceil((n)/12)-2*floor(ceil((n)/12)/2))*(n)/ceil((n)/12)}
Nn o i vss vss nmos_lvt l=20n nfin={n} asej={9.18e-16*(floor(ceil((n)/12)/2)+1)*(n)/ceil((n)/12)} adej={9.18e-16*ceil(ceil((n)/12)/2)*(n)/ceil((n)/12)} psej={6.8e-08*(floor(ceil((n)/12)/2)+1)+2.7e-08*(2-(ceil((n)/12)-2*floor(ceil((n)/12)/2)))*(n)/ceil((n)/12)} pdej={6.8e-08*ceil(ceil((n)/12)/2)+2.7e-08*(ceil((n)/12)-2*floor(ceil((n)/12)/2))*(n)/ceil((n)/12)}
.ends clk_delay_inv
.subckt clk_delay_cell x en enb vdd vss w=1 t=0
Nt x en m vss nmos_lvt l=20n nfin={w*2} asej={9.18e-16*(floor(ceil((w*2)/12)/2)+1)*(w*2)/ceil((w*2)/12)} adej={9.18e-16*ceil(ceil((w*2)/12)/2)*(w*2)/ceil((w*2)/12)} psej={6.8e-08*(floor(ceil((w*2)/12)/2)+1)+2.7e-08*(2-(ceil((w*2)/12)-2*floor(ceil((w*2)/12)/2)))*(w*2)/ceil((w*2)/12)} pdej={6.8e-08*ceil(ceil((w*2)/12)/2)+2.7e-08*(ceil((w*2)/12)-2*floor(ceil((w*2)/12)/2))*(w*2)/ceil((w*2)/12)}
Ntp x enb m vdd pmos_lvt l=20n nfin={w*2} asej={9.18e-16*(floor(ceil((w*2)/12)/2)+1)*(w*2)/ceil((w*2)/12)} adej={9.18e-16*ceil(ceil((w*2)/12)/2)*(w*2)/ceil((w*2)/12)} psej={6.8e-08*(floor(ceil((w*2)/12)/2)+1)+2.7e-08*(2-(ceil((w*2)/12)-2*floor(ceil((w*2)/12)/2)))*(w*2)/ceil((w*2)/12)} pdej={6.8e-08*ceil(ceil((w*2)/12)/2)+2.7e-08*(ceil((w*2)/12)-2*floor(ceil((w*2)/12)/2))*(w*2)/ceil((w*2)/12)}
Ncn vss m vss vss nmos_lvt l=20n nfin={w*7+t} asej={9.18e-16*(floor(ceil((w*7+t)/12)/2)+1)*(w*7+t)/ceil((w*7+t)/12)} adej={9.18e-16*ceil(ceil((w*7+t)/12)/2)*(w*7+t)/ceil((w*7+t)/12)} psej={6.8e-08*(floor(ceil((w*7+t)/12)/2)+1)+2.7e-08*(2-(ceil((w*7+t)/12)-2*floor(ceil((w*7+t)/12)/2)))*(w*7+t)/ceil((w*7+t)/12)} pdej={6.8e-08*ceil(ceil((w*7+t)/12)/2)+2.7e-08*(ceil((w*7+t)/12)-2*floor(ceil((w*7+t)/12)/2))*(w*7+t)/ceil((w*7+t)/12)}
Ncp vdd m vdd vdd pmos_lvt l=20n nfin={w*7+t} asej={9.18e-16*(floor(ceil((w*7+t)/12)/2)+1)*(w*7+t)/ceil((w*7+t)/12)} adej={9.18e-16*ceil(ceil((w*7+t)/12)/2)*(w*7+t)/ceil((w*7+t)/12)} psej={6.8e-08*(floor(ceil((w*7+t)/12)/2)+1)+2.7e-08*(2-(ceil((w*7+t)/12)-2*floor(ceil((w*7+t)/12)/2)))*(w*7+t)/ceil((w*7+t)/12)} pdej={6.8e-08*ceil(ceil((w*7+t)/12)/2)+2.7e-08*(ceil((w*7+t)/12)-2*floor(ceil((w*7+t)/12)/2))*(w*7+t)/ceil((w*7+t)/12)}
Cw m vss {w*0.15f*wload}
.ends clk_delay_cell
.subckt clk_delay_drv c ct cb vdd vss ron=1 roff=1
* code bit c -> d = not c, e = c (nfin 1); ct (to the NMOS gates) and cb (to the PMOS gates) each from a
* split inverter whose on-going side goes through ron and whose off-going side through roff
Xa c d vdd vss clk_delay_inv n=1
Xb d e vdd vss clk_delay_inv n=1
Ntu tu d vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ntd td d vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Rtu tu ct {ron*rscale}
Rtd td ct {roff*rscale}
Nbu bu e vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nbd bd e vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Rbu bu cb {roff*rscale}
Rbd bd cb {ron*rscale}
Cwd d vss {0.15f*wload}
Cwe e vss {0.15f*wload}
Cwtu tu vss {0.15f*wload}
Cwtd td vss {0.15f*wload}
Cwbu bu vss {0.15f*wload}
Cwbd bd vss {0.15f*wload}
Cwct ct vss {0.15f*wload}
Cwcb cb vss {0.15f*wload}
.ends clk_delay_drv
.subckt clk_delay in inb c0 c1 c2 c3 c4 c5 out outb vdd vss
Xcd0 c0 ct0 cb0 vdd vss clk_delay_drv ron=469k roff=1875k
Xcd1 c1 ct1 cb1 vdd vss clk_delay_drv ron=341k roff=1364k
Xcd2 c2 ct2 cb2 vdd vss clk_delay_drv ron=221k roff=882k
Xcd3 c3 ct3 cb3 vdd vss clk_delay_drv ron=129k roff=517k
Xcd4 c4 ct4 cb4 vdd vss clk_delay_drv ron=71k roff=283k
Xcd5 c5 ct5 cb5 vdd vss clk_delay_drv ron=37k roff=149k
Xi0a in n0a vdd vss clk_delay_inv n=4
Cw0a n0a vss {0.15f*wload}
Xi1a n0a n1a vdd vss clk_delay_inv n=8
Cw1a n1a vss {0.15f*wload}
Xi2a n1a n2a vdd vss clk_delay_inv n=8
Cw2a n2a vss {0.15f*wload}
Xi3a n2a n3a vdd vss clk_delay_inv n=8
Cw3a n3a vss {0.15f*wload}
Xi4a n3a n4a vdd vss clk_delay_inv n=8
Cw4a n4a vss {0.15f*wload}
Xi5a n4a n5a vdd vss clk_delay_inv n=8
Cw5a n5a vss {0.15f*wload}
Xi6a n5a n6a vdd vss clk_delay_inv n=8
Cw6a n6a vss {0.15f*wload}
Xi7a n6a n7a vdd vss clk_delay_inv n=8
Cw7a n7a vss {0.15f*wload}
Xi8a n7a n8a vdd vss clk_delay_inv n=8
Cw8a n8a vss {0.15f*wload}
Xi9a n8a n9a vdd vss clk_delay_inv n=8
Cw9a n9a vss {0.15f*wload}
Xi10a n9a n10a vdd vss clk_delay_inv n=8
Cw10a n10a vss {0.15f*wload}
Xi11a n10a n11a vdd vss clk_delay_inv n=8
Cw11a n11a vss {0.15f*wload}
Xi12a n11a n12a vdd vss clk_delay_inv n=8
Cw12a n12a vss {0.15f*wload}
Xi13a n12a n13a vdd vss clk_delay_inv n=8
Cw13a n13a vss {0.15f*wload}
Xi14a n13a n14a vdd vss clk_delay_inv n=8
Cw14a n14a vss {0.15f*wload}
Xi15a n14a n15a vdd vss clk_delay_inv n=8
Cw15a n15a vss {0.15f*wload}
Xi16a n15a n16a vdd vss clk_delay_inv n=8
Cw16a n16a vss {0.15f*wload}
Xi17a n16a out vdd vss clk_delay_inv n=8
Xc1a0 n1a ct5 cb5 vdd vss clk_delay_cell w=8 t=1
Xc2a0 n2a ct5 cb5 vdd vss clk_delay_cell w=8 t=1
Xc5a0 n5a ct5 cb5 vdd vss clk_delay_cell w=8 t=1
Xc6a0 n6a ct5 cb5 vdd vss clk_delay_cell w=8 t=1
Xc9a0 n9a ct4 cb4 vdd vss clk_delay_cell w=8
Xc10a0 n10a ct4 cb4 vdd vss clk_delay_cell w=8
Xc13a0 n13a ct0 cb0 vdd vss clk_delay_cell w=1
Xc13a1 n13a ct1 cb1 vdd vss clk_delay_cell w=1
Xc13a2 n13a ct2 cb2 vdd vss clk_delay_cell w=2
Xc13a3 n13a ct3 cb3 vdd vss clk_delay_cell w=4
Xc14a0 n14a ct1 cb1 vdd vss clk_delay_cell w=1
Xc14a1 n14a ct2 cb2 vdd vss clk_delay_cell w=2
Xc14a2 n14a ct3 cb3 vdd vss clk_delay_cell w=4
Xi0b inb n0b vdd vss clk_delay_inv n=4
Cw0b n0b vss {0.15f*wload}
Xi1b n0b n1b vdd vss clk_delay_inv n=8
Cw1b n1b vss {0.15f*wload}
Xi2b n1b n2b vdd vss clk_delay_inv n=8
Cw2b n2b vss {0.15f*wload}
Xi3b n2b n3b vdd vss clk_delay_inv n=8
Cw3b n3b vss {0.15f*wload}
Xi4b n3b n4b vdd vss clk_delay_inv n=8
Cw4b n4b vss {0.15f*wload}
Xi5b n4b n5b vdd vss clk_delay_inv n=8
Cw5b n5b vss {0.15f*wload}
Xi6b n5b n6b vdd vss clk_delay_inv n=8
Cw6b n6b vss {0.15f*wload}
Xi7b n6b n7b vdd vss clk_delay_inv n=8
Cw7b n7b vss {0.15f*wload}
Xi8b n7b n8b vdd vss clk_delay_inv n=8
Cw8b n8b vss {0.15f*wload}
Xi9b n8b n9b vdd vss clk_delay_inv n=8
Cw9b n9b vss {0.15f*wload}
Xi10b n9b n10b vdd vss clk_delay_inv n=8
Cw10b n10b vss {0.15f*wload}
Xi11b n10b n11b vdd vss clk_delay_inv n=8
Cw11b n11b vss {0.15f*wload}
Xi12b n11b n12b vdd vss clk_delay_inv n=8
Cw12b n12b vss {0.15f*wload}
Xi13b n12b n13b vdd vss clk_delay_inv n=8
Cw13b n13b vss {0.15f*wload}
Xi14b n13b n14b vdd vss clk_delay_inv n=8
Cw14b n14b vss {0.15f*wload}
Xi15b n14b n15b vdd vss clk_delay_inv n=8
Cw15b n15b vss {0.15f*wload}
Xi16b n15b n16b vdd vss clk_delay_inv n=8
Cw16b n16b vss {0.15f*wload}
Xi17b n16b outb vdd vss clk_delay_inv n=8
Xc1b0 n1b ct5 cb5 vdd vss clk_delay_cell w=8 t=1
Xc2b0 n2b ct5 cb5 vdd vss clk_delay_cell w=8 t=1
Xc5b0 n5b ct5 cb5 vdd vss clk_delay_cell w=8 t=1
Xc6b0 n6b ct5 cb5 vdd vss clk_delay_cell w=8 t=1
Xc9b0 n9b ct4 cb4 vdd vss clk_delay_cell w=8
Xc10b0 n10b ct4 cb4 vdd vss clk_delay_cell w=8
Xc13b0 n13b ct0 cb0 vdd vss clk_delay_cell w=1
Xc13b1 n13b ct1 cb1 vdd vss clk_delay_cell w=1
Xc13b2 n13b ct2 cb2 vdd vss clk_delay_cell w=2
Xc13b3 n13b ct3 cb3 vdd vss clk_delay_cell w=4
Xc14b0 n14b ct1 cb1 vdd vss clk_delay_cell w=1
Xc14b1 n14b ct2 cb2 vdd vss clk_delay_cell w=2
Xc14b2 n14b ct3 cb3 vdd vss clk_delay_cell w=4
Xk0a n0a n0b vdd vss clk_delay_inv n=1
Xk0b n0b n0a vdd vss clk_delay_inv n=1
Xk16a n16a n16b vdd vss clk_delay_inv n=1
Xk16b n16b n16a vdd vss clk_delay_inv n=1
Cwin in vss {1f*wload}
Cwinb inb vss {1f*wload}
Cwout out vss {1f*wload}
Cwoutb outb vss {1f*wload}
.ends clk_delay
