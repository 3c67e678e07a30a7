Design review
=============

The plan of the filter was reviewed before any circuit existed, and again from the requirements and the plan alone. Each case below was worked through by hand or with the error budget, and the plan was changed where it failed. No limit was eased. The last column names the testbench, test or run of this project that covers the case.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The noise row is the input-referred density integrated from 0.5 to 250 Hz, not the output noise over the gain. The two differ by about 2 in rms for the 1:1:2:2 loop, so the earlier estimate of 145 µVrms was really about 280 µVrms.
     - high
     - The row is computed as written from ngspice's input noise. The output figure is printed beside it. The error budget redoes both with the kit's noise.
     - ``noise`` bench, ``tests/test_budget.py``
   * - R2
     - A shared p-well for both NMOS mirrors ties two gates that sit about 28 mV apart at full signal.
     - high
     - Each mirror has its own isolated p-well in deep n-well, tied to its own gate.
     - ``ota_dc`` bench, LVS of the drawn OTA in ``signoff/ota.toml``
   * - R3
     - A standard ``pfet_01v8`` pair puts its source above the tail's headroom at ss_cold and far above the input well at 70 °C. With an lvt pair the pair's saturation binds at ff_hot and sf at 0 °C.
     - high
     - ``pfet_01v8_lvt`` pair and bias diodes, and the margin is taken from the NMOS side.
     - ``filter_ac`` and ``function`` at ff_hot, and the sf and fs crossings in ``doc/crossings.rst``
   * - R4
     - THD was budgeted at 27 °C, but V_L follows Ut and is 9 % smaller at 0 °C.
     - high
     - Every THD share is stated at 0 °C.
     - ``thd`` at ss_cold, ``tests/test_budget.py``
   * - R5
     - With the bodies on vss the OTA equals the unbiased self-cascode and the advantage reads exactly 0 dB, which met a bound of 0.
     - high
     - The row asks for at least 0.1 dB.
     - ``[[fault]]`` on ``fbb_gain``
   * - R6
     - Kind models runs no DRC, LVS or extraction, so a layout fault would have nothing to fail.
     - high
     - The drawn OTA gets a configuration of kind analog.
     - ``signoff/ota.toml`` and its ``[[fault]]`` on ``lvs``
   * - R7
     - The default gmin of 1 pS per junction floors the output conductance, and at 70 °C the forward-biased junctions take 10 to 20 % of the output branch.
     - medium
     - gmin is 1e-15 for every bench, and the n+ diffusions in the forward-biased wells are short and shared.
     - ``[spice]`` of ``signoff/lpf.toml``, ``ota_dc`` and ``fbb`` at ff_hot
   * - R8
     - A 30-sample sigma scatters by about 13 %, so a true 5.34 mV reads above 6 mV in 16 % of seed sets.
     - medium
     - The true sigma is budgeted at 4.95 mV or less.
     - ``offset``, ``test_thirty_sample_bound``
   * - R9
     - A single replica device under-reads the input bulk current and reads zero when junction areas are left out.
     - medium
     - ``input_bulk_pct`` is the current into the inp port, and the ``fbb`` replicas use the netlist's own geometry and fail on zeros.
     - ``junction``, ``fbb``, the zero-area test in ``tests/``
   * - R10
     - The input junction's THD share was ten times too small at 70 °C, and the gate-to-bulk capacitance of the wells was not budgeted.
     - medium
     - A 0.2 % HD2 share covers well capacitance and junction current.
     - ``thd`` at ff_hot, ``junction``
   * - R11
     - The -3 dB budget put ±12 % on process and left out the mirror's β(T) and the junctions, which pull Gm down by up to about 24 % at 70 °C.
     - medium
     - The budget carries β(T) and the junction loss per corner and centres the design.
     - ``filter_ac`` at every corner, ``test_chosen_spread_fits_window``
   * - R12
     - About 1,450 unit FETs and their resistances make 8,000 unknowns and a 15 to 30 minute THD run.
     - medium
     - Parallel arrays are one ``nf`` device, one tone per deck, 50 ms settling from the operating point, 50 µs largest step.
     - CI wall times
   * - R13
     - The power allocation added to 401 nW.
     - low
     - The margin is 99 nW.
     - ``power``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - With the damping transconductor across C2, no ratio brings the input noise near 150 µVrms. Across C1 its noise refers to the input as a flat density and the loop stays exactly Butterworth with unity gain.
     - high
     - G4 sits on V1. The first transistor filter with 8:8:1:4 units read 192 µVrms (schematic, ``signoff sim`` of the noise testbench at tt, before the first commit), because the kit's weakly inverted devices make 1.63 times 2qI of noise. The units are now 18:18:1:7, which reads 135.9 µVrms (schematic, ``signoff run`` at revision 48d1d76).
     - ``noise`` bench, ``test_damping_on_v1_lowers_input_noise``
   * - S1a
     - With damping on V1, V1 swings g1/g4 times the input near the corner, 2.6 times for 18:18:1:7. A 200 mVpp tone at 100 Hz swings V1 by 526 to 581 mVpp and gives 1.4 to 3.0 % THD at the output (schematic, ``signoff run`` at revision 48d1d76). The specification's THD row is at 20 Hz, where V1 swings 0.78 times the input, and it is met.
     - medium
     - No fix. The swing and the THD at 100 Hz are reported as stretch rows, so a change that makes them worse is seen.
     - ``thd_corner`` and ``v1_swing`` stretch rows, ``test_v1_gain_at_corner_is_g1_over_g4``
   * - S2
     - The start-up bench began with the reference current already flowing and measured settling against its own last sample, so an output stuck at 0 V would pass.
     - high
     - The reference current, vcm and the input rise with the supply, every node starts discharged, and settling is measured against the operating point at full supply.
     - ``startup`` bench, settling tests in ``tests/``
   * - S2a
     - Run as the fixed bench, the first filter settled in 27 ms at tt and 28.5 ms at ss_cold (schematic, before the first commit). G3 alone slews V2 from 0 V to vcm in about 9 ms, after about 5 ms of bias start-up, and the loop then needs about 12 ms to settle within 2 mV.
     - high
     - A precharge cell holds V1 and V2 at vcm until a timer fed by the bias releases them. The filter now settles in 5.5 to 16.1 ms (schematic, ``signoff run`` at revision 48d1d76).
     - ``startup`` at every corner
   * - S3
     - No block gave the current gain between the 1 nA attenuator and the OTA tails, and the type of ``ibuf`` was never stated.
     - high
     - One bias unit is a sunk current of 0.188 nA at 27 °C, proportional to absolute temperature. The OTA's PMOS input mirror multiplies its ``ib`` about 21 times into the tail, and ``bias`` sources 3.78 nA into ``ibuf`` from its own PMOS mirror (``buffer`` testbench at tt, schematic, revision 48d1d76).
     - ``unit_current`` row of ``signoff/lpf.toml`` on the ``buffer`` bench, which also prints every bias current

