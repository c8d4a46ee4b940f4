Olistep output impedance of the full array, loads excluded
.include spice/olistep_array.spice
.include spice/olistep_source.spice
.include benches/include/supplies.inc
.include benches/include/cell_drivers.inc

vpd pd_src 0 dc 0
xpd pd pd_src vbench 0 sg13g2_buf_1

* OUTPUTS FORCED
* the side that carries full scale sits at its loaded level, VDDA less 8 mA into 25 ohm
vforce_p outp 0 dc {vdd - 0.2} ac 1
vforce_n outn 0 dc {vdd}

* olistep_source one level down, so that the switch gates sit where the linearity bench probes them
.subckt source_under_test OUTP OUTN D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8 DB9 DB10 DB11 DB12 DB13 DB14 DB15 DB16 DB17 DB18 IREF PD VDDA VSS
xsource OUTP OUTN D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8 DB9 DB10 DB11 DB12 DB13 DB14 DB15 DB16 DB17 DB18 IREF PD VDDAG VDDAGK VDDA VSS olistep_source
.ends source_under_test
xdut outp outn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 db16 db17 db18 iref pd vdda 0 source_under_test

* No KLU here: with both outputs held by ideal sources its operating point fails every homotopy at
* ss_cold and ends in ngspice's transient fallback, while the default solver converges by gmin stepping.

.control
set num_threads=1
.include benches/include/gates.inc
save i(vforce_p) i(vforce_n) $gates

* OUTP AT FULL SCALE, code 255 at step 19 of the cell order
alter vindex dc = 19
op
wrdata rout_p.dat $gates
ac lin 1 1k 1k
let rout_p_kohm = 1e-3 / mag(i(vforce_p))
print rout_p_kohm

* OUTN AT CODE ZERO
alter vindex dc = 0
alter vforce_p dc = $&vsupply
alter @vforce_p[acmag] = 0
alter vforce_n dc = $&vlow
alter @vforce_n[acmag] = 1
op
wrdata rout_n.dat $gates
ac lin 1 1k 1k
let rout_n_kohm = 1e-3 / mag(i(vforce_n))
print rout_n_kohm
.endc
.csparam vsupply={vdd}
.csparam vlow={vdd - 0.2}
.end
