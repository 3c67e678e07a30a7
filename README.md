# lpf: 100 Hz Gm-C anti-alias low-pass filter on SKY130

The lpf is a second-order Butterworth Gm-C low-pass filter with a 100 Hz corner. It sits ahead of the ADC in each channel of a wearable ECG and EEG patch chip, runs from 0.9 V ±5 % over 0 to 70 °C, and draws 0.344 µW at tt (extracted OTA, the run named under Results). Its four transconductors are one symmetrical bulk-driven OTA cell whose NMOS mirrors are improved self-cascode mirrors, with the upper device of each self-cascode forward body biased in its own p-well in deep n-well. There is no trim, so every figure below is untrimmed.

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

Every figure in this table comes from `signoff run signoff/lpf.toml` in `.ci/run` at revision ae3c5a7, on a clean clone with an empty HOME. "extracted" means the drawn OTA, extracted by Magic with its fingers merged, in every OTA position of the testbench, with the bias, precharge, capacitor switch, level shifter and buffer cells as schematics (transistors with junction areas and kit MIM capacitors). Once the OTA is drawn, signoff leaves out the estimated wire loads of `lpf.sp` in these testbenches. The `model` testbench builds its own decks from `lpf.sp` as it is, so both of its filters carry the 20 fF wire estimates on V1 and V2. "schematic" marks the rows of the `buffer` testbench, which holds only the bias and the buffer, and of `unit_current`, which holds only the bias; "model" marks the rows of the `model` testbench. The tt column is the tt corner at 27 °C, or the range of the 30 mismatch samples there; the worst column is the place nearest a limit over the five sign-off corners, their temperatures and supplies. The table was printed by `make results` from that run.

