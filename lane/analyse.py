"""What the lane bench measures from its waveforms: decisions at the timing plan's latency, the CTLE-output eye at
the slicers' sampling instant with its timing margins, the drift of the receiver's bias nodes, and energy.

Timing plan (docs/interfaces.md, lane/deck.py):
- TX: symbol k is launched by the TX clock crossing deck.TX_LAUNCH0 + k UI; it reaches the CTLE output a fixed
  data delay D later. D is measured in the run (measure.pam4.data_delay: the sent symbols' correlation with the
  CTLE output, i.e. the pulse response's main cursor) and must lie in DATA_DELAY_WINDOW, the plan's range for the
  serialiser's mux delay, the driver, the channel's flight time (198.8 ps, channel/channel.sp) and the CTLE; a
  slip of the transmitter's words or half-words falls outside it.
- RX: each ck1g75 edge (rising or falling) follows a ck180 rising edge by less than 2 UI (ck1g75 is ck180 divided
  by two) and captures the pass of decisions whose ck0 slicer edge lies PASS_BEFORE_CK180 = 6 UI before that ck180
  edge (rx_demux1to2: stage A takes phase p two quarters after its edge, stage B moves phases 0 and 1 on to ck0
  and ck90). After a rising edge q0..q11 hold the pass captured on the falling edge before it and q12..q23 the pass
  captured on the rising edge itself; q is read mid-cycle, T1.75/2 after the rising edge. Received symbol m of an
  edge (q(3m) low, q(3m+1) mid, q(3m+2) high) is the decision of phase m mod 4 of its pass.
- The sampling instant of a decision is its phase clock's rising mid-swing crossing plus the slicer's aperture
  (codes["aperture_s"], its effective sampling instant). The symbol it decides is the one whose main cursor
  (launch + D) lies nearest that instant. So every received symbol has its own expected symbol, and the latency
  (received index less sent index) follows from the plan, not from a search; the best latency of an alignment
  search is printed for information only.
"""
import numpy as np

from measure import pam4, waveform, eye as eyemargin
from lane.deck import (UI, T175, PHASES, THRESH, SUPPLIES, ENERGY_WEIGHT, TX_LAUNCH0, BIAS_NODES,
                       R_SRC_FWD)

RUN_IN = 47              # received symbols before the compared ones: reset release, the first words, settling
# A run compares only symbols with at least HISTORY_UI symbols of its own before them: its start (the TX from 0 V
# under its reset, the receiver from its rest point) is then 128 UI back, where the channel's and the CTLE's slow
# tails have decayed (at 31 UI an edge's residual was still 4.3 mV, and the model-minus-lane mean moved about 3 mV
# over a run's first 150 symbols in CI's run of 0acd8df)
HISTORY_UI = 128
ALIGN_WINDOW = 48        # the information figure's latency search: 0..47 symbols
PASS_BEFORE_CK180 = 6 * UI
DATA_DELAY_WINDOW = (2 * UI, 6 * UI)
RAIL_FRACTION = 0.1      # q read mid-cycle must lie within 0.1 vdd of a rail
DRIFT_LIMIT_V = 0.5e-3   # bias nodes: change of the T1.75 average from the window's start to its end
EYE_STEP = UI / 140      # the margin scan: about 0.5 ps steps over +-1 UI around the sampling instant
EYE_OFFSETS = EYE_STEP * np.arange(-140, 141)


def current(w, supply):
    """Current delivered by supply vdd_<supply> (ngspice's branch current is into its + node: negated)."""
    for name in (f"i(vdd_{supply})", f"vdd_{supply}#branch"):
        if name in w:
            return -w[name]
    raise KeyError(f"no current of vdd_{supply} in the waveforms")


def phase_edges(w, vdd):
    return [waveform.crossings(w["time"], w[f"v(r{ck})"], vdd / 2, "rise") for ck in PHASES]


