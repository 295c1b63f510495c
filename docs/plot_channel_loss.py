#!/usr/bin/env python3
"""Plot |S21| of channel_dq (channel/channel.sp) from an ngspice .ac run: docs/channel-loss.png.

The run: a 1 V source behind 50 ohm, channel_dq, 50 ohm load; S21 = 2 V(far) / V(src); 0.1 to 20 GHz in
10 MHz steps, at cscale = 1 (and 0.85, 1.15 for the pad capacitance's spread).
Run:  python docs/plot_channel_loss.py
"""

import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from channel import analysis as an  # noqa: E402

F_START, F_STOP, DF = 0.1e9, 20e9, 10e6
N_POINTS = int(round((F_STOP - F_START) / DF)) + 1
F_MARK = 7e9
OUT = ROOT / "docs" / "channel-loss.png"


def ac_s21(folder, cscale):
    body = ["Vs src 0 dc 0 ac 1", "Rs src near 50", "Xdq near far channel_dq", "Rl far 0 50"]
    deck = an.channel_deck(f"channel_dq .ac, cscale = {cscale:g}", body,
                           [f"ac lin {N_POINTS} {F_START:g} {F_STOP:g}", "wrdata ac.txt v(far) v(src)"], cscale)
    an.run_ngspice(deck, folder, "ac", include=[an.CHANNEL_SP])
    f, (vf, vs) = an.read_ac(Path(folder) / "ac.txt", 2)
    an.check_span(f, F_START, F_STOP, N_POINTS, what="channel .ac")
    return f, an.s21_from_nodes(vf, vs)


def main():
    curves = {}
    for cscale in (1.0, 0.85, 1.15):
        with tempfile.TemporaryDirectory(prefix="channel_loss_") as folder:
            curves[cscale] = ac_s21(folder, cscale)
    f, s21 = curves[1.0]
    i7 = int(np.argmin(np.abs(f - F_MARK)))
    loss7 = an.db(s21[i7])

    fig, ax = plt.subplots(figsize=(7.0, 4.2), dpi=100)
    for cscale, style in ((0.85, ":"), (1.15, "--")):
        fc, sc = curves[cscale]
        ax.plot(fc / 1e9, an.db(sc), style, color="0.45", lw=1.0,
                label=f"cscale = {cscale:g} (pads {200 * cscale:g} fF): {an.db(sc[i7]):.2f} dB at 7 GHz")
    ax.plot(f / 1e9, an.db(s21), color="C0", lw=1.8, label="cscale = 1 (pads 200 fF)")
    ax.axvline(F_MARK / 1e9, color="C3", lw=0.8)
    ax.plot([F_MARK / 1e9], [loss7], "o", color="C3")
    ax.annotate(f"{loss7:.2f} dB at 7 GHz", (F_MARK / 1e9, loss7), xytext=(8.0, loss7 + 3.0), color="C3",
                arrowprops=dict(arrowstyle="-", color="C3", lw=0.8))
    for fx in (1e9, 3.5e9, 14e9):
        i = int(np.argmin(np.abs(f - fx)))
        ax.plot([f[i] / 1e9], [an.db(s21[i])], ".", color="C0")
        ax.annotate(f"{an.db(s21[i]):.2f}", (f[i] / 1e9, an.db(s21[i])), xytext=(4, 4), textcoords="offset points",
                    fontsize=8, color="C0")
    ax.set_xlim(0, F_STOP / 1e9)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|S21| (dB), 50 ohm ports")
    ax.grid(True, lw=0.4, alpha=0.6)
    ax.legend(fontsize=8, loc="lower left")
    ax.set_title("channel_dq |S21|: ngspice .ac of channel/channel.sp, made by docs/plot_channel_loss.py",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT, dpi=100)
    print(f"wrote {OUT}: |S21| = {loss7:.3f} dB at {f[i7] / 1e9:g} GHz (cscale = 1); "
          + ", ".join(f"{an.db(curves[c][1][i7]):.3f} dB at cscale = {c:g}" for c in (0.85, 1.15)))


if __name__ == "__main__":
    main()
