olistep_decoder transistor netlist, reset, codes and clock-to-output delay

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/decoder/olistep_decoder.spice
.option reltol=1e-4 method=gear

* SUPPLIES
VDDD vddd 0 {vdd}
VSS vss 0 0

* CLOCK AND RESET
* Rising source edges at 1 ns + n x 2.5 ns, data changes on the falling edges.
VCLK clk_source 0 PWL(0 0 1n 0 1.05n {vdd} 2.25n {vdd} 2.3n 0 3.5n 0) r=1n
XCLK1 clk_mid clk_source vddd vss sg13g2_buf_1
XCLK2 clk clk_mid vddd vss sg13g2_buf_1
VRST rst_source 0 PWL(0 0 4.75n 0 4.8n {vdd})
XRST rst_n rst_source vddd vss sg13g2_buf_1

* DATA
* Codes by cycle: 170 170 (in reset), 0, 255, 0, 15, 16, 127, 128, 240, 255, 85, 170, 0, 0.
VD0 d_source0 0 PWL(0n 0 7.25n 0 7.3n {vdd} 9.75n {vdd} 9.8n 0 12.25n 0 12.3n {vdd} 14.75n {vdd} 14.8n 0 17.25n 0 17.3n {vdd} 19.75n {vdd} 19.8n 0 24.75n 0 24.8n {vdd} 29.75n {vdd} 29.8n 0)
VD1 d_source1 0 PWL(0n {vdd} 4.75n {vdd} 4.8n 0 7.25n 0 7.3n {vdd} 9.75n {vdd} 9.8n 0 12.25n 0 12.3n {vdd} 14.75n {vdd} 14.8n 0 17.25n 0 17.3n {vdd} 19.75n {vdd} 19.8n 0 24.75n 0 24.8n {vdd} 27.25n {vdd} 27.3n 0 29.75n 0 29.8n {vdd} 32.25n {vdd} 32.3n 0)
VD2 d_source2 0 PWL(0n 0 7.25n 0 7.3n {vdd} 9.75n {vdd} 9.8n 0 12.25n 0 12.3n {vdd} 14.75n {vdd} 14.8n 0 17.25n 0 17.3n {vdd} 19.75n {vdd} 19.8n 0 24.75n 0 24.8n {vdd} 29.75n {vdd} 29.8n 0)
VD3 d_source3 0 PWL(0n {vdd} 4.75n {vdd} 4.8n 0 7.25n 0 7.3n {vdd} 9.75n {vdd} 9.8n 0 12.25n 0 12.3n {vdd} 14.75n {vdd} 14.8n 0 17.25n 0 17.3n {vdd} 19.75n {vdd} 19.8n 0 24.75n 0 24.8n {vdd} 27.25n {vdd} 27.3n 0 29.75n 0 29.8n {vdd} 32.25n {vdd} 32.3n 0)
VD4 d_source4 0 PWL(0n 0 7.25n 0 7.3n {vdd} 9.75n {vdd} 9.8n 0 14.75n 0 14.8n {vdd} 19.75n {vdd} 19.8n 0 22.25n 0 22.3n {vdd} 29.75n {vdd} 29.8n 0)
VD5 d_source5 0 PWL(0n {vdd} 4.75n {vdd} 4.8n 0 7.25n 0 7.3n {vdd} 9.75n {vdd} 9.8n 0 17.25n 0 17.3n {vdd} 19.75n {vdd} 19.8n 0 22.25n 0 22.3n {vdd} 27.25n {vdd} 27.3n 0 29.75n 0 29.8n {vdd} 32.25n {vdd} 32.3n 0)
VD6 d_source6 0 PWL(0n 0 7.25n 0 7.3n {vdd} 9.75n {vdd} 9.8n 0 17.25n 0 17.3n {vdd} 19.75n {vdd} 19.8n 0 22.25n 0 22.3n {vdd} 29.75n {vdd} 29.8n 0)
VD7 d_source7 0 PWL(0n {vdd} 4.75n {vdd} 4.8n 0 7.25n 0 7.3n {vdd} 9.75n {vdd} 9.8n 0 19.75n 0 19.8n {vdd} 27.25n {vdd} 27.3n 0 29.75n 0 29.8n {vdd} 32.25n {vdd} 32.3n 0)
XD0 d0 d_source0 vddd vss sg13g2_buf_1
XD1 d1 d_source1 vddd vss sg13g2_buf_1
XD2 d2 d_source2 vddd vss sg13g2_buf_1
XD3 d3 d_source3 vddd vss sg13g2_buf_1
XD4 d4 d_source4 vddd vss sg13g2_buf_1
XD5 d5 d_source5 vddd vss sg13g2_buf_1
XD6 d6 d_source6 vddd vss sg13g2_buf_1
XD7 d7 d_source7 vddd vss sg13g2_buf_1

