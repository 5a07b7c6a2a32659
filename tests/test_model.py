# ------------------------------------------------------------------
# test_model.py -- model parameters from block figures and netlists
# ------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from conftest import CASES, ROOT, bandpass, exact_edges, write_ascii_raw
from rouse_afe import ecg, model, post
from rouse_afe.model import ModelError

NETLIST = (CASES / "model_caps.spice").read_text()
UNIT    = (22.2, 22.2)


def close(expected, rel=1e-12, **options):
    # pytest.approx alone allows 1e-12 absolute, a whole unit capacitor in farads
    options.setdefault("abs", 0.0)
    return pytest.approx(expected, rel=rel, **options)


# ------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------

LOG = """
Circuit: caps for the model

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

gain_db = 39.9
fhp                 =  3.665069e-01
  FLP = 2.1e+02 targ=  2.1e+02
noise_total = 1.2e-06
No. of Data Rows : 201
"""


def test_printed_figures_both_spellings():
    figures = model.printed_figures(LOG, "log")
    assert figures == {"gain_db": 39.9, "fhp": 0.3665069, "flp": 210.0,
                       "noise_total": 1.2e-6}


@pytest.mark.parametrize("line", ["fhp = 3.66x", "fhp =", "fhp = 1.2m", "fhp = failed"])
def test_printed_figures_garbled_value(line):
    with pytest.raises(ModelError, match="fhp"):
        model.printed_figures(LOG + line + "\n", "log")


def test_required_picks_named_figures():
    figures = model.printed_figures(LOG, "log")
    assert model.required(figures, ("fhp", "gain_db"), "log") == {"fhp": 0.3665069,
                                                                   "gain_db": 39.9}


def test_required_missing_figure():
    figures = model.printed_figures(LOG, "log")
    with pytest.raises(ModelError, match="no flp_hz"):
        model.required(figures, ("fhp", "flp_hz"), "log")


@pytest.mark.parametrize("value", ["nan", "-nan", "inf", "-inf"])
def test_required_non_finite_figure(value):
    figures = model.printed_figures(LOG + f"gain_db = {value}\n", "log")
    with pytest.raises(ModelError, match="not finite"):
        model.required(figures, ("fhp", "gain_db"), "log")


# ------------------------------------------------------------------
# Noise densities
# ------------------------------------------------------------------

@pytest.mark.parametrize("white, flicker", [(33e-9, 2.3e-13), (10e-9, 1e-15), (50e-9, 0.0)])
@pytest.mark.parametrize("f_low, f_high", [(1.0, 1e3), (0.5, 20.0)])
def test_white_and_flicker_known_answer(white, flicker, f_low, f_high):
    def density(freq):
        return math.sqrt(white ** 2 + flicker / freq)

    found_white, found_flicker = model.white_and_flicker(f_low, density(f_low),
                                                         f_high, density(f_high))
    assert found_white == close(white, rel=1e-9)
    assert found_flicker == close(flicker, rel=1e-9, abs=1e-30)


@pytest.mark.parametrize("f_low, f_high", [(1e3, 1.0), (1.0, 1.0), (0.0, 1e3), (-1.0, 1e3)])
def test_white_and_flicker_bad_frequencies(f_low, f_high):
    with pytest.raises(ModelError, match="frequencies"):
        model.white_and_flicker(f_low, 400e-9, f_high, 35e-9)


@pytest.mark.parametrize("low, high", [(0.0, 35e-9), (400e-9, 0.0), (-400e-9, 35e-9),
                                       (math.nan, 35e-9)])
def test_white_and_flicker_bad_densities(low, high):
    with pytest.raises(ModelError, match="densities"):
        model.white_and_flicker(1.0, low, 1e3, high)


@pytest.mark.parametrize("low, high", [
    (30e-9, 35e-9),                                     # rising with frequency
    (100e-9, 1e-9),                                     # falling faster than 1/f
])
def test_white_and_flicker_not_white_plus_flicker(low, high):
    with pytest.raises(ModelError, match="not white plus 1/f"):
        model.white_and_flicker(1.0, low, 1e3, high)


# ------------------------------------------------------------------
# Capacitance on a node
# ------------------------------------------------------------------

