# ------------------------------------------------------------------
# test_measure.py -- measurements against analytic answers
# ------------------------------------------------------------------

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import bandpass, exact_edges
from rouse_afe import measure
from rouse_afe.measure import MeasurementError


# ------------------------------------------------------------------
# Band-pass gain and corners
# ------------------------------------------------------------------

BANDPASSES = [
    (100, 1.0, 200.0),
    (20,  5.0, 2000.0),
    (10,  0.5, 1000.0),
]


def test_exact_edges_differ_from_poles():
    low, high = exact_edges(100, 1.0, 200.0)
    assert low != pytest.approx(1.0, rel=1e-3)
    assert high != pytest.approx(200.0, rel=1e-3)


@pytest.mark.parametrize("gain, f_high_pass, f_low_pass", BANDPASSES)
@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_band_edges(gain, f_high_pass, f_low_pass, order):
    freq = np.logspace(-2, 5, 141)
    if order == "descending":
        freq = freq[::-1]
    response = bandpass(freq, gain, f_high_pass, f_low_pass)

    f_hp, f_lp = measure.band_edges(freq, response, 40.0)
    low, high = exact_edges(gain, f_high_pass, f_low_pass)
    assert f_hp == pytest.approx(low, rel=0.01)
    assert f_lp == pytest.approx(high, rel=0.01)


@pytest.mark.parametrize("gain, f_high_pass, f_low_pass", BANDPASSES)
def test_gain_at_mid_band(gain, f_high_pass, f_low_pass):
    freq = np.logspace(-2, 5, 141)[::-1]
    response = bandpass(freq, gain, f_high_pass, f_low_pass)
    expected = 20 * np.log10(abs(bandpass(40.0, gain, f_high_pass, f_low_pass)))
    assert measure.gain_db(freq, response) == pytest.approx(expected, abs=0.01)


def test_gain_interpolates_between_points():
    freq = np.array([10.0, 100.0])
    response = np.array([1.0, 100.0])
    assert measure.gain_db(freq, response, 40.0) == pytest.approx(
        40 * np.log10(4), abs=1e-9)


def test_edge_outside_sweep_raises():
    freq = np.logspace(1, 5, 81)
    response = bandpass(freq, 100, 1.0, 200.0)
    with pytest.raises(MeasurementError, match="high-pass"):
        measure.band_edges(freq, response)

    freq = np.logspace(-2, 2, 81)
    response = bandpass(freq, 100, 1.0, 200.0)
    with pytest.raises(MeasurementError, match="low-pass"):
        measure.band_edges(freq, response)


def test_mid_band_outside_sweep_raises():
    freq = np.logspace(2, 5, 61)
    with pytest.raises(MeasurementError, match="outside"):
        measure.gain_db(freq, bandpass(freq, 100, 1.0, 200.0), 40.0)


def test_unsorted_sweep_raises():
    freq = np.logspace(-2, 5, 141)
    freq[[10, 11]] = freq[[11, 10]]
    with pytest.raises(MeasurementError, match="monotonic"):
        measure.band_edges(freq, bandpass(freq, 100, 1.0, 200.0))


def test_nan_response_raises():
    freq = np.logspace(-2, 5, 141)
    response = bandpass(freq, 100, 1.0, 200.0)
    response[70] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        measure.band_edges(freq, response)


# ------------------------------------------------------------------
# Integrated noise
# ------------------------------------------------------------------

def test_white_noise():
    freq = np.logspace(-1, 4, 51)
    density = np.full(freq.size, 10e-9)
    expected = 10e-9 * np.sqrt(1000.0 - 0.5)
    assert measure.integrated_noise(freq, density, 0.5, 1000.0) == pytest.approx(
        expected, rel=1e-6)


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_flicker_noise(order):
    constant = 50e-9
    freq = np.logspace(-1, 4, 51)
    if order == "descending":
        freq = freq[::-1]
    density = constant / np.sqrt(freq)
    expected = constant * np.sqrt(np.log(1000.0 / 0.5))
    assert measure.integrated_noise(freq, density, 0.5, 1000.0) == pytest.approx(
        expected, rel=1e-6)


def test_low_pass_noise():
    white = 20e-9
    corner = 300.0
    freq = np.logspace(-1, 4, 101)
    density = white / np.sqrt(1 + (freq / corner) ** 2)
    expected = white * np.sqrt(corner * (np.arctan(1000.0 / corner)
                                         - np.arctan(0.5 / corner)))
    assert measure.integrated_noise(freq, density, 0.5, 1000.0) == pytest.approx(
        expected, rel=0.01)


