* switching transient of one pair test cell, to compare its schematic and extracted netlists

vdd vdd 0 {vdd}
rla vdd da 2k
rlb vdd db 2k
cla da 0 20f
clb db 0 20f
itail s 0 100u
bga ga 0 v = {vdd} - 0.1 + 0.1 * sin(2 * pi * {fin} * time)
bgb gb 0 v = {vdd} - 0.1 - 0.1 * sin(2 * pi * {fin} * time)

xcell da db s ga gb 0 pair_cc_n_w1_l013_nf4

.save v(da) v(db) v(s)
.tran {tstep} {tstop} 0 {tstep}
.control
run
let points = length(time)
print points
rusage time traniter tranpoints accept rejected trantime equations
.endc
