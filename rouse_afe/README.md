# rouse_afe -- measurement package

## 1 Design

The package reads the raw files that the ngspice testbenches write and extracts the figures of the amplifier channel. The reader in `raw.py` takes binary and ascii files, real and complex plots, and several plots in one file. Vectors are keyed by lower-case name. The measurements in `measure.py` take numpy arrays, and `post.py` joins the two for each testbench. `merge.py` joins the parallel transistor fingers of the extracted core's netlist, so that the channel benches simulate the drawn core about as fast as its schematic. `model.py` sets the Verilog-A model's parameters from block runs and runs the model benches, and `ecg.py` writes the synthetic ECG record and measures its figures.

Every figure is printed as `name = number` on its own line. A missing file, a truncated or garbled raw file, a NaN, a value outside the sweep or a corner that is not crossed ends the run with a message on stderr and exit status 1, and nothing is printed to stdout.

The reader checks that every plot holds exactly the data its header announces. A file cut off anywhere inside a plot raises `RawFileError`. Because spicelib's `RawRead` accepted some damaged files without an error, the package uses its own reader. These included a binary file with a wrong point count or flag, and a file holding only a header.

## 2 Running

A testbench writes its raw files into its run folder and then calls, from the project root:

    SIGNOFF_DIR=run/folder python3 -m rouse_afe.post BENCH [options]

When `SIGNOFF_DIR` is unset, the current folder is read. Node names are fixed by the testbenches, and each may be spelled in any ngspice form (`v(out)` or `out`, `i(vsup)` or `vsup#branch`) in any case.

The contract with the testbenches is given in the table below.

| BENCH | raw files and vectors | options | figures |
| --- | --- | --- | --- |
| `ac` | ac.raw: `frequency`, `v(out)`, `v(ep)`, `v(en)` | | `gain_db`, `fhp_hz`, `flp_hz` |
| `noise` | noise.raw: `frequency`, `onoise_spectrum`; gain.raw as ac.raw; with `--groups`, noise_total.raw: ngspice's integrated totals | `--groups` | `vn_in_uvrms`, `vn_out_uvrms`; with `--groups`, `vn_pair_uvrms`, `vn_load_uvrms`, `vn_pseudo_uvrms`, `vn_electrodes_uvrms`, `vn_rest_uvrms` |
| `thd` | thd.raw: `time`, `v(out)`, `v(vcm)` | `--freq` (required), `--cycles 4`, `--harmonics 10` | `thd_pct`, `out_shift_mv`, `out_drift_mv` |
| `psrr` | psrr_dm.raw: `frequency`, `v(out)`, `v(ep)`, `v(en)`; psrr_sup.raw: `frequency`, `v(out)`, `v(vdd)` | | `psrr_db` |
| `power` | power.raw: `time`, `v(vdd)`, `i(vsup)` | | `power_uw` |
| `function` | function.raw: `time`, `v(out)`, `v(ep)`, `v(en)` | `--freq` (required), `--cycles 4`, `--harmonics 10` | `gain_db` |
| `loop` | loop.raw: `frequency`, `tv`, `ti` | | `pm_deg`, `ugf_hz` |
| `startup` | startup.raw: `time`, `v(out)`, `v(vcm)`, `v(vp)` | `--tol 5e-3` | `settle_s`, `out_error_mv`, `vp_error_mv` |
| `step` | step.raw: `time`, `v(out)`, `v(vcm)` | `--step` (required), `--tol 5e-3` | `recovery_s`, `out_peak_mv` |
| `replica_loop` | replica_loop.raw: `time` and each `--node` | `--node` (repeated, required), `--event NAME START STOP` (repeated, required) | `overshoot_NODE_NAME_pct`, `settle_NODE_NAME_us` for every node and event |
| `oplog` | none | | none; only the log is checked |

Each raw file must hold exactly one plot with the listed vectors, and other plots in the same file are ignored. Every bench first reads the run's run.log, which must exist, and fails if ngspice fell back to a transient operating point in any of its spellings ("Transient op started", "transient operating point" and the like, in any case and spacing).

## 3 Figures

The figures are defined in the table below. H is the differential response v(out)/(v(ep) - v(en)).

