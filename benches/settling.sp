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
.include ../circuit/ota2.spice
.include ../circuit/reset.spice

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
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
* The first source of each phase gives cycles 0 to 2 at 125 ns and stops. The second, in
* series, gives the cycles from 3 on with phi2 and phi2e held 80 ns longer, so that each
* step's settled value is read where I1 is flat. Until phi2e would have fallen, those
* cycles follow the 8 MHz waveform.
.param stretch=80n
.param first_long={3*125n}
.param long_period={125n+stretch}
vphi1_source phi1_source 0 pulse({vddd} 0 57n 1n 1n 66.5n 125n 3)
vphi1_long phi1_sum phi1_source pulse(0 {-vddd} {first_long+57n} 1n 1n {66.5n+stretch} {long_period})
rphi1 phi1_sum phi1 100
vphi1e_source phi1e_source 0 pulse({vddd} 0 55n 1n 1n 68.5n 125n 3)
vphi1e_long phi1e_sum phi1e_source pulse(0 {-vddd} {first_long+55n} 1n 1n {68.5n+stretch} {long_period})
rphi1e phi1e_sum phi1e 100
vphi2_source phi2_source 0 pulse(0 {vddd} 62.5n 1n 1n 56n 125n 3)
vphi2_long phi2_sum phi2_source pulse(0 {vddd} {first_long+62.5n} 1n 1n {56n+stretch} {long_period})
rphi2 phi2_sum phi2 100
vphi2e_source phi2e_source 0 pulse(0 {vddd} 62.5n 1n 1n 54n 125n 3)
vphi2e_long phi2e_sum phi2e_source pulse(0 {vddd} {first_long+62.5n} 1n 1n {54n+stretch} {long_period})
rphi2e phi2e_sum phi2e 100

* reset released 100 ns into cycle 0, so cycle 1 holds the first integration
vreset_source reset_source 0 pwl(0 0 100n 0 101n {vddd})
rreset reset_source rst_n 100

* dac bits low, high, high, low from cycle 1 on, 1 ns after phi1 rises
* I1 then steps from 0 to +0.42 V, back to 0, to -0.42 V and back, and Q stays
* within OTA2's range. Cycles 3 to 6 hold the four steps.
vbits_source bits_source 0 pwl(0 0 251n 0 252n {vddd} {first_long+long_period+1n} {vddd}
+ {first_long+long_period+2n} 0 {first_long+3*long_period+1n} 0 {first_long+3*long_period+2n} {vddd})
rbits bits_source bits 100

* clocks and bias
xclocks phi1 phi1e phi2 phi2e rst_n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b latch hold hold_b vddd 0 clocks
xbias vbp vbpc1 vbpc2 vbnc vbn vdda 0 bias

* first integrator
xdac vinp vinn vrefp vrefn sum1p sum1n bits bits bits bits bits bits bits p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b vddd 0 dac
xci1 sum1p i1p sum1n i1n int1_caps
xota1 sum1p sum1n i1n i1p cmfb1 cmfb1 vcm vbp vbpc1 vbnc vbn p1 p1_b p2 p2_b vdda 0 ota1

* reset of both integrators
xreset1 i1p i1n sum1p sum1n cmfb1 vbn vcm vrefn hold hold_b vddd 0 reset wn=4 wp=8
xreset2 qp qn sum2p sum2n cmfb2 reference2 vcm vrefn hold hold_b vddd 0 reset wn=8 wp=16

* second integrator, wired as in the modulator
xint2 i1p i1n sum2p sum2n qp qn vcm vrefn p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b vddd 0 int2_net
xota2 sum2p sum2n qn qp cmfb2 cmfb2 reference2 vcm vbp vbn p1 p1_b p2 p2_b vdda 0 ota2

.include loop_quantizer.spice

* wire estimates of the modulator
cwire_i1p i1p 0 30f
cwire_i1n i1n 0 30f
cwire_qp qp 0 40f
cwire_qn qn 0 40f
cwire_vbp vbp 0 50f
cwire_vbpc1 vbpc1 0 50f
cwire_vbnc vbnc 0 50f
cwire_vbn vbn 0 50f
cwire_sum1p sum1p 0 1.3f
cwire_sum1n sum1n 0 1.3f

.control
set num_threads=1
save v(i1p) v(i1n) v(phi2) v(phi2e) v(p1e) v(mid) v(near_high) v(near_low)
+ v(xint2.bottomp) v(xint2.bottomn) v(xint2.topp) v(xint2.topn)
tran 0.1n 1290n 0 0.1n

let i1 = v(i1p) - v(i1n)
let cs2 = v(xint2.bottomp) - v(xint2.topp) - v(xint2.bottomn) + v(xint2.topn)
let settle_worst = 0
let cs2_worst = 0
let valid = 1

* the four stretched phases of cycles 3 to 6
let cycle = 3
while cycle <= 6
  let t_step = -1
  let t_end = -1
  let t_sample = -1
  let edge = cycle + 1
  let next = cycle + 2
  meas tran t_step when v(phi2)=v(mid) rise=$&edge
  meas tran t_end when v(phi2e)=v(near_high) fall=$&edge
  meas tran t_sample when v(p1e)=v(near_low) fall=$&next
  if t_step < 0 or t_end < t_step + 100n or t_sample < t_end
    let valid = 0
    break
  end

  * The settled value is I1 where phi2e starts to fall. I1 must have stayed
  * within a tenth of the band over the last 20 ns before it.
  let t_flat = t_end - 20n
  let i1_final = -99
  let i1_high = -99
  let i1_low = -99
  let i1_start = -99
  let cs2_sample = -99
  meas tran i1_final find i1 at=$&t_end
  meas tran i1_high max i1 from=$&t_flat to=$&t_end
  meas tran i1_low min i1 from=$&t_flat to=$&t_end
  meas tran i1_start find i1 at=$&t_step
  meas tran cs2_sample find cs2 at=$&t_sample
  if i1_final = -99 or i1_high = -99 or i1_low = -99 or i1_start = -99 or cs2_sample = -99
    let valid = 0
    break
  end
  let step = abs(i1_final - i1_start)

  * A full-scale step moves I1 by 0.42 V. Judge nothing when the DAC did not step.
  if step < 0.3 or step > 0.5
    let valid = 0
    break
  end
  let limit = 0.001 * step
  if i1_high - i1_low > 0.1 * limit
    echo "cycle $&cycle: I1 still moves at the end of the stretched phase, no figure"
    let valid = 0
    break
  end
  let deviation = abs(i1 - i1_final)
  let t_settled = -1
  meas tran t_settled when deviation=$&limit fall=last from=$&t_step to=$&t_end
  if t_settled < t_step
    let valid = 0
    break
  end
  let settle = t_settled - t_step
  echo "cycle $&cycle steps from $&i1_start V to $&i1_final V and settles in $&settle s, Cs2 sample $&cs2_sample V"
  if settle > settle_worst
    let settle_worst = settle
  end
  let cs2_error = abs(cs2_sample - i1_final) / step
  if cs2_error > cs2_worst
    let cs2_worst = cs2_error
  end
  let cycle = cycle + 1
end

if valid = 1
  let settle_ns = 1e9 * settle_worst
  let cs2_error_pct = 100 * cs2_worst
  echo "settle_ns = $&settle_ns"
  echo "cs2_error_pct = $&cs2_error_pct"
end
.endc
.end
