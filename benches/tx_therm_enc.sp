* tx_therm_enc bench: msb, lsb through 100 ohm with 15 ps edges, every level-to-level step
* The level sequence 0 1 0 2 0 3 1 2 1 3 2 3 0 (twice) holds all 12 level-to-level steps, one step a T3.5 (285.7 ps),
* both inputs switching at the same instant as they do from the tx_ser2to1 flops. Each output drives a replica of
* the tx_ser4to1 first-rank latch input (transmission gate 1/1 on ck90/ck270, inverter 2/2, keeper 1/1) and
* 0.3 fF of wire. Delays: output mid-rail crossing minus the source's mid-ramp time (the 100 ohm and input
* charge are in every delay alike); per output the mean, min and max over its transitions; worst skew =
* latest minus earliest over all outputs and transitions.
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vsm sm 0 pwl(0.00p {0} 949.64p {0} 964.64p {vdd} 1235.36p {vdd} 1250.36p {0} 1521.07p {0} 1536.07p {vdd} 1806.79p {vdd} 1821.79p {0} 2092.50p {0} 2107.50p {vdd} 2378.21p {vdd} 2393.21p {0} 2663.93p {0} 2678.93p {vdd} 3521.07p {vdd} 3536.07p {0} 4378.21p {0} 4393.21p {vdd} 4663.93p {vdd} 4678.93p {0} 4949.64p {0} 4964.64p {vdd} 5235.36p {vdd} 5250.36p {0} 5521.07p {0} 5536.07p {vdd} 5806.79p {vdd} 5821.79p {0} 6092.50p {0} 6107.50p {vdd} 6949.64p {vdd} 6964.64p {0})
Rsm sm msb {100*rscale}
Vsl sl 0 pwl(0.00p {0} 378.21p {0} 393.21p {vdd} 663.93p {vdd} 678.93p {0} 1521.07p {0} 1536.07p {vdd} 2092.50p {vdd} 2107.50p {0} 2378.21p {0} 2393.21p {vdd} 2949.64p {vdd} 2964.64p {0} 3235.36p {0} 3250.36p {vdd} 3521.07p {vdd} 3536.07p {0} 3806.79p {0} 3821.79p {vdd} 4092.50p {vdd} 4107.50p {0} 4949.64p {0} 4964.64p {vdd} 5521.07p {vdd} 5536.07p {0} 5806.79p {0} 5821.79p {vdd} 6378.21p {vdd} 6393.21p {0} 6663.93p {0} 6678.93p {vdd} 6949.64p {vdd} 6964.64p {0})
Rsl sl lsb {100*rscale}
xdut msb lsb mu0 mu1 mu2 md0 md1 vdd 0 tx_therm_enc
Vck90 ck90 0 pulse(0 {vdd} 0 15p 15p 127.857p 285.714p)
Vck270 ck270 0 pulse({vdd} 0 0 15p 15p 127.857p 285.714p)
Nmu0_t1 mu0 ck90 x_mu0 0 nmos_lvt l=20n nfin=1
Nmu0_t2 mu0 ck270 x_mu0 vddl pmos_lvt l=20n nfin=1
Nmu0_i1 y_mu0 x_mu0 0 0 nmos_lvt l=20n nfin=2
Nmu0_i2 y_mu0 x_mu0 vddl vddl pmos_lvt l=20n nfin=2
Nmu0_k1 k1_mu0 y_mu0 0 0 nmos_lvt l=20n nfin=1
Nmu0_k2 x_mu0 ck270 k1_mu0 0 nmos_lvt l=20n nfin=1
Nmu0_k3 k2_mu0 y_mu0 vddl vddl pmos_lvt l=20n nfin=1
Nmu0_k4 x_mu0 ck90 k2_mu0 vddl pmos_lvt l=20n nfin=1
Cmu0_w mu0 0 {0.3f*cscale}
Nmu1_t1 mu1 ck90 x_mu1 0 nmos_lvt l=20n nfin=1
Nmu1_t2 mu1 ck270 x_mu1 vddl pmos_lvt l=20n nfin=1
Nmu1_i1 y_mu1 x_mu1 0 0 nmos_lvt l=20n nfin=2
Nmu1_i2 y_mu1 x_mu1 vddl vddl pmos_lvt l=20n nfin=2
Nmu1_k1 k1_mu1 y_mu1 0 0 nmos_lvt l=20n nfin=1
Nmu1_k2 x_mu1 ck270 k1_mu1 0 nmos_lvt l=20n nfin=1
Nmu1_k3 k2_mu1 y_mu1 vddl vddl pmos_lvt l=20n nfin=1
Nmu1_k4 x_mu1 ck90 k2_mu1 vddl pmos_lvt l=20n nfin=1
Cmu1_w mu1 0 {0.3f*cscale}
Nmu2_t1 mu2 ck90 x_mu2 0 nmos_lvt l=20n nfin=1
Nmu2_t2 mu2 ck270 x_mu2 vddl pmos_lvt l=20n nfin=1
Nmu2_i1 y_mu2 x_mu2 0 0 nmos_lvt l=20n nfin=2
Nmu2_i2 y_mu2 x_mu2 vddl vddl pmos_lvt l=20n nfin=2
Nmu2_k1 k1_mu2 y_mu2 0 0 nmos_lvt l=20n nfin=1
Nmu2_k2 x_mu2 ck270 k1_mu2 0 nmos_lvt l=20n nfin=1
Nmu2_k3 k2_mu2 y_mu2 vddl vddl pmos_lvt l=20n nfin=1
Nmu2_k4 x_mu2 ck90 k2_mu2 vddl pmos_lvt l=20n nfin=1
Cmu2_w mu2 0 {0.3f*cscale}
Nmd0_t1 md0 ck90 x_md0 0 nmos_lvt l=20n nfin=1
Nmd0_t2 md0 ck270 x_md0 vddl pmos_lvt l=20n nfin=1
Nmd0_i1 y_md0 x_md0 0 0 nmos_lvt l=20n nfin=2
Nmd0_i2 y_md0 x_md0 vddl vddl pmos_lvt l=20n nfin=2
Nmd0_k1 k1_md0 y_md0 0 0 nmos_lvt l=20n nfin=1
Nmd0_k2 x_md0 ck270 k1_md0 0 nmos_lvt l=20n nfin=1
Nmd0_k3 k2_md0 y_md0 vddl vddl pmos_lvt l=20n nfin=1
Nmd0_k4 x_md0 ck90 k2_md0 vddl pmos_lvt l=20n nfin=1
Cmd0_w md0 0 {0.3f*cscale}
Nmd1_t1 md1 ck90 x_md1 0 nmos_lvt l=20n nfin=1
Nmd1_t2 md1 ck270 x_md1 vddl pmos_lvt l=20n nfin=1
Nmd1_i1 y_md1 x_md1 0 0 nmos_lvt l=20n nfin=2
Nmd1_i2 y_md1 x_md1 vddl vddl pmos_lvt l=20n nfin=2
Nmd1_k1 k1_md1 y_md1 0 0 nmos_lvt l=20n nfin=1
Nmd1_k2 x_md1 ck270 k1_md1 0 nmos_lvt l=20n nfin=1
Nmd1_k3 k2_md1 y_md1 vddl vddl pmos_lvt l=20n nfin=1
Nmd1_k4 x_md1 ck90 k2_md1 vddl pmos_lvt l=20n nfin=1
Cmd1_w md1 0 {0.3f*cscale}
.control
tran 0.2p 7242.9p
meas tran vddv avg v(vdd) from=10p to=50p >> meas_detail.txt
let vh = vddv/2
let dmin_mu0 = 1
let dmax_mu0 = 0
let dsum_mu0 = 0
let dn_mu0 = 0
let dmin_mu1 = 1
let dmax_mu1 = 0
let dsum_mu1 = 0
let dn_mu1 = 0
let dmin_mu2 = 1
let dmax_mu2 = 0
let dsum_mu2 = 0
let dn_mu2 = 0
let dmin_md0 = 1
let dmax_md0 = 0
let dsum_md0 = 0
let dn_md0 = 0
let dmin_md1 = 1
let dmax_md1 = 0
let dsum_md1 = 0
let dn_md1 = 0
meas tran tmu0 when v(mu0)=$&vh cross=1 td=365.71p >> meas_detail.txt
let d = tmu0 - 385.7143e-12
if d lt dmin_mu0
  let dmin_mu0 = d
