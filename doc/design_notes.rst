Design notes
============

These notes record how each block was sized, the operating points that the sizing rests on, and every
design failure met on the way with its cause and fix. The unit-cell array is drawn (``layout/``), and
every row bench of ``signoff/olistep.toml`` simulates its extraction (capacitance only). The other leaf
cells are schematics with junction areas and estimated wire loads, drawn by hand in xschem with the
reason for each size beside the devices (the bias and driver cells also note their operating point at
tt). Each figure below says which it comes from. Block benches live in ``benches/blocks`` and run at
any corner through ``scripts/run_block.py``; the row benches run through ``signoff sim
signoff/olistep.toml BENCH --corner C``.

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

=================================  =======  =======  =======
figure                             tt       ss_cold  ff_hot
=================================  =======  =======  =======
output voltage (V)                 0.99     0.86     1.11
VBN (V)                            0.421    0.484    0.356
VBC (V)                            0.776    0.814    0.741
node X (V)                         0.260    0.212    0.320
V_CS (V)                           0.657    0.470    0.854
X less Vdsat(MCS) (mV)             74       58       90
V_CS less X less Vdsat(MCAS) (mV)  236      116      347
unit current (uA)                  31.99    30.89    33.35
=================================  =======  =======  =======

The switch at ss_cold has about 0.39 V across it and stays saturated. The full-array output impedance
from ``rout`` is 54 kohm per side at tt, against the 20 kohm limit.

Drawn array
-----------

``layout/olistep_array.tcl`` draws the unit once with the kit's Magic device generators and places the
18 x 18 grid of ``array/segment_map.txt`` (the 16 x 16 units in a ring of dummies) in one orientation.
``make layout`` writes ``build/layout/olistep_array.gds`` and the script's own resistance count of the
VSS grid. ``signoff/olistep_array.toml`` holds the array's DRC, LVS and its one row, ``array_rout``,
on the extraction alone.

Floorplan:

- The unit pitch is 8.4 um by 32.0 um. The cell is 208.2 um by 584.0 um (121,589 um2) with its buses
  and VSS ring.
- Each unit has, from the bottom up, a Metal1 VSS rail over a continuous p+ tie strip, MCS, a Metal3
  VBN track at 3.4 um with a VSS track above it at 4.0 um, both under a Metal4 VSS cover, MCAS and the
  switches, OUTP and OUTN in 1.2 um Metal4 over the switches, a VSS grid track, the VBC track, a VSS
  shield, 20 switch-gate tracks at 1.0 um pitch and a Metal3 VSS shield at the top (31.8 um), which
  parts the highest gate track from the VBN track of the row above. A Metal2 VSS shield parts the VBC
  gate stub from the SWP stub.
- In each row the SWP tracks sit below the SWN tracks, thermometer drivers first, so no line runs
  beside its own complement. The 38 bus lines (0.3 um Metal2) run down the left edge, and each port is
  labelled at the middle of its bus, so a line is fed from its centre: the farthest unit is 83 ohm of
  bus and 70 ohm of row track away (153 ohm, counted from the drawn widths at typical sheet resistance).
- VBN and VBC are joined at both ends of every row, and OUTP and OUTN at both ends of the array in
  Metal5. On each side the VBC bar lies 0.4 um from the array edge, a VSS bar 1.1 um and the VBN bar
  1.8 um, so no two bias bars face each other. VSS is a Metal2 strap in every column, a Metal1 and
  Metal2 ring and the rails.
- The ring holds 68 dummy units and the grid one more (DU, beside B0 and B1). The 48 ring dummies
  marked P0 to P3 and DU keep their drains on OUTP and OUTN, so that both outputs carry 304 switch
  drains, and hold their gates, VBN and VBC at VSS. Each keeps the track of the binary line that its
  token names in its row, so every binary line keeps its drawn wire while its driver sees only the
  line's own units (Binary dummies). The other 20 ring dummies (RD) tie every terminal to VSS.
- The farthest N+ area is 8.0 um from its row's substrate tie.
- Every unit's common-source node carries a label (``xu_R_C_cs``), so that benches can probe it on
  the extraction. These labels are not ports.

Extracted wiring capacitance against the schematic's estimates (Magic extraction of the GDS of
``make layout``, flattened, read from its .ext file):

=========================  ====================================  =============================
line                       extracted                             schematic estimate
=========================  ====================================  =============================
OUTP, OUTN                 1169 fF, 1089 fF (244 fF between)     2 fF a unit, 608 fF each
switch-gate lines          285 to 381 fF, mean 324 fF            60 fF in olistep_swdrive
VBN                        1704 fF (2.1 fF to VBC, 12.1 and      1.0 pF in olistep_bias
                           11.3 fF to OUTP and OUTN)
VBC                        1510 fF                               0.8 pF in olistep_bias
=========================  ====================================  =============================

The VSS grid drop (``make vss-drop``, the layout script's count at typical sheet resistance and the
ff_hot unit current of 33.4 uA) puts the unit sources 0.13 to 0.85 mV above the ring. The segment means
agree within 0.061 mV (limit 0.15 mV) and no two sources differ by more than 0.73 mV (limit 5 mV).
``make rules`` measures LU.b and the wide-line spacing rules on the GDS and finds no violation.

Design failures met:

- The VBN and VBC bars first sat 0.20 um apart (M2.b). The VBN bar was moved out.
- The first extraction gave 480 to 660 fF a switch-gate line, from 0.6 um track pitch, each line beside
  its complement and drain stubs beside the gate stubs. A 1.0 um pitch, the SWP and SWN groups apart and
  stubs that end at their own tracks brought it to the figures above.
- OUTP and OUTN 0.4 um apart had 0.49 pF between them. 1.2 um lines with a 1.4 um gap have 0.24 pF.
- VBN first picked up 131 fF from OUTN on a track beside the output lines. It now runs below the
  switches behind a VSS track (37 fF to both outputs).
- The VBN error on the extraction (1.16 mV at 2 ns, see VBN kick) came from four drawn couplings, each
  found by extracting a copy of the GDS with the vias of SWN18, VBN or VBC removed and reading which
  fragment carried the capacitance: the highest gate track of each row faced the VBN track of the row
  above across open Metal3 (SWN18 12.8 fF to VBN), the VBN and VBC bars ran side by side (174 fF), the
  edge of OUTP's Metal4 lay 0.9 um from VBN (28 fF against 9 fF from OUTN), and the VBC gate stub ran
  beside the SWP stub (0.1 fF a unit; 41 fF from SWP against 17 fF from SWN), which kicked VBC by 6 mV
  with a 5 ns tail. The fixes are the top Metal3 shield, the VSS bar between the bias bars, the VBN
  track lowered under a Metal4 VSS cover and the Metal2 shield between the stubs (figures above).
  A top shield at 31.6 um broke M3.b and M3.e; a first Metal4 cover from 3.55 to 4.7 um raised OUTP to
  1475 fF; a 0.5 um bus added 35 fF a line for 30 ohm less. All three were dropped.
- Magic drops a label that lies only on a subcell's paint, so the probe labels first named one node
  of 324. Each label now sits on a small patch of top-cell metal.
- Trial to cut simulation time: MCS drawn as one 7.2/1.1 um finger (6 devices a unit instead of 9)
  passed DRC and LVS, but the kit's PSP gives one 7.2 um finger 18 to 40 % more current than four
  1.8 um fingers at the same gate voltage, while the bias diodes use 1.8 um fingers. Full scale rose to
  about 515 mV at tt, so the trial was dropped. One 8 um switch finger cannot keep the shared middle
  drain, and its output junction would grow from 1.52 to at least 1.84 um2, so the switches keep two
  fingers.

Bias
----

IREF enters a self-cascoded reference diode (MR under MRC); an identical self-cascoded copy (MC under
MCC) feeds a PMOS mirror of 1 : 4 : 2.2. The 400 uA output drives the VBN diode MN, 52 fingers of the
unit's 1.8 um finger, so each 4-finger unit carries 400/13 = 30.8 uA by ratio; the mirror's drain
voltage and the cascode lift the array's current by about 2 %, to 8.0 mA at tt. MN has its own cascode MNC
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
- With 51 fingers in MN the full-scale current was 8.16 mA at tt, 2 % above the intended 8 mA, and at
  the crossing ff, 105 C, 1.32 V with wcs passives the DC full-scale swing reached 442.8 mV against
  440 mV (``make crossings``). The PMOS mirror's output device sits at 0.73 to 0.96 V of drain-source
  voltage against 0.53 V on its diode, so its copy ratio rises with VDDA. MN now has 52 fingers: the
  swing is 400.8 mV at tt (``linearity``, extracted array), 435.0 mV at ff_hot_wcs and 371.2 mV at
  ss_cold_bcs (``full_scale_dc`` of ``benches/crossings.toml``).

VBN kick
~~~~~~~~

A full-scale step moves VBN by 2.15 mV at tt on the schematic array (4.13 mV on the extracted one).
Probing one unit (``settling``, tt, schematic) traced the path. While SWP rises with SWN still high the
switches' gate charge lifts every common-source node by 136 mV, and the later SWN fall drops it by
62 mV. CS couples into VBC through MCAS's gate-drain capacitance (0.47 pF over the array on an
effective 1.55 pF line), so VBC moves by about 0.30 times the CS step, X follows VBC, and X couples
into VBN through MCS's gate-drain capacitance (0.97 pF on about 17.6 pF). About three quarters of the
VBN kick takes this route. CS into X through MCAS with VBC held ideal gives 0.37 mV, and the old VSS
mesh estimate 0.19 mV.

Attempts on the schematic, tt, 15 ns settling bench:

=============================================  ==============  ==========================================
change                                         excursion (mV)  VBN error at 2 ns (mV), other
=============================================  ==============  ==========================================
none                                           2.15            0.029
1 uF on VBC, ideal, for diagnosis only         0.56            0.003
5 pF cap_cmim on VBC at the array end          0.85            0.010, wake-up of the unit current from
                                                               53 to 77 ns and a 38 % overshoot
10 pF cap_cmim on VBC                          0.71            0.007
driver final pull-up 16 um instead of 32 um    1.79            0.004, settling 1.03 ns
=============================================  ==============  ==========================================

The VBC replica has an output conductance of only about 0.33 mS, so a VBC capacitor recovers with a
time constant near 20 ns and spoils wake-up; no capacitor was fitted. On the schematic the net VBN tail
comes from unequal make and break kicks, which the driver's timing sets.

On the extracted array the VBN error at 2 ns is 1.13 to 1.16 mV at every corner, against 0.2 mV, and
the excursion 3.3 to 5.3 mV. The extraction couples the binary switch-gate lines into VBN: SWN18, SWN17
and SWN16 put 12.8, 8.2 and 3.1 fF onto it, in proportion to the units of B3, B2 and B1, while every
other line couples about 0.4 fF. SWN and SWP do not cancel (30.0 fF from the SWN side against 6.6 fF),
so each full-scale step puts about 28 fC onto VBN, which recovers with a time constant near 15 to
20 ns. Moving those capacitors of the extraction to VSS took the error from 1.16 to 0.29 mV (and to
0.21 mV with the VBC couplings moved too). A KLayout search of the drawn nets found no Metal1 to Metal4
shape of VBN within 1 um of SWN18 and only 0.96 um2 of overlap with it. The same tail explained the
function row's miss on the extraction (1.39 LSB at tt, one clock per code): the codes reached by
switching the binary lines read high by an amount that grows with the code.

The search by overlap missed the coupling because it lay between tracks of different rows and between
the bias bars; extracting copies with one net's vias cut located it (Drawn array, design failures).
With the four layout fixes the extraction gives (``signoff sim signoff/olistep.toml settling`` and
``function``, one corner a run, extracted array, other cells schematic):

==========================  =======  =======  =======
figure                      tt       ss_cold  ff_hot
==========================  =======  =======  =======
VBN error at 2 ns (mV)      0.112    0.113    0.105
VBN excursion (mV)          2.79     2.18     3.31
settling rise, fall (ns)    0.97     1.29     0.82
                            0.97     1.29     0.81
lowest V_CS (V)             0.562    0.406    0.739
function code error (LSB)   0.220    0.662    0.119
==========================  =======  =======  =======

The driver was not changed for it.

Driver path
-----------

olistep_clkbuf is NOR(CLK, PD) followed by two skewed inverters, so CK stays low in power-down.
olistep_retimer gates its data with PD in its first stage (a NAND with PDB), so data that keeps
toggling in power-down draws no VDDA charge, and then captures on CK rising in a static master and a
CK-footed slave. olistep_swdrive gives SWP = D or not SWN and SWN = DB or not SWP: the rising gate
starts at once, and the falling gate waits until a sense tap of the other line has seen it high, so
both gates are high through every transition (make-before-break). In power-down a foot under both
X-stage pull-downs and two small pull-ups hold both switch gates low, so no unit conducts.

Since the array is drawn, the driver carries a wire estimate only for the route from the driver row to
the array's bus (a pi of 15 fF, 60 ohm and 15 fF, and a 60 ohm, 10 fF sense return); the line inside
the array comes from the extraction (284 to 367 fF of wire and 133 fF of switch gates).

Figures from ``benches/blocks/drive_path.sp`` with the earlier whole-line estimate (208 fF, schematic):

==================================  ========  ========  ========
figure                              tt        ss_cold   ff_hot
==================================  ========  ========  ========
CLK fall to switch-gate crossing    475 ps    728 ps    352 ps
crossing voltage                    1.1824 V  1.0679 V  1.2885 V
V_CS + Vgs(I/2) of the switches     1.1683 V  1.0510 V  1.2856 V
lowest V_CS in a transition         0.621 V   0.449 V   0.803 V
==================================  ========  ========  ========

The same bench with mismatch (``mos_ff_mismatch`` and ``mos_ss_mismatch``, seeds 1 to 5, the bench's
reference devices kept nominal) gave a worst crossing margin of +0.89 mV at ff_hot (0.89 to 4.58 mV,
347 to 353 ps) and +16.7 mV at ss_cold (16.7 to 17.2 mV, 720 to 736 ps). No sample fell below, so the
driver was not changed for mismatch, although 0.9 mV is thin.

