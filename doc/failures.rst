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

Simulations outside the sign-off environment
   Scratch decks run with plain ngspice gave the one-unit OTA a Gm of 1.38 nS and a lag of 25.5° at 100 Hz, against 2.25 nS and 16.3° under ``signoff sim``, which sets ``ngbehavior=hsa`` in its own ``.spiceinit``. Every figure is now taken through ``signoff sim`` or a deck with that setting.

Second harmonic from a single-ended input
   At ss_cold the THD of 0.94 % was 0.84 % HD2 and 0.42 % HD3, while the budget's tanh OTAs gave no HD2. A single-ended input moves the pair's common mode by half its swing, and the bulk transconductance follows the well-to-source voltage, so Gm rises with the input. The ``ota_ac`` testbench now prints that slope (a2/a1 of about -0.22 /V) and the budget carries it.

Offset over its budget
   The output offset sigma is 5.15 mV by threshold sensitivity (schematic, fold mirror at 1.5 times its first area), against a budget of 4.5 mV. Three attempts were recorded. Twice the fold area gave 4.79 mV for the OTAs but start-up at ss_cold took 22.9 ms. Degeneration devices of 1.82 times the area gave 4.74 mV but lowered f0 by 11 % and raised the input noise from 125 to 135 µVrms through the larger wells. A wider top device in each fold stack gave 5.03 mV, no gain, because the stack's sensitivity moves with the area. The fold stays at 1.5 times, and the gap is listed in ``signoff/pending``.

Thirty samples that disagree
   With the same sizes the 30-sample offset read 5.48 mV on the schematic and 4.47 mV on the extracted OTA, because extraction renumbers the devices and the fixed seeds fall on other draws. The true sigma is taken from a threshold-sensitivity run instead, and the row is judged on the extracted draw.

Forward-bias advantage at ff_hot
   At ff_hot the mirror gate, and so each forward-biased well, sits only 19 mV above vss, so the top devices get almost no forward bias, and the advantage over the unbiased self-cascode is 0.40 to 0.50 dB. Eighteen resizings of the four top devices were recorded (schematic): taking nearly all junction area off them reached 0.87 dB, and every size that passed 1 dB either cut the OTA's own gain below the plain mirror's or moved the mirror ratio. A well held 50 mV above the gate gave 1.58 dB in a scratch run with an ideal source. The sizes stay, and the aim of 1 dB is listed in ``signoff/pending``.

Wrong comparison cell
   ``ota_spm`` kept each self-cascode top device with its body on vss, so ``isccm_gain`` compared against a self-cascode mirror, not a plain series-parallel one. The generator now removes the four top devices for ``ota_spm`` and writes the bodies-on-vss copy as ``ota_scm`` for the ``fbb_gain`` row.

Open-loop drift in the gain testbench
   At fs, 70 °C and 0.855 V the frozen open-loop operating point of ``ota_dc`` moved the outputs more than 50 mV from vcm, so the testbench printed no gain. Two Newton steps on each frozen inn now bring the outputs back before the gain is read.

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

Pair squeezed at the skew corners
   With the gates of the pair and the degeneration on vss, the pair's source sat one lvt PMOS V_SG above ground, which moves 0.3 V between fs and sf, while its drain sat on the NMOS mirror diode. At fs and 70 °C the pair kept 20 to 50 mV across it (operating-point scan at G3's and G1's bias), and THD there read 5.97 %. The NMOS share of that squeeze is only about 40 mV, so a gate on a copy of the mirror diode alone would have kept fs short and lifted the tail at sf above the input well. The gate now comes from a replica that copies the mirror diode at a higher density and hangs one pair V_SG below it, which holds the pair at 5 U_T or more at every corner and bottoms out at vss where the PMOS is slow.

Tail ratio that followed the skew
   The two-high ib diode of 2 µm devices and the 12-finger tail of 24 µm gave a tail of 20.4 to 23.1 diode currents between fs and sf at 27 °C, and the same skew remained with equal-length unit devices. The kit scales each device's corner threshold shift by its total width, so a narrow diode shifts 8 mV more than a wide tail at fs. The diode and the tail are now built from the same w=4 l=20 device, twelve in series for the diode and four stacks of three for the tail, and the ratio holds within 1.5 %.

