"""The measurement helpers that the lane's figures use: eye margins, window means, edge picking, symbol errors
with bubbles, and the data's delay from a correlation."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import eye, pam4, prbs, waveform   # noqa: E402

UI = 1 / 14e9


def _triangles(widths, centre=0.0, off=np.arange(-60, 61) * 1e-12):
    """Sub-eye j open (height > 0) from centre - widths[j]/2 to centre + widths[j]/2, peak 10 mV."""
    h = np.array([[0.01 * (1 - abs(o - centre) / (wj / 2)) for wj in widths] for o in off])
    return off, h


@pytest.mark.parametrize("widths", [(40e-12, 30e-12, 50e-12), (50e-12, 30e-12, 40e-12)])
@pytest.mark.parametrize("centre", [+6e-12, -6e-12])
def test_margins_known_answer(widths, centre):
    off, h = _triangles(widths, centre)
    left, right = eye.margins(off, h)
    for j, wj in enumerate(widths):
        assert left[j] == pytest.approx(wj / 2 - centre, abs=1e-14)     # open further right when the eye is late
        assert right[j] == pytest.approx(wj / 2 + centre, abs=1e-14)
    assert int(np.argmin([a + b for a, b in zip(left, right)])) == 1


def test_margins_closed_at_the_instant_and_unfinished_scan():
    off, h = _triangles((40e-12, 30e-12, 50e-12), centre=18e-12)   # sub-eye 1 closed at 0 (15 ps half-width)
    left, right = eye.margins(off, h)
    assert left[1] == 0 and right[1] == 0
    assert left[0] == pytest.approx(2e-12, abs=1e-14) and right[0] == pytest.approx(38e-12, abs=1e-14)
    off, h = _triangles((400e-12, 30e-12, 50e-12))                  # still open at the scan's ends
    with pytest.raises(ValueError, match="still open"):
        eye.margins(off, h)


@pytest.mark.parametrize("bad", ["no zero", "shape", "nan", "falling"])
def test_margins_garbled_inputs(bad):
    off, h = _triangles((40e-12, 30e-12, 50e-12))
    if bad == "no zero":
        off = off + 0.5e-12
    elif bad == "shape":
        h = h[:, :2]
    elif bad == "nan":
        h[3, 1] = np.nan
    else:
        off = off[::-1]
    with pytest.raises(ValueError):
        eye.margins(off, h)


def test_window_mean_on_an_uneven_grid():
    t = np.concatenate((np.linspace(0, 1e-9, 11), np.linspace(1.001e-9, 2e-9, 1000)))
    v = t / 2e-9                                      # a ramp 0 .. 1
    assert waveform.mean(t, v, 0.5e-9, 1.5e-9) == pytest.approx(0.5, rel=1e-9)
    assert waveform.mean(t, v, 0.0, 0.5e-9) == pytest.approx(0.125, rel=1e-9)
    with pytest.raises(ValueError):
        waveform.mean(t, v, 1.5e-9, 2.5e-9)


def test_nearest_edge():
    e = np.array([1e-9, 2e-9, 3e-9])
    assert waveform.nearest(e, 2.2e-9, 0.3e-9) == 2e-9
    with pytest.raises(ValueError):
        waveform.nearest(e, 2.5e-9, 0.3e-9)
    with pytest.raises(ValueError):
        waveform.nearest(np.array([]), 1e-9, 1e-9)


def test_symbol_errors_count_bubbles():
    rec = np.array([0, 1, 2, 3, 1])
    assert pam4.symbol_errors(rec, [0, 0, 0, 0, 0], [0, 1, 2, 3, 1]) == 0
    assert pam4.symbol_errors(rec, [0, 0, 0, 0, 1], [0, 1, 2, 3, 1]) == 1    # right count, not a thermometer
    assert pam4.symbol_errors(rec, [0, 1, 0, 0, 1], [0, 1, 2, 2, 1]) == 3
    with pytest.raises(ValueError):
        pam4.symbol_errors(rec, [0, 0, 0, 0], [0, 1, 2, 3, 1])
    # a swapped low/high slot: (1, 0, 0) -> (0, 0, 1) decodes to the same count but is a bubble
    lv, b = pam4.decode_thermometer([[1, 0, 0], [0, 0, 1]])
    assert list(lv) == [1, 1] and b == 1


@pytest.mark.parametrize("d", [150e-12, 300e-12])
def test_data_delay_known_answer(d):
    _, _, s = prbs.prbs7_symbols(150, 0x7F)
    t = np.arange(0, 160 * UI, 0.5e-12)
    cursors = 1e-9 + UI * np.arange(150) + d
    x = np.interp(t, cursors, np.asarray(s, float) - 1.5, left=0, right=0)
    tau, r = pam4.data_delay(t, x, 1e-9 + 10 * UI, s[10:130], np.arange(0, 8 * UI, 1e-12))
    assert tau == pytest.approx(d, abs=1e-12) and r > 0.99
    with pytest.raises(ValueError, match="does not carry"):
        pam4.data_delay(t, np.sin(t * 1e9), 1e-9 + 10 * UI, s[10:130], np.arange(0, 8 * UI, 1e-12))
    with pytest.raises(ValueError):                                  # samples past the record's end
        pam4.data_delay(t, x, 1e-9 + 10 * UI, s[10:130], np.arange(0, 40 * UI, 1e-12))
