"""The statistical eye of the PAM4 link: error-rate estimates from the pulse responses, Gaussian input noise and
Gaussian sampling jitter.

At an instant tau (seconds after the launch of the sampled symbol, as in model/pda.py) the sample of a symbol of
level a is

    y = levels_v[0] + c_a[0](tau) + ISI(tau) + n,     ISI = sum_{k != 0} c_{A_k}[k](tau),   n ~ N(0, vn_rms_v)

with the other symbols A_k independent and equiprobable over the four levels (c_0 = 0). The distribution of ISI
is the convolution over the cursors of their four equiprobable values, on a voltage grid of bin_v (each value
split linearly between its two neighbouring bins, so that the mean is kept). Its convolution with the noise gives

    F(x) = P(ISI + n < x),   S(x) = P(ISI + n > x)

and for sub-eye i (levels i and i + 1) and a threshold thr:

    P_hi(tau, thr) = F(thr - levels_v[0] - c_{i+1}[0])    (a symbol of level i + 1 decided below thr)
    P_lo(tau, thr) = S(thr - levels_v[0] - c_i[0])        (a symbol of level i decided above thr)
    BER_i(tau, thr) = (P_hi + P_lo) / 2                    (of the symbols of those two levels)

Jitter moves the instant by a Gaussian of sigma_t = sqrt(rj_paths rj_rms_s^2 + jitter_rms_s^2); the error
probability is averaged over it on a uniform grid of instants (step at most sigma_t / 8, to n_sigma sigma_t).
The bathtub is BER_i at its best threshold against the phase; the width at a target rate is the span of phases
around the best where the bathtub stays below the target (in UI; 0 if it never does); the height at a target is
q_hi - q_lo, where P_hi(tau, q_hi) = target and P_lo(tau, q_lo) = target (negative: closed).

Every rate here is an estimate of the model, with the noise and jitter of assumptions() and independent,
equiprobable symbols; no rate is measured.
"""
import numpy as np
from scipy.special import ndtr, ndtri

from model import pda
from model.link import Link

FLOOR = 1e-300


def q_inverse(p):
    """x with Q(x) = p (Q the standard normal tail)."""
    return float(-ndtri(p))


