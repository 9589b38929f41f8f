* start-up of the prescaler from a slow supply ramp

vdd vdd 0 pwl(0 0 1u {vdd})
vclk clk 0 pwl(0 0 1u {vdd - 0.2})
vclkb clkb 0 pwl(0 0 1u {vdd - 0.2})
* Vcnt at 0 V: the bias replicas carry one and nine units
vcnt vcnt 0 0

xdut clk clkb vcnt i ib q qb vdd 0 prescaler
cli i 0 20f
clib ib 0 20f
clq q 0 20f
clqb qb 0 20f

.save i(vdd) v(xdut.vb1) v(xdut.vb2) v(xdut.vgref)
.control
set num_threads=1
tran 5n 1.1u 0 5n
let idd = -i(vdd) * 1e6
* without its start-up device the reference can still start from leakage about
* 100 ns after the ramp, so the figures are taken 50 to 100 ns after it
meas tran idd_ua avg idd from=1.05u to=1.1u
meas tran vb1_v avg v(xdut.vb1) from=1.05u to=1.1u
meas tran vb2_v avg v(xdut.vb2) from=1.05u to=1.1u
meas tran vgref_v avg v(xdut.vgref) from=1.05u to=1.1u
.endc
