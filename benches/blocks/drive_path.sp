* olistep driver path: clock buffer, retimer and switch driver into the drawn switch-gate lines

.param vdda={vdd}
.param iunit=31.4u
* drawn line, centre-fed: wire of the worst line less the complement coupling, and metal resistance from
* the bus middle to the farthest unit (83 ohm of Metal2 bus, 70 ohm of Metal3 row track), which the
* capacitance-only extraction leaves out
.param cwire=369f cpair=11.7f rline=153
.option reltol=1e-4 method=gear klu

.include build/netlist/olistep_clkbuf.spice
.include build/netlist/olistep_retimer.spice
.include build/netlist/olistep_swdrive.spice
.include build/netlist/olistep_header.spice
.include sg13g2_stdcell.spice

* SUPPLIES
* The header is held on, so VDDAG starts settled; its release is the wake bench's. It carries one
* driver's charge of nineteen here, so VDDAG's dip in a full-scale step is the settling bench's.
vvddd vddd 0 {vdda}
vvdda vdda 0 {vdda}
xheader 0 vddag vddagk vdda 0 olistep_header
vclk vdda_clk vddagk 0
vret vdda_ret vddag 0
vdrv vdda_drv vddag 0
vrest vdda_rest vddag 0

* STIMULUS
* CLK rises at 0.5 ns and falls at 1.75 ns of every 2.5 ns; D follows the rising edge by 0.4 ns
* with the pattern 1 1 0, a code near one third of the sample rate
vclkpwl clk_src 0 pwl(0 0 0.45n 0 0.55n {vdda} 1.7n {vdda} 1.8n 0 2.5n 0) r=0
vdpwl d_src 0 pwl(0 0 0.85n 0 0.95n {vdda} 5.85n {vdda} 5.95n 0 7.5n 0) r=0
vpdpwl pd_src 0 pwl(0 {vdda} 1.0n {vdda} 1.1n 0)
xbclk clk clk_src vddd 0 sg13g2_buf_4
xbd d d_src vddd 0 sg13g2_buf_1
xbpd pd pd_src vddd 0 sg13g2_buf_4
xbdq dq 0 vddd 0 sg13g2_buf_1

* DRIVER PATH
xclkbuf clk pd ck vdda_clk 0 olistep_clkbuf
xretimer d ck pd q qb vdda_ret 0 olistep_retimer
cq q 0 5f
cqb qb 0 5f
xswdrive q qb pd swp swn vdda_drv 0 olistep_swdrive

* CLOCK LOAD, 18 MORE RETIMERS
xr1 dq ck pd q1 qb1 vdda_rest 0 olistep_retimer
xr2 dq ck pd q2 qb2 vdda_rest 0 olistep_retimer
xr3 dq ck pd q3 qb3 vdda_rest 0 olistep_retimer
xr4 dq ck pd q4 qb4 vdda_rest 0 olistep_retimer
xr5 dq ck pd q5 qb5 vdda_rest 0 olistep_retimer
xr6 dq ck pd q6 qb6 vdda_rest 0 olistep_retimer
xr7 dq ck pd q7 qb7 vdda_rest 0 olistep_retimer
xr8 dq ck pd q8 qb8 vdda_rest 0 olistep_retimer
xr9 dq ck pd q9 qb9 vdda_rest 0 olistep_retimer
xr10 dq ck pd q10 qb10 vdda_rest 0 olistep_retimer
xr11 dq ck pd q11 qb11 vdda_rest 0 olistep_retimer
xr12 dq ck pd q12 qb12 vdda_rest 0 olistep_retimer
xr13 dq ck pd q13 qb13 vdda_rest 0 olistep_retimer
xr14 dq ck pd q14 qb14 vdda_rest 0 olistep_retimer
xr15 dq ck pd q15 qb15 vdda_rest 0 olistep_retimer
xr16 dq ck pd q16 qb16 vdda_rest 0 olistep_retimer
xr17 dq ck pd q17 qb17 vdda_rest 0 olistep_retimer
xr18 dq ck pd q18 qb18 vdda_rest 0 olistep_retimer

* SWITCH LOAD
* Sixteen unit-like stacks, each with its own common-source node, so V_CS moves as in the array.
* Bias and output levels are ideal sources of the bench.
.subckt unitload swp swn outp outn cs vbn vbc vss
xmsp outp swp cs vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmsn outn swn cs vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmcas cs vbc x vss sg13_lv_nmos w=3u l=0.2u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmcs x vbn vss vss sg13_lv_nmos w=7.2u l=1.1u ng=4 m=1 as=1.908p ad=1.368p ps=12.92u pd=8.72u
.ends

