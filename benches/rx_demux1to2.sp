rx_demux1to2 bench: four 3.5 GHz phases, twelve pseudo-random slicer decisions, 1:2 split onto ck1g75
* Sources: ck0..ck270 rail to rail, 15 ps 0-100 % ramps, each through 100 ohm; ck(90p) crosses 50 % at
* 50 ps + p T/4 + n T (T = 285.714 ps). d(3p+t) comes through 100 ohm from a PWL source that finishes a
* 15 ps ramp dly after the 50 % crossing of ck(90p) (dly = 40, 20 and 80 ps in three runs) and holds for T;
* 20 periods of a fixed pseudo-random pattern, the twelve inputs independent. rst is high until 300 ps.
* Loads: each q drives an inverter replica pmos/nmos nfin=8 (about 0.93 fF of gate, measured at tt:
* 0.116 fF per nfin=1 pair), ck1g75 an inverter nfin=26/26 (about 3 fF), both on their own supply.
* Check: the block puts pass n (ck0 edge at 50 ps + n T) on q12..q23 after ck1g75 rising edge r with
* n = 2r-2 and on q0..q11 after edge r with n = 2r-3 (edge 1 is the first ck180 rising edge after rst falls);
* q is sampled at the 50 % crossing of the next ck1g75 rising edge, edges r = 2..12, and compared with the
* bits sent in that pass (the pat lists in .control).
.param tper=285.7142857p dly=40p
Vdut vdd 0 {vdd}
Vld vld 0 {vdd}
Vck0 sck0 0 pulse(0 {vdd} 42.5000p 15p 15p 127.8571p 285.7143p)
Rck0 sck0 ck0 100
Vck90 sck90 0 pulse(0 {vdd} 113.9286p 15p 15p 127.8571p 285.7143p)
Rck90 sck90 ck90 100
Vck180 sck180 0 pulse(0 {vdd} 185.3571p 15p 15p 127.8571p 285.7143p)
Rck180 sck180 ck180 100
Vck270 sck270 0 pulse(0 {vdd} 256.7857p 15p 15p 127.8571p 285.7143p)
Rck270 sck270 ck270 100
Vrst srst 0 pwl(0 {vdd} 300p {vdd} 315p 0)
Rrst srst rst 100
* d0: 10110111011110001101
Vd0 sd0 0 pwl(0.0000p {0*vdd} 15.0000p {1*vdd} 285.7143p {1*vdd} 300.7143p {0*vdd} 571.4286p {0*vdd} 586.4286p {1*vdd} 857.1429p {1*vdd} 872.1429p {1*vdd} 1142.8571p {1*vdd} 1157.8571p {0*vdd} 1428.5714p {0*vdd} 1443.5714p {1*vdd} 1714.2857p {1*vdd} 1729.2857p {1*vdd} 2000.0000p {1*vdd} 2015.0000p {1*vdd} 2285.7143p {1*vdd} 2300.7143p {0*vdd} 2571.4286p {0*vdd} 2586.4286p {1*vdd} 2857.1429p {1*vdd} 2872.1429p {1*vdd} 3142.8571p {1*vdd} 3157.8571p {1*vdd} 3428.5714p {1*vdd} 3443.5714p {1*vdd} 3714.2857p {1*vdd} 3729.2857p {0*vdd} 4000.0000p {0*vdd} 4015.0000p {0*vdd} 4285.7143p {0*vdd} 4300.7143p {0*vdd} 4571.4286p {0*vdd} 4586.4286p {1*vdd} 4857.1429p {1*vdd} 4872.1429p {1*vdd} 5142.8571p {1*vdd} 5157.8571p {0*vdd} 5428.5714p {0*vdd} 5443.5714p {1*vdd}) td={35.0000p+dly}
Rd0 sd0 d0 100
* d1: 11110000111101010000
Vd1 sd1 0 pwl(0.0000p {0*vdd} 15.0000p {1*vdd} 285.7143p {1*vdd} 300.7143p {1*vdd} 571.4286p {1*vdd} 586.4286p {1*vdd} 857.1429p {1*vdd} 872.1429p {1*vdd} 1142.8571p {1*vdd} 1157.8571p {0*vdd} 1428.5714p {0*vdd} 1443.5714p {0*vdd} 1714.2857p {0*vdd} 1729.2857p {0*vdd} 2000.0000p {0*vdd} 2015.0000p {0*vdd} 2285.7143p {0*vdd} 2300.7143p {1*vdd} 2571.4286p {1*vdd} 2586.4286p {1*vdd} 2857.1429p {1*vdd} 2872.1429p {1*vdd} 3142.8571p {1*vdd} 3157.8571p {1*vdd} 3428.5714p {1*vdd} 3443.5714p {0*vdd} 3714.2857p {0*vdd} 3729.2857p {1*vdd} 4000.0000p {1*vdd} 4015.0000p {0*vdd} 4285.7143p {0*vdd} 4300.7143p {1*vdd} 4571.4286p {1*vdd} 4586.4286p {0*vdd} 4857.1429p {0*vdd} 4872.1429p {0*vdd} 5142.8571p {0*vdd} 5157.8571p {0*vdd} 5428.5714p {0*vdd} 5443.5714p {0*vdd}) td={35.0000p+dly}
Rd1 sd1 d1 100
* d2: 10100110100101111101
Vd2 sd2 0 pwl(0.0000p {0*vdd} 15.0000p {1*vdd} 285.7143p {1*vdd} 300.7143p {0*vdd} 571.4286p {0*vdd} 586.4286p {1*vdd} 857.1429p {1*vdd} 872.1429p {0*vdd} 1142.8571p {0*vdd} 1157.8571p {0*vdd} 1428.5714p {0*vdd} 1443.5714p {1*vdd} 1714.2857p {1*vdd} 1729.2857p {1*vdd} 2000.0000p {1*vdd} 2015.0000p {0*vdd} 2285.7143p {0*vdd} 2300.7143p {1*vdd} 2571.4286p {1*vdd} 2586.4286p {0*vdd} 2857.1429p {0*vdd} 2872.1429p {0*vdd} 3142.8571p {0*vdd} 3157.8571p {1*vdd} 3428.5714p {1*vdd} 3443.5714p {0*vdd} 3714.2857p {0*vdd} 3729.2857p {1*vdd} 4000.0000p {1*vdd} 4015.0000p {1*vdd} 4285.7143p {1*vdd} 4300.7143p {1*vdd} 4571.4286p {1*vdd} 4586.4286p {1*vdd} 4857.1429p {1*vdd} 4872.1429p {1*vdd} 5142.8571p {1*vdd} 5157.8571p {0*vdd} 5428.5714p {0*vdd} 5443.5714p {1*vdd}) td={35.0000p+dly}
Rd2 sd2 d2 100
* d3: 01100001000010010110
Vd3 sd3 0 pwl(0.0000p {0*vdd} 15.0000p {0*vdd} 285.7143p {0*vdd} 300.7143p {1*vdd} 571.4286p {1*vdd} 586.4286p {1*vdd} 857.1429p {1*vdd} 872.1429p {0*vdd} 1142.8571p {0*vdd} 1157.8571p {0*vdd} 1428.5714p {0*vdd} 1443.5714p {0*vdd} 1714.2857p {0*vdd} 1729.2857p {0*vdd} 2000.0000p {0*vdd} 2015.0000p {1*vdd} 2285.7143p {1*vdd} 2300.7143p {0*vdd} 2571.4286p {0*vdd} 2586.4286p {0*vdd} 2857.1429p {0*vdd} 2872.1429p {0*vdd} 3142.8571p {0*vdd} 3157.8571p {0*vdd} 3428.5714p {0*vdd} 3443.5714p {1*vdd} 3714.2857p {1*vdd} 3729.2857p {0*vdd} 4000.0000p {0*vdd} 4015.0000p {0*vdd} 4285.7143p {0*vdd} 4300.7143p {1*vdd} 4571.4286p {1*vdd} 4586.4286p {0*vdd} 4857.1429p {0*vdd} 4872.1429p {1*vdd} 5142.8571p {1*vdd} 5157.8571p {1*vdd} 5428.5714p {1*vdd} 5443.5714p {0*vdd}) td={106.4286p+dly}
Rd3 sd3 d3 100
* d4: 11000110000111101101
Vd4 sd4 0 pwl(0.0000p {0*vdd} 15.0000p {1*vdd} 285.7143p {1*vdd} 300.7143p {1*vdd} 571.4286p {1*vdd} 586.4286p {0*vdd} 857.1429p {0*vdd} 872.1429p {0*vdd} 1142.8571p {0*vdd} 1157.8571p {0*vdd} 1428.5714p {0*vdd} 1443.5714p {1*vdd} 1714.2857p {1*vdd} 1729.2857p {1*vdd} 2000.0000p {1*vdd} 2015.0000p {0*vdd} 2285.7143p {0*vdd} 2300.7143p {0*vdd} 2571.4286p {0*vdd} 2586.4286p {0*vdd} 2857.1429p {0*vdd} 2872.1429p {0*vdd} 3142.8571p {0*vdd} 3157.8571p {1*vdd} 3428.5714p {1*vdd} 3443.5714p {1*vdd} 3714.2857p {1*vdd} 3729.2857p {1*vdd} 4000.0000p {1*vdd} 4015.0000p {1*vdd} 4285.7143p {1*vdd} 4300.7143p {0*vdd} 4571.4286p {0*vdd} 4586.4286p {1*vdd} 4857.1429p {1*vdd} 4872.1429p {1*vdd} 5142.8571p {1*vdd} 5157.8571p {0*vdd} 5428.5714p {0*vdd} 5443.5714p {1*vdd}) td={106.4286p+dly}
Rd4 sd4 d4 100
* d5: 00001111100100001011
Vd5 sd5 0 pwl(0.0000p {0*vdd} 15.0000p {0*vdd} 285.7143p {0*vdd} 300.7143p {0*vdd} 571.4286p {0*vdd} 586.4286p {0*vdd} 857.1429p {0*vdd} 872.1429p {0*vdd} 1142.8571p {0*vdd} 1157.8571p {1*vdd} 1428.5714p {1*vdd} 1443.5714p {1*vdd} 1714.2857p {1*vdd} 1729.2857p {1*vdd} 2000.0000p {1*vdd} 2015.0000p {1*vdd} 2285.7143p {1*vdd} 2300.7143p {1*vdd} 2571.4286p {1*vdd} 2586.4286p {0*vdd} 2857.1429p {0*vdd} 2872.1429p {0*vdd} 3142.8571p {0*vdd} 3157.8571p {1*vdd} 3428.5714p {1*vdd} 3443.5714p {0*vdd} 3714.2857p {0*vdd} 3729.2857p {0*vdd} 4000.0000p {0*vdd} 4015.0000p {0*vdd} 4285.7143p {0*vdd} 4300.7143p {0*vdd} 4571.4286p {0*vdd} 4586.4286p {1*vdd} 4857.1429p {1*vdd} 4872.1429p {0*vdd} 5142.8571p {0*vdd} 5157.8571p {1*vdd} 5428.5714p {1*vdd} 5443.5714p {1*vdd}) td={106.4286p+dly}
Rd5 sd5 d5 100
* d6: 01100011110110001101
Vd6 sd6 0 pwl(0.0000p {0*vdd} 15.0000p {0*vdd} 285.7143p {0*vdd} 300.7143p {1*vdd} 571.4286p {1*vdd} 586.4286p {1*vdd} 857.1429p {1*vdd} 872.1429p {0*vdd} 1142.8571p {0*vdd} 1157.8571p {0*vdd} 1428.5714p {0*vdd} 1443.5714p {0*vdd} 1714.2857p {0*vdd} 1729.2857p {1*vdd} 2000.0000p {1*vdd} 2015.0000p {1*vdd} 2285.7143p {1*vdd} 2300.7143p {1*vdd} 2571.4286p {1*vdd} 2586.4286p {1*vdd} 2857.1429p {1*vdd} 2872.1429p {0*vdd} 3142.8571p {0*vdd} 3157.8571p {1*vdd} 3428.5714p {1*vdd} 3443.5714p {1*vdd} 3714.2857p {1*vdd} 3729.2857p {0*vdd} 4000.0000p {0*vdd} 4015.0000p {0*vdd} 4285.7143p {0*vdd} 4300.7143p {0*vdd} 4571.4286p {0*vdd} 4586.4286p {1*vdd} 4857.1429p {1*vdd} 4872.1429p {1*vdd} 5142.8571p {1*vdd} 5157.8571p {0*vdd} 5428.5714p {0*vdd} 5443.5714p {1*vdd}) td={177.8571p+dly}
Rd6 sd6 d6 100
* d7: 10110101101010111101
Vd7 sd7 0 pwl(0.0000p {0*vdd} 15.0000p {1*vdd} 285.7143p {1*vdd} 300.7143p {0*vdd} 571.4286p {0*vdd} 586.4286p {1*vdd} 857.1429p {1*vdd} 872.1429p {1*vdd} 1142.8571p {1*vdd} 1157.8571p {0*vdd} 1428.5714p {0*vdd} 1443.5714p {1*vdd} 1714.2857p {1*vdd} 1729.2857p {0*vdd} 2000.0000p {0*vdd} 2015.0000p {1*vdd} 2285.7143p {1*vdd} 2300.7143p {1*vdd} 2571.4286p {1*vdd} 2586.4286p {0*vdd} 2857.1429p {0*vdd} 2872.1429p {1*vdd} 3142.8571p {1*vdd} 3157.8571p {0*vdd} 3428.5714p {0*vdd} 3443.5714p {1*vdd} 3714.2857p {1*vdd} 3729.2857p {0*vdd} 4000.0000p {0*vdd} 4015.0000p {1*vdd} 4285.7143p {1*vdd} 4300.7143p {1*vdd} 4571.4286p {1*vdd} 4586.4286p {1*vdd} 4857.1429p {1*vdd} 4872.1429p {1*vdd} 5142.8571p {1*vdd} 5157.8571p {0*vdd} 5428.5714p {0*vdd} 5443.5714p {1*vdd}) td={177.8571p+dly}
Rd7 sd7 d7 100
* d8: 11100111001110100100
Vd8 sd8 0 pwl(0.0000p {0*vdd} 15.0000p {1*vdd} 285.7143p {1*vdd} 300.7143p {1*vdd} 571.4286p {1*vdd} 586.4286p {1*vdd} 857.1429p {1*vdd} 872.1429p {0*vdd} 1142.8571p {0*vdd} 1157.8571p {0*vdd} 1428.5714p {0*vdd} 1443.5714p {1*vdd} 1714.2857p {1*vdd} 1729.2857p {1*vdd} 2000.0000p {1*vdd} 2015.0000p {1*vdd} 2285.7143p {1*vdd} 2300.7143p {0*vdd} 2571.4286p {0*vdd} 2586.4286p {0*vdd} 2857.1429p {0*vdd} 2872.1429p {1*vdd} 3142.8571p {1*vdd} 3157.8571p {1*vdd} 3428.5714p {1*vdd} 3443.5714p {1*vdd} 3714.2857p {1*vdd} 3729.2857p {0*vdd} 4000.0000p {0*vdd} 4015.0000p {1*vdd} 4285.7143p {1*vdd} 4300.7143p {0*vdd} 4571.4286p {0*vdd} 4586.4286p {0*vdd} 4857.1429p {0*vdd} 4872.1429p {1*vdd} 5142.8571p {1*vdd} 5157.8571p {0*vdd} 5428.5714p {0*vdd} 5443.5714p {0*vdd}) td={177.8571p+dly}
Rd8 sd8 d8 100
* d9: 11110011101100101110
Vd9 sd9 0 pwl(0.0000p {0*vdd} 15.0000p {1*vdd} 285.7143p {1*vdd} 300.7143p {1*vdd} 571.4286p {1*vdd} 586.4286p {1*vdd} 857.1429p {1*vdd} 872.1429p {1*vdd} 1142.8571p {1*vdd} 1157.8571p {0*vdd} 1428.5714p {0*vdd} 1443.5714p {0*vdd} 1714.2857p {0*vdd} 1729.2857p {1*vdd} 2000.0000p {1*vdd} 2015.0000p {1*vdd} 2285.7143p {1*vdd} 2300.7143p {1*vdd} 2571.4286p {1*vdd} 2586.4286p {0*vdd} 2857.1429p {0*vdd} 2872.1429p {1*vdd} 3142.8571p {1*vdd} 3157.8571p {1*vdd} 3428.5714p {1*vdd} 3443.5714p {0*vdd} 3714.2857p {0*vdd} 3729.2857p {0*vdd} 4000.0000p {0*vdd} 4015.0000p {1*vdd} 4285.7143p {1*vdd} 4300.7143p {0*vdd} 4571.4286p {0*vdd} 4586.4286p {1*vdd} 4857.1429p {1*vdd} 4872.1429p {1*vdd} 5142.8571p {1*vdd} 5157.8571p {1*vdd} 5428.5714p {1*vdd} 5443.5714p {0*vdd}) td={249.2857p+dly}
Rd9 sd9 d9 100
* d10: 10011011100110111011
Vd10 sd10 0 pwl(0.0000p {0*vdd} 15.0000p {1*vdd} 285.7143p {1*vdd} 300.7143p {0*vdd} 571.4286p {0*vdd} 586.4286p {0*vdd} 857.1429p {0*vdd} 872.1429p {1*vdd} 1142.8571p {1*vdd} 1157.8571p {1*vdd} 1428.5714p {1*vdd} 1443.5714p {0*vdd} 1714.2857p {0*vdd} 1729.2857p {1*vdd} 2000.0000p {1*vdd} 2015.0000p {1*vdd} 2285.7143p {1*vdd} 2300.7143p {1*vdd} 2571.4286p {1*vdd} 2586.4286p {0*vdd} 2857.1429p {0*vdd} 2872.1429p {0*vdd} 3142.8571p {0*vdd} 3157.8571p {1*vdd} 3428.5714p {1*vdd} 3443.5714p {1*vdd} 3714.2857p {1*vdd} 3729.2857p {0*vdd} 4000.0000p {0*vdd} 4015.0000p {1*vdd} 4285.7143p {1*vdd} 4300.7143p {1*vdd} 4571.4286p {1*vdd} 4586.4286p {1*vdd} 4857.1429p {1*vdd} 4872.1429p {0*vdd} 5142.8571p {0*vdd} 5157.8571p {1*vdd} 5428.5714p {1*vdd} 5443.5714p {1*vdd}) td={249.2857p+dly}
Rd10 sd10 d10 100
* d11: 10111010100001010011
Vd11 sd11 0 pwl(0.0000p {0*vdd} 15.0000p {1*vdd} 285.7143p {1*vdd} 300.7143p {0*vdd} 571.4286p {0*vdd} 586.4286p {1*vdd} 857.1429p {1*vdd} 872.1429p {1*vdd} 1142.8571p {1*vdd} 1157.8571p {1*vdd} 1428.5714p {1*vdd} 1443.5714p {0*vdd} 1714.2857p {0*vdd} 1729.2857p {1*vdd} 2000.0000p {1*vdd} 2015.0000p {0*vdd} 2285.7143p {0*vdd} 2300.7143p {1*vdd} 2571.4286p {1*vdd} 2586.4286p {0*vdd} 2857.1429p {0*vdd} 2872.1429p {0*vdd} 3142.8571p {0*vdd} 3157.8571p {0*vdd} 3428.5714p {0*vdd} 3443.5714p {0*vdd} 3714.2857p {0*vdd} 3729.2857p {1*vdd} 4000.0000p {1*vdd} 4015.0000p {0*vdd} 4285.7143p {0*vdd} 4300.7143p {1*vdd} 4571.4286p {1*vdd} 4586.4286p {0*vdd} 4857.1429p {0*vdd} 4872.1429p {0*vdd} 5142.8571p {0*vdd} 5157.8571p {1*vdd} 5428.5714p {1*vdd} 5443.5714p {1*vdd}) td={249.2857p+dly}
Rd11 sd11 d11 100
xdut d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 ck0 ck90 ck180 ck270 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 ck1g75 rst vdd 0 rx_demux1to2
Nlp0 lq0 q0 vld vld pmos_lvt l=20n nfin=8
Nln0 lq0 q0 0 0 nmos_lvt l=20n nfin=8
Nlp1 lq1 q1 vld vld pmos_lvt l=20n nfin=8
Nln1 lq1 q1 0 0 nmos_lvt l=20n nfin=8
Nlp2 lq2 q2 vld vld pmos_lvt l=20n nfin=8
Nln2 lq2 q2 0 0 nmos_lvt l=20n nfin=8
Nlp3 lq3 q3 vld vld pmos_lvt l=20n nfin=8
Nln3 lq3 q3 0 0 nmos_lvt l=20n nfin=8
Nlp4 lq4 q4 vld vld pmos_lvt l=20n nfin=8
Nln4 lq4 q4 0 0 nmos_lvt l=20n nfin=8
Nlp5 lq5 q5 vld vld pmos_lvt l=20n nfin=8
Nln5 lq5 q5 0 0 nmos_lvt l=20n nfin=8
Nlp6 lq6 q6 vld vld pmos_lvt l=20n nfin=8
Nln6 lq6 q6 0 0 nmos_lvt l=20n nfin=8
Nlp7 lq7 q7 vld vld pmos_lvt l=20n nfin=8
Nln7 lq7 q7 0 0 nmos_lvt l=20n nfin=8
Nlp8 lq8 q8 vld vld pmos_lvt l=20n nfin=8
Nln8 lq8 q8 0 0 nmos_lvt l=20n nfin=8
Nlp9 lq9 q9 vld vld pmos_lvt l=20n nfin=8
Nln9 lq9 q9 0 0 nmos_lvt l=20n nfin=8
Nlp10 lq10 q10 vld vld pmos_lvt l=20n nfin=8
Nln10 lq10 q10 0 0 nmos_lvt l=20n nfin=8
Nlp11 lq11 q11 vld vld pmos_lvt l=20n nfin=8
Nln11 lq11 q11 0 0 nmos_lvt l=20n nfin=8
Nlp12 lq12 q12 vld vld pmos_lvt l=20n nfin=8
Nln12 lq12 q12 0 0 nmos_lvt l=20n nfin=8
Nlp13 lq13 q13 vld vld pmos_lvt l=20n nfin=8
Nln13 lq13 q13 0 0 nmos_lvt l=20n nfin=8
Nlp14 lq14 q14 vld vld pmos_lvt l=20n nfin=8
Nln14 lq14 q14 0 0 nmos_lvt l=20n nfin=8
Nlp15 lq15 q15 vld vld pmos_lvt l=20n nfin=8
Nln15 lq15 q15 0 0 nmos_lvt l=20n nfin=8
Nlp16 lq16 q16 vld vld pmos_lvt l=20n nfin=8
Nln16 lq16 q16 0 0 nmos_lvt l=20n nfin=8
Nlp17 lq17 q17 vld vld pmos_lvt l=20n nfin=8
Nln17 lq17 q17 0 0 nmos_lvt l=20n nfin=8
Nlp18 lq18 q18 vld vld pmos_lvt l=20n nfin=8
Nln18 lq18 q18 0 0 nmos_lvt l=20n nfin=8
Nlp19 lq19 q19 vld vld pmos_lvt l=20n nfin=8
Nln19 lq19 q19 0 0 nmos_lvt l=20n nfin=8
Nlp20 lq20 q20 vld vld pmos_lvt l=20n nfin=8
Nln20 lq20 q20 0 0 nmos_lvt l=20n nfin=8
Nlp21 lq21 q21 vld vld pmos_lvt l=20n nfin=8
Nln21 lq21 q21 0 0 nmos_lvt l=20n nfin=8
Nlp22 lq22 q22 vld vld pmos_lvt l=20n nfin=8
Nln22 lq22 q22 0 0 nmos_lvt l=20n nfin=8
Nlp23 lq23 q23 vld vld pmos_lvt l=20n nfin=8
Nln23 lq23 q23 0 0 nmos_lvt l=20n nfin=8
Nlpc lck ck1g75 vld vld pmos_lvt l=20n nfin=26
Nlnc lck ck1g75 0 0 nmos_lvt l=20n nfin=26
.control
set tp = 285.7142857e-12
* the bits sent: pat<i>[n] is d<i> of pass n (the same lists as the PWL sources above)
compose pat0 values 1 0 1 1 0 1 1 1 0 1 1 1 1 0 0 0 1 1 0 1
compose pat1 values 1 1 1 1 0 0 0 0 1 1 1 1 0 1 0 1 0 0 0 0
compose pat2 values 1 0 1 0 0 1 1 0 1 0 0 1 0 1 1 1 1 1 0 1
compose pat3 values 0 1 1 0 0 0 0 1 0 0 0 0 1 0 0 1 0 1 1 0
compose pat4 values 1 1 0 0 0 1 1 0 0 0 0 1 1 1 1 0 1 1 0 1
compose pat5 values 0 0 0 0 1 1 1 1 1 0 0 1 0 0 0 0 1 0 1 1
compose pat6 values 0 1 1 0 0 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1
compose pat7 values 1 0 1 1 0 1 0 1 1 0 1 0 1 0 1 1 1 1 0 1
compose pat8 values 1 1 1 0 0 1 1 1 0 0 1 1 1 0 1 0 0 1 0 0
compose pat9 values 1 1 1 1 0 0 1 1 1 0 1 1 0 0 1 0 1 1 1 0
compose pat10 values 1 0 0 1 1 0 1 1 1 0 0 1 1 0 1 1 1 0 1 1
compose pat11 values 1 0 1 1 1 0 1 0 1 0 0 0 0 1 0 1 0 0 1 1
tran 1p 6.34n 0 1p
meas tran vsup avg v(vdd) from=0 to=1n > /dev/null
let vth = vsup/2
let nerr = 0
let nbits = 0
let nbad = 0
let r = 2
while r le 10
  let r1 = r + 1
  let tck = -1
  meas tran tck when v(ck1g75)=$&vth rise=$&r1 > /dev/null
  if tck lt 0
    let nbad = nbad + 1
    let nerr = nerr + 24
  else
    let nlate = 2*r - 2
    let nearly = 2*r - 3
    let xl = pat0[nlate]
    let xe = pat0[nearly]
    meas tran yl find v(q12) at=$&tck > /dev/null
    meas tran ye find v(q0) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
    let xl = pat1[nlate]
    let xe = pat1[nearly]
    meas tran yl find v(q13) at=$&tck > /dev/null
    meas tran ye find v(q1) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
    let xl = pat2[nlate]
    let xe = pat2[nearly]
    meas tran yl find v(q14) at=$&tck > /dev/null
    meas tran ye find v(q2) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
    let xl = pat3[nlate]
    let xe = pat3[nearly]
    meas tran yl find v(q15) at=$&tck > /dev/null
    meas tran ye find v(q3) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
    let xl = pat4[nlate]
    let xe = pat4[nearly]
    meas tran yl find v(q16) at=$&tck > /dev/null
    meas tran ye find v(q4) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
    let xl = pat5[nlate]
    let xe = pat5[nearly]
    meas tran yl find v(q17) at=$&tck > /dev/null
    meas tran ye find v(q5) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
    let xl = pat6[nlate]
    let xe = pat6[nearly]
    meas tran yl find v(q18) at=$&tck > /dev/null
    meas tran ye find v(q6) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
    let xl = pat7[nlate]
    let xe = pat7[nearly]
    meas tran yl find v(q19) at=$&tck > /dev/null
    meas tran ye find v(q7) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
    let xl = pat8[nlate]
    let xe = pat8[nearly]
    meas tran yl find v(q20) at=$&tck > /dev/null
    meas tran ye find v(q8) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
    let xl = pat9[nlate]
    let xe = pat9[nearly]
    meas tran yl find v(q21) at=$&tck > /dev/null
    meas tran ye find v(q9) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
    let xl = pat10[nlate]
    let xe = pat10[nearly]
    meas tran yl find v(q22) at=$&tck > /dev/null
    meas tran ye find v(q10) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
    let xl = pat11[nlate]
    let xe = pat11[nearly]
    meas tran yl find v(q23) at=$&tck > /dev/null
    meas tran ye find v(q11) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
  end
  let nbits = nbits + 24
  let r = r + 1