def test_white_plus_flicker_noise():
    white = 10e-9
    constant = 100e-9
    freq = np.logspace(-1, 4, 101)
    density = np.sqrt(white ** 2 + constant ** 2 / freq)
    expected = np.sqrt(white ** 2 * 999.5 + constant ** 2 * np.log(2000.0))
    assert measure.integrated_noise(freq, density, 0.5, 1000.0) == pytest.approx(
        expected, rel=0.01)


def power_law_area(f0, p0, slope, start, stop):
    if slope == -1:
        return p0 * f0 * np.log(stop / start)
    return p0 * f0 ** -slope * (stop ** (slope + 1) - start ** (slope + 1)) / (slope + 1)


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_noise_band_ends_between_points(order):
    # One point a decade, a different power law in every segment, and
    # both band ends inside a segment, so that an end read at the next
    # point or interpolated linearly misses by 1.5 % to 28 %.
    freq = np.array([0.2, 2.0, 20.0, 200.0, 2000.0])
    power = np.array([6e-13, 6e-14, 1e-15, 1e-15, 1e-17])
    slopes = [-1.0, -np.log10(60.0), 0.0, -2.0]
    limits = [(0.5, 2.0), (2.0, 20.0), (20.0, 200.0), (200.0, 1000.0)]
    expected = np.sqrt(sum(power_law_area(freq[k], power[k], slopes[k], *limits[k])
                           for k in range(4)))

    density = np.sqrt(power)
    if order == "descending":
        freq, density = freq[::-1], density[::-1]
    assert measure.integrated_noise(freq, density, 0.5, 1000.0) == pytest.approx(
        expected, rel=1e-9)


def test_noise_band_inside_one_segment():
    freq = np.array([1.0, 100.0])
    density = np.array([1e-6, 1e-8])
    expected = 1e-6 * np.sqrt(1 / 2.0 - 1 / 50.0)
    assert measure.integrated_noise(freq, density, 2.0, 50.0) == pytest.approx(
        expected, rel=1e-9)


def test_truncated_noise_record_raises():
    freq = np.logspace(-1, 4, 51)
    with pytest.raises(MeasurementError, match="lengths differ"):
        measure.integrated_noise(freq, np.full(50, 1e-9))
    with pytest.raises(MeasurementError, match="2 or more"):
        measure.integrated_noise(freq[:1], np.full(1, 1e-9))


def test_noise_band_outside_sweep_raises():
    freq = np.logspace(0, 4, 41)
    with pytest.raises(MeasurementError, match="outside"):
        measure.integrated_noise(freq, np.full(freq.size, 1e-9), 0.5, 1000.0)


def test_negative_density_raises():
    freq = np.logspace(-1, 4, 51)
    density = np.full(freq.size, 1e-9)
    density[5] = -1e-9
    with pytest.raises(MeasurementError, match="non-negative"):
        measure.integrated_noise(freq, density)


# ------------------------------------------------------------------
# Noise efficiency factor
# ------------------------------------------------------------------

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19


def bipolar_noise(current, celsius, bandwidth):
    """Input noise of one bipolar transistor at current, which has NEF 1."""
    kelvin = celsius + 273.15
    thermal = BOLTZMANN * kelvin
    return np.sqrt(np.pi * thermal / CHARGE * 4 * thermal * bandwidth / (2 * current))


@pytest.mark.parametrize("scale", [1.0, 2.0, 5.4])
@pytest.mark.parametrize("celsius", [0.0, 27.0, 70.0])
def test_nef_against_one_bipolar(scale, celsius):
    noise = scale * bipolar_noise(6e-6, celsius, 999.5)
    assert measure.noise_efficiency_factor(noise, 6e-6, celsius, 999.5) == pytest.approx(
        scale, rel=1e-12)


def test_nef_published_figure():
    # 2.2 uVrms over 0.025 Hz .. 7.2 kHz at 16 uA and 300 K, given as NEF 4.0
    # in the table of measured performance of "A Low-Power Low-Noise CMOS
    # Amplifier for Neural Recording Applications" (IEEE JSSC, 2003)
    nef = measure.noise_efficiency_factor(2.2e-6, 16e-6, 26.85, 7.2e3 - 0.025)
    assert nef == pytest.approx(4.0, abs=0.05)