* DRAWN LINES
* each line in two sections from its feed point at the bus middle (swp, swn) to its far end, half the
* units at each node
.subckt drawnline feed middle far vss
cfeed feed vss {cwire/4}
rnear feed middle {rline/2}
cmiddle middle vss {cwire/2}
rfar middle far {rline/2}
cfar far vss {cwire/4}
.ends
xlinep swp swpm swpf 0 drawnline
xlinen swn swnm swnf 0 drawnline
cpair swpf swnf {cpair}
xu1 swpm swnm outp outn cs1 vbn vbc 0 unitload
xu2 swpm swnm outp outn cs2 vbn vbc 0 unitload
xu3 swpm swnm outp outn cs3 vbn vbc 0 unitload
xu4 swpm swnm outp outn cs4 vbn vbc 0 unitload
xu5 swpm swnm outp outn cs5 vbn vbc 0 unitload
xu6 swpm swnm outp outn cs6 vbn vbc 0 unitload
xu7 swpm swnm outp outn cs7 vbn vbc 0 unitload
xu8 swpm swnm outp outn cs8 vbn vbc 0 unitload
xu9 swpf swnf outp outn cs9 vbn vbc 0 unitload
xu10 swpf swnf outp outn cs10 vbn vbc 0 unitload
xu11 swpf swnf outp outn cs11 vbn vbc 0 unitload
xu12 swpf swnf outp outn cs12 vbn vbc 0 unitload
xu13 swpf swnf outp outn cs13 vbn vbc 0 unitload
xu14 swpf swnf outp outn cs14 vbn vbc 0 unitload
xu15 swpf swnf outp outn cs15 vbn vbc 0 unitload
xu16 swpf swnf outp outn cs16 vbn vbc 0 unitload
voutp outp 0 {vdda-0.2}
voutn outn 0 {vdda-0.2}

* BIAS
xmbn vbn vbn 0 0 sg13_lv_nmos w=7.2u l=1.1u ng=4 m=1 as=1.908p ad=1.368p ps=12.92u pd=8.72u
ibn vdda vbn {iunit}
xmbc vbc vbc xbc 0 sg13_lv_nmos w=3u l=0.2u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
ibc vdda vbc {iunit}
vxbc xbc 0 0.25
* the share of the array's 23 pF VBN line and 4 pF VBC line that sixteen units do not bring themselves
cvbn vbn 0 0.15p
cvbc vbc 0 0.15p

* REFERENCE SWITCHES FOR VGS(I) AND VGS(I/2)
xmr1 outp vddag rs1 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u
ir1 rs1 0 {iunit}
xmr2 outp vddag rs2 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u
ir2 rs2 0 {iunit/2}

bmax gmax 0 v=max(v(swpf),v(swnf))

.save v(clk) v(ck) v(q) v(qb) v(swp) v(swn) v(swpf) v(swnf) v(gmax) v(cs1) v(cs16) v(vbn) v(vdda) v(vddag) v(rs1) v(rs2)
+ i(vclk) i(vret) i(vdrv) i(vrest) i(voutp)

.control
set num_threads=1
tran 2p 33n
let vd = v(vdda)[length(v(vdda))-1]
let vg = v(vddag)[length(v(vddag))-1]
let half = vd/2
let halfg = vg/2
let lo = 0.1*vg
let hi = 0.9*vg
let vref = vg + v(rs1)[length(v(rs1))-1] - v(rs2)[length(v(rs2))-1]
echo "vdda $&vd vddag $&vg vref $&vref"

* rising capture at 16.75 ns, falling capture at 21.75 ns
meas tran clk_ck_rise trig v(clk) val=$&half fall=1 td=16.3n targ v(ck) val=$&halfg rise=1 td=16.3n
meas tran clk_ck_fall trig v(clk) val=$&half fall=1 td=21.3n targ v(ck) val=$&halfg rise=1 td=21.3n
meas tran t_ck_rise when v(ck)=$&halfg rise=1 td=16.3n
meas tran t_ck_fall when v(ck)=$&halfg rise=1 td=21.3n
meas tran t_x_rise when v(swpf)=v(swnf) td=16.8n
meas tran t_x_fall when v(swpf)=v(swnf) td=21.8n
let ck_x_rise = t_x_rise - t_ck_rise
let ck_x_fall = t_x_fall - t_ck_fall
let clk_x_rise = ck_x_rise + clk_ck_rise
let clk_x_fall = ck_x_fall + clk_ck_fall
meas tran v_x_rise min v(gmax) from=16.8n to=18.3n
meas tran v_x_fall min v(gmax) from=21.8n to=23.3n

