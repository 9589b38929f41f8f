v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Clock level shift} -440 -600 0 0 0.6 0.6 {}
C {devices/ipin.sym} -380 -460 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -380 -420 0 0 {name=p2 lab=CLKB}
C {devices/opin.sym} -440 -380 0 0 {name=p3 lab=CK}
C {devices/opin.sym} -440 -340 0 0 {name=p4 lab=CKB}
C {devices/opin.sym} -440 -320 0 0 {name=p7 lab=CB}
C {devices/iopin.sym} -440 -300 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -440 -260 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=C1
model=cap_cmim
w=22e-6
l=22e-6
m=1
spiceprefix=X
}
N 0 -430 0 -470 {lab=CK}
C {devices/lab_pin.sym} 0 -470 0 0 {name=l1 sig_type=std_logic lab=CK}
N 0 -370 0 -330 {lab=CLK}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {sg13g2_pr/cap_cmim.sym} 200 -400 0 0 {name=C2
model=cap_cmim
w=22e-6
l=22e-6
m=1
spiceprefix=X
}
N 200 -430 200 -470 {lab=CKB}
C {devices/lab_pin.sym} 200 -470 0 0 {name=l3 sig_type=std_logic lab=CKB}
N 200 -370 200 -330 {lab=CLKB}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l4 sig_type=std_logic lab=CLKB}
C {sg13g2_pr/rppd.sym} 400 -400 0 0 {name=R1
w=0.5u
l=14.5u
b=0
m=1
body=VSS
model=rppd
value=7503
spiceprefix=X
}
N 400 -430 400 -470 {lab=CK}
C {devices/lab_pin.sym} 400 -470 0 0 {name=l5 sig_type=std_logic lab=CK}
N 400 -370 400 -330 {lab=CB}
C {devices/lab_pin.sym} 400 -330 0 0 {name=l6 sig_type=std_logic lab=CB}
C {sg13g2_pr/rppd.sym} 600 -400 0 0 {name=R2
w=0.5u
l=14.5u
b=0
m=1
body=VSS
model=rppd
value=7503
spiceprefix=X
}
N 600 -430 600 -470 {lab=CKB}
C {devices/lab_pin.sym} 600 -470 0 0 {name=l7 sig_type=std_logic lab=CKB}
N 600 -370 600 -330 {lab=CB}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l8 sig_type=std_logic lab=CB}
C {sg13g2_pr/rhigh.sym} 0 -120 0 0 {name=R3
w=0.5u
l=60u
b=0
m=1
body=VSS
model=rhigh
value=194606
spiceprefix=X
}
N 0 -150 0 -190 {lab=VDD}
C {devices/lab_pin.sym} 0 -190 0 0 {name=l9 sig_type=std_logic lab=VDD}
N 0 -90 0 -50 {lab=CB}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l10 sig_type=std_logic lab=CB}
C {sg13g2_pr/rhigh.sym} 200 -120 0 0 {name=R4
w=0.5u
l=55u
b=0
m=1
body=VSS
model=rhigh
value=178415
spiceprefix=X
}
N 200 -150 200 -190 {lab=VDD}
C {devices/lab_pin.sym} 200 -190 0 0 {name=l11 sig_type=std_logic lab=VDD}
N 200 -90 200 -50 {lab=Y}
C {devices/lab_pin.sym} 200 -50 0 0 {name=l12 sig_type=std_logic lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=M3
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 380 -120 350 -120 {lab=Y}
C {devices/lab_pin.sym} 350 -120 0 0 {name=l13 sig_type=std_logic lab=Y}
N 420 -150 420 -190 {lab=CB}
C {devices/lab_pin.sym} 420 -190 0 0 {name=l14 sig_type=std_logic lab=CB}
N 420 -120 490 -120 {lab=CB}
C {devices/lab_pin.sym} 490 -120 0 1 {name=l15 sig_type=std_logic lab=CB}
N 420 -90 420 -50 {lab=VSS}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=M1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 140 -50 140 {lab=CB}
C {devices/lab_pin.sym} -50 140 0 0 {name=l17 sig_type=std_logic lab=CB}
N 20 110 20 70 {lab=Y}
C {devices/lab_pin.sym} 20 70 0 0 {name=l18 sig_type=std_logic lab=Y}
N 20 140 90 140 {lab=VSS}
C {devices/lab_pin.sym} 90 140 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 20 170 20 210 {lab=T}
C {devices/lab_pin.sym} 20 210 0 0 {name=l20 sig_type=std_logic lab=T}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=M2
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 180 260 150 260 {lab=CB}
C {devices/lab_pin.sym} 150 260 0 0 {name=l21 sig_type=std_logic lab=CB}
N 220 230 220 190 {lab=T}
C {devices/lab_pin.sym} 220 190 0 0 {name=l22 sig_type=std_logic lab=T}
N 220 260 290 260 {lab=VSS}
C {devices/lab_pin.sym} 290 260 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 220 290 220 330 {lab=VSS}
C {devices/lab_pin.sym} 220 330 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {C1 and C2 have their bottom plate (c1) on the driven input, so that the plate's
substrate capacitance loads the driver and not the clock gates.
M1, of the clock pairs' length, carries the current of R4 (about 17 uA/um at tt, near
the density of a switched clock pair) on M2, of the tails' length, and both take their
gate from CB. M3 closes a loop around M1: it sinks the current of R3 and any current
coupled into CB, and holds CB where M1 carries the current of R4. CB is therefore a low
impedance, and the common mode coupled in as the supply ramps drains from CK and CKB
within a few coupling time constants. Through R4 the level also rises with VDD, as the
room above the clock pairs does. CB is also a port, because the bias holds its tail replicas
under cascodes at the clock level. CB sits near 0.70 V at ss and 125 C, where the clock
pairs and tails have the least room, and within 40 mV of it at tt, ff and ss at -40 C.} -440 420 0 0 0.3 0.3 {}
