#!/usr/bin/env python3
"""Writes benches/rx_slicer.sp, the bench of the StrongARM slicer with its offset trim.

Clock: 3.5 GHz, T = 285.714 ps (as the clock source writes it), rising ramp k starting at 100 ps + k T. Each input
is a pair of PWL sources about the common mode, +d/2 on the p side and -d/2 on the n side; the differential value
d(k) for the decision at edge k is applied half a period before that edge (a 20 ps ramp) and held across it. Every
slicer's references come through the DAC's output impedance (R_DAC, C_DAC below); every slicer but the trim
slicers sits at trim code TRIM_TIE (32: zero trim, and the logic's start code).

Slicer 1 (xdut, references equal), d(k) in mV:
    k = 0-7     +20, -20 alternating              clock-to-q (k = 4-7), energy and supply current (k = 4-7)
    k = 8-21    +m, -m for m = 10, 5, 2, 1, 0.5, 0.25, 0.1
                                                  sensitivity: the smallest m down to which every pair is right
    k = 22      -20
    k = 23-43   -2 + 0.2 i, i = 0..20             up ramp
    k = 44      +20
    k = 45-65   the up ramp negated (+2 down to -2)
    offset = mean of the up ramp's first 1 and the down ramp's first 0; hysteresis = (up flip) - (down flip) less
    one ramp step (0 for a slicer without memory, to within a step).
Slicer 2 (xdut2, refp - refn = +80 mV): k = 2-42 up 40 to 120 mV in 2 mV, k = 43 +160, k = 44-84 down 120 to 40;
    threshold_at_80mv_ref_mv = mean of the two flip points.
Slicers 3 and 4 (xdm, xdp; references equal), the opposite-decision case: for i = 0..60, decision 2i is -20 mV
    (xdm) or +20 mV (xdp) and decision 2i + 1 is x_i = -1.2 + 0.04 i mV. Each one's threshold is its first x decided
    1 less half a step; memory_shift_mv = (threshold after a + decision) - (threshold after a - decision), and
    opposite_decision_smallest_mv the smallest m on that grid for which +m after -20 gives 1 and -m after +20 gives 0.
Trim slicers (xt<c>, references equal) at codes TRIM_TRY: k = 0 -200 mV, k = 1..91 a staircase of 1 mV steps over
    (c - 31.5) TRIM_GUESS_MV +- 45 mV (the window holds the flip at every corner: codes 0 and 63 flip at -98.6 and
    +94.6 mV at ss, -66.6 and +63.6 at ff). Flip = first input decided 1 less half a step; trim_step_mv = the least-squares
    slope of flip against code, trim_inl_mv = the worst deviation from that line, trim_range_low_mv /
    trim_range_high_mv = the flips at codes 0 and 63.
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
NCYC = 122                              # decisions k = 0..121
PTS_A_LINE = 6                          # PWL points a continuation line
SENS_MV = (10.0, 5.0, 2.0, 1.0, 0.5, 0.25, 0.1)     # slicer 1's pair magnitudes on k = 8-21, in order
K_SENS = 8
K_UP, K_DN, N_RAMP, RAMP_STEP = 23, 45, 21, 0.2     # slicer 1's ramps: first k of each, points a ramp, mV a step
K_UP2, K_DN2, N_RAMP2 = 2, 44, 41                   # slicer 2's ramps
MEM_X0, MEM_STEP, N_MEM, MEM_BIG = -1.2, 0.04, 61, 20.0   # slicers 3 and 4: the small inputs after +-20 mV
TRIM_TIE = 32                           # the trim code of slicers 1 to 4: zero trim (the logic's start code)
TRIM_TRY = (0, 16, 31, 32, 48, 63)      # the trim slicers' codes
TRIM_GUESS_MV = 2.7                     # the window's centre a code (ss 3.0, tt 2.4, ff 1.9 mV a code)
TRIM_HALF_MV, TRIM_STEP_MV = 45, 1.0    # the window: centre +- 45 mV in 1 mV steps (91 decisions)
# The DAC's output impedance (cells/rx_refdac.sp: the Thevenin resistance of an output, 45.6 kohm, and its output
# capacitor, 82 fF, each with the corner's spread).
R_DAC = "45.6k"
C_DAC = "82f"


def edge(k):
    """Start (ps) of clock rising ramp k."""
    return CK0_PS + k * T_PS


def pad(d, fill=0.0):
    return d + [fill] * (NCYC - len(d))


def slicer1_mv():
    """Slicer 1's differential input d(k), mV, k = 0..NCYC-1 (the table of the docstring)."""
    d = []
    d += [20.0 if k % 2 == 0 else -20.0 for k in range(8)]
    for m in SENS_MV:
        d += [m, -m]
    up = [-2 + RAMP_STEP * i for i in range(N_RAMP)]
    d += [-20.0] + up + [20.0] + [-v for v in up]
    return pad(d)


