Olistep switch-gate crossings of a thermometer line and the four binary lines in the full-scale steps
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
* REFERENCE SWITCHES FOR VGS(I) AND VGS(I/2)
* bench copies of the unit switch with their gates on the core's VDDAG, as in benches/blocks/drive_path.sp
bgate gate_ref 0 v=v(xdut.vddag)
vdrain drain_ref 0 {vdd-0.2}
xmr1 drain_ref gate_ref rs1 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u
ir1 rs1 0 31.4u
xmr2 drain_ref gate_ref rs2 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u
ir2 rs2 0 15.7u

* HIGHER GATE OF EACH LINE
bhigh0 high0 0 v=max(v(xdut.xsteer.xsource.swp0),v(xdut.xsteer.xsource.swn0))
bhigh15 high15 0 v=max(v(xdut.xsteer.xsource.swp15),v(xdut.xsteer.xsource.swn15))
bhigh16 high16 0 v=max(v(xdut.xsteer.xsource.swp16),v(xdut.xsteer.xsource.swn16))
bhigh17 high17 0 v=max(v(xdut.xsteer.xsource.swp17),v(xdut.xsteer.xsource.swn17))
bhigh18 high18 0 v=max(v(xdut.xsteer.xsource.swp18),v(xdut.xsteer.xsource.swn18))
.options klu method=gear reltol=1e-4 trtol=20
.control
set num_threads=1
save v(outp) v(outn) v(clk) v(xdut.ck) v(xdut.xsteer.xsource.vbn) v(xdut.vddag) v(xdut.vddagk)
+ v(xdut.xsteer.xsource.xarray.xu_1_1_cs) v(xdut.xsteer.xsource.xarray.xu_2_1_cs) v(xdut.xsteer.xsource.xarray.xu_1_2_cs) v(xdut.xsteer.xsource.xarray.xu_1_4_cs) v(xdut.xsteer.xsource.xarray.xu_2_3_cs) v(xdut.xsteer.xsource.xarray.xu_2_4_cs) v(xdut.xsteer.xsource.xarray.xu_1_3_cs)
+ v(xdut.xsteer.xsource.xarray.xu_1_6_cs) v(xdut.xsteer.xsource.xarray.xu_2_5_cs) v(xdut.xsteer.xsource.xarray.xu_2_6_cs) v(xdut.xsteer.xsource.xarray.xu_1_5_cs) v(xdut.xsteer.xsource.xarray.xu_1_7_cs) v(xdut.xsteer.xsource.xarray.xu_2_8_cs) v(xdut.xsteer.xsource.xarray.xu_2_7_cs)
+ v(xdut.xsteer.xsource.xarray.xu_1_8_cs) v(xdut.xsteer.xsource.xarray.xu_9_8_cs) v(xdut.xsteer.xsource.xarray.xu_8_8_cs) v(xdut.xsteer.xsource.xarray.xu_2_2_cs) v(xdut.xsteer.xsource.xarray.xu_3_3_cs)
+ v(xdut.xsteer.xsource.swp0) v(xdut.xsteer.xsource.swn0) v(xdut.xsteer.xsource.swp15) v(xdut.xsteer.xsource.swn15) v(xdut.xsteer.xsource.swp16) v(xdut.xsteer.xsource.swn16) v(xdut.xsteer.xsource.swp17) v(xdut.xsteer.xsource.swn17) v(xdut.xsteer.xsource.swp18) v(xdut.xsteer.xsource.swn18)
+ v(high0) v(high15) v(high16) v(high17) v(high18) v(gate_ref) v(rs1) v(rs2) v(vdda)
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

