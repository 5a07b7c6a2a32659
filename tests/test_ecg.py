# ------------------------------------------------------------------
# test_ecg.py -- synthetic ECG record and its figures
# ------------------------------------------------------------------

import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, write_ascii_raw
from rouse_afe import ecg
from rouse_afe.ecg import Beat, BaselineNotReturned
from rouse_afe.measure import MeasurementError
from rouse_afe.raw import read_raw

REST = 0.5
LOW  = 0.1
HIGH = 1.6


@pytest.fixture(scope="module")
def record():
    return ecg.synthetic_ecg()


def random_grid(seed, shortest, longest, stop):
    steps = np.random.default_rng(seed).uniform(shortest, longest, int(2 * stop / shortest))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def beat_table(beats):
    return np.array(beats, dtype=float).reshape(-1, 2)


def isoelectric_times(beats):
    return np.array([beat.isoelectric for beat in beats])


# ------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------

def test_grid_and_rest(record):
    time, signal, _ = record
    assert time.size == 10001
    assert time[1] - time[0] == pytest.approx(1e-3)
    assert time[-1] == pytest.approx(10.0)
    assert abs(signal[0]) < 1e-9
    assert abs(signal[-1]) < 5e-6


@pytest.mark.parametrize("rate_bpm, count", [(72.0, 12), (60.0, 10), (144.0, 24)])
def test_beat_count(rate_bpm, count):
    _, _, beats = ecg.synthetic_ecg(rate_bpm=rate_bpm)
    assert len(beats) == count


def test_rr_mean(record):
    _, _, beats = record
    intervals = np.diff([beat.peak for beat in beats])
    assert intervals.mean() == pytest.approx(60 / 72, rel=0.01)
    assert 0.002 < intervals.std() < 0.1


@pytest.mark.parametrize("r_wave", [1e-3, 2e-3])
def test_r_wave_above_isoelectric_line(r_wave):
    time, signal, beats = ecg.synthetic_ecg(r_wave=r_wave)
    peaks = np.interp([beat.peak for beat in beats], time, signal)
    levels = np.interp(isoelectric_times(beats), time, signal)

    assert np.all(np.abs(levels) < 1e-3 * r_wave)
    assert np.mean(peaks - levels) == pytest.approx(r_wave, rel=2e-3)
    assert np.all(np.abs(peaks / r_wave - 1) < 0.1)
    assert np.max(signal) == pytest.approx(np.max(peaks), rel=1e-3)
    assert -0.4 * r_wave < np.min(signal) < 0


def test_isoelectric_point_is_flat_and_before_p_wave(record):
    time, signal, beats = record
    for beat in beats:
        near = np.abs(time - beat.isoelectric) < 0.03
        assert np.all(np.abs(signal[near]) < 1e-6)
        assert 0.2 < beat.peak - beat.isoelectric < 0.45

        # P wave rises between the isoelectric point and the R peak
        between = (time > beat.isoelectric) & (time < beat.peak - 0.06)
        assert np.max(signal[between]) > 0.05e-3


# Widths at 60 beats a minute, retyped from Table 1 of the source paper
WIDTHS_60 = {"P": 0.25, "Q": 0.10, "R": 0.10, "S": 0.10, "T": 0.40}


@pytest.mark.parametrize("rate_bpm", [60.0, 72.0, 120.0])
def test_wave_widths_grow_with_rate(rate_bpm):
    _, _, widths = ecg.wave_table(rate_bpm)
    expected = np.array(list(WIDTHS_60.values())) * np.sqrt(rate_bpm / 60.0)
    assert widths == pytest.approx(expected, rel=1e-12)


def r_wave_width_s(time, signal, peak):
    """Full width of the R wave at half its height above the baseline."""
    near = np.abs(time - peak) < 0.06
    moments, values = time[near], signal[near]
    top = np.argmax(values)
    half = values[top] / 2
    rising = np.interp(half, values[:top + 1], moments[:top + 1])
    falling = np.interp(-half, -values[top:], moments[top:])
    return falling - rising


