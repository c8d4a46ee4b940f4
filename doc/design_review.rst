Design review
=============

The architecture was read by reviewers who had no part in it, each hunting one kind of failure with the
requirements and the plan alone. Every case below was worked by hand, so its times and voltages are
estimates until the named run confirms them. Cases R1 to R5 came from a second reading of the plan
and the specification. No limit was eased for any of them.

======  ============================================================  ========  ===========================================================  ==========================================================
id      failing case                                                  severity  fix                                                          test or run
======  ============================================================  ========  ===========================================================  ==========================================================
DR1     A DC code sweep through the retiming flops lands each         serious   The driver is split into olistep_retimer and                 ``linearity`` and ``rout`` fail any run in which a switch
        operating point on a held latch state, so codes come out at             olistep_swdrive. DC benches run olistep_steer, which stores  gate sits more than 50 mV from its level
        random. A clocked staircase would cost up to two hours on 8             nothing, with all 256 points in one ngspice session.         (``olistep_measure.measure.check_gates``)
        cores.
DR2     A helper diode fed by an NMOS copy of VBN itself forms a      serious   IREF enters its own reference diode. The VBN diode is fed    ``wake`` at every corner, from VBN at VSS
        positive loop, so VBN recovers with one diode's gm and                  four times the reference by a PMOS mirror of an NMOS copy,
        wake-up takes 105 to 155 ns.                                            with no loop through VBN.
DR3     A switch-gate crossing at 0.7 VDDA turns both switches off    serious   olistep_swdrive is make-before-break, with the crossing at   ``settling`` at every corner; it reports the lowest
        on every transition. The common-source node collapses and               or above V_CS + Vgs(I/2) at ss_cold.                         common-source voltage (cs_min_v) and the VBN excursion
        VBN is kicked by about 8 mV.                                                                                                         (vbn_excursion_mv)
DR4     The two power-down rows were met in different states, one     serious   Power-down turns off every VDDA branch whatever the          ``pd_current`` with the reference off (the row) and on
        with the reference off and one with it on.                              reference does and pulls VBN and VBC to VSS.                 (ipd_ref_on_ua); ``wake`` from VBN at VSS with the
                                                                                                                                             reference on
DR5     The INL share took the sigma of one code as the maximum over  serious   sigma_u at most 1.9 % from the all-code formula.             ``doc/error_budget.rst``; ``linearity`` with ten samples;
        all codes, so the yield was eight times worse than stated.                                                                           ``unit_mismatch``
DR6     The ss_cold headroom used the typical switch Vgs, which left  serious   Switch 8/0.13 um, current-source saturation voltage 0.15 V.  ``rout`` at ss_cold; the unit's ss_cold operating point in
        between -22 and +20 mV of slack.                                                                                                     ``doc/design_notes.rst``
DR7     A bias budget of 0.5 mW left the VBC branch too little        minor     VBC branch at least 200 uA, bias budget 0.85 mW.             ``wake``; ``power``
        current to charge its line within the wake-up budget.
DR8     The settling budget undercounted the output capacitance and   minor     Output 1.7 pF, driver path 0.75 ns, and a bound on the VBN   ``settling`` at every corner
        the driver path, and counted on a bias-line tail.                       excursion in place of a tail.
DR9     A wake-up final value taken too soon after release hides a    minor     The wake bench runs 150 ns after release and its             ``tests/test_measure.py::test_wake_with_a_slow_tail_fails``
        slow tail.                                                              measurement fails when the last 50 ns drift by more than
                                                                                0.1 LSB.
R1      The settling rows can pass on a schematic array while the     serious   The array is drawn and every settling run simulates its      ``settling`` at every corner on the extracted array
        specification asks for the extracted one.                               extraction.
