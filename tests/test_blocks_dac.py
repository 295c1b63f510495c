"""blocks/dac.py (rx_refdac's thresholds and the noise of a threshold): the log's reading, the noise's integral on
a resistor-capacitor's known kT/C (by hand and through ngspice's .noise), and what must fail (a missing or repeated
code, a run whose cell is missing, a garbled spectrum, a band that ends before the roll-off)."""
import os

import numpy as np
import pytest

from blocks import common
from blocks import dac as D


def test_read_dac_log(tmp_path):
    lines = [f"dac {k} {(2 * k - 127) * 1e-3:.6g} {(2 * k - 127) * 1e-3:.6g} {(2 * k - 127) * 1.05e-3:.6g}"
             for k in range(128)]
    p = tmp_path / "dac.log"
    p.write_text("Circuit: x\n" + "\n".join(lines) + "\n")
    thr = D.read_dac_log(str(p))
    assert thr.shape == (3, 128)
    assert thr[0, 0] * 1e3 == pytest.approx(-127, abs=1e-6) and thr[2, 127] * 1e3 == pytest.approx(133.35, abs=1e-6)
    assert thr[1, 64] * 1e3 == pytest.approx(1.0, abs=1e-6) and thr[1, 63] * 1e3 == pytest.approx(-1.0, abs=1e-6)
    p.write_text("\n".join(lines[:64]) + "\n")                      # a 6-bit table (codes 0..63 only)
    with pytest.raises(D.MeasureError):
        D.read_dac_log(str(p))
    p.write_text("\n".join(lines + ["dac 128 0.2 0.2 0.2"]) + "\n")  # a code beyond 7 bits
    with pytest.raises(D.MeasureError):
        D.read_dac_log(str(p))
    p.write_text("\n".join(lines[:40] + lines[41:]) + "\n")          # code 40 missing
    with pytest.raises(D.MeasureError):
        D.read_dac_log(str(p))
    p.write_text("\n".join(lines + [lines[5]]) + "\n")              # code 5 twice
    with pytest.raises(D.MeasureError):
        D.read_dac_log(str(p))


def test_failed_run_raises(tmp_path):
    """A deck whose cell is missing: ngspice fails, and so does the measurement (needs ngspice, about 1 s)."""
    hdr = tmp_path / "hdr.sp"
    hdr.write_text(".param vdd=0.7 rscale=1 cscale=1 wload=1\n")
    net = tmp_path / "net.sp"
    net.write_text("* no cells\n")
    if not os.environ.get("PDK_ROOT"):
        with pytest.raises(common.SimError):
            D.measure_dac(str(hdr), str(net), str(tmp_path / "run"), 0.7)
        return
    with pytest.raises((common.SimError, D.MeasureError)):
        D.measure_dac(str(hdr), str(net), str(tmp_path / "run"), 0.7)


def test_deck_drives_seven_bits_a_threshold():
    """The deck's rx_refdac line carries 7 code pins a threshold (21) before its six outputs, and its loop runs
    over 128 codes."""
    deck = D.dac_deck("h.sp", "n.sp")
    line = next(x for x in deck.splitlines() if x.startswith("xdac "))
    w = line.split()
    assert w[-1] == "rx_refdac" and len(w) == 1 + 21 + 6 + 2 + 1
    assert w[1:8] == [f"c{b}" for b in range(7)] and w[8:15] == w[1:8]
    assert "while k < 128" in deck and "floor(k/64)" in deck and "floor(k/128)" in deck
    lines = deck.splitlines()
    assert lines.index("option noopiter") < lines.index("op")      # every operating point from gmin stepping on


def test_model_dac_table_must_have_128_codes():
    """model.params.validate: the trained 7-bit codes index a table of 128 thresholds; 64 fails."""
    import numpy as np
    from model import params as pm
    from model import synthetic
    p = synthetic.params()
    assert np.asarray(p["dac"]["thr_v"]).shape == (4, 3, 128)
    pm.validate(p)
    p["dac"]["thr_v"] = np.zeros((4, 3, 64))
    with pytest.raises(pm.ParamsError, match="128"):
        pm.validate(p)


