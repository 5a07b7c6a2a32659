# ------------------------------------------------------------------
# test_raw.py -- raw reader on ngspice and damaged files
# ------------------------------------------------------------------

import numpy as np
import pytest

from conftest import write_ascii_raw
from rouse_afe.raw import RawFileError, find_plot, read_raw


# ------------------------------------------------------------------
# Files written by ngspice
# ------------------------------------------------------------------

def test_binary_and_ascii_agree(simulate):
    folder = simulate("bandpass_a.cir")
    binary, = read_raw(folder / "ac.raw")
    ascii, = read_raw(folder / "ac_ascii.raw")

    assert binary.name == "AC Analysis"
    assert binary.flags == ("complex",)
    assert list(binary.vectors) == ["frequency", "v(out)", "v(ep)", "v(en)"]
    assert binary.vectors["frequency"].dtype == float
    assert binary.vectors["v(out)"].size == 141
    for name in binary.vectors:
        assert np.allclose(binary.vectors[name], ascii.vectors[name],
                           rtol=1e-13, atol=0)


@pytest.mark.parametrize("file_name", ["two_plots.raw", "two_plots_ascii.raw"])
def test_two_plots_in_one_file(simulate, file_name):
    ac, tran = read_raw(simulate("two_plots.cir") / file_name)
    assert (ac.name, ac.scale) == ("AC Analysis", "frequency")
    assert (tran.name, tran.scale) == ("Transient Analysis", "time")
    assert np.iscomplexobj(ac.vectors["v(out)"])
    assert not np.iscomplexobj(tran.vectors["v(out)"])
    assert ac.vectors["frequency"].size == 26
    assert tran.vectors["time"][-1] == pytest.approx(2e-3)
    assert set(tran.vectors) == {"time", "v(in)", "v(out)", "i(vin)"}


def test_noise_plot_is_real(simulate):
    plots = read_raw(simulate("noise_bandpass.cir") / "noise.raw")
    noise = find_plot(plots, "frequency", "onoise_spectrum")
    assert noise.flags == ("real",)
    assert np.all(noise.vector("onoise_spectrum") > 0)


# ------------------------------------------------------------------
# Truncated files
# ------------------------------------------------------------------

def complete_lengths(data, is_ascii):
    """Cut points that leave whole plots, which may read without error."""
    starts = []
    position = data.find(b"Title:", 1)
    while position > 0:
        if not is_ascii or data[position - 1:position] == b"\n":
            starts.append(position)
        position = data.find(b"Title:", position + 1)

    complete = {len(data)} | set(starts)
    if is_ascii:
        # the blank line closing a plot carries no data
        for end in starts + [len(data)]:
            complete.add(end - 1)
    return complete


@pytest.mark.parametrize("deck, file_name", [
    ("bandpass_a.cir", "ac.raw"),
    ("bandpass_a.cir", "ac_ascii.raw"),
    ("two_plots.cir",  "two_plots.raw"),
    ("two_plots.cir",  "two_plots_ascii.raw"),
])
def test_every_truncation_raises(simulate, tmp_path, deck, file_name):
    data = (simulate(deck) / file_name).read_bytes()
    complete = complete_lengths(data, "ascii" in file_name)
    cut_file = tmp_path / "cut.raw"

    quiet = []
    for length in range(1, len(data)):
        if length in complete:
            continue
        cut_file.write_bytes(data[:length])
        try:
            read_raw(cut_file)
        except RawFileError:
            continue
        quiet.append(length)
    assert quiet == []


def test_truncated_last_value_raises(tmp_path):
    path = tmp_path / "cut.raw"
    write_ascii_raw(path, "Transient Analysis",
                    {"time": [0.0, 1.0], "v(out)": [0.5, 0.123456789]})
    text = path.read_text().rstrip("\n")
    path.write_text(text[:-4])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


# ------------------------------------------------------------------
# Garbled files
# ------------------------------------------------------------------

