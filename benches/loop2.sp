loop2 ota2 differential and common-mode loop gain, integrating phase and phi1

.include loop_rig.spice
.include loop_quantizer.spice

* loop probes
* Differential: a series source and a shunt current at the ota2 input pins.
* Common mode: the same pair between the sensed node and the folding source gates.
vprobep sum2p g2p dc 0 ac 0
vproben sum2n g2n dc 0 ac 0
ishuntp 0 g2p dc 0 ac 0
ishuntn 0 g2n dc 0 ac 0
vcmseries cmfbgate2 cmfb2 dc 0 ac 0
icmshunt 0 cmfbgate2 dc 0 ac 0

* ota1 loops closed
vzerop g1p sum1p 0
vzeron g1n sum1n 0
vzerocm cmfbgate1 cmfb1 0

* names for the shared control block
vname_outp probe_outp qp 0
vname_outn probe_outn qn 0
vname_sump probe_sump sum2p 0
vname_sumn probe_sumn sum2n 0
vname_gp probe_gp g2p 0
vname_gn probe_gn g2n 0
vname_cmfb probe_cmfb cmfb2 0
vname_gate probe_gate cmfbgate2 0

.include loop_control.spice

.end