def test_subcircuit_exact_name_and_continuations():
    lines = model.subcircuit(NETLIST, "afe_core")
    assert "X1 inn vn sky130_fd_pr__cap_mim_m3_1  l=22.2 w=22.2 m=2" in lines
    assert "C7 inn vn  2.5f" in lines
    assert not any("afe_spare" in line or line.startswith(".") for line in lines)

    caps = model.subcircuit(NETLIST, "afe_caps")
    assert len([line for line in caps if line.startswith("xc")]) == 6
    assert not any("W=30" in line for line in caps)


def test_subcircuit_missing_or_truncated():
    with pytest.raises(ModelError, match="afe_ota"):
        model.subcircuit(NETLIST, "afe_ota")
    truncated = NETLIST[:NETLIST.index(".ends afe_core")]
    with pytest.raises(ModelError, match="afe_core"):
        model.subcircuit(truncated, "afe_core")


def test_node_capacitance_schematic():
    units, parasitics, size = model.node_capacitance(NETLIST, "afe_caps", "vn")
    assert units == {"inn": 100, "out": 1}
    assert parasitics == {}
    assert size == UNIT

    units, _, _ = model.node_capacitance(NETLIST, "afe_caps", "vp")
    assert units == {"inp": 100, "vcm": 1}


def test_node_capacitance_drawn():
    units, parasitics, size = model.node_capacitance(NETLIST, "afe_core", "vn")
    assert units == {"inn": 100, "out": 1}
    assert size == UNIT
    assert set(parasitics) == {"inn", "out", "vss", "vp"}
    assert parasitics["inn"] == close(15e-15)
    assert parasitics["out"] == close(3.1e-15)
    assert parasitics["vss"] == close(40.001e-15)
    assert parasitics["vp"] == close(0.8e-15)


def test_node_capacitance_two_unit_sizes():
    text = NETLIST.replace("X2 out vn sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2",
                           "X2 out vn sky130_fd_pr__cap_mim_m3_1 l=20 w=22.2")
    with pytest.raises(ModelError, match="2 sizes"):
        model.node_capacitance(text, "afe_core", "vn")


def test_node_capacitance_no_unit():
    with pytest.raises(ModelError, match="no MiM unit on vdd"):
        model.node_capacitance(NETLIST, "afe_core", "vdd")


def test_node_capacitance_unit_without_size():
    text = NETLIST.replace("X2 out vn sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2",
                           "X2 out vn sky130_fd_pr__cap_mim_m3_1 l=22.2")
    with pytest.raises(ModelError, match="without w and l"):
        model.node_capacitance(text, "afe_core", "vn")


def test_node_capacitance_truncated():
    truncated = NETLIST[:NETLIST.index(".ends afe_core")]
    with pytest.raises(ModelError, match="no complete subcircuit afe_core"):
        model.node_capacitance(truncated, "afe_core", "vn")


def test_node_capacitance_capacitor_without_value():
    text = NETLIST.replace("C2 vn vss 40f", "C2 vn vss")
    with pytest.raises(ModelError, match="capacitor without a value"):
        model.node_capacitance(text, "afe_core", "vn")


def test_node_capacitance_garbled_value():
    text = NETLIST.replace("C2 vn vss 40f", "C2 vn vss 4o.0f")
    with pytest.raises(ModelError, match="afe_core"):
        model.node_capacitance(text, "afe_core", "vn")


# ------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------

# Block logs, figures as the benches print them
BLOCK_LOGS = {
    "pr_element": """
g_fb_ps            = 2.3
isat_fb_fa         = 110
g_ref_ps           = 2.1
isat_ref_fa        = 95
g_fb_settle_ps     = 2300
isat_fb_settle_fa  = 1.1e5
g_ref_settle_ps    = 2100
isat_ref_settle_fa = 9.5e4
""",
    "caps": """
c_in_pf   = 100.4
c_f_pf    = 1.004
c_in_p_pf = 100.4
c_f_p_pf  = 1.004
c_vn_pf   = 0.35
""",
    "ota_open": """
dc_gain_db   = 90
gbw_hz       = 1.7e6
out_high_v   = 1.25
out_low_v    = 0.08
c_vp_step_pf = 0.6
""",
    "ota_noise": """
vn_1hz_nvrt  = 480
vn_1khz_nvrt = 35
""",
    "buf_load": """
gain  = 0.93
bw_hz = 1.2e6
""",
}

