* Two small subcircuits for tests/test_mismatch.py: a nested instance and a continuation line.
.subckt leaf a b vdd vss
Nl1 a b vdd vdd pmos_slvt l=20n nfin=4
Nl2 a b vss vss nmos_slvt l=20n
+ nfin=2
Rl a vss {1k*rscale}
.ends
.subckt top in out vdd vss
Nt1 out in vdd vdd pmos_slvt l=20n nfin=8
Xa in mid vdd vss leaf
Nt2 out in vss vss nmos_slvt l=20n nfin=1
Xb mid out vdd vss leaf
Cw out vss {0.15f*wload}
.ends
