# LUDEM

LUDEM is a second-order, 3-bit switched-capacitor delta-sigma modulator for SKY130 with data weighted averaging (DWA) in its feedback DAC. It converts the current and voltage telemetry of a power-management chip that sits beside a buck controller. It samples a 1.6 Vpp differential input at 8 MHz with an oversampling ratio of 32, so the signal band is 125 kHz, and it gives one 3-bit code per cycle. The analog blocks run from VDDA and every switch and the logic from VDDD, to keep the buck controller's supply noise away from the first integrator.

Every analog block is a hand-written SPICE subcircuit on the kit's devices, and the DWA logic is SystemVerilog that acts during the transistor-level run through ngspice's d_cosim. The first OTA with its common-mode feedback and the fourteen DAC units with their switches are drawn by klayout.db scripts, checked with Magic and netgen, and simulated from their extraction in every bench. The datasheet is in `doc/datasheet.md`.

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

The figures below come from the CI run recorded under Cost, which ran `signoff run` on `signoff/ludem.toml` at the corners tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C), and on `signoff/ota1.toml` and `signoff/dac.toml` at the same corners. OTA1 and the DAC were simulated from their extracted layouts in every bench, and the other blocks from their schematics with estimated wire loads.

| Row | Limit | Worst (where) | Range | Source |
|---|---|---|---|---|
| dc_accuracy: mean of 64 codes against the DC input (-0.5, 0, +0.5 FS) | at most 2 %FS | @dc_worst@ | @dc_range@ | extracted ota1 and dac |
| tone_gain: fitted amplitude of the -3 dBFS tone against the input | at most 2 %FS | @tone@ (tt) | tt only | extracted ota1 and dac |
| power: VDDA plus VDDD with the tone | at most 2.5 mW | @power@ (tt) | tt only | extracted ota1 and dac |
| settling: first integrator to 0.1% after a full-scale DAC step | at most 45 ns | @settle_worst@ | @settle_range@ | extracted ota1 and dac |
| phase_margin: OTA1 differential, integrating phase | at least 60 deg | @pm1_worst@ | @pm1_range@ | extracted ota1 and dac |
| cm_margin1: OTA1 common mode | at least 60 deg | @cm1_worst@ | @cm1_range@ | extracted ota1 and dac |
| phase_margin2: OTA2 differential | at least 60 deg | @pm2_worst@ | @pm2_range@ | extracted ota1 and dac |
| cm_margin2: OTA2 common mode | at least 60 deg | @cm2_worst@ | @cm2_range@ | extracted ota1 and dac |
| psrr: VDDA to the first integrator at 100 kHz, 10 mismatch samples at tt | at least 55 dB | @psrr_worst@ | @psrr_range@ | extracted ota1 and dac |
| startup: bias within 5% after the supplies ramp | at most 10 us | @start_worst@ | @start_range@ | schematic |
| ota1 phase_margin, OTA1 alone drawn | at least 60 deg | @ota1_worst@ | @ota1_range@ | extracted ota1 |
| dac settling, the DAC alone drawn | at most 45 ns | @dac_worst@ | @dac_range@ | extracted dac |
| logic_reset: unknown outputs after reset | 0 | 0 | Icarus | logic |
| logic_bench: use counts, contiguity and code over 4,900 cycles | 0 failures | 0 | Icarus | logic |

Both drawn blocks have zero DRC errors in the kit's KLayout deck and in Magic, and match their schematics in netgen (SIGNOFF PASS for `ota1` and `dac`). OTA1 covers @ota1_area@ um2 and the DAC @dac_area@ um2. The three planted faults were each caught by the same run: the bias start-up device removed (fails `startup`), the DWA pointer wrapping modulo 8 (fails `logic_bench`), and a via missing from one folding-source finger in the OTA1 layout script (fails LVS). The AC benches also print the level of the OTA summing nodes, which must lie within 50 mV of 0.5 V so that margins and PSRR are judged at the operating point (@level_range@ V).

The model rows (SNDR, SFDR, model agreement, frozen pointer), the logic's flow rows and the model's planted circuit fault are not built yet. They stand in `signoff/pending` with their reasons, and CI prints that list.

The plot below shows the codes of the tone run against the input, drawn by `benches/plot_tone.py` from that run's record (`make plots`).

![codes of the tone run](doc/tone_codes.png)

## Cost

@cost@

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
| `make noise` | `.noise` of OTA1 in its integrating-phase loop at the four corners and the noise budget that follows |
| `make offsets` | the untrimmed offset of five mismatch samples at tt |
| `make crossings` | each block's shortest bench at five crossings of the specified ranges, recorded in `doc/crossings.md` |
| `make switches` | the on-resistance of every transmission gate at the four corners |
| `make comparator` | the offsets of the outer and middle comparators over 30 mismatch samples at tt |
| `make plots` | the tone plot from the last sign-off run and the two layout pictures |

Required tools, all on the design machine: `signoff` (the project's sign-off command, which drives KLayout, Magic and netgen for the drawn blocks), ngspice 45 with its XSPICE code models and Icarus Verilog 13 for d_cosim, the sky130A PDK at `$PDK_ROOT`, Python 3 with numpy and pytest, and a Python with the `klayout` module at `$PYTHON_EXE` for the layout scripts (`make` installs numpy, pytest and klayout when they are missing). Only a last line of SIGNOFF PASS from `signoff` is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Files

| Path | Contents |
|---|---|
| `circuit/` | one subcircuit a leaf cell, and the top level `ludem.spice` with the d_cosim logic |
| `layout/` | the klayout.db scripts of ota1 and the DAC, and the picture script |
| `rtl/` | `dwa.sv` and its d_cosim wrapper |
| `benches/` | ngspice benches named as in the locked limits, the modulator driver, the tone fit, the noise budget and the crossings configuration |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests of the tone fit and the offset fit, the logic testbench, the d_cosim check and the planted faults |
| `doc/` | datasheet, design review, crossings, failure notes and plots |
