"""benches/run_delay.py (command bench `delay`): the split into parts, the logs' lines, the figures from known delays
and edges, and what must fail (a code missing or timed twice, a live interval missing, a failed run)."""
import pytest

from benches import run_delay as R
from blocks import common

PS = 1e-12


# ---------------------------------------------------------------------------------------- the parts
def _codes(parts):
    return [c for a, b, _ in parts for c in range(a, b + 1)]


@pytest.mark.parametrize("jobs", [1, 2, 3, 4, 8, 64])
def test_plan_parts_every_code_once_in_order_and_one_live(jobs):
    parts = R.plan_parts(jobs)
    assert _codes(parts) == list(range(64))
    assert [live for *_, live in parts] == [True] + [False] * (len(parts) - 1)
    assert 1 <= len(parts) <= jobs


def test_plan_parts_sizes():
    assert R.plan_parts(1) == [(0, 63, True)]
    # two: the live schedule (counted as 30 codes) and 17 codes against 47 codes
    assert R.plan_parts(2) == [(0, 16, True), (17, 63, False)]
    assert R.plan_parts(3) == [(0, 0, True), (1, 32, False), (33, 63, False)]
    # from four on, the live schedule alone is the longest part: no more parts than four
    assert R.plan_parts(8) == [(0, -1, True), (0, 21, False), (22, 42, False), (43, 63, False)]
    with pytest.raises(ValueError):
        R.plan_parts(0)


def test_jobs_from_env():
    assert R.jobs_from_env({}, cpus=2) == 2
    assert R.jobs_from_env({"DELAY_JOBS": " "}, cpus=8) == 8
    assert R.jobs_from_env({"DELAY_JOBS": "1"}, cpus=8) == 1
    assert R.jobs_from_env({"DELAY_JOBS": "16"}, cpus=2) == 2        # never more than the CPUs it may use
    for bad in ("0", "-1", "two", "1.5"):
        with pytest.raises(common.SimError):
            R.jobs_from_env({"DELAY_JOBS": bad}, cpus=8)


def test_part_deck_names_its_inputs():
    t = R.part_deck("/h/header.sp", "/n/cells.sp", 17, 63, False, deck="/r/benches/delay.sp")
    lines = t.splitlines()
    assert lines[0].startswith("* delay, part: codes 17..63 (benches/run_delay.py)")
    assert lines[1:7] == [".include /h/header.sp", ".include /n/cells.sp", ".csparam first_code = 17",
                          ".csparam last_code = 63", ".csparam live = 0", ".include /r/benches/delay.sp"]
    assert lines[-1] == ".end"
    assert ".csparam live = 1" in R.part_deck("h", "n", 0, -1, True)


# ---------------------------------------------------------------------------------------- the logs
def test_the_deck_prints_what_the_bench_reads():
    """benches/delay.sp's lines that read_sweep and read_live parse, its parameters and its live schedule."""
    deck = open(R.DECK).read()
    for line in ('echo "code $&code delay $&delay_ps ps"', "print delay_ps",
                 'echo "code $&code: FAILED: no out edge of the ck edge at $&tck s"',
                 'echo "live interval $&i code $&c: tc to t0"', "print tc to t0",
                 'echo "live_min_pulse_ps = $&minp"', 'echo "live_ck0_dev_ps = $&dev"',
                 "let code = first_code", "while code <= last_code", "if live > 0",
                 f"let per = {R.PER * 1e12:g}e-12", "let p4 = 2*per",
                 "compose lcode values " + " ".join(str(c) for c in R.LIVE_CHANGES)):
        assert line in deck, line


def _sweep_log(delays_ps):
    out = []
    for c, d in delays_ps.items():
        out += [f"code {c} delay {d:.6g} ps", f"delay_ps            =  {d:.12e}", "Reset re-loads circuit"]
    return "\n".join(out) + "\n"


def _live_log(intervals, minp=51.87, dev=14.255):
    out = []
    for i, ((tc, to, t0), c) in enumerate(zip(intervals, R.LIVE_CHANGES)):
        out += [f"live interval {i} code {c}: tc to t0", f"tc = {tc:.12e}", f"to = {to:.12e}", f"t0 = {t0:.12e}"]
        if i:
            out.append(f"live change {R.LIVE_CHANGES[i - 1]} -> {c}: ck0 period 280 .. 290 ps")
    out += [f"live_min_pulse_ps = {minp}", f"live_ck0_dev_ps = {dev}"]
    return "\n".join(out) + "\n"


