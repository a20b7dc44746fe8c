# Reset released inside the logic's removal window

The first synchroniser released hold_b one flip-flop delay after phi1 rose, 0.37 to 0.80 ns after the pin in the clocks cell alone and 0.72 to 1.46 ns in the modulator, where hold_b drives the gates of both reset cells. The logic's flip-flops are clocked by the same rise of phi1 through the flow's clock tree, so the release reached them near their removal window. With the release taken at 0.4 ns, the slow corner's removal check needed about 1.0 ns and passed only because the flow's hold repair had put a delay gate on rst_n.

The release of hold now passes through an RC of res_high_po (31 kOhm) and MIM (about 0.15 pF) and a NOR with the undelayed signal, so hold asserts as before but releases 3.9 to 7.6 ns after phi1 rises. The SDC takes 3.5 to 8.0 ns, and the removal slack is 2.5 ns at slow and 3.2 ns at fast with no delay gate. The integrators are released that much later inside phi1, long before phi1e falls.
