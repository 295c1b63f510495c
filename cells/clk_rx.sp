* clk_rx: receiver of the 7 GHz forwarded clock, terminated complementary pair in, complementary CMOS out.
* Junction terms (asej adej psej pdej) written by tools/junctions.py, rule in docs/interfaces.md (Junction areas).
* Ports: ckp ckn (pair after the channel, each leg about 0.05..0.30 V, common mode near vdd/4), ck ckb
* (rail-to-rail, ck in phase with ckp), vdd vss. One clk_rx serves eight DQs: ck and ckb each drive eight
* clk_delay inputs (nfin 4/4 inverters).
*
* Topology:
* 1. PMOS-input differential pair (the input common mode near 0.18 V leaves no room for an NMOS pair) with a
*    PMOS tail whose gate is tied to vss, and resistor loads to vss. The pair limits: at the typical input
*    the output legs swing 0.05..0.27 V at tt.
* 2. AC coupling (15 fF) into a self-biased inverter on each leg (40 kohm from output to input): each
*    inverter sits at its own switching threshold whatever the corner and the pair's output common mode,
*    so the duty cycle does not depend on the input common mode (a common mode of 0.125 or 0.25 V at half
*    the typical amplitude gave a duty of 49.6..49.9 % at ss and ff in the design work; the bench runs the
*    typical input only, so this is not measured by a bench).
* 3. Two more inverters a leg, with weak cross-coupled inverter pairs between the legs after the second
*    inverter and at the outputs, which keep ck and ckb complementary.
* 4. Idle state: 1 Mohm from ck to vss and from ckb to vdd. Behind the coupling capacitors the receiver has no
*    DC input, and without them its only DC state is ck = ckb at mid supply, which left the clock path with
*    no operating point (docs/failures/clk_rx-operating-point.md). With them ck idles low and ckb high; the
*    skew with them is -0.03 ps at tt and -0.05 ps at ss (below); what they add on their own is not measured by
*    a bench.
* Start-up: the coupling capacitors settle with about 0.35 ns of time constant: at ss, rising ck to rising
*    ckb is within 0.7 ps of half a period from 0.6 ns, 0.4 ps from 0.75 ns and 0.1 ps from 1.2 ns (the
*    deck of signoff sim clk_rx of 63ffb41 at ss_0p665V_100C, 2026-12-23, run again with a measurement of each
*    rising edge: 0.66 / 0.36 / 0.07 ps at 0.62 / 0.76 / 1.19 ns; the bench itself prints no figure of it);
*    the bench measures from 1.2 ns.
*
* Sizes:
* - input pair pmos_lvt nfin 8, tail nfin 12, loads 2 kohm (the tail's current, about 160 uA at tt in the
*   design work, is not measured by a bench): the receiver still toggled at ss with a quarter of the typical
*   amplitude (each leg 0.145..0.205 V, 60 mV amplitude through the source divider), and a first cut with nfin
*   4 / 4 and 1.5 kohm (about 70 uA) stopped toggling at ss at half the typical amplitude
*   (docs/failures/clk_rx-low-swing.md); the bench runs the typical amplitude only, so neither is measured by a
*   bench now.
* - coupling 15 fF, feedback 40 kohm: 30 fF was still 0.3 ps off half a period at 1.3 ns at ss; 20 kohm
*   settles sooner but, loading the first inverter, lost the clock at ss with a third of the typical
*   amplitude.
* - inverters nfin 2 (self-biased), 6, 16 (the output drives 8 x 8 fins of clk_delay inputs and 1 fF of
*   clock wire); cross-coupled pairs nfin 2 after the second inverter and nfin 4 at the outputs.
* benches/clk_rx.sp (delay from the input crossing, duty of ck, skew of rising ckb from half a period,
* supply including the charging of the sixteen load gates; schematic, with junction areas and wire loads:
* signoff sim clk_rx of 63ffb41 at each corner, 2026-12-23): tt_0p70V_25C 32.4 ps, 49.8 %, -0.03 ps, 289 uA;
* ss_0p665V_100C 45.0 ps, 49.8 %, -0.05 ps, 224 uA; ff_0p735V_0C 24.7 ps, 49.7 %, -0.02 ps, 391 uA.
.subckt clk_rx_inv i o vdd vss n=1
Np o i vdd vdd pmos_lvt l=20n nfin={n} asej={9.18e-16*(floor(ceil((n)/12)/2)+1)*(n)/ceil((n)/12)} adej={9.18e-16*ceil(ceil((n)/12)/2)*(n)/ceil((n)/12)} psej={6.8e-08*(floor(ceil((n)/12)/2)+1)+2.7e-08*(2-(ceil((n)/12)-2*floor(ceil((n)/12)/2)))*(n)/ceil((n)/12)} pdej={6.8e-08*ceil(ceil((n)/12)/2)+2.7e-08*(ceil((n)/12)-2*floor(ceil((n)/12)/2))*(n)/ceil((n)/12)}
Nn o i vss vss nmos_lvt l=20n nfin={n} asej={9.18e-16*(floor(ceil((n)/12)/2)+1)*(n)/ceil((n)/12)} adej={9.18e-16*ceil(ceil((n)/12)/2)*(n)/ceil((n)/12)} psej={6.8e-08*(floor(ceil((n)/12)/2)+1)+2.7e-08*(2-(ceil((n)/12)-2*floor(ceil((n)/12)/2)))*(n)/ceil((n)/12)} pdej={6.8e-08*ceil(ceil((n)/12)/2)+2.7e-08*(ceil((n)/12)-2*floor(ceil((n)/12)/2))*(n)/ceil((n)/12)}
.ends clk_rx_inv
.subckt clk_rx ckp ckn ck ckb vdd vss
* stage 1: PMOS pair, tail with its gate at vss, resistor loads
Nt tail vss vdd vdd pmos_lvt l=20n nfin=12 asej=1.1016e-14 adej=1.1016e-14 psej=3.92e-07 pdej=3.92e-07
Np1 on ckp tail vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Np2 op ckn tail vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
R1 on vss {2k*rscale}
R2 op vss {2k*rscale}
* stage 2: AC coupling into self-biased inverters (on -> a1 -> b1 is inverted ckp)
Cc1 on a1 {15f*cscale}
Cc2 op a2 {15f*cscale}
Rf1 a1 b1 {40k*rscale}
Rf2 a2 b2 {40k*rscale}
X1a a1 b1 vdd vss clk_rx_inv n=2
X1b a2 b2 vdd vss clk_rx_inv n=2
* stage 3: inverters with cross-coupled pairs between the legs
X2a b1 c1 vdd vss clk_rx_inv n=6
X2b b2 c2 vdd vss clk_rx_inv n=6
Xk2a c1 c2 vdd vss clk_rx_inv n=2
Xk2b c2 c1 vdd vss clk_rx_inv n=2
X3a c1 ck vdd vss clk_rx_inv n=16
X3b c2 ckb vdd vss clk_rx_inv n=16
Xk3a ck ckb vdd vss clk_rx_inv n=4
Xk3b ckb ck vdd vss clk_rx_inv n=4
Ro1 ck vss {1Meg*rscale}
Ro2 ckb vdd {1Meg*rscale}
Cw1 tail vss {0.15f*wload}
Cw2 on vss {0.15f*wload}
Cw3 op vss {0.15f*wload}
Cw4 a1 vss {0.15f*wload}
Cw5 a2 vss {0.15f*wload}
Cw6 b1 vss {0.15f*wload}
Cw7 b2 vss {0.15f*wload}
Cw8 c1 vss {0.15f*wload}
Cw9 c2 vss {0.15f*wload}
Cwck ck vss {1f*wload}
Cwckb ckb vss {1f*wload}
.ends clk_rx
