"""The statistical eye of the PAM4 link: error-rate estimates from the edge responses, Gaussian input noise and
Gaussian sampling jitter, sub-eye by sub-eye and slicer by slicer.

At an instant tau after the launch of a sampled symbol of serialiser slot `slot`, of level b, the sample is a chain
of edge terms (model/link.py, Link.chain)

    y = levels_v[b] + sum_e G_e(a_e, a_(e+1)) + n,     n ~ N(0, vn_rms_v)

with every other symbol independent and equiprobable over the four levels. Its distribution comes from a
four-state recursion along the chain: P_e[a] is the distribution (on a voltage grid of bin_v; each value split
linearly between its two neighbouring bins, so that the mean is kept) of the partial sum over edges before e,
with chain symbol e at level a; P_(e+1)[j] = sum_i w_j shift(P_e[i], G_e(i, j)), w_j = 1/4 for a free symbol; at
the sampled symbol the recursion forks into one chain for each level b (w = 1), and each fork runs on over the
later symbols' edges. The recursion is computed only where probability can be: each level's distribution is held
as the run of bins outside which it is exactly zero, the short runs of several instants taking their steps side by
side in one accumulation, the long ones term by term on slices, the four forks together; every bin gets the terms
of the recursion written on the whole grid, in its order, so that the distributions are those of the whole grid to
the last bit (tests/test_model_stateye_fast.py compares them with it and with a bin-by-bin form). With the noise:

    F_b(x) = P(y + n < x | b),   S_b(x) = P(y + n > x | b)

and for sub-eye i (levels i and i + 1) and a threshold thr:

    P_hi(tau, thr) = F_(i+1)(thr)      (a symbol of level i + 1 decided below thr)
    P_lo(tau, thr) = S_i(thr)          (a symbol of level i decided above thr)
    BER_i(tau, thr) = (P_hi + P_lo) / 2                    (of the symbols of those two levels)

Jitter moves the instant by a Gaussian of sigma_t = sqrt(rj_paths rj_rms_s^2 + jitter_rms_s^2); the error
probability is averaged over it on a uniform grid of instants (step at most sigma_t / 3, to n_sigma sigma_t).

Widths at a target rate (1e-12):
- as the slice uses it (slicer_widths): a slicer of phase p samples the symbols of one slot at its trained
  instant tau_p with its trained threshold thr (DAC output at its code plus its offset); its sub-eye is open at
  instant tau where BER_i(tau, thr) < target; the width is the span of open instants that holds tau_p, with the
  left margin tau_p - left edge and the right margin right edge - tau_p (edges interpolated in log rate); a
  sub-eye closed at tau_p has width 0;
- for reference, at one fixed threshold a sub-eye (fixed_threshold_widths: the threshold whose open span is the
  widest) and the contour's span (widths: the best threshold taken anew at every instant, the bathtub's width).
The threshold grid of a sub-eye runs from a quarter of a step below level i to a quarter above level i + 1, so that
every threshold at which a width edge can fall is on it; a contour that reaches the grid's end is an error.

Every rate here is an estimate of the model, with the noise and jitter of assumptions() and independent,
equiprobable symbols; no rate is measured.
"""
import numpy as np
from scipy.special import ndtr, ndtri

from model import pda
from model.link import Link, SLOTS

FLOOR = 1e-300


def q_inverse(p):
    """x with Q(x) = p (Q the standard normal tail)."""
    return float(-ndtri(p))


def open_span(x, margin, at):
    """The span of x around index `at` over which margin > 0, its ends interpolated linearly in margin:
    (left, right) in the units of x, or None when margin[at] <= 0. An open span that reaches an end of x is an
    error (the scan was too short to see the edge)."""
    w, left, right, _ = pda.span_width(x, margin, at=at, strict=True)
    return (left, right) if w > 0 else None


