rx_ctle bench: gain and peaking (.ac), DC levels, RLM, output CM and supply current (.dc), supply rejection (.tran)
* signoff supplies models, .temp, .param vdd rscale cscale wload and the rx_ctle netlist.
* Input side: the pad node 'in' is driven from a source through 50 ohm (the channel's impedance), carries the
* 200 fF pad capacitance and a transistor replica of rx_term (39.6 ohm * rscale and nmos_slvt nfin=500, gate on vdd
* as rx_term's enable is in the receiver parent).
* vref comes from a vdd/4 ratio ladder (30k/10k with 200 fF), as in the receiver parent (lane/rx_slice.sp).
* Supply: vsup through 0.2 ohm of source resistance to the vdd node, which feeds the CTLE, the vref ladder and the
* termination's gate, as vdd_ctle does in the receiver parent.
* vprobe (0 V) measures the CTLE's own input current for its input capacitance at 7 GHz.
* cal (vcal) is at 0 for every figure but the calibration case, the last: cal at vdd, the pad held at 0 and at
* vdd/2 (op); cal_diff_mv_lo / _hi = outp - outn there (the CTLE's own offset, near 0 for the nominal cell),
* cal_gate_diff_mv_lo / _hi = gi - gr (what the joined gates leave between them).
* rlm: the CTLE's own DC RLM, 3 x the smallest of the three steps between level_0_mv .. level_3_mv (outp - outn
* with the pad held at 0, vdd/6, vdd/3, vdd/2, the far-end pad levels) over their sum.
* ibias: the bench pulls 20 uA out of the pin to vss (current source with 1 Mohm across it).
* Load: the signal inputs of the twelve slicers (three a phase, four phases) on each output: pmos_slvt nfin=8
* gates with the source at vdd and the drain at vss, as in rx_slicer during evaluation; the slicers' own supply
* (vrep) is separate, as vdd_slc is in the parent. The wire from each output to the twelve slicer inputs
* (12 x 0.15 fF a net) is in the cell.
* Supply rejection: a 10 mV sine on vsup at 100 MHz, 1 GHz and 3.5 GHz, the pad held at each centre between
* levels (vdd/12, vdd/4, 5 vdd/12: where the slicers decide); after 6 ns plus 3 periods, 4 periods are correlated
* with the sine (a one-bin DFT) for the amplitude of the supply node's ripple and of the differential output's.
* psrr_db_F = 20 log10(supply ripple / differential output ripple), the worst of the three pad levels at F;
* ripple_out_mv_F the largest differential output ripple there (amplitude, for 10 mV on the supply node);
* psrr_db the worst of all; supply_ripple_min_mv the smallest supply-node ripple of the nine runs (shows the sine
* was there). Figures (transistors, schematic; signoff sim ... rx_ctle --corner C of the work tree after 63f6916,
* 2026-12-23, the cell with its calibration switch), supply rejection at 100 MHz / 1 GHz / 3.5 GHz, worst
* differential ripple for 10 mV on the supply node:
*   tt_0p70V_25C     30.3 / 28.1 / 21.7 dB   0.30 / 0.39 / 0.82 mV   (the cell of 63f6916: 30.2 / 28.4 / 22.3 dB)
*   ss_0p665V_100C   30.0 / 27.0 / 21.3 dB   0.32 / 0.45 / 0.86 mV   (29.9 / 27.1 / 21.5 dB)
*   ff_0p735V_0C     40.3 / 32.8 / 24.8 dB   0.10 / 0.23 / 0.57 mV   (39.9 / 33.4 / 25.6 dB)
* The worst is at the pad at 5 vdd/12 (near the top level, where the in-side tail has
* the least headroom and converts more of the common-mode ripple). Earlier, gr on 1 pF to vss only gave 14.0 / 12.6
* / 8.0 dB at tt (gi carried 0.17 of the ripple and gr none), and capacitors from vref to gr (600 / 224 / 171 fF to
* vref / vss / vdd) only 14.3 / 14.3 / 10.2 dB: vref is no AC ground
* (docs/failures/rx_ctle-supply-ripple-ref-gate.md).
* The calibration case (cal_diff_mv_lo / _hi): -0.21 / +0.48 mV at tt, -0.22 / +0.59 at ss, -0.19 / +0.36 at ff.
vsup vsup 0 dc {vdd} sin({vdd} 0 1e8)
Rsup vsup vdd 0.2
vrep vrep 0 {vdd}
Rr1 vdd vref {30k*rscale}
Rr2 vref 0 {10k*rscale}
Cr vref 0 {200f*cscale}
Ib ibias 0 20u
Rb ibias 0 1meg
vsrc src 0 dc 0.35 ac 1
Rsrc src in 50
Cpad in 0 {200f*cscale}
Rterm in tmid {39.6*rscale}
Nterm tmid vdd 0 0 nmos_slvt l=20n nfin=500 asej=2.40428571e-13 adej=2.295e-13 psej=2.13885714e-06 pdej=1.428e-06
vprobe in inc 0
vcal cal 0 0
xdut inc vref ibias outp outn cal vdd 0 rx_ctle
Nlp1 0 outp vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nlp2 0 outp vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nlp3 0 outp vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nlp4 0 outp vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nlp5 0 outp vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nlp6 0 outp vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nlp7 0 outp vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nlp8 0 outp vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nlp9 0 outp vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nlp10 0 outp vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nlp11 0 outp vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nlp12 0 outp vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nln1 0 outn vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nln2 0 outn vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nln3 0 outn vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nln4 0 outn vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nln5 0 outn vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nln6 0 outn vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nln7 0 outn vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nln8 0 outn vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nln9 0 outn vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nln10 0 outn vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nln11 0 outn vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nln12 0 outn vrep vrep pmos_slvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
.control
set noaskquit
* DC sweep of the pad; levels at pad = 0, vdd/6, vdd/3, vdd/2; CM and current at pad = vref
dc vsrc -0.02 1.0 0.0005
let vd = v(outp,outn)
let vdv = v(vdd)[0]
let u1 = vdv/6
let u2 = vdv/3
let u3 = vdv/2
let ulo = vdv/12
let uhi = 5*vdv/12
let vrr = v(vref)[0]
meas dc l0 find vd when v(in)=0
meas dc l1 find vd when v(in)=$&u1
meas dc l2 find vd when v(in)=$&u2
meas dc l3 find vd when v(in)=$&u3
meas dc vsmid find v(src) when v(in)=$&vrr
meas dc vslo find v(src) when v(in)=$&ulo
meas dc vshi find v(src) when v(in)=$&uhi
set pads = ( $&vslo $&vsmid $&vshi )
meas dc vs0 find v(src) when v(in)=0
meas dc vs3 find v(src) when v(in)=$&u3
set calpads = ( $&vs0 $&vs3 )
set vdds = $&vdv
meas dc cm find v(outp) when v(in)=$&vrr
meas dc idd find i(vsup) when v(in)=$&vrr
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
* the peak's frequency: the sweep point at the largest gain (100 points a decade, so within 1.2 % of the peak); a
* response without a peak (gain falling from DC, a CTLE that lost its zero) puts it at the sweep's first point,
* where a search for the slope's zero crossing would find nothing
let atpk = real(gdb) ge (gpk - 1e-6)
let fpk = vecmax(atpk * real(frequency))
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
* supply rejection (see the header)
alter vsrc ac = 0
set wst = 1000
set smin = 1000
let vdc = @vsup[dc]
set vdcs = $&vdc
set fqs = ( 1e8 1e9 3.5e9 )
foreach fnm 100mhz 1ghz 3p5ghz
  set fq = $fqs[1]
  shift fqs
  set wpr = 1000
  set wro = 0
  alter @vsup[sin] = [ $vdcs 0.01 $fq ]
  foreach vs $pads
    alter vsrc dc = $vs
    let tp = 1/$fq
    let t1 = 6e-9 + 3*tp
    let t2 = t1 + 4*tp
    let tmx = tp/200
    set t1s = $&t1
    set t2s = $&t2
    set tmxs = $&tmx
    tran $tmxs $t2s 0 $tmxs
    let wt = 2*3.14159265*$fq*time
    let dc1 = v(outp,outn)*cos(wt)
    let ds1 = v(outp,outn)*sin(wt)
    let sc1 = v(vdd)*cos(wt)
    let ss1 = v(vdd)*sin(wt)
    meas tran odc integ dc1 from=$t1s to=$t2s
    meas tran ods integ ds1 from=$t1s to=$t2s
    meas tran osc integ sc1 from=$t1s to=$t2s
    meas tran oss integ ss1 from=$t1s to=$t2s
    let ao = 2/($t2s - $t1s)*sqrt(odc^2 + ods^2)
    let as = 2/($t2s - $t1s)*sqrt(osc^2 + oss^2)
    let pr = 20*log10(as/ao)
    let aom = ao*1e3
    let asm = as*1e3
    if asm < $smin
      set smin = $&asm
    end
    if pr < $wpr
      set wpr = $&pr
    end
    if aom > $wro
      set wro = $&aom
    end
  end
  if $wpr < $wst
    set wst = $wpr
  end
  echo "psrr_db_$fnm = $wpr"
  echo "ripple_out_mv_$fnm = $wro"
end
echo "psrr_db = $wst"
echo "supply_ripple_min_mv = $smin"
* calibration: cal high (vdd) joins gi and gr, so outp - outn is the CTLE's own offset; pad at 0 and at vdd/2
alter vcal dc = $vdds
foreach nm lo hi
  alter vsrc dc = $calpads[1]
  shift calpads
  op
  let cd = v(outp,outn)*1e3
  let cg = (v(xdut.gi) - v(xdut.gr))*1e3
  echo "cal_diff_mv_$nm = $&cd"
  echo "cal_gate_diff_mv_$nm = $&cg"
end
.endc
.end
