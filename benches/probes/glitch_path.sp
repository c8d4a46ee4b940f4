Olistep glitch path probe: charge of the switch array on OUTP and OUTN beyond its channel currents
.include build/netlist/olistep_array.spice
.include build/netlist/olistep_bias.spice
.include build/netlist/olistep_swdrive.spice
.include build/netlist/olistep_retimer.spice
.include build/netlist/olistep_clkbuf.spice
.include build/netlist/olistep_header.spice
.include build/netlist/olistep_load.spice
.include spice/olistep_source.spice
.include sg13g2_stdcell.spice
.include benches/include/supplies.inc
.include benches/include/clock.inc
.include benches/include/outputs.inc

* RETIMER INPUTS
* the settling bench's steps: up with the CLK edge at 3.75 ns, down with the one at 8.75 ns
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

* CORE
* olistep_core opened up so that the array's outputs pass through ammeters ahead of the load
xclock clk pd ck vddagk 0 olistep_clkbuf
xretime0 t0 ck pd q0 qb0 vddag 0 olistep_retimer
xretime1 t1 ck pd q1 qb1 vddag 0 olistep_retimer
xretime2 t2 ck pd q2 qb2 vddag 0 olistep_retimer
xretime3 t3 ck pd q3 qb3 vddag 0 olistep_retimer
xretime4 t4 ck pd q4 qb4 vddag 0 olistep_retimer
xretime5 t5 ck pd q5 qb5 vddag 0 olistep_retimer
xretime6 t6 ck pd q6 qb6 vddag 0 olistep_retimer
xretime7 t7 ck pd q7 qb7 vddag 0 olistep_retimer
xretime8 t8 ck pd q8 qb8 vddag 0 olistep_retimer
xretime9 t9 ck pd q9 qb9 vddag 0 olistep_retimer
xretime10 t10 ck pd q10 qb10 vddag 0 olistep_retimer
xretime11 t11 ck pd q11 qb11 vddag 0 olistep_retimer
xretime12 t12 ck pd q12 qb12 vddag 0 olistep_retimer
xretime13 t13 ck pd q13 qb13 vddag 0 olistep_retimer
xretime14 t14 ck pd q14 qb14 vddag 0 olistep_retimer
xretime15 t15 ck pd q15 qb15 vddag 0 olistep_retimer
xretime16 t16 ck pd q16 qb16 vddag 0 olistep_retimer
xretime17 t17 ck pd q17 qb17 vddag 0 olistep_retimer
xretime18 t18 ck pd q18 qb18 vddag 0 olistep_retimer
xsource array_p array_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18 iref pd vddag vddagk vdda 0 olistep_source
vap outp array_p 0
van outn array_n 0
xload outp outn vdda 0 olistep_load

.options klu method=gear reltol=1e-4 trtol=20
.control
set num_threads=1
save v(outp) v(outn) v(clk) v(vdda) i(vap) i(van) v(xsource.swp0) v(xsource.swn0)
+ @n.xsource.xarray.xu_1_1.xmsp.nsg13_lv_nmos[cgdol]
+ @n.xsource.xarray.xu_1_1.xmsp.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_1_1.xmsn.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_2_1.xmsp.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_2_1.xmsn.nsg13_lv_nmos[ids]
+ @n.xsource.xarray.xu_1_2.xmsp.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_1_2.xmsn.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_1_4.xmsp.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_1_4.xmsn.nsg13_lv_nmos[ids]
+ @n.xsource.xarray.xu_2_3.xmsp.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_2_3.xmsn.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_2_4.xmsp.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_2_4.xmsn.nsg13_lv_nmos[ids]
+ @n.xsource.xarray.xu_1_3.xmsp.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_1_3.xmsn.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_1_6.xmsp.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_1_6.xmsn.nsg13_lv_nmos[ids]
+ @n.xsource.xarray.xu_2_5.xmsp.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_2_5.xmsn.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_2_6.xmsp.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_2_6.xmsn.nsg13_lv_nmos[ids]
+ @n.xsource.xarray.xu_1_5.xmsp.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_1_5.xmsn.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_1_7.xmsp.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_1_7.xmsn.nsg13_lv_nmos[ids]
+ @n.xsource.xarray.xu_2_8.xmsp.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_2_8.xmsn.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_2_7.xmsp.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_2_7.xmsn.nsg13_lv_nmos[ids]
+ @n.xsource.xarray.xu_1_8.xmsp.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_1_8.xmsn.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_9_8.xmsp.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_9_8.xmsn.nsg13_lv_nmos[ids]
+ @n.xsource.xarray.xu_8_8.xmsp.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_8_8.xmsn.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_2_2.xmsp.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_2_2.xmsn.nsg13_lv_nmos[ids]
+ @n.xsource.xarray.xu_3_3.xmsp.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_3_3.xmsn.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_0_0.xmsp.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_0_0.xmsn.nsg13_lv_nmos[ids]
+ @n.xsource.xarray.xu_0_1.xmsp.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_0_1.xmsn.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_0_2.xmsp.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_0_2.xmsn.nsg13_lv_nmos[ids]
+ @n.xsource.xarray.xu_0_3.xmsp.nsg13_lv_nmos[ids] @n.xsource.xarray.xu_0_3.xmsn.nsg13_lv_nmos[ids]
tran 100p 15n

