* CLOCK
* 400 MHz with 50 ps edges, rising at 1.25 ns + n 2.5 ns, through kit buffers
vclk clk_src 0 pulse(0 {vdd} 1.2n 50p 50p 1.2n 2.5n)
xclkbuf1 clk_mid clk_src vbench 0 sg13g2_buf_4
xclkbuf2 clk clk_mid vbench 0 sg13g2_buf_8