def _pass(c, edges):
    """The four clock crossings of the pass that the ck1g75 edge at c captures; None for a pass that would have
    been sampled before the phase clocks started."""
    before = edges[2][edges[2] < c]
    if before.size == 0 or c - before[-1] >= 2 * UI:
        raise ValueError(f"the ck1g75 edge at {c:.6g} s follows no ck180 rising edge within 2 UI: the "
                         "demultiplexer's clock is off the timing plan")
    t_nom = before[-1] - PASS_BEFORE_CK180
    if t_nom < edges[0][0] - UI / 2:
        return None
    t_a = waveform.nearest(edges[0], t_nom, UI / 2)
    try:
        return [waveform.nearest(edges[m], t_a + m * UI, UI / 2) for m in range(4)]
    except ValueError:
        # The divider's first pass after its reset: its phases need a period to fall into quadrature (at
        # ss_0p665V_100C with wload = 2 the first ck90 edge came 33 ps after the first ck0 edge, not 71 ps, and
        # the next pass was within 7 ps of the plan). That pass is not read, like one before the clocks start
        # (it lies in the run-in); off the plan on any later pass is an error.
        if t_a == edges[0][0]:
            return None
        raise


def demux_plan(w, vdd, aperture):
    """Where the demultiplexer's outputs are read and which sampling instant each received symbol comes from.

    Returns (read_times (J,), instants (J, 8): sampling instants (clock crossing + aperture) of the 8 received
    symbols of each read, NaN where the pass was taken before the first ck1g75 falling edge).
    """
    t = w["time"]
    ck = w["v(rx_ck1g75)"]
    rises = waveform.crossings(t, ck, vdd / 2, "rise")
    falls = waveform.crossings(t, ck, vdd / 2, "fall")
    edges = phase_edges(w, vdd)
    reads = rises + T175 / 2
    keep = reads < t[-1]
    rises, reads = rises[keep], reads[keep]
    if rises.size < 4:
        raise ValueError(f"ck1g75 of the demultiplexer rose {rises.size} times: the receiver's clock is dead")
    inst = np.full((rises.size, 8), np.nan)
    for j, e in enumerate(rises):
        f = falls[(falls < e) & (falls > e - T175)]
        a = _pass(f[-1], edges) if f.size else None
        b = _pass(e, edges)
        if a is not None:
            inst[j, :4] = a
        if b is not None:
            inst[j, 4:] = b
    return reads, inst + aperture


def received_symbols(w, vdd, read_times):
    """q0..q23 read at read_times: (levels, bubbles, q voltages (24, J)), 8 symbols a read in time order."""
    t = w["time"]
    qv = np.array([waveform.sample(t, w[f"v(q{k})"], read_times) for k in range(24)])
    q = (qv > vdd / 2).astype(int)
    levels, bubbles = [], []
    for j in range(q.shape[1]):
        th = q[:, j].reshape(8, 3)          # symbol m: q(3m) low, q(3m+1) mid, q(3m+2) high
        lv, _ = pam4.decode_thermometer(th)
        levels.extend(lv)
        bubbles.extend(~((th[:, 0] >= th[:, 1]) & (th[:, 1] >= th[:, 2])))
    return np.array(levels), np.array(bubbles, dtype=bool), qv


def rail_check(qv, vdd):
    """Every q read must lie within RAIL_FRACTION * vdd of vss or vdd; returns the worst distance from a rail."""
    qv = np.asarray(qv, dtype=float)
    if qv.size == 0:
        raise ValueError("no q was read")
    off = np.minimum(np.abs(qv), np.abs(qv - vdd))
    worst = float(off.max())
    if not np.isfinite(worst) or worst > RAIL_FRACTION * vdd:
        k, j = np.unravel_index(int(np.nanargmax(off)), off.shape)
        raise ValueError(f"q{k} read at {qv[k, j]:.3f} V (read {j}): not within {RAIL_FRACTION:g} vdd of a rail")
    return worst