``benches/blocks/drive_path.sp`` drives the drawn line, fed from the middle of its bus: 369 fF of
wire (the worst line, 381 fF less 11.7 fF to its complement), 11.7 fF to the complement and 153 ohm of
metal to the farthest unit, which the capacitance-only extraction leaves out, in two RC sections with
half the units at each node. It runs at any corner through ``scripts/run_block.py``. The design's
driver crosses below V_CS + Vgs(I/2) at the line's far end, because its sense sees the feed point while
the far end lags through the line's resistance (``python3 scripts/run_block.py
benches/blocks/drive_path.sp CORNER``, schematic driver, no mismatch). The bench now feeds the driver,
the retimers and the clock buffer through olistep_header, held on, and takes V_CS + Vgs(I/2) from
reference switches whose gates sit at VDDAG. The header moved every margin by 2.5 mV at most
(the figures before it were -55.5, -5.0 and -114.5 mV at tt, ss_cold and ff_hot):

==============  ====================  ===============  ===========  ==========================
corner          crossing margin (mV)  clock to         V_CS static  lowest V_CS in a
                                      crossing (ps)    (V)          transition (V)
==============  ====================  ===============  ===========  ==========================
tt              -54.9                 584              0.661        0.598
ss_cold         -4.9                  872              0.475        0.446
ff_hot          -112.0                442              0.856        0.759
ss_hot_low      -7.7                  861              0.543        0.515
ff_cold_high    -120.6                418              0.786        0.678
ff_hot_low      -45.3                 587              0.635        0.583
ss_cold_bcs     -4.9                  872              0.475        0.446
ff_hot_wcs      -112.0                442              0.856        0.759
==============  ====================  ===============  ===========  ==========================

A settling run on an RC extraction of the array (the cell's ``parasitics = "rc"`` in a copy of
``signoff/olistep.toml``, 48,046 resistors) was stopped by signoff at 30 minutes at tt without a value,
and a direct run of the same deck was stopped unfinished to free the cores, so the line's resistance
is judged on this block bench alone.

The design's driver path holds no kit passive, so the bcs and wcs crossings repeat ss_cold and ff_hot.
The common-source node dips by 28 to 108 mV in a transition and stays at least 0.14 V above the
0.30 V of cs_min at every corner, so the miss costs glitch, not headroom; the crossing rule of review
case L6 is still missed (pending key far_end_crossing). On the extracted array, which has no line
resistance, the settling rows hold (VBN kick, table).

Design failures met:

- A first cut with a NAND latch and deliberately slowed falling edges took 1.24 ns at ss_cold against
  0.75 ns. Every stage was made fast and the crossing is now set by the sense loop.
- A transmission-gate slave gave 300 ps from CK to Q. It was replaced by a CK-footed NMOS pull-down
  slave with gated pull-ups, which also removed a slow rise of its other node through the keeper.
- At ff_hot an early, low-threshold sense put the crossing 14 mV below V_CS + Vgs(I/2), because the
  line's RC does not speed up with the corner. A higher sense threshold and a larger final PMOS fixed
  it on the whole-line estimate.
- Retune for the drawn line, three attempts, each judged on the extraction with the settling bench's
  own deck and the driver swapped:

  ============================================  ===============================================================
  attempt                                       result
  ============================================  ===============================================================
  final PMOS 48 um, NMOS 8 um, 0.5/40 um rppd   crossing -1.6 (tt), +13.6 (ss_cold), -34.7 mV (ff_hot);
  in each sense input                           vbn_error 1.19 mV at tt; pd_current 19.95 uA at ff_hot
  final PMOS 32 um, NMOS 8 um, higher sense     crossing +9.3, +14.8, +1.9 mV; settling 2.55/2.35 ns at
  threshold, 0.5/60 um rppd                     ss_cold, past 2.0 ns; vbn_error 1.20 to 1.23 mV
  route-only wire estimate, sizes unchanged     crossing -83, -18.7, -155 mV on the drawn-line bench;
  (the design)                                  rows as above; vbn_error 1.13 to 1.16 mV; pd_current 15.46 uA
  ============================================  ===============================================================

  Delaying the break restores the crossing but the output only completes its step when the old switch
  opens, so settling grows.
- Retune for the centre-fed 153 ohm line, judged on the block bench (branch work outside the product,
  eight trials; only the last was kept with its figures). Last trial: a 0.5/17.5 um rppd delay and a
  high-threshold inverter (NMOS 1.2 um, PMOS 7.0 um) in each sense input, X stage PMOS 14 and 20 um and
  NMOS 10 um, final PMOS 64 um. Crossing +11.9 (tt), +16.8 (ss_cold) and +4.0 mV (ff_hot); five
  mismatch samples each, worst +2.89 mV at ff_hot and +16.6 mV at ss_cold; at the crossings all pass
  but ff_cold_high (-3.3 mV). It was not adopted: clock to crossing grew to 1051 ps at ss_cold
  (+186 ps, past the driver path's 0.75 ns share), 726 ps at tt and 572 ps at ff_hot, and the doubled
  final PMOS raised the drivers' power-down leakage from 9.93 to 18.97 uA at ff_hot (pd_current
  24.5 uA against 15.5 uA). The remaining levers are less line resistance (wider row tracks or bus,
  which add capacitance: a 0.5 um bus added 35 fF a line) or a sense return from each line's far end. No driver change moved vbn_error by more than 0.07 mV (see VBN kick).
- Open: the crossing at the far end of the drawn line, after the three attempts of the table, the
  centre-fed bus and the last trial above. With the drivers on VDDAG the last trial's extra leakage no
  longer reaches the power-down row, so only its clock-to-crossing time (1051 ps at ss_cold against the
  0.75 ns share) still rules it out. Not tried yet: a sense return from each line's far end, which
  would let the break follow the far end's own level, and an RC extraction of the array in place of
  the 153 ohm estimate, which signoff stopped at 30 minutes in the one trial.
- Open: the drivers' dynamic power (about 165 uW a slice at 133 MHz toggling, tt).
- The drivers, the retimer and the clock buffer are now drawn in xschem, as is the bias. Their netlists
  were compared line by line with the ones typed out before and are equal, instance order included, so
  every mismatch draw is unchanged (``rout`` at tt still reads 55.147 kohm). The operating points on the
  sheets come from a transient settled after a clock edge, because the latches have no safe DC
  operating point. The size file of the old generator said that the switch driver's sense inverter fires
  near 0.7 VDDA; a DC sweep of its two devices at tt puts the trip point at 0.595 V, about half of VDDA,
  so the sheet says so. Where no reason for a size was ever recorded, the sheet names the device's role
  only.
- xschem netlists a schematic with a shorted net and exits 0, so ``scripts/netlist_xschem.sh`` now reads
  its message window and fails on any message (``tests/test_netlist_xschem.py`` plants a short).
  The planted bias fault of the first release (the replica diode MB with its source on VSS) leaves
  MT's drain alone on XR, and the netlister now refuses it ("open net: XR"); it stays as the fault
  ``bias_replica_open`` of that check. The fault that ``rout_outp`` must catch is now a size slip, MB
  typed 45 um wide for 4.5 um (``bias_replica_width``): on a patched copy ``rout`` read 5.67 kohm at
  tt and 9.38 kohm at ss_cold against 20 kohm (``signoff sim``, one run each).

Output glitch
~~~~~~~~~~~~~

Every full-scale step first moves OUTP - OUTN against the step, for about 0.1 ns. The settling bench
prints the wrong-way peak and area of each step (``glitch_rise_mv``, ``glitch_fall_mv``,
``glitch_area_rise_pvs``, ``glitch_area_fall_pvs``, and the worse step as ``glitch_mv`` and
``glitch_area_pvs``). The reference is the mean over the nanosecond before the capture edge, and the
area is taken from the edge to the point where the output crosses back through it. The exact rule is
in ``step_glitch`` of ``olistep_measure/measure.py``. No row limits these figures yet.

=========================  ==============  ==============  ==============
figure (rise, fall)        tt              ss_cold         ff_hot
=========================  ==============  ==============  ==============
wrong-way peak (mV)        114.4, 120.5    79.9, 85.2      144.1, 151.8
glitch area (pV s)         10.46, 10.94    8.54, 8.98      12.15, 12.67
=========================  ==============  ==============  ==============

These come from the clean-clone CI run of 9e1a20b, on the extracted array with the other cells as
schematics. Before the settling deck held its retimers at code 0 the same figures read within 0.6 mV
and 0.08 pV s of these at tt and ss_cold (``signoff sim``, one corner a run).

We traced the path with ``benches/probes/glitch_path.sp`` (``python3 scripts/run_block.py
benches/probes/glitch_path.sp tt``). It repeats the settling bench's steps with olistep_core opened up,
so that the array's outputs reach the load through 0 V sources. The channel current of each line is
the model's ``ids`` of one live unit and one dummy of that line, weighted by their counts, and the
remainder of each output's current is charge through the drains' capacitances. Before the steps the
channel sums agree with the measured currents within 1 uA. The probe runs on the schematic array,
which has no wiring capacitance on the outputs and gate lines, so its glitch is larger (209.0 mV and
14.28 pV s at the rise step). Its figures at tt for the rise step (the fall step mirrors it within 1 %):

- THERM0's SWP crosses half VDDA 284 ps after the capture edge and its SWN 525 ps after it. The
  wrong-way peak falls at 304 ps and the output crosses back at 366 ps, so the glitch belongs to the
  rising gate alone.
- In that window the array gives 1060 fC to OUTP beyond its channels, which carry 6.6 fC. The current
  out of the array peaks at 13.4 mA, above the full-scale current.
- That is 3.49 fC for each of the 304 switches on OUTP (the 255 live units and the 49 dummies that
  share the binary lines), while SWP rises by 1.14 V, or 3.1 fF a switch. The model gives one switch
  a gate-drain overlap of 3.41 fF off and 4.13 fF on, which accounts for the charge.
- MSN carries only 2187 fC of the 2930 fC of tail current in the window, and its current falls to
  0.25 mA although SWN is still high. The rising SWP lifts the common-source nodes (VBN kick), so MSN
  nearly turns off before MSP turns on.
- Over the 2 ns after the edge the array draws 1680 fC from OUTN beyond its channels, most of it
  while SWN falls, about the 1699 fC that it gives to OUTP. Both charges move OUTP - OUTN the wrong
  way, so no timing of the two edges can cancel them. The make-before-break delay puts the second
  after the crossing back, where it slows the step rather than adding to the peak.

The glitch is therefore the rising switch gate's charge through the gate-drain overlap of its own
switch onto that switch's output, while the switch is still off. The binary dummy gates at VSS took
about a fifth off its peak and about 28 % off its area (Binary dummies). No row limits it: most of a
full-scale step's glitch is the part that follows the code change, which makes no spur (review case
S1), and the spectrum rows judge the rest.

Decoder
-------

Yosys maps the decoder to 49 kit cells: 8 sg13g2_dfrbpq_1 input flops, 19 sg13g2_dfrbpq_2 output
flops, one sg13g2_buf_8 on the clock and 21 gates of decode. The Icarus bench around the real-number model
(Logic bench) checks every code, the two-cycle latency, each level and that no output is unknown
after reset (3237 output checks); it replaced the first bench of the decoder alone, whose checks it
holds. In ngspice
(``benches/blocks/decoder.sp``, run by ``scripts/run_block.py`` at each corner) the clock-to-output delay with 20 fF loads is 0.31 ns at tt,
0.50 ns at ss_cold and 0.22 ns at ff_hot, within the 0.6 ns that the retimers allow.

Design failure met: without a clock buffer the bench's buf_1 drove all 27 flop clocks, the clock edge
at the flops took 0.71 ns at ss_cold and the delay reached 0.63 ns. clkbufmap now inserts a
sg13g2_buf_8.

Note that the kit's slow Liberty is at 125 C while our slow corner is -40 C, where the transistors are
slower for this path, so the flow's timing at the slow corner alone would flatter it.

Decoder flow
------------

``make flow`` runs the stock OpenROAD flow scripts (``flow/run.sh`` with ``flow/config.mk`` and
``flow/constraint.sdc``) on ``rtl/olistep_decoder.sv`` into ``build/flow``. It stops at the final
database and its reports, because the flow's ``lvs`` target fails as installed. The flow repairs at the
kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together, with a 5 % derate early
and late. The clock is 2.5 ns. Every THERM and BIN output must settle 0.6 ns after the rising edge at
the CLK pin (an output delay of 1.9 ns), so CLK has an edge rate of 0.15 ns at the pin and no driving
cell, whose delay would fall ahead of the pin. The pin carries about 50 fF (the root inverter of the
tree and its wire). At the slow corner the sg13g2_buf_8 that drives CLK in the whole-DAC benches gives
it a 0.056 ns edge, a buf_4 0.100 ns and a buf_1 0.32 ns, so the 0.15 ns edge asks for a clock driver
of at least buf_4 strength. Each output is loaded with one retimer D input, 2.4 fF.
That figure was measured in ngspice as the charge drawn by D on a 100 ps step of the schematic
retimer, with CK high and low alike: 2.16 fF at ss_cold, 2.27 fF at tt, 2.38 fF at ff_hot and 2.16 fF
at ss and 125 C.

The routed block has 78 cells on a 4834 um2 core (40 % utilisation): 27 sg13g2_dfrbpq_1, a clock tree
of five sg13g2_inv_16 in two levels, nine input buffers, eight hold delay cells on the D inputs, and the
decode. The whole flow took 179 s on one core (``NUM_CORES=1``, 2 min 59 s wall time).

The command bench ``flow`` (``scripts/flow_figures.py``) times ``6_final.odb`` with the flow's SPEF in
one openroad session for each corner, with that corner's Liberty alone, and reads the detailed
router's violation count from its metrics. Figures of ``signoff sim signoff/olistep.toml flow``
(routed, extracted by the flow):

