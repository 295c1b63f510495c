"""docs/plot_layout.py under $PYTHON_EXE (KLayout's module): a small routed top with two macros is drawn, and a
missing GDS, another top cell, a layout without routing and a top without its macros each fail."""
import os
import struct
import subprocess
import sys
import zlib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "docs", "plot_layout.py")

MAKE = r'''
import sys, klayout.db as kdb
out, top_name, routed, macros, order = sys.argv[1], sys.argv[2], sys.argv[3] == "1", sys.argv[4] == "1", sys.argv[5]
ly = kdb.Layout(); ly.dbu = 0.001
blk = ly.create_cell("dq_lane")
for (ln, dt) in ((100, 0), (19, 0)):
    blk.shapes(ly.layer(ln, dt)).insert(kdb.Box(0, 0, 20000, 20000))
if routed:
    for k, ln in enumerate((20, 30, 40, 50)):
        blk.shapes(ly.layer(ln, 0)).insert(kdb.Box(1000 * k, 0, 1000 * k + 40, 20000))
blk.shapes(ly.layer(50, 251)).insert(kdb.Box(0, 0, 100, 100))
top = ly.create_cell(top_name)
top.shapes(ly.layer(235, 5)).insert(kdb.Box(0, 0, 60000, 50000))
if routed:
    for k, ln in enumerate((20, 30, 40, 50, 60, 70)):
        top.shapes(ly.layer(ln, 0)).insert(kdb.Box(0, 22000 + 500 * k, 60000, 22000 + 500 * k + 40))
if macros:
    at = [(2000, 2000), (34000, 2000)]
    for x, y in (at if order == "12" else at[::-1]):
        top.insert(kdb.CellInstArray(blk.cell_index(), kdb.Trans(x, y)))
else:
    blk.delete()
ly.write(out)
'''


def _python_exe():
    exe = os.environ.get("PYTHON_EXE")
    assert exe and os.path.isfile(exe), "PYTHON_EXE (a Python with KLayout's module) is not set or not a file"
    return exe


def _flow(tmp_path, top="ipam_logic", routed=True, macros=True, order="12"):
    d = tmp_path / "flow"
    gds = d / "results" / "asap7" / "ipam_logic" / "base" / "6_final.gds"
    gds.parent.mkdir(parents=True)
    subprocess.run([_python_exe(), "-c", MAKE, str(gds), top, str(int(routed)), str(int(macros)), order],
                   check=True)
    return d


def _plot(flow, out):
    return subprocess.run([_python_exe(), SCRIPT, "--flow", str(flow), "--run", "a test run", "--out", str(out),
                           "--window", "10", "--px", "800"], capture_output=True, text=True)


def _png_size(path):
    with open(path, "rb") as fh:
        head = fh.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


@pytest.mark.parametrize("order", ["12", "21"])
def test_a_routed_top_is_drawn_with_its_window(tmp_path, order):
    out = tmp_path / "plot.png"
    r = _plot(_flow(tmp_path, order=order), out)
    assert r.returncode == 0, r.stderr
    w, h = _png_size(out)
    assert w == 800 and 300 < h < 800           # the die and the window beside it: wider than high
    assert "window 10 um" in r.stdout and "a test run" in r.stdout
    # the window sits on the macro corner nearest the die's centre (30, 25): the first macro's upper right (22, 22)
    # is 8.5 um from it, the second's upper left (34, 22) 5 um, whichever the top places first
    assert "at (34.0, 22.0)" in r.stdout


@pytest.mark.parametrize("kw, why", [(dict(top="other"), "top cells"), (dict(routed=False), "routing layer"),
                                     (dict(macros=False), "dq_lane")])
def test_a_wrong_layout_fails(tmp_path, kw, why):
    out = tmp_path / "plot.png"
    r = _plot(_flow(tmp_path, **kw), out)
    assert r.returncode == 1 and why in r.stderr and not out.exists()


def test_a_missing_gds_fails(tmp_path):
    r = _plot(tmp_path / "nothing", tmp_path / "plot.png")
    assert r.returncode == 1 and "no " in r.stderr
