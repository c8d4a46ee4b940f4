Olistep full-scale swing of olistep_steer with its loads, DC operating points at codes 0 and 255
.include spice/olistep_array.spice
.include spice/olistep_source.spice
.include spice/olistep_steer.spice
.include benches/include/supplies.inc
.include benches/include/cell_drivers.inc
.include benches/include/outputs.inc

vpd pd_src 0 dc 0
xpd pd pd_src vbench 0 sg13g2_buf_1

xdut outp outn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 db16 db17 db18 iref pd vddag vddagk vdda 0 olistep_steer

.options klu

.control
set num_threads=1
.include benches/include/gates.inc
save v(outp) v(outn) $gates

* CODE 0, the first entry of the cell order
alter vindex dc = 0
op
wrdata full_scale_0.dat v(outp) v(outn) $gates

* CODE 255, step 19 of the cell order
alter vindex dc = 19
op
wrdata full_scale_255.dat v(outp) v(outn) $gates
.endc
.end
