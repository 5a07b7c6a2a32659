# rouse-afe

rouse-afe is a biopotential front-end channel for SKY130, made for the
electrode channels of a wearable ECG and EEG chip. It is a
capacitive-feedback amplifier with 40 dB of mid-band gain, set by the
ratio of 100 pF input capacitors to a 1 pF feedback capacitor. Its
high-pass corner stays between 0.1 and 1 Hz over process, 1.62 to 1.98 V
and 0 to 70 C without trimming. The feedback element is a replica-biased
pseudo-resistor: two long nfet_01v8 halves in isolated p-wells whose
gates sit one replica VGS above their outer terminals, where the replica
carries a scaled copy of the bench current. The element's resistance is
then 2 UT / I_sat with I_sat a fixed fraction of that current, so the
corner follows the bench current and the thermal voltage instead of the
threshold voltage.

```
        10k                      +------ Cf ------+
 inp ---/\/\---||Cin_p||---+-- vp                 +--- vcm
                           +------[PR_r]----------+
                           |
                         [OTA]--- vout ---[afe_buf]---+--- out --- 5 pF ADC
                           |                          |
        10k                |       +------ Cf --------+
 inn ---/\/\---||Cin_n||---+-- vn -+------[PR_f]------+

 iref ---[afe_bias]--- ib_ota, ib_pr, ib_buf        vcm: bench reference, 0.50 V
 settle ---[afe_pr]: raises I_rep about 1000 times while high
```

## 1. Results

The table gives the worst figure of each row of the specification over
the five sign-off corners (tt, ss_cold, ss_hot, ff_cold, ff_hot). Every
figure comes from the run `signoff run signoff/channel.toml` on the
schematic netlists with estimated wire loads. None is extracted yet,
because the core is not drawn.

| Row | Limit | Worst figure | Corner | Source |
|---|---|---|---|---|
| Mid-band gain at 40 Hz | 39 to 41 dB | 39.90 dB | ff_hot | schematic |
| High-pass corner | 0.1 to 1 Hz | 0.314 to 0.599 Hz | ss_hot, ff_hot | schematic |
| High-pass corner, 30 mismatch samples | 0.1 to 1 Hz | 0.287 to 0.368 Hz | tt | schematic |
| Low-pass corner into 5 pF | at least 1 kHz | 13.6 kHz | ss_hot | schematic |
| Input-referred noise, 0.5 Hz to 1 kHz | at most 5 uVrms | 1.87 uVrms | ss_hot | schematic |
| Supply power at 1.8 V, 27 C | at most 15 uW | 11.4 uW | tt | schematic |
| THD, 5 mVpp at 10 Hz | at most 1 % | 0.19 % | ff_hot | schematic |
| Supply rejection at 100 Hz, input-referred | at least 50 dB | 95.4 dB | ss_cold | schematic |
| Gain on a 1 mVpp 10 Hz input (transient) | 39 to 41 dB | 39.94 dB | ff_hot | schematic |
| Phase margin of the channel loop | at least 60 deg | 88.4 deg | ff_hot | schematic |
| Cold power-up, out and vp within 5 mV of vcm | at most 1 s | 0.31 s | ss_hot | schematic |
| Stretch: high-pass corner | 0.2 to 0.6 Hz | 0.599 Hz | ff_hot | schematic |
| Stretch: input-referred noise | at most 3 uVrms | 1.87 uVrms | ss_hot | schematic |
| Model against channel, high-pass corner | at most 20 % | not built | | |

The datasheet in doc/datasheet.rst gives the figures at every corner,
the operating points, the noise contributions and the block benches.

## 2. Use

Two commands do all the set-up on a fresh machine of the project's kind
and run the work. The first runs every channel bench at tt and prints
its figures. The second runs the pytest suite of the measurement package
and then the whole sign-off.

```
make results
make test
```

`make test` is what CI runs, through `.ci/run`. The studies `make op`,
`make gmin`, `make step`, `make startup-low`, `make crossings` and
`make blocks` are run by hand, and their results are recorded in the
datasheet.

## 3. Tools

The project needs the following tools, which the machine image carries.

| Tool | Use |
|---|---|
| signoff | The project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. |
| ngspice 45 | Every bench |
| xschem | Netlists of the leaf cells |
| SKY130 (sky130A under PDK_ROOT) | Device models and symbols |
| Python 3.11 with numpy, scipy, pytest, matplotlib | The measurement package rouse_afe and its tests |

The raw files are read by the package's own numpy reader and not by
spicelib's, because spicelib's reader returned truncated files and
changed point counts without an error. The project's checks must fail
on such files.

## 4. Layout of the repository

| Path | Contents |
|---|---|
| cells/ | xschem leaf cells afe_ota, afe_pr, afe_caps, afe_bias, afe_buf and their symbols |
| spice/ | Hand-written upper levels afe_core and afe_channel, and the estimated wire loads |
| benches/ | Channel benches, one plain ngspice deck each, and block benches in benches/blocks/ |
| rouse_afe/ | Measurement package: raw reader, corner, noise, THD, settling and loop-gain extraction |
| tests/ | pytest tests of the package, with the decks that they simulate in tests/cases/ |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Datasheet, design review, design failures and the datasheet curves |

## 5. Open items

signoff/pending lists every row and part that is not met or not built,
and CI prints it. The drawn and extracted core, the Verilog-A model with
its agreement row and the ECG record, and the planned faults are not
built yet. Every figure above is a schematic figure.
