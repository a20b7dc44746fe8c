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
| rst_n | input | logic reset, active low |
| code0, code1, code2 | output | count of the registered decision (0 to 7), valid from phi1 to the next phi1 |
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

## Blocks

| Cell | Contents | View in the sign-off |
|---|---|---|
| ota1 | folded-cascode OTA, pfet_01v8_lvt input pair, NMOS folding sources driven by switched-capacitor CMFB, with the sensed node (cmfb) and the folding source gates (cmfbgate) as separate ports joined at the top level | extracted layout |
| ota2 | the same topology, scaled for the comparator load | schematic |
| bias | cascoded beta multiplier on res_high_po with start-up, bias voltages for both OTAs, and a PMOS cascode gate for OTA1 (vbpc1) 0.28 V below that of OTA2 (vbpc2) | schematic |
| dac | fourteen 200 fF cap_mim_m3_1 units, each with its own input gate, VREFP and VREFN select gates, phase gate and bit inverter, and the top-plate switches of the first integrator | extracted layout |
| int1_caps | Ci1 = 2.8 pF a side, fourteen 200 fF units | schematic |
| int2_net | Cs2 = 125 fF with its switches, Cff = 250 fF crossed, Ci2 = 125 fF | schematic |
| comparator | StrongARM with signal and reference input pairs, input isolation and kick-back cancellation, no SR latch | schematic |
| ladder | 28 res_high_po units between VREFP and VREFN | schematic |
| clocks | phase buffers, complements and the comparator clock | schematic |
| dwa (logic) | raw-bit register, ones count, pointer modulo 7 and window, in SystemVerilog through d_cosim | Icarus |

Every transmission gate pairs nfet_01v8_lvt with pfet_01v8_lvt (PMOS L of at least 0.35 um). A DAC unit selects its reference with its bit during phi1 and joins it to the bottom plate through its phase gate in phi2. The bit changes only early in phi1, so the brief overlap of the two select gates when it changes has settled long before any sampling edge.

The bias core cascodes both PMOS from one gate, with vbp taken below the second cascode, and cascodes ncore2, so the drain voltages of each matched pair are equal and the current moves about 0.4% per 100 mV of VDDA. The PMOS cascode gates are generated by a cascoded mirror of the core, so they keep a fixed drop below VDDA.

## Layout

OTA1 and the DAC are drawn by the klayout.db scripts `layout/ota1.py` and `layout/dac.py` (`make layout`), checked by the sign-off with the kit's KLayout deck, Magic's rules and netgen, and simulated from Magic's extraction (capacitance only) in every bench of `signoff/ludem.toml`. The pictures are drawn by `layout/plot.py` (`make plots`).

OTA1 places its input pair as a cross-quad in two rows, with a dummy at each end of both rows and its own n-well on the common source. The folding sources, PMOS sources and both cascode pairs are interdigitated ABBA with dummies at the ends of each row, and the tail is split into two halves at the ends of the source row. Every group has its own guard ring, the CMFB capacitors and switches are mirrored left and right, and the two output routes are mirror images.

The DAC places its fourteen units in the middle row of a 16 x 3 array whose other 34 positions are dummy units on vss, with each positive unit beside its negative twin (up0, un0, up1, un1 and so on). Each unit's switches and bit inverter sit in a tile above its column. The top-plate buses run on met4 over a grounded met3 shield, one above and one below the unit row, with equal lengths to the reset and share gates, and only the bottom-plate wires cross them, at right angles under the shield. Magic's extraction adds about 8.5 fF of fringe from each unit's top plate to its own bottom plate, which raises c1 to about 0.52 (the fitted c1 of `make offsets`).

![ota1 layout](ota1_layout.png) ![dac layout](dac_layout.png)

## Results

Every figure in this section comes from the second CI run recorded in the README (`signoff run` on `signoff/ludem.toml`, `signoff/ota1.toml` and `signoff/dac.toml`), unless the text names another run, and the final run repeated each of them to the last digit. OTA1 and the DAC were simulated from their extracted layouts and the other blocks from their schematics with estimated wire loads. The real-number model is not built yet.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| DC accuracy, worst of -0.5, 0, +0.5 FS (%FS) | 0.00 | 0.00 | 0.00 | 0.45 | at most 2 |
| first integrator settling to 0.1% (ns) | 30.6 | 40.2 | 37.7 | 22.9 | at most 45 |
| OTA1 phase margin, differential / common mode (deg) | 90.6 / 89.0 | 92.5 / 90.6 | 92.6 / 90.2 | 89.6 / 88.4 | at least 60 |
| OTA2 phase margin, differential / common mode (deg) | 100.3 / 98.8 | 101.2 / 99.5 | 102.4 / 99.3 | 99.8 / 98.5 | at least 60 |
| bias start-up after the supply ramp (us) | 1.34 | 1.47 | 1.53 | 1.20 | at most 10 |
| OTA1 phase margin, `signoff/ota1.toml` (deg) | 90.4 | 92.3 | 92.5 | 89.3 | at least 60 |
| settling, `signoff/dac.toml` (ns) | 30.0 | 39.3 | 37.0 | 22.4 | at most 45 |

