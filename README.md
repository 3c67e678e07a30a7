# lpf: 100 Hz Gm-C anti-alias low-pass filter on SKY130

The lpf is a second-order Butterworth Gm-C low-pass filter with a 100 Hz corner. It sits ahead of the ADC in each channel of a wearable ECG and EEG patch chip, runs from 0.9 V ±5 % over 0 to 70 °C, and draws 0.31 µW at tt (extracted OTA, the run named under Results). Its four transconductors are one symmetrical bulk-driven OTA cell whose NMOS mirrors are improved self-cascode mirrors, with the upper device of each self-cascode forward body biased in its own p-well in deep n-well. There is no trim, so every figure below is untrimmed.

```
            100 kOhm           V1 (C1 = 10 pF)            V2 (C2 = 10 pF)
  source ---/\/\/--- vin --[G1 +]--+------------[G3 +]---+------[buffer]--- vout --> ADC (2 pF)
                      vcm --[G1 -] |       vcm --[G3 -]  |
                      vcm --[G2 +]-+                     |
                       V2 --[G2 -] |                     |
                      vcm --[G4 +]-+                     |
                       V1 --[G4 -]                       |
  iref (1 nA PTAT) --> [bias] --> ib1 ib2 ib3 ib4 (18 : 18 : 1 : 8.5 units of 0.2377 nA), ibuf, ipre
                       [precharge] holds V1 and V2 at vcm until a copy of G3's fold has settled
```

The damping transconductor G4 sits on V1, so the loop is

H(s) = g1 g3 / (s² C1 C2 + g4 C2 s + g2 g3),

with a DC gain of g1/g2 = 1. G4 carries 8.5 units rather than the 6 of an ideal loop, because the one-unit G3 lags by 9.5 to 17.3° at 100 Hz and the two input wells on V1 raise Q. The design and its choices are in `doc/error_budget.rst`, the review findings and their fixes in `doc/design_review.rst`, the runs at the crossing corners in `doc/crossings.rst`, and each design failure in `doc/failures.rst`.

The OTA is drawn in Magic (`layout/ota.tcl`), with a common-centroid input quad in four n-well islands and each forward-biased mirror in its own p-well in deep n-well. Its extracted netlist, with the fingers of each device merged, replaces the schematic in all four filter positions.

![OTA layout](doc/ota_layout.png)

## Results

Every figure in this table comes from `signoff run signoff/lpf.toml` in CI at revision ef42c70. "extracted" means the drawn OTA, extracted by Magic with its fingers merged, in every OTA position of the testbench, with the bias, precharge and buffer cells as schematics (transistors with junction areas and kit MIM capacitors). Once the OTA is drawn, signoff leaves out the estimated wire loads of `lpf.sp` in these testbenches. The `model` testbench builds its own decks from `lpf.sp` as it is, so both of its filters carry the 20 fF wire estimates on V1 and V2, and its transistor f3db agrees with `filter_ac` to four digits. "schematic" marks the two rows of the `buffer` testbench, which holds only the bias and the buffer, and "model" marks the rows of the `model` testbench. The worst column is the corner nearest a limit. The table was printed by `make results` from that run.

