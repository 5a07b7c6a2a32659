# ------------------------------------------------------------------
# model.py -- model parameters from block runs, and its benches
# ------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from rouse_afe import ecg, measure, post
from rouse_afe.merge import NetlistError, spice_number
from rouse_afe.raw import vectors

ROOT     = Path(__file__).resolve().parent.parent
C_LOAD   = 5e-12                                 # F, ADC load of buf_load
MIM      = "sky130_fd_pr__cap_mim_m3_1"
FIGURE   = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S*)", re.I)
FAILURES = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|"
                      r"\bfailed!?\s*$|not available or has zero length|no such variable",
                      re.I | re.M)

# ngspice notes a failed stepping method and then the next one it tries.
# A fallback that ends in "... stepping completed" found the operating
# point, so its warning is no failure; a last one that fails is.
RECOVERED = re.compile(r"^\s*warning: (dynamic gmin|true gmin|gmin|source) stepping failed\s*\n"
                       r"(?=(?:\s*note: starting [a-z ]*stepping\s*\n)"
                       r"\s*note: [a-z ]*stepping completed)", re.I | re.M)

# Block benches that feed the model, and the figures each must print
BLOCKS = {
    "pr_element": ("g_fb_ps", "isat_fb_fa", "g_ref_ps", "isat_ref_fa",
                   "g_fb_settle_ps", "isat_fb_settle_fa",
                   "g_ref_settle_ps", "isat_ref_settle_fa"),
    "caps":       ("c_in_pf", "c_f_pf", "c_vn_pf"),
    "ota_open":   ("dc_gain_db", "gbw_hz", "out_high_v", "out_low_v", "c_vp_step_pf"),
    "ota_noise":  ("vn_1hz_nvrt", "vn_1khz_nvrt"),
    "buf_load":   ("gain", "bw_hz"),
}


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------

