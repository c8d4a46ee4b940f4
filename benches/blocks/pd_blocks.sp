* olistep power-down current by block at ff_hot, clock running and data toggling

.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 105
.param vdd=1.32
.options method=gear reltol=1e-4 trtol=20 klu

.include build/netlist/olistep_unit.spice
.include build/netlist/olistep_load.spice
.include build/netlist/olistep_bias.spice
.include build/netlist/olistep_swdrive.spice
.include build/netlist/olistep_retimer.spice
.include build/netlist/olistep_clkbuf.spice
.include build/netlist/olistep_header.spice
.include spice/olistep_array.spice
.include sg13g2_stdcell.spice

* SUPPLIES
* the bias, the array and the header each have their own VDDA source; the drivers, retimers and clock
* buffer take VDDAG and VDDAGK from the header through 0 V sources, so their shares are read inside its own
vddbias vdda_bias 0 {vdd}
vddarray vdda_array 0 {vdd}
vddhdr vdda_hdr 0 {vdd}
vdddrv vdda_drv vddag 0
vddret vdda_ret vddag 0
vddclk vdda_clk vddagk 0
vbench vbench 0 {vdd}

* REFERENCE OFF
iref 0 iref dc 0
rref iref 0 1meg
cref iref 0 2p

* CLOCK AND TOGGLING DATA
vclk clk_src 0 pulse(0 {vdd} 1.2n 50p 50p 1.2n 2.5n)
xclkbuf1 clk_mid clk_src vbench 0 sg13g2_buf_4
xclkbuf2 clk clk_mid vbench 0 sg13g2_buf_8
vt0 t0_src 0 pulse(0 {vdd} 0.25n 50p 50p 3.7n 7.5n)
xtbuf0 t0 t0_src vbench 0 sg13g2_buf_1
vt1 t1_src 0 pulse(0 {vdd} 2.75n 50p 50p 3.7n 7.5n)
xtbuf1 t1 t1_src vbench 0 sg13g2_buf_1
vt2 t2_src 0 pulse(0 {vdd} 5.25n 50p 50p 3.7n 7.5n)
xtbuf2 t2 t2_src vbench 0 sg13g2_buf_1
vt3 t3_src 0 pulse(0 {vdd} 0.25n 50p 50p 3.7n 7.5n)
xtbuf3 t3 t3_src vbench 0 sg13g2_buf_1
vt4 t4_src 0 pulse(0 {vdd} 2.75n 50p 50p 3.7n 7.5n)
xtbuf4 t4 t4_src vbench 0 sg13g2_buf_1
vt5 t5_src 0 pulse(0 {vdd} 5.25n 50p 50p 3.7n 7.5n)
xtbuf5 t5 t5_src vbench 0 sg13g2_buf_1
vt6 t6_src 0 pulse(0 {vdd} 0.25n 50p 50p 3.7n 7.5n)
xtbuf6 t6 t6_src vbench 0 sg13g2_buf_1
vt7 t7_src 0 pulse(0 {vdd} 2.75n 50p 50p 3.7n 7.5n)
xtbuf7 t7 t7_src vbench 0 sg13g2_buf_1
vt8 t8_src 0 pulse(0 {vdd} 5.25n 50p 50p 3.7n 7.5n)
xtbuf8 t8 t8_src vbench 0 sg13g2_buf_1
vt9 t9_src 0 pulse(0 {vdd} 0.25n 50p 50p 3.7n 7.5n)
xtbuf9 t9 t9_src vbench 0 sg13g2_buf_1
vt10 t10_src 0 pulse(0 {vdd} 2.75n 50p 50p 3.7n 7.5n)
xtbuf10 t10 t10_src vbench 0 sg13g2_buf_1
vt11 t11_src 0 pulse(0 {vdd} 5.25n 50p 50p 3.7n 7.5n)
xtbuf11 t11 t11_src vbench 0 sg13g2_buf_1
vt12 t12_src 0 pulse(0 {vdd} 0.25n 50p 50p 3.7n 7.5n)
xtbuf12 t12 t12_src vbench 0 sg13g2_buf_1
vt13 t13_src 0 pulse(0 {vdd} 2.75n 50p 50p 3.7n 7.5n)
xtbuf13 t13 t13_src vbench 0 sg13g2_buf_1
vt14 t14_src 0 pulse(0 {vdd} 5.25n 50p 50p 3.7n 7.5n)
xtbuf14 t14 t14_src vbench 0 sg13g2_buf_1
vt15 t15_src 0 pulse(0 {vdd} 0.25n 50p 50p 3.7n 7.5n)
xtbuf15 t15 t15_src vbench 0 sg13g2_buf_1
vt16 t16_src 0 pulse(0 {vdd} 2.75n 50p 50p 3.7n 7.5n)
xtbuf16 t16 t16_src vbench 0 sg13g2_buf_1
vt17 t17_src 0 pulse(0 {vdd} 5.25n 50p 50p 3.7n 7.5n)
xtbuf17 t17 t17_src vbench 0 sg13g2_buf_1
vt18 t18_src 0 pulse(0 {vdd} 0.25n 50p 50p 3.7n 7.5n)
xtbuf18 t18 t18_src vbench 0 sg13g2_buf_1
vpd pd_src 0 dc {vdd}
xpd pd pd_src vbench 0 sg13g2_buf_1

