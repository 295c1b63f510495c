"""The lane's references' start (lane/deck.py): rx_refdac's output time constant read from the netlist, the start-up
stage's kickback offsets on waveforms with a known answer, and its deck; garbled inputs fail."""
import math

import numpy as np
import pytest

from lane import deck

ROOT = deck.os.path.dirname(deck.os.path.dirname(deck.os.path.abspath(deck.__file__)))


def header(tmp_path, rscale=1.0, cscale=1.0, wload=1.0):
    h = tmp_path / "header.spice"
    h.write_text(f"* corner\n.temp 25\n.param vdd=0.7\n.param rscale={rscale}\n.param cscale={cscale}\n"
                 f".param wload={wload}\n")
    return str(h)


# a two-bit R-2R threshold part: seen from p, 2R || (R + 2R || 2R) = R, in parallel with Ra; Co on p, a wire on the
# parent's output net
TOY = """* toy
.subckt rx_refdac_thr c0 c1 p n vdd vss
Nia0 c0b c0 vdd vdd pmos_slvt l=20n nfin=4
Nib0 c0b c0 vss vss nmos_slvt l=20n nfin=4
Nia1 c1b c1 vdd vdd pmos_slvt l=20n nfin=4
Nib1 c1b c1 vss vss nmos_slvt l=20n nfin=4
Rt p0 vss {200k*rscale}
Rl0 c0b p0 {200k*rscale}
Rs0 p0 p {100k*rscale}
Rl1 c1b p {200k*rscale}
Ra p vss {RA*rscale}
Rb p vdd {1meg*rscale}
Cop p vss {10f*cscale}
Con n vss {10f*cscale}
Rn n vss 1k
Cw1 p0 vss {0.15f*wload}
.ends
.subckt rx_refdac cl0 cl1 cm0 cm1 ch0 ch1 rlp rln rmp rmn rhp rhn vdd vss
Xlo cl0 cl1 rlp rln vdd vss rx_refdac_thr
Xmid cm0 cm1 rmp rmn vdd vss rx_refdac_thr
Xhi ch0 ch1 rhp rhn vdd vss rx_refdac_thr
Cw3 rmp vss {1f*wload}
Cw4 rmn vss {1f*wload}
.ends
"""


def toy(tmp_path, ra="100k", text=TOY):
    n = tmp_path / "cells.spice"
    n.write_text(text.replace("RA", ra))
    return str(n)


def par(*r):
    return 1 / sum(1 / x for x in r)


def test_spice_values():
    assert deck.spice_value("400k", {}) == pytest.approx(4e5, rel=1e-12)
    assert deck.spice_value("1meg", {}) == pytest.approx(1e6, rel=1e-12)
    assert deck.spice_value("{82f*cscale}", {"cscale": 1.15}) == pytest.approx(94.3e-15, rel=1e-9)
    assert deck.spice_value("{82f*cscale+0.15f*wload}", {"cscale": 0.5, "wload": 2}) == pytest.approx(41.3e-15,
                                                                                                        rel=1e-9)
    assert deck.spice_value("1.5e-3", {}) == pytest.approx(1.5e-3, rel=1e-12)


@pytest.mark.parametrize("bad", ["{82f*xscale}", "abc", "{__import__('os')}", "{1/0}", "{82f*}", "[1]"])
def test_spice_value_garbled_fails(bad):
    with pytest.raises(ValueError):
        deck.spice_value(bad, {"cscale": 1.0})


def test_output_tau_known_answer(tmp_path):
    r, c, tau = deck.dac_output_tau(header(tmp_path), toy(tmp_path))
    want_r = par(100e3, 100e3, 1e6)                       # R-2R's R, Ra and Rb
    assert r == pytest.approx(want_r, rel=1e-9)
    assert c == pytest.approx(11e-15, rel=1e-9)           # Co and the parent's wire on rmp
    assert tau == pytest.approx(want_r * 11e-15, rel=1e-9)
    # the corner's spread: R with rscale, Co with cscale, the wire with wload
    r2, c2, _ = deck.dac_output_tau(header(tmp_path, rscale=2.0, cscale=0.5, wload=3.0), toy(tmp_path))
    assert r2 == pytest.approx(2 * want_r, rel=1e-9)
    assert c2 == pytest.approx(5e-15 + 3e-15, rel=1e-9)
    # a lower Ra halves it where it dominates
    r3, _, _ = deck.dac_output_tau(header(tmp_path), toy(tmp_path, ra="1k"))
    assert r3 == pytest.approx(par(100e3, 1e3, 1e6), rel=1e-9)


def test_output_tau_of_the_cell(tmp_path):
    # cells/rx_refdac.sp at tt: R = 200k || 66.6k || 525k = 45.62 kohm, C = 82 fF and the output's 0.15 fF wire
    r, c, tau = deck.dac_output_tau(header(tmp_path), deck.os.path.join(ROOT, "cells", "rx_refdac.sp"))
    assert r == pytest.approx(par(200e3, 66.6e3, 525e3), rel=1e-3)
    assert c == pytest.approx(82.15e-15, rel=1e-3)
    assert 3.5e-9 < tau < 4.0e-9


