#!/usr/bin/env python3
"""The progress of a running bench `lane` (make lane), read from its run folder while signoff runs it.

    python3 tools/progress.py --dir RUN_DIR [--pid PID] [--since EPOCH_S] [--interval S] [--every N] [--polls N]

It reads, every --interval seconds (one poll):
  - RUN_DIR/command.log, where signoff writes the command bench's output as the bench prints it: every new line of
    the form "# ..." (blocks/run.py say(): "# 1. ZQ path ...", "# 2. ...") is printed as soon as it is there;
  - RUN_DIR/lane/lane_run.json (lane/run_lane.py: the lane's segments and their folders), then each segment's
    lane.sp (its "tran" line gives the transient's end) and lane_ngspice.log, in which ngspice -b writes
    "Reference value : <simulated time>" about every quarter of a CPU second as it runs (it always has: nothing is
    added to the deck); every --every polls it prints "lane transient: 3.2 of 5.6 ns simulated (57 %)".
It stops after the poll that finds process --pid gone (or after --polls polls), and exits 0. Files older than
--since (the time signoff was started: what a previous run left) are not read. A line where a number is expected
that does not read as one stops it with a message and exit status 2; a log that is not there yet is said so
plainly. It runs no simulation and changes no file.
"""
import argparse
import json
import os
import re
import sys
import time

REF = re.compile(r"Reference value\s*:\s*(\S*)")
TRAN = re.compile(r"^\s*\.?tran\s+(\S+)\s+(\S+)", re.I | re.M)
TAIL = 16384          # bytes of an ngspice log's end that are read for its last "Reference value"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ProgressError(Exception):
    """A file that is there but does not read as expected (a number that is not one)."""


def number(text, where):
    """A SPICE number (5.6e-09, 5.6n) or ProgressError naming where it was read."""
    t = text.strip().lower()
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)s?", t)
    if not m:
        raise ProgressError(f"{where}: {text.strip()!r} is not a number")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def stage_lines(lines):
    """The bench's stage lines ("# ...") among complete lines of its output."""
    return [ln.rstrip() for ln in lines if ln.startswith("# ")]


class LineReader:
    """The complete lines added to a file since the last read (from its start again if it was replaced or
    shortened)."""

    def __init__(self, path, since=0.0):
        self.path, self.since, self.offset, self.rest, self.ino = path, since, 0, "", None

    def new_lines(self):
        """New complete lines, or None while the file is not there (or older than `since`)."""
        try:
            st = os.stat(self.path)
        except FileNotFoundError:
            return None
        if st.st_mtime < self.since:
            return None
        if st.st_ino != self.ino or st.st_size < self.offset:
            self.ino, self.offset, self.rest = st.st_ino, 0, ""
        with open(self.path, "rb") as fh:
            fh.seek(self.offset)
            data = fh.read()
        self.offset += len(data)
        text = self.rest + data.decode("utf-8", errors="replace")
        *lines, self.rest = text.split("\n")
        return lines


def last_reference(text, where):
    """The last simulated time that ngspice wrote ("Reference value : 3.2e-09", each ended by \\r or \\n) in
    `text`, or None if there is none. An unfinished last entry (no \\r or \\n after it yet) is left for the next
    poll; a finished one that is not a number raises ProgressError."""
    pieces = re.split(r"[\r\n]", text)[:-1]          # the piece after the last \r or \n may still be written
    for piece in reversed(pieces):
        found = REF.findall(piece)
        if found:
            return number(found[-1], f"{where}: 'Reference value' entry {piece.strip()!r}")
    return None


def tran_stop(deck_text, where):
    """The end time of the deck's transient (its "tran TSTEP TSTOP ..." line), in seconds."""
    m = TRAN.search(deck_text)
    if not m:
        raise ProgressError(f"{where}: no 'tran' line, so the transient's end is not known")
    return number(m.group(2), f"{where}: the tran line's end time")


def read_tail(path, nbytes=TAIL):
    with open(path, "rb") as fh:
        fh.seek(0, os.SEEK_END)
        size = fh.tell()
        fh.seek(max(0, size - nbytes))
        return fh.read().decode("utf-8", errors="replace")


def fresh(path, since):
    try:
        return os.stat(path).st_mtime >= since
    except FileNotFoundError:
        return False


def segment_dirs(lane_dir, since=0.0):
    """The lane's segment folders from lane_run.json (lane/run_lane.py run), or None before it is written."""
    f = os.path.join(lane_dir, "lane_run.json")
    if not fresh(f, since):
        return None
    try:
        with open(f) as fh:
            segs = json.load(fh)["segments"]
        return [os.path.normpath(os.path.join(lane_dir, s["dir"])) for s in segs]
    except (ValueError, KeyError, TypeError) as exc:
        raise ProgressError(f"{f}: not the lane's segment list ({exc})") from None