def data_delay(w, sent):
    """D: from a symbol's launching TX clock crossing to its main cursor at the CTLE output (measured, checked
    against the plan's window)."""
    x = w["v(ctle_p)"] - w["v(ctle_n)"]
    k0, k1 = 16, len(sent) - 12          # after the TX's reset words; the last symbols' cursors near the run's end
    taus = np.arange(0.0, 8 * UI, 1e-12)
    d, r = pam4.data_delay(w["time"], x, TX_LAUNCH0 + k0 * UI, np.asarray(sent)[k0:k1], taus)
    if not DATA_DELAY_WINDOW[0] <= d <= DATA_DELAY_WINDOW[1]:
        raise ValueError(f"the data reach the CTLE output {d * 1e12:.1f} ps after their launch, outside the timing "
                         f"plan's {DATA_DELAY_WINDOW[0] * 1e12:.0f} to {DATA_DELAY_WINDOW[1] * 1e12:.0f} ps: "
                         "a word or half-word slipped in the transmitter")
    return d, r


def expected_symbols(instants, d):
    """The sent symbol index that each sampling instant decides: the one whose main cursor lies nearest."""
    return np.rint((np.asarray(instants) - TX_LAUNCH0 - d) / UI)


def compared_positions(instants, k_exp, n_received, n_sent):
    """Received positions that are compared: after the run-in, read from a whole pass, with a sent symbol that has
    at least HISTORY_UI symbols of its run before it."""
    r = np.arange(RUN_IN, n_received)
    ok = np.isfinite(instants[r]) & (k_exp[r] >= HISTORY_UI) & (k_exp[r] < n_sent)
    r = r[ok]
    if r.size == 0 or np.any(np.diff(r) != 1):
        raise ValueError("the compared received symbols are not one run after the run-in")
    return r


def thresholds(w, t0, t1):
    """The DAC thresholds rXp - rXn of each phase, averaged over t0..t1 (the compared window alone)."""
    thr = np.zeros((4, 3))
    for p in range(4):
        for k, (tc, _) in enumerate(THRESH):
            d = w[f"v(xrx.r{p}{tc}p)"] - w[f"v(xrx.r{p}{tc}n)"]
            thr[p, k] = waveform.mean(w["time"], d, t0, t1)
    return thr


def drift(w, t0, t1, nodes=BIAS_NODES):
    """Change of each node's T1.75 average from the start of t0..t1 to its end: {node: volts}."""
    if t1 - t0 < 2 * T175:
        raise ValueError("the drift window is shorter than two T1.75")
    t = w["time"]
    return {n: waveform.mean(t, w[n], t1 - T175, t1) - waveform.mean(t, w[n], t0, t0 + T175) for n in nodes}


def eye_samples(w, instants, offsets=EYE_OFFSETS):
    """The CTLE's differential output at instants + each offset: (len(offsets), len(instants)) volts."""
    t = w["time"]
    x_all = w["v(ctle_p)"] - w["v(ctle_n)"]
    instants = np.asarray(instants, dtype=float)
    return np.array([waveform.sample(t, x_all, instants + off) for off in np.asarray(offsets, dtype=float)])


def eye_from_samples(X, labels, offsets=EYE_OFFSETS):
    """Sub-eye heights at each offset of X (len(offsets), symbols: eye_samples, of one run or several side by side)
    with the symbols' sent levels: heights at offset 0, each sub-eye's left and right margins, widths, and the
    scan's best offset (where the worst sub-eye is highest: information only)."""
    offsets = np.asarray(offsets, dtype=float)
    labels = np.asarray(labels)
    X = np.asarray(X, dtype=float)
    if X.ndim != 2 or X.shape != (offsets.size, labels.size):
        raise ValueError(f"eye samples of shape {X.shape}: want ({offsets.size} offsets, {labels.size} symbols)")
    zero = np.nonzero(offsets == 0)[0]
    if zero.size != 1:
        raise ValueError("the eye's offsets must hold 0 (the sampling instant) once")
    i0 = int(zero[0])
    scan = np.array([pam4.subeye_heights(X[i], labels) for i in range(offsets.size)])
    left, right = eyemargin.margins(offsets, scan)
    ib = int(np.argmax(scan.min(axis=1)))
    return {"heights": [float(v) for v in scan[i0]], "left": left, "right": right,
            "widths": [a + b for a, b in zip(left, right)], "best_offset": float(offsets[ib]),
            "best_heights": [float(v) for v in scan[ib]], "samples": X[i0], "labels": labels,
            "offsets": offsets, "scan": scan}


