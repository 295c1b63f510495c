"""PAM4 decisions, alignment with what was sent, and sub-eye heights.

The receiver has three slicers a phase (thresholds low, mid, high); their decisions are a thermometer code and the
received level is the number of thresholds passed. A code that is not a thermometer (e.g. low 0, mid 1) is a
bubble: its level is still the count, and bubbles are counted apart.
"""
import numpy as np


def decode_thermometer(bits):
    """bits: array (N, 3) of 0/1 decisions (low, mid, high). Returns (levels, bubbles)."""
    b = np.asarray(bits)
    if b.ndim != 2 or b.shape[1] != 3:
        raise ValueError(f"thermometer decisions must be N x 3, got shape {b.shape}")
    if not np.isin(b, (0, 1)).all():
        raise ValueError("thermometer decisions must be 0 or 1")
    levels = b.sum(axis=1).astype(int)
    ok = (b[:, 0] >= b[:, 1]) & (b[:, 1] >= b[:, 2])
    return levels, int(np.count_nonzero(~ok))


def align(received, sent, window):
    """Find the latency L (in symbols, 0 <= L < window) that best matches received[n] with sent[n - L].

    Every candidate compares the same received symbols, r[window-1 : window-1+n], against
    sent[window-1-L : window-1-L+n], with n = min(len(r), len(s)) - (window - 1), so that the count compared does
    not depend on L and no received symbol is compared with one that was never sent (a run goes on past its last
    word). Returns (latency, errors, compared). The window must be shorter than the pattern's period so that the
    latency is unique.
    """
    r = np.asarray(received)
    s = np.asarray(sent)
    start = window - 1
    n = min(len(r), len(s)) - start
    if window < 1 or n < 1:
        raise ValueError(f"alignment window {window} leaves nothing to compare of {len(r)} received and "
                         f"{len(s)} sent symbols")
    best = None
    for lat in range(window):
        lo = start - lat
        err = int(np.count_nonzero(r[start:start + n] != s[lo:lo + n]))
        if best is None or err < best[1]:
            best = (lat, err)
    return best[0], best[1], n


def subeye_heights(samples, levels):
    """Heights of the three sub-eyes from samples grouped by the level that was sent.

    Sub-eye k lies between level k and k+1: min(samples of level k+1) - max(samples of level k). A closed eye
    gives a negative height. Every level must be present, every sample finite and every level sent one of 0..3.
    The four groups' means must rise strictly wherever any sub-eye is open: there the symbols are seen, so levels
    out of order are a driver or a labelling that is wrong (a non-monotonic driver, swapped levels), not an eye,
    and they are refused. Where all three sub-eyes are closed (a scan past the eye, where the sample no longer
    carries the symbol sent) the heights are given, negative. (An open sub-eye's own two groups always rise.)
    """
    x = np.asarray(samples, dtype=float)
    lv = np.asarray(levels, dtype=float)
    if x.shape != lv.shape:
        raise ValueError("samples and levels differ in length")
    if not np.all(np.isfinite(x)):
        raise ValueError(f"{np.count_nonzero(~np.isfinite(x))} samples are not finite: no sub-eye can be measured")
    if not np.all(np.isin(lv, (0, 1, 2, 3))):
        bad = lv[~np.isin(lv, (0, 1, 2, 3))]
        raise ValueError(f"levels sent must be 0, 1, 2 or 3: got {bad[:4].tolist()}")
    for k in range(4):
        if not np.any(lv == k):
            raise ValueError(f"level {k} was never sent: its sub-eyes cannot be measured")
    h = [float(x[lv == k + 1].min() - x[lv == k].max()) for k in range(3)]
    means = [float(x[lv == k].mean()) for k in range(4)]
    if max(h) > 0 and not all(b > a for a, b in zip(means, means[1:])):
        raise ValueError("the levels received do not rise with the level sent (means "
                         + ", ".join(f"{1e3 * m:.2f}" for m in means) + " mV for levels 0..3) although sub-eye "
                         f"{int(np.argmax(h))} is open: a non-monotonic driver or swapped levels")
    return h


def rlm(levels_v):
    """Level separation mismatch ratio of four levels: min(A, B, C) / mean(A, B, C).

    (A Design of Multi-Level Single-Ended Transmitters for Memory Interfaces, Section 2.2.1.) The levels are
    taken in the order given, level 0 first: four finite levels that rise strictly, or an error (sorting them
    would read a non-monotonic driver, 0 2 1 3, as a perfect one).
    """
    lv = np.asarray(levels_v, dtype=float)
    if lv.shape != (4,):
        raise ValueError(f"RLM needs four levels, got {lv.size}")
    if not np.all(np.isfinite(lv)):
        raise ValueError(f"RLM of levels that are not finite: {lv.tolist()}")
    gaps = np.diff(lv)
    if not np.all(gaps > 0):
        raise ValueError(f"RLM of levels that do not rise strictly from level 0 to 3: {lv.tolist()}")
    return float(gaps.min() / gaps.mean())


def symbol_errors(received, bubbles, expected):
    """Symbol errors of decoded symbols against the expected ones: a wrong level, or a thermometer bubble (a
    decision that is not a thermometer code counts as an error even when its count of ones is right)."""
    r = np.asarray(received)
    b = np.asarray(bubbles, dtype=bool)
    e = np.asarray(expected)
    if not (r.shape == b.shape == e.shape):
        raise ValueError("received, bubbles and expected differ in length")
    return int(np.count_nonzero((r != e) | b))


def data_delay(t, x, t_first, sent, taus):
    """Delay from each symbol's launch to where the received waveform x carries it: the tau among taus at which
    x(t_first + k UI + tau) correlates best (Pearson) with the sent levels (symbol k launched at t_first + k UI).

    With a PRBS the correlation against tau is the link's pulse response (its autocorrelation is nearly a single
    spike), so the best tau is the pulse's main cursor. Returns (tau, correlation there). taus that put a sample
    outside the record are an error; so is a waveform that does not correlate at all (correlation <= 0.5).
    """
    from measure.waveform import sample
    ui = 1.0 / 14e9
    s = np.asarray(sent, dtype=float) - np.mean(sent)
    if s.size < 8 or not np.any(s):
        raise ValueError("too few or constant sent symbols to find the data's delay")
    t_launch = t_first + ui * np.arange(s.size)
    best = None
    for tau in np.asarray(taus, dtype=float):
        y = sample(t, x, t_launch + tau)
        y = y - y.mean()
        den = np.sqrt(np.sum(y * y) * np.sum(s * s))
        r = float(np.sum(y * s) / den) if den > 0 else 0.0
        if best is None or r > best[1]:
            best = (float(tau), r)
    if best[1] <= 0.5:
        raise ValueError(f"the received waveform does not carry the sent symbols (best correlation {best[1]:.2f})")
    return best
