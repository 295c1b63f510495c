"""The link at symbol level: the CTLE output by superposition of the pulse responses, sampled by the four clock
phases and decided by the three slicers of each phase.

Waveform (symbol n launched n UI after symbol 0; pulses_v[a-1] for a symbol of level a, level 0 adds nothing):

    y(t) = levels_v[0] + sum_n p_{a_n}(t - n UI)

with each pulse scaled (pulse_scale, at most 25 % from 1) so that a long run of its level sits at levels_v at the
main cursor's phase.

Sampling instants (clock part; whole periods T4 = 4 UI of the 3.5 GHz phases):

    t(m, p) = fwd_clock_phase_s + path_delay_s[code] + p UI + phase_error_s[p] + aperture_s + m T4

Decisions: slicer (p, t) says 1 when y + noise > dac.thr_v[p][t][code(p, t)] + slicer.offset_v[p][t].
With a seed, the noise is Gaussian of vn_rms_v on each sample (one draw a sampling instant, common to its three
slicers, as input-referred noise of the CTLE is), and each instant moves by a Gaussian of
sigma_t = sqrt(rj_paths rj_rms_s^2 + jitter_rms_s^2); both from numpy.random.default_rng(seed).
"""
import numpy as np

from model.params import ParamsError, validate

PARTS = ["link", "dac", "slicer", "clock", "noise"]


