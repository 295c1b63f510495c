#!/usr/bin/env python3
"""Writes benches/tx_ser2to1.sp, the bench of the 2:1 stage and its divide-by-two.

Timing (T = T3.5, the 3.5 GHz period): ck0 rises (mid-ramp) at 150 ps + k T, ck180 half a period later. Edge R(m)
is the ck0 rising edge at 150 ps + (m + 2) T; rst falls 0.75 T before R1, so R1 is the first edge after reset and
must raise ck1g75, and R(2n) is the edge that makes ck1g75 fall.

Data: PRBS7 (x^7 + x^6 + 1, seed 0x5a), 16 bits a word, bit j of word n on d(j). Word 0 is on d0..d15 from t = 0;
word n = 1..10 is launched 35, 120 or 200 ps after R(2n), in turn (by n mod 3).

Expected: q0..q7 = bits 0..7 of word n after R(2n+1) and bits 8..15 after R(2n+2), for the edges R1..R21. The deck
samples each q half a period after each of those edges (bit_errors, bits_checked) and times, from R(m), every q
that the data says must change at R(m), m = 2..21 (clock-to-q min and max, q_transitions_timed).

Run:  python3 benches/make_tx_ser2to1.py [OUT]     (OUT defaults to benches/tx_ser2to1.sp)
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
from tools.junctions import annotate_text  # noqa: E402
NAME = "tx_ser2to1"
SCRIPT = f"benches/make_{NAME}.py"

F_CK = 3.5e9
T_PS = 1e12 / F_CK                      # 285.714 ps
CK0_PS = 150.0                          # ck0 rising mid-ramp at CK0_PS + k T
RAMP_PS = 15.0                          # every source's edge
NBIT = 16                               # bits a word, on d0..d15
NQ = 8                                  # q0..q7
NWORD = 11                              # words 0..10
LAUNCH_PS = [35.0, 120.0, 200.0]        # word n launched LAUNCH_PS[n % 3] after R(2n)
SEED = 0x5A
M_LAST = 2 * (NWORD - 1) + 1            # R21: the last edge checked


def edge(m):
    """Mid-ramp time (ps) of ck0 rising edge R(m)."""
    return CK0_PS + (m + 2) * T_PS


T_RST_PS = edge(1) - 0.75 * T_PS        # rst falls (mid-ramp) at 792.9 ps
T_END_PS = edge(M_LAST) + 2 * T_PS


def prbs7(nbits, seed):
    """PRBS7, x^7 + x^6 + 1: the new bit is s[6] xor s[5], shifted in at s[0]."""
    state, out = seed, []
    for _ in range(nbits):
        new = ((state >> 6) ^ (state >> 5)) & 1
        out.append(new)
        state = ((state << 1) | new) & 0x7F
    return out


BITS = prbs7(NWORD * NBIT, SEED)
WORDS = [BITS[n * NBIT:(n + 1) * NBIT] for n in range(NWORD)]


def q_expected(m):
    """q0..q7 after edge R(m), m >= 1: the low half of word (m-1)//2 after an odd edge, its high half after an even one."""
    n, half = divmod(m - 1, 2)
    return WORDS[n][half * NQ:(half + 1) * NQ]


HEAD = """\
* tx_ser2to1 bench: ck0/ck180 3.5 GHz, rst and 16 data bits through 100 ohm with 15 ps edges
* {generated}
* ck0 rises (mid-ramp) at 150.0 ps + k T3.5; rst is high from t = 0 and falls at 792.9 ps; the first ck0 rising edge
* after that, R1 = 1007.1 ps, must raise ck1g75. Word 0 (16 bits) is on d0..d15 from t = 0; word n = 1..10 is
* launched 35/120/200 ps (in turn) after edge R(2n), the ck0 edge that makes ck1g75 fall. Bits: PRBS7 (x^7 + x^6 + 1,
* seed 0x5a), 16 a word, bit j of word n on d(j). Expected: q0..q7 = bits 0..7 of word n after edge R(2n+1) and
* bits 8..15 after R(2n+2); q is sampled half a period after each edge R1..R21. Loads: each q drives a replica of a
* tx_therm_enc input; ck1g75 drives a clock buffer of the logic.
Vdd vdd 0 {{vdd}}
Vddl vddl 0 {{vdd}}
"""

