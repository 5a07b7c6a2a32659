# ------------------------------------------------------------------
# test_release.py -- reversal and the settle release figures
# ------------------------------------------------------------------

import numpy as np
import pytest

from conftest import figures, run_post, write_ascii_raw
from rouse_afe import measure
from rouse_afe.measure import MeasurementError


# ------------------------------------------------------------------
# reversal
# ------------------------------------------------------------------

def broken_line(points):
    """Straight pieces through (time, value) corners, finely sampled."""
    corners = np.array(points, dtype=float)
    time = np.linspace(corners[0, 0], corners[-1, 0], 20001)
    return time, np.interp(time, corners[:, 0], corners[:, 1])


def test_reversal_monotonic_fall_is_zero():
    time, line = broken_line([(0, 1.0), (1, 1.0), (3, 0.2), (10, 0.2)])
    assert measure.reversal(time, line, 1.0, 10.0) == pytest.approx(0.0, abs=1e-12)


def test_reversal_of_one_bump():
    # 1.0 V falls to 0.2 V with a 20 mV rise on the way: 20 mV of 800 mV
    time, line = broken_line([(0, 1.0), (1, 1.0), (2, 0.5), (2.5, 0.52),
                              (4, 0.2), (10, 0.2)])
    assert measure.reversal(time, line, 1.0, 10.0) == pytest.approx(0.025, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.02, 0.05), (0.05, 0.02)])
def test_reversal_takes_the_larger_bump(first, second):
    time, line = broken_line([(0, 1.0), (1, 1.0), (2, 0.7), (2.5, 0.7 + first),
                              (3, 0.5), (3.5, 0.5 + second), (5, 0.2), (10, 0.2)])
    assert measure.reversal(time, line, 1.0, 10.0) == pytest.approx(0.05 / 0.8, rel=1e-6)


def test_reversal_counts_a_recovered_undershoot():
    time, line = broken_line([(0, 1.0), (1, 1.0), (3, 0.15), (5, 0.2), (10, 0.2)])
    assert measure.reversal(time, line, 1.0, 10.0) == pytest.approx(0.05 / 0.8, rel=1e-6)


def test_reversal_of_a_rising_step_with_a_dip():
    # the mirror image of the single bump: a dip of 20 mV on an 800 mV rise
    time, line = broken_line([(0, 0.2), (1, 0.2), (2, 0.7), (2.5, 0.68),
                              (4, 1.0), (10, 1.0)])
    assert measure.reversal(time, line, 1.0, 10.0) == pytest.approx(0.025, rel=1e-6)


def test_reversal_without_step_raises():
    time = np.linspace(0, 1, 101)
    with pytest.raises(MeasurementError, match="no step"):
        measure.reversal(time, np.full(time.size, 0.6), 0.2, 0.8)


def test_reversal_outside_record_raises():
    time, line = broken_line([(0, 1.0), (1, 0.2), (2, 0.2)])
    with pytest.raises(MeasurementError, match="outside the record"):
        measure.reversal(time, line, 0.5, 3.0)


def test_reversal_of_garbled_record_raises():
    time, line = broken_line([(0, 1.0), (1, 0.2), (2, 0.2)])
    line[100] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        measure.reversal(time, line, 0.5, 2.0)


# ------------------------------------------------------------------
# replica_loop with its release
# ------------------------------------------------------------------

def release_record(path, bump=0.0, rising=False):
    """gv falls 0.2 V with a 1 ms time constant at 5 ms, go 0.1 V with 0.5 ms.

    A bump of the given height, 10 us wide, rises on gv 15 ms after the
    release, where gv has settled.
    """
    time = np.linspace(0, 25e-3, 25001)
    gv_fall = np.where(time > 5e-3, 1 - np.exp(-(time - 5e-3) / 1e-3), 0.0)
    go_fall = np.where(time > 5e-3, 1 - np.exp(-(time - 5e-3) / 0.5e-3), 0.0)
    sign = 1 if rising else -1
    gv = 0.8 + sign * 0.2 * gv_fall + bump * np.exp(-((time - 20e-3) / 10e-6) ** 2)
    go = 0.8 + sign * 0.1 * go_fall
    write_ascii_raw(path / "replica_loop.raw", "Transient Analysis",
                    {"time": time, "gv": gv, "go": go})


RELEASE = ["--node", "gv", "--node", "go", "--event", "fall", "5e-3", "25e-3",
           "--release", "fall"]


def test_release_figures(run_dir):
    release_record(run_dir)
    printed = figures(run_post("replica_loop", run_dir, *RELEASE))
    assert list(printed)[-3:] == ["release_undershoot_pct", "release_reversal_pct",
                                  "release_settle_us"]
    # the slower line, gv, sets the settling time: 1 ms times ln 100
    assert printed["release_settle_us"] == pytest.approx(1e6 * 1e-3 * np.log(100), rel=0.01)
    assert printed["release_undershoot_pct"] == pytest.approx(0.0, abs=1e-6)
    assert printed["release_reversal_pct"] == pytest.approx(0.0, abs=1e-6)


def test_release_reversal_of_a_bump(run_dir):
    # 4 mV against a fall of 0.2 V, which also holds gv out of its 2 mV
    # band until the bump falls below 2 mV again
    release_record(run_dir, bump=4e-3)
    printed = figures(run_post("replica_loop", run_dir, *RELEASE))
    assert printed["reversal_go_fall_pct"] == pytest.approx(0.0, abs=1e-6)
    assert printed["release_reversal_pct"] == pytest.approx(2.0, rel=1e-3)
    assert printed["release_reversal_pct"] == printed["reversal_gv_fall_pct"]
    leaves = 15e-3 + 10e-6 * np.sqrt(np.log(2))
    assert printed["release_settle_us"] == pytest.approx(1e6 * leaves, rel=1e-3)


def test_release_rising_lines_fail(run_dir):
    release_record(run_dir, rising=True)
    result = run_post("replica_loop", run_dir, *RELEASE)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "rises at the release" in result.stderr


def test_release_unknown_event_fails(run_dir):
    release_record(run_dir)
    result = run_post("replica_loop", run_dir, *RELEASE[:-1], "settle")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no event is named settle" in result.stderr
