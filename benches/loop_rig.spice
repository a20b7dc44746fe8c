* leaf cells, for configurations that supply only the drawn one
.include ../circuit/clocks.spice
.include ../circuit/bias.spice
.include ../circuit/dac.spice
.include ../circuit/int1_caps.spice
.include ../circuit/ota1.spice
.include ../circuit/int2_net.spice
.include ../circuit/ota2.spice
.include ../circuit/reset.spice

* supplies
vdda vdda 0 dc {vdd} ac 0
vddd vddd 0 {vddd}

* references and common mode through 50 Ohm
vrefp_source vrefp_s 0 dc 1.3 ac 0
rrefp vrefp_s vrefp 50
vrefn_source vrefn_s 0 dc 0.5 ac 0
rrefn vrefn_s vrefn 50
vcm_source vcm_s 0 0.9
rvcm vcm_s vcm 50

* zero input through 1 kOhm
vinp_source vinp_s 0 0.9
rinp vinp_s vinp 1k
vinn_source vinn_s 0 0.9
rinn vinn_s vinn 1k

* phases through 100 Ohm, held at their integrating-phase (phi2) levels
vphi1 p1_s 0 0
vphi1b p1b_s 0 {vddd}
vphi1e p1e_s 0 0
vphi1eb p1eb_s 0 {vddd}
vphi2 p2_s 0 {vddd}
vphi2b p2b_s 0 0
vphi2e p2e_s 0 {vddd}
vphi2eb p2eb_s 0 0
vlatch latch_s 0 0
rphi1 p1_s p1 100
rphi1b p1b_s p1_b 100
rphi1e p1e_s p1e 100
rphi1eb p1eb_s p1e_b 100
rphi2 p2_s p2 100
rphi2b p2b_s p2_b 100
rphi2e p2e_s p2e 100
rphi2eb p2eb_s p2e_b 100
rlatch latch_s latch 100

* every dac bit set
vbits bits_s 0 {vddd}
rbits bits_s bits 100

* bias
xbias vbp vbpc1 vbpc2 vbnc vbn vdda 0 bias

* first integrator
xdac vinp vinn vrefp vrefn sum1p sum1n bits bits bits bits bits bits bits p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b vddd 0 dac
xci1 sum1p i1p sum1n i1n int1_caps
xota1 g1p g1n i1n i1p cmfb1 cmfbgate1 vcm vbp vbpc1 vbnc vbn p1 p1_b p2 p2_b vdda 0 ota1

* second integrator
xint2 i1p i1n sum2p sum2n qp qn vcm vrefn p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b vddd 0 int2_net
xota2 g2p g2n qn qp cmfb2 cmfbgate2 reference2 vcm vbp vbn p1 p1_b p2 p2_b vdda 0 ota2

* reset switches, released
xreset1 i1p i1n sum1p sum1n cmfb1 vbn vcm vrefn 0 vddd vddd 0 reset wn=4 wp=8
xreset2 qp qn sum2p sum2n cmfb2 reference2 vcm vrefn 0 vddd vddd 0 reset wn=8 wp=16

* wire estimates between blocks
cwire_i1p i1p 0 30f
cwire_i1n i1n 0 30f
cwire_qp qp 0 40f
cwire_qn qn 0 40f

* bench-only dc paths, poles near 60 Hz
* The series sources start at 0.4 V, for summing nodes at 0.5 V below outputs at 0.9 V.
rdc1p i1p dc1p 1g
vdc1p dc1p sum1p 0.4
rdc1n i1n dc1n 1g
vdc1n dc1n sum1n 0.4
rdc2p qp dc2p 1g
vdc2p dc2p sum2p 0.4
rdc2n qn dc2n 1g
vdc2n dc2n sum2n 0.4
vcmfb1 cmfb1_s 0 0.85
rcmfb1 cmfb1_s cmfb1 1g
vcmfb2 cmfb2_s 0 0.85
rcmfb2 cmfb2_s cmfb2 1g