Q_LOAD = """\
Nq{j}_1 qa{j} q{j} 0 0 nmos_lvt l=20n nfin=4
Nq{j}_2 qa{j} q{j} vddl vddl pmos_lvt l=20n nfin=4
Cq{j}_a qa{j} 0 {{1f*cscale}}
Nq{j}_3 q{j} vddl qt{j} 0 nmos_lvt l=20n nfin=1
Nq{j}_4 q{j} 0 qt{j} vddl pmos_lvt l=20n nfin=1
Nq{j}_5 qu{j} qt{j} 0 0 nmos_lvt l=20n nfin=2
Nq{j}_6 qu{j} qt{j} vddl vddl pmos_lvt l=20n nfin=2
Cq{j}_u qu{j} 0 {{0.5f*cscale}}
"""

CK_LOAD = """\
* ck1g75 drives the logic's clock buffer: inverter pmos 4 / nmos 4 and 2 fF of wire
Nh_1 hl ck1g75 0 0 nmos_lvt l=20n nfin=4
Nh_2 hl ck1g75 vddl vddl pmos_lvt l=20n nfin=4
Ch_w ck1g75 0 {2f*cscale}
Ch_l hl 0 {2f*cscale}
"""

CK1G75 = """\
meas tran th1 when v(ck1g75)=$&vh rise=1 >> meas_detail.txt
let t1_ps = (th1 - {r1:.4f}e-12)*1e12
echo "ck1g75_first_rise_after_ck0_edge_ps = $&t1_ps"
let t1n = floor((th1 - {r0:.4f}e-12)/{t:.4f}e-12)
echo "ck1g75_first_rise_ck0_edge_number = $&t1n"
meas tran th2 when v(ck1g75)=$&vh fall=1 >> meas_detail.txt
let t2_ps = (th2 - {r2:.4f}e-12)*1e12
echo "ck1g75_fall_after_ck0_edge_ps = $&t2_ps"
"""

CLK_TO_Q = """\
meas tran tq when v(q{j})=$&vh cross=1 td={tdq:.2f}p >> meas_detail.txt
meas tran tc when v(ck0)=$&vh rise=1 td={tdc:.2f}p >> meas_detail.txt
let d = tq - tc
if d lt tcqmin
  let tcqmin = d
end
if d gt tcqmax
  let tcqmax = d
end
let ntr = ntr + 1
"""

SAMPLE = """\
meas tran vs find v(q{j}) at={ts:.2f}p >> meas_detail.txt
let bv = vs gt vh
if bv ne {b}
  let errs = errs + 1
end
let nb = nb + 1
"""

# supply charge per clock edge: the ck0 source over its rising ramp of edge R5 (from 2 ps before the ramp to 10 ps
# after it), and ck180's next rising ramp, half a period later
CK_LOAD_EDGE = 5


def pwl(bits, times):
    """PWL text of one data input: bits[0] from t = 0, bits[n] from a 15 ps ramp centred on times[n]."""
    v = lambda b: "{vdd}" if b else "{0}"
    pts = [f"0.00p {v(bits[0])}"]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            pts.append(f"{times[n] - RAMP_PS / 2:.2f}p {v(bits[n - 1])}")
            pts.append(f"{times[n] + RAMP_PS / 2:.2f}p {v(bits[n])}")
    return "pwl(" + " ".join(pts) + ")"


def clock(name, t_mid):
    pw = T_PS / 2 - RAMP_PS
    return (f"Vs{name} s{name} 0 pulse(0 {{vdd}} {t_mid - RAMP_PS / 2:.3f}p {RAMP_PS:.1f}p {RAMP_PS:.1f}p "
            f"{pw:.3f}p {T_PS:.3f}p)\nRs{name} s{name} {name} {{100*rscale}}\n")