* CLOCK BUFFER AND RETIMERS
xclock clk pd ck vdda_clk 0 olistep_clkbuf
xretime0 t0 ck pd q0 qb0 vdda_ret 0 olistep_retimer
xretime1 t1 ck pd q1 qb1 vdda_ret 0 olistep_retimer
xretime2 t2 ck pd q2 qb2 vdda_ret 0 olistep_retimer
xretime3 t3 ck pd q3 qb3 vdda_ret 0 olistep_retimer
xretime4 t4 ck pd q4 qb4 vdda_ret 0 olistep_retimer
xretime5 t5 ck pd q5 qb5 vdda_ret 0 olistep_retimer
xretime6 t6 ck pd q6 qb6 vdda_ret 0 olistep_retimer
xretime7 t7 ck pd q7 qb7 vdda_ret 0 olistep_retimer
xretime8 t8 ck pd q8 qb8 vdda_ret 0 olistep_retimer
xretime9 t9 ck pd q9 qb9 vdda_ret 0 olistep_retimer
xretime10 t10 ck pd q10 qb10 vdda_ret 0 olistep_retimer
xretime11 t11 ck pd q11 qb11 vdda_ret 0 olistep_retimer
xretime12 t12 ck pd q12 qb12 vdda_ret 0 olistep_retimer
xretime13 t13 ck pd q13 qb13 vdda_ret 0 olistep_retimer
xretime14 t14 ck pd q14 qb14 vdda_ret 0 olistep_retimer
xretime15 t15 ck pd q15 qb15 vdda_ret 0 olistep_retimer
xretime16 t16 ck pd q16 qb16 vdda_ret 0 olistep_retimer
xretime17 t17 ck pd q17 qb17 vdda_ret 0 olistep_retimer
xretime18 t18 ck pd q18 qb18 vdda_ret 0 olistep_retimer

* SWITCH DRIVERS
xdrive0 q0 qb0 pd swp0 swn0 vdda_drv 0 olistep_swdrive
xdrive1 q1 qb1 pd swp1 swn1 vdda_drv 0 olistep_swdrive
xdrive2 q2 qb2 pd swp2 swn2 vdda_drv 0 olistep_swdrive
xdrive3 q3 qb3 pd swp3 swn3 vdda_drv 0 olistep_swdrive
xdrive4 q4 qb4 pd swp4 swn4 vdda_drv 0 olistep_swdrive
xdrive5 q5 qb5 pd swp5 swn5 vdda_drv 0 olistep_swdrive
xdrive6 q6 qb6 pd swp6 swn6 vdda_drv 0 olistep_swdrive
xdrive7 q7 qb7 pd swp7 swn7 vdda_drv 0 olistep_swdrive
xdrive8 q8 qb8 pd swp8 swn8 vdda_drv 0 olistep_swdrive
xdrive9 q9 qb9 pd swp9 swn9 vdda_drv 0 olistep_swdrive
xdrive10 q10 qb10 pd swp10 swn10 vdda_drv 0 olistep_swdrive
xdrive11 q11 qb11 pd swp11 swn11 vdda_drv 0 olistep_swdrive
xdrive12 q12 qb12 pd swp12 swn12 vdda_drv 0 olistep_swdrive
xdrive13 q13 qb13 pd swp13 swn13 vdda_drv 0 olistep_swdrive
xdrive14 q14 qb14 pd swp14 swn14 vdda_drv 0 olistep_swdrive
xdrive15 q15 qb15 pd swp15 swn15 vdda_drv 0 olistep_swdrive
xdrive16 q16 qb16 pd swp16 swn16 vdda_drv 0 olistep_swdrive
xdrive17 q17 qb17 pd swp17 swn17 vdda_drv 0 olistep_swdrive
xdrive18 q18 qb18 pd swp18 swn18 vdda_drv 0 olistep_swdrive

* GATED SUPPLY
xheader pd vddag vddagk vdda_hdr 0 olistep_header

* BIAS, ARRAY AND LOADS
xbias iref pd vbn vbc vdda_bias 0 olistep_bias
xarray outp outn swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18 swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18 vbn vbc 0 olistep_array
xload outp outn vdda_array 0 olistep_load
rterm_p outp vdda_array 50
rterm_n outn vdda_array 50
cpad_p outp 0 0.5p
cpad_n outn 0 0.5p

.control
set num_threads=1
save i(vddbias) i(vddarray) i(vddhdr) i(vdddrv) i(vddret) i(vddclk) v(vbn) v(vbc) v(swp0) v(swn0) v(ck) v(vddag) v(vddagk)
tran 200p 40n
meas tran i_bias avg i(vddbias) from=10n to=40n
meas tran i_array avg i(vddarray) from=10n to=40n
meas tran i_header avg i(vddhdr) from=10n to=40n
meas tran i_drivers avg i(vdddrv) from=10n to=40n
meas tran i_retimers avg i(vddret) from=10n to=40n
meas tran i_clkbuf avg i(vddclk) from=10n to=40n
meas tran vbn_max max v(vbn) from=10n to=40n
meas tran swp_max max v(swp0) from=10n to=40n
meas tran swn_min min v(swn0) from=10n to=40n
meas tran ck_max max v(ck) from=10n to=40n
meas tran vddag_avg avg v(vddag) from=10n to=40n
meas tran vddagk_avg avg v(vddagk) from=10n to=40n
let bias_ua = -i_bias*1e6
let array_ua = -i_array*1e6
let header_ua = -i_header*1e6
let drivers_ua = -i_drivers*1e6
let retimers_ua = -i_retimers*1e6
let clkbuf_ua = -i_clkbuf*1e6
let total_ua = bias_ua + array_ua + header_ua
print bias_ua array_ua header_ua drivers_ua retimers_ua clkbuf_ua total_ua vddag_avg vddagk_avg
.endc
.end
