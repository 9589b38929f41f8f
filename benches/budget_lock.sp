* lock-type transient of the whole prescaler, to measure the seconds a step for the compute budget

vdd vdd 0 pwl(0 0 10n {vdd})
vcnt vcnt 0 pwl(0 0 10n {vdd / 2})
* 400 mVpp pull-in, then 200 mVpp
bclk clk 0 v = {vdd} * min(time / 10n, 1) - 0.2
+ + (time >= {tstart} ? (time < {tpull} ? 0.1 : 0.05) : 0) * sin(2 * pi * {fin} * (time - {tstart}))
bclkb clkb 0 v = {vdd} * min(time / 10n, 1) - 0.2
+ - (time >= {tstart} ? (time < {tpull} ? 0.1 : 0.05) : 0) * sin(2 * pi * {fin} * (time - {tstart}))

xdut clk clkb vcnt i ib q qb vdd 0 prescaler
cli i 0 20f
clib ib 0 20f
clq q 0 20f
clqb qb 0 20f

.save v(q) v(qb) v(i) v(ib) v(xdut.ck) v(xdut.vb1) v(xdut.vb2) i(vdd)
.tran {tstep} {tstop} 0 {tstep}
.control
run
let points = length(time)
print points
rusage time traniter tranpoints accept rejected trantime equations
.endc
