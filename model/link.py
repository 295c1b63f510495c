"""The link at symbol level: the CTLE output built from the transmitter's edge responses (the multiple-edge-response
method), sampled by the four clock phases and decided by the three slicers of each phase.

Edges. s_ij(t) is the CTLE output (outp - outn) after a transition from level i, held for long, to level j, less
levels_v[i]; t counts from the nominal TX clock crossing that launches the new symbol (the bench source's mid-swing
crossing, as the lane's TX_LAUNCH0 + k UI). The table edges_v[i][j] holds it for the symbols of serialiser slot 0;
s_ii = 0. A symbol n goes out in slot n mod 4 (four symbols a word, symbol 0 of a word in slot 0); slot k's edges
are slot 0's moved by slot_shift_s[k][0] where the level rises (j > i) and slot_shift_s[k][1] where it falls:
s^(k)_ij(t) = s_ij(t - shift). Every edge settles on its step: r_ij(t) = s_ij(t) - (levels_v[j] - levels_v[i])
goes to zero; the table's last sample must be within settle_tolerance_v of it (the check that long runs land on
the held levels: a run of level a is exactly levels_v[a], since r_aa = 0).

Waveform. With a_n the level of symbol n (level 0 held before symbol 0, the last symbol held after the sequence)
and m = floor(t / UI) the last symbol launched at t:

    y(t) = levels_v[a_m] + sum_{n <= m} r^(n mod 4)_{a_(n-1) a_n}(t - n UI)

(the step form s = (L_j - L_i) + r summed from the far past telescopes to the level of the last symbol). Around a
sampled symbol n0 at instant tau after its launch the same sum is written as a chain of edge terms:

    y = levels_v[a_n0] + sum_{k >= 0} r_{a_(n0-k-1) a_(n0-k)}(tau + k UI) + sum_{q >= 1} s_{a_(n0+q-1) a_(n0+q)}(tau - q UI)

(past edges as residuals that decay, later symbols' edges as steps that have barely begun: the pre-cursors); each
term depends on two neighbouring symbols only, which is what peak distortion (model/pda.py: a search over the
symbol sequence) and the statistical eye (model/stateye.py: a four-state recursion) work on: chain().

Sampling instants (clock part; whole periods T4 = 4 UI of the 3.5 GHz phases):

    t(m, p) = tx_ck0_s + fwd_clock_phase_s + path_delay_s[code] + p UI + phase_error_s[p] + aperture_s + m T4

(tx_ck0_s: a TX ck0 rising crossing in the model's time, from whose forwarded edge path_delay_s counts, so that
phase p here is the lane's slicer p, the one clocked by ck0, ck90, ck180, ck270 for p = 0..3.)

Decisions: slicer (p, t) says 1 when y + noise > dac.thr_v[p][t][code(p, t)] + slicer.offset_v[p][t] + trim(p, t),
trim(p, t) the offset trim at its code: slicer.trim_v[p][t][c] where given, else slicer.trim_step_v (c - TRIM_ZERO),
and 0 when no trim codes are given (the offsets then hold whatever trim the slicers carry). While rx_ctle's cal
joins its inputs on a steady line (sample_cal), y is slicer.cal_input_v (0 unless given) for every slicer; the join
does not hold the gates together against data, so a caller whose line carries data while cal is high samples it with
sample() (verif/logic_bench.py).
With a seed, the noise is Gaussian of vn_rms_v on each sample (one draw a sampling instant, common to its three
slicers, as input-referred noise of the CTLE is), and each instant moves by a Gaussian of
sigma_t = sqrt(rj_paths rj_rms_s^2 + jitter_rms_s^2); both from numpy.random.default_rng(seed).
"""
import copy

import numpy as np

from model.params import TRIM_CODES, TRIM_ZERO, ParamsError, validate

PARTS = ["link", "dac", "slicer", "clock", "noise"]
SLOTS = 4
SETTLE_TOLERANCE_V = 1e-3     # an edge's last sample against its step: 1 mV, a tenth of the agreement budget's
                              # 20 % of a 45 mV sub-eye


