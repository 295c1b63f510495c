"""Junction areas and perimeters (docs/interfaces.md, Junction areas) on every transistor line.

- Every transistor line of cells/*.sp carries exactly the four terms that the rule gives, recomputed here from the
  parsed netlist with this file's own reading of the rule (27 nm fins, 34 nm diffusions, shared inner nodes of
  stacks), so that a hand edit that forgets or mistypes them fails; tools/junctions.py would write nothing new.
- The hand-written bench decks, the generated ones and the lane's parents carry them too.
- Known answers on tests/cases/junctions_cases.sp: a two-high nmos stack with a shared node, an inverter, a pmos stack
  with an expression nfin, a node that joins an nmos and a pmos, a port node, an inner node with a resistor and one
  with three source/drain terminals.
- A garbled transistor line raises.
"""
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tools import junctions  # noqa: E402

CELLS = sorted((ROOT / "cells").glob("*.sp"))
BENCHES = sorted((ROOT / "benches").glob("*.sp"))
PARENTS = sorted((ROOT / "lane").glob("*.sp"))
CASES = ROOT / "tests" / "cases" / "junctions_cases.sp"

# the rule, in nm and nm2, written out here on its own
FIN_NM = 27.0
DIFF_NM = 54.0 - 20.0
AREA_TOL_NM2 = 0.01
PERIM_TOL_NM = 0.01
IDENT = re.compile(r"[A-Za-z_]\w*")


