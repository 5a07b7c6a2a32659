# rouse-afe

rouse-afe is a biopotential front-end channel for SKY130, made for the
electrode channels of a wearable ECG and EEG chip. It is a
capacitive-feedback amplifier with 40 dB of mid-band gain, set by the
ratio of 100 pF input capacitors to a 1 pF feedback capacitor. Its
high-pass corner stays between 0.1 and 1 Hz over process, 1.62 to 1.98 V
and 0 to 70 C without trimming. The feedback element is a replica-biased
pseudo-resistor: two long nfet_01v8 halves in isolated p-wells whose
gates sit one replica VGS above their outer terminals, where the replica
carries a scaled copy of the bench current. Each replica drives its gate
line through a source follower, so it stays saturated at every corner.
The element's resistance is then 2 UT / I_sat with I_sat a fixed
fraction of that current, so the corner follows the bench current and
the thermal voltage instead of the threshold voltage.

```
        10k                      +------ Cf ------+
 inp ---/\/\---||Cin_p||---+-- vp                 +--- vcm
                           +------[PR_r]----------+
                           |
                         [OTA]--- vout ---[afe_buf]---+--- out --- 5 pF ADC
                           |                          |
        10k                |       +------ Cf --------+
 inn ---/\/\---||Cin_n||---+-- vn -+------[PR_f]------+

 iref ---[afe_bias]--- ib_ota, ib_pr, bias_buf      vcm: bench reference, 0.50 V
 settle ---[afe_pr]: raises I_rep about 1000 times while high
```

The channel draws 4.6 uA at 1.8 V: 3.0 uA in the OTA's input pair,
0.48 uA in its second stage, 0.12 uA in its reference, 1.0 uA in the
buffer's sink, whose gate sits on a diode line of afe_bias, and the
pseudo-resistors' references and followers. When settle falls, the
boost that settle raised fades over about 2 ms through a current-limited
pull-up, so the gate lines settle without undershoot.

## 1. Results

The table gives the worst figure of each row of the specification and
of the project's own rows over the five sign-off corners (tt, ss_cold,
ss_hot, ff_cold, ff_hot). Every figure comes from the run `signoff run
signoff/channel.toml`, in which the drawn core (OTA, pseudo-resistors
and capacitor array) is extracted from its layout with its capacitance,
and afe_bias and afe_buf are schematics with estimated wire loads. The
block rows come from block benches that hold afe_pr alone as a
schematic. The model rows come from the Verilog-A model in
model/afe_channel.va, whose parameters are set at each corner from block
runs, beside the extracted channel's ac run. The drawn core alone is
signed off by `signoff run signoff/core.toml` (DRC, LVS and its gain
row).

