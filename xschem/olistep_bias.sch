v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
B 4 100 -445 1990 -270 {dash=4 fill=false}
T {MIRROR} 110 -440 0 0 0.3 0.3 {}
T {PMOS 1 : 4 : 2.2, all fingers 8/1} 260 -310 0 0 0.2 0.2 {}
B 4 -340 -250 80 130 {dash=4 fill=false}
T {REFERENCE} -330 -245 0 0 0.3 0.3 {}
T {self-cascoded diode: the wide top device
holds the bottom device's Vds} -330 -210 0 0 0.2 0.2 {}
B 4 100 -250 640 130 {dash=4 fill=false}
T {COPY} 110 -245 0 0 0.3 0.3 {}
T {same stack as the reference, so the copy moves
0.4 % per 100 mV of drain swing} 290 -110 0 0 0.2 0.2 {}
B 4 900 -250 1560 130 {dash=4 fill=false}
T {VBN DIODE} 910 -245 0 0 0.3 0.3 {}
T {cascoded like a unit, so the diode's
drain sits at node X} 1190 -200 0 0 0.2 0.2 {}
B 4 1580 -250 2090 130 {dash=4 fill=false}
T {VBC REPLICA} 1590 -245 0 0 0.3 0.3 {}
T {MT is 8 unit sources on VBN carrying
7 units, just out of saturation;
MB adds the X margin} 1790 -200 0 0 0.2 0.2 {}
B 4 -420 200 1000 470 {dash=4 fill=false}
T {POWER-DOWN} -410 205 0 0 0.3 0.3 {}
T {PD opens the copy (MSW), holds PG at VDDA (MPU)
and pulls VBN and VBC to VSS (MDN, MDC)} -410 235 0 0 0.2 0.2 {}
B 4 2120 -330 2560 130 {dash=4 fill=false}
T {WIRE ESTIMATES} 2130 -325 0 0 0.3 0.3 {}
T {VBN line to the array, 1.0 pF 20 ohm} 2130 -295 0 0 0.2 0.2 {}
T {RVBN 20} 2275 -280 0 0 0.2 0.2 {}
T {VBC line to the array, 0.8 pF 20 ohm} 2130 -50 0 0 0.2 0.2 {}
T {RVBC 20} 2275 -30 0 0 0.2 0.2 {}
B 4 1100 200 2100 380 {dash=4 fill=false}
T {OPERATING POINT} 1110 205 0 0 0.3 0.3 {}
T {tt, VDDA 1.20 V, 25 C, 100 uA into IREF, PD low; DC operating point of the bias alone (schematic)} 1110 235 0 0 0.2 0.2 {}
T {IREF       0.425 V
REFMID   0.153 V
COPY      0.532 V
COPYMID 0.156 V
PG          0.603 V} 1110 270 0 0 0.2 0.2 {}
T {VBN       0.419 V
XN          0.250 V
VBC       0.784 V
XR          0.125 V
PDB       1.200 V} 1300 270 0 0 0.2 0.2 {}
T {MR     100.0 uA
MC     100.6 uA
MPN   406.6 uA
MPC   217.7 uA
VDDA 724.8 uA} 1490 270 0 0 0.2 0.2 {}
T {XN 65 mV above Vdsat of MN (0.185 V)
XR 60 mV below Vdsat of MT (0.185 V),
so MT is out of saturation} 1680 270 0 0 0.2 0.2 {}
T {MPU 1/0.13
holds PG at VDDA in power-down} 250 -420 0 0 0.2 0.2 {}
T {MPD 40/1, 5 fingers
8/1 a finger at 20 uA; L = 1 um for output
resistance, longer L slows wake-up} 550 -420 0 0 0.2 0.2 {}
T {MPN 160/1, 20 fingers
400 uA into the VBN diode} 1150 -420 0 0 0.2 0.2 {}
T {MPC 88/1, 11 fingers
220 uA into the VBC replica} 1750 -420 0 0 0.2 0.2 {}
T {MRC 187.2/1.1, 26 fingers
8x the width of MR} -110 -90 0 0 0.2 0.2 {}
T {MR 23.4/1.1, 13 fingers
13 unit fingers at 100 uA} -110 30 0 0 0.2 0.2 {}
T {MSW 8/0.13, 2 fingers
opens the copy in power-down} 290 -230 0 0 0.2 0.2 {}
T {MCC 187.2/1.1, 26 fingers
matches MRC} 290 -70 0 0 0.2 0.2 {}
T {MC 23.4/1.1, 13 fingers
matches MR} 290 30 0 0 0.2 0.2 {}
T {MNC 39/0.2, 13 fingers
13 unit cascodes: holds the
diode's drain at node X} 1190 -90 0 0 0.2 0.2 {}
T {MN 93.6/1.1, 52 fingers
52 unit fingers: 400 uA / 13 a unit
by ratio; with 51 the full-scale
swing passed 440 mV at ff_hot_wcs} 1190 30 0 0 0.2 0.2 {}
T {MB 4.5/0.2, 2 fingers
X at Vdsat + 58 to 91 mV} 1790 -90 0 0 0.2 0.2 {}
T {MT 57.6/1.1, 32 fingers
32 unit fingers on VBN} 1790 30 0 0 0.2 0.2 {}
T {MIP 1/0.13
PD inverter, minimum size} 30 250 0 0 0.2 0.2 {}
T {MIN 0.5/0.13
PD inverter, minimum size} 30 380 0 0 0.2 0.2 {}
T {MDN 2/0.13
VBN pull-down} 390 300 0 0 0.2 0.2 {}
T {MDC 2/0.13
VBC pull-down} 790 300 0 0 0.2 0.2 {}
N -400 -460 220 -460 {}
N 220 -460 520 -460 {}
N 520 -460 1120 -460 {}
N 1120 -460 1720 -460 {}
N 220 -420 220 -460 {}
N 220 -390 220 -420 {}
N 220 -360 220 -290 {}
N 180 -390 150 -390 {}
N 520 -420 520 -460 {}
N 520 -390 520 -420 {}
N 520 -360 520 -290 {}
N 480 -390 440 -390 {}
N 440 -390 440 -290 {}
N 1120 -420 1120 -460 {}
N 1120 -390 1120 -420 {}
N 1080 -390 1040 -390 {}
N 1040 -390 1040 -290 {}
N 1120 -360 1120 -200 {}
N 1120 -200 1120 -90 {}
N 1720 -420 1720 -460 {}
N 1720 -390 1720 -420 {}
N 1680 -390 1650 -390 {}
N 1720 -360 1720 -200 {}
N 1720 -200 1720 -90 {}
N 220 -290 440 -290 {}
N 440 -290 520 -290 {}
N 520 -290 1040 -290 {}
N 220 -290 220 -230 {}
N 180 -200 150 -200 {}
N 220 -170 220 -90 {}
N 220 -30 220 30 {}
N 220 60 220 90 {}
N 220 90 220 160 {}
N 140 -130 140 -60 {}
N 140 -60 140 60 {}
N 140 -60 180 -60 {}
N 140 60 180 60 {}
N -180 -90 -180 -130 {}
N -180 -30 -180 30 {}
N -180 60 -180 90 {}
N -180 90 -180 160 {}
N -240 -130 -240 -60 {}
N -240 -60 -240 60 {}
N -240 -60 -220 -60 {}
N -240 60 -220 60 {}
N -400 -130 -240 -130 {}
N -240 -130 -180 -130 {}
N -180 -130 140 -130 {}
N 1080 -60 1040 -60 {}
N 1120 -30 1120 30 {}
N 1120 60 1120 90 {}
N 1120 90 1120 160 {}
N 1120 -200 960 -200 {}
N 960 -200 960 60 {}
N 960 60 1080 60 {}
N 1720 -30 1720 30 {}
N 1720 60 1720 90 {}
N 1720 90 1720 160 {}
N 1720 -200 1620 -200 {}
N 1620 -200 1620 -60 {}
N 1620 -60 1680 -60 {}
N 1680 60 1650 60 {}
N -400 160 -180 160 {}
N -180 160 220 160 {}
N 220 160 1120 160 {}
N 1120 160 1720 160 {}
N -40 280 -40 250 {}
N -40 250 -40 230 {}
N -40 390 -40 420 {}
N -40 420 -40 440 {}
N -40 310 -40 335 {}
N -40 335 -40 360 {}
N -40 335 40 335 {}
N -100 280 -100 335 {}
N -100 335 -100 390 {}
N -100 280 -80 280 {}
N -100 390 -80 390 {}
N -400 335 -100 335 {}
N 320 300 320 270 {}
N 320 330 320 360 {}
N 320 360 320 390 {}
N 280 330 250 330 {}
N 720 300 720 270 {}
N 720 330 720 360 {}
N 720 360 720 390 {}
N 680 330 650 330 {}
N 2180 -250 2220 -250 {}
N 2220 -250 2270 -250 {}
N 2330 -250 2380 -250 {}
N 2380 -250 2440 -250 {}
N 2220 -190 2220 -160 {}
N 2380 -190 2380 -160 {}
N 2220 -160 2380 -160 {}
N 2180 0 2220 0 {}
N 2220 0 2270 0 {}
N 2330 0 2380 0 {}
N 2380 0 2440 0 {}
N 2220 60 2220 90 {}
N 2380 60 2380 90 {}
N 2220 90 2380 90 {}
C {devices/ipin.sym} -400 -130 0 0 {name=p1 lab=IREF}
C {devices/ipin.sym} -400 335 0 0 {name=p2 lab=PD}
C {devices/opin.sym} 2440 -250 0 0 {name=p3 lab=VBN}
C {devices/opin.sym} 2440 0 0 0 {name=p4 lab=VBC}
C {devices/iopin.sym} -400 -460 0 1 {name=p5 lab=VDDA}
C {devices/iopin.sym} -400 160 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 280 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -40 230 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 40 335 0 1 {name=l2 lab=PDB}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 390 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -40 440 0 1 {name=l3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -60 0 0 {name=MRC l=1.1u w=187.2u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X as=37.73p ad=35.57p ps=212.1u pd=197.1u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -180 -60 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} -180 0 0 1 {name=l5 lab=REFMID}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 60 0 0 {name=MR l=1.1u w=23.4u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X as=4.716p ad=4.716p ps=30.44u pd=30.44u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 0 0 {name=MCC l=1.1u w=187.2u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X as=37.73p ad=35.57p ps=212.1u pd=197.1u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l7 lab=COPY}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MC l=1.1u w=23.4u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X as=4.716p ad=4.716p ps=30.44u pd=30.44u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=COPYMID}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MSW l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=1.52p ps=17.36u pd=8.76u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 150 -200 0 0 {name=l10 lab=PDB}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -390 0 0 {name=MPU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 150 -390 0 0 {name=l11 lab=PDB}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -390 0 0 {name=MPD l=1u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X as=8.8p ad=8.8p ps=50.2u pd=50.2u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 700 -290 0 1 {name=l12 lab=PG}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -390 0 0 {name=MPN l=1u w=160u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X as=32.8p ad=30.4p ps=184.2u pd=167.6u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l13 lab=VBNB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -390 0 0 {name=MPC l=1u w=88u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X as=17.92p ad=17.92p ps=100.5u pd=100.5u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1650 -390 0 0 {name=l14 lab=PG}
C {devices/lab_pin.sym} 1720 -150 0 1 {name=l15 lab=VBCB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -60 0 0 {name=MNC l=0.2u w=39u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X as=7.86p ad=7.86p ps=47.24u pd=47.24u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1120 -60 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 1040 -60 0 0 {name=l17 lab=VBCB}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l18 lab=XN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 60 0 0 {name=MN l=1.1u w=93.6u ng=52 m=1 model=sg13_lv_nmos spiceprefix=X as=18.32p ad=17.78p ps=117.6u pd=113.4u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 330 0 0 {name=MDN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 270 0 1 {name=l19 lab=VBNB}
C {devices/lab_pin.sym} 250 330 0 0 {name=l20 lab=PD}
C {devices/lab_pin.sym} 320 390 0 1 {name=l21 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -60 0 0 {name=MB l=0.2u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.53p ad=0.855p ps=10.36u pd=5.26u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1720 -60 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l23 lab=XR}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 60 0 0 {name=MT l=1.1u w=57.6u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X as=11.48p ad=10.94p ps=73.96u pd=69.76u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1650 60 0 0 {name=l24 lab=VBNB}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 330 0 0 {name=MDC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 270 0 1 {name=l25 lab=VBCB}
C {devices/lab_pin.sym} 650 330 0 0 {name=l26 lab=PD}
C {devices/lab_pin.sym} 720 390 0 1 {name=l27 lab=VSS}
C {devices/capa.sym} 2220 -220 0 0 {name=CVBN1 value=0.5p m=1}
C {devices/lab_pin.sym} 2180 -250 0 0 {name=l28 lab=VBNB}
C {devices/lab_pin.sym} 2220 -160 0 0 {name=l29 lab=VSS}
C {devices/res.sym} 2300 -250 3 0 {name=RVBN value=20 m=1 hide_texts=true}
C {devices/capa.sym} 2380 -220 0 0 {name=CVBN2 value=0.5p m=1}
C {devices/capa.sym} 2220 30 0 0 {name=CVBC1 value=0.4p m=1}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l30 lab=VBCB}
C {devices/lab_pin.sym} 2220 90 0 0 {name=l31 lab=VSS}
C {devices/res.sym} 2300 0 3 0 {name=RVBC value=20 m=1 hide_texts=true}
C {devices/capa.sym} 2380 30 0 0 {name=CVBC2 value=0.4p m=1}
