"""What the lane bench measures from its waveforms: decisions, errors, the CTLE-output eye, energy."""
import numpy as np

from measure import pam4, waveform
from lane.deck import UI, PHASES, THRESH, SUPPLIES, ENERGY_WEIGHT

ALIGN_WINDOW = 48     # symbols: longer than the lane's latency, shorter than PRBS7's period of 127


def current(w, supply):
    """Current delivered by supply vdd_<supply> (ngspice's branch current is into its + node: negated)."""
    for name in (f"i(vdd_{supply})", f"vdd_{supply}#branch"):
        if name in w:
            return -w[name]
    raise KeyError(f"no current of vdd_{supply} in the waveforms")


def received_symbols(w, vdd):
    """Sample q0..q23 at the rising edges of the demultiplexer's ck1g75: 8 symbols an edge, in time order."""
    t = w["time"]
    edges = waveform.crossings(t, w["v(rx_ck1g75)"], vdd / 2, "rise")
    edges = edges[edges < t[-1] - 1e-12]
    if len(edges) < 4:
        raise ValueError(f"ck1g75 of the demultiplexer rose {len(edges)} times: the receiver's clock is dead")
    q = np.array([waveform.sample(t, w[f"v(q{k})"], edges) > vdd / 2 for k in range(24)]).astype(int)
    levels = []
    bubbles = 0
    for j in range(len(edges)):
        th = q[:, j].reshape(8, 3)          # symbol m: q(3m) low, q(3m+1) mid, q(3m+2) high
        lv, b = pam4.decode_thermometer(th)
        levels.extend(lv)
        bubbles += b
    return np.array(levels), bubbles, edges


def compare(received, sent):
    lat, err, n = pam4.align(received, sent, ALIGN_WINDOW)
    return {"latency_symbols": lat, "symbol_errors": err, "symbols_checked": n}


def ctle_eye(w, vdd, sent, offsets=np.linspace(-UI / 2, UI / 2, 21)):
    """The CTLE's differential output at the slicers' sampling instants, and the eye's centre.

    The slicers sample on the rising edges of the four phase clocks; a StrongARM decides a few picoseconds after
    its clock crosses mid-swing, so the eye is also scanned over one UI around those crossings (offsets). At each
    offset every sample is decided against its own phase's three DAC thresholds and aligned with the sent levels;
    the sub-eye heights are taken over the compared samples, grouped by the level that was sent. The eye's centre
    is the offset where the worst sub-eye is highest.
    """
    t = w["time"]
    x_all = w["v(ctle_p)"] - w["v(ctle_n)"]
    inst, phase = [], []
    for p, ck in enumerate(PHASES):
        e = waveform.crossings(t, w[f"v(r{ck})"], vdd / 2, "rise")
        inst.extend(e)
        phase.extend([p] * len(e))
    order = np.argsort(inst)
    inst = np.array(inst)[order]
    phase = np.array(phase)[order]
    keep = (inst + offsets.min() > t[0]) & (inst + offsets.max() < t[-1])
    inst, phase = inst[keep], phase[keep]
    thr = np.zeros((4, 3))
    for p in range(4):
        for k, (tc, _) in enumerate(THRESH):
            d = w[f"v(xrx.r{p}{tc}p)"] - w[f"v(xrx.r{p}{tc}n)"]      # time average: the record is not uniform
            thr[p, k] = np.sum(0.5 * (d[1:] + d[:-1]) * np.diff(t)) / (t[-1] - t[0])
    start = ALIGN_WINDOW - 1
    scan = []
    for off in offsets:
        x = waveform.sample(t, x_all, inst + off)
        dec = (x[:, None] > thr[phase]).sum(axis=1)
        lat, err, n = pam4.align(dec, sent, ALIGN_WINDOW)
        labels = np.asarray(sent)[start - lat:start - lat + n]
        try:
            h = pam4.subeye_heights(x[start:start + n], labels)
        except ValueError:
            continue
        scan.append({"offset": off, "heights": h, "errors": err, "latency": lat, "samples": x[start:start + n],
                     "labels": labels, "instants": inst[start:start + n] + off, "phase": phase[start:start + n]})
    if not scan:
        raise ValueError("no sampling offset gave all four levels: the CTLE output carries no PAM4 eye")
    at_clock = min(scan, key=lambda r: abs(r["offset"]))
    centre = max(scan, key=lambda r: min(r["heights"]))
    return {"centre": centre, "at_clock": at_clock, "thresholds": thr, "scan": scan}


def energy(w, vdd, n_symbols):
    """Supply energy per bit over a steady window as long as n_symbols, ending one T3.5 before the run ends."""
    t = w["time"]
    t1 = t[-1] - 4 * UI
    t0 = t1 - n_symbols * UI
    out = {}
    total = 0.0
    for s in SUPPLIES:
        e = waveform.energy(t, np.full_like(t, vdd), current(w, s), t0, t1)
        out[s] = e / (2 * n_symbols)
        total += ENERGY_WEIGHT[s] * e
    out["total"] = total / (2 * n_symbols)
    return out
