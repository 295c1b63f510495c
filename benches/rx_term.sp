rx_term bench: DC resistance of the termination at the four PAM4 pad levels, en high
* signoff supplies models, .temp, .param vdd rscale cscale wload and the rx_term netlist.
* The pad is driven from a swept source through 50 ohm (the channel's impedance); R = V(pad) / I(pad) at the
* points where V(pad) = 1 mV (for 0), vdd/6, vdd/3 and vdd/2. en comes from the logic through 1 kohm.
* A second instance with en low gives the off resistance at vdd/2, and .ac gives the pad capacitance at 7 GHz.
vdd vdd 0 {vdd}
ven eng 0 {vdd}
Ren eng en 1k
vs src 0 0 ac 1
Rsrc src pad 50
xdut pad en vdd 0 rx_term
vs2 src2 0 {vdd}
Rsrc2 src2 pad2 50
xoff pad2 0 vdd 0 rx_term
.control
set noaskquit
dc vs 0 1.2 0.001
let ipad = -i(vs)
let r = v(pad)/ipad
let vdv = v(vdd)[0]
let u1 = vdv/6
let u2 = vdv/3
let u3 = vdv/2
meas dc r0 find r when v(pad)=0.001
meas dc r1 find r when v(pad)=$&u1
meas dc r2 find r when v(pad)=$&u2
meas dc r3 find r when v(pad)=$&u3
let rmax = max(max(r0, r1), max(r2, r3))
let rmin = min(min(r0, r1), min(r2, r3))
let rspread = (rmax - rmin)/r3*100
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
.endc
.end