def printed_figures(text, source):
    """Every 'name = number' line of a simulator log, by name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), match.group(2)
        try:
            figures[name] = float(value)
        except ValueError:
            raise ModelError(f"{source}: {name} reads {value!r}, not a number") from None
    return figures


def required(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{source}: no {', '.join(missing)} in the log")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise ModelError(f"{source}: {', '.join(bad)} not finite")
    return {name: figures[name] for name in names}


# ------------------------------------------------------------------
# Noise densities
# ------------------------------------------------------------------

def white_and_flicker(f_low, density_low, f_high, density_high):
    """White density (V/rtHz) and flicker coefficient (V^2) of d^2 = w^2 + k/f."""
    if not 0 < f_low < f_high:
        raise ModelError("spot frequencies must rise and be positive")
    if not (density_low > 0 and density_high > 0):
        raise ModelError("spot densities must be positive")
    low, high = density_low ** 2, density_high ** 2
    flicker = (low - high) / (1 / f_low - 1 / f_high)
    white = high - flicker / f_high
    if flicker < 0 or white <= 0:
        raise ModelError(f"densities {density_low:g} at {f_low:g} Hz and "
                         f"{density_high:g} at {f_high:g} Hz are not white plus 1/f")
    return math.sqrt(white), flicker


# ------------------------------------------------------------------
# Capacitance on a node of a netlist
# ------------------------------------------------------------------

def subcircuit(text, name):
    """Lines of one .subckt, continuation lines joined."""
    lines, inside = [], False
    for line in text.splitlines():
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:]
            continue
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt" and len(fields) > 1 and fields[1] == name:
            inside = True
            continue
        if inside and head == ".ends":
            return lines
        if inside:
            lines.append(line)
    raise ModelError(f"no complete subcircuit {name} in the netlist")


def node_capacitance(text, cell, node):
    """MiM units and parasitic capacitance on a node, by the other node.

    Returns (units, parasitics, size): unit counts and farads keyed by the
    far node, and the one (w, l) that every MiM unit on the node has.
    """
    units, parasitics, sizes = {}, {}, set()
    for number, line in enumerate(subcircuit(text, cell), 1):
        fields = line.split()
        kind = fields[0][0].lower()
        if kind == "c":
            if len(fields) < 4:
                raise ModelError(f"{cell} line {number}: capacitor without a value")
            a, b = fields[1], fields[2]
            try:
                value = spice_number(fields[3], number)
            except NetlistError as error:
                raise ModelError(f"{cell}: {error}") from None
            if node in (a, b) and a != b:
                far = b if a == node else a
                parasitics[far] = parasitics.get(far, 0.0) + value
        elif kind == "x" and MIM in fields:
            a, b = fields[1], fields[2]
            if node not in (a, b) or a == b:
                continue
            params = dict(field.lower().split("=", 1) for field in fields[4:] if "=" in field)
            try:
                size = (spice_number(params["w"], number), spice_number(params["l"], number))
                count = spice_number(params.get("m", "1"), number)
            except (KeyError, NetlistError):
                raise ModelError(f"{cell} line {number}: MiM unit without w and l") from None
            sizes.add(size)
            far = b if a == node else a
            units[far] = units.get(far, 0) + int(round(count))
    if len(sizes) > 1:
        raise ModelError(f"{cell}: MiM units of {len(sizes)} sizes on {node}")
    if not units:
        raise ModelError(f"{cell}: no MiM unit on {node}")
    return units, parasitics, sizes.pop()


# ------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------

def parameters(blocks, schematic, extracted):
    """The model's parameters, in SI units, from block figures and netlists.

    schematic and extracted are node_capacitance() of vn in afe_caps and in
    the drawn core. The unit capacitance comes from the afe_caps run at the
    corner, and the drawn core adds its own units and parasitics.
    """
    pr, caps = blocks["pr_element"], blocks["caps"]
    ota, noise, buf = blocks["ota_open"], blocks["ota_noise"], blocks["buf_load"]

    units_sch, _, size_sch = schematic
    units_ext, parasitics, size_ext = extracted
    if size_sch != size_ext:
        raise ModelError(f"MiM unit {size_ext} in the core against {size_sch} in afe_caps")
    for far in ("inn", "out"):
        if not units_sch.get(far) or not units_ext.get(far):
            raise ModelError(f"no MiM unit between vn and {far}")
    unit = 1e-12 * caps["c_in_pf"] / units_sch["inn"]
    c_in = units_ext["inn"] * unit + parasitics.get("inn", 0.0)
    c_f = units_ext["out"] * unit + parasitics.get("out", 0.0)
    c_node = (sum(value for far, value in parasitics.items() if far not in ("inn", "out"))
              + max(1e-12 * caps["c_vn_pf"], 0.0) + 1e-12 * ota["c_vp_step_pf"])

    white, flicker = white_and_flicker(1.0, 1e-9 * noise["vn_1hz_nvrt"],
                                       1e3, 1e-9 * noise["vn_1khz_nvrt"])
    if not ota["out_low_v"] < ota["out_high_v"]:
        raise ModelError("the OTA's swing ends are swapped")

    values = {
        "c_in":             c_in,
        "c_f":              c_f,
        "c_node":           c_node,
        "g_fb":             1e-12 * pr["g_fb_ps"],
        "i_sat_fb":         1e-15 * pr["isat_fb_fa"],
        "g_ref":            1e-12 * pr["g_ref_ps"],
        "i_sat_ref":        1e-15 * pr["isat_ref_fa"],
        "g_fb_settle":      1e-12 * pr["g_fb_settle_ps"],
        "i_sat_fb_settle":  1e-15 * pr["isat_fb_settle_fa"],
        "g_ref_settle":     1e-12 * pr["g_ref_settle_ps"],
        "i_sat_ref_settle": 1e-15 * pr["isat_ref_settle_fa"],
        "ota_gain":         10 ** (ota["dc_gain_db"] / 20),
        "ota_gbw":          ota["gbw_hz"],
        "out_low":          ota["out_low_v"],
        "out_high":         ota["out_high_v"],
        "noise_white":      white,
        "noise_flicker":    flicker,
        "buf_gain":         buf["gain"],
        "buf_bandwidth":    buf["bw_hz"],
        "c_load":           C_LOAD,
    }
    for name, value in values.items():
        if not math.isfinite(value) or (value <= 0 and name not in ("out_low", "c_node",
                                                                     "noise_flicker")):
            raise ModelError(f"parameter {name} is {value:g}")
    return values


def model_card(values, name="afe_model"):
    lines = [f".model {name} afe_channel"]
    width = max(len(key) for key in values)
    lines += [f"+ {key:<{width}} = {value:.6e}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


# Parameters as printed, in the units of the datasheet
PRINTED = {
    "c_in":             ("c_in_pf",             1e12),
    "c_f":              ("c_f_pf",              1e12),
    "c_node":           ("c_node_pf",           1e12),
    "g_fb":             ("g_fb_ps",             1e12),
    "i_sat_fb":         ("isat_fb_fa",          1e15),
    "g_ref":            ("g_ref_ps",            1e12),
    "i_sat_ref":        ("isat_ref_fa",         1e15),
    "g_fb_settle":      ("g_fb_settle_ps",      1e12),
    "i_sat_fb_settle":  ("isat_fb_settle_fa",   1e15),
    "ota_gbw":          ("ota_gbw_mhz",         1e-6),
    "noise_white":      ("noise_white_nvrt",    1e9),
    "buf_bandwidth":    ("buf_bandwidth_mhz",   1e-6),
}


def printed_parameters(values):
    figures = [(label, values[key] * scale) for key, (label, scale) in PRINTED.items()]
    figures.append(("ota_gain_db", 20 * math.log10(values["ota_gain"])))
    figures.append(("noise_1hz_nvrt", 1e9 * math.sqrt(values["noise_white"] ** 2
                                                      + values["noise_flicker"])))
    figures.append(("out_low_v", values["out_low"]))
    figures.append(("out_high_v", values["out_high"]))
    figures.append(("buf_gain", values["buf_gain"]))
    return figures


def hp_error_pct(model, circuit):
    """Size of the model's high-pass corner error against the circuit's."""
    if not (model > 0 and circuit > 0):
        raise ModelError("corners must be positive")
    return 100 * abs(model - circuit) / circuit


# ------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------

def deck_body(path):
    """A deck's lines after its title, without its includes of the netlists."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise ModelError(f"{path} is empty")
    return [line for line in lines[1:] if not line.lower().startswith(".include spice/")]


