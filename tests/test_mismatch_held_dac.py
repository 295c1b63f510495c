"""Known-answer cases for the DAC's threshold part held at its code in the mismatch bench's fine decks
(mismatch/search.py code_drivers, driven_part, slicer_deck with held sources, dac_deck's inverter outputs;
mismatch/cells.py CellFiles.add; mismatch/adapt.py measure_dacs and measure_effective)."""
import os
import re

import numpy as np
import pytest

from blocks.common import SimError
from mismatch import adapt as A
from mismatch import cells as C
from mismatch import draw as D
from mismatch import search as S

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = open(os.path.join(ROOT, "cells", "rx_refdac.sp")).read()


def thr_block(text=CELL):
    return dict(C.split_subckts(text))["rx_refdac_thr"]


def test_code_drivers_of_the_cell():
    nodes = S.code_drivers(thr_block())
    assert nodes == [f"c{b}{s}" for b in range(7) for s in "nb"]        # each bit's two inverters, in line order


def test_code_drivers_of_a_mismatched_copy():
    subs = D.read_subckts(CELL)
    n = len(D.devices(subs, "rx_refdac"))
    copy = D.mismatched_copy(subs, "rx_refdac", "s01p0", np.linspace(-3e-3, 3e-3, n))
    block = dict(C.split_subckts(copy))["rx_refdac_thr_s01p0_xmid"]
    assert "delvtrand" in block and S.code_drivers(block) == S.code_drivers(thr_block())


@pytest.mark.parametrize("change", [
    ("Nid0 c0b c0n vss vss nmos_slvt", "Nid0 c0b c0n vdd vss nmos_slvt"),     # nmos source not at vss
    ("Nic3 c3b c3n vdd vdd pmos_slvt", "Nic3 c3b c3n vdd vss pmos_slvt"),     # pmos bulk not at vdd
    ("Nib2 c2n c2 vss vss nmos_slvt", "Nib2 c2n c1 vss vss nmos_slvt"),       # the pair on two gates
    ("Nia5 c5n c5 vdd vdd pmos_slvt", "Nia5 c5n c5 vdd vdd nfet_x"),           # not a pmos or nmos
    ("Rlp3 c3b p3", "Xlp3 c3b p3"),                                            # something else in the part
    ("Nid6 c6b c6n vss vss nmos_slvt", "Nid6 p c6n vss vss nmos_slvt"),       # a transistor on the output
])
def test_code_drivers_refuse_another_circuit(change):
    old, new = change
    block = thr_block()
    assert old in block
    with pytest.raises(ValueError):
        S.code_drivers(block.replace(old, new))


def test_code_drivers_refuse_a_node_with_one_transistor():
    block = "\n".join(ln for ln in thr_block().splitlines() if not ln.startswith("Nib4 "))
    with pytest.raises(ValueError):
        S.code_drivers(block)


def test_driven_part_keeps_the_ladder_and_holds_the_legs():
    block = thr_block()
    text = S.driven_part(block, "part_held")
    lines = text.splitlines()
    assert lines[0].split()[:6] == [".subckt", "part_held", "p", "n", "vdd", "vss"]
    assert lines[0].split()[6:] == [f"v_{n}=0" for n in S.code_drivers(block)]
    assert not [ln for ln in lines if ln[:1].upper() == "N"]                 # no transistor left
    src = re.findall(r"^Vdrv_(\w+) (\w+) vss \{v_(\w+)\}$", text, re.M)
    assert [a for a, _, _ in src] == S.code_drivers(block) and all(a == b == c for a, b, c in src)
    kept = [ln for ln in block.splitlines() if ln[:1] in "RC"]
    assert kept and all(ln in lines for ln in kept)                          # every resistor and capacitor as it is
    assert lines[-1] == ".ends"
    with pytest.raises(ValueError):                                          # a code pin still used by a resistor
        S.driven_part(block.replace("Rtp p0 vss", "Rtp p0 c0"), "x")


def test_cell_files_add_a_derived_part(tmp_path):
    cf = C.CellFiles(str(tmp_path / "cells"), [("net", CELL)])
    cf.add("rx_refdac_thr_held", S.driven_part(cf.blocks["rx_refdac_thr"], "rx_refdac_thr_held"))
    assert cf.include_lines(["rx_refdac_thr_held"]) == [f".include {tmp_path / 'cells' / 'rx_refdac_thr_held.sp'}"]
    assert open(cf.path("rx_refdac_thr_held")).read().startswith(".subckt rx_refdac_thr_held p n vdd vss ")
    with pytest.raises(ValueError):                                          # twice
        cf.add("rx_refdac_thr_held", S.driven_part(cf.blocks["rx_refdac_thr"], "rx_refdac_thr_held"))
    with pytest.raises(ValueError):                                          # the text is another subckt's
        cf.add("other", S.driven_part(cf.blocks["rx_refdac_thr"], "rx_refdac_thr_h2"))
    with pytest.raises(ValueError):                                          # a child that no file defines
        cf.add("top", ".subckt top a\nXa a nosuch\n.ends\n")


