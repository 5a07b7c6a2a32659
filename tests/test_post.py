# ------------------------------------------------------------------
# test_post.py -- post command on ngspice runs
# ------------------------------------------------------------------

import re
import shutil

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from conftest import CLEAN_LOG, bandpass, exact_edges, figures, run_post, write_ascii_raw
from rouse_afe.raw import read_raw

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
KELVIN_27 = 300.15
BAND      = 1000.0 - 0.5


# ------------------------------------------------------------------
# ac
# ------------------------------------------------------------------

@pytest.mark.parametrize("deck, gain, f_high_pass, f_low_pass", [
    ("bandpass_a.cir", 100, 1.0, 200.0),
    ("bandpass_b.cir", 20,  5.0, 2000.0),
])
def test_ac(simulate, deck, gain, f_high_pass, f_low_pass):
    printed = figures(run_post("ac", simulate(deck)))
    low, high = exact_edges(gain, f_high_pass, f_low_pass)
    expected = 20 * np.log10(abs(bandpass(40.0, gain, f_high_pass, f_low_pass)))

    assert list(printed) == ["gain_db", "fhp_hz", "flp_hz"]
    assert printed["gain_db"] == pytest.approx(expected, abs=0.01)
    assert printed["fhp_hz"] == pytest.approx(low, rel=0.01)
    assert printed["flp_hz"] == pytest.approx(high, rel=0.01)


def test_ac_reads_ascii(simulate, run_dir):
    shutil.copy(simulate("bandpass_a.cir") / "ac_ascii.raw", run_dir / "ac.raw")
    printed = figures(run_post("ac", run_dir))
    low, high = exact_edges(100, 1.0, 200.0)
    assert printed["fhp_hz"] == pytest.approx(low, rel=0.01)
    assert printed["flp_hz"] == pytest.approx(high, rel=0.01)


def test_ac_missing_file_fails(run_dir):
    result = run_post("ac", run_dir)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ac.raw" in result.stderr


def test_ac_truncated_file_fails(simulate, run_dir):
    data = (simulate("bandpass_a.cir") / "ac.raw").read_bytes()
    (run_dir / "ac.raw").write_bytes(data[:len(data) - 100])
    result = run_post("ac", run_dir)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "truncated" in result.stderr


def test_ac_mid_band_outside_sweep_fails(run_dir):
    freq = np.logspace(2, 5, 61)
    write_ascii_raw(run_dir / "ac.raw", "AC Analysis", {
        "frequency": freq + 0j, "v(out)": bandpass(freq, 100, 1.0, 200.0),
        "v(ep)": np.full(freq.size, 0.5 + 0j), "v(en)": np.full(freq.size, -0.5 + 0j)})
    result = run_post("ac", run_dir)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "outside" in result.stderr


def test_ac_zero_input_fails(run_dir):
    freq = np.logspace(-2, 5, 141)
    zero = np.zeros(freq.size, dtype=complex)
    write_ascii_raw(run_dir / "ac.raw", "AC Analysis", {
        "frequency": freq + 0j, "v(out)": bandpass(freq, 100, 1.0, 200.0),
        "v(ep)": zero, "v(en)": zero})
    result = run_post("ac", run_dir)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "response: holds NaN or inf" in result.stderr


def test_ac_nan_fails(simulate, run_dir):
    text = (simulate("bandpass_a.cir") / "ac_ascii.raw").read_text()
    head, tail = text.split(" 70\t", 1)
    lines = tail.split("\n")
    lines[1] = "\tnan,nan"
    (run_dir / "ac.raw").write_text(head + " 70\t" + "\n".join(lines))
    result = run_post("ac", run_dir)
    assert result.returncode != 0
    assert "NaN" in result.stderr


# ------------------------------------------------------------------
# Other contracts
# ------------------------------------------------------------------

def nef(noise_rms, current, kelvin):
    thermal = BOLTZMANN * kelvin
    return noise_rms * np.sqrt(2 * current / (np.pi * thermal / CHARGE * 4 * thermal * BAND))


