"""synth/run.py's readers: the cells by module from yosys's statistics and the figures of the timing report."""
import pytest

from synth import run as syn


def _stat(mods):
    return {"modules": {f"\\{m}": {"num_cells_by_type": bt} for m, bt in mods.items()}}


def test_cells_by_module_counts_each_instance_with_its_hierarchy():
    # top: 3 own cells, two instances of a (each 10 + one b of 4) and one b
    stat = _stat({"top": {"INVx1": 3, "\\a$top.u0": 1, "\\a$top.u1": 1, "\\b$top.u2": 1},
                  "a$top.u0": {"NAND2x1": 10, "\\b$top.u0.x": 1}, "a$top.u1": {"NAND2x1": 10, "\\b$top.u1.x": 1},
                  "b$top.u2": {"DFF": 4}, "b$top.u0.x": {"DFF": 4}, "b$top.u1.x": {"DFF": 4}})
    total, top, subs = syn.cells_by_module(stat)
    assert top == "top" and total["top"] == 3 + 2 * (10 + 4) + 4
    assert total["a$top.u0"] == 14
    mods = syn.modules(total)
    assert mods["a"] == (14, 2) and mods["b"] == (4, 3) and mods["top"] == (35, 1)


def test_modules_keeps_the_largest_instance_in_either_order():
    assert syn.modules({"a$x.u0": 5, "a$x.u1": 9})["a"] == (9, 2)
    assert syn.modules({"a$x.u1": 9, "a$x.u0": 5})["a"] == (9, 2)


def test_cells_by_module_fails_on_garbled_statistics():
    with pytest.raises(syn.SynthError):
        syn.cells_by_module({})
    with pytest.raises(syn.SynthError):
        syn.cells_by_module({"modules": {"\\top": {}}})
    with pytest.raises(syn.SynthError):                 # two tops: a module that nothing instantiates twice over
        syn.cells_by_module(_stat({"a": {"X": 1}, "b": {"X": 1}}))


REPORT = """clock clk max 130.5
clock clk min 69.7
clock rx_ck1g75_0 max -12.25
clock rx_ck1g75_0 min 62.9
clock tx_ck1g75_0 max none
clock tx_ck1g75_0 min none
reset max -547.4
reset min 92.4
path -12.25 g_dq[0].u_rx/_1_/QN g_dq[0].u_rx/_2_/D
path 130.5 u_zq/_3_/QN u_zq/_4_/D
"""


def test_parse_sta_known_answer_and_worst_in_both_orders():
    clocks, paths, reset = syn.parse_sta(REPORT)
    assert clocks["clk"] == {"max": 130.5, "min": 69.7}
    assert clocks["tx_ck1g75_0"] == {"max": None, "min": None}
    assert syn.worst(clocks, "max") == -12.25 and syn.worst(clocks, "min") == 62.9
    assert paths[0] == (-12.25, "g_dq[0].u_rx/_1_/QN", "g_dq[0].u_rx/_2_/D")
    assert reset == {"max": -547.4, "min": 92.4}
    # the same clocks in the other order give the same worst (setup is the minimum, not the first or the last)
    swapped = "\n".join(REPORT.splitlines()[2:4] + REPORT.splitlines()[0:2] + REPORT.splitlines()[4:])
    assert syn.worst(syn.parse_sta(swapped)[0], "max") == -12.25


@pytest.mark.parametrize("text", [
    "",                                                          # nothing
    REPORT.replace("clock clk min 69.7\n", ""),                  # a clock without its hold figure
    REPORT.replace("reset min 92.4\n", ""),                      # no removal line
    "\n".join(ln for ln in REPORT.splitlines() if not ln.startswith("path")),   # no path
    REPORT + "Error: something\n",                               # a line of another form
    REPORT.replace("130.5", "1e-3x"),                            # a garbled number
])
def test_parse_sta_fails_on_a_missing_or_garbled_report(text):
    with pytest.raises(syn.SynthError):
        syn.parse_sta(text)


def test_worst_fails_when_no_clock_has_a_path():
    with pytest.raises(syn.SynthError):
        syn.worst({"clk": {"max": None, "min": None}}, "max")


def test_clock_family():
    assert syn.clock_family("tx_ck1g75_3") == "tx_ck1g75" and syn.clock_family("clk") == "clk"


def test_a_missing_tool_or_kit_fails(tmp_path, monkeypatch):
    with pytest.raises(syn.SynthError):
        syn.run(["nokit-yosys-that-is-not-there"], str(tmp_path / "log"), str(tmp_path))
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(syn.SynthError):
        syn.lib_dir()
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(syn.SynthError):
        syn.lib_dir()
