.subckt int2_tg a b on on_b vddd vss wn=1 wp=2
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a on_b b vddd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends int2_tg

.subckt int2_net i1p i1n sump sumn qp qn vcm vrefn p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b vddd vss

* sampling capacitors, one 32 fF unit each
* Every capacitor here is small on purpose. In phi2 Cff moves OTA2's summing node, OTA2
* restores it slowly under the load of the seven comparators, and Cff draws the charge of
* that recovery from the first integrator. Larger units keep I1 outside its 0.1% band past
* the 45 ns that its settling allows.
xcsp topp bottomp sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xcsn topn bottomn sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86

* bottom plate switches, a few kOhm is enough for 32 fF
xsamplep i1p bottomp p1 p1_b vddd vss int2_tg wn=2 wp=4
xsamplen i1n bottomn p1 p1_b vddd vss int2_tg wn=2 wp=4
xcmp vcm bottomp p2 p2_b vddd vss int2_tg wn=2 wp=4
xcmn vcm bottomn p2 p2_b vddd vss int2_tg wn=2 wp=4

* top plate switches near 0.5 V, where the nmos carries the current
xresetp topp vrefn p1e p1e_b vddd vss int2_tg wn=1 wp=1
xresetn topn vrefn p1e p1e_b vddd vss int2_tg wn=1 wp=1
xsharep topp sump p2e p2e_b vddd vss int2_tg wn=1 wp=1
xsharen topn sumn p2e p2e_b vddd vss int2_tg wn=1 wp=1

* feed-forward capacitors
* Cff is crossed (i1n to sump) so that a1 = 2 adds to the Cs2 path. A direct
* capacitor inverts against the switched one and puts both loop poles at z = 2.
xffp0 sump i1n sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xffp1 sump i1n sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xffn0 sumn i1p sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xffn1 sumn i1p sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86

* integrating capacitors, a2 = Cs2 / Ci2 = 1
xcip sump qp sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xcin sumn qn sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86

* estimated wiring
cbottomp bottomp vss 3f
cbottomn bottomn vss 3f
ctopp topp vss 3f
ctopn topn vss 3f
csump sump vss 10f
csumn sumn vss 10f
.ends int2_net
