* transmission gate, lvt devices only
.subckt dac_tg a b on on_b vddd vss wn=1 wp=2
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a on_b b vddd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dac_tg

.subckt dac_inv in out vddd vss wn=0.42 wp=0.84
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vddd vddd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dac_inv

* The bit selects the unit's reference during phi1, and a phase gate joins it to the
* bottom plate in phi2. The negative side swaps the two references, so both reference
* gates are sized alike.
.subckt dac_unit vin high low top bit p1 p1_b p2 p2_b vddd vss
xcu top bottom sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8

* sampling switch, about 2 kOhm worst at ss_cold against the 1 kOhm source
xin vin bottom p1 p1_b vddd vss dac_tg wn=6 wp=12

* local driver
xbitinv bit bit_b vddd vss dac_inv

* reference select, settled long before phi2
* The two gates can overlap for a few tens of ps when the bit changes early in phi1.
* The brief current between the references has settled before any sampling edge.
xhigh high select bit bit_b vddd vss dac_tg wn=2 wp=8
xlow low select bit_b bit vddd vss dac_tg wn=2 wp=8

* phase gate, the reference path totals at most 2.3 kOhm (ss_hot)
xphase select bottom p2 p2_b vddd vss dac_tg wn=2 wp=8
.ends dac_unit

.subckt dac vinp vinn vrefp vrefn sump sumn b0 b1 b2 b3 b4 b5 b6 p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b vddd vss

* positive units
xup0 vinp vrefp vrefn topp b0 p1 p1_b p2 p2_b vddd vss dac_unit
xup1 vinp vrefp vrefn topp b1 p1 p1_b p2 p2_b vddd vss dac_unit
xup2 vinp vrefp vrefn topp b2 p1 p1_b p2 p2_b vddd vss dac_unit
xup3 vinp vrefp vrefn topp b3 p1 p1_b p2 p2_b vddd vss dac_unit
xup4 vinp vrefp vrefn topp b4 p1 p1_b p2 p2_b vddd vss dac_unit
xup5 vinp vrefp vrefn topp b5 p1 p1_b p2 p2_b vddd vss dac_unit
xup6 vinp vrefp vrefn topp b6 p1 p1_b p2 p2_b vddd vss dac_unit

* negative units
xun0 vinn vrefn vrefp topn b0 p1 p1_b p2 p2_b vddd vss dac_unit
xun1 vinn vrefn vrefp topn b1 p1 p1_b p2 p2_b vddd vss dac_unit
xun2 vinn vrefn vrefp topn b2 p1 p1_b p2 p2_b vddd vss dac_unit
xun3 vinn vrefn vrefp topn b3 p1 p1_b p2 p2_b vddd vss dac_unit
xun4 vinn vrefn vrefp topn b4 p1 p1_b p2 p2_b vddd vss dac_unit
xun5 vinn vrefn vrefp topn b5 p1 p1_b p2 p2_b vddd vss dac_unit
xun6 vinn vrefn vrefp topn b6 p1 p1_b p2 p2_b vddd vss dac_unit

* top plate reset, carries seven units at 0.5 V
xresetp topp vrefn p1e p1e_b vddd vss dac_tg wn=8 wp=2
xresetn topn vrefn p1e p1e_b vddd vss dac_tg wn=8 wp=2

* top plate to summing node, about 110 Ohm at ss_cold
xsharep topp sump p2e p2e_b vddd vss dac_tg wn=16 wp=4
xsharen topn sumn p2e p2e_b vddd vss dac_tg wn=16 wp=4

.ends dac