def slicer2_mv():
    """Slicer 2's differential input d(k), mV."""
    return pad([0.0, 0.0] + [40 + 2 * i for i in range(N_RAMP2)] + [160.0] + [120 - 2 * i for i in range(N_RAMP2)])


def mem_x():
    """The small inputs of slicers 3 and 4, mV, in order."""
    return [MEM_X0 + MEM_STEP * i for i in range(N_MEM)]


def memory_mv(sign):
    """Slicer 3 (sign -1) or 4 (+1): sign*20 mV, then x_i, for each i."""
    d = []
    for x in mem_x():
        d += [sign * MEM_BIG, x]
    return pad(d)


def trim_x(code):
    """The staircase of the trim slicer at code, mV."""
    c0 = (code - 31.5) * TRIM_GUESS_MV
    n = int(round(2 * TRIM_HALF_MV / TRIM_STEP_MV)) + 1
    return [round(c0 - TRIM_HALF_MV + TRIM_STEP_MV * i, 4) for i in range(n)]


def trim_mv(code):
    x = trim_x(code)
    return pad([-200.0] + x, x[-1])


def bits(tag):
    """The trim pins' nodes of slicer tag, tr0 first."""
    return " ".join(f"tr{tag}_{k}" for k in range(6))


def trim_lines(tag, code):
    """Slicer tag's own six trim lines at code: each through 5 kohm (a logic output) to vdd (a 1) or 0 V (a 0)."""
    return [f"Rtr{tag}_{k} {'trhi' if (code >> k) & 1 else '0'} tr{tag}_{k} {{5k*rscale}}" for k in range(6)]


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
rx_slicer bench: PMOS-input StrongARM with offset trim and SR latch, 3.5 GHz clock
* {generated}
* inputs: CTLE-like source (1 kohm, 6 fF) at common mode 0.141*rscale V (the CTLE output CM follows rscale);
* references: the DAC's output impedance ({rdac} and {cdac}, params R_DAC and C_DAC of the generator) at 0.2*vdd V
* (the DAC CM follows vdd). Trim pins: each slicer's own six lines tr<slicer>_<k>, each through 5 kohm (a logic
* output) to vdd or 0 V; slicers 1 to 4 at code {tie}, the trim slicers at codes {tries}.
* signoff supplies models, .temp, .param vdd rscale cscale wload and the rx_slicer netlist.
* Clock: 3.5 GHz (285.714 ps), 0 to vdd, 15 ps ramps, through 100 ohm; first rising edge at 100 ps. The inputs
* change half a period before each rising edge (20 ps ramps) and hold across it. Slicer 1 (xdut, its own supply
* vdd for the energy): k = 0-7: +-20 mV alternating (clock-to-q on k = 4-7, the worse of q rising and falling;
* energy over the same four cycles); k = 8-21: +-10, 5, 2, 1, 0.5, 0.25, 0.1 mV pairs (sensitivity: the smallest
* magnitude down to which every pair is decided right); k = 22: -20 mV, k = 23-43: ramp -2 to +2 mV in 0.2 mV
* steps; k = 44: +20 mV, k = 45-65: ramp +2 to -2 mV (offset = mean of the two flip points, hysteresis = up flip
* less down flip less one step). xdut2: refp - refn = +80 mV, input ramps 40 to 120 mV and back in 2 mV steps.
* xdm / xdp: -20 / +20 mV before each of x = -1.2 to +1.2 mV in 0.04 mV (the threshold after an opposite
* decision). xt<c>: trim code c, a 1 mV staircase across the flip (the trim's step, linearity and range).
* Loads: a flop input (inverter pmos nfin=2 / nmos nfin=2) on q and qb of every slicer.
vdd vdd 0 {{vdd}}
vdd2 vdd2 0 {{vdd}}
vclk ckg 0 pulse(0 {{vdd}} {ck0:.3f}p 15p 15p {pw:.3f}p {per:.3f}p)
Rclk ckg clk 100
vcmi cmi 0 {{0.141*rscale}}
vcmr cmr 0 {{0.2*vdd}}
vtrh trhi 0 {{vdd}}
"""


def slicer_lines(tag, inp, inn, vsup, code, ref_mv=0.0):
    """Source impedances, references, the slicer and its q / qb loads; tag names every node."""
    rd, cd = R_DAC, C_DAC
    L = [f"Rip{tag} ipg{tag} inp{tag} {{1k*rscale}}", f"Rin{tag} ing{tag} inn{tag} {{1k*rscale}}",
         f"Cip{tag} inp{tag} 0 {{6f*cscale}}", f"Cin{tag} inn{tag} 0 {{6f*cscale}}"]
    if ref_mv:
        L += [f"vrp{tag} rpg{tag} cmr {ref_mv / 2:g}m", f"vrn{tag} rng{tag} cmr {-ref_mv / 2:g}m"]
        rp, rn = f"rpg{tag}", f"rng{tag}"
    else:
        rp = rn = "cmr"
    L += [f"Rrp{tag} {rp} refp{tag} {{{rd}*rscale}}", f"Rrn{tag} {rn} refn{tag} {{{rd}*rscale}}",
          f"Crp{tag} refp{tag} 0 {{{cd}*cscale}}", f"Crn{tag} refn{tag} 0 {{{cd}*cscale}}",
          *trim_lines(tag, code),
          f"x{tag} inp{tag} inn{tag} refp{tag} refn{tag} clk q{tag} qb{tag} {bits(tag)} {vsup} 0 rx_slicer",
          f"Nlq{tag}p lq{tag} q{tag} vdd2 vdd2 pmos_slvt l=20n nfin=2",
          f"Nlq{tag}n lq{tag} q{tag} 0 0 nmos_slvt l=20n nfin=2",
          f"Nlb{tag}p lb{tag} qb{tag} vdd2 vdd2 pmos_slvt l=20n nfin=2",
          f"Nlb{tag}n lb{tag} qb{tag} 0 0 nmos_slvt l=20n nfin=2"]
    return "\n".join(L) + "\n"


def slicers():
    """[(tag, d(k) in mV, supply, trim code, refp - refn in mV)] of every slicer of the deck."""
    out = [("dut", slicer1_mv(), "vdd", TRIM_TIE, 0.0), ("dut2", slicer2_mv(), "vdd2", TRIM_TIE, 80.0),
           ("dm", memory_mv(-1), "vdd2", TRIM_TIE, 0.0), ("dp", memory_mv(+1), "vdd2", TRIM_TIE, 0.0)]
    out += [(f"t{c}", trim_mv(c), "vdd2", c, 0.0) for c in TRIM_TRY]
    return out


FLIP = """\
let {v}{k} = v({q})[{idx}]
if ({flag} lt 0) and ({v}{k} {cmp} vh)
 let {flag} = {i}
end
"""


def first_one(q, k0, n, flag, stride=1):
    """Lines that set flag to the index i (0..n-1) of the first decision k0 + stride i of q that is 1 (-1 if none)."""
    out = [f"let {flag} = -1\n"]
    for i in range(n):
        k = k0 + stride * i
        out.append(FLIP.format(v=f"{flag}_", k=i, q=q, idx=sample(k), flag=flag, cmp="gt", i=i))
    return out


def figures():
    """The figures from the decisions (after linearize): the deck's lines from 'let vh' to the last echo."""
    out = ["* ---- figures from the decisions (tests/test_rx_slicer_bench.py runs these lines on known decisions)\n",
           "let vh = v(vdd2)[1]/2\n"]
    # sensitivity
    out.append("let sens = 1\nlet okall = 1\n")
    for p, m in enumerate(SENS_MV):
        for k, want in ((K_SENS + 2 * p, 1), (K_SENS + 2 * p + 1, 0)):
            out.append(f"let qs{k} = v(qdut)[{sample(k)}]\nif (qs{k} gt vh) ne {want}\n let okall = 0\nend\n")
        out.append(f"if okall\n let sens = {m}\nend\n")
    out.append('echo "sensitivity_mv = $&sens"\n')
    # offset and hysteresis: first high on the up ramp, first low on the down ramp
    out.append("let kup = -1\nlet kdn = -1\n")
    for i in range(N_RAMP):
        out.append(FLIP.format(v="qu", k=K_UP + i, q="qdut", idx=sample(K_UP + i), flag="kup", cmp="gt", i=i))
        out.append(FLIP.format(v="qd", k=K_DN + i, q="qdut", idx=sample(K_DN + i), flag="kdn", cmp="lt", i=i))
    s = RAMP_STEP
    out.append(f"if (kup ge 0) and (kdn ge 0)\n let vup = -2 + {s}*kup\n let vdn = 2 - {s}*kdn\n"
               f" let offs = (vup + vdn)/2\n let hyst = vup - vdn - {s}\n"
               ' echo "offset_mv = $&offs"\n echo "hysteresis_mv = $&hyst"\nend\n')
    # threshold of slicer 2
    out.append("let kup2 = -1\nlet kdn2 = -1\n")
    for i in range(N_RAMP2):
        out.append(FLIP.format(v="qv", k=K_UP2 + i, q="qdut2", idx=sample(K_UP2 + i), flag="kup2", cmp="gt", i=i))
        out.append(FLIP.format(v="qw", k=K_DN2 + i, q="qdut2", idx=sample(K_DN2 + i), flag="kdn2", cmp="lt", i=i))
    out.append("if (kup2 ge 0) and (kdn2 ge 0)\n let thr80 = ((40 + 2*kup2) + (120 - 2*kdn2))/2\n"
               ' echo "threshold_at_80mv_ref_mv = $&thr80"\nend\n')
    # the opposite-decision case
    out += first_one("qdm", 1, N_MEM, "km", stride=2)
    out += first_one("qdp", 1, N_MEM, "kp", stride=2)
    h = MEM_STEP / 2
    out.append(f"if (km ge 1) and (kp ge 1)\n let thm = {MEM_X0} + {MEM_STEP}*km - {h:g}\n"
               f" let thp = {MEM_X0} + {MEM_STEP}*kp - {h:g}\n let mshift = thp - thm\n"
               f" let mmin = {MEM_X0} + {MEM_STEP}*km\n if ({MEM_STEP} - ({MEM_X0} + {MEM_STEP}*kp)) gt mmin\n"
               f"  let mmin = {MEM_STEP} - ({MEM_X0} + {MEM_STEP}*kp)\n end\n if mmin lt 0\n  let mmin = 0\n end\n"
               ' echo "threshold_after_minus_mv = $&thm"\n echo "threshold_after_plus_mv = $&thp"\n'
               ' echo "memory_shift_mv = $&mshift"\n echo "opposite_decision_smallest_mv = $&mmin"\nend\n')
    # the trim: each code's flip, the least-squares line, its worst deviation, the range
    n = len(TRIM_TRY)
    for c in TRIM_TRY:
        x = trim_x(c)
        out += first_one(f"qt{c}", 1, len(x), f"kt{c}")
        out.append(f"let ft{c} = {x[0]:g} + {TRIM_STEP_MV:g}*kt{c} - {TRIM_STEP_MV / 2:g}\n")
    ok = " and ".join(f"(kt{c} ge 1)" for c in TRIM_TRY)
    cm = sum(TRIM_TRY) / n
    sxx = sum((c - cm) ** 2 for c in TRIM_TRY)
    out.append(f"if {ok}\n")
    out.append(" let fm = (" + " + ".join(f"ft{c}" for c in TRIM_TRY) + f")/{n}\n")
    out.append(" let tstep = (" + " + ".join(f"({c - cm:.10g})*(ft{c} - fm)" for c in TRIM_TRY) + f")/{sxx:.10g}\n")
    out.append(" let tinl = 0\n")
    for c in TRIM_TRY:
        out.append(f" let dv{c} = abs(ft{c} - fm - tstep*({c - cm:.10g}))\n if dv{c} gt tinl\n  let tinl = dv{c}\n end\n")
    for c in TRIM_TRY:
        out.append(f' echo "trim_flip_code{c}_mv = $&ft{c}"\n')
    out.append(' echo "trim_step_mv = $&tstep"\n echo "trim_inl_mv = $&tinl"\n'
               f' echo "trim_range_low_mv = $&ft{TRIM_TRY[0]}"\n echo "trim_range_high_mv = $&ft{TRIM_TRY[-1]}"\n')
    out.append("end\n")
    out.append("* ---- end of the figures\n")
    return out


def control():
    out = [f".tran 1p {edge(NCYC):.1f}p 0 1p\n", ".control\n", "set noaskquit\n", "run\n",
           "let vdv = v(vdd)[1]\n", "let vh = vdv/2\n", "\n"]
    # clock-to-q on k = 4-7 (q rises on an even k, falls on an odd one), from 5 ps before each clock ramp
    for k in range(4, 8):
        f = edge(k) - 5.0
        rf = "rise" if k % 2 == 0 else "fall"
        out.append(f"meas tran tc{k} trig v(clk) val=$&vh rise=1 from={f:.3f}p targ v(qdut) val=$&vh {rf}=1 "
                   f"from={f:.3f}p\n")
    out.append("let c2q = tc4\n")
    for k in range(5, 8):
        out.append(f"if tc{k} gt c2q\n let c2q = tc{k}\nend\n")
    out.append('let c2q = c2q*1e12\necho "clock_to_q_ps = $&c2q"\n')
    out.append(f"meas tran qdd integ i(vdd) from={edge(4):.3f}p to={edge(8):.3f}p\n")
    out.append(f"let efj = -qdd*vdv/4*1e15\nlet iua = -qdd/(4*{T_PS:g}e-12)*1e6\n"
               'echo "energy_per_decision_fj = $&efj"\necho "supply_current_ua = $&iua"\n')
    qs = " ".join(f"v(q{s[0]})" for s in slicers())
    out.append(f"linearize {qs} v(vdd2)\n")
    out += figures()
    out.append(".endc\n.end\n")
    return "".join(out)


def deck():
    out = [HEAD.format(generated=f"generated by {SCRIPT}; do not edit by hand; rerun: python3 {SCRIPT}",
                       rdac=R_DAC, cdac=C_DAC, tie=TRIM_TIE, tries=", ".join(map(str, TRIM_TRY)),
                       ck0=CK0_PS, pw=HALF_PS - 15.0, per=T_PS)]
    for tag, d, vsup, code, ref in slicers():
        out.append(pwl(f"vip{tag}", f"ipg{tag}", [v / 2 for v in d]))
        out.append(pwl(f"vin{tag}", f"ing{tag}", [-v / 2 for v in d]))
        out.append(slicer_lines(tag, "", "", vsup, code, ref))
    out.append(control())
    # junction areas and perimeters on every transistor line (tools/junctions.py, the rule of docs/interfaces.md)
    return annotate_text("".join(out), title=True)


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(HERE, f"{NAME}.sp")
    with open(path, "w") as f:
        f.write(deck())


if __name__ == "__main__":
    main()
