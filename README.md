# Olistep

Olistep is an 8-bit, 400 MS/s segmented current-steering transmit DAC for the line driver of an
energy-efficient Ethernet PHY, on IHP SG13G2 with 1.2 V sg13_lv devices (VDDA 1.08 to 1.32 V,
-40 to 105 C). The four most significant bits select fifteen thermometer segments of sixteen unit
cells and the four least significant bits select binary segments of eight, four, two and one unit.
All 255 units are one cascoded cell of 31.4 uA, so full scale is 8 mA. Each output carries an on-chip
50 ohm rppd load to VDDA beside the 50 ohm bench termination, for 200 mV of swing per side. The DAC
sleeps in power-down and must settle within 100 ns of wake-up.

This is the fourth release. Every transistor row of the specification is run at tt, ss_cold and
ff_hot with fixed-seed mismatch, and the unit-cell array is drawn in Magic (DRC and LVS clean), so
every bench simulates its extraction. The clock buffer, retimers and switch drivers run on internal
rails that olistep_header cuts in power-down, which brings the power-down current within its limit. A
real-number SystemVerilog model of the whole DAC takes its parameters from transistor runs of the same
corner and seed and is held against the transistors in CI, the decoder is placed and routed at
400 MHz by the kit's stock OpenROAD flow, and `doc/datasheet.rst` is written for the team that
integrates the IP.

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
types out. The map rings the 255 units with dummies. The 49 output dummies keep their drains on OUTP and
OUTN with their gates, VBN and VBC at VSS, so that both outputs keep the same load while each binary line
drives only its own units, and the other 20 tie every terminal to VSS.
`layout/olistep_array.tcl` draws the same array from the same map in Magic (`make layout`); a picture of
it is `doc/plots/olistep_array_layout.png`. `signoff/olistep_array.toml` checks its DRC, LVS and output
impedance alone, and `signoff/olistep.toml` simulates its extraction in every bench of the DAC.
The decoder (`rtl/olistep_decoder.sv`) is synthesised by Yosys to sg13g2_stdcell and written as SPICE
of the kit's cells (`synth/build.sh`), so it runs as transistors in ngspice. `flow/run.sh` (`make flow`)
places and routes the same RTL with the stock flow in `$FLOW_HOME` at 400 MHz, with the slow and fast
corners, a 5 % derate and every output within 0.6 ns of the CLK pin's rising edge at the slow corner.

The real-number model `model/olistep_model.sv` runs the decoder RTL and nineteen segment currents in
Icarus or Verilator. Each switched line lands its own delay after its retimer and moves its own edge
charge onto each output, so the model's continuous output carries the dynamic error of the switch
gates. The command bench `model` writes its parameter file from the transistor decks of each sample
(the cell codes of the static path with every switch gate set by the bench, a full-scale step, a
release from power-down, and single-line edges of olistep_steer on its own drivers) and prints the
model's figures. It holds the model's INL against the cell codes of the whole DAC, summed to every code
as the linearity bench does, from the same seed, and takes the stretch SFDR from the model's continuous
output. `make model-agreement` holds the INL against the full 256-code DC sweep of each sample instead.
The command bench `dynamic` holds the model's SFDR on the power deck's 32-sample sine against that of
the whole DAC at tt.

## Ports of olistep_dac

| port | direction | description |
|---|---|---|
| VDDA | supply | analog 1.2 V |
| VDDD | supply | decoder 1.2 V |
| VSS | ground | common ground and substrate |
| CLK | input | 400 MHz sample clock; decoder on the rising edge, retimers on the falling edge |
| RST_N | input | decoder reset, low active, asynchronous |
| D[7:0] | input | offset-binary code; 0 puts all current into OUTN |
| PD | input | power-down, high active, VDDA level |
| IREF | input | 100 uA reference sunk into the IP |
| OUTP, OUTN | output | current outputs, each with its on-chip 50 ohm load to VDDA |

## Results

The array figures come from its extraction (capacitance only); the other leaf cells are schematics
with junction areas and estimated wire loads. Figures marked model come from the real-number model,
and the decoder's timing from its routed layout, extracted by the flow. Every figure below comes from a
clean-clone run of `bash .ci/run` at commit a17202e (empty HOME, 8 cores, eight runs at once) on
2026-12-25.

