PYTHON ?= python3
CELLS := olistep_unit olistep_load olistep_bias olistep_swdrive olistep_retimer olistep_clkbuf olistep_header
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all build netlists generated decoder flow logic stimulus layout layout-plot test logic-test model-lint model-test rules vss-drop sweep model-agreement crossings signoff clean

all: build

build: netlists generated decoder flow logic stimulus layout

# LEAF CELLS
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch scripts/netlist_xschem.sh
	scripts/netlist_xschem.sh $< build/netlist

# GENERATED SOURCES, rebuilt beside the committed copies
generated:
	mkdir -p build/array build/benches
	$(PYTHON) scripts/make_segment_map.py build/array/segment_map.txt
	$(PYTHON) scripts/make_array.py build/array/segment_map.txt build/array/olistep_array.spice
	$(PYTHON) scripts/make_unit_mismatch.py build/benches/unit_mismatch.sp
	$(PYTHON) scripts/make_static_drivers.py cell build/benches/cell_drivers.inc
	$(PYTHON) scripts/make_static_drivers.py gray build/benches/gray_drivers.inc
	$(PYTHON) scripts/make_static_source.py spice/olistep_source.spice build/benches/olistep_source_static.spice

# DECODER, synthesised to kit cells and written as SPICE
decoder:
	synth/build.sh

# the stock OpenROAD flow, placed and routed into build/flow
flow:
	flow/run.sh

# nominal model parameters and the compiled bench of the logic command bench
logic:
	$(PYTHON) scripts/logic_bench.py --build-only --out build/logic

stimulus:
	$(PYTHON) -m olistep_measure.measure stimulus build/stimulus

# DRAWN ARRAY, with the schematic that LVS compares it with
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/olistep_array.gds build/netlist/olistep_array.spice

build/layout/olistep_array.gds build/layout/olistep_array_vss.spice &: layout/olistep_array.tcl array/segment_map.txt
	mkdir -p build/layout
	rm -f build/layout/olistep_array.gds build/layout/olistep_array_vss.spice
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/olistep_array.tcl < /dev/null > build/layout/magic.log 2>&1
	test -s build/layout/olistep_array.gds -a -s build/layout/olistep_array_vss.spice || { cat build/layout/magic.log; exit 1; }

build/netlist/olistep_array.spice: build/netlist/olistep_unit.spice spice/olistep_array.spice
	cat $^ > $@

layout-plot: build/layout/olistep_array.gds
	klayout -b -r doc/plots/olistep_array_layout.py -rd gds=$< -rd png=doc/plots/olistep_array_layout.png -rd size=500

# CHECKS
test: logic-test model-lint model-test
	$(PYTHON) -m pytest -q tests

# the decoder inside the model: every check and the reset must pass
logic-test:
	mkdir -p build/logic
	$(PYTHON) scripts/logic_bench.py --out build/logic > build/logic/logic_bench.log
	grep -qx 'bench_failures = 0' build/logic/logic_bench.log && grep -qx 'reset_unknowns = 0' build/logic/logic_bench.log \
	  || { cat build/logic/logic_bench.log; exit 1; }

# REAL-NUMBER MODEL
# The model's output delays depend on its parameter file, so Verilator is told that a zero delay is legal.
MODEL_LINT := verilator --lint-only --timing --sched-zero-delay --timescale 1ns/1ps

model-lint:
	$(MODEL_LINT) --top-module olistep_model model/olistep_model.sv rtl/olistep_decoder.sv
	$(MODEL_LINT) --top-module olistep_model_tb model/olistep_model_tb.sv model/olistep_model.sv rtl/olistep_decoder.sv

# nominal parameters counted from the array netlist, every code played through the decoder
model-test:
	$(PYTHON) -m olistep_measure.model alone build/model

# drawn array: the kit's LU.b and wide-line spacing rules, and the VSS drop of the drawn grid
rules: layout
	$(PYTHON) scripts/check_rules.py build/layout/olistep_array.gds olistep_array

vss-drop: layout
	$(PYTHON) scripts/vss_drop.py build/layout/olistep_array_vss.spice --map array/segment_map.txt

# FULL CODE SWEEP, outside CI: ten samples at tt, set beside the linearity bench's samples of the same seeds
sweep: build
	signoff sim benches/sweep.toml sweep --corner tt --samples 10
	signoff sim signoff/olistep.toml linearity --corner tt --samples 10
	$(PYTHON) scripts/compare_sweep.py build/signoff/sweep.sim.sweep/spec/sweep build/signoff/olistep.sim.linearity/spec/linearity tt

# MODEL AGAINST THE FULL SWEEP, outside CI: the model bench of each of the five tt samples with its 256-code sweep
model-agreement: build
	signoff sim -j 5 benches/model.toml model --corner tt --samples 5

# CROSSINGS, outside CI: each block's short bench once at every crossing of the ranges, one run at a time
CROSSINGS := ss_hot_low ff_cold_high ff_hot_low ss_cold_bcs ff_hot_wcs
CROSSING_BENCHES := rout array_rout full_scale_dc
# block decks that take their corner from scripts/run_block.py
CROSSING_BLOCKS := decoder bias_wake drive_path

# Every run goes on after a failure, so the table shows them all; the table script sets the exit status.
crossings: build
	rm -rf build/crossings $(foreach block,$(CROSSING_BLOCKS),$(CROSSINGS:%=build/blocks/$(block)_%))
	mkdir -p $(CROSSING_BENCHES:%=build/crossings/%)
	for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSINGS); do \
	    echo "signoff sim $$bench --corner $$corner"; \
	    signoff sim -j 1 --out build/crossings/$$bench/$$corner benches/crossings.toml $$bench --corner $$corner \
	      > build/crossings/$$bench/$$corner.log 2>&1 || true; \
	  done; \
	done
	for block in $(CROSSING_BLOCKS); do \
	  $(PYTHON) scripts/run_block.py benches/blocks/$$block.sp crossings || true; \
	done
	$(PYTHON) scripts/crossings_table.py benches/crossings.toml build/crossings build/blocks \
	  --blocks $(CROSSING_BLOCKS) --out build/crossings/table.md

signoff: build
	signoff run signoff/olistep_array.toml
	signoff run signoff/olistep.toml

clean:
	rm -rf build
