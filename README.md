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

The figures below come from CI run 6 recorded under Cost, which ran `signoff run` on `signoff/ludem.toml` at the corners tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C), and on `signoff/ota1.toml` and `signoff/dac.toml` at the same corners. OTA1 and the DAC were simulated from their extracted layouts in every bench, and the other blocks from their schematics with estimated wire loads. The model's rows take their parameters from block runs of the same configuration at each corner and sample.

| Row | Limit | Worst (where) | Range | Source |
|---|---|---|---|---|
| sndr: -3 dBFS tone at bin 61 of 2^15 codes | at least 70 dB | 72.96 dB (ss_hot) | 72.96 to 76.27 dB | model |
| sfdr: the same tone, ten mismatch samples at tt | at least 76 dBc | 84.24 dBc (tt sample 3) | 84.24 to 88.97 dBc | model |
| model_agreement: sinc2-weighted mean code against the transistors | at most 0.5 %FS | 0.22 %FS (ff_cold vdc=0.5) | 0 to 0.22 %FS | model and transistors |
| dc_accuracy: mean of 64 codes against the DC input (-0.5, 0, +0.5 FS) | at most 2 %FS | 0.45 %FS (ff_cold vdc=0.5) | 0.00 to 0.45 %FS | extracted ota1 and dac |
| tone_gain: fitted amplitude of the -3 dBFS tone against the input | at most 2 %FS | 0.37 %FS (tt) | tt only | extracted ota1 and dac |
| power: VDDA plus VDDD with the tone | at most 2.5 mW | 1.72 mW (tt) | tt only | extracted ota1 and dac |
| settling: first integrator to 0.1% after a full-scale DAC step | at most 45 ns | 40.2 ns (ss_hot) | 22.9 to 40.2 ns | extracted ota1 and dac |
| phase_margin: OTA1 differential, integrating phase | at least 60 deg | 89.6 deg (ff_cold) | 89.6 to 92.6 deg | extracted ota1 and dac |
| cm_margin1: OTA1 common mode | at least 60 deg | 88.4 deg (ff_cold) | 88.4 to 90.6 deg | extracted ota1 and dac |
| phase_margin2: OTA2 differential | at least 60 deg | 99.8 deg (ff_cold) | 99.8 to 102.4 deg | extracted ota1 and dac |
| cm_margin2: OTA2 common mode | at least 60 deg | 98.5 deg (ff_cold) | 98.5 to 99.5 deg | extracted ota1 and dac |
| psrr: VDDA to the first integrator at 100 kHz, 10 mismatch samples at tt | at least 55 dB | 66.5 dB (tt sample 5) | 66.5 to 89.5 dB | extracted ota1 and dac |
| startup: bias within 5% after the supplies ramp | at most 10 us | 1.53 us (ss_cold) | 1.20 to 1.53 us | schematic bias, extracted ota1 as load |
| logic_reset: unknown outputs after reset | 0 | 0 | | Icarus |
| logic_bench: use counts, contiguity and code, logic alone and around the model | 0 failures | 0 | | Icarus |
| frozen_pointer: SFDR lost with the pointer held, seven units at 0.5% sigma | at least 6 dB | 14.22 dB | | model |
| flow_routing: detailed-route violations | 0 | 0 | | OpenROAD, sky130hd |
| flow_setup: worst setup slack at slow and fast, 5% derate | at least 0 ns | 4.173 ns (slow) | 4.173 to 4.538 ns | OpenROAD, sky130hd |
| flow_hold: worst hold slack at slow and fast, 5% derate | at least 0 ns | 0.486 ns (fast) | 0.486 to 1.454 ns | OpenROAD, sky130hd |
| sndr_stretch (stretch, gates nothing) | at least 74 dB | 72.96 dB (ss_hot), missed | 72.96 to 76.27 dB | model |
| ripple_spur (stretch): 50 mV of VDDA ripple at 100 kHz | at most -80 dBFS | -88.2 dBFS (tt sample 7) | -96.8 to -88.2 dBFS | model |
| ota1 phase_margin, OTA1 alone drawn | at least 60 deg | 89.3 deg (ff_cold) | 89.3 to 92.5 deg | extracted ota1 |
| dac settling, the DAC alone drawn | at most 45 ns | 39.3 ns (ss_hot) | 22.4 to 39.3 ns | extracted dac |

