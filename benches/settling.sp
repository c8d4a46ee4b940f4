Olistep full-scale settling of olistep_core, both directions
.include spice/olistep_array.spice
.include spice/olistep_source.spice
.include spice/olistep_steer.spice
.include spice/olistep_core.spice
.include benches/include/supplies.inc
.include benches/include/clock.inc
.include benches/include/outputs.inc

* RETIMER INPUTS
* every line rises with the CLK edge at 3.75 ns and falls with the one at 8.75 ns
vstep step_src 0 pwl(0 0 3.75n 0 3.80n {vdd} 8.75n {vdd} 8.80n 0)
xtbuf0 t0 step_src vbench 0 sg13g2_buf_1
xtbuf1 t1 step_src vbench 0 sg13g2_buf_1
xtbuf2 t2 step_src vbench 0 sg13g2_buf_1
xtbuf3 t3 step_src vbench 0 sg13g2_buf_1
xtbuf4 t4 step_src vbench 0 sg13g2_buf_1
xtbuf5 t5 step_src vbench 0 sg13g2_buf_1
xtbuf6 t6 step_src vbench 0 sg13g2_buf_1
xtbuf7 t7 step_src vbench 0 sg13g2_buf_1
xtbuf8 t8 step_src vbench 0 sg13g2_buf_1
xtbuf9 t9 step_src vbench 0 sg13g2_buf_1
xtbuf10 t10 step_src vbench 0 sg13g2_buf_1
xtbuf11 t11 step_src vbench 0 sg13g2_buf_1
xtbuf12 t12 step_src vbench 0 sg13g2_buf_1
xtbuf13 t13 step_src vbench 0 sg13g2_buf_1
xtbuf14 t14 step_src vbench 0 sg13g2_buf_1
xtbuf15 t15 step_src vbench 0 sg13g2_buf_1
xtbuf16 t16 step_src vbench 0 sg13g2_buf_1
xtbuf17 t17 step_src vbench 0 sg13g2_buf_1
xtbuf18 t18 step_src vbench 0 sg13g2_buf_1

vpd pd_src 0 dc 0
xpd pd pd_src vbench 0 sg13g2_buf_1

xdut outp outn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 clk pd iref vdda 0 olistep_core

* START AT CODE 0
* The operating point holds every retimer's master latch and sense node at code 0. Left free, the
* latches settled at mid-rail at ff_hot and drew about 14 mA from VDDAG, which then recovered through
* the header for tens of nanoseconds, into the steps.
.ic v(xdut.xretime0.mb)=0 v(xdut.xretime0.s)=0
.ic v(xdut.xretime1.mb)=0 v(xdut.xretime1.s)=0
.ic v(xdut.xretime2.mb)=0 v(xdut.xretime2.s)=0
.ic v(xdut.xretime3.mb)=0 v(xdut.xretime3.s)=0
.ic v(xdut.xretime4.mb)=0 v(xdut.xretime4.s)=0
.ic v(xdut.xretime5.mb)=0 v(xdut.xretime5.s)=0
.ic v(xdut.xretime6.mb)=0 v(xdut.xretime6.s)=0
.ic v(xdut.xretime7.mb)=0 v(xdut.xretime7.s)=0
.ic v(xdut.xretime8.mb)=0 v(xdut.xretime8.s)=0
.ic v(xdut.xretime9.mb)=0 v(xdut.xretime9.s)=0
.ic v(xdut.xretime10.mb)=0 v(xdut.xretime10.s)=0
.ic v(xdut.xretime11.mb)=0 v(xdut.xretime11.s)=0
.ic v(xdut.xretime12.mb)=0 v(xdut.xretime12.s)=0
.ic v(xdut.xretime13.mb)=0 v(xdut.xretime13.s)=0
.ic v(xdut.xretime14.mb)=0 v(xdut.xretime14.s)=0
.ic v(xdut.xretime15.mb)=0 v(xdut.xretime15.s)=0
.ic v(xdut.xretime16.mb)=0 v(xdut.xretime16.s)=0
.ic v(xdut.xretime17.mb)=0 v(xdut.xretime17.s)=0
.ic v(xdut.xretime18.mb)=0 v(xdut.xretime18.s)=0

