v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
B 4 -130 -330 620 330 {dash=4 fill=false}
T {LOCAL CLOCK AND PD} -120 -325 0 0 0.3 0.3 {}
B 4 640 -330 1270 330 {dash=4 fill=false}
T {DATA GATE} 650 -325 0 0 0.3 0.3 {}
T {NAND with PDB: DG stays high in power-down,
so D toggling draws no VDDAG charge} 650 260 0 0 0.2 0.2 {}
B 4 1290 -330 2160 330 {dash=4 fill=false}
T {MASTER} 1300 -325 0 0 0.3 0.3 {}
T {static TG latch, open while CK is low; the feedback TG
holds M while CK is high; X is a driven copy of M for the slave} 1300 260 0 0 0.2 0.2 {}
B 4 2180 -330 4060 330 {dash=4 fill=false}
T {SLAVE} 2190 -325 0 0 0.3 0.3 {}
T {The CK foot pulls SB (D=1) or S (D=0) low on CK rise, the gated pull-ups lift the other side at once
and the keepers hold while CK is low. PD forces S low. A transmission-gate slave took 300 ps from CK to Q.} 2190 260 0 0 0.2 0.2 {}
B 4 4080 -330 4820 330 {dash=4 fill=false}
T {OUTPUT} 4090 -325 0 0 0.3 0.3 {}
T {skewed up: on either edge the rising
output (Q or QB) starts the switch driver} 4090 260 0 0 0.2 0.2 {}
B 4 -130 350 2160 440 {dash=4 fill=false}
T {OPERATING POINT} -120 355 0 0 0.3 0.3 {}
T {tt, VDDA 1.20 V, 25 C, PD low, D high, settled after a CK rise (transient of the schematic)
DG 0 V, M 0 V, S 1.20 V, SB 0 V, F 0 V, Q 1.20 V, QB 0 V; VDDAG current 0.97 nA} -120 385 0 0 0.2 0.2 {}
T {MPCK 0.6/0.13
CKB only closes the master,
so it is off the CK-to-Q path} 150 -280 0 0 0.2 0.2 {}
T {MNCK 0.4/0.13
as MPCK} 150 120 0 0 0.2 0.2 {}
T {MPPD 0.3/0.13
PD is static} 500 -280 0 0 0.2 0.2 {}
T {MNPD 0.3/0.13
PD is static} 500 120 0 0 0.2 0.2 {}
T {MG1 0.5/0.13
NAND pull-up on D} 850 -280 0 0 0.2 0.2 {}
T {MG2 0.5/0.13
holds DG high
in power-down} 1020 -200 0 0 0.2 0.2 {}
T {MG3 0.6/0.13
NAND pull-down on D} 880 10 0 0 0.2 0.2 {}
T {MG4 0.6/0.13
opens the pull-down
in power-down} 850 120 0 0 0.2 0.2 {}
T {MT1, MT2 0.5/0.13
input TG, open while CK is low} 1330 -200 0 0 0.2 0.2 {}
T {MT3, MT4 0.3/0.13
feedback TG} 1295 175 0 0 0.2 0.2 {}
T {MPA 0.9/0.13
M to MB} 1750 -280 0 0 0.2 0.2 {}
T {MNA 0.6/0.13
M to MB} 1750 120 0 0 0.2 0.2 {}
T {MPB 0.9/0.13
MB to X, a driven copy of M} 2050 -200 0 0 0.2 0.2 {}
T {MNB 0.6/0.13
MB to X} 2050 120 0 0 0.2 0.2 {}
T {MU3 2/0.13
gated pull-up of SB} 2350 -280 0 0 0.2 0.2 {}
T {MU4 2/0.13
lifts SB at once when S falls} 2400 -170 0 0 0.2 0.2 {}
T {MS1 3/0.13, 2 fingers
pulls SB low on CK rise (D=1)} 2400 40 0 0 0.2 0.2 {}
T {MS3 3/0.13, 2 fingers
CK foot} 2600 170 0 0 0.2 0.2 {}
T {MU1 2/0.13
gated pull-up of S} 2850 -280 0 0 0.2 0.2 {}
T {MU2 2/0.13
lifts S at once when SB falls} 2900 -170 0 0 0.2 0.2 {}
T {MS2 3/0.13, 2 fingers
pulls S low on CK rise (D=0)} 2900 40 0 0 0.2 0.2 {}
T {MPK1 0.3/0.13
keeper, holds SB
while CK is low} 3370 -280 0 0 0.2 0.2 {}
T {MNK1 0.3/0.13
keeper} 3370 120 0 0 0.2 0.2 {}
T {MPK2 0.3/0.13
keeper, holds S
while CK is low} 3670 -280 0 0 0.2 0.2 {}
T {MNK2 0.3/0.13
keeper} 3670 120 0 0 0.2 0.2 {}
T {MR2 0.3/0.13
holds SB high
in power-down} 3950 -280 0 0 0.2 0.2 {}
T {MR1 0.3/0.13
forces S low
in power-down} 3950 120 0 0 0.2 0.2 {}
T {MPQ 6/0.13, 3 fingers} 4370 -280 0 0 0.2 0.2 {}
T {MNQ 2.5/0.13} 4370 120 0 0 0.2 0.2 {}
T {MPQB 6/0.13, 3 fingers} 4670 -280 0 0 0.2 0.2 {}
T {MNQB 2.5/0.13} 4670 120 0 0 0.2 0.2 {}
N -100 -340 120 -340 {}
N 120 -340 470 -340 {}
N 470 -340 820 -340 {}
N 820 -340 1170 -340 {}
N 1170 -340 1720 -340 {}
N 1720 -340 2020 -340 {}
N 2020 -340 2320 -340 {}
N 2320 -340 2820 -340 {}
N 2820 -340 3320 -340 {}
N 3320 -340 3620 -340 {}
N 3620 -340 3920 -340 {}
N 3920 -340 4320 -340 {}
N 4320 -340 4620 -340 {}
N -100 240 120 240 {}
N 120 240 470 240 {}
N 470 240 820 240 {}
N 820 240 1720 240 {}
N 1720 240 2020 240 {}
N 2020 240 2570 240 {}
N 2570 240 2820 240 {}
N 2820 240 3320 240 {}
N 3320 240 3620 240 {}
N 3620 240 3920 240 {}
N 3920 240 4320 240 {}
N 4320 240 4620 240 {}
N 120 -280 120 -340 {}
N 120 -250 120 -280 {}
N 120 150 120 180 {}
N 120 180 120 240 {}
N 40 -250 40 -50 {}
N 40 -50 40 150 {}
N 40 -250 80 -250 {}
N 40 150 80 150 {}
N -100 -50 40 -50 {}
N 120 -220 120 -50 {}
N 120 -50 120 120 {}
N 470 -280 470 -340 {}
N 470 -250 470 -280 {}
N 470 150 470 180 {}
N 470 180 470 240 {}
N 390 -250 390 -50 {}
N 390 -50 390 150 {}
N 390 -250 430 -250 {}
N 390 150 430 150 {}
N 340 -50 390 -50 {}
N 470 -220 470 -50 {}
N 470 -50 470 120 {}
N 820 -280 820 -340 {}
N 820 -250 820 -280 {}
N 1170 -280 1170 -340 {}
N 1170 -250 1170 -280 {}
N 1130 -250 1100 -250 {}
N 820 -220 820 -110 {}
N 1170 -220 1170 -110 {}
N 820 -110 1170 -110 {}
N 820 -110 820 10 {}
N 780 150 750 150 {}
N 820 70 820 120 {}
N 820 150 820 180 {}
N 820 180 820 240 {}
N 740 -250 740 -110 {}
N 740 -110 740 40 {}
N 740 -250 780 -250 {}
N 740 40 780 40 {}
N 660 -110 740 -110 {}
N 1170 -110 1400 -110 {}
N 1400 -110 1560 -110 {}
N 1400 -110 1400 -80 {}
N 1560 -110 1560 -80 {}
N 1400 -20 1400 10 {}
N 1560 -20 1560 10 {}
N 1400 10 1480 10 {}
N 1480 10 1560 10 {}
N 1560 10 1640 10 {}
N 1360 -50 1330 -50 {}
N 1520 -50 1500 -50 {}
N 1400 120 1400 90 {}
N 1560 120 1560 90 {}
N 1400 90 1480 90 {}
N 1480 90 1560 90 {}
N 1480 10 1480 90 {}
N 1400 180 1400 210 {}
N 1560 180 1560 210 {}
N 1400 210 1480 210 {}
N 1480 210 1560 210 {}
N 1360 150 1330 150 {}
N 1520 150 1500 150 {}
N 1720 -280 1720 -340 {}
N 1720 -250 1720 -280 {}
N 1720 150 1720 180 {}
N 1720 180 1720 240 {}
N 1640 -250 1640 10 {}
N 1640 10 1640 150 {}
N 1640 -250 1680 -250 {}
N 1640 150 1680 150 {}
N 1720 -220 1720 -50 {}
N 1720 -50 1720 120 {}
N 1720 -50 1940 -50 {}
N 2020 -280 2020 -340 {}
N 2020 -250 2020 -280 {}
N 2020 150 2020 180 {}
N 2020 180 2020 240 {}
N 1940 -250 1940 -50 {}
N 1940 -50 1940 150 {}
N 1940 -250 1980 -250 {}
N 1940 150 1980 150 {}
N 2020 -220 2020 -50 {}
N 2020 -50 2020 120 {}
N 2320 -280 2320 -340 {}
N 2320 -250 2320 -280 {}
N 2320 -220 2320 -170 {}
N 2280 -140 2250 -140 {}
N 2320 -110 2320 -50 {}
N 2320 -50 2320 40 {}
N 2200 -250 2200 -50 {}
N 2200 -50 2200 70 {}
N 2200 -250 2280 -250 {}
N 2200 70 2280 70 {}
N 2820 -280 2820 -340 {}
N 2820 -250 2820 -280 {}
N 2820 -220 2820 -170 {}
N 2780 -140 2750 -140 {}
N 2820 -110 2820 -50 {}
N 2820 -50 2820 40 {}
N 2700 -250 2700 -50 {}
N 2700 -50 2700 70 {}
N 2700 -250 2780 -250 {}
N 2700 70 2780 70 {}
N 2320 100 2320 130 {}
N 2820 100 2820 130 {}
N 2320 130 2570 130 {}
N 2570 130 2820 130 {}
N 2570 130 2570 170 {}
N 2570 200 2570 230 {}
N 2570 230 2570 240 {}
N 2530 200 2500 200 {}
N 2820 -50 3240 -50 {}
N 3320 -280 3320 -340 {}
N 3320 -250 3320 -280 {}
N 3320 150 3320 180 {}
N 3320 180 3320 240 {}
N 3240 -250 3240 -50 {}
N 3240 -50 3240 150 {}
N 3240 -250 3280 -250 {}
N 3240 150 3280 150 {}
N 3320 -220 3320 -50 {}
N 3320 -50 3320 120 {}
N 3320 -50 3540 -50 {}
N 3620 -280 3620 -340 {}
N 3620 -250 3620 -280 {}
N 3620 150 3620 180 {}
N 3620 180 3620 240 {}
N 3540 -250 3540 -50 {}
N 3540 -50 3540 150 {}
N 3540 -250 3580 -250 {}
N 3540 150 3580 150 {}
N 3620 -220 3620 -50 {}
N 3620 -50 3620 120 {}
N 3620 -50 3680 -50 {}
N 3920 -280 3920 -340 {}
N 3920 -250 3920 -280 {}
N 3880 -250 3850 -250 {}
N 3920 -220 3920 -190 {}
N 3920 120 3920 90 {}
N 3880 150 3850 150 {}
N 3920 150 3920 180 {}
N 3920 180 3920 240 {}
N 4320 -280 4320 -340 {}
N 4320 -250 4320 -280 {}
N 4320 150 4320 180 {}
N 4320 180 4320 240 {}
N 4240 -250 4240 -50 {}
N 4240 -50 4240 150 {}
N 4240 -250 4280 -250 {}
N 4240 150 4280 150 {}
N 4200 -50 4240 -50 {}
N 4320 -220 4320 -50 {}
N 4320 -50 4320 120 {}
N 4320 -50 4420 -50 {}
N 4620 -280 4620 -340 {}
N 4620 -250 4620 -280 {}
N 4620 150 4620 180 {}
N 4620 180 4620 240 {}
N 4540 -250 4540 -50 {}
N 4540 -50 4540 150 {}
N 4540 -250 4580 -250 {}
N 4540 150 4580 150 {}
N 4500 -50 4540 -50 {}
N 4620 -220 4620 -50 {}
N 4620 -50 4620 120 {}
N 4620 -50 4720 -50 {}
C {devices/ipin.sym} 660 -110 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -100 -50 0 0 {name=p2 lab=CK}
C {devices/ipin.sym} 340 -50 0 0 {name=p3 lab=PD}
C {devices/opin.sym} 4420 -50 0 0 {name=p4 lab=Q}
C {devices/opin.sym} 4720 -50 0 0 {name=p5 lab=QB}
C {devices/iopin.sym} -100 -340 0 1 {name=p6 lab=VDDAG}
C {devices/iopin.sym} -100 240 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -250 0 0 {name=MPCK l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 150 0 0 {name=MNCK l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l1 lab=CKB}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -250 0 0 {name=MPPD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 150 0 0 {name=MNPD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 470 -50 0 1 {name=l2 lab=PDB}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -250 0 0 {name=MG1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -250 0 0 {name=MG2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1100 -250 0 0 {name=l3 lab=PDB}
C {devices/lab_pin.sym} 1000 -110 0 1 {name=l4 lab=DG}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 40 0 0 {name=MG3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 40 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 820 95 0 1 {name=l6 lab=G1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=MG4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 750 150 0 0 {name=l7 lab=PDB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -50 0 0 {name=MT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1330 -50 0 0 {name=l8 lab=CKB}
C {devices/lab_pin.sym} 1400 -50 0 1 {name=l9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -50 2 1 {name=MT2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1500 -50 0 0 {name=l10 lab=CK}
C {devices/lab_pin.sym} 1560 -50 0 1 {name=l11 lab=VDDAG}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -250 0 0 {name=MPA l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.306p ad=0.306p ps=2.48u pd=2.48u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 150 0 0 {name=MNA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1480 50 0 1 {name=l12 lab=M}
C {devices/lab_pin.sym} 1800 -50 0 1 {name=l13 lab=MB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -250 0 0 {name=MPB l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.306p ad=0.306p ps=2.48u pd=2.48u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 150 0 0 {name=MNB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 -50 0 1 {name=l14 lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 150 2 1 {name=MT3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1330 150 0 0 {name=l15 lab=CK}
C {devices/lab_pin.sym} 1400 150 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 150 0 0 {name=MT4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1500 150 0 0 {name=l17 lab=CKB}
C {devices/lab_pin.sym} 1560 150 0 1 {name=l18 lab=VDDAG}
C {devices/lab_pin.sym} 1480 210 0 1 {name=l19 lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 70 0 0 {name=MS1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=0.57p ps=7.36u pd=3.76u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2320 70 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 2200 -50 0 0 {name=l21 lab=MB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 70 0 0 {name=MS2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=0.57p ps=7.36u pd=3.76u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2820 70 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 2700 -50 0 0 {name=l23 lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 200 0 0 {name=MS3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=0.57p ps=7.36u pd=3.76u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2500 200 0 0 {name=l24 lab=CK}
C {devices/lab_pin.sym} 2450 130 0 1 {name=l25 lab=F}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -250 0 0 {name=MPK1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 150 0 0 {name=MNK1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3000 -50 0 1 {name=l26 lab=S}
C {devices/lab_pin.sym} 3400 -50 0 1 {name=l27 lab=SB}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -250 0 0 {name=MPK2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 150 0 0 {name=MNK2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3680 -50 0 1 {name=l28 lab=S}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -250 0 0 {name=MU1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2820 -195 0 1 {name=l29 lab=U1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -140 0 0 {name=MU2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2750 -140 0 0 {name=l30 lab=SB}
C {devices/lab_pin.sym} 2820 -140 0 1 {name=l31 lab=VDDAG}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -250 0 0 {name=MU3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2320 -195 0 1 {name=l32 lab=U2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -140 0 0 {name=MU4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2250 -140 0 0 {name=l33 lab=S}
C {devices/lab_pin.sym} 2320 -140 0 1 {name=l34 lab=VDDAG}
C {devices/lab_pin.sym} 2320 -50 0 1 {name=l35 lab=SB}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 150 0 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3920 90 0 1 {name=l36 lab=S}
C {devices/lab_pin.sym} 3850 150 0 0 {name=l37 lab=PD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -250 0 0 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3850 -250 0 0 {name=l38 lab=PDB}
C {devices/lab_pin.sym} 3920 -190 0 1 {name=l39 lab=SB}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -250 0 0 {name=MPQ l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X as=1.44p ad=1.44p ps=9.44u pd=9.44u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4200 -50 0 0 {name=l40 lab=SB}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 150 0 0 {name=MNQ l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.85p ad=0.85p ps=5.68u pd=5.68u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -250 0 0 {name=MPQB l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X as=1.44p ad=1.44p ps=9.44u pd=9.44u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 4500 -50 0 0 {name=l41 lab=S}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 150 0 0 {name=MNQB l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.85p ad=0.85p ps=5.68u pd=5.68u hide_texts=true
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