def test_read_sweep_all_digits_and_what_fails():
    d = {5: 107.123456789012, 6: 108.5, 7: 110.25}
    assert R.read_sweep(_sweep_log(d), range(5, 8)) == pytest.approx(d, abs=1e-9)
    with pytest.raises(common.MeasureError):                # a code missing
        R.read_sweep(_sweep_log({5: 1.0, 7: 2.0}), range(5, 8))
    with pytest.raises(common.MeasureError):                # a code of another part
        R.read_sweep(_sweep_log({5: 1.0, 6: 2.0, 7: 3.0, 8: 4.0}), range(5, 8))
    with pytest.raises(common.MeasureError):                # timed twice
        R.read_sweep(_sweep_log({5: 1.0}) + _sweep_log({5: 1.0}), range(5, 6))
    with pytest.raises(common.MeasureError):                # the deck found no out edge
        R.read_sweep(_sweep_log({5: 1.0}) + "code 6: FAILED: no out edge of the ck edge at 4.7e-10 s\n",
                     range(5, 6))
    with pytest.raises(common.MeasureError):                # the echo without its printed value
        R.read_sweep("code 5 delay 107.1 ps\nReset re-loads circuit\n", range(5, 6))
    assert R.read_sweep("", range(0)) == {}


def test_read_live_and_what_fails():
    iv = [(1.0e-9 + k * 1e-9, 1.15e-9 + k * 1e-9, 1.2e-9 + k * 1e-9) for k in range(6)]
    got, own, changes = R.read_live(_live_log(iv))
    assert [tuple(x / PS for x in v) for v in got] == [pytest.approx(tuple(x / PS for x in v), abs=1e-6) for v in iv]
    assert own == {"live_min_pulse_ps": 51.87, "live_ck0_dev_ps": 14.255}
    assert len(changes) == 5 and changes[0].startswith("live change 31 -> 32")
    with pytest.raises(common.MeasureError):                # an interval missing
        R.read_live(_live_log(iv[:5]))
    with pytest.raises(common.MeasureError):                # a figure missing
        R.read_live(_live_log(iv).replace("live_ck0_dev_ps = 14.255\n", ""))


# ---------------------------------------------------------------------------------------- the figures
def test_sweep_figures_range_and_steps():
    d = [100.0 + 2.0 * k for k in range(64)]
    d[40] -= 5.0                            # steps 39 -> 40: -3 ps, 40 -> 41: +7 ps
    f = R.sweep_figures(d)
    assert f["range_ps"] == pytest.approx(126.0, abs=1e-9)
    assert f["max_step_ps"] == pytest.approx(7.0, abs=1e-9)
    assert f["min_step_ps"] == pytest.approx(-3.0, abs=1e-9)
    with pytest.raises(common.MeasureError):
        R.sweep_figures([100.0])
    with pytest.raises(common.MeasureError):
        R.sweep_figures([100.0, float("nan")])


def _intervals(delays_ps, settle_ps=(0,) * 6, ck0_shift_ps=(0,) * 6):
    """Each interval's ck edge (ck edges at 0.1 ns + n periods) 0.35 ns before its end, out after it by the code's
    delay (+ settle), ck0 on every other out edge (a fixed parity: even n) 40 ps after it (+ shift)."""
    out = []
    for i, c in enumerate(R.LIVE_CHANGES):
        n = round(((2.0 + 3.5 * i) * 1e-9 - 0.35e-9 - 0.1e-9) / R.PER)
        tc = 0.1e-9 + n * R.PER
        d = delays_ps[c] * PS
        to = tc + d + settle_ps[i] * PS
        t0 = tc + d + 40e-12 + (R.PER if n % 2 else 0.0) + ck0_shift_ps[i] * PS
        out.append((tc, to, t0))
    return out


