* held control voltages
* The static operating point must put the outputs' common mode where the switched-capacitor
* feedback settles it (VCM, within about 15 mV of charge injection). The output moves by nearly
* 100 mV for each mV at the control node, so each control voltage is found by bisection.
* Three rounds, each a bisection followed by a trim taken with the outputs on target.
* The series sources across Ci1 and Ci2 are trimmed for the summing nodes to rest at 0.5 V,
* because junction leakage at 125 C drops about 0.3 V across 1 GOhm. A trim moves the
* held voltages by a few mV, so the later rounds search 10 mV either side.
let reach = 0.1
repeat 3
  let low1 = $set1 - reach
  let high1 = $set1 + reach
  let low2 = $set2 - reach
  let high2 = $set2 + reach
  set low1 = "$&low1"
  set high1 = "$&high1"
  set low2 = "$&low2"
  set high2 = "$&high2"
  repeat 16
    let middle1 = ($low1 + $high1)/2
    let middle2 = ($low2 + $high2)/2
    alter vcmfb1 dc = $&middle1
    alter vcmfb2 dc = $&middle2
    set middle1 = "$&middle1"
    set middle2 = "$&middle2"
    op
    if (v(i1p) + v(i1n))/2 > $target
      set low1 = $middle1
    else
      set high1 = $middle1
    end
    if (v(qp) + v(qn))/2 > $target
      set low2 = $middle2
    else
      set high2 = $middle2
    end
  end
  set set1 = $middle1
  set set2 = $middle2
  let drop1 = (v(i1p) + v(i1n))/2 - $shift1 - (v(sum1p) + v(sum1n))/2
  let drop2 = (v(qp) + v(qn))/2 - $shift2 - (v(sum2p) + v(sum2n))/2
  let shift1 = $target - 0.5 - drop1
  let shift2 = $target - 0.5 - drop2
  set shift1 = "$&shift1"
  set shift2 = "$&shift2"
  alter vdc1p dc = $shift1
  alter vdc1n dc = $shift1
  alter vdc2p dc = $shift2
  alter vdc2n dc = $shift2
  let reach = 0.01
end
echo "held: $set1 V, $set2 V, series sources $shift1 V, $shift2 V"

* operating point check
op
let outcm = (v(probe_outn) + v(probe_outp))/2
let outdiff = abs(v(probe_outn) - v(probe_outp))
let sumcm = (v(probe_sump) + v(probe_sumn))/2
echo "outputs at $&outcm V, $&outdiff V apart, summing nodes at $&sumcm V"
set opgood = 1
if abs(outcm - 0.9) > 0.05
  set opgood = 0
end
if outdiff > 0.01
  set opgood = 0
end
if abs(sumcm - 0.5) > 0.05
  set opgood = 0
end
