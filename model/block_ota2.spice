ota2 in the integrating phase with its loop capacitances, then clocked

vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vcm_source cm_source 0 0.9
rcm cm_source vcm 50
vrefn_source refn_source 0 0.5
rrefn refn_source vrefn 50

* phases through 100 Ohm, held at their phi2 levels until the clocked run
* Time zero of the clocked run is the rise of phi2, 63 ns into the modulator's period, so the
* run starts from the held state. Phi2e then falls at 55 ns.
vphi1 phi1_source 0 pulse(0 0 61.5n 1n 1n 56.5n 125n)
vphi1b phi1b_source 0 pulse({vddd} {vddd} 61.5n 1n 1n 56.5n 125n)
vphi1e phi1e_source 0 pulse(0 0 61.5n 1n 1n 54.5n 125n)
vphi1eb phi1eb_source 0 pulse({vddd} {vddd} 61.5n 1n 1n 54.5n 125n)
vphi2 phi2_source 0 pulse({vddd} {vddd} 56.5n 1n 1n 67n 125n)
vphi2b phi2b_source 0 pulse(0 0 56.5n 1n 1n 67n 125n)
vphi2e phi2e_source 0 pulse({vddd} {vddd} 54.5n 1n 1n 69n 125n)
vphi2eb phi2eb_source 0 pulse(0 0 54.5n 1n 1n 69n 125n)
rphi1 phi1_source p1 100
rphi1b phi1b_source p1_b 100
rphi1e phi1e_source p1e 100
rphi1eb phi1eb_source p1e_b 100
rphi2 phi2_source p2 100
rphi2b phi2b_source p2_b 100
rphi2e phi2e_source p2e 100
rphi2eb phi2eb_source p2e_b 100

xbias vbp vbpc1 vbpc2 vbnc vbn vdda 0 bias
xint2 i1p i1n sum2p sum2n qp qn vcm vrefn p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b vddd 0 int2_net
xota2 sum2p sum2n qn qp cmfb2 cmfbgate2 reference2 vcm vbp vbn p1 p1_b p2 p2_b vdda 0 ota2

* first integrator output through about the closed-loop output resistance of ota1
* The clocked run adds the sequence of vexcitep and vexciten, which the block runs write
* in series with these sources and which stays at zero for the first cycles.
vi1p i1p_source 0 pwl(0 0.9 5n 0.9 6n 0.92 65n 0.92 66n 0.8)
vi1n i1n_source 0 pwl(0 0.9 5n 0.9 6n 0.88 65n 0.88 66n 1.0)
ri1p i1p_drive i1p 1k
ri1n i1n_drive i1n 1k
cwire_i1p i1p 0 30f
cwire_i1n i1n 0 30f

* The block runs add the quantizer load: the comparator input filters alone for the
* AC runs, and the seven comparators on their ladder, clocked by latch, for the clocked
* run, whose kick-back slows Q's settling.
cwire_qp qp 0 40f
cwire_qn qn 0 40f
iprobep 0 qp dc 0 ac 0
iproben 0 qn dc 0 ac 0

* bench-only dc paths, poles near 60 Hz
rdcp qp dcp 1g
vdcp dcp sum2p dc 0.4 ac 0
rdcn qn dcn 1g
vdcn dcn sum2n dc 0.4 ac 0

* held cmfb voltage, found with the bench servo as for ota1
vservo servo 0 100
vheld held 0 0.8
bservo cmfb_source 0 v = v(held) + v(servo)*((v(qp) + v(qn))/2 - v(vcm))
rcmfb cmfb_source cmfb2 1g
vcmfbgate cmfbgate2 cmfb2 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let level = v(vddd)
set vddd_level = "$&level"
let level = v(vbn)
alter vheld dc = $&level
repeat 2
  op
  let level = v(cmfb_source)
  alter vheld dc = $&level
end
alter vservo dc = 0
op
let outcm = (v(qp) + v(qn))/2
let outdiff = v(qp) - v(qn)
let sumcm = (v(sum2p) + v(sum2n))/2
echo "output_cm = $&outcm"
echo "output_difference = $&outdiff"
echo "summing_cm = $&sumcm"

* dc gain at 1 Hz, from the series sources
alter vdcp acmag = 0.5
alter vdcn acmag = 0.5
alter @vdcn[acphase] = 180
ac lin 1 1 1
let gain = real((v(qn) - v(qp))/(v(sum2p) - v(sum2n)))
echo "gain = $&gain"
set gain = "$&gain"

