* free-run of the whole prescaler at one Vcnt, from power-up

vdd vdd 0 pwl(0 0 10n {vdd})
vcnt vcnt 0 pwl(0 0 10n {vcnt})
vclk clk 0 pwl(0 0 10n {vdd - 0.2})
vclkb clkb 0 pwl(0 0 10n {vdd - 0.2})
xdut clk clkb vcnt i ib q qb vdd 0 prescaler
cli i 0 20f
clib ib 0 20f
clq q 0 20f
clqb qb 0 20f

* a differential kick into the slave's outputs
ikick q qb pulse(0 100u {tkick} 50p 50p 500p 1)

.save v(q) v(qb) v(xdut.ck) i(vdd)
.save @n.xdut.xdff.xmaster.xm1.nsg13_lv_nmos[ids] @n.xdut.xdff.xmaster.xm2.nsg13_lv_nmos[ids]
.save @n.xdut.xdff.xslave.xm1.nsg13_lv_nmos[ids] @n.xdut.xdff.xslave.xm2.nsg13_lv_nmos[ids]
.tran {tstep} {tstop} 0 {tstep}
.control
run
.endc
