# Q's common mode refused as unsettled

The clocked block run of OTA2 reads Q's common mode in operation, and the first cut took it over the zero-input cycles with a geometric fit once the levels spread by more than 0.1 mV. After OTA2 was given its replica reference and the reset state, Q's common mode no longer approached its level geometrically. It started near VCM and wandered by a few tenths of a millivolt with the comparators' kick-back and the steps of I1. At ss_hot the fit refused a record that stayed within 0.7 mV of VCM, and in CI run 9 the same happened at ff_cold (a 1.2 mV rise over eight cycles), so the model bench and every ff_cold DC run gave no figure. Reading the whole clocked run instead failed in two tt mismatch samples of CI run 10, where the level still rose by 3 to 4 mV over the first cycles as the CMFB refresh took out its error.

The level is now read over the last ten cycles of the 30-cycle run, where the refresh has taken the start error down by more than 0.8^18, and a record within 2.5 mV there (half the 5 mV allowed on Q's common mode) is taken at its mean. A larger spread still goes to the geometric fit and fails when the record does not fit it. In CI run 11 the ten cycles spread by 0.2 to 1.1 mV at the corners and at most 0.6 mV in the tt samples.
