Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the specification, the plan and the locked limits. They worked concrete cases through it by hand and reported only faults that they could show. A second reading of the plan later added three cases (rows 11 to 13), and the first transistor-level cut and the review of its landing added rows 14 to 21. Each row gives the failing case, its severity, the fix and the test or run that covers it. The real-number model and the logic's flow, built last, added row 22.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A transmission gate of nfet_01v8_lvt with a standard pfet_01v8 passing 0.9 V at ss, -40 C and 1.62 V is nearly off (42 kOhm for 4/0.15 with 8/0.15). Top-plate, CMFB and mid-scale input switches stop conducting at ss_cold.
     - serious
     - Summing nodes sit at VREFN (0.5 V) behind pfet_01v8_lvt input pairs, and every switch uses pfet_01v8_lvt with L of at least 0.35 um.
     - ``switches`` bench (make target, every corner), ``dc_accuracy`` and ``settling`` rows at ss_cold.
   * - 2
     - OTA1 settling at ss_hot: with res_high_po 20% high the beta-multiplier gm falls to 0.50 mS and MIM is 11% high, so tau reaches 7 ns and 0.1% takes about 56 ns.
     - serious
     - OTA1 is sized at ss_hot with res and cap high (gm at least 0.75 mS, tail about 150 uA), and Cs2, Cff and Ci2 are halved to unload it.
     - ``settling`` row at every corner.
   * - 3
     - In the integrating phase the summing nodes, outputs and CMFB control nodes see only capacitors, so an AC operating point leaves OTA1 open loop and mismatch offset rails its output.
     - serious
     - Bench-only DC paths of 1 GOhm across Ci1 and Ci2 and from each CMFB control node to a source found by bisection, which puts the outputs at VCM where the switched-capacitor loop settles them. The poles lie three decades below 100 kHz, and a bench prints no figure when its operating point is off.
     - ``loop1``, ``loop2`` and ``psrr`` benches.
   * - 4
     - A start-up test against the run's own final current passes a bias that never starts, because leakage is its own final value.
     - serious
     - The reference is the current of a forced-start operating point at the same corner, with ramps of 1 us and 1 ms, and no value when it is never reached.
     - ``startup`` row, and the planted fault that removes the start-up device.
   * - 5
     - Counting, adding and rotating between the comparator decision and phi1 takes about 5.3 ns of sky130hd gates at the slow corner, which no transistor bench sees because d_cosim runs with zero delay.
     - serious
     - The logic registers only the raw comparator bits at phi1, and count, DAC bits and pointer follow during phi1 with 62 ns to spare. The comparators hold their decision, so no SR latch is needed.
     - ``flow_setup`` and ``flow_hold`` rows (``flow`` bench, OpenROAD on sky130hd at slow and fast corners with 5% derate). The raw bits arrive 117.5 ns plus the slowest decision of ``make decision`` (2.89 ns at ss_cold with 1 mV of overdrive) after phi1 rises, and the DAC bits must settle 62.5 ns after it.
   * - 6
     - CI time: 600 MOSFETs at about 35 us per MOSFET and timepoint give 6 to 10 s a cycle, so the tone run can pass a 30-minute bench limit.
     - serious
     - The two modulator benches may run 60 minutes, the cost of a cycle is recorded, SR latches are dropped and circuit faults aim at short benches.
     - CI log times, recorded in the README.
   * - 7
     - Model agreement on a plain 64-code mean: one code is 0.45% FS and the end terms of a second-order loop reach 0.89% FS, so two correct runs can differ by more than 0.5% FS.
     - serious
     - The model starts from the transistor run's integrator states at cycle 16, and both are compared on a triangular (sinc2) weighted mean of the same codes.
     - ``model_agreement`` row: ``modulator_dc`` runs the model from the transistor run's I1, Q and replayed pointer at cycle 16, with unit capacitances, thresholds and OTA gains from its own block runs.
   * - 8
     - At -3 dBFS the quantizer input can reach 1.138 FS against a 1.143 FS no-overload bound, so a 10 mV comparator offset sigma overloads the loop.
     - minor
     - Comparator offset sigma of at most 5 mV, and the model shows stability to 0.9 FS and recovery within 20 cycles.
     - ``comparator`` bench (``make comparator``): offset sigma of 4.7 mV for the outer comparator and 3.1 mV for the middle one over 30 samples at tt (schematic). The model carries each threshold from the block runs of its corner and sample. ``make overload`` runs the model with the block runs of each corner: stable to 0.9 FS, back in regulation within 5 cycles of a burst at 1.5 FS (model).
   * - 9
     - In phi1 the feedback factor of OTA1 rises to 0.86, so a 60 degree margin in phi2 leaves about 45 degrees in phi1 and OTA1 rings when Cs2 connects.
     - minor
     - ``loop1`` and ``loop2`` also print the phi1 margins, and ``settling`` prints the error of Cs2's sample at the end of phi1.
     - ``loop1``, ``loop2`` and ``settling`` benches.
   * - 10
     - The noise budget understated quantization noise (50 uVrms, not 45 uVrms) and OTA1 thermal noise sampled in phase 2.
     - minor
     - Budget corrected to 67 uVrms in total (75.5 dB), with OTA1 flicker bounded from ``.noise`` and marked as an estimate.
     - ``sndr`` row: the model draws kT/C of the DAC units and Cs2 and OTA1's thermal and flicker noise (sized from ``make noise``, an estimate) from a seeded generator. The noise budget of the datasheet stands beside the model's SNDR.
   * - 11
     - In the AC benches the 1 GOhm paths across Ci1 and Ci2 rest the OTA inputs at the output voltage (0.9 V) instead of 0.5 V. At ss_cold the PMOS pair and its tail then have 0.72 V of headroom instead of 1.12 V, so margin and PSRR are judged at the wrong operating point.
     - serious
     - A bench-only source of about 0.4 V in series with each 1 GOhm path, trimmed until the summing nodes rest at 0.5 V, and no figure unless the summing nodes lie within 50 mV of 0.5 V.
     - Rows ``loop1_input_level``, ``loop2_input_level`` and ``psrr_input_level`` of the project's configuration. The case held: a schematic loop1 run at ss_cold with the series sources at 0 V rested the inputs at 0.88 V, put the tail in triode (VSD 0.06 V against a VDSAT of 0.15 V), halved the tail current and raised the margins from 91.6 to 115.2 degrees (differential) and from 89.0 to 127.7 degrees (common mode). At tt the margins moved by about 2 degrees.
   * - 12
     - Settling, OTA1 phase margin and PSRR are binding on extracted layout, yet they run in a configuration of kind models on schematics. Routing on the summing node can take settling from 43 ns to 48 ns while the schematic row still passes.
     - serious
     - Once ota1 and dac are drawn they carry their layout in the sign-off configuration, so these benches and the modulator benches simulate the extracted netlists in the same run.
     - ``signoff/ludem.toml`` names the layouts of ota1 and dac, so ``settling``, ``loop1``, ``loop2``, ``psrr``, ``startup`` and both modulator benches simulate their extraction. ``signoff/ota1.toml`` and ``signoff/dac.toml`` judge each drawn block alone.
   * - 13
     - A -3 dBFS tone at 62.5 kHz puts the third and higher harmonics outside the 125 kHz band, so SNDR and SFDR can pass with distortion.
     - serious
     - The model's SNDR, SFDR and frozen-pointer runs use a coherent tone in bin 61 of 2^15 codes (about 14.9 kHz), so harmonics 2 to 8 fall in band.
     - ``sndr``, ``sfdr`` and ``ripple_spur`` rows and the ``frozen_pointer`` row of the ``logic`` bench.
   * - 14
     - The plan connected Cff from each side of the first integrator to the same side of the second. An unswitched capacitor into a virtual ground inverts, so the loop gain became (3 - 2z)/(z - 1)^2 and both NTF poles sat at z = 2.
     - serious
     - Cff is crossed (i1n to the positive summing node of OTA2, i1p to the negative one).
     - A short transient of int2_net alone (Q rose 0.299 V for 0.3 V expected) and every modulator run (``dc_accuracy``, ``tone_gain``).
   * - 15
     - The whole CI took 48 to 63 minutes on 8 cores and 284 core-minutes. A later machine may have 2 cores with the same 120 minutes, and the extracted netlists and the model still had to be added.
     - serious
     - The DAC unit drivers were halved (ten MOSFETs a unit), the AC benches hold their operating point without the 6 us transient, the tone deck steps at 2 ns like the DC runs, and the longest bench is listed first.
     - The CPU time of the whole ``.ci/run``, recorded in the README with the cost of one modulator cycle at each corner.
   * - 16
     - The worst of ten psrr samples had 5 dB of margin before layout, with the bias current moving 2.5% per 100 mV of VDDA, and extraction adds coupling to VDDA.
     - serious
     - Cascoded bias core with matched drain voltages, a cascode gate generator that follows VDDA, and a lower cascode gate for OTA1 so that its sources sit well inside saturation.
     - ``psrr`` row on the extracted ota1 and dac, every sample at least 65 dB.
   * - 17
     - OTA2's output common mode starts at 0.75 V and takes about 16 cycles to settle 22 mV below VCM, and an outer comparator's threshold moves 0.85 mV per mV of common-mode difference between its signal and reference pairs.
     - minor
     - The model carries Q's common mode and the thresholds it gives at each corner.
     - ``model`` bench: the comparator block run finds each threshold at Q's common mode from the OTA2 block run and at VCM, and the model takes both. Start-up is covered by the 16 settling cycles of ``dc_accuracy``.
   * - 18
     - OTA1's flicker noise in band is set by its NMOS folding sources more than by its input pair.
     - minor
     - OTA1's in-band noise is estimated from ``.noise`` at every corner before drawing, with the folding sources enlarged if the budget missed 74 dB.
     - ``make noise``. The estimate predicts at least 76 dB at every corner, so the sources kept their size.
   * - 19
     - loop1 broke OTA1's common-mode loop at an ideal 20 Ohm route resistor. LVS refuses ideal elements, and a capacitance-only extraction joins its two nets, so on the extracted OTA1 the probe would drive a floating node.
     - serious
     - cmfb and cmfbgate are separate ports of each OTA, drawn and labelled apart in the ota1 layout and joined at the top level.
     - ``loop1`` in ``signoff/ludem.toml`` and ``signoff/ota1.toml`` on the extracted ota1.
   * - 20
     - Once ota1 and the DAC are drawn, every bench simulates their extraction, so a fault planted in their schematics changes no figure.
     - serious
     - The layout fault is a patch to the ota1 layout script that LVS must catch, and the model-moving circuit fault goes into a cell that stays schematic.
     - ``[[fault]]`` of ``signoff/ota1.toml``, and ``cs2_doubled`` in ``signoff/ludem.toml``, which draws Cs2 in int2_net at twice its area and must fail the ``sndr`` row through the capacitor block run (63.8 to 67.2 dB at the four corners in CI run 6).
   * - 21
     - The ideal loop of the tone-fit test quantizes Q in steps of 2/7 FS (k = 1), while the circuit's thresholds lie every 1/7 FS (k = 2). A model copied from it would understate SNDR by about 4.6 dB at bin 61 of 2^15 codes.
     - minor
     - The model takes the circuit's thresholds.
     - ``sndr`` row: the model's comparators take the thresholds of the comparator block run.
   * - 22
     - Q's common mode settles 36 to 44 mV below VCM at every corner (the switched-capacitor CMFB of OTA2). The signal pairs of the comparators then run at a lower overdrive than their reference pairs, so every threshold but the middle one sits about 16% wide (405.5 mV against 342.9 mV for the outer ones at tt) and the quantizer gain is about 1.7 instead of 2.
     - minor
     - None. Every row holds with the wider thresholds, which the block runs measure and the model carries. With the block runs of CI run 6, the model with Q centred on VCM gives 76.1 dB at tt and 75.5 dB at ss_hot, against 75.7 and 73.0 dB with Q where it settles.
     - ``model`` bench (the comparator block run at Q's common mode) and the ``sndr`` row.
