Olistep model bench, the static path of olistep_steer at the cell codes, every switch gate set by the bench, with the output impedance at codes 0 and 255
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.include build/benches/olistep_source_static.spice
.include spice/olistep_steer.spice
.include benches/include/supplies.inc
.include benches/include/cell_drivers.inc
.include benches/include/outputs.inc

vpd pd_src 0 dc 0
xpd pd pd_src vbench 0 sg13g2_buf_1

* OUTPUT PROBES
* The instances and their order are those of benches/model/cells.sp, so that a seed draws the same
* mismatch in both decks. The olistep_source made by scripts/make_static_source.py keeps its drivers and
* header, but the drivers drive their own *_DRIVER nets. vindex stays at code 0, so they never switch.
iprobe_p 0 outp dc 0 ac 1 0
iprobe_n 0 outn dc 0 ac 1 90

xdut outp outn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 db16 db17 db18 iref pd vddag vddagk vdda 0 olistep_steer

* SWITCH GATES
* Each gate is set through 100 ohm to its driver's DC level at the cell-order step on node step (VDDA
* when on, 0 V when off). The sources and resistors draw no mismatch.
vstep step 0 dc 0
bswp0 swp0_set 0 v = {vdd} * on0(v(step))
rswp0 swp0_set xdut.xsource.swp0 100
bswn0 swn0_set 0 v = {vdd} * (1 - on0(v(step)))
rswn0 swn0_set xdut.xsource.swn0 100
bswp1 swp1_set 0 v = {vdd} * on1(v(step))
rswp1 swp1_set xdut.xsource.swp1 100
bswn1 swn1_set 0 v = {vdd} * (1 - on1(v(step)))
rswn1 swn1_set xdut.xsource.swn1 100
bswp2 swp2_set 0 v = {vdd} * on2(v(step))
rswp2 swp2_set xdut.xsource.swp2 100
bswn2 swn2_set 0 v = {vdd} * (1 - on2(v(step)))
rswn2 swn2_set xdut.xsource.swn2 100
bswp3 swp3_set 0 v = {vdd} * on3(v(step))
rswp3 swp3_set xdut.xsource.swp3 100
bswn3 swn3_set 0 v = {vdd} * (1 - on3(v(step)))
rswn3 swn3_set xdut.xsource.swn3 100
bswp4 swp4_set 0 v = {vdd} * on4(v(step))
rswp4 swp4_set xdut.xsource.swp4 100
bswn4 swn4_set 0 v = {vdd} * (1 - on4(v(step)))
rswn4 swn4_set xdut.xsource.swn4 100
bswp5 swp5_set 0 v = {vdd} * on5(v(step))
rswp5 swp5_set xdut.xsource.swp5 100
bswn5 swn5_set 0 v = {vdd} * (1 - on5(v(step)))
rswn5 swn5_set xdut.xsource.swn5 100
bswp6 swp6_set 0 v = {vdd} * on6(v(step))
rswp6 swp6_set xdut.xsource.swp6 100
bswn6 swn6_set 0 v = {vdd} * (1 - on6(v(step)))
rswn6 swn6_set xdut.xsource.swn6 100
bswp7 swp7_set 0 v = {vdd} * on7(v(step))
rswp7 swp7_set xdut.xsource.swp7 100
bswn7 swn7_set 0 v = {vdd} * (1 - on7(v(step)))
rswn7 swn7_set xdut.xsource.swn7 100
bswp8 swp8_set 0 v = {vdd} * on8(v(step))
rswp8 swp8_set xdut.xsource.swp8 100
bswn8 swn8_set 0 v = {vdd} * (1 - on8(v(step)))
rswn8 swn8_set xdut.xsource.swn8 100
bswp9 swp9_set 0 v = {vdd} * on9(v(step))
rswp9 swp9_set xdut.xsource.swp9 100
bswn9 swn9_set 0 v = {vdd} * (1 - on9(v(step)))
rswn9 swn9_set xdut.xsource.swn9 100
bswp10 swp10_set 0 v = {vdd} * on10(v(step))
rswp10 swp10_set xdut.xsource.swp10 100
bswn10 swn10_set 0 v = {vdd} * (1 - on10(v(step)))
rswn10 swn10_set xdut.xsource.swn10 100
bswp11 swp11_set 0 v = {vdd} * on11(v(step))
rswp11 swp11_set xdut.xsource.swp11 100
bswn11 swn11_set 0 v = {vdd} * (1 - on11(v(step)))
rswn11 swn11_set xdut.xsource.swn11 100
bswp12 swp12_set 0 v = {vdd} * on12(v(step))
rswp12 swp12_set xdut.xsource.swp12 100
bswn12 swn12_set 0 v = {vdd} * (1 - on12(v(step)))
rswn12 swn12_set xdut.xsource.swn12 100
bswp13 swp13_set 0 v = {vdd} * on13(v(step))
rswp13 swp13_set xdut.xsource.swp13 100
bswn13 swn13_set 0 v = {vdd} * (1 - on13(v(step)))
rswn13 swn13_set xdut.xsource.swn13 100
bswp14 swp14_set 0 v = {vdd} * on14(v(step))
rswp14 swp14_set xdut.xsource.swp14 100
bswn14 swn14_set 0 v = {vdd} * (1 - on14(v(step)))
rswn14 swn14_set xdut.xsource.swn14 100
bswp15 swp15_set 0 v = {vdd} * on15(v(step))
rswp15 swp15_set xdut.xsource.swp15 100
bswn15 swn15_set 0 v = {vdd} * (1 - on15(v(step)))
rswn15 swn15_set xdut.xsource.swn15 100
bswp16 swp16_set 0 v = {vdd} * on16(v(step))
rswp16 swp16_set xdut.xsource.swp16 100
bswn16 swn16_set 0 v = {vdd} * (1 - on16(v(step)))
rswn16 swn16_set xdut.xsource.swn16 100
bswp17 swp17_set 0 v = {vdd} * on17(v(step))
rswp17 swp17_set xdut.xsource.swp17 100
bswn17 swn17_set 0 v = {vdd} * (1 - on17(v(step)))
rswn17 swn17_set xdut.xsource.swn17 100
bswp18 swp18_set 0 v = {vdd} * on18(v(step))
rswp18 swp18_set xdut.xsource.swp18 100
bswn18 swn18_set 0 v = {vdd} * (1 - on18(v(step)))
rswn18 swn18_set xdut.xsource.swn18 100