# 100 units of 1.004 pF, and the drawn core's parasitics of model_caps.spice
EXPECTED = {
    "c_in":             100 * 1.004e-12 + 15e-15,
    "c_f":              1.004e-12 + 3.1e-15,
    "c_node":           40.001e-15 + 0.8e-15 + 0.35e-12 + 0.6e-12,
    "g_fb":             2.3e-12,
    "i_sat_fb":         110e-15,
    "g_ref":            2.1e-12,
    "i_sat_ref":        95e-15,
    "g_fb_settle":      2.3e-9,
    "i_sat_fb_settle":  110e-12,
    "g_ref_settle":     2.1e-9,
    "i_sat_ref_settle": 95e-12,
    "ota_gain":         31622.776601683792,
    "ota_gbw":          1.7e6,
    "out_low":          0.08,
    "out_high":         1.25,
    "noise_white":      math.sqrt((35e-9 ** 2 * 1e3 - 480e-9 ** 2) / 999),
    "noise_flicker":    (480e-9 ** 2 - 35e-9 ** 2) / 0.999,
    "buf_gain":         0.93,
    "buf_bandwidth":    1.2e6,
    "c_load":           5e-12,
}


def blocks(**changes):
    """Block figures read from the logs, with changed figures by name."""
    figures = {}
    for bench, names in model.BLOCKS.items():
        figures[bench] = model.required(model.printed_figures(BLOCK_LOGS[bench], bench),
                                        names, bench)
    for name, value in changes.items():
        bench = next(bench for bench, names in model.BLOCKS.items() if name in names)
        figures[bench][name] = value
    return figures


@pytest.fixture
def netlists():
    return (model.node_capacitance(NETLIST, "afe_caps", "vn"),
            model.node_capacitance(NETLIST, "afe_core", "vn"))


def test_block_logs_cover_every_figure():
    for bench, names in model.BLOCKS.items():
        assert set(names) <= set(model.printed_figures(BLOCK_LOGS[bench], bench))


def test_parameters_known_answer(netlists):
    values = model.parameters(blocks(), *netlists)
    assert list(values) == list(EXPECTED)
    for name, expected in EXPECTED.items():
        assert values[name] == close(expected), name


def test_parameters_follow_drawn_unit_count(netlists):
    schematic, (units, parasitics, size) = netlists
    drawn = ({"inn": 99, "out": 2}, parasitics, size)
    values = model.parameters(blocks(), schematic, drawn)
    assert values["c_in"] == close(99 * 1.004e-12 + 15e-15)
    assert values["c_f"] == close(2 * 1.004e-12 + 3.1e-15)


def test_parameters_negative_node_figure_clipped(netlists):
    values = model.parameters(blocks(c_vn_pf=-0.2), *netlists)
    assert values["c_node"] == close(40.801e-15 + 0.6e-12)


def test_parameters_swapped_swing_ends(netlists):
    with pytest.raises(ModelError, match="swapped"):
        model.parameters(blocks(out_low_v=1.25, out_high_v=0.08), *netlists)


def test_parameters_unit_size_mismatch(netlists):
    schematic, (units, parasitics, _) = netlists
    with pytest.raises(ModelError, match="MiM unit"):
        model.parameters(blocks(), schematic, (units, parasitics, (20.0, 22.2)))


@pytest.mark.parametrize("far", ["inn", "out"])
def test_parameters_array_side_missing(netlists, far):
    schematic, (units, parasitics, size) = netlists
    units = {key: value for key, value in units.items() if key != far}
    with pytest.raises(ModelError, match=f"vn and {far}"):
        model.parameters(blocks(), schematic, (units, parasitics, size))


@pytest.mark.parametrize("name, value", [("gbw_hz", 0.0), ("g_fb_ps", -2.3),
                                         ("isat_ref_settle_fa", 0.0), ("gain", math.inf)])
def test_parameters_non_positive(netlists, name, value):
    with pytest.raises(ModelError, match="parameter"):
        model.parameters(blocks(**{name: value}), *netlists)