end
if d gt dmax_mu0
  let dmax_mu0 = d
end
let dsum_mu0 = dsum_mu0 + d
let dn_mu0 = dn_mu0 + 1
meas tran tmd1 when v(md1)=$&vh cross=1 td=365.71p >> meas_detail.txt
let d = tmd1 - 385.7143e-12
if d lt dmin_md1
  let dmin_md1 = d
end
if d gt dmax_md1
  let dmax_md1 = d
end
let dsum_md1 = dsum_md1 + d
let dn_md1 = dn_md1 + 1
meas tran tmu0 when v(mu0)=$&vh cross=1 td=651.43p >> meas_detail.txt
let d = tmu0 - 671.4286e-12
if d lt dmin_mu0
  let dmin_mu0 = d
end
if d gt dmax_mu0
  let dmax_mu0 = d
end
let dsum_mu0 = dsum_mu0 + d
let dn_mu0 = dn_mu0 + 1
meas tran tmd1 when v(md1)=$&vh cross=1 td=651.43p >> meas_detail.txt
let d = tmd1 - 671.4286e-12
if d lt dmin_md1
  let dmin_md1 = d
end
if d gt dmax_md1
  let dmax_md1 = d
end
let dsum_md1 = dsum_md1 + d
let dn_md1 = dn_md1 + 1
meas tran tmu0 when v(mu0)=$&vh cross=1 td=937.14p >> meas_detail.txt
let d = tmu0 - 957.1429e-12
if d lt dmin_mu0
  let dmin_mu0 = d