| figure | unit | definition |
| --- | --- | --- |
| `gain_db` (ac) | dB | 20 log10 \|H\| at 40 Hz |
| `fhp_hz` | Hz | highest frequency below 40 Hz where \|H\| is 3.0103 dB under its 40 Hz value |
| `flp_hz` | Hz | lowest frequency above 40 Hz where \|H\| is 3.0103 dB under its 40 Hz value |
| `vn_out_uvrms` | uV | output noise density integrated from 0.5 Hz to 1 kHz |
| `vn_in_uvrms` | uV | `vn_out_uvrms` divided by \|H\| at 40 Hz from gain.raw |
| `thd_pct` | % | 100 sqrt(A2^2 + ... + AK^2)/A1 |
| `out_shift_mv` | mV | fitted offset of v(out) at the end of the record less the mean of v(vcm) over the same cycles |
| `out_drift_mv` | mV | fitted drift of the mean of v(out) over one cycle, at the end of the record |
| `vn_GROUP_uvrms` | uV | `vn_in_uvrms` times the share of the group's devices in ngspice's integrated output noise, added in power |
| `psrr_db` | dB | 20 log10 of \|H\| over \|v(out)/v(vdd)\|, both at 100 Hz |
| `power_uw` | uW | mean of -v(vdd) i(vsup) over the last half of the record |
| `gain_db` (function) | dB | 20 log10 of the fitted amplitude of v(out) over that of v(ep) - v(en) |
| `pm_deg` | deg | lowest of 180 plus the phase of T over every crossing of \|T\| = 1, in either direction |
| `ugf_hz` | Hz | frequency of that crossing |
| `settle_s` | s | time from the start of the record after which both \|v(out) - v(vcm)\| and \|v(vp) - v(vcm)\| stay within `--tol` |
| `out_error_mv` | mV | \|v(out) - v(vcm)\| at the end of the record |
| `vp_error_mv` | mV | \|v(vp) - v(vcm)\| at the end of the record |
| `recovery_s` | s | time from `--step` after which \|v(out) - v(vcm)\| stays within `--tol` |
| `out_peak_mv` | mV | largest \|v(out) - v(vcm)\| after `--step` |
| `overshoot_NODE_NAME_pct` | % | largest excursion of the node past its final value within the event's window, in percent of the step |
| `settle_NODE_NAME_us` | us | time from the event's start after which the node stays within 1 % of the step of its final value |

The loop gain T is formed from the two injection loop gains as T = (Tv Ti - 1)/(Tv + Ti + 2), for a closed loop of 1/(1 + T). Its phase is unwrapped from the lowest frequency.

## 4 Model and ECG record

`python3 -m rouse_afe.model model` and `python3 -m rouse_afe.model ecg` are the command benches `model` and `ecg` of signoff/channel.toml, and run only inside signoff, which sets `SIGNOFF_DIR`, `SIGNOFF_HEADER`, `SIGNOFF_NETLIST` and the corner. Both first run the block benches pr_element, caps, ota_open, ota_noise and buf_load with the corner's header and netlist, each in a folder of its own, and write the model card afe_model.inc. The MiM unit capacitance comes from the caps run and the unit count and parasitic capacitance on vn from the extracted core in the netlist. Any ngspice error, failed measure, missing figure or fallback to a transient operating point ends the bench with exit status 1.

| command | figures |
| --- | --- |
| `model` | `fhp_error_pct` (size of the model's high-pass corner error against the extracted channel's ac run, in %), `fhp_hz`, `gain_db`, `flp_hz` of the model, `fhp_channel_hz`, and the parameters in datasheet units |
| `ecg` | for the runs `start` (offset from the start), `settle` (offset step at 1 s, settle high for 0.5 s) and `low` (step, settle low): `RUN_r_gain_db`, `RUN_return_s` for the step runs, `RUN_near_end_s`; at tt also `slice_max_diff_mv` and `slice_rms_diff_mv` |

`python3 -m rouse_afe.ecg sources DIR [--offset-at T] [--start S --stop S]` writes the electrode sources and the beats of the record, and `figures` and `compare` measure a raw file. The R-wave gain is the median over the beats that stay 50 mV inside the swing's ends of out at the R peak less out at the beat's isoelectric point, over the same difference of the input. The baseline has returned once out stays within 5 mV of the same record without the step. The time near the ends is the longest stretch within 50 mV of either end, with interpolated crossings.

## 5 Methods

Magnitudes are interpolated linearly in dB against log frequency, and sweeps can be given in either order. The noise power density is integrated segment by segment as a power law between sweep points, which is exact for white and 1/f noise. The band ends are interpolated in the same way.

Sine figures use the last `--cycles` whole cycles of the record. The record is resampled on a uniform grid by a cubic spline, because ngspice time steps are not uniform. An offset and harmonics 1 to `--harmonics` are then fitted by least squares. The THD fit adds a straight ramp of the mean, so an output mean that still settles neither leaks into the harmonics nor hides in the offset. Linear resampling was found to leave a distortion floor near 0.02 % on a coarse time grid, against 2e-5 % for the spline.

Power is averaged with trapezoid weights over the nonuniform time steps. Settling is found by linear interpolation of the last exit from the tolerance band.

## 6 Tests

The merge of extracted fingers is tested on short synthetic netlists: fingers joined with their junction areas, drain and source swapped in both orders, fingers of other nets or sizes kept apart, and garbled, truncated or missing netlists, which must fail. The tests in `tests/` run the decks in `tests/cases/` with `ngspice -b` into a temporary folder, and they also use synthetic arrays and raw files. Raw files are never kept in the repository. The suite is run from the project root:

    python3 -m pytest -q tests

Python 3.11 with the packages in `requirements.txt` and ngspice on the path are needed.
