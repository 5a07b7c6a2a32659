# ------------------------------------------------------------------
# plots.py -- datasheet curves from a finished sign-off run
# ------------------------------------------------------------------

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from rouse_afe import measure, post
from rouse_afe.raw import vectors

CORNERS    = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
STYLE      = {"figsize": (6.0, 3.6), "dpi": 110}
THD_FREQ   = 10.0                     # Hz, as the thd bench's post step
THD_CYCLES = 4
HARMONICS  = 10


def core_netlist(*folders):
    """Which afe_core the runs in `folders` simulated, from their cell files."""
    kinds = set()
    for folder in folders:
        text = (folder / "cells.spice").read_text(errors="replace")
        extracted = re.search(r"^\* afe_core, extracted", text, re.MULTILINE)
        kinds.add("extracted core" if extracted else "schematic core")
    return " and ".join(sorted(kinds))


def finish(figure, target, run, text):
    figure.text(0.99, 0.01, f"{text}, run {run}", ha="right", va="bottom",
                fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(target)
    plt.close(figure)


# ------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------

def gain_curves(run, target):
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, sharex=True, **STYLE)
    folders = [run / "ac" / corner for corner in CORNERS]
    for corner, folder in zip(CORNERS, folders):
        freq, out, ep, en = vectors(folder / "ac.raw", "frequency", "v(out)", "v(ep)", "v(en)")
        freq = np.real(freq)
        response = out / (ep - en)
        gain_axes.semilogx(freq, measure.level_db(response), label=corner)
        phase_axes.semilogx(freq, np.degrees(np.unwrap(np.angle(response))))

    gain_axes.set(ylabel="Gain (dB)", ylim=(0, 45))
    gain_axes.legend(fontsize=7, loc="lower center", ncol=5)
    phase_axes.set(xlabel="Frequency (Hz)", ylabel="Phase (deg)", yticks=[-270, -180, -90, 0, 90])
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", alpha=0.3)
    finish(figure, target, run, f"{core_netlist(*folders)}, ac bench, every corner")


def noise_curve(run, target):
    figure, axes = plt.subplots(**STYLE)
    folder = run / "noise" / "tt"
    freq, density = vectors(folder / "noise.raw", "frequency", "onoise_spectrum")
    freq_ac, out, ep, en = vectors(folder / "gain.raw", "frequency", "v(out)", "v(ep)", "v(en)")
    gain = np.interp(40.0, np.real(freq_ac), np.abs(out / (ep - en)))
    axes.loglog(np.real(freq), 1e9 * np.real(density) / gain)
    axes.set(xlabel="Frequency (Hz)", ylabel="Input noise (nV/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    finish(figure, target, run,
           f"{core_netlist(folder)}, noise bench, tt, output density over the 40 Hz gain")


def thd_spectrum(run, target):
    folder = run / "thd" / "tt"
    time, out = vectors(folder / "thd.raw", "time", "v(out)")
    _, _, phasors = measure.harmonic_ramp_fit(time, out, THD_FREQ, THD_CYCLES, HARMONICS)
    level = measure.level_db(phasors / phasors[0])
    order = np.arange(1, HARMONICS + 1)
    floor = 20 * np.floor(level.min() / 20 - 0.5)

    figure, axes = plt.subplots(**STYLE)
    axes.vlines(THD_FREQ, floor, 0, linewidth=4, color="0.6")
    axes.vlines(THD_FREQ * order[1:], floor, level[1:], linewidth=4)
    axes.set(xlabel="Frequency (Hz)", ylabel="Level (dBc)", ylim=(floor, 10),
             xticks=THD_FREQ * order)
    axes.grid(True, axis="y", alpha=0.3)
    axes.text(0.99, 0.97, f"THD {measure.thd_of(phasors):.3f} %", transform=axes.transAxes,
              ha="right", va="top", fontsize=8)
    finish(figure, target, run,
           f"{core_netlist(folder)}, thd bench, tt, 5 mVpp at 10 Hz, last {THD_CYCLES} cycles")


def startup_curve(run, target):
    figure, axes = plt.subplots(**STYLE)
    folder = run / "startup" / "ss_cold"
    time, out, vcm, vp, settle = vectors(folder / "startup.raw", "time", "v(out)", "v(vcm)",
                                         "v(vp)", "v(settle)")
    release = post.settle_release(time, settle)
    if release is None:
        raise measure.MeasurementError("settle is never raised in the power-up record")
    shown = time > 0
    axes.semilogx(time[shown], out[shown], label="out")
    axes.semilogx(time[shown], vp[shown], label="vp")
    axes.semilogx(time[shown], vcm[shown], label="vcm", linestyle=":")
    axes.axvline(release.middle, color="0.6", linewidth=0.8)
    axes.set(xlabel="Time (s)", ylabel="Voltage (V)", xlim=(1e-5, time[-1]))
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    finish(figure, target, run,
           f"{core_netlist(folder)}, startup bench, ss_cold, settle falls at {release.middle:.2f} s")


def ecg_record(run, target):
    """The record at tt on the model, and the slice beside the channel."""
    figure, (record_axes, slice_axes) = plt.subplots(2, 1, figsize=(6.0, 4.8), dpi=110)
    time, ep, en = vectors(run / "ecg_start" / "ecg.raw", "time", "v(ep)", "v(en)")
    record_axes.plot(np.real(time), 0.5 + 100 * np.real(ep - en - 0.05), color="0.6",
                     linewidth=0.6, label="input x 100")
    for name, label in (("ecg_settle", "step, settle raised"), ("ecg_low", "step, settle low")):
        time, out = vectors(run / name / "ecg.raw", "time", "v(out)")
        record_axes.plot(np.real(time), np.real(out), linewidth=0.7, label=label)
    record_axes.set(xlabel="Time (s)", ylabel="out (V)", xlim=(0, 10))
    record_axes.legend(fontsize=7, loc="center right")

    for name, label in (("slice_model", "model"), ("slice_channel", "extracted channel")):
        time, out = vectors(run / name / "ecg.raw", "time", "v(out)")
        slice_axes.plot(0.5 + np.real(time), np.real(out), linewidth=0.8, label=label)
    slice_axes.set(xlabel="Time in the record (s)", ylabel="out (V)")
    slice_axes.legend(fontsize=7, loc="upper right")
    for axes in (record_axes, slice_axes):
        axes.grid(True, alpha=0.3)
    finish(figure, target, run, "model at tt, extracted core for the slice, ecg bench, "
           "50 mV step at 1 s")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    run = Path(argv[0] if argv else "build/signoff/channel/spec")
    folder = Path(argv[1] if len(argv) > 1 else "doc/img")
    folder.mkdir(parents=True, exist_ok=True)
    gain_curves(run, folder / "gain.png")
    noise_curve(run, folder / "noise.png")
    thd_spectrum(run, folder / "thd.png")
    startup_curve(run, folder / "startup.png")
    if len(argv) > 2:
        ecg_record(Path(argv[2]), folder / "ecg.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
