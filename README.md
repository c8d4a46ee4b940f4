# Olistep

Olistep is an 8-bit, 400 MS/s segmented current-steering transmit DAC for the line driver of an
energy-efficient Ethernet PHY, on IHP SG13G2 with 1.2 V sg13_lv devices (VDDA 1.08 to 1.32 V,
-40 to 105 C). The four most significant bits select fifteen thermometer segments of sixteen unit
cells and the four least significant bits select binary segments of eight, four, two and one unit.
All 255 units are one cascoded cell of 31.4 uA, so full scale is 8 mA. Each output carries an on-chip
50 ohm rppd load to VDDA beside the 50 ohm bench termination, for 200 mV of swing per side. The DAC
sleeps in power-down and must settle within 100 ns of wake-up.

This is the third release. Every transistor row of the specification is run at tt, ss_cold and ff_hot
with fixed-seed mismatch, and the unit-cell array is drawn in Magic (DRC and LVS clean), so every
bench simulates its extraction. A real-number SystemVerilog model of the whole DAC takes its parameters
from transistor runs of the same corner and seed, the decoder is placed and routed at 400 MHz by the
kit's stock OpenROAD flow, and `doc/datasheet.rst` is written for the team that integrates the IP.

## Block diagram

```
D[7:0], RST_N -> olistep_decoder (VDDD) -THERM[14:0], BIN[3:0]-> 19 x olistep_retimer -> 19 x olistep_swdrive -SWP, SWN-> olistep_array -> OUTP, OUTN
CLK ---------+-> (rising edge)                                      ^ CK (falling edge of CLK)                               ^ VBN, VBC     |
             +-> olistep_clkbuf (VDDAGK, gated by PD) --------------+                                                        |              +- olistep_load
IREF (100 uA) -> olistep_bias (VDDA) ---------------------------------------------------------------------------------------+
PD ------------> olistep_bias, olistep_clkbuf, olistep_retimer, olistep_swdrive, olistep_header
VDDA ----------> olistep_header -> VDDAG (retimers, drivers), VDDAGK (clock buffer), both cut and held at VSS in power-down
```

| level | file | contents |
|---|---|---|
| olistep_source | spice/olistep_source.spice | bias, 19 switch drivers, array, olistep_header |
| olistep_steer | spice/olistep_steer.spice | olistep_source and the loads; stores nothing, so DC benches have one operating point per code |
| olistep_core | spice/olistep_core.spice | clock buffer, 19 retimers, olistep_steer |
| olistep_dac | spice/olistep_dac.spice | decoder and olistep_core |

Leaf cells are xschem schematics in `xschem/`, drawn by hand and netlisted at build time. Each gives the
reason for its device sizes beside the devices, the bias and driver cells also note their operating
point at tt, and MOS junction areas follow the kit's formula in `scripts/junctions.py`. olistep_array
is typed out by `scripts/make_array.py` from `array/segment_map.txt`, which `scripts/make_segment_map.py`
types out.
`layout/olistep_array.tcl` draws the same array from the same map in Magic (`make layout`); a picture of
it is `doc/plots/olistep_array_layout.png`. `signoff/olistep_array.toml` checks its DRC, LVS and output
impedance alone, and `signoff/olistep.toml` simulates its extraction in every bench of the DAC.
The decoder (`rtl/olistep_decoder.sv`) is synthesised by Yosys to sg13g2_stdcell and written as SPICE
of the kit's cells (`synth/build.sh`), so it runs as transistors in ngspice. `flow/run.sh` (`make flow`)
places and routes the same RTL with the stock flow in `$FLOW_HOME` at 400 MHz, with the slow and fast
corners, a 5 % derate and every output within 0.6 ns of the CLK pin's rising edge at the slow corner.

The real-number model `model/olistep_model.sv` runs the decoder RTL and nineteen segment currents in
Icarus or Verilator. The command bench `model` writes its parameter file from the transistor decks of
each sample (the cell codes of the static path with every switch gate set by the bench, a full-scale
step and a release from power-down) and prints the model's figures. It holds the model's INL against
the cell codes of the whole DAC, summed to every code as the linearity bench does, from the same seed.
`make model-agreement` holds it against the full 256-code DC sweep of each sample instead.

## Ports of olistep_dac

