* clk_delay bench: codes 0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 47, 48, 63 at 7 GHz
* Source: complementary rail-to-rail 7 GHz clock, 15 ps ramps, each leg through 100 ohm (stands for clk_rx).
* Load: the clock inputs of clk_div2quad on out and on outb, as a transistor replica: its two latches put
* 2 + 2 NMOS clock fins and 2 + 2 PMOS clock fins on each clock net, an inverter of nfin 4/4.
* Delay: input crossing of vdd/2 to output crossing of vdd/2, sixth rising edge (the line starts from a
* defined low state, so output edge k belongs to input edge k at any code).
* Carries: a binary-weighted line is least sure to be monotonic where a carry turns the low bits off and the next
* bit on (code 2^k - 1 to 2^k: each bit's weight against the sum of the bits below it), so the bench takes each
* such step of the six bits, 0 -> 1, 1 -> 2, 3 -> 4, 7 -> 8, 15 -> 16, 31 -> 32, and 47 -> 48 with the top
* bit on; carry_step_min_ps is the smallest of them (the project's row clk_delay_carry_step: no carry lowers the
* delay). The delay bench (benches/delay.sp) takes every step of the whole forwarded-clock path at its corner.
* Swing: at code 63, min and max of each of the sixteen loaded nodes over the last 0.4 ns; swing_min_pct is
* the smallest (max - min) / vdd of them (100 % = rail to rail; an edge too slow for the half period shows
* as a node that no longer reaches a rail).
.param per=142.857p
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vip ip 0 pulse(0 {vdd} 20p 15p 15p {per/2-15p} {per})
vin inn 0 pulse({vdd} 0 20p 15p 15p {per/2-15p} {per})
rip ip in 100
rin inn inb 100
vc0 c0 0 {b0*vdd}
vc1 c1 0 {b1*vdd}
vc2 c2 0 {b2*vdd}
vc3 c3 0 {b3*vdd}
vc4 c4 0 {b4*vdd}
vc5 c5 0 {b5*vdd}
xdut in inb c0 c1 c2 c3 c4 c5 out outb vdd 0 clk_delay
* clk_div2quad clock-input replica on each output
Nlp1 lo1 out vddl vddl pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nln1 lo1 out 0 0 nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nlp2 lo2 outb vddl vddl pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nln2 lo2 outb 0 0 nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
.control
compose codes values 0 1 2 3 4 7 8 15 16 31 32 47 48 63
let dly = codes*0
let n = length(codes)
let dworst = 50
let i0ua = 0
let swmin = 1000
let i63ua = 0
let i = 0
while i < n
  let code = codes[i]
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
  save in out outb vdd vdd#branch xdut.n1a xdut.n2a xdut.n5a xdut.n6a xdut.n9a xdut.n10a xdut.n13a xdut.n14a
  save xdut.n1b xdut.n2b xdut.n5b xdut.n6b xdut.n9b xdut.n10b xdut.n13b xdut.n14b
  tran 1p 1.3n
  let vh = v(vdd)[0]/2
  meas tran tir when v(in)=$&vh rise=6
  meas tran tor when v(out)=$&vh rise=6
  meas tran tof when v(out)=$&vh fall=1 td=tor
  meas tran iavg avg i(vdd) from=tir to=tir+428.571p
  let dnow = (tor-tir)*1e12
  let duty = (tof-tor)/142.857e-12*100
  let iua = -iavg*1e6
  echo "code $&code delay $&dnow ps, out duty $&duty %, supply $&iua uA"
  if abs(duty-50) > abs(dworst-50)
    let dworst = duty
  end
  if code = 0
    let i0ua = iua
  end
  if code = 63
    let i63ua = iua
    foreach nd n1a n2a n5a n6a n9a n10a n13a n14a n1b n2b n5b n6b n9b n10b n13b n14b
      meas tran vmx max v(xdut.$nd) from=0.9n to=1.3n
      meas tran vmn min v(xdut.$nd) from=0.9n to=1.3n
      let sw = (vmx - vmn)/v(vdd)[0]*100
      echo "code 63 node $nd swings $&vmn .. $&vmx V"
      if sw < swmin
        let swmin = sw
      end
    end
  end
  let dly[i] = dnow
  let i = i + 1
end
let d0 = dly[0]
let d31 = dly[9]
let d32 = dly[10]
let d63 = dly[13]
let rng = d63 - d0
let s3132 = d32 - d31
* the carry steps: (1 - 0), (2 - 1), (4 - 3), (8 - 7), (16 - 15), (32 - 31), (48 - 47), as pairs of indices
* (ngspice reads an index beyond a vector as its last element without a word: a pair beyond the delays measured
* prints no figure, so that the row has none and fails)
compose clo values 0 1 3 5 7 9 11
let cmin = 1000
let cok = 1
let j = 0
while j < length(clo)
  let ia = clo[j]
  if ia + 1 >= length(dly)
    let cok = 0
  end
  if ia + 1 >= length(codes)
    let cok = 0
  end
  let sc = dly[ia+1] - dly[ia]
  let ca = codes[ia]
  let cb = codes[ia+1]
  echo "carry $&ca -> $&cb step $&sc ps"
  if sc < cmin
    let cmin = sc
  end
  let j = j + 1
end
if cok = 1
  echo "carry_step_min_ps = $&cmin"
else
  echo "carry measurement: a carry pair lies beyond the delays measured; no carry_step_min_ps"
end
echo "delay_c0_ps = $&d0"
echo "delay_c31_ps = $&d31"
echo "delay_c32_ps = $&d32"
echo "delay_c63_ps = $&d63"
echo "range_ps = $&rng"
echo "step_c31_c32_ps = $&s3132"
echo "duty_pct = $&dworst"
echo "supply_c0_ua = $&i0ua"
echo "supply_c63_ua = $&i63ua"
echo "swing_min_pct = $&swmin"
.endc
.end