end
if d gt dmax_mu0
  let dmax_mu0 = d
end
let dsum_mu0 = dsum_mu0 + d
let dn_mu0 = dn_mu0 + 1
meas tran tmu1 when v(mu1)=$&vh cross=1 td=937.14p >> meas_detail.txt
let d = tmu1 - 957.1429e-12
if d lt dmin_mu1
  let dmin_mu1 = d
end
if d gt dmax_mu1
  let dmax_mu1 = d
end
let dsum_mu1 = dsum_mu1 + d
let dn_mu1 = dn_mu1 + 1
meas tran tmd0 when v(md0)=$&vh cross=1 td=937.14p >> meas_detail.txt
let d = tmd0 - 957.1429e-12
if d lt dmin_md0
  let dmin_md0 = d
end
if d gt dmax_md0
  let dmax_md0 = d
end
let dsum_md0 = dsum_md0 + d
let dn_md0 = dn_md0 + 1
meas tran tmu0 when v(mu0)=$&vh cross=1 td=1222.86p >> meas_detail.txt
let d = tmu0 - 1242.8571e-12
if d lt dmin_mu0
  let dmin_mu0 = d
end
if d gt dmax_mu0
  let dmax_mu0 = d
end
let dsum_mu0 = dsum_mu0 + d
let dn_mu0 = dn_mu0 + 1
meas tran tmu1 when v(mu1)=$&vh cross=1 td=1222.86p >> meas_detail.txt
let d = tmu1 - 1242.8571e-12
if d lt dmin_mu1
  let dmin_mu1 = d
end
if d gt dmax_mu1
  let dmax_mu1 = d
end
let dsum_mu1 = dsum_mu1 + d
let dn_mu1 = dn_mu1 + 1
meas tran tmd0 when v(md0)=$&vh cross=1 td=1222.86p >> meas_detail.txt
let d = tmd0 - 1242.8571e-12
if d lt dmin_md0
  let dmin_md0 = d
end
if d gt dmax_md0
  let dmax_md0 = d
end
let dsum_md0 = dsum_md0 + d
let dn_md0 = dn_md0 + 1
meas tran tmu0 when v(mu0)=$&vh cross=1 td=1508.57p >> meas_detail.txt
let d = tmu0 - 1528.5714e-12
if d lt dmin_mu0
  let dmin_mu0 = d
end
if d gt dmax_mu0
  let dmax_mu0 = d
end
let dsum_mu0 = dsum_mu0 + d
let dn_mu0 = dn_mu0 + 1
meas tran tmu1 when v(mu1)=$&vh cross=1 td=1508.57p >> meas_detail.txt
let d = tmu1 - 1528.5714e-12
if d lt dmin_mu1
  let dmin_mu1 = d
end
if d gt dmax_mu1
  let dmax_mu1 = d
end
let dsum_mu1 = dsum_mu1 + d
let dn_mu1 = dn_mu1 + 1
meas tran tmu2 when v(mu2)=$&vh cross=1 td=1508.57p >> meas_detail.txt
let d = tmu2 - 1528.5714e-12
if d lt dmin_mu2
  let dmin_mu2 = d
end
if d gt dmax_mu2
  let dmax_mu2 = d
end
let dsum_mu2 = dsum_mu2 + d
let dn_mu2 = dn_mu2 + 1
meas tran tmd0 when v(md0)=$&vh cross=1 td=1508.57p >> meas_detail.txt
let d = tmd0 - 1528.5714e-12
if d lt dmin_md0
  let dmin_md0 = d
end
if d gt dmax_md0
  let dmax_md0 = d
end
let dsum_md0 = dsum_md0 + d
let dn_md0 = dn_md0 + 1
meas tran tmd1 when v(md1)=$&vh cross=1 td=1508.57p >> meas_detail.txt
let d = tmd1 - 1528.5714e-12
if d lt dmin_md1
  let dmin_md1 = d
end
if d gt dmax_md1
  let dmax_md1 = d
end
let dsum_md1 = dsum_md1 + d
let dn_md1 = dn_md1 + 1
meas tran tmu1 when v(mu1)=$&vh cross=1 td=1794.29p >> meas_detail.txt
let d = tmu1 - 1814.2857e-12
if d lt dmin_mu1
  let dmin_mu1 = d
end
if d gt dmax_mu1
  let dmax_mu1 = d
end
let dsum_mu1 = dsum_mu1 + d
let dn_mu1 = dn_mu1 + 1
meas tran tmu2 when v(mu2)=$&vh cross=1 td=1794.29p >> meas_detail.txt
let d = tmu2 - 1814.2857e-12
if d lt dmin_mu2
  let dmin_mu2 = d
