* resistance of each rppd load strip from a DC run

* a quarter of the supply across each strip, about a CML load at full swing
.param vr = {vdd / 4}

vp1 p1 0 dc {vr}
vm1 m1 0 dc 0
x1 p1 m1 0 load_w1_l8_s1

vp2 p2 0 dc {vr}
vm2 m2 0 dc 0
x2 p2 m2 0 load_w05_l7_s1

vp3 p3 0 dc {vr}
vm3 m3 0 dc 0
x3 p3 m3 0 load_w1_l4_s2

vp4 p4 0 dc {vr}
vm4 m4 0 dc 0
x4 p4 m4 0 load_w1_l8_p2

* the pair: both loads from one VDD end, Q and QB each to its own source
vp5 p5 0 dc {vr}
vq5 q5 0 dc 0
vqb5 qb5 0 dc 0
x5 p5 q5 qb5 0 load_pair_w1_l8_s1

.control
set num_threads=1
op

echo load_w1_l8_s1
let r_ohm = (v(p1) - v(m1)) / i(vm1)
print r_ohm

echo load_w05_l7_s1
let r_ohm = (v(p2) - v(m2)) / i(vm2)
print r_ohm

echo load_w1_l4_s2
let r_ohm = (v(p3) - v(m3)) / i(vm3)
print r_ohm

echo load_w1_l8_p2
let r_ohm = (v(p4) - v(m4)) / i(vm4)
print r_ohm

echo load_pair_w1_l8_s1 Q
let r_ohm = (v(p5) - v(q5)) / i(vq5)
print r_ohm

echo load_pair_w1_l8_s1 QB
let r_ohm = (v(p5) - v(qb5)) / i(vqb5)
print r_ohm

.endc
.end
