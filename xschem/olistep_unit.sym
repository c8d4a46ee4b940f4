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
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 0 70 0 90 {}
B 5 97.5 -42.5 102.5 -37.5 {name=OUTP dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTN dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=SWP dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=SWN dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=VBN dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VBC dir=in}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {@symname} 0 -5 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {OUTP} 75 -45 0 1 0.15 0.15 {}
T {OUTN} 75 -25 0 1 0.15 0.15 {}
T {SWP} -75 -45 0 0 0.15 0.15 {}
T {SWN} -75 -25 0 0 0.15 0.15 {}
T {VBN} -75 15 0 0 0.15 0.15 {}
T {VBC} -75 35 0 0 0.15 0.15 {}
T {VSS} 5 55 0 0 0.15 0.15 {}
