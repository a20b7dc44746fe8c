# LUDEM datasheet

LUDEM is a second-order, single-loop switched-capacitor delta-sigma modulator with an 8-level flash quantizer and data weighted averaging (DWA) in its feedback DAC. It samples at 8 MHz with an oversampling ratio of 32, so the signal band is 125 kHz, and it gives one 3-bit code per cycle. It measures current and voltage for the telemetry of a power-management chip on SKY130 and sits beside a buck controller, so the first integrator runs from VDDA while every switch and the logic run from VDDD.

## Operation

The loop filter is a feed-forward structure. The first integrator samples the input on the fourteen DAC unit capacitors in phi1 and integrates the input less the DAC level into Ci1 in phi2. The second integrator samples the first integrator's output on Cs2 in phi1 and, in phi2, sums it with the first integrator's change through the unswitched Cff. Its output is the quantizer input, and seven StrongARM comparators compare it with ladder thresholds of j x 114.3 mV (j = -3 to 3) when phi2e falls. At the next rise of phi1 the logic registers the seven raw decisions, counts them, and drives the count as a window of contiguous DAC units starting at a rotating pointer.

    I1[n+1] = I1[n] + c1 (X[n] - Y[n])                      c1 = Cs/Ci1 = 0.5
    Q[n+1]  = Q[n] + a2 I1[n] + a1 (I1[n+1] - I1[n])         a1 = Cff/Ci2 = 2, a2 = Cs2/Ci2 = 1
    Y[n]    = (2 m[n] - 7) / 7 FS                           m = count of ones, 0 to 7

This gives NTF = (1 - z^-1)^2 and STF = 2 z^-1 - z^-2. Full scale (1 FS) is 0.8 V differential. Note that Cff is connected from each side of the first integrator to the opposite summing node of the second, because an unswitched capacitor into a virtual ground inverts.

The summing nodes of both integrators sit at VREFN (0.5 V) behind PMOS input pairs, so the switches that face them conduct well at 1.62 V and -40 C. Every other node sits near VCM (0.9 V).

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | input | 0.9 V common mode, 0.8 V differential peak at 1 FS, driven through 1 kOhm each |
| vrefp, vrefn, vcm | input | 1.3 V, 0.5 V and 0.9 V references |
| phi1, phi1e, phi2, phi2e | input | non-overlapping 8 MHz phases at VDDD level, with early copies for bottom-plate sampling |
| rst_n | input | reset, active low, asynchronous: asserted at once, released after the next rise of phi1, for both integrators and the logic (see Reset) |
| code0, code1, code2 | output | count of the registered decision (0 to 7), valid from phi1 to the next phi1 |
| rotate (logic) | input of `dwa` | pointer rotation (DWA) when high, pointer held at unit 0 when low; tied to VDDD inside `ludem`, and driven low only in the model's frozen-pointer run |
| vdda | supply | analog supply, 1.62 V to 1.98 V |
| vddd | supply | switching and logic supply, 1.62 V to 1.98 V |
| vss | supply | one ground |

## Clocking

The period starts at the rise of phi1. phi1 is high from 0 to 57 ns and phi2 from 62.5 to 119.5 ns, and phi1e and phi2e fall 2 ns before them. The `clocks` cell buffers the four phases, makes their complements and drives the comparators with the inverse of phi2e.

| Edge | Action |
|---|---|
| phi1 high | DAC units sample the input against VREFN, Cs2 samples the first integrator, CMFB refresh capacitors sit on the OTA outputs |
| phi1e falls, then phi1 | top plates open first, then the bottom plates |
| phi2 high | DAC units join their bottom plates, through their phase gates, to the reference that their bits selected, and their top plates to the first summing node. Cs2 transfers into the second, and the CMFB refresh capacitors sit on VCM and the bias (CMFB held) |
| phi2e falls | charge frozen on Ci1 and Ci2, comparators decide and hold until phi2e rises |
| phi1 rises | logic registers the raw decisions and advances the pointer by the count last applied, and the new bits select each unit's reference |

The logic is timed in the `flow` bench, which takes `rtl/dwa.sv` through the kit's stock OpenROAD flow on sky130hd (`flow/config.mk`, `flow/dwa.sdc`) and times the routed design at each corner alone with a 5% derate. phi1 is the clock at 125 ns. The raw bits arrive 117.5 ns plus the comparator decision after phi1 rises, between 118.4 and 120.5 ns (see the comparators below), and the DAC bits and code must settle before phi2 rises at 62.5 ns, each DAC bit with 0.5 pF of unit drivers. The logic's rst_n is hold_b, the synchronised reset of the clocks cell. It asserts asynchronously, so only its release is timed, by the registers' recovery and removal checks, with the release taken 3.5 to 8.0 ns after phi1 rises (the `reset_release` bench gives 3.9 to 7.6 ns after phi1 crosses half supply at the pin, rounded outward by the 0.4 ns by which the logic's phi1 follows the pin).

| Corner | Liberty | Setup slack (ns) | Hold slack (ns) |
|---|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | 4.063 | 1.455 |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | 4.435 | 0.474 |