def expected(nfin, shared, side="drain"):
    """(area nm2, perimeter nm) of one drain or source: fingers of at most 12 fins, drain strips inside."""
    nf = math.ceil(nfin / 12 - 1e-9)
    w = nfin / nf                                   # fins a finger
    strips = {"drain": math.ceil(nf / 2), "source": nf // 2 + 1}[side]
    ends = {"drain": nf % 2, "source": 2 - nf % 2}[side]
    if shared:
        return strips * w * FIN_NM * DIFF_NM / 2, strips * DIFF_NM
    return strips * w * FIN_NM * DIFF_NM, strips * 2 * DIFF_NM + ends * w * FIN_NM


def value(text, env):
    """A number or a {expression} of the cell's parameters, evaluated with the values in env."""
    s = text.strip()
    if s.startswith("{") and s.endswith("}"):
        s = s[1:-1]
    assert re.fullmatch(r"[\w.+\-*/() ]+", s), f"unexpected expression '{text}'"
    names = {n: env.setdefault(n, 3 + 2 * len(env)) for n in IDENT.findall(s)
             if not re.fullmatch(r"e\d*", n) and n not in ("ceil", "floor")}
    names.update(ceil=math.ceil, floor=math.floor)
    return float(eval(s, {"__builtins__": {}}, names))


def read_subckts(text):
    """[(name, ports, [element token lists])] of a netlist's subcircuits, '+' lines joined."""
    lines = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    subs, cur = [], None
    for s in lines:
        if not s or s.startswith("*"):
            continue
        tok = s.split()
        w = tok[0].lower()
        if w == ".subckt":
            cur = (tok[1], {t.lower() for t in tok[2:] if "=" not in t}, [])
        elif w == ".ends":
            subs.append(cur)
            cur = None
        elif cur is not None and not w.startswith("."):
            cur[2].append(tok)
    return subs


def shared_nodes(ports, elements):
    """Inner nodes of stacks under this file's reading of the rule."""
    conn = {}
    for tok in elements:
        k = tok[0][0].upper()
        if k == "N":
            pol = tok[5].lower()[0]
            for node, role in zip(tok[1:5], ("sd", "gate", "sd", "bulk")):
                conn.setdefault(node.lower(), []).append((role, tok[0], pol))
        elif k == "C":
            for node in tok[1:3]:
                conn.setdefault(node.lower(), []).append(("cap", tok[0], None))
        elif k == "R":
            for node in tok[1:3]:
                conn.setdefault(node.lower(), []).append(("res", tok[0], None))
        elif k == "X":
            for node in [t for t in tok[1:] if "=" not in t][:-1]:
                conn.setdefault(node.lower(), []).append(("inst", tok[0], None))
        else:
            raise AssertionError(f"element {tok[0]} of a kind this test does not read")
    out = set()
    for node, cs in conn.items():
        sd = [c for c in cs if c[0] == "sd"]
        if (node not in ports and node != "0" and len(sd) == 2 and sd[0][1] != sd[1][1] and sd[0][2] == sd[1][2]
                and all(c[0] in ("sd", "gate", "cap") for c in cs)):
            out.add(node)
    return out


def check_netlist(text, where):
    """Every transistor line of the text's subcircuits carries the rule's terms; returns the number checked."""
    n = 0
    for name, ports, elements in read_subckts(text):
        shared = shared_nodes(ports, elements)
        for tok in elements:
            if tok[0][0].upper() != "N":
                continue
            p = dict(t.split("=", 1) for t in tok[6:])
            line = " ".join(tok)
            for k in ("nfin", "asej", "adej", "psej", "pdej"):
                assert k in p, f"{where}, {name}: no {k} on '{line}'"
            env = {}
            nfin = value(p["nfin"], env)
            for side, node, akey, pkey in (("source", tok[3], "asej", "psej"), ("drain", tok[1], "adej", "pdej")):
                a, per = expected(nfin, node.lower() in shared, side)
                got_a = value(p[akey], env) * 1e18
                got_p = value(p[pkey], env) * 1e9
                assert abs(got_a - a) < AREA_TOL_NM2, (
                    f"{where}, {name}: {side} area {got_a:.3f} nm2, the rule gives {a:.3f} nm2: '{line}'")
                assert abs(got_p - per) < PERIM_TOL_NM, (
                    f"{where}, {name}: {side} perimeter {got_p:.3f} nm, the rule gives {per:.3f} nm: '{line}'")
            n += 1
    return n


@pytest.mark.parametrize("cell", CELLS, ids=lambda p: p.name)
def test_cell_transistors_carry_the_rule(cell):
    text = cell.read_text()
    n = check_netlist(text, cell.name)
    assert n > 0, f"{cell.name}: no transistor found"
    assert n == sum(1 for s in text.splitlines() if s.startswith("N")), f"{cell.name}: a transistor line unread"
    assert junctions.annotate_text(text, header=True) == text, f"{cell.name}: make junctions would change it"
    assert junctions.HEADER_LINE in text.splitlines(), f"{cell.name}: its header does not name the rule"


def test_no_transistor_line_without_adej():
    bad = [f"{c.name}: {s}" for c in CELLS for s in c.read_text().splitlines()
           if s.lstrip()[:1] in ("N", "n") and "adej" not in s]
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("deck", BENCHES + PARENTS, ids=lambda p: f"{p.parent.name}/{p.name}")
def test_bench_and_parent_transistors_carry_the_rule(deck):
    text = deck.read_text()
    title = deck.parent.name == "benches"
    assert junctions.annotate_text(text, title=title) == text, f"{deck.name}: its transistor lines lack the terms"
    check_netlist(text, deck.name)
    for s in text.splitlines()[1 if title else 0:]:
        if s[:1] in ("N", "n"):
            assert "adej" in s and "asej" in s and "psej" in s and "pdej" in s, f"{deck.name}: '{s}'"


# ---- known answers -----------------------------------------------------------------------------------------------
U1 = "asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08"          # nfin 1, unshared
U2 = "asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07"      # nfin 2, unshared
EXPECTED = {
    "stack2": ["Nt y a m vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=1.836e-15 psej=3.4e-08 pdej=1.22e-07",
               "Nb m b vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=1.836e-15 psej=1.76e-07 pdej=3.4e-08"],
    "inv": ["Np y a vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07",
            "Nn y a vss vss nmos_lvt l=20n nfin=1 " + U1],
    "pstack": ["Nu p a vdd vdd pmos_lvt l=20n nfin={2*w} " + junctions.terms("{2*w}", shared_drain=True),
               "Nl y b p vdd pmos_lvt l=20n nfin={2*w} " + junctions.terms("{2*w}", shared_source=True),
               "Ng y p vdd vdd pmos_lvt l=20n nfin=1 " + U1],
    "tgate": ["Ntn a en x vss nmos_lvt l=20n nfin=2 " + U2,
              "Ntp a enb x vdd pmos_lvt l=20n nfin=2 " + U2,
              "Ni q x vss vss nmos_lvt l=20n nfin=1 " + U1],
    "portstack": ["Nt y a m vss nmos_lvt l=20n nfin=2 " + U2,
                  "Nb m b vss vss nmos_lvt l=20n nfin=2 " + U2],
    "notshared": [f"{n} {U1}" for n in ("Nt y a r vss nmos_lvt l=20n nfin=1", "Nb r b vss vss nmos_lvt l=20n nfin=1",
                                        "Nu y a t vss nmos_lvt l=20n nfin=1", "Nv t b vss vss nmos_lvt l=20n nfin=1",
                                        "Nw t c vss vss nmos_lvt l=20n nfin=1")],
}


def _transistor_lines_by_subckt(text):
    out, cur = {}, None
    for s in text.splitlines():
        w = s.split()[:2]
        if w and w[0] == ".subckt":
            cur = w[1]
            out[cur] = []
        elif s.startswith("N"):
            out[cur].append(s)
    return out


def test_known_answers():
    text = CASES.read_text()
    assert "adej" not in text
    got = _transistor_lines_by_subckt(junctions.annotate_text(text))
    assert got == EXPECTED
    # this file's own reading of the rule agrees with the known answers
    check_netlist(junctions.annotate_text(text), CASES.name)


def test_shared_flags_of_the_cases():
    scopes = {s.name: s for s in junctions.parse(CASES.read_text())}
    flags = {(n, t.name): (t.shared_drain, t.shared_source) for n, s in scopes.items() if n for t in s.transistors}
    assert flags[("stack2", "Nt")] == (False, True)
    assert flags[("stack2", "Nb")] == (True, False)
    assert flags[("pstack", "Nu")] == (True, False)
    assert flags[("pstack", "Nl")] == (False, True)
    assert flags[("tgate", "Ntn")] == (False, False)
    assert flags[("portstack", "Nb")] == (False, False)
    assert all(flags[("notshared", n)] == (False, False) for n in ("Nt", "Nb", "Nu", "Nv", "Nw"))


def test_twice_changes_nothing_and_old_terms_are_replaced():
    once = junctions.annotate_text(CASES.read_text())
    assert junctions.annotate_text(once) == once
    wrong = once.replace("asej=3.672e-15", "asej=1e-12")
    assert wrong != once
    assert junctions.annotate_text(wrong) == once
    # terms written before nfin, or a stray order, come back after nfin
    moved = once.replace("Nn y a vss vss nmos_lvt l=20n nfin=1 " + U1, "Nn y a vss vss nmos_lvt " + U1 + " l=20n nfin=1")
    assert moved != once
    assert junctions.annotate_text(moved) == once


def test_terms_literal_and_expression():
    assert junctions.terms(8) == "asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07"
    assert junctions.terms("8", shared_drain=True) == "asej=7.344e-15 adej=3.672e-15 psej=2.84e-07 pdej=3.4e-08"
    assert junctions.terms(1, shared_source=True) == "asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08"
    # a wide device is fingered: 192 fins are 16 fingers of 12, 8 drain strips inside, 9 source strips (2 at the ends)
    assert junctions.terms(192) == "asej=9.9144e-14 adej=8.8128e-14 psej=1.26e-06 pdej=5.44e-07"
    # 36 fins: 3 fingers of 12, 2 drain strips (one at an end), 2 source strips (one at an end)
    assert junctions.terms(36) == "asej=2.2032e-14 adej=2.2032e-14 psej=4.6e-07 pdej=4.6e-07"
    # an expression is the same rule in the deck's own arithmetic: evaluated at k w = 2, 12, 13, 24, 40 fins
    t = dict(x.split("=", 1) for x in junctions.terms("{k*w}").split())
    for kw, w in ((2, 1), (12, 4), (13, 13), (24, 6), (40, 8)):
        k = kw / w
        for key, side, scale in (("asej", "source", 1e18), ("adej", "drain", 1e18), ("psej", "source", 1e9),
                                 ("pdej", "drain", 1e9)):
            got = value(t[key], {"k": k, "w": w}) * scale
            want = expected(kw, False, side)[0 if key in ("asej", "adej") else 1]
            assert abs(got - want) < 0.01, (key, kw, got, want)
    # 360 fins (rx_term's switch): 30 fingers of 12, 15 drain strips inside: 180 fins of area, 15 x 68 nm
    a, p = junctions.area_perimeter(360)
    assert abs(a * 1e18 - 180 * 918.0) < AREA_TOL_NM2 and abs(p * 1e9 - 1020.0) < PERIM_TOL_NM
    a, p = junctions.area_perimeter(360, side="source")      # 16 strips, the two ends with their 12 x 27 nm
    assert abs(a * 1e18 - 192 * 918.0) < AREA_TOL_NM2 and abs(p * 1e9 - (16 * 68 + 2 * 324)) < PERIM_TOL_NM


@pytest.mark.parametrize("nfin", [0, -2, "2.5", "", "two", "{}", "{2*w", True])
def test_terms_refuse_a_garbled_nfin(nfin):
    with pytest.raises(junctions.JunctionError):
        junctions.terms(nfin)


GARBLED = [
    "Nx y a vss nmos_lvt l=20n nfin=2",                     # three nodes
    "Nx y a vss vss vss nmos_lvt l=20n nfin=2",             # five nodes
    "Nx y a vss vss nmos_lvt l=20n",                        # no nfin
    "Nx y a vss vss nmos_lvt nfin=2",                       # no l
    "Nx y a vss vss nmos_lvt l=20n nfin=2 nfin=3",          # nfin twice
    "Nx y a vss vss nmos_lvt l=20n nfin=two",               # nfin not a number
    "Nx y a vss vss nmos_lvt l=20n nfin={2*w",              # unbalanced brace
    "Nx y a vss vss nmos_lvt l=20n nfin = 2",               # spaced parameter
    "Nx y a vss vss resistor l=20n nfin=2",                 # not a transistor model
    "Nx y a vss vss nmos_lvt l=20n nfin=2 ; comment",       # inline comment
    "Nx y a vss vss nmos_lvt l=20n nfin=2 asej=1 asej=2",   # a junction term twice
    "Nx y a vss vss nmos_lvt l=20n\n+ nfin=2",              # continued line
    "Mx y a vss vss nmos_lvt l=20n nfin=2",                 # MOSFET letter the kit's devices do not use
]


@pytest.mark.parametrize("line", GARBLED)
def test_garbled_transistor_line_raises(line):
    text = f"* case\n.subckt t a y vss\n{line}\n.ends t\n"
    with pytest.raises(junctions.JunctionError):
        junctions.annotate_text(text)


def test_unclosed_subckt_raises():
    with pytest.raises(junctions.JunctionError):
        junctions.annotate_text("* case\n.subckt t a y vss\nNx y a vss vss nmos_lvt l=20n nfin=2\n")


def test_deck_title_and_control_block_are_not_elements():
    deck = ("nmos title line of a deck\n"
            "Vdd vdd 0 0.7\n"
            "Nl y a vdd vdd pmos_lvt l=20n nfin=2\n"
            ".control\nnoise v(y) v1 dec 10 1 10\n.endc\n.end\n")
    got = junctions.annotate_text(deck, title=True).splitlines()
    assert got[0] == "nmos title line of a deck"
    assert got[2] == "Nl y a vdd vdd pmos_lvt l=20n nfin=2 " + U2
    assert got[4] == "noise v(y) v1 dec 10 1 10"
