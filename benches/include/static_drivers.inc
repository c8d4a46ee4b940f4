* STATIC CODE
* vcode holds the code; each driver input is its thermometer or binary bit, buffered by kit cells
vcode code 0 dc 0
bt0 t0_src 0 v = {vdd} * u(floor((v(code) + 0.5) / 16) - 0 - 0.5)
bt1 t1_src 0 v = {vdd} * u(floor((v(code) + 0.5) / 16) - 1 - 0.5)
bt2 t2_src 0 v = {vdd} * u(floor((v(code) + 0.5) / 16) - 2 - 0.5)
bt3 t3_src 0 v = {vdd} * u(floor((v(code) + 0.5) / 16) - 3 - 0.5)
bt4 t4_src 0 v = {vdd} * u(floor((v(code) + 0.5) / 16) - 4 - 0.5)
bt5 t5_src 0 v = {vdd} * u(floor((v(code) + 0.5) / 16) - 5 - 0.5)
bt6 t6_src 0 v = {vdd} * u(floor((v(code) + 0.5) / 16) - 6 - 0.5)
bt7 t7_src 0 v = {vdd} * u(floor((v(code) + 0.5) / 16) - 7 - 0.5)
bt8 t8_src 0 v = {vdd} * u(floor((v(code) + 0.5) / 16) - 8 - 0.5)
bt9 t9_src 0 v = {vdd} * u(floor((v(code) + 0.5) / 16) - 9 - 0.5)
bt10 t10_src 0 v = {vdd} * u(floor((v(code) + 0.5) / 16) - 10 - 0.5)
bt11 t11_src 0 v = {vdd} * u(floor((v(code) + 0.5) / 16) - 11 - 0.5)
bt12 t12_src 0 v = {vdd} * u(floor((v(code) + 0.5) / 16) - 12 - 0.5)
bt13 t13_src 0 v = {vdd} * u(floor((v(code) + 0.5) / 16) - 13 - 0.5)
bt14 t14_src 0 v = {vdd} * u(floor((v(code) + 0.5) / 16) - 14 - 0.5)
bb0 t15_src 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bb1 t16_src 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bb2 t17_src 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bb3 t18_src 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
xbuf0 d0 t0_src vbench 0 sg13g2_buf_1
xinv0 db0 t0_src vbench 0 sg13g2_inv_1
xbuf1 d1 t1_src vbench 0 sg13g2_buf_1
xinv1 db1 t1_src vbench 0 sg13g2_inv_1
xbuf2 d2 t2_src vbench 0 sg13g2_buf_1
xinv2 db2 t2_src vbench 0 sg13g2_inv_1
xbuf3 d3 t3_src vbench 0 sg13g2_buf_1
xinv3 db3 t3_src vbench 0 sg13g2_inv_1
xbuf4 d4 t4_src vbench 0 sg13g2_buf_1
xinv4 db4 t4_src vbench 0 sg13g2_inv_1
xbuf5 d5 t5_src vbench 0 sg13g2_buf_1
xinv5 db5 t5_src vbench 0 sg13g2_inv_1
xbuf6 d6 t6_src vbench 0 sg13g2_buf_1
xinv6 db6 t6_src vbench 0 sg13g2_inv_1
xbuf7 d7 t7_src vbench 0 sg13g2_buf_1
xinv7 db7 t7_src vbench 0 sg13g2_inv_1
xbuf8 d8 t8_src vbench 0 sg13g2_buf_1
xinv8 db8 t8_src vbench 0 sg13g2_inv_1
xbuf9 d9 t9_src vbench 0 sg13g2_buf_1
xinv9 db9 t9_src vbench 0 sg13g2_inv_1
xbuf10 d10 t10_src vbench 0 sg13g2_buf_1
xinv10 db10 t10_src vbench 0 sg13g2_inv_1
xbuf11 d11 t11_src vbench 0 sg13g2_buf_1
xinv11 db11 t11_src vbench 0 sg13g2_inv_1
xbuf12 d12 t12_src vbench 0 sg13g2_buf_1
xinv12 db12 t12_src vbench 0 sg13g2_inv_1
xbuf13 d13 t13_src vbench 0 sg13g2_buf_1
xinv13 db13 t13_src vbench 0 sg13g2_inv_1
xbuf14 d14 t14_src vbench 0 sg13g2_buf_1
xinv14 db14 t14_src vbench 0 sg13g2_inv_1
xbuf15 d15 t15_src vbench 0 sg13g2_buf_1
xinv15 db15 t15_src vbench 0 sg13g2_inv_1
xbuf16 d16 t16_src vbench 0 sg13g2_buf_1
xinv16 db16 t16_src vbench 0 sg13g2_inv_1
xbuf17 d17 t17_src vbench 0 sg13g2_buf_1
xinv17 db17 t17_src vbench 0 sg13g2_inv_1
xbuf18 d18 t18_src vbench 0 sg13g2_buf_1
xinv18 db18 t18_src vbench 0 sg13g2_inv_1
