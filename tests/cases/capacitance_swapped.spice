* the small cell with the two inputs' values exchanged and every capacitor's nets in the other order
.subckt pair inp inn outp outn tail vss
X0 outn inp tail tail sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=1 l=1
X1 outp inn tail tail sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=1 l=1
C0 inn inp 1.5f
C1 vss inn 2e-15
C2 vss inp 1.2f
C3 inn outn 0.25f
C4 outp outn 3f
C5 outp vss 1.0e-15
.ends pair
