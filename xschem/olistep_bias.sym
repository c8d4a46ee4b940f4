v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=IREF dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=PD dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=VBN dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=VBC dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDDA dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {IREF} -95 -47 0 0 0.2 0.2 {}
T {PD} -95 -7 0 0 0.2 0.2 {}
T {VBN} 95 -47 0 1 0.2 0.2 {}
T {VBC} 95 -7 0 1 0.2 0.2 {}
T {VDDA} 5 -77 0 0 0.2 0.2 {}
T {VSS} 5 62 0 0 0.2 0.2 {}
T {@symname} -60 30 0 0 0.25 0.25 {}
T {@name} 105 -100 0 0 0.2 0.2 {}
