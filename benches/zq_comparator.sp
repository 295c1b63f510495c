zq_comparator bench: references and their settling, offset, decision time and supply current of the ZQ comparator
* signoff supplies models, .temp, .param vdd rscale cscale wload and the zq_comparator netlist.
* ZQ pad: a source through 25 ohm (the replica driver's Thevenin, about 50 ohm, in parallel with the 50 ohm ZQ
* resistor) with the pad's 200 fF. Clock: 218.75 MHz (875 MHz / 4, period T = 4571.43 ps), 0 to vdd, 15 ps
* edges, through 100 ohm; rising edge k at 2 ns + k T. rsel0, rsel1 from the logic through 1 kohm. out drives a
* logic input (inverter pmos nfin=2 / nmos nfin=2).
* For each rsel = 0, 1, 2 (a transient each): the references from an operating point (the ladder taps, and the
* node ref after the transmission gates), their error against vdd/6, vdd/3, vdd/2; then the pad at the ideal
* reference vr plus: -10 mV at edge 0, +10 mV at edge 1, -10 mV at edge 2 (decision time, clock at vdd/2 to out
* at vdd/2, the worse of rise and fall, at 10 mV), then a linear ramp from -3 to +3 mV over edges 4 to 28
* (0.25 mV a decision) and back to -3 mV over edges 29 to 53. The flip points up and down (half-way between the
* two decisions around each flip) give offset = their mean less the reference at ref, and hysteresis = their
* difference; decision_time_small is clock to out at the up flip (an overdrive of at most 0.25 mV). Supply
* current: the mean vdd current over edges 4 to 53 (the ladder's 117 uA included).
* The kickback, in the same transient: from the reset edge of decision 20 (clk falling) to 10 ps before decision
* 21, node ref against its operating point: its peak, what is left at the decision, and the time after the edge
* when it last stands 100 uV or more off (the whole 2.286 ns window when it still does at its end); node zqi
* against the pad's source: its peak and what is left (the RC's lag behind the ramp is in it).
* The reference after an rsel change (a fourth transient, rs = 3): rsel steps 0 -> 2 -> 0 -> 1 -> 2 -> 1 -> 0 every
* 10 ns with the clock held low, as the logic holds zq_clk while a code and rsel settle; node ref against the
* operating point of the new rsel: the time after the rsel source's edge when it last stands 100 uV or more off,
* and what is left 5.714 ns after the edge (5 word-clock cycles at 875 MHz, one less than the logic's least settle:
* 6 cycles from the edge that registers rsel to the one that raises zq_clk, rtl/zq_cal.sv); the settle reads 9.9 ns,
* the whole dwell, when ref still stands 100 uV or more off at its end.
.param rs=0 ts=4571.43p t0=2n
.param vr = {rs == 0 ? vdd/6 : rs == 2 ? vdd/2 : vdd/3}
* rs = 3: the reference selection steps (rsel 0, 2, 0, 1, 2, 1, 0 at 5 ns + j 10 ns, j = 1..6, 15 ps edges), the
* clock held low (the logic's zq_clk is low while a code and rsel settle), the pad's waveform around vdd/3
.param st = {rs == 3 ? vdd : 0}
.param ckh = {rs == 3 ? 0 : vdd}
vdd vdd 0 {vdd}
vr0 r0g r0s {(rs == 1) ? vdd : 0}
vs0 r0s 0 pwl(0 0 35n 0 35.015n {st} 45n {st} 45.015n 0 55n 0 55.015n {st} 65n {st} 65.015n 0)
vr1 r1g r1s {(rs == 2) ? vdd : 0}
vs1 r1s 0 pwl(0 0 15n 0 15.015n {st} 25n {st} 25.015n 0 45n 0 45.015n {st} 55n {st} 55.015n 0)
Rr0 r0g rsel0 1k
Rr1 r1g rsel1 1k
vclk ckg 0 pulse(0 {ckh} {t0 - 7.5p} 15p 15p {ts/2 - 15p} {ts})
Rclk ckg clk 100
vz zg 0 pwl(0 {vr-10m} {t0+0.5*ts} {vr-10m} {t0+0.6*ts} {vr+10m} {t0+1.5*ts} {vr+10m} {t0+1.6*ts} {vr-10m}
+ {t0+3*ts} {vr-3m} {t0+4*ts} {vr-3m} {t0+28*ts} {vr+3m} {t0+29*ts} {vr+3m} {t0+53*ts} {vr-3m} {t0+55*ts} {vr-3m})
Rz zg zq 25
Cpad zq 0 {200f*cscale}
xdut zq rsel0 rsel1 clk out vdd 0 zq_comparator
Nlp lo out vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nln lo out 0 0 nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
* the SR latch has a metastable DC solution: the transient's operating point holds out at 0
.ic v(out)=0
* gear at a 2 ps step; a transient that ngspice stops ("timestep too small", seen about once in a few hundred
* decisions with either rule: docs/failures/zq_comparator-time-step.md) is run again at a 1 ps step
.option method=gear
.control
set noaskquit
let k = 0
while k < 3
  alterparam rs = $&k
  reset
  op
  let vd = v(vdd)
  let vrr = v(xdut.ref)
  let vt = v(xdut.t1)
  let vid = vd/6
  if k = 1
    let vt = v(xdut.t2)
    let vid = vd/3
  end
  if k = 2
    let vt = v(xdut.t3)
    let vid = vd/2
  end
  let vrmv = vrr*1e3
  let erruv = (vrr - vid)*1e6
  let tapuv = (vt - vrr)*1e6
  echo "ref_mv_rsel$&k = $&vrmv"
  echo "ref_err_uv_rsel$&k = $&erruv"
  echo "tg_drop_uv_rsel$&k = $&tapuv"
  set svid = "$&vid"
  set svrr = "$&vrr"
  set svd = "$&vd"
  if k = 0
    set sref0 = "$&vrr"
  end
  if k = 1
    set sref1 = "$&vrr"
  end
  if k = 2
    set sref2 = "$&vrr"
  end
  tran 1p 252n 0 2p
  let tend = time[length(time) - 1]
  if tend < 251e-9
    echo "rsel $&k: ngspice stopped the transient at $&tend s; again at a 1 ps step"
    tran 1p 252n 0 1p
  end
  let vid = $svid
  let vrr = $svrr
  let vh = $svd/2
  let ts = 4571.43e-12
  let t0 = 2e-9
  meas tran tcr trig v(clk) val=$&vh rise=2 targ v(out) val=$&vh rise=1
  meas tran tcf trig v(clk) val=$&vh rise=3 targ v(out) val=$&vh fall=1
  let tup0 = t0 + 3.6*ts
  let tdn0 = t0 + 28.6*ts
  meas tran tfu when v(out)=$&vh rise=1 from=$&tup0
  meas tran tfd when v(out)=$&vh fall=1 from=$&tdn0
  let ku = floor((tfu - t0)/ts)
  let kd = floor((tfd - t0)/ts)
  let vu = vid + (-3 + 0.25*(ku - 4) - 0.125)*1e-3
  let vdn = vid + (3 - 0.25*(kd - 29) + 0.125)*1e-3
  let offuv = ((vu + vdn)/2 - vrr)*1e6
  let hysuv = (vu - vdn)*1e6
  let tdec = tcr
  if tcf gt tdec
    let tdec = tcf
  end
  let tdec = tdec*1e12
  let tsm = (tfu - (t0 + ku*ts))*1e12
  let ta = t0 + 4*ts
  let tb = t0 + 53*ts
  meas tran qdd integ i(vdd) from=$&ta to=$&tb
  let iua = -qdd/(tb - ta)*1e6
  echo "offset_uv_rsel$&k = $&offuv"
  echo "hysteresis_uv_rsel$&k = $&hysuv"
  echo "decision_time_ps_rsel$&k = $&tdec"
  echo "decision_time_small_ps_rsel$&k = $&tsm"
  echo "supply_current_ua_rsel$&k = $&iua"
  * the kickback: ref (and zqi) from the reset edge of decision 20 (clk falling) to 10 ps before decision 21,
  * against ref's operating point (zqi against the pad's source); settle = the last time |ref - settled| is 100 uV
  * or more (the whole window when it still is at its end, 0 when it never is)
  let tkf = t0 + 20.5*ts
  let tkr = t0 + 21*ts - 10e-12
  let dref = v(xdut.ref) - vrr
  let adr = abs(dref)
  let dzq = v(xdut.zqi) - v(zg)
  meas tran kmax max adr from=$&tkf to=$&tkr
  meas tran kres find dref at=$&tkr
  meas tran zmax max dzq from=$&tkf to=$&tkr
  meas tran zmin min dzq from=$&tkf to=$&tkr
  meas tran zres find dzq at=$&tkr
  let tks = 0
  if kmax ge 1e-4
    let tks = tkr - tkf
    if abs(kres) lt 1e-4
      meas tran tkl when adr=1e-4 fall=last from=$&tkf to=$&tkr
      let tks = tkl - tkf
    end
  end
  let zpk = zmax
  if -zmin gt zpk
    let zpk = -zmin
  end
  let kpkuv = kmax*1e6
  let kresuv = kres*1e6
  let tksps = tks*1e12
  let zpkuv = zpk*1e6
  let zresuv = zres*1e6
  echo "ref_kick_peak_uv_rsel$&k = $&kpkuv"
  echo "ref_kick_residue_uv_rsel$&k = $&kresuv"
  echo "ref_kick_settle_ps_rsel$&k = $&tksps"
  echo "zqi_kick_peak_uv_rsel$&k = $&zpkuv"
  echo "zqi_kick_residue_uv_rsel$&k = $&zresuv"
  let k = k + 1
