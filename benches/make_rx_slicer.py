#!/usr/bin/env python3
"""Writes benches/rx_slicer.sp, the bench of the StrongARM slicer.

Clock: 3.5 GHz, T = 285.714 ps (as the clock source writes it), rising ramp k starting at 100 ps + k T. Each input
is a pair of PWL sources about the common mode, +d/2 on the p side and -d/2 on the n side; the differential value
d(k) for the decision at edge k is applied half a period before that edge (a 20 ps ramp) and held across it.

Slicer 1 (references equal), d(k) in mV:
    k = 0-7     +20, -20 alternating              clock-to-q (k = 4-7), energy and supply current (k = 4-7)
    k = 8-21    +m, -m for m = 10, 5, 2, 1, 0.5, 0.25, 0.1
                                                  sensitivity: the smallest m down to which every pair is right
    k = 22      -20
    k = 23-43   -2 + 0.2 i, i = 0..20             up ramp
    k = 44      +20
    k = 45-65   the up ramp negated (+2 down to -2)
    k = 66-84   0
    offset = mean of the up and down ramps' flip points, hysteresis = up flip point minus down flip point.
Slicer 2 (refp - refn = +80 mV), d(k) in mV:
    k = 0-1     0
    k = 2-42    40 + 2 i, i = 0..40               up ramp
    k = 43      +160
    k = 44-84   120 - 2 i, i = 0..40              down ramp
    threshold_at_80mv_ref_mv = mean of the two flip points.
q is read half a period after each edge, from the transient linearised at 1 ps (index = time in ps).

Run:  python3 benches/make_rx_slicer.py [OUT]     (OUT defaults to benches/rx_slicer.sp)
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
from tools.junctions import annotate_text  # noqa: E402
NAME = "rx_slicer"
SCRIPT = f"benches/make_{NAME}.py"

T_PS = 285.714                          # 3.5 GHz
CK0_PS = 100.0                          # clock rising ramp k starts at CK0_PS + k T
HALF_PS = 142.857                       # half a period
IN_RAMP_PS = 20.0                       # input ramps
NCYC = 85                               # decisions k = 0..84
PTS_A_LINE = 6                          # PWL points a continuation line
SENS_MV = (10.0, 5.0, 2.0, 1.0, 0.5, 0.25, 0.1)     # slicer 1's pair magnitudes on k = 8-21, in order
K_SENS = 8
K_UP, K_DN, N_RAMP = 23, 45, 21                     # slicer 1's ramps: first k of each, points a ramp
K_UP2, K_DN2, N_RAMP2 = 2, 44, 41                   # slicer 2's ramps


def edge(k):
    """Start (ps) of clock rising ramp k."""
    return CK0_PS + k * T_PS


def slicer1_mv():
    """Slicer 1's differential input d(k), mV, k = 0..84 (the table of the docstring)."""
    d = []
    d += [20.0 if k % 2 == 0 else -20.0 for k in range(8)]
    for m in SENS_MV:
        d += [m, -m]
    up = [-2 + 0.2 * i for i in range(N_RAMP)]
    d += [-20.0] + up + [20.0] + [-v for v in up]
    d += [0.0] * (NCYC - len(d))
    return d


def slicer2_mv():
    """Slicer 2's differential input d(k), mV, k = 0..84."""
    return [0.0, 0.0] + [40 + 2 * i for i in range(N_RAMP2)] + [160.0] + [120 - 2 * i for i in range(N_RAMP2)]


def pwl(name, node, half_mv):
    """PWL source about cmi: half_mv[k] from half a period before edge k (20 ps ramp), six points a line."""
    pts = [(0.0, half_mv[0])]
    for k in range(1, NCYC):
        t = edge(k - 1) + HALF_PS
        pts += [(t, half_mv[k - 1]), (t + IN_RAMP_PS, half_mv[k])]
    txt = [f"{t:.3f}p {v:.4f}m" for t, v in pts]
    lines = ["+ " + " ".join(txt[i:i + PTS_A_LINE]) for i in range(0, len(txt), PTS_A_LINE)]
    return f"{name} {node} cmi pwl(\n" + "\n".join(lines) + ")\n"


def sample(k):
    """Index of the linearised (1 ps) transient half a period after edge k."""
    return round(edge(k) + HALF_PS)


