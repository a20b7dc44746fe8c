# Modulator record cut short

The DC runs must now record Q until the end of phi1 after the last cycle, where the replay reads its settled value, so the transient was lengthened to 65 ns past the last cycle. The deck wrote the stop time with four significant digits, which turned 10.065 us into 10.06 us, and the record ended 5 ns before the last settled Q. In a `signoff sim` of the twelve DC runs four runs stopped after their transistor part with "the record ends before the last sample". The stop time is now written with seven digits.