end
if d gt dmax_mu2
  let dmax_mu2 = d
end
let dsum_mu2 = dsum_mu2 + d
let dn_mu2 = dn_mu2 + 1
meas tran tmd0 when v(md0)=$&vh cross=1 td=1794.29p >> meas_detail.txt
let d = tmd0 - 1814.2857e-12
if d lt dmin_md0
  let dmin_md0 = d
end
if d gt dmax_md0
  let dmax_md0 = d
end
let dsum_md0 = dsum_md0 + d
let dn_md0 = dn_md0 + 1
meas tran tmu1 when v(mu1)=$&vh cross=1 td=2080.00p >> meas_detail.txt
let d = tmu1 - 2100.0000e-12
if d lt dmin_mu1
  let dmin_mu1 = d
end
if d gt dmax_mu1
  let dmax_mu1 = d
end
let dsum_mu1 = dsum_mu1 + d
let dn_mu1 = dn_mu1 + 1
meas tran tmd0 when v(md0)=$&vh cross=1 td=2080.00p >> meas_detail.txt
let d = tmd0 - 2100.0000e-12
if d lt dmin_md0
  let dmin_md0 = d
end
if d gt dmax_md0
  let dmax_md0 = d
end
let dsum_md0 = dsum_md0 + d
let dn_md0 = dn_md0 + 1
meas tran tmd1 when v(md1)=$&vh cross=1 td=2080.00p >> meas_detail.txt
let d = tmd1 - 2100.0000e-12
if d lt dmin_md1
  let dmin_md1 = d
end
if d gt dmax_md1
  let dmax_md1 = d
end
let dsum_md1 = dsum_md1 + d
let dn_md1 = dn_md1 + 1
meas tran tmu1 when v(mu1)=$&vh cross=1 td=2365.71p >> meas_detail.txt
let d = tmu1 - 2385.7143e-12
if d lt dmin_mu1
  let dmin_mu1 = d
end
if d gt dmax_mu1
  let dmax_mu1 = d
end
let dsum_mu1 = dsum_mu1 + d
let dn_mu1 = dn_mu1 + 1
meas tran tmd0 when v(md0)=$&vh cross=1 td=2365.71p >> meas_detail.txt
let d = tmd0 - 2385.7143e-12
if d lt dmin_md0
  let dmin_md0 = d
end
if d gt dmax_md0
  let dmax_md0 = d
end
let dsum_md0 = dsum_md0 + d
let dn_md0 = dn_md0 + 1
meas tran tmd1 when v(md1)=$&vh cross=1 td=2365.71p >> meas_detail.txt
let d = tmd1 - 2385.7143e-12
if d lt dmin_md1
  let dmin_md1 = d
end
if d gt dmax_md1
  let dmax_md1 = d
end
let dsum_md1 = dsum_md1 + d
let dn_md1 = dn_md1 + 1
meas tran tmu1 when v(mu1)=$&vh cross=1 td=2651.43p >> meas_detail.txt
let d = tmu1 - 2671.4286e-12
if d lt dmin_mu1
  let dmin_mu1 = d
end
if d gt dmax_mu1
  let dmax_mu1 = d
end
let dsum_mu1 = dsum_mu1 + d
let dn_mu1 = dn_mu1 + 1
meas tran tmu2 when v(mu2)=$&vh cross=1 td=2651.43p >> meas_detail.txt
let d = tmu2 - 2671.4286e-12
if d lt dmin_mu2
  let dmin_mu2 = d
end
if d gt dmax_mu2
  let dmax_mu2 = d
end
let dsum_mu2 = dsum_mu2 + d
let dn_mu2 = dn_mu2 + 1
meas tran tmd0 when v(md0)=$&vh cross=1 td=2651.43p >> meas_detail.txt
let d = tmd0 - 2671.4286e-12
if d lt dmin_md0
  let dmin_md0 = d
end
if d gt dmax_md0
  let dmax_md0 = d
end
let dsum_md0 = dsum_md0 + d
let dn_md0 = dn_md0 + 1
meas tran tmu2 when v(mu2)=$&vh cross=1 td=2937.14p >> meas_detail.txt
let d = tmu2 - 2957.1429e-12
if d lt dmin_mu2
  let dmin_mu2 = d
end
if d gt dmax_mu2
  let dmax_mu2 = d
end
let dsum_mu2 = dsum_mu2 + d
let dn_mu2 = dn_mu2 + 1
meas tran tmd1 when v(md1)=$&vh cross=1 td=2937.14p >> meas_detail.txt
let d = tmd1 - 2957.1429e-12
if d lt dmin_md1
  let dmin_md1 = d
end
if d gt dmax_md1
  let dmax_md1 = d
