# lpf: 100 Hz Gm-C anti-alias low-pass filter on SKY130

The lpf is a second-order Butterworth Gm-C low-pass filter with a 100 Hz corner. It sits ahead of the ADC in each channel of a wearable ECG and EEG patch chip, runs from 0.9 V ±5 % over 0 to 70 °C, and draws POWER_TT at tt (extracted OTA, the run named under Results). Its four transconductors are one symmetrical bulk-driven OTA cell whose NMOS mirrors are improved self-cascode mirrors, with the upper device of each self-cascode forward body biased in its own p-well in deep n-well. There is no trim, so every figure below is untrimmed.

Two pins on the chip's 1.8 V logic supply choose one of three bands. ECG, with both pins low, is the band of the specification, so the filter meets it with no logic and no logic supply at all.

| band | eeg | emg | corner | window | THD tone | noise band |
|---|---|---|---|---|---|---|
| ECG | 0 | 0 (or both pins high) | 100 Hz | 70 to 140 Hz | 20 Hz | 0.5 to 250 Hz |
| EEG | 1 | 0 | 40 Hz | 28 to 56 Hz | 8 Hz | 0.5 to 100 Hz |
| EMG | 0 | 1 | 500 Hz | 350 to 700 Hz | 100 Hz | 0.5 to 1250 Hz |

```
            100 kOhm           V1 (C1 = 10 pF)            V2 (C2 = 10 pF)
  source ---/\/\/--- vin --[G1 +]--+------------[G3 +]---+------[buffer]--- vout --> ADC (2 pF)
                      vcm --[G1 -] |       vcm --[G3 -]  |
                      vcm --[G2 +]-+                     |
                       V2 --[G2 -] |                     |
                      vcm --[G4 +]-+                     |
                       V1 --[G4 -]                       |
                 [capswitch] C1 out whole in EMG   [capswitch] 6.4 pF of C2 out in EMG
  iref (1 nA PTAT) --> [bias] --> ib1 ib2 ib3 ib4 (18 : 18 : 1 : 8.5 units of 0.3321 nA), ibuf, ipre
  eeg, emg (0 or vddd) --> [bias] level-down and decode: EEG 14 : 14 : 1.29 : 8 units of 6/17 the size, EMG 24 : 24 : 4.6 : 21.1
                       [precharge] holds V1 and V2 at vcm, with G3 at five more units, until its timer ends
                       [okshift] release --> ok (0 or vddd), low while vdd is absent
```

The damping transconductor G4 sits on V1, so the loop is

H(s) = g1 g3 / (s² C1 C2 + g4 C2 s + g2 g3),

with a DC gain of g1/g2 = 1. G4 carries 8.5 units rather than the 6 of an ideal loop, because the one-unit G3 lags by 12 to 21° at 100 Hz and the two input wells on V1 raise Q.

Three choices hold the filter's response over process, supply and temperature. The common gate of each OTA's input pair and degeneration comes from a replica that hangs one pair V_SG below a denser copy of the NMOS mirror diode, so the bulk-driven pair keeps at least 4 U_T across it at every corner, where a gate on vss let the lvt PMOS threshold, which moves 0.3 V between fs and sf, squeeze it into triode. Every current ratio is built from devices of one width and length, because the kit shifts a narrow device's threshold more than a wide one's at the skew corners. And every diode is long enough to stay saturated where its device is fast and hot. The design and its choices are in `doc/error_budget.rst`, the review findings and their fixes in `doc/design_review.rst`, the runs at the crossing corners and over the grid of corners in `doc/crossings.rst`, and each design failure in `doc/failures.rst`.

The OTA is drawn in Magic (`layout/ota.tcl`), with a common-centroid input quad in four n-well islands, the ib diode and the tail stacks on one centroid, and each forward-biased mirror in its own p-well in deep n-well. Its extracted netlist, with the fingers of each device merged, replaces the schematic in all four filter positions.

![OTA layout](doc/ota_layout.png)

## Results

Every figure in this table comes from `signoff run signoff/lpf.toml` in CI at revision 2a02a2e, on a clean clone with an empty HOME. "extracted" means the drawn OTA, extracted by Magic with its fingers merged, in every OTA position of the testbench, with the bias, precharge and buffer cells as schematics (transistors with junction areas and kit MIM capacitors). Once the OTA is drawn, signoff leaves out the estimated wire loads of `lpf.sp` in these testbenches. The `model` testbench builds its own decks from `lpf.sp` as it is, so both of its filters carry the 20 fF wire estimates on V1 and V2. "schematic" marks the rows of the `buffer` testbench, which holds only the bias and the buffer, and of `unit_current`, which holds only the bias; "model" marks the rows of the `model` testbench. The tt column is the tt corner at 27 °C, or the range of the 30 mismatch samples there; the worst column is the place nearest a limit over the five sign-off corners, their temperatures and supplies. The table was printed by `make results` from that run.

