Olistep analog supply current of olistep_core in power-down, data and clock running
.include spice/olistep_array.spice
.include spice/olistep_source.spice
.include spice/olistep_steer.spice
.include spice/olistep_core.spice
.include benches/include/supplies.inc
.include benches/include/clock.inc
.include benches/include/outputs.inc

* TOGGLING DATA
* every retimer input toggles at 133 MHz, in three phases
vt0 t0_src 0 pulse(0 {vdd} 0.25n 50p 50p 3.7n 7.5n)
vt1 t1_src 0 pulse(0 {vdd} 2.75n 50p 50p 3.7n 7.5n)
vt2 t2_src 0 pulse(0 {vdd} 5.25n 50p 50p 3.7n 7.5n)
vt3 t3_src 0 pulse(0 {vdd} 0.25n 50p 50p 3.7n 7.5n)
vt4 t4_src 0 pulse(0 {vdd} 2.75n 50p 50p 3.7n 7.5n)
vt5 t5_src 0 pulse(0 {vdd} 5.25n 50p 50p 3.7n 7.5n)
vt6 t6_src 0 pulse(0 {vdd} 0.25n 50p 50p 3.7n 7.5n)
vt7 t7_src 0 pulse(0 {vdd} 2.75n 50p 50p 3.7n 7.5n)
vt8 t8_src 0 pulse(0 {vdd} 5.25n 50p 50p 3.7n 7.5n)
vt9 t9_src 0 pulse(0 {vdd} 0.25n 50p 50p 3.7n 7.5n)
vt10 t10_src 0 pulse(0 {vdd} 2.75n 50p 50p 3.7n 7.5n)
vt11 t11_src 0 pulse(0 {vdd} 5.25n 50p 50p 3.7n 7.5n)
vt12 t12_src 0 pulse(0 {vdd} 0.25n 50p 50p 3.7n 7.5n)
vt13 t13_src 0 pulse(0 {vdd} 2.75n 50p 50p 3.7n 7.5n)
vt14 t14_src 0 pulse(0 {vdd} 5.25n 50p 50p 3.7n 7.5n)
vt15 t15_src 0 pulse(0 {vdd} 0.25n 50p 50p 3.7n 7.5n)
vt16 t16_src 0 pulse(0 {vdd} 2.75n 50p 50p 3.7n 7.5n)
vt17 t17_src 0 pulse(0 {vdd} 5.25n 50p 50p 3.7n 7.5n)
vt18 t18_src 0 pulse(0 {vdd} 0.25n 50p 50p 3.7n 7.5n)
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

vpd pd_src 0 dc {vdd}
xpd pd pd_src vbench 0 sg13g2_buf_1

xdut outp outn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 clk pd iref vdda 0 olistep_core

* trtol loosens only the step-size control; Newton keeps reltol 1e-4
.options method=gear reltol=1e-4 trtol=20 klu
.control
set num_threads=1
save i(vdda) v(xdut.vddag) v(xdut.vddagk)

* REFERENCE OFF, the row's state
alter iref dc = 0
tran 200p 25n
wrdata pd_off.dat i(vdda)
wrdata pd_gated.dat v(xdut.vddag) v(xdut.vddagk)

* REFERENCE ON, reported beside it
reset
alter iref dc = 100u
tran 200p 25n
wrdata pd_on.dat i(vdda)
.endc
.end