| row (bench) | limit | tt | ss_cold | ff_hot | run | state |
|---|---|---|---|---|---|---|
| function_tt, function, code error (function; function pattern of 0, 255, each binary weight and both sides of each segment boundary, each code held one clock period; larger after other large steps) | at most 1.0 LSB | 0.143 LSB | 0.126 LSB | 0.104 LSB | CI | met |
| full_scale_tt, full_scale (function) | 384 to 416, 360 to 440 mV | 400.4 mV | 402.8 mV | 399.6 mV | CI | met |
| inl (linearity, 10 samples a corner) | at most 0.75 LSB | 0.10 to 0.23 | 0.12 to 0.27 | 0.08 to 0.18 | CI | met |
| inl_single_ended (linearity) | at most 0.75 LSB | 0.12 to 0.25 | 0.13 to 0.30 | 0.11 to 0.20 | CI | met |
| dnl (linearity) | at most 0.5 LSB | 0.08 to 0.21 | 0.10 to 0.26 | 0.06 to 0.17 | CI | met |
| dnl_single_ended (linearity) | at most 0.5 LSB | 0.08 to 0.21 | 0.10 to 0.26 | 0.06 to 0.17 | CI | met |
| rout_outp, rout_outn (rout) | at least 20 kohm | 55.2 kohm | 67.5 kohm | 48.2 kohm | CI | met |
| array_rout (array alone, signoff/olistep_array.toml) | at least 20 kohm | 55.8 kohm | 66.4 kohm | 49.1 kohm | CI | met |
| settling_rise / settling_fall (settling) | at most 2.0 ns | 1.04 / 1.03 ns | 1.39 / 1.39 ns | 0.90 / 0.90 ns | CI | met |
| vbn_error, project row (settling) | at most 0.2 mV | 0.104 mV | 0.131 mV | 0.099 mV | CI | met |
| cs_min, project row (settling) | at least 0.30 V | 0.553 V | 0.397 V | 0.728 V | CI | met |
| vddag_dip, project row (settling) | at most 8.4 mV | 4.91 mV | 4.42 mV | 5.42 mV | CI | met |
| wake (wake) | at most 100 ns | 40.7 ns | 50.0 ns | 41.2 ns | CI | met |
| pd_current (pd_current) | at most 5 uA | | | 4.19 uA (4.20 with the reference on, V(VDDAG) 0.26 mV) | CI | met |
| power (power; the row judges tt) | at most 24 mW | 13.80 mW | 11.66 mW, printed | 17.13 mW, printed | CI | met |
| error_record, project row (power) | at most -50 dBc | -50.27 dBc (bin 1) | -47.54 dBc (bin 1) | -52.89 dBc (bin 1) | CI | missed at ss_cold, in `signoff/pending` |
| transistor SFDR, continuous and held (power), no row | | 50.12, 54.14 dBc | 47.46, 54.19 dBc | 52.98, 54.13 dBc | CI | printed |
| unit_sigma, project row (unit_mismatch, 3 draws of 300 units) | at most 1.9 % | 1.31 to 1.53 % | 1.57 to 1.83 % | 1.05 to 1.23 % | CI | met |
| sfdr, stretch (model, tone near fs/3, 4096 samples, continuous output) | at least 48 dBc | 56.5 dBc (nominal run; 67.4 from the held samples; 53.9 to 57.2 over the five samples) | | | CI, model | met |
| model_dynamic, project row (dynamic) | at most 3 dB | 1.74 dB (model 51.86, transistors 50.12 dBc) | | | CI, model against schematic cells and extracted array | met |
| model_dnl, project row (model_alone) | at most 0.5 LSB | 7.7e-7 LSB | | | CI, model | met |
| model_agreement (model bench, 5 samples) | at most 0.15 LSB | 1.04e-5 to 1.18e-5 LSB | | | CI, model against schematic cells and extracted array | met |
| decoder_bench, decoder_reset (logic) | 0 failures, 0 unknowns | 0, 0 | | | CI, model | met |
| decoder_setup_slow / _fast (flow) | at least 0 ns | 0.124 / 0.370 ns | | | CI, routed | met |
| decoder_hold_slow / _fast (flow) | at least 0 ns | 0.284 / 0.103 ns | | | CI, routed | met |
| decoder_routing (flow) | 0 | 0 violations | | | CI, routed | met |