# Parameters in the units of the datasheet
PRINTED = {
    "c_in_pf":           100.415,
    "c_f_pf":            1.0071,
    "c_node_pf":         0.990801,
    "g_fb_ps":           2.3,
    "isat_fb_fa":        110.0,
    "g_ref_ps":          2.1,
    "isat_ref_fa":       95.0,
    "g_fb_settle_ps":    2300.0,
    "isat_fb_settle_fa": 1.1e5,
    "ota_gbw_mhz":       1.7,
    "noise_white_nvrt":  math.sqrt(994600 / 999),
    "buf_bandwidth_mhz": 1.2,
    "ota_gain_db":       90.0,
    "noise_1hz_nvrt":    480.0,
    "out_low_v":         0.08,
    "out_high_v":        1.25,
    "buf_gain":          0.93,
}


def test_printed_parameters_units(netlists):
    printed = model.printed_parameters(model.parameters(blocks(), *netlists))
    assert [name for name, _ in printed] == list(PRINTED)
    for name, value in printed:
        assert value == close(PRINTED[name], rel=1e-9), name


# ------------------------------------------------------------------
# High-pass corner agreement
# ------------------------------------------------------------------

@pytest.mark.parametrize("model_hz, circuit_hz, expected", [
    (0.33, 0.30, 10.0),
    (0.27, 0.30, 10.0),
    (0.30, 0.33, 100 * 0.03 / 0.33),
    (0.30, 0.27, 100 * 0.03 / 0.27),
    (0.30, 0.30, 0.0),
])
def test_hp_error_known_answer(model_hz, circuit_hz, expected):
    assert model.hp_error_pct(model_hz, circuit_hz) == close(expected)


@pytest.mark.parametrize("model_hz, circuit_hz", [(0.0, 0.3), (0.3, 0.0), (-0.3, 0.3),
                                                  (0.3, -0.3), (math.nan, 0.3)])
def test_hp_error_non_positive(model_hz, circuit_hz):
    with pytest.raises(ModelError):
        model.hp_error_pct(model_hz, circuit_hz)


# ------------------------------------------------------------------
# Model card
# ------------------------------------------------------------------

CARD_LINE = re.compile(r"^\+ ([a-z_]+)\s* = (\S+)$")


def test_model_card_every_parameter_once(netlists):
    values = model.parameters(blocks(), *netlists)
    lines = model.model_card(values).splitlines()
    assert lines[0] == ".model afe_model afe_channel"

    found = {}
    for line in lines[1:]:
        match = CARD_LINE.match(line)
        assert match, line
        assert match.group(1) not in found
        found[match.group(1)] = float(match.group(2))
    assert list(found) == list(values)
    for name, value in values.items():
        assert found[name] == close(value, rel=1e-6), name


def test_model_card_names_match_verilog_a(netlists):
    source = (ROOT / "model" / "afe_channel.va").read_text()
    declared = re.findall(r"^\s*parameter\s+real\s+(\w+)", source, re.M)
    assert sorted(declared) == sorted(model.parameters(blocks(), *netlists))


def test_model_card_read_by_ngspice(tmp_path):
    # a resistor card in the same layout: 250 ohm/sq over 4 squares
    card = model.model_card({"rsh": 250.0, "tc1": 0.0, "defw": 5e-6}, name="rmod")
    card = card.replace(" afe_channel", " r", 1)
    body = ["v1 a 0 dc 1", "r1 a 0 rmod l=20u", *card.splitlines(), ".control", "op",
            'echo "current = $&i(v1)"', ".endc", ".end"]
    deck = model.write_deck(tmp_path, "card layout", [], body)
    figures = model.printed_figures(model.simulate(deck, minutes=1), deck)
    assert figures["current"] == close(-1e-3, rel=1e-9)


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def test_deck_body_drops_title_and_netlists(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench.sp -- title\n"
                    ".include spice/afe_channel.spice\n"
                    ".INCLUDE spice/afe_wires.spice\n"
                    ".include settle.inc\n"
                    ".lib /pdk/sky130.lib.spice tt\n"
                    "vset settle 0 0\n"
                    "* spice/afe_channel.spice stays in comments\n")
    assert model.deck_body(deck) == [".include settle.inc",
                                     ".lib /pdk/sky130.lib.spice tt",
                                     "vset settle 0 0",
                                     "* spice/afe_channel.spice stays in comments"]


def test_deck_body_empty_file(tmp_path):
    deck = tmp_path / "empty.sp"
    deck.write_text("")
    with pytest.raises(ModelError, match="empty"):
        model.deck_body(deck)


