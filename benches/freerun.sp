* free-run of the MS-DFF with bench-held tails and clock bias, at one steering point x

vdd vdd 0 pwl(0 0 10n {vdd})
vbench vbench 0 pwl(0 0 10n {vdd})
vsrc vclk_src 0 pwl(0 0 10n {vclk})
vin clk_in 0 pwl(0 0 10n {vdd - 0.2})

* Tails: each bias net is set so that a replica of the tail, its drain held at 0.2 V (about
* the tail node's voltage), carries one latch's share. A plain diode would sit at about 0.36 V
* and the tails, at 0.18 to 0.28 V, would copy only 89% of it. The reference currents come from
* a supply of the bench's own, so that i(vdd) is the MS-DFF's current alone.
vtail ttail 0 0.2
ib1 vbench n1 pwl(0 0 10n {itail * x / (1 + x)})
ib2 vbench n2 pwl(0 0 10n {itail / (1 + x)})
xr1 n1 vb1 0 0 sg13_lv_nmos w={wtail} l={ltail} ng={ngtail} m=1
xr2 n2 vb2 0 0 sg13_lv_nmos w={wtail} l={ltail} ng={ngtail} m=1
bb1 vb1 0 v = max(0, min({vdd}, 20 * (v(n1) - v(ttail))))
bb2 vb2 0 v = max(0, min({vdd}, 20 * (v(n2) - v(ttail))))
cn1 n1 0 1p
cn2 n2 0 1p

* clock at rest: each gate AC-coupled to the input's common mode and biased through 5 kOhm
cck clk_in ck 0.6p
cckb clk_in ckb 0.6p
rck vclk_src ck 5k
rckb vclk_src ckb 5k

xdut ck ckb i ib q qb vb1 vb2 vdd 0 msdff
cli i 0 20f
clib ib 0 20f
clq q 0 20f
clqb qb 0 20f

* a differential kick into the slave's outputs once the clock bias has settled
ikick q qb pulse(0 100u {tkick} 50p 50p 500p 1)

.save v(q) v(qb) v(i) v(ib) v(ck) v(ckb) v(vb1) v(vb2) i(vdd)
.tran {tstep} {tstop} 0 {tstep}
.control
run
.endc