HEAD = """\
rx_slicer bench: PMOS-input StrongARM with SR latch, 3.5 GHz clock
* {generated}
* inputs: CTLE-like source (1 kohm, 6 fF) at common mode 0.141*rscale V (the CTLE output CM follows rscale);
* references: DAC-like source (36 kohm, 30 fF) at 0.2*vdd V (the DAC CM follows vdd)
* signoff supplies models, .temp, .param vdd rscale cscale wload and the rx_slicer netlist.
* Clock: 3.5 GHz (285.714 ps), 0 to vdd, 15 ps ramps, through 100 ohm; first rising edge at 100 ps. The inputs
* change half a period before each rising edge (20 ps ramps) and hold across it. Differential input of xdut per
* cycle k (decision at edge k): k = 0-7: +-20 mV alternating (clock-to-q on k = 4-7, the worse of q rising and
* falling; energy over the same four cycles); k = 8-21: +-10, 5, 2, 1, 0.5, 0.25, 0.1 mV pairs (sensitivity: the
* smallest magnitude down to which every pair is decided right, q sampled half a period after the edge);
* k = 22: -20 mV, k = 23-43: ramp -2 to +2 mV in 0.2 mV steps; k = 44: +20 mV, k = 45-65: ramp +2 to -2 mV
* (offset = mean of the two flip points, hysteresis = their difference). xdut2 has refp - refn = +80 mV and its
* input ramps 40 to 120 mV and back in 2 mV steps (k = 2-42 and 44-84): the effective threshold it prints shows
* the threshold gain when the reference CM (0.2 vdd) and the signal CM (0.141 rscale V) differ.
* Loads: a flop input (inverter pmos nfin=2 / nmos nfin=2) on q and qb.
vdd vdd 0 {{vdd}}
vclk ckg 0 pulse(0 {{vdd}} {ck0:.3f}p 15p 15p {pw:.3f}p {per:.3f}p)
Rclk ckg clk 100
vcmi cmi 0 {{0.141*rscale}}
"""

MID = """\
Rip ipg inp 1k
Rin ing inn 1k
Cip inp 0 6f
Cin inn 0 6f
vcmr cmr 0 {0.2*vdd}
Rrp cmr refp 36k
Rrn cmr refn 36k
Crp refp 0 30f
Crn refn 0 30f
xdut inp inn refp refn clk q qb vdd 0 rx_slicer
* second slicer: references at +80 mV (refp - refn), inputs ramped across 80 mV
vdd2 vdd2 0 {vdd}
"""

TAIL = """\
Rip2 ipg2 inp2 1k
Rin2 ing2 inn2 1k
Cip2 inp2 0 6f
Cin2 inn2 0 6f
vrp2 rpg2 cmr 40m
vrn2 rng2 cmr -40m
Rrp2 rpg2 refp2 36k
Rrn2 rng2 refn2 36k
Crp2 refp2 0 30f
Crn2 refn2 0 30f
xdut2 inp2 inn2 refp2 refn2 clk q2 qb2 vdd2 0 rx_slicer
Nlq3 lq2 q2 vdd2 vdd2 pmos_slvt l=20n nfin=2
Nlq4 lq2 q2 0 0 nmos_slvt l=20n nfin=2
Nlb3 lb2 qb2 vdd2 vdd2 pmos_slvt l=20n nfin=2
Nlb4 lb2 qb2 0 0 nmos_slvt l=20n nfin=2
* next stage: a flop input on each output (inverter pmos nfin=2 / nmos nfin=2)
Nlq1 lq q vdd vdd pmos_slvt l=20n nfin=2
Nlq2 lq q 0 0 nmos_slvt l=20n nfin=2
Nlb1 lb qb vdd vdd pmos_slvt l=20n nfin=2
Nlb2 lb qb 0 0 nmos_slvt l=20n nfin=2
"""

FLIP = """\
let {v}{k} = v({q})[{idx}]
if ({flag} lt 0) and ({v}{k} {cmp} vh)
 let {flag} = {i}
end
"""


