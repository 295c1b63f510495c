* tx_ser4to1 bench: quadrature 3.5 GHz clocks and data through 100 ohm, loaded by the driver's md0 branch input
* ck0 rises (mid-ramp) at 100.0 ps + k T3.5, ck90/ck180/ck270 1/2/3 UI later; 15 ps ramps, rail to rail.
* Word n (d0..d3) is applied after ck0 edge n-1, launched 20/100/60 ps (in turn) after it: the two ends and the
* middle of the input contract. Words: 0110, 1100 (run-in), 1010 x4, 0101 x4 (alternating pattern across all four
* positions, both polarities), 12 words of PRBS7 (x^7 + x^6 + 1, seed 0x7f: 48 UI), 0000, 1111.
* Load: the driver's md0 branch input (replica of its pre-driver chain's first three stages, below). Latency: ck0
* edge to the q rising edge of d0 of the first 1010 word. UI widths: every mid-rail crossing interval inside the
* 1010 and 0101 sections, and the mean of the high and of the low ones. Bits: q sampled at mid-UI, using the
* measured latency.
* Power: mean vdd current of the cell; clock load: charge each phase takes in one rising ramp.
* PRBS7 section (expb bits 36..83; bit k nominally starts at 100 ps + latency + k UI): its edges are the mid-rail
* crossings of q at the boundaries k = 36..83 where the sent bits k-1 and k differ (k = 36 is the edge from the 0101
* section into the first PRBS bit): 23 edges, 11 rising, 12 falling. The n-th crossing after boundary 35.5 belongs
* to the n-th such boundary; a crossing whose direction is not the sent one, or that lies more than 1/2 UI from its
* nominal time, counts as misplaced, and so does a crossing count other than 23 (edges_prbs_misplaced, 0 when the
* assignment holds). Widths: every interval between two successive edges (runs of 1 to 6 UI, written with their
* boundaries to prbs_widths.txt); ui_width_prbs_min/max_ps are over the 11 single UIs (edges one boundary apart).
* Edge spread: each edge's time less k UI (UI = 71.4286 ps) less the grid's offset, the mean of that over all edges;
* edge_spread_prbs_ps is its peak to peak over all edges, _rise_ and _fall_ over the rising and the falling ones,
* edge_rise_minus_fall_prbs_ps the mean over the rising edges less the mean over the falling ones (each edge's
* residual in prbs_edges.txt). Waveform for review: q_wave.txt (time, v(q)) in the run folder.
Vdd vdd 0 {vdd}
Vsck0 sck0 0 pulse(0 {vdd} 92.500p 15.0p 15.0p 127.857p 285.714p)
Rsck0 sck0 ck0 {100*rscale}
Vsck90 sck90 0 pulse(0 {vdd} 163.929p 15.0p 15.0p 127.857p 285.714p)
Rsck90 sck90 ck90 {100*rscale}
Vsck180 sck180 0 pulse(0 {vdd} 235.357p 15.0p 15.0p 127.857p 285.714p)
Rsck180 sck180 ck180 {100*rscale}
Vsck270 sck270 0 pulse(0 {vdd} 21.071p 15.0p 15.0p 127.857p 285.714p)
Rsck270 sck270 ck270 {100*rscale}
Vsd0 sd0 0 pwl(0.00p {0} 192.50p {0} 207.50p {vdd} 1541.07p {vdd} 1556.07p {0} 3621.07p {0} 3636.07p {vdd} 3866.79p {vdd} 3881.79p {0} 4112.50p {0} 4127.50p {vdd} 4723.93p {vdd} 4738.93p {0} 5335.36p {0} 5350.36p {vdd} 6192.50p {vdd} 6207.50p {0} 6438.21p {0} 6453.21p {vdd})
Rsd0 sd0 d0 {100*rscale}
Vsd1 sd1 0 pwl(0.00p {vdd} 438.21p {vdd} 453.21p {0} 1541.07p {0} 1556.07p {vdd} 2763.93p {vdd} 2778.93p {0} 3621.07p {0} 3636.07p {vdd} 3866.79p {vdd} 3881.79p {0} 4478.21p {0} 4493.21p {vdd} 4723.93p {vdd} 4738.93p {0} 5335.36p {0} 5350.36p {vdd} 5826.79p {vdd} 5841.79p {0} 6438.21p {0} 6453.21p {vdd})
Rsd1 sd1 d1 {100*rscale}
Vsd2 sd2 0 pwl(0.00p {vdd} 192.50p {vdd} 207.50p {0} 438.21p {0} 453.21p {vdd} 1541.07p {vdd} 1556.07p {0} 3009.64p {0} 3024.64p {vdd} 3255.36p {vdd} 3270.36p {0} 3866.79p {0} 3881.79p {vdd} 4112.50p {vdd} 4127.50p {0} 4478.21p {0} 4493.21p {vdd} 5335.36p {vdd} 5350.36p {0} 5581.07p {0} 5596.07p {vdd} 6192.50p {vdd} 6207.50p {0} 6438.21p {0} 6453.21p {vdd})
Rsd2 sd2 d2 {100*rscale}
Vsd3 sd3 0 pwl(0.00p {0} 1541.07p {0} 1556.07p {vdd} 2763.93p {vdd} 2778.93p {0} 4478.21p {0} 4493.21p {vdd} 4723.93p {vdd} 4738.93p {0} 6438.21p {0} 6453.21p {vdd})
Rsd3 sd3 d3 {100*rscale}
xdut d0 d1 d2 d3 ck0 ck90 ck180 ck270 q vdd 0 tx_ser4to1
* load: the driver's md0 branch input (the worst branch: its first pre-driver inverter is nfin 2/2, the others' 1/1),
* a replica of the first three stages of tx_driver's md0 chain (inverters nfin 2, 8, 24, lvt, equal P and N) with the
* chain's {0.15f*wload} on md0_a1, md0_a2, md0_a3, on its own supply
Vddl vddl 0 {vdd}
Nl1p la1 q vddl vddl pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nl1n la1 q 0 0 nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nl2p la2 la1 vddl vddl pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nl2n la2 la1 0 0 nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nl3p la3 la2 vddl vddl pmos_lvt l=20n nfin=24 asej=2.2032e-14 adej=1.1016e-14 psej=7.84e-07 pdej=6.8e-08
Nl3n la3 la2 0 0 nmos_lvt l=20n nfin=24 asej=2.2032e-14 adej=1.1016e-14 psej=7.84e-07 pdej=6.8e-08
Cla1 la1 0 {0.15f*wload}
Cla2 la2 0 {0.15f*wload}
Cla3 la3 0 {0.15f*wload}
.control
tran 0.5p 6957.1p
meas tran vddv avg v(vdd) from=10p to=50p >> meas_detail.txt
let vhalf = vddv/2
let v20 = 0.2*vddv
let v80 = 0.8*vddv
meas tran tlat trig v(ck0) val=$&vhalf rise=1 td=375.7p targ v(q) val=$&vhalf rise=1 td=564.3p >> meas_detail.txt
let lat_ps = tlat*1e12
echo "latency_ck0_to_q_d0_ps = $&lat_ps"
let tlat0 = tlat
let pwmin = 1
let pwmax = 0
let tr_max = 0
let tf_max = 0
let nw = 0
let nhi = 0
let shi = 0
let nlo = 0
let slo = 0
let sec = 0
while sec < 2
  let tsa = 385.7143e-12 + sec*1142.8571e-12 + tlat0 - 35.7143e-12
  let tsb = tsa + 1142.8571e-12
  let n = 1
  let tprev = 0
  while n <= 20
    meas tran tc when v(q)=$&vhalf cross=$&n td=$&tsa >> meas_detail.txt
    if tc lt tsb
      if n gt 1
        let pw = tc - tprev
        let pwmin = min(pwmin, pw)
        let pwmax = max(pwmax, pw)
        let nw = nw + 1
        let tmid = (tc + tprev)/2
        meas tran vmid find v(q) at=$&tmid >> meas_detail.txt
        if vmid gt vhalf
          let nhi = nhi + 1
          let shi = shi + pw
        else
          let nlo = nlo + 1
          let slo = slo + pw
        end
      end
    end
    let tprev = tc
    let n = n + 1
  end
  let sec = sec + 1
