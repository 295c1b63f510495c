"""docs/make_datasheet.py: a synthetic sign-off run folder with known figures, and broken ones that must fail."""
import os
import sys
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "docs"))

import make_datasheet as ds            # noqa: E402
from lane.deck import SUPPLIES, ENERGY_WEIGHT   # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "ipamdqslice.limits.toml")


def _spec():
    with open(LIMITS, "rb") as fh:
        d = tomllib.load(fh)
    return d["spec"], [c["name"] for c in d["corner"]]


def make_run(tmp_path, energy_off=0.0, drop_code=None, table_garble=False):
    rows, corners = _spec()
    spec = tmp_path / "spec"
    spec.mkdir()
    vals = ["row,where,value,unit,netlist"]
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    for k, r in enumerate(rows):
        about = r["about"].replace("|", "\\|")
        if r["figure"].startswith("flow."):
            table.append(f"| {about} | at least 0 |  | ns |  |  |  | not measured |")
            continue
        for c in r.get("corners", corners):
            vals.append(f"{r['name']},{c},{10 + k + 0.25},{r.get('unit', '')},schematic")
        table.append(f"| {about} | x | 1 | u | {corners[0]} | 1 | 1 | met on the schematic |")
    if table_garble:
        table[3] = "| only | three | cells |"
    (spec / "values.csv").write_text("\n".join(vals) + "\n")
    (spec / "table.md").write_text("\n".join(table) + "\n")
    for i, c in enumerate(corners):
        # one log a corner: bench lane prints the trained codes and the energy by block of one run
        codes = {f"code_{x}": 10 + i for x in ds.BRANCHES}
        codes.update({"code_term_trim": 7, "code_delay": 20 + i})
        codes.update({f"code_dac_p{p}_{t}": 18 + 13 * j + p for p in range(4)
                      for j, t in enumerate(("low", "mid", "high"))})
        if drop_code:
            codes.pop(drop_code)
        ln = spec / "lane" / c
        ln.mkdir(parents=True)
        e = {s: 0.01 * (j + 1) for j, s in enumerate(SUPPLIES)}
        total = sum(e[s] * ENERGY_WEIGHT[s] for s in SUPPLIES) + energy_off
        lane = {f"energy_{s}_pj_per_bit": v for s, v in e.items()}
        lane.update({"energy_pj_per_bit": total})
        lane.update(codes)
        # the known limitations' figures: lane's at every corner, a value a figure and a corner
        lane.update({n: 100 + 10 * i + j for j, n in enumerate(limitation_names("lane"))})
        (ln / "command.log").write_text("# a comment\n" + "".join(f"{n} = {v}\n" for n, v in lane.items()))
    mm = spec / "mismatch" / "ss_0p665V_100C"
    mm.mkdir(parents=True)
    (mm / "command.log").write_text("".join(f"{n} = {200 + j}\n" for j, n in enumerate(limitation_names("mismatch"))))
    return tmp_path


def limitation_names(bench, table=None):
    table = ds.LIMITATION_FIGURES if table is None else table
    return [n for _, _, figs in table for _, b, n, _ in figs if b == bench and isinstance(n, str)]


def make_bench_run(tmp_path, drop=None):
    _, corners = _spec()
    for i, c in enumerate(corners):
        for bench in ("tx_ser4to1", "tx_driver"):
            d = tmp_path / "benches" / "spec" / bench / c
            d.mkdir(parents=True)
            names = [n for n in limitation_names(bench, ds.BENCH_LIMITATIONS) if n != drop]
            (d / "run.log").write_text("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
                                       + "".join(f"{n} = {300 + 10 * i + j}\n" for j, n in enumerate(names)))
    return tmp_path / "benches"


RELEASE_LOG = """signoff 1.4: ipamdqslice (models, asap7); logs in build/signoff/ipamdqslice
PASS  lock         2 of 2 items passed, 0 s
PASS  spec         25 of 25 items passed, 2000 s
PASS  faults       5 of 5 items passed, 90 s
SIGNOFF PASS ipamdqslice (signed off): 3 passed
"""