def test_r_wave_width_in_time_at_72_beats(monkeypatch):
    # The waves' angular widths grow with sqrt(rate/60) while the cycle
    # shrinks with the rate, so each wave is sqrt(60/72) as long as at 60.
    # Every cycle is made the same length, so every beat has that width.
    monkeypatch.setattr(ecg, "RR_SPREAD", 0.0)
    rate = 72.0
    time, signal, beats = ecg.synthetic_ecg(duration=5.0, rate_bpm=rate, step=2e-5)
    widths = np.array([r_wave_width_s(time, signal, beat.peak) for beat in beats[1:-1]])

    angles = np.array([-np.pi / 3, -np.pi / 12, 0.0, np.pi / 12, np.pi / 2])
    amplitudes = np.array([1.2, -5.0, 30.0, -7.5, 0.75])
    bands = np.array(list(WIDTHS_60.values())) * np.sqrt(rate / 60.0)
    phase = np.linspace(-0.5, 0.5, 200001)
    shape = np.sum(amplitudes * bands ** 2
                   * np.exp(-(phase[:, None] - angles) ** 2 / (2 * bands ** 2)), axis=1)
    cycle = 60.0 / rate
    expected = r_wave_width_s(phase * cycle / (2 * np.pi), shape, 0.0)

    assert expected == pytest.approx(0.0307, abs=2e-4)
    assert widths == pytest.approx(np.full(widths.size, expected), rel=2e-3)


def test_same_seed_same_record(record):
    time, signal, beats = ecg.synthetic_ecg()
    assert np.array_equal(signal, record[1])
    assert beats == record[2]
    _, other, _ = ecg.synthetic_ecg(seed=ecg.SEED + 1)
    assert not np.allclose(other, signal, rtol=0, atol=1e-6)


def test_bad_record_arguments_raise():
    with pytest.raises(MeasurementError):
        ecg.synthetic_ecg(duration=0.0)
    with pytest.raises(MeasurementError):
        ecg.synthetic_ecg(step=-1e-3)


# ------------------------------------------------------------------
# Electrode sources
# ------------------------------------------------------------------

def read_sources(path):
    """Times and values of vep and ven from an include file."""
    text = path.read_text()
    sources = {}
    for name in ("vep", "ven"):
        body = re.search(rf"^{name}\s+\S+\s+0\s+pwl\((.*?)\)", text, re.S | re.M).group(1)
        numbers = np.array(body.replace("+", " ").split(), dtype=float)
        sources[name] = numbers[0::2], numbers[1::2]
    return sources


def test_sources_from_the_start(record, tmp_path):
    time, signal, beats = record
    path = tmp_path / "electrodes.inc"
    ecg.write_sources(path, time, signal, beats)
    sources = read_sources(path)

    time_p, positive = sources["vep"]
    time_n, negative = sources["ven"]
    assert np.array_equal(time_p, time_n)
    assert np.allclose(time_p, time, rtol=0, atol=1e-12)
    assert np.allclose(positive + negative, 0.05, rtol=0, atol=1e-12)
    assert np.allclose(positive - negative - 0.05, signal, rtol=0, atol=1e-12)
    assert np.allclose(beat_table(ecg.read_beats(tmp_path / "beats.csv")), beat_table(beats),
                       rtol=0, atol=1e-11)


def test_offset_step_has_its_edge(record, tmp_path):
    time, signal, beats = record
    path = tmp_path / "electrodes.inc"
    ecg.write_sources(path, time, signal, beats, offset_at=1.0)
    time_p, positive = read_sources(path)["vep"]
    _, negative = read_sources(path)["ven"]
    offset = positive + negative

    assert np.all(np.diff(time_p) > 0)
    assert np.interp(0.9999, time_p, offset) == pytest.approx(0.0, abs=1e-12)
    assert np.interp(1.00005, time_p, offset) == pytest.approx(0.025, abs=1e-9)
    assert np.interp(1.0001, time_p, offset) == pytest.approx(0.05, abs=1e-12)
    assert np.all(offset[time_p >= 1.0001] == pytest.approx(0.05, abs=1e-12))
    assert np.allclose(-2 * negative, np.interp(time_p, time, signal), rtol=0, atol=1e-12)