| row | limit | unit | tt | worst | at | from |
|---|---|---|---|---|---|---|
| f3db | ≥ 70 and ≤ 140 | Hz | 100.7 | 76.36 | fs_cold temp=0 | extracted |
| gain_2hz | ≥ -1 and ≤ 0.5 | dB | -0.1247 | -0.1172 | ff_hot temp=0 | extracted |
| thd | ≤ 1 | % | 0.6462 | 0.8995 | ss_cold temp=0 | extracted |
| noise | ≤ 150 | uVrms | 130.5 | 130.5 | tt | extracted |
| offset_sigma | ≤ 6 | mV | 4.886 | 4.886 | tt, sigma of 30 samples | extracted |
| power | ≤ 0.4 | uW | 0.3427 | 0.3427 | tt | extracted |
| model_f3db | ≤ 5 | % | 0.1568 | 0.5447 | ff_hot | model against extracted |
| isccm_gain | ≥ 0.1 | dB | 10.41 | 7.117 | ff_hot | extracted |
| fbb_junction (stretch) | reported | pA | 71.5 | 100.8 | fs_cold temp=70 | extracted |
| input_junction | ≤ 1 | % | 0.29 | 0.309 | fs_cold temp=70 | extracted |
| buffer_swing | ≤ 1 | % | 0.01816 | 0.08335 | fs_cold | schematic |
| startup | ≤ 20 | ms | 11.89 | 16.14 | ss_cold | extracted |
| stability | ≤ 1 | dB | 0.01656 | 0.01656 | tt | extracted |
| function_tt | ≥ 30 | dB | 48.14 | 48.14 | tt | extracted |
| function | ≥ 30 | dB | 48.14 | 39.79 | sf_hot | extracted |
| thd_300mvpp (stretch) | ≤ 1 | % | 1.087 | 1.481 | ss_cold | extracted |
| noise_100uv (stretch) | ≤ 100 | uVrms | 130.5 | 130.5 | tt | extracted |
| unit_current | ≥ 0.88 and ≤ 1.16 |  | 1 | 0.9811 | ss_cold | schematic |
| thd_corner (stretch) | ≤ 1 | % | 2.421 | 2.473 | ss_cold | extracted |
| v1_swing (stretch) | reported | mV | 479.6 | 479.6 | tt | extracted |
| fbb_gain | ≥ 0.1 | dB | 6.833 | 0.6834 | sf_hot | extracted |
| q_factor | ≥ 0.64 and ≤ 0.78 |  | 0.7424 | 0.7424 | tt | extracted |
| g3_lag (stretch) | reported | deg | 18.19 | 20.79 | fs_cold | extracted |
| pair_vds | ≥ 0 | mV | 53.01 | 20.58 | fs_cold temp=70 vdd=0.855 | extracted |
| thd_supplies | ≤ 1 | % | 0.799 | 0.8995 | ss_cold temp=0 vdd=0.855 | extracted |
| f3db_mismatch | ≥ 70 and ≤ 140 | Hz | 97.59 to 103.9 | 73.87 | fs_cold temp=0 sample 26 | extracted |
| gain_2hz_mismatch | ≥ -1 and ≤ 0.5 | dB | -0.2993 to 0.02485 | 0.04626 | sf_hot temp=0 sample 12 | extracted |
| q_mismatch (stretch) | reported |  | 0.7238 to 0.7655 | 0.8172 | sf_hot temp=0 sample 22 | extracted |
| model_gm | ≥ 1.97 and ≤ 3.19 | nS | 2.518 | 2.115 | fs_cold | model |
| model_noise | ≤ 10 | % | 1.422 | 1.422 | tt | model against extracted |
| repower | ≤ 20 | ms | 11.16 | 16.68 | fs_cold | extracted |
| startup_vcm_late | ≤ 20 | ms | 9.834 | 13.48 | ss_cold | extracted |
| startup_offset | ≤ 20 | ms | 12.27 | 16.27 | ss_cold | extracted |

