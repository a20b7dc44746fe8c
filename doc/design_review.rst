Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the specification, the plan and the locked limits. They worked concrete cases through it by hand and reported only faults that they could show. A second reading of the plan later added three cases (rows 11 to 13), and the first transistor-level cut and the review of its landing added rows 14 to 21. Each row gives the failing case, its severity, the fix and the test or run that covers it. The real-number model and the logic's flow, built last, added row 22. A review of the signed-off design, which read the netlists, the layouts with their extraction and the model and reran parts of them, gave row 22 its fix and added rows 23 to 36. A review of the repaired design, which reran the modulator at tt with the release of reset moved, added row 37, and the settling bench, rebuilt with the second integrator as its load, added row 38.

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
     - OTA2's PMOS sources sat in triode at every corner (Vds - Vdsat of -46 to -79 mV in phi2), because vbpc2 was only 0.75 V below VDDA. The CMFB pulled the folding-source gates 35 to 39 mV below vbn, so Q's common mode settled that far below VCM (0.856 V at ss_hot), every threshold but the middle one sat about 16% wide and OTA2's gain was 83.5 at ss_hot.
     - serious
     - OTA2 makes its own PMOS and NMOS cascode gates, with every device at least 106 mV in saturation at ss_hot, and takes its CMFB reference from a 1/8-scale replica half-cell in place of vbn. A 1/16-scale replica fell below the kit's 7 um model bin and left Q 55 mV low.
     - Project row ``q_common_mode`` (Q within 5 mV of VCM in the clocked OTA2 block run of the ``model`` bench, every corner): -0.13 to 2.44 mV in CI run 11, where the ``sndr`` row gave 76.57 dB at ss_hot.
   * - 23
     - The model derived the second integrator's a1 and a2 from capacitances and a 1 Hz gain (0.906 and 1.861 at ss_hot), while one-cycle fits of the transistor records gave about 1.03 and 1.79, so the worst-corner SNDR rested on a modelling error.
     - serious
     - A clocked block run of int2_net with OTA2 and the seven comparators on their ladder, driven by OTA1's own step response, fits a1, a2 and Q's leak on Q at the end of phi1 and the share of each step still unsettled when the comparators decide. The model keeps the settled Q and decides on the read value. Fitting on the read value alone mixed the two and missed Q by 6.6 mV rms in a replay.
     - ``sndr`` row (76.13 to 77.11 dB in CI run 11, with a1 = 1.921 to 1.977 and a2 = 0.971 to 0.989), and the project rows ``model_replay``, ``model_replay_i1`` and ``model_replay_q``. The fit has its own tests (known answer, a factor of 2, a swapped sign, a late cycle, short and garbled records).
   * - 24
     - model_agreement compares sinc2-weighted means, which equal the input to O(1/N^2) for any stable second-order loop, so a model with one unit 1.5 times too large, every threshold doubled, Cs2 doubled or c1 halved stays within 0.14 %FS of the transistors.
     - serious
     - Every ``modulator_dc`` run also replays each of its 64 cycles in the model that the ``sndr`` row uses (noise off, every block run of the same command), started from the transistors' raw bits, I1 and settled Q of the cycle before, and compares the next code, I1 and Q.
     - Project rows ``model_replay`` (at least 48 of 64 codes), ``model_replay_i1`` (at most 2 mV rms) and ``model_replay_q`` (at most 5 mV rms): at worst 60 codes, 0.80 mV and 3.16 mV in CI run 11. ``tests/test_replay_cases.py`` applies the four perturbations to two recorded runs and each must fail those limits. Doubling every threshold changes no decision at 0 FS, where only the middle threshold decides, so that case stays as a listed miss.
   * - 25
     - OTA1's noise in the model was a typed table equal to ``make noise``, and CI ran no noise bench, so a change to OTA1 never reached the ``sndr`` row.
     - serious
     - ``.noise`` of OTA1 in its integrating-phase feedback with its loads is a block run of the ``model`` bench at every corner and sample (KLU off), summing only OTA1's own devices. The table is deleted.
     - ``sndr`` row, and ``tests/test_noise_budget.py`` for the sums.
   * - 26
     - The top level held an ``.ic`` line and the modulator rig gave each CMFB control node a 1 GOhm path, so no bench showed that the product starts by itself. From 0 V supplies with neither, the loop regulated only after 28 to 33 cycles. Tying the control nodes alone would leave the outputs free to rail and the sense capacitors about 0.5 V in error.
     - serious
     - While rst_n is low, the ``reset`` cell holds each OTA's outputs at VCM, its summing nodes at VREFN and its CMFB control node at its reference, and the clocks cell stops phi2 and phi2e, so no DAC charge reaches a held node and reset ends at a rise of phi1. The ``.ic`` and the start paths are gone, and every modulator run's operating point is the reset state.
     - ``dc_accuracy``, ``tone_gain`` and the model rows of ``modulator_dc``, all started from the reset state (0.45 %FS at worst in CI run 11). ``make powerup`` starts the whole modulator from 0 V supplies at the four corners: the loop regulated 3 to 11 cycles after the release of reset and the mean of 64 codes lay within 0.45 %FS of 0.5 FS.
   * - 27
     - OTA1's input quad was not point-symmetric (inp 29.30 fF against inn 26.18 fF extracted), so PSRR at tt without mismatch was 81.6 dB extracted against 119.1 dB from the schematics.
     - serious
     - The lower input row is the upper one turned through 180 degrees with its buses and ties, two m4 tracks join the gates and leave side by side, and every other row is mirrored with the sides exchanged.
     - ``tests/test_layout.py`` extracts OTA1 and holds inp and inn within 0.3 fF and outp and outn within 1 fF (27.47 and 27.45 fF, 41.54 and 41.70 fF). PSRR at tt without mismatch is 109.94 dB extracted (119.07 dB on the schematics).
   * - 28
     - The DAC's summing pads reached OTA1 only across clock wires, and no netlist carried a wire load on sum1p and sum1n.
     - serious
     - The DAC's phase columns lie left of its switches, so its summing pads leave on m4 to the right edge behind a grounded strip without crossing a clock wire. The top level carries 1.3 fF on each of sum1p and sum1n (13 um at 0.1 fF/um from the floorplan).
     - ``settling`` and ``psrr`` rows on the extracted DAC. The first integrator drawn as one cell is still to come.
   * - 29
     - One via1 carried 160 uA of OTA1's folding current (55% of the kit's per-via limit at 90 C), no ring guarded the input pair's well beside a buck, vbn coupled 4.1 fF to p1, and the README did not say that density and antenna rules are not run.
     - minor
     - 2 x 2 via arrays on every strap, lane and ring joint, a grounded p+ ring round the input well, bias lines below a grounded line with the clock lines above it (vbn to p1 now 0.16 fF). The kit's fill-obstruction layers are not drawn, because Magic's extraction dropped most of the coupling under them (inp from 27.48 to 11.20 fF with no conductor moved).
     - DRC and LVS of ota1 and dac. The README names the density and antenna rules as not run, and the missing fill obstruction with its reason.
   * - 30
     - OTA2 drew 535 uA of the 1.72 mW at tt to drive the comparators' 0.3 pF input filters.
     - minor
     - OTA2 at 100 uA of tail current with every current source halved and the input pair kept, and comparator input filters of 12 kOhm and 0.1 pF, kept after 30 mismatch samples at tt (outer offset sigma 3.8 mV). The bias branches were left as they are.
     - ``power`` row and the project row ``power_target`` (at most 1.2 mW at tt): 1.135 mW in CI run 11.
   * - 31
     - The ripple spur figure was partly the quantization floor: with the coupling set to zero the same bins read -94.9 to -96.3 dBFS.
     - minor
     - A ripple-free record with the same seed and stimulus is subtracted in the same bins, and a spur that does not stand above that floor is printed as a bound, the larger of the two records.
     - ``ripple_spur`` (stretch) with ``ripple_floor_dbfs`` and ``ripple_above_floor`` beside it, and ``tests/test_spectrum.py``.
   * - 32
     - The outer comparator's offset reached 30.1 mV at ss, -40 C with low passives, and it depended on the source resistance of its inputs (21.3 mV from 1 Ohm, 1.1 mV from 8.2 kOhm), because the signal side came from OTA2 and the reference side from ladder taps.
     - serious
     - Every ladder tap reaches its comparators through its own resistor, so each tap shows 10.8 kOhm, and the reference inputs add 1.2 kOhm against 12 kOhm on the signal inputs. Both are res_high_po, so the match holds over the resistor corners.
     - ``make comparator`` (outer offset -3.7 mV mean, 3.8 mV sigma over 30 samples at tt) and the comparator crossings of ``make crossings`` (-6.1 to 5.5 mV).
   * - 33
     - No test reached ``model_start``, ``model_gap`` or ``mean_code_error``: a copy that read I1 and Q, or the codes, one cycle late still passed every test.
     - serious
     - Tests on a synthetic transistor record made by the model itself.
     - ``tests/test_replay.py``: the replay reproduces the model run's codes exactly and a start one cycle off fails, and ``mean_code_error`` gets a known mean, a swapped sign and short or garbled records that must fail.
   * - 34
     - The layout scripts held their positions as typed numbers and each carried its own layers and contacts, so changing a pitch or a column count broke LVS and OTA2 could not be drawn from the OTA script.
     - minor
     - ``layout/drawing.py`` holds layers, contacts, via arrays with the kit's enclosures, rows, rings, MIM units and labels for both scripts, positions follow from sizes and pitches, and the OTA script draws from a table of sizes.
     - DRC and LVS of both blocks, which also passed with another lane pitch, row gap and clearance in OTA1 and with the DAC at a 14 um pitch.
   * - 35
     - The repairs add a clocked block run to every model run and every block run to every DC run, on top of CI runs that already took 153 to 195 core-minutes.
     - serious
     - The clocked int2_net run is OTA2, int2_net and the comparators for 30 cycles, not the modulator, and the 64 replays run in one Icarus call. OTA2 at half current and lighter filters cost nothing in CPU.
     - The CPU of the whole ``.ci/run``, recorded in the README with the CPU of each new bench part: 113.4 core-minutes and 19 min 36 s for CI run 11.
   * - 36
     - Q's common mode is held within 5 mV of VCM at the corners, but it follows the mismatch between OTA2 and its 1/8-scale replica. In the ten tt samples of CI run 11 it lay between -0.69 and +6.81 mV, so two samples leave the comparators' 5 mV budget.
     - minor
     - None yet. A replica of larger area (its PMOS source sets most of the spread) would narrow it at some power. The outer thresholds, which the model takes from each sample's block runs, moved with it and every sample kept its SFDR above 86 dBc.
     - Printed by the ``model`` bench in every sample as ``q_cm_error_mv``. The project row ``q_common_mode`` holds the corners only.
   * - 37
     - The integrators and the logic left reset at different edges. The ``clocks`` cell sampled rst_n with a latch transparent while phi1 was high, but the logic was cleared by the raw rst_n to zero bits, so a release inside phi1 freed the integrators at once while the logic still held its reset value, and the first phi2 fed back -1 FS on top of the input (at 0.5 FS and tt, I1 596 mV and Q 1273 mV against 142 and 312 mV for a release inside phi2). A short rst_n pulse that missed phi1 cleared the pointer and bits in the middle of phi2 while the integrators were never held.
     - serious
     - One reset domain: a flip-flop in ``clocks`` clocked by the rise of phi1 with rst_n as its clear asserts hold at once and releases it a few nanoseconds after the first rise of phi1 that finds rst_n high. hold holds both integrators, stops phi2 and phi2e and resets the logic, whose bits reset to a count of 3 from unit 0, so the first phi2 after any release feeds back -1/7 FS.
     - Project rows ``release_count`` and ``release_excursion`` (``reset_release`` bench, +0.9 FS, release 30 and 100 ns into a cycle, every corner). The same bench on the previous circuit gave a release 0.75 ns after the pin, no phi1 edge, DAC count 0 and I1 at 0.83 V. ``make reset`` records both instants at +-0.9 FS and 20 ns pulses inside phi1 and phi2, and the logic bench releases reset in every phase through a model of the synchroniser.
   * - 38
     - Cff's recovery through OTA2, slowed by the comparator load, left I1 outside 0.1% for up to 68 ns.
     - serious
     - int2_net at a quarter of its area.
     - ``settling`` row, with the modulator's second integrator.
