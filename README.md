# Olistep

Olistep is an 8-bit, 400 MS/s segmented current-steering transmit DAC for the line driver of an
energy-efficient Ethernet PHY, on IHP SG13G2 with 1.2 V sg13_lv devices (VDDA 1.08 to 1.32 V,
-40 to 105 C). The four most significant bits select fifteen thermometer segments of sixteen unit
cells and the four least significant bits select binary segments of eight, four, two and one unit.
All 255 units are one cascoded cell of 31.4 uA, so full scale is 8 mA. Each output carries an on-chip
50 ohm rppd load to VDDA beside the 50 ohm bench termination, for 200 mV of swing per side. The DAC
sleeps in power-down and must settle within 100 ns of wake-up.

This is the first release: the whole DAC at transistor level, working at typical. The array is not
drawn yet, and the real-number model and the decoder's place-and-route flow come later.

## Block diagram

```
D[7:0], RST_N -> olistep_decoder (VDDD) -THERM[14:0], BIN[3:0]-> 19 x olistep_retimer -> 19 x olistep_swdrive -SWP, SWN-> olistep_array -> OUTP, OUTN
CLK ---------+-> (rising edge)                                      ^ CK (falling edge of CLK)                               ^ VBN, VBC     |
             +-> olistep_clkbuf (VDDA, gated by PD) ----------------+                                                        |              +- olistep_load
IREF (100 uA) -> olistep_bias (VDDA) ---------------------------------------------------------------------------------------+
PD ------------> olistep_bias, olistep_clkbuf, olistep_retimer
```

| level | file | contents |
|---|---|---|
| olistep_source | spice/olistep_source.spice | bias, 19 switch drivers, array |
| olistep_steer | spice/olistep_steer.spice | olistep_source and the loads; stores nothing, so DC benches have one operating point per code |
| olistep_core | spice/olistep_core.spice | clock buffer, 19 retimers, olistep_steer |
| olistep_dac | spice/olistep_dac.spice | decoder and olistep_core |

Leaf cells are xschem schematics in `xschem/`, netlisted at build time. olistep_array is typed out by
`scripts/make_array.py` from `array/segment_map.txt`, which `scripts/make_segment_map.py` types out.
The decoder (`rtl/olistep_decoder.sv`) is synthesised by Yosys to sg13g2_stdcell and written as SPICE
of the kit's cells (`synth/build.sh`), so it runs as transistors in ngspice.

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

RESULTS_TABLE

## Set-up

The project needs the tools of this machine's image on PATH: xschem, ngspice, Yosys, Icarus Verilog,
GNU make, Python 3 and the sign-off command `signoff`, with the IHP SG13G2 kit under `PDK_ROOT`
(`/opt/pdk`). `signoff` is the project's sign-off tool. Its last line is its verdict, and only
`SIGNOFF PASS` is signed off.

```
make sweep      # builds everything and runs the DC code sweep of all 256 codes at typical
make test       # builds nothing; runs the decoder's Icarus bench and the measurement and generator tests
```

`bash .ci/run` installs pytest, builds everything from source, runs the tests and then
`signoff run signoff/olistep.toml` whole. Items not met yet are listed in `signoff/pending`, which CI
prints.

## Documents

- `doc/error_budget.rst`: the unit-sigma and output-impedance bounds, and the choice of the 4/4 split.
- `doc/design_review.rst`: the failing cases found in the plan and the test or run that covers each.
- `doc/design_notes.rst`: sizing, operating points and every design failure met, with cause and fix.