Diodes out of saturation when hot
   At fs and 70 °C the one-unit ib diode needed only 45 mV and the fold diode 62 mV, under 4 U_T, so each mirror copied with a ratio error. The fold error put the two inputs' transconductances 6 % apart, which read as -0.58 dB of passband gain at fs and 70 °C. Twelve diode devices and eight fold devices in series, of the same area, raise the density until both diodes keep 4 U_T. The NMOS mirror diode likewise sat at 30 to 45 mV at 70 °C, so its pole sped up and Q fell to 0.632 at sf_hot. Mirror devices of 1.5 times the length and two thirds of the width keep the area and lift Q at 70 °C to 0.66.

Distortion of the single-ended drive
   Second harmonic dominates THD (0.86 % HD2 against 0.41 % HD3 at ss_cold and 0 °C). It comes from the bulk factor moving with the input common mode, and neither the degeneration (Gm slope with a single-ended input of -0.21 /V from half to twice its width) nor fewer units in G1 and G2 (0.936 % at 18 units, 0.946 % at 12, with more noise) moved it. A scratch run that drove the pair's gate with an ideal copy of the input common mode read 0.44 %, but a gate node slow enough to follow the inputs also needs a reset at power-up that the cell has no port for. THD is held under 1 % by the choice of f0 instead, because V1's swing at 20 Hz falls as f0 rises.

Filter
------

Q read by a third-order fit
   A fit of a pole pair and one real pole left a 6 % error on the transistor response at tt, because the lag of G3 is not one pole. A fourth-order fit from 1 to 400 Hz leaves 0.6 % and reads the same pair Q over any band from 1 to 200 Hz.

Q trimmed by G4 alone
   Moving G4 from 7 to 8 units brought Q from 0.89 to 0.77 at tt but left ff_hot at 0.67, and THD at ss_cold rose from 0.90 to 0.94 %, because G4's current into V1 distorts too. The unit was raised 15.6 % to 0.2377 nA, which moves f0 but not the lag at f0, and lowers the noise from 146.6 to 125.4 µVrms and THD at ss_cold to 0.83 %. G4 has 8.5 units.

Q over the crossings
   At three crossings the pair Q leaves 0.64 to 0.78: 0.797 at sf, 0 °C and 0.855 V, 0.786 at ss with low R and C, and 0.635 at ff, 70 °C, 0.945 V with high R and C (``make crossings``). Three changes were tried against it. Moving G4 from 7 to 8.5 units and G1 and G2 between 17.5 and 18 units moved every corner's Q alike, and raising the unit moved f0 without changing the lag at f0, so none of them narrowed the spread. The lag of G3 at f0 grows with the fold mirror's gate area over the integrator capacitance, so narrowing it needs a smaller fold, which the offset cannot spare. The case stands in ``signoff/pending``.

Unit current row after the unit moved
   Raising the unit to 0.2377 nA put it at 0.291 nA at ff_hot, over the row's 0.25 nA. The row now holds the unit's ratio to its design value, scaled with absolute temperature, within 0.88 to 1.16, which is nowhere wider than the old band of 0.15 to 0.25 nA was at 0, 27 and 70 °C.

Extracted netlist of 948 devices
   Magic extracts every finger as a device, so the drawn OTA came out as 948 MOS and ``thd`` at tt took 4 min 21 s. ``layout/merge_fingers.py`` joins the fingers that share all four nets, model and size into one device with ``nf``, 35 in all, and the filter reads the same (f3db 97.95 Hz and Q 0.774 at tt either way).

Release without a replica
   With the timer node discharged straight by the ``ipre`` sink, the hold ended at 6.8 ms at ss_cold, before G3's fold had settled, so V1 swung 92 mV and ``startup_offset`` took 21.5 ms. The timer now copies G3's fold node (current density and load), so it releases when G3 is ready at every corner.

