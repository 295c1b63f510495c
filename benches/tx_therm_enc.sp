* tx_therm_enc bench: msb, lsb through 100 ohm with 15 ps edges, every level-to-level step
* The level sequence 0 1 0 2 0 3 1 2 1 3 2 3 0 (twice) holds all 12 level-to-level steps, one step a T3.5 (285.7 ps),
* both inputs switching at the same instant as they do from the tx_ser2to1 flops: step k (k = 0..23) at
* 385.71 ps + k T3.5. Each output drives its next stage, the first-rank latch of a tx_ser4to1 (tb_lat: a replica of
* tx_ser4to1_lat, transmission gate 1/1 on ck90/ck270, inverter 2/2, keeper 1/1, its own 0.15 fF wire loads on x
* and qb); the output net's own wire, {0.15f*wload}, is in the cell. Delays: output mid-rail crossing minus the
* source's mid-ramp time (the 100 ohm and input charge are in every delay alike); per output the mean, min and max
* over its transitions (the flags f_* say which steps move which output); worst skew = latest minus earliest over
* all outputs and transitions. arcs_bad counts arcs whose crossing was not found within 60 ps (must be 0).
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vsm sm 0 pwl(0.00p {0} 949.64p {0} 964.64p {vdd} 1235.36p {vdd} 1250.36p {0} 1521.07p {0} 1536.07p {vdd} 1806.79p {vdd} 1821.79p {0} 2092.50p {0} 2107.50p {vdd} 2378.21p {vdd} 2393.21p {0} 2663.93p {0} 2678.93p {vdd} 3521.07p {vdd} 3536.07p {0} 4378.21p {0} 4393.21p {vdd} 4663.93p {vdd} 4678.93p {0} 4949.64p {0} 4964.64p {vdd} 5235.36p {vdd} 5250.36p {0} 5521.07p {0} 5536.07p {vdd} 5806.79p {vdd} 5821.79p {0} 6092.50p {0} 6107.50p {vdd} 6949.64p {vdd} 6964.64p {0})
Rsm sm msb {100*rscale}
Vsl sl 0 pwl(0.00p {0} 378.21p {0} 393.21p {vdd} 663.93p {vdd} 678.93p {0} 1521.07p {0} 1536.07p {vdd} 2092.50p {vdd} 2107.50p {0} 2378.21p {0} 2393.21p {vdd} 2949.64p {vdd} 2964.64p {0} 3235.36p {0} 3250.36p {vdd} 3521.07p {vdd} 3536.07p {0} 3806.79p {0} 3821.79p {vdd} 4092.50p {vdd} 4107.50p {0} 4949.64p {0} 4964.64p {vdd} 5521.07p {vdd} 5536.07p {0} 5806.79p {0} 5821.79p {vdd} 6378.21p {vdd} 6393.21p {0} 6663.93p {0} 6678.93p {vdd} 6949.64p {vdd} 6964.64p {0})
Rsl sl lsb {100*rscale}
xdut msb lsb mu0 mu1 mu2 md0 md1 vdd 0 tx_therm_enc
Vck90 ck90 0 pulse(0 {vdd} 0 15p 15p 127.857p 285.714p)
Vck270 ck270 0 pulse({vdd} 0 0 15p 15p 127.857p 285.714p)
.subckt tb_lat d ck ckb vdd vss
Nt1 d ck x vss nmos_lvt l=20n nfin=1
Nt2 d ckb x vdd pmos_lvt l=20n nfin=1
Ni1 qb x vss vss nmos_lvt l=20n nfin=2
Ni2 qb x vdd vdd pmos_lvt l=20n nfin=2
Nk1 k1 qb vss vss nmos_lvt l=20n nfin=1
Nk2 x ckb k1 vss nmos_lvt l=20n nfin=1
Nk3 k2 qb vdd vdd pmos_lvt l=20n nfin=1
Nk4 x ck k2 vdd pmos_lvt l=20n nfin=1
Cx x vss {0.15f*wload}
Cq qb vss {0.15f*wload}
.ends tb_lat
xl_mu0 mu0 ck90 ck270 vddl 0 tb_lat
xl_mu1 mu1 ck90 ck270 vddl 0 tb_lat
xl_mu2 mu2 ck90 ck270 vddl 0 tb_lat
xl_md0 md0 ck90 ck270 vddl 0 tb_lat
xl_md1 md1 ck90 ck270 vddl 0 tb_lat
.control
tran 0.2p 7242.9p
meas tran vddv avg v(vdd) from=10p to=50p >> meas_detail.txt
let vh = vddv/2
let bad = 0
let gmin = 1
let gmax = 0
compose f_mu0 values 1 1 1 1 1 0 0 0 0 0 0 1 1 1 1 1 1 0 0 0 0 0 0 1
let dmin_mu0 = 1
let dmax_mu0 = 0
let dsum_mu0 = 0
let dn_mu0 = 0
compose f_mu1 values 0 0 1 1 1 1 1 1 1 0 0 1 0 0 1 1 1 1 1 1 1 0 0 1
let dmin_mu1 = 1
let dmax_mu1 = 0
let dsum_mu1 = 0
let dn_mu1 = 0
compose f_mu2 values 0 0 0 0 1 1 0 0 1 1 1 1 0 0 0 0 1 1 0 0 1 1 1 1
let dmin_mu2 = 1
let dmax_mu2 = 0
let dsum_mu2 = 0
let dn_mu2 = 0
compose f_md0 values 0 0 1 1 1 1 1 1 1 0 0 1 0 0 1 1 1 1 1 1 1 0 0 1
let dmin_md0 = 1
let dmax_md0 = 0
let dsum_md0 = 0
let dn_md0 = 0
compose f_md1 values 1 1 0 0 1 0 1 1 0 1 1 1 1 1 0 0 1 0 1 1 0 1 1 1
let dmin_md1 = 1
let dmax_md1 = 0
let dsum_md1 = 0
let dn_md1 = 0
let k = 0
while k < 24
  let tk = 385.7143e-12 + k*285.7143e-12
  let tdv = tk - 20e-12
  if f_mu0[k] eq 1
    let tx = 0
    meas tran tx when v(mu0)=$&vh cross=1 td=$&tdv >> meas_detail.txt
    let d = tx - tk
    if d lt 0 or d gt 60e-12
      let bad = bad + 1
    end
    let dmin_mu0 = min(dmin_mu0, d)
    let dmax_mu0 = max(dmax_mu0, d)
    let dsum_mu0 = dsum_mu0 + d
    let dn_mu0 = dn_mu0 + 1
  end
  if f_mu1[k] eq 1
    let tx = 0
    meas tran tx when v(mu1)=$&vh cross=1 td=$&tdv >> meas_detail.txt
    let d = tx - tk
    if d lt 0 or d gt 60e-12
      let bad = bad + 1
    end
    let dmin_mu1 = min(dmin_mu1, d)
    let dmax_mu1 = max(dmax_mu1, d)
    let dsum_mu1 = dsum_mu1 + d
    let dn_mu1 = dn_mu1 + 1
  end
  if f_mu2[k] eq 1
    let tx = 0
    meas tran tx when v(mu2)=$&vh cross=1 td=$&tdv >> meas_detail.txt
    let d = tx - tk
    if d lt 0 or d gt 60e-12
      let bad = bad + 1
    end
    let dmin_mu2 = min(dmin_mu2, d)
    let dmax_mu2 = max(dmax_mu2, d)
    let dsum_mu2 = dsum_mu2 + d
    let dn_mu2 = dn_mu2 + 1
  end
  if f_md0[k] eq 1
    let tx = 0
    meas tran tx when v(md0)=$&vh cross=1 td=$&tdv >> meas_detail.txt
    let d = tx - tk
    if d lt 0 or d gt 60e-12
      let bad = bad + 1
    end
    let dmin_md0 = min(dmin_md0, d)
    let dmax_md0 = max(dmax_md0, d)
    let dsum_md0 = dsum_md0 + d
    let dn_md0 = dn_md0 + 1
  end
  if f_md1[k] eq 1
    let tx = 0
    meas tran tx when v(md1)=$&vh cross=1 td=$&tdv >> meas_detail.txt
    let d = tx - tk
    if d lt 0 or d gt 60e-12
      let bad = bad + 1
    end
    let dmin_md1 = min(dmin_md1, d)
    let dmax_md1 = max(dmax_md1, d)
    let dsum_md1 = dsum_md1 + d
    let dn_md1 = dn_md1 + 1
  end
  let k = k + 1
