* clock gate amplitude of the prescaler against its input, small signal at the operating point

vdd vdd 0 {vdd}
vcnt vcnt 0 {vcnt}
vclk clk 0 dc {vdd - 0.2} ac 0.5
vclkb clkb 0 dc {vdd - 0.2} ac 0.5 180
xdut clk clkb vcnt i ib q qb vdd 0 prescaler
cli i 0 20f
clib ib 0 20f
clq q 0 20f
clqb qb 0 20f

.control
ac lin 6 0.5g 3g
let gain = mag(v(xdut.ck) - v(xdut.ckb))
meas ac gain_0g5 find gain at=0.5g
meas ac gain_3g find gain at=3g
.endc
