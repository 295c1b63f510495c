"""wireloads/report.py and wireloads/run.py: the wire-load study's page from signoff's values.csv and the benches'
logs, on synthetic run folders with a known answer (no ngspice), and the study's plan against today's
configuration."""
import os
import subprocess

import pytest

from lane.deck import SUPPLIES, ENERGY_WEIGHT
from wireloads import report, run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

ROW_MIN = {"name": "zout_min", "bench": "lane", "figure": "zout_min_ohm", "min": 44, "max": None,
           "corners": ["ss"], "stretch": False, "unit": "ohm", "own": False}
ROW_MAX = {"name": "energy", "bench": "lane", "figure": "energy_pj_per_bit", "min": None, "max": 0.7,
           "corners": ["tt", "ss"], "stretch": False, "unit": "pJ/bit", "own": False}


def write(path, text):
    os.makedirs(os.path.dirname(str(path)), exist_ok=True)
    with open(str(path), "w") as fh:
        fh.write(text)


def test_worst_takes_the_limit_side_in_either_order():
    assert report.worst([46.0, 52.0], ROW_MIN) == 46.0
    assert report.worst([52.0, 46.0], ROW_MIN) == 46.0
    assert report.worst([0.1, 0.3], ROW_MAX) == 0.3
    assert report.worst([0.3, 0.1], ROW_MAX) == 0.3
    with pytest.raises(report.ReportError):
        report.worst([], ROW_MIN)


def test_margin_sign_for_a_min_and_a_max_row():
    assert report.margin(ROW_MIN, 46.0) == pytest.approx(2.0)
    assert report.margin(ROW_MIN, 43.0) == pytest.approx(-1.0)
    assert report.margin(ROW_MAX, 0.65) == pytest.approx(0.05)
    assert report.margin(ROW_MAX, 0.75) == pytest.approx(-0.05)


def test_read_values_known_and_garbled(tmp_path):
    p = tmp_path / "values.csv"
    write(p, "row,where,value,unit,netlist\nzout_min,ss wload=2.0,46.25,ohm,schematic\n")
    assert report.read_values(str(p), expect_wload=2.0) == {("zout_min", "ss"): 46.25}
    with pytest.raises(report.ReportError):               # a wload = 2 table read as the wload = 1 run
        report.read_values(str(p))
    write(p, "row,where,value,unit,netlist\nzout_min,ss,4x6,ohm,schematic\n")
    with pytest.raises(report.ReportError):
        report.read_values(str(p))
    write(p, "row,where,value,unit,netlist\nzout_min,ss,46,ohm,schematic\nzout_min,ss,47,ohm,schematic\n")
    with pytest.raises(report.ReportError):
        report.read_values(str(p))
    write(p, "a,b\n1,2\n")
    with pytest.raises(report.ReportError):
        report.read_values(str(p))
    with pytest.raises(report.ReportError):
        report.read_values(str(tmp_path / "none.csv"))


def test_log_figure_worst_of_printed_and_missing(tmp_path):
    write(tmp_path / "spec" / "lane" / "ss" / "command.log",
          "# a comment\nenergy_pj_per_bit = 0.25\nenergy_pj_per_bit_x = 9\nenergy_pj_per_bit = 0.125\n")
    assert report.read_log_figure(str(tmp_path), ROW_MAX, "ss") == 0.25
    assert report.read_log_figure(str(tmp_path), ROW_MAX, "ff") is None       # the bench did not run there
    write(tmp_path / "spec" / "lane" / "tt" / "command.log", "nothing here\n")
    with pytest.raises(report.ReportError):
        report.read_log_figure(str(tmp_path), ROW_MAX, "tt")


def test_point_folder_is_signoffs():
    assert report.point_folder("ss_0p665V_100C") == "ss_0p665V_100C"
    assert report.point_folder("ss_0p665V_100C", 2) == "ss_0p665V_100C_wload_2.0"


# ---- a synthetic configuration with a known answer ---------------------------------------------------------------

LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "ss"

[[spec]]
name = "subeye_height"
figure = "lane.subeye_height_mv"
min = 25
unit = "mV"
corners = ["ss"]

[[spec]]
name = "energy_per_bit"
figure = "lane.energy_pj_per_bit"
max = 0.7
unit = "pJ/bit"
corners = ["tt"]

