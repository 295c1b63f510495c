"""flow/run.py's own parts, without the flow: the floorplan of the top, the stop rule, the reports it reads, and the
figures it picks (the worst level and corner in either order; a missing or garbled report fails)."""
import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "flow"))
import run as flow  # noqa: E402


def test_macro_places_two_rows_apart_inside_the_core():
    die, core, places = flow.macro_places(40.0, 30.0, 2000.0, ndq=8)
    assert len(places) == 8
    xs0 = [x for x, _ in places[:4]]
    assert [x for x, _ in places[4:]] == xs0
    assert len({y for _, y in places[:4]}) == 1 and len({y for _, y in places[4:]}) == 1
    y0, y1 = places[0][1], places[4][1]
    # the band between the rows holds the top's 2000 um2 at 40 % over the core's width, plus both halos
    band = y1 - y0 - 30.0
    assert band >= 2000.0 / (0.40 * (core[2] - core[0])) + 2 * flow.MACRO_HALO - 1e-6
    # neighbours a macro width plus the gap apart, no overlap, every macro inside the core by its halo
    for a, b in zip(xs0, xs0[1:]):
        assert b - a >= 40.0 + flow.MACRO_GAP - 1e-6
    for x, y in places:
        assert x >= core[0] + flow.MACRO_HALO - 1e-6 and x + 40.0 <= core[2] - flow.MACRO_HALO + 1e-6
        assert y >= core[1] + flow.MACRO_HALO - 1e-6 and y + 30.0 <= core[3] - flow.MACRO_HALO + 1e-6
    assert die[2] == pytest.approx(core[2] + flow.DIE_RING) and die[3] == pytest.approx(core[3] + flow.DIE_RING)
    # on the site grid
    for x, y in places:
        assert abs(x / flow.SITE_X - round(x / flow.SITE_X)) < 1e-6
        assert abs(y / flow.ROW_Y - round(y / flow.ROW_Y)) < 1e-6


def test_macro_places_grows_with_the_top_and_refuses_odd_or_empty():
    _, core_small, _ = flow.macro_places(40.0, 30.0, 8000.0)
    _, core_big, _ = flow.macro_places(40.0, 30.0, 14000.0)
    assert core_big[3] - core_small[3] > 0.9 * (6000.0 / (0.40 * (core_small[2] - core_small[0])))
    with pytest.raises(flow.FlowError):
        flow.macro_places(40.0, 30.0, 2000.0, ndq=7)
    with pytest.raises(flow.FlowError):
        flow.macro_places(0.0, 30.0, 2000.0)


def test_stage_fails_judges_what_each_stage_repairs():
    assert flow.stage_fails("floorplan", {"setup": -1.0, "hold": 5.0})
    assert flow.stage_fails("floorplan", {"setup": 1.0, "hold": -5.0}) is None      # ideal clocks: hold not judged
    assert flow.stage_fails("place", {"setup": -30.0, "hold": 5.0}) is None          # no setup repair at placement
    assert flow.stage_fails("cts", {"setup": -8.0, "hold": -1.0}) is None            # global routing repairs again
    assert "hold" in flow.stage_fails("route", {"setup": 1.0, "hold": -0.5, "violations": 0})
    assert "setup" in flow.stage_fails("route", {"setup": -0.5, "hold": 1.0, "violations": 0})
    assert flow.stage_fails("route", {"setup": 1.0, "hold": 1.0, "violations": 0}) is None
    assert "violations" in flow.stage_fails("route", {"setup": 1.0, "hold": 1.0, "violations": 3})
    assert flow.stage_fails("finish", {"setup": 0.0, "hold": 0.0}) is None
    assert "hold" in flow.stage_fails("finish", {"setup": 0.0, "hold": -0.1})


def sta_text(setup, hold, cells):
    lines = ["some openroad output", f"ipam_sta setup_ps {setup}", f"ipam_sta hold_ps {hold}"]
    lines += [f"ipam_sta cells {m} {n}" for m, n in cells.items()]
    return "\n".join(lines) + "\n"


