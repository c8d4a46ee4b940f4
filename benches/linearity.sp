Olistep linearity from the switched cells of olistep_steer, DC operating points at 21 codes
.include spice/olistep_array.spice
.include spice/olistep_source.spice
.include spice/olistep_steer.spice
.include benches/include/supplies.inc
.include benches/include/cell_drivers.inc
.include benches/include/outputs.inc

vpd pd_src 0 dc 0
xpd pd pd_src vbench 0 sg13g2_buf_1

* OUTPUT PROBES
* small-signal current into each output, 90 degrees apart, so one AC run gives both impedances
iprobe_p 0 outp dc 0 ac 1 0
iprobe_n 0 outn dc 0 ac 1 90

xdut outp outn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 db16 db17 db18 iref pd vdda 0 olistep_steer

* KLU; this deck runs no .noise. The ring pads' common-source nodes float whenever both of their
* switches are off, and at -40 C their leakage is too small for a regular matrix, so every node gets a
* 1 Tohm shunt (10 pA at 10 V, about 1e-8 LSB).
* A step that flips a driver needs gmin stepping whatever the step, so the sweep takes whole codes (no
* make states between them), skips the operating-point retry (noopiter) and gives up plain Newton after
* 20 iterations (itl2): half the iterations of the default, with the same levels.
.options klu rshunt=1e12 noopiter itl2=20

.control
set num_threads=1
.include benches/include/gates.inc
save v(outp) v(outn) $gates

* CELL OUTPUTS
* one driver more a step: codes 0, 1, 3, 7, 15, then 31 to 255 one thermometer segment at a time, then 254
dc vindex 0 20 1
wrdata linearity.dat v(outp) v(outn) $gates

* OUTPUT IMPEDANCE at codes 0 and 255
alter vindex dc = 0
ac lin 1 1k 1k
wrdata impedance_0.dat real(v(outp)) imag(v(outn))
alter vindex dc = 19
ac lin 1 1k 1k
wrdata impedance_255.dat real(v(outp)) imag(v(outn))
.endc
.end
