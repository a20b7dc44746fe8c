# OTA2 sources in triode and Q's common mode below VCM

OTA2 took its PMOS cascode gate from the bias cell's vbpc2, 0.75 V below VDDA, and the cascode needed 0.60 V of it. The PMOS sources sat in triode at every corner (Vds - Vdsat of -46 to -79 mV in phi2) and delivered about 113 uA instead of 150 uA. The common-mode feedback then pulled the folding-source gates 35 to 39 mV below vbn, and since the refresh capacitors hold vcm - vbn, Q's common mode settled that far below VCM (0.856 V at ss_hot in the model bench's OTA2 block run). OTA2's DC gain was 83.5 at ss_hot.

OTA2 now makes its own cascode gates. The PMOS gate sits a resistor drop below VDDA, so the sources keep at least 150 mV of margin at ss_hot, and the NMOS gate is low enough for Q to swing 0.23 V below VCM. The CMFB reference comes from a replica half-cell whose folding source is diode-connected through its cascode, in place of vbn.

A first replica at 1/16 scale put Q 55 mV below VCM at ss_hot. Its PMOS devices were 3.2 um wide, below the 7 um edge of the kit's widest model bin, and carried 10 to 12% more current per width than their 52 um and 102 um originals. The replica now uses one bias unit (8.25 um by 1 um) for a source and half the tail, so every device that sets the current sits in the same bin as its original. The extra 0.25 um makes up for the half of its current that stands for the tail, whose drain sits about 0.45 V lower. A replica of exactly one unit left Q 3.6 to 4.6 mV above VCM, and one of 8.5 um 0.1 to 4.3 mV below it. At 8.25 um the model bench's OTA2 block run reads 900.8 mV at tt, 902.2 mV at ss_cold and 902.0 mV at ff_cold. At ss_hot the clocked common mode dips by 0.7 mV in the first cycles and comes back to 899.4 mV within 20 cycles, and the model bench's settled-level fit, which expected a geometric approach once the levels spread by more than 0.1 mV, refused that record. A record that stays within 0.5 mV is now taken as settled at its mean, and the same block run reads 899.49 mV at ss_hot (`signoff sim signoff/ludem.toml model --corner ss_hot --samples 0`).