end
echo "ui_widths_measured = $&nw"
let pwmin_ps = pwmin*1e12
let pwmax_ps = pwmax*1e12
echo "ui_width_min_ps = $&pwmin_ps"
echo "ui_width_max_ps = $&pwmax_ps"
let hi_ps = shi/nhi*1e12
let lo_ps = slo/nlo*1e12
echo "ui_width_high_mean_ps = $&hi_ps"
echo "ui_width_low_mean_ps = $&lo_ps"
meas tran trise trig v(q) val=$&v20 rise=2 td=671.43p targ v(q) val=$&v80 rise=2 td=671.43p >> meas_detail.txt
meas tran tfall trig v(q) val=$&v80 fall=2 td=671.43p targ v(q) val=$&v20 fall=2 td=671.43p >> meas_detail.txt
let trise_ps = trise*1e12
let tfall_ps = tfall*1e12
echo "rise_20_80_ps = $&trise_ps"
echo "fall_20_80_ps = $&tfall_ps"
compose expb values 1 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 0 0 0
let errs = 0
let nb = 0
let i = 0
while i < 88
  let ts = 100.0000e-12 + tlat0 + (i + 0.5)*71.4286e-12
  meas tran vs find v(q) at=$&ts >> meas_detail.txt
  let bv = vs gt vhalf
  if bv ne expb[i]
    let errs = errs + 1
  end
  let nb = nb + 1
  let i = i + 1
