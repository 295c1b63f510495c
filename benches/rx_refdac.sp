rx_refdac bench: three 7-bit R-2R threshold DACs of one phase, loaded by the slicers' reference inputs
* signoff supplies models, .temp, .param vdd rscale cscale wload and the rx_refdac netlist.
* Code pins are driven through 1 kohm (the logic's output); each output carries one slicer reference input (pmos_slvt
* nfin=8, as in rx_slicer). Operating points: the mid threshold over all 128 codes (average, smallest and largest
* step: monotonic if the smallest step is positive), then codes 0, 63, 64, 127 on all three thresholds (range and
* mid-code values, common mode and supply current at code 64). xdut2 steps its mid code 0 -> 127 at 1 ns (60 ns at a
* 5 ps maximum step) for the settling time to 1 mV of the settled value (the sweep's operating point at code 127, not
* a value of the same transient, which may still be moving). Last, xdut's mid threshold's noise (.noise of rmp - rmn,
* integrated: the cell's noise budget) and its output's resistance and capacitance (.ac), with their kT/C noise.
* First-cut codes: nearest codes to the targets -81.9, -0.0, 82.5 mV (the rx_ctle bench at tt_0p70V_25C: centres between its DC output levels).
vdd vdd 0 {vdd}
vdd2 vdd2 0 {vdd}
vrep vrep 0 {vdd}
vcl0 cl0g 0 0
Rcl0 cl0g cl0 1k
vcl1 cl1g 0 0
Rcl1 cl1g cl1 1k
vcl2 cl2g 0 0
Rcl2 cl2g cl2 1k
vcl3 cl3g 0 0
Rcl3 cl3g cl3 1k
vcl4 cl4g 0 0
Rcl4 cl4g cl4 1k
vcl5 cl5g 0 0
Rcl5 cl5g cl5 1k
vcl6 cl6g 0 0
Rcl6 cl6g cl6 1k
vcm0 cm0g 0 0
Rcm0 cm0g cm0 1k
vcm1 cm1g 0 0
Rcm1 cm1g cm1 1k
vcm2 cm2g 0 0
Rcm2 cm2g cm2 1k
vcm3 cm3g 0 0
Rcm3 cm3g cm3 1k
vcm4 cm4g 0 0
Rcm4 cm4g cm4 1k
vcm5 cm5g 0 0
Rcm5 cm5g cm5 1k
vcm6 cm6g 0 0
Rcm6 cm6g cm6 1k
vch0 ch0g 0 0
Rch0 ch0g ch0 1k
vch1 ch1g 0 0
Rch1 ch1g ch1 1k
vch2 ch2g 0 0
Rch2 ch2g ch2 1k
vch3 ch3g 0 0
Rch3 ch3g ch3 1k
vch4 ch4g 0 0
Rch4 ch4g ch4 1k
vch5 ch5g 0 0
Rch5 ch5g ch5 1k
vch6 ch6g 0 0
Rch6 ch6g ch6 1k
xdut cl0 cl1 cl2 cl3 cl4 cl5 cl6 cm0 cm1 cm2 cm3 cm4 cm5 cm6 ch0 ch1 ch2 ch3 ch4 ch5 ch6 rlp rln rmp rmn rhp rhn vdd 0 rx_refdac
vstep sg 0 pwl(0 0 1n 0 1.02n {vdd})
R2cm0 sg s2cm0 1k
R2cm1 sg s2cm1 1k
R2cm2 sg s2cm2 1k
R2cm3 sg s2cm3 1k
R2cm4 sg s2cm4 1k
R2cm5 sg s2cm5 1k
R2cm6 sg s2cm6 1k
xdut2 0 0 0 0 0 0 0 s2cm0 s2cm1 s2cm2 s2cm3 s2cm4 s2cm5 s2cm6 0 0 0 0 0 0 0 s2lp s2ln s2mp s2mn s2hp s2hn vdd2 0 rx_refdac
Nld0 0 rlp vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nld1 0 rln vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nld2 0 rmp vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nld3 0 rmn vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nld4 0 rhp vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nld5 0 rhn vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nld6 0 s2lp vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nld7 0 s2ln vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nld8 0 s2mp vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nld9 0 s2mn vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nld10 0 s2hp vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nld11 0 s2hn vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
* Iinj (0 A, ac 1 into rmp) is the input of the .ac and .noise below; it carries no current in the others.
Iinj 0 rmp dc 0 ac 1
.tran 1p 60n 0 5p
.control
set noaskquit
* Each op makes a plot of its own: a result is carried back to the first plot (p0) in a string variable and the
* op's plot is destroyed, so that 133 operating points do not pile up.
op
set p0 = $curplot
let vdv = v(vdd)
* --- mid threshold over all 128 codes (low and high DACs at code 0); code bit j = floor(k/2^j) mod 2
let thr = vector(128)
let k = 0
while k lt 128
  foreach j 0 1 2 3 4 5 6
    let bb = floor(k/2^$j) - 2*floor(k/2^($j+1))
    let vb = bb*vdv
    alter vcm$j dc = $&vb
  end
  op
  let tmp_tk = v(rmp) - v(rmn)
  set s_tk = "$&tmp_tk"
  set pn = $curplot
  setplot $p0
  destroy $pn
  let tk = $s_tk
  let thr[k] = tk
  let k = k + 1
end
let stepmin = 1
let stepmax = -1
let k = 1
while k lt 128
  let st = thr[k] - thr[k-1]
  if st lt stepmin
    let stepmin = st
  end
  if st gt stepmax
    let stepmax = st
  end
  let k = k + 1
end
let stepavg = (thr[127] - thr[0])/127*1e3
let stepmin = stepmin*1e3
let stepmax = stepmax*1e3
echo "step_mv = $&stepavg"
echo "step_min_mv = $&stepmin"
echo "step_max_mv = $&stepmax"
* --- codes 0, 63, 64, 127 (index n = 0..3) on all three DACs: thresholds in mV, common mode and supply current
let lo = vector(4)
let mi = vector(4)
let hi = vector(4)
let cm = vector(4)
let id = vector(4)
let n = 0
foreach kk 0 63 64 127
  foreach b l m h
    foreach j 0 1 2 3 4 5 6
      let bb = floor($kk/2^$j) - 2*floor($kk/2^($j+1))
      let vb = bb*vdv
      alter vc$b$j dc = $&vb
    end
  end
  op
  let tmp_lo = (v(rlp)-v(rln))*1e3
  set s_lo = "$&tmp_lo"
  let tmp_mi = (v(rmp)-v(rmn))*1e3
  set s_mi = "$&tmp_mi"
  let tmp_hi = (v(rhp)-v(rhn))*1e3
  set s_hi = "$&tmp_hi"
  let tmp_cmv = (v(rlp)+v(rln)+v(rmp)+v(rmn)+v(rhp)+v(rhn))/6*1e3
  set s_cmv = "$&tmp_cmv"
  let tmp_idd = -i(vdd)*1e6
  set s_idd = "$&tmp_idd"
  set pn = $curplot
  setplot $p0
  destroy $pn
  let lo[n] = $s_lo
  let mi[n] = $s_mi
  let hi[n] = $s_hi
  let cm[n] = $s_cmv
  let id[n] = $s_idd
  let n = n + 1
end
let lo64 = lo[2]
let mi64 = mi[2]
let hi64 = hi[2]
let mi63 = mi[1]
let lo0 = lo[0]
let lo127 = lo[3]
let mi0 = mi[0]
let mi127 = mi[3]
let hi0 = hi[0]
let hi127 = hi[3]
let cmv = cm[2]
let idd = id[2]
echo "thr_lo_code64_mv = $&lo64"
echo "thr_mid_code64_mv = $&mi64"
echo "thr_hi_code64_mv = $&hi64"
echo "thr_mid_code63_mv = $&mi63"
echo "thr_lo_min_mv = $&lo0"
echo "thr_lo_max_mv = $&lo127"
echo "thr_mid_min_mv = $&mi0"
echo "thr_mid_max_mv = $&mi127"
echo "thr_hi_min_mv = $&hi0"
echo "thr_hi_max_mv = $&hi127"
echo "ref_cm_mv = $&cmv"
echo "supply_current_ua = $&idd"
* --- first-cut codes: for each DAC the code whose mid threshold (of the sweep) is nearest its target (V)
let tgt_l = -0.08186
let tgt_m = -3e-05
let tgt_h = 0.08255
foreach b l m h
  let best = 0
  let err = 1
  let k = 0
  while k lt 128
    let e = abs(thr[k] - tgt_$b)
    if e lt err
      let err = e
      let best = k
    end
    let k = k + 1
  end
  let code_$b = best
end
foreach b l m h
  foreach j 0 1 2 3 4 5 6
    let bb = floor(code_$b/2^$j) - 2*floor(code_$b/2^($j+1))
    let vb = bb*vdv
    alter vc$b$j dc = $&vb
  end
end
op
let tmp_tlo = (v(rlp)-v(rln))*1e3
set s_tlo = "$&tmp_tlo"
let tmp_tmi = (v(rmp)-v(rmn))*1e3
set s_tmi = "$&tmp_tmi"
let tmp_thi = (v(rhp)-v(rhn))*1e3
set s_thi = "$&tmp_thi"
set pn = $curplot
setplot $p0
destroy $pn
let tlo = $s_tlo
let tmi = $s_tmi
let thi = $s_thi
let code_lo = code_l
let code_mid = code_m
let code_hi = code_h
echo "code_lo = $&code_lo"
echo "code_mid = $&code_mid"
echo "code_hi = $&code_hi"
echo "thr_lo_first_mv = $&tlo"
echo "thr_mid_first_mv = $&tmi"
echo "thr_hi_first_mv = $&thi"
* --- xdut2: mid code 0 -> 127 at 1 ns; settling to within 1 mV of thr[127] of the sweep (xdut, low and high DACs at
* code 0 as xdut2's are): the last sample more than 1 mV from it less the step's 1 ns; one within 0.5 ns of the run's
* end stops the bench. settle_residual_mv: the last value less the settled value (passed to the plot as a string).
let tmp_vf = thr[127]
set s_vf = "$&tmp_vf"
run
let vfinal = $s_vf
let settle_band = 1m
let settle_from = 1n
let d2 = v(s2mp) - v(s2mn)
let tout = time * (abs(d2 - vfinal) gt settle_band)
let tlast = vecmax(tout)
let tend = vecmax(time)
let nend = length(d2) - 1
let resid = (d2[nend] - vfinal)*1e3
echo "settle_residual_mv = $&resid"
if tlast gt tend - 0.5n
  echo "rx_refdac bench: the output is still more than 1 mV from the settled value 0.5 ns before the run's end"
  quit 1
end
let settle = (tlast - settle_from)*1e9
echo "settle_1mv_ns = $&settle"
* --- noise and output impedance of xdut's mid threshold at code 64 (low and high DACs at their first-cut codes).
* noise_rms_mv: .noise of v(rmp, rmn) from 1 kHz to 100 GHz, integrated (Iinj the input; every device's and resistor's
* noise; at codes 0, 64 and 127 it agreed to 0.01 % at each corner, this bench of the work tree after 63f6916).
* r_out_kohm, c_out_ff: .ac of Iinj, real(v(rmp)) at 1 kHz, imag(1/v(rmp)) / (2 pi 1 GHz) at 1 GHz; kT/C: sqrt(2kT/c).
setplot $p0
foreach j 0 1 2 3 4 5 6
  let bb = floor(64/2^$j) - 2*floor(64/2^($j+1))
  let vb = bb*vdv
  alter vcm$j dc = $&vb
end
set s_vn = "0"
 noise v(rmp, rmn) iinj dec 20 1k 100g
let tmp_vn = onoise_total*1e3
set s_vn = "$&tmp_vn"
setplot $p0
let nmax = $s_vn
if nmax le 0
  echo "rx_refdac bench: no output noise was integrated"
  quit 1
end
echo "noise_rms_mv = $&nmax"
let rout = 0
let cout = 0
ac dec 1 1k 1g
let zo = v(rmp)
let nz = length(zo) - 1
let rout = real(zo[0])/1e3
let cout = imag(1/zo[nz])/(2*pi*real(frequency[nz]))*1e15
set s_rout = "$&rout"
set s_cout = "$&cout"
setplot $p0
let rout = $s_rout
let cout = $s_cout
if rout le 0 | cout le 0
  echo "rx_refdac bench: no output resistance or capacitance was measured"
  quit 1
end
let tkel = $temp + 273.15
let ktc = sqrt(2*1.380649e-23*tkel/(cout*1e-15))*1e3
let tauo = rout*cout*1e-3
echo "r_out_kohm = $&rout"
echo "c_out_ff = $&cout"
echo "kt_c_noise_mv = $&ktc"
echo "tau_out_ns = $&tauo"
.endc
.end