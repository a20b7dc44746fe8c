# Outer comparator offset from unequal source impedance

The outer comparators' thresholds sat 14.7 mV high at tt and 30.1 mV high at ss, -40 C with low passives, without mismatch. At the decision each input device draws channel charge through its input filter, and the kick-back dummies return it. The signal inputs came from OTA2's outputs, which hold that charge on about a picofarad, while the reference inputs came from ladder taps of 8.2 to 10.1 kOhm, so the two sides recovered at different rates. With a 1 Ohm source on the signal side the outer offset was 21.3 mV, and with 8.2 kOhm it was 1.1 mV.

Every tap now reaches its comparators through its own resistor in the ladder cell, sized so that each tap shows 10.8 kOhm, and the comparator's reference inputs have 1.2 kOhm of their own against 12 kOhm on the signal inputs. Both sides of every comparator then see 12 kOhm, and since the ladder and the filters are both res_high_po, the match holds over the resistor corners. The filters also dropped from 0.3 pF to 0.1 pF, which takes 1.4 pF off each OTA2 output. Thirty fixed-seed mismatch samples at tt gave an outer offset of -3.7 mV mean and 3.8 mV sigma (14.7 mV and 4.7 mV before), and a middle offset sigma of 2.5 mV (3.1 mV before).