[[spec]]
name = "zout_min"
figure = "lane.zout_min_ohm"
min = 44
unit = "ohm"
corners = ["ss"]

[[spec]]
name = "zout_max"
figure = "lane.zout_max_ohm"
max = 56
unit = "ohm"
corners = ["ss"]

[[spec]]
name = "rlm"
figure = "lane.rlm"
min = 0.8
corners = ["ss"]

[[spec]]
name = "prbs_errors_corners"
figure = "lane.symbol_errors"
max = 0
unit = "symbols"

[[spec]]
name = "rlm_stretch"
figure = "lane.rlm"
min = 0.97
stretch = true

[[spec]]
name = "delay_range"
figure = "delay.range_ps"
min = 72
unit = "ps"
corners = ["ss"]

[[spec]]
name = "delay_monotonic"
figure = "delay.min_step_ps"
min = 0
unit = "ps"
corners = ["ss"]

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
corners = ["tt"]

[[spec]]
name = "flow_setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
"""

CONFIG = """include = "{limits}"

[[bench]]
name = "lane"
command = "x"
[[bench]]
name = "delay"
command = "x"
[[bench]]
name = "logic"
command = "x"
no_corners = "no corner"
[[bench]]
name = "flow"
command = "x"
no_corners = "no corner"
[[bench]]
name = "rx_ctle"
deck = "x.sp"
[[bench]]
name = "blocks"
command = "x"