===============================  ============  ============
figure                           slow corner   fast corner
===============================  ============  ============
worst setup slack (ns)           0.124         0.370
worst hold slack (ns)            0.284         0.103
latest output after CLK (ns)     0.476         0.230
detailed-route violations        0
===============================  ============  ============

The worst setup path at the slow corner is the output budget itself: 0.186 ns of clock tree and
0.289 ns from CLK to Q.

We compared the slow corner with transistors. ``python3 scripts/run_block.py
benches/blocks/decoder.sp ss_cold`` gives 0.498 ns (rise) and 0.487 ns (fall) for the synthesised
netlist of ``synth/`` with 20 fF loads. A copy of that deck with the routed netlist (``6_final.v``
written as SPICE, without wiring) and 2.4 fF loads gave 0.520 ns rise and 0.511 ns fall at ss_cold, and
0.491 ns and 0.485 ns at ss, 1.08 V and 105 C. The flow's slow corner (0.476 ns, derated and with
wiring) is therefore about 45 ps below the transistors of the same netlist at ss_cold. The kit's slow
Liberty is at 125 C, and this path is slower in the cold, so the 5 % derate does not cover ss_cold. The
0.6 ns budget holds at ss_cold by 80 ps in the transistor run.

Design failures met in the flow, each figure from the slow corner of one whole run:

- The first run missed the output budget by 0.222 ns. A buf_1 driver on CLK, a tree of two buf_4
  levels (0.42 ns at the registers) and the flow's buffer on each output (0.10 ns) came ahead of
  0.29 ns of CLK to Q. Outputs now get no port buffer, because each output register drives its retimer
  line itself (-0.122 ns).
- A tree of buf_8 gave -0.062 ns, and the CLK edge rate in place of a driving cell gave -0.008 ns.
  buf_16 gave +0.010 ns. A buffer level costs two stages, so the tree is now built of sg13g2_inv_16, two
  levels on every path so that the clock keeps its sense (+0.124 ns). A register behind an odd number
  of levels would launch on the falling edge, and the output budget would fail by half a period.

Logic bench
-----------

The command bench ``logic`` (``scripts/logic_bench.py``) compiles ``tb/olistep_logic_tb.sv`` around
``model/olistep_model.sv`` and the decoder RTL in Icarus, with nominal model parameters counted from
``spice/olistep_array.spice``. The bench plays every code up and down and 1000 seeded random codes
at 400 MHz, and checks the decoder's outputs against a two-stage reference pipeline every half cycle,
so that a code arriving one edge early or late fails. It checks the isolated-code latency, and it reads
OUTP and OUTN 10 ps before each retimer edge, where each must lie within 0.5 LSB of the model's own
``transfer_p`` and ``transfer_n`` of the retimed code. Every code must be seen there. Every unknown
output bit at every check from the first reset on counts as a reset failure. Reset is asserted with
an unknown input at power-up, between clock edges while running, and for a quarter period.

``signoff sim signoff/olistep.toml logic`` gives 0 bench failures and 0 reset unknowns in 3237 output
checks and 1574 level checks, in about 5 s. The planted fault ``decoder_therm_compare`` (``>=`` in
place of ``>`` in the thermometer compare) gave 4779 failures in ``signoff run signoff/olistep.toml
--only faults``.

Power-down current
------------------

The row asks for at most 5 uA from VDDA at ff_hot in power-down with the bench reference off.
``benches/blocks/pd_blocks.sp`` gives each block its own VDDA source and averages a transient with the
clock and data running (schematic, uA). From attempt 4 on the drivers, retimers and clock buffer sit
behind olistep_header, whose VDDA current is one block, and their own shares are read through 0 V
sources between VDDAG (or VDDAGK) and each group, in parentheses:

========================  =========  =========  =========  =========
block                     attempt 1  attempt 2  attempt 3  attempt 4
========================  =========  =========  =========  =========
bias                      0.129      0.129      0.129      0.128
array, from outputs       7.542      2.826      2.826      2.825
header (VDDAG, VDDAGK)                                     1.255
19 switch drivers         6.004      9.925      3.201      (0.026)
19 retimers               2.040      2.000      2.000      (-0.851)
clock buffer              0.601      0.601      0.601      (0.048)
total                     16.316     15.480     8.756      4.209
========================  =========  =========  =========  =========

- Attempt 1 (first release): 16.3 uA. Each unit's on switch passed the subthreshold leakage of its
  cascode and current source, and the drivers' 0.13 um final stages leaked at 105 C.
- Attempt 2: olistep_swdrive holds both switch gates low in power-down (a PD input, a foot
  under both X-stage pull-downs and two small pull-ups on XP and XN), so the array has no on switch.
  The array fell to 2.83 uA, but both 32 um final PMOS of each driver now sit off with the full supply
  across them (7.3 nA/um at ff_hot), so the drivers rose to 9.9 uA. ``pd_current`` gave 15.48 uA at
  ff_hot, 15.49 uA with the reference on.
- Attempt 3 (measured, not adopted): a PD-gated 32 um header over each final PMOS, a stacked foot and a
  rppd delay in each sense input brought the drivers to 3.2 uA and the total to 8.76 uA, but CLK to
  crossing grew to 858 ps at ss_cold against the 0.75 ns budget and the ff_hot crossing margin fell to
  1.9 mV. A header shared by both sides failed, because the rising line's charge pulled the shared
  supply down and the held line sagged with it.
- After attempt 3 the row was held out of reach on a floor of 5.56 uA (array 2.83, retimers 2.00,
  clock buffer 0.60, bias 0.13). That floor was wrong. The retimers and the clock buffer hold nothing
  that power-down must keep, any more than the drivers do, so only the array and the bias must stay on
  VDDA, and they take 2.96 uA.
- Attempt 4 (the design): one header for all three groups, olistep_header (see Gated supply). In
  power-down two PD-gated NMOS hold VDDAG and VDDAGK at VSS (0.27 and 0.13 mV), and all that the
  header lets through from VDDA is 1.26 uA, most of it into those pull-downs. The drivers'
  switch-gate pull-downs hold every switch off. The retimers' share is negative because the bench's
  data buffers, still toggling, push gate current into the dead rail.
- A first cut of attempt 4 had no rail pull-downs. VDDAG then floated at 13 mV at ff_hot (4.19 uA,
  met), but at ss_cold its leakage currents were too small to set it, and the wake bench's operating
  point in power-down failed to converge (gmin and source stepping both failed).
- ``signoff sim signoff/olistep.toml pd_current --corner ff_hot`` gives 4.192 uA with the reference off
  (4.198 uA on), V(VDDAG) 0.26 mV and V(VDDAGK) 0.15 mV (schematic cells, extracted array). The
  first cut without the rail pull-downs gave 4.186 uA.
- On release the line that ends high reaches 0.9 VDDA in 428 ps at ss_cold, while the line that ends
  low peaks at only 69 mV, so the release does not pass through both-high. VBN is still at VSS for tens
  of nanoseconds then, so no unit current flows.

Gated supply
------------

olistep_header (``xschem/olistep_header.sch``) sits last inside olistep_source, after the array, so
that every deck holding the drivers holds it too and no earlier device changes its mismatch draw. Two
PMOS headers feed the gated rails from VDDA: MH (2000/0.5 um, 200 fingers) gives VDDAG to the 19
drivers and 19 retimers, and MHK (200/0.5 um, 20 fingers) gives VDDAGK to the clock buffer alone.
Their common gate HG follows PD through two gate-only inverters on VDDA. MOS capacitors decouple each
rail, about 2.0 nF on VDDAG (MC, 80000/2 um) and 100 pF on VDDAGK (MCK). In power-down the capacitors
have no voltage across them, so their gate leakage costs nothing then.

The header was chosen from ``benches/blocks/header_devices.sp`` (``python3 scripts/run_block.py
benches/blocks/header_devices.sp CORNER``), which holds 100 um of each candidate off with the full
supply across it and on with 10 mV across it:

=====================  ===================  ======================  ===================
candidate              off at ff_hot        on at ss_cold           product
                       (nA/um)              (kohm um)               (uV)
=====================  ===================  ======================  ===================
one, L = 0.13 um       6.39                 2.56                    16.4
one, L = 0.25 um       1.09                 4.31                    4.70
one, L = 0.5 um        0.563                7.54                    4.24
one, L = 1.0 um        0.339                13.96                   4.73
two, L = 0.13 um       1.80                 5.13                    9.2
two, L = 0.25 um       0.526                8.62                    4.53
two, L = 0.5 um        0.302                15.08                   4.56
=====================  ===================  ======================  ===================

The product of on-resistance and leakage is the figure of merit, because each ohm of header costs
that many microamps of power-down current. One device at L = 0.5 um is the best of the seven, 10 %
below the stack of two at 0.25 um, with half its area. The same bench gives the design's header
(both devices) 1.21 uA off at ff_hot and MH 4.00 ohm at 20 mA at ss_cold (3.94 ohm at tt).

- Route one was taken: the whole driver on VDDAG. The other route kept each driver's final stages on
  VDDA as long-channel PMOS and gated only the earlier stages. Sized to the line's own RC, two 48 um
  finals at L = 0.25 um per driver leak about 2.0 uA over 19 drivers at 1.09 nA/um (0.563 nA/um at
  L = 0.5 um, but with twice the on-resistance, so twice the width). With the array's 2.83 uA, the bias
  and a small header for the rest, the estimate came to 5.06 uA, over the row, unless the unit
  switches were narrowed as well, which costs headroom.
- With route one the on-switch gates follow VDDAG, so its dip in a full-scale step reaches the
  common-source nodes (below). MH at about 4 ohm and 2.0 nF recover in about 8 ns.
- HG falls slowly at release (MNI2, 2/0.13 um, pulls down the 2200 um of header gate), so the
  capacitors charge over a few nanoseconds and the VDDA inrush stays bounded. The wake bench
  prints VDDAG's ramp and the peak VDDA current.
- Q6 rule: in the VDDAG cells every device sits on VDDAG except the switch-gate pull-downs of
  olistep_swdrive (MPDP, MPDN, NMOS to VSS gated by PD). No PD pull-up to VDDA is left there, so
  nothing feeds VDDAG in power-down. ``pd_current`` prints V(VDDAG) beside the current.
- Q7: the clock buffer has its own header device and capacitor, so data-dependent current on VDDAG does
  not move the CK edge through the buffer's supply.

- The header's devices change what a fixed seed draws for the array in every deck that holds
  olistep_source, although the header comes after the array there. In the clean-clone CI run of
  fe18fd1 the linearity samples read 0.10 to 0.22 LSB of INL at tt (0.08 to 0.35 before), 0.12 to 0.27
  at ss_cold (0.10 to 0.42) and 0.09 to 0.18 at ff_hot (0.08 to 0.28), while ``unit_sigma``, whose deck
  holds no header, kept its figures. The samples are new draws, not a change of the array. The model
  bench's static path holds the header in the same place, so both of its runs still draw alike.

VDDAG dip bound
~~~~~~~~~~~~~~~

Each on switch works as a source follower from its gate at fixed current, so a dip of VDDAG by dV
moves the common-source nodes of all 255 on units, about C_cs = 3.8 pF together by estimate. While
VDDAG recovers with time constant tau the nodes are recharged by i(t) = C_cs dV / tau exp(-t / tau),
which is taken from the on-side output. At code 0 or 255 all on units share one side, so the
differential error is i / (2 I_u) LSB with I_u = 31.4 uA. For any tau, exp(-t / tau) / tau is at most
1 / (e t), so the error at time t after the dip is at most C_cs dV / (2 I_u e t).

