olistep_bias wake-up from power-down and settled operating point
.param vout={vdd - 0.21}
.param iref=100u
.option reltol=1e-4 method=gear
.include build/netlist/olistep_bias.spice
.include sg13g2_stdcell.spice

* SUPPLIES
* The PD buffer and both drain supplies are kept off VDDA, so i(vdda) is the bias alone.
vdda VDDA 0 {vdd}
vdrive VDRIVE 0 {vdd}
vout OUT 0 {vout}  $ lowest output at the corner, VDDA less 8.4 mA into 25 ohm
vload LOAD 0 {vout}

* REFERENCE
iref 0 IREF {iref}
rref IREF 0 1Meg
cref IREF 0 2p

* POWER-DOWN DRIVE
vpdin PDIN 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
xpdbuf PD PDIN VDRIVE 0 sg13g2_buf_1

xdut IREF PD VBN VBC VDDA 0 olistep_bias

* MEASURED UNIT
xsp OUT VDDA CS 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xcas CS VBC X 0 sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xcs X VBN 0 0 sg13_lv_nmos w=7.2u l=1.1u ng=4 as=1.908p ad=1.368p ps=12.92u pd=8.72u

* ARRAY GATE LOAD
* The other 255 units as m=255 stacks, so their Cgs and Cgd sit at the array's bias.
xspl LOAD VDDA CSL 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u m=255
xcasl CSL VBC XL 0 sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u m=255
xcsl XL VBN 0 0 sg13_lv_nmos w=7.2u l=1.1u ng=4 as=1.908p ad=1.368p ps=12.92u pd=8.72u m=255

.csparam vsupply={vdd}

.control
set num_threads=1
save v(PD) v(VBN) v(VBC) v(IREF) v(X) v(CS) i(vdda) i(vout)
+ @n.xdut.xmpd.nsg13_lv_pmos[ids] @n.xdut.xmpn.nsg13_lv_pmos[ids] @n.xdut.xmpc.nsg13_lv_pmos[ids]
+ @n.xcs.nsg13_lv_nmos[vdss] @n.xcas.nsg13_lv_nmos[vdss]
tran 0.05n 520n 0 0.1n

let iunit = -i(vout)
let idd = -i(vdda)
let pd_half = vsupply/2
let icopy = @n.xdut.xmpd.nsg13_lv_pmos[ids]
let ivbn = @n.xdut.xmpn.nsg13_lv_pmos[ids]
let ivbc = @n.xdut.xmpc.nsg13_lv_pmos[ids]
let source_margin = v(X) - @n.xcs.nsg13_lv_nmos[vdss]
let cascode_margin = v(CS) - v(X) - @n.xcas.nsg13_lv_nmos[vdss]

* POWER-DOWN, REFERENCE ON
meas tran pd_current_iref_on avg idd from=200n to=290n

* SETTLED VALUES
meas tran t_release when v(PD)=pd_half fall=1
meas tran vbn_final avg v(VBN) from=500n to=520n
meas tran vbc_final avg v(VBC) from=500n to=520n
meas tran iunit_final avg iunit from=500n to=520n
meas tran vbn_before avg v(VBN) from=470n to=490n
meas tran iunit_before avg iunit from=470n to=490n
meas tran vr avg v(IREF) from=500n to=520n
meas tran vx avg v(X) from=500n to=520n
meas tran vcs avg v(CS) from=500n to=520n
meas tran idd_on avg idd from=500n to=520n
meas tran x_margin avg source_margin from=500n to=520n
meas tran cs_margin avg cascode_margin from=500n to=520n
meas tran i_copy avg icopy from=500n to=520n
meas tran i_vbn_diode avg ivbn from=500n to=520n
meas tran i_vbc_branch avg ivbc from=500n to=520n
let power_mw = idd_on*vsupply*1e3
let iunit_ua = iunit_final*1e6
let vbn_drift_mv = (vbn_final - vbn_before)*1e3
let iunit_drift_pct = (iunit_final - iunit_before)/iunit_final*100
print power_mw iunit_ua vbn_drift_mv iunit_drift_pct

* WAKE-UP
* Each time is the last exit from its band after release.
let vbn_error = abs(v(VBN) - vbn_final)
let vbc_error = abs(v(VBC) - vbc_final)/vbc_final
let iunit_error = abs(iunit - iunit_final)/iunit_final
meas tran t_vbn when vbn_error=0.3m cross=last
meas tran t_vbc when vbc_error=0.01 cross=last
meas tran t_iunit when iunit_error=0.002 cross=last
let wake_vbn_ns = (t_vbn - t_release)*1e9
let wake_vbc_ns = (t_vbc - t_release)*1e9
let wake_iunit_ns = (t_iunit - t_release)*1e9
print wake_vbn_ns wake_vbc_ns wake_iunit_ns

* VERDICT
* the unit must wake within 100 ns and keep both its source and its cascode in saturation
if wake_iunit_ns lt 100 and x_margin gt 0 and cs_margin gt 0
  echo "BLOCK PASS bias, wake $&wake_iunit_ns ns, unit $&iunit_ua uA, margins $&x_margin V and $&cs_margin V"
else
  echo "BLOCK FAIL bias, wake $&wake_iunit_ns ns, unit $&iunit_ua uA, margins $&x_margin V and $&cs_margin V"
end
.endc
.end
