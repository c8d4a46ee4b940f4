* olistep header candidates: off leakage and on-resistance per um of sg13_lv_pmos stacks

.param vdda={vdd}
.option reltol=1e-4 method=gear klu

* CANDIDATES, 100 um each
* Off: gate at VDDA, full supply across. On: gate at VSS, 10 mV across, so the drop is
* the linear-region resistance at the header's operating point.
vsup sup 0 {vdda}
vlow low 0 {vdda-0.01}
vg_off goff 0 {vdda}
vg_on gon 0 0

.subckt single d g s w=100u l=0.13u
xm d g s s sg13_lv_pmos w={w} l={l} ng=10 m=1
.ends
.subckt stack d g s w=100u l=0.25u
xm1 mid g s s sg13_lv_pmos w={w} l={l} ng=10 m=1
xm2 d g mid s sg13_lv_pmos w={w} l={l} ng=10 m=1
.ends

voff13 off13 0 0
voff25 off25 0 0
voff50 off50 0 0
voff100 off100 0 0
voffs13 offs13 0 0
voffs25 offs25 0 0
voffs50 offs50 0 0
xo13 off13 goff sup single l=0.13u
xo25 off25 goff sup single l=0.25u
xo50 off50 goff sup single l=0.5u
xo100 off100 goff sup single l=1.0u
xos13 offs13 goff sup stack l=0.13u
xos25 offs25 goff sup stack l=0.25u
xos50 offs50 goff sup stack l=0.5u

von13 on13 low 0
von25 on25 low 0
von50 on50 low 0
von100 on100 low 0
vons13 ons13 low 0
vons25 ons25 low 0
vons50 ons50 low 0
xn13 on13 gon sup single l=0.13u
xn25 on25 gon sup single l=0.25u
xn50 on50 gon sup single l=0.5u
xn100 on100 gon sup single l=1.0u
xns13 ons13 gon sup stack l=0.13u
xns25 ons25 gon sup stack l=0.25u
xns50 ons50 gon sup stack l=0.5u

* THE DESIGN'S HEADER
* olistep_header itself, once held off and once held on at 20 mA into VDDAG
.include build/netlist/olistep_header.spice
vpdoff pdoff 0 {vdda}
vhdroff hdr_off 0 {vdda}
xhoff pdoff gatedoff gatedkoff hdr_off 0 olistep_header
vhdron hdr_on 0 {vdda}
xhon 0 gatedon gatedkon hdr_on 0 olistep_header
iload gatedon 0 20m

.control
set num_threads=1
op
* leakage in nA per um, resistance in kohm um
let leak13 = i(voff13)*1e9/100
let leak25 = i(voff25)*1e9/100
let leak50 = i(voff50)*1e9/100
let leak100 = i(voff100)*1e9/100
let leaks13 = i(voffs13)*1e9/100
let leaks25 = i(voffs25)*1e9/100
let leaks50 = i(voffs50)*1e9/100
let ron13 = 0.01/i(von13)*100/1e3
let ron25 = 0.01/i(von25)*100/1e3
let ron50 = 0.01/i(von50)*100/1e3
let ron100 = 0.01/i(von100)*100/1e3
let rons13 = 0.01/i(vons13)*100/1e3
let rons25 = 0.01/i(vons25)*100/1e3
let rons50 = 0.01/i(vons50)*100/1e3
print leak13 leak25 leak50 leak100 leaks13 leaks25 leaks50
print ron13 ron25 ron50 ron100 rons13 rons25 rons50
let header_off_ua = -i(vhdroff)*1e6
let header_ohm = (v(hdr_on) - v(gatedon))/20m
print header_off_ua header_ohm

* VERDICT
* the header's share is what the row leaves after the array and the bias (5 - 2.83 - 0.13 uA), and
* 5 ohm on 2 nF recovers a dip in 10 ns
if (header_off_ua le 2.0) and (header_ohm le 5.0) and (header_ohm gt 0)
  echo "BLOCK PASS header_devices, header off $&header_off_ua uA, on $&header_ohm ohm"
else
  echo "BLOCK FAIL header_devices, header off $&header_off_ua uA, on $&header_ohm ohm"
end
.endc
.end