* CHANNEL CURRENTS
* one live unit a line stands for its line's live units, and one dummy (VBN and VBC on VSS) for its
* line's dummies; every unit of a line switches alike on the schematic array
let channel_p = 16*@n.xsource.xarray.xu_1_1.xmsp.nsg13_lv_nmos[ids]
let channel_p = channel_p + 16*@n.xsource.xarray.xu_2_1.xmsp.nsg13_lv_nmos[ids] + 16*@n.xsource.xarray.xu_1_2.xmsp.nsg13_lv_nmos[ids] + 16*@n.xsource.xarray.xu_1_4.xmsp.nsg13_lv_nmos[ids]
let channel_p = channel_p + 16*@n.xsource.xarray.xu_2_3.xmsp.nsg13_lv_nmos[ids] + 16*@n.xsource.xarray.xu_2_4.xmsp.nsg13_lv_nmos[ids] + 16*@n.xsource.xarray.xu_1_3.xmsp.nsg13_lv_nmos[ids]
let channel_p = channel_p + 16*@n.xsource.xarray.xu_1_6.xmsp.nsg13_lv_nmos[ids] + 16*@n.xsource.xarray.xu_2_5.xmsp.nsg13_lv_nmos[ids] + 16*@n.xsource.xarray.xu_2_6.xmsp.nsg13_lv_nmos[ids]
let channel_p = channel_p + 16*@n.xsource.xarray.xu_1_5.xmsp.nsg13_lv_nmos[ids] + 16*@n.xsource.xarray.xu_1_7.xmsp.nsg13_lv_nmos[ids] + 16*@n.xsource.xarray.xu_2_8.xmsp.nsg13_lv_nmos[ids]
let channel_p = channel_p + 16*@n.xsource.xarray.xu_2_7.xmsp.nsg13_lv_nmos[ids] + 16*@n.xsource.xarray.xu_1_8.xmsp.nsg13_lv_nmos[ids] + 1*@n.xsource.xarray.xu_9_8.xmsp.nsg13_lv_nmos[ids]
let channel_p = channel_p + 2*@n.xsource.xarray.xu_8_8.xmsp.nsg13_lv_nmos[ids] + 4*@n.xsource.xarray.xu_2_2.xmsp.nsg13_lv_nmos[ids] + 8*@n.xsource.xarray.xu_3_3.xmsp.nsg13_lv_nmos[ids]
let channel_p = channel_p + 15*@n.xsource.xarray.xu_0_0.xmsp.nsg13_lv_nmos[ids] + 14*@n.xsource.xarray.xu_0_1.xmsp.nsg13_lv_nmos[ids] + 12*@n.xsource.xarray.xu_0_2.xmsp.nsg13_lv_nmos[ids]
let channel_p = channel_p + 8*@n.xsource.xarray.xu_0_3.xmsp.nsg13_lv_nmos[ids]
let channel_n = 16*@n.xsource.xarray.xu_1_1.xmsn.nsg13_lv_nmos[ids]
let channel_n = channel_n + 16*@n.xsource.xarray.xu_2_1.xmsn.nsg13_lv_nmos[ids] + 16*@n.xsource.xarray.xu_1_2.xmsn.nsg13_lv_nmos[ids] + 16*@n.xsource.xarray.xu_1_4.xmsn.nsg13_lv_nmos[ids]
let channel_n = channel_n + 16*@n.xsource.xarray.xu_2_3.xmsn.nsg13_lv_nmos[ids] + 16*@n.xsource.xarray.xu_2_4.xmsn.nsg13_lv_nmos[ids] + 16*@n.xsource.xarray.xu_1_3.xmsn.nsg13_lv_nmos[ids]
let channel_n = channel_n + 16*@n.xsource.xarray.xu_1_6.xmsn.nsg13_lv_nmos[ids] + 16*@n.xsource.xarray.xu_2_5.xmsn.nsg13_lv_nmos[ids] + 16*@n.xsource.xarray.xu_2_6.xmsn.nsg13_lv_nmos[ids]
let channel_n = channel_n + 16*@n.xsource.xarray.xu_1_5.xmsn.nsg13_lv_nmos[ids] + 16*@n.xsource.xarray.xu_1_7.xmsn.nsg13_lv_nmos[ids] + 16*@n.xsource.xarray.xu_2_8.xmsn.nsg13_lv_nmos[ids]
let channel_n = channel_n + 16*@n.xsource.xarray.xu_2_7.xmsn.nsg13_lv_nmos[ids] + 16*@n.xsource.xarray.xu_1_8.xmsn.nsg13_lv_nmos[ids] + 1*@n.xsource.xarray.xu_9_8.xmsn.nsg13_lv_nmos[ids]
let channel_n = channel_n + 2*@n.xsource.xarray.xu_8_8.xmsn.nsg13_lv_nmos[ids] + 4*@n.xsource.xarray.xu_2_2.xmsn.nsg13_lv_nmos[ids] + 8*@n.xsource.xarray.xu_3_3.xmsn.nsg13_lv_nmos[ids]
let channel_n = channel_n + 15*@n.xsource.xarray.xu_0_0.xmsn.nsg13_lv_nmos[ids] + 14*@n.xsource.xarray.xu_0_1.xmsn.nsg13_lv_nmos[ids] + 12*@n.xsource.xarray.xu_0_2.xmsn.nsg13_lv_nmos[ids]
let channel_n = channel_n + 8*@n.xsource.xarray.xu_0_3.xmsn.nsg13_lv_nmos[ids]
* current into the array's drains that no channel carries, positive into the array
let other_p = i(vap) - channel_p
let other_n = i(van) - channel_n
let vdiff = v(outp) - v(outn)
let vd = v(vdda)[length(v(vdda)) - 1]
let half = vd / 2