def test_noise(simulate):
    printed = figures(run_post("noise", simulate("noise_bandpass.cir")))
    density = 4 * BOLTZMANN * KELVIN_27 * 10e3
    band_power, _ = quad(lambda f: density * abs(bandpass(f, 100, 1.0, 200.0)) ** 2,
                         0.5, 1000.0, limit=200)
    mid_band = abs(bandpass(40.0, 100, 1.0, 200.0))
    vn_out = np.sqrt(3 * band_power)
    vn_amp = np.sqrt(band_power) / mid_band

    assert list(printed) == ["vn_in_uvrms", "vn_out_uvrms", "vn_amp_uvrms", "isup_ua", "nef"]
    assert printed["vn_out_uvrms"] == pytest.approx(1e6 * vn_out, rel=0.01)
    assert printed["vn_in_uvrms"] == pytest.approx(1e6 * vn_out / mid_band, rel=0.01)
    assert printed["vn_amp_uvrms"] == pytest.approx(1e6 * vn_amp, rel=0.01)
    assert printed["isup_ua"] == pytest.approx(6.0, rel=1e-6)
    assert printed["nef"] == pytest.approx(nef(vn_amp, 6e-6, KELVIN_27), rel=0.01)


def test_noise_nef_at_70_c(simulate):
    # white amplifier noise sqrt(4kT R BW) gives NEF = sqrt(2 I R / (pi UT))
    printed = figures(run_post("noise", simulate("noise_nef.cir")))
    kelvin = 343.15
    unit = np.sqrt(4 * BOLTZMANN * kelvin * 10e3 * BAND)
    assert printed["vn_in_uvrms"] == pytest.approx(1e6 * unit * np.sqrt(6), rel=1e-3)
    assert printed["vn_amp_uvrms"] == pytest.approx(1e6 * unit * 2, rel=1e-3)
    assert printed["isup_ua"] == pytest.approx(6.0, rel=1e-6)
    assert printed["nef"] == pytest.approx(
        np.sqrt(2 * 6e-6 * 40e3 / (np.pi * BOLTZMANN * kelvin / CHARGE)), rel=1e-3)


def noise_nef_folder(simulate, folder):
    for record in simulate("noise_nef.cir").glob("*.raw"):
        shutil.copy(record, folder)
    return folder


def test_noise_without_supply_fails(simulate, run_dir):
    (noise_nef_folder(simulate, run_dir) / "supply.raw").unlink()
    result = run_post("noise", run_dir)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "supply.raw: no such raw file" in result.stderr


def test_noise_without_temperature_fails(simulate, run_dir):
    noise_nef_folder(simulate, run_dir)
    write_ascii_raw(run_dir / "supply.raw", "Operating Point", {"i(vsup)": [-6e-6]})
    result = run_post("noise", run_dir)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no plot holds i(vsup), celsius" in result.stderr


@pytest.mark.parametrize("current", [6e-6, 0.0])
def test_noise_supply_delivered_or_refused(simulate, run_dir, current):
    noise_nef_folder(simulate, run_dir)
    write_ascii_raw(run_dir / "supply.raw", "Operating Point",
                    {"i(vsup)": [current], "celsius": [70.0]})
    result = run_post("noise", run_dir)
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"supply current {-current:g} A is not positive" in result.stderr


def test_noise_without_electrode_density_fails(simulate, run_dir):
    noise_nef_folder(simulate, run_dir)
    plot = read_raw(run_dir / "noise.raw")[0]
    write_ascii_raw(run_dir / "noise.raw", "Noise Spectral Density Curves",
                    {name: np.real(values) for name, values in plot.vectors.items()
                     if name != "onoise_ren"})
    result = run_post("noise", run_dir)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "onoise_ren" in result.stderr


def test_noise_electrodes_above_total_fails(simulate, run_dir):
    noise_nef_folder(simulate, run_dir)
    plot = read_raw(run_dir / "noise.raw")[0]
    vectors = {name: np.real(values) for name, values in plot.vectors.items()}
    vectors["onoise_rep"] = vectors["onoise_spectrum"]
    write_ascii_raw(run_dir / "noise.raw", "Noise Spectral Density Curves", vectors)
    result = run_post("noise", run_dir)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "hold all of the total noise" in result.stderr


def test_noise_without_gain_fails(simulate, run_dir):
    shutil.copy(simulate("noise_bandpass.cir") / "noise.raw", run_dir)
    result = run_post("noise", run_dir)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "gain.raw" in result.stderr