| row | limit | unit | tt | worst | at | from |
|---|---|---|---|---|---|---|
| f3db | ≥ 70 and ≤ 140 | Hz | 110.6 | 123.1 | ff_hot | extracted |
| gain_2hz | ≥ -1 and ≤ 0.5 | dB | -0.1247 | -0.1247 | tt | extracted |
| thd | ≤ 1 | % | 0.5906 | 0.8335 | ss_cold | extracted |
| noise | ≤ 150 | uVrms | 125.4 | 125.4 | tt | extracted |
| offset_sigma | ≤ 6 | mV | 4.23 | 4.23 | tt, sigma of 30 samples | extracted |
| power | ≤ 0.4 | uW | 0.3054 | 0.3054 | tt | extracted |
| model_f3db | ≤ 5 | % | 0.0198 | 0.1039 | ss_cold | model against extracted |
| isccm_gain | ≥ 0.1 | dB | 11.38 | 9.844 | ff_hot | extracted |
| fbb_junction (stretch) | reported | pA | 90.48 | 109 | ss_cold temp=70 | extracted |
| input_junction | ≤ 1 | % | 0.288 | 0.3173 | ff_hot temp=70 | extracted |
| buffer_swing | ≤ 1 | % | 0.01207 | 0.0407 | ss_cold | schematic |
| startup | ≤ 20 | ms | 5.736 | 8.103 | ff_hot | extracted |
| stability | ≤ 1 | dB | 0.03901 | 0.03901 | tt | extracted |
| function_tt | ≥ 30 | dB | 45.97 | 45.97 | tt | extracted |
| function | ≥ 30 | dB | 45.97 | 38.77 | ff_hot | extracted |
| thd_300mvpp (stretch) | ≤ 1 | % | 1.006 | 1.407 | ss_cold | extracted |
| noise_100uv (stretch) | ≤ 100 | uVrms | 125.4 | 125.4 | tt | extracted |
| unit_current | ≥ 0.88 and ≤ 1.16 |  | 0.9998 | 0.932 | ss_cold | schematic |
| thd_corner (stretch) | ≤ 1 | % | 2.265 | 2.603 | ss_cold | extracted |
| v1_swing (stretch) | reported | mV | 505.4 | 505.4 | tt | extracted |
| fbb_gain | ≥ 0.1 | dB | 5.638 | 0.3969 | ff_hot | extracted |
| q_factor | ≥ 0.64 and ≤ 0.78 |  | 0.7547 | 0.6628 | ff_hot | extracted |
| g3_lag (stretch) | reported | deg | 15.87 | 17.26 | ss_cold | extracted |
| model_gm | ≥ 1.85 and ≤ 3 | nS | 2.743 | 2.801 | ff_hot | model |
| model_noise | ≤ 10 | % | 2.913 | 2.913 | tt | model against extracted |
| repower | ≤ 20 | ms | 9.107 | 13.52 | ss_cold | extracted |
| startup_vcm_late | ≤ 20 | ms | 1.002 | 2.59 | ff_hot | extracted |
| startup_offset | ≤ 20 | ms | 12.77 | 18.56 | ss_cold | extracted |

Every binding row is met at every corner, on the extracted OTA, and `signoff run signoff/lpf.toml` ends SIGNOFF PASS with both planted faults caught. The model row compares the filter with the fitted Verilog-A OTA in all four positions ("model against extracted") with the filter on the extracted OTA, and `model_gm` is the model's own fitted Gm per unit ("model"). The stretch rows are printed and gate nothing, and three of them are missed: THD at 300 mVpp reaches 1.41 % at ss_cold, the input noise is 125.4 µVrms against the 100 µVrms stretch limit, and a 200 mVpp tone at 100 Hz, where V1 swings about 2 times the input, gives up to 2.60 % THD. The rows `unit_current`, `thd_corner`, `v1_swing`, `fbb_gain`, `q_factor`, `g3_lag`, `model_gm`, `model_noise`, `repower`, `startup_vcm_late` and `startup_offset` are the project's own, in `signoff/lpf.toml`. The drawn OTA passes DRC (KLayout and Magic), LVS and extraction in `signoff run signoff/ota.toml`, which ends SIGNOFF PASS, and its own row `ota_gain` reads 39.5 to 52.2 dB (extracted, the same CI run) against its 35 dB minimum. At the crossing corners (`doc/crossings.rst`) Q leaves its window at three crossings. `signoff/pending` lists these open items, and CI prints it. The datasheet, `doc/datasheet.rst`, gives every row's minimum, typical and maximum, the curves and the model's parameters.

## Model

`model/ota.va` is a Verilog-A model of the OTA with the OTA's six ports, compiled by OpenVAF into `build/ota.osdi` (`make all`). Its lines follow the OTA's physics:

- the `ib` pin draws current like the OTA's two series lvt diodes, and every other parameter follows that current as a quadratic in its log, fitted through the four positions' own bias;
- the drive is a tanh of the input difference less the offset, with second- and fourth-order terms for each input;
- each side's current passes two mirror poles whose frequency follows that side's own current, as in weak inversion, which gives the lag that sets the filter's Q and the distortion near the corner;
- the output has a conductance, an exponential knee at each end of its range and a compliance of its Gm;
- each input well has its conductance and a junction capacitance that falls with reverse bias;
- the output carries white and flicker current noise.

