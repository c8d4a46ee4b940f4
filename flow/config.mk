export DESIGN_NAME = olistep_decoder
export DESIGN_NICKNAME = olistep_decoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(OLISTEP_ROOT)/rtl/olistep_decoder.sv
export SDC_FILE = $(OLISTEP_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Each output register drives its retimer line itself, so only the inputs get port buffers.
export BUFFER_PORTS_ARGS = -inputs

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# CLOCK TREE
# Liberty's fanout limit of 8 applies to the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# The tree is built of inverters because the insertion delay counts against the 0.6 ns output budget
# and a buffer level costs two stages. Every register sits two levels deep, so the clock keeps its
# sense. A register behind an odd number of levels would launch on the falling edge and fail the
# output budget by a half period.
export CTS_BUF_LIST = sg13g2_inv_16

# REPAIR
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.02
export TNS_END_PERCENT = 100

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
