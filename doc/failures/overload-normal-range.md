# Overload check against one idle run

The first overload check of the model took the normal range of I1 and Q from one run at zero input and called the loop back in regulation once both stayed within 1.2 times that range. It also called a DC input unstable once Q came within 10% of OTA2's swing. With the block runs of tt, ss_cold and ff_cold, no burst ever recovered (400 cycles, the end of the record), and at ss_hot the loop was called unstable from 0.7 FS.

Neither was a fault of the loop. A second-order loop at zero input settles into an idle pattern that depends on the state it starts from, so after a burst I1 peaked at 79 mV against 60 mV in the idle run, while the codes tracked the input three cycles after the burst. At ss_hot OTA2's gain halves at 0.458 V, and Q reached that level only above the outer threshold (388 mV), where every comparator has decided already. The mean of the codes tracked 0.9 FS within 0.01% FS.

The normal range is now the largest magnitude of I1 and Q over every stable DC input up to 0.9 FS, and a DC input is stable when its mean code tracks the input and I1 stays inside OTA1's swing. `make overload` then gives stability to 0.9 FS and recovery within 5 cycles at every corner.