Every binding row is met at every sign-off corner, temperature and supply, on the extracted OTA, and over the 30 fixed mismatch seeds where a row runs them; `signoff run signoff/lpf.toml` ends SIGNOFF PASS with both planted faults caught. The model row compares the filter with the fitted Verilog-A OTA in all four positions ("model against extracted") with the filter on the extracted OTA, and `model_gm` is the model's own fitted Gm per unit ("model"). The stretch rows are printed and gate nothing, and three of them are missed: THD at 300 mVpp reaches 1.48 % at ss_cold, the input noise is 130.5 µVrms against the 100 µVrms stretch limit, and a 200 mVpp tone at 100 Hz, where V1 swings about 2 times the input, gives up to 2.47 % THD. The rows `unit_current`, `thd_corner`, `v1_swing`, `fbb_gain`, `q_factor`, `g3_lag`, `pair_vds`, `thd_supplies`, `f3db_mismatch`, `gain_2hz_mismatch`, `q_mismatch`, `model_gm`, `model_noise`, `repower`, `startup_vcm_late` and `startup_offset` are the project's own, in `signoff/lpf.toml`. The drawn OTA passes DRC (KLayout and Magic), LVS and extraction in `signoff run signoff/ota.toml`, which ends SIGNOFF PASS, and its own row `ota_gain` reads 42.5 to 54.3 dB (extracted, the same CI run) against its 35 dB minimum. `make crossings` (revision 647d5bd, not run in CI) runs the bench of every binding row at the crossing corners that the specification's ranges allow, with the same mismatch seeds, and `make grid` (the same revision) runs f3db and THD over every process, resistor and capacitor corner, supply end and temperature end; neither finds a binding limit missed (`doc/crossings.rst`). At the crossings the typical-corner limits of power and noise are printed as stretch rows, and power reaches 0.458 µW at ff, 70 °C and 0.945 V with the high resistor and capacitor corner. `signoff/pending` lists the open items, and CI prints it. The datasheet, `doc/datasheet.rst`, gives every row's minimum, typical and maximum, the curves and the model's parameters.

## Model

`model/ota.va` is a Verilog-A model of the OTA with the OTA's six ports, compiled by OpenVAF into `build/ota.osdi` (`make all`). Its lines follow the OTA's physics:

- the `ib` pin draws current like the OTA's stack of lvt diodes, and every other parameter follows that current as a quadratic in its log, fitted through the four positions' own bias;
- the drive is a tanh of the input difference less the offset, with second- and fourth-order terms for each input;
- each side's current passes two mirror poles, about 2.6 times apart, whose frequency follows that side's own current, as in weak inversion, which gives the lag that sets the filter's Q and the distortion near the corner;
- the output has a conductance, an exponential knee at each end of its range whose current and slope move with the bias, and a compliance of its Gm;
- each input well has its conductance and a junction capacitance that falls with reverse bias;
- the output carries white and flicker current noise.

The `model` testbench of `signoff/lpf.toml` fits the model at each corner. It reads each position's bias current in the filter in each of the three bands, runs the block decks on the extracted OTA at those currents (0.45 to 24 units), fits one card over them all with scipy and writes it as `ota_model.sp` into its run folder. It then runs the `filter_ac` deck in each band and the `noise` deck in ECG on `lpf.sp` as it is and with only the `ota` subcircuit swapped for the model, and prints both f3db, both Q, both noise figures and their errors. Nothing is fitted to the filter's response. The rows `model_f3db` (specification, 5 %), `model_f3db_eeg` and `model_f3db_emg` (5 % in each band), `model_noise` (10 % at tt) and `model_gm` (the fitted Gm per unit at G3's ECG bias, 1.97 to 3.19 nS, inside the range over which the error budget keeps f3db within its limits at every corner, and no wider than the row's first window) hold the result. One card for three bands costs accuracy at the hot corners, where the quadratic Gm trend over 0.45 to 24 units misses the one-unit G3 by about 1 %.

To use the model in your own deck, load it and instance it through the card of the corner you need:

    .control
    pre_osdi build/ota.osdi
    .endc
    .include build/signoff/lpf/spec/model/tt/ota_model.sp

The card defines an `ota` subcircuit with the ports `vdd vss inp inn out ib`, so it replaces the transistor OTA by name. The model draws only its bias current from vdd, so take power from the transistors.

