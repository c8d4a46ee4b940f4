Olistep datasheet
=================

Olistep is an 8-bit, 400 MS/s current-steering DAC for the transmit line driver of an energy-efficient
Ethernet PHY, built on IHP SG13G2 with 1.2 V devices. It steers 8 mA between two outputs, each with an
on-chip 50 ohm load to VDDA, so that it drives a 50 ohm termination on each side without an external
bias network. During low-power idle it powers down to a leakage state and gives a settled output within
100 ns of wake-up.

Features
--------

- 8 bits at 400 MS/s, offset-binary input, two-cycle decoder latency
- segmented array: fifteen thermometer segments of sixteen units and binary segments of 8, 4, 2 and 1
  unit, 255 cascoded units of 31.4 uA in a common-centroid array with a ring of dummies
- differential full-scale swing of 400 mV (200 mV on each side) into 50 ohm on chip beside 50 ohm
  termination
- INL and DNL (differential) at most 0.275 and 0.260 LSB over the ten fixed-seed mismatch samples of
  each corner, against limits of 0.75 and 0.5 LSB (error budget: 99.7 % yield)
- settling to 0.5 LSB within 1.4 ns of the retiming edge at every corner
- SFDR of the continuous output 47.5 to 53.0 dBc for a tone near one third of the sample rate, with
  the held levels at the 54.1 dBc ceiling of the 32-sample record (transistors, extracted array)
- power-down with the reference on or off, 4.2 uA at 105 C; wake-up within 51 ns
- a real-number SystemVerilog model for chip simulation, with parameters taken from the transistor benches

Block diagram
-------------

.. code-block:: text

   D[7:0], RST_N -> olistep_decoder -> THERM[14:0], BIN[3:0] -> 19 retimers -> 19 switch drivers
                         ^ rising CLK                            ^ falling CLK        |
   CLK --------------------+------------> olistep_clkbuf (gated by PD) ---+          v
   IREF (100 uA) -> olistep_bias -> VBN, VBC -----------------------> olistep_array -> OUTP, OUTN
   PD -----------> olistep_bias, olistep_clkbuf, retimers, drivers,              |
                   olistep_header                                    olistep_load (50 ohm to VDDA)
   VDDA ---------> olistep_header -> VDDAG (retimers, drivers), VDDAGK (clock buffer)

The decoder is synthesised to the kit's standard cells on VDDD. Every other block is a transistor
circuit: the bias generator, the array and the loads on VDDA, and the clock buffer, nineteen
retimers and nineteen switch drivers on two internal rails that olistep_header feeds from VDDA and
cuts in power-down. The drawn array is shown below; the other blocks are schematics.

.. image:: plots/olistep_array_layout.png
   :width: 60%

Pins
----

=======  =========  ===========================================================================
pin      direction  description
=======  =========  ===========================================================================
VDDA     supply     analog supply, 1.2 V nominal
VDDD     supply     decoder supply, 1.2 V nominal
VSS      ground     common ground and substrate
CLK      input      400 MHz sample clock; the decoder samples on the rising edge, the retimers on
                    the falling edge
RST_N    input      decoder reset, low active, asserted asynchronously
D[7:0]   input      offset-binary code; code 0 steers all current into OUTN
PD       input      power-down, high active, VDDA level
IREF     input      100 uA reference current sunk into the IP
OUTP     output     positive current output, 50 ohm on chip to VDDA
OUTN     output     negative current output, 50 ohm on chip to VDDA
=======  =========  ===========================================================================

Operating conditions
--------------------

==============================  ============  ==========  ============
parameter                       min           typ         max
==============================  ============  ==========  ============
VDDA, VDDD                      1.08 V        1.2 V       1.32 V
junction temperature            -40 C         25 C        105 C
sample rate                                               400 MS/s
IREF                                          100 uA
termination on each output                    50 ohm
==============================  ============  ==========  ============

