#!/usr/bin/env python3
"""Writes benches/tx_ser2to1.sp, the bench of the 2:1 stage, its divide-by-two and the hand-over from the logic.

Timing (T = T3.5, the 3.5 GHz period): ck0 rises (mid-ramp) at 150 ps + k T, ck180 half a period later. Edge R(m)
is the ck0 rising edge at 150 ps + (m + 2) T; rst falls 0.75 T before R1, so R1 is the first edge after reset and
must raise ck1g75, and R(2n) is the edge that makes ck1g75 fall.

The logic's side (docs/interfaces.md, tx_ser2to1 and its timing plan): ck1g75 leaves the cell through a 0 V source
(Vick, which measures the charge that the logic takes an edge) onto the wire to the logic ({1f*wload}) and into the
logic's polarity inverter (the kit's INVx1_ASAP7_75t_R: synthesis maps the 16:8 stage's negedge flops, which carry
an asynchronous reset, to DFFASRHQNx1_ASAP7_75t_R behind one INVx1 on ck1g75), whose output ckn (its own clock wire,
{1f*wload}) clocks the sixteen flops that launch d0..d15. Each flop's QN goes through the kit's INVx1 onto the d
wire ({0.15f*wload}) into the cell's d pin, as synthesis writes d = ~QN. Flop and inverter are the kit's cells,
read at generation time from its schematic netlist ($PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.cdl, RVT; the script
stops if PDK_ROOT is unset or the file or a cell is missing) with the transistor lines rewritten for BSIM-CMG (N for
M, w= dropped); that netlist has no junction terms and no wire: the rule of tools/junctions.py adds the first and
{0.15f*wload} on each internal net adds the second. The logic is fed from
vddl, so that power_uw stays the cell's. The replicas are named lg_dffasrhqnx1 and lg_invx1: signoff puts the
kit's extracted netlist (its .sp: no junction terms, another port order) in place of a subcircuit that bears a kit
cell's name.
The flops' D inputs come from PWL sources through 100 ohm with 15 ps ramps: word n (n >= 1) from R(2n-1), half a
ck1g75 period before the ck1g75 falling edge that launches it. Word 0 is set into the flops by their asynchronous
set or reset (one bench source through 100 ohm, low from t = 0, released 200 ps before rst falls, while ckn rests
high), so it is on d0..d15 during reset as before.

Start: vdd and vddl ramp from 0 V to the corner's supply over the first 200 ps (SUPPLY_RAMP_PS, as the lane's TX
supplies do: lane/deck.py, TX_SUPPLY_RAMP), while rst is high and the set/reset holds the flops, so the transient
starts from the operating point with both supplies at 0 V, which ngspice finds at once. With the supplies at full
value from t = 0 no operating point was found at ff (docs/failures/tx_ser2to1-ff-operating-point.md). Everything
measured comes after the ramp: the supply (vddv) from 210 to 250 ps, ck1g75's edges from the ramp's end, the rest
from R1 on.

Data: PRBS7 (x^7 + x^6 + 1, seed 0x5a), 16 bits a word, bit j of word n on d(j).

Expected: q0..q7 = bits 0..7 of word n after R(2n+1) and bits 8..15 after R(2n+2), for the edges R1..R21. The deck
samples each q half a period after each of those edges (bit_errors, bits_checked) and times, from R(m), every q
that the data says must change at R(m), m = 2..21 (clock-to-q min and max, q_transitions_timed).

Hand-over (every d that changes at a launch n = 1..10; times are mid-rail crossings at the cell's pins):
    flop_clk_to_q = d's crossing - ck1g75's falling crossing (the logic's inverter, the flop and its output
                    inverter)
    setup slack   = (R(2n+1) - d) - the capture's setup requirement of d's half
    hold slack    = (d - R(2n-1)) - the capture's hold requirement of d's half
R(2n+1) is the ck0 edge whose flops (d0..d7) or latch (d8..d15, which closes when sel rises after that edge) take the
word; R(2n-1) is the last edge that must still take the word before. The requirements are the cell's capture window
(CAPTURE below), measured at each corner in design-work runs of this bench with ideal launches (every word's d0..d7
or d8..d15 launched from the 100 ohm sources at one offset from R(2n), shifted until bits failed).

Run:  python3 benches/make_tx_ser2to1.py [OUT]     (OUT defaults to benches/tx_ser2to1.sp)
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
from tools.junctions import annotate_text  # noqa: E402
from measure.prbs import prbs7  # noqa: E402  (x^7 + x^6 + 1, the lane's PRBS7)
NAME = "tx_ser2to1"
SCRIPT = f"benches/make_{NAME}.py"

F_CK = 3.5e9
T_PS = 1e12 / F_CK                      # 285.714 ps
CK0_PS = 150.0                          # ck0 rising mid-ramp at CK0_PS + k T
RAMP_PS = 15.0                          # every source's edge
NBIT = 16                               # bits a word, on d0..d15
NQ = 8                                  # q0..q7
NWORD = 11                              # words 0..10
SEED = 0x5A
M_LAST = 2 * (NWORD - 1) + 1            # R21: the last edge checked
SUPPLY_RAMP_PS = 200.0                  # vdd and vddl ramp from 0 V over this at the start (rst high, set/reset held)
KIT_FLOP = "DFFASRHQNx1_ASAP7_75t_R"    # the logic's flop (synth/run.py maps every flop of rtl/ to it)
KIT_INV = "INVx1_ASAP7_75t_R"           # the logic's inverter on ck1g75 and on each QN (synthesis of rtl/)
# the replicas' own names: signoff replaces a subcircuit named as a kit cell by the kit's extracted netlist (its .sp,
# which has no junction terms and another port order), so the schematic replicas here are named apart
FLOP = "lg_dffasrhqnx1"
INV = "lg_invx1"
RENAME = {KIT_FLOP: FLOP, KIT_INV: INV}

# The capture window of tx_ser2to1 at each corner (ps; design-work runs of this bench's earlier form, schematic with
# junction areas and wire loads, 2026-12-23): every word's d0..d7 (lo) or d8..d15 (hi) launched from 100 ohm sources
# with 15 ps ramps at one offset from R(2n), the other half at +120 ps, six words, the offset moved until bits failed
# (bisection to 1.5 ps; the passing end kept). setup: d must cross mid-rail at least this long before the ck0
# crossing of R(2n+1) (negative: it may cross after it); hold: no sooner than this long after the ck0 crossing of
# R(2n-1) (negative: it may cross before it).
CAPTURE = {
    "setup_lo": {"tt": 22.4, "ss": 28.9, "ff": 16.9},
    "setup_hi": {"tt": -18.1, "ss": -23.1, "ff": -14.1},
    "hold_lo": {"tt": -16.5, "ss": -19.5, "ff": -13.4},
    "hold_hi": {"tt": 29.0, "ss": 36.5, "ff": 24.0},
}

# The kit's schematic netlist, read at generation time (the repository holds no file of the kit): $PDK_ROOT must be set
KIT_CDL_REL = "asap7/netlist/asap7sc7p5t_28_R.cdl"


def edge(m):
    """Mid-ramp time (ps) of ck0 rising edge R(m)."""
    return CK0_PS + (m + 2) * T_PS


T_RST_PS = edge(1) - 0.75 * T_PS        # rst falls (mid-ramp) at 792.9 ps
T_ARN_PS = T_RST_PS - 200.0             # the flops' set/reset released (mid-ramp) at 592.9 ps
T_END_PS = edge(M_LAST) + 2 * T_PS



BITS = [int(b) for b in prbs7(NWORD * NBIT, SEED)]
WORDS = [BITS[n * NBIT:(n + 1) * NBIT] for n in range(NWORD)]


def q_expected(m):
    """q0..q7 after edge R(m), m >= 1: the low half of word (m-1)//2 after an odd edge, its high half after an even one."""
    n, half = divmod(m - 1, 2)
    return WORDS[n][half * NQ:(half + 1) * NQ]


