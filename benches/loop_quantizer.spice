* quantizer on the second integrator
.include ../circuit/ladder.spice
.include ../circuit/comparator.spice
xladder vrefp vrefn t8 t10 t12 t14 t16 t18 t20 0 ladder
xcompare0 qp qn t8 t20 latch raw0 vddd 0 comparator
xcompare1 qp qn t10 t18 latch raw1 vddd 0 comparator
xcompare2 qp qn t12 t16 latch raw2 vddd 0 comparator
xcompare3 qp qn t14 t14 latch raw3 vddd 0 comparator
xcompare4 qp qn t16 t12 latch raw4 vddd 0 comparator
xcompare5 qp qn t18 t10 latch raw5 vddd 0 comparator
xcompare6 qp qn t20 t8 latch raw6 vddd 0 comparator