end
* the reference after each rsel change (rs = 3: 0 -> 2 -> 0 -> 1 -> 2 -> 1 -> 0, the clock low), against the
* operating point of the new rsel above: settle = the last time |ref - settled| is 100 uV or more after the rsel
* source's edge, residue = |ref - settled| 5.714 ns after it (a word-clock cycle inside the logic's least window)
alterparam rs = 3
reset
tran 1p 76n 0 5p
let tend = time[length(time) - 1]
if tend < 75e-9
  echo "rsel steps: ngspice stopped the transient at $&tend s; again at a 1 ps step"
  tran 1p 76n 0 1p
end
compose newc values 2 0 1 2 1 0
let j = 0
foreach tr 0to2 2to0 0to1 1to2 2to1 1to0
  let nc = newc[j]
  let sv = $sref0
  if nc = 1
    let sv = $sref1
  end
  if nc = 2
    let sv = $sref2
  end
  let tj = 15.0075e-9 + j*10e-9
  let tw = tj + 5.714e-9
  let te = tj + 9.9e-9
  let ads = abs(v(xdut.ref) - sv)
  meas tran sres find ads at=$&tw
  meas tran sfin find ads at=$&te
  let slps = (te - tj)*1e12
  if sfin lt 1e-4
    meas tran sl when ads=1e-4 fall=last from=$&tj to=$&te
    let slps = (sl - tj)*1e12
  end
  let sresuv = sres*1e6
  echo "ref_step_settle_ps_$tr = $&slps"
  echo "ref_step_residue_uv_$tr = $&sresuv"
  let j = j + 1
end
.endc
.end
