.subckt clocks_inv in out vddd vss wn=0.42 wp=0.84
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vddd vddd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clocks_inv

* Two inverters lead to the true output and three to the complement. With the
* loads below, the two outputs cross within 0.2 ns of each other at every corner.
.subckt clocks_phase in out out_b vddd vss wn=1 wp=2 wnb=1 wpb=2
xfirst in first vddd vss clocks_inv wn=0.84 wp=1.68
xtrue first out vddd vss clocks_inv wn={wn} wp={wp}
xsecond first second vddd vss clocks_inv
xcomplement second out_b vddd vss clocks_inv wn={wnb} wp={wpb}
.ends clocks_phase

.subckt clocks_nand a b out vddd vss wn=1.68 wp=1.68
xna out a stack vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb stack b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa out a vddd vddd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb out b vddd vddd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clocks_nand

.subckt clocks_nor a b out vddd vss wn=0.42 wp=1.68
xna out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa stack a vddd vddd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb out b stack vddd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clocks_nor

.subckt clocks_tg a b on on_b vddd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp a on_b b vddd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends clocks_tg

* As clocks_phase, with the phase passed only while enable is high.
.subckt clocks_gated_phase in enable out out_b vddd vss wn=1 wp=2 wnb=1 wpb=2
xfirst in enable first vddd vss clocks_nand
xtrue first out vddd vss clocks_inv wn={wn} wp={wp}
xsecond first second vddd vss clocks_inv
xcomplement second out_b vddd vss clocks_inv wn={wnb} wp={wpb}
.ends clocks_gated_phase

.subckt clocks phi1 phi1e phi2 phi2e rst_n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b latch hold hold_b vddd vss

* phi1, fourteen sampling gates and both CMFB refreshes
xphase1 phi1 p1 p1_b vddd vss clocks_phase wn=1.5 wp=3 wnb=3 wpb=8

* reset synchroniser, a flip-flop on the rise of p1 with rst_n as its clear
* held rises one gate after rst_n falls, in any phase, and falls only at a rise of p1
* after rst_n has risen. hold follows it and holds both integrators, stops phi2 and phi2e,
* and resets the logic, so a pulse of any length resets all of them or none. A release
* within picoseconds of p1's rise can leave the master undecided. It resolves within
* phi1's 57 ns, well before phi2, and hold then falls at this edge or the next.
xarm vddd armed p1_b p1 vddd vss clocks_tg
xarmed armed rst_n armed_b vddd vss clocks_nand wn=0.84 wp=0.84
xarm_keep armed_b armed_keep vddd vss clocks_inv
xarm_loop armed_keep armed p1 p1_b vddd vss clocks_tg
xslave armed_b slave p1 p1_b vddd vss clocks_tg
xslave_inverse slave slave_b vddd vss clocks_inv
xheld slave_b rst_n held vddd vss clocks_nand wn=0.84 wp=0.84
xslave_loop held slave p1_b p1 vddd vss clocks_tg

* release delay
* hold asserts with held but falls only after held has been low for a few nanoseconds
* (4 to 8 ns after the rise of phi1 in the modulator), so the logic's flip-flops leave
* reset well past their removal time after that edge and long before the next.
xdelay held held_slow vss sky130_fd_pr__res_high_po w=0.35 l=30
xdelay_cap held_slow vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xdelay_first held_slow held_slow_b vddd vss clocks_inv
xdelay_second held_slow_b held_late vddd vss clocks_inv
xrunning held held_late running vddd vss clocks_nor
xhold running hold vddd vss clocks_inv wn=0.84 wp=1.68
xrelease hold hold_b vddd vss clocks_inv wn=0.84 wp=1.68

* phi2, fourteen phase gates and both CMFB refreshes
xphase2 phi2 hold_b p2 p2_b vddd vss clocks_gated_phase wn=1 wp=3 wnb=3 wpb=4

* early phases, top plate switches only
xphase1e phi1e p1e p1e_b vddd vss clocks_phase wn=0.5 wp=1 wnb=1 wpb=2
xphase2e phi2e hold_b p2e p2e_b vddd vss clocks_gated_phase wn=1 wp=2 wnb=1 wpb=2

* comparator clock
* The kick-back dummies of the seven comparators hold about 2.8 pF of channel on
* this node until it rises by 0.4 V, so the last stage is large.
xlatch1 phi2e latch_b vddd vss clocks_inv wn=0.84 wp=1.68
xlatch2 latch_b latch_in vddd vss clocks_inv wn=2 wp=4
xlatch3 latch_in latch vddd vss clocks_inv wn=8 wp=16

* clock routes
cp1 p1 vss 40f
cp1b p1_b vss 40f
cp2 p2 vss 40f
cp2b p2_b vss 40f
cp1e p1e vss 20f
cp1eb p1e_b vss 20f
cp2e p2e vss 20f
cp2eb p2e_b vss 20f
clatch latch vss 30f
chold hold vss 20f
choldb hold_b vss 20f
.ends clocks
