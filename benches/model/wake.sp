Olistep model bench, olistep_steer released from power-down at mid-scale
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.include spice/olistep_source.spice
.include spice/olistep_steer.spice
.include benches/include/supplies.inc
.include benches/include/outputs.inc

* MID-SCALE CODE
* code 128: thermometer segments 0 to 7 on, the rest and the binary segments off
vhigh high_src 0 dc {vdd}
vlow low_src 0 dc 0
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
xbuf8 d8 low_src vbench 0 sg13g2_buf_1
xbufb8 db8 high_src vbench 0 sg13g2_buf_1
xbuf9 d9 low_src vbench 0 sg13g2_buf_1
xbufb9 db9 high_src vbench 0 sg13g2_buf_1
xbuf10 d10 low_src vbench 0 sg13g2_buf_1
xbufb10 db10 high_src vbench 0 sg13g2_buf_1
xbuf11 d11 low_src vbench 0 sg13g2_buf_1
xbufb11 db11 high_src vbench 0 sg13g2_buf_1
xbuf12 d12 low_src vbench 0 sg13g2_buf_1
xbufb12 db12 high_src vbench 0 sg13g2_buf_1
xbuf13 d13 low_src vbench 0 sg13g2_buf_1
xbufb13 db13 high_src vbench 0 sg13g2_buf_1
xbuf14 d14 low_src vbench 0 sg13g2_buf_1
xbufb14 db14 high_src vbench 0 sg13g2_buf_1
xbuf15 d15 low_src vbench 0 sg13g2_buf_1
xbufb15 db15 high_src vbench 0 sg13g2_buf_1
xbuf16 d16 low_src vbench 0 sg13g2_buf_1
xbufb16 db16 high_src vbench 0 sg13g2_buf_1
xbuf17 d17 low_src vbench 0 sg13g2_buf_1
xbufb17 db17 high_src vbench 0 sg13g2_buf_1
xbuf18 d18 low_src vbench 0 sg13g2_buf_1
xbufb18 db18 high_src vbench 0 sg13g2_buf_1

* POWER-DOWN
* PD is high through the operating point, so VBN and VBC start at VSS; it falls at 5 ns
vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
xpd pd pd_src vbench 0 sg13g2_buf_1

xdut outp outn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 db16 db17 db18 iref pd vddag vddagk vdda 0 olistep_steer

* the wake deck's looser step control; nothing switches after the bias has settled
.options klu method=gear reltol=1e-3 trtol=60

.control
set num_threads=1
save v(outp) v(outn) v(pd)
tran 200p 105n
wrdata wake.dat v(outp) v(outn) v(pd)
.endc
.end