end
echo "bits_checked = $&nbits"
echo "bit_errors = $&nerr"
echo "edges_missing = $&nbad"
let tra = 0*time
let tra = tra + ((v(q0) gt 0.1*vsup) and (v(q0) lt 0.9*vsup))
let tra = tra + ((v(q1) gt 0.1*vsup) and (v(q1) lt 0.9*vsup))
let tra = tra + ((v(q2) gt 0.1*vsup) and (v(q2) lt 0.9*vsup))
let tra = tra + ((v(q3) gt 0.1*vsup) and (v(q3) lt 0.9*vsup))
let tra = tra + ((v(q4) gt 0.1*vsup) and (v(q4) lt 0.9*vsup))
let tra = tra + ((v(q5) gt 0.1*vsup) and (v(q5) lt 0.9*vsup))
let tra = tra + ((v(q6) gt 0.1*vsup) and (v(q6) lt 0.9*vsup))
let tra = tra + ((v(q7) gt 0.1*vsup) and (v(q7) lt 0.9*vsup))
let tra = tra + ((v(q8) gt 0.1*vsup) and (v(q8) lt 0.9*vsup))
let tra = tra + ((v(q9) gt 0.1*vsup) and (v(q9) lt 0.9*vsup))
let tra = tra + ((v(q10) gt 0.1*vsup) and (v(q10) lt 0.9*vsup))
let tra = tra + ((v(q11) gt 0.1*vsup) and (v(q11) lt 0.9*vsup))
let tra = tra + ((v(q12) gt 0.1*vsup) and (v(q12) lt 0.9*vsup))
let tra = tra + ((v(q13) gt 0.1*vsup) and (v(q13) lt 0.9*vsup))
let tra = tra + ((v(q14) gt 0.1*vsup) and (v(q14) lt 0.9*vsup))
let tra = tra + ((v(q15) gt 0.1*vsup) and (v(q15) lt 0.9*vsup))
let tra = tra + ((v(q16) gt 0.1*vsup) and (v(q16) lt 0.9*vsup))
let tra = tra + ((v(q17) gt 0.1*vsup) and (v(q17) lt 0.9*vsup))
let tra = tra + ((v(q18) gt 0.1*vsup) and (v(q18) lt 0.9*vsup))
let tra = tra + ((v(q19) gt 0.1*vsup) and (v(q19) lt 0.9*vsup))
let tra = tra + ((v(q20) gt 0.1*vsup) and (v(q20) lt 0.9*vsup))
let tra = tra + ((v(q21) gt 0.1*vsup) and (v(q21) lt 0.9*vsup))
let tra = tra + ((v(q22) gt 0.1*vsup) and (v(q22) lt 0.9*vsup))
let tra = tra + ((v(q23) gt 0.1*vsup) and (v(q23) lt 0.9*vsup))
let smin = 1
let tcqmax = 0
let r = 2
while r le 10
  let r1 = r + 1
  let ta = -1
  let tb = -1
  meas tran ta when v(ck1g75)=$&vth rise=$&r > /dev/null
  meas tran tb when v(ck1g75)=$&vth rise=$&r1 > /dev/null
  if tb gt 0
    let wnd = (time gt ta) and (time lt tb)
    let tlast = vecmax(time * (tra gt 0) * wnd)
    if tlast gt ta
      if (tb - tlast) lt smin
        let smin = tb - tlast
      end
      if (tlast - ta) gt tcqmax
        let tcqmax = tlast - ta
      end
    end
  end
  let r = r + 1