def phase_margins(X, labels, offsets=EYE_OFFSETS):
    """The three sub-eyes' left and right margins (seconds) of one set of symbols: X (len(offsets), symbols) their
    samples over the scan, labels their sent levels (measure/eye.py margins of the sub-eye heights at each
    offset)."""
    X = np.asarray(X, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    labels = np.asarray(labels)
    if X.ndim != 2 or X.shape != (offsets.size, labels.size) or labels.size == 0:
        raise ValueError(f"phase samples of shape {X.shape}: want ({offsets.size} offsets, {labels.size} symbols)")
    scan = np.array([pam4.subeye_heights(X[i], labels) for i in range(offsets.size)])
    return eyemargin.margins(offsets, scan)


def decision_errors(x, labels, phase, thr):
    """Symbols whose sample x (at the instant) decided against its phase's thresholds thr[phase] (4 x 3, volts) is
    not the level sent."""
    dec = (np.asarray(x)[:, None] > np.asarray(thr)[np.asarray(phase)]).sum(axis=1)
    return int(np.count_nonzero(dec != np.asarray(labels)))


def ctle_eye(w, vdd, instants, labels, phase, thr, offsets=EYE_OFFSETS):
    """The CTLE's differential output at the slicers' sampling instants, gated there (offset 0), and scanned
    over offsets around them with the same compared symbols (labels: the levels sent).

    Returns heights at the instant, each sub-eye's left and right margins, widths, the scan's best offset (where
    the worst sub-eye is highest: information only), and the decisions at the instant against each phase's
    thresholds.
    """
    X = eye_samples(w, instants, offsets)
    eye = eye_from_samples(X, labels, offsets)
    eye.update({"decision_errors": decision_errors(eye["samples"], labels, phase, thr),
                "instants": np.asarray(instants, dtype=float), "phase": phase, "thresholds": thr})
    return eye


def energy(w, vdd, t0, t1, n_bits):
    """Supply energy per bit over t0..t1 (the compared symbols), and the forwarded clock's bench line driver and
    receiver terminations apart (not the slice's)."""
    t = w["time"]
    out = {}
    total = 0.0
    for s in SUPPLIES:
        e = waveform.energy(t, np.full_like(t, vdd), current(w, s), t0, t1)
        out[s] = e / n_bits
        total += ENERGY_WEIGHT[s] * e
    out["total"] = total / n_bits
    drv = term = 0.0
    for leg, vt in (("p", "i(vtp)"), ("n", "i(vtn)")):
        vs, vn, vf = w[f"v(f{leg}_s)"], w[f"v(f{leg}_near)"], w[f"v(f{leg}_far)"]
        drv += waveform.energy(t, vs, (vs - vn) / R_SRC_FWD, t0, t1)
        term += waveform.energy(t, vf, w[vt], t0, t1)
    out["fwd_clock"] = drv / n_bits
    out["fwd_clock_term"] = term / n_bits
    return out


def _mode(a):
    v, c = np.unique(a, return_counts=True)
    return v[np.argmax(c)]


def _segment(w, vdd, sent, aperture, first_symbol, after):
    """One run's part of evaluate_segments: its decisions, latency, rails, data delay, drift, thresholds, energy and
    eye samples over the received symbols it compares, those whose stream symbol (first_symbol + local index)
    lies after stream symbol `after` (-1: all). Raises ValueError when a check fails."""
    sent = np.asarray(sent)
    reads, inst = demux_plan(w, vdd, aperture)
    rec, bub, qv = received_symbols(w, vdd, reads)
    instants = inst.reshape(-1)
    d, corr = data_delay(w, sent)
    k_exp = np.full(instants.shape, -1.0)
    fin = np.isfinite(instants)
    k_exp[fin] = expected_symbols(instants[fin], d)
    r = compared_positions(instants, k_exp, len(rec), len(sent))
    r = r[k_exp[r] + first_symbol > after]
    if r.size == 0:
        raise ValueError(f"the run from stream symbol {first_symbol} compares no symbol after stream symbol "
                         f"{after}: the segments leave a gap or overlap wholly")
    k = k_exp[r].astype(int)
    lat = r - k
    rail = rail_check(qv[:, np.unique(r // 8)], vdd)
    errors = pam4.symbol_errors(rec[r], bub[r], sent[k])
    n = r.size
    # the information figure: the best of an alignment search over 0..47 symbols (a bubble never matches)
    lat_best, err_best, _ = pam4.align(np.where(bub, -1, rec), sent, ALIGN_WINDOW)
    t0 = instants[r[0]] - UI / 2
    t1 = t0 + n * UI
    thr = thresholds(w, t0, t1)
    dr = drift(w, t0, t1)
    worst_node = max(dr, key=lambda k_: abs(dr[k_]))
    if abs(dr[worst_node]) > DRIFT_LIMIT_V:
        raise ValueError(f"{worst_node} drifts {dr[worst_node] * 1e3:+.3f} mV over the compared window (limit "
                         f"{DRIFT_LIMIT_V * 1e3:g} mV): the lane did not start from its operating point")
    phase = (r % 8) % 4
    X = eye_samples(w, instants[r])
    en = energy(w, vdd, t0, t1, 2 * n)
    return {"n": n, "k": k, "stream_k": k + first_symbol, "lat": lat, "errors": errors,
            "bubbles": int(np.count_nonzero(bub[r])), "lat_best": int(lat_best), "err_best": int(err_best),
            "d": d, "corr": corr, "rail": rail, "thr": thr, "drift": dr, "worst_node": worst_node, "phase": phase,
            "X": X, "labels": sent[k], "instants": instants[r] + first_symbol * UI,
            "decision_errors": decision_errors(X[int(np.nonzero(EYE_OFFSETS == 0)[0][0])], sent[k], phase, thr),
            "energy": en, "window": t1 - t0,
            "first_symbol": first_symbol}


def evaluate(w, vdd, sent, aperture):
    """Every figure of one lane run from its waveforms w; sent: the PAM4 levels sent; aperture: the slicer's
    effective sampling instant after its clock's crossing. Raises ValueError when a check fails."""
    return evaluate_segments([(w, sent, 0)], vdd, aperture)


def evaluate_segments(segments, vdd, aperture):
    """Every figure of a lane run made of segments side by side, [(w, sent, first_symbol)] in stream order: each
    segment a run of its own (its own start-up) that sends the PRBS7 stream from stream symbol first_symbol on
    (lane/deck.py Plan). Each segment is checked as a run (timing plan, rails, data delay, drift) and compares its
    received symbols after its run-in whose stream symbols lie after the last one that the segment before compared,
    so that every stream symbol is compared once; the stream's compared symbols must be one run with no gap. The
    eye is taken over all compared symbols together (the samples pooled, then the sub-eyes and margins), at the
    instants of the stream's time (a segment's local time plus first_symbol UI), so that each symbol is
    sampled at the phase and instant that it would meet in one run of the whole stream. Energy is the segments'
    energy over their compared windows per bit compared. One segment from 0 is the plain run (evaluate)."""
    if not segments:
        raise ValueError("no segment to evaluate")
    parts, after = [], -1
    for w, sent, first in segments:
        if isinstance(first, bool) or not isinstance(first, (int, np.integer)) or first < 0 or first % 8:
            raise ValueError(f"a segment's first stream symbol must be a whole word, 0 or more: got {first!r}")
        sg = _segment(w, vdd, sent, aperture, int(first), after)
        if sg["stream_k"][0] != after + 1 and after >= 0:
            raise ValueError(f"the segment from stream symbol {first} compares from stream symbol "
                             f"{sg['stream_k'][0]}, not {after + 1}: the segments leave a gap")
        parts.append(sg)
        after = int(sg["stream_k"][-1])
    cat = lambda key: np.concatenate([p[key] for p in parts])       # noqa: E731
    k_stream = cat("stream_k")
    if np.any(np.diff(k_stream) != 1):
        raise ValueError("the compared stream symbols are not one run")
    lat = cat("lat")
    labels = cat("labels")
    phase = cat("phase")
    n = int(k_stream.size)
    eye = eye_from_samples(np.concatenate([p["X"] for p in parts], axis=1), labels)
    eye["instants"] = cat("instants")
    eye["phase"] = phase
    eye["thresholds"] = sum(p["n"] * p["thr"] for p in parts) / n
    eye["decision_errors"] = sum(p["decision_errors"] for p in parts)
    eye["symbols"] = k_stream                    # the stream symbol that each compared instant decides
    eye["t_launch0_s"] = TX_LAUNCH0             # stream symbol 0's launch: the model's time origin
    eye["segments"] = [{"first_symbol": p["first_symbol"], "compared": p["n"],
                        "first_compared": int(p["stream_k"][0]), "last_compared": int(p["stream_k"][-1]),
                        "thresholds": p["thr"]} for p in parts]
    worst = max(parts, key=lambda p: abs(p["drift"][p["worst_node"]]))
    dr, worst_node = worst["drift"], worst["worst_node"]
    bits = 2 * n
    en = {key: sum(p["energy"][key] * 2 * p["n"] for p in parts) / bits for key in parts[0]["energy"]}
    d = [p["d"] for p in parts]
    fig = {
        "symbols_checked": n,
        "first_symbol_compared": int(k_stream[0]),
        "last_symbol_compared": int(k_stream[-1]),
        "symbol_errors": int(sum(p["errors"] for p in parts)),
        "thermometer_bubbles": int(sum(p["bubbles"] for p in parts)),
        "latency_symbols": int(_mode(lat)),
        "latency_spread_symbols": int(lat.max() - lat.min()),
        "latency_best_alignment_symbols": int(parts[0]["lat_best"]),
        "symbol_errors_at_best_alignment": int(sum(p["err_best"] for p in parts)),
        "data_delay_ps": 1e12 * d[0],
        "data_delay_correlation": min(p["corr"] for p in parts),
        "q_worst_from_rail_mv": 1e3 * max(p["rail"] for p in parts),
        "aperture_ps": 1e12 * aperture,
        "subeye_height_mv": 1e3 * min(eye["heights"]),
        "subeye_low_mv": 1e3 * eye["heights"][0],
        "subeye_mid_mv": 1e3 * eye["heights"][1],
        "subeye_high_mv": 1e3 * eye["heights"][2],
    }
    if len(parts) > 1:
        fig["segments"] = len(parts)
        fig["data_delay_spread_ps"] = 1e12 * (max(d) - min(d))
        for j, p in enumerate(parts):
            fig[f"segment{j}_symbols_checked"] = p["n"]
            fig[f"segment{j}_symbol_errors"] = int(p["errors"])
    for j, name in enumerate(("low", "mid", "high")):
        fig[f"subeye_{name}_left_ps"] = 1e12 * eye["left"][j]
        fig[f"subeye_{name}_right_ps"] = 1e12 * eye["right"][j]
    # the transistor lane's own worst sub-eye width at its instants (the model's estimate at 1e-12, which the
    # subeye_width rows read, is subeye_width_ui, printed by the same bench run)
    fig["lane_subeye_width_ui"] = min(eye["widths"]) / UI
    for ph in range(4):                          # each phase's three slicers on their own symbols
        sel = phase == ph
        hp = pam4.subeye_heights(eye["samples"][sel], labels[sel])
        for j, name in enumerate(("low", "mid", "high")):
            fig[f"subeye_{name}_p{ph}_mv"] = 1e3 * hp[j]
    # each phase's three sub-eyes' margins on their own symbols (the scan over the same offsets), and how far the
    # trained instant sits from the centre of the worst sub-eye: its left less its right margin (pooled: the
    # narrowest of the three; by slicer: the narrowest of the twelve)
    X_all = np.concatenate([p["X"] for p in parts], axis=1)
    narrowest = (np.inf, 0.0)
    for ph in range(4):
        sel = phase == ph
        left_p, right_p = phase_margins(X_all[:, sel], labels[sel], eye["offsets"])
        for j, name in enumerate(("low", "mid", "high")):
            fig[f"subeye_{name}_p{ph}_left_ps"] = 1e12 * left_p[j]
            fig[f"subeye_{name}_p{ph}_right_ps"] = 1e12 * right_p[j]
            if left_p[j] + right_p[j] < narrowest[0]:
                narrowest = (left_p[j] + right_p[j], left_p[j] - right_p[j])
    jw = int(np.argmin(eye["widths"]))
    fig["lane_worst_subeye_margin_imbalance_ps"] = 1e12 * (eye["left"][jw] - eye["right"][jw])
    fig["lane_worst_slicer_margin_imbalance_ps"] = 1e12 * narrowest[1]
    fig["eye_best_offset_ps"] = 1e12 * eye["best_offset"]
    fig["subeye_height_at_best_offset_mv"] = 1e3 * min(eye["best_heights"])
    fig["ctle_decision_errors"] = eye["decision_errors"]
    fig["drift_worst_mv"] = 1e3 * abs(dr[worst_node])
    fig["drift_worst_node"] = worst_node
    for name, key in (("vref", "v(xrx.vref)"), ("ibias", "v(ibias)"), ("ctle_ref_gate", "v(xrx.xctle.gr)")):
        fig[f"drift_{name}_mv"] = 1e3 * max((p["drift"][key] for p in parts), key=abs)
    fig["drift_dac_worst_mv"] = 1e3 * max(abs(v) for p in parts for k_, v in p["drift"].items()
                                          if k_.startswith("v(xrx.r"))
    fig["energy_pj_per_bit"] = 1e12 * en["total"]
    for s in SUPPLIES:
        fig[f"energy_{s}_pj_per_bit"] = 1e12 * en[s]
    fig["energy_fwd_clock_pj_per_bit"] = 1e12 * en["fwd_clock"]
    fig["energy_fwd_clock_term_pj_per_bit"] = 1e12 * en["fwd_clock_term"]
    fig["energy_window_ps"] = 1e12 * sum(p["window"] for p in parts)
    fig["eye"] = eye
    return fig


def notes(fig):
    """The plain-text lines that go with the figures."""
    return [
        f"latency: {fig['latency_symbols']} symbols from the timing plan (data delay {fig['data_delay_ps']:.1f} ps, "
        f"sampling instants at the phase clocks' crossings + {fig['aperture_ps']:.1f} ps); the best of an alignment "
        f"search would be {fig['latency_best_alignment_symbols']} (information only)",
        "eye: sub-eye heights at the slicers' sampling instant, margins from a scan around it; "
        "eye_best_offset_ps is information only",
        "energy: the slice's supplies over the compared symbols (clock receiver one eighth; not the other DQs' "
        "delay-line inputs, the logic's input replicas, the bench's TX clock and data buffers); outside the slice "
        "and printed apart: the forwarded clock's bench line driver (energy_fwd_clock_pj_per_bit, its 50 ohm, "
        "line and terminations) of which the receiver's terminations energy_fwd_clock_term_pj_per_bit",
    ]