@pytest.mark.parametrize("bench", ["ac.sp", "ecg.sp"])
def test_deck_body_of_channel_benches(bench):
    lines = model.deck_body(ROOT / "benches" / bench)
    assert not any(line.lower().startswith(".include spice/") for line in lines)
    assert any(line.lower().startswith("xdut") for line in lines)


def test_channel_definition():
    lines = model.channel_definition()
    includes = [line for line in lines if line.lower().startswith(".include")]
    assert includes == [f".include {ROOT / 'spice' / 'afe_wires.spice'}"]
    assert (ROOT / "spice" / "afe_wires.spice").is_file()
    assert sum(line.startswith(".subckt afe_channel ") for line in lines) == 1
    assert sum(line.startswith(".ends afe_channel") for line in lines) == 1


def test_write_deck(tmp_path):
    deck = model.write_deck(tmp_path / "run", "ac for the model",
                            [tmp_path / "corner.spice", "afe_model.inc"], ["vdd vdd 0 1.8"])
    assert deck == tmp_path / "run" / "deck.sp"
    assert deck.read_text().splitlines() == ["* ac for the model",
                                             f".include {tmp_path / 'corner.spice'}",
                                             ".include afe_model.inc",
                                             "vdd vdd 0 1.8"]


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

RC_DECK = ["v1 in 0 pulse(0 1 0.1m 1u 1u 1 2)",
           "r1 in out 1k",
           "c1 out 0 100n",
           ".control",
           "tran 1u 1m",
           "meas tran t_half when v(out)=0.5 rise=1",
           "let delay_us = (t_half - 0.1m) * 1e6",
           'echo "delay_us = $&delay_us"',
           ".endc",
           ".end"]


def test_simulate_passes_and_figures_read(tmp_path):
    deck = model.write_deck(tmp_path, "rc delay", [], RC_DECK)
    log = model.simulate(deck, minutes=1)
    assert (tmp_path / "run.log").read_text() == log

    # half the 1 us edge, then RC ln 2
    figures = model.required(model.printed_figures(log, deck), ("t_half", "delay_us"), deck)
    assert figures["t_half"] == close(0.1005e-3 + 0.1e-3 * math.log(2), rel=1e-4)
    assert figures["delay_us"] == close(0.5 + 100 * math.log(2), rel=1e-4)


def test_simulate_failed_meas(tmp_path):
    body = [line.replace("v(out)=0.5", "v(out)=5") for line in RC_DECK]
    deck = model.write_deck(tmp_path, "rc delay, never crossed", [], body)
    with pytest.raises(ModelError, match="failed|Error"):
        model.simulate(deck, minutes=1)
    assert "out of interval" in (tmp_path / "run.log").read_text()


GMIN_RECOVERED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
"""

GMIN_FAILED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
"""


def test_failure_passes_a_completed_fallback():
    assert model.failure(GMIN_RECOVERED) is None
    assert model.failure("Note: Starting dynamic gmin stepping\n"
                         "Note: Dynamic gmin stepping completed\n") is None


def test_failure_keeps_a_fallback_that_fails():
    assert model.failure(GMIN_FAILED) == "failed"

    # the recovered fallback hides nothing that comes after it
    assert model.failure(GMIN_RECOVERED + "Error: no such vector v(out)\n") == "Error"
    assert model.failure(GMIN_RECOVERED + "doAnalyses: TRAN:  Timestep too small\n") \
        == "Timestep too small"


def test_simulate_exit_status(tmp_path):
    body = ["v1 a 0 dc 1", "r1 a 0 1k", ".control", "op", "quit 3", ".endc", ".end"]
    deck = model.write_deck(tmp_path, "quit with a status", [], body)
    with pytest.raises(ModelError, match="exit 3"):
        model.simulate(deck, minutes=1)


def test_corner_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                 "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(ModelError, match="not run by signoff"):
        model.Corner()
    assert model.main(["model"]) == 1
    assert "not run by signoff" in capsys.readouterr().err


# ------------------------------------------------------------------
# AC band from a raw file
# ------------------------------------------------------------------

