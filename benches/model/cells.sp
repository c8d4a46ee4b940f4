Olistep model bench, the cell codes of olistep_steer as the linearity bench takes them, with the output impedance at codes 0 and 255
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.include spice/olistep_source.spice
.include spice/olistep_steer.spice
.include benches/include/supplies.inc
.include benches/include/cell_drivers.inc
.include benches/include/outputs.inc

vpd pd_src 0 dc 0
xpd pd pd_src vbench 0 sg13g2_buf_1

* OUTPUT PROBES
* The instances and their order are those of benches/linearity.sp, so that a seed draws the same
* mismatch in both decks.
iprobe_p 0 outp dc 0 ac 1 0
iprobe_n 0 outn dc 0 ac 1 90

xdut outp outn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 db16 db17 db18 iref pd vddag vddagk vdda 0 olistep_steer

* KLU; this deck runs no .noise. The ring pads' common-source nodes float whenever both of their
* switches are off, and at -40 C their leakage is too small for a regular matrix, so every node gets a
* 1 Tohm shunt (10 pA at 10 V, about 1e-8 LSB).
* Each code is reached by a transient from the code before, not by a DC step. A DC step that flips a
* driver fails Newton and restarts gmin stepping from zero (about 160 iterations a code), while the
* transient carries the driver across in about 22 time points. Only the held levels are read, so trtol is
* raised until Newton alone sets the time step. noopiter and itl2 still serve the gmin stepping of the
* operating points at code 0 and of the AC points.
.options klu rshunt=1e12 noopiter itl2=20 trtol=1e6

.control
set num_threads=1
.include benches/include/gates.inc
save v(outp) v(outn) $gates

* CELL OUTPUTS
* one driver more a code: codes 0, 1, 3, 7, 15, then 31 to 255 one thermometer segment at a time, then 254
* vindex moves to the next step in 20 ps and holds it until the next 300 ns mark, where it is read. A
* 100 ns hold left the slowest code 1.4 uV from its DC level, and 300 ns leaves every output within
* 0.5 uV. A 1 ns ramp took a sixth fewer iterations at tt but stopped at ff_hot with a timestep too
* small, while the 20 ps ramp places both input changes of a driver next to a breakpoint.
alter @vindex[pwl] = [ 0 0 300n 0 300.02n 1 600n 1 600.02n 2 900n 2 900.02n 3 1200n 3 1200.02n 4 1500n 4 1500.02n 5 1800n 5 1800.02n 6 2100n 6 2100.02n 7 2400n 7 2400.02n 8 2700n 8 2700.02n 9 3000n 9 3000.02n 10 3300n 10 3300.02n 11 3600n 11 3600.02n 12 3900n 12 3900.02n 13 4200n 13 4200.02n 14 4500n 14 4500.02n 15 4800n 15 4800.02n 16 5100n 16 5100.02n 17 5400n 17 5400.02n 18 5700n 18 5700.02n 19 6000n 19 6000.02n 20 6300n 20 ]
* Saving from 300 ns with a 300 ns step makes linearize keep exactly the 21 hold ends, and the step
* number then replaces time as the scale.
tran 300n 6300n 300n 100n
linearize v(outp) v(outn) $gates
let step = vector(21)
setscale step
wrdata cells.dat v(outp) v(outn) $gates

* OUTPUT IMPEDANCE at codes 0 and 255
alter vindex dc = 0
ac lin 1 1k 1k
wrdata impedance_0.dat real(v(outp)) imag(v(outn))
alter vindex dc = 19
ac lin 1 1k 1k
wrdata impedance_255.dat real(v(outp)) imag(v(outn))
.endc
.end
