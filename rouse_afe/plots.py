# ------------------------------------------------------------------
# plots.py -- datasheet curves from a finished sign-off run
# ------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from rouse_afe.raw import plot_holding

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
STYLE   = {"figsize": (6.0, 3.6), "dpi": 110}


def vectors(path, *names):
    plot = plot_holding(path, *names)
    return [plot.vector(name) for name in names]


def note(axes, text):
    axes.text(0.99, 0.02, text, transform=axes.transAxes, ha="right", va="bottom",
              fontsize=7, color="0.4")


# ------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------

def gain_curves(run, target):
    figure, axes = plt.subplots(**STYLE)
    for corner in CORNERS:
        freq, out, ep, en = vectors(run / "ac" / corner / "ac.raw",
                                    "frequency", "v(out)", "v(ep)", "v(en)")
        axes.semilogx(np.real(freq), 20 * np.log10(np.abs(out / (ep - en))), label=corner)
    axes.set(xlabel="Frequency (Hz)", ylabel="Gain (dB)", ylim=(0, 45))
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower center")
    note(axes, "extracted core, ac bench, every corner")
    figure.tight_layout()
    figure.savefig(target)


def noise_curve(run, target):
    figure, axes = plt.subplots(**STYLE)
    freq, density = vectors(run / "noise" / "tt" / "noise.raw", "frequency", "onoise_spectrum")
    freq_ac, out, ep, en = vectors(run / "noise" / "tt" / "gain.raw",
                                   "frequency", "v(out)", "v(ep)", "v(en)")
    gain = np.interp(40.0, np.real(freq_ac), np.abs(out / (ep - en)))
    axes.loglog(np.real(freq), 1e9 * np.real(density) / gain)
    axes.set(xlabel="Frequency (Hz)", ylabel="Input noise (nV/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    note(axes, "extracted core, noise bench, tt, output density over the 40 Hz gain")
    figure.tight_layout()
    figure.savefig(target)


def startup_curve(run, target):
    figure, axes = plt.subplots(**STYLE)
    time, out, vcm, vp = vectors(run / "startup" / "ss_cold" / "startup.raw",
                                 "time", "v(out)", "v(vcm)", "v(vp)")
    shown = time > 0
    axes.semilogx(time[shown], out[shown], label="out")
    axes.semilogx(time[shown], vp[shown], label="vp")
    axes.semilogx(time[shown], vcm[shown], label="vcm", linestyle=":")
    axes.axvline(0.5, color="0.6", linewidth=0.8)
    axes.set(xlabel="Time (s)", ylabel="Voltage (V)", xlim=(1e-5, time[-1]))
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    note(axes, "extracted core, startup bench, ss_cold, settle falls at 0.5 s")
    figure.tight_layout()
    figure.savefig(target)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    run = Path(argv[0] if argv else "build/signoff/channel/spec")
    folder = Path(argv[1] if len(argv) > 1 else "doc/img")
    folder.mkdir(parents=True, exist_ok=True)
    gain_curves(run, folder / "gain.png")
    noise_curve(run, folder / "noise.png")
    startup_curve(run, folder / "startup.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