class StatEye:
    def __init__(self, link, bin_v=0.1e-3, n_thr=201, step_s=None, n_sigma=7.0, vn_v=None, sigma_t_s=None,
                 span_ui=1.0):
        self.link = link if isinstance(link, Link) else Link(link)
        lk = self.link
        self.vn = lk.vn if vn_v is None else float(vn_v)
        self.sigma_t = lk.sigma_t if sigma_t_s is None else float(sigma_t_s)
        if self.vn < 0 or self.sigma_t < 0:
            raise ValueError("noise and jitter must not be negative")
        self.h = float(bin_v)
        self.n_thr = int(n_thr)
        self.step = float(step_s) if step_s else (self.sigma_t / 3 if self.sigma_t > 0 else lk.ui / 256)
        self.step = min(self.step, lk.ui / 64)
        self.span_ui = float(span_ui)
        self.m = int(np.ceil(n_sigma * self.sigma_t / self.step)) if self.sigma_t > 0 else 0
        d = np.arange(-self.m, self.m + 1) * self.step
        w = np.exp(-0.5 * (d / self.sigma_t) ** 2) if self.sigma_t > 0 else np.ones(1)
        self.jit_offsets, self.jit_weights = d, w / w.sum()
        self.noise_m = max(int(np.ceil(n_sigma * 1.2 * self.vn / self.h)), 1)
        mm = np.arange(2 * self.noise_m + 1) - self.noise_m
        if self.vn > 0:
            self.k_f = ndtr(mm * self.h / self.vn)
        else:
            self.k_f = np.where(mm > 0, 1.0, np.where(mm == 0, 0.5, 0.0))
        self.k_s = self.k_f[::-1].copy()
        self._maps = {}
        self._raw = {}

    # ---- the statement that goes with every rate ----------------------------------------------------------
    def assumptions(self):
        return (f"model estimate: Gaussian input noise {self.vn * 1e3:.2f} mV rms, Gaussian jitter "
                f"{self.sigma_t * 1e12:.2f} ps rms (random jitter and delay-line jitter, root-sum-square), the "
                f"transmitter's edge responses with independent equiprobable levels; UI {self.link.ui * 1e12:.2f} ps")

    # ---- distributions at one instant -----------------------------------------------------------------------
    def level_pmfs(self, slot, tau):
        """(x0, pmfs): pmfs[b] the distribution of y - levels_v[b] (no noise) for a sampled symbol of level b, on
        the grid x0 + k bin_v (the same grid for the four levels)."""
        return self._level_pmfs_batch(slot, [tau])[0]

    def _chain_steps(self, slot, tau):
        """The recursion's steps along the chain at instant tau: the grid (origin o bins, n bins) and, edge by
        edge, each term's whole bins qi[e][i][j] and the weights of its lower and upper bin c[e][i][j] (an edge
        that adds a constant instead takes the identity step: qi 0, weights 1 to the same level and 0 else)."""
        G, main = self.link.chain(slot, tau)
        h = self.h
        # an edge whose sixteen values lie within bin_v / 20 of each other (the far past of a settled tail) adds
        # its mean, a constant, instead of a recursion step (its endpoints are free and equiprobable; the edges
        # that touch the sampled symbol always take the step): at most bin_v / 40 each
        e_idx = np.arange(G.shape[0])
        spread = G.max(axis=(1, 2)) - G.min(axis=(1, 2))
        flat = (spread < h / 20) & (e_idx != main) & (e_idx != main + 1)
        const = float(G[flat].mean(axis=(1, 2)).sum()) if np.any(flat) else 0.0
        G = G.copy()
        G[flat] = 0.0
        lo = float(np.sum(np.minimum(G.min(axis=(1, 2)), 0.0)))
        hi = float(np.sum(np.maximum(G.max(axis=(1, 2)), 0.0)))
        o = int(np.floor(lo / h)) - 1
        n = int(np.ceil(hi / h)) - o + 3
        # a value moved by q = g / bin_v bins goes to bin floor(q) with (1 - f) of its weight and to the next
        # with f, f = q - floor(q); a free symbol weighs 1/4, the sampled one (its own edge, main) 1
        q = G / h
        qi = np.floor(q).astype(np.intp)
        fr = q - qi
        weight = np.where(e_idx == main, 1.0, 0.25)[:, None, None]
        c = np.stack([weight * (1 - fr), weight * fr], axis=3)
        qi[flat] = 0
        c[flat] = _IDENTITY
        return {"main": main, "o": o, "n": n, "x0": o * h + const, "qi": qi, "c": c}

    def _level_pmfs_batch(self, slot, taus):
        """level_pmfs at each instant of taus: [(x0, pmfs)], the recursions of several instants run side by side.

        P_e[a] (chain symbol e at level a) starts at 1/4 in the bin of 0 and takes one step an edge up to the
        sampled symbol's own (_split_step); the recursion then forks, for each level b of the sampled symbol, into
        the distribution P[b] alone run on over the later symbols' edges (the first of them from level b only),
        summed over the last symbol's level at the end."""
        out = []
        for k in range(0, len(taus), _BATCH):
            steps = [self._chain_steps(slot, t) for t in taus[k:k + _BATCH]]
            main = steps[0]["main"]
            n = np.array([s["n"] for s in steps])
            v = np.full((len(steps), 4, 1), 0.25)
            first = np.repeat(-np.array([s["o"] for s in steps])[:, None], 4, axis=1)
            qi = np.array([s["qi"][:main + 1] for s in steps])
            c = np.array([s["c"][:main + 1] for s in steps])
            e = 0
            while e <= main and v.shape[2] < _LONG:             # the short distributions: side by side
                v, first = _split_step(v, first, n, qi[:, e], c[:, e])
                e += 1
            for r, s in enumerate(steps):
                vr, fr = v[r], first[r]
                for e2 in range(e, main + 1):                   # the long ones: each on its own
                    vr, fr = _chain_step(vr, fr, s["n"], qi[r, e2], c[r, e2])
                pmfs = _forks(vr, fr, s["n"], s["qi"][main + 1:], s["c"][main + 1:])
                out.append((s["x0"], np.array(pmfs)))
        return out

    def _tails_of(self, x0, pmfs):
        """(x, F, S) of tails() from the distributions of level_pmfs."""
        m = self.noise_m
        F, S = [], []
        for pmf in pmfs:
            f = _convolve(pmf, self.k_f)
            s = _convolve(pmf, self.k_s)
            cum = np.concatenate([np.zeros(1), np.cumsum(pmf)])
            idx = np.arange(f.size)
            f += cum[np.clip(idx - 2 * m, 0, pmf.size)]
            s += pmf.sum() - cum[np.clip(idx + 1, 0, pmf.size)]
            F.append(np.clip(f, 0.0, 1.0))
            S.append(np.clip(s, 0.0, 1.0))
        x = x0 + (np.arange(F[0].size) - m) * self.h
        return x, np.array(F), np.array(S)

    def tails(self, slot, tau):
        """(x, F, S): for each level b, F[b](x) = P(y + n < levels_v[b] + x | b), S[b](x) = P(... > ...)."""
        return self._tails_of(*self.level_pmfs(slot, tau))

    def _errors_of(self, x, F, S, thr):
        """level_errors() from the tails."""
        lv = self.link.levels_v
        lf, ls = np.log(np.maximum(F, FLOOR)), np.log(np.maximum(S, FLOOR))
        p_hi, p_lo = [], []
        for i in range(3):
            t = np.asarray(thr[i], dtype=float)
            p_hi.append(np.exp(np.interp(t - lv[i + 1], x, lf[i + 1], left=np.log(FLOOR), right=0.0)))
            p_lo.append(np.exp(np.interp(t - lv[i], x, ls[i], left=0.0, right=np.log(FLOOR))))
        return p_hi, p_lo

    def level_errors(self, slot, tau, thr):
        """P_hi and P_lo ([3] lists, sub-eye i evaluated at the thresholds thr[i], volts) at instant tau, with
        noise, without jitter."""
        return self._errors_of(*self.tails(slot, tau), thr)

    def _raw_log_errors(self, slot, taus, thr):
        """log P_hi, log P_lo (3, len(taus), thresholds) without jitter at the instants taus.

        The rates of each instant are kept (in this object only) with the thresholds they were taken at: an
        instant asked again at some of those thresholds (the slicers' instants, whose rates and heights are
        taken on the grid of instants of the map) is not computed again; the values are those of a new
        computation, threshold by threshold."""
        thr = [np.asarray(t, dtype=float) for t in thr]
        lh = np.zeros((3, len(taus), len(thr[0])))
        ll = np.zeros_like(lh)
        todo = []
        for j, t in enumerate(taus):
            got = self._raw_cached(slot, t, thr)
            if got is None:
                todo.append(j)
            else:
                lh[:, j], ll[:, j] = got
        cols = _thr_columns(thr)
        for k in range(0, len(todo), _BATCH):
            js = todo[k:k + _BATCH]
            for j, (x0, pmfs) in zip(js, self._level_pmfs_batch(slot, [taus[j] for j in js])):
                ph, pl = self._errors_of(*self._tails_of(x0, pmfs), thr)
                lh[:, j] = np.log(np.maximum(ph, FLOOR))
                ll[:, j] = np.log(np.maximum(pl, FLOOR))
                self._raw[(int(slot) % SLOTS, float(taus[j]))] = (cols, lh[:, j].copy(), ll[:, j].copy())
        return lh, ll

    def _raw_cached(self, slot, tau, thr):
        """The kept log rates of (slot, tau) at the thresholds thr, or None if any of them was not taken."""
        have = self._raw.get((int(slot) % SLOTS, float(tau)))
        if have is None:
            return None
        cols, lh, ll = have
        try:
            k = [[cols[i][float(t)] for t in thr[i]] for i in range(3)]
        except KeyError:
            return None
        return np.array([lh[i, k[i]] for i in range(3)]), np.array([ll[i, k[i]] for i in range(3)])

    def _jittered(self, slot, centres, thr):
        """P_hi, P_lo (3, len(centres), thresholds) averaged over the jitter around each instant of `centres` (a
        uniform grid of the fine step, or one instant): the jitter-free rates are taken on a grid of raw_step
        (UI / 64) and interpolated in log rate to every jittered instant (the log rate is smooth in the instant
        where it matters: a Gaussian tail's log is a parabola), then weighted by the Gaussian."""
        lk = self.link
        centres = np.atleast_1d(np.asarray(centres, dtype=float))
        if self.sigma_t == 0:                     # no jitter: the rates at the instants themselves
            lh, ll = self._raw_log_errors(slot, centres, thr)
            return np.exp(lh), np.exp(ll)
        pts = (centres[:, None] + self.jit_offsets[None, :]).reshape(-1)
        raw_step = min(lk.ui / 64, self.step * 4)
        lo = np.floor((pts.min() - lk.t_main) / raw_step) - 1
        hi = np.ceil((pts.max() - lk.t_main) / raw_step) + 1
        taus = lk.t_main + np.arange(lo, hi + 1) * raw_step
        lh, ll = self._raw_log_errors(slot, taus, thr)
        w = self.jit_weights[None, None, :, None]
        n_j = self.jit_offsets.size
        out_h = np.zeros((3, centres.size, lh.shape[2]))
        out_l = np.zeros_like(out_h)
        for c0 in range(0, centres.size, 32):                 # in chunks: the jittered points of 32 instants
            sl = slice(c0 * n_j, min(c0 + 32, centres.size) * n_j)
            x = (pts[sl] - taus[0]) / raw_step
            i0 = np.clip(np.floor(x).astype(int), 0, taus.size - 2)
            f = (x - i0)[None, :, None]
            nc = x.size // n_j
            ph = np.exp(lh[:, i0] * (1 - f) + lh[:, i0 + 1] * f).reshape(3, nc, n_j, -1)
            pl = np.exp(ll[:, i0] * (1 - f) + ll[:, i0 + 1] * f).reshape(3, nc, n_j, -1)
            out_h[:, c0:c0 + nc] = (ph * w).sum(axis=2)
            out_l[:, c0:c0 + nc] = (pl * w).sum(axis=2)
        return out_h, out_l

    def jittered_errors(self, slot, tau, thr):
        """P_hi, P_lo ([3] lists of arrays over thr[i]) averaged over the jitter around instant tau."""
        ph, pl = self._jittered(slot, [tau], thr)
        return [ph[i, 0] for i in range(3)], [pl[i, 0] for i in range(3)]

    def bers(self, slot, tau, thr3):
        """Estimated error rates of the three sub-eyes at instant tau, sub-eye i at threshold thr3[i] (V)."""
        ph, pl = self.jittered_errors(slot, tau, [[t] for t in thr3])
        return [float(0.5 * (ph[i][0] + pl[i][0])) for i in range(3)]

    # ---- the map around the main cursor -------------------------------------------------------------------
    def thresholds(self):
        """The threshold grid of each sub-eye: a quarter step below level i to a quarter above level i + 1."""
        lv = self.link.levels_v
        out = []
        for i in range(3):
            d = lv[i + 1] - lv[i]
            out.append(np.linspace(lv[i] - 0.25 * d, lv[i + 1] + 0.25 * d, self.n_thr))
        return out

    def error_map(self, slot, extra_thr=None):
        """P_hi[i], P_lo[i] (instants x thresholds) of slot `slot` with jitter, over t_main +- span_ui UI, at the
        grid thresholds followed by extra_thr[i] (a few more thresholds of each sub-eye, e.g. the slicers'). One
        map a slot is kept: asked again without extra_thr, or with the same, it is not computed again."""
        key = int(slot) % SLOTS
        extra = None if extra_thr is None else [np.atleast_1d(np.asarray(t, dtype=float)) for t in extra_thr]
        if key in self._maps:
            have = self._maps[key]["extra"]
            if extra is None or (have is not None and all(np.array_equal(a, b) for a, b in zip(have, extra))):
                return self._maps[key]
        lk = self.link
        n_half = int(np.ceil(self.span_ui * lk.ui / self.step))
        grid = self.thresholds()
        thr = [np.concatenate([grid[i], extra[i] if extra is not None else []]) for i in range(3)]
        n = 2 * n_half + 1
        ext = np.arange(-n_half - self.m, n_half + self.m + 1) * self.step
        p_hi, p_lo = self._jittered(slot, lk.t_main + np.arange(-n_half, n_half + 1) * self.step, thr)
        u = ext[self.m:self.m + n] / lk.ui
        out = {"u": u, "tau_s": lk.t_main + u * lk.ui, "thr_v": thr, "n_grid": self.n_thr, "p_hi": p_hi,
               "p_lo": p_lo, "ber": 0.5 * (p_hi + p_lo), "extra": extra}
        self._maps[key] = out
        return out

    def bathtub(self, slot=0):
        """(u, tau, ber[3][n], best_thr[3][n]) over one UI around the main cursor: each sub-eye's error rate at
        its best threshold of the grid against phase."""
        mp = self.error_map(slot)
        sel = np.abs(mp["u"]) <= 0.5 + 1e-12
        ber = mp["ber"][:, sel, :mp["n_grid"]]
        j = np.argmin(ber, axis=2)
        best = np.take_along_axis(ber, j[:, :, None], axis=2)[:, :, 0]
        thr = np.array([mp["thr_v"][i][j[i]] for i in range(3)])
        return mp["u"][sel], mp["tau_s"][sel], best, thr

    def _check_grid(self, ber, target):
        """A threshold grid whose end rows are open at the target would hide a width edge beyond them."""
        if np.any(ber[:, :, 0] < target) or np.any(ber[:, :, -1] < target):
            raise ValueError("the 1e-12 contour reaches an end of the threshold grid: widen it")

    def widths(self, target=1e-12, slot=0):
        """The contour's span: width (UI) of each sub-eye of `slot` at the target rate, the best threshold taken
        anew at every instant (the bathtub), around the best instant within half a UI of the main cursor; 0 where
        it never opens. Returns (widths, worst sub-eye, details)."""
        mp = self.error_map(slot)
        self._check_grid(mp["ber"][:, :, :mp["n_grid"]], target)
        best = mp["ber"].min(axis=2)              # every threshold of the map: the grid and any slicer's
        u = mp["u"]
        near = np.abs(u) <= 0.5 + 1e-12
        out, det = [], []
        for i in range(3):
            margin = np.log10(target) - np.log10(np.maximum(best[i], FLOOR))
            j = int(np.argmax(np.where(near, margin, -np.inf)))
            sp = open_span(u, margin, j)
            out.append(0.0 if sp is None else sp[1] - sp[0])
            det.append({"left_u": sp[0] if sp else float(u[j]), "right_u": sp[1] if sp else float(u[j]),
                        "best_u": float(u[j]), "best_tau_s": float(mp["tau_s"][j]), "best_ber": float(best[i][j])})
        return out, int(np.argmin(out)), det

    def fixed_threshold_widths(self, target=1e-12, slot=0):
        """Each sub-eye's widest open span (UI) at one fixed threshold of the map (the grid and any slicer's), and
        that threshold (V)."""
        mp = self.error_map(slot)
        ber = mp["ber"]
        self._check_grid(ber[:, :, :mp["n_grid"]], target)
        out = []
        for i in range(3):
            best = (0.0, float("nan"))
            for k in range(ber.shape[2]):
                margin = np.log10(target) - np.log10(np.maximum(ber[i, :, k], FLOOR))
                j = int(np.argmax(margin))
                if margin[j] <= 0:
                    continue
                sp = open_span(mp["u"], margin, j)
                if sp[1] - sp[0] > best[0]:
                    best = (sp[1] - sp[0], float(mp["thr_v"][i][k]))
            out.append(best)
        return out

    def slicer_widths(self, slot, tau_p, thr3, target=1e-12):
        """The three slicers of one phase: its symbols of `slot` sampled at instant tau_p (s after their launch),
        sub-eye i at threshold thr3[i] (V). Returns for each sub-eye {"width_ui", "left_s", "right_s", "ber"}:
        the span of open instants that holds tau_p and the margins either side of it (0 when closed there)."""
        mp = self.error_map(slot, extra_thr=[[t] for t in thr3])
        lk = self.link
        x = mp["tau_s"]
        if not x[0] < tau_p < x[-1]:
            raise ValueError(f"the slicer's instant {tau_p * 1e12:.1f} ps lies outside the map around the main "
                             f"cursor ({x[0] * 1e12:.1f} to {x[-1] * 1e12:.1f} ps)")
        out = []
        for i in range(3):
            ber = mp["ber"][i, :, mp["n_grid"]]
            margin = np.log10(target) - np.log10(np.maximum(ber, FLOOR))
            # the margin at tau_p itself, between the two grid instants around it
            m_at = float(np.interp(tau_p, x, margin))
            b_at = float(10 ** np.interp(tau_p, x, np.log10(np.maximum(ber, FLOOR))))
            if m_at <= 0:
                out.append({"width_ui": 0.0, "left_s": 0.0, "right_s": 0.0, "ber": b_at})
                continue
            k = int(np.searchsorted(x, tau_p))
            xs = np.insert(x, k, tau_p)
            ms = np.insert(margin, k, m_at)
            left, right = open_span(xs, ms, k)
            out.append({"width_ui": (right - left) / lk.ui, "left_s": tau_p - left, "right_s": right - tau_p,
                        "ber": b_at})
        return out

    def heights(self, slot, tau, target=1e-12):
        """Height (V) of each sub-eye of `slot` at instant tau at the target rate: q_hi - q_lo, where
        P_hi(tau, q_hi) = target and P_lo(tau, q_lo) = target (negative: closed)."""
        thr = self.thresholds()
        ph, pl = self.jittered_errors(slot, tau, thr)
        out = []
        for i in range(3):
            t = thr[i]
            lh = np.log(np.maximum(ph[i], FLOOR))          # rises with the threshold
            ll = np.log(np.maximum(pl[i], FLOOR))          # falls with it
            lt = np.log(target)
            q_hi = t[0] if lh[0] > lt else (t[-1] if lh[-1] < lt else float(np.interp(lt, lh, t)))
            q_lo = t[-1] if ll[-1] > lt else (t[0] if ll[0] < lt else float(np.interp(-lt, -ll, t)))
            out.append(q_hi - q_lo)
        return out