R2      Nothing holds the routed decoder to the half-cycle launch     serious   The decoder's flow limits every THERM and BIN output to 0.6  ``flow`` bench: ``decoder_setup_slow`` and the printed
        that the retimers need; slack can be positive while the                 ns after the CLK pin's rising edge at the slow corner        clock-to-output at both corners; the transistor decoder
        retimers capture old codes.                                             (output delay 1.9 ns of the 2.5 ns clock, retimer load 2.4   bench at ss_cold in ``doc/design_notes.rst``
                                                                                fF).
R3      Data that keeps toggling in power-down draws VDDA current in  serious   Each retimer gates its data input with PD in its first       ``pd_current`` with all 19 retimer inputs toggling at 133
        the retimers' input stages (about 17 uA at ff_hot).                     stage, and the bench toggles every input.                    MHz
R4      No bench measured the unit sigma, and ten INL samples cannot  serious   The project's own row ``unit_sigma`` holds 300 units of      ``unit_mismatch`` at every corner, three draws
        show a 99.7 % yield.                                                    each fixed-seed draw to sigma_u at most 1.9 %.
R5      A 5 mV VSS drop allows a bowl-shaped error of about 0.4 LSB   serious   The segment map balances each segment's sums of x squared    the map's moments in ``tests/test_segment_map.py``; the
        of DNL for a segment placed at the centre, and a                        and y squared. The drawn grid's resistance is counted by     drawn grid's drop by ``make vss-drop`` (see B2)
        capacitance-only extraction would hide it.                              the layout script (see B2).
======  ============================================================  ========  ===========================================================  ==========================================================

Review of the first release
---------------------------

The first release was read as a whole (netlists, benches, measurements, the pending list and a
clean-clone CI run with its run folders). The cases below were found there.

======  ============================================================  ========  ===========================================================  ==========================================================
id      failing case                                                  severity  fix                                                          test or run
======  ============================================================  ========  ===========================================================  ==========================================================
L1      A row with ten samples and no corners is sampled at tt only,  serious   The inl, dnl and single-ended rows name tt, ss_cold and      ``linearity``, ten samples at each corner
        so mismatch was never judged at ss_cold.                                ff_hot.
L2      The whole sign-off took 330 core-minutes, and a met row ran   serious   KLU in every DC and transient bench, reltol 1e-3 where the   the README's time table from a clean-clone CI run
        past the 30-minute limit under load, so the verdict depended            figures hold, one clock per function code, a 32-sample
        on the machine's load.                                                  power sine, and INL and DNL from 21 operating points (B1).
L3      The transient operating point of olistep_core failed at       serious   With KLU the operating point converges through gmin          ``settling`` and ``wake`` at ss_cold give values
        ss_cold, so settling and wake had no slow-corner figure.                stepping; no bench change was needed at the reference.
L4      Power-down current 16.3 uA at ff_hot against 5 uA. The array  serious   Both switches of every unit are turned off in power-down,    ``pd_current``; attempts recorded in
        leaks through each unit's on switch, and the drivers' final             so the array has no path from its outputs; the drivers'      ``doc/design_notes.rst``
        stages leak at 105 C.                                                   leakage is then cut (see the design notes).
L5      A full-scale step moves VBN by about 2 mV against the 0.2 mV  serious   The settling bench reports the VBN error left 2.0 ns after   project rows ``vbn_error`` (at most 0.2 mV) and ``cs_min``
        that the settling budget allowed for a bias line with no                each step and the lowest common-source voltage, every        (at least 0.30 V) at every corner
        tail.                                                                   corner, on the extracted array.
L6      The make-before-break crossing had 3.8 mV of margin at        minor     The driver-path block bench was run with mismatch samples    table in ``doc/design_notes.rst`` and key
        ff_hot with no mismatch run.                                            at ff_hot and ss_cold, and then on the drawn line at every   ``far_end_crossing`` of ``signoff/pending``
                                                                                corner and crossing: the far end of the line crosses up to
                                                                                121 mV below, so the case stays open.
L7      unit_sigma named no corners, so it ran at tt while the bound  minor     The row names tt, ss_cold and ff_hot.                        ``unit_mismatch`` at every corner
        binds at ss_cold.
