v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=PD dir=in}
T {PD} -75 -45 0 0 0.15 0.15 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=VDDAG dir=out}
T {VDDAG} 75 -45 0 1 0.15 0.15 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VDDAGK dir=out}
T {VDDAGK} 75 -25 0 1 0.15 0.15 {}
L 4 0 -90 0 -70 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDDA dir=inout}
T {VDDA} 5 -65 0 0 0.15 0.15 {}
L 4 0 70 0 90 {}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {VSS} 5 55 0 0 0.15 0.15 {}
T {@symname} 0 25 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -105 0 0 0.2 0.2 {hcenter=true}
