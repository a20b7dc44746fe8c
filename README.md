# LUDEM

LUDEM is a second-order, 3-bit switched-capacitor delta-sigma modulator for SKY130 with data weighted averaging (DWA) in its feedback DAC. It converts the current and voltage telemetry of a power-management chip that sits beside a buck controller. It samples a 1.6 Vpp differential input at 8 MHz with an oversampling ratio of 32, so the signal band is 125 kHz, and it gives one 3-bit code per cycle. The analog blocks run from VDDA and every switch and the logic from VDDD, to keep the buck controller's supply noise away from the first integrator.

Every analog block is a hand-written SPICE subcircuit on the kit's devices, and the DWA logic is SystemVerilog that acts during the transistor-level run through ngspice's d_cosim. The first OTA with its common-mode feedback and the fourteen DAC units with their switches are drawn by klayout.db scripts, checked with Magic and netgen, and simulated from their extraction in every bench. A real-number SystemVerilog model of the loop, which runs the same logic and takes its parameters from simulations of each block at every corner, gives the SNDR and SFDR of 2^15-code records. The datasheet is in `doc/datasheet.md`.

    vinp, vinn            phi1 phi1e phi2 phi2e                                 rst_n
        |                         |                                               |
        v                      clocks ---------------- every switch               |
    +--------------+    +----------------+    +-----------------+    +----------------+    +-----------+
    | dac          |--->| ota1, Ci1      |--->| int2_net:       |--->| ota2, Ci2      |--->| 7 compar- |
    | 7 + 7 units, |    | folded cascode |    | Cs2 and crossed |    | folded cascode |    | ators on  |
    | own switches |    | SC-CMFB        |    | Cff             |    | SC-CMFB        |    | ladder    |
    +--------------+    +----------------+    +-----------------+    +----------------+    +-----------+
        ^                       ^                                        ^                    |
        |                      bias (cascoded beta multiplier) ----------+                    v
        +--------------------------- b0..b6 (window from the pointer) ------------------ dwa logic --> code[2:0]

## Results

The figures below come from CI run 15 recorded under Cost, which ran `signoff run` on `signoff/ludem.toml` at the corners tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C), and on `signoff/ota1.toml` and `signoff/dac.toml` at the same corners. OTA1 and the DAC were simulated from their extracted layouts in every bench, and the other blocks from their schematics with estimated wire loads. The model's rows take their parameters from block runs of the same configuration at each corner and sample. Every modulator run starts from the reset state, with no initial condition and no bench-only path on the product's nodes.

