Design failures
===============

Each failure met while the filter was built is kept here with its cause and its fix.

Error budget
------------

Noise of the 8:8:1:4 loop
   With damping on V1 and 8:8:1:4 units, a 2qI-per-device noise model gives about 146 µVrms of input noise. The kit's models give 1.63 times that density in a weakly inverted mirror branch (``analysis/kit_devices.sp``), which brings the estimate to about 179 µVrms. The units were changed to 18:18:1:6, which keeps Q and the unity gain and gives about 145 µVrms at the same linear range.

Linear range of the bulk-driven pair
   A first estimate took the pair's native linear range as 2nUt/(n-1), about 180 mV. The kit's ``pfet_01v8_lvt`` has gmb/gm of 0.285 and gm/Id of 22.4 /V at 2 nA, so the undegenerated pair already spans about 313 mV. The budget now takes V_L from the kit's slopes and uses 350 mV, which meets THD at 0 °C with a tanh characteristic.

Bias and buffer
---------------

Deep n-well junction of the follower on its output
   The kit's ``diode_pw2dn`` puts a series resistance of 900 pΩ over the area on the node, and the operating point did not converge at gmin = 1e-15. The p-well to deep n-well junction on ``out`` is left out and a comment in ``circuits/buffer.sp`` says so. The deep n-well to substrate junction is kept.

Reference current that follows temperature
   A current source whose value used ``temper`` failed with "Cannot compute substitute". A behavioural source, ``i = 1n*(temper+273.15)/300.15``, gives 1.000, 0.910 and 1.143 nA at 27, 0 and 70 °C.

Series devices conduct more than half
   Two series L = 20 µm devices pass 1/1.78 of one device's current rather than 1/2, so a 2 by 2 attenuator gave a unit 12 % high. The reference diode was given more fingers to set the unit exactly.

Buffer record one sample short
   The THD post script rejected a record of 199.986 ms as shorter than four periods, because saving began exactly at the window's start. Saving now starts 5 ms earlier.

Bench stand-ins of the OTA bias input
   Stand-in PMOS diodes of W/L 4/4 put the bias outputs only 0.25 V below vdd. W/L 2/4 brings them to a realistic 0.28 to 0.42 V.
