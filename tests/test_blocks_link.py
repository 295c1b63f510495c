"""blocks/decks.py's helpers (rx_term's port lists, the logs' figures) and blocks/link.py's parts side by side
(measure_all_link, run_parts), with what must fail (garbled logs, a failed part). The edge measurement's cases are
in tests/test_blocks_tx_edges.py."""
import os
import time

import numpy as np
import pytest

from blocks import common
from blocks import decks
from blocks import link as L

PS = 1e12                   # seconds to ps and volts to mV: times and voltages below are compared in these units,
MV = 1e3                    # with an explicit tolerance


# ---------------------------------------------------------------------------------------- deck helpers
def test_read_figures(tmp_path):
    p = tmp_path / "a.log"
    p.write_text("junk\nlevel_0 = -1.2e-01\n level_1 = 0.0423649\nlevel_2 = 3\n")
    f = decks.read_figures(str(p), ["level_0", "level_1", "level_2"])
    assert f == {"level_0": -0.12, "level_1": 0.0423649, "level_2": 3.0}
    with pytest.raises(decks.MeasureError):
        decks.read_figures(str(p), ["level_3"])
    p.write_text("level_0 = 1\nlevel_0 = 2\n")
    with pytest.raises(decks.MeasureError):
        decks.read_figures(str(p), ["level_0"])
    p.write_text("level_0 = nan\n")
    with pytest.raises(decks.MeasureError):
        decks.read_figures(str(p), ["level_0"])


def test_rx_term_ports(tmp_path):
    old = tmp_path / "old.sp"
    old.write_text(".subckt rx_term pad en vdd vss\nR1 pad 0 50\n.ends\n")
    new = tmp_path / "new.sp"
    new.write_text(".subckt rx_term pad en t0 t1\n+ t2 t3 t4 vdd vss\nR1 pad 0 50\n.ends\n")
    bad = tmp_path / "bad.sp"
    bad.write_text(".subckt rx_term pad en trim vdd vss\n.ends\n")
    assert decks.rx_term_instance(str(old), "x", "p", "e", "vd", None) == "x p e vd 0 rx_term"
    assert decks.rx_term_instance(str(new), "x", "p", "e", "vd", 5, hi="h") == "x p e h 0 h 0 0 vd 0 rx_term"
    with pytest.raises(common.SimError):
        decks.rx_term_instance(str(new), "x", "p", "e", "vd", None)
    with pytest.raises(common.SimError):
        decks.rx_term_instance(str(old), "x", "p", "e", "vd", 3)
    with pytest.raises(common.SimError):
        decks.rx_term_instance(str(bad), "x", "p", "e", "vd", None)


# ---------------------------------------------------------------------------------------------- all parts
def _stamp(seconds):
    """A part that takes `seconds`: (start, end) on the wall clock, and the process it ran in."""
    t0 = time.time()
    time.sleep(seconds)
    return t0, time.time(), os.getpid()


def test_jobs_from_env():
    assert L.jobs_from_env({}) == min(4, len(os.sched_getaffinity(0)))
    assert L.jobs_from_env({"IPAM_JOBS": ""}) == min(4, len(os.sched_getaffinity(0)))
    assert L.jobs_from_env({"IPAM_JOBS": " 2 "}) == 2
    assert L.jobs_from_env({"IPAM_JOBS": "7"}) == 7
    for bad in ("0", "-1", "1.5", "two"):
        with pytest.raises(common.SimError):
            L.jobs_from_env({"IPAM_JOBS": bad})


def test_run_parts_side_by_side_in_order():
    calls = {"b": (_stamp, (1.0,)), "a": (_stamp, (1.0,)), "c": (sorted, ([3, 1, 2],))}
    res = L.run_parts(calls, 3, start_order=("a",))
    assert list(res) == ["b", "a", "c"]                          # the order of calls, whatever the start order
    assert res["c"][0] == [1, 2, 3]
    (b0, b1, pb), (a0, a1, pa) = res["b"][0], res["a"][0]
    assert pa != os.getpid() and pb != os.getpid() and pa != pb  # each in a worker process of its own
    assert a0 < b1 and b0 < a1                                   # at once: the two sleeps overlap
    assert res["a"][1] >= 1.0 and res["b"][1] >= 1.0             # each part's own wall seconds
    # one after the other here
    res1 = L.run_parts(calls, 1)
    (b0, b1, pb), (a0, a1, pa) = res1["b"][0], res1["a"][0]
    assert pa == pb == os.getpid() and b1 <= a0


