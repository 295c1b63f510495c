rx_term bench: DC resistance of the termination at the four PAM4 pad levels and over its 32 trim codes, en high
* signoff supplies models, .temp, .param vdd rscale cscale wload and the rx_term netlist.
* The pad is driven from a swept source through 50 ohm (the channel's impedance); R = V(pad) / I(pad) at the
* points where V(pad) = 1 mV (for 0), vdd/6, vdd/3 and vdd/2, at the trim code trim (default 8, mid-range).
* en and the trim bits t0..t4 come from the logic through 1 kohm. Then the same sweep at each code 0..31 gives
* the resistance at vdd/2 (r_ohm_code<k>) and the code nearest 50 ohm at this corner (an information figure: the
* calibration against the ZQ resistor picks the code). A second instance with en low (code 31) gives the off
* resistance at vdd/2, and .ac gives the pad capacitance at 7 GHz at code trim.
.param trim=8
.param tc={trim}
vdd vdd 0 {vdd}
ven eng 0 {vdd}
Ren eng en 1k
vt0 tg0 0 {vdd*(floor(tc/1) - 2*floor(tc/2))}
vt1 tg1 0 {vdd*(floor(tc/2) - 2*floor(tc/4))}
vt2 tg2 0 {vdd*(floor(tc/4) - 2*floor(tc/8))}
vt3 tg3 0 {vdd*(floor(tc/8) - 2*floor(tc/16))}
vt4 tg4 0 {vdd*(floor(tc/16) - 2*floor(tc/32))}
Rt0 tg0 t0 1k
Rt1 tg1 t1 1k
Rt2 tg2 t2 1k
Rt3 tg3 t3 1k
Rt4 tg4 t4 1k
vs src 0 0 ac 1
Rsrc src pad 50
xdut pad en t0 t1 t2 t3 t4 vdd 0 rx_term
vs2 src2 0 {vdd}
Rsrc2 src2 pad2 50
vt5 tg5 0 {vdd}
Rt5 tg5 toff 1k
xoff pad2 0 toff toff toff toff toff vdd 0 rx_term
.control
set noaskquit
dc vs 0 1.2 0.001
let ipad = -i(vs)
let r = v(pad)/ipad
let vdv = v(vdd)[0]
let u1 = vdv/6
let u2 = vdv/3
let u3 = vdv/2
set su3 = "$&u3"
meas dc r0 find r when v(pad)=0.001
meas dc r1 find r when v(pad)=$&u1
meas dc r2 find r when v(pad)=$&u2
meas dc r3 find r when v(pad)=$&u3
let rmax = max(max(r0, r1), max(r2, r3))
let rmin = min(min(r0, r1), min(r2, r3))
let rspread = (rmax - rmin)/r3*100
let code = (v(t0)[0] + 2*v(t1)[0] + 4*v(t2)[0] + 8*v(t3)[0] + 16*v(t4)[0])/vdv
echo "trim_code = $&code"
echo "r_at_0mv = $&r0"
echo "r_at_117mv = $&r1"
echo "r_at_233mv = $&r2"
echo "r_at_350mv = $&r3"
echo "r_spread_pct = $&rspread"
op
let roff = (v(src2) - v(pad2))/50
let roff = v(pad2)/roff/1e3
echo "r_off_kohm = $&roff"
alter vs dc = 0.35
ac lin 1 7g 7g
let yp = -i(vs)/v(pad) - 1/50
let cp = imag(yp)/(2*3.14159265*7e9)*1e15
let cpr = real(cp)
echo "pad_cap_ff = $&cpr"
set best = -1
set dbest = 1e9
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam tc = $k
  reset
  dc vs 0.5 1.3 0.002
  let r = v(pad)/(-i(vs))
  meas dc rk find r when v(pad)=$su3
  echo "r_ohm_code$k = $&rk"
  let dk = abs(rk - 50)
  if dk < $dbest
    set dbest = "$&dk"
    set best = $k
    set rbest = "$&rk"
  end
end
echo "code_nearest_50 = $best"
echo "r_nearest_50_ohm = $rbest"
.endc
.end
