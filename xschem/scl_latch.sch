v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {SCL latch} -440 -560 0 0 0.6 0.6 {}
C {devices/ipin.sym} -380 -420 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -380 -380 0 0 {name=p2 lab=DB}
C {devices/ipin.sym} -380 -340 0 0 {name=p3 lab=CK}
C {devices/ipin.sym} -380 -300 0 0 {name=p4 lab=CKB}
C {devices/opin.sym} -440 -260 0 0 {name=p5 lab=Q}
C {devices/opin.sym} -440 -220 0 0 {name=p6 lab=QB}
C {devices/ipin.sym} -380 -180 0 0 {name=p7 lab=VB1}
C {devices/ipin.sym} -380 -140 0 0 {name=p8 lab=VB2}
C {devices/iopin.sym} -440 -100 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -440 -60 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/rppd.sym} 300 -380 0 0 {name=RL1
w=1u
l=10.9u
b=0
m=1
body=VSS
model=rppd
value=2870.395
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 20 -380 0 0 {name=RL2
w=1u
l=10.9u
b=0
m=1
body=VSS
model=rppd
value=2870.395
spiceprefix=X
}
N 20 -410 160 -410 {lab=VDD}
N 160 -410 300 -410 {lab=VDD}
N 160 -410 160 -440 {lab=VDD}
C {devices/lab_pin.sym} 160 -440 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 20 -350 20 -290 {lab=QB}
N 20 -290 20 -230 {lab=QB}
C {devices/lab_pin.sym} 20 -290 0 0 {name=l2 sig_type=std_logic lab=QB}
N 300 -350 300 -290 {lab=Q}
N 300 -290 300 -230 {lab=Q}
C {devices/lab_pin.sym} 300 -290 0 1 {name=l3 sig_type=std_logic lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M7
l=0.13u
w=6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 -200 -50 -200 {lab=D}
C {devices/lab_pin.sym} -50 -200 0 0 {name=l4 sig_type=std_logic lab=D}
N 20 -200 90 -200 {lab=VSS}
C {devices/lab_pin.sym} 90 -200 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -200 0 1 {name=M8
l=0.13u
w=6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 340 -200 370 -200 {lab=DB}
C {devices/lab_pin.sym} 370 -200 0 1 {name=l6 sig_type=std_logic lab=DB}
N 300 -200 230 -200 {lab=VSS}
C {devices/lab_pin.sym} 230 -200 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -200 0 0 {name=M9
l=0.13u
w=6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 -200 510 -200 {lab=Q}
C {devices/lab_pin.sym} 510 -200 0 0 {name=l8 sig_type=std_logic lab=Q}
N 580 -200 650 -200 {lab=VSS}
C {devices/lab_pin.sym} 650 -200 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -200 0 1 {name=M10
l=0.13u
w=6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 900 -200 930 -200 {lab=QB}
C {devices/lab_pin.sym} 930 -200 0 1 {name=l10 sig_type=std_logic lab=QB}
N 860 -200 790 -200 {lab=VSS}
C {devices/lab_pin.sym} 790 -200 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 20 -170 160 -170 {lab=a}
N 160 -170 300 -170 {lab=a}
N 160 -170 160 -130 {lab=a}
C {devices/lab_pin.sym} 160 -130 0 0 {name=l12 sig_type=std_logic lab=a}
N 580 -170 720 -170 {lab=b}
N 720 -170 860 -170 {lab=b}
N 720 -170 720 -130 {lab=b}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l13 sig_type=std_logic lab=b}
N 580 -230 580 -290 {lab=QB}
C {devices/lab_pin.sym} 580 -290 0 0 {name=l14 sig_type=std_logic lab=QB}
N 860 -230 860 -290 {lab=Q}
C {devices/lab_pin.sym} 860 -290 0 1 {name=l15 sig_type=std_logic lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M3
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 60 -50 60 {lab=CK}
C {devices/lab_pin.sym} -50 60 0 0 {name=l16 sig_type=std_logic lab=CK}
N 20 60 90 60 {lab=VSS}
C {devices/lab_pin.sym} 90 60 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 60 0 1 {name=M4
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 340 60 370 60 {lab=CKB}
C {devices/lab_pin.sym} 370 60 0 1 {name=l18 sig_type=std_logic lab=CKB}
N 300 60 230 60 {lab=VSS}
C {devices/lab_pin.sym} 230 60 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 60 0 0 {name=M5
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 60 510 60 {lab=CK}
C {devices/lab_pin.sym} 510 60 0 0 {name=l20 sig_type=std_logic lab=CK}
N 580 60 650 60 {lab=VSS}
C {devices/lab_pin.sym} 650 60 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 60 0 1 {name=M6
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 900 60 930 60 {lab=CKB}
C {devices/lab_pin.sym} 930 60 0 1 {name=l22 sig_type=std_logic lab=CKB}
N 860 60 790 60 {lab=VSS}
C {devices/lab_pin.sym} 790 60 0 0 {name=l23 sig_type=std_logic lab=VSS}
N 20 30 20 -10 {lab=a}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l24 sig_type=std_logic lab=a}
N 300 30 300 -10 {lab=b}
C {devices/lab_pin.sym} 300 -10 0 1 {name=l25 sig_type=std_logic lab=b}
N 580 30 580 -10 {lab=a}
C {devices/lab_pin.sym} 580 -10 0 0 {name=l26 sig_type=std_logic lab=a}
N 860 30 860 -10 {lab=b}
C {devices/lab_pin.sym} 860 -10 0 1 {name=l27 sig_type=std_logic lab=b}
N 20 90 160 90 {lab=t1}
N 160 90 300 90 {lab=t1}
N 160 90 160 170 {lab=t1}
N 580 90 720 90 {lab=t2}
N 720 90 860 90 {lab=t2}
N 720 90 720 170 {lab=t2}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 200 0 0 {name=M1
l=0.5u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 200 90 200 {lab=VB1}
C {devices/lab_pin.sym} 90 200 0 0 {name=l28 sig_type=std_logic lab=VB1}
N 160 200 230 200 {lab=VSS}
C {devices/lab_pin.sym} 230 200 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M2
l=0.5u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 680 200 650 200 {lab=VB2}
C {devices/lab_pin.sym} 650 200 0 0 {name=l30 sig_type=std_logic lab=VB2}
N 720 200 790 200 {lab=VSS}
C {devices/lab_pin.sym} 790 200 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 160 130 120 130 {lab=t1}
C {devices/lab_pin.sym} 120 130 0 0 {name=l32 sig_type=std_logic lab=t1}
N 160 230 160 270 {lab=VSS}
C {devices/lab_pin.sym} 160 270 0 0 {name=l33 sig_type=std_logic lab=VSS}
N 720 130 680 130 {lab=t2}
C {devices/lab_pin.sym} 680 130 0 0 {name=l34 sig_type=std_logic lab=t2}
N 720 230 720 270 {lab=VSS}
C {devices/lab_pin.sym} 720 270 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {Tails M1 and M2 carry 14 to 136 uA each over x = 0.1 to 1.75, 150 uA a latch at ff.
l = 0.5 um is chosen for output resistance and matching, and w = 24 um in 12 fingers of
2 um (the finger width of the clock pairs) for moderate inversion at 136 uA: gm/Id about
12 /V, V_GS 0.41 V and vdss 0.16 V at tt (vdss 0.20 V at ss and 125 C).
Their current still falls about 12% from V_DS = 0.3 V to 0.15 V, so VB1 and VB2 must be
set for the tail current at the tail node's own voltage, not by plain diodes.} -440 330 0 0 0.3 0.3 {}
