.control
set num_threads=1
.include loop_start.spice

* integrating phase (phi2), then phi1
foreach phase 2 1
  set suffix = ""
  if $phase = 1
    set suffix = "_phi1"
    alter vphi1 dc = $vddd_level
    alter vphi1b dc = 0
    alter vphi1e dc = $vddd_level
    alter vphi1eb dc = 0
    alter vphi2 dc = 0
    alter vphi2b dc = $vddd_level
    alter vphi2e dc = 0
    alter vphi2eb dc = $vddd_level
    alter vlatch dc = $vddd_level
  end
  .include loop_hold.spice
  echo "phi$phase: held operating point above"
  if $phase = 2
    echo "summing_node_v = $&sumcm"
  end

  * differential, series source
  alter vprobep acmag = 1
  alter vproben acmag = 1
  alter @vproben[acphase] = 180
  ac dec 20 1k 10g
  let tv = -(v(probe_sump) - v(probe_sumn))/(v(probe_gp) - v(probe_gn))
  set voltageplot = $curplot
  alter vprobep acmag = 0
  alter vproben acmag = 0

  * differential, shunt current
  alter ishuntp acmag = 1
  alter ishuntn acmag = 1
  alter @ishuntn[acphase] = 180
  ac dec 20 1k 10g
  let ix = -(i(vprobep) - i(vproben))
  let iy = 2 + i(vprobep) - i(vproben)
  let ti = ix/iy
  let tv = {$voltageplot}.tv
  let loopgain = (tv*ti - 1)/(tv + ti + 2)
  let loopmag = mag(loopgain)
  let loopphase = cph(loopgain)*180/pi
  meas ac unity when loopmag=1 fall=last
  meas ac lag find loopphase at=unity
  let margin = 180 + lag
  let unitymhz = unity/1e6
  set diffmargin = "$&margin"
  set diffunity = "$&unitymhz"
  alter ishuntp acmag = 0
  alter ishuntn acmag = 0

  * common mode, series source between the sensed node and the gate
  alter vcmseries acmag = 1
  ac dec 20 1k 10g
  let vy = v(probe_gate)
  let tv = -(vy - 1)/vy
  set voltageplot = $curplot
  alter vcmseries acmag = 0

  * common mode, shunt current into the gate
  alter icmshunt acmag = 1
  ac dec 20 1k 10g
  let iab = -i(vcmseries)
  let ti = -iab/(1 + iab)
  let tv = {$voltageplot}.tv
  let loopgain = (tv*ti - 1)/(tv + ti + 2)
  let loopmag = mag(loopgain)
  let loopphase = cph(loopgain)*180/pi
  meas ac unity when loopmag=1 fall=last
  meas ac lag find loopphase at=unity
  let margin = 180 + lag
  let unitymhz = unity/1e6
  set cmmargin = "$&margin"
  set cmunity = "$&unitymhz"
  alter icmshunt acmag = 0

  if $opgood = 1
    echo "pm{$suffix}_deg = $diffmargin"
    echo "unity{$suffix}_mhz = $diffunity"
    echo "cm_pm{$suffix}_deg = $cmmargin"
    echo "cm_unity{$suffix}_mhz = $cmunity"
  else
    echo "operating point off in phi$phase, no figure"
  end
end
.endc