| Row | Limit | Worst (where) | Range | Source |
|---|---|---|---|---|
| sndr: -3 dBFS tone at bin 61 of 2^15 codes | at least 70 dB | 76.15 dB (ss_hot) | 76.15 to 76.59 dB | model |
| sfdr: the same tone, ten mismatch samples at tt | at least 76 dBc | 85.21 dBc (tt sample 7) | 85.21 to 89.36 dBc | model |
| model_agreement: sinc2-weighted mean code against the transistors | at most 0.5 %FS | 0.22 %FS (ff_cold, +-0.5 FS) | 0 to 0.22 %FS | model and transistors |
| dc_accuracy: mean of 64 codes against the DC input (-0.5, 0, +0.5 FS) | at most 2 %FS | 0.45 %FS (ss_hot and ff_cold, +-0.5 FS) | 0.00 to 0.45 %FS | extracted ota1 and dac |
| tone_gain: fitted amplitude of the -3 dBFS tone against the input | at most 2 %FS | 0.34 %FS (tt) | tt only | extracted ota1 and dac |
| power: VDDA plus VDDD with the tone | at most 2.5 mW | 1.135 mW (tt) | tt only | extracted ota1 and dac |
| settling: first integrator to 0.1% after a full-scale DAC step | at most 45 ns | 41.5 ns (ss_hot) | 23.1 to 41.5 ns | extracted ota1 and dac |
| phase_margin: OTA1 differential, integrating phase | at least 60 deg | 88.7 deg (ff_cold) | 88.7 to 91.9 deg | extracted ota1 and dac |
| cm_margin1: OTA1 common mode | at least 60 deg | 88.1 deg (ff_cold) | 88.1 to 90.5 deg | extracted ota1 and dac |
| phase_margin2: OTA2 differential | at least 60 deg | 96.4 deg (ff_cold) | 96.4 to 97.5 deg | extracted ota1 and dac |
| cm_margin2: OTA2 common mode | at least 60 deg | 95.7 deg (ff_cold) | 95.7 to 97.5 deg | extracted ota1 and dac |
| psrr: VDDA to the first integrator at 100 kHz, 10 mismatch samples at tt | at least 55 dB | 68.5 dB (tt sample 5) | 68.5 to 92.5 dB | extracted ota1 and dac |
| startup: bias within 5% after the supplies ramp | at most 10 us | 1.25 us (ss_cold) | 1.01 to 1.25 us | schematic bias, extracted ota1 as load |
| logic_reset: unknown outputs after reset | 0 | 0 | | Icarus |
| logic_bench: use counts, contiguity and code, logic alone with releases of reset in every phase, and around the model | 0 failures | 0 | | Icarus |
| frozen_pointer: SFDR lost with the pointer held, seven units at 0.5% sigma | at least 6 dB | 16.69 dB | | model |
| flow_routing: detailed-route violations | 0 | 0 | | OpenROAD, sky130hd |
| flow_setup: worst setup slack at slow and fast, 5% derate | at least 0 ns | 4.063 ns | | OpenROAD, sky130hd |
| flow_hold: worst hold and removal slack at slow and fast, 5% derate | at least 0 ns | 0.474 ns | | OpenROAD, sky130hd |
| sndr_stretch (stretch, gates nothing) | at least 74 dB | 76.15 dB (ss_hot), met | 76.15 to 76.59 dB | model |
| ripple_spur (stretch): 50 mV of VDDA ripple at 100 kHz, above the floor | at most -80 dBFS | -91.13 dBFS (tt sample 2) | -98.20 to -91.13 dBFS | model |
| q_common_mode (project): Q's common mode against VCM | within 5 mV | 2.29 mV (ss_cold) | -0.25 to 2.29 mV | schematic ota2, comparators |
| power_target (project): VDDA plus VDDD with the tone | at most 1.2 mW | 1.135 mW (tt) | tt only | extracted ota1 and dac |
| release_count (project): DAC count in the first phi2 after reset is released 30 or 100 ns into a cycle, +0.9 FS | 3 or 4 | 3 | 3 at every corner and instant | extracted ota1 and dac |
| release_excursion (project): I1's largest excursion in the 16 cycles after that release | at most 0.5 V | 0.471 V (ff_cold) | 0.457 to 0.471 V | extracted ota1 and dac |
| model_replay (project): next codes of 64 one-cycle replays that match | at least 48 | 56 (ff_cold, +0.5 FS) | 56 to 64 | model and transistors |
| model_replay_i1 (project): I1 after each replayed cycle, rms | at most 2 mV | 0.79 mV (ff_cold, -0.5 FS) | 0.17 to 0.79 mV | model and transistors |
| model_replay_q (project): settled Q after each replayed cycle, rms | at most 5 mV | 3.83 mV (ss_hot, +0.5 FS) | 1.00 to 3.83 mV | model and transistors |
| ota1 phase_margin, OTA1 alone drawn | at least 60 deg | 88.4 deg (ff_cold) | 88.4 to 91.7 deg | extracted ota1 |
| dac settling, the DAC alone drawn | at most 45 ns | 40.8 ns (ss_hot) | 22.7 to 40.8 ns | extracted dac |