Review of the first build
-------------------------

The first whole filter was reviewed from its netlists and waveforms, with the late additions (the precharge cell, the ``ipre`` output and the 18:18:1:7 units) read on their own. Each finding below names the run that covers it. "Extracted" means the drawn OTA in all four positions with schematic bias, precharge and buffer cells.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 34 18

   * - id
     - failing case
     - severity
     - fix and figure
     - covered by
   * - R14
     - The filter was not Butterworth: Q near 0.93 at tt and 0.78 to 0.98 over the corners, because the one-unit G3 lags about 16 to 26° at f0.
     - high
     - ``filter_ac`` prints the pair Q from a fourth-order fit, held to 0.64 to 0.78. The budget carries the measured lag and Gm of each position. G4 has 8.5 units and the unit is 0.2377 nA, so Q reads 0.755, 0.736 and 0.663 at tt, ss_cold and ff_hot (extracted, ``signoff run signoff/lpf.toml`` in CI at revision 797deb5, as every figure below unless it says otherwise). At three crossings it still misses (0.635 to 0.797).
     - ``q_factor`` row, ``tests/test_response.py``, ``test_lag_of_g3_raises_q``, ``doc/crossings.rst``
   * - R15
     - Nothing reset the precharge timer, so a 2 ms supply drop gave 20.1 ms of settling at ss_cold, and an ``iref`` loss left the hold released.
     - high
     - The timer node is coupled to vdd, so every supply ramp re-arms it, and it copies G3's fold node, so it releases when G3 is ready. ``repower`` reads 9.2, 14.1 and 6.2 ms (extracted). An ``iref`` loss alone does not re-arm the hold, because the bias gates keep their charge for milliseconds. The filter then settles in 8.1 ms at ss_cold after a 2 ms loss (extracted), and in 18.3 ms after a 150 ms loss (schematic, a run outside sign-off).
     - ``repower`` row at every corner
   * - R16
     - The start-up testbench measured the clamp level.
     - high
     - ``startup_offset`` starts with the input 20 mV above vcm. It reads 12.8, 18.6 and 8.3 ms (extracted).
     - ``startup_offset`` row at every corner
   * - R17
     - The precharge switches conducted only in weak inversion, so V1 strayed 40 mV during the hold at ss_cold.
     - medium
     - W/L = 80 switches with their gate driven to vss (about 10 µS at ss_cold). The largest V1 or V2 excursion during the hold is 2.0 mV (extracted, ss_cold).
     - ``excursion_mv`` of ``startup``, ``startup_offset`` and ``repower``
   * - R18
     - The offset budget of 5.01 mV exceeded the 4.95 mV ceiling, so a new draw read above 6 mV about one time in five.
     - medium
     - Not reached. The budget target is 4.5 mV. The fold mirror has 1.5 times its first area, which gives 5.15 mV by threshold sensitivity (schematic). The 30-sample row reads 4.47 mV on the extracted OTA. Three attempts are recorded in ``doc/failures.rst``, and the gap stands in ``signoff/pending``.
     - ``offset`` at tt, ``budget`` report, ``offset_budget`` in ``signoff/pending``
   * - R19
     - ``ota_spm`` kept the self-cascode top devices, so ``isccm_gain`` compared against the wrong mirror.
     - high
     - ``ota_spm`` drops the four top devices, and ``ota_scm`` keeps them with bodies on vss. ``isccm_gain`` reads 11.4, 14.4 and 9.8 dB and ``fbb_gain`` reads 5.64, 9.90 and 0.40 dB (extracted). The planted fault ties the wells to vss in schematic and layout and fails ``fbb_gain``.
     - ``isccm_gain``, ``fbb_gain`` and its ``[[fault]]``
   * - R20
     - The forward-bias advantage was 0.50 dB at ff_hot.
     - medium
     - Not raised. At ff_hot the wells sit only 19 mV above vss. Eighteen resizings of the top devices were recorded (``doc/failures.rst``), and none reached 1 dB without cutting the OTA's own gain. It reads 0.40 dB (extracted).
     - ``fbb_gain`` at ff_hot, ``fbb_advantage_ff_hot`` in ``signoff/pending``
   * - R21
     - The unit current was typed in four places.
     - low
     - ``benches/common/bias_unit.sp`` holds it once. The decks include it and ``analysis/fbb.py`` reads it.
     - ``tests/test_fbb.py``
   * - R22
     - No netlist stated which well junctions it carries.
     - low
     - The error budget lists them, with their leakage at 70 °C from the kit's diodes.
     - ``doc/error_budget.rst``, ``make kit-numbers``