L8      Four leaf schematics are typed out by scripts as unwired      serious   The four cells are drawn by hand in xschem, wired and boxed  ``make netlists``: each netlist holds the devices of the
        grids with net labels.                                        for       by function, with the reason for each size and the           typed-out one, line for line
                                                                      reuse     operating point at tt. The generators and their rebuilt
                                                                                checks are removed.
L9      The 38 switch-gate names were written five times, and the     minor     One list in ``benches/include/gates.inc``; one decoder deck  the benches; ``scripts/run_block.py``
        decoder block bench was copied for each corner.                         that ``scripts/run_block.py`` runs at any corner.
L10     The output-impedance operating point was reported to          minor     KLU in the bench; the operating point is checked in each     ``rout`` at every corner
        converge through the transient fallback.                                run's log.
======  ============================================================  ========  ===========================================================  ==========================================================

Review of the sign-off budget and the drawn array
-------------------------------------------------

======  ============================================================  ========  ===========================================================  ==========================================================
id      failing case                                                  severity  fix                                                          test or run
======  ============================================================  ========  ===========================================================  ==========================================================
B1      Priced from measured runs the sign-off reached 250 to 300     serious   Each linearity sample comes from the DC levels at 21 codes,  ``linearity`` at every corner with ten samples; ``make
        core-minutes, past what two cores give in 120 minutes.                  one driver more at each code (0, 1, 3, 7, 15, 31 to 255 by   sweep`` sets the full sweep beside it
                                                                                thermometer segment, and 254 as a check), reached by
                                                                                transient holds, and the output impedance at codes 0 and
                                                                                255; every other code is the sum of its cells. The full
                                                                                sweep is a make target.
B2      A 5 mV VSS bound allows 0.88 LSB of DNL, a capacitance-only   serious   The segment means of the source voltage must agree within    ``make vss-drop`` on the drawn grid; centroid and drop
        extraction hides the drop, and a swap of two units of                   0.15 mV at ff_hot. The layout script counts the drawn        tests with two placement slips in
        different segments passes LVS.                                          grid's resistance and a solver finds the drop.               ``tests/test_segment_map.py``
B3      The VBN kick cannot be decoupled to 0.2 mV within the wake    serious   The bound is put on what settling needs, the VBN error at    project row ``vbn_error`` at every corner
        budget.                                                                 2.0 ns after the step, on the extracted array.
B4      The model was priced as a 3-minute run although its           minor     Priced as a sweep; the model's cells are the 19 switched     ``model`` in CI; ``make model-agreement``, recorded in
        transistor side is a full sweep.                                        cells. The sweep then took about 30 minutes a sample, so     ``doc/design_notes.rst``; ``model_agreement`` stays in
                                                                                CI's model bench takes its cells from the linearity codes    ``signoff/pending``
                                                                                and the full sweep runs as ``make model-agreement``.
B5      The ss_cold settling budget sits close to the schematic's     minor     The driver-path share is taken from the ss_cold run on the   ``settling`` at ss_cold on the extracted array
        figure.                                                                 extracted array.
======  ============================================================  ========  ===========================================================  ==========================================================

Review of the third release
---------------------------

The second and third releases were read as a whole (the netlists, the benches, the pending list, the
settling and wake-up waveforms and a clean-clone CI run with its run folders), and the new
power-down supply and model sections were then read against the requirements, the netlists and the
design notes. Cases P1 to P3 come from the first reading and Q1 to Q7 from the second. The figures in
the last column come from the runs named in the design notes.

