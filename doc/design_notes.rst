Design notes
============

These notes record how each block was sized, the operating points that the sizing rests on, and every
design failure met on the way with its cause and fix. Figures come from the schematic (xschem netlists
with junction areas and estimated wire loads); none comes from a drawn layout yet. Block benches live
in ``benches/blocks``; the row benches run through ``signoff sim signoff/olistep.toml BENCH --corner C``.

Unit cell
---------

The unit (``xschem/olistep_unit.sch``) is a current source MCS, a cascode MCAS and the switch pair
MSP and MSN.

=======  ===============  ============================================================
device   W/L (um), ng     reason
=======  ===============  ============================================================
MCS      7.2/1.1, 4       7.9 um2 for sigma_u 1.73 % at ss_cold; W/L 6.5 keeps Vdsat
                          near 0.15 V there
MCAS     3/0.2, 1         Vdsat about 0.09 V at ss_cold; R_unit far above 5.1 Mohm
MSP/MSN  8/0.13, 2        Vgs about 0.6 V at ss_cold; the shared middle drain halves the
                          output junction
=======  ===============  ============================================================

We first sized MCS at 6/0.92 um (5.5 um2, the architecture's estimate at gm/I of 11). A 200-unit
Monte Carlo run at ss_cold gave sigma_u = 2.05 %, over the 1.9 % bound, because gm/I at ss_cold is
12.5 rather than 11. The fix was more area at the same W/L: 6.6/1.0 gave 1.89 % and 7.2/1.1 gave
1.73 %, which leaves room for the spread of a 300-unit estimate. The bench ``unit_mismatch`` (300
units on the real bias, three fixed-seed draws) measured 1.56 to 1.81 % at ss_cold.

Operating point of the unit at full scale, from ``benches/blocks/bias_wake.sp`` (switch gate at VDDA,
drain at the corner's lowest output voltage, bias from olistep_bias):

==========================  =======  =======  =======
figure                      tt       ss_cold  ff_hot
==========================  =======  =======  =======
output voltage (V)          0.99     0.86     1.11
VBN (V)                     0.421    0.484    0.356
VBC (V)                     0.776    0.814    0.741
node X (V)                  0.260    0.212    0.320
V_CS (V)                    0.657    0.470    0.854
X less Vdsat(MCS) (mV)      74       58       90
V_CS less X less Vdsat(MCAS) (mV)  236  116   347
unit current (uA)           31.99    30.89    33.35
==========================  =======  =======  =======

The switch at ss_cold has about 0.39 V across it and stays saturated. The full-array output impedance
from ``rout`` is 54 kohm per side at tt, against the 20 kohm limit.

Bias
----

IREF enters a self-cascoded reference diode (MR under MRC); an identical self-cascoded copy (MC under
MCC) feeds a PMOS mirror of 1 : 4 : 2.2. The 400 uA output drives the VBN diode MN, 51 fingers of the
unit's 1.8 um finger, so each 4-finger unit carries 400/12.75 = 31.37 uA. MN has its own cascode MNC
on VBC, so its drain sits at node X like a unit's. The 220 uA output drives the VBC replica, MT (32
unit fingers on VBN carrying seven units' current) under the diode MB, which sets the margin of X
above Vdsat. There is no amplifier and no self-biased node. A weak positive loop exists through MN's
drain conductance (VBN to MT to VBC to MNC to MN), with a loop gain near 0.03, so it needs no
start-up or stability proof. PD opens the copy (MSW), holds the mirror gate at VDDA (MPU) and pulls
VBN and VBC to VSS (MDN, MDC).

Figures from ``benches/blocks/bias_wake.sp`` and ``bias_pd.sp``: bias power 0.87 mW at tt; power-down
current of the bias 1 nA at tt and 0.13 uA at ff_hot, with the reference on and off alike; wake-up of
the unit current to 0.2 % in 53 ns at tt, 46 ns at ss_cold and 53 ns at ff_hot.

Design failures met:

- A plain NMOS copy of the reference ran 7 to 10 % high, because its drain sits 0.17 to 0.35 V above
  VR at gds/I of about 0.3 per volt. Self-cascoding the reference and the copy with 8x-wide top devices
  fixed it.
- A first VBC generator with a triode bottom gated by VBC left X only 7 mV above Vdsat at ss_cold. It
  was replaced by the replica MT on VBN, eight unit sources carrying seven units.
- Longer PMOS mirror devices (L of 1.5 or 2 um) cut the ff_hot current error by under 1 % but pushed
  wake-up to 64 to 109 ns. We kept L = 1 um.
- Open: at ff_hot VBN is only 0.36 V, so MNC is near triode and the unit current reads 6.3 % high.
  The full-scale row allows 10 % there.

Driver path
-----------

olistep_clkbuf is NOR(CLK, PD) followed by two skewed inverters, so CK stays low in power-down.
olistep_retimer gates its data with PD in its first stage (a NAND with PDB), so data that keeps
toggling in power-down draws no VDDA charge, and then captures on CK rising in a static master and a
CK-footed slave. olistep_swdrive gives SWP = D or not SWN and SWN = DB or not SWP: the rising gate
starts at once, and the falling gate waits until a sense tap at the array end of the other line has
seen it high, so both gates are high through every transition (make-before-break).

Figures from ``benches/blocks/drive_path.sp``:

==================================  =======  =======  =======
figure                              tt       ss_cold  ff_hot
==================================  =======  =======  =======
CLK fall to switch-gate crossing    465 ps   711 ps   346 ps
crossing voltage                    1.182 V  1.068 V  1.289 V
V_CS + Vgs(I/2) of the switches     1.168 V  1.051 V  1.286 V
lowest V_CS in a transition         0.621 V  0.449 V  0.804 V
==================================  =======  =======  =======

Design failures met:

- A first cut with a NAND latch and deliberately slowed falling edges took 1.24 ns at ss_cold against
  0.75 ns. Every stage was made fast and the crossing is now set by the sense loop at the array end.
- A transmission-gate slave gave 300 ps from CK to Q. It was replaced by a CK-footed NMOS pull-down
  slave with gated pull-ups, which also removed a slow rise of its other node through the keeper.
- At ff_hot an early, low-threshold sense put the crossing 14 mV below V_CS + Vgs(I/2), because the
  line's RC does not speed up with the corner. A higher sense threshold and a larger final PMOS fixed
  it, with 3.8 mV of margin left. No mismatch run of that margin has been made.
- Open: the drivers' dynamic power (about 165 uW a slice at 133 MHz toggling, tt) puts the 19 slices
  near 2.7 mW against 2.2 mW budgeted.
- Open: power-down leakage of the 19 drivers and retimers and the clock buffer is 8.4 uA at ff_hot,
  from the subthreshold leakage of the 0.13 um final stages at 105 C, so the power-down row is missed.
  A PD-gated header in olistep_swdrive (a new port) or longer final devices are the candidate fixes.

Decoder
-------

Yosys maps the decoder to 49 kit cells: 8 sg13g2_dfrbpq_1 input flops, 19 sg13g2_dfrbpq_2 output
flops, one sg13g2_buf_8 on the clock and 21 gates of decode. The Icarus bench checks every code, the
two-cycle latency and that no output is unknown after reset (3151 checks). In ngspice
(``benches/blocks/decoder_*.sp``) the clock-to-output delay with 20 fF loads is 0.31 ns at tt,
0.50 ns at ss_cold and 0.22 ns at ff_hot, within the 0.6 ns that the retimers allow.

Design failure met: without a clock buffer the bench's buf_1 drove all 27 flop clocks, the clock edge
at the flops took 0.71 ns at ss_cold and the delay reached 0.63 ns. clkbufmap now inserts a
sg13g2_buf_8.

Note that the kit's slow Liberty is at 125 C while our slow corner is -40 C, where the transistors are
slower for this path, so the flow's timing at the slow corner alone would flatter it.

Benches
-------

- The DC code sweep first stepped the code by one. Every step flipped at least one driver, Newton
  failed from the previous point and ngspice fell back to gmin stepping, so a sweep took over 40
  minutes. The cause is the MOS logic in front of the switch gates: the kit's PSP models have no
  voltage limiting, so a flipping logic stage throws the gate iterates far outside the rails. The
  sweep now steps by half a code. At each half code every driver that changes has both inputs high,
  the driver's own make state, so each step moves one side of a driver at a time. Gmin stepping
  disappeared at most points and a sweep takes about ten minutes on one thread.
- The output-impedance bench first probed the switch gates under the wrong instance path and could not
  run; the gates are now read as ``xdut.swpN``.

Open items from the runs
------------------------

- Power-down current, attempt 1 (this release): the whole core draws 16.3 uA at ff_hot in power-down
  with the reference off and 16.3 uA with it on, against 5 uA. The bias takes 0.13 uA of it; the rest
  is subthreshold leakage of the switch drivers' 0.13 um final stages and of the retimers at 105 C.
  The row stays unmet and pending until a fix is made and recorded as attempt 2.
- The transients of the whole DAC (function at ss_cold and ff_hot, wake at tt, power at tt) did not
  finish within the sign-off's 30-minute run limit. About 2,300 PSP devices and a clock edge every
  1.25 ns hold ngspice near 40 timepoints a nanosecond. The step-size tolerance was already loosened
  (trtol 20, Newton tolerance kept at reltol 1e-4); shorter patterns or fewer devices in these benches
  are next.
- At ss_cold the operating point of olistep_core fails (ngspice reports trouble at node iref), so the
  settling and wake benches give no value there. olistep_source alone converges at ss_cold (rout).

- The settling bench at tt moves VBN by 2.2 mV during a full-scale step, against the 0.2 mV that the
  plan allowed for a bias line with no tail. Settling is still 1.07 ns at tt, so the kick is not yet
  a row failure, but it must be found and cut before the extracted array is judged.