The `model` testbench of `signoff/lpf.toml` fits the model at each corner. It reads each position's bias current in the filter, runs the block decks on the extracted OTA at those currents, fits every parameter with scipy and writes the card `ota_model.sp` into its run folder. It then runs the `filter_ac` and `noise` decks on `lpf.sp` as it is and with only the `ota` subcircuit swapped for the model, and prints both f3db, both Q, both noise figures and their errors. Nothing is fitted to the filter's response. The rows `model_f3db` (specification, 5 %), `model_noise` (10 % at tt) and `model_gm` (the fitted Gm per unit at G3's bias, 1.85 to 3.0 nS, the range over which the error budget keeps f3db within its limits at every corner) hold the result.

To use the model in your own deck, load it and instance it through the card of the corner you need:

    .control
    pre_osdi build/ota.osdi
    .endc
    .include build/signoff/lpf/spec/model/tt/ota_model.sp

The card defines an `ota` subcircuit with the ports `vdd vss inp inn out ib`, so it replaces the transistor OTA by name. The model draws only its bias current from vdd, so take power from the transistors.

The model's THD has been compared with the transistors' `thd`, `thd_wide` and `thd_corner` at every corner (`make model-thd`), before any sweep on it is quoted. The sweeps on the model are make targets outside CI: `make sweep-amplitude` (THD at 20 Hz from 50 to 500 mVpp), `make sweep-frequency` (THD at 200 mVpp from 5 to 100 Hz) and `make dynamic-range` (SNDR against amplitude, with the noise of the model's `.noise`). Their configuration is `sweeps/sweeps.toml`, and their results are in the datasheet, `doc/datasheet.rst`.

## Logic

The filter has no logic. Its bias comes from `iref` through a fixed current attenuator, and there is no trim, so nothing needs a register, a clock or a reset. The precharge cell holds the integrators at power-up with a continuous-time timer, and its inverters only square that timer and store no state. A programmable corner for EEG and EMG bands is later work, and would bring a band-select register in SystemVerilog with its own flow.

## Getting started

You need the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice 45, Magic, Netgen and KLayout, OpenVAF, GNU make, Python 3.11 with numpy, scipy, pytest and matplotlib, and `signoff`, the project's sign-off command (`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN at best.

Build the drawn OTA (`make layout`) and its merged extraction into `build/`:

    make extraction

On a fresh machine, run the filter's testbenches at tt and print their table:

    make tt

Run the tests of the budget and measurement code:

    make test

The whole check that CI runs is `make check`, which runs the tests and then `signoff run` on `signoff/ota.toml` and `signoff/lpf.toml`. `make blocks` runs the block testbenches at one corner, `CORNER=ss_cold make tt` picks another corner, and `make crossings` runs the block testbenches at the crossing corners outside CI and writes their table to `build/crossings.rst`. Outside CI too, `make sweep-temperature` runs `filter_ac` and `power` from -20 to 85 °C, `make sweep-ramp` runs the power-up over supply ramps of 0.1, 1 and 10 ms, and `make model-thd`, `make sweep-amplitude`, `make sweep-frequency` and `make dynamic-range` run on the model. `make datasheet` writes `doc/datasheet.rst` from a whole sign-off run and those results.

## Ports

| port | level |
|---|---|
| vdd | 0.855 to 0.945 V |
| vss | ground and substrate |
| vin | vcm ±150 mV, driven through 100 kΩ |
| vcm | 0.5 V reference, high impedance |
| iref | 1 nA at 27 °C, proportional to absolute temperature, sourced into the pin from vdd |
| vout | about 0.27 V DC at tt (offset testbench, extracted OTA), ±100 mV of signal, into 2 pF |

## Repository

| folder | contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per block (`ota`, `bias`, `buffer`, `precharge`, and the top level `lpf`), and `ota_spm.sp` and `ota_scm.sp`, which `make circuits` writes from `ota.sp` |
| `layout/` | the Magic script of the OTA and the script that merges the fingers of its extraction |
| `benches/` | the ngspice testbenches, one per row, and `common/bias_unit.sp`, the one value of the bias unit |
| `analysis/` | the error budget, the kit decks and the measurement code of the testbenches |
| `signoff/` | the sign-off configurations of the filter and the drawn OTA, the locked limits and the pending list |
| `model/` | the Verilog-A model of the OTA |
| `crossings/` | the configuration of the crossing runs, which CI does not run |
| `sweeps/` | the configuration of the sweeps on the model and over supply ramps, which CI does not run |
| `tests/` | pytest tests, the inputs they write (`cases/`), ngspice output they read (`fixtures/`) and the planted faults (`faults/`) |
| `doc/` | the datasheet, the error budget, the design review table, the crossings, the design failures, and the layout picture with its generator |
