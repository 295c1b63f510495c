"""Timing margins of the sub-eyes: how far left and right of the sampling instant each sub-eye stays open.

heights[i][j] is the height of sub-eye j (low, mid, high) with every compared sample taken offsets[i] after its
sampling instant (offsets rising, 0 among them). Sub-eye j is open at an offset when its height there is positive.
The left margin is the distance from 0 to where the sub-eye first closes going left (linear interpolation between
the two scan points around the closing), the right margin the same going right; a sub-eye closed at 0 has no
margin on either side. A sub-eye still open at the end of the scan is an error: the scan was too short to measure
it.
"""
import numpy as np


def margins(offsets, heights):
    """Returns (left, right), each a list of the three sub-eyes' margins in seconds (both >= 0)."""
    off = np.asarray(offsets, dtype=float)
    h = np.asarray(heights, dtype=float)
    if off.ndim != 1 or h.shape != (off.size, 3):
        raise ValueError(f"heights must be (offsets, 3), got {h.shape} for {off.size} offsets")
    if not np.all(np.isfinite(h)) or not np.all(np.diff(off) > 0):
        raise ValueError("offsets must rise and heights be finite")
    zero = np.nonzero(off == 0)[0]
    if zero.size != 1:
        raise ValueError("the scan must hold the sampling instant itself (offset 0)")
    i0 = int(zero[0])
    left, right = [], []
    for j in range(3):
        y = h[:, j]
        if y[i0] <= 0:
            left.append(0.0)
            right.append(0.0)
            continue
        sides = []
        for step in (-1, +1):
            i = i0
            while 0 <= i + step < off.size and y[i + step] > 0:
                i += step
            if not 0 <= i + step < off.size:
                raise ValueError(f"sub-eye {j} is still open at the end of the scan ({off[i]:.3g} s)")
            a, b = i, i + step                     # open at a, closed at b
            frac = y[a] / (y[a] - y[b])
            sides.append(abs(off[a] + frac * (off[b] - off[a])))
        left.append(float(sides[0]))
        right.append(float(sides[1]))
    return left, right
