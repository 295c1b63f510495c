"""A synthetic lane record with a known answer, built the way the lane's timing plan says the transistors behave
(docs/interfaces.md, lane/analyse.py): symbol k launched at deck.TX_LAUNCH0 + k UI reaches the CTLE output with its
main cursor D later; the CTLE output is linear between cursors (each symbol's cursor a triangle of half-width
1 UI), so sub-eye j closes at f_j = g_j / (g_j + (a3 - a0)) UI on either side of the cursor (g_j the gap between
levels j and j+1); the phase clocks rise so that the sampling instants (crossing + aperture) lie `c` after a
cursor; ck1g75 toggles 62 ps after each ck180 rising edge once the reset is released; the slicers decide at the
sampling instants against constant thresholds; after each ck1g75 rising edge e, q0..q11 carry the pass captured
on the falling edge before it and q12..q23 the pass captured on e, each pass being the decisions of the ck0
edge 6 UI before that edge's ck180 edge and of the three phases after it. It records which sent symbol each
received symbol decided, so the latency is known."""
import numpy as np

from lane import deck
from measure import prbs

UI = deck.UI
VDD = 0.7


def lane_waves(levels_mv=(-120, -40, 45, 130), c=0.0, d=3.6 * UI, aperture=15e-12, nsym=280, dt=1e-12,
               thr_mv=(-80.0, 0.0, 85.0), t_end=21.56e-9, first_symbol=0):
    """(waveforms, levels sent, {received index: sent index}) of a run that sends nsym symbols of the PRBS7 stream
    from stream symbol first_symbol on (lane/deck.py Plan's segments), from t = 0 as a run from symbol 0 would."""
    _, _, stream = prbs.prbs7_symbols(first_symbol + nsym, 0x7F)
    sent = np.asarray(stream[first_symbol:])
    t = np.arange(0.0, t_end, dt)
    a = 1e-3 * np.asarray(levels_mv, dtype=float)
    cursors = deck.TX_LAUNCH0 + np.arange(nsym) * UI + d
    x = np.interp(t, cursors, a[sent], left=0.0, right=0.0)
    w = {"time": t, "v(ctle_p)": 0.14 + x / 2, "v(ctle_n)": 0.14 - x / 2}
    # phase clocks: ck0 rising crossings at tc0 + 4 n UI, so that crossing + aperture = a cursor + c
    tc0 = (cursors[0] + c - aperture) % (4 * UI)
    edges = []
    for p, ck in enumerate(deck.PHASES):
        w[f"v(r{ck})"] = VDD / 2 * (1 + np.sin(2 * np.pi * (t - tc0 - p * UI) / (4 * UI)))
        e = tc0 + p * UI + 4 * UI * np.arange(int(t_end / (4 * UI)) + 1)
        edges.append(e[e < t_end - dt])
    # slicer decisions at every phase crossing: what they saw, and which symbol that was
    def decide(ts):
        xs = np.interp(ts + aperture, t, x)
        bits = (xs[:, None] > 1e-3 * np.asarray(thr_mv)[None, :]).astype(int)
        k = np.rint((ts + aperture - cursors[0]) / UI).astype(int)
        return bits, k
    # ck1g75: toggles 62 ps after each ck180 crossing from the sixth on (the reset's release)
    tog = edges[2][5:] + 62e-12
    ck = np.zeros_like(t)
    for i, te in enumerate(tog):
        ck = np.where(t >= te, VDD * ((i + 1) % 2), ck)
    w["v(rx_ck1g75)"] = ck
    rises, falls = tog[0::2], tog[1::2]

    def pass_at(edge):
        c180 = edges[2][edges[2] < edge][-1]
        ts = c180 - 6 * UI + UI * np.arange(4)
        return decide(ts)
    q = np.zeros((24, t.size))
    expected = []                       # (received index, sent index) of every slot of every read
    for j, e in enumerate(rises):
        f = falls[falls < e]
        slots_bits = np.zeros((8, 3), dtype=int)
        slots_k = np.full(8, -1)
        if f.size and f[-1] > e - 8 * UI and f[-1] - 6 * UI - 2 * UI > tc0:
            slots_bits[:4], slots_k[:4] = pass_at(f[-1])
        slots_bits[4:], slots_k[4:] = pass_at(e)
        after = t >= e + 42e-12
        for m in range(8):
            for th in range(3):
                q[3 * m + th] = np.where(after, VDD * slots_bits[m, th], q[3 * m + th])
            expected.append((8 * j + m, slots_k[m]))
    for k in range(24):
        w[f"v(q{k})"] = q[k]
    for p in range(4):
        for (tc, _), th in zip(deck.THRESH, thr_mv):
            w[f"v(xrx.r{p}{tc}p)"] = np.full_like(t, 0.14 + 1e-3 * th / 2)
            w[f"v(xrx.r{p}{tc}n)"] = np.full_like(t, 0.14 - 1e-3 * th / 2)
    w["v(xrx.vref)"] = np.full_like(t, 0.175)
    w["v(ibias)"] = np.full_like(t, 0.446)
    w["v(xrx.xctle.gr)"] = np.full_like(t, 0.225)
    for s in deck.SUPPLIES:
        w[f"i(vdd_{s})"] = np.full_like(t, -1e-3)
    for leg in "pn":
        w[f"v(f{leg}_s)"] = np.full_like(t, 0.7)
        w[f"v(f{leg}_near)"] = np.full_like(t, 0.35)
        w[f"v(f{leg}_far)"] = np.full_like(t, 0.35)
    w["i(vtp)"] = np.full_like(t, 7e-3)
    w["i(vtn)"] = np.full_like(t, 7e-3)
    exp = {r: k for r, k in expected}
    return w, sent, exp