class StatEye:
    def __init__(self, link, bin_v=0.1e-3, n_thr=97, step_s=None, n_sigma=7.0, vn_v=None, sigma_t_s=None):
        self.link = link if isinstance(link, Link) else Link(link)
        lk = self.link
        self.vn = lk.vn if vn_v is None else float(vn_v)
        self.sigma_t = lk.sigma_t if sigma_t_s is None else float(sigma_t_s)
        if self.vn < 0 or self.sigma_t < 0:
            raise ValueError("noise and jitter must not be negative")
        self.h = float(bin_v)
        self.n_thr = int(n_thr)
        self.step = float(step_s) if step_s else (self.sigma_t / 8 if self.sigma_t > 0 else lk.ui / 256)
        self.step = min(self.step, lk.ui / 64)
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
        self._map = None

    # ---- the statement that goes with every rate ----------------------------------------------------------
    def assumptions(self):
        nz = self.link
        return (f"model estimate: Gaussian input noise {self.vn * 1e3:.2f} mV rms, Gaussian jitter "
                f"{self.sigma_t * 1e12:.2f} ps rms (random jitter and delay-line jitter, root-sum-square), ISI of "
                f"the pulse responses with independent equiprobable levels; UI {nz.ui * 1e12:.2f} ps")

    # ---- distributions at one instant -----------------------------------------------------------------------
    def isi_pmf(self, tau):
        """(x0, pmf): the ISI distribution on the grid x0 + j bin_v."""
        c, k = pda.cursors(self.link, tau)
        isi = c[:, k != 0]
        pmf = np.ones(1)
        o = 0
        for col in isi.T:
            if not np.any(col):
                continue
            q = col / self.h
            qi = np.floor(q).astype(int)
            fr = q - qi
            lo = qi.min()
            new = np.zeros(pmf.size + qi.max() - lo + 1)
            for a in range(4):
                s = qi[a] - lo
                new[s:s + pmf.size] += 0.25 * (1 - fr[a]) * pmf
                new[s + 1:s + 1 + pmf.size] += 0.25 * fr[a] * pmf
            pmf = new
            o += lo
        return o * self.h, pmf

    def tails(self, tau):
        """(x, F, S) on a grid: F(x) = P(ISI + n < x), S(x) = P(ISI + n > x)."""
        x0, pmf = self.isi_pmf(tau)
        m = self.noise_m
        f = np.convolve(pmf, self.k_f)
        s = np.convolve(pmf, self.k_s)
        # terms beyond the kernel: a pmf bin more than m bins below x counts fully in F, above x in S
        cum = np.concatenate([np.zeros(1), np.cumsum(pmf)])
        idx = np.arange(f.size)
        f += cum[np.clip(idx - 2 * m, 0, pmf.size)]
        s += pmf.sum() - cum[np.clip(idx + 1, 0, pmf.size)]
        x = x0 + (idx - m) * self.h
        return x, np.clip(f, 0.0, 1.0), np.clip(s, 0.0, 1.0)

    def level_errors(self, tau, thr):
        """P_hi and P_lo (each [3][len(thr)] or [3] for scalar-per-sub-eye thresholds thr[i]) at instant tau,
        with noise, without jitter."""
        x, f, s = self.tails(tau)
        lf, ls = np.log(np.maximum(f, FLOOR)), np.log(np.maximum(s, FLOOR))
        c, k = pda.cursors(self.link, tau)
        main = c[:, k == 0][:, 0]
        l0 = self.link.levels_v[0]
        p_hi, p_lo = [], []
        for i in range(3):
            t = np.asarray(thr[i], dtype=float)
            p_hi.append(np.exp(np.interp(t - l0 - main[i + 1], x, lf, left=np.log(FLOOR), right=0.0)))
            p_lo.append(np.exp(np.interp(t - l0 - main[i], x, ls, left=0.0, right=np.log(FLOOR))))
        return p_hi, p_lo

    def jittered_errors(self, tau, thr):
        """P_hi, P_lo averaged over the jitter around instant tau."""
        acc_hi = acc_lo = None
        for d, w in zip(self.jit_offsets, self.jit_weights):
            ph, pl = self.level_errors(tau + d, thr)
            if acc_hi is None:
                acc_hi = [w * a for a in ph]
                acc_lo = [w * a for a in pl]
            else:
                acc_hi = [a + w * b for a, b in zip(acc_hi, ph)]
                acc_lo = [a + w * b for a, b in zip(acc_lo, pl)]
        return acc_hi, acc_lo

    def ber(self, subeye, tau, thr):
        """Estimated error rate of sub-eye `subeye` at instant tau and threshold thr (V): (P_hi + P_lo) / 2."""
        thrs = [[thr]] * 3
        ph, pl = self.jittered_errors(tau, thrs)
        return float(0.5 * (ph[subeye][0] + pl[subeye][0]))

    def bers(self, tau, thr3):
        """Estimated error rates of the three sub-eyes at instant tau, sub-eye i at threshold thr3[i] (V)."""
        ph, pl = self.jittered_errors(tau, [[t] for t in thr3])
        return [float(0.5 * (ph[i][0] + pl[i][0])) for i in range(3)]

    # ---- the map over one UI ----------------------------------------------------------------------------------
    def thresholds(self):
        """The threshold grid of each sub-eye: from level i to level i + 1 of the main cursor at its peak."""
        lk = self.link
        c, k = pda.cursors(lk, lk.t_main)
        main = lk.levels_v[0] + c[:, k == 0][:, 0]
        return [np.linspace(main[i], main[i + 1], self.n_thr) for i in range(3)]

    def error_map(self):
        """P_hi[i], P_lo[i] (phases x thresholds) over one UI centred on the main cursor, with jitter."""
        if self._map is not None:
            return self._map
        lk = self.link
        n_half = int(np.ceil(lk.ui / 2 / self.step))
        u = np.arange(-n_half, n_half + 1) * self.step / lk.ui
        u = u[np.abs(u) <= 0.5 + 1e-12]
        ext = np.arange(-n_half - self.m, n_half + self.m + 1) * self.step
        thr = self.thresholds()
        raw_hi = np.zeros((3, ext.size, self.n_thr))
        raw_lo = np.zeros((3, ext.size, self.n_thr))
        for j, d in enumerate(ext):
            ph, pl = self.level_errors(lk.t_main + d, thr)
            raw_hi[:, j], raw_lo[:, j] = ph, pl
        w = self.jit_weights
        sel = np.abs(ext / lk.ui) <= 0.5 + 1e-12
        first = int(np.argmax(sel))
        n = int(sel.sum())
        p_hi = np.zeros((3, n, self.n_thr))
        p_lo = np.zeros((3, n, self.n_thr))
        for mi, wm in enumerate(w):
            sl = slice(first + mi - self.m, first + mi - self.m + n)
            p_hi += wm * raw_hi[:, sl]
            p_lo += wm * raw_lo[:, sl]
        self._map = {"u": ext[sel] / lk.ui, "tau_s": lk.t_main + ext[sel], "thr_v": thr, "p_hi": p_hi,
                     "p_lo": p_lo}
        return self._map

    def bathtub(self):
        """(u, tau, ber[3][n], best_thr[3][n]): each sub-eye's error rate at its best threshold against phase."""
        mp = self.error_map()
        ber = 0.5 * (mp["p_hi"] + mp["p_lo"])
        j = np.argmin(ber, axis=2)
        best = np.take_along_axis(ber, j[:, :, None], axis=2)[:, :, 0]
        thr = np.array([mp["thr_v"][i][j[i]] for i in range(3)])
        return mp["u"], mp["tau_s"], best, thr

    def widths(self, target=1e-12):
        """Width (UI) of each sub-eye at the target rate: the span of phases around the best where the
        bathtub stays below it (edges interpolated in log rate); 0 where it never does. Returns (widths,
        worst sub-eye, details)."""
        u, tau, ber, _ = self.bathtub()
        out, det = [], []
        for i in range(3):
            margin = np.log10(target) - np.log10(np.maximum(ber[i], FLOOR))
            w, left, right, j = pda.span_width(u, margin)
            out.append(w)
            det.append({"left_u": left, "right_u": right, "best_u": float(u[j]), "best_tau_s": float(tau[j]),
                        "best_ber": float(ber[i][j])})
        return out, int(np.argmin(out)), det

    def heights(self, tau, target=1e-12):
        """Height (V) of each sub-eye at instant tau at the target rate: q_hi - q_lo (module docstring)."""
        thr = self.thresholds()
        ph, pl = self.jittered_errors(tau, thr)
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