def kit_file():
    """The kit's schematic netlist, $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.cdl."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit(f"{SCRIPT}: PDK_ROOT is not set; it must name the kit's folder, which holds {KIT_CDL_REL}")
    path = os.path.join(root, KIT_CDL_REL)
    if not os.path.isfile(path):
        raise SystemExit(f"{SCRIPT}: the kit's schematic netlist {path} ($PDK_ROOT/{KIT_CDL_REL}) is not there")
    return path


def kit_subckt(text, cell, path):
    """The lines of the .SUBCKT block of cell in the kit's netlist text, from .SUBCKT to .ENDS (continuation lines
    joined, comments and blank lines left out)."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    heads = [i for i, line in enumerate(lines)
             if line.split()[0].upper() == ".SUBCKT" and len(line.split()) > 1 and line.split()[1] == cell]
    if not heads:
        raise SystemExit(f"{SCRIPT}: {path} has no .SUBCKT {cell}")
    if len(heads) > 1:
        raise SystemExit(f"{SCRIPT}: {path} has {len(heads)} .SUBCKT blocks named {cell}")
    block = [lines[heads[0]]]
    for line in lines[heads[0] + 1:]:
        w = line.split()
        if w[0].upper() == ".ENDS":
            block.append(".ENDS")
            return block
        if w[0].upper() == ".SUBCKT" or not w[0].upper().startswith("M") or len(w) < 6:
            raise SystemExit(f"{SCRIPT}: {path}, .SUBCKT {cell}: a line that is not a transistor: {line}")
        block.append(line)
    raise SystemExit(f"{SCRIPT}: {path}, .SUBCKT {cell} has no .ENDS")