def test_band_of_differential_drive(tmp_path):
    freq = np.logspace(-2, 5, 701)
    ep, en = 0.7 * np.ones_like(freq), -0.3 * np.ones_like(freq)
    out = bandpass(freq, 100, 0.3, 200.0) * (ep - en)
    raw = tmp_path / "ac.raw"
    write_ascii_raw(raw, "AC Analysis", {"frequency": freq + 0j, "v(out)": out,
                                         "v(ep)": ep + 0j, "v(en)": en + 0j})

    gain, f_hp, f_lp = post.band(raw)
    low, high = exact_edges(100, 0.3, 200.0)
    assert gain == close(20 * math.log10(abs(bandpass(40.0, 100, 0.3, 200.0))), abs=1e-3)
    assert f_hp == close(low, rel=2e-3)
    assert f_lp == close(high, rel=2e-3)


# ------------------------------------------------------------------
# ECG record
# ------------------------------------------------------------------

def settle_points(line):
    match = re.fullmatch(r"vset\s+settle\s+0\s+pwl\(([^)]*)\)\s*", line)
    assert match, line
    numbers = [float(field) for field in match.group(1).split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


@pytest.mark.parametrize("vdd", [1.62, 1.8, 1.98])
@pytest.mark.parametrize("start", [model.STEP_AT, model.STEP_AT - model.SLICE[0], 9.0])
def test_settle_source_high_for_half_a_second(vdd, start):
    time, level = settle_points(model.settle_source(vdd, start))
    assert np.all(np.diff(time) > 0)
    assert time[0] == 0 and level[0] == 0

    def at(moment):
        return np.interp(moment, time, level)

    assert at(start - 1e-6) == 0
    assert at(start + model.EDGE) == close(vdd, rel=1e-9)
    for moment in np.linspace(start + model.EDGE, start + 0.5, 11):
        assert at(moment) == close(vdd, rel=1e-9)
    assert at(start + 0.5 + model.EDGE) == 0
    assert at(start + 0.6) == 0


def test_settle_source_held_low():
    assert model.settle_source(1.8).split() == ["vset", "settle", "0", "0"]


def write_record(folder, name, time, out, signal):
    raw = folder / f"{name}.raw"
    write_ascii_raw(raw, "Transient Analysis", {"time": time, "v(out)": out,
                                                "v(ep)": signal / 2 + 0.05,
                                                "v(en)": -signal / 2})
    return raw


@pytest.fixture(scope="module")
def short_record():
    return ecg.synthetic_ecg(duration=4.0)


@pytest.mark.parametrize("tau", [0.1, 0.25])
def test_record_figures_known_answer(tmp_path, short_record, tau):
    time, signal, beats = short_record
    beats_file = tmp_path / "beats.csv"
    ecg.write_beats(beats_file, beats)
    values = {"out_low": 0.1, "out_high": 1.6}

    # 40 dB, and a kick of 0.3 V at 1 s decaying with tau
    rest = 0.6 + 100 * signal
    kick = np.where(time >= 1.0, 0.3 * np.exp(-(time - 1.0) / tau), 0.0)
    reference = write_record(tmp_path, "start", time, rest, signal)
    stepped = write_record(tmp_path, "low", time, rest + kick, signal)

    figures = dict(model.record_figures("start", reference, beats_file, values))
    assert figures == {"start_r_gain_db": close(40.0, abs=1e-9),
                       "start_near_end_s": 0.0}

    figures = dict(model.record_figures("low", stepped, beats_file, values, reference, 1.0))
    assert figures["low_return_s"] == close(tau * math.log(0.3 / 5e-3), rel=2e-3)
    assert figures["low_near_end_s"] == 0.0


def test_record_figures_never_returns(tmp_path, short_record, capsys):
    time, signal, beats = short_record
    beats_file = tmp_path / "beats.csv"
    ecg.write_beats(beats_file, beats)
    values = {"out_low": 0.1, "out_high": 1.6}

    rest = 0.6 + 100 * signal
    drift = np.where(time >= 1.0, 0.3, 0.0)
    reference = write_record(tmp_path, "start", time, rest, signal)
    stepped = write_record(tmp_path, "low", time, rest + drift, signal)

    figures = dict(model.record_figures("low", stepped, beats_file, values, reference, 1.0))
    assert "low_return_s" not in figures
    assert "not back within 5 mV" in capsys.readouterr().out