def test_parse_sta_known_and_garbled():
    s, h, c = flow.parse_sta(sta_text(12.5, -3.25, {"top": 100, "u_thr": 40}))
    assert (s, h, c) == (12.5, -3.25, {"top": 100, "u_thr": 40})
    with pytest.raises(flow.FlowError):
        flow.parse_sta(sta_text(12.5, "INF", {"top": 1}).replace("INF", "x"))
    with pytest.raises(flow.FlowError):
        flow.parse_sta("ipam_sta setup_ps 1.0\nipam_sta cells top 3\n")              # no hold
    with pytest.raises(flow.FlowError):
        flow.parse_sta(sta_text(1.0, 2.0, {}))                                          # no cells
    with pytest.raises(flow.FlowError):
        flow.parse_sta("ipam_sta setup_ps 1e30\nipam_sta hold_ps 1\nipam_sta cells top 3\n")  # no path: INF


def res_of(block, top, cells_block=None, cells_top=None):
    """(setup, hold) per corner for each level: block = {corner: (s, h)}."""
    cb = cells_block or {"top": 50, "u_core": 300}
    ct = cells_top or {"top": 208, "u_thr": 100}
    out = {}
    for c in flow.CORNERS:
        out[("block", c)] = (*block[c], cb)
        out[("top", c)] = (*top[c], ct)
    return out


FIGS = {"block_route": {"setup": 1, "hold": 1, "violations": 2}, "top_route": {"setup": 1, "hold": 1, "violations": 5}}


def test_final_figures_worst_level_and_corner_in_either_order():
    a = flow.final_figures(res_of({"slow": (-20.0, 30.0), "fast": (50.0, 4.0)},
                                  {"slow": (10.0, 12.0), "fast": (60.0, 8.0)}), FIGS)
    b = flow.final_figures(res_of({"slow": (10.0, 12.0), "fast": (60.0, 8.0)},
                                  {"slow": (-20.0, 30.0), "fast": (50.0, 4.0)}), FIGS)
    for f in (a, b):
        assert f["setup_slack_ns"] == pytest.approx(-0.020)
        assert f["hold_slack_ns"] == pytest.approx(0.004)
        assert f["route_violations"] == 7
    assert a["block_setup_slow_ps"] == -20.0 and b["top_setup_slow_ps"] == -20.0


def test_final_figures_cells_count_each_macro_once_and_fail_without_a_level():
    f = flow.final_figures(res_of({"slow": (1.0, 1.0), "fast": (1.0, 1.0)}, {"slow": (1.0, 1.0), "fast": (1.0, 1.0)}),
                           FIGS, ndq=8)
    assert f["cells_block"] == 350 and f["cells_top"] == 308
    assert f["cells_total"] == 308 - 8 + 8 * 350
    assert f["cells_block_u_core"] == 300
    r = res_of({"slow": (1.0, 1.0), "fast": (1.0, 1.0)}, {"slow": (1.0, 1.0), "fast": (1.0, 1.0)})
    del r[("top", "fast")]
    with pytest.raises(flow.FlowError):
        flow.final_figures(r, FIGS)
    with pytest.raises(flow.FlowError):
        flow.final_figures(res_of({"slow": (1.0, 1.0), "fast": (1.0, 1.0)}, {"slow": (1.0, 1.0), "fast": (1.0, 1.0)}),
                           {"block_route": {"violations": 0}})


def test_stopped_figures_give_only_what_the_stage_judges():
    figs = {"block_floorplan": {"setup": -1100.0, "hold": 20.0}}
    f = flow.stopped_figures("block floorplan", figs)
    assert f == {"setup_slack_ns": pytest.approx(-1.1)}
    figs["top_route"] = {"setup": 5.0, "hold": -2.0, "violations": 1}
    assert flow.stopped_figures("top route", figs) == {"setup_slack_ns": pytest.approx(0.005),
                                                        "hold_slack_ns": pytest.approx(-0.002),
                                                        "route_violations": 1}
    with pytest.raises(flow.FlowError):
        flow.stopped_figures("top finish", figs)


