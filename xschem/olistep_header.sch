v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
B 4 -380 -330 -30 330 {dash=4 fill=false}
T {PD GATE DRIVE} -370 -325 0 0 0.3 0.3 {}
T {gate-only inverters on VDDA:
HG follows PD} -370 250 0 0 0.2 0.2 {}
B 4 -20 -330 330 330 {dash=4 fill=false}
T {HEADERS} -10 -325 0 0 0.3 0.3 {}
B 4 340 -330 680 330 {dash=4 fill=false}
T {DECOUPLING AND DISCHARGE} 350 -325 0 0 0.3 0.3 {}
T {MOS capacitors, gate on the
gated rail; no voltage across
them in power-down} 350 260 0 0 0.2 0.2 {}
T {MPI1 1/0.13
PD inverter} -350 -280 0 0 0.2 0.2 {}
T {MNI1 0.5/0.13} -350 130 0 0 0.2 0.2 {}
T {MPI2 8/0.13, 4 fingers
turns the headers off} -170 -280 0 0 0.2 0.2 {}
T {MNI2 2/0.13
slow HG fall sets
the inrush at release} -170 130 0 0 0.2 0.2 {}
T {MH 2000/0.5, 200 fingers
3.8 ohm at ss_cold, 1.1 uA
off at ff_hot; L 0.5 gives the
lowest on-resistance times
leakage of the stacks tried} 60 -280 0 0 0.2 0.2 {}
T {MHK 200/0.5, 20 fingers
clock buffer branch, so its
edge sees no data current} 60 200 0 0 0.2 0.2 {}
T {MC 80000/2, 8000 fingers
2.0 nF; the on-switch gates
sit on VDDAG} 400 -10 0 0 0.2 0.2 {}
T {MCK 4000/2, 400 fingers
100 pF} 400 240 0 0 0.2 0.2 {}
T {MDG 4/0.13, 2 fingers, MDK 1/0.13
hold the rails at VSS in power-down,
so no node of the gated cells floats} 400 60 0 0 0.2 0.2 {}
N -400 -300 -200 -300 {}
N -200 -300 0 -300 {}
N 0 -300 240 -300 {}
N -400 300 -200 300 {}
N -200 300 0 300 {}
N -400 0 -260 0 {}
N -260 -200 -260 0 {}
N -260 0 -260 200 {}
N -260 -200 -240 -200 {}
N -260 200 -240 200 {}
N -200 -300 -200 -230 {}
N -200 -170 -200 0 {}
N -200 0 -200 170 {}
N -200 230 -200 300 {}
N -200 0 -60 0 {}
N -60 -200 -60 0 {}
N -60 0 -60 200 {}
N -60 -200 -40 -200 {}
N -60 200 -40 200 {}
N 0 -300 0 -230 {}
N 0 -170 0 0 {}
N 0 0 0 170 {}
N 0 230 0 300 {}
N 0 0 200 0 {}
N 200 0 200 -200 {}
N 200 0 200 100 {}
N 240 -300 240 -230 {}
N 240 -170 240 -120 {}
N 240 -120 460 -120 {}
N 460 -120 700 -120 {}
N 460 -120 460 -60 {}
N 460 -60 480 -60 {}
N 240 70 240 40 {}
N 240 130 240 160 {}
N 240 160 460 160 {}
N 460 160 700 160 {}
N 460 160 460 220 {}
N 460 220 480 220 {}
N 640 -120 640 -90 {}
N 640 160 640 190 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=PD}
C {devices/opin.sym} 700 -120 0 0 {name=p2 lab=VDDAG}
C {devices/opin.sym} 700 160 0 0 {name=p3 lab=VDDAGK}
C {devices/iopin.sym} -400 -300 0 1 {name=p4 lab=VDDA}
C {devices/iopin.sym} -400 300 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -200 0 0 {name=MPI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -200 -200 0 1 {name=l1 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 200 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -200 200 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -130 0 0 1 {name=l3 lab=PDB}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -200 0 0 {name=MPI2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 0 -200 0 1 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 200 0 0 {name=MNI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 0 200 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 100 0 0 1 {name=l6 lab=HG}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -200 0 0 {name=MH l=0.5u w=2000u ng=200 m=1 model=sg13_lv_pmos spiceprefix=X as=383p ad=380p ps=2097u pd=2076u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 240 -200 0 1 {name=l7 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 100 0 0 {name=MHK l=0.5u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X as=41p ad=38p ps=228.2u pd=207.6u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 240 100 0 1 {name=l8 lab=VDDA}
C {devices/lab_pin.sym} 240 40 0 1 {name=l9 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -60 0 0 {name=MC l=2u w=80000u ng=8000 m=1 model=sg13_lv_nmos spiceprefix=X as=15200p ad=15200p ps=83060u pd=83040u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 520 -60 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 220 0 0 {name=MCK l=2u w=4000u ng=400 m=1 model=sg13_lv_nmos spiceprefix=X as=763p ad=760p ps=4173u pd=4152u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 190 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 520 220 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 520 250 0 1 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -60 0 0 {name=MDG l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 600 -60 0 0 {name=l16 lab=PD}
C {devices/lab_pin.sym} 640 -60 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 220 0 0 {name=MDK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 600 220 0 0 {name=l19 lab=PD}
C {devices/lab_pin.sym} 640 220 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 640 250 0 1 {name=l21 lab=VSS}
