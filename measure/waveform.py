"""Edges and samples of simulated waveforms (linear interpolation between time points)."""
import numpy as np


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, rising ('rise') or falling ('fall'), by linear interpolation."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if edge == "rise":
        idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    elif edge == "fall":
        idx = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    v0, v1 = v[idx], v[idx + 1]
    frac = -v0 / (v1 - v0)
    return t[idx] + frac * (t[idx + 1] - t[idx])


def sample(t, v, times):
    """v at the given times (linear interpolation); times outside the record are an error."""
    t = np.asarray(t, dtype=float)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise ValueError("a sampling time lies outside the simulated record")
    return np.interp(times, t, np.asarray(v, dtype=float))


def energy(t, vsupply, isupply, t0, t1):
    """Energy in joules drawn from a supply between t0 and t1: the integral of v*i (trapezoids).

    isupply is the current that flows out of the supply into the circuit (positive when it delivers power).
    """
    t = np.asarray(t, dtype=float)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"energy window {t0:.4g}..{t1:.4g} s is not inside the record {t[0]:.4g}..{t[-1]:.4g} s")
    grid = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    p = np.interp(grid, t, np.asarray(vsupply, dtype=float) * np.asarray(isupply, dtype=float))
    return float(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(grid)))


def mean(t, v, t0, t1):
    """Time average of v over t0..t1 (trapezoids on the record's own, possibly uneven, time points)."""
    t = np.asarray(t, dtype=float)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"averaging window {t0:.4g}..{t1:.4g} s is not inside the record {t[0]:.4g}..{t[-1]:.4g} s")
    grid = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    y = np.interp(grid, t, np.asarray(v, dtype=float))
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(grid)) / (t1 - t0))


def nearest(times, target, tol):
    """The element of the sorted array times nearest to target; an error when none lies within tol of it."""
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise ValueError("no edge to pick from")
    k = int(np.argmin(np.abs(times - target)))
    if abs(times[k] - target) > tol:
        raise ValueError(f"no edge within {tol:.3g} s of {target:.6g} s (nearest {times[k]:.6g} s)")
    return float(times[k])
