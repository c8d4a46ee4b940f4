v {xschem version=3.4.7 file_version=1.2}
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
B 5 -102.5 -42.5 -97.5 -37.5 {name=CLK dir=in}
L 4 -100 -40 -80 -40 {}
T {CLK} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=PD dir=in}
L 4 -100 -20 -80 -20 {}
T {PD} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=CK dir=out}
L 4 80 -40 100 -40 {}
T {CK} 75 -46 0 1 0.2 0.2 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VDDAGK dir=inout}
L 4 -20 -80 -20 -60 {}
T {VDDAGK} -17 -55 0 0 0.2 0.2 {}
B 5 17.5 77.5 22.5 82.5 {name=VSS dir=inout}
L 4 20 80 20 60 {}
T {VSS} 23 45 0 0 0.2 0.2 {}
T {@symname} -60 -85 0 0 0.25 0.25 {}
T {@name} -60 65 0 0 0.2 0.2 {}
