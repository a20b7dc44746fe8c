flash decision time after phi2e falls, all seven comparators on the ladder

* supplies
vvddd vddd 0 {vddd}
vmid mid 0 {vddd/2}

* references through 50 Ohm
vrefp_source refp_source 0 1.3
rrefp refp_source vrefp 50
vrefn_source refn_source 0 0.5
rrefn refn_source vrefn 50
xladder vrefp vrefn t8 t10 t12 t14 t16 t18 t20 0 ladder

* phases through 100 Ohm, 1 ns edges, as in the modulator runs
vphi1_source phi1_source 0 pulse({vddd} 0 57n 1n 1n 66.5n 125n)
rphi1 phi1_source phi1 100
vphi1e_source phi1e_source 0 pulse({vddd} 0 55n 1n 1n 68.5n 125n)
rphi1e phi1e_source phi1e 100
vphi2_source phi2_source 0 pulse(0 {vddd} 62.5n 1n 1n 56n 125n)
rphi2 phi2_source phi2 100
vphi2e_source phi2e_source 0 pulse(0 {vddd} 62.5n 1n 1n 54n 125n)
rphi2e phi2e_source phi2e 100
xclocks phi1 phi1e phi2 phi2e vddd p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b latch hold hold_b vddd 0 clocks

* Q at +1 mV through 1 kOhm a side
* The middle comparator then decides with 1 mV of overdrive, the slowest case that
* timing should carry; the three below it decide with 115 to 344 mV.
vqp_source qp_source 0 0.9005
rqp qp_source qp 1k
vqn_source qn_source 0 0.8995
rqn qn_source qn 1k
cwire_qp qp 0 40f
cwire_qn qn 0 40f

* the flash as in the modulator
xcompare0 qp qn t8 t20 latch raw0 vddd 0 comparator
xcompare1 qp qn t10 t18 latch raw1 vddd 0 comparator
xcompare2 qp qn t12 t16 latch raw2 vddd 0 comparator
xcompare3 qp qn t14 t14 latch raw3 vddd 0 comparator
xcompare4 qp qn t16 t12 latch raw4 vddd 0 comparator
xcompare5 qp qn t18 t10 latch raw5 vddd 0 comparator
xcompare6 qp qn t20 t8 latch raw6 vddd 0 comparator

.control
set num_threads=1
save v(vddd) v(phi2e) v(mid) v(raw0) v(raw1) v(raw2) v(raw3) v(raw4)
tran 0.1n 380n

* third decision, from phi2e at half supply to each raw bit at half supply
let t_fall = -1
let t_middle = -1
let t_near = -1
let t_far = -1
meas tran t_fall when v(phi2e)=v(mid) fall=3
meas tran t_middle when v(raw3)=v(mid) rise=3
meas tran t_near when v(raw2)=v(mid) rise=3
meas tran t_far when v(raw0)=v(mid) rise=3
let raw4_peak = 0
meas tran raw4_peak max v(raw4) from=200n
if t_fall < 0 or t_middle < t_fall or t_near < t_fall or t_far < t_fall
  echo "a phase edge or a decision was not found, no figure"
else
  if raw4_peak > 0.5 * v(vddd)[0]
    echo "comparator 4 decided high at 1 mV below its threshold, no figure"
  else
    let decision = 1e9 * (t_middle - t_fall)
    let early = 1e9 * min(t_near, t_far) - 1e9 * t_fall
    echo "decision_ns = $&decision"
    echo "decision_early_ns = $&early"
  end
end
.endc
.end