@pytest.mark.parametrize("jobs", [1, 3])
def test_run_parts_raises_the_failed_parts_error(jobs):
    # two parts fail: the error raised is the first failed one's in the order of calls, in either order
    calls = {"x": (int, ("not a number",)), "ok": (sorted, ([2, 1],)), "y": (float, ("nor this",))}
    with pytest.raises(ValueError, match="int"):
        L.run_parts(calls, jobs)
    calls = {"y": calls["y"], "ok": calls["ok"], "x": calls["x"]}
    with pytest.raises(ValueError, match="float"):
        L.run_parts(calls, jobs)
    with pytest.raises(ValueError):
        L.run_parts(calls, 0)


def test_measure_all_link_fails_with_the_parts_error(tmp_path):
    """Every part fails on a netlist without cells; the call fails with part link's error (the first part), its
    message unchanged (the other three run ngspice on the empty netlist or stop without PDK_ROOT: a few s)."""
    hdr = tmp_path / "hdr.sp"
    hdr.write_text(".param vdd=0.7 rscale=1 cscale=1 wload=1\n.temp 25\n")
    net = tmp_path / "net.sp"
    net.write_text("* no cells\n")
    codes = {b: 16 for b in decks.BRANCHES}
    with pytest.raises(common.SimError, match=r"no \.subckt rx_term"):
        L.measure_all_link(str(hdr), str(net), str(tmp_path / "run"), 0.7, codes, jobs=4)


def test_measure_all_link_runs_the_clock_lines_in_chains_one_with_one_job(monkeypatch, tmp_path):
    """Part clock gets blocks/clock.py's LINE_CHAINS chains (two) when the parts run side by side, one chain when
    they run one after the other (jobs = 1: one ngspice at a time)."""
    monkeypatch.setattr(L.tx_edges, "held_levels", lambda *a: ([], 0.0))
    seen = {}

    def run_parts(calls, jobs, start_order=()):
        fn = calls["clock"][0]
        assert fn.func is L.bclock.measure_clock and calls["clock"][1][2] == str(tmp_path / "clock")
        seen[jobs] = fn.keywords["chains"]
        return {n: ({"check": {"cpu_s": 0.0}, "vn_rms_v": 1e-3}, 0.0) for n in calls}   # dac and slicer: noise
    monkeypatch.setattr(L, "run_parts", run_parts)
    for jobs in (1, 2, 4):
        L.measure_all_link("h", "n", str(tmp_path), 0.7, {}, jobs=jobs, sampled=False)
    assert L.bclock.LINE_CHAINS == 2 and seen == {1: 1, 2: 2, 4: 2}


# ---- blocks/common.py run_ngspice: a failed run's CPU (runs side by side: tests/test_blocks_clock.py) -----------
def _fake_ngspice(tmp_path, body):
    b = tmp_path / "bin"
    b.mkdir(exist_ok=True)
    f = b / "ngspice"
    f.write_text("#!/bin/sh\n" + body)
    f.chmod(0o755)
    return str(b)


def test_run_ngspice_failure_carries_its_cpu(tmp_path, monkeypatch):
    from blocks import common
    monkeypatch.setenv("PATH", _fake_ngspice(tmp_path, 'i=0; while [ $i -lt 100000 ]; do i=$((i+1)); done; exit 3\n')
                       + os.pathsep + os.environ["PATH"])
    d = tmp_path / "d"
    d.mkdir()
    (d / ".spiceinit").write_text("set num_threads=1\n")
    with pytest.raises(common.SimError, match="exited 3") as e:
        common.run_ngspice(str(d), "x.sp", str(d / "x.log"))
    assert e.value.cpu > 0.02
    monkeypatch.setenv("PATH", _fake_ngspice(tmp_path, 'echo "doAnalyses: TRAN:  Timestep too small"\n')
                       + os.pathsep + os.environ["PATH"])
    with pytest.raises(common.SimError, match="Timestep too small") as e:
        common.run_ngspice(str(d), "x.sp", str(d / "x.log"))
    assert e.value.cpu >= 0.0


def test_jobs_follow_affinity_not_cpu_count(monkeypatch):
    # a process held to 2 of 8 cores (taskset -c 0,1) runs 2 parts at once, not min(4, 8)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setattr(os, "cpu_count", lambda: 8)
    assert common.cores() == 2
    assert L.jobs_from_env({}) == 2
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(6)))
    assert L.jobs_from_env({}) == 4


def test_env_jobs_one_parser():
    assert common.env_jobs("X_JOBS", 3, {}) == 3
    assert common.env_jobs("X_JOBS", 3, {"X_JOBS": "  "}) == 3
    assert common.env_jobs("X_JOBS", 3, {"X_JOBS": " 5 "}) == 5
    for bad in ("0", "-1", "1.5", "two", "3 4"):
        with pytest.raises(common.SimError):
            common.env_jobs("X_JOBS", 3, {"X_JOBS": bad})
