"""Peak-distortion analysis of the PAM4 link from its edge responses (model/link.py).

Sampling instant tau: seconds after the launch of the symbol that is sampled (the sampled symbol, of serialiser
slot `slot`). At tau the sample is a chain of edge terms (model/link.py, Link.chain): y = levels_v[a] +
sum_e G_e(a_e, a_(e+1)), each term set by two neighbouring symbols, the sampled one's level a fixed. The worst case
is a search over the symbol sequence: the largest and smallest sum over every sequence with the sampled symbol at
level a, by dynamic programming over the chain (four states, the level of the symbol; exact, since each term
couples only two neighbours; with edges that differ from a scaled pulse a cursor-by-cursor worst case would not
be a reachable sequence).

Sub-eye i lies between levels i and i + 1 (i = 0 low, 1 mid, 2 high):

    inner top    = min over sequences of y with the sampled symbol at level i + 1
    inner bottom = max over sequences of y with it at level i
    height_i     = inner top - inner bottom               (negative: closed)

The width of a sub-eye is the span of tau around its best phase over which its height stays positive, with the
crossings interpolated linearly, in UI (0 for an eye that never opens; at most 1 UI). Phases are scanned over one
UI centred on the main cursor's instant (Link.t_main): phase u in -0.5..+0.5 UI is tau = t_main + u UI.

On a given symbol pattern (pattern_eye), the same heights and widths come from the samples of the symbols
actually sent (measure.pam4.subeye_heights: min of level i + 1 less max of level i) instead of the worst case.
"""
import numpy as np

from measure import pam4
from model.link import Link


def _link(x):
    return x if isinstance(x, Link) else Link(x)


def phase_grid(link, n=129):
    """tau over one UI centred on the main cursor (n points, ends included) and the phases u in UI."""
    lk = _link(link)
    u = np.linspace(-0.5, 0.5, n)
    return lk.t_main + u * lk.ui, u


def chain_extremes(G, main, level, best=np.max):
    """The largest (best=np.max) or smallest (np.min) sum_e G[e][a_e][a_(e+1)] over every level sequence
    a_0 .. a_E with a_(main + 1) = level: a forward pass over the chain, one value a state."""
    worst = -np.inf if best is np.max else np.inf
    v = np.zeros(4)
    for e in range(G.shape[0]):
        v = best(v[:, None] + G[e], axis=0)
        if e == main:
            keep = np.full(4, worst)
            keep[level] = v[level]
            v = keep
    return float(best(v))


def all_chain_extremes(G, main):
    """chain_extremes for the four levels of the sampled symbol at once: (smallest[4], largest[4]), each the
    value that chain_extremes(G, main, level, np.min or np.max) gives (the same sums and comparisons, the four
    levels' passes side by side; up to the sampled symbol they are one pass)."""
    v_lo = np.zeros(4)
    v_hi = np.zeros(4)
    for e in range(main + 1):
        v_lo = (v_lo[:, None] + G[e]).min(axis=0)
        v_hi = (v_hi[:, None] + G[e]).max(axis=0)
    own = np.eye(4, dtype=bool)                       # [level][state]: the sampled symbol's own level kept
    v_lo = np.where(own, v_lo[None, :], np.inf)
    v_hi = np.where(own, v_hi[None, :], -np.inf)
    for e in range(main + 1, G.shape[0]):
        v_lo = (v_lo[:, :, None] + G[e][None]).min(axis=1)
        v_hi = (v_hi[:, :, None] + G[e][None]).max(axis=1)
    return v_lo.min(axis=1), v_hi.max(axis=1)


def worst_case(link, tau, slot=0):
    """Peak-distortion levels and heights of the three sub-eyes at one instant tau of a symbol in `slot`."""
    lk = _link(link)
    G, main = lk.chain(slot, tau)
    v_lo, v_hi = all_chain_extremes(G, main)
    lo = [lk.levels_v[a] + float(v_lo[a]) for a in range(4)]
    hi = [lk.levels_v[a] + float(v_hi[a]) for a in range(4)]
    inner_top = np.array([lo[i + 1] for i in range(3)])
    inner_bot = np.array([hi[i] for i in range(3)])
    outer_top = np.array([hi[i + 1] for i in range(3)])
    outer_bot = np.array([lo[i] for i in range(3)])
    return {"heights_v": inner_top - inner_bot, "inner_top_v": inner_top, "inner_bottom_v": inner_bot,
            "outer_top_v": outer_top, "outer_bottom_v": outer_bot, "level_min_v": np.array(lo),
            "level_max_v": np.array(hi), "tau_s": float(tau), "slot": int(slot)}


