#!/usr/bin/env python3
"""Writes benches/tx_ser4to1.sp, the bench of the 4:1 serialiser fed by tx_clkbuf.

Clocks: four quadrature 3.5 GHz sources (15 ps ramps, rail to rail) through 100 ohm into a tx_clkbuf, which makes
the buffered phases ck0..ck270 and the 25 % pulses p0..p3 for the serialiser under test and for four more
tx_ser4to1 (the slice's other driver branches, static words), so that the buffer carries the slice's load.
Source ck0 rises (mid-ramp) at CK0_PS + m T (T = T3.5, edge m); the phases follow 1, 2, 3 UI later.

Data: word 0 = 0110 on d0..d3 from t = 0; word n >= 1 is launched LAUNCH_PS[n % 3] after the source's ck0 edge n-1
(15 ps ramps through 100 ohm). The launch offsets are chosen so that the words change 20..100 ps after the
buffered ck0 at the serialiser's pin at every corner (tx_clkbuf's delay is about 12 to 19 ps); the deck prints the
offsets as measured from the buffered edge. Words 1.. : 1100 (run-in), 1010 x NALT, 0101 x NALT, then NPRBS words of
PRBS7 (x^7 + x^6 + 1, seed 0x7f, the generator of benches/make_tx_ser2to1.py), then 0000, 1111.

Expected: bit i (i = 0, 1, ...) is bit i % 4 of word 1 + i // 4; q carries it from t(ck0, edge 0) + latency + i UI,
qb its complement. Latency: from the buffered ck0 rising edge (the serialiser's pin) to the q rising edge of d0 of
the first 1010 word; qb's latency to its falling edge at the same boundary.

Loads: q by a replica of the first three stages of tx_driver's md0 pre-driver chain (inverters nfin 2, 8, 24, lvt,
with the chain's wire loads), the worst branch; qb by a mu branch's first pre-driver inverter (nfin 1/1) and its
output net's wire. The four load serialisers' q and qb drive the same first-inverter replicas (nfin 1/1 on qb and
on q, 2/2 on q of the md0 one).

Figures: see HEAD below. Run:  python3 benches/make_tx_ser4to1.py [OUT]   (OUT defaults to benches/tx_ser4to1.sp)
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
from tools.junctions import annotate_text  # noqa: E402
from measure.prbs import prbs7  # noqa: E402  (x^7 + x^6 + 1, the lane's PRBS7)
NAME = "tx_ser4to1"
SCRIPT = f"benches/make_{NAME}.py"

F_CK = 3.5e9
T_PS = 1e12 / F_CK                      # 285.714 ps
UI_PS = T_PS / 4                        # 71.4286 ps
CK0_PS = 100.0                          # source ck0 rising mid-ramp at CK0_PS + m T
RAMP_PS = 15.0
LAUNCH_PS = [42.0, 112.0, 77.0]         # word n launched LAUNCH_PS[n % 3] after source ck0 edge n-1
NALT = 2                                # 1010 and 0101 words
NPRBS = 33                              # PRBS7 words: 132 bits, one whole period (127) and more
SEED = 0x7F
PHASES = ["ck0", "ck90", "ck180", "ck270"]
PULSES = ["p0", "p1", "p2", "p3"]
LOAD_WORDS = {"mu0": "1010", "mu1": "1100", "mu2": "0110", "md1": "1001"}  # static words of the four loads



def words():
    w = [[0, 1, 1, 0], [1, 1, 0, 0]] + [[1, 0, 1, 0]] * NALT + [[0, 1, 0, 1]] * NALT
    p = [int(b) for b in prbs7(4 * NPRBS, SEED)]
    w += [p[4 * n:4 * n + 4] for n in range(NPRBS)]
    w += [[0, 0, 0, 0], [1, 1, 1, 1]]
    return w


WORDS = words()
EXPB = [b for w in WORDS[1:] for b in w]          # bit i = word 1 + i // 4, position i % 4
I_ALT0 = 4                                        # first bit of the 1010 words
I_PRBS0 = 4 * (1 + 2 * NALT)                      # first PRBS bit
I_PRBS1 = I_PRBS0 + 4 * NPRBS                     # one past the last PRBS bit
NBITS = len(EXPB) - 4                             # bits checked: all but the last word (1111, the run's end)
T_END_PS = CK0_PS + (len(WORDS) + 1.5) * T_PS
T_RST_PS = CK0_PS + 2.5 * T_PS          # tx_ser2to1's rst falls (mid-ramp) between source ck0 edges 2 and 3


def edge(m):
    return CK0_PS + m * T_PS


HEAD = """\
* tx_ser4to1 bench: the serialiser fed by tx_clkbuf, loaded like the slice, q and qb into the driver's inputs
* {generated}
* Quadrature 3.5 GHz clocks through 100 ohm into tx_clkbuf, which drives the serialiser under test and four more
* tx_ser4to1 (the slice's other branches, static words {loads});
* ck0 and ck180 also drive a running tx_ser2to1 (rst released at {trst:.1f} ps, static data), as in the slice. Data
* through 100 ohm.
* Source ck0 rises (mid-ramp) at {ck0:.1f} ps + m T3.5, ck90/ck180/ck270 1/2/3 UI later; 15 ps ramps, rail to rail.
* Word n (d0..d3) is launched {l0:.0f}/{l1:.0f}/{l2:.0f} ps (by n mod 3) after source ck0 edge n-1, i.e. 20..100 ps after the
* buffered ck0 at the serialiser (printed: launch_after_ck0_min_ps / _max_ps). Words: 0110, 1100 (run-in), 1010 x{na},
* 0101 x{na}, {np} words of PRBS7 (x^7 + x^6 + 1, seed 0x7f: {npb} UI), 0000, 1111.
* Loads: q drives a replica of tx_driver's md0 pre-driver chain's first three stages (inverters nfin 2, 8, 24), qb a
*   mu branch's first pre-driver inverter (nfin 1/1); each with its net's wire.
* Figures:
*   latency_ck0_to_q_d0_ps, latency_ck0_to_qb_d0_ps: buffered ck0 (the cell's pin) rising mid-rail to q rising /
*     qb falling mid-rail at d0 of the first 1010 word (3 UI + tmux);
*   ui_width_min/max/high_mean/low_mean_ps: mid-rail crossing intervals of q in the 1010 and 0101 words;
*   rise_20_80_ps, fall_20_80_ps: q's edges; bit_errors, bits_checked (q), bit_errors_qb: q and qb sampled mid-UI;
*   PRBS section (bits {ip0}..{ip1} and the edge into bit {ip0}): each boundary k where the sent bits k-1 and k differ
*     must show one mid-rail crossing of q in the sent direction within 1/2 UI of its nominal time (else counted in
*     edges_prbs_misplaced); residual = crossing - k UI - mean offset; edge_spread_prbs_ps = its peak to peak
*     (_rise_, _fall_ apart), edge_rise_minus_fall_prbs_ps = mean rising less mean falling residual, the same for
*     qb (edge_spread_prbs_qb_ps); ui_width_prbs_min/max_ps over the single UIs (edges one boundary apart),
*     ui_width_prbs_high_mean_ps / _low_mean_ps = the high (low) runs' total time over their UI count;
*     q_qb_skew_mean_ps / _max_ps: qb crossing less q crossing at the same boundary (mean, largest magnitude);
*     per edge in prbs_edges.txt, per run in prbs_widths.txt;
*   power_uw: the cell's mean vdd current over the PRBS words; clock_load_<pin>_ff: the charge the cell's pin takes
*     in one rising edge over vdd (0 V probes between tx_clkbuf and the cell), clock_power_cv2f_uw their
*     C vdd^2 f; clkbuf_power_uw: tx_clkbuf's own supply (driving all five serialisers).
* Waveforms for review: q_wave.txt (time, v(q), v(qb)) in the run folder.
"""

Q_LOAD = """\
* q: the driver's md0 branch input, a replica of the first three stages of tx_driver's md0 chain (inverters nfin 2,
* 8, 24, lvt, equal P and N) with the chain's {0.15f*wload} on la1..la3, on its own supply
Nl1p la1 q vddl vddl pmos_lvt l=20n nfin=2
Nl1n la1 q 0 0 nmos_lvt l=20n nfin=2
Nl2p la2 la1 vddl vddl pmos_lvt l=20n nfin=8
Nl2n la2 la1 0 0 nmos_lvt l=20n nfin=8
Nl3p la3 la2 vddl vddl pmos_lvt l=20n nfin=24
Nl3n la3 la2 0 0 nmos_lvt l=20n nfin=24
Cla1 la1 0 {0.15f*wload}
Cla2 la2 0 {0.15f*wload}
Cla3 la3 0 {0.15f*wload}
* qb: a mu branch's first pre-driver inverter (nfin 1/1) and its output's wire
Nlbp lb1 qb vddl vddl pmos_lvt l=20n nfin=1
Nlbn lb1 qb 0 0 nmos_lvt l=20n nfin=1
Clb1 lb1 0 {0.15f*wload}
"""

INV_LOAD = """\
N{n}p {y} {a} vddl vddl pmos_lvt l=20n nfin={f}
N{n}n {y} {a} 0 0 nmos_lvt l=20n nfin={f}
C{n} {y} 0 {{0.15f*wload}}
"""

SAMPLE = """\
meas tran vs find v(q) at={ts:.2f}p >> meas_detail.txt
meas tran vsb find v(qb) at={ts:.2f}p >> meas_detail.txt
if (vs gt vhalf) ne {b}
  let errs = errs + 1
end
if (vsb gt vhalf) eq {b}
  let errsb = errsb + 1
end
"""


def pwl(bits, times):
    v = lambda b: "{vdd}" if b else "{0}"
    pts = [f"0.00p {v(bits[0])}"]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            pts.append(f"{times[n] - RAMP_PS / 2:.2f}p {v(bits[n - 1])}")
            pts.append(f"{times[n] + RAMP_PS / 2:.2f}p {v(bits[n])}")
    return "pwl(" + " ".join(pts) + ")"


def wrap(tokens, width=118):
    lines, cur = [], ""
    for t in tokens:
        if cur and len(cur) + 1 + len(t) > width:
            lines.append(cur)
            cur = "+ " + t
        else:
            cur = f"{cur} {t}" if cur else t
    lines.append(cur)
    return "\n".join(lines) + "\n"


def edges_prbs():
    """(k, rising) of every boundary k in [I_PRBS0, I_PRBS1) where the sent bit changes."""
    return [(k, EXPB[k]) for k in range(I_PRBS0, I_PRBS1) if EXPB[k] != EXPB[k - 1]]


def deck():
    out = [HEAD.format(generated=f"generated by {SCRIPT}; do not edit by hand; rerun: python3 {SCRIPT}",
                       loads=", ".join(f"{b} {w}" for b, w in LOAD_WORDS.items()), ck0=CK0_PS,
                       l0=LAUNCH_PS[0], l1=LAUNCH_PS[1], l2=LAUNCH_PS[2], na=NALT, np=NPRBS, npb=4 * NPRBS,
                       ip0=I_PRBS0, ip1=I_PRBS1 - 1, trst=T_RST_PS)]
    out.append("Vdd vdd 0 {vdd}\nVtck vtck 0 {vdd}\nVddl vddl 0 {vdd}\n")
    for k, ph in enumerate(PHASES):
        t_mid = CK0_PS + k * UI_PS
        t0 = (t_mid - RAMP_PS / 2) % T_PS
        out.append(f"Vs{ph} s{ph} 0 pulse(0 {{vdd}} {t0:.3f}p {RAMP_PS:.1f}p {RAMP_PS:.1f}p "
                   f"{T_PS / 2 - RAMP_PS:.3f}p {T_PS:.3f}p)\nRs{ph} s{ph} i{ph} {{100*rscale}}\n")
    launch = [0.0] + [edge(n - 1) + LAUNCH_PS[n % 3] for n in range(1, len(WORDS))]
    for j in range(4):
        out.append(f"Vsd{j} sd{j} 0 {pwl([w[j] for w in WORDS], launch)}\nRsd{j} sd{j} d{j} {{100*rscale}}\n")
    out.append("* tx_clkbuf on its own supply vtck; its outputs drive the five serialisers\n")
    out.append(wrap(["xtck"] + [f"i{p}" for p in PHASES] + PHASES + PULSES + ["vtck", "0", "tx_clkbuf"]))
    out.append("* 0 V current probes between tx_clkbuf's outputs and the cell's pins (for the pins' load only)\n")
    for n in PHASES + PULSES:
        out.append(f"Vm{n} {n} u{n} 0\n")
    out.append(wrap(["xdut", "d0", "d1", "d2", "d3"] + [f"u{n}" for n in PHASES + PULSES] + ["q", "qb", "vdd", "0",
                                                                                             "tx_ser4to1"]))
    out.append(Q_LOAD)
    out.append("* the four other branches' serialisers on vddl, static words, q and qb into first-inverter "
               "replicas\n")
    for b, w in LOAD_WORDS.items():
        d = ["vddl" if c == "1" else "0" for c in w]
        out.append(wrap([f"xl{b}"] + d + PHASES + PULSES + [f"q{b}", f"qb{b}", "vddl", "0", "tx_ser4to1"]))
        out.append(INV_LOAD.format(n=f"lq{b}", a=f"q{b}", y=f"yq{b}", f=2 if b == "md0" else 1))
        out.append(INV_LOAD.format(n=f"lb{b}", a=f"qb{b}", y=f"yb{b}", f=1))
    out.append("* tx_ser2to1 on ck0 and ck180, as in the slice: running (rst released between ck0 edges 2 and 3), data "
               "pins static\n* and alternating, on vddl\n")
    out.append(f"Vsrst srst 0 pwl(0 {{vdd}} {T_RST_PS - RAMP_PS / 2:.2f}p {{vdd}} {T_RST_PS + RAMP_PS / 2:.2f}p 0)\n"
               "Rsrst srst rst {100*rscale}\n")
    out.append(wrap(["xs2"] + ["vddl" if j % 2 == 0 else "0" for j in range(16)] + ["ck0", "ck180"]
                    + [f"s2q{j}" for j in range(8)] + ["s2h", "rst", "vddl", "0", "tx_ser2to1"]))

    c = [".control\n", f"tran 0.5p {T_END_PS:.1f}p\n",
         "meas tran vddv avg v(vdd) from=10p to=50p >> meas_detail.txt\n",
         "let vhalf = vddv/2\nlet v20 = 0.2*vddv\nlet v80 = 0.8*vddv\n",
         f"let uis = {UI_PS:.6f}e-12\n"]
    # buffered ck0 edge 1 (its crossing), the reference of the latency and of the bit grid
    c.append(f"meas tran tck1 when v(ck0)=$&vhalf rise=1 td={edge(1) - 20:.2f}p >> meas_detail.txt\n"
             f"let tck0 = tck1 - {T_PS:.4f}e-12\n")
    # launches against the buffered ck0: for words 2..7 (the three offsets twice), the first data pin that changes,
    # its mid-rail crossing less the buffered ck0 edge it follows
    c.append("let lmin = 1\nlet lmax = -1\n")
    for n in range(2, 2 + 6):
        for j in range(4):
            if WORDS[n][j] != WORDS[n - 1][j]:
                c.append(f"meas tran tl when v(d{j})=$&vhalf cross=1 td={edge(n - 1) + 5:.2f}p >> meas_detail.txt\n"
                         f"let dl = tl - tck0 - {n - 1}*{T_PS:.4f}e-12\nlet lmin = min(lmin, dl)\n"
                         "let lmax = max(lmax, dl)\n")
                break
    c.append('let a = lmin*1e12\necho "launch_after_ck0_min_ps = $&a"\nlet a = lmax*1e12\n'
             'echo "launch_after_ck0_max_ps = $&a"\n')
    # latency: the first 1010 word is word 2, launched after edge 1; its d0 follows word 1's d3 = 0
    t_nom = edge(1) + 3 * UI_PS
    c.append(f"meas tran tq when v(q)=$&vhalf rise=1 td={t_nom:.2f}p >> meas_detail.txt\n"
             f"meas tran tqb when v(qb)=$&vhalf fall=1 td={t_nom:.2f}p >> meas_detail.txt\n"
             "let tlat0 = tq - tck1\nlet a = tlat0*1e12\necho \"latency_ck0_to_q_d0_ps = $&a\"\n"
             "let a = (tqb - tck1)*1e12\necho \"latency_ck0_to_qb_d0_ps = $&a\"\n"
             "let tb0 = tck0 + tlat0\n")
    # 1010 words, then 0101 words: every crossing interval inside each section (the 2 UI low between the two
    # sections is not a UI)
    c.append("let pwmin = 1\nlet pwmax = 0\nlet nhi = 0\nlet shi = 0\nlet nlo = 0\nlet slo = 0\n")
    for i0 in (I_ALT0, I_ALT0 + 4 * NALT):
        i1 = i0 + 4 * NALT
        ncross = sum(EXPB[i] != EXPB[i - 1] for i in range(i0, i1)) + 1
        c.append(f"let tsa = tb0 + {i0 - 0.5}*uis\nlet tsb = tb0 + {i1 - 0.5}*uis\n")
        c.append("""\
let n = 1
let tprev = 0
while n le NCROSS
  let tc = 1
  meas tran tc when v(q)=$&vhalf cross=$&n td=$&tsa >> meas_detail.txt
  if tc lt tsb
    if n gt 1
      let pw = tc - tprev
      let pwmin = min(pwmin, pw)
      let pwmax = max(pwmax, pw)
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
""".replace("NCROSS", str(ncross)))
    c.append("""\
let a = pwmin*1e12
echo "ui_width_min_ps = $&a"
let a = pwmax*1e12
echo "ui_width_max_ps = $&a"
let a = shi/nhi*1e12
echo "ui_width_high_mean_ps = $&a"
let a = slo/nlo*1e12
echo "ui_width_low_mean_ps = $&a"
""")
    td_rf = edge(2) + 3 * UI_PS
    c.append(f"meas tran trise trig v(q) val=$&v20 rise=1 td={td_rf:.2f}p targ v(q) val=$&v80 rise=1 td={td_rf:.2f}p"
             " >> meas_detail.txt\n"
             f"meas tran tfall trig v(q) val=$&v80 fall=1 td={td_rf:.2f}p targ v(q) val=$&v20 fall=1 td={td_rf:.2f}p"
             " >> meas_detail.txt\n"
             'let a = trise*1e12\necho "rise_20_80_ps = $&a"\nlet a = tfall*1e12\necho "fall_20_80_ps = $&a"\n')
    # bits: q and qb sampled at mid-UI
    c.append("let errs = 0\nlet errsb = 0\n")
    for i in range(NBITS):
        c.append(f"let ts = tb0 + {i + 0.5}*uis\n"
                 "meas tran vs find v(q) at=$&ts >> meas_detail.txt\n"
                 "meas tran vsb find v(qb) at=$&ts >> meas_detail.txt\n"
                 f"let bv = vs gt vhalf\nif bv ne {EXPB[i]}\n  let errs = errs + 1\nend\n"
                 f"let bv = vsb gt vhalf\nif bv eq {EXPB[i]}\n  let errsb = errsb + 1\nend\n")
    c.append(f'echo "bit_errors = $&errs"\necho "bits_checked = {NBITS}"\necho "bit_errors_qb = $&errsb"\n')
    # PRBS edges of q and qb
    ed = edges_prbs()
    ks = " ".join(str(k) for k, _ in ed)
    ups = " ".join(str(u) for _, u in ed)
    c.append(f"compose kx values {ks}\ncompose ux values {ups}\nlet nexp = {len(ed)}\n")
    c.append(f"let tpa = tb0 + {I_PRBS0 - 0.5}*uis\nlet tpb = tb0 + {I_PRBS1 - 0.5}*uis\n")
    c.append("""\
let nbad = 0
let txq = vector(nexp)*0
let txb = vector(nexp)*0
let sig = 0
while sig lt 2
  let nedg = 0
  let n = 1
  while n le nexp + 1
    let tc = 1
    if sig eq 0
      meas tran tc when v(q)=$&vhalf cross=$&n td=$&tpa >> meas_detail.txt
    else
      meas tran tc when v(qb)=$&vhalf cross=$&n td=$&tpa >> meas_detail.txt
    end
    if tc lt tpb
      if nedg lt nexp
        let kk = kx[nedg]
        if sig eq 0
          let tq = tc + 0.25*uis
          meas tran vaft find v(q) at=$&tq >> meas_detail.txt
          let up = vaft gt vhalf
          if up ne ux[nedg]
            let nbad = nbad + 1
          end
          let txq[nedg] = tc
        else
          let tq = tc + 0.25*uis
          meas tran vaft find v(qb) at=$&tq >> meas_detail.txt
          let up = vaft gt vhalf
          if up eq ux[nedg]
            let nbad = nbad + 1
          end
          let txb[nedg] = tc
        end
        if abs(tc - tb0 - kk*uis) gt 0.5*uis
          let nbad = nbad + 1
        end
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
  let sig = sig + 1
end
echo "edges_prbs_measured = $&nexp"
echo "edges_prbs_misplaced = $&nbad"
let rq = txq - kx*uis
let rq = rq - mean(rq)
let rb = txb - kx*uis
let rb = rb - mean(rb)
let emin = 1
let emax = -1
let ermin = 1
let ermax = -1
let efmin = 1
let efmax = -1
let bmin = 1
let bmax = -1
let nr = 0
let sr = 0
let nf = 0
let sf = 0
let nbr = 0
let sbr = 0
let nbf = 0
let sbf = 0
let swmin = 1
let swmax = 0
let thi = 0
let uhi = 0
let tlo = 0
let ulo = 0
let skmax = 0
let sks = 0
echo "k rising t_q_ps residual_q_ps t_qb_ps residual_qb_ps" > prbs_edges.txt
echo "k_from k_to ui width_ps high" > prbs_widths.txt
let j = 0
while j < nexp
  let ej = rq[j]
  let eb = rb[j]
  let emin = min(emin, ej)
  let emax = max(emax, ej)
  let bmin = min(bmin, eb)
  let bmax = max(bmax, eb)
  let sk = txb[j] - txq[j]
  let sks = sks + sk
  let skmax = max(skmax, abs(sk))
  if ux[j] gt 0.5
    let ermin = min(ermin, ej)
    let ermax = max(ermax, ej)
    let nr = nr + 1
    let sr = sr + ej
    let nbf = nbf + 1
    let sbf = sbf + eb
  else
    let efmin = min(efmin, ej)
    let efmax = max(efmax, ej)
    let nf = nf + 1
    let sf = sf + ej
    let nbr = nbr + 1
    let sbr = sbr + eb
  end
  let kk = kx[j]
  let uu = ux[j]
  let a1 = txq[j]*1e12
  let a2 = ej*1e12
  let a3 = txb[j]*1e12
  let a4 = eb*1e12
  echo "$&kk $&uu $&a1 $&a2 $&a3 $&a4" >> prbs_edges.txt
  if j gt 0
    let kp = kx[j-1]
    let nui = kk - kp
    let w = txq[j] - txq[j-1]
    let hi = ux[j-1]
    let w_ps = w*1e12
    echo "$&kp $&kk $&nui $&w_ps $&hi" >> prbs_widths.txt
    if nui eq 1
      let swmin = min(swmin, w)
      let swmax = max(swmax, w)
    end
    if hi gt 0.5
      let thi = thi + w
      let uhi = uhi + nui
    else
      let tlo = tlo + w
      let ulo = ulo + nui
    end
  end
  let j = j + 1
end
let a = swmin*1e12
echo "ui_width_prbs_min_ps = $&a"
let a = swmax*1e12
echo "ui_width_prbs_max_ps = $&a"
let a = thi/uhi*1e12
echo "ui_width_prbs_high_mean_ps = $&a"
let a = tlo/ulo*1e12
echo "ui_width_prbs_low_mean_ps = $&a"
let a = (emax - emin)*1e12
echo "edge_spread_prbs_ps = $&a"
let a = (ermax - ermin)*1e12
echo "edge_spread_prbs_rise_ps = $&a"
let a = (efmax - efmin)*1e12
echo "edge_spread_prbs_fall_ps = $&a"
let a = (sr/nr - sf/nf)*1e12
echo "edge_rise_minus_fall_prbs_ps = $&a"
let a = (bmax - bmin)*1e12
echo "edge_spread_prbs_qb_ps = $&a"
let a = (sbr/nbr - sbf/nbf)*1e12
echo "edge_rise_minus_fall_prbs_qb_ps = $&a"
let a = sks/nexp*1e12
echo "q_qb_skew_mean_ps = $&a"
let a = skmax*1e12
echo "q_qb_skew_max_ps = $&a"
""")
    # power over the PRBS words (whole periods)
    p0 = edge(1 + 2 * NALT + 1)
    p1 = p0 + NPRBS * T_PS
    c.append(f"meas tran iavg avg i(vdd) from={p0:.1f}p to={p1:.1f}p >> meas_detail.txt\n"
             'let a = -iavg*vddv*1e6\necho "power_uw = $&a"\n'
             f"meas tran itck avg i(vtck) from={p0:.1f}p to={p1:.1f}p >> meas_detail.txt\n"
             'let a = -itck*vddv*1e6\necho "clkbuf_power_uw = $&a"\n')
    # pin loads: charge into each pin over one of its rising edges (edge 3 of ck0; each pin's own rising edge)
    c.append("let cks = 0\n")
    for k, n in enumerate(PHASES + PULSES):
        # ck(k) rises at k UI after source ck0 edge 3, p(k) with it; the window holds the buffered edge (12 to 19 ps
        # after the source's mid-ramp) or the pulse's (29 to 47 ps) and ends before the falling edge (2 UI or 1 UI
        # later)
        t_mid = edge(3) + (k % 4) * UI_PS
        t_a, t_b = (t_mid - 5, t_mid + 55) if k < 4 else (t_mid, t_mid + 65)
        c.append(f"meas tran qc integ i(vm{n}) from={t_a:.2f}p to={t_b:.2f}p >> meas_detail.txt\n"
                 f"let c_ff = qc/vddv*1e15\necho \"clock_load_{n}_ff = $&c_ff\"\nlet cks = cks + c_ff\n")
    c.append(f"let a = cks*1e-15*vddv*vddv*{F_CK:e}*1e6\necho \"clock_power_cv2f_uw = $&a\"\n")
    c.append("wrdata q_wave.txt v(q) v(qb)\n.endc\n.end\n")
    out.extend(c)
    return annotate_text("".join(out), title=True)


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(HERE, f"{NAME}.sp")
    with open(path, "w") as f:
        f.write(deck())


if __name__ == "__main__":
    main()
