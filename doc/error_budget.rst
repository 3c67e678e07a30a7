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
     - 33.54, 2.515 and 17.01 nS at tt
     - ``ota_ac`` testbench on the extracted OTA, CI run at revision 2a02a2e
   * - lag of the one-unit OTA at 100 Hz
     - 18.2, 20.2, 12.9, 20.8 and 11.9° at tt, ss_cold, ff_hot, fs_cold and sf_hot
     - the same run
   * - slope of Gm with a single-ended input
     - a2/a1 = -0.212 /V at ss_cold
     - the same run
   * - threshold shift at the process corners against size
     - scaled by (0.008·7/w + 0.992) for ``pfet_01v8_lvt`` and (0.017·7/w + 0.983) for the NMOS, with w the total width in µm, and by a like factor in 1/l
     - SKY130 model library, the ``delvto`` of each device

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

The placement of the plan cannot reach 150 µVrms at a V_L that meets THD, so G4 sits on V1 and G1 and G2 carry 18 units. The built filter has 18:18:1:8.5 units of 0.3321 nA at 27 °C. Its "as built" row takes each position's Gm from the ``ota_ac`` testbench, because the one-unit OTA gives more Gm per unit than the 18-unit one. The power column is a budget estimate with an attenuation N of 8.

Q and the lag of G3
-------------------

The one-unit G3 lags its ideal by 12 to 21° at 100 Hz, through its fold mirror and its NMOS mirrors, which carry only the output-branch current. A late G3 removes damping from the loop, so the budget gives each OTA a pole that rises with its bias units, set from that lag, and reads the pair Q of its response with the same fourth-order fit that ``filter_ac`` uses. G4's extra 2.5 units offset the lag, the higher Gm per unit of G3 and the two wells on V1.

.. list-table::
   :header-rows: 1

   * - corner
     - lag at 100 Hz
     - Q, budget
   * - tt
     - 18.2°
     - 0.737
   * - ss_cold
     - 20.2°
     - 0.761
   * - ff_hot
     - 12.9°
     - 0.678
   * - fs_cold
     - 20.8°
     - 0.769
   * - sf_hot
     - 11.9°
     - 0.668

The lag at f0 does not change with the bias unit, because G3's poles and f0 both scale with it. It changes with the MIM corner, which moves f0 but not G3's poles, and with temperature. When the NMOS mirror diodes were short, they fell out of saturation at 70 °C, their pole sped up, and Q fell to 0.632 at sf_hot. Mirror devices of 1.5 times the length keep the diodes saturated, and Q stays between 0.685 and 0.742 at the five corners (extracted).

Distortion
----------

The budget runs the loop as a differential equation and reads the harmonics of V2. Every OTA is a tanh with V_L scaled with absolute temperature, and its Gm moves with its input common mode by the slope that ``ota_ac`` measures. A single-ended input moves the common mode by half its swing, so each OTA makes second harmonic. Harmonics of one order add, and orders add in quadrature.

.. list-table::
   :header-rows: 1

   * - share at 0 °C, 200 mVpp, 20 Hz
     - HD2 (%)
     - HD3 (%)
   * - OTA loop, 18:18:1:8.5 as built, V_L 350 mV
     - 0.73
     - 0.65
   * - input-well capacitance and junction current (allocation)
     - 0.20
     -
   * - buffer (allocation)
     - 0.10
     -
   * - total THD
     - 1.14
     -

