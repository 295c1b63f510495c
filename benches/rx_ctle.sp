rx_ctle bench: gain and peaking (.ac), DC output levels and RLM (.dc), output common mode and supply current (.op)
* signoff supplies models, .temp, .param vdd rscale cscale wload and the rx_ctle netlist.
* Input side: the pad node 'in' is driven from a source through 50 ohm (the channel's impedance), carries the
* 200 fF pad capacitance and a transistor replica of rx_term (39.6 ohm * rscale and nmos_slvt nfin=500, gate high).
* vref comes from a vdd/4 ratio ladder (30k/10k with 1 pF), as in the receiver parent.
* vprobe (0 V) measures the CTLE's own input current for its input capacitance at 7 GHz.
* ibias: the bench pulls 20 uA out of the pin to vss (current source with 1 Mohm across it).
* Load: the signal inputs of the twelve slicers (three a phase, four phases) on each output: pmos_slvt nfin=8
* gates with the source at vdd and the drain at vss, as in rx_slicer during evaluation.
vdd vdd 0 {vdd}
vrep vrep 0 {vdd}
Rr1 vdd vref {30k*rscale}
Rr2 vref 0 {10k*rscale}
Cr vref 0 {1p*cscale}
Ib ibias 0 20u
Rb ibias 0 1meg
vsrc src 0 dc 0.35 ac 1
Rsrc src in 50
Cpad in 0 {200f*cscale}
Rterm in tmid {39.6*rscale}
Nterm tmid vdd 0 0 nmos_slvt l=20n nfin=500
vprobe in inc 0
xdut inc vref ibias outp outn vdd 0 rx_ctle
Nlp1 0 outp vrep vrep pmos_slvt l=20n nfin=8
Nlp2 0 outp vrep vrep pmos_slvt l=20n nfin=8
Nlp3 0 outp vrep vrep pmos_slvt l=20n nfin=8
Nlp4 0 outp vrep vrep pmos_slvt l=20n nfin=8
Nlp5 0 outp vrep vrep pmos_slvt l=20n nfin=8
Nlp6 0 outp vrep vrep pmos_slvt l=20n nfin=8
Nlp7 0 outp vrep vrep pmos_slvt l=20n nfin=8
Nlp8 0 outp vrep vrep pmos_slvt l=20n nfin=8
Nlp9 0 outp vrep vrep pmos_slvt l=20n nfin=8
Nlp10 0 outp vrep vrep pmos_slvt l=20n nfin=8
Nlp11 0 outp vrep vrep pmos_slvt l=20n nfin=8
Nlp12 0 outp vrep vrep pmos_slvt l=20n nfin=8
Nln1 0 outn vrep vrep pmos_slvt l=20n nfin=8
Nln2 0 outn vrep vrep pmos_slvt l=20n nfin=8
Nln3 0 outn vrep vrep pmos_slvt l=20n nfin=8
Nln4 0 outn vrep vrep pmos_slvt l=20n nfin=8
Nln5 0 outn vrep vrep pmos_slvt l=20n nfin=8
Nln6 0 outn vrep vrep pmos_slvt l=20n nfin=8
Nln7 0 outn vrep vrep pmos_slvt l=20n nfin=8
Nln8 0 outn vrep vrep pmos_slvt l=20n nfin=8
Nln9 0 outn vrep vrep pmos_slvt l=20n nfin=8
Nln10 0 outn vrep vrep pmos_slvt l=20n nfin=8
Nln11 0 outn vrep vrep pmos_slvt l=20n nfin=8
Nln12 0 outn vrep vrep pmos_slvt l=20n nfin=8
.control
set noaskquit
* DC sweep of the pad; levels at pad = 0, vdd/6, vdd/3, vdd/2; CM and current at pad = vref
dc vsrc -0.02 1.0 0.0005
let vd = v(outp,outn)
let vdv = v(vdd)[0]
let u1 = vdv/6
let u2 = vdv/3
let u3 = vdv/2
let vrr = v(vref)[0]
meas dc l0 find vd when v(in)=0
meas dc l1 find vd when v(in)=$&u1
meas dc l2 find vd when v(in)=$&u2
meas dc l3 find vd when v(in)=$&u3
meas dc vsmid find v(src) when v(in)=$&vrr
meas dc cm find v(outp) when v(in)=$&vrr
meas dc idd find i(vdd) when v(in)=$&vrr
* headroom: in-side input device source-drain at pad = 0, in-side tail source-drain at pad = vdd/2
let vsdin = v(xdut.sa) - v(outn)
let vsdtl = v(vdd) - v(xdut.sa)
meas dc hin find vsdin when v(in)=0
meas dc htl find vsdtl when v(in)=$&u3
let hinm = hin*1e3
let htlm = htl*1e3
let cmv = cm*1e3
let iua = -idd*1e6
let a = l1 - l0
let b = l2 - l1
let c = l3 - l2
let mn = min(min(a, b), c)
let rlm = 3*mn/(a + b + c)
let l0m = l0*1e3
let l1m = l1*1e3
let l2m = l2*1e3
let l3m = l3*1e3
let clo = (l0m + l1m)/2
let cmi = (l1m + l2m)/2
let chi = (l2m + l3m)/2
echo "out_cm_mv = $&cmv"
echo "supply_current_ua = $&iua"
echo "level_0_mv = $&l0m"
echo "level_1_mv = $&l1m"
echo "level_2_mv = $&l2m"
echo "level_3_mv = $&l3m"
echo "rlm = $&rlm"
echo "headroom_input_at_0_mv = $&hinm"
echo "headroom_tail_at_top_mv = $&htlm"
echo "centre_lo_mv = $&clo"
echo "centre_mid_mv = $&cmi"
echo "centre_hi_mv = $&chi"
* small-signal response at the middle of the range
alter vsrc dc = $&vsmid
ac dec 100 10meg 40g
let g = v(outp,outn)/v(in)
let gdb = db(g)
meas ac g0 find gdb at=10meg
meas ac gpk max gdb
let dg = deriv(gdb)
meas ac fpk when dg=0 fall=1
meas ac g7 find gdb at=7g
let pk = gpk - g0
let pk7 = g7 - g0
let fpkg = fpk/1e9
echo "dc_gain_db = $&g0"
echo "peak_gain_db = $&gpk"
echo "peak_freq_ghz = $&fpkg"
echo "peaking_db = $&pk"
echo "gain_7ghz_db = $&g7"
echo "peaking_7ghz_db = $&pk7"
let yin = imag(i(vprobe)/v(in))
meas ac yi7 find yin at=7g
let cin = yi7/(2*3.14159265*7e9)*1e15
echo "input_cap_ff = $&cin"
.endc
.end
