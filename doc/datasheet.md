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
| phi2 high | DAC units switch to VREFP or VREFN by their bits into the first summing node, Cs2 transfers into the second, CMFB refresh capacitors sit on VCM and the bias (CMFB held) |
| phi2e falls | charge frozen on Ci1 and Ci2, comparators decide and hold until phi2e rises |
| phi1 rises | logic registers the raw decisions and advances the pointer by the count last applied |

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

The DAC places its fourteen units in the middle row of a 16 x 3 array whose other 34 positions are dummy units on vss, with each positive unit beside its negative twin (up0, un0, up1, un1 and so on). Each unit's switches and bit inverter sit in a tile above its column. The top-plate buses run on met4 over a grounded met3 shield, one above and one below the unit row, with equal lengths to the reset and share gates, and only the bottom-plate wires cross them, at right angles under the shield.

![ota1 layout](ota1_layout.png) ![dac layout](dac_layout.png)

## Results

Every figure below comes from the schematics with estimated wire loads, in the CI run of `signoff run signoff/ludem.toml` recorded in the README, unless the table says otherwise. Nothing is drawn yet, and the real-number model is not built yet.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| DC accuracy, worst of -0.5, 0, +0.5 FS (%FS) | 0.45 | 0 | 0.45 | 0.45 | at most 2 |
| first integrator settling to 0.1% (ns) | 27.7 | 37.0 | 37.1 | 20.1 | at most 45 |
| OTA1 phase margin, differential / common mode (deg) | 90.0 / 88.4 | 91.4 / 89.7 | 91.5 / 89.0 | 89.2 / 87.8 | at least 60 |
| OTA2 phase margin, differential / common mode (deg) | 99.0 / 95.9 | 99.9 / 96.9 | 100.8 / 96.4 | 98.8 / 95.6 | at least 60 |
| bias start-up after the supply ramp (us) | 1.20 | 1.34 | 1.29 | 1.08 | at most 10 |

At tt the -3 dBFS tone at 62.5 kHz is fitted within 0.06 %FS of its input amplitude, and the supply power is 1.89 mW (limit 2.5 mW). The rejection from VDDA to the first integrator at 100 kHz is 60.0 dB in the worst of ten mismatch samples at tt (limit 55 dB), short of the 65 dB design target in three of them. The bias current rises by about 2.5% for 100 mV of VDDA, which is the leading path through the input pair's mismatch.

The on-resistance of the transmission gates, the worst over each gate's signal range, comes from the `switches` bench (`make switches`, one run at each corner, schematic).

| Switch | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| DAC input (Ohm) | 632 | 1023 | 2029 | 378 |
| VREFP (Ohm) | 829 | 1039 | 868 | 613 |
| VREFN (Ohm) | 593 | 1168 | 859 | 343 |
| top plate to VREFN (Ohm) | 145 | 305 | 185 | 83 |
| top plate to summing node (Ohm) | 78 | 173 | 109 | 43 |
| Cs2 sample (Ohm) | 2034 | 3273 | 6675 | 901 |
| OTA CMFB refresh (Ohm) | 8833 | 14837 | 23127 | 5131 |

OTA2 settles to about 2% at the end of phi2 at ss_hot (loop2 unity-gain frequency 10.9 MHz), against a 1% target, because the seven comparator input filters load each of its outputs with about 2.1 pF.

The comparator bench (`make comparator`, 30 fixed-seed mismatch samples at tt, schematic) finds each threshold by a binary search over decisions. The offset sigma is 4.7 mV for the outer comparator (threshold +342.9 mV) and 3.1 mV for the middle one, against 5 mV. The outer threshold also sits 14.7 mV high on average with a 1 kOhm source, and 17.1 mV high at ss_cold without mismatch. This offset depends on the source resistance (21.3 mV from 1 Ohm, 1.1 mV from 8.2 kOhm), because the kick-back settles differently on the signal and reference sides, so OTA2's output impedance sets it in the modulator. It lowers the gain of the outer quantizer levels and eats part of the overload margin.
