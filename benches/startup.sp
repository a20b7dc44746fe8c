startup bias generator start-up after 1 us and 1 ms supply ramps

* fast ramp
* The generator has a supply source of its own, so that its current is read alone.
vddafast vddafast 0 dc 0 pwl(0 0 1u {vdd})
vloadfast vloadfast 0 dc 0 pwl(0 0 1u {vdd})
vdddfast vdddfast 0 dc 0 pwl(0 0 1u {vddd})
xbiasfast vbpfast vbpc1fast vbpc2fast vbncfast vbnfast vddafast 0 bias

* slow ramp
vddaslow vddaslow 0 dc 0 pwl(0 0 1m {vdd})
vloadslow vloadslow 0 dc 0 pwl(0 0 1m {vdd})
vdddslow vdddslow 0 dc 0 pwl(0 0 1m {vddd})
xbiasslow vbpslow vbpc1slow vbpc2slow vbncslow vbnslow vddaslow 0 bias

* forced-start reference at full supply
vddaforced vddaforced 0 {vdd}
vloadforced vloadforced 0 {vdd}
vdddforced vdddforced 0 {vddd}
xbiasforced vbpforced vbpc1forced vbpc2forced vbncforced vbnforced vddaforced 0 bias
.nodeset v(xbiasforced.ncore)=0.6 v(vbpforced)={vdd-0.8} v(vbnforced)=0.85

* leakage shunts on the core of every generator
* The core regenerates from junction leakage alone in the models, which would hide a missing
* start-up device. 20 MOhm holds its zero-current state and costs under 0.3% of the current.
rleakfast xbiasfast.ncore 0 20meg
rleakfastp vbpfast vddafast 20meg
rleakslow xbiasslow.ncore 0 20meg
rleakslowp vbpslow vddaslow 20meg
rleakforced xbiasforced.ncore 0 20meg
rleakforcedp vbpforced vddaforced 20meg

* loads, both otas on each generator with phi1 held
.subckt load vbp vbpc1 vbpc2 vbnc vbn vdda vddd
vinput input_s 0 0.5
rinp input_s inp 1k
rinn input_s inn 1k
vcommon vcm_s 0 0.9
rvcm vcm_s vcm 50
rphi1 vddd p1 100
rphi1b 0 p1_b 100
rphi2 0 p2 100
rphi2b vddd p2_b 100
xota1 inp inn out1p out1n cmfb1 cmfb1 vcm vbp vbpc1 vbnc vbn p1 p1_b p2 p2_b vdda 0 ota1
xota2 inp inn out2p out2n cmfb2 cmfb2 reference2 vcm vbp vbn p1 p1_b p2 p2_b vdda 0 ota2
cwire_vbp vbp 0 50f
cwire_vbpc1 vbpc1 0 50f
cwire_vbpc2 vbpc2 0 50f
cwire_vbnc vbnc 0 50f
cwire_vbn vbn 0 50f
.ends load
xloadfast vbpfast vbpc1fast vbpc2fast vbncfast vbnfast vloadfast vdddfast load
xloadslow vbpslow vbpc1slow vbpc2slow vbncslow vbnslow vloadslow vdddslow load
xloadforced vbpforced vbpc1forced vbpc2forced vbncforced vbnforced vloadforced vdddforced load

.control
set num_threads=1

* reference current
op
let forced = -i(vddaforced)
set forced = "$&forced"
echo "forced-start bias current $forced A"

* ramps
tran 10n 1.1m 0 0.2u
let errorfast = abs(-i(vddafast) - $forced)/$forced
let errorslow = abs(-i(vddaslow) - $forced)/$forced
let last = length(errorfast) - 1
let endfast = errorfast[last]
let endslow = errorslow[last]
meas tran settlefast when errorfast=0.05 cross=last
meas tran settleslow when errorslow=0.05 cross=last

* The fast ramp counts from its start. The slow ramp counts from the moment the supply is
* full, because no generator can settle within 10 us of the start of a 1 ms ramp.
let fastus = settlefast/1u
let slowus = settleslow/1u
let afterramp = slowus - 1000
if afterramp < 0
  let afterramp = 0
end
let worst = fastus
if afterramp > worst
  let worst = afterramp
end
echo "fast ramp $&fastus us, slow ramp $&slowus us from its start"
if $forced > 1u
  if endfast < 0.05
    if endslow < 0.05
      echo "start_fast_us = $&fastus"
      echo "start_slow_us = $&afterramp"
      echo "start_us = $&worst"
    else
      echo "slow ramp never settles, no figure"
    end
  else
    echo "fast ramp never settles, no figure"
  end
else
  echo "forced-start reference is off, no figure"
end
.endc

.end
