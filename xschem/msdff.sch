v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {MS-DFF} -440 -280 0 0 0.6 0.6 {}
T {The master is clocked by CK and the slave by CKB (its CK pin on CKB).
The slave's QB and Q feed the master's D and DB.} -440 220 0 0 0.3 0.3 {}
C {devices/ipin.sym} -380 -180 0 0 {name=p1 lab=CK}
C {devices/ipin.sym} -380 -140 0 0 {name=p2 lab=CKB}
C {devices/opin.sym} -440 -100 0 0 {name=p3 lab=I}
C {devices/opin.sym} -440 -60 0 0 {name=p4 lab=IB}
C {devices/opin.sym} -440 -20 0 0 {name=p5 lab=Q}
C {devices/opin.sym} -440 20 0 0 {name=p6 lab=QB}
C {devices/ipin.sym} -380 60 0 0 {name=p7 lab=VB1}
C {devices/ipin.sym} -380 100 0 0 {name=p8 lab=VB2}
C {devices/iopin.sym} -440 140 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -440 180 0 0 {name=p10 lab=VSS}
C {scl_latch.sym} 0 0 0 0 {name=xmaster}
C {scl_latch.sym} 500 0 0 0 {name=xslave}
N -100 -60 -140 -60 {lab=QB}
C {devices/lab_pin.sym} -140 -60 0 0 {name=l1 sig_type=std_logic lab=QB}
N -100 -40 -140 -40 {lab=Q}
C {devices/lab_pin.sym} -140 -40 0 0 {name=l2 sig_type=std_logic lab=Q}
N -100 0 -140 0 {lab=CK}
C {devices/lab_pin.sym} -140 0 0 0 {name=l3 sig_type=std_logic lab=CK}
N -100 20 -140 20 {lab=CKB}
C {devices/lab_pin.sym} -140 20 0 0 {name=l4 sig_type=std_logic lab=CKB}
N -100 40 -140 40 {lab=VB1}
C {devices/lab_pin.sym} -140 40 0 0 {name=l5 sig_type=std_logic lab=VB1}
N -100 60 -140 60 {lab=VB2}
C {devices/lab_pin.sym} -140 60 0 0 {name=l6 sig_type=std_logic lab=VB2}
N 0 -100 0 -130 {lab=VDD}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l7 sig_type=std_logic lab=VDD}
N 0 100 0 130 {lab=VSS}
C {devices/lab_pin.sym} 0 130 0 0 {name=l8 sig_type=std_logic lab=VSS}
N 100 -40 250 -40 {lab=I}
N 250 -40 250 -60 {lab=I}
N 250 -60 400 -60 {lab=I}
C {devices/lab_pin.sym} 250 -60 0 0 {name=l9 sig_type=std_logic lab=I}
N 100 -20 270 -20 {lab=IB}
N 270 -20 270 -40 {lab=IB}
N 270 -40 400 -40 {lab=IB}
C {devices/lab_pin.sym} 270 -20 0 1 {name=l10 sig_type=std_logic lab=IB}
N 400 0 360 0 {lab=CKB}
C {devices/lab_pin.sym} 360 0 0 0 {name=l11 sig_type=std_logic lab=CKB}
N 400 20 360 20 {lab=CK}
C {devices/lab_pin.sym} 360 20 0 0 {name=l12 sig_type=std_logic lab=CK}
N 400 40 360 40 {lab=VB1}
C {devices/lab_pin.sym} 360 40 0 0 {name=l13 sig_type=std_logic lab=VB1}
N 400 60 360 60 {lab=VB2}
C {devices/lab_pin.sym} 360 60 0 0 {name=l14 sig_type=std_logic lab=VB2}
N 500 -100 500 -130 {lab=VDD}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l15 sig_type=std_logic lab=VDD}
N 500 100 500 130 {lab=VSS}
C {devices/lab_pin.sym} 500 130 0 0 {name=l16 sig_type=std_logic lab=VSS}
N 600 -40 640 -40 {lab=Q}
C {devices/lab_pin.sym} 640 -40 0 1 {name=l17 sig_type=std_logic lab=Q}
N 600 -20 640 -20 {lab=QB}
C {devices/lab_pin.sym} 640 -20 0 1 {name=l18 sig_type=std_logic lab=QB}