| row | limit | unit | tt | worst | at | from |
|---|---|---|---|---|---|---|
| f3db | ≥ 70 and ≤ 140 | Hz | 100 | 75.64 | fs_cold temp=0 | extracted |
| gain_2hz | ≥ -1 and ≤ 0.5 | dB | -0.1247 | -0.1171 | ff_hot temp=0 | extracted |
| thd | ≤ 1 | % | 0.6856 | 0.9142 | ss_cold temp=0 | extracted |
| noise | ≤ 150 | uVrms | 129.5 | 129.5 | tt | extracted |
| offset_sigma | ≤ 6 | mV | 4.795 | 4.795 | tt, sigma of 30 samples | extracted |
| power | ≤ 0.4 | uW | 0.3438 | 0.3438 | tt | extracted |
| model_f3db | ≤ 5 | % | 0.1439 | 1.979 | sf_hot | model against extracted |
| isccm_gain | ≥ 0.1 | dB | 10.41 | 7.117 | ff_hot | extracted |
| fbb_junction (stretch) | reported | pA | 71.5 | 100.8 | fs_cold temp=70 | extracted |
| input_junction | ≤ 1 | % | 0.29 | 0.309 | fs_cold temp=70 | extracted |
| buffer_swing | ≤ 1 | % | 0.01815 | 0.08335 | fs_cold | schematic |
| startup | ≤ 20 | ms | 13.33 | 18.16 | ss_cold | extracted |
| stability | ≤ 1 | dB | 0.01588 | 0.01588 | tt | extracted |
| function_tt | ≥ 30 | dB | 48.28 | 48.28 | tt | extracted |
| function | ≥ 30 | dB | 48.28 | 39.85 | sf_hot | extracted |
| thd_300mvpp (stretch) | ≤ 1 | % | 1.141 | 1.506 | ss_cold | extracted |
| noise_100uv (stretch) | ≤ 100 | uVrms | 129.5 | 129.5 | tt | extracted |
| logic_failures | ≤ 0 |  | not measured | | | |
| logic_reset | ≤ 0 |  | not measured | | | |
| flow_setup_slack | ≥ 0 | ns | not measured | | | |
| flow_hold_slack | ≥ 0 | ns | not measured | | | |
| flow_route_drc | ≤ 0 |  | not measured | | | |
| flow_antenna | ≤ 0 |  | not measured | | | |
| unit_current | ≥ 0.88 and ≤ 1.16 |  | 1 | 0.9811 | ss_cold | schematic |
| thd_corner (stretch) | ≤ 1 | % | 2.424 | 2.466 | ss_cold | extracted |
| v1_swing (stretch) | reported | mV | 480 | 480 | tt | extracted |
| fbb_gain | ≥ 0.1 | dB | 6.833 | 0.6834 | sf_hot | extracted |
| q_factor | ≥ 0.64 and ≤ 0.78 |  | 0.7419 | 0.7419 | tt | extracted |
| g3_lag (stretch) | reported | deg | 18.19 | 20.79 | fs_cold | extracted |
| pair_vds | ≥ 0 | mV | 53.01 | 20.58 | fs_cold temp=70 vdd=0.855 | extracted |
| thd_supplies | ≤ 1 | % | 0.8383 | 0.9142 | ss_cold temp=0 vdd=0.855 | extracted |
| f3db_mismatch | ≥ 70 and ≤ 140 | Hz | 96.44 to 102.6 | 72.44 | fs_cold temp=0 sample 7 | extracted |
| gain_2hz_mismatch | ≥ -1 and ≤ 0.5 | dB | -0.246 to 0.04252 | 0.06631 | sf_hot temp=0 sample 12 | extracted |
| q_mismatch (stretch) | reported |  | 0.7227 to 0.76 | 0.811 | sf_hot temp=0 sample 22 | extracted |
| model_gm | ≥ 1.97 and ≤ 3.19 | nS | 2.517 | 2.12 | fs_cold | model |
| model_noise | ≤ 10 | % | 1.093 | 1.093 | tt | model against extracted |
| repower | ≤ 20 | ms | 11.14 | 16.7 | fs_cold | extracted |
| startup_vcm_late | ≤ 20 | ms | 9.855 | 13.5 | ss_cold | extracted |
| startup_offset | ≤ 20 | ms | 13.7 | 18.29 | ss_cold | extracted |
| f3db_eeg | ≥ 28 and ≤ 56 | Hz | 41.28 | 52.77 | sf_hot eeg=1 temp=70 | extracted |
| f3db_emg | ≥ 350 and ≤ 700 | Hz | 473.5 | 367 | fs_cold emg=1 temp=0 | extracted |
| gain_2hz_eeg | ≥ -1 and ≤ 0.5 | dB | -0.1258 | -0.116 | ff_hot eeg=1 temp=0 | extracted |
| gain_2hz_emg | ≥ -1 and ≤ 0.5 | dB | -0.133 | -0.1241 | ff_hot emg=1 temp=0 | extracted |
| f3db_mismatch_eeg | ≥ 28 and ≤ 56 | Hz | 39.71 to 42.67 | 54.4 | sf_hot eeg=1 temp=70 sample 24 | extracted |
| f3db_mismatch_emg | ≥ 350 and ≤ 700 | Hz | 454.1 to 489.6 | 351.9 | fs_cold emg=1 temp=0 sample 21 | extracted |
| gain_2hz_mismatch_eeg | ≥ -1 and ≤ 0.5 | dB | -0.2769 to 0.08648 | 0.123 | sf_hot eeg=1 temp=0 sample 19 | extracted |
| gain_2hz_mismatch_emg | ≥ -1 and ≤ 0.5 | dB | -0.251 to 0.03931 | 0.06512 | sf_hot emg=1 temp=0 sample 12 | extracted |
| q_factor_eeg | ≥ 0.64 and ≤ 0.78 |  | 0.7438 | 0.673 | ff_hot eeg=1 | extracted |
| q_factor_emg | ≥ 0.64 and ≤ 0.78 |  | 0.7075 | 0.7686 | sf_hot emg=1 | extracted |
| f3db_both_high | ≥ 70 and ≤ 140 | Hz | 100 | 75.64 | fs_cold eeg=1 emg=1 | extracted |
| thd_eeg | ≤ 1 | % | 0.8279 | 0.906 | fs_cold eeg=1 temp=0 | extracted |
| thd_emg | ≤ 1 | % | 0.6461 | 0.7453 | ss_cold emg=1 temp=0 | extracted |
| noise_eeg | ≤ 150 | uVrms | 131.5 | 131.5 | tt eeg=1 | extracted |
| noise_emg | ≤ 200 | uVrms | 264.8 | 264.8 | tt emg=1 | extracted |
| offset_sigma_eeg | ≤ 6 | mV | 5.111 | 5.111 | tt eeg=1, sigma of 30 samples | extracted |
| offset_sigma_emg | ≤ 6 | mV | 5.887 | 5.887 | tt emg=1, sigma of 30 samples | extracted |
| power_eeg | ≤ 0.2 | uW | 0.1042 | 0.1042 | tt eeg=1 | extracted |
| power_emg | ≤ 0.6 | uW | 0.5203 | 0.5203 | tt emg=1 | extracted |
| startup_eeg | ≤ 50 | ms | 24.36 | 34.93 | ss_cold eeg=1 | extracted |
| startup_emg | ≤ 20 | ms | 9.134 | 13.23 | ss_cold emg=1 | extracted |
| sink_vds | ≥ 0 | mV | 153.4 | 2.747 | sf_hot eeg=0 emg=1 temp=0 vdd=0.855 | extracted |
| pair_vds_eeg | ≥ 0 | mV | 52.47 | 4.751 | fs_cold eeg=1 temp=70 vdd=0.855 | extracted |
| pair_vds_emg | ≥ 0 | mV | 57.62 | 27.39 | fs_cold emg=1 temp=0 vdd=0.855 | extracted |
| input_junction_eeg | ≤ 1 | % | 0.6234 | 0.6834 | fs_cold eeg=1 temp=70 | extracted |
| input_junction_emg | ≤ 1 | % | 0.06562 | 0.06858 | ff_hot emg=1 temp=70 | extracted |
| model_f3db_eeg | ≤ 5 | % | 0.0809 | 1.134 | fs_cold | model against extracted |
| model_f3db_emg | ≤ 5 | % | 1.228 | 2.044 | ff_hot | model against extracted |
| switch_leak | ≤ 0.5 | % |  | 0.366 | ff_hot eeg=1 | extracted |
| ok_in_dips | ≤ 0 |  | 0 | 0 | tt | extracted |