end
let dsum_md1 = dsum_md1 + d
let dn_md1 = dn_md1 + 1
meas tran tmu2 when v(mu2)=$&vh cross=1 td=3222.86p >> meas_detail.txt
let d = tmu2 - 3242.8571e-12
if d lt dmin_mu2
  let dmin_mu2 = d
end
if d gt dmax_mu2
  let dmax_mu2 = d
end
let dsum_mu2 = dsum_mu2 + d
let dn_mu2 = dn_mu2 + 1
meas tran tmd1 when v(md1)=$&vh cross=1 td=3222.86p >> meas_detail.txt
let d = tmd1 - 3242.8571e-12
if d lt dmin_md1
  let dmin_md1 = d
end
if d gt dmax_md1
  let dmax_md1 = d
end
let dsum_md1 = dsum_md1 + d
let dn_md1 = dn_md1 + 1
meas tran tmu0 when v(mu0)=$&vh cross=1 td=3508.57p >> meas_detail.txt
let d = tmu0 - 3528.5714e-12
if d lt dmin_mu0
  let dmin_mu0 = d
end
if d gt dmax_mu0
  let dmax_mu0 = d
end
let dsum_mu0 = dsum_mu0 + d
let dn_mu0 = dn_mu0 + 1
meas tran tmu1 when v(mu1)=$&vh cross=1 td=3508.57p >> meas_detail.txt
let d = tmu1 - 3528.5714e-12
if d lt dmin_mu1
  let dmin_mu1 = d
end
if d gt dmax_mu1
  let dmax_mu1 = d
end
let dsum_mu1 = dsum_mu1 + d
let dn_mu1 = dn_mu1 + 1
meas tran tmu2 when v(mu2)=$&vh cross=1 td=3508.57p >> meas_detail.txt
let d = tmu2 - 3528.5714e-12
if d lt dmin_mu2
  let dmin_mu2 = d
end
if d gt dmax_mu2
  let dmax_mu2 = d
end
let dsum_mu2 = dsum_mu2 + d
let dn_mu2 = dn_mu2 + 1
meas tran tmd0 when v(md0)=$&vh cross=1 td=3508.57p >> meas_detail.txt
let d = tmd0 - 3528.5714e-12
if d lt dmin_md0
  let dmin_md0 = d
end
if d gt dmax_md0
  let dmax_md0 = d
end
let dsum_md0 = dsum_md0 + d
let dn_md0 = dn_md0 + 1
meas tran tmd1 when v(md1)=$&vh cross=1 td=3508.57p >> meas_detail.txt
let d = tmd1 - 3528.5714e-12
if d lt dmin_md1
  let dmin_md1 = d
end
if d gt dmax_md1
  let dmax_md1 = d
end
let dsum_md1 = dsum_md1 + d
let dn_md1 = dn_md1 + 1
meas tran tmu0 when v(mu0)=$&vh cross=1 td=3794.29p >> meas_detail.txt
let d = tmu0 - 3814.2857e-12
if d lt dmin_mu0
  let dmin_mu0 = d
end
if d gt dmax_mu0
  let dmax_mu0 = d
end
let dsum_mu0 = dsum_mu0 + d
let dn_mu0 = dn_mu0 + 1
meas tran tmd1 when v(md1)=$&vh cross=1 td=3794.29p >> meas_detail.txt
let d = tmd1 - 3814.2857e-12
if d lt dmin_md1
  let dmin_md1 = d
end
if d gt dmax_md1
  let dmax_md1 = d
end
let dsum_md1 = dsum_md1 + d
let dn_md1 = dn_md1 + 1
meas tran tmu0 when v(mu0)=$&vh cross=1 td=4080.00p >> meas_detail.txt
let d = tmu0 - 4100.0000e-12
if d lt dmin_mu0
  let dmin_mu0 = d
end
if d gt dmax_mu0
  let dmax_mu0 = d
end
let dsum_mu0 = dsum_mu0 + d
let dn_mu0 = dn_mu0 + 1
meas tran tmd1 when v(md1)=$&vh cross=1 td=4080.00p >> meas_detail.txt
let d = tmd1 - 4100.0000e-12
if d lt dmin_md1
  let dmin_md1 = d
end
if d gt dmax_md1
  let dmax_md1 = d
end
let dsum_md1 = dsum_md1 + d
let dn_md1 = dn_md1 + 1
meas tran tmu0 when v(mu0)=$&vh cross=1 td=4365.71p >> meas_detail.txt
let d = tmu0 - 4385.7143e-12
if d lt dmin_mu0
  let dmin_mu0 = d
end
if d gt dmax_mu0
  let dmax_mu0 = d
end
let dsum_mu0 = dsum_mu0 + d
let dn_mu0 = dn_mu0 + 1
meas tran tmu1 when v(mu1)=$&vh cross=1 td=4365.71p >> meas_detail.txt
let d = tmu1 - 4385.7143e-12
if d lt dmin_mu1
  let dmin_mu1 = d
