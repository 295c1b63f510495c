* delay: the forwarded-clock path over all 64 codes of clk_delay
* The path as it runs in the lane: a 7 GHz complementary pair (each leg a sine, 0.1..0.6 V Thevenin through
* 50 ohm into the 50 ohm termination at the receiver, so 0.05..0.30 V at ckp, ckn) -> clk_rx -> clk_delay ->
* clk_div2quad.
* Loads: ck and ckb of clk_rx carry this slice's clk_delay and seven more clk_delay input stages (each an
* inverter nfin 4/4, written here as one inverter of nfin 28/28); each divider phase carries three slicer
* clock inputs and one demultiplexer clock input (inverters nfin 4/4 x 3 and 2/2, written as one of 14/14).
* Replica loads run from their own supply. rst of the divider is high from t = 0 and released at 200..215 ps.
* Each code: static code sources set by alterparam, then a 0.9 ns transient. The delay of a code is the rising
* vdd/2 crossing of clk_delay's out less the rising vdd/2 crossing of clk_rx's ck that caused it, taken on
* the first ck edge after 0.45 ns. The out edge is the first one later than (previous code's delay - 30 ps)
* (5 ps for code 0), which picks the right edge while neighbouring codes differ by far less than 30 ps and
* a whole period is 142.9 ps.
* Figures: range_ps = delay(63) - delay(0); max_step_ps and min_step_ps = the largest and smallest
* delay(k+1) - delay(k) over k = 0..62 (a negative min_step_ps would be a non-monotonic step).
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0
* operating point by source stepping: the clock path has no stable symmetric DC state to step gmin through
.option gminsteps=0
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vsp sp 0 sin(0.35 0.25 7G 0 0 0)
vsn sn 0 sin(0.35 0.25 7G 0 0 180)
rsp sp ckp 50
rsn sn ckn 50
rtp ckp 0 50
rtn ckn 0 50
xrx ckp ckn ck ckb vdd 0 clk_rx
* seven more clk_delay input stages on ck and on ckb
Nl7pp l7p ck vddl vddl pmos_lvt l=20n nfin=28
Nl7pn l7p ck 0 0 nmos_lvt l=20n nfin=28
Nl7np l7n ckb vddl vddl pmos_lvt l=20n nfin=28
Nl7nn l7n ckb 0 0 nmos_lvt l=20n nfin=28
vc0 c0 0 {b0*vdd}
vc1 c1 0 {b1*vdd}
vc2 c2 0 {b2*vdd}
vc3 c3 0 {b3*vdd}
vc4 c4 0 {b4*vdd}
vc5 c5 0 {b5*vdd}
xdly ck ckb c0 c1 c2 c3 c4 c5 out outb vdd 0 clk_delay
vrst r 0 pwl(0 {vdd} 200p {vdd} 215p 0)
rrst r rst 100
xdiv out outb ck0 ck90 ck180 ck270 rst vdd 0 clk_div2quad
* three slicers and one demultiplexer clock input on each phase
Nd0p d0 ck0 vddl vddl pmos_lvt l=20n nfin=14
Nd0n d0 ck0 0 0 nmos_lvt l=20n nfin=14
Nd1p d1 ck90 vddl vddl pmos_lvt l=20n nfin=14
Nd1n d1 ck90 0 0 nmos_lvt l=20n nfin=14
Nd2p d2 ck180 vddl vddl pmos_lvt l=20n nfin=14
Nd2n d2 ck180 0 0 nmos_lvt l=20n nfin=14
Nd3p d3 ck270 vddl vddl pmos_lvt l=20n nfin=14
Nd3n d3 ck270 0 0 nmos_lvt l=20n nfin=14
.control
let dprev = 0
let d0 = 0
let dlast = 0
let maxs = -1000
let mins = 1000
let code = 0
while code < 64
  let p0 = code % 2
  let p1 = floor(code/2) % 2
  let p2 = floor(code/4) % 2
  let p3 = floor(code/8) % 2
  let p4 = floor(code/16) % 2
  let p5 = floor(code/32) % 2
  alterparam b0 = $&p0
  alterparam b1 = $&p1
  alterparam b2 = $&p2
  alterparam b3 = $&p3
  alterparam b4 = $&p4
  alterparam b5 = $&p5
  reset
  save ck out vdd
  tran 1p 0.9n
  let vh = v(vdd)[0]/2
  meas tran tck when v(ck)=$&vh rise=1 td=0.45n
  let lead = dprev - 30
  if lead < 5
    let lead = 5
  end
  let tmin = tck + lead*1e-12
  meas tran tout when v(out)=$&vh rise=1 td=$&tmin
  let dnow = (tout - tck)*1e12
  if code = 0
    let d0 = dnow
  else
    let st = dnow - dprev
    if st > maxs
      let maxs = st
    end
    if st < mins
      let mins = st
    end
  end
  echo "code $&code delay $&dnow ps"
  let dprev = dnow
  let dlast = dnow
  destroy all
  let code = code + 1
end
let rng = dlast - d0
echo "range_ps = $&rng"
echo "max_step_ps = $&maxs"
echo "min_step_ps = $&mins"
.endc
.end
