PYTHON ?= python3
CELLS := olistep_unit olistep_load olistep_bias olistep_swdrive olistep_retimer olistep_clkbuf
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all build netlists generated decoder stimulus test logic-test rules vss-drop sweep signoff clean

all: build

build: netlists generated decoder stimulus

# LEAF CELLS
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch scripts/netlist_xschem.sh
	scripts/netlist_xschem.sh $< build/netlist

# GENERATED SOURCES, rebuilt beside the committed copies
generated:
	mkdir -p build/array build/xschem build/benches
	$(PYTHON) scripts/make_segment_map.py build/array/segment_map.txt
	$(PYTHON) scripts/make_array.py build/array/segment_map.txt build/array/olistep_array.spice
	$(PYTHON) scripts/make_bias_sch.py build/xschem/olistep_bias.sch
	$(PYTHON) scripts/make_drive_sch.py build/xschem
	$(PYTHON) scripts/make_unit_mismatch.py build/benches/unit_mismatch.sp
	$(PYTHON) scripts/make_static_drivers.py cell build/benches/cell_drivers.inc
	$(PYTHON) scripts/make_static_drivers.py gray build/benches/gray_drivers.inc

# DECODER, synthesised to kit cells and written as SPICE
decoder:
	synth/build.sh

stimulus:
	$(PYTHON) -m olistep_measure.measure stimulus build/stimulus

# CHECKS
test: logic-test
	$(PYTHON) -m pytest -q tests

# the bench's last line must be BENCH PASS
logic-test:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/olistep_decoder_tb rtl/olistep_decoder.sv tb/olistep_decoder_tb.sv
	vvp -n build/logic/olistep_decoder_tb > build/logic/olistep_decoder_tb.log
	tail -n 1 build/logic/olistep_decoder_tb.log | grep -qx 'BENCH PASS' || { cat build/logic/olistep_decoder_tb.log; exit 1; }

# drawn array: the kit's LU.b and wide-line spacing rules, and the VSS drop of the drawn grid
rules:
	$(PYTHON) scripts/check_rules.py build/layout/olistep_array.gds olistep_array

vss-drop:
	$(PYTHON) scripts/vss_drop.py build/layout/olistep_array_vss.spice --map array/segment_map.txt

# FULL CODE SWEEP, outside CI: ten samples at tt, set beside the linearity bench's samples of the same seeds
sweep: build
	signoff sim benches/sweep.toml sweep --corner tt --samples 10
	signoff sim signoff/olistep.toml linearity --corner tt --samples 10
	$(PYTHON) scripts/compare_sweep.py build/signoff/sweep.sim.sweep/spec/sweep build/signoff/olistep.sim.linearity/spec/linearity tt

signoff: build
	signoff run signoff/olistep.toml

clean:
	rm -rf build
