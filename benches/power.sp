Olistep analog supply power of olistep_dac with a 32-sample sine near one third of 400 MS/s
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
* trtol 40 gave 13.976 mW against 13.930 mW with 20 at tt, in 10 minutes alone against about 13.
* Steps of 50 ps at most: the error record then reads within 0.6 dB of a run with reltol 1e-4 and
* 20 ps steps at tt, ss_cold and ff_hot, in about the time of 100 ps; 100 ps read 1.6 dB and 1.9 dB
* better than that run at tt and ss_cold, and the deck's first 200 ps stopped with a timestep too small
.options klu method=gear reltol=1e-3 trtol=40
.control
set num_threads=1
save i(vdda) outp outn
tran 200p 101n 0 50p
wrdata power.dat i(vdda)
wrdata power_output.dat v(outp) v(outn)
.endc
.end