# ---- the recursion's steps ------------------------------------------------------------------------------------
_BATCH = 16                 # instants whose short distributions take their steps side by side
_LONG = 400                 # bins from which a distribution takes its steps on its own, term by term on slices:
                            # that way costs some 0.1 ms a step whatever the length and a tenth of the other's
                            # work a bin, so the two meet at a few hundred bins (250 to 700 took the same time
                            # within the machine's noise, this change's run on the tt_0p70V_25C parameters)
_IDENTITY = np.stack([np.eye(4), np.zeros((4, 4))], axis=2)      # the step of an edge that adds a constant


def _convolve(pmf, kernel):
    """numpy.convolve(pmf, kernel) (full), the products taken where pmf holds probability only: each output
    whose window holds a non-zero bin of pmf is the dot product of that same window (the kernel's length of
    bins, or the array's end), the others are 0."""
    nz = np.flatnonzero(pmf)
    out = np.zeros(pmf.size + kernel.size - 1)
    if nz.size == 0:
        return out
    a = max(int(nz[0]) - (kernel.size - 1), 0)
    b = min(int(nz[-1]) + kernel.size, pmf.size)
    out[a:b + kernel.size - 1] = np.convolve(pmf[a:b], kernel)
    return out


def _thr_columns(thr):
    """For each sub-eye, threshold (V) -> its column."""
    return [{float(t): k for k, t in enumerate(ti)} for ti in thr]