def test_slice_starts_at_zero(record, tmp_path):
    time, signal, beats = record
    path = tmp_path / "electrodes.inc"
    inside = ecg.write_sources(path, time, signal, beats, offset_at=1.0,
                               start=0.5, stop=3.25)
    time_p, positive = read_sources(path)["vep"]
    _, negative = read_sources(path)["ven"]

    assert time_p[0] == 0.0
    assert time_p[-1] == pytest.approx(2.75, abs=1e-12)
    assert (positive + negative)[0] == 0.0
    assert np.interp(0.5001, time_p, positive + negative) == pytest.approx(0.05)
    assert np.allclose(-2 * negative, np.interp(time_p + 0.5, time, signal), rtol=0,
                       atol=1e-12)

    expected = [Beat(beat.peak - 0.5, beat.isoelectric - 0.5) for beat in beats
                if beat.isoelectric >= 0.5 and beat.peak <= 3.25]
    assert len(expected) == 3
    assert np.allclose(beat_table(inside), beat_table(expected), rtol=0, atol=1e-12)
    assert np.allclose(beat_table(ecg.read_beats(tmp_path / "beats.csv")),
                       beat_table(expected), rtol=0, atol=1e-11)


def test_slice_outside_record_raises(record, tmp_path):
    time, signal, beats = record
    with pytest.raises(MeasurementError, match="slice"):
        ecg.write_sources(tmp_path / "electrodes.inc", time, signal, beats,
                          start=2.0, stop=12.0)


def test_ngspice_reads_the_sources(tmp_path):
    time, signal, beats = ecg.synthetic_ecg(duration=2.0)
    ecg.write_sources(tmp_path / "electrodes.inc", time, signal, beats, offset_at=1.0)
    (tmp_path / "sources.cir").write_text(
        "electrode sources into 10 kohm\n"
        ".include electrodes.inc\n"
        "rep ep 0 10k\n"
        "ren en 0 10k\n"
        ".control\n"
        "tran 1m 2 0 1m\n"
        "write sources.raw v(ep) v(en)\n"
        ".endc\n"
        ".end\n")
    result = subprocess.run(["ngspice", "-b", "sources.cir"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    plot, = read_raw(tmp_path / "sources.raw")
    moments = plot.vector("time")
    assert moments[-1] == pytest.approx(2.0)
    offset = plot.vector("v(ep)") + plot.vector("v(en)")
    assert np.allclose(offset, ecg.electrode_offset(moments, 0.05, 1.0, 1e-4),
                       rtol=0, atol=1e-9)
    assert np.allclose(-2 * plot.vector("v(en)"), np.interp(moments, time, signal),
                       rtol=0, atol=1e-9)


# ------------------------------------------------------------------
# Beats file
# ------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "",
    "peak,iso\n0.4,0.1\n",
    "r_peak_s,isoelectric_s\n",
    "r_peak_s,isoelectric_s\n0.4,0.1\n1.2,O.9\n",
    "r_peak_s,isoelectric_s\n0.4,0.1\n1.2\n",
    "r_peak_s,isoelectric_s\n0.4,0.1,0.2\n",
    "r_peak_s,isoelectric_s\n0.4,0.1\n1.2,nan\n",
    "r_peak_s,isoelectric_s\n0.4,0.5\n",
    "r_peak_s,isoelectric_s\n1.2,0.9\n0.4,0.1\n",
])
def test_bad_beats_file_raises(tmp_path, text):
    path = tmp_path / "beats.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        ecg.read_beats(path)


def test_missing_beats_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="no such"):
        ecg.read_beats(tmp_path / "beats.csv")


# ------------------------------------------------------------------
# R wave gain
# ------------------------------------------------------------------

def channel_output(record, grid, gain, baseline):
    time, signal, _ = record
    differential = np.interp(grid, time, signal)
    out = np.clip(REST + gain * differential + baseline(grid), LOW, HIGH)
    return out, differential / 2, -differential / 2


@pytest.mark.parametrize("gain, expected", [(100, 40.0), (50, 33.979), (200, 46.021)])
def test_r_wave_gain(record, gain, expected):
    grid = random_grid(3, 0.2e-3, 2e-3, 10.0)
    out, ep, en = channel_output(record, grid, gain, lambda t: 0.5e-3 * t)
    figure = ecg.r_wave_gain_db(grid, out, ep, en, record[2], LOW, HIGH)
    assert figure == pytest.approx(expected, abs=0.04)


