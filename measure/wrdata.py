"""Reading the columns that the lane's decks write with ngspice's wrdata.

The decks set `wr_singlescale` and `wr_vecnames`, so a file is one header line of vector names (the first being
time) and then one row of numbers for each time point. Anything else fails loudly: a missing or empty file, a
header without the expected vectors, a row with a wrong count or a non-number, time that does not rise, or a file
cut short of the time that the deck was asked to reach.
"""
import os
import numpy as np


class WaveformError(RuntimeError):
    """A simulator output that cannot be read as what it should be."""


def read_table(path, min_rows=2):
    """(header, data) of a wrdata file: the header line split into names, and the rows as a 2-D array.

    Fails on a missing or empty file, a row whose count differs from the header's, a non-number, or fewer than
    min_rows rows.
    """
    if not os.path.isfile(path):
        raise WaveformError(f"no waveform file {path}: the simulation did not write it")
    with open(path) as fh:
        header = fh.readline().split()
        if not header:
            raise WaveformError(f"{path} is empty")
        rows = []
        for lineno, line in enumerate(fh, start=2):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != len(header):
                raise WaveformError(f"{path}:{lineno}: {len(parts)} columns, header has {len(header)}")
            try:
                rows.append([float(p) for p in parts])
            except ValueError as exc:
                raise WaveformError(f"{path}:{lineno}: not a number ({exc})") from None
    if len(rows) < min_rows:
        raise WaveformError(f"{path} has {len(rows)} rows of data, fewer than {min_rows}")
    return header, np.array(rows)


def read_wrdata(path, expect=(), t_end=None, min_rows=2):
    """Read a wrdata file into {name: numpy array}; 'time' is the scale.

    expect: vector names that must be present (case-insensitive, as ngspice lowers them).
    t_end: if given, the last time point must reach t_end within 0.1 %, else the run was cut off.
    """
    header, data = read_table(path, min_rows)
    names = [h.lower() for h in header]
    if names[0] != "time":
        raise WaveformError(f"{path}: the first column is {header[0]!r}, not time")
    out = {}
    for k, n in enumerate(names):
        if n in out:
            continue  # wrdata repeats the scale when wr_singlescale is off; the decks set it
        out[n] = data[:, k]
    t = out["time"]
    if np.any(np.diff(t) <= 0):
        raise WaveformError(f"{path}: time does not rise monotonically")
    missing = [e for e in expect if e.lower() not in out]
    if missing:
        raise WaveformError(f"{path}: vectors missing: {', '.join(missing)}")
    if t_end is not None and t[-1] < t_end * (1 - 1e-3):
        raise WaveformError(f"{path}: ends at {t[-1]:.4g} s, short of {t_end:.4g} s: the run was cut off")
    return out
