# ------------------------------------------------------------------
# conftest.py -- ngspice runs, analytic band-pass, raw writer
# ------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------
# Analytic band-pass
# ------------------------------------------------------------------

def bandpass(freq, gain, f_high_pass, f_low_pass):
    s = 1j * freq
    return gain * (s / f_high_pass) / (1 + s / f_high_pass) / (1 + s / f_low_pass)


def exact_edges(gain, f_high_pass, f_low_pass, f_mid=40.0):
    """Both frequencies where |H|^2 is half of |H(f_mid)|^2.

    With u = f^2 the condition is a quadratic in u, so the roots are exact
    even though the poles interact.
    """
    half = abs(bandpass(f_mid, gain, f_high_pass, f_low_pass)) ** 2 / 2 / gain ** 2
    a = half / (f_high_pass ** 2 * f_low_pass ** 2)
    b = half / f_high_pass ** 2 + half / f_low_pass ** 2 - 1 / f_high_pass ** 2
    roots = np.roots([a, b, half])
    assert np.all(np.isreal(roots)) and np.all(roots.real > 0)
    low, high = np.sqrt(np.sort(roots.real))
    return low, high


# ------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------

@pytest.fixture(scope="session")
def simulate(tmp_path_factory):
    """Run a deck of tests/cases once per session; give its folder."""
    folders = {}

    def run(deck):
        if deck not in folders:
            folder = tmp_path_factory.mktemp(Path(deck).stem)
            shutil.copy(CASES / deck, folder)
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder,
                                    capture_output=True, text=True,
                                    timeout=120)
            assert result.returncode == 0, result.stdout + result.stderr
            (folder / "run.log").write_text(result.stdout + result.stderr)
            folders[deck] = folder
        return folders[deck]

    return run


# ngspice's output of a run whose operating point converged directly
CLEAN_LOG = """
Note: No compatibility mode selected!


Circuit: synthetic record

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
out                                        0.5

No. of Data Rows : 1001
Note: Simulation executed from .control section
"""


@pytest.fixture
def run_dir(tmp_path):
    """An empty run folder holding the log of a clean run."""
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    return tmp_path


# ------------------------------------------------------------------
# Post-processing
# ------------------------------------------------------------------

def run_post(bench, folder, *options):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "rouse_afe.post", bench,
                           *options], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def figures(result):
    """Figures printed by a successful post run, every line parsed."""
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    printed = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"unparsed line '{line}'"
        printed[match.group(1)] = float(match.group(2))
    return printed


# ------------------------------------------------------------------
# Synthetic raw files
# ------------------------------------------------------------------

def write_ascii_raw(path, plotname, vectors):
    """Write one ascii plot in the ngspice layout; first vector is the scale."""
    names = list(vectors)
    table = [np.asarray(vectors[name]) for name in names]
    is_complex = any(np.iscomplexobj(column) for column in table)
    points = len(table[0])

    def cell(value):
        if is_complex:
            value = complex(value)
            return f"{value.real:.15e},{value.imag:.15e}"
        return f"{float(value):.15e}"

    lines = ["Title: synthetic", "Date: none", f"Plotname: {plotname}",
             f"Flags: {'complex' if is_complex else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {points}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{cell(table[0][point])}")
        lines += [f"\t{cell(column[point])}" for column in table[1:]]
        lines.append("")
    Path(path).write_text("\n".join(lines) + "\n")
