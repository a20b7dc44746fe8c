# Model's second integrator read at the wrong instant

The model first derived a1 and a2 from the capacitances and OTA2's gain at 1 Hz (0.906 and 1.861 at ss_hot), while one-cycle fits of the transistor runs gave about 1.03 and 1.79. The first clocked block run of int2_net with OTA2 fitted Q[n] - Q[n-1] = a2 I1[n-1] + a1 (I1[n] - I1[n-1]) - leak Q[n-1] + c on Q read 1 ns before phi2e falls, and gave a2 = 0.959 and a1 = 1.857 at ss_hot. Replayed through a transistor record at 0 FS (ss_hot), that model missed Q by 6.6 mV rms, in a pattern of about 0.15 times I1 of the cycle before.

The transistor record shows why. Q has not settled when the comparators decide, and goes on settling through phi1 (67.2 mV when read, 73.0 mV at the end of phi1 in one cycle at ss_hot). A fit on the read values mixes the charge balance with the part still missing, which depends on the step's size and waveform, so it differs between a block run and the loop, and between records. The comparators' kick-back at the start of phi2 slows the settling further, and a filter-only load does not show it.

The clocked run now drives I1 with the step response of OTA1 from its own block run (the DAC's kick through Ci1, then OTA1's settling) in steps of at most 0.12 V. The seven comparators on their ladder load Q, clocked as in the modulator. The charge balance is fitted on Q at the end of phi1, and the share of each step still missing when the comparators decide is fitted on the read value. The model keeps the settled Q as its state and decides on the read value. At ss_hot the fit gives a2 = 0.937, a1 = 1.865, a leak of 1.26% and an unsettled share of 4.9%, with 0.16 mV rms of misfit. The same replay now misses Q by 1.3 mV rms and I1 by 0.23 mV rms, and matches every code.