| Row | Limit | Worst figure | Corner | Source |
|---|---|---|---|---|
| Mid-band gain at 40 Hz | 39 to 41 dB | 39.89 dB | ff_hot | extracted core |
| High-pass corner | 0.1 to 1 Hz | 0.266 to 0.454 Hz | ff_hot, ss_cold | extracted core |
| High-pass corner, 30 mismatch samples | 0.1 to 1 Hz | 0.318 to 0.396 Hz | tt | extracted core |
| Low-pass corner into 5 pF | at least 1 kHz | 13.7 kHz | ss_cold | extracted core |
| Input-referred noise, 0.5 Hz to 1 kHz | at most 5 uVrms | 1.68 uVrms | ff_hot | extracted core |
| Supply power at 1.8 V, 27 C | at most 15 uW | 8.30 uW | tt | extracted core |
| THD, 5 mVpp at 10 Hz | at most 1 % | 0.11 % | ss_cold | extracted core |
| Supply rejection at 100 Hz, input-referred | at least 50 dB | 88.3 dB | ss_cold | extracted core |
| Gain on a 1 mVpp 10 Hz input (transient) | 39 to 41 dB | 39.93 dB | ss_hot | extracted core |
| Phase margin of the channel loop | at least 60 deg | 77.2 deg | ff_hot | extracted core |
| Stretch: high-pass corner | 0.2 to 0.6 Hz | 0.266 to 0.454 Hz | ff_hot, ss_cold | extracted core |
| Stretch: input-referred noise | at most 3 uVrms | 1.68 uVrms | ff_hot | extracted core |
| Model against channel, high-pass corner | at most 20 % | 1.04 % | ff_hot | model and extracted core |
| Project: supply power budget at 1.8 V, 27 C | at most 9 uW | 8.30 uW | tt | extracted core |
| Project: noise efficiency factor, electrodes excluded | at most 4.5 | 4.32 | ff_cold | extracted core |
| Project: ADC sampling capacitor acquired to 0.2 mV | at most 50 us | 35.4 us | ff_hot | extracted core |
| Project: cold power-up, electrodes at 0 V, out and vp within 5 mV of vcm | at most 1 s | 0.117 s | ss_hot | extracted core |
| Project: out from 1 ms after settle falls, against out before | within 1 mV | 0.152 mV | ff_hot | extracted core |
| Project: output shift at 500 mVpp, 10 Hz | within 120 mV | 28.8 mV | ff_hot | extracted core |
| Project: gate lines below their final value after settle falls | at most 10 % of the step | 0.0025 % | ff_cold | schematic afe_pr |
| Project: replica drain-source voltage, settle low | at least 120 mV | 256 mV | ff_hot | schematic afe_pr |
| Project: replica drain leakage | at most 7 % of I_rep | 5.74 % | ss_hot | schematic afe_pr |
| Project: boost leakage into each replica drain | at most 7 % of I_rep | 2.12 % | ff_hot | schematic afe_pr |
| Project: steering-switch leakage | at most 1 % of ib_pr | 0.00014 % | ss_hot | schematic afe_pr |
| Project: settle boost over I_rep | 500 to 2000 | 699 to 1217 | ss_cold, ff_hot | schematic afe_pr |
| Project: boost drain to vdd, settle high | at least 150 mV | 455 mV | ss_cold | schematic afe_pr |
| Project: model's own high-pass corner | 0.1 to 1 Hz | 0.269 to 0.455 Hz | ff_hot, ss_cold | model |
| Drawn core gain at 40 Hz, loop closed at out | 39 to 41 dB | 39.87 dB | ff_hot | extracted core |

Both configurations end SIGNOFF PASS, and the three planted faults of
the channel and the one of the core are caught. The noise efficiency
factor is 3.46 to 4.32 over the corners, highest when cold because
flicker, which does not fall with temperature, is about half of the
amplifier's noise. The stretch target of 4.0 is met at tt, ss_hot and
ff_hot. The falling settle edge still kicks out by 1.8 to 4.1 mV at the
edge itself, and out is back within 0.15 mV of its value before the
edge from 1 ms after it on.

On the 10 s synthetic ECG record (`make ecg`, model), the R-wave gain is
39.93 to 39.99 dB at tt, ss_cold and ff_hot. After a 50 mV electrode step
with settle raised for 0.5 s, out rests at its upper end for 36 to 59 ms
and its baseline is back within 5 mV 0.50 to 0.65 s after the step.
With settle held low it stays at the end for the rest of the record, so
the system must raise settle after an electrode step.

The datasheet gives the figures at every corner, the operating points,
the noise contributions, the layout, the model and its parameters, the
ECG record, the crossings and the block benches.

## 2. Driving an ADC

out drives the sampling capacitor of a charge-redistribution ADC
directly, with no buffer between them. The sampling bench closes a kit
transmission gate (nfet W 4 um, pfet W 8 um, L 0.15 um) from out onto a
5 pF capacitor that a kit switch has reset to vss, at 4 kS/s. out dips
by 308 to 319 mV when the discharged capacitor connects. The follower
recharges the capacitor, and the kick that Cf couples into vn settles
through the loop. The sampled voltage is within
0.2 mV of out's rest, half an LSB of 12 bits over 1.8 V, after 21 to
35 us over the five corners (run of section 1, extracted core).

An ADC should therefore keep its track phase at least 50 us long, which
holds at every corner with margin, and take its sample at the end of
that phase. Between samples the capacitor may rest at vss. The sample
rate is bounded by the track phase, and 4 kS/s leaves 150 us of every
period for the conversion. A capacitor reset to a level near vcm in
place of vss would make the dip smaller, but only the reset to vss was
run. The other benches load out with a static 5 pF.

## 3. Use