GARBLES = {
    "points not a number": (b"No. Points: 141", b"No. Points: 14l"),
    "one point short":     (b"No. Points: 141", b"No. Points: 140"),
    "one point over":      (b"No. Points: 141", b"No. Points: 142"),
    "real flag":           (b"Flags: complex", b"Flags: real"),
    "misspelled flag":     (b"Flags: complex", b"Flags: compelx"),
    "extra variable":      (b"No. Variables: 4", b"No. Variables: 5"),
    "missing variable":    (b"No. Variables: 4", b"No. Variables: 3"),
    "variable index":      (b"\t2\tv(ep)", b"\t7\tv(ep)"),
    "no plot name":        (b"Plotname: AC Analysis\n", b""),
    "no title":            (b"Title: ", b"Tilte: "),
    "binary bytes":        (b"Plotname: AC", b"Plotname: \xff\xfe"),
    "header junk":         (b"Variables:\n", b"Variables:\n%%%%\n"),
    "data marker":         (b"Binary:", b"Binray:"),
}


@pytest.mark.parametrize("file_name, garble",
                         [("ac.raw", name) for name in GARBLES]
                         + [("ac_ascii.raw", name) for name in GARBLES if name != "data marker"])
def test_garbled_header_raises(simulate, tmp_path, file_name, garble):
    data = (simulate("bandpass_a.cir") / file_name).read_bytes()
    old, new = GARBLES[garble]
    assert data.count(old) == 1
    path = tmp_path / "garbled.raw"
    path.write_bytes(data.replace(old, new))
    with pytest.raises(RawFileError):
        read_raw(path)


@pytest.mark.parametrize("old, new", [
    (b"\t1.000000000000000e-02,0.", b"\t1.000000000000000e-02;0."),
    (b" 7\t", b" 8\t"),
    (b"e+00,", b"x+00,"),
])
def test_garbled_ascii_values_raise(simulate, tmp_path, old, new):
    data = (simulate("bandpass_a.cir") / "ac_ascii.raw").read_bytes()
    assert old in data
    path = tmp_path / "garbled.raw"
    path.write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawFileError):
        read_raw(path)


def test_stray_bytes_after_binary_raise(simulate, tmp_path):
    data = (simulate("bandpass_a.cir") / "ac.raw").read_bytes()
    path = tmp_path / "padded.raw"
    path.write_bytes(data + b"\0" * 16)
    with pytest.raises(RawFileError, match="stray"):
        read_raw(path)


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(path)


def test_nan_is_refused_on_use(tmp_path):
    path = tmp_path / "nan.raw"
    write_ascii_raw(path, "Transient Analysis",
                    {"time": [0.0, 1.0, 2.0], "v(out)": [0.1, np.nan, 0.3]})
    plot, = read_raw(path)
    assert np.isnan(plot.vectors["v(out)"][1])
    with pytest.raises(RawFileError, match="NaN"):
        plot.vector("v(out)")


# ------------------------------------------------------------------
# Vector names
# ------------------------------------------------------------------

def test_vector_spellings(tmp_path):
    path = tmp_path / "names.raw"
    write_ascii_raw(path, "Transient Analysis", {
        "time": [0.0, 1.0], "OUT": [1.0, 2.0], "vsup#branch": [-1.0, -2.0],
        "V(vdd)": [1.8, 1.8]})
    plot, = read_raw(path)

    assert list(plot.vectors) == ["time", "out", "vsup#branch", "v(vdd)"]
    for name in ("v(out)", "V(OUT)", "out", " v( out ) "):
        assert plot.vector(name)[1] == 2.0
    for name in ("i(vsup)", "I(Vsup)", "vsup#branch"):
        assert plot.vector(name)[1] == -2.0
    assert plot.vector("vdd")[0] == 1.8
    with pytest.raises(RawFileError, match="no vector"):
        plot.vector("v(ep)")


def test_ambiguous_spelling_raises(tmp_path):
    path = tmp_path / "twice.raw"
    write_ascii_raw(path, "Transient Analysis",
                    {"time": [0.0, 1.0], "out": [1.0, 2.0], "v(out)": [3.0, 4.0]})
    plot, = read_raw(path)
    with pytest.raises(RawFileError, match="matches"):
        plot.vector("v(out)")


def test_find_plot_needs_exactly_one(simulate):
    plots = read_raw(simulate("two_plots.cir") / "two_plots.raw")
    assert find_plot(plots, "time", "v(out)").name == "Transient Analysis"
    with pytest.raises(RawFileError, match="2 plots"):
        find_plot(plots, "v(out)")
    with pytest.raises(RawFileError, match="no plot"):
        find_plot(plots, "frequency", "onoise_spectrum")
