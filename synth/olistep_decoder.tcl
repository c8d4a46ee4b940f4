yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/decoder

# ELABORATE
read_liberty -lib $liberty
read_slang rtl/olistep_decoder.sv
hierarchy -check -top olistep_decoder
synth -top olistep_decoder -flatten

# FLOPS
# The Q-only reset flop is kept because the Q and Q_N variant is slower from CLK to Q.
dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_*
# The output registers drive the retimer lines directly, so they are upsized instead of buffered.
chtype -set sg13g2_dfrbpq_2 o:* %ci1:+\[Q\] t:sg13g2_dfrbpq_1 %i

# CLOCK BUFFER
# One buf_8 drives the 27 clock pins so that CLK is a single light load. Driven directly
# from a buf_1, the clock edge at ss_cold is slow enough to push clock-to-output past 0.6 ns.
setattr -set clkbuf_sink 1 =sg13g2_dfrbpq_1/CLK =sg13g2_dfrbpq_2/CLK
clkbufmap -buf sg13g2_buf_8 X:A

# LOGIC
abc -liberty $liberty
opt_clean -purge

# CONSTANTS
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# CHECK AND WRITE
# Tcl has its own rename, so the Yosys command is called by its full name.
yosys rename -enumerate -pattern U% t:*
yosys rename -enumerate -pattern n% w:*
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr $out/olistep_decoder.v
write_json $out/olistep_decoder.json
