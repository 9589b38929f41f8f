* operating point of the MS-DFF in one clock phase: V_DS - V_DSAT of the tails and clock pairs

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
* each clock gate 100 mV off its bias, twice the 50 mV a pin of a 200 mVpp input
vck ck 0 {vclk + 0.1}
vckb ckb 0 {vclk - 0.1}
vtail ttail 0 0.2
ib1 vbench n1 {itail * x / (1 + x)}
ib2 vbench n2 {itail / (1 + x)}
xr1 n1 vb1 0 0 sg13_lv_nmos w={wtail} l={ltail} ng={ngtail} m=1
xr2 n2 vb2 0 0 sg13_lv_nmos w={wtail} l={ltail} ng={ngtail} m=1
bb1 vb1 0 v = max(0, min({vdd}, 20 * (v(n1) - v(ttail))))
bb2 vb2 0 v = max(0, min({vdd}, 20 * (v(n2) - v(ttail))))
xdut ck ckb i ib q qb vb1 vb2 vdd 0 msdff

.control
op
let m1_master = @n.xdut.xmaster.xm1.nsg13_lv_nmos[vds] - @n.xdut.xmaster.xm1.nsg13_lv_nmos[vdss]
let m2_master = @n.xdut.xmaster.xm2.nsg13_lv_nmos[vds] - @n.xdut.xmaster.xm2.nsg13_lv_nmos[vdss]
let m3_master = @n.xdut.xmaster.xm3.nsg13_lv_nmos[vds] - @n.xdut.xmaster.xm3.nsg13_lv_nmos[vdss]
let m4_master = @n.xdut.xmaster.xm4.nsg13_lv_nmos[vds] - @n.xdut.xmaster.xm4.nsg13_lv_nmos[vdss]
let m5_master = @n.xdut.xmaster.xm5.nsg13_lv_nmos[vds] - @n.xdut.xmaster.xm5.nsg13_lv_nmos[vdss]
let m6_master = @n.xdut.xmaster.xm6.nsg13_lv_nmos[vds] - @n.xdut.xmaster.xm6.nsg13_lv_nmos[vdss]
let m1_slave = @n.xdut.xslave.xm1.nsg13_lv_nmos[vds] - @n.xdut.xslave.xm1.nsg13_lv_nmos[vdss]
let m2_slave = @n.xdut.xslave.xm2.nsg13_lv_nmos[vds] - @n.xdut.xslave.xm2.nsg13_lv_nmos[vdss]
let m3_slave = @n.xdut.xslave.xm3.nsg13_lv_nmos[vds] - @n.xdut.xslave.xm3.nsg13_lv_nmos[vdss]
let m4_slave = @n.xdut.xslave.xm4.nsg13_lv_nmos[vds] - @n.xdut.xslave.xm4.nsg13_lv_nmos[vdss]
let m5_slave = @n.xdut.xslave.xm5.nsg13_lv_nmos[vds] - @n.xdut.xslave.xm5.nsg13_lv_nmos[vdss]
let m6_slave = @n.xdut.xslave.xm6.nsg13_lv_nmos[vds] - @n.xdut.xslave.xm6.nsg13_lv_nmos[vdss]
print m1_master m2_master m3_master m4_master m5_master m6_master
print m1_slave m2_slave m3_slave m4_slave m5_slave m6_slave
.endc
