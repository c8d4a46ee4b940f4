v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
B 4 -500 -330 130 330 {dash=4 fill=false}
T {POWER-DOWN} -490 -325 0 0 0.3 0.3 {}
T {PD high: MF opens both X pull-downs and
MXP5, MXN5 hold XP, XN high, so SWP and
SWN are both low and no unit conducts.
On release both lines rise first, then the
data side falls (make-before-break from
both off).} -260 195 0 0 0.2 0.2 {}
B 4 150 -330 480 330 {dash=4 fill=false}
T {SWP SENSE} 160 -325 0 0 0.3 0.3 {}
B 4 500 -330 1170 330 {dash=4 fill=false}
T {SWP X STAGE} 510 -325 0 0 0.3 0.3 {}
T {SWP = not PD and (D or not SWN). XP rises only after
YP has seen SWN high at the array edge, so SWN is
high whenever SWP falls.} 510 230 0 0 0.2 0.2 {}
B 4 1190 -330 1560 330 {dash=4 fill=false}
T {SWP FINAL} 1200 -325 0 0 0.3 0.3 {}
B 4 1580 -330 2160 330 {dash=4 fill=false}
T {SWP WIRE ESTIMATE} 1590 -325 0 0 0.3 0.3 {}
T {route from the driver row to the top of the
array's Metal2 bus, up to 150 um of Metal3:
pi 15 fF, 60 ohm, 15 fF; sense return from
the array edge 60 ohm, 10 fF; the line inside
the array is in the array's own netlist} 1590 -290 0 0 0.2 0.2 {}
T {RWP 60} 1675 -80 0 0 0.2 0.2 {}
B 4 150 470 480 1130 {dash=4 fill=false}
T {SWN SENSE} 160 475 0 0 0.3 0.3 {}
B 4 500 470 1170 1130 {dash=4 fill=false}
T {SWN X STAGE} 510 475 0 0 0.3 0.3 {}
T {mirror of the SWP side, started by DB} 510 1030 0 0 0.2 0.2 {}
B 4 1190 470 1560 1130 {dash=4 fill=false}
T {SWN FINAL} 1200 475 0 0 0.3 0.3 {}
B 4 1580 470 2160 1130 {dash=4 fill=false}
T {SWN WIRE ESTIMATE} 1590 475 0 0 0.3 0.3 {}
T {as the SWP line} 1590 505 0 0 0.2 0.2 {}
T {RWN 60} 1675 720 0 0 0.2 0.2 {}
B 4 -500 470 130 1130 {dash=4 fill=false}
T {OPERATING POINT} -490 475 0 0 0.3 0.3 {}
T {tt, VDDA 1.20 V, 25 C, PD low,
D high, DB low; settled transient
of the schematic

SWP 1.20 V, SWN 0 V
XP 0 V, XN 1.20 V
YP 1.20 V, YN 0 V
F 0 V, HP 1.16 V, HN 1.20 V
VDDAG current 3.0 nA

Sense inverter trip 0.60 V
(DC sweep of a copy of MPYP, MNYP)} -490 510 0 0 0.2 0.2 {}
T {MPPD 0.6/0.13
PD inverter} -250 -280 0 0 0.2 0.2 {}
T {MNPD 0.3/0.13
PD inverter} -250 120 0 0 0.2 0.2 {}
T {MF 10/0.13, 5 fingers
foot under both
X-stage pull-downs} 50 120 0 0 0.2 0.2 {}
T {MPYP 1/0.13
sense inverter; a low
threshold put the crossing
too low at ff_hot} 350 -280 0 0 0.2 0.2 {}
T {MNYP 0.8/0.13
sense inverter} 350 120 0 0 0.2 0.2 {}
T {MXP1 8/0.13, 4 fingers
pull-up, D low} 770 -280 0 0 0.2 0.2 {}
T {MXP2 8/0.13, 4 fingers
pull-up, YP low} 790 -170 0 0 0.2 0.2 {}
T {MXP5 0.5/0.13
holds XP high
in power-down} 1050 -280 0 0 0.2 0.2 {}
T {MXP3 5/0.13, 2 fingers
D high pulls XP down
through MF} 600 160 0 0 0.2 0.2 {}
T {MXP4 0.5/0.13
YP pulls XP down} 850 160 0 0 0.2 0.2 {}
T {MPCP 32/0.13, 16 fingers
raises the line; a larger final
PMOS fixed the ff_hot crossing} 1350 -280 0 0 0.2 0.2 {}
T {MNCP 5/0.13, 2 fingers
final pull-down} 1350 120 0 0 0.2 0.2 {}
T {MPYN 1/0.13
as MPYP} 350 520 0 0 0.2 0.2 {}
T {MNYN 0.8/0.13
as MNYP} 350 920 0 0 0.2 0.2 {}
T {MXN1 8/0.13, 4 fingers
pull-up, DB low} 770 520 0 0 0.2 0.2 {}
T {MXN2 8/0.13, 4 fingers
pull-up, YN low} 790 630 0 0 0.2 0.2 {}
T {MXN5 0.5/0.13
holds XN high
in power-down} 1050 520 0 0 0.2 0.2 {}
T {MXN3 5/0.13, 2 fingers
DB high pulls XN down
through MF} 600 960 0 0 0.2 0.2 {}
T {MXN4 0.5/0.13
YN pulls XN down} 850 960 0 0 0.2 0.2 {}
T {MPCN 32/0.13, 16 fingers
as MPCP} 1350 520 0 0 0.2 0.2 {}
T {MNCN 5/0.13, 2 fingers
final pull-down} 1350 920 0 0 0.2 0.2 {}
N -480 -340 -280 -340 {}
N -280 -340 320 -340 {}
N 320 -340 720 -340 {}
N 720 -340 1020 -340 {}
N 1020 -340 1320 -340 {}
N -480 300 -280 300 {}
N -280 300 20 300 {}
N 20 300 320 300 {}
N 320 300 1320 300 {}
N 1320 300 1500 300 {}
N 1500 300 1600 300 {}
N 1600 300 1800 300 {}
N 1800 300 1900 300 {}
N -280 -280 -280 -340 {}
N -280 -250 -280 -280 {}
N -280 150 -280 180 {}
N -280 180 -280 300 {}
N -360 -250 -360 -50 {}
N -360 -50 -360 150 {}
N -360 -250 -320 -250 {}
N -360 150 -320 150 {}
N -480 -50 -360 -50 {}
N -280 -220 -280 -50 {}
N -280 -50 -280 120 {}
N -280 -50 -140 -50 {}
N -140 -50 -140 150 {}
N -140 150 -20 150 {}
N 20 120 20 90 {}
N 20 150 20 180 {}
N 20 180 20 300 {}
N 320 -280 320 -340 {}
N 320 -250 320 -280 {}
N 320 150 320 180 {}
N 320 180 320 300 {}
N 240 -250 240 -50 {}
N 240 -50 240 150 {}
N 240 -250 280 -250 {}
N 240 150 280 150 {}
N 200 -50 240 -50 {}
N 320 -220 320 -50 {}
N 320 -50 320 120 {}
N 320 -50 380 -50 {}
N 720 -280 720 -340 {}
N 720 -250 720 -280 {}
N 720 -220 720 -170 {}
N 680 -140 650 -140 {}
N 720 -110 720 -50 {}
N 720 -50 720 50 {}
N 720 -50 920 -50 {}
N 920 -50 920 50 {}
N 920 -50 1020 -50 {}
N 1020 -280 1020 -340 {}
N 1020 -250 1020 -280 {}
N 980 -250 950 -250 {}
N 1020 -220 1020 -50 {}
N 1020 -50 1240 -50 {}
N 560 -250 560 -50 {}
N 560 -50 560 80 {}
N 560 -250 680 -250 {}
N 560 80 680 80 {}
N 480 -50 560 -50 {}
N 880 80 850 80 {}
N 720 110 720 140 {}
N 920 110 920 140 {}
N 720 140 820 140 {}
N 820 140 920 140 {}
N 1320 -280 1320 -340 {}
N 1320 -250 1320 -280 {}
N 1320 150 1320 180 {}
N 1320 180 1320 300 {}
N 1240 -250 1240 -50 {}
N 1240 -50 1240 150 {}
N 1240 -250 1280 -250 {}
N 1240 150 1280 150 {}
N 1320 -220 1320 -50 {}
N 1320 -50 1320 120 {}
N 1320 -50 1500 -50 {}
N 1500 -50 1600 -50 {}
N 1500 -50 1500 120 {}
N 1500 180 1500 300 {}
N 1440 150 1460 150 {}
N 1600 -50 1670 -50 {}
N 1730 -50 1800 -50 {}
N 1800 -50 1900 -50 {}
N 1900 -50 2050 -50 {}
N 1600 10 1600 300 {}
N 1800 10 1800 300 {}
N 1900 -50 1900 0 {}
N 1900 60 1900 90 {}
N 1900 150 1900 300 {}
N -480 460 320 460 {}
N 320 460 720 460 {}
N 720 460 1020 460 {}
N 1020 460 1320 460 {}
N -480 1100 320 1100 {}
N 320 1100 1320 1100 {}
N 1320 1100 1500 1100 {}
N 1500 1100 1600 1100 {}
N 1600 1100 1800 1100 {}
N 1800 1100 1900 1100 {}
N 320 520 320 460 {}
N 320 550 320 520 {}
N 320 950 320 980 {}
N 320 980 320 1100 {}
N 240 550 240 750 {}
N 240 750 240 950 {}
N 240 550 280 550 {}
N 240 950 280 950 {}
N 200 750 240 750 {}
N 320 580 320 750 {}
N 320 750 320 920 {}
N 320 750 380 750 {}
N 720 520 720 460 {}
N 720 550 720 520 {}
N 720 580 720 630 {}
N 680 660 650 660 {}
N 720 690 720 750 {}
N 720 750 720 850 {}
N 720 750 920 750 {}
N 920 750 920 850 {}
N 920 750 1020 750 {}
N 1020 520 1020 460 {}
N 1020 550 1020 520 {}
N 980 550 950 550 {}
N 1020 580 1020 750 {}
N 1020 750 1240 750 {}
N 560 550 560 750 {}
N 560 750 560 880 {}
N 560 550 680 550 {}
N 560 880 680 880 {}
N 480 750 560 750 {}
N 880 880 850 880 {}
N 720 910 720 940 {}
N 920 910 920 940 {}
N 720 940 820 940 {}
N 820 940 920 940 {}
N 1320 520 1320 460 {}
N 1320 550 1320 520 {}
N 1320 950 1320 980 {}
N 1320 980 1320 1100 {}
N 1240 550 1240 750 {}
N 1240 750 1240 950 {}
N 1240 550 1280 550 {}
N 1240 950 1280 950 {}
N 1320 580 1320 750 {}
N 1320 750 1320 920 {}
N 1320 750 1500 750 {}
N 1500 750 1600 750 {}
N 1500 750 1500 920 {}
N 1500 980 1500 1100 {}
N 1440 950 1460 950 {}
N 1600 750 1670 750 {}
N 1730 750 1800 750 {}
N 1800 750 1900 750 {}
N 1900 750 2050 750 {}
N 1600 810 1600 1100 {}
N 1800 810 1800 1100 {}
N 1900 750 1900 800 {}
N 1900 860 1900 890 {}
N 1900 950 1900 1100 {}
C {devices/ipin.sym} 480 -50 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 480 750 0 0 {name=p2 lab=DB}
C {devices/ipin.sym} -480 -50 0 0 {name=p3 lab=PD}
C {devices/opin.sym} 2050 -50 0 0 {name=p4 lab=SWP}
C {devices/opin.sym} 2050 750 0 0 {name=p5 lab=SWN}
C {devices/iopin.sym} -480 -340 0 1 {name=p6 lab=VDDAG}
C {devices/iopin.sym} -480 300 0 1 {name=p7 lab=VSS}
C {devices/lab_pin.sym} -480 460 0 0 {name=l1 lab=VDDAG}
C {devices/lab_pin.sym} -480 1100 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -250 0 0 {name=MPPD l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 150 0 0 {name=MNPD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -200 -50 0 1 {name=l3 lab=PDB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MF l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X as=2.2p ad=2.2p ps=14.2u pd=14.2u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 90 0 1 {name=l4 lab=F}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -250 0 0 {name=MPYP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MNYP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.272p ad=0.272p ps=2.28u pd=2.28u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 200 -50 0 0 {name=l5 lab=SENSEN}
C {devices/lab_pin.sym} 380 -50 0 1 {name=l6 lab=YP}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -250 0 0 {name=MXP1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 -195 0 1 {name=l7 lab=HP}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -140 0 0 {name=MXP2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 650 -140 0 0 {name=l8 lab=YP}
C {devices/lab_pin.sym} 720 -140 0 1 {name=l9 lab=VDDAG}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -250 0 0 {name=MXP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 950 -250 0 0 {name=l10 lab=PDB}
C {devices/lab_pin.sym} 1120 -50 0 1 {name=l11 lab=XP}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 80 0 0 {name=MXP3 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7p ad=0.95p ps=11.36u pd=5.76u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 80 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 80 0 0 {name=MXP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 850 80 0 0 {name=l13 lab=YP}
C {devices/lab_pin.sym} 920 80 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 820 140 0 1 {name=l15 lab=F}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -250 0 0 {name=MPCP l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X as=6.68p ad=6.08p ps=42.68u pd=38.08u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 150 0 0 {name=MNCP l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7p ad=0.95p ps=11.36u pd=5.76u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1450 -50 0 1 {name=l16 lab=GP}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 550 0 0 {name=MPYN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 950 0 0 {name=MNYN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.272p ad=0.272p ps=2.28u pd=2.28u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 200 750 0 0 {name=l17 lab=SENSEP}
C {devices/lab_pin.sym} 380 750 0 1 {name=l18 lab=YN}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 550 0 0 {name=MXN1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 605 0 1 {name=l19 lab=HN}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 660 0 0 {name=MXN2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 650 660 0 0 {name=l20 lab=YN}
C {devices/lab_pin.sym} 720 660 0 1 {name=l21 lab=VDDAG}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 550 0 0 {name=MXN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 950 550 0 0 {name=l22 lab=PDB}
C {devices/lab_pin.sym} 1120 750 0 1 {name=l23 lab=XN}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 880 0 0 {name=MXN3 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7p ad=0.95p ps=11.36u pd=5.76u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 880 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 880 0 0 {name=MXN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 850 880 0 0 {name=l25 lab=YN}
C {devices/lab_pin.sym} 920 880 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 820 940 0 1 {name=l27 lab=F}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 550 0 0 {name=MPCN l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X as=6.68p ad=6.08p ps=42.68u pd=38.08u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 950 0 0 {name=MNCN l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7p ad=0.95p ps=11.36u pd=5.76u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1450 750 0 1 {name=l28 lab=GN}
C {devices/capa.sym} 1600 -20 0 0 {name=CWP1 m=1 value=15f footprint=1206 device="wire estimate"}
C {devices/res.sym} 1700 -50 3 0 {name=RWP m=1 value=60 footprint=1206 device="wire estimate" hide_texts=true}
C {devices/capa.sym} 1800 -20 0 0 {name=CWP2 m=1 value=15f footprint=1206 device="wire estimate"}
C {devices/capa.sym} 1600 780 0 0 {name=CWN1 m=1 value=15f footprint=1206 device="wire estimate"}
C {devices/res.sym} 1700 750 3 0 {name=RWN m=1 value=60 footprint=1206 device="wire estimate" hide_texts=true}
C {devices/capa.sym} 1800 780 0 0 {name=CWN2 m=1 value=15f footprint=1206 device="wire estimate"}
C {devices/res.sym} 1900 30 0 0 {name=RSP m=1 value=60 footprint=1206 device="wire estimate"}
C {devices/capa.sym} 1900 120 0 0 {name=CSP m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1900 75 0 1 {name=l29 lab=SENSEP}
C {devices/res.sym} 1900 830 0 0 {name=RSN m=1 value=60 footprint=1206 device="wire estimate"}
C {devices/capa.sym} 1900 920 0 0 {name=CSN m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1900 875 0 1 {name=l30 lab=SENSEN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 150 0 0 {name=MPDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1440 150 0 0 {name=l30 lab=PD}
C {devices/lab_pin.sym} 1500 150 0 1 {name=l31 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 950 0 0 {name=MPDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1440 950 0 0 {name=l32 lab=PD}
C {devices/lab_pin.sym} 1500 950 0 1 {name=l33 lab=VSS}