At tt the -3 dBFS tone at 62.5 kHz is fitted within 0.37 %FS of its input amplitude, and the supply power is 1.72 mW (limit 2.5 mW). Part of the fitted gain is the signal transfer function itself, 2z^-1 - z^-2, which is 0.24% high at that frequency. The tone deck steps at 2 ns like the DC runs. Two `signoff sim` runs of the deck at tt on one earlier state of the circuit (before OTA2's cascode gate was returned to its first level), one at 0.2 ns and one at 2 ns, gave 0.357 and 0.359 %FS and 1.807 mW in both, so neither row needs the finer step.

The rejection from VDDA to the first integrator at 100 kHz, referred to the input, is 72.1, 85.0, 69.4, 80.3, 66.5, 72.1, 66.6, 89.5, 70.2, 87.1 dB in the ten mismatch samples at tt (limit 55 dB, design target 65 dB).

| Drawn block | Size (um) | Area (um2) | MOSFETs extracted (schematic) | Wiring capacitance (fF) |
|---|---|---|---|---|
| ota1 | 52.8 x 163.8 | 8647.8 | 56 (27) | 603.5 |
| dac | 251.2 x 51.9 | 13047 | 148 (148) | 1109 |

The extracted OTA1 holds one device for each finger and each tied-off dummy, which the simulation carries and LVS merges or drops. Area and wiring capacitance are the figures of the same CI run, and the device counts come from its extracted netlists.

## Noise

ngspice has no periodic noise analysis, so every figure in this section is an estimate from `.noise` of the circuit in its integrating phase, with the operating point of the AC benches. `make noise` (`benches/noise.sp` with `benches/noise_budget.py`) runs it at the four corners, with OTA1 and the DAC extracted, and sums only the noise of OTA1's own devices. The differential noise at the first summing nodes when phi2e falls is what the charge on Ci1 keeps, so it is the noise referred to the modulator input. OTA1's thermal noise is integrated from 244 Hz to 10 GHz and sampled once a cycle, which keeps 1/32 of it in band, and its flicker noise is integrated from 244 Hz (the first bin of a 2^15-code record) to 125 kHz. The other terms follow from the circuit values: kT/C of the DAC units (1.4 pF a side at its nominal value, in both phases), kT/C of Cs2 shaped to first order, the ladder taps sampled through the comparator input filters and shaped to second order, and the quantization noise of the ideal loop. The signal is the -3 dBFS tone, 0.40 Vrms differential.

| In-band noise (uVrms) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| quantization | 50.3 | 50.3 | 50.3 | 50.3 |
| kT/C of the DAC units | 19.2 | 22.2 | 17.0 | 17.0 |
| kT/C of Cs2 | 7.3 | 8.4 | 6.4 | 6.4 |
| OTA1 thermal, sampled | 18.1 | 20.6 | 15.7 | 16.4 |
| OTA1 flicker | 13.4 | 13.2 | 13.2 | 12.8 |
| ladder | 0.3 | 0.3 | 0.2 | 0.2 |
| total | 58.8 | 60.7 | 57.3 | 57.4 |
| predicted SNDR at -3 dBFS (dB) | 76.7 | 76.4 | 76.9 | 76.9 |

The prediction leaves out distortion and incomplete settling, which the real-number model will carry. It clears the specification's 74 dB stretch row at every corner, so OTA1 was drawn with its folding sources at their first size.

## Offset before trim

`make offsets` runs the whole modulator at 0 FS for five fixed-seed mismatch samples at tt, with OTA1 and the DAC extracted. A plain 64-code mean cannot resolve a few millivolts, because one code moves it by 0.45 %FS. Each sample's offset is therefore taken from the same 64 cycles by a least-squares fit of the first integrator's change from cycle to cycle (read 1.5 ns before phi2e falls) against the fed-back level, which gives both c1 and the input that the loop integrated.

| Sample | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| plain 64-code mean (%FS) | -0.446 | 0 | 0 | -0.446 | -0.446 |
| fitted c1 | 0.5184 | 0.5177 | 0.5183 | 0.5188 | 0.5183 |
| untrimmed offset (mV, input-referred) | -1.32 | -0.30 | -1.70 | -0.87 | -2.63 |
| untrimmed offset (%FS) | -0.164 | -0.037 | -0.212 | -0.109 | -0.328 |

All five offsets are negative, with a mean of -1.36 mV and a spread of 0.88 mV (one sigma over the five samples).

## Switches

The on-resistance of the transmission gates, the worst over each gate's signal range at 10 uA, comes from `make switches` (one run at each corner, schematic). A DAC reference path is a select gate in series with the unit's phase gate.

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

OTA2 settles to about 2% at the end of phi2 at ss_hot (loop2 unity-gain frequency 10.9 MHz in an earlier schematic run), against a 1% target, because the seven comparator input filters load each of its outputs with about 2.1 pF.

The comparator bench (`make comparator`, 30 fixed-seed mismatch samples at tt, schematic) finds each threshold by a binary search over decisions. The offset sigma is 4.7 mV for the outer comparator (threshold +342.9 mV) and 3.1 mV for the middle one, against 5 mV. The outer threshold also sits 14.7 mV high on average with a 1 kOhm source, and 17.1 mV high at ss_cold without mismatch. This offset depends on the source resistance (21.3 mV from 1 Ohm, 1.1 mV from 8.2 kOhm), because the kick-back settles differently on the signal and reference sides, so OTA2's output impedance sets it in the modulator. It lowers the gain of the outer quantizer levels and eats part of the overload margin.

The crossings of the specified ranges (slow and cold with low passives, fast and hot at low supply, fast with high passives, and each supply low against the other high) are recorded in `doc/crossings.md`. Every row with a limit holds there too.
