tx_driver bench: PAM4 levels, output impedance, RLM, edges and delay into 50 ohm || 200 fF
* The five branch inputs come from sources with 15 ps edges through 100 ohm. The pad carries 200 fF of pad/ESD
* capacitance and the 50 ohm load to ground (the channel and its termination in the lane).
* Operating points: lvl selects the level (0..3); Zout at each level from two operating points with a test
* current of +0.5 mA and -0.5 mA into the pad, Zout = 1/(1/(dV/dI) - 1/Rload) (a load change alone can not
* reach level 0, which sits at 0 V). Driver capacitance at the pad from a 1 GHz AC run at levels 0 and 3,
* less the 200 fF. Transient: levels 0 0 0 0 3 3 3 3 0 0 0 0 1 2 3 2 1 0 2 0 3 1 0 0 at 71.43 ps a symbol;
* rise and fall are 20-80 % of the first level 0 -> 3 and 3 -> 0 steps, delays from the mu2 input at vdd/2 to
* the pad at 50 %. epat is the supply energy over the 10 symbols 1 2 3 2 1 0 2 0 3 1 per bit; estat is the mean
* supply current of the four levels times vdd per 28 Gb/s.
* Supply: supply_static_l3_ma and supply_static_l0_ma are the vdd current of the operating points at levels 3 and 0
* (no test current). The transient's level-0 plateau after the 3 -> 0 step is not that value: at tt about 40 uA
* flows into vdd there against 0.6 uA drawn at the operating point, while the series-stack nodes of the disabled
* pre-driver segments sit far from their DC values. supply_peak_3to0_ma is the magnitude of the vdd current's
* extreme (the larger of its most drawn and its most returned value) in input symbols 7 to 9 of the transient (607.5
* to 821.8 ps: the last level-3 symbol before the first 3 -> 0 step and the first two level-0 symbols);
* rise_minus_fall_ps is the 20-80 % rise less the fall above. Waveform for review: drv_wave.txt (time, v(pad), time,
* i(vvdd), time, v(mu2); i(vvdd) is negative while the supply delivers current) in the run folder.
* Codes: the first-cut codes from a search over integer codes around the continuous calibration (the cell's
* branch I-V curves at each corner, least max|Zout - 50|/50 + (1 - RLM) + max level error in level steps).

* first-cut codes (mu0 mu1 mu2 md0 md1) per corner, told apart by the corner supply (0.665 / 0.70 / 0.735 V)
.param code_mu0 = {vdd < 0.68 ? 25 : vdd > 0.72 ? 13 : 18}
.param code_mu1 = {vdd < 0.68 ? 25 : vdd > 0.72 ? 14 : 18}
.param code_mu2 = {vdd < 0.68 ? 26 : vdd > 0.72 ? 13 : 18}
.param code_md0 = {vdd < 0.68 ? 24 : vdd > 0.72 ? 16 : 20}
.param code_md1 = {vdd < 0.68 ? 24 : vdd > 0.72 ? 18 : 20}
.param lvl=0 itest=0

