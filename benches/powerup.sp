modulator start from 0 V supplies at 0.5 of full scale

* The loop counts as regulating from the first cycle after which, to the end of the run,
* both integrators' output common modes stay within 5 mV of their level in the last cycle
* and Q stays inside the quantizer's range (|qp - qn| below 4/7 of full scale, 0.457 V).

.param vin_dc=0.5
.include ../circuit/ludem.spice

* supplies, references, VCM and input ramped from 0 V in 1 us
vvdda vdda 0 pwl(0 0 1u {vdd})
vvddd vddd 0 pwl(0 0 1u {vddd})
vrefp_source refp_source 0 pwl(0 0 1u 1.3)
rrefp refp_source vrefp 50
vrefn_source refn_source 0 pwl(0 0 1u 0.5)
rrefn refn_source vrefn 50
vcm_source cm_source 0 pwl(0 0 1u 0.9)
rcm cm_source vcm 50
vinp_source inp_source 0 pwl(0 0 1u {0.9 + 0.4 * vin_dc})
rinp inp_source vinp 1k
vinn_source inn_source 0 pwl(0 0 1u {0.9 - 0.4 * vin_dc})
rinn inn_source vinn 1k

* phases at the level of the ramping VDDD, through 100 Ohm with 1 ns edges
vphi1_unit phi1_unit 0 pulse(1 0 57n 1n 1n 66.5n 125n)
bphi1_source phi1_source 0 v = v(vddd) * v(phi1_unit)
rphi1 phi1_source phi1 100
vphi1e_unit phi1e_unit 0 pulse(1 0 55n 1n 1n 68.5n 125n)
bphi1e_source phi1e_source 0 v = v(vddd) * v(phi1e_unit)
rphi1e phi1e_source phi1e 100
vphi2_unit phi2_unit 0 pulse(0 1 62.5n 1n 1n 56n 125n)
bphi2_source phi2_source 0 v = v(vddd) * v(phi2_unit)
rphi2 phi2_source phi2 100
vphi2e_unit phi2e_unit 0 pulse(0 1 62.5n 1n 1n 54n 125n)
bphi2e_source phi2e_source 0 v = v(vddd) * v(phi2e_unit)
rphi2e phi2e_source phi2e 100

* reset released 0.655 us after the ramp, where the bias has started at ss_cold,
* 30 ns into cycle 13 inside phi1, and handed on at the rise of phi1 of cycle 14
vreset_source reset_source 0 pwl(0 0 1.655u 0 1.656u {vddd})
rreset reset_source rst_n 100

xdut vinp vinn vrefp vrefn vcm phi1 phi1e phi2 phi2e rst_n code0 code1 code2 vdda vddd 0 ludem

.options klu

.control
set num_threads=1
save v(code0) v(code1) v(code2) v(vddd) v(inp_source) v(inn_source) v(xdut.i1p) v(xdut.i1n) v(xdut.qp) v(xdut.qn)
tran 2n 11.8u

* cycle k starts at k x 125 ns, codes are read 50 ns into a cycle and the integrators
* 116 ns into it, at the end of phi2
* Cycle 14 starts at the release edge, so cycles 14 to 29 settle and 30 to 93 give the mean.
let first = 14
let settle = 16
let count = 64
let last = first + settle + count - 1
let end = length(v(vddd)) - 1
let half = 0.5 * v(vddd)[end]
let input_fs = (v(inp_source)[end] - v(inn_source)[end]) / 0.8
let cycles = last - first + 1
let good = vector(cycles)
let i1cm = vector(cycles)
let qcm = vector(cycles)
let total = 0
let found = 1
let cycle = first
while cycle <= last
  let t_code = cycle * 125n + 50n
  let t_state = cycle * 125n + 116n
  * a level not found reads -99, since a low code can sit just below 0 V
  let b0 = -99
  let b1 = -99
  let b2 = -99
  let i1p = -99
  let i1n = -99
  let qp = -99
  let qn = -99
  meas tran b0 find v(code0) at=$&t_code
  meas tran b1 find v(code1) at=$&t_code
  meas tran b2 find v(code2) at=$&t_code
  meas tran i1p find v(xdut.i1p) at=$&t_state
  meas tran i1n find v(xdut.i1n) at=$&t_state
  meas tran qp find v(xdut.qp) at=$&t_state
  meas tran qn find v(xdut.qn) at=$&t_state
  if b0 = -99 or b1 = -99 or b2 = -99 or i1p = -99 or i1n = -99 or qp = -99 or qn = -99
    let found = 0
    break
  end
  let code = (b0 gt half) + 2 * (b1 gt half) + 4 * (b2 gt half)
  if cycle >= first + settle
    let total = total + code
  end
  let index = cycle - first
  let i1cm[index] = (i1p + i1n) / 2
  let qcm[index] = (qp + qn) / 2
  let good[index] = abs(qp - qn) lt 0.457
  let cycle = cycle + 1
end

* regulating from the cycle after the last bad one, counted from the release
if found = 1
  let regulated = 0
  let index = 0
  while index < cycles
    if good[index] = 0 or abs(i1cm[index] - i1cm[cycles - 1]) > 0.005 or abs(qcm[index] - qcm[cycles - 1]) > 0.005
      let regulated = index + 1
    end
    let index = index + 1
  end
  let mean_code = total / count
  let mean_fs = (2 * mean_code - 7) / 7
  let error_pct = 100 * (mean_fs - input_fs)
  echo "mean_code = $&mean_code"
  echo "mean_fs = $&mean_fs"
  echo "mean_error_pct_fs = $&error_pct"
  if regulated < cycles
    echo "regulated_cycle = $&regulated"
  else
    echo "still not regulating at the end of the run, no cycle figure"
  end
else
  echo "a code or an integrator level was not found, no figure"
end
.endc
.end
