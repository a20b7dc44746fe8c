.subckt ladder vrefp vrefn t8 t10 t12 t14 t16 t18 t20 vss

* 28 units of 1.43 kOhm, about 20 uA from 0.8 V
xr28 vrefp n27 vss sky130_fd_pr__res_high_po w=1 l=3.25
xr27 n27 n26 vss sky130_fd_pr__res_high_po w=1 l=3.25
xr26 n26 n25 vss sky130_fd_pr__res_high_po w=1 l=3.25
xr25 n25 n24 vss sky130_fd_pr__res_high_po w=1 l=3.25
xr24 n24 n23 vss sky130_fd_pr__res_high_po w=1 l=3.25
xr23 n23 n22 vss sky130_fd_pr__res_high_po w=1 l=3.25
xr22 n22 n21 vss sky130_fd_pr__res_high_po w=1 l=3.25
xr21 n21 n20 vss sky130_fd_pr__res_high_po w=1 l=3.25
xr20 n20 n19 vss sky130_fd_pr__res_high_po w=1 l=3.25
xr19 n19 n18 vss sky130_fd_pr__res_high_po w=1 l=3.25
xr18 n18 n17 vss sky130_fd_pr__res_high_po w=1 l=3.25
xr17 n17 n16 vss sky130_fd_pr__res_high_po w=1 l=3.25
xr16 n16 n15 vss sky130_fd_pr__res_high_po w=1 l=3.25
xr15 n15 n14 vss sky130_fd_pr__res_high_po w=1 l=3.25
xr14 n14 n13 vss sky130_fd_pr__res_high_po w=1 l=3.25
xr13 n13 n12 vss sky130_fd_pr__res_high_po w=1 l=3.25
xr12 n12 n11 vss sky130_fd_pr__res_high_po w=1 l=3.25
xr11 n11 n10 vss sky130_fd_pr__res_high_po w=1 l=3.25
xr10 n10 n9 vss sky130_fd_pr__res_high_po w=1 l=3.25
xr9 n9 n8 vss sky130_fd_pr__res_high_po w=1 l=3.25
xr8 n8 n7 vss sky130_fd_pr__res_high_po w=1 l=3.25
xr7 n7 n6 vss sky130_fd_pr__res_high_po w=1 l=3.25
xr6 n6 n5 vss sky130_fd_pr__res_high_po w=1 l=3.25
xr5 n5 n4 vss sky130_fd_pr__res_high_po w=1 l=3.25
xr4 n4 n3 vss sky130_fd_pr__res_high_po w=1 l=3.25
xr3 n3 n2 vss sky130_fd_pr__res_high_po w=1 l=3.25
xr2 n2 n1 vss sky130_fd_pr__res_high_po w=1 l=3.25
xr1 n1 vrefn vss sky130_fd_pr__res_high_po w=1 l=3.25

* tap resistors
* Each tap reaches its comparators through its own resistor, sized so that every tap shows
* 10.8 kOhm. With the comparator's reference resistor the taps then drive the comparators
* through the same 12 kOhm as the signal inputs, so the kick-back settles alike on both sides.
xtap8 n8 t8 vss sky130_fd_pr__res_high_po w=1 l=6.67
xtap10 n10 t10 vss sky130_fd_pr__res_high_po w=1 l=3.52
xtap12 n12 t12 vss sky130_fd_pr__res_high_po w=1 l=1.63
xtap14 n14 t14 vss sky130_fd_pr__res_high_po w=1 l=1.0
xtap16 n16 t16 vss sky130_fd_pr__res_high_po w=1 l=1.63
xtap18 n18 t18 vss sky130_fd_pr__res_high_po w=1 l=3.52
xtap20 n20 t20 vss sky130_fd_pr__res_high_po w=1 l=6.67

* tap wires to the seven comparators
ct8 t8 vss 15f
ct10 t10 vss 15f
ct12 t12 vss 15f
ct14 t14 vss 15f
ct16 t16 vss 15f
ct18 t18 vss 15f
ct20 t20 vss 15f

.ends
