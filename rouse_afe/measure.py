# ------------------------------------------------------------------
# measure.py -- gain, corner, noise and distortion extraction
# ------------------------------------------------------------------

import numpy as np
from scipy.interpolate import CubicSpline

HALF_POWER_DB = 10 * np.log10(2)      # 3.0103 dB
BOLTZMANN     = 1.380649e-23          # J/K
CHARGE        = 1.602176634e-19       # C
ZERO_CELSIUS  = 273.15                # K


class MeasurementError(ValueError):
    pass


class NotSettled(MeasurementError):
    """The signal is still outside its band at the end of the record."""


# ------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------

def _finite(values, name):
    values = np.asarray(values)
    if values.ndim != 1 or values.size < 2:
        raise MeasurementError(f"{name}: need a 1-D record of 2 or more points")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name}: holds NaN or inf")
    return values


def _by_frequency(freq, *columns):
    """Sweep sorted to ascending frequency, which must be monotonic."""
    freq = _finite(freq, "frequency").real.astype(float)
    columns = [_finite(column, "response") for column in columns]
    if any(column.shape != freq.shape for column in columns):
        raise MeasurementError("frequency and response lengths differ")
    if np.any(freq <= 0):
        raise MeasurementError("frequency must be positive")

    step = np.diff(freq)
    if np.all(step < 0):
        freq = freq[::-1]
        columns = [column[::-1] for column in columns]
    elif not np.all(step > 0):
        raise MeasurementError("frequency sweep is not monotonic")
    return (freq, *columns)


def _by_time(time, *columns):
    """Record with repeated time points dropped, which must then rise."""
    time = _finite(time, "time").astype(float)
    columns = [_finite_or_scalar(column) for column in columns]
    if any(column.ndim and column.shape != time.shape for column in columns):
        raise MeasurementError("time and signal lengths differ")
    columns = [np.broadcast_to(column, time.shape) for column in columns]

    # Keep the later of two samples at one time, because ngspice can
    # repeat a time point at a breakpoint.
    keep = np.append(np.diff(time) != 0, True)
    time = time[keep]
    columns = [column[keep] for column in columns]
    if np.any(np.diff(time) < 0) or time.size < 2:
        raise MeasurementError("time does not increase")
    return (time, *columns)


def _finite_or_scalar(values):
    values = np.asarray(values, dtype=float)
    if values.ndim == 0:
        if not np.isfinite(values):
            raise MeasurementError("target is NaN or inf")
        return values
    return _finite(values, "signal")


def _inside(value, low, high, name):
    # Allow a relative 1e-9 past the ends, because a sweep end written by
    # ngspice can miss a round value by an ulp.
    slack = 1e-9 * max(abs(low), abs(high))
    if not low - slack <= value <= high + slack:
        raise MeasurementError(f"{name} {value:g} lies outside the record "
                               f"{low:g} .. {high:g}")
    return min(max(value, low), high)


# ------------------------------------------------------------------
# Frequency response
# ------------------------------------------------------------------

def level_db(response):
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise MeasurementError("response is exactly zero at some point")
    return 20 * np.log10(magnitude)


def gain_db(freq, response, f_mid=40.0):
    """|H| at f_mid in dB, interpolated in log frequency."""
    freq, response = _by_frequency(freq, response)
    f_mid = _inside(f_mid, freq[0], freq[-1], "frequency")
    return float(np.interp(np.log10(f_mid), np.log10(freq),
                           level_db(response)))


