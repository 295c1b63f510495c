* tx_clkbuf bench: the four quadrature 3.5 GHz TX clocks from the bench through 100 ohm, into tx_clkbuf, whose
* outputs drive the real cells that take them: ck0 and ck180 a tx_ser2to1 (running: rst released, so its divider and
* nine flops switch), all four phases and all four 25 % pulses p0..p3 five tx_ser4to1 (one a driver branch, static
* words of different patterns, so their muxes switch every UI; each q into its driver branch's first pre-driver
* inverter, each qb of the three pull-up branches mu0..mu2 into a first inverter of their PMOS gate path, 1/1; md0's
* and md1's qb carry only their wire). The loads run on their own
* supply vddl, tx_clkbuf on vtck, whose current is the buffer's energy. Sources: 15 ps 0-100 % ramps, rail to
* rail; source k (ck0, ck90, ck180, ck270) rises mid-ramp at 100 ps + k UI + n T3.5 and falls 2 UI later. rst falls
* at 792.9 ps (between ck0 edges 3 and 4). The delay_, rise_, fall_, duty_ and input_load_ figures are printed for
* each phase ck0, ck90, ck180, ck270 (<ph>).
* Figures, taken on edge 5 of each phase (n = 4, after reset and start-up):
*   delay_<ph>_rise_ps / _fall_ps: input pin (after the 100 ohm) mid-rail to output mid-rail;
*   rise_<ph>_ps / fall_<ph>_ps: output 20-80 % edge; duty_<ph>_pct: output high time over T3.5;
*   phase_skew_rise_ps / phase_skew_fall_ps: spread over the four outputs of (output crossing - the source's own
*   mid-ramp time), i.e. how far the four phases sit from exact 1 UI spacing; duty_error_max_pct: worst |duty - 50|;
*   input_load_<ph>_ff: charge the bench source gives in one rising ramp over vdd;
*   supply_current_ua, power_uw (mean over four T3.5 from vtck), energy_fj_per_bit (power over 28 Gb/s).
* Pulses p<k> (k = 0..3; p(k) high in UI slot k: rises with ck(90k), falls with ck(90(k-1))), taken on the pulse that
*   rises after source edge 5 of ck(90k) (n = 4):
*   pulse_delay_p<k>_ps: input pin ck(90k) rising mid-rail to p<k> rising mid-rail; pulse_width_p<k>_ps: p<k>'s
*   mid-rail high time; pulse_rise_p<k>_ps / pulse_fall_p<k>_ps: 20-80 % edges; pulse_overlap_p<k>_ps: p<k>'s
*   falling crossing less p<k+1>'s rising crossing (p4 = p0 of the next period; > 0: the two overlap);
*   pulse_overlap_pp_ps: the peak to peak of the four; pulse_width_pp_ps: that of the four widths.
Vtck vtck 0 {vdd}
Vddl vddl 0 {vdd}
Vsck0 sck0 0 pulse(0 {vdd} 92.500p 15.0p 15.0p 127.857p 285.714p)
Rsck0 sck0 in0 {100*rscale}
Vsck90 sck90 0 pulse(0 {vdd} 163.929p 15.0p 15.0p 127.857p 285.714p)
Rsck90 sck90 in90 {100*rscale}
Vsck180 sck180 0 pulse(0 {vdd} 235.357p 15.0p 15.0p 127.857p 285.714p)
Rsck180 sck180 in180 {100*rscale}
Vsck270 sck270 0 pulse(0 {vdd} 306.786p 15.0p 15.0p 127.857p 285.714p)
Rsck270 sck270 in270 {100*rscale}
Vsrst srst 0 pwl(0 {vdd} 785.36p {vdd} 800.36p 0)
Rsrst srst rst {100*rscale}
xdut in0 in90 in180 in270 ck0 ck90 ck180 ck270 p0 p1 p2 p3 vtck 0 tx_clkbuf
* loads: tx_ser2to1 on ck0/ck180 (its data pins static, alternating), five tx_ser4to1 on all four phases and pulses
xs2 vddl 0 vddl 0 vddl 0 vddl 0 0 vddl 0 vddl 0 vddl 0 vddl ck0 ck180 s2q0 s2q1 s2q2 s2q3 s2q4 s2q5 s2q6 s2q7
+ s2h rst vddl 0 tx_ser2to1
xs4mu0 vddl 0 vddl 0 ck0 ck90 ck180 ck270 p0 p1 p2 p3 qmu0 qbmu0 vddl 0 tx_ser4to1
xs4mu1 vddl vddl 0 0 ck0 ck90 ck180 ck270 p0 p1 p2 p3 qmu1 qbmu1 vddl 0 tx_ser4to1
xs4mu2 0 vddl vddl 0 ck0 ck90 ck180 ck270 p0 p1 p2 p3 qmu2 qbmu2 vddl 0 tx_ser4to1
xs4md0 0 vddl 0 vddl ck0 ck90 ck180 ck270 p0 p1 p2 p3 qmd0 qbmd0 vddl 0 tx_ser4to1
xs4md1 vddl 0 0 vddl ck0 ck90 ck180 ck270 p0 p1 p2 p3 qmd1 qbmd1 vddl 0 tx_ser4to1
* each tx_ser4to1 q into its driver branch's first pre-driver inverter (nfin 1/1, md0 2/2) and that net's wire;
* qb of mu0..mu2 into a first inverter of the PMOS gate path (1/1)
.subckt tb_inv a y vdd vss nf=1
Np y a vdd vdd pmos_lvt l=20n nfin={nf} asej={9.18e-16*(floor(ceil((nf)/12)/2)+1)*(nf)/ceil((nf)/12)} adej={9.18e-16*ceil(ceil((nf)/12)/2)*(nf)/ceil((nf)/12)} psej={6.8e-08*(floor(ceil((nf)/12)/2)+1)+2.7e-08*(2-(ceil((nf)/12)-2*floor(ceil((nf)/12)/2)))*(nf)/ceil((nf)/12)} pdej={6.8e-08*ceil(ceil((nf)/12)/2)+2.7e-08*(ceil((nf)/12)-2*floor(ceil((nf)/12)/2))*(nf)/ceil((nf)/12)}
Nn y a vss vss nmos_lvt l=20n nfin={nf} asej={9.18e-16*(floor(ceil((nf)/12)/2)+1)*(nf)/ceil((nf)/12)} adej={9.18e-16*ceil(ceil((nf)/12)/2)*(nf)/ceil((nf)/12)} psej={6.8e-08*(floor(ceil((nf)/12)/2)+1)+2.7e-08*(2-(ceil((nf)/12)-2*floor(ceil((nf)/12)/2)))*(nf)/ceil((nf)/12)} pdej={6.8e-08*ceil(ceil((nf)/12)/2)+2.7e-08*(ceil((nf)/12)-2*floor(ceil((nf)/12)/2))*(nf)/ceil((nf)/12)}
Cw y vss {0.15f*wload}
.ends tb_inv
xlmu0 qmu0 lmu0 vddl 0 tb_inv nf=1
xlmu1 qmu1 lmu1 vddl 0 tb_inv nf=1
xlmu2 qmu2 lmu2 vddl 0 tb_inv nf=1
xlmd0 qmd0 lmd0 vddl 0 tb_inv nf=2
xlmd1 qmd1 lmd1 vddl 0 tb_inv nf=1
xbmu0 qbmu0 bmu0 vddl 0 tb_inv nf=1
xbmu1 qbmu1 bmu1 vddl 0 tb_inv nf=1
xbmu2 qbmu2 bmu2 vddl 0 tb_inv nf=1
.control
tran 0.5p 2500p
meas tran vddv avg v(vtck) from=10p to=50p >> meas_detail.txt
let vh = vddv/2
let v20 = 0.2*vddv
let v80 = 0.8*vddv
let tper = 285.7143e-12
let ui = 71.4286e-12
let sk_rmin = 1
let sk_rmax = -1
let sk_fmin = 1
let sk_fmax = -1
let derr = 0
let k = 0
foreach ph 0 90 180 270
  let tsr = 100e-12 + k*ui + 4*tper
  let tsf = tsr + 2*ui
  meas tran dr trig v(in$ph) val=$&vh rise=5 targ v(ck$ph) val=$&vh rise=5 >> meas_detail.txt
  meas tran df trig v(in$ph) val=$&vh fall=5 targ v(ck$ph) val=$&vh fall=5 >> meas_detail.txt
  meas tran tr trig v(ck$ph) val=$&v20 rise=5 targ v(ck$ph) val=$&v80 rise=5 >> meas_detail.txt
  meas tran tf trig v(ck$ph) val=$&v80 fall=5 targ v(ck$ph) val=$&v20 fall=5 >> meas_detail.txt
  meas tran tor when v(ck$ph)=$&vh rise=5 >> meas_detail.txt
  meas tran tof when v(ck$ph)=$&vh fall=5 >> meas_detail.txt
  let a = dr*1e12
  echo "delay_ck{$ph}_rise_ps = $&a"
  let a = df*1e12
  echo "delay_ck{$ph}_fall_ps = $&a"
  let a = tr*1e12
  echo "rise_ck{$ph}_ps = $&a"
  let a = tf*1e12
  echo "fall_ck{$ph}_ps = $&a"
  let duty = (tof - tor)/tper*100
  echo "duty_ck{$ph}_pct = $&duty"
  let derr = max(derr, abs(duty - 50))
  let sr = tor - tsr
  let sf = tof - tsf
  let sk_rmin = min(sk_rmin, sr)
  let sk_rmax = max(sk_rmax, sr)
  let sk_fmin = min(sk_fmin, sf)
  let sk_fmax = max(sk_fmax, sf)
  let tq0 = tsr - 2*tper - 10e-12
  let tq1 = tq0 + 20e-12
  meas tran qin integ i(vsck$ph) from=$&tq0 to=$&tq1 >> meas_detail.txt
  let a = -qin/vddv*1e15
  echo "input_load_ck{$ph}_ff = $&a"
  let k = k + 1
end
let a = (sk_rmax - sk_rmin)*1e12
echo "phase_skew_rise_ps = $&a"
let a = (sk_fmax - sk_fmin)*1e12
echo "phase_skew_fall_ps = $&a"
echo "duty_error_max_pct = $&derr"
let k = 0
let ovmin = 1
let ovmax = -1
let pwmin = 1
let pwmax = -1
foreach pk 0 1 2 3
  let kn = k + 1 - 4*floor((k + 1)/4)
  let tsr = 100e-12 + k*ui + 4*tper
  let tsn = 100e-12 + (k + 1)*ui + 4*tper
  let ph = 90*k
  meas tran tpr when v(p$pk)=$&vh rise=1 td=$&tsr >> meas_detail.txt
  meas tran tpf when v(p$pk)=$&vh fall=1 td=$&tpr >> meas_detail.txt
  meas tran tnr when v(p$&kn)=$&vh rise=1 td=$&tsn >> meas_detail.txt
  let tsi = tsr - 20e-12
  meas tran tir when v(in$&ph)=$&vh rise=1 td=$&tsi >> meas_detail.txt
  meas tran pr trig v(p$pk) val=$&v20 rise=1 td=$&tsr targ v(p$pk) val=$&v80 rise=1 td=$&tsr >> meas_detail.txt
  meas tran pf trig v(p$pk) val=$&v80 fall=1 td=$&tpr targ v(p$pk) val=$&v20 fall=1 td=$&tpr >> meas_detail.txt
  let a = (tpr - tir)*1e12
  echo "pulse_delay_p{$pk}_ps = $&a"
  let w = tpf - tpr
  let a = w*1e12
  echo "pulse_width_p{$pk}_ps = $&a"
  let a = pr*1e12
  echo "pulse_rise_p{$pk}_ps = $&a"
  let a = pf*1e12
  echo "pulse_fall_p{$pk}_ps = $&a"
  let ov = tpf - tnr
  let a = ov*1e12
  echo "pulse_overlap_p{$pk}_ps = $&a"
  let ovmin = min(ovmin, ov)
  let ovmax = max(ovmax, ov)
  let pwmin = min(pwmin, w)
  let pwmax = max(pwmax, w)
  let k = k + 1
end
let a = (ovmax - ovmin)*1e12
echo "pulse_overlap_pp_ps = $&a"
let a = (pwmax - pwmin)*1e12
echo "pulse_width_pp_ps = $&a"
meas tran iavg avg i(vtck) from=1200p to=2342.857p >> meas_detail.txt
let a = -iavg*1e6
echo "supply_current_ua = $&a"
let p_uw = -iavg*vddv*1e6
echo "power_uw = $&p_uw"
let a = p_uw*1e-6/28e9*1e15
echo "energy_fj_per_bit = $&a"
.endc
.end