Latch on the timer node
   With positive feedback on the timer node, the inverter output rose with vdd at the re-ramp before the coupled node did, so it latched the released state and the supply part of ``repower`` took 24.6 ms at tt. The latch was removed and a chain of three inverters squares the release.

Residual charge after a supply loss
   The old ground-referenced timer kept 0.26 V after a 2 ms supply loss, so the switches never conducted at re-power and ``repower`` read 20.75 ms at ss_cold. The timer is now coupled to vdd, so every supply ramp re-arms it.

Weak switches
   The old switches (W/L = 4, gate drive equal to vcm) gave 0.22 µS at ss_cold, and V1 stood 438 mV off vcm when the supply reached 99 %. The new switches are W/L = 80 with their gate driven to vss, which gives about 10 µS and an excursion of 1.6 mV.

Start-up slewed by G3
   The first filter took 27 ms to settle at tt and 28.5 ms at ss_cold, against 20 ms. The bias node took about 5 ms to charge, and then V2 slewed from 0 V on the 0.2 nA of the one-unit G3. A precharge cell now holds V1 and V2 at vcm through two PMOS switches until a timer, fed by the bias, releases them.

Precharge switches too weak
   With W/L 1/2 switches the OTAs pulled V1 away while the timer was still low, and ss_cold still took 21.3 ms. W/L 4/1 switches hold both nodes, and the timer was slowed to half a unit into 3 pF, so that release comes after the G3 fold mirror has settled. ss_cold now takes 16.1 ms.

Peaking from the input wells
   The larger pair raised the input capacitance to 1.92 pF. Two wells load V1 and one loads V2, so C1 exceeds C2 and Q rose, and the peaking at tt reached 0.83 dB. G4 was given a seventh unit, which brought it to 0.18 dB before the last changes and 0.56 dB in the final run.

Timer that ran without vcm
   With vcm rising 15 ms after the supply, the hold ended at 8.5, 13.5 and 3.7 ms at tt, ss_cold and ff_hot, before vcm arrived, so the switches never held V1 and V2. The timer's sink now runs through a device gated by vcm.

Timer gate that leaked
   The first gate, an lvt NMOS of W/L 4 below the sink, kept the hold at tt and ss_cold with vcm 15 ms late. At ff_hot it leaked about 24 pA and the timer ran out 8.7 ms after the supply. A standard-threshold gate of W/L 1 leaks about 0.6 pA there and still passes 8 nA at vcm = 0.5 V at ss 0 °C, so the hold now waits for vcm at every corner.

Step too long for a supply glitch
   With a 50 µs maximum step, the 20 µs glitch window of ``repower`` read 2.7 or 4.3 ms at ff_hot as testbench nodes outside the filter changed. At 10 µs and 2 µs it reads 4.16 ms, so the restart, late-vcm and ramp testbenches step at most 10 µs.

Excursion read during pull-in
   With the hold counted from the moment the supply was back within 1 %, the glitch put 209 mV into the excursion of ``repower``. That is V1 being pulled back to vcm, not drift during the hold. The hold marker now lags the supply by 10 µs, and the excursion reads 0.26, 2.03 and 0.05 mV.

Precharge switches that leaked when hot
   The PMOS hold switches, off with their gates at vdd, leaked about 0.16 nS each at fs and 70 °C, where the lvt PMOS threshold is 155 mV lower. The leak grows exponentially as V1 rises, so THD read 4.3 % and the passband gain -0.4 dB there. NMOS lvt switches, whose threshold moves only 27 mV with process, replaced them. Their body first went to vcm, for gate drive, but then each drain forward-biases whenever V1 swings below vcm, and THD at 70 °C read 1.6 to 1.8 %. The body is on vss, and the switches are W/L 400 to hold about 1 µS at ss and 0 °C.

Start-up with the larger ib node
   The larger ib diode and tail of G3 carry about 2 pF of gate, which the one-unit sink charged in 9 ms at ss_cold after the bias line itself took 7 ms. The output settled 28.4 ms after the ramp. The bias attenuator's devices were shortened from 10 to 5 µm, and a sink of four more units on G3's ib node, switched off at the release, lets G3 settle in the hold. The start-up rows read 13.4 to 16.4 ms at the worst corner (schematic).

