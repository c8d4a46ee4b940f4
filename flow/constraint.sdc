current_design olistep_decoder

set clk_period 2.5
create_clock -name clk -period $clk_period [get_ports CLK]

# DRIVERS AND LOADS
# CLK gets an edge rate, not a driving cell, because the output budget counts from the edge at the pin
# and a driving cell would add its own delay ahead of it. The pin carries about 50 fF (the root
# inverter and its wire), which the benches' sg13g2_buf_8 clock driver brings up in 0.056 ns at the
# slow corner. A buf_1 would take 0.32 ns.
set_input_transition 0.15 [get_ports CLK]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {D[*] RST_N}]
# Each output drives one retimer D input, 2.4 fF at most over the corners in ngspice.
set_load 0.0024 [all_outputs]

# INPUTS
set inputs [get_ports {D[*] RST_N}]
set_input_delay -clock clk -max 0.5 $inputs
set_input_delay -clock clk -min 0.0 $inputs

# OUTPUTS
# The retimers capture on the falling edge, so every output must settle 0.6 ns after the rising edge at the CLK pin.
set outputs [get_ports {THERM[*] BIN[*]}]
set_output_delay -clock clk -max [expr {$clk_period - 0.6}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
