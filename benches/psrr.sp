psrr vdda to integrator 1 differential output at 100 kHz, integrating phase, cmfb held

.include loop_rig.spice
.include loop_quantizer_load.spice

* loops closed
vzero1p g1p sum1p 0
vzero1n g1n sum1n 0
vzero1cm cmfbgate1 cmfb1 0
vzero2p g2p sum2p 0
vzero2n g2n sum2n 0
vzero2cm cmfbgate2 cmfb2 0

* names for the shared operating point check
vname_outp probe_outp i1p 0
vname_outn probe_outn i1n 0
vname_sump probe_sump sum1p 0
vname_sumn probe_sumn sum1n 0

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
.endc

.end
