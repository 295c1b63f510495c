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
        (ln / "command.log").write_text("# a comment\n" + "".join(f"{n} = {v}\n" for n, v in lane.items()))
    return tmp_path


def test_known_sheet(tmp_path):
    text = ds.build(str(make_run(tmp_path)), "a synthetic run")
    rows, corners = _spec()
    assert "- Run: a synthetic run." in text
    k = [r["name"] for r in rows].index("zout_max")
    line = next(l for l in text.splitlines() if l.startswith("| zout_max |"))
    assert f"| {10 + k + 0.25:.4g} ohm |" in line and "| <= 56 ohm |" in line and "transistors" in line
    assert "| ss_0p665V_100C |" in line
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
