# ------------------------------------------------------------------
# post.py -- figures of a finished testbench run
# ------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

# Keep BLAS on one thread, because the fits are small and the machine is shared.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np

from rouse_afe import measure
from rouse_afe.raw import RawFileError, find_plot, read_raw

F_MID      = 40.0                     # Hz, mid-band reference
F_PSRR     = 100.0                    # Hz
NOISE_BAND = (0.5, 1000.0)            # Hz


# ------------------------------------------------------------------
# Raw file access
# ------------------------------------------------------------------

def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR") or ".")


def check_operating_point():
    """Refuse a run whose failed operating point fell back to a transient one."""
    log = run_folder() / "run.log"
    if not log.is_file():
        return
    text = log.read_text(errors="replace").lower()
    for sign in ("transient op", "transient operating point"):
        if sign in text:
            raise RawFileError(f"{log}: the operating point fell back to a transient one")


def load(file_name, *names):
    """Vectors `names` from the one plot of a raw file that holds them."""
    path = run_folder() / file_name
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    plot = find_plot(read_raw(path), *names, source=str(path))
    return [plot.vector(name) for name in names]


def differential_response(file_name):
    freq, out, ep, en = load(file_name, "frequency", "v(out)", "v(ep)", "v(en)")
    with np.errstate(divide="ignore", invalid="ignore"):
        return freq, out / (ep - en)


# ------------------------------------------------------------------
# Testbenches
# ------------------------------------------------------------------

def bench_ac(options):
    freq, response = differential_response("ac.raw")
    f_hp, f_lp = measure.band_edges(freq, response, F_MID)
    return [("gain_db", measure.gain_db(freq, response, F_MID)),
            ("fhp_hz",  f_hp),
            ("flp_hz",  f_lp)]


def bench_noise(options):
    freq, density = load("noise.raw", "frequency", "onoise_spectrum")
    vn_out = measure.integrated_noise(freq, density, *NOISE_BAND)
    gain = 10 ** (measure.gain_db(*differential_response("gain.raw"), F_MID) / 20)
    return [("vn_in_uvrms",  1e6 * vn_out / gain),
            ("vn_out_uvrms", 1e6 * vn_out)]


def bench_thd(options):
    time, out = load("thd.raw", "time", "v(out)")
    thd = measure.thd_percent(time, out, options.freq, options.cycles,
                              options.harmonics)
    return [("thd_pct", thd)]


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


def bench_startup(options):
    time, out, vcm, vp = load("startup.raw", "time", "v(out)", "v(vcm)", "v(vp)")
    settled = measure.settling_time(time, out, vcm, options.tol)
    return [("settle_s",     settled),
            ("out_error_mv", 1e3 * abs(out[-1] - vcm[-1])),
            ("vp_error_mv",  1e3 * abs(vp[-1] - vcm[-1]))]


BENCHES = {
    "ac":       bench_ac,
    "noise":    bench_noise,
    "thd":      bench_thd,
    "psrr":     bench_psrr,
    "power":    bench_power,
    "function": bench_function,
    "loop":     bench_loop,
    "startup":  bench_startup,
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
        if name == "startup":
            bench.add_argument("--tol", type=float, default=5e-3,
                               help="settling band around v(vcm) in V")
    return top


def main(argv=None):
    options = parser().parse_args(argv)
    try:
        check_operating_point()
        figures = BENCHES[options.bench](options)
        for name, value in figures:
            if not np.isfinite(value):
                raise measure.MeasurementError(f"{name} is {value}")
    except (OSError, ValueError) as error:
        print(f"post {options.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