* CROSSINGS
* THERM0 and BIN0 to BIN3, each from the capture edge at the CLK pin; the crossing level is the
* lowest point of the line's higher gate, judged against V_CS + Vgs(I/2) of the reference switches
let vd = v(vdda)[length(v(vdda)) - 1]
let half = vd / 2
meas tran edge_rise when v(clk)=$&half fall=1 td=3.75n
meas tran edge_fall when v(clk)=$&half fall=1 td=8.75n
let before_rise = edge_rise - 0.1n
let before_fall = edge_fall - 0.1n
let end_rise = edge_rise + 1.5n
let end_fall = edge_fall + 1.5n
let reference = v(gate_ref) + v(rs1) - v(rs2)
meas tran ref_rise find reference at=$&before_rise
meas tran ref_fall find reference at=$&before_fall
meas tran vddag_rise find v(gate_ref) at=$&before_rise
meas tran vddag_fall find v(gate_ref) at=$&before_fall
let gate_half_rise = vddag_rise / 2
let gate_half_fall = vddag_fall / 2
meas tran x0_rise when v(xdut.xsteer.xsource.swp0)=v(xdut.xsteer.xsource.swn0) cross=1 td=$&edge_rise
meas tran x0_fall when v(xdut.xsteer.xsource.swp0)=v(xdut.xsteer.xsource.swn0) cross=1 td=$&edge_fall
meas tran low0_rise min v(high0) from=$&edge_rise to=$&end_rise
meas tran low0_fall min v(high0) from=$&edge_fall to=$&end_fall
meas tran up0_rise when v(xdut.xsteer.xsource.swp0)=$&gate_half_rise rise=1 td=$&edge_rise
meas tran down0_rise when v(xdut.xsteer.xsource.swn0)=$&gate_half_rise fall=1 td=$&edge_rise
meas tran up0_fall when v(xdut.xsteer.xsource.swn0)=$&gate_half_fall rise=1 td=$&edge_fall
meas tran down0_fall when v(xdut.xsteer.xsource.swp0)=$&gate_half_fall fall=1 td=$&edge_fall
meas tran x15_rise when v(xdut.xsteer.xsource.swp15)=v(xdut.xsteer.xsource.swn15) cross=1 td=$&edge_rise
meas tran x15_fall when v(xdut.xsteer.xsource.swp15)=v(xdut.xsteer.xsource.swn15) cross=1 td=$&edge_fall
meas tran low15_rise min v(high15) from=$&edge_rise to=$&end_rise
meas tran low15_fall min v(high15) from=$&edge_fall to=$&end_fall
meas tran up15_rise when v(xdut.xsteer.xsource.swp15)=$&gate_half_rise rise=1 td=$&edge_rise
meas tran down15_rise when v(xdut.xsteer.xsource.swn15)=$&gate_half_rise fall=1 td=$&edge_rise
meas tran up15_fall when v(xdut.xsteer.xsource.swn15)=$&gate_half_fall rise=1 td=$&edge_fall
meas tran down15_fall when v(xdut.xsteer.xsource.swp15)=$&gate_half_fall fall=1 td=$&edge_fall
meas tran x16_rise when v(xdut.xsteer.xsource.swp16)=v(xdut.xsteer.xsource.swn16) cross=1 td=$&edge_rise
meas tran x16_fall when v(xdut.xsteer.xsource.swp16)=v(xdut.xsteer.xsource.swn16) cross=1 td=$&edge_fall
meas tran low16_rise min v(high16) from=$&edge_rise to=$&end_rise
meas tran low16_fall min v(high16) from=$&edge_fall to=$&end_fall
meas tran up16_rise when v(xdut.xsteer.xsource.swp16)=$&gate_half_rise rise=1 td=$&edge_rise
meas tran down16_rise when v(xdut.xsteer.xsource.swn16)=$&gate_half_rise fall=1 td=$&edge_rise
meas tran up16_fall when v(xdut.xsteer.xsource.swn16)=$&gate_half_fall rise=1 td=$&edge_fall
meas tran down16_fall when v(xdut.xsteer.xsource.swp16)=$&gate_half_fall fall=1 td=$&edge_fall
meas tran x17_rise when v(xdut.xsteer.xsource.swp17)=v(xdut.xsteer.xsource.swn17) cross=1 td=$&edge_rise
meas tran x17_fall when v(xdut.xsteer.xsource.swp17)=v(xdut.xsteer.xsource.swn17) cross=1 td=$&edge_fall
meas tran low17_rise min v(high17) from=$&edge_rise to=$&end_rise
meas tran low17_fall min v(high17) from=$&edge_fall to=$&end_fall
meas tran up17_rise when v(xdut.xsteer.xsource.swp17)=$&gate_half_rise rise=1 td=$&edge_rise
meas tran down17_rise when v(xdut.xsteer.xsource.swn17)=$&gate_half_rise fall=1 td=$&edge_rise
meas tran up17_fall when v(xdut.xsteer.xsource.swn17)=$&gate_half_fall rise=1 td=$&edge_fall
meas tran down17_fall when v(xdut.xsteer.xsource.swp17)=$&gate_half_fall fall=1 td=$&edge_fall
meas tran x18_rise when v(xdut.xsteer.xsource.swp18)=v(xdut.xsteer.xsource.swn18) cross=1 td=$&edge_rise
meas tran x18_fall when v(xdut.xsteer.xsource.swp18)=v(xdut.xsteer.xsource.swn18) cross=1 td=$&edge_fall
meas tran low18_rise min v(high18) from=$&edge_rise to=$&end_rise
meas tran low18_fall min v(high18) from=$&edge_fall to=$&end_fall
meas tran up18_rise when v(xdut.xsteer.xsource.swp18)=$&gate_half_rise rise=1 td=$&edge_rise
meas tran down18_rise when v(xdut.xsteer.xsource.swn18)=$&gate_half_rise fall=1 td=$&edge_rise
meas tran up18_fall when v(xdut.xsteer.xsource.swn18)=$&gate_half_fall rise=1 td=$&edge_fall
meas tran down18_fall when v(xdut.xsteer.xsource.swp18)=$&gate_half_fall fall=1 td=$&edge_fall