The precharge cell was rebuilt after this review, with a replica timer, an inverter chain and wide switches. The review of the drawn filter below read it on its own.

Review of the drawn filter
--------------------------

The filter with the drawn OTA extracted in all four positions was read as netlists and waveforms, with bench variants for a brown-out, a short glitch and a slow ramp, and the rebuilt precharge cell and the plan of the Verilog-A model were read on their own. "Extracted" means the drawn OTA in all four positions with schematic bias, precharge and buffer cells, and "model" means the same filter with only the ``ota`` subcircuit replaced by the fitted model.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R23
     - A late vcm defeated the precharge. The hold switches are PMOS with Vsg = vcm, so they cannot conduct before vcm is up, but the timer ran without it. With vcm rising 15 ms after the supply the hold ended at 8.5, 13.5 and 3.7 ms at tt, ss_cold and ff_hot, before vcm arrived.
     - high
     - The timer's sink runs through an ``nfet_01v8`` of W/L 1 gated by vcm, which loads vcm with a gate only. A standard threshold is used because an lvt gate of W/L 4 leaks about 24 pA at ff_hot and let the timer run out 8.7 ms after the supply. ``startup_vcm_late`` reads 1.00, 1.00 and 2.59 ms from the start of the vcm ramp (extracted, ``signoff sim`` at revision ec3f974).
     - ``startup_vcm_late`` at every corner
   * - R24
     - Arming follows the depth and edge rate of a supply dip rather than whether the OTAs lost their state, and no testbench covered a glitch or a dip.
     - medium
     - ``repower`` adds a 20 µs glitch to 0 V, a 2 ms dip to 0.3 V and a 30 ms dip to 0.3 V, with vcm, the input and iref scaled with the supply. Every window settles within 20 ms, so the circuit was not changed for them. Each of these events re-arms the hold. The glitch reads 5.73, 8.59 and 4.16 ms, and the worst window, the 2 ms supply loss, reads 9.11, 13.52 and 6.19 ms (extracted, ``signoff sim`` at revision ec3f974).
     - ``repower`` at every corner, with a figure for each window
   * - R25
     - With a 10 ms supply ramp at ff_hot the hold ends before the supply is within 1 % of its final value, and the settle post refused the run although the output settled.
     - medium
     - The ``startup_ramp`` testbench takes the ramp length as a parameter, and its post reports whether the hold engaged and the settling from the ramp's end instead of refusing. The 1 ms rows still refuse. Over 0.1, 1 and 10 ms at ss_cold and ff_hot the output settles 1.50 to 8.08 ms after the ramp's end, and the hold misses only the 10 ms ramp at ff_hot (extracted, ``make sweep-ramp`` at revision ec3f974).
     - ``make sweep-ramp``, ``tests/test_settle.py``
   * - R26
     - A model without an internal pole reads f3db 16 to 19 % low, because the filter's Q rests on the lag of the one-unit G3.
     - high
     - Each side of the model passes two mirror poles whose frequency follows the ``ib`` current, fitted for each position from the short-circuit transconductance from 1 to 400 Hz. Two equal poles fit that response within 1.3 % of Gm, and one pole misses it by 15 %. The model's f3db is within 0.10 % of the transistors' at every corner (``model`` testbench, ``signoff sim`` at revision 60dfbf5).
     - ``model``, ``model_f3db``
   * - R27
     - Gm is not proportional to the bias units, so a Gm scaled from one position misses the others by 4 to 27 %.
     - high
     - Gm is fitted at each position's own bias and follows a quadratic in the log of the ``ib`` current through those positions (2.74, 2.12 and 1.96 nS per unit at 1, 8.5 and 18 units at tt).
     - ``model``, ``model_f3db``, ``tests/test_modelfit.py``
   * - R28
     - With ideal units the model misses the bias attenuator's real ratios, which alone move f3db by 5.7 % at ss_cold.
     - high
     - The model filter keeps the ``bias.sp`` transistors. The block runs use each position's current read in the filter (G3 at 0.993, 0.926 and 1.064 units at tt, ss_cold and ff_hot), and the model's ``ib`` pin draws current like the OTA's two series lvt diodes.
     - ``model`` at ss_cold and ff_hot
   * - R29
     - A comparison with ideal capacitors, another deck or a model tuned on the filter would flatter the model.
     - medium
     - The model filter is ``lpf.sp`` with only the ``ota`` subcircuit swapped, run through the ``filter_ac`` and ``noise`` decks on both sides in the same run. Every parameter comes from block runs on the extracted OTA at that corner, including the output conductance and each input's admittance at 100 Hz. Nothing is fitted to the filter's response.
     - ``model``, ``model_noise``
   * - R30
     - A tanh model has no even order, so it would under-read THD, which the single-ended HD2 of the OTAs dominates.
     - medium
     - The model carries second- and fourth-order terms for drive on inp and on inn separately, a tanh compression, the output's knees and compliance, all fitted over ±250 mV, and the junction capacitance of each input well against its level. With a static compression ahead of fixed poles the model read ``thd_corner`` 34 % low at tt, so each side's mirror poles now follow that side's own current, as in weak inversion. The model's THD is within 10.4 % of the transistors' for ``thd``, ``thd_wide`` and ``thd_corner`` at every corner (model against extracted, ``make model-thd`` at revision ef9cb49).
     - ``make model-thd``, before any sweep on the model is quoted
   * - R31
     - ``make tt`` failed on a fresh clone, because the merged extraction did not exist.
     - low
     - ``tt`` and ``blocks`` build the extraction first.
     - a fresh clone of the revision with the change
   * - R32
     - The spread of f3db, passband gain and power beyond the three corners was not stated, and the one-unit G3 is the first to fail on a hotter die.
     - low
     - ``make sweep-temperature`` runs ``filter_ac`` and ``power`` from -20 to 85 °C at tt, ss_cold and ff_hot. f3db stays between 83.6 and 125.5 Hz, and power reaches 0.415 µW only at ff_hot and 85 °C (extracted, revision b765eed). The datasheet states each row's spread over the corners and the crossings.
     - ``make sweep-temperature``, the datasheet