def channel_definition():
    """The channel's top level, with the core and leaves left to the netlist."""
    lines = [f".include {ROOT / 'spice' / 'afe_wires.spice'}"]
    lines += [line for line in (ROOT / "spice" / "afe_channel.spice").read_text().splitlines()
              if not line.lower().startswith(".include")]
    return lines


def write_deck(folder, title, includes, body):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text("\n".join([f"* {title}", *(f".include {path}" for path in includes),
                               *body, ""]))
    return deck


def failure(log):
    """The first line of an ngspice log that voids its run, or None."""
    found = FAILURES.search(RECOVERED.sub("", log))
    return found.group(0).strip() if found else None


def simulate(deck, minutes=20):
    """Run ngspice on a deck in its folder; the log, or ModelError."""
    log = deck.with_name("run.log")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                capture_output=True, text=True, timeout=60 * minutes)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelError(f"{deck}: {error}") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise ModelError(f"{deck}: ngspice exit {result.returncode}, see {log}")
    found = failure(text)
    if found:
        raise ModelError(f"{deck}: {found!r}, see {log}")
    if post.TRANSIENT_OP.search(text):
        raise ModelError(f"{deck}: the operating point fell back to a transient one")
    return text


class Corner:
    """One corner's run folder, header and netlist, from signoff's environment."""

    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError) as error:
            raise ModelError(f"not run by signoff: {error}") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ModelError(f"{path} is missing")

    def block(self, bench):
        source = ROOT / "benches" / "blocks" / f"{bench}.sp"
        deck = write_deck(self.folder / bench, f"{bench} for the model",
                          [self.header, self.netlist], deck_body(source))
        return required(printed_figures(simulate(deck), deck), BLOCKS[bench], deck)

    def model_deck(self, name, body):
        # the model needs no device cards, only the corner's supply and temperature
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "corner.spice"
        header.write_text(f".temp {self.temp:g}\n.param vdd={self.vdd:g}\n")
        return write_deck(folder, f"{name} on the model", [header, self.folder / "afe_model.inc"],
                          body)

    def parameters(self):
        blocks = {bench: self.block(bench) for bench in BLOCKS}
        text = self.netlist.read_text()
        values = parameters(blocks, node_capacitance(text, "afe_caps", "vn"),
                            node_capacitance(text, "afe_core", "vn"))
        (self.folder / "afe_model.inc").write_text(model_card(values))
        return values