Timer that ran out before vcm
   With the timer's current gated by vcm only in the replica branch, the copy mirror leaked enough at ff 70 °C to discharge the wait node in 4 ms with vcm absent, and the hold ended before vcm arrived. A second vcm gate under the sink, as before, stops it.

Model
-----

One pole for the lag
   A single pole fitted to the one-unit OTA's transconductance from 1 to 400 Hz missed it by 15 % of Gm, because the response droops less than one pole allows for its phase. Two equal poles miss it by 1.3 %, and the model carries two.

Static compression ahead of the poles
   With the tanh compression ahead of two fixed poles the model read ``thd`` and ``thd_wide`` within 10 % at tt, but ``thd_corner`` read 1.50 % against 2.26 % on the transistors, with HD3 at 1.02 % against 1.75 %. At 100 Hz V1 swings ±250 mV and each side's current swings by more than half, and a mirror in weak inversion has its pole in proportion to its own current. Each side of the model now carries its own current through two such poles, and ``thd_corner`` reads 2.06 %. The junction capacitance of the input wells, which falls from 2.54 to 2.22 pF as an input rises from 0.25 to 0.75 V, was added with it, and brought ``thd`` at tt from 0.646 to 0.579 % against 0.591 %.

Output conductance as a cubic
   At ss_cold the fold's output device leaves saturation above 0.66 V, and the current into the output of an 18-unit OTA rose from 14 pA at 0.5 V to 189 pA at 0.75 V. A cubic over ±250 mV could not follow it and its slope came out negative. The output's own current is now a line of each position plus an exponential knee at each end.

Knees fitted one position at a time
   Fitted per position, the lower knee, which no sweep at ss_cold reaches, came out between 7e-20 and 1e-18 A, even for G1 and G2 at the same bias, and no trend in the bias could follow it. The knees are now fitted jointly over the positions, with one slope each and a current that follows a power of the bias.

Noise runs that never ran
   ngspice skipped every ``.noise`` analysis of the block deck without an error, first because the input source had no AC value, and then because the noise runs followed dc sweeps. The log then reported a missing plot. The noise runs now come first, after the AC value is set, and a missing plot fails the testbench.

Knees of the denser fold
   The eight-high fold stack runs near moderate inversion at 18 units, so G1's output leaves saturation sooner and more sharply than G3's, and one knee slope for every position missed the sweeps by 9.6 to 12 %. Each knee's current now follows a quadratic in the log of the bias, and its slope a power of the bias.

Two equal poles for the new G3
   The one-unit OTA lags 17.6 to 20.3° at 100 Hz, and two equal poles missed its transfer by 3.1 to 4.7 % of Gm at 400 Hz. Two poles about 2.6 times apart miss it by 1.5 % at most, and the model carries their ratio as a trend.

Model transient that would not start
   At ss_cold the amplitude and dynamic-range sweeps stopped at 450 mVpp, and at 50 mVpp with a 10 µs step, with a time step too small about 60 ns into the run, on an implicit node of the model. The operating point before it had needed gmin stepping, with a singular-matrix warning on a lag node of G2. With gmin at 1e-13 instead of 1e-15 every tone starts; the sweeps' configuration sets it for the transistors and the model alike.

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

Attenuator ratios that followed the skew
   The G3 sink of 2 µm total width and the G1 sinks of 36 µm put G1 at 16.5 units at sf and 19.3 at fs. The kit scales the corner shift by 1/w, so every device of the attenuator now has at least 20 µm of total width and fingers of about 10 µm, and the units hold within 1.5 % across the five corners.

Layout
------

Magic command shadowed
   A helper procedure named ``snap`` replaced Magic's own ``snap`` command, which the kit's MOS generator calls, so the script stopped with "wrong # args". The procedure is now ``on_grid``.

Stale GDS after a script error
   Magic exits with 0 after an error in a script, so ``make layout`` succeeded and sign-off passed on the previous ``build/ota.gds``. The script now deletes that file first and runs itself inside a catch that exits with 1.

