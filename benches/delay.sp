* delay: the forwarded-clock path over all 64 codes of clk_delay (a part of the command bench benches/run_delay.py)
* Run by benches/run_delay.py, which writes one deck a part: the corner's header, the cells, the part's
* .csparam first_code and last_code (the codes it sweeps, in order; none where last_code < first_code) and live
* (1: the live schedule after them), then this file; its parts run side by side, and it prints the figures.
* The path as it runs in the lane: a 7 GHz complementary pair (each leg a sine, 0.1..0.6 V Thevenin through
* 50 ohm into the 50 ohm termination at the receiver, so 0.05..0.30 V at ckp, ckn) -> clk_rx -> clk_delay ->
* clk_div2quad.
* Loads: ck and ckb of clk_rx carry this slice's clk_delay and seven more clk_delay input stages (each an
* inverter nfin 4/4, written here as one inverter of nfin 28/28); each divider phase carries three slicer
* clock inputs and one demultiplexer clock input (inverters nfin 4/4 x 3 and 2/2, written as one of 14/14).
* Replica loads run from their own supply, each output with its wire ({0.15f*wload} for each stage lumped in
* it). rst of the divider is high from t = 0 and released at 200..215 ps.
* Code pins: each driven through 2 kohm (the logic's output) by a static source set by alterparam in series
* with a source of the live schedule below (0 V during the sweep).
* Each code: static code sources set by alterparam, then a transient from the operating point of up to 0.9 ns.
* The delay of a code is the rising vdd/2 crossing of clk_delay's out less the rising vdd/2 crossing of clk_rx's
* ck that caused it, taken on the first ck edge after 0.45 ns (the fourth from rest; the line still settles
* there: code 31 at ss_0p665V_100C read 159.33 ps on it and 158.58 ps twenty edges on, so a code's delay is
* that of this start, which no chain of live code changes reproduces; docs/failures/delay-bench-cpu.md).
* The out edge is that ck edge's, followed down the chain: the first rising crossing of n3a after the ck edge,
* of n7a after that, then n11a, n15a and out (odd nodes rise with ck; each hop holds at most two loaded nodes,
* far under a period), so a part's first code needs no code before it. The first code of a part runs to
* 0.9 ns; each next one stops 12 ps after where the code before put its out edge (a transient's points up to
* its stop do not depend on where it stops: 1 ps step, the same sources), and runs again to 0.9 ns if its out
* edge is not found at least 5 ps before that stop (a step of over 7 ps).
* Printed a code: its delay (echo, and print for all digits). benches/run_delay.py takes range_ps =
* delay(63) - delay(0) and max_step_ps, min_step_ps = the largest and smallest delay(k+1) - delay(k) over
* k = 0..62 (a negative min_step_ps would be a non-monotonic step).
* Live code changes (the training sweeps the code while the clock runs): one 19.5 ns transient with the code
* 31, then 32 at 2 ns, 31 at 5.5 ns, 63 at 9 ns, 0 at 12.5 ns, 63 at 16 ns (20 ps edges). Figures:
* - live_divider_slip_ps (benches/run_delay.py, from tc, to, t0 printed for each interval): at the end of each
*   interval, (rising ck0 - the sweep's delay of that code) modulo 4 UI, less the same in the first interval,
*   wrapped to +-2 UI: 0 when every edge of out and outb reached the divider once; a lost or added edge (or a
*   runt that toggles the divider) moves ck0 by 142.9 ps.
* - live_min_pulse_ps: the narrowest high or low pulse of out or outb over the 16 periods from 0.1 ns before
*   each change (71.4 ps when the delay stands still).
* - live_ck0_dev_ps: the largest |ck0 period - 4 UI| over the 8 ck0 periods after the neighbour changes
*   31 -> 32 and 32 -> 31 (every change's ck0 period extremes are echoed).
* - live_settle_ps (benches/run_delay.py): delay at the end of each interval (0.35 ns before the next change)
*   less the sweep's delay of that code, wrapped to +-half a period.
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 lv=0 tr=20p
.param hi={lv*vdd}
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
Nl7pp l7p ck vddl vddl pmos_lvt l=20n nfin=28 asej=1.7136e-14 adej=1.7136e-14 psej=3.88e-07 pdej=3.88e-07
Nl7pn l7p ck 0 0 nmos_lvt l=20n nfin=28 asej=1.7136e-14 adej=1.7136e-14 psej=3.88e-07 pdej=3.88e-07
Nl7np l7n ckb vddl vddl pmos_lvt l=20n nfin=28 asej=1.7136e-14 adej=1.7136e-14 psej=3.88e-07 pdej=3.88e-07
Nl7nn l7n ckb 0 0 nmos_lvt l=20n nfin=28 asej=1.7136e-14 adej=1.7136e-14 psej=3.88e-07 pdej=3.88e-07
* their outputs' wire, seven times a stage's local net
Cl7p l7p 0 {7*0.15f*wload}
Cl7n l7n 0 {7*0.15f*wload}
* live schedule, bits c0..c4 (all alike) and c5
vs0 s0 0 pwl(0 {hi} 2n {hi} {2n+tr} 0 5.5n 0 {5.5n+tr} {hi} 12.5n {hi} {12.5n+tr} 0 16n 0 {16n+tr} {hi})
vs5 s5 0 pwl(0 0 2n 0 {2n+tr} {hi} 5.5n {hi} {5.5n+tr} 0 9n 0 {9n+tr} {hi} 12.5n {hi} {12.5n+tr} 0 16n 0 {16n+tr} {hi})
vc0 q0 s0 {b0*vdd}
vc1 q1 s0 {b1*vdd}
vc2 q2 s0 {b2*vdd}
vc3 q3 s0 {b3*vdd}
vc4 q4 s0 {b4*vdd}
vc5 q5 s5 {b5*vdd}
rc0 q0 c0 2k
rc1 q1 c1 2k
rc2 q2 c2 2k
rc3 q3 c3 2k
rc4 q4 c4 2k
rc5 q5 c5 2k
xdly ck ckb c0 c1 c2 c3 c4 c5 out outb vdd 0 clk_delay
vrst r 0 pwl(0 {vdd} 200p {vdd} 215p 0)
rrst r rst 100
xdiv out outb ck0 ck90 ck180 ck270 rst vdd 0 clk_div2quad
* three slicers and one demultiplexer clock input on each phase
Nd0p d0 ck0 vddl vddl pmos_lvt l=20n nfin=14 asej=1.2852e-14 adej=6.426e-15 psej=5.14e-07 pdej=6.8e-08
Nd0n d0 ck0 0 0 nmos_lvt l=20n nfin=14 asej=1.2852e-14 adej=6.426e-15 psej=5.14e-07 pdej=6.8e-08
Nd1p d1 ck90 vddl vddl pmos_lvt l=20n nfin=14 asej=1.2852e-14 adej=6.426e-15 psej=5.14e-07 pdej=6.8e-08
Nd1n d1 ck90 0 0 nmos_lvt l=20n nfin=14 asej=1.2852e-14 adej=6.426e-15 psej=5.14e-07 pdej=6.8e-08
Nd2p d2 ck180 vddl vddl pmos_lvt l=20n nfin=14 asej=1.2852e-14 adej=6.426e-15 psej=5.14e-07 pdej=6.8e-08
Nd2n d2 ck180 0 0 nmos_lvt l=20n nfin=14 asej=1.2852e-14 adej=6.426e-15 psej=5.14e-07 pdej=6.8e-08
Nd3p d3 ck270 vddl vddl pmos_lvt l=20n nfin=14 asej=1.2852e-14 adej=6.426e-15 psej=5.14e-07 pdej=6.8e-08
Nd3n d3 ck270 0 0 nmos_lvt l=20n nfin=14 asej=1.2852e-14 adej=6.426e-15 psej=5.14e-07 pdej=6.8e-08
* their outputs' wire, four times a stage's local net
Cd0 d0 0 {4*0.15f*wload}
Cd1 d1 0 {4*0.15f*wload}
Cd2 d2 0 {4*0.15f*wload}
Cd3 d3 0 {4*0.15f*wload}
.control
set numdgt=12
let code = first_code
let tnext = 0.9e-9
while code <= last_code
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
  let tstop = 0.9e-9
  if code > first_code
    if tnext < 0.9e-9
      let tstop = tnext
    end
  end
  let again = 1
  while again > 0
    reset
    save ck out vdd xdly.n3a xdly.n7a xdly.n11a xdly.n15a
    tran 1p $&tstop
    let vh = v(vdd)[0]/2
    let tend = tstop - 5e-12
    let again = 0
    if tstop < 0.9e-9
* a run stopped short: out must be high 5 ps before the stop (its edge in; a .meas that fails voids the run)
      meas tran vend find v(out) at=$&tend
      if vend < vh
        echo "code $&code: no out edge 5 ps before the run's end at $&tstop s; again to 0.9 ns"
        let tstop = 0.9e-9
        let again = 1
        destroy all
      end
    end
  end
  let tck = 0
  let t3 = 0
  let t7 = 0
  let t11 = 0
  let t15 = 0
  let tout = 0
  meas tran tck when v(ck)=$&vh rise=1 td=0.45n
  meas tran t3 when v(xdly.n3a)=$&vh rise=1 td=$&tck
  meas tran t7 when v(xdly.n7a)=$&vh rise=1 td=$&t3
  meas tran t11 when v(xdly.n11a)=$&vh rise=1 td=$&t7
  meas tran t15 when v(xdly.n15a)=$&vh rise=1 td=$&t11
  meas tran tout when v(out)=$&vh rise=1 td=$&t15
  let ok = (tck gt 0.45e-9) and (t3 gt tck) and (t7 gt t3) and (t11 gt t7) and (t15 gt t11)
  let ok = ok and (tout gt t15) and (tout lt tend)
  if ok > 0
    let delay_ps = (tout - tck)*1e12
    echo "code $&code delay $&delay_ps ps"
    print delay_ps
    let tnext = tck + (delay_ps + 12)*1e-12
  else
    echo "code $&code: FAILED: no out edge of the ck edge at $&tck s"
  end
  destroy all
  let code = code + 1
end
if live > 0
* ---- live code changes
  alterparam b0 = 0
  alterparam b1 = 0
  alterparam b2 = 0
  alterparam b3 = 0
  alterparam b4 = 0
  alterparam b5 = 0
  alterparam lv = 1
  reset
  save ck out outb ck0 vdd
  tran 1p 19.5n
  let vh = v(vdd)[0]/2
  let per = 142.857e-12
  let p4 = 2*per
  compose tch values 2n 5.5n 9n 12.5n 16n 19.5n
  compose lcode values 31 32 31 63 0 63
  let minp = 1
  let dev = 0
  let i = 0
  while i < 6
    let ts = tch[i] - 0.35n
    let tc = 0
    let to = 0
    let t0 = 0
    meas tran tc when v(ck)=$&vh rise=1 td=$&ts
    meas tran to when v(out)=$&vh rise=1 td=tc
    meas tran t0 when v(ck0)=$&vh rise=1 td=tc
    let c = lcode[i]
    echo "live interval $&i code $&c: tc to t0"
    print tc to t0
    if i > 0
      let tw = tch[i-1] - 0.1n
      let pmin = 1
      let pmax = 0
      meas tran ta when v(out)=$&vh rise=1 td=$&tw
      meas tran tb when v(outb)=$&vh rise=1 td=$&tw
      meas tran tq when v(ck0)=$&vh rise=1 td=$&tw
      let k = 0
      while k < 16
        meas tran taf when v(out)=$&vh fall=1 td=ta
        meas tran ta1 when v(out)=$&vh rise=1 td=taf
        meas tran tbf when v(outb)=$&vh fall=1 td=tb
        meas tran tb1 when v(outb)=$&vh rise=1 td=tbf
        let wd = vector(4)
        let wd[0] = taf - ta
        let wd[1] = ta1 - taf
        let wd[2] = tbf - tb
        let wd[3] = tb1 - tbf
        if vecmin(wd) < minp
          let minp = vecmin(wd)
        end
        let ta = ta1
        let tb = tb1
        let k = k + 1
      end
      let k = 0
      while k < 8
        meas tran tq1 when v(ck0)=$&vh rise=1 td=tq+10p
        let pq = tq1 - tq
        if pq < pmin
          let pmin = pq
        end
        if pq > pmax
          let pmax = pq
        end
        let tq = tq1
        let k = k + 1
      end
      if i < 3
        if abs(pmin - p4) > dev
          let dev = abs(pmin - p4)
        end
        if abs(pmax - p4) > dev
          let dev = abs(pmax - p4)
        end
      end
      let c1 = lcode[i-1]
      let c2 = lcode[i]
      let pmin = pmin*1e12
      let pmax = pmax*1e12
      echo "live change $&c1 -> $&c2: ck0 period $&pmin .. $&pmax ps"
    end
    let i = i + 1
  end
  let minp = minp*1e12
  let dev = dev*1e12
  echo "live_min_pulse_ps = $&minp"
  echo "live_ck0_dev_ps = $&dev"
end
.endc