end
let ta = -1
let tb = -1
meas tran ta when v(ck1g75)=$&vth rise=2 > /dev/null
meas tran tb when v(ck1g75)=$&vth rise=11 > /dev/null
meas tran iavg avg i(Vdut) from=$&ta to=$&tb > /dev/null
let idd = -iavg*1e6
meas tran t180 when v(ck180)=$&vth rise=4 > /dev/null
meas tran tc1 when v(ck1g75)=$&vth rise=2 > /dev/null
meas tran tc2 when v(ck1g75)=$&vth fall=2 > /dev/null
let tdr = (tc1 - t180)*1e12
let tdf = (tc2 - t180 - $tp)*1e12
let sm = smin*1e12
let tq = tcqmax*1e12
echo "setup_margin_ps = $&sm"
echo "q_settle_after_ck1g75_ps = $&tq"
echo "ck1g75_rise_after_ck180_ps = $&tdr"
echo "ck1g75_fall_after_ck180_ps = $&tdf"
echo "supply_current_uA = $&idd"
alterparam dly=20p
reset
tran 1p 4.06n 0 1p
meas tran vsup avg v(vdd) from=0 to=1n > /dev/null
let vth = vsup/2
let nerr = 0
let nbits = 0
let nbad = 0
let r = 2
while r le 6
  let r1 = r + 1
  let tck = -1
  meas tran tck when v(ck1g75)=$&vth rise=$&r1 > /dev/null
  if tck lt 0
    let nbad = nbad + 1
    let nerr = nerr + 24
  else
    let nlate = 2*r - 2
    let nearly = 2*r - 3
    let xl = pat0[nlate]
    let xe = pat0[nearly]
    meas tran yl find v(q12) at=$&tck > /dev/null
    meas tran ye find v(q0) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
    let xl = pat1[nlate]
    let xe = pat1[nearly]
    meas tran yl find v(q13) at=$&tck > /dev/null
    meas tran ye find v(q1) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
    let xl = pat2[nlate]
    let xe = pat2[nearly]
    meas tran yl find v(q14) at=$&tck > /dev/null
    meas tran ye find v(q2) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
    let xl = pat3[nlate]
    let xe = pat3[nearly]
    meas tran yl find v(q15) at=$&tck > /dev/null
    meas tran ye find v(q3) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
    let xl = pat4[nlate]
    let xe = pat4[nearly]
    meas tran yl find v(q16) at=$&tck > /dev/null
    meas tran ye find v(q4) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
    let xl = pat5[nlate]
    let xe = pat5[nearly]
    meas tran yl find v(q17) at=$&tck > /dev/null
    meas tran ye find v(q5) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
    let xl = pat6[nlate]
    let xe = pat6[nearly]
    meas tran yl find v(q18) at=$&tck > /dev/null
    meas tran ye find v(q6) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
    let xl = pat7[nlate]
    let xe = pat7[nearly]
    meas tran yl find v(q19) at=$&tck > /dev/null
    meas tran ye find v(q7) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
    let xl = pat8[nlate]
    let xe = pat8[nearly]
    meas tran yl find v(q20) at=$&tck > /dev/null
    meas tran ye find v(q8) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
    let xl = pat9[nlate]
    let xe = pat9[nearly]
    meas tran yl find v(q21) at=$&tck > /dev/null
    meas tran ye find v(q9) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
    let xl = pat10[nlate]
    let xe = pat10[nearly]
    meas tran yl find v(q22) at=$&tck > /dev/null
    meas tran ye find v(q10) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
    let xl = pat11[nlate]
    let xe = pat11[nearly]
    meas tran yl find v(q23) at=$&tck > /dev/null
    meas tran ye find v(q11) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
  end
  let nbits = nbits + 24
  let r = r + 1