The characteristics below are judged at three corners: tt (typical process, 1.2 V, 25 C), ss_cold
(slow process, 1.08 V, -40 C, worst-case passives) and ff_hot (fast process, 1.32 V, 105 C, best-case
passives). The shorter benches were also run at the five crossings of these ranges (design notes,
Corner crossings).

Electrical characteristics
--------------------------

Every figure in the tables comes from one clean-clone CI run (``bash .ci/run`` at commit a17202e, which
runs ``signoff run signoff/olistep.toml`` whole) on 2026-12-25. Min and max are taken over the corners and the fixed-seed
mismatch samples that each row runs, and typ is the tt figure (the mean of its samples where there are
several). A source of "schematic, extracted array" means that the
array is simulated from its extracted layout (capacitance) and the other blocks from their schematics
with junction areas and estimated wire loads; "model" marks a figure of the real-number model.

.. include:: characteristics.rst

The figures below have no limit of their own. Each full-scale step first moves OUTP - OUTN against
the step for about 0.1 ns (the output glitch). Its peak is the largest excursion beyond the level
before the step, and its area the integral of that excursion from the retiming edge until the output
crosses back. The glitch comes from the rising switch gates' charge through the switches' gate-drain
overlap (design notes, Output glitch); most of it follows the code change and makes no spur. The
internal rail VDDAG is also listed, at wake-up and in power-down, and the power bench's supply power,
spectrum and error record at every corner (its power row judges tt).

.. include:: bench_figures.rst

Dynamic linearity. The power bench plays a 32-sample sine with 11 cycles (137.5 MHz at 400 MS/s) and
judges the continuous OUTP - OUTN over one period, its first-zone bins integrated exactly. Its SFDR is
50.1 dBc at tt, 47.5 dBc at ss_cold and 53.0 dBc at ff_hot, and that of the held levels 54.1 to 54.2
dBc, the record's own ceiling. The dynamic error, the largest first-zone bin of the output less the
fitted first-order-settled waveform of the same codes, is -50.3, -47.5 and -52.9 dBc; the project's
bound of -50 dBc is missed at ss_cold, at the folded third harmonic, which the coupling between
neighbouring switch-gate lines of the drawn array sets (design notes, Gate-line coupling). On the same
record the model gives 51.9 dBc against the transistors' 50.1 dBc at tt (1.74 dB apart, 3 dB
allowed). The plot below sets the two spectra side by side (CI run of a17202e, transistors with the
extracted array, and model).

.. image:: plots/dynamic_spectrum.png
   :width: 80%

The model's INL agrees with the transistors' within 1.2e-5 LSB at worst over five tt samples of the
CI run, against 0.15 LSB allowed. The model takes its cell currents from a block run of the bias,
the extracted array and the loads with the switch gates set by the bench, and the transistor side
is the whole olistep_steer with its drivers and header at the same seed. Against the full 256-code
DC sweep of each sample the third release agreed within 0.00036 LSB (``make model-agreement``, run
outside CI because each sample takes about 33 minutes). Each switched line lands with its own delay
and moves its own edge charge onto each output, with a shift for lines that flip together, all taken
from an edge deck of olistep_steer on its own drivers in the same run. On the 4096-sample record near
one third of the sample rate the model's continuous output gives 56.5 dBc without mismatch and 53.9 to
57.2 dBc over the five tt samples of the CI run, and its held samples 67.4 dBc (model). The model
holds no clock timing that moves with the data. The clock buffer has its own gated rail and
decoupling for this reason, and the settling bench sees the CK edge move by at most 2.0 ps over a
full-scale step (schematic, ss_cold). The spectrum below is the sample with the lowest SFDR.

.. image:: plots/inl_dnl.png
   :width: 80%

.. image:: plots/settling.png
   :width: 80%

.. image:: plots/model_spectrum.png
   :width: 80%

Timing
------