class Link:
    def __init__(self, params, settle_tolerance_v=SETTLE_TOLERANCE_V):
        validate(params, PARTS)
        lk = params["link"]
        self.ui = float(lk["ui_s"])
        self.dt = float(lk["dt_s"])
        if not (self.ui > 0 and self.dt > 0):
            raise ParamsError("params: link.ui_s and link.dt_s must be positive")
        self.levels_v = np.asarray(lk["levels_v"], dtype=float)
        if not np.all(np.diff(self.levels_v) > 0):
            raise ParamsError(f"params: link.levels_v {self.levels_v} do not rise")
        self.edges = np.asarray(lk["edges_v"], dtype=float)
        self.shift = np.asarray(lk["slot_shift_s"], dtype=float)
        k = self.edges.shape[2]
        self.t_edge = np.arange(k) * self.dt
        self.steps = self.levels_v[None, :] - self.levels_v[:, None]            # steps[i][j] = L_j - L_i
        if np.any(self.edges[np.arange(4), np.arange(4)] != 0.0):
            raise ParamsError("params: link.edges_v[i][i] (no transition) must be zero")
        # r_ij = s_ij - step: the residual that decays; its last sample is the settling check
        self.resid = self.edges - self.steps[:, :, None]
        self.settle_residual_v = np.abs(self.resid[:, :, -1])
        worst = float(self.settle_residual_v.max())
        if worst > settle_tolerance_v:
            i, j = np.unravel_index(int(np.argmax(self.settle_residual_v)), (4, 4))
            raise ParamsError(f"params: edge {i} -> {j} ends {1e3 * self.resid[i, j, -1]:+.2f} mV from its step "
                              f"(tolerance {1e3 * settle_tolerance_v:g} mV): long runs would not land on levels_v")
        self.span_ui = int(np.ceil((self.t_edge[-1] + np.abs(self.shift).max()) / self.ui)) + 1
        thr = params["dac"]["thr_v"]
        self.thr_v = np.asarray(thr, dtype=float)
        self.offset_v = np.asarray(params["slicer"]["offset_v"], dtype=float)
        self.aperture = float(params["slicer"]["aperture_s"])
        sl = params["slicer"]
        self.trim_step = float(sl["trim_step_v"]) if "trim_step_v" in sl else None
        self.trim_table = np.asarray(sl["trim_v"], dtype=float) if "trim_v" in sl else None
        self.cal_input = float(sl.get("cal_input_v", 0.0))
        ck = params["clock"]
        self.path_delay = np.asarray(ck["path_delay_s"], dtype=float)
        self.fwd = float(ck["fwd_clock_phase_s"])
        self.tx_ck0 = float(ck["tx_ck0_s"])
        self.phase_error = np.asarray(ck["phase_error_s"], dtype=float)
        nz = params["noise"]
        self.vn = float(nz["vn_rms_v"])
        self.sigma_t = float(np.sqrt(nz["rj_paths"] * nz["rj_rms_s"] ** 2 + ck["jitter_rms_s"] ** 2))
        # the main cursor's instant: the peak of the response to one symbol of level 3 among level 0 in slot 0,
        # s_03(t) + s_30(t - UI) (the middle of its top where the top is flat to 1e-6)
        g = np.arange(0.0, self.t_edge[-1] + self.dt / 2, self.dt)
        p3 = self.edge(0, 3, 0, g) + self.edge(3, 0, 1, g - self.ui)
        top = np.nonzero(p3 >= p3.max() * (1 - 1e-6))[0]
        self.t_main = float(0.5 * (g[top[0]] + g[top[-1]]))

    # ---- edges ---------------------------------------------------------------------------------------------
    def _lookup(self, table, i, j, slot, t):
        """table[i, j] (the residuals r) of slot `slot` at times t (arrays of one shape; i, j, slot integer arrays
        or scalars): linear interpolation, the first sample before the table (the edge has not begun) and 0 after
        it (an edge beyond its table has settled). (np.maximum / np.minimum stand for np.clip, and an index array
        of t's shape is used as it is: the same values, with less of numpy's overhead for the small arrays of
        the logic's model calls.)"""
        t = np.asarray(t, dtype=float)
        k = self.t_edge.size
        pair, fall, sl = np.asarray(i) * 4 + np.asarray(j), np.asarray(j) < np.asarray(i), np.asarray(slot) % SLOTS
        if pair.shape != t.shape:
            pair = np.broadcast_to(pair, t.shape)
        if fall.shape != t.shape:
            fall = np.broadcast_to(fall, t.shape)
        if sl.shape != t.shape:
            sl = np.broadcast_to(sl, t.shape)
        x = (t - self.shift.reshape(-1)[sl * 2 + fall]) / self.dt
        i0 = np.minimum(np.maximum(np.floor(x), 0), k - 2).astype(int)
        f = np.minimum(np.maximum(x - i0, 0.0), 1.0)
        flat = table.reshape(-1)
        base = pair * k + i0
        v = flat[base] * (1 - f) + flat[base + 1] * f
        before = x < 0
        if before.any():
            v[before] = flat[pair[before] * k]
        v[x > k - 1] = 0.0
        return v

    def edge(self, i, j, slot, t):
        """s_ij of a symbol in `slot` at t after its launch (its first sample, about 0, before the table begins;
        the step after it)."""
        return self._lookup(self.resid, i, j, slot, t) + self.steps[i, j]

    def residual(self, i, j, slot, t):
        """r_ij of a symbol in `slot` at t after its launch (-step before the edge begins, 0 after the table)."""
        return self._lookup(self.resid, i, j, slot, t)

    # ---- waveform ------------------------------------------------------------------------------------------
    def waveform(self, levels, t):
        """y(t) for the symbol sequence `levels` (0..3), symbol n launched at n UI in slot n mod 4; before symbol 0
        the line holds level 0, after the last symbol its level."""
        return self._waveform(_levels(levels), t)

    def _waveform(self, lv, t):
        """waveform() on levels already checked (_levels)."""
        t = np.asarray(t, dtype=float)
        shape = t.shape
        t = t.reshape(-1)
        m = np.floor(t / self.ui).astype(int)
        k = np.arange(self.span_ui + 1)
        n = m[:, None] - k[None, :]

        def level(idx):
            return np.where(idx < 0, 0, lv[np.minimum(np.maximum(idx, 0), lv.size - 1)])

        cur, prev = level(n), level(n - 1)
        tau = t[:, None] - n * self.ui
        r = self._lookup(self.resid, prev, cur, n % SLOTS, tau)
        y = self.levels_v[level(m)] + r.sum(axis=1)
        return y.reshape(shape)

    def chain(self, slot, tau):
        """The edge terms around a sampled symbol of `slot` at instant tau after its launch (module docstring).

        Returns (G, main): G[e] (4 x 4) is the term of edge e between chain symbols e and e + 1, G[e][i][j] its
        value for levels i then j, ordered from the oldest edge to the newest; chain symbol main + 1 is the sampled
        one (its own edge is G[main]); y = levels_v[level of the sampled symbol] + sum_e G[e][a_e][a_(e+1)]."""
        ii, jj = np.meshgrid(np.arange(4), np.arange(4), indexing="ij")
        # every edge in one lookup (elementwise, so each value is the one a lookup of that edge alone gives)
        k = np.arange(self.span_ui, -1, -1)[:, None, None]      # past edges and the sampled symbol's own
        past = self._lookup(self.resid, ii, jj, slot - k, np.broadcast_to(tau + k * self.ui, (k.size, 4, 4)))
        q = 1
        while tau - q * self.ui > -self.ui:                    # later symbols' edges (their steps, about 0 at launch)
            q += 1
        q = np.arange(1, q)[:, None, None]
        if q.size == 0:
            return past, self.span_ui
        later = self._lookup(self.resid, ii, jj, slot + q, np.broadcast_to(tau - q * self.ui, (q.size, 4, 4)))
        return np.concatenate([past, later + self.steps]), self.span_ui

    # ---- clock -------------------------------------------------------------------------------------------
    def _code(self, delay_code):
        if not (int(delay_code) == delay_code and 0 <= delay_code < self.path_delay.size):
            raise ValueError(f"delay code {delay_code} is outside 0..{self.path_delay.size - 1}")
        return int(delay_code)

    def ck0_instant(self, delay_code):
        """The first ck0 sampling instant at or after t = 0 (s)."""
        b = self.tx_ck0 + self.fwd + self.path_delay[self._code(delay_code)] + self.phase_error[0] + self.aperture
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

    def slot(self, delay_code, p):
        """The serialiser slot of the symbols that phase p samples (0..3)."""
        t, _ = self.instants(delay_code, 4)
        return int(self.centred_symbol(t[p]) % SLOTS)

    def thresholds(self, dac_codes):
        """[4][3] effective thresholds (DAC output at the codes plus each slicer's offset)."""
        codes = _dac_codes(dac_codes, self.thr_v.shape[2])
        return np.array([[self.thr_v[p][t][codes[p][t]] + self.offset_v[p][t] for t in range(3)]
                         for p in range(4)])

    # ---- the contract ------------------------------------------------------------------------------------
    def trim_shift(self, trim_codes):
        """[4][3] threshold shifts (V) of the slicers at their trim codes (None: zeros, no trim applied)."""
        if trim_codes is None:
            return np.zeros((4, 3))
        c = np.asarray(trim_codes)
        if c.shape != (4, 3) or not np.all((c >= 0) & (c < TRIM_CODES)) or not np.all(c == np.round(c)):
            raise ValueError(f"trim_codes must be integers 0..{TRIM_CODES - 1} of shape (4, 3), got {c!r}")
        c = c.astype(int)
        if self.trim_table is not None:
            return self.trim_table[np.arange(4)[:, None], np.arange(3)[None, :], c]
        if self.trim_step is None:
            raise ParamsError("params: trim codes given but the slicer part has neither trim_v nor trim_step_v")
        return self.trim_step * (c - TRIM_ZERO)

    def sample_cal(self, dac_codes, trim_codes, rows, seed=None):
        """Decisions of the twelve slicers while rx_ctle's cal joins its inputs on a steady line: every sample is
        cal_input_v (plus the input noise if seeded), row j taken by phase j % 4. Returns int (rows, 3) of 0/1 (low,
        mid, high)."""
        codes = _dac_codes(dac_codes, self.thr_v.shape[2])
        rows = int(rows)
        if rows < 0:
            raise ValueError(f"rows must be >= 0, got {rows}")
        p = np.arange(rows) % 4
        v = np.full(rows, self.cal_input)
        if seed is not None:
            v = v + np.random.default_rng(seed).normal(0.0, self.vn, rows)
        thr = (self.thr_v[p[:, None], np.arange(3)[None, :], codes[p]] + self.offset_v[p]
               + self.trim_shift(trim_codes)[p])
        return (v[:, None] > thr).astype(int)

    def sample(self, levels, dac_codes, delay_code, seed=None, from_row=0, trim_codes=None):
        """Decisions of the twelve slicers on the symbols `levels`.

        Returns (decisions, info): decisions int (M, 3) of 0/1 (low, mid, high), row j taken by phase j % 4 in
        time order from the first ck0 instant at or after t = 0, M the rows whose centred symbol is among those
        sent (index <= len(levels) - 1; the first rows may be centred on a negative index, the level 0 held
        before symbol 0). info: "t_s" the instants (with jitter if seeded), "phase", "symbol" (centred symbol
        index of each row), "v" the sampled value (with noise if seeded), "thr_v" (M, 3) the thresholds with
        offsets, "sigma_t_s" and "vn_v" (the noise assumed, 0 if seed is None). Rows before from_row are not
        evaluated (their decisions 0, their "v" NaN), for a caller that keeps only the later rows; the noise is drawn
        for every row all the same, so the rows kept are those of a call with from_row = 0. trim_codes: the
        slicers' offset trim codes ([4][3]), or None for no trim shift.
        """
        lv = _levels(levels)
        codes = _dac_codes(dac_codes, self.thr_v.shape[2])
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
        v = np.full(t.size, np.nan)
        k = slice(max(int(from_row), 0), None)
        v[k] = self._waveform(lv, t[k]) + (v_noise[k] if seed is not None else 0.0)
        thr = (self.thr_v[p[:, None], np.arange(3)[None, :], codes[p]] + self.offset_v[p]
               + self.trim_shift(trim_codes)[p])
        dec = (v[:, None] > thr).astype(int)
        info = {"t_s": t, "phase": p, "symbol": n, "v": v, "thr_v": thr, "sigma_t_s": sig,
                "vn_v": self.vn if seed is not None else 0.0}
        return dec, info


