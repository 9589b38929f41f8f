v {xschem version=3.4.4 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=CK dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=CKB dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=I dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=IB dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=Q dir=out}
B 5 97.5 17.5 102.5 22.5 {name=QB dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=VB1 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=VB2 dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
T {CK} -75 -66 0 0 0.2 0.2 {}
T {CKB} -75 -46 0 0 0.2 0.2 {}
T {I} 75 -66 0 1 0.2 0.2 {}
T {IB} 75 -46 0 1 0.2 0.2 {}
T {Q} 75 -6 0 1 0.2 0.2 {}
T {QB} 75 14 0 1 0.2 0.2 {}
T {VB1} -75 34 0 0 0.2 0.2 {}
T {VB2} -75 54 0 0 0.2 0.2 {}
T {VDD} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 64 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -25 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 5 0 0 0.2 0.2 {hcenter=true}
