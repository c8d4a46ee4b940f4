* olistep driver path in power-down: CLK running and D toggling with PD high

.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdda=1.2
.param iunit=31.4u
.option reltol=1e-4 method=gear klu

.include build/netlist/olistep_clkbuf.spice
.include build/netlist/olistep_retimer.spice
.include build/netlist/olistep_swdrive.spice
.include sg13g2_stdcell.spice

* SUPPLIES
vvddd vddd 0 {vdda}
vclk vdda_clk 0 {vdda}
vret vdda_ret 0 {vdda}
vdrv vdda_drv 0 {vdda}
vrest vdda_rest 0 {vdda}
vvdda vdda 0 {vdda}

* STIMULUS
* CLK rises at 0.5 ns and falls at 1.75 ns of every 2.5 ns; D follows the rising edge by 0.4 ns
* with the pattern 1 1 0, a code near one third of the sample rate
vclkpwl clk_src 0 pwl(0 0 0.45n 0 0.55n {vdda} 1.7n {vdda} 1.8n 0 2.5n 0) r=0
vdpwl d_src 0 pwl(0 0 0.85n 0 0.95n {vdda} 5.85n {vdda} 5.95n 0 7.5n 0) r=0
vpdpwl pd_src 0 {vdda}
xbclk clk clk_src vddd 0 sg13g2_buf_4
xbd d d_src vddd 0 sg13g2_buf_4
xbpd pd pd_src vddd 0 sg13g2_buf_4

* DRIVER PATH
xclkbuf clk pd ck vdda_clk 0 olistep_clkbuf
xretimer d ck pd q qb vdda_ret 0 olistep_retimer
cq q 0 5f
cqb qb 0 5f
xswdrive q qb pd swp swn vdda_drv 0 olistep_swdrive

* 18 MORE RETIMERS
xr1 d ck pd q1 qb1 vdda_rest 0 olistep_retimer
xr2 d ck pd q2 qb2 vdda_rest 0 olistep_retimer
xr3 d ck pd q3 qb3 vdda_rest 0 olistep_retimer
xr4 d ck pd q4 qb4 vdda_rest 0 olistep_retimer
xr5 d ck pd q5 qb5 vdda_rest 0 olistep_retimer
xr6 d ck pd q6 qb6 vdda_rest 0 olistep_retimer
xr7 d ck pd q7 qb7 vdda_rest 0 olistep_retimer
xr8 d ck pd q8 qb8 vdda_rest 0 olistep_retimer
xr9 d ck pd q9 qb9 vdda_rest 0 olistep_retimer
xr10 d ck pd q10 qb10 vdda_rest 0 olistep_retimer
xr11 d ck pd q11 qb11 vdda_rest 0 olistep_retimer
xr12 d ck pd q12 qb12 vdda_rest 0 olistep_retimer
xr13 d ck pd q13 qb13 vdda_rest 0 olistep_retimer
xr14 d ck pd q14 qb14 vdda_rest 0 olistep_retimer
xr15 d ck pd q15 qb15 vdda_rest 0 olistep_retimer
xr16 d ck pd q16 qb16 vdda_rest 0 olistep_retimer
xr17 d ck pd q17 qb17 vdda_rest 0 olistep_retimer
xr18 d ck pd q18 qb18 vdda_rest 0 olistep_retimer

* SWITCH LOAD
* Sixteen unit-like stacks, each with its own common-source node, so V_CS moves as in the array.
* Bias and output levels are ideal sources of the bench.
.subckt unitload swp swn outp outn cs vbn vbc vss
xmsp outp swp cs vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmsn outn swn cs vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmcas cs vbc x vss sg13_lv_nmos w=3u l=0.2u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmcs x vbn vss vss sg13_lv_nmos w=7.2u l=1.1u ng=4 m=1 as=1.908p ad=1.368p ps=12.92u pd=8.72u
.ends
xu1 swp swn outp outn cs1 vbn vbc 0 unitload
xu2 swp swn outp outn cs2 vbn vbc 0 unitload
xu3 swp swn outp outn cs3 vbn vbc 0 unitload
xu4 swp swn outp outn cs4 vbn vbc 0 unitload
xu5 swp swn outp outn cs5 vbn vbc 0 unitload
xu6 swp swn outp outn cs6 vbn vbc 0 unitload
xu7 swp swn outp outn cs7 vbn vbc 0 unitload
xu8 swp swn outp outn cs8 vbn vbc 0 unitload
xu9 swp swn outp outn cs9 vbn vbc 0 unitload
xu10 swp swn outp outn cs10 vbn vbc 0 unitload
xu11 swp swn outp outn cs11 vbn vbc 0 unitload
xu12 swp swn outp outn cs12 vbn vbc 0 unitload
xu13 swp swn outp outn cs13 vbn vbc 0 unitload
xu14 swp swn outp outn cs14 vbn vbc 0 unitload
xu15 swp swn outp outn cs15 vbn vbc 0 unitload
xu16 swp swn outp outn cs16 vbn vbc 0 unitload
voutp outp 0 {vdda-0.2}
voutn outn 0 {vdda-0.2}

* BIAS
xmbn vbn vbn 0 0 sg13_lv_nmos w=7.2u l=1.1u ng=4 m=1 as=1.908p ad=1.368p ps=12.92u pd=8.72u
ibn vdda vbn {iunit}
xmbc vbc vbc xbc 0 sg13_lv_nmos w=3u l=0.2u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
ibc vdda vbc {iunit}
vxbc xbc 0 0.25

* REFERENCE SWITCHES FOR VGS(I) AND VGS(I/2)
xmr1 outp vdda rs1 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u
ir1 rs1 0 {iunit}
xmr2 outp vdda rs2 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u
ir2 rs2 0 {iunit/2}

bmax gmax 0 v=max(v(swp),v(swn))

.save v(vdda) v(ck) v(q) v(swp) v(swn) i(vclk) i(vret) i(vdrv) i(vrest)

.control
set num_threads=1
tran 5p 33n
let vd = v(vdda)[length(v(vdda))-1]
meas tran ck_max max v(ck) from=10n to=32.5n
meas tran q_max max v(q) from=10n to=32.5n
meas tran swp_max max v(swp) from=10n to=32.5n
meas tran swn_max max v(swn) from=10n to=32.5n
meas tran iclk avg i(vclk) from=10n to=32.5n
meas tran iret avg i(vret) from=10n to=32.5n
meas tran idrv avg i(vdrv) from=10n to=32.5n
meas tran irest avg i(vrest) from=10n to=32.5n
* one switch driver is simulated; the other 18 are counted at its current
let i_total = -(iclk + iret + irest + 19*idrv)
let i_clk = -iclk
let i_retimer = -iret
let i_driver = -idrv
print i_clk i_retimer i_driver i_total ck_max q_max swp_max swn_max
.endc
.end
