# ------------------------------------------------------------------
# ecg.py -- synthetic ECG record, electrode sources and figures
# ------------------------------------------------------------------

import argparse
import csv
import os
import sys
from pathlib import Path
from typing import NamedTuple

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np

from rouse_afe.measure import MeasurementError, _by_time
from rouse_afe.raw import RawFileError, vectors

# Angle (rad), amplitude and width (rad) of each wave at 60 beats a minute,
# from Table 1 of "A Dynamical Model for Generating Synthetic
# Electrocardiogram Signals" (IEEE Trans. Biomedical Engineering, 2003)
WAVES = {
    "P": (-np.pi / 3,    1.2,   0.25),
    "Q": (-np.pi / 12,  -5.0,   0.10),
    "R": ( 0.0,         30.0,   0.10),
    "S": ( np.pi / 12,  -7.5,   0.10),
    "T": ( np.pi / 2,    0.75,  0.40),
}

SEED             = 2003
RR_SPREAD        = 0.03               # relative rms of the cycle length
AMPLITUDE_SPREAD = 0.02               # relative rms of the beat amplitude
SWING_MARGIN     = 0.05               # V, linear swing inside each end
BASELINE_BAND    = 5e-3               # V, baseline return band
MERGE_GAP        = 1e-7               # s, closest PWL points kept apart
BEATS_HEADER     = ["r_peak_s", "isoelectric_s"]


class Beat(NamedTuple):
    peak:        float                # s, R peak
    isoelectric: float                # s, TP segment before the P wave


class BaselineNotReturned(MeasurementError):
    pass


# ------------------------------------------------------------------
# Record
# ------------------------------------------------------------------

def wave_table(rate_bpm):
    """Angles, amplitudes and widths, the widths scaled with heart rate."""
    angles, amplitudes, widths = np.array(list(WAVES.values())).T
    return angles, amplitudes, widths * np.sqrt(rate_bpm / 60.0)


def beat_shape(phase, angles, amplitudes, widths):
    """Sum of the waves against phase, each the integral of its z term."""
    offset = np.asarray(phase, dtype=float)[..., None] - angles
    return np.sum(amplitudes * widths ** 2 * np.exp(-offset ** 2 / (2 * widths ** 2)),
                  axis=-1)


def isoelectric_phase(angles, widths):
    """Phase between the last T wave and the P wave, as many widths from each."""
    p_wave, t_wave = 0, 4
    return ((angles[p_wave] * widths[t_wave] + (angles[t_wave] - 2 * np.pi) * widths[p_wave])
            / (widths[p_wave] + widths[t_wave]))


def synthetic_ecg(duration=10.0, rate_bpm=72.0, r_wave=1e-3, step=1e-3, seed=SEED):
    """Time, ECG in V and the beats whose R peak lies in the record."""
    if not (duration > 0 and rate_bpm > 0 and r_wave > 0 and 0 < step < duration):
        raise MeasurementError("record needs a positive duration, rate, R wave and step")
    angles, amplitudes, widths = wave_table(rate_bpm)

    # R peak and isoelectric phase of one beat
    fine = np.linspace(-0.5, 0.5, 100001)
    peak_phase = fine[np.argmax(beat_shape(fine, angles, amplitudes, widths))]
    iso_phase = isoelectric_phase(angles, widths)
    scale = r_wave / np.subtract(*beat_shape([peak_phase, iso_phase], angles,
                                             amplitudes, widths))

    # Centre the jitter on its mean, so the cycles tile the nominal record
    # and the mean rate and R wave are exact.
    period = 60.0 / rate_bpm
    count = int(np.ceil(duration / period - 1e-9))
    generator = np.random.default_rng(seed)
    cycles = period * (1 + RR_SPREAD * _centred(generator.standard_normal(count)))
    gains = scale * (1 + AMPLITUDE_SPREAD * _centred(generator.standard_normal(count)))
    centres = np.cumsum(cycles) - cycles / 2

    # waves of every beat
    time = np.arange(int(np.floor(duration / step + 1e-9)) + 1) * step
    ecg = np.zeros_like(time)
    for centre, cycle, gain in zip(centres, cycles, gains):
        phase = 2 * np.pi * (time - centre) / cycle
        ecg += gain * beat_shape(phase, angles, amplitudes, widths)

    beats = [Beat(float(centre + peak_phase * cycle / (2 * np.pi)),
                  float(centre + iso_phase * cycle / (2 * np.pi)))
             for centre, cycle in zip(centres, cycles)]
    beats = [beat for beat in beats if beat.peak <= time[-1]]
    return time, ecg, beats


