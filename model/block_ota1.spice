ota1 in the integrating phase with its loop capacitances

* supplies and phases held at their phi2 levels
vvdda vdda 0 dc {vdd} ac 0
vphi1 p1 0 0
vphi1b p1_b 0 {vddd}
vphi2 p2 0 {vddd}
vphi2b p2_b 0 0
vcm_source cm_source 0 0.9
rcm cm_source vcm 50

xbias vbp vbpc1 vbpc2 vbnc vbn vdda 0 bias
xota1 sum1p sum1n i1n i1p cmfb1 cmfbgate1 vcm vbp vbpc1 vbnc vbn p1 p1_b p2 p2_b vdda 0 ota1
xci1 sum1p i1p sum1n i1n int1_caps

* dac units and top plates, from the capacitor run
* The seven reference paths of a side, about 2 kOhm each, drive the bottom plates in parallel.
vdrivep drivep 0 dc 0.9 ac 0 pwl(0 0.9 5n 0.9 6n 0.94 65n 0.94 66n 0.5)
vdriven driven 0 dc 0.9 ac 0 pwl(0 0.9 5n 0.9 6n 0.86 65n 0.86 66n 1.3)
rdrivep drivep bottomp 300
rdriven driven bottomn 300
csp sum1p bottomp {cs_p}
csn sum1n bottomn {cs_n}
ctopp sum1p 0 {top_p}
ctopn sum1n 0 {top_n}

* cff into the held summing nodes of ota2, from the capacitor run
vsum2 sum2 0 0.5
cffp sum2 i1n {cff_p}
cffn sum2 i1p {cff_n}
cwire_i1p i1p 0 30f
cwire_i1n i1n 0 30f

* bench-only dc paths, poles near 60 Hz
* The summing nodes carry no junction, so the series sources alone set them 0.4 V below the outputs.
rdcp i1p dcp 1g
vdcp dcp sum1p dc 0.4 ac 0
rdcn i1n dcn 1g
vdcn dcn sum1n dc 0.4 ac 0

* held cmfb voltage
* The outputs move by about 100 mV for each mV at the control node. For the operating point
* the bench servo steers that node from the output common mode, and it is switched off for
* every analysis after, which then sees the control voltage held.
vservo servo 0 100
vheld held 0 0.8
bservo cmfb_source 0 v = v(held) + v(servo)*((v(i1p) + v(i1n))/2 - v(vcm))
rcmfb cmfb_source cmfb1 1g
vcmfbgate cmfbgate1 cmfb1 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let level = v(vbn)
alter vheld dc = $&level
repeat 2
  op
  let level = v(cmfb_source)
  alter vheld dc = $&level
end
alter vservo dc = 0
op
let outcm = (v(i1p) + v(i1n))/2
let outdiff = v(i1p) - v(i1n)
let sumcm = (v(sum1p) + v(sum1n))/2
echo "output_cm = $&outcm"
echo "output_difference = $&outdiff"
echo "summing_cm = $&sumcm"

* dc gain at 1 Hz, from the series sources
alter vdcp acmag = 0.5
alter vdcn acmag = 0.5
alter @vdcn[acphase] = 180
ac lin 1 1 1
let gain = real((v(i1n) - v(i1p))/(v(sum1p) - v(sum1n)))
echo "gain = $&gain"
set gain = "$&gain"

* noise at the summing nodes, kept by Ci1 when phi2e falls, so referred to the input
* The summaries list every device, and only xota1's are counted. KLU stays off, because
* it breaks the noise analysis.
if noise_run = 1
  noise v(sum1p, sum1n) vdrivep dec 10 244 10g 1
  print all > noise_wide.txt
  noise v(sum1p, sum1n) vdrivep dec 20 244 125k 1
  print all > noise_band.txt
end

* vdda to the differential output, and cs/ci1, at 100 kHz
if coupling = 1
  alter vdcp acmag = 0
  alter vdcn acmag = 0
  alter vvdda acmag = 1
  ac lin 1 100k 100k
  let supply_gain = mag(v(i1p) - v(i1n))
  echo "supply_gain = $&supply_gain"
  alter vvdda acmag = 0
  alter vdrivep acmag = 0.5
  alter vdriven acmag = 0.5
  alter @vdriven[acphase] = 180
  ac lin 1 100k 100k
  let ratio = mag(v(i1p) - v(i1n))/mag(v(drivep) - v(driven))
  echo "cs_ci1_ratio = $&ratio"
  alter vdrivep acmag = 0
  alter vdriven acmag = 0
  alter vdcp acmag = 0.5
  alter vdcn acmag = 0.5
end

if dynamics = 1

  * swing, where the gain falls to half
  set low = 0
  set high = 1.2
  alter vdcp dc = 0.4 + 0.6
  alter vdcn dc = 0.4 - 0.6
  ac lin 1 1 1
  let gain_edge = mag((v(i1n) - v(i1p))/(v(sum1p) - v(sum1n)))
  echo "gain_at_range = $&gain_edge"
  set range_gain = "$&gain_edge"
  repeat 9
    let middle = ($low + $high)/2
    set middle = "$&middle"
    let shift = 0.4 + $middle/2
    alter vdcp dc = $&shift
    let shift = 0.4 - $middle/2
    alter vdcn dc = $&shift
    ac lin 1 1 1
    if mag((v(i1n) - v(i1p))/(v(sum1p) - v(sum1n))) > $gain/2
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
    if mag((v(i1n) - v(i1p))/(v(sum1p) - v(sum1n))) > $gain/10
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

  * small step at 5 ns, full-scale step at 65 ns
  save v(i1p) v(i1n)
  tran 0.1n 125n 0 0.1n
  wrdata ota1_steps.txt v(i1p) v(i1n)
end
.endc
.end
