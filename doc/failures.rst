Design failures
===============

Each failure met while the filter was built is kept here with its cause and its fix. Its figures come from the schematic, in ``signoff sim`` and ``signoff run`` runs made while the design changed, so they describe intermediate circuits. The figures of the current design are in the README.

Error budget
------------

Linear range of the bulk-driven pair
   A first estimate took the pair's linear range as 2nUt/(n-1), about 180 mV. The kit's ``pfet_01v8_lvt`` has a bulk gm of only 0.285 of its gate gm, so the undegenerated pair already spans about 313 mV. The budget now takes its slopes from the kit (``analysis/kit_devices.sp``).

Noise of the 8:8:1:4 loop
   With damping on V1 and 8:8:1:4 units the first transistor filter read 192 µVrms of input noise at tt, against 150 µVrms. The kit gives a weakly inverted branch 1.63 times 2qI of white noise, which the first estimate left out. The units were changed to 18:18:1:6, which gives the same Q and unity gain with more of the transconductance in G1 and G2, and the noise fell to 149.7 µVrms.

OTA
---

Lower self-cascode devices in the forward-biased well
   With every NMOS of each mirror in its p-well, the OTA's gain advantage over the plain mirror was 0.13 dB at tt and -1.23 dB at ff_hot. Forward biasing the lower device strengthens it as much as the upper one, so the self-cascode gains nothing. Only the upper device of each self-cascode is now in the well, tied to the mirror gate.

p-well to deep n-well junction
   The kit's ``diode_pw2dn`` puts a series resistance of 900 pΩ over the area on its node. On nA nodes the operating point moved (a 2.8 nA diode sat at 0.447 V instead of 0.124 V) or failed at gmin = 1e-15. That junction is left out of the OTA and the buffer, and a comment in each file says so.

Offset of the first OTA
   The first cut read 8.1 mV of output offset sigma over 30 samples at tt, against 6 mV. A sensitivity run at the G1 bias showed the fold mirror, the degeneration, the NMOS mirror inputs and their series outputs each near 1.3 to 2 mV of input offset. The pair and degeneration widths were raised 2.5 times and the NMOS mirror input and output arrays 3 times, which brought the offset to 5.4 mV.

Well current of a wider pair
   Widening the pair and degeneration 4 times brought the offset to 5.7 mV, but the input bulk current at 70 °C rose to 1.06 to 1.17 % of the output current at the one-unit bias, against 1 %. The bulk current follows the diffusion width in the well, so the width was held at 2.5 times, which reads 0.27 to 0.33 %.

Pair length outside the model bins
   A degeneration length of 22 µm gave "could not find a valid modelname", because the kit bins ``pfet_01v8_lvt`` only up to 20.2 µm. At 20 µm the Gm per unit fell 22 % and the noise rose to 172 µVrms, so the longer devices were dropped.

Larger fold mirror
   Doubling the fold mirror's width, together with the pair, lowered the offset, but the fold pole of the one-unit G3 slowed start-up at ss_cold to 25 ms and raised the peaking at tt to 1.04 dB. Half as much again still gave 21.6 ms. The fold mirror keeps its first size, about 550 µm² a side.

Larger forward-biased devices
   Tripling the upper self-cascode devices with the rest of the mirror cut the gain advantage at ff_hot to 0.42 dB, because their forward-biased junctions take mirror current at 70 °C. They were held at twice their first size, which gives 0.50 dB.

Filter
------

Start-up slewed by G3
   The first filter took 27 ms to settle at tt and 28.5 ms at ss_cold, against 20 ms. The bias node took about 5 ms to charge, and then V2 slewed from 0 V on the 0.2 nA of the one-unit G3. A precharge cell now holds V1 and V2 at vcm through two PMOS switches until a timer, fed by the bias, releases them.

Precharge switches too weak
   With W/L 1/2 switches the OTAs pulled V1 away while the timer was still low, and ss_cold still took 21.3 ms. W/L 4/1 switches hold both nodes, and the timer was slowed to half a unit into 3 pF, so that release comes after the G3 fold mirror has settled. ss_cold now takes 16.1 ms.

Peaking from the input wells
   The larger pair raised the input capacitance to 1.92 pF. Two wells load V1 and one loads V2, so C1 exceeds C2 and Q rose, and the peaking at tt reached 0.83 dB. G4 was given a seventh unit, which brought it to 0.18 dB before the last changes and 0.56 dB in the final run.

Bias and buffer
---------------

Reference current that follows temperature
   A current source whose value used ``temper`` failed with "Cannot compute substitute". A behavioural source, ``i = 1n*(temper+273.15)/300.15``, gives 1.000, 0.910 and 1.143 nA at 27, 0 and 70 °C.

Series devices conduct more than half
   Two series L = 20 µm devices pass 1/1.78 of one device's current rather than 1/2, so a 2 by 2 attenuator gave a unit 12 % high. The reference diode count sets the unit instead.

Buffer record one sample short
   The THD script rejected a record of 199.986 ms as shorter than four periods, because saving began exactly at the window's start. Saving now starts 5 ms earlier.

Bench stand-ins of the OTA bias input
   Stand-in PMOS diodes of W/L 4/4 put the bias outputs only 0.25 V below vdd. W/L 2/4 brings them to 0.28 to 0.42 V, as in the OTA.

Measurement code
----------------

Operating-point output of wrdata
   ``wrdata`` on an operating-point plot writes an arbitrary vector in the scale column. The ``fbb`` testbench prints its probed voltages with ``print`` and parses the ``name = value`` lines.

Peaking read low
   The largest sample of a Q = 2 response missed the true peak (6.275 dB against 6.301 dB). A parabola through the top three points in log frequency now finds it within 0.001 dB.

Noise sweep short of its stop frequency
   A ``.noise dec`` sweep from 0.5 to 250 Hz ended at 223 Hz. The noise testbench sweeps from 0.2 Hz to 1 kHz, and the integration refuses a sweep that does not cover 0.5 to 250 Hz.