* DECODER AND RETIMER LOADS
XDUT clk rst_n d0 d1 d2 d3 d4 d5 d6 d7
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ bin0 bin1 bin2 bin3 vddd vss olistep_decoder
CT0 therm0 0 20f
CT1 therm1 0 20f
CT2 therm2 0 20f
CT3 therm3 0 20f
CT4 therm4 0 20f
CT5 therm5 0 20f
CT6 therm6 0 20f
CT7 therm7 0 20f
CT8 therm8 0 20f
CT9 therm9 0 20f
CT10 therm10 0 20f
CT11 therm11 0 20f
CT12 therm12 0 20f
CT13 therm13 0 20f
CT14 therm14 0 20f
CB0 bin0 0 20f
CB1 bin1 0 20f
CB2 bin2 0 20f
CB3 bin3 0 20f

.control
set num_threads=1
save clk therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 bin0 bin1 bin2 bin3
tran 10p 41n
let vdd = $&corner_vdd
let half = 0.5 * vdd
let errors = 0

* RESET
* At 4.5 ns two clock edges have passed with code 170 at D while RST_N is still low.
foreach out therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 bin0 bin1 bin2 bin3
  meas tran v_out find v($out) at=4.5n
  if abs(v_out) gt 0.1 * vdd
    echo "error: $out = $&v_out V in reset"
    let errors = errors + 1
  end
end

* CODES
* Sample n is read 1.25 ns after CLK rising edge n + 3, where the retimers capture it.
compose codes values 0 0 255 0 15 16 127 128 240 255 85 170 0 0
let count = length(codes)
let n = 0
repeat $&count
  let edge = n + 3
  meas tran t_edge when v(clk)=$&half rise=$&edge
  let t_sample = t_edge + 1.25n
  let code = codes[n]
  let level = floor(code / 16)
  let k = 0
  foreach out therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14
    meas tran v_out find v($out) at=$&t_sample
    let want = k lt level
    if abs(v_out - want * vdd) gt 0.1 * vdd
      echo "error: $out = $&v_out V for code $&code"
      let errors = errors + 1
    end
    let k = k + 1
  end
  let k = 0
  let rest = code - 16 * level
  foreach out bin0 bin1 bin2 bin3
    let want = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    meas tran v_out find v($out) at=$&t_sample
    if abs(v_out - want * vdd) gt 0.1 * vdd
      echo "error: $out = $&v_out V for code $&code"
      let errors = errors + 1
    end
  end
  let n = n + 1
end

* CLOCK TO OUTPUT
* Every output rises on CLK edge 5 (code 0 to 255) and falls on edge 6. Either delay must stay within 0.6 ns.
let rise_max = 0
let fall_max = 0
foreach out therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 bin0 bin1 bin2 bin3
  meas tran d_rise trig v(clk) val=$&half rise=5 targ v($out) val=$&half rise=1
  meas tran d_fall trig v(clk) val=$&half rise=6 targ v($out) val=$&half fall=1
  if d_rise gt rise_max
    let rise_max = d_rise
  end
  if d_fall gt fall_max
    let fall_max = d_fall
  end
end
echo "clock to output, worst rise $&rise_max s, worst fall $&fall_max s"
if rise_max gt 0.6n
  let errors = errors + 1
end
if fall_max gt 0.6n
  let errors = errors + 1
end
if errors = 0
  echo "BLOCK PASS decoder"
else
  echo "BLOCK FAIL decoder, $&errors wrong outputs"
end
quit
.endc

.end
