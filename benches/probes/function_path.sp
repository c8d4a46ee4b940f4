Olistep function path probe: the function deck with the bias lines and VDDAG saved beside the output
.include spice/olistep_array.spice
.include spice/olistep_source.spice
.include spice/olistep_steer.spice
.include spice/olistep_core.spice
.include spice/olistep_dac.spice
.include build/decoder/olistep_decoder.spice
.include benches/include/supplies.inc
.include benches/include/clock.inc
.include benches/include/outputs.inc
vddd vddd 0 {vddd}

* CODES
.include build/stimulus/function_codes.inc
xdbuf0 d0 code0_src vbench 0 sg13g2_buf_1
xdbuf1 d1 code1_src vbench 0 sg13g2_buf_1
xdbuf2 d2 code2_src vbench 0 sg13g2_buf_1
xdbuf3 d3 code3_src vbench 0 sg13g2_buf_1
xdbuf4 d4 code4_src vbench 0 sg13g2_buf_1
xdbuf5 d5 code5_src vbench 0 sg13g2_buf_1
xdbuf6 d6 code6_src vbench 0 sg13g2_buf_1
xdbuf7 d7 code7_src vbench 0 sg13g2_buf_1

* RESET
* RST_N is released at 0.5 ns, before the first rising clock edge
vrst rst_src 0 pwl(0 0 0.5n 0 0.55n {vdd})
xrst rst_n rst_src vbench 0 sg13g2_buf_1

vpd pd_src 0 dc 0
xpd pd pd_src vbench 0 sg13g2_buf_1

xdut outp outn d0 d1 d2 d3 d4 d5 d6 d7 clk rst_n pd iref vdda vddd 0 olistep_dac

* START AT CODE 0
* The operating point holds every retimer's master latch and sense node at code 0, the state that the
* reset decoder and the first code give. Left free, the retimers came up at code 255, and the first
* falling clock edge stepped the whole array 3 ns into the run.
.ic v(xdut.xcore.xretime0.mb)=0 v(xdut.xcore.xretime0.s)=0
.ic v(xdut.xcore.xretime1.mb)=0 v(xdut.xcore.xretime1.s)=0
.ic v(xdut.xcore.xretime2.mb)=0 v(xdut.xcore.xretime2.s)=0
.ic v(xdut.xcore.xretime3.mb)=0 v(xdut.xcore.xretime3.s)=0
.ic v(xdut.xcore.xretime4.mb)=0 v(xdut.xcore.xretime4.s)=0
.ic v(xdut.xcore.xretime5.mb)=0 v(xdut.xcore.xretime5.s)=0
.ic v(xdut.xcore.xretime6.mb)=0 v(xdut.xcore.xretime6.s)=0
.ic v(xdut.xcore.xretime7.mb)=0 v(xdut.xcore.xretime7.s)=0
.ic v(xdut.xcore.xretime8.mb)=0 v(xdut.xcore.xretime8.s)=0
.ic v(xdut.xcore.xretime9.mb)=0 v(xdut.xcore.xretime9.s)=0
.ic v(xdut.xcore.xretime10.mb)=0 v(xdut.xcore.xretime10.s)=0
.ic v(xdut.xcore.xretime11.mb)=0 v(xdut.xcore.xretime11.s)=0
.ic v(xdut.xcore.xretime12.mb)=0 v(xdut.xcore.xretime12.s)=0
.ic v(xdut.xcore.xretime13.mb)=0 v(xdut.xcore.xretime13.s)=0
.ic v(xdut.xcore.xretime14.mb)=0 v(xdut.xcore.xretime14.s)=0
.ic v(xdut.xcore.xretime15.mb)=0 v(xdut.xcore.xretime15.s)=0
.ic v(xdut.xcore.xretime16.mb)=0 v(xdut.xcore.xretime16.s)=0
.ic v(xdut.xcore.xretime17.mb)=0 v(xdut.xcore.xretime17.s)=0
.ic v(xdut.xcore.xretime18.mb)=0 v(xdut.xcore.xretime18.s)=0

* KLU; this deck runs no .noise. trtol loosens only the step-size control: before the header 40 took
* 2467 time points against 3904 with 20, and moved the code error by 0.002 LSB at tt
.options klu method=gear reltol=1e-3 trtol=40
.control
set num_threads=1
save v(outp) v(outn) v(xdut.xcore.xsteer.xsource.vbn) v(xdut.xcore.xsteer.xsource.vbc) v(xdut.xcore.vddag)
tran 200p 100.2n
let vdiff = v(outp) - v(outn)
wrdata function.dat vdiff
wrdata function_path.dat v(xdut.xcore.xsteer.xsource.vbn) v(xdut.xcore.xsteer.xsource.vbc) v(xdut.xcore.vddag)
.endc
.end
