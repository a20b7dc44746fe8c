* starting values
op
let level = v(vddd)
set vddd_level = "$&level"
let level = v(vcm)
set target = "$&level"
let start = v(vbn)
set set1 = "$&start"
let start = v(reference2)
set set2 = "$&start"
set shift1 = 0.4
set shift2 = 0.4
