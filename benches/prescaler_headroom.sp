* operating point of the whole prescaler: V_DS - V_DSAT of the tails and clock pairs

vdd vdd 0 {vdd}
vcnt vcnt 0 {vcnt}
vclk clk 0 {vdd - 0.2}
vclkb clkb 0 {vdd - 0.2}
xdut clk clkb vcnt i ib q qb vdd 0 prescaler_phase

.subckt prescaler_phase CLK CLKB VCNT I IB Q QB VDD VSS
xshift CLK CLKB CKS CKBS VCK VDD VSS clock_shift
* clock gates held dv either side of the level shift's level
vph CK CKS {dv}
vphb CKB CKBS {-dv}
xdff CK CKB I IB Q QB VB1 VB2 VDD VSS msdff
xbias VCNT VCK VB1 VB2 VGREF VDD VSS bias
.ends

.control
op
let m1_master = @n.xdut.xdff.xmaster.xm1.nsg13_lv_nmos[vds] - @n.xdut.xdff.xmaster.xm1.nsg13_lv_nmos[vdss]
let m2_master = @n.xdut.xdff.xmaster.xm2.nsg13_lv_nmos[vds] - @n.xdut.xdff.xmaster.xm2.nsg13_lv_nmos[vdss]
let m3_master = @n.xdut.xdff.xmaster.xm3.nsg13_lv_nmos[vds] - @n.xdut.xdff.xmaster.xm3.nsg13_lv_nmos[vdss]
let m4_master = @n.xdut.xdff.xmaster.xm4.nsg13_lv_nmos[vds] - @n.xdut.xdff.xmaster.xm4.nsg13_lv_nmos[vdss]
let m5_master = @n.xdut.xdff.xmaster.xm5.nsg13_lv_nmos[vds] - @n.xdut.xdff.xmaster.xm5.nsg13_lv_nmos[vdss]
let m6_master = @n.xdut.xdff.xmaster.xm6.nsg13_lv_nmos[vds] - @n.xdut.xdff.xmaster.xm6.nsg13_lv_nmos[vdss]
let m1_slave = @n.xdut.xdff.xslave.xm1.nsg13_lv_nmos[vds] - @n.xdut.xdff.xslave.xm1.nsg13_lv_nmos[vdss]
let m2_slave = @n.xdut.xdff.xslave.xm2.nsg13_lv_nmos[vds] - @n.xdut.xdff.xslave.xm2.nsg13_lv_nmos[vdss]
let m3_slave = @n.xdut.xdff.xslave.xm3.nsg13_lv_nmos[vds] - @n.xdut.xdff.xslave.xm3.nsg13_lv_nmos[vdss]
let m4_slave = @n.xdut.xdff.xslave.xm4.nsg13_lv_nmos[vds] - @n.xdut.xdff.xslave.xm4.nsg13_lv_nmos[vdss]
let m5_slave = @n.xdut.xdff.xslave.xm5.nsg13_lv_nmos[vds] - @n.xdut.xdff.xslave.xm5.nsg13_lv_nmos[vdss]
let m6_slave = @n.xdut.xdff.xslave.xm6.nsg13_lv_nmos[vds] - @n.xdut.xdff.xslave.xm6.nsg13_lv_nmos[vdss]
let x_master = @n.xdut.xdff.xmaster.xm1.nsg13_lv_nmos[ids] / @n.xdut.xdff.xmaster.xm2.nsg13_lv_nmos[ids]
let latch_ua_master = 1e6 * (@n.xdut.xdff.xmaster.xm1.nsg13_lv_nmos[ids] + @n.xdut.xdff.xmaster.xm2.nsg13_lv_nmos[ids])
let x_slave = @n.xdut.xdff.xslave.xm1.nsg13_lv_nmos[ids] / @n.xdut.xdff.xslave.xm2.nsg13_lv_nmos[ids]
let latch_ua_slave = 1e6 * (@n.xdut.xdff.xslave.xm1.nsg13_lv_nmos[ids] + @n.xdut.xdff.xslave.xm2.nsg13_lv_nmos[ids])
let gate_v = v(xdut.cks)
let vref_v = v(xdut.xbias.vref)
print m1_master m2_master m3_master m4_master m5_master m6_master
print m1_slave m2_slave m3_slave m4_slave m5_slave m6_slave
print x_master x_slave latch_ua_master latch_ua_slave gate_v vref_v
.endc