def test_cell_has_seven_bits_a_threshold():
    """cells/rx_refdac.sp: the ports in the blocks page's order (cl0..cl6, cm0..cm6, ch0..ch6, the three pairs,
    vdd vss); each threshold part has 28 transistors (two inverters a bit) and a 7-leg R-2R ladder on each side."""
    from lane.make_parents import subckt_ports
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    text = open(os.path.join(root, "cells", "rx_refdac.sp")).read()
    want = ([f"c{t}{k}" for t in "lmh" for k in range(7)] + ["rlp", "rln", "rmp", "rmn", "rhp", "rhn", "vdd", "vss"])
    assert subckt_ports(text, "rx_refdac") == want
    assert subckt_ports(text, "rx_refdac_thr") == [f"c{k}" for k in range(7)] + ["p", "n", "vdd", "vss"]
    part = text.split(".subckt rx_refdac_thr", 1)[1].split(".ends", 1)[0]
    lines = [x.split() for x in part.splitlines() if x.strip() and not x.startswith("*")]
    assert sum(1 for w in lines if w[0].upper().startswith("N")) == 28
    for s in "pn":
        legs = [w for w in lines if w[0].lower().startswith(f"rl{s}")]
        assert sorted(w[0].lower() for w in legs) == [f"rl{s}{k}" for k in range(7)]
        assert all("asej=" in " ".join(w) for w in lines if w[0].upper().startswith("N"))


# ---- the noise of a threshold (blocks/dac.py noise_deck, noise_integral, measure_noise) ------------------------
KT25 = 1.380649e-23 * 298.15


def rc_density(f, r, c, temp_k=298.15):
    """One-sided output noise density (V / sqrt(Hz)) of a resistor r across a capacitor c."""
    return np.sqrt(4 * 1.380649e-23 * temp_k * r / (1 + (2 * np.pi * f * r * c) ** 2))


def test_noise_integral_of_a_resistor_capacitor_is_kt_over_c():
    """60.6 kohm on 12.6 fF (a DAC output, pole 208 MHz): the band 1 kHz .. 100 GHz holds kT/C to 0.2 %; two such
    outputs in difference give sqrt(2 kT / C) = 0.808 mV (a density read as two-sided, or an rms not rooted, is off
    by 2 or far more)."""
    f = np.logspace(3, 11, 8 * D.NOISE_POINTS_PER_DECADE + 1)
    a = rc_density(f, 60.6e3, 12.6e-15)
    rms, dec = D.noise_integral(f, a)
    want = np.sqrt(KT25 / 12.6e-15)
    assert rms == pytest.approx(want, rel=0.003)
    rms2, _ = D.noise_integral(f, np.sqrt(2) * a)
    assert 1e3 * rms2 == pytest.approx(0.808, abs=0.003)
    vals = list(dec.values())
    assert list(dec) == [1e3 * 10 ** k for k in range(9)] and vals[0] == 0.0
    assert np.all(np.diff(vals) >= 0) and vals[-1] == pytest.approx(rms, rel=1e-9)
    # by 1 MHz (below the pole) only the white floor: sqrt(4 k T R f)
    assert dec[1e6] == pytest.approx(np.sqrt(4 * KT25 * 60.6e3 * (1e6 - 1e3)), rel=0.01)


def test_noise_integral_refuses_a_band_that_ends_before_the_roll_off_or_a_short_spectrum():
    f = np.logspace(3, 11, 161)
    with pytest.raises(D.MeasureError, match="last decade"):
        D.noise_integral(f, rc_density(f, 60.6e3, 0.1e-15))         # pole at 26 GHz: not rolled off by 100 GHz
    with pytest.raises(D.MeasureError, match="does not span"):
        D.noise_integral(f[:120], rc_density(f[:120], 60.6e3, 12.6e-15))


def test_kt_over_c_through_ngspice_noise(tmp_path):
    """ngspice's .noise of 100 kohm on 10 fF at 25 C, written and read as noise_deck's spectra are: 0.643 mV (needs
    ngspice, no device models; under a second)."""
    d = tmp_path / "rc"
    d.mkdir()
    (d / ".spiceinit").write_text("set num_threads=1\n")
    (d / "rc.sp").write_text("* rc\n.temp 25\nV1 a 0 dc 0 ac 1\nR1 a b 100k\nC1 b 0 10f\n.control\n"
                             f"noise v(b) v1 dec {D.NOISE_POINTS_PER_DECADE} 1e3 1e11\nsetplot previous\n"
                             "wrdata spec.txt onoise_spectrum\n.endc\n.end\n")
    common.run_ngspice(str(d), str(d / "rc.sp"), str(d / "rc.log"))
    f, a = D.read_spectrum(str(d / "spec.txt"))
    rms, _ = D.noise_integral(f, a)
    assert 1e3 * rms == pytest.approx(1e3 * np.sqrt(KT25 / 10e-15), rel=0.005)     # 0.643 mV