Every binding row is met at every sign-off corner, temperature and supply, on the extracted OTA, and over the 30 fixed mismatch seeds where a row runs them. `signoff run signoff/lpf.toml` ends SIGNOFF OPEN, and the items left open are the six rows of the band-select logic, which is not built yet, and `noise_emg`. The EMG input noise reads 264.8 µVrms at tt against the project's 200 µVrms, because the flat noise of G1, G2 and G4 integrates over five times ECG's bandwidth, and the three recorded attempts are in `doc/failures.rst`. Every band row and every other row is met, and the three planted faults are caught. The model rows compare the filter with the fitted Verilog-A OTA in all four positions ("model against extracted") with the filter on the extracted OTA, and `model_gm` is the model's own fitted Gm per unit ("model"). The stretch rows are printed and gate nothing, and three of them are missed: THD at 300 mVpp reaches 1.51 % at ss_cold, the input noise is 129.5 µVrms against the 100 µVrms stretch limit, and a 200 mVpp tone at 100 Hz gives up to 2.47 % THD. The rows after `function` other than the stretch rows and the locked logic rows are the project's own, in `signoff/lpf.toml`. The drawn OTA passes DRC (KLayout and Magic), LVS and extraction in `signoff run signoff/ota.toml`, which ends SIGNOFF PASS. In that run `make check` took 1188 s on 8 cores. `make crossings` (revision 15f2b07, not run in CI) runs the bench of every binding row and every band row at the crossing corners and ends SIGNOFF PASS, and `make grid` (revision ae3c5a7) finds no point of f3db or THD outside its limit and prints Q from 0.650 to 0.788 (`doc/crossings.rst`). `signoff/pending` lists the open items, and CI prints it. The datasheet, `doc/datasheet.rst`, gives every row's minimum, typical and maximum, the bands and the curves.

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

The model's THD was compared with the transistors' `thd`, `thd_wide` and `thd_corner` at every corner (`make model-thd`) on the filter before its bands, and must be compared again before any sweep on it is quoted. The sweeps on the model are make targets outside CI: `make sweep-amplitude` (THD at 20 Hz from 50 to 500 mVpp), `make sweep-frequency` (THD at 200 mVpp from 5 to 100 Hz) and `make dynamic-range` (SNDR against amplitude, with the noise of the model's `.noise`). Their configuration is `sweeps/sweeps.toml`. They were not run on the filter with its bands, and the datasheet's sections on them read not run.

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
