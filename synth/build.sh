#!/usr/bin/env bash
# Synthesise olistep_decoder to sg13g2_stdcell and write its Verilog and SPICE netlists.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
out=build/decoder
cd "$root"
mkdir -p "$out"

# yosys-abc writes its scratch files under TMPDIR
TMPDIR=/tmp yosys -q -l "$out/yosys.log" -c synth/olistep_decoder.tcl

ports="CLK RST_N $(printf 'D%d ' {0..7})$(printf 'THERM%d ' {0..14})$(printf 'BIN%d ' {0..3})"
python3 synth/netlist_spice.py "$out/olistep_decoder.json" "$cells" "$out/olistep_decoder.spice" --ports "$ports"
