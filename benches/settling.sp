first integrator settling after a full-scale DAC step

* The 0.1% band is 0.4 mV, finer than the default tolerance on a 0.9 V node.
.options reltol=1e-4

* leaf cells, for configurations that supply only the drawn one
.include ../circuit/clocks.spice
.include ../circuit/bias.spice
.include ../circuit/dac.spice
.include ../circuit/int1_caps.spice
.include ../circuit/ota1.spice
.include ../circuit/int2_net.spice
.include ../circuit/reset.spice

* supplies
* The clocks get their own VDDD source to read their power apart.
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvddd_clocks vddd_clocks 0 {vddd}
vmid mid 0 {vddd/2}
vnear_high near_high 0 {0.95*vddd}
vnear_low near_low 0 {0.1*vddd}

* references and input through their source resistance
vrefp_source refp_source 0 1.3
rrefp refp_source vrefp 50
vrefn_source refn_source 0 0.5
rrefn refn_source vrefn 50
vcm_source cm_source 0 0.9
rcm cm_source vcm 50
vinp_source in_source 0 0.9
rinp in_source vinp 1k
rinn in_source vinn 1k

* phases through 100 Ohm, 1 ns edges, starting inside phi1
vphi1_source phi1_source 0 pulse({vddd} 0 57n 1n 1n 66.5n 125n)
rphi1 phi1_source phi1 100
vphi1e_source phi1e_source 0 pulse({vddd} 0 55n 1n 1n 68.5n 125n)
rphi1e phi1e_source phi1e 100
vphi2_source phi2_source 0 pulse(0 {vddd} 62.5n 1n 1n 56n 125n)
rphi2 phi2_source phi2 100
vphi2e_source phi2e_source 0 pulse(0 {vddd} 62.5n 1n 1n 54n 125n)
rphi2e phi2e_source phi2e 100

* dac bits alternate between all ones and all zeros, 5 ns into phi1
vbits_source bits_source 0 pulse({vddd} 0 130n 1n 1n 124n 250n)
rbits bits_source bits 100

xclocks phi1 phi1e phi2 phi2e vddd_clocks p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b latch hold hold_b vddd_clocks 0 clocks
xbias vbp vbpc1 vbpc2 vbnc vbn vdda 0 bias

* first integrator
xdac vinp vinn vrefp vrefn sum1p sum1n bits bits bits bits bits bits bits p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b vddd 0 dac
xci1 sum1p i1p sum1n i1n int1_caps
xota1 sum1p sum1n i1n i1p cmfb1 cmfb1 vcm vbp vbpc1 vbnc vbn p1 p1_b p2 p2_b vdda 0 ota1
xreset1 i1p i1n sum1p sum1n cmfb1 vbn vcm vrefn 0 vddd vddd 0 reset wn=4 wp=8

* second integrator input network, its summing node held at 0.5 V
xint2 i1p i1n sum2p sum2n qp qn vcm vrefn p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b vddd 0 int2_net
vsum2_source sum2_source 0 0.5
rsum2p sum2_source sum2p 50
rsum2n sum2_source sum2n 50
rqp cm_source qp 50
rqn cm_source qn 50

* loads the rest of the modulator puts on the clocks
* The seven comparator clocks are a nonlinear load. 0.9 pF draws the same charge
* from the latch driver as their kick-back dummies do at tt.
clatch_load latch 0 0.9p
cp1_load p1 0 20f
cp1b_load p1_b 0 20f
cp2_load p2 0 20f
cp2b_load p2_b 0 20f

* wire estimates between blocks
cwire_i1p i1p 0 30f
cwire_i1n i1n 0 30f
cwire_vbp vbp 0 50f
cwire_vbpc1 vbpc1 0 50f
cwire_vbnc vbnc 0 50f
cwire_vbn vbn 0 50f

* The common-mode control node of OTA1 only sees capacitors, so it starts at the
* bias reference found by the operating point below, not at a gmin value.
.param cmfb_start=0.8
.ic v(sum1p)=0.5 v(sum1n)=0.5 v(i1p)=0.9 v(i1n)=0.9 v(cmfb1)={cmfb_start}

.control
set num_threads=1
op
let start = v(vbn)
alterparam cmfb_start = $&start
reset
save v(i1p) v(i1n) v(phi2) v(phi2e) v(p1e) v(mid) v(near_high) v(near_low) i(vvddd) i(vvddd_clocks)
+ v(xint2.bottomp) v(xint2.bottomn) v(xint2.topp) v(xint2.topn)
tran 0.1n 1060n 0 0.1n

let i1 = v(i1p) - v(i1n)
let cs2 = v(xint2.bottomp) - v(xint2.topp) - v(xint2.bottomn) + v(xint2.topn)
let settle_worst = 0
let cs2_worst = 0
let valid = 1

* phi2 of the third to the eighth cycle
let cycle = 3
while cycle <= 8
  let t_step = -1
  let t_end = -1
  let t_sample = -1
  meas tran t_step when v(phi2)=v(mid) rise=$&cycle
  meas tran t_end when v(phi2e)=v(near_high) fall=$&cycle
  let next = cycle + 1
  meas tran t_sample when v(p1e)=v(near_low) fall=$&next
  if t_step < 0 or t_end < t_step or t_sample < t_end
    let valid = 0
    break
  end
  let i1_final = -99
  let i1_start = -99
  let cs2_sample = -99
  meas tran i1_final find i1 at=$&t_end
  meas tran i1_start find i1 at=$&t_step
  meas tran cs2_sample find cs2 at=$&t_sample
  if i1_final = -99 or i1_start = -99 or cs2_sample = -99
    let valid = 0
    break
  end
  let step = abs(i1_final - i1_start)

  * A full-scale step moves I1 by 0.4 V. Judge nothing when the DAC did not step.
  if step < 0.3 or step > 0.5
    let valid = 0
    break
  end
  let limit = 0.001 * step
  let deviation = abs(i1 - i1_final)
  let t_settled = -1
  meas tran t_settled when deviation=$&limit fall=last from=$&t_step to=$&t_end
  if t_settled < t_step
    let valid = 0
    break
  end
  let settle = t_settled - t_step
  echo "cycle $&cycle settles in $&settle s, Cs2 sample $&cs2_sample V against $&i1_final V"
  if settle > settle_worst
    let settle_worst = settle
  end
  let cs2_error = abs(cs2_sample - i1_final) / step
  if cs2_error > cs2_worst
    let cs2_worst = cs2_error
  end
  let cycle = cycle + 1
end

* switching power over six whole cycles
let supply = 2 * mean(v(mid))
let current_dac = 1
let current_clocks = 1
meas tran current_dac avg i(vvddd) from=250n to=1000n
meas tran current_clocks avg i(vvddd_clocks) from=250n to=1000n
if current_dac < 0 and current_clocks < 0
  let switching_power_uw = -1e6 * supply * current_dac
  let clocks_power_uw = -1e6 * supply * current_clocks
  echo "switching_power_uw = $&switching_power_uw"
  echo "clocks_power_uw = $&clocks_power_uw"
end

if valid = 1
  let settle_ns = 1e9 * settle_worst
  let cs2_error_pct = 100 * cs2_worst
  echo "settle_ns = $&settle_ns"
  echo "cs2_error_pct = $&cs2_error_pct"
end
.endc
.end
