capacitances seen by the summing nodes, integrating phase

* supplies and phases held at their phi2 levels
vvddd vddd 0 {vddd}
vphi1 p1 0 0
vphi1b p1_b 0 {vddd}
vphi1e p1e 0 0
vphi1eb p1e_b 0 {vddd}
vphi2 p2 0 {vddd}
vphi2b p2_b 0 0
vphi2e p2e 0 {vddd}
vphi2eb p2e_b 0 0

* references, common mode and input
* Only the driven node of each analysis carries an AC source, so every other node is an AC ground.
* Each capacitance is the imaginary part of a current at 100 kHz, which leaves out the real
* part that junction leakage adds.
vrefp vrefp 0 dc 1.3 ac 0
vrefn vrefn 0 dc 0.5 ac 0
vcm vcm 0 dc 0.9 ac 0
vinp vinp 0 0.9
vinn vinn 0 0.9

* dac with its summing nodes held at 0.5 V
vbit0 b0 0 0
vbit1 b1 0 0
vbit2 b2 0 0
vbit3 b3 0 0
vbit4 b4 0 0
vbit5 b5 0 0
vbit6 b6 0 0
vsum1p sum1p 0 0.5
vsum1n sum1n 0 0.5
xdac vinp vinn vrefp vrefn sum1p sum1n b0 b1 b2 b3 b4 b5 b6 p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b vddd 0 dac

* integrating capacitors of the first integrator
vci1sump ci1sump 0 0.5
vci1sumn ci1sumn 0 0.5
vci1outp ci1outp 0 dc 0.9 ac 0
vci1outn ci1outn 0 dc 0.9 ac 0
xci1 ci1sump ci1outp ci1sumn ci1outn int1_caps

* second integrator network
vi1p i1p 0 dc 0.9 ac 0
vi1n i1n 0 dc 0.9 ac 0
vqp qp 0 dc 0.9 ac 0
vqn qn 0 dc 0.9 ac 0
vsum2p sum2p 0 0.5
vsum2n sum2n 0 0.5
xint2 i1p i1n sum2p sum2n qp qn vcm vrefn p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b vddd 0 int2_net

.control
set num_threads=1
let omega = 2*pi*100k
op
let level = v(vddd)
set vddd_level = "$&level"

* dac units
* Every run excites VREFP alone. A set bit puts its positive unit on VREFP and its negative
* unit on VREFN, so the change against the all-zero pattern is the charge that the loop sees
* when the bit is set, including the slight coupling of the other side's bottom plate.
alter vrefp acmag = 1
ac lin 1 100k 100k
let p_zero = imag(i(vsum1p))/omega
let n_zero = imag(i(vsum1n))/omega
set zero = $curplot
foreach bit 0 1 2 3 4 5 6
  alter vbit$bit dc = $vddd_level
  ac lin 1 100k 100k
  let unit = imag(i(vsum1p))/omega - {$zero}.p_zero
  echo "unit_p$bit = $&unit"
  let unit = {$zero}.n_zero - imag(i(vsum1n))/omega
  echo "unit_n$bit = $&unit"
  alter vbit$bit dc = 0
end
alter vrefp acmag = 0

* everything on each summing node, for the feedback factor
alter vsum1p acmag = 1
ac lin 1 100k 100k
let c = -imag(i(vsum1p))/omega
echo "summing_p = $&c"
alter vsum1p acmag = 0
alter vsum1n acmag = 1
ac lin 1 100k 100k
let c = -imag(i(vsum1n))/omega
echo "summing_n = $&c"
alter vsum1n acmag = 0

* ci1
alter vci1outp acmag = 1
ac lin 1 100k 100k
let c = imag(i(vci1sump))/omega
echo "integrator1_p = $&c"
alter vci1outp acmag = 0
alter vci1outn acmag = 1
ac lin 1 100k 100k
let c = imag(i(vci1sumn))/omega
echo "integrator1_n = $&c"
alter vci1outn acmag = 0

* cs2, from its bottom plate on vcm
alter vcm acmag = 1
ac lin 1 100k 100k
let c = imag(i(vsum2p))/omega
echo "sample2_p = $&c"
let c = imag(i(vsum2n))/omega
echo "sample2_n = $&c"
alter vcm acmag = 0

* cff, crossed
alter vi1n acmag = 1
ac lin 1 100k 100k
let c = imag(i(vsum2p))/omega
echo "feedforward_p = $&c"
alter vi1n acmag = 0
alter vi1p acmag = 1
ac lin 1 100k 100k
let c = imag(i(vsum2n))/omega
echo "feedforward_n = $&c"
alter vi1p acmag = 0

* ci2
alter vqp acmag = 1
ac lin 1 100k 100k
let c = imag(i(vsum2p))/omega
echo "integrator2_p = $&c"
alter vqp acmag = 0
alter vqn acmag = 1
ac lin 1 100k 100k
let c = imag(i(vsum2n))/omega
echo "integrator2_n = $&c"
.endc
.end
