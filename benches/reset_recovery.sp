modulator recovery after a release of reset and after a short reset pulse

* Reset is released release_ns into cycle 1 and handed on at the rise of phi1 of cycle 2.
* A pulse_ns of 0 or more adds a 20 ns reset pulse, pulse_ns into cycle 40, and runs
* 72 cycles in place of 40.

.csparam input_fs={vin_dc}
.param vin_amplitude=0 vin_hz=1k
.param release_time={release_ns}
.param pulse_time={pulse_ns}
.param pulse_start={pulse_time >= 0 ? (5000 + pulse_time) * 1e-9 : 1}
.csparam stop={pulse_time >= 0 ? 72 * 125e-9 : 40 * 125e-9}
.include ../circuit/ludem.spice
.include modulator_rig.spice

vreset_source reset_source 0 pwl(0 0 {(125 + release_time) * 1e-9} 0 {(126 + release_time) * 1e-9} {vddd}
+ {pulse_start} {vddd} {pulse_start + 1e-9} 0 {pulse_start + 21e-9} 0 {pulse_start + 22e-9} {vddd})
rreset reset_source rst_n 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vddd) v(phi1) v(rst_n) v(xdut.hold_b) v(xdut.p2) v(xdut.i1p) v(xdut.i1n) v(xdut.qp) v(xdut.qn)
+ v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5) v(xdut.b6) v(code0) v(code1) v(code2)
tran 2n $&stop
echo "input_fs = $&input_fs"
wrdata recovery.txt v(vddd) v(phi1) v(rst_n) v(xdut.hold_b) v(xdut.p2) v(xdut.i1p) v(xdut.i1n) v(xdut.qp) v(xdut.qn)
+ v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5) v(xdut.b6) v(code0) v(code1) v(code2)
.endc
.end
