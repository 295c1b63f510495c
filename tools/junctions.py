#!/usr/bin/env python3
"""Junction areas and perimeters (asej, adej, psej, pdej) on the transistor lines of SPICE netlists.

The rule (docs/interfaces.md, section "Junction areas"), from the kit's design rules (ASAP7 DRM: FIN.S.1 fin pitch
27 nm, ACTIVE.W.2 active width a whole number of 27 nm fin pitches, GATE.S.1 gate pitch 54 nm, GATE.W.1 gate
length 20 nm; the model cards' fpitch = 27 nm):
- a diffusion between two gates is 54 - 20 = 34 nm long;
- a device line of nfin fins is drawn as nf = ceil(nfin / 12) fingers of nfin / nf fins each (one finger up to 12
  fins), its diffusion strips alternating source, drain, source ... between and beside the gates: ceil(nf / 2)
  drain strips, floor(nf / 2) + 1 source strips; a strip between two gates is shared by two fingers, and only an
  end strip has a wide edge that is not a gate edge (nf odd: one drain and one source strip at the ends; nf even:
  the two end strips are sources);
- an unshared drain (or source) is its strips: area strips * (nfin / nf) * 9.18e-16 m2 (27 nm x 34 nm a fin),
  perimeter strips * 2 * 34 nm + end strips * (nfin / nf) * 27 nm (the gate edges excluded); for nfin <= 12 (one
  finger): area nfin * 9.18e-16 m2, perimeter nfin * 27 nm + 2 * 34 nm;
- a diffusion shared by two devices in series (an internal node of the subcircuit, not a port, joined to exactly
  two source/drain terminals of two devices of the same polarity, and to nothing else but gates and capacitors) is
  counted once: each device gets half of its strips' area and half of their 34 nm sides (one finger: area
  nfin * 4.59e-16 m2 and perimeter 34 nm).

terms(nfin, shared_drain, shared_source) gives the four terms of one device, for deck writers' own transistor
lines; annotate_text() rewrites every transistor line of a netlist, writing the four terms right after nfin and
replacing any it wrote before, so that a second run changes nothing.

Usage: python3 tools/junctions.py [--check] FILE...  (rewrites each FILE in place; --check only reports the files
that would change and exits 1 if any would). `make junctions` runs it on cells/*.sp and the hand-written
benches/*.sp.
"""
import argparse
import re
import sys
from pathlib import Path

FIN_PITCH_M = 27e-9                               # DRM FIN.S.1; model cards' fpitch
GATE_PITCH_M = 54e-9                              # DRM GATE.S.1
GATE_LENGTH_M = 20e-9                             # DRM GATE.W.1; the cells' l=20n
DIFF_LEN_M = GATE_PITCH_M - GATE_LENGTH_M         # 34 nm of diffusion between two gates
AREA_PER_FIN_M2 = FIN_PITCH_M * DIFF_LEN_M        # 9.18e-16
SHARED_AREA_PER_FIN_M2 = AREA_PER_FIN_M2 / 2      # 4.59e-16
PERIM_FIXED_M = 2 * DIFF_LEN_M                    # the two 34 nm sides of an unshared diffusion
SHARED_PERIM_M = DIFF_LEN_M                       # half of a shared diffusion's two 34 nm sides
FINS_PER_FINGER = 12                              # one finger holds up to 12 fins (324 nm of active)

JUNCTION_KEYS = ("asej", "adej", "psej", "pdej")
GLOBAL_NODES = {"0", "gnd"}
HEADER_LINE = ("* Junction terms (asej adej psej pdej) written by tools/junctions.py, rule in docs/interfaces.md "
               "(Junction areas).")
MODEL = re.compile(r"^([np])mos_\w+$", re.I)
INT = re.compile(r"^[1-9][0-9]*$")
EXPR = re.compile(r"^\{([^{}]+)\}$")


class JunctionError(ValueError):
    """A netlist line that the rule cannot be applied to."""


def _num(x):
    return f"{x:.9g}"


