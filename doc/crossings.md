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

Every figure below comes from one run of `make crossings` on the circuits, layouts and decks as they stand in the commit that carries this page's figures. It took 12 min 38 s of wall time and 28 min of CPU time (user plus sys) with at most four simulations at once, while the offset runs shared the machine.

Every row with a limit is met at every point, and every testbench gave all its figures. Limits are the specification's.

| Figure | Limit | ss_cold_rc_low | ff_hot_low_supply | ff_cold_rc_high | tt_vdda_low | tt_vddd_low |
|---|---|---|---|---|---|---|
| first integrator settling to 0.1% (ns) | at most 45 | 23.0 | 34.4 | 37.6 | 31.0 | 30.5 |
| OTA1 phase margin, differential (deg) | at least 60 | 92.0 | 90.8 | 90.5 | 90.3 | 91.3 |
| OTA1 phase margin, common mode (deg) | at least 60 | 90.7 | 90.4 | 88.4 | 89.1 | 89.4 |
| OTA2 phase margin, differential (deg) | at least 60 | 101.8 | 101.3 | 100.4 | 100.4 | 100.4 |
| OTA2 phase margin, common mode (deg) | at least 60 | 100.6 | 100.2 | 98.0 | 99.6 | 98.4 |
| bias start-up after the supply ramp (us) | at most 10 | 1.55 | 1.36 | 1.18 | 1.47 | 1.25 |
| OTA1 summing nodes in loop1 (V) | 0.45 to 0.55 | 0.5000 | 0.4994 | 0.5000 | 0.5000 | 0.5000 |
| OTA2 summing nodes in loop2 (V) | 0.45 to 0.55 | 0.5000 | 0.5000 | 0.5000 | 0.5000 | 0.5000 |

The slowest settling is at ff_cold_rc_high, 7.4 ns inside the limit, where the high passives load OTA1 most.

The figures below have no limit. Phase margins in phi1 come from the same loop1 and loop2 runs. Switch resistances are the worst over each gate's signal range at 10 uA, and a DAC reference path is a select gate in series with the unit's phase gate.

| Figure | ss_cold_rc_low | ff_hot_low_supply | ff_cold_rc_high | tt_vdda_low | tt_vddd_low |
|---|---|---|---|---|---|
| OTA1 phase margin in phi1, differential (deg) | 83.6 | 84.7 | 85.1 | 83.9 | 84.7 |
| OTA1 phase margin in phi1, common mode (deg) | 86.9 | 83.6 | 80.4 | 81.3 | 82.5 |
| OTA2 phase margin in phi1, differential (deg) | 102.2 | 101.1 | 101.8 | 101.2 | 101.1 |
| OTA2 phase margin in phi1, common mode (deg) | 97.0 | 98.7 | 98.0 | 98.7 | 96.8 |
| outer comparator offset (mV) | 30.14 | 9.23 | 10.64 | 13.83 | 15.83 |
| middle comparator offset (mV) | -0.02 | 0.02 | 0.02 | 0.02 | -0.02 |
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

The middle comparator's offset is the last step of the threshold search (31 uV), so no offset is resolved there without mismatch. The outer comparator's threshold sits highest at ss_cold_rc_low. Its offset follows the ladder tap resistance against the 1 kOhm source of the testbench through the kick-back, and low poly resistance lowers the taps. It is a systematic shift of the outer threshold, which lowers the gain of the outer quantizer levels and is held by no row.

The switches run from VDDD, so the tt_vddd_low column is higher than tt_vdda_low throughout. The CMFB refresh replica keeps its PMOS well on VDDA.
