# ------------------------------------------------------------------
# post.py -- figures of a finished testbench run
# ------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

# Keep BLAS on one thread, because the fits are small and the machine is shared.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np

from rouse_afe import measure
from rouse_afe.raw import RawFileError, plot_holding, vectors

F_MID         = 40.0                  # Hz, mid-band reference
F_PSRR        = 100.0                 # Hz
NOISE_BAND    = (0.5, 1000.0)         # Hz
ELECTRODES    = ("rep", "ren")        # source resistors in every channel bench
SETTLE_RAISED = 0.5                   # V, settle counts as raised above this
RELEASE_KICK  = 1e-3                  # s, kick after the release, kept apart
SAMPLE_BAND   = 0.2e-3                # V, half an LSB of 12 bits over 1.8 V


# ------------------------------------------------------------------
# Raw file access
# ------------------------------------------------------------------

def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR") or ".")


# ngspice notes the fallback as "Transient op started", then "Transient op
# finished successfully" or "Transient op failed". Any case and spacing of
# "transient op" or "transient operating point" is taken as the fallback.
TRANSIENT_OP = re.compile(r"transient[\s_-]*op(erating[\s_-]*point)?\b", re.IGNORECASE)


def check_operating_point():
    """Refuse a run whose failed operating point fell back to a transient one."""
    log = run_folder() / "run.log"
    if not log.is_file():
        raise RawFileError(f"{log}: no run log, so the operating point cannot be checked")
    text = log.read_text(errors="replace")
    found = TRANSIENT_OP.search(text)
    if found:
        raise RawFileError(f"{log}: the operating point fell back to a transient one "
                           f"('{found.group(0)}')")


def load(file_name, *names):
    """Vectors `names` from the one plot of a raw file that holds them."""
    return vectors(run_folder() / file_name, *names)


def differential_response(file_name):
    freq, out, ep, en = load(file_name, "frequency", "v(out)", "v(ep)", "v(en)")
    with np.errstate(divide="ignore", invalid="ignore"):
        return freq, out / (ep - en)


# ------------------------------------------------------------------
# Testbenches
# ------------------------------------------------------------------

def band(file_name):
    """Gain at F_MID and both corners of the differential response in a raw file."""
    freq, response = differential_response(file_name)
    f_hp, f_lp = measure.band_edges(freq, response, F_MID)
    return measure.gain_db(freq, response, F_MID), f_hp, f_lp


def bench_ac(options):
    gain, f_hp, f_lp = band("ac.raw")
    return [("gain_db", gain),
            ("fhp_hz",  f_hp),
            ("flp_hz",  f_lp)]


# Device totals in ngspice's integrated noise plot, by block
NOISE_GROUPS = {
    "pair":       (r"\.xota\.xm[12]\.",),
    "load":       (r"\.xota\.xm[34][a-g]\.",),
    "pseudo":     (r"\.xpr\.xm(ra|rb|fa|fb)\.",),
    "electrodes": (r"^rep$", r"^ren$"),
}
NOISE_PARTS = re.compile(r"[._](1overf|id|ig[bds]|rb[dps][bds]|rbpb|r[dgs]|thermal)$")


def noise_groups(totals):
    """Input power of each group of device totals, with the rest as the remainder."""
    devices = {name: value for name, value in totals.items() if not NOISE_PARTS.search(name)}
    powers = {group: 0.0 for group in NOISE_GROUPS}
    for name, value in devices.items():
        groups = [group for group, patterns in NOISE_GROUPS.items()
                  if any(re.search(pattern, name) for pattern in patterns)]
        if len(groups) > 1:
            raise measure.MeasurementError(f"noise total '{name}' falls in the groups "
                                           f"{', '.join(groups)}")
        if groups:
            powers[groups[0]] += value ** 2
    for group, power in powers.items():
        if power == 0:
            raise measure.MeasurementError(f"no device of the {group} group in the noise totals")
    return powers