The settling rows count 0.5 LSB at 2.0 ns from the clock edge. The drivers switch up to 0.75 ns after
that edge at ss_cold (the driver path's share), which leaves t = 1.25 ns. The VBN tail has its own row
and most of the band, so the dip gets 0.15 LSB:

    dV <= 0.15 x 2 I_u e t / C_cs = 0.15 x 2 x 31.4 uA x 2.718 x 1.25 ns / 3.8 pF = 8.4 mV

The project row vddag_dip holds ``settling.vddag_dip_mv`` at 8.4 mV or less at every corner. It bounds
the dip whatever the recovery time, so a slower header still passes only if its dip is small. Both
tails at their bounds would not fit the band, since 0.2 mV of VBN error counts as 0.5 LSB of full
scale. The settling rows judge them together: at ss_cold, with the largest VBN error (0.161 mV) and a
4.67 mV dip, the rising step is inside 0.5 LSB at 1.29 ns.

Figures of the gated rails from the clean-clone CI run of 9e1a20b (schematic cells, extracted
array):

==========================================  ========  ========  ========
figure                                      tt        ss_cold   ff_hot
==========================================  ========  ========  ========
VDDAG before the steps (V), settling        1.196     1.077     1.313
VDDAG dip in a full-scale step (mV)         5.18      4.67      5.72
VDDAGK dip (mV), mostly its clock ripple    6.70      5.94      7.53
CK edge shift over the steps (ps)           1.2       2.7       0.9
settling, rise (ns)                         0.97      1.29      0.82
settling, fall (ns)                         0.97      1.29      0.80
VBN error at 2.0 ns (mV)                    0.132     0.161     0.134
wake (ns)                                   41.5      50.7      42.1
VDDAG within 10 mV of final (ns), wake      53.6      57.1      53.9
peak VDDA current at release (mA), wake     93.9      66.6      118.3
==========================================  ========  ========  ========

- In the first clean-clone CI run with the header, every retimer of the settling deck came out of
  the operating point at ff_hot with its latches at mid-rail (0.64 and 0.66 V). They drew about 14 mA
  from VDDAG, which sat at 1.262 V at t = 0 and was still 20 mV low at the steps, so the dip read
  2.60 mV from a falling baseline. The settling deck now holds every retimer at code 0 in the
  operating point (``.ic`` on its nodes MB and S, as the function deck does), and its run at ff_hot
  again reads VDDAG at 1.313 V and a dip of 5.72 mV. The power deck runs at tt only, where its
  operating point has no latch at mid-rail (VDDAG 1.1997 V at t = 0). The same ``.ic`` there stopped
  the power run at 34 ns with a timestep too small at the bench's clock buffer, so it was left out.
- The dip stays within 0.7 of the bound at every corner. Each step is judged from VDDAG's own level
  in the nanosecond before it.
- Before the settling deck held its retimers at code 0, the rising step at ss_cold read 1.52 ns and
  the VBN error 0.109 mV, because the steps came while the rails still moved from the operating
  point. From code 0 the steps settle as they did with the drivers on VDDA (1.29 ns at ss_cold), and
  the VBN error reads 0.13 to 0.16 mV against its 0.2 mV row, up from 0.105 to 0.113 mV before the
  header.
- Wake-up at ss_cold grew from 40.5 to 50.7 ns (43.9 to 41.5 ns at tt, 41.7 to 42.1 ns at ff_hot).
  VDDAG now comes up after release together with the bias, and reaches 10 mV of its final level at 54
  to 57 ns, after the output is already within 0.5 LSB. The peak VDDA current at release, 67 to
  118 mA, follows from the rate at which MNI2 pulls HG down.

Benches and sign-off budget
---------------------------

- INL and DNL come from the DC levels of olistep_steer at 21 codes, with one driver more at each step
  (codes 0, 1, 3, 7, 15, then 31 to 255 one thermometer segment at a time, then 254), and one AC point at
  codes 0 and 255, which gives each side's impedance with none and with all of the units on it. Each
  side's drop is u = W / (1 + rho n), where n units steer into it and rho is one unit's output conductance
  times the load, so every code's W is the sum of its cells'. A cell's W is the step that it adds to the
  code before it. ``closure_lsb`` is the distance between code 254 as measured and as summed (0.0005 LSB
  at tt without mismatch). A linearity run takes about 2 minutes on the extraction.
- The first cell order (codes 0, 1, 2, 4, 8, 16 t and 255) moved up to four drivers in a step, 27 moves
  in 20 steps. At tt without mismatch, run side by side with the order above, its DC sweep took 114 s
  against 104 s, and the 256 levels of the two orders differ by at most 0.0005 LSB on either side
  (differential INL 0.00056 against 0.00055 LSB).
- Every step that flips a driver falls back to gmin stepping (33 of the 41 points of the first sweep
  with make states between codes at tt, sample 1). Whole steps, no operating-point retry (noopiter)
  and plain Newton given up after 20 iterations (itl2) cut the iterations from 10055 to 3782 and the
  time from 298 to 143 s (one run of that sample, two runs at once), with INL, DNL and the gate check
  equal to six digits. A gmin factor of 100 (7316 iterations) or 1000 (gmin stepping failed, source
  stepping), source stepping alone (failed) and itl2 of 500 (slower) were worse.
- The full 256-code sweep (``make sweep``, ``benches/sweep.toml``) visits the codes in an order that
  moves one driver a step, binary Gray order inside a thermometer level with each level walked the
  other way, and ``scripts/compare_sweep.py`` sets each sample beside the linearity bench's sample of
  the same seed.
  Record of ``make sweep`` at tt, ten samples (``benches/sweep.toml`` sweep and ``signoff/olistep.toml``
  linearity, both ``signoff sim`` on the schematic cells with the extracted array as drawn before the VSS
  shields of the floorplan, which changed only capacitance). Every sample agrees within
  0.0005 LSB, against the 0.02 LSB allowed:

  ======  =========  =========  =========  =========  ===========  ===========  ===========  ===========
  sample  INL sweep  INL cells  DNL sweep  DNL cells  INL se swp   INL se cell  DNL se swp   DNL se cell
  ======  =========  =========  =========  =========  ===========  ===========  ===========  ===========
  1       0.1228     0.1229     0.1068     0.1064     0.1395       0.1396       0.1071       0.1070
  2       0.2319     0.2321     0.1719     0.1723     0.2551       0.2553       0.1720       0.1725
  3       0.2051     0.2052     0.1467     0.1470     0.2311       0.2313       0.1470       0.1470
  4       0.2691     0.2691     0.1898     0.1901     0.2883       0.2884       0.1903       0.1906
  5       0.2049     0.2049     0.1816     0.1816     0.2310       0.2311       0.1816       0.1816
  6       0.1505     0.1505     0.1016     0.1015     0.1655       0.1655       0.1019       0.1019
  7       0.2245     0.2246     0.1185     0.1182     0.2463       0.2466       0.1196       0.1191
  8       0.3506     0.3509     0.2116     0.2119     0.3775       0.3778       0.2121       0.2126
  9       0.0828     0.0829     0.0797     0.0800     0.1021       0.1023       0.0801       0.0805
  10      0.1546     0.1547     0.1604     0.1601     0.1772       0.1773       0.1608       0.1604
  ======  =========  =========  =========  =========  ===========  ===========  ===========  ===========
- Stepping the DC sweep finer (0.05 of a step, ramped inputs) did not remove the gmin fallbacks; they
  come from the unlimited PSP exponentials as a logic stage flips, not from the size of the step. Raising
  or lowering itl2, source stepping in place of gmin stepping, a looser abstol and rshunt of 1e10 to
  1e12 ohm changed little. rshunt of 1e9 halved the iterations but shifted OUTN by 50 uV, so it is not
  used for speed.
- The DC sweep's fallback restarts gmin stepping from zero at every step whose Newton fails, so it
  gains nothing from the code before. The deck now reaches each code by a transient from the one before:
  vindex moves to the next step in 20 ps, every code is held until the next 300 ns mark and read there,
  and trtol 1e6 leaves the time step to Newton alone. The step then doubles from about 2 ps to 100 ns,
  22 time points a code with no rejected step. Trials at tt, each an ``ngspice -b`` run on a copy of
  the ``signoff sim`` run folder (extracted array, no mismatch, two runs at once), with iterations in
  parentheses and both AC points in the analysis time:

  ========================  ==============  =========  ==============================
  control block             analysis        wall       largest change of a level
  ========================  ==============  =========  ==============================
  DC sweep (before)         131.2 s (3603)  143.5 s    none
  20 ps ramp, 300 ns hold   96.5 s (2359)   111.0 s    0.43 uV
  1 ns ramp, 300 ns hold    69.4 s (1959)   80.4 s     0.44 uV
  2.5 ns ramp, 300 ns hold  75.5 s (1959)   87.4 s     0.43 uV
  5 ns ramp, 300 ns hold    86.4 s (2405)   101.9 s    0.43 uV
  20 ps ramp, 100 ns hold   83.1 s (2041)   96.4 s     1.44 uV (no AC points)
  20 ps ramp, 200 ns hold   103.0 s (2302)  119.6 s    0.76 uV
  ========================  ==============  =========  ==============================

  The DC sweep and the 20 ps ramp were run the same way at ss_cold: 123.2 s (3504) against 90.0 s
  (2222) of analysis, 139.9 s against 105.8 s of wall time, with levels within 0.26 uV. As single
  ``signoff sim`` runs the 20 ps ramp took 99.8 s at tt, 123.2 s at ss_cold and 120.5 s at ff_hot,
  against 143.6 s, 165.1 s and 172.6 s with the DC sweep, with levels within 0.43, 0.05 and 0.06 uV
  and equal impedances. With mismatch, samples 1 and 2 at ss_cold (one ``signoff sim``, two runs at
  once) took 192 s of CPU against 373 s, with levels within 0.05 uV and INL and DNL within 0.00006 LSB.
  The switch gates stay within 6.1 uV of their DC levels.
- The 1 ns ramp was the fastest at tt and ran at ss_cold (97 s, levels within 0.02 uV), but stopped at
  ff_hot 300 ps into the ramp to code 12 with a timestep too small at IREF, with trtol 1e6 and with
  trtol 1000. The 2.5 ns ramp ran at ff_hot in 121.7 s (levels within 0.09 uV), no faster than 20 ps.
  With the 20 ps ramp both input changes of a driver fall next to a breakpoint, so the deck keeps it.
- A read error of 0.4 uV is 0.0005 LSB of a side, and the cells' steps add it up. At tt without mismatch
  INL went from 0.00055 to 0.00070 LSB, DNL from 0.00033 to 0.00069 LSB and ``closure_lsb`` from 0.00002
  to 0.00047 LSB. At ss_cold and ff_hot INL and DNL moved by less than 0.00002 LSB. With the default trtol
  a 1 us hold took 353 s (0.14 uV), and trtol 1000 gave 30 points a code in place of 22. Setting reltol
  1e-3 in the control block before the transient changed nothing.
- Other trials at tt, one run each, two at once: ``alter vindex dc`` and ``op`` at every code took about
  8 s a code against 5.5 s, because every ``op`` starts from zero and plain Newton fails there even with
  nodedamping. itl1 25 and gmin 1e-10 gave 3422 and 3553 iterations against 3422. ngspice's optran,
  given in .options or in the control block, never ran while gmin stepping converged. Set in .spiceinit
  with gmin and source stepping off (gminsteps=0 srcsteps=0), a 10 ps step over 1 ns stopped at code 0
  with a timestep too small, and a 1 ns step over 200 ns with a 50 ns ramp ended without an error but
  left OUTN at 1.134 V in place of 0.9996 V at code 0 and every later code at 0 V, so optran is not
  used.
- In a clean-clone sign-off run, six of the ten ss_cold linearity samples ran past 25 minutes and
  ended in ngspice's transient fallback, with a singular matrix at a ring pad's common-source node.
  That node floats whenever both of the pad's switches are off, and at -40 C its leakage no longer
  keeps the matrix regular. The linearity and sweep decks now give every node a 1 Tohm shunt
  (rshunt 1e12), which moves the outputs by far less than 1e-6 LSB; eight ss_cold samples then ran in
  6.5 minutes on 8 cores (INL 0.15 to 0.42 LSB, DNL 0.12 to 0.26 LSB, ``signoff sim``).
- The rout operating point failed every homotopy at ss_cold and ended in ngspice's transient fallback.
  KLU was the cause: with both outputs held by ideal sources the default solver converges by gmin
  stepping, to the same figure (66.37 kohm). The bench no longer uses KLU.
- With KLU the transient operating point of olistep_core converges at ss_cold (settling and wake give
  values there); the reference's compliance was not the cause (a bench source limited to the bench
  supply failed the same way in the rout bench).
- The transients of the core and the whole DAC use KLU, reltol 1e-3 and trtol 20, and wake trtol 60,
  which moved a 60 ns wake trial by under 10 uV and took a quarter less time. With trtol 60 the power
  bench stopped at 94 ns with a timestep too small at a bench clock buffer, so power and function
  first kept trtol 20.
- The function transient took 16.6 minutes at tt with trtol 20 (one run, three at once), and 18 to
  19.4 minutes a run in the clean-clone CI run with eight at once, past the 15 minutes allowed. Trials
  at tt, one run each: abstol 1e-10 and vntol 1e-5 changed nothing (1006 s against 999 s, the same
  3904 time points); trapezoidal integration took 685 s and moved the code error from 0.2195 to
  0.2255 LSB; trtol 40 took 721 s (2467 time points) and gave 0.2217 LSB and 400.338 mV against
  400.352 mV. The function deck now uses trtol 40. At the other corners (one run each, two at once) it
  took 612 s at ss_cold and 609 s at ff_hot and gave 0.703 and 0.121 LSB against 0.662 and 0.119 LSB
  with trtol 20: the coarser steps read the ss_cold code error 0.04 LSB higher, toward the limit, not
  away from it. The power transient took 13.3 and 15.0 minutes in two CI runs with trtol 20; with
  trtol 40 it took 606 s alone at tt and gave 13.976 mW against 13.930 mW, and now uses it (12.1
  minutes in the last CI run). The settling bench keeps reltol 1e-4, because reltol 1e-3 moved
  settling by 0.04 to 0.05 ns.
- The function pattern holds each code one clock period and the power sine has 32 coherent samples.
- The power-down current is averaged from 10 to 25 ns, two periods of the toggling data and six of
  the clock, in place of 10 to 40 ns: 15.472 uA (15.478 with the reference on) against 15.463 uA at
  ff_hot, in 7.1 minutes alone for both transients. Looser tolerances (reltol 1e-3, trtol 60) read
  15.313 uA, 1 % lower, and were not taken.
- The wake record ends at 170 ns in place of 220 ns, 150 ns after PD falls: wake 43.873 ns at tt
  against 43.877 ns, in 8.6 minutes alone. The final value is still judged over the last 50 ns.
- Removing the VSS mesh and the unit's output capacitors from the array netlist, and simulating the
  extraction, cut the linearity run from about 3.9 to 3.1 minutes at tt, although the extraction writes
  9 devices a unit (every finger) against 4 in the schematic.
- Device mismatch ties to the order of instances, so ``benches/sweep.sp`` keeps exactly the instances
  of ``benches/linearity.sp``.

Function bench run time
~~~~~~~~~~~~~~~~~~~~~~~

With the header in place, the function deck as it stood took 436 s of ngspice time at tt (2240 time
points), 430 s at ss_cold (2028 points) and 487 s at ff_hot (2380 points), each run with no other run
of ours beside it. Before the header the same deck took 2467 points at tt, so the header did not slow
it. The record spends about 52 points on every 2.5 ns period, whether the code moves or not. Each
breakpoint of the bench sources restarts the step at a few picoseconds and at first order, and the
code edges added a fifth breakpoint to the four of the clock in every period.

We kept two changes:

- The pattern starts at 0 in place of 10 ns (``FUNCTION_START_S``), and the record ends at 100.2 ns,
  just after the last window. The operating point holds the master latch (MB) and the sense node (S)
  of every retimer at code 0 with ``.ic``, and RST_N is released at 0.5 ns, before the first rising
  edge. Left free, the retimers came up at code 255 and the first falling edge stepped the whole array
  3 ns into the run, which the 10 ns lead-in had waited out. The first code-0 level now reads within
  0.004 LSB of the old one at tt and within 0.005 LSB at ss_cold.
