Olistep dynamic bench, olistep_dac on the power deck's 32-sample sine near one third of 400 MS/s
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.include spice/olistep_source.spice
.include spice/olistep_steer.spice
.include spice/olistep_core.spice
.include spice/olistep_dac.spice
.include build/decoder/olistep_decoder.spice
.include benches/include/supplies.inc
.include benches/include/clock.inc
.include benches/include/outputs.inc
vddd vddd 0 {vddd}

.include benches/include/sine.inc

xdut outp outn d0 d1 d2 d3 d4 d5 d6 d7 clk rst_n pd iref vdda vddd 0 olistep_dac

* The power deck's options and its bound of 50 ps on the step (see benches/power.sp).
.options klu method=gear reltol=1e-3 trtol=40
.control
set num_threads=1
save v(outp) v(outn)
tran 200p 101n 0 50p
wrdata sine.dat v(outp) v(outn)
.endc
.end