class Link:
    def __init__(self, params, level_tolerance_v=5e-3, max_pulse_scale_error=0.25):
        validate(params, PARTS)
        lk = params["link"]
        self.ui = float(lk["ui_s"])
        self.dt = float(lk["dt_s"])
        if not (self.ui > 0 and self.dt > 0):
            raise ParamsError("params: link.ui_s and link.dt_s must be positive")
        self.levels_v = np.asarray(lk["levels_v"], dtype=float)
        self.pulses = np.asarray(lk["pulses_v"], dtype=float)
        self.t_pulse = np.arange(self.pulses.shape[1]) * self.dt
        self.span_ui = int(np.ceil(self.t_pulse[-1] / self.ui)) + 1
        self.thr_v = np.asarray(params["dac"]["thr_v"], dtype=float)
        self.offset_v = np.asarray(params["slicer"]["offset_v"], dtype=float)
        self.aperture = float(params["slicer"]["aperture_s"])
        ck = params["clock"]
        self.path_delay = np.asarray(ck["path_delay_s"], dtype=float)
        self.fwd = float(ck["fwd_clock_phase_s"])
        self.phase_error = np.asarray(ck["phase_error_s"], dtype=float)
        nz = params["noise"]
        self.vn = float(nz["vn_rms_v"])
        self.sigma_t = float(np.sqrt(nz["rj_paths"] * nz["rj_rms_s"] ** 2 + ck["jitter_rms_s"] ** 2))
        # the main cursor's instant: the peak of the largest pulse after its launch (the middle of its top where
        # the top is flat to 1e-6)
        top = np.nonzero(self.pulses[2] >= self.pulses[2].max() * (1 - 1e-6))[0]
        self.t_main = float(0.5 * (self.t_pulse[top[0]] + self.t_pulse[top[-1]]))
        # The transistor pulses of isolated symbols do not add up exactly to the held levels (the driver's and
        # the termination's nonlinearity, the edges' timing: blocks/link.py reports by how much). Each pulse is
        # scaled so that a long run of its level sits at levels_v at the main cursor's phase (pulse_scale, printed
        # by the blocks bench); a set that needs more than max_pulse_scale_error of it is refused as broken.
        self.pulse_scale = self.normalise_pulses(max_pulse_scale_error)
        self.check_levels(level_tolerance_v)

    def normalise_pulses(self, max_err):
        run = self.run_levels()
        scale = (self.levels_v[1:] - self.levels_v[0]) / (run[1:] - self.levels_v[0])
        if not np.all(np.isfinite(scale)) or np.max(np.abs(scale - 1)) > max_err:
            raise ParamsError("params: the pulses summed over a long run do not reproduce levels_v: "
                              f"{np.round(run * 1e3, 2)} mV against {np.round(self.levels_v * 1e3, 2)} mV "
                              f"(more than {100 * max_err:g} % apart)")
        self.pulses = self.pulses * scale[:, None]
        return scale

    # ---- pulses and waveform -----------------------------------------------------------------------------
    def pulse(self, a, t):
        """p_a(t) for level a = 1..3 (0 for a = 0), zero before launch and after the table."""
        t = np.asarray(t, dtype=float)
        if a == 0:
            return np.zeros_like(t)
        return np.interp(t, self.t_pulse, self.pulses[a - 1], left=0.0, right=0.0)

    def run_levels(self):
        """The value of a long run of each level at the main cursor's phase: levels_v[0] + sum_n p_a(t - n UI) at
        t = t_main + whole UIs, late enough that every pulse has ended (the check against levels_v, at the phase
        where the slicers sample; between those instants the transistor pulses do not add up to a flat run,
        docs/failures/model-pulse-superposition.md)."""
        m = self.span_ui + 1
        t = np.array([self.t_main + m * self.ui])
        out = [self.levels_v[0]]
        for a in (1, 2, 3):
            s = sum(self.pulse(a, t - n * self.ui) for n in range(m + 2))
            out.append(self.levels_v[0] + float(s[0]))
        return np.array(out)

    def check_levels(self, tol):
        got = self.run_levels()
        err = got - self.levels_v
        if np.max(np.abs(err)) > tol:
            raise ParamsError("params: the pulses summed over a long run do not reproduce levels_v: "
                              f"{np.round(got * 1e3, 2)} mV against {np.round(self.levels_v * 1e3, 2)} mV "
                              f"(tolerance {tol * 1e3:g} mV)")
        return err

    def waveform(self, levels, t):
        """y(t) for the symbol sequence `levels` (0..3), symbol n launched at n UI; before symbol 0 the line
        holds level 0."""
        lv = _levels(levels)
        t = np.asarray(t, dtype=float)
        y = np.full(t.shape, self.levels_v[0])
        n_last = np.floor(t / self.ui).astype(int)
        for k in range(self.span_ui + 1):
            n = n_last - k
            ok = (n >= 0) & (n < lv.size)
            if not np.any(ok):
                continue
            a = np.where(ok, lv[np.clip(n, 0, lv.size - 1)], 0)
            tau = t - n * self.ui
            for lev in (1, 2, 3):
                sel = ok & (a == lev)
                y[sel] += self.pulse(lev, tau[sel])
        return y

    # ---- clock -------------------------------------------------------------------------------------------
    def _code(self, delay_code):
        if not (int(delay_code) == delay_code and 0 <= delay_code < self.path_delay.size):
            raise ValueError(f"delay code {delay_code} is outside 0..{self.path_delay.size - 1}")
        return int(delay_code)

    def ck0_instant(self, delay_code):
        """The first ck0 sampling instant at or after t = 0 (s)."""
        b = self.fwd + self.path_delay[self._code(delay_code)] + self.phase_error[0] + self.aperture
        return float(b - np.floor(b / (4 * self.ui)) * 4 * self.ui) - self.phase_error[0]

    def instants(self, delay_code, rows):
        """Noise-free sampling instants of rows 0..rows-1 (row j by phase j % 4)."""
        j = np.arange(rows)
        p = j % 4
        return self.ck0_instant(delay_code) + p * self.ui + self.phase_error[p] + (j // 4) * 4 * self.ui, p

    def centred_symbol(self, t):
        """The symbol whose main cursor is nearest to instant t."""
        return np.rint((np.asarray(t) - self.t_main) / self.ui).astype(int)

    def tau(self, delay_code, p):
        """Phase p's sampling instant after the launch of the symbol that it is centred on (s)."""
        t, _ = self.instants(delay_code, 4)
        return float(t[p] - self.centred_symbol(t[p]) * self.ui)

    # ---- the contract ------------------------------------------------------------------------------------
    def sample(self, levels, dac_codes, delay_code, seed=None):
        """Decisions of the twelve slicers on the symbols `levels`.

        Returns (decisions, info): decisions int (M, 3) of 0/1 (low, mid, high), row j taken by phase j % 4 in
        time order from the first ck0 instant at or after t = 0, M the rows whose centred symbol is among those
        sent (index <= len(levels) - 1; the first rows may be centred on a negative index, the level 0 held
        before symbol 0). info: "t_s" the instants (with jitter if seeded), "phase", "symbol" (centred symbol
        index of each row), "v" the sampled value (with noise if seeded), "thr_v" (M, 3) the thresholds with
        offsets, "sigma_t_s" and "vn_v" (the noise assumed, 0 if seed is None).
        """
        lv = _levels(levels)
        codes = np.asarray(dac_codes)
        if codes.shape != (4, 3) or not np.all((codes >= 0) & (codes < self.thr_v.shape[2])) \
                or not np.all(codes == np.round(codes)):
            raise ValueError(f"dac_codes must be integers 0..{self.thr_v.shape[2] - 1} of shape (4, 3), got "
                             f"{codes.shape}")
        codes = codes.astype(int)
        t0 = self.ck0_instant(delay_code)
        last = lv.size - 1
        rows = max(int(np.floor(((last + 0.5) * self.ui + self.t_main - t0) / self.ui)) + 2, 0)
        t, p = self.instants(delay_code, rows)
        n = self.centred_symbol(t)
        keep = n <= last
        t, p, n = t[keep], p[keep], n[keep]
        v_noise = sig = 0.0
        if seed is not None:
            rng = np.random.default_rng(seed)
            t = t + rng.normal(0.0, self.sigma_t, t.size)
            v_noise = rng.normal(0.0, self.vn, t.size)
            sig = self.sigma_t
        v = self.waveform(lv, t) + v_noise
        thr = self.thr_v[p[:, None], np.arange(3)[None, :], codes[p]] + self.offset_v[p]
        dec = (v[:, None] > thr).astype(int)
        info = {"t_s": t, "phase": p, "symbol": n, "v": v, "thr_v": thr, "sigma_t_s": sig,
                "vn_v": self.vn if seed is not None else 0.0}
        return dec, info


def _levels(levels):
    lv = np.asarray(levels)
    if lv.ndim != 1 or lv.size == 0 or not np.all(np.isin(lv, (0, 1, 2, 3))):
        raise ValueError("levels must be a non-empty 1-D sequence of PAM4 levels 0..3")
    return lv.astype(int)


def shift_levels(params, dv_v):
    """A copy of params whose held levels at the CTLE output are levels_v + dv_v (dv_v: four volts, one a level),
    and whose waveform follows them: each level's response is scaled so that it ends on its new step from level
    0 (how a DC offset of the receiver's front end, such as the CTLE's own mismatch, moves every sample of the
    link). The other parts are copied unchanged."""
    import copy
    dv = np.asarray(dv_v, dtype=float)
    if dv.shape != (4,) or not np.all(np.isfinite(dv)):
        raise ValueError(f"dv_v must be four finite volts, got {dv_v!r}")
    q = copy.deepcopy(params)
    lk = q["link"]
    lv = np.asarray(lk["levels_v"], dtype=float)
    new = lv + dv
    if not np.all(np.diff(new) > 0):
        raise ValueError(f"the shifted levels {new} do not rise")
    pulses = np.asarray(lk["pulses_v"], dtype=float)
    scale = (new[1:] - new[0]) / (lv[1:] - lv[0])
    lk["pulses_v"] = (pulses * scale[:, None]).tolist()
    lk["levels_v"] = new.tolist()
    return q