def test_nef_grows_with_current():
    low = measure.noise_efficiency_factor(2e-6, 4e-6, 27.0, 999.5)
    high = measure.noise_efficiency_factor(2e-6, 16e-6, 27.0, 999.5)
    assert high / low == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("noise, current, celsius, bandwidth, message", [
    (0.0,     6e-6,  27.0,    999.5, "input noise"),
    (2e-6,    -6e-6, 27.0,    999.5, "supply current"),
    (2e-6,    6e-6,  27.0,    0.0,   "bandwidth"),
    (2e-6,    6e-6,  -300.0,  999.5, "absolute zero"),
    (np.nan,  6e-6,  27.0,    999.5, "input noise"),
])
def test_nef_refuses_bad_input(noise, current, celsius, bandwidth, message):
    with pytest.raises(MeasurementError, match=message):
        measure.noise_efficiency_factor(noise, current, celsius, bandwidth)


@pytest.mark.parametrize("parts", [(3.0,), (1.0, 2.0), (2.0, 1.0)])
def test_noise_without_parts(parts):
    total = np.sqrt(16.0 + np.sum(np.square(parts)))
    assert measure.noise_without(total, *parts) == pytest.approx(4.0, rel=1e-12)


def test_noise_without_everything_raises():
    with pytest.raises(MeasurementError, match="hold all"):
        measure.noise_without(2.0, 1.5, 1.5)
    with pytest.raises(MeasurementError, match="non-negative"):
        measure.noise_without(2.0, -0.5)


# ------------------------------------------------------------------
# Sine fit and THD
# ------------------------------------------------------------------

def distorted_sine(time, frequency=10.0):
    phase = 2 * np.pi * frequency * time
    return (0.9 + np.sin(phase) + 0.01 * np.sin(2 * phase + 0.3)
            + 0.005 * np.cos(3 * phase - 1.1))


THD_EXPECTED = 100 * np.hypot(0.01, 0.005)      # 1.118 %


def test_thd_uniform_grid():
    time = np.linspace(0, 0.5, 5001)
    thd = measure.thd_percent(time, distorted_sine(time), 10.0, 4)
    assert thd == pytest.approx(THD_EXPECTED, rel=1e-3)


def random_grid(seed, shortest, longest, count):
    steps = np.random.default_rng(seed).uniform(shortest, longest, count)
    return np.concatenate(([0.0], np.cumsum(steps)))


def test_thd_nonuniform_grid():
    time = random_grid(7, 0.05e-3, 1.5e-3, 600)
    assert time[-1] > 0.4
    thd = measure.thd_percent(time, distorted_sine(time), 10.0, 4)
    assert thd == pytest.approx(THD_EXPECTED, rel=1e-2)


def test_thd_floor_on_coarse_grid():
    # Linear resampling alone reads about 0.02 % here.
    time = random_grid(11, 0.5e-3, 3e-3, 250)
    thd = measure.thd_percent(time, np.sin(2 * np.pi * 10.0 * time), 10.0, 4)
    assert thd < 1e-3


def test_thd_ignores_start_of_record():
    time = np.linspace(0, 0.537, 6001)
    signal = distorted_sine(time) + 0.5 * np.exp(-time / 0.02)
    thd = measure.thd_percent(time, signal, 10.0, 4)
    assert thd == pytest.approx(THD_EXPECTED, rel=1e-3)


def test_thd_repeated_time_point():
    time = np.linspace(0, 0.5, 5001)
    time = np.insert(time, 2500, time[2500])
    thd = measure.thd_percent(time, distorted_sine(time), 10.0, 4)
    assert thd == pytest.approx(THD_EXPECTED, rel=1e-3)


@pytest.mark.parametrize("slope", [0.04, -0.1])
def test_ramp_fit_slope_and_end_offset(slope):
    time = np.linspace(0, 0.5, 5001)
    signal = distorted_sine(time) + slope * time
    offset, fitted, phasors = measure.harmonic_ramp_fit(time, signal, 10.0, 4)
    assert fitted == pytest.approx(slope, rel=1e-3)
    assert offset == pytest.approx(0.9 + slope * 0.5, abs=1e-5)
    assert measure.thd_of(phasors) == pytest.approx(THD_EXPECTED, rel=1e-3)


