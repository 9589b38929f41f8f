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
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=CLK dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=CLKB dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=CK dir=out}
B 5 97.5 17.5 102.5 22.5 {name=CKB dir=out}
B 5 97.5 37.5 102.5 42.5 {name=CB dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
T {CLK} -75 -26 0 0 0.2 0.2 {}
T {CLKB} -75 14 0 0 0.2 0.2 {}
T {CK} 75 -26 0 1 0.2 0.2 {}
T {CKB} 75 14 0 1 0.2 0.2 {}
T {CB} 75 34 0 1 0.2 0.2 {}
T {VDD} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 44 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -95 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