def segment_progress(seg_dir, since=0.0):
    """(simulated s or None, end s) of one segment's transient, or (None, None) before its deck is written.
    The deck's end is read from seg_dir/lane.sp, the simulated time from seg_dir/lane_ngspice.log."""
    deck_file, log = os.path.join(seg_dir, "lane.sp"), os.path.join(seg_dir, "lane_ngspice.log")
    if not fresh(deck_file, since):
        return None, None
    with open(deck_file) as fh:
        stop = tran_stop(fh.read(), deck_file)
    if not fresh(log, since):
        return None, stop
    return last_reference(read_tail(log), log), stop


def transient_line(t, stop, label="lane transient"):
    if t is None:
        return f"{label}: started, no simulated time in its log yet (of {stop * 1e9:.3g} ns)"
    return f"{label}: {t * 1e9:.1f} of {stop * 1e9:.1f} ns simulated ({100 * t / stop:.0f} %)"


def alive(pid):
    """Whether process pid still runs (a zombie, ended but not yet waited for, counts as ended)."""
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    try:
        with open(f"/proc/{pid}/stat") as fh:
            return fh.read().rsplit(")", 1)[1].split()[0] != "Z"
    except (OSError, IndexError):
        return True


class Watcher:
    def __init__(self, run_dir, since=0.0, out=sys.stdout, t0=None):
        self.run_dir, self.since, self.out = run_dir, since, out
        self.t0 = time.time() if t0 is None else t0
        self.log = os.path.join(run_dir, "command.log")
        self.reader = LineReader(self.log, since)
        self.seen_log = self.said_lane = False
        self.last = {}

    def say(self, msg):
        m, s = divmod(int(time.time() - self.t0), 60)
        print(f"[{m:3d}:{s:02d}] {msg}", file=self.out, flush=True)

    def stages(self):
        lines = self.reader.new_lines()
        if lines is None:
            return False
        self.seen_log = True
        for ln in stage_lines(lines):
            self.say(ln)
        return True

    def transient(self, report):
        lane_dir = os.path.join(self.run_dir, "lane")
        dirs = segment_dirs(lane_dir, self.since)
        if dirs is None:
            return
        if not self.said_lane:
            self.said_lane = True
            self.say(f"step 7 (seen in the run folder): the transistor lane, in {lane_dir}: its start-up operating "
                     f"points, then its transient")
        for j, d in enumerate(dirs):
            t, stop = segment_progress(d, self.since)
            if stop is None:
                continue
            label = "lane transient" if len(dirs) == 1 else f"lane transient, segment {j}"
            if report or j not in self.last:
                self.say(transient_line(t, stop, label))
            self.last[j] = t

    def poll(self, report):
        got = self.stages()
        if report and not got:
            self.say(f"no bench log yet: {self.log} is not there (signoff has not started the bench)")
        self.transient(report)

    def end(self):
        self.stages()
        self.transient(report=True)
        if not self.seen_log:
            self.say(f"the bench log {self.log} was never written: signoff did not start the bench")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--dir", required=True, help="the bench's run folder ($SIGNOFF_DIR)")
    ap.add_argument("--pid", type=int, help="stop when this process (signoff) has ended")
    ap.add_argument("--since", type=float, default=0.0, help="ignore files older than this (seconds since 1970)")
    ap.add_argument("--interval", type=float, default=5.0, help="seconds between polls")
    ap.add_argument("--every", type=int, default=6, help="print the transient's progress every N polls")
    ap.add_argument("--polls", type=int, help="stop after this many polls")
    a = ap.parse_args(argv)
    if a.pid is None and a.polls is None:
        ap.error("give --pid or --polls (the watcher stops on one of them)")
    if a.interval < 0 or a.every < 1 or (a.polls is not None and a.polls < 1):
        ap.error("--interval must be 0 or more, --every and --polls 1 or more")
    w = Watcher(a.dir, a.since)
    try:
        n = 0
        while True:
            n += 1
            if (a.pid is not None and not alive(a.pid)) or (a.polls is not None and n >= a.polls):
                w.end()
                break
            w.poll(report=(n % a.every == 0))
            time.sleep(a.interval)
    except ProgressError as exc:
        print(f"progress: stopped: {exc}", file=sys.stderr, flush=True)
        return 2
    except KeyboardInterrupt:
        return 130
    return 0


if __name__ == "__main__":
    sys.exit(main())
