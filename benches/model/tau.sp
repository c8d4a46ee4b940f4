Olistep model bench, full-scale steps of olistep_steer for the settling time constant
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.include spice/olistep_source.spice
.include spice/olistep_steer.spice
.include benches/include/supplies.inc
.include benches/include/outputs.inc

* DRIVER INPUTS
* every D rises at 1 ns and falls at 6 ns, every DB the other way, each through its own kit buffer
vstep step_src 0 pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0)
vstepb stepb_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 6n 0 6.05n {vdd})
xbuf0 d0 step_src vbench 0 sg13g2_buf_1
xbufb0 db0 stepb_src vbench 0 sg13g2_buf_1
xbuf1 d1 step_src vbench 0 sg13g2_buf_1
xbufb1 db1 stepb_src vbench 0 sg13g2_buf_1
xbuf2 d2 step_src vbench 0 sg13g2_buf_1
xbufb2 db2 stepb_src vbench 0 sg13g2_buf_1
xbuf3 d3 step_src vbench 0 sg13g2_buf_1
xbufb3 db3 stepb_src vbench 0 sg13g2_buf_1
xbuf4 d4 step_src vbench 0 sg13g2_buf_1
xbufb4 db4 stepb_src vbench 0 sg13g2_buf_1
xbuf5 d5 step_src vbench 0 sg13g2_buf_1
xbufb5 db5 stepb_src vbench 0 sg13g2_buf_1
xbuf6 d6 step_src vbench 0 sg13g2_buf_1
xbufb6 db6 stepb_src vbench 0 sg13g2_buf_1
xbuf7 d7 step_src vbench 0 sg13g2_buf_1
xbufb7 db7 stepb_src vbench 0 sg13g2_buf_1
xbuf8 d8 step_src vbench 0 sg13g2_buf_1
xbufb8 db8 stepb_src vbench 0 sg13g2_buf_1
xbuf9 d9 step_src vbench 0 sg13g2_buf_1
xbufb9 db9 stepb_src vbench 0 sg13g2_buf_1
xbuf10 d10 step_src vbench 0 sg13g2_buf_1
xbufb10 db10 stepb_src vbench 0 sg13g2_buf_1
xbuf11 d11 step_src vbench 0 sg13g2_buf_1
xbufb11 db11 stepb_src vbench 0 sg13g2_buf_1
xbuf12 d12 step_src vbench 0 sg13g2_buf_1
xbufb12 db12 stepb_src vbench 0 sg13g2_buf_1
xbuf13 d13 step_src vbench 0 sg13g2_buf_1
xbufb13 db13 stepb_src vbench 0 sg13g2_buf_1
xbuf14 d14 step_src vbench 0 sg13g2_buf_1
xbufb14 db14 stepb_src vbench 0 sg13g2_buf_1
xbuf15 d15 step_src vbench 0 sg13g2_buf_1
xbufb15 db15 stepb_src vbench 0 sg13g2_buf_1
xbuf16 d16 step_src vbench 0 sg13g2_buf_1
xbufb16 db16 stepb_src vbench 0 sg13g2_buf_1
xbuf17 d17 step_src vbench 0 sg13g2_buf_1
xbufb17 db17 stepb_src vbench 0 sg13g2_buf_1
xbuf18 d18 step_src vbench 0 sg13g2_buf_1
xbufb18 db18 stepb_src vbench 0 sg13g2_buf_1

vpd pd_src 0 dc 0
xpd pd pd_src vbench 0 sg13g2_buf_1

xdut outp outn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 db16 db17 db18 iref pd vddag vddagk vdda 0 olistep_steer

* the settling bench's step control, with reltol 1e-4 because settling moves at 1e-3
.options klu method=gear reltol=1e-4 trtol=20

.control
set num_threads=1
save v(outp) v(outn)
tran 20p 11n
wrdata tau.dat v(outp) v(outn)
.endc
.end