* trtol loosens only the step-size control. Newton keeps reltol 1e-4, because at 1e-3 both settling times
* moved by 0.04 ns.
.options klu method=gear reltol=1e-4 trtol=20
.control
set num_threads=1
save v(outp) v(outn) v(clk) v(xdut.ck) v(xdut.xsteer.xsource.vbn) v(xdut.vddag) v(xdut.vddagk)
+ v(xdut.xsteer.xsource.xarray.xu_1_1_cs) v(xdut.xsteer.xsource.xarray.xu_2_1_cs) v(xdut.xsteer.xsource.xarray.xu_1_2_cs) v(xdut.xsteer.xsource.xarray.xu_1_4_cs) v(xdut.xsteer.xsource.xarray.xu_2_3_cs) v(xdut.xsteer.xsource.xarray.xu_2_4_cs) v(xdut.xsteer.xsource.xarray.xu_1_3_cs)
+ v(xdut.xsteer.xsource.xarray.xu_1_6_cs) v(xdut.xsteer.xsource.xarray.xu_2_5_cs) v(xdut.xsteer.xsource.xarray.xu_2_6_cs) v(xdut.xsteer.xsource.xarray.xu_1_5_cs) v(xdut.xsteer.xsource.xarray.xu_1_7_cs) v(xdut.xsteer.xsource.xarray.xu_2_8_cs) v(xdut.xsteer.xsource.xarray.xu_2_7_cs)
+ v(xdut.xsteer.xsource.xarray.xu_1_8_cs) v(xdut.xsteer.xsource.xarray.xu_9_8_cs) v(xdut.xsteer.xsource.xarray.xu_8_8_cs) v(xdut.xsteer.xsource.xarray.xu_2_2_cs) v(xdut.xsteer.xsource.xarray.xu_3_3_cs)
tran 100p 15n
let vdiff = v(outp) - v(outn)
wrdata settling.dat vdiff v(clk)

* VBN AND THE COMMON-SOURCE NODES
* one unit of each driver, thermometer 0 to 14 then BIN0 to BIN3
wrdata settling_bias.dat v(xdut.xsteer.xsource.vbn)
+ v(xdut.xsteer.xsource.xarray.xu_1_1_cs) v(xdut.xsteer.xsource.xarray.xu_2_1_cs) v(xdut.xsteer.xsource.xarray.xu_1_2_cs) v(xdut.xsteer.xsource.xarray.xu_1_4_cs) v(xdut.xsteer.xsource.xarray.xu_2_3_cs) v(xdut.xsteer.xsource.xarray.xu_2_4_cs) v(xdut.xsteer.xsource.xarray.xu_1_3_cs)
+ v(xdut.xsteer.xsource.xarray.xu_1_6_cs) v(xdut.xsteer.xsource.xarray.xu_2_5_cs) v(xdut.xsteer.xsource.xarray.xu_2_6_cs) v(xdut.xsteer.xsource.xarray.xu_1_5_cs) v(xdut.xsteer.xsource.xarray.xu_1_7_cs) v(xdut.xsteer.xsource.xarray.xu_2_8_cs) v(xdut.xsteer.xsource.xarray.xu_2_7_cs)
+ v(xdut.xsteer.xsource.xarray.xu_1_8_cs) v(xdut.xsteer.xsource.xarray.xu_9_8_cs) v(xdut.xsteer.xsource.xarray.xu_8_8_cs) v(xdut.xsteer.xsource.xarray.xu_2_2_cs) v(xdut.xsteer.xsource.xarray.xu_3_3_cs)

* GATED SUPPLIES
wrdata settling_supply.dat v(xdut.vddag) v(xdut.vddagk)

* CLOCK AT THE RETIMERS
wrdata settling_clock.dat v(clk) v(xdut.ck)
.endc
.end