Two commands do all the set-up on a fresh machine of the project's kind
and run the work. The first runs every channel bench at tt and prints
its figures. The second runs the pytest suite of the measurement package
and then the whole sign-off.

```
make results
make test
```

Both first make a Python virtual environment in .venv, which a Debian
python3 requires for pip, install requirements.txt into it and put its
bin first on PATH for every command they run.

`make test` is what CI runs, through `.ci/run`. It builds the netlists,
the core's layout and the model, runs the tests, and then `signoff run`
on signoff/channel.toml and signoff/core.toml. `make results` writes its
runs into build/results. The studies `make ecg`,
`make integrator`, `make op`, `make gmin`, `make abstol`, `make step`,
`make startup-low`, `make crossings`, `make margin`, `make mismatch-hot`,
`make noise-blocks` and `make blocks` are run by hand, and their results
are recorded in the datasheet with the run that made them. Each writes
into a folder of its own under build/study and runs up to JOBS benches
at once (4 unless set, for example `make crossings JOBS=8`). `make ecg`
runs the 10 s synthetic ECG record on the model at tt, ss_cold and
ff_hot, and a 1 s slice of it around an electrode step on the extracted
channel at tt, and prints its figures. `make plots` redraws the
datasheet's curves from the last sign-off run and the tt record of
`make ecg`.

## 4. Tools

The project needs the following tools, which the machine image carries.

| Tool | Use |
|---|---|
| signoff | The project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. |
| ngspice 45 | Every bench |
| xschem | Netlists of the leaf cells |
| Magic 8.3 | The core's layout script, and through signoff its extraction and DRC |
| OpenVAF | Compiles the Verilog-A model into build/model, which signoff loads through `[spice] osdi` |
| Netgen, KLayout | LVS and the kit's DRC deck, run by signoff; KLayout's Python module draws the layout picture |
| SKY130 (sky130A under PDK_ROOT) | Device models and symbols |
| Python 3.11 with numpy, scipy, pytest, matplotlib | The measurement package rouse_afe and its tests |

The raw files are read by the package's own numpy reader and not by
spicelib's, because spicelib's reader returned truncated files and
changed point counts without an error. The project's checks must fail
on such files.

## 5. Layout of the repository

| Path | Contents |
|---|---|
| cells/ | xschem leaf cells afe_ota, afe_pr, afe_caps, afe_bias, afe_buf and their symbols |
| model/ | The channel's Verilog-A model |
| spice/ | Hand-written upper levels afe_core and afe_channel, and the estimated wire loads between core, bias and buffer |
| layout/ | The core's Magic script afe_core.tcl with one file a block, and the layout picture script |
| benches/ | Channel benches, one plain ngspice deck each, block benches in benches/blocks/ and the model's decks in benches/model/ |
| rouse_afe/ | Measurement package: raw reader, corner, noise, THD, settling, step-response and loop-gain extraction, the joining of parallel fingers in the extracted core, the model's parameters and benches, and the synthetic ECG record |
| tests/ | pytest tests of the package, with the decks that they simulate in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Datasheet, design review, design failures and the datasheet curves |

## 6. Open items

signoff/pending lists every row and part that is not met or not built,
and CI prints it. Every row of the specification and every project row
is built and met at the five corners. The list holds the parts not
built yet: the four-channel version on one shared replica, the chopped
input stage, the vcm-side replica as a leaf of its own, the compact and
rematched core, the drawing of afe_bias and afe_buf, schematics drawn
with wires, and a bench for the replica loops' phase margin, which
afe_pr cannot give because neither loop has a break point that a bench
can reach.

The corner budget's 10 % margin inside the 0.2 to 0.6 Hz window is not
met at the skewed-passive crossings, which keep 5.8 % at the low end and
5.3 % at the high end (the corner crossings record, section 2). That is
a figure of `make crossings` and not a row. The noise efficiency
factor's stretch target of 4.0 is missed at ss_cold (4.14) and ff_cold
(4.32).

The channel has no logic. settle is a level driven by the system and
switches a transistor inside afe_pr directly, and every other control
is a bench-set bias, so the specification's logic checks (the
self-checking bench, the reset test in Icarus and the OpenROAD flow) do
not apply, and no logic fault is planted.