def test_live_figures_known_answers():
    dl = {c: 100.0 + 2.0 * c for c in range(64)}          # code 63 at 226 ps: over a period
    f = R.live_figures(_intervals(dl), dl)
    assert f["live_divider_slip_ps"] == pytest.approx(0.0, abs=1e-6)
    assert f["live_settle_ps"] == pytest.approx(0.0, abs=1e-6)
    f = R.live_figures(_intervals(dl, settle_ps=(0, 0.5, -1.35, 0, 0.2, 0), ck0_shift_ps=(0, 0, 0, -2.5, 1, 0)), dl)
    assert f["live_settle_ps"] == pytest.approx(-1.35, abs=1e-6)
    assert f["live_divider_slip_ps"] == pytest.approx(-2.5, abs=1e-6)
    # a lost edge at the divider: ck0 one 7 GHz period off from the fourth interval on
    f = R.live_figures(_intervals(dl, ck0_shift_ps=(0, 0, 0, 143.857, 143.857, 143.857)), dl)
    assert f["live_divider_slip_ps"] == pytest.approx(143.857 - 285.714, abs=1e-6)   # wrapped to +-2 UI
    # the settling wraps to +-half a period: an out edge one period late reads as its own edge
    f = R.live_figures(_intervals(dl, settle_ps=(0, 142.857 + 0.75, 0, 0, 0, 0)), dl)
    assert f["live_settle_ps"] == pytest.approx(0.75, abs=1e-6)
    with pytest.raises(common.MeasureError):                # an out edge that the deck did not find (0)
        iv = _intervals(dl)
        iv[2] = (iv[2][0], 0.0, iv[2][2])
        R.live_figures(iv, dl)
    with pytest.raises(common.MeasureError):
        R.live_figures(_intervals(dl)[:5], dl)


# ---------------------------------------------------------------------------------------- the bench
def _fake_ngspice(monkeypatch, delays_ps, fail_part=None):
    def run(d, deck_file, log_file):
        text = open(deck_file).read()
        first = int(text.split(".csparam first_code = ")[1].split()[0])
        last = int(text.split(".csparam last_code = ")[1].split()[0])
        live = ".csparam live = 1" in text
        if (first, last) == fail_part:
            raise common.SimError(f"ngspice exited 1; see {log_file}")
        log = _sweep_log({c: delays_ps[c] for c in range(first, last + 1)})
        if live:
            log += _live_log(_intervals(delays_ps, settle_ps=(0, 0, 0, 0, -1.35, 0)))
        open(log_file, "w").write(log)
        return 1.0
    monkeypatch.setattr(common, "run_ngspice", run)


@pytest.mark.parametrize("jobs", [1, 2, 8])
def test_measure_same_figures_whatever_the_split(monkeypatch, tmp_path, jobs):
    dl = {c: 97.5 + 1.95 * c + (0.5 if c % 8 == 7 else 0.0) for c in range(64)}
    _fake_ngspice(monkeypatch, dl)
    fig, delays, changes, costs = R.measure("h", "n", str(tmp_path), jobs)
    assert delays == pytest.approx(dl, abs=1e-9)
    assert fig["range_ps"] == pytest.approx(1.95 * 63 + 0.5, abs=1e-6)   # code 63 is one of the +0.5
    assert fig["max_step_ps"] == pytest.approx(1.95 + 0.5, abs=1e-6)
    assert fig["min_step_ps"] == pytest.approx(1.95 - 0.5, abs=1e-6)
    assert fig["live_settle_ps"] == pytest.approx(-1.35, abs=1e-6)
    assert fig["live_divider_slip_ps"] == pytest.approx(0.0, abs=1e-6)
    assert fig["live_min_pulse_ps"] == 51.87 and fig["live_ck0_dev_ps"] == 14.255
    assert len(costs) == len(R.plan_parts(jobs)) and len(changes) == 5


def test_main_fails_when_a_part_fails(monkeypatch, tmp_path, capsys):
    dl = {c: 100.0 + c for c in range(64)}
    _fake_ngspice(monkeypatch, dl, fail_part=(17, 63))
    monkeypatch.setattr(R.os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.delenv("DELAY_JOBS", raising=False)
    with pytest.raises(SystemExit) as e:
        R.main(["--header", "h", "--netlist", "n", "--dir", str(tmp_path)])
    assert e.value.code == 1
    assert "range_ps" not in capsys.readouterr().out


def test_main_prints_the_figures(monkeypatch, tmp_path, capsys):
    dl = {c: 100.0 + 2.0 * c for c in range(64)}
    _fake_ngspice(monkeypatch, dl)
    monkeypatch.setattr(R.os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.delenv("DELAY_JOBS", raising=False)
    R.main(["--header", "h", "--netlist", "n", "--dir", str(tmp_path)])
    out = capsys.readouterr().out
    figs = dict(l.split(" = ") for l in out.splitlines() if not l.startswith("#"))
    assert set(figs) == {"range_ps", "max_step_ps", "min_step_ps", "live_divider_slip_ps", "live_min_pulse_ps",
                         "live_ck0_dev_ps", "live_settle_ps"}
    assert float(figs["range_ps"]) == pytest.approx(126.0, abs=1e-3)
    assert "# code 63 delay 226.0000 ps" in out