def _centred(values):
    return values - values.mean()


# ------------------------------------------------------------------
# Electrode sources
# ------------------------------------------------------------------

def electrode_offset(time, offset, offset_at, edge):
    if offset_at is None:
        return np.full(np.shape(time), float(offset))
    return offset * np.clip((np.asarray(time) - offset_at) / edge, 0.0, 1.0)


def write_sources(path, time, ecg, beats, offset=0.05, offset_at=None, edge=1e-4,
                  start=0.0, stop=None):
    """PWL sources vep and ven for start .. stop, moved to begin at t = 0.

    The beats inside the slice, moved alike, go to beats.csv beside path.
    """
    time, ecg = _by_time(time, ecg)
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"slice {start:g} .. {stop:g} s is not inside the record "
                               f"{time[0]:g} .. {time[-1]:g} s")
    if not edge >= 10 * MERGE_GAP:
        raise MeasurementError(f"offset edge of {edge:g} s is too short")

    # record samples and the offset edge
    corners = [start, stop]
    if offset_at is not None:
        corners += [offset_at, offset_at + edge]
    corners = np.array([corner for corner in corners if start <= corner <= stop])
    samples = time[(time > start) & (time < stop)]
    clear = np.min(np.abs(samples[:, None] - corners), axis=1) > MERGE_GAP
    grid = np.unique(np.concatenate((samples[clear], corners)))

    signal = np.interp(grid, time, ecg)
    positive = signal / 2 + electrode_offset(grid, offset, offset_at, edge)
    negative = -signal / 2
    shifted = grid - start

    path = Path(path)
    lines = ["* " + "-" * 66,
             f"* {path.name} -- synthetic ECG on both electrodes",
             "* " + "-" * 66]
    for name, node, values in (("vep", "ep", positive), ("ven", "en", negative)):
        lines.append(f"{name}     {node}      0       pwl(")
        pairs = [f"{moment:.12g} {value:.12g}"
                 for moment, value in zip(shifted, np.round(values, 12) + 0.0)]
        for first in range(0, len(pairs), 4):
            lines.append("+ " + "  ".join(pairs[first:first + 4]))
        lines[-1] += " )"
    path.write_text("\n".join(lines) + "\n")

    inside = [Beat(beat.peak - start, beat.isoelectric - start) for beat in beats
              if start <= beat.isoelectric and beat.peak <= stop]
    write_beats(path.with_name("beats.csv"), inside)
    return inside


def write_beats(path, beats):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(BEATS_HEADER)
        for beat in beats:
            writer.writerow([f"{beat.peak:.12g}", f"{beat.isoelectric:.12g}"])