* REPORT
* in ps from the capture edge and mV; skew is each binary line's crossing less THERM0's
let vref_rise_mv = ref_rise * 1e3
let vref_fall_mv = ref_fall * 1e3
let cross0_rise_ps = (x0_rise - edge_rise) * 1e12
let cross0_fall_ps = (x0_fall - edge_fall) * 1e12
let level0_rise_mv = low0_rise * 1e3
let level0_fall_mv = low0_fall * 1e3
let margin0_rise_mv = (low0_rise - ref_rise) * 1e3
let margin0_fall_mv = (low0_fall - ref_fall) * 1e3
let gate_up0_rise_ps = (up0_rise - edge_rise) * 1e12
let gate_down0_rise_ps = (down0_rise - edge_rise) * 1e12
let gate_up0_fall_ps = (up0_fall - edge_fall) * 1e12
let gate_down0_fall_ps = (down0_fall - edge_fall) * 1e12
let cross15_rise_ps = (x15_rise - edge_rise) * 1e12
let cross15_fall_ps = (x15_fall - edge_fall) * 1e12
let level15_rise_mv = low15_rise * 1e3
let level15_fall_mv = low15_fall * 1e3
let margin15_rise_mv = (low15_rise - ref_rise) * 1e3
let margin15_fall_mv = (low15_fall - ref_fall) * 1e3
let gate_up15_rise_ps = (up15_rise - edge_rise) * 1e12
let gate_down15_rise_ps = (down15_rise - edge_rise) * 1e12
let gate_up15_fall_ps = (up15_fall - edge_fall) * 1e12
let gate_down15_fall_ps = (down15_fall - edge_fall) * 1e12
let skew15_rise_ps = cross15_rise_ps - cross0_rise_ps
let skew15_fall_ps = cross15_fall_ps - cross0_fall_ps
let cross16_rise_ps = (x16_rise - edge_rise) * 1e12
let cross16_fall_ps = (x16_fall - edge_fall) * 1e12
let level16_rise_mv = low16_rise * 1e3
let level16_fall_mv = low16_fall * 1e3
let margin16_rise_mv = (low16_rise - ref_rise) * 1e3
let margin16_fall_mv = (low16_fall - ref_fall) * 1e3
let gate_up16_rise_ps = (up16_rise - edge_rise) * 1e12
let gate_down16_rise_ps = (down16_rise - edge_rise) * 1e12
let gate_up16_fall_ps = (up16_fall - edge_fall) * 1e12
let gate_down16_fall_ps = (down16_fall - edge_fall) * 1e12
let skew16_rise_ps = cross16_rise_ps - cross0_rise_ps
let skew16_fall_ps = cross16_fall_ps - cross0_fall_ps
let cross17_rise_ps = (x17_rise - edge_rise) * 1e12
let cross17_fall_ps = (x17_fall - edge_fall) * 1e12
let level17_rise_mv = low17_rise * 1e3
let level17_fall_mv = low17_fall * 1e3
let margin17_rise_mv = (low17_rise - ref_rise) * 1e3
let margin17_fall_mv = (low17_fall - ref_fall) * 1e3
let gate_up17_rise_ps = (up17_rise - edge_rise) * 1e12
let gate_down17_rise_ps = (down17_rise - edge_rise) * 1e12
let gate_up17_fall_ps = (up17_fall - edge_fall) * 1e12
let gate_down17_fall_ps = (down17_fall - edge_fall) * 1e12
let skew17_rise_ps = cross17_rise_ps - cross0_rise_ps
let skew17_fall_ps = cross17_fall_ps - cross0_fall_ps
let cross18_rise_ps = (x18_rise - edge_rise) * 1e12
let cross18_fall_ps = (x18_fall - edge_fall) * 1e12
let level18_rise_mv = low18_rise * 1e3
let level18_fall_mv = low18_fall * 1e3
let margin18_rise_mv = (low18_rise - ref_rise) * 1e3
let margin18_fall_mv = (low18_fall - ref_fall) * 1e3
let gate_up18_rise_ps = (up18_rise - edge_rise) * 1e12
let gate_down18_rise_ps = (down18_rise - edge_rise) * 1e12
let gate_up18_fall_ps = (up18_fall - edge_fall) * 1e12
let gate_down18_fall_ps = (down18_fall - edge_fall) * 1e12
let skew18_rise_ps = cross18_rise_ps - cross0_rise_ps
let skew18_fall_ps = cross18_fall_ps - cross0_fall_ps
print vref_rise_mv vref_fall_mv
print cross0_rise_ps cross0_fall_ps level0_rise_mv level0_fall_mv margin0_rise_mv margin0_fall_mv gate_up0_rise_ps gate_down0_rise_ps gate_up0_fall_ps gate_down0_fall_ps
print cross15_rise_ps cross15_fall_ps level15_rise_mv level15_fall_mv margin15_rise_mv margin15_fall_mv gate_up15_rise_ps gate_down15_rise_ps gate_up15_fall_ps gate_down15_fall_ps skew15_rise_ps skew15_fall_ps
print cross16_rise_ps cross16_fall_ps level16_rise_mv level16_fall_mv margin16_rise_mv margin16_fall_mv gate_up16_rise_ps gate_down16_rise_ps gate_up16_fall_ps gate_down16_fall_ps skew16_rise_ps skew16_fall_ps
print cross17_rise_ps cross17_fall_ps level17_rise_mv level17_fall_mv margin17_rise_mv margin17_fall_mv gate_up17_rise_ps gate_down17_rise_ps gate_up17_fall_ps gate_down17_fall_ps skew17_rise_ps skew17_fall_ps
print cross18_rise_ps cross18_fall_ps level18_rise_mv level18_fall_mv margin18_rise_mv margin18_fall_mv gate_up18_rise_ps gate_down18_rise_ps gate_up18_fall_ps gate_down18_fall_ps skew18_rise_ps skew18_fall_ps
.endc
.end
