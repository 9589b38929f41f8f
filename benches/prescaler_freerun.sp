* free-run of the whole prescaler across Vcnt, from power-up

.param vcnt_frac = 0
vdd vdd 0 pwl(0 0 10n {vdd})
vcnt vcnt 0 pwl(0 0 10n {vdd * vcnt_frac})
vclk clk 0 pwl(0 0 10n {vdd - 0.2})
vclkb clkb 0 pwl(0 0 10n {vdd - 0.2})
xdut clk clkb vcnt i ib q qb vdd 0 prescaler
cli i 0 20f
clib ib 0 20f
clq q 0 20f
clqb qb 0 20f
* kick once the bias (88 ns after the ramp) and the clock coupling (25 ns) have settled
ikick q qb pulse(0 100u 150n 50p 50p 500p 1)

.control
set num_threads=1
save v(q) v(qb) v(i) v(ib) v(xdut.ck) v(xdut.ckb) i(vdd)
let tkick = 150n
let tmax = 20e-12
let tperiod = 48 * 1.3 * tmax
let k = 0
while k < 13
  let frac = k / 12
  alterparam vcnt_frac = $&frac
* a point whose own period is shorter than 48 steps runs once more at its own period; a point
* that gives no 11 rising crossings in its last 20 periods of the one before runs once more
* for tlong after the kick, and counts them over the second half of that run
  let tries = 0
  let tlong = 0
  while tries < 2
    reset
    let tstop = tkick + 60 * tperiod
    let tlast = tstop - 20 * tperiod
    if tlong > 0
      let tstop = tkick + tlong
      let tlast = tkick + tlong / 2
    end
    tran $&tmax $&tstop 0 $&tmax
    write freerun_{$&k}.raw v(q) v(qb) v(i) v(ib) v(xdut.ck) v(xdut.ckb) i(vdd)
    let vd = v(q) - v(qb)
    let t10 = 0
    let t20 = 0
    meas tran t10 when vd=0 rise=1 from=$&tlast
    meas tran t20 when vd=0 rise=11 from=$&tlast
    let tries = tries + 1
    if t20 > t10
      let tperiod = (t20 - t10) / 10
      if tmax > tperiod / 48
        let tmax = tperiod / (48 * 1.3)
      else
        let tries = 2
      end
    else
      if tlong > 0
        let tries = 2
      else
        let tlong = 300n
        let tries = 1
      end
    end
  end
  let tmax = tperiod / (48 * 1.3)
  let k = k + 1
end
.endc
