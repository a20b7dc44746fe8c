* an extraction cut short before the end of its subcircuit
.subckt pair inp inn outp outn tail vss
C0 inp inn 1.5f
C1 inp vss 2e-15