Review of the model and the skew corners
----------------------------------------

The filter with the fitted model was read again at the crossings, over a grid of processes, supplies, temperatures and capacitor corners, and over 30 fixed mismatch seeds at each corner, with the two skew corners fs_cold and sf_hot added to the locked limits. The repair below changed the OTA, the bias attenuator, the precharge cell and the model, and the drawn OTA was redrawn. Figures marked extracted come from the filter with the drawn OTA in all four positions and schematic bias, precharge and buffer cells, and those marked schematic from the schematic OTA.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R33
     - THD read 5.97 % at fs, 70 °C and 0.855 V, where the pair ran in triode with 35 mV across it, and 1.34 % at ff, 70 °C and 0.855 V. Three causes were found on the way. The pair's source followed the lvt PMOS threshold, which moves 0.3 V between fs and sf, while its drain sat on the NMOS mirror diode. The fold diode and the ib diode of the one-unit OTA fell out of saturation at fs and 70 °C. And the PMOS hold switches leaked at fs and 70 °C, which alone put 4.3 % of THD and 0.4 dB of loss on V1 once the pair was repaired.
     - high
     - The common gate of the pair and the degeneration comes from a replica that hangs one pair V_SG below a denser copy of the NMOS mirror diode, so the pair keeps at least 20 mV over 4 U_T at every process, both supplies, 0 and 70 °C, G1's and G3's bias and either input over ±150 mV (extracted). The fold and ib diodes are long stacks that stay saturated, and the hold switches are NMOS, whose threshold moves 27 mV with process.
     - ``thd`` at five corners × 0, 27 and 70 °C; ``thd_supplies``; ``pair_vds``
   * - R34
     - f3db spanned 67.9 Hz (fs, 0 °C, high capacitance) to 149.8 Hz (sf, 27 °C, low capacitance), a ratio of 2.2 against the window's 2.0.
     - high
     - The skew came from four places, each removed at its source: the pair's squeeze (R33); the tail ratio, because the kit shifts a narrow device's threshold more than a wide one's at the skew corners, fixed by building the ib diode and the tail from one unit device; the bias attenuator, whose 2 µm and 36 µm sinks moved G1's units by 8 %, fixed by giving every attenuator device at least 20 µm of width; and the bulk factor at sf, which the replica gate partly evens out. f3db now spans 76.4 to 129.1 Hz over the five corners and three temperatures (extracted), and the error budget rebuilds the spread from the measured MIM, process and temperature factors.
     - ``f3db`` and ``gain_2hz`` at 0, 27 and 70 °C; ``make grid``; ``tests/test_budget.py``
   * - R35
     - Over 30 seeds f3db's sigma was 5.1 to 6.3 Hz, and 44 of 150 samples fell outside the window. The OTA's two 32 µm² ib diodes and its tail held 87 % of the f3db variance (``make sensitivity``).
     - high
     - The ib diode and tail are 960 µm² each, the NMOS mirrors and the fold keep their areas with longer devices, and the attenuator's G3 sink and reference diode are wider. The threshold sensitivity gives a sigma of 1.91 % for f3db, 0.090 dB for the passband gain and 0.0095 for Q (schematic, ``make sensitivity`` at tt). Every one of the 450 samples of ``f3db_mismatch`` and of ``gain_2hz_mismatch`` lies inside its window, at 73.9 to 133.4 Hz and -0.334 to +0.046 dB (extracted, CI run at revision 2a02a2e). ``q_mismatch`` is printed only and spans 0.667 to 0.817, so at sf_hot and 0 °C mismatch takes Q above the 0.78 that ``q_factor`` holds at the corners; a second-order response with a Q of 0.817 peaks by 0.28 dB (computed, since ``stability`` does not run over the seeds), against that row's limit of 1 dB.
     - ``f3db_mismatch``, ``gain_2hz_mismatch``, ``q_mismatch`` (stretch); ``make sensitivity``
   * - R36
     - ``repower`` read 20.48 ms at fs_cold.
     - medium
     - The larger ib node of G3 first made every start-up slower (28.4 ms at ss_cold). A sink of four more units, switched off at the release, now runs G3 at five units while the integrators are held, the attenuator devices are shorter, and the timer's current starts only once vcm is up. The slowest restart window at fs_cold is the 2 ms dip to 0.3 V, which settles in 16.7 ms (extracted, CI run at revision 2a02a2e), and the other windows settle sooner.
     - ``repower``, ``startup``, ``startup_offset``, ``startup_vcm_late`` at five corners
   * - R37
     - The model refused to fit at fs, 70 °C and 0.855 V, and ``model_gm`` read 3.36 nS at sf_hot, outside 1.85 to 3.0 nS.
     - medium
     - With the pair and fold repaired the output stays in saturation over the sweeps. The model now carries two distinct mirror poles and knees whose current and slope move with the bias, and it fits at every corner and every crossing. The ``model_gm`` window follows the rebuilt budget, 1.97 to 3.19 nS, no wider than before, and the measured 2.12 to 2.98 nS lie inside it (extracted).
     - ``model`` in ``make crossings``; ``model_gm`` and its fault at five corners
   * - R38
     - The input noise reads above 150 µVrms at fs, 0 °C, 0.855 V, where the limit does not apply.
     - low
     - The noise at every corner and crossing is printed and stated in the datasheet.
     - ``noise`` in ``make crossings``, the datasheet
   * - R39
     - THD had never run at the crossings.
     - medium
     - The crossings run the bench of every binding row, the mismatch rows among them, and ``make grid`` runs ``filter_ac`` and ``thd`` over 40 points.
     - ``doc/crossings.rst``
   * - R40
     - The model bench took its netlist reader from the junction bench.
     - low
     - The reader is ``analysis/netlist.py``, which both import.
     - the import graph, ``tests/test_netlist.py``
   * - R41
     - A standard-threshold pair, or a pair resized for fs alone, moves every corner alike and lifts the tail above the input well at sf.
     - high
     - The pair stays lvt and keeps its size. Only its gate moves, and the gate bottoms out at vss where the PMOS is slow, so the tail at sf stays where it was. ``input_junction`` runs at the five corners at 70 °C, and the well current at vcm − 150 mV is in the datasheet.
     - ``pair_vds``, ``input_junction`` at five corners
   * - R42
     - A corner spread of about 1.66 leaves about ±10 % for mismatch, so the budget needs f3db's sigma at 3.3 % or less.
     - high
     - The budget holds f3db's sigma under both 3.3 % and the room the measured spread leaves for three sigma at every point. The sensitivity table in the error budget names each device's share. sf's excess at 27 °C is the bulk factor of the pair, whose source sits highest there.
     - ``tests/test_budget.py``, ``make sensitivity``, ``f3db_mismatch``
   * - R43
     - No corner paired ff with the low supply, and the mismatch rows ran only at each corner's own temperature.
     - medium
     - ``thd_supplies`` and ``pair_vds`` run at both supplies and at 0 and 70 °C at each corner, and the mismatch rows at 0, 27 and 70 °C.
     - ``thd_supplies``, ``pair_vds``, the mismatch rows
   * - R44
     - Every start-up interval scales as 1/unit current, and a larger ib node makes G3's bias the slowest node, which the timer did not copy.
     - medium
     - Start-up was mended last, with the final unit and sizes. While held, G3 runs at five units, so its ib node, tail, gate replica and fold settle after the bias line and before the timer releases, at every corner (schematic start-up runs).
     - ``repower``, ``startup``, ``startup_offset``, ``startup_vcm_late`` at five corners