def _nfin(nfin):
    """(literal int, None) or (None, expression text) of an nfin value: an int, a digit string or '{expr}'."""
    if isinstance(nfin, bool):
        raise JunctionError(f"nfin {nfin!r} is not a fin count")
    if isinstance(nfin, int):
        if nfin < 1:
            raise JunctionError(f"nfin {nfin} is not a fin count")
        return nfin, None
    s = str(nfin).strip()
    if INT.match(s):
        return int(s), None
    m = EXPR.match(s)
    if m and m.group(1).strip():
        return None, m.group(1).strip()
    raise JunctionError(f"nfin '{nfin}' is neither a whole number nor an expression in braces")


def fingers(n):
    """(nf, fins a finger, drain strips, drain end strips, source strips, source end strips) of n fins."""
    nf = -(-int(n) // FINS_PER_FINGER)
    odd = nf % 2
    return nf, n / nf, -(-nf // 2), odd, nf // 2 + 1, 2 - odd


def area_perimeter(nfin, shared=False, side="drain"):
    """(area m2, perimeter m) of the drain (side="drain") or source of a device line of a literal nfin."""
    n, expr = _nfin(nfin)
    if expr is not None:
        raise JunctionError("area_perimeter() takes a literal nfin")
    if side not in ("drain", "source"):
        raise JunctionError(f"side {side!r}: drain or source")
    nf, w, nd, ed, ns, es = fingers(n)
    strips, ends = (nd, ed) if side == "drain" else (ns, es)
    if shared:
        return strips * w * SHARED_AREA_PER_FIN_M2, strips * SHARED_PERIM_M
    return strips * w * AREA_PER_FIN_M2, strips * PERIM_FIXED_M + ends * w * FIN_PITCH_M


def _side(nfin, shared, side):
    n, expr = _nfin(nfin)
    if expr is None:
        a, p = area_perimeter(n, shared, side)
        return _num(a), _num(p)
    e = f"({expr})"
    nf = f"ceil({e}/{FINS_PER_FINGER})"
    w = f"{e}/{nf}"
    odd = f"({nf}-2*floor({nf}/2))"
    strips = f"ceil({nf}/2)" if side == "drain" else f"(floor({nf}/2)+1)"
    ends = odd if side == "drain" else f"(2-{odd})"
    if shared:
        return ("{" + f"{_num(SHARED_AREA_PER_FIN_M2)}*{strips}*{w}" + "}",
                "{" + f"{_num(SHARED_PERIM_M)}*{strips}" + "}")
    return ("{" + f"{_num(AREA_PER_FIN_M2)}*{strips}*{w}" + "}",
            "{" + f"{_num(PERIM_FIXED_M)}*{strips}+{_num(FIN_PITCH_M)}*{ends}*{w}" + "}")


def terms(nfin, shared_drain=False, shared_source=False):
    """'asej=.. adej=.. psej=.. pdej=..' of one device line of nfin fins (fingered as the rule says) (an int, a digit string or
    '{expr}'); shared_drain / shared_source: that terminal is a diffusion shared with one other device in series."""
    sa, sp = _side(nfin, shared_source, "source")
    da, dp = _side(nfin, shared_drain, "drain")
    return f"asej={sa} adej={da} psej={sp} pdej={dp}"


# ---- netlist parsing --------------------------------------------------------------------------------------------
class Transistor:
    def __init__(self, lineno, tokens, polarity, nfin):
        self.lineno = lineno          # index into the file's lines
        self.tokens = tokens          # the line's tokens, old junction terms removed
        self.name = tokens[0]
        self.d, self.g, self.s, self.b = (t.lower() for t in tokens[1:5])
        self.polarity = polarity      # 'n' or 'p'
        self.nfin = nfin              # the nfin value as written: '8' or '{2*w}'
        self.shared_drain = False
        self.shared_source = False


class Scope:
    """One .subckt (or the top level of a deck, name None): its ports, transistors and node connections."""

    def __init__(self, name, ports):
        self.name = name
        self.ports = set(ports)
        self.transistors = []
        self.conn = {}                # node -> [(kind, owner, terminal)], kind in sd, gate, cap, other

    def add(self, node, kind, owner, terminal):
        self.conn.setdefault(node.lower(), []).append((kind, owner, terminal))


def _logical_lines(lines):
    """[(first index, [indices], joined text)] with '+' continuation lines joined to the line before."""
    out = []
    for i, raw in enumerate(lines):
        s = raw.strip()
        if s.startswith("+") and out:
            first, idx, text = out[-1]
            out[-1] = (first, idx + [i], text + " " + s[1:].strip())
        else:
            out.append((i, [i], s))
    return out


def _params_split(tokens):
    """(positional tokens, [(key, value)]) of an element line; a positional after a key=value is garbled."""
    pos, params = [], []
    for t in tokens:
        if "=" in t:
            k, _, v = t.partition("=")
            if not k or not v:
                raise JunctionError(f"garbled parameter '{t}'")
            params.append((k, v))
        elif params:
            raise JunctionError(f"'{t}' after the parameters")
        else:
            pos.append(t)
    return pos, params


def _transistor(lineno, text):
    if re.search(r"[;$]", text):
        raise JunctionError(f"inline comment on a transistor line: '{text}'")
    if "{" in text and not re.fullmatch(r"[^{}]*(\{[^{}]*\}[^{}]*)*", text):
        raise JunctionError(f"unbalanced braces: '{text}'")
    tokens = text.split()
    try:
        pos, params = _params_split(tokens[1:])
    except JunctionError as e:
        raise JunctionError(f"{e} in '{text}'") from None
    if len(pos) != 5:
        raise JunctionError(f"transistor line without exactly four nodes and a model: '{text}'")
    m = MODEL.match(pos[4])
    if not m:
        raise JunctionError(f"transistor model '{pos[4]}' is not nmos_* or pmos_*: '{text}'")
    keys = [k.lower() for k, _ in params]
    for k in ("l", "nfin"):
        if keys.count(k) != 1:
            raise JunctionError(f"transistor line needs exactly one {k}=: '{text}'")
    for k in JUNCTION_KEYS:
        if keys.count(k) > 1:
            raise JunctionError(f"{k} twice: '{text}'")
    nfin = dict((k.lower(), v) for k, v in params)["nfin"]
    _nfin(nfin)                                   # raises on a garbled value
    kept = [tokens[0]] + pos + [f"{k}={v}" for k, v in params if k.lower() not in JUNCTION_KEYS]
    return Transistor(lineno, kept, m.group(1).lower(), nfin)


def parse(text, title=False):
    """[Scope] of a netlist's text; title: the first line is a deck's title (skipped)."""
    lines = text.splitlines()
    scopes = [Scope(None, GLOBAL_NODES)]
    cur = scopes[0]
    in_control = False
    for first, idx, s in _logical_lines(lines):
        if title and first == 0:
            continue
        if not s or s.startswith("*"):
            continue
        low = s.lower()
        word = low.split()[0]
        if in_control:
            if word == ".endc":
                in_control = False
            continue
        if word == ".control":
            in_control = True
            continue
        if word == ".subckt":
            if cur.name is not None:
                raise JunctionError(f"nested .subckt at '{s}'")
            tok = s.split()
            if len(tok) < 2:
                raise JunctionError(f"garbled .subckt line '{s}'")
            ports = [t.lower() for t in tok[2:] if "=" not in t and t.lower() != "params:"]
            cur = Scope(tok[1].lower(), list(ports) + list(GLOBAL_NODES))
            scopes.append(cur)
            continue
        if word == ".ends":
            if cur.name is None:
                raise JunctionError(".ends without .subckt")
            cur = scopes[0]
            continue
        if word.startswith("."):
            continue
        kind = word[0]
        tok = s.split()
        if kind == "n":
            if len(idx) > 1:
                raise JunctionError(f"transistor line continued with '+': '{s}' (write it on one line)")
            t = _transistor(first, s)
            cur.transistors.append(t)
            cur.add(t.d, "sd", t, "d")
            cur.add(t.g, "gate", t, "g")
            cur.add(t.s, "sd", t, "s")
            cur.add(t.b, "other", t, "b")
        elif kind == "m":
            raise JunctionError(f"MOSFET line the rule does not cover (write N ... l=20n nfin=..): '{s}'")
        elif kind == "c":
            if len(tok) < 3:
                raise JunctionError(f"garbled capacitor line '{s}'")
            cur.add(tok[1], "cap", tok[0], 1)
            cur.add(tok[2], "cap", tok[0], 2)
        else:
            # every other element: each of its positional words may be a node, and none is a gate or capacitor
            for t in tok[1:]:
                if "=" in t or t.startswith("{") or "(" in t:
                    break
                cur.add(t, "other", tok[0], None)
    if cur.name is not None:
        raise JunctionError(f"subckt {cur.name} has no .ends")
    for sc in scopes:
        _mark_shared(sc)
    return scopes


def shared_node(scope, node):
    """True when node is a diffusion shared by two devices in series under the rule."""
    node = node.lower()
    if node in scope.ports:
        return False
    conns = scope.conn.get(node, [])
    sd = [c for c in conns if c[0] == "sd"]
    if len(sd) != 2:
        return False
    a, b = sd[0][1], sd[1][1]
    if a is b or a.polarity != b.polarity:
        return False
    return all(c[0] in ("sd", "gate", "cap") for c in conns)


def _mark_shared(scope):
    for t in scope.transistors:
        t.shared_drain = shared_node(scope, t.d)
        t.shared_source = shared_node(scope, t.s)


def _line(t, old):
    lead = old[:len(old) - len(old.lstrip())]
    out = []
    for tok in t.tokens:
        out.append(tok)
        if tok.lower().startswith("nfin="):
            out.append(terms(t.nfin, t.shared_drain, t.shared_source))
    return lead + " ".join(out)


def annotate_text(text, title=False, header=False):
    """The netlist text with the rule's four terms on every transistor line (replacing old ones); header: make
    sure that the opening comment block carries HEADER_LINE."""
    lines = text.splitlines()
    for sc in parse(text, title=title):
        for t in sc.transistors:
            lines[t.lineno] = _line(t, lines[t.lineno])
    if header and HEADER_LINE not in lines:
        # after the opening comment block's first sentence: its first line that ends with a full stop and is not
        # followed by an indented line
        n = 0
        while n < len(lines) and lines[n].startswith("*"):
            n += 1
        if n == 0:
            raise JunctionError("no opening comment block to put the junction header line in")
        ends = [i for i in range(n) if lines[i].rstrip().endswith(".")
                and not (i + 1 < n and lines[i + 1].startswith("*  "))]
        lines.insert(ends[0] + 1 if ends else n, HEADER_LINE)
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def is_deck(path):
    """A bench deck (its first line a title) rather than an included netlist (cells/, lane/)."""
    return Path(path).parent.name == "benches"


def annotate_file(path, check=False):
    """Rewrites one file; returns True when its text changed (or would change, with check)."""
    p = Path(path)
    old = p.read_text()
    new = annotate_text(old, title=is_deck(p), header=p.parent.name == "cells")
    if new != old and not check:
        p.write_text(new)
    return new != old


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--check", action="store_true", help="change nothing; exit 1 if a file would change")
    ap.add_argument("files", nargs="+")
    a = ap.parse_args(argv)
    changed = []
    for f in a.files:
        try:
            if annotate_file(f, check=a.check):
                changed.append(f)
        except JunctionError as e:
            print(f"{f}: {e}", file=sys.stderr)
            return 2
    for f in changed:
        print(f"{'would change' if a.check else 'wrote'} {f}")
    return 1 if (a.check and changed) else 0


if __name__ == "__main__":
    sys.exit(main())
