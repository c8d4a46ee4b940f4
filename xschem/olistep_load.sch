v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LOADS} -300 -220 0 0 0.3 0.3 {}
T {four rppd bars of 2/1.28 a side, 200 ohm each, 50 ohm in parallel;
4.4 mA at ff_hot is 0.55 mA/um of width against the kit's 1.2 mA/um} -300 -190 0 0 0.2 0.2 {}
T {WIRE ESTIMATES} -300 160 0 0 0.3 0.3 {}
T {load to pad, 40 fF a side} -300 190 0 0 0.2 0.2 {}
C {devices/iopin.sym} -560 -300 0 0 {name=p1 lab=OUTP}
C {devices/iopin.sym} -560 -270 0 0 {name=p2 lab=OUTN}
C {devices/iopin.sym} -560 -240 0 0 {name=p3 lab=VDDA}
C {devices/iopin.sym} -560 -210 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=RP1 w=2e-6 l=1.28e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 -30 0 0 {name=lv1 lab=VDDA}
C {devices/lab_pin.sym} -200 30 0 0 {name=lo1 lab=OUTP}
C {sg13g2_pr/rppd.sym} -100 0 0 0 {name=RP2 w=2e-6 l=1.28e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -100 -30 0 0 {name=lv2 lab=VDDA}
C {devices/lab_pin.sym} -100 30 0 0 {name=lo2 lab=OUTP}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RP3 w=2e-6 l=1.28e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=lv3 lab=VDDA}
C {devices/lab_pin.sym} 0 30 0 0 {name=lo3 lab=OUTP}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=RP4 w=2e-6 l=1.28e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 -30 0 0 {name=lv4 lab=VDDA}
C {devices/lab_pin.sym} 100 30 0 0 {name=lo4 lab=OUTP}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RN1 w=2e-6 l=1.28e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=lv5 lab=VDDA}
C {devices/lab_pin.sym} 300 30 0 0 {name=lo5 lab=OUTN}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RN2 w=2e-6 l=1.28e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=lv6 lab=VDDA}
C {devices/lab_pin.sym} 400 30 0 0 {name=lo6 lab=OUTN}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=RN3 w=2e-6 l=1.28e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=lv7 lab=VDDA}
C {devices/lab_pin.sym} 500 30 0 0 {name=lo7 lab=OUTN}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RN4 w=2e-6 l=1.28e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=lv8 lab=VDDA}
C {devices/lab_pin.sym} 600 30 0 0 {name=lo8 lab=OUTN}
C {devices/capa.sym} -200 120 0 0 {name=CWP m=1 value=40f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} -200 90 0 0 {name=lc0a lab=OUTP}
C {devices/lab_pin.sym} -200 150 0 0 {name=lc0b lab=VSS}
C {devices/capa.sym} 300 120 0 0 {name=CWN m=1 value=40f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 300 90 0 0 {name=lc1a lab=OUTN}
C {devices/lab_pin.sym} 300 150 0 0 {name=lc1b lab=VSS}
