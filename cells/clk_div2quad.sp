* clk_div2quad: divide-by-two quadrature generator, 7 GHz complementary clock in, four 3.5 GHz phases out.
* Junction terms (asej adej psej pdej) written by tools/junctions.py, rule in docs/interfaces.md (Junction areas).
* Ports: ck ckb (from clk_delay out outb), ck0 ck90 ck180 ck270, rst (active high, asynchronous), vdd vss.
*
* Topology: a divide-by-two flop made of two static differential C2MOS latches in a loop with one inversion.
* Master (clk = ck): transparent while ck is high, so qm (= ck0) and qm_b (= ck180) change on rising ck.
* Slave (clk = ckb): transparent while ckb is high, so qs (= ck90) and qs_b (= ck270) change on rising ckb.
* Loop: master d = qs_b (not slave q), slave d = qm. Hence ck0 <- not ck90 on each rising ck and ck90 <- ck0
* on each rising ckb: ck90 rises one UI (half a 7 GHz period) after ck0, period 4 UI.
* Each latch: two tristate inverters (d -> qb, db -> q; data device outside, clock device next to the output)
* and a cross-coupled keeper q <-> qb that holds the state while the clock devices are off. Both outputs come
* from the same kind of path, so ck0/ck180 (and ck90/ck270) switch together. Every rising phase edge is a
* latch node pulled low by a clock NMOS on a rising ck or ckb, then inverted by the output buffer; the four
* rising edges are spaced by the ck-rise to ckb-rise spacing of the complementary input.
* Reset: while rst is high, an NMOS pulls q low and a PMOS pulls qb high in both latches (ck0 = ck90 = 0,
* ck180 = ck270 = 1). After rst falls, the first rising ck makes ck0 rise, and ck90 follows on the next
* rising ckb.
*
* Sizes:
* - tristate devices nfin 2 (all four in a stack): rising ck to rising ck0 25.7 ps at tt, 32.2 ps at ss,
*   22.0 ps at ff (benches/clk_div2quad.sp), far inside the 71 ps half period; they put 2 + 2 NMOS and
*   2 + 2 PMOS clock fins on each of ck, ckb.
* - keepers nfin 1: they hold q, qb while the clock devices are off and give way to the nfin 2 stacks
*   when the latch is transparent.
* - reset devices nfin 4: they overpower a conducting nfin 2 + 2 stack while the clock runs during reset
*   (in the bench the first ck0 rise comes 25.7 ps after the first ck rise after rst falls, at tt).
* - output inverters nfin 4/4: each phase drives three slicer clock inputs and one demultiplexer clock input
*   (bench replica: inverters of nfin 4/4, 4/4, 4/4, 2/2) and 1 fF of clock wire; 20-80 % rise time 12.8 ps
*   at tt and 17.8 ps at ss in the circuit of benches/clk_div2quad.sp (nfin 6/6 gave 10.2 and 14.2 ps for
*   10 % more supply current).
* benches/clk_div2quad.sp: phase error 0.001 / 0.013 / 0.002 ps, worst duty 50.39 / 50.66 / 50.27 %, supply
* 46 / 41 / 54 uA at tt / ss / ff, before the junction terms. With them at tt (signoff sim of fd383da): phase
* error 0.056 ps, worst duty 50.61 %, supply 52 uA, rising ck to rising ck0 30.0 ps (25.7 ps without), quadrature
* error at 45 / 55 % input duty 7.20 / 7.15 ps; ss and ff not rerun.
* Input duty: ck90 and ck270 follow rising ckb, so an input duty off 50 % moves them by (duty - 50 %) x
* 142.9 ps: at 45 % and 55 % input duty the worst quadrature error is 7.15 ps at tt, ss and ff (ck90 and
* ck270 -7.14 ps at 45 %, +7.14 ps at 55 %, ck180 within 0.02 ps; benches/clk_div2quad.sp). The divider
* does not correct duty: clk_rx's self-biased inverters and clk_delay's paired loads keep it near 50 %
* (clk_delay's out 46.5..48.6 % worst over codes and corners, i.e. up to 5 ps of quadrature error at ss).
.subckt clk_div2quad_inv i o vdd vss n=1
Np o i vdd vdd pmos_lvt l=20n nfin={n} asej={9.18e-16*(floor(ceil((n)/12)/2)+1)*(n)/ceil((n)/12)} adej={9.18e-16*ceil(ceil((n)/12)/2)*(n)/ceil((n)/12)} psej={6.8e-08*(floor(ceil((n)/12)/2)+1)+2.7e-08*(2-(ceil((n)/12)-2*floor(ceil((n)/12)/2)))*(n)/ceil((n)/12)} pdej={6.8e-08*ceil(ceil((n)/12)/2)+2.7e-08*(ceil((n)/12)-2*floor(ceil((n)/12)/2))*(n)/ceil((n)/12)}
Nn o i vss vss nmos_lvt l=20n nfin={n} asej={9.18e-16*(floor(ceil((n)/12)/2)+1)*(n)/ceil((n)/12)} adej={9.18e-16*ceil(ceil((n)/12)/2)*(n)/ceil((n)/12)} psej={6.8e-08*(floor(ceil((n)/12)/2)+1)+2.7e-08*(2-(ceil((n)/12)-2*floor(ceil((n)/12)/2)))*(n)/ceil((n)/12)} pdej={6.8e-08*ceil(ceil((n)/12)/2)+2.7e-08*(ceil((n)/12)-2*floor(ceil((n)/12)/2))*(n)/ceil((n)/12)}
.ends clk_div2quad_inv
.subckt clk_div2quad_latch d db clk clkb q qb rs rsb vdd vss
* tristate inverter d -> qb
Np1a pa d vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08
Np1b qb clkb pa vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=3.4e-08 pdej=1.22e-07
Nn1b qb clk na vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=3.4e-08 pdej=1.22e-07
Nn1a na d vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08
* tristate inverter db -> q
Np2a pb db vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08
Np2b q clkb pb vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=3.4e-08 pdej=1.22e-07
Nn2b q clk nb vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=3.4e-08 pdej=1.22e-07
Nn2a nb db vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08
* keeper
Np3 q qb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn3 q qb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Np4 qb q vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn4 qb q vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* asynchronous reset: q low, qb high
Nn5 q rs vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Np5 qb rsb vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Cw1 pa vss {0.15f*wload}
Cw2 na vss {0.15f*wload}
Cw3 pb vss {0.15f*wload}
Cw4 nb vss {0.15f*wload}
Cw5 q vss {0.15f*wload}
Cw6 qb vss {0.15f*wload}
.ends clk_div2quad_latch
.subckt clk_div2quad ck ckb ck0 ck90 ck180 ck270 rst vdd vss
Xrst rst rstb vdd vss clk_div2quad_inv n=1
* master: transparent on ck high; slave: transparent on ckb high
Xm qs_b qs ck ckb qm qm_b rst rstb vdd vss clk_div2quad_latch
Xs qm qm_b ckb ck qs qs_b rst rstb vdd vss clk_div2quad_latch
Xo0 qm_b ck0 vdd vss clk_div2quad_inv n=4
Xo180 qm ck180 vdd vss clk_div2quad_inv n=4
Xo90 qs_b ck90 vdd vss clk_div2quad_inv n=4
Xo270 qs ck270 vdd vss clk_div2quad_inv n=4
Cwr rstb vss {0.15f*wload}
Cwck ck vss {1f*wload}
Cwckb ckb vss {1f*wload}
Cw0 ck0 vss {1f*wload}
Cw90 ck90 vss {1f*wload}
Cw180 ck180 vss {1f*wload}
Cw270 ck270 vss {1f*wload}
.ends clk_div2quad
