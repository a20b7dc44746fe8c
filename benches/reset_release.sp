modulator released from reset at +0.9 of full scale

* Reset is released release_ns into cycle 1, which starts at 125 ns. The synchroniser
* must hand the release to the integrators and the logic together at the rise of phi1
* that begins cycle 2, whatever the instant, and the first phi2 then feeds back a middle level.

.param vin_dc=0.9 vin_amplitude=0 vin_hz=1k
.param release_time={release_ns}
.include ../circuit/ludem.spice
.include modulator_rig.spice

vreset_source reset_source 0 pwl(0 0 {(125 + release_time) * 1e-9} 0 {(126 + release_time) * 1e-9} {vddd})
rreset reset_source rst_n 100

.control
set num_threads=1
save v(vddd) v(phi1) v(rst_n) v(xdut.hold_b) v(xdut.p2) v(xdut.i1p) v(xdut.i1n) v(xdut.qp) v(xdut.qn)
+ v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5) v(xdut.b6)
tran 2n 3u

let half = 0.5 * v(vddd)[0]
let i1 = abs(v(xdut.i1p) - v(xdut.i1n))
let q = abs(v(xdut.qp) - v(xdut.qn))

* release edge, the first rise of hold_b, and the rise of phi1 before it
let t_pin = -1
let t_released = -1
meas tran t_pin when v(rst_n)=$&half rise=1
meas tran t_released when v(xdut.hold_b)=$&half rise=1
let edge_cycle = floor(t_released / 125n + 0.5)
let t_edge = -1
meas tran t_edge when v(phi1)=$&half rise=1 from=$&t_pin

* first phi2 after the release, with the DAC bits read 20 ns into it
let t_phase2 = -1
meas tran t_phase2 when v(xdut.p2)=$&half rise=1
let t_bits = t_phase2 + 20n
let level0 = -99
meas tran level0 find v(xdut.b0) at=$&t_bits
let level1 = -99
meas tran level1 find v(xdut.b1) at=$&t_bits
let level2 = -99
meas tran level2 find v(xdut.b2) at=$&t_bits
let level3 = -99
meas tran level3 find v(xdut.b3) at=$&t_bits
let level4 = -99
meas tran level4 find v(xdut.b4) at=$&t_bits
let level5 = -99
meas tran level5 find v(xdut.b5) at=$&t_bits
let level6 = -99
meas tran level6 find v(xdut.b6) at=$&t_bits
let count = (level0 gt half) + (level1 gt half) + (level2 gt half) + (level3 gt half) + (level4 gt half) + (level5 gt half) + (level6 gt half)
if level0 = -99 or level1 = -99 or level2 = -99 or level3 = -99 or level4 = -99 or level5 = -99 or level6 = -99
  let count = -99
end

* held state, and the excursions of the 16 cycles after the release
let t_last = t_released + 16 * 125n
let i1_held = -99
let i1_peak = -99
let q_peak = -99
meas tran i1_held find i1 at=$&t_released
meas tran i1_peak max i1 from=$&t_released to=$&t_last
meas tran q_peak max q from=$&t_released to=$&t_last

* A release away from the first rise of phi1 after the pin, or a phi2 before it, gives no figure.
let delay = t_released - t_edge
if t_pin < 0 or t_edge < t_pin or delay < 0 or delay > 20n
  echo "hold_b did not rise within 20 ns after the first rise of phi1 after rst_n, no figure"
else
  if t_phase2 < t_released or t_phase2 > t_released + 125n or count < 0
    echo "no phi2 with readable DAC bits in the cycle of the release, no figure"
  else
    if i1_held = -99 or i1_peak = -99 or q_peak = -99
      echo "an excursion was not found, no figure"
    else
      let release_delay_ns = 1e9 * delay
      let i1_held_mv = 1e3 * i1_held
      let i1_peak_v = i1_peak
      let q_peak_v = q_peak
      let first_count = count
      echo "release_cycle = $&edge_cycle"
      echo "release_delay_ns = $&release_delay_ns"
      echo "i1_held_mv = $&i1_held_mv"
      echo "first_count = $&first_count"
      echo "i1_peak_v = $&i1_peak_v"
      echo "q_peak_v = $&q_peak_v"
    end
  end
end
.endc
.end
