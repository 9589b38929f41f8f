v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Bias} -340 -760 0 0 0.6 0.6 {}
C {devices/ipin.sym} -300 -500 0 0 {name=p1 lab=VCNT}
C {devices/ipin.sym} -300 -480 0 0 {name=p7 lab=VCK}
C {devices/opin.sym} -300 -460 0 0 {name=p2 lab=VB1}
C {devices/opin.sym} -300 -420 0 0 {name=p3 lab=VB2}
C {devices/opin.sym} -300 -400 0 0 {name=p6 lab=VGREF}
C {devices/iopin.sym} -300 -380 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 -340 0 0 {name=p5 lab=VSS}
T {constant-gm reference and its start-up} -40 -640 0 0 0.3 0.3 {}
T {tail replicas (1/12 of M1, M2) under replicas of a clock branch} 730.0 -640 0 0 0.3 0.3 {}
T {steering pair and VREF} 1830.0 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MP2
l=1u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l1 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l2 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MN2
l=0.6u
w=43.2u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l5 sig_type=std_logic lab=n2d}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=VGREF}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l7 sig_type=std_logic lab=sref}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -140 0 0 {name=R1
w=0.5u
l=57.5u
b=0
m=1
body=VSS
model=rppd
value=29686
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l9 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 0 -110 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -500 0 0 {name=MP1
l=1u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -470 0 1 {name=l11 sig_type=std_logic lab=VGREF}
C {devices/lab_pin.sym} 200 -500 0 0 {name=l12 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 240 -530 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -500 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -300 0 0 {name=MN1
l=0.6u
w=10.8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -330 0 1 {name=l15 sig_type=std_logic lab=VGREF}
C {devices/lab_pin.sym} 200 -300 0 0 {name=l16 sig_type=std_logic lab=VGREF}
C {devices/lab_pin.sym} 240 -270 0 1 {name=l17 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 240 -300 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -500 0 0 {name=MS1
l=5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -470 0 1 {name=l19 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 420 -500 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 -530 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 -500 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -300 0 0 {name=MS2
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -330 0 1 {name=l23 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l24 sig_type=std_logic lab=VGREF}
C {devices/lab_pin.sym} 460 -270 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 -300 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -140 0 0 {name=MS3
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -170 0 1 {name=l27 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 420 -140 0 0 {name=l28 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 460 -110 0 1 {name=l29 sig_type=std_logic lab=VGREF}
C {devices/lab_pin.sym} 460 -140 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 770.0 -500 0 0 {name=MPT
l=1u
w=10u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 790 -470 0 1 {name=l31 sig_type=std_logic lab=VB2}
C {devices/lab_pin.sym} 750 -500 0 0 {name=l32 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 790 -530 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 790 -500 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 770.0 -300 0 0 {name=MC2
l=0.13u
w=1.67u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 790 -330 0 1 {name=l35 sig_type=std_logic lab=VB2}
C {devices/lab_pin.sym} 750 -300 0 0 {name=l36 sig_type=std_logic lab=VCK}
C {devices/lab_pin.sym} 790 -270 0 1 {name=l37 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 790 -300 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 770.0 -140 0 0 {name=MD2
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 790 -170 0 1 {name=l39 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 750 -140 0 0 {name=l40 sig_type=std_logic lab=VB2}
C {devices/lab_pin.sym} 790 -110 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 790 -140 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 990.0 -500 0 0 {name=MPF
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1010 -470 0 1 {name=l43 sig_type=std_logic lab=VB1}
C {devices/lab_pin.sym} 970 -500 0 0 {name=l44 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1010 -530 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1010 -500 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 990.0 -300 0 0 {name=MC1
l=0.13u
w=1.67u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1010 -330 0 1 {name=l47 sig_type=std_logic lab=VB1}
C {devices/lab_pin.sym} 970 -300 0 0 {name=l48 sig_type=std_logic lab=VCK}
C {devices/lab_pin.sym} 1010 -270 0 1 {name=l49 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1010 -300 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 990.0 -140 0 0 {name=MD1
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1010 -170 0 1 {name=l51 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 970 -140 0 0 {name=l52 sig_type=std_logic lab=VB1}
C {devices/lab_pin.sym} 1010 -110 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1010 -140 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1210.0 -300 0 0 {name=MC3
l=0.13u
w=1.67u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1230 -330 0 1 {name=l55 sig_type=std_logic lab=VB2}
C {devices/lab_pin.sym} 1190 -300 0 0 {name=l56 sig_type=std_logic lab=VCK}
C {devices/lab_pin.sym} 1230 -270 0 1 {name=l57 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1230 -300 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1210.0 -140 0 0 {name=MD3
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1230 -170 0 1 {name=l59 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1190 -140 0 0 {name=l60 sig_type=std_logic lab=VB1}
C {devices/lab_pin.sym} 1230 -110 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1230 -140 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1870.0 -500 0 0 {name=MPD
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1890 -470 0 1 {name=l75 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 1850 -500 0 0 {name=l76 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1890 -530 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1890 -500 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1870.0 -300 0 0 {name=MNDC
l=0.5u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1890 -330 0 1 {name=l79 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 1850 -300 0 0 {name=l80 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1890 -270 0 1 {name=l81 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1890 -300 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1870.0 -140 0 0 {name=MND
l=2u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1890 -170 0 1 {name=l83 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1850 -140 0 0 {name=l84 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 1890 -110 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1890 -140 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2090.0 -500 0 0 {name=MPA
l=1u
w=5u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2110 -470 0 1 {name=l87 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 2070 -500 0 0 {name=l88 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 2110 -530 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2110 -500 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2090.0 -300 0 0 {name=MA
l=1u
w=6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2110 -330 0 1 {name=l91 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 2070 -300 0 0 {name=l92 sig_type=std_logic lab=VCNT}
C {devices/lab_pin.sym} 2110 -270 0 1 {name=l93 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 2110 -300 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2090.0 -140 0 0 {name=MNTC
l=0.5u
w=2u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2110 -170 0 1 {name=l95 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 2070 -140 0 0 {name=l96 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 2110 -110 0 1 {name=l97 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} 2110 -140 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2090.0 20 0 0 {name=MNT
l=2u
w=4u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2110 -10 0 1 {name=l99 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} 2070 20 0 0 {name=l100 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 2110 50 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2110 20 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2310.0 -500 0 0 {name=MPB
l=1u
w=5u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2330 -470 0 1 {name=l103 sig_type=std_logic lab=VB1}
C {devices/lab_pin.sym} 2290 -500 0 0 {name=l104 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 2330 -530 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2330 -500 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2310.0 -300 0 0 {name=MB
l=1u
w=6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2330 -330 0 1 {name=l107 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2290 -300 0 0 {name=l108 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 2330 -270 0 1 {name=l109 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 2330 -300 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -500 0 0 {name=MPZ
l=1u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2660 -470 0 1 {name=l111 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 2620 -500 0 0 {name=l112 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 2660 -530 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2660 -500 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -300 0 0 {name=MZ
l=1.8u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2660 -330 0 1 {name=l115 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 2620 -300 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2660 -270 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2660 -300 0 1 {name=l118 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -500 0 0 {name=MPC
l=1u
w=5u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 -470 0 1 {name=l119 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2880 -500 0 0 {name=l120 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2920 -530 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2920 -500 0 1 {name=l122 sig_type=std_logic lab=VDD}
T {MN1, MN2 (four times MN1) and R1 hold gm of MN1 at a fixed multiple of 1/R1. R1 and the
latch loads are both rppd, so the latch current keeps its pair devices at gm = 1/R_L.
MN1 and MN2 are 0.6 um long, four times the area of a 0.3 um pair, for the supply current
under mismatch, and the reference runs at a unit of 1/120 of a latch.
MS1 to MS3 start the reference: MS3 pulls pref down while VGREF is low, and is held off
(V_GS below -0.29 V at every corner) once MS2 conducts.
VB1 and VB2 are the gates of MD1 and MD2, each 1/12 of a latch tail. Each sits under MC1
or MC2, 1/12 of the clock branch on that tail (M3 and M4, or M5 and M6), whose gate VCK is
the clock bias of the level shift, so MD1 and MD2 run at the tail node's own V_DS at their
own current, also where the tails are in triode. A plain diode (V_DS = V_GS) copied only
89% into the tails, whose nodes sit at 0.10 to 0.25 V.
MPT gives ten units to VB2, MPF one unit to VB1, and MPB copies the pair current of MA
into VB1 (up to five units). MPF, MPD and each finger of MPT are 1 um wide, so that the
floor of VB2 at Vcnt = vdd, a difference of two currents, keeps its ratio. MPC takes the current of MB from VDD, as MPA takes that of MA,
so the supply current moves by MB's current over Vcnt, under 3% of it. MD3 and MC3 take
from VB2 what MD1 carries, and the two tails of a latch share twelve times ten units at
every Vcnt. x = Ib1/Ib2 runs
from 1/9 at Vcnt = 0 to 6/4 at Vcnt = vdd.
MZ, a PMOS diode with its well on its source, carries two units from MPZ and sets VREF.
VREF has no path to VDD, and MZ runs near the density where its V_SG holds still over
temperature at the reference's current, so VREF moves by at most 21 mV over the supply and
temperature ranges of a process, against 160 mV for a divider across VDD, and a Vcnt
setting keeps about its x at every supply and temperature.
MNT and MND are cascoded from VREF, which holds both drains at 0.08 to 0.19 V: at a drain
voltage of 0.87 V, as MA's source reaches at Vcnt = vdd and ff, MNT would carry 12% more
than its ratio and push x past x_max. MA and MB are wide, so that their common source stays
above the cascode's knee at Vcnt = 0.} -340 120 0 0 0.3 0.3 {}
T {cascode of MN2 and its gate bias, R3 under MN2 and the degeneration of MN1} -40 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNC
l=0.5u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 0 1 {name=l201 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} -20 100 0 0 {name=l202 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 20 130 0 1 {name=l203 sig_type=std_logic lab=n2d}
C {devices/lab_pin.sym} 20 100 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 100 0 0 {name=MPV
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 130 0 1 {name=l205 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 200 100 0 0 {name=l206 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 240 70 0 1 {name=l207 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 100 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 260 0 0 {name=MV1
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 230 0 1 {name=l209 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 200 260 0 0 {name=l210 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 240 290 0 1 {name=l211 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 240 260 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 420 0 0 {name=MV2
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 390 0 1 {name=l213 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 200 420 0 0 {name=l214 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 240 450 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 420 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 440 140 0 0 {name=R2
w=1u
l=8u
b=0
m=1
body=VSS
model=rhigh
value=11493
spiceprefix=X
}
C {devices/lab_pin.sym} 440 110 0 0 {name=l217 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 440 170 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 660 140 0 0 {name=R3
w=0.5u
l=200u
b=0
m=1
body=VSS
model=rsil
value=2763
spiceprefix=X
}
C {devices/lab_pin.sym} 660 110 0 0 {name=l230 sig_type=std_logic lab=sref}
C {devices/lab_pin.sym} 660 170 0 0 {name=l231 sig_type=std_logic lab=s0}