def test_fit_without_ramp_mistakes_drift_for_offset():
    time = np.linspace(0, 0.5, 5001)
    signal = distorted_sine(time) + 0.1 * time
    offset, _ = measure.harmonic_fit(time, signal, 10.0, 4)
    assert offset == pytest.approx(0.9 + 0.1 * 0.3, abs=1e-4)


def test_sine_fit_amplitude_and_phase():
    time = np.linspace(0.013, 0.813, 4001)
    phase = 2 * np.pi * 10.0 * time
    signal = 0.2 + 0.3 * np.cos(phase + 0.7) + 0.05 * np.cos(2 * phase)
    amplitude, angle = measure.sine_fit(time, signal, 10.0, 4)
    assert amplitude == pytest.approx(0.3, rel=1e-4)
    assert angle == pytest.approx(0.7, abs=1e-4)


def test_short_record_raises():
    time = np.linspace(0, 0.3, 601)
    with pytest.raises(MeasurementError, match="shorter"):
        measure.thd_percent(time, distorted_sine(time), 10.0, 4)


def test_decreasing_time_raises():
    time = np.linspace(0, 0.5, 5001)
    time[100] = time[98]
    with pytest.raises(MeasurementError, match="increase"):
        measure.thd_percent(time, distorted_sine(time), 10.0, 4)


# ------------------------------------------------------------------
# Settling time
# ------------------------------------------------------------------

def test_exponential_settling():
    tau = 1e-4
    time = np.linspace(0, 2e-3, 20001)
    vcm = 0.9 + 0.01 * time / time[-1]
    signal = vcm - 0.9 * np.exp(-time / tau)
    settled = measure.settling_time(time, signal, vcm, 5e-3)
    assert settled == pytest.approx(tau * np.log(0.9 / 5e-3), rel=1e-3)


def test_ringing_settling():
    tau = 2e-4
    time = np.linspace(0, 5e-3, 50001)
    error = 0.5 * np.exp(-time / tau) * np.cos(2 * np.pi * 5e3 * time)
    settled = measure.settling_time(time, 0.9 + error, 0.9, 1e-3)

    # last excursion found on a finer grid
    fine = np.linspace(0, 5e-3, 2000001)
    excess = np.abs(0.5 * np.exp(-fine / tau) * np.cos(2 * np.pi * 5e3 * fine))
    expected = fine[np.flatnonzero(excess > 1e-3)[-1]]
    assert settled == pytest.approx(expected, abs=2e-7)


def test_late_glitch_resets_settling():
    time = np.linspace(0, 1.0, 1001)
    signal = np.zeros(time.size)
    signal[800] = 1.0
    settled = measure.settling_time(time, signal, 0.0, 0.1)
    assert 0.800 < settled < 0.801


def test_settling_from_start():
    time = np.linspace(0, 1.0, 1001)
    signal = np.zeros(time.size)
    assert measure.settling_time(time, signal, 0.0, 0.1, start=0.25) == 0.25
    assert measure.settling_time(time, signal, 0.0, 0.1) == 0.0


@pytest.mark.parametrize("kick", [0.3, -0.3])
def test_settling_after_a_late_start(kick):
    # a larger start-up error dies out before the kick at 40 ms
    tau, start = 2e-3, 40e-3
    time = np.linspace(0, 80e-3, 8001)
    signal = 0.5 - 0.8 * np.exp(-time / 1e-3)
    signal += np.where(time >= start, kick * np.exp(-(time - start) / tau), 0.0)
    settled = measure.settling_time(time, signal, 0.5, 5e-3, start=start)
    assert settled == pytest.approx(start + tau * np.log(0.3 / 5e-3), rel=1e-4)


def test_never_settles_raises():
    time = np.linspace(0, 1e-3, 1001)
    signal = 0.9 - 0.9 * np.exp(-time / 1e-3)
    with pytest.raises(MeasurementError, match="never settles"):
        measure.settling_time(time, signal, 0.9, 5e-3)


def first_order_steps(time, tau, steps):
    signal = np.full(time.size, 0.6)
    for start, size in steps:
        after = time > start
        signal[after] += size * (1 - np.exp(-(time[after] - start) / tau))
    return signal


