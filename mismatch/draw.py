"""The mismatch bench's draws and the mismatched copies of the cells (mismatch/run.py).

ASAP7 has no mismatch models, so the bench draws its own: every transistor of a block under mismatch gets an
instance parameter delvtrand = N(0, 1) * 15 mV / sqrt(nfin) (the specification's 15 mV sigma per fin over the root
of the fin count).

Seeds (fixed):
- the receiver (slicers, their DACs, the CTLE): seed_k, k = 1..20, from numpy.random.default_rng(1000 + k), drawn
  in a fixed order: phase 0..3, in each the slicers low / mid / high then the DAC, each in netlist order (all four
  phases drawn even when fewer are simulated), then rx_ctle in netlist order. So a phase's values do not depend on
  how many phases are run, and the CTLE's draw, which came last, left the slicers' and DACs' values as they were.
- the ZQ comparator: zq_seed_k, k = 1..20, from numpy.random.default_rng(2000 + k), its devices in netlist order
  (a generator of its own: the ZQ block is not the receiver's).
Sign, checked on this kit at ss_0p665V_100C (nfin 8, |Vgs| 0.15 V, |Vds| 0.3 V): delvtrand = +30 mV gave the drain
current of a gate driven 30.0 mV harder, on nmos_slvt (2.04 times the current) and on pmos_slvt (1.72 times); so
a positive delvtrand lowers |Vth| on both, by its own value.

Each mismatched block is a per-instance copy of the cell's subcircuit taken from $SIGNOFF_NETLIST (renamed, nested
subcircuits copied too, every transistor line given its literal delvtrand): the copies show every value in the
deck, need no parameter passing through rx_refdac's nested thresholds, and follow any change of the cells.
"""
import re

import numpy as np

SIGMA_PER_FIN_V = 0.015
N_SEEDS = 20
SEEDS = [(f"seed_{k:02d}", 1000 + k) for k in range(1, N_SEEDS + 1)]
ZQ_SEEDS = [(f"zq_seed_{k:02d}", 2000 + k) for k in range(1, N_SEEDS + 1)]
CODE_BITS = 7                 # rx_refdac's code width (mismatch/search.py CODE_BITS, model.params.DAC_BITS)


def draw_delvtrand(rng, nfins, sigma_per_fin=SIGMA_PER_FIN_V):
    """delvtrand of each device: a standard normal draw times sigma_per_fin / sqrt(nfin)."""
    nfins = np.asarray(nfins, dtype=float)
    if nfins.ndim != 1 or np.any(nfins < 1):
        raise ValueError("nfin must be a list of counts >= 1")
    return rng.standard_normal(nfins.size) * sigma_per_fin / np.sqrt(nfins)


def seed_draws(rng, slicer_nfins, dac_nfins, ctle_nfins=None):
    """{(p, 'slicer', t): dvt, (p, 'dac'): dvt, ('ctle',): dvt} for the four phases and the CTLE, in the fixed
    order of the module docstring (the CTLE last, and only when its fin counts are given)."""
    out = {}
    for p in range(4):
        for t in range(3):
            out[(p, "slicer", t)] = draw_delvtrand(rng, slicer_nfins)
        out[(p, "dac")] = draw_delvtrand(rng, dac_nfins)
    if ctle_nfins is not None:
        out[("ctle",)] = draw_delvtrand(rng, ctle_nfins)
    return out


# ---- netlist copies ---------------------------------------------------------------------------------------------
def read_subckts(text):
    """{name: (header line, [body lines])} of every .subckt of a netlist (names lower case, '+' lines joined)."""
    lines = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:].strip()
        else:
            lines.append(s)
    subs, cur = {}, None
    for s in lines:
        if not s or s.startswith("*"):
            continue
        low = s.lower()
        if low.startswith(".subckt"):
            if cur is not None:
                raise ValueError(f"nested .subckt at '{s}'")
            cur = (s.split()[1].lower(), s, [])
        elif low.startswith(".ends"):
            if cur is None:
                raise ValueError(".ends without .subckt")
            subs[cur[0]] = (cur[1], cur[2])
            cur = None
        elif cur is not None:
            cur[2].append(s)
    if cur is not None:
        raise ValueError(f"subckt {cur[0]} has no .ends")
    return subs


def _x_target(tok):
    names = [t for t in tok[1:] if "=" not in t]
    return names[-1].lower()


def devices(subs, name, path=""):
    """[(path, model, nfin)] of every transistor under subckt name, in netlist order, nested subckts expanded."""
    if name not in subs:
        raise ValueError(f"no subckt {name} in the netlist")
    out = []
    for line in subs[name][1]:
        tok = line.split()
        kind = tok[0][0].upper()
        if kind == "N":
            m = re.search(r"\bnfin\s*=\s*(\d+)", line, re.I)
            if not m:
                raise ValueError(f"transistor without nfin: '{line}'")
            out.append((path + tok[0], tok[5], int(m.group(1))))
        elif kind == "X" and _x_target(tok) in subs:
            out += devices(subs, _x_target(tok), path + tok[0] + ".")
        elif kind == "M":
            raise ValueError(f"MOSFET line the bench cannot give delvtrand to: '{line}'")
    return out


