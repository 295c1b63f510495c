"""Known-answer cases for the mismatch bench's per-deck includes (mismatch/cells.py)."""
import os

import pytest

from mismatch import cells as C
from mismatch import search as S
from mismatch import zq_part as Z

NETLIST = """* cells, as signoff writes them
.subckt inv a y vdd vss
* a comment inside
Nn y a vss vss nmos_slvt l=20n
+ nfin=2
Np y a vdd vdd pmos_slvt l=20n nfin=2
.ends inv

.subckt buf a y vdd vss
Xi1 a m vdd vss inv
Xi2 m y vdd vss
+ inv
.ends buf
.subckt other a vdd vss n=1
Xb a b vdd vss buf n=2
.ends other
"""
COPIES = """* mismatched copies
.subckt inv_s01 a y vdd vss
Nn y a vss vss nmos_slvt l=20n nfin=2 delvtrand=1e-3
.ends inv_s01
"""


def test_split_subckts_keeps_each_block_verbatim():
    blocks = dict(C.split_subckts(NETLIST))
    assert list(blocks) == ["inv", "buf", "other"]
    assert blocks["inv"] == ("\n".join(NETLIST.splitlines()[1:7])) + "\n"      # comment and '+' line kept
    assert C.instantiated(blocks["buf"]) == ["inv", "inv"]                    # a '+' line's subckt name too
    assert C.instantiated(blocks["other"]) == ["buf"]                         # a parameter is not a name


@pytest.mark.parametrize("bad", [
    ".subckt a x\n.subckt b y\n.ends b\n.ends a\n",        # nested
    ".ends a\n",                                            # .ends alone
    ".subckt a x\nR1 x 0 1\n",                              # no .ends
    ".subckt a x\n.ends a\n.subckt a x\n.ends a\n",         # twice
    "R1 x 0 1\n.subckt a x\n.ends a\n",                     # a line that no deck would see
])
def test_split_subckts_refuses(bad):
    with pytest.raises(ValueError):
        C.split_subckts(bad)


def test_cell_files_include_what_a_deck_instantiates(tmp_path):
    cf = C.CellFiles(str(tmp_path / "cells"), [("net", NETLIST), ("mm", COPIES)])
    assert sorted(os.listdir(tmp_path / "cells")) == ["buf.sp", "inv.sp", "inv_s01.sp", "other.sp"]
    assert (tmp_path / "cells" / "buf.sp").read_text() == dict(C.split_subckts(NETLIST))["buf"]
    assert cf.closure(["other"]) == ["inv", "buf", "other"]                   # children first, each once
    assert cf.closure(["inv_s01", "BUF", "inv"]) == ["inv_s01", "inv", "buf"]
    lines = cf.include_lines(["buf"])
    assert lines == [f".include {tmp_path / 'cells' / 'inv.sp'}", f".include {tmp_path / 'cells' / 'buf.sp'}"]
    with pytest.raises(ValueError):
        cf.include_lines(["nand"])                                            # not in any file
    with pytest.raises(ValueError):
        cf.include_lines([])


def test_cell_files_refuse_a_missing_child_or_a_name_twice(tmp_path):
    with pytest.raises(ValueError):
        C.CellFiles(str(tmp_path / "a"), [("net", ".subckt top a\nXa a nand\n.ends top\n")])
    with pytest.raises(ValueError):
        C.CellFiles(str(tmp_path / "b"), [("net", NETLIST), ("mm", NETLIST)])


def test_slicer_deck_includes_its_own_subckts_only(tmp_path):
    cf = C.CellFiles(str(tmp_path / "cells"), [("net", NETLIST), ("mm", COPIES)])
    case = {"name": "k", "sub": "inv_s01", "values": [0.0, 1e-3, 2e-3], "cm_in": 0.2, "ref": ("cm", 0.3, 0.0), "trim": 32}
    deck, _ = S.slicer_deck("t", "hdr.sp", cf, [case], [], 0.665)
    inc = [ln for ln in deck.splitlines() if ln.startswith(".include")]
    assert inc == [".include hdr.sp", f".include {tmp_path / 'cells' / 'inv_s01.sp'}"]


def test_every_deck_kind_includes_its_own_subckts_only(tmp_path):
    cf = C.CellFiles(str(tmp_path / "cells"), [("net", NETLIST), ("mm", COPIES)])
    inc = lambda deck: [ln.split()[1] for ln in deck.splitlines() if ln.startswith(".include")]     # noqa: E731
    p = lambda n: str(tmp_path / "cells" / f"{n}.sp")                                               # noqa: E731
    deck, _ = S.dac_deck("t", "hdr.sp", cf, [{"inst": "d", "sub": "buf", "ops": [(0, 1, 2)]}], 0.665)
    assert inc(deck) == ["hdr.sp", p("inv"), p("buf")]
    deck, _ = S.ctle_deck("t", "hdr.sp", cf, ["inv", "inv_s01"], [0.1, 0.2, 0.3, 0.4], 0.665)
    assert inc(deck) == ["hdr.sp", p("inv"), p("inv_s01")]
    deck, _ = Z.decision_deck("t", "hdr.sp", cf, [{"name": "a", "sub": "other", "rsel": 0, "v_pad": 0.1}], 0.665)
    assert inc(deck) == ["hdr.sp", p("inv"), p("buf"), p("other")]
    with pytest.raises(ValueError):
        Z.decision_deck("t", "hdr.sp", cf, [{"name": "a", "sub": "zq_comparator", "rsel": 0, "v_pad": 0.1}], 0.665)