[[spec]]
name = "ctle_boost_7ghz"
figure = "rx_ctle.peaking_7ghz_db"
min = 5
unit = "dB"
"""

# (row, corner): (wload = 1, wload = 2). The answer:
#   subeye_height ss      47.8 -> 24.1      min row, fails
#   energy_per_bit tt     0.50 -> 0.65      max row rising, within 10 % (0.05 < 0.07)
#   zout_min ss           46.0 -> 47.0      min row moving away from its limit, still within 10 % (3 < 4.4)
#   zout_max ss           50.0 -> 54.0      max row, within 10 % (2 < 5.6)
#   rlm ss                0.987 -> 0.985    comfortably met (limit 0.8 here)
#   prbs_errors_corners   0 -> 0 (tt), 0 -> 0 (ss): a count of 0, meets/fails only, never "within 10 %"
#   rlm_stretch tt, ss    0.987 -> 0.96 at ss: the stretch row misses, and gates nothing
#   delay_range ss        117 -> 134.2
#   delay_monotonic ss    1.27 -> 0.2: limit 0, judged against a mean code step 134.2 / 63 = 2.13 ps: within 10 %
#   logic_failures tt     0 -> 0 (runs once, at its own corner)
#   ctle_boost_7ghz tt, ss (the project's row)  5.8 -> 5.6 (tt, 12 % margin: met), 5.78 -> 5.4 (ss: within 10 %)
#   flow_setup_slack      not run at wload = 2; the sign-off run's 0.05 ns shown
BASE = {("subeye_height", "ss"): 47.8, ("energy_per_bit", "tt"): 0.5, ("zout_min", "ss"): 46.0,
        ("zout_max", "ss"): 50.0, ("rlm", "ss"): 0.987, ("prbs_errors_corners", "tt"): 0,
        ("prbs_errors_corners", "ss"): 0, ("rlm_stretch", "tt"): 0.982, ("rlm_stretch", "ss"): 0.987,
        ("delay_range", "ss"): 117.0, ("delay_monotonic", "ss"): 1.27, ("logic_failures", "tt"): 0,
        ("ctle_boost_7ghz", "tt"): 5.8, ("ctle_boost_7ghz", "ss"): 5.78, ("flow_setup_slack", "tt"): 0.05}
STUDY = {("subeye_height", "ss"): 24.1, ("subeye_height", "tt"): 50.0, ("energy_per_bit", "tt"): 0.65,
         ("energy_per_bit", "ss"): 0.6, ("zout_min", "ss"): 47.0, ("zout_min", "tt"): 48.0,
         ("zout_max", "ss"): 54.0, ("zout_max", "tt"): 51.0, ("rlm", "ss"): 0.985, ("rlm", "tt"): 0.98,
         ("prbs_errors_corners", "tt"): 0, ("prbs_errors_corners", "ss"): 0, ("rlm_stretch", "tt"): 0.98,
         ("rlm_stretch", "ss"): 0.96, ("delay_range", "ss"): 134.2, ("delay_range", "tt"): 105.8,
         ("delay_monotonic", "ss"): 0.2, ("delay_monotonic", "tt"): 0.95, ("logic_failures", "tt"): 0,
         ("ctle_boost_7ghz", "tt"): 5.6, ("ctle_boost_7ghz", "ss"): 5.4}
# the sign-off run's logs at tt, where the lane's ss rows are not judged: each figure printed twice, in either order
# for a min row and a max row, so that a worst picked from the wrong side shows
LANE_TT = ("subeye_height_mv = 52.0\nsubeye_height_mv = 45.0\nzout_min_ohm = 47.0\nzout_min_ohm = 49.0\n"
           "zout_max_ohm = 52.5\nzout_max_ohm = 50.5\nrlm = 0.982\n"
           + "".join(f"energy_{s}_pj_per_bit = {0.01 * (k + 1)}\n" for k, s in enumerate(SUPPLIES)))
LANE_TT_W2 = "".join(f"energy_{s}_pj_per_bit = {0.01 * (k + 1) + (0.02 if s == 'tck' else 0.001)}\n"
                     for k, s in enumerate(SUPPLIES))


def values_csv(d, wload=None):
    lines = ["row,where,value,unit,netlist"]
    for (row, c), v in d.items():
        lines.append(f"{row},{c}{'' if wload is None else f' wload={wload}'},{v},u,schematic")
    return "\n".join(lines) + "\n"


@pytest.fixture
def runs(tmp_path, monkeypatch):
    # the report's judging, with the project's row run at both wire loads (today's study leaves its bench out:
    # test_todays_plan): the flow alone is not run here
    monkeypatch.setattr(report, "NOT_RUN", {"flow": report.NOT_RUN["flow"]})
    write(tmp_path / "limits.toml", LIMITS)
    write(tmp_path / "cfg.toml", CONFIG.format(limits=str(tmp_path / "limits.toml")))
    write(tmp_path / "b" / "spec" / "values.csv", values_csv(BASE))
    write(tmp_path / "b" / "spec" / "lane" / "tt" / "command.log", LANE_TT)
    write(tmp_path / "b" / "spec" / "lane" / "ss" / "command.log", "energy_pj_per_bit = 0.45\n")
    write(tmp_path / "x" / "spec" / "values.csv", values_csv({("delay_range", "tt"): 92.9,
                                                             ("delay_monotonic", "tt"): 0.77}))
    write(tmp_path / "s" / "spec" / "values.csv", values_csv(STUDY, "2.0"))
    write(tmp_path / "s" / "spec" / "lane" / "tt_wload_2.0" / "command.log", LANE_TT_W2)
    args = ["--config", str(tmp_path / "cfg.toml"), "--base", str(tmp_path / "b"),
            "--base-name", "CI's sign-off run of 0123abc", "--base-extra", str(tmp_path / "x"),
            "--extra-name", "signoff sim of 4567def at wload = 1", "--study", str(tmp_path / "s"),
            "--study-name", "make wireloads of 4567def", "--out", str(tmp_path / "page.md")]
    return tmp_path, args


def top_of(page):
    return page.split("\n| row |")[0]


def test_config_rows_hold_the_projects_own(runs):
    tmp, _ = runs
    rows, corners, benches = report.read_config(str(tmp / "cfg.toml"))
    assert corners == ["tt", "ss"]
    own = [r["name"] for r in rows if r["own"]]
    assert own == ["ctle_boost_7ghz"] and rows[-1]["corners"] == ["tt", "ss"]
    assert benches["logic"]["no_corners"]


def test_page_names_what_fails_and_what_is_near(runs):
    tmp, args = runs
    assert report.main(args) == 0
    page = (tmp / "page.md").read_text()
    top = top_of(page)
    assert "Generated by wireloads/report.py" in page
    assert "CI's sign-off run of 0123abc" in top and "make wireloads of 4567def" in top
    assert "signoff sim of 4567def at wload = 1" in top
    assert "1 fail, 5 within 10 %" in top
    fails = [l for l in top.splitlines() if l.startswith("  - **FAILS**")]
    near = [l for l in top.splitlines() if l.startswith("  - **WITHIN 10 %**")]
    assert len(fails) == 1 and "subeye_height at ss" in fails[0] and "47.8 -> 24.1 mV" in fails[0]
    assert "Block: rx_ctle:" in fails[0]
    names = sorted(l.split("**: ")[1].split(" (")[0].split(" at ")[0] for l in near)
    assert names == ["ctle_boost_7ghz", "delay_monotonic", "energy_per_bit", "zout_max", "zout_min"]
    assert "0.5 -> 0.65 pJ/bit" in next(l for l in near if "energy_per_bit" in l)
    assert "46 -> 47 ohm" in next(l for l in near if "zout_min" in l)
    assert "Block: zq_comparator" in next(l for l in near if "zout_max" in l)
    assert "(the project's row) at ss" in next(l for l in near if "ctle_boost_7ghz" in l)
    assert "Block: clk_delay" in next(l for l in near if "delay_monotonic" in l)
    # comfortably met, a count of 0, the logic and the project's row at tt are not named
    for name in ("rlm at", "prbs_errors_corners", "logic_failures", "ctle_boost_7ghz (the project's row) at tt"):
        assert not any(name in l for l in fails + near), name
    # the stretch row that misses is named apart, as gating nothing
    st = [l for l in top.splitlines() if l.startswith("- Stretch rows")]
    assert len(st) == 1 and "rlm_stretch at ss misses" in st[0]
    assert "| rlm_stretch (stretch) | ss | >= 0.97 | 0.987 | 0.96 |" in page
    assert "MISSES (stretch: gates nothing) |" in page
    # how a limit of 0 is judged is said
    assert "lane.symbol_errors, logic.failures (a count of 0 cannot approach its limit without failing)" in page
    assert "| prbs_errors_corners | ss | <= 0 symbols | 0 | 0 | +0 | meets/fails only | meets |" in page
    assert "| delay_monotonic | ss | >= 0 ps | 1.27 | 0.2 |" in page and "0.09 mean code steps" in page
    # the flow: not run at either wire load, with the sign-off run's figure
    assert "Bench flow is not run at either wire load" in top
    assert "| flow_setup_slack | tt | >= 0 ns | 0.05 [sign-off run] | not run |" in page
    # the logic runs once: its row stands at its own corner only
    assert "| logic_failures | tt |" in page and "| logic_failures | ss |" not in page
    # the project's row is marked
    assert "| ctle_boost_7ghz (project's row) | tt | >= 5 dB | 5.8 | 5.6 |" in page
    # the worst of a log's figures, from the limit's side, in either order
    assert "| subeye_height | tt | >= 25 mV | 45 [sign-off run's log] | 50 |" in page
    assert "| zout_min | tt | >= 44 ohm | 47 [sign-off run's log] | 48 |" in page
    assert "| zout_max | tt | <= 56 ohm | 52.5 [sign-off run's log] | 51 |" in page
    # a wload = 1 figure from the extra run
    assert "| delay_range | tt | >= 72 ps | 92.9 [wload = 1 run] | 105.8 |" in page
    # the energy split by supply: tck rose most, and names the block of the energy row
    assert "energy_per_bit at tt by supply" in top and "tck (tx_clkbuf) +0.02" in top
    assert "Block: by the lane's supplies, the largest rise is tck (tx_clkbuf), +0.02 pJ/bit" in \
        next(l for l in near if "energy_per_bit" in l)
    # moved furthest: the project's row at tt took 25 % of its margin; rlm's 1 % is not named
    moved = next(l for l in top.splitlines() if l.startswith("- Moved furthest"))
    assert "ctle_boost_7ghz (the project's row) at tt" in moved and "took 25 %" in moved and "rlm" not in moved


def test_a_missing_figure_writes_the_page_and_exits_1(runs):
    tmp, args = runs
    study = dict(STUDY)
    del study[("zout_min", "ss")]
    write(tmp / "s" / "spec" / "values.csv", values_csv(study, "2.0"))
    assert report.main(args) == 1
    page = (tmp / "page.md").read_text()
    assert "- no figure: zout_min at ss, wload = 2" in page
    assert "| zout_min | ss | >= 44 ohm | 46 | no figure | - | - | no figure |" in page


def test_a_log_without_the_figure_is_missing_not_a_crash(runs):
    tmp, args = runs
    write(tmp / "b" / "spec" / "lane" / "tt" / "command.log", LANE_TT.replace("rlm = 0.982\n", ""))
    assert report.main(args) == 1
    assert "- no figure: rlm at tt, wload = 1" in (tmp / "page.md").read_text()


def test_a_garbled_number_fails_before_the_page(runs):
    tmp, args = runs
    text = values_csv(STUDY, "2.0").replace("24.1", "2 4.1")
    write(tmp / "s" / "spec" / "values.csv", text)
    assert report.main(args) == 1
    assert not (tmp / "page.md").exists()
    write(tmp / "b" / "spec" / "values.csv", values_csv(BASE).replace("0.987", "nan"))
    write(tmp / "s" / "spec" / "values.csv", values_csv(STUDY, "2.0"))
    assert report.main(args) == 1
    assert not (tmp / "page.md").exists()


def test_the_study_at_the_wrong_wire_load_fails(runs):
    tmp, args = runs
    write(tmp / "s" / "spec" / "values.csv", values_csv(STUDY))           # wload = 1 given as the study
    assert report.main(args) == 1


def test_inputs_check(tmp_path):
    write(tmp_path / "root" / "cells" / "a.sp", "* a\n")
    import hashlib
    good = hashlib.sha256(b"* a\n").hexdigest()
    write(tmp_path / "b" / "report.json", '{"inputs": {"cells/a.sp": "%s", "build/x": "0"}}' % good)
    assert "are the work tree's" in report.inputs_check(str(tmp_path / "b"), str(tmp_path / "root"))
    write(tmp_path / "b" / "report.json", '{"inputs": {"cells/a.sp": "00"}}')
    assert "not one design" in report.inputs_check(str(tmp_path / "b"), str(tmp_path / "root"))
    os.remove(tmp_path / "b" / "report.json")
    assert "not checked" in report.inputs_check(str(tmp_path / "b"), str(tmp_path / "root"))


# ---- today's configuration ---------------------------------------------------------------------------------------

def today():
    return report.read_config(os.path.join(ROOT, run.CONFIG))


def test_every_figure_of_today_has_a_block_and_a_way_to_be_judged():
    rows, _, _ = today()
    for r in rows:
        fig = report.full_figure(r)
        b = report.BLOCKS.get(fig)
        assert b is not None, f"{fig}: no line in BLOCKS"
        assert b["why"] and "\n" not in b["why"]
        if b["block"] not in (None, "-"):
            assert os.path.isfile(os.path.join(ROOT, "cells", b["block"] + ".sp")), fig
        for cell in b.get("reads", []):
            assert os.path.isfile(os.path.join(ROOT, "cells", cell + ".sp")), (fig, cell)
        if 0 in (r["min"], r["max"]):
            assert fig in report.MEETS_OR_FAILS or fig in report.ZERO_SCALE, f"{fig}: a limit of 0, not judged"
    for fig, (scale, div, _, _) in report.ZERO_SCALE.items():
        assert any(report.full_figure(r) == scale for r in rows) and div > 0
    # the text of the tables names no figure that no row reads today (e.g. blocks.*)
    figs = {report.full_figure(r) for r in rows}
    assert set(report.BLOCKS) <= figs and set(report.MEETS_OR_FAILS) <= figs and set(report.ZERO_SCALE) <= figs


def test_supplies_are_the_lanes():
    assert list(report.SUPPLY_BLOCKS) == SUPPLIES
    assert {s: w for s, (_, w) in report.SUPPLY_BLOCKS.items()} == ENERGY_WEIGHT


def test_todays_plan():
    rows, corners, benches = today()
    study, rest, once = run.plan(rows, corners, benches)
    named = {r["bench"] for r in rows}
    assert set(study) | set(report.NOT_RUN) == named             # every bench that a row names, flow apart
    assert "flow" not in study and "blocks" not in study          # no row names bench blocks
    # the project's rows' benches, rx_ctle and clk_delay: signoff sim --at wload=2 refuses their decks (no {wload}
    # in their own text), so the study names them as not run, with that reason
    # (bench mismatch has the project's rows on Zout under the comparator's mismatch beside the specification's: the
    # study runs it for those)
    own = {r["bench"] for r in rows if r["own"]} - {r["bench"] for r in rows if not r["own"]}
    assert own == {"rx_ctle", "clk_delay", "rx_slicer", "rx_refdac", "rx_slice_cal"} and not own & set(study)
    assert all("{wload}" in report.NOT_RUN[b] for b in own)
    assert study[0] == "lane"                                     # the long pole first
    assert once == {b for b in study if benches[b].get("no_corners")}
    for b, cs in rest.items():
        binds = {c for r in rows if r["bench"] == b for c in r["corners"]}
        assert cs and not set(cs) & binds and set(cs) | binds == set(corners)
    for b in study:
        if b not in once and b not in rest:
            assert {c for r in rows if r["bench"] == b for c in r["corners"]} == set(corners)


def test_dry_run_names_the_commit_and_runs_nothing(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)               # run.main works from the project's root; this puts the cwd back after
    rows, corners, benches = today()
    study, rest, once = run.plan(rows, corners, benches)
    lines, logs = ["row,where,value,unit,netlist"], {}
    for r in rows:
        lines += [f"{r['name']},{c},1,u,schematic" for c in r["corners"]]
        if r["bench"] in study and r["bench"] not in rest and r["bench"] not in once:
            for c in corners:     # the bench's log where the sign-off run ran it and the row is not judged
                if c not in r["corners"]:
                    logs.setdefault((r["bench"], c), []).append(f"{r['figure']} = 1\n")
    write(tmp_path / "b" / "spec" / "values.csv", "\n".join(lines) + "\n")
    for (b, c), text in logs.items():
        write(tmp_path / "b" / "spec" / b / c / "command.log", "".join(text))
    out = str(tmp_path / "wl")
    assert run.main(["--base", str(tmp_path / "b"), "--base-name", "x", "-j", "8", "--out", out, "--dry-run"]) == 0
    text = capsys.readouterr().out
    head = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short=7", "HEAD"], capture_output=True,
                          text=True).stdout.strip()
    assert f"commit {head}" in text and "dry run: nothing was run" in text
    cmd = next(l for l in text.splitlines() if l.startswith("# signoff sim") and "wload=2" in l)
    assert " rx_ctle " not in cmd and " clk_delay " not in cmd and " flow " not in cmd and " blocks " not in cmd
    assert " lane " in cmd and " delay " in cmd and " mismatch " in cmd
    assert not os.path.exists(out)
    # a base that lacks a row of today's configuration is refused before any run
    write(tmp_path / "b" / "spec" / "values.csv", "\n".join(l for l in lines if not l.startswith("ctle_boost"))
          + "\n")
    with pytest.raises(SystemExit) as e:
        run.main(["--base", str(tmp_path / "b"), "--base-name", "x", "--out", out, "--dry-run"])
    assert "ctle_boost_7ghz" in str(e.value)
    # and so is one whose lane left no log at a corner where a lane row is not judged
    write(tmp_path / "b" / "spec" / "values.csv", "\n".join(lines) + "\n")
    b, c = next(k for k in logs if k[0] == "lane")
    os.remove(tmp_path / "b" / "spec" / b / c / "command.log")
    with pytest.raises(SystemExit) as e:
        run.main(["--base", str(tmp_path / "b"), "--base-name", "x", "--out", out, "--dry-run"])
    assert f"no log of bench lane at {c}" in str(e.value)


def test_a_study_figure_missing_from_values_csv_is_read_from_its_log(runs):
    """signoff writes no value of a row whose bench failed at one corner: the study's log at a corner where the bench
    ran gives the figure (the worst of its lines, marked as read there); where the bench stopped before printing it,
    the figure is missing with the bench's own reason, and the script exits 1."""
    tmp, args = runs
    study = dict(STUDY)
    v_tt, v_ss = study.pop(("subeye_height", "tt")), study.pop(("subeye_height", "ss"))
    write(tmp / "s" / "spec" / "values.csv", values_csv(study, "2.0"))
    write(tmp / "s" / "spec" / "lane" / "tt_wload_2.0" / "command.log",
          f"subeye_height_mv = {v_tt + 5}\nsubeye_height_mv = {v_tt}\n")
    write(tmp / "s" / "spec" / "lane" / "ss_wload_2.0" / "command.log",
          "zout_min_ohm = 47\nlane: FAILED: the ck1g75 edge follows no ck180 rising edge within 2 UI\n")
    assert report.main(args) == 1
    page = (tmp / "page.md").read_text()
    assert f"| {report.fmt(v_tt)} [the study's log] |" in page
    assert ("no figure: subeye_height at ss, wload = 2 (bench lane at ss printed no subeye_height_mv: lane: FAILED: "
            "the ck1g75 edge follows no ck180 rising edge within 2 UI)") in page
