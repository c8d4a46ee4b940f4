v {xschem version=3.4.7 file_version=1.2}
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
B 5 -102.5 -62.5 -97.5 -57.5 {name=D dir=in}
L 4 -100 -60 -80 -60 {}
T {D} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=DB dir=in}
L 4 -100 -40 -80 -40 {}
T {DB} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=PD dir=in}
L 4 -100 -20 -80 -20 {}
T {PD} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=SWP dir=out}
L 4 80 -60 100 -60 {}
T {SWP} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=SWN dir=out}
L 4 80 -40 100 -40 {}
T {SWN} 75 -46 0 1 0.2 0.2 {}
B 5 -22.5 -102.5 -17.5 -97.5 {name=VDDAG dir=inout}
L 4 -20 -100 -20 -80 {}
T {VDDAG} -17 -75 0 0 0.2 0.2 {}
B 5 17.5 97.5 22.5 102.5 {name=VSS dir=inout}
L 4 20 100 20 80 {}
T {VSS} 23 65 0 0 0.2 0.2 {}
T {@symname} -60 -105 0 0 0.25 0.25 {}
T {@name} -60 85 0 0 0.2 0.2 {}