Review of the skew-corner repair, and the plan of the bands
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R45
     - Q read 0.787 at sf, 0 °C, 0.945 V with low R and C, and ``q_mismatch`` reached 0.817, while ``make grid`` printed no Q.
     - low
     - ``make grid`` prints Q beside f3db and THD, and the datasheet gives Q's spread over the grid and over the mismatch seeds.
     - ``make grid``, the datasheet's Q section
   * - R46
     - f0 does not follow the unit current, because Gm grows as about the 0.9 power of the current. A 5/12 unit for EEG would put sf_hot over 56 Hz, and a fivefold unit for EMG would put fs_cold under 350 Hz.
     - high
     - EEG lowers every unit to 6/17 of ECG's through eleven switched segments of the reference diode, set from the measured response. Within EEG, G1 and G2 run at 14, G3 at 1.29 and G4 at 8 of those units, for the pair's headroom at fs, 70 °C and for Q at the hot corners. EMG is not reached by current alone.
     - ``f3db_eeg``, ``f3db_emg`` and their mismatch rows
   * - R47
     - A fivefold EMG unit runs G1 and G2 at 90 units, far past the units at which their sinks keep 4 U_T, and ``pair_vds`` feeds ib from an ideal source, so it could not see it.
     - high
     - EMG switches out all of C1 and 6.4 pF of C2 and raises G3 to 4.6 and G4 to 21.1 units with source-switched sinks. G1 and G2 go to 24 units only, to hold the EMG offset, which the sinks carry with 2.6 mV to spare at sf, 0 °C, 0.855 V (``signoff sim`` of ``sink_vds`` at 59d6504 with every switched sink counted).
     - ``sink_vds`` in every pin setting, at both supplies and at 0 and 70 °C
   * - R48
     - ``ready`` cannot see a loss of the 0.9 V supply, so it stays high through a vdd dip with vddd up.
     - high
     - The precharge release is shifted up to vddd as the pin ``ok``, which a sensor on vddd clears while vdd is absent. The register's use of ``ok`` is built with the band-select logic.
     - ``ok_in_dips`` in ``repower``; the register's testbench and ``band_change`` come with the logic
   * - R49
     - With a plain inverter per pin, both pins high would give a unit between the EEG and ECG windows.
     - medium
     - The bias cell decodes eeg and not emg as EEG, emg and not eeg as EMG, and every other setting as ECG.
     - ``f3db_both_high`` at every corner
   * - R50
     - After a refused write of the reserved code, a write of the present band could leave err set or clear it.
     - low
     - Every write of a valid code clears err, and only a write of another band changes the pins and restarts the count.
     - not built yet: a directed case of the register's testbench, which comes with the band-select logic
