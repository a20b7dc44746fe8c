# Corner crossings

The CI corners move process, both supplies, temperature and the passives together. Five further points cross them within the specification's ranges, and each block's shortest testbench runs once at each of them. `make crossings` runs the settling, loop1, loop2, startup, comparator and switches testbenches at these points. ota1 and the dac are simulated from their extracted layouts, and every other block from its schematic with estimated wire loads. The switches testbench probes nets inside the dac, so it uses the dac schematic. No testbench in this set draws mismatch, so every run is nominal.

The points are `[[corner]]` entries in `benches/crossings.toml`, which includes `signoff/ludem.toml` and is kept outside `signoff/` so that CI does not run it. Each testbench writes to its own folder under `build/crossings/`. The comparator deck has no VDDA, and signoff will not run such a deck over corners whose VDDA differs, so it runs one point at a time.

| Point | Process | VDDA (V) | VDDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|---|
| ss_cold_rc_low | ss | 1.62 | 1.62 | -40 | low |
| ff_hot_low_supply | ff | 1.62 | 1.62 | 125 | typical |
| ff_cold_rc_high | ff | 1.98 | 1.98 | -40 | high |
| tt_vdda_low | tt | 1.62 | 1.98 | 27 | typical |
| tt_vddd_low | tt | 1.98 | 1.62 | 27 | typical |

## Results

Every figure below comes from one run of the commands of `make crossings`, with `-j 1` in place of `-j 4` so that one simulation ran at a time, on the circuits, layouts and decks as they stand in the commit that carries this page's figures. It took 17 min 25 s of wall time and 17 min 31 s of CPU time (user plus sys), while other simulations shared the machine. That commit came before OTA1's input quad was redrawn point-symmetric and the DAC's summing exit was moved, so OTA1 and the DAC were extracted from their earlier layouts here. The redrawn blocks, and the clocks cell with its reset synchroniser, have been run at the four sign-off corners only.

Every row with a limit is met at every point, and every testbench gave all its figures. Limits are the specification's.

| Figure | Limit | ss_cold_rc_low | ff_hot_low_supply | ff_cold_rc_high | tt_vdda_low | tt_vddd_low |
|---|---|---|---|---|---|---|
| first integrator settling to 0.1% (ns) | at most 45 | 23.0 | 34.4 | 37.6 | 31.1 | 30.6 |
| OTA1 phase margin, differential (deg) | at least 60 | 92.2 | 91.0 | 90.6 | 90.4 | 91.5 |
| OTA1 phase margin, common mode (deg) | at least 60 | 90.6 | 90.5 | 88.4 | 89.1 | 89.4 |
| OTA2 phase margin, differential (deg) | at least 60 | 100.2 | 98.6 | 99.2 | 98.7 | 99.2 |
| OTA2 phase margin, common mode (deg) | at least 60 | 95.6 | 96.0 | 97.0 | 95.9 | 95.9 |
| bias start-up after the supply ramp (us) | at most 10 | 1.26 | 1.07 | 0.98 | 1.22 | 1.02 |
| OTA1 summing nodes in loop1 (V) | 0.45 to 0.55 | 0.5000 | 0.4991 | 0.5001 | 0.5000 | 0.5001 |
| OTA2 summing nodes in loop2 (V) | 0.45 to 0.55 | 0.5000 | 0.5001 | 0.5001 | 0.5000 | 0.4999 |

The slowest settling is at ff_cold_rc_high, 7.4 ns inside the limit, where the high passives load OTA1 most.

The figures below have no limit. Phase margins in phi1 come from the same loop1 and loop2 runs. Switch resistances are the worst over each gate's signal range at 10 uA, and a DAC reference path is a select gate in series with the unit's phase gate.

| Figure | ss_cold_rc_low | ff_hot_low_supply | ff_cold_rc_high | tt_vdda_low | tt_vddd_low |
|---|---|---|---|---|---|
| OTA1 phase margin in phi1, differential (deg) | 83.9 | 85.1 | 85.4 | 84.2 | 85.0 |
| OTA1 phase margin in phi1, common mode (deg) | 86.5 | 83.3 | 80.0 | 80.9 | 82.2 |
| OTA2 phase margin in phi1, differential (deg) | 101.5 | 99.5 | 100.8 | 100.2 | 100.5 |
| OTA2 phase margin in phi1, common mode (deg) | 93.1 | 96.3 | 98.1 | 96.6 | 95.8 |
| outer comparator offset (mV) | 5.52 | -5.52 | -6.08 | -3.61 | -2.86 |
| middle comparator offset (mV) | -0.02 | 0.02 | -0.02 | 0.02 | 0.02 |
| DAC input (Ohm) | 2029 | 663 | 378 | 495 | 879 |
| DAC VREFP path (Ohm) | 1750 | 1672 | 1227 | 1596 | 1640 |
| DAC VREFN path (Ohm) | 1693 | 1440 | 684 | 970 | 1608 |
| DAC top plate to VREFN (Ohm) | 185 | 226 | 83 | 119 | 197 |
| DAC top plate to summing node (Ohm) | 109 | 125 | 43 | 62 | 112 |
| Cs2 sample (Ohm) | 6674 | 2038 | 901 | 1269 | 2835 |
| Cs2 bottom plate to VCM (Ohm) | 6687 | 1959 | 587 | 855 | 2835 |
| Cs2 top plate to VREFN (Ohm) | 1928 | 1657 | 704 | 1024 | 1760 |
| Cs2 top plate to summing node (Ohm) | 2364 | 1806 | 736 | 1078 | 2004 |
| OTA CMFB refresh (Ohm) | 23127 | 8266 | 5131 | 6729 | 12704 |

The middle comparator's offset is the last step of the threshold search (31 uV), so no offset is resolved there without mismatch. Each ladder tap shows the same 12 kOhm to its comparator's reference inputs as the filters put in front of the signal inputs, so the kick-back settles alike on both sides. The outer offset lies between -6.1 and 5.5 mV, where it reached 30.1 mV at ss_cold_rc_low before the taps were matched. Note that the testbench drives the signal inputs through a further 1 kOhm.

The switches run from VDDD, so the tt_vddd_low column is higher than tt_vdda_low throughout. The CMFB refresh replica keeps its PMOS well on VDDA.
