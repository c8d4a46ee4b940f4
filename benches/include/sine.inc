* CODES
.include build/stimulus/sine_codes.inc
xdbuf0 d0 code0_src vbench 0 sg13g2_buf_1
xdbuf1 d1 code1_src vbench 0 sg13g2_buf_1
xdbuf2 d2 code2_src vbench 0 sg13g2_buf_1
xdbuf3 d3 code3_src vbench 0 sg13g2_buf_1
xdbuf4 d4 code4_src vbench 0 sg13g2_buf_1
xdbuf5 d5 code5_src vbench 0 sg13g2_buf_1
xdbuf6 d6 code6_src vbench 0 sg13g2_buf_1
xdbuf7 d7 code7_src vbench 0 sg13g2_buf_1

* RESET
* RST_N is released at 5 ns, between clock edges
vrst rst_src 0 pwl(0 0 5n 0 5.05n {vdd})
xrst rst_n rst_src vbench 0 sg13g2_buf_1

vpd pd_src 0 dc 0
xpd pd pd_src vbench 0 sg13g2_buf_1
