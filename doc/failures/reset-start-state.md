# Modulator started only from an initial condition

The top level held an initial condition on the integrator nodes, and the modulator testbench gave each common-mode control node a 1 GOhm path to vbn, so no run showed that the product starts by itself. From 0 V supplies with neither, the loop regulated only after 28 to 33 cycles. The common-mode feedback keeps its error as the charge on its sense capacitors, and the refresh removes only a fifth to a quarter of it each cycle, so tying the control node alone during reset would have left the outputs free to run to a rail.

A reset cell now holds each amplifier's outputs at VCM, its summing nodes at VREFN and its control node at its reference while reset is asserted. The first cut left the phases running during reset. The DAC then moved its charge into the held summing nodes in every phi2, the minimum-size clamps could not hold them, and I1 started 0.24 V out of balance at tt. The clocks cell then sampled rst_n while phi1 was high and stopped phi2 and phi2e for as long as reset was asserted, so no charge reached a held node. That latch released the integrators at a different edge from the logic and was replaced by a synchroniser (see the note "Integrators and logic released at different edges").

Minimum-size output clamps also left Q 207 mV and I1 46 mV above VCM at ss_cold, because each clamp carries the amplifier's common-mode imbalance with its control node at the reference. OTA1's output clamps are now 4/0.15 um with 8/0.35 um, which moves the settling figure at ss_hot from 40.2 ns to 40.3 ns, and OTA2's are 8 um with 16 um. The held levels are then I1 0.915 V and Q 0.913 V at ss_cold. I1's common mode still moves about 30 mV after release toward its settled level, which the refresh switches' charge sets 12 to 18 mV below VCM, so OTA1's common-mode loop sets how soon the loop regulates.
