modulator with a -3 dBFS tone at 62.5 kHz

.param vin_dc=0 vin_amplitude=0.70795 vin_hz=62.5k
.include ../circuit/ludem.spice
.include modulator_rig.spice

* reset released inside phi2 of cycle 0, and handed on at the rise of phi1 of cycle 1
vreset_source reset_source 0 pwl(0 0 100n 0 101n {vddd})
rreset reset_source rst_n 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(code0) v(code1) v(code2) v(vinp) v(vinn) v(vdda) v(vddd) i(vvdda) i(vvddd)
tran 2n 18.05u
let supply_power = -(i(vvdda) * v(vdda) + i(vvddd) * v(vddd))
meas tran power_w avg supply_power from=2u to=18u
let power_mw = 1000 * power_w
print power_mw
wrdata tone.txt v(code0) v(code1) v(code2) v(vinp) v(vinn)
.endc
.end
