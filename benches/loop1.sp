loop1 ota1 differential and common-mode loop gain, integrating phase and phi1

.include loop_rig.spice
.include loop_quantizer_load.spice

* loop probes
* Differential: a series source and a shunt current at the ota1 input pins.
* Common mode: the same pair between the sensed node and the folding source gates.
vprobep sum1p g1p dc 0 ac 0
vproben sum1n g1n dc 0 ac 0
ishuntp 0 g1p dc 0 ac 0
ishuntn 0 g1n dc 0 ac 0
vcmseries cmfbgate1 cmfb1 dc 0 ac 0
icmshunt 0 cmfbgate1 dc 0 ac 0

* ota2 loops closed
vzerop g2p sum2p 0
vzeron g2n sum2n 0
vzerocm cmfbgate2 cmfb2 0

* names for the shared control block
vname_outp probe_outp i1p 0
vname_outn probe_outn i1n 0
vname_sump probe_sump sum1p 0
vname_sumn probe_sumn sum1n 0
vname_gp probe_gp g1p 0
vname_gn probe_gn g1n 0
vname_cmfb probe_cmfb cmfb1 0
vname_gate probe_gate cmfbgate1 0

.include loop_control.spice

.end