end
echo "bit_errors_d20 = $&nerr"
echo "bits_checked_d20 = $&nbits"
alterparam dly=80p
reset
tran 1p 4.06n 0 1p
meas tran vsup avg v(vdd) from=0 to=1n > /dev/null
let vth = vsup/2
let nerr = 0
let nbits = 0
let nbad = 0
let r = 2
while r le 6
  let r1 = r + 1
  let tck = -1
  meas tran tck when v(ck1g75)=$&vth rise=$&r1 > /dev/null
  if tck lt 0
    let nbad = nbad + 1
    let nerr = nerr + 24
  else
    let nlate = 2*r - 2
    let nearly = 2*r - 3
    let xl = pat0[nlate]
    let xe = pat0[nearly]
    meas tran yl find v(q12) at=$&tck > /dev/null
    meas tran ye find v(q0) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
    let xl = pat1[nlate]
    let xe = pat1[nearly]
    meas tran yl find v(q13) at=$&tck > /dev/null
    meas tran ye find v(q1) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
    let xl = pat2[nlate]
    let xe = pat2[nearly]
    meas tran yl find v(q14) at=$&tck > /dev/null
    meas tran ye find v(q2) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
    let xl = pat3[nlate]
    let xe = pat3[nearly]
    meas tran yl find v(q15) at=$&tck > /dev/null
    meas tran ye find v(q3) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
    let xl = pat4[nlate]
    let xe = pat4[nearly]
    meas tran yl find v(q16) at=$&tck > /dev/null
    meas tran ye find v(q4) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
    let xl = pat5[nlate]
    let xe = pat5[nearly]
    meas tran yl find v(q17) at=$&tck > /dev/null
    meas tran ye find v(q5) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
    let xl = pat6[nlate]
    let xe = pat6[nearly]
    meas tran yl find v(q18) at=$&tck > /dev/null
    meas tran ye find v(q6) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
    let xl = pat7[nlate]
    let xe = pat7[nearly]
    meas tran yl find v(q19) at=$&tck > /dev/null
    meas tran ye find v(q7) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
    let xl = pat8[nlate]
    let xe = pat8[nearly]
    meas tran yl find v(q20) at=$&tck > /dev/null
    meas tran ye find v(q8) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
    let xl = pat9[nlate]
    let xe = pat9[nearly]
    meas tran yl find v(q21) at=$&tck > /dev/null
    meas tran ye find v(q9) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
    let xl = pat10[nlate]
    let xe = pat10[nearly]
    meas tran yl find v(q22) at=$&tck > /dev/null
    meas tran ye find v(q10) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
    let xl = pat11[nlate]
    let xe = pat11[nearly]
    meas tran yl find v(q23) at=$&tck > /dev/null
    meas tran ye find v(q11) at=$&tck > /dev/null
    let nerr = nerr + abs(xl - (yl gt vth)) + abs(xe - (ye gt vth))
  end
  let nbits = nbits + 24
  let r = r + 1
end
echo "bit_errors_d80 = $&nerr"
echo "bits_checked_d80 = $&nbits"
.endc
.end
