# Recovery counted against too narrow a range

The first reading of `make reset` counted the loop as regulating once Q stayed within 10 mV of the range that it spans over the last 12 cycles of a run. At +0.9 FS the loop settles into patterns of codes 6 and 7 whose Q wanders over more than 12 cycles, so cycles that were already in steady operation fell a few millivolts outside and the first run at tt read 25 cycles where Q had come back into range after 19.

The range is now widened by one threshold step (114.3 mV), so a cycle counts once every code lies within a level of those of steady operation. The same run reads 19 cycles, and `tests/test_reset_recovery.py` holds the step with cases about 15 mV inside and outside it.
