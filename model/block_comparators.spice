flash comparator thresholds, all seven searched at once

* At the default tolerance the decisions near a threshold wandered by a few mV. At tt this
* tolerance with steps of up to 5 ns put every threshold within 0.3 mV of a run at 1e-5 and 1 ns.
.options reltol=1e-4

vvddd vddd 0 {vddd}
vmid mid 0 {vddd/2}

* references through 50 Ohm, ladder wired as in the modulator
vrefp_source refp_source 0 1.3
rrefp refp_source vrefp 50
vrefn_source refn_source 0 0.5
rrefn refn_source vrefn 50
xladder vrefp vrefn t8 t10 t12 t14 t16 t18 t20 0 ladder

* latch clock through 100 Ohm, low for the 54 ns of phi2e
vclock_source clock_source 0 pulse(0 {vddd} 54n 1n 1n 69n 125n)
rclock clock_source clock 100

* search
* Each comparator has its own input level, nominal plus an offset held on a 1 F node. The
* decision of each cycle moves the offset by the step that the schedule gives for that cycle,
* so every cycle halves the interval. The decision is held 40 to 45 ns after the clock rises,
* because near its threshold a comparator at ss_cold was still undecided after 20 ns. The
* offset moves only while the clock is low, because a marginal decision flipped when its
* input moved during evaluation. The first search runs at common_first, the second at
* common_second and starts from where the first ended. At tt a search that skipped the first
* cycle found every threshold within 0.5 mV of one that used it, so no cycle is spent on
* warming up.
vcapture capture 0 pulse(0 1 94.5n 0.5n 0.5n 4.5n 125n)
vwindow window 0 pulse(0 1 130n 1n 1n 17n 125n)
vcommon common 0 pwl(0 {common_first} {125n*first + 5n} {common_first} {125n*first + 6n} {common_second})
* the window of a cycle ends 23 ns into the next, so the schedule counts from 30 ns late
bschedule schedule 0 v = floor((time-30n)/125n) < {first} ? {span_first}*pow(2, -1 - floor((time-30n)/125n)) : {span_second}*pow(2, {first} - 1 - floor((time-30n)/125n))

* input of comparator j, common + (nominal_j + offset_j)/2 a side, through the output
* resistance of ota2 and the wire of the q nodes
.subckt search_input plus minus offset decision capture window schedule common vss nominal=0 source=1k

* decision held from the end of evaluation until the window
scapture decision held capture vss hold_switch
chold held vss 10f

* the window pulse holds 18 ns, so one window moves the offset by one step
bstep vss offset i = v(window) * v(schedule) * (v(held) > {vddd/2} ? -1 : 1) / 18n
coffset offset vss 1
roffset offset vss 1e12

bplus plus_source vss v = v(common) + ({nominal} + v(offset))/2
bminus minus_source vss v = v(common) - ({nominal} + v(offset))/2
rplus plus_source plus {source}
rminus minus_source minus {source}
cplus plus vss 40f
cminus minus vss 40f
.model hold_switch sw(vt=0.5 vh=0.1 ron=100 roff=1e12)
.ends search_input

xsearch0 qp0 qn0 offset0 raw0 capture window schedule common 0 search_input nominal={-3*0.8/7} source={source}
xsearch1 qp1 qn1 offset1 raw1 capture window schedule common 0 search_input nominal={-2*0.8/7} source={source}
xsearch2 qp2 qn2 offset2 raw2 capture window schedule common 0 search_input nominal={-1*0.8/7} source={source}
xsearch3 qp3 qn3 offset3 raw3 capture window schedule common 0 search_input nominal=0 source={source}
xsearch4 qp4 qn4 offset4 raw4 capture window schedule common 0 search_input nominal={1*0.8/7} source={source}
xsearch5 qp5 qn5 offset5 raw5 capture window schedule common 0 search_input nominal={2*0.8/7} source={source}
xsearch6 qp6 qn6 offset6 raw6 capture window schedule common 0 search_input nominal={3*0.8/7} source={source}

xcompare0 qp0 qn0 t8 t20 clock raw0 vddd 0 comparator
xcompare1 qp1 qn1 t10 t18 clock raw1 vddd 0 comparator
xcompare2 qp2 qn2 t12 t16 clock raw2 vddd 0 comparator
xcompare3 qp3 qn3 t14 t14 clock raw3 vddd 0 comparator
xcompare4 qp4 qn4 t16 t12 clock raw4 vddd 0 comparator
xcompare5 qp5 qn5 t18 t10 clock raw5 vddd 0 comparator
xcompare6 qp6 qn6 t20 t8 clock raw6 vddd 0 comparator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* stop 2 ns after the last decision
let stop = 125n*(first + second - 1) + 101n
save v(clock) v(mid) v(common) v(raw0) v(raw1) v(raw2) v(raw3) v(raw4) v(raw5) v(raw6) v(offset0) v(offset1) v(offset2) v(offset3) v(offset4) v(offset5) v(offset6)
tran 0.5n $&stop 0 5n
wrdata comparators.txt v(clock) v(mid) v(common) v(raw0) v(raw1) v(raw2) v(raw3) v(raw4) v(raw5) v(raw6) v(offset0) v(offset1) v(offset2) v(offset3) v(offset4) v(offset5) v(offset6)
.endc
.end