- Each code edge ends with the clock's falling edge (2.45 to 2.5 ns in every period) in place of
  starting there, so the code and the clock share their breakpoints. The decoder still captures each
  code on the rising edge 1.2 ns later, and the windows keep their place after each clock edge. The
  sine codes of the power deck are unchanged (``SINE_START_S``).

Runs of ``signoff sim`` alone, unless noted, with the wall time of ngspice. The rows marked
``ngspice -b`` or two at once, and the trials below, ran on a copy of a ``signoff sim`` run folder:

=====================================  =======  =======  ======  ==========  ==========
deck                                   corner   ngspice  points  code error  swing (mV)
=====================================  =======  =======  ======  ==========  ==========
before                                 tt       436 s    2240    0.2814      400.223
before                                 ss_cold  430 s    2028    0.7948      402.258
before, ngspice -b on a copy           ff_hot   487 s    2380    0.1686      399.523
both changes                           tt       408 s    1918    0.2805      400.222
both changes                           ss_cold  382 s    1722    0.8244      402.232
both changes                           ff_hot   452 s    2082    0.1740      399.509
start at 0 alone, two at once          ss_cold  418 s    1868    0.8128      402.225
aligned code edges alone, two at once  ss_cold  416 s    1882    0.8060      402.267
=====================================  =======  =======  ======  ==========  ==========

Time follows the Newton iterations, about 5.5 a time point with 90 % of the time in device
evaluation, so the points that went were cheaper than the average. 14 % fewer points took 6 % less
time at tt, 15 % fewer took 11 % less at ss_cold, and 13 % fewer took 7 % less at ff_hot, now the
slowest corner.

At tt no code moved by more than 0.004 LSB, and the ff_hot code error moved by 0.005 LSB. At ss_cold
the code error reads 0.030 LSB higher, toward the limit, 0.018 LSB from the start alone and 0.011 LSB
from the aligned edges alone. There the error changes sign from code 16k - 1 to 16k at every segment
boundary, so it comes from the settling of the step before each window, and that reading moves with
the time-step grid (by 0.04 LSB from trtol 20 to 40, above).

Trials that were not kept (tt, two runs at once, unless noted):

- ``.ic`` on S alone left the master latches at code 255, and 18 drivers came up with both switch
  gates high. The first code 255 was then read before the array had settled: 0.1763 LSB and 400.369 mV
  against 0.2814 LSB and 400.223 mV.
- A 400 MHz sine in place of the pulse clock, with the same mid-crossings and the same kit buffers,
  has no clock breakpoints. It stopped at 19.07 ns with a timestep too small at IREF.
- Trapezoidal integration took 1470 points and 10089 iterations against 1918 and 11629, 350 s of
  analysis against 396 s, but read 0.3376 LSB and 400.115 mV, 0.057 LSB away.
- itl4 of 30 gave the same 11629 iterations and 199 rejected points, so no step is cut for Newton and
  every rejection comes from the truncation check.
- trtol 60 at ss_cold stopped at 7.03 ns with a timestep too small at IREF.

Corner crossings
----------------

``make crossings`` runs the short benches at the five crossings of the ranges (``benches/crossings.toml``
and ``scripts/run_block.py``) and writes ``build/crossings/table.md``. The first whole run, before the
bias change above, gave (extracted array, other cells schematic):

==========================  ==========  ============  ==========  ===========  ==========  ============
row                         ss_hot_low  ff_cold_high  ff_hot_low  ss_cold_bcs  ff_hot_wcs  limit
==========================  ==========  ============  ==========  ===========  ==========  ============
rout_outp, rout_outn        37.12       71.36         37.12       66.38        46.70       >= 20 kohm
array_rout                  37.27       73.76         38.73       66.40        48.64       >= 20 kohm
full_scale_dc               414.7       400.7         396.4       378.1        442.8       360-440 mV
decoder clock to output     0.490       0.206         0.307       0.498        0.220       <= 0.6 ns
==========================  ==========  ============  ==========  ===========  ==========  ============

The full-scale miss at ff_hot_wcs is mended (Bias). ``benches/blocks/bias_wake.sp`` was then run at
the five crossings with the 52-finger bias: the unit current wakes in 46.5 to 54.4 ns, reads 30.3 to
32.8 uA, and its source and cascode keep 58 to 99 mV and 65 to 402 mV above their saturation voltages.
``benches/blocks/drive_path.sp`` then joined ``make crossings`` (its runs were made one at a time with
``scripts/run_block.py``, the array drawn with its VSS shields): it misses the far-end crossing at every
crossing, as at the three corners (Driver path, table), and that miss stays listed under
``corner_crossings`` and ``far_end_crossing``.

The whole of ``make crossings`` was run again with olistep_header in place (extracted array, other
cells schematic). Every short bench and block passed except the driver path's far-end crossing (45 of
50 entries):

==========================  ==========  ============  ==========  ===========  ==========  ============
row                         ss_hot_low  ff_cold_high  ff_hot_low  ss_cold_bcs  ff_hot_wcs  limit
==========================  ==========  ============  ==========  ===========  ==========  ============
rout_outp, rout_outn        38.13       72.46         37.99       67.52        47.73       >= 20 kohm
array_rout                  37.27       73.76         38.73       66.40        48.64       >= 20 kohm
full_scale_dc               407.1       393.4         389.4       371.2        435.0       360-440 mV
decoder clock to output     0.490       0.206         0.307       0.498        0.220       <= 0.6 ns
bias_wake, unit wake-up     47.0        52.8          49.2        46.5         54.4        ns
far-end crossing margin     -7.7        -120.6        -45.3       -4.9         -112.0      >= 0 mV
==========================  ==========  ============  ==========  ===========  ==========  ============

The rout runs of that pass failed first, because ``benches/rout.sp`` still called olistep_source with
its old ports. After the fix they were rerun alone at the five crossings and the table rebuilt.

Model
-----

The real-number model (``model/olistep_model.sv``) instantiates the decoder RTL and retimes its 19
outputs on the falling edge of CLK, as the transistor retimers do, so a code presented before a rising
edge reaches the outputs two rising edges and half a period later. Each side sums the currents of the
cells steered to it (THERM0 to THERM14 carry 16 units, BIN0 to BIN3 carry 1, 2, 4 and 8) and its idle
current, and gives::

    outp = vdda - rload_p I_p / (1 + rload_p gunit_p n_p)

with n_p the units steered to OUTP (255 - n_p on OUTN), the same sums as ``cell_levels`` in
``olistep_measure/measure.py``. Each line lands its own delay after the retimer edge (``delay_on_s``
towards OUTP, ``delay_off_s`` back), shifted by ``shift_on_s[K]`` or ``shift_off_s[K]`` when K other
lines flip on the same edge, and every new level is approached exponentially with the time constant
``tau_s`` from wherever the output is. A line that lands also moves its net edge charge
onto each side: the side is kicked by the charge over ``tau_s``, and the kick decays through the same
pole, so the side sees a continuous pulse whose area is the charge (Model dynamic error below). PD
high turns every current off and moves no charge, and after PD falls the outputs stay at VDDA for
``wake_s`` before they follow the code. ``transfer_p`` and ``transfer_n`` give the static level of a
code from its arithmetic alone, so a bench can hold the decoder-driven output against them.

The parameter file is named by ``+olistep_params=FILE``. A missing, repeated, unknown or garbled
name stops the run with ``$fatal``.

==================  ===============================================================  ==========
parameter           taken from                                                       unit
==================  ===============================================================  ==========
vdda_v              the corner's supply                                              V
rload_p_ohm         OUTP impedance at code 0 (no unit on OUTP)                       ohm
rload_n_ohm         OUTN impedance at code 255                                       ohm
gunit_p_s, _n_s     rho / rload, rho from the impedances at codes 0 and 255          S
izero_p_a, _n_a     free drop at code 0 less the cells steered there, over rload     A
cell_p_a[K]         free-drop step of cell K on OUTP over rload, K = 0..18            A
cell_n_a[K]         the same on OUTN, sign turned                                    A
tau_s               later full-scale settling time to 0.5 LSB over ln 510            s
wake_s              wake time less the model's own settling from VDDA, later side    s
delay_on_s[K]       edge deck, line K to OUTP: delay of the closest model edge       s
delay_off_s[K]      the same, line K back to OUTN                                    s
charge_p_on_vs[K]   edge deck: area of OUTP beyond the ideal step of that delay      V s
charge_n_on_vs[K]   the same on OUTN                                                 V s
charge_p_off_vs[K]  the same for the edge back to OUTN, on OUTP                      V s
charge_n_off_vs[K]  the same on OUTN                                                 V s
shift_on_s[K]       edge deck, lines flipping together: added delay with K others    s
shift_off_s[K]      the same for lines going back to OUTN                            s
==================  ===============================================================  ==========

The thermometer lines take the values measured on THERM8. ``model_alone`` and the logic bench give
every line zero delay, charge and shift, because their nominal ``tau_s`` already spends the whole
2 ns settling bound from the retimer edge.

Benches
~~~~~~~

- ``model`` in CI (``python3 -m olistep_measure.model bench``) runs five decks for each of five
  samples at tt and for the nominal run. The cell codes of the whole olistep_steer are taken with the
  linearity bench's transient holds and its AC points at codes 0 and 255 (``benches/model/cells.sp``,
  the instances of ``benches/linearity.sp`` in the same order, so sample k draws the mismatch of the
  linearity bench's sample k). The same codes are then taken on the static path alone
  (``benches/model/static.sp``, Static path below). A pair of full-scale steps of olistep_steer with
  every driver input through a kit buffer (``benches/model/tau.sp``) and a release from power-down at
  mid-scale (``benches/model/wake.sp``) follow, and then the edge deck (``benches/model/edges.sp``,
  Model dynamic error below). The model's cell parameters come from the static path, its time
  constant and wake delay from the step and wake decks, and its delays and charges from the edge
  deck. The model then plays all 256 codes (eight periods each) and a coherent sine of 4096 samples
  with 1365 cycles. The bench prints ``inl_error_lsb`` (row ``model_agreement``), the largest
  difference over all 256 codes between the model's endpoint INL and that of the whole DAC's cell
  codes summed to every code by ``cell_levels``, which is the figure of the linearity rows. It also
  prints the model's INL, DNL, ``sfdr_dbc`` of the continuous output and ``held_sfdr_dbc`` of the held
  levels, and writes the continuous spectrum.
- ``make model-agreement`` (``benches/model.toml``, ``python3 -m olistep_measure.model agreement``)
  runs the same bench with the full 256-code DC sweep of each sample in place of both cell-code decks
  (``benches/model/sweep.sp``, Gray order, one driver a step). The parameters come from the sweep's own
  cell codes, and ``inl_error_lsb`` holds the model against the sweep. It stays out of CI for its
  length (see below) and is kept as the record against the full sweep.
- ``model_alone`` (``python3 -m olistep_measure.model alone``, also ``make model-test``) counts the
  units wired to each switch-gate pair with their sources on VBN and VBC in
  ``spice/olistep_array.spice``, gives each 8 mA / 255 into 25 ohm, the 20 kohm full-array impedance
  of the specification and its settling and wake-up limits, and prints the model's DNL (row
  ``model_dnl``). It takes about 6 s.
- The planted fault ``binary_segment_unit`` types DU for one of BIN1's two centre cells in the
  segment-map generator. The model alone then reads 1.01 LSB of DNL against 0.5.

Static path
~~~~~~~~~~~

``benches/model/static.sp`` simulates the static path of olistep_steer: olistep_bias, the extracted
olistep_array and olistep_load. The bench sets each of the 38 switch gates through 100 ohm at its
driver's DC level (VDDA when on, 0 V when off). Each cell code is reached by a transient from the code
before and held 300 ns, as in the cell deck, because DC steps of this path fall back to gmin stepping.
The drivers, the header and the bench buffers stay in the netlist in their usual order and are held at
code 0, so a seed draws the same mismatch as in the whole run. The drivers drive their own nets
(``SWP0_DRIVER`` and so on) in a copy of olistep_source that ``scripts/make_static_source.py`` writes to
``build/benches/olistep_source_static.spice`` during ``make build``. The generator stops on a source in
which a driver does not reach exactly two switch gates of the array, or a gate has no driver.

A sample fails when its static path and its whole run differ by more than 10 uV on either output at
code 0 or 255, because the two decks then drew different mismatch. The bench prints that gap as
``draw_match_uv``. It is about 1.2 uV with and without mismatch. The side into which the cells steer
reads lower on the static path, by an amount that grows with the cells steered there (1.17 uV on OUTP
at code 255 in sample 1), so the gap is a gain error that the endpoint INL removes. Levels of one
sample against the whole run of another differ by 1.0 to 9.4 mV at code 0 (nominal run, samples 1 and
2 of the first run below, crossed).

Results of ``signoff sim signoff/olistep.toml model --corner tt --samples 5 -j 2`` (two runs at once,
extracted array, other cells as schematics). The whole ``signoff sim`` took 11.1 minutes. A first run
with ``--samples 2`` gave the same figures for the nominal run and samples 1 and 2.

=======  ==============  =============  ==========  ==========  ============  ==========
sample   inl_error_lsb   draw_match_uv  INL whole   INL model   static (s)    decks (s)
=======  ==============  =============  ==========  ==========  ============  ==========
nominal  1.28e-5         1.175          0.00070     0.00070     46.0          205.6
1        1.36e-5         1.179          0.12348     0.12348     45.5          220.7
2        1.25e-5         1.219          0.14212     0.14212     53.9          217.8
3        1.31e-5         1.204          0.16049     0.16048     48.0          223.8
4        1.37e-5         1.191          0.09845     0.09845     50.6          222.5
5        1.39e-5         1.170          0.18307     0.18307     52.3          210.9
=======  ==============  =============  ==========  ==========  ============  ==========

INL whole is the whole DAC's cell codes summed to every code (``transistor_inl_lsb``), INL model the
model's own. The decks column adds the cell, static, step and wake decks and both Icarus records. The
static deck adds about 50 s to each of the six runs, about 5 core-minutes of the sign-off.

