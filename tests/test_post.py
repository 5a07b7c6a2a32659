# ------------------------------------------------------------------
# test_post.py -- post command on ngspice runs
# ------------------------------------------------------------------

import shutil

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from conftest import bandpass, exact_edges, figures, run_post, write_ascii_raw

BOLTZMANN = 1.380649e-23
KELVIN_27 = 300.15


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


def test_ac_reads_ascii(simulate, tmp_path):
    shutil.copy(simulate("bandpass_a.cir") / "ac_ascii.raw", tmp_path / "ac.raw")
    printed = figures(run_post("ac", tmp_path))
    low, high = exact_edges(100, 1.0, 200.0)
    assert printed["fhp_hz"] == pytest.approx(low, rel=0.01)
    assert printed["flp_hz"] == pytest.approx(high, rel=0.01)


def test_ac_missing_file_fails(tmp_path):
    result = run_post("ac", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ac.raw" in result.stderr


def test_ac_truncated_file_fails(simulate, tmp_path):
    data = (simulate("bandpass_a.cir") / "ac.raw").read_bytes()
    (tmp_path / "ac.raw").write_bytes(data[:len(data) - 100])
    result = run_post("ac", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "truncated" in result.stderr


def test_ac_mid_band_outside_sweep_fails(tmp_path):
    freq = np.logspace(2, 5, 61)
    write_ascii_raw(tmp_path / "ac.raw", "AC Analysis", {
        "frequency": freq + 0j, "v(out)": bandpass(freq, 100, 1.0, 200.0),
        "v(ep)": np.full(freq.size, 0.5 + 0j), "v(en)": np.full(freq.size, -0.5 + 0j)})
    result = run_post("ac", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "outside" in result.stderr


def test_ac_zero_input_fails(tmp_path):
    freq = np.logspace(-2, 5, 141)
    zero = np.zeros(freq.size, dtype=complex)
    write_ascii_raw(tmp_path / "ac.raw", "AC Analysis", {
        "frequency": freq + 0j, "v(out)": bandpass(freq, 100, 1.0, 200.0),
        "v(ep)": zero, "v(en)": zero})
    result = run_post("ac", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_ac_nan_fails(simulate, tmp_path):
    text = (simulate("bandpass_a.cir") / "ac_ascii.raw").read_text()
    head, tail = text.split(" 70\t", 1)
    lines = tail.split("\n")
    lines[1] = "\tnan,nan"
    (tmp_path / "ac.raw").write_text(head + " 70\t" + "\n".join(lines))
    result = run_post("ac", tmp_path)
    assert result.returncode != 0
    assert "NaN" in result.stderr


# ------------------------------------------------------------------
# Other contracts
# ------------------------------------------------------------------

def test_noise(simulate):
    printed = figures(run_post("noise", simulate("noise_bandpass.cir")))
    density = 4 * BOLTZMANN * KELVIN_27 * 10e3
    band_power, _ = quad(lambda f: density * abs(bandpass(f, 100, 1.0, 200.0)) ** 2,
                         0.5, 1000.0, limit=200)
    vn_out = np.sqrt(band_power)
    vn_in = vn_out / abs(bandpass(40.0, 100, 1.0, 200.0))

    assert list(printed) == ["vn_in_uvrms", "vn_out_uvrms"]
    assert printed["vn_out_uvrms"] == pytest.approx(1e6 * vn_out, rel=0.01)
    assert printed["vn_in_uvrms"] == pytest.approx(1e6 * vn_in, rel=0.01)


def test_noise_without_gain_fails(simulate, tmp_path):
    shutil.copy(simulate("noise_bandpass.cir") / "noise.raw", tmp_path)
    result = run_post("noise", tmp_path)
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


def test_power_branch_spelling(tmp_path):
    time = np.linspace(0, 1e-3, 101)
    write_ascii_raw(tmp_path / "power.raw", "Transient Analysis", {
        "time": time, "vdd": np.full(time.size, 1.8),
        "vsup#branch": np.where(time < 0.4e-3, -1e-3, -50e-6)})
    printed = figures(run_post("power", tmp_path))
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
    release = 1e-3
    expected = release + ramp + tau * np.log(lag / tolerance)

    result = run_post("startup", simulate("startup.cir"), "--tol", "5e-3")
    printed = figures(result)
    assert list(printed) == ["settle_s", "out_error_mv", "vp_error_mv"]
    assert printed["settle_s"] == pytest.approx(expected, rel=0.01)
    assert printed["out_error_mv"] < 1e-3
    assert printed["vp_error_mv"] == pytest.approx(1.0, rel=1e-6)


def test_startup_never_settles_fails(tmp_path):
    time = np.linspace(0, 1e-3, 201)
    vcm = np.full(time.size, 0.9)
    write_ascii_raw(tmp_path / "startup.raw", "Transient Analysis", {
        "time": time, "v(out)": 0.9 * time / 2e-3, "v(vcm)": vcm,
        "v(vp)": vcm, "v(vn)": vcm})
    result = run_post("startup", tmp_path, "--tol", "5e-3")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "never settles" in result.stderr


@pytest.mark.parametrize("out_step, vp_step", [(0.2e-3, 0.6e-3), (0.6e-3, 0.2e-3)])
def test_startup_waits_for_the_later_node(tmp_path, out_step, vp_step):
    time = np.linspace(0, 1e-3, 1001)
    vcm = np.full(time.size, 0.5)
    write_ascii_raw(tmp_path / "startup.raw", "Transient Analysis", {
        "time": time, "v(vcm)": vcm,
        "v(out)": np.where(time < out_step, 0.0, 0.5),
        "v(vp)": np.where(time < vp_step, 0.3, 0.5)})
    printed = figures(run_post("startup", tmp_path, "--tol", "5e-3"))
    assert printed["settle_s"] == pytest.approx(max(out_step, vp_step), abs=2e-6)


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
])
def test_empty_folder_fails(tmp_path, bench, options):
    result = run_post(bench, tmp_path, *options)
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
        "m.xdut.xcore.xota.xm3a.msky130_fd_pr__nfet_01v8": 1.0 * scale,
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


def test_replica_loop(tmp_path):
    replica_loop_record(tmp_path, ["gv", "go"])
    printed = figures(run_post("replica_loop", tmp_path, *REPLICA_EVENTS))
    assert list(printed) == [f"{kind}_{node}_{event}_{unit}"
                             for node in ("gv", "go") for event in ("step", "fall")
                             for kind, unit in (("overshoot", "pct"), ("settle", "us"))]
    assert printed["settle_gv_step_us"] == pytest.approx(1e6 * 1e-4 * np.log(100), rel=0.01)
    assert printed["settle_go_fall_us"] == pytest.approx(1e6 * 2e-4 * np.log(100), rel=0.01)
    assert printed["overshoot_gv_fall_pct"] == pytest.approx(0.0, abs=1e-6)


def test_replica_loop_missing_line_fails(tmp_path):
    replica_loop_record(tmp_path, ["gv"])
    result = run_post("replica_loop", tmp_path, *REPLICA_EVENTS)
    assert result.returncode != 0
    assert result.stdout == ""