def integrated_totals(file_name):
    plot = plot_holding(run_folder() / file_name, "onoise_total")
    totals = {}
    for name in plot.vectors:
        bare = re.sub(r"^v\((.*)\)$", r"\1", name)
        if bare.startswith(("onoise_total.", "onoise_total_")):
            device = bare[len("onoise_total."):]
            if device in totals:
                raise measure.MeasurementError(f"{file_name}: two noise totals of '{device}'")
            totals[device] = float(np.real(plot.vector(name)[0]))
    return float(np.real(plot.vector("onoise_total")[0])), totals


def supply_current(file_name):
    """Current drawn from vsup and the temperature in C, from one operating point."""
    isup, celsius = load(file_name, "i(vsup)", "celsius")
    if isup.size != 1 or celsius.size != 1:
        raise measure.MeasurementError(f"{file_name}: expected one operating point, "
                                       f"found {isup.size}")
    # the current of a delivering source is negative in ngspice
    return -float(np.real(isup[0])), float(np.real(celsius[0]))


def bench_noise(options):
    freq, density, *electrodes = load("noise.raw", "frequency", "onoise_spectrum",
                                      *(f"onoise_{name}" for name in ELECTRODES))
    vn_out = measure.integrated_noise(freq, density, *NOISE_BAND)
    gain = 10 ** (measure.gain_db(*differential_response("gain.raw"), F_MID) / 20)

    # NEF of the amplifier alone, from the supply current at the same
    # operating point and without the electrodes' own thermal noise
    electrode_out = measure.integrated_noise(freq, np.sqrt(np.sum(np.square(electrodes), 0)),
                                             *NOISE_BAND)
    amplifier = measure.noise_without(vn_out, electrode_out) / gain
    current, celsius = supply_current("supply.raw")
    nef = measure.noise_efficiency_factor(amplifier, current, celsius,
                                          NOISE_BAND[1] - NOISE_BAND[0])

    figures = [("vn_in_uvrms",  1e6 * vn_out / gain),
               ("vn_out_uvrms", 1e6 * vn_out),
               ("vn_amp_uvrms", 1e6 * amplifier),
               ("isup_ua",      1e6 * current),
               ("nef",          nef)]

    if not options.groups:
        return figures

    # ngspice integrates its totals over the sweep, which runs past the band
    # at both ends, so the groups are shares of the band's figure
    total, totals = integrated_totals("noise_total.raw")
    powers = noise_groups(totals)

    # the groups can only exceed the total by rounding
    rest = total ** 2 - sum(powers.values())
    if rest < -1e-6 * total ** 2:
        raise measure.MeasurementError("the noise groups add up to more than the total")
    rest = max(rest, 0.0)
    for group, power in [*powers.items(), ("rest", rest)]:
        figures.append((f"vn_{group}_uvrms", 1e6 * vn_out / gain * np.sqrt(power) / total))
    return figures


def bench_thd(options):
    time, out, vcm = load("thd.raw", "time", "v(out)", "v(vcm)")
    offset, slope, phasors = measure.harmonic_ramp_fit(
        time, out, options.freq, options.cycles, options.harmonics)

    # the offset of the fit against vcm gives the shift of the output's
    # mean that the pseudo-resistor's rectification leaves, and its slope
    # says whether the warm-up let that shift settle
    reference = measure.window_mean(time, vcm, time[-1] - options.cycles / options.freq)
    return [("thd_pct",       measure.thd_of(phasors)),
            ("out_shift_mv",  1e3 * (offset - reference)),
            ("out_drift_mv",  1e3 * slope / options.freq)]


def bench_psrr(options):
    differential = measure.gain_db(*differential_response("psrr_dm.raw"), F_PSRR)
    freq, out, vdd = load("psrr_sup.raw", "frequency", "v(out)", "v(vdd)")
    with np.errstate(divide="ignore", invalid="ignore"):
        supply = measure.gain_db(freq, out / vdd, F_PSRR)
    return [("psrr_db", differential - supply)]


def bench_power(options):
    time, vdd, isup = load("power.raw", "time", "v(vdd)", "i(vsup)")
    start = 0.5 * (time[0] + time[-1])
    return [("power_uw", 1e6 * measure.mean_power(time, vdd, isup, start))]


def bench_function(options):
    time, out, ep, en = load("function.raw", "time", "v(out)", "v(ep)", "v(en)")
    fit = (options.freq, options.cycles, options.harmonics)
    output, _ = measure.sine_fit(time, out, *fit)
    source, _ = measure.sine_fit(time, ep - en, *fit)
    if source == 0:
        raise measure.MeasurementError("no input sine between ep and en")
    return [("gain_db", 20 * np.log10(output / source))]