def test_thd(simulate):
    result = run_post("thd", simulate("sine_harmonics.cir"),
                      "--freq", "10", "--cycles", "4")
    printed = figures(result)
    assert printed == {"thd_pct": pytest.approx(100 * np.hypot(0.01, 0.005), rel=0.01),
                       "out_shift_mv": pytest.approx(50.0, abs=0.01),
                       "out_drift_mv": pytest.approx(0.0, abs=0.01)}


def test_thd_on_a_ramp(simulate):
    # 0.1 V/s under a 10 Hz tone: 10 mV a cycle, and 0.95 V at the end
    printed = figures(run_post("thd", simulate("sine_ramp.cir"),
                               "--freq", "10", "--cycles", "4"))
    assert printed["out_drift_mv"] == pytest.approx(10.0, rel=0.01)
    assert printed["out_shift_mv"] == pytest.approx(100.0, abs=0.2)
    assert printed["thd_pct"] == pytest.approx(1.0, rel=0.02)


def test_thd_needs_frequency(simulate):
    result = run_post("thd", simulate("sine_harmonics.cir"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "required: --freq" in result.stderr


def test_thd_too_many_cycles_fails(simulate):
    result = run_post("thd", simulate("sine_harmonics.cir"),
                      "--freq", "10", "--cycles", "6")
    assert result.returncode != 0
    assert "shorter" in result.stderr


def test_psrr(simulate):
    printed = figures(run_post("psrr", simulate("psrr.cir")))
    supply = 0.01 / np.sqrt(2)
    assert printed == {"psrr_db": pytest.approx(20 * np.log10(100 / supply),
                                                abs=0.05)}


def test_power(simulate):
    printed = figures(run_post("power", simulate("power.cir")))
    assert printed == {"power_uw": pytest.approx(180.0, rel=0.01)}


def test_power_branch_spelling(run_dir):
    time = np.linspace(0, 1e-3, 101)
    write_ascii_raw(run_dir / "power.raw", "Transient Analysis", {
        "time": time, "vdd": np.full(time.size, 1.8),
        "vsup#branch": np.where(time < 0.4e-3, -1e-3, -50e-6)})
    printed = figures(run_post("power", run_dir))
    assert printed == {"power_uw": pytest.approx(90.0, rel=1e-6)}


def test_function(simulate):
    result = run_post("function", simulate("function.cir"),
                      "--freq", "10", "--cycles", "4")
    assert figures(result) == {"gain_db": pytest.approx(40.0, abs=0.01)}


def test_loop(simulate):
    def loop_gain(f):
        forward = 1e3 / ((1 + 1j * f / 10) * (1 + 1j * f / 5e3))
        return forward / (1 + 1j * f / 20e3)

    unity = brentq(lambda f: abs(loop_gain(f)) - 1, 100, 1e6)
    margin = 180 + np.degrees(np.angle(loop_gain(unity)))

    printed = figures(run_post("loop", simulate("loop.cir")))
    assert list(printed) == ["pm_deg", "ugf_hz"]
    assert printed["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert printed["ugf_hz"] == pytest.approx(unity, rel=0.01)


def test_startup(simulate):
    tau, ramp, step, tolerance = 100e-6, 1e-6, 0.9, 5e-3
    # first-order lag behind a linear ramp of length `ramp`
    lag = step * tau / ramp * (1 - np.exp(-ramp / tau))
    start = 1e-3
    expected = start + ramp + tau * np.log(lag / tolerance)

    result = run_post("startup", simulate("startup.cir"), "--tol", "5e-3")
    printed = figures(result)
    assert list(printed) == ["settle_s", "release_kick_mv", "release_excursion_mv",
                             "out_error_mv", "vp_error_mv"]
    assert printed["settle_s"] == pytest.approx(expected, rel=0.01)
    assert printed["release_kick_mv"] == pytest.approx(3.0, rel=1e-3)
    assert printed["release_excursion_mv"] == pytest.approx(-0.4, rel=1e-3)
    assert printed["out_error_mv"] < 1e-3
    assert printed["vp_error_mv"] == pytest.approx(1.0, rel=1e-6)


def startup_record(path, settle, out_at=0.2e-3, vp_at=0.3e-3, stop=10e-3, names=None):
    """out and vp stepping onto vcm, settle as given against time."""
    time = np.linspace(0, stop, int(round(stop / 1e-6)) + 1)
    vcm = np.full(time.size, 0.5)
    vectors = {"time": time, "v(vcm)": vcm,
               "v(out)": np.where(time < out_at, 0.0, 0.5),
               "v(vp)": np.where(time < vp_at, 0.3, 0.5),
               "v(settle)": settle(time)}
    write_ascii_raw(path / "startup.raw", "Transient Analysis",
                    {name: values for name, values in vectors.items()
                     if names is None or name in names})


def released_at(moment):
    return lambda time: np.interp(time, [0, 10e-6, moment, moment + 1e-6, 1.0],
                                  [0, 1.8, 1.8, 0, 0])


def test_startup_never_settles_fails(run_dir):
    time = np.linspace(0, 1e-3, 201)
    vcm = np.full(time.size, 0.9)
    write_ascii_raw(run_dir / "startup.raw", "Transient Analysis", {
        "time": time, "v(out)": 0.9 * time / 2e-3, "v(vcm)": vcm,
        "v(vp)": vcm, "v(vn)": vcm, "v(settle)": 0 * time})
    result = run_post("startup", run_dir, "--tol", "5e-3")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "never settles" in result.stderr


def test_startup_with_settle_low(run_dir):
    startup_record(run_dir, lambda time: 0 * time)
    printed = figures(run_post("startup", run_dir, "--tol", "5e-3"))
    assert list(printed) == ["settle_s", "out_error_mv", "vp_error_mv"]
    assert printed["settle_s"] == pytest.approx(0.3e-3, abs=2e-6)


@pytest.mark.parametrize("out_step, vp_step", [(0.2e-3, 0.6e-3), (0.6e-3, 0.2e-3)])
def test_startup_waits_for_the_later_node(run_dir, out_step, vp_step):
    startup_record(run_dir, released_at(5e-3), out_step, vp_step)
    printed = figures(run_post("startup", run_dir, "--tol", "5e-3"))
    assert printed["settle_s"] == pytest.approx(max(out_step, vp_step), abs=2e-6)


def test_startup_unsettled_at_release_fails(run_dir):
    startup_record(run_dir, released_at(2e-3), vp_at=3e-3)
    result = run_post("startup", run_dir, "--tol", "5e-3")
    assert result.returncode != 0
    assert result.stdout == ""
    assert re.search(r"vp is -200 mV from vcm when settle falls at 0\.002\d* s, outside 5 mV",
                     result.stderr)


def test_startup_release_near_record_end_fails(run_dir):
    startup_record(run_dir, released_at(9.5e-3))
    result = run_post("startup", run_dir, "--tol", "5e-3")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "the record ends within 1 ms of the release" in result.stderr


def test_startup_settle_twice_fails(run_dir):
    def twice(time):
        return np.where((time > 10e-6) & ((time < 4e-3) | (time > 5e-3)) & (time < 7e-3),
                        1.8, 0.0)

    startup_record(run_dir, twice)
    result = run_post("startup", run_dir, "--tol", "5e-3")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "settle falls 2 times" in result.stderr


def test_startup_without_settle_fails(run_dir):
    startup_record(run_dir, released_at(5e-3),
                   names=["time", "v(out)", "v(vcm)", "v(vp)"])
    result = run_post("startup", run_dir, "--tol", "5e-3")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "v(settle)" in result.stderr


# ------------------------------------------------------------------
# Sampling into a switched capacitor
# ------------------------------------------------------------------

REST     = 0.5
PERIOD   = 250e-6
TRACK    = 100e-6
FIRST    = 20e-6
SWITCHED = 10e-9


def sampling_record(path, taus, dips, offsets, names=None, stop=None):
    """Samples that settle exponentially onto out's rest plus an offset.

    The capacitor starts each sample at 0 V and follows out with time
    constant tau, while out dips and returns with the same tau.
    """
    count = len(taus)
    stop = FIRST + (count - 1) * PERIOD + TRACK + 10e-6 if stop is None else stop
    time = np.unique(np.concatenate((np.linspace(0, stop, 20001),
                                     *(FIRST + k * PERIOD + np.linspace(0, 2e-6, 201)
                                       for k in range(count)))))
    time = time[time <= stop]
    gate = np.zeros(time.size)
    sample = np.zeros(time.size)
    out = np.full(time.size, REST)
    for k, (tau, dip, offset) in enumerate(zip(taus, dips, offsets)):
        close = FIRST + k * PERIOD
        opens = close + TRACK
        gate += np.interp(time, [close - SWITCHED / 2, close + SWITCHED / 2,
                                 opens - SWITCHED / 2, opens + SWITCHED / 2],
                          [0, 1.8, 1.8, 0], left=0, right=0)
        inside = (time >= close) & (time < opens + 50e-6)
        decay = np.exp(-(time[inside] - close) / tau)
        out[inside] -= dip * decay
        sample[inside] = (REST + offset) * (1 - decay)
    vectors = {"time": time, "v(out)": out, "v(sample)": sample, "v(track)": gate}
    write_ascii_raw(path / "sampling.raw", "Transient Analysis",
                    {name: values for name, values in vectors.items()
                     if names is None or name in names})


def acquisition(tau, offset, band=0.2e-3):
    # the error runs from -REST to offset, so it enters the band from below
    error = lambda t: offset - (REST + offset) * np.exp(-t / tau)
    return brentq(lambda t: abs(error(t)) - band, 0, 0.9 * TRACK) if abs(offset) < band \
        else None


@pytest.mark.parametrize("order", [1, -1])
def test_sampling(run_dir, order):
    taus, dips, offsets = ([3e-6, 5e-6], [0.2, 0.3], [0.1e-3, -0.15e-3])
    sampling_record(run_dir, taus[::order], dips[::order], offsets[::order])
    printed = figures(run_post("sampling", run_dir, "--tol", "0.2e-3"))
    slowest = max(acquisition(tau, offset) for tau, offset in zip(taus, offsets))

    assert list(printed) == ["acquisition_us", "out_dip_mv", "sample_error_mv"]
    assert printed["acquisition_us"] == pytest.approx(1e6 * slowest, rel=2e-3)
    assert printed["out_dip_mv"] == pytest.approx(300.0, rel=1e-3)
    assert printed["sample_error_mv"] == pytest.approx(-0.15, rel=1e-3)


def test_sampling_wider_band(run_dir):
    sampling_record(run_dir, [4e-6], [0.2], [0.0])
    printed = figures(run_post("sampling", run_dir, "--tol", "1e-3"))
    assert printed["acquisition_us"] == pytest.approx(1e6 * 4e-6 * np.log(REST / 1e-3),
                                                      rel=2e-3)


def test_sampling_never_settles_fails(run_dir):
    sampling_record(run_dir, [3e-6, 30e-6], [0.2, 0.3], [0.0, 0.0])
    result = run_post("sampling", run_dir)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "sample taken at 0.00027 s is" in result.stderr
    assert "outside 0.2 mV" in result.stderr


def test_sampling_offset_outside_band_fails(run_dir):
    sampling_record(run_dir, [3e-6], [0.2], [0.3e-3])
    result = run_post("sampling", run_dir)
    assert result.returncode != 0
    assert "0.3 mV from rest when its switch opens" in result.stderr


def test_sampling_record_ends_while_tracking_fails(run_dir):
    sampling_record(run_dir, [3e-6, 3e-6], [0.2, 0.2], [0.0, 0.0],
                    stop=FIRST + PERIOD + 50e-6)
    result = run_post("sampling", run_dir)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "still closed" in result.stderr


def test_sampling_switch_never_closes_fails(run_dir):
    time = np.linspace(0, 1e-3, 1001)
    write_ascii_raw(run_dir / "sampling.raw", "Transient Analysis", {
        "time": time, "v(out)": np.full(time.size, REST), "v(sample)": 0 * time,
        "v(track)": 0 * time})
    result = run_post("sampling", run_dir)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "switch gate never moves" in result.stderr


def test_sampling_without_sample_fails(run_dir):
    sampling_record(run_dir, [3e-6], [0.2], [0.0], names=["time", "v(out)", "v(track)"])
    result = run_post("sampling", run_dir)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "v(sample)" in result.stderr


# ------------------------------------------------------------------
# Every contract in an empty folder
# ------------------------------------------------------------------

@pytest.mark.parametrize("bench, options", [
    ("ac",       []),
    ("noise",    []),
    ("thd",      ["--freq", "10"]),
    ("psrr",     []),
    ("power",    []),
    ("function", ["--freq", "10"]),
    ("loop",     []),
    ("startup",  []),
    ("sampling", []),
    ("step",     ["--step", "0.1"]),
    ("replica_loop", ["--node", "gv", "--event", "step", "1e-3", "5e-3"]),
])
def test_empty_folder_fails(run_dir, bench, options):
    result = run_post(bench, run_dir, *options)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "no such raw file" in result.stderr


# ------------------------------------------------------------------
# Noise contributions by block
# ------------------------------------------------------------------

def noise_totals(scale):
    # device totals and one of their parts, as ngspice names them
    pair = "m.xdut.xcore.xota.xm1.msky130_fd_pr__pfet_01v8"
    return {
        pair: 3.0 * scale, pair + ".1overf": 2.9 * scale,
        "m.xdut.xcore.xota.xm2.msky130_fd_pr__pfet_01v8": 4.0 * scale,
        "m.xdut.xcore.xota.xm3a.msky130_fd_pr__nfet_01v8": 0.6 * scale,
        "m.xdut.xcore.xota.xm4g.msky130_fd_pr__nfet_01v8": 0.8 * scale,
        "m.xdut.xcore.xpr.xmfb.msky130_fd_pr__nfet_01v8": 0.5 * scale,
        "rep": 0.2 * scale, "rep_thermal": 0.2 * scale,
        "m.xdut.xbuf.xm5.msky130_fd_pr__nfet_01v8": 0.1 * scale,
    }


@pytest.mark.parametrize("scale", [1e-6, 3e-6])
def test_noise_groups_add_in_power(scale):
    from rouse_afe.post import noise_groups
    powers = noise_groups(noise_totals(scale))
    assert np.sqrt(powers["pair"]) == pytest.approx(5.0 * scale)
    assert np.sqrt(powers["load"]) == pytest.approx(1.0 * scale)
    assert np.sqrt(powers["pseudo"]) == pytest.approx(0.5 * scale)
    assert np.sqrt(powers["electrodes"]) == pytest.approx(0.2 * scale)


def test_noise_group_missing_fails():
    from rouse_afe.measure import MeasurementError
    from rouse_afe.post import noise_groups
    totals = noise_totals(1e-6)
    del totals["rep"], totals["rep_thermal"]
    with pytest.raises(MeasurementError):
        noise_groups(totals)


def test_noise_group_split(simulate):
    # input-referred densities in units of sqrt(4kT 10k), as the deck sets them
    result = run_post("noise", simulate("noise_groups.cir"), "--groups")
    printed = figures(result)
    unit = np.sqrt(4 * BOLTZMANN * KELVIN_27 * 10e3 * (1000.0 - 0.5))
    groups = {"pair": 5.0, "load": 2.0, "pseudo": 0.5, "electrodes": np.sqrt(2), "rest": 1.5}

    assert list(printed) == ["vn_in_uvrms", "vn_out_uvrms", "vn_amp_uvrms", "isup_ua", "nef",
                             *[f"vn_{group}_uvrms" for group in groups]]
    assert len(result.stdout.splitlines()) == len(printed)
    assert printed["vn_in_uvrms"] == pytest.approx(1e6 * unit * np.sqrt(33.5), rel=1e-3)
    assert printed["vn_out_uvrms"] == pytest.approx(1e8 * unit * np.sqrt(33.5), rel=1e-3)
    assert printed["vn_amp_uvrms"] == pytest.approx(1e6 * unit * np.sqrt(31.5), rel=1e-3)
    for group, amplitude in groups.items():
        assert printed[f"vn_{group}_uvrms"] == pytest.approx(1e6 * unit * amplitude, rel=1e-3)


def noise_group_folder(simulate, folder, edit):
    """The noise_groups.cir run with its integrated totals passed through `edit`."""
    source = simulate("noise_groups.cir")
    for name in ("noise.raw", "gain.raw", "supply.raw"):
        shutil.copy(source / name, folder)
    plot = read_raw(source / "noise_total.raw")[0]
    vectors = {name: np.real(values) for name, values in plot.vectors.items()}
    write_ascii_raw(folder / "noise_total.raw", "Integrated Noise", edit(vectors))


def test_noise_group_split_missing_group_fails(simulate, run_dir):
    noise_group_folder(simulate, run_dir, lambda vectors: {
        name: values for name, values in vectors.items() if ".xpr." not in name})
    result = run_post("noise", run_dir, "--groups")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "pseudo" in result.stderr


def test_noise_group_split_device_twice_fails(simulate, run_dir):
    def spell_twice(vectors):
        vectors["v(onoise_total.rep)"] = vectors["v(onoise_total_rep)"]
        return vectors

    noise_group_folder(simulate, run_dir, spell_twice)
    result = run_post("noise", run_dir, "--groups")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "two noise totals of 'rep'" in result.stderr


def test_noise_group_split_over_total_fails(simulate, run_dir):
    def shrink_total(vectors):
        vectors["v(onoise_total)"] = 0.9 * vectors["v(onoise_total)"]
        return vectors

    noise_group_folder(simulate, run_dir, shrink_total)
    result = run_post("noise", run_dir, "--groups")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "more than the total" in result.stderr


def test_noise_group_matched_twice_fails():
    from rouse_afe.measure import MeasurementError
    from rouse_afe.post import noise_groups
    totals = noise_totals(1e-6)
    totals["m.xdut.xcore.xota.xm1.xpr.xmfa.msky130_fd_pr__nfet_01v8"] = 1e-6
    with pytest.raises(MeasurementError, match="pair, pseudo"):
        noise_groups(totals)


# ------------------------------------------------------------------
# Replica loop
# ------------------------------------------------------------------

def replica_loop_record(path, names):
    time = np.linspace(0, 10e-3, 10001)
    rising = np.where(time > 1e-3, 1 - np.exp(-(time - 1e-3) / 1e-4), 0.0)
    falling = np.where(time > 5e-3, 1 - np.exp(-(time - 5e-3) / 2e-4), 0.0)
    lines = {"gv": 0.6 + 4e-3 * rising - 0.2 * falling,
             "go": 0.6 + 2e-3 * rising - 0.1 * falling}
    vectors = {"time": time}
    vectors.update({name: lines[name] for name in names})
    write_ascii_raw(path / "replica_loop.raw", "Transient Analysis", vectors)


REPLICA_EVENTS = ["--node", "gv", "--node", "go",
                  "--event", "step", "1e-3", "5e-3", "--event", "fall", "5e-3", "10e-3"]


def test_replica_loop(run_dir):
    replica_loop_record(run_dir, ["gv", "go"])
    printed = figures(run_post("replica_loop", run_dir, *REPLICA_EVENTS))
    assert list(printed) == [f"{kind}_{node}_{event}_{unit}"
                             for node in ("gv", "go") for event in ("step", "fall")
                             for kind, unit in (("overshoot", "pct"), ("settle", "us"))]
    assert printed["settle_gv_step_us"] == pytest.approx(1e6 * 1e-4 * np.log(100), rel=0.01)
    assert printed["settle_go_fall_us"] == pytest.approx(1e6 * 2e-4 * np.log(100), rel=0.01)
    assert printed["overshoot_gv_fall_pct"] == pytest.approx(0.0, abs=1e-6)


def test_replica_loop_missing_line_fails(run_dir):
    replica_loop_record(run_dir, ["gv"])
    result = run_post("replica_loop", run_dir, *REPLICA_EVENTS)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no plot holds time, gv, go" in result.stderr


# ------------------------------------------------------------------
# Recovery from an electrode step
# ------------------------------------------------------------------

def step_recovery(tolerance):
    # RC of 5 ms behind a -0.3 V ramp of 1 us at 100 ms
    tau, ramp, kick = 5e-3, 1e-6, 0.3
    lag = kick * tau / ramp * (1 - np.exp(-ramp / tau))
    return ramp + tau * np.log(lag / tolerance), lag


@pytest.mark.parametrize("tolerance", [5e-3, 20e-3])
def test_step(simulate, tolerance):
    result = run_post("step", simulate("step_recovery.cir"),
                      "--step", "0.1", "--tol", str(tolerance))
    printed = figures(result)
    recovery, lag = step_recovery(tolerance)
    assert list(printed) == ["recovery_s", "out_peak_mv"]
    assert printed["recovery_s"] == pytest.approx(recovery, rel=2e-3)
    assert printed["out_peak_mv"] == pytest.approx(1e3 * lag, rel=1e-3)


def step_record(path, step, kick, stop=0.5):
    """A start-up error of 0.8 V that settles long before a kick at `step`."""
    time = np.linspace(0, stop, 50001)
    vcm = np.full(time.size, 0.5)
    startup = -0.8 * np.exp(-time / 2e-3)
    recovery = np.where(time >= step, kick * np.exp(-(time - step) / 10e-3), 0.0)
    write_ascii_raw(path / "step.raw", "Transient Analysis", {
        "time": time, "v(out)": vcm + startup + recovery, "v(vcm)": vcm})


@pytest.mark.parametrize("kick", [0.2, -0.2])
def test_step_after_start_up(run_dir, kick):
    step_record(run_dir, 0.25, kick)
    printed = figures(run_post("step", run_dir, "--step", "0.25", "--tol", "5e-3"))
    assert printed["recovery_s"] == pytest.approx(10e-3 * np.log(40), rel=1e-3)
    assert printed["out_peak_mv"] == pytest.approx(200.0, rel=1e-3)


def test_step_after_record_fails(run_dir):
    step_record(run_dir, 0.25, 0.2, stop=0.2)
    result = run_post("step", run_dir, "--step", "0.25")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "the record ends before the step at 0.25 s" in result.stderr


def test_step_never_recovers_fails(run_dir):
    step_record(run_dir, 0.48, 0.2)
    result = run_post("step", run_dir, "--step", "0.48")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "never settles" in result.stderr


# ------------------------------------------------------------------
# Operating point in the run log
# ------------------------------------------------------------------

FALLBACK_NOTES = [
    "Note: Transient op started",
    "Transient op started",
    "Note: Transient op finished successfully",
    "Error: Transient op failed, timestep too small",
    "transient operating point",
    "Starting transient operating point",
    "Note: TRANSIENT OP STARTED",
    "Note:  Transient   op  started",
    "note: transient\top started",
    "Starting Transient  Operating\tPoint",
]


@pytest.mark.parametrize("note", FALLBACK_NOTES)
def test_fallback_note_fails(run_dir, note):
    (run_dir / "run.log").write_text(CLEAN_LOG + note + "\n")
    result = run_post("oplog", run_dir)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "fell back to a transient" in result.stderr


def test_clean_log_passes(run_dir):
    # gmin stepping that converged, with optran turned off
    (run_dir / "run.log").write_text(CLEAN_LOG + "Note: Starting dynamic gmin stepping\n"
                                     "Note: Dynamic gmin stepping completed\n"
                                     "Note: Optran is deselected.\n")
    result = run_post("oplog", run_dir)
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""


def test_fallback_run_fails(simulate, run_dir):
    folder = simulate("op_fallback.cir")
    result = run_post("ac", folder)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "fell back to a transient" in result.stderr

    # the record itself is sound
    shutil.copy(folder / "ac.raw", run_dir)
    expected = 20 * np.log10(abs(bandpass(40.0, 100, 1.0, 200.0)))
    assert figures(run_post("ac", run_dir))["gain_db"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("bench, options", [
    ("ac",       []),
    ("oplog",    []),
    ("step",     ["--step", "0.1"]),
])
def test_missing_log_fails(simulate, tmp_path, bench, options):
    for deck in ("bandpass_a.cir", "step_recovery.cir"):
        for record in simulate(deck).glob("*.raw"):
            shutil.copy(record, tmp_path)
    result = run_post(bench, tmp_path, *options)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "run.log" in result.stderr


def test_unreadable_log_fails(run_dir):
    (run_dir / "run.log").unlink()
    (run_dir / "run.log").mkdir()
    result = run_post("oplog", run_dir)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "run.log" in result.stderr
