# First integrator settling slowed by the second integrator

## Failure

The settling testbench held OTA2's summing nodes at 0.5 V and Q at VCM through 50 Ohm, so Cff ended on an ideal virtual ground, and it took I1 where phi2e starts to fall as its final value. It gave 30.5 ns at tt and 40.1 ns at ss_hot. With the second integrator wired as in the modulator (OTA2 with its CMFB and reset cell, Ci2, the ladder and the seven comparators on Q) and the final value read in the same cycle with phi2 stretched by 80 ns, the same first integrator took 54.5 ns at tt, 68.1 ns at ss_hot, 65.5 ns at ss_cold and 41.6 ns at ff_cold, and 67.9 ns at ff, -40 C, 1.98 V with high passives.

## Cause

In phi2 the DAC step moves I1 by 0.42 V, and Cff couples that step into OTA2's summing node, which moved by up to 110 mV differential. OTA2 restores it with a time constant of about 18 ns at tt and 22 ns at ss_hot, because each of its outputs carries about 2 pF, most of it the seven comparator inputs (filter capacitor, kick-back dummy and gate). While it does, Cff draws the charge of that recovery from I1 through OTA1's closed-loop output resistance, which leaves a tail of 0.3% of the step on I1 at 45 ns (ss_hot).

## Attempts

Each change was run once at ss_hot on the stretched testbench, on the worst step (I1 from 0 to -0.42 V).

| Change | Settling at ss_hot (ns) |
|---|---|
| none | 68.2 |
| comparator input filter capacitors halved | 62.8 |
| OTA2's tail raised to 150 uA with its PMOS sources at 25 uA, same current | 66.0 |
| OTA2 at twice its current and size | 54.2 |
| comparator signal input resistors at three times their value | 67.2 |
| int2_net units at half their area | 52.9 |
| int2_net units at a third of their area | 45.0 |
| int2_net units at a quarter of their area | 41.6 |

OTA2 cannot be made fast enough within the power target, because its load is the comparators'. Scaling int2_net keeps a1 and a2, and the charge that Cff carries into OTA2 falls with it, so the tail on I1 falls about in proportion, although OTA2's feedback factor falls too because its input capacitance now weighs more.

## Fix

Cs2, Ci2 and each half of Cff are now one 32 fF unit (3.86 um square), a quarter of their area before. The testbench keeps the modulator's second integrator as the load and reads the settled value where I1 has stayed flat for 20 ns. The cost is a slower Q: its step is 9.2% (tt) to 14.5% (ss_hot) unsettled when the comparators decide, against 4.6% to 8.7% before, and the kT/C noise of Cs2 doubles. The model carries both, and in a `signoff sim` run of the model bench its SNDR moved from 76.37 to 76.57 dB at tt and from 76.58 to 76.15 dB at ss_hot.
