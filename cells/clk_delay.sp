* clk_delay: 6-bit switched-load delay of the complementary 7 GHz forwarded clock.
* Ports: in inb (complementary clock from clk_rx), c0..c5 (static code, c0 the least significant, 1 = more
* delay), out outb (delayed complementary clock to clk_div2quad), vdd vss.
*
* Topology: two identical chains of 18 CMOS inverters (in -> out, inb -> outb, non-inverting), held
* complementary by weak cross-coupled inverter pairs (nfin 1) at the unloaded nodes n0 and n16. Eight inner
* nodes of each chain carry switched capacitors: a transmission gate (NMOS gate = code bit, PMOS gate = its
* inverse from a nfin 1 inverter) in series with a capacitor to vss. The loaded nodes come in four adjacent
* pairs, (n1,n2) (n5,n6) = c5, (n9,n10) = c4, (n13,n14) = c3..c0, separated by two unloaded stages:
* - a pair holds one polarity of each edge, so the extra rise and fall delays of a pair are alike and the duty
*   cycle does not drift with the code (every-other-node loading, all one polarity, drove the duty of out to
*   29 % at ss code 63 in a trial run);
* - two loaded nodes side by side interact (a slow edge into a loaded stage costs more than either alone). Only
*   nodes of the same bit sit side by side, so that interaction scales with that bit alone; a trial layout with
*   c5 on n1..n4 next to c4 on n5,n6 gave a 4.8 ps step at code 47->48 at ss (docs/failures/clk_delay-adjacent-bits.md).
* - each bit's cells are spread over two nodes, 8 units a node at most (8 units = one node's full load),
*   so no node gets slow enough at code 63 to lose the 142.9 ps clock at ss.
* Units a node: c5 8 on each of n1 n2 n5 n6; c4 8 on each of n9 n10; n13: c0 1, c1 1, c2 2, c3 4;
* n14: c1 1, c2 2, c3 4 (63 units a chain, binary).
*
* Sizes:
* - unit: capacitor 0.55 fF, transmission gate nfin 2 + 2, local-net wire 0.15 fF. A cell of w units is w
*   units merged: nfin 2w, capacitor w x 0.55 fF and w x 0.15 fF of estimated wire (its net spans w unit
*   capacitors), so every part of a bit's load scales with its weight and steps stay uniform.
*   0.55 fF sets the range: code 0 to 63, rising out, 81.6 ps at tt, 119.2 ps at ss, 57.2 ps at ff
*   (benches/clk_delay.sp); a 0.4 fF unit gave 68.8 ps at tt and 101 ps at ss in a trial sweep.
* - chain inverters nfin 8/8: with the load above, steps over all 64 codes of 0.89..1.49 ps at tt,
*   1.21..2.31 ps at ss and 0.68..1.07 ps at ff (benches/delay.sp, limit 4 ps), and nodes that swing rail to
*   rail at ss code 63. Input stage nfin 4/4 to halve the load on clk_rx, which drives eight of these;
*   output stage nfin 8/8 for the divider's clock inputs.
* - supply at 7 GHz with the divider-input replica load (benches/clk_delay.sp): 295 / 828 uA at code 0 / 63
*   at tt, 256 / 788 uA at ss, 353 / 883 uA at ff.
* - delay of code 0, in to out: 59.6 ps at tt, 76.4 ps at ss, 49.6 ps at ff.
.subckt clk_delay_inv i o vdd vss n=1
Np o i vdd vdd pmos_lvt l=20n nfin={n}
Nn o i vss vss nmos_lvt l=20n nfin={n}
.ends clk_delay_inv
.subckt clk_delay_cell x en enb vdd vss w=1
Nn x en m vss nmos_lvt l=20n nfin={w*2}
Np x enb m vdd pmos_lvt l=20n nfin={w*2}
Cs m vss {w*0.55f*cscale}
Cw m vss {w*0.15f*wload}
.ends clk_delay_cell
.subckt clk_delay in inb c0 c1 c2 c3 c4 c5 out outb vdd vss
Xd0a c0 cb0 vdd vss clk_delay_inv n=1
Cwcb0 cb0 vss {0.15f*wload}
Xd1a c1 cb1 vdd vss clk_delay_inv n=1
Cwcb1 cb1 vss {0.15f*wload}
Xd2a c2 cb2 vdd vss clk_delay_inv n=1
Cwcb2 cb2 vss {0.15f*wload}
Xd3a c3 cb3 vdd vss clk_delay_inv n=1
Cwcb3 cb3 vss {0.15f*wload}
Xd4a c4 cb4 vdd vss clk_delay_inv n=1
Cwcb4 cb4 vss {0.15f*wload}
Xd5a c5 cb5 vdd vss clk_delay_inv n=1
Cwcb5 cb5 vss {0.15f*wload}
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
Xc1a0 n1a c5 cb5 vdd vss clk_delay_cell w=8
Xc2a0 n2a c5 cb5 vdd vss clk_delay_cell w=8
Xc5a0 n5a c5 cb5 vdd vss clk_delay_cell w=8
Xc6a0 n6a c5 cb5 vdd vss clk_delay_cell w=8
Xc9a0 n9a c4 cb4 vdd vss clk_delay_cell w=8
Xc10a0 n10a c4 cb4 vdd vss clk_delay_cell w=8
Xc13a0 n13a c0 cb0 vdd vss clk_delay_cell w=1
Xc13a1 n13a c1 cb1 vdd vss clk_delay_cell w=1
Xc13a2 n13a c2 cb2 vdd vss clk_delay_cell w=2
Xc13a3 n13a c3 cb3 vdd vss clk_delay_cell w=4
Xc14a0 n14a c1 cb1 vdd vss clk_delay_cell w=1
Xc14a1 n14a c2 cb2 vdd vss clk_delay_cell w=2
Xc14a2 n14a c3 cb3 vdd vss clk_delay_cell w=4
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
Xc1b0 n1b c5 cb5 vdd vss clk_delay_cell w=8
Xc2b0 n2b c5 cb5 vdd vss clk_delay_cell w=8
Xc5b0 n5b c5 cb5 vdd vss clk_delay_cell w=8
Xc6b0 n6b c5 cb5 vdd vss clk_delay_cell w=8
Xc9b0 n9b c4 cb4 vdd vss clk_delay_cell w=8
Xc10b0 n10b c4 cb4 vdd vss clk_delay_cell w=8
Xc13b0 n13b c0 cb0 vdd vss clk_delay_cell w=1
Xc13b1 n13b c1 cb1 vdd vss clk_delay_cell w=1
Xc13b2 n13b c2 cb2 vdd vss clk_delay_cell w=2
Xc13b3 n13b c3 cb3 vdd vss clk_delay_cell w=4
Xc14b0 n14b c1 cb1 vdd vss clk_delay_cell w=1
Xc14b1 n14b c2 cb2 vdd vss clk_delay_cell w=2
Xc14b2 n14b c3 cb3 vdd vss clk_delay_cell w=4
Xk0a n0a n0b vdd vss clk_delay_inv n=1
Xk0b n0b n0a vdd vss clk_delay_inv n=1
Xk16a n16a n16b vdd vss clk_delay_inv n=1
Xk16b n16b n16a vdd vss clk_delay_inv n=1
Cwin in vss {1f*wload}
Cwinb inb vss {1f*wload}
Cwout out vss {1f*wload}
Cwoutb outb vss {1f*wload}
.ends clk_delay
