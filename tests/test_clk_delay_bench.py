"""The clk_delay bench's carry measurement (benches/clk_delay.sp, its own lines, cut from the deck): the pairs it
takes are the carries of the codes it sweeps, and on delays with a known answer it returns the smallest carry
step, wherever it lies and whichever of two dips is deeper; delays that are too few fail."""
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "clk_delay.sp")
CARRIES = [(0, 1), (1, 2), (3, 4), (7, 8), (15, 16), (31, 32), (47, 48)]
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def deck_codes():
    m = re.search(r"^compose codes values ([\d ]+)$", open(DECK).read(), re.M)
    assert m, "benches/clk_delay.sp: no code list"
    return [int(x) for x in m.group(1).split()]


def carry_lines():
    """The deck's lines from 'compose clo' to the figure's echo and its guard (comments dropped)."""
    text = open(DECK).read()
    m = re.search(r"^compose clo values [^\n]*\n.*?^  echo \"carry measurement: [^\n]*\nend\n", text, re.M | re.S)
    assert m, "benches/clk_delay.sp: no carry measurement found"
    return [line for line in m.group(0).splitlines() if not line.startswith("*")]


def test_pairs_are_the_carries_and_the_figures_take_their_codes():
    codes = deck_codes()
    clo = [int(x) for x in carry_lines()[0].split()[3:]]
    assert [(codes[i], codes[i + 1]) for i in clo] == CARRIES
    text = open(DECK).read()
    for name, code in (("d0", 0), ("d31", 31), ("d32", 32), ("d63", 63)):
        i = int(re.search(rf"^let {name} = dly\[(\d+)\]$", text, re.M).group(1))
        assert codes[i] == code, name


def run_carries(tmp_path, delays):
    """The carry lines on the deck's codes with the delays given (ps, one a code of the list)."""
    deck = ["* carry measurement test", "V1 a 0 dc 0", "R1 a 0 1k", ".control", "op",
            "compose codes values " + " ".join(str(c) for c in deck_codes()),
            "compose dly values " + " ".join(f"{d:.6f}" for d in delays), *carry_lines(), ".endc", ".end"]
    path = tmp_path / "carry.sp"
    path.write_text("\n".join(deck) + "\n")
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60).stdout
    hits = re.findall(r"^carry_step_min_ps = (\S+)$", out, re.M)
    if len(hits) != 1:
        raise ValueError(out)
    return float(hits[0])


@needs_ngspice
def test_a_uniform_line_reads_its_unit_step(tmp_path):
    codes = deck_codes()
    assert run_carries(tmp_path, [90.0 + 1.5 * c for c in codes]) == pytest.approx(1.5, abs=1e-6)
    assert run_carries(tmp_path, [90.0 + 3.0 * c for c in codes]) == pytest.approx(3.0, abs=1e-6)


@needs_ngspice
def test_the_deeper_dip_wins_in_either_order(tmp_path):
    codes = deck_codes()

    def line(dips):
        d = {c: 90.0 + 2.0 * c for c in codes}
        for (a, b), step in dips.items():
            d[b] = d[a] + step
            for c in codes:                     # the codes above keep their steps
                if c > b:
                    d[c] = d[c] + step - 2.0
        return [d[c] for c in codes]
    assert run_carries(tmp_path, line({(7, 8): -3.0})) == pytest.approx(-3.0, abs=1e-6)
    assert run_carries(tmp_path, line({(1, 2): -1.0, (47, 48): -2.0})) == pytest.approx(-2.0, abs=1e-6)
    assert run_carries(tmp_path, line({(1, 2): -2.0, (47, 48): -1.0})) == pytest.approx(-2.0, abs=1e-6)
    # the sign kept: a step from 31 to 32 of -0.5 ps reads -0.5 (a minimum of the steps' sizes would read 0.5)
    assert run_carries(tmp_path, line({(31, 32): -0.5})) == pytest.approx(-0.5, abs=1e-6)


@needs_ngspice
def test_too_few_delays_fail(tmp_path):
    with pytest.raises(ValueError):
        run_carries(tmp_path, [90.0, 92.0, 94.0])