def bench_loop(options):
    freq, tv, ti = load("loop.raw", "frequency", "tv", "ti")
    with np.errstate(divide="ignore", invalid="ignore"):
        loop_gain = measure.tian_loop_gain(tv, ti)
    margin, unity = measure.phase_margin(freq, loop_gain)
    return [("pm_deg", margin),
            ("ugf_hz", unity)]


class Release(NamedTuple):
    start:  float                     # s, settle leaves its high level
    middle: float                     # s, settle passes half of it


def settle_release(time, settle):
    """The one falling edge of settle, or None if settle is never raised."""
    high = float(np.max(settle))
    if high < SETTLE_RAISED:
        return None
    starts = measure.crossings(time, settle, 0.99 * high, -1)
    middles = measure.crossings(time, settle, 0.5 * high, -1)
    if middles.size != 1:
        raise measure.MeasurementError(f"settle falls {middles.size} times, expected once")
    if settle[-1] > 0.5 * high:
        raise measure.MeasurementError("settle rises again after its release")
    return Release(float(starts[starts <= middles[0]][-1]), float(middles[0]))


def bench_startup(options):
    time, out, vcm, vp, settle = load("startup.raw", "time", "v(out)", "v(vcm)", "v(vp)",
                                      "v(settle)")
    release = settle_release(time, settle)
    end = time[-1] if release is None else release.start

    # out can pass through vcm long before vp has charged, so the
    # channel counts as settled only once both stay in the band
    span = np.append(time[time < end], end)
    settled = []
    for name, node in (("out", out), ("vp", vp)):
        try:
            settled.append(measure.settling_time(span, np.interp(span, time, node),
                                                 np.interp(span, time, vcm), options.tol))
        except measure.NotSettled:
            if release is None:
                raise
            error = np.interp(end, time, node) - np.interp(end, time, vcm)
            raise measure.NotSettled(f"{name} is {1e3 * error:.3g} mV from vcm when settle "
                                     f"falls at {end:g} s, outside {1e3 * options.tol:g} mV") \
                from None
    figures = [("settle_s", max(settled))]

    # release kick, then what stays from 1 ms on
    if release is not None:
        reference = float(np.interp(release.start, time, out))
        later = release.middle + RELEASE_KICK
        if later >= time[-1]:
            raise measure.MeasurementError(f"the record ends within {1e3 * RELEASE_KICK:g} ms "
                                           f"of the release at {release.middle:g} s")
        kick = measure.largest_excursion(time, out, reference, release.start, later)
        excursion = measure.largest_excursion(time, out, reference, later)
        figures += [("release_kick_mv",      1e3 * kick),
                    ("release_excursion_mv", 1e3 * excursion)]

    return figures + [("out_error_mv", 1e3 * abs(out[-1] - vcm[-1])),
                      ("vp_error_mv",  1e3 * abs(vp[-1] - vcm[-1]))]


def bench_sampling(options):
    time, out, sampled, gate = load("sampling.raw", "time", "v(out)", "v(sample)",
                                    "v(track)")
    windows = measure.switch_windows(time, gate)

    # The run starts at the operating point, so out's rest is its first
    # value. It holds for every sample, so one that starts before out has
    # recovered from the last counts against it.
    rest = float(out[0])
    acquisition, dips, errors = [], [], []
    for close, opens in windows:
        acquisition.append(measure.acquisition_time(time, sampled, rest, options.tol,
                                                    close, opens))
        dips.append(-measure.largest_excursion(time, out, rest, close, opens))
        errors.append(float(np.interp(opens, time, sampled)) - rest)

    return [("acquisition_us",  1e6 * max(acquisition)),
            ("out_dip_mv",      1e3 * max(dips)),
            ("sample_error_mv", 1e3 * errors[int(np.argmax(np.abs(errors)))])]