def mismatched_copy(subs, name, suffix, dvt):
    """Text of a copy of subckt name, renamed name_suffix, whose i-th transistor (devices() order) carries
    delvtrand = dvt[i] volts; the netlist subckts that it instantiates are copied the same way."""
    values = list(dvt)
    pos = [0]
    texts = []

    def copy(sub, new):
        header, body = subs[sub]
        htok = header.split()
        htok[1] = new
        out = [" ".join(htok)]
        for line in body:
            tok = line.split()
            kind = tok[0][0].upper()
            if kind == "N":
                if re.search(r"[;$]", line):
                    raise ValueError(f"inline comment on a transistor line: '{line}'")
                if "delvtrand" in line.lower():
                    raise ValueError(f"transistor already has delvtrand: '{line}'")
                if pos[0] >= len(values):
                    raise ValueError(f"{len(values)} values for more transistors in {name}")
                out.append(f"{line} delvtrand={values[pos[0]]:.6e}")
                pos[0] += 1
            elif kind == "X" and _x_target(tok) in subs:
                child = f"{_x_target(tok)}_{suffix}_{tok[0].lower()}"
                copy(_x_target(tok), child)
                idx = max(i for i, t in enumerate(tok) if "=" not in t)
                tok[idx] = child
                out.append(" ".join(tok))
            else:
                out.append(line)
        out.append(f".ends {new}")
        texts.append("\n".join(out))

    copy(name, f"{name}_{suffix}")
    if pos[0] != len(values):
        raise ValueError(f"{len(values)} values for {pos[0]} transistors in {name}")
    return "\n".join(texts) + "\n"


# ---- the slicer's offset predicted from its draw -------------------------------------------------------------
# Offset of rx_slicer per volt of one device's delvtrand, at a working reference near balance; a device of side A
# and its twin of side B carry one coefficient with opposite signs (the cell is symmetric).
# From unit runs of the cell of this table (cells/rx_slicer.sp with its offset trim: inputs 8 fins, PMOS latch 12,
# NMOS latch 6, at trim code 32; its bit-0 and bit-5 capacitors then 64 and 845 aF, the half-step pair 80 aF, 2 %
# below the cell's final 66 and 858 aF): one device at delvtrand = +20 mV, all others at 0, references equal through
# 61.1 kohm and 12 fF, ss_0p665V_100C, the kit's 1 ps step, the flip found by a 2 mV staircase and then a
# 0.15 mV one (scratch decks of the change that added the trim, 2026-12-23, not kept): offset per volt = (flip with
# the device at +20 mV - flip with none) / 20 mV. Measured: Ni1 1.000, Nlp1 1.177, Nln1 -0.493, Nr1 0.008, Nr3
# -0.022, Nia2 -0.030, Nib2 +0.025 (within 0.005 of Nia2's opposite, as the twins' symmetry says); Ni2 1.007 (the
# cell with its final capacitors). Not run, taken by the cell's symmetry or from the table before: the twins of
# side B, Nia1 / Nib1 (the buffers' PMOS) as before; the clock inverter, the tails, the SR latch and the
# trim's inverters and switches fit within 0.05 of 0 before and are left out. The sigma that the table predicts
# from 15 mV / sqrt(nfin): 13.5 mV (inputs 10.6, cross-coupled PMOS 7.2, NMOS 4.3).
# The table before (0.981 / 1.000 for the pairs, 1.622 for the cross-coupled PMOS of 4 fins, -0.484 for the NMOS
# of 2 fins) was a least-squares fit of the offsets of CI's run of bef878d on its draws, for the cell without a
# trim; its predicted 21.5 mV sigma was that run's 21.7 mV.
# The bench uses the table only to centre its first ramp and to choose the reference at which it takes each offset;
# a cell that no longer matches it costs window moves, not accuracy.
SENSITIVITY = {"ni1": 1.000, "ni3": -1.000, "ni2": 1.007, "ni4": -1.007, "nlp1": 1.177, "nlp2": -1.177,
               "nln1": -0.493, "nln2": 0.493, "nr1": 0.008, "nr2": -0.008, "nr3": -0.022, "nr4": 0.022,
               "nia1": -0.005, "nib1": 0.005, "nia2": -0.030, "nib2": 0.030}


def predicted_offset(slicer_devs, dvt):
    """The offset that SENSITIVITY predicts from a slicer's delvtrand (devices() order): sum of s_i * dvt_i."""
    return float(sum(SENSITIVITY.get(d[0].lower(), 0.0) * v for d, v in zip(slicer_devs, dvt)))


def dac_parts(subs, name="rx_refdac"):
    """[(instance, subckt)] of the three threshold parts of the DAC (low, mid, high) in its netlist: each X line of
    subckt name must connect that threshold's CODE_BITS code ports and its two outputs (the cell's ports in the order
    cl0..cl6 cm0..cm6 ch0..ch6 rlp rln rmp rmn rhp rhn vdd vss) in that order, and vdd vss, and nothing else. The
    copy of part t of a mismatched DAC copy name_SUFFIX is subckt + '_SUFFIX_' + instance (mismatched_copy)."""
    if name not in subs:
        raise ValueError(f"no subckt {name} in the netlist")
    ports = [t for t in subs[name][0].split()[2:] if "=" not in t]
    nb = CODE_BITS
    if len(ports) != 3 * nb + 8:
        raise ValueError(f"{name} has {len(ports)} ports, want {3 * nb} code pins, 6 outputs, vdd, vss")
    xs = [line.split() for line in subs[name][1] if line[:1].upper() == "X"]
    if len(xs) != 3:
        raise ValueError(f"{name} has {len(xs)} subcircuit instances, want one a threshold")
    out = []
    for t, tok in enumerate(xs):
        nets = [x for x in tok[1:-1] if "=" not in x]
        want = ports[nb * t:nb * t + nb] + ports[3 * nb + 2 * t:3 * nb + 2 + 2 * t] + ports[3 * nb + 6:3 * nb + 8]
        if [x.lower() for x in nets] != [x.lower() for x in want]:
            raise ValueError(f"{name}: instance {tok[0]} connects {nets}, not threshold {t}'s {want}")
        out.append((tok[0].lower(), tok[-1].lower()))
    return out