end
if d gt dmax_mu1
  let dmax_mu1 = d
end
let dsum_mu1 = dsum_mu1 + d
let dn_mu1 = dn_mu1 + 1
meas tran tmd0 when v(md0)=$&vh cross=1 td=4365.71p >> meas_detail.txt
let d = tmd0 - 4385.7143e-12
if d lt dmin_md0
  let dmin_md0 = d
end
if d gt dmax_md0
  let dmax_md0 = d
end
let dsum_md0 = dsum_md0 + d
let dn_md0 = dn_md0 + 1
meas tran tmu0 when v(mu0)=$&vh cross=1 td=4651.43p >> meas_detail.txt
let d = tmu0 - 4671.4286e-12
if d lt dmin_mu0
  let dmin_mu0 = d
end
if d gt dmax_mu0
  let dmax_mu0 = d
end
let dsum_mu0 = dsum_mu0 + d
let dn_mu0 = dn_mu0 + 1
meas tran tmu1 when v(mu1)=$&vh cross=1 td=4651.43p >> meas_detail.txt
let d = tmu1 - 4671.4286e-12
if d lt dmin_mu1
  let dmin_mu1 = d
end
if d gt dmax_mu1
  let dmax_mu1 = d
end
let dsum_mu1 = dsum_mu1 + d
let dn_mu1 = dn_mu1 + 1
meas tran tmd0 when v(md0)=$&vh cross=1 td=4651.43p >> meas_detail.txt
let d = tmd0 - 4671.4286e-12
if d lt dmin_md0
  let dmin_md0 = d
end
if d gt dmax_md0
  let dmax_md0 = d
end
let dsum_md0 = dsum_md0 + d
let dn_md0 = dn_md0 + 1
meas tran tmu0 when v(mu0)=$&vh cross=1 td=4937.14p >> meas_detail.txt
let d = tmu0 - 4957.1429e-12
if d lt dmin_mu0
  let dmin_mu0 = d
end
if d gt dmax_mu0
  let dmax_mu0 = d
end
let dsum_mu0 = dsum_mu0 + d
let dn_mu0 = dn_mu0 + 1
meas tran tmu1 when v(mu1)=$&vh cross=1 td=4937.14p >> meas_detail.txt
let d = tmu1 - 4957.1429e-12
if d lt dmin_mu1
  let dmin_mu1 = d
end
if d gt dmax_mu1
  let dmax_mu1 = d
end
let dsum_mu1 = dsum_mu1 + d
let dn_mu1 = dn_mu1 + 1
meas tran tmu2 when v(mu2)=$&vh cross=1 td=4937.14p >> meas_detail.txt
let d = tmu2 - 4957.1429e-12
if d lt dmin_mu2
  let dmin_mu2 = d
end
if d gt dmax_mu2
  let dmax_mu2 = d
end
let dsum_mu2 = dsum_mu2 + d
let dn_mu2 = dn_mu2 + 1
meas tran tmd0 when v(md0)=$&vh cross=1 td=4937.14p >> meas_detail.txt
let d = tmd0 - 4957.1429e-12
if d lt dmin_md0
  let dmin_md0 = d
end
if d gt dmax_md0
  let dmax_md0 = d
end
let dsum_md0 = dsum_md0 + d
let dn_md0 = dn_md0 + 1
meas tran tmd1 when v(md1)=$&vh cross=1 td=4937.14p >> meas_detail.txt
let d = tmd1 - 4957.1429e-12
if d lt dmin_md1
  let dmin_md1 = d
end
if d gt dmax_md1
  let dmax_md1 = d
end
let dsum_md1 = dsum_md1 + d
let dn_md1 = dn_md1 + 1
meas tran tmu1 when v(mu1)=$&vh cross=1 td=5222.86p >> meas_detail.txt
let d = tmu1 - 5242.8571e-12
if d lt dmin_mu1
  let dmin_mu1 = d
end
if d gt dmax_mu1
  let dmax_mu1 = d
end
let dsum_mu1 = dsum_mu1 + d
let dn_mu1 = dn_mu1 + 1
meas tran tmu2 when v(mu2)=$&vh cross=1 td=5222.86p >> meas_detail.txt
let d = tmu2 - 5242.8571e-12
if d lt dmin_mu2
  let dmin_mu2 = d
end
if d gt dmax_mu2
  let dmax_mu2 = d
end
let dsum_mu2 = dsum_mu2 + d
let dn_mu2 = dn_mu2 + 1
meas tran tmd0 when v(md0)=$&vh cross=1 td=5222.86p >> meas_detail.txt
let d = tmd0 - 5242.8571e-12
if d lt dmin_md0
  let dmin_md0 = d
end
if d gt dmax_md0
  let dmax_md0 = d