* EDGES
meas tran edge_rise when v(clk)=$&half fall=1 td=3.75n
meas tran edge_fall when v(clk)=$&half fall=1 td=8.75n
let before_rise = edge_rise - 1n
let before_fall = edge_fall - 1n
let late_rise = edge_rise + 2n
let late_fall = edge_fall + 2n
meas tran swp_up when v(xsource.swp0)=$&half rise=1 td=$&edge_rise
meas tran swn_down when v(xsource.swn0)=$&half fall=1 td=$&edge_rise
meas tran swn_up when v(xsource.swn0)=$&half rise=1 td=$&edge_fall
meas tran swp_down when v(xsource.swp0)=$&half fall=1 td=$&edge_fall

* GLITCH OF EACH STEP
* the rise step takes vdiff down, so its wrong way is up; the fall step the other way round
meas tran ref_rise avg vdiff from=$&before_rise to=$&edge_rise
meas tran ref_fall avg vdiff from=$&before_fall to=$&edge_fall
let wrong_rise = vdiff - ref_rise
let wrong_fall = ref_fall - vdiff
meas tran peak_rise max wrong_rise from=$&edge_rise to=$&late_rise
meas tran at_peak_rise max_at wrong_rise from=$&edge_rise to=$&late_rise
meas tran back_rise when wrong_rise=0 fall=1 td=$&at_peak_rise
meas tran peak_fall max wrong_fall from=$&edge_fall to=$&late_fall
meas tran at_peak_fall max_at wrong_fall from=$&edge_fall to=$&late_fall
meas tran back_fall when wrong_fall=0 fall=1 td=$&at_peak_fall
let positive_rise = (wrong_rise + abs(wrong_rise)) / 2
let positive_fall = (wrong_fall + abs(wrong_fall)) / 2
meas tran area_rise integ positive_rise from=$&edge_rise to=$&back_rise
meas tran area_fall integ positive_fall from=$&edge_fall to=$&back_fall