* COMMON-SOURCE NODES AND VBN
* cs1 sits at the middle of the line and cs16 at its far end. The bench's VBN has not settled from the
* steps before, so only its swing in each step is read; the VBN error is the settling bench's.
meas tran vcs_static find v(cs16) at=16.5n
meas tran vcs1_min_rise min v(cs1) from=16.8n to=18.3n
meas tran vcs1_max_rise max v(cs1) from=16.8n to=18.3n
meas tran vcs1_min_fall min v(cs1) from=21.8n to=23.3n
meas tran vcs1_max_fall max v(cs1) from=21.8n to=23.3n
meas tran vcs_min_rise min v(cs16) from=16.8n to=18.3n
meas tran vcs_max_rise max v(cs16) from=16.8n to=18.3n
meas tran vcs_min_fall min v(cs16) from=21.8n to=23.3n
meas tran vcs_max_fall max v(cs16) from=21.8n to=23.3n
meas tran vbn_peak_rise max v(vbn) from=16.8n to=18.3n
meas tran vbn_dip_rise min v(vbn) from=16.8n to=18.3n
meas tran vbn_peak_fall max v(vbn) from=21.8n to=23.3n
meas tran vbn_dip_fall min v(vbn) from=21.8n to=23.3n
let vbn_swing_rise = (vbn_peak_rise - vbn_dip_rise)*1e3
let vbn_swing_fall = (vbn_peak_fall - vbn_dip_fall)*1e3
let vcs_up_rise = (vcs_max_rise - vcs_static)*1e3
let vcs_down_rise = (vcs_min_rise - vcs_static)*1e3
let vcs_up_fall = (vcs_max_fall - vcs_static)*1e3
let vcs_down_fall = (vcs_min_fall - vcs_static)*1e3
meas tran swp_tr trig v(swp) val=$&lo rise=1 td=16.8n targ v(swp) val=$&hi rise=1 td=16.8n
meas tran swp_tf trig v(swp) val=$&hi fall=1 td=21.8n targ v(swp) val=$&lo fall=1 td=21.8n
meas tran swn_tr trig v(swn) val=$&lo rise=1 td=21.8n targ v(swn) val=$&hi rise=1 td=21.8n
meas tran swn_tf trig v(swn) val=$&hi fall=1 td=16.8n targ v(swn) val=$&lo fall=1 td=16.8n
meas tran iop_lo find i(voutp) at=16.5n
meas tran iop_hi find i(voutp) at=19.0n
let i10 = iop_lo + 0.1*(iop_hi-iop_lo)
let i90 = iop_lo + 0.9*(iop_hi-iop_lo)
meas tran isw_t trig i(voutp) val=$&i10 cross=1 td=16.8n targ i(voutp) val=$&i90 cross=1 td=16.8n
meas tran t_i90 when i(voutp)=$&i90 cross=1 td=16.8n
let x_to_i90 = t_i90 - t_x_rise
* a negative margin means both gates dip below V_CS + Vgs(I/2)
let margin_rise = v_x_rise - vref
let margin_fall = v_x_fall - vref
meas tran iclk avg i(vclk) from=10n to=32.5n
meas tran iret avg i(vret) from=10n to=32.5n
meas tran idrv avg i(vdrv) from=10n to=32.5n
meas tran irest avg i(vrest) from=10n to=32.5n
let p_clk = -iclk*vd
let p_ret = -iret*vd
let p_drv = -idrv*vd
let p_slice = p_ret + p_drv
let p_rest_each = -irest*vd/18
print clk_ck_rise clk_ck_fall ck_x_rise ck_x_fall clk_x_rise clk_x_fall
print v_x_rise v_x_fall vref margin_rise margin_fall vcs_static
print vcs_up_rise vcs_down_rise vcs_up_fall vcs_down_fall vcs1_min_rise vcs1_max_rise vcs1_min_fall vcs1_max_fall
print vbn_swing_rise vbn_swing_fall
print swp_tr swp_tf swn_tr swn_tf isw_t x_to_i90 iop_lo iop_hi
print p_clk p_ret p_drv p_slice p_rest_each

* VERDICT
* both crossings at the far end at or above V_CS + Vgs(I/2), every common-source node at or above 0.30 V
let vcs_low = vcs_min_rise
if vcs_min_fall lt vcs_low
  let vcs_low = vcs_min_fall
end
if vcs1_min_rise lt vcs_low
  let vcs_low = vcs1_min_rise
end
if vcs1_min_fall lt vcs_low
  let vcs_low = vcs1_min_fall
end
if (margin_rise ge 0) and (margin_fall ge 0) and (vcs_low ge 0.3)
  echo "BLOCK PASS drive_path, margins $&margin_rise $&margin_fall V, lowest V_CS $&vcs_low V"
else
  echo "BLOCK FAIL drive_path, margins $&margin_rise $&margin_fall V, lowest V_CS $&vcs_low V"
end
.endc
.end
