* lock of the MS-DFF to a differential sine on its clock, bench-held tails and clock bias

vdd vdd 0 pwl(0 0 10n {vdd})
vbench vbench 0 pwl(0 0 10n {vdd})
vsrc vclk_src 0 pwl(0 0 10n {vclk})
* 400 mVpp pull-in, then 200 mVpp
bclk clk_p 0 v = {vdd} * min(time / 10n, 1) - 0.2
+ + (time >= {tstart} ? (time < {tpull} ? 0.1 : 0.05) : 0) * sin(2 * pi * {fin} * (time - {tstart}))
bclkb clk_n 0 v = {vdd} * min(time / 10n, 1) - 0.2
+ - (time >= {tstart} ? (time < {tpull} ? 0.1 : 0.05) : 0) * sin(2 * pi * {fin} * (time - {tstart}))

* tails held as in the free-run bench: replicas with their drains at 0.2 V
vtail ttail 0 0.2
ib1 vbench n1 pwl(0 0 10n {itail * x / (1 + x)})
ib2 vbench n2 pwl(0 0 10n {itail / (1 + x)})
xr1 n1 vb1 0 0 sg13_lv_nmos w={wtail} l={ltail} ng={ngtail} m=1
xr2 n2 vb2 0 0 sg13_lv_nmos w={wtail} l={ltail} ng={ngtail} m=1
bb1 vb1 0 v = max(0, min({vdd}, 20 * (v(n1) - v(ttail))))
bb2 vb2 0 v = max(0, min({vdd}, 20 * (v(n2) - v(ttail))))
cn1 n1 0 1p
cn2 n2 0 1p

* clock coupling: 0.6 pF from each input pin, 5 kOhm to the clock bias
cck clk_p ck 0.6p
cckb clk_n ckb 0.6p
rck vclk_src ck 5k
rckb vclk_src ckb 5k

xdut ck ckb i ib q qb vb1 vb2 vdd 0 msdff
cli i 0 20f
clib ib 0 20f
clq q 0 20f
clqb qb 0 20f

.save v(q) v(qb) v(i) v(ib) v(ck) v(ckb) i(vdd)
.tran {tstep} {tstop} 0 {tstep}
.control
run
.endc