======  ============================================================  ========  ===========================================================  ==========================================================
id      failing case                                                  severity  fix                                                          test or run that covers it
======  ============================================================  ========  ===========================================================  ==========================================================
P1      Power-down current 15.47 uA at ff_hot against 5 uA, held out  serious   olistep_header, a leaf cell last in olistep_source, feeds    ``pd_current`` at ff_hot, 4.19 uA (4.20 uA with the
        of reach on a floor of 5.56 uA that counted the retimers                VDDAG (drivers and retimers) through MH, 2000/0.5 um, and    reference on), V(VDDAG) 0.26 mV; block table attempt 4
        (2.00 uA) and the clock buffer (0.60 uA) as fixed, although             VDDAGK (clock buffer) through MHK, 200/0.5 um, from VDDA,    from ``benches/blocks/pd_blocks.sp``; every other row at
        they hold nothing that power-down must keep, any more than              with 2.0 nF and 100 pF of MOS decoupling and PD-gated        every corner
        the drivers (9.93 uA).                                                  pull-downs that hold both rails at VSS in power-down. The
                                                                                array and the bias alone stay on VDDA.
P2      ``model_agreement`` had no value in CI, because its           serious   Transistor side: the 21 cell codes of the whole              ``model`` in CI, ``inl_error_lsb`` for five tt samples;
        transistor side was the whole olistep_steer swept over 256              olistep_steer summed to 256 codes, the INL rows' own         ``tests/test_model.py`` (a garbled pair fails); ``make
        codes, 29 to 31 minutes a sample.                                       figure. Model side: its cell parameters from a block run of  model-agreement`` stays the record against the full sweep
                                                                                the static path (``benches/model/static.sp``, switch gates
                                                                                set through 100 ohm, drivers, header and bench buffers held
                                                                                static in their usual order). A sample whose two runs
                                                                                differ by more than 10 uV at code 0 or 255 fails.
P3      Each full-scale step first moves OUTP - OUTN the wrong way    minor     The settling bench prints the wrong-way peak and area of     ``settling`` at every corner; ``tests/test_measure.py``
        by 86 to 154 mV for about 0.1 ns (9 to 13 pV s), read from              each step. The probe ``benches/probes/glitch_path.sp``       (glitch tests); datasheet; design notes, Output glitch
        the settling curve, and no bench printed it.                            names the path: the rising switch gate's charge through the
                                                                                gate-drain overlap of its own switch onto its output while
                                                                                the switch is still off (3.1 fF a switch over 304 switches,
                                                                                dummies included). The later falling gate also moves the
                                                                                output the wrong way, so no timing of the two edges cancels
                                                                                it. A row and a cure come with the next release.
Q1      A header of a few ohms was expected to leak well under 1 uA,  serious   Seven candidates measured in                                 ``header_devices`` block bench at each corner;
        but on-resistance times leakage is about 4.5 uV, so 2 ohm               ``benches/blocks/header_devices.sp``. One PMOS at L = 0.5    ``pd_current``; ``cs_min`` at every corner (0.403 V at
        leaks about 2.3 uA.                                                     um has the lowest product, 4.24 uV. MH gives 4.0 ohm at      ss_cold)
                                                                                ss_cold and the header leaks 1.26 uA at ff_hot; its drop
                                                                                lowers the on-switch gates, which cs_min shows.
Q2      Every on-switch gate sits at VDDAG, so a dip of VDDAG moves   serious   2.0 nF on VDDAG. The project row ``vddag_dip`` bounds the    ``settling`` at every corner (dip 4.67 to 5.72 mV);
        all 255 common-source nodes, and their recharge from the                dip at 8.4 mV, derived in the design notes (VDDAG dip        ``function`` at every corner
        outputs can reach about 1 LSB at 2.0 ns with 240 pF.                    bound) from the common-source path and a 0.15 LSB share of
                                                                                the settling band, for any recovery time.
Q3      Gates forced by the bench put an ideal source between two     serious   The transistor side stays the whole olistep_steer with its   ``model`` in CI (two runs within about 1.2 uV at code 0
        blocks of the IP, and a header placed differently in two                drivers and header. The static path serves only as the       and 255); ``tests/test_static_source.py``
        decks would draw different mismatch for one seed.                       model's block run, generated from olistep_source by
                                                                                ``scripts/make_static_source.py`` so that every instance
                                                                                keeps its place. The header sits inside olistep_source. The
                                                                                10 uV check fails a different draw.