* CHARGE
* in each glitch window and over the 2 ns after each edge
meas tran other_p_rise integ other_p from=$&edge_rise to=$&back_rise
meas tran other_n_rise integ other_n from=$&edge_rise to=$&back_rise
meas tran other_p_fall integ other_p from=$&edge_fall to=$&back_fall
meas tran other_n_fall integ other_n from=$&edge_fall to=$&back_fall
meas tran channel_p_rise integ channel_p from=$&edge_rise to=$&back_rise
meas tran channel_n_rise integ channel_n from=$&edge_rise to=$&back_rise
meas tran channel_p_fall integ channel_p from=$&edge_fall to=$&back_fall
meas tran channel_n_fall integ channel_n from=$&edge_fall to=$&back_fall
meas tran step_p_rise integ other_p from=$&edge_rise to=$&late_rise
meas tran step_n_rise integ other_n from=$&edge_rise to=$&late_rise
meas tran step_p_fall integ other_p from=$&edge_fall to=$&late_fall
meas tran step_n_fall integ other_n from=$&edge_fall to=$&late_fall
meas tran lowest_p_rise min i(vap) from=$&edge_rise to=$&back_rise
meas tran lowest_n_fall min i(van) from=$&edge_fall to=$&back_fall
meas tran tail_n avg i(van) from=$&before_rise to=$&edge_rise
meas tran tail_p avg i(vap) from=$&before_fall to=$&edge_fall
meas tran stray_p avg other_p from=$&before_fall to=$&edge_fall
meas tran stray_n avg other_n from=$&before_rise to=$&edge_rise
meas tran overlap_off find @n.xsource.xarray.xu_1_1.xmsp.nsg13_lv_nmos[cgdol] at=$&edge_rise
meas tran overlap_on find @n.xsource.xarray.xu_1_1.xmsp.nsg13_lv_nmos[cgdol] at=$&edge_fall

* REPORT
* in mV, pV s, ps from each capture edge, fC, mA and fF; 304 switches on each output (255 live, 49 dummies)
let glitch_rise_mv = peak_rise * 1e3
let glitch_fall_mv = peak_fall * 1e3
let area_rise_pvs = area_rise * 1e12
let area_fall_pvs = area_fall * 1e12
let peak_rise_ps = (at_peak_rise - edge_rise) * 1e12
let back_rise_ps = (back_rise - edge_rise) * 1e12
let peak_fall_ps = (at_peak_fall - edge_fall) * 1e12
let back_fall_ps = (back_fall - edge_fall) * 1e12
let swp_up_ps = (swp_up - edge_rise) * 1e12
let swn_down_ps = (swn_down - edge_rise) * 1e12
let swn_up_ps = (swn_up - edge_fall) * 1e12
let swp_down_ps = (swp_down - edge_fall) * 1e12
let other_p_rise_fc = other_p_rise * 1e15
let other_n_rise_fc = other_n_rise * 1e15
let other_p_fall_fc = other_p_fall * 1e15
let other_n_fall_fc = other_n_fall * 1e15
let channel_p_rise_fc = channel_p_rise * 1e15
let channel_n_rise_fc = channel_n_rise * 1e15
let channel_p_fall_fc = channel_p_fall * 1e15
let channel_n_fall_fc = channel_n_fall * 1e15
let tail_rise_fc = tail_n * (back_rise - edge_rise) * 1e15
let tail_fall_fc = tail_p * (back_fall - edge_fall) * 1e15
let step_p_rise_fc = step_p_rise * 1e15
let step_n_rise_fc = step_n_rise * 1e15
let step_p_fall_fc = step_p_fall * 1e15
let step_n_fall_fc = step_n_fall * 1e15
let switch_rise_fc = -other_p_rise_fc / 304
let switch_fall_fc = -other_n_fall_fc / 304
let lowest_p_rise_ma = lowest_p_rise * 1e3
let lowest_n_fall_ma = lowest_n_fall * 1e3
let overlap_off_ff = overlap_off * 1e15
let overlap_on_ff = overlap_on * 1e15
print glitch_rise_mv area_rise_pvs peak_rise_ps back_rise_ps swp_up_ps swn_down_ps
print glitch_fall_mv area_fall_pvs peak_fall_ps back_fall_ps swn_up_ps swp_down_ps
print other_p_rise_fc other_n_rise_fc channel_p_rise_fc channel_n_rise_fc tail_rise_fc switch_rise_fc
print other_p_fall_fc other_n_fall_fc channel_p_fall_fc channel_n_fall_fc tail_fall_fc switch_fall_fc
print step_p_rise_fc step_n_rise_fc step_p_fall_fc step_n_fall_fc lowest_p_rise_ma lowest_n_fall_ma
print overlap_off_ff overlap_on_ff
wrdata glitch_path.dat vdiff i(vap) i(van) channel_p channel_n v(xsource.swp0) v(xsource.swn0)

* VERDICT
* the probe holds when the units it samples add up to the array's measured current on each side
* before the steps, so that the channel sums stand for every unit
let stray = abs(stray_p) + abs(stray_n)
if stray lt 1u
  echo "BLOCK PASS glitch_path, channel sums within $&stray A of the array's current"
else
  echo "BLOCK FAIL glitch_path, channel sums $&stray A off the array's current"
end
.endc
.end
