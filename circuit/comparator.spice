.subckt comparator inp inn refp refn clk out vddd vss

* input isolation
* Each input reaches its gate through 12 kOhm and 0.1 pF, so the kick-back of this comparator
* during its decision stays off the shared OTA2 outputs and ladder taps. A reference input
* has only 1.2 kOhm here, because its tap already shows 10.8 kOhm.
xrinp inp ginp vss sky130_fd_pr__res_high_po w=1 l=35.72
xrinn inn ginn vss sky130_fd_pr__res_high_po w=1 l=35.72
xrrefp refp grefp vss sky130_fd_pr__res_high_po w=1 l=2.55
xrrefn refn grefn vss sky130_fd_pr__res_high_po w=1 l=2.55
xcinp ginp vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcinn ginn vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcrefp grefp vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcrefn grefn vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* kick-back cancellation
* Each dummy matches its input device and has source and drain on clk. It holds a channel
* while clk is low and gives the charge back when clk rises, as the input device forms its
* own. Without it the ladder taps take longer than the reset phase to recover.
xkinp clk ginp clk vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
xkrefn clk grefn clk vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
xkinn clk ginn clk vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
xkrefp clk grefp clk vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6

* clocked tail
* the tail is held at vddd in reset, so the input channels empty fully and match the dummies
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xtailp tail clk vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pairs, left side sums inp and refn
* 12 um2 each for offset, since the weak device of an outer comparator adds little gm
xinp left ginp tail vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
xrefn left grefn tail vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
xinn right ginn tail vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
xrefp right grefp tail vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6

* cross-coupled latch
xnl latchl latchr left vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr latchr latchl right vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl latchl latchr vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr latchr latchl vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset while clk is low
xrl latchl clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrr latchr clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrsl left clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrsr right clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output buffers
* the unused right buffer and its load keep both latch nodes equally loaded
xbnl out latchl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbpl out latchl vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xbnr spare latchr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbpr spare latchr vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* wire to the logic
cout out vss 10f
cspare spare vss 10f

.ends
