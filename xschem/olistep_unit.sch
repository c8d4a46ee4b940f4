v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
B 4 -340 -250 720 -50 {dash=4 fill=false}
T {SWITCH PAIR} -330 -245 0 0 0.3 0.3 {}
T {MSP, MSN 8/0.13, 2 fingers
Vgs 0.65 V at ss_cold leaves V_CS near 0.42 V;
the shared middle drain halves the output junction} 330 -160 0 0 0.2 0.2 {}
B 4 -340 -30 720 80 {dash=4 fill=false}
T {CASCODE} -330 -25 0 0 0.3 0.3 {}
T {MCAS 3/0.2
Vdsat 0.09 V at ss_cold; lifts R_unit
far above 5.1 Mohm} 330 -5 0 0 0.2 0.2 {}
B 4 -340 90 720 250 {dash=4 fill=false}
T {CURRENT SOURCE} -330 95 0 0 0.3 0.3 {}
T {MCS 7.2/1.1, four 1.8 um fingers
7.9 um2 gives sigma_u 1.73 % at ss_cold
(bound 1.9 %); W/L 6.5 keeps Vdsat
at 0.15 V there} 330 115 0 0 0.2 0.2 {}
N -300 -200 -80 -200 {}
N -80 -200 -80 -130 {}
N 300 -200 80 -200 {}
N 80 -200 80 -130 {}
N -300 -100 -120 -100 {}
N 300 -100 120 -100 {}
N -80 -70 -80 -40 {}
N 80 -70 80 -40 {}
N -80 -40 0 -40 {}
N 0 -40 80 -40 {}
N 0 -40 0 -10 {}
N -300 20 -40 20 {}
N 0 50 0 110 {}
N -300 140 -40 140 {}
N 0 170 0 220 {}
N -300 220 0 220 {}
C {devices/iopin.sym} -300 -200 0 1 {name=p1 lab=OUTP}
C {devices/iopin.sym} 300 -200 0 0 {name=p2 lab=OUTN}
C {devices/ipin.sym} -300 -100 0 0 {name=p3 lab=SWP}
C {devices/ipin.sym} 300 -100 0 1 {name=p4 lab=SWN}
C {devices/ipin.sym} -300 140 0 0 {name=p5 lab=VBN}
C {devices/ipin.sym} -300 20 0 0 {name=p6 lab=VBC}
C {devices/iopin.sym} -300 220 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -100 0 0 {name=MSP l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=1.52p ps=17.36u pd=8.76u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -80 -100 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 1 {name=MSN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=1.52p ps=17.36u pd=8.76u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 0 -40 0 1 {name=l3 lab=CS}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 20 0 0 {name=MCAS l=0.2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 0 20 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 0 80 0 1 {name=l5 lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 140 0 0 {name=MCS l=1.1u w=7.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=1.908p ad=1.368p ps=12.92u pd=8.72u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 0 140 0 1 {name=l6 lab=VSS}
