# Integrators and logic released at different edges

The clocks cell sampled rst_n with a latch that was transparent while phi1 was high, and held the integrators and stopped phi2 and phi2e from its output, while the DWA logic was cleared asynchronously by the raw rst_n to zero bits. Every testbench released reset 100 ns into a cycle, inside phi2, where both reached the same rise of phi1. A release inside phi1 freed the integrators at once, but the logic had registered its reset value at that rise of phi1, so the first phi2 fed back -1 FS on top of the input. At 0.5 FS and tt I1 reached 596 mV and Q 1273 mV against 142 and 312 mV for a release inside phi2, and the loop needed about 8 cycles to regulate. A pulse of rst_n that missed phi1 cleared the pointer and the bits in the middle of phi2 while the integrators were never held.

The clocks cell now holds a synchroniser, a flip-flop clocked by the rise of p1 whose clear is rst_n. Its output hold_b asserts one gate after rst_n falls, in any phase, releases just after the first rise of phi1 that finds rst_n high, and drives the integrators' reset switches, the gating of phi2 and phi2e, and the logic's reset. The logic's registered bits reset to a count of 3 from unit 0, so the first phi2 after every release feeds back -1/7 FS. The `reset_release` bench releases reset 30 ns and 100 ns into a cycle at +0.9 FS at every corner, and holds the count of that first phi2 and I1's excursion in the 16 cycles after it.