def band_edges(freq, response, f_mid=40.0, drop_db=HALF_POWER_DB):
    """High-pass and low-pass corners drop_db under the gain at f_mid."""
    freq, response = _by_frequency(freq, response)
    f_mid = _inside(f_mid, freq[0], freq[-1], "mid-band frequency")

    log_freq = np.log10(freq)
    level = level_db(response)
    log_mid = np.log10(f_mid)
    reference = np.interp(log_mid, log_freq, level)
    threshold = reference - drop_db

    # walk outward from f_mid
    below = log_freq < log_mid
    above = log_freq > log_mid
    high_pass = _first_crossing(
        np.append(log_mid, log_freq[below][::-1]),
        np.append(reference, level[below][::-1]), threshold, "high-pass")
    low_pass = _first_crossing(
        np.append(log_mid, log_freq[above]),
        np.append(reference, level[above]), threshold, "low-pass")
    return 10 ** high_pass, 10 ** low_pass


def _first_crossing(log_freq, level, threshold, edge):
    under = np.flatnonzero(level <= threshold)
    if under.size == 0:
        raise MeasurementError(f"{edge} corner is not crossed inside the "
                               f"sweep")
    index = under[0]
    fraction = (level[index - 1] - threshold) / (level[index - 1] - level[index])
    return log_freq[index - 1] + fraction * (log_freq[index] - log_freq[index - 1])


# ------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------

def integrated_noise(freq, density, f_start=0.5, f_stop=1000.0):
    """RMS of a density in V/sqrt(Hz) over f_start .. f_stop, in V."""
    freq, density = _by_frequency(freq, density)
    density = np.asarray(density)
    if np.iscomplexobj(density) or np.any(density < 0):
        raise MeasurementError("noise density must be real and non-negative")
    if not f_start < f_stop:
        raise MeasurementError("noise band is empty")
    f_start = _inside(f_start, freq[0], freq[-1], "noise band start")
    f_stop = _inside(f_stop, freq[0], freq[-1], "noise band stop")

    power = density.astype(float) ** 2
    inside = (freq > f_start) & (freq < f_stop)
    band = np.concatenate(([f_start], freq[inside], [f_stop]))
    band_power = np.concatenate(([_power_at(f_start, freq, power)],
                                 power[inside],
                                 [_power_at(f_stop, freq, power)]))
    return float(np.sqrt(np.sum(_segment_areas(band, band_power))))


def _power_at(f, freq, power):
    index = int(np.clip(np.searchsorted(freq, f), 1, freq.size - 1))
    f0, f1 = freq[index - 1], freq[index]
    p0, p1 = power[index - 1], power[index]
    if p0 > 0 and p1 > 0:
        return p0 * (p1 / p0) ** (np.log(f / f0) / np.log(f1 / f0))
    return p0 + (p1 - p0) * (f - f0) / (f1 - f0)


def _segment_areas(freq, power):
    """Areas of the segments, exact for a power law between points."""
    f0, f1 = freq[:-1], freq[1:]
    p0, p1 = power[:-1], power[1:]
    linear = 0.5 * (p0 + p1) * (f1 - f0)

    # p = p0 (f/f0)^slope integrates to p0 f0 L (e^x - 1)/x, x = (slope+1) L
    positive = (p0 > 0) & (p1 > 0)
    span = np.log(f1 / f0)
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = np.log(p1 / p0) / span
        exponent = (slope + 1) * span
        growth = np.where(np.abs(exponent) > 1e-12,
                          np.expm1(exponent) / exponent, 1 + exponent / 2)
        power_law = p0 * f0 * span * growth
    return np.where(positive, power_law, linear)


