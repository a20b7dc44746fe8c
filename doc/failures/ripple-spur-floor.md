# Ripple spur read the quantization floor

The ripple row takes the power of a model record with 50 mV of VDDA ripple at 100 kHz in the bins of the ripple's main lobe. With the coupling set to zero the same bins read -94.9 to -96.3 dBFS, so most of the published figure was quantization noise of the -3 dBFS tone, not ripple.

The model bench now also runs the record without ripple (same stimulus, no noise) and subtracts its power in the same bins. Because the floor scatters by a few dB from one record to the next, a difference smaller than the floor itself cannot be told from that scatter. The bench then prints the larger of the two records as a bound, and `ripple_above_floor` is 0. At the four corners without mismatch the ripple record lay at or below the floor, so every figure is such a bound (-96.4 to -92.3 dBFS).

In two mismatch samples at tt the spur stood clear of the floor, and the subtraction gave -93.9 and -86.3 dBFS where the ripple records read -91.7 and -85.7 dBFS.