Every configuration ends SIGNOFF PASS and the pending list is empty. The stretch row sndr_stretch is printed as missed at ss_hot and gates nothing. Both drawn blocks have zero DRC errors in the kit's KLayout deck and in Magic, and match their schematics in netgen. OTA1 covers 8647.8 um2 and the DAC 13047 um2. The four planted faults were each caught by the same run: the bias start-up device removed (fails `startup`), Cs2 drawn at twice its area in int2_net (fails `sndr` at every corner through the capacitor block run, 63.8 to 67.2 dB), the DWA pointer wrapping modulo 8 (fails `logic_bench`), and a via missing from one folding-source finger in the OTA1 layout script (fails LVS). The AC benches also print the level of the OTA summing nodes, which must lie within 50 mV of 0.5 V so that margins and PSRR are judged at the operating point (0.4998 to 0.5001 V).

The datasheet gives every row at each corner, the model and its parameters, the noise budget beside the model's SNDR, and the curves: the model's spectrum and SNDR against input level, the DC transfer, PSRR against frequency and both layouts.

![model spectrum at tt](doc/model_spectrum.png)

## Cost

Every figure above comes from CI run 6 below, and CI runs 7 and 8 (run 8 on the submitted tree) gave the same figures. Each is `.ci/run` on a clean clone with an empty HOME on this 8-core machine, timed by `time` (CPU is user plus sys). Runs 1 to 4 were made before the model, its block runs, the flow and the agreement runs were added.

| Run | Tree | Wall time | CPU (core-minutes) | Cost of one modulator cycle (s of one core) |
|---|---|---|---|---|
| 1 | before the OTA1 benches dropped the comparator devices | 33 min 53 s | 181.3 | 6.2 to 7.5 |
| 2 | the transistor benches of this tree, without the model | 26 min 27 s | 141.5 | tt 6.0 to 6.2, ss_hot 5.2 to 5.5, ss_cold 6.1 to 6.3, ff_cold 6.4 to 7.0 |
| 3 | as run 2, before two benches shared their closed-loop preamble | 31 min 7 s | 163.5 | tt 6.8 to 7.0, ss_hot 6.1 to 6.4, ss_cold 7.0 to 7.1, ff_cold 7.5 to 7.8 |
| 4 | as run 2 | 29 min 49 s | 159.9 | tt 6.6 to 6.7, ss_hot 6.0 to 6.1, ss_cold 6.9, ff_cold 7.4 to 7.5 |
| 5 | with the model, before the threshold search held its decisions; stopped when the Cs2 fault was not caught, before `signoff/ota1.toml` and the unit tests | 32 min 19 s | 180.3 | |
| 6 | this tree's circuits and benches, before the documents, the plots and a shared include of the logic testbench | 28 min 20 s | 163.7 | tt 5.9 to 6.0, ss_hot 5.2 to 5.5, ss_cold 5.7 to 6.1, ff_cold 6.1 to 6.5 |
| 7 | as run 8, before three repeated pieces of the logic benches, the record reader and the overload runs were shared | 33 min 36 s | 195.2 | tt 7.6 to 7.8, ss_hot 7.1 to 7.2, ss_cold 7.1 to 8.0, ff_cold 7.7 to 7.8 |
| 8 | this tree, with `shared` beside the clone and `CI=true` | 30 min 39 s | 153.3 | tt 4.9 to 5.4, ss_hot 4.6 to 4.9, ss_cold 5.1 to 6.0, ff_cold 6.0 to 6.6 |