def noise_without(total, *parts):
    """RMS of total with the uncorrelated parts taken out in power."""
    values = np.array([total, *parts], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MeasurementError("noise figures must be finite and non-negative")
    rest = total ** 2 - np.sum(values[1:] ** 2)
    if rest <= 0:
        raise MeasurementError(f"the parts ({', '.join(f'{part:.4g}' for part in parts)}) "
                               f"hold all of the total noise {total:.4g}")
    return float(np.sqrt(rest))


def noise_efficiency_factor(noise_rms, current, celsius, bandwidth):
    """NEF of an input-referred noise in Vrms over bandwidth, at current in A.

    The noise is compared with that of one bipolar transistor carrying the
    whole current, sqrt(pi UT 4kT BW / (2 I)).
    """
    if not (np.isfinite(noise_rms) and noise_rms > 0):
        raise MeasurementError(f"input noise {noise_rms:g} V is not positive")
    if not (np.isfinite(current) and current > 0):
        raise MeasurementError(f"supply current {current:g} A is not positive")
    if not (np.isfinite(bandwidth) and bandwidth > 0):
        raise MeasurementError(f"bandwidth {bandwidth:g} Hz is not positive")
    kelvin = celsius + ZERO_CELSIUS
    if not (np.isfinite(kelvin) and kelvin > 0):
        raise MeasurementError(f"temperature {celsius:g} C is below absolute zero")

    thermal = BOLTZMANN * kelvin
    ut = thermal / CHARGE
    return float(noise_rms * np.sqrt(2 * current / (np.pi * ut * 4 * thermal * bandwidth)))


# ------------------------------------------------------------------
# Sine records
# ------------------------------------------------------------------

def harmonic_fit(time, signal, frequency, cycles, harmonics=10):
    """Offset and phasors of harmonics 1..K over the last whole cycles.

    The phasor X_k gives the term Re(X_k exp(j 2 pi k f t)), so its angle
    is the phase of a cosine referred to t = 0.
    """
    offset, _, phasors = harmonic_ramp_fit(time, signal, frequency, cycles,
                                           harmonics, ramp=False)
    return offset, phasors


def harmonic_ramp_fit(time, signal, frequency, cycles, harmonics=10, ramp=True):
    """Offset at the window's end, slope in units/s and harmonic phasors.

    With ramp, a straight drift of the mean over the window is fitted
    beside the harmonics, so a mean that still settles neither leaks into
    the harmonics nor hides in the offset.
    """
    if not (frequency > 0 and cycles >= 1 and cycles == int(cycles)
            and harmonics >= 1):
        raise MeasurementError("fit needs a positive frequency, a whole "
                               "number of cycles and one harmonic or more")
    cycles = int(cycles)
    time, signal = _by_time(time, signal)
    duration = cycles / frequency
    stop = time[-1]
    start = stop - duration
    if start < time[0] - 1e-9 * duration:
        raise MeasurementError(f"record of {time[-1] - time[0]:g} s is shorter "
                               f"than {cycles} cycles of {frequency:g} Hz")

    # resample on a uniform midpoint grid
    first = max(int(np.searchsorted(time, start)) - 3, 0)
    window_points = time.size - first
    per_cycle = max(16 * harmonics, 2 * int(np.ceil(window_points / cycles)))
    count = int(per_cycle * cycles)
    grid = start + (np.arange(count) + 0.5) * (duration / count)
    resampled = CubicSpline(time[first:], signal[first:])(grid)

    # least-squares fit of offset, drift and harmonics
    phase = 2 * np.pi * frequency * np.outer(grid, np.arange(1, harmonics + 1))
    columns = [np.ones(count), np.cos(phase), np.sin(phase)]
    if ramp:
        columns.append((grid - stop)[:, None])
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, resampled, rcond=None)
    cosine = coefficients[1:harmonics + 1]
    sine = coefficients[harmonics + 1:2 * harmonics + 1]
    slope = float(coefficients[-1]) if ramp else 0.0
    return float(coefficients[0]), slope, cosine - 1j * sine


def thd_percent(time, signal, frequency, cycles, harmonics=10):
    _, phasors = harmonic_fit(time, signal, frequency, cycles, harmonics)
    return thd_of(phasors)


