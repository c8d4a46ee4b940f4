v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
B 4 -130 -285 530 190 {dash=4 fill=false}
T {PD GATE} -120 -280 0 0 0.3 0.3 {}
T {NOR of CLK and PD: CK stays low
in power-down} 50 110 0 0 0.2 0.2 {}
B 4 540 -285 1290 190 {dash=4 fill=false}
T {BUFFER} 550 -280 0 0 0.3 0.3 {}
T {two inverters skewed for CK rise} 650 110 0 0 0.2 0.2 {}
B 4 1300 -160 1720 120 {dash=4 fill=false}
T {WIRE ESTIMATE} 1310 -155 0 0 0.3 0.3 {}
T {CK line to 19 retimers,
pi 100 fF 60 ohm 100 fF} 1310 -125 0 0 0.2 0.2 {}
T {RW1 60} 1425 -70 0 0 0.2 0.2 {}
B 4 -250 260 560 370 {dash=4 fill=false}
T {OPERATING POINT} -240 265 0 0 0.3 0.3 {}
T {tt, VDDA 1.20 V, 25 C, PD low, CLK high; settled transient of the schematic
CKG 0 V, CKI 1.20 V, CK 0 V, N1 1.20 V; VDDAGK current 3.7 nA} -240 295 0 0 0.2 0.2 {}
T {MP1 12/0.13, 6 fingers
series PMOS 12u each: CKG rise
(CLK fall) is the timed edge} 50 -260 0 0 0.2 0.2 {}
T {MP2 12/0.13, 6 fingers
as MP1} 80 -150 0 0 0.2 0.2 {}
T {MN1 1.5/0.13
CKG fall (CLK rise) is not timed} 50 30 0 0 0.2 0.2 {}
T {MN2 0.5/0.13
holds CKG low in power-down} 350 30 0 0 0.2 0.2 {}
T {MP3 3/0.13, 2 fingers
skewed: CKI rise is not timed} 650 -230 0 0 0.2 0.2 {}
T {MN3 12/0.13, 6 fingers
skewed for CK rise: CKI falls fast} 650 30 0 0 0.2 0.2 {}
T {MP4 64/0.13, 32 fingers
CK rise into the 200 fF line
and 19 retimers (about 300 fF)} 1050 -230 0 0 0.2 0.2 {}
T {MN4 10/0.13, 5 fingers
skewed for CK rise} 1050 30 0 0 0.2 0.2 {}
N -250 -300 20 -300 {}
N 20 -300 620 -300 {}
N 620 -300 1020 -300 {}
N -250 220 20 220 {}
N 20 220 320 220 {}
N 320 220 620 220 {}
N 620 220 1020 220 {}
N 1020 220 1350 220 {}
N 1350 220 1550 220 {}
N 20 -260 20 -300 {}
N 20 -230 20 -260 {}
N 20 -200 20 -150 {}
N -250 -230 -20 -230 {}
N 20 -90 20 -40 {}
N -250 -30 -60 -30 {}
N -60 -120 -60 -30 {}
N -60 -30 -60 60 {}
N -60 -120 -20 -120 {}
N -60 60 -20 60 {}
N 20 60 20 90 {}
N 20 90 20 220 {}
N 20 30 20 -40 {}
N 320 60 320 90 {}
N 320 90 320 220 {}
N 320 30 320 -40 {}
N 280 60 250 60 {}
N 20 -40 320 -40 {}
N 320 -40 560 -40 {}
N 620 -230 620 -300 {}
N 620 -200 620 -230 {}
N 620 60 620 90 {}
N 620 90 620 220 {}
N 560 -200 560 -40 {}
N 560 -40 560 60 {}
N 560 -200 580 -200 {}
N 560 60 580 60 {}
N 620 -170 620 -40 {}
N 620 -40 620 30 {}
N 620 -40 960 -40 {}
N 1020 -230 1020 -300 {}
N 1020 -200 1020 -230 {}
N 1020 60 1020 90 {}
N 1020 90 1020 220 {}
N 960 -200 960 -40 {}
N 960 -40 960 60 {}
N 960 -200 980 -200 {}
N 960 60 980 60 {}
N 1020 -170 1020 -40 {}
N 1020 -40 1020 30 {}
N 1020 -40 1350 -40 {}
N 1350 -40 1420 -40 {}
N 1480 -40 1550 -40 {}
N 1550 -40 1650 -40 {}
N 1350 20 1350 220 {}
N 1550 20 1550 220 {}
C {devices/ipin.sym} -250 -30 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -250 -230 0 0 {name=p2 lab=PD}
C {devices/opin.sym} 1650 -40 0 0 {name=p3 lab=CK}
C {devices/iopin.sym} -250 -300 0 1 {name=p4 lab=VDDAGK}
C {devices/iopin.sym} -250 220 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -230 0 0 {name=MP1 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X as=2.88p ad=2.28p ps=18.88u pd=14.28u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -175 0 1 {name=l1 lab=N1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MP2 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X as=2.88p ad=2.28p ps=18.88u pd=14.28u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l2 lab=VDDAGK}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 250 60 0 0 {name=l3 lab=PD}
C {devices/lab_pin.sym} 460 -40 0 1 {name=l4 lab=CKG}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MP3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=0.57p ps=7.36u pd=3.76u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MN3 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X as=2.88p ad=2.28p ps=18.88u pd=14.28u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 860 -40 0 1 {name=l5 lab=CKI}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MP4 l=0.13u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X as=12.76p ad=12.16p ps=80.76u pd=76.16u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=MN4 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X as=2.2p ad=2.2p ps=14.2u pd=14.2u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1200 -40 0 1 {name=l6 lab=CKD}
C {devices/capa.sym} 1350 -10 0 0 {name=CW1 m=1 value=100f footprint=1206 device="wire estimate"}
C {devices/res.sym} 1450 -40 3 0 {name=RW1 m=1 value=60 footprint=1206 device="wire estimate" hide_texts=true}
C {devices/capa.sym} 1550 -10 0 0 {name=CW2 m=1 value=100f footprint=1206 device="wire estimate"}