Q4      The budget table's figures were below the measured ones, so   serious   The README's time table comes from the clean-clone CI run.   the README time table from a clean-clone CI run, printed
        its total was not what CI spends.                                       The model bench takes 21 codes of each run. The function     by ``scripts/ci_times.py``
                                                                                bench starts at code 0 and lost its 10 ns lead-in (design
                                                                                notes, Function bench run time).
Q5      A 2 nF capacitor charged slowly to bound the inrush could     minor     HG falls at a rate set by MNI2, so VDDAG comes up with the   ``wake`` at every corner (ss_cold: 50.7 ns, VDDAG at 57
        bring VDDAG up after VBN, so the wake-up row would fail.                bias. The wake bench prints VDDAG's level before release,    ns, 66.6 mA)
                                                                                its time to 10 mV of final and the peak VDDA current.
Q6      A PD pull-up to VDDA left in a VDDAG cell would feed a VDDAG  minor     The VDDAG cells have no VDDA port at all. The only devices   ``pd_current`` prints V(VDDAG) and V(VDDAGK) beside the
        PMOS whose gate is low in power-down, and so VDDAG itself.              added for power-down there are the switch-gate pull-downs    current
                                                                                (NMOS to VSS), and the header's inverters on VDDA drive
                                                                                gates only.
Q7      A clock buffer on the drivers' VDDAG would move its edge      minor     The clock buffer has its own header device MHK and its own   ``settling`` at every corner (CK shift 2.7 ps at ss_cold);
        with recent data (about 20 ps at ss_cold by estimate), which            100 pF on VDDAGK. The settling bench prints the CK edge's    datasheet, Model
        the model leaves out.                                                   delay from CLK and its largest change over the steps.
======  ============================================================  ========  ===========================================================  ==========================================================

Review of the fourth release
----------------------------

The fourth release was read as a whole, with a clean-clone CI run and runs of changed copies of the
benches; a second reading took the new Dynamic linearity and Drawn core sections of the plan with the
requirements, the netlists, the benches and the design notes. Cases R1 to R6 come from the first
reading and S1 to S3 and M1 to M3 from the second. R3, R4, S3, M2 and M3 concern the header, the
decoupling and the power-down entry, which the next release draws and extracts; they stay open here
for that reason. The figures in the last column come from the runs named in the design notes.

======  ============================================================  ========  ===========================================================  ==========================================================
id      failing case                                                  severity  fix                                                          test or run that covers it
======  ============================================================  ========  ===========================================================  ==========================================================
R1      The continuous OUTP - OUTN of the power deck's 32-sample      serious   The power deck saves OUTP and OUTN and runs at every         ``power`` at every corner, row ``error_record``
        sine gave 38.9 to 39.3 dBc of SFDR on the extracted array,              corner; ``olistep_measure/spectrum.py`` integrates its bins  (-50.27, -47.54 and -52.89 dBc; missed at ss_cold and
        the largest spur at 13/32, while the held levels gave 54.1              exactly and prints the continuous and held SFDR and the      listed in ``signoff/pending``); ``tests/test_spectrum.py``;
        dBc, and no row saw the continuous output.                              error record. The 49 binary dummy gates moved to VSS, so     ``dynamic`` at tt, row ``model_dynamic`` (1.74 dB)  
                                                                                each binary line carries only its own switch pairs, and the
                                                                                13/32 spur went. The coupling between neighbouring gate
                                                                                lines then leaves a third-order error at ss_cold; three
                                                                                attempts on the drawn tracks are recorded. The model
                                                                                carries a delay and a charge for each line and edge, and a
                                                                                shift for lines that flip together, from a block run on the
                                                                                real drivers.
R2      The full-scale step's wrong-way peak (114 to 152 mV) and      serious   No row (S1). The settling bench prints both at every         ``settling`` at every corner (peak 61 to 122 mV, area 5.8
        area had no row.                                                        corner; the cure of R1 cut the peak by about 20 % and the    to 9.3 pV s); design notes, Binary dummies
                                                                                area by about 28 %.
