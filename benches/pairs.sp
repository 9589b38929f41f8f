* drain capacitance of each pair test cell, biased as in an SCL latch

* each pair as the coupling pair of a latch; the A drains, then the B drains, take the AC drive
.param vcm = {vdd - 0.16}
.param itail = 100u

vda1 da1 0 dc {vcm} ac 1
vdb1 db1 0 dc {vcm} ac 0
vg1 g1 0 dc {vcm}
it1 s1 0 dc {itail}
x1 da1 db1 s1 g1 g1 0 pair_id_n_w1_l013_nf2

vda2 da2 0 dc {vcm} ac 1
vdb2 db2 0 dc {vcm} ac 0
vg2 g2 0 dc {vcm}
it2 s2 0 dc {itail}
x2 da2 db2 s2 g2 g2 0 pair_id_n_w1_l013_nf4

vda3 da3 0 dc {vcm} ac 1
vdb3 db3 0 dc {vcm} ac 0
vg3 g3 0 dc {vcm}
it3 s3 0 dc {itail}
x3 da3 db3 s3 g3 g3 0 pair_cc_n_w1_l013_nf4

vda4 da4 0 dc {vcm} ac 1
vdb4 db4 0 dc {vcm} ac 0
vg4 g4 0 dc {vcm}
it4 s4 0 dc {itail}
x4 da4 db4 s4 g4 g4 0 pair_cc2_n_w05_l013_nf4

vda5 da5 0 dc {vcm} ac 1
vdb5 db5 0 dc {vcm} ac 0
vg5 g5 0 dc {vcm}
it5 s5 0 dc {itail}
x5 da5 db5 s5 g5 g5 0 pair_id_n_w05_l02_nf2_d2

* Each PMOS pair is biased as its mirror image: a current into S from the supply, both gates
* and both drains at 0.16 V, the body on the supply.
.param vcmp = 0.16
vsup vdd 0 dc {vdd}

vda6 da6 0 dc {vcmp} ac 1
vdb6 db6 0 dc {vcmp} ac 0
vg6 g6 0 dc {vcmp}
it6 vdd s6 dc {itail}
x6 da6 db6 s6 g6 g6 vdd pair_id_p_w1_l013_nf2

vda7 da7 0 dc {vcmp} ac 1
vdb7 db7 0 dc {vcmp} ac 0
vg7 g7 0 dc {vcmp}
it7 vdd s7 dc {itail}
x7 da7 db7 s7 g7 g7 vdd pair_cc_p_w1_l013_nf4

vda8 da8 0 dc {vcmp} ac 1
vdb8 db8 0 dc {vcmp} ac 0
vg8 g8 0 dc {vcmp}
it8 vdd s8 dc {itail}
x8 da8 db8 s8 g8 g8 vdd pair_cc2_p_w05_l013_nf4

.control
set num_threads=1

* every A drain driven, then every B drain
ac lin 1 100meg 100meg
alter vda1 acmag = 0
alter vdb1 acmag = 1
alter vda2 acmag = 0
alter vdb2 acmag = 1
alter vda3 acmag = 0
alter vdb3 acmag = 1
alter vda4 acmag = 0
alter vdb4 acmag = 1
alter vda5 acmag = 0
alter vdb5 acmag = 1
alter vda6 acmag = 0
alter vdb6 acmag = 1
alter vda7 acmag = 0
alter vdb7 acmag = 1
alter vda8 acmag = 0
alter vdb8 acmag = 1
ac lin 1 100meg 100meg
let w = 2 * pi * 100e6

echo pair_id_n_w1_l013_nf2
let ca_ff = 1e15 * abs(imag(ac1.i(vda1))) / w
let cb_ff = 1e15 * abs(imag(i(vdb1))) / w
let cd_mismatch_pct = 200 * abs(ca_ff - cb_ff) / (ca_ff + cb_ff)
print ca_ff cb_ff cd_mismatch_pct

echo pair_id_n_w1_l013_nf4
let ca_ff = 1e15 * abs(imag(ac1.i(vda2))) / w
let cb_ff = 1e15 * abs(imag(i(vdb2))) / w
let cd_mismatch_pct = 200 * abs(ca_ff - cb_ff) / (ca_ff + cb_ff)
print ca_ff cb_ff cd_mismatch_pct

echo pair_cc_n_w1_l013_nf4
let ca_ff = 1e15 * abs(imag(ac1.i(vda3))) / w
let cb_ff = 1e15 * abs(imag(i(vdb3))) / w
let cd_mismatch_pct = 200 * abs(ca_ff - cb_ff) / (ca_ff + cb_ff)
print ca_ff cb_ff cd_mismatch_pct

echo pair_cc2_n_w05_l013_nf4
let ca_ff = 1e15 * abs(imag(ac1.i(vda4))) / w
let cb_ff = 1e15 * abs(imag(i(vdb4))) / w
let cd_mismatch_pct = 200 * abs(ca_ff - cb_ff) / (ca_ff + cb_ff)
print ca_ff cb_ff cd_mismatch_pct

echo pair_id_n_w05_l02_nf2_d2
let ca_ff = 1e15 * abs(imag(ac1.i(vda5))) / w
let cb_ff = 1e15 * abs(imag(i(vdb5))) / w
let cd_mismatch_pct = 200 * abs(ca_ff - cb_ff) / (ca_ff + cb_ff)
print ca_ff cb_ff cd_mismatch_pct

echo pair_id_p_w1_l013_nf2
let ca_ff = 1e15 * abs(imag(ac1.i(vda6))) / w
let cb_ff = 1e15 * abs(imag(i(vdb6))) / w
let cd_mismatch_pct = 200 * abs(ca_ff - cb_ff) / (ca_ff + cb_ff)
print ca_ff cb_ff cd_mismatch_pct

echo pair_cc_p_w1_l013_nf4
let ca_ff = 1e15 * abs(imag(ac1.i(vda7))) / w
let cb_ff = 1e15 * abs(imag(i(vdb7))) / w
let cd_mismatch_pct = 200 * abs(ca_ff - cb_ff) / (ca_ff + cb_ff)
print ca_ff cb_ff cd_mismatch_pct

echo pair_cc2_p_w05_l013_nf4
let ca_ff = 1e15 * abs(imag(ac1.i(vda8))) / w
let cb_ff = 1e15 * abs(imag(i(vdb8))) / w
let cd_mismatch_pct = 200 * abs(ca_ff - cb_ff) / (ca_ff + cb_ff)
print ca_ff cb_ff cd_mismatch_pct

.endc
.end
