* tx_ser2to1 bench: ck0/ck180 3.5 GHz, rst and 16 data bits through 100 ohm with 15 ps edges
* ck0 rises (mid-ramp) at 150.0 ps + k T3.5; rst is high from t = 0 and falls at 792.9 ps; the first ck0 rising edge
* after that, R1 = 1007.1 ps, must raise ck1g75. Word 0 (16 bits) is on d0..d15 from t = 0; word n = 1..10 is
* launched 35/120/200 ps (in turn) after edge R(2n), the ck0 edge that makes ck1g75 fall. Bits: PRBS7 (x^7 + x^6 + 1,
* seed 0x5a), 16 a word, bit j of word n on d(j). Expected: q0..q7 = bits 0..7 of word n after edge R(2n+1) and
* bits 8..15 after R(2n+2); q is sampled half a period after each edge R1..R21. Loads: each q drives a replica of a
* tx_therm_enc input; ck1g75 drives a clock buffer of the logic.
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vsck0 sck0 0 pulse(0 {vdd} 142.500p 15.0p 15.0p 127.857p 285.714p)
Rsck0 sck0 ck0 {100*rscale}
Vsck180 sck180 0 pulse(0 {vdd} 285.357p 15.0p 15.0p 127.857p 285.714p)
Rsck180 sck180 ck180 {100*rscale}
Vsrst srst 0 pwl(0 {vdd} 785.36p {vdd} 800.36p 0)
Rsrst srst rst {100*rscale}
Vsd0 sd0 0 pwl(0.00p {vdd} 2056.79p {vdd} 2071.79p {0} 4177.50p {0} 4192.50p {vdd} 4833.93p {vdd} 4848.93p {0} 5485.36p {0} 5500.36p {vdd} 5891.79p {vdd} 5906.79p {0})
Rsd0 sd0 d0 {100*rscale}
Vsd1 sd1 0 pwl(0.00p {vdd} 1405.36p {vdd} 1420.36p {0} 3119.64p {0} 3134.64p {vdd} 5485.36p {vdd} 5500.36p {0} 6548.21p {0} 6563.21p {vdd})
Rsd1 sd1 d1 {100*rscale}
Vsd2 sd2 0 pwl(0.00p {0} 2056.79p {0} 2071.79p {vdd} 2463.21p {vdd} 2478.21p {0} 4177.50p {0} 4192.50p {vdd} 4833.93p {vdd} 4848.93p {0} 5485.36p {0} 5500.36p {vdd} 6548.21p {vdd} 6563.21p {0})
Rsd2 sd2 d2 {100*rscale}
Vsd3 sd3 0 pwl(0.00p {vdd} 2056.79p {vdd} 2071.79p {0} 3119.64p {0} 3134.64p {vdd} 4833.93p {vdd} 4848.93p {0} 5485.36p {0} 5500.36p {vdd} 5891.79p {vdd} 5906.79p {0} 6548.21p {0} 6563.21p {vdd})
Rsd3 sd3 d3 {100*rscale}
Vsd4 sd4 0 pwl(0.00p {vdd} 1405.36p {vdd} 1420.36p {0} 2056.79p {0} 2071.79p {vdd} 2463.21p {vdd} 2478.21p {0} 3771.07p {0} 3786.07p {vdd} 6548.21p {vdd} 6563.21p {0})
Rsd4 sd4 d4 {100*rscale}
Vsd5 sd5 0 pwl(0.00p {vdd} 2056.79p {vdd} 2071.79p {0} 2463.21p {0} 2478.21p {vdd} 3119.64p {vdd} 3134.64p {0} 5485.36p {0} 5500.36p {vdd})
Rsd5 sd5 d5 {100*rscale}
Vsd6 sd6 0 pwl(0.00p {vdd} 2463.21p {vdd} 2478.21p {0} 4177.50p {0} 4192.50p {vdd} 4833.93p {vdd} 4848.93p {0} 5891.79p {0} 5906.79p {vdd} 6548.21p {vdd} 6563.21p {0})
Rsd6 sd6 d6 {100*rscale}
Vsd7 sd7 0 pwl(0.00p {0} 1405.36p {0} 1420.36p {vdd} 2056.79p {vdd} 2071.79p {0} 3119.64p {0} 3134.64p {vdd} 4177.50p {vdd} 4192.50p {0} 4833.93p {0} 4848.93p {vdd} 5891.79p {vdd} 5906.79p {0} 6548.21p {0} 6563.21p {vdd})
Rsd7 sd7 d7 {100*rscale}
Vsd8 sd8 0 pwl(0.00p {vdd} 1405.36p {vdd} 1420.36p {0} 2056.79p {0} 2071.79p {vdd} 2463.21p {vdd} 2478.21p {0} 3119.64p {0} 3134.64p {vdd} 4177.50p {vdd} 4192.50p {0} 4833.93p {0} 4848.93p {vdd})
Rsd8 sd8 d8 {100*rscale}
Vsd9 sd9 0 pwl(0.00p {vdd} 2463.21p {vdd} 2478.21p {0} 3119.64p {0} 3134.64p {vdd} 4177.50p {vdd} 4192.50p {0} 5891.79p {0} 5906.79p {vdd})
Rsd9 sd9 d9 {100*rscale}
Vsd10 sd10 0 pwl(0.00p {0} 1405.36p {0} 1420.36p {vdd} 2463.21p {vdd} 2478.21p {0} 3119.64p {0} 3134.64p {vdd} 3771.07p {vdd} 3786.07p {0} 4833.93p {0} 4848.93p {vdd} 5485.36p {vdd} 5500.36p {0} 5891.79p {0} 5906.79p {vdd})
Rsd10 sd10 d10 {100*rscale}
Vsd11 sd11 0 pwl(0.00p {0} 1405.36p {0} 1420.36p {vdd} 3119.64p {vdd} 3134.64p {0} 3771.07p {0} 3786.07p {vdd} 5485.36p {vdd} 5500.36p {0} 6548.21p {0} 6563.21p {vdd})
Rsd11 sd11 d11 {100*rscale}
Vsd12 sd12 0 pwl(0.00p {0} 2056.79p {0} 2071.79p {vdd} 3119.64p {vdd} 3134.64p {0} 4177.50p {0} 4192.50p {vdd} 4833.93p {vdd} 4848.93p {0} 5485.36p {0} 5500.36p {vdd} 5891.79p {vdd} 5906.79p {0} 6548.21p {0} 6563.21p {vdd})
Rsd12 sd12 d12 {100*rscale}
Vsd13 sd13 0 pwl(0.00p {vdd} 1405.36p {vdd} 1420.36p {0} 2056.79p {0} 2071.79p {vdd} 2463.21p {vdd} 2478.21p {0} 3119.64p {0} 3134.64p {vdd})
Rsd13 sd13 d13 {100*rscale}
Vsd14 sd14 0 pwl(0.00p {vdd} 2463.21p {vdd} 2478.21p {0} 5891.79p {0} 5906.79p {vdd} 6548.21p {vdd} 6563.21p {0})
Rsd14 sd14 d14 {100*rscale}
Vsd15 sd15 0 pwl(0.00p {0} 1405.36p {0} 1420.36p {vdd} 2056.79p {vdd} 2071.79p {0} 4833.93p {0} 4848.93p {vdd} 5891.79p {vdd} 5906.79p {0})
Rsd15 sd15 d15 {100*rscale}
xdut d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck0 ck180 q0 q1 q2 q3 q4 q5 q6 q7 ck1g75 rst vdd 0 tx_ser2to1
* each q drives one tx_therm_enc input: inverter pmos 4 / nmos 4 (loaded by its three gates) and an always-on
* transmission gate (1/1) into an inverter 2/2
Nq0_1 qa0 q0 0 0 nmos_lvt l=20n nfin=4
Nq0_2 qa0 q0 vddl vddl pmos_lvt l=20n nfin=4
Cq0_a qa0 0 {1f*cscale}
Nq0_3 q0 vddl qt0 0 nmos_lvt l=20n nfin=1
Nq0_4 q0 0 qt0 vddl pmos_lvt l=20n nfin=1
Nq0_5 qu0 qt0 0 0 nmos_lvt l=20n nfin=2
Nq0_6 qu0 qt0 vddl vddl pmos_lvt l=20n nfin=2
Cq0_u qu0 0 {0.5f*cscale}
Nq1_1 qa1 q1 0 0 nmos_lvt l=20n nfin=4
Nq1_2 qa1 q1 vddl vddl pmos_lvt l=20n nfin=4
Cq1_a qa1 0 {1f*cscale}
Nq1_3 q1 vddl qt1 0 nmos_lvt l=20n nfin=1
Nq1_4 q1 0 qt1 vddl pmos_lvt l=20n nfin=1
Nq1_5 qu1 qt1 0 0 nmos_lvt l=20n nfin=2
Nq1_6 qu1 qt1 vddl vddl pmos_lvt l=20n nfin=2
Cq1_u qu1 0 {0.5f*cscale}
Nq2_1 qa2 q2 0 0 nmos_lvt l=20n nfin=4
Nq2_2 qa2 q2 vddl vddl pmos_lvt l=20n nfin=4
Cq2_a qa2 0 {1f*cscale}
Nq2_3 q2 vddl qt2 0 nmos_lvt l=20n nfin=1
Nq2_4 q2 0 qt2 vddl pmos_lvt l=20n nfin=1
Nq2_5 qu2 qt2 0 0 nmos_lvt l=20n nfin=2
Nq2_6 qu2 qt2 vddl vddl pmos_lvt l=20n nfin=2
Cq2_u qu2 0 {0.5f*cscale}
Nq3_1 qa3 q3 0 0 nmos_lvt l=20n nfin=4
Nq3_2 qa3 q3 vddl vddl pmos_lvt l=20n nfin=4
Cq3_a qa3 0 {1f*cscale}
Nq3_3 q3 vddl qt3 0 nmos_lvt l=20n nfin=1
Nq3_4 q3 0 qt3 vddl pmos_lvt l=20n nfin=1
Nq3_5 qu3 qt3 0 0 nmos_lvt l=20n nfin=2
Nq3_6 qu3 qt3 vddl vddl pmos_lvt l=20n nfin=2
Cq3_u qu3 0 {0.5f*cscale}
Nq4_1 qa4 q4 0 0 nmos_lvt l=20n nfin=4
Nq4_2 qa4 q4 vddl vddl pmos_lvt l=20n nfin=4
Cq4_a qa4 0 {1f*cscale}
Nq4_3 q4 vddl qt4 0 nmos_lvt l=20n nfin=1
Nq4_4 q4 0 qt4 vddl pmos_lvt l=20n nfin=1
Nq4_5 qu4 qt4 0 0 nmos_lvt l=20n nfin=2
Nq4_6 qu4 qt4 vddl vddl pmos_lvt l=20n nfin=2
Cq4_u qu4 0 {0.5f*cscale}
Nq5_1 qa5 q5 0 0 nmos_lvt l=20n nfin=4
Nq5_2 qa5 q5 vddl vddl pmos_lvt l=20n nfin=4
Cq5_a qa5 0 {1f*cscale}
Nq5_3 q5 vddl qt5 0 nmos_lvt l=20n nfin=1
Nq5_4 q5 0 qt5 vddl pmos_lvt l=20n nfin=1
Nq5_5 qu5 qt5 0 0 nmos_lvt l=20n nfin=2
Nq5_6 qu5 qt5 vddl vddl pmos_lvt l=20n nfin=2
Cq5_u qu5 0 {0.5f*cscale}
Nq6_1 qa6 q6 0 0 nmos_lvt l=20n nfin=4
Nq6_2 qa6 q6 vddl vddl pmos_lvt l=20n nfin=4
Cq6_a qa6 0 {1f*cscale}
Nq6_3 q6 vddl qt6 0 nmos_lvt l=20n nfin=1
Nq6_4 q6 0 qt6 vddl pmos_lvt l=20n nfin=1
Nq6_5 qu6 qt6 0 0 nmos_lvt l=20n nfin=2
Nq6_6 qu6 qt6 vddl vddl pmos_lvt l=20n nfin=2
Cq6_u qu6 0 {0.5f*cscale}
Nq7_1 qa7 q7 0 0 nmos_lvt l=20n nfin=4
Nq7_2 qa7 q7 vddl vddl pmos_lvt l=20n nfin=4
Cq7_a qa7 0 {1f*cscale}
Nq7_3 q7 vddl qt7 0 nmos_lvt l=20n nfin=1
Nq7_4 q7 0 qt7 vddl pmos_lvt l=20n nfin=1
Nq7_5 qu7 qt7 0 0 nmos_lvt l=20n nfin=2
Nq7_6 qu7 qt7 vddl vddl pmos_lvt l=20n nfin=2
Cq7_u qu7 0 {0.5f*cscale}
* ck1g75 drives the logic's clock buffer: inverter pmos 4 / nmos 4 and 2 fF of wire
Nh_1 hl ck1g75 0 0 nmos_lvt l=20n nfin=4
Nh_2 hl ck1g75 vddl vddl pmos_lvt l=20n nfin=4
Ch_w ck1g75 0 {2f*cscale}
Ch_l hl 0 {2f*cscale}
.control
tran 0.5p 7292.9p
meas tran vddv avg v(vdd) from=10p to=50p >> meas_detail.txt
let vh = vddv/2
meas tran th1 when v(ck1g75)=$&vh rise=1 >> meas_detail.txt
let t1_ps = (th1 - 1007.1429e-12)*1e12
echo "ck1g75_first_rise_after_ck0_edge_ps = $&t1_ps"
let t1n = floor((th1 - 721.4286e-12)/285.7143e-12)
echo "ck1g75_first_rise_ck0_edge_number = $&t1n"
meas tran th2 when v(ck1g75)=$&vh fall=1 >> meas_detail.txt
let t2_ps = (th2 - 1292.8571e-12)*1e12
echo "ck1g75_fall_after_ck0_edge_ps = $&t2_ps"
let tcqmin = 1
let tcqmax = 0
let ntr = 0
meas tran tq when v(q3)=$&vh cross=1 td=1282.86p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=1272.86p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q4)=$&vh cross=1 td=1282.86p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=1272.86p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q1)=$&vh cross=1 td=1568.57p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=1558.57p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q3)=$&vh cross=1 td=1568.57p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=1558.57p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q7)=$&vh cross=1 td=1568.57p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=1558.57p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q0)=$&vh cross=1 td=1854.29p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=1844.29p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q1)=$&vh cross=1 td=1854.29p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=1844.29p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q2)=$&vh cross=1 td=1854.29p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=1844.29p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q5)=$&vh cross=1 td=1854.29p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=1844.29p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q1)=$&vh cross=1 td=2140.00p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=2130.00p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q3)=$&vh cross=1 td=2140.00p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=2130.00p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q4)=$&vh cross=1 td=2140.00p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=2130.00p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q7)=$&vh cross=1 td=2140.00p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=2130.00p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q0)=$&vh cross=1 td=2425.71p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=2415.71p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q1)=$&vh cross=1 td=2425.71p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=2415.71p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q3)=$&vh cross=1 td=2425.71p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=2415.71p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q5)=$&vh cross=1 td=2425.71p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=2415.71p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q0)=$&vh cross=1 td=2711.43p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=2701.43p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q1)=$&vh cross=1 td=2711.43p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=2701.43p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q2)=$&vh cross=1 td=2711.43p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=2701.43p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q3)=$&vh cross=1 td=2711.43p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=2701.43p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q4)=$&vh cross=1 td=2711.43p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=2701.43p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q6)=$&vh cross=1 td=2711.43p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=2701.43p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q3)=$&vh cross=1 td=2997.14p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=2987.14p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q4)=$&vh cross=1 td=2997.14p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=2987.14p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q5)=$&vh cross=1 td=2997.14p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=2987.14p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q1)=$&vh cross=1 td=3282.86p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=3272.86p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q4)=$&vh cross=1 td=3282.86p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=3272.86p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q7)=$&vh cross=1 td=3282.86p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=3272.86p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q0)=$&vh cross=1 td=3568.57p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=3558.57p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q2)=$&vh cross=1 td=3568.57p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=3558.57p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q3)=$&vh cross=1 td=3568.57p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=3558.57p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q5)=$&vh cross=1 td=3568.57p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=3558.57p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q7)=$&vh cross=1 td=3568.57p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=3558.57p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q0)=$&vh cross=1 td=3854.29p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=3844.29p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q2)=$&vh cross=1 td=3854.29p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=3844.29p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q3)=$&vh cross=1 td=3854.29p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=3844.29p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q4)=$&vh cross=1 td=3854.29p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=3844.29p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q5)=$&vh cross=1 td=3854.29p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=3844.29p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q7)=$&vh cross=1 td=3854.29p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=3844.29p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q0)=$&vh cross=1 td=4140.00p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=4130.00p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q4)=$&vh cross=1 td=4140.00p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=4130.00p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q5)=$&vh cross=1 td=4140.00p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=4130.00p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q7)=$&vh cross=1 td=4140.00p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=4130.00p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q2)=$&vh cross=1 td=4425.71p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=4415.71p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q4)=$&vh cross=1 td=4425.71p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=4415.71p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q5)=$&vh cross=1 td=4425.71p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=4415.71p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q6)=$&vh cross=1 td=4425.71p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=4415.71p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q0)=$&vh cross=1 td=4711.43p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=4701.43p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q1)=$&vh cross=1 td=4711.43p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=4701.43p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q2)=$&vh cross=1 td=4711.43p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=4701.43p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q5)=$&vh cross=1 td=4711.43p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=4701.43p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q6)=$&vh cross=1 td=4711.43p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=4701.43p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q1)=$&vh cross=1 td=4997.14p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=4987.14p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q3)=$&vh cross=1 td=4997.14p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=4987.14p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q5)=$&vh cross=1 td=4997.14p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=4987.14p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q7)=$&vh cross=1 td=4997.14p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=4987.14p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q0)=$&vh cross=1 td=5282.86p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=5272.86p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q1)=$&vh cross=1 td=5282.86p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=5272.86p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q2)=$&vh cross=1 td=5282.86p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=5272.86p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q3)=$&vh cross=1 td=5282.86p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=5272.86p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q4)=$&vh cross=1 td=5282.86p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=5272.86p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q5)=$&vh cross=1 td=5282.86p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=5272.86p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q4)=$&vh cross=1 td=5568.57p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=5558.57p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q2)=$&vh cross=1 td=5854.29p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=5844.29p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q3)=$&vh cross=1 td=5854.29p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=5844.29p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q0)=$&vh cross=1 td=6140.00p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=6130.00p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q2)=$&vh cross=1 td=6140.00p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=6130.00p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q6)=$&vh cross=1 td=6140.00p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=6130.00p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q7)=$&vh cross=1 td=6140.00p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=6130.00p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q0)=$&vh cross=1 td=6425.71p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=6415.71p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q1)=$&vh cross=1 td=6425.71p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=6415.71p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q4)=$&vh cross=1 td=6425.71p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=6415.71p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q0)=$&vh cross=1 td=6711.43p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=6701.43p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q2)=$&vh cross=1 td=6711.43p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=6701.43p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q3)=$&vh cross=1 td=6711.43p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=6701.43p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q6)=$&vh cross=1 td=6711.43p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=6701.43p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
meas tran tq when v(q7)=$&vh cross=1 td=6711.43p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td=6701.43p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
let a_ps = tcqmin*1e12
let b_ps = tcqmax*1e12
echo "clk_to_q_min_ps = $&a_ps"
echo "clk_to_q_max_ps = $&b_ps"
echo "q_transitions_timed = $&ntr"
let errs = 0
let nb = 0
meas tran vs find v(q0) at=1150.00p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q1) at=1150.00p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q2) at=1150.00p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q3) at=1150.00p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q4) at=1150.00p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q5) at=1150.00p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q6) at=1150.00p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q7) at=1150.00p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q0) at=1435.71p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q1) at=1435.71p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q2) at=1435.71p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q3) at=1435.71p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q4) at=1435.71p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q5) at=1435.71p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q6) at=1435.71p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q7) at=1435.71p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q0) at=1721.43p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q1) at=1721.43p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q2) at=1721.43p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q3) at=1721.43p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q4) at=1721.43p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q5) at=1721.43p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q6) at=1721.43p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q7) at=1721.43p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q0) at=2007.14p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q1) at=2007.14p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q2) at=2007.14p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q3) at=2007.14p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q4) at=2007.14p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q5) at=2007.14p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q6) at=2007.14p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q7) at=2007.14p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q0) at=2292.86p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q1) at=2292.86p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q2) at=2292.86p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q3) at=2292.86p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q4) at=2292.86p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q5) at=2292.86p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q6) at=2292.86p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q7) at=2292.86p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q0) at=2578.57p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q1) at=2578.57p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q2) at=2578.57p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q3) at=2578.57p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q4) at=2578.57p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q5) at=2578.57p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q6) at=2578.57p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q7) at=2578.57p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q0) at=2864.29p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q1) at=2864.29p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q2) at=2864.29p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q3) at=2864.29p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q4) at=2864.29p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q5) at=2864.29p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q6) at=2864.29p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q7) at=2864.29p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q0) at=3150.00p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q1) at=3150.00p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q2) at=3150.00p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q3) at=3150.00p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q4) at=3150.00p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q5) at=3150.00p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q6) at=3150.00p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q7) at=3150.00p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q0) at=3435.71p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q1) at=3435.71p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q2) at=3435.71p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q3) at=3435.71p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q4) at=3435.71p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q5) at=3435.71p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q6) at=3435.71p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q7) at=3435.71p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q0) at=3721.43p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q1) at=3721.43p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q2) at=3721.43p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q3) at=3721.43p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q4) at=3721.43p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q5) at=3721.43p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q6) at=3721.43p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q7) at=3721.43p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q0) at=4007.14p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q1) at=4007.14p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q2) at=4007.14p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q3) at=4007.14p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q4) at=4007.14p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q5) at=4007.14p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q6) at=4007.14p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q7) at=4007.14p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q0) at=4292.86p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q1) at=4292.86p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q2) at=4292.86p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q3) at=4292.86p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q4) at=4292.86p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q5) at=4292.86p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q6) at=4292.86p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q7) at=4292.86p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q0) at=4578.57p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q1) at=4578.57p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q2) at=4578.57p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q3) at=4578.57p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q4) at=4578.57p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q5) at=4578.57p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q6) at=4578.57p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q7) at=4578.57p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q0) at=4864.29p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q1) at=4864.29p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q2) at=4864.29p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q3) at=4864.29p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q4) at=4864.29p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q5) at=4864.29p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q6) at=4864.29p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q7) at=4864.29p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q0) at=5150.00p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q1) at=5150.00p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q2) at=5150.00p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q3) at=5150.00p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q4) at=5150.00p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q5) at=5150.00p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q6) at=5150.00p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q7) at=5150.00p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q0) at=5435.71p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q1) at=5435.71p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q2) at=5435.71p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q3) at=5435.71p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q4) at=5435.71p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q5) at=5435.71p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q6) at=5435.71p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q7) at=5435.71p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q0) at=5721.43p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q1) at=5721.43p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q2) at=5721.43p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q3) at=5721.43p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q4) at=5721.43p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q5) at=5721.43p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q6) at=5721.43p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q7) at=5721.43p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q0) at=6007.14p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q1) at=6007.14p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q2) at=6007.14p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q3) at=6007.14p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q4) at=6007.14p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q5) at=6007.14p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q6) at=6007.14p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q7) at=6007.14p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q0) at=6292.86p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q1) at=6292.86p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q2) at=6292.86p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q3) at=6292.86p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q4) at=6292.86p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q5) at=6292.86p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q6) at=6292.86p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q7) at=6292.86p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q0) at=6578.57p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q1) at=6578.57p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q2) at=6578.57p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q3) at=6578.57p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q4) at=6578.57p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q5) at=6578.57p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q6) at=6578.57p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q7) at=6578.57p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q0) at=6864.29p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q1) at=6864.29p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q2) at=6864.29p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q3) at=6864.29p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q4) at=6864.29p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q5) at=6864.29p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q6) at=6864.29p >> meas_detail.txt
let bv = vs gt vh
if bv ne 0
  let errs = errs + 1
end
let nb = nb + 1
meas tran vs find v(q7) at=6864.29p >> meas_detail.txt
let bv = vs gt vh
if bv ne 1
  let errs = errs + 1
end
let nb = nb + 1
echo "bit_errors = $&errs"
echo "bits_checked = $&nb"
meas tran iavg avg i(vdd) from=1292.9p to=6721.4p >> meas_detail.txt
let p_uw = -iavg*vddv*1e6
echo "power_uw = $&p_uw"
let cks = 0
meas tran qc integ i(vsck0) from=2140.50p to=2167.50p >> meas_detail.txt
let c_ff = -qc/vddv*1e15
echo "clock_load_ck0_ff = $&c_ff"
let cks = cks + c_ff
meas tran qc integ i(vsck180) from=2283.36p to=2310.36p >> meas_detail.txt
let c_ff = -qc/vddv*1e15
echo "clock_load_ck180_ff = $&c_ff"
let cks = cks + c_ff
let pck_uw = cks*1e-15*vddv*vddv*3.500000e+09*1e6
echo "clock_power_cv2f_uw = $&pck_uw"
.endc
.end