def deck():
    out = [HEAD.format(generated=f"generated by {SCRIPT}; do not edit by hand; rerun: python3 {SCRIPT}")]
    out.append(clock("ck0", CK0_PS))
    out.append(clock("ck180", CK0_PS + T_PS / 2))
    out.append(f"Vsrst srst 0 pwl(0 {{vdd}} {T_RST_PS - RAMP_PS / 2:.2f}p {{vdd}} {T_RST_PS + RAMP_PS / 2:.2f}p 0)\n"
               "Rsrst srst rst {100*rscale}\n")
    launch = [0.0] + [edge(2 * n) + LAUNCH_PS[n % 3] for n in range(1, NWORD)]
    for j in range(NBIT):
        out.append(f"Vsd{j} sd{j} 0 {pwl([w[j] for w in WORDS], launch)}\nRsd{j} sd{j} d{j} {{100*rscale}}\n")
    d = " ".join(f"d{j}" for j in range(NBIT))
    q = " ".join(f"q{j}" for j in range(NQ))
    out.append(f"xdut {d} ck0 ck180 {q} ck1g75 rst vdd 0 tx_ser2to1\n")
    out.append("* each q drives one tx_therm_enc input: inverter pmos 4 / nmos 4 (loaded by its three gates) and an "
               "always-on\n* transmission gate (1/1) into an inverter 2/2\n")
    out.extend(Q_LOAD.format(j=j) for j in range(NQ))
    out.append(CK_LOAD)

    out.append(".control\n")
    out.append(f"tran 0.5p {T_END_PS:.1f}p\n")
    out.append("meas tran vddv avg v(vdd) from=10p to=50p >> meas_detail.txt\nlet vh = vddv/2\n")
    out.append(CK1G75.format(r0=edge(0), r1=edge(1), r2=edge(2), t=T_PS))
    # clock-to-q of every q that changes at R(m)
    out.append("let tcqmin = 1\nlet tcqmax = 0\nlet ntr = 0\n")
    for m in range(2, M_LAST + 1):
        before, after = q_expected(m - 1), q_expected(m)
        out.extend(CLK_TO_Q.format(j=j, tdq=edge(m) - 10.0, tdc=edge(m) - 20.0)
                   for j in range(NQ) if after[j] != before[j])
    out.append('let a_ps = tcqmin*1e12\nlet b_ps = tcqmax*1e12\necho "clk_to_q_min_ps = $&a_ps"\n'
               'echo "clk_to_q_max_ps = $&b_ps"\necho "q_transitions_timed = $&ntr"\n')
    # every q half a period after every edge R1..R21
    out.append("let errs = 0\nlet nb = 0\n")
    for m in range(1, M_LAST + 1):
        out.extend(SAMPLE.format(j=j, ts=edge(m) + T_PS / 2, b=b) for j, b in enumerate(q_expected(m)))
    out.append('echo "bit_errors = $&errs"\necho "bits_checked = $&nb"\n')
    out.append(f"meas tran iavg avg i(vdd) from={edge(2):.1f}p to={edge(M_LAST):.1f}p >> meas_detail.txt\n"
               'let p_uw = -iavg*vddv*1e6\necho "power_uw = $&p_uw"\n')
    out.append("let cks = 0\n")
    for name, t_mid in (("ck0", edge(CK_LOAD_EDGE)), ("ck180", edge(CK_LOAD_EDGE) + T_PS / 2)):
        t_start = t_mid - RAMP_PS / 2
        out.append(f"meas tran qc integ i(vs{name}) from={t_start - 2:.2f}p to={t_start + RAMP_PS + 10:.2f}p "
                   f">> meas_detail.txt\nlet c_ff = -qc/vddv*1e15\necho \"clock_load_{name}_ff = $&c_ff\"\n"
                   "let cks = cks + c_ff\n")
    out.append(f"let pck_uw = cks*1e-15*vddv*vddv*{F_CK:e}*1e6\n"
               'echo "clock_power_cv2f_uw = $&pck_uw"\n')
    out.append(".endc\n.end\n")
    # junction areas and perimeters on every transistor line (tools/junctions.py, the rule of docs/interfaces.md)
    return annotate_text("".join(out), title=True)


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(HERE, f"{NAME}.sp")
    with open(path, "w") as f:
        f.write(deck())


if __name__ == "__main__":
    main()