def test_known_sheet(tmp_path):
    text = ds.build(str(make_run(tmp_path)), "a synthetic run")
    rows, corners = _spec()
    assert "- Run: a synthetic run." in text
    k = [r["name"] for r in rows].index("zout_max")
    line = next(l for l in text.splitlines() if l.startswith("| zout_max |"))
    # zout_max binds at ss alone and the synthetic lane logs of tt and ff do not print it: the ss figure alone
    assert f"| <= 56 ohm | - | {10 + k + 0.25:.4g} ohm (ss only) | - |" in line
    assert "transistors" in line and "| ss_0p665V_100C |" in line
    sw = next(l for l in text.splitlines() if l.startswith("| subeye_width |"))
    assert "model (estimate)" in sw
    fl = next(l for l in text.splitlines() if l.startswith("| flow_setup_slack |"))
    assert "no figure" in fl and "not measured" in fl
    # the codes of the second corner, the DAC of phase 3, and the energy sum
    assert f"| {corners[1]} | 11 11 11 11 11 | 7 | 18 / 31 / 44, 19 / 32 / 45, 20 / 33 / 46, 21 / 34 / 47 | 21 |" in text
    total = sum(0.01 * (j + 1) * ENERGY_WEIGHT[s] for j, s in enumerate(SUPPLIES))
    assert f"**{total:.4f}**" in text
    assert "| clock receiver | " in text and "| 0.125 |" in text
    # every port of the three parents is in one pin group
    n_ports = sum(len(ds.subckt_ports(os.path.join(ROOT, rel), part)) for part, rel in ds.PARENTS)
    counts = [int(l.split("|")[3]) for l in text.split("## Pins")[1].split("## Codes")[0].splitlines()
              if l.startswith("| tx_slice") or l.startswith("| rx_slice") or l.startswith("| clk_path")]
    assert sum(counts) == n_ports
    assert "phase 2's high threshold" in text


def test_pin_groups_known_answer():
    g = ds.pin_groups(["d0", "d1", "d2", "ck0", "cmu0_0", "cmu0_1", "p0cl0", "p0cl1", "p1cl0", "vdd_ser", "vss"])
    assert g == [("d", "d0", "d2", 3), ("ck0", "ck0", "ck0", 1), ("cmu0_", "cmu0_0", "cmu0_1", 2),
                 ("p0cl", "p0cl0", "p0cl1", 2), ("p1cl", "p1cl0", "p1cl0", 1), ("vdd_ser", "vdd_ser", "vdd_ser", 1),
                 ("vss", "vss", "vss", 1)]


@pytest.mark.parametrize("kw", [dict(energy_off=0.01), dict(drop_code="code_dac_p2_mid"), dict(drop_code="code_delay"),
                                dict(table_garble=True)])
def test_broken_runs_fail(tmp_path, kw):
    with pytest.raises(ds.SheetError):
        ds.build(str(make_run(tmp_path, **kw)), "broken")


def test_missing_and_garbled_values_fail(tmp_path):
    run = make_run(tmp_path)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nzout_max,ss_0p665V_100C,abc,ohm,schematic\n")
    with pytest.raises((ds.SheetError, ds.ReportError)):
        ds.build(str(run), "garbled")
    os.remove(run / "spec" / "values.csv")
    with pytest.raises((ds.SheetError, ds.ReportError)):
        ds.build(str(run), "missing")
    assert ds.main(["--run", str(run), "--run-name", "x", "--out", str(tmp_path / "o.md")]) == 1
    assert not (tmp_path / "o.md").exists()


def test_source_of_names_the_flow_the_model_and_the_transistors():
    flow = ds.source_of({"bench": "flow", "figure": "setup_slack_ns"}, "configured")
    assert "stock OpenROAD flow" in flow and "transistors" not in flow
    assert ds.source_of({"bench": "lane", "figure": "subeye_width_ui"}, "schematic").startswith("model (estimate)")
    assert ds.source_of({"bench": "lane", "figure": "zout_max_ohm"}, "schematic") == "transistors (schematic)"