end
let dsum_md0 = dsum_md0 + d
let dn_md0 = dn_md0 + 1
meas tran tmu1 when v(mu1)=$&vh cross=1 td=5508.57p >> meas_detail.txt
let d = tmu1 - 5528.5714e-12
if d lt dmin_mu1
  let dmin_mu1 = d
end
if d gt dmax_mu1
  let dmax_mu1 = d
end
let dsum_mu1 = dsum_mu1 + d
let dn_mu1 = dn_mu1 + 1
meas tran tmd0 when v(md0)=$&vh cross=1 td=5508.57p >> meas_detail.txt
let d = tmd0 - 5528.5714e-12
if d lt dmin_md0
  let dmin_md0 = d
end
if d gt dmax_md0
  let dmax_md0 = d
end
let dsum_md0 = dsum_md0 + d
let dn_md0 = dn_md0 + 1
meas tran tmd1 when v(md1)=$&vh cross=1 td=5508.57p >> meas_detail.txt
let d = tmd1 - 5528.5714e-12
if d lt dmin_md1
  let dmin_md1 = d
end
if d gt dmax_md1
  let dmax_md1 = d
end
let dsum_md1 = dsum_md1 + d
let dn_md1 = dn_md1 + 1
meas tran tmu1 when v(mu1)=$&vh cross=1 td=5794.29p >> meas_detail.txt
let d = tmu1 - 5814.2857e-12
if d lt dmin_mu1
  let dmin_mu1 = d
end
if d gt dmax_mu1
  let dmax_mu1 = d
end
let dsum_mu1 = dsum_mu1 + d
let dn_mu1 = dn_mu1 + 1
meas tran tmd0 when v(md0)=$&vh cross=1 td=5794.29p >> meas_detail.txt
let d = tmd0 - 5814.2857e-12
if d lt dmin_md0
  let dmin_md0 = d
end
if d gt dmax_md0
  let dmax_md0 = d
end
let dsum_md0 = dsum_md0 + d
let dn_md0 = dn_md0 + 1
meas tran tmd1 when v(md1)=$&vh cross=1 td=5794.29p >> meas_detail.txt
let d = tmd1 - 5814.2857e-12
if d lt dmin_md1
  let dmin_md1 = d
end
if d gt dmax_md1
  let dmax_md1 = d
end
let dsum_md1 = dsum_md1 + d
let dn_md1 = dn_md1 + 1
meas tran tmu1 when v(mu1)=$&vh cross=1 td=6080.00p >> meas_detail.txt
let d = tmu1 - 6100.0000e-12
if d lt dmin_mu1
  let dmin_mu1 = d
end
if d gt dmax_mu1
  let dmax_mu1 = d
end
let dsum_mu1 = dsum_mu1 + d
let dn_mu1 = dn_mu1 + 1
meas tran tmu2 when v(mu2)=$&vh cross=1 td=6080.00p >> meas_detail.txt
let d = tmu2 - 6100.0000e-12
if d lt dmin_mu2
  let dmin_mu2 = d
end
if d gt dmax_mu2
  let dmax_mu2 = d
end
let dsum_mu2 = dsum_mu2 + d
let dn_mu2 = dn_mu2 + 1
meas tran tmd0 when v(md0)=$&vh cross=1 td=6080.00p >> meas_detail.txt
let d = tmd0 - 6100.0000e-12
if d lt dmin_md0
  let dmin_md0 = d
end
if d gt dmax_md0
  let dmax_md0 = d
end
let dsum_md0 = dsum_md0 + d
let dn_md0 = dn_md0 + 1
meas tran tmu2 when v(mu2)=$&vh cross=1 td=6365.71p >> meas_detail.txt
let d = tmu2 - 6385.7143e-12
if d lt dmin_mu2
  let dmin_mu2 = d
end
if d gt dmax_mu2
  let dmax_mu2 = d
end
let dsum_mu2 = dsum_mu2 + d
let dn_mu2 = dn_mu2 + 1
meas tran tmd1 when v(md1)=$&vh cross=1 td=6365.71p >> meas_detail.txt
let d = tmd1 - 6385.7143e-12
if d lt dmin_md1
  let dmin_md1 = d
end
if d gt dmax_md1
  let dmax_md1 = d
end
let dsum_md1 = dsum_md1 + d
let dn_md1 = dn_md1 + 1
meas tran tmu2 when v(mu2)=$&vh cross=1 td=6651.43p >> meas_detail.txt
let d = tmu2 - 6671.4286e-12
if d lt dmin_mu2
  let dmin_mu2 = d
end
if d gt dmax_mu2
  let dmax_mu2 = d
end
let dsum_mu2 = dsum_mu2 + d
let dn_mu2 = dn_mu2 + 1
meas tran tmd1 when v(md1)=$&vh cross=1 td=6651.43p >> meas_detail.txt
let d = tmd1 - 6671.4286e-12
if d lt dmin_md1
  let dmin_md1 = d