@pytest.mark.parametrize("size", [3.7e-3, -3.7e-3])
def test_step_response_first_order(size):
    tau = 2e-4
    time = np.linspace(0, 40e-3, 400001)
    # a larger, later step lies outside the window and must not count
    signal = first_order_steps(time, tau, [(1e-3, size), (30e-3, 10 * size)])
    step, overshoot, settled = measure.step_response(time, signal, 1e-3, 20e-3)
    assert step == pytest.approx(size, rel=1e-6)
    assert overshoot == pytest.approx(0.0, abs=1e-9)
    assert settled == pytest.approx(tau * np.log(100), rel=1e-3)


@pytest.mark.parametrize("size", [0.27, -0.27])
def test_step_response_underdamped(size):
    damping, omega = 0.3, 2 * np.pi * 1e3
    time = np.linspace(0, 30e-3, 300001)
    later = np.clip(time - 5e-3, 0, None)
    damped = omega * np.sqrt(1 - damping ** 2)
    unit = 1 - np.exp(-damping * omega * later) * (
        np.cos(damped * later) + damping / np.sqrt(1 - damping ** 2) * np.sin(damped * later))
    _, overshoot, settled = measure.step_response(time, 0.6 + size * unit, 5e-3, 30e-3)
    assert overshoot == pytest.approx(np.exp(-np.pi * damping / np.sqrt(1 - damping ** 2)),
                                      rel=1e-3)
    # the envelope falls to 1 % near 2.5 ms, so the last excursion comes before it
    assert 2.0e-3 < settled < 2.6e-3


def test_step_response_without_step_raises():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(MeasurementError, match="no step"):
        measure.step_response(time, np.full(time.size, 0.6), 0.2e-3, 0.8e-3)


# ------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------

def test_integrator_phase_margin():
    freq = np.logspace(0, 6, 121)
    loop_gain = 1e3 / (1j * freq)
    margin, unity = measure.phase_margin(freq, loop_gain)
    assert margin == pytest.approx(90.0, abs=1e-6)
    assert unity == pytest.approx(1e3, rel=1e-6)


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_two_pole_phase_margin(order):
    dc_gain, pole_1, pole_2 = 1e4, 10.0, 20e3
    freq = np.logspace(-1, 7, 321)
    if order == "descending":
        freq = freq[::-1]
    loop_gain = dc_gain / ((1 + 1j * freq / pole_1) * (1 + 1j * freq / pole_2))

    # (1 + u/p1^2)(1 + u/p2^2) = A0^2 with u = f^2
    roots = np.roots([1 / (pole_1 * pole_2) ** 2,
                      1 / pole_1 ** 2 + 1 / pole_2 ** 2, 1 - dc_gain ** 2])
    unity = np.sqrt(roots[roots.real > 0].real[0])
    expected = 180 - np.degrees(np.arctan(unity / pole_1) + np.arctan(unity / pole_2))

    margin, found = measure.phase_margin(freq, loop_gain)
    assert found == pytest.approx(unity, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)


def test_three_pole_negative_margin():
    dc_gain, pole = 100.0, 1e3
    freq = np.logspace(0, 6, 241)
    loop_gain = dc_gain / (1 + 1j * freq / pole) ** 3
    unity = pole * np.sqrt(dc_gain ** (2 / 3) - 1)
    expected = 180 - 3 * np.degrees(np.arctan(unity / pole))

    margin, found = measure.phase_margin(freq, loop_gain)
    assert expected < 0
    assert found == pytest.approx(unity, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)


def resonant_loop(freq):
    # integrator crossing at 1 kHz, then a Q = 50 peak at 10 kHz above 1
    x = freq / 10e3
    return 1e3 / (1j * freq) / (1 - x ** 2 + 1j * x / 50)


def resonant_phase(freq):
    x = freq / 10e3
    return -90 - np.degrees(np.arctan2(x / 50, 1 - x ** 2))


def notched_loop(freq):
    # integrator crossing at 30 kHz, with a notch at 2 kHz below 1
    x = freq / 2e3
    return 30e3 / (1j * freq) * (1 - x ** 2 + 1j * x / 20) / (1 - x ** 2 + 1j * x)


def notched_phase(freq):
    x = freq / 2e3
    return -90 + np.degrees(np.arctan2(x / 20, 1 - x ** 2) - np.arctan2(x, 1 - x ** 2))


def right_half_plane_loop(freq):
    # two right-half-plane zeros lift |T| back through 1 near 100 kHz
    return 100 / (1j * freq) * (1 - 1j * freq / 1e3) * (1 - 1j * freq / 10e3)


