Olistep model bench, single-line and grouped edges of olistep_steer on its own drivers, for each line's delay and charge
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.include spice/olistep_source.spice
.include spice/olistep_steer.spice
.include benches/include/supplies.inc
.include benches/include/outputs.inc

* LINE EDGES
* Every line holds code 128 (thermometer segments 0 to 7 on) but those that flip. THERM8, BIN0, BIN1,
* BIN2 and BIN3 in turn go to OUTP at 1 + 4m ns and back at 3 + 4m ns (m = 0 to 4), then THERM8 to
* THERM11, THERM8 to THERM14, and THERM8 to THERM14 with BIN0 to BIN3 go together (m = 5 to 7).
* THERM8 stands for every thermometer line, which are drawn alike. The edges follow
* olistep_measure/model.py edge_schedule and group_schedule.
vhigh high_src 0 dc {vdd}
vlow low_src 0 dc 0
vd8 d8_src 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 21n 0 21.05n {vdd} 23n {vdd} 23.05n 0 25n 0 25.05n {vdd} 27n {vdd} 27.05n 0 29n 0 29.05n {vdd} 31n {vdd} 31.05n 0)
vdb8 db8_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd} 21n {vdd} 21.05n 0 23n 0 23.05n {vdd} 25n {vdd} 25.05n 0 27n 0 27.05n {vdd} 29n {vdd} 29.05n 0 31n 0 31.05n {vdd})
vd9 d9_src 0 pwl(0 0 21n 0 21.05n {vdd} 23n {vdd} 23.05n 0 25n 0 25.05n {vdd} 27n {vdd} 27.05n 0 29n 0 29.05n {vdd} 31n {vdd} 31.05n 0)
vdb9 db9_src 0 pwl(0 {vdd} 21n {vdd} 21.05n 0 23n 0 23.05n {vdd} 25n {vdd} 25.05n 0 27n 0 27.05n {vdd} 29n {vdd} 29.05n 0 31n 0 31.05n {vdd})
vd10 d10_src 0 pwl(0 0 21n 0 21.05n {vdd} 23n {vdd} 23.05n 0 25n 0 25.05n {vdd} 27n {vdd} 27.05n 0 29n 0 29.05n {vdd} 31n {vdd} 31.05n 0)
vdb10 db10_src 0 pwl(0 {vdd} 21n {vdd} 21.05n 0 23n 0 23.05n {vdd} 25n {vdd} 25.05n 0 27n 0 27.05n {vdd} 29n {vdd} 29.05n 0 31n 0 31.05n {vdd})
vd11 d11_src 0 pwl(0 0 21n 0 21.05n {vdd} 23n {vdd} 23.05n 0 25n 0 25.05n {vdd} 27n {vdd} 27.05n 0 29n 0 29.05n {vdd} 31n {vdd} 31.05n 0)
vdb11 db11_src 0 pwl(0 {vdd} 21n {vdd} 21.05n 0 23n 0 23.05n {vdd} 25n {vdd} 25.05n 0 27n 0 27.05n {vdd} 29n {vdd} 29.05n 0 31n 0 31.05n {vdd})
vd12 d12_src 0 pwl(0 0 25n 0 25.05n {vdd} 27n {vdd} 27.05n 0 29n 0 29.05n {vdd} 31n {vdd} 31.05n 0)
vdb12 db12_src 0 pwl(0 {vdd} 25n {vdd} 25.05n 0 27n 0 27.05n {vdd} 29n {vdd} 29.05n 0 31n 0 31.05n {vdd})
vd13 d13_src 0 pwl(0 0 25n 0 25.05n {vdd} 27n {vdd} 27.05n 0 29n 0 29.05n {vdd} 31n {vdd} 31.05n 0)
vdb13 db13_src 0 pwl(0 {vdd} 25n {vdd} 25.05n 0 27n 0 27.05n {vdd} 29n {vdd} 29.05n 0 31n 0 31.05n {vdd})
vd14 d14_src 0 pwl(0 0 25n 0 25.05n {vdd} 27n {vdd} 27.05n 0 29n 0 29.05n {vdd} 31n {vdd} 31.05n 0)
vdb14 db14_src 0 pwl(0 {vdd} 25n {vdd} 25.05n 0 27n 0 27.05n {vdd} 29n {vdd} 29.05n 0 31n 0 31.05n {vdd})
vd15 d15_src 0 pwl(0 0 5n 0 5.05n {vdd} 7n {vdd} 7.05n 0 29n 0 29.05n {vdd} 31n {vdd} 31.05n 0)
vdb15 db15_src 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 7n 0 7.05n {vdd} 29n {vdd} 29.05n 0 31n 0 31.05n {vdd})
vd16 d16_src 0 pwl(0 0 9n 0 9.05n {vdd} 11n {vdd} 11.05n 0 29n 0 29.05n {vdd} 31n {vdd} 31.05n 0)
vdb16 db16_src 0 pwl(0 {vdd} 9n {vdd} 9.05n 0 11n 0 11.05n {vdd} 29n {vdd} 29.05n 0 31n 0 31.05n {vdd})
vd17 d17_src 0 pwl(0 0 13n 0 13.05n {vdd} 15n {vdd} 15.05n 0 29n 0 29.05n {vdd} 31n {vdd} 31.05n 0)
vdb17 db17_src 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 15n 0 15.05n {vdd} 29n {vdd} 29.05n 0 31n 0 31.05n {vdd})
vd18 d18_src 0 pwl(0 0 17n 0 17.05n {vdd} 19n {vdd} 19.05n 0 29n 0 29.05n {vdd} 31n {vdd} 31.05n 0)
vdb18 db18_src 0 pwl(0 {vdd} 17n {vdd} 17.05n 0 19n 0 19.05n {vdd} 29n {vdd} 29.05n 0 31n 0 31.05n {vdd})

