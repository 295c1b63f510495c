* clk_div2quad bench: 7 GHz complementary clock in, four 3.5 GHz phases out
* Source: complementary rail-to-rail 7 GHz clock, 15 ps ramps, each leg through 100 ohm (stands for
* clk_delay's output stage). rst through 100 ohm: high from t = 0, released at 100..115 ps.
* Load on each phase: three StrongARM slicer clock inputs (inverter replicas nfin 4/4) and one
* demultiplexer clock input (nfin 2/2), supplied from a separate source so that supply_ua is the divider's own
* current (which includes charging these gates).
* Figures, over the third ck0 period after reset: phase_err_ps = worst |t(ck90,180,270 rise) - t(ck0 rise) -
* k UI|; duty_pct = the duty of the phase farthest from 50 %; supply_ua over two 3.5 GHz periods.
* Input duty: the run is repeated with ck high for 45 % and for 55 % of the period (ckb its complement, so
* rising ckb comes 0.45 or 0.55 period after rising ck): quad_err_d45_ps and quad_err_d55_ps are the worst
* |phase error| of ck90, ck180, ck270 against 1, 2, 3 UI after ck0 there (signed errors echoed). A divider
* that takes ck90 from rising ckb moves ck90 and ck270 by (duty - 50 %) x 142.9 ps: 7.1 ps at 45 or 55 %.
.param per=142.857p
.param duty=0.5
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vckp a 0 pulse(0 {vdd} 20p 15p 15p {duty*per-15p} {per})
vckn b 0 pulse({vdd} 0 20p 15p 15p {duty*per-15p} {per})
rckp a ck 100
rckn b ckb 100
vrst r 0 pwl(0 {vdd} 100p {vdd} 115p 0)
rrst r rst 100
xdut ck ckb ck0 ck90 ck180 ck270 rst vdd 0 clk_div2quad
.subckt tb_div_ldinv i o vdd vss n=1
Np o i vdd vdd pmos_lvt l=20n nfin={n} asej={9.18e-16*(floor(ceil((n)/12)/2)+1)*(n)/ceil((n)/12)} adej={9.18e-16*ceil(ceil((n)/12)/2)*(n)/ceil((n)/12)} psej={6.8e-08*(floor(ceil((n)/12)/2)+1)+2.7e-08*(2-(ceil((n)/12)-2*floor(ceil((n)/12)/2)))*(n)/ceil((n)/12)} pdej={6.8e-08*ceil(ceil((n)/12)/2)+2.7e-08*(ceil((n)/12)-2*floor(ceil((n)/12)/2))*(n)/ceil((n)/12)}
Nn o i vss vss nmos_lvt l=20n nfin={n} asej={9.18e-16*(floor(ceil((n)/12)/2)+1)*(n)/ceil((n)/12)} adej={9.18e-16*ceil(ceil((n)/12)/2)*(n)/ceil((n)/12)} psej={6.8e-08*(floor(ceil((n)/12)/2)+1)+2.7e-08*(2-(ceil((n)/12)-2*floor(ceil((n)/12)/2)))*(n)/ceil((n)/12)} pdej={6.8e-08*ceil(ceil((n)/12)/2)+2.7e-08*(ceil((n)/12)-2*floor(ceil((n)/12)/2))*(n)/ceil((n)/12)}
.ends
.subckt tb_div_load i vdd vss
xs1 i o1 vdd vss tb_div_ldinv n=4
xs2 i o2 vdd vss tb_div_ldinv n=4
xs3 i o3 vdd vss tb_div_ldinv n=4
xd1 i o4 vdd vss tb_div_ldinv n=2
.ends
xl0 ck0 vddl 0 tb_div_load
xl90 ck90 vddl 0 tb_div_load
xl180 ck180 vddl 0 tb_div_load
xl270 ck270 vddl 0 tb_div_load
.control
compose duties values 0.5 0.45 0.55
let qerr = duties*0
let idu = 0
while idu < 3
  let du = duties[idu]
  alterparam duty = $&du
  reset
  tran 1p 1.5n
  let vh = v(vdd)[0]/2
  let ui = 71.4286e-12
  meas tran tck1 when v(ck)=$&vh rise=1 td=115p
  meas tran tfirst when v(ck0)=$&vh rise=1
  meas tran t0 when v(ck0)=$&vh rise=3
  meas tran t90 when v(ck90)=$&vh rise=1 td=t0
  meas tran t180 when v(ck180)=$&vh rise=1 td=t0
  meas tran t270 when v(ck270)=$&vh rise=1 td=t0
  meas tran f0 when v(ck0)=$&vh fall=1 td=t0
  meas tran f90 when v(ck90)=$&vh fall=1 td=t90
  meas tran f180 when v(ck180)=$&vh fall=1 td=t180
  meas tran f270 when v(ck270)=$&vh fall=1 td=t270
  meas tran tck when v(ck)=$&vh rise=1 td=t0-50p
  meas tran iavg avg i(vdd) from=t0 to=t0+571.43p
  let e90 = abs(t90-t0-ui)
  let e180 = abs(t180-t0-2*ui)
  let e270 = abs(t270-t0-3*ui)
  let pe = e90
  if e180 > pe
    let pe = e180
  end
  if e270 > pe
    let pe = e270
  end
  let d0 = (f0-t0)/(4*ui)*100
  let d90 = (f90-t90)/(4*ui)*100
  let d180 = (f180-t180)/(4*ui)*100
  let d270 = (f270-t270)/(4*ui)*100
  let dw = d0
  if abs(d90-50) > abs(dw-50)
    let dw = d90
  end
  if abs(d180-50) > abs(dw-50)
    let dw = d180
  end
  if abs(d270-50) > abs(dw-50)
    let dw = d270
  end
  let pe_ps = pe*1e12
  let s90 = (t90-t0-ui)*1e12
  let s180 = (t180-t0-2*ui)*1e12
  let s270 = (t270-t0-3*ui)*1e12
  let dpct = du*100
  echo "input duty $&dpct %: phase errors ck90 $&s90 ck180 $&s180 ck270 $&s270 ps"
  let qerr[idu] = pe_ps
  if idu = 0
    let iua = -iavg*1e6
    let ckq = (t0-tck)*1e12
    let tfirst_ps = (tfirst-tck1)*1e12
    echo "rising ck to rising ck0 $&ckq ps; first ck0 rise $&tfirst_ps ps after the first ck rise after reset"
    echo "duty ck0 $&d0 ck90 $&d90 ck180 $&d180 ck270 $&d270 %"
    echo "phase_err_ps = $&pe_ps"
    echo "duty_pct = $&dw"
    echo "supply_ua = $&iua"
    echo "ck_to_ck0_ps = $&ckq"
  end
  destroy all
  let idu = idu + 1
end
let q45 = qerr[1]
let q55 = qerr[2]
echo "quad_err_d45_ps = $&q45"
echo "quad_err_d55_ps = $&q55"
.endc
.end
