# lpf: 100 Hz Gm-C anti-alias low-pass filter on SKY130

The lpf is a second-order Butterworth Gm-C low-pass filter with a 100 Hz corner. It sits ahead of the ADC in each channel of a wearable ECG and EEG patch chip, runs from 0.9 V ±5 % over 0 to 70 °C, and draws 0.23 µW at tt (schematic, the run named under Results). Its four transconductors are one symmetrical bulk-driven OTA cell whose NMOS mirrors are improved self-cascode mirrors, with the upper device of each self-cascode forward body biased in its own p-well in deep n-well. There is no trim, so every figure below is untrimmed.

```
            100 kOhm           V1 (C1 = 10 pF)            V2 (C2 = 10 pF)
  source ---/\/\/--- vin --[G1 +]--+------------[G3 +]---+------[buffer]--- vout --> ADC (2 pF)
                      vcm --[G1 -] |       vcm --[G3 -]  |
                      vcm --[G2 +]-+                     |
                       V2 --[G2 -] |                     |
                      vcm --[G4 +]-+                     |
                       V1 --[G4 -]                       |
  iref (1 nA PTAT) --> [bias] --> ib1 ib2 ib3 ib4 (18 : 18 : 1 : 7 units of 0.188 nA), ibuf, ipre
                       [precharge] holds V1 and V2 at vcm while the bias starts
```

The damping transconductor G4 sits on V1, so the loop is

H(s) = g1 g3 / (s² C1 C2 + g4 C2 s + g2 g3),

with a DC gain of g1/g2 = 1. The design and its choices are in `doc/error_budget.rst`.

## Results

Every figure in this table comes from the schematic (transistors with junction areas, kit MIM capacitors and estimated wire loads on the integrator and output nets, no layout yet), from `signoff run signoff/lpf.toml` at revision 48d1d76. The worst column is the corner nearest a limit. The table was printed by `make results` from that run.

| row | limit | unit | tt | worst | at | from |
|---|---|---|---|---|---|---|
| f3db | ≥ 70 and ≤ 140 | Hz | 109.8 | 124.3 | ff_hot | schematic |
| gain_2hz | ≥ -1 and ≤ 0.5 | dB | -0.1209 | -0.1202 | ss_cold | schematic |
| thd | ≤ 1 | % | 0.6231 | 0.8743 | ss_cold | schematic |
| noise | ≤ 150 | uVrms | 135.9 | 135.9 | tt | schematic |
| offset_sigma | ≤ 6 | mV | 5.424 | 5.424 | tt, sigma of 30 samples | schematic |
| power | ≤ 0.4 | uW | 0.2336 | 0.2336 | tt | schematic |
| model_f3db | ≤ 5 | % | not measured | | | |
| isccm_gain | ≥ 0.1 | dB | 5.498 | 0.4975 | ff_hot | schematic |
| fbb_junction (stretch) | reported | pA | 83.13 | 97.87 | ss_cold temp=70 | schematic |
| input_junction | ≤ 1 | % | 0.305 | 0.3301 | ff_hot temp=70 | schematic |
| buffer_swing | ≤ 1 | % | 0.00927 | 0.03268 | ss_cold | schematic |
| startup | ≤ 20 | ms | 5.502 | 16.06 | ss_cold | schematic |
| stability | ≤ 1 | dB | 0.5598 | 0.5598 | tt | schematic |
| function_tt | ≥ 30 | dB | 48.77 | 48.77 | tt | schematic |
| function | ≥ 30 | dB | 48.77 | 40.92 | ff_hot | schematic |
| thd_300mvpp (stretch) | ≤ 1 | % | 1.076 | 1.485 | ss_cold | schematic |
| noise_100uv (stretch) | ≤ 100 | uVrms | 135.9 | 135.9 | tt | schematic |
| unit_current | ≥ 0.15 and ≤ 0.25 | nA | 0.1879 | 0.161 | ss_cold | schematic |
| thd_corner (stretch) | ≤ 1 | % | 2.847 | 2.969 | ss_cold | schematic |
| v1_swing (stretch) | reported | mV | 580.7 | 580.7 | tt | schematic |

The stretch rows are printed and gate nothing. Three of them are missed: THD at 300 mVpp reaches 1.48 % at ss_cold, the input noise is 135.9 µVrms against the 100 µVrms stretch limit, and a 200 mVpp tone at 100 Hz, where V1 swings 2.6 times the input, gives up to 2.97 % THD. The last two rows (`thd_corner`, `v1_swing`) and `unit_current` are the project's own, in `signoff/lpf.toml`. The model row is not measured, because the Verilog-A model does not exist yet. The OTA is not drawn yet, so no row has run on extracted transistors. `signoff/pending` lists these open items, and CI prints it.

## Getting started

You need the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice 45, GNU make, Python 3.11 with numpy, scipy and pytest, and `signoff`, the project's sign-off command (`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN at best.

On a fresh machine, run the filter's testbenches at tt and print their table:

    make tt

Run the tests of the budget and measurement code:

    make test

The whole check that CI runs is `make check`, which runs the tests and then `signoff run signoff/lpf.toml`. `make blocks` runs the block testbenches at one corner, and `CORNER=ss_cold make tt` picks another corner.

## Ports

| port | level |
|---|---|
| vdd | 0.855 to 0.945 V |
| vss | ground and substrate |
| vin | vcm ±150 mV, driven through 100 kΩ |
| vcm | 0.5 V reference, high impedance |
| iref | 1 nA at 27 °C, proportional to absolute temperature, sourced into the pin from vdd |
| vout | about 0.28 V DC at tt (offset testbench, schematic), ±100 mV of signal, into 2 pF |

## Repository

| folder | contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per block (`ota`, `bias`, `buffer`, `precharge`, and the top level `lpf`), and `ota_spm.sp`, which `make circuits` writes from `ota.sp` |
| `benches/` | the ngspice testbenches, one per row, and `thd_corner` for the reported THD at 100 Hz |
| `analysis/` | the error budget and the measurement code of the testbenches |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | pytest tests, the inputs they write (`cases/`), ngspice output they read (`fixtures/`) and the planted faults (`faults/`) |
| `doc/` | the error budget, the design review table and the design failures |