def right_half_plane_phase(freq):
    return -90 - np.degrees(np.arctan(freq / 1e3) + np.arctan(freq / 10e3))


def unity_crossings(loop, phase):
    """Margins and frequencies of every crossing of |T| = 1, found on a fine grid."""
    fine = np.logspace(1, 6, 500001)
    above = np.abs(loop(fine)) > 1
    crossings = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        unity = brentq(lambda f: abs(loop(f)) - 1, fine[index], fine[index + 1], xtol=1e-9)
        crossings.append((180 + phase(unity), unity))
    return crossings


@pytest.mark.parametrize("loop, phase, worst", [
    (resonant_loop,         resonant_phase,         2),
    (notched_loop,          notched_phase,          0),
    (right_half_plane_loop, right_half_plane_phase, 1),
])
@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_worst_of_several_crossings(loop, phase, worst, order):
    crossings = unity_crossings(loop, phase)
    margins = [margin for margin, _ in crossings]
    assert len(crossings) in (2, 3)
    assert int(np.argmin(margins)) == worst
    assert max(margins) - min(margins) > 40

    freq = np.logspace(1, 6, 2001)
    if order == "descending":
        freq = freq[::-1]
    margin, unity = measure.phase_margin(freq, loop(freq))
    assert margin == pytest.approx(crossings[worst][0], abs=0.5)
    assert unity == pytest.approx(crossings[worst][1], rel=1e-3)


def test_resonant_loop_first_crossing_is_benign():
    crossings = unity_crossings(resonant_loop, resonant_phase)
    assert crossings[0][0] == pytest.approx(89.9, abs=0.05)
    assert crossings[-1][0] == pytest.approx(-77.4, abs=0.05)


def test_garbled_loop_raises():
    freq = np.logspace(0, 6, 121)
    loop_gain = 1e3 / (1j * freq)
    loop_gain[60] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        measure.phase_margin(freq, loop_gain)
    with pytest.raises(MeasurementError, match="lengths differ"):
        measure.phase_margin(freq, 1e3 / (1j * freq[:-1]))


def test_tian_combination():
    freq = np.logspace(0, 6, 61)
    forward = 1e3 / ((1 + 1j * freq / 10) * (1 + 1j * freq / 5e3))
    ratio = 0.3 + 1j * freq / 2e4
    combined = measure.tian_loop_gain(forward + ratio, (forward + 1) / ratio)
    assert np.allclose(combined, forward / (1 + ratio), rtol=1e-12)


def test_tian_ideal_current_injection():
    loop_gain = np.array([100 - 5j, 3 + 2j, -0.5 + 0.1j])
    combined = measure.tian_loop_gain(loop_gain, np.full(3, 1e15))
    assert np.allclose(combined, loop_gain, rtol=1e-9)


def test_loop_without_crossing_raises():
    freq = np.logspace(0, 3, 31)
    with pytest.raises(MeasurementError, match="does not cross"):
        measure.phase_margin(freq, 1e6 / (1j * freq))
    with pytest.raises(MeasurementError, match="below 1"):
        measure.phase_margin(freq, 1e-3 / (1j * freq))


# ------------------------------------------------------------------
# Mean power
# ------------------------------------------------------------------

def supply_current(time):
    return -(100e-6 + 50e-6 * np.sin(2 * np.pi * time))


def test_mean_power_nonuniform_grid():
    # dense where the current is high, so a plain sample mean reads high
    time = np.unique(np.concatenate((np.linspace(0, 0.5, 2001),
                                     np.linspace(0.5, 1.0, 201))))
    vdd = np.full(time.size, 1.8)
    isup = supply_current(time)
    assert np.mean(-vdd * isup) > 1.1 * 180e-6
    assert measure.mean_power(time, vdd, isup) == pytest.approx(180e-6, rel=1e-4)


def test_mean_power_window():
    time = np.linspace(0, 1.0, 1003)
    vdd = np.full(time.size, 1.8)
    expected = 1.8 * (100e-6 + 50e-6 * 2 / np.pi)
    power = measure.mean_power(time, vdd, supply_current(time), 0.0, 0.25)
    assert power == pytest.approx(expected, rel=1e-4)


