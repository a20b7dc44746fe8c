noise ota1 noise at the first summing nodes, integrating phase

.include loop_rig.spice
.include loop_quantizer_load.spice
.include loop_closed.spice

.control
set num_threads=1
.include loop_start.spice
.include loop_hold.spice
if $opgood = 0
  echo "operating point off, no figure"
  quit 1
end

* The differential summing node noise at the end of phi2 is what the charge on Ci1
* keeps, so it is the noise referred to the modulator input.
noise v(sum1p, sum1n) vrefp_source dec 10 244 10g 1
print all > noise_wide.txt
noise v(sum1p, sum1n) vrefp_source dec 20 244 125k 1
print all > noise_band.txt
.endc

.end