def _on_grid(v, first, n):
    """Runs v[a] starting at bins first[a] as four rows of n bins (zero elsewhere)."""
    out = np.zeros((4, n))
    for a in range(4):
        k = min(v.shape[1], n - first[a])
        if k > 0:
            out[a, first[a]:first[a] + k] = v[a, :k]
    return out


def _forks(v, first, n, qi, c):
    """The four forks of the recursion at the sampled symbol: for each level b, P[b] (the run v[b] from bin
    first[b]) alone through the later symbols' edges qi[s], c[s] (s = 0 the first later edge, taken from level b
    only), summed over the last symbol's level. Returns the four distributions on the grid (4 x n).

    The forks take the same steps, so the four run side by side, each level's run of fork b held in a frame
    that starts at first[b] + S[a], S common to the forks: a term then moves every fork's run by the same bins,
    one slice operation for the four (the terms and their order those of _split_step). A frame that would reach
    beyond the grid (where a step drops what lands) hands the forks on to _chain_step, one by one."""
    m = v.shape[1]
    if qi.shape[0] == 0:                              # no later edge: each fork is P[b] alone
        return np.array([_on_grid(v * (np.arange(4) == b)[:, None], first, n).sum(axis=0) for b in range(4)])
    delta = np.asarray(first).tolist()
    q1 = qi[0].tolist()
    lo1, hi1 = c[0, :, :, 0].tolist(), c[0, :, :, 1].tolist()
    S = [min(q1[b][j] for b in range(4)) for j in range(4)]
    size = max(max(q1[b][j] for b in range(4)) - S[j] for j in range(4)) + m + 1
    if not _inside(delta, S, size, n):
        return _forks_one_by_one(v, first, n, qi, c)
    Q = np.zeros((4, 4, size))                         # (fork b, level, frame bin)
    for b in range(4):                                 # the first later edge: from level b only
        for j in range(4):
            for d, w in ((q1[b][j] - S[j], lo1[b][j]), (q1[b][j] + 1 - S[j], hi1[b][j])):
                if w != 0.0:
                    Q[b, j, d:d + m] += v[b] * w
    for e in range(1, qi.shape[0]):
        q = qi[e].tolist()
        c_lo, c_hi = c[e, :, :, 0].tolist(), c[e, :, :, 1].tolist()
        S2 = [min(S[i] + q[i][j] for i in range(4)) for j in range(4)]
        size2 = max(max(S[i] + q[i][j] for i in range(4)) - S2[j] for j in range(4)) + size + 1
        if not _inside(delta, S2, size2, n):
            runs = [(Q[b], [delta[b] + S[j] for j in range(4)]) for b in range(4)]
            return _forks_one_by_one(None, None, n, qi[e:], c[e:], runs)
        new = np.zeros((4, 4, size2))
        t = np.empty((4, size))
        for i in range(4):
            src = Q[:, i]
            for j in range(4):
                dst = new[:, j]
                for d, w in ((S[i] + q[i][j] - S2[j], c_lo[i][j]), (S[i] + q[i][j] + 1 - S2[j], c_hi[i][j])):
                    if w != 0.0:
                        np.multiply(src, w, out=t)
                        dst[:, d:d + size] += t
        Q, S, size = new, S2, size2
    return np.array([_on_grid(Q[b], [delta[b] + S[j] for j in range(4)], n).sum(axis=0) for b in range(4)])