def kit_cells():
    """The kit's two cells, read from its schematic netlist, for ngspice: M lines as N lines without w= (BSIM-CMG
    sizes by nfin), and {0.15f*wload} on every net that is not a port (the schematic has no wire); the junction terms
    come with the deck's annotation."""
    path = kit_file()
    with open(path) as fh:
        text = fh.read()
    out = []
    for cell in (KIT_FLOP, KIT_INV):
        for line in kit_subckt(text, cell, path):
            w = line.split()
            if w[0].upper() == ".SUBCKT":
                ports, nets = [p.lower() for p in w[2:]], []
                seen = set()
                name = RENAME[w[1]]
                out.append(f"* {name}: the kit's {w[1]}")
                out.append(" ".join([".SUBCKT", name] + w[2:]))
            elif w[0].upper() == ".ENDS":
                out.extend(f"Cw_{n} {n} VSS {{0.15f*wload}}" for n in nets)
                out.append(f".ENDS {name}")
            else:
                w = ["N" + w[0][1:]] + [x for x in w[1:] if not x.lower().startswith("w=")]
                out.append(" ".join(w))
                for n in w[1:4]:
                    if n.lower() not in ports and n.lower() not in seen:
                        seen.add(n.lower())
                        nets.append(n)
    return "\n".join(out) + "\n"