def bench_step(options):
    time, out, vcm = load("step.raw", "time", "v(out)", "v(vcm)")
    after = time >= options.step
    if not after.any():
        raise measure.MeasurementError(f"the record ends before the step at {options.step} s")
    recovered = measure.settling_time(time, out, vcm, options.tol, start=options.step)
    return [("recovery_s",   recovered - options.step),
            ("out_peak_mv",  1e3 * np.max(np.abs(out[after] - vcm[after])))]


def bench_replica_loop(options):
    time, *lines = load("replica_loop.raw", "time", *options.node)
    figures = []
    release = []
    for node, values in zip(options.node, lines):
        for name, start, stop in options.event:
            start, stop = float(start), float(stop)
            step, overshoot, settled = measure.step_response(time, values, start, stop)
            figures += [(f"overshoot_{node}_{name}_pct", 100 * overshoot),
                        (f"settle_{node}_{name}_us",    1e6 * settled)]
            if name != options.release:
                continue
            if step > 0:
                raise measure.MeasurementError(f"{node} rises at the release ({name})")
            turned = measure.reversal(time, values, start, stop)
            figures.append((f"reversal_{node}_{name}_pct", 100 * turned))
            release.append((overshoot, turned, settled))

    # The gate lines fall at the release, so their overshoot is an undershoot
    if options.release is not None:
        if not release:
            raise measure.MeasurementError(f"no event is named {options.release}")
        undershoot, turned, settled = (max(column) for column in zip(*release))
        figures += [("release_undershoot_pct", 100 * undershoot),
                    ("release_reversal_pct",   100 * turned),
                    ("release_settle_us",      1e6 * settled)]
    return figures


def bench_oplog(options):
    """A bench that prints its own figures: only its log is checked."""
    return []


BENCHES = {
    "ac":       bench_ac,
    "noise":    bench_noise,
    "thd":      bench_thd,
    "psrr":     bench_psrr,
    "power":    bench_power,
    "function": bench_function,
    "loop":     bench_loop,
    "startup":  bench_startup,
    "sampling": bench_sampling,
    "step":     bench_step,
    "replica_loop": bench_replica_loop,
    "oplog":    bench_oplog,
}


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(
        prog="python3 -m rouse_afe.post",
        description="Print the figures of a testbench run in $SIGNOFF_DIR.")
    benches = top.add_subparsers(dest="bench", required=True, metavar="BENCH",
                                 help=", ".join(BENCHES))
    for name in BENCHES:
        bench = benches.add_parser(name)
        if name in ("thd", "function"):
            bench.add_argument("--freq", type=float, required=True,
                               help="sine frequency in Hz")
            bench.add_argument("--cycles", type=int, default=4,
                               help="whole cycles at the end of the record")
            bench.add_argument("--harmonics", type=int, default=10)
        if name == "noise":
            bench.add_argument("--groups", action="store_true",
                               help="also split the noise by block from noise_total.raw")
        if name == "step":
            bench.add_argument("--step", type=float, required=True,
                               help="time in s of the electrode step")
            bench.add_argument("--tol", type=float, default=5e-3,
                               help="recovery band around v(vcm) in V")
        if name == "replica_loop":
            bench.add_argument("--node", action="append", required=True,
                               help="vector of a gate line in replica_loop.raw")
            bench.add_argument("--event", action="append", nargs=3, required=True,
                               metavar=("NAME", "START", "STOP"),
                               help="an event and the window in s that it settles in")
            bench.add_argument("--release", metavar="NAME",
                               help="the event that releases settle, whose worst "
                                    "undershoot, reversal and settling are printed")
        if name == "startup":
            bench.add_argument("--tol", type=float, default=5e-3,
                               help="settling band around v(vcm) in V")
        if name == "sampling":
            bench.add_argument("--tol", type=float, default=SAMPLE_BAND,
                               help="acquisition band around out's rest in V")
    return top


def report(label, compute):
    """Print the figures of compute(), or its error; the exit status."""
    try:
        figures = compute()
        for name, value in figures:
            if not np.isfinite(value):
                raise measure.MeasurementError(f"{name} is {value}")
    except (OSError, ValueError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    options = parser().parse_args(argv)

    def figures():
        check_operating_point()
        return BENCHES[options.bench](options)

    return report(f"post {options.bench}", figures)


if __name__ == "__main__":
    sys.exit(main())