D[7:0] is sampled on the rising edge of CLK. The decoder's second register updates THERM and BIN on
the next rising edge, and the retimers pass them to the switch drivers on the falling edge that
follows, so the output starts to move one and a half clock periods (3.75 ns at 400 MHz) after the
edge that sampled the code, and settles within the settling time of that falling edge.

=========================================  ================  ==================================
parameter                                  value             condition
=========================================  ================  ==================================
CLK frequency                              400 MHz           duty cycle 50 %
CLK edge at the pin                        0.15 ns at most   about 50 fF of pin load
D[7:0], RST_N valid after CLK rising       0 to 0.5 ns       launched from the same clock
decoder output after CLK rising (routed)   0.476 ns          slow corner, 5 % derate
decoder setup slack, slow and fast corner  0.124, 0.370 ns   routed decoder, 5 % derate
decoder hold slack, slow and fast corner   0.284, 0.103 ns   routed decoder, 5 % derate
latency, D sampled to output moving        1.5 CLK periods
=========================================  ================  ==================================

The 0 ns bound holds for the routed decoder. The synthesised netlist in the SPICE view has none of its
hold delay cells, so a transistor simulation of that view must change D well after CLK rising (the
benches change it on the falling edge).

The decoder figures come from the routed decoder of the ``flow`` bench, timed at the kit's slow (125 C)
and fast Liberty corners. The synthesised decoder simulated as transistors at ss_cold (-40 C) is
slower, 0.50 ns from CLK to its outputs, which still leaves the retimers 0.75 ns before the falling
edge (design notes, Decoder flow). A CLK driver of at least sg13g2_buf_4 strength keeps the edge
within 0.15 ns.

RST_N clears both decoder registers at once, whatever the clock does, so the output goes to code 0 (all
current in OUTN) at the first falling edge after reset is asserted.

Power-down and wake-up
----------------------

With PD high every branch that draws VDDA current is off, whatever the reference does: the bias
copy opens, VBN and VBC are pulled to VSS, every switch gate is pulled low, and olistep_header cuts
the internal rails of the clock buffer, retimers and drivers (VDDAG and VDDAGK) and holds them at
VSS, so both outputs rest at VDDA. What remains is the leakage of the array, the bias and the header.
The decoder on VDDD keeps running and is not part of the power-down figure. IREF may stay on or be
switched off during power-down. It must be present before PD falls. PD must swing to VDDA. A lower
high level leaves the PD-gated PMOS of the header and bias partly on and raises the power-down
current.

After PD falls the header charges the rails' 2.1 nF of decoupling, with the peak VDDA current given
in the table above, while the bias recharges VBN and VBC from VSS. The output reaches 0.5 LSB of its
final value within the wake-up time. The curve below is the wake bench at code 128.

.. image:: plots/wake.png
   :width: 80%

Application notes
-----------------

Reference. IREF sinks 100 uA. The bench feeds it from an ideal 100 uA source with 1 Mohm and 2 pF in
parallel, and the bias needs no more compliance than a real source on a 1.2 V supply gives. The array
current follows IREF by ratio (80 times), so full scale tracks the reference's accuracy and
temperature coefficient one for one.

Termination. Each output has its own 50 ohm load to VDDA. With a 50 ohm termination to VDDA on each
line at the far end, a side sees 25 ohm and swings 200 mV, and the output's common mode sits 100 mV
below VDDA at mid-scale. The characteristics above hold for this termination only. A higher
termination raises the swing and takes headroom from the units, which was not simulated.

Model. ``model/olistep_model.sv`` is a real-number model of the whole DAC for chip-level simulation in
Icarus or Verilator, with the same ports as the IP less the supplies and IREF, and OUTP and OUTN as
real voltages. It runs the decoder RTL itself and reads a parameter file (``+olistep_params=FILE``)
that the model bench writes at a corner and sample: each switched cell's current on either side, each
side's load and unit output conductance, the settling time constant, the wake-up delay, and each
line's delay and edge charge with the shift of lines that flip together. The equations and the
parameters are listed in the design notes (Model, Model dynamic error).