The budget is 210 core-minutes with the model. Other simulations shared the machine during run 5 and during the first six minutes of run 7 (one `make sim`), so their CPU is high. Runs 6 to 8 simulated the same circuits with the same benches and gave every figure to the last digit, while a modulator cycle cost 20 to 30% more CPU in run 7 than in run 6, as runs 2 to 4 differed by 13 to 16% before. On a 2-core machine run 7 would take about 98 minutes (half its CPU) plus its serial parts, about 8 minutes in all: the logic and layout builds, one-thread DRC, LVS and extraction of each drawn block, the OpenROAD flow (3 to 4 minutes of wall time on 2 cores), and the last few simulations of each configuration. That is about 106 minutes against the limit of 120, and runs 6 and 8 give about 90 and 85.

The model bench costs about 45 s of one core a run, of which the comparator threshold search takes 20 to 23 s, the other block runs 8 to 12 s and the two model records (with and without noise) 12 to 14 s. The agreement runs of `modulator_dc` add about 30 s each, and the flow about 5 core-minutes. The transistor-level modulator runs (12 DC runs of 80 cycles and the tone run of 144 cycles) still take most of the CPU. Note that `signoff run` starts the runs in the order of the locked rows, so the tone run starts after the DC runs whatever the order of the benches.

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
| `make crossings` | each block's shortest bench at five crossings of the specified ranges, recorded in `doc/crossings.md` |
| `make switches` | the on-resistance of every transmission gate at the four corners |
| `make comparator` | the offsets of the outer and middle comparators over 30 mismatch samples at tt |
| `make overload` | the model's block runs at the four corners, then DC inputs up to 0.9 FS and overload bursts in the model at each |
| `make decision` | the comparators' decision time after phi2e falls at the four corners, which the flow's constraints take |
| `make powerup` | the whole modulator from supplies, references and VCM ramped from 0 V in 1 us, with reset released 0.6 us after the ramp, at the four corners and 0.5 FS: the cycle at which the loop regulates and the mean of 64 codes after 16 settling cycles |
| `make transfer` | the transistor-level DC transfer at tt at six inputs between those of the dc_accuracy row |
| `make flow` | the OpenROAD flow of the logic, as the `flow` bench runs it |
| `make plots` | the datasheet's curves from the last sign-off run (`RUN=` another run's `spec` folder) and `make transfer`, and the two layout pictures |

Required tools, all on the design machine: `signoff` (the project's sign-off command, which drives KLayout, Magic and netgen for the drawn blocks), ngspice 45 with its XSPICE code models, Icarus Verilog 13 for d_cosim and the model, OpenROAD-flow-scripts at `$FLOW_HOME` with its sky130hd platform, the sky130A PDK at `$PDK_ROOT`, Python 3 with numpy and pytest, and a Python with the `klayout` module at `$PYTHON_EXE` for the layout scripts (`make` installs numpy, pytest and klayout when they are missing). Only a last line of SIGNOFF PASS from `signoff` is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Files

| Path | Contents |
|---|---|
| `circuit/` | one subcircuit a leaf cell, and the top level `ludem.spice` with the d_cosim logic |
| `layout/` | the klayout.db scripts of ota1 and the DAC, and the picture script |
| `rtl/` | `dwa.sv` and its d_cosim wrapper |
| `model/` | the real-number model `ludem.sv`, its stimulus testbench, the runner, the spectrum measurement and the overload runs |
| `flow/` | the OpenROAD flow configuration, constraints and scripts of the logic |
| `benches/` | ngspice benches named as in the locked limits, the block runs of the model and their decks, the modulator driver, the flow driver, the tone fit, the noise budget, the plot scripts and the crossings configuration |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests of the measurements (tone fit, offset fit, spectrum, block runs, model, flow reports), the logic testbench, the d_cosim check and the planted faults |
| `doc/` | datasheet, design review, crossings, failure notes and plots |