def test_slicer_deck_with_a_held_part(tmp_path):
    cf = C.CellFiles(str(tmp_path / "cells"), [("net", CELL + "\n.subckt rx_slicer ip in rp rn ck q qb t0 t1 t2 t3 t4 t5 vdd vss\n"
                                                "R1 q vss 1k\n.ends\n")])
    cf.add("rx_refdac_thr_held", S.driven_part(cf.blocks["rx_refdac_thr"], "rx_refdac_thr_held"))
    held = {n: (0.664 if n.endswith("b") else 0.001) for n in S.code_drivers(cf.blocks["rx_refdac_thr"])}
    held["c3n"] = 0.6631234567891
    case = {"name": "es01p0t1", "sub": "rx_slicer", "values": [0.0, 0.001, 0.002], "cm_in": 0.15,
            "ref": ("dac", "ds01p0t1", 1), "trim": 32}
    dac = {"inst": "ds01p0t1", "sub": "rx_refdac_thr_held", "thr": 1, "codes": [0, 63, 37], "held": held}
    deck, _ = S.slicer_deck("t", "h", cf, [case], [dac], 0.665)
    assert not re.search(r"^Rc_", deck, re.M)                                # no code pins
    x = [ln for ln in deck.splitlines() if ln.startswith("xds01p0t1 ")][0].split()
    assert x[1:6] == ["ds01p0t1_rmp", "ds01p0t1_rmn", "vdd", "0", "rx_refdac_thr_held"]
    vals = dict(t.split("=") for t in x[6:])
    assert list(vals) == [f"v_{n}" for n in held] and float(vals["v_c3n"]) == pytest.approx(0.6631234567891, abs=1e-12)
    s = [ln for ln in deck.splitlines() if ln.startswith("xes01p0t1 ")][0].split()
    assert s[3:5] == ["ds01p0t1_rmp", "ds01p0t1_rmn"]
    assert f".include {cf.path('rx_refdac_thr_held')}" in deck
    # the trim pins: the slicer's own six lines, at the case's code (32, the start code, when none is given)
    assert s[8:14] == [f"trm_es01p0t1_{k}" for k in range(6)] and s[14:16] == ["vdd", "0"]
    ties = {ln.split()[1]: ln.split()[2] for ln in deck.splitlines() if ln.startswith("Rtrm_es01p0t1_")}
    assert ties == {f"trm_es01p0t1_{k}": ("trm_hi" if k == 5 else "0") for k in range(6)}
    deck5, _ = S.slicer_deck("t", "h", cf, [dict(case, trim=5)], [dac], 0.665)
    ties = {ln.split()[1]: ln.split()[2] for ln in deck5.splitlines() if ln.startswith("Rtrm_es01p0t1_")}
    assert [ties[f"trm_es01p0t1_{k}"] for k in range(6)] == ["trm_hi", "0", "trm_hi", "0", "0", "0"]
    with pytest.raises(ValueError):
        S.slicer_deck("t", "h", cf, [dict(case, trim=64)], [dac], 0.665)
    with pytest.raises(ValueError):                                          # held needs one threshold's part
        S.slicer_deck("t", "h", cf, [case], [dict(dac, thr=None)], 0.665)


def test_dac_deck_prints_the_inverter_outputs():
    nodes = ["c0n", "c0b"]
    dac = {"inst": "ds02p1", "sub": "rx_refdac_s02p1", "ops": [(3, 64, 120), (4, 65, 121)],
           "parts": [("xlo", nodes), ("xmid", nodes), ("xhi", nodes)]}
    deck, names = S.dac_deck("t", "h", type("W", (), {"include_lines": lambda self, n: []})(), [dac], 0.665)
    assert "set numdgt=12" in deck
    assert names[:3] == ["t_ds02p1_0_3", "h_ds02p1_0_3_c0n", "h_ds02p1_0_3_c0b"]
    assert len(names) == 2 * 3 * 3
    assert re.search(r"^let h_ds02p1_1_65_c0b = v\(xds02p1\.xmid\.c0b\)$", deck, re.M)
    assert re.search(r"^print h_ds02p1_2_121_c0n >> values\.txt$", deck, re.M)      # into the deck's own file
    assert S.VALUES_FILE == "values.txt"


def test_runner_reads_the_values_file(tmp_path, monkeypatch):
    calls = []

    def fake_run(d, deck, log):
        calls.append(os.path.exists(os.path.join(d, S.VALUES_FILE)))
        with open(log, "w") as fh:
            fh.write("t_d_0_5 = 0.0123\nNote: Starting dynamic gmin stepping\n")
        with open(os.path.join(d, S.VALUES_FILE), "w") as fh:
            fh.write("h_d_0_5_c0n = 6.635301255030e-01\n")
        return 0.5

    monkeypatch.setattr(S, "run_ngspice", fake_run)
    r = S.Runner(str(tmp_path), 1)
    out = r.run([("dac", "deck", ["t_d_0_5", "h_d_0_5_c0n"])])
    assert out == [{"t_d_0_5": 0.0123, "h_d_0_5_c0n": 0.663530125503}] and r.cpu == 0.5
    stale = tmp_path / "001_dac"
    stale.mkdir()
    (stale / S.VALUES_FILE).write_text("h_d_0_5_c0n = 1.0\n")
    r.run([("dac", "deck", ["t_d_0_5"])])
    assert calls == [False, False]                                           # a file left from before is removed

    def no_file(d, deck, log):
        with open(log, "w") as fh:
            fh.write("t_d_0_5 = 0.0123\n")
        return 0.5

    monkeypatch.setattr(S, "run_ngspice", no_file)
    with pytest.raises(SimError):                                            # a value that is in no file
        S.Runner(str(tmp_path / "b"), 1).run([("dac", "deck", ["t_d_0_5", "h_d_0_5_c0n"])])