* closed-loop output resistance, a side
* At 1 MHz the capacitors close the loop, not the bench paths, and the load has not yet
* taken over. The threshold search drives each comparator through this resistance.
alter vdcp acmag = 0
alter vdcn acmag = 0
alter iprobep acmag = 1
alter iproben acmag = 1
alter @iproben[acphase] = 180
ac lin 1 1meg 1meg
let resistance = mag(v(qp) - v(qn))/2
echo "output_resistance = $&resistance"
alter iprobep acmag = 0
alter iproben acmag = 0

if dynamics = 1

  * swing, where the gain falls to half
  alter vdcp acmag = 0.5
  alter vdcn acmag = 0.5
  alter vdcp dc = 0.4 + 0.6
  alter vdcn dc = 0.4 - 0.6
  ac lin 1 1 1
  let gain_edge = mag((v(qn) - v(qp))/(v(sum2p) - v(sum2n)))
  echo "gain_at_range = $&gain_edge"
  set range_gain = "$&gain_edge"
  set low = 0
  set high = 1.2
  repeat 9
    let middle = ($low + $high)/2
    set middle = "$&middle"
    let shift = 0.4 + $middle/2
    alter vdcp dc = $&shift
    let shift = 0.4 - $middle/2
    alter vdcn dc = $&shift
    ac lin 1 1 1
    if mag((v(qn) - v(qp))/(v(sum2p) - v(sum2n))) > $gain/2
      set low = $middle
    else
      set high = $middle
    end
  end
  let swing = ($low + $high)/2
  echo "swing = $&swing"

  * limit, where the gain falls to a tenth, or the end of the search
  set low = $&swing
  set high = 1.2
  if $range_gain > $gain/10
    set low = 1.2
  end
  repeat 7
    let middle = ($low + $high)/2
    set middle = "$&middle"
    let shift = 0.4 + $middle/2
    alter vdcp dc = $&shift
    let shift = 0.4 - $middle/2
    alter vdcn dc = $&shift
    ac lin 1 1 1
    if mag((v(qn) - v(qp))/(v(sum2p) - v(sum2n))) > $gain/10
      set low = $middle
    else
      set high = $middle
    end
  end
  let limit = ($low + $high)/2
  echo "limit = $&limit"
  alter vdcp dc = 0.4
  alter vdcn dc = 0.4
  alter vdcp acmag = 0
  alter vdcn acmag = 0

  * small step at 5 ns, large step at 65 ns, through cff
  save v(qp) v(qn)
  tran 0.1n 125n 0 0.1n
  wrdata ota2_steps.txt v(qp) v(qn)
end

if operation = 1

  * clocked, first at zero input and then with a new I1 at each phi2, for the output
  * common mode in operation and the coefficients of the second integrator
  alter @vi1p[pwl] = [ 0 0.9 1 0.9 ]
  alter @vi1n[pwl] = [ 0 0.9 1 0.9 ]
  alter @vphi1[pulse] = [ 0 $vddd_level 61.5n 1n 1n 56.5n 125n ]
  alter @vphi1b[pulse] = [ $vddd_level 0 61.5n 1n 1n 56.5n 125n ]
  alter @vphi1e[pulse] = [ 0 $vddd_level 61.5n 1n 1n 54.5n 125n ]
  alter @vphi1eb[pulse] = [ $vddd_level 0 61.5n 1n 1n 54.5n 125n ]
  alter @vphi2[pulse] = [ $vddd_level 0 56.5n 1n 1n 67n 125n ]
  alter @vphi2b[pulse] = [ 0 $vddd_level 56.5n 1n 1n 67n 125n ]
  alter @vphi2e[pulse] = [ $vddd_level 0 54.5n 1n 1n 69n 125n ]
  alter @vphi2eb[pulse] = [ 0 $vddd_level 54.5n 1n 1n 69n 125n ]
  alter @vlatch[pulse] = [ 0 $vddd_level 54.5n 1n 1n 69n 125n ]
  let stop = 125n*cycles
  save v(qp) v(qn) v(i1p) v(i1n)
  tran 0.2n $&stop 0 1n
  wrdata ota2_clocked.txt v(qp) v(qn) v(i1p) v(i1n)
end
.endc
.end