def test_empty_window_raises():
    time = np.linspace(0, 1.0, 11)
    with pytest.raises(MeasurementError):
        measure.mean_power(time, np.ones(11), -np.ones(11), 0.5, 0.5)
    with pytest.raises(MeasurementError, match="outside"):
        measure.mean_power(time, np.ones(11), -np.ones(11), 0.5, 1.5)


# ------------------------------------------------------------------
# Edges and excursions
# ------------------------------------------------------------------

def test_crossings_by_direction():
    time = np.linspace(0, 4.0, 401)
    signal = np.sin(np.pi * time / 2)          # rises through 0.5 at 1/3, falls at 5/3
    assert measure.crossings(time, signal, 0.5, 1) == pytest.approx([1 / 3], abs=1e-4)
    assert measure.crossings(time, signal, 0.5, -1) == pytest.approx([5 / 3], abs=1e-4)
    assert measure.crossings(time, signal, 1.5, 1).size == 0
    with pytest.raises(MeasurementError):
        measure.crossings(time, signal, 0.5, 0)


@pytest.mark.parametrize("first, second", [(0.3e-3, -0.4e-3), (-0.4e-3, 0.3e-3)])
def test_largest_excursion_keeps_its_sign(first, second):
    time = np.linspace(0, 1.0, 1001)
    signal = 0.5 + np.interp(time, [0, 0.2, 0.3, 0.4, 0.6, 0.7, 0.8, 1.0],
                             [0, 0, first, 0, 0, second, 0, 0])
    excursion = measure.largest_excursion(time, signal, 0.5, 0.1)
    assert excursion == pytest.approx(second if abs(second) > abs(first) else first, rel=1e-9)
    assert measure.largest_excursion(time, signal, 0.5, 0.1, 0.5) == pytest.approx(first)
    with pytest.raises(MeasurementError, match="outside"):
        measure.largest_excursion(time, signal, 0.5, 1.5)


# ------------------------------------------------------------------
# Sampling switch
# ------------------------------------------------------------------

def gate_record(edges, stop=1e-3, swing=1.8):
    """A gate high between each pair of edges, with 10 ns ramps."""
    time = np.unique(np.concatenate([np.linspace(0, stop, 10001)]
                                    + [edge + np.linspace(-20e-9, 20e-9, 41)
                                       for pair in edges for edge in pair]))
    gate = np.zeros(time.size)
    for close, opens in edges:
        gate += np.interp(time, [close - 5e-9, close + 5e-9, opens - 5e-9, opens + 5e-9],
                          [0, swing, swing, 0], left=0, right=0)
    return time, gate


def test_switch_windows():
    edges = [(20e-6, 120e-6), (270e-6, 370e-6)]
    time, gate = gate_record(edges)
    windows = measure.switch_windows(time, gate)
    assert len(windows) == 2
    for (close, opens), (rise, fall) in zip(windows, edges):
        assert close == pytest.approx(rise, abs=1e-10)
        assert opens == pytest.approx(fall - 4e-9, abs=1e-10)


def test_switch_windows_refusals():
    time, gate = gate_record([(20e-6, 120e-6)])
    with pytest.raises(MeasurementError, match="never moves"):
        measure.switch_windows(time, 0 * gate)
    with pytest.raises(MeasurementError, match="still closed"):
        measure.switch_windows(time[time < 100e-6], gate[time < 100e-6])
    with pytest.raises(MeasurementError, match="never closes"):
        measure.switch_windows(time, np.where(time < 1e-4, 1.8, 0.0))


@pytest.mark.parametrize("tau", [2e-6, 5e-6])
def test_acquisition_time(tau):
    time = np.linspace(0, 200e-6, 200001)
    close, opens = 20e-6, 120e-6
    sampled = np.where(time < close, 0.0, 0.5 * (1 - np.exp(-(time - close) / tau)))
    acquired = measure.acquisition_time(time, sampled, 0.5, 0.2e-3, close, opens)
    assert acquired == pytest.approx(tau * np.log(0.5 / 0.2e-3), rel=1e-4)


def test_acquisition_outside_band_raises():
    time = np.linspace(0, 200e-6, 2001)
    sampled = np.full(time.size, 0.5005)
    with pytest.raises(measure.NotSettled, match="0.5 mV from rest"):
        measure.acquisition_time(time, sampled, 0.5, 0.2e-3, 20e-6, 120e-6)
    with pytest.raises(MeasurementError, match="opens before"):
        measure.acquisition_time(time, sampled, 0.5, 0.2e-3, 120e-6, 20e-6)