def read_beats(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such beats file")
    rows = [line for line in path.read_text().splitlines() if line.strip()]
    if not rows or [cell.strip() for cell in rows[0].split(",")] != BEATS_HEADER:
        raise MeasurementError(f"{path}: first line is not {','.join(BEATS_HEADER)}")

    beats = []
    for number, row in enumerate(rows[1:], start=2):
        cells = row.split(",")
        try:
            if len(cells) != 2:
                raise ValueError
            peak, isoelectric = (float(cell) for cell in cells)
        except ValueError:
            raise MeasurementError(f"{path}: line {number} is not two numbers: "
                                   f"'{row}'") from None
        if not (np.isfinite(peak) and np.isfinite(isoelectric) and isoelectric < peak):
            raise MeasurementError(f"{path}: line {number} has no isoelectric time "
                                   f"before its R peak")
        if beats and peak <= beats[-1].peak:
            raise MeasurementError(f"{path}: line {number} does not follow the beat before")
        beats.append(Beat(peak, isoelectric))
    if not beats:
        raise MeasurementError(f"{path}: holds no beat")
    return beats


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def _span_values(time, values, start, stop):
    inside = (time > start) & (time < stop)
    return np.concatenate(([np.interp(start, time, values)], values[inside],
                           [np.interp(stop, time, values)]))


def r_wave_gain_db(time, out, ep, en, beats, low, high, margin=SWING_MARGIN):
    """Median over the linear beats of the R wave gain from ep - en to out."""
    time, out, ep, en = _by_time(time, out, ep, en)
    if not low + margin < high - margin:
        raise MeasurementError(f"swing {low:g} .. {high:g} V leaves no linear range")
    differential = ep - en

    # A beat runs from its isoelectric point to the next one.
    spacing = np.median(np.diff([beat.isoelectric for beat in beats])) if len(beats) > 1 \
        else time[-1]
    ratios = []
    for index, beat in enumerate(beats):
        end = beats[index + 1].isoelectric if index + 1 < len(beats) \
            else beat.isoelectric + spacing
        end = min(end, time[-1])
        if beat.isoelectric < time[0] or beat.peak > end:
            continue
        swing = _span_values(time, out, beat.isoelectric, end)
        if swing.min() <= low + margin or swing.max() >= high - margin:
            continue
        rise_in = np.interp(beat.peak, time, differential) \
            - np.interp(beat.isoelectric, time, differential)
        if rise_in == 0:
            continue
        rise_out = np.interp(beat.peak, time, out) - np.interp(beat.isoelectric, time, out)
        ratios.append(rise_out / rise_in)

    if not ratios:
        raise MeasurementError("no beat keeps out inside the linear swing")
    gain = float(np.median(ratios))
    if gain <= 0:
        raise MeasurementError(f"out moves against ep - en, R wave gain {gain:.3g}")
    return 20 * np.log10(gain)


def baseline_return_s(time, out, beats, rest, step_at, tolerance=BASELINE_BAND):
    """Time from step_at until out at the isoelectric points stays near rest.

    The baseline is sampled once a beat, so a return before the first
    isoelectric point after the step reads as that point's delay.
    """
    time, out = _by_time(time, out)
    if not time[0] <= step_at < time[-1]:
        raise MeasurementError(f"step at {step_at:g} s is not inside the record")
    points = np.array([beat.isoelectric for beat in beats
                       if step_at < beat.isoelectric <= time[-1]])
    if points.size == 0:
        raise MeasurementError("no isoelectric point after the step")

    error = np.interp(points, time, out) - rest
    outside = np.flatnonzero(np.abs(error) > tolerance)
    if outside.size == 0:
        return float(points[0] - step_at)
    last = outside[-1]
    if last == points.size - 1:
        raise BaselineNotReturned(f"baseline is {1e3 * error[-1]:.3g} mV from rest at "
                                  f"{points[-1]:.3g} s, the last beat")

    fraction = _band_entry(error[last], error[last + 1], tolerance)
    return float(points[last] + fraction * (points[last + 1] - points[last]) - step_at)


def _band_entry(before, after, tolerance):
    """Fraction of a beat at which the error enters the band.

    The error is taken as exponential between samples of one sign, which
    is exact for a single-pole return, and linear across a zero.
    """
    if before * after > 0:
        return np.log(abs(before) / tolerance) / np.log(abs(before) / abs(after))
    edge = np.sign(before) * tolerance
    return (before - edge) / (before - after)


def longest_near_swing_end_s(time, out, low, high, margin=SWING_MARGIN):
    """Longest stretch with out within margin of low or high."""
    time, out = _by_time(time, out)
    return max(_longest_stretch(time, low + margin - out),
               _longest_stretch(time, out - (high - margin)))


def _longest_stretch(time, excess):
    inside = excess > 0
    if not inside.any():
        return 0.0
    change = np.flatnonzero(np.diff(inside.astype(np.int8)))
    crossing = time[change] + (excess[change] / (excess[change] - excess[change + 1])
                               * (time[change + 1] - time[change]))
    edges = np.concatenate(([time[0]] if inside[0] else [], crossing,
                            [time[-1]] if inside[-1] else []))
    return float(np.max(edges[1::2] - edges[0::2]))


def compare_records(time_a, record_a, time_b, record_b):
    """Max and rms difference in V over the overlap, on one uniform grid."""
    time_a, record_a = _by_time(time_a, record_a)
    time_b, record_b = _by_time(time_b, record_b)
    start = max(time_a[0], time_b[0])
    stop = min(time_a[-1], time_b[-1])
    if not start < stop:
        raise MeasurementError("the two records do not overlap in time")

    grid = np.linspace(start, stop, 2 * max(time_a.size, time_b.size) + 1)
    difference = np.interp(grid, time_a, record_a) - np.interp(grid, time_b, record_b)
    return float(np.max(np.abs(difference))), float(np.sqrt(np.mean(difference ** 2)))


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def command_sources(options):
    time, ecg, beats = synthetic_ecg()
    folder = Path(options.folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_sources(folder / "electrodes.inc", time, ecg, beats, offset_at=options.offset_at,
                  start=options.start, stop=options.stop)
    return []


def command_figures(options):
    time, out, ep, en = vectors(options.raw, "time", "v(out)", "v(ep)", "v(en)")
    beats = read_beats(options.beats)
    figures = [("r_gain_db", r_wave_gain_db(time, out, ep, en, beats,
                                            options.low, options.high))]
    if options.step_at is not None:
        try:
            figures.append(("baseline_return_s",
                            baseline_return_s(time, out, beats, options.rest, options.step_at)))
        except BaselineNotReturned:
            figures.append(("baseline_return_s", "not within the record"))
    figures.append(("longest_near_end_s",
                    longest_near_swing_end_s(time, out, options.low, options.high)))
    return figures


def command_compare(options):
    time_a, record_a = vectors(options.first, "time", "v(out)")
    time_b, record_b = vectors(options.second, "time", "v(out)")
    largest, rms = compare_records(time_a, record_a, time_b, record_b)
    return [("max_difference_mv", 1e3 * largest), ("rms_difference_mv", 1e3 * rms)]


def parser():
    top = argparse.ArgumentParser(prog="python3 -m rouse_afe.ecg",
                                  description="Synthetic ECG record and its figures.")
    commands = top.add_subparsers(dest="command", required=True)

    sources = commands.add_parser("sources", help="write electrodes.inc and beats.csv")
    sources.add_argument("folder", metavar="DIR")
    sources.add_argument("--offset-at", type=float,
                         help="time in s of the 50 mV offset step, present from the start if unset")
    sources.add_argument("--start", type=float, default=0.0, help="slice start in s")
    sources.add_argument("--stop", type=float, help="slice stop in s")
    sources.set_defaults(run=command_sources)

    figures = commands.add_parser("figures", help="figures of an output record")
    figures.add_argument("raw", metavar="RAW")
    figures.add_argument("--beats", required=True, metavar="CSV")
    figures.add_argument("--rest", type=float, required=True, help="rest level of out in V")
    figures.add_argument("--low", type=float, required=True, help="low end of the swing in V")
    figures.add_argument("--high", type=float, required=True, help="high end of the swing in V")
    figures.add_argument("--step-at", type=float,
                         help="time in s of the offset step; baseline_return_s needs it")
    figures.set_defaults(run=command_figures)

    compare = commands.add_parser("compare", help="difference of two v(out) records")
    compare.add_argument("first", metavar="RAW_A")
    compare.add_argument("second", metavar="RAW_B")
    compare.set_defaults(run=command_compare)
    return top


def main(argv=None):
    options = parser().parse_args(argv)
    try:
        figures = options.run(options)
        for name, value in figures:
            if not isinstance(value, str) and not np.isfinite(value):
                raise MeasurementError(f"{name} is {value}")
    except (OSError, ValueError) as error:
        print(f"ecg {options.command}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, str) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