Vvdd vdd 0 {vdd}
* code bits as static DC sources: bit k of code N
Vcmu0_0 cmu0_0 0 {vdd*(floor(code_mu0/1) - 2*floor(code_mu0/2))}
Vcmu0_1 cmu0_1 0 {vdd*(floor(code_mu0/2) - 2*floor(code_mu0/4))}
Vcmu0_2 cmu0_2 0 {vdd*(floor(code_mu0/4) - 2*floor(code_mu0/8))}
Vcmu0_3 cmu0_3 0 {vdd*(floor(code_mu0/8) - 2*floor(code_mu0/16))}
Vcmu0_4 cmu0_4 0 {vdd*(floor(code_mu0/16) - 2*floor(code_mu0/32))}
Vcmu1_0 cmu1_0 0 {vdd*(floor(code_mu1/1) - 2*floor(code_mu1/2))}
Vcmu1_1 cmu1_1 0 {vdd*(floor(code_mu1/2) - 2*floor(code_mu1/4))}
Vcmu1_2 cmu1_2 0 {vdd*(floor(code_mu1/4) - 2*floor(code_mu1/8))}
Vcmu1_3 cmu1_3 0 {vdd*(floor(code_mu1/8) - 2*floor(code_mu1/16))}
Vcmu1_4 cmu1_4 0 {vdd*(floor(code_mu1/16) - 2*floor(code_mu1/32))}
Vcmu2_0 cmu2_0 0 {vdd*(floor(code_mu2/1) - 2*floor(code_mu2/2))}
Vcmu2_1 cmu2_1 0 {vdd*(floor(code_mu2/2) - 2*floor(code_mu2/4))}
Vcmu2_2 cmu2_2 0 {vdd*(floor(code_mu2/4) - 2*floor(code_mu2/8))}
Vcmu2_3 cmu2_3 0 {vdd*(floor(code_mu2/8) - 2*floor(code_mu2/16))}
Vcmu2_4 cmu2_4 0 {vdd*(floor(code_mu2/16) - 2*floor(code_mu2/32))}
Vcmd0_0 cmd0_0 0 {vdd*(floor(code_md0/1) - 2*floor(code_md0/2))}
Vcmd0_1 cmd0_1 0 {vdd*(floor(code_md0/2) - 2*floor(code_md0/4))}
Vcmd0_2 cmd0_2 0 {vdd*(floor(code_md0/4) - 2*floor(code_md0/8))}
Vcmd0_3 cmd0_3 0 {vdd*(floor(code_md0/8) - 2*floor(code_md0/16))}
Vcmd0_4 cmd0_4 0 {vdd*(floor(code_md0/16) - 2*floor(code_md0/32))}
Vcmd1_0 cmd1_0 0 {vdd*(floor(code_md1/1) - 2*floor(code_md1/2))}
Vcmd1_1 cmd1_1 0 {vdd*(floor(code_md1/2) - 2*floor(code_md1/4))}
Vcmd1_2 cmd1_2 0 {vdd*(floor(code_md1/4) - 2*floor(code_md1/8))}
Vcmd1_3 cmd1_3 0 {vdd*(floor(code_md1/8) - 2*floor(code_md1/16))}
Vcmd1_4 cmd1_4 0 {vdd*(floor(code_md1/16) - 2*floor(code_md1/32))}

* branch inputs: DC level select (lvl) for the operating points, PWL with 15 ps edges for the transient,
* each through 100 ohm
Vmu0 smu0 0 dc {(lvl>=1) ? vdd : 0} pwl(0.00p 0 385.72p 0 400.72p {1*vdd} 671.44p {1*vdd} 686.44p 0 957.16p 0 972.16p {1*vdd} 1314.31p {1*vdd} 1329.31p 0 1385.74p 0 1400.74p {1*vdd} 1457.17p {1*vdd} 1472.17p 0 1528.60p 0 1543.60p {1*vdd} 1671.46p {1*vdd} 1686.46p 0)
Rmu0 smu0 mu0 {100*rscale}
Vmu1 smu1 0 dc {(lvl>=2) ? vdd : 0} pwl(0.00p 0 385.72p 0 400.72p {1*vdd} 671.44p {1*vdd} 686.44p 0 1028.59p 0 1043.59p {1*vdd} 1242.88p {1*vdd} 1257.88p 0 1385.74p 0 1400.74p {1*vdd} 1457.17p {1*vdd} 1472.17p 0 1528.60p 0 1543.60p {1*vdd} 1600.03p {1*vdd} 1615.03p 0)
Rmu1 smu1 mu1 {100*rscale}
Vmu2 smu2 0 dc {(lvl==3) ? vdd : 0} pwl(0.00p 0 385.72p 0 400.72p {1*vdd} 671.44p {1*vdd} 686.44p 0 1100.02p 0 1115.02p {1*vdd} 1171.45p {1*vdd} 1186.45p 0 1528.60p 0 1543.60p {1*vdd} 1600.03p {1*vdd} 1615.03p 0)
Rmu2 smu2 mu2 {100*rscale}
Vmd0 smd0 0 dc {(lvl<=1) ? vdd : 0} pwl(0.00p {1*vdd} 385.72p {1*vdd} 400.72p 0 671.44p 0 686.44p {1*vdd} 1028.59p {1*vdd} 1043.59p 0 1242.88p 0 1257.88p {1*vdd} 1385.74p {1*vdd} 1400.74p 0 1457.17p 0 1472.17p {1*vdd} 1528.60p {1*vdd} 1543.60p 0 1600.03p 0 1615.03p {1*vdd})
Rmd0 smd0 md0 {100*rscale}
Vmd1 smd1 0 dc {((lvl==0)||(lvl==2)) ? vdd : 0} pwl(0.00p {1*vdd} 385.72p {1*vdd} 400.72p 0 671.44p 0 686.44p {1*vdd} 957.16p {1*vdd} 972.16p 0 1028.59p 0 1043.59p {1*vdd} 1100.02p {1*vdd} 1115.02p 0 1171.45p 0 1186.45p {1*vdd} 1242.88p {1*vdd} 1257.88p 0 1314.31p 0 1329.31p {1*vdd} 1528.60p {1*vdd} 1543.60p 0 1671.46p 0 1686.46p {1*vdd})
Rmd1 smd1 md1 {100*rscale}