class FakeRunner:
    def __init__(self):
        self.decks = []

    def run(self, items):
        out = []
        for _, deck, names in items:
            self.decks.append(deck)
            vals = {}
            for nm in names:
                parts = nm.split("_")
                code = int(parts[3])
                vals[nm] = 1e-3 * code if nm.startswith("t_") else 0.6 + 1e-4 * code + (1e-6 if parts[4] == "c0b" else 0)
            out.append(vals)
        return out


def make_adaptation(tmp_path, parts):
    cf = C.CellFiles(str(tmp_path / "cells"), [("net", CELL), ("mm", "\n".join(
        D.mismatched_copy(D.read_subckts(CELL), "rx_refdac", "s01p0", np.zeros(len(D.devices(
            D.read_subckts(CELL), "rx_refdac")))).splitlines()))])
    thr = np.tile(np.linspace(-0.2, 0.2, 128), (3, 1))
    link = {"dac": {"thr_v": np.tile(thr, (4, 1, 1)).tolist()}, "slicer": {"offset_v": np.zeros((4, 3)).tolist()}}
    ad = A.Adaptation(FakeRunner(), "h", cf, 0.665, str(tmp_path), [("seed_01", 1001)], [0], {"seed_01": link},
                      {"seed_01": np.zeros((4, 3))}, thr, None, 43, parts=parts)
    return ad, cf


def test_measure_dacs_keeps_the_inverter_outputs(tmp_path):
    parts = D.dac_parts(D.read_subckts(CELL))
    ad, _ = make_adaptation(tmp_path, parts)
    ad.measure_dacs({("seed_01", 0): [[5, 6], [30], [50]]}, "g")
    h = ad.held[("seed_01", 0)]
    assert sorted(h[0]) == [5, 6] and sorted(h[1]) == [30] and sorted(h[2]) == [50]
    assert list(h[0][6]) == S.code_drivers(thr_block())
    assert h[0][6]["c0b"] == pytest.approx(0.6 + 6e-4 + 1e-6, abs=1e-15) and h[2][50]["c4n"] == pytest.approx(0.605)
    assert "v(xds01p0.xhi.c6b)" in ad.runner.decks[0]
    ad2, _ = make_adaptation(tmp_path / "b", None)                           # without parts: nothing held
    ad2.measure_dacs({("seed_01", 0): [[5], [30], [50]]}, "g")
    assert ad2.held[("seed_01", 0)] == [{}, {}, {}] and "h_" not in ad2.runner.decks[0]


def test_measure_effective_holds_the_part_at_its_code(tmp_path, monkeypatch):
    parts = D.dac_parts(D.read_subckts(CELL))
    ad, cf = make_adaptation(tmp_path, parts)
    ad.measure_dacs({("seed_01", 0): [[5], [30], [50, 51]]}, "g")
    seen = {}

    def fake_find_flips(runner, label, header, cells, vdd, cases, centre, window, dacs_of_case=None):
        seen.update(dacs_of_case)
        seen.update({"trim_" + c["name"]: c["trim"] for c in cases})
        return {c["name"]: (centre[c["name"]] + 1e-4, centre[c["name"]] - 1e-4) for c in cases}

    monkeypatch.setattr(S, "find_flips", fake_find_flips)
    keys = [("seed_01", 0, 2)]
    codes = {"seed_01": np.array([[5, 30, 51]] * 4)}
    eff, hyst = A.measure_effective(None, "h", cf, 0.665, keys, codes, {keys[0]: 0.01}, {"seed_01": [0.15] * 3},
                                    parts, "thr0_", ad.held, {keys[0]: 27})
    assert eff[keys[0]] == pytest.approx(0.01) and hyst[keys[0]] == pytest.approx(2e-4)
    assert seen["trim_es01p0t2"] == 27                                        # the slicer at its trim code
    d = seen["es01p0t2"]
    assert d["sub"] == "rx_refdac_thr_s01p0_xhi_held" and d["held"] is ad.held[("seed_01", 0)][2][51]
    assert "rx_refdac_thr_s01p0_xhi_held" in cf.blocks
    codes["seed_01"][0, 2] = 52                                               # no operating point there
    with pytest.raises(SimError):
        A.measure_effective(None, "h", cf, 0.665, keys, codes, {keys[0]: 0.01}, {"seed_01": [0.15] * 3}, parts,
                            "thr1_", ad.held, {keys[0]: 27})
