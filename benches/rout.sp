Olistep output impedance of the full array, loads excluded
.include spice/olistep_array.spice
.include spice/olistep_source.spice
.include benches/include/supplies.inc
.include benches/include/static_drivers.inc

vpd pd_src 0 dc 0
xpd pd pd_src vbench 0 sg13g2_buf_1

* OUTPUTS FORCED
* the side that carries full scale sits at its loaded level, VDDA less 8 mA into 25 ohm
vforce_p outp 0 dc {vdd - 0.2} ac 1
vforce_n outn 0 dc {vdd}

xdut outp outn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 db16 db17 db18 iref pd vdda 0 olistep_source

.options klu

.control
set num_threads=1
save i(vforce_p) i(vforce_n) v(xdut.swp0) v(xdut.swp1) v(xdut.swp2) v(xdut.swp3) v(xdut.swp4) v(xdut.swp5) v(xdut.swp6) v(xdut.swp7) v(xdut.swp8) v(xdut.swp9) v(xdut.swp10) v(xdut.swp11) v(xdut.swp12) v(xdut.swp13) v(xdut.swp14) v(xdut.swp15) v(xdut.swp16) v(xdut.swp17) v(xdut.swp18) v(xdut.swn0) v(xdut.swn1) v(xdut.swn2) v(xdut.swn3) v(xdut.swn4) v(xdut.swn5) v(xdut.swn6) v(xdut.swn7) v(xdut.swn8) v(xdut.swn9) v(xdut.swn10) v(xdut.swn11) v(xdut.swn12) v(xdut.swn13) v(xdut.swn14) v(xdut.swn15) v(xdut.swn16) v(xdut.swn17) v(xdut.swn18)

* OUTP AT FULL SCALE
alter vcode dc = 255
op
wrdata rout_p.dat v(xdut.swp0) v(xdut.swp1) v(xdut.swp2) v(xdut.swp3) v(xdut.swp4) v(xdut.swp5) v(xdut.swp6) v(xdut.swp7) v(xdut.swp8) v(xdut.swp9) v(xdut.swp10) v(xdut.swp11) v(xdut.swp12) v(xdut.swp13) v(xdut.swp14) v(xdut.swp15) v(xdut.swp16) v(xdut.swp17) v(xdut.swp18) v(xdut.swn0) v(xdut.swn1) v(xdut.swn2) v(xdut.swn3) v(xdut.swn4) v(xdut.swn5) v(xdut.swn6) v(xdut.swn7) v(xdut.swn8) v(xdut.swn9) v(xdut.swn10) v(xdut.swn11) v(xdut.swn12) v(xdut.swn13) v(xdut.swn14) v(xdut.swn15) v(xdut.swn16) v(xdut.swn17) v(xdut.swn18)
ac lin 1 1k 1k
let rout_p_kohm = 1e-3 / mag(i(vforce_p))
print rout_p_kohm

* OUTN AT CODE ZERO
alter vcode dc = 0
alter vforce_p dc = $&vsupply
alter @vforce_p[acmag] = 0
alter vforce_n dc = $&vlow
alter @vforce_n[acmag] = 1
op
wrdata rout_n.dat v(xdut.swp0) v(xdut.swp1) v(xdut.swp2) v(xdut.swp3) v(xdut.swp4) v(xdut.swp5) v(xdut.swp6) v(xdut.swp7) v(xdut.swp8) v(xdut.swp9) v(xdut.swp10) v(xdut.swp11) v(xdut.swp12) v(xdut.swp13) v(xdut.swp14) v(xdut.swp15) v(xdut.swp16) v(xdut.swp17) v(xdut.swp18) v(xdut.swn0) v(xdut.swn1) v(xdut.swn2) v(xdut.swn3) v(xdut.swn4) v(xdut.swn5) v(xdut.swn6) v(xdut.swn7) v(xdut.swn8) v(xdut.swn9) v(xdut.swn10) v(xdut.swn11) v(xdut.swn12) v(xdut.swn13) v(xdut.swn14) v(xdut.swn15) v(xdut.swn16) v(xdut.swn17) v(xdut.swn18)
ac lin 1 1k 1k
let rout_n_kohm = 1e-3 / mag(i(vforce_n))
print rout_n_kohm
.endc
.csparam vsupply={vdd}
.csparam vlow={vdd - 0.2}
.end