def write_metrics(tmp, level, name, d):
    p = tmp / "logs" / "asap7" / flow.nickname(level) / "base"
    p.mkdir(parents=True, exist_ok=True)
    (p / name).write_text(json.dumps(d) if isinstance(d, dict) else d)


def test_metrics_read_garbled_and_missing(tmp_path):
    write_metrics(tmp_path, "block", "4_1_cts.json", {"cts__timing__setup__ws": 12.0, "cts__timing__hold__ws": -1.5})
    assert flow.metrics(str(tmp_path), "block", "cts") == {"setup": 12.0, "hold": -1.5}
    write_metrics(tmp_path, "block", "2_1_floorplan.json", {"floorplan__timing__setup__ws": 3.0})
    with pytest.raises(flow.FlowError):
        flow.metrics(str(tmp_path), "block", "floorplan")                               # no hold key
    write_metrics(tmp_path, "top", "4_1_cts.json", "{not json")
    with pytest.raises(ValueError):
        flow.metrics(str(tmp_path), "top", "cts")
    with pytest.raises(flow.FlowError):
        flow.metrics(str(tmp_path), "top", "finish")                                    # no file
    write_metrics(tmp_path, "top", "5_1_grt.json", {"globalroute__timing__setup__ws": 1.0,
                                                    "globalroute__timing__hold__ws": 2.0})
    with pytest.raises(flow.FlowError):
        flow.metrics(str(tmp_path), "top", "route")                                     # no router figures
    write_metrics(tmp_path, "top", "5_2_route.json", {"detailedroute__route__drc_errors": 4})
    assert flow.metrics(str(tmp_path), "top", "route")["violations"] == 4


def test_lef_size(tmp_path):
    p = tmp_path / "b.lef"
    p.write_text("MACRO dq_lane\n  CLASS BLOCK ;\n  SIZE 45.36 BY 44.55 ;\nEND dq_lane\n")
    assert flow.lef_size(str(p)) == (45.36, 44.55)
    p.write_text("MACRO dq_lane\nEND dq_lane\n")
    with pytest.raises(flow.FlowError):
        flow.lef_size(str(p))


