# DAC unit drivers over the simulation budget

One transistor-level cycle cost 7.2 to 9.7 s of one core against the 6 s the CI budget allows. The DAC held 288 of the modulator's 563 MOSFETs, and 196 of them were the unit drivers: each reference gate had its own NAND with p2 and an inverter, so that the two reference gates of a unit could never overlap.

Each unit now selects its reference with the bit alone during phi1 and joins it to the bottom plate through its own phase gate in phi2. The bit changes only early in phi1, long before any sampling edge, so a brief overlap of the two reference gates there costs nothing. A unit has ten MOSFETs instead of twenty. The reference path is two gates in series (at most 2.3 kOhm at ss_hot against a 200 fF unit, 0.5 ns, from `make switches`), and the phi2 complement driver was enlarged for the fourteen PMOS phase gates it now drives.

A 32-cycle run at tt with a 0.25 FS input gave the same 32 codes before and after the change, and 8.1 s instead of 10.7 s of one core a cycle with both runs sharing the same loaded machine. Settling at ss_hot and ss_cold was unchanged on the schematic (37.2 and 37.0 ns).