def span_width(u, h, at=None, strict=False):
    """Width (in the units of u) of the region where h > 0 around index `at` (default: the largest h), its
    crossings interpolated linearly; 0 if h is not positive there. Returns (width, left, right, index). A region
    that reaches an end of u ends there, or (strict) is an error: the scan was too short to see its edge."""
    u = np.asarray(u, dtype=float)
    h = np.asarray(h, dtype=float)
    i = int(np.argmax(h)) if at is None else int(at)
    if not h[i] > 0:
        return 0.0, float(u[i]), float(u[i]), i
    lo = i
    while lo > 0 and h[lo - 1] > 0:
        lo -= 1
    hi = i
    while hi < h.size - 1 and h[hi + 1] > 0:
        hi += 1
    if strict and (lo == 0 or hi == h.size - 1):
        raise ValueError("the open span reaches the end of the scan: widen it")
    left = u[lo] if lo == 0 else u[lo - 1] + (u[lo] - u[lo - 1]) * (-h[lo - 1]) / (h[lo] - h[lo - 1])
    right = u[hi] if hi == h.size - 1 else u[hi] + (u[hi + 1] - u[hi]) * h[hi] / (h[hi] - h[hi + 1])
    return float(right - left), float(left), float(right), i


def _summary(u, heights, taus):
    """Widths, best phases and the worst sub-eye from heights (3, n) over phases u."""
    widths, best = [], []
    for i in range(3):
        w, left, right, j = span_width(u, heights[i])
        widths.append(w)
        best.append({"u": float(u[j]), "tau_s": float(taus[j]), "height_v": float(heights[i][j]),
                     "left_u": left, "right_u": right})
    worst_w = int(np.argmin(widths))
    return {"widths_ui": widths, "best": best, "worst_width_subeye": worst_w,
            "worst_width_ui": float(widths[worst_w])}


def worst_case_eye(link, n=129, slot=0):
    """Peak-distortion heights of the three sub-eyes of `slot` over one UI of phases, and their widths (UI)."""
    lk = _link(link)
    taus, u = phase_grid(lk, n)
    heights = np.array([worst_case(lk, t, slot)["heights_v"] for t in taus]).T
    out = _summary(u, heights, taus)
    out.update({"u": u, "tau_s": taus, "heights_v": heights})
    return out


def pattern_samples(link, levels, tau, first=0, last=None, periodic=False):
    """Samples y(n UI + tau) of the symbols n = first..last of `levels` (the line holds level 0 before symbol
    0, as model.link.Link.waveform; periodic=True repeats the pattern before and after instead)."""
    lk = _link(link)
    lv = np.asarray(levels, dtype=int)
    last = lv.size - 1 if last is None else last
    if not 0 <= first <= last < lv.size:
        raise ValueError(f"symbols {first}..{last} are not within the {lv.size} sent")
    n = np.arange(first, last + 1)
    if periodic:
        reps = int(np.ceil((lk.span_ui + 1) / lv.size)) + 1
        seq = np.tile(lv, 2 * reps + 1)
        off = reps * lv.size
        return lk.waveform(seq, (n + off) * lk.ui + tau), lv[n]
    return lk.waveform(lv, n * lk.ui + tau), lv[n]


def pattern_eye(link, levels, first=0, last=None, periodic=False, n=129):
    """Sub-eye heights (min of level i + 1 less max of level i over the symbols sent) over one UI of phases,
    and their widths (UI): the figures to compare with the transistor lane's eye on the same pattern."""
    lk = _link(link)
    taus, u = phase_grid(lk, n)
    heights = []
    for t in taus:
        y, sent = pattern_samples(lk, levels, t, first, last, periodic)
        heights.append(pam4.subeye_heights(y, sent))
    heights = np.array(heights).T
    out = _summary(u, heights, taus)
    out.update({"u": u, "tau_s": taus, "heights_v": heights})
    return out


def heights_at(link, tau, levels=None, first=0, last=None, periodic=False, slot=0):
    """Heights of the three sub-eyes at one instant tau: worst case (of `slot`), or on a pattern if levels is
    given (every symbol first..last, whatever its slot)."""
    lk = _link(link)
    if levels is None:
        return worst_case(lk, tau, slot)["heights_v"]
    y, sent = pattern_samples(lk, levels, tau, first, last, periodic)
    return np.array(pam4.subeye_heights(y, sent))
