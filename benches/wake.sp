Olistep wake-up of olistep_core from power-down at mid-scale
.include spice/olistep_array.spice
.include spice/olistep_source.spice
.include spice/olistep_steer.spice
.include spice/olistep_core.spice
.include benches/include/supplies.inc
.include benches/include/clock.inc
.include benches/include/outputs.inc

* MID-SCALE CODE
* code 128: thermometer segments 0 to 7 on, binary off
vt0 t0_src 0 dc {vdd}
vt1 t1_src 0 dc {vdd}
vt2 t2_src 0 dc {vdd}
vt3 t3_src 0 dc {vdd}
vt4 t4_src 0 dc {vdd}
vt5 t5_src 0 dc {vdd}
vt6 t6_src 0 dc {vdd}
vt7 t7_src 0 dc {vdd}
vt8 t8_src 0 dc {0}
vt9 t9_src 0 dc {0}
vt10 t10_src 0 dc {0}
vt11 t11_src 0 dc {0}
vt12 t12_src 0 dc {0}
vt13 t13_src 0 dc {0}
vt14 t14_src 0 dc {0}
vt15 t15_src 0 dc {0}
vt16 t16_src 0 dc {0}
vt17 t17_src 0 dc {0}
vt18 t18_src 0 dc {0}
xtbuf0 t0 t0_src vbench 0 sg13g2_buf_1
xtbuf1 t1 t1_src vbench 0 sg13g2_buf_1
xtbuf2 t2 t2_src vbench 0 sg13g2_buf_1
xtbuf3 t3 t3_src vbench 0 sg13g2_buf_1
xtbuf4 t4 t4_src vbench 0 sg13g2_buf_1
xtbuf5 t5 t5_src vbench 0 sg13g2_buf_1
xtbuf6 t6 t6_src vbench 0 sg13g2_buf_1
xtbuf7 t7 t7_src vbench 0 sg13g2_buf_1
xtbuf8 t8 t8_src vbench 0 sg13g2_buf_1
xtbuf9 t9 t9_src vbench 0 sg13g2_buf_1
xtbuf10 t10 t10_src vbench 0 sg13g2_buf_1
xtbuf11 t11 t11_src vbench 0 sg13g2_buf_1
xtbuf12 t12 t12_src vbench 0 sg13g2_buf_1
xtbuf13 t13 t13_src vbench 0 sg13g2_buf_1
xtbuf14 t14 t14_src vbench 0 sg13g2_buf_1
xtbuf15 t15 t15_src vbench 0 sg13g2_buf_1
xtbuf16 t16 t16_src vbench 0 sg13g2_buf_1
xtbuf17 t17 t17_src vbench 0 sg13g2_buf_1
xtbuf18 t18 t18_src vbench 0 sg13g2_buf_1

* POWER-DOWN
* PD is high through the operating point, so VBN and VBC start at VSS; it falls at 20 ns
vpd pd_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xpd pd pd_src vbench 0 sg13g2_buf_1

xdut outp outn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 clk pd iref vdda 0 olistep_core

* KLU; this deck runs no .noise. trtol loosens only the step-size control
.options klu method=gear reltol=1e-3 trtol=60
.control
set num_threads=1
save v(outp) v(outn) v(pd) v(xdut.xsteer.xsource.vbc) v(xdut.vddag) v(xdut.vddagk) i(vdda)
tran 200p 170n
wrdata wake.dat v(outp) v(outn) v(pd)
wrdata wake_supply.dat v(xdut.vddag) v(xdut.vddagk) i(vdda)
meas tran release when v(pd)=0.6 fall=1
meas tran vbc_final avg v(xdut.xsteer.xsource.vbc) from=150n to=170n
.endc
.end