| port | direction | description |
|---|---|---|
| VDDA | supply | analog 1.2 V |
| VDDD | supply | decoder 1.2 V |
| VSS | ground | common ground and substrate |
| CLK | input | 400 MHz sample clock; decoder on the rising edge, retimers on the falling edge |
| RST_N | input | decoder reset, low active, asynchronous |
| D[7:0] | input | offset-binary code; 0 puts all current into OUTN |
| PD | input | power-down, high active |
| IREF | input | 100 uA reference sunk into the IP |
| OUTP, OUTN | output | current outputs, each with its on-chip 50 ohm load to VDDA |

## Results

The array figures come from its extraction (capacitance only); the other leaf cells are schematics
with junction areas and estimated wire loads. Figures marked model come from the real-number model,
and the decoder's timing from its routed layout, extracted by the flow. Every figure below comes from a
clean-clone run of `bash .ci/run` (empty HOME, 8 cores, eight runs at once) on 2026-12-25, except where
the run column names another.

| row (bench) | limit | tt | ss_cold | ff_hot | run | state |
|---|---|---|---|---|---|---|
| function_tt, function, code error (function) | at most 1.0 LSB | 0.222 LSB | 0.703 LSB | 0.121 LSB | CI | met |
| full_scale_tt, full_scale (function) | 384 to 416, 360 to 440 mV | 400.3 mV | 402.3 mV | 399.6 mV | CI | met |
| inl (linearity, 10 samples a corner) | at most 0.75 LSB | 0.08 to 0.35 | 0.10 to 0.42 | 0.08 to 0.28 | CI | met |
| inl_single_ended (linearity) | at most 0.75 LSB | 0.10 to 0.38 | 0.12 to 0.45 | 0.10 to 0.31 | CI | met |
| dnl (linearity) | at most 0.5 LSB | 0.08 to 0.21 | 0.10 to 0.26 | 0.07 to 0.18 | CI | met |
| dnl_single_ended (linearity) | at most 0.5 LSB | 0.08 to 0.21 | 0.10 to 0.26 | 0.07 to 0.18 | CI | met |
| rout_outp, rout_outn (rout) | at least 20 kohm | 55.1 kohm | 67.5 kohm | 47.7 kohm | CI | met |
| array_rout (array alone, signoff/olistep_array.toml) | at least 20 kohm | 55.8 kohm | 66.4 kohm | 48.6 kohm | CI | met |
| settling_rise / settling_fall (settling) | at most 2.0 ns | 0.97 / 0.97 ns | 1.29 / 1.29 ns | 0.82 / 0.81 ns | CI | met |
| vbn_error, project row (settling) | at most 0.2 mV | 0.112 mV | 0.113 mV | 0.105 mV | CI | met |
| cs_min, project row (settling) | at least 0.30 V | 0.562 V | 0.406 V | 0.739 V | CI | met |
| wake (wake) | at most 100 ns | 43.9 ns | 40.5 ns | 41.7 ns | CI | met |
| pd_current (pd_current) | at most 5 uA | | | 15.47 uA (15.48 with the reference on) | CI | unmet after three attempts, pending |
| power (power) | at most 24 mW | 13.98 mW | | | CI | met |
| unit_sigma, project row (unit_mismatch, 3 draws of 300 units) | at most 1.9 % | 1.31 to 1.53 % | 1.57 to 1.83 % | 1.05 to 1.23 % | CI | met |
| sfdr, stretch (model, tone near fs/3) | at least 48 dBc | 67.4 dBc (62.4 to 67.4 over the 5 samples) | | | CI, model | met |
| model_dnl, project row (model_alone) | at most 0.5 LSB | 7.7e-7 LSB | | | CI, model | met |
| model_agreement (model against the full sweep, 5 samples) | at most 0.15 LSB | 0.00034 to 0.00036 LSB | | | `make model-agreement`, model | met outside CI, pending in CI for its length |
| decoder_bench, decoder_reset (logic) | 0 failures, 0 unknowns | 0, 0 (3237 output and 1574 level checks) | | | CI, model | met |
| decoder_setup_slow / _fast (flow) | at least 0 ns | 0.124 / 0.370 ns | | | CI, routed | met |
| decoder_hold_slow / _fast (flow) | at least 0 ns | 0.284 / 0.103 ns | | | CI, routed | met |
| decoder_routing (flow) | 0 | 0 violations | | | CI, routed | met |

