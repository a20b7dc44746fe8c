* supplies and references
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vrefp_source refp_source 0 1.3
rrefp refp_source vrefp 50
vrefn_source refn_source 0 0.5
rrefn refn_source vrefn 50
vcm_source cm_source 0 0.9
rcm cm_source vcm 50

* input through 1 kOhm a side
vinp_source inp_source 0 sin({0.9 + 0.4 * vin_dc} {0.4 * vin_amplitude} {vin_hz} 0 0 0)
rinp inp_source vinp 1k
vinn_source inn_source 0 sin({0.9 - 0.4 * vin_dc} {0.4 * vin_amplitude} {vin_hz} 0 0 180)
rinn inn_source vinn 1k

* phases through 100 Ohm, 1 ns edges, starting inside phi1
* Each deck drives rst_n through 100 Ohm itself.
vphi1_source phi1_source 0 pulse({vddd} 0 57n 1n 1n 66.5n 125n)
rphi1 phi1_source phi1 100
vphi1e_source phi1e_source 0 pulse({vddd} 0 55n 1n 1n 68.5n 125n)
rphi1e phi1e_source phi1e 100
vphi2_source phi2_source 0 pulse(0 {vddd} 62.5n 1n 1n 56n 125n)
rphi2 phi2_source phi2 100
vphi2e_source phi2e_source 0 pulse(0 {vddd} 62.5n 1n 1n 54n 125n)
rphi2e phi2e_source phi2e 100

xdut vinp vinn vrefp vrefn vcm phi1 phi1e phi2 phi2e rst_n code0 code1 code2 vdda vddd 0 ludem

* KLU factors the matrix that the extracted coupling capacitors fill in about a quarter
* faster than the default solver, with the same codes. It is kept out of the noise bench,
* where it fails.
.options klu
