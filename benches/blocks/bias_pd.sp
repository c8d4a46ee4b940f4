olistep_bias power-down current with the reference off
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2 vout=0.99
.param iref=0
.option reltol=1e-4 method=gear
.include build/netlist/olistep_bias.spice
.include sg13g2_stdcell.spice

* SUPPLIES
vdda VDDA 0 {vdd}
vdrive VDRIVE 0 {vdd}
vout OUT 0 {vout}
vload LOAD 0 {vout}

* REFERENCE
iref 0 IREF {iref}
rref IREF 0 1Meg
cref IREF 0 2p

* POWER-DOWN DRIVE
vpdin PDIN 0 {vdd}
xpdbuf PD PDIN VDRIVE 0 sg13g2_buf_1

xdut IREF PD VBN VBC VDDA 0 olistep_bias

* MEASURED UNIT
xsp OUT VDDA CS 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xcas CS VBC X 0 sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xcs X VBN 0 0 sg13_lv_nmos w=7.2u l=1.1u ng=4 as=1.908p ad=1.368p ps=12.92u pd=8.72u

* ARRAY GATE LOAD
xspl LOAD VDDA CSL 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u m=255
xcasl CSL VBC XL 0 sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u m=255
xcsl XL VBN 0 0 sg13_lv_nmos w=7.2u l=1.1u ng=4 as=1.908p ad=1.368p ps=12.92u pd=8.72u m=255

.control
set num_threads=1
save v(VBN) v(VBC) i(vdda)
tran 0.1n 300n 0 0.5n
let idd = -i(vdda)
meas tran pd_current_iref_off avg idd from=200n to=300n
meas tran vbn_pd max v(VBN) from=200n to=300n
meas tran vbc_pd max v(VBC) from=200n to=300n
.endc
.end
