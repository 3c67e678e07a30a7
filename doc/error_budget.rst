Error budget
============

The error budget splits the corner spread, offset, noise and distortion of the filter across its blocks. It is the Python module ``analysis/budget.py``, and ``make budget`` prints it. Its arithmetic is pinned by ``tests/test_budget.py``. Every figure on this page comes from the budget (a model of the loop with tanh OTAs and the kit's device numbers), not from the transistors, unless it names a testbench run.

Kit numbers
-----------

The budget takes its device numbers from the SKY130 kit on this machine.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
     - source
   * - bulk gm over gate gm, ``pfet_01v8_lvt``
     - 0.285
     - operating point of ``analysis/kit_devices.sp`` (W/L 10/8, 2 nA, tt, 27 °C)
   * - gm/Id, ``pfet_01v8_lvt`` and ``nfet_01v8``
     - 22.4 /V and 26.5 /V
     - the same run
   * - white noise of a weakly inverted mirror branch
     - 1.63 times 2qI per device
     - ``.noise`` of a 1:1 ``nfet_01v8`` mirror at 0.255 nA in the same run
   * - threshold matching, one device
     - 10.89, 5.856, 5.456 and 3.356 mV·µm for ``pfet_01v8_lvt``, ``pfet_01v8``, ``nfet_01v8_lvt`` and ``nfet_01v8``
     - SKY130 model library, matching constants
   * - MIM density and corners
     - 2.0 fF/µm², +11.5 % and -11 %
     - SKY130 model library, capacitor parameters
   * - OTA input capacitance
     - 1.92 pF
     - ``.ac`` of ``circuits/ota.sp`` at one bias unit and 100 Hz, in the same run

Run ``make kit-numbers`` to repeat the kit runs.

Placement of the damping
------------------------

The damping transconductor G4 sits across C1, so its noise, and that of G1 and G2, refers to the input as a flat density. Only G3 drives C2. With G1:G2:G3:G4 in units of u, the response is

H(s) = g1 g3 / (s² C1 C2 + g4 C2 s + g2 g3),

so the DC gain is g1/g2 = 1, ω0 = √(g2 g3 / C1 C2) and Q = √(g2 g3 C1/C2) / g4. With equal node capacitances, 8:8:1:4 and 18:18:1:6 are both exactly Butterworth.

The table compares placements at V_L = 350 mV (peak output current over Gm, 27 °C). THD is taken at 0 °C and 200 mVpp, 20 Hz. Noise is the input-referred density integrated from 0.5 to 250 Hz as the specification writes it, with the output noise over the passband gain beside it.

.. list-table::
   :header-rows: 1

   * - placement
     - unit Gm (nS)
     - THD at 0 °C (%)
     - input noise (µVrms)
     - output noise over gain (µVrms)
     - power (nW)
   * - 1:1:2:2, damping on V2
     - 5.72
     - 0.84
     - 301
     - 158
     - 156
   * - 8:8:1:4, damping on V1
     - 2.86
     - 0.69
     - 168
     - 102
     - 237
   * - 18:18:1:6, damping on V1
     - 1.91
     - 0.69
     - 136
     - 82
     - 306

The placement of the plan cannot reach 150 µVrms at a V_L that meets THD. Damping on V1 with 8:8:1:4 units is still short once the kit's excess noise is counted, so the budget picks 18:18:1:6. The transistor filter then needs one more G4 unit (18:18:1:7), because the one-unit G3 has excess phase and the two wells on V1 make C1 larger than C2. The power column is a budget estimate with an attenuation N of 8.

Distortion
----------

The budget runs the loop as a differential equation with a tanh characteristic in every OTA, V_L scaled with absolute temperature, and reads the harmonics of V2. Because G1 and G2 are matched, their distortion cancels at low frequency, and what remains comes from G3 and G4 on V1. Harmonics of one order add, and orders add in quadrature.

.. list-table::
   :header-rows: 1

   * - share at 0 °C, 200 mVpp, 20 Hz
     - HD2 (%)
     - HD3 (%)
   * - OTA loop, 18:18:1:7, V_L 350 mV
     - 0.00
     - 0.63
   * - input-well capacitance and junction current (allocation)
     - 0.20
     -
   * - buffer (allocation)
     - 0.10
     -
   * - total THD
     - 0.70
     -

A V_L of 300 mV gives 0.91 % and 133 µVrms, and 400 mV gives 0.57 % and 153 µVrms, so the budget asks for a V_L between about 320 and 380 mV. The V_L of the transistor OTA is not measured on its own, only through the THD and noise rows.

Swing of V1 and start-up
------------------------

With the damping on V1, V1 swings g1/g4 times the input near the corner, 2.57 times for 18:18:1:7, and 0.78 times at 20 Hz. The THD row at 20 Hz is therefore set by G3 and G4 as above, while a tone near 100 Hz drives G3 and G4 far into their tanh. The testbench ``thd_corner`` reports that case as a stretch row.

At power-up G3 alone would slew V2 from 0 V to vcm in about 9 ms at 0.35 V of V_L, and the loop needs about 12 ms more to settle within 2 mV, against 20 ms. The integrators are therefore held at vcm by the precharge cell until the bias has started.

Offset
------

Thirty fixed-seed samples must read under 6 mV. For the estimate to stay under 6 mV with 95 % confidence, the true sigma must be 4.95 mV or less. The output offset is os1 + os2 + (g4/g2)(os3 + os4) plus the follower, so G1 and G2 count fully and G3 and G4 count by 7/18. Mirror errors refer to the OTA input through V_L/2, which is why the NMOS mirror arrays (1,536 µm² in, 3,072 µm² out) and the fold mirror dominate. With the areas of ``circuits/ota.sp`` the budget gives 3.15 mV per OTA and 5.01 mV at the output.

Corner frequency
----------------

The spread carries the MIM corners, a mirror β(T) of -4 % to +9 %, up to 24 % of Gm lost to the forward-biased junctions at 70 °C, ±1 % of process on (n-1)/n and ±2 % of supply. For f0 = 110 Hz the -3 dB frequency stays between 82 and 114 Hz at the three corners, inside 70 to 140 Hz.

Power
-----

The budget allocates 250 nW to the OTAs, 20 nW to the bias, 30 nW to the buffer and 1 nW to the reference current, with a 99 nW margin.

Against the transistors
-----------------------

The table below sets the budget beside the whole-filter testbenches (schematic, ``signoff run signoff/lpf.toml`` at revision 48d1d76).

.. list-table::
   :header-rows: 1

   * - row
     - budget
     - schematic
   * - input noise, tt
     - 143 µVrms
     - 135.9 µVrms
   * - THD, ss_cold
     - 0.70 %
     - 0.87 %
   * - offset sigma, tt
     - 5.01 mV
     - 5.42 mV
   * - -3 dB frequency
     - 82 to 114 Hz
     - 91.6 to 124.3 Hz
   * - power, tt
     - 312 nW
     - 234 nW
