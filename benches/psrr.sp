psrr vdda to integrator 1 differential output at 100 kHz, integrating phase, cmfb held

.include loop_rig.spice
.include loop_quantizer_load.spice
.include loop_closed.spice

.control
set num_threads=1
.include loop_start.spice
.include loop_hold.spice
echo "summing_node_v = $&sumcm"

* supply to differential output
alter vdda acmag = 1
ac lin 1 100k 100k
let supplygain = mag(v(i1p) - v(i1n))
set supplygain = "$&supplygain"
alter vdda acmag = 0

* Cs/Ci1 from a differential reference step, every unit on its reference
alter vrefp_source acmag = 0.5
alter vrefn_source acmag = 0.5
alter @vrefn_source[acphase] = 180
ac lin 1 100k 100k
let ratio = mag(v(i1p) - v(i1n))/mag(v(vrefp) - v(vrefn))
let rejection = 20*log10(ratio/$supplygain)
echo "cs_ci1 ratio $&ratio, supply gain $supplygain"
if $opgood = 1
  echo "psrr_db = $&rejection"
  echo "cs_ci1_ratio = $&ratio"
else
  echo "operating point off, no figure"
end

* both gains against frequency, for the datasheet's curve
ac dec 10 1k 10meg
let signal_gain = mag(v(i1p) - v(i1n))/mag(v(vrefp) - v(vrefn))
wrdata psrr_signal.txt signal_gain
alter vrefp_source acmag = 0
alter vrefn_source acmag = 0
alter vdda acmag = 1
ac dec 10 1k 10meg
let supply_gain = mag(v(i1p) - v(i1n))
wrdata psrr_supply.txt supply_gain
.endc

.end