end
echo "bit_errors = $&errs"
echo "bits_checked = $&nb"
meas tran iavg avg i(vdd) from=671.4p to=6385.7p >> meas_detail.txt
let p_uw = -iavg*vddv*1e6
echo "power_uw = $&p_uw"
let cksum = 0
meas tran qc0 integ i(vsck0) from=2376.21p to=2403.21p >> meas_detail.txt
let c0_ff = -qc0/vddv*1e15
echo "clock_load_ck0_ff = $&c0_ff"
let cksum = cksum + c0_ff
meas tran qc1 integ i(vsck90) from=2447.64p to=2474.64p >> meas_detail.txt
let c1_ff = -qc1/vddv*1e15
echo "clock_load_ck90_ff = $&c1_ff"
let cksum = cksum + c1_ff
meas tran qc2 integ i(vsck180) from=2519.07p to=2546.07p >> meas_detail.txt
let c2_ff = -qc2/vddv*1e15
echo "clock_load_ck180_ff = $&c2_ff"
let cksum = cksum + c2_ff
meas tran qc3 integ i(vsck270) from=2590.50p to=2617.50p >> meas_detail.txt
let c3_ff = -qc3/vddv*1e15
echo "clock_load_ck270_ff = $&c3_ff"
let cksum = cksum + c3_ff
let pck_uw = cksum*1e-15*vddv*vddv*3.500000e+09*1e6
echo "clock_power_cv2f_uw = $&pck_uw"
* PRBS7 section: edges at the boundaries where the sent bits change, in order
let uis = 71.428571e-12
let tnom0 = 100.0000e-12 + tlat0
let tpa = tnom0 + 35.5*uis
let tpb = tnom0 + 83.5*uis
let kx = vector(48)*0
let nexp = 0
let k = 36
while k < 84
  if expb[k] ne expb[k-1]
    let kx[nexp] = k
    let nexp = nexp + 1
  end
  let k = k + 1
end
let tx = vector(48)*0
let nedg = 0
let nbad = 0
let n = 1
while n <= nexp + 1
  let tc = 1
  meas tran tc when v(q)=$&vhalf cross=$&n td=$&tpa >> meas_detail.txt
  if tc lt tpb
    if nedg lt nexp
      let kk = kx[nedg]
      let tq = tc + 0.25*uis
      meas tran vaft find v(q) at=$&tq >> meas_detail.txt
      let up = vaft gt vhalf
      if up ne expb[kk]
        let nbad = nbad + 1
      end
      if abs(tc - tnom0 - kk*uis) gt 0.5*uis
        let nbad = nbad + 1
      end
      let tx[nedg] = tc
    else
      let nbad = nbad + 1
    end
    let nedg = nedg + 1
  end
  let n = n + 1
end
if nedg ne nexp
  let nbad = nbad + 1
end
let nedg = min(nedg, nexp)
let so = 0
let j = 0
while j < nedg
  let so = so + tx[j] - kx[j]*uis
  let j = j + 1
end
let toff = so/nedg
let emin = 1
let emax = -1
let ermin = 1
let ermax = -1
let efmin = 1
let efmax = -1
let nr = 0
let sr = 0
let nf = 0
let sf = 0
let swmin = 1
let swmax = 0
echo "k_from k_to ui width_ps" > prbs_widths.txt
echo "k rising t_ps residual_ps" > prbs_edges.txt
let j = 0
while j < nedg
  let kk = kx[j]
  let tj = tx[j]
  let ej = tj - kk*uis - toff
  let emin = min(emin, ej)
  let emax = max(emax, ej)
  let up = expb[kk]
  if up gt 0.5
    let ermin = min(ermin, ej)
    let ermax = max(ermax, ej)
    let nr = nr + 1
    let sr = sr + ej
  else
    let efmin = min(efmin, ej)
    let efmax = max(efmax, ej)
    let nf = nf + 1
    let sf = sf + ej
  end
  let tj_ps = tj*1e12
  let ej_ps = ej*1e12
  echo "$&kk $&up $&tj_ps $&ej_ps" >> prbs_edges.txt
  if j gt 0
    let kp = kx[j-1]
    let nui = kk - kp
    let w = tj - tx[j-1]
    let w_ps = w*1e12
    echo "$&kp $&kk $&nui $&w_ps" >> prbs_widths.txt
    if nui eq 1
      let swmin = min(swmin, w)
      let swmax = max(swmax, w)
    end
  end
  let j = j + 1
end
let swmin_ps = swmin*1e12
let swmax_ps = swmax*1e12
echo "ui_width_prbs_min_ps = $&swmin_ps"
echo "ui_width_prbs_max_ps = $&swmax_ps"
let esp_ps = (emax - emin)*1e12
let espr_ps = (ermax - ermin)*1e12
let espf_ps = (efmax - efmin)*1e12
let erf_ps = (sr/nr - sf/nf)*1e12
echo "edge_spread_prbs_ps = $&esp_ps"
echo "edge_spread_prbs_rise_ps = $&espr_ps"
echo "edge_spread_prbs_fall_ps = $&espf_ps"
echo "edge_rise_minus_fall_prbs_ps = $&erf_ps"
echo "edges_prbs_measured = $&nedg"
echo "edges_prbs_misplaced = $&nbad"
wrdata q_wave.txt v(q)
.endc
.end