Coupling between the input wells
   The first cut ran parallel inp and inn tracks across all four islands of the input quad, which extracted as 0.10 pF between the inputs. Each well's taps are now strapped in metal 3, with only one tap row carrying each input, which brings the coupling to 19 fF.

Metal 1 spacing in the replica row
   The first drawing of the redrawn OTA failed DRC with two KLayout m1.2 and ten Magic met1.2 markers. The new 2 µm NMOS row of the gate replica holds three nets, so its top source and drain track sat 0.25 µm under the diffusion top, and its via landing came within 0.125 µm of the gate contact's metal 1, which sits lower on an NMOS than on a PMOS. The track band now ends 0.3 µm below the diffusion top.

Bands
-----

Each figure here comes from ``signoff sim`` runs on the extracted OTA with the band cells as schematics, at the revision of the circuit being changed.

EMG corner with both capacitors halved
   Half of each integrating capacitor switched out, with G3 at 6.25 and G4 at 21.25 units, gave 388 Hz and a Q of 0.78 at tt. The well and junction capacitance that stays on V1 and V2 is about 2.5 pF, and Gm grows only as about the 0.9 power of the current, so the corner rose by 3.9 rather than 5. More of each capacitor is now switched out.

Q of the EMG band
   With 3 pF of each capacitor left and G3 and G4 raised to reach 500 Hz, Q read 0.85 at tt and 0.92 at ff_hot, because G1 and G2 lag in the loop at 500 Hz as well as G3. Q follows the square root of C1 over C2, so C1 is now switched out whole and C2 keeps 3.6 pF, and G4 reaches the window's Q at 21.1 units, within what its sink carries.

Offset of the EMG band
   At the first EMG units the output offset sigma read 6.93 mV over the 30 seeds at tt, against 6 mV, because V2 carries (g4/g2)(Vos4 - Vos3) and g4/g2 rose from 0.5 to 1.2. Three attempts were made. G1 and G2 at 24 units read 6.21 mV. With 0.5 pF of C1 left and G4 at 18.2 units it read 5.77 mV, and with all of C1 switched out 5.25 mV. The last is kept, with G1 and G2 at 24 units, whose sinks keep 2.6 mV over 4 U_T at sf, 0 °C, 0.855 V.

Noise of the EMG band
   The input noise from 0.5 to 1250 Hz read 302.7 µVrms at tt with G1 and G2 at 18 units, against 200 µVrms. The input-referred density is flat at about 7 µV/√Hz up to the corner, set by G1, G2 and G4, whose currents do not follow the band, so it integrates over five times ECG's bandwidth. Three attempts were made. G1 and G2 at 24 units, before G3 was recentred, read 239.6 µVrms, and with G4 also cut to 17.5 units 220.3 µVrms at a Q of 1.08, which no row allows. The kept design, with G1 and G2 at 24 units and all of C1 switched out, reads 264.8 µVrms. Meeting 200 µVrms needs the flat density under 5.6 µV/√Hz, which by the 0.9 power law needs G1 and G2 near 48 units, about twice what their sinks carry at sf, 0 °C, 0.855 V, so the row stands unmet in ``signoff/pending``.

Q of the EEG band at the hot corners
   At 6/17 of the ECG unit Q fell to 0.638 at ff_hot and 0.641 at sf_hot, against 0.64, because the junction currents of the hot corners do not scale with the bias. A quarter unit of G4's sink was switched off in EEG, which raised Q by 3 % in that band alone, but the crossings then read 0.631 at ff, 70 °C, 0.945 V with high R and C. Half a unit is now switched off, and that crossing reads 0.649.