HEAD = """\
* tx_ser2to1 bench: ck0/ck180 3.5 GHz and rst through 100 ohm with 15 ps edges; d0..d15 launched by the logic's flops
* {generated}
* vdd and vddl ramp from 0 V over the first {ramp:.0f} ps (the transient starts from the operating point at 0 V supply).
* ck0 rises (mid-ramp) at 150.0 ps + k T3.5, ck180 is its complement from t = 0; rst is high from t = 0 and falls at
* 792.9 ps; the first ck0 rising edge after that, R1 = 1007.1 ps, must raise ck1g75. ck1g75 (through the 0 V source
* Vick) drives the wire to the logic ({{1f*wload}}) and the logic's clock inverter (the kit's INVx1_ASAP7_75t_R), whose
* output ckn ({{1f*wload}} of clock wire) clocks sixteen DFFASRHQNx1_ASAP7_75t_R (the kit's flop that synthesis maps the
* logic's flops to; its QN through the kit's INVx1 is d(j), on a {{0.15f*wload}} wire). The flops launch word n on the
* rising edge of ckn, i.e. on the falling edge of ck1g75 after R(2n) (docs/interfaces.md); their D inputs come from
* 100 ohm sources, word n from R(2n-1); word 0 is set in by their asynchronous set/reset, released at 592.9 ps. The
* kit's cells are written from its schematic netlist ($PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.cdl, read when this
* deck was generated), here as lg_dffasrhqnx1 and lg_invx1 (signoff would put the kit's extracted netlist, which has
* no junction terms, in place of a subcircuit of a kit cell's name); the junction terms (tools/junctions.py) and the
* {{0.15f*wload}} on their internal nets are added here, the netlist having neither. Bits: PRBS7 (x^7 + x^6 + 1,
* seed 0x5a), 16 a word, bit j of word n on d(j). Expected: q0..q7 = bits 0..7 of word n after edge R(2n+1) and bits
* 8..15 after R(2n+2); q is sampled half a period after each edge R1..R21.
* Hand-over: every d change of launches 1..10 timed from ck1g75's falling edge (flop_clk_to_q) and against R(2n+1)
* (setup) and R(2n-1) (hold), less the cell's capture window at the corner (chosen by vdd: 0.665 V ss, 0.735 V ff,
* else tt; benches/make_tx_ser2to1.py, CAPTURE). Each q drives a replica of a tx_therm_enc input.
Vdd vdd 0 pwl(0 0 {ramp:.1f}p {{vdd}})
Vddl vddl 0 pwl(0 0 {ramp:.1f}p {{vdd}})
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

LOGIC_CLOCK = f"""\
* the logic's clock: ck1g75 through Vick (0 V, the charge meter) onto the wire to the logic, its polarity inverter
Vick ck1g75 ckl 0
Cwl_ckl ckl 0 {{1f*wload}}
Xlg_ck ckl vddl 0 ckn {INV}
Cwl_ckn ckn 0 {{1f*wload}}
* the flops' asynchronous set/reset: arn low from t = 0 (word 0 in), high from {T_ARN_PS:.1f} ps; hi always high
Vsarn sarn 0 pwl(0 0 {T_ARN_PS - RAMP_PS / 2:.2f}p 0 {T_ARN_PS + RAMP_PS / 2:.2f}p {{vdd}})
Rsarn sarn arn {{100*rscale}}
Vshi shi 0 {{vdd}}
Rshi shi hi {{100*rscale}}
"""

LOGIC_FLOP = """\
Vsf{j} sf{j} 0 {pwl}
Rsf{j} sf{j} fd{j} {{100*rscale}}
Xlg_f{j} ckn fd{j} qn{j} {rn} {sn} vddl 0 {flop}
Cwl_qn{j} qn{j} 0 {{0.15f*wload}}
Xlg_o{j} qn{j} vddl 0 d{j} {inv}
Cwl_d{j} d{j} 0 {{0.15f*wload}}
"""

CK1G75 = """\
meas tran th1 when v(ck1g75)=$&vh rise=1 td={tr:.1f}p >> meas_detail.txt
let t1_ps = (th1 - {r1:.4f}e-12)*1e12
echo "ck1g75_first_rise_after_ck0_edge_ps = $&t1_ps"
let t1n = floor((th1 - {r0:.4f}e-12)/{t:.4f}e-12)
echo "ck1g75_first_rise_ck0_edge_number = $&t1n"
meas tran th2 when v(ck1g75)=$&vh fall=1 td={tr:.1f}p >> meas_detail.txt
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

# the capture window of the corner, chosen by the supply (0.665 V ss, 0.735 V ff, else tt)
REQ = """\
let {k} = {tt:.1f}e-12
if vddv lt 0.68
  let {k} = {ss:.1f}e-12
end
if vddv gt 0.72
  let {k} = {ff:.1f}e-12
end
"""

# launch n: ck1g75's falling crossing, the ck0 crossings of R(2n-1), R(2n) and R(2n+1), ckn's rising crossing
LAUNCH = """\
meas tran tf when v(ck1g75)=$&vh fall=1 td={tf:.2f}p >> meas_detail.txt
meas tran tcp when v(ck0)=$&vh rise=1 td={tcp:.2f}p >> meas_detail.txt
meas tran tcl when v(ck0)=$&vh rise=1 td={tcl:.2f}p >> meas_detail.txt
meas tran tcn when v(ck0)=$&vh rise=1 td={tcn:.2f}p >> meas_detail.txt
meas tran tk when v(ckn)=$&vh rise=1 td={tf:.2f}p >> meas_detail.txt
let dk = tk - tf
let ckmin = min(ckmin, dk)
let ckmax = max(ckmax, dk)
"""