xdut mu0 mu1 mu2 md0 md1 cmu0_0 cmu0_1 cmu0_2 cmu0_3 cmu0_4 cmu1_0 cmu1_1 cmu1_2 cmu1_3 cmu1_4 cmu2_0 cmu2_1 cmu2_2 cmu2_3 cmu2_4 cmd0_0 cmd0_1 cmd0_2 cmd0_3 cmd0_4 cmd1_0 cmd1_1 cmd1_2 cmd1_3 cmd1_4 pad vdd 0 tx_driver
* pad: pad/ESD capacitance and the 50 ohm load to ground; Itest injects the test current into the pad
Cpad pad 0 {200f*cscale}
Rload pad 0 {50*rscale}
Itest 0 pad dc {itest} ac 1
* reference elements that carry rscale and cscale into the control block
Vrefr nrr 0 1
Rrefr nrr 0 {50*rscale}
Vrefc nrc 0 1
Rrefc nrc 0 {1/cscale}

.control
op
let vd = v(vdd)
let rl = -1/i(vrefr)
let cs = -i(vrefc)
set vd = "$&vd"
set rl = "$&rl"
set cs = "$&cs"
let code_mu0 = (1*v(cmu0_0) + 2*v(cmu0_1) + 4*v(cmu0_2) + 8*v(cmu0_3) + 16*v(cmu0_4))/vd
set code_mu0 = "$&code_mu0"
let code_mu1 = (1*v(cmu1_0) + 2*v(cmu1_1) + 4*v(cmu1_2) + 8*v(cmu1_3) + 16*v(cmu1_4))/vd
set code_mu1 = "$&code_mu1"
let code_mu2 = (1*v(cmu2_0) + 2*v(cmu2_1) + 4*v(cmu2_2) + 8*v(cmu2_3) + 16*v(cmu2_4))/vd
set code_mu2 = "$&code_mu2"
let code_md0 = (1*v(cmd0_0) + 2*v(cmd0_1) + 4*v(cmd0_2) + 8*v(cmd0_3) + 16*v(cmd0_4))/vd
set code_md0 = "$&code_md0"
let code_md1 = (1*v(cmd1_0) + 2*v(cmd1_1) + 4*v(cmd1_2) + 8*v(cmd1_3) + 16*v(cmd1_4))/vd
set code_md1 = "$&code_md1"
alterparam lvl=0
alterparam itest=0
reset
op
let x = v(pad)
set lv0 = "$&x"
let x = -i(vvdd)
set idd0 = "$&x"
alterparam itest=0.5e-3
reset
op
let x = v(pad)
set vp = "$&x"
alterparam itest=-0.5e-3
reset
op
let zm = ($vp - v(pad))/1e-3
let x = 1/(1/zm - 1/$rl)
set zo0 = "$&x"
alterparam itest=0
reset
ac lin 1 1e9 1e9
let y = 1/v(pad)
let x = imag(y)/(2*pi*1e9) - 200e-15*$cs
let x = real(x)*1e15
set cdrv0 = "$&x"
alterparam lvl=1
alterparam itest=0
reset
op
let x = v(pad)
set lv1 = "$&x"
let x = -i(vvdd)
set idd1 = "$&x"
alterparam itest=0.5e-3
reset
op
let x = v(pad)
set vp = "$&x"
alterparam itest=-0.5e-3
reset
op
let zm = ($vp - v(pad))/1e-3
let x = 1/(1/zm - 1/$rl)
set zo1 = "$&x"
alterparam lvl=2
alterparam itest=0
reset
op
let x = v(pad)
set lv2 = "$&x"
let x = -i(vvdd)
set idd2 = "$&x"
alterparam itest=0.5e-3
reset
op
let x = v(pad)
set vp = "$&x"
alterparam itest=-0.5e-3
reset
op
let zm = ($vp - v(pad))/1e-3
let x = 1/(1/zm - 1/$rl)
set zo2 = "$&x"
alterparam lvl=3
alterparam itest=0
reset
op
let x = v(pad)
set lv3 = "$&x"
let x = -i(vvdd)
set idd3 = "$&x"
alterparam itest=0.5e-3
reset
op
let x = v(pad)
set vp = "$&x"
alterparam itest=-0.5e-3
reset
op
let zm = ($vp - v(pad))/1e-3
let x = 1/(1/zm - 1/$rl)
set zo3 = "$&x"
alterparam itest=0
reset
ac lin 1 1e9 1e9
let y = 1/v(pad)
let x = imag(y)/(2*pi*1e9) - 200e-15*$cs
let x = real(x)*1e15
set cdrv3 = "$&x"
alterparam lvl=0
alterparam itest=0
reset
tran 0.2p 1.85n 0 1p
let th20 = $lv0 + 0.2*($lv3 - $lv0)
let th50 = $lv0 + 0.5*($lv3 - $lv0)
let th80 = $lv0 + 0.8*($lv3 - $lv0)
let vhalf = $vd/2
meas tran tr20 when v(pad)=$&th20 rise=1
meas tran tr80 when v(pad)=$&th80 rise=1
meas tran tf80 when v(pad)=$&th80 fall=1
meas tran tf20 when v(pad)=$&th20 fall=1
meas tran tpr when v(pad)=$&th50 rise=1
meas tran tpf when v(pad)=$&th50 fall=1
meas tran tinr when v(mu2)=$&vhalf rise=1
meas tran tinf when v(mu2)=$&vhalf fall=1
meas tran ewin integ i(vvdd) from=957.16p to=1671.46p
let trise_ps = (tr80 - tr20)*1e12
let tfall_ps = (tf20 - tf80)*1e12
let delay_rise_ps = (tpr - tinr)*1e12
let delay_fall_ps = (tpf - tinf)*1e12
let epat_pj_per_bit = -ewin*$vd/20*1e12
let estat_pj_per_bit = ($idd0 + $idd1 + $idd2 + $idd3)/4*$vd/28e9*1e12
let lv0_mv = $lv0*1e3
let zout_l0_ohm = $zo0
let lv1_mv = $lv1*1e3
let zout_l1_ohm = $zo1
let lv2_mv = $lv2*1e3
let zout_l2_ohm = $zo2
let lv3_mv = $lv3*1e3
let zout_l3_ohm = $zo3
let sa = $lv1 - $lv0
let sb = $lv2 - $lv1
let sc = $lv3 - $lv2
let smin = sa
if sb < smin
  let smin = sb
