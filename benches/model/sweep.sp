Olistep model bench, full DC code sweep of olistep_steer in Gray order, with the output impedance at codes 0 and 255
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.include spice/olistep_source.spice
.include spice/olistep_steer.spice
.include benches/include/supplies.inc
.include benches/include/gray_drivers.inc
.include benches/include/outputs.inc

vpd pd_src 0 dc 0
xpd pd pd_src vbench 0 sg13g2_buf_1

* OUTPUT PROBES
* The instances and their order are those of benches/linearity.sp, so that a seed draws the same
* mismatch in both decks.
iprobe_p 0 outp dc 0 ac 1 0
iprobe_n 0 outn dc 0 ac 1 90

xdut outp outn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 db16 db17 db18 iref pd vddag vddagk vdda 0 olistep_steer

* KLU, the 1 Tohm node shunt and the Newton settings of the linearity deck, in whole steps of one
* driver. Every step still falls back to gmin stepping, at about 190 iterations and 7 s a step at tt;
* the half steps of benches/sweep.sp were slower still (63 half steps past 5.8 minutes against 32 whole
* steps in 3.8).
.options klu rshunt=1e12 noopiter itl2=20

.control
set num_threads=1
.include benches/include/gates.inc
save v(outp) v(outn) $gates

* ALL CODES
dc vindex 0 255 1
wrdata sweep.dat v(outp) v(outn) $gates

* OUTPUT IMPEDANCE
* code 255 is step 245 of the Gray order
alter vindex dc = 0
ac lin 1 1k 1k
wrdata impedance_0.dat real(v(outp)) imag(v(outn))
alter vindex dc = 245
ac lin 1 1k 1k
wrdata impedance_255.dat real(v(outp)) imag(v(outn))
.endc
.end
