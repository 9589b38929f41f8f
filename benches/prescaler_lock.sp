* lock-type run of the prescaler from its operating point: pull-in, settling and the window

.param fin = 2e9
.param vcnt_v = 0
* capacitance added on each output beyond the 20 fF load, the layout allowance; 0 in the rows
.param cload_extra = 0
.param pull_in_s = {16 / fin}
.param omega = {6.283185307179586 * fin}
.csparam tmax = {1 / (48 * fin)}
.csparam tstop = {144 / fin}

vdd vdd 0 {vdd}
vcnt vcnt 0 {vcnt_v}

* 400 mVpp for 16 input cycles pulls the divider in, then 200 mVpp; the step falls on a zero
* crossing of the sine
bclk clk 0 v = {vdd - 0.2} + (time < {pull_in_s} ? 0.1 : 0.05) * sin({omega} * time)
bclkb clkb 0 v = {vdd - 0.2} - (time < {pull_in_s} ? 0.1 : 0.05) * sin({omega} * time)

xdut clk clkb vcnt i ib q qb vdd 0 prescaler
cli i 0 {20e-15 + cload_extra}
clib ib 0 {20e-15 + cload_extra}
clq q 0 {20e-15 + cload_extra}
clqb qb 0 {20e-15 + cload_extra}

.control
set num_threads=1
save v(i) v(ib) v(q) v(qb) i(vdd) v(xdut.vgref)
tran $&tmax $&tstop 0 $&tmax
.endc
