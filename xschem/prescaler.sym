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
L 4 -70 -70 70 -70 {}
L 4 70 -70 70 70 {}
L 4 70 70 -70 70 {}
L 4 -70 70 -70 -70 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=CLK dir=in}
L 4 -70 -50 -90 -50 {}
T {CLK} -65 -56 0 0 0.2 0.2 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=CLKB dir=in}
L 4 -70 -30 -90 -30 {}
T {CLKB} -65 -36 0 0 0.2 0.2 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=VCNT dir=in}
L 4 -70 -10 -90 -10 {}
T {VCNT} -65 -16 0 0 0.2 0.2 {}
B 5 87.5 -52.5 92.5 -47.5 {name=I dir=out}
L 4 70 -50 90 -50 {}
T {I} 65 -56 0 1 0.2 0.2 {}
B 5 87.5 -32.5 92.5 -27.5 {name=IB dir=out}
L 4 70 -30 90 -30 {}
T {IB} 65 -36 0 1 0.2 0.2 {}
B 5 87.5 -12.5 92.5 -7.5 {name=Q dir=out}
L 4 70 -10 90 -10 {}
T {Q} 65 -16 0 1 0.2 0.2 {}
B 5 87.5 7.5 92.5 12.5 {name=QB dir=out}
L 4 70 10 90 10 {}
T {QB} 65 4 0 1 0.2 0.2 {}
B 5 87.5 27.5 92.5 32.5 {name=VDD dir=inout}
L 4 70 30 90 30 {}
T {VDD} 65 24 0 1 0.2 0.2 {}
B 5 87.5 47.5 92.5 52.5 {name=VSS dir=inout}
L 4 70 50 90 50 {}
T {VSS} 65 44 0 1 0.2 0.2 {}
T {@symname} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 75 0 0 0.2 0.2 {hcenter=true}