def control():
    out = [f".tran 1p {edge(NCYC):.1f}p 0 1p\n", ".control\n", "set noaskquit\n", "run\n",
           "let vdv = v(vdd)[1]\n", "let vh = vdv/2\n", "\n"]
    # clock-to-q on k = 4-7 (q rises on an even k, falls on an odd one), from 5 ps before each clock ramp
    for k in range(4, 8):
        f = edge(k) - 5.0
        rf = "rise" if k % 2 == 0 else "fall"
        out.append(f"meas tran tc{k} trig v(clk) val=$&vh rise=1 from={f:.3f}p targ v(q) val=$&vh {rf}=1 "
                   f"from={f:.3f}p\n")
    out.append("let c2q = tc4\n")
    for k in range(5, 8):
        out.append(f"if tc{k} gt c2q\n let c2q = tc{k}\nend\n")
    out.append('let c2q = c2q*1e12\necho "clock_to_q_ps = $&c2q" ; \n')
    out.append(f"meas tran qdd integ i(vdd) from={edge(4):.3f}p to={edge(8):.3f}p\n")
    out.append(f"let efj = -qdd*vdv/4*1e15\nlet iua = -qdd/(4*{T_PS:g}e-12)*1e6\n"
               'echo "energy_per_decision_fj = $&efj"\necho "supply_current_ua = $&iua"\n')
    out.append("linearize v(q) v(q2) v(vdd)\nlet vh = v(vdd)[1]/2\n")
    # sensitivity
    out.append("let sens = 1\nlet okall = 1\n")
    for p, m in enumerate(SENS_MV):
        for k, want in ((K_SENS + 2 * p, 1), (K_SENS + 2 * p + 1, 0)):
            out.append(f"let qs{k} = v(q)[{sample(k)}]\nif (qs{k} gt vh) ne {want}\n let okall = 0\nend\n")
        out.append(f"if okall\n let sens = {m}\nend\n")
    out.append('echo "sensitivity_mv = $&sens"\n')
    # offset and hysteresis: first high on the up ramp, first low on the down ramp
    out.append("let kup = -1\nlet kdn = -1\n")
    for i in range(N_RAMP):
        out.append(FLIP.format(v="qu", k=K_UP + i, q="q", idx=sample(K_UP + i), flag="kup", cmp="gt", i=i))
        out.append(FLIP.format(v="qd", k=K_DN + i, q="q", idx=sample(K_DN + i), flag="kdn", cmp="lt", i=i))
    out.append("let vup = -2 + 0.2*kup\nlet vdn = 2 - 0.2*kdn\nlet offs = (vup + vdn)/2\nlet hyst = vup - vdn\n"
               'echo "offset_mv = $&offs"\necho "hysteresis_mv = $&hyst"\n')
    # threshold of slicer 2
    out.append("let kup2 = -1\nlet kdn2 = -1\n")
    for i in range(N_RAMP2):
        out.append(FLIP.format(v="qv", k=K_UP2 + i, q="q2", idx=sample(K_UP2 + i), flag="kup2", cmp="gt", i=i))
        out.append(FLIP.format(v="qw", k=K_DN2 + i, q="q2", idx=sample(K_DN2 + i), flag="kdn2", cmp="lt", i=i))
    out.append("let thr80 = ((40 + 2*kup2) + (120 - 2*kdn2))/2\n")
    out.append('echo "threshold_at_80mv_ref_mv = $&thr80"\n')
    out.append(".endc\n.end\n")
    return "".join(out)


def deck():
    d1, d2 = slicer1_mv(), slicer2_mv()
    out = [HEAD.format(generated=f"generated by {SCRIPT}; do not edit by hand; rerun: python3 {SCRIPT}",
                       ck0=CK0_PS, pw=HALF_PS - 15.0, per=T_PS)]
    out.append(pwl("vip", "ipg", [v / 2 for v in d1]))
    out.append(pwl("vin", "ing", [-v / 2 for v in d1]))
    out.append(MID)
    out.append(pwl("vip2", "ipg2", [v / 2 for v in d2]))
    out.append(pwl("vin2", "ing2", [-v / 2 for v in d2]))
    out.append(TAIL)
    out.append(control())
    # junction areas and perimeters on every transistor line (tools/junctions.py, the rule of docs/interfaces.md)
    return annotate_text("".join(out), title=True)


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(HERE, f"{NAME}.sp")
    with open(path, "w") as f:
        f.write(deck())


if __name__ == "__main__":
    main()
