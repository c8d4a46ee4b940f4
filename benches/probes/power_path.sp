Olistep power path probe: the power deck with the bias lines and the gated supplies saved beside the output
.include spice/olistep_array.spice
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

* KLU; this deck runs no .noise. trtol loosens only the step-size control
* trtol 40 gave 13.976 mW against 13.930 mW with 20 at tt, in 10 minutes alone against about 13
.options klu method=gear reltol=1e-3 trtol=40
.control
set num_threads=1
save i(vdda) outp outn v(xdut.xcore.xsteer.xsource.vbn) v(xdut.xcore.xsteer.xsource.vbc) v(xdut.xcore.vddag) v(xdut.xcore.vddagk)
tran 200p 101n 0 100p
wrdata power.dat i(vdda)
wrdata power_output.dat v(outp) v(outn)
wrdata power_path.dat v(xdut.xcore.xsteer.xsource.vbn) v(xdut.xcore.xsteer.xsource.vbc) v(xdut.xcore.vddag) v(xdut.xcore.vddagk)
.endc
.end
