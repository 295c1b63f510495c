rx_refdac bench: three 6-bit R-2R threshold DACs of one phase, loaded by the slicers' reference inputs
* signoff supplies models, .temp, .param vdd rscale cscale wload and the rx_refdac netlist.
* Code pins are driven through 1 kohm (the logic's output); each output carries one slicer reference
* input (pmos_slvt nfin=8, as in rx_slicer). Operating points: the mid threshold over all 64 codes (average,
* smallest and largest step: monotonic if the smallest step is positive), then codes 0, 31, 32, 63 on all
* three thresholds (range and mid-code values, common mode and supply current at code 32).
* xdut2 steps its mid code 0 -> 63 at 1 ns (transient) for the settling time to 1 mV.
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
xdut cl0 cl1 cl2 cl3 cl4 cl5 cm0 cm1 cm2 cm3 cm4 cm5 ch0 ch1 ch2 ch3 ch4 ch5 rlp rln rmp rmn rhp rhn vdd 0 rx_refdac
vstep sg 0 pwl(0 0 1n 0 1.02n {vdd})
R2cm0 sg s2cm0 1k
R2cm1 sg s2cm1 1k
R2cm2 sg s2cm2 1k
R2cm3 sg s2cm3 1k
R2cm4 sg s2cm4 1k
R2cm5 sg s2cm5 1k
xdut2 0 0 0 0 0 0 s2cm0 s2cm1 s2cm2 s2cm3 s2cm4 s2cm5 0 0 0 0 0 0 s2lp s2ln s2mp s2mn s2hp s2hn vdd2 0 rx_refdac
Nld0 0 rlp vrep vrep pmos_slvt l=20n nfin=8
Nld1 0 rln vrep vrep pmos_slvt l=20n nfin=8
Nld2 0 rmp vrep vrep pmos_slvt l=20n nfin=8
Nld3 0 rmn vrep vrep pmos_slvt l=20n nfin=8
Nld4 0 rhp vrep vrep pmos_slvt l=20n nfin=8
Nld5 0 rhn vrep vrep pmos_slvt l=20n nfin=8
Nld6 0 s2lp vrep vrep pmos_slvt l=20n nfin=8
Nld7 0 s2ln vrep vrep pmos_slvt l=20n nfin=8
Nld8 0 s2mp vrep vrep pmos_slvt l=20n nfin=8
Nld9 0 s2mn vrep vrep pmos_slvt l=20n nfin=8
Nld10 0 s2hp vrep vrep pmos_slvt l=20n nfin=8
Nld11 0 s2hn vrep vrep pmos_slvt l=20n nfin=8
.tran 1p 5n 0 1p
.control
set noaskquit
op
set p0 = $curplot
let vdv = v(vdd)
let thr = vector(64)
let k = 0
while k lt 64
  let bb = floor(k/1) - 2*floor(k/2)
  let vb = bb*vdv
  alter vcm0 dc = $&vb
  let bb = floor(k/2) - 2*floor(k/4)
  let vb = bb*vdv
  alter vcm1 dc = $&vb
  let bb = floor(k/4) - 2*floor(k/8)
  let vb = bb*vdv
  alter vcm2 dc = $&vb
  let bb = floor(k/8) - 2*floor(k/16)
  let vb = bb*vdv
  alter vcm3 dc = $&vb
  let bb = floor(k/16) - 2*floor(k/32)
  let vb = bb*vdv
  alter vcm4 dc = $&vb
  let bb = floor(k/32) - 2*floor(k/64)
  let vb = bb*vdv
  alter vcm5 dc = $&vb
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
while k lt 64
  let st = thr[k] - thr[k-1]
  if st lt stepmin
    let stepmin = st
  end
  if st gt stepmax
    let stepmax = st
  end
  let k = k + 1
end
let stepavg = (thr[63] - thr[0])/63*1e3
let stepmin = stepmin*1e3
let stepmax = stepmax*1e3
echo "step_mv = $&stepavg"
echo "step_min_mv = $&stepmin"
echo "step_max_mv = $&stepmax"
let kk = 0
let bb = floor(kk/1) - 2*floor(kk/2)
let vb = bb*vdv
alter vcl0 dc = $&vb
let bb = floor(kk/2) - 2*floor(kk/4)
let vb = bb*vdv
alter vcl1 dc = $&vb
let bb = floor(kk/4) - 2*floor(kk/8)
let vb = bb*vdv
alter vcl2 dc = $&vb
let bb = floor(kk/8) - 2*floor(kk/16)
let vb = bb*vdv
alter vcl3 dc = $&vb
let bb = floor(kk/16) - 2*floor(kk/32)
let vb = bb*vdv
alter vcl4 dc = $&vb
let bb = floor(kk/32) - 2*floor(kk/64)
let vb = bb*vdv
alter vcl5 dc = $&vb
let bb = floor(kk/1) - 2*floor(kk/2)
let vb = bb*vdv
alter vcm0 dc = $&vb
let bb = floor(kk/2) - 2*floor(kk/4)
let vb = bb*vdv
alter vcm1 dc = $&vb
let bb = floor(kk/4) - 2*floor(kk/8)
let vb = bb*vdv
alter vcm2 dc = $&vb
let bb = floor(kk/8) - 2*floor(kk/16)
let vb = bb*vdv
alter vcm3 dc = $&vb
let bb = floor(kk/16) - 2*floor(kk/32)
let vb = bb*vdv
alter vcm4 dc = $&vb
let bb = floor(kk/32) - 2*floor(kk/64)
let vb = bb*vdv
alter vcm5 dc = $&vb
let bb = floor(kk/1) - 2*floor(kk/2)
let vb = bb*vdv
alter vch0 dc = $&vb
let bb = floor(kk/2) - 2*floor(kk/4)
let vb = bb*vdv
alter vch1 dc = $&vb
let bb = floor(kk/4) - 2*floor(kk/8)
let vb = bb*vdv
alter vch2 dc = $&vb
let bb = floor(kk/8) - 2*floor(kk/16)
let vb = bb*vdv
alter vch3 dc = $&vb
let bb = floor(kk/16) - 2*floor(kk/32)
let vb = bb*vdv
alter vch4 dc = $&vb
let bb = floor(kk/32) - 2*floor(kk/64)
let vb = bb*vdv
alter vch5 dc = $&vb
op
let tmp_lo0 = (v(rlp)-v(rln))*1e3
set s_lo0 = "$&tmp_lo0"
let tmp_mi0 = (v(rmp)-v(rmn))*1e3
set s_mi0 = "$&tmp_mi0"
let tmp_hi0 = (v(rhp)-v(rhn))*1e3
set s_hi0 = "$&tmp_hi0"
set pn = $curplot
setplot $p0
destroy $pn
let lo0 = $s_lo0
let mi0 = $s_mi0
let hi0 = $s_hi0
let kk = 31
let bb = floor(kk/1) - 2*floor(kk/2)
let vb = bb*vdv
alter vcl0 dc = $&vb
let bb = floor(kk/2) - 2*floor(kk/4)
let vb = bb*vdv
alter vcl1 dc = $&vb
let bb = floor(kk/4) - 2*floor(kk/8)
let vb = bb*vdv
alter vcl2 dc = $&vb
let bb = floor(kk/8) - 2*floor(kk/16)
let vb = bb*vdv
alter vcl3 dc = $&vb
let bb = floor(kk/16) - 2*floor(kk/32)
let vb = bb*vdv
alter vcl4 dc = $&vb
let bb = floor(kk/32) - 2*floor(kk/64)
let vb = bb*vdv
alter vcl5 dc = $&vb
let bb = floor(kk/1) - 2*floor(kk/2)
let vb = bb*vdv
alter vcm0 dc = $&vb
let bb = floor(kk/2) - 2*floor(kk/4)
let vb = bb*vdv
alter vcm1 dc = $&vb
let bb = floor(kk/4) - 2*floor(kk/8)
let vb = bb*vdv
alter vcm2 dc = $&vb
let bb = floor(kk/8) - 2*floor(kk/16)
let vb = bb*vdv
alter vcm3 dc = $&vb
let bb = floor(kk/16) - 2*floor(kk/32)
let vb = bb*vdv
alter vcm4 dc = $&vb
let bb = floor(kk/32) - 2*floor(kk/64)
let vb = bb*vdv
alter vcm5 dc = $&vb
let bb = floor(kk/1) - 2*floor(kk/2)
let vb = bb*vdv
alter vch0 dc = $&vb
let bb = floor(kk/2) - 2*floor(kk/4)
let vb = bb*vdv
alter vch1 dc = $&vb
let bb = floor(kk/4) - 2*floor(kk/8)
let vb = bb*vdv
alter vch2 dc = $&vb
let bb = floor(kk/8) - 2*floor(kk/16)
let vb = bb*vdv
alter vch3 dc = $&vb
let bb = floor(kk/16) - 2*floor(kk/32)
let vb = bb*vdv
alter vch4 dc = $&vb
let bb = floor(kk/32) - 2*floor(kk/64)
let vb = bb*vdv
alter vch5 dc = $&vb
op
let tmp_lo31 = (v(rlp)-v(rln))*1e3
set s_lo31 = "$&tmp_lo31"
let tmp_mi31 = (v(rmp)-v(rmn))*1e3
set s_mi31 = "$&tmp_mi31"
let tmp_hi31 = (v(rhp)-v(rhn))*1e3
set s_hi31 = "$&tmp_hi31"
set pn = $curplot
setplot $p0
destroy $pn
let lo31 = $s_lo31
let mi31 = $s_mi31
let hi31 = $s_hi31
let kk = 32
let bb = floor(kk/1) - 2*floor(kk/2)
let vb = bb*vdv
alter vcl0 dc = $&vb
let bb = floor(kk/2) - 2*floor(kk/4)
let vb = bb*vdv
alter vcl1 dc = $&vb
let bb = floor(kk/4) - 2*floor(kk/8)
let vb = bb*vdv
alter vcl2 dc = $&vb
let bb = floor(kk/8) - 2*floor(kk/16)
let vb = bb*vdv
alter vcl3 dc = $&vb
let bb = floor(kk/16) - 2*floor(kk/32)
let vb = bb*vdv
alter vcl4 dc = $&vb
let bb = floor(kk/32) - 2*floor(kk/64)
let vb = bb*vdv
alter vcl5 dc = $&vb
let bb = floor(kk/1) - 2*floor(kk/2)
let vb = bb*vdv
alter vcm0 dc = $&vb
let bb = floor(kk/2) - 2*floor(kk/4)
let vb = bb*vdv
alter vcm1 dc = $&vb
let bb = floor(kk/4) - 2*floor(kk/8)
let vb = bb*vdv
alter vcm2 dc = $&vb
let bb = floor(kk/8) - 2*floor(kk/16)
let vb = bb*vdv
alter vcm3 dc = $&vb
let bb = floor(kk/16) - 2*floor(kk/32)
let vb = bb*vdv
alter vcm4 dc = $&vb
let bb = floor(kk/32) - 2*floor(kk/64)
let vb = bb*vdv
alter vcm5 dc = $&vb
let bb = floor(kk/1) - 2*floor(kk/2)
let vb = bb*vdv
alter vch0 dc = $&vb
let bb = floor(kk/2) - 2*floor(kk/4)
let vb = bb*vdv
alter vch1 dc = $&vb
let bb = floor(kk/4) - 2*floor(kk/8)
let vb = bb*vdv
alter vch2 dc = $&vb
let bb = floor(kk/8) - 2*floor(kk/16)
let vb = bb*vdv
alter vch3 dc = $&vb
let bb = floor(kk/16) - 2*floor(kk/32)
let vb = bb*vdv
alter vch4 dc = $&vb
let bb = floor(kk/32) - 2*floor(kk/64)
let vb = bb*vdv
alter vch5 dc = $&vb
op
let tmp_lo32 = (v(rlp)-v(rln))*1e3
set s_lo32 = "$&tmp_lo32"
let tmp_mi32 = (v(rmp)-v(rmn))*1e3
set s_mi32 = "$&tmp_mi32"
let tmp_hi32 = (v(rhp)-v(rhn))*1e3
set s_hi32 = "$&tmp_hi32"
let tmp_cmv = (v(rlp)+v(rln)+v(rmp)+v(rmn)+v(rhp)+v(rhn))/6*1e3
set s_cmv = "$&tmp_cmv"
let tmp_idd = -i(vdd)*1e6
set s_idd = "$&tmp_idd"
set pn = $curplot
setplot $p0
destroy $pn
let lo32 = $s_lo32
let mi32 = $s_mi32
let hi32 = $s_hi32
let cmv = $s_cmv
let idd = $s_idd
let kk = 63
let bb = floor(kk/1) - 2*floor(kk/2)
let vb = bb*vdv
alter vcl0 dc = $&vb
let bb = floor(kk/2) - 2*floor(kk/4)
let vb = bb*vdv
alter vcl1 dc = $&vb
let bb = floor(kk/4) - 2*floor(kk/8)
let vb = bb*vdv
alter vcl2 dc = $&vb
let bb = floor(kk/8) - 2*floor(kk/16)
let vb = bb*vdv
alter vcl3 dc = $&vb
let bb = floor(kk/16) - 2*floor(kk/32)
let vb = bb*vdv
alter vcl4 dc = $&vb
let bb = floor(kk/32) - 2*floor(kk/64)
let vb = bb*vdv
alter vcl5 dc = $&vb
let bb = floor(kk/1) - 2*floor(kk/2)
let vb = bb*vdv
alter vcm0 dc = $&vb
let bb = floor(kk/2) - 2*floor(kk/4)
let vb = bb*vdv
alter vcm1 dc = $&vb
let bb = floor(kk/4) - 2*floor(kk/8)
let vb = bb*vdv
alter vcm2 dc = $&vb
let bb = floor(kk/8) - 2*floor(kk/16)
let vb = bb*vdv
alter vcm3 dc = $&vb
let bb = floor(kk/16) - 2*floor(kk/32)
let vb = bb*vdv
alter vcm4 dc = $&vb
let bb = floor(kk/32) - 2*floor(kk/64)
let vb = bb*vdv
alter vcm5 dc = $&vb
let bb = floor(kk/1) - 2*floor(kk/2)
let vb = bb*vdv
alter vch0 dc = $&vb
let bb = floor(kk/2) - 2*floor(kk/4)
let vb = bb*vdv
alter vch1 dc = $&vb
let bb = floor(kk/4) - 2*floor(kk/8)
let vb = bb*vdv
alter vch2 dc = $&vb
let bb = floor(kk/8) - 2*floor(kk/16)
let vb = bb*vdv
alter vch3 dc = $&vb
let bb = floor(kk/16) - 2*floor(kk/32)
let vb = bb*vdv
alter vch4 dc = $&vb
let bb = floor(kk/32) - 2*floor(kk/64)
let vb = bb*vdv
alter vch5 dc = $&vb
op
let tmp_lo63 = (v(rlp)-v(rln))*1e3
set s_lo63 = "$&tmp_lo63"
let tmp_mi63 = (v(rmp)-v(rmn))*1e3
set s_mi63 = "$&tmp_mi63"
let tmp_hi63 = (v(rhp)-v(rhn))*1e3
set s_hi63 = "$&tmp_hi63"
set pn = $curplot
setplot $p0
destroy $pn
let lo63 = $s_lo63
let mi63 = $s_mi63
let hi63 = $s_hi63
echo "thr_lo_code32_mv = $&lo32"
echo "thr_mid_code32_mv = $&mi32"
echo "thr_hi_code32_mv = $&hi32"
echo "thr_mid_code31_mv = $&mi31"
echo "thr_lo_min_mv = $&lo0"
echo "thr_lo_max_mv = $&lo63"
echo "thr_mid_min_mv = $&mi0"
echo "thr_mid_max_mv = $&mi63"
echo "thr_hi_min_mv = $&hi0"
echo "thr_hi_max_mv = $&hi63"
echo "ref_cm_mv = $&cmv"
echo "supply_current_ua = $&idd"
let best = 0
let err = 1
let k = 0
while k lt 64
  let e = abs(thr[k] - (-0.08186))
  if e lt err
    let err = e
    let best = k
  end
  let k = k + 1
end
let code_lo = best
let best = 0
let err = 1
let k = 0
while k lt 64
  let e = abs(thr[k] - (-3e-05))
  if e lt err
    let err = e
    let best = k
  end
  let k = k + 1
end
let code_mid = best
let best = 0
let err = 1
let k = 0
while k lt 64
  let e = abs(thr[k] - (0.08255))
  if e lt err
    let err = e
    let best = k
  end
  let k = k + 1
end
let code_hi = best
let bb = floor(code_lo/1) - 2*floor(code_lo/2)
let vb = bb*vdv
alter vcl0 dc = $&vb
let bb = floor(code_lo/2) - 2*floor(code_lo/4)
let vb = bb*vdv
alter vcl1 dc = $&vb
let bb = floor(code_lo/4) - 2*floor(code_lo/8)
let vb = bb*vdv
alter vcl2 dc = $&vb
let bb = floor(code_lo/8) - 2*floor(code_lo/16)
let vb = bb*vdv
alter vcl3 dc = $&vb
let bb = floor(code_lo/16) - 2*floor(code_lo/32)
let vb = bb*vdv
alter vcl4 dc = $&vb
let bb = floor(code_lo/32) - 2*floor(code_lo/64)
let vb = bb*vdv
alter vcl5 dc = $&vb
let bb = floor(code_mid/1) - 2*floor(code_mid/2)
let vb = bb*vdv
alter vcm0 dc = $&vb
let bb = floor(code_mid/2) - 2*floor(code_mid/4)
let vb = bb*vdv
alter vcm1 dc = $&vb
let bb = floor(code_mid/4) - 2*floor(code_mid/8)
let vb = bb*vdv
alter vcm2 dc = $&vb
let bb = floor(code_mid/8) - 2*floor(code_mid/16)
let vb = bb*vdv
alter vcm3 dc = $&vb
let bb = floor(code_mid/16) - 2*floor(code_mid/32)
let vb = bb*vdv
alter vcm4 dc = $&vb
let bb = floor(code_mid/32) - 2*floor(code_mid/64)
let vb = bb*vdv
alter vcm5 dc = $&vb
let bb = floor(code_hi/1) - 2*floor(code_hi/2)
let vb = bb*vdv
alter vch0 dc = $&vb
let bb = floor(code_hi/2) - 2*floor(code_hi/4)
let vb = bb*vdv
alter vch1 dc = $&vb
let bb = floor(code_hi/4) - 2*floor(code_hi/8)
let vb = bb*vdv
alter vch2 dc = $&vb
let bb = floor(code_hi/8) - 2*floor(code_hi/16)
let vb = bb*vdv
alter vch3 dc = $&vb
let bb = floor(code_hi/16) - 2*floor(code_hi/32)
let vb = bb*vdv
alter vch4 dc = $&vb
let bb = floor(code_hi/32) - 2*floor(code_hi/64)
let vb = bb*vdv
alter vch5 dc = $&vb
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
echo "code_lo = $&code_lo"
echo "code_mid = $&code_mid"
echo "code_hi = $&code_hi"
echo "thr_lo_first_mv = $&tlo"
echo "thr_mid_first_mv = $&tmi"
echo "thr_hi_first_mv = $&thi"
run
let d2 = v(s2mp) - v(s2mn)
meas tran dfin find d2 at=4.9n
let dtgt = dfin - 1m
meas tran tset when d2=$&dtgt rise=1 from=1n
let settle = (tset - 1n)*1e9
echo "settle_1mv_ns = $&settle"
.endc
.end