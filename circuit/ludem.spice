.subckt ludem vinp vinn vrefp vrefn vcm phi1 phi1e phi2 phi2e rst_n code0 code1 code2 vdda vddd vss

* clocks and bias
xclocks phi1 phi1e phi2 phi2e rst_n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b latch hold hold_b vddd vss clocks
xbias vbp vbpc1 vbpc2 vbnc vbn vdda vss bias

* first integrator
xdac vinp vinn vrefp vrefn sum1p sum1n b0 b1 b2 b3 b4 b5 b6 p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b vddd vss dac
xci1 sum1p i1p sum1n i1n int1_caps
xota1 sum1p sum1n i1n i1p cmfb1 cmfb1 vcm vbp vbpc1 vbnc vbn p1 p1_b p2 p2_b vdda vss ota1

* reset of both integrators while rst_n is low
xreset1 i1p i1n sum1p sum1n cmfb1 vbn vcm vrefn hold hold_b vddd vss reset wn=4 wp=8
xreset2 qp qn sum2p sum2n cmfb2 reference2 vcm vrefn hold hold_b vddd vss reset wn=8 wp=16

* second integrator and feed-forward
xint2 i1p i1n sum2p sum2n qp qn vcm vrefn p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b vddd vss int2_net
xota2 sum2p sum2n qn qp cmfb2 cmfb2 reference2 vcm vbp vbn p1 p1_b p2 p2_b vdda vss ota2

* quantizer, threshold j x 114.3 mV for comparator j + 3
xladder vrefp vrefn t8 t10 t12 t14 t16 t18 t20 vss ladder
xcompare0 qp qn t8 t20 latch raw0 vddd vss comparator
xcompare1 qp qn t10 t18 latch raw1 vddd vss comparator
xcompare2 qp qn t12 t16 latch raw2 vddd vss comparator
xcompare3 qp qn t14 t14 latch raw3 vddd vss comparator
xcompare4 qp qn t16 t12 latch raw4 vddd vss comparator
xcompare5 qp qn t18 t10 latch raw5 vddd vss comparator
xcompare6 qp qn t20 t8 latch raw6 vddd vss comparator

* logic, registered on phi1 and reset by the synchroniser's hold_b
* ngspice lowers the case of a sim_args path, so each run links the file into its own folder.
alogic_input [p1 hold_b vddd raw6 raw5 raw4 raw3 raw2 raw1 raw0] [logic_phi1 logic_reset logic_rotate logic_raw6 logic_raw5 logic_raw4 logic_raw3 logic_raw2 logic_raw1 logic_raw0] logic_input
alogic [logic_phi1 logic_reset logic_rotate logic_raw6 logic_raw5 logic_raw4 logic_raw3 logic_raw2 logic_raw1 logic_raw0] [logic_b6 logic_b5 logic_b4 logic_b3 logic_b2 logic_b1 logic_b0 logic_code2 logic_code1 logic_code0] dwa_logic
alogic_output [logic_b6 logic_b5 logic_b4 logic_b3 logic_b2 logic_b1 logic_b0 logic_code2 logic_code1 logic_code0] [b6 b5 b4 b3 b2 b1 b0 code2 code1 code0] logic_output
.model logic_input adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p)
.model dwa_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/dwa_cosim.vvp"] delay=100p)
.model logic_output dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} input_load=1e-15 t_rise=100p t_fall=100p)

* wire estimates between blocks
cwire_i1p i1p vss 30f
cwire_i1n i1n vss 30f
cwire_qp qp vss 40f
cwire_qn qn vss 40f
cwire_vbp vbp vss 50f
cwire_vbpc1 vbpc1 vss 50f
cwire_vbnc vbnc vss 50f
cwire_vbn vbn vss 50f
* summing nodes, 13 um from the DAC's pins to OTA1's beside it, at 0.1 fF/um
cwire_sum1p sum1p vss 1.3f
cwire_sum1n sum1n vss 1.3f

.ends ludem
