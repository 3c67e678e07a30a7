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
   * - well junction leakage at 70 °C
     - n-well to substrate 1.47 pA per 1,000 µm² and 0.67 pA per 100 µm of edge, p-well to deep n-well 3.51 pA and 1.09 pA
     - operating point of ``analysis/kit_leakage.sp`` (the kit's ``ps2nw`` and ``pw2dn`` diodes, tt, 0.5 V and 0.9 V of reverse bias)
   * - OTA Gm at 18, 1 and 8.5 units
     - 35.35, 2.744 and 17.99 nS at tt
     - ``ota_ac`` testbench on the extracted OTA, ``signoff sim`` at every corner
   * - lag of the one-unit OTA at 100 Hz
     - 15.9°, 17.3° and 9.5° at tt, ss_cold and ff_hot
     - the same runs
   * - slope of Gm with a single-ended input
     - a2/a1 = -0.219 /V at ss_cold
     - the same runs

Run ``make kit-numbers`` to repeat the kit runs, and ``CORNER=ss_cold make blocks`` for the ``ota_ac`` figures.

Placement of the damping
------------------------

The damping transconductor G4 sits across C1, so its noise, and that of G1 and G2, refers to the input as a flat density. Only G3 drives C2. With G1:G2:G3:G4 in units of u, the response is

H(s) = g1 g3 / (s² C1 C2 + g4 C2 s + g2 g3),

so the DC gain is g1/g2 = 1, ω0 = √(g2 g3 / C1 C2) and Q = √(g2 g3 C1/C2) / g4. With equal node capacitances, 8:8:1:4 and 18:18:1:6 are both exactly Butterworth.

The table compares placements at V_L = 350 mV (peak output current over Gm, 27 °C). THD is taken at 0 °C and 200 mVpp, 20 Hz, with the single-ended slope of the transistor OTA. Noise is the input-referred density integrated from 0.5 to 250 Hz as the specification writes it, with the output noise over the passband gain beside it. Q is that of the bare loop with the input wells and no OTA lag.

.. list-table::
   :header-rows: 1

   * - placement
     - Q, bare loop
     - THD at 0 °C (%)
     - input noise (µVrms)
     - output noise over gain (µVrms)
     - power (nW)
   * - 1:1:2:2, damping on V2
     - 0.763
     - 1.28
     - 301
     - 158
     - 156
   * - 8:8:1:4, damping on V1
     - 0.760
     - 1.07
     - 168
     - 102
     - 237
   * - 18:18:1:6, damping on V1
     - 0.760
     - 1.05
     - 136
     - 82
     - 306
   * - 18:18:1:8.5 as built
     - 0.589
     - 1.15
     - 163
     - 89
     - 284

The placement of the plan cannot reach 150 µVrms at a V_L that meets THD, so G4 sits on V1 and G1 and G2 carry 18 units. The built filter has 18:18:1:8.5 units of 0.2377 nA at 27 °C. Its "as built" row takes each position's Gm from the ``ota_ac`` testbench, because the one-unit OTA gives 1.40 times the Gm per unit of the 18-unit one. The power column is a budget estimate with an attenuation N of 8.

Q and the lag of G3
-------------------

The one-unit G3 lags its ideal by 9.5 to 17.3° at 100 Hz, mostly through its fold mirror, which carries only the output-branch current. A late G3 removes damping from the loop, so the budget gives each OTA a pole that rises with its bias units, set from that lag, and reads the pair Q of its response with the same fourth-order fit that ``filter_ac`` uses. G4's extra 2.5 units offset the lag, the higher Gm per unit of G3 and the two wells on V1.

.. list-table::
   :header-rows: 1

   * - corner
     - lag at 100 Hz
     - Q, budget
   * - tt
     - 15.9°
     - 0.722
   * - ss_cold
     - 17.3°
     - 0.738
   * - ff_hot
     - 9.5°
     - 0.656

The lag at f0 does not change with the bias unit, because G3's poles and f0 both scale with it. It does change with the MIM corner, which moves f0 but not G3's poles, and with temperature, because junction leakage speeds the fold at 70 °C. That spread is what the crossings show (``doc/crossings.rst``).

Distortion
----------

The budget runs the loop as a differential equation and reads the harmonics of V2. Every OTA is a tanh with V_L scaled with absolute temperature, and its Gm moves with its input common mode by the slope that ``ota_ac`` measures. A single-ended input moves the common mode by half its swing, so G3 and G4, whose inputs are V1 and vcm, make second harmonic. G1 and G2 are matched, so their distortion cancels at low frequency. Harmonics of one order add, and orders add in quadrature.

.. list-table::
   :header-rows: 1

   * - share at 0 °C, 200 mVpp, 20 Hz
     - HD2 (%)
     - HD3 (%)
   * - OTA loop, 18:18:1:8.5 as built, V_L 350 mV
     - 0.65
     - 0.65
   * - input-well capacitance and junction current (allocation)
     - 0.20
     -
   * - buffer (allocation)
     - 0.10
     -
   * - total THD
     - 1.15
     -

The budget reads higher than the transistors, whose HD3 is 0.42 % at ss_cold: the degenerated pair is more linear than a tanh of the same V_L. Its allocations are kept as a margin.

Swing of V1 and start-up
------------------------

With the damping on V1, V1 swings g1/g4 times the input near the corner, 1.96 times for the built units, and about 0.8 times at 20 Hz. The THD row at 20 Hz is therefore set by G3 and G4 as above, while a tone near 100 Hz drives G3 and G4 far into their tanh. The testbench ``thd_corner`` reports that case as a stretch row.

At power-up G3 alone would slew V2 from 0 V to vcm in about 7.6 ms, and the loop then needs several more to settle within 2 mV, against 20 ms. The integrators are held at vcm by the precharge cell, whose timer copies G3's fold node, until G3 is ready.

Offset
------

Thirty fixed-seed samples must read under 6 mV. For the estimate to stay under 6 mV with 95 % confidence, the true sigma must be 4.95 mV or less, and the budget target is 4.5 mV. The output offset is os1 + os2 + (g4/g2)(os3 + os4) plus the follower, so G1 and G2 count fully and G3 and G4 count by about a half. Mirror errors refer to the OTA input through V_L/2, which is why the fold mirror and the NMOS mirror arrays dominate.

.. list-table::
   :header-rows: 1

   * - estimate
     - output sigma
   * - budget, from the areas of ``circuits/ota.sp`` (2.80 mV per OTA, 0.98 mV for the follower)
     - 4.56 mV
   * - threshold sensitivity of every OTA device, with the same matching constants (schematic)
     - 5.15 mV
   * - 30 fixed-seed samples (extracted)
     - 4.23 mV

The sensitivity run splits the OTA share into the fold mirror (3.45 mV), the degeneration (2.57 mV), the lower NMOS mirror devices (2.16 mV), the pair (1.20 mV) and the forward-biased input devices (0.82 mV). The target is missed. Larger fold or degeneration devices lower it but cost start-up time, noise and f0 (``doc/failures.rst``), and the gap stands in ``signoff/pending``. Note that the extracted netlist draws other samples than the schematic for the same seeds, because extraction renumbers the devices: the schematic draw reads 5.48 mV. A device added anywhere in the filter moves the draws as well, so the vcm gate of the precharge timer moved the extracted estimate from 4.47 mV (CI at revision 797deb5) to 4.23 mV (CI at revision ef42c70).

Corner frequency
----------------

The spread carries the MIM corners, the Gm of the one-unit OTA at each corner over tt (0.94 at ss_cold and 1.03 at ff_hot, from ``ota_ac``), ±3 % of process within a corner, ±2 % on the unit, and each corner's lag. For f0 = 110 Hz the budget's -3 dB frequency stays between 86 and 122 Hz at the three corners, inside 70 to 140 Hz.

Read the other way, the budget keeps f3db inside 70 to 140 Hz at every corner while the one-unit OTA's Gm stays between 1.84 and 3.02 nS, with every position moving with it in the measured ratios (``make budget``). The project row ``model_gm`` holds the model's fitted Gm per unit at G3's bias to 1.85 to 3.0 nS, which the OTA meets at 2.61 to 2.80 nS (``model`` testbench, ``signoff sim`` at revision 60dfbf5). Halving the mirrors' attenuation doubles it, which is the planted fault of the model.

Power
-----

The budget allocates 250 nW to the OTAs, 20 nW to the bias, 30 nW to the buffer and 1 nW to the reference current, with a 99 nW margin.

Well junctions
--------------

The netlists do not carry every junction of the drawn wells. The table says which ones each netlist has, and estimates the leakage at 70 °C of those it lacks from the kit's diodes and the drawn areas (each input has two n-well islands of 1,219 µm² and 158 µm of edge, each mirror p-well about 1,930 µm² and 216 µm).

.. list-table::
   :header-rows: 1

   * - junction
     - schematic
     - extracted
     - leakage at 70 °C, per OTA
   * - source and drain of every MOS, to its body
     - diodes, from ``as ad ps pd``
     - diodes, from the drawn diffusions
     - in the simulation (``fbb`` reports 80 to 109 pA for the forward-biased ones)
   * - input n-well to substrate
     - none
     - capacitance only (about 0.41 pF an input)
     - 5.7 pA an input
   * - mirror p-well to deep n-well
     - none
     - capacitance only
     - 9.2 pA a mirror, into the mirror gate
   * - deep n-well and vdd n-wells to substrate
     - none
     - capacitance only
     - supply current only

The input-well leakage is a current out of V1 (two wells) and V2 (one well). At 70 °C it moves V1 by about 2 mV and the output by about 1.3 mV, and it does not reach the gain or the corner. The p-well leakage enters both mirror gates alike, 0.3 % of a one-unit mirror's input current, so it cancels to first order.

Against the transistors
-----------------------

The table below sets the budget beside the whole-filter testbenches (extracted OTA, ``signoff run signoff/lpf.toml`` in CI at revision ef42c70).

.. list-table::
   :header-rows: 1

   * - row
     - budget
     - extracted
   * - input noise, tt
     - 163 µVrms
     - 125.4 µVrms
   * - THD, ss_cold
     - 1.15 %
     - 0.83 %
   * - Q
     - 0.656 to 0.738
     - 0.663 to 0.755
   * - -3 dB frequency
     - 86 to 122 Hz
     - 90.8 to 123.1 Hz
   * - offset sigma, tt
     - 4.56 mV
     - 4.23 mV
   * - power, tt
     - 284 nW
     - 305 nW