def _inside(delta, S, size, n):
    """Every fork's frame within the grid of n bins."""
    return min(delta) + min(S) >= 0 and max(delta) + max(S) + size <= n


def _forks_one_by_one(v, first, n, qi, c, runs=None):
    """_forks, each fork on its own through _chain_step (runs: the forks' (v, first) after their first later
    edge, to go on from the edges qi, c; or None to start from P)."""
    out = []
    for b in range(4):
        if runs is None:
            q1 = np.repeat(qi[0][b][None], 4, 0)
            c1 = np.zeros((4, 4, 2))
            c1[b] = c[0][b]
            vb, fb = _chain_step(np.repeat(v[b][None], 4, 0), np.repeat(first[b], 4), n, q1, c1)
            rest = range(1, qi.shape[0])
        else:
            vb, fb = runs[b][0], np.asarray(runs[b][1])
            rest = range(qi.shape[0])
        for e in rest:
            vb, fb = _chain_step(vb, fb, n, qi[e], c[e])
        out.append(_on_grid(vb, fb, n).sum(axis=0))
    return np.array(out)


def _chain_step(v, first, n, qi, c):
    """_split_step for one chain (v[a] the run of level a from bin first[a], grid of n bins): the same terms in
    the same order, term by term on slices for a long run. Returns (v, first)."""
    m = v.shape[1]
    if m < _LONG:
        v, first = _split_step(v[None], np.asarray(first)[None], np.array([n]), qi[None], c[None])
        return v[0], first[0]
    f = np.asarray(first).tolist()
    q = qi.tolist()
    c_lo, c_hi = c[:, :, 0].tolist(), c[:, :, 1].tolist()
    land = [[f[i] + q[i][j] for i in range(4)] for j in range(4)]       # [j][i]: where bin 0 of run i lands
    start = [max(min(land[j]), 0) for j in range(4)]
    end = [min(max(land[j]) + m + 1, n) for j in range(4)]
    new = np.zeros((4, max(max(b - a for a, b in zip(start, end)), 1)))
    buf = np.empty(m)
    for i in range(4):
        src = v[i]
        for j in range(4):
            dst = new[j]
            for g0, w in ((land[j][i], c_lo[i][j]), (land[j][i] + 1, c_hi[i][j])):
                a, b = max(g0, 0), min(g0 + m, n)               # the landing bins within the grid
                if w == 0.0 or a >= b:
                    continue                                    # a term of zeros, or all beyond the grid
                t = buf[:b - a]
                np.multiply(src[a - g0:b - g0], w, out=t)
                dst[a - start[j]:b - start[j]] += t
    return new, np.array(start)