# ------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------

def bench_model(options):
    corner = Corner()
    values = corner.parameters()

    deck = corner.model_deck("model_ac", deck_body(ROOT / "benches" / "model" / "ac.sp"))
    simulate(deck)
    gain, f_hp, f_lp = post.band(deck.with_name("ac.raw"))
    freq, density = vectors(deck.with_name("noise.raw"), "frequency", "onoise_spectrum")
    noise = measure.integrated_noise(freq, density, *post.NOISE_BAND) / 10 ** (gain / 20)

    deck = write_deck(corner.folder / "channel_ac", "ac on the channel",
                      [corner.header, corner.netlist],
                      channel_definition() + deck_body(ROOT / "benches" / "ac.sp"))
    simulate(deck)
    _, f_hp_channel, _ = post.band(deck.with_name("ac.raw"))

    return [("fhp_error_pct",   hp_error_pct(f_hp, f_hp_channel)),
            ("fhp_hz",          f_hp),
            ("gain_db",         gain),
            ("flp_hz",          f_lp),
            ("vn_in_uvrms",     1e6 * noise),
            ("fhp_channel_hz",  f_hp_channel),
            *printed_parameters(values)]


# The record's runs: electrode offset from the start or as a step at
# STEP_AT, and settle raised for SETTLE_FOR at the step or held low
STEP_AT      = 1.0                               # s
SETTLE_FOR   = 0.5                               # s
EDGE         = 1e-4                              # s, settle and offset edges
SLICE        = (0.5, 1.5)                        # s, the extracted channel's part
SLICE_CORNER = "tt"
RAIL         = 0.06                              # s after the step, leaving the rail
RUNS = {
    "start":  {"offset_at": None,    "settle": False},
    "settle": {"offset_at": STEP_AT, "settle": True},
    "low":    {"offset_at": STEP_AT, "settle": False},
}


def settle_source(vdd, start=None):
    if start is None:
        return "vset    settle  0       0\n"
    points = [(0, 0), (start, 0), (start + EDGE, vdd), (start + SETTLE_FOR, vdd),
              (start + SETTLE_FOR + EDGE, 0)]
    return "vset    settle  0       pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")\n"