Full sweep
~~~~~~~~~~

Results of the model bench in its earlier sweep form at tt (model figures; the sweep, step and wake
decks simulate the extracted array with the other cells as schematics):

======================================  ===========  ===========  ===========
figure                                  nominal      sample 1     sample 2
======================================  ===========  ===========  ===========
inl_error_lsb (at most 0.15)            0.00036      0.00036      0.00037
sfdr_dbc (stretch, at least 48)         67.40        67.45        67.24
INL of the model (LSB)                  0.00056      0.12286      0.23211
INL of the sweep (LSB)                  0.00049      0.12285      0.23192
tau_s (ns)                              0.1416       0.1430       0.1408
wake_s (ns)                             42.90        43.55        42.91
======================================  ===========  ===========  ===========

The nominal run is ``signoff sim signoff/olistep.toml model --corner tt --samples 0``. Samples 1 and 2
ran the same code (``transistor_bench`` of ``olistep_measure/model.py``) on the header and cells that
signoff writes for seeds 1 and 2, because ``signoff sim`` takes no single sample. The model INL of
samples 1 and 2 equals the linearity bench's samples 1 and 2 (0.12286 and 0.23211 LSB), and the 21
cell codes of sample 1's sweep lie within 2e-6 LSB of the linearity bench's, so the sweep draws the
same mismatch.

Record of the five tt samples with the full sweep (``signoff sim -j 5 signoff/olistep.toml model
--corner tt --samples 5`` with the bench in its sweep form, which is now ``make model-agreement``;
five runs at once beside three other simulations; model figures against the extracted array with the
other cells as schematics). Every sample meets the row by a factor of 400:

======  ==============  =========  =========  ==========  =========  ========  ==========
sample  inl_error_lsb   sfdr_dbc   model INL  sweep INL   tau_ns     wake_ns   sweep (s)
======  ==============  =========  =========  ==========  =========  ========  ==========
1       0.000346        67.45      0.12270    0.12285     0.1430     43.55     1820
2       0.000361        67.24      0.23182    0.23193     0.1408     42.91     1882
3       0.000355        63.18      0.20489    0.20507     0.1402     43.10     1764
4       0.000354        62.36      0.26928    0.26914     0.1417     43.77     1787
5       0.000345        64.97      0.20462    0.20495     0.1418     43.16     1777
======  ==============  =========  =========  ==========  =========  ========  ==========

With the step and wake decks a sample took about 33 minutes, so the row's five samples would cost
about 165 core-minutes, against a sign-off of about 200 without them and a ceiling of 240, and a single
run would pass the 15 minutes a run may take while eight run at once. Three sweeps were tried (below):
half steps, half steps with ``noopiter itl2=20``, and whole steps with them, the fastest. The transient
holds that now serve the linearity bench take about 4.6 s a code at tt (Benches and sign-off budget),
so a 256-code sweep that way would still take about 20 minutes alone; it was not run.

Run times at tt of the first trials, two runs at once:

=========================  ===========  ===========  ===========
piece                      nominal      sample 1     sample 2
=========================  ===========  ===========  ===========
sweep and AC points (s)    1633         1792         1631
step deck (s)              88           74           93
wake deck (s)              71           66           77
Icarus, both records (s)   13           10           13
=========================  ===========  ===========  ===========

Design failures met:

- The whole-step sweep with the linearity deck's Newton settings (``noopiter itl2=20``) falls back to
  gmin stepping at nearly every step, because every step flips one driver and its input buffers.
  The first 32 steps took 6026 iterations and 225 s (about 190 iterations and 7 s a step), so the
  full sweep takes 27 to 30 minutes. That is the fastest we found, and the bench stays far over the
  7 minutes a sample aimed at, so the sweep moved to ``make model-agreement``.
- The half steps of ``benches/sweep.sp`` were slower here: 63 half steps (codes 0 to 31) had not
  finished after 5.8 minutes, and the whole 511-point sweep ran past 25 minutes at both samples of a
  first trial, which stopped on its own timer. Half steps with ``noopiter itl2=20`` were slower again
  (115 gmin fallbacks in 13 minutes, unfinished). The model's timers were then removed, and the
  bench is bounded by the deck's iteration limits and signoff's minutes.
- ``signoff sim`` refuses ``--samples 1``, so one mismatch sample can only be run with two.

Open items
----------

- The make-before-break crossing at the far end of the drawn line (Driver path), at every corner and
  crossing, after three recorded attempts and the trials since.
- The error record at ss_cold, -47.5 dBc against -50, from the coupling between neighbouring gate
  lines of the drawn array, after three recorded attempts (Gate-line coupling).
- Review cases R3, R4, R5 (the load schematic), S3, M2 and M3, which concern the load and the header
  and come with their drawing (``signoff/pending``).
- The output glitch stays a printed figure with no row (review case S1).
- Sign-off budget: the clean-clone CI run of a17202e took 148.6 core-minutes, its longest run (the
  dynamic bench) 8.8 minutes (README, time table). The run of 9e1a20b took 93.1 and the one of fe18fd1
  123.2 for less work; the third release's run took 197.9 on a slower machine, at whose ratio this
  run would come to about 236, inside the ceiling of 240 but over the target of 200.

Dynamic linearity
-----------------

The power deck's sine is judged on the continuous OUTP - OUTN, over one whole period of its 32-sample
record (20 to 100 ns, tone at bin 11, first zone bins 1 to 16, DC excluded).
``olistep_measure/spectrum.py`` integrates each bin exactly over the piecewise-linear waveform that
ngspice writes, and the power bench's post prints these figures beside ``pa_mw``:

=================  ===========================================================================
figure             meaning
=================  ===========================================================================
``sfdr_dbc``       SFDR of the continuous output
``spur_bin``       bin of its largest spur, of 32
``held_sfdr_dbc``  SFDR of the 32 held levels, each the mean over the last 0.5 ns before the
                   falling clock edge that ends it
``error_dbc``      largest first-zone bin of the error record against the fundamental, bin 11 left
                   out
``error_bin``      bin of that largest error, of 32
``fit_delay_ps``   fitted delay of the output from each code's falling clock edge
``fit_tau_ps``     fitted time constant of the output
``start_ma``       mean VDDA current over the first 5 ns, before the sine starts
=================  ===========================================================================

The error record is the output less the ideal first-order-settled waveform of the same codes: each
sine code reaches the switches on the falling edge 5 ns after it is presented at D, and the ideal
moves a delay later towards it with one time constant. Gain and offset follow by least squares for
each delay and time constant, and those two are found by a grid (41 delays from 0 to 2 ns, 13 time
constants from 1 ps to 0.5 ns) and four rounds of golden-section search on each, a fixed count. The
ideal is exponential, so the record is taken on a 2.5 ps grid, the output interpolated linearly onto
it. A fit that ends on a bound fails the measurement, and so does a window that is not a whole period,
a held record that does not start on a falling edge, a table that steps more than 250 ps, or a table
that is short, garbled or not finite.

The record's own ceiling follows from the codes (``tests/test_spectrum.py`` derives it): the held
levels give 54.1 dBc and the continuous output of an ideal DAC with first-order settling 53.5 dBc,
both with the largest spur at 9/32. An ideal output of 60 ps read through the measurement gives both
within 0.02 dB and an error record below -100 dBc. On the tt run below, the exact integration and a
uniform resampling at 16 points a sample agree within 0.02 dB (0.07 dB at ss_cold).

The power deck saves OUTP and OUTN beside the VDDA current. It kept its time-step settings (KLU,
gear, reltol 1e-3, trtol 40, ``tran 200p 101n``) for the baseline below, whose steps inside the window
were 41 ps at the median and 188 ps at most; it now bounds the step at 50 ps (Time step of the power
deck).

The row ``error_record`` (at most -50 dBc) names no corners, so the power bench now runs at tt,
ss_cold and ff_hot. signoff's help says that a figure which meets a lone maximum only by being
negative fails unless the bench lists it in ``as_printed``, so the power bench lists ``error_dbc``
there. The ff_hot run judged the row on its printed value (-38.86 dBc, missed).

Baseline
~~~~~~~~

The drawn array as it stands, with every binary dummy's gate on its line, so that every line carries
16 switch pairs. ``signoff sim signoff/olistep.toml power --corner C -j 1`` on the extracted array, the
other cells as schematics, two runs at once beside other simulations:

=====================  ========  ========  ========
figure                 tt        ss_cold   ff_hot
=====================  ========  ========  ========
sfdr_dbc               39.10     38.80     38.84
spur_bin               13        13        13
held_sfdr_dbc          54.25     53.99     54.05
error_dbc              -39.10    -38.79    -38.86
error_bin              13        13        13
fit_delay_ps           579       881       449
fit_tau_ps             122       173       102
pa_mw                  13.91     11.71     17.24
start_ma               9.44      8.91      10.64
run (minutes)          7.0       7.1       6.6
=====================  ========  ========  ========

The held levels sit at the record's ceiling, and the continuous output loses 15 dB to a spur at 13/32
that the error record reads at the same level. The figures agree within 0.5 dB with the earlier
80-sample runs of the same pattern (39.2, 39.3 and 38.9 dBc).

The power deck's free operating point leaves no retimer latch at mid-rail at any corner. A latch there
draws about 14 mA from VDDAG, which would put ``start_ma`` above 20 mA. The runs draw 8.9 to 10.6 mA in
the first 5 ns, against 10.8 to 13.1 mA over the window (``pa_mw`` over VDDA), so the sine raises the
current and nothing lowers it after the start.

Design failures met:

- ``error_record`` misses at every corner, -38.8 to -39.1 dBc against -50 dBc. The switch gates'
  feedthrough is a fixed charge per line flip, and every binary line flips all 16 switch pairs, its
  dummies included, so the error follows the number of lines that flip rather than the code (review
  case S1). The cure puts the 49 binary dummy gates at VSS (Binary dummies).

Binary dummies
~~~~~~~~~~~~~~