def _split_step(v, first, n, qi, c):
    """One step of the recursion for a batch of B chains, each on a grid of its own of n[k] bins:
    new[j] = sum_i (c[i][j][0] D^qi[i][j] + c[i][j][1] D^(qi[i][j] + 1)) P[i], D the move by one bin, what lands
    beyond the grid's ends dropped (as the recursion written on the whole grid drops it).

    Level a's distribution P[a] of chain k is the run v[k, a] of bins first[k, a] .. (zero outside it: only the
    bins that can hold probability are visited). Every term in one accumulation (numpy.bincount, which adds
    its weights to their bins in the order given, each bin starting from 0), the terms listed in the order of the
    recursion on the whole grid: level i after level i, for each the lower bin before the upper one, each as
    c P[i] (c = weight (1 - f) or weight f, f the fraction of a bin). A bin of a run that holds 0 adds a zero. So
    each bin gets the value, to the last bit, that the step on the whole grid gives. Returns the new (v, first)."""
    b, _, m = v.shape
    land = first[:, :, None] + qi                                # (k, i, j): where bin 0 of run i lands in j
    lo = land.min(axis=1)
    hi = land.max(axis=1) + (m + 1)
    start = np.maximum(lo, 0)
    end = np.minimum(hi, n[:, None])
    size = max(int((end - start).max()), 1)
    run = np.arange(2)[:, None] + np.arange(m)                   # (lower / upper bin, bin of the run)
    base = (np.arange(b)[:, None] * 4 + np.arange(4)) * size - start
    idx = (land + base[:, None, :])[:, :, :, None, None] + run    # (k, i, j, lower / upper, bin)
    total = b * 4 * size
    if (lo < 0).any() or (hi > n[:, None]).any():
        pos = land[:, :, :, None, None] + run                     # grid bins
        idx = np.where((pos >= 0) & (pos < n[:, None, None, None, None]), idx, total)   # dropped
    w = c[..., None] * v[:, :, None, None, :]
    new = np.bincount(idx.reshape(-1), w.reshape(-1), minlength=total + 1)[:total].reshape(b, 4, size)
    return new, start