Pair headroom of the EEG band
   With every unit at 6/17 of ECG's, the pair's V_DS margin over 4 U_T read -1.07 mV at fs_cold, 70 °C, 0.855 V, where it is 20.6 mV at one ECG unit. The margin falls with the one-unit position's current, by about 58 mV for each ECG unit there (``pair_vds`` with ideal sources: +4.6 mV at 0.45 units). G3 alone cannot be raised, because the corner follows the square root of g2 g3. In EEG, G3 now runs at 1.29 and G1 and G2 at 14 of the EEG units, which keeps g2 g3, and so the corner and Q, where they were and gives the pair 4.8 mV to spare. The input noise in EEG rose from 119.6 to 133.1 µVrms at tt with G1 and G2 at the lower current.

Leakage of the EMG sink switches
   With W/L 1/4 the switch of G3's EMG sink leaked 0.66 % of G3's EEG current at ff_hot, against 0.5 %. At W/L 1/8 it leaks 0.47 %.

Leakage of the open capacitor switch
   In EMG the THD of the 100 Hz tone read 2.18 % at fs_cold, 70 °C, against 0.65 % at 0 °C. The open transmission gate between V1 and the held plate had its lvt PMOS gate at vdd, only 0.35 V beyond its source, and leaked nonlinearly at that fast and hot point. A PMOS of four times the length read 0.40 %, but raised the ECG THD at fs_cold, 0 °C, from 0.91 % to 1.10 %, and one of twice the width read 0.96 %, from the junction capacitance it adds. The PMOS gate is now driven from vddd by a decode of the pins on vddd, so it is 1.1 V beyond its source in EMG, and the pass devices have their shortest lengths (NMOS 0.15 µm, PMOS 0.35 µm). That reads 0.40 % in EMG and 0.90 % in ECG at those points. With vddd off the pins and the gate are low, so ECG still needs no logic supply.

Release of ok before the hold
   In the first ok level shifter, ok rose as soon as vdd returned from a dip, at four corners, because the release follows vdd up until the precharge re-arms (as late as 0.83 V of 0.855 V at fs, 0 °C). The set of the latch now waits for a node that charges from vdd through a PMOS stack which conducts only near full supply, 0.1 ms after the ramp at ff, 70 °C and 2 ms at ss, 0 °C, and that the vdd sensor empties while vdd is absent.

Static draw of the ok level shifter
   The vdd sensor's two standard PMOS, whose gates see vddd - vdd, drew 1.56 nA from vddd at tt. Four hvt PMOS in series draw 0.2 nA. An hvt or standard PMOS of 0.42 µm width and 8 to 20 µm length falls in a model bin that fails its check at ss, which ngspice does not report under ``signoff``, so the sensor devices are 0.55 µm wide.

Pole-pair fit outside ECG
   The fourth-order fit over 1 to 400 Hz could not follow the EEG response (4.3 % fit error), and over 5 to 2000 Hz the EMG response (2.1 to 3.0 %), because the feedthrough of the input wells, which does not scale with the band, bends the response above about 2.5 times the EMG corner. Each band now has its own span, 0.5 to 160 Hz for EEG and 5 to 1250 Hz for EMG, and ECG keeps 1 to 400 Hz.

Measurement code
----------------

Extracted netlists refused by the forward-bias bench
   The ``fbb`` bench required area and perimeter on every forward-biased device, so it would refuse an extracted netlist that puts a shared diffusion on one finger. It now accepts a zero when another device in the same well on the same net carries that junction, and it is tested on a Magic-style flat case.

Unit typed in several places
   The unit bias current was typed in three places besides the bias circuit. It now comes from ``benches/common/bias_unit.sp``, which the decks include and the Python reads, with a test that reads it.

Operating-point output of wrdata
   ``wrdata`` on an operating-point plot writes an arbitrary vector in the scale column. The ``fbb`` testbench prints its probed voltages with ``print`` and parses the ``name = value`` lines.

Peaking read low
   The largest sample of a Q = 2 response missed the true peak (6.275 dB against 6.301 dB). A parabola through the top three points in log frequency now finds it within 0.001 dB.

Noise sweep short of its stop frequency
   A ``.noise dec`` sweep from 0.5 to 250 Hz ended at 223 Hz. The noise testbench sweeps from 0.2 Hz to 1 kHz, and the integration refuses a sweep that does not cover 0.5 to 250 Hz.