end
let avg_ps = dsum_mu0/dn_mu0*1e12
let mn_ps = dmin_mu0*1e12
let mx_ps = dmax_mu0*1e12
echo "delay_mu0_ps = $&avg_ps"
echo "delay_mu0_min_ps = $&mn_ps"
echo "delay_mu0_max_ps = $&mx_ps"
let gmin = min(gmin, dmin_mu0)
let gmax = max(gmax, dmax_mu0)
let avg_ps = dsum_mu1/dn_mu1*1e12
let mn_ps = dmin_mu1*1e12
let mx_ps = dmax_mu1*1e12
echo "delay_mu1_ps = $&avg_ps"
echo "delay_mu1_min_ps = $&mn_ps"
echo "delay_mu1_max_ps = $&mx_ps"
let gmin = min(gmin, dmin_mu1)
let gmax = max(gmax, dmax_mu1)
let avg_ps = dsum_mu2/dn_mu2*1e12
let mn_ps = dmin_mu2*1e12
let mx_ps = dmax_mu2*1e12
echo "delay_mu2_ps = $&avg_ps"
echo "delay_mu2_min_ps = $&mn_ps"
echo "delay_mu2_max_ps = $&mx_ps"
let gmin = min(gmin, dmin_mu2)
let gmax = max(gmax, dmax_mu2)
let avg_ps = dsum_md0/dn_md0*1e12
let mn_ps = dmin_md0*1e12
let mx_ps = dmax_md0*1e12
echo "delay_md0_ps = $&avg_ps"
echo "delay_md0_min_ps = $&mn_ps"
echo "delay_md0_max_ps = $&mx_ps"
let gmin = min(gmin, dmin_md0)
let gmax = max(gmax, dmax_md0)
let avg_ps = dsum_md1/dn_md1*1e12
let mn_ps = dmin_md1*1e12
let mx_ps = dmax_md1*1e12
echo "delay_md1_ps = $&avg_ps"
echo "delay_md1_min_ps = $&mn_ps"
echo "delay_md1_max_ps = $&mx_ps"
let gmin = min(gmin, dmin_md1)
let gmax = max(gmax, dmax_md1)
let skew_ps = (gmax - gmin)*1e12
echo "worst_skew_ps = $&skew_ps"
echo "arcs_bad = $&bad"
meas tran iavg avg i(vdd) from=100.0p to=7232.9p >> meas_detail.txt
let p_uw = -iavg*vddv*1e6
echo "power_uw = $&p_uw"
.endc
.end
