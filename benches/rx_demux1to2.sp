rx_demux1to2 bench: four 3.5 GHz phases, twelve pseudo-random slicer decisions, 1:2 split onto ck1g75
* Sources: ck0..ck270 rail to rail, 15 ps 0-100 % ramps, each through 100 ohm; ck(90p) crosses 50 % at
* 50 ps + p T/4 + n T (T = 285.714 ps) in pass n. d(3p+t) comes through 100 ohm from a source that finishes a
* 15 ps ramp dly after that crossing and holds until the next pass's ramp: dly = 40, 20 and 80 ps in three runs,
* the fastest and slowest slicer decisions of the timing plan (docs/interfaces.md: settled within 80 ps, held
* for T). rst is high until 300 ps.
* Decisions: bit hb(n, i) of pass n on input i, a fixed pseudo-random function of (n, i) (the fractional part of
* a scaled sine: a deterministic hash, the same in every run), the twelve inputs independent, computed by the
* source itself (a B source of time), so no bit list is written out.
* Loads: each q drives an inverter replica pmos/nmos nfin=8 (about 0.93 fF of gate, measured at tt: 0.116 fF per
* nfin=1 pair) and 0.15 fF of wire, ck1g75 an inverter nfin=26/26 (about 3 fF), both on their own supply.
* Check: the block puts pass n (ck0 edge at 50 ps + n T) on q12..q23 after ck1g75 rising edge r with n = 2r-2
* and on q0..q11 after edge r with n = 2r-3 (edge 1 is the first ck180 rising edge after rst falls); q is
* sampled at the 50 % crossing of the next ck1g75 rising edge, edges r = 2..12 (passes 1..22, 264 bits a run),
* and compared with the bit that the source sent in that pass (its voltage read 150 ps after the pass's clock
* crossing, where every dly has it settled).
* Timing figures, over edges 2..12 of each run: a net "changes" while it lies between 10 % and 90 % of vdd.
* - hold_margin_ps: the earliest change of any q after the 50 % crossing of a ck1g75 rising edge;
*   setup_margin_ps: from the latest end of a change of any q to the next rising edge; q_settle_after_ck1g75_ps:
*   the latest end of a change after the edge.
* - o_setup_ps, o_hold_ps: the inputs that the O bank takes from stages A and B (bn0..bn5, an6..an11) against
*   the bank's clock c175 (rising): from their last change before the edge, and to their first change after
*   it; e_setup_ps, e_hold_ps: the same inputs against c175b (rising), the E bank's clock.
* - flop_clock_edge_max_ps: the slowest 10-90 % edge of the flops' clocks (c0g .. c270gb, c175, c175b) at their
*   8th edges (when rst falls in mid-phase, a phase flop clock may give one short pulse first).
* A missing crossing, or an edge without a change in its window, fails its measure and so the run.
.param tper=285.7142857p dly=40p tr=15p
* hb(n, i): 1 or 0; tk(t, p): time in passes since the start of phase p's ramp; dv(t, i, p): the source of input
* i of phase p: hb of the previous pass, ramping to hb of this pass over tr
.func hb(n, i) = {u(0.5 - (43758.5453*sin(12.9898*n + 78.233*i + 0.5)
+ - floor(43758.5453*sin(12.9898*n + 78.233*i + 0.5))))}
.func tk(t, p) = {(t - 50p + tr - p*tper/4 - dly)/tper}
.func dv(t, i, p) = {vdd*(hb(floor(tk(t, p)) - 1, i) + (hb(floor(tk(t, p)), i) - hb(floor(tk(t, p)) - 1, i))
+ *min(max((tk(t, p) - floor(tk(t, p)))*tper/tr, 0), 1))}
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
Bd0 sd0 0 V={dv(time, 0, 0)}
Bd1 sd1 0 V={dv(time, 1, 0)}
Bd2 sd2 0 V={dv(time, 2, 0)}
Bd3 sd3 0 V={dv(time, 3, 1)}
Bd4 sd4 0 V={dv(time, 4, 1)}
Bd5 sd5 0 V={dv(time, 5, 1)}
Bd6 sd6 0 V={dv(time, 6, 2)}
Bd7 sd7 0 V={dv(time, 7, 2)}
Bd8 sd8 0 V={dv(time, 8, 2)}
Bd9 sd9 0 V={dv(time, 9, 3)}
Bd10 sd10 0 V={dv(time, 10, 3)}
Bd11 sd11 0 V={dv(time, 11, 3)}
Rd0 sd0 d0 100
Rd1 sd1 d1 100
Rd2 sd2 d2 100
Rd3 sd3 d3 100
Rd4 sd4 d4 100
Rd5 sd5 d5 100
Rd6 sd6 d6 100
Rd7 sd7 d7 100
Rd8 sd8 d8 100
Rd9 sd9 d9 100
Rd10 sd10 d10 100
Rd11 sd11 d11 100
xdut d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 ck0 ck90 ck180 ck270 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14
+ q15 q16 q17 q18 q19 q20 q21 q22 q23 ck1g75 rst vdd 0 rx_demux1to2
* the logic's input replicas, nfin 8 each
.subckt rx_demux1to2_bench_load a vl vs
Nlp y a vl vl pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nln y a vs vs nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
* the wire from q to the logic's input
Cw a vs {0.15f*wload}
.ends rx_demux1to2_bench_load
Xl0 q0 vld 0 rx_demux1to2_bench_load
Xl1 q1 vld 0 rx_demux1to2_bench_load
Xl2 q2 vld 0 rx_demux1to2_bench_load
Xl3 q3 vld 0 rx_demux1to2_bench_load
Xl4 q4 vld 0 rx_demux1to2_bench_load
Xl5 q5 vld 0 rx_demux1to2_bench_load
Xl6 q6 vld 0 rx_demux1to2_bench_load
Xl7 q7 vld 0 rx_demux1to2_bench_load
Xl8 q8 vld 0 rx_demux1to2_bench_load
Xl9 q9 vld 0 rx_demux1to2_bench_load
Xl10 q10 vld 0 rx_demux1to2_bench_load
Xl11 q11 vld 0 rx_demux1to2_bench_load
Xl12 q12 vld 0 rx_demux1to2_bench_load
Xl13 q13 vld 0 rx_demux1to2_bench_load
Xl14 q14 vld 0 rx_demux1to2_bench_load
Xl15 q15 vld 0 rx_demux1to2_bench_load
Xl16 q16 vld 0 rx_demux1to2_bench_load
Xl17 q17 vld 0 rx_demux1to2_bench_load
Xl18 q18 vld 0 rx_demux1to2_bench_load
Xl19 q19 vld 0 rx_demux1to2_bench_load
Xl20 q20 vld 0 rx_demux1to2_bench_load
Xl21 q21 vld 0 rx_demux1to2_bench_load
Xl22 q22 vld 0 rx_demux1to2_bench_load
Xl23 q23 vld 0 rx_demux1to2_bench_load
Nlpc lck ck1g75 vld vld pmos_lvt l=20n nfin=26 asej=1.5912e-14 adej=1.5912e-14 psej=3.7e-07 pdej=3.7e-07
Nlnc lck ck1g75 0 0 nmos_lvt l=20n nfin=26 asej=1.5912e-14 adej=1.5912e-14 psej=3.7e-07 pdej=3.7e-07
.control
set tp = 285.7142857e-12
* the three input timings; the first run's figures keep the names without suffix
let run = 0
while run lt 3
  if run eq 0
    alterparam dly=40p
    set sfx = ""
  end
  if run eq 1
    alterparam dly=20p
    set sfx = "_d20"
  end
  if run eq 2
    alterparam dly=80p
    set sfx = "_d80"
  end
  reset
  tran 1p 7.45n 0 1p
  meas tran vsup avg v(vdd) from=0 to=1n > /dev/null
  let vth = vsup/2
  * bits: q(k) after edge r against the source's bit of pass n and input i
  let nerr = 0
  let nbits = 0
  let r = 2
  while r le 12
    let r1 = r + 1
    meas tran tck when v(ck1g75)=$&vth rise=$&r1 > /dev/null
    let k = 0
    while k lt 24
      let hi = k ge 12
      let i = k - 12*hi
      let n = 2*r - 3 + hi
      let p = floor(i/3)
      let ts = 50e-12 + p*$tp/4 + n*$tp + 150e-12
      meas tran xs find v(sd$&i) at=$&ts > /dev/null
      meas tran ys find v(q$&k) at=$&tck > /dev/null
      let nerr = nerr + ((xs gt vth) ne (ys gt vth))
      let nbits = nbits + 1
      let k = k + 1
    end
    let r = r + 1
  end
  echo "bit_errors$sfx = $&nerr"
  echo "bits_checked$sfx = $&nbits"
  * q timing: tra = the number of q between 10 % and 90 % of vdd at each time point
  let tra = 0*time
  let k = 0
  while k lt 24
    let tra = tra + ((v(q$&k) gt 0.1*vsup) and (v(q$&k) lt 0.9*vsup))
    let k = k + 1
  end
  let hmin = 1
  let smin = 1
  let tqmax = 0
  let r = 2
  while r le 12
    let r1 = r + 1
    meas tran ta when v(ck1g75)=$&vth rise=$&r > /dev/null
    meas tran tb when v(ck1g75)=$&vth rise=$&r1 > /dev/null
    meas tran tfirst when tra=0.5 rise=1 from=$&ta to=$&tb > /dev/null
    meas tran tlast when tra=0.5 fall=last from=$&ta to=$&tb > /dev/null
    if (tfirst - ta) lt hmin
      let hmin = tfirst - ta
    end
    if (tb - tlast) lt smin
      let smin = tb - tlast
    end
    if (tlast - ta) gt tqmax
      let tqmax = tlast - ta
    end
    let r = r + 1
  end
  let hm = hmin*1e12
  let sm = smin*1e12
  let tq = tqmax*1e12
  echo "hold_margin_ps$sfx = $&hm"
  echo "setup_margin_ps$sfx = $&sm"
  echo "q_settle_after_ck1g75_ps$sfx = $&tq"
  * the banks' inputs: tri = the number of bn0..bn5, an6..an11 between 10 % and 90 % of vdd
  let tri = 0*time
  let k = 0
  while k lt 6
    let k6 = k + 6
    let tri = tri + ((v(xdut.bn$&k) gt 0.1*vsup) and (v(xdut.bn$&k) lt 0.9*vsup))
    let tri = tri + ((v(xdut.an$&k6) gt 0.1*vsup) and (v(xdut.an$&k6) lt 0.9*vsup))
    let k = k + 1
  end
  let bk = 0
  while bk lt 2
    let sumin = 1
    let homin = 1
    let r = 2
    while r le 12
      if bk eq 0
        meas tran tc when v(xdut.c175)=$&vth rise=$&r > /dev/null
      else
        meas tran tc when v(xdut.c175b)=$&vth rise=$&r > /dev/null
      end
      let tlo = tc - $tp
      let thi = tc + $tp
      meas tran tx when tri=0.5 fall=last from=$&tlo to=$&tc > /dev/null
      meas tran ty when tri=0.5 rise=1 from=$&tc to=$&thi > /dev/null
      if (tc - tx) lt sumin
        let sumin = tc - tx
      end
      if (ty - tc) lt homin
        let homin = ty - tc
      end
      let r = r + 1
    end
    let su = sumin*1e12
    let ho = homin*1e12
    if bk eq 0
      echo "o_setup_ps$sfx = $&su"
      echo "o_hold_ps$sfx = $&ho"
    else
      echo "e_setup_ps$sfx = $&su"
      echo "e_hold_ps$sfx = $&ho"
    end
    let bk = bk + 1
  end
  if run eq 0
    * clock and supply: ck1g75 edge 2 follows ck180's 4th rising edge (edge 1 its 2nd)
    meas tran ta when v(ck1g75)=$&vth rise=2 > /dev/null
    meas tran tb when v(ck1g75)=$&vth rise=12 > /dev/null
    meas tran iavg avg i(Vdut) from=$&ta to=$&tb > /dev/null
    let idd = -iavg*1e6
    meas tran t180 when v(ck180)=$&vth rise=4 > /dev/null
    meas tran tc2 when v(ck1g75)=$&vth fall=2 > /dev/null
    let tdr = (ta - t180)*1e12
    let tdf = (tc2 - t180 - $tp)*1e12
    echo "ck1g75_rise_after_ck180_ps = $&tdr"
    echo "ck1g75_fall_after_ck180_ps = $&tdf"
    echo "supply_current_uA = $&idd"
    * the flops' clocks: the slowest 10-90 % edge of any of them (the 8th rise through 90 % and fall through 10 %,
    * each with the last crossing of the other level within T/2 before it, so that a short pulse is not counted)
    let tedge = 0
    let v10 = 0.1*vsup
    let v90 = 0.9*vsup
    foreach nd c0g c0gb c90g c90gb c180g c180gb c270g c270gb c175 c175b
      meas tran tr90 when v(xdut.$nd)=$&v90 rise=8 > /dev/null
      let tlo = tr90 - $tp/2
      meas tran tr10 when v(xdut.$nd)=$&v10 rise=last from=$&tlo to=$&tr90 > /dev/null
      meas tran tf10 when v(xdut.$nd)=$&v10 fall=8 > /dev/null
      let tlo = tf10 - $tp/2
      meas tran tf90 when v(xdut.$nd)=$&v90 fall=last from=$&tlo to=$&tf10 > /dev/null
      if (tr90 - tr10) gt tedge
        let tedge = tr90 - tr10
      end
      if (tf10 - tf90) gt tedge
        let tedge = tf10 - tf90
      end
    end
    let te = tedge*1e12
    echo "flop_clock_edge_max_ps = $&te"
  end
  let run = run + 1
end
.endc
.end