The model's THD has been compared with the transistors' `thd`, `thd_wide` and `thd_corner` at every corner (`make model-thd`), before any sweep on it is quoted. The sweeps on the model are make targets outside CI: `make sweep-amplitude` (THD at 20 Hz from 50 to 500 mVpp), `make sweep-frequency` (THD at 200 mVpp from 5 to 100 Hz) and `make dynamic-range` (SNDR against amplitude, with the noise of the model's `.noise`). Their configuration is `sweeps/sweeps.toml`, and their results are in the datasheet, `doc/datasheet.rst`.

## Logic

The band pins are the only digital inputs. Inverters on vdd in the bias cell take them down from vddd, and a decode there selects EEG for eeg high and emg low, EMG for emg high and eeg low, and ECG for every other setting, so a stuck or crossed pin falls back to the locked band. EEG adds eleven switched segments to the reference diode, which lowers every unit to 6/17 of ECG's, and runs G1 and G2 at 14, G3 at 1.29 and G4 at 8 of those units, which keeps the corner and gives the one-unit pair and Q their margins at the hot corners. EMG switches out all of C1 and 6.4 pF of C2 and raises the units of all four positions with source-switched sinks. A switched-out plate is held at vcm, and the PMOS of each capacitor switch is turned off from vddd in EMG, because an lvt PMOS with its gate at vdd leaks at fs and 70 °C. The precharge cell's release goes up to vddd as the pin `ok`, which a sensor on vddd clears while vdd is absent.

The band-select register that drives the pins from the chip's digital domain is not built yet, and its six rows stand in `signoff/pending`. Until it is, every testbench drives the pins from `{vddd}` through 2 kΩ, and the band is a parameter of the testbench (`at = {eeg = 1}` on a row).

## Getting started

You need the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice 45, Magic, Netgen and KLayout, OpenVAF, GNU make, Python 3.11 with numpy, scipy, pytest and matplotlib, and `signoff`, the project's sign-off command (`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN at best.

Build the drawn OTA (`make layout`) and its merged extraction into `build/`:

    make extraction

On a fresh machine, run the filter's testbenches at tt and print their table:

    make tt

Run the tests of the budget and measurement code:

    make test

The whole check that CI runs is `make check`, which runs the tests and then `signoff run` on `signoff/ota.toml` and `signoff/lpf.toml`. `make blocks` runs the block testbenches at one corner, and `CORNER=ss_cold make tt` picks another corner. Outside CI, `make crossings` runs the bench of every binding row, the mismatch rows among them, at the crossing corners and writes their table to `build/crossings.rst`, and `make grid` runs `filter_ac` and `thd` over 5 processes, both R and C corners, both supply ends and both temperature ends and writes `build/grid.rst`. `make sensitivity` steps each MOS threshold of the schematic filter by its kit sigma and writes each device's share of the f3db, gain, Q and output-level variance to `build/sensitivity/`. `make sweep-temperature` runs `filter_ac` and `power` from -20 to 85 °C, `make sweep-ramp` runs the power-up over supply ramps of 0.1, 1 and 10 ms, and `make model-thd`, `make sweep-amplitude`, `make sweep-frequency` and `make dynamic-range` run on the model. `make datasheet` writes `doc/datasheet.rst` from a whole sign-off run and those results.

## Ports

| port | level |
|---|---|
| vdd | 0.855 to 0.945 V |
| vss | ground and substrate |
| vddd | 1.6 to 1.95 V, the chip's logic supply, for the ok level shifter and the capacitor switches |
| vin | vcm ±150 mV, driven through 100 kΩ |
| vcm | 0.5 V reference, high impedance |
| iref | 1 nA at 27 °C, proportional to absolute temperature, sourced into the pin from vdd |
| eeg, emg | 0 V or vddd from the logic; both low, or both high, is ECG |
| ok | 0 V or vddd, high once the precharge hold has ended with vdd up, low whenever vdd is absent |
| vout | about 0.26 V DC at tt (idle operating point of the power testbench, extracted OTA), ±100 mV of signal, into 2 pF |

## Repository

| folder | contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per block (`ota`, `bias`, `buffer`, `precharge`, `capswitch`, `okshift`, and the top level `lpf`), and `ota_spm.sp` and `ota_scm.sp`, which `make circuits` writes from `ota.sp` |
| `layout/` | the Magic script of the OTA and the script that merges the fingers of its extraction |
| `benches/` | the ngspice testbenches, one per row, `common/bias_unit.sp`, the one value of the bias unit, `common/band_units.sp`, the design units of each band, and `common/band.sp`, the band pins and the logic supply |
| `analysis/` | the error budget, the kit decks, the netlist reader, the mismatch sensitivity run and the measurement code of the testbenches |
| `signoff/` | the sign-off configurations of the filter and the drawn OTA, the locked limits and the pending list |
| `model/` | the Verilog-A model of the OTA |
| `crossings/` | the configurations of the crossing runs and of the grid of corners, which CI does not run |
| `sweeps/` | the configurations of the sweeps on the model and over supply ramps, and of the mismatch sensitivity run, which CI does not run |
| `tests/` | pytest tests, the inputs they write (`cases/`), ngspice output they read (`fixtures/`) and the planted faults (`faults/`) |
| `doc/` | the datasheet, the error budget, the design review table, the crossings, the design failures, and the layout picture with its generator |