def test_min_typical_max_over_corners_in_both_orders():
    """spread(): the least and greatest name their corner whichever order the corners come in; typical is tt's."""
    a = [("tt_0p70V_25C", 2.0, True), ("ss_0p665V_100C", 1.0, True), ("ff_0p735V_0C", 3.0, False)]
    assert ds.spread(a, "mV") == ("1 mV (ss)", "2 mV", "3 mV (ff)")
    b = [("tt_0p70V_25C", 2.0, True), ("ss_0p665V_100C", 3.0, True), ("ff_0p735V_0C", 1.0, False)]
    assert ds.spread(b) == ("1 (ff)", "2", "3 (ss)")
    assert ds.spread([("ss_0p665V_100C", 5.0, True), ("tt_0p70V_25C", None, False)]) == ("-", "5 (ss only)", "-")
    assert ds.spread([("tt_0p70V_25C", 0.0, True)], "ns") == ("-", "0 ns", "-")


def test_a_row_not_judged_at_a_corner_reads_that_corners_log(tmp_path):
    """subeye_height binds at ss; its figure at tt and ff comes from the lane's log there."""
    run = make_run(tmp_path)
    rows, corners = _spec()
    k = [r["name"] for r in rows].index("subeye_height")
    for c, v in (("tt_0p70V_25C", 40.0), ("ff_0p735V_0C", 90.0)):
        with open(run / "spec" / "lane" / c / "command.log", "a") as fh:
            fh.write(f"subeye_height_mv = {v}\n")
    line = next(l for l in ds.build(str(run), "x").splitlines() if l.startswith("| subeye_height |"))
    assert f"| {10 + k + 0.25:.4g} mV (ss) | 40 mV | 90 mV (ff) |" in line


def test_known_limitations_and_release(tmp_path):
    run = make_run(tmp_path)
    rel = tmp_path / "release.txt"
    rel.write_text(RELEASE_LOG)
    text = ds.build(str(run), "a synthetic run", release_log=str(rel), release_name="a synthetic --release run",
                    bench_run=str(make_bench_run(tmp_path)), bench_run_name="a synthetic bench run")
    assert "**SIGNOFF PASS ipamdqslice (signed off): 3 passed**" in text
    assert "PASS  spec         25 of 25 items passed, 2000 s" in text
    lim = text.split("## Known limitations")[1]
    # the lane's first limitation figure at tt (100), ss (110), ff (120); the mismatch bench at ss only
    first = limitation_names("lane")[0]
    label = next(lb for _, _, figs in ds.LIMITATION_FIGURES for lb, b, n, _ in figs if n == first)
    assert f"| {label} | 100 ps | 110 ps | 120 ps |" in lim
    assert "| slicer offset sigma (240 slicers, 20 seeds) | not run here | 200 mV | not run here |" in lim
    assert "| narrowest single UI over PRBS7 | 300 ps | 310 ps | 320 ps |" in lim
    assert "| supply peak on 3 -> 0 | 300 mA | 310 mA | 320 mA |" in lim
    assert "### CI's time" in lim and "| commit | cores |" in lim


def test_stretch_rows_missed_are_listed(tmp_path):
    run = make_run(tmp_path)
    rows, corners = _spec()
    lines = (run / "spec" / "values.csv").read_text().splitlines()
    lines = [l for l in lines if not l.startswith("rlm_stretch,")]
    lines += [f"rlm_stretch,{corners[0]},0.99,,schematic", f"rlm_stretch,{corners[1]},0.95,,schematic"]
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    lim = ds.build(str(run), "x").split("### Stretch rows missed")[1].split("###")[0]
    assert "rlm_stretch: 0.95 at ss_0p665V_100C" in lim and "0.99" not in lim