* The options of benches/model/cells.sp. Each code is again reached by a transient, because a DC step
* of the gates alone still falls back to gmin stepping.
.options klu rshunt=1e12 noopiter itl2=20 trtol=1e6

.control
set num_threads=1
.include benches/include/gates.inc
save v(outp) v(outn) $gates

* CELL OUTPUTS
* the steps and 300 ns holds of benches/model/cells.sp, read at the end of each hold
alter @vstep[pwl] = [ 0 0 300n 0 300.02n 1 600n 1 600.02n 2 900n 2 900.02n 3 1200n 3 1200.02n 4 1500n 4 1500.02n 5 1800n 5 1800.02n 6 2100n 6 2100.02n 7 2400n 7 2400.02n 8 2700n 8 2700.02n 9 3000n 9 3000.02n 10 3300n 10 3300.02n 11 3600n 11 3600.02n 12 3900n 12 3900.02n 13 4200n 13 4200.02n 14 4500n 14 4500.02n 15 4800n 15 4800.02n 16 5100n 16 5100.02n 17 5400n 17 5400.02n 18 5700n 18 5700.02n 19 6000n 19 6000.02n 20 6300n 20 ]
tran 300n 6300n 300n 100n
linearize v(outp) v(outn) $gates
let index = vector(21)
setscale index
wrdata static.dat v(outp) v(outn) $gates

* OUTPUT IMPEDANCE at codes 0 and 255
alter vstep dc = 0
ac lin 1 1k 1k
wrdata static_impedance_0.dat real(v(outp)) imag(v(outn))
alter vstep dc = 19
ac lin 1 1k 1k
wrdata static_impedance_255.dat real(v(outp)) imag(v(outn))
.endc
.end