The drawn array passes DRC and LVS (`signoff run signoff/olistep_array.toml` ended SIGNOFF PASS), its
VSS segment means agree within 0.061 mV (`make vss-drop`, limit 0.15 mV), and the project's own rule
script finds no LU.b or wide-line spacing violation (`make rules`). `signoff run signoff/olistep.toml`
ends SIGNOFF OPEN: every failing item is on `signoff/pending`. Besides the power-down current, that
list holds the model's agreement with the full sweep, met by `make model-agreement` but too long for
CI (about 33 minutes a sample), and the review case still open on the drawn line (the make-before-break
crossing at the far end of a switch-gate line, judged on the driver-path block bench). The datasheet is
`doc/datasheet.rst`; its curves and table are drawn from the CI run by `scripts/make_datasheet_plots.py`.

### Time of the sign-off runs

From the same clean-clone CI run, eight runs at once on 8 cores (`scripts/ci_times.py`, printed by
`.ci/run`); CI took 33 minutes in all, the decoder's flow (about 3 minutes) included.

| bench | corner | runs | minutes a run (mean, longest) | core-minutes |
|---|---|---|---|---|
| function | tt, ss_cold, ff_hot | 3 | 15.0, 15.2 | 45.0 |
| linearity | tt | 10 | 2.6, 2.7 | 25.8 |
| linearity | ss_cold | 10 | 2.2, 2.5 | 22.2 |
| linearity | ff_hot | 10 | 1.7, 1.9 | 17.5 |
| model (5 samples and the nominal run) | tt | 6 | 4.3, 4.6 | 25.6 |
| wake | tt, ss_cold, ff_hot | 3 | 8.1, 8.6 | 24.2 |
| power | tt | 1 | 10.4 | 10.4 |
| pd_current | ff_hot | 1 | 7.4 | 7.4 |
| settling | tt, ss_cold, ff_hot | 3 | 3.3, 3.5 | 9.9 |
| rout | tt, ss_cold, ff_hot | 3 | 0.8, 0.9 | 2.5 |
| unit_mismatch | tt, ss_cold, ff_hot | 9 | 0.2, 0.2 | 1.4 |
| model_alone, logic, flow | once | 3 | 0.1, 0.1 | 0.2 |
| array_rout (olistep_array) | tt, ss_cold, ff_hot | 3 | 0.6, 0.8 | 1.8 |
| planted faults (bias_replica_width on rout; the other three on short runs) | | 6 | 0.7, 2.4 | 4.0 |
| total | | 71 | longest 15.2 | 197.9 |

The whole sign-off took 197.9 core-minutes, under the target of 200. One run passed the 15 minutes a
run may take while eight run at once: the function transient at ss_cold took 15.2 minutes (14.9 at tt
and ff_hot), against 14.2 for the same deck in the CI run before. It stays far from the 30 minutes at
which signoff stops a run, so the verdict does not hang on it, and it is listed as an open item in the
design notes.

## Set-up

The project needs the tools of this machine's image on PATH: xschem, ngspice, Magic, Netgen, KLayout,
Yosys, Icarus Verilog, Verilator, OpenROAD with the OpenROAD flow scripts in `FLOW_HOME`
(`/opt/orfs/flow`), GNU make, Python 3 with numpy, pytest and the klayout module (matplotlib only for
`scripts/make_datasheet_plots.py`), and the sign-off
command `signoff`, with the IHP SG13G2 kit under `PDK_ROOT` (`/opt/pdk`). `signoff` is the project's
sign-off tool. Its last line is its verdict, and only `SIGNOFF PASS` is signed off.

```
make signoff    # builds everything (netlists, array layout, decoder and its flow) and runs signoff on every configuration
make test       # the decoder's Icarus bench inside the model, the model's lint, and the measurement, generator and rule-script tests
```

`bash .ci/run` installs the Python packages, builds everything from source, runs the tests, the
array's rule script (`make rules`) and its VSS drop (`make vss-drop`), and then `signoff run` whole on
every configuration in `signoff/`. Items not met or not built yet are listed in `signoff/pending`,
which CI prints. Longer runs stay out of CI as make targets: `make sweep` (the full 256-code DC sweep
beside the linearity bench; its ten tt samples agree with the linearity bench within 0.0005 LSB, recorded
in `doc/design_notes.rst`), `make model-agreement` (the model bench with the full sweep of each of its
five tt samples, about 33 minutes a sample, recorded in the design notes) and `make crossings` (the
short benches at the crossings of the ranges).

## Documents

- `doc/error_budget.rst`: the unit-sigma and output-impedance bounds, and the choice of the 4/4 split.
- `doc/design_review.rst`: the failing cases found in the plan and the test or run that covers each.
- `doc/design_notes.rst`: sizing, operating points and every design failure met, with cause and fix.
- `doc/datasheet.rst`: the datasheet for the team that integrates the IP.