def record_run(corner, name, body, includes, record, offset_at, settle_at, start=0.0, stop=None):
    """One transient of the record in its own folder; the raw file."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    time, signal, beats = record
    stop = time[-1] if stop is None else stop
    ecg.write_sources(folder / "electrodes.inc", time, signal, beats, offset_at=offset_at,
                      edge=EDGE, start=start, stop=stop)
    (folder / "settle.inc").write_text(settle_source(corner.vdd, settle_at))
    (folder / "record.inc").write_text(f".tran 0.1m {stop - start:.6g} 0 0.5m\n")
    if includes is None:
        deck = corner.model_deck(name, body)
    else:
        deck = write_deck(folder, f"{name} on the channel", includes, body)
    simulate(deck, minutes=40)
    return deck.with_name("ecg.raw"), folder / "beats.csv"


def record_figures(name, raw, beats_file, values, reference=None, step_at=None):
    """R-wave gain, baseline return and time at the swing's ends of one run.

    The baseline has returned once out stays within 5 mV of the same record
    without the step (reference, a raw file), so the waves cancel and every
    sample counts.
    """
    time, out, ep, en = vectors(raw, "time", "v(out)", "v(ep)", "v(en)")
    beats = ecg.read_beats(beats_file)
    low, high = values["out_low"], values["out_high"]
    figures = [(f"{name}_r_gain_db", ecg.r_wave_gain_db(time, out, ep, en, beats, low, high))]
    if reference is not None:
        time_reference, out_reference = vectors(reference, "time", "v(out)")
        difference = np.real(out) - np.interp(np.real(time), np.real(time_reference),
                                               np.real(out_reference))
        try:
            settled = measure.settling_time(np.real(time), difference, np.zeros_like(difference),
                                            ecg.BASELINE_BAND, start=step_at)
            figures.append((f"{name}_return_s", settled - step_at))
        except measure.NotSettled:
            print(f"{name}: the baseline is not back within 5 mV by the end of the record")
    figures.append((f"{name}_near_end_s", ecg.longest_near_swing_end_s(time, out, low, high)))
    return figures


def bench_ecg(options):
    corner = Corner()
    values = corner.parameters()
    record = ecg.synthetic_ecg()
    body = deck_body(ROOT / "benches" / "model" / "ecg.sp")

    figures, reference = [], None
    for name, run in RUNS.items():
        settle_at = run["offset_at"] if run["settle"] else None
        raw, beats = record_run(corner, f"ecg_{name}", body, None, record,
                                run["offset_at"], settle_at)
        if run["offset_at"] is None:
            reference = raw
            figures += record_figures(name, raw, beats, values)
        else:
            figures += record_figures(name, raw, beats, values, reference, run["offset_at"])

    # Around the step, settle raised, the extracted channel beside the model
    if corner.name == SLICE_CORNER:
        start, stop = SLICE
        model_raw, _ = record_run(corner, "slice_model", body, None, record, STEP_AT,
                                  STEP_AT - start, start, stop)
        channel_raw, _ = record_run(corner, "slice_channel",
                                    channel_definition() + deck_body(ROOT / "benches" / "ecg.sp"),
                                    [corner.header, corner.netlist], record, STEP_AT,
                                    STEP_AT - start, start, stop)
        time_model, out_model = vectors(model_raw, "time", "v(out)")
        time_channel, out_channel = vectors(channel_raw, "time", "v(out)")
        largest, rms = ecg.compare_records(time_model, out_model, time_channel, out_channel)
        figures += [("slice_max_diff_mv", 1e3 * largest), ("slice_rms_diff_mv", 1e3 * rms)]

        # the same apart from the moment each output leaves the rail
        step = STEP_AT - start
        for window, low, high in (("before", 0.0, step), ("after", step + RAIL, stop - start)):
            parts = []
            for time, out in ((time_model, out_model), (time_channel, out_channel)):
                time, out = np.real(time), np.real(out)
                inside = (time >= low) & (time <= high)
                parts += [time[inside], out[inside]]
            largest, _ = ecg.compare_records(*parts)
            figures.append((f"slice_{window}_max_diff_mv", 1e3 * largest))
    return figures


BENCHES = {"model": bench_model, "ecg": bench_ecg}


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m rouse_afe.model",
                                  description="Model benches, run by signoff at one corner.")
    top.add_argument("bench", choices=sorted(BENCHES))
    options = top.parse_args(argv)
    return post.report(f"model {options.bench}", lambda: BENCHES[options.bench](options))


if __name__ == "__main__":
    sys.exit(main())
