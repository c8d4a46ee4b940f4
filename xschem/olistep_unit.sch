v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CURRENT SOURCE} -300 180 0 0 0.3 0.3 {}
T {MCS 7.2/1.1, four 1.8 um fingers: 7.9 um2 gives sigma_u 1.73 % at ss_cold
(bound 1.9 %); W/L 6.5 keeps Vdsat at 0.15 V there} -300 210 0 0 0.2 0.2 {}
T {CASCODE} -300 60 0 0 0.3 0.3 {}
T {MCAS 3/0.2: Vdsat 0.09 V at ss_cold, lifts R_unit far above 5.1 Mohm} -300 90 0 0 0.2 0.2 {}
T {SWITCH PAIR} -300 -160 0 0 0.3 0.3 {}
T {MSP, MSN 8/0.13 in two fingers: Vgs 0.65 V at ss_cold leaves V_CS near 0.42 V;
shared middle drain halves the output junction} -300 -130 0 0 0.2 0.2 {}
C {devices/iopin.sym} -560 -300 0 0 {name=p1 lab=OUTP}
C {devices/iopin.sym} -560 -270 0 0 {name=p2 lab=OUTN}
C {devices/ipin.sym} -560 -240 0 0 {name=p3 lab=SWP}
C {devices/ipin.sym} -560 -210 0 0 {name=p4 lab=SWN}
C {devices/ipin.sym} -560 -180 0 0 {name=p5 lab=VBN}
C {devices/ipin.sym} -560 -150 0 0 {name=p6 lab=VBC}
C {devices/iopin.sym} -560 -120 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -100 0 0 {name=MSP l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -80 -130 0 1 {name=l1 lab=OUTP}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l2 lab=SWP}
C {devices/lab_pin.sym} -80 -70 0 1 {name=l3 lab=CS}
C {devices/lab_pin.sym} -80 -100 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MSN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l5 lab=OUTN}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l6 lab=SWN}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l7 lab=CS}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MCAS l=0.2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 10 0 1 {name=l9 lab=CS}
C {devices/lab_pin.sym} -20 40 0 0 {name=l10 lab=VBC}
C {devices/lab_pin.sym} 20 70 0 1 {name=l11 lab=X}
C {devices/lab_pin.sym} 20 40 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MCS l=1.1u w=7.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=1.908p ad=1.368p ps=12.92u pd=8.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 130 0 1 {name=l13 lab=X}
C {devices/lab_pin.sym} -20 160 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 20 190 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 160 0 1 {name=l16 lab=VSS}
