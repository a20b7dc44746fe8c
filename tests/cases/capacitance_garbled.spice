* a capacitor whose value is not a number
.subckt pair inp inn outp outn tail vss
C0 inp inn 1.5f
C1 inp vss 2.0xf
C2 inn vss 1.2f
.ends pair