R3      Entering power-down from a running state takes VDDAG down     minor     Open: the next release draws the header and times the        none yet; ``R3_power_down_entry`` in ``signoff/pending``
        through MDG alone, far slower than 150 ns, and no figure                entry on a block bench of the header and its loads.
        states the entry time.
R4      The 2.0 nF thin-oxide decoupling leaks 765 uA at ff_hot by    minor     Partly met: the power deck runs at every corner and prints   ``power`` at every corner (pa_mw); the decoupling's trade
        the kit's model, and the datasheet gave no area and no                  the supply power there (datasheet). Open: the decoupling's   ``R4_decoupling`` pending
        supply current away from tt.                                            choice and each block's area come with the drawn header.
R5      The unit and load schematics were labelled symbols with no    minor     The unit schematic is drawn wired, as the other leaf cells   LVS of the array against the unit's netlist, which ``make
        wires.                                                                  are. Open: the load schematic, with the drawn load.          netlists`` writes from the wired schematic;
R6      The function row read 0.824 LSB at ss_cold on the extracted   serious   The probe ``benches/probes/function_path.sp`` named the      ``function`` at every corner (0.143, 0.126 and 0.104 LSB);
        array against 0.215 on the schematic, and no figure named               path: the binary lines' steps settled late (3.76 LSB short   the probe at ss_cold, 0.8244 LSB before and 0.1256 after
        the path.                                                               1.5 ns after the step), because each flip lifted the
                                                                                common-source nodes of the line's dummies, which carry no
                                                                                current, by 0.2 V, and their charge returned into the
                                                                                outputs; VBN, VBC and VDDAG moved too little. The binary
                                                                                dummy gates at VSS leave those nodes still.
S1      Glitch rows on the full-scale step would measure the          serious   No row on the glitch, which stays printed. Power-deck runs   ``power`` at every corner; design notes, Baseline and
        harmless part: every line carried 16 switch pairs, so the               on the drawn array with the dummies switched and at VSS      Binary dummies; ``dynamic`` (model 40.02 dBc at 13/32 with
        feedthrough followed the number of lines that flip, which               confirmed the mechanism: error record -38.8 to -39.1 dBc at  the dummies switched)
        gives the 13/32 spur.                                                   13/32 before, and the 13/32 spur gone after.
S2      A 48 dBc row on the 32-sample record cannot tell dynamic      serious   The error record (output less the fitted first-order         ``tests/test_spectrum.py`` (ceiling within 0.3 dB, planted
        error from quantization, and a coarse grid aliases the                  settled waveform of the same codes) is judged at every       -45 dBc spur read in both, window, garbled and short
        glitches into the band.                                                 corner, bins integrated exactly, DC excluded; the model's    tables fail); ``power`` at every corner, ``start_ma``
                                                                                SFDR is held within 3 dB of the transistors'; the power      8.9 to 10.6 mA at the three corners
                                                                                deck's free operating point is checked at ff_hot.
S3      Drawn, the header's fingers would make every bench that       serious   Open: the next release times one settling run with the       none yet; ``S3_header_run_time`` pending
        holds olistep_source two to three times longer.                         extracted header before its layout key goes in.
M1      A raised low level of the switch gates would move the         minor     The cure keeps the gates' low level at VSS, so the sense     ``benches/probes/settling_crossings.sp`` at every corner
        make-before-break sense earlier and lower the crossing.                 is unchanged; the crossings probe gives the binary lines'    (design notes, Binary dummies)
                                                                                skew and margins after the cure.
M2      Power-down entry through MDG takes 2 to 4 us by estimate.     minor     Open: a block bench of the header, with the drawn header.    none yet; ``M2_entry_time`` pending
M3      The decoupling alternatives are not plain area trades.        minor     Open: weighed with the drawn header, against vddag_dip and   none yet; ``M3_decoupling_choice`` pending
                                                                                settling at ss_cold.
======  ============================================================  ========  ===========================================================  ==========================================================