The cure (79ee35c) keeps the 49 binary dummies (the 48 ring dummies marked P0 to P3 and the grid's DU)
as output dummies: their drains stay on OUTP and OUTN, so both outputs still carry 304 switch drains,
while SWP, SWN, VBN and VBC of each sit at VSS. Each binary line now drives only its own 1, 2, 4 or 8
switch pairs, against 16 before, so its gate feedthrough follows its weight. The gates sit at VSS and
not at VDDA, which would add a path for power-down leakage (architecture, Dynamic linearity).
``scripts/make_segment_map.py``, ``scripts/make_array.py`` and ``layout/olistep_array.tcl``
follow it, and each row keeps its binary track, so the drawn wire of every line is unchanged. On the
cured array ``make rules`` finds no violation, ``make vss-drop`` gives segment means within 0.061 mV
(limit 0.15) and unit sources within 0.73 mV (limit 5), and ``signoff run signoff/olistep_array.toml``
passes DRC and LVS.

Full-scale steps before and after the cure (``signoff sim signoff/olistep.toml settling --corner C -j 1``
after the cure, eight runs at once; before it, the clean-clone CI run of 9e1a20b; extracted array,
other cells schematic):

==============================  ==================  ==================  ==================
figure                          tt                  ss_cold             ff_hot
                                before, after       before, after       before, after
==============================  ==================  ==================  ==================
settling rise (ns)              0.97, 1.039         1.29, 1.389         0.82, 0.905
settling fall (ns)              0.97, 1.031         1.29, 1.387         0.80, 0.895
wrong-way peak, rise (mV)       114.4, 89.0         79.9, 61.4          144.1, 113.3
wrong-way peak, fall (mV)       120.5, 96.1         85.2, 65.3          151.8, 121.6
glitch area, rise (pV s)        10.46, 7.39         8.54, 5.82          12.15, 8.75
glitch area, fall (pV s)        10.94, 7.88         8.98, 6.26          12.67, 9.28
vbn_error (mV, at most 0.2)     0.132, 0.104        0.161, 0.131        0.134, 0.099
cs_min (V, at least 0.30)       0.558, 0.553        0.403, 0.397        0.733, 0.728
vddag_dip (mV, at most 8.4)     5.18, 4.91          4.67, 4.42          5.72, 5.42
CK shift (ps)                   (not kept), 1.20    2.7, 2.04           (not kept), 0.86
==============================  ==================  ==================  ==================

The clean-clone CI run of a17202e gave the same figures after the cure. The wrong-way peak fell by about
20 % and its area by about 28 %: a full-scale step now switches 255 pairs of 304, and the 49 dummies'
share of the rising gates' overlap charge is gone (Output glitch). The VDDAG dip fell by 0.25 to 0.30 mV
with 49 fewer gate pairs to charge, and the VBN error by 0.028 to 0.035 mV. The full-scale step settles
0.07 to 0.10 ns later; the cause was not traced, and every corner keeps more than 0.6 ns of the 2.0 ns.

Skew and load of the lighter lines. ``benches/probes/settling_crossings.sp`` repeats the settling deck's
full-scale steps and gives, for THERM0 and BIN0 to BIN3, the time at which SWP and SWN cross from the
CLK pin's edge, and the lowest point of the line's higher gate against V_CS + Vgs(I/2) of bench copies
of the switch (``signoff sim benches/probes/probes.toml settling_crossings --corner C -j 1``, before the
cure on a worktree of 81ce6a1, after it on 46b1cff, eight runs at once). Skew is each binary line's
crossing less THERM0's, for the rise and the fall step; the margin is the worse of the two steps:

============  ============================  ============================  ============================
line          tt                            ss_cold                       ff_hot
              skew before, after (ps)       skew before, after (ps)       skew before, after (ps)
              margin before, after (mV)     margin before, after (mV)     margin before, after (mV)
============  ============================  ============================  ============================
THERM0        crosses at 505, 504           769, 767                      376, 375
              -53.0, -68.2                  -28.4, -40.3                  -74.0, -89.7
BIN0          -35 and -24, -147 and -154    -46 and -35, -251 and -257    -28 and -21, -95 and -103
              -15.5, +16.6                  -3.0, +16.9                   -24.6, +17.6
BIN1          -39 and -25, -156 and -148    -51 and -35, -261 and -253    -31 and -21, -105 and -98
              -18.5, +10.3                  -5.6, +13.5                   -27.2, +9.1
BIN2          -33 and -18, -71 and -61      -44 and -24, -89 and -80      -27 and -14, -60 and -49
              -25.5, -0.2                   -9.9, +6.4                    -36.6, -4.4
BIN3          -13 and +11, -42 and -25      -18 and +10, -63 and -42      -9 and +9, -32 and -17
              -57.0, -40.4                  -30.9, -21.1                  -78.2, -56.4
============  ============================  ============================  ============================

The lighter lines now cross 17 to 261 ps before the thermometer lines, BIN0 and BIN1 most, against at
most 51 ps before the cure. Their drivers are unchanged and now drive 1 to 8 switch pairs and the drawn
line (285 to 381 fF) instead of 16 pairs, so every binary line crosses higher than before: the margins
rose by 10 to 42 mV, and no binary line sits lower than THERM0's worse step at any corner. THERM0's own
margin on the fall step fell by 12 to 16 mV, and on the rise step it moved by less than 1 mV. The skew
is a delay that the model carries for each line (Model dynamic error), and the error record below
includes it. The driver's make-before-break margins themselves are the far-end case (Driver path), which
this change does not move: the low level of the gates is unchanged, so the sense inverter (review case
M1) was not judged again.

Function row on the extracted array
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the cure the function row read 0.280, 0.824 and 0.174 LSB at tt, ss_cold and ff_hot (CI run of
9e1a20b) against 1.0, while the same deck on the schematic array gave 0.215 LSB at ss_cold (design
review, R6), so the extraction cost about 0.6 LSB.
``benches/probes/function_path.sp`` is the function deck with VBN, VBC and VDDAG saved beside the
output (``signoff sim benches/probes/probes.toml function_path --corner ss_cold -j 1``). On the array
before the cure (worktree of 81ce6a1) it reproduces 0.8244 LSB. The error alternates at every
segment boundary: the codes 16k - 1, reached from 16(k - 1) by turning the four binary lines on, read
0.36 to 0.47 LSB low, and the codes 16k, reached by turning them off and one thermometer line on, read
0.36 to 0.82 LSB high, growing with k. 1.5 ns after the code reaches the switches the step from 8 to
15 is still 3.76 LSB short and the step from 15 to 16 3.30 LSB over, so the binary lines' own steps
settle late into the last nanosecond, which the row averages.

The other candidates were read from the same run, as the mean of each over the row's window at each
code against its mean over all codes:

- VBN moves by at most 188 uV over the pattern, and by 40 to 64 uV between the neighbouring codes
  16k - 1 and 16k. At the source's gm/I of 12.5 per volt at ss_cold (Error budget) that is 0.08 LSB at
  code 128 and 0.19 LSB at code 240, against swings of 0.91 and 1.21 LSB between those codes and their
  neighbours below.
- VBC moves by about 1 mV between them, and the cascode passes a VBC change to the unit current only
  through the source's output conductance.
- VDDAG moves by less than 0.3 mV between those codes (its larger changes, up to 7.3 mV, follow the
  full-scale steps at codes 0, 255 and 1).

VBN, VBC and VDDAG therefore do not carry the error from code to code. A copy of the probe that also
saves the common-source node of the ring dummy in the top left corner (P0, on BIN0's lines) and of a
THERM0 unit (same run conditions, not in the project) names the path. The dummy carries no current, so
its common-source node rests at 0.87 V, where its on switch leaves it, and every flip of BIN0 lifts it
to 1.086 V through its switches' gate overlap. It returns only through its switches into the outputs,
and is still 2 to 4 mV above its rest in the row's window. The THERM0 unit's node, held by its current,
moves by at most 53 mV, its own flip included. Each binary line flipped 15, 14, 12 or 8 such dummies
with its own units, so the charge that returned into the outputs grew with the line's dummies and
reached the outputs during the row's window.

Moving the 49 dummy gates to VSS (Binary dummies) leaves these nodes still. After it, the same probe
at ss_cold gives 0.1256 LSB, the step from 8 to 15 is 0.51 LSB short at 1.5 ns and the step from 15
to 16 0.08 LSB, and the function figures of the clean-clone CI run are in the README's results table.

Attempts recorded on the way (ss_cold, function deck or probe, one run a change):

- The driver's final pull-downs MNCP and MNCN widened from 5 um in 2 fingers to 10 and 16 um, on
  copies of the array before the cure: the step from 8 to 15 was still 2.1 and 1.6 LSB short at 1.5
  ns. Not kept.
- MNCP and MNCN at 12 um in 6 fingers on the cured array gave 0.301 LSB, worse than the 0.126 LSB of
  the unchanged driver; the cause was not traced. Not kept.

Time step of the power deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the binary dummy gates at VSS the error record's largest bin moved to bin 1, and its level moved
with the time-step settings by several dB. A reference run of the same deck with reltol 1e-4 and steps
of 20 ps at most (a copy of the deck, not in the project) decided between them. ``signoff sim
signoff/olistep.toml power --corner C -j 1`` or copies of its deck, on the array with the dummies at
VSS and the gate tracks grouped as drawn, seven or eight runs at once; error
record in dBc, largest at bin 1 in every run:

======================================  =============  ========  ========  =========================
settings (KLU, gear)                    tt             ss_cold   ff_hot    minutes a run
======================================  =============  ========  ========  =========================
reltol 1e-4, 20 ps at most (reference)  -50.56         -47.46    -53.43    25 to 28
reltol 1e-3, trtol 40, 200 ps           stops at 34.3  -51.90    -53.06
                                        ns, timestep
                                        too small
reltol 1e-3, trtol 30, 200 ps           -49.55         -47.17    -53.07
reltol 1e-3, trtol 40, 100 ps           -52.13         -49.33    -52.82    7.2 to 7.4
reltol 1e-3, trtol 20, 100 ps                          -46.44              8.3
reltol 1e-4, trtol 40, 100 ps                          -47.70              14.2
reltol 1e-3, trtol 40, 50 ps (kept)     -50.27         -47.54    -52.89    6.5 to 7.2
======================================  =============  ========  ========  =========================

The 200 ps rows come from earlier runs of the same array. The bound of 50 ps reads within 0.6 dB of
the reference at every corner and costs no more time than 100 ps, which read 1.6 and 1.9 dB better
than the reference at tt and ss_cold. The power deck and the dynamic bench's sine deck now bound the
step at 50 ps. ``pa_mw`` moved by at most 0.1 mW between these settings.

Gate-line coupling
~~~~~~~~~~~~~~~~~~

The reference run shows that the error record still missed after the dummies moved to VSS: -47.46 dBc
at ss_cold against -50, -50.56 at tt and -53.43 at ff_hot, the largest bin at 1/32 at every corner.
Bin 1 of this record is where the third harmonic of the tone at 11/32 folds (33 = 32 + 1), so the
error is of odd order.

A least-squares fit over the 32 sample periods of the ss_cold reference run (a few lines of NumPy over
the error record, outside the project) set the error's area in each period against candidate terms,
the bins 0 and 11 taken out of both. The code step times the number of lines that flip in it explains
73 % of bin 1 and the most of the other bins; the step times its own size explains 72 %, and the step
times the level squared (an output pole that moves with the output voltage) 74 % of bin 1 but less of
the rest; the step times the number of binary lines that flip explains little. Read as a delay, the
first term is a line that lands about 2.2 ps earlier for each other line that flips with it at ss_cold
(1.6 ps at tt), the group shift that the edge deck also finds (Model dynamic error).

``benches/probes/power_path.sp`` is the power deck with VBN, VBC, VDDAG and VDDAGK saved beside the
output (``signoff sim benches/probes/probes.toml power_path --corner C -j 1``, 100 ps steps). At ss_cold
VBN carries 12.4 and 8.0 uV in bins 10 and 12, which the tone at bin 11 mixes into bin 1 through the
source's gm/I of 12.5 per volt: at most 21 uV there, against 279 uV in the error record's bin 1. VBC
moves ten times more but reaches the current only through the source's output conductance.

Copies of the power deck at ss_cold with 50 ps steps, each with one change made for diagnosis only (not
in the project):

================================================================  ==============  ===========
change                                                            error record    SFDR (dBc)
================================================================  ==============  ===========
none                                                              -47.54 (bin 1)  47.46
an NMOS load of 16 - n switch gates on each binary rail, so that  -47.58 (bin 1)  47.48
the binary lines cross within 55 ps of THERM0
1 uF on VDDAG and on VDDAGK                                       -47.68 (bin 1)  47.73
1 uF on VBN and on VBC                                            -46.87 (bin 1)  46.59
every extracted capacitor between two gate lines moved to VSS at  -60.11 (bin 1)  56.89
both ends (703 capacitors)
================================================================  ==============  ===========

The skew of the lighter binary lines, the supplies of the drivers and the clock, and the bias lines
are not the path. The coupling between the gate lines is: in the drawn array each gate line had 135 to
269 fF of its 256 to 366 fF to other gate lines (SWP8, for one: 104 fF to SWP9, 68 fF to SWP5 and 35
fF to SWP7 on the next bus). All SWP tracks of a row lay side by side, as did all SWN tracks and the
buses in driver order, so a line's neighbours were lines of the same polarity and mostly of the
neighbouring thermometer segments, which flip with it. A line that flips alone charges that
capacitance; one that flips with its neighbours does not. The crossings probe with THERM0 stepping
alone (a copy, ss_cold) shows it: THERM0 crossed 45 ps (rise) and 27 ps (fall) later than in the
full-scale step, its rising gate 23 ps and its falling gate 101 ps later.

Attempts, each drawn in a copy of ``layout/olistep_array.tcl`` and simulated on its extraction
(``signoff sim`` of the power, settling and function benches, up to eight runs at once):

1. A 0.2 um VSS line midway between each two gate tracks of every row (0.28 um from each) and between
   each two buses (0.25 um). DRC, LVS and ``make rules`` passed. The coupling to other gate lines fell
   to 12 to 29 fF a line, but each line's capacitance rose from a mean of 316 fF to 738 fF. At
   ss_cold the full-scale step then settled in 2.17 ns (limit 2.0), ``vddag_dip`` read 9.70 mV (limit
   8.4; 10.75 and 11.82 at tt and ff_hot), ``vbn_error`` 0.215 mV (limit 0.2), and the error record
   -46.01 dBc at bin 10 (-50.80 at tt, -53.84 at ff_hot), with ``pa_mw`` up by 2.5 to 3.8 mW at every
   corner. The wrong-way peak fell to 18 to 43 mV. Not kept.
2. The rails reordered, with no metal added: in each row the i-th line put one rail on the i-th of the
   lower ten tracks and the other on the i-th of the upper ten, the rail that goes low alternating by
   pairs of lines (P P N N ... below, N N P P ... above), and the buses took the same alternation.
   Each interior track then has one neighbour of its own polarity and one of the other, so that when
   the lines beside it flip with it one coupling stops loading it and the other loads it twice. The
   line totals stayed at 257 to 366 fF (mean 315 fF), with 113 to 135 fF to rails of the same polarity
   and 113 to 123 fF to the other for the lines read away from the ends (THERM3, THERM7, THERM8,
   THERM12, BIN0); SWP0 (111 and 12 fF), SWN0 (148 and 68) and SWP18 (68 and 138), at the ends of the
   alternation, kept an uneven split. DRC and LVS passed, with the layout fault moved to the new
   track. Figures:

   =================================  =======  =======  =======
   figure                             tt       ss_cold  ff_hot
   =================================  =======  =======  =======
   error record (dBc, at most -50)    -54.17   -51.31   -55.93
   error bin                          10       1        1
   SFDR, continuous (dBc)             53.36    50.68    55.15
   pa_mw                              14.28    12.02    17.73
   settling rise, fall (ns)           1.243    1.634    1.063
                                      1.245    1.644    1.075
   function code error (LSB)          0.136    1.450    0.101
   cs_min (V)                         0.545    0.392    0.723
   vddag_dip (mV)                     5.94     5.30     6.58
   vbn_error (mV)                     0.082    0.108    0.077
   model_dynamic (dB), tt             0.28
   =================================  =======  =======  =======

   The error record passed at every corner, but the function row failed at ss_cold. In a full-scale
   step every line flips, so each track's neighbour of the other polarity now moves against it: the
   step lands about 0.15 ns later and its overshoot (7 LSB at its deepest) falls into the row's window
   in the last nanosecond of the period. The step from 254 to 0 was still 6.6 LSB over at 1.5 ns and
   3.4 LSB at 1.75 ns after the code reached the switches, and code 0 read 1.55 LSB apart on its two
   visits. The binary lines crossed within 50 ps of THERM0 again, at margins of -34 to -93 mV against
   THERM0's worse step at -19 to -49 mV. Not kept.
3. Half of the same reorder, each half alone, at ss_cold: with the rows alternated and the buses in
   driver order, the error record read -49.22 dBc at bin 1 and the function row 0.930 LSB; with the
   buses alternated and the rows grouped, -49.31 dBc and 0.506 LSB. Neither met the row. Not kept.

The drawn array keeps its grouped tracks, and ``error_record`` stays in ``signoff/pending`` with its
best figure, -47.5 dBc at ss_cold (met at tt and ff_hot). The clean-clone CI run of a17202e gives
-50.27, -47.54 and -52.89 dBc at tt, ss_cold and ff_hot, all at bin 1, with continuous SFDR of 50.12,
47.46 and 52.98 dBc and held SFDR of 54.14, 54.19 and 54.13 dBc.

What the analysis leaves for the next release. The bench is not the limit: the reference run with
20 ps steps gives the same -47.5 dBc, and moving the couplings to VSS gives -60 dBc on the same deck,
so the error is in the drawn array. The coupling can be cut by distance, shielding or a second
layer, or cancelled as in attempt 2, and each costs something that the attempts measured or that is
larger:

- Shields at the present track pitch double each line's load (attempt 1). Shields that keep the
  present 0.76 um gaps need 19 more tracks a row, about 19 um on the 32 um row, so the array would
  grow by about 60 %, its output and bias lines with it.
- The alternation cancels the dependence on the flips (attempt 2) but loads every line in a
  full-scale step; it would pass with drivers fast enough to land that step 0.15 ns sooner at
  ss_cold. The driver path is already the open far-end crossing case, so a stronger final stage is
  judged there first, on the driver-path block, with the drawn line.
- One rail of each line on Metal4 over the gate tracks (the unit has no Metal4 there), so that
  tracks of the same layer sit 2 um apart, cuts the lateral coupling without a shield; it needs a
  Metal3 landing under each Metal4 track and was not drawn.

The model carries the group shift from its edge deck, so the dynamic bench still holds the model
against the transistors on the array as drawn.

Model dynamic error
-------------------

The model carries the error of the switch-gate edges, so that its continuous output can be held
against the transistors. Three tables join its static parameters (Model above), all taken from one
block run of olistep_steer on its own drivers in the same sample and corner:

- a delay for each switched line and edge direction, from the edge of the driver input to the start
  of the line's first-order step;
- the net charge of that edge on each output, given as the area in V s of the output beyond the ideal
  first-order step of the line's own weight;
- a shift added to the delay of every line that flips together with K other lines, one table for each
  direction.

We keep the charge per side because the feedthrough of a line's rising gate reaches one output and
that of its falling gate the other. The delay is one for both sides, fitted on OUTP - OUTN.

Each side of the model follows its target through the output pole ``tau_s``. A line that lands kicks
the side by its charge over ``tau_s``, and the kick decays through the same pole::

    v(t) = target + (v0 - target + kick0 x) exp(-x),  kick(t) = kick0 exp(-x),  x = (t - t0) / tau_s

so the charge reaches the side as a pulse (area / tau_s) x exp(-x) that rises from zero, peaks at
``tau_s`` and has exactly the charge as its area, and the waveform stays continuous.
``differential_at`` evaluates OUTP - OUTN at any time from these equations.

Edge deck
~~~~~~~~~

``benches/model/edges.sp`` holds every line at code 128 (thermometer segments 0 to 7 on) and flips
THERM8, BIN0, BIN1, BIN2 and BIN3 to OUTP and back one at a time, then THERM8 to THERM11 (4 lines),
THERM8 to THERM14 (7) and THERM8 to THERM14 with BIN0 to BIN3 (11) together. Each edge has 2 ns to
itself, 16 edges in 33 ns. Every driver input comes from its own kit buffer, and the instances are
those of the other model decks in the same order, so a seed draws the same mismatch. The deck saves
OUTP and OUTN alone. The thermometer lines are drawn alike, so THERM8 stands for all 15.

The time step was chosen on the first form of the deck (single lines only, 21 ns), on the extracted
array before the binary dummy gates moved to VSS, one run alone at tt:

========================================  ==========  =====================================================
settings                                  run (s)     against the reference
========================================  ==========  =====================================================
reltol 1e-4, trtol 20, 20 ps, 3 ns apart  114         reference (31 ns)
reltol 1e-3, trtol 40, 200 ps             34          levels between edges 0.1 mV off, BIN0's step 6 % off
reltol 1e-3, trtol 40, 40 ps              52          charges within 0.15 pV s
reltol 1e-3, trtol 40, 20 ps (kept)       76          charges within 0.1 pV s
========================================  ==========  =====================================================

With the three groups the deck took 122 s in the model bench and 135 s in the dynamic bench at tt
(two runs at once beside other simulations), against 81 to 98 s for the single lines alone.

Extraction
~~~~~~~~~~

For every single-line edge, ``edge_fit`` in ``olistep_measure/model.py`` searches the delay from
0 to 1 ns in 1 ps steps. For each delay the charge pulse takes the area that the delay leaves, so the
model's edge always keeps the area of OUTP - OUTN over the edge's window, and the delay whose edge
comes closest to the record in the least-squares sense is kept. A best delay within 20 ps of either
end of the search fails the run. Each side's charge is then its own area beyond the ideal step of
that delay (``edge_charge``). The levels are the means over the 0.2 ns before the edge and the last
0.3 ns of its window, and an edge whose step is more than 25 % from its lines' weight, or goes the
wrong way, fails the run.

The split between delay and charge follows the shape of the record, but the area behind the final
level, which sets the low-frequency content, is kept exactly whatever the split. For a group, the
shift is the one delay that, added to every line of the group, gives the model's edge the group's
measured area (``group_shift``). Shifts at 3, 6 and 10 other lines are interpolated, with zero for a
lone line, and held beyond 10 others.

The model bench takes ``tau_s`` from its step deck, as before. The dynamic bench has no step deck, so
``edge_tau`` fits the pole on the single-line edges together (40 to 400 ps in 2 ps steps), passing over
a pole at which any edge finds no delay inside the search. The SFDR of the 32-sample record barely
depends on it: on the edge record of the dynamic run with the dummies at VSS, poles of 64, 120 and
157 ps give 53.46, 53.48 and 53.49 dBc.

Continuous record
~~~~~~~~~~~~~~~~~

``olistep_model_tb.sv`` writes OUTP - OUTN every model step (``STEP_NS``, 10 ps) to the file named by
``+wave=FILE``, from the edge that presents code index ``+wave_from=K`` to the end of the code list.
The benches play a sine's last 8 codes ahead of one whole period, so the record is one period in the
periodic state. Its bins are the exact integral of the piecewise-linear record that
``spectrum.fourier_bins`` gives. On the 4096-sample record (1024001 points) ``uniform_bins`` takes
them by FFT with the same segment weights, since ``fourier_bins`` costs a pass over the record for
every bin. The tests hold the two within 1e-12. ``model.sfdr_dbc`` is now the SFDR of that
continuous record over the first Nyquist zone, DC excluded. ``held_sfdr_dbc`` keeps the figure of
the held samples. The Icarus run of the 4096-sample record takes about 20 s.

Dynamic bench
~~~~~~~~~~~~~

The command bench ``dynamic`` (``python3 -m olistep_measure.model dynamic``, row ``model_dynamic``,
at most 3 dB at tt) runs two ngspice decks one after the other, then the model:

- ``benches/model/sine.sp``, the whole olistep_dac on the power deck's 32-sample sine, with the
  stimulus that both decks include from ``benches/include/sine.inc`` and the power deck's options;
- the edge deck;
- the model on the same 32 codes with nominal static levels (as ``model_alone``) and the delays,
  charges, shifts and pole of the edge deck.

It prints the SFDR of the transistors' continuous OUTP - OUTN from 20 to 100 ns and that of the
model's record over one period (bins 1 to 16, tone 11), ``sfdr_difference_db`` (their difference in
size, the row) and ``sfdr_model_less_transistor_db`` (model less transistors), the fitted pole and the
minutes of each deck. Nominal static levels keep the run short: with no edge error the model gives
53.5 dBc on this record, the ceiling of an ideal 8-bit output.

Results
~~~~~~~

All at tt on the extracted array with the other cells as schematics, ``signoff sim -j 1`` beside other
simulations.

===================================================  ================  ==============  =================
figure                                               dummies switched  dummies at VSS  dummies at VSS
                                                     (0b1d783)         (d733541)       (373657d, shifts)
===================================================  ================  ==============  =================
dynamic: transistor_sfdr_dbc                         39.10 (spur 13)   50.30 (spur 9)  50.30 (spur 9)
dynamic: model_sfdr_dbc                              40.02 (spur 13)   53.46 (spur 9)  51.86 (spur 9)
dynamic: sfdr_difference_db (at most 3)              0.92              3.16, missed    1.56
dynamic: edge_tau_ns                                 0.164             0.064           0.064
dynamic: sine deck, edge deck (minutes)              6.4, 1.5          7.4, 1.3        7.0, 2.2
dynamic: whole run alone (minutes)                   8.3               9.1             9.7
model, nominal: sfdr_dbc (continuous, 4096 samples)  48.73             65.81           56.51
model, nominal: held_sfdr_dbc                        67.40             67.40           67.40
model, nominal: inl_error_lsb                        1.29e-5           1.10e-5         1.10e-5
model, nominal: whole run (minutes)                  5.2               7.0             6.1
===================================================  ================  ==============  =================

The first column's transistor record used the power deck's own 200 ps bound on the time step, the
other two 100 ps (failures below). The model bench's 5 samples were not run with the edge deck. In
the clean-clone CI run of a17202e, with 50 ps steps, the dynamic bench gave 50.12 dBc for the
transistors and 51.86 dBc for the model (1.74 dB apart), and the model bench 56.51 dBc on the nominal
4096-sample record and 53.86 to 57.18 dBc over its five samples, each with its own edge deck.

Edge parameters of the nominal model run (``tau_s`` from the step deck, 141 ps switched and 157 ps at
VSS; delay in ps and charge on OUTP and OUTN in pV s):

==========  ==========================  ==========================  ==========================  ==========================
line        switched, on                switched, off               at VSS, on                  at VSS, off
==========  ==========================  ==========================  ==========================  ==========================
THERM8      463, -0.61, +0.66           465, +0.62, -0.69           461, -0.79, +0.85           462, +0.78, -0.86
BIN0        182, +1.92, -1.87           224, -1.90, +1.81           55, +0.27, -0.21            534, +0.10, -0.17
BIN1        182, +1.96, -1.94           201, -1.96, +1.90           365, -0.00, +0.04           467, +0.16, -0.20
BIN2        184, +2.08, -2.06           201, -2.06, +1.99           389, -0.09, +0.12           442, +0.24, -0.29
BIN3        192, +2.36, -2.36           204, -2.36, +2.31           431, -0.31, +0.32           447, +0.34, -0.38
==========  ==========================  ==========================  ==========================  ==========================

With the dummies switched, every binary line moves about 1.9 to 2.4 pV s a side whatever its weight,
which is the feedthrough of its 16 switch pairs (3.8 to 4.7 pV s differential, about 150 to 190 fC at
25 ohm). With the dummies at VSS the binary charges shrink to a few tenths of a pV s. BIN0's step is
1.6 mV among wiggles of the same size, so its fitted delay is loose (55 and 534 ps), while its area
stays exact. The shifts at VSS are -32, -42 and -49 ps at 3, 6 and 10 other lines towards OUTP and
-37, -49 and -57 ps back.

Three further runs of changed copies of the edge deck (not in the project) on the array with the
dummies at VSS:

- All 15 thermometer lines one at a time: the differential area behind the final level is 13.76 to
  14.22 pV s for the edges to OUTP and 13.82 to 14.05 pV s back, THERM8's 13.90 and 13.93 among them,
  so one thermometer line stands for all.
- The single lines from code 0 and from code 240: THERM8's area is 13.61, 13.89 and 13.96 pV s from
  codes 0, 128 and 240. The model with parameters interpolated between the three codes gives 54.88 dBc
  on the 32-sample record (a superposition of its own edge equations in Python, which gives the
  model's 53.49 dBc with the code-128 parameters), so the code dependence of a lone line does not
  explain the transistors' 50.3 dBc.
- Groups of 1, 4, 7 and 11 lines flipped together from code 128: the area behind the final level over
  the step, an effective delay, is 552, 519, 507 and 497 ps. The same superposition with these delays
  moved by the number of lines flipping gives 51.04 dBc, which led to the shift tables.

Design failures met:

- With every binary dummy switched with its line, the transistors give 39.10 dBc on the continuous
  output and the model, carrying each line's edge charge, 40.02 dBc, both with their largest spur at
  13/32. The model's 4096-sample record drops from 67.4 dBc (held samples) to 48.73 dBc. The cause is
  the fixed feedthrough of the binary lines (Dynamic linearity). The cure, the binary dummy gates at
  VSS, raises the transistors to 50.30 dBc and the model's 4096-sample record to 56.51 dBc.
- With the dummies at VSS, the power deck's settings (200 ps bound) stop with a timestep too small at
  34.3 ns at tt, in the power bench (``signoff sim ... power --corner tt``) as in the dynamic bench's
  copy. A bound of 100 ps passes in 8.0 minutes alone (50.30 dBc, spur 9) and trtol 20 in 9.9 minutes
  (49.74 dBc, spur 1). The dynamic bench's sine deck took 100 ps; both decks now bound the step at
  50 ps (Time step of the power deck).
- With the dummies at VSS, the model built from single-line edges gives 53.46 dBc against the
  transistors' 50.30 dBc, 3.16 dB apart, and misses ``model_dynamic``. Its edge charges are nearly in
  proportion to weight, so it sits at the record's ceiling. The transistors' error is not a start-up
  effect: the same deck run for two periods (181 ns) gives 50.04 dBc over the second, which is
  periodic (its first nanosecond repeats 80 ns later within 1 uV). Lines that flip together land earlier than alone (552 ps of
  effective delay for THERM8 alone, 497 ps in a group of 11), so the sum of single-line edges misses
  an error that follows the number of lines that flip. The shift tables carry it, and the model gives
  51.86 dBc, 1.56 dB from the transistors.
- On the deck of single lines alone, a pole of 62 ps made the fit of BIN1's edge run to the end of the
  delay search. ``edge_tau`` now passes over such a pole.

Open points:

- The shift is held beyond 10 other lines, while the sine's largest code changes flip 16 lines.
- The model bench's ``tau_s`` comes from the full-scale settling time, which counts from the driver
  input's edge, so a full-scale step of the model, which starts a line delay after that edge, now
  settles about 0.4 ns later than the transistors' step.
- The dynamic bench took 9.7 minutes alone, and 8.8 and 10.0 minutes in the clean-clone CI runs of
  a17202e and b1ee4b8 with eight runs at once (sine deck 6.7 and 7.3, edge deck 1.9 and 2.4), of the
  15 allowed; the edge deck's spacing of 2 ns is where to cut first if it grows.