@pytest.mark.parametrize("garble", ["no verdict", "no checks", "not a release"])
def test_a_garbled_release_log_fails(tmp_path, garble):
    run = make_run(tmp_path)
    rel = tmp_path / "release.txt"
    name = "a --release run"
    if garble == "no verdict":
        rel.write_text(RELEASE_LOG.rsplit("SIGNOFF", 1)[0])
    elif garble == "no checks":
        rel.write_text("SIGNOFF PASS x\n")
    else:
        rel.write_text(RELEASE_LOG)
        name = "CI's run"
    with pytest.raises(ds.SheetError):
        ds.build(str(run), "x", release_log=str(rel), release_name=name)
    with pytest.raises(ds.SheetError):
        ds.build(str(run), "x", release_log=str(tmp_path / "none.txt"), release_name=name)


def test_a_missing_limitation_figure_fails(tmp_path):
    run = make_run(tmp_path)
    with pytest.raises(ds.SheetError):
        ds.build(str(run), "x", bench_run=str(make_bench_run(tmp_path, drop="edge_spread_prbs_ps")),
                 bench_run_name="y")
    log = run / "spec" / "mismatch" / "ss_0p665V_100C" / "command.log"
    log.write_text(log.read_text().replace("zq_mismatch_zout_min_ohm", "zq_mismatch_zout_low"))
    with pytest.raises(ds.SheetError):
        ds.build(str(run), "x")
    log.write_text("zq_mismatch_zout_min_ohm = forty\n")
    with pytest.raises(ds.SheetError):
        ds.build(str(run), "x")


def test_the_wire_load_page_must_be_the_studys(tmp_path):
    run = make_run(tmp_path)
    page = tmp_path / "wl.md"
    page.write_text("# Something else\n")
    with pytest.raises(ds.SheetError):
        ds.build(str(run), "x", wireloads=str(page))
    page.write_text("# Wire loads doubled: how every row moves\n\nGenerated by wireloads/report.py (`make "
                    "wireloads`); do not edit by hand.\n\n- a summary line\n\n| row | corner |\n|---|---|\n")
    text = ds.build(str(run), "x", wireloads=str(page))
    assert "- a summary line" in text.split("## Wire loads doubled")[1]


def test_derived_limitation_figures_known_answers(tmp_path):
    """The height that the trained instant gives away is best less trained (12 mV, and -12 with the two swapped:
    the sign); the mid sub-eye's offset from its centre is (left - right) / 2; the Zout margin to 44 ohm is
    negative below it."""
    run = make_run(tmp_path)
    _, corners = _spec()
    for c, (trained, best) in zip(corners, ((40.0, 52.0), (52.0, 40.0), (30.0, 30.5))):
        with open(run / "spec" / "lane" / c / "command.log") as fh:
            text = "".join(l for l in fh if not l.startswith(("subeye_height_mv ", "subeye_height_at_best_offset_mv ",
                                                               "subeye_mid_left_ps ", "subeye_mid_right_ps ")))
        text += (f"subeye_height_mv = {trained}\nsubeye_height_at_best_offset_mv = {best}\n"
                 "subeye_mid_left_ps = 26.0\nsubeye_mid_right_ps = 16.0\n")
        (run / "spec" / "lane" / c / "command.log").write_text(text)
    mm = run / "spec" / "mismatch" / "ss_0p665V_100C" / "command.log"
    mm.write_text("\n".join(l if not l.startswith("zq_mismatch_zout_min_ohm ") else "zq_mismatch_zout_min_ohm = 43.9"
                             for l in mm.read_text().splitlines()) + "\n")
    lim = ds.build(str(run), "x").split("## Known limitations")[1]
    assert "| height given away | 12 mV | -12 mV | 0.5 mV |" in lim
    assert "| lane: the trained instant after the mid sub-eye's centre | 5 ps | 5 ps | 5 ps |" in lim
    assert "| margin to 44 ohm | not run here | -0.1 ohm | not run here |" in lim
