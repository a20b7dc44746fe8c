* two-input cell with known wiring totals: inp 3.75 fF, inn 2.7 fF, outp 3.25 fF, outn 4 fF
.subckt pair inp inn outp outn tail vss
X0 outn inp tail tail sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=1 l=1
X1 outp inn tail tail sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=1 l=1
C0 inp inn 1.5f
C1 inp vss 2e-15
C2 inn vss 1.2f
C3 outp inp 0.25f
C4 outn outp 3f
C5 vss outn 1.0e-15
.ends pair
