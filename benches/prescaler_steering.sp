* steering of the whole prescaler: tail currents of both latches over Vcnt at rest

vdd vdd 0 {vdd}
vcnt vcnt 0 0
vclk clk 0 {vdd - 0.2}
vclkb clkb 0 {vdd - 0.2}
xdut clk clkb vcnt i ib q qb vdd 0 prescaler

.save v(vcnt) v(xdut.ck) i(vdd)
.save @n.xdut.xdff.xmaster.xm1.nsg13_lv_nmos[ids] @n.xdut.xdff.xmaster.xm2.nsg13_lv_nmos[ids]
.save @n.xdut.xdff.xslave.xm1.nsg13_lv_nmos[ids] @n.xdut.xdff.xslave.xm2.nsg13_lv_nmos[ids]
.dc vcnt 0 {vdd} {vstep}
.control
run
.endc
