.subckt bias vbp vbpc1 vbpc2 vbnc vbn vdda vss

* beta multiplier core, 12.5 uA a branch
* Both PMOS are cascoded from vbpc1, with vbp taken below the second cascode, so they
* share one drain voltage. ncore2 is cascoded from vbnc. Neither ratio then follows
* VDDA, and the current moves about 0.4% per 100 mV of VDDA instead of 2.9%.
xpcore1 pcore1 vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcas1 ncore vbpc1 pcore1 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcore2 pcore2 vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcas2 vbp vbpc1 pcore2 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncore1 ncore ncore vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncas2 vbp vbnc ncore2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xncore2 ncore2 ncore ndegen vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrcore ndegen vss vss sky130_fd_pr__res_high_po w=1.41 l=29

* start-up
xpstart nstart vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnsense nstart ncore vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnstart vbp nstart ncore vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* folding source reference
xpn vbn vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* nmos cascode gate, replica source lifted by the resistor drop
xpnc vbnc vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnnc vbnc vbnc nncas vss sky130_fd_pr__nfet_01v8_lvt w=1.67 l=0.5 ad=0.48 as=0.48 pd=4.0 ps=4.0
xrnc nncas vss vss sky130_fd_pr__res_high_po w=1.41 l=150

* pmos cascode gates
* The cascoded sink mirrors ncore1, whose current does not follow VDDA, so both gates keep
* a fixed drop below VDDA. Fed from vbn they moved 8% less than VDDA and set the rejection.
* vbpc1 sits 0.28 V below vbpc2, for ota1 and the core, so that their sources sit well
* inside saturation where a residual move of the gate changes their current least. ota2
* keeps vbpc2, 0.75 V below VDDA at tt, for the swing of Q.
xrpc vdda npcas vss sky130_fd_pr__res_high_po w=1.41 l=50
xppc vbpc2 vbpc2 npcas vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrtap vbpc2 vbpc1 vss sky130_fd_pr__res_high_po w=1.41 l=109
xnpcas vbpc1 vbnc npc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnpc npc ncore vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends bias