@pytest.mark.parametrize("change", [("Xmid", "Xmiddle"), (".subckt rx_refdac_thr", ".subckt other_thr"),
                                    ("{100k*rscale}", "{100k*qscale}"), ("Rb p vdd", "Rb q r"),
                                    ("c1 p n vdd vss\n", "c1 p vdd vss\n")])
def test_output_tau_garbled_fails(tmp_path, change):
    text = TOY.replace(*change)
    assert text != TOY
    with pytest.raises(ValueError):
        deck.dac_output_tau(header(tmp_path), toy(tmp_path, text=text))


def test_output_tau_needs_the_corner_params(tmp_path):
    h = tmp_path / "h.spice"
    h.write_text(".param vdd=0.7\n.param cscale=1\n.param wload=1\n")
    with pytest.raises(ValueError):
        deck.dac_output_tau(str(h), toy(tmp_path))


def kick_waves(amps, tau, t_stop=deck.KICK_T_STOP, base=0.1, settle=60e-12):
    """Each DAC node: base + a kickback that builds within about 0.4 ns and then relaxes with tau, amps[node] the
    offset that it has at t = 0 when carried back (the answer that kick_offsets must give)."""
    t = np.arange(0, t_stop + 0.5e-12, 1e-12)
    w, ic = {"time": t}, {}
    for j, n in enumerate(deck.DAC_NODES):
        a = amps[j % len(amps)]
        w[n] = base + a * np.exp(-t / tau) * (1 - np.exp(-t / settle))
        ic[n[2:-1]] = base
    return w, ic


@pytest.mark.parametrize("amps", [(1.5e-3, -0.7e-3), (-0.7e-3, 1.5e-3)])
def test_kick_offsets_known_answer(amps):
    tau = 5e-9
    w, ic = kick_waves(amps, tau)
    k = deck.kick_offsets(w, ic, tau)
    assert sorted(k) == sorted(n[2:-1] for n in deck.DAC_NODES)
    for j, n in enumerate(deck.DAC_NODES):
        assert k[n[2:-1]] == pytest.approx(amps[j % 2], rel=2e-3)     # the window's average of an exponential
    # the lane then starts at ic - k: the node's offset from its settled value is gone after the kickback
    t = w["time"]
    n = deck.DAC_NODES[0]
    after = (w[n] - ic[n[2:-1]]) - k[n[2:-1]] * np.exp(-t / tau)
    assert np.max(np.abs(after[t > 0.5e-9])) < 5e-6


def test_kick_offsets_take_the_time_constant():
    # the same record read with half the time constant carries the offset back by more: exp(t_m / tau) in both
    tau = 5e-9
    w, ic = kick_waves((1e-3,), tau)
    k1 = deck.kick_offsets(w, ic, tau)[deck.DAC_NODES[3][2:-1]]
    k2 = deck.kick_offsets(w, ic, tau / 2)[deck.DAC_NODES[3][2:-1]]
    t_m = deck.KICK_T_STOP - deck.T175 / 2
    assert k2 / k1 == pytest.approx(math.exp(t_m / tau), rel=1e-6)


def test_kick_offsets_garbled_fail():
    tau = 5e-9
    w, ic = kick_waves((1e-3,), tau)
    n = deck.DAC_NODES[5]
    with pytest.raises(ValueError):                      # a node missing from the waveforms
        deck.kick_offsets({k: v for k, v in w.items() if k != n}, ic, tau)
    with pytest.raises(ValueError):                      # a node missing from the start
        deck.kick_offsets(w, {k: v for k, v in ic.items() if k != n[2:-1]}, tau)
    with pytest.raises(ValueError):                      # a record cut before the stage's end
        m = w["time"] < 1.2e-9
        deck.kick_offsets({k: v[m] for k, v in w.items()}, ic, tau)
    for bad in (0.0, -5e-9, float("nan")):
        with pytest.raises(ValueError):
            deck.kick_offsets(w, ic, bad)
    with pytest.raises(ValueError):                      # no kickback moves a node by 20 mV
        w2, ic2 = kick_waves((20e-3,), tau)
        deck.kick_offsets(w2, ic2, tau)
    w3 = dict(w)
    w3[n] = w[n].copy()
    w3[n][-5] = np.nan
    with pytest.raises(ValueError):
        deck.kick_offsets(w3, ic, tau)


def test_kick_deck():
    p = deck.Plan(4)
    c = deck.check_codes({"driver": {b: 16 for b in deck.BRANCHES}, "dac": [[30, 64, 98]] * 4,
                          "trim": [[32, 32, 32]] * 4, "delay": 20,
                          "aperture_s": 10e-12, "term_trim": 9}, True)
    b = {"fwd_clock_phase_ps": 0.0}
    ic = {"xrx.r0lp": 0.1, "ctle_p": 0.2}
    text, vecs = deck.build_kick(p, c, b, ROOT, "h.sp", "n.sp", "kick.txt", ic)
    assert vecs == deck.DAC_NODES
    assert f"tran 1p {deck.KICK_T_STOP:.6e} 0 2p uic" in text
    assert "v(xrx.r0lp)=0.1" in text and "wrdata kick.txt " + " ".join(deck.DAC_NODES) in text
    assert "xtx " in text and "xrx " in text and "xck " in text      # the lane's own circuit