# one d that changes at launch n; a crossing outside (R(2n), R(2n+1)) is counted bad (a failed meas keeps an old
# value, which lies outside)
HANDOVER = """\
meas tran tdd when v(d{j})=$&vh cross=1 td={td:.2f}p >> meas_detail.txt
if tdd le tcl or tdd ge tcn
  let hbad = hbad + 1
else
  let cq = tdd - tf
  let cqmin = min(cqmin, cq)
  let cqmax = max(cqmax, cq)
  let dmin = min(dmin, tdd - tcl)
  let dmax = max(dmax, tdd - tcl)
  let su_{h} = min(su_{h}, tcn - tdd - req_setup_{h})
  let ho_{h} = min(ho_{h}, tdd - tcp - req_hold_{h})
  let nho = nho + 1
end
"""

# supply charge per clock edge: the ck0 source over its rising ramp of edge R5 (from 2 ps before the ramp to 10 ps
# after it), and ck180's next rising ramp, half a period later
CK_LOAD_EDGE = 5


def pwl(bits, times):
    """PWL text of one source: bits[0] from t = 0, bits[n] from a 15 ps ramp centred on times[n]."""
    v = lambda b: "{vdd}" if b else "{0}"
    pts = [f"0.00p {v(bits[0])}"]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            pts.append(f"{times[n] - RAMP_PS / 2:.2f}p {v(bits[n - 1])}")
            pts.append(f"{times[n] + RAMP_PS / 2:.2f}p {v(bits[n])}")
    return "pwl(" + " ".join(pts) + ")"


def clock(name, t_mid, high_first=False):
    """A 3.5 GHz clock rising (mid-ramp) at t_mid + k T; high_first: high from t = 0, falling first at t_mid - T/2
    (ck180, so that the two clocks are complementary from t = 0: when the bench started at full supply, the
    operating point of the cell with the flops was not found at tt with both low; kept with the supply ramp)."""
    pw = T_PS / 2 - RAMP_PS
    if high_first:
        return (f"Vs{name} s{name} 0 pulse({{vdd}} 0 {t_mid - T_PS / 2 - RAMP_PS / 2:.3f}p {RAMP_PS:.1f}p "
                f"{RAMP_PS:.1f}p {pw:.3f}p {T_PS:.3f}p)\nRs{name} s{name} {name} {{100*rscale}}\n")
    return (f"Vs{name} s{name} 0 pulse(0 {{vdd}} {t_mid - RAMP_PS / 2:.3f}p {RAMP_PS:.1f}p {RAMP_PS:.1f}p "
            f"{pw:.3f}p {T_PS:.3f}p)\nRs{name} s{name} {name} {{100*rscale}}\n")


def half(j):
    return "lo" if j < NQ else "hi"