* DRIVER INPUTS, each through its own kit buffer in the order of the other model decks
xbuf0 d0 high_src vbench 0 sg13g2_buf_1
xbufb0 db0 low_src vbench 0 sg13g2_buf_1
xbuf1 d1 high_src vbench 0 sg13g2_buf_1
xbufb1 db1 low_src vbench 0 sg13g2_buf_1
xbuf2 d2 high_src vbench 0 sg13g2_buf_1
xbufb2 db2 low_src vbench 0 sg13g2_buf_1
xbuf3 d3 high_src vbench 0 sg13g2_buf_1
xbufb3 db3 low_src vbench 0 sg13g2_buf_1
xbuf4 d4 high_src vbench 0 sg13g2_buf_1
xbufb4 db4 low_src vbench 0 sg13g2_buf_1
xbuf5 d5 high_src vbench 0 sg13g2_buf_1
xbufb5 db5 low_src vbench 0 sg13g2_buf_1
xbuf6 d6 high_src vbench 0 sg13g2_buf_1
xbufb6 db6 low_src vbench 0 sg13g2_buf_1
xbuf7 d7 high_src vbench 0 sg13g2_buf_1
xbufb7 db7 low_src vbench 0 sg13g2_buf_1
xbuf8 d8 d8_src vbench 0 sg13g2_buf_1
xbufb8 db8 db8_src vbench 0 sg13g2_buf_1
xbuf9 d9 d9_src vbench 0 sg13g2_buf_1
xbufb9 db9 db9_src vbench 0 sg13g2_buf_1
xbuf10 d10 d10_src vbench 0 sg13g2_buf_1
xbufb10 db10 db10_src vbench 0 sg13g2_buf_1
xbuf11 d11 d11_src vbench 0 sg13g2_buf_1
xbufb11 db11 db11_src vbench 0 sg13g2_buf_1
xbuf12 d12 d12_src vbench 0 sg13g2_buf_1
xbufb12 db12 db12_src vbench 0 sg13g2_buf_1
xbuf13 d13 d13_src vbench 0 sg13g2_buf_1
xbufb13 db13 db13_src vbench 0 sg13g2_buf_1
xbuf14 d14 d14_src vbench 0 sg13g2_buf_1
xbufb14 db14 db14_src vbench 0 sg13g2_buf_1
xbuf15 d15 d15_src vbench 0 sg13g2_buf_1
xbufb15 db15 db15_src vbench 0 sg13g2_buf_1
xbuf16 d16 d16_src vbench 0 sg13g2_buf_1
xbufb16 db16 db16_src vbench 0 sg13g2_buf_1
xbuf17 d17 d17_src vbench 0 sg13g2_buf_1
xbufb17 db17 db17_src vbench 0 sg13g2_buf_1
xbuf18 d18 d18_src vbench 0 sg13g2_buf_1
xbufb18 db18 db18_src vbench 0 sg13g2_buf_1

vpd pd_src 0 dc 0
xpd pd pd_src vbench 0 sg13g2_buf_1

xdut outp outn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 db16 db17 db18 iref pd vddag vddagk vdda 0 olistep_steer

* The power deck's options, with the time step held to 20 ps: 200 ps steps left the levels between
* the edges 0.1 mV from settled, and 40 ps moved the charges by up to 0.15 pV s against a run with
* reltol 1e-4 and 20 ps.
.options klu method=gear reltol=1e-3 trtol=40

.control
set num_threads=1
save v(outp) v(outn)
tran 20p 33.2n 0 20p
wrdata edges.dat v(outp) v(outn)
.endc
.end
