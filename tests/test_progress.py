"""tools/progress.py (make lane's progress) on synthetic run folders: no ngspice, no signoff."""
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import progress  # noqa: E402

SCRIPT = os.path.join(ROOT, "tools", "progress.py")

COMMAND_LOG = """# 1. ZQ path: replica driver branch I-V, comparator, termination (transistors)
# 2. the logic's ZQ loop on the ZQ model
#    driver codes {'mu0': 18}, termination trim 9
zout_min_ohm = 47.1
# 5. the driver at the ZQ codes (transistors)
# 3. link: edge responses, DAC, slicer, clock path (transistors)
"""
STAGES = [ln for ln in COMMAND_LOG.splitlines() if ln.startswith("#")]


def lane_folder(tmp_path, ngspice_log=None, t_stop="5.600000e-09"):
    run = tmp_path / "run"
    lane = run / "lane"
    lane.mkdir(parents=True)
    (run / "command.log").write_text(COMMAND_LOG)
    (lane / "lane_run.json").write_text(json.dumps({"segments": [{"first_word": 0, "words": 22, "dir": "."}]}))
    (lane / "lane.sp").write_text(f"* lane\n.control\nset wr_singlescale\ntran 1p {t_stop} 0 2p uic\n"
                                  f"rusage all\n.endc\n.end\n")
    if ngspice_log is not None:
        (lane / "lane_ngspice.log").write_bytes(ngspice_log)
    return run


def watch(run, *extra):
    return subprocess.run([sys.executable, SCRIPT, "--dir", str(run), "--polls", "1", "--interval", "0", *extra],
                          capture_output=True, text=True, timeout=60)


# what ngspice -b writes while a transient runs: \r after each entry, the last one possibly unfinished
LOG = (b"Circuit: * lane\nUsing KLU as Direct Linear Solver\n"
       b" Reference value :  1.00000e-09\r Reference value :  3.20000e-09\r Reference value :  4.1")


def test_stage_lines_and_fraction(tmp_path):
    done = watch(lane_folder(tmp_path, LOG))
    assert done.returncode == 0, done.stderr
    out = [ln.split("] ", 1)[1] for ln in done.stdout.splitlines()]
    assert out[:len(STAGES)] == STAGES                       # every stage line, in order, and no figure
    assert "zout_min_ohm" not in done.stdout
    # the last finished entry (3.2 ns; "4.1" is still being written) against the tran line's end, 5.6 ns
    assert out[-1] == "lane transient: 3.2 of 5.6 ns simulated (57 %)"


def test_reference_and_stop_known_answers():
    assert progress.last_reference(LOG.decode(), "log") == pytest.approx(3.2e-9)
    assert progress.last_reference("no transient yet\n", "log") is None
    assert progress.tran_stop("tran 1p 12.8n 0 2p uic\n", "deck") == pytest.approx(12.8e-9)
    assert progress.transient_line(3.2e-9, 5.6e-9) == "lane transient: 3.2 of 5.6 ns simulated (57 %)"


def test_new_stage_lines_only_once(tmp_path):
    p = tmp_path / "command.log"
    p.write_text("# 1. one\nfig = 1\n# 2. tw")
    r = progress.LineReader(str(p))
    assert progress.stage_lines(r.new_lines()) == ["# 1. one"]      # the unfinished line waits
    with open(p, "a") as fh:
        fh.write("o\n")
    assert progress.stage_lines(r.new_lines()) == ["# 2. two"]
    assert r.new_lines() == []


def test_garbled_reference_fails_loudly(tmp_path):
    log = b" Reference value :  1.00000e-09\r Reference value :  3.2x0e-09\r"
    done = watch(lane_folder(tmp_path, log))
    assert done.returncode == 2
    assert "'3.2x0e-09' is not a number" in done.stderr
    with pytest.raises(progress.ProgressError, match="is not a number"):
        progress.last_reference(log.decode(), "log")


def test_garbled_end_time_fails_loudly(tmp_path):
    done = watch(lane_folder(tmp_path, LOG, t_stop="5.6e-0x"))
    assert done.returncode == 2
    assert "end time" in done.stderr and "'5.6e-0x' is not a number" in done.stderr


def test_missing_logs_said_plainly(tmp_path):
    done = watch(tmp_path / "nothing")
    assert done.returncode == 0
    assert "command.log was never written: signoff did not start the bench" in done.stdout
    # the lane's deck is there, its ngspice log not yet
    done = watch(lane_folder(tmp_path))
    assert done.returncode == 0
    assert "lane transient: started, no simulated time in its log yet (of 5.6 ns)" in done.stdout


def test_stale_files_are_not_read(tmp_path):
    run = lane_folder(tmp_path, LOG)
    later = os.stat(run / "command.log").st_mtime + 100
    done = watch(run, "--since", str(later))
    assert done.returncode == 0
    assert "# 1." not in done.stdout and "lane transient" not in done.stdout
    assert "never written" in done.stdout


def test_stops_when_the_process_ends(tmp_path):
    child = subprocess.Popen([sys.executable, "-c", "pass"])
    child.wait()
    done = subprocess.run([sys.executable, SCRIPT, "--dir", str(lane_folder(tmp_path, LOG)), "--pid",
                           str(child.pid), "--interval", "0"], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert "lane transient: 3.2 of 5.6 ns simulated (57 %)" in done.stdout