def test_noise_spectrum_and_log_must_be_whole(tmp_path):
    p = tmp_path / "s.txt"
    p.write_text("1e3 1e-8\n1e4 1e-8\n")
    with pytest.raises(D.MeasureError, match="not a noise spectrum"):
        D.read_spectrum(str(p))
    with pytest.raises(D.MeasureError, match="no noise spectrum"):
        D.read_spectrum(str(tmp_path / "none.txt"))
    log = tmp_path / "n.log"
    log.write_text("dacnoise 0 -0.21\ndacnoise 64 0.0017\n")
    with pytest.raises(D.MeasureError, match="want"):
        D.read_noise_log(str(log), (0, 64, 127))                      # code 127 missing
    log.write_text("dacnoise 0 -0.21\ndacnoise 64 0.0017\ndacnoise 64 0.0017\ndacnoise 127 0.21\n")
    with pytest.raises(D.MeasureError, match="twice"):
        D.read_noise_log(str(log), (0, 64, 127))
    log.write_text("dacnoise 0 -0.21\ndacnoise 64 0.0017\ndacnoise 127 0.21\n")
    assert D.read_noise_log(str(log), (0, 64, 127)) == {0: -0.21, 64: 0.0017, 127: 0.21}


def test_noise_deck_runs_one_noise_a_code_without_klu():
    deck = D.noise_deck("h.sp", "n.sp", "/r/dac_noise")
    lines = deck.splitlines()
    assert D.NOISE_CODES == (0, 64, 127)
    assert sum(1 for x in lines if x.startswith("noise v(rmp, rmn) vdd dec 20 1000 1e+11")) == len(D.NOISE_CODES)
    assert [x for x in lines if x.startswith("wrdata")] == [f"wrdata /r/dac_noise_{k}.txt onoise_spectrum"
                                                             for k in D.NOISE_CODES]
    assert "klu" not in deck.lower() and "Vdd vdd 0 {vdd} ac 1" in lines
    # each code's bits from the first operating point's plot (a noise run leaves its own plots current)
    assert lines.count("setplot $p0") == len(D.NOISE_CODES)
    i = lines.index('echo "dacnoise 127 $&tm"')
    assert all(f"let vb = 1*vdv" == lines[j] for j in range(i - 16, i - 2, 2))


def test_measure_noise_takes_the_largest_code_and_checks_the_code(monkeypatch, tmp_path):
    """measure_noise on written spectra: the largest code's rms is the part's; an operating point that is not the
    table's threshold at that code fails."""
    f = np.logspace(3, 11, 161)
    thr = np.zeros((3, 128))
    thr[1, [0, 64, 127]] = [-0.21, 0.0017, 0.21]

    def run(d, name, text, scale={0: 1.0, 64: 1.01, 127: 0.99}, ops=(-0.21, 0.0017, 0.21)):
        for k, s in scale.items():
            np.savetxt(os.path.join(d, f"dac_noise_{k}.txt"),
                       np.column_stack((f, s * np.sqrt(2) * rc_density(f, 60.6e3, 12.6e-15))))
        with open(os.path.join(d, "dac_noise.log"), "w") as fh:
            fh.write("".join(f"dacnoise {k} {v}\n" for k, v in zip((0, 64, 127), ops)))
        return 0.5
    monkeypatch.setattr(D, "_run", run)
    out = D.measure_noise("h", "n", str(tmp_path), thr)
    assert 1e3 * out["vn_rms_v"] == pytest.approx(1.01 * 0.808, abs=0.004) and out["vn_mid_code"] == 64
    assert out["vn_code_rms_v"]["64"] == out["vn_rms_v"] and out["cpu_s"] == 0.5
    monkeypatch.setattr(D, "_run", lambda d, n, t: run(d, n, t, ops=(-0.21, 0.0050, 0.21)))
    with pytest.raises(D.MeasureError, match="code 64"):
        D.measure_noise("h", "n", str(tmp_path), thr)
