# VDDA rejection set by the bias generator

With OTA1 and the DAC extracted, the worst of ten psrr samples at tt was 57.9 dB against the 65 dB design target, and four samples missed it. The bias voltages of the worst sample were then replaced, one at a time, by ideal sources that follow VDDA exactly. All four together gave 72.8 dB, and vbpc alone gave 64.2 dB, so the leading path ran through the generator and mostly through the PMOS cascode gate.

Two causes were found. The beta multiplier's current moved 2.9% for 100 mV of VDDA, because pcore1 and ncore2 had drain voltages that followed VDDA while their partners were diodes. The vbpc branch was sunk by an uncascoded mirror of vbn, so vbpc followed VDDA about 8% short. OTA1's PMOS sources sat only 60 mV above saturation, where a small move of the cascode gate changes their current most, and the mismatch between the two sides turned that into a differential output.

Both PMOS of the core are now cascoded from one gate with vbp taken below the second cascode, and ncore2 is cascoded, so the current moves 0.4% per 100 mV. The vbpc branch is sunk by a cascoded mirror of ncore1. OTA1 and the core take their own cascode gate (vbpc1), 0.28 V below the gate that OTA2 keeps at its first level (vbpc2), which puts the sources about 190 mV into saturation. The ten samples then gave 66.5 to 89.7 dB (`signoff sim signoff/ludem.toml psrr --corner tt`, extracted OTA1 and DAC). The lower gate costs OTA1 headroom at the peak of the full-scale settling step, and settling at ss_hot rose from 38.9 ns to 40.2 ns.
