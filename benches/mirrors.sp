* mirror ratio error of each mirror test cell, every output held at the reference's drain voltage

* the errors are hundredths of a percent, so the operating point is solved to 1e-6
.options reltol=1e-6
vsup vdd 0 dc {vdd}

iref1 vdd gi1 dc 50u
vr1 gi1 g1 0
e11 h11 0 g1 0 1
vo11 h11 d11 0
e12 h12 0 g1 0 1
vo12 h12 d12 0
x1 d11 d12 g1 0 0 mirror_n_w1_l05_u2_r1_1_2

vr2 g2 gi2 0
iref2 gi2 0 dc 10u
e21 h21 0 g2 0 1
vo21 d21 h21 0
x2 d21 g2 vdd vdd mirror_p_w1_l1_u2_r1_2

iref3 vdd gi3 dc 5u
vr3 gi3 g3 0
e31 h31 0 g3 0 1
vo31 h31 d31 0
x3 d31 g3 0 0 mirror_n_w1_l1_u1_r1_4_d2

.control
set num_threads=1
op

echo mirror_n_w1_l05_u2_r1_1_2 D1
let iref_ua = 1e6 * i(vr1)
let iout_ua = 1e6 * i(vo11)
let ratio_err_pct = 100 * abs(iout_ua / (1 * iref_ua) - 1)
print iref_ua iout_ua ratio_err_pct

echo mirror_n_w1_l05_u2_r1_1_2 D2
let iout_ua = 1e6 * i(vo12)
let ratio_err_pct = 100 * abs(iout_ua / (2 * iref_ua) - 1)
print iref_ua iout_ua ratio_err_pct

echo mirror_p_w1_l1_u2_r1_2 D1
let iref_ua = 1e6 * i(vr2)
let iout_ua = 1e6 * i(vo21)
let ratio_err_pct = 100 * abs(iout_ua / (2 * iref_ua) - 1)
print iref_ua iout_ua ratio_err_pct

echo mirror_n_w1_l1_u1_r1_4_d2 D1
let iref_ua = 1e6 * i(vr3)
let iout_ua = 1e6 * i(vo31)
let ratio_err_pct = 100 * abs(iout_ua / (4 * iref_ua) - 1)
print iref_ua iout_ua ratio_err_pct

.endc
.end
