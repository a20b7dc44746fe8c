# OTA1 input quad out of balance after extraction

With OTA1 and the DAC extracted, VDDA rejection at tt without mismatch was 81.6 dB, against 119.1 dB on the schematics. The extraction gave inp 29.30 fF of wiring capacitance and inn 26.18 fF, of which 11.91 and 10.05 fF went to tail. The lower input row was the upper one mirrored rather than turned, so its fold buses sat at other heights than those of the upper row, and both inp lanes joined above the quad while both inn lanes joined below it. The outputs differed as well (outp 47.41 fF, outn 48.77 fF), because the cascode, source and folding-source rows placed their two devices in ABBA or ABA order, which a mirror about the block's axis does not map onto itself with the two sides exchanged.

The lower input row is now the upper one turned through 180 degrees with its buses and ties. A gate lane runs over the outer finger of each upper device and over the inner finger of each lower one, so that no two lanes share a column, and two m4 tracks between the rows join them and leave the block side by side on its left edge. Every other row holds its n-side device left of the axis and its p-side device right of it, the folding sources as interleaved pairs, so the block is its own mirror image with the sides exchanged. Exact symmetry is not possible for a cross-coupled pair, because a net with devices on both sides of the axis must cross it, and its mirror image would cross at the same place on the same layer. The input tracks and the fold buses therefore keep one crossing each, placed where both nets see the same surroundings.

Extracted, inp and inn now carry 27.47 and 27.45 fF (10.71 and 10.70 fF of it to tail), outp and outn 41.54 and 41.70 fF, and the rejection at tt without mismatch is 109.9 dB (`signoff sim signoff/ludem.toml psrr --corner tt --samples 0`, OTA1 and the DAC extracted). A unit test on the netlist of `signoff extract` holds the inputs within 0.3 fF and the outputs within 1 fF of each other.
