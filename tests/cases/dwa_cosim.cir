dwa logic through d_cosim

.param vddd=1.8
vdd vddd 0 {vddd}

* phi1, reset, rotation and comparator bits through their drivers' resistance
vp1 p1x 0 pulse(0 {vddd} 125n 1n 1n 56n 125n)
rp1 p1x p1 100
cp1 p1 0 20f
* the synchronised reset, released 1 ns after phi1 rises
vrst rstx 0 pwl(0 0 126n 0 127n {vddd})
rrst rstx rst_n 100
crst rst_n 0 20f
vrot rotx 0 pwl(0 {vddd} 1306n {vddd} 1307n 0)
rrot rotx rotate 100
crot rotate 0 20f
vraw0 rawx0 0 pwl(0 0 244.0n 0 245.0n {vddd} 1494.0n {vddd} 1495.0n 0 1619.0n 0 1620.0n {vddd} 1994.0n {vddd} 1995.0n 0)
vraw1 rawx1 0 pwl(0 0 244.0n 0 245.0n {vddd} 869.0n {vddd} 870.0n 0 994.0n 0 995.0n {vddd} 1494.0n {vddd} 1495.0n 0 1744.0n 0 1745.0n {vddd})
vraw2 rawx2 0 pwl(0 0 244.0n 0 245.0n {vddd} 619.0n {vddd} 620.0n 0 744.0n 0 745.0n {vddd} 869.0n {vddd} 870.0n 0 994.0n 0 995.0n {vddd} 1244.0n {vddd} 1245.0n 0 1369.0n 0 1370.0n {vddd} 1494.0n {vddd} 1495.0n 0 1619.0n 0 1620.0n {vddd})
vraw3 rawx3 0 pwl(0 0 369.0n 0 370.0n {vddd} 869.0n {vddd} 870.0n 0 1119.0n 0 1120.0n {vddd} 1244.0n {vddd} 1245.0n 0 1369.0n 0 1370.0n {vddd} 1494.0n {vddd} 1495.0n 0 1619.0n 0 1620.0n {vddd} 1869.0n {vddd} 1870.0n 0 1994.0n 0 1995.0n {vddd})
vraw4 rawx4 0 pwl(0 0 369.0n 0 370.0n {vddd} 619.0n {vddd} 620.0n 0 744.0n 0 745.0n {vddd} 869.0n {vddd} 870.0n 0 994.0n 0 995.0n {vddd} 1119.0n {vddd} 1120.0n 0 1369.0n 0 1370.0n {vddd} 1494.0n {vddd} 1495.0n 0 1619.0n 0 1620.0n {vddd} 1869.0n {vddd} 1870.0n 0 1994.0n 0 1995.0n {vddd})
vraw5 rawx5 0 pwl(0 0 494.0n 0 495.0n {vddd} 619.0n {vddd} 620.0n 0 744.0n 0 745.0n {vddd} 869.0n {vddd} 870.0n 0 994.0n 0 995.0n {vddd} 1119.0n {vddd} 1120.0n 0 1369.0n 0 1370.0n {vddd} 1494.0n {vddd} 1495.0n 0 1619.0n 0 1620.0n {vddd} 1744.0n {vddd} 1745.0n 0 1994.0n 0 1995.0n {vddd})
vraw6 rawx6 0 pwl(0 0 494.0n 0 495.0n {vddd} 619.0n {vddd} 620.0n 0 994.0n 0 995.0n {vddd} 1119.0n {vddd} 1120.0n 0 1369.0n 0 1370.0n {vddd} 1494.0n {vddd} 1495.0n 0 1994.0n 0 1995.0n {vddd})
rraw0 rawx0 raw0 100
craw0 raw0 0 20f
rraw1 rawx1 raw1 100
craw1 raw1 0 20f
rraw2 rawx2 raw2 100
craw2 raw2 0 20f
rraw3 rawx3 raw3 100
craw3 raw3 0 20f
rraw4 rawx4 raw4 100
craw4 raw4 0 20f
rraw5 rawx5 raw5 100
craw5 raw5 0 20f
rraw6 rawx6 raw6 100
craw6 raw6 0 20f

* logic
ain [p1 rst_n rotate raw6 raw5 raw4 raw3 raw2 raw1 raw0] [dp1 drst drot d6 d5 d4 d3 d2 d1 d0] logic_in
adwa [dp1 drst drot d6 d5 d4 d3 d2 d1 d0] [db6 db5 db4 db3 db2 db1 db0 dc2 dc1 dc0] dwa_logic
aout [db6 db5 db4 db3 db2 db1 db0 dc2 dc1 dc0] [b6 b5 b4 b3 b2 b1 b0 code2 code1 code0] logic_out
.model logic_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p
.model dwa_logic d_cosim simulation="ivlng" sim_args=["build/rtl/dwa_cosim.vvp"] delay=100p
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} input_load=1e-15 t_rise=100p t_fall=100p

* driver inputs
cb0 b0 0 5f
cb1 b1 0 5f
cb2 b2 0 5f
cb3 b3 0 5f
cb4 b4 0 5f
cb5 b5 0 5f
cb6 b6 0 5f
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 2225n
wrdata build/rtl/dwa_cosim.dat v(p1) v(rst_n) v(rotate) v(raw0) v(raw1) v(raw2) v(raw3) v(raw4) v(raw5) v(raw6) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(code0) v(code1) v(code2)
.endc

.end