The slacks are those of CI run 15. The release of rst_n has a removal slack of 2.496 ns at slow and 3.232 ns at fast and a recovery slack of 117.2 ns and 117.1 ns (the flow's timing reports of the same run). The worst setup path runs from rotate to the pointer register at the slow corner, within the 4.5 ns between the raw bits' latest arrival and the next rise of phi1. The kit has no view at 125 C, and at 1.60 V its -40 C cells are slower than its 100 C ones.

## Reset

rst_n is the only asynchronous input. The `clocks` cell synchronises it with a flip-flop that is clocked by the rise of phi1 and cleared by rst_n, and that flip-flop's output (hold and its complement hold_b) is the one reset of the modulator: it holds both integrators through the `reset` cells, stops phi2 and phi2e, and resets the logic.

| Event | Response |
|---|---|
| rst_n falls, in any phase | hold rises within about 1 ns. phi2 and phi2e stop, each OTA's outputs are held at VCM, its summing nodes at VREFN and its CMFB control node at its reference (vbn for OTA1, the replica for OTA2), and the logic is reset |
| while reset is held | code reads 3, and the DAC bits select units 0 to 2 with the pointer at unit 0. phi1 goes on, so the units still sample the input, but no charge reaches a held node. The comparators go on deciding on the held Q, and the logic ignores them |
| rst_n rises | nothing until the next rise of phi1 |
| the first rise of phi1 that finds rst_n high (the release edge) | hold falls 3.9 to 7.6 ns later and releases the integrators and the logic together. The logic is still in reset at this edge |
| the phi2 that follows | the DAC feeds back the count of 3 (-1/7 FS) on units 0 to 2, whatever the instant of the release |
| the next rise of phi1 | the logic registers the first decision and the pointer moves to unit 3 |

A pulse of rst_n of any length therefore resets the integrators and the logic together and ends at a rise of phi1. The sense capacitors hold exactly the charge of the settled loop while reset is held, so the loop starts from empty integrators with exact CMFB charges. The release of hold is delayed on purpose by an RC of res_high_po and MIM (assertion is not), so that the logic's flip-flops leave reset well past their removal time after the release edge and long before the next one. A release of rst_n within a few picoseconds of the rise of phi1 can leave the flip-flop undecided. It resolves within the 57 ns of phi1, long before phi2, and hold then falls after that edge or after the next.

Every modulator bench takes its operating point with rst_n low and releases it 100 ns into cycle 0 (inside phi2), so the release edge begins cycle 1 and cycle 1's phi2 is the first integration, with no initial condition and no bench-only path on the product's nodes. After a start from 0 V supplies, reset must be released once the bias has started (the startup row, within 1.53 us of the start of a 1 us ramp at ss_cold).

`make powerup` ramps the supplies, references, VCM and a 0.5 FS input from 0 V in 1 us and releases rst_n 0.655 us after the ramp, 30 ns into cycle 13 (inside phi1), so the release edge begins cycle 14. The loop regulates (both integrators' common modes within 5 mV of their final level and Q inside the quantizer's range) 7, 1, 6 and 8 cycles after the release edge at tt, ss_hot, ss_cold and ff_cold, and the mean of the 64 codes after 16 settling cycles is 0.5 FS exactly except at ss_cold (0.50446 FS). These runs were made outside CI on the tree of CI run 13, before int2_net was drawn at a quarter of its area, and not again since. They took 40 core-minutes for the four corners while other simulations shared the machine.

The project rows `release_count` and `release_excursion` run the `reset_release` bench at every corner: the whole modulator from the reset state at +0.9 FS for 24 cycles, with rst_n released 30 ns into cycle 1 (inside phi1) and 100 ns into it (inside phi2). The DAC count of the first phi2 after the release must be 3 or 4, and I1's largest differential excursion in the 16 cycles after the release at most 0.5 V. Difference equations with c1 = 0.52 give about 0.43 V after a middle level and 0.76 V after -1 FS, which is beyond OTA1's swing. Both instants give the same waveform, because both are released at the rise of phi1 that begins cycle 2.

| Release of reset, +0.9 FS (`reset_release`, CI run 15) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| count in the first phi2 after the release, at 30 / 100 ns | 3 / 3 | 3 / 3 | 3 / 3 | 3 / 3 |
| I1's largest excursion in the 16 cycles after the release (V) | 0.462 | 0.457 | 0.463 | 0.471 |
| hold released after phi1 rises at the pin (ns) | 5.07 to 5.08 | 6.54 | 7.49 | 3.88 to 3.89 |
| I1 when released (mV) | 0.16 | 0.14 | 0.12 | 0.14 |
| Q's largest excursion in the same cycles (V) | 1.65 | 1.40 | 1.59 | 1.84 |

On the circuit before the synchroniser, the same bench at tt released the integrators 0.75 ns after rst_n rose inside phi1, the first phi2 fed back a count of 0 (-1 FS), and I1 reached 0.83 V (`signoff sim` of the bench on that tree, schematic clocks).

`make reset` records longer runs at the four corners (`benches/reset_recovery.sp` with `benches/reset_recovery.py`, OTA1 and the DAC extracted, outside CI, on the tree of CI run 13, before int2_net was drawn at a quarter of its area, and not run again since). Reset is released 30 ns and 100 ns into cycle 1 at +0.9 and -0.9 FS, and the loop counts as regulating from the first cycle after which Q at the end of phi2 stays within the range that it spans over the last 12 cycles of the run, widened by one threshold step (114.3 mV). Both release instants gave the same figures to within 0.03 ns and 0.01 mV, so one column serves both.

| Release of reset (`make reset`) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| hold released after phi1 rises (ns) | 5.08 | 6.53 | 7.57 | 3.89 |
| first count, and the unit it starts at | 3, 0 | 3, 0 | 3, 0 | 3, 0 |
| cycles until the loop regulates, +0.9 / -0.9 FS | 19 / 15 | 18 / 12 | 19 / 15 | 18 / 13 |
| I1's largest excursion over the 38 cycles after the release, +0.9 / -0.9 FS (V) | 0.537 / 0.491 | 0.464 / 0.352 | 0.524 / 0.478 | 0.473 / 0.415 |

At tt and ss_cold the largest excursion of the longer run falls outside the 16 cycles of the row. It is a transient of about 2 ns at the start of phi2 in the cycle where the loop leaves code 7 (cycle 21 at tt, 19 cycles after the release), when the units join the summing node. At +0.9 FS the loop holds code 7 for 18 cycles after the release, while I1 ramps down from its first step of 0.43 V and Q rises to OTA2's limit (1.4 to 1.9 V differential), so the recovery takes 18 or 19 cycles where the difference equations without that limit give 12 to 14.

The same target then pulses rst_n low for 20 ns while the loop runs at +0.9 FS, 10 ns into cycle 40 (inside phi1) and 80 ns into it (inside phi2), after a release 100 ns into cycle 1.

| 20 ns pulse of rst_n (`make reset`), inside phi1 / inside phi2 | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| hold asserted after rst_n falls (ns) | 0.83 / 0.90 | 1.12 / 1.22 | 1.27 / 1.38 | 0.64 / 0.70 |
| release edge, and hold released after it (ns) | cycle 41, 5.09 / 5.07 | cycle 41, 6.52 / 6.48 | cycle 41, 7.56 / 7.51 | cycle 41, 3.87 / 3.88 |
| I1 at the release (mV) | 0.16 / -1.30 | -0.82 / -9.88 | -0.81 / -16.8 | 0.14 / -0.09 |
| first count, and the unit it starts at | 3, 0 / 3, 0 | 3, 0 / 3, 0 | 3, 0 / 3, 0 | 3, 0 / 3, 0 |
| cycles until the loop regulates | 19 / 19 | 15 / 16 | 19 / 18 | 18 / 18 |

Every pulse reset the logic (the count of 3 on units 0 to 2, from a pointer that was elsewhere) and held the integrators until the next rise of phi1. A pulse inside phi2 holds them for only about 50 ns, and at ss_cold I1 is then 16.8 mV short of empty when it is released. The `reset` cells' summing-node switches are of minimum size, so emptying Ci1 takes tens of nanoseconds at the slow corners. rst_n must therefore be held low for at least one cycle (125 ns) for the integrators to start from within 1 mV of empty, while a shorter pulse still resets the logic and releases both together.


## Blocks

| Cell | Contents | View in the sign-off |
|---|---|---|
| ota1 | folded-cascode OTA, pfet_01v8_lvt input pair, NMOS folding sources driven by switched-capacitor CMFB, with the sensed node (cmfb) and the folding source gates (cmfbgate) as separate ports joined at the top level | extracted layout |
| ota2 | the same topology at 100 uA of tail current, with its own PMOS and NMOS cascode gates and a 1/8-scale replica half-cell that gives its CMFB reference | schematic |
| bias | cascoded beta multiplier on res_high_po with start-up, vbp, vbn and vbnc, and OTA1's PMOS cascode gate (vbpc1), taken 0.28 V below an inner gate (vbpc2) | schematic |
| dac | fourteen 200 fF cap_mim_m3_1 units, each with its own input gate, VREFP and VREFN select gates, phase gate and bit inverter, and the top-plate switches of the first integrator | extracted layout |
| int1_caps | Ci1 = 2.8 pF a side, fourteen 200 fF units | schematic |
| int2_net | Cs2 = 32 fF with its switches, Cff = 64 fF crossed, Ci2 = 32 fF, small so that Cff draws little charge from the first integrator while OTA2 restores its summing node | schematic |
| comparator | StrongARM with signal and reference input pairs, 0.1 pF input filters (12 kOhm on the signal inputs, 1.2 kOhm on the reference inputs), kick-back cancellation, no SR latch | schematic |
| reset | transmission gates that hold an OTA's outputs at VCM, its summing nodes at VREFN and its CMFB control node at its reference while reset is held, one for each integrator | schematic |
| ladder | 28 res_high_po units between VREFP and VREFN, and a res_high_po from each tap to its comparators that brings every tap to 10.8 kOhm | schematic |
| clocks | phase buffers, complements, the comparator clock, and the reset synchroniser, whose output holds the integrators, stops phi2 and phi2e and resets the logic | schematic |
| dwa (logic) | raw-bit register, ones count, pointer modulo 7 (held at unit 0 when rotate is low) and window, in SystemVerilog through d_cosim | Icarus |

Every transmission gate pairs nfet_01v8_lvt with pfet_01v8_lvt (PMOS L of at least 0.35 um). A DAC unit selects its reference with its bit during phi1 and joins it to the bottom plate through its phase gate in phi2. The bit changes only early in phi1, so the brief overlap of the two select gates when it changes has settled long before any sampling edge.

OTA2's PMOS cascode gate sits a resistor drop below VDDA, so its sources keep at least 150 mV of saturation margin at ss_hot, and its own NMOS cascode gate lets Q swing 0.23 V below VCM a side. Its refresh capacitors hold VCM against the gate voltage of a replica half-cell whose folding source is diode-connected through its cascode, so Q's common mode settles on VCM. The replica's devices are at least 7 um wide, in the same model bin as the OTA's own. Every ladder tap reaches its comparators through 10.8 kOhm and every signal input through OTA2 and 12 kOhm, so the kick-back of a decision settles alike on both sides of each comparator.

The bias core cascodes both PMOS from one gate, with vbp taken below the second cascode, and cascodes ncore2, so the drain voltages of each matched pair are equal and the current moves about 0.4% per 100 mV of VDDA. The PMOS cascode gates are generated by a cascoded mirror of the core, so they keep a fixed drop below VDDA.

## Real-number model

`model/ludem.sv` (module `ludem_model`) is a real-number SystemVerilog model of the modulator for the chip's simulations. It instantiates the same `rtl/dwa.sv` as the transistor-level runs and follows the loop phase by phase. When phi1e falls the units hold the input and Cs2 holds I1. When phi2e falls each side's charge is balanced on Ci1 with the summing node at the output over the OTA gain, the step is settled by a slew-limited start and a first-order tail over the time that phi2e was high, and the gain falls with the output level (to half at the OTA's swing) until the output stops at its limit, where the gain has fallen to a tenth. The second integrator follows its clocked block run: the settled Q obeys Q[n] = (1 - leak) Q[n-1] + a2 I1[n-1] + a1 (I1[n] - I1[n-1]) + c, and the comparators decide on Q short of that step by the measured unsettled share. The logic registers the decisions at the next rise of phi1. The model's rst_n is the reset pin, and `model/reset_synchroniser.sv` stands for the synchroniser of the clocks cell: it asserts the reset as soon as rst_n falls and releases it just after the next rise of phi1 with rst_n high, so the logic is still in reset at that edge. While the reset is held both integrators sit at 0, phi2 integrates nothing and the logic reads a count of 3 with the pointer at unit 0, so the first phi2 after a release feeds back the middle level of units 0 to 2. The model's testbench releases rst_n 100 ns into cycle 0, as the transistor-level benches do, so cycles 0 and 1 read code 3, the first integration is in cycle 1 and cycle 2 carries the first registered decision. It runs in Icarus Verilog 13 (`iverilog -g2012`), and one record of 2^15 cycles takes about 4 s of one core without noise and 8 to 9 s with it.

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | input, real | input voltages (V), sampled when phi1e falls |
| vdda | input, real | analog supply (V), whose deviation from `vdda_nominal_v` reaches the first integrator through `vdda_coupling_v_per_v` |
| phi1, phi1e, phi2, phi2e | input | the four phases |
| rst_n | input | reset pin, active low, synchronised to phi1 inside the model |
| rotate | input | 1 for DWA, 0 to hold the pointer at unit 0 |
| code[2:0] | output | registered count, as on the transistor-level circuit |
| i1_v, q_v | output, real | differential outputs of both integrators at the end of phi2 (V) |

| Parameter group | Names | Source in the `model` bench |
|---|---|---|
| DAC units | `unit_p0_f` to `unit_n6_f` (F) | capacitor block run, each unit under the run's mismatch seed |
| integrator capacitors | `integrator1_*_f`, `sample2_*_f`, `feedforward_*_f`, `integrator2_*_f` (F) | capacitor block run |
| first integrator | `ota1_gain`, `ota1_tau_s`, `ota1_slew_v_per_s`, `ota1_swing_v`, `ota1_limit_v` | OTA1 (extracted) block run in the integrating phase |
| second integrator | `integrator2_sample_v_per_v` (a2), `integrator2_feedforward_v_per_v` (a1), `integrator2_leak_per_cycle`, `integrator2_offset_v`, `integrator2_unsettled_share`, `ota2_limit_v` | clocked run of int2_net and OTA2 with the seven comparators on their ladder for 30 cycles, driven by OTA1's own step response, fitted on Q at the end of phi1 and as the comparators read it; OTA2's limit from its AC block run |
| comparators | `threshold0_v` to `threshold6_v` at VCM, `threshold_cm_gain0_v_per_v` to `6`, `q_cm_v` | comparator block run at Q's common mode from the OTA2 run and at VCM |
| supply | `vdda_coupling_v_per_v` | AC run of OTA1 with the bias cell at 100 kHz, referred by Cs/Ci1 of the same run |
| noise | `ota1_thermal_inband_v`, `ota1_flicker_inband_v`, `temperature_k`, `noise_on`, `seed` | `.noise` of OTA1 in its integrating-phase feedback with its loads at the corner and sample (an estimate), summed over OTA1's own devices, kT/C from the capacitances |

kT/C noise of the DAC units (both phases) and of Cs2 and OTA1's thermal and flicker noise come from one seeded Gaussian generator. Flicker noise is the sum of six first-order processes, one a decade, scaled to the in-band figure of the noise block run. The model leaves out comparator noise and hysteresis.

`model/run.py` writes the parameters from a `blocks.json`, compiles and runs the model with a stimulus testbench, and reads the record of code, I1 and Q. A run can follow a transistor-level run in two ways. For the agreement row the raw bits of its first cycles are forced so that the pointer takes the same path, and I1 and the settled Q are loaded at the start cycle. For the replay rows every cycle starts again from the transistors' raw bits, I1 and settled Q of the cycle before, and the model's next code, I1 and Q are kept, all 64 cycles in one Icarus run. `model/spectrum.py` measures the codes with a four-term Blackman-Harris window: SNDR over bins 1 to 512 of 2^15 (125 kHz) without the DC and tone lobes, SFDR as the largest other lobe in band, and the power near any frequency in dBFS.

## Layout

OTA1 and the DAC are drawn by the klayout.db scripts `layout/ota1.py` and `layout/dac.py` (`make layout`), checked by the sign-off with the kit's KLayout deck, Magic's rules and netgen, and simulated from Magic's extraction (capacitance only) in every bench of `signoff/ludem.toml`. The pictures are drawn by `layout/plot.py` (`make plots`).

OTA1 is drawn from a table of device sizes by `layout/ota1.py`, and both scripts take their layers, contacts, via arrays, rows, rings, MIM units and labels from `layout/drawing.py`, so positions follow from device sizes and pitches. The input pair is a cross-quad in two rows, and the lower row is the upper one turned through 180 degrees with its buses and ties. Two m4 tracks between the rows join the gates and leave side by side on the left edge. Every other row holds its n-side device left of the axis and its p-side device right of it, with the folding sources as interleaved pairs, so the block is its own mirror image with the two sides exchanged. A grounded p+ ring surrounds the input well, every supply strap, lane and ring joint has a 2 x 2 via array, and the CMFB clock lines run above a grounded line with the bias lines below it.

| Extracted net (`signoff extract signoff/ota1.toml ota1`) | Before the redraw | Now |
|---|---|---|
| inp, inn | 29.30, 26.18 fF | 27.47, 27.45 fF |
| outp, outn | 47.41, 48.77 fF | 41.54, 41.70 fF |
| vbn to p1 | 4.10 fF | 0.16 fF |

`tests/test_layout.py` extracts OTA1 and holds inp and inn within 0.3 fF and outp and outn within 1 fF. With the redrawn quad, PSRR at 100 kHz at tt without mismatch is 109.9 dB with OTA1 and the DAC extracted, against 81.6 dB before and 119.07 dB from the schematics (`signoff sim signoff/ludem.toml psrr --corner tt --samples 0`, with and without `--schematic`, before OTA2 and the reset were changed).

The DAC places its fourteen units in the middle row of a 16 x 3 array whose other 34 positions are dummy units on vss, with each positive unit beside its negative twin (up0, un0, up1, un1 and so on). Each unit's switches and bit inverter sit in a tile above its column, and the phase columns lie left of the top-plate switches, so the summing pads leave on m4 to the right edge without crossing a clock wire, behind a grounded m2 strip. The top-plate buses run on met4 over a grounded met3 shield, one above and one below the unit row, with equal lengths to the reset and share gates, and only the bottom-plate wires cross them, at right angles under the shield. Magic's extraction adds about 8.5 fF of fringe from each unit's top plate to its own bottom plate, which raises c1 to about 0.52 (the fitted c1 of `make offsets`).

The sign-off does not run the kit's density or antenna rules on the drawn blocks, so their DRC figures (zero errors in the KLayout deck and in Magic) exclude them. Neither block carries the kit's fill-obstruction layers: drawn over the input quad they made Magic's extraction drop most of the coupling under them (inp fell from 27.48 to 11.20 fF with no conductor moved), so every bench would simulate a lighter summing node than the silicon has. Fill, its obstruction and the density rules are left to the chip's assembly.

![ota1 layout](ota1_layout.png) ![dac layout](dac_layout.png)

## Results

Every figure in this section comes from CI run 15 recorded in the README (`signoff run` on `signoff/ludem.toml`, `signoff/ota1.toml` and `signoff/dac.toml`), unless the text names another run. In the transistor-level benches OTA1 and the DAC were simulated from their extracted layouts and the other blocks from their schematics with estimated wire loads. The model's rows take their parameters from block runs of the same configuration, so their OTA1 and DAC figures come from the extraction too. Every modulator run starts from the reset state.

| Row | Limit | Worst (where) | Source |
|---|---|---|---|
| sndr: -3 dBFS tone at bin 61 of 2^15 codes, every noise source on | at least 70 dB | 76.15 dB (ss_hot) | model |
| sfdr: the same tone, ten mismatch samples | at least 76 dBc | 85.21 dBc (tt sample 7) | model |
| settling: first integrator to 0.1% after a full-scale DAC step | at most 45 ns | 41.5 ns (ss_hot) | transistors, extracted ota1 and dac |
| phase_margin: OTA1 differential, integrating phase | at least 60 deg | 88.7 deg (ff_cold) | transistors, extracted ota1 and dac |
| psrr: VDDA to I1 at 100 kHz, input-referred, ten mismatch samples | at least 55 dB | 68.5 dB (tt sample 5) | transistors, extracted ota1 and dac |
| dc_accuracy: mean of 64 codes at -0.5, 0 and +0.5 FS | at most 2 %FS | 0.45 %FS (ss_hot and ff_cold, +-0.5 FS) | transistors, extracted ota1 and dac |
| power: VDDA plus VDDD with the tone | at most 2.5 mW | 1.135 mW (tt) | transistors, extracted ota1 and dac |
| tone_gain: fitted amplitude of a -3 dBFS tone at 62.5 kHz | at most 2 %FS | 0.34 %FS (tt) | transistors, extracted ota1 and dac |
| cm_margin1: OTA1 common mode | at least 60 deg | 88.1 deg (ff_cold) | transistors, extracted ota1 and dac |
| phase_margin2: OTA2 differential | at least 60 deg | 96.4 deg (ff_cold) | transistors, extracted ota1 and dac |
| cm_margin2: OTA2 common mode | at least 60 deg | 95.7 deg (ff_cold) | transistors, extracted ota1 and dac |
| startup: bias within 5% after the supplies ramp | at most 10 us | 1.25 us (ss_cold) | transistors, schematic bias |
| model_agreement: sinc2-weighted mean code, model against transistors | at most 0.5 %FS | 0.22 %FS (ff_cold, +-0.5 FS) | model and transistors |
| logic_reset: outputs unknown after reset | 0 | 0 | Icarus |
| logic_bench: use counts, code, contiguous selection, both pointer modes, releases of reset in every phase | 0 failures | 0 | Icarus, logic and model |
| frozen_pointer: SFDR lost with the pointer held, seven units at 0.5% sigma | at least 6 dB | 16.69 dB | model |
| flow_routing: detailed-route violations | 0 | 0 | OpenROAD, sky130hd |
| flow_setup: worst setup slack, slow and fast, 5% derate | at least 0 ns | 4.063 ns (slow) | OpenROAD, sky130hd |
| flow_hold: worst hold and removal slack, slow and fast, 5% derate | at least 0 ns | 0.474 ns (fast) | OpenROAD, sky130hd |
| sndr_stretch (gates nothing) | at least 74 dB | 76.15 dB (ss_hot), met | model |
| ripple_spur (gates nothing): 50 mV of VDDA ripple at 100 kHz, above the floor | at most -80 dBFS | -91.13 dBFS (tt sample 2) | model |
| q_common_mode (project): Q's common mode against VCM | within 5 mV | 2.29 mV (ss_cold) | schematic ota2 and comparators |
| power_target (project) | at most 1.2 mW | 1.135 mW (tt) | transistors, extracted ota1 and dac |
| release_count (project): DAC count in the first phi2 after a release 30 or 100 ns into a cycle, +0.9 FS | 3 or 4 | 3 | transistors, extracted ota1 and dac |
| release_excursion (project): I1's largest excursion in the 16 cycles after that release | at most 0.5 V | 0.471 V (ff_cold) | transistors, extracted ota1 and dac |
| model_replay (project): next codes of 64 one-cycle replays that match | at least 48 | 56 (ff_cold, +0.5 FS) | model and transistors |
| model_replay_i1 (project): I1 after each replayed cycle, rms | at most 2 mV | 0.79 mV (ff_cold, -0.5 FS) | model and transistors |
| model_replay_q (project): settled Q after each replayed cycle, rms | at most 5 mV | 3.83 mV (ss_hot, +0.5 FS) | model and transistors |
| ota1 phase_margin, OTA1 alone drawn | at least 60 deg | 88.4 deg (ff_cold) | extracted ota1 |
| dac settling, the DAC alone drawn | at most 45 ns | 40.8 ns (ss_hot) | extracted dac |

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| SNDR at -3 dBFS (dB, model) | 76.57 | 76.15 | 76.59 | 76.45 |
| SFDR at -3 dBFS (dBc, model) | 88.97 | 87.94 | 87.61 | 86.31 |
| a1, a2 of the second integrator (clocked block run) | 1.923, 0.970 | 1.879, 0.962 | 1.921, 0.973 | 1.953, 0.979 |
| Q's leak a cycle, and its step still unsettled when the comparators decide (%) | 0.67, 9.2 | 0.88, 14.5 | 0.61, 9.6 | 0.43, 5.1 |
| Q's common mode against VCM (mV) | 1.05 | -0.25 | 2.29 | 0.73 |
| OTA2 DC gain, time constant (ns) | 441, 11.70 | 328, 15.28 | 484, 12.40 | 521, 8.72 |
| OTA1 in-band noise, thermal sampled / flicker (uVrms, `.noise` estimate) | 19.04 / 13.36 | 20.85 / 13.16 | 16.31 / 13.22 | 17.64 / 12.85 |
| model agreement, worst of -0.5, 0, +0.5 FS (%FS) | 0.11 | 0.08 | 0.11 | 0.22 |
| replayed codes that match, worst of the three inputs (of 64) | 59 | 64 | 62 | 56 |
| DC accuracy, worst of -0.5, 0, +0.5 FS (%FS) | 0.00 | 0.45 | 0.00 | 0.45 |
| first integrator settling to 0.1% (ns) | 31.3 | 41.5 | 39.8 | 23.1 |
| OTA1 phase margin, differential / common mode (deg) | 89.8 / 88.9 | 91.9 / 90.5 | 91.9 / 90.0 | 88.7 / 88.1 |
| OTA2 phase margin, differential / common mode (deg) | 96.5 / 96.3 | 96.9 / 96.9 | 97.5 / 97.5 | 96.4 / 95.7 |
| bias start-up after the supply ramp (us) | 1.11 | 1.20 | 1.25 | 1.01 |
| OTA1 phase margin, `signoff/ota1.toml` (deg) | 89.5 | 91.6 | 91.7 | 88.4 |
| settling, `signoff/dac.toml` (ns) | 30.8 | 40.8 | 39.2 | 22.7 |

The settling row runs `benches/settling.sp`. The first integrator with the DAC is loaded by the second integrator as the modulator wires it (int2_net, OTA2 with its CMFB and reset cell, and the seven comparators on the ladder on Q), with the modulator's wire estimates, and the clocks cell releases reset in cycle 0. The DAC bits are driven low, high, high, low from cycle 1, so I1 steps by about 0.42 V in each phi2 while Q stays within OTA2's range. In cycles 3 to 6 phi2 and phi2e stay high 80 ns longer, and the settled value is I1 where phi2e starts to fall, after it has stayed within a tenth of the band for 20 ns. The figure is the longest time, over those four steps, from phi2's crossing of half supply at the pin to I1's last exit from 0.1% of the step around its settled value.

The model's SNDR lies within 0.3 dB of the noise budget of `make noise` at every corner (see Noise), above it at tt and ss_hot and below it at ss_cold and ff_cold. The block run's OTA1 thermal noise differs from that of `make noise` by up to 3.3%, because the two testbenches differ. The model meets the specification's 74 dB stretch row at every corner. At ss_hot Q is still 14.5% short of its step when the comparators decide, which the model carries. With the second integrator taken from capacitances and a 1 Hz gain and Q 36 to 44 mV below VCM, the model of CI run 6 gave 72.96 dB at ss_hot.

The sfdr and ripple_spur rows are judged on ten mismatch samples at tt, each with its own draw of the fourteen units, the comparator offsets, Q's common mode and the supply coupling in the block runs. SFDR ranges from 85.21 to 89.36 dBc. The ripple spur is the power in the ripple's bins less that of a ripple-free record with the same seed and stimulus. Where the spur does not stand above that floor the larger of the two records is printed as a bound. In CI run 15 the spur stood above the floor in samples 2, 7 and 10 (-91.13, -94.31 and -93.58 dBFS against floors of -95.52, -97.63 and -94.33 dBFS), and the other seven figures (-98.20 to -93.76 dBFS) are bounds below the quantization floor. Under mismatch Q's common mode is not held by a row: in the same ten samples it lay between -0.90 and +6.66 mV of VCM, because it follows the mismatch between OTA2 and its replica, and samples 1 and 4 exceed the 5 mV of the q_common_mode row. A larger replica would narrow that spread.

The plots below are drawn by `doc/plot_model.py` (`make plots`) from the tt block runs of CI run 15, with every noise source on and the generator's seed at 1, as in the sndr row. SNDR grows with the input to 76.57 dB at -3 dBFS, 77.23 dB at -2 dBFS and 77.70 dB at -1 dBFS, so the loop has not overloaded there.

![model spectrum at tt](model_spectrum.png)

![model SNDR against input level](model_levels.png)

`make overload` runs the model bench's block runs at the four corners and then, at each, DC inputs of 0.1 to 0.9 FS of both signs for 2000 cycles and bursts of +1.5 and -1.5 FS for 64 cycles. A DC input counts as stable when the mean code tracks it within 0.5% FS and I1 stays inside OTA1's swing. After a burst the loop counts as back in regulation once I1 and Q stay within 1.2 times their largest magnitudes over the stable DC inputs and every mean of 16 codes lies within 1/7 FS of the input. Every corner was stable to 0.9 FS, and regulation returned within 4 cycles at tt, ss_cold and ff_cold and within 3 at ss_hot (model, `make overload` on the tree of CI run 11, before the reset synchroniser, and not run again since).

The agreement row replays each transistor-level DC run in the model. The model starts at cycle 16 from the transistor run's I1 and settled Q at the end of the previous cycle, with the DWA pointer replayed by forcing the raw bits of cycles 2 to 16 to the thermometer of the recorded codes (the logic is in reset at the edges of cycles 0 and 1). Its unit capacitances, thresholds and OTA gains come from block runs in the same run folder, while settling, noise and supply coupling are ideal. Both records are compared on a triangular (sinc2) weighted mean of the same 64 codes (cycles 16 to 79).

The sinc2 mean of any stable second-order loop equals its input to O(1/N^2), so the agreement row cannot tell a wrong model from a right one. The replay rows can. In each of the 64 cycles the model that the sndr row uses (noise off, every block run of the same command) starts from the transistors' raw bits, I1 and settled Q of the cycle before, and its next code, I1 and Q are compared with the transistors'. `tests/test_replay_cases.py` applies four wrong models to two recorded runs of the circuit with int2_net at its present size (`tests/cases/record_replay.py`, ss_hot at +0.5 FS and tt at 0 FS), and every case but one fails the replay limits:

| Replayed model | ss_hot, +0.5 FS: codes, I1, Q (mV rms) | tt, 0 FS: codes, I1, Q (mV rms) |
|---|---|---|
| as built | 64, 0.45, 3.83 | 64, 0.18, 1.72 |
| one unit 1.5 times too large | 38, 25.6, 41.3 | 48, 29.7, 51.9 |
| every threshold doubled | 3, 0.45, 3.83 | 64, 0.18, 1.72 (listed miss) |
| Cs2 doubled | 52, 0.45, 32.3 | 64, 0.18, 35.3 |
| c1 halved | 39, 32.4, 49.5 | 48, 29.5, 50.4 |

At 0 FS the loop toggles between codes 3 and 4 on the middle threshold, which sits near 0 V, so doubling every threshold changes no decision there. That case stays in the tests as an expected failure.

At tt the -3 dBFS tone at 62.5 kHz is fitted within 0.34 %FS of its input amplitude, and the supply power is 1.135 mW (limit 2.5 mW, design target 1.2 mW), against 1.72 mW before OTA2 was halved and the comparator filters lightened. Part of the fitted gain is the signal transfer function itself, 2z^-1 - z^-2, which is 0.24% high at that frequency. The tone deck steps at 2 ns like the DC runs. Two `signoff sim` runs of the deck at tt on one earlier state of the circuit (before OTA2's cascode gate was returned to its first level), one at 0.2 ns and one at 2 ns, gave 0.357 and 0.359 %FS and 1.807 mW in both, so neither row needs the finer step.

The rejection from VDDA to the first integrator at 100 kHz, referred to the input, is 70.9, 78.4, 92.5, 82.6, 68.5, 77.1, 74.3, 76.9, 85.3, 76.8 dB in the ten mismatch samples at tt (limit 55 dB, design target 65 dB). Without mismatch it is 109.94 dB with OTA1 and the DAC extracted and 119.07 dB from the schematics (`signoff sim signoff/ludem.toml psrr --corner tt --samples 0`, with and without `--schematic`, on the tree of CI run 11). The curves below are AC sweeps of CI run 15 (samples 5, 1 and 9, at 68.5, 70.9 and 85.3 dB), with the gain from the references measured in each.

![psrr against frequency](psrr.png)

![dc transfer](dc_transfer.png)

The DC transfer plot adds six inputs at tt from `make transfer` (the same bench, outside CI, on the tree of CI run 11 before the reset synchroniser, and not run again since) to the twelve runs of the dc_accuracy row in CI run 11. At -0.9, -0.75, -0.25, 0.25, 0.75 and 0.9 FS the mean of 64 codes lies 0.27, 0, 0.45, 0.45, 0 and 0.27 %FS from the input, the model agrees within 0.16, 0.19, 0.08, 0.05, 0.19 and 0.19 %FS, and the replay matches 60 to 63 of 64 codes.

| Drawn block | Size (um) | Area (um2) | MOSFETs extracted (schematic) | Wiring capacitance (fF) |
|---|---|---|---|---|
| ota1 | 52.68 x 154.4 | 8133.5 | 60 (27) | 608.2 |
| dac | 251.8 x 51.94 | 13078.5 | 148 (148) | 1130.7 |

The extracted OTA1 holds one device for each finger and each tied-off dummy, which the simulation carries and LVS merges or drops. Areas are those of CI runs 11 and 13. Wiring capacitance and device counts come from `signoff extract` of each block on the submitted layouts.

## Noise

ngspice has no periodic noise analysis, so every figure in this section is an estimate from `.noise` of the circuit in its integrating phase, with the operating point of the AC benches. `make noise` (`benches/noise.sp` with `benches/noise_budget.py`) runs it at the four corners, with OTA1 and the DAC extracted, and sums only the noise of OTA1's own devices. The differential noise at the first summing nodes when phi2e falls is what the charge on Ci1 keeps, so it is the noise referred to the modulator input. OTA1's thermal noise is integrated from 244 Hz to 10 GHz and sampled once a cycle, which keeps 1/32 of it in band, and its flicker noise is integrated from 244 Hz (the first bin of a 2^15-code record) to 125 kHz. The other terms follow from the circuit values: kT/C of the DAC units (1.4 pF a side at its nominal value, in both phases), kT/C of Cs2 shaped to first order, the ladder taps sampled through the comparator input filters and shaped to second order, and the quantization noise of the ideal loop. The signal is the -3 dBFS tone, 0.40 Vrms differential.

| In-band noise (uVrms) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| quantization | 50.3 | 50.3 | 50.3 | 50.3 |
| kT/C of the DAC units | 19.2 | 22.2 | 17.0 | 17.0 |
| kT/C of Cs2 | 14.4 | 16.6 | 12.7 | 12.7 |
| OTA1 thermal, sampled | 19.0 | 21.6 | 16.4 | 17.2 |
| OTA1 flicker | 13.4 | 13.2 | 13.2 | 12.9 |
| ladder | 0.4 | 0.5 | 0.4 | 0.4 |
| total | 60.4 | 62.7 | 58.5 | 58.6 |
| predicted SNDR at -3 dBFS (dB) | 76.4 | 76.1 | 76.7 | 76.7 |

The prediction leaves out distortion, incomplete settling and the quantizer gain, which the model carries (see Results). It cleared the specification's 74 dB stretch row at every corner, so OTA1 was drawn with its folding sources at their first size. The table comes from `make noise` on the circuits as submitted, with int2_net at a quarter of its first area. The smaller Cs2 doubles its kT/C term, and the lighter load on OTA1 widens its noise bandwidth, which raises its sampled thermal noise by about 4%. The model no longer takes it: the `model` bench runs the same `.noise` of OTA1 as a block run at every corner and sample, and its figures for CI run 15 are in the corner table of Results.

## Offset before trim

`make offsets` runs the whole modulator at 0 FS for five fixed-seed mismatch samples at tt, with OTA1 and the DAC extracted (on the tree of CI run 11, before the reset synchroniser, outside CI, and not run again since). A plain 64-code mean cannot resolve a few millivolts, because one code moves it by 0.45 %FS. Each sample's offset is therefore taken from the same 64 cycles by a least-squares fit of the first integrator's change from cycle to cycle (read 1.5 ns before phi2e falls) against the fed-back level, which gives both c1 and the input that the loop integrated.

| Sample | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| plain 64-code mean (%FS) | 0 | -0.446 | 0.446 | 0 | -0.446 |
| fitted c1 | 0.5183 | 0.5181 | 0.5185 | 0.5185 | 0.5184 |
| untrimmed offset (mV, input-referred) | 0.75 | -4.53 | 0.45 | -2.86 | -0.75 |
| untrimmed offset (%FS) | 0.094 | -0.566 | 0.056 | -0.358 | -0.093 |

The offsets have both signs, with a mean of -1.39 mV and a spread of 2.26 mV (one sigma over the five samples). Before the repairs the same five samples gave -0.30 to -2.63 mV, so the repairs moved the offset of the loop, mostly in samples 2 and 4. Which change moved it was not run.

## Switches

The on-resistance of the transmission gates, the worst over each gate's signal range at 10 uA, comes from `make switches` (one run at each corner, schematic, on the tree of CI run 6; no switch has changed since, and the reset cell's gates are not in this table). A DAC reference path is a select gate in series with the unit's phase gate.

| Switch | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| DAC input (Ohm) | 632 | 1023 | 2029 | 378 |
| DAC VREFP path (Ohm) | 1668 | 2094 | 1750 | 1227 |
| DAC VREFN path (Ohm) | 1182 | 2317 | 1693 | 684 |
| top plate to VREFN (Ohm) | 145 | 305 | 185 | 83 |
| top plate to summing node (Ohm) | 78 | 173 | 109 | 43 |
| Cs2 sample (Ohm) | 2034 | 3273 | 6675 | 901 |
| OTA CMFB refresh (Ohm) | 8833 | 14837 | 23127 | 5131 |

## Comparators and OTA2

OTA2 runs at 100 uA of tail current and loads each output with seven comparator input filters of 0.1 pF. Its time constant in the integrating phase is 11.7 ns at tt and 15.3 ns at ss_hot, and Q is 5.1% (ff_cold) to 14.5% (ss_hot) short of its step when the comparators decide (the `model` bench's OTA2 and clocked int2_net block runs in CI run 15). Both are longer than with int2_net at four times its area (9.1 and 12.1 ns, 4.6% to 8.7% in CI run 11), because OTA2's own input capacitance now takes a larger share of its feedback network. Q goes on settling through phi1, and the model decides on Q as the comparators read it.

The comparator bench (`make comparator`, 30 fixed-seed mismatch samples at tt, schematic, on the submitted comparator and ladder cells) finds each threshold by a binary search over decisions. The outer comparator's offset has a mean of -3.7 mV and a sigma of 3.8 mV (range -9.6 to 3.9 mV), and the middle one's a sigma of 2.5 mV, against 5 mV. Before each ladder tap was given the same source resistance as the signal inputs, the outer threshold sat 14.7 mV high on average and 30.1 mV high at ss_cold with low passives, because the kick-back of a decision settled at different rates on the signal side (OTA2's outputs) and the reference side (the ladder taps).

`make decision` runs the seven comparators on the ladder behind the `clocks` cell at each corner (schematic) and times the raw bits from the fall of phi2e at the pin, with Q 1 mV above the middle threshold. The middle comparator then decides with 1 mV of overdrive, and the three below it with 115 to 344 mV.

| Decision after phi2e falls (ns) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| middle comparator, 1 mV overdrive | 1.67 | 2.35 | 2.98 | 1.17 |

The earliest decision of any comparator at any corner is 0.91 ns. The logic's flow takes the slowest, rounded outward to 3.0 ns, as the latest arrival of the raw bits and 0.9 ns as the earliest. These are `make decision` runs on the comparator and ladder cells as submitted and the clocks cell of CI run 11. With the reset synchroniser in the clocks cell the bench gave 2.98 ns again at ss_cold (`signoff sim signoff/ludem.toml decision --corner ss_cold`), and the other corners were not run again.

The threshold block run of the `model` bench finds all seven thresholds at once, with Q's common mode from the clocked OTA2 block run and each signal input driven through OTA2's closed-loop output resistance. With Q centred on VCM the outer thresholds sit 351.0 to 360.5 mV from the middle one at the four corners (342.9 mV nominal) and the next ones 235.2 to 244.2 mV (228.6 mV nominal), so the quantizer gain is close to 2. In the first stage, with Q 36 to 44 mV below VCM, the outer thresholds sat at 405.5 mV at tt and the quantizer gain was about 1.7.

The crossings of the specified ranges (slow and cold with low passives, fast and hot at low supply, fast and hot with low passives, fast and cold with high passives, and each supply low against the other high) are recorded in `doc/crossings.md`. Every row with a limit holds there too.