def test_r_wave_gain_skips_railed_beats(record):
    # Out sits on the high rail from 1 to 8 s, over more than half the beats.
    grid = random_grid(5, 0.2e-3, 2e-3, 10.0)
    railed = lambda t: np.where((t > 1.0) & (t < 8.0), 2.0, 0.0)
    out, ep, en = channel_output(record, grid, 100, railed)
    assert ecg.r_wave_gain_db(grid, out, ep, en, record[2], LOW, HIGH) == pytest.approx(
        40.0, abs=0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_r_wave_gain_keeps_the_beat_before_a_railed_stretch(record, order):
    # Beats 0 to 5 are linear, each with its own gain, and out rails
    # 20 ms after the isoelectric point of beat 6, before its R peak.
    time, signal, beats = record
    grid = random_grid(7, 0.2e-3, 2e-3, 10.0)
    iso = isoelectric_times(beats)
    gains = 100 * 1.1 ** np.arange(6)[::order]
    beat = np.clip(np.searchsorted(iso, grid, side="right") - 1, 0, gains.size - 1)
    differential = np.interp(grid, time, signal)
    railed = np.where(grid > iso[6] + 0.02, 2.0, 0.0)
    out = np.clip(REST + gains[beat] * differential + railed, LOW, HIGH)

    figure = ecg.r_wave_gain_db(grid, out, differential / 2, -differential / 2, beats,
                                LOW, HIGH)
    assert figure == pytest.approx(20 * np.log10(np.median(gains)), abs=0.01)


def test_r_wave_gain_near_swing_end_is_not_linear(record):
    grid = random_grid(5, 0.2e-3, 2e-3, 10.0)
    out, ep, en = channel_output(record, grid, 100, lambda t: HIGH - 0.12 - REST)
    with pytest.raises(MeasurementError, match="no beat"):
        ecg.r_wave_gain_db(grid, out, ep, en, record[2], LOW, HIGH)


def test_r_wave_gain_all_railed_raises(record):
    grid = random_grid(5, 0.2e-3, 2e-3, 10.0)
    out, ep, en = channel_output(record, grid, 100, lambda t: np.full_like(t, -1.0))
    with pytest.raises(MeasurementError, match="no beat"):
        ecg.r_wave_gain_db(grid, out, ep, en, record[2], LOW, HIGH)


def test_r_wave_gain_inverted_raises(record):
    grid = random_grid(5, 0.2e-3, 2e-3, 10.0)
    out, ep, en = channel_output(record, grid, -100, lambda t: 0.0 * t)
    with pytest.raises(MeasurementError, match="against"):
        ecg.r_wave_gain_db(grid, out, ep, en, record[2], LOW, HIGH)


def test_r_wave_gain_empty_record_raises(record):
    with pytest.raises(MeasurementError):
        ecg.r_wave_gain_db([], [], [], [], record[2], LOW, HIGH)


# ------------------------------------------------------------------
# Baseline return
# ------------------------------------------------------------------

def decaying_output(record, grid, start, step_at, tau):
    out, _, _ = channel_output(record, grid, 100, lambda t: 0.0 * t)
    return out + np.where(grid > step_at, start * np.exp(-(grid - step_at) / tau), 0.0)


@pytest.mark.parametrize("start, tau", [(0.4, 1.0), (-0.3, 0.7), (0.2, 2.0)])
def test_baseline_return_exponential(record, start, tau):
    grid = random_grid(9, 0.2e-3, 2e-3, 10.0)
    out = decaying_output(record, grid, start, 1.0, tau)
    expected = tau * np.log(abs(start) / 5e-3)
    figure = ecg.baseline_return_s(grid, out, record[2], REST, 1.0)
    assert figure == pytest.approx(expected, abs=2e-3)


def test_baseline_return_across_rest():
    # The error changes sign between two beats, so the entry is linear.
    time = np.array([0.0, 1.0, 2.0, 4.0, 6.0])
    out = REST + np.array([0.0, 0.0, 0.02, -0.003, -0.003])
    beats = [Beat(2.3, 2.0), Beat(4.3, 4.0), Beat(5.8, 5.5)]
    expected = 1.0 + 2.0 * (0.02 - 5e-3) / (0.02 + 0.003)
    assert ecg.baseline_return_s(time, out, beats, REST, 1.0) == pytest.approx(expected)


def test_baseline_not_within_the_record(record):
    grid = random_grid(9, 0.2e-3, 2e-3, 10.0)
    out = decaying_output(record, grid, 0.4, 1.0, 5.0)
    with pytest.raises(BaselineNotReturned):
        ecg.baseline_return_s(grid, out, record[2], REST, 1.0)


def test_baseline_already_at_rest_reads_first_beat(record):
    grid = random_grid(9, 0.2e-3, 2e-3, 10.0)
    out, _, _ = channel_output(record, grid, 100, lambda t: 0.0 * t)
    first = min(iso for iso in isoelectric_times(record[2]) if iso > 1.0)
    assert ecg.baseline_return_s(grid, out, record[2], REST, 1.0) == pytest.approx(
        first - 1.0)


def test_baseline_step_after_last_beat_raises(record):
    grid = random_grid(9, 0.2e-3, 2e-3, 10.0)
    out, _, _ = channel_output(record, grid, 100, lambda t: 0.0 * t)
    with pytest.raises(MeasurementError, match="no isoelectric"):
        ecg.baseline_return_s(grid, out, record[2], REST, 9.9)


# ------------------------------------------------------------------
# Time near the swing ends
# ------------------------------------------------------------------

def trapezoids(order):
    """Out held at the high end for 1.3 s and at the low end for 0.7 s."""
    stretches = {"high": (HIGH, 1.3), "low": (LOW, 0.7)}
    corners = [(0.0, REST)]
    moment = 1.0
    for name in order:
        level, length = stretches[name]
        # Shorten the flat top by the time each 0.1 s edge spends within
        # 50 mV of the end.
        ramp = 0.1
        inside = ramp * 0.05 / abs(level - REST)
        corners += [(moment, REST), (moment + ramp, level),
                    (moment + ramp + length - 2 * inside, level),
                    (moment + 2 * ramp + length - 2 * inside, REST)]
        moment += 3.0
    corners.append((10.0, REST))
    return np.array(corners).T


@pytest.mark.parametrize("order", [("high", "low"), ("low", "high")])
def test_longest_near_swing_end(order):
    corner_time, corner_out = trapezoids(order)
    grid = random_grid(13, 0.2e-3, 1e-3, 10.0)
    out = np.interp(grid, corner_time, corner_out)
    assert ecg.longest_near_swing_end_s(grid, out, LOW, HIGH) == pytest.approx(1.3, abs=1e-9)


def test_longest_near_swing_end_short_stretch_alone():
    corner_time, corner_out = trapezoids(("low",))
    grid = random_grid(13, 0.2e-3, 1e-3, 10.0)
    out = np.interp(grid, corner_time, corner_out)
    assert ecg.longest_near_swing_end_s(grid, out, LOW, HIGH) == pytest.approx(0.7, abs=1e-9)


def test_longest_near_swing_end_at_record_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    out = np.array([HIGH, HIGH - 0.1, REST, LOW, LOW])
    low_entry = 2.0 + (REST - (LOW + 0.05)) / (REST - LOW)
    expected = max(0.5, 4.0 - low_entry)
    assert ecg.longest_near_swing_end_s(time, out, LOW, HIGH) == pytest.approx(expected)


def test_never_near_swing_end():
    time = np.linspace(0, 10, 101)
    assert ecg.longest_near_swing_end_s(time, REST + 0.1 * np.sin(time), LOW, HIGH) == 0.0


# ------------------------------------------------------------------
# Model against circuit
# ------------------------------------------------------------------

def slow_output(grid):
    return REST + 0.2 * np.sin(2 * np.pi * 1.2 * grid)


def test_compare_records_known_offset():
    grid_a = random_grid(17, 0.1e-3, 1e-3, 10.0)
    grid_b = random_grid(19, 0.3e-3, 3e-3, 9.5)[:-1] + 0.2
    largest, rms = ecg.compare_records(grid_a, slow_output(grid_a),
                                       grid_b, slow_output(grid_b) + 3e-3)
    assert largest == pytest.approx(3e-3, abs=5e-5)
    assert rms == pytest.approx(3e-3, abs=5e-6)


def test_compare_records_without_overlap_raises():
    with pytest.raises(MeasurementError, match="overlap"):
        ecg.compare_records([0.0, 1.0], [0.0, 0.0], [2.0, 3.0], [0.0, 0.0])


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def run_ecg(*arguments):
    return subprocess.run([sys.executable, "-m", "rouse_afe.ecg", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def printed(result):
    assert result.returncode == 0, result.stderr
    return dict(re.fullmatch(r"(\w+) = (.+)", line).groups()
                for line in result.stdout.splitlines())


@pytest.fixture(scope="module")
def slice_run(tmp_path_factory):
    """Sources of the whole record with the offset step at 1 s."""
    folder = tmp_path_factory.mktemp("ecg")
    result = run_ecg("sources", folder, "--offset-at", 1.0)
    assert result.returncode == 0, result.stderr
    return folder


def write_output(path, grid, out, ep, en):
    write_ascii_raw(path, "Transient Analysis",
                    {"time": grid, "v(out)": out, "v(ep)": ep, "v(en)": en})


def test_cli_sources(slice_run):
    assert (slice_run / "electrodes.inc").is_file()
    assert len(ecg.read_beats(slice_run / "beats.csv")) == 12


def test_cli_figures(record, slice_run, tmp_path):
    grid = random_grid(21, 1e-3, 4e-3, 10.0)
    out = decaying_output(record, grid, 0.4, 1.0, 1.0)
    _, ep, en = channel_output(record, grid, 100, lambda t: 0.0 * t)
    write_output(tmp_path / "ecg.raw", grid, out, ep, en)

    figures = printed(run_ecg("figures", tmp_path / "ecg.raw", "--beats",
                              slice_run / "beats.csv", "--rest", REST, "--low", LOW,
                              "--high", HIGH, "--step-at", 1.0))
    assert list(figures) == ["r_gain_db", "baseline_return_s", "longest_near_end_s"]
    assert float(figures["r_gain_db"]) == pytest.approx(40.0, abs=0.05)
    assert float(figures["baseline_return_s"]) == pytest.approx(np.log(80), abs=5e-3)
    assert float(figures["longest_near_end_s"]) == 0.0


def test_cli_baseline_not_within_the_record(record, slice_run, tmp_path):
    grid = random_grid(21, 1e-3, 4e-3, 10.0)
    out = decaying_output(record, grid, 0.4, 1.0, 5.0)
    _, ep, en = channel_output(record, grid, 100, lambda t: 0.0 * t)
    write_output(tmp_path / "ecg.raw", grid, out, ep, en)

    figures = printed(run_ecg("figures", tmp_path / "ecg.raw", "--beats",
                              slice_run / "beats.csv", "--rest", REST, "--low", LOW,
                              "--high", HIGH, "--step-at", 1.0))
    assert figures["baseline_return_s"] == "not within the record"


def test_cli_compare(tmp_path):
    grid_a = random_grid(23, 0.5e-3, 3e-3, 10.0)
    grid_b = random_grid(29, 0.5e-3, 3e-3, 10.0)
    for name, grid, shift in (("a.raw", grid_a, 0.0), ("b.raw", grid_b, -2e-3)):
        write_output(tmp_path / name, grid, slow_output(grid) + shift, 0 * grid, 0 * grid)

    figures = printed(run_ecg("compare", tmp_path / "a.raw", tmp_path / "b.raw"))
    assert list(figures) == ["max_difference_mv", "rms_difference_mv"]
    assert float(figures["max_difference_mv"]) == pytest.approx(2.0, abs=0.05)
    assert float(figures["rms_difference_mv"]) == pytest.approx(2.0, abs=0.005)


@pytest.mark.parametrize("damage", ["missing", "empty", "truncated", "bad beats"])
def test_cli_unreadable_input_fails(record, slice_run, tmp_path, damage):
    grid = random_grid(21, 1e-3, 4e-3, 10.0)
    out, ep, en = channel_output(record, grid, 100, lambda t: 0.0 * t)
    raw = tmp_path / "ecg.raw"
    write_output(raw, grid, out, ep, en)
    beats = tmp_path / "beats.csv"
    beats.write_text((slice_run / "beats.csv").read_text())

    if damage == "missing":
        raw.unlink()
    elif damage == "empty":
        raw.write_text("")
    elif damage == "truncated":
        raw.write_bytes(raw.read_bytes()[:-500])
    else:
        beats.write_text(beats.read_text().replace("\n", "\n0.5;0.2\n", 2))

    result = run_ecg("figures", raw, "--beats", beats, "--rest", REST, "--low", LOW,
                     "--high", HIGH)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("ecg figures:")

    result = run_ecg("compare", raw, raw)
    assert (result.returncode != 0) == (damage != "bad beats")