The budget reads higher than the transistors, whose worst THD is 0.8995 % at ss_cold and 0 °C, 0.80 % of HD2 and 0.42 % of HD3 (extracted, the CI run at revision 2a02a2e; the harmonics were read from that run's transient with ``analysis/thd.py``): the degenerated pair is more linear than a tanh of the same V_L. Its allocations are kept as a margin.

The second harmonic follows V1's swing, which at 20 Hz falls as f0 rises, so THD is worst where f3db is lowest, at ss and fs with high capacitors and 0 °C. The OTAs' second harmonics partly cancel one another: with an ideal copy of the input common mode on the pair's gate of any one OTA alone, THD at ss_cold rose from 0.94 to between 0.99 and 1.21 %, and with it on all four it fell to 0.44 % (schematic scratch runs made before the bias unit was recentred, whose decks were not kept; the ideal copy is not a circuit of the filter). f0 is therefore centred in its window rather than low.

Swing of V1 and start-up
------------------------

With the damping on V1, V1 swings g1/g4 times the input near the corner, 1.97 times for the built units, and about 0.8 times at 20 Hz. A tone near 100 Hz drives G3 and G4 far into their tanh, which the testbench ``thd_corner`` reports as a stretch row.

At power-up G3 alone would slew V2 from 0 V to vcm in about 7.7 ms, and the loop then needs several more to settle within 2 mV, against 20 ms. The integrators are held at vcm by the precharge cell. While held, a sink of four more units on G3's ib node runs G3 at five units, because its ib diode and tail carry about 2 pF of gate that one unit charged in 9 ms at ss_cold. The timer, half a unit into a replica diode and 1.5 pF, ends the hold after G3's ib node, tail, gate replica and fold have settled, at every corner.

Offset
------

Thirty fixed-seed samples must read under 6 mV. For the estimate to stay under 6 mV with 95 % confidence, the true sigma must be 4.95 mV or less, and the budget target is 4.5 mV. The output offset is os1 + os2 + (g4/g2)(os3 + os4) plus the follower, so G1 and G2 count fully and G3 and G4 count by about a half.

.. list-table::
   :header-rows: 1

   * - estimate
     - output sigma
   * - budget, from the areas of ``circuits/ota.sp`` (2.86 mV per OTA, 0.98 mV for the follower)
     - 4.64 mV
   * - threshold sensitivity of every device (schematic, ``make sensitivity``)
     - 4.54 mV
   * - 30 fixed-seed samples (extracted, CI run at revision 2a02a2e)
     - 4.886 mV

The sensitivity run gives the output level's variance to G1 and G2 (38 % each), G3 and G4 (11 and 10 %), and the bias and buffer (under 2 % each). Over the OTA devices, the degeneration holds 32 %, the fold mirror 32 %, the NMOS mirror inputs 15 %, their outputs 11 % and the pair 7 %. The estimate sits just over the 4.5 mV target, and the gap stands in ``signoff/pending``. The extracted netlist draws other samples than the schematic for the same seeds, because extraction renumbers the devices.

Corner frequency
----------------

The -3 dB frequency is budgeted from the filter itself. The table splits each corner's f3db over tt at 27 °C into the MIM corner (f3db goes as 1/C), what is left of process at 27 °C, and the temperature against 27 °C (``make budget``, from the CI run at revision 2a02a2e, extracted).

.. list-table::
   :header-rows: 1

   * - corner
     - MIM
     - process
     - 0 °C
     - 70 °C
   * - tt
     - 1.000
     - 1.000
     - 0.897
     - 1.109
   * - ss_cold
     - 0.897
     - 1.007
     - 0.907
     - 1.122
   * - ff_hot
     - 1.124
     - 1.000
     - 0.889
     - 1.074
   * - fs_cold
     - 0.897
     - 0.944
     - 0.896
     - 1.139
   * - sf_hot
     - 1.124
     - 1.104
     - 0.902
     - 1.034

Over the five corners and three temperatures f3db spans 76.4 to 129.1 Hz, which leaves 9.1 % below and 8.4 % above to the window of 70 to 140 Hz. Three sigma of mismatch must fit in the smaller of the two, so f3db's sigma may be 2.70 % at most, and the budget also holds it under 3.3 %. The threshold sensitivity gives 1.91 % (schematic, ``make sensitivity``), and the 30 fixed seeds of the ``f3db_mismatch`` row reach 73.87 to 133.4 Hz at the five corners and three temperatures (extracted, CI run at revision 2a02a2e).

Before the repair the same split read a process factor of about 0.83 at fs and 1.2 at sf. Four causes were found, and each is now cut at its source. The pair's source followed the lvt PMOS threshold while its drain sat on the NMOS mirror diode, so at fs the pair ran in triode; a replica now sets its gate. The kit shifts a narrow device's threshold more than a wide one's at the skew corners, so the 2 µm ib diode against a 24 µm tail moved the tail by ±7 %, and the 2 µm G3 sink against 36 µm G1 sinks moved G1's units by ±8 %; every ratio is now built of one device size. The fold and ib diodes of the one-unit OTA fell out of saturation at fs and 70 °C, which skewed the fold mirror; they are long stacks now. What remains at sf (1.10) is G3's own Gm, 11 % over tt at 27 °C: the pair's source sits 80 mV higher than at tt, because the replica's gate bottoms out at vss there, so the wells are less reverse biased and the bulk factor is larger (6.6 %), and the fast NMOS lowers the mirrors' attenuation (4 %). Of the f3db variance under mismatch, the positions hold G3 35.6 %, G4 26.1 %, G2 17.2 % and the bias attenuator 20.7 %. Over the devices, the tail stacks and the ib diodes hold 23.9 % and 23.9 %, the fold mirror 17.1 % and the NMOS mirrors 13.7 %.

.. list-table::
   :header-rows: 1

   * - device group, summed over the four OTAs
     - share of f3db variance (%)
     - share of gain variance at 2 Hz (%)
   * - tail stacks
     - 23.9
     - 24.6
   * - ib diodes
     - 23.9
     - 24.4
   * - fold mirror
     - 17.1
     - 15.2
   * - NMOS mirror inputs
     - 8.1
     - 13.5
   * - NMOS mirror outputs
     - 5.6
     - 9.0
   * - degeneration
     - 0.4
     - 1.4
   * - gate replica
     - 0.3
     - 0.3
   * - input pair
     - 0.1
     - 0.3

The passband gain at 2 Hz is g1/g2, so only G1, G2 and their two bias sinks move it: its sigma is 0.090 dB (schematic).

The project row ``model_gm`` holds the model's fitted Gm per unit at G3's bias. Each corner keeps its own f3db per nS of that Gm at its own temperature, because f3db follows the Gm of every position together. The budget keeps f3db inside 70 to 140 Hz at every corner while the one-unit Gm stays between 1.94 and 3.23 nS. The row's window, 1.97 to 3.19 nS, is centred on that range and no wider than its first window of 1.85 to 3.0 nS, and the model reads 2.12 to 2.98 nS at the five corners. Halving the mirrors' attenuation doubles it, which is the planted fault of the model.

Power
-----

The budget allocates 250 nW to the OTAs, 20 nW to the bias, 30 nW to the buffer and 1 nW to the reference current, with a 99 nW margin. Against its earlier estimate the built filter spends more in the OTAs' bias: the ib diodes now carry one fifteenth of each tail, not one twenty-second, and each gate replica takes about one diode current.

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
   * - the gate replica's n-well, tied to rx
     - none
     - capacitance only
     - into rx, which the replica diode holds
   * - deep n-well and vdd n-wells to substrate
     - none
     - capacitance only
     - supply current only

The hold switches' drains on V1 and V2, n+ in the substrate, are reverse biased by V1 and V2 and leak about a picoampere each at 70 °C, a nearly constant current that moves V1 by well under a millivolt. The input-well leakage is a current out of V1 (two wells) and V2 (one well). At 70 °C it moves V1 by about 2 mV and the output by about 1.3 mV, and it does not reach the gain or the corner. The p-well leakage enters both mirror gates alike, 0.3 % of a one-unit mirror's input current, so it cancels to first order.

Against the transistors
-----------------------

The table below sets the budget beside the whole-filter testbenches (extracted OTA, ``signoff run signoff/lpf.toml`` in CI at revision 2a02a2e).

.. list-table::
   :header-rows: 1

   * - row
     - budget
     - extracted
   * - input noise, tt
     - 163 µVrms
     - 130.5 µVrms
   * - THD, worst corner
     - 1.14 %
     - 0.8995 %
   * - Q at the five corners
     - 0.668 to 0.769
     - 0.685 to 0.742
   * - -3 dB frequency
     - measured factors, above
     - 76.4 to 129.1 Hz
   * - offset sigma, tt
     - 4.64 mV
     - 4.886 mV
   * - power, tt
     - 287 nW
     - 343 nW