def deck():
    out = [HEAD.format(generated=f"generated by {SCRIPT}; do not edit by hand; rerun: python3 {SCRIPT}",
                       ramp=SUPPLY_RAMP_PS)]
    out.append(f"* the kit's {KIT_FLOP} and {KIT_INV} as {FLOP} and {INV},\n"
               f"* written from $PDK_ROOT/{KIT_CDL_REL} (RVT) when this deck was generated:\n"
               "* N for M, w= dropped, wire loads on their internal nets\n")
    out.append(kit_cells())
    out.append(clock("ck0", CK0_PS))
    out.append(clock("ck180", CK0_PS + T_PS / 2, high_first=True))
    out.append(f"Vsrst srst 0 pwl(0 {{vdd}} {T_RST_PS - RAMP_PS / 2:.2f}p {{vdd}} {T_RST_PS + RAMP_PS / 2:.2f}p 0)\n"
               "Rsrst srst rst {100*rscale}\n")
    d = " ".join(f"d{j}" for j in range(NBIT))
    q = " ".join(f"q{j}" for j in range(NQ))
    out.append(f"xdut {d} ck0 ck180 {q} ck1g75 rst vdd 0 tx_ser2to1\n")
    out.append("* each q drives one tx_therm_enc input: inverter pmos 4 / nmos 4 (loaded by its three gates) and an "
               "always-on\n* transmission gate (1/1) into an inverter 2/2\n")
    out.extend(Q_LOAD.format(j=j) for j in range(NQ))
    out.append(LOGIC_CLOCK)
    out.append("* the sixteen launching flops: D from 100 ohm sources (word n from R(2n-1)); word 0 by set (bit 1) "
               "or reset (bit 0)\n")
    d_times = [0.0] + [edge(2 * n - 1) for n in range(1, NWORD)]
    for j in range(NBIT):
        b0 = WORDS[0][j]
        out.append(LOGIC_FLOP.format(j=j, pwl=pwl([w[j] for w in WORDS], d_times), flop=FLOP, inv=INV,
                                     rn="hi" if b0 else "arn", sn="arn" if b0 else "hi"))

    out.append(".control\n")
    out.append(f"tran 0.5p {T_END_PS:.1f}p\n")
    out.append(f"meas tran vddv avg v(vdd) from={SUPPLY_RAMP_PS + 10:.0f}p to={SUPPLY_RAMP_PS + 50:.0f}p "
               ">> meas_detail.txt\nlet vh = vddv/2\n")
    out.append(CK1G75.format(r0=edge(0), r1=edge(1), r2=edge(2), t=T_PS, tr=SUPPLY_RAMP_PS))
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
    # the hand-over: every d that changes at launch n = 1..10
    for k, v in CAPTURE.items():
        out.append(REQ.format(k=f"req_{k}", **v))
    out.append("let cqmin = 1\nlet cqmax = 0\nlet dmin = 1\nlet dmax = 0\nlet ckmin = 1\nlet ckmax = 0\n"
               "let su_lo = 1\nlet su_hi = 1\nlet ho_lo = 1\nlet ho_hi = 1\nlet nho = 0\nlet hbad = 0\n")
    for n in range(1, NWORD):
        out.append(LAUNCH.format(tf=edge(2 * n) - 10.0, tcp=edge(2 * n - 1) - 20.0, tcl=edge(2 * n) - 20.0,
                                 tcn=edge(2 * n + 1) - 20.0))
        out.extend(HANDOVER.format(j=j, h=half(j), td=edge(2 * n))
                   for j in range(NBIT) if WORDS[n][j] != WORDS[n - 1][j])
    out.append("let su = min(su_lo, su_hi)\nlet ho = min(ho_lo, ho_hi)\n")
    for name, vec in (("handover_setup_slack_ps", "su"), ("handover_hold_slack_ps", "ho"),
                      ("handover_setup_slack_lo_ps", "su_lo"), ("handover_setup_slack_hi_ps", "su_hi"),
                      ("handover_hold_slack_lo_ps", "ho_lo"), ("handover_hold_slack_hi_ps", "ho_hi"),
                      ("flop_clk_to_q_min_ps", "cqmin"), ("flop_clk_to_q_max_ps", "cqmax"),
                      ("handover_d_change_after_ck0_min_ps", "dmin"), ("handover_d_change_after_ck0_max_ps", "dmax"),
                      ("logic_clock_inverter_delay_min_ps", "ckmin"), ("logic_clock_inverter_delay_max_ps", "ckmax")):
        out.append(f'let x_ps = {vec}*1e12\necho "{name} = $&x_ps"\n')
    for k in CAPTURE:
        out.append(f'let x_ps = req_{k}*1e12\necho "capture_{k}_req_ps = $&x_ps"\n')
    out.append('echo "handover_transitions_timed = $&nho"\necho "handover_transitions_bad = $&hbad"\n')
    # the charge that the logic's side takes from ck1g75 at a rising and a falling edge (after R5 and R6)
    for name, m in (("rise", CK_LOAD_EDGE), ("fall", CK_LOAD_EDGE + 1)):
        out.append(f"meas tran qk integ i(vick) from={edge(m):.2f}p to={edge(m) + T_PS / 2:.2f}p >> meas_detail.txt\n"
                   f"let q_{name} = qk*1e15\necho \"ck1g75_load_charge_{name}_fc = $&q_{name}\"\n")
    out.append("let c_ff = q_rise/vddv\necho \"ck1g75_load_ff = $&c_ff\"\n")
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
    if any(v is None for req in CAPTURE.values() for v in req.values()):
        raise SystemExit("CAPTURE has a corner without its measured window")
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(HERE, f"{NAME}.sp")
    with open(path, "w") as f:
        f.write(deck())


if __name__ == "__main__":
    main()