def thd_of(phasors):
    """THD in % of fitted harmonic phasors, fundamental first."""
    amplitudes = np.abs(phasors)
    if amplitudes[0] == 0:
        raise MeasurementError("no fundamental in the record")
    return float(100 * np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def sine_fit(time, signal, frequency, cycles, harmonics=10):
    """Amplitude and cosine phase (rad) of the fundamental."""
    _, phasors = harmonic_fit(time, signal, frequency, cycles, harmonics)
    return float(np.abs(phasors[0])), float(np.angle(phasors[0]))


# ------------------------------------------------------------------
# Transients
# ------------------------------------------------------------------

def settling_time(time, signal, target, tolerance, start=None):
    """Time after which |signal - target| stays within tolerance."""
    if not tolerance > 0:
        raise MeasurementError("tolerance must be positive")
    time, signal, target = _by_time(time, signal, target)
    if start is not None:
        start = _inside(start, time[0], time[-1], "settling start")
        later = time > start
        signal = np.concatenate(([np.interp(start, time, signal)],
                                 signal[later]))
        target = np.concatenate(([np.interp(start, time, target)],
                                 target[later]))
        time = np.concatenate(([start], time[later]))

    error = np.abs(signal - target)
    outside = np.flatnonzero(error > tolerance)
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        raise NotSettled(f"never settles within {tolerance:g}, error "
                               f"{error[-1]:g} at the end of the record")

    fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def step_response(time, signal, start, stop, band=0.01):
    """Step, overshoot (fraction of the step) and settling time of one event.

    The step runs from the value at start to the mean of the last 5 % of
    start .. stop, and the settling time counts from start until the signal
    stays within band times the step of that final value.
    """
    span, values, final, step = _event(time, signal, start, stop)
    overshoot = max(0.0, float(np.max((values - final) * np.sign(step)))) / abs(step)
    settled = settling_time(span, values, final, band * abs(step))
    return step, overshoot, settled - span[0]


def _event(time, signal, start, stop):
    """One event's record from start to stop, its final value and its step.

    The step runs from the value at start to the mean of the last 5 % of
    start .. stop.
    """
    time, signal = _by_time(time, signal)
    start = _inside(start, time[0], time[-1], "event start")
    stop = _inside(stop, time[0], time[-1], "event stop")
    if not start < stop:
        raise MeasurementError("event window is empty")

    initial = float(np.interp(start, time, signal))
    final = window_mean(time, signal, stop - 0.05 * (stop - start), stop)
    step = final - initial
    if abs(step) < 1e-9:
        raise MeasurementError(f"no step between {start:g} and {stop:g} s")

    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([initial], signal[inside],
                             [np.interp(stop, time, signal)]))
    return span, values, final, step


