#!/usr/bin/env python3
"""Writes benches/tx_driver.sp, the bench of the PAM4 driver: levels, output impedance, RLM, pad capacitance,
edges, input-to-pad and input-to-gate delays, supply peaks against the static currents, and energy.

Inputs: the five branch inputs mu0 mu1 mu2 md0 md1 (true polarity: high = the branch conducts) and the pull-ups'
complements mu0b mu1b mu2b (each the exact complement of its muK, as the serialiser's qb), every one from a source
with 15 ps edges through 100 ohm. The pad carries 200 fF of pad/ESD capacitance and the 50 ohm load to ground.

Operating points: lvl selects the level (0..3); Zout at each level from two operating points with a test current
of +0.5 mA and -0.5 mA into the pad, Zout = 1/(1/(dV/dI) - 1/Rload); the supply's static current at each level
(no test current); the driver's capacitance at the pad from a 1 GHz .ac at levels 0 and 3, less the 200 fF.

Transient: PATTERN at UI_PS a symbol, symbol n's inputs ramping from T0_PS + n UI (the first 24 symbols are those
of the earlier bench, so that its windows hold; the last five add the steps 0 -> 1 -> 3 and a second 3 -> 0, so
that every one of the twelve level steps occurs). Per step n (level a -> b):
- delay_{a}to{b}_ps: the switching pull-up input of the highest index (its node at vdd/2) to the pad's crossing of
  (level a + level b) / 2, both within [start of n, start of n + 1 UI]; the first step of each kind;
- supply_peak_step_{a}to{b}_ma: the magnitude of the vdd current's extreme (drawn or returned) within
  [start of n, start of n + 1 UI], the largest over that kind's steps; supply_ratio_step_{a}to{b}: that peak over
  the larger of the two levels' static currents.
The first 0 -> 3 (symbol 4) and 3 -> 0 (symbol 8) steps also give the 20-80 % rise and fall and the gate timing of
each branch: gate_{g}_{on|off}_ps, from the same input crossing to the vdd/2 crossing of gate g of that branch's
largest enabled segment (g = muKp the PMOS gate gp, muKn the NMOS gate gn, mdK the pull-down gate gd; on = the
edge that turns the device on); bbm_gap_0to3_ps and bbm_gap_3to0_ps = the earliest turn-on crossing less the
latest turn-off crossing of that step (positive: break-before-make).
Energy: epat, the supply energy over the 10 symbols 1 2 3 2 1 0 2 0 3 1 (symbols 12 to 21) per bit; estat, the
mean static supply current of the four levels times vdd per 28 Gb/s; eswitch, epat less the static energy of
those 10 symbols. supply_peak_3to0_ma keeps the earlier bench's window (symbols 7 to 9, 607.5 to 821.8 ps).
Waveform for review: drv_wave.txt (time, v(pad), time, i(vvdd), time, v(mu2), time, v(mu2b); i(vvdd) is negative
while the supply delivers current) in the run folder.

Run:  python3 benches/make_tx_driver.py [OUT]     (OUT defaults to benches/tx_driver.sp)
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
NAME = "tx_driver"
SCRIPT = f"benches/make_{NAME}.py"

UI_PS = 71.43                            # one symbol at 14 GBd (the earlier bench's figure)
T0_PS = 100.0                            # symbol n's inputs ramp from T0_PS + n UI_PS
RAMP_PS = 15.0
PATTERN = [0, 0, 0, 0, 3, 3, 3, 3, 0, 0, 0, 0, 1, 2, 3, 2, 1, 0, 2, 0, 3, 1, 0, 0, 1, 3, 3, 0, 0]
T_STOP_PS = T0_PS + len(PATTERN) * UI_PS + 30.0
PULLUPS = ["mu0", "mu1", "mu2"]
PULLDOWNS = ["md0", "md1"]
BRANCHES = PULLUPS + PULLDOWNS
# which branches conduct at each level (cells/tx_driver.sp): level 3 mu0 mu1 mu2; 2 mu0 mu1 md1; 1 mu0 md0; 0 md0 md1
ON = {"mu0": lambda l: l >= 1, "mu1": lambda l: l >= 2, "mu2": lambda l: l == 3,
      "md0": lambda l: l <= 1, "md1": lambda l: l in (0, 2)}
DC_ON = {"mu0": "lvl>=1", "mu1": "lvl>=2", "mu2": "lvl==3", "md0": "lvl<=1", "md1": "(lvl==0)||(lvl==2)"}
CODES = {"mu0": (25, 13, 18), "mu1": (25, 14, 18), "mu2": (26, 13, 18), "md0": (24, 16, 20), "md1": (24, 18, 20)}
ENERGY_SYMBOLS = range(12, 22)           # 1 2 3 2 1 0 2 0 3 1
PEAK_OLD = (607.51, 821.80)              # symbols 7 to 9 (the earlier supply_peak_3to0_ma)
STEP_RISE, STEP_FALL = 4, 8              # the first 0 -> 3 and 3 -> 0 steps


def t_sym(n):
    return T0_PS + n * UI_PS


def steps():
    """(n, a, b) of every level step of PATTERN."""
    return [(n, PATTERN[n - 1], PATTERN[n]) for n in range(1, len(PATTERN)) if PATTERN[n] != PATTERN[n - 1]]


def pwl(levels, invert=False):
    v = lambda on: "{1*vdd}" if on != invert else "0"
    pts = [f"0.00p {v(levels[0])}"]
    for n in range(1, len(levels)):
        if levels[n] != levels[n - 1]:
            pts.append(f"{t_sym(n):.2f}p {v(levels[n - 1])} {t_sym(n) + RAMP_PS:.2f}p {v(levels[n])}")
    return "pwl(" + " ".join(pts) + ")"


HEAD = """\
tx_driver bench: PAM4 levels, Zout, RLM, edges, delays, supply peaks and energy into 50 ohm || 200 fF
* {generated}
* Inputs mu0 mu1 mu2 md0 md1 (true) and mu0b mu1b mu2b (each the exact complement of its muK), 15 ps edges through
* 100 ohm; pad: 200 fF of pad/ESD capacitance and the 50 ohm load to ground (the channel and termination in the
* lane). Operating points at each level (lvl): the level, Zout from +-0.5 mA of test current into the pad
* (Zout = 1/(1/(dV/dI) - 1/Rload)), the supply's static current; 1 GHz .ac at levels 0 and 3 for the driver's pad
* capacitance (less the 200 fF). Transient: levels {pattern} at {ui} ps a symbol.
* Every level step: input-to-pad delay (pull-up input at vdd/2 to the pad at the step's mid-level) and the supply's
* peak within the step's UI against the larger static current of its two levels. The first 0 -> 3 and 3 -> 0 steps:
* 20-80 % rise and fall and each branch's gate timing (largest enabled segment, gate at vdd/2), with the
* break-before-make gap (earliest turn-on less latest turn-off). Energy: epat over symbols 12 to 21 per bit, estat
* the mean static current of the four levels times vdd per 28 Gb/s, eswitch = epat less those symbols' static
* energy. benches/make_tx_driver.py's docstring has every definition.
* Codes: the first-cut codes from a search over integer codes around the continuous calibration (the cell's
* branch I-V curves at each corner, least max|Zout - 50|/50 + (1 - RLM) + max level error in level steps).

* first-cut codes (mu0 mu1 mu2 md0 md1) per corner, told apart by the corner supply (0.665 / 0.70 / 0.735 V)
"""

TAIL = """\
* pad: pad/ESD capacitance and the 50 ohm load to ground behind a 0 V ammeter (Vipad: the current that the driver
* sends into its load); Itest injects the test current into the pad
Vipad pad padl 0
Cpad padl 0 {200f*cscale}
Rload padl 0 {50*rscale}
Itest 0 padl dc {itest} ac 1
* reference elements that carry rscale and cscale into the control block
Vrefr nrr 0 1
Rrefr nrr 0 {50*rscale}
Vrefc nrc 0 1
Rrefc nrc 0 {1/cscale}
"""

LEVEL_OP = """\
alterparam lvl={l}
alterparam itest=0
reset
op
let x = v(pad)
set lv{l} = "$&x"
let x = -i(vvdd)
set idd{l} = "$&x"
alterparam itest=0.5e-3
reset
op
let x = v(pad)
set vp = "$&x"
alterparam itest=-0.5e-3
reset
op
let zm = ($vp - v(pad))/1e-3
let x = 1/(1/zm - 1/$rl)
set zo{l} = "$&x"
"""

AC = """\
alterparam itest=0
reset
ac lin 1 1e9 1e9
let y = 1/v(pad)
let x = imag(y)/(2*pi*1e9) - 200e-15*$cs
let x = real(x)*1e15
set cdrv{l} = "$&x"
"""

STEP = """\
let vm = ($lv{a} + $lv{b})/2
meas tran tin{n} when v({inp})=$&vhalf cross=1 from={t0:.2f}p to={t1:.2f}p >> meas_detail.txt
meas tran tpad{n} when v(pad)=$&vm cross=1 from={t0:.2f}p to={t1:.2f}p >> meas_detail.txt
meas tran imx{n} max i(vvdd) from={t0:.2f}p to={t1:.2f}p >> meas_detail.txt
meas tran imn{n} min i(vvdd) from={t0:.2f}p to={t1:.2f}p >> meas_detail.txt
meas tran iex{n} max iexc from={t0:.2f}p to={t1:.2f}p >> meas_detail.txt
let d{n} = (tpad{n} - tin{n})*1e12
let ipk{n} = abs(imn{n})
if abs(imx{n}) gt ipk{n}
  let ipk{n} = abs(imx{n})
end
"""

GATE = """\
meas tran tg_{g}_{e} when g_{g}=$&vhalf {dir}=1 from={t0:.2f}p to={t1:.2f}p >> meas_detail.txt
let gate_{g}_{e}_ps = (tg_{g}_{e} - tin{n})*1e12
echo "gate_{g}_{e}_ps = $&gate_{g}_{e}_ps"
"""


def gate_select(b, node, vec):
    """Control text: vector vec = gate node of branch b's largest enabled segment (by the code bits)."""
    out, ind = [], ""
    for k in range(4, -1, -1):
        out.append(f"{ind}if $code_{b} >= {2 ** k}" if k == 4 else f"{ind}else\n{ind}if $code_{b} >= {2 ** k}")
        out.append(f"{ind}  let {vec} = v(xdut.x{b}s{k}.{node})")
    out.append(f"{ind}else\n{ind}  let {vec} = 0*v(pad)")
    out.extend(["end"] * 5)
    return "\n".join(out) + "\n"


def deck():
    out = [HEAD.format(generated=f"generated by {SCRIPT}; do not edit by hand; rerun: python3 {SCRIPT}",
                       pattern=" ".join(str(p) for p in PATTERN), ui=f"{UI_PS:.2f}")]
    for b in BRANCHES:
        ss, ff, tt = CODES[b]
        out.append(f".param code_{b} = {{vdd < 0.68 ? {ss} : vdd > 0.72 ? {ff} : {tt}}}\n")
    out.append(".param lvl=0 itest=0\n\nVvdd vdd 0 {vdd}\n* code bits as static DC sources: bit k of code N\n")
    for b in BRANCHES:
        for k in range(5):
            out.append(f"Vc{b}_{k} c{b}_{k} 0 {{vdd*(floor(code_{b}/{2 ** k}) - 2*floor(code_{b}/{2 ** (k + 1)}))}}\n")
    out.append("\n* branch inputs: DC level select (lvl) for the operating points, PWL with 15 ps edges for the "
               "transient,\n* each through 100 ohm; muKb the exact complement of muK\n")
    for b in BRANCHES:
        lv = [ON[b](p) for p in PATTERN]
        on = DC_ON[b]
        out.append(f"V{b} s{b} 0 dc {{({on}) ? vdd : 0}} {pwl(lv)}\nR{b} s{b} {b} {{100*rscale}}\n")
        if b in PULLUPS:
            out.append(f"V{b}b s{b}b 0 dc {{({on}) ? 0 : vdd}} {pwl(lv, invert=True)}\n"
                       f"R{b}b s{b}b {b}b {{100*rscale}}\n")
    codes = " ".join(f"c{b}_{k}" for b in BRANCHES for k in range(5))
    out.append(f"\nxdut {' '.join(BRANCHES)} {' '.join(p + 'b' for p in PULLUPS)} {codes} pad vdd 0 tx_driver\n")
    out.append(TAIL)

    out.append("\n.control\nop\nlet vd = v(vdd)\nlet rl = -1/i(vrefr)\nlet cs = -i(vrefc)\n"
               'set vd = "$&vd"\nset rl = "$&rl"\nset cs = "$&cs"\n')
    for b in BRANCHES:
        s = " + ".join(f"{2 ** k}*v(c{b}_{k})" for k in range(5))
        out.append(f'let code_{b} = ({s})/vd\nset code_{b} = "$&code_{b}"\n')
    for lvl in range(4):
        out.append(LEVEL_OP.format(l=lvl))
        if lvl in (0, 3):
            out.append(AC.format(l=lvl))
    out.append(f"alterparam lvl=0\nalterparam itest=0\nreset\ntran 0.2p {T_STOP_PS / 1000:.4f}n 0 1p\n")
    out.append("let th20 = $lv0 + 0.2*($lv3 - $lv0)\nlet th50 = $lv0 + 0.5*($lv3 - $lv0)\n"
               "let th80 = $lv0 + 0.8*($lv3 - $lv0)\nlet vhalf = $vd/2\n")
    tr, tf = t_sym(STEP_RISE), t_sym(STEP_FALL)
    out.append(f"meas tran tr20 when v(pad)=$&th20 rise=1 from={tr:.2f}p to={tr + UI_PS:.2f}p\n"
               f"meas tran tr80 when v(pad)=$&th80 rise=1 from={tr:.2f}p to={tr + UI_PS:.2f}p\n"
               f"meas tran tf80 when v(pad)=$&th80 fall=1 from={tf:.2f}p to={tf + UI_PS:.2f}p\n"
               f"meas tran tf20 when v(pad)=$&th20 fall=1 from={tf:.2f}p to={tf + UI_PS:.2f}p\n"
               f"meas tran tpr when v(pad)=$&th50 rise=1 from={tr:.2f}p to={tr + UI_PS:.2f}p\n"
               f"meas tran tpf when v(pad)=$&th50 fall=1 from={tf:.2f}p to={tf + UI_PS:.2f}p\n"
               f"meas tran tinr when v(mu2)=$&vhalf rise=1 from={tr:.2f}p to={tr + UI_PS:.2f}p\n"
               f"meas tran tinf when v(mu2)=$&vhalf fall=1 from={tf:.2f}p to={tf + UI_PS:.2f}p\n")
    e0, e1 = t_sym(ENERGY_SYMBOLS[0]), t_sym(ENERGY_SYMBOLS[-1] + 1)
    out.append(f"meas tran ewin integ i(vvdd) from={e0:.2f}p to={e1:.2f}p\n")
    nbits = 2 * len(ENERGY_SYMBOLS)
    stat = " + ".join(f"$idd{PATTERN[n]}" for n in ENERGY_SYMBOLS)
    out.append("let trise_ps = (tr80 - tr20)*1e12\nlet tfall_ps = (tf20 - tf80)*1e12\n"
               "let delay_rise_ps = (tpr - tinr)*1e12\nlet delay_fall_ps = (tpf - tinf)*1e12\n"
               f"let epat_pj_per_bit = -ewin*$vd/{nbits}*1e12\n"
               "let estat_pj_per_bit = ($idd0 + $idd1 + $idd2 + $idd3)/4*$vd/28e9*1e12\n"
               f"let eswitch_pj_per_bit = epat_pj_per_bit - ({stat})*$vd*{UI_PS:.2f}e-12/{nbits}*1e12\n")
    for lvl in range(4):
        out.append(f"let lv{lvl}_mv = $lv{lvl}*1e3\nlet zout_l{lvl}_ohm = $zo{lvl}\n")
    out.append("let sa = $lv1 - $lv0\nlet sb = $lv2 - $lv1\nlet sc = $lv3 - $lv2\nlet smin = sa\n"
               "if sb < smin\n  let smin = sb\nend\nif sc < smin\n  let smin = sc\nend\n"
               "let rlm = 3*smin/(sa + sb + sc)\nlet cdrv_l0_ff = $cdrv0\nlet cdrv_l3_ff = $cdrv3\n")
    for b in BRANCHES:
        out.append(f'let code_{b} = $code_{b}\necho "code_{b} = $&code_{b}"\n')
    names = ([f"lv{l}_mv" for l in range(4)] + [f"zout_l{l}_ohm" for l in range(4)]
             + ["rlm", "trise_ps", "tfall_ps", "delay_rise_ps", "delay_fall_ps", "cdrv_l0_ff", "cdrv_l3_ff",
                "estat_pj_per_bit", "epat_pj_per_bit", "eswitch_pj_per_bit"])
    out.extend(f'echo "{n} = $&{n}"\n' for n in names)
    # supply: static at each level (operating points); the earlier window's peak around the first 3 -> 0 step
    out.append("* supply current: static at each level (operating points), peak around the first 3 -> 0 step\n"
               f"meas tran ivmax max i(vvdd) from={PEAK_OLD[0]:.2f}p to={PEAK_OLD[1]:.2f}p >> meas_detail.txt\n"
               f"meas tran ivmin min i(vvdd) from={PEAK_OLD[0]:.2f}p to={PEAK_OLD[1]:.2f}p >> meas_detail.txt\n"
               "let ipk = abs(ivmin)\nif abs(ivmax) gt ipk\n  let ipk = abs(ivmax)\nend\n"
               "let supply_peak_3to0_ma = ipk*1e3\n")
    for lvl in range(4):
        out.append(f"let supply_static_l{lvl}_ma = $idd{lvl}*1e3\n")
    out.append("let supply_ratio_3to0 = supply_peak_3to0_ma/supply_static_l3_ma\n"
               "let rise_minus_fall_ps = trise_ps - tfall_ps\n")
    names = (["supply_peak_3to0_ma"] + [f"supply_static_l{l}_ma" for l in range(4)]
             + ["supply_ratio_3to0", "rise_minus_fall_ps"])
    out.extend(f'echo "{n} = $&{n}"\n' for n in names)

    # every level step: delay and supply peak
    out.append("* every level step: input-to-pad delay and the supply's peak within the step's UI; iexc = the supply's\n"
               "* current less what the driver sends into the pad's load (when it sends; pre-drivers and crowbar)\n"
               "let ipad = i(vipad)*(i(vipad) gt 0)\nlet iexc = -i(vvdd) - ipad\n")
    kinds = {}
    for n, a, b in steps():
        sw = [p for p in PULLUPS if ON[p](a) != ON[p](b)]
        out.append(STEP.format(n=n, a=a, b=b, inp=sw[-1], t0=t_sym(n), t1=t_sym(n) + UI_PS))
        kinds.setdefault((a, b), []).append(n)
    out.append("let dmin = 1e3\nlet dmax = -1e3\nlet rmax = 0\n")
    for (a, b), ns in sorted(kinds.items()):
        k = f"{a}to{b}"
        out.append(f"let delay_{k}_ps = d{ns[0]}\nlet pk = ipk{ns[0]}\n")
        for n in ns[1:]:
            out.append(f"if ipk{n} gt pk\n  let pk = ipk{n}\nend\n")
        out.append(f"let ex = iex{ns[0]}\n")
        for n in ns[1:]:
            out.append(f"if iex{n} gt ex\n  let ex = iex{n}\nend\n")
        out.append(f"let supply_excess_step_{k}_ma = ex*1e3\n")
        out.append(f"let supply_peak_step_{k}_ma = pk*1e3\nlet st = $idd{a}\nif $idd{b} gt st\n  let st = $idd{b}\n"
                   f"end\nlet supply_ratio_step_{k} = pk/st\nif supply_ratio_step_{k} gt rmax\n"
                   f"  let rmax = supply_ratio_step_{k}\nend\n")
        for n in ns:
            out.append(f"if d{n} lt dmin\n  let dmin = d{n}\nend\nif d{n} gt dmax\n  let dmax = d{n}\nend\n")
        out.extend(f'echo "{x} = $&{x}"\n' for x in (f"delay_{k}_ps", f"supply_peak_step_{k}_ma",
                                                     f"supply_ratio_step_{k}", f"supply_excess_step_{k}_ma"))
    out.append('let delay_spread_ps = dmax - dmin\necho "delay_min_ps = $&dmin"\necho "delay_max_ps = $&dmax"\n'
               'echo "delay_spread_ps = $&delay_spread_ps"\nlet supply_ratio_step_max = rmax\n'
               'echo "supply_ratio_step_max = $&supply_ratio_step_max"\n')

    # gate timing of each branch on the first 0 -> 3 and 3 -> 0 steps
    out.append("* gate timing: each branch's largest enabled segment, gate at vdd/2, from the step's input crossing\n")
    gates = [(f"{b}p", b, "gp", "fall") for b in PULLUPS] + [(f"{b}n", b, "gn", "rise") for b in PULLUPS] \
        + [(b, b, "gd", "rise") for b in PULLDOWNS]
    for g, b, node, _ in gates:
        out.append(gate_select(b, node, f"g_{g}"))
    flip = {"rise": "fall", "fall": "rise"}
    on_steps = {}
    for g, b, node, on_dir in gates:
        up = b in PULLUPS
        n_on, n_off = (STEP_RISE, STEP_FALL) if up else (STEP_FALL, STEP_RISE)
        for e, n, d in (("on", n_on, on_dir), ("off", n_off, flip[on_dir])):
            out.append(GATE.format(g=g, e=e, n=n, dir=d, t0=t_sym(n), t1=t_sym(n) + UI_PS))
            on_steps.setdefault((n, e), []).append(f"gate_{g}_{e}_ps")
    for n, k in ((STEP_RISE, "0to3"), (STEP_FALL, "3to0")):
        ons, offs = on_steps[(n, "on")], on_steps[(n, "off")]
        out.append(f"let ton = {ons[0]}\nlet toff = {offs[0]}\n")
        out.extend(f"if {x} lt ton\n  let ton = {x}\nend\n" for x in ons[1:])
        out.extend(f"if {x} gt toff\n  let toff = {x}\nend\n" for x in offs[1:])
        out.append(f'let bbm_gap_{k}_ps = ton - toff\necho "bbm_gap_{k}_ps = $&bbm_gap_{k}_ps"\n')
    out.append("wrdata drv_wave.txt v(pad) i(vvdd) v(mu2) v(mu2b)\n.endc\n.end\n")
    return "".join(out)


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(HERE, f"{NAME}.sp")
    with open(path, "w") as f:
        f.write(deck())


if __name__ == "__main__":
    main()