def test_main_fails_without_the_flow(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nothing"))
    assert flow.main(["--dir", str(tmp_path / "w")]) == 1


STAT = """=== thr_adapt$ipam_logic.u_thr ===
   Chip area for module '\\thr_adapt$ipam_logic.u_thr': 543.236220

=== design hierarchy ===

     1234     -   cells
        8  7433.92   dq_lane
        1  543.236   thr_adapt$ipam_logic.u_thr

   Chip area for top module '\\ipam_logic': 8532.712540
     of which used for sequential elements: 295.682400 (3.47%)
"""


def test_top_area_less_the_macros_and_garbled():
    assert flow.top_area_of(STAT) == pytest.approx(8532.71254 - 7433.92)
    with pytest.raises(flow.FlowError):
        flow.top_area_of(STAT.replace("        8  7433.92   dq_lane\n", ""))             # no macro line
    with pytest.raises(flow.FlowError):
        flow.top_area_of(STAT.replace("        8  7433.92", "        7  7433.92"))       # not NDQ macros
    with pytest.raises(flow.FlowError):
        flow.top_area_of(STAT.replace("8532.712540", "7000.0"))                         # less than the macros
    with pytest.raises(flow.FlowError):
        flow.top_area_of("no statistics here")


def test_parse_clocks_sta_known_and_garbled():
    assert flow.parse_clocks_sta("x\nipam_sta clocks_setup_ps -952.25\n") == -952.25
    assert flow.parse_clocks_sta("ipam_sta clocks_setup_ps 114.278\n") == pytest.approx(114.278)
    for bad in ("", "ipam_sta clocks_setup_ps x\n", "ipam_sta clocks_setup_ps 1\nipam_sta clocks_setup_ps 2\n",
                "ipam_sta clocks_setup_ps 1e30\n"):
        with pytest.raises(flow.FlowError):
            flow.parse_clocks_sta(bad)


def test_orientation_turns_the_upper_row_to_the_die_edge():
    assert [flow.orientation(d) for d in range(8)] == ["R0"] * 4 + ["MX"] * 4


def test_macro_tcl_places_each_dq_in_its_orientation(tmp_path):
    _, _, places = flow.macro_places(40.0, 30.0, 2000.0)
    p = tmp_path / "m.tcl"
    flow.macro_tcl(places, str(p))
    text = p.read_text()
    assert "{R0 R0 R0 R0 MX MX MX MX}" in text and "-orientation $orient" in text


def test_pins_tcl_puts_each_dq_beside_its_macro(tmp_path):
    _, _, places = flow.macro_places(40.0, 30.0, 2000.0)
    p = tmp_path / "pins.tcl"
    flow.pins_tcl(places, 40.0, str(p))
    lines = [ln for ln in p.read_text().splitlines() if ln.startswith("ipam_constrain ")]
    per_dq = sum(k for _, _, k in flow.DQ_PORTS)
    assert per_dq == 270          # 197 and, since the offset trim, 72 trim bits and the CTLE's cal
    for d, (x, _) in enumerate(places):
        edge = "bottom" if d < 4 else "top"
        ln = lines[d]
        assert ln.startswith(f"ipam_constrain {edge}:{x:.3f}-{x + 40.0:.3f} ") and ln.endswith(f" {per_dq}")
        for n, _, k in flow.DQ_PORTS:
            assert f"[ipam_pins {n} {k * d} {k * (d + 1)}]" in ln
    assert lines[8].startswith("ipam_constrain left:*") and lines[9].startswith("ipam_constrain right:*")
    # every port but the supplies is constrained, or the script stops
    assert "pin constraints for $::ipam_n of $all ports" in p.read_text()


def test_block_pins_tcl_puts_the_slice_ports_on_the_lower_edge(tmp_path):
    p = tmp_path / "bp.tcl"
    flow.block_pins_tcl(str(p))
    text = p.read_text()
    # the block's own names (its mission word in is tx_word_in), the same ports as the top's DQ_PORTS
    assert "set slice {tx_d rx_q tx_ck1g75 rx_ck1g75 dac_code trim_code ctle_cal dly_code tx_word_in rx_word rx_word_valid}" in text
    assert "[llength $lower] != 270" in text
    assert "-region bottom:* -pin_names $lower" in text and "-region top:* -pin_names $upper" in text
    assert "regexp {^([^\\[]+)} $n -> base" in text


def test_make_adds_up_the_wall_of_a_target_made_twice(tmp_path, monkeypatch):
    clock = iter([0.0, 100.0, 200.0, 201.5])
    monkeypatch.setattr(flow.time, "time", lambda: next(clock))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))

    class Done:
        returncode = 0
    monkeypatch.setattr(flow.subprocess, "run", lambda *a, **k: Done())
    times = {}
    flow.make("top", "synth", str(tmp_path), {}, times)
    flow.make("top", "synth", str(tmp_path), {}, times)
    assert times == {"top_synth_wall_s": 101.5}          # 100 s, then 1.5 s up to date: not the last alone


def test_cores_are_the_affinity_masks_cpus_not_the_machines(monkeypatch):
    monkeypatch.setattr(flow.os, "cpu_count", lambda: 64)
    for cpus in ({0}, {0, 1}, set(range(8))):
        monkeypatch.setattr(flow.os, "sched_getaffinity", lambda pid, c=cpus: c)
        assert flow.cores() == len(cpus)