end
if d gt dmax_md1
  let dmax_md1 = d
end
let dsum_md1 = dsum_md1 + d
let dn_md1 = dn_md1 + 1
meas tran tmu0 when v(mu0)=$&vh cross=1 td=6937.14p >> meas_detail.txt
let d = tmu0 - 6957.1429e-12
if d lt dmin_mu0
  let dmin_mu0 = d
end
if d gt dmax_mu0
  let dmax_mu0 = d
end
let dsum_mu0 = dsum_mu0 + d
let dn_mu0 = dn_mu0 + 1
meas tran tmu1 when v(mu1)=$&vh cross=1 td=6937.14p >> meas_detail.txt
let d = tmu1 - 6957.1429e-12
if d lt dmin_mu1
  let dmin_mu1 = d
end
if d gt dmax_mu1
  let dmax_mu1 = d
end
let dsum_mu1 = dsum_mu1 + d
let dn_mu1 = dn_mu1 + 1
meas tran tmu2 when v(mu2)=$&vh cross=1 td=6937.14p >> meas_detail.txt
let d = tmu2 - 6957.1429e-12
if d lt dmin_mu2
  let dmin_mu2 = d
end
if d gt dmax_mu2
  let dmax_mu2 = d
end
let dsum_mu2 = dsum_mu2 + d
let dn_mu2 = dn_mu2 + 1
meas tran tmd0 when v(md0)=$&vh cross=1 td=6937.14p >> meas_detail.txt
let d = tmd0 - 6957.1429e-12
if d lt dmin_md0
  let dmin_md0 = d
end
if d gt dmax_md0
  let dmax_md0 = d
end
let dsum_md0 = dsum_md0 + d
let dn_md0 = dn_md0 + 1
meas tran tmd1 when v(md1)=$&vh cross=1 td=6937.14p >> meas_detail.txt
let d = tmd1 - 6957.1429e-12
if d lt dmin_md1
  let dmin_md1 = d
end
if d gt dmax_md1
  let dmax_md1 = d
end
let dsum_md1 = dsum_md1 + d
let dn_md1 = dn_md1 + 1
let gmin = 1
let gmax = 0
let avg_ps = dsum_mu0/dn_mu0*1e12
let mn_ps = dmin_mu0*1e12
let mx_ps = dmax_mu0*1e12
echo "delay_mu0_ps = $&avg_ps"
echo "delay_mu0_min_ps = $&mn_ps"
echo "delay_mu0_max_ps = $&mx_ps"
if dmin_mu0 lt gmin
  let gmin = dmin_mu0
end
if dmax_mu0 gt gmax
  let gmax = dmax_mu0
end
let avg_ps = dsum_mu1/dn_mu1*1e12
let mn_ps = dmin_mu1*1e12
let mx_ps = dmax_mu1*1e12
echo "delay_mu1_ps = $&avg_ps"
echo "delay_mu1_min_ps = $&mn_ps"
echo "delay_mu1_max_ps = $&mx_ps"
if dmin_mu1 lt gmin
  let gmin = dmin_mu1
end
if dmax_mu1 gt gmax
  let gmax = dmax_mu1
end
let avg_ps = dsum_mu2/dn_mu2*1e12
let mn_ps = dmin_mu2*1e12
let mx_ps = dmax_mu2*1e12
echo "delay_mu2_ps = $&avg_ps"
echo "delay_mu2_min_ps = $&mn_ps"
echo "delay_mu2_max_ps = $&mx_ps"
if dmin_mu2 lt gmin
  let gmin = dmin_mu2
end
if dmax_mu2 gt gmax
  let gmax = dmax_mu2
end
let avg_ps = dsum_md0/dn_md0*1e12
let mn_ps = dmin_md0*1e12
let mx_ps = dmax_md0*1e12
echo "delay_md0_ps = $&avg_ps"
echo "delay_md0_min_ps = $&mn_ps"
echo "delay_md0_max_ps = $&mx_ps"
if dmin_md0 lt gmin
  let gmin = dmin_md0
end
if dmax_md0 gt gmax
  let gmax = dmax_md0
end
let avg_ps = dsum_md1/dn_md1*1e12
let mn_ps = dmin_md1*1e12
let mx_ps = dmax_md1*1e12
echo "delay_md1_ps = $&avg_ps"
echo "delay_md1_min_ps = $&mn_ps"
echo "delay_md1_max_ps = $&mx_ps"
if dmin_md1 lt gmin
  let gmin = dmin_md1
end
if dmax_md1 gt gmax
  let gmax = dmax_md1
end
let skew_ps = (gmax - gmin)*1e12
echo "worst_skew_ps = $&skew_ps"
meas tran iavg avg i(vdd) from=100.0p to=7232.9p >> meas_detail.txt
let p_uw = -iavg*vddv*1e6
echo "power_uw = $&p_uw"
.endc
.end
