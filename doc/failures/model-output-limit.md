# Model clipped its OTAs where their gain halves

The block runs give each OTA's swing as the differential output where its gain has fallen to half. The first model used that swing both for the drop of gain with output level and as a hard limit. In one mismatch sample at ss_hot (sample 7), OTA2's swing was 0.383 V while the lowest threshold sat at -0.384 V, so Q could never reach it. Code 0 disappeared, the loop overloaded at the -3 dBFS peaks, and the model gave 55.9 dB SNDR and 62.7 dBc SFDR, against 71.5 to 74.8 dB in the other nine samples of that corner.

The transistor OTA still has gain past that point, so the limit was the model's. The OTA block runs now also search for the output where the gain falls to a tenth (`limit_v`), and the model clips there while its gain still drops from the swing on. OTA2 of sample 7 reaches a tenth of its gain at 0.89 V, and the sample then gave 74.0 dB, within the 73.0 to 74.7 dB of the ten ss_hot samples. Note that this sample lies outside the sign-off, which runs its mismatch samples at tt, and was found in a `signoff sim` run of all four corners.