Every configuration ends SIGNOFF PASS and the pending list is empty. Both drawn blocks have zero DRC errors in the kit's KLayout deck and in Magic, and match their schematics in netgen. The sign-off does not run the kit's density or antenna rules on the drawn blocks, so those DRC figures exclude them. Neither block carries the kit's fill-obstruction layers, because Magic's extraction dropped most of the coupling under them (OTA1's inp from 27.48 to 11.20 fF with no conductor moved), so fill, its obstruction and the density rules are left to the chip's assembly. OTA1 covers 8133.5 um2 and the DAC 13078 um2. OTA1's extracted inputs differ by 0.02 fF and its outputs by 0.16 fF (`tests/test_layout.py`), and PSRR at 100 kHz at tt without mismatch is 109.94 dB with OTA1 and the DAC extracted and 119.07 dB from the schematics (`signoff sim signoff/ludem.toml psrr --corner tt --samples 0`, with and without `--schematic`, on the tree of CI run 11, before the reset synchroniser).

The four planted faults were each caught by CI run 15: the bias start-up device removed (fails `startup`), Cs2 drawn at twice its area in int2_net (fails `sndr` at every corner through the clocked block run of the second integrator, 46.22 to 47.08 dB), the DWA pointer wrapping modulo 8 (fails `logic_bench`), and the folding-source buses drawn only between their lanes in the OTA1 layout script, which leaves the outer pair of each folding source without a via (fails LVS). The AC benches also print the level of the OTA summing nodes, which must lie within 50 mV of 0.5 V so that margins and PSRR are judged at the operating point (0.4997 to 0.5002 V).

rst_n is synchronised in the `clocks` cell by a flip-flop clocked by the rise of phi1 and cleared by rst_n, whose output is the one reset of the integrators and the logic. It asserts within 0.6 to 1.4 ns of the fall of rst_n in any phase, and releases 3.9 to 7.6 ns after the first rise of phi1 that finds rst_n high (the release edge), so a pulse of any length resets both or neither. While reset is held the codes read 3 and the DAC bits select units 0 to 2, and the first phi2 after the release edge feeds back that count of 3, so a release inside phi1 no longer feeds back -1 FS on top of the input. On the circuit before the synchroniser the `reset_release` bench at tt released the integrators 0.75 ns after rst_n rose inside phi1, with a first count of 0 and I1 at 0.83 V. `make reset` (outside CI, on the tree of CI run 13, before int2_net was drawn at a quarter of its area, and not run again since) gives 18 or 19 cycles at +0.9 FS and 12 to 15 cycles at -0.9 FS from the release edge until Q stays within its steady range, whichever the release instant. A 20 ns pulse of rst_n inside phi1 or phi2 while the loop runs resets the logic to a count of 3 from unit 0 and holds the integrators until the next rise of phi1. A pulse inside phi2 holds them for only about 50 ns, which leaves up to 16.8 mV on I1 at ss_cold, so rst_n must stay low for a cycle (125 ns) to empty the integrators to within 1 mV. `make powerup` on that same tree, with rst_n released 30 ns into a cycle (inside phi1), regulated 7, 1, 6 and 8 cycles after the release edge at tt, ss_hot, ss_cold and ff_cold, with the mean of 64 codes at 0.5 FS exactly except ss_cold (0.50446 FS).

Under mismatch Q's common mode is not held by a row. In the ten tt samples of the same run the model bench's OTA2 block run put it between -0.90 and +6.66 mV of VCM (samples 1 and 4 beyond 5 mV), because it follows the mismatch between OTA2's folding and source devices and the replica's. The ripple spur stood above the ripple-free floor in three samples (sample 2 at -91.13 dBFS against a floor of -95.52 dBFS, sample 7 at -94.31 against -97.63 and sample 10 at -93.58 against -94.33), and every other figure of the row is a bound below the floor.

The datasheet gives every row at each corner, the model and its parameters, the noise budget beside the model's SNDR, and the curves: the model's spectrum and SNDR against input level, the DC transfer, PSRR against frequency and both layouts.

![model spectrum at tt](doc/model_spectrum.png)

## Cost

Every figure above comes from CI run 15 below, and CI run 16 on the final tree gave every figure of the three configurations again to the last digit. Each run is `.ci/run` on a clean clone with an empty HOME on this 8-core machine, with `shared` beside the clone and `CI=true`, timed by `/usr/bin/time -v` (CPU is user plus sys). Runs 14 and 15 were held to two of the eight cores by `taskset -c 0,1`, so `nproc` and every tool saw a 2-core machine, while the other six cores were nearly idle. Runs 13 and 14 gave every figure of the three configurations alike to the last digit. Runs 1 to 8 were made on the trees before the repairs of the second stage, runs 9 to 12 on the repaired design before the reset synchroniser, and runs 13 and 14 before int2_net was drawn at a quarter of its area. Runs 6, 8, 11 and 12 are kept below, and the others stay in the history of this file.

| Run | Tree | Cores | Wall time | CPU (core-minutes) | Cost of one modulator cycle (s of one core) |
|---|---|---|---|---|---|
| 6 | the first stage, whose figures the datasheet quotes where it compares | 8 | 28 min 20 s | 163.7 | tt 5.9 to 6.0, ss_hot 5.2 to 5.5, ss_cold 5.7 to 6.1, ff_cold 6.1 to 6.5 |
| 8 | the signed-off first stage | 8 | 30 min 39 s | 153.3 | tt 4.9 to 5.4, ss_hot 4.6 to 4.9, ss_cold 5.1 to 6.0, ff_cold 6.0 to 6.6 |
| 11 | the repaired design, before the documents | 8 | 19 min 36 s | 113.4 | tt 3.7 to 3.9, ss_hot 3.4 to 3.7, ss_cold 3.5 to 4.1, ff_cold 3.5 to 3.8 |
| 12 | the repaired design as it landed | 8 | 19 min 42 s | 114.4 | |
| 13 | the tree with the reset synchroniser, before the documents | 8 | 40 min 2 s | 260.5 | tt 6.8 to 7.9, ss_hot 6.8, ss_cold 7.6 to 7.9, ff_cold 8.6 to 9.4 |
| 14 | the same tree | 2 | 79 min 21 s | 154.7 | tt 4.6 to 5.2, ss_hot 4.0 to 4.3, ss_cold 4.1 to 4.4, ff_cold 4.5 to 4.7 |
| 15 | this tree's circuits, with the settling bench on the second integrator, before the documents | 2 | 92 min 38 s | 180.4 | tt 4.5 to 4.8, ss_hot 3.9 to 4.1, ss_cold 4.9 to 5.4, ff_cold 5.0 to 5.3 |
| 16 | this tree, with the documents and the settling bench's quantizer taken from `loop_quantizer.spice` | 8 | 37 min 24 s | 238.4 | tt 6.4 to 6.9, ss_hot 5.7 to 5.9, ss_cold 6.4 to 6.6, ff_cold 7.0 to 7.3 |

The budget is 210 core-minutes, and at most 115 minutes on a 2-core machine, whose CI limit is 120 minutes. Run 15 measures the 2-core case directly: 92 min 38 s and 180.4 core-minutes, against 79 min 21 s and 154.7 core-minutes for run 14 on the tree before. The settling bench accounts for about 17 of the 26 further core-minutes (below), and the DC runs at ss_cold and ff_cold cost 10 to 20% more a cycle than in run 14. Runs 13 and 16 used 260.5 and 238.4 core-minutes on eight cores, over the budget, because on this machine a simulation costs more CPU the more of them run at once. The same 16-cycle run of the modulator at tt cost 5.54 s of one core a cycle alone and 6.4 to 9.0 s with eight copies running together, and the clocked int2_net block run cost 37 to 71 s in run 13 against 25 to 50 s in run 14. Run 11 was made on another day, when eight runs at once cost 3.4 to 4.1 s a cycle. The synchroniser itself changed the cost of a cycle by about 5% (8.03 s against 8.45 s for a 16-cycle run at tt on the trees before and after it, run side by side while CI run 13 shared the machine), which lies within the spread of those measurements.

The CPU of the new and changed benches, user plus sys of one core:

| Bench | CPU per run | Runs in CI |
|---|---|---|
| `settling`, the first integrator with the second integrator as its load, 3 cycles of 125 ns and 4 of 205 ns | 198 s with two runs at a time on two cores, against 73 s for the bench before, which held OTA2's summing nodes (`signoff sim` at tt and ss_hot on each tree) | 8 (four corners in `signoff/ludem.toml` and four in `signoff/dac.toml`) |
| `reset_release`, 24 cycles of the whole modulator | 97 s with two runs at a time, 158 s with eight at a time (`signoff sim` at tt, then at the four corners) | 8 (four corners, two release instants) |
| `make reset` (outside CI), 16 runs of 40 cycles and 8 runs of 72 | 131.6 core-minutes in all, with other simulations sharing the machine | |
| `make powerup` (outside CI), 94 cycles from 0 V supplies | 40.1 core-minutes for the four corners, with other simulations sharing the machine | |

The transistor-level modulator runs (12 DC runs of 80 cycles, the tone run of 144 cycles and the 8 release runs of 24 cycles) take most of the CPU, and the 8 settling runs take about 26 core-minutes. Note that `signoff run` starts the runs in the order of the locked rows, so the tone run starts after the DC runs whatever the order of the benches.

## Use

Two commands do all set-up and running:

| Command | What it does |
|---|---|
| `make sim` | builds the logic and runs the transistor-level modulator at tt for 48 cycles on its default input (0.25 FS DC), from the schematics, printing the codes and their mean |
| `make test` | builds the logic and both layouts, checks the logic through d_cosim, runs `signoff run` on each configuration in `signoff/`, prints the pending list and runs the unit tests; `.ci/run` calls it |

These recorded runs stay outside CI:

| Command | What it records |
|---|---|
| `make layout` | writes `build/layout/ota1.gds` and `build/layout/dac.gds` from the layout scripts |
| `make noise` | `.noise` of OTA1 in its integrating-phase loop at the four corners and the noise budget that follows (the `model` bench runs OTA1's `.noise` itself for the model) |
| `make offsets` | the untrimmed offset of five mismatch samples at tt |
| `make crossings` | each block's shortest bench at six crossings of the specified ranges, recorded in `doc/crossings.md` |
| `make switches` | the on-resistance of every transmission gate at the four corners |
| `make comparator` | the offsets of the outer and middle comparators over 30 mismatch samples at tt |
| `make overload` | the model's block runs at the four corners, then DC inputs up to 0.9 FS and overload bursts in the model at each |
| `make decision` | the comparators' decision time after phi2e falls at the four corners, which the flow's constraints take |
| `make powerup` | the whole modulator from supplies, references and VCM ramped from 0 V in 1 us, with rst_n released 0.655 us after the ramp, 30 ns into a cycle (inside phi1), at the four corners and 0.5 FS: the cycle at which the loop regulates and the mean of 64 codes after 16 settling cycles |
| `make reset` | the whole modulator at the four corners with reset released 30 ns (inside phi1) and 100 ns (inside phi2) into a cycle at +0.9 and -0.9 FS, and with 20 ns pulses of rst_n inside phi1 and phi2 while it runs at +0.9 FS: the release edge, the first count and its unit, I1 when released, and the cycle from which the loop regulates again |
| `make transfer` | the transistor-level DC transfer at tt at six inputs between those of the dc_accuracy row |
| `make flow` | the OpenROAD flow of the logic, as the `flow` bench runs it |
| `make plots` | the datasheet's curves from the last sign-off run (`RUN=` another run's `spec` folder) and `make transfer`, and the two layout pictures |

Required tools, all on the design machine: `signoff` (the project's sign-off command, which drives KLayout, Magic and netgen for the drawn blocks), ngspice 45 with its XSPICE code models, Icarus Verilog 13 for d_cosim and the model, OpenROAD-flow-scripts at `$FLOW_HOME` with its sky130hd platform, the sky130A PDK at `$PDK_ROOT`, Python 3 with numpy and pytest, and a Python with the `klayout` module at `$PYTHON_EXE` for the layout scripts (`make` installs numpy, pytest and klayout when they are missing). Only a last line of SIGNOFF PASS from `signoff` is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Files

| Path | Contents |
|---|---|
| `circuit/` | one subcircuit a leaf cell, and the top level `ludem.spice` with the d_cosim logic |
| `layout/` | the klayout.db scripts of ota1 and the DAC, the drawing module they share, the capacitance measurement of an extraction, and the picture script |
| `rtl/` | `dwa.sv` and its d_cosim wrapper |
| `model/` | the real-number model `ludem.sv` with its model of the reset synchroniser, its stimulus testbench, the runner, the spectrum measurement, the overload runs, the block runs that give the model its parameters with their decks, the `model` bench's driver and the readers of ngspice's output |
| `flow/` | the OpenROAD flow configuration, constraints and scripts of the logic, and the driver that the `flow` bench runs |
| `benches/` | ngspice benches named as in the locked limits and the rigs they include, the release and recovery benches of the reset with the reading of the recovery runs, the modulator driver, the readers of the modulator's records, the tone fit, the noise budget and the crossings configuration |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests of the measurements (tone fit, offset fit, spectrum, block runs, second-integrator fit, model, replay and DC mean, recovery after reset, flow reports, extracted capacitance and OTA1's balance), the recorded replay cases with their generator, the logic testbench, the d_cosim check and the planted faults |
| `doc/` | datasheet, design review, crossings, failure notes, the datasheet's curves with the scripts that draw them, and the layout pictures |
