# Threshold search moved its input during evaluation

The comparator block run searches all seven thresholds at once. Each comparator's input is moved after every decision by the next step of a bisection. The first deck moved the input 45 to 63 ns after the clock rose, while the comparators were still evaluating. In the run of the planted Cs2 fault at ss_hot and ff_cold, the middle comparator decided high with well under 1 mV of overdrive on its first trial (Q exactly at the symmetric point, with its threshold near 0 V). When the input then moved 11 mV down, the weakly regenerated latch flipped, and the search went the wrong way. The bench stopped with "comparator 3 had not decided", so two of the four fault runs gave no SNDR, and the sign-off could not count the fault as caught.

In the modulator Q holds still while the comparators evaluate, so this was a fault of the bench, not of the comparator. The deck now holds each decision from 40 to 45 ns after the clock rises, and moves the input only while the clock is low. In CI run 6 the planted fault then gave 63.8 to 67.2 dB at the four corners, and the unpatched bench gave the thresholds of the first deck within 0.5 mV at tt.
