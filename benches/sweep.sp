Olistep full DC code sweep of olistep_steer, all 256 codes with one driver moved per step
.include spice/olistep_array.spice
.include spice/olistep_source.spice
.include spice/olistep_steer.spice
.include benches/include/supplies.inc
.include benches/include/gray_drivers.inc
.include benches/include/outputs.inc

vpd pd_src 0 dc 0
xpd pd pd_src vbench 0 sg13g2_buf_1

* OUTPUT PROBES
* kept as in the linearity bench, so that both decks draw the same mismatch for a seed
iprobe_p 0 outp dc 0 ac 1 0
iprobe_n 0 outn dc 0 ac 1 90

xdut outp outn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 db16 db17 db18 iref pd vddag vddagk vdda 0 olistep_steer

* KLU; this deck runs no .noise. The ring pads' common-source nodes float whenever both of their
* switches are off, and at -40 C their leakage is too small for a regular matrix, so every node gets a
* 1 Tohm shunt (10 pA at 10 V, about 1e-8 LSB).
.options klu rshunt=1e12

.control
set num_threads=1
.include benches/include/gates.inc
save v(outp) v(outn) $gates

* ALL CODES
* the sweep index visits the codes in the Gray order of the driver include; the measurement sorts them
dc vindex 0 255 0.5
wrdata sweep.dat v(outp) v(outn) $gates
.endc
.end