def crossings(time, signal, level, direction):
    """Times at which signal passes level, rising (direction +1) or falling (-1)."""
    if direction not in (1, -1):
        raise MeasurementError("direction must be +1 or -1")
    time, signal = _by_time(time, signal)
    above = (signal - level) * direction > 0
    index = np.flatnonzero(~above[:-1] & above[1:])
    before, after = signal[index], signal[index + 1]
    fraction = (level - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def largest_excursion(time, signal, reference, start, stop=None):
    """Signed deviation of largest size from reference over start .. stop."""
    time, signal = _by_time(time, signal)
    stop = time[-1] if stop is None else stop
    start = _inside(start, time[0], time[-1], "excursion start")
    stop = _inside(stop, time[0], time[-1], "excursion stop")
    if not start < stop:
        raise MeasurementError("excursion window is empty")
    deviation = _window(time, signal, start, stop) - reference
    return float(deviation[np.argmax(np.abs(deviation))])


def _window(time, values, start, stop):
    inside = (time > start) & (time < stop)
    return np.concatenate(([np.interp(start, time, values)], values[inside],
                           [np.interp(stop, time, values)]))


# ------------------------------------------------------------------
# Sampled records
# ------------------------------------------------------------------

def switch_windows(time, gate, on=0.5, off=0.9):
    """Each closing of a switch driven by gate, as the times it closes and opens.

    The switch closes when gate rises through the fraction `on` of its
    swing, and starts to open when gate falls back through `off`.
    """
    if not (0 < on < 1 and 0 < off < 1):
        raise MeasurementError("switch thresholds must lie inside the gate swing")
    time, gate = _by_time(time, gate)
    low, high = float(np.min(gate)), float(np.max(gate))
    if not high - low > 0:
        raise MeasurementError("switch gate never moves")

    closes = crossings(time, gate, low + on * (high - low), 1)
    opens = crossings(time, gate, low + off * (high - low), -1)
    windows = []
    for close in closes:
        later = opens[opens > close]
        if later.size == 0:
            raise MeasurementError(f"the record ends while the switch closed at {close:g} s "
                                   f"is still closed")
        windows.append((float(close), float(later[0])))
    if not windows:
        raise MeasurementError("switch never closes in the record")
    return windows


def acquisition_time(time, sampled, rest, tolerance, close, opens):
    """Time from close until sampled stays within tolerance of rest before opens."""
    time, sampled = _by_time(time, sampled)
    close = _inside(close, time[0], time[-1], "switch close")
    opens = _inside(opens, time[0], time[-1], "switch open")
    if not close < opens:
        raise MeasurementError("switch opens before it closes")
    inside = (time > close) & (time < opens)
    span = np.concatenate(([close], time[inside], [opens]))
    try:
        settled = settling_time(span, _window(time, sampled, close, opens), rest, tolerance)
    except NotSettled:
        error = np.interp(opens, time, sampled) - rest
        raise NotSettled(f"sample taken at {close:g} s is {1e3 * error:.3g} mV from rest "
                         f"when its switch opens, outside {1e3 * tolerance:g} mV") from None
    return settled - close


def reversal(time, signal, start, stop):
    """Largest move against the step of one event, as a fraction of the step.

    The step runs from the value at start to the mean of the last 5 % of
    start .. stop, as in step_response. A line that falls monotonically
    gives 0; one that falls 0.8 V, rises 20 mV on the way and falls on
    gives 0.025. An undershoot that recovers counts as a reversal too.
    """
    _, values, _, step = _event(time, signal, start, stop)
    along = values * np.sign(step)
    return float(np.max(np.maximum.accumulate(along) - along)) / abs(step)


def window_mean(time, values, start=None, stop=None):
    """Mean of a nonuniformly sampled record over start .. stop."""
    time, values = _by_time(time, values)
    start = time[0] if start is None else _inside(start, time[0], time[-1],
                                                  "window start")
    stop = time[-1] if stop is None else _inside(stop, time[0], time[-1],
                                                 "window stop")
    if not start < stop:
        raise MeasurementError("averaging window is empty")

    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    return float(np.trapezoid(samples, span) / (stop - start))


def mean_power(time, vdd, isup, start=None, stop=None):
    """Mean power drawn from the supply, in W."""
    time, vdd, isup = _by_time(time, vdd, isup)
    # the current of a delivering source is negative in ngspice
    return window_mean(time, -vdd * isup, start, stop)


# ------------------------------------------------------------------
# Loop stability
# ------------------------------------------------------------------

def tian_loop_gain(tv, ti):
    """Loop gain from the voltage- and current-injection loop gains."""
    tv = np.asarray(tv)
    ti = np.asarray(ti)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freq, loop_gain):
    """Lowest phase margin in degrees over every crossing of |T| = 1, and its frequency.

    A resonance can take |T| through 1 several times, in either direction,
    and the worst of those crossings sets the stability of 1/(1+T).
    """
    freq, loop_gain = _by_frequency(freq, loop_gain)
    log_freq = np.log10(freq)
    level = level_db(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    if level[0] <= 0:
        raise MeasurementError("|T| is below 1 at the lowest frequency")
    above = level > 0
    index = np.flatnonzero(above[:-1] != above[1:])
    if index.size == 0:
        raise MeasurementError("|T| does not cross 1 inside the sweep")

    fraction = level[index] / (level[index] - level[index + 1])
    log_unity = log_freq[index] + fraction * (log_freq[index + 1] - log_freq[index])
    margin = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])
    worst = int(np.argmin(margin))
    return float(margin[worst]), float(10 ** log_unity[worst])