The power deck's sine (32 samples, 11 cycles, near fs/3) is judged on the continuous OUTP - OUTN over
one whole period. The held levels sit at the record's ceiling of 54.1 dBc at every corner. The error
record (the output less the fitted first-order-settled waveform of the same codes) misses -50 dBc at
ss_cold by 2.5 dB at the folded third harmonic, which comes from the coupling between neighbouring
switch-gate lines of the drawn array; a reference run with finer time steps gives the same figure,
and three recorded layout attempts each broke another row or missed it (design notes, Gate-line
coupling). The settling bench also prints figures that no row limits: the output glitch (the
wrong-way peak of OUTP - OUTN at each full-scale step, 89 to 96 mV at tt, 61 to 65 mV at ss_cold and
113 to 122 mV at ff_hot, with 5.8 to 9.3 pV s of area) and the CK edge's shift over the steps (at
most 2.0 ps). The datasheet lists them. The drawn array passes DRC and LVS (`signoff run
signoff/olistep_array.toml` ended SIGNOFF PASS), its VSS segment means agree within 0.061 mV (`make
vss-drop`, limit 0.15 mV), and the project's own rule script finds no LU.b or wide-line spacing
violation (`make rules`). `signoff run signoff/olistep.toml` ends SIGNOFF OPEN: all that failed is
on the pending list, so the DAC is not signed off. `signoff/pending` holds the error record at
ss_cold, the project's own open review case on the drawn line (the make-before-break crossing at the
far end of a switch-gate line, judged on the driver-path block bench, and its miss at the crossings
of the ranges), and the review cases that come with the drawn load and header. The datasheet is
`doc/datasheet.rst`; its curves and tables are drawn from the CI run by
`scripts/make_datasheet_plots.py`.

### Time of the sign-off runs

From the same clean-clone CI run, eight runs at once on 8 cores (`scripts/ci_times.py`, printed by
`.ci/run`); CI took 27 minutes in all, the decoder's flow included.

| bench | corner | runs | minutes a run (mean, longest) | core-minutes |
|---|---|---|---|---|
| model (5 samples and the nominal run, each with its edge deck) | tt | 6 | 6.0, 6.2 | 35.9 |
| linearity | tt | 10 | 1.1, 1.2 | 11.3 |
| linearity | ss_cold | 10 | 1.0, 1.1 | 10.5 |
| linearity | ff_hot | 10 | 1.0, 1.1 | 10.4 |
| function | tt, ss_cold, ff_hot | 3 | 6.9, 7.2 | 20.8 |
| power | tt, ss_cold, ff_hot | 3 | 6.9, 7.0 | 20.7 |
| wake | tt, ss_cold, ff_hot | 3 | 5.0, 5.1 | 15.0 |
| dynamic (sine deck, edge deck and model) | tt | 1 | 8.8 | 8.8 |
| settling | tt, ss_cold, ff_hot | 3 | 1.9, 2.0 | 5.8 |
| pd_current | ff_hot | 1 | 4.3 | 4.3 |
| rout | tt, ss_cold, ff_hot | 3 | 0.5, 0.7 | 1.6 |
| unit_mismatch | tt, ss_cold, ff_hot | 9 | 0.1, 0.1 | 0.6 |
| model_alone, logic, flow | once | 3 | 0.1, 0.1 | 0.2 |
| array_rout (olistep_array) | tt, ss_cold, ff_hot | 3 | 0.4, 0.4 | 1.1 |
| planted faults (bias_replica_width on rout; the other three on short runs) | | 6 | 0.3, 0.6 | 1.7 |
| total | | 74 | longest 8.8 | 148.6 |

The whole sign-off took 148.6 core-minutes, under the target of 200, and its longest run, the dynamic
bench, took 8.8 of the 15 minutes that a run may take while eight run at once (its sine deck 6.7
minutes and its edge deck 1.9). Against the clean-clone run of 9e1a20b (93.1 core-minutes), this
release adds the dynamic bench, the power bench at ss_cold and ff_hot, and the edge deck in every
model run. The same decks have varied by about a third from run to run on this kind of machine (the
clean-clone run of fe18fd1 took 123.2 core-minutes for what 9e1a20b did in 93.1), and the third
release's run took 197.9 core-minutes on a slower machine; at that machine's ratio (197.9 against
124.5 for the same run) this run would come to about 236 core-minutes, inside the ceiling of 240 but
over the target. A clean-clone run of b1ee4b8, which changes only how the dynamic bench and the plot
script read the sine records, gave every figure of the results table again (the same values.csv), in
154.3 core-minutes with its longest run, the dynamic bench, at 10.0 minutes; CI took 30 minutes.
A clean-clone run of 26f363e, which changes documents alone, gave the same function, INL, DNL,
settling, error-record, power, power-down and model_dynamic figures in 176.2 core-minutes, every
bench about a fifth slower, with the dynamic bench at 11.5 minutes; CI took 33 minutes.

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