def fold_trim(params, trim_codes):
    """A copy of params whose slicer offsets carry the threshold shifts of the trim codes ([4][3]), with the trim's
    own keys removed: a model of slicers that hold those codes, for callers that pass no trim codes."""
    shift = Link(params).trim_shift(trim_codes)
    q = copy.deepcopy(params)
    sl = q["slicer"]
    sl["offset_v"] = (np.asarray(sl["offset_v"], dtype=float) + shift).tolist()
    for key in ("trim_step_v", "trim_v"):
        sl.pop(key, None)
    sl["trim_codes_folded"] = np.asarray(trim_codes, dtype=int).tolist()
    return q


def _levels(levels):
    lv = np.asarray(levels)
    if lv.ndim != 1 or lv.size == 0:
        raise ValueError("levels must be a non-empty 1-D sequence of PAM4 levels 0..3")
    # integers: their range is the whole check (np.isin's sorting, for the other kinds, costs more than the call)
    ok = (lv.min() >= 0 and lv.max() <= 3) if lv.dtype.kind in "iub" else np.all(np.isin(lv, (0, 1, 2, 3)))
    if not ok:
        raise ValueError("levels must be a non-empty 1-D sequence of PAM4 levels 0..3")
    return lv.astype(int)


def _dac_codes(dac_codes, n_codes):
    codes = np.asarray(dac_codes)
    if codes.shape != (4, 3) or not np.all((codes >= 0) & (codes < n_codes)) \
            or not np.all(codes == np.round(codes)):
        raise ValueError(f"dac_codes must be integers 0..{n_codes - 1} of shape (4, 3), got {codes.shape}")
    return codes.astype(int)


def shift_levels(params, dv_v):
    """A copy of params whose held levels at the CTLE output are levels_v + dv_v (dv_v: four volts, one a level),
    and whose waveform follows them: each transition's response is scaled so that it ends on its new step (how a
    DC offset of the receiver's front end, such as the CTLE's own mismatch, moves every sample of the link). The
    other parts are copied unchanged."""
    dv = np.asarray(dv_v, dtype=float)
    if dv.shape != (4,) or not np.all(np.isfinite(dv)):
        raise ValueError(f"dv_v must be four finite volts, got {dv_v!r}")
    q = copy.deepcopy(params)
    lk = q["link"]
    lv = np.asarray(lk["levels_v"], dtype=float)
    new = lv + dv
    if not np.all(np.diff(new) > 0):
        raise ValueError(f"the shifted levels {new} do not rise")
    edges = np.asarray(lk["edges_v"], dtype=float)
    old_step = lv[None, :] - lv[:, None]
    new_step = new[None, :] - new[:, None]
    scale = np.divide(new_step, old_step, out=np.zeros((4, 4)), where=old_step != 0)
    lk["edges_v"] = (edges * scale[:, :, None]).tolist()
    lk["levels_v"] = new.tolist()
    return q