end
if sc < smin
  let smin = sc
end
let rlm = 3*smin/(sa + sb + sc)
let cdrv_l0_ff = $cdrv0
let cdrv_l3_ff = $cdrv3
let code_mu0 = $code_mu0
echo "code_mu0 = $&code_mu0"
let code_mu1 = $code_mu1
echo "code_mu1 = $&code_mu1"
let code_mu2 = $code_mu2
echo "code_mu2 = $&code_mu2"
let code_md0 = $code_md0
echo "code_md0 = $&code_md0"
let code_md1 = $code_md1
echo "code_md1 = $&code_md1"
echo "lv0_mv = $&lv0_mv"
echo "lv1_mv = $&lv1_mv"
echo "lv2_mv = $&lv2_mv"
echo "lv3_mv = $&lv3_mv"
echo "zout_l0_ohm = $&zout_l0_ohm"
echo "zout_l1_ohm = $&zout_l1_ohm"
echo "zout_l2_ohm = $&zout_l2_ohm"
echo "zout_l3_ohm = $&zout_l3_ohm"
echo "rlm = $&rlm"
echo "trise_ps = $&trise_ps"
echo "tfall_ps = $&tfall_ps"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "cdrv_l0_ff = $&cdrv_l0_ff"
echo "cdrv_l3_ff = $&cdrv_l3_ff"
echo "estat_pj_per_bit = $&estat_pj_per_bit"
echo "epat_pj_per_bit = $&epat_pj_per_bit"
* supply current: static at levels 3 and 0 (operating points), peak around the first 3 -> 0 step
meas tran ivmax max i(vvdd) from=607.51p to=821.80p >> meas_detail.txt
meas tran ivmin min i(vvdd) from=607.51p to=821.80p >> meas_detail.txt
let ipk = abs(ivmin)
if abs(ivmax) gt ipk
  let ipk = abs(ivmax)
end
let supply_peak_3to0_ma = ipk*1e3
let supply_static_l3_ma = $idd3*1e3
let supply_static_l0_ma = $idd0*1e3
let rise_minus_fall_ps = trise_ps - tfall_ps
echo "supply_peak_3to0_ma = $&supply_peak_3to0_ma"
echo "supply_static_l3_ma = $&supply_static_l3_ma"
echo "supply_static_l0_ma = $&supply_static_l0_ma"
echo "rise_minus_fall_ps = $&rise_minus_fall_ps"
wrdata drv_wave.txt v(pad) i(vvdd) v(mu2)
.endc
.end
