v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Prescaler: MS-DFF, bias and clock level shift} -440 -300 0 0 0.5 0.5 {}
C {clock_shift.sym} -400 -100 0 0 {name=xshift}
C {devices/lab_pin.sym} -500 -120 0 0 {name=l1 lab=CLK}
C {devices/lab_pin.sym} -500 -80 0 0 {name=l2 lab=CLKB}
C {devices/lab_pin.sym} -300 -120 0 1 {name=l3 lab=CK}
C {devices/lab_pin.sym} -300 -80 0 1 {name=l4 lab=CKB}
C {devices/lab_pin.sym} -300 -60 0 1 {name=l23 lab=VCK}
C {devices/lab_pin.sym} -400 -180 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -400 -20 0 0 {name=l6 lab=VSS}
C {msdff.sym} 0 -100 0 0 {name=xdff}
C {devices/lab_pin.sym} -100 -160 0 0 {name=l7 lab=CK}
C {devices/lab_pin.sym} -100 -140 0 0 {name=l8 lab=CKB}
C {devices/lab_pin.sym} 100 -160 0 1 {name=l9 lab=I}
C {devices/lab_pin.sym} 100 -140 0 1 {name=l10 lab=IB}
C {devices/lab_pin.sym} 100 -100 0 1 {name=l11 lab=Q}
C {devices/lab_pin.sym} 100 -80 0 1 {name=l12 lab=QB}
C {devices/lab_pin.sym} -100 -60 0 0 {name=l13 lab=VB1}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l14 lab=VB2}
C {devices/lab_pin.sym} 0 -200 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 0 0 0 0 {name=l16 lab=VSS}
C {bias.sym} -400 200 0 0 {name=xbias}
C {devices/lab_pin.sym} -500 200 0 0 {name=l17 lab=VCNT}
C {devices/lab_pin.sym} -500 220 0 0 {name=l24 lab=VCK}
C {devices/lab_pin.sym} -300 180 0 1 {name=l18 lab=VB1}
C {devices/lab_pin.sym} -300 220 0 1 {name=l19 lab=VB2}
C {devices/lab_pin.sym} -300 240 0 1 {name=l22 lab=VGREF}
C {devices/lab_pin.sym} -400 120 0 0 {name=l20 lab=VDD}
C {devices/lab_pin.sym} -400 280 0 0 {name=l21 lab=VSS}
C {devices/ipin.sym} -700 -200 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -700 -160 0 0 {name=p2 lab=CLKB}
C {devices/ipin.sym} -700 -120 0 0 {name=p3 lab=VCNT}
C {devices/opin.sym} -700 -80 0 0 {name=p4 lab=I}
C {devices/opin.sym} -700 -40 0 0 {name=p5 lab=IB}
C {devices/opin.sym} -700 0 0 0 {name=p6 lab=Q}
C {devices/opin.sym} -700 40 0 0 {name=p7 lab=QB}
C {devices/iopin.sym} -700 80 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -700 120 0 0 {name=p9 lab=VSS}
T {VB1, VB2 and VGREF (the gate net of the reference's MN1) are named nets of the top, so that
the startup bench probes them and the layout can label them. VCK, the clock bias of the level
shift, also sets the gates of the bias's tail replica cascodes.} -700 360 0 0 0.3 0.3 {}
