# Corner crossings

The CI corners move process, both supplies, temperature and the passives together. Six further points cross them within the specification's ranges, and each block's shortest testbench runs once at each of them. `make crossings` runs the settling, loop1, loop2, startup, comparator and switches testbenches at these points. ota1 and the dac are simulated from their extracted layouts, and every other block from its schematic with estimated wire loads. The switches testbench probes nets inside the dac, so it uses the dac schematic. No testbench in this set draws mismatch, so every run is nominal.

The points are `[[corner]]` entries in `benches/crossings.toml`, which includes `signoff/ludem.toml` and is kept outside `signoff/` so that CI does not run it. Each testbench writes to its own folder under `build/crossings/`. The comparator deck has no VDDA, and signoff will not run such a deck over corners whose VDDA differs, so it runs one point at a time.

| Point | Process | VDDA (V) | VDDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|---|
| ss_cold_rc_low | ss | 1.62 | 1.62 | -40 | low |
| ff_hot_low_supply | ff | 1.62 | 1.62 | 125 | typical |
| ff_hot_rc_low | ff | 1.98 | 1.98 | 125 | low |
| ff_cold_rc_high | ff | 1.98 | 1.98 | -40 | high |
| tt_vdda_low | tt | 1.62 | 1.98 | 27 | typical |
| tt_vddd_low | tt | 1.98 | 1.62 | 27 | typical |

## Results

Every figure below comes from one run of `make crossings` on the circuits, layouts and decks as submitted, with int2_net at a quarter of its first area and the clocks cell with its reset synchroniser. It took 15 min 20 s of wall time and 39.5 min of CPU time (user plus sys) with four simulations at a time, while other simulations shared the machine.

Every row with a limit is met at every point, and every testbench gave all its figures. Limits are the specification's.

| Figure | Limit | ss_cold_rc_low | ff_hot_low_supply | ff_hot_rc_low | ff_cold_rc_high | tt_vdda_low | tt_vddd_low |
|---|---|---|---|---|---|---|---|
| first integrator settling to 0.1% (ns) | at most 45 | 23.3 | 34.5 | 25.0 | 39.6 | 31.7 | 31.2 |
| OTA1 phase margin, differential (deg) | at least 60 | 91.3 | 90.1 | 88.5 | 89.6 | 89.4 | 90.6 |
| OTA1 phase margin, common mode (deg) | at least 60 | 90.4 | 90.4 | 89.0 | 88.2 | 89.0 | 89.2 |
| OTA2 phase margin, differential (deg) | at least 60 | 96.9 | 96.7 | 96.6 | 97.0 | 96.5 | 96.5 |
| OTA2 phase margin, common mode (deg) | at least 60 | 95.9 | 96.3 | 95.3 | 97.5 | 96.3 | 96.3 |
| bias start-up after the supply ramp (us) | at most 10 | 1.26 | 1.05 | 0.95 | 0.98 | 1.21 | 1.01 |
| OTA1 summing nodes in loop1 (V) | 0.45 to 0.55 | 0.5000 | 0.4992 | 0.4991 | 0.5000 | 0.4999 | 0.5000 |
| OTA2 summing nodes in loop2 (V) | 0.45 to 0.55 | 0.5000 | 0.5001 | 0.4999 | 0.5001 | 0.5000 | 0.4999 |

The slowest settling is at ff_cold_rc_high, 5.4 ns inside the limit, where the high passives load OTA1 most.

The figures below have no limit. Phase margins in phi1 come from the same loop1 and loop2 runs. Switch resistances are the worst over each gate's signal range at 10 uA, and a DAC reference path is a select gate in series with the unit's phase gate.

| Figure | ss_cold_rc_low | ff_hot_low_supply | ff_hot_rc_low | ff_cold_rc_high | tt_vdda_low | tt_vddd_low |
|---|---|---|---|---|---|---|
| OTA1 phase margin in phi1, differential (deg) | 78.1 | 81.3 | 79.6 | 82.2 | 80.8 | 79.8 |
| OTA1 phase margin in phi1, common mode (deg) | 80.9 | 79.5 | 78.9 | 75.7 | 77.2 | 77.4 |
| OTA2 phase margin in phi1, differential (deg) | 97.9 | 97.0 | 96.7 | 97.9 | 97.1 | 97.3 |
| OTA2 phase margin in phi1, common mode (deg) | 93.2 | 96.6 | 95.8 | 98.7 | 96.9 | 96.1 |
| outer comparator offset (mV) | 5.52 | -5.52 | -4.45 | -6.08 | -3.61 | -2.86 |
| middle comparator offset (mV) | -0.02 | 0.02 | -0.02 | -0.02 | 0.02 | 0.02 |
| DAC input (Ohm) | 2029 | 663 | 434 | 378 | 495 | 879 |
| DAC VREFP path (Ohm) | 1750 | 1672 | 1429 | 1227 | 1596 | 1640 |
| DAC VREFN path (Ohm) | 1693 | 1440 | 1000 | 684 | 970 | 1608 |
| DAC top plate to VREFN (Ohm) | 185 | 226 | 146 | 83 | 119 | 197 |
| DAC top plate to summing node (Ohm) | 109 | 125 | 76 | 43 | 62 | 112 |
| Cs2 sample (Ohm) | 6675 | 2038 | 1002 | 901 | 1269 | 2835 |
| Cs2 bottom plate to VCM (Ohm) | 6687 | 1959 | 786 | 587 | 855 | 2835 |
| Cs2 top plate to VREFN (Ohm) | 1928 | 1657 | 1094 | 704 | 1024 | 1760 |
| Cs2 top plate to summing node (Ohm) | 2364 | 1806 | 1136 | 736 | 1078 | 2004 |
| OTA CMFB refresh (Ohm) | 23127 | 8266 | 5423 | 5131 | 6729 | 12704 |

The middle comparator's offset is the last step of the threshold search (31 uV), so no offset is resolved there without mismatch. Each ladder tap shows the same 12 kOhm to its comparator's reference inputs as the filters put in front of the signal inputs, so the kick-back settles alike on both sides. The outer offset lies between -6.1 and 5.5 mV. Note that the testbench drives the signal inputs through a further 1 kOhm.

The switches run from VDDD, so the tt_vddd_low column is higher than tt_vdda_low throughout. The CMFB refresh replica keeps its PMOS well on VDDA.
